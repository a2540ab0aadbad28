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
that comes from the whole circuit simulates them from the project's merged extraction:
Magic's netlist with each device's parallel fingers joined into one device of the kit's
multi-finger form, every extracted capacitor kept. On Magic's own netlist, one transistor a
finger, each finger carries the whole gate fringe that the kit's model divides by the
finger count, and the same calibration keeps codes 4, 0, 0 and 9 at the four corners with
every binding row that the record holds met (gain at both band edges, noise figure, S11
and peak error), while the stretch noise figure at typ misses (records, ``make
per-finger``).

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
4d8a244, in the records) the search released 600 ns after the ramp kept the code of the run
without the ramp. Note that the bias is still settling at that release, because the gate
bias charges the DC blocks from zero through the 10 kohm feeds, and after a faster ramp of
``vdd`` and ``iref`` it is further from its settled level when ``rst_n`` rises. With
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
simulated: the extracted core (the three drawn blocks from the merged extraction and the
rest of the circuit from its schematics), a block's schematic alone, the Python model,
or the search logic. A row marked pending is on the pending list of the sign-off
configuration, with its reason.

.. results table, generated by doc/results.py from a signoff run's values.csv

Figures of the clean-clone CI run of commit a860ac0 (make check through .ci/run, 2026-12-25). A sampled row gives its worst sample.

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
     - 23.53
     - 22.34
     - 23.09
     - 24.45
     - extracted core
     - met
   * - ``gain_2480``
     - at least 15 dB
     - 23.73
     - 22.37
     - 23.33
     - 24.92
     - extracted core
     - met
   * - ``nf_band``
     - at most 5 dB
     - 3.453
     - 4.234
     - 3.041
     - 2.686
     - extracted core
     - met
   * - ``s11_band``
     - at most -8 dB
     - -12.55
     - -10.25
     - -10.8
     - -15.84
     - extracted core
     - met
   * - ``peak_error``
     - at most 120 MHz
     - 16
     - 6
     - 22
     - 30
     - extracted core
     - met
   * - ``peak_error_mismatch``
     - at most 120 MHz
     - 17 (16 samples)
     -
     -
     -
     - extracted core
     - met
   * - ``rx_power``
     - at most 10 mW
     - 3.793
     -
     -
     -
     - extracted core
     - met
   * - ``model_gain``
     - at most 1 dB
     - 0.0139
     - 0.06388
     - 0.07573
     - 0.0685
     - model against extracted core
     - met
   * - ``main_typ``
     - at least 15 dB
     - 23.67
     -
     -
     -
     - extracted core
     - met
   * - ``main_corners``
     - at least 15 dB
     - 23.67
     - 22.35
     - 23.21
     - 24.79
     - extracted core
     - met
   * - ``stability``
     - at least 1
     - 1.008
     - 1.01
     - 1.005
     - 1.005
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
     - 5.33
     -
     -
     -
     - routed logic
     - met
   * - ``flow_hold``
     - at least 0 ns
     - 0.16
     -
     -
     -
     - routed logic
     - met
   * - ``nf_typ``
     - at most 3.5 dB
     - 3.453
     -
     -
     -
     - extracted core
     - met (stretch)
   * - ``iip3_typ``
     - at least -10 dBm
     - -6.422
     -
     -
     -
     - model
     - met (stretch)
   * - ``calibrated_code``
     - 1 to 14
     - 7
     - 3
     - 3
     - 12
     - extracted core
     - met
   * - ``headroom_tail``
     - at least 50 mV
     -
     -
     - 62.05
     -
     - extracted core
     - met
   * - ``headroom_m1``
     - at least 100 mV
     -
     -
     - 110.1
     -
     - extracted core
     - met
   * - ``headroom_m3``
     - at least 100 mV
     -
     -
     - 471.4
     -
     - extracted core
     - met
   * - ``tail_saturated``
     - at least 0 mV
     - 79.05
     - 41.4
     - 62.05
     - 115
     - extracted core
     - met
   * - ``stability_cm``
     - at least 1
     - 1.013
     - 1.014
     - 1.009
     - 1.01
     - extracted core
     - met
   * - ``bank_step``
     - at most 30 MHz
     - 27.94
     - 26.87
     - 26.89
     - 29.1
     - extracted switches
     - met
   * - ``bank_top``
     - at least 2.61 GHz
     - 2.612
     -
     -
     -
     - extracted switches
     - met
   * - ``bank_bottom``
     - at most 2.27 GHz
     - 2.268
     -
     -
     -
     - extracted switches
     - met
   * - ``bank_off_ratio``
     - at most 0.1
     - 0.1639
     - 0.1565
     - 0.1565
     - 0.1731
     - extracted switches
     - missed, pending
   * - ``bank_switch_q``
     - at least 30
     - 27.84
     - 18.2
     - 21.62
     - 38.53
     - extracted switches
     - missed, pending
   * - ``gain_profile``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - met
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
     - 0.08635
     - 0.08851
     - 0.02007
     - 0.04281
     - schematic
     - met
   * - ``comparator_recovery_low``
     - 2 to 4 mV
     - 3.434
     - 3.631
     - 3.105
     - 3.11
     - schematic
     - met
   * - ``comparator_recovery_high``
     - 2 to 4 mV
     - 4.177
     - 4.06
     - 4.085
     - 4.125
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
     - 32.1
     - 29.8
     - 25.15
     - 31.51
     - schematic
     - met
   * - ``detector_slope_typ``
     - at least 30 mV/dB
     - 32.1
     -
     -
     -
     - schematic
     - met
   * - ``detector_settle``
     - at most 0.5 mV
     - 0.0004
     - 0.0204
     - 0.0532
     - 0.0232
     - schematic
     - met
   * - ``detector_hold_settle``
     - at most 0.5 mV
     - 0.045
     - 0.6319
     - 1.297
     - 0.4119
     - schematic
     - missed, pending
   * - ``detector_droop``
     - at most 0.2 mV
     - 0.0079
     - 0.1378
     - 0.0086
     - 0.1071
     - schematic
     - met
   * - ``detector_input_load``
     - at most 25 fF
     - 9.275
     - 9.716
     - 9.868
     - 8.794
     - schematic
     - met
   * - ``detector_load_shift``
     - at most 2 fF
     - 0.4488
     - 0.4436
     - 0.559
     - 0.4404
     - schematic
     - met
   * - ``detector_reset_margin``
     - at least 0 mV
     - 60.1
     - 19.94
     - 59.09
     - 58.16
     - schematic
     - met
   * - ``detector_top``
     - at most 0.6 V
     - 0.5167
     - 0.4517
     - 0.4769
     - 0.514
     - schematic
     - met
   * - ``detector_bottom``
     - at least 0.25 V
     - 0.3051
     - 0.255
     - 0.2678
     - 0.3073
     - schematic
     - met
   * - ``detector_off_current``
     - at most 1 uA
     - 0.004632
     - 0.005954
     - 0.0001115
     - 0.003144
     - schematic
     - met
   * - ``detector_threshold``
     - 2.2 to 3.8 mV
     - 3.034
     -
     -
     -
     - schematic
     - met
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
     - 3
     - 4
     - 12
     - model
     - met
   * - ``model_peak_error``
     - at most 120 MHz
     - 2
     - 9
     - 1
     - 31
     - model
     - met
   * - ``model_gain_2400``
     - at least 15 dB
     - 23.66
     - 22.27
     - 23.29
     - 24.39
     - model
     - met
   * - ``model_gain_2480``
     - at least 15 dB
     - 23.6
     - 22.33
     - 23.24
     - 24.85
     - model
     - met

.. end of the results table

In that run, every one of the 16 mismatch samples of the whole calibration at typ kept code
7, with a peak error of 15 to 17 MHz. The records hold the calibration at the six crossings
of the specification's ranges on the present core, where every row is met with codes 3 to
12, and the same calibration on Magic's per-finger netlist. The rows that are still missed
are the bank switches' off ratio and on-state Q, the comparator's recovery with held at
0.6 V, and the hold switch's settling at the slow corners. None of them moves a binding row
out of its limit in that run. The pending list gives the reason for each.

The calibrate bench also records det at every strobe and held after every hold. At
fast_cold det at code 6 lies about 15 mV below codes 5 and 7 in that run, while the
receive-mode gain at f_cal has no reversal there (row ``gain_profile``). The search runs
past such a dip and keeps the best code, so it can only cost accuracy when the dip falls on
the code of greatest gain. Its cause was not found in this build.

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
     - 8, 7
     - 23.78
     - 23.77
     - -6.42
   * - slow_hot
     - 3, 3
     - 22.42
     - 22.48
     - -5.70
   * - slow_cold
     - 4, 3
     - 23.40
     - 23.33
     - -6.75
   * - fast_cold
     - 12, 12
     - 24.77
     - 24.84
     - -7.29

These figures come from the ``model`` bench in the same CI run. Both gains are taken at the
transistors' code. The transistor figures simulate the extracted core. The model's threshold
is the comparator's own e0, fitted with det and held driven from ideal levels, so it leaves
out the charge that the code-0 hold takes from det. With the four-clock search and the
rectifier's stronger pull-down the search threshold from the real detector is 3.03 mV at typ
(row ``detector_threshold``), close to e0, and the model still keeps one code more than the
transistors at typ and slow_cold. Taking the threshold from the detector and comparator
chain is on the pending list. IIP3 is a model figure only, since no transistor bench
measures it. The records give the model's gain, noise figure and IIP3 across the band and at
-40 C and 85 C, on an earlier core.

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
drawn blocks from the merged extraction, but not the 0.4 pF loads, so add your mixer's
input in your own simulator. On the circuits of commit 8f2cc4e, ``make touchstone
CORNER=slow_hot`` calibrated to code 4 and wrote ``navrell_slow_hot_code4.s4p``, whose Sdd11
is at most -11.2 dB across the band against 100 ohm. That run predates the merged extraction
and was not repeated on the present core.
