Design failures
===============

Each entry gives what failed, why, and what we did about it, and each figure names its run. "The sign-off run"
is the CI run of commit 611fbd9 on a clean clone, with the ring, shifter and driver extracted and the rail as its
schematic; the first cut's sign-off run had every block as its schematic.

pfet_01v8 pull-up too slow at slow
----------------------------------

The first ring used a pfet_01v8 8/0.15 pull-up. At ss and 0 C its \|Vt\| is close to the 1.0 V rail, so it gives
only 35.1 uA, 4.4 uA/um, at \|Vgs\| = VRING (stage bench at slow with this pull-up put back, one
``signoff sim`` run). The whole oscillator reached 173.0 MHz at Vc = 1.4 V at slow (osc deck at
Vc = 1.4 V, one ``signoff sim`` run), short of the specification's 250 MHz. A 12 um pull-up reached only 231 MHz on
a bench rail (a deck of the ring alone at slow, run during the first cut and not kept), because its own drain capacitance eats the extra current. The pull-up is now pfet_01v8_lvt, as the
plan allows when 300 MHz is missed.

Starving device of nfet_01v8 stalls the ring at Vc = 0.4 V
----------------------------------------------------------

With an nfet_01v8 starving device, the starved path passes a few nA at Vc = 0.4 V and the ring runs at tens of
kHz (decks of the ring alone on a bench rail, run during the first cut and not kept), far too slow for any bench window. It was changed to nfet_01v8_lvt, and the next entry tells why it
is a short nfet_01v8 again, now beside a floor device.

Ring with an lvt pull-up nearly stops at Vc = 0.4 V
---------------------------------------------------

With the lvt pull-up, the pull-up's off-state leakage came close to the starving current at Vc = 0.4 V, so at tt
and fast the ring gave no three periods in 38 us (bench-rail decks of the ring alone). Each stage now has an
always-on nfet_01v8 0.42/8 with its gate on VRING beside the starving device, and the starving device became a
short nfet_01v8 1.3/0.15 so that Vc = 0.9 V sits near its threshold and the top of the range still reached
304 MHz at slow. The ring ran at Vc = 0.4 V at 18.6, 37.5 and 56.3 MHz at slow, tt and fast (tune in the first
cut's sign-off run). The floor flattens the curve below 0.7 V, so the Kvco ratio was 20 at tt against the stretch
goal of 2.

Ring-node swing at fast
-----------------------

At fast the ring nodes swung only 54.9% of VRING at the bottom of the band (tune in the first cut's sign-off run),
against the specification's 80%. With a few uA of starved current, the strong lvt pull-up of the next stage trips
while its input is still within about 0.3 V of VRING, so each node turns round before it reaches ground. At
203 MHz the swing was full again. Node capacitance, the pull-up's W/L or L and the floor device all move one ratio,
the pull-up's current per node capacitance, so none of them could close the swing without losing the top of the
band at slow.

Attempt 1 of 3, adopted: each stage gained a bypass of its starving path, an nfet_01v8 0.42/0.15 from the starved
node to VSS gated by the following stage's output. While a stage's output rises, that gate is still high, so the
pull-down fights the pull-up unstarved and the stage trips near mid-rail; once the output has fallen through the
next stage's trip, the bypass finishes the fall at full current. The pull-up went from 5 to 5.5 um to win back the
top of the band at slow. On the schematic (scratch decks of the whole oscillator with the estimated wire loads,
not kept) the least node swing at the bottom of the band came to 100 to 102% of VRING at ff (70 C at 1.98 and
1.62 V, low and high R and C), ff at 0 C, sf, fs, tt and ss, and 303.9 MHz at slow and Vc = 1.4 V. The tune bench at
fast (one ``signoff sim`` run, schematic ring, schematic shifter and driver) gave a least swing in the band of
102.1% and 483.8 MHz at Vc = 1.4 V.

Top of the band at slow after extraction
----------------------------------------

With the first drawn ring (pull-up 5.5/0.35, pull-down 3/0.15, starving device 1.3/0.15) the ring configuration's
tune bench gave 234.4 MHz at slow and Vc = 1.4 V (``signoff run signoff/safro_ring.toml`` on that draft, with the
fixture's old 2.5 fF ring estimates still added), and the stage-change review measured 246.5 MHz with the draft
ring, shifter and driver all extracted. The limit is 250 MHz. The drawn ring's wiring came to about 7.7 fF a
node, three times the 2.5 fF estimate, because the copies of the shifter's input and the crossings of the fold
each bring a wire of their own. Five full-length node tracks, tried first, cost 12 to 13 fF a node and gave
208 MHz (ring configuration, draft layout, not kept).

Scratch decks of the whole oscillator with 5 fF added to every node (not kept) showed that widening the
starving device alone lifts Vc = 0.9 V at tt about as much as Vc = 1.4 V at slow, because it adds nothing to the
ring nodes but speeds both. Widening the pull-up and pull-down as well lifts the top at slow more than the
middle at tt. The ring now has a 7.5/0.35 pull-up, a 5/0.15 pull-down and a 1.6/0.15 starving device, and the
drawn ring with these sizes gives 272.0 MHz at slow and Vc = 1.4 V and 201.1 MHz at tt and Vc = 0.9 V (one
``signoff sim`` run of tune at slow and of osc at tt, ring, shifter and driver extracted, commit 2c23d1b).

Shifter skew sized for the wrong ring duty
------------------------------------------

The plan expected the ring node to be high 55 to 60% of the period, and the first shifter skew was tuned for that
on a 57% input. The real ring node is close to 50%, because a slow starved fall also delays the next stage's rise.
OUT's duty then fell from 48.7 to 44.1% across the band at tt (tune at tt with the first skew, run during
the first cut and not kept). The complement's pull-down became nfet_01v8
0.42/0.4, the driver's first stage 1/0.15 each, and the shifter bench now drives a copy of the real node's shape.

Follower moves VRING by 3.5 mV over the supply range
----------------------------------------------------

The plan budgets 3 mV for a follower of L = 1 um or more. The 60/1 lvt follower moves VRING by 3.50, 3.52 and
3.48 mV at tt, slow and fast (rail bench in the sign-off run), because its gds/gm is about 0.01. A 60/1.5 follower meets 2.96 mV but
drops VRING at slow from 0.98 to 0.95 V (rail bench at slow with L = 1.5 um, run during the first cut and not
kept), which costs pull-up overdrive. We kept L = 1 um. This is a budget of the
plan, not a limit of the specification; supply pushing is the limit, and it is met with this rail.

Shifter and driver delay step at slow
-------------------------------------

A 50 mV supply step moves OUT's rising edge by 19.2 ps at slow against the plan's 12 ps budget (shifter bench,
VRING held at 1.05 V, one ``signoff sim`` run of the bench at slow; an earlier run with VRING at 1.00 V gave
25.3 ps). The drawn shifter and driver add wiring on the slow rising node, and the step grew to 32.4 ps, which
takes the ripple row to 1.77% at slow against the 2% limit (sign-off run). The rising edge is slow because the cross-coupled pull-up must
lift OUT while the pair's other side is only slowly released by the falling complement, and the driver's
high-trip first stage adds its own supply dependence. A larger output stage, a larger pair with stronger loads,
a balanced first stage, and a chain of three VRING inverters each helped by 4 ps or less, or broke the duty
budget. The ripple row is the specification's limit, and the clock bench reports it at every corner. With the
whole top drawn, the shifter's own configuration gives 25.9 ps at slow (the drawn shifter with the driver's
schematic) and the ripple row 1.53% at slow (the top's sign-off run, commit 61d20b9). That entry is closed by the next one.

OUT's period timed by the shifter's pMOS edge
---------------------------------------------

Under the specification's ripple the ring node's period moved 0.12% at slow, yet OUT's moved 1.53% (top's
sign-off run, commit 61d20b9), because every OUT period began when the shifter's weak cross-coupled pfet lifted
its output against the supply. Three attempts, each on the extracted top:

Attempt 1, a three-stage driver (XP1 1.5, XN1 0.5, XP2 1.5, XN2 2, XP3 6, XN3 2), so that OUT rises on the
shifter's nMOS-driven fall. The ripple figure at slow fell to 0.61%, with the ring node at 0.15% and OUT's
falling edge at 1.92% (clock at slow, ``signoff sim`` on the working tree over commit d181a94). It broke duty:
OUT's fall now carried the slow edge, and across the band at slow duty ran from 50.3 to 60.6%, over the
specification's 58% (tune at tt, slow and fast, same tree). The complement's pull-down, a standard nfet with its
gate at VRING, barely conducts at ss and 0 C, so INB fell 0.7 ns after P5 rose and XNO held the shifter's output
low all that time. A fixed delay on one edge weighs 2.5 times more at 250 MHz than at 100 MHz.

Attempt 2, the complement's pull-down as nfet_01v8_lvt 0.42/0.4 (the shifter and the ring's four copies) and a
less skewed driver (XN1 1, XP2 3, XN3 4). Duty at the band's edges came to 47.2 to 52.3%, but the ripple figure at
slow rose to 0.70% (steering runs of the edges and clock commands on the extracted top with the device sizes
edited in its netlist, not kept). A wider XNO made it worse (0.72%). The shifter's fall slows as the supply rises
(its swing grows and XPO fights harder) while the driver's stages speed up, so the two partly cancel, and the
driver's share had grown.

Attempt 3, adopted: XNO 1.5 um, the first stage's pull-up 3 um (higher trip, faster) and the output pull-up
8 um. The ripple figure is 0.24, 0.45 and 0.11% at tt, slow and fast, with the ring node at 0.08, 0.16 and
0.05% and OUT's falling edge at 0.68, 1.63 and 0.32% (clock at the three corners, ``signoff sim`` on commit
d9fddba). Duty across the band is 47.8 to 50.9, 47.5 to 52.3 and 48.2 to 52.0% (tune, same run). The shifter and
the ring's copies were redrawn: XNO now sits in a guard ring of its own, 0.6 um clear of XNA's, with the two
load pfets in one n-well, and the ring's copies keep their 2 um gate on COPY, which loads no ring node.

Duty at 100 MHz under the plan's budget
---------------------------------------

The plan asks for 50 ± 1% at 100 MHz at every corner, to leave 7% for mismatch. After the flip, OUT's high time is
P5's low time as the complement sees it plus the difference between the pMOS edge's delay and the timing edge's.
That difference is a fixed time, so duty climbs from 100 to 250 MHz, by 10% at slow in attempt 1 of the entry
above. Bringing the slope down to about 3 to 5% left 100 MHz at 47.5 to 48.4% (edges at the three corners on the
adopted design). Three attempts to lift it without lifting 250 MHz, all steering runs on the extracted top with
edited device sizes, not kept: a complement pull-up of 6 um lifted 100 MHz by about 1% but needed Vc = 1.39 V for
250 MHz at slow, and 8 um left the top of the band at 247 MHz; a longer complement pull-down (0.42/0.6 and
0.42/0.8) lifted 250 MHz more than 100 MHz; weaker cross-coupled loads (0.45/0.25) lifted both, 250 MHz to 56%
at slow, and raised the ripple figure to 0.65%. The stretch row duty_budget_100 stays open in signoff/pending,
and the duty rows of the specification, mismatch included, are met.

A time point written twice voids a sweep
----------------------------------------

One of the ten mismatch samples of the tune bench at tt gave no figure in a CI run (commit f7b26ff): at the
50 ns breakpoint of the supply's ripple source ngspice wrote the same time point seven times, and the waveform
reader refused the table because time did not increase. The reader now keeps the first of such repeated points
and still fails on time that goes back, with a unit test for each.

Planted faults that the short benches miss
------------------------------------------

Two slips in the rail are not caught by the rows that we aimed them at (figures from the faults stage of the
sign-off run). With the follower's body on VSS, VRING drops by about 0.12 V, yet supply pushing only rises from
0.41 to 0.96% at slow, because the lvt pull-up keeps the ring's rail sensitivity low. With C_D returned to VDD,
start-up stretches from 8.3 to 78.1 ns at slow, inside the 100 ns limit. Both stay planted as listed misses. A
reference filter tied to VDD is caught by supply pushing at every corner (12.4 to 25.9%).

Once the rail was drawn, every row ran on its layout and the three patches, which changed only the schematic,
would only have broken LVS. They are now drawn in layout/safro_rail.tcl and spice/safro_rail.spice alike: the
follower's p-well tap strapped to VSS, C_D's bottom plate split off and tied to VDD, R_F's outer end on the VDD
line. The misses stand: supply pushing goes from 0.41 to 0.96% at slow, and start-up from 7.6 to 76.7 ns at
slow (supply and startup benches with and without each patch on commit 42388b9), and the filter slip still fails
supply pushing at every corner (12.40 to 25.98%, faults stage of the top's sign-off run, commit 61d20b9).

Each slip now also fails a row of the rail's own on a short deck (benches/vring.sp): with the follower's body
on VSS, VRING at Vc = 1.4 V falls under the 0.90 V headroom of rail_headroom at slow, and with C_D on VDD a
50 mV supply step lifts VRING by more than rail_step's 5 mV. The old entries stay as listed misses.

Model interpolation misses at slow
----------------------------------

The first model interpolated the ring's held table as a natural cubic spline in ln f, as the plan has it. Against
the whole drawn oscillator at Vc = 0.9 V it erred by 1.24, 3.28 and 0.51% at tt, slow and fast (model bench,
one ``make long`` run on the working tree over commit 42388b9), so model_agreement missed at slow. At slow the
starving device crosses its threshold between 0.8 and 1.0 V, where the held ring goes from 53.8 to 211.5 MHz
and runs at 132.4 MHz at 0.9 V (a deck of the held top at slow, run by hand and not kept). A cubic in ln f
bends over too early there and gave 128.6 MHz, and the rail term's k_rail, the mean of 0.8 and 1.0 V, adds
about half a percent. Interpolating the same table in f itself keeps the spline monotone at all three corners and
gave 2.00, 1.66 and 1.42% (``signoff sim signoff/safro.toml model`` at tt, slow and fast on commit 61d20b9), so
the model now interpolates in f. Extra table points at 0.85 and 0.95 V would also have closed it, but they leave
0.9 V between two near points and the agreement would no longer test the interpolation.

via3 drawn at its cut size
--------------------------

The top's first VDD route went up to met4 through vias painted 0.2 um square, the size of the cut. Magic draws
a contact with its border, 0.32 um for via3, and wrote no cut for the smaller square, so LVS of the top found the
follower's drain apart from VDD. The vias are now drawn at 0.32 um.

Top cell built before its blocks
--------------------------------

On a clean copy ``make layout`` built the top first, found none of its blocks, and ``writeall force`` then wrote
empty stand-ins for them and overwrote a block's .mag. The top now depends on every block's .mag in the
Makefile, and its script saves only itself.

P5 carries more wiring than the other ring nodes
------------------------------------------------

In the drawn top P5 carries 9.42 fF of wiring against 8.41 to 8.70 fF on P1 to P4 (extraction of the top on
commit 42388b9), 10% over their mean, where the plan asks for 5%. P5 leaves its met3 track 7 um inside the
ring's right edge and runs alongside P3's and P4's tracks to the shifter, and the real shifter's input carries
more wiring than the copies that load P1 to P4. Taking the run up to met4 made it worse (9.75 fF, coupled to the
tracks below), and moving the shifter 0.6 um closer with the vias landing on its own input brought it from 9.46
to 9.42 fF. It stays open; the duty rows, which P5's edge shape sets, hold at every corner with it.

Tuning curve far from 2:1
-------------------------

On the drawn top of commit b24476e the largest over smallest Kvco over Vc = 0.5 to 1.3 V is 21.7 at tt (tune
bench, sign-off run of commit 6604feb), against the 2 that kvco_linearity asks. The band of 100 to 250 MHz
lies between 0.79 and 0.97 V, so a PLL on SAFRO sees its loop gain change 22 times across Vc.

We write the ring's period as a/I + b, with I the starved current and b the part of the period that I does not
set (the free rising edges and the bypass-driven end of each fall). Then Kvco = I' (1 - r)^2 / a with r = b f,
the fixed share of the period, and the ratio between two points is (I'1 / I'2) ((1 - r1) / (1 - r2))^2. Three
things set it.

* The knee. The short nfet_01v8 starving device is below threshold up to about 0.7 V at tt, so I' is small there
  and the floor device holds f near 18 MHz (17.4 MHz at 0.4 V, 22.1 MHz at 0.6 V), then the current grows
  exponentially into the band. Kvco is 42 MHz/V at 0.55 V and 930 MHz/V at 0.85 V.
* The ceiling. The pull-down's gate only reaches VRING, about 1.0 V, so the starved node can fall no lower than
  VRING minus the pull-down's Vgs, about 0.5 V. Above about 0.7 V the starving device is in triode and the stack
  current (4.7, 44.3, 123.2 and 178.7 uA at 0.7, 0.9, 1.1 and 1.3 V, starve-stage deck on one ring stage's schematic at tt, tune bench on the working tree over commit b24476e) grows more slowly.
* b. A fit of the period against 1/I over 0.8 to 1.4 V gives b = 2.25, 2.98 and 1.83 ns at tt, slow and fast, and
  the sum of the rise delays is 1.24 ns at tt, which is r = 45% at 1.4 V.

The band's margins at the corners bound the ratio even for an ideal current. Slow runs at about 0.75 of tt and
fast at about 1.22, so f(1.4) at slow must be 275 MHz or more and f(0.4) at fast 90 MHz or less, and at tt the
curve must span at least 74 to 367 MHz over 0.4 to 1.4 V. With I linear in Vc and b = 1.24 ns the ratio over
0.5 to 1.3 V comes out at about 2.25, and 2:1 needs b near 1.10 ns. A knee tied to a threshold, the only kind a
starving device on Vc can give, needs b near 0.93 ns. With the static-current fit's b of 2.25 ns the bound is
about 10. Vc must stay on the starving gates, so no V-to-I converter can linearise I. A square-law device in
saturation across the band would need more headroom than the 0.5 V that the starved node has under a 1.0 V rail.
So 2:1 is out of reach with this ring on this rail, and we aimed at the largest share of the ratio that the
knee and the ceiling hold, in the order b, ceiling, knee.

These figures come from runs by hand on the top's flat extraction of commit b24476e with the devices edited in
place, Vc in 0.1 V steps at tt, slow and fast, none kept. The curve at the start, f in MHz from 0.4 to 1.4 V:

==========  ======================================================================
corner      f (MHz) at Vc = 0.4, 0.5, ... 1.4 V
==========  ======================================================================
tt          17.4 17.9 22.1 45.5 108.5 201.5 272.9 311.7 335.1 350.9 362.2
slow        11.3 11.3 12.2 20.1 55.2 130.3 197.0 231.0 250.4 262.9 271.6
fast        17.0 19.7 34.1 83.2 175.7 278.0 348.8 388.5 413.4 430.7 443.3
==========  ======================================================================

Note that f(1.4) at slow was already 271.6 MHz, under the 275 MHz that the plan sets for a change to be adopted,
so every attempt also had to lift the top at slow.

Attempt 1 of 3, b. A faster free edge. The pull-up narrowed from 7.5 to 6 um (less load on the previous stage)
gave a ratio of 20.8 with f(1.4) at slow down to 260.6 MHz. A shorter pfet_01v8 7.5/0.15 pull-up (less
leakage) fell to 139.8 MHz at slow and 57.5% duty at slow. A bypass of 0.84 um or of 0.42/0.25 moved f
by less than 1%. pfet_01v8_lvt cannot be drawn shorter than 0.35 um. The pull-up's leakage at Vc = 0.4 V at fast
is 507 nA at 7.5 um (420 nA at 6 um). None was adopted, because none cut b without losing the top at slow.

Attempt 2 of 3, the ceiling. The pull-down as nfet_01v8_lvt 5/0.15 kept the stack growing to 1.4 V, with f(1.4)
at slow 338.6 MHz, b over 0.8 to 1.4 V at tt down from 2.25 to 1.85 ns and the rise delays down from 1.24 to
1.13 ns, but the ratio only moved from 21.7 to 21.6, because the knee sets it. At 4 um the ratio was 20.9 and
f(1.4) at slow 338.3 MHz, with less load on the previous stage. Kept, as a base for attempt 3.

Attempt 3 of 3, the knee. With the lvt pull-down, the starving device as nfet_01v8_lvt 1.6/0.15 put the knee
below 0.5 V and gave a ratio of 7.79 with f(1.4) at slow 347.6 MHz and f(0.4) at fast 19.0 MHz. The longer
nfet_01v8_lvt 1.6/0.5 softened the top as well and gave 3.98 at tt, Kvco(0.9 V) 463 MHz/V, f(1.4) at slow
277.1 MHz and f(0.4) at fast 17.2 MHz. The floor device could not go: without it the ring stalls at the bottom
at slow. With the pull-down at 4 um and the starving device 1.8/0.5, the ratio is 4.53 with f(1.4) at slow
290.1 MHz and f(0.4) at fast 18.6 MHz, the largest margin at the top, so we drew it.

Drawn, the 1.8 um starving device ran the top at 260.2 MHz at Vc = 0.9 V at tt, above the band, and failed
function_typical (safro_top, ``signoff run`` on the ring's first redraw, commit d5a68e6), with f(1.4) at slow
291.2 MHz. The ratio f_slow(1.4) / f_tt(0.9) hardly moves with the width, about 1.12, so a width that keeps
both 275 MHz at slow and 250 MHz at tt leaves about 1% on each. At 1.6 um the top runs at 244.4 MHz at tt and
280.0 MHz at slow, and that is the adopted ring. Its curve, from the tune bench of the sign-off run of commit
83fe61b, f in MHz from 0.4 to 1.4 V:

======  ==============================================================  =====  ===========  ======
corner  f (MHz) at Vc = 0.4, 0.5, ... 1.4 V                             ratio  Kvco(0.9 V)  b (ns)
======  ==============================================================  =====  ===========  ======
tt      18.7 24.8 56.9 120.5 189.8 244.4 282.0 309.4 330.3 346.9 360.3  4.18   461 MHz/V    2.69
slow    13.1 14.8 29.0 74.2 136.6 185.5 217.4 239.9 256.7 269.7 280.0   4.80   404 MHz/V    2.88
fast    18.2 33.0 84.6 164.4 239.8 297.2 338.0 368.4 392.1 411.2 426.8  4.18   491 MHz/V    1.91
======  ==============================================================  =====  ===========  ======

b is the tune bench's fit of the extracted top's period against the starve-stage current, a .dc sweep of one
ring stage's schematic, over the band and its two neighbours.
The same fit gave 3.04 ns at tt on the old ring (tune bench on the working tree over commit b24476e). The
ratio of 4.18 at tt stays in signoff/pending as the best figure of three attempts. Swing, duty with mismatch,
start-up, pushing and the ripple row hold at every corner in the same run, with supply pushing at 0.37, 0.55
and 0.21% and the ripple's period deviation at 0.24, 0.42 and 0.12% at tt, slow and fast. The long starving
channel also narrows duty's spread under mismatch at the bottom of the band (doc/crossings.rst).

Top's ground strap at a fixed height
------------------------------------

The top's script drew its VSS strap up to the ring's ground rail, and its VC line to the ring's VC port, at
heights typed in by hand. Once the ring's rows were placed from the device sizes, the 1.6 um starving device
moved both ports 0.2 um up, and the strap's top edge ended 0.05 um under the ring's rail. DRC of the top failed
with 106 met1 spacing errors in Magic and one in KLayout (safro_top, sign-off run of commit 07e99c1). The ring's
script now writes the heights of its VC and VSS ports next to its layout, and the top's script reads them.

Edge trim started below the slow band
-------------------------------------

With the straighter curve the edge starts first moved to 0.6 and 0.7 V for 100 MHz. At slow the ring runs at
only 29 MHz at 0.6 V, so the first run of the trim held 5 whole periods after the rail had settled, one fewer
than steady() asks, and ``make shape`` stopped at slow and slow_rc_low. The starts for 100 MHz are now 0.7 and
0.8 V, each of which runs at 32 MHz or more at every corner.

Shifter bench's step collapsed at slow
--------------------------------------

After ``make shape`` refitted P5 for the new ring, the shifter bench stopped at slow and slow_rc_low in
``make crossings`` with "Timestep too small" at 11 ns, the P5 source's first repeat at 100 MHz, on the shifter's
schematic (crossings run on the working tree over commit 83fe61b). The extracted shifter in its own
configuration ran through. The bench now holds the step to 1/500 of a period, and both corners run.

Quadrature version
------------------

The entries below are the quadrature version's first cut, on its schematics with estimated wire loads.
"Variants" are copies of the quadrature top's netlist with one change, run through ``signoff sim`` of the
quad_modes or quad_osc deck on the working tree of commits 7b09e1c and 66b9bb1 and not kept.

The array's other mode
~~~~~~~~~~~~~~~~~~~~~~

Four rings in a twisted loop have two modes whose links lie under 90 degrees: the wanted one, each ring 18
degrees behind the one before, and one with each ring 72 degrees ahead, in which all four taps fall together.
Started in the latter's state, the array must come back to 18 degrees within 300 ns (quad_modes). Three
arrangements of the coupling were tried for a single attractor.

Attempt 1, the coupling's strength. With each output-path copy's input device at 2/0.15 (before the path's
input grew), coupling capacitors of 5 to 10 um a side (54 to 204 fF) gave, at tt: 5 and 6 um settled in a mode
whose links alternate near -17 and -127 degrees (149 and 124 MHz), 7 um wandered without settling, 8 um came back
to 18 degrees (0.68 degrees from it at 300 ns), and 9 and 10 um wandered at about 164 MHz. At slow, 8 um ended
with the rings unlocked at 51.8 to 57.2 MHz. Once every node carried the path's 10/0.18 input device, 8, 9 and
9.5 um left the rings unlocked at tt (167 to 192 MHz) and 8.5 um came back (0.27 degrees). The couple is 8.5 um.
The window moves with the node's load, so it is a narrow one.

Attempt 2, a second capacitor from each node to the next ring's node k+3, which leads by 54 degrees in the
wanted mode and by 144 degrees in the other, so that the pair's first harmonic makes the other mode unstable.
On a first netlist with VRING held (4 um beside 5 um) the array stayed in the other mode. On the whole top, 8
beside 8, 6 beside 6 and 5 beside 8 um made every one of quad_modes' four starts fail at tt: new modes with all
links near 108 degrees or alternating near -136 and -8 degrees, which also took the array after the Vc steps.

Attempt 3, capacitors between rings two apart (A to C, B to D, and C's node k to A's node k+2, D's to B's), which
sit 36 degrees apart in the wanted mode and 144 degrees in the other, beside 8 um between neighbours. 4 and 6 um
both left the other mode's start failing at tt, and 3 and 4 of the four starts failed at slow.

The result stands: at 8.5 um every start of quad_modes ends in the wanted mode at tt and fast, and at slow the
start from the other mode's state does not (quad_modes in the quadrature sign-off run of commit 0bab6df). Power-up at slow also
fails: from a 20 ns supply ramp the array runs in a slow mode near 44 MHz for about 190 ns and is still unlocked
at 300 ns (quad_osc at slow, same run). This is listed in signoff/pending, and the watchdog of the plan, OUT1
and OUT3 sampled on OUT0's rise with a restart from all rings equal through the enable's rail header, is the next
step.

Output path on the tap's rising edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OUT is timed from the tap's fast rise through the pair's input device XNA, with the driver on the shifter's other
output. With the single version's sizes the path's delay spread 14.0 and 6.0 ps sigma at 100 and 250 MHz (quad_path
bench at tt, 10 samples), against 8.3 and 3.3 ps, because XNA's threshold offset goes straight into the delay. A
5/0.35 XNA with a stronger XPA spread more (10.7 and 4.7 ps over 20 samples) than 4/0.35 had: XPA moved the
switching point to the top of the tap's ramp, where the slope flattens. XNA is now a wide, short 10/0.18. Lowering
the driver's first-stage trip for duty, or skewing its output stage, moved the edge by -13.4 and -10.3 ps under
the 50 mV supply step at slow, because a weak pull-up's slow rise follows VDD, so XP1 stays 5 um. A long XPA
(3/0.3) for matching lifted duty at slow and 250 MHz to 64.6%. The path now spreads at most 6.76 and 3.01 ps sigma
at 100 and 250 MHz over the three corners (quadrature sign-off run of commit 0bab6df), with a thin margin at
250 MHz.

LO gates that track across corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A NOR driving 100 fF directly gave LO gaps of 55.5, 133 and 21.6 ps at tt, slow and fast (quad_lo bench), because
an inverter and a series pfet stack against one nfet do not track. A small NOR with a two-stage buffer, all of
standard devices, gave -2.6, 19.1 and -9.8 ps, since the standard pfets slow more at slow. An lvt output pull-up
slowed the buffer's first stage (gaps near -50 ps). Small timing devices spread one junction's gap from -19 to
+20 ps over 10 samples at slow. The gate is now an lvt pull-up stack, a wider NOR input pair and inverter, and an
oversized standard output pull-up, with gaps of 10.7, 18.5 and 8.0 ps and 10.5 to 24.9 ps over the samples at slow
(quad_lo bench, runs on the working tree before commit 7b09e1c).

One follower for four rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Growing today's 10/1 follower three to four times did not keep VRING: 24 fingers gave 0.904 V at slow under
0.7 mA, and 40 fingers (0.940 V) needed C_F of 69 pF, whose kick during the supply ramp took 177 ns to drain at
slow (scratch decks of the rail). At L = 0.5 um, 32 fingers of 10/0.5 give 0.936 V with 2.5 times less gate, so
C_F is 29.1 pF. With R_F C_F kept at 11 ns the rail settled in 105.4 ns at slow under 0.1 mA, where the follower's
gm is smallest, so R_F is now 186 ohm and the rail settles in 90.4 ns (quad_rail bench). The shorter follower
moves VRING by 4.8 to 5.2 mV over the supply range, over the single rail's 3 mV goal (stretch row quad_rail_line).

Windows at the bottom of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the coupling the array runs at only 10 MHz at Vc = 0.4 V at slow. The first quad_modes checks took three
periods and at most half a segment, and read the Vc = 0.4 V segments as wrong modes for want of periods; the
tuning sweep stopped at slow at 0.4 and 0.6 V for the same reason; and the first trim to 100 MHz started at
0.62 V at tt, where the array held two periods in its window. Checks at a segment's end now take 2.2 periods or
60 ns, up to 200 ns, with one whole period at the least; runs below 0.8 V last 500 ns; and a trim steers on the
last two edges and takes its window only in the run that meets its target. The supply deck first named its
files after ``$level.txt``, which ngspice reads as a variable of that name, and every run stopped.

Lock time from paired edges only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

quad_osc first read a lock time of 65.3 ns at tt (quadrature sign-off run on commit 66b9bb1), while OUT0 only
settled 139.8 ns after the ramp. The array powers up in the other mode at 71 MHz and switches to the wanted mode
near 150 ns. The lock measurement paired each edge with the nearest edge of the next ring at the settled
period, dropped the edges it could not pair, and then indexed the shorter list as if nothing had been dropped,
so the unpaired stretch vanished. An edge with no partner now counts as unlocked, and the same waveform reads
145.4 ns. A test with one ring standing still until 80 ns covers it.

Enable
------

The entries below are the enable's first cut: the rail's header, the VRING-low detector, the driver's hold and
clock inverter, and the control block through the stock OpenROAD flow. Block figures come from each block's own
bench (``signoff sim`` of its configuration on the working tree before commit e57e806), flow figures from the
flow's reports of the runs named.

GATE's half period at ss with the stock clock tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every register moves on CLK's fall and GATE must reach the driver's NAND before OUT's next rise, half a period
later: 1.125 ns at 444 MHz, less the 5% derate. The stock flow missed it at ss_100C_1v60 with 5% derates. With
dfrtn_1 registers and the stock clock tree the setup slack was -0.71 ns, because the tree's two levels cost
0.5 ns and dfrtn_1's clock-to-Q about 0.9 ns. dfrtp_1 behind an inverter with the stock tree gave -0.61 ns, since
the tree builder cloned an inv_1 at each register and still built two levels, and a tree limited to clkbuf_4
with clusters of 16 gave -0.62 ns with seven hold violations. Removing the tree after clock tree synthesis, with
dfrtn_1 and unbuffered ports, gave -0.15 ns, from a 0.19 ns clock slew and GATE and RDY feeding logic inside;
moving the core against the left edge gave -0.10 ns. Registers of their own for GATE and RDY, which feed nothing
inside, gave -0.03 ns, and busy's input through a half adder -0.43 ns. The block now bars dfrtn_1, so every
register is a dfrtp_1 behind one clkinv_4 that the flow must not touch, builds no tree, leaves its ports
unbuffered and gives run_n a whole period. The setup slack at slow is +0.018 ns and every other slack is positive
(flow reports after ``make ctrl`` on the working tree of commit e57e806, after GATE was set to close one edge after
RDY).

Pins that the router left short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS of the flow's GDS first found clk, rst_n, gate and run_n open: the router stopped each met3 wire at
x = 0.46 um, while the pin's label sat at 0.40 um on pin-only metal. Pins of 1.6 um made it worse (the wire
started at 1.38 um), and a special wire never reached the DEF. flow/route.tcl now extends each pin's net wire
over the pin's whole length.

Detector's pull-up and sense device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An always-on pull-up (pfet_01v8_lvt 0.42/20, gate on VSS) drew 1.74 uA at fast with the rail running, close to
the 2 uA allowed, and a 20 um gate did not fit the block's outline. XPULL's gate is on VRING, so once the rail
runs it only sees VDD - VRING, and 0.42/8 draws 0.55 uA at fast. A narrow sense device (0.42/1) put the rising
trip at 0.72 to 0.87 V, too near the rail's 0.9 V at slow, and widening it to 1 to 5 um only brought it to 0.66
to 0.71 V. XSENSE is 5/0.5, with trips of 0.65 to 0.68 V rising and 0.50 to 0.53 V falling.

Header vias off the source strips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The header's via1s were first placed at the gate pads' positions, 0.1 um off the strip centres, which gave 104
met1.2 errors in Magic and 8 m1.2 errors in KLayout. The script now takes the strip centres (0.48 um pitch)
from the generated cell.

The driver's cell for the NAND and the clock inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two-finger devices, tried to keep the driver's 10.5 um height, came out 0.31 um taller, with the two fingers'
gate contacts on opposite sides. The NAND's two 4/0.15 nfets are one finger each. A pfet column at a 2.05 um pitch
beside a tall nfet overlapped the generator's p-well ring (three "Can't overlap those layers" errors in Magic),
so those columns stand 2.11 um apart, and the cell grew from 8.26 to 12.48 um wide.

OUT's period under the ripple after the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NAND in the driver's second stage and the clock inverter on the shifter's output, the clock bench's
deviation of OUT's period under the ripple rose from 0.421 to 0.533% at slow on the drawn core (``signoff sim``
of the clock bench at slow on the working tree of commit e57e806), over the plan's 0.5% (stretch row
ripple_budget) and well inside the specification's 2%. The shifter's output now carries 3.44 fF of extracted
wiring against 1.37 fF, because it reaches the clock inverter, which sits apart from the driver's first stage. A
clean GATE (a DC source in place of the rippled supply behind 1 kohm) took 0.031% off one ripple phase, and
shorting the rail's header took nothing off, so the driver's path carries the rest.

Most of the deviation comes when the ripple's step lands during the shifter output's fall, after XNO has
started to pull but before the driver's first stage trips. Screening runs on the flattened core (netlist edits
at slow, not kept) ranked the levers: less wiring on the shifter's output took the most off, a wider XP1 some,
and a narrower XNO made it far worse (1.79%), because its slower fall is what the step hits. The recorded
attempt redrew the driver with the clock inverter at the input's entry and XP2 at 2/0.15 so that the columns
fit, which cut the input's wiring in the driver to 2.36 fF and brought the deviation to 0.484% at slow, 0.259%
at tt and 0.137% at fast (clock bench on the drawn core, ``signoff sim`` on a copy of commit 1691f43). The
bench samples the ripple's phase every 0.25 ns, and between those points the peak can sit a little higher
(0.570% against 0.533% before the redraw), so the margin on the 0.5% goal is thin.

Header fingers in every time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The header was first drawn as eight fingers of 5/0.15, and the extraction holds each finger as a device of its own,
evaluated at every time step of every long sweep although the header is only a switch. With the detector and the
driver's four new devices the core cost about a fifth more per run than the old top (tune bench at tt, 313 against
258 CPU s, ``signoff sim`` on the working tree of commit 751f97f and on commit f4b71d0), and the enable's sign-off
run took 13,730 CPU s. The header is now two fingers of 20/0.15, the same width, turned to fit below the follower.
The wider fingers fall in a leakier model bin, so the rail's sleep current at fast rose from 624 to 786 nA.

CI past its budget after the enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone CI with the enable (commit 9a0023f) passed, but it took 2,152 s and 14,399 CPU s. The
budget is 30 minutes and 11,000 CPU s, and the last CI before the enable took 1,428 s and 10,204 CPU s. We ran
the same CI of commit 9a0023f again, on the extracted cells, with each ngspice process's CPU time logged. The logic is what costs: 55 ns of the logic
alone takes 38 CPU s, and each 300 ns osc run of the whole top takes about 166 CPU s. The top with the logic
runs osc at three corners, in safro_top, in ``make osc`` and in the short-channel fault. It also runs startup
at three corners and again in the decoupler fault, and enable and off at every corner. On the core, the
clock bench's twenty ripple phases took about 2,500 CPU s, the tuning sweep with its samples 1,600, the
baseline 1,400 and the model 1,000.

Commit a231972 made these cuts:

* the tuning sweep and the nominal band edges run at a 200th of the period (duty within 0.03 points at tt, slow
  and fast)
* the baseline runs at tt in CI, and ``make baseline`` runs it at every corner
* ``make osc`` runs beside ``make test``
* the clock's ripple phases run over four processes

The same commit also ran the top's osc at a 40 ps step, which moved f by only 0.06 MHz at tt. At slow, however,
it took the osc_windows row from 0.0993% to 0.1007%, over our 0.1%, because the reference filter is still
settling in the 300 ns run. The step went back to 20 ps, so the row keeps its thin margin at slow.

With the step back at 20 ps, the clean-clone CI of commit 9aa2724 passed, but it took 2,246 s and 15,702 CPU s.
In the same run the unchanged safro_quad spent 1,781 s in its spec stage against 1,348 s in the run of commit
a231972, so the machine ran about a third slower. The CPU seconds that .ci/run prints move with the host's load,
which makes a few hundred seconds of cuts hard to see. The clean-clone CI of commit ba9583e, which changed only
.ci/run and comments, took 2,006 s and 14,238 CPU s. The budget stays open in signoff/pending after these
three attempts:

* the header's fingers and the samples' step (commit 9a0023f)
* the cuts of commit a231972
* the run of commit 9aa2724

The next levers are the top's own runs with the logic (startup at a coarser step failed at tt, where it moved
start-up from 11.7 to 15.7 ns), the model bench's steps and the clock's 260 ns ripple runs.
