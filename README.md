# SAFRO

SAFRO is a supply-hardened, current-starved ring VCO on SKY130 for the core clock of a small RISC-V accelerator.
It tunes over 100 to 250 MHz and sits on the same 1.8 V rail as the processor's switching logic. A plain inverter
ring on that rail follows its ripple, so SAFRO runs its ring from a rail of its own: an nfet_01v8_lvt source
follower, whose gate sits on a filtered 1.55 V reference, makes VRING (about 1.02 V), and the logic rail reaches
the ring only through the follower's output conductance. A cross-coupled level shifter brings the ring's swing back
to 1.8 V, and an inverter chain drives the 30 fF clock load.

```
 VREF 1.55 V --[ R_F ]--+-- VG            VDD 1.62 to 1.98 V
                        |                  |
                      C_F             follower (nfet_01v8_lvt, body on VRING)
                        |                  |
                       VSS        VRING ---+--- C_D 9.1 pF, bleed 10 uA
                                           |
 VC ---------------> [ ring: 5 N-starved stages P1..P5 ]
                                           | P5
                 [ skewed VRING complement + level shifter ] --> [ driver ] --> OUT (30 fF)
```

## Results

Every figure below is from the schematic with estimated wire loads, from the sign-off run (`make test`,
`signoff run signoff/safro.toml`) of 2026-12-25 on the commit that adds this table. Corners are tt (1.80 V,
27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C), with VREF at 1.55 V.

| figure | bench | tt | slow | fast | specification |
|---|---|---|---|---|---|
| frequency at Vc = 0.9 V (MHz) | osc | 228.9 | 148.5 | 310.5 | 100 to 250 at tt |
| frequency at Vc = 0.4 V (MHz) | tune | 37.5 | 18.6 | 56.3 | 100 or less |
| frequency at Vc = 1.4 V (MHz) | tune | 402.1 | 304.1 | 486.8 | 250 or more |
| supply pushing, 1.62 to 1.98 V (%) | supply | 0.30 | 0.38 | 0.23 | 2 or less |
| period deviation under 50 mV ripple at 200 MHz (%) | clock | 0.47 | 1.14 | 0.24 | 2 or less |
| OUT duty across the band, least and greatest (%) | tune | 47.8, 50.9 | 46.8, 51.8 | 46.4, 55.7 | 42 to 58 |
| ring-node swing across the band, least (% of VRING) | tune | 91.2 | 105.0 | **54.9** | 80 or more |
| VRING at Vc = 0.9 V (V) | osc | 1.015 | 1.000 | 1.033 | 0.78 or more at slow |
| start-up after a 20 ns ramp (ns) | startup | 1.8 | 8.5 | 2.9 | 100 or less |
| supply power at 200 MHz (mW) | clock | 0.145 | 0.114 | 0.204 | 0.4 or less at tt |
| phase noise at 1 MHz, estimate from .noise (dBc/Hz) | noise | -102.9 | | | -90 or less (stretch) |
| largest over smallest Kvco, Vc 0.5 to 1.3 V | tune | 20.1 | | | 2 or less (stretch) |

The duty over 10 mismatch samples at tt lies between 45.9 and 56.0%. The lowest VRING across the tuning range
at slow is 0.971 V. The swing at fast is the one binding miss: at the bottom of the band the starved current is
small, and the strong lvt pull-up trips while its input is still within about 0.3 V of VRING, so the nodes never
reach ground. It stands in signoff/pending with the parts that are not built yet (the real-number model, the
layout and the datasheet).

## Using it

Two commands do all the set-up on a fresh machine (they install the Python packages that the measurements use):

| command | what it does |
|---|---|
| `make osc` | runs the oscillator at typical (Vc = 0.9 V) and prints its frequency, output swing, VRING and supply power |
| `make test` | the measurement code's unit tests, then the whole sign-off run; the same command that CI runs |

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every
corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which `make test` prints. While
designing, `make bench BENCH=tune CORNER=slow` runs one bench at one corner.

## Blocks

| cell | ports | file |
|---|---|---|
| safro_rail | VDD VREF VRING VSS | spice/safro_rail.spice |
| safro_ring | VRING VC P1 P2 P3 P4 P5 VSS | spice/safro_ring.spice |
| safro_shifter | VDD VRING IN OUT VSS | spice/safro_shifter.spice |
| safro_driver | VDD IN OUT VSS | spice/safro_driver.spice |
| safro (top) | VDD VSS VREF VC OUT | spice/safro.spice, with wire loads in spice/wires.spice |

Benches are plain ngspice decks in benches/. The tuning sweep, the trim to 200 MHz with its ripple sweep, and the
phase-noise estimate are Python commands in measure/, which also reads the waveforms of the other benches; its
tests are in tests/. doc/design_review.rst keeps the design review's findings and what covers each, and
doc/failures.rst the design failures met so far.
