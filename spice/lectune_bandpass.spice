* lectune_bandpass: CSPFG biquad bandpass stage, both halves

* A1 low-passes the input with a gain of -C1/Cf1. A2 adds the input through C3
* to A1's output through C2, so the low band cancels, and A3 low-passes A2's
* output. Cq from A3's output back onto A1's floating gate closes a loop with
* three inversions and sets Q. Unit capacitor: 4 um x 4 um MIM, about 34 fF.

.subckt lectune_bandpass inp inn outp outn qp qn vt_n vw_n en_n vf_n vf_p rst rstb vdd vss

* A1, tuned low-pass
* Forward devices wide enough to stay near weak inversion up to code 15, which
* keeps the tuning ratio above 4 at ss_hot. One follower unit, f_L about 0.3 MHz.
* Six tail units (6 to 51 uA from code 0 to 15) put the extracted core's top
* centre above 50 MHz at ss_hot.
xa1 fg1p fg1n a1p a1n vt_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=6 wn=16 wp=32 linv=0.5 lp=1 nf=1
xc1pa inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1pb inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1na inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1nb inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1p a1p fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1n a1n fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Q loop, half a unit
* qp and qn are A3's outputs, tied to outp and outn by the level above. They are ports
* so that the stability bench can break the loop there.
* Its loop gain peaks between -1.4 and +2.5 dB over the corners, so it crosses
* 0 dB at tt and the ss corners with a phase margin of 88.9 deg or more and a gain
* margin of 14.6 dB or more (stability bench).
xcqp qp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xcqn qn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=2

* A1 dummy load, three units
* A3 slows relative to A1 towards code 15 and carries more wiring, so the dummy
* keeps w3/w1 near 0.9 at both end codes (0.87 to 0.92 at tt and ss_hot).
xdum1pa a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1pb a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1pc a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1na a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1nb a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1nc a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A2, wideband high-pass sum
* 60 uA on the fixed line for the upper corner. Three follower units put f_L
* near 0.8 MHz, above A1's and under 1.2 MHz at ff_cold.
xa2 fg2p fg2n a2p a2n vw_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=24 wn=8 wp=16 linv=0.5 lp=0.5 nf=3
xc3pa inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3pb inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3pc inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xc3na inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3nb inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3nc inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=2
* C2 is C3 over A1's gain on the extracted core (about 1.4), not over the drawn 2
xc2pa a1p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2pb a1p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=3.2
xc2na a1n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2nb a1n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=3.2
xcf2p a2p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2n a2n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A3, tuned low-pass, A1's cell
* Twelve follower units lift A3's f_L to about 1.8 MHz. Below A2's f_L the input
* leaks past the cancellation, and A3's lower corner cuts that second passband.
* The follower units also add to Cf3, so C4 is three units for a gain of 1.7.
xa3 fg3p fg3n outp outn vt_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=6 wn=16 wp=32 linv=0.5 lp=1 nf=12
xc4pa a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4pb a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4pc a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4na a2n fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4nb a2n fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4nc a2n fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3p outp fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3n outn fg3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire loads, from the drawn core's extraction
* Coupling to neighbouring nets is lumped to ground here. fg3 carries A3's twelve
* follower units and their wells.
cwire_fg1p fg1p vss 22f
cwire_fg1n fg1n vss 22f
cwire_fg2p fg2p vss 21f
cwire_fg2n fg2n vss 21f
cwire_fg3p fg3p vss 40f
cwire_fg3n fg3n vss 40f
cwire_a1p a1p vss 41f
cwire_a1n a1n vss 41f
cwire_a2p a2p vss 37f
cwire_a2n a2n vss 37f
cwire_outp outp vss 67f
cwire_outn outn vss 67f

.ends lectune_bandpass
