* SAFRO VRING-low detector

.subckt safro_detect VDD VRING RSTB VSS

* UNDER is high while VRING is under the trip, and RSTB is its complement on VDD.

* sense
* 5/0.5, its threshold sets the trip and its width moves it little
XSENSE UNDER VRING VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.42/8 lvt, gate on VRING, so it sees only VDD - VRING once the rail runs and draws 0.55 uA at fast
XPULL UNDER VRING VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold while RSTB is low
* XPULL is off while VRING follows VDD up at power-up, and this device then keeps UNDER at VDD
* against XSENSE. It is lvt to win that fight below threshold, and its extra pull-up lifts the
* rising trip by 0.12 to 0.18 V, which is the hysteresis.
XHOLD UNDER RSTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* long, for low leakage in sleep
XP RSTB UNDER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong, keeps RSTB near VSS while the supply is low
XN RSTB UNDER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
