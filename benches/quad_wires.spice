* Estimated wire loads of the quadrature top, until it is drawn

* Estimates take met1 to met3 at about 0.2 fF/um (area and fringe to substrate). Ideal capacitors would fail the
* top's LVS, so they live here and not in spice/safro_quad.spice.

.subckt safro_quad_wires VRING A1 A2 A3 A4 A5 B1 B2 B3 B4 B5 C1 C2 C3 C4 C5 D1 D2 D3 D4 D5
+ SHIFTED0 SHIFTED1 SHIFTED2 SHIFTED3 OUT0 OUT1 OUT2 OUT3 LO0 LO1 LO2 LO3 VSS
* VRING to four rings and four shifters, 400 um of 2 um met2
Cvring VRING VSS 120f

* ring nodes
* The drawn single ring's nodes came out at 8.2 to 9.2 fF. Each node here adds about 30 um to its two coupling
* capacitors, and every node gets the same load so that no ring or stage leads.
CA1 A1 VSS 15f
CA2 A2 VSS 15f
CA3 A3 VSS 15f
CA4 A4 VSS 15f
CA5 A5 VSS 15f
CB1 B1 VSS 15f
CB2 B2 VSS 15f
CB3 B3 VSS 15f
CB4 B4 VSS 15f
CB5 B5 VSS 15f
CC1 C1 VSS 15f
CC2 C2 VSS 15f
CC3 C3 VSS 15f
CC4 C4 VSS 15f
CC5 C5 VSS 15f
CD1 D1 VSS 15f
CD2 D2 VSS 15f
CD3 D3 VSS 15f
CD4 D4 VSS 15f
CD5 D5 VSS 15f

* shifter to driver, 10 um
CSHIFTED0 SHIFTED0 VSS 2f
CSHIFTED1 SHIFTED1 VSS 2f
CSHIFTED2 SHIFTED2 VSS 2f
CSHIFTED3 SHIFTED3 VSS 2f

* driver to the pin and the LO gates, 40 um
COUT0 OUT0 VSS 8f
COUT1 OUT1 VSS 8f
COUT2 OUT2 VSS 8f
COUT3 OUT3 VSS 8f

* LO gate to the pin, 20 um
CLO0 LO0 VSS 4f
CLO1 LO1 VSS 4f
CLO2 LO2 VSS 4f
CLO3 LO3 VSS 4f
.ends safro_quad_wires
