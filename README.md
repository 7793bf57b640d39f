# lectune

lectune is a tunable IF bandpass filter for a low-IF receiver, on SKY130 at 1.8 V.
A 4-bit bias code moves its centre, which the specification asks to reach 25 MHz at
code 0 and 50 MHz at code 15. It is built from current-starved pseudo-floating-gate
(CSPFG) inverters: each inverter's floating input is held at its trip point by a
starved, level-shifted class-AB follower pair, so no stage needs a common-mode loop
and every stage's gain is a ratio of MIM capacitors.

This is the first transistor cut: every analog block is hand-written SPICE on the
kit's devices, the start-up sequencer is synthesised SystemVerilog acting as the kit's
standard cells, and the whole circuit runs from power-up in ngspice. Nothing is drawn
yet. The filter works at the typical corner; most rows of the specification are not
met yet, and signoff/pending lists each with its figure and reason.

## Block diagram

```
 iref  code[3:0]  en                                  (all blocks: vdd 1.8 V, vss)
   |       |       |
   v       v       v
 +---------------------------+   bias_ok, clk   +-----------------------------+
 | lectune_bias              |----------------->| lectune_sequencer           |--> ready
 |  reference mirror, DAC    |<-----------------|  (SystemVerilog, sky130 hd  |
 |  I_u (2 + code) -> vt_n   |     clk_en       |   cells as transistors)     |
 |  vw_n/vw_p, vf_n/vf_p     |                  +--+----------+----------+----+
 |  start-up ring clock      |                     | rst1     | rst2     | rst3
 +--+------------------------+                     v          v          v
    | vt_n  vw_n  vf_n/vf_p  vw_p         +-------------+ +-------------+ +--------+ +-----------+
    +------------------------------------>| BP1         | | BP2         | | gain   | | buffer    |
                                   inp -->| A1, A2, A3  |>| A1, A2, A3  |>| stage  |>| PMOS      |--> outp
                                   inn -->| (CSPFG)     | | (CSPFG)     | | (CSPFG)| | followers |--> outn
                                          +-------------+ +-------------+ +--------+ +-----------+
                                          '------------- lectune_core ------------'
```

Each bandpass stage is three CSPFG cells: A1 low-passes at w1, A2 sums the input and
A1's output so that the low band cancels (C2 = C3/k), and A3 low-passes at w3. A1 and A3
take the tuned line vt_n; A2, the gain stage and the buffer run on fixed lines.

## Results

Figures from `signoff run signoff/lectune.toml` on the tree of commit 3f2eda3
(2026-12-25, schematic with junction areas and estimated wire loads; its spec/table.md
and run logs). "Worst" is signoff's judged figure; where a row's run at ss_cold gave no
value, signoff reports the row as not measured, and the measured corners are listed
from the same run's logs. signoff/pending holds the reason for each row not met.

| Row | Limit | Worst (where) | Measured at the other corners | Status |
|---|---|---|---|---|
| centre_reaches_25: centre at code 0 | at most 25 MHz | none at ss_cold | 15.5 tt, 11.7 ss_hot, 20.9 ff_cold, 16.2 ff_hot | not met: ss_cold |
| centre_reaches_50: centre at code 15 | at least 50 MHz | none at ss_cold | 69.2 tt, **42.7 ss_hot**, 100 ff_cold, 85.1 ff_hot | not met |
| peak_gain | at least 10 dB | none at ss_cold | 10.8 (ff_hot, code 15) to 17.7 | not met: ss_cold |
| rejection_4x | at least 12 dB | none at ss_cold | **10.3 to 11.1 at code 0**, 18.3 to 20.5 at code 15 | not met |
| rejection_quarter | at least 12 dB | none at ss_cold | 12.2 (ss_hot, code 15) to 32.2 | not met: ss_cold |
| rejection_quarter_mismatch | at least 12 dB | 12.7 (tt code 15, sample 2) | | met |
| thd | at most 1 % | none at ss_cold | 0.21 tt code 0, 0.05 tt code 15 | not met: ss_cold |
| noise | at most 60 nV/rtHz | none at ss_cold | **62 (ff_cold, code 15) to 146 (ff_hot, code 0)**, 118 tt code 0 | not met |
| settling | at most 50 mV | 1620 (ss_cold, the rail) | 0.05 to 1.2 at the other corners | not met: ss_cold |
| settling_mismatch | at most 50 mV | 40.7 (tt, sample 8) | | met |
| power | at most 1.0 mW | 0.666 (tt, code 15) | | met |
| function_typical | at least 10 dB | 11.8 (tt, code 15) | 16.7 at code 0 | **met** |
| function | at least 10 dB | none at ss_cold | 10.8 (ff_hot, code 15) to 17.0 | not met: ss_cold |
| stability: phase margin | at least 45 deg | none at ss_cold | 106.6 least | not met: ss_cold |
| model_agreement, logic_*, flow_* | | no bench yet | | pending |

The one fault behind most misses is at ss_cold: the feedback pair's PMOS level shifter
has no headroom when the output sits one PMOS Vsg below a 1.62 V supply, so the
transient is still drifting when the .op is checked (doc/design_notes.rst). The two
planted faults of review R9 fail the settling bench at tt, but signoff cannot count
them while the settling row already fails at ss_cold; they stand in signoff/pending.

![Response at code 8](doc/response_code8.png)

Whole circuit at tt, code 8 (`make response CODE=8`, 2026-12-25): centre 57.5 MHz,
peak 13.0 dB. The bump near 4 MHz, 15 dB under the peak, is the low band's residue
(design notes, "Low band passed below A1's lower corner").

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

    make response CODE=8     # the main job: whole circuit at tt, PNG of its response, centre and gain printed
    make test                # the project's own tests (the command that .ci/run calls)

`make response` takes a code from 0 to 15 (default 8) and refuses any other with a
message. It runs the `ac` bench (transient from power-up, seeded and checked .op, .ac)
and writes build/response_code8.png. `.ci/run` installs what it uses, builds the
sequencer netlist, runs `make test`, prints signoff/pending and runs the whole
`signoff run signoff/lectune.toml`.

Required tools: ngspice, Yosys (with read_slang), Python 3 with the packages in
requirements.txt (the make targets install them), the sky130A kit under `$PDK_ROOT`
(default /opt/pdk), and **signoff**, the project's sign-off command. signoff's last
line is its verdict; **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that all
that failed is on the pending list; SIGNOFF FAIL means something failed that is not.

Other targets: `make cell-bench` (one tuned cell from power-up with the real bias
block: V_FG - V_out and f_L), `make bandpass-bench` (one stage loaded by a second,
w1 and w3 at both end codes), `make noise-contrib` (BP1's devices' input-referred
noise at ss_hot, code 0), `make ac-seeding` (the ac bench's .op with and without the
seeding), `make sequencer-tb` and `make gmid` (gm/ID tables at tt, 27 C).

## Layout of the repository

- `spice/`: one block a file (cell, bandpass stage, gain stage, core, bias, buffer, top).
- `rtl/`: the sequencer and its Yosys script; `mk/` its build and the gm/ID tables.
- `benches/`: the signoff benches (ac, noise, thd, function, startup, power, stability),
  their harness, and block benches under `benches/blocks/`.
- `scripts/`: gm/ID tables, netlist writer, seeding, Fourier and settling measurements,
  the noise listing and the response plot; `tests/` tests them.
- `signoff/`: the configuration, its locked limits and the pending list.
- `doc/`: design notes (each failure met, with symptom, cause and fix) and the design
  review table.

## Budgets measured

Each figure names the run that made it. The plan's budget follows in brackets.

- Centre, codes 0 and 15 (signoff run above, ac bench): tt 15.5 and 69.2 MHz; ss_hot
  11.7 and 42.7; ff_cold 20.9 and 100; ff_hot 16.2 and 85.1; ss_cold none (shifter
  headroom). Code 15 misses 50 MHz at ss_hot by 7.3 MHz, and the range sits low: code 0
  lies 4 to 13 MHz below the 25 MHz it need only reach, so a recentred range has room.
- Peak gain, rejection and noise at tt (same run): code 0: 17.4 dB, 10.5 dB at 4x,
  29.6 dB at a quarter, 118 nV/rtHz; code 15: 11.8 dB, 19.4 dB, 13.2 dB, 76 nV/rtHz.
  The rejection above the band at code 0 misses 12 dB by 1.5 dB; why code 0 fares worse
  than code 15 has not been looked into, and the plan's reserve (feedback from A3 to
  A1's input) is not built. Noise misses 60 nV/rtHz by 2x at code 0: it
  is spread over many devices, led by BP1's A1 inverters and A2's feedback followers
  (`make noise-contrib`, the noise bench's listing at tt, code 0).
- Supply power at code 15, tt (power bench, same run): 0.666 mW [1.0 mW].
- Settling error (start-up bench, same run, worse of codes 0 and 15): 0.37 mV at tt,
  40.7 mV worst over the eight mismatch samples at tt, 0.05 to 1.2 mV at ss_hot, ff_cold
  and ff_hot, the rail at ss_cold. ready rises 0.51 to 0.71 us after en [0.8 us].
- One whole-chain transient at ss_cold, code 0, on one core (ngspice with
  num_threads=1, the start-up bench's netlist, 0.2 ns step, machine otherwise running
  two simulations): 3 us in 58 s of CPU time [40 s], 6 us in 104 s [80 s]; 45% and 30%
  over. What limits it was not measured; the 0.2 ns step that the benches hold for the
  flip-flops' edges, long after the clock stops, is the first suspect.
- Whole CI wall time: 30 min 26 s for `.ci/run` on a clean clone of commit b2c1e9b with
  an empty HOME, 8 cores, two block benches sharing the machine for its first minutes
  [30 minutes on 8 cores]; 26 s over. The signoff run is nearly all of it: 20 minutes of
  benches over five corners and the mismatch samples (1219 s), then 576 s for the two
  planted faults, each of which reruns the two-code start-up bench at every corner.
  Its figures equal those of the run above.
