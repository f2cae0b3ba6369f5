SAFRO datasheet
===============

SAFRO is a current-starved five-stage ring VCO on SKY130 that makes the core clock of a small RISC-V accelerator,
100 to 250 MHz at every corner, from a 1.8 V rail that it shares with switching logic. The ring runs on a rail of
its own, VRING (about 1.0 V), made by an nfet_01v8_lvt source follower from a filtered reference, so the logic
rail reaches the ring only through the follower's output conductance. A cross-coupled level shifter takes the
ring's last node back to VDD, and an inverter chain drives the clock load. Every figure on this page comes from
the drawn layout, extracted (capacitance only), unless it says otherwise, and names the run that made it.

"The sign-off run" below is ``make test`` on commit 61d20b9 (2026-12-25), which runs ``signoff run`` on every
configuration in signoff/. Its figures are those of spec/values.csv in each configuration's build folder, and the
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
drawn ring is flat and has no stage of its own, and the noise estimate's node charge comes from the schematic
rail and ring (48.3 fC at tt), without the ring's wiring of about 8.5 fF a node. The phase-noise figure is
therefore somewhat optimistic, and it is a stretch row.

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
     - 0.33
     - 0.41
     - 0.24
   * - supply pushing, ring on VDD (%)
     - 1.35
     - 3.62
     - 1.32
   * - period deviation under the ripple, SAFRO (%)
     - 0.65
     - 1.53
     - 0.32
   * - period deviation under the ripple, ring on VDD (%)
     - 1.43
     - 3.14
     - 1.10

The sign-off run also records the ratios of the worst corners as goals, 8.8 for pushing and 2.1 for ripple. The
ripple gains less than the pushing, because the shifter and driver sit on VDD in both circuits. Their delay falls
by 38 to 40% of itself per volt of supply (model bench, k_out), so a 50 mV ripple edge moves one OUT edge by
10.8 ps at tt and 15.1 ps at slow in the model's fit.

.. image:: plot_ripple.png

Model
-----

model/safro_vco.sv follows f(vc, vdd) = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0)) with the shifter and
driver's delay on each edge, fitted at each corner on the flat drawn top (doc/model.rst). Against the whole top
at Vc = 0.9 V it errs by 2.00, 1.66 and 1.42% at tt, slow and fast (model_agreement, limit 3%), and its pushing is
0.40, 0.51 and 0.30% against the supply bench's 0.33, 0.41 and 0.24% (sign-off run).

.. image:: plot_tuning.png

Start-up
--------

From a 20 ns supply ramp with the reference settled and only 1 mV on one ring node, OUT settles to its period
2.1, 7.6 and 3.5 ns after the ramp at tt, slow and fast (sign-off run). The follower's gate is kicked by about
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
     - 8.40 x 6.53
     - clean, match
   * - safro_driver
     - 6.21 x 8.40
     - clean, match

DRC is the kit's KLayout deck and Magic's full rules, and LVS is netgen on Magic's extraction, in the sign-off
run. The rail's deep n-well diode to the substrate is not extracted by Magic, so the schematic leaves it out and
its 27 fF reach the simulations as extracted capacitance.

.. image:: layout_safro.png

What is open
------------

signoff/pending lists what is not met:

- Two planted rail faults are misses. With the follower's p-well tapped to VSS, VRING drops by about 0.11 V but
  supply pushing rises only to 0.96% at slow. With C_D returned to VDD, start-up stretches to 76.7 ns at slow.
  Both stay inside their limits, so the rows they aim at do not catch them.
- P5 carries 9.42 fF of wiring in the top against 8.41 to 8.70 fF on the other ring nodes, 10% over their mean
  where the plan asks for 5%. The duty rows, which P5's edge sets, hold at every corner.

The stretch goals that miss, each also a row of signoff/pending, are printed by the run and stand in the tables
above: Kvco's largest
over smallest slope is 22.0 at tt (goal 2), the follower moves VRING by 3.5 mV over the supply range (goal 3 mV),
and on its own bench the shifter's delay step is 25.9 ps at slow (goal 12 ps) and its duty at 100 MHz is 59.8% at
slow (goal 46 to 54%). The ring straight on VDD misses the specification's 2% in both baseline rows at slow, which
is the point of the rail.
