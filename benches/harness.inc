* lectune bench harness: supply, enable, reference, code and source

* The sequencer's flip-flops need a tight truncation-error control. With ngspice's
* default trtol of 7, steps of 0.5 ns let one of them take a wrong state at ff_cold.
.option trtol=1

* supply ramps from 0 V and en rises at 0.2 us; the DC values are the
* settled ones, so a seeded .op sees the running circuit
vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})
* en_tied=1 ties en to the ramping supply, a crossing run outside CI
.param en_tied=0
ven en 0 dc {vdd} pwl(0 0 {0.2u*(1-en_tied)+1p*en_tied} 0 {0.201u*(1-en_tied)+0.1u*en_tied} {vdd})
iiref iref 0 dc 10u pwl(0 0 0.1u 10u)

* wake_released=1 forces the sequencer's flip-flops into the released state (late and
* early high, phase low) while the supply ramps, and lets go at 80 ns; a crossing run
* outside CI. Each current holds one side of a slave latch.
.param wake_released=0
ifwake_late_q 0 xtop.xseq.x_51_.a_1108_47_h pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_late_qb xtop.xseq.x_51_.a_1283_21_h 0 pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_early_q 0 xtop.xseq.x_50_.a_1108_47_h pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_early_qb xtop.xseq.x_50_.a_1283_21_h 0 pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_phase1_q xtop.xseq.x_49_.a_1108_47_h 0 pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_phase1_qb 0 xtop.xseq.x_49_.a_1283_21_h pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_phase0_q xtop.xseq.x_48_.a_1108_47_h 0 pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)
ifwake_phase0_qb 0 xtop.xseq.x_48_.a_1283_21_h pwl(0 0 1n {100u*wake_released} 80n {100u*wake_released} 81n 0)

* code bits; code_step, where a bench sets it, moves the code by that much at step_us,
* and the DC values are then the new code's
.param code_step=0
.param step_us=1e6
.func codebit(value, bit) {floor(value/2**bit) - 2*floor(value/2**(bit+1))}
vcode0 code0 0 dc {vdd*codebit(code+code_step, 0)}
+ pwl(0 {vdd*codebit(code, 0)} {step_us*1u} {vdd*codebit(code, 0)} {step_us*1u+1n} {vdd*codebit(code+code_step, 0)})
vcode1 code1 0 dc {vdd*codebit(code+code_step, 1)}
+ pwl(0 {vdd*codebit(code, 1)} {step_us*1u} {vdd*codebit(code, 1)} {step_us*1u+1n} {vdd*codebit(code+code_step, 1)})
vcode2 code2 0 dc {vdd*codebit(code+code_step, 2)}
+ pwl(0 {vdd*codebit(code, 2)} {step_us*1u} {vdd*codebit(code, 2)} {step_us*1u+1n} {vdd*codebit(code+code_step, 2)})
vcode3 code3 0 dc {vdd*codebit(code+code_step, 3)}
+ pwl(0 {vdd*codebit(code, 3)} {step_us*1u} {vdd*codebit(code, 3)} {step_us*1u+1n} {vdd*codebit(code+code_step, 3)})

* mixer output through 200 ohm; the tone is set by alter where a bench needs one
vsrcp srcp 0 dc 0.9 ac 0.5 sin(0.9 0 1e6 0)
vsrcn srcn 0 dc 0.9 ac -0.5 sin(0.9 0 1e6 0)
rsrcp srcp inp 200
rsrcn srcn inn 200

xtop inp inn outp outn iref code0 code1 code2 code3 en ready vdd 0 lectune_top

* next stage
cloadp outp 0 300f
cloadn outn 0 300f

* every stage's floating gate and output, in signal order, for the .op check and the
* start-up bench, named as in the schematic; scripts/stage_nodes.py sets stagenodes
* from it for the core that the run simulates
.control
set stagenodes_schematic = ( xtop.xcore.xgain.fgp xtop.xcore.xgain.fgn xtop.xcore.g1p xtop.xcore.g1n xtop.xcore.xbp1.fg1p xtop.xcore.xbp1.fg1n
+ xtop.xcore.xbp1.a1p xtop.xcore.xbp1.a1n xtop.xcore.xbp1.fg2p xtop.xcore.xbp1.fg2n xtop.xcore.xbp1.a2p xtop.xcore.xbp1.a2n
+ xtop.xcore.xbp1.fg3p xtop.xcore.xbp1.fg3n xtop.xcore.bp1p xtop.xcore.bp1n xtop.xcore.xbp2.fg1p xtop.xcore.xbp2.fg1n
+ xtop.xcore.xbp2.a1p xtop.xcore.xbp2.a1n xtop.xcore.xbp2.fg2p xtop.xcore.xbp2.fg2n xtop.xcore.xbp2.a2p xtop.xcore.xbp2.a2n
+ xtop.xcore.xbp2.fg3p xtop.xcore.xbp2.fg3n xtop.corep xtop.coren outp outn )
set stagecount = 30
.endc
