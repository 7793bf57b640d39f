* probe deck
.param code=0
.include $ROOT/spice/lectune_top.spice
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
set num_threads=1
op
echo "probe_v = $&v(vdd)"
shell env | grep -i -E "root|signoff"
echo "root is $ROOT"
.endc
.end
