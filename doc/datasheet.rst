Navrell datasheet
=================

Navrell is a differential low-noise amplifier for the 2.400 to 2.4835 GHz Bluetooth
receive path on IHP SG13G2. It is an inductively source-degenerated cascode pair of
sg13_lv devices at 1.2 V. Its load tank carries a 4-bit binary bank of MIM capacitors,
which a small search logic tunes once at start-up against a 2.44 GHz tone at the input. A
peak detector and a StrongARM comparator tell the logic, code by code, whether the tank's
output level beats the best one held so far. When the search ends, the detector and the
comparator are switched off and the amplifier receives with the best code.

::

    inp ─ Cin ─ Lg ─┐ gp        outp ─┬─ Ld ─ vdd     ┌───────────────┐  det  ┌───────────┐
                    │ lna_pair        ├─ cap_bank     │ peak_detector ├──────►│ strongarm ├─ beat ─┐
    inn ─ Cin ─ Lg ─┘ gn        outn ─┴─ Ld ─ vdd     │ C_det, C_hold ├──────►│           │        │
      sp, sn ─ Ls ─ tail ─ tail_mirror ◄─ iref        └───────────────┘  held └───────────┘        │
      code[3:0], sense_en, det_rst, hold, strobe ◄──── cal_search ◄──── clk, rst_n ◄─────────────┘

The coils are lumped models with a Q of 6 at 2.44 GHz and are not part of the drawn core.
The cascode pair, the tail mirror and the bank switches are drawn, and every figure below
that comes from the whole circuit simulates them from their extracted netlists.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply ``vdd``
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Bias reference ``iref``
     - 100 uA, sunk by the IP
   * - Source
     - 50 ohm a side, 100 ohm differential
   * - Load
     - 0.4 pF a side, standing for the mixer's input
   * - Logic clock ``clk``
     - 50 MHz
   * - Calibration tone
     - 2.44 GHz, -25 dBm available from the differential source
   * - Coils
     - Lg 6.0 nH, Ls 0.8 nH and Ld 4.5 nH a side, Q of 6 at 2.44 GHz

The corners of the results are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, worst
resistors and capacitors), slow_cold (ss, 1.08 V, -40 C, worst) and fast_cold (ff, 1.32 V,
-40 C, best).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``inp``, ``inn``
     - in
     - RF input, AC coupled inside the IP
   * - ``outp``, ``outn``
     - out
     - RF output, the tank nodes
   * - ``iref``
     - in
     - 100 uA bias reference
   * - ``code3`` to ``code0``
     - in
     - Bank code, 0 for the highest tank frequency
   * - ``sense_en``
     - in
     - Detector and comparator on
   * - ``det_rst``, ``hold``, ``strobe``
     - in
     - Detector reset, hold sampling and comparator strobe
   * - ``beat``
     - out
     - High when the detector level beats the held level by the comparator's threshold
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

The search logic ``rtl/cal_search.sv`` has the inputs ``clk``, ``rst_n`` and ``beat``, and
drives ``code[3:0]``, ``sense_en``, ``det_rst``, ``hold``, ``strobe`` and ``done``. Place
a kit buffer (sg13g2_buf_1) on each of its outputs into the IP, as every testbench of the
IP does.

Calibration
-----------

The search runs once, when ``rst_n`` rises. Release ``rst_n`` only after ``vdd``,
``iref``, ``clk`` and the tone have all settled, and at least 600 ns after ``vdd`` and
``iref`` reach their final values. In the supply-ramp run at slow_cold (1 us ramp, commit
4d8a244, in the records) the tail settled within 1 mV 512 ns after the ramp, and the search
released 600 ns after it kept the code of the run without the ramp. With
no tone every code gives the same level, the search keeps code 0, and the tank sits at
2.61 GHz or above, outside the band.

The search spends one clock with ``sense_en``, ``det_rst`` and ``hold`` high, which sets
both detector capacitors to the reset level. It then spends four clocks of 20 ns on each
code from 0 to 15.

.. list-table::
   :header-rows: 1

   * - Clock
     - Outputs
     - Action
   * - 1
     - ``code`` = k, and ``det_rst`` = 1 from the falling clock edge
     - The tank settles on the new code, then the detector capacitor is reset
   * - 2
     - ``det_rst`` = 0
     - The rectifier charges the detector capacitor
   * - 3
     - ``strobe`` = 1
     - The comparator decides det against held
   * - 4
     - ``hold`` = 1 if k = 0 or ``beat``
     - The held level and the best code are updated

``det_rst`` rises half a clock after ``hold`` falls, so the reset switch never meets a hold
switch that is still closing. After code 15 the logic drives the best code, drops
``sense_en`` and raises ``done``, 65 clocks (1.30 us) after the first clock. With ``rst_n``
released at the earliest allowed
time, calibration therefore ends about 1.9 us after ``vdd`` and ``iref`` settle.
``rst_n`` low at any time returns every output to its reset value (code 0, all controls
low), and its next rise starts a new search.

Because the search keeps a code only when its level beats the held one by the comparator's
threshold, and it runs from the highest tank frequency down, it stops on or a little before
the code of greatest level. The tank's Q of about 4.5 leaves the gain at 2.44 GHz within
0.1 dB over about three codes around that code.

Results
-------

The table gives every row of the sign-off configuration. The column "From" says what was
simulated: the extracted core (the three drawn blocks from their extracted netlists and
the rest of the circuit from its schematics), a block's schematic alone, the Python model,
or the search logic. A row marked pending is on the pending list of the sign-off
configuration, with its reason.

.. results table, generated by doc/results.py from a signoff run's values.csv

Figures of the clean-clone CI run of commit 82cae6c (make check through .ci/run, 2026-12-25). A sampled row gives its worst sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - From
     - Status
   * - ``gain_2400``
     - at least 15 dB
     - 23.25
     - 22
     - 22.93
     - 23.8
     - extracted core
     - met
   * - ``gain_2480``
     - at least 15 dB
     - 23.49
     - 21.99
     - 23.14
     - 24.49
     - extracted core
     - met
   * - ``nf_band``
     - at most 5 dB
     - 3.614
     - 4.421
     - 3.144
     - 2.825
     - extracted core
     - met
   * - ``s11_band``
     - at most -8 dB
     - -12.47
     - -10.61
     - -11.19
     - -13.73
     - extracted core
     - met
   * - ``peak_error``
     - at most 120 MHz
     - 19
     - 1
     - 19
     - 45
     - extracted core
     - met
   * - ``peak_error_mismatch``
     - at most 120 MHz
     - 19 (16 samples)
     -
     -
     -
     - extracted core
     - met
   * - ``rx_power``
     - at most 10 mW
     - 3.619
     -
     -
     -
     - extracted core
     - met
   * - ``model_gain``
     - at most 1 dB
     - 0.0389
     - 0.04296
     - 0.05822
     - 0.06238
     - model against extracted core
     - met
   * - ``main_typ``
     - at least 15 dB
     - 23.44
     -
     -
     -
     - extracted core
     - met
   * - ``main_corners``
     - at least 15 dB
     - 23.44
     - 21.99
     - 23.04
     - 24.26
     - extracted core
     - met
   * - ``stability``
     - at least 1
     - 1.019
     - 1.022
     - 1.013
     - 1.015
     - extracted core
     - met
   * - ``logic_bench``
     - at most 0
     - 0
     -
     -
     -
     - logic simulation
     - met
   * - ``logic_reset``
     - at most 0
     - 0
     -
     -
     -
     - logic simulation
     - met
   * - ``flow_route``
     - at most 0
     - 0
     -
     -
     -
     - routed logic
     - met
   * - ``flow_setup``
     - at least 0 ns
     - 14.74
     -
     -
     -
     - routed logic
     - met
   * - ``flow_hold``
     - at least 0 ns
     - 0.15
     -
     -
     -
     - routed logic
     - met
   * - ``nf_typ``
     - at most 3.5 dB
     - 3.614
     -
     -
     -
     - extracted core
     - missed (stretch)
   * - ``iip3_typ``
     - at least -10 dBm
     - -5.85
     -
     -
     -
     - model
     - met (stretch)
   * - ``calibrated_code``
     - 1 to 14
     - 8
     - 4
     - 4
     - 12
     - extracted core
     - met
   * - ``headroom_tail``
     - at least 50 mV
     -
     -
     - 56.41
     -
     - extracted core
     - met
   * - ``headroom_m1``
     - at least 100 mV
     -
     -
     - 116.3
     -
     - extracted core
     - met
   * - ``headroom_m3``
     - at least 100 mV
     -
     -
     - 471.3
     -
     - extracted core
     - met
   * - ``tail_saturated``
     - at least 0 mV
     - 60.42
     - 10.97
     - 56.41
     - 104.3
     - extracted core
     - met
   * - ``stability_cm``
     - at least 1
     - 1.024
     - 1.026
     - 1.017
     - 1.02
     - extracted core
     - met
   * - ``bank_step``
     - at most 30 MHz
     - 28.22
     - 27.42
     - 27.11
     - 29.51
     - extracted switches
     - met
   * - ``bank_top``
     - at least 2.61 GHz
     - 2.611
     -
     -
     -
     - extracted switches
     - met
   * - ``bank_bottom``
     - at most 2.27 GHz
     - 2.269
     -
     -
     -
     - extracted switches
     - met
   * - ``bank_off_ratio``
     - at most 0.1
     - 0.1155
     - 0.109
     - 0.1098
     - 0.1234
     - extracted switches
     - missed, pending
   * - ``bank_switch_q``
     - at least 30
     - 6.069
     - 3.826
     - 4.453
     - 8.667
     - extracted switches
     - missed, pending
   * - ``comparator_threshold``
     - 2 to 4 mV
     - 2.917 (2 samples)
     - 3.314 (2 samples)
     - 3.316 (2 samples)
     - 2.717 (2 samples)
     - schematic
     - met
   * - ``comparator_resolve``
     - at most 8 ns
     - 0.7447
     - 1.241
     - 1.377
     - 0.4588
     - schematic
     - met
   * - ``comparator_hold``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - ``comparator_off_current``
     - at most 1 uA
     - 0.1009
     - 0.1003
     - 0.01752
     - 0.0527
     - schematic
     - met
   * - ``comparator_recovery_low``
     - 2 to 4 mV
     - 3.611
     - 3.822
     - 3.182
     - 3.34
     - schematic
     - met
   * - ``comparator_recovery_high``
     - 2 to 4 mV
     - 4.596
     - 4.268
     - 4.434
     - 5.029
     - schematic
     - missed, pending
   * - ``comparator_offset``
     - at most 0.7 mV
     -
     -
     -
     -
     - schematic
     - met
   * - ``comparator_offset_high``
     - at most 0.7 mV
     -
     -
     -
     -
     - schematic
     - met
   * - ``detector_slope``
     - at least 25 mV/dB
     - 32.6
     - 28.97
     - 25.17
     - 32.02
     - schematic
     - met
   * - ``detector_slope_typ``
     - at least 30 mV/dB
     - 32.6
     -
     -
     -
     - schematic
     - met
   * - ``detector_settle``
     - at most 0.5 mV
     - 0.136
     - 0.271
     - 0.2876
     - 0.0529
     - schematic
     - met
   * - ``detector_hold_settle``
     - at most 0.5 mV
     - 0.1664
     - 0.8572
     - 3.078
     - 0.2164
     - schematic
     - missed, pending
   * - ``detector_droop``
     - at most 0.2 mV
     - 0.001
     - 0.1242
     - 0.0093
     - 0.0805
     - schematic
     - met
   * - ``detector_input_load``
     - at most 25 fF
     - 9.274
     - 9.715
     - 9.867
     - 8.794
     - schematic
     - met
   * - ``detector_load_shift``
     - at most 2 fF
     - 0.448
     - 0.4429
     - 0.558
     - 0.4397
     - schematic
     - met
   * - ``detector_reset_margin``
     - at least 0 mV
     - 89.76
     - 59.01
     - 101.5
     - 77.92
     - schematic
     - met
   * - ``detector_top``
     - at most 0.6 V
     - 0.5491
     - 0.4913
     - 0.5165
     - 0.5366
     - schematic
     - met
   * - ``detector_bottom``
     - at least 0.25 V
     - 0.3348
     - 0.2934
     - 0.3104
     - 0.3275
     - schematic
     - met
   * - ``detector_off_current``
     - at most 1 uA
     - 0.004632
     - 0.005954
     - 0.0001115
     - 0.003163
     - schematic
     - met
   * - ``detector_threshold``
     - 2.2 to 3.8 mV
     - 1.928
     -
     -
     -
     - schematic
     - missed, pending
   * - ``detector_threshold_order``
     - at most 0
     - 0
     -
     -
     -
     - schematic
     - met
   * - ``model_code``
     - 1 to 14
     - 8
     - 4
     - 4
     - 12
     - model
     - met
   * - ``model_peak_error``
     - at most 120 MHz
     - 21
     - 4
     - 22
     - 47
     - model
     - met
   * - ``model_gain_2400``
     - at least 15 dB
     - 23.21
     - 21.95
     - 22.87
     - 23.74
     - model
     - met
   * - ``model_gain_2480``
     - at least 15 dB
     - 23.47
     - 21.97
     - 23.09
     - 24.44
     - model
     - met

.. end of the results table

In that run, every one of the 16 mismatch samples of the whole calibration at typ kept code
8, with a peak error of 18 MHz in nine samples and 19 MHz in seven. The records hold 16
samples at slow_cold, where every sample kept code 4 with a peak error of 18 to 20 MHz
(commit 93f07b9), and 1,000 draws of the model at six corners, where the worst peak error
is 60 MHz at slow_cold (commit 6510e4c). The rows that are still missed are the bank
switches' off ratio and on-state Q, the comparator's recovery with held at 0.6 V, the hold
switch's settling at the slow corners, the search threshold from the real detector at typ,
and the stretch noise figure at typ. None of them moves a binding row out of its limit in
that run. The pending list gives the reason for each.

Model
-----

The Python model under ``model/`` describes the amplifier as the equations of its half
circuit. The tank is Ld with its coil loss against the capacitance and loss of each code.
The gain and the noise factor come from the node equations of the input network (Cin, Lg,
Ls, Cgs with the gate-source MIM, gm) and the tank, with the noise factor as a sum of named
terms. The calibration takes each code's detector level from the gain at 2.44 GHz and the
detector's slope, and runs the search exactly as the logic does. IIP3 comes from the Taylor
coefficients of the pair's differential current against its differential gate voltage,
referred to the available power of the 100 ohm source through the input network.

Its parameters are fitted at each corner from short block runs on the same netlists as
the transistor benches: the tank at six codes, the input network, the pair's transfer sweep
and drain noise, the detector's slope and the comparator's threshold. The ``model_fit``
bench prints the model's own calibration, and the ``model`` bench compares its gain at
2.44 GHz with a full transistor calibration at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, model and transistors
     - Gain at 2.44 GHz, model (dB)
     - Gain at 2.44 GHz, transistors (dB)
     - IIP3, model (dBm)
   * - typ
     - 8, 8
     - 23.48
     - 23.52
     - -5.85
   * - slow_hot
     - 4, 4
     - 22.07
     - 22.12
     - -5.20
   * - slow_cold
     - 4, 4
     - 23.10
     - 23.16
     - -6.31
   * - fast_cold
     - 12, 12
     - 24.23
     - 24.29
     - -6.66

These figures come from the ``model`` bench in the same CI run. The transistor figures
simulate the extracted core. The model's threshold is the comparator's own e0, fitted with
det and held driven from ideal levels, so it leaves out the charge that the code-0 hold takes
from det, which lowers the search threshold from the real detector to 1.93 mV at typ (row
``detector_threshold``). IIP3 is a model figure only, since no transistor bench
measures it. The records give the model's gain, noise figure and IIP3 across the band and
at -40 C and 85 C.

Curves
------

The curves are drawn by ``doc/curves.py`` from the run folders of the same run
(``make curves``).

.. image:: gain_s11.png
   :alt: Differential gain and Sdd11 against frequency at each corner after calibration

.. image:: noise.png
   :alt: Noise figure against frequency at each corner

.. image:: detector.png
   :alt: Detector level and held level against code during the calibration at each corner

.. image:: corners.png
   :alt: Calibrated code and peak error against corner

Drawn core
----------

.. image:: core_layout.png
   :alt: Drawn core: lna_pair, tail_mirror and bank_switch

Touchstone view
---------------

``make touchstone CORNER=typ`` calibrates the circuit at that corner, then writes the
four-port S-parameters of the LNA at the chosen code to ``build/touchstone/``, for example
``navrell_typ_code8.s4p``. ``make touchstone CORNER=typ CODE=8`` skips the calibration and
takes the given code. Ports 1 to 4 are ``inp``, ``inn``, ``outp`` and ``outn``, each
against 50 ohm, from 0.1 to 6 GHz. The file holds the lumped coils, the DC blocks and the
drawn blocks from their extracted netlists, but not the 0.4 pF loads, so add your mixer's
input in your own simulator. On the circuits of commit 8f2cc4e, ``make touchstone
CORNER=slow_hot`` calibrated to code 4, as CI does, and wrote
``navrell_slow_hot_code4.s4p``, whose Sdd11 is at most -11.2 dB across the band against
100 ohm.
