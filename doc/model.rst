Real-number model
=================

model/safro_vco.sv is a real-number SystemVerilog model of the whole oscillator, for simulations of the
accelerator around it. It takes the control voltage and the supply as reals and gives OUT as a logic clock. Its
frequency follows

.. code-block:: text

   f(vc, vdd)     = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0))
   VRING(vc, vdd) = rail_idle - rail_drop ln(1 + f_ring(vc) / rail_knee) + rail_line (vdd - rail_vdd)
   t_out(vdd)     = t_out0 (1 + k_out (vdd - 1.8 V))

f_ring is the ring's frequency referred to VRING0, interpolated as a natural cubic spline in f over a table of Vc.
Each table point is run with the rail held at the level that the ring's own load gives it at the corner's supply,
and its frequency is then divided by the rail term at that level. The model therefore gives back the held run
wherever its rail sits at that level, and the rail term only has to carry the few millivolts of a supply change or
of the rail's fit. A spline in ln f, as first planned, bent over too early at slow on the ring before its stage
change, where the starving device crossed its threshold between 0.8 and 1.0 V (Design failures, section "Model
interpolation misses at slow"). VRING0 is 1.001 V, the tt rail (osc bench at tt, vring_v, run of commit 15ee448),
and it is the same number at every corner, so a corner's own rail enters through the rail term. VRING falls with
the log of the ring's load because the follower runs near threshold and the ring's current goes with its frequency.

The table used to be held at VRING0 itself, with one k_rail carrying every point down to its own rail. That put
the model 6% high near 250 MHz at slow and 8% high at Vc = 1.4 V, because the rail's gain is far from constant.
We measured it at slow with scratch runs of the drawn top on the working tree over commit b24476e, with the ring
before its stage change, between the ring held at VRING0 and the free oscillator on its own rail, as
(f_free / f_held - 1) / (VRING - VRING0):

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - 0.8
     - 1.0
     - 1.1
     - 1.2
     - 1.4
   * - free rail (V)
     - 1.018
     - 0.971
     - 0.964
     - 0.960
     - 0.956
   * - gain (1/V)
     - 1.58
     - 2.32
     - 2.81
     - 3.04
     - 3.27

The raised-rail runs gave 1.50 and 2.03 /V at 0.8 and 1.0 V, and their mean of 1.76 /V falls well short wherever
the slow rail sits 30 to 45 mV below VRING0. In the same runs the ring held at each free run's mean rail came
within 0.2% of the free oscillator at every 0.1 V of Vc, and the rail's log fit stayed within 2.3 mV of the free
rail, so the held ring on its own rail stands in for the whole oscillator.

The table holds Vc = 0.4 to 1.4 V in 0.1 V steps without 0.9 V, plus the midpoint of every 0.1 V step that the band
covers, as the scouts place it (0.75, 0.85, 0.95 and 1.05 V at slow in the sign-off run of commit 83fe61b). Across
the 0.2 V gap around 0.9 V a natural spline of the ring held at VRING0 read 1.1 to 2.0% low at Vc = 0.9 V in the
same scratch runs at all three corners, where the curve turns up into the band, and with 0.85 and 0.95 V added it
read within 0.3%. The midpoints never land on the 0.1 V grid, so 0.9 V stays out of the table and f_err_pct still
covers the interpolation.

The ring toggles every half period of f, which is worked out from vc and vdd at the start of each half. Each
toggle reaches OUT, inverted, t_out(vdd) later, with vdd taken at the toggle, so OUT rises t_out after the ring
falls, as the transistors' OUT rises after P5's fall. A steady supply therefore moves the frequency only through
the rail, while a supply step of dv moves the next OUT edge by t_out0 k_out dv. k_out is fitted to the shift that
a fast supply edge gives, which is larger than a steady supply's slope, because an edge that reaches the shifter
mid-switch moves OUT's rise further. OUT's fall takes the same delay, so the model's duty is 50%.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - unit
   * - vc
     - input var real
     - V
   * - vdd
     - input var real
     - V
   * - out
     - output logic
     -

Vc outside the table (0.4 to 1.4 V) is clamped to its ends. OUT has a 50% duty cycle by construction, and the
model carries no noise, no start-up and no temperature of its own (each corner has its own fit).

Fitted numbers
--------------

The model bench writes the fitted numbers into safro_vco_params.svh in its run folder, which the model includes,
so the model file never changes between corners. To build it against one corner's fit:

.. code-block:: text

   iverilog -g2012 -I build/long/spec/model/tt -o safro_vco.vvp model/safro_vco.sv model/safro_vco_tb.sv
   vvp -n safro_vco.vvp +vc=0.9 +vdd=1.8 +stop=200e-9 +ripple=0.05

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - taken from
   * - table_vc, table_f, table_curve
     - V, Hz, Hz/V²
     - the held ring at Vc = 0.4 to 1.4 V in 0.1 V steps without 0.9 V and at the midpoints across the band,
       each on its own rail and referred to VRING0, and the spline's second derivatives
   * - vring0
     - V
     - the fixed tt rail, 1.001 V
   * - k_rail
     - 1/V
     - the held ring on its table rail and 30 mV above it, at Vc = 0.8 and 1.0 V, averaged
   * - rail_idle, rail_drop, rail_knee
     - V, V, Hz
     - the free rail at Vc = 0.4, 1.0 and 1.4 V at the corner's supply, against f_ring there. A first fit of the
       same rails against the scouts' frequencies sets each table point's rail
   * - rail_line, rail_vdd
     - V/V, V
     - the free rail at Vc = 1.0 V at 1.62, 1.80 and 1.98 V, and the corner's supply
   * - t_out0
     - s
     - the same three runs: the delay from P5's fall through half the rail to OUT's next rise through half the
       supply, the edge that times every period, at the corner's supply on a straight line through the three
   * - k_out
     - 1/V
     - a run at Vc = 1.0 V under the ripple (rippled below): half the spread of the periods around each supply
       edge, against the mean period of the half that follows, over the ripple's 50 mV and t_out0

The testbench model/safro_vco_tb.sv takes vc, vdd and stop, and for the ripple its peak-to-peak size, frequency,
phase and edge time (ripple, ripple_frequency, phase, ripple_edge). It prints every rising edge of OUT.

Model bench
-----------

``python3 -m measure model`` runs at each corner through the sign-off command. Every transistor run uses the
netlist that the sign-off command hands over, so on the drawn top the table, k_rail and the free runs all come
from the same flat extraction as the whole run. The rail is held through a 1 Ω bench source on the top's inner
net xdut.vring. The bench starts four ngspice processes, one after another:

.. list-table::
   :header-rows: 1

   * - process
     - runs
   * - model_scout
     - the ring held at VRING0 at the 10 points of the 0.1 V table, 400 ns each, for a first period
   * - model_free
     - the free rail at Vc = 0.4, 1.0 and 1.4 V, Vc = 1.0 V at the two other supplies, and the whole oscillator at
       Vc = 0.9 V, each from 150 ns on for six periods, then Vc = 1.0 V under the ripple for 720 ns, with
       the ripple's first edge at 120 ns
   * - model_held
     - the 13 or 14 table points, each on its own rail, and the 2 raised-rail points, from 30 ns on for six
       periods
   * - model_band_1
     - the whole oscillator at the grid points of the band that model_free left out, and at the nearest point on
       either side, each from 150 ns on for six periods

Frequencies are taken over the whole OUT periods after the rail has settled, from the second rising edge on. The
step is 1/400 of a period. The bench then runs the fitted model in Icarus at the corner's
supply at every 0.1 V of Vc, and at Vc = 0.9 V at 1.62, 1.80 and 1.98 V for its pushing. f_err_pct compares the
model with the whole oscillator at Vc = 0.9 V, a point the table skips, so it covers the interpolation, the rail's
load and the rail term together.

f_band_err_pct is the largest ``|model / transistors - 1|`` over the points of the 0.1 V grid whose transistor
frequency lies in the band (100 to 250 MHz), and f_band_err_vcX_pct gives each of them with its sign. The model's
own frequencies pick the points that model_band_1 runs. The transistors then have to show a point below the band
and one above it (or the grid's end) next to the band's points, and any point still missing gets another round
(model_band_2 and on), so every point of the band is covered wherever the curve puts it. f_whole_vcX_mhz gives
every whole run at the corner's supply, and vring_held_vcX_v each table point's rail.

Results
-------

The model bench of the sign-off run of commit 83fe61b gave these figures at tt, slow and fast. The band's points
are those of the 0.1 V grid whose whole-oscillator frequency lies in 100 to 250 MHz.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - whole oscillator at the band's points (MHz)
     - 120.52, 189.81, 244.39
     - 136.64, 185.54, 217.39, 239.89
     - 164.42, 239.75
   * - at Vc (V)
     - 0.7, 0.8, 0.9
     - 0.8, 0.9, 1.0, 1.1
     - 0.7, 0.8
   * - model against it (%)
     - +0.048, +0.011, -0.007
     - +0.064, +0.036, +0.001, -0.003
     - +0.121, +0.030
   * - f_band_err_pct (%)
     - 0.048
     - 0.064
     - 0.121
   * - f_err_pct, at Vc = 0.9 V (3% at most)
     - 0.007
     - 0.036
     - 0.009
   * - model at Vc = 1.4 V, and the whole oscillator (MHz)
     - 360.26, 360.26
     - 280.01, 280.01
     - 426.78, 426.78
   * - VRING of the whole run at Vc = 0.9 V, and of the model (V)
     - 0.9938, 0.9938
     - 0.9767, 0.9768
     - 1.0119, 1.0119
   * - k_rail at 0.8 and 1.0 V, and their mean (1/V)
     - 0.76, 1.58, 1.17
     - 1.01, 2.22, 1.62
     - 0.33, 1.06, 0.70
   * - t_out0 (ps), k_out (1/V)
     - 475, -0.185
     - 737, -0.258
     - 283, -0.164
   * - model pushing, and the supply bench's (%)
     - 0.34, 0.37
     - 0.49, 0.55
     - 0.20, 0.21

The model follows the whole oscillator within 0.13% at every point of the band at every corner, and within 0.04%
at Vc = 0.9 V. At fast only 0.7 and 0.8 V of the grid lie in the band, because 0.9 V runs at 297 MHz. The
model's pushing reads 6 to 11% under the supply bench's. For a steady supply change k_out would be -0.107,
-0.019 and -0.162 /V at tt, slow and fast, so a fast supply edge moves OUT's rise by 4.4 ps at tt and 9.5 ps at
slow (step_shift_ps) where a steady change of the same size gives 2.5 and 0.7 ps.

The figures below come from earlier runs, all on the ring before its stage change, and each names its run.

The model bench at tt, slow and fast, one ``signoff sim signoff/safro.toml model`` run at each corner on the
working tree over commit b24476e, gave these figures before and after the table moved to the loaded rail. The
bench before printed no band figure, so its errors there are taken against scratch free runs of the whole top at
the same points and lengths, which the bench after repeated to within 0.25%.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - whole oscillator at the band's points (MHz)
     - 108.49, 201.47
     - 130.27, 196.96, 230.97
     - 175.72
   * - at Vc (V)
     - 0.8, 0.9
     - 0.9, 1.0, 1.1
     - 0.8
   * - model against it before (%)
     - +0.40, -2.04
     - -1.69, +1.77, +4.41
     - +1.40
   * - model against it after (%)
     - +0.03, -0.13
     - +0.10, +0.01, -0.01
     - +0.03
   * - f_band_err_pct before, after (%)
     - 2.04, 0.13
     - 4.41, 0.10
     - 1.40, 0.03
   * - f_err_pct before, after (%)
     - 2.04, 0.13
     - 1.69, 0.10
     - 1.44, 0.59
   * - model at Vc = 1.4 V before, after, and the whole oscillator (MHz)
     - 377.6, 362.2, 362.2
     - 293.2, 271.6, 271.6
     - 451.2, 443.3, 443.3
   * - k_rail before, after (1/V)
     - 1.44, 1.50
     - 1.76, 1.98
     - 1.10, 1.05
   * - model pushing before, after (%)
     - 0.41, 0.42
     - 0.52, 0.58
     - 0.30, 0.29
   * - bench CPU time before, after (s)
     - 114, 141
     - 101, 130
     - 124, 159

At fast only 0.8 V of the grid lay in the band, because 0.9 V ran at 278 MHz. After the change the model followed
the whole oscillator to within 0.1% at every point of the table at every corner, and f_err_pct, which still covered
the spline across 0.8 to 1.0 V, was the largest error left. The CPU times are user and system time of the whole
``signoff sim`` command, two corners at a time on a machine that other runs shared. The new work is model_band_1
(6, 16 and 8 s at tt, slow and fast) and three more held points (4 to 12 s), and the rest of the rise is the load:
model_free, whose runs did not change, took 20 to 48% longer in the runs after.

A k_rail zeroed in the include after the fit put the model 7.9% high at Vc = 1.1 V at slow and 2.4% high at 0.9 V,
and a negated one 15.9% and 4.8% (the model's equation on the slow include of the run above). The fit itself no
longer tests k_rail, though, because the table is referred through the same k_rail that the model applies. A wrong
k_rail in the fit only moves the pushing, which ``make model-check`` compares with the supply bench.

The figures below are from the first model, whose table was held at VRING0. They are from one ``make long`` run on
commit 625e123, whose model, bench and circuits equal those of the sign-off run of commit 61d20b9 (the drawn top,
flat extraction), and the sign-off run gave the same model_agreement figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - whole oscillator at Vc = 0.9 V (MHz)
     - 201.24
     - 130.11
     - 277.77
   * - model at Vc = 0.9 V (MHz)
     - 197.22
     - 127.95
     - 273.81
   * - f_err_pct (3% at most)
     - 2.00
     - 1.66
     - 1.42
   * - VRING of the whole run, and of the model (V)
     - 1.0009, 1.0008
     - 0.9889, 0.9882
     - 1.0149, 1.0147
   * - k_rail at 0.8 and 1.0 V, and their mean (1/V)
     - 1.11, 1.74, 1.43
     - 1.49, 2.01, 1.75
     - 0.67, 1.50, 1.09
   * - t_out0 (ps), k_out (1/V)
     - 567, -0.381
     - 764, -0.395
     - 445, -0.340
   * - model pushing, 1.62 to 1.98 V (%)
     - 0.40
     - 0.51
     - 0.30
   * - model at Vc = 0.4 and 1.4 V (MHz)
     - 15.7, 378.2
     - 10.1, 293.8
     - 15.3, 451.8

The model's rail follows the whole run's to within 0.7 mV at every corner, and the model runs low at every
corner, most at tt. The first model, with the spline in ln f and otherwise the same, erred by 1.24, 3.28 and
0.51% (one ``make long`` run on the working tree over commit 42388b9), so it missed at slow.

The table above predates the flip of OUT's timing edge. With OUT rising on the shifter's fall, the model bench
of commit c5ef5f4 (``signoff sim signoff/safro.toml model`` at the three corners) gives the same f_err_pct of
2.04, 1.69 and 1.44%, t_out0 of 471, 737 and 294 ps and k_out of -0.198, -0.224 and -0.117 /V at tt, slow and
fast, where a steady supply's slope alone would give -0.109, -0.025 and -0.157 /V. ``make model-check`` then
gives 0.187% against the clock bench's 0.237% at tt. ``make long`` was not run again after the flip.

In the ``make long`` run on commit 625e123 the agreement was only weakly sensitive to k_rail, because at Vc = 0.9 V
the drawn rail stayed within 14 mV of VRING0 at all three corners. The rail term was 2.1% of f at slow and 1.4% at
fast. The first model's includes (spline in ln f), run in Icarus with k_rail set to zero or negated, gave these
errors at Vc = 0.9 V:

.. list-table::
   :header-rows: 1

   * - k_rail
     - tt
     - slow
     - fast
   * - as fitted
     - -1.24%
     - -3.28%
     - -0.51%
   * - zero
     - -1.17%
     - -1.17%
     - -1.92%
   * - negated
     - -1.10%
     - +0.94%
     - -3.32%

A negated k_rail missed at fast only, by 0.32 points, and a zero k_rail passed everywhere. The model check below is
what catches either.

Model check
-----------

``make model-check`` runs after ``make signoff`` and reads that run's folder build/signoff/safro/. At tt it
compares the model of the model bench's include with the supply and clock benches of the same run. It takes the
rows' figures from spec/values.csv and the supply bench's frequencies at each supply from its log, and fails when
any of them is missing.

.. list-table::
   :header-rows: 1

   * - comparison
     - must hold
     - reason
   * - supply pushing against supply.fsup_pct
     - within half of the bench's figure
     - the model takes k_rail as the mean of 0.8 and 1.0 V and the line slope at 1.0 V, so it can be a fifth or
       so off, and a zero k_rail must still fail
   * - frequency change from 1.62 to 1.98 V
     - the same sign as the supply bench's
     - pushing alone is blind to a negated k_rail
   * - period deviation under the ripple against clock.period_dev_pct
     - 0.5 to 1.2 times the bench's
     - the model moves an edge by the output stage's settled delay only. In the transistors each ripple edge also
       kicks VRING through the follower and can reach the shifter mid-switch, so the model reads low

For the ripple the model is trimmed to 200 MHz by its own equation and run with 50 mV peak to peak at 20 MHz with
0.2 ns edges, over 20 phases 0.25 ns apart, as the clock bench does. The comparison of ``make model-check``, run
on the folder of the sign-off run of commit 83fe61b after that run, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - transistors
   * - supply pushing (%)
     - 0.339
     - 0.373
   * - frequency change from 1.62 to 1.98 V (%)
     - +0.339
     - +0.373
   * - period deviation under the ripple (%)
     - 0.176
     - 0.238

Every comparison holds. After the sign-off run of commit 61d20b9 it gave 0.402% against 0.328% for pushing and
0.432% against 0.646% for the ripple.

With k_rail set to zero the pushing and sign checks fail, and with k_rail negated the sign check fails.

Long runs
---------

``make long`` runs the model bench at tt, slow and fast (``LONG_CORNERS`` picks fewer) into build/long, then the
model over Vc = 0.4 to 1.4 V in 10 mV steps and a 20 us record at 200 MHz under the same ripple at each corner's
supply. build/long/model_kvco.csv keeps the sweep and build/long/model_long.txt the summary. The target fails
with the bench's verdict after the long figures are written. The spur is the 20 MHz component of the edges'
phase, taken as the deviation of the edge times from a straight line. From the ``make long`` run on commit
625e123, with the ring before its stage change:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - Kvco at Vc = 0.5, 0.7, 0.9, 1.1, 1.3 V (MHz/V)
     - 11.6, 432, 892, 325, 154
     - 1.3, 183, 801, 301, 131
     - 64.3, 748, 891, 321, 160
   * - greatest Kvco (MHz/V), at Vc (V)
     - 908, 0.87
     - 801, 0.90
     - 1002, 0.80
   * - Vc for 200 MHz (V)
     - 0.901
     - 0.999
     - 0.822
   * - period deviation over the 20 us record (%)
     - 0.38
     - 0.53
     - 0.26
   * - spur at 20 MHz offset (dBc)
     - -47.5
     - -44.6
     - -50.6

The model's frequency rises at every 10 mV step at every corner. The model bench took about 2 minutes on one
core at each corner (127, 122 and 143 s at tt, slow and fast in the sign-off run of commit 61d20b9). With the
loaded-rail table and the band's runs it took about 2.5 minutes (working tree over commit b24476e, see Results).
``make long`` has not been run since, so its figures are not yet on the present ring.
