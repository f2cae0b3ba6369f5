"""Figures of the quadrature version: the rings' links, the quadrature error, the LO pulses and the mode."""

import sys

import numpy as np

from . import spice
from .benches import RAMP_END, SUPPLIES, settled_rise, supply_pushing, supply_tag
from .sweeps import CONTROLS, sampled, secant, tag
from .waves import Cycles, MeasureError, column, crossings, figure, read_table

OUTPUTS = ("out0", "out1", "out2", "out3")
PULSES = ("lo0", "lo1", "lo2", "lo3")
RAIL = "xdut.vring"
# Each link's nodes, the later one second: ring B's node 1 after ring A's and so on, and across the twist D's
# node 1 before A's node 3.
LINKS = {"ab": ("xdut.a1", "xdut.b1"), "bc": ("xdut.b1", "xdut.c1"), "cd": ("xdut.c1", "xdut.d1"),
         "da": ("xdut.d1", "xdut.a3")}
RING_NODES = ("xdut.a1", "xdut.b1", "xdut.c1", "xdut.d1")
NODES = [*OUTPUTS, *PULSES, RAIL, "xdut.a1", "xdut.a3", "xdut.b1", "xdut.c1", "xdut.d1", "i(vsupply)"]

LINK_DEG = 18.0
# a run whose links all end within this of 18 degrees is in the wanted mode
MODE_TOLERANCE_DEG = 3.0
# rings whose periods differ by more than this share are not locked
LOCK_SHARE = 2e-3
# a link has locked once it stays within this of its settled value
LOCK_TOLERANCE_DEG = 1.0
# whole periods of OUT0 that a window needs
LEAST = 3


def wrap(degrees):
    """Degrees folded into -180 to 180."""
    return (np.asarray(degrees, float) + 180.0) % 360.0 - 180.0


def paired_lags(reference, later, period, expected):
    """For each reference edge, how far the nearest edge of later lies behind it, in degrees about expected, or
    NaN where no edge of later lies within half a period of the expected lag."""
    reference, later = np.asarray(reference, float), np.asarray(later, float)
    if not len(reference) or not len(later):
        raise MeasureError("a lag needs edges on both waves")
    found = np.full(len(reference), np.nan)
    for index, edge in enumerate(reference):
        target = edge + expected / 360.0 * period
        nearest = later[np.argmin(np.abs(later - target))]
        if abs(nearest - target) <= period / 2:
            found[index] = expected + wrap((nearest - edge) / period * 360.0 - expected)
    return found


def lags(reference, later, period, expected):
    """The paired lags alone. Raises where no edge pairs."""
    found = paired_lags(reference, later, period, expected)
    found = found[np.isfinite(found)]
    if not len(found):
        raise MeasureError("no edge pairs within half a period of the expected lag")
    return found


class Window:
    """The array's figures over a stretch of a run, from start to stop (the run's end by default)."""

    def __init__(self, table, vdd, start, stop=None, least=LEAST):
        time = table["time"]
        stop = time[-1] if stop is None else stop
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds too few points")
        self.rail = float(column(table, RAIL)[inside].mean())
        self.outputs = [Cycles(time, column(table, name), vdd / 2, start, stop, least=least) for name in OUTPUTS]
        self.period = self.outputs[0].period

        # every ring's period, from its node 1 at half the rail
        ring_periods = []
        self.ring_edges = {}
        for name in set(RING_NODES) | {node for pair in LINKS.values() for node in pair}:
            edges = crossings(time, column(table, name), self.rail / 2)
            self.ring_edges[name] = edges[(edges >= start) & (edges <= stop)]
        for name in RING_NODES:
            edges = self.ring_edges[name]
            if len(edges) < least + 1:
                raise MeasureError(f"{name} has {max(len(edges) - 1, 0)} whole periods in the window, fewer than {least}")
            ring_periods.append((edges[-1] - edges[0]) / (len(edges) - 1))
        self.ring_periods = np.array(ring_periods)

        self.links = {name: lags(self.ring_edges[first][:-1], self.ring_edges[second], self.period, LINK_DEG)
                      for name, (first, second) in LINKS.items()}
        reference = self.outputs[0].rises[:-1]
        self.errors = [lags(reference, cycles.rises, self.period, 90.0 * index) - 90.0 * index
                       for index, cycles in enumerate(self.outputs[1:], 1)]

        self.pulses = [Cycles(time, column(table, name), vdd / 2, start, stop, least=least) for name in PULSES]
        self.swing = float(np.ptp(column(table, "xdut.a1")[inside]) / self.rail)
        current = table.get("i(vsupply)")
        self.power = None if current is None else float(-vdd * np.trapezoid(current[inside], time[inside]) /
                                                         (time[inside][-1] - time[inside][0]))

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def locked(self):
        return bool(np.ptp(self.ring_periods) <= LOCK_SHARE * self.ring_periods.mean())

    def link(self, name):
        return float(self.links[name].mean())

    @property
    def mode_error(self):
        """Largest distance of a link from 18 degrees. Rings at different frequencies have no mode, and give 180."""
        if not self.locked:
            return 180.0
        return float(max(np.abs(values - LINK_DEG).max() for values in self.links.values()))

    @property
    def wrong_mode(self):
        return self.mode_error > MODE_TOLERANCE_DEG

    @property
    def quadrature_error(self):
        """Largest deviation of OUTk's rising edge from k times 90 degrees after OUT0's, in degrees."""
        return float(max(np.abs(errors).max() for errors in self.errors))

    def widths(self):
        """Each LO pulse's high time as a share of the period, over every whole pulse."""
        return np.concatenate([pulse.highs / self.period for pulse in self.pulses])

    def gaps(self):
        """Time from each LOk's fall to the nearest rise of LO(k+1), negative where the two overlap."""
        found = []
        for index, pulse in enumerate(self.pulses):
            following = self.pulses[(index + 1) % len(self.pulses)]
            for fall in pulse.falls:
                nearest = following.rises[np.argmin(np.abs(following.rises - fall))] if len(following.rises) else None
                if nearest is not None and abs(nearest - fall) < self.period / 4:
                    found.append(nearest - fall)
        if not found:
            raise MeasureError("no LO fall has a neighbour's rise within a quarter period")
        return np.array(found)

    def duties(self):
        return np.array([cycles.duty for cycles in self.outputs])

    def lines(self, suffix=""):
        """The window's figures, each name ending in suffix."""
        widths, gaps, duties = self.widths(), self.gaps(), self.duties()
        lines = [figure(f"f{suffix}_mhz", self.frequency / 1e6),
                 *(figure(f"link_{name}{suffix}_deg", self.link(name)) for name in LINKS),
                 figure(f"mode_error{suffix}_deg", self.mode_error),
                 figure(f"wrong_mode{suffix}", float(self.wrong_mode)),
                 figure(f"quad_error{suffix}_deg", self.quadrature_error),
                 figure(f"lo_width_min{suffix}_pct", widths.min() * 100),
                 figure(f"lo_width_max{suffix}_pct", widths.max() * 100),
                 figure(f"lo_gap_min{suffix}_ps", gaps.min() * 1e12),
                 figure(f"lo_gap_max{suffix}_ps", gaps.max() * 1e12),
                 figure(f"duty_min{suffix}_pct", duties.min() * 100),
                 figure(f"duty_max{suffix}_pct", duties.max() * 100),
                 figure(f"swing{suffix}_pct", self.swing * 100)]
        return lines

    def verdict(self, what):
        """A line for the log that names a wrong mode plainly, or None."""
        if not self.locked:
            periods = ", ".join(f"{1e-6 / period:.4g}" for period in self.ring_periods)
            return f"{what}: wrong mode, the rings are not locked ({periods} MHz)"
        if self.wrong_mode:
            links = ", ".join(f"{name} {self.link(name):.1f}" for name in LINKS)
            return f"{what}: wrong mode, links at {links} degrees against 18"
        return None


def report(window, what):
    """Print a wrong mode to the log, where signoff keeps it beside the figures."""
    message = window.verdict(what)
    if message:
        print(message, file=sys.stderr)


# the settled window is the last this long of a run
SETTLED = 60e-9


def start_times(table, vdd, settled):
    """Time from the ramp's end to OUT0 running (the first rise after which every period is within 5% of the
    settled one at full swing), and to lock (the first edge of ring A after which every link stays within 1 degree
    of its settled value)."""
    time = table["time"]
    running = settled_rise(time, column(table, "out0"), vdd, settled.period, RAMP_END, LEAST) - RAMP_END

    late = 0.0
    for name, (first_node, second_node) in LINKS.items():
        reference = crossings(time, column(table, first_node), settled.rail / 2)
        reference = reference[(reference > RAMP_END) & (reference < time[-1] - settled.period)]
        later = crossings(time, column(table, second_node), settled.rail / 2)
        # an edge with no partner within half a period counts as unlocked
        deviations = np.abs(paired_lags(reference, later, settled.period, LINK_DEG) - settled.link(name))
        outside = np.nonzero(~(deviations <= LOCK_TOLERANCE_DEG))[0]
        if len(outside) and outside[-1] >= len(reference) - 2:
            raise MeasureError(f"link {name} is still moving at the end of the run")
        if len(outside):
            late = max(late, reference[outside[-1] + 1] - RAMP_END)
    return running, late


def osc(folder, vdd):
    table = read_table(folder / "quad_osc.txt")
    try:
        settled = Window(table, vdd, table["time"][-1] - SETTLED)
    except MeasureError as error:
        # A slow wrong mode can leave too few periods in the last 60 ns, and a longer window still names it.
        settled = segment_end(table, vdd, table["time"][-1])
        if not settled.wrong_mode:
            raise error
    report(settled, "quad_osc")
    lines = settled.lines() + [figure("out_swing_pct", min(cycles.swing for cycles in settled.outputs) / vdd * 100),
                               figure("vring_v", settled.rail), figure("power_mw", settled.power * 1e3)]
    # a wrong mode has no settled links to lock to, and its start figures stay out
    if settled.wrong_mode:
        return lines
    running, lock = start_times(table, vdd, settled)
    return lines + [figure("t_out0_ns", running * 1e9), figure("t_lock_ns", lock * 1e9)]


# quad_modes: each start's name and the end of its 300 ns segment. The segment from 300 to 600 ns only settles the
# array at Vc = 0.4 V before the step.
MODE_STARTS = (("other_mode", 300e-9), ("vc_step_up", 900e-9), ("vc_step_down", 1200e-9), ("brown_out", 1500e-9))
SEGMENT = 300e-9
# at Vc = 0.4 V a period can reach 90 ns, so a window at a segment's end holds as little as one whole period
LONGEST_WINDOW = 200e-9


def segment_end(table, vdd, end, segment=SEGMENT):
    """The array's window at the end of a segment: 2.2 periods or 60 ns, whichever is longer, and at most
    LONGEST_WINDOW. Raises where the array is not running there."""
    time = table["time"]
    if time[-1] < end - 1e-12:
        raise MeasureError(f"the run stops at {time[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    rises = crossings(time, column(table, "out0"), vdd / 2)
    rises = rises[(rises >= end - LONGEST_WINDOW) & (rises <= end)]
    if len(rises) < 2:
        raise MeasureError(f"OUT0 has {len(rises)} rising edge in the last {LONGEST_WINDOW * 1e9:.3g} ns of the segment "
                           f"to {end * 1e9:.4g} ns")
    period = float(np.diff(rises).mean())
    length = min(max(SETTLED, 2.2 * period), LONGEST_WINDOW)
    return Window(table, vdd, end - length, end, least=1)


def modes(folder, vdd):
    table = read_table(folder / "quad_modes.txt")
    for name in NODES:
        column(table, name)
    lines, wrong = [], 0
    for name, end in MODE_STARTS:
        try:
            found = segment_end(table, vdd, end)
        except MeasureError as error:
            print(f"quad_modes {name}: wrong mode, {error}", file=sys.stderr)
            wrong += 1
            lines.append(figure(f"mode_error_{name}_deg", 180.0))
            continue
        report(found, f"quad_modes {name}")
        wrong += found.wrong_mode
        lines += [figure(f"mode_error_{name}_deg", found.mode_error), figure(f"f_{name}_mhz", found.frequency / 1e6)]
    return lines + [figure("wrong_mode_count", wrong)]


def supply(folder):
    lines, frequencies, errors = [], {}, []
    for level in SUPPLIES:
        table = read_table(folder / f"quad_supply_{level:.2f}.txt")
        found = Window(table, level, table["time"][-1] - SETTLED)
        report(found, f"quad_supply at {level:.2f} V")
        frequencies[level] = found.frequency
        errors.append(found.quadrature_error)
        lines += [figure(f"f_{supply_tag(level)}_mhz", found.frequency / 1e6),
                  figure(f"quad_error_{supply_tag(level)}_deg", found.quadrature_error),
                  figure(f"wrong_mode_{supply_tag(level)}", float(found.wrong_mode))]
    return lines + [figure("fsup_pct", supply_pushing(frequencies) * 100), figure("quad_error_deg", max(errors))]


# Command benches: runs of the quadrature top at one corner, each released with every ring in the same state

KICK = 0.5
RING_STARTS = [f".ic v(xdut.{ring}1)={{kick}}" for ring in "abcd"]
SOURCES = ["Vsupply supply_dc 0 {vdd}",
           "Vripple supply supply_dc pulse({-ripple / 2} {ripple / 2} {phase} 0.2n 0.2n {25n - 0.2n} 50n)",
           "Vcontrol control 0 {vc}"]


def deck(corner, params, control, states=RING_STARTS):
    values = {"vdd": corner.vdd, "vref": corner.vref, "vc": 0.9, "kick": KICK, "ripple": 0, "phase": 0} | params
    lines = [f"* SAFRO-Q at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {spice.ROOT / 'benches' / 'quad_fixture.spice'}", *SOURCES, *states,
             ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vectors():
    return " ".join(name if name.startswith("i(") else f"v({name})" for name in NODES)


# largest time step of a nominal run
STEP = 10e-12


def transient(corner, name, params, stop, step=STEP, states=RING_STARTS):
    """One run of the top with params over the deck's defaults, released from states. Returns its table."""
    control = [f"save {vectors()}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt {vectors()}"]
    spice.run(corner, name, deck(corner, params, control, states), [f"{name}.txt"])
    return read_table(corner.folder / f"{name}.txt")


# the band's bottom: trimmed to within 5% of 100 MHz
BOTTOM = 100e6
BOTTOM_TOLERANCE = 0.05
BOTTOM_STOP = 160e-9
# Vc for 100 and 200 MHz at each signed corner and the slope of f there, from sweeps/quad_long.toml's tuning sweep
# (signoff sim) on commit 7b09e1c with the coupling at 8 um, about 2% faster than today's 8.5 um. A trim starts there and
# steps along the slope. Move them here when the curve moves.
GUESSES = {
    "tt": {100e6: (0.716, 590e6), 200e6: (0.905, 430e6)},
    "slow": {100e6: (0.787, 500e6), 200e6: (1.119, 170e6)},
    "fast": {100e6: (0.655, 620e6), 200e6: (0.810, 600e6)},
}
# the band's ends, each long enough for a few periods at its frequency
ENDS = {0.4: 500e-9, 1.4: 120e-9}


def rough_frequency(table, vdd):
    """OUT0's frequency from its last two rising edges, enough to steer a trim; None with fewer edges."""
    rises = crossings(table["time"], column(table, "out0"), vdd / 2)
    return 1 / (rises[-1] - rises[-2]) if len(rises) >= 3 else None


# A mismatch sample's runs take a 20 ps step, which costs about 0.1 degree of interpolation in the quadrature
# error against 0.01 at 10 ps (quad_osc at tt), small beside the samples' 2 degree limit.
SAMPLE_STEP = 20e-12


def run_step():
    return SAMPLE_STEP if sampled() else STEP


def trimmed(corner, target, stop, prefix, step=STEP):
    """Vc within BOTTOM_TOLERANCE of target and the settled window of the run that met it."""
    start, slope = GUESSES.get(corner.name, {}).get(target, (0.7, None))
    count = iter(range(100))

    def evaluate(vc):
        name = f"{prefix}_{next(count)}"
        table = transient(corner, name, {"vc": vc}, stop, step)
        frequency = rough_frequency(table, corner.vdd)
        if frequency is None:
            raise MeasureError(f"the trim to {target / 1e6:g} MHz stopped at Vc = {vc:.4f} V ({name}): OUT0 has "
                               "fewer than three rising edges")
        if abs(frequency / target - 1) >= BOTTOM_TOLERANCE:
            return frequency, None
        try:
            found = Window(table, corner.vdd, table["time"][-1] - SETTLED)
        except MeasureError as error:
            raise MeasureError(f"the trim to {target / 1e6:g} MHz stopped at Vc = {vc:.4f} V ({name}): {error}") from None
        return found.frequency, found

    starts = (start,) if slope else (start, start + 0.1)
    return secant(evaluate, target, starts, tolerance=BOTTOM_TOLERANCE, slope=slope)


def edges():
    corner = spice.Corner()
    vc, found = trimmed(corner, BOTTOM, BOTTOM_STOP, "bottom", run_step())
    report(found, "quad_edges at the band's bottom")
    lines = [figure("vc_100_v", vc), *found.lines("_100")]
    if sampled():
        return lines

    # the band's two ends
    for control, stop in ENDS.items():
        table = transient(corner, f"end_{tag(control)}", {"vc": control}, stop)
        time = table["time"]
        end = Window(table, corner.vdd, time[-1] - max(SETTLED, stop / 2), least=1)
        report(end, f"quad_edges at Vc = {control:.1f} V")
        lines += [figure(f"f_vc{tag(control)}_mhz", end.frequency / 1e6),
                  figure(f"wrong_mode_vc{tag(control)}", float(end.wrong_mode)),
                  figure(f"vring_vc{tag(control)}_v", end.rail)]
    return lines


# the specification's ripple, at a few of its phases against OUT0
CLOCK = 200e6
RIPPLE = 0.05
RIPPLE_PHASES = 3
RIPPLE_STOP = 170e-9
# two whole ripple periods
RIPPLE_WINDOW = 110e-9


def ripple_sweep(corner, count, what):
    """Vc trimmed to 200 MHz, the trim's window without ripple, the ripple's phases (count over one period), and
    at each phase OUT0's peak-to-peak period deviation as a share of the clean period and the quadrature error."""
    vc, clean = trimmed(corner, CLOCK, BOTTOM_STOP, "clean")
    report(clean, f"{what} without ripple")
    deviations, errors = [], []
    phases = [index / count / clean.frequency for index in range(count)]
    for index, phase in enumerate(phases):
        # The ripple runs take the samples' 20 ps step: the deviation's limit is 2%, and CI's time is short.
        table = transient(corner, f"ripple_{index}", {"vc": vc, "ripple": RIPPLE, "phase": phase}, RIPPLE_STOP,
                          SAMPLE_STEP)
        found = Window(table, corner.vdd, table["time"][-1] - RIPPLE_WINDOW)
        report(found, f"{what} at ripple phase {phase * 1e9:.3g} ns")
        periods = found.outputs[0].periods
        deviations.append((periods.max() - periods.min()) / clean.period)
        errors.append(found.quadrature_error)
    return vc, clean, phases, deviations, errors


def clock():
    vc, clean, phases, deviations, errors = ripple_sweep(spice.Corner(), RIPPLE_PHASES, "quad_clock")
    worst = int(np.argmax(deviations))
    return [figure("vc_200_v", vc), figure("f_200_mhz", clean.frequency / 1e6),
            figure("quad_error_200_deg", clean.quadrature_error), figure("power_200_mw", clean.power * 1e3),
            figure("period_dev_pct", deviations[worst] * 100), figure("worst_phase_ns", phases[worst] * 1e9),
            figure("quad_error_ripple_deg", max(errors))]


# Long runs outside CI (make quad-long)

TOP = 250e6
TOP_STOP = 140e-9


def band():
    """Both band edges, each trimmed to within 5%, for the mismatch samples of the long run."""
    corner = spice.Corner()
    lines = []
    for target, stop, prefix in ((BOTTOM, BOTTOM_STOP, "bottom"), (TOP, TOP_STOP, "top")):
        vc, found = trimmed(corner, target, stop, prefix, run_step())
        report(found, f"quad_band at {target / 1e6:g} MHz")
        lines += [figure(f"vc_{target / 1e6:g}_v", vc), *found.lines(f"_{target / 1e6:g}")]
    return lines


STARTS = 8
START_STOP = 300e-9


def starts():
    """Seeded random starting states at Vc = 0.9 V: every ring node drawn anywhere between 0 and the rail."""
    corner = spice.Corner()
    generator = np.random.default_rng(20261226)
    wrong, lines = 0, []
    for index in range(STARTS):
        levels = generator.uniform(0.0, 1.0, size=20)
        states = [f".ic v(xdut.{ring}{node})={level:.4f}" for (ring, node), level in
                  zip(((ring, node) for ring in "abcd" for node in range(1, 6)), levels)]
        table = transient(corner, f"start_{index}", {}, START_STOP, states=states)
        try:
            found = segment_end(table, corner.vdd, START_STOP)
            error = found.mode_error
            report(found, f"quad_starts start {index}")
        except MeasureError as failure:
            print(f"quad_starts start {index}: wrong mode, {failure}", file=sys.stderr)
            error = 180.0
        wrong += error > MODE_TOLERANCE_DEG
        lines.append(figure(f"mode_error_start{index}_deg", error))
    return lines + [figure("wrong_start_count", wrong)]


PHASES = 10


def ripple():
    """The ripple's full phase sweep at 200 MHz: PHASES phases over one period."""
    vc, _, phases, deviations, errors = ripple_sweep(spice.Corner(), PHASES, "quad_ripple")
    worst = int(np.argmax(deviations))
    return [figure("vc_200_v", vc), figure("period_dev_pct", deviations[worst] * 100),
            figure("worst_phase_ns", phases[worst] * 1e9), figure("quad_error_ripple_deg", max(errors))]


def tune():
    """f, link error and quadrature error from Vc = 0.4 to 1.4 V in 0.1 V steps."""
    corner = spice.Corner()
    lines = []
    for control in CONTROLS:
        stop = ENDS[0.4] if control < 0.8 else BOTTOM_STOP
        table = transient(corner, f"tune_{tag(control)}", {"vc": control}, stop)
        found = Window(table, corner.vdd, table["time"][-1] - max(SETTLED, stop / 2), least=1)
        report(found, f"quad_tune at Vc = {control:.1f} V")
        lines += [figure(f"f_vc{tag(control)}_mhz", found.frequency / 1e6),
                  figure(f"mode_error_vc{tag(control)}_deg", found.mode_error),
                  figure(f"quad_error_vc{tag(control)}_deg", found.quadrature_error)]
    return lines
