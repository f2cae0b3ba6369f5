"""The real-number model's bench, and the model's runs outside sign-off."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import spice
from .benches import BAND, RAIL_SETTLED, RELEASE, SUPPLIES, average, supply_pushing, supply_tag
from .sweeps import (HOLD, LONGEST, PHASE_STEP, RIPPLE, RIPPLE_STOP, SCOUT_STOP, TARGET, period_guess, tag, transients,
                     worst_phase)
from .waves import Cycles, MeasureError, column, crossings, figure, settled_start

MODEL = spice.ROOT / "model"
SOURCES = [MODEL / "safro_vco.sv", MODEL / "safro_vco_tb.sv"]
PARAMETERS = "safro_vco_params.svh"
# the size of the model's table arrays
MOST_POINTS = 32

# the tt rail: osc bench at tt, vring_v, run of commit 15ee448
VRING0 = 1.001
VDD0 = 1.8

# Vc of the ring's table, of the raised rail, of the free runs and of the whole run
TABLE = tuple(round(0.4 + 0.1 * step, 1) for step in range(11) if step != 5)
CHECK = 0.9
RAISED = (0.8, 1.0)
RAIL_STEP = 0.03
LOADS = (0.4, 1.0, 1.4)
LINE = 1.0
PRINTED = tuple(round(0.4 + 0.1 * step, 1) for step in range(11))

NODES = ["out", "xdut.vring", "xdut.p5"]

# The rippled run at Vc = LINE: the ripple's first edge after the rail has settled, and a length that lets its
# edges land at many points of the clock period, since that frequency is no multiple of the ripple's
RIPPLED_PHASE = 120e-9
RIPPLED_STOP = 720e-9
RIPPLE_HALF = 25e-9

# A held rail needs only the ring's own start, a free one settles first. Each run holds PERIODS periods after that.
HELD_SETTLE = RELEASE
FREE_SETTLE = 150e-9
PERIODS = 6
SCOUT_STEP = 100e-12


# ngspice runs

def point_tag(control):
    return f"{control:.2f}".replace(".", "p")


def run_length(period, settle):
    """Stop time and largest step: settling, then PERIODS periods at 1/400 period each."""
    return min(settle + PERIODS * period, LONGEST), min(max(period / 400, 2e-12), 50e-12)


def settled_cycles(table, vdd, earliest):
    """Whole periods of OUT once the rail has settled, from the second rising edge on, so that the ring's first
    lap after release is left out."""
    time, out, rail = table["time"], column(table, "out"), column(table, "xdut.vring")
    rises = crossings(time, out, vdd / 2)
    start = settled_start(time, rail, rises, earliest, RAIL_SETTLED)
    if len(rises) > 1:
        start = max(start, float(rises[1]))
    return Cycles(time, out, vdd / 2, start, least=3)


def output_delay(table, vdd, cycles):
    """Mean delay from P5's fall through half the rail to OUT's next rise through half the supply. That edge
    times every period; OUT's fall, from P5's rise, sets only the duty."""
    time, p5, out = table["time"], column(table, "xdut.p5"), column(table, "out")
    half = average(table, "xdut.vring", cycles.rises[0], cycles.rises[-1]) / 2
    starts = crossings(time, p5, half, False)
    starts = starts[(starts >= cycles.rises[0]) & (starts <= cycles.rises[-1])]
    ends = crossings(time, out, vdd / 2, True)
    found = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if len(found) < 3:
        raise MeasureError("fewer than three falling P5 edges with a rising OUT edge after them")
    if max(found) > cycles.period / 2:
        raise MeasureError(f"OUT rises more than half a period after P5 falls ({max(found) * 1e12:.4g} ps)")
    return float(np.mean(found))


def step_shift(rises, phase, ripple_half=RIPPLE_HALF):
    """The timing edge's shift under the ripple's edges: half the spread of the deviations of the two periods
    around each supply edge from the mean period of the half that follows. A supply edge that reaches the shifter
    mid-switch can push one edge out and pull the next one in, and the clock bench's peak-to-peak deviation takes
    the longest and the shortest period wherever they fall. The supply's edges start at phase and alternate
    every ripple_half."""
    periods = np.diff(rises)
    deviations = []
    edge = phase + 0.1e-9
    while edge + ripple_half < rises[-1]:
        if edge > rises[0]:
            before = int(np.searchsorted(rises, edge)) - 1
            inside = (rises[:-1] > edge + 2 * periods.mean()) & (rises[1:] < edge + ripple_half)
            if before + 1 < len(periods) and inside.sum() >= 2:
                deviations += list(periods[before:before + 2] - periods[inside].mean())
        edge += ripple_half
    if len(deviations) < 12:
        raise MeasureError("the rippled run holds fewer than six whole supply edges")
    return (max(deviations) - min(deviations)) / 2


# fit

def spline_curvature(x, y):
    """Second derivatives of the natural cubic spline through (x, y)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("a spline needs three points or more with rising abscissae")
    span = np.diff(x)
    matrix = np.zeros((len(x), len(x)))
    right = np.zeros(len(x))
    matrix[0, 0] = matrix[-1, -1] = 1
    for index in range(1, len(x) - 1):
        matrix[index, index - 1:index + 2] = span[index - 1], 2 * (span[index - 1] + span[index]), span[index]
        right[index] = 6 * ((y[index + 1] - y[index]) / span[index] - (y[index] - y[index - 1]) / span[index - 1])
    return np.linalg.solve(matrix, right)


def spline_value(x, y, curvature, point):
    """The natural cubic spline at point, clamped to the ends of x."""
    point = min(max(point, x[0]), x[-1])
    index = min(max(int(np.searchsorted(x, point)) - 1, 0), len(x) - 2)
    span = x[index + 1] - x[index]
    lower, upper = (x[index + 1] - point) / span, (point - x[index]) / span
    return (lower * y[index] + upper * y[index + 1] +
            ((lower ** 3 - lower) * curvature[index] + (upper ** 3 - upper) * curvature[index + 1]) * span ** 2 / 6)


def fit_rail_gain(base, raised, step=RAIL_STEP):
    """k_rail from the ring's frequencies on the held rail and on the rail raised by step, averaged over the points."""
    gains = [(up / down - 1) / step for down, up in zip(base, raised)]
    return float(np.mean(gains)), gains


def refer_table(held, levels, k_rail, vring0=VRING0):
    """The held ring's frequencies carried back to vring0 through the rail term. Each point was held at its own
    level, so the model gives back the held frequency wherever its rail equals that level."""
    if len(held) != len(levels):
        raise MeasureError(f"{len(held)} held frequencies for {len(levels)} rail levels")
    table = []
    for frequency, level in zip(held, levels):
        scale = 1 + k_rail * (level - vring0)
        if not (frequency > 0 and scale > 0):
            raise MeasureError(f"no frequency to refer: {frequency:.6g} Hz held at {level:.4f} V, rail term {scale:.4g}")
        table.append(frequency / scale)
    return table


def fit_load(loads, rails):
    """idle, drop and knee of VRING = idle - drop ln(1 + load / knee) through three (load, VRING) points. The
    follower runs near threshold, so its source falls with the log of the bleed's and the ring's current, and the
    ring's current goes with its frequency."""
    loads, rails = np.asarray(loads, float), np.asarray(rails, float)
    order = np.argsort(loads)
    loads, rails = loads[order], rails[order]
    if len(loads) != 3 or np.any(np.diff(loads) <= 0):
        raise MeasureError("the rail's load fit needs three points at different frequencies")
    if not rails[0] > rails[1] > rails[2]:
        raise MeasureError(f"VRING does not fall with the ring's load: {', '.join(f'{rail:.4f}' for rail in rails)} V")

    def drop(knee):
        shape = np.log1p(loads / knee)
        return (rails[0] - rails[2]) / (shape[2] - shape[0]), shape

    def miss(log_knee):
        slope, shape = drop(math.exp(log_knee))
        return rails[0] - slope * (shape[1] - shape[0]) - rails[1]

    low, high = math.log(loads[-1] * 1e-4), math.log(loads[-1] * 1e4)
    if miss(low) * miss(high) > 0:
        raise MeasureError("VRING against the ring's load does not follow a log: " +
                           ", ".join(f"{load / 1e6:.4g} MHz {rail:.4f} V" for load, rail in zip(loads, rails)))
    for _ in range(100):
        middle = (low + high) / 2
        if miss(low) * miss(middle) <= 0:
            high = middle
        else:
            low = middle
    knee = math.exp((low + high) / 2)
    slope, shape = drop(knee)
    return float(rails[0] + slope * shape[0]), float(slope), knee


def band_span(grid, frequencies, band=BAND):
    """The grid points from the highest one known to lie below band to the lowest one known to lie above it,
    or to the grid's ends. frequencies maps some or all points of grid to their frequency, which rises along
    grid, so every point of band is in the span and the points outside it are not."""
    for control, frequency in frequencies.items():
        if control not in grid or not frequency > 0:
            raise MeasureError(f"no usable frequency at Vc = {control:g} V: {frequency!r}")
    below = [control for control, frequency in frequencies.items() if frequency < band[0]]
    above = [control for control, frequency in frequencies.items() if frequency > band[1]]
    start, stop = max(below, default=grid[0]), min(above, default=grid[-1])
    return [control for control in grid if start <= control <= stop]


def table_points(frequencies, coarse=TABLE, grid=PRINTED, band=BAND):
    """The table's Vc: the coarse points, and the midpoints of the grid's steps across band, as frequencies (a
    function of Vc) place it. A 0.1 V step left the spline 1 to 2.5% low where the curve turns up into the band.
    The midpoints never fall on a grid point, so CHECK stays out of the table."""
    span = band_span(grid, {control: frequencies(control) for control in grid}, band)
    return sorted({*coarse, *(round((low + high) / 2, 2) for low, high in zip(span, span[1:]))})


def band_errors(model, whole, band=BAND):
    """model / transistors - 1 at every point whose transistor frequency lies in band. model and whole map Vc
    to frequency."""
    errors = {}
    for control, frequency in sorted(whole.items()):
        if not frequency > 0:
            raise MeasureError(f"no transistor frequency at Vc = {control:g} V: {frequency!r}")
        if band[0] <= frequency <= band[1]:
            if not model.get(control, 0) > 0:
                raise MeasureError(f"no model frequency at Vc = {control:g} V")
            errors[control] = model[control] / frequency - 1
    if not errors:
        raise MeasureError(f"no point of {', '.join(f'{control:g}' for control in sorted(whole))} V lies in the band")
    return errors


def largest_error(errors):
    """The error of largest size, with its sign, and its Vc."""
    if not errors:
        raise MeasureError("no errors to compare")
    control = max(errors, key=lambda point: abs(errors[point]))
    return errors[control], control


def fit_line(supplies, values):
    """Intercept at VDD0 and slope of the least-squares line through (supply, value)."""
    slope, intercept = np.polyfit(np.asarray(supplies, float) - VDD0, np.asarray(values, float), 1)
    return float(intercept), float(slope)


class Model:
    """The model's equations, as safro_vco.sv has them, and its fitted numbers."""

    NAMES = ("vring0", "k_rail", "rail_idle", "rail_drop", "rail_knee", "rail_line", "rail_vdd", "t_out0", "k_out")

    def __init__(self, table_vc, table_f, **values):
        self.table_vc = np.asarray(table_vc, float)
        self.table_f = np.asarray(table_f, float)
        self.table_curve = spline_curvature(self.table_vc, self.table_f)
        missing = set(self.NAMES) - set(values)
        if missing:
            raise MeasureError(f"the model lacks {', '.join(sorted(missing))}")
        for name in self.NAMES:
            setattr(self, name, float(values[name]))

    def f_ring(self, vc):
        return float(spline_value(self.table_vc, self.table_f, self.table_curve, vc))

    def vring(self, vc, vdd):
        return self.rail_idle - self.rail_drop * math.log1p(self.f_ring(vc) / self.rail_knee) + self.rail_line * (vdd - self.rail_vdd)

    def frequency(self, vc, vdd):
        return self.f_ring(vc) * (1 + self.k_rail * (self.vring(vc, vdd) - self.vring0))

    def t_out(self, vdd):
        return self.t_out0 * (1 + self.k_out * (vdd - VDD0))

    def include(self, note):
        """The include that sets the model's fitted numbers."""
        if len(self.table_vc) > MOST_POINTS:
            raise MeasureError(f"the model holds {MOST_POINTS} table points at most, not {len(self.table_vc)}")
        lines = [f"// {note}", "", "// ring referred to VRING0", f"points = {len(self.table_vc)};"]
        for index, (vc, frequency, curve) in enumerate(zip(self.table_vc, self.table_f, self.table_curve)):
            lines.append(f"table_vc[{index}] = {vc:.3f}; table_f[{index}] = {frequency:.12g}; table_curve[{index}] = {curve:.12g};")
        lines += ["", "// rail, output stage"]
        lines += [f"{name} = {getattr(self, name):.12g};" for name in self.NAMES]
        return "\n".join(lines) + "\n"

    @classmethod
    def read(cls, path):
        """A model from an include that the bench wrote."""
        table, values = {}, {}
        text = " ".join(line.split("//")[0] for line in Path(path).read_text().split("\n"))
        for statement in filter(None, (part.strip() for part in text.split(";"))):
            name, _, value = (part.strip() for part in statement.partition("="))
            if "[" in name:
                array, index = name.rstrip("]").split("[")
                table.setdefault(int(index), {})[array] = float(value)
            else:
                values[name] = float(value)
        rows = [table[index] for index in sorted(table)]
        if values.pop("points", None) != len(rows) or sorted(table) != list(range(len(rows))):
            raise MeasureError(f"{path}: the table's points don't match its count")
        return cls([row["table_vc"] for row in rows], [row["table_f"] for row in rows], **values)


# Icarus

def compile_model(folder, sources=SOURCES):
    """Builds the model and its testbench against the include in folder. Returns the vvp file."""
    target = Path(folder) / "safro_vco.vvp"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(target), *map(str, sources)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError("iverilog is not on PATH") from None
    if done.returncode or not target.is_file():
        raise MeasureError(f"iverilog failed: {done.stdout}{done.stderr}")
    return target


def simulate(compiled, stop, **plusargs):
    """OUT's rising edge times from one run of the testbench."""
    arguments = [f"+{name}={value:.12g}" for name, value in {"stop": stop, **plusargs}.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError("vvp is not on PATH") from None
    if done.returncode:
        raise MeasureError(f"vvp failed: {done.stdout}{done.stderr}")
    return np.array([float(line.split()[1]) for line in done.stdout.split("\n") if line.startswith("rise ")])


def model_frequency(compiled, model, vc, vdd, periods=20):
    """The model's frequency in Icarus, over whole periods after its first two."""
    rises = simulate(compiled, (periods + 4) / model.frequency(vc, vdd), vc=vc, vdd=vdd)
    if len(rises) < periods:
        raise MeasureError(f"the model gave {len(rises)} edges at Vc = {vc:g} V, VDD = {vdd:g} V")
    return float((len(rises) - 3) / (rises[-1] - rises[2]))


# bench

def free_run(guide, control, supply):
    return (f"free_{tag(control)}_{supply_tag(supply)}.txt", {"vc": control, "vdd": supply},
            *run_length(1 / guide.f_ring(control), FREE_SETTLE))


def bench():
    corner = spice.Corner()

    # first periods on the rail held at VRING0
    scouts = transients(corner, "model_scout", [(f"scout_{tag(vc)}.txt", {"vc": vc, "hold": VRING0}, SCOUT_STOP, SCOUT_STEP)
                                           for vc in TABLE], ["out"], HOLD)
    first = []
    for vc, table in zip(TABLE, scouts):
        period = period_guess(table, corner.vdd)
        if period is None:
            raise MeasureError(f"the held ring runs slower than {SCOUT_STOP * 1e9:g} ns can show at Vc = {vc:g} V")
        first.append(1 / period)
    guide = Model(TABLE, first, vring0=VRING0, k_rail=0, rail_idle=VRING0, rail_drop=0, rail_knee=1, rail_line=0,
                  rail_vdd=corner.vdd, t_out0=0, k_out=0)

    # free rail under load and supply, and the whole oscillator
    free = [(vc, corner.vdd) for vc in LOADS] + [(LINE, supply) for supply in SUPPLIES if not math.isclose(supply, corner.vdd)]
    free.append((CHECK, corner.vdd))
    runs = [free_run(guide, vc, supply) for vc, supply in free]
    runs.append(("rippled.txt", {"vc": LINE, "ripple": RIPPLE, "phase": RIPPLED_PHASE}, RIPPLED_STOP,
                 run_length(1 / guide.f_ring(LINE), FREE_SETTLE)[1]))
    tables = transients(corner, "model_free", runs, NODES)
    rippled = tables.pop()
    rises = crossings(rippled["time"], column(rippled, "out"), corner.vdd / 2)
    shift = step_shift(rises[rises >= FREE_SETTLE], RIPPLED_PHASE)
    rails, delays, whole = {}, {}, {}
    for (vc, supply), table in zip(free, tables):
        cycles = settled_cycles(table, supply, FREE_SETTLE)
        rails[vc, supply] = average(table, "xdut.vring", cycles.rises[0], cycles.rises[-1])
        if vc == LINE:
            delays[supply] = output_delay(table, supply, cycles)
        if math.isclose(supply, corner.vdd):
            whole[vc] = cycles.frequency
    line_supplies = sorted(delays)
    _, rail_line = fit_line(line_supplies, [rails[LINE, supply] for supply in line_supplies])
    # t_out0 from the steady supplies, and k_out from the rippled run's edges. A fast supply edge that reaches the
    # shifter mid-switch moves the timing edge further than a steady supply does, and the ripple sees that.
    t_out0, t_slope = fit_line(line_supplies, [delays[supply] for supply in line_supplies])

    # Each table point is held at the rail that the ring will find there at this corner's supply, from a first fit
    # of the free rail against the scouts, so the rail term only bridges the few mV of a supply change or of the
    # fit. Held at VRING0, one gain had to carry the slow rail 45 mV down while the gain runs from 1.6 to 3.3 /V.
    rail_loads = [rails[vc, corner.vdd] for vc in LOADS]
    guide.rail_idle, guide.rail_drop, guide.rail_knee = fit_load([guide.f_ring(vc) for vc in LOADS], rail_loads)
    points = table_points(guide.f_ring)
    levels = {vc: guide.vring(vc, corner.vdd) for vc in points}
    held = [(vc, levels[vc], "held") for vc in points] + [(vc, levels[vc] + RAIL_STEP, "raised") for vc in RAISED]
    runs = [(f"{kind}_{point_tag(vc)}.txt", {"vc": vc, "hold": level}, *run_length(1 / guide.f_ring(vc), HELD_SETTLE))
            for vc, level, kind in held]
    found = {}
    for (vc, _, kind), table in zip(held, transients(corner, "model_held", runs, NODES, HOLD)):
        found[vc, kind] = settled_cycles(table, corner.vdd, HELD_SETTLE).frequency
    k_rail, gains = fit_rail_gain([found[vc, "held"] for vc in RAISED], [found[vc, "raised"] for vc in RAISED])
    table_f = refer_table([found[vc, "held"] for vc in points], [levels[vc] for vc in points], k_rail)
    idle, drop, knee = fit_load([table_f[points.index(vc)] for vc in LOADS], rail_loads)
    model = Model(points, table_f, vring0=VRING0, k_rail=k_rail, rail_idle=idle, rail_drop=drop, rail_knee=knee,
                  rail_line=rail_line, rail_vdd=corner.vdd, t_out0=t_out0, k_out=-shift / (RIPPLE * t_out0))

    # model in Icarus
    (corner.folder / PARAMETERS).write_text(model.include(f"SAFRO model at {corner.name}, fitted by python3 -m measure model"))
    compiled = compile_model(corner.folder)
    printed = {vc: model_frequency(compiled, model, vc, corner.vdd) for vc in PRINTED}
    pushed = [model_frequency(compiled, model, CHECK, supply) for supply in SUPPLIES]
    error = abs(printed[CHECK] / whole[CHECK] - 1)

    # The whole oscillator across the band and at the nearest grid point on either side. The model picks the
    # points, and another round runs any that the transistors then show to be missing.
    wanted, rounds = band_span(PRINTED, printed), 0
    while missing := [vc for vc in wanted if vc not in whole]:
        rounds += 1
        runs = [free_run(guide, vc, corner.vdd) for vc in missing]
        for vc, table in zip(missing, transients(corner, f"model_band_{rounds}", runs, NODES)):
            whole[vc] = settled_cycles(table, corner.vdd, FREE_SETTLE).frequency
        wanted = band_span(PRINTED, whole)
    band = band_errors(printed, whole)
    worst, worst_vc = largest_error(band)

    lines = [figure("f_err_pct", error * 100), figure("f_band_err_pct", abs(worst) * 100),
             figure("f_band_worst_vc_v", worst_vc)]
    lines += [figure(f"f_band_err_vc{tag(vc)}_pct", value * 100) for vc, value in band.items()]
    lines += [figure("f_whole_mhz", whole[CHECK] / 1e6), figure("vring_whole_v", rails[CHECK, corner.vdd]),
              figure("vring_model_v", model.vring(CHECK, corner.vdd))]
    lines += [figure(f"f_model_vc{tag(vc)}_mhz", frequency / 1e6) for vc, frequency in printed.items()]
    lines += [figure(f"f_whole_vc{tag(vc)}_mhz", frequency / 1e6) for vc, frequency in sorted(whole.items())]
    lines += [figure("pushing_pct", supply_pushing(dict(zip(SUPPLIES, pushed))) * 100),
              figure("k_rail_per_v", k_rail), *(figure(f"k_rail_vc{tag(vc)}_per_v", gain) for vc, gain in zip(RAISED, gains)),
              figure("vring0_v", VRING0), figure("t_out0_ps", t_out0 * 1e12), figure("k_out_per_v", model.k_out),
              figure("k_out_steady_per_v", t_slope / t_out0), figure("step_shift_ps", shift * 1e12),
              figure("rail_idle_v", idle), figure("rail_drop_mv", drop * 1e3), figure("rail_knee_mhz", knee / 1e6),
              figure("rail_line_mv_per_v", rail_line * 1e3)]
    lines += [figure(f"vring_vc{tag(vc)}_v", rails[vc, corner.vdd]) for vc in LOADS]
    lines += [figure(f"vring_held_vc{point_tag(vc)}_v", levels[vc]) for vc in points]
    lines += [figure(f"f_ring_vc{point_tag(vc)}_mhz", frequency / 1e6) for vc, frequency in zip(points, table_f)]
    return lines


# model runs on a fitted include: the trim to 200 MHz, supply ripple, the project check and the long runs

RIPPLE_FREQUENCY = 20e6
RECORD = 20e-6


def trim(model, vdd, target=TARGET):
    """Vc at which the model's equation gives target, by bisection over the table."""
    low, high = float(model.table_vc[0]), float(model.table_vc[-1])
    if not model.frequency(low, vdd) < target < model.frequency(high, vdd):
        raise MeasureError(f"the model does not reach {target / 1e6:g} MHz at VDD = {vdd:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if model.frequency(middle, vdd) < target else (low, middle)
    return (low + high) / 2


def period_deviation(rises, start=RELEASE):
    """Peak-to-peak period deviation over the mean period, of the whole periods from start on."""
    periods = np.diff(rises[rises >= start])
    if len(periods) < 3:
        raise MeasureError(f"{len(periods)} whole periods, fewer than 3")
    return float((periods.max() - periods.min()) / periods.mean())


def ripple_deviation(compiled, model, vdd):
    """The model trimmed to 200 MHz, its worst period deviation under the ripple over phases 0.25 ns apart across
    one clock period, as the clock bench sweeps them, and that phase."""
    vc = trim(model, vdd)
    phases = [step * PHASE_STEP for step in range(round(1 / TARGET / PHASE_STEP))]
    deviations = [period_deviation(simulate(compiled, RIPPLE_STOP, vc=vc, vdd=vdd, ripple=RIPPLE,
                                            ripple_frequency=RIPPLE_FREQUENCY, phase=phase)) for phase in phases]
    return (vc, *worst_phase(deviations, phases))


def spur(rises, offset):
    """Level in dBc of each sideband at offset from the carrier, from the edge times' phase: the edges' deviation
    from a straight line, projected on offset. A small phase modulation of peak beta puts beta / 2 in each sideband."""
    count = np.arange(len(rises))
    slope, intercept = np.polyfit(count, rises, 1)
    phase = 2 * math.pi * (rises - intercept - slope * count) / slope
    beta = 2 * abs(np.mean(phase * np.exp(-2j * math.pi * offset * rises)))
    return 20 * math.log10(beta / 2)


def model_from_run(folder):
    include = Path(folder) / PARAMETERS
    if not include.is_file():
        raise MeasureError(f"{include}: no such file; run the model bench first")
    return Model.read(include)


def printed_figures(path):
    """name = value lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                pass
    return found


def row_values(path):
    """The sign-off run's figures by row and corner, from spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run signoff first")
    found = {}
    for line in path.read_text().split("\n")[1:]:
        fields = line.split(",")
        if len(fields) >= 3 and fields[2]:
            try:
                found[fields[0], fields[1]] = float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}: {line}") from None
    return found


def figure_of(found, key, source):
    if key not in found:
        raise MeasureError(f"{source} has no {key if isinstance(key, str) else ' at '.join(key)}")
    return found[key]


# The model's pushing may lie half the supply bench's own figure either way. The model takes k_rail as the mean of
# 0.8 and 1.0 V and VRING's line slope at 1.0 V, and neither is the slope at 0.9 V, so it runs high by a fifth or
# so. A k_rail of zero or of the wrong sign still fails, the latter on the sign of the change.
# The model's period deviation under the ripple must lie between 0.5 and 1.2 times the clock bench's. The model
# moves an edge only by the output stage's settled delay against supply, while in the transistors each ripple
# edge also kicks VRING through the follower and can reach the shifter mid-switch, so the model reads low.
PUSHING_TOLERANCE = 0.5
RIPPLE_RANGE = (0.5, 1.2)


def comparisons(model_pushing, model_signed, model_deviation, pushing, bench_signed, deviation):
    """(name, model, transistors, met, rule) for the model's pushing in % and signed change, and its ripple
    deviation as a share, against the supply and clock benches' figures in the same units."""
    return [
        ("supply pushing (%)", model_pushing, pushing, abs(model_pushing - pushing) <= PUSHING_TOLERANCE * pushing,
         f"within {PUSHING_TOLERANCE:.0%} of the supply bench's"),
        ("frequency change from 1.62 to 1.98 V (%)", model_signed * 100, bench_signed * 100,
         model_signed * bench_signed > 0, "the same sign as the supply bench's"),
        ("period deviation under the ripple (%)", model_deviation * 100, deviation * 100,
         RIPPLE_RANGE[0] * deviation <= model_deviation <= RIPPLE_RANGE[1] * deviation,
         f"{RIPPLE_RANGE[0]:g} to {RIPPLE_RANGE[1]:g} times the clock bench's"),
    ]


def check(run, corner="tt"):
    """The model of a sign-off run against that run's supply and clock benches at one corner. Returns the report
    lines and whether every comparison holds."""
    run = Path(run)
    rows = row_values(run / "spec" / "values.csv")
    pushing = figure_of(rows, ("supply_pushing", corner), "spec/values.csv")
    deviation = figure_of(rows, ("ripple", corner), "spec/values.csv") / 100
    supply = printed_figures(run / "spec" / "supply" / corner / "post.log")
    bench_f = [figure_of(supply, f"f_{supply_tag(level)}_mhz", "the supply bench's log") for level in SUPPLIES]
    bench_signed = (bench_f[2] - bench_f[0]) / bench_f[1]

    # The model is built apart, so that the sign-off run's folder stays as that run left it.
    folder = run / "spec" / "model" / corner
    fit = model_from_run(folder)
    scratch = spice.ROOT / "build" / "model_check"
    scratch.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder / PARAMETERS, scratch / PARAMETERS)
    compiled = compile_model(scratch)
    model_f = [model_frequency(compiled, fit, CHECK, level) for level in SUPPLIES]
    model_pushing = supply_pushing(dict(zip(SUPPLIES, model_f))) * 100
    model_signed = (model_f[2] - model_f[0]) / model_f[1]
    vc, model_deviation, phase = ripple_deviation(compiled, fit, fit.rail_vdd)

    checks = comparisons(model_pushing, model_signed, model_deviation, pushing, bench_signed, deviation)
    lines = [f"model of {folder} against the supply and clock benches at {corner}",
             f"model trimmed to 200 MHz at Vc = {vc:.4f} V, worst ripple phase {phase * 1e9:.2f} ns"]
    lines += [f"{name}: model {value:.4g}, transistors {reference:.4g}, needs {rule}: {'met' if met else 'MISSED'}"
              for name, value, reference, met, rule in checks]
    return lines, all(met for *_, met, _ in checks)


KVCO_STEP = 0.01
KVCO_POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)


def long(run, corners):
    """The model over the tuning range in 10 mV steps and a 20 us rippled record at 200 MHz, at each corner of a
    model bench run. Returns the summary lines and the sweep as CSV lines."""
    run = Path(run)
    if not corners:
        raise MeasureError("no corner named")
    summary, sweep = [], ["corner,vc_v,f_mhz,kvco_mhz_per_v"]
    for corner in corners:
        folder = run / "spec" / "model" / corner
        fit = model_from_run(folder)
        compiled = compile_model(folder)
        vdd = fit.rail_vdd
        controls = np.round(np.arange(fit.table_vc[0], fit.table_vc[-1] + KVCO_STEP / 2, KVCO_STEP), 3)
        frequencies = np.array([model_frequency(compiled, fit, vc, vdd) for vc in controls])
        slopes = np.gradient(frequencies, controls)
        sweep += [f"{corner},{vc:.2f},{f / 1e6:.6g},{slope / 1e6:.6g}" for vc, f, slope in zip(controls, frequencies, slopes)]

        vc = trim(fit, vdd)
        rises = simulate(compiled, RECORD, vc=vc, vdd=vdd, ripple=RIPPLE, ripple_frequency=RIPPLE_FREQUENCY, phase=0)
        rises = rises[rises >= RELEASE]
        steps = np.diff(frequencies)
        summary += [f"{corner}: VDD {vdd:.2f} V",
                    f"  f at Vc 0.40, 0.90, 1.40 V: {frequencies[0] / 1e6:.4g}, {fit.frequency(CHECK, vdd) / 1e6:.4g}, "
                    f"{frequencies[-1] / 1e6:.4g} MHz",
                    "  Kvco at Vc " + ", ".join(f"{vc:.1f}" for vc in KVCO_POINTS) + " V: " +
                    ", ".join(f"{np.interp(vc, controls, slopes) / 1e6:.4g}" for vc in KVCO_POINTS) + " MHz/V",
                    f"  greatest Kvco {slopes.max() / 1e6:.4g} MHz/V at Vc {controls[np.argmax(slopes)]:.2f} V",
                    f"  f falls at {np.sum(steps <= 0)} of {len(steps)} steps of 10 mV"
                    + (f", by {-steps.min() / 1e3:.3g} kHz at most" if np.any(steps <= 0) else ""),
                    f"  ripple record: {len(rises) - 1} periods at Vc {vc:.4f} V, period deviation "
                    f"{period_deviation(rises) * 100:.3g}%, spur at {RIPPLE_FREQUENCY / 1e6:g} MHz offset "
                    f"{spur(rises, RIPPLE_FREQUENCY):.1f} dBc"]
    return summary, sweep


def main(argv):
    usage = "usage: python3 -m measure.model check SIGNOFF_RUN [CORNER] | long MODEL_RUN OUTPUT_FOLDER CORNERS"
    try:
        if len(argv) in (2, 3) and argv[0] == "check":
            lines, met = check(*argv[1:])
            print("\n".join(lines))
            return 0 if met else 1
        if len(argv) == 4 and argv[0] == "long":
            summary, sweep = long(argv[1], [corner for corner in argv[3].split(",") if corner])
            output = Path(argv[2])
            output.mkdir(parents=True, exist_ok=True)
            (output / "model_long.txt").write_text("\n".join(summary) + "\n")
            (output / "model_kvco.csv").write_text("\n".join(sweep) + "\n")
            print("\n".join(summary))
            return 0
    except MeasureError as error:
        print(f"model {argv[0]}: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
