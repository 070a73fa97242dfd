# ============================================================================
# test_switch_power_up_post.py - known-answer tests of the power-up post
# ============================================================================
# The waveforms are synthesised here with 10 ps linear edges, each crossing
# mid-rail 5 ps after it starts: a 4 ns
# reference of 2 ns high pulses, a supply ramp that ends at 0.5 ns and a run
# to 40 ns. The reference rises at 0.5 + 4k ns. In the known case the top
# with the DCO-side latches set raises its status at 8.55 ns and passes its
# first full reference pulse from 12.5 ns; the top with them clear raises its
# status at 4.55 ns and passes the reference from 8.5 ns.

import numpy as np
import pytest

import post_script
from post_script import figures

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "switch_power_up_post.py"

VDD = 0.7
T_REF = 4e-9
EDGE = 10e-12
STOP = 40e-9
SCHEDULE = f"vdd {VDD}\nt_ref {T_REF}\nramp_end 0.5e-9\nstop {STOP}\n"


def levels(edges, start_high):
    """Times and levels of a 0/VDD waveform with 10 ps edges at the given times."""
    times, values = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for time in edges:
        times += [time, time + EDGE]
        values += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    times.append(STOP)
    values.append(values[-1])
    return np.array(times), np.array(values)


def reference_after(start, end=STOP):
    """clk_out edges that follow the reference from its first falling edge after start
    (the reference rises at 0.5 + 4k ns and falls at 2.5 + 4k ns)."""
    edges, time = [], 2.5e-9
    while time < start:
        time += T_REF
    while time < end - EDGE:
        edges.append(time)
        time += T_REF / 2
    return edges


def top(clk_edges, clk_high, status_edges, en_dco_high, dco_end):
    return {"clk_out": levels(clk_edges, clk_high), "status": levels(status_edges, False),
            "en_dco": levels([], en_dco_high), "dco_clk": (np.array([0.0, STOP]),
                                                           np.array([0.0, dco_end]))}


def known_set(**change):
    # DCO input high at 6.5 ns lifts clk_out; the reference passes from 8.55 ns
    clk = change.get("clk", [6.5e-9] + reference_after(8.55e-9))
    return top(clk, False, change.get("status", [8.55e-9]), True, change.get("dco", 0.70))


def known_clear(**change):
    clk = change.get("clk", [0.3e-9] + reference_after(4.55e-9))
    return top(clk, False, change.get("status", [4.55e-9]), False, change.get("dco", 0.69))


def write(folder, tops, schedule=SCHEDULE, drop=None, stop=STOP):
    """Write the wrdata table of both tops on a common time grid."""
    grid = np.union1d(np.arange(0.0, stop, 1e-12 * 5),
                      np.concatenate([wave[0] for case in tops.values()
                                      for wave in case.values()]))
    grid = grid[grid <= stop]
    names, columns = ["time"], [grid]
    for case, waves in tops.items():
        for key, vector in (("clk_out", f"v(clk_out_{case})"),
                            ("status", f"v(ref_selected_{case})"),
                            ("en_dco", f"v(x{case}.xswitch.en_dco)"),
                            ("dco_clk", f"v(x{case}.dco_clk)")):
            if vector == drop:
                continue
            names.append(vector)
            columns.append(np.interp(grid, *waves[key]))
    with open(folder / "switch_power_up.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .9e")
    (folder / "switch_power_up_schedule.txt").write_text(schedule)
    return folder


def run_post(folder):
    return post_script.run(POST, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_answer(tmp_path):
    result = run_post(write(tmp_path, {"set": known_set(), "clear": known_clear()}))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["set_status_periods"] == pytest.approx(2.01375, abs=1e-4)
    assert values["set_ref_periods"] == pytest.approx(3.00125, abs=1e-4)
    assert values["clear_status_periods"] == pytest.approx(1.01375, abs=1e-4)
    assert values["clear_ref_periods"] == pytest.approx(2.00125, abs=1e-4)
    assert values["status_periods"] == pytest.approx(2.01375, abs=1e-4)
    assert values["ref_periods"] == pytest.approx(3.00125, abs=1e-4)
    assert values["misses"] == 0
    assert values["dco_clk_end_v"] == pytest.approx(0.69, abs=1e-3)


def test_worst_in_both_orders(tmp_path):
    # the clear top is now the later one, and the set top's ring rests lower
    late_clear = known_clear(clk=[0.3e-9] + reference_after(12.55e-9), status=[12.55e-9])
    result = run_post(write(tmp_path, {"set": known_set(dco=0.60), "clear": late_clear}))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["clear_ref_periods"] == pytest.approx(4.00125, abs=1e-4)
    assert values["status_periods"] == pytest.approx(3.01375, abs=1e-4)
    assert values["ref_periods"] == pytest.approx(4.00125, abs=1e-4)
    assert values["dco_clk_end_v"] == pytest.approx(0.60, abs=1e-3)


# ----------------------------------------------------------------------------
# Misses
# ----------------------------------------------------------------------------
def test_stuck_switch_misses(tmp_path):
    # the fault: the set top holds clk_out low and never raises its status
    stuck = known_set(clk=[], status=[], dco=0.33)
    result = run_post(write(tmp_path, {"set": stuck, "clear": known_clear()}))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["misses"] == 1
    assert values["set_status_periods"] == pytest.approx(9.875, abs=0.01)
    assert values["set_ref_periods"] == pytest.approx(9.875, abs=0.01)
    assert values["dco_clk_end_v"] == pytest.approx(0.33, abs=1e-3)


def test_status_that_falls_again_misses(tmp_path):
    result = run_post(write(tmp_path, {"set": known_set(status=[8.55e-9, 30.55e-9]),
                                       "clear": known_clear()}))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["misses"] == 1


def test_short_pulse_misses(tmp_path):
    # a 1.5 ns high pulse from 6.5 ns, under 40 % of the reference period
    clk = [6.5e-9, 8.0e-9, 9.0e-9] + reference_after(8.55e-9)
    result = run_post(write(tmp_path, {"set": known_set(clk=clk), "clear": known_clear()}))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["misses"] == 1


def test_reference_without_status_misses(tmp_path):
    result = run_post(write(tmp_path, {"set": known_set(), "clear": known_clear(status=[])}))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["misses"] == 1


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_waveform_fails(tmp_path):
    (tmp_path / "switch_power_up_schedule.txt").write_text(SCHEDULE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_vector_fails(tmp_path):
    folder = write(tmp_path, {"set": known_set(), "clear": known_clear()},
                   drop="v(ref_selected_clear)")
    result = run_post(folder)
    assert result.returncode != 0
    assert "v(ref_selected_clear)" in result.stderr


def test_garbled_schedule_fails(tmp_path):
    folder = write(tmp_path, {"set": known_set(), "clear": known_clear()},
                   schedule=SCHEDULE.replace("t_ref 4e-09", "t_ref four"))
    result = run_post(folder)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_schedule_without_stop_fails(tmp_path):
    folder = write(tmp_path, {"set": known_set(), "clear": known_clear()},
                   schedule=SCHEDULE.replace(f"stop {STOP}\n", ""))
    result = run_post(folder)
    assert result.returncode != 0
    assert "missing stop" in result.stderr


def test_truncated_run_fails(tmp_path):
    folder = write(tmp_path, {"set": known_set(), "clear": known_clear()}, stop=20e-9)
    result = run_post(folder)
    assert result.returncode != 0
    assert "before the stop" in result.stderr


def test_wrong_preset_fails(tmp_path):
    # both tops start with the DCO-side latches clear, so the set case never ran
    wrong = known_set()
    wrong["en_dco"] = levels([], False)
    result = run_post(write(tmp_path, {"set": wrong, "clear": known_clear()}))
    assert result.returncode != 0
    assert "preset" in result.stderr
