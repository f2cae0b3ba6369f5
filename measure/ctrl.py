"""The command bench of the enable's control block: its netlist as signed off in ngspice, the model's enable bench
and the reset test in Icarus, and the OpenROAD flow's results.

    python3 -m measure.ctrl            (through signoff, at each corner)
    python3 -m measure.ctrl logic      (the Icarus runs alone)
    python3 -m measure.ctrl flow       (the flow's results alone)
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model, spice
from .waves import column, crossings, read_table

ROOT = spice.ROOT
RTL = ROOT / "rtl" / "safro_ctrl.sv"
ENABLE_SOURCES = [ROOT / "model" / "safro_vco.sv", ROOT / "model" / "safro_enable_tb.sv"]
RESET_SOURCES = [RTL, ROOT / "tests" / "reset" / "safro_ctrl_reset_tb.sv"]

# Stand-in rings: f at Vc = 0.4, 0.9 and 1.4 V at each corner, from the README's results table (sign-off run of
# commit 83fe61b), with the rail's term and the output delay left out. The enable bench needs only the period.
RINGS = {
    "tt": (1.8, [18.7e6, 244.4e6, 360.3e6]),
    "slow": (1.62, [13.1e6, 185.6e6, 280.0e6]),
    "fast": (1.98, [18.2e6, 297.2e6, 426.8e6]),
}
RING_VC = [0.4, 0.9, 1.4]
BAND = (100e6, 250e6)

# EN held low, held high and random, the last with two seeds
RESET_RUNS = [(0, 1), (1, 1), (2, 1), (2, 2)]

FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "sky130hd" / "safro_ctrl" / "base"
REPORTS = FLOW / "reports" / "sky130hd" / "safro_ctrl" / "base"
LOGS = FLOW / "logs" / "sky130hd" / "safro_ctrl" / "base"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# where each pin must sit
EDGES = {"clk": "left", "gate": "left", "run_n": "left", "rst_n": "left", "en": "top", "rdy": "top"}


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, **options):
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, **options)
    if done.returncode:
        raise SystemExit(f"ctrl: {' '.join(map(str, command))} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# logic

def enable_cases(folder):
    """The model's enable bench for each stand-in ring at Vc = 0.9 V and near both band edges."""
    for corner, (vdd, frequencies) in RINGS.items():
        ring = model.Model(RING_VC, frequencies, vring0=1.0, k_rail=0.0, rail_idle=1.0, rail_drop=0.0, rail_knee=1e6,
                           rail_line=0.0, rail_vdd=vdd, t_out0=0.0, k_out=0.0)
        place = folder / corner
        place.mkdir(exist_ok=True)
        (place / model.PARAMETERS).write_text(ring.include(f"measure/ctrl.py, stand-in ring at {corner}"))
        compiled = place / "enable.vvp"
        run(["iverilog", "-g2012", "-I", str(place), "-o", str(compiled), *map(str, ENABLE_SOURCES)], cwd=ROOT)
        controls = [0.9] + [model.trim(ring, vdd, target) for target in BAND]
        if corner == "fast":
            controls.append(RING_VC[-1])
        for control in controls:
            yield f"{corner}, Vc {control:.3f} V", run(["vvp", "-n", str(compiled), f"+vc={control:.6f}",
                                                      f"+vdd={vdd}"], cwd=ROOT)


def logic():
    folder = work_folder()
    failures, first_rise, warning = 0, 0.0, float("inf")
    for case, output in enable_cases(folder):
        found = figures(output)
        failures += int(found["failures"])
        first_rise = max(first_rise, found["first_rise_ns"])
        warning = min(warning, found["ready_warning_periods"])
        for line in output.splitlines():
            if line.startswith("failure:"):
                print(f"{case}: {line}")
        print(f"{case}: {found['frequency_mhz']:.1f} MHz, {int(found['failures'])} failures")

    compiled = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *map(str, RESET_SOURCES)], cwd=ROOT)
    unknowns = 0
    for mode, seed in RESET_RUNS:
        output = run(["vvp", "-n", str(compiled), f"+mode={mode}", f"+seed={seed}"], cwd=ROOT)
        unknowns += int(figures(output)["unknowns"])
        for line in output.splitlines():
            if line.startswith("unknown:"):
                print(f"reset, EN mode {mode}: {line}")

    print(f"enable_failures = {failures}")
    print(f"first_rise_ns = {first_rise:.4g}")
    print(f"ready_warning_periods = {warning:.4g}")
    print(f"reset_unknowns = {unknowns}")


# flow

STA = """
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "die [expr {{[$die dx] / double($micron)}}] [expr {{[$die dy] / double($micron)}}]"
puts "core [expr {{[$core dx] / double($micron)}}] [expr {{[$core dy] / double($micron)}}]"
foreach instance [$block getInsts] {{
  puts "master [[$instance getMaster] getName]"
}}
foreach bterm [$block getBTerms] {{
  foreach pin [$bterm getBPins] {{
    set box [$pin getBBox]
    puts "pin [$bterm getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }}
}}
exit
"""


def flow():
    needed = [RESULTS / "6_final.odb", RESULTS / "6_final.sdc", RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt"]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        raise SystemExit(f"ctrl: no flow results ({', '.join(missing)}); make ctrl runs the flow")
    folder = work_folder()
    for corner, liberty in CORNERS.items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(STA.format(liberty=LIBERTY / liberty, odb=RESULTS / "6_final.odb",
                                     sdc=RESULTS / "6_final.sdc", spef=RESULTS / "6_final.spef"))
        output = run(["openroad", "-no_splash", "-no_init", "-exit", str(script)], cwd=folder)
        slacks = [float(value) for value in re.findall(r"^worst slack (?:max |min )?(\S+)", output, re.M)]
        if len(slacks) != 2:
            raise SystemExit(f"ctrl: no worst slack from OpenSTA at {corner}:\n{output}")
        print(f"setup_slack_{corner}_ns = {slacks[0]:.4g}")
        print(f"hold_slack_{corner}_ns = {slacks[1]:.4g}")

    die = re.search(r"^die (\S+) (\S+)", output, re.M).groups()
    core = re.search(r"^core (\S+) (\S+)", output, re.M).groups()
    masters = re.findall(r"^master (\S+)", output, re.M)
    print(f"die_width_um = {float(die[0]):.4g}")
    print(f"die_height_um = {float(die[1]):.4g}")
    print(f"core_width_um = {float(core[0]):.4g}")
    print(f"core_height_um = {float(core[1]):.4g}")
    print(f"decap_cells = {sum('decap' in master for master in masters)}")

    width, height = (round(float(value) * 1000) for value in die)
    misplaced = 0
    for name, left, bottom, right, top in re.findall(r"^pin (\S+) (\S+) (\S+) (\S+) (\S+)", output, re.M):
        left, bottom, right, top = map(int, (left, bottom, right, top))
        edge = ("left" if left == 0 else "right" if right == width else "top" if top == height
                else "bottom" if bottom == 0 else "inside")
        print(f"pin {name}: {edge} edge, ({left / 1000:g}, {bottom / 1000:g}) to ({right / 1000:g}, {top / 1000:g}) um")
        if name in EDGES and EDGES[name] != edge:
            misplaced += 1
    print(f"pins_misplaced = {misplaced}")

    # The router's own check writes one marker block for each violation.
    report = (REPORTS / "5_route_drc.rpt").read_text()
    print(f"router_violations = {len(re.findall(r'^violation type', report, re.M | re.I))}")

    seconds = 0.0
    for log in LOGS.glob("*.log"):
        for user, system in re.findall(r"CPU time: user (\S+) sys (\S+)", log.read_text()):
            seconds += float(user) + float(system)
    print(f"flow_cpu_s = {seconds:.4g}")


# netlist

# The ring's top at Vc = 1.4 V at each corner (README's results table, sign-off run of commit 83fe61b), which
# clocks the block here
TOPS = {"tt": 360.3e6, "slow": 280.0e6, "fast": 426.8e6}
RELEASE, EN_FALL, STOP = 5e-9, 28e-9, 55e-9

NETLIST_DECK = """* safro_ctrl as signed off, clocked at the ring's top
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clk from a source behind 2 kohm, about the driver's minimum clock inverter, and the outputs loaded as in the SDC
Vclk clk_source 0 PULSE(0 {vdd} 0 50p 50p {high} {period})
Rclk clk_source clk 2k
Vrst rst_n 0 PWL(0 0 {release} 0 {release_end} {vdd})
Ven en 0 PWL(0 0 1n 0 1.1n {vdd} {en_fall} {vdd} {en_fall_end} 0)
Xdut clk rst_n en gate rdy run_n vdd vss safro_ctrl
Cgate gate 0 10f
Crdy rdy 0 10f
Crun run_n 0 30f
.tran 20p {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata netlist.txt v(clk) v(rst_n) v(gate) v(rdy) v(run_n)
.endc
.end
"""


def netlist():
    corner = spice.Corner()
    period = 1 / TOPS.get(corner.name, TOPS["tt"])
    values = {"header": corner.header, "netlist": corner.netlist, "vdd": corner.vdd, "period": f"{period:.6g}",
              "high": f"{period / 2 - 50e-12:.6g}", "release": f"{RELEASE + period / 4:.6g}",
              "release_end": f"{RELEASE + period / 4 + 0.2e-9:.6g}", "en_fall": f"{EN_FALL:.6g}",
              "en_fall_end": f"{EN_FALL + 0.1e-9:.6g}", "stop": f"{STOP:.6g}"}
    spice.finish(spice.start(corner, "netlist", NETLIST_DECK.format(**values), outputs=["netlist.txt"]))
    table = read_table(corner.folder / "netlist.txt")
    time, half = table["time"], corner.vdd / 2
    falls = crossings(time, column(table, "clk"), half, False)
    rises = crossings(time, column(table, "clk"), half, True)
    released = crossings(time, column(table, "rst_n"), half)[0]
    opened = crossings(time, column(table, "gate"), half)
    closed = crossings(time, column(table, "gate"), half, False)
    ready_fell = crossings(time, column(table, "rdy"), half, False)
    if len(opened) != 1 or len(closed) != 1 or len(ready_fell) != 1:
        raise SystemExit(f"ctrl: GATE rose {len(opened)}, fell {len(closed)} and RDY fell {len(ready_fell)} times")
    print(f"netlist_wake_edges = {np.sum((falls > released) & (falls < opened[0]))}")
    print(f"netlist_close_edges = {np.sum((falls > ready_fell[0]) & (falls < closed[0]))}")
    # GATE's margin to the next clk rise after the fall that launched it, the driver's half period
    margins = [rises[rises > edge][0] - edge for edge in (opened[0], closed[0])]
    print(f"netlist_gate_margin_ps = {min(margins) * 1e12:.4g}")
    print(f"netlist_clock_mhz = {1e-6 / period:.4g}")


def main(argv):
    if argv == []:
        netlist()
        logic()
        flow()
    elif argv == ["logic"]:
        logic()
    elif argv == ["flow"]:
        flow()
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
