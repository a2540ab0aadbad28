* Peak detector
.subckt peak_detector inp inn sense_en det_rst hold det held vbn vdd vss

* Invert the enables
Xinvsense sense_b sense_en vdd vss sg13g2_inv_1 $ drives only small gates
Xinvhold hold_b hold vdd vss sg13g2_inv_4 $ drives the pMOS of the hold switch and its nMOS dummy, one gate delay after hold
Xinvholdd hold_d hold_b vdd vss sg13g2_inv_1 $ falls after the pMOS of the hold switch is off, for its dummy

* Build the pMOS mirror from a vbn sink
XMmirsw mirror sense_en mirrors vss sg13_lv_nmos w=4u l=0.13u ng=1 $ series switch, wide enough to keep the sink in saturation at slow_cold
XMmirref mirrors vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 50 uA, full 5u finger as in XMref; narrower sinks read up to 15% low
XMmirdiode mirror mirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 $ five times each 8u output, so 10 uA a branch
XMmiroff mirror sense_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pulls the mirror gate up when sense_en is low

* Bias the input pair gates
XMpairbias vpair mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ 20 uA, charges the bias node within 15 ns of sense_en
XMpairrep vpair vpair vpairr vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 33 uA/um, near the 40 uA/um of XM1
XRpairrep vpairr vss vss rppd w=0.5u l=22.5u $ 11.6k, lifts the tail node by about 0.23 V for XMtail
XMpairoff vpair sense_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ grounds the pair gates when sense_en is low
XCpair vpair vss cap_cmim w=5u l=5u $ 38 fF, enough behind the 20k gate resistors and small enough to settle quickly

* Bias the second stage gates
XMstagebias vstage mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ 20 uA, as XMpairbias
XMstagerep vstage vstage vstager vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 33 uA/um, near the 40 uA/um of XM3
XRstagerep vstager vss vss rppd w=0.5u l=16u $ 8.3k, about 0.17 V for XMtailb
XMstageoff vstage sense_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ grounds the second stage gates when sense_en is low
XCstage vstage vss cap_cmim w=5u l=5u $ 38 fF, as XCpair

* Bias the clamps one clamp and one follower drop above vss
XMclampbias vclamp mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ 20 uA, as XMpairbias
XMclamprep vclamp vclamp vclampm vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 5 uA/um, sets the level of det with the next diode
XMfollowrep vclampm vclampm vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 5 uA/um, tracks the follower drop over temperature
XCclamp vclamp vss cap_cmim w=5u l=5u $ 38 fF, as XCpair
XMclampoff vclamp sense_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeps the clamps off when sense_en is low

* Bias the reset follower
XMresetbias vreset mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA
XMresetrep vreset vreset vresetr vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 5 uA/um, the density of XMfloor during reset
XRresetrep vresetr vss vss rppd w=0.5u l=40u $ 20.7k, places the reset level near 0.24 V at typ
XCreset vreset vss cap_cmim w=10u l=10u $ 150 fF, holds vreset while C_det discharges through XMfloor

* Couple the inputs
XCinp inp gp cap_cmim w=3.1u l=3.1u $ 15 fF, 0.48 of the tone reaches the gate, which places the 25 mV/dB window over the 0.09 to 0.29 V a side that the LNA gives near its peak
XCinn inn gn cap_cmim w=3.1u l=3.1u $ 15 fF, as XCinp
XRgp gp vpair vss rppd w=0.5u l=39u $ 20k, far above the 0.8k reactance of the gate node at 2.44 GHz
XRgn gn vpair vss rppd w=0.5u l=39u $ 20k, as XRgp

* Amplify in the first stage
XMtail tail vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4 $ 240 uA
XM1 out1 gp tail vss sg13_lv_nmos w=3u l=0.13u ng=1 $ small gate for the input load, 40 uA/um keeps the stage linear
XM2 out2 gn tail vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as XM1
XRload1 vdd out1 vss rppd w=1u l=9.8u $ 2.6k, gain 1.7 with the pole above 4 GHz
XRload2 vdd out2 vss rppd w=1u l=9.8u $ as XRload1

* Hold the gate capacitance while sense_en is low
XMcomp1 sense_b gp sense_b vdd sg13_lv_pmos w=2u l=0.18u ng=1 $ inverts with sense_en low and replaces the channel of XM1
XMcomp2 sense_b gn sense_b vdd sg13_lv_pmos w=2u l=0.18u ng=1 $ as XMcomp1

* Couple into the second stage
XCmid1 out2 mid1 cap_cmim w=7.7u l=7.7u $ 90 fF, 0.8 of out2 reaches the gate
XCmid2 out1 mid2 cap_cmim w=7.7u l=7.7u $ 90 fF, as XCmid1
XRmid1 mid1 vstage vss rppd w=0.5u l=58u $ 30k, 3 ns with XCmid1
XRmid2 mid2 vstage vss rppd w=0.5u l=58u $ 30k, as XRmid1

* Amplify and limit in the second stage
XMtailb tailb vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10 $ 500 uA, sets the 0.47 V swing limit with the loads
XM3 amp1 mid1 tailb vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 40 uA/um, soft limiting over the tone range
XM4 amp2 mid2 tailb vss sg13_lv_nmos w=6u l=0.13u ng=2 $ as XM3
XRload3 vdd amp1 vss rppd w=2u l=14.4u $ 1.9k, widest swing that stays out of deep triode at 1.08 V
XRload4 vdd amp2 vss rppd w=2u l=14.4u $ as XRload3
XCneut3 mid1 amp2 cap_cmim w=1.14u l=1.14u $ 2.1 fF, smallest MIM, cancels the Miller part of XM3
XCneut4 mid2 amp1 cap_cmim w=1.14u l=1.14u $ as XCneut3

* Clamp the rectifier gates, boosted by the opposite phase
XCrect1 amp1 rect1 cap_cmim w=11.5u l=11.5u $ 200 fF, 0.92 of amp1 reaches the follower gate
XCrect2 amp2 rect2 cap_cmim w=11.5u l=11.5u $ as XCrect1
XCboost1 amp2 clampg1 cap_cmim w=6.3u l=6.3u $ 60 fF, lifts the clamp gate while rect1 is at its minimum
XCboost2 amp1 clampg2 cap_cmim w=6.3u l=6.3u $ as XCboost1
XRboost1 clampg1 vclamp vss rppd w=0.5u l=58u $ 30k, 2 ns with XCboost1
XRboost2 clampg2 vclamp vss rppd w=0.5u l=58u $ as XRboost1
XMclamp1 vdd clampg1 rect1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small, wider clamps load rect1 and cut the slope
XMclamp2 vdd clampg2 rect2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMclamp1
XMpull1 rect1 vbn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ about 3 uA, lowers rect1 within the 55 ns before the strobe after a stronger tone
XMpull2 rect2 vbn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ as XMpull1

* Rectify onto C_det
XMheader supply det_rst vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ cuts the followers during reset, about 30 mV drop at the charging peaks
XMfollow1 supply rect1 det vss sg13_lv_nmos w=12u l=0.13u ng=4 $ settles C_det and C_hold within clock 5, wider loads rect1
XMfollow2 supply rect2 det vss sg13_lv_nmos w=12u l=0.13u ng=4 $ as XMfollow1
XMbleed det vbn vss vss sg13_lv_nmos w=6u l=0.5u ng=1 $ 60 uA, 2.5 ns settling with both capacitors at 12 mV ripple
XCdet det vss cap_cmim w=26u l=26u $ 1.02 pF

* Reset C_det to the level of the floor follower
XMresetsw det det_rst floor vss sg13_lv_nmos w=8u l=0.13u ng=2 $ under 10 mV drop at 90 uA
XMfloor vdd vreset floor vss sg13_lv_nmos w=16u l=0.13u ng=4 $ 5.6 uA/um with sink and bleed, matches XMresetrep
XMsinksw floor det_rst sink vss sg13_lv_nmos w=2u l=0.13u ng=1 $ the sink draws only during reset
XMresetsink sink vbn vss vss sg13_lv_nmos w=3u l=0.5u ng=1 $ 26 uA, with the bleed discharges both capacitors within 10 ns

* Sample onto C_hold
* Near 0.55 V at slow_cold both halves of the switch are close to threshold, which sets its
* width. Its channel charge lands on C_hold when hold falls, so dummies on the held side,
* switched one gate delay later, take most of it back. They are 0.45 of the switch, not half,
* because det is driven and takes more than half of the charge.
XMholdn det hold held vss sg13_lv_nmos w=24u l=0.13u ng=6 $ settles C_hold within clock 5 at slow_cold with XMholdp
XMholdp det hold_b held vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ carries the upper levels, where the nMOS is weak
XMdumn held hold_b held vss sg13_lv_nmos w=10.8u l=0.13u ng=3 $ 0.45 of XMholdn
XMdump held hold_d held vdd sg13_lv_pmos w=10.8u l=0.13u ng=3 $ 0.45 of XMholdp
XChold held vss cap_cmim w=26u l=26u $ 1.02 pF, matched to XCdet

* Estimate the wiring
XCwinp inp vss cparasitic c=2f $ route from the tank node
XCwinn inn vss cparasitic c=2f $ route from the tank node
XCwgp gp vss cparasitic c=2f $ coupling capacitor to XM1
XCwgn gn vss cparasitic c=2f $ coupling capacitor to XM2
XCwout1 out1 vss cparasitic c=3f $ load, XM1 and XCmid2
XCwout2 out2 vss cparasitic c=3f $ load, XM2 and XCmid1
XCwmid1 mid1 vss cparasitic c=2f $ XCmid1 to XM3
XCwmid2 mid2 vss cparasitic c=2f $ XCmid2 to XM4
XCwamp1 amp1 vss cparasitic c=3f $ load, XCrect1 and XCboost2
XCwamp2 amp2 vss cparasitic c=3f $ load, XCrect2 and XCboost1
XCwrect1 rect1 vss cparasitic c=2f $ clamp to follower gates
XCwrect2 rect2 vss cparasitic c=2f $ clamp to follower gates
XCwdet det vss cparasitic c=5f $ C_det, switches and the comparator input
XCwheld held vss cparasitic c=5f $ C_hold and the comparator input
.ends peak_detector
