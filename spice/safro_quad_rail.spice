* SAFRO quadrature ring rail, one follower for four rings
.subckt safro_quad_rail VDD VREF VRING VSS

* reference filter
* 186 ohm, so R_F C_F is 5.4 ns rather than safro_rail's 11 ns. The follower's gate kicks VG by 31 to
* 42 mV during the supply ramp, and the kick drains through R_F and the reference's 1 kohm. With C_F
* 2.7 times safro_rail's, 382 ohm left VRING more than 5 mV off for 105 ns after the ramp at slow under
* 0.1 mA. The pole with the 1 kohm source still sits lower than safro_rail's.
XRFILTER VREF VG VSS sky130_fd_pr__res_high_po w=5.73 l=2
* 29.1 pF in stacked pairs, 21.8x the follower's Cox W L of 1.33 pF
* VG sits on the shared met4 plate between VSS on met3 and met5, so the cap_mim_m3_2 half is written
* with its ports the other way round.
XCFILTER1M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER1M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER2M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER2M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER3M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER3M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER4M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER4M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER5M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER5M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER6M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER6M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER7M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER7M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCFILTER8M3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFILTER8M4 VSS VG sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* follower
* The body is the source, in an isolated p-well inside a deep n-well on VRING.
* 32 fingers of 10/0.5 hold VRING at 0.936 V at slow under 0.7 mA. At L = 1 um, 40 fingers gave about
* the same VRING, and with C_F at 20 times that gate VRING took 177 ns to settle after the ramp at slow.
* The short channel costs line regulation, 4.8 to 5.2 mV against about 4 mV at L = 1 um.
* Every drain strip is shared, and so is every source strip but the two outer ones.
XFOLLOWER1 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=2.9 pd=10.29 ps=20.58
XFOLLOWER2 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER3 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER4 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER5 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER6 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER7 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER8 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER9 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER10 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER11 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER12 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER13 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER14 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER15 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER16 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER17 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER18 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER19 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER20 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER21 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER22 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER23 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER24 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER25 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER26 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER27 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER28 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER29 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER30 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER31 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
XFOLLOWER32 VDD VG VRING VRING sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=2.9 pd=10.29 ps=20.58

* deep n-well to substrate
* No diode here, as in safro_rail: Magic extracts none from a deep n-well, so the drawn well reaches
* the simulations as its extracted capacitance to VSS.

* decoupler
* 36.4 pF in stacked pairs, a 150 fC ring edge dips VRING by 4.6 mV at fast
XCDECOUPLE1M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE1M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE2M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE2M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE3M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE3M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE4M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE4M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE5M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE5M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE6M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE6M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE7M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE7M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE8M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE8M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE9M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE9M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCDECOUPLE10M3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDECOUPLE10M4 VSS VRING sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* bleed
* Four 25 um segments, 103 kohm for 10 uA
XRBLEED1 VRING BLEED1 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRBLEED2 BLEED1 BLEED2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRBLEED3 BLEED2 BLEED3 VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRBLEED4 BLEED3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25

.ends safro_quad_rail
