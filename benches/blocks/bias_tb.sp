* lectune_bias block bench
.include $ROOT/spice/lectune_bias.spice

.param vdd=1.8 code=0
.param tie=0 iref_on=1 sweep=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply ramp, enable at 0.2 us, clock request until 1.2 us, power-down at 3.4 us except in
* the trim sweep
Vdd vdd 0 pwl(0 0 100n {vdd})
Ven_wave en_wave 0 pwl(0 0 200n 0 201n {vdd} 3400n {vdd} 3401n 0)
Ven_hold en_hold 0 pwl(0 0 200n 0 201n {vdd})
Bbias_en bias_en 0 v={tie*v(vdd)+(1-tie)*((1-sweep)*v(en_wave)+sweep*v(en_hold))}
Vclk_en clk_en 0 pwl(0 0 200n 0 201n {vdd} 1200n {vdd} 1201n 0)
Iref iref 0 pwl(0 0 100n {10u*iref_on})

* code bits follow the supply; the code steps to its complement at 1.4 us and back at 2.4 us
* except in the trim sweep
Vstep step 0 pwl(0 0 1400n 0 1401n 1 2400n 1 2401n 0)
Bcode0 code0 0 v={v(vdd)*abs(bit0-(1-sweep)*v(step))}
Bcode1 code1 0 v={v(vdd)*abs(bit1-(1-sweep)*v(step))}
Bcode2 code2 0 v={v(vdd)*abs(bit2-(1-sweep)*v(step))}
Bcode3 code3 0 v={v(vdd)*abs(bit3-(1-sweep)*v(step))}

* trim at its default (16) unless sweep=1; see the trim sweep below
.param trim_default=16 dwell=200n
.param td0={trim_default-2*floor(trim_default/2)} td1={floor(trim_default/2)-2*floor(trim_default/4)}
.param td2={floor(trim_default/4)-2*floor(trim_default/8)} td3={floor(trim_default/8)-2*floor(trim_default/16)}
.param td4={floor(trim_default/16)}

* trim sweep: default until 1.2 us, 0 until 1.8 us, then one code up every dwell to 31,
* a step to 0 and, 0.6 us later, a step back to 31
.param tcount=1800n tzero={tcount+31*dwell} tfull={tzero+600n}
Vgdef gdef 0 pwl(0 1 1200n 1 1201n 0)
Vgcnt gcnt 0 pwl(0 0 {tcount} 0 {tcount+1n} 1 {tzero} 1 {tzero+1n} 0)
Vgfull gfull 0 pwl(0 0 {tfull} 0 {tfull+1n} 1)
Vcnt0 cnt0 0 pulse(0 1 {tcount} 1n 1n {dwell-1n} {2*dwell})
Vcnt1 cnt1 0 pulse(0 1 {tcount+dwell} 1n 1n {2*dwell-1n} {4*dwell})
Vcnt2 cnt2 0 pulse(0 1 {tcount+3*dwell} 1n 1n {4*dwell-1n} {8*dwell})
Vcnt3 cnt3 0 pulse(0 1 {tcount+7*dwell} 1n 1n {8*dwell-1n} {16*dwell})
Vcnt4 cnt4 0 pulse(0 1 {tcount+15*dwell} 1n 1n {16*dwell-1n} {32*dwell})
Btrim0 trim0 0 v={v(vdd)*((1-sweep)*td0+sweep*(td0*v(gdef)+v(gcnt)*v(cnt0)+v(gfull)))}
Btrim1 trim1 0 v={v(vdd)*((1-sweep)*td1+sweep*(td1*v(gdef)+v(gcnt)*v(cnt1)+v(gfull)))}
Btrim2 trim2 0 v={v(vdd)*((1-sweep)*td2+sweep*(td2*v(gdef)+v(gcnt)*v(cnt2)+v(gfull)))}
Btrim3 trim3 0 v={v(vdd)*((1-sweep)*td3+sweep*(td3*v(gdef)+v(gcnt)*v(cnt3)+v(gfull)))}
Btrim4 trim4 0 v={v(vdd)*((1-sweep)*td4+sweep*(td4*v(gdef)+v(gcnt)*v(cnt4)+v(gfull)))}

Xdut iref code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 bias_en clk_en vtn vwn vfn vfp vbn clk bias_ok vdd 0
+ lectune_bias
Cclk clk 0 10f

* line probes
* One cell unit on each line, its drain held at the line voltage so that it carries what
* the line's own diode carries. The probes run from vprobe, so I(Vdd) is the block alone.
Eprobe vprobe 0 vdd 0 1
Etn tn_d 0 vtn 0 1
Vitn tn_d tn_m 0
Xptn tn_m vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ewn wn_d 0 vwn 0 1
Viwn wn_d wn_m 0
Xpwn wn_m vwn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ebn bn_d 0 vbn 0 1
Vibn bn_d bn_m 0
Xpbn bn_m vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Efn fn_d 0 vfn 0 1
Vifn fn_d fn_m 0
Xpfn fn_m vfn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the trim's error at its default: a mirror unit on the DAC's diode against one on the
* reference diode, both drains at vtn as in the DAC's fixed units
Eut ut_d 0 vtn 0 1
Viut ut_m ut_d 0
Xput ut_m xdut.vptd vprobe vprobe sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Viur ur_m ut_d 0
Xpur ur_m xdut.vpref vprobe vprobe sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Efp fp_d 0 vfp 0 1
Vifp fp_m fp_d 0
Xpfp fp_m vfp vprobe vprobe sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(bias_en) v(vtn) v(vwn) v(vfn) v(vfp) v(vbn) v(clk) v(bias_ok) i(vdd) i(vitn) i(viwn) i(vifn) i(vifp) i(vibn) i(viut) i(viur)
tran 5n 6000n
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let idd = -i(vdd)
set sfx = _settle_ns

* final levels and unit currents, clock stopped, at the bench code
meas tran vtn_v find v(vtn) at=1390n
meas tran vwn_v find v(vwn) at=1390n
meas tran vfn_v find v(vfn) at=1390n
meas tran vfp_v find v(vfp) at=1390n
meas tran vbn_v find v(vbn) at=1390n
meas tran itn_a find i(vitn) at=1390n
meas tran iwn_a find i(viwn) at=1390n
meas tran ibn_a find i(vibn) at=1390n
meas tran ifn_a find i(vifn) at=1390n
meas tran ifp_a find i(vifp) at=1390n
meas tran itn_step_a find i(vitn) at=2390n
let itn_ua = itn_a*1e6
let itn_step_ua = itn_step_a*1e6
let iwn_ua = iwn_a*1e6
let ibn_ua = ibn_a*1e6
let ifn_na = ifn_a*1e9
let ifp_na = ifp_a*1e9
echo "itn_ua = $&itn_ua"
echo "itn_step_ua = $&itn_step_ua"
echo "iwn_ua = $&iwn_ua"
echo "ibn_ua = $&ibn_ua"
echo "ifn_na = $&ifn_na"
echo "ifp_na = $&ifp_na"
meas tran iut_a find i(viut) at=1390n
meas tran iur_a find i(viur) at=1390n
let trim_default_err_pct = 100*(iut_a/iur_a-1)
echo "trim_default_err_pct = $&trim_default_err_pct"

* settling: the last time a line leaves a band of 1% of its final distance from the nearer
* rail, timed from the bias_en edge; a line that never enters the band reads the whole window
set step = _step_settle_ns
set back = _back_settle_ns
foreach ln vtn vwn vfn vbn vfp
  meas tran end_$ln find v($ln) at=1390n
  let drive = abs(end_$ln)
  if abs(supply - end_$ln) < drive
    let drive = abs(supply - end_$ln)
  end
  let err_$ln = abs(v($ln)-end_$ln)-0.01*drive
  let cross_$ln = -1
  meas tran cross_$ln when err_$ln=0 cross=last from=201n to=1390n
  let ns = (cross_$ln - 200.5e-9)*1e9
  if cross_$ln < 0
    let ns = 1189.5
  end
  echo "$ln$sfx = $&ns"
end

* vtn after the code step to the complement (1.4 us) and back (2.4 us)
meas tran a_vtn find v(vtn) at=2390n
meas tran b_vtn find v(vtn) at=3390n
let erra = abs(v(vtn)-a_vtn)-0.01*abs(a_vtn)
let errb = abs(v(vtn)-b_vtn)-0.01*abs(b_vtn)
let crossa = -1
let crossb = -1
* a step that never leaves the band (code 8 and back from 7 at some corners) reads 0
meas tran erra_max max erra from=1401n to=2390n
meas tran errb_max max errb from=2401n to=3390n
let ns_a = 0
let ns_b = 0
if erra_max > 0
  meas tran crossa when erra=0 cross=last from=1401n to=2390n
  let ns_a = (crossa - 1400.5e-9)*1e9
  if crossa < 0
    let ns_a = 989.5
  end
end
if errb_max > 0
  meas tran crossb when errb=0 cross=last from=2401n to=3390n
  let ns_b = (crossb - 2400.5e-9)*1e9
  if crossb < 0
    let ns_b = 989.5
  end
end
echo "vtn$step = $&ns_a"
echo "vtn$back = $&ns_b"

* clock, detector and supply
meas tran clk_t2 when v(clk)=half rise=2
meas tran clk_t10 when v(clk)=half rise=10
let clk_period_ns = (clk_t10-clk_t2)/8*1e9
echo "clk_period_ns = $&clk_period_ns"
meas tran clk_stopped_v max v(clk) from=1250n to=3390n
meas tran ok_t when v(bias_ok)=half rise=1
let bias_ok_rise_ns = (ok_t-200.5e-9)*1e9
echo "bias_ok_rise_ns = $&bias_ok_rise_ns"
meas tran ok_fall_t when v(bias_ok)=half fall=1
let bias_ok_fall_ns = (ok_fall_t-3400.5e-9)*1e9
echo "bias_ok_fall_ns = $&bias_ok_fall_ns"
meas tran idd_run_a avg idd from=600n to=1190n
meas tran idd_on_a avg idd from=1250n to=1390n
meas tran idd_off_a avg idd from=5500n to=6000n
let idd_run_ua = idd_run_a*1e6
let idd_on_ua = idd_on_a*1e6
let idd_off_ua = idd_off_a*1e6
echo "idd_run_ua = $&idd_run_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* power-down levels: distance of every line from its rail, plus clk and bias_ok
meas tran off_vtn find v(vtn) at=6000n
meas tran off_vwn find v(vwn) at=6000n
meas tran off_vfn find v(vfn) at=6000n
meas tran off_vbn find v(vbn) at=6000n
meas tran off_vfp find v(vfp) at=6000n
meas tran off_clk find v(clk) at=6000n
meas tran off_ok find v(bias_ok) at=6000n
let off_n = abs(off_vtn)+abs(off_vwn)+abs(off_vfn)+abs(off_vbn)+abs(off_clk)+abs(off_ok)
let off_p = abs(supply-off_vfp)
let off_sum_mv = 1e3*(off_n+off_p)
echo "off_sum_mv = $&off_sum_mv"

* trim sweep from power-up with the code held
alterparam sweep=1
reset
save v(vdd) i(vitn) @m.xdut.xtdu0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtdu1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xtdu2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtdu3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtdu34a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtdu34b.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xtr1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtr2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtr3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtr4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xta_t.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtbs_src.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp8.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtp9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp3a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp4a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtp4b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp4c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp4d.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xtp34a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtp34b.msky130_fd_pr__pfet_01v8[id]
tran 5n 9400n
let tcount = 1800e-9
let dwell = 200e-9
let tzero = tcount+31*dwell
let tfull = tzero+600e-9
let tend = tfull+600e-9
let itrim = i(vitn)

* levels: each code read at the end of its dwell, against the default's
meas tran trim_ref find itrim at=1195n
let tk = tcount-5e-9
meas tran trim_prev find itrim at=$&tk
let trim_low = trim_prev/trim_ref
let step_min = 1
let step_max = -1
let k = 1
while k < 32
  let tk = tcount+k*dwell-5e-9
  meas tran trim_level find itrim at=$&tk
  let ratio = trim_level/trim_prev-1
  if ratio < step_min
    let step_min = ratio
  end
  if ratio > step_max
    let step_max = ratio
  end
  let trim_prev = trim_level
  let k = k+1
end
let trim_high = trim_prev/trim_ref
let trim_step_min_pct = 100*step_min
let trim_step_max_pct = 100*step_max
let trim_ref_ua = trim_ref*1e6
echo "trim_ref_ua = $&trim_ref_ua"
echo "trim_low = $&trim_low"
echo "trim_high = $&trim_high"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"

* settling after the full-range steps: the last time the line's current leaves 0.5% of
* its final value, about a sixth of a step
let tk = tfull-5e-9
meas tran trim_zero find itrim at=$&tk
let tk = tend-5e-9
meas tran trim_full find itrim at=$&tk
let errd = abs(itrim-trim_zero)-0.005*trim_zero
let erru = abs(itrim-trim_full)-0.005*trim_full
let crossd = -1
let crossu = -1
let ta = tzero+1e-9
let tb = tfull-5e-9
meas tran crossd when errd=0 cross=last from=$&ta to=$&tb
let ta = tfull+1e-9
let tb = tend-5e-9
meas tran crossu when erru=0 cross=last from=$&ta to=$&tb
let trim_down_settle_ns = (crossd-tzero-0.5e-9)*1e9
let trim_up_settle_ns = (crossu-tfull-0.5e-9)*1e9
if crossd < 0
  let trim_down_settle_ns = 600
end
if crossu < 0
  let trim_up_settle_ns = 600
end
echo "trim_down_settle_ns = $&trim_down_settle_ns"
echo "trim_up_settle_ns = $&trim_up_settle_ns"

* the trim branch's own supply current at the default and at full trim: its mirror units,
* the amplifier's tail and start boost, the DAC's diode and the dumped sinks
let ibranch = 0*i(vitn)
let ibranch = ibranch+@m.xdut.xtr1.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtr2.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtr3.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtr4.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xta_t.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtbs_src.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp1.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp2.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp3.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp4.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp5.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp6.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp7.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp8.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp9.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp3a.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp4a.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp4b.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp4c.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp4d.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp34a.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtp34b.msky130_fd_pr__pfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtdu0.msky130_fd_pr__nfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtdu1.msky130_fd_pr__nfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtdu2.msky130_fd_pr__nfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtdu3.msky130_fd_pr__nfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtdu34a.msky130_fd_pr__nfet_01v8[id]
let ibranch = ibranch+@m.xdut.xtdu34b.msky130_fd_pr__nfet_01v8[id]
meas tran trim_branch_default find ibranch at=1195n
let tk = tzero-5e-9
meas tran trim_branch_full find ibranch at=$&tk
let trim_branch_ua = 1e6*trim_branch_full
if trim_branch_default > trim_branch_full
  let trim_branch_ua = 1e6*trim_branch_default
end
echo "trim_branch_ua = $&trim_branch_ua"
alterparam sweep=0

* supply ramp with bias_en tied to vdd: bias_ok must cross half-supply once, upward
alterparam tie=1
reset
tran 2n 1000n
let over = v(bias_ok)-0.5*v(vdd)-0.01
let g = 0.5+0.5*over/(abs(over)+1e-6)
let n = length(g)
let edges = abs(g[1,n-1]-g[0,n-2])
let ramp_ok_edges = mean(edges)*length(edges)
echo "ramp_ok_edges = $&ramp_ok_edges"
meas tran ramp_ok_t when v(bias_ok)=0.9 rise=1
let ramp_ok_rise_ns = (ramp_ok_t-100e-9)*1e9
echo "ramp_ok_rise_ns = $&ramp_ok_rise_ns"

* the same without a reference current: bias_ok must stay low once vdd is up
alterparam iref_on=0
reset
tran 2n 1000n
meas tran noiref_ok_max max v(bias_ok) from=100n to=1000n
let ramp_noiref_ok_mv = noiref_ok_max*1e3
echo "ramp_noiref_ok_mv = $&ramp_noiref_ok_mv"
.endc
.end
