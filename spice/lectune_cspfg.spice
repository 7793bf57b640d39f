* lectune_cspfg: differential current-starved pseudo-floating-gate cell

* Both halves share the NMOS tail on vn and the PMOS tail switch on en_n, so the
* virtual rails vsn and vsp are AC grounds for the differential signal.

.subckt lectune_cspfg fgp fgn outp outn vn en_n vf_n vf_p rst rstb vdd vss
+ ntail=6 wn=16 wp=32 linv=0.5 lp=1 nf=1 wsw=8

* tails
xtail vsn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={ntail} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias line unit
xswitch vsp en_n vdd vdd sky130_fd_pr__pfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ triode, under 20 mV

* forward inverters
xfwdnp outp fgp vsn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={linv} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ tail headroom at ss_cold
xfwdpp outp fgp vsp vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ L for gain, W for ss_cold
xfwdnn outn fgn vsn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={linv} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ tail headroom at ss_cold
xfwdpn outn fgn vsp vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ L for gain, W for ss_cold

* feedback, one starved follower per half
xfbp fgp outp vf_n vf_p rst rstb vdd vss lectune_cspfg_follower units={nf}
xfbn fgn outn vf_n vf_p rst rstb vdd vss lectune_cspfg_follower units={nf}

* wire loads, from the drawn core's extraction
cwire_vsn vsn vss 16f
cwire_vsp vsp vdd 18f

.ends lectune_cspfg


* The shifter holds sh one Vsg below the output at I_f, so the matched follower
* balances with the floating gate at the output's level. The follower's drain sink
* takes 2 I_f, so at balance it rests in triode, and it caps the slewing current.

.subckt lectune_cspfg_follower fg out vf_n vf_p rst rstb vdd vss units=1

* shifter and its sink
* The sink is the bank unit doubled in W and L. A plain bank unit at the shifter's
* Vds (up to 1.7 V) carried 7.3 nA against the source's 5.0 nA at tt through DIBL,
* which put the floating gate 13 mV further below the output.
* Shifter and follower are small because sh has only I_f to come down from the
* output's power-up overshoot before the reset opens. At W = 2 um, L = 4 um sh was
* still 0.2 V high at the release at ss_cold.
xshift sh sh out out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated at ff_hot
xshsink sh vf_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 m={units} ad=0.24 as=0.24 pd=2.26 ps=2.26 $ bank ratio, little DIBL

* follower, its I_f source and its drain sink
xsource fg vf_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias bank unit
xfollow dr sh fg fg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the shifter
xdrsink dr vf_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m={2*units} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slewing cap 2 I_f

* reset gate
xrstn fg rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least injection
xrstp fg rstb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least injection

* wire loads, from the drawn core's extraction; each unit's well adds to sh
cwire_sh sh vss {(7+5.4*units)*1f}
cwire_dr dr vss {(6.5+1.8*units)*1f}

.ends lectune_cspfg_follower
