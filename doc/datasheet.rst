lectune datasheet
=================

lectune is a tunable IF bandpass filter for a low-IF receiver, on SKY130 at 1.8 V. A
4-bit code moves its centre from below 25 MHz at code 0 to above 50 MHz at code 15 at
every corner of process, supply (1.62 to 1.98 V) and temperature (-40 to 85 C). It
takes the mixer's differential output through 200 ohm and drives the next stage's
300 fF with about 11 to 21 dB of gain at the centre. Every amplifying stage is a
current-starved pseudo-floating-gate (CSPFG) inverter with capacitive feedback, so no
resistor sets a DC level and every gain is a ratio of MIM capacitors. A small
sequencer brings the stages out of reset in signal order after enable and after every
code change, and reports ready.

Block diagram
-------------

::

   iref  code[3:0]  en
     |       |       |
     v       v       v
   +--------------------+   bias_ok, clk   +---------------------+
   | lectune_bias       |----------------->| lectune_sequencer   |--> ready
   | reference mirror,  |<-----------------| (sky130 hd cells)   |
   | DAC I_u (2 + code) |     clk_en       +--+-------+-------+--+
   | bias lines, ring   |                     | rst1  | rst2  | rst3
   +--+-----------------+                     v       v       v
      | vt_n vw_n vf_n vf_p vb_n     +------+ +-----+ +-----+ +--------+
      +----------------------------->| gain | | BP1 | | BP2 | | buffer |
                              inp -->|      |>|     |>|     |>|        |--> outp
                              inn -->|      | |     | |     | |        |--> outn
                                     +------+ +-----+ +-----+ +--------+
                                     '------ lectune_core ----'

The gain stage (a capacitor gain of 8) sets the noise. Each bandpass stage is a biquad
of three CSPFG cells: A1 and A3 low-pass on the tuned line vt_n, A2 sums the input with
A1's output so that the low band cancels, and a capacitor from A3's output back to A1's
input sets Q to 0.7 to 0.9. The buffer is a pair of low-threshold NMOS source
followers.

Pins
----

==========  =========  ==========================================================
pin         direction  description
==========  =========  ==========================================================
inp, inn    input      differential IF input, 200 ohm per side, any common mode
                       from 0.3 to 1.5 V (the input capacitors block it)
outp, outn  output     differential output into 300 fF per side. The DC level
                       follows the corner and code: 0.20 V (ss_cold, code 15) to
                       1.22 V (ff_hot, code 0), 0.78 V at tt, code 0
iref        input      reference current of 10 uA, sunk from the pin. The pin sits
                       at 0.45 V (ss_cold) to 1.03 V (ff_hot)
code[3:0]   input      tuning code, 1.8 V CMOS; may change at any time
en          input      enable, 1.8 V CMOS. Raise it only once vdd has settled
                       within 1.62 to 1.98 V. Low powers the IP down.
ready       output     high once the last stage is released, 1.8 V CMOS
vdd, vss    supply     1.62 to 1.98 V
==========  =========  ==========================================================

The DC levels of the outputs and of iref are the ac bench's settled transients at the
five corners and both end codes, in CI on commit 364a90d.

Operating conditions
--------------------

======================  ===============  ==========================================
condition               range            note
======================  ===============  ==========================================
supply                  1.62 to 1.98 V
temperature             -40 to 85 C
reference current       10 uA            sunk from iref; the DAC step I_u is 0.5 uA
source impedance        200 ohm          per side, edges of 1 ns or slower
load                    300 fF           per side
======================  ===============  ==========================================

Characteristics
---------------

The table gives every row of the specification with its limit and the worst figure
that sign-off found over the five corners (tt; ss at 1.62 V and -40 C or 85 C; ff at
1.98 V and -40 C or 85 C) and, where the row asks for it, over the fixed-seed mismatch
samples. "Extracted" means that the core (gain stage, BP1 and BP2) was simulated from
its layout's extraction, with the bias block, buffer and sequencer as schematics with
junction areas and estimated wire loads.

All figures come from ``.ci/run`` on a clean clone of commit ed15697 (the whole
``signoff run signoff/lectune.toml``), with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 27 12 14 18 17 12

   * - row
     - limit
     - worst figure
     - where
     - range over the runs
     - from
   * - centre at code 0
     - at most 25 MHz
     - 21.7 MHz
     - ff_cold
     - 14.6 to 21.7 MHz
     - extracted
   * - centre at code 15
     - at least 50 MHz
     - 54.5 MHz
     - ss_hot
     - 54.5 to 78.4 MHz
     - extracted
   * - peak gain, codes 0 and 15
     - at least 10 dB
     - 11.0 dB
     - ff_hot, code 15
     - 11.0 to 21.3 dB
     - extracted
   * - rejection at 4 times the centre
     - at least 12 dB
     - 19.2 dB
     - ff_hot, code 0
     - 19.2 to 34.0 dB
     - extracted
   * - rejection at a quarter of the centre
     - at least 12 dB
     - 16.6 dB
     - ff_hot, code 0
     - 16.6 to 19.8 dB
     - extracted
   * - the same over 6 mismatch samples
     - at least 12 dB
     - 18.6 dB
     - tt, code 0, sample 3
     - 18.6 to 19.5 dB
     - extracted
   * - THD at 200 mVpp differential output
     - at most 1%
     - 0.43%
     - ss_cold, code 0
     - 0.09 to 0.43% (tt and ss_cold)
     - extracted
   * - input-referred noise at the centre
     - at most 60 nV/rtHz
     - 32.9 nV/rtHz
     - ff_hot, code 0
     - 14.2 to 32.9 nV/rtHz
     - extracted
   * - noise, stretch goal
     - at most 30 nV/rtHz
     - 32.9 nV/rtHz, missed
     - ff_hot, codes 0 and 15
     - 2 of 10 runs over; 28.8 nV/rtHz on the schematic
     - extracted
   * - settling 2 us after enable
     - at most 50 mV
     - 17.8 mV
     - ff_hot
     - 1.5 to 17.8 mV
     - extracted
   * - the same over 8 mismatch samples
     - at most 50 mV
     - 13.8 mV
     - tt, sample 4
     - 2.2 to 13.8 mV
     - extracted
   * - supply power, code 15
     - at most 1.0 mW
     - 0.941 mW
     - tt
     -
     - extracted
   * - whole circuit from power-up, gain of a centre tone
     - at least 10 dB
     - 10.9 dB
     - ff_hot, code 15
     - 10.9 to 20.1 dB (15.6 dB or more at tt)
     - extracted
   * - phase margin of every feedback loop
     - at least 45 deg
     - 88.9 deg
     - ss_cold, code 15 (the Q loop)
     - 88.9 to 128.2 deg
     - extracted
   * - model against transistors, centre at codes 0, 8, 15
     - at most 5%
     - 1.90%
     - ff_cold
     - 0.95 to 1.90%
     - model and extracted

The mismatch rows read pessimistic figures. ngspice draws one mismatch value for a
device with m, sized for one unit, so each bank that the schematic writes with m (the
tails and the follower units) or that the merged extraction joins into one device moves
as a single unit would, with the square root of m times the spread of m independent
units. That factor is 2.4 for the tuned tails (six units), 2 to 2.8 for the forward
devices' fingers (four and eight), 3.5 for A3's twelve follower units, 4.9 for A2's
tail (24 units) and 6.3 for the gain stage's tail (40 units). The mismatch rows are met
with these draws; the figures for independent units were not simulated.

The noise row is asked for on the schematic and on the extraction. The schematic
reads 12.9 to 28.8 nV/rtHz (``make noise-schematic`` on commit 76263a7, the same core
circuit), so the stretch goal is met on the schematic and missed on the extraction.
Power-down current, ready timing and the code-change figures are in the application
notes below.

The sequencer, synthesised from its RTL, passes its self-checking bench and its reset
test in Icarus, and the stock OpenROAD flow routes it with no violation and positive
slack at its slow and fast Liberty corners with a 5% derate:

============================================  =========  =================
figure (same run)                             limit      result
============================================  =========  =================
failed checks of the self-checking bench      0          0
outputs unknown after reset, from any state   0          0
violations after detailed routing             0          0
setup slack, slow Liberty, 5% derate          0 ns       2.05 ns
hold slack, slow Liberty, 5% derate           0 ns       0.26 ns
setup slack, fast Liberty, 5% derate          0 ns       4.15 ns
hold slack, fast Liberty, 5% derate           0 ns       0.14 ns
============================================  =========  =================

The slow Liberty is ss at 1.60 V and -40 C and the fast one ff at 1.95 V and -40 C
(flow/config.mk gives the reason), and the clock is timed at 15 ns against the ring's
fastest period of about 20 ns.

Typical curves
--------------

.. figure:: response_codes.png

   Differential response at codes 0, 8 and 15, tt, transistors with the core
   extracted (``make curve-response``, circuit of commit ea17c10).

.. figure:: model_centre_vs_code.png

   Centre against code at the five corners. The lines are the behavioural model
   (``make model-records``, circuit of commit ea17c10), the circles the transistors'
   centres at codes 0, 8 and 15 from the same run. The model stays within 2% of the
   transistors.

.. figure:: model_noise.png

   Input-referred noise against frequency at tt, codes 0 and 15, from the model's
   thermal noise (same run), with the transistors' .noise at the centre marked. Below a
   few MHz the
   notch of the low band makes an input-referred figure meaningless.

.. figure:: thd_level.png

   THD of a tone at the centre against the differential output level, tt, code 8,
   transistors with the core extracted (``make curve-thd``, circuit of commit
   ea17c10). THD grows about fourfold
   for each doubling of the level, which is third-order distortion.

.. figure:: model_im3.png

   Two-tone third-order intermodulation at the centre, tt, tones 1% of the centre
   apart, from each stage's HD3 in the model (same run as the centre sweep). The input
   IP3 per tone is 109, 190 and
   252 mV differential peak at codes 0, 8 and 15, and at 100 mVpp per tone at the
   output the products lie 50, 57 and 59 dB below each tone.

.. figure:: startup.png

   Start-up at tt, code 8, transistors with the core extracted (``make
   curve-startup``, circuit of commit ea17c10): every stage output and ready from
   power-up, and each stage's
   distance from its final level. The largest distance from 2 us after enable on is
   5.3 mV.

.. figure:: lectune_core_layout.png

   lectune_core as drawn (54,272 um2), with common-centroid MIM arrays.

.. figure:: lectune_sequencer_layout.png

   lectune_sequencer through the stock OpenROAD flow on sky130hd (50 by 50 um die).

Application notes
-----------------

Reference and bias
   Sink 10 uA from iref with a current sink that works down to 0.4 V, since the pin
   sits at 0.45 V (ss_cold) to 1.03 V (ff_hot). The reference mirror inside makes
   every bias line from it, and the tuning DAC gives the tuned cells I_u (2 + code)
   with I_u = 0.5 uA, so the centre scales with the reference current. With en low the
   pin is parked to vss and takes no current from the IP's supply.

Trim
   trim[4:0] scales I_u from 0.63 to 1.51 of its untrimmed value in steps of 2.1 to
   3.3%, rising with the trim. The tuning DAC mirrors its own diode, fed by
   30 + trim[2:0] + trim3 + 3 (trim3 and trim4) sinks of a sixth of a microampere into
   16, 13, 10 or 9 diode units as trim4 and trim3 go 00, 01, 10 and 11. The default,
   16 (trim4 high, the rest low), gives I_u within 0.21% of 0.5 uA at every corner, and
   lectune_top ties the trim there. The branch draws 9.4 to 9.5 uA at every trim
   (``make bias-bench``, five corners, codes 0 and 15). A full-range step settles in
   55 to 205 ns at tt. Under mismatch a step can reverse (down to -0.84% over eight
   seeds at tt), so a search over the trim must tolerate one reversed step.

Master oscillator
   lectune_master is the reference that the calibrated mode counts against. It is one
   bandpass stage on vt_n, with A2's feedback capacitor cut to a quarter and Cq to about
   0.39 of the filter's, closed
   by a capacitive divider whose lower capacitor, a varactor, is set by an amplitude
   loop, and a differential comparator gives a CMOS clock on osc. It runs only while
   osc_en is high and draws 0.17 to 0.19 uA when off at most corners, 0.58 uA at ff_hot
   with 1.62 V and 1.01 uA at ff_hot. Its frequency is a fixed fraction kappa of the
   filter's centre at the same code, and a host computes its count target from kappa at
   tt (model/kappa.py). The table gives kappa from ``make master-bench`` on the circuit
   of commit a6d3756 (centres on the extracted core).

   .. list-table::
      :header-rows: 1

      * - corner
        - code 0
        - code 8
        - code 15
      * - tt
        - 0.8765
        - 0.9074
        - 0.9386
      * - ss_cold
        - 0.8729
        - 0.8941
        - 0.9215
      * - ss_hot
        - 0.8825
        - 0.9140
        - 0.9484
      * - ff_cold
        - 0.8711
        - 0.8849
        - 0.9100
      * - ff_hot
        - 0.8681
        - 0.8686
        - 0.8928
      * - ff_hot, 1.62 V
        - 0.8740
        - 0.8689
        - 0.8923
      * - spread
        - 1.65%
        - 5.0%
        - 6.0%

   kappa stays within 1% of its tt value at code 0 only. At codes 8 and 15 the fast
   corners run up to 4.9% low, so a centre calibrated on the master at those codes
   carries that error. Two parts set it: the whole chain's centre moves 2.4 to 3.5%
   against one stage's own over the corners (the gain stage's pole, which one stage
   does not see), and the varactor's setting loads A3 (design notes, "Master
   oscillator").

Enable and power-down
   en high starts the bias block. The sequencer is held in reset until the bias block
   reports current (bias_ok), then it counts the start-up ring's clock and releases the
   gain stage, BP1 and BP2 after 4, 6 and 8 edges (one edge more at a nonzero code,
   which the sequencer first loads into its copy), and stops the ring. ready rises
   0.39 to 0.69 us after en over the corners and up to 0.78 us over the mismatch
   samples (start-up bench in CI on commit ed15697). Raise en only once the supply has
   settled within its range. bias_ok senses currents, not the supply, so with en tied
   to vdd, or raised while the supply still ramps over microseconds, the stages are
   released early and the gain stage sits near a rail for tens of microseconds. Such
   a start fails the settling row and has little gain until the gain stage recovers. In
   one start with en tied to a supply ramped from 0 V in 10 us (tt, code 0, core
   extracted, circuit of commit 34f4a5d; the start-up bench with its ramp lengthened in
   a copy that is not committed, run once outside CI), ready rose with vdd at 1.32 V,
   the gain stage's outputs sat 520 mV above their final level 2 us after vdd passed
   1.62 V, and every stage was within 50 mV only 28.9 us after that crossing.
   With en low every bias line sits at its off rail and the whole IP draws 11 to 25 nA
   from vdd, 528 nA at ff_hot (``make powerdown`` on commit 2c30736, five corners,
   codes 0 and 15). ``make powerdown`` was not run again with the trim DAC; the bias
   block alone draws 0.7 to 3.0 nA with en low over the corners (``make bias-bench``
   on commit 5ba1395).

Code
   The code may change at any time. A code that differs from the sequencer's copy
   asserts every stage reset and drops ready within about 1.3 ns, the releases then run
   again, and ready rises 0.31 us (tt) to 0.43 us (ss_cold) after the change. Each
   stage restarts at its own balance point for the new code, so every output is within
   3.6 mV of its new level 2 us after the change (``make code-step`` on the circuit of
   commit ea17c10, tt and ss_cold, codes 0 to 15 and back).

What ready means
   ready high means that every stage has been released from reset at the present code.
   It does not mean that the outputs have settled: after enable each stage output is
   within 50 mV of its final level 2 us after en, and after a code change 2 us after
   the change. A receiver that needs the filter's full accuracy waits 2 us after ready
   rises. ready rises before the supply has settled when en is raised early, and then
   says nothing about the outputs.

Figures from the model
   The behavioural model (model/lectune_model.py) takes its parameters from the cells'
   operating points and small-signal figures in the same run as the transistors'
   reference, at the same corner. Its centre is within 1.9% of the transistors at
   codes 0, 8 and 15 at every corner (``model`` bench in CI on commit ed15697), so the
   code sweeps, noise
   against frequency and two-tone records above come from it and say so.
