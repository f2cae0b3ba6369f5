# SAFRO

SAFRO is a supply-hardened, current-starved ring VCO on SKY130 for the core clock of a small RISC-V accelerator.
It tunes over 100 to 250 MHz and sits on the same 1.8 V rail as the processor's switching logic. The same ring
straight on that rail moves by up to 11.1% over the supply range, so SAFRO runs its ring from a rail of its own,
which cuts that to 0.55% at worst: an nfet_01v8_lvt source
follower, whose gate sits on a filtered 1.55 V reference, makes VRING (about 1.0 V), and the logic rail reaches
the ring only through the follower's output conductance. A cross-coupled level shifter brings the ring's swing back
to 1.8 V, and an inverter chain drives the 30 fF clock load.

```
 VREF 1.55 V --[ R_F ]--+-- VG            VDD 1.62 to 1.98 V
                        |                  |
                      C_F             follower (nfet_01v8_lvt, body on VRING)
                        |                  |
                       VSS        VRING ---+--- C_D 9.1 pF, bleed 10 uA
                                           |
 VC ---------------> [ ring: 5 N-starved stages P1..P5, each with a bypass gated by the next stage ]
                                           | P5
                 [ skewed VRING complement + level shifter ] --> [ driver ] --> OUT (30 fF)
```

Each ring stage is a pfet_01v8_lvt pull-up on VRING over an nfet_01v8_lvt pull-down, whose source goes to VSS
through the starving device on VC (a long nfet_01v8_lvt) and an always-on floor device. A small nfet_01v8 from the
starved node to VSS is gated by the following stage's output. While a stage's output rises, that bypass is still
on, so the stage trips only when its input has fallen near mid-rail, and once the next stage has tripped the
bypass finishes the fall at full current. Without it the strong pull-up tripped within a threshold of VRING at
small starved currents, and the ring nodes swung only about half of VRING at the bottom of the band at fast.

The pull-down and the starving device are both low-threshold. The pull-down's gate only reaches VRING, about
1.0 V, and with an lvt pull-down the stack's current keeps growing up to Vc = 1.4 V. The long lvt starving device
turns on at about 0.5 V at tt, so the band of 100 to 250 MHz takes 0.24 V of Vc there (0.67 to 0.91 V). Its
width of 1.6 um keeps Vc = 0.9 V inside the band at tt (244.4 MHz) while the top at slow stays at 280.0 MHz,
above the 275 MHz that the plan asks of a change to the ring. The largest over smallest Kvco over Vc = 0.5 to
1.3 V is 4.18 at tt, against a stretch goal of 2. It is set at the top of the curve by b, the part of the period
that the starved current does not set. The tune bench's fit of the extracted top's period against the starve-stage current (one ring stage's
schematic, swept in Vc) gives
b = 2.69 ns at tt, and 2:1 would need about 1.1 ns even with a current linear in Vc (Design failures, section
"Tuning curve far from 2:1").

The pull-up is a departure from the specification, which names pfet_01v8. At ss and 0 C a pfet_01v8's |Vt| is
close to the 1.0 V rail, and the first cut with a pfet_01v8 8/0.15 pull-up ran at only 173.0 MHz at Vc = 1.4 V at
slow, short of the specification's 250 MHz (Design failures, section "pfet_01v8 pull-up too slow at slow"). The
lvt pull-up has a cost. Its off-state leakage came close to the starved current at Vc = 0.4 V, so each stage
needs the always-on floor device, which holds the bottom of the range (18.7 MHz at Vc = 0.4 V at tt) and without
which the ring stalls there at slow. With the starving device on from about 0.5 V, the floor shapes the curve
only below that.

```
          VRING                 stage k: IN = Pk, OUT = Pk+1, NEXT = Pk+2
            |
   IN --| pull-up 7.5/0.35 lvt
            +---------- OUT
   IN --| pull-down 4/0.15 lvt
            +---------- STARVED -----------+-----------------------+
            |                              |                       |
   VC --| starve 1.6/0.5 lvt   VRING --| floor 0.42/8   NEXT --| bypass 0.42/0.15
            |                              |                       |
           VSS                            VSS                     VSS
```

## Results

The whole oscillator is drawn (layout/), and every row runs on a flat extraction (capacitance only) with every
block and the wires between them: osc, startup, enable and off on the whole top with its logic as transistors,
and the long sweeps on safro_core, the same drawn top without its logic, whose GATE and RUNB the benches drive.
The figures are from the enable's sign-off run, `make signoff` on commit 751f97f on 2026-12-26, which runs
`signoff run` on every configuration in signoff/. Corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, 0 C, high R
and C) and fast (ff, 1.98 V, 70 C, low R and C), with VREF at 1.55 V. The [SAFRO datasheet](doc/datasheet.rst)
gives every row with its limit and margin.

| figure | bench | tt | slow | fast | specification |
|---|---|---|---|---|---|
| frequency at Vc = 0.9 V (MHz) | osc | 244.5 | 185.7 | 297.3 | 100 to 250 at tt |
| frequency at Vc = 0.4 V (MHz) | tune | 18.7 | 13.1 | 18.2 | 100 or less |
| frequency at Vc = 1.4 V (MHz) | tune | 360.2 | 280.0 | 426.8 | 250 or more |
| Kvco at Vc = 0.9 V (MHz/V) | tune | 461 | 404 | 491 | |
| supply pushing, 1.62 to 1.98 V (%) | supply | 0.38 | 0.55 | 0.21 | 2 or less |
| period deviation under 50 mV ripple at 200 MHz (%) | clock | 0.26 | 0.48 | 0.14 | 2 or less |
| the ring node's period deviation, same runs (%) | clock | 0.06 | 0.15 | 0.02 | |
| OUT's falling-edge deviation, same runs (%) | clock | 0.85 | 2.05 | 0.38 | |
| OUT duty across the band, least and greatest (%) | tune | 49.0, 53.0 | 48.8, 55.1 | 49.8, 54.0 | 42 to 58 |
| OUT duty at 100 and 250 MHz (%) | edges | 49.1, 53.0 | 48.9, 55.1 | 49.9, 54.0 | |
| ring-node swing across the band, least (% of VRING) | tune | 103.5 | 106.3 | 101.2 | 80 or more |
| lowest VRING across the tuning range (V) | tune | | 0.957 | | 0.78 or more at slow |
| start-up after a 20 ns ramp, EN tied high (ns) | startup | 11.7 | 30.3 | 5.2 | 100 or less |
| supply power at 200 MHz, core (mW) | clock | 0.217 | 0.172 | 0.305 | 0.4 or less at tt |
| supply power at Vc = 0.9 V, whole top with its logic (mW) | osc | 0.372 | 0.229 | 0.589 | |
| model against transistors at Vc = 0.9 V (%) | model | 0.008 | 0.034 | 0.006 | 3 or less |
| phase noise at 1 MHz, estimate from .noise (dBc/Hz) | noise | -109.4 | | | -90 or less (stretch) |
| largest over smallest Kvco, Vc 0.5 to 1.3 V | tune | 4.18 | 4.80 | 4.18 | 2 or less at tt (stretch) |

Every row of the specification is met at every corner. The locked 10 mismatch samples at each of tt, slow and fast
trim the band's two edges, and duty there lies between 46.3 and 56.2%. The swing runs above 100% because each node
overshoots the rails slightly on its fast edges.

OUT rises on the shifter's falling output, which the lvt pair pulls down with its gates at VRING, through a chain
of three stages. The shifter's slow pMOS edge therefore times only OUT's fall, which moves 2.05% under the ripple
at slow but sets no period. The ripple figure of 0.48% at slow meets a stretch row of our own (ripple_budget, 0.5%
at every corner) by a thin margin, and the ring node alone accounts for 0.15% of it. The driver's hold and the
logic's clock inverter first lifted it to 0.53%, and a redraw that puts the clock inverter at the driver's input
brought it back (Design failures, section "OUT's period under the ripple after the hold"). The price of timing OUT
on the nMOS edge is a duty that climbs by 3.9 to 6.3% from 100 to 250 MHz, because the pMOS edge's extra delay is
a fixed time. Since the driver's second stage became a NAND with a 2/0.15 pull-up, nominal duty at 250 MHz at
slow is 55.1%, over the plan's 46 to 54% (duty_budget_250), and the worst locked mismatch sample runs 1.8% under
the specification's 58%. The logic's clock costs power: the whole top draws 0.372 mW at 244.5 MHz at tt, against
0.238 mW before the enable (osc bench on commit f4b71d0), so at 200 MHz the part with its logic draws about
0.33 mW against the specification's 0.4 mW and the plan's 0.25 mW.

### Supply rejection

The baseline bench runs the same drawn ring, shifter and driver with the ring's rail tied straight to VDD behind
the same 1 ohm, trims it to 200 MHz and measures it as the supply and clock benches do. SAFRO's pushing is taken
at Vc = 0.9 V, the baseline's at 200 MHz.
CI runs the baseline at tt only, to stay near its CPU budget, and `make baseline` runs it at every corner. The
figures below are from the enable's sign-off run, which ran it at every corner.

| figure | tt | slow | fast |
|---|---|---|---|
| supply pushing, SAFRO (%) | 0.38 | 0.55 | 0.21 |
| supply pushing, ring on VDD (%) | 11.08 | 8.85 | 10.85 |
| ratio | 29.5 | 16.0 | 50.8 |
| period deviation under the ripple, SAFRO (%) | 0.26 | 0.48 | 0.14 |
| period deviation under the ripple, ring on VDD (%) | 2.27 | 2.03 | 1.56 |
| ratio | 8.7 | 4.2 | 11.4 |

The rail takes out most of the pushing, and with OUT's rise timed by the shifter's nMOS-driven fall most of the
ripple too. On VDD the ring slows as the supply rises (212.2 MHz at 1.62 V and 190.1 MHz at 1.98 V at tt), as a
ring on a nearly constant starved current does when its swing grows with the supply. With the old ring's short
starving device the baseline moved by 3.65% at most (sign-off run of commit 6604feb).

### Blocks

Each drawn block and the top pass their own configuration (signoff/CELL.toml) in the same run: zero DRC errors in
KLayout and Magic, an LVS match, and one row on the block alone at every corner.

| cell | layout | size (um) | row of its own | tt | slow | fast |
|---|---|---|---|---|---|---|
| safro_rail | layout/safro_rail.tcl | 131.04 x 97.40 | VRING under the ring's largest current, 150 uA (V) | | 0.912 | |
| safro_ring | layout/safro_ring.tcl | 19.49 x 41.06 | ring-node swing across the band, least (% of VRING) | 103.5 | 106.1 | 101.3 |
| safro_shifter | layout/safro_shifter.tcl | 9.00 x 6.58 | shifter output swing at 100 and 250 MHz (% of VDD) | 100.7 | 101.2 | 100.2 |
| safro_driver | layout/safro_driver.tcl | 12.48 x 10.50 | OUT swing into 30 fF at 100 and 250 MHz (% of VDD) | 106.1 | 108.5 | 104.3 |
| safro_detect | layout/safro_detect.tcl | 9.96 x 11.39 | rising and falling trip (V) | 0.671, 0.532 | 0.682, 0.504 | 0.652, 0.528 |
| safro_ctrl | flow/, layout/safro_ctrl.tcl | 60.00 x 46.00 | setup slack at ss_100C_1v60 and ff_n40C_1v95, 5% derates (ns) | | 0.018 | 0.732 |
| safro_core | layout/safro_core.tcl | 131.04 x 146.90 | frequency at Vc = 0.9 V (MHz) | 244.4 | | |
| safro | layout/safro.tcl | 131.04 x 146.90 | frequency at Vc = 0.9 V (MHz) | 244.5 | | |

The logic sits in the core's free corner, so the top keeps the core's outline (0.0193 mm2). The rail's own rows
add the header's drop at 150 uA (13.3, 16.8 and 11.4 mV) and its sleep current (3.4 nA, 0.02 nA and 0.62 uA), and
the driver's add the hold, its clock output's swing and its sleep current (1.5 nA, 0.01 nA and 0.24 uA). After
that run the header was redrawn as two fingers of 20/0.15 in place of eight of 5/0.15, the same width in fewer
devices for the simulator, which gave 13.0, 16.4 and 11.2 mV and 4.1 nA, 0.01 nA and 0.79 uA (`signoff run
signoff/safro_rail.toml` on the working tree of commit b0aba4e); the wider fingers fall in a leakier model bin
at fast.

Faults planted in copies of the project check that the checks can fail. The ring's pull-up length typed 0.53 for
0.35 in its script, and the driver's or the logic's ground strap left out of the core or the top, are LVS
failures. A reference filter tied to VDD fails supply pushing, and starving devices drawn and written at 0.15 um in
place of 0.5 um run the ring at 336.0 MHz at Vc = 0.9 V at tt, above the band. Two rail slips are caught by rows of
the rail's own on a short deck (benches/vring.sp): with the follower's p-well tapped to VSS, VRING at Vc = 1.4 V
falls to 0.856 V at slow, under rail_headroom's 0.90 V, and with C_D returned to VDD a 50 mV supply step lifts
VRING by 47.4 mV at slow, over rail_step's 5 mV. Against the specification's rows that they were first aimed at
(supply pushing and start-up) the same slips stay inside the limits, at 0.97% and 59.8 ns at slow, so those two
entries remain listed misses in signoff/pending, and a release fails on them. The logic's synchroniser cut to one
register opens GATE an edge early, and the enable bench around the model fails on it (enable_failures). The
model's own planted slip, the rail term's sign flipped, fails the comparison of its pushing with the supply bench
(tests/test_model.py).

Still open, and listed in signoff/pending: those two listed misses, P5's wiring in the drawn top, 10.1% more than
the other ring nodes in the top's extraction in the sign-off run of commit 83fe61b (Design failures, section "P5
carries more wiring than the other ring nodes"), the top's LEF abstract, whose VDD, VSS and OUT pins a router
can't reach (lef_access), and the stretch goals that miss (Kvco ratio, the plan's duty
budgets at 100 and 250 MHz, the follower's line figure, the shifter bench's duty at 100 MHz at slow, and the
baseline's rows, which miss on purpose). The runs at the range crossings, the 30-sample mismatch runs at the band's
edges, the baseline at slow and fast and the model's long records are make targets outside CI, recorded in Crossings and long mismatch runs and
in Real-number model. The mismatch run after the enable (`make mismatch` on the extracted top of commit 4e46026,
30 samples a corner) keeps all 180 duty figures inside 42 to 58%, with its least margin thin: 57.09% at 250 MHz
at slow, where the mean is 55.07% and the sigma 0.97%.

## Enable

The accelerator stops its clock in sleep, so SAFRO has an enable. EN low cuts the rail's current and holds OUT
low; EN high starts the rail and ring and lets OUT through after a short count, always with a whole first high
phase. RDY tells the core that OUT is running. It falls on a falling edge of OUT, less than half a period before
the last rising edge of a stop.

| pin | direction | use |
|---|---|---|
| EN | input, VDD level | high runs the clock; it may change at any time and passes only through a two-flop synchroniser |
| RDY | output, VDD level | high while OUT runs. It changes on OUT's falling edges, so it rises less than half a period before OUT's first rising edge and falls less than half a period before its last. |

```
 VDD ---[ header pfet_01v8 2 x 20/0.15, gate RUNB ]-- VD --- follower --- VRING --+--> ring --> P5 --> shifter
                                                                                  |                      | shifted
                                         [ safro_detect: VRING low -> RSTB low ]  |     [ driver: MID1 --> NAND(MID1, GATE)
                                                            |                                  --> OUT ]
                                                            | RSTB              CLK [ minimum inverter on shifted ]
                                                            v                    |
 EN --> [ safro_ctrl: 2-flop sync, count of 2, GATE, RDY, busy; every flop on CLK's fall ] --> GATE, RDY,
         RUNB = not (EN or busy)
```

In sleep the header is off, so the follower's gate keeps its charge on C_F and VREF carries no current. VRING
decays through the ring and the bleed, the ring stops, and the VRING-low detector (safro_detect) holds the logic
in reset. The driver's second stage is a NAND of its input and GATE, so with GATE low MID2 is high and OUT low
whatever state the shifter's latch froze in, and no device fights another. On EN's rise the header turns on at
once (RUNB comes from EN through a NOR), the rail and ring start in a few ns, the detector releases the reset at
about 0.67 V, and the logic counts four falls of its clock (two to synchronise EN, two more) before GATE and RDY
rise together. The logic's clock is a minimum inverter of its own on the shifter's output, in phase with OUT, and
every register moves on its fall, so GATE changes only while OUT is low. On EN's fall RDY drops on the first fall
that sees it, GATE closes on the next, and RUNB turns the rail off one fall later. A wake during a stop starts a
fresh count once the stop is over.

The logic, rtl/safro_ctrl.sv, goes through the kit's stock OpenROAD flow for sky130_fd_sc_hd (flow/, `make ctrl`)
on a die of 60 x 46 um with a core of 40 um a side, the smallest that the platform's power grid fits, and no
decap cells, since each transistor costs simulation time at the top. GATE has half of the 444 MHz period (the
ring's top at fast) to reach the NAND, which the stock clock tree could not meet at ss, so every register is a
dfrtp_1 behind one clkinv_4 and no tree is built (Design failures, section "GATE's half period at ss with the
stock clock tree"). flow/netlist.py writes the flow's netlist as spice/safro_ctrl.spice (30 cells, 364
transistors), the logic's schematic for LVS and simulation, which the sign-off holds equal to the one just
built. The top places the flow's GDS on its own isolated substrate (81/53) beside the core, with its own ground
strap.

The long sweeps (tune with its samples, clock, edges, model, baseline, noise, supply, vring) run on safro_core,
the drawn top without its logic, with GATE and RUNB driven by the bench as VC is. The logic as transistors costs
six times as much in every run: a tune point took 66.1 CPU s on the top against 10.3 s on the core, and a ripple
phase 166.6 s against 26.1 s (tt, extracted, one ngspice thread each). osc, startup, enable and off run on the
whole top.

CI still misses its budget of 30 minutes and 11,000 CPU s on 8 cores. The clean-clone CI of commit ba9583e
took 2,006 s and 14,238 CPU s, and on 2 cores that would be near two hours. The budget is listed in signoff/pending (ci_budget), with its attempts in Design failures.

The figures below are from the enable's sign-off run (commit 751f97f). The enable bench starts the ring from rest
at Vc = 0.9 V and near both band edges (near 105 and 240 MHz, from the trim guesses' slopes), stops it with EN's fall at two
phases of OUT near the bottom and four near the top, and at fast four more at Vc = 1.4 V (427 MHz). Each wake
after a stop comes while the ring still runs, and the first of each run from a discharged rail.

| figure | bench | tt | slow | fast | limit |
|---|---|---|---|---|---|
| first OUT rise after EN, worst of Vc = 0.9 V and near both band edges (ns) | enable | 41.2 | 50.7 | 43.0 | 150 or less |
| shortest OUT high time around EN's edges (% of the settled one) | enable | 99.0 | 98.4 | 98.4 | 90 or more |
| shortest OUT low time around EN's edges (% of the settled one) | enable | 97.6 | 95.3 | 96.3 | 90 or more |
| OUT's highest point while stopped (% of VDD) | enable | 0.09 | 0.07 | 0.11 | 10 or less |
| RDY's rise ahead of OUT's first rise (ns) | enable | 1.41 | 0.95 | 0.64 | 0 or more |
| OUT's rising edges after RDY falls | enable | 1 | 1 | 1 | exactly 1 |
| header off after GATE closes (ns) | enable | 4.6 | 4.9 | 2.7 | 0 or more |
| supply current asleep, after a stop (uA) | off | 0.018 | 0.018 | 0.80 (before the header's redraw) | 1 at tt, 10 |
| supply current asleep, after a power-up with EN low (uA) | off | 0.0067 | 0.0015 | 0.91 (before the header's redraw) | 1 at tt, 10 |
| start-up after the supply ramp with EN tied high (ns) | startup | 11.7 | 30.3 | 5.2 | 100 (50, our own) |
| supply power of the whole top at Vc = 0.9 V (mW) | osc | 0.372 | 0.229 | 0.589 | 0.4 at tt (our own) |

The off bench takes the sleep current 1.0 to 1.2 us after EN falls, while VRING still decays; at fast the current
rises as VRING decays further. With the header as now drawn, the whole extracted top in the clean-clone CI run of
commit 1abad94 draws 0.020, 0.018 and 0.93 uA after a stop and 0.0074, 0.0015 and 1.11 uA after a power-up with EN
low at tt, slow and fast.

## Quadrature version

SAFRO-Q is the N-path receiver's LO: four SAFRO rings on one rail and one Vc, coupled by MIM capacitors so that
they lock 18 degrees apart, with one tap per ring at 0, 90, 180 and 270 degrees and four 25% pulses made from the
taps' rising edges. It is schematics with estimated wire loads so far, in its own configuration,
signoff/safro_quad.toml, whose rows are the product's own.

```
      VDD  VREF                                    VC (all four rings)
       |    |
 [ safro_quad_rail: one follower, stacked MIM ] -- VRING (shared)
       |
 ring A --Cc-- ring B --Cc-- ring C --Cc-- ring D --Cc (D's node k to A's node k+2) --> back to A
   | A.P1        | B.P3        | C.P5        | D.P2
 shifter + driver, one a ring, timed on the tap's rise --> OUT0 .. OUT3 (0, 90, 180, 270 degrees)
                        |
          [ safro_quad_lo: LOk = OUTk and not OUT(k+1) ] --> LO0 .. LO3 (25% pulses, 100 fF each)
```

Each node of a ring is joined to the same node of the next ring by a capacitor of about 151 fF, and ring D's node
k to ring A's node k+2, which lags it by 72 degrees. The loop shares that twist out evenly, so each ring lags the
one before by 18 degrees. The loop also holds a second mode, each ring 72 degrees ahead of the one before with
all four taps together, and the benches name it a wrong mode wherever they find it.

| row (schematic, quadrature sign-off run of commit 0bab6df) | bench | tt | slow | fast | limit |
|---|---|---|---|---|---|
| f at Vc = 0.9 V (MHz) | quad_osc | 195.7 | 70.7, unlocked | 247.6 | 100 to 250 at tt |
| starts that miss the 18 degree mode within 300 ns | quad_modes | 0 | 1 of 4 | 0 | 0 |
| quadrature error at Vc = 0.9 V (deg) | quad_osc | 0.007 | unlocked | 0.003 | 0.5 or less |
| quadrature error at the band's bottom (deg) | quad_edges | 0.004 | 0.015 | 0.004 | 0.5 or less |
| quadrature error in 10 samples at the bottom (deg) | quad_edges | | | 0.72 to 3.55 | 2 or less |
| quadrature error's peak under the ripple (deg) | quad_clock | 0.23 | 0.54 | 0.13 | 1 or less |
| LO width at the bottom (% of period) | quad_edges | 24.92 | 24.85 | 24.94 | 24 to 26 |
| LO gap at Vc = 0.9 V (ps) | quad_osc | 7.8 to 8.0 | unlocked | 5.5 to 5.6 | 0 to 30 |
| f at Vc = 0.4 and 1.4 V (MHz) | quad_edges | 16.4, 305.0 | 10.0, 228.5 | 22.9, 378.3 | 90 or less, 275 or more |
| supply pushing (%) | quad_supply | 0.30 | 0.54 | 0.10 | 2 or less |
| OUT0's period deviation under the ripple (%) | quad_clock | 0.09 | 0.23 | 0.03 | 2 or less |
| OUT0 settled after the supply ramp (ns) | quad_osc | 139.8 | not settled | 58.6 | 100 or less |
| supply power at 200 MHz (mW) | quad_clock | 1.84 | | | 2 or less at tt |

At tt and fast every row but the start time is met. The array powers up in the other mode and leaves it only
near 150 ns at tt, and at slow neither a power-up nor a start in the other mode's state locks within 300 ns.
A planted slip, the twist wired to A's node k+3, turns the rings 18 degrees the other way, and the
faults stage catches it on quad_supply's quadrature error (108 degrees at tt). Three arrangements of the coupling
were tried for a single attractor, so the plan's watchdog, a restart from all
rings equal through the enable's rail header, comes next. The top of the band at slow (228.5 MHz) and the
mismatch samples at fast (four of ten over 2 degrees) are the next work on corners, with the layout. [Quadrature
version](doc/quadrature.rst) gives every row, the blocks and the benches, [Design failures](doc/failures.rst),
section "Quadrature version", every attempt, and signoff/pending every open row.

## Using it

Two commands do all the set-up on a fresh machine (they install the Python packages that the measurements use):

| command | what it does |
|---|---|
| `make osc` | draws the layout if it is not built yet, then runs the oscillator at typical (Vc = 0.9 V) and prints its frequency, output swing, VRING and supply power |
| `make test` | the measurement code's unit tests, then the layouts and every sign-off configuration; the same command that CI runs |

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every
corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which `make test` prints.
`make test` runs `signoff run` on every configuration in signoff/ at once, prints their logs, fails on any other
verdict, and then compares the model with the supply and clock benches (`make model-check`). While designing, `make bench BENCH=tune CORNER=slow` runs one bench at one corner.

| command | what it does |
|---|---|
| `make layout` | draws every block from its script in layout/ into build/layout/CELL/, after the logic's flow |
| `make ctrl` | the logic's stock OpenROAD flow into build/flow (flow/run.sh), then its SPICE netlist in build/ctrl |
| `make ctrl-netlist` | copies that netlist to spice/safro_ctrl.spice, which the sign-off holds equal to the one built |
| `make pictures` | the layout pictures doc/layout_CELL.png, from the built GDS (layout/picture.py) |
| `make crossings` | each block's shortest bench at the range crossings (sweeps/crossings.toml), outside CI |
| `make mismatch` | duty at 100 and 250 MHz over 30 mismatch samples at tt, slow and fast (sweeps/mismatch.toml), outside CI |
| `make shape` | refits the shifter bench's P5 from the drawn top at every corner it runs (benches/shifter_p5.spice), outside CI |
| `make long` | the model over the tuning range in 10 mV steps and a 20 us rippled record at each corner, outside CI |
| `make quad-long` | the quadrature version's 30 samples at both band edges, seeded random starts, the ripple's full phase sweep and the tuning sweep at tt, slow and fast (sweeps/quad_long.toml), outside CI |
| `make model-check` | the model of the last sign-off run against its supply and clock benches at tt (part of `make test`) |
| `make plots RUN="..."` | the datasheet's plots doc/plot_*.png from the last sign-off run (doc/plots.py) |
| `python3 doc/tables.py --run "..."` | the datasheet's tables doc/datasheet_tables.rst from the last sign-off run |

## Blocks

| cell | ports | schematic | layout |
|---|---|---|---|
| safro_rail | VDD VREF VRING VSS RUNB | spice/safro_rail.spice | layout/safro_rail.tcl |
| safro_ring | VRING VC P1 P2 P3 P4 P5 VSS | spice/safro_ring.spice | layout/safro_ring.tcl |
| safro_shifter | VDD VRING IN OUT VSS | spice/safro_shifter.spice | layout/safro_shifter.tcl |
| safro_driver | VDD IN GATE OUT CLK VSS | spice/safro_driver.spice | layout/safro_driver.tcl |
| safro_detect | VDD VRING RSTB VSS | spice/safro_detect.spice | layout/safro_detect.tcl |
| safro_ctrl | clk rst_n en gate rdy run_n VDD VSS | rtl/safro_ctrl.sv; spice/safro_ctrl.spice, generated by flow/netlist.py | flow/ (the stock OpenROAD flow), read by layout/safro_ctrl.tcl |
| safro_core | VDD VSS VREF VC OUT RUNB GATE CLK RSTB | spice/safro_core.spice | layout/safro_core.tcl |
| safro (top) | VDD VSS VREF VC EN OUT RDY | spice/safro.spice | layout/safro.tcl |
| safro_quad_rail | VDD VREF VRING VSS | spice/safro_quad_rail.spice | not drawn yet |
| safro_quad_ring | VRING VC P1 P2 P3 P4 P5 VSS | spice/safro_quad_ring.spice | not drawn yet |
| safro_couple | A1..A5 B1..B5 C1..C5 D1..D5 | spice/safro_couple.spice | not drawn yet |
| safro_quad_shifter | VDD VRING IN OUT OUTB VSS | spice/safro_quad_shifter.spice | not drawn yet |
| safro_quad_driver | VDD IN OUT VSS | spice/safro_quad_driver.spice | not drawn yet |
| safro_quad_lo | VDD OUT0 OUT1 OUT2 OUT3 LO0 LO1 LO2 LO3 VSS | spice/safro_quad_lo.spice | not drawn yet |
| safro_quad (top) | VDD VSS VREF VC OUT0 OUT1 OUT2 OUT3 LO0 LO1 LO2 LO3 | spice/safro_quad.spice | not drawn yet |

The ring's five stages sit in one row in the order 1 5 2 4 3, with a dummy device at each end, the four copies of
the shifter's input in a row above, one n-well on VRING and a substrate ring on VSS. The shifter draws its input
pair and its cross-coupled loads as mirrored pairs. The rail puts C_F and C_D as MIM arrays on one VSS bottom
plate, with the follower in an isolated p-well inside a deep n-well on VRING and the bleed's guard ring as its only
substrate tap, and the header sits below the follower. The core places the rail below and the ring, shifter and
driver in a row above it, with P5 and the shifter's output on straight wires, and the detector left of the ring;
it marks the substrate under the ring, shifter, driver and detector as isolated (81/53) so that a missing ground
strap is an open. The top places the core and the logic's routed block in the free corner above the rail's
capacitors, wires RUNB, RSTB, GATE and CLK across the gap, and gives the logic an isolated substrate with its own
met5 ground strap. Magic writes the top's LEF abstract (build/layout/safro/safro.lef) with the layout. Its VDD,
VSS and OUT pins lie under obstructions, so a router can't reach them, and no pin states its direction or use.
The top's check covers its size and pin metal, not a router's access to them. Each script is one short Magic file
that places the kit's generated devices and paints the wires between them.

![safro](doc/layout_safro.png)
![safro_core](doc/layout_safro_core.png)
![safro_rail](doc/layout_safro_rail.png)
![safro_ring](doc/layout_safro_ring.png)
![safro_shifter](doc/layout_safro_shifter.png)
![safro_driver](doc/layout_safro_driver.png)
![safro_detect](doc/layout_safro_detect.png)
![safro_ctrl](doc/layout_safro_ctrl.png)

Benches are plain ngspice decks in benches/. The tuning sweep, the trim to 200 MHz with its ripple sweep, the
phase-noise estimate, the band-edge trims, the model bench, the baseline bench, the enable bench and the logic's
bench are Python commands in measure/, which also reads the waveforms of the other benches; its tests are in
tests/. model/safro_vco.sv is the real-number model, described in [Real-number model](doc/model.rst); it runs
rtl/safro_ctrl.sv as its enable, and model/safro_enable_tb.sv is its self-checking enable bench. tests/reset holds
the logic's reset test for Icarus.
[Design review](doc/design_review.rst) keeps the design review's findings and what covers each, [Design
failures](doc/failures.rst) the design failures met so far, and [Crossings and long mismatch
runs](doc/crossings.rst) the runs outside CI.
