"""Known-answer tests of the model's fit, its interpolation and the Icarus model against its own equations."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

VDD = 1.8


def ring(vc):
    """A smooth stand-in for the held ring: a floor below 0.6 V, then a rise that bends over."""
    return 12e6 + 380e6 / (1 + math.exp(-(vc - 0.95) / 0.12))


def fitted(k_rail=1.5, **changes):
    values = dict(vring0=1.001, k_rail=k_rail, rail_idle=1.08, rail_drop=0.06, rail_knee=75e6, rail_line=0.008,
                  rail_vdd=VDD, t_out0=550e-12, k_out=-0.38) | changes
    return model.Model(model.TABLE, [ring(vc) for vc in model.TABLE], **values)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The model and its testbench built against a known include. A missing iverilog fails here."""
    folder = tmp_path_factory.mktemp("icarus")
    (folder / model.PARAMETERS).write_text(fitted().include("test"))
    return model.compile_model(folder)


# fit

def test_the_fit_recovers_k_rail_and_the_ring():
    # synthetic held runs: the table at VRING0, and the raised rail at 0.8 and 1.0 V with a known k_rail
    k_rail = 1.7
    base = [ring(vc) for vc in model.RAISED]
    raised = [frequency * (1 + k_rail * model.RAIL_STEP) for frequency in base]
    found, gains = model.fit_rail_gain(base, raised)
    assert found == pytest.approx(k_rail, rel=1e-9)
    assert gains == pytest.approx([k_rail, k_rail], rel=1e-9)

    fit = fitted(k_rail=found)
    for vc in model.TABLE:
        assert fit.f_ring(vc) == pytest.approx(ring(vc), rel=1e-12)
    assert fit.f_ring(model.CHECK) == pytest.approx(ring(model.CHECK), rel=0.01)


def test_the_gain_is_averaged_over_the_points():
    found, gains = model.fit_rail_gain([100e6, 200e6], [103e6, 212e6], 0.03)
    assert gains == pytest.approx([1.0, 2.0])
    assert found == pytest.approx(1.5)


def test_the_table_is_referred_to_vring0():
    # held at 0.951 and 1.041 V with k_rail = 2 /V: the rail term there is 0.9 and 1.08
    table = model.refer_table([180e6, 27e6], [0.951, 1.041], 2.0, vring0=1.001)
    assert table == pytest.approx([200e6, 25e6], rel=1e-12)


def test_the_referred_table_gives_back_the_held_ring_on_its_own_rail():
    # a flat rail at 0.96 V: the model must return what the ring ran at when held there
    held = [ring(vc) for vc in model.TABLE]
    table = model.refer_table(held, [0.96] * len(held), 1.5)
    fit = model.Model(model.TABLE, table, **{name: 0 for name in model.Model.NAMES} |
                      {"vring0": model.VRING0, "k_rail": 1.5, "rail_idle": 0.96, "rail_knee": 1, "rail_vdd": VDD})
    for vc, frequency in zip(model.TABLE, held):
        assert fit.frequency(vc, VDD) == pytest.approx(frequency, rel=1e-12)


@pytest.mark.parametrize("held, levels", [([180e6], [0.95, 1.0]), ([180e6, float("nan")], [0.95, 1.0]),
                                          ([180e6, 0.0], [0.95, 1.0])])
def test_a_missing_or_garbled_held_run_fails(held, levels):
    with pytest.raises(MeasureError):
        model.refer_table(held, levels, 1.5)


@pytest.mark.parametrize("knee", [20e6, 75e6, 300e6])
def test_the_load_fit_recovers_the_rail(knee):
    loads = [15e6, 280e6, 400e6]
    rails = [1.07 - 0.05 * math.log1p(load / knee) for load in loads]
    idle, drop, found = model.fit_load(loads[::-1], rails[::-1])
    assert (idle, drop, found) == pytest.approx((1.07, 0.05, knee), rel=1e-6)


def test_a_rail_that_rises_with_load_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        model.fit_load([15e6, 280e6, 400e6], [1.00, 1.01, 0.99])


def test_a_rail_that_is_no_log_fails():
    # bending the wrong way: no knee puts a log through these
    with pytest.raises(MeasureError, match="does not follow a log"):
        model.fit_load([10e6, 200e6, 400e6], [1.07, 1.065, 0.96])


def test_the_line_fit_is_taken_at_vdd0():
    intercept, slope = model.fit_line([1.62, 1.80, 1.98], [0.55e-9 + 0.2e-9 * (vdd - 1.8) for vdd in (1.62, 1.80, 1.98)])
    assert (intercept, slope) == pytest.approx((0.55e-9, 0.2e-9))


# interpolation

def test_the_spline_runs_through_the_table_and_is_natural():
    x = np.array(model.TABLE)
    y = np.log([ring(vc) for vc in x])
    curvature = model.spline_curvature(x, y)
    assert curvature[0] == curvature[-1] == 0
    for point, value in zip(x, y):
        assert model.spline_value(x, y, curvature, point) == pytest.approx(value, abs=1e-12)


def test_the_spline_is_in_f():
    # f = a + b Vc is a straight line, which the natural spline gives exactly between the points, so an
    # interpolation in ln f would show here
    frequencies = [20e6 + 300e6 * vc for vc in model.TABLE]
    fit = model.Model(model.TABLE, frequencies, **{name: 0 for name in model.Model.NAMES} | {"rail_knee": 1})
    for vc in (0.45, 0.9, 1.05, 1.37):
        assert fit.f_ring(vc) == pytest.approx(20e6 + 300e6 * vc, rel=1e-12)


def test_the_spline_matches_a_cubic_segment():
    # one segment of a natural spline is a cubic: its third differences on an even grid are constant
    x = np.array(model.TABLE)
    y = np.log([ring(vc) for vc in x])
    curvature = model.spline_curvature(x, y)
    grid = np.linspace(1.0, 1.1, 7)
    values = [model.spline_value(x, y, curvature, point) for point in grid]
    third = np.diff(values, 3)
    assert np.ptp(third) < 1e-9


def test_the_spline_clamps_outside_the_table():
    fit = fitted()
    assert fit.f_ring(0.2) == pytest.approx(fit.f_ring(0.4))
    assert fit.f_ring(1.6) == pytest.approx(fit.f_ring(1.4))


def test_the_include_reads_back():
    fit = fitted()
    text = fit.include("test")
    path = Path(__import__("tempfile").mkdtemp()) / model.PARAMETERS
    path.write_text(text)
    again = model.Model.read(path)
    for vc in (0.4, 0.75, 0.9, 1.4):
        assert again.frequency(vc, 1.7) == pytest.approx(fit.frequency(vc, 1.7), rel=1e-10)
    assert again.t_out(1.9) == pytest.approx(fit.t_out(1.9), rel=1e-10)


# Icarus against the equations

@pytest.mark.parametrize("vc, vdd", [(0.4, 1.62), (0.9, 1.8), (1.15, 1.98), (1.4, 1.8)])
def test_icarus_gives_the_equation(compiled, vc, vdd):
    fit = fitted()
    assert model.model_frequency(compiled, fit, vc, vdd) == pytest.approx(fit.frequency(vc, vdd), rel=1e-5)


def test_icarus_carries_the_rail_term(compiled):
    # at 1.62 V the rail sits away from VRING0, so the rail term moves the model off the ring's own table
    fit = fitted()
    rail_term = fit.k_rail * (fit.vring(model.CHECK, 1.62) - fit.vring0)
    assert abs(rail_term) > 1e-3
    assert model.model_frequency(compiled, fit, model.CHECK, 1.62) == pytest.approx(fit.f_ring(model.CHECK) * (1 + rail_term), rel=1e-5)


def test_a_supply_step_moves_one_edge_by_the_delay_step(compiled):
    # Each ripple step moves the next edge by t_out0 k_out dv. The period across the falling step lengthens by that
    # much and the one across the rising step shortens by it, while the ring itself runs slightly faster on the
    # high half of the ripple. OUT rises on the ring's fall, and a phase of 3.5 ns keeps both ring halves of each
    # period across a step on one side of it.
    fit = fitted()
    vc = model.trim(fit, VDD)
    rises = model.simulate(compiled, model.RIPPLE_STOP, vc=vc, vdd=VDD, ripple=model.RIPPLE,
                           ripple_frequency=model.RIPPLE_FREQUENCY, phase=3.5e-9)
    high, low = VDD + model.RIPPLE / 2, VDD - model.RIPPLE / 2
    step = fit.t_out(low) - fit.t_out(high)
    fast, slow = 1 / fit.frequency(vc, high), 1 / fit.frequency(vc, low)
    expected = (fast + step - (slow - step)) * model.TARGET
    assert step > 0
    assert model.period_deviation(rises) == pytest.approx(expected, rel=0.01)


def test_the_trim_finds_200_mhz(compiled):
    fit = fitted()
    vc = model.trim(fit, VDD)
    assert model.model_frequency(compiled, fit, vc, VDD) == pytest.approx(200e6, rel=1e-5)


def test_the_spur_of_a_known_phase_modulation():
    # edges of 200 MHz with a 20 MHz sine on their phase of peak 0.01 rad: sidebands at 20 log10(0.005)
    count = np.arange(4000)
    ideal = count / 200e6
    rises = ideal + 0.01 / (2 * math.pi * 200e6) * np.sin(2 * math.pi * 20e6 * ideal)
    assert model.spur(rises, 20e6) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.model_from_run(tmp_path)


# waveform measures

def wave(time, period, delay, low, high, edge=50e-12):
    phase = np.mod(time - delay, period) / period
    rise = edge / period
    return low + (high - low) * np.clip(np.minimum(phase / rise, (0.5 + rise - phase) / rise), 0, 1)


def delayed_output(delay, period=5e-9):
    """A table of P5 and of OUT, inverted, delay after it, and OUT's cycles."""
    time = np.arange(0, 100e-9, 2e-12)
    table = {"time": time, "v(out)": wave(time, period, delay, VDD, 0), "v(xdut.vring)": np.full_like(time, 1.0),
             "v(xdut.p5)": wave(time, period, 0.0, 0, 1.0)}
    return table, model.Cycles(time, table["v(out)"], VDD / 2, 30e-9)


def test_the_output_delay_runs_from_the_fall_of_p5_to_the_rise_of_out():
    table, cycles = delayed_output(0.6e-9)
    assert model.output_delay(table, VDD, cycles) == pytest.approx(0.6e-9, abs=2e-12)


def test_a_late_output_fails():
    table, cycles = delayed_output(3.1e-9)
    with pytest.raises(MeasureError, match="more than half a period"):
        model.output_delay(table, VDD, cycles)


# the planted sign flip of the rail term (design review finding 8)

# supply bench at tt on the drawn top: frequency change from 1.62 to 1.98 V and pushing (%), clock bench's
# ripple deviation (%), from one model-check run on the working tree over commit 42388b9
BENCH_SIGNED, BENCH_PUSHING, BENCH_RIPPLE = 0.328, 0.328, 0.646


def pushing_checks(sources, folder):
    fit = fitted()
    (folder / model.PARAMETERS).write_text(fit.include("test"))
    compiled = model.compile_model(folder, sources)
    found = [model.model_frequency(compiled, fit, model.CHECK, level) for level in model.SUPPLIES]
    signed = (found[2] - found[0]) / found[1]
    pushing = (max(found) - min(found)) / found[1] * 100
    # the ripple comparison is not what this case is about, so the clock bench's own figure stands in for it
    return model.comparisons(pushing, signed, BENCH_RIPPLE / 100, BENCH_PUSHING, BENCH_SIGNED / 100, BENCH_RIPPLE / 100)


def test_the_model_agrees_with_the_supply_bench(tmp_path):
    checks = pushing_checks(model.SOURCES, tmp_path)
    assert all(met for *_, met, _ in checks), checks


def test_a_flipped_rail_term_fails_the_comparison(tmp_path):
    import shutil
    import subprocess
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    patch = ROOT / "tests" / "faults" / "k_rail_sign.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    sources = [copy / "model" / source.name for source in model.SOURCES]
    checks = pushing_checks(sources, tmp_path)
    assert [name for name, _, _, met, _ in checks if not met] == ["frequency change from 1.62 to 1.98 V (%)"]


def test_the_step_shift_reads_the_periods_around_each_supply_edge():
    # 3.7 ns periods, and every supply edge moves the next OUT rise by 4 ps: earlier after a rising edge, later
    # after a falling one, so the periods around them shorten and lengthen by that much
    period, phase, shift = 3.7e-9, 120e-9, 4e-12
    rises = 150e-9 + period * np.arange(190)
    edges = phase + 0.1e-9 + 25e-9 * np.arange(30)
    for index, edge in enumerate(edges):
        rises[rises > edge] += -shift if index % 2 == 0 else shift
    assert model.step_shift(rises, phase) == pytest.approx(shift, rel=1e-6)


def test_a_short_rippled_run_fails():
    with pytest.raises(MeasureError, match="fewer than six"):
        model.step_shift(150e-9 + 3.7e-9 * np.arange(20), 120e-9)


# the band's figure

GRID = model.PRINTED
CURVE = [17e6, 18e6, 22e6, 45e6, 108e6, 201e6, 273e6, 312e6, 335e6, 351e6, 362e6]


def test_the_band_span_runs_from_the_last_point_below_to_the_first_above():
    assert model.band_span(GRID, dict(zip(GRID, CURVE))) == [0.7, 0.8, 0.9, 1.0]


def test_the_band_span_reaches_the_grid_ends_where_nothing_is_known_to_lie_outside():
    assert model.band_span(GRID, {0.9: 201e6, 1.0: 273e6}) == [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    assert model.band_span(GRID, {0.7: 45e6, 0.9: 201e6}) == [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]


@pytest.mark.parametrize("known", [{0.95: 201e6}, {0.9: float("nan")}, {0.9: -201e6}])
def test_a_garbled_band_frequency_fails(known):
    with pytest.raises(MeasureError):
        model.band_span(GRID, known)


def test_the_band_errors_take_the_points_inside_the_band():
    whole = dict(zip(GRID, CURVE))
    printed = {vc: frequency * 1.1 for vc, frequency in whole.items()} | {0.8: 108e6 * 0.99, 0.9: 201e6 * 1.02}
    errors = model.band_errors(printed, whole)
    assert list(errors) == [0.8, 0.9]
    assert [errors[vc] for vc in errors] == pytest.approx([-0.01, 0.02])


@pytest.mark.parametrize("errors, worst", [({0.8: 0.01, 0.9: -0.03}, (-0.03, 0.9)),
                                           ({0.8: -0.03, 0.9: 0.01}, (-0.03, 0.8)),
                                           ({0.8: 0.02, 0.9: -0.01}, (0.02, 0.8)),
                                           ({0.8: -0.01, 0.9: 0.02}, (0.02, 0.9))])
def test_the_largest_band_error_is_picked_by_size(errors, worst):
    assert model.largest_error(errors) == pytest.approx(worst)


def test_a_band_point_without_a_model_frequency_fails():
    whole = dict(zip(GRID, CURVE))
    printed = {vc: frequency for vc, frequency in whole.items() if vc != 0.8}
    with pytest.raises(MeasureError, match="no model frequency"):
        model.band_errors(printed, whole)


@pytest.mark.parametrize("whole", [{0.4: 17e6, 1.0: 273e6}, {0.8: 108e6, 0.9: float("nan")}, {}])
def test_a_band_without_a_usable_point_fails(whole):
    with pytest.raises(MeasureError):
        model.band_errors(dict(zip(GRID, CURVE)), whole)


def test_no_errors_fail():
    with pytest.raises(MeasureError):
        model.largest_error({})


def test_the_table_is_refined_across_the_band_and_skips_the_check():
    points = model.table_points(dict(zip(GRID, CURVE)).get)
    assert points == sorted([*model.TABLE, 0.75, 0.85, 0.95])
    assert model.CHECK not in points


def test_a_table_without_a_usable_guide_fails():
    with pytest.raises(MeasureError):
        model.table_points(lambda vc: float("nan"))
