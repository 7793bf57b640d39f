* lectune stability: Middlebrook loop gain of each distinct capacitive feedback loop
.param code=0
.include $ROOT/spice/lectune_cspfg.spice
.include $ROOT/spice/lectune_bandpass.spice

* supply, enable and reference for the fixtures' own bias block
vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))}
vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 dc {vdd*floor(code/8)}
xbias iref code0 code1 code2 code3 0 0 0 0 vdd en 0 vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias

* the PMOS tails take the inverted enable, as in lectune_top
xenn en_n en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* resets released at 1 us, once the lines have settled
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* input side of every fixture is the source's AC ground
vin in 0 dc 1.2

* Each fixture is one cell of the chain with the devices and capacitors of its netlist,
* its input capacitors and loads drawn as single MIMs of the same area. The feedback
* capacitor is driven through the probe.

* A1: C1 two units, Cq half a unit, load of C2 and the dummy
xa fgap fgan oap oan vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=4 wn=16 wp=32 linv=0.5 lp=1 nf=1
xcinap in fgap sky130_fd_pr__cap_mim_m3_1 w=4 l=10
xcinan in fgan sky130_fd_pr__cap_mim_m3_1 w=4 l=10
vprobeap yap oap dc 0 ac 1
vprobean yan oan dc 0 ac 1 180
iprobeap 0 oap dc 0 ac 0
iprobean 0 oan dc 0 ac 0 180
xcfap yap fgap sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfan yan fgan sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclap oap 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=17.2
xclan oan 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=17.2

* A2: C3 and C2 in, load of A3's C4
xw fgwp fgwn owp own vwn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=24 wn=8 wp=16 linv=0.5 lp=0.5 nf=3
xcinwp in fgwp sky130_fd_pr__cap_mim_m3_1 w=4 l=16.2
xcinwn in fgwn sky130_fd_pr__cap_mim_m3_1 w=4 l=16.2
vprobewp ywp owp dc 0 ac 1
vprobewn ywn own dc 0 ac 1 180
iprobewp 0 owp dc 0 ac 0
iprobewn 0 own dc 0 ac 0 180
xcfwp ywp fgwp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfwn ywn fgwn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclwp owp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=12
xclwn own 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=12

* A3: C4 in, load of the next stage's input and Cq
xt fgtp fgtn otp otn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=4 wn=16 wp=32 linv=0.5 lp=1 nf=12
xcintp in fgtp sky130_fd_pr__cap_mim_m3_1 w=4 l=12
xcintn in fgtn sky130_fd_pr__cap_mim_m3_1 w=4 l=12
vprobetp ytp otp dc 0 ac 1
vprobetn ytn otn dc 0 ac 1 180
iprobetp 0 otp dc 0 ac 0
iprobetn 0 otn dc 0 ac 0 180
xcftp ytp fgtp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcftn ytn fgtn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcltp otp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=20
xcltn otn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=20

* gain stage: four units in, load of BP1's input
xg fggp fggn ogp ogn vwn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=32 wn=20 wp=24 linv=0.5 lp=0.5 nf=1 wsw=32
xcingp in fggp sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xcingn in fggn sky130_fd_pr__cap_mim_m3_1 w=4 l=16
vprobegp ygp ogp dc 0 ac 1
vprobegn ygn ogn dc 0 ac 1 180
iprobegp 0 ogp dc 0 ac 0
iprobegn 0 ogn dc 0 ac 0 180
xcfgp ygp fggp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfgn ygn fggn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclgp ogp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=18
xclgn ogn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=18

* Q loop: a whole bandpass stage, broken between A3's output and Cq
xq in in oqp oqn qp qn vtn vwn en_n vfn vfp rst rstb vdd 0 lectune_bandpass
vprobeqp qp oqp dc 0 ac 1
vprobeqn qn oqn dc 0 ac 1 180
iprobeqp 0 oqp dc 0 ac 0
iprobeqn 0 oqn dc 0 ac 0 180
xclqp oqp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=18
xclqn oqn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=18

.control
set num_threads=1
set fixturenodes = ( fgap fgan oap oan fgwp fgwn owp own fgtp fgtn otp otn fggp fggn ogp ogn oqp oqn qp qn )

if $?seeded
  * seeded .op, checked against the transient's last point
  op
  let worst = 0
  let k = 0
  foreach node $fixturenodes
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
    echo "note: seeded .op is more than 5 mV from the transient, no loop figure"
  else
    * voltage injection, then current injection
    ac dec 100 1e4 2e9
    let tva = -v(oap)/v(yap)
    let tvw = -v(owp)/v(ywp)
    let tvt = -v(otp)/v(ytp)
    let tvg = -v(ogp)/v(ygp)
    let tvq = -v(oqp)/v(qp)
    foreach probe vprobeap vprobean vprobewp vprobewn vprobetp vprobetn vprobegp vprobegn vprobeqp vprobeqn
      alter @$probe[acmag] = 0
    end
    foreach probe iprobeap iprobean iprobewp iprobewn iprobetp iprobetn iprobegp iprobegn iprobeqp iprobeqn
      alter @$probe[acmag] = 1
    end
    ac dec 100 1e4 2e9
    let tia = (1+i(vprobeap))/i(vprobeap)
    let tiw = (1+i(vprobewp))/i(vprobewp)
    let tit = (1+i(vprobetp))/i(vprobetp)
    let tig = (1+i(vprobegp))/i(vprobegp)
    let tiq = (1+i(vprobeqp))/i(vprobeqp)
    * lt, le and the like are operators in ngspice, so the loops take whole words
    let lowpassone = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
    let wideband = (ac1.tvw*tiw - 1)/(ac1.tvw + tiw + 2)
    let lowpassthree = (ac1.tvt*tit - 1)/(ac1.tvt + tit + 2)
    let gainstage = (ac1.tvg*tig - 1)/(ac1.tvg + tig + 2)
    let qloop = (ac1.tvq*tiq - 1)/(ac1.tvq + tiq + 2)

    * phase margin of every loop that crosses 0 dB
    let worst_pm = 360
    foreach loop lowpassone wideband lowpassthree gainstage
      let mag_db = db($loop)
      let phase_deg = 180*cph($loop)/pi
      meas ac mid_db max mag_db
      meas ac unity_hz when mag_db=0 fall=last
      meas ac phase_at find phase_deg at=$&unity_hz
      let pm = 180 + phase_at
      echo "loop_gain_{$loop}_db = $&mid_db"
      echo "phase_margin_{$loop}_deg = $&pm"
      if pm < worst_pm
        let worst_pm = pm
      end
    end

    * The Q loop peaks near 0 dB, so it may cross twice or not at all. Each crossing
    * gives a phase margin. Its gain margin is the loop gain where the phase passes
    * 180 degrees (real part negative, imaginary part changing sign), the least such
    * distance from 0 dB.
    let q_re = real(qloop)
    let q_im = imag(qloop)
    let q_db = db(qloop)
    meas ac q_loop_peak_db max q_db
    echo "q_loop_peak_db = $&q_loop_peak_db"
    let q_worst = -1000
    let q_crossings = 0
    let k = 1
    while k < length(q_re)
      if q_im[k-1]*q_im[k] <= 0
        if q_re[k] < 0
          let q_crossings = q_crossings + 1
          if q_db[k] > q_worst
            let q_worst = q_db[k]
          end
        end
      end
      let k = k + 1
    end
    if q_crossings > 0
      let q_loop_gain_margin_db = -q_worst
      echo "q_loop_gain_margin_db = $&q_loop_gain_margin_db"
    else
      echo "note: the Q loop's phase never reaches 180 degrees in the sweep, no gain margin"
    end
    let q_phase_deg = 180*ph(qloop)/pi
    let q_unity = 0
    let q_pm = 360
    let k = 1
    while k < length(q_db)
      if q_db[k-1]*q_db[k] <= 0
        let fraction = q_db[k-1]/(q_db[k-1] - q_db[k])
        let phase_at = q_phase_deg[k-1] + fraction*(q_phase_deg[k] - q_phase_deg[k-1])
        if abs(q_phase_deg[k] - q_phase_deg[k-1]) > 180
          let phase_at = q_phase_deg[k]
        end
        let pm = 180 - abs(phase_at)
        let q_unity = q_unity + 1
        if pm < q_pm
          let q_pm = pm
        end
      end
      let k = k + 1
    end
    if q_unity > 0
      echo "q_loop_phase_margin_deg = $&q_pm"
      echo "note: the Q loop crosses 0 dB $&q_unity times; its least phase margin counts"
      if q_pm < worst_pm
        let worst_pm = q_pm
      end
    else
      echo "note: the Q loop does not cross 0 dB, so it is judged by its peak and gain margin"
    end
    echo "phase_margin_deg = $&worst_pm"
  end
else
  * transient from power-up
  save $fixturenodes
  tran 2n 3u 0 50n
  let tranend = vector(20)
  let k = 0
  foreach node $fixturenodes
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
