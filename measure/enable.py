"""The enable bench: EN's starts and stops on the whole top, with the logic as transistors."""

import numpy as np

from . import spice
from .sweeps import TRIM_GUESSES, vectors
from .waves import MeasureError, column, crossings, figure, read_table

# The band's edges are taken from the trim guesses, 5 MHz inside the band at the bottom and 10 MHz at the top,
# rather than trimmed, because a trim would cost more than the runs it serves. Each run prints where it ran.
BOTTOM = 105e6
TOP = 240e6
# the fastest the ring runs, at fast and Vc = 1.4 V
FASTEST = (1.4, 444e6)
# A step of a 150th of the period, at most 50 ps, moves no figure by more than 0.2% against 20 ps (bottom run at
# tt), and KLU cuts the logic's cost by a tenth.
STEPS_PER_PERIOD = 150
LONGEST_STEP = 50e-12
EN_RISE = 5e-9
NAMES = ["out", "rdy", "en", "xdut.vring", "xdut.gate", "xdut.runb"]


def control_for(corner, target):
    """Vc near target from the corner's trim guesses, along the slope there."""
    guesses = TRIM_GUESSES.get(corner.name)
    if not guesses:
        raise MeasureError(f"no trim guesses for corner {corner.name}")
    edge = min(guesses, key=lambda frequency: abs(frequency - target))
    vc, slope = guesses[edge]
    return vc + (target - edge) / slope


def schedule(period, stops):
    """EN's edges for a run: a cold start at EN_RISE, then stops EN falls, each at a phase further on by a share
    of the period, and each but the last followed by a wake while the ring still runs. Returns (rises, falls, end)."""
    rises, falls = [EN_RISE], []
    for index in range(stops):
        settle = 20e-9 + 8 * period if index == 0 else 8 * period
        falls.append(rises[-1] + settle + index / stops * period)
        if index < stops - 1:
            rises.append(falls[-1] + 7 * period)
    end = falls[-1] + 7 * period if stops else EN_RISE + 20e-9 + 12 * period
    return rises, falls, end


def source(rises, falls, vdd):
    """EN's source, 0.1 ns edges."""
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        points += [(rise, 0.0), (rise + 0.1e-9, vdd)]
        if index < len(falls):
            points += [(falls[index], vdd), (falls[index] + 0.1e-9, 0.0)]
    return "Venable enable 0 pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def run(corner, name, vc, period, stops):
    rises, falls, stop = schedule(period, stops)
    step = min(period / STEPS_PER_PERIOD, LONGEST_STEP)
    control = ["set num_threads=1", f"save {vectors(NAMES)}", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
               f"wrdata {name}.txt {vectors(NAMES)}"]
    text = spice.deck(corner, {"vc": vc, "start": 0, "ramp": 1e-9}, control,
                      [".option klu", source(rises, falls, corner.vdd)], fixture="fixture.spice")
    spice.run(corner, name, text, [f"{name}.txt"])
    return read_table(corner.folder / f"{name}.txt")


class Edges:
    """OUT's, RDY's and EN's crossings of half the supply in one run."""

    def __init__(self, table, vdd):
        self.time = table["time"]
        self.out = column(table, "out")
        half = vdd / 2
        self.out_rises = crossings(self.time, self.out, half)
        self.out_falls = crossings(self.time, self.out, half, rising=False)
        self.rdy_rises = crossings(self.time, column(table, "rdy"), half)
        self.rdy_falls = crossings(self.time, column(table, "rdy"), half, rising=False)
        self.en_rises = crossings(self.time, column(table, "en"), half)
        self.en_falls = crossings(self.time, column(table, "en"), half, rising=False)
        self.gate_falls = crossings(self.time, column(table, "xdut.gate"), half, rising=False)
        self.run_offs = crossings(self.time, column(table, "xdut.runb"), half)
        if not len(self.out_rises):
            raise MeasureError("OUT never rose")

    def pulses(self):
        """Whole high and low times of OUT: (start, length, high)."""
        edges = sorted([(time, True) for time in self.out_rises] + [(time, False) for time in self.out_falls])
        return [(begin, end - begin, rising) for (begin, rising), (end, _) in zip(edges[:-1], edges[1:])]

    def settled(self):
        """The settled high and low times, the medians of the run's pulses that are no longer than twice the
        median period, so that the stops don't count."""
        period = float(np.median(np.diff(self.out_rises)))
        pulses = self.pulses()
        highs = [length for _, length, high in pulses if high and length < period]
        lows = [length for _, length, high in pulses if not high and length < period]
        if len(highs) < 3 or len(lows) < 3:
            raise MeasureError("fewer than three whole high and low times of OUT")
        return period, float(np.median(highs)), float(np.median(lows))


def figures(edges, vdd):
    """Per run: the worst of each figure over its EN edges."""
    period, high, low = edges.settled()
    pulses = edges.pulses()
    first = []
    leads = []
    for rise in edges.en_rises:
        later = edges.out_rises[edges.out_rises > rise]
        ready = edges.rdy_rises[edges.rdy_rises > rise]
        if not len(later) or not len(ready):
            raise MeasureError(f"no OUT or RDY rise after EN rose at {rise * 1e9:.4g} ns")
        first.append(later[0] - rise)
        leads.append(later[0] - ready[0])
    after_ready, glitch, rail_after = [], 0.0, []
    for index, fall in enumerate(edges.en_falls):
        wake = edges.en_rises[edges.en_rises > fall]
        end = wake[0] if len(wake) else edges.time[-1]
        ready = edges.rdy_falls[(edges.rdy_falls > fall) & (edges.rdy_falls < end)]
        if not len(ready):
            raise MeasureError(f"RDY did not fall after EN fell at {fall * 1e9:.4g} ns")
        rises = edges.out_rises[(edges.out_rises > ready[0]) & (edges.out_rises < end)]
        after_ready.append(len(rises))
        falls = edges.out_falls[(edges.out_falls > ready[0]) & (edges.out_falls < end)]
        if not len(falls):
            raise MeasureError(f"OUT did not fall after RDY fell at {ready[0] * 1e9:.4g} ns")
        quiet = (edges.time > falls[-1] + 0.5e-9) & (edges.time < end)
        if np.any(quiet):
            glitch = max(glitch, float(edges.out[quiet].max()) / vdd)
        offs = edges.run_offs[(edges.run_offs > fall) & (edges.run_offs < end)]
        if len(offs):
            gates = edges.gate_falls[(edges.gate_falls > fall) & (edges.gate_falls < offs[0])]
            if not len(gates):
                raise MeasureError(f"the rail turned off with GATE still open after EN fell at {fall * 1e9:.4g} ns")
            rail_after.append(offs[0] - gates[-1])
    phases = []
    for fall in edges.en_falls:
        before = edges.out_rises[edges.out_rises < fall]
        if len(before):
            phases.append(((fall - before[-1]) / period) % 1)
    high_share = min(length / high for _, length, rising in pulses if rising)
    low_share = min(length / low for _, length, rising in pulses if not rising)
    return {"f_mhz": 1e-6 / period, "first_ns": max(first) * 1e9, "rdy_lead_ns": min(leads) * 1e9,
            "high_share_pct": high_share * 100, "low_share_pct": low_share * 100,
            "rises_after_rdy": min(after_ready) if after_ready else None,
            "rises_after_rdy_max": max(after_ready) if after_ready else None,
            "glitch_pct": glitch * 100, "rail_after_gate_ns": min(rail_after) * 1e9 if rail_after else None,
            "phases": phases}


def bench():
    corner = spice.Corner()
    runs = [("middle", 0.9, 1 / 200e6, 0), ("bottom", control_for(corner, BOTTOM), 1 / BOTTOM, 2),
            ("top", control_for(corner, TOP), 1 / TOP, 4)]
    if corner.name == "fast":
        runs.append(("fastest", FASTEST[0], 1 / FASTEST[1], 4))
    lines, worst = [], {}
    for name, vc, period, stops in runs:
        found = figures(Edges(run(corner, f"enable_{name}", vc, period, stops), corner.vdd), corner.vdd)
        lines += [figure(f"vc_{name}_v", vc), figure(f"f_{name}_mhz", found["f_mhz"]),
                  figure(f"first_{name}_ns", found["first_ns"])]
        lines += [figure(f"phase_{name}_{index}", phase) for index, phase in enumerate(found["phases"])]
        for key, pick in (("first_ns", max), ("rdy_lead_ns", min), ("high_share_pct", min), ("low_share_pct", min),
                          ("rises_after_rdy", min), ("rises_after_rdy_max", max), ("glitch_pct", max),
                          ("rail_after_gate_ns", min)):
            if found[key] is not None:
                worst[key] = pick(worst[key], found[key]) if key in worst else found[key]
    for key in ("first_ns", "rdy_lead_ns", "high_share_pct", "low_share_pct", "rises_after_rdy", "rises_after_rdy_max",
                "glitch_pct", "rail_after_gate_ns"):
        if key not in worst:
            raise MeasureError(f"no run gave {key}")
        lines.append(figure(key, worst[key]))
    return lines
