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
  if $?continued
    * the rest of the 6 us, from the snapshot with every source at its settled value
    save ready $stagenodes
    tran 1n 4.8u 0 50n uic
    wrdata settle_code{$start_code}_continued.dat ready $stagenodes
    wrnodev snap.ic
    shell python3 $ROOT/scripts/seed_op.py --param code=$start_code snap.ic run.sp seeded.sp
    set seeded
    source seeded.sp
    unset seeded
  else
    * name the stage nodes for the core that this run simulates. Sourcing the
    * control-only file makes an empty circuit, which remcirc drops again.
    shell python3 $ROOT/scripts/stage_nodes.py run.sp nodes.sp
    source nodes.sp
    remcirc

    foreach start_code 0 15
      alterparam code = $start_code
      reset
      * Power-up and release in 1 ns steps, which the flip-flops need (design
      * notes). ready rose by 0.96 us in every corner and mismatch run, so the
      * transient goes on from 1.2 us with free steps.
      save ready $stagenodes
      tran 1n 1.2u
      wrdata settle_code{$start_code}.dat ready $stagenodes
      wrnodev early.ic
      shell python3 $ROOT/scripts/seed_op.py --continue --param code=$start_code early.ic run.sp continued.sp
      set continued
      source continued.sp
      unset continued
    end
  end
end
.endc
.end
