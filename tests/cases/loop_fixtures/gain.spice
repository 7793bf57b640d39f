* small gain stage for the loop fixture tests

.subckt lectune_gain inp inn outp outn vw_n en_n vf_n vf_p rst rstb vdd vss

xamp fgp fgn outp outn vw_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=36 wn=20 wp=24 linv=0.5 lp=0.5 nf=1 wsw=32 $ line units
xcinpa inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpb inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinpc inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinna inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnb inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinnc inn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp outp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn outn fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwire_fgp fgp vss 21f
cwire_fgn fgn vss 21f
cwire_outp outp vss 22f
cwire_outn outn vss 22f

.ends lectune_gain
