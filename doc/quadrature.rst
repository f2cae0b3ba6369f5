Quadrature version
==================

SAFRO-Q is the N-path receiver's LO: four SAFRO rings on one follower-made rail and one Vc, coupled by MIM
capacitors so that they lock 18 degrees apart. Four taps, one per ring, give OUT0 to OUT3 at 0, 90, 180 and 270
degrees, and four AND-NOT gates turn them into the four 25% pulses LO0 to LO3. Everything here is schematics
with estimated wire loads (benches/quad_wires.spice). The configuration is signoff/safro_quad.toml, whose rows
are the product's own and none is locked.

How the phases come about
-------------------------

A five-stage ring gives its nodes on a 72 degree grid: node 3 lags node 1 by 72 degrees, node 5 by 144, node 2 by
216 and node 4 by 288. Each node of ring A is joined to the same node of ring B by one capacitor, and so on to
ring D, whose node k is joined to ring A's node k+2. Around the loop the capacitors therefore ask for 72 degrees,
and they share it out evenly, so each ring lags the one before by 18 degrees and the 20 nodes sit 18 degrees apart.
The taps are A.P1, B.P3, C.P5 and D.P2, which land at 0, 72 + 18, 144 + 36 and 216 + 54 degrees. Each ring is
instanced with its ports rotated so that the tap is the ring's P5, which carries the output path, and the four other
nodes carry copies of the path's input devices.

The same loop also holds a second mode with each ring 72 degrees ahead of the one before, in which all four taps
fall together. A quadrature error near 90 degrees, or rings at different frequencies, is that mode or no mode at
all, and every quadrature bench says so in its log and prints ``wrong_mode``.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Ports
     - Contents
   * - safro_quad_rail
     - VDD VREF VRING VSS
     - safro_rail's circuit for four rings: 32 fingers of nfet_01v8_lvt 10/0.5 as the follower, R_F of 186 ohm,
       C_F 29.1 pF and C_D 36.4 pF, each of cap_mim_m3_2 stacked over cap_mim_m3_1
   * - safro_quad_ring (four)
     - as safro_ring
     - safro_ring's stage at twice its widths, with copies of the output path's input on four nodes
   * - safro_couple
     - A1..A5 B1..B5 C1..C5 D1..D5
     - 20 cap_mim_m3_1 of 8.5 x 8.5 um (about 151 fF), the twist inside; every node sees exactly two
   * - safro_quad_shifter, safro_quad_driver (four each)
     - as safro_shifter and safro_driver, with the shifter's other output OUTB
     - the path timed from the tap's fast rise through the pair's 10/0.18 input device, the driver on OUTB
   * - safro_quad_lo
     - VDD OUT0..OUT3 LO0..LO3 VSS
     - four matched gates, LOk = OUTk and not OUT(k+1): a NOR of OUTk's complement and OUT(k+1) with an lvt
       pull-up stack, then a two-stage buffer into 100 fF
   * - safro_quad
     - VDD VSS VREF VC OUT0..OUT3 LO0..LO3
     - the blocks and their wires

LOk rises on OUTk's rise and falls on OUT(k+1)'s rise, so both its edges come from the rising edges that the
output paths keep clean, and OUT's duty does not enter. LOk's fall passes one gate fewer than LO(k+1)'s rise, and
the gates are sized so that the fall arrives a few ps first, which leaves a small gap between neighbouring pulses.

Benches
-------

Every bench but quad_modes releases the array with every ring in the same state, each is one short transient a
corner and sample, and each prints ``name = value`` lines.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it runs
   * - quad_osc
     - Vc = 0.9 V from a 20 ns supply ramp, 300 ns: frequency, the four links, the quadrature error, LO width and
       gap, OUT duty, swing, power, the time to OUT0's settled period and to every link's lock
   * - quad_edges
     - trimmed to within 5% of 100 MHz: the same figures there, with 10 mismatch samples at slow; f, the mode
       and VRING at Vc = 0.4 and 1.4 V
   * - quad_modes
     - one 1.5 us transient: the other mode's state at Vc = 0.9 V, Vc to 0.4 V, the step to 1.4 V and back,
       and a brown-out of VDD to 1.3 V for 40 ns, each judged at the end of its 300 ns segment
   * - quad_supply
     - Vc = 0.9 V at 1.62, 1.80 and 1.98 V: pushing and the quadrature error
   * - quad_clock
     - trimmed to within 5% of 200 MHz, then the specification's ripple at three phases against OUT0: OUT0's
       period deviation and the quadrature error's peak
   * - quad_path
     - one shifter and driver on a fixed ring-shaped tap, the delay's spread over 10 samples at 100 and 250 MHz
   * - quad_lo
     - the LO gates on four drivers' outputs a quarter period apart, at 100 and 250 MHz
   * - quad_rail
     - the rail under the four rings' current: level, load, line, step, one edge's dip and the ramp's settling

``make quad-long`` runs what CI does not (sweeps/quad_long.toml): 30 samples at tt, slow and fast with both band
edges trimmed, eight seeded random starts, the ripple at ten phases and the tuning sweep.

Results
-------

The figures below come from ``signoff run signoff/safro_quad.toml`` on commit 0bab6df, "the quadrature sign-off
run", on the schematics. The run ends SIGNOFF OPEN: every row that misses is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 22

   * - Row
     - Bench
     - tt
     - slow
     - fast
     - Limit
   * - f at Vc = 0.9 V (MHz)
     - quad_osc
     - 195.7
     - 70.7, unlocked
     - 247.6
     - 100 to 250 at tt
   * - wrong mode after a supply ramp
     - quad_osc
     - 0
     - 1
     - 0
     - 0
   * - starts that miss 18 ± 3 degrees within 300 ns
     - quad_modes
     - 0
     - 1 of 4
     - 0
     - 0
   * - quadrature error at Vc = 0.9 V (deg)
     - quad_osc
     - 0.007
     - 166.4, unlocked
     - 0.003
     - 0.5 or less
   * - quadrature error at the band's bottom (deg)
     - quad_edges
     - 0.004
     - 0.015
     - 0.004
     - 0.5 or less
   * - quadrature error, worst supply (deg)
     - quad_supply
     - 0.075
     - 0.082
     - 0.136
     - 0.5 or less
   * - quadrature error in 10 samples at the bottom (deg)
     - quad_edges
     -
     -
     - 0.72 to 3.55, sigma 1.01
     - 2 or less, sigma 0.5 (stretch)
   * - quadrature error's peak under the ripple (deg)
     - quad_clock
     - 0.23
     - 0.54
     - 0.13
     - 1 or less
   * - LO width at Vc = 0.9 V (% of period)
     - quad_osc
     - 24.84 to 24.85
     - 10.1 to 38.1, unlocked
     - 24.86
     - 24 to 26
   * - LO width at the bottom (% of period)
     - quad_edges
     - 24.92
     - 24.85 to 24.86
     - 24.94 to 24.95
     - 24 to 26
   * - LO width in 10 samples (% of period)
     - quad_edges
     -
     -
     - 24.22 to 25.95
     - 22.5 to 27.5
   * - LO gap at Vc = 0.9 V (ps)
     - quad_osc
     - 7.8 to 8.0
     - 14.7 to 1976, unlocked
     - 5.5 to 5.6
     - 0 to 30
   * - LO gap in 10 samples (ps)
     - quad_edges
     -
     -
     - 1.1 to 9.7
     - 0 to 30
   * - f at Vc = 0.4 V (MHz)
     - quad_edges
     - 16.4
     - 10.0
     - 22.9
     - 90 or less
   * - f at Vc = 1.4 V (MHz)
     - quad_edges
     - 305.0
     - 228.5
     - 378.3
     - 275 or more
   * - VRING at Vc = 1.4 V (V)
     - quad_edges
     -
     - 0.959
     -
     - 0.90 or more at slow
   * - supply pushing, 1.62 to 1.98 V (%)
     - quad_supply
     - 0.30
     - 0.54
     - 0.10
     - 2 or less
   * - OUT0's period deviation under the ripple (%)
     - quad_clock
     - 0.09
     - 0.23
     - 0.03
     - 2 or less
   * - OUT0 settled after the ramp (ns)
     - quad_osc
     - 139.8
     - not settled
     - 58.6
     - 100 or less
   * - every link locked after the ramp (ns)
     - quad_osc
     - 145.4
     - not settled
     - 62.8
     - 300 or less
   * - ring-node swing at Vc = 0.9 V and at the bottom (% of VRING)
     - quad_osc, quad_edges
     - 104.2, 104.6
     - 108.5, 105.0
     - 102.4, 103.9
     - 80 or more
   * - OUT duty at Vc = 0.9 V (%)
     - quad_osc
     - 51.9
     - 47.5 to 55.0, unlocked
     - 50.4
     - 42 to 58
   * - OUT duty in 10 samples at the bottom (%)
     - quad_edges
     -
     -
     - 51.3 to 53.2
     - 42 to 58
   * - supply power at 200 MHz (mW)
     - quad_clock
     - 1.84
     -
     -
     - 2 or less at tt
   * - one output path's delay sigma, 100 and 250 MHz (ps)
     - quad_path
     - 5.91, 2.72
     - 4.48, 3.01
     - 6.76, 2.86
     - 8.3 and 3.3 (stretch)

At tt and fast the array runs in the wanted mode in every bench, and every row but the start time is met. The
quadrature error stays in the hundredths of a degree nominally, because the four rings, paths and gates are
identical and every node carries the same load. The start time misses at tt because the array powers up in the
other mode, running at 71 MHz, and only leaves it near 150 ns (Design failures, "Lock time from paired edges
only"). At slow the same power-up is still unlocked at 300 ns, the start from the other mode's state stays
unlocked, and the top of the band reaches only 228.5 MHz. Started from a powered rail with every ring equal, the
array locks at slow as well (quad_edges, quad_supply and quad_clock). The mismatch samples at fast miss 2 degrees
in four of ten (3.55 degrees at most), and since one output path spreads at most 6.8 ps (0.24 degree at 100 MHz)
the array's own mismatch dominates. These rows, the watchdog, and the layout with its area row are listed in signoff/pending for the work
on corners and layout.

Power at 200 MHz is 1.84 mW at tt. The LO gates take about 0.5 mW of it (quad_lo bench) and the four output paths
about 0.4 mW (quad_path bench).

CPU time
--------

One quad_osc run of 300 ns costs about 62 CPU seconds at tt with a 10 ps step (``signoff sim``, one thread). The
whole quadrature sign-off run took 2,252 CPU seconds (37 min 17 s user and 15 s system) and 7 min 11 s on 8 cores,
against the plan's 3,000, while ``make quad-long`` finished its last runs beside it. quad_modes' 1.5 us transient at three
corners is the largest part. The supply deck and the mismatch samples run at a 20 ps step, which costs about 0.1
degree of interpolation in the quadrature error against 0.01 degree at 10 ps (quad_osc at tt, one ``signoff sim``
run each).

Long runs
---------

``make quad-long`` on commit aa052aa ran the rest outside CI. Its samples take a 20 ps step, like CI's.

Thirty mismatch samples at each corner, with each band edge trimmed to within 5% (quad_band):

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - Corner
     - Edge
     - Quadrature error, largest and sigma (deg)
     - LO width and gap (% of period, ps)
     - OUT duty (%)
   * - tt
     - 100 MHz
     - 3.17, 0.70
     - 24.10 to 25.77, 0.59 to 14.48
     - 51.4 to 53.4
   * - tt
     - 241.3 to 241.8 MHz
     - 1.79, 0.42
     - 24.26 to 25.30, 0.79 to 14.65
     - 51.3 to 52.5
   * - slow
     - 100 MHz
     - 2.94, 0.68
     - 24.07 to 25.64, 3.05 to 25.00
     - 52.6 to 54.4
   * - slow
     - 237.6 to 241.5 MHz
     - 2.56, 0.53
     - 24.01 to 25.14, 3.05 to 25.02
     - 52.6 to 54.2
   * - fast
     - 100 MHz
     - 3.55, 0.78
     - 24.06 to 25.95, 0.47 to 10.52
     - 51.0 to 53.3
   * - fast
     - 241.5 to 241.9 MHz
     - 1.93, 0.46
     - 24.28 to 25.40, 1.09 to 10.82
     - 49.7 to 51.1

The quadrature error's sigma sits at 0.68 to 0.78 degree at the band's bottom and 0.42 to 0.53 degree at its top,
against the plan's 0.5, and the largest error is at fast and 100 MHz, so CI's 10 samples run at fast. Every LO
pulse stays inside 22.5 to 27.5% and every gap inside 0 to 30 ps, though the smallest gap is 0.47 ps. One fast
sample at 100 MHz has a link 3.4 degrees from 18 and counts as a wrong mode in quad_band's log, a mismatch error
rather than the other mode. At slow the trim for the top edge needed Vc of 1.52 to 1.60 V, beyond the specified
1.4 V, and stopped within 5% of 250 MHz at 237.6 to 241.5 MHz, because the array reaches only 228.5 MHz at 1.4 V
there. At tt and fast the top edge's trim stopped near 241.5 MHz, inside the 5% it allows. The duty column gives
the lowest and highest duty of any output in any sample.

Eight seeded random starts at each corner (quad_starts, every ring node drawn between 0 and 1 V with Vc = 0.9 V)
all ended in the wanted mode within 300 ns, with the links 0.25, 0.24 and 0.37 degree from 18 at tt, slow and
fast. Random starts therefore do not find the other mode, which only the start in its own state and the power-up
reach.

The ripple at ten phases over one period at 200 MHz (quad_ripple) gives OUT0's period deviation at 0.11, 0.23 and
0.08% and the quadrature error's peak at 0.28, 0.46 and 0.17 degree at tt, slow and fast, against CI's three
phases at 0.09, 0.23 and 0.03% and 0.23, 0.54 and 0.13 degree.

The tuning sweep (quad_tune), f in MHz at Vc = 0.4, 0.5, ... 1.4 V:

======  ==================================================================
corner  f (MHz)
======  ==================================================================
tt      16.4 19.9 40.1 88.9 146.8 195.7 231.1 256.9 276.7 292.3 304.9
slow    10.0 11.1 20.8 55.4 104.1 144.9 173.0 192.9 207.8 219.3 228.5
fast    22.9 32.2 66.7 127.8 192.8 247.6 288.7 319.4 343.3 362.6 378.3
======  ==================================================================

The quadrature error stays under 0.06 degree at every point of the sweep, and every link within 1.1 degrees of
18, down to Vc = 0.4 V.
