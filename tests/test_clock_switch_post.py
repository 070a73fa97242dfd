# ============================================================================
# test_clock_switch_post.py - known-answer tests of the clock switch post
# ============================================================================

import shutil
from pathlib import Path

import pytest

import post_script
from post_script import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "clock_switch_post.py"

# The clock_switch_* cases are synthetic clk_out waveforms with 10 ps linear
# edges: reference pulses of 2 ns every 4 ns, DCO pulses of 125 ps every 250 ps.
# Reset a starts at 0 with the reference from 8.3 ns; reset b starts at 70 ns
# with the reference from 80.3 ns. The DCO runs from 20.5 to 40.3 ns and from
# 60.5 to 69.875 ns. The known run log gives 12345 + 55 CPU ticks at 100 a
# second, 61234 accepted and 2345 rejected time points.
#
# The clock_switch_*_status cases hold sel, rst_n and the status with 10 ps
# edges that start at the times below (ns). rst_n is low from 0 to 13 and
# from 70 to 72, and sel is low from 0 to 19 (known) or 18.6 (order).
#
#   case     sel rises, falls        status rises              status falls
#   known    19, 33, 58.8; 70        6.35, 40.4, 76.3          20.4, 60.4
#   order    18.6, 33, 58.8; 70      7.5, 40.4, 76.3           20.4, 60.4
#   early    as known                6.35, 39.0, 76.3          20.4, 60.4
#   missing  as known                6.35, 76.3                20.4


def run_post(folder):
    return post_script.run(POST, folder)


def stage(tmp_path, case, waveform=True, schedule=True, log=True, status="known"):
    if status:
        shutil.copy(CASES / f"clock_switch_{status}_status.txt",
                    tmp_path / "clock_switch_status.txt")
    if log:
        shutil.copy(CASES / "clock_switch_known_run.log", tmp_path / "run.log")
    if waveform:
        shutil.copy(CASES / f"clock_switch_{case}.txt", tmp_path / "clock_switch.txt")
    if schedule:
        shutil.copy(CASES / f"clock_switch_{case}_schedule.txt",
                    tmp_path / "clock_switch_schedule.txt")
    return tmp_path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_answer(tmp_path):
    result = run_post(stage(tmp_path, "known"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["min_pulse_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert values["reset_a_ref_periods"] == pytest.approx(2.075, abs=1e-3)
    assert values["reset_b_ref_periods"] == pytest.approx(2.575, abs=1e-3)
    assert values["reset_min_pulse_ratio"] == pytest.approx(8.0, abs=1e-3)


def test_short_pulse_is_caught(tmp_path):
    values = figures(run_post(stage(tmp_path, "short")).stdout)
    assert values["min_pulse_ratio"] == pytest.approx(0.24, abs=1e-3)


def test_runt_after_reset_is_caught(tmp_path):
    values = figures(run_post(stage(tmp_path, "runt_b")).stdout)
    assert values["reset_min_pulse_ratio"] == pytest.approx(0.16, abs=1e-3)
    assert values["min_pulse_ratio"] == pytest.approx(0.5, abs=1e-3)


# ----------------------------------------------------------------------------
# Worst of the two reset cases
# ----------------------------------------------------------------------------
def test_worst_reset_case_b(tmp_path):
    values = figures(run_post(stage(tmp_path, "known")).stdout)
    assert values["reset_ref_periods"] == pytest.approx(2.575, abs=1e-3)


def test_worst_reset_case_a(tmp_path):
    values = figures(run_post(stage(tmp_path, "late_a")).stdout)
    assert values["reset_a_ref_periods"] == pytest.approx(3.075, abs=1e-3)
    assert values["reset_ref_periods"] == pytest.approx(3.075, abs=1e-3)


def test_missing_reference_fails_the_limit(tmp_path):
    values = figures(run_post(stage(tmp_path, "no_ref")).stdout)
    assert values["reset_ref_periods"] > 3.0


# ----------------------------------------------------------------------------
# Status
# ----------------------------------------------------------------------------
def test_status_known_answer(tmp_path):
    # reference requests at 0, 33.005 and 70.005 ns, answered 1.589, 1.85 and
    # 1.575 periods later; loop requests answered 0.35 and 0.4 periods later
    result = run_post(stage(tmp_path, "known"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["status_ref_periods"] == pytest.approx(1.85, abs=1e-3)
    assert values["status_loop_periods"] == pytest.approx(0.40, abs=1e-3)
    assert values["status_errors"] == 0


def test_status_worst_comes_first(tmp_path):
    # the first reference request (1.876) and the first loop request (0.45)
    # are now the slowest
    values = figures(run_post(stage(tmp_path, "known", status="order")).stdout)
    assert values["status_ref_periods"] == pytest.approx(1.87625, abs=1e-3)
    assert values["status_loop_periods"] == pytest.approx(0.45, abs=1e-3)
    assert values["status_errors"] == 0


def test_status_before_the_last_dco_pulse_is_caught(tmp_path):
    # the status rises inside the DCO pulse from 39.0 ns, and 7 more pulses
    # shorter than 1 ns come before the reference returns at 40.3 ns
    values = figures(run_post(stage(tmp_path, "known", status="early")).stdout)
    assert values["status_errors"] == 8
    assert values["status_ref_periods"] == pytest.approx(1.58875, abs=1e-3)


def test_missing_status_is_caught(tmp_path):
    # neither the request at 33 ns nor the one at 58.8 ns moves the status
    values = figures(run_post(stage(tmp_path, "known", status="missing")).stdout)
    assert values["status_errors"] == 2
    assert values["status_ref_periods"] == pytest.approx(1.58875, abs=1e-3)
    assert values["status_loop_periods"] == pytest.approx(0.35, abs=1e-3)


def test_missing_status_file(tmp_path):
    result = run_post(stage(tmp_path, "known", status=None))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_status_file_without_the_status(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "clock_switch_status.txt"
    path.write_text(path.read_text().replace("v(ref_selected)", "v(other)"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(ref_selected)" in result.stderr


def test_truncated_status(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "clock_switch_status.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "before the last reset case" in result.stderr


# ----------------------------------------------------------------------------
# Run cost
# ----------------------------------------------------------------------------
def test_cost_known_answer(tmp_path):
    result = run_post(stage(tmp_path, "known"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cpu_s"] == pytest.approx(124.0, abs=1e-6)
    assert values["accepted_points"] == 61234
    assert values["rejected_points"] == 2345
    assert "warning" not in result.stderr


def test_missing_log_keeps_the_figures(tmp_path):
    result = run_post(stage(tmp_path, "known", log=False))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["min_pulse_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert "cpu_s" not in values and "accepted_points" not in values
    assert "warning" in result.stderr and "run.log: no such file" in result.stderr


def test_missing_cpu_line_is_reported(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "run.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("cpu_stat")]
    path.write_text("\n".join(kept) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "cpu_s" not in values
    assert values["rejected_points"] == 2345
    assert values["reset_ref_periods"] == pytest.approx(2.575, abs=1e-3)
    assert "no CPU time" in result.stderr


def test_cpu_of_another_process_is_refused(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("(ngspice)", "(sh)"))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cpu_s" not in figures(result.stdout)
    assert "not of ngspice" in result.stderr


def test_garbled_cpu_line_is_reported(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace(" 12345 55", " 12345"))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cpu_s" not in figures(result.stdout)
    assert "no CPU time" in result.stderr


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_waveform(tmp_path):
    result = run_post(stage(tmp_path, "known", waveform=False))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_missing_schedule(tmp_path):
    result = run_post(stage(tmp_path, "known", schedule=False))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_waveform(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "clock_switch.txt"
    lines = path.read_text().splitlines()
    lines[5] = " 1.0e-09  nan-ish"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_truncated_waveform(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "clock_switch.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "before the last reset case" in result.stderr


def test_schedule_missing_key(tmp_path):
    stage(tmp_path, "known")
    path = tmp_path / "clock_switch_schedule.txt"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("t_dco")]
    path.write_text("\n".join(kept) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing t_dco" in result.stderr


def test_empty_waveform(tmp_path):
    stage(tmp_path, "known")
    (tmp_path / "clock_switch.txt").write_text("")
    result = run_post(tmp_path)
    assert result.returncode != 0
