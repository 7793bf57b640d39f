* lectune_master bench: bias block and master from power-up, the master enabled at 1.5 us
.include $ROOT/spice/lectune_cspfg.spice
.include $ROOT/spice/lectune_bias.spice
.include $ROOT/spice/lectune_master.spice
.param vdd=1.8 code=8

* supply, enable, reference and code
vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
* the code bits follow the supply, so every source starts at 0 V
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 0.1u {vdd*(code-2*floor(code/2))})
vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 0.1u {vdd*(floor(code/2)-2*floor(code/4))})
vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 0.1u {vdd*(floor(code/4)-2*floor(code/8))})
vcode3 code3 0 dc {vdd*floor(code/8)} pwl(0 0 0.1u {vdd*floor(code/8)})
vclken clk_en 0 dc 0

* trim at its default (16)
xbias iref code0 code1 code2 code3 0 0 0 0 vdd en clk_en vtn vwn vfn vfp vbn clk bias_ok vdd 0 lectune_bias

* shared line loads of the filter's top level
cwire_vtn vtn 0 20f
cwire_vwn vwn 0 20f
cwire_vfn vfn 0 20f
cwire_vfp vfp vdd 20f

* master on its own supply branch, enabled once the lines have settled
vosc_en osc_en 0 dc {vdd} pwl(0 0 1.5u 0 1.501u {vdd})
vddm vddm vdd dc 0
xmaster osc_en osc vtn vwn vfn vfp vddm 0 lectune_master
cosc osc 0 10f

* The count takes the last 128 cycles, all after settle_us. From 5.5 us after the enable
* a 128-cycle count reads within 0.07% of one taken after 18 us (tt, code 8 and ss_cold,
* code 0). The run's length leaves 128 cycles at 90% of the slowest corner's frequency
* of each code (ss_hot: 12.8, 38.4 and 49 MHz at codes 0, 8 and 15).
.param settle_us=7
.csparam settle={settle_us}
.csparam stop={(settle_us + 128/(0.9*(12.8 + 4.1*code - 0.112*code*code)))*1e-6}

.control
set num_threads=1

* The count needs the comparator's edges to well under a nanosecond, and the master's
* cycle to be traced finely enough that the integration does not pull its frequency:
* 0.3 ns is under a fortieth of the shortest period (ff_cold, code 15). With 0.5 ns the
* count read 0.12% under that of 0.25 ns at tt, code 8. The run starts from the unpowered
* circuit (uic, every node at 0 V as every source is at 0 s): an .op from the settled
* source values went through gmin stepping, where the varactor's model overflowed.
save osc xmaster.outp xmaster.outn xmaster.inp xmaster.inn xmaster.vctl i(vddm)
tran 0.3n $&stop 0 0.3n uic

* master off, lines settled
meas tran idd_off avg i(vddm) from=1.3u to=1.5u
let off_ua = -idd_off*1e6
echo "master_off_ua = $&off_ua"

set wr_singlescale
set wr_vecnames
let outp = v(xmaster.outp)
let outn = v(xmaster.outn)
let inp = v(xmaster.inp)
let inn = v(xmaster.inn)
let vctl = v(xmaster.vctl)
wrdata master.dat osc outp outn inp inn vctl
shell python3 $ROOT/scripts/oscillation.py --dir . --settle-us $&settle --cycles 128
.endc
.end
