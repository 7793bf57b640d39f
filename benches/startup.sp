* lectune startup: every stage output against its final level after enable, at codes 0 and 15
.param code=0
.include $ROOT/spice/lectune_bandpass.spice
.include $ROOT/spice/lectune_gain.spice
.include $ROOT/spice/lectune_core.spice
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
set stagenodes = ( xtop.xcore.xbp1.fg1p xtop.xcore.xbp1.fg1n xtop.xcore.xbp1.a1p xtop.xcore.xbp1.a1n xtop.xcore.xbp1.fg2p xtop.xcore.xbp1.fg2n xtop.xcore.xbp1.a2p xtop.xcore.xbp1.a2n xtop.xcore.xbp1.fg3p xtop.xcore.xbp1.fg3n xtop.xcore.bp1p xtop.xcore.bp1n xtop.xcore.xbp2.fg1p xtop.xcore.xbp2.fg1n xtop.xcore.xbp2.a1p xtop.xcore.xbp2.a1n xtop.xcore.xbp2.fg2p xtop.xcore.xbp2.fg2n xtop.xcore.xbp2.a2p xtop.xcore.xbp2.a2n xtop.xcore.xbp2.fg3p xtop.xcore.xbp2.fg3n xtop.xcore.bp2p xtop.xcore.bp2n xtop.xcore.xgain.fgp xtop.xcore.xgain.fgn xtop.corep xtop.coren outp outn )
set wr_singlescale
set wr_vecnames

* Both end codes run from power-up, since the tuned line settles at a speed that
* depends on the code while the release clock ignores it. settle.py reports the worse.
if $?seeded
  * final levels from the seeded .op
  op
  wrdata final_code{$start_code}.dat $stagenodes
else
  foreach start_code 0 15
    alterparam code = $start_code
    reset
    * transient from power-up; a 0.2 ns step keeps the flip-flops' edges resolved
    save ready $stagenodes
    tran 0.2n 6u
    wrdata settle_code{$start_code}.dat ready $stagenodes
    wrnodev snap.ic
    shell python3 $ROOT/scripts/seed_op.py --param code=$start_code snap.ic run.sp seeded.sp
    set seeded
    source seeded.sp
    unset seeded
  end
end
.endc
.end
