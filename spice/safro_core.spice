* SAFRO oscillator core: the four blocks and the enable's analog parts, with the logic's nets as ports

.include safro_rail.spice
.include safro_ring.spice
.include safro_shifter.spice
.include safro_driver.spice
.include safro_detect.spice

.subckt safro_core VDD VSS VREF VC OUT RUNB GATE CLK RSTB
xrail VDD VREF vring VSS RUNB safro_rail
xring vring VC p1 p2 p3 p4 p5 VSS safro_ring
xshifter VDD vring p5 shifted VSS safro_shifter
xdriver VDD shifted GATE OUT CLK VSS safro_driver
xdetect VDD vring RSTB VSS safro_detect
.ends safro_core
