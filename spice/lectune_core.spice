* lectune_core: gain stage, BP1 and BP2 with their reset drivers

.subckt lectune_core inp inn outp outn vt_n vw_n en_n vf_n vf_p rst1 rst2 rst3 vdd vss

* gain stage leads, so its gain of 4 divides the bandpass stages' noise
xgain inp inn g1p g1n vw_n en_n vf_n vf_p rst1 rst1b vdd vss lectune_gain
xbp1 g1p g1n bp1p bp1n bp1p bp1n vt_n vw_n en_n vf_n vf_p rst2 rst2b vdd vss lectune_bandpass
xbp2 bp1p bp1n outp outn outp outn vt_n vw_n en_n vf_n vf_p rst3 rst3b vdd vss lectune_bandpass

* BP2 output dummy
* The buffer's gate is small, so four and a half units, the drawn C1 + C3 of a
* bandpass input, bring BP2's A3 up to the load that BP1's A3 sees, and both
* stages tune alike.
xdum2pa outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2pb outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2pc outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2pd outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2pe outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xdum2na outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2nb outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2nc outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2nd outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum2ne outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2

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

* wire loads between stages, from the drawn core's extraction
* The stage file carries BP2's 67 fF on each output; BP1's output has 12 fF more.
cwire_inp inp vss 11f
cwire_inn inn vss 11f
cwire_bp1p bp1p vss 12f
cwire_bp1n bp1n vss 12f

.ends lectune_core
