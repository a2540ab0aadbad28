* Cascode pair transconductance
.param vg_bias=0.75 i_side=1.5m

Vdd vdd 0 {vdd}

* gate bias
* one input Vgs at 10 uA/um above the tail's 0.22 V, as the tail mirror's replica sets it
Vg vg 0 {vg_bias}

* tail share
* sink each side's current from its source, which is held at RF ground as the tail node is
Isp sp 0 dc {i_side}
Isn sn 0 dc {i_side}
Csp sp 0 1n
Csn sn 0 1n

* antiphase drive through DC blocks
Vdp dp 0 dc 0 ac 0.5
Vdn dn 0 dc 0 ac 0.5 180
Cdp dp gp 10p
Cdn dn gn 10p

* outputs held at the supply
Vop outp 0 {vdd}
Von outn 0 {vdd}

xdut gp gn sp sn outp outn vg vdd 0 lna_pair

.csparam fcal = {f_cal}

.control
set num_threads=1
op
let source_v = v(sp)
print source_v
ac lin 1 $&fcal $&fcal
let gm_ms = 1e3*mag((i(vop) - i(von))/(v(gp) - v(gn)))
print gm_ms
.endc
.end
