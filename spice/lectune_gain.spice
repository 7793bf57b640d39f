* lectune_gain: wideband CSPFG gain stage at the front of the chain, both halves

* Gain -Cin/Cf = -4 on the fixed wideband line, with BP1's input as its load. The
* forward devices are as small as the ss_cold stack allows at 40 uA a side, because
* their gate capacitance on the floating gate sets both the noise gain and the upper
* corner.

.subckt lectune_gain inp inn outp outn vw_n en_n vf_n vf_p rst rstb vdd vss

* 32 line units, 80 uA; one I_f unit puts the lower corner near 0.3 MHz
xamp fgp fgn outp outn vw_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=32 wn=20 wp=24 linv=0.5 lp=0.5 nf=1 wsw=32

* input, four units per half
xcinpa inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpb inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpc inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpd inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinna inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnb inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnc inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnd inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* feedback, one unit per half
xcfp outp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn outn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* estimated wire loads
cwire_fgp fgp vss 2f
cwire_fgn fgn vss 2f
cwire_outp outp vss 5f
cwire_outn outn vss 5f

.ends lectune_gain
