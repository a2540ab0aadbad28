* Detector slope

* Defaults for hand runs
.param vdd=1.2 f_cal=2.44e9 f_clk=50e6
* The search compares codes from about 5 dB below the typical peak level, the lowest that the
* slow corners' search reaches, up to the highest peak level of the fast corner.
.param tone_low=0.12 tone_high=0.24 step_db=1
.param r_tank=300 c_tank=0.4p c_pin_estimate=13f
.param sense_level=1

* Source amplitude that gives the tone level at the pins behind the tank RC
.param tone_pole={2*3.141592653589793*f_cal*r_tank*(c_tank+c_pin_estimate)}
.param tone_scale={sqrt(1+tone_pole*tone_pole)}
.param step_ratio={exp(step_db*ln(10)/20)}
.param t_clk={1/f_clk}

* Amplitude steps fall on whole tone periods, so each added sine stays in phase. They come
* early in clock 1, after held has been measured and before det_rst, because the comparator
* couples det onto the floating C_hold.
.param t_code1={ceil(13.25*t_clk*f_cal)/f_cal}
.param t_code2={ceil(17.25*t_clk*f_cal)/f_cal}
.param t_code3={ceil(21.25*t_clk*f_cal)/f_cal}
.param amp0={tone_high*tone_scale}
.param amp1={tone_high*(step_ratio-1)*tone_scale}
.param amp2={(tone_low-tone_high*step_ratio)*tone_scale}
.param amp3={tone_low*(step_ratio-1)*tone_scale}

.include ../circuits/peak_detector.sp
.include ../circuits/strongarm.sp

* Supplies and reference
vsupply vdd 0 {vdd}
vmeas vdd vdd_block 0
iref vdd vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* Tank source, positive side
vtonep0 srcp tonep1 sin(0 {amp0} {f_cal} 0 0 0)
vtonep1 tonep1 tonep2 sin(0 {amp1} {f_cal} {t_code1} 0 0)
vtonep2 tonep2 tonep3 sin(0 {amp2} {f_cal} {t_code2} 0 0)
vtonep3 tonep3 tonep4 sin(0 {amp3} {f_cal} {t_code3} 0 0)
vdcp tonep4 0 dc {vdd} ac 1
rtankp srcp tankp {r_tank}
ctankp tankp 0 {c_tank}
vprobep tankp inp 0

* Tank source, negative side
vtonen0 srcn tonen1 sin(0 {-amp0} {f_cal} 0 0 0)
vtonen1 tonen1 tonen2 sin(0 {-amp1} {f_cal} {t_code1} 0 0)
vtonen2 tonen2 tonen3 sin(0 {-amp2} {f_cal} {t_code2} 0 0)
vtonen3 tonen3 tonen4 sin(0 {-amp3} {f_cal} {t_code3} 0 0)
vdcn tonen4 0 dc {vdd} ac 1 180
rtankn srcn tankn {r_tank}
ctankn tankn 0 {c_tank}
vproben tankn inn 0

* Control pins through kit buffers
vsense sense_drive 0 pwl(0 {vdd*sense_level} 1u {vdd*sense_level})
Xbufsense sense_en sense_drive vdd 0 sg13g2_buf_1
vresetinit reset_drive reset_codes pwl(0 0 {8*t_clk} 0 {8*t_clk+200p} {vdd} {9*t_clk} {vdd} {9*t_clk+200p} 0)
vresetcodes reset_codes 0 pulse(0 {vdd} {9.5*t_clk} 200p 200p {0.5*t_clk-200p} {4*t_clk})
Xbufreset det_rst reset_drive vdd 0 sg13g2_buf_1
vhold hold_drive 0 pwl(0 0 {5*t_clk} 0 {5*t_clk+200p} {vdd} {9*t_clk} {vdd} {9*t_clk+200p} 0
+ {12*t_clk} 0 {12*t_clk+200p} {vdd} {13*t_clk} {vdd} {13*t_clk+200p} 0
+ {16*t_clk} 0 {16*t_clk+200p} {vdd} {17*t_clk} {vdd} {17*t_clk+200p} 0)
Xbufhold hold hold_drive vdd 0 sg13g2_buf_1

* Device under test, loaded by the comparator with its strobe held low
xdetector inp inn sense_en det_rst hold det held vbn vdd_block 0 peak_detector
vstrobe strobe 0 0
xcomparator det held strobe sense_en beat vbn vdd 0 strongarm

.csparam tclk={t_clk}
.csparam fcal={f_cal}

.control
* Set the windows: whole tone periods at the end of a clock
let window = 2/fcal
let tref1 = 5*tclk
let tref2 = 8*tclk
let tinit = 9*tclk
let tcode0 = 9*tclk
let tcode1 = 13*tclk
let tcode2 = 17*tclk
let tcode3 = 21*tclk
let tdroop = 24*tclk
let tend = 96*tclk

* Run the code sequence with the tone on, up to the end of the droop window
save v(det) v(held) v(inp) i(vmeas)
let tstop = tend+1n
tran 4p $&tstop 0 16p

* Seed every result so that a failed measure shows
let failed = 0
let ref_det = -1
let ref_held = -1
let reset_det = -1
let reset_held = -1
let high_a = -1
let high_b = -1
let low_a = -1
let low_b = -1
let settle_det = -1
let settle_held = -1
let held_a = -1
let held_b = -1
let droop_start = -1
let droop_end = -1
let idd_on = -1
let tone_high_pp = -1
let tone_low_pp = -1

* Measure the settled levels of the reference clocks
let t1 = tref1-window
meas tran ref_det avg v(det) from=$&t1 to=$&tref1
let t1 = tref2-window
meas tran ref_held avg v(held) from=$&t1 to=$&tref2

* Measure the reset levels
let t2 = tinit-1n
meas tran reset_held avg v(held) from=$&t2 to=$&tinit
let t3 = tcode2+tclk
let t2 = t3-1n
meas tran reset_det avg v(det) from=$&t2 to=$&t3

* Measure det at the end of each code's strobe clock
let t3 = tcode0+3*tclk
let t2 = t3-window
meas tran high_a avg v(det) from=$&t2 to=$&t3
let t3 = tcode1+3*tclk
let t2 = t3-window
meas tran high_b avg v(det) from=$&t2 to=$&t3
let t3 = tcode2+3*tclk
let t2 = t3-window
meas tran low_a avg v(det) from=$&t2 to=$&t3
let t3 = tcode3+3*tclk
let t2 = t3-window
meas tran low_b avg v(det) from=$&t2 to=$&t3

* Measure held 2 to 4 ns after each clock 4, once hold has fallen, so the pedestal counts
let t2 = tcode0+4*tclk+2n
let t3 = t2+2n
meas tran held_a avg v(held) from=$&t2 to=$&t3
let t2 = tcode1+4*tclk+2n
let t3 = t2+2n
meas tran held_b avg v(held) from=$&t2 to=$&t3

* Measure the droop with hold low, at two strobes 1.44 us apart with det at the same level
let t2 = tdroop-window
meas tran droop_start avg v(held) from=$&t2 to=$&tdroop
let t2 = tend-window
meas tran droop_end avg v(held) from=$&t2 to=$&tend

* Measure supply current over one whole code and the tone at the pins
let t3 = tcode2+4*tclk
meas tran idd_on avg i(vmeas) from=$&tcode2 to=$&t3
let t3 = tcode1+3*tclk
let t2 = t3-window
meas tran tone_high_pp pp v(inp) from=$&t2 to=$&t3
let t3 = tcode2+3*tclk
let t2 = t3-window
meas tran tone_low_pp pp v(inp) from=$&t2 to=$&t3

* Check that every measure found a value
foreach name ref_det ref_held reset_det reset_held high_a high_b low_a low_b held_a held_b droop_start droop_end tone_high_pp tone_low_pp
  if $name < 0
    echo "measure $name failed"
    let failed = failed+1
  end
end
if idd_on < 0
  let failed = failed+1
end

* Report the transient figures
let slope_high = 1000*(high_b-high_a)
let slope_low = 1000*(low_b-low_a)
let slope = slope_low
if slope_high < slope_low
  let slope = slope_high
end
let det_error_signed = 1000*(high_a-ref_det)
let hold_error_signed = 1000*(held_a-ref_held)
echo "det_settle_signed_mv = $&det_error_signed"
echo "hold_settle_signed_mv = $&hold_error_signed"
let det_error = abs(det_error_signed)
let hold_error = abs(hold_error_signed)
let droop_signed = 1000*(droop_start-droop_end)
echo "held_droop_signed_mv = $&droop_signed"
let droop = 1000*abs(droop_start-droop_end)
let reset_level = reset_det
if reset_held > reset_det
  let reset_level = reset_held
end
let idd_on_ua = 1e6*idd_on
let tone_high_v = tone_high_pp/2
let tone_low_v = tone_low_pp/2
echo "detector_slope_mv_db = $&slope"
echo "slope_low_mv_db = $&slope_low"
echo "slope_high_mv_db = $&slope_high"
echo "reset_level_v = $&reset_level"
echo "reset_det_v = $&reset_det"
echo "reset_held_v = $&reset_held"
echo "det_low_v = $&low_a"
let reset_margin = 1000*(low_a-reset_level)
echo "reset_margin_mv = $&reset_margin"
echo "det_top_v = $&high_a"
echo "det_high_v = $&high_b"
echo "held_high_v = $&held_b"
echo "det_settle_error_mv = $&det_error"
echo "hold_settle_error_mv = $&hold_error"
echo "held_droop_mv = $&droop"
echo "sense_current_ua = $&idd_on_ua"
echo "tone_low_v = $&tone_low_v"
echo "tone_high_v = $&tone_high_v"
echo "measure_failures = $&failed"

* Measure the input load at the tone, block on
save i(vprobep) v(inp)
ac lin 1 $&fcal $&fcal
let cin = imag(i(vprobep)/v(inp))/(2*pi*fcal)
let cin_on = 1e15*cin
echo "cin_on_ff = $&cin_on"
* A shell variable carries the figure past the plots of the next analyses
set cin_on_value = "$&cin_on"

* Measure the input load and the leakage with sense_en low
alterparam sense_level=0
reset
ac lin 1 $&fcal $&fcal
let cin = imag(i(vprobep)/v(inp))/(2*pi*fcal)
let cin_off = 1e15*cin
echo "cin_off_ff = $&cin_off"
let cin_shift = abs( $cin_on_value - cin_off )
echo "cin_shift_ff = $&cin_shift"
save i(vmeas)
tran 4p 20n 0 16p
let idd_off = -1
let t2 = 20n-40/fcal
meas tran idd_off avg i(vmeas) from=$&t2 to=20n
let idd_off_ua = 1e6*idd_off
echo "off_current_ua = $&idd_off_ua"
.endc
.end
