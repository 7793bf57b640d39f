* lectune_top: the whole filter

* bias_en comes straight from en, and the sequencer stays in reset until the
* bias block reports current, so a power-up state of the flip-flops can never
* release a stage before its bias exists.

.subckt lectune_top inp inn outp outn iref code0 code1 code2 code3 en ready vdd vss

xbias iref code0 code1 code2 code3 en clk_en vt_n vt_p vw_n vw_p vf_n vf_p vb_n clk bias_ok vdd vss
+ lectune_bias
xseq clk en bias_ok clk_en rst1 rst2 rst3 ready vdd vss lectune_sequencer
xcore inp inn corep coren vt_n vt_p vw_n vw_p vf_n vf_p rst1 rst2 rst3 vdd vss lectune_core
xbuf corep coren outp outn vw_p vdd vss lectune_buffer

* estimated wire loads on the shared bias lines
cwire_vtn vt_n vss 20f
cwire_vtp vt_p vdd 20f
cwire_vwn vw_n vss 20f
cwire_vwp vw_p vdd 20f
cwire_vfn vf_n vss 20f
cwire_vfp vf_p vdd 20f

.ends lectune_top
