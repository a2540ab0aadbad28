* Bank switch on-resistance
.param vdd=1.2
.include ../circuits/bank_switch.sp

Vdd vdd 0 {vdd}

* bit 3 on, the others off
Vcode3 code3 0 {vdd}
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* test current from an3 to ap3 through the switch, both nodes held at vss by the pull-downs
Itest an3 ap3 dc 10u
Xdut ap3 ap2 ap1 ap0 an3 an2 an1 an0 code3 code2 code1 code0 vdd 0 bank_switch

.control
op
echo "bit 3 on, 10 uA between ap3 and an3"
let ron3_ohm = (v(ap3) - v(an3))/10e-6
print v(ap3) v(an3)
print ron3_ohm
.endc

.end
