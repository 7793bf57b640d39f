* lectune_buffer: PMOS source-follower output buffer, both halves

* The gain stage's output sits near 0.65 V, too low for an NMOS follower to
* keep its sink in saturation at ss_cold. A PMOS follower lifts the output by
* one Vsg instead, and its current source from vdd keeps over 0.3 V at the
* crest of the largest signal.

.subckt lectune_buffer inp inn outp outn vw_p vdd vss

* followers, lvt and short for gm of 0.5 mS into 300 fF
xfolp vss inp outp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4
+ ad=11.6 as=11.6 pd=46 ps=46
xfoln vss inn outn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4
+ ad=11.6 as=11.6 pd=46 ps=46

* sources on the wideband line at half length, about 30 uA each, so their
* gates load vw_p with a sixth of what matched L = 1 um units would
xsrcp outp vw_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6
+ ad=7 as=7 pd=50 ps=50
xsrcn outn vw_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6
+ ad=7 as=7 pd=50 ps=50

* estimated wire loads to the pads
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends lectune_buffer
