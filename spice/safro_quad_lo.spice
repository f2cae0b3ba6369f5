* SAFRO quadrature LO, four 25% pulses from OUT0 to OUT3

.subckt safro_quad_lo_gate VDD A B LO VSS
* LO is A and not B, made as NOR(not A, B) and two buffer stages. B's rise reaches PULSE one stage
* sooner than A's, and the sizes below trim that lead to a gap of about 11 ps at tt.

* complement of A
* 2.8 um each to hold down mismatch. In an earlier sizing with 1.4 um, this inverter's delay spread
* over 39 to 46 ps in the ten slow samples.
XPINV AB A VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XNINV AB A VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* NOR of AB and B
* The stack is lvt so that LO's rise path tracks the nfet fall path across corners. In an earlier
* sizing a standard 2 um stack gave a gap of 4.6 ps at tt and 22.7 ps at slow, and an lvt one -1.6
* and 5.2 ps. Its width sets the gap.
XPB STACK B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
XPA PULSE AB STACK VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
* fall path, first stage
XNB PULSE B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* holds PULSE low once A has fallen
XNA PULSE AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer
XP1 PULSEB PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XN1 PULSEB PULSE VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* output stage, 100 fF
* The pull-up is oversized because a standard pfet slows more than the nfet at slow, and LO's rise
* is the late side of the gap. At 12 um, over the same 6 um pull-down, its rise took 11.4 ps longer
* than the fall at tt and 25.8 ps longer at slow.
XP2 LO PULSEB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XN2 LO PULSEB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends safro_quad_lo_gate

* Each OUT is A of one gate and B of the one before, so all four see the same load.
.subckt safro_quad_lo VDD OUT0 OUT1 OUT2 OUT3 LO0 LO1 LO2 LO3 VSS
XGATE0 VDD OUT0 OUT1 LO0 VSS safro_quad_lo_gate
XGATE1 VDD OUT1 OUT2 LO1 VSS safro_quad_lo_gate
XGATE2 VDD OUT2 OUT3 LO2 VSS safro_quad_lo_gate
XGATE3 VDD OUT3 OUT0 LO3 VSS safro_quad_lo_gate
.ends safro_quad_lo
