* SAFRO supply pushing at Vc = 0.9 V

.include ../spice/safro_core.spice
.include core_fixture.spice

* The supply is set here to 1.62, 1.80 and 1.98 V in turn at every corner, so the deck overrides vdd.
.param vdd=1.62 vref=1.55 vc=0.9 start=1 ramp=1n ripple=0 phase=0 kick=0

.control
save v(out) v(xdut.vring) i(vsupply)
set wr_singlescale
set wr_vecnames

alterparam vdd=1.62
reset
tran 10p 300n 0 10p
wrdata supply_1p62.txt v(out) v(xdut.vring) i(vsupply)
destroy all

alterparam vdd=1.80
reset
tran 10p 300n 0 10p
wrdata supply_1p80.txt v(out) v(xdut.vring) i(vsupply)
destroy all

alterparam vdd=1.98
reset
tran 10p 300n 0 10p
wrdata supply_1p98.txt v(out) v(xdut.vring) i(vsupply)
.endc

.end
