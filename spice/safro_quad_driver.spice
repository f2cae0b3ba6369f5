* SAFRO quadrature output driver for 40 fF

.subckt safro_quad_driver VDD IN OUT VSS

* Three inversions, so OUT rises on the shifter's OUTB fall, which XNA pulls on the tap's fast rise.
* Devices that only move OUT's fall are sized for the duty.

* first stage
* XP1's threshold times MID1's rise. At 2.5 um it alone gave 1.35 ps of delay sigma at 250 MHz
* (quad_path bench at slow, 20 samples, mismatch on XP1 only).
XP1 MID1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* low trip, catches OUTB's slow rise early
XN1 MID1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage
* MID2's rise, OUT's fall only
XP2 MID2 MID1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 MID2 MID1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* fanout of about 3 into 40 fF on the rising edge
XP3 OUT MID2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* OUT's fall, duty only
XN3 OUT MID2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends
