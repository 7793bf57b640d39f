* lectune noise: input-referred noise density at the centre, from .noise
.param code=0
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1

if $?continued
  * the rest of the 5 us, from the snapshot with every source at its settled value
  save ready xtop.rst1 xtop.rst2 xtop.rst3 $stagenodes
  tran 1n 3.8u 0 50n uic
  let tranend = vector($stagecount)
  let k = 0
  foreach node $stagenodes
    let tranend[k] = v($node)[length(time)-1]
    let k = k + 1
  end
  set tranplot = $curplot

  * .op seeded from the snapshot, checked against the transient's last point
  op
  let worst = 0
  let k = 0
  foreach node $stagenodes
    let dev = abs(v($node) - {$tranplot}.tranend[k])
    if dev > worst
      let worst = dev
      set worst_node = $node
    end
    let k = k + 1
  end
  let op_check_mv = worst*1000
  echo "op_check_mv = $&op_check_mv"
  echo "note: the .op lies farthest from the transient at $worst_node"
  if worst > 0.005
    echo "note: the .op is more than 5 mV from the transient, no small-signal figure"
  else
    * coarse sweep, then 0.1% steps around its peak
    ac dec 100 1e5 1e9
    let gain = db(v(outp)-v(outn))
    meas ac coarse_hz max_at gain
    let fine_from = coarse_hz/1.03
    let fine_to = coarse_hz*1.03
    ac lin 61 $&fine_from $&fine_to
    let gain = db(v(outp)-v(outn))
    meas ac peak_db max gain
    meas ac centre_hz max_at gain
    let centre_mhz = centre_hz/1e6
    echo "centre_mhz = $&centre_mhz"
    echo "centre_hz $&centre_hz" > noise_point.txt
    echo "peak_db $&peak_db" >> noise_point.txt
    * the noise of both 200 ohm sources is in; vsrcp alone sees the differential gain
    * the closing 1 (points per summary) and save all keep every device's part of the noise
    save all
    noise v(outp,outn) vsrcp lin 1 $&centre_hz $&centre_hz 1
    * .noise solves its own operating point, so scripts/noise_point.py prints the
    * figure only where its gain at the centre equals the checked .ac peak
    echo "onoise $&onoise_spectrum" >> noise_point.txt
    echo "inoise $&inoise_spectrum" >> noise_point.txt
    * every device's output noise at the centre, for scripts/noise_contrib.py
    set filetype=ascii
    write noise_contrib.raw
  end
else
  * name the stage nodes for the core that this run simulates. Sourcing the
  * control-only file makes an empty circuit, which remcirc drops again.
  shell python3 $ROOT/scripts/stage_nodes.py run.sp nodes.sp
  source nodes.sp
  remcirc

  * Power-up and release in 1 ns steps, which the flip-flops need (design
  * notes). ready rose by 0.96 us in every corner and mismatch run, so the
  * transient goes on from 1.2 us with free steps.
  save ready xtop.rst1 xtop.rst2 xtop.rst3 $stagenodes
  tran 1n 1.2u
  let ready_end = v(ready)[length(time)-1]
  if ready_end < 0.8
    * A sequence still counting cannot go on at free steps, so the power-up runs
    * again to 5 us in 1 ns steps. A ring that never runs gets its figure this way too.
    echo "note: ready is low at 1.2 us, so the power-up runs again to 5 us in 1 ns steps"
    tran 1n 5u
  end
  wrnodev early.ic
  shell python3 $ROOT/scripts/seed_op.py --continue --nodesets early.ic run.sp continued.sp
  set continued
  source continued.sp
end
.endc
.end
