* Sources, oscillator and loads shared by the whole-top benches


* supply with its ramp and ripple, 1 ohm
Vsupply supply_dc 0 pwl(0 {start * vdd} 1n {start * vdd} {1n + ramp} {vdd})
Vripple supply supply_dc pulse({-ripple / 2} {ripple / 2} {phase} 0.2n 0.2n {25n - 0.2n} 50n)
Rsupply supply vdd 1

* reference and control, 1 kohm each
Vreference reference 0 pwl(0 {vref} 1n {vref})
Rreference reference vref 1k
Vcontrol control 0 pwl(0 {vc} 1n {vc})
Rcontrol control vc 1k

* EN through 1 kohm from the node enable, which each bench drives itself
Renable enable en 1k

xdut vdd 0 vref vc en out rdy safro
Cload out 0 30f
Cready rdy 0 10f

* release from the all-equal state
.ic v(xdut.p1) = {kick}
