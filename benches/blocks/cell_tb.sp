* lectune_cspfg one-cell bench: floating-gate offset and lower corner from power-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lectune_cspfg.spice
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

* the PMOS tails take the inverted enable, as in lectune_top
xenn en_n en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reset released at 1 us
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* tuned cell as A1: two units in, one of feedback, four of load
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac -0.5
xa1 fgp fgn outp outn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=5 ptail=4 wn=6 wp=16 linv=0.5 nfb=1 lfb=2
xcinp inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=8
xcinn inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=8
xcfp outp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn outn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.control
set num_threads=1
if $?seeded
  op
  let op_offset_mv = (v(fgp)-v(outp))*1000
  let op_check_mv = abs(v(outp)-tran1.out_end)*1000
  echo "op_check_mv = $&op_check_mv"
  echo "op_fg_minus_out_mv = $&op_offset_mv"
  ac dec 50 1e4 1e9
  let gain = db(v(outp)-v(outn))
  meas ac band_db max gain
  let corner_db = band_db - 3
  meas ac f_low_hz when gain=corner_db rise=1
  meas ac f_high_hz when gain=corner_db fall=last
else
  save fgp outp
  tran 2n 3u
  let out_end = v(outp)[length(time)-1]
  let fg_minus_out_mv = (v(fgp)[length(time)-1] - out_end)*1000
  echo "fg_minus_out_mv = $&fg_minus_out_mv"
  let tstart = 1.1e-6
  meas tran settle_s when v(outp)=$&out_end cross=last from=$&tstart
  wrnodev build/blocks/cell_tb.ic
  shell python3 scripts/seed_op.py build/blocks/cell_tb.ic benches/blocks/cell_tb.sp build/blocks/cell_tb_seeded.sp
  set seeded
  source build/blocks/cell_tb_seeded.sp
end
.endc
.end
