* lectune power: supply power averaged over 1 us after ready
.param code=0
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save ready vdd vvdd#branch
* transient from power-up
tran 1n 3u
let half_vdd = v(vdd)[length(time)-1]/2
meas tran ready_s when v(ready)=$&half_vdd rise=1
if ready_s > 0
  let tend = ready_s + 1e-6
  meas tran supply_a avg i(vvdd) from=$&ready_s to=$&tend
  let supply_mw = -supply_a*v(vdd)[length(time)-1]*1000
  echo "supply_mw = $&supply_mw"
else
  echo "note: ready never rose, no supply figure"
end
.endc
.end
