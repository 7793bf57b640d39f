* lectune_master: bandpass-stage oscillator on the tuned line, for the calibration counter

* The stage is the filter's bandpass stage with A2's feedback capacitor cut to a quarter,
* so its gain G is about 2.8 times the filter's, and Cq cut to about 0.39 of the filter's,
* the rise that G reaches with A2's finite loop gain, so G q/k and the centre stay. A capacitive divider from each output back to the same side's
* input closes it. Its lower capacitor is a varactor, which the amplitude loop sets so
* that the loop gain at the centre sits just above unity and every cell stays linear.

.subckt lectune_master osc_en osc vt_n vw_n vf_n vf_p vdd vss

* inverted enable for the PMOS tails
xenn en_n osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xenp en_n osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ logic inverter

* reset timing
* dly ramps on a weak source once osc_en is high, and the stage is released as it passes
* mid-rail. A skewed inverter gives the late reset for the start-up kick.
xdlyp dly en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the delay
xdlyn dly en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears dly when off
xdlyc dly vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.37 pF, about 0.3 us
xrstn rst dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xrstp rst dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xrstbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xlaten rst_late dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, high trip point
xlatep rst_late dly vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, high trip point

* bandpass stage
xstage inp inn outp outn vt_n vw_n en_n vf_n vf_p rst rstb vdd vss lectune_master_stage

* A3's load
* BP2's output dummy is 155.7 fF. The top capacitors alone load each output with 100 to
* 190 fF over the varactor's range, so with this dummy A3 carries up to about 60 fF more
* than in the filter, most at the ss corners, where vctl sits low.
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=3.1 $ with the taps, BP2's dummy
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=3.1 $ with the taps, BP2's dummy

* feedback divider, six units on top
* Six units over the varactor's 60 to 660 fF let the loop gain span -7.1 to +1.5 dB at
* ff_hot, code 15 and -0.6 to +6.4 dB at ss_cold, code 0, so unity lies in reach everywhere.
xtoppa outp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtoppb outp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtoppc outp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtoppd outp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtoppe outp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtoppf outp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtopna outn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtopnb outn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtopnc outn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtopnd outn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtopne outn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtopnf outn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* The varactor's well is the control node. vctl at the supply leaves it near its least
* capacitance, the largest ratio.
xvarp inp vctl vss sky130_fd_pr__cap_var_lvt w=10 l=2 vm=4 $ about 60 to 660 fF
xvarn inn vctl vss sky130_fd_pr__cap_var_lvt w=10 l=2 vm=4 $ about 60 to 660 fF

* input level and common-mode load
* Each input carries an NMOS diode and an NMOS whose gate is the other input. For the
* differential signal their transconductances cancel and leave the inputs capacitive, so
* the divider adds no phase. For the common mode they add, which holds the common-mode
* loop gain under unity (the stage's common mode has almost the differential mode's gain
* at 0.4 of its frequency); at 10 uA a device that gain stays 4.3 dB or more under unity
* at ss_cold, code 15, the worst case. NMOS set the inputs' level, so it rises where the
* varactor needs it high (ss) and falls where it needs it low (ff).
xcldp inp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, matches the cross device
xclxp inp inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross device, cancels the diode
xcldn inn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, matches the cross device
xclxn inn inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross device, cancels the diode
xclsa pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclsb pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclsc pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclsd pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclse pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclsf pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclsg pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclsh pl vw_n cls vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xclss cls osc_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch
xcld pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xclsp inp pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, little gds
xclsn inn pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, little gds
xcloff pl osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the mirror off

* start-up kick
* The late reset falls about 20 ns after the stage is released and couples a few mV onto
* the p input alone. Without it the simulated master sits on its balanced point.
xkick rst_late inp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF

* amplitude loop bias, 2.5 uA from vw_n while enabled
xabn pm vw_n abs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xabs abs osc_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
xapd1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd2 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd3 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd4 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd5 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd6 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd7 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapd8 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xapoff pm osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the mirror off

* detector bias
* vb is the level that the detector gates are reset to, one mirror unit into four detector
* units, so each carries about 80 nA there, in weak inversion.
xavb vb pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xavda vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector unit
xavdb vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector unit
xavdc vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector unit
xavdd vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector unit
xavboff vb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks vb low

* detector, AC-coupled from the outputs and held at vb
* The reset sets the detector gates once at the release; the restore devices then pull
* them back to vb in about 0.2 us, which the swing (13 MHz or more) does not see. Without
* them the gates kept the outputs' values of the release instant, up to 150 mV apart, and
* the loop starved. The reference gate sits on vb itself: coupled to the outputs' common
* mode as the detector gates are, it rectified the common-mode swing at twice the
* frequency and raised the charge current with it, so the swing ran away at ff_cold,
* code 15.
xdcp outp dp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, about two thirds of the swing
xdcn outn dn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, about two thirds of the swing
xdrp dp rst vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least injection
xdrn dn rst vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least injection
xrsp dp vg vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restore, about 10 Mohm
xrsn dn vg vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restore, about 10 Mohm
xrsd vg vg vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restore gate, I_f above vb
xrsi vg vf_p rsi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback bank unit, I_f
xrss rsi en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable switch
xdetp vctl dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate beside the coupling
xdetn vctl dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate beside the coupling
xdetr pr vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector unit, no swing

* charge source, four times the reference unit
* The pair discharges vctl. It carries twice the reference unit at zero swing, so the loop
* settles where rectification doubles that, near 50 mV at the detector gates, and a
* stopped master recovers at two units' charge.
xprd pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xpru1 vctl pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xpru2 vctl pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xpru3 vctl pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xpru4 vctl pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xproff pr osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the source off

* control node
* The envelope integrates the loop gain's excess and vctl integrates the detector's
* error, so without a zero the loop rings near 1 MHz and at ss_cold, code 15 it ran into
* a limit cycle. The resistor in series with the main capacitor puts a zero near
* 0.3 MHz, and the small capacitor on vctl takes the detector's ripple. Both capacitors
* are held at the supply until the release, so the master starts at its largest loop gain.
xctlc vctl vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF, ripple
xctli ctz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, integrator
xctlna vctl osc_en ctna vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series, about 1 Mohm
xctlnb ctna osc_en ctnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series, about 1 Mohm
xctlnc ctnb osc_en ctnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series, about 1 Mohm
xctlnd ctnc osc_en ctnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series, about 1 Mohm
xctlne ctnd osc_en ctz vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series, about 1 Mohm
xctlpa vctl en_n ctp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts near the supply
xctlpb ctp en_n ctz vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts near the supply
xctlr vctl rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ start level
xctlz ctz rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ start level

* comparator, outp against outn
xcmpa ca outp ct vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little load on A3
xcmpb cb outn ct vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little load on A3
xcmpla ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcmplb cb ca vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcmpt1 ct vw_n cts vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xcmpt2 ct vw_n cts vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xcmpt3 ct vw_n cts vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xcmpt4 ct vw_n cts vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
xcmps cts osc_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
xcmpoff cb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ osc low when off
xsq1n sq cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xsq1p sq cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xsq2n osc sq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the counter
xsq2p osc sq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the counter

* estimated wire loads
cwire_inp inp vss 11f
cwire_inn inn vss 11f
cwire_dp dp vss 2f
cwire_dn dn vss 2f
cwire_vctl vctl vss 5f
cwire_osc osc vss 5f

.ends lectune_master


* The filter's bandpass stage with G raised. Each change keeps the tuned cells as they
* are in the filter: A1's floating gate and A3's output carry, as dummies, the part of
* Cq that was taken out.

.subckt lectune_master_stage inp inn outp outn vt_n vw_n en_n vf_n vf_p rst rstb vdd vss

* A1, tuned low-pass, as in the filter
xa1 fg1p fg1n a1p a1n vt_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=6 wn=16 wp=32 linv=0.5 lp=1 nf=1
xc1pa inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1pb inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1na inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1nb inn fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1p a1p fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1n a1n fg1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Q loop, the filter's over G's rise
* 3.5 um2 against the filter's 8.9 um2. The ratio was set on the stage's centre at tt,
* code 8, because A2's finite loop gain keeps G's rise under the capacitor ratio.
xcqp outp fg1p sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcqn outn fg1n sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcqdp fg1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=1.16 $ rest of the filter's Cq
xcqdn fg1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=1.16 $ rest of the filter's Cq
xcqop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=1.16 $ rest of the filter's Cq
xcqon outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=1.16 $ rest of the filter's Cq

* A1 dummy load, as in the filter
xdum1pa a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1pb a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1pc a1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1na a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1nb a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdum1nc a1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A2, wideband high-pass sum
* Cf2 is a quarter unit, which cuts A2's feedback factor to about a third, so four times
* the filter's tail and PMOS switch keep its upper corner.
xa2 fg2p fg2n a2p a2n vw_n en_n vf_n vf_p rst rstb vdd vss lectune_cspfg
+ ntail=96 wn=8 wp=16 linv=0.5 lp=0.5 nf=3 wsw=32
xc3pa inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3pb inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3pc inp fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xc3na inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3nb inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3nc inn fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xc2pa a1p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2pb a1p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=3.2
xc2na a1n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2nb a1n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=3.2
xcf2p a2p fg2p sky130_fd_pr__cap_mim_m3_1 w=4 l=1
xcf2n a2n fg2n sky130_fd_pr__cap_mim_m3_1 w=4 l=1

* A3, tuned low-pass, as in the filter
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

* wire loads, as in the filter's stage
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

.ends lectune_master_stage
