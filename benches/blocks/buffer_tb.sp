* lectune_buffer bench: gain, pole and the sink's trough from power-up with the bias block
.include $ROOT/spice/lectune_bias.spice
.include $ROOT/spice/lectune_buffer.spice

.param vdd=1.8 code=15

Vdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
Ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
Iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
Vcode0 code0 0 dc {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 dc {vdd*floor(code/8)}
Xbias iref code0 code1 code2 code3 0 0 0 0 vdd en 0 vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias

* input level
* BP2's output sits one lvt forward PMOS Vsg below the supply. An lvt PMOS diode
* (W = 16 um, L = 0.5 um) at 20 uA reproduces it: 0.88 V at ss_cold, 1.61 V at ff_hot.
Vlevel level_sup 0 dc {vdd} pwl(0 0 0.1u {vdd})
Xlevel level level level_sup level_sup sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
Ilevel level 0 dc 20u pwl(0 0 0.1u 20u)

* differential drive, with the tone at the top centre from 2 us once its amplitude is set
Vsig sig 0 dc 0 ac 1 sin(0 0 50e6 2u)
Einp inp level sig 0 0.5
Einn inn level sig 0 -0.5

* buffer on its own supply branch, loaded by the next stage
Vbuf vdd vdd_buf 0
Xbuf inp inn outp outn vbn vdd_buf 0 lectune_buffer
Cloadp outp 0 300f
Cloadn outn 0 300f

.control
set num_threads=1
if $?seeded
  op
  let op_check_mv = max(abs(v(outp)-tran1.outp_end), abs(v(outn)-tran1.outn_end))*1000
  echo "op_check_mv = $&op_check_mv"
  if op_check_mv < 5
    let in_level_v = v(inp)
    let out_level_v = v(outp)
    let sink_ua = @m.xbuf.xsinkp.msky130_fd_pr__nfet_01v8[id]*1e6
    let sink_vdsat_mv = @m.xbuf.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]*1000
    set vdsat_mv = "$&sink_vdsat_mv"
    let supply_ua = i(vbuf)*1e6
    echo "in_level_v = $&in_level_v"
    echo "out_level_v = $&out_level_v"
    echo "sink_ua = $&sink_ua"
    echo "sink_vdsat_mv = $&sink_vdsat_mv"
    echo "supply_ua = $&supply_ua"
    ac dec 200 1e6 3e9
    let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
    meas ac gain_at_1m find gain at=1e6
    meas ac gain_at_tone find gain at=50e6
    let corner = gain_at_1m - 3
    meas ac pole_at when gain=corner fall=1
    echo "gain_db = $&gain_at_1m"
    echo "pole_hz = $&pole_at"
    * input capacitance at 50 MHz, the load that BP2's dummy is sized against
    let cin = abs(imag(i(einp))/(2*pi*frequency*0.5))
    meas ac cin_at find cin at=50e6
    let in_cap_ff = cin_at*1e15
    echo "in_cap_ff = $&in_cap_ff"

    * the tone for 50 mV of amplitude on each side, so 100 mV differential in sig
    let amplitude = 0.1/10^(gain_at_tone/20)
    alter @vsig[sin] = [ 0 $&amplitude 50e6 2e-6 ]
    save outp outn
    tran 0.5n 2.2u
    meas tran outp_min min v(outp) from=2.1u to=2.2u
    meas tran outn_min min v(outn) from=2.1u to=2.2u
    meas tran outp_max max v(outp) from=2.1u to=2.2u
    let out_amplitude_mv = (outp_max-outp_min)/2*1000
    * each sink's drain is its output and its source is on vss
    let trough = min(outp_min, outn_min)
    let sink_vds_trough_mv = trough*1000
    let sink_sat_margin_mv = sink_vds_trough_mv - $vdsat_mv
    echo "out_amplitude_mv = $&out_amplitude_mv"
    echo "sink_vds_trough_mv = $&sink_vds_trough_mv"
    echo "sink_sat_margin_mv = $&sink_sat_margin_mv"
  end
else
  save outp outn bias_ok vbn
  tran 5n 3u
  let outp_end = v(outp)[length(time)-1]
  let outn_end = v(outn)[length(time)-1]
  let half = v(bias_ok)[length(time)-1]/2
  meas tran ok_t when v(bias_ok)=half rise=1
  let bias_ok_rise_ns = (ok_t-200.5e-9)*1e9
  echo "bias_ok_rise_ns = $&bias_ok_rise_ns"
  let band = abs(v(outp)-outp_end)-0.005
  meas tran out_t when band=0 cross=last
  let out_settle_ns = (out_t-200.5e-9)*1e9
  echo "out_settle_ns = $&out_settle_ns"
  wrnodev snap.ic
  shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
  set seeded
  source seeded.sp
end
.endc
.end
