* SAFRO core at Vc = 0.9 V, rail on and gate open

.include ../spice/safro_core.spice
.include core_fixture.spice

.param vdd=1.8 vref=1.55 vc=0.9 start=1 ramp=1n ripple=0 phase=0 kick=0

.control
save v(out) v(xdut.vring) v(xdut.p1) i(vsupply)
tran 10p 300n 0 10p
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(out) v(xdut.vring) v(xdut.p1) i(vsupply)
.endc

.end
