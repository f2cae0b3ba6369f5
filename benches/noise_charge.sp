* SAFRO ring charge per period, for the phase-noise estimate

.include ../spice/safro_rail.spice
.include ../spice/safro_ring.spice
.include ../spice/safro_shifter.spice
.include ../spice/safro_driver.spice

* vc is the trim to 200 MHz, set by the noise command
.param vdd=1.8 vref=1.55 vc=0.9

vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 1k
vcontrol vc 0 {vc}

* The meter between rail and ring reads the ring's own current.
xrail vdd vref vring 0 safro_rail
vmeter vring ring_rail 0
xring ring_rail vc p1 p2 p3 p4 p5 0 safro_ring
xshifter vdd ring_rail p5 shifted 0 safro_shifter
xdriver vdd shifted out 0 safro_driver
cload out 0 30f

.ic v(p1) = 0

.control
save v(out) v(vring) i(vmeter)
tran 5p 260n 0 5p
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(out) v(vring) i(vmeter)
.endc

.end
