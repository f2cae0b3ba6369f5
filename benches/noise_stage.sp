* SAFRO ring stage held at its switching point, noise current into its output

.include ../spice/safro_rail.spice
.include ../spice/safro_ring.spice

* vc is the trim to 200 MHz and next_high the level of NEXT (0 or 1), both set by the noise command;
* middle is found by the op below
.param vdd=1.8 vref=1.55 vc=0.9 middle=0.5 next_high=0

vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 1k
vcontrol vc 0 {vc}
xrail vdd vref vring 0 0 safro_rail

* switching point
* A stage with its input, output and NEXT tied settles where a ring would sit with every node equal.
xself middle middle middle vring vc 0 safro_ring_stage

* stage under test
* Input and output are held at the switching point, and the output's noise current reaches noise_out
* through a 1 ohm transresistance. In the ring NEXT is low while OUT falls and high while it rises, so
* the command runs both.
vinput input 0 {middle} ac 1
enext next 0 vring 0 {next_high}
xstage input output next vring vc 0 safro_ring_stage
vsense output held 0
vhold held 0 {middle}
hsense noise_out 0 vsense 1

.control
* KLU breaks .noise.
option sparse
op
let middle = v(middle)
alterparam middle = $&middle
reset
noise v(noise_out) vinput dec 20 100k 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
