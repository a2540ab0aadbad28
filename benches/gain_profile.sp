* Gain at f_cal against bank code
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
iref vdd iref_pin 100u

* logic held in receive mode, code set per run
vc3 c3_a 0 0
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

* antiphase drive through the source resistors, loaded outputs
vtp ep 0 dc 0 ac 0.5
vtn en 0 dc 0 ac 0.5 180
rsp ep inp {r_source}
rsn en inn {r_source}
xdut inp inn outp outn iref_pin code3 code2 code1 code0 sense_en det_rst hold strobe beat vdd 0 navrell
XClp outp 0 cap_cmim w={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u} l={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u}
XCln outn 0 cap_cmim w={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u} l={(-0.16+sqrt(0.0256+6*c_load*1e15))/3*1u}

.csparam vsup = {vdd}
.csparam fcal = {f_cal}
.option keepopinfo

.control
set numdgt=12
let gain = vector(16)
let faults = vector(16)
let code = 0

repeat 16
  * set the code pins
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vc3 dc = vsup*b3
  alter vc2 dc = vsup*b2
  alter vc1 dc = vsup*b1
  alter vc0 dc = vsup*b0

  * one AC point at f_cal, keeping its operating point
  destroy all
  let pin = -1
  let nodep = -1
  let noden = -1
  let supply_ma = -1
  ac lin 1 $&fcal $&fcal
  let gain[code] = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))

  * Check the operating point under that AC point. A failed operating point can come back
  * as a plausible set of node voltages, so each code's own state is checked: the code pins
  * at their levels, an on bit's bank nodes at vss, an off bit's near vdd, and the supply
  * current inside 2 to 5 mA. The sentinels fail every check when no operating point was
  * written at all.
  setplot previous
  let wrong = 0
  let bit = 0
  let weight = 1
  repeat 4
    let level = floor(code/weight) - 2*floor(code/(2*weight))
    let pin = v(code$&bit)
    let nodep = v(xdut.xbank.ap$&bit)
    let noden = v(xdut.xbank.an$&bit)
    let wrong = wrong + (abs(pin - vsup*level) gt 0.05*vsup)
    let wrong = wrong + level*((nodep gt 0.05) + (noden gt 0.05))
    let wrong = wrong + (1 - level)*((nodep lt vsup/2) + (noden lt vsup/2))
    let bit = bit + 1
    let weight = 2*weight
  end
  let supply_ma = -1000*i(vsup)
  let wrong = wrong + (supply_ma lt 2) + (supply_ma gt 5)
  let faults[code] = wrong
  echo "code $&code: supply $&supply_ma mA, $&wrong state faults"
  let code = code + 1
end

* print every code's gain and the state check
let gain_code0_db = gain[0]
let gain_code1_db = gain[1]
let gain_code2_db = gain[2]
let gain_code3_db = gain[3]
let gain_code4_db = gain[4]
let gain_code5_db = gain[5]
let gain_code6_db = gain[6]
let gain_code7_db = gain[7]
let gain_code8_db = gain[8]
let gain_code9_db = gain[9]
let gain_code10_db = gain[10]
let gain_code11_db = gain[11]
let gain_code12_db = gain[12]
let gain_code13_db = gain[13]
let gain_code14_db = gain[14]
let gain_code15_db = gain[15]
let state_faults = 16*mean(faults)
print gain_code0_db gain_code1_db gain_code2_db gain_code3_db
print gain_code4_db gain_code5_db gain_code6_db gain_code7_db
print gain_code8_db gain_code9_db gain_code10_db gain_code11_db
print gain_code12_db gain_code13_db gain_code14_db gain_code15_db
print state_faults
.endc

.end
