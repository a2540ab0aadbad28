* Bank tank
.param vdd=1.2 coil_q=6 c_load=0.4e-12 f_cal=2.44e9
.param c_stand=0.30e-12
.param c_load_um = {(-0.16+sqrt(0.0256+6*c_load*1e15))/3}
.param c_stand_um = {(-0.16+sqrt(0.0256+6*c_stand*1e15))/3}

.include ../circuits/coil.sp
.include ../circuits/bank_switch.sp
.include ../circuits/cap_bank.sp

Vdd vdd 0 {vdd}

* code pins through kit buffers
Vcode3 cin3 0 dc 0
Vcode2 cin2 0 dc 0
Vcode1 cin1 0 dc 0
Vcode0 cin0 0 dc 0
Xbuf3 code3 cin3 vdd 0 sg13g2_buf_1
Xbuf2 code2 cin2 vdd 0 sg13g2_buf_1
Xbuf1 code1 cin1 vdd 0 sg13g2_buf_1
Xbuf0 code0 cin0 vdd 0 sg13g2_buf_1

* tank with the LNA stand-in
Xldp outp vdd coil l_coil=4.5n
Xldn outn vdd coil l_coil=4.5n
XClp outp 0 cap_cmim w={c_load_um*1u} l={c_load_um*1u}
XCln outn 0 cap_cmim w={c_load_um*1u} l={c_load_um*1u}
XCsp outp 0 cap_cmim w={c_stand_um*1u} l={c_stand_um*1u}
XCsn outn 0 cap_cmim w={c_stand_um*1u} l={c_stand_um*1u}
XRsp outp vdd 0 rppd w=1u l=7.53u
XRsn outn vdd 0 rppd w=1u l=7.53u
Xbank outp outn code3 code2 code1 code0 vdd 0 cap_bank

* differential drive
Idrp outp 0 dc 0 ac 1m
Idrn outn 0 dc 0 ac 1m 180

* the bank alone between differential voltage sources
Vsolop solop 0 dc {vdd} ac 0.5
Vsolon solon 0 dc {vdd} ac 0.5 180
Xsolo solop solon code3 code2 code1 code0 vdd 0 cap_bank

.csparam vsup = {vdd}
.csparam fcal = {f_cal}
.save v(outp) v(outn) v(solop) v(solon) i(vsolop)
.save v(xsolo.ap3) v(xsolo.ap2) v(xsolo.ap1) v(xsolo.ap0)
.save v(xsolo.an3) v(xsolo.an2) v(xsolo.an1) v(xsolo.an0)

.control
set numdgt=12
let omega = 2*pi*fcal
let fpeak = vector(16)
let cbank = vector(16)
let offratio = vector(4)
let switchq = vector(4)
let tankq = vector(2)
let code = 0

repeat 16
  * set the code pins
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter @vcode3[dc] = vsup*b3
  alter @vcode2[dc] = vsup*b2
  alter @vcode1[dc] = vsup*b1
  alter @vcode0[dc] = vsup*b0

  * find the peak on a 10 MHz grid
  ac lin 141 1.8e9 3.2e9
  let vd = mag(v(outp)-v(outn))
  let top = vd ge vecmax(vd)
  let fcoarse = floor(vecmax(top*real(frequency))/1e6 + 0.5)*1e6
  let fstart = fcoarse - 15e6
  let fstop = fcoarse + 15e6

  * refine it on a 1 MHz grid
  ac lin 31 $&fstart $&fstop
  let vd = mag(v(outp)-v(outn))
  let top = vd ge vecmax(vd)
  let at = vecmax(top*vector(31))
  let fpeak[code] = real(frequency[at])
  * Take the vertex of the parabola through the best grid point and its neighbours,
  * so that the steps between codes carry no 1 MHz rounding.
  if (at gt 0) & (at lt 30)
    let below = vd[at-1]
    let centre = vd[at]
    let above = vd[at+1]
    let fpeak[code] = fpeak[code] + 0.5e6*(below-above)/(below-2*centre+above)
  else
    echo "code $&code: peak on the edge of the fine sweep"
  end
  let fnow = fpeak[code]
  echo "code $&code: peak at $&fnow Hz"

  * read the bank alone at f_cal
  ac lin 1 $&fcal $&fcal
  let cbank[code] = imag(-i(vsolop)/v(solop))/omega
  if code eq 0
    let bit = 0
    repeat 4
      let sidep = real(1 - v(xsolo.ap$&bit)/v(solop))
      let siden = real(1 - v(xsolo.an$&bit)/v(solon))
      let offratio[bit] = sidep*(sidep ge siden) + siden*(sidep lt siden)
      let bit = bit + 1
    end
  end
  if code eq 15
    let bit = 0
    repeat 4
      let path = 1/(1 - v(xsolo.ap$&bit)/v(solop))
      let sidep = real(path)/imag(path)
      let path = 1/(1 - v(xsolo.an$&bit)/v(solon))
      let siden = real(path)/imag(path)
      let switchq[bit] = sidep*(sidep le siden) + siden*(sidep gt siden)
      let bit = bit + 1
    end
  end

  * measure the 3 dB bandwidth at codes 7 and 8
  if (code eq 7) | (code eq 8)
    ac lin 701 1.8e9 3.2e9
    let vd = mag(v(outp)-v(outn))
    let edge = vecmax(vd)/sqrt(2)
    let inside = vd ge edge
    let index = vector(701)
    let first = vecmin(inside*index + (1-inside)*701)
    let last = vecmax(inside*index)
    if (first gt 0) & (last lt 700)
      let fbelow = real(frequency[first-1]) + 2e6*(edge-vd[first-1])/(vd[first]-vd[first-1])
      let fabove = real(frequency[last]) + 2e6*(vd[last]-edge)/(vd[last]-vd[last+1])
      let tankq[code-7] = fpeak[code]/(fabove-fbelow)
    else
      echo "code $&code: 3 dB band runs off the sweep"
    end
  end

  let code = code + 1
end

* derive the figures
let steps = fpeak[0,14] - fpeak[1,15]
let f_code0_ghz = fpeak[0]/1e9
let f_code15_ghz = fpeak[15]/1e9
let step_max_mhz = vecmax(steps)/1e6
let step_min_mhz = vecmin(steps)/1e6
let c_code0_pf = cbank[0]*1e12
let c_code15_pf = cbank[15]*1e12
let switched_pf = c_code15_pf - c_code0_pf
let off_ratio_max = vecmax(offratio)
let off_ratio_bit0 = offratio[0]
let off_ratio_bit1 = offratio[1]
let off_ratio_bit2 = offratio[2]
let off_ratio_bit3 = offratio[3]
let switch_q_min = vecmin(switchq)
let switch_q_bit0 = switchq[0]
let switch_q_bit1 = switchq[1]
let switch_q_bit2 = switchq[2]
let switch_q_bit3 = switchq[3]
let tank_q = vecmin(tankq)
print f_code0_ghz f_code15_ghz switched_pf c_code0_pf c_code15_pf
print step_max_mhz step_min_mhz
print off_ratio_max off_ratio_bit0 off_ratio_bit1 off_ratio_bit2 off_ratio_bit3
print switch_q_min switch_q_bit0 switch_q_bit1 switch_q_bit2 switch_q_bit3
print tank_q
.endc

.end
