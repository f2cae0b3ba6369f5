* SAFRO ring rail
.subckt safro_rail VDD VREF VRING VSS RUNB

* reference filter
* 1 kohm keeps R_F C_F near 11 ns. The follower's channel charge kicks VG by about 25 mV during the
* supply ramp, and a larger R_F stretches the rail's recovery past 50 ns.
XRFILTER VREF VG VSS sky130_fd_pr__res_high_po w=1.41 l=3.1
* 10.9 pF, over 20x the follower's Cox W L
XCFILTER1 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER2 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER4 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER5 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER6 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* header
* Two 20/0.15 fingers, 16.4 mV at 150 uA at slow. RUNB high cuts the follower's drain, so VRING
* drains through the bleed while C_F keeps its charge. Its leakage, 786 nA at fast, then sets the
* rail's sleep current. The wide fingers sit in another model bin and leak about a third more than
* eight of 5/0.15 with the same W (932 against 704 nA off at fast, bare pfets, signoff sim).
* Junction areas are the generated ones, sources on the outer strips.
XHEADER1 VD RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=3.3 as=6.2 pd=20.33 ps=40.62
XHEADER2 VD RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=3.3 as=6.2 pd=20.33 ps=40.62

* follower
* The body is the source, in an isolated p-well inside a deep n-well on VRING, to remove the body effect.
* Six 10/1 fingers, the most W L that C_F allows. Junction areas are the drawn ones: every drain
* strip is shared, and so is every source strip but the two outer ones.
XFOLLOWER1 VD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
XFOLLOWER2 VD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER3 VD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER4 VD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER5 VD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER6 VD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58

* deep n-well to substrate
* No XWELL here: Magic extracts no diode from a deep n-well (the kit's Magic technology makes ps2dn
* only from its photodiode layer), so the device failed LVS with 0 in the layout and 1 here. The
* drawn well, 12.4 um x 15.2 um (188.48 um2, 55.2 um), reaches the simulations as its extracted
* capacitance to VSS instead, and its leakage of a few fA is left out. The p-well to deep n-well
* junction has both sides on VRING.

* decoupler
* 9.1 pF, 40 fC edge under 5 mV
XCDECOUPLE1 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE2 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE4 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE5 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bleed
* Four 25 um segments, 103 kohm for 10 uA
XRBLEED1 VRING BLEED1 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRBLEED2 BLEED1 BLEED2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRBLEED3 BLEED2 BLEED3 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRBLEED4 BLEED3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25

.ends safro_rail
