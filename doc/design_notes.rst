Design notes
============

Each note records a failure met while designing, its cause and its fix.

Figures of the circuit as it stands name the clean-clone CI run of commit a0002af, or a run
outside CI on that commit. This repository starts at commit a0002af. The commits 26545c8
and e5a6729 named below belong to an earlier history of the project that was not kept; a
figure that names one of them cannot be rerun from this repository. The other figures,
of versions that were tried and replaced, come from ``signoff sim`` runs of one bench at
one corner made while designing, on the circuit of that moment. Those versions were not
committed, so those runs cannot be repeated from the repository.

Logic advanced twice a clock in d_cosim
---------------------------------------

The first calibration transient stepped the search twice per clock. The adc_bridge
between the bench clock and the logic had ``in_low`` and ``in_high`` apart, so every
rising edge passed through an unknown state, and Verilog counts both 0 to X and X to 1
as a posedge. Every bridge into the logic now has a single threshold at vdd/2.

Tail bypass made the common mode unstable
-----------------------------------------

A 3.75 pF MIM from the tail node to vss was meant to hold the tail at AC ground in
common mode. The stability bench showed the opposite: the magnitude of Scc11 rose above 1 from 0.28
to 2.5 GHz and the common-mode mu fell to -1.6 at typ. A capacitive source impedance
under a transconductor gives a negative input resistance (Re Zin = Re Zs + gm Im Zs /
(omega Cgs)), and the bypass made the tail capacitive over that whole range. A series
resistor of 15 or 30 ohm with a large MIM did not cure it. Without the bypass, the
common-mode mu is at least 1.0047 at every corner (slow_cold, clean-clone CI run of commit
a0002af), so the bypass was removed.

Calibration transient ran four times too long
---------------------------------------------

The first whole-circuit transient at typ ran past 20 CPU-minutes. A 100 ns slice of
the same deck took 26,047 timepoints with 7,151 rejected, an average step of 3.8 ps
against the 16 ps ceiling. Without the tone the slice needed 6,647 timepoints, so the
rejections came from the truncation-error control of gear integration on the RF
waveform; trtol and itl4 made no difference. Trapezoidal integration at reltol 1e-3
runs the slice at the 16 ps ceiling with 131 rejections, and the detector level after
100 ns moves 1.4 mV against the gear run at reltol 1e-4. The calibrate transient now
sets ``method=trap reltol=1e-3`` in its own deck. One whole run at typ then took 363
CPU-seconds with the first blocks, and 247 CPU-seconds at commit e5a6729 with the
transient cut to 1.72 us. The clean-clone CI run of commit a0002af, where eight
calibrate runs share the cores, took 292 CPU-seconds at typ. All are above the 3.5
CPU-minute budget of the plan.

Detector saturated at the typical peak level
--------------------------------------------

The first detector was sized for a tone of 0.05 to 0.18 V a side, the range of an LNA
with 21 to 23 dB of gain. The LNA as built gives about 25 dB at typ, so the tone near
the bank's peak reaches 0.22 V a side, and the detector slope there fell to 19 mV per
dB against 36 at 0.10 V: its second stage limits. Swept at typ, the slope stayed at
or above 25 mV/dB only from 0.055 to 0.185 V. The input coupling capacitors were cut
from 81 fF to 15 fF, so that with the 15 fF gate node they pass 0.48 of the tone
instead of 0.84, which moves the window up by about 4.8 dB. The slope is then 33 mV/dB
at 0.24 V and 26 mV/dB at 0.09 V at typ, and the input load falls from about 12 fF to
9 fF a side.

Hold switch left an 8 mV pedestal on C_hold
-------------------------------------------

The first calibration transient with the real detector showed held 8 mV below the mean of
det after every fall of hold. The detector bench had not shown it, because it measured held
before hold fell. The switch was a 40 um nMOS beside a 24 um pMOS, and about half of its
channel charge went to the floating C_hold when it opened, while det was driven back to its
level by the rectifier. A 4 um and 8 um switch cut the pedestal to 0.5 mV but left C_hold
17 mV short of det at slow_cold, where both halves are near threshold at 0.55 V. The switch
is now 24 um of each type with dummies of 0.45 of its width on the held side, switched by
the inverted phase, and the bench measures held 2 ns after hold falls. Dummies of exactly
half the width overcorrected by 0.6 mV, because the driven det side takes more than half of
the charge.

Comparator did not recover from the detector reset
--------------------------------------------------

With the real detector driving the comparator, beat stayed low even with det 9 mV above held
at the strobe, against a built-in threshold of 3 mV. In every code det_rst pulls det down by
about 0.3 V in clock 2, which saturates both preamplifier stages, and 20 ns later at the
strobe the first stage, with 26 kohm loads on the 40 um by 1 um gates of the second, had not
recovered. The comparator's own bench swept det slowly and never reset it, so every
comparator row passed. In the calibration at typ the search stopped with det 9.5 mV above
held, and the peak landed 40 MHz above f_cal.

Bank bias resistors loaded the small bits
-----------------------------------------

The first bank (commit 26545c8) held an off bit's bottom plates at vdd through rppd
resistors of 11 to 30 kohm. Each resistor put about 3 fF of its own capacitance on the node, so bits 0 and 1
kept 0.19 to 0.22 and 0.13 to 0.15 of their capacitance when off, against a budget of 0.10,
and their loss cut the Q of the off path to about 3. Minimum pMOS pull-ups were tried next
and were worse, because a 10 kohm device gives an off ratio of 0.21 at typ and 0.36 at
fast_cold. Each bit is now fed through two minimum diode-connected pMOS devices from a
switched feed, which carry the leakage in subthreshold but add only about 1 nS and 0.27 fF a
node, and minimum nMOS pull-downs hold the nodes at vss when the bit is on. Every bit then
met the off ratio at every corner on the schematic, and the tank Q at typ rose from 4.62 to 4.82. The
bank_tank bench at typ, run outside CI on commit 26545c8, gives off ratios of 0.202 and
0.142 for bits 0 and 1 and a tank Q of 4.62; the clean-clone CI run of commit a0002af gives
0.0967 worst (fast_cold) and 4.82.

The on-state Q of the switches stays below the budget of 30 at typ and at the slow
corners. Both the Q and the off ratio scale with the switch width, so the ratio of Q at
slow_hot to the off ratio at fast_cold is fixed by the device, and meeting both budgets
needs about 300. The best sg13_lv finger width reaches 259 even with ideal bias and no wire
load. Sizing for Q (switches of 35.6, 18.1, 10 and 5.05 um) gave Q of 28.7 to 30.2 at
slow_hot and off ratios of 0.108 to 0.157 at fast_cold. The bank is sized for the off
ratio, because a switch Q of 13.8 to 22.6 (slow_hot to typ, clean-clone CI run of commit a0002af)
costs the tank about 1% of its Q.

An off bit's nodes rise slowly after the bit turns off, to 0.53 V at slow_cold and 0.97 V
at fast_cold about 100 ns later. During the search this leaves the off ratio about 0.005
higher than in steady state, which shifts the tank by 1 to 2 MHz against steps of 20 to
28 MHz.

The preamplifier was made faster: the pMOS tail and steering went from 32 to 64 uA, the
stage-1 loads from 26 to 13 kohm, the stage-2 input devices from 40 um by 1 um to 8 um by
1 um with twice the tail current and half the load, and the 72 um2 fold diodes were cut to
16 um2. The deepest cause was the nMOS tail, which lost its current while det sat at the
reset level, so the injected shift current drove its node to 1.19 V. A standing 8 uA into
the steering node now keeps the nMOS tail conducting through the reset. A new bench,
comparator_recovery, resets det to 0.25 V in clock 2 of every code, as the search does.
On the first comparator (this bench run outside CI on commit 26545c8, at typ) beat rose at
9.0 mV with held at 0.30 V, and with held at 0.60 V it never rose within the bench's 24 mV
sweep. The comparator now decides at 3.8 and 4.7 mV at typ at those levels (clean-clone CI
run of commit a0002af). Faster versions met the 2 to 4 mV window at every level but
raised the offset sigma to 1.0 to 1.2 mV.

Detector bias started too slowly for code 0
-------------------------------------------

At the slow corners the search kept code 0 because held, taken at the end of clock 5 of
code 0, lay 11 mV above the det level that the comparator had seen at the strobe. The
detector's bias nodes are grounded while sense_en is low and were charged by 10 uA
branches into 150 fF filter MIMs and the gate-resistor ladders, so 80 ns after sense_en
rose det was still 22 mV short at slow_hot. The pair, second-stage and clamp branches now
run at 20 uA with 38 fF MIMs, and the bias nodes settle within about 50 ns of sense_en. At
slow_hot det is then 2 mV short 80 ns after sense_en instead of 22 mV.

The code-0 hold is still the weak step. C_hold starts at the reset level, so in clock 5
det shares about 0.1 V with C_hold and the comparator inputs, and by the end of the clock
it is still about 1.6 mV below the level seen at the strobe. The threshold between code 0
and code 1 is therefore about 1.9 mV instead of the comparator's 3.2 mV, which the
detector_threshold bench shows (1.92 mV at typ, clean-clone CI run of commit a0002af). A 100 uA bleed did not change it, because the follower
gates recover through the clamps rather than through the bleed.

Tail starved at the slow corners
--------------------------------

The first headroom bench found the tail 37.4 mV above its Vdsat at slow_cold and 9.4 mV
below it at slow_hot, against 50 mV. The replica that sets the input gates' level leaves the
tail about 0.22 V, and at 1.08 V the cascodes, at the inputs' width, needed so much Vgs
that M1 and the tail shared what was left. The cascodes went from 150 um to 225 um, which
lowers their Vgs, and the headroom resistor XRx from 4 um to 4.5 um, which lifts the tail.
The tail then had 57.2 mV, M1 116.9 mV and M3 482 mV at slow_cold (headroom bench at
slow_cold, schematic, run outside CI while designing). With the drawn tail mirror the tail
has 56.4 mV there (the same bench with the extracted tail mirror at commit 6eca474). At
slow_hot the tail stays in saturation with 11.9 mV of margin, which the row on every corner
holds above zero.

Input match too close to its limit at slow_hot
----------------------------------------------

The first landing met S11 at slow_hot by 1 dB, with the input at about 28 ohm a side, and
the drawn gate routes were expected to eat that margin. The source coils went from 0.55 nH
to 0.8 nH, which raises the real part of the input, and the gate coils from 5.8 nH to
5.55 nH to keep the input resonance where it was. At code 0 at slow_hot S11 went from
-9.43 dB to -11.35 dB, for 0.8 dB less gain at f_cal (receive-mode scan, tank_scan bench at
slow_hot, schematic, run outside CI while designing).

Receive power left out the reference current
--------------------------------------------

The power bench added the reference source's current with the wrong sign, so the receive
power row printed vdd times the core current alone, 3.450 mW at typ where the row's own
definition gives 3.570 mW. The bench now feeds iref from a source of its own on the supply
and adds the two currents. The corner alone sets vdd.

Drawn bank switches lost the off ratio
--------------------------------------

The bank switches met the off ratio on the schematic (0.0955 worst, at fast_cold), but the
first drawing gave 0.177 at fast_cold, 0.167 at typ and 0.159 at slow_hot, and moved code 0
of the stand-in tank from above 2.61 GHz to 2.591 GHz at typ (bank_tank on the extracted
switches of commit 79cb8be). Three causes were found in the extracted netlist. The extractor
writes one device a finger, and the kit's model divides the gate fringe capacitance by the
finger count, so each extracted finger carries the whole fringe. At fast_cold an extracted
finger shows 0.46 fF per um of width on its outer node against 0.28 fF per um for the
nine-finger schematic device. The PCell's Metal1 strips add about 0.1 fF per um between ap
and an, which counts twice under the differential drive. Fingers narrower than 0.3 um get
wider diffusion under their contacts. The wiring outside the devices adds only 0.5 to 1.3 fF
a node.

Three attempts followed. Fewer and wider fingers (bit 0 from nine fingers of 0.25 um to three
of 0.75 um) gave 0.146 at fast_cold, and with every wire removed the same devices still gave
0.109. Resizing the switches to 16, 6.84, 2.49 and 0.48 um met the off ratio (0.097 at
fast_cold) but raised the bit 3 on-resistance to 55 ohm at slow_hot, against the 40 ohm of the
drawn block's own row. The switches kept are 21.8, 5.1, 1.83 and 0.55 um, with bit 3 at that
row's floor and bits 1 and 2 narrowed so that the typ range still spans 2.27 to 2.61 GHz.
They give an off ratio of 0.123 at fast_cold, 0.116 at typ and 0.109 at slow_hot, code 0 at
2.6108 GHz and code 15 at 2.2694 GHz at typ, and a least switch Q of 3.8 at slow_hot, with the
tank Q 4 to 6% lower (bank_tank on the extracted switches of commit a3b8ad8, outside CI).
Bit 3 needs about 21.6 um for its on-resistance at slow_hot, and at about 0.8 fF per um it
then carries about 17 fF a node against the 15.9 fF that an off ratio of 0.10 allows. The
off ratio stays unmet with these switches, and the row is on the pending list.

Drawn headroom resistor lagged its schematic
--------------------------------------------

After XRx was lengthened to 4.5 um in the schematic, LVS of the drawn tail mirror failed on
its length, because the drawing still had 4 um. The drawing now takes 4.5 um, and the tail
mirror's own bench holds the tail at 0.247 V, the working level with the longer resistor
(headroom bench at typ, extracted tail mirror), where it had held 0.22 V.

Drawn cascodes pulled the differential mu below 1
-------------------------------------------------

With the drawn pair extracted, the least differential mu at slow_hot fell from 1.0035 to
0.9993, flat from 12 to 20 GHz at code 0 (stability bench at slow_hot, outside CI). Each
cascode's 45 drain strips run beside its source strips in the kit's PCell and couple 26 fF
from the output to d1, a feedback path that the schematic did not have. The pair's own
routes could not change it, because the coupling sits inside the PCell. A drain stopper of
about 10 ohm (rsil, 3 um by 3 um) now sits between each cascode drain and the tank in the
top. It damps that loop and gives a mu of at least 1.0099 at the four corners (the same
bench at each corner, outside CI), for 15 mV less drain voltage on the cascode. A 3 ohm
ideal resistor gave 1.0034, too little margin.

Comparator threshold followed the resistor and transistor corners
-----------------------------------------------------------------

At the crossings the built-in threshold reached 4.11 mV at ff_wcs_low and fell to 2.32 mV
at ss_bcs_high, and with it the resolve row failed at both ff_wcs crossings, whose drive of
3.5 mV lay below the threshold (comparator bench, records configuration of the crossings).
The threshold is the shift current times the degeneration rppd. The shift current came from
narrow 1 um copies of the reference's 5 um finger, which moved from about 6.7 uA at ss and
cold to 8.9 uA at ff and hot, and it did not follow the rppd corner at all. The shift and the
inject currents now come from two small loops, each holding the gate-source voltage of an
nMOS near its zero-temperature-coefficient density across its own 58 kohm rppd, so the
threshold follows a ratio of rppd and that voltage. A first version shared one rppd between
the two outputs, which split the current by drain voltage (5.75 and 8.41 uA at slow_hot). The
threshold now lies from 2.71 to 3.32 mV over the four corners and the six crossings, and
the sense current rises by about 24 uA (comparator bench at each corner, outside CI). The
recovery threshold with held at 0.6 V rose at slow_cold from 3.96 to 4.43 mV, because the
reference voltage is highest there, and that row stays on the pending list.

Extraction tripled the calibration time
---------------------------------------

One calibration transient took 292 CPU-seconds at typ on the schematic and 851 to 893
CPU-seconds at the four corners with the three blocks extracted (calibrate outside CI, four
runs sharing the cores). The extractor writes one device a finger, so the pair, the tail and
the switches bring 268 transistors where their schematics have 35, and each carries its own
junctions and coupling capacitors.

Detector window followed the load resistors
-------------------------------------------

At the crossings the detector left its 0.25 to 0.6 V window at both ends: det reached
0.683 V at the highest peak level at ss_cold_high, and at ss_bcs_low it fell to 0.220 V at
the lowest compared level with a slope of 23.1 mV/dB (detector_slope bench, records
configuration of the crossings, outside CI). Both gain stages have rppd loads and tails
copied from vbn, so each stage's gain follows the resistor corner, and det follows its
square. At ff_hot_low held also rose 0.27 mV over 1.4 us, from about 0.23 nA of junction
leakage of the hold switch's pMOS and gate current of its nMOS dummy.

One attempt was made and not kept. The tails took a current of about 0.15 V over an rppd,
and an off nMOS on held drained the leakage. This met every detector row at ff_hot_low and
ss_cold_high, but ss_bcs_low still missed (slope 24.5 mV/dB, bottom 0.230 V), and at the
locked slow_cold corner the slope fell to 24.2 mV/dB and the bottom to 0.242 V, where both
rows had been met (detector_slope bench on the branch of that attempt, outside CI). A
current that goes as 1/R brings the gain back only as its square root. A constant-gm bias,
whose current goes as 1/R squared, is the next step. The crossing misses are on the pending
list.

Tail left saturation at slow transistors with low resistors
-----------------------------------------------------------

The headroom bench at ss_bcs_low (ss, 1.08 V, 85 C, bcs resistors) gives the tail 21 mV
below its Vdsat (records configuration of the crossings, outside CI). The replica sets the
tail's drain at about 100 uA times the rppd XRx, which is lowest with bcs resistors, while
the ss tail at 85 C needs its highest Vdsat. A longer XRx would take the same millivolts
from M1, which has 116 mV against 100 at slow_cold. The miss is on the pending list. A tail
drain level that follows the tail's own Vdsat, rather than a resistor, would remove it.

Bank range centred on the drawn core
------------------------------------

With the three blocks extracted and the first trim of 0.14 pF a side, a receive-mode scan
of every code put the gain peak at f_cal below code 0 at slow_hot and slow_cold, and near
code 7 at fast_cold (tank_scan at the four corners, outside CI). A trim of 62 fF moved the
tank's zero phase at f_cal to about code 1.5 at slow_hot and 11.8 at fast_cold, and a trim
of 50 fF was expected to centre the corners. The calibration then kept code 0 at slow_hot,
with the gain peak near code 2 (calibrate outside CI). The tank's Q of about 4.5 leaves the
gain at f_cal within 0.1 dB over three codes around the peak, while the search needs about
3 mV, or 0.12 dB, to take the next code, so coming from code 0 it stops two to three codes
before the peak. A trim of 12 fF moves every corner up by another 48 MHz, and the search
then kept codes 8 (typ), 4 (slow_hot and slow_cold) and 12 (fast_cold) (calibrate at the
four corners outside CI, commit 1bf42c5).

Start-up bench judged the tone's ripple as settling
---------------------------------------------------

The first supply-ramp run failed to give a tone gain, because ngspice wrote some time points
more than once while the devices turned on during the ramp, and the tone measurement needs a
rising time axis. The bench now keeps the last value at each time. The same run showed the
tail node still moving at the release of rst_n, whatever the wait, because the tone puts
about 7 mV peak to peak of ripple at twice f_cal on the tail. Judged raw against 1 mV, the
tail never settled, and the settling figure was simply the length of the wait. The bench
now averages each bias node and the supply current over ten tone periods before it judges
the settling.

Own time-outs failed the calibration on a loaded machine
--------------------------------------------------------

The first clean-clone CI run with the extracted core stopped the calibration transients at
typ with "ran past 20 minutes", because the benches' own helper gave every ngspice run a
wall-clock limit and the machine was shared with other runs. A calibration on the extracted
core needs about 15 minutes of a core to itself. The helper now sets no time-out of its own,
and the calibrate bench's time-out in the sign-off configurations went from 25 to 60
minutes, so that only the sign-off command bounds a run.

Records ran with the schematic pair
-----------------------------------

The configurations in ``records/`` list their cells themselves, and the pair's layout key
was added to only one of them when the pair was drawn. The first crossings, mismatch and
start-up runs therefore simulated the pair's schematic while the tail mirror and the switches
were extracted, which the run notes showed. Their whole-circuit figures were thrown away, the
key was added to every configuration, and the runs in the records are the ones made after.

Two solver threads an ngspice run
---------------------------------

ngspice ran on two busy threads wherever a core was free. The first 200 ns of the typ
calibration transient (commit 1154589, run by hand outside CI on an idle machine) took
138.7 CPU-seconds in 71.8 s with the default, and 90.1 CPU-seconds in 91.3 s with
``num_threads=1``. KLU took 86.9 CPU-seconds, only 4% less, and is not used because it
breaks ``.noise``. Every configuration now sets ``num_threads=1`` in its ngspice options,
which reach every deck through the sign-off header, so one run is one thread. In CI, where
every core is busy, this did not shorten the calibration: a calibration transient took 907 to
1016 CPU-seconds in the clean-clone CI run of commit 8f2cc4e, as before.

Logic reset test never reset the search
---------------------------------------

The first reset test waited for each search to end before it asserted ``rst_n``, so every
reset meant for the middle of a search landed in receive mode. A reset value left out of
``strobe`` passed it unnoticed. Each reset is now placed a fixed-seed number of clocks after
a fresh release, and the test counts where each one lands. The bench fails when too few
resets fall inside the search.

Router violations with a clean exit
-----------------------------------

With the detailed router cut to one iteration, the stock flow left eight Metal spacing
violations and still exited 0, because it stops only on unrouted nets. Its violation report
is also empty on a clean route, so a cut report looks clean. The flow bench reads the
router's own count from the route log and requires the report to agree with it. The final
report prints slacks to two decimals, so a miss under 5 ps reads 0.00 or -0.00. The bench
fails on any path marked VIOLATED whose slack prints as zero.

Model gain tilted against the transistors
-----------------------------------------

The first fit of the model peaked at 2479 MHz where the transistors peaked at 2459 MHz at
typ, a tilt of 0.35 dB each way across 2.2 to 2.7 GHz. The fit had taken the cascode as
one-way, but about 4 to 5 fF couple its output back to the gate. The fit now takes that
feedback capacitance from input runs with the output shorted and open, and takes the
amplifier's own output admittance out of the tank fit. The model's gain then lay within
0.11 dB of the transistors from 2.2 to 2.7 GHz (``model_fit`` at typ outside CI, on the
model work before commit 6b8a642).

Comparator fit failed on a flipped decision
-------------------------------------------

At fast_cold ``beat`` fell back once near the threshold in the comparator run of the model
fit, so a fit that took the first rise failed. The threshold is now the middle of the band
in which the decisions change, and the fit fails when that band is wider than 1 mV. It was
0.1 to 0.3 mV at the four corners.

Model noise figure read low
---------------------------

The model's noise figure was 2.97 dB at typ where the transistors gave 3.61 dB. The free fit
had traded Ls (0.63 nH) against gm (22 mS, where the pair's own is 17 mS), with a cascode
share of 0.78, so the drain noise was referred through the wrong gm. gm is now the pair's
own a1 from its transfer sweep, the source path gets its own resistance (1.3 to 1.5 ohm),
and the cascode share keeps its phase (1.013 to 1.016 at about -18 degrees). Ls then fits
at 0.73 nH, and the model's noise figure lies within 0.08 dB of the transistors at typ,
slow_cold and fast_cold, and 0.15 dB above them at slow_hot (make model-records on commit
6510e4c, against the transistors of the clean-clone CI run of commit 93f07b9).

Tail drain level from a replica of the tail
-------------------------------------------

The rppd XRx that set the replica source x, and with it the tail's drain level, is gone. In
its place XMx, ten fingers of the tail's own 5 um finger with its gate on vbn, sinks the
200 uA of the input replica XMr. It could sink more than twice that, so it sits in triode and
holds x at 35 to 52 mV. XMr is a single 2.5 um finger of M1's gate length at nine times M1's
current density, so vg stands about 0.2 V further above x than M1's gate stands above the
tail. That offset grows with temperature, as the tail's Vdsat does, and no resistor enters
the tail's level. The 200 uA come from one reference copy through a pMOS mirror of 1:2 at
2.5 uA/um. Every current still derives from iref, with no loop.

The headroom bench on the extracted tail mirror of commit dd4704c (``signoff sim`` of one
corner, outside CI) gives the figures below, in mV. The tail at ss_bcs_low went from 21.1 mV
below its Vdsat to 41.4 mV above it, and slow_hot and ss_bcs_low now agree, because they
differ only in the resistor corner.

============  ========  ==========  ===========  ======  ===========  ===========
Corner        Tail Vds  Tail Vdsat  Tail margin  M1 Vds  M1 margin    M3 margin
============  ========  ==========  ===========  ======  ===========  ===========
typ           265.2     186.2       79.0         385.8   227.9        373.5
slow_hot      256.9     215.5       41.4         264.8   95.1         371.1
slow_cold     216.0     154.0       62.0         247.7   110.1        471.4
fast_cold     270.2     155.3       115.0        504.8   363.4        387.4
ff_hot_low    277.8     216.3       61.5         337.2   158.5        265.0
ss_cold_high  254.1     154.0       100.1        431.3   298.3        489.1
ss_bcs_low    256.9     215.5       41.4         265.0   95.3         374.0
ss_bcs_high   254.1     154.0       100.1        431.4   298.4        491.1
ff_wcs_low    277.8     216.3       61.5         337.0   158.2        261.9
ff_wcs_high   270.2     155.3       114.9        504.7   363.2        385.3
============  ========  ==========  ===========  ======  ===========  ===========

The sizes were found on an operating-point deck of the receive-mode stack (the tail mirror,
the pair, the coils and the drain stoppers, all schematic), written outside the project and
not committed. With XRx it reproduced the headroom bench within 0.1 mV at all ten corners.
Three versions failed on it first:

- XMx sized to sink exactly its current (10 um for 100 uA, XMr as before) sat at the edge of
  saturation, where x follows every small error of the mirrored current. The tail came out
  28.7 mV above its Vdsat at slow_hot and 346.7 mV above it at fast_cold.
- A wider XMx (12 to 30 um) with XMr at M1's density holds x well below the tail's Vdsat. The
  tail fell below its Vdsat at every corner but fast_cold, by 50.3 mV at slow_cold with 12 um.
- XMr at 5 um and 200 uA with XMx at 25 um left XMx near its knee, while the mirrored current
  rose 15% from 1.08 to 1.32 V at ss and -40 C, because the sink copy's drain follows vdd. The
  tail then ranged from 32.2 mV above its Vdsat at slow_cold to 186.3 mV at fast_cold. Taking
  most of the level from the denser XMr and putting XMx deeper into triode narrowed this to
  the 41 to 115 mV above.

The pMOS mirror at 5 uA/um, as it was, sat 23 mV below its own Vdsat at slow_hot with 200 uA,
because vg leaves it only 0.24 V there. At 2.5 uA/um it keeps 27 mV.

Note that the tail's level now rests on XMr. On the same deck a 10% wider XMr lowers the tail
by 13 mV at slow_cold, and a 5% change of the pMOS mirror's ratio moves it by 7 mV. At
slow_cold the stack leaves the tail and M1 only 22 mV between their two budgets, so the
mismatch of XMr (0.33 um2 of gate) against M1 is the largest risk to those rows. Mismatch
was not simulated.

Receive power at typ rises from 3.620 mW to 3.793 mW for the extra 145 uA of the replica
branch (power bench at typ on commit dd4704c and on its parent). The differential and
common-mode mu, 1.0058 and 1.0093 at slow_cold and 1.0124 and 1.0160 at slow_hot, are those of
the parent within 0.0001 (stability bench at both corners on commit dd4704c and on its
parent). The tail mirror's own row gives 2.708 mA at typ with the tail held at
0.247 V (core_tail_mirror, commit dd4704c), and 2.739 mA with the tail at its working level of
0.265 V (the same deck with only the tail's level changed, outside the project).

The whole-circuit calibration at slow_cold still keeps code 8 with every row met: 24.15 dB at
2.400 GHz, 24.33 dB at 2.4835 GHz, a noise figure of 2.89 dB, S11 of -13.27 dB and the gain
peak 13 MHz from f_cal (calibrate at slow_cold on commit dd4704c, outside CI). Its transient
took 393 CPU-seconds while other calibrations shared the machine.

Calibration transient over its budget on the merged core
--------------------------------------------------------

With the drawn blocks merged into multi-finger devices, the typ calibration still took 313
CPU-seconds against the plan's 300 (``signoff sim`` of calibrate at typ on commit 4772528,
with two to four other simulations running), for 110,016 time points over 1.72 us. A 0.25 us
slice of the same deck was then run in six versions side by side, so that all saw the same
load:

========================================  ==========
Version of the slice                      CPU-s
========================================  ==========
as run                                    60.5
without the detector and the comparator   21.4
without the comparator                    34.1
without the detector                      44.5
without the drawn blocks' extracted C     57.4
without the tone                          39.5
========================================  ==========

Every version took the same number of steps (about 16,000, at the 16 ps ceiling), so the cost
is the cost of a step, and the comparator alone took 40% of it. Of its 74 transistors, 28
were parallel units of four bias branches, repeated so that each would draw its own mismatch.
The kit scales a device's threshold spread with its total area, so one multi-finger device
of the same total width has the same spread as the separate units. Written that way, the
slice took 49.4 CPU-seconds against 56.4 for the version as run, in a second pair run side by
side. The comparator bench at typ gives a threshold of 2.92 to 3.01 mV and a resolve time of
0.74 ns with the merged units (commit 5003e00, outside CI).

The search also spends four clocks a code instead of five. The code change and the detector
reset share the first clock, and ``det_rst`` rises at its falling edge, half a clock after
``hold`` falls, because the reset switch discharging C_det while the hold switch is still
closing would pull held down. The transient then ends at 1.40 us with 89,615 time points.
The reset of C_det now gets 10 ns instead of 20, and the rectifier still has a whole clock
before the strobe.

KLU in place of ngspice's own sparse solver gave nothing: 89.2 against 87.2 CPU-seconds on a
0.4 us slice. With both changes the typ calibration took 236 CPU-seconds and kept code 12
with the same gains, noise figure, S11 and peak error as before (calibrate at typ on commit
5003e00, three to four other simulations running). Note that the CPU time of one run moves
by a fifth or more with the load on the machine. The figures of record are those of the CI
run in the README.

Narrowed bank switches gave the gain a second peak
--------------------------------------------------

In the clean-clone CI run of commit ddb248e the detector level at the end of codes 4 to 9
read 315.1, 310.2, 307.0, 297.0, 311.7 and 297.0 mV at slow_hot, and 380.7, 376.9, 374.3,
362.8, 379.7 and 361.7 mV at slow_cold. It fell at every code with bit 0 on and rose again
at the carry, so code 8 stood within 1 to 3.5 mV of code 4, about the search's threshold.
Bits 0 to 2 carried switches of 0.55, 1.83 and 5.1 um, narrower than their shares of bit 3's
21.8 um, to trim the range. Their on-state Q fell to 3.8, 5.6 and 8.3 at slow_hot against
18.9 for bit 3 (bank_tank at slow_hot on the merged extraction of commit 4772528, outside
CI), and each low-Q bit that was on lowered the tank's Q. The ``gain_profile`` bench, run on
that bank, finds the gain at f_cal at 22.861, 22.781 and 23.530 dB at codes 6 to 8 at
slow_hot, one reversal there and one at slow_cold (outside CI, the bank, trim and input of
commit 4772528 with the bench of commit 784e07b).

Each bit's switch is now 2^k fingers of 2.85 um, drawn as two equal halves side by side so
that ap and an get the same diffusion. Every on bit then has a Q of 18.2 to 18.9 at slow_hot.
A first cut with 2.75 um fingers gave bit 3 40.65 ohm at slow_hot against the 40 ohm of
``bank_switch_ron3``, more than the 39.5 ohm of the five 4.36 um fingers it replaced, because
narrower fingers carry more resistance per um. With 2.85 um fingers it gives 39.12 ohm.

The range now comes from the capacitors. Each bit's switch adds a fixed part to its off
capacitance (bias devices, comb and bottom-plate route, about 2 fF a node), which weighs most
on the small bits, so bit 0 keeps 0.164 of its capacitor when off at typ where bit 3 keeps
0.104. With equal units of 19.9 fF and 2.75 um fingers, the steps into odd codes were 17.9 to
26.2 MHz at fast_cold and the carries into codes 4 and 8 were 29.1 and 29.0 MHz. Bits 0, 1
and 2 therefore take units of 21.5, 21.0 and 20.3 fF against 20.1 fF for bit 3, so that each
bit switches 2^k times bit 0's capacitance, and the fixed pair went from 95.8 to 88.3 fF. The
steps then fall smoothly from the top of the range to the bottom at every corner, as the
table shows (bank_tank on the merged extraction of commit cb85fb8, outside CI).

=========== ========== =========== ============= ============= ============
Corner      Code 0     Code 15     Largest step  Off ratio     Least Q
=========== ========== =========== ============= ============= ============
typ         2.6120 GHz 2.2683 GHz  27.94 MHz     0.164         27.8
slow_hot    2.4931 GHz 2.1634 GHz  26.87 MHz     0.157         18.2
slow_cold   2.4935 GHz 2.1639 GHz  26.89 MHz     0.157         21.6
fast_cold   2.7495 GHz 2.3903 GHz  29.10 MHz     0.173         38.5
=========== ========== =========== ============= ============= ============

The off ratio is bit 0's at every corner, and the row stays unmet. The Q row's 30 stays unmet
at every corner but fast_cold.

Merged extraction moved the calibrated peak up
----------------------------------------------

Magic's per-finger netlist gives each finger the whole gate fringe that the kit's model
divides by the finger count, so the merged netlist has about 45 fF less on each tank side and
about 80 fF less at M1's gate. The lighter tank moved every code up, and the lighter gate
raised the input resonance, which tilts the gain up. With the new bank and a trim of 75 fF a
side, the gain at f_cal peaked at code 8 at typ with its gain peak 29 MHz above f_cal, and
one code earlier the gain peak sat 49 MHz above f_cal (receive-mode scan of every code at
typ, outside CI). Lg went from 5.55 to 6 nH, the ceiling of the plan, which moved the peak at
code 8 to 10 MHz above f_cal, and the DC blocks went from 5.4 to 10 pF, which moved it to
4 MHz below. A source coil of 1.0 nH in place of 0.8 nH was tried as well. It cost 1 dB of
gain and left the peak at code 8 on f_cal, so it was not kept. A longer Lg would break the
plan's input budget, and a larger gate-source MIM would change the drawn pair, so the offset
of about 30 MHz below f_cal that the plan asks at typ is not reached. The calibration keeps
the codes below at the four corners (calibrate on commit 784e07b, outside CI).

=========== ====== ============ ========== ========= ========== ============
Corner      Code   Peak offset  Gain 2.40  Gain 2.48  NF, worst  S11, worst
=========== ====== ============ ========== ========= ========== ============
typ         8      -4 MHz       23.70 dB   23.60 dB  3.47 dB    -12.61 dB
slow_hot    4      -18 MHz      22.52 dB   22.24 dB  4.26 dB    -10.29 dB
slow_cold   4      -3 MHz       23.35 dB   23.26 dB  3.05 dB    -10.84 dB
fast_cold   12     +30 MHz      24.43 dB   24.90 dB  2.69 dB    -15.81 dB
=========== ====== ============ ========== ========= ========== ============

The longer Lg and the lower gate resonance raised the noise figure at typ from 3.36 to 3.47 dB,
against the stretch row's 3.5 dB, and S11 at typ went from -13.26 to -12.61 dB (calibrate at
typ outside CI, on the bank, trim and input of commit 4772528 and on commit 784e07b, run side
by side). The two runs took 318 and 316 CPU-seconds, so the new bank and input do not change
the cost of a calibration.

Repeated time points refused by the transient reader
----------------------------------------------------

A calibration at another tone level, run outside the project, raised ``done`` and kept code
8, but the calibrate bench then failed with "the time axis is too short or not rising". At
the clock edges from 130 to 230 ns ngspice had taken steps shorter than the ten digits of
time that ``wrdata`` writes, so 60 rows of ``transient.txt`` repeated their time. The tone
measurement refused that axis, and the windowed means of det and held would have
interpolated across it without an error. ``measure.unique_times`` now keeps the row written
last at each time and still refuses a time axis that runs backwards or holds fewer than two
times. The tone measurement, the calibrate bench's windows of det and held, the model
fit's comparator read, the start-up bench and the datasheet curves read their transients
through it. In the known-answer test a 0.1 V tone whose time repeats at twelve places, over
10 to 65 rows each (written by ``tests/cases/make_tone_cases.py``), reads 0.12% low, where
keeping the first row of each time reads 0.7% low and interpolating across the repeats reads
0.5% low.

Block benches over their share of the CI budget
-----------------------------------------------

Outside the calibration transients, the bench runs of the clean-clone CI run of commit
ddb248e took about 60 CPU-minutes, the plan's whole budget for everything but the
calibrations. Three block benches held most of it. Every figure below was compared
before and after, and the CPU-seconds come from ``signoff sim`` of one bench at one corner
under ``/usr/bin/time``, with at most two simulations on a shared 8-core machine (commit
4772528 before, the commits named after).

The offset bench swept each level twice, 0 to 6 mV in 0.2 mV steps and then 0.6 mV in
20 uV steps, 62 strobes a level. It now sweeps three times, in steps of 1 mV, 0.1 mV and
20 uV, each over the bracket that the pass before found with 1.5 steps to spare on each
side, so about 30 strobes a level. The first strobe comes 150 ns after ``sense_en`` in
place of 300 ns, and the step may grow to 5 ns between strobes. A pass that finds no
rising decision, or finds beat high at its first strobe, leaves the figure out, and the
row fails. The 30 samples at typ took 657 CPU-seconds against 1,393 (commit fff5318). The
offset sigma is 0.630 mV against 0.629 at 0.25 V and 0.646 mV against 0.646 at 0.6 V, and
no sample moved by more than 20 uV, one step of the fine pass.

The threshold bench of the detector and comparator stepped det through 24 codes, although
beat rises at the sixth at typ. A counter on beat now stops the run once beat has been high
for about six codes, and the bench reads every code up to the stop. The run at typ took
179 CPU-seconds against 418, with the same threshold (1.9277 mV) and no reversals (commit
eb516bc). At the crossings that counter stopped every run at once, because beat sat high at the
operating point and the counter's capacitor took its whole current from the start. It now
counts only after the preset clock, and a low beat a few hundred nV below zero no longer
counts as a failed measure (commit 395c666, detector_threshold at ss_cold_high and
typ by ``signoff sim``, outside CI).

The detector slope bench could not be halved. Its rows need 1.96 us of tone, since the
droop row holds held for 1.4 us after a code sequence of 0.56 us, and each 16 ps step took
3.45 Newton iterations on 692 equations, 92% of the time in the device models. Four
attempts were made at typ:

* A step ceiling of 32 ps took 261 CPU-seconds against 298, and det at the top level fell
  by 27 mV while the hold settling error rose from 0.17 to 0.72 mV, so the ceiling stays.
* ``reltol=1e-3`` stopped with a time step too small at 160 ns, with gear as with trap.
* KLU gave every figure unchanged in 265 CPU-seconds and was kept at first. At the
  crossings ff_hot_low and ff_wcs_low it stopped with a time step too small near 200 ns,
  where ngspice's own solver runs through, so the slope bench no longer uses it. The
  threshold bench keeps it.
* Ending the run at the end of the droop window saved 1%.

The bench took 251 CPU-seconds at typ and 256 at slow_cold with KLU (commit eb516bc), against
298 and 264 before, with every figure unchanged at both corners. The four-clock search then
shortened its run from 98 to 96 clocks.

The comparator bench now lets the step grow to 5 ns between strobes, where nothing
switches. A run of its deck at typ outside signoff took 41.7 CPU-seconds against 50.8 in
``signoff sim`` before (commit 6bac768), with the thresholds within 1e-7 mV, the resolve
times within 2 ps and the off current at 0.0995 uA against 0.1009. The same change with a
shorter lead-in moved the recovery threshold at 0.6 V from 4.596 to 4.417 mV, so the
recovery bench keeps its settings.

Detector slope lost at slow_cold with the four-clock search
-----------------------------------------------------------

With four clocks a code, the detector bench's third code, the first at the lower tone after
two codes at the higher one, is read 55 ns after its tone step instead of 70 ns. At
slow_cold det had not come down from the stronger tone by then, and the slope at the lower
level fell from 25.17 to 19.21 mV/dB against 25 (detector_slope at slow_cold, four-clock
timing, commit 068ec7d with the bench of the next commits, outside CI). The rectifier's gate
sits behind 200 fF, and only the pull-down XMpull1 (about 1.5 uA) brings it down after a
stronger tone. At twice the width (about 3 uA) the bench gives the figures below, every one
with the four-clock timing (detector_slope and detector_threshold by ``signoff sim``, outside
CI, on commit 4d8a244).

=========== ======== ============ =========== ======= ========= =======
Corner      Slope    Hold settle  Droop       Top     Bottom    Reset
            mV/dB    mV           mV          V       V         margin
=========== ======== ============ =========== ======= ========= =======
typ         32.10    0.045        0.008       0.517   0.305     60.1
slow_hot    29.80    0.632        0.138       0.452   0.255     19.9
slow_cold   25.15    1.287        0.011       0.477   0.268     58.9
fast_cold   31.51    0.412        0.107       0.514   0.307     58.2
=========== ======== ============ =========== ======= ========= =======

The hold settling still misses its 0.5 mV at both slow corners, though it fell from 3.07 to
1.29 mV at slow_cold. The search threshold from the real detector at typ went from 2.20 to
3.03 mV, inside its 2.2 to 3.8 mV, because det now recovers from the charge it shares with
C_hold in the code-0 hold before the next strobe.

Recovery bench stopped at slow_cold
-----------------------------------

With the four-clock timing the comparator recovery bench stopped at slow_cold with a time
step too small at node vbn, at a strobe 1.72 us into its first pass (clean-clone CI run of
commit 7cd2797, which ended in that error). A step
ceiling of 0.5 ns in place of 1 ns runs through at all four corners, with the recovery
thresholds within 0.1 mV of the runs that did finish (comparator_recovery by hand runs of
the CI decks, then the clean-clone CI run of commit a860ac0).

Bias still settling at the release of rst_n
--------------------------------------------

In the supply-ramp record at slow_cold the bias is still settling when rst_n is released
600 ns after the ramp (make startup on commit 4d8a244). The tail's level follows the input
gates, and their bias charges the DC blocks from zero through the 10 kohm feeds of the drawn
pair. The blocks grew from 5.4 to 10 pF to bring the calibrated peak down on the merged
extraction, and after a faster ramp of vdd and iref the bias is further from its settled
level at the release. Smaller feeds would add noise at the gates and change the drawn pair.
The search released 600 ns after the ramp kept the code of the run without the ramp, so the
README asks for 600 ns between the supplies settling and the release of rst_n, and the
record's row is on the pending list.
