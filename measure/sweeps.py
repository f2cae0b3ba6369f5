"""Command benches: the tuning sweep, the trim to 200 MHz with its ripple sweep, and the phase-noise estimate."""

import math
import os

import numpy as np

from . import spice
from .benches import BAND, average, steady, supply_power
from .waves import MeasureError, band_values, column, crossings, figure, ratio_of_slopes, read_table, transition_times

CONTROLS = [round(0.4 + 0.1 * step, 1) for step in range(11)]
# points where the rising edge's share of a node's transitions is printed
RISE_SHARES = (0.9, 1.4)
NODES = ["out", "xdut.vring", "xdut.p1", "xdut.p2", "xdut.p3", "xdut.p4", "xdut.p5", "i(vsupply)"]
# settling from the all-equal state, then the periods a sweep point needs
SETTLE = 150e-9
PERIODS = 12
# rough runs that only find each point's period
SCOUT_STOP = 400e-9
LONGEST = 40e-6


def tag(control):
    return f"{control:.1f}".replace(".", "p")


def vectors(names):
    return " ".join(name if name.startswith("i(") else f"v({name})" for name in names)


def transients(corner, name, runs, names, lines=(), processes=1):
    """Transients of the oscillator, one per run: (file, params, stop, largest step), with the bench's own lines.
    The runs are shared out over processes ngspice processes of one thread each. Returns the tables."""
    shares = [runs[index::processes] for index in range(processes) if runs[index::processes]]
    started = []
    for index, share in enumerate(shares):
        control = [f"save {vectors(names)}"]
        for file, params, stop, step in share:
            control += [f"alterparam {key}={value:.9g}" for key, value in params.items()]
            control += ["reset", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {file} {vectors(names)}",
                        "destroy all"]
        part = name if len(shares) == 1 else f"{name}_{index}"
        started.append(spice.start(corner, part, spice.deck(corner, share[0][1], control, lines), [run[0] for run in share]))
    for each in started:
        spice.finish(each)
    return [read_table(corner.folder / run[0]) for run in runs]


def period_guess(table, vdd):
    """A period from the last edges of a short run, or None where it has fewer than three edges."""
    rises = crossings(table["time"], column(table, "out"), vdd / 2)
    return float(np.diff(rises[-3:]).mean()) if len(rises) >= 3 else None


def sweep_run(vc, period):
    """A sweep point's run: settling and PERIODS periods, at a step of 1/200 period, which moved duty by 0.013 points
    and f by 0.007% against 1/400 at tt. A point whose period is unknown gets the scout's length again, which
    the retry then extends."""
    period = period or SCOUT_STOP
    stop = min(SETTLE + max(PERIODS * period, SCOUT_STOP - SETTLE), LONGEST)
    return f"tune_{tag(vc)}.txt", {"vc": vc}, stop, min(max(period / 200, 2e-12), 50e-12)


def settled_cycles(table, vdd):
    """The whole settled cycles of a sweep point, or None where the run was too short for them."""
    try:
        return steady(table, vdd)[0]
    except MeasureError:
        return None


def sampled():
    """True in a mismatch sample. signoff sets SIGNOFF_SEED to the sample's number there, and leaves it empty
    at the nominal run."""
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None:
        raise MeasureError("SIGNOFF_SEED is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return bool(seed.strip())


def tune():
    corner = spice.Corner()

    # Only the duty rows run on mismatch samples, so a sample trims the band's two edges in place of the sweep.
    if sampled():
        lines, duties = edge_figures(corner, SAMPLE_NODES, EDGE_STEPS)
        return lines + [figure("duty_min_pct", min(duties) * 100), figure("duty_max_pct", max(duties) * 100)]

    scouts = transients(corner, "tune_scout", [(f"scout_{tag(vc)}.txt", {"vc": vc}, SCOUT_STOP, 50e-12) for vc in CONTROLS], ["out"])
    runs = [sweep_run(vc, period_guess(table, corner.vdd)) for vc, table in zip(CONTROLS, scouts)]
    tables = transients(corner, "tune", runs, NODES, processes=2)

    # A point slower than its scout could see gets one more run, sized from the periods of its first.
    cycles = [settled_cycles(table, corner.vdd) for table in tables]
    slow = [index for index, found in enumerate(cycles) if found is None]
    if slow:
        again = [sweep_run(CONTROLS[index], period_guess(tables[index], corner.vdd) or LONGEST / PERIODS) for index in slow]
        for index, table in zip(slow, transients(corner, "tune_long", again, NODES)):
            tables[index], cycles[index] = table, steady(table, corner.vdd)[0]

    lines, frequencies, duties, swings, rails = [], [], [], [], []
    for vc, table, whole in zip(CONTROLS, tables, cycles):
        inside = table["time"] >= whole.rises[0]
        rail = column(table, "xdut.vring")[inside]
        node_swing = min(np.ptp(column(table, f"xdut.p{stage}")[inside]) for stage in range(1, 6)) / rail.mean()
        frequencies.append(whole.frequency)
        duties.append(whole.duty)
        swings.append(node_swing)
        rails.append(rail.min())
        lines += [figure(f"f_vc{tag(vc)}_mhz", whole.frequency / 1e6), figure(f"duty_vc{tag(vc)}_pct", whole.duty * 100)]
        if vc in RISE_SHARES:
            rise, fall = transition_times(table["time"][inside], column(table, "xdut.p1")[inside], 0.1 * rail.mean(), 0.9 * rail.mean())
            lines.append(figure(f"rise_share_vc{tag(vc)}_pct", rise / (rise + fall) * 100))
    band_duty = band_values(frequencies, duties, *BAND)
    lines += [figure("duty_min_pct", band_duty.min() * 100), figure("duty_max_pct", band_duty.max() * 100),
              figure("swing_min_pct", band_values(frequencies, swings, *BAND).min() * 100),
              figure("vring_min_v", min(rails)),
              figure("kvco_0p9_mhz_per_v", central_slope(CONTROLS, frequencies, 0.9) / 1e6),
              figure("kvco_ratio", ratio_of_slopes(CONTROLS, frequencies, 0.5, 1.3))]
    return lines + period_fit_figures(corner, frequencies)


def central_slope(controls, values, at, step=0.1):
    """The slope at one control from its two neighbours step away."""
    found = {round(control, 6): value for control, value in zip(controls, values)}
    below, above = round(at - step, 6), round(at + step, 6)
    if below not in found or above not in found:
        raise MeasureError(f"no sweep points at Vc = {below:g} and {above:g} V for the slope at {at:g} V")
    return (found[above] - found[below]) / (above - below)


def fit_points(frequencies, low, high):
    """Indices of the points inside low..high, with the nearest point outside the band on each side. The
    neighbours give a band that holds only two points a fit of three or more."""
    frequencies = np.asarray(frequencies, float)
    chosen = list(np.nonzero((frequencies >= low) & (frequencies <= high))[0])
    below = np.nonzero(frequencies < low)[0]
    above = np.nonzero(frequencies > high)[0]
    if len(below):
        chosen.append(below[np.argmax(frequencies[below])])
    if len(above):
        chosen.append(above[np.argmin(frequencies[above])])
    return sorted(int(index) for index in chosen)


def period_fit(frequencies, currents, low=BAND[0], high=BAND[1]):
    """Least-squares fit of the period against the stage current, T = a/I + b, over the points that
    fit_points() picks. Returns a, b and the largest |T_fit/T - 1| over those points."""
    frequencies, currents = np.asarray(frequencies, float), np.asarray(currents, float)
    if len(frequencies) != len(currents):
        raise MeasureError(f"{len(frequencies)} frequencies against {len(currents)} stage currents")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("a stage current is not positive")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a frequency is not positive")
    chosen = fit_points(frequencies, low, high)
    if len(chosen) < 3:
        raise MeasureError(f"{len(chosen)} sweep points in and around {low / 1e6:g} to {high / 1e6:g} MHz, "
                           "fewer than the fit's three")
    inverse, period = 1 / currents[chosen], 1 / frequencies[chosen]
    if np.ptp(inverse) <= 1e-9 * inverse.mean():
        raise MeasureError("the fitted points share one stage current")
    (a, b), *_ = np.linalg.lstsq(np.column_stack([inverse, np.ones_like(inverse)]), period, rcond=None)
    if a <= 0:
        raise MeasureError("the period does not fall as the stage current rises")
    residual = float(np.max(np.abs((a * inverse + b) / period - 1)))
    return float(a), float(b), residual


def stage_currents(corner):
    """The starved current of the ring's schematic stage at each point of CONTROLS, from a .dc sweep."""
    deck = spice.bench_deck(corner, "starve_stage.sp", {}, cells="schematic")
    spice.run(corner, "starve_stage", deck, ["starve.txt"])
    sweep = read_table_plain(corner.folder / "starve.txt")
    if len(sweep) != len(CONTROLS) or not np.allclose(sweep[:, 0], CONTROLS, atol=1e-6):
        raise MeasureError(f"the stage sweep ran at Vc = {', '.join(f'{vc:.4g}' for vc in sweep[:, 0])} V, "
                           f"not at {CONTROLS[0]:g} to {CONTROLS[-1]:g} V in 0.1 V steps")
    return sweep[:, 1]


def period_fit_figures(corner, frequencies):
    currents = stage_currents(corner)
    a, b, residual = period_fit(frequencies, currents)
    lines = [figure(f"i_vc{tag(vc)}_ua", current * 1e6) for vc, current in zip(CONTROLS, currents)]
    return lines + [figure("b_ns", b * 1e9), figure("a_fc", a * 1e15), figure("fit_residual_pct", residual * 100)]


TARGET = 200e6
TRIM_TOLERANCE = 1e-3
TRIM_RUNS = 8
TRIM_STOP = 260e-9
# the clock bench's ripple needs this fine a step
TRIM_STEP = 5e-12


def secant(evaluate, target, starts=(0.9, 1.0), runs=TRIM_RUNS, tolerance=TRIM_TOLERANCE, bounds=(0.3, 1.6),
           slope=None):
    """Vc at which evaluate(vc) -> (frequency, result) meets target within tolerance, in at most runs calls.
    With a slope (Hz/V), one start is enough, and the second run steps from it along that slope.
    Returns (vc, result)."""
    if len(starts) < (1 if slope else 2):
        raise MeasureError(f"the trim to {target / 1e6:g} MHz needs two starts, or one and a slope")
    tried = []
    for run in range(runs):
        if run < len(starts):
            vc = starts[run]
        elif run == 1:
            vc = min(max(tried[0][0] + (target - tried[0][1]) / slope, bounds[0]), bounds[1])
        else:
            (v0, f0), (v1, f1) = tried[-2], tried[-1]
            if f1 == f0:
                raise MeasureError(f"the trim to {target / 1e6:g} MHz stalls: {f1 / 1e6:.4g} MHz at Vc = {v0:.4g} "
                                  f"and {v1:.4g} V")
            vc = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), bounds[0]), bounds[1])
        frequency, result = evaluate(vc)
        tried.append((vc, frequency))
        if abs(frequency / target - 1) < tolerance:
            return vc, result
    raise MeasureError(f"the trim to {target / 1e6:g} MHz did not converge in {runs} runs: " +
                       ", ".join(f"{vc:.4f} V {f / 1e6:.4g} MHz" for vc, f in tried))


# Each signed corner's Vc for 100, 200 and 250 MHz and the slope of f there, from the clock, edges and tune
# benches of the sign-off run of commit 0c336c9. A trim of the SAFRO top at a signed corner starts there and
# steps along that slope, so a nominal trim meets its target in one run, and a mismatch sample, which moves
# the curve but barely its slope, in one or two. A corner without guesses, or a curve that has moved, only
# costs more runs. Move them here when the curve moves.
TRIM_GUESSES = {
    "tt": {100e6: (0.6705, 636e6), 200e6: (0.8161, 546e6), 250e6: (0.9124, 376e6)},
    "slow": {100e6: (0.7416, 624e6), 200e6: (0.9407, 319e6), 250e6: (1.1566, 168e6)},
    "fast": {100e6: (0.6206, 798e6), 200e6: (0.7449, 753e6), 250e6: (0.8155, 575e6)},
}


def trim(corner, target=TARGET, starts=(0.9, 1.0), tolerance=TRIM_TOLERANCE, lines=(), names=NODES,
         bounds=(0.3, 1.6), prefix=None, step=TRIM_STEP, guided=True):
    """Vc for the target frequency, and the table of the run that met it. lines are the bench's own elements,
    names the vectors each run keeps, prefix names the runs (trim200 for 200 MHz by default) and step is each
    run's largest time step. guided starts from the corner's TRIM_GUESSES where it has them, in place of
    starts, and a bench whose circuit is not the SAFRO top passes guided=False."""
    slope = None
    if guided and target in TRIM_GUESSES.get(corner.name, {}):
        start, slope = TRIM_GUESSES[corner.name][target]
        starts = (start,)
    count = iter(range(TRIM_RUNS))
    prefix = prefix or f"trim{target / 1e6:g}"

    def evaluate(vc):
        name = f"{prefix}_{next(count)}"
        table = transients(corner, name, [(f"{name}.txt", {"vc": vc}, TRIM_STOP, step)], names, lines)[0]
        try:
            return steady(table, corner.vdd)[0].frequency, table
        except MeasureError as error:
            raise MeasureError(f"the trim to {target / 1e6:g} MHz stopped at Vc = {vc:.4f} V ({name}): {error}") from None

    return secant(evaluate, target, starts, tolerance=tolerance, bounds=bounds, slope=slope)


# Band edges for the edges bench and the tune bench's mismatch samples: each is trimmed to within 1% of
# the edge, which is near enough for duty and far cheaper than a whole tuning sweep. The starts suit
# today's curve, with the band at about Vc = 0.62 to 0.91 V at tt, 0.74 to 1.18 V at slow and 0.61 to
# 0.80 V at fast. Each start must run at 32 MHz or more at every corner, or the trim's first run holds too
# few periods. Move them here when the curve moves.
EDGE_STARTS = {100e6: (0.7, 0.8), 250e6: (0.9, 1.0)}
EDGE_TOLERANCE = 1e-2
# A sample's edge runs keep only what steady() reads, at a largest step of 1/200 of the edge's period.
SAMPLE_NODES = ["out", "xdut.vring"]
# 200 keeps the duty's interpolated crossings within about a picosecond and halves the samples' cost.
EDGE_STEPS = 200


def edge_figures(corner, names=NODES, steps=None):
    """Vc, frequency and duty at each band edge, and the duties. steps sets each run's largest step to that
    share of the edge's period, and without it the runs take the trim's own step."""
    lines, duties = [], []
    for target, starts in EDGE_STARTS.items():
        step = 1 / target / steps if steps else TRIM_STEP
        vc, table = trim(corner, target, starts, EDGE_TOLERANCE, names=names, step=step)
        whole, _, _ = steady(table, corner.vdd)
        name = f"{target / 1e6:g}"
        lines += [figure(f"vc_{name}_v", vc), figure(f"f_{name}_mhz", whole.frequency / 1e6),
                  figure(f"duty_{name}_pct", whole.duty * 100)]
        duties.append(whole.duty)
    return lines, duties


# At a 200th of the period the nominal duty at each edge moved by 0.03 points at most against the trim's 5 ps
# (slow and fast), for a quarter of the cost.
def edges():
    return edge_figures(spice.Corner(), steps=EDGE_STEPS)[0]


# P5's shape for the shifter bench: the drawn top trimmed near each frequency of that bench, with their starts
SHAPE_STARTS = {**EDGE_STARTS, 200e6: (0.8, 0.9)}


def p5_shape(time, p5, rail, period):
    """The shifter bench's piecewise-linear P5 from one whole ring period of the drawn top: the rise from 0 to
    the rail, the quick drop to 0.6 of the rail and the starved tail to 0, as fractions of the period from the
    rise's start. Each segment is the straight line through two crossings of it."""
    up10 = crossings(time, p5, 0.1 * rail, True)
    if len(up10) < 2:
        raise MeasureError("P5 has fewer than two rising edges")
    begin = up10[-2]
    end = up10[-1]

    def first(levels, rising):
        found = crossings(time, p5, levels * rail, rising)
        found = found[(found > begin) & (found < end)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} crossings of P5 at {levels:.1f} of the rail in its last whole period")
        return float(found[0])

    rise10, rise90 = begin, first(0.9, True)
    fall90, fall60, fall10 = first(0.9, False), first(0.6, False), first(0.1, False)
    rise = (rise90 - rise10) / 0.8
    start = rise10 - 0.1 * rise
    drop = (fall60 - fall90) / 0.3
    tail = (fall10 - fall60) / 0.5
    points = {"rise_end": start + rise, "fall_start": fall90 - 0.1 * drop, "fall_knee": fall60,
              "fall_end": fall60 + 0.6 * tail}
    return {name: (point - start) / period for name, point in points.items()}


def shape():
    corner = spice.Corner()
    lines = []
    for target, starts in SHAPE_STARTS.items():
        _, table = trim(corner, target, starts, EDGE_TOLERANCE, prefix=f"shape{target / 1e6:g}")
        whole, _, _ = steady(table, corner.vdd)
        inside = table["time"] >= whole.rises[0]
        time, p5 = table["time"][inside], column(table, "xdut.p5")[inside]
        rail = float(column(table, "xdut.vring")[inside].mean())
        name = f"{target / 1e6:g}"
        lines += [figure(f"f_{name}_mhz", whole.frequency / 1e6), figure(f"vring_{name}_v", rail)]
        lines += [figure(f"{key}_{name}", value) for key, value in p5_shape(time, p5, rail, whole.period).items()]
    return lines


RIPPLE = 50e-3
PHASE_STEP = 0.25e-9
RIPPLE_STOP = 260e-9


def worst_phase(deviations, phases):
    """The largest deviation and the ripple phase that gave it."""
    if len(deviations) != len(phases) or not len(deviations):
        raise MeasureError("a phase sweep needs one deviation per phase, and at least one")
    worst = int(np.argmax(deviations))
    return float(deviations[worst]), float(phases[worst])


def edge_spread(time, value, level, start, rising=True):
    """Peak-to-peak deviation of the intervals between one direction of crossings of level after start."""
    edges = crossings(time, value, level, rising)
    intervals = np.diff(edges[edges >= start])
    if len(intervals) < 2:
        raise MeasureError(f"fewer than two whole intervals after {start * 1e9:.4g} ns")
    return float(np.ptp(intervals))


# The ripple runs are shared over this many ngspice processes. The clock is the longest bench of the sign-off
# run, so four keep it off the run's critical path.
RIPPLE_PROCESSES = 4


def clock():
    corner = spice.Corner()
    vc, table = trim(corner)
    whole, _, _ = steady(table, corner.vdd)
    rail = column(table, "xdut.vring")[table["time"] >= whole.rises[0]]
    lines = [figure("vc_trim_v", vc), figure("f_trim_mhz", whole.frequency / 1e6),
             figure("power_mw", supply_power(table, corner.vdd, whole) * 1e3),
             figure("vring_pp_mv", np.ptp(rail) * 1e3)]

    # OUT's period from its rising edges, its falling edges alone, and the ring's last node at half its rail
    phases = [step * PHASE_STEP for step in range(round(1 / TARGET / PHASE_STEP))]
    runs = [(f"ripple_{step}.txt", {"vc": vc, "ripple": RIPPLE, "phase": phase}, RIPPLE_STOP, 5e-12)
            for step, phase in enumerate(phases)]
    deviations, falls, nodes, rippled = [], [], [], []
    for table in transients(corner, "ripple", runs, NODES, processes=RIPPLE_PROCESSES):
        cycles, _, _ = steady(table, corner.vdd)
        time, start = table["time"], cycles.rises[0]
        ring = column(table, "xdut.vring")[time >= start]
        deviations.append((cycles.periods.max() - cycles.periods.min()) / whole.period)
        falls.append(edge_spread(time, column(table, "out"), corner.vdd / 2, start, rising=False) / whole.period)
        nodes.append(edge_spread(time, column(table, "xdut.p5"), ring.mean() / 2, start) / whole.period)
        rippled.append(np.ptp(ring))
    deviation, phase = worst_phase(deviations, phases)
    return lines + [figure("period_dev_pct", deviation * 100), figure("worst_phase_ns", phase * 1e9),
                    figure("out_fall_dev_pct", max(falls) * 100), figure("ring_dev_pct", max(nodes) * 100),
                    figure("vring_ripple_pp_mv", max(rippled) * 1e3)]


# VRING held through 1 ohm at a level of the command's choosing
HOLD = ["Vhold hold 0 {hold}", "Rhold hold xdut.vring 1"]
# Vc of the two held runs on either side of the trim
CHARGE_STEPS = (-0.02, 0.02)

# ring-oscillator phase noise from a stage's noise current, after Hajimiri and Lee's impulse sensitivity function
STAGES = 5
ETA = 0.75
OFFSET = 1e6
BOLTZMANN = 1.380649e-23


def phase_noise(current_density, charge, stages=STAGES, offset=OFFSET):
    """Phase noise in dBc/Hz at offset from stages independent stage noise currents (A^2/Hz) on nodes that swing
    charge (C times the swing). The ISF's rms is sqrt(2 pi^2 / (3 eta^3 N^3)) for a ring of N stages."""
    if current_density <= 0 or charge <= 0:
        raise MeasureError("a noise density and a node charge must both be positive")
    isf_squared = 2 * math.pi ** 2 / (3 * ETA ** 3 * stages ** 3)
    return 10 * math.log10(stages * isf_squared * current_density / (2 * charge ** 2 * (2 * math.pi * offset) ** 2))


def noise():
    corner = spice.Corner()
    vc, table = trim(corner)
    whole, _, _ = steady(table, corner.vdd)

    # The ring's charge per period, on the drawn top with VRING held through a meter as the model bench holds
    # it. The follower and the bleed then draw a fixed current, so the meter's current rises with frequency by
    # the charge that the ring's nodes take each period, wiring included.
    rail = average(table, "xdut.vring", whole.rises[0], whole.rises[-1])
    runs = [(f"charge_{index}.txt", {"vc": vc + step, "hold": rail}, TRIM_STOP, 5e-12)
            for index, step in enumerate(CHARGE_STEPS)]
    points = []
    for held in transients(corner, "charge", runs, ["out", "xdut.vring", "i(vhold)"], HOLD, processes=len(runs)):
        cycles, _, _ = steady(held, corner.vdd)
        points.append((cycles.frequency, -average(held, "i(vhold)", cycles.rises[0], cycles.rises[-1])))
    (low, drawn_low), (high, drawn_high) = points
    if not high > low:
        raise MeasureError(f"the charge runs do not differ in frequency: {low / 1e6:.4g} and {high / 1e6:.4g} MHz")
    charge = (drawn_high - drawn_low) / (high - low) / STAGES

    # one stage at its switching point, on the schematic: a drawn ring is flat and has no stage of its own.
    # The falling and the rising edge each take about half the period, so their densities are averaged.
    densities = []
    for next_high in (0, 1):
        deck = spice.bench_deck(corner, "noise_stage.sp", {"vc": vc, "next_high": next_high}, cells="schematic")
        spice.run(corner, f"stage_noise_{next_high}", deck, ["noise.txt"])
        spectrum = read_table_plain(corner.folder / "noise.txt")
        densities.append(float(np.interp(math.log10(OFFSET), np.log10(spectrum[:, 0]), spectrum[:, 1])) ** 2)
    density = float(np.mean(densities))
    return [figure("vc_trim_v", vc), figure("f_trim_mhz", whole.frequency / 1e6),
            figure("noise_current_pa_rthz", math.sqrt(density) * 1e12), figure("node_charge_fc", charge * 1e15),
            figure("pn_1mhz_dbc", phase_noise(density, charge))]


def read_table_plain(path):
    """A wrdata table of one vector against its scale (frequency, or a swept source), after one header line."""
    rows = []
    for line in path.read_text().split("\n")[1:]:
        if line.strip():
            try:
                rows.append([float(word) for word in line.split()[:2]])
            except ValueError as error:
                raise MeasureError(f"{path}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)
