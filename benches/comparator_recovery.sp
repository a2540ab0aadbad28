* Comparator recovery from the det reset

.param vdd=1.2 f_clk=50e6
.param level=0.3 reset_level=0.25 e0=3m
.param sweep_start=-24m sweep_step=1m sweep_count=48
.param period={4/f_clk} t_enable=100n t_first=400n
.param t_stop={t_first + (sweep_count + 1)*period}

.include ../circuits/strongarm.sp

* Supplies
Vdut vdd 0 {vdd}
Vaux vdd_aux 0 {vdd}

* Reference diode of the tail mirror
Iref vdd_aux vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* Clocks of each code
* det_rst is high in the second half of clock 1 and the strobe in clock 3, 20 ns after det_rst
* falls.
Vreset reset 0 PULSE(0 1 {t_first + 0.5/f_clk} 200p 200p {0.5/f_clk - 200p} {period})
Vstrobe strobe_src 0 PULSE(0 {vdd} {t_first + 2/f_clk} 200p 200p {1/f_clk - 200p} {period})
Venable enable_src 0 PWL(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
XBstrobe strobe strobe_src vdd_aux 0 sg13g2_buf_1
XBenable sense_en enable_src vdd_aux 0 sg13g2_buf_1

* Step det by sweep_step per code
* The step is taken in the middle of the reset, while det sits at the reset level, so det
* returns straight to its new value at the start of clock 2.
Bstair stair 0 V = {sweep_start} + {sweep_step}*max(0, floor((time - {t_first} - {0.75/f_clk})/{period}))
Bdet det_src 0 V = v(reset)*{reset_level} + (1 - v(reset))*({level} + v(stair))

* Detector nodes
* det is driven by the rectifier's followers, held by the hold switch.
Rdet det_src det 300
Rheld held_src held 20k
Vheld held_src 0 {level}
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
Vp_start p_start 0 {sweep_start}
Vp_step p_step 0 {sweep_step}
Vp_vdd p_vdd 0 {vdd}
Vp_e0 p_e0 0 {e0}

.save v(det) v(held) v(beat)
.save v(p_period) v(p_first) v(p_stop) v(p_count) v(p_start) v(p_step) v(p_vdd) v(p_e0)

.control
set numdgt=12
set found_low = 0
set found_high = 0
set result_low = 0
set result_high = 0

* Sweep det upward at each held level, coarse over 48 mV, then in 0.1 mV steps
* The coarse pass is wide because the reset excursion couples onto held through its
* 20 kohm, so the difference at the strobe differs from the set one by several mV.
foreach value 0.3 0.6
  set fine_start = 0
  set found_coarse = 0
  foreach pass 0 1
    alterparam level = $value
    if $pass = 0
      alterparam sweep_start = -24m
      alterparam sweep_step = 1m
      alterparam sweep_count = 48
    else
      alterparam sweep_start = $fine_start
      alterparam sweep_step = 0.1m
      alterparam sweep_count = 24
    end
    reset
    echo "held at $value V, pass $pass"
    op
    let t_stop = v(p_stop)
    * A 1 ns step ceiling stopped with a time step too small at a strobe at slow_cold.
    tran 0.1n $&t_stop 0 0.5n
    linearize v(det) v(held) v(beat) v(p_period) v(p_first) v(p_count) v(p_start) v(p_step) v(p_vdd) v(p_e0)
    let period = v(p_period)[0]
    let t_first = v(p_first)[0]
    let count = v(p_count)[0]
    let start = v(p_start)[0]
    let pitch = v(p_step)[0]
    let half = v(p_vdd)[0]/2
    let step = time[1] - time[0]
    let centre = v(p_e0)[0]*1000

* Find the first code that sets beat, and count later reversals
    let k = 0
    let found = 0
    let reversals = 0
    let last = 0
    let before = 0
    let threshold = 0
    let restart = 0
    while k <= count
      let edge = t_first + k*period + period/2
      let at_sample = floor((edge + 15n)/step + 0.5)
      let at_input = floor((edge - 0.2n)/step + 0.5)
      let now = (v(det)[at_input] - v(held)[at_input])*1000
      let high = 0
      if v(beat)[at_sample] > half
        let high = 1
      end
      if found = 0
        if high = 1
          if k > 0
            let threshold = (before + now)/2
            let restart = start + (k - 1)*pitch - 0.7m
            let found = 1
          else
            echo "beat already high at the first code"
            let found = -1
          end
        end
      else
        if high <> last
          let reversals = reversals + 1
        end
      end
      let last = high
      let before = now
      let k = k + 1
    end

* Start the fine pass just below the coarse step that set beat
* Plain variables carry the results to the next plot, where let vectors are not seen.
    if $pass = 0
      if found = 1
        set found_coarse = 1
        set fine_start = "$&restart"
      else
        echo "no rising decision in the coarse pass at $value V"
        break
      end
    end
  end

* Report the level's figure only if beat rose inside the fine pass
  if $found_coarse = 1
    if found = 1
      if $value < 0.5
        let recovery_threshold_low_mv = threshold
        let reversals_low = reversals
        set found_low = 1
        set result_low = "$&threshold"
        print recovery_threshold_low_mv reversals_low
      else
        let recovery_threshold_high_mv = threshold
        let reversals_high = reversals
        set found_high = 1
        set result_high = "$&threshold"
        print recovery_threshold_high_mv reversals_high
      end
    else
      echo "no rising decision in the fine pass at $value V"
    end
  end
end

* Report the level farther from the centre of the 2 to 4 mV window
if $found_low = 1
  if $found_high = 1
    let recovery_threshold_mv = $result_low
    if abs($result_high - centre) > abs($result_low - centre)
      let recovery_threshold_mv = $result_high
    end
    print recovery_threshold_mv
  end
end
.endc

.end
