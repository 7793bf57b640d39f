* lectune_top: the whole filter

* bias_en comes straight from en, and the sequencer stays in reset until the
* bias block reports current, so a power-up state of the flip-flops can never
* release a stage before its bias exists.

.subckt lectune_top inp inn outp outn iref code0 code1 code2 code3 en ready vdd vss

* trim held at its default (16), today's tuning current, until the control block drives it
xbias iref code0 code1 code2 code3 vss vss vss vss vdd en clk_en vt_n vw_n vf_n vf_p vb_n clk bias_ok vdd vss
+ lectune_bias
xseq clk_sharp en bias_ok code3 code2 code1 code0 clk_en rst1 rst2 rst3 ready vdd vss
+ lectune_sequencer
* The ring's own edges take about 3 ns, long enough for one flip-flop to
* see another's new state at the same edge. Two inverters sharpen them.
xclkinv1n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xclkinv1p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18
xclkinv2n clk_sharp clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18
xclkinv2p clk_sharp clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.75 as=0.75 pd=5.78 ps=5.78

* The PMOS tails only switch, since the NMOS tails set every current, so
* their gates take the inverted enable rather than a slow P line. Tied to
* P lines, a release before those lines settled moved the trip points.
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xcore inp inn corep coren vt_n vw_n en_n vf_n vf_p rst1 rst2 rst3 vdd vss lectune_core
xbuf corep coren outp outn vb_n vdd vss lectune_buffer

* estimated wire loads on the shared bias lines
cwire_vtn vt_n vss 20f
cwire_vwn vw_n vss 20f
cwire_vbn vb_n vss 20f
cwire_vfn vf_n vss 20f
cwire_vfp vf_p vdd 20f

.ends lectune_top
