* Sources, oscillator core and loads shared by the long sweeps, with the logic's outputs driven as VC is


* supply with its ramp and ripple, 1 ohm
Vsupply supply_dc 0 pwl(0 {start * vdd} 1n {start * vdd} {1n + ramp} {vdd})
Vripple supply supply_dc pulse({-ripple / 2} {ripple / 2} {phase} 0.2n 0.2n {25n - 0.2n} 50n)
Rsupply supply vdd 1

* reference and control, 1 kohm each
Vreference reference 0 pwl(0 {vref} 1n {vref})
Rreference reference vref 1k
Vcontrol control 0 pwl(0 {vc} 1n {vc})
Rcontrol control vc 1k

* rail on and gate open, as the logic holds them while it runs; its outputs sit on the rippled supply
Vrun run 0 0
Rrun run runb 1k
Rgate vdd gate 1k

xdut vdd 0 vref vc out runb gate clock reset safro_core
Cload out 0 30f
* the logic's clock and reset pins with their wires
Cclock clock 0 15f
Creset reset 0 10f

* release from the all-equal state
.ic v(xdut.p1) = {kick}
