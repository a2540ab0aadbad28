* Tail mirror current at the working tail voltage
.include ../circuits/tail_mirror.sp

* Hold the tail near its working level. The headroom bench finds 0.265 V there at typ in receive
* mode, code 8, with the drawn tail mirror. The row was set at 0.247 V, where the tail carries
* 1.2% less than at 0.265 V.
.param v_tail=0.247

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
