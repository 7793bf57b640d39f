Design notes
============

Each note is a failure met while building the first transistor cut, with its
symptom, its cause and the fix. Figures name the run that made them.

Starved inverter without transconductance
-----------------------------------------

Symptom
   A single-ended starved inverter (lvt pair, regular-Vt starving devices at
   tt) passed 0.16 uS at 30 MHz, against 5.9 uS for the same devices with the
   starving devices shared by two halves (ngspice ac at tt, scratch bench of
   the cell's transconductance with the output held at 0.9 V).

Cause
   A saturated starving device is a current source in the inverter's source.
   It degenerates the inverter device, so below gm/C of the virtual rail node
   the output current is only the capacitive current of that node.

Fix
   The two halves of every cell share their starving devices, so the virtual
   rails are AC grounds for the differential signal. The common mode is left
   with almost no gain, which the local feedback pair does not need.

Feedback source starved by a high output level
----------------------------------------------

Symptom
   With lvt PMOS in the forward inverter, the cell's output sat at 1.36 V at
   code 0, the floating gate was 45 mV from the output and the lower corner
   fell to 39 kHz (one-cell scratch bench, tt, 8.5 uA and 1 uA per unit).

Cause
   The NMOS level shifter's gate sits one Vgs above the output, so its PMOS
   current source on vf_p had 40 mV of Vds and stopped carrying I_f.

Fix
   Regular-Vt PMOS in the forward inverter. The output common mode moved to
   0.64 V at code 15 and 0.78 V at code 0, the offset to 14 mV and the lower
   corner to 0.26 MHz at both codes (same bench).

Low band passed below A1's lower corner
---------------------------------------

Symptom
   The bandpass stage peaked at 0.6 MHz instead of in the band, with the same
   feedback current in A1 and A2 (stage scratch bench, tt, code 15).

Cause
   The C2 = C3/k cancellation only works where A1 passes. Between A2's lower
   corner and A1's, A2 sees the input alone and passes it.

Fix
   A2's feedback current is eight times A1's (four units of 2 nA against one
   unit at twice the length), so A2's lower corner lies well above A1's and
   the uncancelled band is cut by A2 itself. The residue is 15 to 20 dB below
   the stage's peak at 1 MHz.

A1 gain short of its capacitor ratio
------------------------------------

Symptom
   A1's closed-loop gain read 5.03 dB (1.78) against the ideal 2, and the
   stage's low-frequency rejection was poor.

Cause
   A1's open-loop gain times its feedback factor is about 8, since the gate
   capacitance of the inverter takes a share of the floating node.

Fix
   C2 is sized against the simulated gain: 4 um x 4.5 um, 1.12 units.

Model check failure on split feedback sources
---------------------------------------------

Symptom
   ngspice stopped with "Vsat at current temperature is not positive" for
   pfet_01v8 W = 4 um, L = 4 um with nf = 4.

Cause
   One micrometre fingers at that length fall in a model bin whose Vsat goes
   negative.

Fix
   The feedback current sources are single-finger devices of width nfb.

Seeded operating point lost the sequencer's state
-------------------------------------------------

Symptom
   The .op seeded from the transient's last point came back with every reset
   asserted and ready low, while the transient had ended released.

Cause
   The kit's cell netlists name internal nodes with '#', which ngspice takes
   for device-internal nodes, so wrnodev left the flip-flops' latch nodes out
   of the snapshot and Newton fell back to gmin stepping.

Fix
   The build writes a copy of the cell netlists with '#' replaced, and the
   sequencer netlist includes that copy (scripts/cell_copy.py).

A1 railed after release
-----------------------

Symptom
   In the first whole-chain ac run at tt, code 0, BP1's A1 output ran to
   1.74 V after its release and stayed there. The seeded .op disagreed with
   the transient by 0.94 V, so the bench printed no figure.

Cause
   rst1 was released at 0.6 us while vt_p was still at 1.49 V on its way to
   0.75 V. The cell had reset to the trip point of a nearly unbiased PMOS
   side, so the trip point moved by about 0.5 V once the line settled. The
   feedback pair can only slew the feedback capacitor at 2 I_f, which takes
   tens of microseconds for a volt. The P lines are slow because every PMOS
   tail of L = 1 um hangs on them.

Fix
   The PMOS tails are short devices (L = 0.15 um), which cuts their gate
   load by nearly seven, and they still sit in triode. They then took their
   gate from en_n rather than from vt_p and vw_p, since the NMOS tails set
   every current. The wideband lines still came late (next note).

Release before the wideband lines settled
-----------------------------------------

Symptom
   In the function bench at tt, code 0, the seeded .op lay 348 mV from the
   transient's end at 3 us (326 mV at code 15), worst at BP2's A1 output.
   A dump of the whole chain showed BP1's A2 output falling by 0.19 V after
   rst1 opened at 0.45 us, BP1's output kicked to 1.25 V, and BP2's A1
   output driven to 1.5 V once rst2 opened, recovering at about 40 mV/us.

Cause
   vw_n feeds the tails of both A2 cells and the gain stage, about 0.7 pF of
   gate, and 2.5 uA took until 0.6 us to charge it; vw_p followed at 0.7 us.
   bias_ok only detected the reference current, so rst1 opened while A2's
   trip point was still falling. Every later stage then saw its input move
   after its own release, amplified by its capacitor ratio.

Fix
   vw_n has a start boost like vt_n's (about 6 uA more while its unit carries
   under 2 uA), and bias_ok also waits for a detector that trips once the
   vw_p copy carries 80% of its current. In the same dump the lines settle
   by 0.6 us and rst1 opens at 0.75 us with every stage flat; the next note
   holds what remained.

Release steps from the feedback pair's balance offset
-----------------------------------------------------

Symptom
   With the lines settled before release, the seeded .op still lay 8.1 mV
   (code 0) and 6.2 mV (code 15) from the transient at 3 us, worst at the
   gain stage's output (function bench, tt). In the dump A2's output settled
   53 mV and the gain stage's 70 mV above their floating gates, while A1's
   sat 22 mV above; each release stepped the output by that offset and the
   chain of high-pass corners rang it out slowly.

Cause
   The feedback pair's current sources were single devices nfb times the
   bank unit's 0.42 um width. In the kit's models a 1.68 um device carries
   2.9 times a 0.42 um one, not 4 (ngspice op at tt, 0.45 V gate), and the
   NMOS and PMOS sides differ, so I_fn and I_fp parted in the wider cells
   (nfb 4 and 10) and the pair balanced away from the output. Widening the
   shifters and followers to nfb um instead made it worse: A2 100 mV, gain
   stage 0.58 V at 1.2 us (dump of the whole chain, tt, code 0).

Fix
   Every device of the pair is nfb copies (m) of one unit, so every cell's
   pair is a multiple of the same unit pair and balances alike: all outputs
   now settle within 3 mV of their floating gates. The bias bank shares its
   20 nA over four units instead of ten, so I_f is about 5 nA and f_L
   0.47 MHz (one-cell bench, tt, code 0, with the cell's PMOS tail then still
   on vt_p), inside the plan's 0.2 to 0.6 MHz. With the PMOS tail on en_n, as
   in the top, the same bench later read 1.37 MHz and a floating-gate offset
   of -2.2 mV (make cell-bench, 2026-12-25): above the plan's range, which
   is open for the corners work.
   The function bench at tt then checks its .op within 0.002 mV at both
   codes and prints 16.7 dB at code 0 and 11.8 dB at code 15.


Ring oscillator left at its mid-rail balance
--------------------------------------------

Symptom
   In two of the six mismatch samples of the ac bench at tt (seeds 2 and 3),
   every reset was still asserted at 3 us and the chain's peak gain read
   -45 dB. The seeded .op held the ring's five nodes between 0.77 and 0.92 V
   with run high and the clock stuck high.

Cause
   The ring was released with en, while its starving current still waited
   for the reference. With no current its nodes drifted together towards the
   ring's mid-rail balance, and a transient has no noise to push it off an
   unstable balance once the current came up.

Fix
   run = clk_en and bias_ok, so the ring starts from its held state with its
   full current. Its current doubled to 3 uA, which brings the period to
   about 22 ns, and the wideband-line detector trips at half its current
   instead of 80%, since mismatch had delayed it. In the dump of the whole
   chain at tt, code 0, bias_ok rises 0.38 us after en and ready 0.57 us
   after en, against 0.79 us before (start-up bench, tt) and the 0.8 us of
   the plan.

Feedback shifter without headroom at ss_cold
--------------------------------------------

Symptom
   At ss_cold the seeded .op lay 78 mV (code 0) and 88 mV (code 15) from the
   transient at 3 us, and the start-up bench's outputs were still drifting
   at 6 us (whole signoff run, ac and startup benches). In the one-cell
   bench at ss, -40 C, 1.62 V the pair balanced with the floating gate
   115 mV above the output and the lower corner fell below 10 kHz.

Cause
   The cell's output sits at its trip point, one regular-Vt PMOS Vsg below
   the supply: 0.50 V at ss_cold. The PMOS level shifter hangs one lvt Vsg
   (0.49 V at 5 nA there) below the output, so the sink on vf_n had no
   drain voltage left: the shifter's gate read 18 uV at the end of the run.
   The P half of the pair carries nothing, and the N half alone pulls the
   floating gate up. Shifters of W = 10 um, L = 0.35 um left 65 mV and
   pushed f_L at tt to 1.7 MHz, above the plan's 0.6 MHz (same bench).

Fix
   None yet: the output's level and the shifter's drop both follow the
   PMOS threshold, so the cell needs a new bias point (a lower-Vsg shifter,
   or the trip point raised at the slow corner without raising it at
   ff_hot, where the NMOS shifter's source has 0.58 V to spare). The rows at
   ss_cold stand in signoff/pending with this reason.
