# ============================================================================
# test_divider_post.py  -  known-answer tests of the divider period count
# ============================================================================

import importlib.util
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import post_script
from post_script import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "divider_post.py"

sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("divider_post", POST)
divider_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_post)

PERIOD = 1e-9
SCHEDULE = list(range(8, 17)) + [15] + list(range(17, 32))


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
# Every signal sits on one grid of four points a clock period (0, 0.1, 0.5 and
# 0.6 of it). clk rises on the first segment and falls on the third. div_out
# moves on the second segment, so it crosses 0.25 periods after clk, and stays
# high for three periods. Moved to the fourth segment, it follows the falling
# clk edge instead. The modulus launched after edge k changes on the third
# segment 3 periods later and is captured at edge k+1.

def waveform(points, events, initial):
    value = np.full(points, initial, dtype=float)
    for period, segment, level in events:
        value[4 * period + segment + 1:] = level
    return value


def synthesize(schedule, extra=None, late_launch=None, div_segment=1):
    intended = [8, 8] + list(schedule) + [8, 8]
    periods = list(intended)
    if extra is not None:
        periods[extra] += 1
    starts = [int(x) for x in np.cumsum([2] + periods)]
    total = starts[-1] + 4
    points = 4 * total

    t = (np.arange(total)[:, None] + np.array([0.0, 0.1, 0.5, 0.6])).ravel() * PERIOD
    clk = np.tile([0.0, 1.0, 1.0, 0.0], total)
    div = waveform(points, [(s + d, div_segment, level) for s in starts
                            for d, level in ((0, 1.0), (3, 0.0))], 0.0)

    launches = []
    for k, modulus in enumerate(intended[2:]):
        where = (starts[k + 1], 1) if k == late_launch else (starts[k] + 3, 2)
        launches.append(where + (modulus,))
    data = {"time": t, "v(clk)": clk, "v(div_out)": div}
    for bit, name in zip(range(4, -1, -1), divider_post.BITS):
        events = [(p, s, float((m >> bit) & 1)) for p, s, m in launches]
        data[name] = waveform(points, events, float((8 >> bit) & 1))
    return data


def write(path, data):
    names = divider_post.VECTORS
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e")


def run_post(folder):
    return post_script.run(POST, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_every_modulus_counted():
    result = divider_post.count(synthesize(SCHEDULE))
    assert result["count_errors"] == 0
    assert result["wrong_periods"] == 0
    assert result["moduli_checked"] == 24
    assert result["periods_checked"] == len(SCHEDULE) + 2
    # and 31 to the closing 8
    assert result["modulus_changes"] == sum(a != b for a, b in zip(SCHEDULE, SCHEDULE[1:])) + 1
    assert result["untimed_edges"] == 0
    assert result["clk_to_div_ps"] == pytest.approx(250.0, abs=1e-3)
    assert result["high_min_ps"] == pytest.approx(3000.0, abs=1e-3)


def test_one_extra_clock_is_caught():
    data = synthesize(SCHEDULE, extra=20)
    result = divider_post.count(data)
    assert result["wrong_periods"] == 1
    assert result["count_errors"] == 1


def test_launch_at_capture_edge_is_caught():
    result = divider_post.count(synthesize(SCHEDULE, late_launch=10))
    assert result["unstable_captures"] == 1
    assert result["count_errors"] >= 1


def test_edge_on_falling_clock_is_caught():
    result = divider_post.count(synthesize(SCHEDULE, div_segment=3))
    assert result["wrong_periods"] == 0
    assert result["untimed_edges"] == len(SCHEDULE) + 5 - divider_post.SKIP
    assert result["count_errors"] == result["untimed_edges"]
    assert result["clk_to_div_ps"] == pytest.approx(750.0, abs=1e-3)


def test_missing_modulus_is_caught():
    schedule = [m for m in SCHEDULE if m != 20]
    result = divider_post.count(synthesize(schedule))
    assert result["wrong_periods"] == 0
    assert result["missing_checks"] == 1
    assert result["count_errors"] == 1


@pytest.mark.parametrize("schedule, missing", [
    (list(range(8, 32)), 1),
    (list(range(8, 16)) + [17, 16, 15, 16] + list(range(18, 32)), 0),
    (list(range(8, 15)) + [16, 15, 14, 16] + list(range(17, 32)), 1),
    ([8, 16, 15] + list(range(9, 15)) + list(range(17, 32)), 1),
])
def test_missing_crossing_is_caught(schedule, missing):
    result = divider_post.count(synthesize(schedule))
    assert result["wrong_periods"] == 0
    assert result["missing_checks"] == missing
    assert result["count_errors"] == missing


# ----------------------------------------------------------------------------
# Through the files, as signoff runs it
# ----------------------------------------------------------------------------
def test_known_answer_from_file(tmp_path):
    write(tmp_path / "divider.txt", synthesize(SCHEDULE))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["count_errors"] == 0
    assert values["periods_checked"] == len(SCHEDULE) + 2


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "divider.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["divider_garbled.txt", "divider_no_div.txt",
                                  "divider_no_edges.txt"])
def test_bad_input_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "divider.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("divider_post:")
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Run statistics
# ----------------------------------------------------------------------------
def test_cpu_time_known():
    # utime 12000 and stime 3000 ticks; the fields beside them differ, so a
    # shifted field gives another answer
    assert divider_post.cpu_seconds(CASES / "divider_cpu.txt", ticks=100) == pytest.approx(150.0)
    assert divider_post.cpu_seconds(CASES / "divider_cpu.txt", ticks=250) == pytest.approx(60.0)


def test_cpu_time_of_another_process_raises(tmp_path):
    line = (CASES / "divider_cpu.txt").read_text().replace("(ngspice)", "(sh)")
    (tmp_path / "stat.txt").write_text(line)
    with pytest.raises(ValueError, match="CPU time of sh, not of ngspice"):
        divider_post.cpu_seconds(tmp_path / "stat.txt", ticks=100)


def test_time_points_known():
    points = divider_post.time_points(CASES / "divider_points.txt")
    assert points == {"time_points_accepted": 65911, "time_points_rejected": 1,
                      "newton_iterations": 234714}


@pytest.mark.parametrize("reader, case", [
    (divider_post.cpu_seconds, "divider_cpu_garbled.txt"),
    (divider_post.cpu_seconds, "divider_points.txt"),
    (divider_post.cpu_seconds, "divider_missing.txt"),
    (divider_post.time_points, "divider_points_garbled.txt"),
    (divider_post.time_points, "divider_cpu.txt"),
    (divider_post.time_points, "divider_missing.txt"),
])
def test_bad_statistics_raise(reader, case):
    with pytest.raises(ValueError, match=case):
        reader(CASES / case)


def test_statistics_from_files(tmp_path):
    write(tmp_path / "divider.txt", synthesize(SCHEDULE))
    shutil.copy(CASES / "divider_cpu.txt", tmp_path / "divider_cpu.txt")
    shutil.copy(CASES / "divider_points.txt", tmp_path / "divider_points.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert values["cpu_s"] == pytest.approx(15000 / os.sysconf("SC_CLK_TCK"), rel=1e-5)
    assert values["time_points_accepted"] == 65911
    assert values["time_points_rejected"] == 1
    assert values["newton_iterations"] == 234714
    assert values["count_errors"] == 0


@pytest.mark.parametrize("cpu, points, warning", [
    (None, "divider_points.txt", "no CPU time"),
    ("divider_cpu_garbled.txt", "divider_points.txt", "no CPU time"),
    ("divider_cpu.txt", None, "no time point counts"),
    ("divider_cpu.txt", "divider_points_garbled.txt", "no time point counts"),
])
def test_missing_statistics_warn(tmp_path, cpu, points, warning):
    write(tmp_path / "divider.txt", synthesize(SCHEDULE))
    for case, name in ((cpu, "divider_cpu.txt"), (points, "divider_points.txt")):
        if case:
            shutil.copy(CASES / case, tmp_path / name)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"divider_post: warning: {warning}" in result.stderr
    values = figures(result.stdout)
    assert values["count_errors"] == 0
    assert ("cpu_s" in values) == (warning != "no CPU time")
    assert ("time_points_accepted" in values) == (warning != "no time point counts")
