* lectune noise: input-referred noise density at the centre, from .noise
.param code=0
.include $ROOT/spice/lectune_bandpass.spice
.include $ROOT/spice/lectune_gain.spice
.include $ROOT/spice/lectune_core.spice
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
set stagenodes = ( xtop.xcore.xbp1.fg1p xtop.xcore.xbp1.fg1n xtop.xcore.xbp1.a1p xtop.xcore.xbp1.a1n xtop.xcore.xbp1.fg2p xtop.xcore.xbp1.fg2n xtop.xcore.xbp1.a2p xtop.xcore.xbp1.a2n xtop.xcore.xbp1.fg3p xtop.xcore.xbp1.fg3n xtop.xcore.bp1p xtop.xcore.bp1n xtop.xcore.xbp2.fg1p xtop.xcore.xbp2.fg1n xtop.xcore.xbp2.a1p xtop.xcore.xbp2.a1n xtop.xcore.xbp2.fg2p xtop.xcore.xbp2.fg2n xtop.xcore.xbp2.a2p xtop.xcore.xbp2.a2n xtop.xcore.xbp2.fg3p xtop.xcore.xbp2.fg3n xtop.xcore.bp2p xtop.xcore.bp2n xtop.xcore.xgain.fgp xtop.xcore.xgain.fgn xtop.corep xtop.coren outp outn )

if $?seeded
  * seeded .op, checked against the transient's last point
  op
  let worst = 0
  let k = 0
  foreach node $stagenodes
    let dev = abs(v($node) - tran1.tranend[k])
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
    echo "note: seeded .op is more than 5 mV from the transient, no small-signal figure"
  else
    ac dec 100 1e5 1e9
    let gain = db(v(outp)-v(outn))
    meas ac peak_db max gain
    meas ac centre_hz max_at gain
    let centre_mhz = centre_hz/1e6
    echo "centre_mhz = $&centre_mhz"
    * the noise of both 200 ohm sources is in; vsrcp alone sees the differential gain
    * the closing 1 (points per summary) and save all keep every device's part of the noise
    save all
    noise v(outp,outn) vsrcp lin 1 $&centre_hz $&centre_hz 1
    setplot noise1
    * one frequency point, so the spectrum is a scalar
    let input_nv_rthz = inoise_spectrum*1e9
    echo "input_nv_rthz = $&input_nv_rthz"
    * every device's output noise at the centre, for scripts/noise_contrib.py
    set filetype=ascii
    write noise_contrib.raw
  end
else
  * transient from power-up; a 0.2 ns step keeps the flip-flops' edges resolved
  save ready xtop.rst1 xtop.rst2 xtop.rst3 $stagenodes
  tran 0.2n 3u
  let tranend = vector(30)
  let k = 0
  foreach node $stagenodes
    let tranend[k] = v($node)[length(time)-1]
    let k = k + 1
  end
  wrnodev snap.ic
  shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
  set seeded
  source seeded.sp
end
.endc
.end
