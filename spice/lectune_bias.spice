* lectune bias block: reference mirror, tuning DAC, bias lines, start-up clock

.subckt lectune_bias iref code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 bias_en clk_en vtn vwn vfn vfp vbn clk bias_ok vdd vss

* enable
Xenb_p enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xenb_n enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xen_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xen_n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* reference input
Xin_sw iref en vpref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, under 50 mV drop
Xin_gnd iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the pin, no load
Xref_off vpref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up only
Cref_wire vpref vdd 5f $ estimated wire load
* Decap to vdd holds vpref on the supply during a ramp, so no copy conducts before
* iref exists and bias_ok cannot glitch.
Xref_dec vdd vpref sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF

* reference diode, 20 mirror units for 10 uA
* The mirror unit (pfet W=1 L=1, 0.5 uA at vpref) is one DAC step. Units are repeated
* instances because the kit's model puts a multi-finger device of the same total width
* 30% away from the same number of single units.
Xref1 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref2 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref3 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref4 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref5 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref6 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref7 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref8 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref9 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref10 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref11 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref12 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref13 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref14 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref15 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref16 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref17 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref18 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref19 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xref20 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit

* start boost detector
* While the vtn unit carries less than about 0.25 uA, every DAC leg is switched into vtn,
* so the line slews at 8.5 uA whatever the code. It ends below the code-0 level (1 uA).
Xy_p y vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA threshold
Xy_n y vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vtn unit, compared
Xy_off y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks y, no load

* leg gates, active low: gb = not (code or boost)
Xgb0_pa gb0m code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb0_pb gb0 y gb0m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb0_na gb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb0_nb gb0 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb1_pa gb1m code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb1_pb gb1 y gb1m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb1_na gb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb1_nb gb1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb2_pa gb2m code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb2_pb gb2 y gb2m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb2_na gb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb2_nb gb2 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb3_pa gb3m code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb3_pb gb3 y gb3m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nor, stacked
Xgb3_na gb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xgb3_nb gb3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor

* trim reference: four mirror units (2 uA) into twelve sink units
* Four units, because this copy of vpref carries straight into the default's I_u: with
* two its mismatch alone spread I_u by about 6% (one sigma) over the seeds. A fifth unit
* would take the branch over 10 uA.
* The sink units' drain vtx is held at vpref by the amplifier below rather than at their
* gate, so the mirror units and the sinks into vptd see the drain voltages of the diodes
* they copy. As plain diodes they put the default 4.8% low to 10.3% high over the corners.
Xtr1 vtx vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xtr2 vtx vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xtr3 vtx vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xtr4 vtx vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xtrd1 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd2 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd3 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd4 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd5 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd6 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd7 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd8 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd9 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd10 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd11 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
Xtrd12 vtx vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, input
* Sink units stay W=1 L=1. W=0.42 L=4 units (about half the mismatch, gm/ID 15) put 1.7
* times the gate on vtrn, and vtn then settled 390 ns after bias_en at ss_cold because vtx
* came down from vdd late.

* vtx amplifier, vtrn follows vtx - vpref
* Low-threshold input pair on its own well, because vpref sits only about 1 V under vdd.
Xta_t vtt vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 0.5 uA tail
Xta_p vta vtx vtt vtt sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 15 at 0.25 uA
Xtb_p vtrn vpref vtt vtt sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 15 at 0.25 uA
Xta_n vta vta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 17 at 0.25 uA, long for offset
Xtb_n vtrn vta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 17 at 0.25 uA, long for offset
* Miller capacitor across the input units. vtrn carries the gates of 53 units and vtx is a
* high-impedance node as well. More than about 50 fF slows the loop's recovery from the
* start boost's overshoot.
Xtr_cc vtrn vtx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF
* start boost
* vtx is parked at vdd in power-down, so at enable the amplifier drives vtrn up at once and
* this follower adds up to about 12 uA from the reference until vtx comes down. On the
* amplifier's tail alone vtrn took 170 ns to rise. The twelve input units add gate to vtrn,
* so the boost is twice its first size. Once settled vtx is at most 0.55 V over vtrn and
* the follower is off.
Xtx_off vtx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parks vtx at vdd
Xtbs_src tbs vpref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 12 uA boost
Xtr_boost tbs vtx vtrn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, off when settled
Xtrn_off vtrn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Ctrn_wire vtrn vss 5f $ estimated wire load

* trim bits, inverted for the dump switches and the diode units
Xt0b_p t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xt0b_n t0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xt1b_p t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xt1b_n t1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xt2b_p t2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xt2b_n t2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xt3b_p t3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xt3b_n t3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xt4b_p t4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xt4b_n t4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* trim numerator, 30 + trim[2:0] + trim3 + 3 (trim3 and trim4) sink units into vptd
Xtsf1 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf2 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf3 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf4 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf5 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf6 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf7 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf8 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf9 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf10 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf11 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf12 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf13 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf14 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf15 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf16 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf17 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf18 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf19 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf20 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf21 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf22 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf23 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf24 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf25 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf26 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf27 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf28 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf29 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xtsf30 vptd vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, fixed
Xts0a st0 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim0
Xts1a st1 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim1
Xts1b st1 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim1
Xts2a st2 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim2
Xts2b st2 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim2
Xts2c st2 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim2
Xts2d st2 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim2
Xts3a st3 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim3
Xts34a st34 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim3 and trim4
Xts34b st34 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim3 and trim4
Xts34c st34 vtrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, trim3 and trim4

* numerator switches
* Each switched sink group is steered to vptd or dumped to vdd, never turned off. A sink
* cut off at its drain falls into triode, and the change in its gate charge kicked vtrn
* by tens of millivolts at every large trim step. The 41 sinks then draw the same current
* at every trim. NMOS, because vptd sits 0.46 to 1.05 V over vss.
Xtsw0 vptd trim0 st0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.17 uA
Xtdu0 vdd t0b st0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.17 uA, dump
Xtsw1 vptd trim1 st1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.33 uA
Xtdu1 vdd t1b st1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.33 uA, dump
Xtsw2 vptd trim2 st2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.67 uA
Xtdu2 vdd t2b st2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.67 uA, dump
Xtsw3 vptd trim3 st3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.17 uA
Xtdu3 vdd t3b st3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.17 uA, dump
Xtsw34a vptd trim4 sm34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA, stacked
Xtsw34b sm34 trim3 st34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA, stacked
Xtdu34a vdd t3b st34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA, dump
Xtdu34b vdd t4b st34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA, dump

* trim denominator: the DAC's diode, 9 + (not trim3) + 4 (not trim4) + 2 (neither) units
* Diode and DAC units stay the reference's unit. W=2.5 L=1.25 units (same Vsg within 4 mV)
* kept every step positive over the seeds but moved the default I_u by up to 0.33% at the
* ff corners through their lower output conductance at vtn.
* Sixteen units at the lowest quarter of the trim codes down to nine at the top quarter, so
* the relative step stays between 2.1 and 3.3% where the numerator alone gives 1.9 to 4.8%.
Xtp1 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp2 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp3 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp4 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp5 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp6 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp7 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp8 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp9 vptd vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode
Xtp3a dt3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim3 low
Xtp4a dt4 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim4 low
Xtp4b dt4 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim4 low
Xtp4c dt4 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim4 low
Xtp4d dt4 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim4 low
Xtp34a dt34 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim3 and trim4 low
Xtp34b dt34 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode with trim3 and trim4 low
* NMOS switches here too: a PMOS one at vptd has under its threshold of gate drive.
Xtpsw3 dt3 t3b vptd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA
Xtpsw4 dt4 t4b vptd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 uA
Xtpsw34a dt34 t3b dm34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA, stacked
Xtpsw34b dm34 t4b vptd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA, stacked
Xtp_off vptd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up only
Xtp_dec vdd vptd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF, holds vptd up in a ramp
Ctp_wire vptd vdd 5f $ estimated wire load

* tuning DAC, I_u (2 + code) into vtn
Xdf1 vtn vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, fixed
Xdf2 vtn vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, fixed
Xd0a d0 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 0
Xd1a d1 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 1
Xd1b d1 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 1
Xd2a d2 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 2
Xd2b d2 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 2
Xd2c d2 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 2
Xd2d d2 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 2
Xd3a d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3b d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3c d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3d d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3e d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3f d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3g d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3
Xd3h d3 vptd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, bit 3

* leg switches
* PMOS on their own wells, because vtn reaches 0.81 V at ss_cold and an NMOS switch there
* has almost no overdrive. Low-threshold PMOS leaks microamps when off at ff_hot.
Xs0 vtn gb0 d0 d0 sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA leg
Xs1 vtn gb1 d1 d1 sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA leg
Xs2 vtn gb2 d2 d2 sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA leg
Xs3 vtn gb3 d3 d3 sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA leg

* vtn line
Xtn vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
Xtn_off vtn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Xtn_dec vtn vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
Ctn_wire vtn vss 5f $ estimated wire load

* vwn line, 2.5 uA
Xw1 vwn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xw2 vwn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xw3 vwn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xw4 vwn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xw5 vwn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xwn vwn vwn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
Xwn_off vwn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Xwn_dec vwn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
Cwn_wire vwn vss 5f $ estimated wire load

* vwn start boost
* The wideband tails of A2 and the gain stage put about 0.7 pF of gate on vwn, which
* 2.5 uA took 0.35 us to charge. While the vwn unit carries less than about 2 uA,
* twelve more mirror units' worth (about 6 uA) flows into the line.
Xyw_p yw vpref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 uA threshold
Xyw_n yw vwn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vwn unit, compared
Xyw_off yw enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks yw, no load
Xywb_p ywb yw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xywb_n ywb yw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xwb_src wb vpref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 6 uA boost
Xwb_sw vwn ywb wb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch

* vbn line, 2.5 uA, the buffer's sink unit
Xb1 vbn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xb2 vbn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xb3 vbn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xb4 vbn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xb5 vbn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit
Xbn_off vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Xbn_dec vbn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
Cbn_wire vbn vss 5f $ estimated wire load

* 20 nA for vfn: unit ladder
* A ladder of units divides like one composite device, so the output is 1/25 of a unit
* (2 to 6% high in the models) while every inner node carries 0.1 uA or more. A 25-unit
* series stack gives the same ratio but takes over 1 us to charge its inner nodes.
Xla la vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, ladder top
Xla_d1 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d2 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d3 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d4 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d5 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d6 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d7 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d8 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xla_d9 vnd vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 to vnd
Xlb1 lb vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 5 onward
Xlb2 lb vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 5 onward
Xlb3 lb vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 5 onward
Xlb4 lb vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 5 onward
Xlb5 lb vpref la vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 5 onward
Xlb_d1 vnd vpref lb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 4 to vnd
Xlb_d2 vnd vpref lb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 4 to vnd
Xlb_d3 vnd vpref lb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 4 to vnd
Xlb_d4 vnd vpref lb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 4 to vnd
Xlo dfn vpref lb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 1 out

* 20 nA for vfp: the ladder's other 0.44 uA divided by 22 on the NMOS side
Xnd1 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, diode
Xnd2 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, diode
Xna na vnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, ladder top
Xna_d vfp vnd na vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, to vfp
Xnb nb vnd na vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, onward
Xnb_d1 vfp vnd nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, to vfp
Xnb_d2 vfp vnd nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, to vfp
Xno dfp vnd nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider unit, 1 out

* vfn reference bank
* Four units share the ladder's 20 nA, so each cell unit copies I_f of about 5 nA. With one
* follower unit a tuned cell's f_L is 0.22 to 0.36 MHz over the corners and seeds (make
* cell-bench).
* The bank's gate is driven by a follower, so the line settles at the follower's speed
* rather than at 5 nA per device. Its drain node dfn integrates the current error.
Xfn1 dfn vfn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xfn2 dfn vfn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xfn3 dfn vfn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xfn4 dfn vfn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xdfn_off dfn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
* The bank's gate-to-drain charge feeds dfn positive feedback, about 22 fF worth with ten
* units and so about 9 fF with four. dfn carries 40 fF, because with less than the
* feedback's worth the loop turns into a relaxation oscillator. Half of it goes to vwn, which
* lifts dfn to about 40% of vwn as the lines come up. Without that kick dfn has to climb
* 0.3 V on 20 nA at the fast corners and vfn settles in 0.7 to 0.8 us.
Xdfn_cc dfn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, loop stability
Xdfn_kick dfn vwn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, start kick

* vfn follower
* Wide low-threshold device on its own well. At ss_cold its Vsg is 0.46 V and leaves the
* bank only 0.05 V of drain voltage, which reads as +19% on the vfn current there.
Xfn_f vss dfn vfn vfn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ least Vsg at 6 uA
* Twelve units (6 uA). vfn carries the gates of every cell's shifter and drain sinks,
* about 2.7 pF, and with four units it was still 0.1 V off at the first release at
* ss_cold, which moved every follower's balance after its reset opened.
Xfn_b vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b2 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b3 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b4 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b5 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b6 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b7 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b8 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b9 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b10 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b11 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_b12 vfn vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, follower bias
Xfn_off vfn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Xfn_dec vfn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, kept small for the follower
Cfn_wire vfn vss 5f $ estimated wire load

* vfp reference bank, four units as for vfn
Xfp1 dfp vfp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xfp2 dfp vfp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xfp3 dfp vfp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xfp4 dfp vfp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ line unit, the cells' I_f geometry
Xdfp_off dfp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up only
Xdfp_cc vdd dfp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, loop stability

* vfp follower
Xfp_f vdd dfp vfp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ keeps 0.2 V on the bank
Xfp_b vfp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.88 ps=3.88 $ about 1 uA bias
Xfp_off vfp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up only
Xfp_dec vdd vfp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, kept small for the follower
Cfp_wire vfp vdd 5f $ estimated wire load

* reference detector
* Two mirror units against a sink from vwn of about a sixth of their current. Without iref
* the copy and the sink are both off, and the keeper and the capacitor hold kok low, also
* through a supply ramp.
Xok_c1 kok vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xok_c2 kok vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xok_sink kok vwn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 0.16 uA
Xok_keep kok vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage keeper
Xok_off kok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Xok_c kok vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF against ramp coupling
Xkb_p kokb kok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xkb_n kokb kok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* line detector
* A vbn unit against about 1.25 uA from the reference: qw falls once vbn carries half its
* current. vbn has no start boost and carries the buffer's sinks, so it is the last mirrored
* line to settle, and vwn is up well before it. The stage trip points hang on these lines,
* so no reset may open before they settle. At an 80% threshold, mismatch delayed the
* detector by up to 0.2 us.
Xwk_p qw vpref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ about 1.25 uA threshold
Xwk_n qw vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn unit, compared
Xwk_off qw en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parks qw high
Xwk_c vdd qw sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, holds qw up in a ramp
Xwk_p1 wok qw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xwk_n1 wok qw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xwkb_p wokb wok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xwkb_n wokb wok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* bias_ok = kok and wok and en
Xok_pa okm kokb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, low wins at low vdd
Xok_pb okm2 enb okm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, low wins at low vdd
Xok_pc bias_ok wokb okm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, low wins at low vdd
Xok_nc bias_ok wokb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong pull-down
Xok_na bias_ok kokb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong pull-down
Xok_nb bias_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong pull-down

* clock enable, run = clk_en and bias_ok
* The ring starts only once the lines are up, from its held state with full starving
* current. Started with en, it drifted towards its mid-rail balance while the current came
* up, and in two of six mismatch samples at tt it stayed there and never clocked.
Xrunb_pa runb clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nand
Xrunb_pb runb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nand
Xrunb_na runb clk_en runm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nand, stacked
Xrunb_nb runm bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic nand, stacked
Xrun_p run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xrun_n run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* ring starving bias, on only while run
Xrg_u1 urg vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xrg_u2 urg vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xrg_u3 urg vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xrg_u4 urg vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xrg_u5 urg vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xrg_u6 urg vpref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xrg_sw urg run vrn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 uA switch
Xrn vrn vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring diode, 3 uA
Xrn_off vrn runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down only
Xrp_copy vrp vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring diode copy
Xrp vrp vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring diode, 3 uA
Xrp_off vrp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pull-up only

* ring stage 1, nand with run
Xr1_ps r1p vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starve, 3 uA
Xr1_pi x1 x5 r1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr1_pr x1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds x1 high when stopped
Xr1_ni x1 x5 r1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr1_nr r1m run r1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stops the ring
Xr1_ns r1n vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starve, 3 uA
Xr1_c x1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the period

* ring stage 2
Xr2_ps r2p vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starve, 3 uA
Xr2_pi x2 x1 r2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr2_ni x2 x1 r2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr2_ns r2n vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starve, 3 uA
Xr2_c x2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the period
Xr2_rst x2 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds x2 low when stopped

* ring stage 3
Xr3_ps r3p vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starve, 3 uA
Xr3_pi x3 x2 r3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr3_ni x3 x2 r3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr3_ns r3n vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starve, 3 uA
Xr3_c x3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the period
Xr3_rst x3 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds x3 high when stopped

* ring stage 4
Xr4_ps r4p vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starve, 3 uA
Xr4_pi x4 x3 r4p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr4_ni x4 x3 r4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr4_ns r4n vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starve, 3 uA
Xr4_c x4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the period
Xr4_rst x4 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds x4 low when stopped

* ring stage 5
Xr5_ps r5p vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starve, 3 uA
Xr5_pi x5 x4 r5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr5_ni x5 x4 r5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least load
Xr5_ns r5n vrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starve, 3 uA
Xr5_c x5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the period
Xr5_rst x5 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds x5 high when stopped

* clock output, clk = not x5 and run
* The ring holds x5 high while stopped, so clk starts low and its first rising edge comes
* five stages after run. With clk = x5 and run, that edge came with bias_ok, which also
* releases the flip-flops' reset.
Xx5b_p x5b x5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xx5b_n x5b x5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xx5c_p x5c x5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
Xx5c_n x5c x5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
Xck_pa ckm x5c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ logic nor, drives the wire
Xck_pb clk runb ckm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ logic nor, drives the wire
Xck_na clk x5c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Xck_nb clk runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic nor
Cclk_wire clk vss 5f $ estimated wire load

.ends lectune_bias
