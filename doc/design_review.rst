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
     - ``make cell-bench``: one tuned cell from power-up with the real bias
       block, printing V_FG - V_out and f_L, at tt. Corners and the eight
       mismatch samples are not a make target yet. At tt (2026-12-25) it read
       V_FG - V_out = -2.2 mV and f_L = 1.37 MHz, above the plan's 0.6 MHz. The same bench run by hand
       at ss_cold found the PMOS shifter without headroom (design notes),
       which is open.
   * - R2
     - The centre was planned as the geometric mean of w1 and w3, not as the
       measured peak, so code 15 at ss_hot could miss 50 MHz.
     - blocker
     - The ac bench reads the centre as the peak of the whole chain's .ac
       response. A2 runs on the fixed lines. The DAC gives I_u (2 + code).
     - ``ac`` rows ``centre_reaches_50`` at ss_hot, code 15, and
       ``centre_reaches_25`` at ff_cold, code 0, in every ``signoff run``.
   * - R3
     - With every cell tuned, code 0 cannot meet 60 nV/rtHz.
     - blocker
     - Only A1 and A3 follow the code. A2 and the gain stage run on fixed
       lines.
     - ``noise`` row at every corner and both end codes, and ``make
       noise-contrib``, which lists BP1's devices' input-referred noise at
       ss_hot, code 0, from the noise bench's plot of every device. Its run
       (2026-12-25) read 143 nV/rtHz in all, 71% of it from BP1, led by A1's
       inverter NMOS at 40 nV/rtHz each: the row is not met.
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
     - A1 carries a three-unit MIM dummy, so A1 and A3 have the same input,
       feedback and load capacitance. The gain stage's input is four units,
       as a bandpass input is.
     - ``make bandpass-bench``: one stage loaded by a second stage, reading
       w1 at A1's output and w3 at A3's, at both end codes. At tt
       (2026-12-25): w3/w1 = 0.97 at code 0 (15.8 and 15.3 MHz) and 0.91 at
       code 15 (78.4 and 71.3 MHz), inside 0.8 to 1.25.
   * - R6
     - The peak-gain budget left out its own pole and loop-gain losses.
     - major
     - The budget is the measured peak. Every cell has L = 0.5 um.
     - ``ac`` peak_gain rows, and ``stability``, which prints each loop's
       gain beside its phase margin.
   * - R7
     - An NMOS follower's sink leaves saturation at ss_cold.
     - major
     - The buffer is a PMOS follower, since the gain stage's output sits near
       0.65 V. The concern moves to its current source at the crest.
     - ``thd`` prints the source's headroom at the crest
       (buffer_headroom_mv).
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
       seeding. Its run at tt, code 0 (2026-12-25) found the resets open and
       ready high at both .op, so the case did not show there.
   * - R9
     - The start-up bench can pass when nothing moves.
     - major
     - Final levels come from the seeded .op, and the run counts as failed
       when its last sample is more than 5 mV from the .op or ready is late.
     - Two planted faults on the ``settling`` row: the feedback current cut
       tenfold, and the ring held off.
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
       reports current (S1).
     - The Icarus bench from every flip-flop state comes with the logic
       bench, which is not built yet.
   * - S1
     - With en tied to the ramping supply, nothing resets the counter, and a
       power-up in the released state releases every stage before the bias
       exists.
     - major
     - bias_en is en itself, and the sequencer's asynchronous reset is held
       until bias_ok rises, which needs the reference current and the
       wideband lines at half their current. The ring starts on bias_ok.
     - The run with the counter forced to wake released is not built yet and
       stands in signoff/pending.
   * - S2
     - The rows bound on extracted transistors are judged on the schematic,
       so layout capacitance could move the centre unseen.
     - major
     - A configuration of kind analog for lectune_core runs the ac and noise
       rows on the extracted netlist once the core is drawn.
     - Not built yet. It stands in signoff/pending with the drawn core.
   * - S3
     - Start-up is checked at one code, while the tuned lines settle eight
       times slower at code 0 than at code 15.
     - major
     - The start-up bench runs codes 0 and 15 from power-up in each run
       and reports the worse (scripts/settle.py --runs).
     - ``settling`` and ``settling_mismatch``, at every corner and mismatch
       sample.
