"""Known-answer tests of the bench measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import benches, sweeps  # noqa: E402
from measure.waves import (Cycles, MeasureError, band_values, column, crossings, ratio_of_slopes, read_table, settled_start,  # noqa: E402
                           transition_times)

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def clock(time, frequency, duty, low=0.0, high=VDD, delay=0.0, edge=50e-12):
    """A trapezoid clock: rises at delay + k/f, high for duty/f, with linear edges."""
    phase = np.mod(time - delay, 1 / frequency) * frequency
    rise, fall = edge * frequency, duty
    wave = np.where(phase < rise, phase / rise, np.where(phase < fall, 1.0, np.where(phase < fall + rise, 1 - (phase - fall) / rise, 0.0)))
    return np.where(time < delay, 0.0, low + (high - low) * wave)


def grid(stop, step=5e-12):
    return np.arange(0, stop, step)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


# edges and cycles

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


@pytest.mark.parametrize("frequency", [100e6, 200e6, 250e6])
def test_cycles_give_frequency_and_duty(frequency):
    time = grid(200e-9)
    cycles = Cycles(time, clock(time, frequency, 0.40), VDD / 2, 30e-9)
    assert cycles.frequency == pytest.approx(frequency, rel=1e-4)
    assert cycles.duty == pytest.approx(0.40, abs=1e-3)
    assert cycles.spread == pytest.approx(0, abs=1e-3)


def test_duty_is_of_the_high_time_not_the_low():
    time = grid(200e-9)
    inverted = VDD - clock(time, 200e6, 0.30)
    assert Cycles(time, inverted, VDD / 2, 30e-9).duty == pytest.approx(0.70, abs=1e-3)


def test_period_step_shows_as_spread():
    time = grid(200e-9)
    # 1% longer periods after 100 ns
    stretched = np.where(time < 100e-9, time, 100e-9 + (time - 100e-9) / 1.01)
    cycles = Cycles(time, clock(stretched, 200e6, 0.5), VDD / 2, 30e-9)
    assert cycles.spread == pytest.approx(0.01, abs=2e-3)


def test_too_few_periods_fail():
    time = grid(100e-9)
    with pytest.raises(MeasureError, match="fewer than"):
        Cycles(time, clock(time, 20e6, 0.5), VDD / 2, 30e-9)


def test_window_outside_the_run_fails():
    time = grid(100e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        Cycles(time, clock(time, 200e6, 0.5), VDD / 2, 30e-9, 150e-9)


@pytest.mark.parametrize("rise, fall", [(50e-12, 400e-12), (400e-12, 50e-12)])
def test_transition_times_tell_rise_from_fall(rise, fall):
    time = grid(100e-9, 1e-12)
    phase = np.mod(time, 5e-9)
    # linear edges from 0 to 1: the 10 to 90% part of each takes 0.8 of the edge
    wave = np.clip(np.where(phase < 2.5e-9, phase / rise, 1 - (phase - 2.5e-9) / fall), 0, 1)
    assert transition_times(time, wave, 0.1, 0.9) == pytest.approx((0.8 * rise, 0.8 * fall), rel=1e-2)


def test_transition_times_without_edges_fail():
    time = grid(10e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        transition_times(time, np.full_like(time, 0.5), 0.1, 0.9)


# rail settling

def test_settled_start_waits_for_the_rail():
    time = grid(400e-9)
    out = clock(time, 200e6, 0.5)
    rail = 1.0 - 0.05 * np.exp(-time / 20e-9)
    start = settled_start(time, rail, crossings(time, out, VDD / 2), 30e-9, 2e-3)
    # 50 mV e^(-t/20 ns) falls under 2 mV at 64 ns; the window opens at the next edge
    assert 64e-9 <= start <= 70e-9


def test_settled_start_keeps_the_earliest_time():
    time = grid(400e-9)
    out = clock(time, 200e6, 0.5)
    start = settled_start(time, np.ones_like(time), crossings(time, out, VDD / 2), 30e-9, 2e-3)
    assert 30e-9 <= start <= 35e-9


def test_a_rail_still_moving_fails():
    time = grid(400e-9)
    out = clock(time, 200e6, 0.5)
    with pytest.raises(MeasureError, match="still moving"):
        settled_start(time, 1.0 + time * 1e5, crossings(time, out, VDD / 2), 30e-9, 2e-3)


# band, slopes, worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_band_interpolates_its_edges_in_either_sweep_order(order):
    frequencies = np.array([80e6, 150e6, 220e6, 300e6])[::order]
    duties = np.array([0.60, 0.52, 0.48, 0.40])[::order]
    found = band_values(frequencies, duties, 100e6, 250e6)
    # 100 MHz lies 20/70 of the way from 80 to 150 MHz, 250 MHz 30/80 from 220 to 300 MHz
    assert found.max() == pytest.approx(0.60 - 0.08 * 20 / 70)
    assert found.min() == pytest.approx(0.48 - 0.08 * 30 / 80)


def test_band_with_no_point_fails():
    with pytest.raises(MeasureError):
        band_values([10e6, 20e6], [0.5, 0.5], 100e6, 250e6)


def test_slope_ratio_is_largest_over_smallest_in_any_order():
    controls = [0.5, 0.6, 0.7, 0.8]
    frequencies = [100.0, 110.0, 140.0, 150.0]
    assert ratio_of_slopes(controls, frequencies, 0.5, 0.8) == pytest.approx(3.0)
    assert ratio_of_slopes(controls[::-1], frequencies[::-1], 0.5, 0.8) == pytest.approx(3.0)


def test_slope_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        ratio_of_slopes([0.5, 0.6, 0.7], [100.0, 90.0, 120.0], 0.5, 0.7)


# files

def test_a_missing_column_fails_in_either_spelling():
    table = {"time": np.arange(3.0), "v(xdut.vring)": np.ones(3)}
    with pytest.raises(MeasureError, match="no column xdut.xrail.vg"):
        column(table, "xdut.xrail.vg")
    assert column(table, "xdut.vring") is table["v(xdut.vring)"]


def test_repeated_time_points_are_read_once(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text("time v(out)\n0 0\n1e-9 0.5\n1e-9 0.5\n1e-9 0.5\n2e-9 1\n")
    table = read_table(path)
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(out)"]) == [0, 0.5, 1]


def test_time_that_goes_back_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text("time v(out)\n0 0\n2e-9 0.5\n1e-9 1\n")
    with pytest.raises(MeasureError, match="time goes back"):
        read_table(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_table(tmp_path / "absent.txt")
    for name in ("garbled.txt", "short_row.txt", "no_header.txt"):
        with pytest.raises(MeasureError):
            read_table(CASES / name)


# whole benches on synthetic waveforms

def osc_table(path, frequency, rail=1.02, duty=0.5):
    time = grid(300e-9)
    write(path, {"time": time, "v(out)": clock(time, frequency, duty), "v(xdut.vring)": np.full_like(time, rail),
                 "v(xdut.p1)": clock(time, frequency, 0.55, high=rail), "i(vsupply)": np.full_like(time, -50e-6)})


def test_osc_figures(tmp_path):
    osc_table(tmp_path / "osc.txt", 180e6)
    figures = dict(line.split(" = ") for line in benches.osc(tmp_path, VDD))
    assert float(figures["f_mhz"]) == pytest.approx(180, rel=1e-4)
    assert float(figures["f_windows_pct"]) < 0.01
    assert float(figures["out_swing_pct"]) == pytest.approx(100, abs=0.1)
    assert float(figures["vring_v"]) == pytest.approx(1.02)
    assert float(figures["power_mw"]) == pytest.approx(0.09, rel=1e-3)


@pytest.mark.parametrize("frequencies", [(198e6, 200e6, 202e6), (202e6, 200e6, 198e6), (200e6, 202e6, 198e6)])
def test_supply_pushing_takes_the_spread_in_any_order(tmp_path, frequencies):
    for level, frequency in zip(benches.SUPPLIES, frequencies):
        osc_table(tmp_path / f"supply_{level:.2f}.txt".replace("1.", "1p"), frequency)
    figures = dict(line.split(" = ") for line in benches.supply(tmp_path))
    # spread over the frequency at 1.80 V
    assert float(figures["fsup_pct"]) == pytest.approx(4e6 / frequencies[1] * 100, rel=1e-3)


@pytest.mark.parametrize("gate_name", ["v(xdut.xrail.vg)", "v(xdut.xrail_vg)"])
def test_startup_counts_from_the_ramp_end(tmp_path, gate_name):
    time = grid(300e-9)
    gate = np.full_like(time, 1.55)
    # dead until 37 ns after the ramp, then at the steady period; the first edge crosses mid-rail 25 ps later
    start = benches.RAMP_END + 37e-9
    out = clock(time, 200e6, 0.5, delay=start)
    write(tmp_path / "startup_ramp.txt", {"time": time, "v(out)": out, "v(xdut.vring)": np.ones_like(time),
                                          gate_name: gate + 0.02 * np.exp(-time / 10e-9)})
    figures = dict(line.split(" = ") for line in benches.startup(tmp_path, VDD))
    assert float(figures["t_start_ns"]) == pytest.approx(37.025, abs=0.002)
    assert float(figures["period_settled_ns"]) == pytest.approx(5, rel=1e-3)
    # the settled gate comes from the run's own tail, where the kick has died away
    assert float(figures["vg_dev_mv"]) == pytest.approx(20 * math.exp(-21 / 10), rel=1e-2)


def test_startup_that_never_settles_fails(tmp_path):
    time = grid(300e-9)
    # the frequency sweeps from 150 to 250 MHz over the run, so no tail holds the mean period within 5%
    phase = 2 * np.pi * (150e6 * time + 100e6 * time ** 2 / (2 * 300e-9))
    out = np.where(np.sin(phase) > 0, VDD, 0.0)
    write(tmp_path / "startup_ramp.txt", {"time": time, "v(out)": out,
                                          "v(xdut.vring)": np.ones_like(time), "v(xdut.xrail.vg)": np.ones_like(time)})
    with pytest.raises(MeasureError, match="not settled"):
        benches.startup(tmp_path, VDD)


# trim search and phase noise

def test_secant_finds_the_control_for_the_target():
    vc, result = sweeps.secant(lambda vc: (100e6 + 150e6 * vc, vc), 200e6)
    assert vc == pytest.approx(2 / 3, rel=1e-3)
    assert result == vc


def test_secant_that_cannot_converge_fails():
    with pytest.raises(MeasureError, match="did not converge|stalls"):
        sweeps.secant(lambda vc: (150e6, vc), 200e6)


def test_secant_with_a_slope_steps_from_one_start():
    tried = []

    def evaluate(vc):
        tried.append(vc)
        return 100e6 + 160e6 * vc, vc

    vc, _ = sweeps.secant(evaluate, 200e6, starts=(0.6,), slope=150e6)
    assert vc == pytest.approx(0.625, rel=1e-3)
    assert tried[1] == pytest.approx(0.6 + 4e6 / 150e6)
    assert len(tried) == 3


def test_secant_with_one_start_and_no_slope_fails():
    with pytest.raises(MeasureError, match="two starts"):
        sweeps.secant(lambda vc: (100e6 + 150e6 * vc, vc), 200e6, starts=(0.6,))


def test_trim_guesses_cover_every_trim_target_at_every_signed_corner():
    assert set(sweeps.TRIM_GUESSES) == {"tt", "slow", "fast"}
    for guesses in sweeps.TRIM_GUESSES.values():
        assert set(guesses) == {*sweeps.EDGE_STARTS, *sweeps.SHAPE_STARTS, sweeps.TARGET}
        assert all(slope > 0 for _, slope in guesses.values())
        assert [guesses[target][0] for target in sorted(guesses)] == sorted(vc for vc, _ in guesses.values())


# period against the stage current

def test_period_fit_finds_a_and_b():
    currents = np.array([2e-6, 5e-6, 10e-6, 20e-6, 40e-6, 80e-6])
    a, b = 30e-15, 1.2e-9
    frequencies = 1 / (a / currents + b)
    # 61.7, 139, 238, 370, 513 and 635 MHz: the band holds 139 and 238, and 61.7 and 370 join them
    assert sweeps.fit_points(frequencies, 100e6, 250e6) == [0, 1, 2, 3]
    found_a, found_b, residual = sweeps.period_fit(frequencies, currents)
    assert found_a == pytest.approx(a, rel=1e-6)
    assert found_b == pytest.approx(b, rel=1e-6)
    assert residual < 1e-9


def test_period_fit_reports_the_worst_point():
    currents = np.array([5e-6, 10e-6, 20e-6])
    periods = 30e-15 / currents + 1.2e-9
    periods[1] *= 1.03
    _, _, residual = sweeps.period_fit(1 / periods, currents)
    assert 0.005 < residual < 0.03


@pytest.mark.parametrize("order", [1, -1])
def test_fit_points_take_the_nearest_outside_in_either_order(order):
    frequencies = np.array([20e6, 60e6, 90e6, 180e6, 260e6, 400e6])[::order]
    chosen = sweeps.fit_points(frequencies, 100e6, 250e6)
    assert sorted(frequencies[chosen]) == [90e6, 180e6, 260e6]


def test_period_fit_needs_three_points():
    # nothing in the band: the two neighbours alone are too few
    with pytest.raises(MeasureError, match="fewer than"):
        sweeps.period_fit([50e6, 90e6, 300e6], [1e-6, 2e-6, 9e-6])
    with pytest.raises(MeasureError, match="fewer than"):
        sweeps.period_fit([150e6, 200e6], [4e-6, 6e-6])


@pytest.mark.parametrize("currents", [[4e-6, 0.0, 8e-6], [4e-6, -6e-6, 8e-6], [4e-6, float("nan"), 8e-6]])
def test_period_fit_refuses_a_bad_current(currents):
    with pytest.raises(MeasureError, match="not positive"):
        sweeps.period_fit([120e6, 180e6, 240e6], currents)


def test_period_fit_refuses_mismatched_lists():
    with pytest.raises(MeasureError, match="against"):
        sweeps.period_fit([120e6, 180e6, 240e6], [4e-6, 6e-6])


def stage_sweep(tmp_path, monkeypatch, text):
    from measure import spice
    monkeypatch.setattr(spice, "run", lambda corner, name, deck, outputs: (corner.folder / outputs[0]).write_text(text))
    corner = FakeCorner(tmp_path)
    corner.folder = tmp_path
    return sweeps.stage_currents(corner)


def test_the_stage_sweep_gives_a_current_per_control(tmp_path, monkeypatch):
    rows = "".join(f"{vc:.8e} {vc * 1e-4:.8e}\n" for vc in sweeps.CONTROLS)
    currents = stage_sweep(tmp_path, monkeypatch, "v-sweep i(vdown)\n" + rows)
    assert currents == pytest.approx([vc * 1e-4 for vc in sweeps.CONTROLS])


@pytest.mark.parametrize("text, message", [("v-sweep i(vdown)\n0.4 1e-6\n0.5 2e-6\n", "stage sweep ran at"),
                                           ("v-sweep i(vdown)\n0.4 1e-6\n0.5 fault\n", "could not convert"),
                                           ("v-sweep i(vdown)\n", "fewer than two rows")])
def test_a_short_or_garbled_stage_sweep_fails(tmp_path, monkeypatch, text, message):
    with pytest.raises(MeasureError, match=message):
        stage_sweep(tmp_path, monkeypatch, text)


def test_central_slope_takes_the_two_neighbours():
    controls = [0.7, 0.8, 0.9, 1.0, 1.1]
    frequencies = [50e6, 100e6, 190e6, 260e6, 300e6]
    assert sweeps.central_slope(controls, frequencies, 0.9) == pytest.approx(800e6)
    assert sweeps.central_slope(controls[::-1], frequencies[::-1], 0.9) == pytest.approx(800e6)
    with pytest.raises(MeasureError, match="no sweep points"):
        sweeps.central_slope(controls, frequencies, 1.1)


def test_a_sample_is_told_by_its_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not sweeps.sampled()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert sweeps.sampled()
    monkeypatch.delenv("SIGNOFF_SEED")
    with pytest.raises(MeasureError, match="SIGNOFF_SEED is not set"):
        sweeps.sampled()


def test_phase_noise_scales_as_expected():
    base = sweeps.phase_noise(1e-23, 30e-15)
    # hand value: 5 * (2 pi^2 / (3 * 0.421875 * 125)) * 1e-23 / (2 * 9e-28 * (2 pi 1e6)^2)
    hand = 10 * math.log10(5 * (2 * math.pi ** 2 / (3 * 0.75 ** 3 * 125)) * 1e-23 / (2 * 9e-28 * (2 * math.pi * 1e6) ** 2))
    assert base == pytest.approx(hand)
    assert -110 < base < -90
    assert sweeps.phase_noise(1e-23, 60e-15) == pytest.approx(base - 20 * math.log10(2))
    assert sweeps.phase_noise(1e-23, 30e-15, offset=2e6) == pytest.approx(base - 20 * math.log10(2))
    with pytest.raises(MeasureError):
        sweeps.phase_noise(-1e-23, 30e-15)


def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "measure", "osc"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert done.stdout == ""


# plain decks trimmed by the command benches

class FakeCorner:
    name, vdd, vref = "tt", 1.8, 1.55

    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(".subckt safro_ring VRING VC P1 P2 P3 P4 P5 VSS\n.ends\n")


@pytest.mark.parametrize("cells", ["signed", "schematic"])
def test_bench_deck_sets_params_and_swaps_the_cells(tmp_path, cells):
    from measure import spice
    text = spice.bench_deck(FakeCorner(tmp_path), "noise_stage.sp", {"vc": 0.8767}, cells=cells)
    assert ".param vdd=1.8 vref=1.55 vc=0.8767" in text
    rail = f".include {spice.ROOT / 'spice' / 'safro_rail.spice'}"
    ring = f".include {spice.ROOT / 'spice' / 'safro_ring.spice'}"
    if cells == "signed":
        # the netlist brings the ring, and the rail stays schematic
        assert f".include {tmp_path / 'cells.spice'}" in text and rail in text and ring not in text
    else:
        assert ring in text and rail in text and "cells.spice" not in text


def test_a_flat_core_needs_no_schematic(tmp_path):
    from measure import spice
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt safro_core VDD VSS VREF VC OUT RUNB GATE CLK RSTB\n.ends\n")
    assert spice.schematics(netlist) == []
    netlist.write_text(".subckt safro_ring VRING VC P1 P2 P3 P4 P5 VSS\n.ends\n")
    names = [path.name for path in spice.schematics(netlist)]
    assert names == ["safro_rail.spice", "safro_shifter.spice", "safro_driver.spice", "safro_detect.spice",
                     "safro_core.spice"]


def test_bench_deck_without_the_param_fails(tmp_path):
    from measure import spice
    with pytest.raises(MeasureError, match="no .param for middle_of_nowhere"):
        spice.bench_deck(FakeCorner(tmp_path), "noise_stage.sp", {"middle_of_nowhere": 1})
