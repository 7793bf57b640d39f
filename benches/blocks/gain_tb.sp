* lectune_gain bench: front gain stage from power-up, 200 ohm sources, BP1's input as load
.include $ROOT/spice/lectune_cspfg.spice
.include $ROOT/spice/lectune_gain.spice
.include $ROOT/spice/lectune_bias.spice
.param vdd=1.8 code=15

* supply, enable, reference and code
vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))}
vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 dc {vdd*floor(code/8)}
xbias iref code0 code1 code2 code3 0 0 0 0 vdd en 0 vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias
cclk clk 0 10f

* inverted enable for the PMOS tail, as in lectune_top
xenn en_n en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reset released at 1 us
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* differential source through 200 ohm per side; the resistors are kept out of the noise
vdiff diff 0 dc 0 ac 1
esrcp srcp 0 value={0.9+0.5*v(diff)}
esrcn srcn 0 value={0.9-0.5*v(diff)}
rsrcp srcp inp 200 noisy=0
rsrcn srcn inn 200 noisy=0

* the stage on its own supply branch, so its current can be read
vstage vdd vdd_stage dc 0
xgain inp inn outp outn vwn en_n vfn vfp rst rstb vdd_stage 0 lectune_gain

* BP1's input, four units per half
xlpa outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlpb outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlpc outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlpd outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlna outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlnb outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlnc outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlnd outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* one unit alone, to read the unit's capacitance at the corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
if $?seeded
  op
  let errors = abs(vector(6))
  let errors[0] = abs(v(outp)-tran1.end_outp)
  let errors[1] = abs(v(outn)-tran1.end_outn)
  let errors[2] = abs(v(xgain.fgp)-tran1.end_fgp)
  let errors[3] = abs(v(xgain.fgn)-tran1.end_fgn)
  let errors[4] = abs(v(xgain.xamp.xfbp.sh)-tran1.end_shp)
  let errors[5] = abs(v(xgain.xamp.xfbn.sh)-tran1.end_shn)
  let op_check_mv = vecmax(errors)*1000
  echo "op_check_mv = $&op_check_mv"
  if op_check_mv < 5
    let supply_ua = i(vstage)*1e6
    let fg_minus_out_mv = (v(xgain.fgp)-v(outp))*1000
    let out_v = v(outp)
    let gate_f = @m.xgain.xamp.xfwdnp.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xgain.xamp.xfwdpp.msky130_fd_pr__pfet_01v8_lvt[cgg]
    set gate_f = $&gate_f
    echo "supply_ua = $&supply_ua"
    echo "fg_minus_out_mv = $&fg_minus_out_mv"
    echo "out_v = $&out_v"
    let tail_margin_mv = (@m.xgain.xamp.xtail.msky130_fd_pr__nfet_01v8[vds]-@m.xgain.xamp.xtail.msky130_fd_pr__nfet_01v8[vdsat])*1000
    let shsink_margin_mv = (@m.xgain.xamp.xfbp.xshsink.msky130_fd_pr__nfet_01v8[vds]-@m.xgain.xamp.xfbp.xshsink.msky130_fd_pr__nfet_01v8[vdsat])*1000
    let source_margin_mv = (@m.xgain.xamp.xfbp.xsource.msky130_fd_pr__pfet_01v8[vds]-@m.xgain.xamp.xfbp.xsource.msky130_fd_pr__pfet_01v8[vdsat])*1000
    echo "tail_margin_mv = $&tail_margin_mv"
    echo "shsink_margin_mv = $&shsink_margin_mv"
    echo "source_margin_mv = $&source_margin_mv"

    ac dec 100 1e4 2e9
    let gain = db(v(outp)-v(outn))
    let forward = db((v(outp)-v(outn))/(v(xgain.fgp)-v(xgain.fgn)))
    meas ac open_loop_db find forward at=1e4
    meas ac band_max max gain
    let gain_db = band_max
    echo "gain_db = $&gain_db"
    let corner_db = band_max - 3
    meas ac f_low_hz when gain=corner_db rise=1
    meas ac f_high_hz when gain=corner_db fall=last
    let unit_current = imag(i(vunit))
    meas ac unit_f find unit_current at=1e7
    * floating-gate load over the input capacitance, forward gates and wire included
    let cunit = abs(unit_f)/(2*pi*1e7)
    let ctot_over_cin = (5*cunit + $gate_f + 2e-15)/(4*cunit)
    echo "ctot_over_cin = $&ctot_over_cin"

    noise v(outp,outn) vdiff lin 1 3e7 3e7
    setplot noise1
    let input_nv_rthz = inoise_spectrum*1e9
    echo "input_nv_rthz = $&input_nv_rthz"
  end
else
  save outp outn xgain.fgp xgain.fgn xgain.xamp.xfbp.sh xgain.xamp.xfbn.sh
  tran 5n 3u
  let last = length(time)-1
  let end_outp = v(outp)[last]
  let end_outn = v(outn)[last]
  let end_fgp = v(xgain.fgp)[last]
  let end_fgn = v(xgain.fgn)[last]
  let end_shp = v(xgain.xamp.xfbp.sh)[last]
  let end_shn = v(xgain.xamp.xfbn.sh)[last]
  wrnodev snap.ic
  shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
  set seeded
  source seeded.sp
end
.endc
.end
