* safro_rail: rail level, line and load regulation, supply-ramp start-up, R_F noise
.param vdd=1.8 vref=1.55 sleep=1
.include ../spice/safro_rail.spice

* supply and reference
* The supply ramps from 0 V in the transient only. op and dc take the dc values.
vsupply supply 0 dc {vdd} pwl(0 0 1n 0 21n {vdd})
rsupply supply vdd 1
vreference reference 0 dc {vref} ac 1
rreference reference vref 1k

* header gate, from the logic through 1 kohm
* RUNB rises at the param sleep, which stays out of every run but the sleep run below.
vrunb runb_source 0 dc 0 pwl(0 0 {sleep} 0 {sleep + 0.2n} {vdd})
rrunb runb_source runb 1k

xrail vdd vref vring 0 runb safro_rail

* ring load
* At Vc = 1.4 V the ring and the shifter draw a mean 149 uA from VRING at fast and 73 uA at slow
* (osc deck copied with Vc = 1.4 V and 0 V sense sources between the rail and those two blocks,
* mean over 100 to 300 ns, signoff sim at fast and slow with the drawn ring, shifter and driver),
* so the rail is loaded with 150 uA. Line regulation stays at its earlier 40 uA.
* The sink ramps with the supply, because a ring on a dead rail draws nothing, and it stops over
* 20 ns once RUNB rises, as the ring does when its rail falls.
iload vring 0 dc 150u pwl(0 0 1n 0 21n 150u {sleep} 150u {sleep + 20n} 0)

.save v(supply) v(vdd) v(vring) v(xrail.vg) v(xrail.vd)

.control
set num_threads=1

* KLU breaks .noise.
option sparse

* operating point
* Line and load figures are a few millivolts, so DC runs tighten reltol well below that.
option reltol=1e-6
op
let vring_v = 1e9
let vring_v = v(vring)
if ( vring_v = 1e9 )
  echo "Error: operating point failed"
  quit 1
end
set supply_settled = "$&v(supply)"
set vring_settled = "$&v(vring)"
set vg_settled = "$&v(xrail.vg)"
echo "vring_v = $&vring_v"

* header drop at 150 uA
let header_drop_mv = 1000*(v(vdd) - v(xrail.vd))
echo "header_drop_mv = $&header_drop_mv"

* line regulation at 40 uA
alter iload dc = 40u
dc vsupply 1.62 1.98 0.36
alter iload dc = 150u
let vring_line_mv = 1e9
let vring_line_mv = 1000*(v(vring)[1] - v(vring)[0])
if ( vring_line_mv = 1e9 )
  echo "Error: line sweep failed"
  quit 1
end
echo "vring_line_mv = $&vring_line_mv"

* load regulation, 40 to 150 uA
dc iload 40u 150u 110u
let vring_load_mv = 1e9
let vring_load_mv = 1000*(v(vring)[1] - v(vring)[0])
if ( vring_load_mv = 1e9 )
  echo "Error: load sweep failed"
  quit 1
end
echo "vring_load_mv = $&vring_load_mv"

* saturation margin
* Device names change in an extracted netlist, so the margin comes from node voltages. The follower
* leaves saturation where dVRING/dVDD climbs from about 0.01 to 0.1, and the margin is how far the
* supply can fall from its own value before that. It lands within 15 mV of the model's VDS - VDSAT.
dc vsupply 0.9 2.0 2m
let dropout_supply = -1
let line_slope = deriv(v(vring))
let dropout_supply = vecmax((line_slope gt 0.1)*v(supply))
if ( dropout_supply < 0.9 | dropout_supply > 1.99 )
  echo "Error: no saturation edge inside the supply sweep"
  quit 1
end
let vds_margin_mv = 1000*($supply_settled - dropout_supply)
echo "vds_margin_mv = $&vds_margin_mv"

* start-up, 20 ns ramp ending at 21 ns
* The run is resampled every 0.1 ns, so sample k sits at k x 0.1 ns.
option reltol=1e-3
tran 0.1n 200n
linearize v(vring) v(xrail.vg)
let samples = 0
let samples = length(time)
if ( samples < 2001 )
  echo "Error: start-up transient incomplete"
  quit 1
end
let vring_error = abs(v(vring) - $vring_settled)
let vg_deviation = v(xrail.vg) - $vg_settled
if ( vring_error[2000] > 5m )
  echo "Error: VRING not within 5 mV of its settled value at 200 ns"
  quit 1
end

* settling, interpolated across the last sample outside 5 mV
let t_settle_ns = 1e9
let last_outside = vecmax((vring_error gt 5m)*(time gt 21n)*time)
if ( last_outside > 0 )
  let k = floor(last_outside/0.1n + 0.5)
  let t_settle_ns = 1e9*(time[k] - 21n) + 0.1*(vring_error[k] - 5m)/(vring_error[k] - vring_error[k+1])
else
  let t_settle_ns = 0
end
if ( t_settle_ns = 1e9 )
  echo "Error: settling time failed"
  quit 1
end
echo "t_settle_ns = $&t_settle_ns"

let vg_dev_mv = 1e9
let vg_dev100_mv = 1e9
let vg_dev_mv = 1000*vg_deviation[210]
let vg_dev100_mv = 1000*vg_deviation[1210]
if ( vg_dev_mv = 1e9 | vg_dev100_mv = 1e9 )
  echo "Error: VG samples missing"
  quit 1
end
echo "vg_dev_mv = $&vg_dev_mv"
echo "vg_dev100_mv = $&vg_dev100_mv"

* sleep
* RUNB rises at 300 ns. VRING then drains through the bleed (about 1 us), and the currents are
* averaged over the last 2 us of 12 us, once the rail has reached its sleeping state.
alterparam sleep = 300n
reset
save v(vring) v(xrail.vg) i(vsupply) i(vreference)
tran 2n 12u 0 20n
let sleep_supply_na = 1e9
let sleep_vref_na = 1e9
let sleep_vring_mv = 1e9
let sleep_vg_mv = 1e9
meas tran sleep_supply avg i(vsupply) from=10u to=12u
meas tran sleep_vref avg i(vreference) from=10u to=12u
meas tran sleep_vring avg v(vring) from=10u to=12u
meas tran sleep_vg avg v(xrail.vg) from=10u to=12u
let sleep_supply_na = -1e9*sleep_supply
let sleep_vref_na = -1e9*sleep_vref
let sleep_vring_mv = 1000*sleep_vring
let sleep_vg_mv = 1000*(sleep_vg - $vg_settled)
if ( sleep_supply_na = 1e9 | sleep_vref_na = 1e9 | sleep_vring_mv = 1e9 | sleep_vg_mv = 1e9 )
  echo "Error: sleep run failed"
  quit 1
end
echo "sleep_supply_na = $&sleep_supply_na"
echo "sleep_vref_na = $&sleep_vref_na"
echo "sleep_vring_mv = $&sleep_vring_mv"
echo "sleep_vg_mv = $&sleep_vg_mv"
alterparam sleep = 1
reset

* R_F noise at 1 kHz
* C_F is about 15 Mohm at 1 kHz, so R_F and the bench's 1 kohm carry no current: VG shows the
* noise of both in series, VREF that of the 1 kohm alone. R_F's density over 4kT R_F is then
* (S_vg / S_vref - 1) x 1 kohm / R_F, with no temperature in it, and R_F is the DC output
* resistance at VG less the 1 kohm. It falls to 0 when the netlist's poly resistors are silent.
* Densities are printed in nV/rtHz.
* The .save list above would leave tf nothing to keep.
save all
tf v(xrail.vg) vreference
let rf_ohm = 1e9
let rf_ohm = output_impedance_at_v(xrail.vg) - 1000
if ( rf_ohm > 1e8 | rf_ohm < 100 )
  echo "Error: R_F from the transfer function out of range"
  quit 1
end
set rf_value = "$&rf_ohm"
echo "rf_ohm = $rf_value"

* Each noise run leaves its spectrum one plot before the current one.
noise v(xrail.vg) vreference dec 10 100 10k
setplot previous
let density = 0
if ( abs(frequency[10] - 1000) < 1 )
  let density = onoise_spectrum[10]
end
set density_vg = "$&density"
noise v(vref) vreference dec 10 100 10k
setplot previous
let density = 0
if ( abs(frequency[10] - 1000) < 1 )
  let density = onoise_spectrum[10]
end
set density_vref = "$&density"
if ( $density_vg <= 0 | $density_vref <= 0 )
  echo "Error: noise runs missing the 1 kHz point"
  quit 1
end

let rf_noise_nv = 1e9*sqrt(abs($density_vg^2 - $density_vref^2))
let rf_thermal_nv = 1e9*$density_vref*sqrt($rf_value/1000)
let rf_noise_ratio = ($density_vg^2/$density_vref^2 - 1)*1000/$rf_value
echo "rf_noise_nv = $&rf_noise_nv"
echo "rf_thermal_nv = $&rf_thermal_nv"
echo "rf_noise_ratio = $&rf_noise_ratio"

.endc
.end
