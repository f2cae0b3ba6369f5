* SAFRO level shifter, VRING to VDD

.subckt safro_shifter VDD VRING IN OUT VSS

* skewed complement on VRING
* The trip sits above half of VRING, so INB rises early on the slow starved fall of IN. XNI is
* lvt because a standard nfet with its gate at VRING barely conducts at ss and 0 C, and INB then
* fell so late that XNO held OUT low for 0.7 ns after IN rose.
* strong pull-up, high trip
XPI INB IN VRING VRING sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow and long, lifts the trip
XNI INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lvt input pair
* about 5.6x the load's current at slow, drains at mid-supply
XNA OUTB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OUT's fall times every period. A narrower XNO leaves more of that fall's supply step to cancel
* the driver's, so OUT moves less under ripple.
XNO OUT INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled loads
* weak so the pair wins
XPA OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* matched to XPA
XPO OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

.ends
