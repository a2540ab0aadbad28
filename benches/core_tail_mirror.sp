* Tail mirror current at the working tail voltage
.include ../circuits/tail_mirror.sp

* The whole circuit holds the tail at 0.224 V, the replica source level (operating point of the
* navrell schematic at typ, code 8, detector off, inputs terminated, run outside CI)
.param v_tail=0.22

* Supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* Hold the tail, leave vg to its own bypass MIM
Vtail tail 0 {v_tail}
xdut iref tail vg vbn vdd 0 tail_mirror

.op
.control
run
let tail_ma = -i(vtail)*1e3
print tail_ma
.endc
.end
