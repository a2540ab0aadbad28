* Tail mirror
.subckt tail_mirror iref tail vg vbn vdd vss

* reference
* 10u in 2 fingers of 5u at 100 uA, Vgs 0.44 V at typ; every mirror in the IP copies this finger
XMref iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* reference filter
* 10 kohm and 1.35 pF put the corner at 12 MHz, far below the band, so the reference's noise stays out of the tail
XRf iref vbn vss rppd w=0.5u l=20u
XCf vbn vss cap_cmim w=30u l=30u

* tail
* 60 fingers of the reference's 5u finger, so 30 x iref = 3 mA
XMt tail vbn vss vss sg13_lv_nmos w=300u l=0.5u ng=60

* replica current
* one reference copy into a pMOS mirror of 1:2, at 2.5 uA/um so that XMps stays saturated with
* 0.24 V across it at slow_hot
XMs pd vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMpd pd pd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMps vg pd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16

* input replica
* One 2.5u finger at 200 uA runs at nine times M1's current density, so vg stands about 0.2 V
* further above x than M1's gate stands above the tail. This offset grows with temperature, as
* the tail's Vdsat does, and sets most of the tail's level.
XMr vg vg x vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* tail replica
* The tail's own finger and gate, ten fingers wide, so 200 uA is under half of what it can sink
* and it sits in triode at 35 to 52 mV, so no resistor corner enters the tail's level.
XMx x vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10

* gate bias bypass
XCv vg vss cap_cmim w=30u l=30u
.ends tail_mirror
