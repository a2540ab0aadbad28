* Navrell top
.subckt navrell inp inn outp outn iref code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd vss

* input DC blocks
* 5.4 pF, 12 ohm at 2.44 GHz, absorbed into the input resonance
XCinp inp lgp cap_cmim w=60u l=60u
XCinn inn lgn cap_cmim w=60u l=60u

* gate coils
* 5.55 nH, under the plan's 6 nH. With Ls, the DC blocks and the gate-source MIM it keeps the
* input resonance below the band (design review, finding 5).
XLgp lgp gp coil l_coil=5.55n
XLgn lgn gn coil l_coil=5.55n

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
* 12 fF a side centres the calibrated codes on the drawn core. The tank's Q of about 4.5
* leaves the gain at f_cal within 0.1 dB over three codes around its peak, so the search,
* coming from code 0, stops two to three codes before the peak. With 50 fF the gain peaked
* near code 2 at slow_hot and the search kept code 0 (calibrate outside CI, all three blocks
* extracted). 38 fF less moves every corner up by about 48 MHz, between two and three codes.
XCtp outp vss cap_cmim w=2.78u l=2.78u
XCtn outn vss cap_cmim w=2.78u l=2.78u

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
