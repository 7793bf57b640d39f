* lectune_bandpass stage bench: one stage loaded by a second, from power-up
.include $ROOT/spice/lectune_cspfg.spice
.include $ROOT/spice/lectune_bandpass.spice
.include $ROOT/spice/lectune_bias.spice
.param vdd=1.8 code=0

* supply, enable, reference and code
vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))}
vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 dc {vdd*floor(code/8)}
vclken clk_en 0 dc 0
xbias iref code0 code1 code2 code3 0 0 0 0 vdd en clk_en vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias

* inverted enable for the PMOS tails
xenn en_n en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reset released at 1 us
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* differential source through 200 ohm per side
vdiff diff 0 dc 0 ac 1
vcm cm 0 dc 0.9
esrcp srcp cm diff 0 0.5
esrcn srcn cm diff 0 -0.5
rsrcp srcp inp 200
rsrcn srcn inn 200

* stage under test on its own supply branch, loaded by an identical stage
vddbp vddbp vdd dc 0
xbp inp inn outp outn outp outn vtn vwn en_n vfn vfp rst rstb vddbp 0 lectune_bandpass
xload outp outn loadp loadn loadp loadn vtn vwn en_n vfn vfp rst rstb vdd 0 lectune_bandpass

.control
set num_threads=1
set stagenodes = ( xbp.fg1p xbp.fg1n xbp.a1p xbp.a1n xbp.fg2p xbp.fg2n xbp.a2p xbp.a2n xbp.fg3p xbp.fg3n outp outn xload.a1p xload.a2p loadp loadn )

if $?seeded
  op
  let worst = 0
  let k = 0
  foreach node $stagenodes
    let dev = abs(v($node) - tran1.tranend[k])
    if dev > worst
      let worst = dev
    end
    let k = k + 1
  end
  let op_check_mv = worst*1000
  echo "op_check_mv = $&op_check_mv"
  let supply_ua = -i(vddbp)*1e6
  echo "stage_supply_ua = $&supply_ua"
  if worst > 0.005
    echo "note: seeded .op is more than 5 mV from the transient, no small-signal figure"
  else
    ac dec 500 1e4 2e9

    * drawn ratios Cq/C1 and C2/C3 (MIM area, each edge grown by 0.15 um)
    let unit = 4.15*4.15
    let r_q = 4.15*2.15/(2*unit)
    let r_2 = (unit + 4.15*2.35)/(2*unit + 4.15*2.15)

    * A1 and A3 from the closed stage, by superposition at their floating gates
    let vin = v(inp)-v(inn)
    let va1 = v(xbp.a1p)-v(xbp.a1n)
    let vout = v(outp)-v(outn)
    let t1 = va1/(vin + r_q*vout)
    let t3 = vout/(v(xbp.a2p)-v(xbp.a2n))
    let a1_db = db(t1)
    let a3_db = db(t3)
    let stage = db(vout)

    * A1 and A3 corners
    meas ac a1_band max a1_db
    meas ac a3_band max a3_db
    let a1_edge = a1_band - 3
    let a3_edge = a3_band - 3
    meas ac w1_hz when a1_db=a1_edge fall=last
    meas ac a1_fl_hz when a1_db=a1_edge rise=1
    meas ac w3_hz when a3_db=a3_edge fall=last
    meas ac a3_fl_hz when a3_db=a3_edge rise=1
    let w3_over_w1 = w3_hz/w1_hz
    echo "w3_over_w1 = $&w3_over_w1"
    let a1_gain = 10^(a1_band/20)
    echo "a1_gain = $&a1_gain"

    * stage response
    meas ac peak max stage
    meas ac centre max_at stage
    let stage_peak_db = peak
    let stage_centre_hz = centre
    echo "stage_peak_db = $&stage_peak_db"
    echo "stage_centre_hz = $&stage_centre_hz"
    let stage_edge = stage_peak_db - 3
    meas ac edge_low when stage=stage_edge rise=1
    meas ac edge_high when stage=stage_edge fall=last
    let q = stage_centre_hz/(edge_high-edge_low)
    echo "q = $&q"
    let f4 = 4*stage_centre_hz
    let fq = stage_centre_hz/4
    meas ac at_4x find stage at=$&f4
    meas ac at_quarter find stage at=$&fq
    meas ac low_band max stage from=1e5 to=$&fq
    let rejection_4x_db = stage_peak_db - at_4x
    let rejection_quarter_db = stage_peak_db - at_quarter
    let low_band_db = low_band - stage_peak_db
    echo "rejection_4x_db = $&rejection_4x_db"
    echo "rejection_quarter_db = $&rejection_quarter_db"
    echo "low_band_db = $&low_band_db"

    * second passband: the highest local maximum between 0.1 MHz and a quarter of the centre
    let freq = real(frequency)
    let bump = -1000
    let i = 1
    while i < length(freq)-1
      if freq[i] > 1e5 & freq[i] < fq & stage[i] > stage[i-1] & stage[i] >= stage[i+1] & stage[i] > bump
        let bump = stage[i]
        let bump_at = freq[i]
      end
      let i = i + 1
    end
    if bump > -1000
      let low_bump_db = bump - stage_peak_db
      echo "low_bump_db = $&low_bump_db"
      echo "low_bump_hz = $&bump_at"
    else
      echo "note: no local maximum below a quarter of the centre"
    end

    * input capacitance per half at the centre
    let cin = imag((v(srcp)-v(inp))/200/v(inp))/(2*pi*frequency)
    meas ac cin_centre find cin at=$&stage_centre_hz
    let cin_ff = cin_centre*1e15
    echo "input_cap_ff = $&cin_ff"
    let fc = stage_centre_hz
    set acplot = $curplot

    * input noise at the centre, differential, both 200 ohm sources taken out
    save all
    noise v(outp,outn) vdiff lin 1 $&fc $&fc 1
    setplot noise1
    let source_share = (onoise_rsrcp^2 + onoise_rsrcn^2)/onoise_spectrum^2
    let stage_noise_nv = inoise_spectrum*sqrt(1 - source_share)*1e9
    echo "input_noise_nv_rthz = $&stage_noise_nv"
    set filetype=ascii
    write noise_contrib.raw

    * A2 alone: with A1's inputs cut, A1's output is a quiet node and A2 sees the
    * input through C3 only. In the closed stage A2's own input nearly cancels in the
    * low band, so its response cannot be read there.
    alter @c.xbp.xc1pa.c1[capacitance] = 1e-18
    alter @c.xbp.xc1pb.c1[capacitance] = 1e-18
    alter @c.xbp.xc1na.c1[capacitance] = 1e-18
    alter @c.xbp.xc1nb.c1[capacitance] = 1e-18
    alter @c.xbp.xcqp.c1[capacitance] = 1e-18
    alter @c.xbp.xcqn.c1[capacitance] = 1e-18
    ac dec 500 1e4 2e9
    let t2 = (v(xbp.a2p)-v(xbp.a2n))/(v(inp)-v(inn))
    let a2_db = db(t2)
    meas ac a2_band max a2_db
    let a2_edge = a2_band - 3
    meas ac a2_fl_hz when a2_db=a2_edge rise=1
    meas ac a2_fh_hz when a2_db=a2_edge fall=last
    let a2_gain = 10^(a2_band/20)
    echo "a2_gain = $&a2_gain"

    * Q loop gain, Cq -> A1 -> C2 -> A2 -> A3 -> Cq, from the cells' own responses
    let loop_db = db({$acplot}.r_q*{$acplot}.t1*{$acplot}.r_2*t2*{$acplot}.t3)
    meas ac loop_peak max loop_db
    let loop_peak_db = loop_peak
    echo "loop_peak_db = $&loop_peak_db"
  end
else
  * 4 us rather than 3: A1's lower corner near 0.25 MHz still leaves the load
  * stage's A1 output about 6 mV from its level at 3 us.
  save $stagenodes
  tran 5n 4u
  let tranend = vector(16)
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
