* SAFRO-Q ring: safro_ring's stage at twice its widths

.subckt safro_quad_ring_stage IN OUT NEXT VRING VC VSS
* Every device is twice safro_ring's width. Each node also carries two coupling capacitors of about 151 fF and
* the output path's 10/0.18 input device, and the wider stage keeps their share of the node small and
* averages each device's offset over twice the area.
* 15/0.35 lvt
XPULLUP OUT IN VRING VRING sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 8/0.15 lvt
XPULLDOWN OUT IN STARVED VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starving path
* 3.2/0.5 lvt, 200 MHz at Vc = 0.9 V at tt with the coupling
XSTARVE STARVED VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
* two 0.42/8 floors in parallel, the bottom of the range at Vc = 0.4 V
XFLOOR1 STARVED VRING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFLOOR2 STARVED VRING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass of the starving path, gated by the following stage as in safro_ring
XBYPASS STARVED NEXT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends safro_quad_ring_stage

* copy of the output path's input
* Keep these four devices equal to the input of safro_quad_shifter, so that the tap matches the other nodes.
.subckt safro_quad_ring_copy IN VRING VSS
* complement inverter pull-up
XCOPYUP COPY IN VRING VRING sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* complement inverter pull-down
XCOPYDOWN COPY IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* Drains on VSS keep the gate load. The shifter's XNA also sees its drain fall across VDD while IN rises,
* which this copy leaves out.
* gate on the complement
XCOPYPAIRB VSS COPY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* gate on IN
XCOPYPAIR VSS IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends safro_quad_ring_copy

.subckt safro_quad_ring VRING VC P1 P2 P3 P4 P5 VSS
XSTAGE1 P1 P2 P3 VRING VC VSS safro_quad_ring_stage
XSTAGE2 P2 P3 P4 VRING VC VSS safro_quad_ring_stage
XSTAGE3 P3 P4 P5 VRING VC VSS safro_quad_ring_stage
XSTAGE4 P4 P5 P1 VRING VC VSS safro_quad_ring_stage
XSTAGE5 P5 P1 P2 VRING VC VSS safro_quad_ring_stage

* output path copies on P1 to P4
XCOPY1 P1 VRING VSS safro_quad_ring_copy
XCOPY2 P2 VRING VSS safro_quad_ring_copy
XCOPY3 P3 VRING VSS safro_quad_ring_copy
XCOPY4 P4 VRING VSS safro_quad_ring_copy
.ends safro_quad_ring
