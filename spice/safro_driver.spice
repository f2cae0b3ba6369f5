* SAFRO output driver for 30 fF

.subckt safro_driver VDD IN OUT VSS

* first stage
* The shifter's output rises through a weak pfet and falls through the lvt pair, so this stage
* is kept small to speed the slow rise, with a near-midpoint trip.
* light load on the shifter
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equal width, trip just under VDD/2
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* fanout of about 3 into 30 fF
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* balanced edges with XP2
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
