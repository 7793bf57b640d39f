* lectune_bandpass stage bench: w1 and w3 with the real next stage as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lectune_cspfg.spice
.include spice/lectune_bandpass.spice
.include spice/lectune_bias.spice
.param vdd=1.8 code=0
.temp 27

vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))}
vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 dc {vdd*floor(code/8)}
xbias iref code0 code1 code2 code3 en 0 vtn vtp vwn vwp vfn vfp vbn clk bias_ok vdd 0 lectune_bias

* reset released at 1 us
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* source through 200 ohm, stage loaded by a second stage
vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac -0.5
rsrcp srcp inp 200
rsrcn srcn inn 200
* the PMOS tails take the inverted enable, as in lectune_top
xenn en_n en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xbp inp inn outp outn vtn en_n vwn en_n vfn vfp rst rstb vdd 0 lectune_bandpass
xload outp outn loadp loadn vtn en_n vwn en_n vfn vfp rst rstb vdd 0 lectune_bandpass

.control
set num_threads=1
if $?seeded
  op
  let op_check_mv = abs(v(outp)-tran1.out_end)*1000
  echo "op_check_mv = $&op_check_mv"
  ac dec 50 1e5 1e9
  * w1 from A1's low-pass, w3 from A3's, each against its own passband
  let a1 = db(v(xbp.a1p)-v(xbp.a1n))
  let a3 = db((v(outp)-v(outn))/(v(xbp.a2p)-v(xbp.a2n)))
  let stage = db(v(outp)-v(outn))
  meas ac a1_band_db find a1 at=3e6
  meas ac a3_band_db find a3 at=3e6
  let a1_corner = a1_band_db - 3
  let a3_corner = a3_band_db - 3
  meas ac w1_hz when a1=a1_corner fall=last
  meas ac w3_hz when a3=a3_corner fall=last
  let w3_over_w1 = w3_hz/w1_hz
  echo "w3_over_w1 = $&w3_over_w1"
  meas ac stage_peak_db max stage
  meas ac stage_centre_hz max_at stage
else
  save outp
  tran 2n 3u
  let out_end = v(outp)[length(time)-1]
  wrnodev build/blocks/bandpass_tb.ic
  shell python3 scripts/seed_op.py build/blocks/bandpass_tb.ic benches/blocks/bandpass_tb.sp build/blocks/bandpass_tb_seeded.sp
  set seeded
  source build/blocks/bandpass_tb_seeded.sp
end
.endc
.end
