# ============================================================================
# test_model_carry.py  -  carry kick of the model ring and the carry holds
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402

from parterre import loop_model, model_control  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T_REF = model_control.T_REF_PS
DCO_FIGURES = {"carry_511_512_ps": -2.31, "carry_512_511_ps": -2.33,
               "carry_255_256_ps": -0.97, "carry_256_255_ps": -0.80, "fmax_ghz": 8.36}


# ----------------------------------------------------------------------------
# Ring of the control top
# ----------------------------------------------------------------------------
# carry_ring_tb holds band 5 with the pair frozen down at hold code 2 and
# steps the bank through 500, 511, 512, 511, 300, 200 and 600, 4 ns apart,
# with kicks of +2.0, -1.0, +0.5 and -0.25 ps at the four carries.
RING_CODES = (500, 511, 512, 511, 300, 200, 600)
RING_KICKS = {2: 2.0, 3: -1.0, 5: -0.25, 6: 2.0 + 0.5}
KP2 = 97e-6


def ring_frequency(code):
    return (1.0 - KP2 / 2.0) / (250.0 + 0.05 * code)


@pytest.fixture(scope="module")
def ring_run(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.skip("iverilog is needed for the control top")
    folder = tmp_path_factory.mktemp("carry_ring")
    fast = 200.0 + 10.0 * np.arange(model_control.BANDS)
    slope = np.full(model_control.BANDS, 0.05)
    slot = {"integer": 15, "fraction": 0, "band": 5, "fine": 500, "gain": 20000, "band_step": 720,
            "lsb": 9400}
    model_control.write_inputs(str(folder), fast, slope, loop_model.linear_curve(1.3),
                               [slot] * model_control.SLOTS, 0, [], np.zeros(1000),
                               np.zeros(1000))
    sources = [os.path.join(ROOT, "rtl", name) for name in model_control.CONTROL_SOURCES]
    sources += [os.path.join(ROOT, "model", name) for name in model_control.TOP_SOURCES]
    sources.append(os.path.join(CASES, "carry_ring_tb.sv"))
    design = str(folder / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", design, "-s", "carry_ring_tb"] + sources,
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", design], cwd=folder, capture_output=True, text=True,
                          check=True)
    line = next(text for text in done.stdout.splitlines() if text.startswith("cycles"))
    return float(line.split()[1]), model_bench.read_carries(str(folder / "carries.txt"))


def test_ring_kick_at_each_carry(ring_run):
    # every kick takes kick times the new frequency off the phase
    cycles, _ = ring_run
    ideal = sum(4000.0 * ring_frequency(code) for code in RING_CODES)
    expected = ideal - sum(kick * ring_frequency(RING_CODES[index])
                           for index, kick in RING_KICKS.items())
    assert cycles == pytest.approx(expected, abs=1e-6)
    assert cycles < ideal - 0.01                     # late edges: a net 3.25 ps behind


def test_ring_logs_the_crossings(ring_run):
    _, rows = ring_run
    assert [(old, new) for _, old, new, _ in rows] == [(511, 512), (512, 511), (300, 200),
                                                       (200, 600)]
    assert [kick for _, _, _, kick in rows] == pytest.approx([2.0, -1.0, -0.25, 2.5])
    counts, total = model_bench.carry_crossings(rows, 0.0, 1e9)
    assert counts == {(256, 1): 1, (256, -1): 1, (512, 1): 2, (512, -1): 1}
    assert total == pytest.approx(3.25)


# ----------------------------------------------------------------------------
# Carry figures of the dco run
# ----------------------------------------------------------------------------
def test_carry_kicks_from_the_dco_figures():
    kicks = model_bench.carry_kicks(DCO_FIGURES)
    assert kicks == {"CARRY_511_512_PS": -2.31, "CARRY_512_511_PS": -2.33,
                     "CARRY_255_256_PS": -0.97, "CARRY_256_255_PS": -0.80}


@pytest.mark.parametrize("name", sorted(model_bench.CARRY_FIGURES))
def test_carry_kicks_missing_figure(name):
    figures = dict(DCO_FIGURES)
    del figures[name]
    with pytest.raises(model_bench.BenchError, match=name):
        model_bench.carry_kicks(figures)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "-2.3", None, True, -230.0])
def test_carry_kicks_garbled_figure(value):
    figures = dict(DCO_FIGURES, carry_255_256_ps=value)
    with pytest.raises(model_bench.BenchError, match="carry_255_256_ps"):
        model_bench.carry_kicks(figures)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_read_carries_known_file():
    rows = model_bench.read_carries(os.path.join(CASES, "model_carry_carries.txt"))
    assert rows[0] == (8000.0, 511, 512, 2.0)
    assert len(rows) == 4


@pytest.mark.parametrize("name", ["model_carry_carries_garbled.txt",
                                  "model_carry_carries_short.txt", "no_such_file.txt"])
def test_read_carries_bad_file(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_carries(os.path.join(CASES, name))


def test_carry_crossings_window_and_direction():
    rows = [(100.0, 511, 512, -2.3), (200.0, 512, 511, -2.3), (300.0, 256, 255, -0.8),
            (400.0, 255, 256, -0.9), (500.0, 511, 512, -2.3)]
    counts, total = model_bench.carry_crossings(rows, 150.0, 500.0)
    assert counts == {(512, 1): 0, (512, -1): 1, (256, 1): 1, (256, -1): 1}
    assert total == pytest.approx(-4.0)


def test_carry_crossings_a_jump_over_both():
    counts, _ = model_bench.carry_crossings([(0.0, 700, 100, 0.0)], 0.0, 1.0)
    assert counts == {(512, 1): 0, (512, -1): 1, (256, 1): 0, (256, -1): 1}


# ----------------------------------------------------------------------------
# Hold figures
# ----------------------------------------------------------------------------
def hold_record(error, band=5, state=model_control.RUN_STATE, fine=511.5, first=10):
    count = len(error)
    time = model_control.FIRST_RISE + T_REF * (first + np.arange(count))
    return {"time": time, "error": np.asarray(error, float), "band": np.full(count, band),
            "state": np.full(count, state), "fine": np.full(count, fine)}


def test_hold_figures_known_record():
    # a 3 ps square wave on the detector noise of each row's own edge
    error = 3.0 * np.resize([1.0, -1.0], 64)
    noise = np.zeros(200)
    noise[10:74] = 0.5 * np.resize([1.0, -1.0], 64)
    figures = model_bench.hold_figures(hold_record(error + noise[10:74]), noise, 511.5, 5)
    assert figures["peak_ps"] == pytest.approx(3.5)
    assert figures["rms_ps"] == pytest.approx(3.5)
    assert figures["phase_peak_ps"] == pytest.approx(3.0)
    assert figures["phase_rms_ps"] == pytest.approx(3.0)
    assert figures["level_error"] == pytest.approx(0.0)


def test_hold_figures_peak_of_either_sign():
    for sign in (1.0, -1.0):
        error = np.zeros(32)
        error[7] = 9.0 * sign
        error[20] = -4.0 * sign
        figures = model_bench.hold_figures(hold_record(error), np.zeros(100), 511.5, 5)
        assert figures["peak_ps"] == pytest.approx(9.0)
        assert figures["mean_ps"] == pytest.approx(5.0 * sign / 32)


@pytest.mark.parametrize("change", ["state", "band", "gap", "short", "nan", "noise"])
def test_hold_figures_bad_record(change):
    record = hold_record(np.zeros(32))
    noise = np.zeros(100)
    if change == "state":
        record["state"][5] = 3
    elif change == "band":
        record["band"][-1] = 6
    elif change == "gap":
        record["time"][16:] += T_REF
    elif change == "short":
        record = hold_record(np.zeros(8))
    elif change == "nan":
        record["error"][3] = float("nan")
    else:
        noise = np.zeros(20)
    with pytest.raises(model_bench.BenchError):
        model_bench.hold_figures(record, noise, 511.5, 5)


# ----------------------------------------------------------------------------
# Settings and the worst hold
# ----------------------------------------------------------------------------
def test_level_word_puts_the_ring_on_the_level():
    fast = np.full(32, 240.0)
    slope = np.full(32, 0.04)
    integer, fraction = model_bench.level_word(fast, slope, 5, 511.5)
    period = 1e12 / (model_bench.F_REF * (integer + fraction / 65536.0))
    assert period == pytest.approx(240.0 + 0.04 * 511.5, abs=1e-3)
    assert (integer, fraction) != model_bench.level_word(fast, slope, 5, 255.5)


def test_carry_worst_in_both_orders():
    reference = {"rms_ps": 2.0}
    first = {"peak_ps": 9.0, "rms_ps": 2.1}
    second = {"peak_ps": 6.0, "rms_ps": 2.6}
    for runs in ({(511.5, "kick"): first, (255.5, "kick"): second},
                 {(255.5, "kick"): second, (511.5, "kick"): first}):
        worst = model_bench.carry_worst(runs, reference)
        assert (worst["peak_ps"], worst["peak_level"]) == (9.0, 511.5)
        assert (worst["ratio"], worst["ratio_level"]) == (pytest.approx(1.3), 255.5)


def test_carry_worst_takes_a_low_rms_too():
    runs = {(511.5, "kick"): {"peak_ps": 5.0, "rms_ps": 2.1},
            (512.0, "kick"): {"peak_ps": 5.0, "rms_ps": 1.5}}
    worst = model_bench.carry_worst(runs, {"rms_ps": 2.0})
    assert (worst["ratio"], worst["ratio_level"]) == (pytest.approx(0.75), 512.0)


def test_rms_ratio_needs_a_reference():
    with pytest.raises(model_bench.BenchError):
        model_bench.rms_ratio({"rms_ps": 1.0}, {"rms_ps": 0.0})


def test_dco_deck_under_the_corner_header(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    lines = model_bench.dco_deck(env).splitlines()
    assert lines[0].startswith("parterre ring DCO")
    assert lines[1:3] == ['.include "%s"' % env["SIGNOFF_HEADER"],
                          '.include "%s"' % env["SIGNOFF_NETLIST"]]
    assert '.include "%s"' % os.path.join(ROOT, "spice", "dco.sp") in lines
    assert not any(line.startswith(".include spice/") for line in lines)


def test_carry_bench_fails_on_a_failed_hold(monkeypatch, capsys):
    # the other holds still print, and the bench fails
    def hold(blocks, run_dir, corner, level, kicks, name):
        if name == "carry_255p5_kick":
            raise model_bench.BenchError("no hold record (not_running)")
        return {"peak_ps": 4.0, "rms_ps": 2.0, "phase_peak_ps": 3.0, "phase_rms_ps": 1.0,
                "mean_ps": 0.0, "level": level, "crossings": {(512, 1): 3, (512, -1): 3,
                                                              (256, 1): 0, (256, -1): 0},
                "kick_sum_ps": 0.0, "cpu": 1.0, "periods": 100, "strength": 2,
                "hold": {"integer": 15, "fraction": 0, "band": 5, "fine": int(level)}}
    monkeypatch.setattr(model_bench, "dco_run", lambda env, run_dir: DCO_FIGURES)
    monkeypatch.setattr(model_bench, "fit_blocks", lambda env, run_dir, bench: {})
    monkeypatch.setattr(model_bench, "carry_run", hold)
    with pytest.raises(model_bench.BenchError, match="carry_255p5_kick"):
        model_bench.carry_bench({"SIGNOFF_CORNER": "tt"}, "unused")
    out = capsys.readouterr().out
    assert "hold_511p5_kick_crossings = 6" in out
    assert "hold_255p5_none_peak_ps = 4" in out
    assert "hold_255p5_kick_peak_ps" not in out


def test_level_band_moves_a_fast_level_to_the_slower_band():
    # band 5 runs 240 ps at fine 0, so fine 100 is above 4.0 GHz (N = 16.4)
    fast = 240.0 + 25.0 * (np.arange(32) - 5)
    slope = np.full(32, 0.035)
    assert model_bench.level_band(fast, slope, 5, 511.5)[0] == 5
    band, integer, fraction = model_bench.level_band(fast, slope, 5, 100.0)
    assert (band, integer) == (6, 14)
    assert model_bench.level_word(fast, slope, 5, 100.0)[0] == 16


def test_level_band_out_of_range():
    with pytest.raises(model_bench.BenchError):
        model_bench.level_band(np.full(32, 100.0), np.full(32, 0.035), 5, 511.5)
