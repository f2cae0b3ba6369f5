"""python3 -m measure BENCH: figures of one SAFRO bench, as 'name = value' lines."""

import sys
from pathlib import Path

from . import baseline, benches, enable, model, quad, spice, sweeps
from .waves import MeasureError


def folder():
    return Path(spice.environment("SIGNOFF_DIR"))


def vdd():
    return float(spice.environment("SIGNOFF_VDD"))


COMMANDS = {
    "osc": lambda: benches.osc(folder(), vdd()),
    "supply": lambda: benches.supply(folder()),
    "startup": lambda: benches.startup(folder(), vdd()),
    "tune": lambda: sweeps.tune(),
    "clock": lambda: sweeps.clock(),
    "noise": lambda: sweeps.noise(),
    "edges": lambda: sweeps.edges(),
    "shape": lambda: sweeps.shape(),
    "baseline": lambda: baseline.baseline(),
    "model": lambda: model.bench(),
    "enable": lambda: enable.bench(),
    "quad_osc": lambda: quad.osc(folder(), vdd()),
    "quad_modes": lambda: quad.modes(folder(), vdd()),
    "quad_supply": lambda: quad.supply(folder()),
    "quad_edges": lambda: quad.edges(),
    "quad_clock": lambda: quad.clock(),
    "quad_band": lambda: quad.band(),
    "quad_starts": lambda: quad.starts(),
    "quad_ripple": lambda: quad.ripple(),
    "quad_tune": lambda: quad.tune(),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m measure {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        lines = COMMANDS[argv[0]]()
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


sys.exit(main(sys.argv[1:]))
