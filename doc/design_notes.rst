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
   load by nearly seven, and they still sit in triode. The bias block holds
   bias_ok low until its lines have settled, so the first release waits for
   the lines.
