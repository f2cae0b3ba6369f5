* SAFRO-Q started in the other mode, then a Vc step from 0.4 to 1.4 V and back and a brown-out

.include ../spice/safro_quad.spice
.include quad_fixture.spice

.param vdd=1.8 vref=1.55 high=1.0

* Each segment is 300 ns long, and the figures come from each segment's end.
* brown-out: VDD to 1.3 V for 40 ns at 1200 ns, 2 ns edges
Vsupply supply 0 pwl(0 {vdd} 1200n {vdd} 1202n 1.3 1242n 1.3 1244n {vdd})
* Vc: 0.9 V, then 0.4 V, the step to 1.4 V, back to 0.4 V, and 0.9 V from the brown-out on
Vcontrol control 0 pwl(0 0.9 300n 0.9 301n 0.4 600n 0.4 601n 1.4 900n 1.4 901n 0.4 1200n 0.4 1201n 0.9)

* the other mode's state
* Ring A's nodes are a snapshot of a running ring, and ring B's are A's shifted by two nodes (B's node k is A's
* node k-2), C's by four and D's by six, so that all four taps start together.
.ic v(xdut.a1)={high} v(xdut.a2)=0 v(xdut.a3)={high} v(xdut.a4)=0 v(xdut.a5)={high/2}
.ic v(xdut.b1)=0 v(xdut.b2)={high/2} v(xdut.b3)={high} v(xdut.b4)=0 v(xdut.b5)={high}
.ic v(xdut.c1)=0 v(xdut.c2)={high} v(xdut.c3)=0 v(xdut.c4)={high/2} v(xdut.c5)={high}
.ic v(xdut.d1)={high/2} v(xdut.d2)={high} v(xdut.d3)=0 v(xdut.d4)={high} v(xdut.d5)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.vring) v(xdut.a1) v(xdut.a3) v(xdut.b1) v(xdut.c1) v(xdut.d1) i(vsupply)
tran 10p 1500n 0 20p
wrdata quad_modes.txt v(out0) v(out1) v(out2) v(out3) v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.vring) v(xdut.a1) v(xdut.a3) v(xdut.b1) v(xdut.c1) v(xdut.d1) i(vsupply)
.endc

.end
