* Bias headroom in receive mode
.include ../circuits/navrell.sp
.include ../circuits/cap_bank.sp
.include ../circuits/coil.sp
.include ../circuits/lna_pair.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/bank_switch.sp
.include ../circuits/peak_detector.sp
.include ../circuits/strongarm.sp

* supplies and reference
vsup vdd 0 {vdd}
vref vdd_ref 0 {vdd}
iref vdd_ref iref_pin 100u

* logic held in receive mode at code 8
vc3 c3_a 0 {vdd}
vc2 c2_a 0 0
vc1 c1_a 0 0
vc0 c0_a 0 0
vse sense_a 0 0
vdr rst_det_a 0 0
vho hold_a 0 0
vst strobe_a 0 0
xb3 code3 c3_a vdd 0 sg13g2_buf_1
xb2 code2 c2_a vdd 0 sg13g2_buf_1
xb1 code1 c1_a vdd 0 sg13g2_buf_1
xb0 code0 c0_a vdd 0 sg13g2_buf_1
xbs sense_en sense_a vdd 0 sg13g2_buf_1
xbr det_rst rst_det_a vdd 0 sg13g2_buf_1
xbh hold hold_a vdd 0 sg13g2_buf_1
xbt strobe strobe_a vdd 0 sg13g2_buf_1
xbb beat_d beat vdd 0 sg13g2_buf_1
rbeat beat_d 0 1meg

* terminated inputs and loaded outputs
rsp inp 0 {r_source}
rsn inn 0 {r_source}
xdut inp inn outp outn iref_pin code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd 0 navrell
XClp outp 0 cap_cmim w={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u} l={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u}
XCln outn 0 cap_cmim w={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u} l={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u}

* Replicas outside the IP copy the tail's, M1's and M3's sizes and terminal voltages, so that
* the saturation voltage can be read by name on the schematic and the extracted core alike.
etg rep_tg 0 xdut.vbn 0 1
etd rep_td 0 xdut.tail 0 1
xreptail rep_td rep_tg 0 0 sg13_lv_nmos w=300u l=0.5u ng=60
e1g rep_1g 0 xdut.gp 0 1
e1s rep_1s 0 xdut.sp 0 1
e1d rep_1d 0 xdut.xpair.d1p 0 1
xrep1 rep_1d rep_1g rep_1s 0 sg13_lv_nmos w=150u l=0.13u ng=30
e3s rep_3s 0 xdut.xpair.d1p 0 1
e3d rep_3d 0 xdut.drainp 0 1
xrep3 rep_3d vdd rep_3s 0 sg13_lv_nmos w=225u l=0.13u ng=45

* Read the quiescent point at the end of a receive-mode transient, because a failed
* operating point would silently become a transient one.
.control
save v(xdut.tail) v(xdut.sp) v(xdut.sn) v(xdut.xpair.d1p) v(xdut.xpair.d1n) v(xdut.drainp) v(xdut.drainn) @n.xreptail.nsg13_lv_nmos[vdss] @n.xrep1.nsg13_lv_nmos[vdss] @n.xrep3.nsg13_lv_nmos[vdss]
tran 100p 200n

* Vds less Vdsat at the end, the worse side of the pair
let last = length(v(xdut.tail)) - 1
let tail_vds = v(xdut.tail)[last]
let tail_vdsat = @n.xreptail.nsg13_lv_nmos[vdss][last]
let m1_vds = min(v(xdut.xpair.d1p)[last] - v(xdut.sp)[last], v(xdut.xpair.d1n)[last] - v(xdut.sn)[last])
let m1_vdsat = @n.xrep1.nsg13_lv_nmos[vdss][last]
let m3_vds = min(v(xdut.drainp)[last] - v(xdut.xpair.d1p)[last], v(xdut.drainn)[last] - v(xdut.xpair.d1n)[last])
let m3_vdsat = @n.xrep3.nsg13_lv_nmos[vdss][last]
let tail_headroom_mv = 1000*(tail_vds - tail_vdsat)
let m1_headroom_mv = 1000*(m1_vds - m1_vdsat)
let m3_headroom_mv = 1000*(m3_vds - m3_vdsat)
echo "tail_vds_v = $&tail_vds"
echo "tail_vdsat_v = $&tail_vdsat"
echo "m1_vds_v = $&m1_vds"
echo "m1_vdsat_v = $&m1_vdsat"
echo "m3_vds_v = $&m3_vds"
echo "m3_vdsat_v = $&m3_vdsat"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "m1_headroom_mv = $&m1_headroom_mv"
echo "m3_headroom_mv = $&m3_headroom_mv"
.endc
.end
