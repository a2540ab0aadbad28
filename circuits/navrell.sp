* Navrell top
.subckt navrell inp inn outp outn iref code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd vss

* input DC blocks
* 10 pF, 6.5 ohm at 2.44 GHz, absorbed into the input resonance. With the pair's fingers
* merged, M1's gate carries about 80 fF less than Magic's per-finger netlist gave, which
* raised the input resonance. The larger block and the longer Lg pull it back down.
XCinp inp lgp cap_cmim w=81.6u l=81.6u
XCinn inn lgn cap_cmim w=81.6u l=81.6u

* gate coils
* 6 nH, the plan's ceiling. With Ls, the DC blocks and the gate-source MIM it keeps the
* input resonance below the band, so the calibrated gain peak sits at or below f_cal
* (design review, finding 5).
XLgp lgp gp coil l_coil=6.0n
XLgn lgn gn coil l_coil=6.0n

* source coils
* 0.8 nH raises the real part of the input from 28 ohm a side toward 50 ohm. At 0.55 nH S11 was
* -9.4 dB at slow_hot, too close to the limit for the gate routes that extraction adds; 0.8 nH,
* with Lg cut by the same 0.25 nH, gave -11.4 dB there for 0.8 dB less gain (receive-mode AC
* scan at code 0 outside CI, schematic with the 225 um cascodes).
XLsp sp tail coil l_coil=0.8n
XLsn sn tail coil l_coil=0.8n

* load coils
* 4.5 nH resonates the 0.95 pF a side of the design script's tank at f_cal
XLdp outp vdd coil l_coil=4.5n
XLdn outn vdd coil l_coil=4.5n

* tank trim
* 75 fF a side centres the calibrated codes on the merged extraction of the drawn core, where
* the tank carries about 45 fF a side less than on Magic's per-finger netlist. The tank's Q
* of about 4.5 leaves the gain at f_cal within 0.1 dB over three codes around its peak, so
* the search can stop a code or two before the peak, and the trim leaves two codes of margin
* at both ends of the bank.
XCtp outp vss cap_cmim w=7.02u l=7.02u ; 75 fF
XCtn outn vss cap_cmim w=7.02u l=7.02u ; 75 fF

* blocks
xpair gp gn sp sn drainp drainn vg vdd vss lna_pair
xtail iref tail vg vbn vdd vss tail_mirror
xbank outp outn code3 code2 code1 code0 vdd vss cap_bank
xdetector outp outn sense_en det_rst hold det held vbn vdd vss peak_detector
xcomparator det held strobe sense_en beat vbn vdd vss strongarm

* drain stoppers
* About 10 ohm between the cascode drains and the tank. The drawn cascodes couple 26 fF from
* each drain strip to d1, and with it the differential mu sank to 0.9993 from 12 to 20 GHz at
* slow_hot (stability bench, extracted pair). The resistor damps that loop and costs the
* 1.5 mA a side only 15 mV.
XRdp drainp outp vss rsil w=3u l=3u
XRdn drainn outn vss rsil w=3u l=3u

* wire loads
* input and output routes between the blocks and the coils
XCw1 lgp vss cparasitic c=15f
XCw2 lgn vss cparasitic c=15f
XCw3 outp vss cparasitic c=20f
XCw4 outn vss cparasitic c=20f
XCw5 tail vss cparasitic c=15f
XCw6 vbn vss cparasitic c=10f
XCw7 det vss cparasitic c=5f
XCw8 held vss cparasitic c=5f
.ends navrell
