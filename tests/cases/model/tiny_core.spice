* tiny flat core: gain stage and one bandpass stage, both halves
.subckt lectune_core inp inn outp outn vt_n vw_n vdd vss
X0 tg vw_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6
X1 gop gfgp tg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X2 gop gfgp tg_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X3 gfgp gain_shp gain_drp gfgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X4 gop gain_shp gain_shp gop sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X5 gon gfgn tg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X6 gon gfgn tg_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X7 gfgn gain_shn gain_drn gfgn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X8 gon gain_shn gain_shn gon sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X9 t1 vt_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6
X10 a1p a1fgp t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X11 a1p a1fgp t1_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X12 a1fgp a1_shp a1_drp a1fgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X13 a1p a1_shp a1_shp a1p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X14 a1n a1fgn t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X15 a1n a1fgn t1_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X16 a1fgn a1_shn a1_drn a1fgn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X17 a1n a1_shn a1_shn a1n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X18 t2 vw_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6
X19 a2p a2fgp t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X20 a2p a2fgp t2_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X21 a2fgp a2_shp a2_drp a2fgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X22 a2p a2_shp a2_shp a2p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X23 a2n a2fgn t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X24 a2n a2fgn t2_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X25 a2fgn a2_shn a2_drn a2fgn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X26 a2n a2_shn a2_shn a2n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X27 t3 vt_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6
X28 outp a3fgp t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X29 outp a3fgp t3_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X30 a3fgp a3_shp a3_drp a3fgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X31 outp a3_shp a3_shp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X32 outn a3fgn t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
X33 outn a3fgn t3_vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
X34 a3fgn a3_shn a3_drn a3fgn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X35 outn a3_shn a3_shn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
X36 inp gfgp sky130_fd_pr__cap_mim_m3_1 w=4 l=32
X37 inn gfgn sky130_fd_pr__cap_mim_m3_1 w=4 l=32
X38 gop gfgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X39 gon gfgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X40 gop a1fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=8
X41 gon a1fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=8
X42 a1p a1fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X43 a1n a1fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X44 outp a1fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=2
X45 outn a1fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=2
X46 gop a2fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=10
X47 gon a2fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=10
X48 a1p a2fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=7.2
X49 a1n a2fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=7.2
X50 a2p a2fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X51 a2n a2fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X52 a2p a3fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=12
X53 a2n a3fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=12
X54 outp a3fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X55 outn a3fgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 gop vss 10f
Cw1 gon vss 10f
Cw2 gop gon 1f
Cw3 a1p a2n 0.5f
.ends lectune_core
