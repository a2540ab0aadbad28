Design review
=============

The design review of the plan lists seven findings, each with the case that fails. Every
fix went into the plan before the first circuit, and no limit of the specification was
eased. A second review of the plan added two cases (R2-1 and R2-2), which were taken up
with the first whole-circuit build. A review of the first landing added cases 8 to 10, and
a review of the plan for the drawn core and the model added cases 11 to 15. The last column
names the rows and runs that cover each finding in this build.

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
       least 500 ns after vdd and iref reach their final values. No start input was
       added.
     - The README's Calibration section, from the supply-ramp start-up run in the
       records (tail settled 414 ns after the ramp at slow_cold). No bench runs the
       search without the tone.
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
       The receive-mode scans over all codes are in the records.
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
       outside CI on commit 1bf42c5.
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
       model fault reran only ``model_fit``, at 64 to 74 CPU-seconds a corner. Both
       misses stay on the pending list as ``calibrate_cpu_budget`` and ``ci_time``.
   * - 15
     - The bank switch's Q row could not serve as the drawn block's own row.
     - Core configuration cannot pass
     - The drawn bank switch's own row is the on-resistance of bit 3.
     - Row ``bank_switch_ron3`` in ``signoff/core.toml``, with the pair's
       transconductance row ``pair_gm`` and the tail current row ``tail_mirror_current``.

