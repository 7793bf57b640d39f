* lectune thd: distortion of a centre tone at 200 mVpp differential output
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
    let gain_at_centre = 10^(peak_db/20)
    * 200 mVpp differential out is a 100 mV differential peak
    let amplitude = 0.1/gain_at_centre
    let half = amplitude/2
    let minus_half = -half
    let period = 1/centre_hz
    let tstop = 2.5e-6 + 25*period
    let tmax = 0.2e-9
    echo "tone_mhz = $&centre_mhz"
    * the crest window, kept as variables because tran starts a plot of its own
    let tstart = tstop - 20*period
    set crest_from = $&tstart
    set crest_to = $&tstop
    alter @vsrcp[sin] = [ 0.9 $&half $&centre_hz 2.5e-6 ]
    alter @vsrcn[sin] = [ 0.9 $&minus_half $&centre_hz 2.5e-6 ]
    * whole circuit again from power-up, sequencer acting, tone from 2.5 us
    save srcp srcn outp outn ready vdd
    tran $&tmax $&tstop 0 $&tmax uic
    let vin = v(srcp)-v(srcn)
    let vout = v(outp)-v(outn)
    set wr_singlescale
    set wr_vecnames
    wrdata tone.dat vin vout
    * buffer source headroom at the crest of the output
    meas tran crest max v(outp) from=$crest_from to=$crest_to
    let buffer_headroom_mv = (v(vdd)[length(time)-1] - crest)*1000
    echo "buffer_headroom_mv = $&buffer_headroom_mv"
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
