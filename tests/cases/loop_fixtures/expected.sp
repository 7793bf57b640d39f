* a1: xa1 of lectune_bandpass
xa1 a1_fgp a1_fgn a1_outp a1_outn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=1
xa1_c1p in a1_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xa1_cf1p a1_yp a1_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa1_cqp in a1_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xa1_dum1p a1_outp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xa1_c2p a1_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=3
ca1_wire_fg1p a1_fgp 0 11f
ca1_wire_a1p a1_outp 0 14f
xa1_c1n in a1_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xa1_cf1n a1_yn a1_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa1_cqn in a1_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xa1_dum1n a1_outn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xa1_c2n a1_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=3
ca1_wire_fg1n a1_fgn 0 11f
ca1_wire_a1n a1_outn 0 14f
vprobe_a1_p a1_yp a1_outp dc 0 ac 1
vprobe_a1_n a1_yn a1_outn dc 0 ac 1 180
iprobe_a1_p 0 a1_outp dc 0 ac 0
iprobe_a1_n 0 a1_outn dc 0 ac 0 180

* a2: xa2 of lectune_bandpass
xa2 a2_fgp a2_fgn a2_outp a2_outn vwn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=20 wn=8 wp=16 linv=0.5 lp=0.5 nf=3
xa2_c3p in a2_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xa2_c2p in a2_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xa2_cf2p a2_yp a2_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa2_c4p a2_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=9
ca2_wire_fg2p a2_fgp 0 12f
ca2_wire_a2p a2_outp 0 15f
xa2_c3n in a2_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xa2_c2n in a2_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xa2_cf2n a2_yn a2_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa2_c4n a2_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=9
ca2_wire_fg2n a2_fgn 0 12f
ca2_wire_a2n a2_outn 0 15f
vprobe_a2_p a2_yp a2_outp dc 0 ac 1
vprobe_a2_n a2_yn a2_outn dc 0 ac 1 180
iprobe_a2_p 0 a2_outp dc 0 ac 0
iprobe_a2_n 0 a2_outn dc 0 ac 0 180

* a3: xa3 of lectune_bandpass
xa3 a3_fgp a3_fgn a3_outp a3_outn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=10
xa3_cqp a3_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xa3_c4p in a3_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xa3_cf3p a3_yp a3_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
ca3_wire_fg3p a3_fgp 0 13f
ca3_wire_outp a3_outp 0 16f
xa3_cqn a3_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xa3_c4n in a3_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xa3_cf3n a3_yn a3_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
ca3_wire_fg3n a3_fgn 0 13f
ca3_wire_outn a3_outn 0 16f
xa3_next_c1p a3_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xa3_next_c3p a3_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xa3_next_c1n a3_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xa3_next_c3n a3_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=7
vprobe_a3_p a3_yp a3_outp dc 0 ac 1
vprobe_a3_n a3_yn a3_outn dc 0 ac 1 180
iprobe_a3_p 0 a3_outp dc 0 ac 0
iprobe_a3_n 0 a3_outn dc 0 ac 0 180

* gain: xamp of lectune_gain
xgain gain_fgp gain_fgn gain_outp gain_outn vwn en_n vfn vfp rst rstb vdd 0 lectune_cspfg ntail=36 wn=20 wp=24 linv=0.5 lp=0.5 nf=1 wsw=32
xgain_cinpa in gain_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xgain_cinpb in gain_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xgain_cinpc in gain_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xgain_cfp gain_yp gain_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cgain_wire_fgp gain_fgp 0 21f
cgain_wire_outp gain_outp 0 22f
xgain_cinna in gain_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xgain_cinnb in gain_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xgain_cinnc in gain_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xgain_cfn gain_yn gain_fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cgain_wire_fgn gain_fgn 0 21f
cgain_wire_outn gain_outn 0 22f
xgain_next_c1p gain_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xgain_next_c3p gain_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xgain_next_c1n gain_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xgain_next_c3n gain_outn in sky130_fd_pr__cap_mim_m3_1 w=4 l=7
vprobe_gain_p gain_yp gain_outp dc 0 ac 1
vprobe_gain_n gain_yn gain_outn dc 0 ac 1 180
iprobe_gain_p 0 gain_outp dc 0 ac 0
iprobe_gain_n 0 gain_outn dc 0 ac 0 180

* q: load of the Q loop fixture xq
xq_next_c1p oqp in sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xq_next_c3p oqp in sky130_fd_pr__cap_mim_m3_1 w=4 l=7
xq_next_c1n oqn in sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xq_next_c3n oqn in sky130_fd_pr__cap_mim_m3_1 w=4 l=7
