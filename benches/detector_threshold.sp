* Comparator threshold driven from the real detector

* Defaults for hand runs
.param vdd=1.2 f_cal=2.44e9 f_clk=50e6
.param tone_level=0.20 step_db=0.01 steps=24
.param r_tank=300 c_tank=0.4p c_pin_estimate=13f

* Source amplitude that gives the tone level at the pins behind the tank RC
.param tone_pole={6.283185307179586*f_cal*r_tank*(c_tank+c_pin_estimate)}
.param tone_scale={sqrt(1+tone_pole*tone_pole)}
.param t_clk={1/f_clk}
.param t_code={4/f_clk}
.param t_start={5/f_clk}

.include ../circuits/peak_detector.sp
.include ../circuits/strongarm.sp

* Solve with KLU, which gives the same figures a little faster; the deck has no noise analysis
.option klu

* Supplies and reference
vsupply vdd 0 {vdd}
iref vdd vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* Tank source: the tone of code k is step_db*k above the level of code 0. A code lasts
* 80 ns, 195.2 tone periods at 2.44 GHz, so each step waits for the first zero crossing of
* the tone in its code, well before that code's det_rst.
.param t_zero={ceil(t_start*f_cal)/f_cal}
bstep step 0 V = {tone_level*tone_scale}*pow(10, {step_db}*max(0, floor(floor((time-{t_zero})*{f_cal}+1e-6)/({t_code}*{f_cal})+1e-9))/20)
btonep srcp 0 V = {vdd} + v(step)*sin(6.283185307179586*{f_cal}*time)
btonen srcn 0 V = {vdd} - v(step)*sin(6.283185307179586*{f_cal}*time)
rtankp srcp inp {r_tank}
ctankp inp 0 {c_tank}
rtankn srcn inn {r_tank}
ctankn inn 0 {c_tank}

* Control pins through kit buffers, in the search's clock order: sense_en rises at 10 ns, as
* after a reset, then the initial clock with
* det_rst and hold high, then for each code the tone step, det_rst, charge, strobe, and hold
* in code 0 only, so held keeps the level of code 0 and det climbs past it step by step.
vsense sense_drive 0 pwl(0 0 10n 0 10.2n {vdd})
Xbufsense sense_en sense_drive vdd 0 sg13g2_buf_1
vresetinit reset_drive reset_codes pwl(0 0 {t_start-t_clk} 0 {t_start-t_clk+200p} {vdd} {t_start} {vdd} {t_start+200p} 0)
vresetcodes reset_codes 0 pulse(0 {vdd} {t_start+0.5*t_clk} 200p 200p {0.5*t_clk-200p} {t_code})
Xbufreset det_rst reset_drive vdd 0 sg13g2_buf_1
vhold hold_drive 0 pwl(0 0 {t_start-t_clk} 0 {t_start-t_clk+200p} {vdd} {t_start} {vdd} {t_start+200p} 0
+ {t_start+3*t_clk} 0 {t_start+3*t_clk+200p} {vdd} {t_start+4*t_clk} {vdd} {t_start+4*t_clk+200p} 0)
Xbufhold hold hold_drive vdd 0 sg13g2_buf_1
vstrobe strobe_drive 0 pulse(0 {vdd} {t_start+2*t_clk} 200p 200p {t_clk-200p} {t_code})
Xbufstrobe strobe strobe_drive vdd 0 sg13g2_buf_1

* Devices under test: the detector with C_det and C_hold drives the comparator
xdetector inp inn sense_en det_rst hold det held vbn vdd 0 peak_detector
xcomparator det held strobe sense_en beat vbn vdd 0 strongarm
Xbufbeat beat_out beat vdd 0 sg13g2_buf_1

* Count the time that beat spends high, 1 V/us, so the run can stop some five codes after it rises
bhigh 0 high_time i = 0.5u*(1 + tanh(40*(v(beat) - {vdd/2})))*u(time - {t_start})
chigh high_time 0 1p
rhigh high_time 0 1G

.csparam tclk={t_clk}
.csparam tcode={t_code}
.csparam tstart={t_start}
.csparam fcal={f_cal}
.csparam nsteps={steps}
.csparam stepdb={step_db}

.control
save v(det) v(held) v(beat) v(inp) v(inn) i(vsupply) v(high_time)
let t_end = tstart+(nsteps+1)*tcode
stop when v(high_time) > 0.6
tran 4p $&t_end 0 16p
let det_minus_held = v(det)-v(held)

* Read every code whose beat was sampled before the run stopped
let t_last = time[length(time)-1]
let codes = floor((t_last-tstart-2.9*tclk)/tcode)
if codes > nsteps
  let codes = nsteps
end
echo "codes simulated: $&codes"

* The level of code 0: det before its strobe and at the end of clock 4, and held after it
let window = 2/fcal
let failed = 0
let t_strobe = tstart+2*tclk
let t1 = t_strobe-window
let det_zero = -1
meas tran det_zero avg v(det) from=$&t1 to=$&t_strobe
let t2 = tstart+4*tclk
let t1 = t2-window
let det_hold = -1
meas tran det_hold avg v(det) from=$&t1 to=$&t2
let t1 = tstart+4*tclk+2n
let t2 = t1+2n
let held_level = -1
meas tran held_level avg v(held) from=$&t1 to=$&t2
let tone_pp = -1
meas tran tone_pp pp v(inp) from=$&t1 to=$&t2
foreach name det_zero det_hold held_level tone_pp
  if $name < 0
    echo "measure $name failed"
    let failed = failed+1
  end
end

* At each strobe, how far det has climbed above the level of code 0, which is what the
* search compares, det minus held at the comparator's inputs, and beat one clock later
let last_low = -1
let first_high = -1
let input_at_beat = -1
let reversals = 0
let k = 1
while k <= codes
  let t_strobe = tstart+k*tcode+2*tclk
  let t1 = t_strobe-window
  let det_k = -1
  meas tran det_k avg v(det) from=$&t1 to=$&t_strobe
  let diff = -1
  meas tran diff avg det_minus_held from=$&t1 to=$&t_strobe
  let t_beat = t_strobe+0.9*tclk
  let beat_level = -1
  meas tran beat_level find v(beat) at=$&t_beat
  * A low beat can read a few hundred nV below zero, so only the seed counts as a failure.
  if beat_level < -0.5
    let failed = failed+1
  end
  if det_k < 0
    let failed = failed+1
  end
  let rise_mv = 1000*(det_k-det_zero)
  let diff_mv = 1000*diff
  let beat_high = 0
  if beat_level > 0.6
    let beat_high = 1
  end
  echo "code $&k: det above code 0 $&rise_mv mV, det minus held $&diff_mv mV, beat $&beat_high"
  if beat_high = 1
    if first_high < 0
      let first_high = rise_mv
      let input_at_beat = diff_mv
    end
  else
    if first_high < 0
      let last_low = rise_mv
    else
      let reversals = reversals+1
    end
  end
  let k = k+1
end

* The threshold lies between the last rise without beat and the first with it.
* Either end missing leaves the threshold unmeasured, which the check of failures reports.
if first_high < 0
  echo "no step made beat rise"
  let failed = failed+1
end
if last_low < 0
  echo "beat rose at the first step"
  let failed = failed+1
end
let threshold = (last_low+first_high)/2
let resolution = first_high-last_low
if failed = 0
  echo "chain_threshold_mv = $&threshold"
  echo "chain_resolution_mv = $&resolution"
  echo "chain_reversals = $&reversals"
end
let pedestal = 1000*(held_level-det_hold)
let tone_v = tone_pp/2
echo "chain_held_level_v = $&held_level"
echo "chain_pedestal_mv = $&pedestal"
echo "chain_input_at_beat_mv = $&input_at_beat"
echo "chain_tone_v = $&tone_v"
echo "measure_failures = $&failed"
.endc
.end
