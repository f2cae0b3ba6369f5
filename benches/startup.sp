* SAFRO start-up after a 20 ns supply ramp at Vc = 0.9 V

.include ../spice/safro.spice
.include fixture.spice

* The ramp starts from the unpowered operating point with the reference settled, and the ring's only imbalance is
* the 1 mV on P1, so that the bench can't pass by kicking a ring that would not start by itself.
.param vdd=1.8 vref=1.55 vc=0.9 start=0 ramp=20n ripple=0 phase=0 kick=1m

.control
save v(out) v(xdut.vring) v(xdut.xrail_vg)
set wr_singlescale
set wr_vecnames

tran 10p 400n 0 10p
wrdata startup_ramp.txt v(out) v(xdut.vring) v(xdut.xrail_vg)
destroy all

* settled period from a run that starts on the rail, kicked by 0.3 V
alterparam start=1
alterparam kick=0.3
reset
tran 10p 300n 0 10p
wrdata startup_steady.txt v(out) v(xdut.vring) v(xdut.xrail_vg)
.endc

.end
