* Estimated wire loads between the blocks, until the top cell is drawn

* Estimates take met1 and met2 at about 0.2 fF/um (area and fringe to substrate).
* Ideal capacitors would fail the top's LVS, so they live here and not in spice/safro.spice.

.subckt safro_wires VRING P1 P2 P3 P4 P5 SHIFTED OUT VSS
* VRING route to the ring and shifter, 100 um of 2 um met2
Cvring VRING VSS 30f

* ring nodes inside the ring block, folded so that no wire is longer than two stage pitches (about 12 um)
C1 P1 VSS 2.5f
C2 P2 VSS 2.5f
C3 P3 VSS 2.5f
C4 P4 VSS 2.5f
C5 P5 VSS 2.5f

* P5 to the shifter placed against the last stage, 5 um
Cshifter_input P5 VSS 1f

* shifter to driver, 10 um
Cshifted SHIFTED VSS 2f

* driver to the output pin, 20 um
Cout OUT VSS 4f
.ends safro_wires
