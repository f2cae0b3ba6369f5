* SAFRO start-up after a 20 ns supply ramp at Vc = 0.9 V

.include ../spice/safro.spice
.include fixture.spice

* The ramp starts from the unpowered operating point with the reference settled, and the ring's only imbalance is
* the 1 mV on P1, so that the bench can't pass by kicking a ring that would not start by itself.
.param vdd=1.8 vref=1.55 vc=0.9 start=0 ramp=20n ripple=0 phase=0 kick=1m
* EN is tied high and follows the supply
Venable enable 0 pwl(0 0 1n 0 {1n + ramp} {vdd})

* The logic as transistors makes this deck five times slower, and KLU takes a tenth off that.
.option klu

.control
save v(out) v(xdut.vring) v(xdut.xrail_vg)
set wr_singlescale
set wr_vecnames

* The settled period and gate voltage come from this run's own settled tail, which the 20 ps step resolves to
* well under the 5% that the start-up figure allows.
tran 20p 250n 0 20p
wrdata startup_ramp.txt v(out) v(xdut.vring) v(xdut.xrail_vg)
.endc

.end
