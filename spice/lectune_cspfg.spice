* lectune_cspfg: differential current-starved pseudo-floating-gate cell

* Each half is a starved inverter from its floating gate (fgp, fgn) to its
* output (outp, outn). The two halves share their starving devices, so the
* virtual rails vsn and vsp are AC grounds for the differential signal. A
* starved inverter with a tail of its own has almost no transconductance in
* band, because the saturated starving device degenerates it.
* The NMOS tail (vt_n) sets the current. The PMOS tail is a short device
* that can carry several times as much, so it sits in triode, the output common
* mode settles near vdd less one PMOS Vsg, and its gate adds little load to the
* shared P line.

.subckt lectune_cspfg fgp fgn outp outn vt_n vt_p vf_n vf_p rst rstb vdd vss
+ ntail=4 ptail=6 wn=8 wp=16 linv=0.5 nfb=1 lfb=2

* starving devices, unit fingers match the bias block's diodes
xtailn vsn vt_n vss vss sky130_fd_pr__nfet_01v8 w={2*ntail} l=1 nf={ntail}
+ ad={0.29*2*ntail} as={0.29*2*ntail} pd={2*(2*ntail+0.58)} ps={2*(2*ntail+0.58)}
xtailp vsp vt_p vdd vdd sky130_fd_pr__pfet_01v8 w={4*ptail} l=0.15 nf={ptail}
+ ad={0.29*4*ptail} as={0.29*4*ptail} pd={2*(4*ptail+0.58)} ps={2*(4*ptail+0.58)}

* forward inverters, lvt and wide for weak inversion at code 0
xinvnp outp fgp vsn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={linv}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xinvpp outp fgp vsp vdd sky130_fd_pr__pfet_01v8 w={wp} l={linv}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xinvnn outn fgn vsn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={linv}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xinvpn outn fgn vsp vdd sky130_fd_pr__pfet_01v8 w={wp} l={linv}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* feedback pairs
xfbp fgp outp vf_n vf_p rst rstb vdd vss lectune_cspfg_feedback nfb={nfb} lfb={lfb}
xfbn fgn outn vf_n vf_p rst rstb vdd vss lectune_cspfg_feedback nfb={nfb} lfb={lfb}

* virtual rails, estimated wire load
cwire_vsn vsn vss 2f
cwire_vsp vsp vdd 2f

.ends lectune_cspfg


* One half's level-shifted class-AB feedback pair and its reset gate. The
* shifters carry I_f from vf_n and vf_p, so the followers balance with the
* floating gate at the output's level and each conducts I_f there. The
* follower drains are starved at 2 I_f, which caps the slewing current.

.subckt lectune_cspfg_feedback fg out vf_n vf_p rst rstb vdd vss nfb=1 lfb=2

* level shifters, lvt for headroom at 1.62 V
xshiftn gn gn out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m={nfb}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshiftp gp gp out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m={nfb}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* I_f sources are narrow and short, so the shared vf lines carry little gate
* capacitance and settle with the bias block. Each is nfb copies (m) of the
* bias bank's W = 0.42 um, L = 2 um unit: a single device nfb times as wide
* carries 30% less than nfb units at this width, and the NMOS and PMOS sides
* differ, which moved the pair's balance by tens of mV in the wider cells.
xsrcn gn vf_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={lfb} m={nfb}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkp gp vf_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lfb} m={nfb}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* followers onto the floating gate, matched to the shifters; every device of
* the pair is nfb copies of one unit, so all cells balance alike
xfoln dn gn fg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m={nfb}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xfolp dp gp fg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m={nfb}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower starving, 2 nfb units: twice the shifter current caps the slewing current
xcapn dn vf_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={lfb} m={2*nfb}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcapp dp vf_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lfb} m={2*nfb}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset gate, minimum size to keep charge injection near 0.3 fC
xresetn fg rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetp fg rstb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lectune_cspfg_feedback
