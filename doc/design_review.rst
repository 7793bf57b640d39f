Design review
=============

The plan was reviewed once before design work, and a second set of cases was
read from the plan and the specification later. This table keeps each case
that held, with the fix and the test or run that covers it. Severity is the
reviewers' own: a blocker stops the filter from meeting a binding row, a
major fault loses a row at some corner, a minor fault needs an unlikely
sequence.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - A follower pair with its gates on the output balances at
       subthreshold leakage, so the lower corner and the floating gate's DC
       level move by orders of magnitude over the corners.
     - blocker
     - Level-shifted class-AB follower pair: diode shifters carry I_f from
       vf_n and vf_p, the followers copy it, and their drains are starved at
       2 I_f.
     - Replaced in the second cut by one starved PMOS follower (R12).
       ``make cell-bench`` runs one tuned cell from power-up with the bias
       block at the five corners, ff_hot at 1.62 V and eight mismatch seeds,
       at codes 0 and 15, and prints V_FG - V_out, f_L, the open-loop gain
       and every starving, mirror, shifter and source device's margin.
   * - R2
     - The centre was planned as the geometric mean of w1 and w3, not as the
       measured peak, so code 15 at ss_hot could miss 50 MHz.
     - blocker
     - The ac bench reads the centre as the peak of the whole chain's .ac
       response. A2 runs on the fixed lines. The DAC gives I_u (2 + code).
     - ``ac`` rows ``centre_reaches_50`` at ss_hot, code 15, and
       ``centre_reaches_25`` at ff_cold, code 0, in every ``signoff run``;
       ``model_agreement`` holds the model's peak within 5% of the
       transistors' at codes 0, 8 and 15 at every corner, and ``make
       model-records`` sweeps all 16 codes at the five corners.
   * - R3
     - With every cell tuned, code 0 cannot meet 60 nV/rtHz.
     - blocker
     - Only A1 and A3 follow the code. A2 and the gain stage run on fixed
       lines.
     - ``noise`` row at every corner and both end codes: 14.2 to
       32.9 nV/rtHz in the whole signoff run on commit 76263a7. ``make noise-contrib`` lists each block's share
       and each device's thermal and flicker parts at the worst corner.
   * - R4
     - A tone fixed at 25 or 50 MHz reads below the limit when the centre
       has moved.
     - blocker
     - The function bench finds its centre with a checked .ac at its corner
       and code and puts the tone there.
     - ``function`` and ``function_typical`` rows.
   * - R5
     - A1 and A3 see different loads, so w3/w1 falls to 0.46.
     - major
     - A1 carries a MIM dummy of 2.75 units chosen so that w3/w1 sits
       between the end codes, and BP2's output carries a dummy of 4.5 units,
       the drawn input of a bandpass stage.
     - ``make bandpass-bench``: one stage loaded by a second stage, reading
       w1 at A1's output and w3 at A3's, at both end codes. On commit 79d65c9
       (the schematic with the extracted wire loads) it read w3/w1 of 0.92 and
       0.90 at tt and 0.90 and 0.87 at ss_hot (codes 0 and 15).
   * - R6
     - The peak-gain budget left out its own pole and loop-gain losses.
     - major
     - The budget is the measured peak. Every cell has L = 0.5 um.
     - ``ac`` peak_gain rows, and ``stability``, which prints each loop's
       gain beside its phase margin.
   * - R7
     - An NMOS follower's sink leaves saturation at ss_cold.
     - major
     - Replaced in the second cut by an lvt NMOS follower with its sink on
       vbn (R16).
     - ``thd`` prints the sink's Vds at the trough (sink_vds_trough_mv).
   * - R8
     - A .op cannot find the transient's state of the flip-flops and the
       stopped ring.
     - major
     - The .op is seeded with .nodeset of every node from the transient's
       last point (scripts/seed_op.py), every source's DC value is its
       settled value, and the kit cells' '#' nodes are renamed so that the
       snapshot holds the latches.
     - Every small-signal bench prints op_check_mv and no figure when it is
       over 5 mV. ``ac`` prints rst1 to rst3 and ready at the .op, and ``make
       ac-seeding`` prints them again at an .op of the same deck without the
       seeding. Its run at tt, code 0 on the second cut (commit 0473340)
       found the resets open and ready high at
       the seeded .op, and every reset asserted and ready low at the unseeded
       one, so the case is real and the seeding answers it.
   * - R9
     - The start-up bench can pass when nothing moves.
     - major
     - Final levels come from the seeded .op, and the run counts as failed
       when its last sample is more than 5 mV from the .op or ready is late.
     - Two planted faults, both counted by signoff's faults check in the whole signoff run on commit 76263a7:
       the feedback current cut tenfold fails ``settling`` (the rail at every
       corner), and the ring held off fails ``function_typical``.
   * - R10
     - The CI run count did not fit 30 minutes.
     - major
     - Mismatch rows run at tt alone and faults aim at the short start-up
       bench.
     - Run times in the README, from the timed runs named there.
   * - R11
     - With en high as the supply ramps, the flip-flops can start in a state
       that stops the clock with a stage in reset.
     - minor
     - The clock stops on a decode of the released state, and every state
       reaches it. The sequencer is also held in reset until the bias block
       reports current (S1). The case covered is a supply that ramps in
       0.1 us; with en high on a ramp of microseconds the chain fails the
       settling row (S1).
     - ``logic_reset``: scripts/logic_bench.py loads every state of the eight
       flip-flops (state and code copy) with each of the 16 codes, on the RTL
       and on the synthesised netlist in Icarus, and counts every run that is
       not released with the clock stopped within nine edges and every X or
       Z output after reset (``unknown_outputs``, 0).
   * - S1
     - With en tied to the ramping supply, nothing resets the counter, and a
       power-up in the released state releases every stage before the bias
       exists.
     - major
     - bias_en is en itself, and the sequencer's asynchronous reset is held
       until bias_ok rises, which needs the reference current and the
       wideband lines at half their current. The ring starts on bias_ok.
       This covers a supply that ramps in 0.1 us. bias_ok senses currents,
       not the supply, so with en tied to a supply that ramps over
       microseconds the stages are released before the supply settles and
       the chain fails the settling row (datasheet, "Enable and
       power-down", a 10 us ramp at tt). The datasheet asks that en rise
       only once vdd has settled.
     - ``make crossings`` (forced_wake, en tied to a supply that ramps in
       0.1 us): the counter held released while the supply ramps is cleared
       by the reset once the hold ends, and the chain settles within 22.2 mV
       at ss_cold and ff_hot (design notes, runs outside CI). ``logic_reset``
       starts the sequencer from every state of its eight flip-flops with
       every code.
   * - S2
     - The rows bound on extracted transistors are judged on the schematic,
       so layout capacitance could move the centre unseen.
     - major
     - A configuration of kind analog for lectune_core runs the ac and noise
       rows on the extracted netlist once the core is drawn.
     - The core is drawn and passes DRC and LVS in its own configuration
       (signoff/lectune_core.toml), and signoff/lectune.toml simulates its
       extraction in every bench, so every row is judged on extracted
       transistors. ``make noise-schematic`` gives the schematic's noise.
   * - S3
     - Start-up is checked at one code, while the tuned lines settle eight
       times slower at code 0 than at code 15.
     - major
     - The start-up bench runs codes 0 and 15 from power-up in each run
       and reports the worse (scripts/settle.py --runs).
     - ``settling`` and ``settling_mismatch``, at every corner and mismatch
       sample.

Second round
------------

The first transistor cut was reviewed against its own measurements, and eleven
further cases held. The second cut answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R12
     - The cell's bias point does not fit 1.62 V at ss_cold: the class-AB
       pair's PMOS shifter had 18 uV on its sink.
     - blocker
     - lvt forward PMOS, and one starved PMOS follower with a matched
       diode shifter on vf_n and a matched I_f source from vf_p onto the
       floating gate.
     - ``make cell-bench`` with A1's sizes: f_L 0.24 to 0.38 MHz over the
       corners and seeds, every margin at or above its need except the tail
       at ss_cold, code 15 (21.5 mV with six units against 100 mV, open in
       signoff/pending), and every row at ss_cold in the whole signoff run
       on commit 76263a7.
   * - R13
     - Noise at code 0 cannot close with the tuned cells in front.
     - blocker
     - The gain stage (gain 8 drawn, 5.3 to 6.0 on the schematic) leads
       the chain.
     - ``noise`` at every corner: 32.9 nV/rtHz worst (ff_hot, code 0) in
       the whole signoff run on commit 76263a7, on the extracted core, and
       28.8 nV/rtHz on the schematic (``make noise-schematic``). ``make
       gain-bench`` prints the stage's own noise, 7.4 to 12.2 nV/rtHz.
   * - R14
     - Two Q = 0.5 stages leave 10.3 dB at 4x, code 0.
     - major
     - Cq of half a unit from A3's output to A1's floating gate, Q of 0.73
       to 0.92 per stage (``make bandpass-bench`` on commit 79d65c9, tt and
       ss_hot).
     - ``rejection_4x`` 19.2 dB and ``rejection_quarter`` 16.6 dB worst in
       the whole signoff run on commit 76263a7; ``make bandpass-bench`` prints w1, w3 and Q.
   * - R15
     - Code 15 reached 42.7 MHz at ss_hot.
     - major
     - Tuned forward devices wide and short enough to stay near weak
       inversion at code 15 (tuning ratio 4.3 per stage at ss_hot), and six
       tail units on the tuned cells for the drawn core's wiring. The PTAT
       reserve was tried in the bias block and bought 0.75% (design notes).
     - ``centre_reaches_50`` 54.5 MHz at ss_hot and ``centre_reaches_25``
       21.6 MHz at ff_cold in the whole signoff run on commit 76263a7, on
       the extracted core.
   * - R16
     - A PMOS buffer cannot follow the raised output level.
     - blocker
     - lvt NMOS followers with a sink of 13 vbn units, body effect counted.
     - ``thd`` prints sink_vds_trough_mv, 153 mV or more at ss_cold in CI on
       commit 2c30736; ``make buffer-bench`` on commit 364a90d read a pole
       of 310 MHz or more.
   * - R17
     - The Q loop never crosses 0 dB, so it has no phase margin.
     - major
     - The stability bench breaks the Q loop at A3's output (the stage's qp
       and qn ports) and prints its peak and gain margin, and its phase
       margin wherever it crosses 0 dB.
     - ``stability`` on commit b79d8ff: the Q loop peaks at -1.4 to +2.5 dB
       with a gain margin of 14.6 dB or more; phase margin 89.0 deg worst,
       the Q loop's at ss_cold, code 15.
   * - R18
     - CI would not fit a 2-core machine.
     - major
     - 1 ns step cap with ``trtol=1`` instead of 0.2 ns, and only while the
       sequencer counts: the whole-chain benches go on from a snapshot at
       1.2 us with free steps (design notes). The ring fault aims at
       ``function_typical``.
     - The README gives the CPU time of the whole run.
   * - R19
     - The centre is read on a 2.3% grid.
     - major
     - 500 points a decade and a parabola through the highest point
       (scripts/passband.py, with tests).
     - ``ac`` prints centre_step_pct (0.46%).
   * - R20
     - A code change rails the later stages while ready stays high.
     - major
     - The sequencer keeps a copy of the code. A code that differs asserts
       every reset, drops ready and restarts the ring at once, and the
       releases run again from the next edge.
     - ``logic_bench``: the self-checking Icarus bench changes the code
       during the count, at release, with the clock stopped and several
       times in a row, on the RTL and the netlist (``failures``, 0), and the
       planted fault code_compare_without_lsb must make it fail. ``make
       code-step`` runs the whole chain through a step each way at tt and
       ss_cold: ready falls within 1.2 ns and every stage is within 3.6 mV of
       its new level 2 us after the step (design notes).
   * - R21
     - A second passband near 4 MHz at code 8.
     - minor
     - A2's and A3's lower corners at 0.8 and 1.8 MHz cut the band that A1
       no longer cancels.
     - ``ac`` prints low_band_db: the highest level below a quarter of the
       centre is the quarter point itself, 16.6 dB or more under the peak
       in the whole signoff run on commit 76263a7.
   * - R22
     - The tuned P line feeds nothing.
     - minor
     - Removed, with the wideband P line; 12.1 uA saved at tt, code 15.
     - ``power`` 0.924 mW in the whole signoff run on commit 76263a7; ``make bias-bench``.

Third round
-----------

The plan for the calibrated mode was reviewed with the signed-off filter, and nine
cases held (R23 to R31). R23 and the repairs R28, R30 and R31 are answered here.
R24 to R26 and R29 concern the calibration control and R27 the I/Q pair; they stay
with those blocks and are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R23
     - A bandpass stage closed on itself by a wire settles where its swing
       compresses A2 or A3, 15 to 20% off the filter's centre over the
       corners, and the shared tails allow a common-mode oscillation.
     - blocker
     - lectune_master: the stage with A2's feedback capacitor cut to a
       quarter and Cq to about 0.39 of the filter's, closed by a MIM-over-varactor divider whose ratio an
       amplitude loop sets, NMOS input loads that hold the common-mode loop
       gain at -4.3 dB or less, and a differential comparator. The 1% aim
       is missed at codes 8 and 15 after three recorded attempts (design
       notes): the chain's centre moves 2.4 to 3.5% against one stage's own,
       and the varactor's setting loads A3 (signoff/pending, kappa_spread).
     - ``make master-bench`` (five corners and ff_hot at 1.62 V, codes 0, 8
       and 15, commit a6d3756): every run oscillates in its differential
       mode (common mode under 10 mV), kappa 0.868 to 0.948, spread 1.65,
       5.0 and 6.0%. The ``kappa`` bench of signoff/lectune_cal.toml runs
       code 8 at tt, ss_hot and ff_cold in CI, and the planted fault
       master_cq_unscaled moves kappa by +23% at tt.
   * - R28
     - The noise figure's operating point is not checked: .noise solves the
       point again and falls back to ngspice's transient point.
     - minor
     - The noise bench writes the .ac peak from the checked point and the
       gain that .noise reports at the same frequency, and
       scripts/noise_point.py prints the input noise only when the two agree
       within 0.1 dB (tests in tests/test_noise_point.py).
     - ``noise`` prints noise_gain_gap_db at every corner: -0.026 to
       -0.011 dB in the ten noise runs of CI on commit ed15697, so every
       figure was printed.
   * - R30
     - The Q loop's comment in lectune_bandpass.spice was wrong, and the
       mismatch rows see up to the square root of m times a merged bank's
       spread.
     - minor
     - The comment gives the stability bench's figures. The datasheet
       states the pessimism bank by bank (2.4 times for the tuned tails up
       to 6.3 times for the gain stage's tail).
     - The netlist and the datasheet, read after the corrected stability
       bench ran at the five corners.
   * - R31
     - The stability row judged earlier cells, whose fixtures were typed
       into the bench.
     - major
     - scripts/loop_fixtures.py writes each cell's fixture from the stage
       netlists before the transient (tests in tests/test_loop_fixtures.py),
       and the bench says which loops it judges on the schematic. Rerunning
       it found that the current-injection sweep had set 1 A of dc into each
       output instead of an AC current (design notes), which is fixed too.
     - ``stability`` at the five corners, codes 0 and 15, with both fixes
       (signoff sim on commit d16789e): worst phase margin 88.9 deg (Q
       loop, ss_cold, code 15; 89.0 before). The local loops' margins rose
       from 111.5 to 150.8 deg to 122.1 to 156.5 deg, and the gain stage's
       loop gain is 4.8 to 8.4 dB (7.1 to 11.0 dB with the old fixture).
       The Q loop's gain margin stays 14.6 dB or more.
