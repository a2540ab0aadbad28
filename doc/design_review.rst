Design review
=============

The design review of the plan lists seven findings, each with the case that fails. Every
fix went into the plan before the first circuit, and no limit of the specification was
eased. A second review of the plan added two cases (R2-1 and R2-2), which were taken up
with the first whole-circuit build. A review of the first landing added cases 8 to 10, and
a review of the plan for the drawn core and the model added cases 11 to 15. A review of the
drawn-core and model landings added cases 16 to 19 and 24, and a review of the plan for the
low-gain step and the verification cost added cases 20 to 23. The last column names the rows
and runs that cover each finding in this build.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A follower rectifier rises only 64 to 80 mV for the -25 dBm tone at slow_hot,
       so with an 8 mV threshold the search stops 118 to 131 MHz from the peak.
     - Blocks peak_error
     - The detector has a gain stage and a slope budget of 25 mV per dB of tone at
       every corner, 30 mV at typ.
     - Rows ``detector_slope`` (every corner) and ``detector_slope_typ``, with the
       settling, droop, input-load and level rows of the detector bench.
   * - 2
     - Comparator kickback of 23 to 30 mV lands on the unequal, floating C_det and
       C_hold, far above the threshold, so the search stops at code 0 or 15.
     - Blocks peak_error
     - A static preamplifier with equal input capacitance ahead of the StrongARM,
       and C_det and C_hold as matched MIMs, so kick and pedestal are common mode.
     - Row ``comparator_threshold`` on the comparator alone, and rows
       ``detector_threshold`` and ``detector_threshold_order``, where the real
       detector with C_det and C_hold drives the comparator at typ.
   * - 3
     - Three sigma of offset plus pedestal, droop and kickback exceeded e0, so the
       threshold window reached -0.4 mV and a sample slid one code past the peak.
     - Risks peak_error_mismatch
     - Offset sigma at most 0.7 mV, e0 of 3 mV, residual at most 0.8 mV including
       the clock-5 settling, so e stays within 0.1 to 5.9 mV.
     - Rows ``comparator_offset`` and ``comparator_offset_high`` (30 samples), row
       peak_error_mismatch (16 samples), row ``detector_threshold``, the detector's
       settling and droop rows, and the held minus det record in the calibrate log.
       The hold switch's pedestal at the slow corners and the code-0 hold keep two of
       these rows on the pending list.
   * - 4
     - C_hold had no defined level before code 0, so a held level above the code-0
       level would keep code 0, 170 MHz off at typ.
     - Risks peak_error
     - One preset clock with sense_en, det_rst and hold all high sets both
       capacitors to the reset level.
     - The calibrate log's held minus det record, row ``detector_reset_margin``
       (reset level below the lowest compared det level), and row ``logic_bench``,
       whose testbench checks the preset clock of every search.
   * - 5
     - With a fixed coil resistance the gain peak lies above the tuned point, with
       the same sign as the search's upward bias.
     - Risks peak_error at fast_cold
     - The input resonance is placed below f_cal, so the calibrated gain peak sits
       below f_cal at typ.
     - Row peak_error at every corner, which also prints the signed offset. With an
       18 um gate-source MIM the first build left the peak 58 MHz above f_cal at typ
       (calibrate at typ, code 4, run outside CI on commit 26545c8 of an earlier
       history, not kept in this repository).
       A 20 um MIM puts the input resonance below the band, and the calibrated peak
       then sat at f_cal at typ and 5 to 37 MHz above it at the other corners
       (clean-clone CI run of commit a0002af). The plan's placement about 30 MHz below
       f_cal at typ is not reached; it stands as ``peak_offset_typ`` in the pending list.
   * - 6
     - An 8 nH Lg at Q 6 and 19 dB of gain left the noise figure at 3.8 to 4.8 dB at
       slow_hot before extraction.
     - Risks nf_band
     - Lg at most 6 nH, gain 21 to 23 dB at typ, noise kept in noise factor.
     - Row nf_band at every corner, from .noise in the calibrate bench. The first
       whole schematic gave 3.80 dB worst in band at slow_hot (``signoff sim``
       calibrate at slow_hot, code 0, run of 2026-12-24 at commit 26545c8 of an earlier
       history, not kept in this repository).
   * - 7
     - 32 calibration transients of 5 CPU-minutes each exceeded the CI time on two
       cores.
     - Risks the CI time limit
     - At most 3.5 CPU-minutes a calibration run and no planted fault on the
       calibrate bench.
     - The calibrate bench prints its own CPU time (``cpu_seconds``). Unmet: 292
       CPU-seconds at typ on the schematic (clean-clone CI run of commit a0002af), and
       895 to 1036 for the transient with the drawn blocks extracted (clean-clone CI run
       of commit 82cae6c), listed as ``calibrate_cpu_budget`` in the pending list.
   * - R2-1
     - The tail capacitance gives a negative common-mode input resistance near
       4 GHz, which the differential mu cannot see.
     - Risks oscillation with a grounded-centre-tap balun
     - Fixed. The suggested bypass of the tail node was tried first and made the
       case worse: a 3.75 pF MIM made the tail capacitive from 0.28 to 2.5 GHz and the
       common-mode mu fell to -1.6 (design notes, "Tail bypass made the common mode
       unstable"). The tail is left with its own capacitance only, and the new
       common-mode row shows mu above 1 at every corner.
     - Row ``stability_cm``: mu of the common-mode two-port from the same 4-port run
       (Scc at 50 ohm, 0.1 to 20 GHz, codes 0 and 15). A common-mode mu above 1 means
       the two-port is stable for every passive common-mode source and load, which
       takes in the grounded centre tap with a few nH of wiring.
   * - R2-2
     - The search runs once when rst_n rises, whether or not the tone is present.
       With no tone code 0 is kept, at least 170 MHz off.
     - Wrong code in the field
     - Fixed in the user guide: the README's Calibration section states that rst_n
       must be released only after vdd, iref, clk and the tone have settled, and at
       least 600 ns after vdd and iref reach their final values. No start input was
       added.
     - The README's Calibration section, from the supply-ramp start-up run in the
       records, where the search released 600 ns after the ramp at slow_cold kept the
       code of the run without the ramp. The bias is still settling at that release, so
       the record's row is on the pending list. No bench runs the search without the
       tone.
   * - 8
     - The bank range sat off centre. slow_hot and slow_cold calibrated to code 0, the
       top of the range, and extraction moves every corner further down.
     - Risks peak_error after extraction
     - The tank trim in the top, which is not drawn, was refitted on the extracted core.
       It went from 0.14 pF to 12 fF a side in two steps, because the search stops two
       to three codes before the gain peak of a tank with a Q near 4.5 (design notes,
       "Bank range centred on the drawn core").
     - Row ``calibrated_code``, 1 to 14 at every corner. The calibrations outside CI on
       commit 1bf42c5 kept codes 8 (typ), 4 (slow_hot and slow_cold) and 12 (fast_cold).
       On the merged extraction the trim is 75 fF a side (case 23), and the clean-clone
       CI run of commit a860ac0 kept codes 7, 3, 3 and 12.
   * - 9
     - rx_power left out iref, because the reference current was added with the wrong
       sign.
     - Wrong figure, row still met
     - The power bench feeds iref from its own source on the supply and adds both
       currents. Only the corner sets vdd.
     - Row ``rx_power`` at typ.
   * - 10
     - S11 had 1 dB of margin at slow_hot, with the input at 28 ohm a side, before the
       gate routes were drawn.
     - Risks s11_band after extraction
     - Ls went from 0.55 to 0.8 nH and Lg from 5.8 to 5.55 nH. The drawn pair adds
       8.7 fF from each gate to ground.
     - Row s11_band on the extracted core, -10.61 dB worst at slow_hot in the calibration
       outside CI on commit 1bf42c5, and -10.25 dB at slow_hot on the merged extraction,
       with Lg at 6 nH and 10 pF DC blocks (clean-clone CI run of commit a860ac0).
   * - 11
     - A circuit fault in a drawn block never reaches a bench, because the benches
       simulate the extracted layout.
     - Planted fault not caught
     - Both circuit faults are planted in circuits that stay schematic, ``cap_bank.sp``
       and ``navrell.sp``. The layout fault is planted in the drawing script.
     - Fault ``bank_bit2_three_units`` (bit 2 with three units a side) fails
       ``bank_step``. Fault ``load_coil_digits_swapped`` (both load coils entered as
       5.4 nH) fails ``model_code``. Fault ``bank_tie_via_left_out`` (the vias from the
       bank switches' substrate ties to vss left out) fails LVS. Fault
       ``best_on_strobe_clock`` in a copy of the search logic fails ``logic_bench``.
   * - 12
     - The model-moving fault had no row to fail, because model_gain is a
       model-minus-transistor distance.
     - Planted fault not caught
     - A short ``model_fit`` bench prints the model's own code, peak error and band-edge
       gains at every corner, with project rows on them. The fault aims at it, never at
       the ``model`` bench, whose transistor calibration would run again at every corner.
     - Rows ``model_code``, ``model_peak_error``, ``model_gain_2400`` and
       ``model_gain_2480``. Fault ``load_coil_digits_swapped`` moves the fitted load coil
       from 4.5 to 5.4 nH, and the model keeps code 0 at typ, slow_hot and slow_cold, so
       ``model_code`` fails (clean-clone CI run of commit 82cae6c).
   * - 13
     - Centring the bank after drawing would mean redrawing the switches.
     - Rework
     - The corners were centred with the top's tank trim only. The switches were resized
       once after drawing, for the extracted off ratio, not for centring (design notes,
       "Drawn bank switches lost the off ratio").
     - Row ``calibrated_code``.
   * - 14
     - CI passes 30 minutes, from the number of calibration transients.
     - Risks the CI time limit
     - No fault aims at the calibrate bench. The calibrate run's CPU time was measured
       again on the extracted core.
     - The clean-clone CI run of commit 82cae6c, with the model bench and its four
       transistor calibrations, took 65 minutes of wall time and 468 CPU-minutes on 8
       cores with nothing else running, as the README records. Its 24 calibration
       transients took 895 to 1036 CPU-seconds each, against 292 on the schematic. The
       model fault reran only ``model_fit``, at 64 to 74 CPU-seconds a corner. Case 16
       brought CI to 22 minutes and 152.6 CPU-minutes (clean-clone CI run of commit
       a860ac0), within the specification's aim of 30 minutes.
   * - 15
     - The bank switch's Q row could not serve as the drawn block's own row.
     - Core configuration cannot pass
     - The drawn bank switch's own row is the on-resistance of bit 3.
     - Row ``bank_switch_ron3`` in ``signoff/core.toml``, with the pair's
       transconductance row ``pair_gm`` and the tail current row ``tail_mirror_current``.
   * - 16
     - CI could not land on a 2-core machine. Its bench runs took about 363 CPU-minutes,
       304 of them in 24 calibration transients of 715 to 820 CPU-seconds on Magic's
       per-finger netlist, one transistor a finger.
     - Risks every landing on a smaller machine
     - The benches simulate the project's own extraction (``make extract``): Magic's
       netlists with each device's parallel fingers merged into the kit's multi-finger
       form, every capacitor kept, through signoff's ``extracted`` key. The search spends
       four clocks a code instead of five, and the comparator's parallel bias units are
       multi-finger devices, because the comparator took 40% of each time step (design
       notes, "Calibration transient over its budget on the merged core"). The long block
       benches were shortened.
     - The calibrate bench's ``transient_cpu_seconds`` at every corner and the CPU-minutes
       of the whole CI run, both in the README. In the clean-clone CI run of commit a860ac0
       a calibration transient took 240 to 267 CPU-seconds, eight at a time, and the whole
       run 152.6 CPU-minutes, 50 of them outside the 24 calibrations.
   * - 17
     - Bits 0 to 2 carried switches narrowed to trim the range, with an on-state Q of 4 to
       10 at slow_hot, so the gain at f_cal dipped whenever bit 0 was on and rose again at
       each carry. Code 8 stood within 1 to 3.5 mV of code 4 at the slow corners.
     - Risks peak_error_mismatch at the slow corners
     - Bit k's switch is 2^k fingers of 2.85 um, so every on bit has the same Q (18.2 to
       18.9 at slow_hot), and the range comes from the unit and fixed capacitors.
     - Row ``gain_profile``, no reversal of the gain at f_cal against code, at every
       corner. On the old bank the same bench finds one reversal at slow_hot and one at
       slow_cold. The six crossings give none (records).
   * - 18
     - The tail sat 21.1 mV below its Vdsat at ss with bcs resistors, 1.08 V and 85 C,
       because its drain level was 100 uA times an rppd.
     - Bias and common-mode rejection at that crossing
     - The replica source is held by a triode replica of the tail's own finger, and a dense
       input replica sets the offset above it, which grows with temperature as the tail's
       Vdsat does (design notes, "Tail drain level from a replica of the tail").
     - Row ``tail_saturated`` at every corner, and the headroom bench at the six
       crossings, where the tail keeps 41.4 mV at ss_bcs_low (records).
   * - 19
     - The model's search decides at the comparator's own e0 of about 3 mV, while the real
       search decides at about 1.9 mV after the code-0 hold, so the model's 1,000-draw
       record is optimistic about the threshold window.
     - The model's mismatch record
     - Open. The model takes the threshold from the detector and comparator chain together
       with the low-gain step's model terms.
     - The pending row ``model_threshold``.
   * - 20
     - Cascode current steering cannot serve strong signals, because the pair compresses at
       about the same input as the outputs leave the cascode's headroom.
     - Low-gain compression row fails
     - The plan's low-gain step is a switched L-pad at the pins, which dissipates what it
       cuts and keeps the match.
     - Not built yet. The pending row ``low_gain_step`` holds it.
   * - 21
     - The CI budget could not be met even at the schematic's cost, because about 168
       transistors lie outside the drawn blocks.
     - Risks the CI limit on 2 cores
     - Budgets set from measured parts, 300 CPU-seconds a merged calibration and 60
       CPU-minutes for the rest. The slices of the calibration deck in the design notes
       show where a step's cost goes.
     - The CPU figures of the CI run in the README. The run on two cores that the
       review asks for was not made. At 152.6 CPU-minutes it would need about 76 minutes
       of wall time on two cores if they stayed busy.
   * - 22
     - A steering step would add the steering devices' channel noise to the tank in low
       gain.
     - Low-gain noise row
     - Steering is not used. A later steering step must count the term.
     - Not built yet, with the low-gain step.
   * - 23
     - The merged netlist carries about 45 fF less on each tank side and about 80 fF less
       at M1's gate than Magic's per-finger one, which moves the bank's codes and the
       input's tilt.
     - The tank's code range and the input tilt move
     - The tank trim went from 12 to 75 fF a side, Lg from 5.55 to 6 nH and the DC blocks
       from 5.4 to 10 pF (design notes, "Merged extraction moved the calibrated peak up").
     - Rows ``calibrated_code``, ``s11_band`` and ``peak_error`` on the merged netlist, and
       the calibration on Magic's per-finger netlist at the four corners (``make
       per-finger``, records).
   * - 24
     - The calibrate bench refused a valid transient, because ngspice had written
       repeated time points at clock edges and the tone measurement refused the axis.
     - A valid run reported as a failure
     - Measurement code keeps one row for each time and still refuses a time axis that
       runs backwards or is too short.
     - Known-answer tests of both in the unit tests.
