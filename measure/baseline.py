"""The baseline: SAFRO's own ring, shifter and driver straight on VDD, for the supply rejection side by side."""

import math

from . import spice
from .benches import SUPPLIES, steady, supply_pushing, supply_tag
from .sweeps import PHASE_STEP, RIPPLE, RIPPLE_STOP, TARGET, TRIM_STOP, transients, trim, worst_phase
from .waves import Cycles, column, figure

# The ring's rail is tied to the bench's supply node, behind the same 1 ohm as the rest of the oscillator.
# That puts the follower's drain and source on one node, so the follower carries no current and there is
# no rail. The tie now feeds the rail's bleed (about 17 uA at 1.8 V) and holds the decoupler on VDD, where
# 9.1 pF behind 1 ohm is a 9 ps pole and does not filter the ripple's 0.2 ns edges.
TIE = ["Vtie vdd xdut.vring 0"]
NODES = ["out", "xdut.vring", "i(vsupply)"]

# The baseline's rows come last in a sign-off run, when most cores are free again, so its ripple sweep is shared
# over three ngspice processes.
RIPPLE_PROCESSES = 3
# The ring on VDD deviates by about 2%, forty times the clock bench's resolution, so its sweep takes half the
# clock bench's phases at twice its step, a quarter of the cost. A coarser sweep can only find a smaller worst
# case, which makes the rail's advantage look smaller, not larger.
RIPPLE_PHASE_STEP = 2 * PHASE_STEP
RIPPLE_STEP = 10e-12

# The trim starts where the ring on VDD runs near 200 MHz. Below about 0.65 V the floor device alone sets
# the frequency, which then barely moves with Vc and would stall the search, so the search stays above it.
STARTS = (0.8, 0.85)
BOUNDS = (0.65, 1.1)


def period_deviation(table, vdd, start, period):
    """Peak-to-peak deviation of OUT's periods from start on, over the unrippled period."""
    cycles = Cycles(table["time"], column(table, "out"), vdd / 2, start, least=6)
    return float((cycles.periods.max() - cycles.periods.min()) / period)


def baseline():
    corner = spice.Corner()
    vc, table = trim(corner, starts=STARTS, lines=TIE, names=NODES, bounds=BOUNDS, prefix="baseline_trim", guided=False)
    whole, _, _ = steady(table, corner.vdd)
    lines = [figure("vc_trim_v", vc), figure("f_trim_mhz", whole.frequency / 1e6)]

    # supply pushing at the trimmed Vc
    # The trimmed run already stands for the corner's own supply where that is one of the three.
    frequencies = {level: whole.frequency for level in SUPPLIES if math.isclose(level, corner.vdd)}
    others = [level for level in SUPPLIES if level not in frequencies]
    runs = [(f"baseline_{supply_tag(level)}.txt", {"vc": vc, "vdd": level}, TRIM_STOP, 5e-12) for level in others]
    for level, supplied in zip(others, transients(corner, "baseline_supply", runs, NODES, TIE, processes=2)):
        frequencies[level] = steady(supplied, level)[0].frequency
    lines += [figure(f"f_{supply_tag(level)}_mhz", frequencies[level] / 1e6) for level in SUPPLIES]
    lines.append(figure("fsup_pct", supply_pushing(frequencies) * 100))

    # ripple phase sweep at 200 MHz
    # The rail here is VDD itself and carries the ripple, so the rail-settling test of steady() cannot
    # pass. Each rippled run is measured from the unrippled run's settled start instead, which is the
    # same start-up with the same deck.
    phases = [step * RIPPLE_PHASE_STEP for step in range(round(1 / TARGET / RIPPLE_PHASE_STEP))]
    runs = [(f"baseline_ripple_{step}.txt", {"vc": vc, "ripple": RIPPLE, "phase": phase}, RIPPLE_STOP, RIPPLE_STEP)
            for step, phase in enumerate(phases)]
    deviations = [period_deviation(rippled, corner.vdd, whole.rises[0], whole.period)
                  for rippled in transients(corner, "baseline_ripple", runs, NODES, TIE, processes=RIPPLE_PROCESSES)]
    deviation, phase = worst_phase(deviations, phases)
    return lines + [figure("period_dev_pct", deviation * 100), figure("worst_phase_ns", phase * 1e9)]
