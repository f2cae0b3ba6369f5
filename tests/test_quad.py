"""Known-answer tests of the quadrature measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import quad  # noqa: E402
from measure.waves import MeasureError, read_table  # noqa: E402

from test_measure import clock, grid, write  # noqa: E402

VDD = 1.8
RAIL = 1.0
FREQUENCY = 200e6
PERIOD = 1 / FREQUENCY
# node phases of a five-stage ring, in degrees of lag after node 1
NODE_PHASE = {1: 0.0, 2: 216.0, 3: 72.0, 4: 288.0, 5: 144.0}


def delay(degrees, period=PERIOD):
    return (degrees % 360.0) / 360.0 * period + 2 * period


def array_table(links=(18.0, 18.0, 18.0), errors=(0.0, 0.0, 0.0), frequencies=None, pulse_width=0.25,
                pulse_gap=10e-12, stop=120e-9):
    """A run of the array: ring nodes at the given link lags, OUTk at k times 90 degrees plus errors, and each LOk
    from OUTk's rise, pulse_width of a period long, ending pulse_gap before LO(k+1) rises."""
    time = grid(stop)
    frequencies = frequencies or [FREQUENCY] * 4
    ring_lag = np.concatenate(([0.0], np.cumsum(links)))
    columns = {"time": time}
    for index, ring in enumerate("abcd"):
        for node in (1, 3):
            lag = ring_lag[index] + NODE_PHASE[node]
            columns[f"v(xdut.{ring}{node})"] = clock(time, frequencies[index], 0.5, high=RAIL,
                                                      delay=delay(lag, 1 / frequencies[index]))
    for index in range(4):
        lag = 90.0 * index + (errors[index - 1] if index else 0.0)
        columns[f"v(out{index})"] = clock(time, FREQUENCY, 0.5, delay=delay(lag))
        width = pulse_width - (pulse_gap / PERIOD if index == 3 else 0.0)
        columns[f"v(lo{index})"] = clock(time, FREQUENCY, width, delay=delay(90.0 * index))
    columns["v(xdut.vring)"] = np.full_like(time, RAIL)
    columns["i(vsupply)"] = np.full_like(time, -1e-3)
    return columns


def window(tmp_path, **kwargs):
    write(tmp_path / "run.txt", array_table(**kwargs))
    return quad.Window(read_table(tmp_path / "run.txt"), VDD, 40e-9)


def test_wrap_folds_into_half_turns():
    assert quad.wrap([190.0, -190.0, 359.0, 10.0]) == pytest.approx([-170.0, 170.0, -1.0, 10.0])


def test_lags_about_the_expected_value():
    reference = np.array([0.0, 5e-9, 10e-9])
    assert quad.lags(reference, reference + 0.25e-9, 5e-9, 18.0) == pytest.approx([18.0] * 3)
    # a lag just past a whole turn stays near the expected value, not near 360
    assert quad.lags(reference, reference - 0.01e-9, 5e-9, 0.0) == pytest.approx([-0.72] * 3)


def test_the_wanted_mode(tmp_path):
    found = window(tmp_path)
    assert found.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert found.locked
    for name in quad.LINKS:
        assert found.link(name) == pytest.approx(18.0, abs=0.05)
    assert not found.wrong_mode
    assert found.quadrature_error == pytest.approx(0.0, abs=0.05)
    assert found.power == pytest.approx(VDD * 1e-3)


@pytest.mark.parametrize("errors", [(0.0, 2.5, 0.0), (0.0, 0.0, -2.5), (-2.5, 0.0, 0.0)])
def test_quadrature_error_is_the_largest_of_either_sign(tmp_path, errors):
    assert window(tmp_path, errors=errors).quadrature_error == pytest.approx(2.5, abs=0.05)


def test_quadrature_error_takes_the_worst_of_unequal_edges(tmp_path):
    assert window(tmp_path, errors=(1.0, -3.0, 2.0)).quadrature_error == pytest.approx(3.0, abs=0.05)
    assert window(tmp_path, errors=(2.0, -3.0, 1.0)).quadrature_error == pytest.approx(3.0, abs=0.05)


def test_the_other_mode_is_wrong(tmp_path):
    # each ring 72 degrees ahead of the one before: every tap falls together
    found = window(tmp_path, links=(-72.0, -72.0, -72.0), errors=(-90.0, -180.0, 90.0))
    assert found.locked
    assert found.wrong_mode
    assert found.mode_error == pytest.approx(90.0, abs=0.1)
    assert "wrong mode" in found.verdict("test")


def test_unlocked_rings_are_a_wrong_mode(tmp_path):
    found = window(tmp_path, frequencies=[FREQUENCY, FREQUENCY * 1.05, FREQUENCY, FREQUENCY])
    assert not found.locked
    assert found.mode_error == 180.0
    assert "not locked" in found.verdict("test")


def test_small_link_error_is_the_wanted_mode(tmp_path):
    found = window(tmp_path, links=(20.0, 16.0, 18.0))
    assert not found.wrong_mode
    assert found.mode_error == pytest.approx(2.0, abs=0.05)


def test_lo_width_and_gap(tmp_path):
    found = window(tmp_path, pulse_width=0.24, pulse_gap=20e-12)
    widths = found.widths()
    assert widths.max() == pytest.approx(0.24, abs=1e-3)
    gaps = found.gaps()
    # LO0 to LO2 end 0.01 period (50 ps) before the next pulse rises, LO3 a further 20 ps earlier
    assert gaps.min() == pytest.approx(50e-12, abs=2e-12)
    assert gaps.max() == pytest.approx(70e-12, abs=2e-12)


def test_overlapping_pulses_give_a_negative_gap(tmp_path):
    found = window(tmp_path, pulse_width=0.26, pulse_gap=0.0)
    assert found.gaps().max() == pytest.approx(-50e-12, abs=2e-12)


def test_a_missing_output_fails(tmp_path):
    columns = array_table()
    del columns["v(out2)"]
    write(tmp_path / "run.txt", columns)
    with pytest.raises(MeasureError):
        quad.Window(read_table(tmp_path / "run.txt"), VDD, 40e-9)


def test_a_window_with_too_few_periods_fails(tmp_path):
    write(tmp_path / "run.txt", array_table())
    with pytest.raises(MeasureError):
        quad.Window(read_table(tmp_path / "run.txt"), VDD, 110e-9)


def test_lock_waits_for_the_wanted_mode(tmp_path):
    # the other mode until 80 ns, then the wanted one: lock comes after the switch, never from edges left unpaired
    wrong, right = array_table(links=(-72.0, -72.0, -72.0)), array_table()
    switch = 80e-9
    spliced = {name: np.where(right["time"] < switch, wrong[name], right[name]) for name in right}
    write(tmp_path / "run.txt", spliced)
    table = read_table(tmp_path / "run.txt")
    settled = quad.Window(table, VDD, 90e-9)
    running, lock = quad.start_times(table, VDD, settled)
    assert switch - quad.RAMP_END <= lock <= switch - quad.RAMP_END + PERIOD
    assert running < 2 * PERIOD + quad.RAMP_END


def test_lock_is_early_when_the_mode_holds_from_the_start(tmp_path):
    write(tmp_path / "run.txt", array_table())
    table = read_table(tmp_path / "run.txt")
    _, lock = quad.start_times(table, VDD, quad.Window(table, VDD, 60e-9))
    assert lock <= PERIOD


def test_paired_lags_mark_an_edge_without_a_partner():
    reference = np.array([0.0, 5e-9, 10e-9])
    later = np.array([0.25e-9, 10.25e-9])
    found = quad.paired_lags(reference, later, 5e-9, 18.0)
    assert found[0] == pytest.approx(18.0) and found[2] == pytest.approx(18.0)
    assert np.isnan(found[1])


def test_lock_counts_a_stalled_ring_as_unlocked(tmp_path):
    # ring B sits still until 80 ns, so its link has no edges to pair there
    right = array_table()
    switch = 80e-9
    for node in ("v(xdut.b1)", "v(xdut.b3)"):
        right[node] = np.where(right["time"] < switch, 0.0, right[node])
    write(tmp_path / "run.txt", right)
    table = read_table(tmp_path / "run.txt")
    _, lock = quad.start_times(table, VDD, quad.Window(table, VDD, 90e-9))
    assert switch - quad.RAMP_END - PERIOD <= lock <= switch - quad.RAMP_END + PERIOD
