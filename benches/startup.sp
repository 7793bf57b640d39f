* lectune startup: every stage output against its final level after enable, at codes 0 and 15
.param code=0
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Both end codes run from power-up, since the tuned line settles at a speed that
* depends on the code while the release clock ignores it. settle.py reports the worse.
if $?seeded
  * final levels from the seeded .op
  op
  wrdata final_code{$start_code}.dat $stagenodes
else
  if $?stagenodes
    foreach start_code 0 15
      alterparam code = $start_code
      reset
      * transient from power-up
      save ready $stagenodes
      tran 1n 6u
      wrdata settle_code{$start_code}.dat ready $stagenodes
      wrnodev snap.ic
      shell python3 $ROOT/scripts/seed_op.py --param code=$start_code snap.ic staged.sp seeded.sp
      set seeded
      source seeded.sp
      unset seeded
    end
  else
    * name the stage nodes for the core that this run simulates
    shell python3 $ROOT/scripts/stage_nodes.py run.sp staged.sp
    source staged.sp
  end
end
.endc
.end
