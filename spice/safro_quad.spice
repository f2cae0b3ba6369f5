* SAFRO-Q top cell

.include safro_quad_rail.spice
.include safro_quad_ring.spice
.include safro_couple.spice
.include safro_quad_shifter.spice
.include safro_quad_driver.spice
.include safro_quad_lo.spice

.subckt safro_quad VDD VSS VREF VC OUT0 OUT1 OUT2 OUT3 LO0 LO1 LO2 LO3
xrail VDD VREF vring VSS safro_quad_rail

* rings, each wired rotated so that its tap lands on the port P5
* taps A.P1, B.P3, C.P5 and D.P2, at 0, 90, 180 and 270 degrees after A.P1
xringa vring VC a2 a3 a4 a5 a1 VSS safro_quad_ring
xringb vring VC b4 b5 b1 b2 b3 VSS safro_quad_ring
xringc vring VC c1 c2 c3 c4 c5 VSS safro_quad_ring
xringd vring VC d3 d4 d5 d1 d2 VSS safro_quad_ring
xcouple a1 a2 a3 a4 a5 b1 b2 b3 b4 b5 c1 c2 c3 c4 c5 d1 d2 d3 d4 d5 safro_couple

* output paths
xshifter0 VDD vring a1 shifted0 shiftedb0 VSS safro_quad_shifter
xshifter1 VDD vring b3 shifted1 shiftedb1 VSS safro_quad_shifter
xshifter2 VDD vring c5 shifted2 shiftedb2 VSS safro_quad_shifter
xshifter3 VDD vring d2 shifted3 shiftedb3 VSS safro_quad_shifter
xdriver0 VDD shiftedb0 OUT0 VSS safro_quad_driver
xdriver1 VDD shiftedb1 OUT1 VSS safro_quad_driver
xdriver2 VDD shiftedb2 OUT2 VSS safro_quad_driver
xdriver3 VDD shiftedb3 OUT3 VSS safro_quad_driver

xlo VDD OUT0 OUT1 OUT2 OUT3 LO0 LO1 LO2 LO3 VSS safro_quad_lo
.ends safro_quad
