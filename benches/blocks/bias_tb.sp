* lectune_bias block bench
.include $ROOT/spice/lectune_bias.spice

.param vdd=1.8 code=0
.param tie=0 iref_on=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply ramp, enable at 0.2 us, clock request until 1.2 us, power-down at 3.4 us
Vdd vdd 0 pwl(0 0 100n {vdd})
Ven_wave en_wave 0 pwl(0 0 200n 0 201n {vdd} 3400n {vdd} 3401n 0)
Bbias_en bias_en 0 v={tie*v(vdd)+(1-tie)*v(en_wave)}
Vclk_en clk_en 0 pwl(0 0 200n 0 201n {vdd} 1200n {vdd} 1201n 0)
Iref iref 0 pwl(0 0 100n {10u*iref_on})

* code bits follow the supply; the code steps to its complement at 1.4 us and back at 2.4 us
Vstep step 0 pwl(0 0 1400n 0 1401n 1 2400n 1 2401n 0)
Bcode0 code0 0 v={v(vdd)*abs(bit0-v(step))}
Bcode1 code1 0 v={v(vdd)*abs(bit1-v(step))}
Bcode2 code2 0 v={v(vdd)*abs(bit2-v(step))}
Bcode3 code3 0 v={v(vdd)*abs(bit3-v(step))}

Xdut iref code0 code1 code2 code3 bias_en clk_en vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias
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
Efp fp_d 0 vfp 0 1
Vifp fp_m fp_d 0
Xpfp fp_m vfp vprobe vprobe sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(bias_en) v(vtn) v(vwn) v(vfn) v(vfp) v(vbn) v(clk) v(bias_ok) i(vdd) i(vitn) i(viwn) i(vifn) i(vifp) i(vibn)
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
meas tran crossa when erra=0 cross=last from=1401n to=2390n
meas tran crossb when errb=0 cross=last from=2401n to=3390n
let ns_a = (crossa - 1400.5e-9)*1e9
let ns_b = (crossb - 2400.5e-9)*1e9
if crossa < 0
  let ns_a = 989.5
end
if crossb < 0
  let ns_b = 989.5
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
