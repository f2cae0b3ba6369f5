* safro_driver on a shifter-shaped input into 30 fF
.param vdd=1.8
.param freq_mhz=100
.param period={1u/freq_mhz}

* shifter output edges
* The rise is twice the fall because the shifter pulls its output up through a weak pfet.
.param rise=0.3n fall=0.15n
.param width={period/2 - (rise + fall)/2}

.include ../spice/safro_driver.spice

* supply, 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* input through 100 ohm
vinput source 0 pulse(0 {vdd} {0.1*period} {rise} {fall} {width} {period})
rinput source in 100

xdriver vdd in out 0 safro_driver
cload out 0 30f

.tran 1p {7*period}

.control
set num_threads=1
save in out

foreach megahertz 100 250
  alterparam freq_mhz = $megahertz
  reset
  run

  let period = 1e-6 / $megahertz
  let supply = @vsupply[dc]
  let half = supply / 2
  let start = 3 * period
  let stop = 7 * period

  * swing over four settled periods
  let out_max = 1e9
  let out_min = 1e9
  meas tran out_max max v(out) from=$&start to=$&stop
  meas tran out_min min v(out) from=$&start to=$&stop

  * duty from one settled OUT period
  let out_rise = 1e9
  let out_fall = 1e9
  let out_next = 1e9
  meas tran out_rise when v(out)=$&half rise=1 td=$&start
  meas tran out_fall when v(out)=$&half fall=1 td=$&out_rise
  meas tran out_next when v(out)=$&half rise=1 td=$&out_fall

  foreach name out_max out_min out_rise out_fall out_next
    if $name = 1e9
      echo Error: measure $name failed at $megahertz MHz
      quit 1
    end
  end

  let swing = (out_max - out_min) / supply * 100
  let duty = (out_fall - out_rise) / (out_next - out_rise) * 100
  set swing_$megahertz = "$&swing"
  set duty_$megahertz = "$&duty"
end

* Each run opens a plot of its own, so the two swings come back from variables.
let swing_slow = $swing_100
let swing_fast = $swing_250
let swing_least = swing_slow
if swing_fast < swing_slow
  let swing_least = swing_fast
end

echo "out_swing_pct = $&swing_least"
echo "swing_100_pct = $swing_100"
echo "swing_250_pct = $swing_250"
echo "duty_100_pct = $duty_100"
echo "duty_250_pct = $duty_250"
.endc

.end
