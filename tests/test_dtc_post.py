# ============================================================================
# test_dtc_post.py  -  known answers for the DTC bench post script
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dtc_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 0.7
EDGE = 10e-12
CURRENT = 80e-6
NAMES = ["v(ref_in)", "v(ref_dly)", "v(div_in)", "v(div_dly)",
         "v(wide_in)", "v(wide_dly)", "v(vdtc)", "i(vdtc)"]


# ----------------------------------------------------------------------------
# Synthetic bench output
# ----------------------------------------------------------------------------
def schedule():
    """code_d of every period: warm-up, sweep, dynamic run."""
    codes = [0]
    codes += [dtc_post.sweep_code(step) for step in range(dtc_post.SWEEP)]
    codes += [dtc_post.sweep_code(dtc_post.dynamic_step(index))
              for index in range(dtc_post.DYNAMIC)]
    return np.array(codes, dtype=float)


def pulses(delays):
    """Corner points of a train of rising edges delayed from each period start."""
    points = []
    for period, delay in enumerate(delays):
        start = dtc_post.FIRST_EDGE + period * dtc_post.PERIOD + delay
        high = start + dtc_post.PERIOD / 2
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                   (high - EDGE / 2, VDD), (high + EDGE / 2, 0.0)]
    return np.array(points)


def write_case(path, ref_delay, div_delay, wide_delay, dynamic_shift=0.0):
    codes = schedule()
    ref = np.array([ref_delay(dtc_post.FULL_CODE - code) for code in codes])
    div = np.array([div_delay(code) for code in codes])
    wide = np.array([wide_delay(code) for code in codes])
    div[1 + dtc_post.SWEEP:] += dynamic_shift

    zero = np.zeros(codes.size)
    waves = {"v(ref_in)": pulses(zero), "v(ref_dly)": pulses(ref),
             "v(div_in)": pulses(zero), "v(div_dly)": pulses(div),
             "v(wide_in)": pulses(zero), "v(wide_dly)": pulses(wide)}
    stop = dtc_post.FIRST_EDGE + codes.size * dtc_post.PERIOD
    grid = np.unique(np.concatenate([[0.0, stop]] + [wave[:, 0] for wave in waves.values()]))

    columns = [grid]
    for name in NAMES[:6]:
        wave = waves[name]
        columns.append(np.interp(grid, wave[:, 0], wave[:, 1], left=0.0, right=0.0))
    columns.append(np.full(grid.size, VDD))
    columns.append(np.full(grid.size, -CURRENT))

    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + NAMES) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def linear(offset, step):
    return lambda code: offset + step * code


def run_post(directory):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), ROOT=ROOT)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dtc_post.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_linear_pair(tmp_path):
    write_case(tmp_path / dtc_post.EDGES_FILE, linear(40e-12, 0.7e-12),
               linear(40e-12, 0.7e-12), linear(40e-12, 1.1e-12))
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["range_ps"] == pytest.approx(2 * 0.7 * 511, abs=0.01)
    assert figures["lsb_ps"] == pytest.approx(1.4, abs=1e-4)
    assert figures["span_ref_ps"] == pytest.approx(0.7 * 511, abs=0.01)
    assert figures["span_div_ps"] == pytest.approx(0.7 * 511, abs=0.01)
    assert figures["inl_pp_ps"] < 0.01
    assert figures["dynamic_error_ps"] < 0.01
    assert figures["power_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=1e-6)


def test_bowed_pair(tmp_path):
    # A bow of the differential curve with a known peak at mid-code: the
    # 500 ps window around the centre must show it in full.
    bow = 3e-12
    step = 0.7e-12

    def div(code):
        return 40e-12 + step * code + bow * 4 * code * (511 - code) / 511 ** 2

    write_case(tmp_path / dtc_post.EDGES_FILE, linear(40e-12, step), div,
               linear(40e-12, 1.1e-12))
    code, figures, _ = run_post(tmp_path)
    assert code == 0

    codes = schedule()[1:1 + dtc_post.SWEEP]
    pair = np.array([div(c) - (40e-12 + step * (511 - c)) for c in codes])
    first, last = dtc_post.window(pair)
    assert pair[last] - pair[first] >= dtc_post.SPAN
    window_codes = codes[first:last + 1]
    line = np.interp(window_codes, [window_codes[0], window_codes[-1]],
                     [pair[first], pair[last]])
    expected = np.ptp(pair[first:last + 1] - line)
    assert figures["inl_pp_ps"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert 0.5 * bow * 1e12 < figures["inl_pp_ps"] < bow * 1e12


def test_ratio_against_wide_branch(tmp_path):
    bow = 2e-12

    def wide(code):
        return 40e-12 + 1.1e-12 * code + bow * 4 * code * (511 - code) / 511 ** 2

    def div(code):
        return 40e-12 + 0.7e-12 * code + 0.5 * bow * 4 * code * (511 - code) / 511 ** 2

    write_case(tmp_path / dtc_post.EDGES_FILE, linear(40e-12, 0.7e-12), div, wide)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["inl_ratio"] == pytest.approx(
        figures["inl_pp_ps"] / figures["inl_branch_ps"], rel=1e-4)
    assert figures["span_wide_ps"] == pytest.approx(1.1 * 511, abs=0.01)


def test_dynamic_shift(tmp_path):
    write_case(tmp_path / dtc_post.EDGES_FILE, linear(40e-12, 0.7e-12),
               linear(40e-12, 0.7e-12), linear(40e-12, 1.1e-12), dynamic_shift=6e-12)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["dynamic_error_ps"] == pytest.approx(6.0, abs=0.01)
    assert figures["inl_pp_ps"] < 0.01


def test_doubled_step_is_reported(tmp_path):
    write_case(tmp_path / dtc_post.EDGES_FILE, linear(40e-12, 1.4e-12),
               linear(40e-12, 1.4e-12), linear(40e-12, 1.1e-12))
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["range_ps"] == pytest.approx(2 * 1.4 * 511, abs=0.01)
    assert figures["lsb_ps"] == pytest.approx(2.8, abs=1e-4)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_swapped_branches_fail(tmp_path):
    write_case(tmp_path / dtc_post.EDGES_FILE, linear(400e-12, -0.7e-12),
               linear(400e-12, -0.7e-12), linear(40e-12, 1.1e-12))
    code, _, stderr = run_post(tmp_path)
    assert code != 0
    assert "does not rise" in stderr


def test_missing_file_fails(tmp_path):
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "no such file" in stderr


@pytest.mark.parametrize("case", ["dtc_garbled.txt", "dtc_truncated.txt"])
def test_garbled_input_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / dtc_post.EDGES_FILE).write_text(source.read())
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert stderr.startswith("dtc_post:")


def test_missing_output_edge_fails(tmp_path):
    def div(code):
        return 3e-9 if code == 511 else 40e-12 + 0.7e-12 * code

    write_case(tmp_path / dtc_post.EDGES_FILE, linear(40e-12, 0.7e-12), div,
               linear(40e-12, 1.1e-12))
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and not figures
