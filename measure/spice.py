"""ngspice runs of the oscillator core for the command benches (trim searches and sweeps)."""

import os
import re
import subprocess
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
# The long sweeps run on the core, whose logic nets the fixture drives, because the logic as transistors would
# cost five times as much in every run.
TOP = "safro_core"
LEAVES = ("safro_rail", "safro_ring", "safro_shifter", "safro_driver", "safro_detect")

# ngspice goes on after many of these, so any one voids the run.
TROUBLE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|could not find a valid modelname|unable to open")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return value


class Corner:
    """What the sign-off command tells a command bench: its header, netlist, folder and the corner's values."""

    def __init__(self):
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.name = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.vref = float(environment("SIGNOFF_VREF"))


SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


def schematics(netlist):
    """The schematic files of the cells that the signed-off netlist leaves out. A configuration of one drawn
    block hands over that block alone, and the rest of the oscillator stays schematic. The drawn core comes
    flat, with every leaf inside it."""
    defined = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    if TOP in defined:
        return []
    return [ROOT / "spice" / f"{cell}.spice" for cell in (*LEAVES, TOP) if cell not in defined]


def signed_cells(corner):
    """Includes of the corner's models, the signed-off netlist and the schematics of the leaves it lacks."""
    return [f".include {corner.header}", f".include {corner.netlist}",
            *(f".include {path}" for path in schematics(corner.netlist))]


def deck(corner, params, control, lines=(), fixture="core_fixture.spice"):
    """A deck of the oscillator core in its bench fixture, with the corner's models and the cells as signed off.
    lines are the bench's own elements around the fixture, and fixture.spice puts the whole top there instead."""
    values = {"vdd": corner.vdd, "vref": corner.vref, "vc": 0.9, "start": 1, "ramp": 1e-9,
              "ripple": 0, "phase": 0, "kick": 0} | params
    lines = [f"* {corner.name}", *signed_cells(corner), f".include {ROOT / 'benches' / fixture}", *lines]
    lines += [".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()),
              ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")
PARAMETERS = re.compile(r"(?im)^\s*\.param\s.*$")


def bench_deck(corner, file, params, cells="signed"):
    """A plain deck from benches/, trimmed to run here: the corner's models go in after its title line, its own
    includes become absolute, and params replace the values of its .param lines. With cells="signed" its includes
    of spice/ give way to the cells as signed off; with "schematic" they stay."""
    source = ROOT / "benches" / file
    text = source.read_text()
    title, body = text.split("\n", 1)
    spice_folder = (ROOT / "spice").resolve()

    def include(match):
        path = (source.parent / match[1]).resolve()
        if cells == "signed" and path.parent == spice_folder:
            return ""
        return f".include {path}"

    body = INCLUDE.sub(include, body)
    values = {"vdd": corner.vdd, "vref": corner.vref} | params
    missing = set(values) - {word.split("=")[0].strip().lower() for line in PARAMETERS.findall(body)
                             for word in line.split()[1:] if "=" in word}
    if missing:
        raise MeasureError(f"{file} has no .param for {', '.join(sorted(missing))}")
    for name, value in values.items():
        body = re.sub(rf"(?im)^(\s*\.param\s.*?\b{name}\s*=\s*)\S+", rf"\g<1>{value:.9g}", body)
    models = signed_cells(corner) if cells == "signed" else [f".include {corner.header}"]
    return "\n".join([title, *models, body])


def start(corner, name, text, outputs=()):
    """Start one deck in the bench's folder. Returns what finish() needs."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True)
    return corner, name, outputs, process


def finish(started):
    """Wait for a started deck. Returns the log; any sign of trouble or a missing output raises."""
    corner, name, outputs, process = started
    stdout, stderr = process.communicate()
    log = stdout + stderr
    (corner.folder / f"{name}.log").write_text(log)
    if process.returncode or (trouble := TROUBLE.search(log)):
        detail = trouble[0] if process.returncode == 0 else f"exit code {process.returncode}"
        raise MeasureError(f"ngspice failed in {name}: {detail}; see {corner.folder / (name + '.log')}")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise MeasureError(f"{name} wrote no {output}; see {corner.folder / (name + '.log')}")
    return log


def run(corner, name, text, outputs=()):
    """Run one deck in the bench's folder. Returns the log; any sign of trouble or a missing output raises."""
    return finish(start(corner, name, text, outputs))
