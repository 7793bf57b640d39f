* lectune_bandpass: second-order CSPFG bandpass stage, both halves

* A1 low-passes the input at w1 with a gain of -C1/Cf1 = -2. A2 sums the
* input through C3 and A1's output through C2 = C3/2, so the low band cancels
* and A2 high-passes at w1 with a gain of -C3/Cf2. A3 low-passes at w3 with a
* gain of -C4/Cf3. A1 and A3 are the same cell with the same caps and load,
* so w3 tracks w1. The unit capacitor is a 4 um x 4 um MIM (34 fF).

.subckt lectune_bandpass inp inn outp outn vt_n vt_p vw_n vw_p vf_n vf_p rst rstb vdd vss

* A1, tuned low-pass
xa1 fg1p fg1n a1p a1n vt_n vt_p vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=5 ptail=4 wn=6 wp=16 linv=0.5 nfb=1 lfb=2
xc1pa inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1pb inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1na inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1nb inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1p a1p fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1n a1n fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A1 dummy load, three units bring C2 up to A3's load of four
xdum1pa a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1pb a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1pc a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1na a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1nb a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1nc a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A2, wideband high-pass sum
xa2 fg2p fg2n a2p a2n vw_n vw_p vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=24 ptail=12 wn=6 wp=16 linv=0.5 nfb=4 lfb=2
xc3pa inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3pb inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3na inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3nb inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* C2 = C3/1.78, A1's simulated closed-loop gain at tt, not the ideal 2
xc2p a1p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xc2n a1n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcf2p a2p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2n a2n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A3, tuned low-pass
xa3 fg3p fg3n outp outn vt_n vt_p vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=5 ptail=4 wn=6 wp=16 linv=0.5 nfb=1 lfb=2
xc4pa a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4pb a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4na a2n fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4nb a2n fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3p outp fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3n outn fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* estimated wire loads
cwire_fg1p fg1p vss 2f
cwire_fg1n fg1n vss 2f
cwire_fg2p fg2p vss 2f
cwire_fg2n fg2n vss 2f
cwire_fg3p fg3p vss 2f
cwire_fg3n fg3n vss 2f
cwire_a1p a1p vss 4f
cwire_a1n a1n vss 4f
cwire_a2p a2p vss 4f
cwire_a2n a2n vss 4f
cwire_outp outp vss 4f
cwire_outn outn vss 4f

.ends lectune_bandpass
