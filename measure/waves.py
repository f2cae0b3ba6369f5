"""Edges, periods, duty and swing from ngspice waveform tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for. Benches exit non-zero on it."""


def read_table(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: {len(rows)} rows, or rows that don't match the header's {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: a value is not finite, or time goes back")

    # ngspice can write one time point several times where it cuts its step at a source's breakpoint
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    """A column by its net name. A flat extraction joins the levels below the top instance with underscores
    (xdut.xrail.vg becomes xdut.xrail_vg), so that spelling is taken too."""
    top, _, below = name.lower().partition(".")
    flattened = f"{top}.{below.replace('.', '_')}" if below else top
    for key in dict.fromkeys((name.lower(), flattened)):
        for spelling in (key, f"v({key})"):
            if spelling in table:
                return table[spelling]
    raise MeasureError(f"no column {name} among {', '.join(table)}")


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), interpolated linearly."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def transition_times(time, value, low, high):
    """Mean rise time from low to high and mean fall time from high to low, over the whole edges in the run."""
    durations = []
    for start_level, end_level, rising in ((low, high, True), (high, low, False)):
        starts = crossings(time, value, start_level, rising)
        ends = crossings(time, value, end_level, rising)
        edges = []
        for begin in starts:
            later = ends[ends > begin]
            if len(later) and not np.any((starts > begin) & (starts < later[0])):
                edges.append(later[0] - begin)
        if len(edges) < 2:
            raise MeasureError(f"fewer than two whole {'rising' if rising else 'falling'} edges from {start_level:.3g} to {end_level:.3g}")
        durations.append(float(np.mean(edges)))
    return tuple(durations)


def window(time, start, stop=None):
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3g} to {stop * 1e9:.3g} ns lies outside the run, "
                           f"{time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns")
    return (time >= start) & (time <= stop)


class Cycles:
    """The whole periods of a clock-like wave between start and stop, from its rising crossings of level."""

    def __init__(self, time, value, level, start, stop=None, least=3):
        inside = window(time, start, stop)
        stop = time[inside][-1]
        self.rises = crossings(time, value, level, True)
        self.falls = crossings(time, value, level, False)
        self.rises = self.rises[(self.rises >= start) & (self.rises <= stop)]
        if len(self.rises) < least + 1:
            raise MeasureError(f"{len(self.rises) - 1 if len(self.rises) else 0} whole periods from "
                               f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns, fewer than {least}")
        self.periods = np.diff(self.rises)
        highs = []
        for begin, end in zip(self.rises[:-1], self.rises[1:]):
            fall = self.falls[(self.falls > begin) & (self.falls < end)]
            if len(fall) != 1:
                raise MeasureError(f"{len(fall)} falling crossings in the period from {begin * 1e9:.4g} ns")
            highs.append(fall[0] - begin)
        self.highs = np.array(highs)
        self.minimum = float(value[inside].min())
        self.maximum = float(value[inside].max())

    @property
    def period(self):
        return float((self.rises[-1] - self.rises[0]) / len(self.periods))

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def duty(self):
        """Share of time high, over the whole periods."""
        return float(self.highs.sum() / self.periods.sum())

    @property
    def spread(self):
        """Peak-to-peak period deviation over the mean period."""
        return float((self.periods.max() - self.periods.min()) / self.period)

    @property
    def swing(self):
        return self.maximum - self.minimum


def settled_start(time, rail, edges, earliest, tolerance):
    """The first clock edge from earliest on after which every period's mean rail lies within tolerance of the last
    fifth's mean. Means are taken per period, so that the ring's own edges on the rail don't count."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= time[0]]
    if len(edges) < 6:
        raise MeasureError(f"{len(edges)} clock edges, too few to tell whether the rail has settled")
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        means.append(np.trapezoid(rail[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    means = np.array(means)
    final = means[-max(1, len(means) // 5):].mean()
    late = np.nonzero(np.abs(means - final) > tolerance)[0]
    settled = edges[late[-1] + 1] if len(late) else edges[0]
    if late.size and late[-1] >= len(means) - max(1, len(means) // 5):
        raise MeasureError(f"the rail is still moving by more than {tolerance * 1e3:g} mV in the last fifth of the run")
    later = edges[edges >= max(earliest, settled)]
    if not len(later):
        raise MeasureError("no clock edge after the rail has settled")
    return float(later[0])


def band_values(frequencies, values, low, high):
    """The values at points whose frequency lies in low..high, with the two band edges interpolated.

    frequencies need not be sorted; neighbours in the given order are taken as adjacent points of a sweep.
    """
    frequencies, values = np.asarray(frequencies, float), np.asarray(values, float)
    if len(frequencies) != len(values) or not len(values):
        raise MeasureError("a band needs as many values as frequencies, and at least one")
    found = list(values[(frequencies >= low) & (frequencies <= high)])
    for edge in (low, high):
        for first in range(len(frequencies) - 1):
            f0, f1 = frequencies[first], frequencies[first + 1]
            if f0 != f1 and min(f0, f1) < edge < max(f0, f1):
                share = (edge - f0) / (f1 - f0)
                found.append(values[first] + share * (values[first + 1] - values[first]))
    if not found:
        raise MeasureError(f"no point of the sweep lies in {low / 1e6:g} to {high / 1e6:g} MHz")
    return np.array(found)


def ratio_of_slopes(controls, frequencies, low, high):
    """Largest over smallest slope df/dVc between neighbouring points whose controls lie in low..high."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    keep = (controls >= low - 1e-9) & (controls <= high + 1e-9)
    controls, frequencies = controls[keep], frequencies[keep]
    if len(controls) < 3:
        raise MeasureError("a slope ratio needs three points or more")
    slopes = np.diff(frequencies) / np.diff(controls)
    if np.any(slopes <= 0):
        raise MeasureError("frequency does not rise with the control voltage at every step")
    return float(slopes.max() / slopes.min())


def figure(name, value):
    """One 'name = value' line, as the sign-off command reads it."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"
