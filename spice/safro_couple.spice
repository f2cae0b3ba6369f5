* SAFRO-Q coupling capacitors with the twist

.subckt safro_couple A1 A2 A3 A4 A5 B1 B2 B3 B4 B5 C1 C2 C3 C4 C5 D1 D2 D3 D4 D5
* Every node sees exactly two capacitors, so every node carries the same load.
* 8.5/8.5 um, about 151 fF each
* The other mode (each ring 72 degrees ahead of the one before) is stable too, and only a narrow range of
* coupling brings the array back from it at tt within 300 ns (quad_modes bench). With today's ring only this
* side came back among 8, 8.5, 9 and 9.5 um. Weaker coupling settles in a mode whose links alternate near -17
* and -127 degrees, and stronger coupling leaves the rings unlocked.
* A to B
XAB1 A1 B1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XAB2 A2 B2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XAB3 A3 B3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XAB4 A4 B4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XAB5 A5 B5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* B to C
XBC1 B1 C1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XBC2 B2 C2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XBC3 B3 C3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XBC4 B4 C4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XBC5 B5 C5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* C to D
XCD1 C1 D1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD2 C2 D2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD3 C3 D3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD4 C4 D4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD5 C5 D5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* twist, D's node k to A's node k+2
XDA1 D1 A3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XDA2 D2 A4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XDA3 D3 A5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XDA4 D4 A1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XDA5 D5 A2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends safro_couple
