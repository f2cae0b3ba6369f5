"""Figures of the whole-oscillator benches, from the waveforms that their decks write."""

import numpy as np

from .waves import Cycles, MeasureError, column, crossings, figure, read_table, settled_start

# windows start this long after release at the earliest
RELEASE = 30e-9
# per-period rail means must agree this well before a window opens
RAIL_SETTLED = 2e-3
BAND = (100e6, 250e6)


def steady(table, vdd, least=3):
    """Cycles of OUT after the rail has settled, split in two halves that must each hold least periods."""
    time, out, rail = table["time"], column(table, "out"), column(table, "xdut.vring")
    start = settled_start(time, rail, crossings(time, out, vdd / 2), RELEASE, RAIL_SETTLED)
    middle = (start + time[-1]) / 2
    return (Cycles(time, out, vdd / 2, start, least=2 * least),
            Cycles(time, out, vdd / 2, start, middle, least), Cycles(time, out, vdd / 2, middle, least=least))


def average(table, name, begin, end):
    time, value = table["time"], column(table, name)
    inside = (time >= begin) & (time <= end)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def supply_power(table, vdd, cycles):
    """Power drawn from the supply source over whole periods. ngspice gives a source's current as flowing into it."""
    return -vdd * average(table, "i(vsupply)", cycles.rises[0], cycles.rises[-1])


def osc(folder, vdd):
    table = read_table(folder / "osc.txt")
    whole, early, late = steady(table, vdd)
    rail = column(table, "xdut.vring")
    return [figure("f_mhz", early.frequency / 1e6), figure("f_late_mhz", late.frequency / 1e6),
            figure("f_windows_pct", abs(late.frequency / early.frequency - 1) * 100),
            figure("out_swing_pct", whole.swing / vdd * 100), figure("duty_pct", whole.duty * 100),
            figure("vring_v", average(table, "xdut.vring", whole.rises[0], whole.rises[-1])),
            figure("vring_pp_mv", np.ptp(rail[(table["time"] >= whole.rises[0])]) * 1e3),
            figure("power_mw", supply_power(table, vdd, whole) * 1e3)]


SUPPLIES = (1.62, 1.80, 1.98)


def supply_tag(level):
    return f"{level:.2f}".replace(".", "p")


def supply_pushing(frequencies):
    """Spread of frequency over the supplies, as a share of the frequency at 1.80 V. frequencies maps each
    level of SUPPLIES to its frequency."""
    if sorted(frequencies) != sorted(SUPPLIES):
        raise MeasureError(f"frequencies at {sorted(frequencies)} V, not at {list(SUPPLIES)} V")
    values = list(frequencies.values())
    if not min(values) > 0:
        raise MeasureError("a frequency is not positive")
    return (max(values) - min(values)) / frequencies[1.80]


def supply(folder):
    lines, frequencies = [], {}
    for level in SUPPLIES:
        tag = supply_tag(level)
        table = read_table(folder / f"supply_{tag}.txt")
        whole, _, _ = steady(table, level)
        frequencies[level] = whole.frequency
        lines += [figure(f"f_{tag}_mhz", whole.frequency / 1e6),
                  figure(f"vring_{tag}_v", average(table, "xdut.vring", whole.rises[0], whole.rises[-1]))]
    lines.append(figure("fsup_pct", supply_pushing(frequencies) * 100))
    return lines


# the supply ramp ends here (fixture's pwl: held 1 ns, then the ramp)
RAMP_END = 21e-9


def settled_rise(time, out, vdd, period, after, least):
    """The first rising crossing of out after `after` from which every period is within 5% of period at full swing.
    Raises where fewer than least such periods follow it."""
    rises = crossings(time, out, vdd / 2)
    rises = rises[rises > after]
    good = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = (time >= begin) & (time <= end)
        full = out[inside].max() > 0.9 * vdd and out[inside].min() < 0.1 * vdd
        good.append(full and abs((end - begin) / period - 1) <= 0.05)
    bad = [index for index, fine in enumerate(good) if not fine]
    first = bad[-1] + 1 if bad else 0
    if len(good) - first < least:
        raise MeasureError(f"the output has not settled to its steady period ({period * 1e9:.4g} ns) by the end of the run")
    return float(rises[first])


def startup(folder, vdd):
    """Time from the ramp's end to the first OUT edge after which every period is within 5% of the settled period
    at full swing. The settled period is the mean over the run's own settled tail, where the rail has stopped
    moving."""
    table = read_table(folder / "startup_ramp.txt")
    whole, _, _ = steady(table, vdd)
    time, out = table["time"], column(table, "out")
    running = settled_rise(time, out, vdd, whole.period, RAMP_END, 5)
    gate = column(table, "xdut.xrail.vg")
    steady_gate = average(table, "xdut.xrail.vg", whole.rises[0], whole.rises[-1])
    return [figure("t_start_ns", (running - RAMP_END) * 1e9),
            figure("period_settled_ns", whole.period * 1e9),
            figure("vg_dev_mv", (np.interp(RAMP_END, time, gate) - steady_gate) * 1e3),
            figure("vg_dev100_mv", (np.interp(RAMP_END + 100e-9, time, gate) - steady_gate) * 1e3)]
