* lectune ac: centre, peak gain and rejection of the whole chain from power-up
.param code=0
.include $ROOT/spice/lectune_top.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1

if $?continued
  * the rest of the 5 us, from the snapshot with every source at its settled value
  save ready xtop.rst1 xtop.rst2 xtop.rst3 $stagenodes
  tran 1n 3.8u 0 50n uic
  let tranend = vector($stagecount)
  let k = 0
  foreach node $stagenodes
    let tranend[k] = v($node)[length(time)-1]
    let k = k + 1
  end
  set tranplot = $curplot

  * .op seeded from the snapshot, checked against the transient's last point
  op
  let worst = 0
  let k = 0
  foreach node $stagenodes
    let dev = abs(v($node) - {$tranplot}.tranend[k])
    if dev > worst
      let worst = dev
      set worst_node = $node
    end
    let k = k + 1
  end
  let op_check_mv = worst*1000
  echo "op_check_mv = $&op_check_mv"
  echo "note: the .op lies farthest from the transient at $worst_node"
  let rst1_v = v(xtop.rst1)
  let rst2_v = v(xtop.rst2)
  let rst3_v = v(xtop.rst3)
  let ready_v = v(ready)
  echo "op_rst1_v = $&rst1_v"
  echo "op_rst2_v = $&rst2_v"
  echo "op_rst3_v = $&rst3_v"
  echo "op_ready_v = $&ready_v"
  if worst > 0.005
    echo "note: the .op is more than 5 mV from the transient, no small-signal figure"
  else
    * 500 points a decade puts 0.46% between points; passband.py interpolates the peak
    ac dec 500 1e5 1e9
    let gain = db(v(outp)-v(outn))
    set wr_singlescale
    set wr_vecnames
    wrdata response.dat gain
  end
else
  * name the stage nodes for the core that this run simulates. Sourcing the
  * control-only file makes an empty circuit, which remcirc drops again.
  shell python3 $ROOT/scripts/stage_nodes.py run.sp nodes.sp
  source nodes.sp
  remcirc

  * Power-up and release in 1 ns steps, which the flip-flops need (design
  * notes). ready rose by 0.96 us in every corner and mismatch run, so the
  * transient goes on from 1.2 us with free steps.
  save ready xtop.rst1 xtop.rst2 xtop.rst3 $stagenodes
  tran 1n 1.2u
  let ready_end = v(ready)[length(time)-1]
  if ready_end < 0.8
    * A sequence still counting cannot go on at free steps, so the power-up runs
    * again to 5 us in 1 ns steps. A ring that never runs gets its figure this way too.
    echo "note: ready is low at 1.2 us, so the power-up runs again to 5 us in 1 ns steps"
    tran 1n 5u
  end
  wrnodev early.ic
  shell python3 $ROOT/scripts/seed_op.py --continue --nodesets early.ic run.sp continued.sp
  set continued
  source continued.sp
end
.endc
.end
