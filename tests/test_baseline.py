"""Known-answer tests of the baseline bench's figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import baseline  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

VDD = 1.8


def clock_table(frequency, stop=260e-9, step=5e-12, stretch_after=None, stretch=1.0):
    """OUT as a 50% clock with 50 ps edges, optionally with every period after stretch_after made longer by stretch."""
    time = np.arange(0, stop, step)
    warped = time if stretch_after is None else np.where(time < stretch_after, time,
                                                         stretch_after + (time - stretch_after) / stretch)
    phase = np.mod(warped * frequency, 1)
    edge = 50e-12 * frequency
    out = VDD * np.clip(np.where(phase < 0.5, phase / edge, 1 - (phase - 0.5) / edge), 0, 1)
    return {"time": time, "v(out)": out, "v(xdut.vring)": np.full_like(time, VDD)}


# supply pushing

@pytest.mark.parametrize("frequencies", [(196e6, 200e6, 203e6), (203e6, 200e6, 196e6), (200e6, 196e6, 203e6)])
def test_pushing_is_the_spread_over_the_middle_supply_in_any_order(frequencies):
    mapping = dict(zip(baseline.SUPPLIES, frequencies))
    assert baseline.supply_pushing(mapping) == pytest.approx(7e6 / frequencies[1])


def test_pushing_without_a_supply_fails():
    with pytest.raises(MeasureError, match="not at"):
        baseline.supply_pushing({1.62: 190e6, 1.80: 200e6})


def test_pushing_with_a_dead_point_fails():
    with pytest.raises(MeasureError, match="not positive"):
        baseline.supply_pushing({1.62: 0.0, 1.80: 200e6, 1.98: 210e6})


# period deviation under ripple

def test_steady_clock_has_no_deviation():
    table = clock_table(200e6)
    assert baseline.period_deviation(table, VDD, 30e-9, 5e-9) == pytest.approx(0, abs=1e-3)


def test_a_longer_period_shows_against_the_unrippled_one():
    # every period from 150 ns on is 3% longer
    table = clock_table(200e6, stretch_after=150e-9, stretch=1.03)
    deviation = baseline.period_deviation(table, VDD, 30e-9, 5e-9)
    assert deviation == pytest.approx(0.03, abs=3e-3)

    # the same spread over a period half as long reads twice as large
    assert baseline.period_deviation(table, VDD, 30e-9, 2.5e-9) == pytest.approx(2 * deviation)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="fewer than"):
        baseline.period_deviation(clock_table(20e6), VDD, 30e-9, 50e-9)


def test_a_table_without_out_fails():
    table = clock_table(200e6)
    del table["v(out)"]
    with pytest.raises(MeasureError, match="no column out"):
        baseline.period_deviation(table, VDD, 30e-9, 5e-9)


# worst phase

@pytest.mark.parametrize("deviations, phase", [([0.01, 0.04, 0.02], 0.25e-9), ([0.02, 0.01, 0.04], 0.5e-9),
                                               ([0.04, 0.02, 0.01], 0.0)])
def test_worst_phase_picks_the_largest_deviation(deviations, phase):
    worst, at = baseline.worst_phase(deviations, [0.0, 0.25e-9, 0.5e-9])
    assert worst == 0.04
    assert at == phase


@pytest.mark.parametrize("deviations, phases", [([], []), ([0.01, 0.02], [0.0])])
def test_worst_phase_of_a_broken_sweep_fails(deviations, phases):
    with pytest.raises(MeasureError):
        baseline.worst_phase(deviations, phases)


# the tied deck

def test_the_deck_ties_the_rail_to_the_supply_node(tmp_path):
    from measure import spice

    class Corner:
        name, vdd, vref, folder = "tt", 1.8, 1.55, tmp_path
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    Corner.netlist.write_text(".subckt safro VDD VSS VREF VC OUT\n.ends\n")
    text = spice.deck(Corner(), {"vc": 0.8}, [], baseline.TIE)
    fixture = text.index("fixture.spice")
    assert text.index("Vtie vdd xdut.vring 0") > fixture


# datasheet plots

def plots_module():
    import importlib.util
    specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_a_sweep_with_a_missing_point_fails():
    plots = plots_module()
    figures = {f"f_vc{vc:.1f}_mhz".replace(".", "p"): 100.0 + vc for vc in plots.CONTROLS}
    assert plots.sweep(figures, "f_vc", "command.log")[-1] == pytest.approx(101.4)
    del figures["f_vc0p9_mhz"]
    with pytest.raises(MeasureError, match="f_vc0p9_mhz"):
        plots.sweep(figures, "f_vc", "command.log")


@pytest.mark.parametrize("printed", [{"period_dev_pct": 1.444}, {"period_dev_pct": 0.722}, {}])
def test_ripple_tables_that_disagree_with_the_printed_figure_fail(printed):
    plots = plots_module()
    with pytest.raises(MeasureError):
        plots.check(1.5, printed, "folder")
    plots.check(1.5, {"period_dev_pct": 1.5}, "folder")


def test_the_plots_name_their_run(tmp_path):
    plots = plots_module()
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError, match="--run"):
        plots.default_run(tmp_path)
    (tmp_path / "report.json").write_text("{}")
    assert str(tmp_path) in plots.default_run(tmp_path)
