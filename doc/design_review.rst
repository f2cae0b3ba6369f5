Design review
=============

The plan was reviewed before any circuit was drawn, a second reading of the plan and the specification added
two cases, and a second round (findings 11 to 15) read the revised plan after the first cut. The stage change
that closed the swing was reviewed once more before it was adopted (rows C to E), and a third round (findings 16
to 20 and row I) read the plan after the whole oscillator was drawn. The fourth round's findings 21 to 25 and
row K cover the enable, and the fifth round's findings 26 to 31 and row J the quadrature version. This table
keeps each finding
with the case that fails, what we changed, and the bench or run that shows it now. Each figure names its run and
says whether it comes from the schematic or from extracted blocks. "Sign-off run" means the CI run (``bash .ci/run``, which runs
``make test``) of commit 611fbd9 on a clean clone, in which ``signoff run signoff/safro.toml`` simulates the ring, shifter and
driver extracted and the rail as its schematic, with the wiring between blocks estimated in the benches. "The top's
sign-off run" is ``make test`` on commit 61d20b9, in which every row runs on the whole drawn top, extracted. The
datasheet gives every row from the latter.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 33 34

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The pfet_01v8 pull-up has no overdrive on a 0.9 V rail at slow (\|Vt\| about 0.85 V), so the rising edge
       is in weak inversion and tune_high fails.
     - Serious
     - The follower's body is tied to its source (isolated p-well, deep n-well on VRING), which lifts VRING to
       about 1.02 V at tt. The first cut kept pfet_01v8 (8/0.15). On the whole circuit at slow, Vc = 1.4 V, it ran
       at 173.0 MHz (a one-off ``signoff sim`` of the osc deck at Vc = 1.4 V), under both the plan's 300 MHz and the
       specification's 250 MHz, so the pull-up is pfet_01v8_lvt, now 7.5/0.35 (row C), which reaches 273.2 MHz
       there with the drawn ring, shifter and driver in the sign-off run.
     - tune at slow (f_vc1p4_mhz), and the stage bench's pull-up current at \|Vgs\| = VRING (stretch row
       pullup_overdrive).
   * - 2
     - Near threshold the ring's frequency follows VRING at 5 to 7 /V, and a short follower moves VRING by 4 to
       5 mV over the supply range, so supply pushing reaches 2 to 3%.
     - Serious
     - Follower of six 10/1 fingers (L = 1 um, W L = 60 um²) and the lvt pull-up's overdrive. The follower still
       moves VRING by 3.5 mV at every corner (rail bench in the sign-off run), over the plan's 3 mV budget, because its gds/gm is
       about 0.01 at L = 1 um. Supply pushing is 0.33, 0.41 and 0.24% at tt, slow and fast in the sign-off run.
     - supply at every corner, printing VRING at each supply; stretch row rail_line.
   * - 3
     - At Vc = 0.4 V the starving device is below threshold, so the bottom of the range spreads widely between
       corners, and a slow corner's period can outlast a fixed window.
     - Serious
     - Each stage has an always-on floor device (nfet_01v8 0.42/8, gate on VRING) beside the starving
       device, so the ring runs at Vc = 0.4 V at 11.3, 17.3 and 16.9 MHz (slow, tt, fast; tune in the sign-off run). The tune bench runs a
       short scout at every point, sizes each window to 12 settled periods after 150 ns, and reruns a point once
       with a longer window if the scout saw too few edges.
     - tune at every corner, printing every point's frequency.
   * - 4
     - During the supply ramp the follower's channel charge kicks its filtered gate, and with a slow R_F C_F the
       rail stays high past the start-up limit.
     - Serious
     - R_F C_F = 10.8 ns (991 ohm, 10.9 pF), with C_F about 22 times the follower's Cox W L. The start-up bench
       takes its settled period from a separate steady run and prints VG's deviation at the end of the ramp and
       100 ns later (stretch row startup_gate). The sign-off run gave 24.6, 23.6 and 25.4 mV at the end of
       the ramp and 0.20, 0.45 and 0.06 mV 100 ns later (tt, slow, fast).
     - startup at every corner (t_start_ns, vg_dev_mv, vg_dev100_mv); rail bench (t_settle_ns).
   * - 5
     - A duty correction placed after the regenerating shifter acts on 150 ps edges and moves duty by under 1%.
     - Serious
     - The skew sits in the shifter's complement inverter on VRING (pfet_01v8_lvt 4/0.35 against nfet_01v8
       0.42/0.4), and the driver's first stage is nearly balanced. The real ring node came out at 49 to 56% duty
       (ring runs during the first cut, not kept) rather than the 55 to 60% the plan expected, so the first skew over-corrected and was reduced. OUT's duty
       in the band lies in 45.5 to 52.1% over the three corners (tune in the sign-off run).
     - tune duty at every corner and over 10 mismatch samples; shifter bench at 100 and 250 MHz printing both
       path delays (stretch rows shifter_duty_100 and shifter_duty_250).
   * - 6
     - A supply step moves one period by +Δ and the next by −Δ, so peak-to-peak deviation is 2Δ, and since
       20 MHz is exactly ten clock periods a coarse phase sweep can miss the shifter's switching window.
     - Serious
     - The clock bench sweeps the ripple's phase in 0.25 ns steps over one 5 ns clock period with 0.2 ns ripple
       edges, and reports the worst phase. The shifter's lvt pair device passes 5.6 times its cross-coupled load's current at slow (a one-off DC
       operating point of the two devices alone at ss and 0 C, gates on VRING = 1.00 V and VSS, VDD 1.62 V,
       both drains at 0.81 V). The worst
       deviation is 1.77% at slow, where one edge moves by 32.4 ps for a 50 mV step through the drawn shifter and
       driver (shifter bench in the sign-off run, VRING held at 1.05 V), over the plan's 12 ps budget; with the
       schematic shifter and driver the step was 19.2 ps and the deviation 1.14% (first cut's sign-off run).
     - clock at every corner (period_dev_pct, worst_phase_ns); stretch row shifter_delay_step.
   * - 7
     - Bench start-up can pass or fail falsely: uic leaves VG unsettled, the all-equal DC point pulls VRING low,
       and a failed measure keeps an old value.
     - Serious
     - No uic. Each run leaves the DC point through an .ic on P1. Windows open at least 30 ns after release and
       only once every period's mean VRING stays within 2 mV of the run's final value. A missing edge or file
       fails the bench, and the measurement code has known-answer tests.
     - osc at every corner over two windows that must agree within 0.1% (row osc_windows); tests/test_measure.py.
   * - 8
     - With each corner's own rail as the model's reference, the rail term vanishes and a model with k_rail of
       the wrong sign still agrees.
     - Minor
     - The model bench fixes VRING0 at the tt rail (1.001 V), skips Vc = 0.9 V in its table and compares the
       model with the whole drawn top at 0.9 V. The drawn rail stays within 14 mV of VRING0 at every corner, so
       the rail term is only 1 to 2% of f and a zero or negated k_rail moves the agreement by about as much (hand
       runs of the model in Icarus with k_rail changed). The comparison that catches it is the model's pushing
       against the supply bench, on the sign of the change as well as its size. The interpolation is a cubic in
       f rather than in ln f (see the failure notes).
     - model_agreement at every corner; ``make model-check`` after the sign-off run; the planted sign flip
       tests/faults/k_rail_sign.patch, which tests/test_model.py applies to a copy of the model and which fails
       that comparison.
   * - 9
     - One ring edge of about 40 fC moves a 5 pF decoupler by 8 mV.
     - Minor
     - C_D is 9.1 pF. The ring's own edges move VRING by 0.85 to 1.37 mV peak to peak at 200 MHz (clock in the
       sign-off run).
     - clock's vring_pp_mv (stretch row rail_ring_edges).
   * - 10
     - The CPU table lacked the noise bench and the long windows.
     - Minor
     - The sign-off run's time is recorded with each landing; the longest benches are tune and clock.
     - CI log ("CI took N s wall, M CPU s").
   * - A
     - The oscillator is only drawn block by block, so the wiring between blocks (P5 to the shifter, VRING, the
       shifter to the driver) would leave sign-off once all four blocks are drawn, and a 30 um P5 wire adds 6 fF
       to one ring node.
     - Serious
     - Every block and the top are drawn, and signoff/safro.toml lists the top alone, so every row runs on its
       flat extraction with the wires between the blocks, and the benches' wire estimates are gone. In the top's
       sign-off run the frequency at tt and Vc = 0.9 V is 201.3 MHz against 202.0 MHz with the estimates.
     - Every row of signoff/safro.toml; signoff/safro_top.toml (DRC, LVS and the frequency at tt on the top).
   * - B
     - A start-up bench that kicks the ring with a large .ic skips the slow growth from the all-equal state and
       passes even when the ring would not start in time.
     - Serious
     - The start-up bench starts from the unpowered operating point (VDD at 0 V, the reference and Vc settled)
       with only 1 mV on P1, and ramps the supply over 20 ns. Only the separate steady run is kicked.
     - startup at every corner.
   * - 11
     - The plan's swing levers (node capacitance, the pull-up's W/L or L, the floor device) all move one ratio,
       the pull-up's current per node capacitance, so the 80% swing at fast costs the top of the band at slow.
     - Serious
     - Each stage gained a bypass of its starving path: an nfet_01v8 0.42/0.15 from the starved node to VSS,
       gated by the following stage's output. While a stage's output rises the bypass is still on, so the stage
       trips near mid-rail, and once the next stage has tripped the bypass finishes the fall at full current.
       The least swing in the band is 104.7, 107.3 and 102.0% of VRING at tt, slow and fast (tune in the sign-off run, extracted ring), and 104.8, 107.2 and 102.1% in the ring's own configuration. The stage bench
       prints the pull-up's current near threshold (ipu_near_ua, \|Vgs\| = 0.27 VRING) beside its full current
       (ipu_ua), and tune prints the rise share at Vc = 0.9 and 1.4 V. The failure note on the swing keeps the
       attempt and its figures.
     - swing at every corner; ring_swing on the drawn ring (signoff/safro_ring.toml); the crossings; stage bench.
   * - 12
     - Once the top is drawn and listed alone, the model's block runs would fall back to schematics while its
       whole run uses the flat extracted top, so the two disagree by about 7%.
     - Serious
     - signoff/safro.toml lists the drawn top alone, so the model bench's netlist is the flat extracted top. Its
       table and k_rail come from that top with VRING held through a 1 ohm bench source at the bench's own net
       xdut.vring, and VRING against load and supply from the same top left free.
     - model_agreement at every corner.
   * - 13
     - Blocks that tap the substrate are shorted through it in extraction, so a top without one block's VSS strap
       passes LVS and every row.
     - Serious
     - The top (layout/safro.tcl) marks isosub (81/53) over the ring, the shifter and the driver, and only the
       rail taps the common substrate. Its planted fault leaves out the driver's ground strap, and LVS of the top
       then finds the driver's VSS as a net of its own.
     - LVS of signoff/safro_top.toml; its fault tests/faults/driver_ground_strap.patch.
   * - 14
     - The flat extraction renames xdut.xrail.vg to xdut.xrail_vg, so start-up finds no gate column on the drawn
       top.
     - Serious
     - The measurement code takes either spelling (a unit test for each), and the start-up deck saves the
       flattened name xdut.xrail_vg, which the top also labels on metal.
     - tests/test_measure.py (both spellings); startup at every corner on the drawn top.
   * - 15
     - Under a layout fault, only nets labelled in the top keep their names, so .ic, save and the rail column fail
       and a fault counts as caught whatever it does.
     - Minor
     - The top labels vring, p1 to p5, shifted and xrail_vg on metal. The faults that patch a layout and
       simulate a row (filter_on_vdd, follower_body_on_vss, decoupler_on_vdd, starve_short_channel) are drawn in
       layout and schematic alike, so the extraction still matches, and each fault's log shows its row on a value
       (for example supply pushing 21.19% at slow under filter_on_vdd and function_typical 335.93 MHz at tt under
       starve_short_channel, in the faults stage of the sign-off run of commit 83fe61b).
     - The faults of signoff/safro.toml; the layout faults of signoff/safro_ring.toml and signoff/safro_top.toml.
   * - C
     - After extraction, the top of the band at slow and Vc = 1.4 V fell to 246.5 MHz with the first drawn ring
       (the stage-change review's run on a draft ring, shifter and driver extracted): the ring's wiring came to
       about 7.7 fF a node against the 2.5 fF estimate, and the plan's 300 MHz schematic target covers only a
       17% drop.
     - Serious
     - The pull-up went to 7.5/0.35, the pull-down to 5/0.15 and the starving device to 1.6/0.15. The starving
       device's width adds nothing to the ring nodes, and the wider pull-up and pull-down lift the top at slow
       more than the middle of the band at tt. With the drawn blocks the top at slow is 273.2 MHz and Vc = 0.9 V at
       tt gives 202.0 MHz (sign-off run).
     - tune_high at slow and function_typical at tt, extracted.
   * - D
     - The noise bench held the stage's NEXT input at mid-rail, a state the ring never has: NEXT is low while
       the output falls and high while it rises.
     - Minor
     - The stage runs with NEXT low and with NEXT high, and the two noise densities are averaged, since each
       edge takes about half the period. The estimate is -104.9 dBc/Hz at tt (sign-off run).
     - noise at tt (stretch row phase_noise).
   * - E
     - In the drawn ring P5 carries 5.9 fF of wiring against 8.4 to 8.5 fF on P1 to P4 (extracted ring, build of
       the commit that carries this table), because P5 reaches no shifter copy.
     - Minor
     - The top places the shifter against the ring's right edge, level with P5's track, and runs P5 on in met3.
       In the top's extraction P5 carries 9.42 fF against 8.41 to 8.70 fF on P1 to P4, 10% over their mean and
       not within the plan's 5%, because the route runs 7 um alongside P3's and P4's tracks and the shifter's own
       input carries more wiring than its copies. The failure note keeps what was tried, and the duty rows hold
       at every corner with it.
     - The top's extraction (signoff/safro_top.toml); duty at every corner; signoff/pending (p5_wiring).
   * - F
     - Duty under mismatch has the least margin at the band's edges, where the skewed complement trips on the
       ring's slowest edge.
     - Minor
     - ``make mismatch`` trims each of 30 samples to 100 and 250 MHz at tt, slow and fast and records the duty
       there in doc/crossings.rst, outside CI. All 180 figures lie in 43.7 to 57.3% (slow the widest), inside the
       specification's 42 to 58%, so no sample called for a mend.
     - make mismatch (sweeps/mismatch.toml); duty_*_mismatch with 10 samples at tt in CI.
   * - G
     - The specification asks for each block's shortest bench at the crossings that its ranges allow before the
       corners count as closed.
     - Minor
     - ``make crossings`` runs the rail, stage, shifter, driver, osc and startup benches at slow and cold, fast and
       hot at 1.62 V, and ss and ff with the opposite R and C (sweeps/crossings.toml). Every binding row of those
       benches holds there; the figures are in doc/crossings.rst.
     - make crossings, outside CI.
   * - H
     - The noise bench wrote its netlists as strings inside Python, where a reader can't run or check them as
       decks.
     - Minor
     - The stage at its switching point is a plain deck (benches/noise_stage.sp). The command only trims it (the
       corner's models, the signed-off cells, the trimmed Vc) and reads what it writes. It keeps the ring's
       schematic, because the drawn ring is flat and has no stage subcircuit. The node charge now comes from two
       held runs of the drawn top (row I), which the command writes as the model bench writes its held runs.
     - noise at tt; tests/test_measure.py (the trim of a deck, and a missing parameter that fails).
   * - 16
     - Kvco 2:1 at tt costs the band at the corners with today's ring: with a period of a/I + b, even a linear
       current gives a ratio of about 2.25 with b near 1.24 ns.
     - Serious
     - Three recorded attempts, in the order b, ceiling, knee (doc/failures.rst, "Tuning curve far from 2:1").
       No faster free edge kept the top of the band at slow, so b stays: the tune bench's fit of the period
       against the starve-stage current (one ring stage's schematic) gives 2.69, 2.88 and 1.91 ns at tt, slow and fast, against 3.04 ns at tt
       on the old ring. The ceiling and the knee brought the ratio from 21.7 to 4.18 at tt, with f(1.4) at slow
       280.0 MHz and f(0.4) at fast 18.2 MHz (tune bench, sign-off run of commit 83fe61b). kvco_linearity stays
       unmet with that best figure.
     - tune at every corner (b_ns, kvco_0p9_mhz_per_v, kvco_ratio and the starve-stage currents); kvco_linearity
       in signoff/pending.
   * - 17
     - The starving device leaves saturation above about 0.7 V, and the pull-down with its gate at VRING sets a
       ceiling on the stage's current.
     - Serious
     - The pull-down is nfet_01v8_lvt 4/0.15, so the stack keeps growing up to Vc = 1.4 V. The starve-stage
       current (schematic stage) at tt rises from 74.2 uA at 1.0 V to 138.6 uA at 1.4 V, and f(1.4) at slow is 280.0 MHz with
       the 1.6/0.5 lvt starving device (tune bench, same run).
     - tune at slow (f_vc1p4_mhz, tune_high) and the starve-stage currents that the tune bench prints.
   * - 18
     - A V-to-I converter breaks the specification's four blocks and has no room on VRING.
     - Serious
     - The converter is dropped from the plan, and Vc stays on the starving gates. The knee moved with an
       nfet_01v8_lvt 1.6/0.5 starving device on Vc instead. Supply pushing is 0.37, 0.55 and 0.21% and the
       ripple's period deviation 0.24, 0.42 and 0.12% at tt, slow and fast in the same run.
     - tune, supply and clock at every corner.
   * - 19
     - The duty budget left too little for mismatch at the band's bottom (σ about 2.7% at 100 MHz).
     - Serious
     - The duty rows under mismatch run their 10 samples at tt, slow and fast, as the locked limits now say. The
       flip of OUT's timing edge first raised duty at 250 MHz to 60.6% at slow; the complement's pull-down became
       nfet_01v8_lvt in the shifter and in the ring's four copies, and the driver was re-skewed
       (doc/failures.rst). Nominal duty is 47.5 to 48.4% at 100 MHz and 50.9 to 52.3% at 250 MHz over the three
       corners, so the 100 MHz budget of 50 ± 1% misses by up to 2.5% after three recorded attempts and stays
       open as the stretch row duty_budget_100. The long mismatch run was repeated on the drawn top
       (doc/crossings.rst).
     - duty_low_mismatch and duty_high_mismatch with 10 samples at each corner; edges (duty_budget_100,
       duty_budget_250); make mismatch.
   * - 20
     - The flip breaks the model bench, which paired each P5 edge with OUT's next edge in the same direction.
     - Serious
     - t_out is the delay from P5's fall to OUT's rise alone (measure/model.py), and the model inverts the
       ring on its way to OUT. The shifter bench's delay step reports the same edge.
     - The model bench (model_agreement), ``make model-check`` with the planted k_rail fault, and
       tests/test_model.py.
   * - 21
     - EN as an immediate reset makes the runt that the enable exists to prevent, and nothing resets the logic
       when EN is already high at power-up.
     - Serious
     - EN passes only through safro_ctrl's two-flop synchroniser, on both edges, and RUNB is not (EN or busy), a
       clocked closing state. RDY falls on the first clock fall that sees EN low, GATE one fall later and the
       rail one after that. The reset comes from safro_detect, a VRING-low detector (trips at 0.65 to 0.68 V
       rising and 0.50 to 0.53 V falling over the corners, detect bench), which holds the logic through the
       supply ramp and until the ring runs after each wake. In the enable's sign-off run (``make signoff`` on commit 751f97f) the shortest OUT high time around EN's edges
       is 98.4% of the settled one and the shortest low time 95.3%, with EN's fall at two phases near the band's
       bottom, four near its top and four at Vc = 1.4 V at fast (427 MHz). Start-up with EN tied high through the
       ramp takes 30.3 ns at slow.
     - enable and startup at every corner; ctrl's reset test (tests/reset, 0 unknowns) and its netlist run
       (four clock falls from reset to GATE, one from RDY to GATE); the planted fault ctrl_single_sync, which
       the model's bench catches.
   * - 22
     - Waking through a discharged C_F misses the start budgets, and a pMOS on VREF with its well on VDD is
       forward-biased in the start-up bench.
     - Serious
     - A pfet_01v8 header (two fingers of 20/0.15) cuts the follower's drain, so C_F keeps its charge in sleep
       and VREF carries none. Its drop is 16.4 mV at 150 uA at slow (rail bench), and no pMOS passes VREF. The
       count is two falls after the synchroniser: the first OUT rise comes 41.2, 50.7 and 43.0 ns after EN at
       worst at tt, slow and fast (the enable's sign-off run (``make signoff`` on commit 751f97f)), and start-up after the ramp at slow is 30.3 ns.
     - enable (enable_first_edge) and startup (startup_budget) at every corner; the rail bench's header_drop and
       sleep rows.
   * - 23
     - The logic's clock has the wrong phase, loads the timing edge, and leaves a half-cycle path at 444 MHz.
     - Serious
     - The clock is a minimum inverter of its own (0.42/0.15 each) in the driver on the shifter's output, in
       phase with OUT, and every register moves on its fall, so GATE changes only while OUT is low. GATE's half
       period is timed in the flow with a 2.25 ns clock and 5% derates: setup slack +0.018 ns at ss_100C_1v60,
       every other slack positive, after the stock clock tree gave way to one clkinv_4 (Design failures, section
       "GATE's half period at ss with the stock clock tree"). The shifter bench's step of the timing edge is
       0.54 ps at slow, inside 7 ps, and OUT's period deviation under the ripple is 0.484% at slow (clock bench,
       the enable's sign-off run (``make signoff`` on commit 751f97f)).
     - shifter and clock at every corner; enable (the run at 427 MHz at fast); ctrl's slack figures.
   * - 24
     - A hold device that fights a driver stage draws current in sleep.
     - Serious
     - The driver's second stage is a NAND of MID1 and GATE, so GATE low holds MID2 high and OUT low with the
       stack's series nMOS off, whatever state the shifter's latch froze in. Asleep the whole top draws 0.018,
       0.018 and 0.80 uA at tt, slow and fast after a stop, and 0.0066, 0.0014 and 0.91 uA after a power-up with
       EN low (off bench, the enable's sign-off run (``make signoff`` on commit 751f97f); the figures at fast
       come from before the header's redraw).
     - off at every corner; the driver bench's hold and sleep rows; clock.
   * - 25
     - The logic as transistors in every whole-top run puts CI past an hour.
     - Serious
     - Measured first, at tt on the extracted netlists with one ngspice thread each: a tune point (Vc = 0.9 V,
       200 ns) took 10.3 CPU s on the core and 66.1 s on the top with the logic, and a ripple phase (260 ns at
       5 ps) 26.1 s against 166.6 s. The long sweeps run on safro_core, the drawn top without its logic, with
       GATE and RUNB driven by the bench; osc, startup, enable and off run on the whole top with KLU, osc and
       startup at a 20 ps step, which moved f by 0.02 MHz at tt, and the enable's runs at a 150th of the
       period. The flow runs with ``make layout`` (about 65 CPU s). The enable's sign-off run took 13,730 CPU s
       and 1,838 s on 8 cores for ``make signoff`` alone, over the plan's 11,000 and 30 minutes for the whole of
       CI, because every run on the core also costs about a fifth more than on the old top (a tune at tt took
       313 CPU s against 258 s, and the model bench 263 s against 204 s, ``signoff sim`` at tt of both), mostly
       for the header's eight fingers, each a device of its own in the extraction. Since then the header is two
       fingers of 20/0.15, the mismatch samples' edge runs take a 200th of the period (duty within 0.02% of a
       400th on two samples at slow) and the baseline's ripple sweep half its phases at a 10 ps step. Clean-clone
       CI still missed the budget. Commit 9a0023f took 2,152 s and 14,399 CPU s. After the cuts of commit
       a231972 (Design failures, section "CI past its budget after the enable") commit 9aa2724 took 2,246 s and
       15,702 CPU s, and commit ba9583e 2,006 s and 14,238 CPU s. safro_quad, which did not change, took a
       third longer in the run of 9aa2724 than in the one before it, so the machine's speed varies between
       runs. The budget stays open in signoff/pending (ci_budget).
     - The CPU time in .ci/run's last line.
   * - 26
     - The quadrature array misses the band's top at slow: the coupling costs 11 to 20% of the single top's
       271.6 MHz there, and a run at tt alone hides it.
     - Serious
     - The quadrature ring is safro_ring's stage at twice its widths, so that the coupling's 151 fF and the output
       path's input device weigh less on each node. Not yet enough: f at Vc = 1.4 V is 228.5 MHz at slow against
       275, with 195.7 MHz at Vc = 0.9 V at tt (quadrature sign-off run of commit 0bab6df, schematics). Listed in
       signoff/pending for the work on corners.
     - quad_edges, f at Vc = 0.4 and 1.4 V at every corner (quad_tune_low, quad_tune_high).
   * - 27
     - The phase-error split forgot the reference path: OUTk's error carries the array's and two output paths'.
     - Serious
     - Each output path is timed from the tap's fast rise through the pair's input device (10/0.18), with the
       driver on the shifter's other output. One path spreads at most 6.76 ps sigma at 100 MHz (fast) and 3.01 ps
       at 250 MHz (slow), against 8.3 and 3.3 ps (quad_path, 10 samples at each corner, same run). The array's
       own share is not met yet: the quadrature error at the band's bottom spreads 1.01 degree sigma over 10
       samples at fast, and four samples exceed 2 degrees (listed in signoff/pending).
     - quad_path's two stretch rows, quad_edges' samples (quad_error_mismatch, quad_error_sigma), ``make quad-long``.
   * - 28
     - Samples at Vc = 0.9 V sit where mismatch is smallest.
     - Serious
     - quad_edges trims each sample to within 5% of 100 MHz, the band's bottom, and judges the quadrature error,
       LO width and gap and OUT duty there. ``make quad-long`` on commit aa052aa ran 30 samples at tt, slow and fast
       at both band edges (Quadrature version, section "Long runs"), and its largest error, 3.55 degrees at fast
       and 100 MHz, moved CI's 10 samples from slow to fast.
     - quad_edges with 10 samples at fast; ``make quad-long``.
   * - 29
     - The CPU budget did not add up. The tune bench's 30 mismatch samples swept all 11 Vc points, about 7,500
       of the 13,000 CPU seconds of CI, although only the band's points bear on the duty rows that samples judge.
     - Serious
     - .ci/run prints CI's wall time and CPU seconds (children's user and system time). A mismatch sample of the
       tune bench trims the band's two edges only, as the edges bench does, and every trim of the top at a signed
       corner starts from that corner's nominal Vc and steps along its slope, so a sample meets an edge in one or
       two runs. The rows, sample counts and corners of the lock are unchanged. ``make signoff`` on commit
       83fe61b, the whole sign-off stage of CI, took 7,211 CPU seconds and 1,013 s on 8 cores, against about
       13,000 CPU seconds for the same stage of the clean-clone CI of commit b24476e. The whole clean-clone CI
       of commit c63cfbd (``bash .ci/run`` with an empty HOME) took 1,034 s and 7,139 CPU seconds on 8 cores.
       The quadrature version's own configuration took 2,252 CPU seconds (quadrature sign-off run of commit
       0bab6df), against its 3,000. Each of its benches is one short
       transient a corner and sample, released with every ring equal, with its samples at one corner only, and the long
       runs are ``make quad-long``.
     - The CPU time in .ci/run's last line.
   * - 30
     - One rail for four rings breaks the area budget, and today's follower loses VRING at 600 uA.
     - Serious
     - safro_quad_rail has 32 fingers of 10/0.5 (VRING 0.936 V at slow under 0.7 mA on the rail alone and 0.959
       V at Vc = 1.4 V on the array, quadrature sign-off run of commit 0bab6df), C_F of 29.1 pF (21.8 times the follower's gate)
       and C_D of 36.4 pF (4.6 mV or less under one edge's 150 fC), both as cap_mim_m3_2 over cap_mim_m3_1: 18
       stacked pairs of 30 x 30 um, 0.0162 mm² of plate. The area row waits for the layout (signoff/pending).
     - quad_rail_headroom on the array at slow, quad_rail's rows; the area once drawn.
   * - 31
     - The loop's other mode persists: started in it, the array need not come back to 18 degrees.
     - Serious
     - Three arrangements of the coupling were tried for a single attractor (Design failures, "The array's other
       mode"): the coupling's strength from 54 to 204 fF, a second capacitor to the next ring's node k+3, and
       capacitors between rings two apart. Only a narrow range of strength comes back, and 8.5 um (151 fF) does
       at tt and fast. At slow the other mode's start and a power-up stay unlocked at 300 ns, and at tt the
       power-up leaves the other mode only near 150 ns (quad_modes and quad_osc, quadrature sign-off run of commit 0bab6df). The
       watchdog is the next step and is listed in signoff/pending.
     - quad_modes and quad_osc (wrong_mode) at every corner; ``make quad-long``'s seeded random starts.
   * - I
     - Minor findings of the third round: the budgets against today's figures; the shifter bench's P5 and its
       step budget of 7 ps; the driver as a chain of three; a light load on the shifter's output; OUT's
       falling-edge deviation printed; the pfet_01v8_lvt pull-up stated as a departure from the specification.
     - Minor
     - ``make shape`` fits the shifter bench's P5 from the drawn top at the three corners and the crossings
       (benches/shifter_p5.spice, generated by measure/p5_deck.py), and shifter_delay_step now reports the timing
       edge against 7 ps. The driver is three stages, and the shifter's output drives the first stage's 4 um of
       gate. The clock bench prints the ring node's period deviation and OUT's falling-edge deviation at every
       corner. The README and the datasheet state the lvt pull-up, why and what it costs. The noise estimate's
       node charge comes from the drawn top with VRING held through a meter.
     - shifter and clock at every corner; noise at tt; the README and the datasheet.
   * - J
     - Minor findings of the fifth round: D's node k+2 falls 72 degrees after A's node k, not before; an LO width
       of 25 ± 1.5% conflicted with a 2 degree quadrature error and a 30 ps gap.
     - Minor
     - safro_couple joins D's node k to A's node k+2, which lags it by 72 degrees (Quadrature version, section
       "How the phases come about"). The LO rows take 25 ± 1% nominally and 25 ± 2.5% in each sample, with a gap
       of 0 to 30 ps at every corner and sample.
     - quad_osc and quad_edges (lo_width_low, lo_width_high and their bottom and mismatch rows, lo_gap rows); the
       twist fault (tests/faults/twist_to_k3.patch), which quad_supply catches.
   * - K
     - Minor findings of the fourth round: the kit's power grid needs a block of about 30 um a side; the logic
       must sit under 81/53 with its own ground strap; Verilator has no unknown value; the GDS must be streamed
       inside the flow.
     - Minor
     - The flow's die is 60 x 46 um with a core of 40.0 x 40.8 um, and its GDS (6_final.gds) is streamed inside
       the flow. The top paints 81/53 over the logic and straps its VSS in met5 to the core's VSS bus. The
       reset test runs in Icarus and fails on any x or z, and the model builds in Icarus and lints in
       Verilator.
     - safro_top's LVS with the planted fault logic_ground_strap (strap left out, LVS fails); ctrl's reset
       test; the ctrl configuration's DRC and LVS of the flow's GDS.
