* lectune_core powered down: supply current with every bias line at its off rail
.include $ROOT/spice/lectune_cspfg.spice
.include $ROOT/spice/lectune_bandpass.spice
.include $ROOT/spice/lectune_gain.spice
.include $ROOT/spice/lectune_core.spice

vvdd vdd 0 {vdd}

* bias lines off and the stage resets held, as the bias block and sequencer leave them while en is low
ven en_n 0 {vdd}
vvt vt_n 0 0
vvw vw_n 0 0
vvfn vf_n 0 0
vvfp vf_p 0 {vdd}
vrst1 rst1 0 {vdd}
vrst2 rst2 0 {vdd}
vrst3 rst3 0 {vdd}

* mixer at mid-rail through 200 ohm, next stage's 300 fF
vcm cm 0 0.9
rinp cm inp 200
rinn cm inn 200
cloadp outp 0 300f
cloadn outn 0 300f

xcore inp inn outp outn vt_n vw_n en_n vf_n vf_p rst1 rst2 rst3 vdd 0 lectune_core

.control
set num_threads=1
op
let off_na = -i(vvdd)*1e9
echo "off_current_na = $&off_na"
.endc
.end
