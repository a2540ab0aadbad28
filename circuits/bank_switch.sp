* Bank switch
.subckt bank_switch ap3 ap2 ap1 ap0 an3 an2 an1 an0 code3 code2 code1 code0 vdd vss

* An off bit's nodes are held near vdd by a diode-connected pMOS in subthreshold. It
* carries the nA of leakage, yet its small-signal resistance is hundreds of Mohm, so it
* adds far less loss and capacitance than a resistor or a pMOS pull-up at full gate drive.
* The nodes settle 0.08 to 0.25 V below vdd, but only after microseconds. A bit that
* has just turned off sits at 0.5 to 1.0 V for the first 100 ns, which is still well off.
* The feed pMOS cuts the diode from vdd while the bit is on, and the nMOS pull-downs
* then hold the nodes at vss.

* Every bit's switch is 2^k fingers of bit 0's, so each on bit has the Q of bit 3 and
* each step comes from its capacitors. A bit narrowed below its share loses Q with the
* corner, and the tank then dips at every code that turns it on. Bit 3 sits at the floor
* of bank_switch_ron3 at slow_hot, extracted.

* bit 3
XM3 ap3 code3 an3 vss sg13_lv_nmos w=22.8u l=0.13u ng=8 ; ron3 under 40 ohm at slow_hot, extracted
XF3 feed3 code3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, carries leakage only
XDp3 ap3 ap3 feed3 vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, least capacitance on ap3
XDn3 an3 an3 feed3 vdd sg13_lv_pmos w=0.15u l=0.13u ; same as XDp3
XLp3 ap3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, DC level only
XLn3 an3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; same as XLp3

* bit 2
XM2 ap2 code2 an2 vss sg13_lv_nmos w=11.4u l=0.13u ng=4 ; half of bit 3
XF2 feed2 code2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, carries leakage only
XDp2 ap2 ap2 feed2 vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, least capacitance on ap2
XDn2 an2 an2 feed2 vdd sg13_lv_pmos w=0.15u l=0.13u ; same as XDp2
XLp2 ap2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, DC level only
XLn2 an2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; same as XLp2

* bit 1
XM1 ap1 code1 an1 vss sg13_lv_nmos w=5.7u l=0.13u ng=2 ; quarter of bit 3
XF1 feed1 code1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, carries leakage only
XDp1 ap1 ap1 feed1 vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, least capacitance on ap1
XDn1 an1 an1 feed1 vdd sg13_lv_pmos w=0.15u l=0.13u ; same as XDp1
XLp1 ap1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, DC level only
XLn1 an1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; same as XLp1

* bit 0
XM0 ap0 code0 an0 vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ; one finger of bit 3
XF0 feed0 code0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, carries leakage only
XDp0 ap0 ap0 feed0 vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, least capacitance on ap0
XDn0 an0 an0 feed0 vdd sg13_lv_pmos w=0.15u l=0.13u ; same as XDp0
XLp0 ap0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, DC level only
XLn0 an0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; same as XLp0

.ends bank_switch
