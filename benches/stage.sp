* safro_ring_stage: pull-up and pull-down currents on the rail's own level
.param vdd=1.8 vref=1.55
.include ../spice/safro_rail.spice
.include ../spice/safro_ring.spice

* supply, reference and control
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
vcontrol control 0 0.9
rcontrol control vc 1k

xrail vdd vref vring 0 0 safro_rail

* output hold at VRING/2
ehalf half 0 vring 0 0.5

* pull-up stage, input low
vlow low 0 0
xup low up low vring vc 0 safro_ring_stage
vup up half 0

* pull-down stage, input at VRING, bypass off
xdown vring down low vring vc 0 safro_ring_stage
vdown half down 0

* pull-up near its threshold, |Vgs| = 0.27 VRING
* Its own rail meter reads the pull-up alone, since the pull-down is on too at this input.
enear near_input 0 vring 0 0.73
vnear_meter vring near_rail 0
xnear near_input near low near_rail vc 0 safro_ring_stage
vnear near half 0

.save v(vring) i(vup) i(vdown) i(vnear_meter)

.control
op
let vring_v = 1e9
let ipu_ua = 1e9
let ipd_ua = 1e9
let ipu_near_ua = 1e9
let vring_v = v(vring)
let ipu_ua = 1e6*i(vup)
let ipd_ua = 1e6*i(vdown)
let ipu_near_ua = 1e6*i(vnear_meter)
if ( vring_v = 1e9 | ipu_ua = 1e9 | ipd_ua = 1e9 | ipu_near_ua = 1e9 )
  echo "Error: operating point failed"
  quit 1
end

* A stage with a dead device or a swapped terminal still solves, so the signs are checked too.
if ( vring_v < 0.5 | ipu_ua <= 0 | ipd_ua <= 0 | ipu_near_ua <= 0 )
  echo "Error: stage currents or rail out of range"
  quit 1
end

echo "vring_v = $&vring_v"
echo "ipu_ua = $&ipu_ua"
echo "ipd_ua = $&ipd_ua"
echo "ipu_near_ua = $&ipu_near_ua"
.endc
.end
