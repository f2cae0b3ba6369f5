* SAFRO quadrature level shifter, VRING to VDD

.subckt safro_quad_shifter VDD VRING IN OUT OUTB VSS

* skewed complement on VRING
* strong pull-up, high trip
XPI INB IN VRING VRING sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow and long, lifts the trip
XNI INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lvt input pair
* OUTB falls on IN's fast rise and times OUT, so XNA's threshold offset goes straight into the
* delay. At 2/0.15 the path's delay sigma was 14.0 ps at 100 MHz (quad_path bench at tt, 10
* samples). We use 1.8 um2 of gate, and keep L short so the device is wide enough to beat a strong
* XPA low on IN's ramp. Its gate is about 12 fF with the drain high against 2.1 fF before (gate
* charge deck at tt), and every other ring node carries a copy.
XNA OUTB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNO OUT INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled loads
* OUTB's rise on IN's slow fall sets OUT's fall, so XPA is strong for the duty. At 0.45 um OUT's
* duty was 63.1% at slow and 250 MHz.
XPA OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* weak, so XNO flips OUT early on IN's fall
* It only has to finish OUT's rise after OUTB has fallen. The 0.45/0.15 device of safro_shifter
* gave 57.6% duty at slow and 250 MHz against 56.7% with this one.
XPO OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
