* lectune_gain: wideband CSPFG gain stage at the front of the chain, both halves

* Gain -Cin/Cf = -8 on the fixed wideband line, with BP1's input as its load. The
* forward devices are as small as the ss_cold stack allows at 50 uA a side, because
* their gate capacitance on the floating gate sets both the noise gain and the upper
* corner.

.subckt lectune_gain inp inn outp outn vw_n en_n vf_n vf_p rst rstb vdd vss

* 40 line units, 100 uA; one I_f unit puts the lower corner near 0.3 MHz
xamp fgp fgn outp outn vw_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=40 wn=20 wp=24 linv=0.5 lp=0.5 nf=1 wsw=32

* input, eight units per half
* The drawn gain of 8 closes near 4 on the extracted core, where the floating gate
* also carries its wiring, and that is what the peak gain at ff_hot needs.
xcinpa inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpb inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpc inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpd inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpe inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpf inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpg inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinph inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinna inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnb inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnc inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnd inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinne inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnf inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinng inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnh inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* feedback, one unit per half
xcfp outp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn outn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire loads, from the drawn core's extraction
cwire_fgp fgp vss 23f
cwire_fgn fgn vss 23f
cwire_outp outp vss 56f
cwire_outn outn vss 56f

.ends lectune_gain
