* The quadrature top with its wire estimates, reference and loads, for every quadrature bench
* Each bench brings its own supply source (Vsupply to node supply) and control source (Vcontrol to node control).

.include quad_wires.spice

Rsupply supply vdd 1

* reference and control, 1 kohm each
Vreference reference 0 pwl(0 {vref} 1n {vref})
Rreference reference vref 1k
Rcontrol control vc 1k

xdut vdd 0 vref vc out0 out1 out2 out3 lo0 lo1 lo2 lo3 safro_quad
* The wire loads reach the top's inner nets by their flattened names.
xwires xdut.vring xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.a5 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.b5
+ xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5
+ xdut.shiftedb0 xdut.shiftedb1 xdut.shiftedb2 xdut.shiftedb3 out0 out1 out2 out3 lo0 lo1 lo2 lo3 0 safro_quad_wires

* OUT drives 30 fF beside the LO gates, and each LO 100 fF
Cout0 out0 0 30f
Cout1 out1 0 30f
Cout2 out2 0 30f
Cout3 out3 0 30f
Clo0 lo0 0 100f
Clo1 lo1 0 100f
Clo2 lo2 0 100f
Clo3 lo3 0 100f
