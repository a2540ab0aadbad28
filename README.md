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

The figures below come from the `signoff run` of commit a860ac0, made on a clean clone by
`.ci/run` with an empty HOME (`build/signoff/navrell/spec/table.md` and `values.csv`). That
run ended `SIGNOFF PASS core` and `SIGNOFF OPEN navrell` (exit 0), with every failure on the
pending list, and all four planted faults caught. Every transistor figure is simulated with
the three drawn blocks (pair, tail mirror and bank switches) from the project's merged
extraction, and with the detector, the comparator, the bank capacitors, the coils and the
top level from their schematics. The merged extraction is Magic's netlist with each
device's parallel fingers joined into one device of the kit's multi-finger form and every
capacitor kept (`make extract`, `layout/merge.py`). The `netlist` column of `values.csv`
reads `schematic` for these figures, although each run's `cells.spice` holds the three
blocks as extracted by the project. The calibrate rows show the search and receive mode of
the whole circuit in one simulation, with the logic in d_cosim. The last column says
whether a figure comes from the transistors or from the Python model.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | From | Status |
|---|---|---|---|---|---|---|---|
| `main_typ`, tone gain after calibration | at least 15 dB | 23.67 |  |  |  | transistors | met |
| `main_corners`, tone gain after calibration | at least 15 dB | 23.67 | 22.35 | 23.21 | 24.79 | transistors | met |
| `gain_2400` | at least 15 dB | 23.53 | 22.34 | 23.09 | 24.45 | transistors | met |
| `gain_2480` | at least 15 dB | 23.73 | 22.37 | 23.33 | 24.92 | transistors | met |
| `nf_band` | at most 5 dB | 3.45 | 4.23 | 3.04 | 2.69 | transistors | met |
| `s11_band` | at most -8 dB | -12.55 | -10.25 | -10.80 | -15.84 | transistors | met |
| `peak_error` | at most 120 MHz | 16 | 6 | 22 | 30 | transistors | met |
| `peak_error_mismatch`, 16 samples at typ | at most 120 MHz | worst 17 | | | | transistors | met |
| `stability`, mu of Sdd | at least 1 | 1.0085 | 1.0104 | 1.0049 | 1.0055 | transistors | met |
| `rx_power` | at most 10 mW | 3.79 |  |  |  | transistors | met |
| `model_gain`, model against transistors at 2.44 GHz | at most 1 dB | 0.014 | 0.064 | 0.076 | 0.069 | model and transistors | met |
| `nf_typ` (stretch) | at most 3.5 dB | 3.45 |  |  |  | transistors | met |
| `iip3_typ` (stretch) | at least -10 dBm | -6.42 |  |  |  | model | met |
| `logic_bench`, failures | 0 | 0 |  |  |  | logic simulation | met |
| `logic_reset`, unknown outputs | 0 | 0 |  |  |  | logic simulation | met |
| `flow_route`, router violations | 0 | 0 |  |  |  | routed logic | met |
| `flow_setup`, `flow_hold`, slow and fast, 5% derate | at least 0 ns | 5.33, 0.16 | | | | routed logic | met |

The calibrated codes were 7 (typ), 3 (slow_hot and slow_cold) and 12 (fast_cold), inside the
project's row of 1 to 14, and every mismatch sample at typ kept code 7. The model kept codes
8, 3, 4 and 12, with its own peak error at most 31 MHz. The same calibration on Magic's
per-finger netlist, outside CI, keeps codes 4, 0, 0 and 9, since each finger there
carries the whole gate fringe that the kit's model divides by the finger count. Every
binding row that this record holds is met there (gain at both band edges, noise figure,
S11 and peak error at the four corners), while the stretch noise figure at typ misses
(3.77 dB against 3.5 dB) (`make per-finger` on commit 4d8a244, `doc/records.rst`).

## Verification cost

| Item | Budget of the plan | This run |
|---|---|---|
| One calibration transient, eight at a time | at most 300 CPU-seconds at every corner | 240 to 261 in the calibrate bench (typ 240, slow_hot 249, slow_cold 252, fast_cold 249, mismatch samples up to 261), 257 to 267 in the model bench |
| The 24 calibrations with their receive-mode analyses | | 103 CPU-minutes |
| Everything else in CI | at most 60 CPU-minutes | 50 CPU-minutes |
| CI in all | at most 200 CPU-minutes | 152.6 CPU-minutes, 22 minutes of wall time on 8 cores, run alone |

A second clean-clone run, of commit 1f2cd43, which changes only documents after a860ac0,
took 156.9 CPU-minutes and 23 minutes of wall time, with calibration transients of 233 to
287 CPU-seconds (106 CPU-minutes in the 24 calibrations). The same transient moves by up to a
fifth between runs with the load on the machine, so the margin to 300 is small.
`.ci/run` prints its own CPU time on its last lines. The calibrations ran eight at a time on
8 cores. The cost fell from 468 CPU-minutes in the clean-clone CI run of commit 82cae6c
through the merged extraction, a search of four clocks a code in place of five, the
comparator's parallel bias units written as multi-finger devices, and shorter block benches
(design notes, "Calibration transient over its budget on the merged core").

The project's own rows hold the block budgets of the plan. Worst figure over the corners
where each row applies:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `calibrated_code` | 1 to 14 | 3, 12 | slow_hot and slow_cold, fast_cold | met |
| `gain_profile`, reversals of the gain at f_cal against code | at most 0 | 0 | every corner | met |
| `headroom_tail`, `headroom_m1`, `headroom_m3` | 50, 100, 100 mV | 62.0, 110.1, 471.4 | slow_cold | met |
| `tail_saturated` | at least 0 mV | 41.4 | slow_hot | met |
| `stability_cm`, mu of Scc | at least 1 | 1.0086 | slow_cold | met |
| `bank_step` | at most 30 MHz | 29.10 | fast_cold | met |
| `bank_top`, `bank_bottom` | 2.61 GHz, 2.27 GHz | 2.6120, 2.2683 | typ | met |
| `bank_off_ratio` | at most 0.10 | 0.173 | fast_cold | pending |
| `bank_switch_q` | at least 30 | 18.2 | slow_hot | pending |
| `comparator_threshold` | 2 to 4 mV | 3.32 | slow_cold | met |
| `comparator_resolve` | at most 8 ns | 1.38 | slow_cold | met |
| `comparator_offset`, `comparator_offset_high` | sigma at most 0.7 mV | 0.643, 0.561 | typ, 30 samples | met |
| `comparator_recovery_low` | 2 to 4 mV | 3.63 | slow_hot | met |
| `comparator_recovery_high` | 2 to 4 mV | 4.18 | typ | pending |
| `detector_slope` | at least 25 mV/dB | 25.15 | slow_cold | met |
| `detector_slope_typ` | at least 30 mV/dB | 32.10 | typ | met |
| `detector_settle` | at most 0.5 mV | 0.053 | slow_cold | met |
| `detector_hold_settle` | at most 0.5 mV | 1.30 | slow_cold | pending |
| `detector_droop` | at most 0.2 mV | 0.138 | slow_hot | met |
| `detector_input_load`, `detector_load_shift` | 25 fF, 2 fF | 9.87, 0.56 | slow_cold | met |
| `detector_threshold`, real detector into the comparator | 2.2 to 3.8 mV | 3.03 | typ | met |

`signoff/pending` gives the reason for every pending row. The comparator, detector,
stability and calibrate benches are described in `doc/design_review.rst`, each design
failure met so far is in `doc/design_notes.rst`, and the runs outside CI (corner
crossings, the per-finger calibration, mismatch at slow_cold, supply-ramp start-up,
receive-mode scans of the bank) are in `doc/records.rst`.

## Drawn core

The cascode pair, the tail mirror and the bank switches are drawn by `layout/core.py` from
the kit's PCells, with the wires as plain rectangles. The pair is mirror-symmetric with each
cascode stacked on its input device. The tail's 60 fingers sit around the reference on one
centroid with a dummy at each end, beside the triode replica that sets the tail's drain
level and the pMOS mirror of the replica current. The four bank switches stand in a row,
each between its own `ap` and `an` nodes, with bit k's switch made of 2^k equal fingers.

![Drawn core: lna_pair, tail_mirror and bank_switch](doc/core_layout.png)

`signoff/core.toml` checks the three cells with the kit's DRC, LVS and Magic's extraction
with capacitance, and holds one row on each block alone. In the clean-clone CI run of commit
a860ac0 every cell was clean in DRC and matched in LVS, every row was met and the layout
fault was caught (last line `SIGNOFF PASS core`). The DRC run leaves out the antenna rules,
and the density rules, because no cell is marked for them. Areas are 2233.9 um2 (pair),
4933.4 um2 (tail mirror) and 376.1 um2 (switches).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| `pair_gm`, pair transconductance at 2.44 GHz | at least 16 mS | 18.05 | 17.14 | 20.28 | 19.37 |
| `tail_mirror_current`, tail held at 0.247 V | 2.4 to 3.6 mA | 2.708 | 2.678 | 2.606 | 2.729 |
| `bank_switch_ron3`, bit 3 on-resistance | at most 40 ohm | 28.1 | 39.1 | 33.0 | 22.5 |
| `tie_distance`, own LU.b measurement | at most 20 um | 7.9 | | | |
| `wide_metal_spacing`, own measurement | 0 places | 0 | | | |

Every bench of `signoff/navrell.toml` simulates these three blocks from the merged
extraction of `make extract`, which signoff accepts through each cell's `extracted` key
after matching it to the schematic. The core's own rows above use Magic's netlists. The
detector, the comparator, the bank capacitors, the coils and the top level stay schematic,
with the estimated wire loads between the blocks in `navrell.sp`.

## Getting started

You need the sign-off command `signoff`, ngspice 45 with OSDI support, Icarus
Verilog 13, Verilator 5, OpenROAD with Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`,
and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff` means that the design is signed off. `SIGNOFF OPEN`
means that every failure is on the pending list in `signoff/pending`.

Two commands do everything on a fresh machine. Both create the Python virtual environment
with the pinned packages of `requirements.txt` when it is missing.

| Command | What it does | What it prints |
|---|---|---|
| `make check` | Builds the logic and the drawn core, extracts the core and merges its fingers, runs the unit tests, then `signoff run` of `signoff/core.toml` and `signoff/navrell.toml` | Each bench's figures at each corner, each row's verdict, `SIGNOFF PASS core`, the verdict of `navrell` and the pending list |
| `make test` | Runs the unit tests of the measurement, merge, design, model, flow and rule code | pytest's count of passed and failed tests |

The other targets run one part:

| Command | What it does |
|---|---|
| `make typ` | Runs the calibration at the typical corner and prints its figures |
| `make model` | Fits the model at the typical corner and prints its own calibration |
| `make logic` | Runs the search logic's testbench in Verilator and its reset test in Icarus |
| `make flow` | Takes the search logic through the stock OpenROAD flow and prints its slacks |
| `make layout` | Draws the core from the kit's PCells into `build/layout/` |
| `make extract` | Writes Magic's netlists of the core to `build/extracted/` and the merged ones to `build/merged/` |
| `make touchstone CORNER=typ` | Writes the calibrated LNA's four-port S-parameters to `build/touchstone/` |

The records outside CI have targets of their own, each with its configuration in
`records/`: `make crossings`, `make mismatch-slow-cold`, `make startup`,
`make tank-scan`, `make model-records` and `make per-finger`. `make plot` draws
`doc/core_layout.png` from the GDS, and `make curves` draws the datasheet's curves from a
sign-off run's folders.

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
`iref`, `clk` and the 2.44 GHz tone have all settled, and at least 600 ns after vdd and
`iref` reach their final values. In the supply-ramp run at slow_cold (1 us ramp, commit
4d8a244, `doc/records.rst`) the search, released 600 ns after the ramp, kept the same code
as without the ramp. Note that the bias is still settling at that release, because the
gate bias charges the DC blocks from zero through the 10 kohm feeds, and after a faster
ramp of vdd and `iref` it is further from its settled level when `rst_n` rises. With no
tone every code gives the same detector level, the search keeps code 0, and the tank then
sits at 2.61 GHz or above, far outside the band.

The search first spends one clock with `sense_en`, `det_rst` and `hold` high, which
sets both detector capacitors to the reset level. It then spends four clocks of 20 ns
on each code from 0 to 15.

| Clock | Outputs | Action |
|---|---|---|
| 1 | `code` = k, `det_rst` = 1 from the falling edge | The tank settles on the new code, then the detector capacitor is reset |
| 2 | `det_rst` = 0 | The rectifier charges the detector capacitor |
| 3 | `strobe` = 1 | The comparator decides det against held |
| 4 | `hold` = 1 if k = 0 or `beat` | The held level and the best code are updated |

`det_rst` rises half a clock after `hold` falls, so the reset switch never meets a hold switch
that is still closing. After code 15 the logic drives the best code, drops `sense_en` and
raises `done`, 65 clocks (1.30 us) after the first clock.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top level `navrell.sp` |
| `layout/` | The drawing script of the core (`core.py`), the finger merge of its extraction (`merge.py`), the own rule measurements (`rules.py`) and the layout picture (`plot.py`) |
| `records/` | Configurations of the runs outside CI, whose results are in `doc/records.rst` |
| `rtl/` | The search logic |
| `benches/` | ngspice decks, the command benches, and the search logic's testbenches under `benches/logic/` |
| `design/` | Hand equations and first-cut sizing (`lna_design.py`) |
| `model/` | The Python model: tank, gain and noise, calibration, linearity, and its fit from block runs |
| `flow/` | The stock OpenROAD flow's settings and constraints for the search logic |
| `navrell/` | Measurement code and the whole-circuit calibration used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, with their own cases in `tests/cases/` |
| `doc/` | Datasheet, design review table, design notes, records, and the scripts that draw the datasheet's curves and write its results table |

The Python packages named by the specification (numpy, scipy and scikit-rf) are all
served and pinned in `requirements.txt`, with matplotlib for the datasheet's curves.
