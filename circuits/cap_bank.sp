* Capacitor bank
.subckt cap_bank outp outn code3 code2 code1 code0 vdd vss

* Every bit is 2^k units a side. A bit's switch adds a fixed part to its off-state
* capacitance (bias devices, comb, bottom-plate route), which weighs most on the small
* bits, so their units are a little larger. Each bit then switches 2^k times bit 0's
* capacitance, and the carries step like the other codes.

* bit 3
XCp3_0 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_1 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_2 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_3 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_4 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_5 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_6 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCp3_7 outp ap3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_0 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_1 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_2 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_3 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_4 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_5 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_6 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCn3_7 outn an3 cap_cmim w=3.605u l=3.605u ; 20.1 fF, range unit
XCwp3 ap3 vss cparasitic c=1.1f ; bottom plates to the switch
XCwn3 an3 vss cparasitic c=1.1f ; bottom plates to the switch

* bit 2
XCp2_0 outp ap2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCp2_1 outp ap2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCp2_2 outp ap2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCp2_3 outp ap2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCn2_0 outn an2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCn2_1 outn an2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCn2_2 outn an2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCn2_3 outn an2 cap_cmim w=3.63u l=3.63u ; 20.3 fF, covers bit 2's switch overhead
XCwp2 ap2 vss cparasitic c=0.7f ; bottom plates to the switch
XCwn2 an2 vss cparasitic c=0.7f ; bottom plates to the switch

* bit 1
XCp1_0 outp ap1 cap_cmim w=3.69u l=3.69u ; 21.0 fF, covers bit 1's switch overhead
XCp1_1 outp ap1 cap_cmim w=3.69u l=3.69u ; 21.0 fF, covers bit 1's switch overhead
XCn1_0 outn an1 cap_cmim w=3.69u l=3.69u ; 21.0 fF, covers bit 1's switch overhead
XCn1_1 outn an1 cap_cmim w=3.69u l=3.69u ; 21.0 fF, covers bit 1's switch overhead
XCwp1 ap1 vss cparasitic c=0.5f ; bottom plates to the switch
XCwn1 an1 vss cparasitic c=0.5f ; bottom plates to the switch

* bit 0
XCp0_0 outp ap0 cap_cmim w=3.735u l=3.735u ; 21.5 fF, covers bit 0's switch overhead
XCn0_0 outn an0 cap_cmim w=3.735u l=3.735u ; 21.5 fF, covers bit 0's switch overhead
XCwp0 ap0 vss cparasitic c=0.4f ; bottom plates to the switch
XCwn0 an0 vss cparasitic c=0.4f ; bottom plates to the switch

* fixed part
* This pair sets code 0 of the bank bench's stand-in tank (0.70 pF a side) just above
* 2.61 GHz, with code 15 just below 2.27 GHz. In the whole circuit the top's own tank trim
* takes the place of the stand-in, so this pair stays as it is.
XCfp outp vss cap_cmim w=7.62u l=7.62u ; 88.3 fF, places the range
XCfn outn vss cap_cmim w=7.62u l=7.62u ; 88.3 fF, places the range
XCwp outp vss cparasitic c=5f ; top-plate routing across the array
XCwn outn vss cparasitic c=5f ; top-plate routing across the array

Xswitch ap3 ap2 ap1 ap0 an3 an2 an1 an0 code3 code2 code1 code0 vdd vss bank_switch

.ends cap_bank
