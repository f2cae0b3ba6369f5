* safro_shifter and safro_driver on a ring-shaped input
.param vdd=1.8 vref=1.55
.param freq_mhz=100
.param period={1u/freq_mhz}
.param vdd_step=0

* P5's shape and VRING, fitted from the drawn top at this corner and frequency
.include shifter_p5.spice

.include ../spice/safro_shifter.spice
.include ../spice/safro_driver.spice

* supply with optional step
* The step has the ripple's 0.2 ns edge and lands at six periods, while P5 sits low
* (the input is delayed by 0.1 period for this).
vsupply vdd_source 0 {vdd}
vstep vdd_stepped vdd_source pwl(0 0 {6*period} 0 {6*period+0.2n} {vdd_step})
rsupply vdd_stepped vdd 1

* A bench source stands in for safro_rail, so VRING here does not follow VDD.
vring_source vring_source 0 {vring}
rring vring_source vring 1

* ring-shaped P5
* A short rise, a quick drop to 0.6 of VRING, then the long starved tail, in fractions of the period.
vinput p5_source 0 pwl(0 0 {rise_end*period} {vring} {fall_start*period} {vring}
+ {fall_knee*period} {0.6*vring} {fall_end*period} 0 {period} 0) r=0 td={0.1*period}
rinput p5_source p5 1k

xshifter vdd vring p5 shifted 0 safro_shifter
xdriver vdd shifted vdd out clk 0 safro_driver
* the wire to the logic and its clock pin
cclock clk 0 15f
cload out 0 30f

* The step is held to 1/500 of a period because, with the slow corner's P5 shape, ngspice's step collapsed
* at the source's first repeat (1.1 periods) and the run stopped.
.tran 1p {11*period} 0 {period/500}

.control
set num_threads=1
set step_volts = 0.05
save p5 shifted out vdd vsupply#branch vring_source#branch

foreach megahertz 100 250 200
  alterparam freq_mhz = $megahertz
  if $megahertz = 200
    alterparam vdd_step = $step_volts
  end
  reset
  run

  let period = 1e-6 / $megahertz
  let half_ring = @vring_source[dc] / 2
  let half_vdd = @vsupply[dc] / 2
  let start = 3 * period

  * delays and duty
  * OUT's edge is searched from 0.2 period before the input's midpoint, because at fast
  * the skewed complement can make OUT cross before P5 does.
  let in_rise = -1
  let out_after_rise = -1
  let in_fall = -1
  let out_after_fall = -1
  let out_high = -1
  let out_low = -1
  meas tran in_rise when v(p5)=$&half_ring rise=1 td=$&start
  let settled = in_rise - 0.2 * period
  meas tran out_after_rise when v(out)=$&half_vdd cross=1 td=$&settled
  meas tran in_fall when v(p5)=$&half_ring fall=1 td=$&in_rise
  let risen = out_after_rise + 0.1 * period
  meas tran out_after_fall when v(out)=$&half_vdd cross=1 td=$&risen
  meas tran out_high when v(out)=$&half_vdd rise=1 td=$&start
  let high = out_high + 0.1 * period
  meas tran out_low when v(out)=$&half_vdd fall=1 td=$&high
  foreach name in_rise out_after_rise in_fall out_after_fall out_high out_low
    if $name < 0
      echo Error: measure $name failed at $megahertz MHz
      quit 1
    end
  end
  let delay_up = (out_after_rise - in_rise) * 1e12
  let delay_down = (out_after_fall - in_fall) * 1e12
  let duty = (out_low - out_high) / period * 100
  set up_$megahertz = "$&delay_up"
  set down_$megahertz = "$&delay_down"
  set duty_$megahertz = "$&duty"

  * shifter output swing over seven whole settled periods
  if $megahertz <> 200
    let swing_end = start + 7 * period
    let swing = -1
    meas tran swing pp v(shifted) from=$&start to=$&swing_end
    if swing < 0
      echo Error: measure swing failed at $megahertz MHz
      quit 1
    end
    let swing_pct = swing / @vsupply[dc] * 100
    set swing_$megahertz = "$&swing_pct"
  end

  if $megahertz = 200
    * power before the step
    let window_end = 6 * period
    let power = -1
    let power_ring = -1
    let supply_power = -v(vdd) * i(vsupply)
    let ring_power = -@vring_source[dc] * i(vring_source)
    meas tran power avg supply_power from=$&start to=$&window_end
    meas tran power_ring avg ring_power from=$&start to=$&window_end

    * delays after the step
    let half_vdd = (@vsupply[dc] + $step_volts) / 2
    let start = 9 * period
    let in_rise = -1
    let out_after_rise = -1
    let in_fall = -1
    let out_after_fall = -1
    meas tran in_rise when v(p5)=$&half_ring rise=1 td=$&start
    let settled = in_rise - 0.2 * period
    meas tran out_after_rise when v(out)=$&half_vdd cross=1 td=$&settled
    meas tran in_fall when v(p5)=$&half_ring fall=1 td=$&in_rise
    let risen = out_after_rise + 0.1 * period
    meas tran out_after_fall when v(out)=$&half_vdd cross=1 td=$&risen
    foreach name power power_ring in_rise out_after_rise in_fall out_after_fall
      if $name < 0
        echo Error: measure $name failed at $megahertz MHz
        quit 1
      end
    end
    * OUT rises on P5's fall, and that edge times every period
    let step_other = abs((out_after_rise - in_rise) * 1e12 - delay_up)
    let step_timing = abs((out_after_fall - in_fall) * 1e12 - delay_down)
    let power_uw = power * 1e6
    let power_ring_uw = power_ring * 1e6
    set step_other_200 = "$&step_other"
    set step_200 = "$&step_timing"
    set power_200 = "$&power_uw"
    set power_ring_200 = "$&power_ring_uw"
  end
end

echo "delay_timing_100_ps = $down_100"
echo "delay_other_100_ps = $up_100"
echo "duty_100_pct = $duty_100"
echo "delay_timing_250_ps = $down_250"
echo "delay_other_250_ps = $up_250"
echo "duty_250_pct = $duty_250"
echo "delay_timing_200_ps = $down_200"
echo "delay_other_200_ps = $up_200"
echo "delay_step_ps = $step_200"
echo "step_other_ps = $step_other_200"
echo "power_uw = $power_200"
echo "power_vring_uw = $power_ring_200"

let out_swing = $swing_100
if $swing_250 < $swing_100
  let out_swing = $swing_250
end
echo "out_swing_pct = $&out_swing"
.endc

.end
