* SAFRO rail at the top of the band, and under one 50 mV supply step

.include ../spice/safro_core.spice
.include core_fixture.spice

.param vdd=1.8 vref=1.55 vc=1.4 start=1 ramp=1n ripple=0 phase=0 kick=0.3

.control
save v(xdut.vring)

* VRING under the ring's largest current, at Vc = 1.4 V
tran 10p 150n 0 10p
let top = -1
meas tran top avg v(xdut.vring) from=100n to=150n
if top < 0
  echo Error: measure top failed
  quit 1
end
set top_v = "$&top"
destroy all

* The ripple source holds the supply 25 mV low, then steps it up by 50 mV at 80 ns, once the rail has settled.
alterparam vc=0.9
alterparam ripple=0.05
alterparam phase=80n
reset
tran 10p 104n 0 10p
let before = -1
let peak = -1
meas tran before avg v(xdut.vring) from=60n to=80n
meas tran peak max v(xdut.vring) from=80n to=104n

foreach name before peak
  if $name < 0
    echo Error: measure $name failed
    quit 1
  end
end
let step_mv = (peak - before) * 1000
echo "vring_top_v = $top_v"
echo "vring_step_mv = $&step_mv"
.endc

.end
