* lectune code step: ready and every stage output through a code change while running
.param code=0
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc
.param code_step=15
.param step_us=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if $?seeded
  * final levels at the new code, from the seeded .op
  op
  wrdata final.dat $stagenodes
else
  * name the stage nodes for the core that this run simulates. Sourcing the
  * control-only file makes an empty circuit, which remcirc drops again.
  shell python3 $ROOT/scripts/stage_nodes.py run.sp nodes.sp
  source nodes.sp
  remcirc

  * power-up, the step and the re-release, all in 1 ns steps for the flip-flops
  save ready $stagenodes
  tran 1n 8u
  wrdata step.dat ready $stagenodes
  wrnodev snap.ic
  shell python3 $ROOT/scripts/seed_op.py snap.ic run.sp seeded.sp
  set seeded
  source seeded.sp
end
.endc
.end
