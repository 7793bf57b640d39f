# lectune

lectune is a tunable IF bandpass filter for a low-IF receiver, on SKY130 at 1.8 V.
A 4-bit bias code moves its centre, which the specification asks to reach 25 MHz at
code 0 and 50 MHz at code 15. It is built from current-starved pseudo-floating-gate
(CSPFG) inverters: each inverter's floating input is held at its output's level by one
starved, level-shifted PMOS follower, so no stage needs a common-mode loop and every
stage's gain is a ratio of MIM capacitors.

Every analog block is hand-written SPICE on the kit's devices, the start-up sequencer is
synthesised SystemVerilog acting as the kit's standard cells, and the whole circuit runs
from power-up in ngspice. Every binding row of the specification is met at every corner
and over the mismatch samples with the core (gain stage, BP1 and BP2) as drawn by a gdstk
script and extracted; the bias block, the buffer and the sequencer are simulated from
their schematics. A Python behavioural model follows the transistors' centre within 2%,
the sequencer passes its Icarus bench and reset test and goes through the stock OpenROAD
flow, and both of the specification's configurations close with SIGNOFF PASS.

The calibrated mode, which goes beyond the specification, has its analog half built: a
5-bit trim DAC in the bias block that scales the tuned unit current from 0.63 to 1.51
(held at its default, today's current, in lectune_top), and lectune_master, a copy of
one bandpass stage closed into an amplitude-controlled oscillator whose frequency the
calibration will count. Its configuration, signoff/lectune_cal.toml, judges the
master's frequency over the filter's centre (kappa) against its typical value and the
master's off current; the kappa row is missed at ff_cold and stands open.
signoff/pending lists every target of the plan that is missed, each with its reason. The
[datasheet](doc/datasheet.rst) gives the figures, the curves and the application notes.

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

Every amplifying stage is a CSPFG cell: two halves share an NMOS tail on a bias line and
a PMOS tail switch on en_n, the forward PMOS is a low-threshold device, and one starved
PMOS follower per half (a matched diode shifter on vf_n, a matched I_f source from vf_p)
holds each floating gate at its output's level. The gain stage leads with a capacitor
gain of 8 (5.3 to 6 once closed, on the schematic) on the fixed line vw_n, so it sets
the noise. In each bandpass stage A1 low-passes at w1, A2 sums the input and A1's output
so that the low band cancels (C2 = C3/k), A3 low-passes at w3, and Cq from A3's output
to A1's floating gate makes the stage a biquad of Q 0.7 to 0.9. A1 and A3 take the tuned
line vt_n; A2, the gain stage and the buffer run on fixed lines.

## Results

Figures from `.ci/run` on a clean clone of commit a68b3e3 (2026-12-25; the run on ed15697
gave the same figures), whose whole
`signoff run signoff/lectune.toml` runs every bench from power-up at every corner. The
core is its layout's extraction by signoff (Magic, with parallel units merged by `make
core-extracted`); the bias block, buffer and sequencer are schematics with junction areas
and estimated wire loads, which is why signoff labels each figure "schematic". "Worst" is
signoff's judged figure.

| Row | Limit | Worst (where) | Range over the runs | Status |
|---|---|---|---|---|
| centre_reaches_25: centre at code 0 | at most 25 MHz | 21.7 (ff_cold) | 14.6 to 21.7 | met |
| centre_reaches_50: centre at code 15 | at least 50 MHz | 54.5 (ss_hot) | 54.5 to 78.4 | met |
| peak_gain | at least 10 dB | 11.0 (ff_hot, code 15) | 11.0 to 21.3 | met |
| rejection_4x | at least 12 dB | 19.2 (ff_hot, code 0) | 19.2 to 34.0 | met |
| rejection_quarter | at least 12 dB | 16.6 (ff_hot, code 0) | 16.6 to 19.8 | met |
| rejection_quarter_mismatch | at least 12 dB | 18.6 (tt, code 0, sample 3) | 18.6 to 19.5 | met |
| thd | at most 1 % | 0.43 (ss_cold, code 0) | 0.09 to 0.43 | met |
| noise | at most 60 nV/rtHz | 32.9 (ff_hot, code 0) | 14.2 to 32.9 | met |
| noise_stretch (gates nothing) | at most 30 nV/rtHz | 32.9 (ff_hot, code 0) | 2 of 10 runs over | missed |
| settling | at most 50 mV | 17.8 (ff_hot) | 1.5 to 17.8 | met |
| settling_mismatch | at most 50 mV | 13.8 (tt, sample 4) | 2.2 to 13.8 | met |
| power | at most 1.0 mW | 0.941 (tt, code 15) | | met |
| function_typical | at least 10 dB | 15.6 (tt, code 15) | 15.6 to 18.3 | met |
| function | at least 10 dB | 10.9 (ff_hot, code 15) | 10.9 to 20.1 | met |
| stability: phase margin | at least 45 deg | 88.9 (ss_cold, code 15) | 88.9 to 128.2 | met |
| model_agreement: model against transistors | at most 5 % | 1.90 (ff_cold) | 0.95 to 1.90 | met |
| logic_bench: failed checks | 0 | 0 | | met |
| logic_reset: unknown outputs | 0 | 0 | | met |
| flow_routing: route violations | 0 | 0 | | met |
| flow_setup_slow / flow_hold_slow | at least 0 ns | 2.05 / 0.26 | | met |
| flow_setup_fast / flow_hold_fast | at least 0 ns | 4.15 / 0.14 | | met |

Every planted fault is counted by signoff's faults check in the same run: the feedback
current cut tenfold fails `settling` (the rail), the ring held off fails
`function_typical`, bit 3 of the DAC drawn with four units instead of eight fails
`centre_reaches_50` (48.1 MHz at ss_hot) while the model's fitted gm and centre at code 15
fall with it, and the sequencer's code compare without its least significant bit fails
`logic_bench` (5,414 failed checks). `signoff run signoff/lectune_core.toml` gives
SIGNOFF PASS for the drawn core: Magic and KLayout DRC clean, netgen LVS match,
54,272 um2, and the planted layout fault (a C1 unit moved onto the dummy's plate) caught
by LVS.

The calibrated mode's own rows (`signoff run signoff/lectune_cal.toml`, same run, tt,
ss_hot and ff_cold at code 8) give SIGNOFF OPEN, since kappa misses 1% at ff_cold:

| Row | Limit | Worst (where) | Range over the runs | Status |
|---|---|---|---|---|
| kappa_error: kappa against its tt value | at most 1 % | 2.48 (ff_cold) | 0.006 to 2.48 | missed, open in signoff/pending |
| kappa_error_typical: the same at tt | at most 1 % | 0.006 (tt) | | met |
| master_off_current: master disabled | at most 1 uA | 0.19 (ss_hot) | 0.18 to 0.19 | met |

The master runs at 45.26, 38.48 and 53.89 MHz against centres of 49.87, 42.10 and
60.90 MHz (kappa 0.907, 0.914 and 0.885) with duty cycles of 0.50 to 0.55. The planted
master fault (Cq left at the filter's size) moves kappa by 23.0% at tt and is caught by
kappa_error_typical.

Per corner, from the same run (centre in MHz, peak gain in dB, noise in nV/rtHz):

| corner | centre, code 0 / 15 | peak gain, code 0 / 15 | noise, code 0 / 15 |
|---|---|---|---|
| tt | 17.5 / 64.4 | 18.6 / 15.6 | 20.9 / 20.5 |
| ss_cold | 18.5 / 67.1 | 21.3 / 18.1 | 14.2 / 14.2 |
| ss_hot | 14.6 / 54.5 | 20.6 / 17.3 | 21.9 / 21.9 |
| ff_cold | 21.7 / 78.4 | 16.3 / 13.5 | 18.9 / 18.2 |
| ff_hot | 16.8 / 61.8 | 13.3 / 11.0 | 32.9 / 30.8 |

The noise on the schematic, which the specification also asks for, is 12.9 to
28.8 nV/rtHz, worst at ff_hot, code 0 (`make noise-schematic` on commit 76263a7), so the
stretch goal is met there and missed on the extraction.

![Response at codes 0, 8 and 15](doc/response_codes.png)

Whole circuit at tt (`make curve-response`, the circuit of commit ea17c10): centres
17.5, 49.9 and 64.4 MHz with peaks of 18.6, 17.1 and 15.6 dB at codes 0, 8 and 15. The
dip near 1.5 MHz at code 0 is the low band that A2 cancels, and the rise below it the
band between A1's lower corner and A2's that A2 and A3 cut (design notes, "Second
passband below the band").

![Layout of lectune_core](doc/lectune_core_layout.png)

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

    make response CODE=8     # the main job: whole circuit at tt, PNG of its response, centre and gain printed
    make test                # the project's own tests (the command that .ci/run calls)

`make response` takes a code from 0 to 15 (default 8) and refuses any other with a
message. It runs the `ac` bench (transient from power-up, seeded and checked .op, .ac)
and writes build/response_code8.png. `.ci/run` installs what it uses, builds the
sequencer netlist, the core's layout and its merged extraction, runs `make test`, prints signoff/pending and
runs the whole `signoff run` on signoff/lectune_core.toml (the drawn core), on
signoff/lectune.toml (every row of the specification) and on signoff/lectune_cal.toml
(the calibrated mode's rows).

Required tools: ngspice, Yosys (with read_slang), Magic, netgen, KLayout, Icarus Verilog
(iverilog and vvp), OpenROAD (openroad and sta) with OpenROAD-flow-scripts under
`$FLOW_HOME` (default /opt/orfs/flow), Python 3 with the packages in requirements.txt
(the make targets install them; gdstk draws the core), the sky130A kit under `$PDK_ROOT`
(default /opt/pdk), and **signoff**, the
project's sign-off command. signoff's last line is its verdict; **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means that all that failed is on the pending list; SIGNOFF
FAIL means something failed that is not.

Other targets:

| target | what it runs |
|---|---|
| `make signoff` | the three configurations, as CI does |
| `make layout` | the core's GDS (build/layout), its LVS netlist and doc/lectune_core_layout.png |
| `make core-extracted` | the core's extraction with parallel units merged, which signoff/lectune.toml simulates |
| `make cell-bench` | one tuned cell from power-up with the bias block at the five corners, ff_hot at 1.62 V and eight mismatch seeds: V_FG - V_out, f_L, open-loop gain, every device's margin |
| `make gain-bench` | the gain stage at the five corners: gain, corners, noise, supply |
| `make bandpass-bench` | one stage loaded by a second: w1, w3, Q, rejection, low band (CORNER=name) |
| `make bias-bench`, `make buffer-bench` | the bias block's lines and the buffer at the five corners; the trim DAC's default error, range, steps and branch current there and over eight mismatch seeds |
| `make noise-contrib` | the noise bench on the schematic at its worst corner (ff_hot, code 0) with each block's share and each device's thermal and flicker parts |
| `make noise-schematic` | the noise row on the schematic at every corner |
| `make crossings` | the whole chain, core extracted, at ff_hot with 1.62 V, with passives against transistors, with en tied to the supply as it ramps from 0 V in 0.1 us, and with the sequencer forced to wake released on the same ramp |
| `make ac-seeding`, `make sequencer-tb`, `make gmid` | the .op with and without seeding, the sequencer alone, gm/ID tables |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus, on the RTL and the synthesised netlist |
| `make flow`, `make sequencer-layout` | the sequencer through OpenROAD-flow-scripts with its slack at the slow and fast corners; the routed layout's picture |
| `make code-step` | the whole chain through a code step each way at tt and ss_cold, ready and every stage output |
| `make powerdown` | the whole IP with en low: supply current at the five corners, both end codes |
| `make model-records` | the behavioural model's records: centre against code at the five corners, response, two-tone IM3, noise against frequency |
| `make curves` | the datasheet's transistor curves: response at three codes, THD against level, start-up |
| `make master-bench` | the master oscillator against the whole chain's centre (kappa) at the five corners and ff_hot at 1.62 V, codes 0, 8 and 15: amplitudes, duty cycle, both frequencies and each code's spread against tt |

## Layout of the repository

- `spice/`: one block a file (cell, bandpass stage, gain stage, core, bias, buffer, master oscillator, top).
- `layout/`: the gdstk script that draws lectune_core.
- `rtl/`: the sequencer and its Yosys script; `flow/` its OpenROAD-flow-scripts run;
  `mk/` the make targets of each part.
- `model/`: the behavioural model, its bench against the transistors and its records.
- `benches/`: the signoff benches (ac, noise, thd, function, startup, power, stability,
  and the core's power-down bench), their harness, block benches under
  `benches/blocks/` and the sequencer's Icarus benches under `benches/logic/`.
- `scripts/`: gm/ID tables, netlist writer, corner runner for block benches, seeding and
  stage-node naming, passband, Fourier and settling measurements, the noise listing,
  crossings and the response plot; `tests/` tests them, and `tests/faults/` holds the
  planted faults.
- `signoff/`: the three configurations (the drawn core, the specification's rows and the
  calibrated mode's own rows), the locked limits and the pending list.
- `doc/`: the datasheet, design notes (each failure met, with symptom, cause and fix),
  the design review table and the plots.

## Budgets measured

Each figure names the run that made it; the plan's budget follows in brackets.

- Range (whole signoff run in CI on a68b3e3, extracted core): code 0 at most 21.7 MHz
  (ff_cold) [23.75], code 15 at least 54.5 MHz (ss_hot) [52.5].
- Peak gain (same run): 11.0 dB at ff_hot, code 15 [14 dB]. The drawn core's wiring
  takes about 4 dB from the schematic's figure at every corner; the gain stage's 8:1 and
  its 100 uA buy most of it back (design notes, "Peak gain and range lost on the
  extracted core").
- Rejection (same run): 19.2 dB at 4x and 16.6 dB at a quarter, both at ff_hot, code 0
  [15 dB]. Below a quarter of the centre nothing rises above the quarter point itself, so
  the low band lies 16.6 dB or more under the peak [20 dB aim, missed; signoff/pending].
- Noise (same run): 32.9 nV/rtHz at ff_hot, code 0 [48 nV/rtHz]; 20.9 at tt, code 0.
  On the schematic 28.8 nV/rtHz at the same corner (`make noise-schematic`). There BP1
  gives 53% of the noise power, BP2 27% and the gain stage 19%, led by BP1's A1 forward
  NMOS at 8.9 nV/rtHz each, nearly all of it thermal (`make noise-contrib`, schematic,
  both on 76263a7).
- Gain stage alone (`make gain-bench`, schematic with the extracted wire loads, 76263a7):
  14.5 to 15.5 dB against the drawn 18 dB, upper corner 63 to 100 MHz [three times the
  top centre, missed; signoff/pending], lower corner 0.21 to
  0.31 MHz, 9.8 nV/rtHz at tt, 89 to 103 uA.
- THD (same run): 0.43% at ss_cold, code 0 [0.5%]; the buffer's sink keeps 153 mV
  at the trough at ss_cold, code 15 [150 mV].
- Supply power at code 15, tt (same run): 0.941 mW [0.85 mW]; the six-unit tuned tails
  and the gain stage's 100 uA took it over the plan's budget, within the 1.0 mW limit.
  The trim's reference branch (9.4 uA, within the plan's 10 uA for it) added 0.017 mW to
  the 0.924 mW of the CI run on 2c30736.
- Start-up (same run): 17.8 mV worst over the corners and 13.8 mV over the mismatch
  samples [25 mV]; ready rises 0.39 to 0.69 us after en over the corners and up to
  0.78 us over the samples [0.8 us]. The sequencer loads the code into its copy first,
  so a nonzero code takes one edge more than code 0.
- Stability (same run, fixtures written from the netlists and current injected as AC):
  phase margin 88.9 deg or more [45 deg]; the Q loop peaks at -1.4 to +2.5 dB, so it
  crosses 0 dB at tt and the ss corners, with a gain margin of 14.6 dB or more. The cells'
  own loops keep 122 deg or more.
- One tuned cell, sized as A1 (`make cell-bench` on 76263a7): f_L 0.24 to 0.38 MHz over
  the corners and seeds [0.2 to 0.6]; Vds margin 104 mV or more for every device at
  every run [100 mV] except the tail at ss_cold, code 15, which keeps 21.5 mV with six
  units, and 169 mV at ss_hot; open-loop gain 33.4 to 35.9 dB at code 0 [36 dB], worst
  at ff_hot, and 35.6 to 37.5 dB at code 15; V_FG - V_out -47 to +15 mV over the
  runs. These misses stand in signoff/pending as cell_margins.
- Master oscillator for the calibrated mode (`python3 scripts/master_kappa.py`, as `make master-bench`, on the
  circuit of commit a6d3756): the master's frequency over the chain's centre spreads by 1.65%, 5.0% and
  6.0% at codes 0, 8 and 15 [1%, missed]; it stays within 1% of its tt value at code 0
  only (design notes, "kappa against the 1% aim"). A master run at code 8 takes 114 to
  135 s of CPU time.
- CPU time: `.ci/run` on a clean clone of a68b3e3 with an empty HOME took 18 min 27 s of
  wall time and 5,156 s of CPU time (4,989 s user, 167 s system) on an otherwise idle
  8-core machine, with lectune_core and lectune at SIGNOFF PASS, lectune_cal at SIGNOFF
  OPEN and 475 tests passed. The run times summed from signoff's logs (each run.log
  against its command line) come to 4,781 s over the three configurations, faults
  included [7,000 s]: start-up 1,110 s (13 runs), ac 846 s (22), function 483 s (10),
  noise 411 s (10), thd 286 s (4), the model bench 424 s (5 corners), stability 73 s (5),
  power 50 s, the flow 56 s, the logic bench 3 s, the four faults of lectune 349 s, the
  drawn core's configuration 20 s, and lectune_cal 667 s (the kappa bench 498 s at three
  corners, its fault 166 s). The same `.ci/run` on ed15697, 35 minutes earlier on the
  same machine, took 6,144 s of CPU time and summed to 5,733 s, so runs of the same work
  spread by about 20% here and the margin to 7,000 s is about 1,200 s at the slower
  figure. Spread over two cores 6,144 s comes to about 52 minutes, an estimate that was
  not run [120 minutes].
