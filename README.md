# Navrell

Navrell is a self-calibrating differential low-noise amplifier for the 2.4 GHz
Bluetooth receive path on IHP SG13G2. It is an inductively source-degenerated cascode
pair of sg13_lv devices at 1.2 V, whose load tank carries a 4-bit binary bank of MIM
capacitors. At start-up a SystemVerilog search steps the bank through all 16 codes
while a 2.44 GHz, -25 dBm tone drives the input. A peak detector and a StrongARM
comparator tell the search whether each code beats the best one held so far. When the
search ends, the detector and comparator are switched off and the amplifier receives
with the best code.

```
 inp ─ Cin ─ Lg ─┐ gp        outp ─┬─ Ld ─ vdd     ┌───────────────┐  det  ┌───────────┐
                 │ lna_pair        ├─ cap_bank     │ peak_detector ├──────►│ strongarm ├─ beat ─┐
 inn ─ Cin ─ Lg ─┘ gn        outn ─┴─ Ld ─ vdd     │ C_det, C_hold ├──────►│           │        │
   sp, sn ─ Ls ─ tail ─ tail_mirror ◄─ iref        └───────────────┘  held └───────────┘        │
   c_load on each output                                                                      │
   code[3:0], sense_en, det_rst, hold, strobe ◄──── cal_search ◄──── clk, rst_n ◄─────────────┘
```

## Results

The figures below come from the `signoff run` of commit a0002af on 2026-12-24, made on
a clean clone by `.ci/run` with an empty HOME (`build/signoff/navrell/spec/table.md` and
`values.csv`). That run ended `SIGNOFF OPEN` (exit 0), with 33 of the 43 specification
items passed and every other one on the pending list. Every figure is from the
schematic, because no block is drawn yet. The calibrate rows show the search and receive
mode of the whole circuit in one simulation, with the logic in d_cosim.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| `main_typ`, tone gain after calibration | at least 15 dB | 24.75 | | | | met |
| `main_corners`, tone gain after calibration | at least 15 dB | 24.75 | 23.48 | 24.29 | 25.72 | met |
| `gain_2400` | at least 15 dB | 24.76 | 23.48 | 24.23 | 25.35 | met |
| `gain_2480` | at least 15 dB | 24.73 | 23.51 | 24.40 | 25.95 | met |
| `nf_band` | at most 5 dB | 3.54 | 4.31 | 3.08 | 2.77 | met |
| `s11_band` | at most -8 dB | -10.52 | -9.03 | -9.34 | -11.43 | met |
| `peak_error` | at most 120 MHz | 0 | 5 | 17 | 37 | met |
| `peak_error_mismatch`, 16 samples at typ | at most 120 MHz | worst 19 | | | | met |
| `stability`, mu of Sdd | at least 1 | 1.0036 | 1.0031 | 1.0026 | 1.0039 | met |
| `rx_power` | at most 10 mW | 3.45 | | | | met |
| `nf_typ` (stretch) | at most 3.5 dB | 3.54 | | | | missed |
| `model_gain`, `iip3_typ` (stretch) | | | | | | pending, no model yet |
| `logic_bench`, `logic_reset`, `flow_*` | | | | | | pending, not built yet |

The calibrated codes were 5 (typ), 0 (slow_hot and slow_cold) and 9 (fast_cold). One
calibrate run at typ took 292 CPU-seconds in that run, where eight calibrate runs share
the cores, above the plan's budget of 3.5 CPU-minutes.

The project's own rows hold the block budgets of the plan. Worst figure over the corners
where each row applies:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `stability_cm`, mu of Scc | at least 1 | 1.0047 | slow_cold | met |
| `bank_step` | at most 30 MHz | 29.34 | fast_cold | met |
| `bank_top`, `bank_bottom` | 2.61 GHz, 2.27 GHz | 2.6133, 2.2685 | typ | met |
| `bank_off_ratio` | at most 0.10 | 0.0967 | fast_cold | met |
| `bank_switch_q` | at least 30 | 13.8 | slow_hot | pending |
| `comparator_threshold` | 2 to 4 mV | 3.41 | slow_hot | met |
| `comparator_resolve` | at most 8 ns | 1.33 | slow_hot | met |
| `comparator_offset`, `comparator_offset_high` | sigma at most 0.7 mV | 0.570, 0.513 | typ, 30 samples | met |
| `comparator_recovery_low` | 2 to 4 mV | 3.94 | slow_hot | met |
| `comparator_recovery_high` | 2 to 4 mV | 5.20 | fast_cold | pending |
| `detector_slope` | at least 25 mV/dB | 25.2 | slow_cold | met |
| `detector_slope_typ` | at least 30 mV/dB | 32.6 | typ | met |
| `detector_settle` | at most 0.5 mV | 0.27 | slow_hot | met |
| `detector_hold_settle` | at most 0.5 mV | 3.04 | slow_cold | pending |
| `detector_droop` | at most 0.2 mV | 0.12 | slow_hot | met |
| `detector_input_load`, `detector_load_shift` | 25 fF, 2 fF | 9.87, 0.56 | slow_cold | met |
| `detector_threshold`, real detector into the comparator | 2.2 to 3.8 mV | 1.92 | typ | pending |

`signoff/pending` gives the reason for every pending row. The comparator, detector,
stability and calibrate benches are described in `doc/design_review.rst`, and each design
failure met so far is in `doc/design_notes.rst`.

## Getting started

You need the sign-off command `signoff`, ngspice 45 with OSDI support, Icarus
Verilog 13 and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff` means that the design is signed off. `SIGNOFF OPEN`
means that every failure is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine (a Python virtual environment with
the pinned packages of `requirements.txt`, and the search logic compiled for d_cosim):

| Command | What it does |
|---|---|
| `make typ` | Runs the calibration at the typical corner and prints its figures |
| `make check` | Runs the unit tests, then `signoff run signoff/navrell.toml`, and prints the pending list |

`.ci/run` installs what it needs and calls `make check`.

## Ports

| Port | Direction | Use |
|---|---|---|
| `inp`, `inn` | in | RF input, 100 ohm differential, AC coupled inside |
| `outp`, `outn` | out | RF output into the mixer (0.4 pF a side) |
| `iref` | in | 100 uA bias reference current, sunk by the IP |
| `code3` to `code0` | in | Bank code from `cal_search`, code 0 is the highest tank frequency |
| `sense_en` | in | Detector and comparator on; low while receiving |
| `det_rst`, `hold`, `strobe` | in | Detector reset, hold-capacitor sampling and comparator strobe |
| `beat` | out | High when the detector level beats the held level by the built-in threshold |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

The search logic `rtl/cal_search.sv` has the inputs `clk` (50 MHz), `rst_n` and
`beat`, and drives `code[3:0]`, `sense_en`, `det_rst`, `hold`, `strobe` and `done`.
Its outputs reach the IP through kit buffers (sg13g2_buf_1).

## Calibration

The search starts once, when `rst_n` rises. You must release `rst_n` only after vdd,
`iref`, `clk` and the 2.44 GHz tone have all settled. With no tone every code gives
the same detector level, the search keeps code 0, and the tank then sits at 2.61 GHz
or above, far outside the band. The settling time after power-up is not
characterised yet, because the supply-ramp start-up run is still pending.

The search first spends one clock with `sense_en`, `det_rst` and `hold` high, which
sets both detector capacitors to the reset level. It then spends five clocks of 20 ns
on each code from 0 to 15.

| Clock | Outputs | Action |
|---|---|---|
| 1 | `code` = k | The tank settles on the new code |
| 2 | `det_rst` = 1 | The detector capacitor is reset |
| 3 | `det_rst` = 0 | The rectifier charges the detector capacitor |
| 4 | `strobe` = 1 | The comparator decides det against held |
| 5 | `hold` = 1 if k = 0 or `beat` | The held level and the best code are updated |

After code 15 the logic drives the best code, drops `sense_en` and raises `done`,
81 clocks (1.62 us) after the first clock.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top level `navrell.sp` |
| `rtl/` | The search logic |
| `benches/` | ngspice decks and the command benches `calibrate.py` and `stability.py` |
| `design/` | Hand equations and first-cut sizing (`lna_design.py`) |
| `navrell/` | Measurement code used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, with their own cases in `tests/cases/` |
| `doc/` | Design review table and design notes |

The Python packages named by the specification (numpy, scipy and scikit-rf) are all
served and pinned in `requirements.txt`.
