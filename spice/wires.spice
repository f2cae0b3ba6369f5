* Estimated wire loads of the blocks not yet drawn

* Estimates take met1 and met2 at about 0.2 fF/um (area and fringe to substrate)
* and a ring stage pitch of about 5 um.

.subckt safro_wires_rail VRING VSS
* VRING route to the ring and shifter, 100 um of 2 um met2
Cvring VRING VSS 30f
.ends safro_wires_rail

.subckt safro_wires_ring P1 P2 P3 P4 P5 VSS
* folded ring, no wire longer than two stage pitches (about 12 um)
C1 P1 VSS 2.5f
C2 P2 VSS 2.5f
C3 P3 VSS 2.5f
C4 P4 VSS 2.5f
* P5 also reaches the shifter placed against the last stage, 5 um more
C5 P5 VSS 3.5f
.ends safro_wires_ring

.subckt safro_wires_shifter OUT VSS
* shifter to driver, 10 um
Cout OUT VSS 2f
.ends safro_wires_shifter

.subckt safro_wires_driver OUT VSS
* driver to the output pin, 20 um
Cout OUT VSS 4f
.ends safro_wires_driver
