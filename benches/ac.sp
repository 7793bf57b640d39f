* lectune ac: centre, peak gain and rejection of the whole chain from power-up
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
  let rst1_v = v(xtop.rst1)
  let rst2_v = v(xtop.rst2)
  let rst3_v = v(xtop.rst3)
  let ready_v = v(ready)
  echo "op_rst1_v = $&rst1_v"
  echo "op_rst2_v = $&rst2_v"
  echo "op_rst3_v = $&rst3_v"
  echo "op_ready_v = $&ready_v"
  if worst > 0.005
    echo "note: seeded .op is more than 5 mV from the transient, no small-signal figure"
  else
    ac dec 100 1e5 1e9
    let gain = db(v(outp)-v(outn))
    meas ac peak_gain_db max gain
    meas ac centre_hz max_at gain
    let centre_mhz = centre_hz/1e6
    let f4 = 4*centre_hz
    let fq = centre_hz/4
    meas ac gain4 find gain at=$&f4
    meas ac gainq find gain at=$&fq
    let rejection_4x_db = peak_gain_db - gain4
    let rejection_quarter_db = peak_gain_db - gainq
    echo "centre_mhz = $&centre_mhz"
    echo "rejection_4x_db = $&rejection_4x_db"
    echo "rejection_quarter_db = $&rejection_quarter_db"
    set wr_singlescale
    set wr_vecnames
    wrdata response.dat gain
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
