Records outside CI
==================

These runs are made once, outside CI, from the configurations in ``records/`` and their
make targets. Each one simulates the three drawn blocks from their extracted netlists,
like CI. A figure in this page names its run. Misses are kept, with the reason where one
is known, and each miss that is not mended is on the pending list.

Corner crossings
----------------

The specification's ranges cross in corners that CI does not run. ``make crossings`` runs
``records/crossings.toml``, whose corners are below. Slow and cold at low supply is the
locked slow_cold corner, which CI runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ss_bcs_low
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_high
     - ss
     - 1.32 V
     - -40 C
     - bcs
   * - ff_wcs_low
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - ff_wcs_high
     - ff
     - 1.32 V
     - -40 C
     - wcs

The whole-circuit benches below come from ``signoff sim records/crossings.toml power
bank_tank stability headroom`` at each crossing, on commit 93f07b9, with the three drawn
blocks extracted. A miss is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_bcs_low
     - ss_bcs_high
     - ff_wcs_low
     - ff_wcs_high
   * - ``rx_power`` (mW)
     - at most 10
     - 3.31
     - 3.89
     - 3.07
     - 3.80
     - 3.39
     - 4.16
   * - ``stability``, mu of Sdd
     - at least 1
     - 1.0246
     - 1.0134
     - 1.0242
     - 1.0138
     - 1.0225
     - 1.0141
   * - ``stability_cm``, mu of Scc
     - at least 1
     - 1.0304
     - 1.0176
     - 1.0291
     - 1.0193
     - 1.0271
     - 1.0185
   * - ``tail_saturated``, tail Vds less Vdsat (mV)
     - at least 0
     - 13.5
     - 113.0
     - -21.1*
     - 73.3
     - 51.6
     - 148.3
   * - ``bank_step`` (MHz)
     - at most 30
     - 29.59
     - 27.02
     - 29.60
     - 29.43
     - 27.17
     - 27.08
   * - ``bank_off_ratio``
     - at most 0.10
     - 0.125*
     - 0.108*
     - 0.128*
     - 0.127*
     - 0.106*
     - 0.105*
   * - ``bank_switch_q``
     - at least 30
     - 5.4*
     - 6.7*
     - 4.6*
     - 8.2*
     - 4.5*
     - 7.1*

The tail and bank rows of this table describe the core of commit 93f07b9. The tail then
left saturation at ss_bcs_low, where the rppd that set its drain level was lowest and its own
Vdsat highest. Its drain level now comes from a replica of the tail (design notes, "Tail
drain level from a replica of the tail"), and the bank switches scale with their bits. The
headroom and gain profile benches of the present core ran at every crossing by ``signoff sim
records/crossings.toml headroom`` and ``gain_profile`` on commit 068ec7d. The tail stays
saturated at every crossing and the gain at f_cal has no reversal. The bank's off ratio and
switch Q rows were not rerun at the crossings. They miss at the locked corners and are on
the pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_bcs_low
     - ss_bcs_high
     - ff_wcs_low
     - ff_wcs_high
   * - ``tail_saturated``, tail Vds less Vdsat (mV)
     - at least 0
     - 61.5
     - 100.1
     - 41.4
     - 100.1
     - 61.5
     - 114.9
   * - M1 Vds less Vdsat (mV)
     - none
     - 158.5
     - 298.3
     - 95.3
     - 298.4
     - 158.2
     - 363.2
   * - M3 Vds less Vdsat (mV)
     - none
     - 265.0
     - 489.1
     - 374.0
     - 491.1
     - 261.9
     - 385.3
   * - ``gain_profile``, reversals
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The whole-circuit calibration ran once at every crossing, by ``signoff sim
records/crossings.toml calibrate --corner CROSSING --samples 0`` on commit 4d8a244, with the
three drawn blocks from the merged extraction and the four-clock search. Every row of the
calibrate bench was met at every crossing, and the codes lie from 3 to 12.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_bcs_low
     - ss_bcs_high
     - ff_wcs_low
     - ff_wcs_high
   * - ``calibrated_code``
     - 1 to 14
     - 11
     - 4
     - 11
     - 12
     - 3
     - 4
   * - ``gain_2400`` (dB)
     - at least 15
     - 23.46
     - 23.53
     - 23.38
     - 24.50
     - 22.30
     - 23.37
   * - ``gain_2480`` (dB)
     - at least 15
     - 23.99
     - 23.50
     - 24.02
     - 25.09
     - 22.26
     - 23.26
   * - ``nf_band`` (dB)
     - at most 5
     - 3.69
     - 3.05
     - 3.70
     - 2.65
     - 4.22
     - 3.09
   * - ``s11_band`` (dB)
     - at most -8
     - -14.43
     - -11.03
     - -14.62
     - -16.38
     - -10.06
     - -10.71
   * - ``peak_error`` (MHz)
     - at most 120
     - 37
     - 1
     - 43
     - 37
     - 0
     - 5
   * - ``main_corners``, tone gain (dB)
     - at least 15
     - 23.84
     - 23.50
     - 23.84
     - 24.92
     - 22.25
     - 23.26

A calibration transient took 228 to 250 CPU-seconds, six at a time beside six other
simulations on 8 cores.

The detector and recovery figures below come from ``signoff sim records/crossings.toml``
of the detector_slope, detector_threshold and comparator_recovery benches at each crossing,
with the four-clock timing and the detector of commit 4d8a244 (benches of commit 7cd2797, and
comparator_recovery of commit 60dafc8). A miss is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_bcs_low
     - ss_bcs_high
     - ff_wcs_low
     - ff_wcs_high
   * - ``detector_slope`` (mV/dB)
     - at least 25
     - 23.0*
     - 29.3
     - 22.3*
     - 30.9
     - 27.7
     - 30.5
   * - ``detector_settle`` (mV)
     - at most 0.5
     - 0.036
     - 0.028
     - 0.001
     - 0.016
     - 0.011
     - 0.060
   * - ``detector_hold_settle`` (mV)
     - at most 0.5
     - 0.004
     - 0.304
     - 0.396
     - 0.177
     - 0.149
     - 0.128
   * - ``detector_droop`` (mV)
     - at most 0.2
     - 0.318*
     - 0.002
     - 0.184
     - 0.177
     - 0.187
     - 0.036
   * - ``detector_input_load`` (fF)
     - at most 25
     - 8.68
     - 9.86
     - 8.57
     - 8.68
     - 9.86
     - 10.00
   * - ``detector_load_shift`` (fF)
     - at most 2
     - 0.35
     - 0.57
     - 0.34
     - 0.44
     - 0.46
     - 0.58
   * - ``detector_reset_margin`` (mV)
     - at least 0
     - -1.7*
     - 147.7
     - -16.3*
     - 76.8
     - 22.0
     - 117.5
   * - ``detector_top`` (V)
     - at most 0.6
     - 0.397
     - 0.640*
     - 0.352
     - 0.502
     - 0.475
     - 0.650*
   * - ``detector_bottom`` (V)
     - at least 0.25
     - 0.229*
     - 0.405
     - 0.186*
     - 0.298
     - 0.291
     - 0.411
   * - ``detector_off_current`` (uA)
     - at most 1
     - 0.176
     - 0.000
     - 0.006
     - 0.000
     - 0.187
     - 0.003
   * - ``detector_threshold``, real detector into the comparator (mV)
     - 2.2 to 3.8
     - 3.54
     - 3.52
     - 1.75*
     - 2.25
     - 2.89
     - 3.02
   * - ``comparator_recovery_low`` (mV)
     - 2 to 4
     - 3.13
     - 3.24
     - 3.56
     - 3.32
     - 3.13
     - 3.05
   * - ``comparator_recovery_high`` (mV)
     - 2 to 4
     - 3.74
     - 4.69*
     - 4.30*
     - 5.58*
     - 3.32
     - 3.72

The detector's misses follow its load resistors, since both gain stages' gains follow the
rppd loads and det follows the resistor corner squared (design notes, "Detector window
followed the load resistors"). They are on the pending list. The recovery threshold with held
at 0.6 V misses as it does at the locked corners.

The comparator rows below come from ``signoff sim records/crossings.toml comparator`` at
each crossing on commit 60dafc8, whose comparator has its parallel bias units as
multi-finger devices (design notes, "Calibration transient over its budget on the merged
core"). Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_bcs_low
     - ss_bcs_high
     - ff_wcs_low
     - ff_wcs_high
   * - ``comparator_threshold``, at 0.25 and 0.6 V (mV)
     - 2 to 4
     - 2.82, 2.92
     - 3.12, 3.21
     - 3.02, 3.32
     - 3.12, 3.12
     - 3.21, 2.91
     - 2.71, 2.71
   * - ``comparator_resolve`` (ns)
     - at most 8
     - 0.72
     - 0.71
     - 1.24
     - 0.70
     - 0.79
     - 0.48
   * - ``comparator_hold``, errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Before the threshold was made to follow an rppd ratio, it reached 4.11 mV at ff_wcs_low and
the resolve row failed at both ff_wcs crossings (design notes, "Comparator threshold followed
the resistor and transistor corners").

Receive-mode scans of the bank
------------------------------

``make tank-scan`` runs ``benches/tank_scan.py`` at the four locked corners. For every code
it prints the receive gain at f_cal, the offset of the gain peak and of the output
impedance peak from f_cal, and the worst S11 in the band. These scans set the tank trim
after extraction (design notes, "Bank range centred on the drawn core"). With the three
blocks extracted and the first trim of 0.14 pF a side, the gain peak lay below code 0 at the
slow corners, near code 2 at typ and near code 7 at fast_cold, and S11 was -10.87 dB at
worst, at code 0 at slow_hot (scans on commit 702e72d). A trim of 12 fF was then chosen from
two calibrations at the four corners. On the merged extraction, with the bank whose switches
scale with their bits, the trim is 75 fF a side, chosen from receive-mode scans and
calibrations at the four corners (design notes, "Merged extraction moved the calibrated peak
up"). The scans of this page were not rerun on that core.

Mismatch at slow_cold
---------------------

The threshold window is tightest at slow_cold, so ``make mismatch-slow-cold`` runs the 16
mismatch samples of the calibration there (``records/mismatch_slow_cold.toml``). On the
circuits of commit 93f07b9 every sample kept code 4, and the peak error was 18 MHz in four
samples, 19 MHz in eleven and 20 MHz in one, against 120 MHz. A sample took 850 to 961
CPU-seconds, eight at a time on 8 cores. This record was not rerun on the present core,
whose bank, tail, search timing and extraction have changed since.

Calibration on the per-finger extraction
----------------------------------------

Every bench of CI simulates the drawn blocks from the merged extraction, in which each
device's fingers are one device of the kit's multi-finger form. ``make per-finger`` runs the
calibration at the four locked corners on Magic's own netlist instead, one transistor a
finger, from ``records/per_finger.toml``. Each finger there carries the whole gate fringe
that the kit's model divides by the finger count, about 45 fF more on each tank side and
about 80 fF more at M1's gate. The tank then sits lower, so the search keeps lower codes,
and code 0 at both slow corners, which misses the project's row of 1 to 14 (commit 4d8a244).
Every binding row of the specification that this record holds is still met (gain at both
band edges, noise figure, S11 and peak error). The stretch row for the noise figure at
typical misses on this netlist, with 3.77 dB against 3.5 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain at 2.400 GHz
     - Gain at 2.4835 GHz
     - Noise figure
     - S11
     - Peak error
     - Tone gain
   * - typ
     - 4
     - 22.29 dB
     - 22.19 dB
     - 3.77 dB
     - -10.11 dB
     - 6 MHz
     - 22.21 dB
   * - slow_hot
     - 0*
     - 20.85 dB
     - 20.80 dB
     - 4.62 dB
     - -8.53 dB
     - 1 MHz
     - 20.77 dB
   * - slow_cold
     - 0*
     - 21.77 dB
     - 21.94 dB
     - 3.32 dB
     - -8.90 dB
     - 21 MHz
     - 21.81 dB
   * - fast_cold
     - 9
     - 23.67 dB
     - 23.64 dB
     - 2.92 dB
     - -12.37 dB
     - 0 MHz
     - 23.65 dB

A calibration transient on this netlist took 538 to 547 CPU-seconds, four at a time beside
up to eight other simulations on 8 cores, about twice the merged netlist's cost. The merged
netlist is the form in which the kit's model takes a multi-finger device, so the sign-off
stays on it.

Supply-ramp start-up
--------------------

``make startup`` ramps vdd and iref from zero over 1 us at slow_cold, with the tone and the
clock running, and releases rst_n 600 ns after the ramp ends. The search then kept code 3,
the code of the calibration without the ramp, with 23.23 dB of tone gain (commit 4d8a244).

The bias is still settling at that release. The bench compares each node with its own
level at the release, and in this run the tail still moved by more than 1 mV within the
last 100 ns before it. A node that drifts slowly at the release reads as settled there, so
the bench's figure is not a settling time and none is quoted here. The tail's level follows
the input gates, whose bias charges the DC blocks from zero through the 10 kohm feeds, and
those blocks grew from 5.4 to 10 pF with the refit of the input on the merged extraction.
After a faster ramp of vdd and iref the bias is further from its settled level at the
release. The row ``startup_bias_settled`` stays on the pending list, and the README asks
you to release rst_n at least 600 ns after the supplies settle.

Model over mismatch, band and temperature
-----------------------------------------

``make model-records`` fits the model at each corner of ``records/model.toml`` (the four
locked corners, and typical transistors at 1.2 V at -40 C and 85 C) and runs it where a
transistor run would take too long. The fit comes from the same block runs as the
``model_fit`` bench, with the three drawn blocks extracted. The figures below come from one
run of that target on commit 6510e4c. It was not rerun on the present core and search timing.

The mismatch part draws the comparator offset 1,000 times with a sigma of 0.7 mV (the limit
of the ``comparator_offset`` row) and gives each code's detector level its own error with a
sigma of 0.27 mV, which takes the plan's 0.8 mV budget for pedestal, kickback, droop and
clock-5 settling as three sigma. The draws are seeded (seed 2440), so the run repeats.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - Codes over the draws
     - Worst peak error (MHz)
     - Draws over 120 MHz
   * - typ
     - 8
     - 8 in every draw
     - 21
     - 0
   * - slow_hot
     - 4
     - 4 in every draw
     - 4
     - 0
   * - slow_cold
     - 4
     - 4 in 666, 8 in 334
     - 60
     - 0
   * - fast_cold
     - 12
     - 12 in every draw
     - 47
     - 0
   * - typ at -40 C
     - 8
     - 8 in every draw
     - 27
     - 0
   * - typ at 85 C
     - 8
     - 8 in every draw
     - 15
     - 0

At slow_cold the model's level at code 8 lies so close to the held level of code 4 plus the
threshold that a third of the drawn offsets carry the search on to code 8, whose gain peak
lies 60 MHz from f_cal. The offset alone gives the same
worst case. The 16 transistor samples at slow_cold all kept code 4, as the section above
records, so 16 samples do not show this split. Every draw stays inside the 120 MHz limit.

The band sweep gives the model's gain, noise figure and IIP3 at the calibrated code, from
2.400 to 2.4835 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gain (dB)
     - Worst noise figure (dB)
     - Least IIP3 (dBm)
   * - typ
     - 23.21
     - 3.69
     - -6.06
   * - slow_hot
     - 21.95
     - 4.57
     - -5.43
   * - slow_cold
     - 22.87
     - 3.19
     - -6.53
   * - fast_cold
     - 23.74
     - 2.81
     - -6.85
   * - typ at -40 C
     - 23.60
     - 2.99
     - -6.68
   * - typ at 85 C
     - 22.75
     - 4.31
     - -5.32

The model's noise figure at slow_hot, 4.57 dB, lies 0.15 dB above the transistors' 4.42 dB
in the clean-clone CI run of commit 93f07b9, and within 0.08 dB at the other locked corners.
A fit took 62 to 91 CPU-seconds a corner.
