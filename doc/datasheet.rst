SAFRO datasheet
===============

SAFRO is a current-starved five-stage ring VCO on SKY130 that makes the core clock of a small RISC-V accelerator,
100 to 250 MHz at every corner, from a 1.8 V rail that it shares with switching logic. The ring runs on a rail of
its own, VRING (about 1.0 V), made by an nfet_01v8_lvt source follower from a filtered reference, so the logic
rail reaches the ring only through the follower's output conductance. A cross-coupled level shifter takes the
ring's last node back to VDD, and an inverter chain drives the clock load. Every figure on this page comes from
the drawn layout, extracted (capacitance only), unless it says otherwise, and names the run that made it.

"The sign-off run" below is ``signoff run`` on every configuration in signoff/, as ``make test`` runs it, on
commit 6604feb (2026-12-26). Its figures are those of spec/values.csv in each configuration's build folder, and the
tables of this page are generated from them by doc/tables.py.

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
   * - OUT
     - output
     - 0 to VDD into 30 fF
     - the clock

The top also labels inner nets on metal, so that probes keep their names in any extraction: vring (the ring's
rail), p1 to p5 (the ring nodes), shifted (the shifter's output) and xrail_vg (the follower's gate).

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
ring's nodes take each period, 61.8 fC a node at tt with the wiring, against 48.3 fC from the schematic rail and
ring before. The phase-noise estimate, a stretch row, is -105.1 dBc/Hz at 1 MHz.

The ring's pull-up is pfet_01v8_lvt, where the specification names pfet_01v8. At ss and 0 C a pfet_01v8's
\|Vt\| is close to the 1.0 V rail, and the first cut with a pfet_01v8 pull-up ran at only 173.0 MHz at
Vc = 1.4 V at slow (design review, finding 1). The cost is the lvt device's off-state leakage, which came close to
the starved current at Vc = 0.4 V, so each stage carries an always-on floor device, and that floor flattens the
tuning curve below about 0.7 V (the Kvco ratio of 21.7 at tt).

OUT rises on the shifter's falling output, which the lvt pair pulls down with its gates at VRING, through a chain
of three inverters, and the shifter's slow pMOS edge times only OUT's fall. The clock bench prints both edges
and the ring node under the ripple:

.. list-table::
   :header-rows: 1

   * - peak-to-peak period deviation at 200 MHz under the ripple (%)
     - tt
     - slow
     - fast
   * - OUT, rising edge to rising edge (the ripple row)
     - 0.24
     - 0.45
     - 0.11
   * - OUT, falling edge to falling edge
     - 0.68
     - 1.63
     - 0.32
   * - the ring node P5 at half of VRING
     - 0.08
     - 0.16
     - 0.05

OUT's duty climbs by 3 to 5% from 100 to 250 MHz, because the pMOS edge's extra delay is a fixed time. Nominal
duty is 48.0, 47.5 and 48.3% at 100 MHz and 50.8, 52.2 and 52.1% at 250 MHz at tt, slow and fast (edges bench),
and over 30 mismatch samples at each corner it spans 43.3 to 54.1% (doc/crossings.rst).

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
     - 0.34
     - 0.43
     - 0.25
   * - supply pushing, ring on VDD (%)
     - 1.32
     - 3.65
     - 1.28
   * - period deviation under the ripple, SAFRO (%)
     - 0.24
     - 0.45
     - 0.11
   * - period deviation under the ripple, ring on VDD (%)
     - 1.09
     - 2.55
     - 0.91

The sign-off run also records the ratios of the worst corners as goals, 8.5 for pushing and 5.7 for ripple. The
baseline shares the shifter and driver, so its ripple figure fell with theirs. A fast 50 mV supply edge still
moves OUT's timing edge by 4.7 ps at tt and 8.3 ps at slow at Vc = 1.0 V when it reaches the shifter mid-switch
(model bench, step_shift_ps, commit c5ef5f4), against 2.6 ps and 0.9 ps for a steady supply change of the same
size.

.. image:: plot_ripple.png

Model
-----

model/safro_vco.sv follows f(vc, vdd) = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0)) with the shifter and
driver's delay from the ring's fall to OUT's rise, fitted at each corner on the flat drawn top (doc/model.rst).
Against the whole top at Vc = 0.9 V it errs by 2.04, 1.69 and 1.44% at tt, slow and fast (model_agreement, limit
3%), and its pushing is 0.41, 0.52 and 0.30% against the supply bench's 0.34, 0.43 and 0.25% (sign-off run). Its
ripple deviation at tt is 0.187% against the clock bench's 0.237% (``make model-check`` with the model bench of
commit c5ef5f4).

.. image:: plot_tuning.png

Start-up
--------

From a 20 ns supply ramp with the reference settled and only 1 mV on one ring node, OUT settles to its period
4.6, 12.7 and 1.8 ns after the ramp at tt, slow and fast (sign-off run). The follower's gate is kicked by about
25 mV during the ramp and is back within 0.6 mV 100 ns later.

.. image:: plot_startup.png

Crossings
---------

``make crossings`` runs the osc, start-up and block benches at slow and cold, fast and hot at 1.62 V, and ss and
ff with the opposite R and C. doc/crossings.rst keeps its figures and the run that made them. Every binding row of
those benches holds there.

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
   * - safro_rail
     - 131.04 x 97.40
     - clean, match
   * - safro_ring
     - 19.49 x 42.06
     - clean, match
   * - safro_shifter
     - 9.00 x 6.58
     - clean, match
   * - safro_driver
     - 8.26 x 10.50
     - clean, match

DRC is the kit's KLayout deck and Magic's full rules, and LVS is netgen on Magic's extraction, in the sign-off
run. The rail's deep n-well diode to the substrate is not extracted by Magic, so the schematic leaves it out and
its 27 fF reach the simulations as extracted capacitance.

.. image:: layout_safro.png

What is open
------------

signoff/pending lists what is not met:

- Two planted rail faults are listed misses against the specification's rows they were aimed at. With the
  follower's p-well tapped to VSS, supply pushing stays inside 2%; with C_D returned to VDD, start-up stays inside
  100 ns. Rows of the rail's own catch both on a short deck: VRING at Vc = 1.4 V falls to 0.860 V at slow under
  rail_headroom's 0.90 V, and a 50 mV supply step lifts VRING by 47.9 mV over rail_step's 5 mV. A release fails on
  the two listed misses.
- P5 carries 9.41 fF of wiring in the top against 8.41 to 8.70 fF on the other ring nodes, 9.8% over their mean
  where the plan asks for 5%. The duty rows, which P5's edge sets, hold at every corner.

The stretch goals that miss, each also a row of signoff/pending, are printed by the run and stand in the tables
above: Kvco's largest over smallest slope is 21.7 at tt (goal 2), nominal duty at 100 MHz is 47.5 to 48.3%
(the plan's budget is 49 to 51%), the follower moves VRING by 3.5 mV over the supply range (goal 3 mV), and on
its own bench the shifter's duty at 100 MHz is 45.2% at slow (goal 46 to 54%). The ring straight on VDD misses
the specification's 2% in both baseline rows at slow, which is the point of the rail.
