# SAFRO

SAFRO is a supply-hardened, current-starved ring VCO on SKY130 for the core clock of a small RISC-V accelerator.
It tunes over 100 to 250 MHz and sits on the same 1.8 V rail as the processor's switching logic. A plain inverter
ring on that rail follows its ripple, so SAFRO runs its ring from a rail of its own: an nfet_01v8_lvt source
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

Each ring stage is a pfet_01v8_lvt pull-up on VRING over an nfet_01v8 pull-down, whose source goes to VSS through
the starving device on VC and an always-on floor device. A small nfet_01v8 from the starved node to VSS is gated by
the following stage's output. While a stage's output rises, that bypass is still on, so the stage trips only when
its input has fallen near mid-rail, and once the next stage has tripped the bypass finishes the fall at full
current. Without it the strong pull-up tripped within a threshold of VRING at small starved currents, and the ring
nodes swung only about half of VRING at the bottom of the band at fast.

```
          VRING                 stage k: IN = Pk, OUT = Pk+1, NEXT = Pk+2
            |
   IN --| pull-up 7.5/0.35 lvt
            +---------- OUT
   IN --| pull-down 5/0.15
            +---------- STARVED -----+-----------------+
            |                        |                 |
   VC --| starve 1.6/0.15   VRING --| floor 0.42/8   NEXT --| bypass 0.42/0.15
            |                        |                 |
           VSS                      VSS               VSS
```

## Results

The ring, the shifter and the driver are drawn (layout/) and every figure below runs on their extracted netlists
(capacitance only), with the rail still its schematic and the wiring between blocks estimated in
benches/wires.spice. The figures are from one CI run (`bash .ci/run` on a clean clone, which runs `make test`) of
commit 611fbd9 on 2026-12-25, which took 1178 s on 8 cores. Corners are tt (1.80 V, 27 C), slow (ss, 1.62 V,
0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C), with VREF at 1.55 V.

| figure | bench | tt | slow | fast | specification |
|---|---|---|---|---|---|
| frequency at Vc = 0.9 V (MHz) | osc | 202.0 | 130.6 | 278.6 | 100 to 250 at tt |
| frequency at Vc = 0.4 V (MHz) | tune | 17.3 | 11.3 | 16.9 | 100 or less |
| frequency at Vc = 1.4 V (MHz) | tune | 363.9 | 273.2 | 445.2 | 250 or more |
| supply pushing, 1.62 to 1.98 V (%) | supply | 0.33 | 0.41 | 0.24 | 2 or less |
| period deviation under 50 mV ripple at 200 MHz (%) | clock | 0.74 | 1.77 | 0.35 | 2 or less |
| OUT duty across the band, least and greatest (%) | tune | 47.9, 51.4 | 45.5, 52.1 | 46.7, 49.8 | 42 to 58 |
| ring-node swing across the band, least (% of VRING) | tune | 104.7 | 107.3 | 102.0 | 80 or more |
| lowest VRING across the tuning range (V) | tune | | 0.955 | | 0.78 or more at slow |
| start-up after a 20 ns ramp (ns) | startup | 2.6 | 8.3 | 0.4 | 100 or less |
| supply power at 200 MHz (mW) | clock | 0.195 | 0.155 | 0.267 | 0.4 or less at tt |
| phase noise at 1 MHz, estimate from .noise (dBc/Hz) | noise | -104.9 | | | -90 or less (stretch) |
| largest over smallest Kvco, Vc 0.5 to 1.3 V | tune | 22.0 | | | 2 or less (stretch) |

The swing runs above 100% because each node overshoots the rails slightly on its fast edges. The duty over the
locked 10 mismatch samples at tt lies between 45.9 and 55.7%. The ripple row is the tightest: at slow a 50 mV
supply step moves one OUT edge by 32.4 ps through the drawn shifter and driver (shifter bench), so the deviation
reaches 1.77% of the period.

Each drawn block also passes its own configuration (signoff/CELL.toml): zero DRC errors in KLayout and Magic, an
LVS match, and one row on the block alone at every corner, all in the same CI run. The ring's configuration also
plants a layout slip, a pull-up length typed 0.53 for 0.35 in its script, and LVS catches it.

| block | layout | size (um) | row of its own | tt | slow | fast |
|---|---|---|---|---|---|---|
| safro_ring | layout/safro_ring.tcl | 19.49 x 42.06 | ring-node swing across the band, least (% of VRING) | 104.8 | 107.2 | 102.1 |
| safro_shifter | layout/safro_shifter.tcl | 8.40 x 6.53 | shifter output swing at 100 and 250 MHz (% of VDD) | 100.6 | 100.8 | 100.3 |
| safro_driver | layout/safro_driver.tcl | 6.21 x 8.40 | OUT swing into 30 fF at 100 and 250 MHz (% of VDD) | 103.7 | 106.1 | 102.5 |

Not built yet, and listed in signoff/pending: the rail's layout and the drawn top cell (so the wiring between
blocks is still an estimate), the real-number model with its agreement row and its fault, and the datasheet.
Two planted faults in the rail are listed misses (the rows they aim at move, but stay inside their limits).
The runs at the range crossings and the 30-sample mismatch runs at the band's edges are make targets outside CI,
and doc/crossings.rst keeps their figures.

## Using it

Two commands do all the set-up on a fresh machine (they install the Python packages that the measurements use):

| command | what it does |
|---|---|
| `make osc` | runs the oscillator at typical (Vc = 0.9 V) and prints its frequency, output swing, VRING and supply power |
| `make test` | the measurement code's unit tests, then the layouts and every sign-off configuration; the same command that CI runs |

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every
corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which `make test` prints.
`make test` runs `signoff run` on each configuration in signoff/, the drawn blocks' first, and fails on any other
verdict. While designing, `make bench BENCH=tune CORNER=slow` runs one bench at one corner.

| command | what it does |
|---|---|
| `make layout` | draws every block from its script in layout/ into build/layout/CELL/ |
| `make pictures` | the layout pictures doc/layout_CELL.png, from the built GDS (layout/picture.py) |
| `make crossings` | each block's shortest bench at the range crossings (sweeps/crossings.toml), outside CI |
| `make mismatch` | duty at 100 and 250 MHz over 30 mismatch samples at tt, slow and fast (sweeps/mismatch.toml), outside CI |

## Blocks

| cell | ports | schematic | layout |
|---|---|---|---|
| safro_rail | VDD VREF VRING VSS | spice/safro_rail.spice | not drawn yet |
| safro_ring | VRING VC P1 P2 P3 P4 P5 VSS | spice/safro_ring.spice | layout/safro_ring.tcl |
| safro_shifter | VDD VRING IN OUT VSS | spice/safro_shifter.spice | layout/safro_shifter.tcl |
| safro_driver | VDD IN OUT VSS | spice/safro_driver.spice | layout/safro_driver.tcl |
| safro (top) | VDD VSS VREF VC OUT | spice/safro.spice | not drawn yet |

The ring's five stages sit in one row in the order 1 5 2 4 3, with a dummy device at each end, the four copies of
the shifter's input in a row above, one n-well on VRING and a substrate ring on VSS. The shifter draws its input
pair and its cross-coupled loads as mirrored pairs. Each script is one short Magic file that places the kit's
generated devices and paints the wires between them.

![safro_ring](doc/layout_safro_ring.png)
![safro_shifter](doc/layout_safro_shifter.png)
![safro_driver](doc/layout_safro_driver.png)

Benches are plain ngspice decks in benches/, with the estimated wiring between the blocks in benches/wires.spice.
The tuning sweep, the trim to 200 MHz with its ripple sweep, the phase-noise estimate and the band-edge trims are
Python commands in measure/, which also reads the waveforms of the other benches; its tests are in tests/.
doc/design_review.rst keeps the design review's findings and what covers each, doc/failures.rst the design
failures met so far, and doc/crossings.rst the runs outside CI.
