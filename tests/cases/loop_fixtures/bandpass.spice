* small bandpass stage for the loop fixture tests

.subckt lectune_bandpass inp inn outp outn qp qn vt_n vw_n en_n vf_n vf_p rst rstb vdd vss

xa1 fg1p fg1n a1p a1n vt_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=1
xc1p inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xc1n inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xcf1p a1p fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1n a1n fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcqp qp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xcqn qn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xdum1p a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xdum1n a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=6

xa2 fg2p fg2n a2p a2n vw_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=20 wn=8 wp=16 linv=0.5 lp=0.5 nf=3
xc3p inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xc3n inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xc2p a1p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xc2n a1n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xcf2p a2p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2n a2n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xa3 fg3p fg3n outp outn vt_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=10
xc4p a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xc4n a2n fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xcf3p outp fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3n outn fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

cwire_fg1p fg1p vss 11f
cwire_fg1n fg1n vss 11f
cwire_fg2p fg2p vss 12f
cwire_fg2n fg2n vss 12f
cwire_fg3p fg3p vss 13f
cwire_fg3n fg3n vss 13f
cwire_a1p a1p vss 14f
cwire_a1n a1n vss 14f
cwire_a2p a2p vss 15f
cwire_a2n a2n vss 15f
cwire_outp outp vss 16f
cwire_outn outn vss 16f

.ends lectune_bandpass
