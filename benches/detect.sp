* safro_detect: trips, levels, currents and the supply ramp
.param vdd=1.8 vref=1.55 ramp=0 sweep=0

* supply
* With ramp = 1 the supply rises from 0 V over 20 ns and VRING follows it up to 1 V, as the
* rail's follower does.
vsupply supply 0 dc {vdd} pwl(0 {(1 - ramp)*vdd} 1n {(1 - ramp)*vdd} 21n {vdd})
rsupply supply vdd 1

* VRING, ramp and slow triangle in series, through the rail's output resistance
vring_ramp ring_ramp 0 dc 0 pwl(0 0 1n 0 {1n + 20n/vdd} {ramp})
vring_sweep ring_source ring_ramp dc 0 pwl(0 0 1u {1.2*sweep} 2u 0)
rring ring_source vring 10

xdetect vdd vring rstb 0 safro_detect

* wire and a few flops' reset pins
cload rstb 0 10f

.control
set num_threads=1

* levels and currents
alter vring_sweep dc = 0
op
let rstb_low_mv = 1e9
let sleep_current_na = 1e9
let rstb_low_mv = 1000*v(rstb)
let sleep_current_na = -1e9*(i(vsupply) + i(vring_ramp))
set rstb_low = "$&rstb_low_mv"
set sleep_current = "$&sleep_current_na"
alter vring_sweep dc = 1.0
op
let rstb_high_pct = 1e9
let run_current_ua = 1e9
let rstb_high_pct = 100*v(rstb)/v(vdd)
let run_current_ua = -1e6*(i(vsupply) + i(vring_ramp))
set rstb_high = "$&rstb_high_pct"
set run_current = "$&run_current_ua"
if ( $rstb_low = 1e9 | $rstb_high = 1e9 )
  echo "Error: operating points failed"
  quit 1
end
alter vring_sweep dc = 0

* trips, VRING up to 1.2 V and back over 2 us
alterparam sweep = 1
reset
tran 1n 2u
let half = @vsupply[dc]/2
set half_v = "$&half"
let trip_up = -1
let trip_down = -1
meas tran trip_up find v(vring) when v(rstb)=$&half rise=1
meas tran trip_down find v(vring) when v(rstb)=$&half fall=1
if ( trip_up < 0 | trip_down < 0 )
  echo "Error: RSTB did not switch on the VRING sweep"
  quit 1
end
let hysteresis_mv = 1000*(trip_up - trip_down)
set trip_up_v = "$&trip_up"
set trip_down_v = "$&trip_down"
set hysteresis = "$&hysteresis_mv"
alterparam sweep = 0

* supply ramp
* RSTB must stay low until VRING reaches 0.45 V, the bottom of the trip window, and should rise
* only once the supply has left VRING behind.
alterparam ramp = 1
reset
tran 20p 60n
let ramp_window = -1
let ramp_low = -1
let ramp_rise = -1
meas tran ramp_window when v(vring)=0.45 rise=1
meas tran ramp_low max v(rstb) from=0 to=$&ramp_window
meas tran ramp_rise find v(vring) when v(rstb)=$half_v rise=1
if ( ramp_window < 0 | ramp_low < 0 | ramp_rise < 0 )
  echo "Error: supply ramp measures failed"
  quit 1
end
let ramp_low_mv = 1000*ramp_low

echo "trip_up_v = $trip_up_v"
echo "trip_down_v = $trip_down_v"
echo "hysteresis_mv = $hysteresis"
echo "rstb_low_mv = $rstb_low"
echo "rstb_high_pct = $rstb_high"
echo "sleep_current_na = $sleep_current"
echo "run_current_ua = $run_current"
echo "ramp_low_mv = $&ramp_low_mv"
echo "ramp_rise_v = $&ramp_rise"
.endc
.end
