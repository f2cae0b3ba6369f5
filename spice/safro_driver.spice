* SAFRO output driver for 30 fF, with its hold and the logic's clock

.subckt safro_driver VDD IN GATE OUT CLK VSS

* Three inversions, so OUT rises on the shifter's fall, the edge pulled by the lvt pair. The
* shifter's slow pMOS rise reaches only OUT's falling edge.

* first stage
* high trip, catches the shifter's fall early and keeps that edge's supply step small
XP1 MID1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fast enough on the shifter's slow rise to keep OUT's duty flat across the band
XN1 MID1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, NAND of MID1 and GATE
* GATE low holds MID2 high and OUT low. GATE only changes while OUT is low, when MID1 is low and
* MID2 already high, so neither of its edges reaches OUT. In sleep one pull-up of the two is on
* whatever state the shifter froze in, and the stack is off, so nothing fights.
* 2 um so that it stacks over the MID1 nfet in one column, and a lighter MID1 rises sooner on
* the timing edge
XP2 MID2 MID1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, only holds MID2 high while GATE is low
XPG MID2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the old single 2/0.15 each, keeps MID2's fall on the timing edge as fast
* MID1 to MID2 took 29.8 ps against the single device's 32.6 ps (driver alone, 250 MHz, tt). The MID1
* device sits at MID2 and the GATE device at VSS, so the stack's middle node waits discharged.
XN2 MID2 MID1 STACK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNG STACK GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* fanout of about 3 into 30 fF on the rising edge
XP3 OUT MID2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half as strong, OUT's fall sets only the duty
XN3 OUT MID2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock for the logic, one inversion of IN, so in phase with OUT
* Minimum size, because every bit of gate on IN slows the shifter's edge that times the period.
* It is not gated and keeps running while OUT is held.
XPC CLK IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC CLK IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
