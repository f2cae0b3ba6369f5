* SAFRO asleep: supply and reference current with EN low

.include ../spice/safro.spice
.include fixture.spice

.param vdd=1.8 vref=1.55 vc=0.9 start=0 ramp=1n ripple=0 phase=0 kick=0
* EN follows the supply up, falls at 100 ns, and rises no more; the second run powers up with EN low
.param en_high=1
Venable enable 0 pwl(0 0 1n 0 {1n + ramp} {en_high * vdd} 100n {en_high * vdd} 100.1n 0)

.option klu

.control
set num_threads=1
save i(vsupply) i(vreference) v(xdut.vring) v(out)

* After a stop, the rail decays through the ring and then the bleed, and the shifter's latch keeps the state
* it froze in. The current is taken while VRING is still near 0.25 V. At tt it falls further as VRING does
* (6.8 nA at tt in the run that powers up asleep); at fast it rises as VRING decays further. The step is left
* to the error control, at most 0.5 ns, so the quiet part costs little. VREF's current here is mostly VRING's
* decay coupled through the follower's gate; the rail bench gives its settled value.
tran 0.5n 1.2u
meas tran stopped_a avg i(vsupply) from=1.0u to=1.2u
meas tran stopped_vref_a avg i(vreference) from=1.0u to=1.2u
meas tran stopped_vring find v(xdut.vring) at=1.2u
meas tran stopped_out max v(out) from=0.5u to=1.2u

* ngspice gives a source's current as flowing into it
let stopped_ua = -stopped_a * 1e6
let stopped_vref_na = -stopped_vref_a * 1e9
let stopped_vring_mv = stopped_vring * 1e3
let stopped_out_mv = stopped_out * 1e3
set stopped_ua = "$&stopped_ua"
set stopped_vref_na = "$&stopped_vref_na"
set stopped_vring_mv = "$&stopped_vring_mv"
set stopped_out_mv = "$&stopped_out_mv"
destroy all

alterparam en_high=0
reset
tran 0.5n 300n
meas tran asleep_a avg i(vsupply) from=200n to=300n
meas tran asleep_vref_a avg i(vreference) from=200n to=300n
meas tran asleep_out max v(out) from=100n to=300n
let asleep_ua = -asleep_a * 1e6
let asleep_vref_na = -asleep_vref_a * 1e9
let asleep_out_mv = asleep_out * 1e3

echo "off_stopped_ua = $stopped_ua"
echo "off_asleep_ua = $&asleep_ua"
echo "vref_stopped_na = $stopped_vref_na"
echo "vref_asleep_na = $&asleep_vref_na"
echo "vring_stopped_mv = $stopped_vring_mv"
echo "out_stopped_mv = $stopped_out_mv"
echo "out_asleep_mv = $&asleep_out_mv"
.endc

.end
