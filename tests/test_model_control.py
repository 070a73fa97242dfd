# ============================================================================
# test_model_control.py  -  figures of the control model's records
# ============================================================================

import math
import re
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402

from parterre import model_control  # noqa: E402
from parterre.model_control import ControlError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T = model_control.T_REF_PS
F0 = 250e6 * (15 + 63 / 64)


def record(deviation, start=500.0, target=F0):
    """Ticks one reference period apart whose per-period frequency has the
    given relative deviation."""
    deviation = np.asarray(deviation, float)
    time = start + T * np.arange(deviation.size + 1)
    cycles = np.concatenate([[0.0], np.cumsum(target * T * 1e-12 * (1.0 + deviation))])
    return time, cycles


def ticks_of(deviation, sel=None, target=F0):
    time, cycles = record(deviation, target=target)
    size = time.size
    sel = np.ones(size) if sel is None else np.asarray(sel, float)
    zeros = np.zeros(size)
    return {"time": time, "cycles": cycles, "state": zeros + 7, "band": zeros + 5,
            "fine": zeros + 300, "sel": sel, "locked": sel, "lor": zeros, "gain": zeros,
            "error": zeros}


# ----------------------------------------------------------------------------
# Mean frequency and settling
# ----------------------------------------------------------------------------
def test_mean_deviation_known_offset():
    time, cycles = record(np.full(40, 2.0e-3))
    deviation = model_control.mean_deviation(time, cycles, F0)
    assert np.all(np.isnan(deviation[:model_control.WINDOW]))
    assert deviation[model_control.WINDOW:] == pytest.approx(2.0e-3, abs=1e-9)


def test_mean_deviation_bad_input():
    time, cycles = record(np.zeros(20))
    with pytest.raises(ControlError, match="differ in length"):
        model_control.mean_deviation(time, cycles[:-1], F0)
    with pytest.raises(ControlError, match="does not rise"):
        model_control.mean_deviation(time[::-1], cycles, F0)
    with pytest.raises(ControlError, match="finite"):
        model_control.mean_deviation(time, np.where(time > 2e4, np.nan, cycles), F0)


def test_settling_time_known_edge():
    # 0.5 % off for 100 periods, then on target: the 8-period mean is back
    # inside 0.1 % once 7 of its periods are on target
    deviation = np.concatenate([np.full(100, 5e-3), np.zeros(300)])
    time, cycles = record(deviation)
    mean = model_control.mean_deviation(time, cycles, F0)
    start = time[0]
    settle = model_control.settling_time(time, mean, start, time[-1])
    assert settle == pytest.approx(107 * T, abs=1.0)


def test_settling_time_never_and_at_once():
    time, cycles = record(np.full(100, 5e-3))
    mean = model_control.mean_deviation(time, cycles, F0)
    assert math.isnan(model_control.settling_time(time, mean, time[0], time[-1]))
    time, cycles = record(np.zeros(100))
    mean = model_control.mean_deviation(time, cycles, F0)
    assert model_control.settling_time(time, mean, time[20], time[-1]) == 0.0
    with pytest.raises(ControlError, match="ends before"):
        model_control.settling_time(time, mean, time[50], time[10])


def test_worst_either_order_and_never():
    assert model_control.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert model_control.worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    name, value = model_control.worst({"a": 5.0, "b": float("nan")})
    assert name == "b" and math.isnan(value)
    with pytest.raises(ControlError):
        model_control.worst({})


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------
def test_cold_start_waits_for_sel_and_frequency():
    deviation = np.concatenate([np.full(200, 1e-2), np.zeros(400)])
    late_sel = (np.arange(601) >= 300).astype(float)
    ticks = ticks_of(deviation, late_sel)
    assert model_control.cold_start_time(ticks, F0, 0.0, ticks["time"][-1]) == \
        pytest.approx(ticks["time"][300], abs=1e-6)

    # the other order: sel first, the frequency later
    early_sel = (np.arange(601) >= 100).astype(float)
    ticks = ticks_of(deviation, early_sel)
    assert model_control.cold_start_time(ticks, F0, 0.0, ticks["time"][-1]) == \
        pytest.approx(ticks["time"][208], abs=1e-6)


def test_cold_start_never():
    ticks = ticks_of(np.zeros(100), np.zeros(101))
    assert math.isnan(model_control.cold_start_time(ticks, F0, 0.0, ticks["time"][-1]))


# ----------------------------------------------------------------------------
# Loss of reference
# ----------------------------------------------------------------------------
def test_flag_periods_known_count():
    assert model_control.flag_periods(1000.0, 1000.0 + 7 * T) == pytest.approx(7.0)
    with pytest.raises(ControlError, match="before the last"):
        model_control.flag_periods(1000.0 + 7 * T, 1000.0)


def test_loss_drift_inside_the_span_only():
    # stop at period 10; a 0.5 % burst 3 us later, a 3 % burst after 20 us
    deviation = np.zeros(6000)
    deviation[760:800] = 5e-3
    deviation[5100:5140] = 3e-2
    time, cycles = record(deviation)
    stop = time[10]
    drift = model_control.loss_drift(time, cycles, F0, stop)
    assert drift == pytest.approx(5e-3, rel=1e-6)


def test_loss_drift_against_locked_frequency():
    time, cycles = record(np.full(6000, -1.5e-2))
    assert model_control.loss_drift(time, cycles, F0, time[10]) == pytest.approx(1.5e-2)
    with pytest.raises(ControlError, match="record ends"):
        model_control.loss_drift(time[:3000], cycles[:3000], F0, time[10])


# ----------------------------------------------------------------------------
# Ring table and stored codes
# ----------------------------------------------------------------------------
def test_band_periods_pass_through_measured_lines():
    fit = np.array([0.0, 20e-12, 120e-12])          # linear, 120 ps at band 0
    lines = {5: (1.0 / 226e-12, 1.0 / 246e-12)}      # band 5 is 6 ps slower than the fit
    fast, slope = model_control.band_periods(fit, 0.01e-12, lines, lambda hertz: 0.0)
    assert fast[0] == pytest.approx(120.0)
    assert fast[5] == pytest.approx(226.0)
    assert slope[5] == pytest.approx(20.0 / 1023.0)
    assert fast[3] == pytest.approx(180.0 + 3.6)     # residual interpolated
    assert slope[31] == pytest.approx(20.0 / 1023.0)


def test_band_periods_mean_of_the_pair():
    fit = np.array([0.0, 20e-12, 120e-12])
    fast, _ = model_control.band_periods(fit, 0.01e-12, {}, lambda hertz: 2e-3)
    assert fast[0] == pytest.approx(120.0 * 1.001)


def test_band_periods_bad_input():
    fit = np.array([0.0, 20e-12, 120e-12])
    with pytest.raises(ControlError, match="slower"):
        model_control.band_periods(fit, 0.01e-12, {5: (1e9, 2e9)}, lambda hertz: 0.0)
    with pytest.raises(ControlError, match="three"):
        model_control.band_periods(fit[:2], 0.01e-12, {}, lambda hertz: 0.0)


def test_stored_codes_nearest_middle():
    fast = 100.0 + 10.0 * np.arange(32)
    slope = np.full(32, 0.02)
    band, fine = model_control.stored_codes(fast, slope, 1e12 / 130.0)
    assert (band, fine) == (2, 500)
    with pytest.raises(ControlError, match="no band"):
        model_control.stored_codes(fast, slope, 1e12 / 50.0)


def test_parameter_text():
    assert model_control.parameter_text("FCW", np.int64(1047552)) == "1047552"
    assert model_control.parameter_text("KP1", np.float64(1.25e-4)) == "1.250000000000e-04"
    with pytest.raises(ControlError, match="truth"):
        model_control.parameter_text("KP1", True)
    with pytest.raises(ControlError, match="not a number"):
        model_control.parameter_text("KP1", "fast")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def test_records_garbled_or_missing():
    with pytest.raises(ControlError, match="fields"):
        model_control.read_ticks(os.path.join(CASES, "model_control_ticks_garbled.txt"))
    with pytest.raises(ControlError, match="did not finish"):
        model_control.read_events(os.path.join(CASES, "model_control_events_unfinished.txt"))
    with pytest.raises(ControlError, match="unreadable"):
        model_control.read_events(os.path.join(CASES, "model_control_events_garbled.txt"))
    with pytest.raises(ControlError, match="no such file"):
        model_control.read_ticks(os.path.join(CASES, "model_control_nothing.txt"))


# ----------------------------------------------------------------------------
# Figures of a whole run
# ----------------------------------------------------------------------------
SLOTS = [{"word": model_bench.fcw(8 + index, 0)} for index in range(8)]


def scenario(first_late, second_late):
    """Cold start at slot 7, hops to 0 and 1, each late by the given periods,
    then the reference stops."""
    targets = [SLOTS[7], SLOTS[0], SLOTS[1]]
    lengths = [400, 400, 400, 6000]
    lates = [50, first_late, second_late, 0]
    cycles, time, clock = [0.0], [500.0], 0
    for index, (length, late) in enumerate(zip(lengths, lates)):
        hertz = model_bench.target_hz(targets[min(index, 2)]["word"])
        for period in range(length):
            error = 4e-3 if period < late else 0.0
            cycles.append(cycles[-1] + hertz * T * 1e-12 * (1.0 + error))
            time.append(time[-1] + T)
    time = np.array(time)
    ticks = ticks_of(np.zeros(time.size - 1))
    ticks["time"], ticks["cycles"] = time, np.array(cycles)
    events = [("reset", [100.0]), ("cold", [time[300], 7.0]),
              ("hop", [time[400], 7.0, 0.0]), ("hop", [time[800], 0.0, 1.0]),
              ("stop", [time[1200], 1.0, 1.0]), ("last_rise", [time[1200] - 100.0]),
              ("lor", [time[1200] - 100.0 + 7 * T]), ("done", [time[-1]])]
    return ticks, events


def test_control_figures_worst_hop_either_order():
    ticks, events = scenario(100, 200)
    figures = model_bench.control_figures(ticks, events, SLOTS, [0, 1])
    assert figures["settle"]["01 0-1"] == pytest.approx(207 * T)
    assert model_control.worst(figures["settle"])[0] == "01 0-1"
    assert figures["flag"] == pytest.approx(7.0)
    assert figures["drift"] == pytest.approx(0.0, abs=1e-9)

    ticks, events = scenario(200, 100)
    figures = model_bench.control_figures(ticks, events, SLOTS, [0, 1])
    assert model_control.worst(figures["settle"]) == ("00 7-0", pytest.approx(207 * T))


def test_control_figures_hop_judged_up_to_the_ramp():
    # the second hop settles after 100 periods, and the ring leaves its
    # target again 50 periods after a ramp starts at period 1000
    ticks, events = scenario(100, 100)
    for index in range(1050, 1200):
        ticks["cycles"][index:] += model_bench.target_hz(SLOTS[1]["word"]) * T * 1e-12 * 4e-3
    figures = model_bench.control_figures(ticks, events, SLOTS, [0, 1])
    assert np.isnan(figures["settle"]["01 0-1"])
    events.insert(4, ("ramp", [ticks["time"][1000], 0.08]))
    figures = model_bench.control_figures(ticks, events, SLOTS, [0, 1])
    assert figures["settle"]["01 0-1"] == pytest.approx(107 * T)
    assert "a supply ramp never ended" in figures["faults"]


def test_control_figures_refused_hop():
    ticks, events = scenario(100, 100)
    events.insert(3, ("refused", [events[2][1][0], 9.0]))
    figures = model_bench.control_figures(ticks, events, SLOTS, [0, 1])
    assert any("refused" in fault for fault in figures["faults"])
    figures = model_bench.control_figures(ticks, events, SLOTS, [0, 1, 2])
    assert "2 of 3 hops made" in figures["faults"]


# ----------------------------------------------------------------------------
# Fractional sweep
# ----------------------------------------------------------------------------
def test_excess_record_known_tone():
    # 2 ps of time deviation at f_ref/64 on the output phase
    periods = 1024
    excess = 2.0 * np.sin(2 * np.pi * np.arange(periods + 100) / 64.0)
    time = 500.0 + T * np.arange(periods + 100)
    cycles = (time - time[0] + excess) * F0 * 1e-12
    ticks = {"time": time, "cycles": cycles}
    record = model_control.excess_record(ticks, time[49] + 1.0, 512, F0)
    assert record.size == 512
    assert record - record[0] == pytest.approx(excess[50:562] - excess[50], abs=1e-6)
    spur = model_bench.model_measure.spur_dbc(record, F0, period=64)
    assert spur["level_dbc"] == pytest.approx(20 * np.log10(np.pi * F0 * 2e-12), abs=0.01)
    assert spur["frequency_hz"] == pytest.approx(250e6 / 64)
    with pytest.raises(ControlError, match="holds"):
        model_control.excess_record(ticks, time[-100], 512, F0)


def test_sweep_spurs_worst_and_missing_words():
    periods = 2 * 512 + 64
    time = 500.0 + T * np.arange(periods)
    words = [{"word": model_bench.fcw(15, 64512), "fraction": 1024 * k} for k in (1, 2)]
    for first, second in ((1.0, 0.5), (0.5, 1.0)):
        # f_ref/32 lies on the cycles of both words, 64 and 32 periods
        excess = np.where(np.arange(periods) < 560, first, second) * \
            np.sin(2 * np.pi * np.arange(periods) / 32.0)
        cycles = (time - time[0] + excess) * F0 * 1e-12
        events = [("record", [time[10], 0.0, 24000.0]), ("record", [time[570], 1.0, 24100.0])]
        spurs, faults = model_bench.sweep_spurs({"time": time, "cycles": cycles}, events, words)
        assert not faults
        louder = "k01" if first > second else "k02"
        quieter = "k02" if louder == "k01" else "k01"
        assert spurs[louder]["level_dbc"] - spurs[quieter]["level_dbc"] == pytest.approx(
            6.02, abs=0.3)
        assert spurs["k01"]["gain"] == 24000 and spurs["k02"]["gain"] == 24100
    spurs, faults = model_bench.sweep_spurs({"time": time, "cycles": cycles}, events[:1], words)
    assert "1 of 2 words recorded" in faults


def test_sweep_spurs_on_the_word_cycle():
    # a line at f_ref/64 is a spur of k = 1 but lies off the 32-period cycle of k = 2
    periods = 2 * 512 + 64
    time = 500.0 + T * np.arange(periods)
    excess = np.sin(2 * np.pi * np.arange(periods) / 64.0) + \
        np.random.default_rng(7).normal(0.0, 0.01, periods)
    cycles = (time - time[0] + excess) * F0 * 1e-12
    words = [{"word": model_bench.fcw(15, 64512), "fraction": 1024 * k} for k in (1, 2)]
    events = [("record", [time[10], 0.0, 24000.0]), ("record", [time[570], 1.0, 24100.0])]
    spurs, faults = model_bench.sweep_spurs({"time": time, "cycles": cycles}, events, words)
    assert not faults
    assert spurs["k01"]["frequency_hz"] == pytest.approx(250e6 / 64) and not spurs["k01"]["bound"]
    assert spurs["k02"]["level_dbc"] < spurs["k01"]["level_dbc"] - 20 and spurs["k02"]["bound"]
    assert [model_bench.fraction_cycle(1024 * k) for k in (1, 2, 16, 32, 48, 63)] == \
        [64, 32, 4, 2, 4, 64]
    for fraction in (0, 65536):
        with pytest.raises(model_bench.BenchError):
            model_bench.fraction_cycle(fraction)


def test_sweep_spurs_fail_a_garbled_record():
    periods = 2 * 512 + 64
    time = 500.0 + T * np.arange(periods)
    cycles = (time - time[0] + np.sin(2 * np.pi * np.arange(periods) / 64.0)) * F0 * 1e-12
    cycles[700] = np.nan
    words = [{"word": model_bench.fcw(15, 64512), "fraction": 1024 * k} for k in (1, 2)]
    events = [("record", [time[10], 0.0, 24000.0]), ("record", [time[570], 1.0, 24100.0])]
    spurs, faults = model_bench.sweep_spurs({"time": time, "cycles": cycles}, events, words)
    assert not spurs
    assert any(fault.startswith("k02: ") and "finite" in fault for fault in faults)
    assert "0 of 2 words recorded" in faults
    cycles[700] = cycles[699] + F0 * T * 1e-12
    events[1] = ("record", [time[-300], 1.0, 24100.0])       # runs past the last tick
    spurs, faults = model_bench.sweep_spurs({"time": time, "cycles": cycles}, events, words)
    assert list(spurs) == ["k01"]
    assert any(fault.startswith("k02: ") and "holds" in fault for fault in faults)
    assert "1 of 2 words recorded" in faults


def test_sweep_spurs_refuse_a_record_that_left_lock():
    periods = 2 * 512 + 64
    time = 500.0 + T * np.arange(periods)
    cycles = (time - time[0]) * F0 * 1e-12
    state = np.full(periods, 7.0)
    state[700] = 4.0                                  # CLOSE inside the second record
    words = [{"word": model_bench.fcw(15, 64512), "fraction": 1024 * k} for k in (1, 2)]
    events = [("record", [time[10], 0.0, 24000.0]), ("record", [time[570], 1.0, 24100.0]),
              ("restart", [time[600], 1.0])]
    ticks = {"time": time, "cycles": cycles, "state": state}
    spurs, faults = model_bench.sweep_spurs(ticks, events, words)
    assert list(spurs) == ["k01"]
    assert "no settled record at k02" in faults and "1 of 2 words recorded" in faults
    spurs, faults = model_bench.sweep_spurs(ticks, events[:1] + [("unsettled", [time[570], 1.0])],
                                            words)
    assert "no settled record at k02" in faults


# ----------------------------------------------------------------------------
# Deck and log
# ----------------------------------------------------------------------------
GOOD_LOG = ("Override trtol to 100 for xspice 'A' devices\n"
            "1 : condition met: stop  when v(done) > 0.5\n"
            "tran simulation interrupted\nrun_complete\n")


def test_check_log_accepts_only_the_scenario_stop():
    good = GOOD_LOG
    model_control.check_log("run", good, 0, "run.log")
    with pytest.raises(ControlError, match="did not finish"):
        model_control.check_log("run", good.replace("condition met", "ended"), 0, "run.log")
    with pytest.raises(ControlError, match="timestep too small"):
        model_control.check_log("run", good + "doAnalyses: timestep too small\n", 0, "run.log")
    with pytest.raises(ControlError, match="interrupted"):
        model_control.check_log("run", good + "tran simulation interrupted\n", 0, "run.log")
    with pytest.raises(ControlError, match="model_control_top"):
        model_control.check_log("run", good + "model_control_top: no dco_table.txt\n", 0,
                                "run.log")
    with pytest.raises(ControlError, match="xtrtol"):
        model_control.check_log("run", good.replace("Override", "Kept"), 0, "run.log")
    with pytest.raises(ControlError, match="exit 1"):
        model_control.check_log("run", good, 1, "run.log")


def test_deck_stops_on_the_scenario_and_sets_its_options(tmp_path):
    text = model_control.deck("control", 1000, 54.1)
    assert "stop when v(done) > 0.5" in text
    assert "loop_options.sp" in text
    assert "clk_delay=54.1e-12" in text
    model_control.write_spiceinit(str(tmp_path))
    init = open(tmp_path / ".spiceinit").read()
    assert "set num_threads=1" in init and "set xtrtol=100" in init


# ----------------------------------------------------------------------------
# Control run set-up
# ----------------------------------------------------------------------------
def control_blocks():
    # a ring whose period at fine 0 rises 20 ps a band from 100 ps, 0.03 ps a
    # fine LSB in every band, with no pair step
    return {"band_fit": np.array([0.0, 20e-12, 100e-12]), "fine_slope": 0.03e-12,
            "lines": {}, "kp": {**{code: 0.0 for code in range(8)}, "gear": 0.0},
            "kp_hertz": 4e9, "count_strength": 0,
            "curve": model_bench.loop_model.linear_curve(1.5), "step": 1.5e-12,
            "divider_delay": 17e-12, "detector_delay": 54e-12, "supply_shift": 0.08}


def test_control_setup_known_codes_and_scenario():
    setup = model_bench.control_setup(control_blocks())
    slot = setup["slots"][7]                          # 15 + 63/64, 250.23 ps
    period = 1e12 / model_bench.target_hz(slot["word"])
    assert period == pytest.approx(100.0 + 20.0 * slot["band"] + 0.03 * slot["fine"], abs=0.02)
    assert abs(slot["fine"] - 511.5) <= 20.0 / 0.03 / 2 + 1
    assert len(setup["hops"]) == 65
    pairs = set(zip([model_bench.START_SLOT] + setup["hops"][:55], setup["hops"][:56]))
    assert len(pairs) == 56 and all(first != second for first, second in pairs)
    parameters = setup["parameters"]
    assert parameters["RAMP_BEFORE"] == 56
    assert parameters["KP2"] == 0.0 and parameters["KP0"] == 0.0
    assert parameters["CAL_ENABLE"] == 1 and parameters["CAL_TARGET"] == model_bench.CAL_TARGET
    assert parameters["CAL_AMPLITUDE"] == model_bench.CAL_AMPLITUDE == 1
    assert parameters["DECIDE_PS"] == pytest.approx(54.0 + model_bench.DECIDE_MARGIN_PS)
    assert parameters["NOISE_PERIODS"] > setup["periods"]


def test_transfer_setup_calibrated_or_held():
    blocks = control_blocks()
    setup = model_bench.control_setup(blocks)
    run = model_bench.transfer_setup(blocks, setup, 12, 1024)
    assert run["slot"]["word"] == model_bench.fcw(12, 1024)
    assert run["parameters"]["TRANSFER"] == 1
    assert run["parameters"]["CAL_ENABLE"] == 1
    assert run["parameters"]["START_STRENGTH"] == model_bench.START_STRENGTH
    assert run["parameters"]["CAL_WAIT_PERIODS"] == model_bench.CAL_WINDOWS * 8192
    assert run["parameters"]["NOISE_PERIODS"] > run["periods"] > 8192 * model_bench.CAL_WINDOWS

    held = model_bench.transfer_setup(blocks, setup, 12, 1024, strength=6)
    assert held["parameters"]["CAL_ENABLE"] == 0 and held["parameters"]["START_STRENGTH"] == 6
    assert held["parameters"]["CAL_WAIT_PERIODS"] == 0
    assert held["periods"] < run["periods"]
    del blocks["kp"][model_bench.START_STRENGTH]
    with pytest.raises(model_bench.BenchError, match="not known"):
        model_bench.transfer_setup(blocks, setup, 12, 1024)


def test_dither_correlation_known_patterns():
    dither = np.array([1, -1, -1, 1] * 25, float)
    # late decisions (-1) for a raised code_d follow the dither: +1
    assert model_bench.dither_correlation(-dither, dither) == pytest.approx(1.0)
    assert model_bench.dither_correlation(dither, dither) == pytest.approx(-1.0)
    # 60 of 100 follow: 0.2, and rows without dither are left out
    decisions = -dither.copy()
    decisions[:20] *= -1
    assert model_bench.dither_correlation(decisions, dither) == pytest.approx(0.6)
    decisions = np.append(-dither, [1.0] * 50)
    assert model_bench.dither_correlation(decisions, np.append(dither, [0.0] * 50)) == \
        pytest.approx(1.0)
    # amplitude 2 counts as its sign
    assert model_bench.dither_correlation(-dither, 2 * dither) == pytest.approx(1.0)
    with pytest.raises(model_bench.BenchError, match="length"):
        model_bench.dither_correlation(dither[:-1], dither)
    with pytest.raises(model_bench.BenchError, match="no dither"):
        model_bench.dither_correlation(dither, 0 * dither)
    with pytest.raises(model_bench.BenchError, match="must be"):
        model_bench.dither_correlation(0 * dither, dither)


def test_calibration_estimate_known_values():
    # N = 16, 256 codes a DCO period, code 3 (127): a = c·127/256
    word, gain = model_bench.fcw(16, 0), 256 * 128
    assert model_bench.calibration_estimate(0.5, 3, word, gain) == pytest.approx(127 / 512)
    assert model_bench.calibration_estimate(0.5, 3, word, gain, 2) == pytest.approx(127 / 1024)
    assert model_bench.calibration_estimate(0.5, 7, word // 2, gain) == pytest.approx(275 / 1024)
    with pytest.raises(model_bench.BenchError):
        model_bench.calibration_estimate(0.5, 8, word, gain)
    with pytest.raises(model_bench.BenchError):
        model_bench.calibration_estimate(0.5, 3, word, gain, 0)


# ----------------------------------------------------------------------------
# Transfer record
# ----------------------------------------------------------------------------
def edges_of(excess_ps, fine, error, state=None, band=None, target=F0):
    """Rows of a transfer record one reference period apart."""
    size = len(excess_ps)
    time = 500.0 + T * np.arange(size)
    cycles = (time - time[0] + np.asarray(excess_ps, float)) * target * 1e-12
    ones = np.ones(size)
    return {"time": time, "cycles": cycles, "period": np.arange(size) + 3.0,
            "band": ones * 5 if band is None else np.asarray(band, float),
            "fine": np.asarray(fine, float), "prop_str": ones, "drift": ones * 0,
            "state": ones * 7 if state is None else np.asarray(state, float),
            "error": np.asarray(error, float),
            "dither": np.where(np.arange(size) % 3 == 0, 1.0, -1.0)}


def test_transfer_record_aligns_fine_wander_and_decisions():
    excess = np.cumsum(np.full(20, 0.25))
    fine = np.arange(20) + 300.0
    error = np.where(np.arange(20) % 3 == 0, -2.0, 1.5)
    wander = np.arange(40) * 0.01
    record = model_control.transfer_record(edges_of(excess, fine, error), F0, wander)
    assert record["excess"] == pytest.approx(excess[:-1] - excess[0], abs=1e-6)
    assert record["fine"] == pytest.approx(fine[1:])
    assert record["wander"] == pytest.approx(wander[3:22])
    assert list(record["decisions"][:3]) == [1.0, -1.0, -1.0]
    with pytest.raises(ControlError, match="wander index"):
        model_control.transfer_record(edges_of(excess, fine, error), F0, wander[:10])


def test_transfer_figures_known_loop():
    # a first-order loop: each decision moves the excess time by -beta, half
    # after its edge, against white wander, so the fitted gains are known
    rng = np.random.default_rng(7)
    periods, beta, gamma = 4096, 0.5, -0.02
    wander = rng.normal(0.0, 0.3, periods + 10)
    fine = 300 + (np.arange(periods + 2) // 50) % 7
    x, decisions, excess, errors = 0.0, [1.0, 1.0], [], []
    for k in range(periods):
        error = -x + rng.normal(0.0, 0.5)
        errors.append(error)
        excess.append(x)
        decisions.append(1.0 if error < 0 else -1.0)
        x += (-0.5 * beta * (decisions[-1] + decisions[-2]) + 0.5 * (wander[k] + wander[k + 1])
              + gamma * (0.5 * (fine[k + 1] + fine[k + 2]) - 303))
    edges = edges_of(excess, fine[:periods], errors)
    edges["period"] = np.arange(periods, dtype=float)
    figures = model_bench.transfer_figures(edges, F0, wander, shift=30)
    assert figures["phase_step"] == pytest.approx(-beta, rel=0.05)
    assert figures["share"] == pytest.approx(0.5, abs=0.05)
    assert figures["fine_step"] == pytest.approx(gamma, rel=0.1)
    assert figures["bandwidth"] > 0 and figures["drift_share"] == 0.0
    bandwidth, _ = model_bench.model_measure.bandwidth(figures["gain"], -beta, 0.5, gamma, 30)
    assert figures["bandwidth"] == pytest.approx(bandwidth, rel=0.1)


@pytest.mark.parametrize("first", [True, False])
def test_closed_stretch_picks_the_longest_either_order(first):
    state = [7] * 30 + [4] * 10 + [6] * 20 if first else [6] * 20 + [4] * 10 + [7] * 30
    edges = edges_of(np.zeros(60), np.zeros(60), np.ones(60), state=state)
    closed = model_control.closed_stretch(edges)
    assert closed["time"].size == 30
    assert set(closed["state"]) == {7}


def test_transfer_figures_band_change_or_slip_gives_no_bandwidth():
    rng = np.random.default_rng(3)
    error = rng.normal(0.0, 2.0, 200)
    band = [5] * 100 + [6] * 100
    figures = model_bench.transfer_figures(edges_of(np.zeros(200), np.zeros(200), error,
                                                    band=band), F0, np.zeros(300))
    assert figures["bandwidth"] == 0.0 and figures["bands"] == [5, 6]
    state = [4] * 120 + [7] * 80
    figures = model_bench.transfer_figures(edges_of(np.zeros(200), np.zeros(200), error,
                                                    state=state), F0, np.zeros(300))
    assert figures["bandwidth"] == 0.0 and figures["closed_periods"] == 80


def test_edges_garbled_or_missing():
    with pytest.raises(ControlError, match="fields"):
        model_control.read_edges(os.path.join(CASES, "model_control_edges_garbled.txt"))
    with pytest.raises(ControlError, match="apart"):
        model_control.read_edges(os.path.join(CASES, "model_control_edges_gap.txt"))
    with pytest.raises(ControlError, match="no such file"):
        model_control.read_edges(os.path.join(CASES, "model_control_nothing.txt"))


def test_calibration_values_are_the_logic_reset_values():
    text = open(os.path.join(ROOT, "rtl", "parterre_control.sv")).read()
    ladder = re.search(r"KP_LADDER\s*=\s*\{([^}]*)\}", text).group(1)
    codes = [int(value) for value in re.findall(r"9'd(\d+)", ladder)]
    assert tuple(reversed(codes)) == model_bench.CAL_LADDER
    for name in ("CAL_TARGET", "CAL_HYSTERESIS", "CAL_AMPLITUDE"):
        value = re.search(r"%s\s*=\s*\d+'d(\d+)" % name, text).group(1)
        assert int(value) == getattr(model_bench, name), name
