* SAFRO-Q supply pushing and quadrature error at Vc = 0.9 V

.include ../spice/safro_quad.spice
.include quad_fixture.spice

* The supply is set here to 1.62, 1.80 and 1.98 V in turn at every corner, so the deck overrides vdd.
.param vdd=1.62 vref=1.55 vc=0.9 kick=0.5

Vsupply supply 0 {vdd}
Vcontrol control 0 {vc}

* every ring released from the same state
.ic v(xdut.a1)={kick} v(xdut.b1)={kick} v(xdut.c1)={kick} v(xdut.d1)={kick}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.vring) v(xdut.a1) v(xdut.a3) v(xdut.b1) v(xdut.c1) v(xdut.d1) i(vsupply)

foreach level 1.62 1.80 1.98
  alterparam vdd=$level
  reset
  tran 20p 150n 0 20p
  wrdata quad_supply_{$level}.txt v(out0) v(out1) v(out2) v(out3) v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.vring) v(xdut.a1) v(xdut.a3) v(xdut.b1) v(xdut.c1) v(xdut.d1) i(vsupply)
  destroy all
end
.endc

.end
