* StrongARM comparator
.subckt strongarm det held strobe sense_en beat vbn vdd vss

* Sinks from vbn, gated by sense_en
XMbias1 bias_feed vbn bias_mid1 vss sg13_lv_nmos w=1u l=0.5u ng=1 $ unit, 2x2 stack gives 8 uA at a quarter of the unit mismatch
XMbias2 bias_mid1 vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ unit, 2x2 stack
XMbias3 bias_feed vbn bias_mid2 vss sg13_lv_nmos w=1u l=0.5u ng=1 $ unit, 2x2 stack
XMbias4 bias_mid2 vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ unit, 2x2 stack
XSbias bias_p sense_en bias_feed vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch, drops a few mV at 8 uA
XSshift source_p_held sense_en shift_feed vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch, drops a few mV at 8 uA
XMsteer_sink steer_feed vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ one unit, only sets the steering level
XSsteer steer_ref sense_en steer_feed vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch, drops a few mV at 9 uA

* Shift and inject references
* Each loop holds the gate-source voltage of its reference device across an rppd, so e0 follows that
* voltage and the ratio of XRdeg to the rppd rather than the rppd corner. Give each side its own loop,
* because two outputs on one rppd split its current by their drain voltages.
XMshift_feed shift_gate bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, 8 uA into the reference device
XMshift_ref shift_gate shift_top ref_foot vss sg13_lv_nmos w=2u l=2u ng=1 $ one square at 8 uA, near the zero temperature coefficient density
XRshift shift_top ref_foot vss rppd w=1u l=225u $ about 58 kohm, 7.5 uA from 0.44 V at typ
XMshift shift_feed shift_gate shift_top vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion, 0.2 V across it is enough at every corner
XMinject_feed inject_gate bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, as XMshift_feed
XMinject_ref inject_gate inject_top ref_foot vss sg13_lv_nmos w=2u l=2u ng=1 $ as XMshift_ref
XRinject inject_top ref_foot vss rppd w=1u l=225u $ as XRshift
XMinject_out inject_diode inject_gate inject_top vss sg13_lv_nmos w=8u l=1u ng=2 $ as XMshift, its loop holds the current at 0.1 V in slow_hot
XMinject_diode inject_diode inject_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, mirrors the inject current
XSref_foot ref_foot sense_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ opens both loops when off, its drop is inside them

* pMOS bias line
XMbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, 1.25 uA per square keeps the copies saturated at 0.12 V
XSbias_p bias_p sense_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pulls the line to vdd when off, no current to carry

* Steering reference, one rppd drop below a pMOS unit diode
XMsteer_diode steer_diode steer_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, same density as the steering devices
XRsteer steer_diode steer_ref vss rppd w=1u l=76u $ 20 kohm, leaves 0.13 V or more across the pMOS tail

* pMOS input pair with degeneration
* Parallel units are drawn as one multi-finger device. The kit scales its mismatch with the
* total area, as for separate units, and the transient evaluates one device instead of eight.
XMtail_p tail_p bias_p vdd vdd sg13_lv_pmos w=64u l=1u ng=16 $ eight pMOS units, 64 uA for fast first stage loads
XRdeg_p_det tail_p source_p_det vss rppd w=2u l=2.75u $ about 390 ohm, e0 = shift current times this
XRdeg_p_held tail_p source_p_held vss rppd w=2u l=2.75u $ matched to the det side
XMp_det stage1_det det source_p_det source_p_det sg13_lv_pmos w=60u l=1u ng=12 $ 60 um2 for 0.4 mV sigma, weak inversion, own well
XMp_held stage1_held held source_p_held source_p_held sg13_lv_pmos w=60u l=1u ng=12 $ matched to the det side

* Steering to the nMOS pair above the pMOS range
* The standing current keeps the nMOS tail above the inject current while det sits at its reset
* level. Without it tail_n floats up to vdd and needs far more than a clock to come back.
XMsteer steer steer_ref tail_p vdd sg13_lv_pmos w=48u l=1u ng=12 $ six pMOS units take the whole tail
XMsteer_keep steer bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, standing 8 uA keeps the nMOS mirror alive
XMsteer_n steer steer vss vss sg13_lv_nmos w=24u l=1u ng=6 $ six nMOS units, 6:8 to the nMOS tail
XMtail_n tail_n steer vss vss sg13_lv_nmos w=32u l=1u ng=8 $ eight nMOS units, weak inversion keeps 0.1 V headroom

* nMOS input pair with degeneration
XMinject source_n_det inject_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, copies the inject reference for the nMOS pair
XRdeg_n_det source_n_det tail_n vss rppd w=2u l=2.5u $ about 360 ohm, shorter than the pMOS side for the body effect
XRdeg_n_held source_n_held tail_n vss rppd w=2u l=2.5u $ matched to the det side
XMn_det fold_det det source_n_det vss sg13_lv_nmos w=60u l=1u ng=12 $ 60 um2 for 0.7 mV sigma, weak inversion
XMn_held fold_held held source_n_held vss sg13_lv_nmos w=60u l=1u ng=12 $ matched to the det side

* Fold the nMOS pair onto the first stage loads
XMfold_det fold_det fold_det vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ strong inversion for matching, light node recovers in a few ns, Vsg below 0.6 V
XMfold_held fold_held fold_held vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ matched diode
XMcopy_det stage1_held fold_det vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ copy of the det diode
XMcopy_held stage1_det fold_held vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ copy of the held diode

* First stage loads
XRload1_det stage1_det vss vss rppd w=2u l=100u $ 13 kohm, 0.35 V at 27 uA and 0.15 % matching
XRload1_held stage1_held vss vss rppd w=2u l=100u $ matched load

* Second stage, cascoded to keep the latch kick off the first stage
XMtail2 tail2 bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit, two give 16 uA
XMtail2b tail2 bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ pMOS unit
XM2_det cascode_det stage1_det tail2 vdd sg13_lv_pmos w=8u l=1u ng=2 $ 8 um2, light load on stage 1, offset divided by its gain
XM2_held cascode_held stage1_held tail2 vdd sg13_lv_pmos w=8u l=1u ng=2 $ matched to the det side
XMcascode_det stage2_det vss cascode_det vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ gate at vss, wide for a low Vsg
XMcascode_held stage2_held vss cascode_held vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ matched cascode
XRload2_det stage2_det vss vss rppd w=1u l=135u $ 35 kohm, 0.28 V at 8 uA for the pMOS latch inputs
XRload2_held stage2_held vss vss rppd w=1u l=135u $ matched load

* Strobe, forced to reset while sense_en is low
XUclock strobe_b strobe sense_en vdd vss sg13g2_nand2_1

* StrongARM latch with pMOS inputs
XMlatch_tail latch_tail strobe_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ strong switch, sets the regeneration speed
XMinput_up integrate_up stage2_held latch_tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 um2, its offset divides by the preamplifier gain
XMinput_down integrate_down stage2_det latch_tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matched input
XMcross_p_up up down integrate_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ regeneration, small for a light output
XMcross_p_down down up integrate_down vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matched
XMcross_n_up up down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ regeneration, small for a light output
XMcross_n_down down up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched
XMreset_up up strobe_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ reset, only has to win against leakage
XMreset_down down strobe_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ reset
XMreset_integrate_up integrate_up strobe_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ reset
XMreset_integrate_down integrate_down strobe_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ reset

* Output latch, set by up and reset by down
* Both latch outputs drive pin A of a NOR, so the StrongARM sees equal loads.
XUset beat down beat_b vdd vss sg13g2_nor2_1
XUreset beat_b up beat vdd vss sg13g2_nor2_1

* Wire loads
XCw_det det vss cparasitic c=5f $ route from the detector, equal on both inputs
XCw_held held vss cparasitic c=5f $ route from the detector, equal on both inputs
XCw_vbn vbn vss cparasitic c=5f $ route from the tail mirror
XCw_stage1_det stage1_det vss cparasitic c=3f $ across the preamplifier
XCw_stage1_held stage1_held vss cparasitic c=3f $ across the preamplifier
XCw_stage2_det stage2_det vss cparasitic c=2f $ into the latch
XCw_stage2_held stage2_held vss cparasitic c=2f $ into the latch
XCw_strobe_b strobe_b vss cparasitic c=3f $ clock line in the latch
XCw_up up vss cparasitic c=1f $ latch output to the NOR
XCw_down down vss cparasitic c=1f $ latch output to the NOR
XCw_beat beat vss cparasitic c=5f $ route to the logic
.ends strongarm
