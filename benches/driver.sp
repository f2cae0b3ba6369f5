* safro_driver on a shifter-shaped input into 30 fF, with its hold and clock output
.param vdd=1.8
.param freq_mhz=100
.param period={1u/freq_mhz}

* shifter output edges
* The rise is twice the fall because the shifter pulls its output up through a weak pfet.
.param rise=0.3n fall=0.15n
.param width={period/2 - (rise + fall)/2}
.param in_base=0

* GATE from the logic
* It changes 0.4 ns after IN's rise ends, inside OUT's low phase, as a flop clocked on CLK's fall
* would. It opens in the second period and closes in the eighth.
.param gate_delay={0.1*period + rise + 0.4n}
.param gate_open={period + gate_delay}
.param gate_close={7*period + gate_delay}

.include ../spice/safro_driver.spice

* supply, 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* input through 100 ohm
vinput source 0 pulse({in_base} {vdd} {0.1*period} {rise} {fall} {width} {period})
rinput source in 100

* GATE through 1 kohm, about a small logic cell's output
vgate gate_source 0 pwl(0 0 {gate_open} 0 {gate_open + 0.1n} {vdd} {gate_close} {vdd} {gate_close + 0.1n} 0)
rgate gate_source gate 1k

xdriver vdd in gate out clk 0 safro_driver
cload out 0 30f
* the wire to the logic and its clock pin
cclock clk 0 15f

.tran 1p {9*period}

.control
set num_threads=1
save in gate out clk

foreach megahertz 100 250 444
  alterparam freq_mhz = $megahertz
  reset
  run

  let period = 1e-6 / $megahertz
  let supply = @vsupply[dc]
  let half = supply / 2
  let start = 3 * period
  let stop = 7 * period
  let finish = 9 * period

  * swing over four settled periods
  let out_max = 1e9
  let out_min = 1e9
  let clk_max = 1e9
  let clk_min = 1e9
  meas tran out_max max v(out) from=$&start to=$&stop
  meas tran out_min min v(out) from=$&start to=$&stop
  meas tran clk_max max v(clk) from=$&start to=$&stop
  meas tran clk_min min v(clk) from=$&start to=$&stop

  * duty from one settled OUT period
  let out_rise = 1e9
  let out_fall = 1e9
  let out_next = 1e9
  meas tran out_rise when v(out)=$&half rise=1 td=$&start
  meas tran out_fall when v(out)=$&half fall=1 td=$&out_rise
  meas tran out_next when v(out)=$&half rise=1 td=$&out_fall

  * slowest CLK edge, 10 to 90%
  let low_level = 0.1 * supply
  let high_level = 0.9 * supply
  let clk_up_start = 1e9
  let clk_up_end = 1e9
  let clk_down_start = 1e9
  let clk_down_end = 1e9
  meas tran clk_up_start when v(clk)=$&low_level rise=1 td=$&start
  meas tran clk_up_end when v(clk)=$&high_level rise=1 td=$&clk_up_start
  meas tran clk_down_start when v(clk)=$&high_level fall=1 td=$&start
  meas tran clk_down_end when v(clk)=$&low_level fall=1 td=$&clk_down_start

  * first OUT high phase after GATE opens
  let opened = 1e9
  let closed = 1e9
  meas tran opened when v(gate)=$&half rise=1
  meas tran closed when v(gate)=$&half fall=1
  let first_rise = 1e9
  let first_fall = 1e9
  meas tran first_rise when v(out)=$&half rise=1 td=$&opened
  meas tran first_fall when v(out)=$&half fall=1 td=$&first_rise

  * OUT while held: before the first rise, and after GATE closes
  let held_early = 1e9
  let held_late = 1e9
  let early_end = first_rise - 0.1 * period
  meas tran held_early max v(out) from=0 to=$&early_end
  meas tran held_late max v(out) from=$&closed to=$&finish

  foreach name out_max out_min clk_max clk_min out_rise out_fall out_next clk_up_start clk_up_end clk_down_start clk_down_end opened closed first_rise first_fall held_early held_late
    if $name = 1e9
      echo Error: measure $name failed at $megahertz MHz
      quit 1
    end
  end

  let swing = (out_max - out_min) / supply * 100
  let duty = (out_fall - out_rise) / (out_next - out_rise) * 100
  let clk_swing = (clk_max - clk_min) / supply * 100
  let clk_edge = clk_up_end - clk_up_start
  if clk_down_end - clk_down_start > clk_edge
    let clk_edge = clk_down_end - clk_down_start
  end
  let clk_edge_ps = clk_edge * 1e12
  let first_pct = (first_fall - first_rise) / (out_fall - out_rise) * 100
  let held = held_early
  if held_late > held
    let held = held_late
  end
  let held_pct = held / supply * 100
  set swing_$megahertz = "$&swing"
  set duty_$megahertz = "$&duty"
  set clk_swing_$megahertz = "$&clk_swing"
  set clk_edge_$megahertz = "$&clk_edge_ps"
  set first_$megahertz = "$&first_pct"
  set held_$megahertz = "$&held_pct"
end

* sleep current, GATE low, IN held low and then high
op
let sleep_low = -i(vsupply) * 1e9
set sleep_low = "$&sleep_low"
let supply = @vsupply[dc]
alterparam in_base = $&supply
reset
op
let sleep_high = -i(vsupply) * 1e9
set sleep_high = "$&sleep_high"

* Each run opens a plot of its own, so the figures come back from variables.
let swing_least = $swing_100
if $swing_250 < swing_least
  let swing_least = $swing_250
end
let first_least = $first_100
foreach value $first_250 $first_444
  if $value < first_least
    let first_least = $value
  end
end
let held_most = $held_100
foreach value $held_250 $held_444
  if $value > held_most
    let held_most = $value
  end
end
let sleep_most = $sleep_low
if $sleep_high > sleep_most
  let sleep_most = $sleep_high
end

echo "out_swing_pct = $&swing_least"
echo "swing_100_pct = $swing_100"
echo "swing_250_pct = $swing_250"
echo "duty_100_pct = $duty_100"
echo "duty_250_pct = $duty_250"
echo "clk_swing_pct = $clk_swing_444"
echo "clk_edge_ps = $clk_edge_444"
echo "first_high_pct = $&first_least"
echo "held_pct = $&held_most"
echo "sleep_in_low_na = $sleep_low"
echo "sleep_in_high_na = $sleep_high"
echo "sleep_na = $&sleep_most"
.endc

.end
