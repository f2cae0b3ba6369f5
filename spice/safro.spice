* SAFRO top cell

.include safro_rail.spice
.include safro_ring.spice
.include safro_shifter.spice
.include safro_driver.spice

.subckt safro VDD VSS VREF VC OUT
xrail VDD VREF vring VSS safro_rail
xring vring VC p1 p2 p3 p4 p5 VSS safro_ring
xshifter VDD vring p5 shifted VSS safro_shifter
xdriver VDD shifted OUT VSS safro_driver
.ends safro
