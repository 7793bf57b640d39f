* lectune powered down: supply current of the whole IP with en held low
.param code=0
.include $ROOT/spice/lectune_top.spice

* supply ramps from 0 V; en stays low, the bench still sinks the reference current
vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
ven en 0 dc 0
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)
vcode0 code0 0 dc {vdd*(code-2*floor(code/2))}
vcode1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 dc {vdd*floor(code/8)}

* mixer at mid-rail through 200 ohm, next stage's 300 fF
vcm cm 0 dc 0.9
rsrcp cm inp 200
rsrcn cm inn 200
cloadp outp 0 300f
cloadn outn 0 300f

xtop inp inn outp outn iref code0 code1 code2 code3 en ready vdd 0 lectune_top

.control
set num_threads=1
save vvdd#branch ready
tran 1n 3u 0 20n
meas tran supply_a avg i(vvdd) from=2u to=3u
meas tran ready_max max v(ready) from=0.5u to=3u
let off_current_na = -supply_a*1e9
echo "off_current_na = $&off_current_na"
echo "ready_max_v = $&ready_max"
.endc
.end
