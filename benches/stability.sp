* lectune stability: Middlebrook loop gain of each distinct capacitive feedback loop
.param code=0

* supply, enable and reference for the fixtures' own bias block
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

* resets released at 1 us, once the lines have settled
vrst rst 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

* input side of every fixture is the source's AC ground
vin in 0 dc 0.9

* tuned loop, A1 or A3: two units in, one unit of feedback, four units of load
xt fgtp fgtn otp otn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=5 ptail=4 wn=6 wp=16 linv=0.5 nfb=1 lfb=2
ctinp in fgtp 68.9f
ctinn in fgtn 68.9f
vprobetp ytp otp dc 0 ac 1
vprobetn ytn otn dc 0 ac 1 180
iprobetp 0 otp dc 0 ac 0
iprobetn 0 otn dc 0 ac 0 180
ctfp ytp fgtp 34.4f
ctfn ytn fgtn 34.4f
ctlp otp 0 137.8f
ctln otn 0 137.8f

* wideband loop, A2: C3 and C2 in, one unit of feedback, A3's input as load
xw fgwp fgwn owp own vwn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=24 ptail=12 wn=6 wp=16 linv=0.5 nfb=4 lfb=2
cwinp in fgwp 107.6f
cwinn in fgwn 107.6f
vprobewp ywp owp dc 0 ac 1
vprobewn ywn own dc 0 ac 1 180
iprobewp 0 owp dc 0 ac 0
iprobewn 0 own dc 0 ac 0 180
cwfp ywp fgwp 34.4f
cwfn ywn fgwn 34.4f
cwlp owp 0 68.9f
cwln own 0 68.9f

* gain stage loop: four units in, one unit of feedback, the buffer as load
xg fggp fggn ogp ogn vwn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=24 ptail=12 wn=4 wp=8 linv=0.5 nfb=10 lfb=2
cginp in fggp 137.8f
cginn in fggn 137.8f
vprobegp ygp ogp dc 0 ac 1
vprobegn ygn ogn dc 0 ac 1 180
iprobegp 0 ogp dc 0 ac 0
iprobegn 0 ogn dc 0 ac 0 180
cgfp ygp fggp 34.4f
cgfn ygn fggn 34.4f
xbuf ogp ogn bufp bufn vwp vdd 0 lectune_buffer
cbufp bufp 0 300f
cbufn bufn 0 300f

.control
set num_threads=1
set fixturenodes = ( fgtp fgtn otp otn fgwp fgwn owp own fggp fggn ogp ogn )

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
    ac dec 50 1e4 2e9
    let tvt = -v(otp)/v(ytp)
    let tvw = -v(owp)/v(ywp)
    let tvg = -v(ogp)/v(ygp)
    foreach probe vprobetp vprobetn vprobewp vprobewn vprobegp vprobegn
      alter @$probe[acmag] = 0
    end
    foreach probe iprobetp iprobetn iprobewp iprobewn iprobegp iprobegn
      alter @$probe[acmag] = 1
    end
    ac dec 50 1e4 2e9
    let tit = (1+i(vprobetp))/i(vprobetp)
    let tiw = (1+i(vprobewp))/i(vprobewp)
    let tig = (1+i(vprobegp))/i(vprobegp)
    * lt, le and the like are operators in ngspice, so the loops take whole words
    let tuned = (ac1.tvt*tit - 1)/(ac1.tvt + tit + 2)
    let wideband = (ac1.tvw*tiw - 1)/(ac1.tvw + tiw + 2)
    let gainstage = (ac1.tvg*tig - 1)/(ac1.tvg + tig + 2)
    let worst_pm = 360
    foreach loop tuned wideband gainstage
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
    echo "phase_margin_deg = $&worst_pm"
  end
else
  * transient from power-up
  save $fixturenodes
  tran 2n 3u
  let tranend = vector(12)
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
