* SAFRO top cell

.include wires.spice

.subckt safro VDD VSS VREF VC OUT
xrail VDD VREF vring VSS safro_rail
xring vring VC p1 p2 p3 p4 p5 VSS safro_ring
xshifter VDD vring p5 shifted VSS safro_shifter
xdriver VDD shifted OUT VSS safro_driver

* wire loads, one instance per block not yet drawn
xrail_wires vring VSS safro_wires_rail
xring_wires p1 p2 p3 p4 p5 VSS safro_wires_ring
xshifter_wires shifted VSS safro_wires_shifter
xdriver_wires OUT VSS safro_wires_driver
.ends safro
