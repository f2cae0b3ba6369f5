* SAFRO top cell

.include safro_rail.spice
.include safro_ring.spice
.include safro_shifter.spice
.include safro_driver.spice
.include safro_detect.spice
.include safro_ctrl.spice

* The core's blocks are listed here again rather than through safro_core, so that every inner net keeps the
* same name (xdut.vring, xdut.p5) in both cells' benches, drawn or not.
.subckt safro VDD VSS VREF VC EN OUT RDY
xrail VDD VREF vring VSS runb safro_rail
xring vring VC p1 p2 p3 p4 p5 VSS safro_ring
xshifter VDD vring p5 shifted VSS safro_shifter
xdriver VDD shifted gate OUT clk VSS safro_driver
xdetect VDD vring rstb VSS safro_detect
xctrl clk rstb EN gate RDY runb VDD VSS safro_ctrl
.ends safro
