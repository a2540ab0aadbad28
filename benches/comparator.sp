* Comparator threshold

.param vdd=1.2 f_clk=50e6
.param cm_low=0.25 cm_high=0.6 e0=3m
.param sweep_start=0 sweep_step=0.1m sweep_count=60
.param period={5/f_clk} t_enable=100n t_first=400n
.param t_high={t_first + (sweep_count + 6)*period}
.param t_resolve={t_high + (sweep_count + 2)*period}
.param t_off={t_resolve + 24*period}
.param t_stop={t_off + 8*period}

.include ../circuits/strongarm.sp

* Supplies
Vdut vdd 0 {vdd}
Vaux vdd_aux 0 {vdd}

* Reference diode of the tail mirror
Iref vdd_aux vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* Control pins through kit buffers
* The strobe gate drops the two strobes before each resolution test, so the inputs settle first.
Vstrobe strobe_raw 0 PULSE(0 {vdd} {t_first} 200p 200p {1/f_clk - 200p} {period})
Vgate strobe_gate 0 PWL(0 1
+ {t_resolve + 1*period + 30n} 1 {t_resolve + 1*period + 31n} 0 {t_resolve + 3*period + 50n} 0 {t_resolve + 3*period + 51n} 1
+ {t_resolve + 6*period + 30n} 1 {t_resolve + 6*period + 31n} 0 {t_resolve + 8*period + 50n} 0 {t_resolve + 8*period + 51n} 1
+ {t_resolve + 13*period + 30n} 1 {t_resolve + 13*period + 31n} 0 {t_resolve + 15*period + 50n} 0 {t_resolve + 15*period + 51n} 1
+ {t_resolve + 18*period + 30n} 1 {t_resolve + 18*period + 31n} 0 {t_resolve + 20*period + 50n} 0 {t_resolve + 20*period + 51n} 1)
Bstrobe strobe_src 0 V = v(strobe_raw)*v(strobe_gate)
Venable enable_src 0 PWL(0 0 {t_enable} 0 {t_enable + 200p} {vdd} {t_off} {vdd} {t_off + 200p} 0)
XBstrobe strobe strobe_src vdd_aux 0 sg13g2_buf_1
XBenable sense_en enable_src vdd_aux 0 sg13g2_buf_1

* Input level and difference
* Each sweep ramps the difference by sweep_step per strobe period, so every strobe sees a new value.
Vlevel level 0 PWL(0 {cm_low} {t_high - 4*period} {cm_low} {t_high - 3.5*period} {cm_high}
+ {t_resolve + 11*period + 30n} {cm_high} {t_resolve + 11*period + 40n} {cm_low})
Vdiff diff 0 PWL(0 {sweep_start}
+ {t_first} {sweep_start}
+ {t_first + sweep_count*period} {sweep_start + sweep_count*sweep_step}
+ {t_first + (sweep_count + 2)*period} {sweep_start}
+ {t_high} {sweep_start}
+ {t_high + sweep_count*period} {sweep_start + sweep_count*sweep_step}
+ {t_resolve - 1*period + 25n} {sweep_start + sweep_count*sweep_step}
+ {t_resolve - 1*period + 26n} 0
+ {t_resolve + 1*period + 25n} 0
+ {t_resolve + 1*period + 26n} {e0 + 0.5m}
+ {t_resolve + 5*period + 25n} {e0 + 0.5m}
+ {t_resolve + 5*period + 26n} {2*e0}
+ {t_resolve + 6*period + 25n} {2*e0}
+ {t_resolve + 6*period + 26n} {e0 - 0.5m}
+ {t_resolve + 11*period + 25n} {e0 - 0.5m}
+ {t_resolve + 11*period + 26n} 0
+ {t_resolve + 13*period + 25n} 0
+ {t_resolve + 13*period + 26n} {e0 + 0.5m}
+ {t_resolve + 17*period + 25n} {e0 + 0.5m}
+ {t_resolve + 17*period + 26n} {2*e0}
+ {t_resolve + 18*period + 25n} {2*e0}
+ {t_resolve + 18*period + 26n} {e0 - 0.5m})
Bdet det_src 0 V = v(level) + v(diff)/2
Bheld held_src 0 V = v(level) - v(diff)/2

* Detector nodes
Rdet det_src det 20k
Rheld held_src held 20k
XCdet det 0 cap_cmim w=25.77u l=25.77u
XCheld held 0 cap_cmim w=25.77u l=25.77u

* Device under test and its load
Xdut det held strobe sense_en beat vbn vdd 0 strongarm
XBbeat beat_out beat vdd_aux 0 sg13g2_buf_1

.ic v(beat)=0 v(xdut.beat_b)={vdd}

* Parameters read back by the control section
Vp_period p_period 0 {period}
Vp_first p_first 0 {t_first}
Vp_high p_high 0 {t_high}
Vp_resolve p_resolve 0 {t_resolve}
Vp_off p_off 0 {t_off}
Vp_stop p_stop 0 {t_stop}
Vp_count p_count 0 {sweep_count}
Vp_vdd p_vdd 0 {vdd}
Vp_e0 p_e0 0 {e0}

.save v(det) v(held) v(beat) v(strobe) i(Vdut)
.save v(p_period) v(p_first) v(p_high) v(p_resolve) v(p_off) v(p_stop) v(p_count) v(p_vdd) v(p_e0)

.control
set numdgt=12
op
let t_stop = v(p_stop)
tran 0.1n $&t_stop 0 5n

* Resample on a uniform grid so that every time maps to an index
linearize v(det) v(held) v(beat) v(strobe) i(Vdut) v(p_period) v(p_first) v(p_high) v(p_resolve) v(p_off) v(p_count) v(p_vdd) v(p_e0)
let period = v(p_period)[0]
let t_first = v(p_first)[0]
let t_high = v(p_high)[0]
let t_resolve = v(p_resolve)[0]
let t_off = v(p_off)[0]
let count = v(p_count)[0]
let supply = v(p_vdd)[0]
let e0 = v(p_e0)[0]
let half = supply/2
let step = time[1] - time[0]
let difference = (v(det) - v(held))*1000

* Find the threshold of each sweep between the strobes either side of the first flip
echo "sweeps at the low and the high input level"
let sweep = 0
while sweep < 2
  let start = t_first
  if sweep = 1
    let start = t_high
  end
  let k = 0
  let found = 0
  let flips = 0
  let last = -1
  let before = 0
  let threshold = 0
  while k <= count
    let edge = start + k*period
    let at_sample = floor((edge + 20n)/step + 0.5)
    let at_input = floor((edge - 0.2n)/step + 0.5)
    let now = difference[at_input]
    let high = 0
    if v(beat)[at_sample] > half
      let high = 1
    end
    if last >= 0
      if high <> last
        let flips = flips + 1
        if found = 0
          let threshold = (before + now)/2
          let found = 1
        end
      end
    end
    let last = high
    let before = now
    let k = k + 1
  end
  let threshold_mv = threshold
  print threshold_mv
  if sweep = 0
    let threshold_low_mv = threshold
    let flips_low = flips
    print threshold_low_mv flips_low
  else
    let threshold_high_mv = threshold
    let flips_high = flips
    print threshold_high_mv flips_high
  end
  let sweep = sweep + 1
end

* Time the strobe-to-beat delay at e0 + 0.5 mV (rising) and e0 - 0.5 mV (falling)
echo "resolution tests"
let resolve_ns = 0
let resolve_fall_ns = 0
let resolve_overdrive_mv = 1
let test = 0
while test < 4
  let edge = t_resolve + floor(test/2)*12*period + 4*period
  let direction = 1
  if test % 2 = 1
    let edge = edge + 5*period
    let direction = -1
  end
  let at_input = floor((edge - 0.2n)/step + 0.5)
  let drive = direction*(difference[at_input] - e0*1000)
  if drive < resolve_overdrive_mv
    let resolve_overdrive_mv = drive
  end
  let index = floor((edge - 2n)/step + 0.5)
  let last_index = index + floor(period/step) - 20
  let strobe_time = 0
  let beat_time = 0
  while index < last_index
    let a = v(strobe)[index] - half
    let b = v(strobe)[index + 1] - half
    if strobe_time = 0
      if a < 0
        if b >= 0
          let strobe_time = time[index] + step*a/(a - b)
        end
      end
    end
    let a = direction*(v(beat)[index] - half)
    let b = direction*(v(beat)[index + 1] - half)
    if beat_time = 0
      if a < 0
        if b >= 0
          let beat_time = time[index] + step*a/(a - b)
        end
      end
    end
    let index = index + 1
  end
  let delay = period*1e9
  if beat_time > 0
    let delay = (beat_time - strobe_time)*1e9
  end
  if direction > 0
    if delay > resolve_ns
      let resolve_ns = delay
    end
  else
    if delay > resolve_fall_ns
      let resolve_fall_ns = delay
    end
  end
  let test = test + 1
end
print resolve_ns resolve_fall_ns resolve_overdrive_mv

* Check that beat holds from the sample point to the next strobe
let hold_errors = 0
let k = 0
while k < 24
  let edge = t_resolve + k*period
  let early = floor((edge + 20n)/step + 0.5)
  let late = floor((edge + period - 1n)/step + 0.5)
  if abs(v(beat)[early] - v(beat)[late]) > half
    let hold_errors = hold_errors + 1
  end
  let k = k + 1
end
print hold_errors

* Measure the kickback at the first resolution strobe, where the inputs have settled
let edge = t_resolve + 4*period
let before = floor((edge - 0.5n)/step + 0.5)
let from = floor(edge/step + 0.5)
let to = floor((edge + 10n)/step + 0.5)
let det_step = vecmax(v(det)[from,to]) - v(det)[before]
let det_dip = vecmin(v(det)[from,to]) - v(det)[before]
if abs(det_dip) > abs(det_step)
  let det_step = det_dip
end
let held_step = vecmax(v(held)[from,to]) - v(held)[before]
let held_dip = vecmin(v(held)[from,to]) - v(held)[before]
if abs(held_dip) > abs(held_step)
  let held_step = held_dip
end
let kick_det_mv = det_step*1000
let kick_held_mv = held_step*1000
let kick_diff_mv = kick_det_mv - kick_held_mv
print kick_det_mv kick_held_mv kick_diff_mv

* Average the supply current with strobes running and with sense_en low
let from = floor((t_first + 10*period)/step + 0.5)
let to = floor((t_first + 20*period)/step + 0.5)
let sense_current_ua = -mean(i(Vdut)[from,to])*1e6
let from = floor((t_off + 3*period)/step + 0.5)
let to = floor((t_off + 8*period)/step + 0.5)
let off_current_ua = -mean(i(Vdut)[from,to])*1e6
print sense_current_ua off_current_ua
.endc

.end
