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
* sink of one reference copy into a pMOS mirror of 1:1
XMs pd vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMpd pd pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XMps vg pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* input replica
* 10 uA/um in 5u fingers, as M1 carries, so vg sits one M1 gate-source voltage above the replica source
XMr vg vg x vss sg13_lv_nmos w=10u l=0.13u ng=2

* tail headroom
* 2.5 kohm at 100 uA puts the replica source, and so the tail node, near 0.24 V, which splits
* the stack between the tail and M1 at slow_cold (headroom bench)
XRx x vss vss rppd w=0.5u l=4.5u

* gate bias bypass
XCv vg vss cap_cmim w=30u l=30u
.ends tail_mirror
