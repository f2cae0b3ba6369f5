* SAFRO ring stage's starved pull-down current against Vc

.include ../spice/safro_rail.spice
.include ../spice/safro_ring.spice

.param vdd=1.8 vref=1.55

vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
vcontrol control 0 0.9
rcontrol control vc 1k
xrail vdd vref vring 0 0 safro_rail

* pull-down stage, input at VRING, output held at VRING/2, bypass off
* This is xdown of benches/stage.sp. The tune command fits the ring's period against this current.
ehalf half 0 vring 0 0.5
vlow low 0 0
xdown vring down low vring vc 0 safro_ring_stage
vdown half down 0

.control
set wr_singlescale
set wr_vecnames
dc vcontrol 0.4 1.4 0.1
wrdata starve.txt i(vdown)
.endc

.end
