* lectune_gain: wideband CSPFG gain stage, both halves

* Gain -Cin/Cf = -4 on the fixed wideband lines. The input presents four
* units per half, exactly the load of a bandpass stage's input, so BP2's A3
* sees the same load as BP1's A3. A feedback current of ten units puts the
* lower corner near 5 MHz, below the band.

.subckt lectune_gain inp inn outp outn vw_n vw_p vf_n vf_p rst rstb vdd vss

xamp fgp fgn outp outn vw_n vw_p vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=24 ptail=12 wn=4 wp=8 linv=0.5 nfb=10 lfb=2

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
