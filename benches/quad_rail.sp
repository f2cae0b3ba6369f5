* safro_quad_rail: rail level, line and load regulation, supply-ramp start-up, supply step, ring edge
.param vdd=1.8 vref=1.55
.include ../spice/safro_quad_rail.spice

* supply and reference
* The supply ramps from 0 V in the transient only, and steps up by 50 mV in 0.2 ns at 250 ns.
* op and dc take the dc values.
vsupply supply 0 dc {vdd} pwl(0 0 1n 0 21n {vdd} 250n {vdd} 250.2n {vdd + 0.05})
rsupply supply vdd 1
vreference reference 0 dc {vref}
rreference reference vref 1k

xrail vdd vref vring 0 safro_quad_rail

* four rings' load
* Four rings of twice the single ring's width are taken to draw up to 1.3 mA at fast and 0.7 mA at slow
* at Vc = 1.4 V, and 0.1 mA at the bottom of the band. The op takes 0.7 mA. The transient runs at
* 0.1 mA, where the follower's small gm makes VRING lag VG and start-up is slowest. The sink ramps with
* the supply, because a ring on a dead rail draws nothing.
iload vring 0 dc 700u pwl(0 0 1n 0 21n 100u)

* one ring edge at 300 ns
* 150 fC in 0.15 ns, the whole of 1.3 mA shared among the array's 20 edges a period at the single ring's
* top frequency at fast. A real edge carries less, because the starved current also flows between edges.
iedge vring 0 dc 0 pwl(0 0 300n 0 300.05n 1.5m 300.1n 1.5m 300.15n 0)

.save v(supply) v(vring) v(xrail.vg)

.control
set num_threads=1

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
echo "vring_v = $&vring_v"

* load regulation, 0.1 to 1.3 mA
dc iload 100u 1.3m 600u
let vring_0p1ma_v = 1e9
let vring_0p7ma_v = 1e9
let vring_1p3ma_v = 1e9
let vring_0p1ma_v = v(vring)[0]
let vring_0p7ma_v = v(vring)[1]
let vring_1p3ma_v = v(vring)[2]
if ( vring_0p1ma_v = 1e9 | vring_1p3ma_v = 1e9 )
  echo "Error: load sweep failed"
  quit 1
end
let vring_load_mv = 1000*(vring_0p1ma_v - vring_1p3ma_v)
let vg_0p1ma_v = v(xrail.vg)[0]
set vring_settled = "$&vring_0p1ma_v"
set vg_settled = "$&vg_0p1ma_v"
echo "vring_0p1ma_v = $&vring_0p1ma_v"
echo "vring_0p7ma_v = $&vring_0p7ma_v"
echo "vring_1p3ma_v = $&vring_1p3ma_v"
echo "vring_load_mv = $&vring_load_mv"

* line regulation at 0.1 mA
* The lightest load moves VRING most.
alter iload dc = 100u
dc vsupply 1.62 1.98 0.36
alter iload dc = 700u
let vring_line_mv = 1e9
let vring_line_mv = 1000*(v(vring)[1] - v(vring)[0])
if ( vring_line_mv = 1e9 )
  echo "Error: line sweep failed"
  quit 1
end
echo "vring_line_mv = $&vring_line_mv"

* start-up, step and edge
option reltol=1e-3
tran 0.1n 330n

* supply step, 50 mV in 0.2 ns
let step_base = -1
let step_peak = -1
meas tran step_base avg v(vring) from=240n to=250n
meas tran step_peak max v(vring) from=250n to=300n
if ( step_base < 0 | step_peak < 0 )
  echo "Error: step measures failed"
  quit 1
end
let vring_step_mv = 1000*(step_peak - step_base)
echo "vring_step_mv = $&vring_step_mv"

* ring edge
let edge_base = -1
let edge_dip = -1
meas tran edge_base avg v(vring) from=295n to=300n
meas tran edge_dip min v(vring) from=300n to=330n
if ( edge_base < 0 | edge_dip < 0 )
  echo "Error: edge measures failed"
  quit 1
end
let vring_edge_mv = 1000*(edge_base - edge_dip)
echo "vring_edge_mv = $&vring_edge_mv"

* start-up, 20 ns ramp ending at 21 ns
* The run is resampled every 0.1 ns, so sample k sits at k x 0.1 ns.
linearize v(vring) v(xrail.vg)
let samples = 0
let samples = length(time)
if ( samples < 2501 )
  echo "Error: start-up transient incomplete"
  quit 1
end
let vring_error = abs(v(vring) - $vring_settled)
let vg_deviation = v(xrail.vg) - $vg_settled
if ( vring_error[2490] > 5m )
  echo "Error: VRING not within 5 mV of its settled value at 249 ns"
  quit 1
end

* settling, interpolated across the last sample outside 5 mV before the step
let t_settle_ns = 1e9
let last_outside = vecmax((vring_error gt 5m)*(time gt 21n)*(time lt 249n)*time)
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

* VG kick, its peak over the start-up and what is left 100 ns after the ramp
let vg_kick_mv = 1e9
let vg_dev100_mv = 1e9
let vg_kick_mv = 1000*vecmax(vg_deviation[0,2490])
let vg_dev100_mv = 1000*vg_deviation[1210]
if ( vg_kick_mv = 1e9 | vg_dev100_mv = 1e9 )
  echo "Error: VG samples missing"
  quit 1
end
echo "vg_kick_mv = $&vg_kick_mv"
echo "vg_dev100_mv = $&vg_dev100_mv"

.endc
.end
