* lectune_core: BP1, BP2 and the gain stage with their reset drivers

.subckt lectune_core inp inn outp outn vt_n vt_p vw_n vw_p vf_n vf_p rst1 rst2 rst3 vdd vss

xbp1 inp inn bp1p bp1n vt_n vt_p vw_n vw_p vf_n vf_p rst1 rst1b vdd vss lectune_bandpass
xbp2 bp1p bp1n bp2p bp2n vt_n vt_p vw_n vw_p vf_n vf_p rst2 rst2b vdd vss lectune_bandpass
xgain bp2p bp2n outp outn vw_n vw_p vf_n vf_p rst3 rst3b vdd vss lectune_gain

* reset complements for the transmission gates
xinv1n rst1b rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1p rst1b rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv2n rst2b rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2p rst2b rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv3n rst3b rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3p rst3b rst3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads between stages
cwire_bp1p bp1p vss 5f
cwire_bp1n bp1n vss 5f
cwire_bp2p bp2p vss 5f
cwire_bp2n bp2n vss 5f

.ends lectune_core
