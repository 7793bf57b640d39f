# lectune

lectune is a tunable IF bandpass filter for a low-IF receiver, on SKY130 at 1.8 V.
A 4-bit bias code moves its centre, which the specification asks to reach 25 MHz at
code 0 and 50 MHz at code 15. It is built from current-starved pseudo-floating-gate
(CSPFG) inverters: each inverter's floating input is held at its output's level by one
starved, level-shifted PMOS follower, so no stage needs a common-mode loop and every
stage's gain is a ratio of MIM capacitors.

This is the second transistor cut: every analog block is hand-written SPICE on the
kit's devices, the start-up sequencer is synthesised SystemVerilog acting as the kit's
standard cells, and the whole circuit runs from power-up in ngspice. Every binding row
of the specification is met on the schematic at every corner and over the mismatch
samples. The core (gain stage, BP1 and BP2) is drawn by a gdstk script and passes DRC
and LVS, but its extraction misses the range, so the rows are still judged on the
schematic. The behavioural model, the logic bench and the OpenROAD flow are not built
yet. signoff/pending lists each open item with its reason.

## Block diagram

```
 iref  code[3:0]  en                                  (all blocks: vdd 1.8 V, vss)
   |       |       |
   v       v       v
 +---------------------------+   bias_ok, clk   +-----------------------------+
 | lectune_bias              |----------------->| lectune_sequencer           |--> ready
 |  reference mirror, DAC    |<-----------------|  (SystemVerilog, sky130 hd  |
 |  I_u (2 + code) -> vt_n   |     clk_en       |   cells as transistors)     |
 |  vw_n, vf_n/vf_p, vb_n    |                  +--+----------+----------+----+
 |  start-up ring clock      |                     | rst1     | rst2     | rst3
 +--+------------------------+                     v          v          v
    | vt_n  vw_n  vf_n/vf_p  vb_n     +--------+ +-------------+ +-------------+ +-----------+
    +-------------------------------->| gain   | | BP1         | | BP2         | | buffer    |
                               inp -->| stage  |>| A1, A2, A3  |>| A1, A2, A3  |>| NMOS      |--> outp
                               inn -->| (CSPFG)| | (CSPFG), Cq | | (CSPFG), Cq | | followers |--> outn
                                      +--------+ +-------------+ +-------------+ +-----------+
                                      '------------- lectune_core (drawn) ------'
```

Every amplifying stage is a CSPFG cell: two halves share an NMOS tail on a bias line
and a PMOS tail switch on en_n, the forward PMOS is a low-threshold device, and one
starved PMOS follower per half (a matched diode shifter on vf_n, a matched I_f source
from vf_p) holds each floating gate at its output's level. The gain stage leads with
a capacitor gain of 4 on the fixed line vw_n, so it sets the noise. In each bandpass
stage A1 low-passes at w1, A2 sums the input and A1's output so that the low band
cancels (C2 = C3/k), A3 low-passes at w3, and Cq from A3's output to A1's floating gate
makes the stage a biquad of Q about 0.7. A1 and A3 take the tuned line vt_n; A2, the
gain stage and the buffer run on fixed lines.

## Results

Figures from the whole `signoff run signoff/lectune.toml` on commit 02e84fe
(2026-12-25): the schematic of every block, with junction areas and estimated wire
loads, from power-up at every corner. "Worst" is signoff's judged figure.

| Row | Limit | Worst (where) | Range over the runs | Status |
|---|---|---|---|---|
| centre_reaches_25: centre at code 0 | at most 25 MHz | 21.4 (ff_cold) | 13.4 to 21.4 | met |
| centre_reaches_50: centre at code 15 | at least 50 MHz | 57.9 (ss_hot) | 57.9 to 88.9 | met |
| peak_gain | at least 10 dB | 11.2 (ff_hot, code 15) | 11.2 to 19.1 | met |
| rejection_4x | at least 12 dB | 17.9 (ff_hot, code 0) | 17.9 to 31.4 | met |
| rejection_quarter | at least 12 dB | 17.7 (ff_hot, code 15) | 17.7 to 20.6 | met |
| rejection_quarter_mismatch | at least 12 dB | 19.3 (tt, code 0, sample 2) | 19.3 to 20.2 | met |
| thd | at most 1 % | 0.54 (ss_cold, code 0) | 0.16 to 0.54 | met |
| noise | at most 60 nV/rtHz | 45.0 (ff_hot, code 0) | 17.8 to 45.0 | met |
| noise_stretch (gates nothing) | at most 30 nV/rtHz | 45.0 (ff_hot, code 0) | 4 of 10 runs over | missed |
| settling | at most 50 mV | 8.3 (ss_cold) | 1.8 to 8.3 | met |
| settling_mismatch | at most 50 mV | 22.8 (tt, sample 8) | 2.0 to 22.8 | met |
| power | at most 1.0 mW | 0.772 (tt, code 15) | | met |
| function_typical | at least 10 dB | 14.9 (tt, code 15) | 14.9 to 16.4 | met |
| function | at least 10 dB | 11.2 (ff_hot, code 15) | 11.2 to 18.2 | met |
| stability: phase margin | at least 45 deg | 112.5 (ss_cold, code 15) | 112.5 to 121.2 | met |
| model_agreement, logic_*, flow_* | | no bench yet | | pending |

Both planted circuit faults are counted by signoff's faults check in the same run: the
feedback current cut tenfold fails `settling` (the rail), and the ring held off fails
`function_typical`. `signoff run signoff/lectune_core.toml` gives SIGNOFF PASS for the
drawn core: Magic and KLayout DRC clean, netgen LVS match, 54,272 um2, and the planted
layout fault (a C1 unit moved onto the dummy's plate) caught by LVS.

Per corner, from the same run (centre in MHz, peak gain in dB, noise in nV/rtHz):

| corner | centre, code 0 / 15 | peak gain, code 0 / 15 | noise, code 0 / 15 |
|---|---|---|---|
| tt | 16.6 / 70.4 | 16.7 / 14.9 | 30.7 / 25.5 |
| ss_cold | 17.2 / 73.5 | 19.1 / 17.2 | 21.2 / 17.8 |
| ss_hot | 13.4 / 57.9 | 18.4 / 16.5 | 32.7 / 27.6 |
| ff_cold | 21.4 / 88.9 | 14.7 / 13.0 | 27.3 / 22.2 |
| ff_hot | 16.3 / 68.2 | 12.7 / 11.2 | 45.0 / 36.3 |

On the extracted core the whole chain runs slower (`make ac-extracted`, the same ac
bench with the core's layout key, commit b3ffe1b): centres of 15.4 MHz at ff_cold,
code 0, 44.8 MHz at ss_hot, code 15, and 12.5 and 52.9 MHz at tt, with peak gains of
10.6 to 13.2 dB. The drawn core carries 34 to 79 fF of wiring on every stage output and
19 to 40 fF on every floating gate, against estimates of 2 to 5 fF, so
centre_reaches_50 would miss there. That is why the rows are still judged on the
schematic; signoff/pending carries it as core_extracted.

![Response at code 8](doc/response_code8.png)

Whole circuit at tt, code 8 (`make response CODE=8` on commit 02e84fe): centre
52.5 MHz, peak 15.9 dB. The bump near 1 MHz, 29 dB under the peak, is the band between
A1's lower corner and A2's that A2 and A3 cut (design notes, "Second passband below the
band").

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

    make response CODE=8     # the main job: whole circuit at tt, PNG of its response, centre and gain printed
    make test                # the project's own tests (the command that .ci/run calls)

`make response` takes a code from 0 to 15 (default 8) and refuses any other with a
message. It runs the `ac` bench (transient from power-up, seeded and checked .op, .ac)
and writes build/response_code8.png. `.ci/run` installs what it uses, builds the
sequencer netlist and the core's layout, runs `make test`, prints signoff/pending and
runs the whole `signoff run` on signoff/lectune_core.toml (the drawn core) and on
signoff/lectune.toml (every row of the specification).

Required tools: ngspice, Yosys (with read_slang), Magic, netgen and KLayout, Python 3
with the packages in requirements.txt (the make targets install them; gdstk draws the
core), the sky130A kit under `$PDK_ROOT` (default /opt/pdk), and **signoff**, the
project's sign-off command. signoff's last line is its verdict; **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means that all that failed is on the pending list; SIGNOFF
FAIL means something failed that is not.

Other targets:

| target | what it runs |
|---|---|
| `make signoff` | both configurations, as CI does |
| `make layout` | the core's GDS (build/layout), its LVS netlist and doc/lectune_core_layout.png |
| `make cell-bench` | one tuned cell from power-up with the bias block at the five corners, ff_hot at 1.62 V and eight mismatch seeds: V_FG - V_out, f_L, open-loop gain, every device's margin |
| `make gain-bench` | the gain stage at the five corners: gain, corners, noise, supply |
| `make bandpass-bench` | one stage loaded by a second: w1, w3, Q, rejection, low band (CORNER=name) |
| `make bias-bench`, `make buffer-bench` | the bias block's lines and the buffer at the five corners |
| `make noise-contrib` | the noise bench at its worst corner (ff_hot, code 0) with each block's share and each device's thermal and flicker parts |
| `make noise-schematic` | the noise row on the schematic at every corner |
| `make ac-extracted` | the ac bench on the extracted core at four corner and code pairs |
| `make crossings` | the whole chain at ff_hot with 1.62 V, with passives against transistors, with en tied to the ramping supply, and with the sequencer forced to wake released |
| `make ac-seeding`, `make sequencer-tb`, `make gmid` | the .op with and without seeding, the sequencer alone, gm/ID tables |

## Layout of the repository

- `spice/`: one block a file (cell, bandpass stage, gain stage, core, bias, buffer, top).
- `layout/`: the gdstk script that draws lectune_core.
- `rtl/`: the sequencer and its Yosys script; `mk/` its build and the gm/ID tables.
- `benches/`: the signoff benches (ac, noise, thd, function, startup, power, stability,
  and the core's power-down bench), their harness, and block benches under
  `benches/blocks/`.
- `scripts/`: gm/ID tables, netlist writer, corner runner for block benches, seeding and
  stage-node naming, passband, Fourier and settling measurements, the noise listing,
  crossings and the response plot; `tests/` tests them, and `tests/faults/` holds the
  planted faults.
- `signoff/`: the two configurations, the locked limits and the pending list.
- `doc/`: design notes (each failure met, with symptom, cause and fix), the design
  review table and the plots.

## Budgets measured

Each figure names the run that made it; the plan's budget follows in brackets.

- Range (whole signoff run on 02e84fe): code 0 at most 21.4 MHz (ff_cold) [23.75], code
  15 at least 57.9 MHz (ss_hot) [52.5].
- Peak gain (same run): 11.2 dB at ff_hot, code 15 [14 dB]. The gain stage closes at 2.7
  to 3.0 against its drawn 4, because the forward devices' gate capacitance sits on its
  floating gate (`make gain-bench`), and that is most of the shortfall.
- Rejection (same run): 17.9 dB at 4x and 17.7 dB at a quarter, both at ff_hot [15 dB].
- Noise (same run): 45.0 nV/rtHz at ff_hot, code 0 [48 nV/rtHz]; 30.7 at tt, code 0.
  `make noise-schematic` (commit 0473340) read the same ten figures. At ff_hot, code 0
  BP1 gives 56% of the noise power, BP2 28% and the gain stage 15.5%, led by BP1's A1
  forward NMOS at 13.4 nV/rtHz each, nearly all of it thermal (`make noise-contrib`,
  commit 0473340). The gain stage closes at about 2.9 rather than 4, so it divides the
  bandpass stages' noise less than the plan's budget assumed.
- THD (same run): 0.54% at ss_cold, code 0 [0.5%]; the buffer's sink keeps 297 mV at
  the trough there [150 mV].
- Supply power at code 15, tt (same run): 0.772 mW [0.85 mW].
- Start-up (same run): 8.3 mV worst over the corners and 22.8 mV over the mismatch
  samples [25 mV]; ready rises 0.37 to 0.71 us after en [0.8 us].
- One tuned cell, sized as A1 (`make cell-bench` on 393cded with the bench's cell set to
  A1's sizes): f_L 0.25 to 0.41 MHz over the corners and seeds [0.2 to 0.6]; Vds margin
  105 mV or more for every device at every run [100 mV] except the tail at ss_cold,
  code 15, which keeps 65 mV; open-loop gain 32.8 dB at ff_hot, code 0 and 35.0 to
  35.6 dB at the other code-0 runs [36 dB], 35.4 to 37.2 dB at code 15; A1 closes at
  3.5 to 4.3 dB against its drawn 6 dB; V_FG - V_out -47 to +14 mV over the seeds. These
  misses stand in signoff/pending as cell_margins.
- CPU time of the whole signoff run (same run, 8 cores, other simulations sharing the
  machine): 3,148 s of user time in 8 min 15 s of wall time, faults included; the run
  times summed from its logs (each run.log against its run.sp) come to 3,401 s [5,000 s].
  The start-up bench takes the largest share (13 runs, 1,304 s in the CI run below),
  then ac (22 runs, 1,055 s) and function (10 runs, 583 s).
- Whole CI: `.ci/run` on a clean clone of c608012 with an empty HOME took 10 min 31 s of
  wall time and 4,147 s of user time on an otherwise idle 8-core machine; both
  configurations closed as above (SIGNOFF PASS for the core, SIGNOFF OPEN for lectune)
  and 194 tests passed. Its signoff runs summed to 4,196 s from their logs. The same
  script on 2199761, with the same simulations and a layout job sharing the machine,
  took 8 min 20 s and 3,170 s; why the later run took 31% more CPU time for the same
  simulations was not looked into.
  Spread over two cores 4,147 s comes to about 35 minutes, an estimate that was not run
  [120 minutes].
