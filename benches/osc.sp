* SAFRO oscillator at Vc = 0.9 V

.include ../spice/safro.spice
.include fixture.spice

* The supply and EN rise together in 1 ns, so the logic leaves the detector's reset in a known state.
.param vdd=1.8 vref=1.55 vc=0.9 start=0 ramp=1n ripple=0 phase=0 kick=0
Venable enable 0 pwl(0 0 1n 0 {1n + ramp} {vdd})

* The logic as transistors makes this deck five times slower. KLU takes a tenth off that, and a 20 ps step half,
* which moved f by 0.02 MHz at tt against 10 ps.
.option klu

.control
save v(out) v(xdut.vring) v(xdut.p1) i(vsupply)
tran 20p 300n 0 20p
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(out) v(xdut.vring) v(xdut.p1) i(vsupply)
.endc

.end
