* SAFRO output driver for 30 fF

.subckt safro_driver VDD IN OUT VSS

* Three inversions, so OUT rises on the shifter's fall, the edge pulled by the lvt pair. The
* shifter's slow pMOS rise reaches only OUT's falling edge.

* first stage
* high trip, catches the shifter's fall early and keeps that edge's supply step small
XP1 MID1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fast enough on the shifter's slow rise to keep OUT's duty flat across the band
XN1 MID1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
XP2 MID2 MID1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 MID2 MID1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* fanout of about 3 into 30 fF on the rising edge
XP3 OUT MID2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half as strong, OUT's fall sets only the duty
XN3 OUT MID2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
