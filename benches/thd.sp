* lectune thd: distortion of a centre tone at 200 mVpp differential output
.param code=0
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1

if $?seeded
  * seeded .op, checked against the transient's last point
  op
  let vdd_v = v(vdd)
  set vdd_settled = $&vdd_v
  let worst = 0
  let k = 0
  foreach node $stagenodes
    let dev = abs(v($node) - tran2.tranend[k])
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
    let gain_at_centre = 10^(peak_db/20)
    * 200 mVpp differential out is a 100 mV differential peak
    let amplitude = 0.1/gain_at_centre
    let half = amplitude/2
    let minus_half = -half
    let period = 1/centre_hz
    let tstop = 25*period
    let tmax = 0.2e-9
    echo "tone_mhz = $&centre_mhz"
    * the crest window, kept as variables because tran starts a plot of its own
    let tstart = tstop - 20*period
    set crest_from = $&tstart
    set crest_to = $&tstop
    * The tone runs from the checked .op: every source holds its settled value, and the
    * seeds bring the .op of the transient back to that point.
    alter @vvdd[pwl] = [ 0 $vdd_settled 1 $vdd_settled ]
    alter @ven[pwl] = [ 0 $vdd_settled 1 $vdd_settled ]
    alter @iiref[pwl] = [ 0 10u 1 10u ]
    alter @vsrcp[sin] = [ 0.9 $&half $&centre_hz 0 ]
    alter @vsrcn[sin] = [ 0.9 $&minus_half $&centre_hz 0 ]
    save srcp srcn outp outn ready vdd
    tran $&tmax $&tstop 0 $&tmax
    let vin = v(srcp)-v(srcn)
    let vout = v(outp)-v(outn)
    set wr_singlescale
    set wr_vecnames
    wrdata tone.dat vin vout
    * each buffer sink's drain is an output, so its least Vds is that output's trough
    meas tran trough_p min v(outp) from=$crest_from to=$crest_to
    meas tran trough_n min v(outn) from=$crest_from to=$crest_to
    let sink_vds_trough_mv = min(trough_p, trough_n)*1000
    echo "sink_vds_trough_mv = $&sink_vds_trough_mv"
  end
else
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
    wrnodev snap.ic
    shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
    set seeded
    source seeded.sp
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
      * A sequence still counting cannot go on at free steps, so the whole 5 us
      * runs again in 1 ns steps. A ring that never runs gets its figure this way too.
      echo "note: ready is low at 1.2 us, so the power-up runs again to 5 us in 1 ns steps"
      tran 1n 5u
      let tranend = vector($stagecount)
      let k = 0
      foreach node $stagenodes
        let tranend[k] = v($node)[length(time)-1]
        let k = k + 1
      end
      wrnodev snap.ic
      shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
      set seeded
      source seeded.sp
    else
      wrnodev early.ic
      shell python3 $ROOT/scripts/seed_op.py --continue early.ic run.sp continued.sp
      set continued
      source continued.sp
    end
  end
end
.endc
.end
