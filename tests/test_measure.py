# ============================================================================
# test_measure.py  -  known-answer tests of the measurement module
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from parterre import measure

# The files in tests/cases/measure_*.txt were written by hand for these tests
# in the layout of ngspice wrdata (wr_singlescale, wr_vecnames).
CASES = Path(__file__).parent / "cases"

PERIOD = 1e-9
LEVEL  = 0.35


def trapezoid(rise_at, fall_at, cycles=4, step=1e-12, edge=20e-12, high=0.7):
    """Clock of period PERIOD with linear edges, centred on the given times."""
    t = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(t, PERIOD)
    up = np.clip((phase - rise_at) / edge + 0.5, 0.0, 1.0)
    down = np.clip((phase - fall_at) / edge + 0.5, 0.0, 1.0)
    return t, high * (up - down)


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------
def test_read_wrdata_clock():
    data = measure.read_wrdata(CASES / "measure_clock.txt")
    assert list(data) == ["time", "v(clk)", "i(vdd)"]
    assert data["time"].size == 12
    assert data["time"][2] == pytest.approx(1.2e-10, rel=1e-12)
    assert data["v(clk)"][3] == pytest.approx(0.7, rel=1e-12)
    assert np.all(data["i(vdd)"] == -1e-3)


@pytest.mark.parametrize("case, message", [
    ("measure_missing.txt",     "no such file"),
    ("measure_empty.txt",       "empty"),
    ("measure_header_only.txt", "data rows"),
    ("measure_no_header.txt",   "no header"),
    ("measure_two_scales.txt",  "repeated"),
    ("measure_short_row.txt",   "fields"),
    ("measure_not_number.txt",  "not a number"),
    ("measure_nan.txt",         "non-finite"),
    ("measure_backwards.txt",   "not monotonic"),
])
def test_read_wrdata_rejects(case, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / case)


def test_read_wrdata_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "clock.sp"
    deck.write_text(
        "wrdata check\n"
        "vclk clk 0 pulse(0 0.7 0.1n 20p 20p 0.28n 1n)\n"
        "vdd  vdd 0 0.7\n"
        "rload vdd 0 1k\n"
        ".options method=trap\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1p 4n\n"
        "wrdata clock.txt v(clk) i(vdd)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)

    data = measure.read_wrdata(tmp_path / "clock.txt")
    t, v = data["time"], data["v(clk)"]
    assert measure.frequency(t, v, LEVEL) == pytest.approx(1e9, rel=1e-6)
    assert measure.crossings(t, v, LEVEL)[0] == pytest.approx(0.11e-9, abs=0.1e-12)
    assert measure.crossings(t, v, LEVEL, "fall")[0] == pytest.approx(0.41e-9, abs=0.1e-12)
    power = measure.supply_power(t, data["i(vdd)"], 0.7, 1e-9, 3e-9)
    assert power == pytest.approx(0.49e-3, rel=1e-6)


# ----------------------------------------------------------------------------
# crossings and periods
# ----------------------------------------------------------------------------
def test_crossings_trapezoid_edges():
    t, v = trapezoid(rise_at=0.2e-9, fall_at=0.5e-9)
    rise = measure.crossings(t, v, LEVEL, "rise")
    fall = measure.crossings(t, v, LEVEL, "fall")
    both = measure.crossings(t, v, LEVEL, "both")
    np.testing.assert_allclose(rise, 0.2e-9 + PERIOD * np.arange(4), atol=1e-15)
    np.testing.assert_allclose(fall, 0.5e-9 + PERIOD * np.arange(4), atol=1e-15)
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])))


def test_crossings_default_is_rise():
    t, v = trapezoid(rise_at=0.2e-9, fall_at=0.5e-9)
    np.testing.assert_array_equal(measure.crossings(t, v, LEVEL),
                                  measure.crossings(t, v, LEVEL, "rise"))


def test_crossings_sine_off_centre_level():
    frequency, offset = 2.5e9, 0.3
    t = np.linspace(0.0, 2e-9, 20001)
    v = np.sin(2 * np.pi * frequency * t + offset)
    level = 0.5
    first = (math.asin(level) - offset) / (2 * np.pi * frequency)
    expected = first + np.arange(5) / frequency
    np.testing.assert_allclose(measure.crossings(t, v, level), expected, atol=1e-15)

    fall_first = (math.pi - math.asin(level) - offset) / (2 * np.pi * frequency)
    fall = measure.crossings(t, v, level, "fall")
    assert fall[0] == pytest.approx(fall_first, abs=1e-15)


def test_crossings_touching_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 1.0, 2.0, 1.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([4.0])


@pytest.mark.parametrize("t, v, edge, message", [
    ([0, 1, 2], [0, 1, 0], "up",   "edge"),
    ([0, 1, 2], [0, 1],    "rise", "points"),
    ([0],       [0],       "rise", "at least 2"),
    ([0, 2, 1], [0, 1, 0], "rise", "not monotonic"),
    ([0, 1, 2], [0, np.nan, 0], "rise", "non-finite"),
    ([0, 1, 2], ["a", 1, 0], "rise", "not numeric"),
])
def test_crossings_rejects(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5, edge)


def test_periods():
    np.testing.assert_allclose(measure.periods([1.0, 3.0, 4.5]), [2.0, 1.5])
    with pytest.raises(ValueError, match="at least 2"):
        measure.periods([1.0])
    with pytest.raises(ValueError, match="not monotonic"):
        measure.periods([1.0, 3.0, 2.0])


# ----------------------------------------------------------------------------
# frequency
# ----------------------------------------------------------------------------
def test_frequency_trapezoid():
    t, v = trapezoid(rise_at=0.2e-9, fall_at=0.5e-9, cycles=8)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(1e9, rel=1e-9)


def test_frequency_skip_drops_startup():
    # two slow 2 ns cycles, then eight 1 ns cycles
    rise = np.concatenate([[0.0, 2e-9], 4e-9 + 1e-9 * np.arange(9)])
    t = np.column_stack([rise - 1e-12, rise + 1e-12, rise + 0.5e-9]).ravel()
    v = np.tile([0.0, 1.0, 0.0], rise.size)
    assert measure.frequency(t, v, 0.5, skip=2) == pytest.approx(1e9, rel=1e-9)
    assert measure.frequency(t, v, 0.5) < 0.9e9


@pytest.mark.parametrize("skip, message", [(-1, "non-negative"), (1.5, "integer"),
                                           (3, "rising crossings")])
def test_frequency_rejects(skip, message):
    t, v = trapezoid(rise_at=0.2e-9, fall_at=0.5e-9, cycles=4)
    with pytest.raises(ValueError, match=message):
        measure.frequency(t, v, LEVEL, skip=skip)


def test_frequency_flat_signal():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError, match="0 rising"):
        measure.frequency(t, np.full_like(t, 0.7), LEVEL)


# ----------------------------------------------------------------------------
# phase_error
# ----------------------------------------------------------------------------
def test_phase_error_sign():
    ref = 4e-9 * np.arange(5)
    np.testing.assert_allclose(measure.phase_error(ref, ref + 30e-12), 30e-12, rtol=1e-9)
    np.testing.assert_allclose(measure.phase_error(ref, ref - 30e-12), -30e-12, rtol=1e-9)


def test_phase_error_picks_nearest_both_orders():
    ref = [10.0, 20.0]
    np.testing.assert_allclose(measure.phase_error(ref, [9.9, 10.5, 20.2, 21.0]), [-0.1, 0.2])
    np.testing.assert_allclose(measure.phase_error(ref, [9.5, 10.1, 19.8, 20.5]), [0.1, -0.2])


def test_phase_error_outside_feedback_span():
    np.testing.assert_allclose(measure.phase_error([1.0, 5.0, 9.0], [4.0, 6.0]),
                               [3.0, -1.0, -3.0])


@pytest.mark.parametrize("ref, fb, message", [
    ([],         [1.0],      "at least 1"),
    ([1.0],      [],         "at least 1"),
    ([2.0, 1.0], [1.0],      "not monotonic"),
    ([1.0],      [np.inf],   "non-finite"),
])
def test_phase_error_rejects(ref, fb, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_error(ref, fb)


# ----------------------------------------------------------------------------
# inl
# ----------------------------------------------------------------------------
def test_inl_bow():
    codes = np.arange(0, 512, 4)
    bow = 2e-12 * np.sin(np.pi * codes / 508)
    delays = 50e-12 + 1e-12 * codes + bow
    error, peak = measure.inl(codes, delays)
    np.testing.assert_allclose(error, bow, atol=1e-20)
    assert peak == pytest.approx(2e-12, rel=1e-9)

    error, peak = measure.inl(codes, 50e-12 + 1e-12 * codes - bow)
    assert error.min() == pytest.approx(-2e-12, rel=1e-9)
    assert peak == pytest.approx(2e-12, rel=1e-9)


def test_inl_unequal_lobes_both_orders():
    codes = [0, 1, 2, 3, 4]
    error, peak = measure.inl(codes, [0.0, 3.0, 2.0, 2.0, 4.0])
    np.testing.assert_allclose(error, [0.0, 2.0, 0.0, -1.0, 0.0])
    assert peak == pytest.approx(3.0)

    error, peak = measure.inl(codes, [0.0, 0.0, 2.0, 5.0, 4.0])
    np.testing.assert_allclose(error, [0.0, -1.0, 0.0, 2.0, 0.0])
    assert peak == pytest.approx(3.0)


def test_inl_straight_line_is_zero():
    error, peak = measure.inl([3, 7, 20], [-1.0, -3.0, -9.5])
    np.testing.assert_allclose(error, 0.0, atol=1e-12)
    assert peak == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("codes, delays, message", [
    ([0, 1, 2], [0.0, 1.0],         "2 delays"),
    ([0, 2, 1], [0.0, 1.0, 2.0],    "strictly increasing"),
    ([0, 1, 1], [0.0, 1.0, 2.0],    "strictly increasing"),
    ([0],       [0.0],              "at least 2"),
    ([0, 1, 2], [0.0, np.nan, 2.0], "non-finite"),
])
def test_inl_rejects(codes, delays, message):
    with pytest.raises(ValueError, match=message):
        measure.inl(codes, delays)


# ----------------------------------------------------------------------------
# supply_power
# ----------------------------------------------------------------------------
def test_supply_power_sign_and_value():
    t = np.linspace(0, 10e-9, 11)
    assert measure.supply_power(t, np.full_like(t, -1e-3), 0.7, 0, 10e-9) == \
        pytest.approx(0.7e-3, rel=1e-12)
    assert measure.supply_power(t, np.full_like(t, 1e-3), 0.7, 0, 10e-9) == \
        pytest.approx(-0.7e-3, rel=1e-12)


def test_supply_power_window_between_samples():
    # ramp current on an uneven grid, window ends off the samples
    t = np.array([0.0, 1.0, 1.5, 4.0, 7.0, 10.0]) * 1e-9
    current = -1e-3 * t / 1e-9
    power = measure.supply_power(t, current, 0.8, 2.2e-9, 6.6e-9)
    assert power == pytest.approx(0.8 * 1e-3 * (2.2 + 6.6) / 2, rel=1e-12)


def test_supply_power_case_file():
    data = measure.read_wrdata(CASES / "measure_clock.txt")
    power = measure.supply_power(data["time"], data["i(vdd)"], 0.7, 0.5e-9, 2e-9)
    assert power == pytest.approx(0.7e-3, rel=1e-12)


@pytest.mark.parametrize("vdd, t0, t1, message", [
    (0.7,  5e-9,  2e-9, "not inside"),
    (0.7,  2e-9,  2e-9, "not inside"),
    (0.7, -1e-9,  2e-9, "not inside"),
    (0.7,  0.0,  11e-9, "not inside"),
    (0.0,  0.0,   1e-9, "positive"),
    (np.nan, 0.0, 1e-9, "non-finite"),
])
def test_supply_power_rejects(vdd, t0, t1, message):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match=message):
        measure.supply_power(t, np.full_like(t, -1e-3), vdd, t0, t1)


# ----------------------------------------------------------------------------
# print_figure
# ----------------------------------------------------------------------------
def test_print_figure(capsys):
    measure.print_figure("inl_pp_ps", 1.2345678)
    measure.print_figure("power_w", 4.5e-4)
    measure.print_figure("count", 3)
    assert capsys.readouterr().out == "inl_pp_ps = 1.23457\npower_w = 0.00045\ncount = 3\n"


@pytest.mark.parametrize("name, value", [
    ("range_ps", float("nan")),
    ("range_ps", float("inf")),
    ("range ps", 1.0),
    ("",         1.0),
    ("a=b",      1.0),
])
def test_print_figure_rejects(name, value, capsys):
    with pytest.raises(ValueError):
        measure.print_figure(name, value)
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Proportional step
# ----------------------------------------------------------------------------
def test_proportional_step_known():
    up = np.arange(41) / 4.0005e9
    down = 1e-6 + np.arange(41) / 3.9995e9
    kp, f_up, f_down = measure.proportional_step(up, down)
    assert f_up == pytest.approx(4.0005e9, rel=1e-9)
    assert f_down == pytest.approx(3.9995e9, rel=1e-9)
    assert kp == pytest.approx(2.5e-4, rel=1e-6)


def test_proportional_step_sign_follows_states():
    up = np.arange(41) / 3.9995e9
    down = np.arange(41) / 4.0005e9
    kp, _, _ = measure.proportional_step(up, down)
    assert kp == pytest.approx(-2.5e-4, rel=1e-6)


def test_proportional_step_too_few_periods():
    edges = np.arange(40) / 4e9
    with pytest.raises(ValueError, match="at least 40"):
        measure.proportional_step(edges, np.arange(41) / 4e9)
    with pytest.raises(ValueError, match="down_edges"):
        measure.proportional_step(np.arange(41) / 4e9, edges)


def test_proportional_step_garbled():
    with pytest.raises(ValueError):
        measure.proportional_step([0.0, float("nan")] + [1.0] * 40, np.arange(41) / 4e9)
    with pytest.raises(ValueError, match="not monotonic"):
        measure.proportional_step(np.arange(41)[::-1] / 4e9, np.arange(41) / 4e9)
