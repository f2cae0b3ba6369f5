SAFRO datasheet
===============

SAFRO is a current-starved five-stage ring VCO on SKY130 that makes the core clock of a small RISC-V accelerator,
100 to 250 MHz at every corner, from a 1.8 V rail that it shares with switching logic. The ring runs on a rail of
its own, VRING (about 1.0 V), made by an nfet_01v8_lvt source follower from a filtered reference, so the logic
rail reaches the ring only through the follower's output conductance. A cross-coupled level shifter takes the
ring's last node back to VDD, and an inverter chain drives the clock load. Every figure on this page comes from
the drawn layout, extracted (capacitance only), unless it says otherwise, and names the run that made it.

"The sign-off run" below is the enable's sign-off run, ``make signoff`` on commit 751f97f (2026-12-26), which runs
``signoff run`` on every configuration in signoff/. Its figures are those of spec/values.csv in each configuration's build folder, and the
tables of this page are generated from them by doc/tables.py. The model check (``make model-check``) is not part
of ``make signoff``, and its figures below come from running it afterwards on the same run's folder.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - the shared logic rail, which feeds the follower, the shifter and the driver
   * - VSS
     - supply
     - 0 V
     - ground; the rail's ground is the only one that taps the common substrate
   * - VREF
     - input
     - 1.55 V through 1 kohm
     - the follower's reference, filtered inside by R_F C_F (about 11 ns)
   * - VC
     - input
     - 0.4 to 1.4 V through 1 kohm
     - frequency control, on the five starving gates
   * - EN
     - input
     - VDD level
     - high runs the clock and low stops it, at any time, through a two-flop synchroniser
   * - OUT
     - output
     - 0 to VDD into 30 fF
     - the clock, low while stopped
   * - RDY
     - output
     - VDD level
     - high while OUT runs. It changes on OUT's falling edges, so it rises less than half a period before OUT's
       first rising edge and falls less than half a period before its last.

The top also labels inner nets on metal, so that probes keep their names in any extraction: vring (the ring's
rail), p1 to p5 (the ring nodes), shifted (the shifter's output), xrail_vg (the follower's gate), and the logic's
nets gate, clk, runb and rstb.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply VDD
     - 1.62 to 1.98 V, with 50 mVpp square ripple at 20 MHz (0.2 ns edges)
   * - temperature
     - 0 to 70 C
   * - process
     - SKY130 tt, ss and ff, with the passives at either end
   * - load on OUT
     - 30 fF

The corners that every row is signed at are tt (1.80 V, 27 C, typical R and C), slow (ss, 1.62 V, 0 C, high R
and C) and fast (ff, 1.98 V, 70 C, low R and C). The crossings below cover the other combinations.

Characteristics
---------------

Each table holds the rows of one configuration. The margin is the least distance to the limit over the corners,
in the row's unit, and negative for a stretch row that misses. "extracted" means the drawn layout's extraction,
for signoff/safro.toml the whole top with every block and the wires between them.

.. include:: datasheet_tables.rst

The stage row (pullup_overdrive) and the noise estimate's stage run on the ring's schematic stage, because the
drawn ring is flat and has no stage of its own. The noise estimate's node charge comes from the drawn top, with
VRING held through a meter at its running level: the meter's current rises with frequency by the charge that the
ring's nodes take each period, 58.1 fC a node at tt with the wiring. The phase-noise estimate, a stretch row, is
-109.4 dBc/Hz at 1 MHz.

The ring's pull-up is pfet_01v8_lvt, where the specification names pfet_01v8. At ss and 0 C a pfet_01v8's
\|Vt\| is close to the 1.0 V rail, and the first cut with a pfet_01v8 pull-up ran at only 173.0 MHz at
Vc = 1.4 V at slow (Design failures, section "pfet_01v8 pull-up too slow at slow"). The cost is the lvt device's
off-state leakage, which came close to the starved current at Vc = 0.4 V, so each stage carries an always-on floor
device. The floor holds the bottom of the range, and without it the ring stalls there at slow.

OUT rises on the shifter's falling output, which the lvt pair pulls down with its gates at VRING, through a chain
of three stages, and the shifter's slow pMOS edge times only OUT's fall. The clock bench prints both edges
and the ring node under the ripple:

.. list-table::
   :header-rows: 1

   * - peak-to-peak period deviation at 200 MHz under the ripple (%)
     - tt
     - slow
     - fast
   * - OUT, rising edge to rising edge (the ripple row)
     - 0.26
     - 0.48
     - 0.14
   * - OUT, falling edge to falling edge
     - 0.85
     - 2.05
     - 0.38
   * - the ring node P5 at half of VRING
     - 0.06
     - 0.15
     - 0.02

OUT's duty climbs by 3.9 to 6.3% from 100 to 250 MHz, because the pMOS edge's extra delay is a fixed time.
Nominal duty is 49.1, 48.9 and 49.9% at 100 MHz and 53.0, 55.1 and 54.0% at 250 MHz at tt, slow and fast (edges
bench), and over the locked 10 mismatch samples at each corner, which trim the same two edges, it spans 46.3 to
56.2%. The driver's hold (a NAND whose pull-up is 2/0.15) made OUT's fall, and so the duty at 250 MHz, later by
about 2.7% at slow. The 30-sample run at the band's edges (``make mismatch`` on commit 83fe61b) spanned 45.5 to 54.2%, with a
sigma of 0.8 to 0.9% at 100 MHz (Crossings and long mismatch runs, section "Mismatch after the straighter
tuning curve").

Tuning curve
------------

The tune bench runs the drawn core at Vc = 0.4 to 1.4 V in 0.1 V steps at each corner (sign-off run). Kvco at
0.9 V is the slope between 0.8 and 1.0 V. The ratio is the largest over the smallest slope between neighbouring
points from 0.5 to 1.3 V, which the stretch row kvco_linearity judges at tt. b is the part of the period that the
starved current does not set. It comes from a fit of the extracted top's period against the starve-stage
current I, a .dc sweep of one ring stage's schematic (benches/starve_stage.sp), T = a/I + b, over the points in the band and the nearest point on either side (0.6 to 1.0 V at tt).

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - f at tt (MHz)
     - f at slow (MHz)
     - f at fast (MHz)
   * - 0.4
     - 18.7
     - 13.1
     - 18.2
   * - 0.5
     - 24.8
     - 14.8
     - 33.0
   * - 0.6
     - 56.9
     - 29.0
     - 84.6
   * - 0.7
     - 120.5
     - 74.2
     - 164.4
   * - 0.8
     - 189.8
     - 136.6
     - 239.8
   * - 0.9
     - 244.4
     - 185.5
     - 297.2
   * - 1.0
     - 282.0
     - 217.4
     - 338.0
   * - 1.1
     - 309.4
     - 239.9
     - 368.4
   * - 1.2
     - 330.3
     - 256.7
     - 392.1
   * - 1.3
     - 346.9
     - 269.7
     - 411.2
   * - 1.4
     - 360.3
     - 280.0
     - 426.8
   * - Kvco at 0.9 V (MHz/V)
     - 461
     - 404
     - 491
   * - largest over smallest Kvco, 0.5 to 1.3 V
     - 4.18
     - 4.80
     - 4.18
   * - b (ns)
     - 2.69
     - 2.88
     - 1.91

The band takes Vc = 0.67 to 0.91 V at tt, 0.74 to 1.16 V at slow and 0.62 to 0.82 V at fast (edges bench). The
curve is steepest between 0.7 and 0.8 V (693 MHz/V at tt) and flattest at its top (166 MHz/V between 1.2 and
1.3 V at tt), where b takes a growing share of the period. Both the pull-down and the starving device are
nfet_01v8_lvt. The long starving device turns on at about 0.5 V, and the pull-down keeps the stack's current
growing up to 1.4 V although its gate only reaches VRING. Below 0.5 V the floor device holds the ring at 13 to
19 MHz, and at slow the slope between 0.5 and 0.6 V (141 MHz/V) comes close to that at the top (130 MHz/V). With
2.7 ns of the period fixed at tt, a ratio of 2 is out of reach for this ring on this rail (Design failures,
section "Tuning curve far from 2:1"). The fit of T = a/I + b is within 6.1, 3.1 and 0.25% of the period over its
points at tt, slow and fast, so b is a rough figure at tt.

.. image:: plot_tuning.png

The dashed lines are the model, described below.

Supply rejection
----------------

The baseline bench runs the same drawn ring, shifter and driver with the ring's rail tied straight to VDD behind
the same 1 ohm, trims it to 200 MHz and measures it as the supply and clock benches do (sign-off run). SAFRO's
pushing is taken at Vc = 0.9 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - supply pushing, SAFRO (%)
     - 0.38
     - 0.55
     - 0.21
   * - supply pushing, ring on VDD (%)
     - 11.08
     - 8.85
     - 10.85
   * - period deviation under the ripple, SAFRO (%)
     - 0.26
     - 0.48
     - 0.14
   * - period deviation under the ripple, ring on VDD (%)
     - 2.27
     - 2.03
     - 1.56

The sign-off run also records the ratios of the worst corners as goals, 20.0 for pushing and 4.7 for ripple. On
VDD the ring slows as the supply rises, from 212.2 MHz at 1.62 V to 190.1 MHz at 1.98 V at tt, as a ring on a
nearly constant starved current does when its swing grows with the supply. A fast 50 mV supply edge still moves
OUT's timing edge by 4.3 ps at tt and 11.0 ps at slow at Vc = 1.0 V when it reaches the shifter mid-switch (model
bench, step_shift_ps), against 2.5 ps and 0.7 ps for a steady supply change of the same size.

.. image:: plot_ripple.png

Model
-----

model/safro_vco.sv follows f(vc, vdd) = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0)) with the shifter and
driver's delay from the ring's fall to OUT's rise, fitted at each corner on the flat drawn top (Real-number
model), now on the drawn core with the gate open. Against the whole core at Vc = 0.9 V it errs by 0.008, 0.034
and 0.006% at tt, slow and fast (model_agreement, limit 3%). Over the points of the 0.1 V grid that lie in the
band it follows the transistors within 0.053, 0.076 and 0.100% (f_band_err_pct), and its pushing is 0.34, 0.49
and 0.20% against the supply bench's 0.38, 0.55 and 0.21% (sign-off run). Its ripple deviation at tt is 0.174%
against the clock bench's 0.259% (the comparison of ``make model-check``, run afterwards on the sign-off run's
folder). The model gains EN and RDY: it runs rtl/safro_ctrl.sv on its own ring's clock, with the rail's start
and the detector's reset modelled, and model/safro_enable_tb.sv checks its starts and stops.

Start-up
--------

From a 20 ns supply ramp with the reference settled, EN tied high through the ramp and only 1 mV on one ring
node, OUT settles to its period 11.7, 30.3 and 5.2 ns after the ramp at tt, slow and fast (sign-off run), the
logic's count of four clock falls included. The follower's gate is kicked by about 30 mV during the ramp and is
back within 0.6 mV 100 ns later.

.. image:: plot_startup.png

Enable
------

EN low turns the rail's header off, so VRING decays and the ring stops, while the driver's NAND holds OUT low and
RDY is low. EN high turns the header on at once; the logic, clocked by the ring through its own inverter on the
shifter's output and reset by the VRING-low detector until the ring runs, waits four clock falls and then opens
GATE and raises RDY together, on a falling edge of OUT, less than half a period before OUT's first rise. On EN's
fall RDY drops on the first clock fall that sees it, GATE closes on the next, so OUT rises once more after RDY, and
the rail turns off one fall later. Every register moves on the clock's fall, which is OUT's fall, so GATE changes
only while OUT is low.

.. list-table::
   :header-rows: 1

   * - figure (enable and off benches, whole top with its logic)
     - tt
     - slow
     - fast
     - limit
   * - first OUT rise after EN, worst of Vc = 0.9 V and near both band edges (ns)
     - 41.2
     - 50.7
     - 43.0
     - 150 or less
   * - shortest OUT high time around EN's edges (% of the settled one)
     - 99.0
     - 98.4
     - 98.4
     - 90 or more
   * - shortest OUT low time around EN's edges (% of the settled one)
     - 97.6
     - 95.3
     - 96.3
     - 90 or more
   * - RDY's rise ahead of OUT's first rise (ns)
     - 1.41
     - 0.95
     - 0.64
     - 0 or more
   * - OUT's rising edges after RDY falls
     - 1
     - 1
     - 1
     - exactly 1
   * - header off after GATE closes (ns)
     - 4.6
     - 4.9
     - 2.7
     - 0 or more
   * - supply current asleep after a stop, VRING near 0.25 V (uA)
     - 0.018
     - 0.018
     - 0.80 (before the header's redraw)
     - 1 at tt, 10
   * - supply current asleep after a power-up with EN low (uA)
     - 0.0067
     - 0.0015
     - 0.91 (before the header's redraw)
     - 1 at tt, 10

EN's fall lands at two phases of OUT near the band's bottom, four near its top and, at fast, four more at Vc =
1.4 V (427 MHz). VREF carries no current in sleep beyond the follower's gate leakage (0.015 nA at tt on the
rail's own bench, sleep_vref). The logic's clock costs power while OUT runs: the whole top draws 0.372 mW at
244.5 MHz at tt.

The off bench takes the sleep current 1.0 to 1.2 us after EN falls, while VRING still decays; at fast the current
rises as VRING decays further. With the header as now drawn, the whole extracted top in the clean-clone CI run of
commit 1abad94 draws 0.020, 0.018 and 0.93 uA after a stop and 0.0074, 0.0015 and 1.11 uA after a power-up with EN
low at tt, slow and fast.
The tables under Characteristics come from the sign-off run, before the header's redraw, and their off rows'
words "once the rail has decayed" are that run's; at fast they do not hold.

.. image:: plot_enable.png

Crossings
---------

``make crossings`` runs the osc, start-up and block benches at slow and cold, fast and hot at 1.62 V, and ss and
ff with the opposite R and C. Crossings and long mismatch runs keeps its figures and the run that made them. It last
ran on the working tree over commit 83fe61b, with the present ring, and every binding row of those benches held
there.

Layout
------

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - DRC, LVS
   * - safro (top)
     - 131.04 x 146.90
     - clean, match
   * - safro_core
     - 131.04 x 146.90
     - clean, match
   * - safro_rail
     - 131.04 x 97.40
     - clean, match
   * - safro_ring
     - 19.49 x 41.06
     - clean, match
   * - safro_shifter
     - 9.00 x 6.58
     - clean, match
   * - safro_driver
     - 12.48 x 10.50
     - clean, match
   * - safro_detect
     - 9.96 x 11.39
     - clean, match
   * - safro_ctrl (the flow's GDS)
     - 60.00 x 46.00
     - clean, match

DRC is the kit's KLayout deck and Magic's full rules, and LVS is netgen on Magic's extraction, in the sign-off
run. The rail's deep n-well diode to the substrate is not extracted by Magic, so the schematic leaves it out and
its 27 fF reach the simulations as extracted capacitance. The logic's block sits in the core's free corner on an
isolated substrate with its own ground strap, so the top keeps the core's outline. Magic writes the top's LEF
abstract with the layout (build/layout/safro/safro.lef). Its VDD, VSS and OUT pins lie under obstructions, so a
router can't reach them, and no pin states its direction or use. The top's check covers its size and pin metal,
not a router's access to them.

.. image:: layout_safro.png

What is open
------------

signoff/pending lists what is not met:

- Two planted rail faults are listed misses against the specification's rows they were aimed at. With the
  follower's p-well tapped to VSS, supply pushing stays inside 2%; with C_D returned to VDD, start-up stays inside
  100 ns. Rows of the rail's own catch both on a short deck: VRING at Vc = 1.4 V falls to 0.856 V at slow under
  rail_headroom's 0.90 V, and a 50 mV supply step lifts VRING by 47.4 mV at slow over rail_step's 5 mV. A release
  fails on the two listed misses.
- P5 carries 9.23 fF of wiring in the top against 8.22 to 8.51 fF on the other ring nodes, 10.1% over their mean
  where the plan asks for 5% (sum of the extracted capacitors on each node, top's extraction in the sign-off run
  of commit 83fe61b). The duty rows, which P5's edge sets, hold at every corner.
- The top's LEF abstract puts VDD, VSS and OUT under obstructions, so a router can't reach them, and states no
  pin's direction or use (section "Layout").

The stretch goals that miss, each also a row of signoff/pending, are printed by the run and stand in the tables
above: Kvco's largest over smallest slope is 4.18 at tt (goal 2), nominal duty at 100 MHz is 48.9% at slow (the
plan's budget is 49 to 51%) and at 250 MHz 55.1% at slow (budget 46 to 54%), the follower moves VRING by 3.5 mV
over the supply range (goal 3 mV), and on its own bench the shifter's duty at 100 MHz is 45.9% at slow (goal 46
to 54%). The ring straight on VDD misses the specification's 2% in pushing at every corner (8.9 to 11.1%) and in
ripple at tt and slow (2.27 and 2.03%), which is the point of the rail.
