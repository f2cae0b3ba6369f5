* SAFRO five-stage N-starved ring

.subckt safro_ring_stage IN OUT NEXT VRING VC VSS
* 7.5/0.35 lvt, overdrive on a 1.0 V rail
* The pull-up is lvt because pfet_01v8 reached only 173.0 MHz at slow and Vc = 1.4 V. It was widened
* once the drawn ring's wires came out at about 8 fF a node against the 2.5 fF estimate, so that the
* top of the band at slow keeps its margin after extraction.
XPULLUP OUT IN VRING VRING sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 4 um lvt, lifts the top of the band
* Its gate only reaches VRING, about 1.0 V, so a standard device stops the stack growing before
* Vc = 1.4 V. At 5 um the lvt device lifts the top no further and only adds node load.
XPULLDOWN OUT IN STARVED VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving path
* 1.6/0.5 lvt, straightens the tuning curve
* The low threshold brings the knee down to about Vc = 0.5 V at tt, and the long channel keeps the current
* near linear in Vc. The width sets Vc = 0.9 V inside the band at tt (244 MHz) while f at 1.4 V
* stays above 275 MHz at slow (280 MHz), and 1.8 um already ran at 260 MHz at tt.
XSTARVE STARVED VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.42/8 floor, sets the bottom of the range at Vc = 0.4 V
* The floor device is always on with its gate on VRING and keeps the ring running when the starving
* device is below threshold.
XFLOOR STARVED VRING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass of the starving path
* NEXT is the following stage's output. While OUT rises, NEXT is still high, so the pull-down is not
* starved and the stage trips only once IN has fallen near mid-rail rather than within a Vt of VRING.
* Once OUT has fallen through the next stage's trip, NEXT rises and finishes the fall at full current.
* Without it the nodes swung only 55% of VRING at 100 MHz at fast. Minimum size, because its overlap
* with the pull-up while IN falls slows the rising edge.
XBYPASS STARVED NEXT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends safro_ring_stage

* copy of the shifter's input
* Keep these four devices equal to the input of safro_shifter, or P5 stops matching P1 to P4.
.subckt safro_ring_dummy IN VRING VSS
* complement inverter pull-up
XCOPYUP COPY IN VRING VRING sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* complement inverter pull-down
XCOPYDOWN COPY IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* In the shifter both drains go to VDD-swing nodes. Here they are tied to VSS, which keeps the gate
* load and leaves out only the small drain overlap.
* gate on the complement
* Left at XNA's 2 um where the shifter's XNO is 1.5 um. It loads only COPY, not the ring node.
XCOPYPAIRB VSS COPY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate on IN
XCOPYPAIR VSS IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends safro_ring_dummy

.subckt safro_ring VRING VC P1 P2 P3 P4 P5 VSS
XSTAGE1 P1 P2 P3 VRING VC VSS safro_ring_stage
XSTAGE2 P2 P3 P4 VRING VC VSS safro_ring_stage
XSTAGE3 P3 P4 P5 VRING VC VSS safro_ring_stage
XSTAGE4 P4 P5 P1 VRING VC VSS safro_ring_stage
XSTAGE5 P5 P1 P2 VRING VC VSS safro_ring_stage

* shifter copies on P1 to P4
* P5 drives the real shifter.
XDUMMY1 P1 VRING VSS safro_ring_dummy
XDUMMY2 P2 VRING VSS safro_ring_dummy
XDUMMY3 P3 VRING VSS safro_ring_dummy
XDUMMY4 P4 VRING VSS safro_ring_dummy
.ends safro_ring
