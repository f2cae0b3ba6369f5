Real-number model
=================

model/safro_vco.sv is a real-number SystemVerilog model of the whole oscillator, for simulations of the
accelerator around it. It takes the control voltage and the supply as reals and gives OUT as a logic clock. Its
frequency follows

.. code-block:: text

   f(vc, vdd)     = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0))
   VRING(vc, vdd) = rail_idle - rail_drop ln(1 + f_ring(vc) / rail_knee) + rail_line (vdd - rail_vdd)
   t_out(vdd)     = t_out0 (1 + k_out (vdd - 1.8 V))

f_ring is the ring's own frequency with its rail held at VRING0, interpolated as a natural cubic spline in f
over a table of Vc. A spline in ln f, as first planned, bent over too early at slow, where the starving device
crosses its threshold between 0.8 and 1.0 V (doc/failures.rst). VRING0 is 1.001 V, the tt rail (osc bench at tt, vring_v, run of commit 15ee448), and it is
the same number at every corner, so a corner's own rail enters through the rail term. VRING falls with the log of
the ring's load because the follower runs near threshold and the ring's current goes with its frequency.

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
     - the held ring at Vc = 0.4 to 1.4 V in 0.1 V steps without 0.9 V, and the spline's second derivatives
   * - vring0
     - V
     - the fixed tt rail, 1.001 V
   * - k_rail
     - 1/V
     - the held ring at VRING0 and VRING0 + 30 mV, at Vc = 0.8 and 1.0 V, averaged
   * - rail_idle, rail_drop, rail_knee
     - V, V, Hz
     - the free rail at Vc = 0.4, 1.0 and 1.4 V at the corner's supply, against f_ring there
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
net xdut.vring. The bench starts three ngspice processes:

.. list-table::
   :header-rows: 1

   * - process
     - runs
   * - model_scout
     - the held ring at the 10 table points, 400 ns each, for a first period
   * - model_held
     - the 10 table points and the 2 raised-rail points, from 30 ns on for six periods
   * - model_free
     - the free rail at Vc = 0.4, 1.0 and 1.4 V, Vc = 1.0 V at the two other supplies, and the whole oscillator at
       Vc = 0.9 V, each from 150 ns on for six periods, then Vc = 1.0 V under the ripple for 720 ns, with
       the ripple's first edge at 120 ns

Frequencies are taken over the whole OUT periods after the rail has settled, from the second rising edge on. The
step is 1/400 of a period, as in the tuning sweep. The bench then runs the fitted model in Icarus at the corner's
supply at every 0.1 V of Vc, and at Vc = 0.9 V at 1.62, 1.80 and 1.98 V for its pushing. f_err_pct compares the
model with the whole oscillator at Vc = 0.9 V, a point the table skips, so it covers the interpolation, the rail's
load and the rail term together.

Results
-------

These figures are from one ``make long`` run on commit 625e123, whose model, bench and circuits equal those of
the sign-off run of commit 61d20b9 (the drawn top, flat extraction), and the sign-off run gave the same
model_agreement figures.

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

The agreement is only weakly sensitive to k_rail, because at Vc = 0.9 V the drawn rail stays within 14 mV of
VRING0 at all three corners. The rail term is 2.1% of f at slow and 1.4% at fast. The first model's includes
(spline in ln f), run in Icarus with k_rail set to zero or negated, gave these errors at Vc = 0.9 V:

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

A negated k_rail misses at fast only, by 0.32 points, and a zero k_rail passes everywhere. The model check below is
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
     - the model takes k_rail as the mean of 0.8 and 1.0 V and the line slope at 1.0 V, so it reads a fifth or so
       high, and a zero k_rail must still fail
   * - frequency change from 1.62 to 1.98 V
     - the same sign as the supply bench's
     - pushing alone is blind to a negated k_rail
   * - period deviation under the ripple against clock.period_dev_pct
     - 0.5 to 1.2 times the bench's
     - the model moves an edge by the output stage's settled delay only. In the transistors each ripple edge also
       kicks VRING through the follower and can reach the shifter mid-switch, so the model reads low

For the ripple the model is trimmed to 200 MHz by its own equation and run with 50 mV peak to peak at 20 MHz with
0.2 ns edges, over 20 phases 0.25 ns apart, as the clock bench does. ``make model-check`` after the sign-off run
of commit 61d20b9 gave:

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - transistors
   * - supply pushing (%)
     - 0.402
     - 0.328
   * - frequency change from 1.62 to 1.98 V (%)
     - +0.402
     - +0.328
   * - period deviation under the ripple (%)
     - 0.432
     - 0.646

With k_rail set to zero the pushing and sign checks fail, and with k_rail negated the sign check fails.

Long runs
---------

``make long`` runs the model bench at tt, slow and fast (``LONG_CORNERS`` picks fewer) into build/long, then the
model over Vc = 0.4 to 1.4 V in 10 mV steps and a 20 us record at 200 MHz under the same ripple at each corner's
supply. build/long/model_kvco.csv keeps the sweep and build/long/model_long.txt the summary. The target fails
with the bench's verdict after the long figures are written. The spur is the 20 MHz component of the edges'
phase, taken as the deviation of the edge times from a straight line. From the ``make long`` run on commit
625e123:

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

The model's frequency rises at every 10 mV step at every corner. The model bench takes about 2 minutes on one
core at each corner (127, 122 and 143 s at tt, slow and fast in the sign-off run of commit 61d20b9).
