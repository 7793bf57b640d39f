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

* input side of every fixture, and the far side of its loads, is the source's AC ground
vin in 0 dc 1.2

* A1, A2, A3 and the gain stage, and the next stage's input on the Q loop's
* output, are written in before the transient by scripts/loop_fixtures.py from
* the stage netlists (nodes a1_fgp, a1_outp and so on).

* Q loop: a whole bandpass stage, broken between A3's output and Cq
xq in in oqp oqn qp qn vtn vwn en_n vfn vfp rst rstb vdd 0 lectune_bandpass
vprobeqp qp oqp dc 0 ac 1
vprobeqn qn oqn dc 0 ac 1 180
iprobeqp 0 oqp dc 0 ac 0
iprobeqn 0 oqn dc 0 ac 0 180

.control
set num_threads=1
set fixturenodes = ( a1_fgp a1_fgn a1_outp a1_outn a2_fgp a2_fgn a2_outp a2_outn a3_fgp a3_fgn a3_outp a3_outn gain_fgp gain_fgn gain_outp gain_outn oqp oqn qp qn )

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
  echo "note: loops judged on the schematic: the local loops of A1, A2 and A3 of a bandpass stage and of the gain stage, each cell with the capacitors of its netlist, and the Q loop of a whole bandpass stage"
  if worst > 0.005
    echo "note: seeded .op is more than 5 mV from the transient, no loop figure"
  else
    * voltage injection, then current injection
    * The probes are altered by name and parameter, because @$probe[acmag] reads as an
    * index into the variable and sets the source's dc value instead.
    ac dec 100 1e4 2e9
    let tva = -v(a1_outp)/v(a1_yp)
    let tvw = -v(a2_outp)/v(a2_yp)
    let tvt = -v(a3_outp)/v(a3_yp)
    let tvg = -v(gain_outp)/v(gain_yp)
    let tvq = -v(oqp)/v(qp)
    foreach probe vprobe_a1_p vprobe_a1_n vprobe_a2_p vprobe_a2_n vprobe_a3_p vprobe_a3_n vprobe_gain_p vprobe_gain_n vprobeqp vprobeqn
      alter $probe acmag = 0
    end
    foreach probe iprobe_a1_p iprobe_a1_n iprobe_a2_p iprobe_a2_n iprobe_a3_p iprobe_a3_n iprobe_gain_p iprobe_gain_n iprobeqp iprobeqn
      alter $probe acmag = 1
    end
    ac dec 100 1e4 2e9
    let tia = (1+i(vprobe_a1_p))/i(vprobe_a1_p)
    let tiw = (1+i(vprobe_a2_p))/i(vprobe_a2_p)
    let tit = (1+i(vprobe_a3_p))/i(vprobe_a3_p)
    let tig = (1+i(vprobe_gain_p))/i(vprobe_gain_p)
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
      echo "loop_gain_{$loop}_db = $&mid_db"
      * a failed meas keeps the value of the loop before, so the crossing starts at zero
      let unity_hz = 0
      meas ac unity_hz when mag_db=0 fall=last
      if unity_hz > 0
        meas ac phase_at find phase_deg at=$&unity_hz
        let pm = 180 + phase_at
        echo "crossover_{$loop}_hz = $&unity_hz"
        echo "phase_margin_{$loop}_deg = $&pm"
        if pm < worst_pm
          let worst_pm = pm
        end
      else
        echo "note: the $loop loop does not fall through 0 dB in the sweep, no phase margin"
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
  if $?fixtured
    * transient from power-up
    save $fixturenodes
    tran 2n 3u 0 50n
    let tranend = vector($#fixturenodes)
    let k = 0
    foreach node $fixturenodes
      let tranend[k] = v($node)[length(time)-1]
      let k = k + 1
    end
    wrnodev snap.ic
    shell python3 $ROOT/scripts/seed_op.py snap.ic fixtured.sp seeded.sp
    set seeded
    source seeded.sp
  else
    * the fixtures go into a copy of this deck, which runs from the start
    shell python3 $ROOT/scripts/loop_fixtures.py $ROOT/spice/lectune_bandpass.spice $ROOT/spice/lectune_gain.spice run.sp fixtured.sp
    set fixtured
    source fixtured.sp
  end
end
.endc
.end
