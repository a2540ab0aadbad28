* Receive-mode supply power
.include ../circuits/navrell.sp
.include ../circuits/cap_bank.sp
.include ../circuits/coil.sp
.include ../circuits/lna_pair.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/bank_switch.sp
.include ../circuits/peak_detector.sp
.include ../circuits/strongarm.sp

* IP supply, and the reference from a supply of its own
vsup vdd 0 {vdd}
vref vdd_ref 0 {vdd}
iref vdd_ref iref_pin 100u

* logic drivers on their own supply
vlogic vdd_logic 0 {vdd}
vc3 c3_a 0 {vdd}
vc2 c2_a 0 0
vc1 c1_a 0 0
vc0 c0_a 0 0
vse sense_a 0 0
vdr rst_det_a 0 0
vho hold_a 0 0
vst strobe_a 0 0
xb3 code3 c3_a vdd_logic 0 sg13g2_buf_1
xb2 code2 c2_a vdd_logic 0 sg13g2_buf_1
xb1 code1 c1_a vdd_logic 0 sg13g2_buf_1
xb0 code0 c0_a vdd_logic 0 sg13g2_buf_1
xbs sense_en sense_a vdd_logic 0 sg13g2_buf_1
xbr det_rst rst_det_a vdd_logic 0 sg13g2_buf_1
xbh hold hold_a vdd_logic 0 sg13g2_buf_1
xbt strobe strobe_a vdd_logic 0 sg13g2_buf_1
xbb beat_d beat vdd_logic 0 sg13g2_buf_1
rbeat beat_d 0 1meg

* terminated inputs and loaded outputs
rsp inp 0 {r_source}
rsn inn 0 {r_source}
xdut inp inn outp outn iref_pin code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd 0 navrell
XClp outp 0 cap_cmim w={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u} l={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u}
XCln outn 0 cap_cmim w={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u} l={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u}

.tran 100p 200n
.meas tran i_vdd avg i(vsup) from=100n to=200n
.meas tran i_ref avg i(vref) from=100n to=200n
.meas tran rx_power_mw param='-vdd*(i_vdd+i_ref)*1e3'
.end
