* Comparator offset

.param vdd=1.2 f_clk=50e6
.param level=0.25 e0=3m
.param sweep_start=0 sweep_step=0.2m sweep_count=30
.param period={4/f_clk} t_enable=50n t_first=200n
.param t_stop={t_first + (sweep_count + 1)*period}

.include ../circuits/strongarm.sp

* Supplies
Vdut vdd 0 {vdd}
Vaux vdd_aux 0 {vdd}

* Reference diode of the tail mirror
Iref vdd_aux vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* Control pins through kit buffers
Vstrobe strobe_src 0 PULSE(0 {vdd} {t_first} 200p 200p {1/f_clk - 200p} {period})
Venable enable_src 0 PWL(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
XBstrobe strobe strobe_src vdd_aux 0 sg13g2_buf_1
XBenable sense_en enable_src vdd_aux 0 sg13g2_buf_1

* Input level and a difference that ramps by sweep_step per strobe period
Vdiff diff 0 PWL(0 {sweep_start} {t_first} {sweep_start}
+ {t_first + sweep_count*period} {sweep_start + sweep_count*sweep_step})
Bdet det_src 0 V = {level} + v(diff)/2
Bheld held_src 0 V = {level} - v(diff)/2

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
Vp_stop p_stop 0 {t_stop}
Vp_count p_count 0 {sweep_count}
Vp_vdd p_vdd 0 {vdd}
Vp_e0 p_e0 0 {e0}

.save v(det) v(held) v(beat)
.save v(p_period) v(p_first) v(p_stop) v(p_count) v(p_vdd) v(p_e0)

.control
set numdgt=12

* Sweep each level three times, each pass finer and over the bracket of the pass before
foreach value 0.25 0.6
  let low = 0
  let high = 0
  let failed = 0
  foreach pass 0 1 2
    alterparam level = $value
    if $pass = 0
      let start = 0
      let step = 1m
      let count = 6
    else
      if $pass = 1
        let step = 0.1m
      else
        let step = 0.02m
      end
      let start = low - 1.5*step
      let count = ceil((high - low)/step) + 3
    end
    alterparam sweep_start = $&start
    alterparam sweep_step = $&step
    alterparam sweep_count = $&count
    reset
    echo "level $value V, pass $pass, $&count steps of $&step V from $&start V"
    op
    let t_stop = v(p_stop)
    tran 0.1n $&t_stop 0 5n
    linearize v(det) v(held) v(beat) v(p_period) v(p_first) v(p_count) v(p_vdd) v(p_e0)
    let period = v(p_period)[0]
    let t_first = v(p_first)[0]
    let half = v(p_vdd)[0]/2
    let e0 = v(p_e0)[0]
    let grid = time[1] - time[0]

    * Find the first strobe that turns beat high; the first must leave it low
    let k = 0
    let found = 0
    let before = 0
    while k <= count
      let edge = t_first + k*period
      let at_sample = floor((edge + 20n)/grid + 0.5)
      let at_input = floor((edge - 0.2n)/grid + 0.5)
      let now = v(det)[at_input] - v(held)[at_input]
      if found = 0
        if v(beat)[at_sample] > half
          if k = 0
            echo "beat high at the first strobe of pass $pass"
            let failed = failed + 1
          else
            let low = before
            let high = now
          end
          let found = 1
        end
      end
      let before = now
      let k = k + 1
    end
    if found = 0
      echo "no strobe turned beat high in pass $pass"
      let failed = failed + 1
    end
  end

  * Report the fine pass unless a pass missed the threshold
  let threshold = (low + high)/2
  if failed = 0
    if $value < 0.5
      let offset_mv = (threshold - e0)*1000
      let threshold_low_mv = threshold*1000
      print offset_mv threshold_low_mv
    else
      let offset_high_mv = (threshold - e0)*1000
      let threshold_high_mv = threshold*1000
      print offset_high_mv threshold_high_mv
    end
  end
end
.endc

.end
