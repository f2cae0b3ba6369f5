* Estimated wire loads between the blocks, until the top cell is drawn

* Estimates take met1 and met2 at about 0.2 fF/um and met3 at about 0.15 fF/um (area and fringe to substrate).
* Ideal capacitors would fail the top's LVS, so they live here and not in spice/safro.spice.

.subckt safro_wires VRING P5 SHIFTED OUT VSS
* VRING route to the ring and shifter, 100 um of 2 um met2
Cvring VRING VSS 30f

* P5 from its met3 port, 7 um inside the ring's right edge, to the shifter placed against that edge
Cshifter_input P5 VSS 1f

* shifter to driver, 10 um
Cshifted SHIFTED VSS 2f

* driver to the output pin, 20 um
Cout OUT VSS 4f
.ends safro_wires
