* Capacitor bank
.subckt cap_bank outp outn code3 code2 code1 code0 vdd vss

* Every bit is 2^k equal units a side. The switches of bits 1 and 2 are narrower than the
* binary share, so that the range spans 2.27 to 2.61 GHz at typ with the extracted switches.

* bit 3
XCp3_0 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_1 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_2 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_3 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_4 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_5 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_6 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp3_7 outp ap3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_0 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_1 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_2 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_3 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_4 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_5 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_6 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn3_7 outn an3 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCwp3 ap3 vss cparasitic c=1.1f ; bottom plates to the switch
XCwn3 an3 vss cparasitic c=1.1f ; bottom plates to the switch

* bit 2
XCp2_0 outp ap2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp2_1 outp ap2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp2_2 outp ap2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp2_3 outp ap2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn2_0 outn an2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn2_1 outn an2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn2_2 outn an2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn2_3 outn an2 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCwp2 ap2 vss cparasitic c=0.7f ; bottom plates to the switch
XCwn2 an2 vss cparasitic c=0.7f ; bottom plates to the switch

* bit 1
XCp1_0 outp ap1 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCp1_1 outp ap1 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn1_0 outn an1 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn1_1 outn an1 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCwp1 ap1 vss cparasitic c=0.5f ; bottom plates to the switch
XCwn1 an1 vss cparasitic c=0.5f ; bottom plates to the switch

* bit 0
XCp0_0 outp ap0 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCn0_0 outn an0 cap_cmim w=3.585u l=3.585u ; 19.9 fF range unit
XCwp0 ap0 vss cparasitic c=0.4f ; bottom plates to the switch
XCwn0 an0 vss cparasitic c=0.4f ; bottom plates to the switch

* fixed part
* This pair centres the range on the bank bench's stand-in tank of 0.70 pF a side, where
* code 0 sits just above 2.61 GHz and code 15 just below 2.27 GHz. In the whole circuit
* the top's own tank trim takes the place of the stand-in, so this pair stays as it is.
XCfp outp vss cap_cmim w=7.94u l=7.94u ; 95.8 fF centring the range
XCfn outn vss cap_cmim w=7.94u l=7.94u ; 95.8 fF centring the range
XCwp outp vss cparasitic c=5f ; top-plate routing across the array
XCwn outn vss cparasitic c=5f ; top-plate routing across the array

Xswitch ap3 ap2 ap1 ap0 an3 an2 an1 an0 code3 code2 code1 code0 vdd vss bank_switch

.ends cap_bank
