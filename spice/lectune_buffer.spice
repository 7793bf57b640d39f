* lectune_buffer: NMOS source-follower output buffer, both halves

* The cells' outputs sit between vdd - 0.75 V and vdd - 0.35 V, so the followers
* drop the level by one lvt Vgs, to about 0.25 V at ss_cold. The followers sit in
* the substrate and their body effect is counted: it costs gain (0.85 at ss_cold)
* but its gmb adds to the output conductance, where an isolated well would
* have added its own junction to the output.

.subckt lectune_buffer inp inn outp outn vb_n vdd vss

* followers, lvt and short for the least Vgs
xfolp vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=11.6 as=11.6 pd=80.6 ps=80.6
xfoln vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=11.6 as=11.6 pd=80.6 ps=80.6

* sinks, 13 units of the vb_n diode (W = 2 um, L = 1 um) for about 34 uA each,
* which puts the pole above 280 MHz into 310 fF at ss_hot
xsinkp outp vb_n vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=13
+ ad=7.54 as=7.54 pd=53.16 ps=53.16
xsinkn outn vb_n vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=13
+ ad=7.54 as=7.54 pd=53.16 ps=53.16

* estimated wire loads to the pads
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends lectune_buffer
