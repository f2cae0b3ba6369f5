* SAFRO-Q at Vc = 0.9 V from a 20 ns supply ramp

.include ../spice/safro_quad.spice
.include quad_fixture.spice

.param vdd=1.8 vref=1.55 vc=0.9

* The supply ramps from 0 V after 1 ns with the reference settled, so every ring starts equal.
Vsupply supply 0 pwl(0 0 1n 0 21n {vdd})
Vcontrol control 0 {vc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.vring) v(xdut.a1) v(xdut.a3) v(xdut.b1) v(xdut.c1) v(xdut.d1) i(vsupply)
tran 10p 300n 0 10p
wrdata quad_osc.txt v(out0) v(out1) v(out2) v(out3) v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.vring) v(xdut.a1) v(xdut.a3) v(xdut.b1) v(xdut.c1) v(xdut.d1) i(vsupply)
.endc

.end
