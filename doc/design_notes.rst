Design notes
============

Each note is a failure met while building the transistor cuts, with its
symptom, its cause and the fix. Figures name the run that made them. The notes
of the second cut (lvt cell with one starved follower, gain stage in front,
biquad stages) follow those of the first.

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
   The second cut's cell: a low-threshold forward PMOS lifts the output to
   about vdd - 0.75 V at ss_cold, and the class-AB pair gave way to one
   starved PMOS follower with its shifter's sink below it (notes below).
   Every row at ss_cold now has a figure.

Follower units lost in the kit's device call
--------------------------------------------

Symptom
   A2's and A3's lower corners did not move from one follower unit to eight,
   and the bandpass stage peaked at 0.31 MHz, 7.4 dB above its band
   (bandpass_tb at tt, both codes). The whole chain read a 20 dB bump at
   0.3 MHz and its outputs rang for microseconds (ac bench at tt, code 0).

Cause
   The follower subcircuit took its unit count as ``nf`` and passed
   ``m={nf}`` to the kit's devices. ngspice evaluates that expression in the
   called device's scope, where ``nf`` is the device's own finger count, 1.

Fix
   The parameter is ``units`` inside the follower. With it, A2's lower corner
   sits near 0.8 MHz and A3's near 1.8 MHz, and the bump is gone.

Shifter node slow at power-up
-----------------------------

Symptom
   With a W = 2 um, L = 4 um shifter and follower, the cell at ss_cold,
   code 15 dipped 26 mV after the release at 1 us and recovered by about
   4 us; the seeded .op lay 6 mV from the transient at 3 us (cell_tb).

Cause
   The shifter's gate node rides the output's power-up overshoot before
   vf_n exists, then comes down to one Vsg below the output on I_f alone,
   about 0.2 V/us through the follower's gate capacitance.

Fix
   Shifter and follower shrunk to W = 0.42 um, L = 4 um. The .op check is
   within 2.6 mV over all 28 runs of ``make cell-bench``.

Tail model bin
--------------

Symptom
   ngspice stopped with "Vsat at current temperature is not positive" for a
   tail of W = 6 um, nf = 3, L = 1 um at tt.

Cause
   The kit's models choose the bin by total width, and that bin's Vsat is
   negative at 27 C. The finger count does not change the bin.

Fix
   The tail is ``m`` copies of the bias line's W = 2 um, L = 1 um unit, which
   carry exactly ``ntail`` times the line current.

Shifter out of saturation at ff_hot
-----------------------------------

Symptom
   With W = 1 um, L = 1 um lvt shifter and follower, the floating gate sat
   75 mV below the output at ff_hot, code 0, and the shifter's Vds - Vdsat
   was 12 mV (cell_tb).

Cause
   At ff and 85 C an lvt PMOS carries 5 nA at a Vsg of 67 mV, under the
   4 U_T that weak inversion needs to saturate. The diode-connected shifter
   no longer matched the saturated follower.

Fix
   W/L of 0.42/4 raises the shifter's Vsg; its margin is 104 to 106 mV at
   ff_hot and ff_hot_low.

DIBL in the shifter sink
------------------------

Symptom
   The floating gate sat 29 mV below the output at tt, with 7.3 nA in the
   shifter against the source's 5.0 nA (cell_tb).

Cause
   A bank unit (W = 0.42 um, L = 2 um) on vf_n carries 5.4 nA at the bank's
   0.25 V of Vds and 7.9 nA at 1.2 V, and the shifter's sink sits between
   0.2 and 1.7 V.

Fix
   The sink is W = 0.84 um, L = 4 um, which moves 12% over that range. The
   offset is -16 mV at tt and -1 to -20 mV over the corners.

Tail headroom at ss_cold, code 15
---------------------------------

Symptom
   With forward devices of W = 8 um (NMOS) and 24 um (PMOS), L = 1 um, at
   ntail = 4, the tail had 2 to 31 mV of Vds - Vdsat (cell_tb, ss_cold,
   code 15).

Cause
   The stack at 1.62 V is the PMOS switch's drop, the lvt Vsg (0.8 V), the
   NMOS Vgs (0.65 V) and the tail, whose Vdsat of 0.14 V is set by the
   line's current density.

Fix
   Partial. ntail = 3 with NMOS 30/0.5 and PMOS 48/1.5 keeps 108 mV on the
   tail, but that cell tunes too little for the range. The bandpass stage's
   tuned cells run ntail = 4 with NMOS 16/0.5 and PMOS 32/1, where the tail
   keeps 65 mV at ss_cold, code 15 (``make cell-bench`` with A1's sizes);
   NMOS widths of 24 and 32 um gave 79 and 88 mV in the same bench. Every row
   of the specification is met at ss_cold, so the shortfall is left open
   (signoff/pending, cell_margins); a wider tail unit with a matching bias
   diode would lower its Vdsat.

Open-loop gain short at ff_hot
------------------------------

Symptom
   The one-cell bench read 34.4 to 34.6 dB of open-loop gain at ff_hot and
   ff_hot_low, code 0, against the plan's 36 dB (``make cell-bench``).

Cause
   The forward PMOS runs with Vsd equal to its Vsg, about 0.23 V there, and
   an lvt PMOS at L of 1 um or less has gm/gds of 15 to 40. A longer PMOS
   that keeps the tail's 100 mV at ss_cold costs speed (L = 2 um read the
   same 34.4 dB and 25 MHz of bandwidth at ss_hot, code 15).

Fix
   Partial. A1's sizes (PMOS L = 1 um) read 32.8 dB at ff_hot, code 0 and
   35.0 to 37.2 dB elsewhere (``make cell-bench``). The gain that counts is the loop gain, which the gate
   capacitance on the floating gate lowers more than the open-loop gain
   does (A1 closes at 2.3 to 3.5 dB against the drawn 6 dB), so C2 is set
   against A1's measured gain. Left open.

Follower capacitance lowers the closed-loop gain
------------------------------------------------

Symptom
   A1's gain was 1.44 for a drawn 2, and A2's fell to 0.67 with eight
   follower units (bandpass_tb, tt).

Cause
   Each follower unit's gate capacitance ties the output-following shifter
   node to the floating gate, which adds to Cf (about 8 fF a unit at
   W = 2 um, L = 4 um).

Fix
   Follower units of W = 0.42 um, L = 4 um. C2 is set from A1's measured
   gain of 1.58, and C3 and C4 were raised to 2.5 and 3 units.

Second passband below the band
------------------------------

Symptom
   With every cell's lower corner near 0.2 MHz the stage peaked at 0.2 MHz
   above its band; with A2's at 0.8 MHz the residue was 12 dB under the
   peak (bandpass_tb, tt).

Cause
   Below A1's lower corner A1 no longer cancels the input in A2, and only
   A2's and A3's own lower corners cut that leak.

Fix
   A3's lower corner raised to about 1.8 MHz with twelve follower units,
   above the plan's 0.2 to 0.6 MHz for a tuned cell. One stage's residue is
   14 to 17.5 dB under its peak; in the whole chain the highest level below
   a quarter of the centre is the quarter point itself (ac bench,
   ``low_band_db``).

Q loop above 0 dB
-----------------

Symptom
   With Cq of one unit the Q loop peaked at +0.7 to +1.6 dB (bandpass_tb).

Cause
   The loop gain is about G q/k = 1.35 there.

Fix
   Cq is half a unit. The stability bench reads the loop's peak at -2.6 dB
   and its gain margin at 24.8 dB (tt, code 0), and Q is 0.62 to 0.77.

Tuning ratio short at ss_hot
----------------------------

Symptom
   The stage's centre tuned by 3.93 from code 0 to code 15 at ss_hot with
   NMOS W = 8 um, L = 1 um (bandpass_tb).

Cause
   Towards code 15 the forward devices approach strong inversion: gm/ID falls
   from 20 to 12.5 and the PMOS gate capacitance grows from 61 to 91 fF.

Fix
   A wider, shorter NMOS (16/0.5) gives 4.33.

bias_ok early on vwn
--------------------

Symptom
   Comparing a vwn unit made bias_ok rise 106 to 152 ns after en, against
   195 to 294 ns in the first cut (bias_tb, code 15, five corners).

Cause
   vwn has its own start boost and settles first; the old detector compared
   the slower vwp copy.

Fix
   The detector compares a vbn unit, which has no boost, against 1.25 uA
   from the reference; bias_ok rises 135 to 198 ns after en for the block
   alone.

A PTAT share buys no range
--------------------------

Symptom
   With a third of I_u from a delta-Vgs PTAT cell, I15(ss_hot)/I0(ff_cold)
   moved only from 8.42 to 8.49 (bias block prototype, five corners).

Cause
   The poly resistor is high at the ss corners and low at ff, which cancels
   the temperature gain between ss_hot and ff_cold; a triode MOS in its
   place carries mobility's fall with temperature and did worse.

Fix
   None in the bias block, and none needed: the whole chain's range is met
   with margin (whole signoff run below).

Releases before the feedback lines settled
------------------------------------------

Symptom
   At ss_cold, code 15 the seeded .op lay 94 mV from the transient at 3 us.
   BP2's A1 output was kicked 0.3 V off after its release and came back at
   about 0.1 V/us (ac bench with the stage nodes written out).

Cause
   vf_n carries the gates of every shifter and drain sink, about 2.7 pF,
   and its follower ran on 2 uA: the line was still 0.1 V off when the
   resets opened, so every follower balanced elsewhere and then slewed back
   on I_f alone (I_f/Cf is about 0.15 V/us).

Fix
   The vfn follower runs on twelve mirror units (6 uA); vf_n settles by
   0.6 us at ss_cold and the same case reads 2.6 mV.

Sequencer states lost with long steps
-------------------------------------

Symptom
   With the power-up transient's step capped at 5 ns, 1 ns or 0.5 ns, the
   sequencer's flip-flops at ss_cold and ff_cold sometimes took a state the
   logic cannot reach (early falling on the edge where late rises), resets
   re-asserted and ready rose 0.93 us after en (ac and startup benches at
   ff_cold, code 0).

Cause
   ngspice's truncation-error control with its default trtol of 7 let a step
   of about 1.5 ns straddle a clock edge, whatever the cap; a 0.1 ns cap
   gave the right sequence in the same case. The first clock edge also came
   with bias_ok, which releases the flip-flops' reset.

Fix
   ``.option trtol=1`` in the bench harness with a 1 ns cap: the four cases
   that failed (ss_cold and ss_hot at code 15, ff_cold and ff_hot at code 0)
   run the right sequence, at about 3,500 steps for 3 us. The ring's clock
   now starts low, so its first rising edge comes five stages after the
   reset is released.

Mismatch sample slow to settle
------------------------------

Symptom
   In sample 6 at tt the seeded .op lay 7.1 mV from the transient at 3 us,
   at BP1's A1 output, so rejection_quarter_mismatch had no figure there
   (whole signoff run).

Cause
   Mismatch lowers a tuned cell's lower corner to about 0.25 MHz (``make
   cell-bench``, seed 6), so a release offset decays with a time constant
   near 0.6 us.

Fix
   The ac, noise, thd and function benches run their power-up transient to
   4 us before the checked .op; the six samples then read 0.04 to 2.3 mV
   (signoff sim ac at tt, code 0, six samples).

Mismatch sample slow to settle on the extracted core
----------------------------------------------------

Symptom
   Once the benches simulated the extracted core, sample 6 at tt read 5.6 mV
   (code 0) and 5.5 mV (code 15) between the seeded .op and the transient at
   4 us, again at BP1's A1 output, and ff_hot read 3.3 to 4.1 mV (whole signoff
   run).

Cause
   The floating gates' wiring lowers A1's lower corner a little further, and at
   ff_hot A1's output still moved by 3.7 mV between 4 us and its final level,
   which it reached by 6 us (a 10 us transient at ff_hot, code 0, on the
   extraction with the final sizes added to its netlist).

Fix
   The power-up transient runs to 5 us in the same four benches.

Runs outside CI
===============

Each target below was last run on 2026-12-25; the circuit was the same in the commits
named.

``make crossings`` (circuit of commit ea17c10, core extracted, block_bench.py of 21b848d)
   The whole chain at the crossings of the specification's ranges, with the core as
   extracted and merged (``make core-extracted``). Every row limit held in every run,
   with the seeded .op within 1.1 mV of the transient. The run on commit 76263a7, before
   the code copy and before block_bench.py set the kit's BSIM mode, read within 0.2 MHz
   and 0.2 dB of these figures:

   ===================================================  ==========  =========  ================
   run                                                  centre MHz  peak dB    rejection 4x / 1/4 dB
   ===================================================  ==========  =========  ================
   ff_hot at 1.62 V, code 0                             16.1        13.2       19.1 / 16.6
   ff_hot at 1.62 V, code 15                            59.9        10.8       30.8 / 17.4
   ss devices, low caps, -40 C, code 0                  19.9        16.9       20.6 / 18.5
   ss devices, low caps, -40 C, code 15                 72.5        14.1       32.2 / 19.0
   ff devices, high caps, 85 C, code 0                  15.5        17.9       20.8 / 18.3
   ff devices, high caps, 85 C, code 15                 57.1        15.2       32.6 / 19.3
   en tied to the 0.1 us supply ramp, ss_cold, code 0   18.5        21.3       22.3 / 19.2
   en tied to the 0.1 us supply ramp, ss_cold, code 15  67.1        18.1       34.0 / 19.8
   en tied to the 0.1 us supply ramp, ff_hot, code 0    16.8        13.3       19.2 / 16.6
   en tied to the 0.1 us supply ramp, ff_hot, code 15   61.8        11.0       30.8 / 17.4
   ===================================================  ==========  =========  ================

   The start-up bench at ff_hot with 1.62 V read 14.1 mV. The same target on the
   schematic of commit 451c4d0 held every limit too; its figures are in the history
   of this file.

``make crossings`` forced_wake (same run)
   The start-up bench with en tied to the supply as it ramps from 0 V in 0.1 us and the
   sequencer's four state flip-flops held in the released state by bench currents into
   their slave latches until 80 ns (``wake_released=1`` in the harness). Now that the
   sequencer keeps a copy of the code, ready stayed low while the state was held (under
   0.1 mV at 79 ns), where the run on commit 76263a7, before the copy, read 1.28 V
   (ss_cold) and 1.56 V (ff_hot). The bench does not force the copy, and a copy unequal
   to the code holds ready low, which is the likely reason; the copy's nodes were not
   read. So the case of ready high with a stage in reset is now covered by the Icarus
   reset test (every state of all eight flip-flops with every code) alone. After the
   hold the sequence ran from its start, ready rose 0.63 us (ss_cold) and 0.35 us
   (ff_hot) after the ramp ended, and every stage settled within 11.8 mV (ss_cold) and
   22.2 mV (ff_hot) of its final level 2 us after enable, both end codes, against 50 mV.

``make code-step`` (circuit of commit ea17c10, core extracted, block_bench.py of 21b848d)
   Power-up at one end code, then a step to the other at 4 us. ready fell 0.8 to
   1.3 ns after the step, the sequencer re-ran its releases, and ready rose again
   0.31 us (tt) and 0.43 us (ss_cold) after it. From 2 us after the step every stage
   output stayed within 3.6 mV of its level at the new code (the settling row's
   50 mV applied to a code step). When ready rose again the largest distance was
   64.8 mV (tt, 0 to 15), 46.3 mV (tt, 15 to 0), 98.8 mV (ss_cold, 0 to 15) and
   42.6 mV (ss_cold, 15 to 0), on BP2's A1 or A2 output, which then settles as after
   enable. An earlier run of the same target, before block_bench.py set the kit's
   BSIM mode, read within 0.4 mV from 2 us on and within 0.01 us for ready, but up to
   42 mV more when ready rose again (84.9 mV at ss_cold, 15 to 0).

``make cell-bench`` (commit 76263a7, A1's sizes with six tail units)
   f_L 0.24 to 0.38 MHz over the five corners, ff_hot at 1.62 V and the eight seeds.
   Every device keeps its margin at every run except the tail at ss_cold, code 15
   (21.5 mV against 100 mV; 65 mV with four units on commit 393cded); the shifter
   keeps 105 mV at ff_hot with 1.62 V. Open-loop gain 33.4 dB at ff_hot with 1.62 V,
   33.5 dB at ff_hot and 35.4 to 35.9 dB at the other code-0 runs, 35.6 to 37.5 dB at
   code 15, against the plan's 36 dB; A1 closes at 4.4 to 5.1 dB.

``make gain-bench`` (commit 76263a7)
   Gain 14.5 to 15.5 dB against the drawn 18 dB, upper corner 63 to 100 MHz, lower
   corner 0.21 to 0.31 MHz, noise 7.4 to 12.2 nV/rtHz, 89 to 103 uA, with the
   extracted wire loads on its floating gates and outputs. The upper corner misses
   the plan's three times the top centre; the 8:1 ratio that the extracted core's
   peak gain needs divides the stage's bandwidth by about two.

The ac bench on the extracted core (commit b3ffe1b, before the rows moved to it)
   12.5 MHz and 12.9 dB at tt, code 0; 52.9 MHz and 11.3 dB at tt, code 15; 15.4 MHz
   and 10.6 dB at ff_cold, code 0; 44.8 MHz and 13.2 dB at ss_hot, code 15. The
   drawn core's wiring (34 to 79 fF on each stage output, 19 to 40 fF on each
   floating gate) is the cause; see the notes below. signoff/lectune.toml now
   simulates the extraction in every bench, so this target is gone.

``make noise-contrib`` and ``make noise-schematic`` (commit 76263a7)
   The noise row on the schematic read 12.9 to 28.8 nV/rtHz over the corners and end
   codes, worst at ff_hot, code 0, against 14.2 to 32.9 nV/rtHz on the extracted core
   in the whole signoff run. At ff_hot, code 0 BP1 gives 53% of the noise power, BP2
   27% and the gain stage 19%; the largest devices are BP1's A1 forward NMOS at
   8.9 nV/rtHz each, referred to the input, with under 1% of flicker.

``make bias-bench`` (commit 0473340) and ``make buffer-bench`` (commit 364a90d, with the kit's BSIM mode)
   bias_ok rises 137 to 204 ns after en over the five corners and both end codes, and
   the block draws under 1 nA with en low at tt. The buffer loses 1.18 to 1.38 dB, its
   pole lies at 310 MHz or above, and its sink keeps 201 mV at the trough of a 50 mV
   tone at ss_cold (458 to 1,071 mV elsewhere). The run on commit 0473340, without the
   mode, read 1.17 to 1.37 dB, 317 MHz and 196 mV.

Wiring capacitance of the drawn core
------------------------------------

Symptom
   The whole chain on the first drawing of the core read 46.0 MHz at tt, code 15
   against 71.5 MHz on the schematic, and 39.4 MHz at ss_hot (ac bench on the
   extraction).
   The extracted netlist held 66 to 145 fF on every stage output and 29 to 54 fF on
   every floating gate.

Cause
   Every net ran on a track of its own across a 464 um wide block, and each A3's
   twelve follower units sit in wells tied to their floating gates and outputs.

Fix
   Partial. The blocks now sit in one stack on a shared axis with the stage nets on
   short met4 spines beside it: 34 to 79 fF and 19 to 40 fF, 44.8 MHz at ss_hot,
   code 15. Each block is still about 45 um tall with its MIM units in one row a
   half, so a stage net keeps some 120 um of spine. The third attempt, below, kept
   this drawing and re-centred the circuit on its extraction.

Peak gain and range lost on the extracted core
----------------------------------------------

Symptom
   On the compact drawing the whole chain read 6.8 dB of peak gain at ff_hot, code
   15 and 7.7 dB at ff_hot, code 0, with 12.6 dB of rejection at a quarter of the
   centre there, and 44.8 MHz at ss_hot, code 15. The schematic read 11.2, 12.7,
   17.8 dB and 57.9 MHz (``signoff sim`` ac on the extraction of commit 9486ecd).

Cause
   Each floating gate carries 19 to 40 fF of wiring and a few fF of coupling to its
   own output, so every cell closes lower. At ff_hot, code 15 A1 gave 3.0 dB at
   1 MHz against 4.0 dB on the schematic, each bandpass stage lost about 2 dB, and
   C2 = C3/k no longer matched A1's gain, so the low band leaked past the
   cancellation. The 34 to 79 fF on every stage output slowed every pole by about
   a quarter.

Fix
   The circuit is sized against the extraction. We first added units to the
   extracted netlist itself and ran the ac bench at the corners that bound each
   row: tuned tails of five units reached 50.1 MHz at ss_hot, six units 54.5 MHz
   with code 0 at 21.2 MHz at ff_cold. Eight input units on the gain stage lifted
   ff_hot, code 15 from 5.9 to 10.5 dB. C2 of 2.05 units over-cancelled at ss_hot
   (low band 13.2 dB under the peak) and 1.8 units balanced both ends. The drawn
   core now has six tail units in A1 and A3, a gain stage of 8:1 on 40 tail units
   (100 uA) and C2 of 1.8 units, and the schematic carries the extracted wire
   loads. The whole signoff run judges every row on this extraction (README).
   The price is the tuned tail's headroom at ss_cold, code 15 (signoff/pending,
   cell_margins) and 0.92 mW at tt, code 15.

Q loop above 0 dB again
-----------------------

Symptom
   After C2 grew to 1.8 units and the schematic took the extracted wire loads,
   the stability bench printed a Q loop peak of +2.5 dB at ss_cold and still
   said that the loop does not cross 0 dB.

Cause
   C2 is part of the Q loop (A1 to A2 to A3 and back through Cq), so its 1.3 dB
   and the heavier floating gates moved the peak above 0 dB at tt and the ss
   corners. The bench had been written for a loop that stays under 0 dB.

Fix
   The stability bench now finds every 0 dB crossing of the Q loop and counts
   its least phase margin in phase_margin_deg, which is 89.0 deg at ss_cold,
   code 15 (``signoff sim`` stability at every corner, both end codes); the gain
   margin stays at 14.6 dB or more. The note about a loop that does not cross is
   printed only where that holds (ff_cold and ff_hot).

Extracted core slow to simulate
-------------------------------

Symptom
   The ac bench at ff_hot, code 15 took 96 s of CPU time on the extracted core,
   where the schematic's run had taken about 21 s, which would have put the whole
   signoff run far over its 5,000 s.

Cause
   Magic writes each unit of a bank as a device of its own: 688 transistors where
   the schematic has 146 instances with m.

Fix
   scripts/merge_devices.py merges parallel units (same model, size, gate, bulk and
   source and drain nets) into one device with m and their mean diffusion areas.
   The same run took 37 s and gave the same figures to four digits (centre
   61.026 MHz, peak 10.552 dB, both netlists). ``make core-extracted`` writes the
   merged netlist that signoff/lectune.toml names.

Ready high through a code change
--------------------------------

Symptom
   A code step while running moved every stage's trip point, and the later stages
   were driven into a rail for about a microsecond while ready stayed high (second
   review, R20).

Cause
   The sequencer saw only en and bias_ok, so nothing told it that the stages were
   no longer at their balance.

Fix
   The sequencer keeps a copy of the code. A code that differs from it clears the
   counter asynchronously, asserts every reset and drops ready within a gate delay,
   and runs the ring; the next edge reloads the copy and the releases run again
   (nine edges in all). ``make code-step`` records a step each way at tt and
   ss_cold; see "Runs outside CI".

Whole-chain runs twice as slow with the code register
-----------------------------------------------------

Symptom
   The ac bench at tt took 61 s of CPU time once the sequencer held the code copy,
   against 31 s before; the start-up bench at tt took 111 s. At that rate the whole
   signoff run would have needed well over its 5,000 s.

Cause
   The code copy, its load multiplexers and the compare took the sequencer from 199
   to 431 transistors, and every one of them is evaluated at each of the 5,600 steps
   that a 1 ns cap makes of a 5 us transient. About half of that run is the release
   sequence itself (1,890 steps in the first 1.2 us at tt).

Fix
   The flip-flops need the 1 ns cap only while the ring runs, which ends by 0.9 us
   after the supply ramp at every corner. The whole-chain benches now run to 1.2 us
   with the cap, write a snapshot, and go on from it in a copy of the deck whose
   sources hold their settled DC values, with ``.ic`` from the snapshot, ``uic`` and
   free steps (``seed_op.py --continue``); the start-up bench joins the two parts
   (``settle.py --continued``). At tt, code 13 the continued run ended within 0.34 mV
   of the single 5 us run at every sequencer node and within 0.01 mV at every core
   node, and the ac bench at tt, code 0 gave the same figures (17.507 MHz,
   18.627 dB) in 31 s. The stage-node list now comes from a control-only file
   (``source`` and ``remcirc``), which saves one parse of the deck, about 4 s. A run
   whose ready is still low at 1.2 us runs its power-up again to 5 us in 1 ns steps,
   since its sequence cannot go on at free steps; in CI on commit 2c30736 ready rose by
   0.96 us in every start-up run (mismatch sample 6 at tt, 0.75 us after en). A first
   version gave no figure there instead, and the planted ring fault, whose ready never
   rises, then gave no value for function_typical and was not counted (CI on commit
   df7fecb); with the run in 1 ns steps it reads -30.0 dB at tt, code 0 again. In the
   ac, noise and function benches the continued copy also carries the snapshot as
   .nodeset lines, and its .op (a DC analysis, which the .ic lines do not hold) is
   checked within 5 mV against the end of the continued transient, which saves the
   third parse of the deck. CI on commit 1375384 had summed 4,954 s, too close to the
   5,000 s budget.
   Tried and dropped: a 50 ns cap over the whole run (2 ns already released rst2
   and rst3 one edge early at tt), a grid of 1 ns breakpoints over the first 1.2 us
   (right sequence, but as many steps as the cap), a 10 to 40 MHz sine on a
   dummy capacitor for the first 1.2 us to pace the step (wrong sequence), and KLU for the transient (under 5%
   faster, and one start-up run counted one edge more).

Bench and layout failures of the second cut
===========================================

Noise plot not found
   Symptom: the noise bench stopped with "no such plot named noise1" once the
   centre was read from a second, finer .ac. Cause: the plot names depend on
   what ran before. Fix: the bench reads the noise plot as the current plot.

Figures moved to a post script
   Symptom: ``make response`` found no centre in run.log after the ac bench's
   figures moved to scripts/passband.py, whose output goes to post.log. Fix:
   response.py computes the figures from response.dat with the same code.

Stage nodes missing on the extracted core
   Symptom: every whole-chain bench stopped with 'RHS "v(xtop.xcore.xgain.fgp)..."
   invalid' when the core's extraction was simulated. Cause: the extraction is one
   flat subcircuit whose nets read xgain_fgp, not xgain.fgp. Fix:
   scripts/stage_nodes.py names the list for the core that the run holds, and the
   benches take it from a staged copy of their deck.

Variable block broke the unseeded .op
   Symptom: ``make ac-seeding`` would refuse the deck with two control blocks once
   the harness carried the stage-node list. Fix: scripts/unseeded_op.py keeps
   blocks that only set variables and replaces the one that runs the bench.

Stage nodes not found behind a nested include
   Symptom: with the core given as a netlist file, every whole-chain bench stopped
   with "expected one definition of lectune_core, found 0". Cause: signoff's
   cells.spice includes that file, one level below the deck, and
   scripts/stage_nodes.py read only one level, without quotes. Fix: it follows
   nested includes, quoted or not, with a test.

Extraction named in the configuration it comes from
   Symptom: ``signoff extract signoff/lectune.toml lectune_core`` refused to run
   because the merged netlist that the same configuration names did not exist
   yet. Fix: ``make core-extracted`` extracts with signoff/lectune_core.toml,
   which draws from the same GDS, and then merges.

LVS refused the estimated wire loads
   Symptom: LVS of the drawn core failed on "ideal elements" although netgen
   matched every device. Cause: the schematic's cwire capacitors are estimates
   that the extraction replaces. Fix: ``make layout-gds`` writes the core's
   schematic without them for LVS; the simulated schematic keeps them.

DRC of the first drawing
   Symptom: nsdm and psdm spacing, LU.3, licon, mcon and li errors at the guard
   ring corners, met4 spacing and vt_n shorted to en_n (Magic and KLayout DRC,
   netgen LVS). Causes: an implant per device with gaps under 0.38 um, a tap
   strip whose contact count went negative on mirrored devices, overlapping side
   and end tap strips, and two mirrored rows' spines at the same bus column.
   Fix: one implant per row, taps sorted by x, side strips only between the end
   strips, and one shared column list for every wire that crosses the bus. In
   the compact drawing, too-small single-track spines, 0.78 um tied wells and a
   short met1 end at the taps were fixed the same way (met4 area, nwell.1,
   met1.4).

Seeded .op check lost its transient
   Symptom: once the power-up ran in two parts, every whole-chain bench stopped with
   'RHS "abs(v(xtop.xcore.xgain_fgp) - tran1.tranend[k])" invalid' (ac at tt, code 0).
   Cause: the check named the first transient's plot, and the end point now lies in
   the second. Fix: the check reads tran2.

Block benches without the harness's sources or the kit's BSIM mode
   Symptom: the start-up bench run through scripts/block_bench.py read 47 and 58 mV
   where signoff sim read 5.0 and 5.3 mV at tt, and ready came 0.08 us late. Cause:
   block_bench.py left the deck's includes as includes, so the continued transient
   (seed_op.py --continue holds only the sources in the deck's own text) ramped the
   supply again at 1.2 us, and its run folders lacked the .spiceinit with
   ``ngbehavior=hsa`` that signoff writes, which sets how multi-finger devices such as
   the buffer's nf=4 followers are modelled. Fix: block_bench.py writes the deck's includes in and
   sets the mode; ``make code-step`` and ``make crossings`` ran again (see "Runs outside
   CI"). The cell, gain, bandpass and bias benches hold no multi-finger device, and a
   cell-bench run at tt, code 0 gave the same figures with the mode set. The buffer
   bench ran again (see "Runs outside CI").

Start-up's second code began at the settled state
   Symptom: with the start-up bench's final .op moved into the continued copy of the
   deck, code 15's run began with ready at 1.62 V and every stage at its settled level
   (ss_cold, start-up bench). Cause: ngspice's ``reset`` reloads the deck that was read
   last, here the continued copy with its sources held and its .ic lines, not the
   circuit that is current. Fix: the start-up bench keeps the seeded copy made from
   run.sp as the last deck read, so that ``reset`` reloads the power-up circuit.

Stability fixtures behind the netlists
   Symptom: the stability bench's fixtures gave A1 and A3 four tail units and the gain
   stage 32 tail units and four input units, where the netlists have six, 40 and eight, so
   the stability row judged earlier cells. Cause: the fixtures were typed into the bench
   and not changed with the netlists. Fix: scripts/loop_fixtures.py writes every cell's
   fixture into a copy of the deck from lectune_bandpass.spice and lectune_gain.spice
   before the transient (tests in tests/test_loop_fixtures.py), and the bench prints each
   loop's crossover.

Current injection that set 1 A of dc
   Symptom: with the fixtures from the netlists, the stability bench at ss_cold lost its
   second .ac (gmin and source stepping failed) and printed no phase margin. Cause: the
   bench switched from voltage to current injection with ``alter @$probe[acmag] = 1``,
   and ngspice reads ``$probe[acmag]`` as an index into the variable, so each alter set
   the probe sources' dc value. Every current-injection sweep since the bench was written
   ran with 1 A of dc into each output and with the voltage probes still driving, and
   the phase margins printed were close to those of the voltage injection alone. Fix:
   the bench alters each probe by name and parameter (``alter $probe acmag = 1``); a
   print of the probes' dc and acmag after the alter shows 0 and 1. The margins that
   changed are in the design review (R31).

Trim DAC
--------

The trim DAC scales the tuning DAC's unit current by a 5-bit trim. Four mirror units copy
2 uA from the reference into twelve NMOS sink units (vtrn). Sink units of the same geometry
feed the tuning DAC's own PMOS diode (vptd), and the DAC's units mirror vptd in place of
vpref. The ratio is the number of sinks over the number of diode units, and at the
default trim (16) it is 30 sinks of a sixth of a microampere into 10 diode units, so
vptd carries 0.5 uA a unit as vpref does and the DAC works exactly as before.

Default 5% low to 10% high over the corners
   Symptom: the first cut's default trim gave I_u 4.8% under today's at ss_cold and
   10.3% over at ff_hot (.op of the bias block with both cuts in one deck, code 8).
   Cause: the six sink units were a plain diode. The mirror units into them then saw
   vdd - vtrn where the reference diode sees its own Vsg, and the sinks saw vptd where
   their diode sees vtrn, from 0.19 V less at ss_cold to 0.55 V more at ff_hot each.
   Fix: the sink units' drain (vtx) is no longer their gate. A low-threshold PMOS pair
   holds vtx at vpref by driving vtrn, so the mirror units sit at the reference diode's
   drain voltage and the sinks at vptd, which equals vpref at the default. The
   default now lies within 0.2% of today's unit current at every corner (``make
   bias-bench``). With the trim at its default, ``signoff sim signoff/lectune.toml ac
   power --corner tt --at code=8,15 --samples 0`` gives centres of 49.873 and
   64.403 MHz against 49.859 and 64.387 MHz on a1df43d, peak gains within 0.002 dB
   (17.075 and 15.606 dB), and 0.790 and 0.939 mW against 0.774 and 0.924 mW, the
   branch's 8.4 uA.

Trim levels read before they settled
   Symptom: in the bias bench's trim sweep the steps at codes 8, 16 and 24 read 3.7 to
   4.0% and the codes before them 1.7 to 1.9%, where the ratio of units gives 3.1 to
   3.3% and 2.1 to 2.7%. Cause: a sink group switched off at its drain fell into triode,
   and the change of its gate charge kicked vtrn by tens of millivolts, which the loop
   took longer than the sweep's 200 ns to recover. Fix: every switched sink group is
   steered to vptd or dumped to vdd and never cut off. All 41 sinks now draw the same
   current at every trim, and a full-range trim step settles to 0.5% in 106 to 132 ns
   at tt.

Tuned line slow to start
   Symptom: vtn settled 327 ns after bias_en with the amplifier, 251 ns with the
   first cut, against 157 ns before the trim (bias bench, tt, code 8). Cause: vtrn
   carries the gates of 47 units and the amplifier's tail slewed it in about 170 ns,
   after vtx had first charged from 0 V on 1 uA. A larger Miller capacitor slowed it
   further, and a smaller one with a doubled tail rang. Fix: vtx is parked at vdd in
   power-down, and a follower from a 6 uA source lifts vtrn while vtx is high and is off
   once the loop settles. vtn then settled 208 to 315 ns after bias_en over the corners
   (``make bias-bench``), before the first release, which comes four ring edges after
   bias_ok (141 to 200 ns). With twelve input units the source is 12 uA, and vtn settles
   in 156 to 280 ns (see "Trim steps reversed by mismatch").

Bias bench stopped at code 8
   Symptom: the bias bench at code 8 ended with "measure crossb: out of interval", also
   on the circuit before the trim. Cause: the code step back from 7 to 8 never leaves
   the 1% band, so the settling measurement found no crossing. Fix: a step that stays
   in the band reads 0 ns.

Steps of the trim
   With the trim's upper bit alone choosing the diode (14 or 10 units) the steps ran
   from 2.2 to 3.85%, since 16 linear levels over a 1.6:1 span cannot do better at
   their low end. Trim bits 3 and 4 together now choose 16, 13, 10 or 9 diode units
   through NMOS switches (not trim3, not trim4, and both low), and the numerator is
   30 + trim[2:0] + trim3 + 3 (trim3 and trim4) sinks. Four segments of eight levels
   give 2.1 to 3.3% over 0.63 to 1.51 of today's I_u, against 3.0% for an ideal
   geometric 5-bit DAC over the same span.

Trim steps reversed by mismatch (open)
   Symptom: over eight mismatch seeds at tt, code 15 (``make bias-bench``) the smallest
   step fell to -1.2% (seed 4), and to -0.2 and -0.04% in two more, so the trim is not
   monotonic there, and the largest step reached 5.0%. The vtn line's unit current at
   the default spread from 7.38 to 10.4 uA over the same seeds, where the circuit of
   a1df43d spreads from 7.62 to 9.14 uA (8.46 uA nominal in both). The bench's default
   error under mismatch is mostly the two single-unit probes' own mismatch, so it is
   read only without seeds.

   Cause: the diode and sink units are single W=1 L=1 devices in weak inversion, and at
   the junctions of the four segments (codes 8, 16 and 24) several groups change at
   once, so their mismatch lands on one step of 2.1 to 3.3%. Reading each group's
   current at the default over the same seeds split the default's error into the copy
   of vpref (two units, about 6% one sigma), the six input sinks against the 30 fixed
   ones (about 5%), the DAC against its diode (about 4%) and the line unit against the
   probe (about 5.5%, also in a1df43d). The copy of vpref must stay the reference's unit
   so that the default tracks over the corners, and it can only be averaged.

   Fix so far: four mirror units (2 uA) into twelve input sinks, and the start boost's
   source doubled to 12 uA for the larger gate on vtrn. ``make bias-bench`` on the
   circuit of commit 5ba1395 gives a default unit current of 8.38 to 9.51 uA over the
   seeds (1.13 uA wide against 1.52 uA on a1df43d, though above its 9.14 uA top in two
   seeds), the default within 0.2% at every corner except ff_hot, code 0 (+0.202%), vtn
   settled in 156 to 280 ns, and the branch at 9.38 to 9.46 uA over the corners (9.24 to
   10.28 uA over the seeds, since the branch follows the copy's error). The steps are
   still reversed in three seeds (-0.64, -0.84 and -0.12%, seeds 2, 3 and 4) and the
   largest reaches 7.0%, so the trim must not yet be closed in a loop that assumes a
   monotonic trim. The start-up bench (``signoff sim signoff/lectune.toml startup
   --corner ss_cold --samples 0`` and ``--corner tt``, same state) gives a settling
   error of 5.10 and 5.43 mV and ready at 0.690 and 0.526 us, against 5.57 and 5.98 mV
   and 0.687 and 0.491 us on main at 50789e1.

   Tried and not kept, each with the same four units and twelve input sinks:

   .. list-table::
      :header-rows: 1

      * - Units changed
        - Result
      * - Sinks W=0.42 L=4, diode and DAC W=2 L=2
        - The W=2 L=2 diode sits 43 to 63 mV under vpref over the corners, so the sinks
          into vptd see that much less drain voltage than the input sinks and drew 0.45%
          less at tt.
      * - Sinks W=0.42 L=4, diode and DAC W=4 L=1.5 (Vsg within 8 mV of the unit)
        - Monotonic in all seeds with the smallest step 0.79%, spread 8.29 to 9.57 uA,
          but vtn settled in 316 to 333 ns at tt, because vtx comes down from vdd only on
          the input sinks' excess current. A 12 uA boost gave 292 ns at tt and 394 ns
          at ss_cold. With W=2.5 L=1.25 diode units and a 35, 55 or 80 fF Miller
          capacitor (80 fF with a doubled amplifier tail) ss_cold stayed at 367 to
          390 ns.
      * - Sinks W=1 L=1, diode and DAC W=2.5 L=1.25 (Vsg within 4 mV at every corner)
        - Monotonic in all seeds (smallest steps 0.10, 0.30 and 0.46%), spread 8.38 to
          9.58 uA, vtn 270 ns at ss_cold, but the default moved by up to 0.33% at the ff
          corners (-0.33% at ff_cold, code 0), because the longer DAC units see vtn with
          less output conductance than the reference's unit does.
      * - Sinks W=0.42 L=2.5, diode and DAC W=2.5 L=1.25
        - Much the same: smallest steps 0.17, 0.29 and 0.61%, vtn 286 ns at ss_cold.

   Before the trim is closed in a loop, either the DAC moves to the larger units and the
   default's 0.33% is accepted, or the control block's search tolerates a reversed step.

Filter figures with the trim at its default
   The whole signoff run of signoff/lectune.toml in CI on commit ed15697 (trim at 16)
   against the one on 2c30736 (before the trim): centre at code 0 21.65 MHz at ff_cold
   (21.6 before), at code 15 54.47 MHz at ss_hot (54.5), peak gain 10.96 dB (11.0),
   rejection 19.2 and 16.6 dB (unchanged), over the mismatch samples 18.6 dB (18.5),
   THD 0.43% (unchanged), noise 32.9 nV/rtHz (unchanged), settling 17.8 mV (18.5) and
   13.8 mV over the samples (20.1), ready 0.39 to 0.69 us (0.41 to 0.68) and up to
   0.78 us over the samples (0.75), function 10.9 dB (unchanged), and supply power
   0.941 mW at tt, code 15 (0.924), the trim branch's 9.4 uA. The stability row's
   88.9 deg (89.0) comes from the corrected stability bench, not from the trim. Every
   row is met, and power is the one that lost margin (0.059 mW left of 0.076 mW).

Master oscillator
=================

The master (spice/lectune_master.spice) is one bandpass stage of the filter on vt_n,
with A2's feedback capacitor cut to a quarter and Cq to about 0.39 of the filter's (the
rise that G reaches with A2's finite loop gain), closed by a capacitive
divider from each output back to the same side's input. The divider's lower capacitor
is a varactor, which an amplitude loop sets so that the loop gain at the centre sits
just above unity. The calibration counts its cycles, so what matters is kappa, its
frequency over the whole chain's centre, which should stay within 1% of its tt value at
every corner and code. Every sweep below is ``python3 scripts/master_kappa.py --jobs 5``
(the same as ``make master-bench``) on the circuit of commit a6d3756 or of the attempt named with it,
with the centres taken on the extracted core. Loop gains come from a scratch bench that
is not kept: the master with vctl held by a source and the loop opened at the divider's
top capacitors, read by double injection (Middlebrook's voltage and current injection).

Loop gain out of the varactor's reach
-------------------------------------

Symptom
   On the master as first written (3.5 top units, varactor vm=2, PMOS input loads) ff_hot
   and ff_hot at 1.62 V did not oscillate at any code. At ss_cold, code 0 vctl sat at
   14 mV with 0.53 V of swing and kappa read 0.751, at ss_cold, code 15 the master ran
   in its common mode (0.45 V, kappa 0.464), and ss_cold, code 8 gave irregular periods.
   Where it ran properly, kappa read 0.916 to 0.998.

Cause
   The inputs' level came from PMOS diodes, 0.31 V at ss_cold to 0.86 V at ff_hot, and
   the varactor only changes between about -0.3 and +0.55 V of gate over well, so each
   end of the corners reached part of the range. Over vctl the loop gain spanned -2.8 to
   +2.5 dB at tt, code 8, while the stage's gain at its centre is about 5 dB higher at
   the ss corners than at ff_hot: at the least capacitance ff_hot, code 0 read -0.3 dB,
   and at the most ss_cold, code 0 still read +2.8 dB.

Fix, first attempt
   NMOS diode and cross loads set the inputs, higher at ss, where the loop wants the
   larger capacitance (0.80 V at ss_cold and 0.71 V at ff_hot with the final loads).
   The varactor doubled to vm=4 and the top capacitor went to six units. The loop gain
   then spans -7.1 to +1.5 dB at ff_hot, code 15 and -0.6 to +6.4 dB at ss_cold,
   code 0 (final loads). That sweep was stopped after code 0, before any code 8 run had
   finished, because of the two notes that follow. At code 0 kappa read 0.823 (ff_hot,
   its swing still drifting by 27%) and 0.860 (ff_cold); ss_cold stopped, ss_hot gave
   too few cycles and tt stopped on the error of the fourth note.

Detector gates held at the release
----------------------------------

Symptom
   With the first attempt's range, the master at ss_cold, code 0 stopped 3 us after its
   release and did not start again, and at tt, code 0 the swing fell by a third over
   12 us while vctl moved by 14 mV and the frequency rose with it.

Cause
   The detector's gates were reset once, at the release, and then floated on their
   coupling capacitors. At ss_cold they kept the outputs' values of that instant,
   0.544 V and 0.690 V, so the pair drew many times its zero-swing current and emptied
   vctl.

Fix, second attempt
   Restore devices at I_f pull the gates back to vb in about 0.2 us. In that sweep 8 of
   the 18 runs gave kappa, 0.854 to 0.912, and 0.862 (ff_hot) to 0.912 (ss_hot) at
   code 8. ss_cold, code 15 ran in its common mode again (0.39 V at 30.7 MHz), and the
   other runs stopped and restarted inside the count or gave irregular periods, which
   the next note explains.

Amplitude loop without damping
------------------------------

Symptom
   After the release the swing ran to 0.7 to 1.2 V while vctl came down from the
   supply. vctl then went past its working point and the master stopped (ss_cold, codes 0
   and 15) and started again microseconds later. At tt, code 8 amplitude and frequency
   kept swinging by 15% and 2% at about 1 MHz, and at ff_cold, code 15 the swing ran
   away after 6 us (10 us runs of the master bench at five corner and code pairs).
   Limiting the detector's discharge current only slowed vctl down, and the master
   spent 3 us compressed. Starting vctl one PMOS Vsg under the supply left the master
   under unity at tt and ss_cold, so it started 2 us later from what was left of the
   kick, with the same overshoot. Restore devices ten times faster made the loop relax
   harder at tt, code 8 and ff_cold, code 15.

Cause
   The envelope integrates the loop gain's excess and vctl integrates the detector's
   error, so the loop is two integrators with no damping. Also, the detector's
   reference gate took the outputs' common mode through half-size couplings and
   rectified its swing at twice the frequency, which raised the charge current as the
   swing grew. With half the final load current the common-mode loop gain still
   reached 0 dB at ss_cold, code 15 with vctl at the supply (loop bench).

Fix, third attempt
   A resistor of about 1 Mohm (five long NMOS, with a PMOS pair for vctl near the
   supply) in series with the main 0.45 pF puts a zero near 0.3 MHz, and 80 fF on vctl
   itself takes the detector's ripple. The reference gate sits on vb. The charge source
   is four units against the pair's two at zero swing, so a stopped master recovers at
   two units. The input loads carry 10 uA a device, which holds the common-mode loop
   gain at -4.3 dB or less (ss_cold, ss_hot and ff_hot at code 15 and ss_cold at code 0,
   vctl anywhere). Every run of the final sweep then gave its figure.

Varactor model overflow in the bench's .op
------------------------------------------

Symptom
   A master bench run stopped with "Error: -1058.41 out of range for cosh in line
   b.xmaster.xvarn.bcg" (tt, code 0, first attempt), which block_bench.py counts as a
   failed run, although the transient went on.

Cause
   The .op solves the circuit at the sources' settled values with the master enabled,
   went through gmin stepping, and the varactor model's log(cosh()) overflowed on the
   way. Setting every source's DC value to 0 V did not avoid it.

Fix
   The transient starts from the unpowered circuit with ``uic``: every node at 0 V, as
   every source is at 0 s.

kappa against the 1% aim
------------------------

The final sweep (third attempt, ``python3 scripts/master_kappa.py --jobs 5`` on the
circuit of commit a6d3756) gives every run, with the common mode under 10 mV and the
duty cycle 0.48 to 0.74:

==========  ====  ==============  ==============  ======  ==============  ========
corner      code  f_master (MHz)  f_centre (MHz)  kappa   against tt (%)  diff (V)
==========  ====  ==============  ==============  ======  ==============  ========
tt          0     15.345          17.507          0.8765  0               0.250
ss_cold     0     16.118          18.464          0.8729  -0.41           0.204
ss_hot      0     12.875          14.588          0.8825  +0.69           0.277
ff_cold     0     18.855          21.646          0.8711  -0.62           0.244
ff_hot      0     14.586          16.803          0.8681  -0.96           0.319
ff_hot_low  0     14.108          16.141          0.8740  -0.28           0.309
tt          8     45.243          49.859          0.9074  0               0.253
ss_cold     8     47.361          52.971          0.8941  -1.47           0.207
ss_hot      8     38.469          42.086          0.9140  +0.73           0.289
ff_cold     8     53.880          60.887          0.8849  -2.48           0.244
ff_hot      8     41.393          47.654          0.8686  -4.28           0.324
ff_hot_low  8     40.096          46.147          0.8689  -4.25           0.317
tt          15    60.434          64.387          0.9386  0               0.312
ss_cold     15    61.788          67.055          0.9215  -1.83           0.208
ss_hot      15    51.643          54.453          0.9484  +1.04           0.286
ff_cold     15    71.316          78.374          0.9100  -3.05           0.262
ff_hot      15    55.137          61.757          0.8928  -4.88           0.323
ff_hot_low  15    53.416          59.862          0.8923  -4.93           0.314
==========  ====  ==============  ==============  ======  ==============  ========

The spread against tt is 1.65% at code 0 (-0.96 to +0.69%), 5.0% at code 8 (-4.28 to
+0.73%) and 6.0% at code 15 (-4.93 to +1.04%). kappa stays within 1% of its tt value
at code 0 only, and the plan's spread of 1% is missed at every code.
Two parts limit it, and we split kappa into the master over one stage's own centre and
that stage over the chain. One stage's centre comes from a scratch copy of
benches/blocks/bandpass_tb.sp (one stage loaded by a second, schematic) that writes its
response at 1,000 points a decade for scripts/passband.py; it is not kept.

====  ===================================  ========================================
code  chain over one stage, against tt     master over one stage, against tt
====  ===================================  ========================================
0     -1.80% (ss_cold) to +1.70% (ff_hot)  -2.20% (ss_cold) to +1.42% (ff_hot_low)
8     -1.30% (ss_cold) to +1.47% (ff_hot)  -2.87% (ff_hot) to +0.47% (ss_hot)
15    -1.17% (ss_cold) to +1.18% (ff_hot)  -3.81% (ff_hot_low) to +0.95% (ss_hot)
====  ===================================  ========================================

The chain alone moves against one stage by 2.4 to 3.5% over the corners, so even an
exact copy of one stage could not hold 1%. The chain sits 1.6 to 5.2% above one stage
at code 0 and 0.9 to 3.2% below it at code 15. The gain stage, whose upper corner lies
at 63 to 100 MHz, is the part that one stage lacks; BP1 is loaded by BP2, and the
chain is the extracted core while the master and the stage are schematics with
estimated wire loads. The master moves against its own stage too, mostly because the
divider's setting is not free of phase: the varactor loads A3 through the top
capacitors (100 to 190 fF over vctl) and changes the input's source, so the loop's
zero-phase frequency at the working vctl lies 4.7% under its value at the least
capacitance at ss_cold, code 15 (vctl 0.25 V) and 1.8% under at ff_hot, code 15
(0.71 V, loop bench with the final input loads). The stage has about 5 dB more gain at
the ss corners, so they take less from the divider and sit lower on the varactor. A2's gain error, with a third of the filter's feedback factor,
adds to this and was not separated. At code 0 the two parts cancel in part; at codes 8
and 15 both pull ff_hot down. Meeting 1% would need a master that carries the chain's
gain-stage pole, or a divider whose setting leaves A3's load and the input's source
unchanged, for example the top capacitance split between each side's own input and the
other side's with a constant sum.

The count error of the short run: the 128 cycles that the master bench counts from
7 us read 0.03% under a count from 18 us at tt, code 8 and 0.01% under at ss_cold,
code 0. With the master off the supply branch draws 0.17 to 0.19 uA, 0.58 uA at
ff_hot with 1.62 V and 1.01 uA at ff_hot. At code 8 a run takes 114 to 135 s of CPU
time (tt, ss_hot and ff_cold, four runs side by side).

kappa bench's ac run stopped in the kit's includes
   Symptom: the first ``signoff sim signoff/lectune_cal.toml kappa --corner tt`` ran the
   master and then failed in the ac deck with "stage_nodes.py: error: includes nested too
   deep" at one of the kit's ESD device files. Cause: scripts/kappa_bench.py wrote
   signoff's header into the deck as an .include, one level deeper than signoff's own
   benches, which write it in, so stage_nodes.py's depth limit was passed inside the kit.
   Fix: the header's text is written into the deck (test in tests/test_kappa_bench.py),
   and the same command then gave kappa at tt, ss_hot and ff_cold.

Master fault aimed at an open row
   Symptom: ``signoff run signoff/lectune_cal.toml`` failed its faults check:
   master_cq_unscaled was aimed at kappa_error, which fails at ff_cold without the fault,
   so signoff could count no catch. Cause: the kappa row is open (ff_cold, 2.48%). Fix:
   a row at tt alone, kappa_error_typical, checks that model/kappa.py follows the
   circuit, and the fault is aimed at it; the fault moves kappa by 23.0% at tt.
