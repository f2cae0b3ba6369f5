Crossings and long mismatch runs
================================

The signed corners (tt, slow and fast) put every range at one of its ends together. Before the corners count as
closed, each block's shortest bench also runs where the ranges cross: slow and cold, fast and hot at the low
supply, and the kit's passives at the opposite end from its transistors. These runs and the long mismatch run are
make targets outside CI, and this page keeps their figures, misses included.

Crossings
---------

``make crossings`` builds the layouts and runs ``signoff sim sweeps/crossings.toml`` with the rail, stage,
shifter, driver, osc and startup benches. That configuration includes signoff/safro.toml, so the ring, shifter and
driver are extracted and the rail is its schematic, and adds three corners. All temperatures are 0 C on ss and
70 C on ff, with VREF at 1.55 V.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - R and C
   * - slow (slow and cold)
     - ss
     - 1.62
     - high
   * - fast_hot_low
     - ff
     - 1.62
     - low
   * - slow_rc_low
     - ss
     - 1.62
     - low
   * - fast_rc_high
     - ff
     - 1.98
     - high

The figures below are from one ``make crossings`` run on commit 2c23d1b (ring 7.5/5/1.6, P5 to shifter estimated
at 2 fF; a later commit lowered that estimate to 1 fF and was not run here).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - osc: frequency at Vc = 0.9 V (MHz)
     - 130.0
     - 276.9
     - 129.5
     - 278.0
   * - osc: OUT swing (% of VDD)
     - 104.8
     - 103.1
     - 104.8
     - 102.3
   * - osc: OUT duty at Vc = 0.9 V (%)
     - 51.0
     - 45.0
     - 51.0
     - 46.2
   * - osc: supply power (mW)
     - 0.106
     - 0.256
     - 0.110
     - 0.342
   * - startup: start after the ramp (ns)
     - 8.1
     - 2.4
     - 6.8
     - 1.1
   * - rail: VRING (V)
     - 0.984
     - 1.061
     - 0.981
     - 1.067
   * - rail: VRING over 1.62 to 1.98 V (mV)
     - 3.52
     - 3.48
     - 3.50
     - 3.50
   * - rail: follower's VDS margin (mV)
     - 548
     - 452
     - 548
     - 810
   * - rail: settling after the ramp (ns)
     - 53.3
     - 41.9
     - 38.2
     - 57.8
   * - stage: pull-up at \|Vgs\| = VRING (uA)
     - 122.8
     - 246.5
     - 122.2
     - 249.0
   * - stage: pull-up at \|Vgs\| = 0.27 VRING (uA)
     - 0.018
     - 9.76
     - 0.018
     - 9.87
   * - shifter: OUT duty at 100 / 250 MHz (%)
     - 59.8 / 52.3
     - 48.0 / 45.7
     - 59.8 / 52.3
     - 48.4 / 46.6
   * - shifter: delay step under a 50 mV supply step (ps)
     - 32.4
     - 13.6
     - 32.4
     - 6.0
   * - shifter: its own output swing (% of VDD)
     - 100.8
     - 100.5
     - 100.8
     - 100.3
   * - driver: OUT swing (% of VDD)
     - 106.1
     - 103.5
     - 106.1
     - 102.5

Every binding row of these benches holds at every crossing: the driver and the whole oscillator swing rail to
rail, the oscillator starts within 8.1 ns of the ramp's end, and the windows agree. The frequency at Vc = 0.9 V
lies outside 100 to 250 MHz at the ff crossings (277 and 278 MHz), which is expected, since the specification
holds that figure at tt only; ``signoff sim`` with ``--corner`` judges the row at every corner it names and prints
it as missed there. The shifter and stage benches hold VRING with a bench source and have no resistor or MIM, so
their ss figures do not move with R and C. The stretch rows of our own miss where they missed at the signed
corners: the follower's line figure (3.5 mV against a 3 mV goal), the shifter's delay step at slow (32.4 ps
against 12 ps) and its duty at 100 MHz at slow (59.8% against 46 to 54%), and its duty at 250 MHz at fast and
1.62 V (45.7% against 46%). None of these is a limit of the specification. The ripple row, which the delay step
feeds, runs in CI at slow with the drawn shifter and driver (the README's table).

Crossings on the drawn top
--------------------------

Once the rail and the top were drawn, ``make crossings`` ran again on commit 625e123, whose circuits, layouts and
benches equal those of the sign-off run of commit 61d20b9. The osc and start-up benches now run on the top's flat
extraction, and the rail, stage, shifter and driver benches on their blocks' schematics (signoff/safro.toml lists
the top alone, and the drawn blocks' own figures come from their own configurations).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - osc: frequency at Vc = 0.9 V (MHz)
     - 130.1
     - 277.1
     - 129.6
     - 278.3
   * - osc: OUT swing (% of VDD)
     - 105.2
     - 103.3
     - 105.2
     - 102.4
   * - osc: OUT duty at Vc = 0.9 V (%)
     - 51.3
     - 45.4
     - 51.4
     - 46.3
   * - osc: supply power (mW)
     - 0.104
     - 0.252
     - 0.109
     - 0.337
   * - startup: start after the ramp (ns)
     - 7.6
     - 1.7
     - 6.4
     - 0.4
   * - rail: VRING at 150 uA (V)
     - 0.912
     - 0.980
     - 0.911
     - 0.985
   * - rail: VRING over 1.62 to 1.98 V (mV)
     - 3.52
     - 3.48
     - 3.50
     - 3.50
   * - shifter: OUT duty at 100 / 250 MHz (%)
     - 59.2 / 53.0
     - 48.0 / 46.0
     - 59.2 / 53.0
     - 48.2 / 46.4
   * - shifter: delay step under a 50 mV supply step (ps)
     - 19.2
     - 8.2
     - 19.2
     - 3.5

Every binding row holds at every crossing. As before, the frequency at Vc = 0.9 V lies outside 100 to 250 MHz
at the ff crossings, which the specification allows because it holds that figure at tt only, and ``signoff
sim`` prints the row as missed there, so the make target ends with an error. The rail bench now loads the rail
with 150 uA, the ring's largest mean current at fast and Vc = 1.4 V, so its VRING figures are lower than in the
table above, which loaded it with 40 uA.

Crossings after the flip of OUT's timing edge
---------------------------------------------

``make crossings`` ran again on the working tree over commit 6604feb, with that commit's circuits, layouts and
benches, after OUT's rising edge moved to the shifter's nMOS-driven fall (doc/failures.rst). As before, the osc
and start-up benches run on the top's flat extraction and the rail, stage, shifter and driver benches on their
blocks' schematics. The shifter bench
now takes each corner's own P5 shape from ``make shape`` (benches/shifter_p5.spice) and reports the edge that
times the period.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - osc: frequency at Vc = 0.9 V (MHz)
     - 130.3
     - 277.3
     - 129.8
     - 278.5
   * - osc: OUT swing (% of VDD)
     - 108.7
     - 105.9
     - 108.7
     - 104.4
   * - osc: OUT duty at Vc = 0.9 V (%)
     - 48.5
     - 54.6
     - 48.4
     - 52.6
   * - osc: supply power (mW)
     - 0.111
     - 0.267
     - 0.115
     - 0.357
   * - startup: start after the ramp (ns)
     - 12.7
     - 3.5
     - 11.3
     - 2.3
   * - rail: VRING at 150 uA (V)
     - 0.912
     - 0.980
     - 0.911
     - 0.985
   * - rail: VRING over 1.62 to 1.98 V (mV)
     - 3.52
     - 3.48
     - 3.50
     - 3.50
   * - shifter: OUT duty at 100 / 250 MHz (%)
     - 45.7 / 50.2
     - 47.7 / 53.6
     - 45.7 / 50.2
     - 47.2 / 52.4
   * - shifter: step of the timing edge under a 50 mV supply step (ps)
     - 1.24
     - 2.59
     - 1.05
     - 0.51

Every binding row holds at every crossing, and the frequency at Vc = 0.9 V again lies outside 100 to 250 MHz at
the two ff crossings only, which the specification allows, so the make target ends with an error as before.
The timing edge's step on the shifter bench is 2.6 ps at most, inside the plan's 7 ps budget, while the slow pMOS
edge, now OUT's fall, moves by 24.3 ps at slow.

Mismatch at the band's edges
----------------------------

``make mismatch`` runs ``signoff sim sweeps/mismatch.toml edges`` with 30 mismatch samples at each of tt, slow
and fast, on the extracted ring, shifter and driver. In every sample the edges command trims Vc until the
oscillator runs within 1% of 100 MHz and then of 250 MHz, and prints OUT's duty there. This is where duty has the
least margin, because the shifter's skewed complement trips on the ring's slowest edge and an offset in its trip
point moves OUT's edge most. The run started on commit 2c23d1b. The P5 wire estimate went from 2 to 1 fF (commit
106a27d) while the first eight tt samples ran, so their trims used 2 fF in some or all runs and every other
sample used 1 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - duty at 100 MHz, least to greatest (%)
     - mean and sigma (%)
     - duty at 250 MHz, least to greatest (%)
     - mean and sigma (%)
   * - tt
     - 44.95 to 56.38
     - 51.34, 2.72
     - 45.79 to 49.92
     - 47.86, 0.98
   * - slow
     - 44.87 to 57.32
     - 52.00, 2.76
     - 43.67 to 47.31
     - 45.52, 1.03
   * - fast
     - 44.19 to 54.78
     - 49.63, 2.66
     - 43.77 to 49.45
     - 46.67, 1.35

Every one of the 180 figures lies within the specification's 42 to 58%, so no sample called for a mend. The
margin is thin at slow, where one sample reaches 57.3% at 100 MHz and another 43.7% at 250 MHz. The spread at
100 MHz is about 2.7 times the one at 250 MHz, as expected where the ring's falling edge is slowest, and the
trimmed Vc moves by only about 10 mV between samples.

Mismatch after the flip of OUT's timing edge
--------------------------------------------

OUT now rises on the shifter's nMOS-driven fall, the complement's pull-down is nfet_01v8_lvt in the shifter and
in the ring's four copies, and the driver is three stages (doc/failures.rst). ``make mismatch`` ran again on
commit 6604feb, this time on the whole drawn top, extracted, with 30 samples at each of tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - corner
     - duty at 100 MHz, least to greatest (%)
     - mean and sigma (%)
     - duty at 250 MHz, least to greatest (%)
     - mean and sigma (%)
   * - tt
     - 43.36 to 52.67
     - 47.63, 2.31
     - 48.97 to 52.61
     - 50.79, 0.94
   * - slow
     - 43.30 to 52.39
     - 47.25, 2.42
     - 50.19 to 54.07
     - 52.32, 1.07
   * - fast
     - 43.42 to 52.81
     - 48.04, 2.31
     - 49.68 to 54.06
     - 51.98, 1.19

All 180 figures lie within the specification's 42 to 58%. The least margin is now at the bottom of the band, on
the low side, 1.30% at slow, because the nominal duty there sits at 47.5 to 48.3% rather than at the plan's 50%
(the stretch row duty_budget_100, open in signoff/pending). At 250 MHz the highest sample is 54.07%, 3.9% from
the limit. The spread at 100 MHz is a little narrower than before the flip (sigma 2.3 to 2.4% against 2.7%).

Mismatch after the straighter tuning curve
------------------------------------------

The ring's pull-down became nfet_01v8_lvt 4/0.15 and its starving device nfet_01v8_lvt 1.6/0.5 (Design failures,
section "Tuning curve far from 2:1"). ``make mismatch`` ran again on commit 83fe61b, on the whole drawn top,
extracted, with 30 samples at each of tt, slow and fast. Each sample's trims now start from the corner's nominal
Vc at the edge, which changes where the search begins and not what it meets.

.. list-table::
   :header-rows: 1

   * - corner
     - duty at 100 MHz, least to greatest (%)
     - mean and sigma (%)
     - duty at 250 MHz, least to greatest (%)
     - mean and sigma (%)
   * - tt
     - 46.12 to 49.65
     - 48.34, 0.81
     - 50.04 to 52.08
     - 51.30, 0.55
   * - slow
     - 45.45 to 49.18
     - 47.72, 0.80
     - 49.99 to 54.15
     - 52.52, 1.05
   * - fast
     - 46.66 to 50.74
     - 49.40, 0.86
     - 51.79 to 53.42
     - 52.65, 0.45

All 180 figures lie within the specification's 42 to 58%, and the least margin is 3.45%, at 100 MHz at slow,
against 1.30% before. The spread at 100 MHz fell from a sigma of 2.3 to 2.4% to about 0.8%. At the bottom of
the band the long lvt starving device now runs well above threshold, and its larger area (0.8 um² against
0.24 um²) also cuts its threshold mismatch, so the stages' falling edges match more closely.

Crossings after the straighter tuning curve
-------------------------------------------

``make crossings`` ran again on the working tree over commit 83fe61b, with the new ring and the shifter bench's
P5 refitted by ``make shape``. Its first run stopped in the shifter bench at slow and slow_rc_low, where
ngspice's step collapsed at the P5 source's first repeat. The shifter bench now holds its step to 1/500 of a
period (Design failures, section "Shifter bench's step collapsed at slow"), and the figures below are from the
run after that change.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - osc: frequency at Vc = 0.9 V (MHz)
     - 185.6
     - 296.6
     - 184.7
     - 297.6
   * - osc: OUT swing (% of VDD)
     - 108.7
     - 105.9
     - 108.8
     - 104.4
   * - osc: OUT duty at Vc = 0.9 V (%)
     - 50.4
     - 55.6
     - 50.3
     - 53.4
   * - osc: supply power (mW)
     - 0.147
     - 0.279
     - 0.151
     - 0.374
   * - startup: start after the ramp (ns)
     - 6.7
     - 1.8
     - 5.6
     - 0.7
   * - rail: VRING at 150 uA (V)
     - 0.912
     - 0.980
     - 0.911
     - 0.985
   * - rail: VRING over 1.62 to 1.98 V (mV)
     - 3.52
     - 3.48
     - 3.50
     - 3.50
   * - shifter: OUT duty at 100 / 250 MHz (%)
     - 45.8 / 49.5
     - 48.4 / 54.0
     - 45.7 / 49.4
     - 47.9 / 52.9
   * - shifter: step of the timing edge under a 50 mV supply step (ps)
     - 1.26
     - 2.43
     - 1.02
     - 0.42

Every binding row holds at every crossing. The frequency at Vc = 0.9 V lies outside 100 to 250 MHz at the two
ff crossings only, which the specification allows, so the make target ends with an error as before. The timing
edge's step on the shifter bench is 2.4 ps at most, inside the plan's 7 ps budget.

Crossings after the enable
--------------------------

``make crossings`` ran again on the working tree over commit b0aba4e, with the header drawn as two fingers (as
committed in 2881320). The osc and startup benches now run the whole top with its logic as transistors, and
start-up includes the logic's count of four clock falls. The shifter bench's P5 was not refitted.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - osc: frequency at Vc = 0.9 V (MHz)
     - 185.7
     - 296.6
     - 184.8
     - 297.7
   * - osc: OUT swing (% of VDD)
     - 107.7
     - 104.8
     - 107.2
     - 103.5
   * - osc: OUT duty at Vc = 0.9 V (%)
     - 52.5
     - 57.8
     - 52.4
     - 55.0
   * - osc: supply power with the logic (mW)
     - 0.229
     - 0.414
     - 0.232
     - 0.585
   * - startup: start after the ramp, EN tied high (ns)
     - 30.3
     - 7.5
     - 28.4
     - 6.1
   * - rail: VRING at 150 uA (V)
     - 0.912
     - 0.980
     - 0.910
     - 0.985
   * - rail: header drop at 150 uA (mV)
     - 16.4
     - 13.5
     - 16.7
     - 11.0
   * - rail: supply current asleep (nA)
     - 0.010
     - 374
     - 0.010
     - 750
   * - shifter: OUT duty at 100 / 250 MHz (%)
     - 46.5 / 51.2
     - 48.9 / 55.3
     - 46.4 / 51.2
     - 48.3 / 53.8
   * - shifter: step of the timing edge under a 50 mV supply step (ps)
     - 1.33
     - 2.57
     - 1.16
     - 0.41
   * - driver: CLK swing at 444 MHz (% of VDD)
     - 99.0
     - 101.1
     - 99.0
     - 100.9
   * - driver: supply current with GATE low (nA)
     - 0.010
     - 123
     - 0.010
     - 276

Every binding row holds at every crossing. The frequency at Vc = 0.9 V lies outside 100 to 250 MHz at the two
ff crossings, which the specification allows, and the whole top's power at Vc = 0.9 V exceeds 0.4 mW there
(power_whole, a row of the typical corner only), so the make target ends with an error as before. OUT's duty at
Vc = 0.9 V reaches 57.8% at fast_hot_low, where Vc = 0.9 V runs at 296.6 MHz, above the band that the duty rows
judge. The timing edge's step on the shifter bench is 2.6 ps at most, inside the plan's 7 ps budget.

Mismatch after the enable
-------------------------

The driver's second stage became a NAND of MID1 and GATE with a 2/0.15 pull-up, the rail gained its header and
the top its logic (Design failures, section "OUT's period under the ripple after the hold"). ``make mismatch``
ran again on the working tree of commit 4e46026, on the whole drawn top, extracted, with 30 samples at each of
tt, slow and fast, the edge runs at a 200th of the period. Sigma is the samples' standard deviation.

.. list-table::
   :header-rows: 1

   * - corner
     - duty at 100 MHz, least to greatest (%)
     - mean and sigma (%)
     - duty at 250 MHz, least to greatest (%)
     - mean and sigma (%)
   * - tt
     - 46.44 to 51.37
     - 48.92, 1.17
     - 51.84 to 54.39
     - 52.96, 0.52
   * - slow
     - 46.19 to 51.27
     - 48.74, 1.09
     - 53.59 to 57.09
     - 55.07, 0.97
   * - fast
     - 47.16 to 52.34
     - 49.73, 1.26
     - 52.83 to 55.24
     - 53.92, 0.51

All 180 figures lie within the specification's 42 to 58%, but the least margin is now 0.91%, at 250 MHz at slow
(sample 22, 57.09%), against 3.45% before. The nominal duty at 250 MHz at slow rose from 52.4 to 55.13% with
the NAND's pull-up (the stretch goal duty_budget_250 in signoff/pending), which moves the whole spread up. The
sigma at 100 MHz also grew, from about 0.8% to 1.1 to 1.3%, while at 250 MHz it stayed near 0.5% at tt and fast
and fell from 1.05 to 0.97% at slow. The NAND adds devices to OUT's edges, but no run has split the growth
between the driver, the header and the logic's load, so its cause is not known. At slow the mean plus three
sigma at 250 MHz is 57.98%, on the limit. A NAND that brings the nominal duty at 250 MHz back under 54% without
losing the ripple row at slow is the open work on duty_budget_250.
