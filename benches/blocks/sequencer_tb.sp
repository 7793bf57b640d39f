lectune_sequencer start-up bench (sky130_fd_sc_hd gates, tt)
* Run from the repository root after `make sequencer`.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/rtl/lectune_sequencer.spice

* Supplies and stimulus
vvdd vdd 0 pwl(0 0 50n 1.8)
ven en 0 pwl(0 0 200n 0 201n 1.8 1500n 1.8 1501n 0 1800n 0 1801n 1.8)
vbias bias_ok 0 pwl(0 0 300n 0 301n 1.8)
vclk clk 0 pulse(0 1.8 62.5n 1n 1n 24n 50n)

* code 0 until 0.8 us, then 5
vcode0 code0 0 pwl(0 0 800n 0 801n 1.8)
vcode1 code1 0 dc 0
vcode2 code2 0 pwl(0 0 800n 0 801n 1.8)
vcode3 code3 0 dc 0

xseq clk en bias_ok code3 code2 code1 code0 clk_en rst1 rst2 rst3 ready vdd 0 lectune_sequencer

* Output loads
crst1 rst1 0 5f
crst2 rst2 0 5f
crst3 rst3 0 5f
cready ready 0 5f
cclk_en clk_en 0 5f

.control
set num_threads=1
option noinit
tran 0.1n 2.5u

* A failed meas leaves its vector at -1, which is checked at the end.
let t_rst1_fall = -1
let t_rst2_fall = -1
let t_rst3_fall = -1
let t_ready_rise = -1
let t_code_ready_fall = -1
let t_code_rst1_rise = -1
let t_code_rst2_rise = -1
let t_code_rst3_rise = -1
let t_code_clk_en_rise = -1
let t_code_rst3_fall = -1
let t_again_rst3_fall = -1
let wait_rst1 = -1
let wait_clk_en = -1
let en_low_rst1 = -1
let en_low_rst2 = -1
let en_low_rst3 = -1
let en_low_ready = -1
let en_low_clk_en = -1
let clk_en_final = -1

* First release, bias_ok rises at 0.3 us
meas tran t_rst1_fall when v(rst1)=0.9 fall=1
meas tran t_rst2_fall when v(rst2)=0.9 fall=1
meas tran t_rst3_fall when v(rst3)=0.9 fall=1
meas tran t_ready_rise when v(ready)=0.9 rise=1
let rst1_fall_us = t_rst1_fall*1e6
let rst2_fall_us = t_rst2_fall*1e6
let rst3_fall_us = t_rst3_fall*1e6
let ready_rise_us = t_ready_rise*1e6
print rst1_fall_us rst2_fall_us rst3_fall_us ready_rise_us

* Release in clock periods after bias_ok
* The first clock edge comes 12 ns after the release, so edge n is at n - 0.76 periods.
let rst1_periods = (t_rst1_fall - 300.5n)/50n
let rst2_periods = (t_rst2_fall - 300.5n)/50n
let rst3_periods = (t_rst3_fall - 300.5n)/50n
print rst1_periods rst2_periods rst3_periods

* Code change at 0.8 us, while released: every reset and ready move through gates alone
meas tran t_code_ready_fall when v(ready)=0.9 fall=1
meas tran t_code_rst1_rise when v(rst1)=0.9 rise=1 td=790n
meas tran t_code_rst2_rise when v(rst2)=0.9 rise=1 td=790n
meas tran t_code_rst3_rise when v(rst3)=0.9 rise=1 td=790n
meas tran t_code_clk_en_rise when v(clk_en)=0.9 rise=1 td=790n
let code_ready_fall_ns = (t_code_ready_fall - 800.5n)*1e9
let code_rst1_rise_ns = (t_code_rst1_rise - 800.5n)*1e9
let code_rst2_rise_ns = (t_code_rst2_rise - 800.5n)*1e9
let code_rst3_rise_ns = (t_code_rst3_rise - 800.5n)*1e9
let code_clk_en_rise_ns = (t_code_clk_en_rise - 800.5n)*1e9
print code_ready_fall_ns code_rst1_rise_ns code_rst2_rise_ns code_rst3_rise_ns code_clk_en_rise_ns

* Re-run after the code change, one edge longer for the reload
* The first edge comes 12.5 ns after the change, so edge n is at n - 0.75 periods.
meas tran t_code_rst3_fall when v(rst3)=0.9 fall=2
let code_rst3_periods = (t_code_rst3_fall - 800.5n)/50n
print code_rst3_periods

* Reset held by bias_ok, then by en low from 1.5 us
meas tran wait_rst1 find v(rst1) at=280n
meas tran wait_clk_en find v(clk_en) at=280n
meas tran en_low_rst1 find v(rst1) at=1.7u
meas tran en_low_rst2 find v(rst2) at=1.7u
meas tran en_low_rst3 find v(rst3) at=1.7u
meas tran en_low_ready find v(ready) at=1.7u
meas tran en_low_clk_en find v(clk_en) at=1.7u

* Third release, en returns at 1.8 us with code 5, which the reset took out of the copy
meas tran t_again_rst3_fall when v(rst3)=0.9 fall=3
let again_rst3_fall_us = t_again_rst3_fall*1e6
print again_rst3_fall_us
meas tran clk_en_final find v(clk_en) at=2.5u

* Failed measurements
let missing = (t_rst1_fall lt 0) + (t_rst2_fall lt 0) + (t_rst3_fall lt 0)
let missing = missing + (t_ready_rise lt 0) + (t_again_rst3_fall lt 0)
let missing = missing + (t_code_ready_fall lt 0) + (t_code_rst1_rise lt 0) + (t_code_rst2_rise lt 0)
let missing = missing + (t_code_rst3_rise lt 0) + (t_code_clk_en_rise lt 0) + (t_code_rst3_fall lt 0)
let missing = missing + (wait_rst1 lt -0.5) + (wait_clk_en lt -0.5)
let missing = missing + (en_low_rst1 lt -0.5) + (en_low_rst2 lt -0.5) + (en_low_rst3 lt -0.5)
let missing = missing + (en_low_ready lt -0.5) + (en_low_clk_en lt -0.5) + (clk_en_final lt -0.5)
print missing
if missing > 0
  echo "error: $&missing measurements failed"
  quit 1
end
.endc
.end
