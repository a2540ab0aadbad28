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
     - Lg 5.55 nH, Ls 0.8 nH and Ld 4.5 nH a side, Q of 6 at 2.44 GHz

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
``iref``, ``clk`` and the tone have all settled, and at least 500 ns after ``vdd`` and
``iref`` reach their final values. In the supply-ramp run at slow_cold (1 us ramp, commit
5508fe7, in the records) the tail current settled within 1 mV 414 ns after the ramp. With
no tone every code gives the same level, the search keeps code 0, and the tank sits at
2.61 GHz or above, outside the band.

The search spends one clock with ``sense_en``, ``det_rst`` and ``hold`` high, which sets
both detector capacitors to the reset level. It then spends five clocks of 20 ns on each
code from 0 to 15.

.. list-table::
   :header-rows: 1

   * - Clock
     - Outputs
     - Action
   * - 1
     - ``code`` = k
     - The tank settles on the new code
   * - 2
     - ``det_rst`` = 1
     - The detector capacitor is reset
   * - 3
     - ``det_rst`` = 0
     - The rectifier charges the detector capacitor
   * - 4
     - ``strobe`` = 1
     - The comparator decides det against held
   * - 5
     - ``hold`` = 1 if k = 0 or ``beat``
     - The held level and the best code are updated

After code 15 the logic drives the best code, drops ``sense_en`` and raises ``done``, 81
clocks (1.62 us) after the first clock. With ``rst_n`` released at the earliest allowed
time, calibration therefore ends about 2.2 us after ``vdd`` and ``iref`` settle.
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

.. end of the results table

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
input in your own simulator.
