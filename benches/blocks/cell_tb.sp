* lectune_cspfg one-cell bench: tuned cell as A1 from power-up with the bias block
.include $ROOT/spice/lectune_cspfg.spice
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
xbias iref code0 code1 code2 code3 0 0 0 0 vdd en 0 vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias
cclk clk 0 10f

* inverted enable for the PMOS tail, as in lectune_top
xenn en_n en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reset released at 1 us
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* A1 as lectune_bandpass sizes it: two units in, one of feedback, four of load
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac -0.5
xa1 fgp fgn outp outn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg
+ ntail=6 wn=16 wp=32 linv=0.5 lp=1 nf=1
xcinpa inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpb inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinna inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnb inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp outp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn outn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclpa outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclpb outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclpc outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclpd outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclna outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclnb outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclnc outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclnd outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
if $?seeded
  op
  * the seeded point must be the transient's own end, shifter nodes included
  let errors = abs(vector(6))
  let errors[0] = abs(v(outp)-tran1.end_outp)
  let errors[1] = abs(v(outn)-tran1.end_outn)
  let errors[2] = abs(v(fgp)-tran1.end_fgp)
  let errors[3] = abs(v(fgn)-tran1.end_fgn)
  let errors[4] = abs(v(xa1.xfbp.sh)-tran1.end_shp)
  let errors[5] = abs(v(xa1.xfbn.sh)-tran1.end_shn)
  let op_check_mv = vecmax(errors)*1000
  echo "op_check_mv = $&op_check_mv"
  if op_check_mv < 5
    let fg_minus_out_p_mv = (v(fgp)-v(outp))*1000
    let fg_minus_out_n_mv = (v(fgn)-v(outn))*1000
    let out_v = v(outp)
    let tail_ua = @m.xa1.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
    let follower_na = @m.xa1.xfbp.xfollow.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
    echo "fg_minus_out_p_mv = $&fg_minus_out_p_mv"
    echo "fg_minus_out_n_mv = $&fg_minus_out_n_mv"
    echo "out_v = $&out_v"
    echo "tail_ua = $&tail_ua"
    echo "follower_na = $&follower_na"

    * device table: Vds and Vdsat as the model reports them, and the margin each needs
    echo "* name vds_v vdsat_v need_mv" > devices.txt
    let vds = @m.xa1.xtail.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xa1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "tail $&vds $&vdsat 100" >> devices.txt
    echo "margin_tail_mv = $&margin_mv"
    let vds = @m.xa1.xfwdnp.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfwdnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "fwdn_p $&vds $&vdsat 100" >> devices.txt
    echo "margin_fwdn_p_mv = $&margin_mv"
    let vds = @m.xa1.xfwdnn.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfwdnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "fwdn_n $&vds $&vdsat 100" >> devices.txt
    echo "margin_fwdn_n_mv = $&margin_mv"
    let vds = @m.xa1.xfwdpp.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfwdpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "fwdp_p $&vds $&vdsat 100" >> devices.txt
    echo "margin_fwdp_p_mv = $&margin_mv"
    let vds = @m.xa1.xfwdpn.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfwdpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "fwdp_n $&vds $&vdsat 100" >> devices.txt
    echo "margin_fwdp_n_mv = $&margin_mv"
    let vds = @m.xa1.xfbp.xshift.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfbp.xshift.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "shift_p $&vds $&vdsat 100" >> devices.txt
    echo "margin_shift_p_mv = $&margin_mv"
    let vds = @m.xa1.xfbn.xshift.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfbn.xshift.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "shift_n $&vds $&vdsat 100" >> devices.txt
    echo "margin_shift_n_mv = $&margin_mv"
    let vds = @m.xa1.xfbp.xshsink.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xa1.xfbp.xshsink.msky130_fd_pr__nfet_01v8[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "shsink_p $&vds $&vdsat 150" >> devices.txt
    echo "margin_shsink_p_mv = $&margin_mv"
    let vds = @m.xa1.xfbn.xshsink.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xa1.xfbn.xshsink.msky130_fd_pr__nfet_01v8[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "shsink_n $&vds $&vdsat 150" >> devices.txt
    echo "margin_shsink_n_mv = $&margin_mv"
    let vds = @m.xa1.xfbp.xsource.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xa1.xfbp.xsource.msky130_fd_pr__pfet_01v8[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "source_p $&vds $&vdsat 150" >> devices.txt
    echo "margin_source_p_mv = $&margin_mv"
    let vds = @m.xa1.xfbn.xsource.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xa1.xfbn.xsource.msky130_fd_pr__pfet_01v8[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "source_n $&vds $&vdsat 150" >> devices.txt
    echo "margin_source_n_mv = $&margin_mv"
    let vds = @m.xa1.xfbp.xfollow.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfbp.xfollow.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "follow_p $&vds $&vdsat 100" >> devices.txt
    echo "margin_follow_p_mv = $&margin_mv"
    let vds = @m.xa1.xfbn.xfollow.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xa1.xfbn.xfollow.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin_mv = (vds-vdsat)*1000
    echo "follow_n $&vds $&vdsat 100" >> devices.txt
    echo "margin_follow_n_mv = $&margin_mv"
    shell python3 $ROOT/scripts/cell_margins.py devices.txt

    ac dec 100 100 1e9
    let gain = db(v(outp)-v(outn))
    * far below the open-loop pole the ratio of output to floating gate is the forward gain
    let forward = db((v(outp)-v(outn))/(v(fgp)-v(fgn)))
    meas ac open_loop_db find forward at=1e3
    meas ac band_max max gain
    let closed_loop_db = band_max
    echo "closed_loop_db = $&closed_loop_db"
    let corner_db = band_max - 3
    meas ac f_low_hz when gain=corner_db rise=1
    meas ac f_high_hz when gain=corner_db fall=last
  end
else
  save outp outn fgp fgn xa1.xfbp.sh xa1.xfbn.sh
  tran 5n 3u
  let last = length(time)-1
  let end_outp = v(outp)[last]
  let end_outn = v(outn)[last]
  let end_fgp = v(fgp)[last]
  let end_fgn = v(fgn)[last]
  let end_shp = v(xa1.xfbp.sh)[last]
  let end_shn = v(xa1.xfbn.sh)[last]
  wrnodev snap.ic
  shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
  set seeded
  source seeded.sp
end
.endc
.end
