# ============================================================================
# test_model_bench.py  -  block fits of the model bench
# ============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402

from parterre import dtc_map, loop_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 0.7


# ----------------------------------------------------------------------------
# DTC pair
# ----------------------------------------------------------------------------
def test_pair_curve_linear_through_and_beyond():
    codes = np.array([64.0, 128.0, 255.0, 448.0])
    curve = model_bench.pair_curve(codes, 1.5 * (codes - 255.5))
    assert curve == pytest.approx(1.5 * (np.arange(512) - 255.5), abs=1e-9)


def test_pair_curve_keeps_a_carry_step():
    codes = np.array([64.0, 127.0, 128.0, 448.0])
    delays = 1.5 * (codes - 255.5)
    delays[2:] += 1.0                                # 1 ps step at the 127/128 carry
    curve = model_bench.pair_curve(codes, delays)
    assert curve[128] - curve[127] == pytest.approx(2.5, abs=1e-9)
    assert curve[300] - curve[299] == pytest.approx(1.5, abs=1e-9)


def test_pair_curve_bad_input():
    with pytest.raises(model_bench.BenchError):
        model_bench.pair_curve([128.0, 64.0], [1.0, 2.0])
    with pytest.raises(model_bench.BenchError):
        model_bench.pair_curve([64.0, 128.0], [1.0])


@pytest.mark.parametrize("step_ps", [1.2, 2.4])
def test_window_step_linear(step_ps):
    curve = loop_model.linear_curve(step_ps)
    step, window = model_bench.window_step(curve, 500e-12, 1.5e-12)
    assert step == pytest.approx(step_ps * 1e-12, rel=1e-9)
    assert window == dtc_map.window(dtc_map.gain_word(500e-12, step_ps * 1e-12))


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
def test_choose_band_middle_of_range():
    fit = np.array([0.0, 20e-12, 120e-12])           # period 120 ps + 20 ps a band
    slope = 30e-12 / 1023.0                          # 30 ps over the fine range
    band, code = model_bench.choose_band(fit, slope, 1.0 / 235e-12)
    assert band == 5                                 # 235 ps is band 5 at mid range
    assert code == pytest.approx(511.5, abs=1e-6)
    band, code = model_bench.choose_band(fit, slope, 1.0 / 231e-12)
    assert band == 5 and code == pytest.approx(11 / 30 * 1023, abs=1e-6)
    band, code = model_bench.choose_band(fit, slope, 1.0 / 224e-12)
    assert band == 4 and code == pytest.approx(24 / 30 * 1023, abs=1e-6)


def test_choose_band_out_of_reach():
    fit = np.array([0.0, 20e-12, 120e-12])
    with pytest.raises(model_bench.BenchError, match="no band"):
        model_bench.choose_band(fit, 30e-12 / 1023.0, 1.0 / 100e-12)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------
def square(time, edges, width):
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = VDD
    return level


def test_divider_delay_known():
    time = np.arange(0, 20e-9, 1e-12)
    dco = np.arange(1e-9, 19e-9, 250e-12)
    div = dco[::16] + 37e-12
    data = {"time": time, "v(to_mmd)": square(time, dco, 120e-12),
            "v(div_out)": square(time, div, 2e-9)}
    delay = model_bench.divider_delay(data, VDD, 0.0, 20e-9)
    assert delay == pytest.approx(37e-12, abs=1.5e-12)


def test_divider_delay_needs_edges():
    time = np.arange(0, 5e-9, 1e-12)
    data = {"time": time, "v(to_mmd)": square(time, [1e-9], 1e-10),
            "v(div_out)": np.zeros_like(time)}
    with pytest.raises(model_bench.BenchError, match="divider edges"):
        model_bench.divider_delay(data, VDD, 0.0, 5e-9)


def test_detector_delay_known():
    time = np.arange(0, 16e-9, 1e-12)
    clock = square(time, [2e-9, 6e-9, 10e-9, 14e-9], 2e-9)
    up = square(time, [2e-9 + 23e-12], 8e-9)          # moves at 2 ns + 23 ps and 10 ns + 23 ps
    data = {"time": time, "v(xpll.clk_retime)": clock, "v(xpll.prop_up)": up,
            "v(xpll.prop_dn)": VDD - up}
    assert model_bench.detector_delay(data, VDD) == pytest.approx(23e-12, abs=1.5e-12)


def test_detector_delay_without_moves():
    time = np.arange(0, 8e-9, 1e-12)
    data = {"time": time, "v(xpll.clk_retime)": square(time, [2e-9], 2e-9),
            "v(xpll.prop_up)": np.zeros_like(time), "v(xpll.prop_dn)": np.full_like(time, VDD)}
    with pytest.raises(model_bench.BenchError, match="never moved"):
        model_bench.detector_delay(data, VDD)


# ----------------------------------------------------------------------------
# Mismatch draw
# ----------------------------------------------------------------------------
def test_offsets_scale_with_fins():
    lines = [".subckt vsdtc a b", "N1 a b b b nmos_lvt nfin=4", "N2 a b b b pmos_lvt nfin=16",
             ".ends"]
    out = model_bench.with_offsets(lines, "vsdtc_ref", np.random.default_rng(1), 0.02)
    assert out[0].split()[1] == "vsdtc_ref"
    draws = np.random.default_rng(1).standard_normal(2)
    assert float(out[1].split("delvtrand=")[1]) == pytest.approx(0.01 * draws[0], rel=1e-5)
    assert float(out[2].split("delvtrand=")[1]) == pytest.approx(0.005 * draws[1], rel=1e-5)


def test_offsets_need_fins():
    with pytest.raises(model_bench.BenchError, match="nfin"):
        model_bench.with_offsets([".subckt c a", "N1 a a a a nmos_lvt", ".ends"], "c2",
                                 np.random.default_rng(1), 0.02)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def test_garbled_trace_fails():
    with pytest.raises(loop_model.ModelError, match="fields"):
        loop_model.read_trace(os.path.join(CASES, "model_edges_garbled.txt"))


def test_short_run_fails():
    with pytest.raises(loop_model.ModelError, match="ends"):
        loop_model.read_run(os.path.join(CASES, "model_run_short.txt"), 4)


def test_period_edges_skip_the_start_glitch():
    starts = 0.4e-9 + 4e-9 * np.arange(3)
    edges = np.array([0.01e-9, 0.7e-9, 4.75e-9, 8.8e-9])
    found = model_bench.period_edges(edges, starts, "ref_dly")
    assert found == pytest.approx([0.7e-9, 4.75e-9, 8.8e-9])
    with pytest.raises(model_bench.BenchError, match="no ref_dly edge"):
        model_bench.period_edges(edges[:3], starts, "ref_dly")


# ----------------------------------------------------------------------------
# Setting presets
# ----------------------------------------------------------------------------
def blocks(kp_high):
    return {"middle_high": 4.0e9, "kp_high": kp_high, "step": 1.5e-12,
            "curve": loop_model.linear_curve(1.5)}


@pytest.mark.parametrize("kp_high", [[60e-6, 130e-6, 780e-6, 830e-6],
                                     [130e-6, 60e-6, 780e-6, 830e-6]])
def test_setting_presets_known(kp_high):
    word = model_bench.fcw(8, 0)                     # 2.0 GHz, half the band's frequency
    up = 1.0 + kp_high[1] / 4.0                      # prop_up held at strength 1, Kp halved
    line = {"band": 15, "fast": 2.1e9 * up, "slow": 1.9e9 * up}
    presets, tuning, kp, setting = model_bench.setting_presets(blocks(kp_high), line, "2000",
                                                               word)
    # strength 2 is not counted and reaches the model as 0
    assert kp == pytest.approx([value / 2 if strength != 2 else 0.0
                                for strength, value in enumerate(kp_high)])
    period = 1 / 2.1e9 + (1 / 1.9e9 - 1 / 2.1e9) * setting["fine"] / 1023
    assert period == pytest.approx(1 / 2.0e9, rel=1e-12)
    assert presets["FINE_PRESET"] == int(setting["fine"])
    assert presets["DTC_GAIN"] == dtc_map.gain_word(500e-12, 1.5e-12)
    assert tuning["t_fast"] + tuning["t_fine"] * setting["fine"] == pytest.approx(500.0)


@pytest.mark.parametrize("order", [(100e-6, 150e-6), (150e-6, 100e-6)])
def test_setting_presets_hold_nearest(order):
    kp_high = [order[0] * 2, order[1] * 2, 1e-3, 1.1e-3]   # halved at 2 GHz
    line = {"band": 15, "fast": 2.1e9, "slow": 1.9e9}
    _, _, kp, setting = model_bench.setting_presets(blocks(kp_high), line, "2000",
                                                    model_bench.fcw(8, 0))
    assert setting["hold"] == (0 if order[0] == 100e-6 else 1)
    assert kp[setting["hold"]] == pytest.approx(min(order, key=lambda v: abs(v - 1.2e-4)))


def test_model_kp_refuses_an_uncounted_strength(monkeypatch):
    monkeypatch.setattr(model_bench, "ACQ_STR", 2)
    with pytest.raises(model_bench.BenchError, match="not counted"):
        model_bench.model_kp([60e-6, 130e-6, float("nan"), 830e-6])


def test_setting_presets_out_of_bank():
    line = {"band": 15, "fast": 2.3e9, "slow": 2.1e9}
    with pytest.raises(model_bench.BenchError, match="outside the bank"):
        model_bench.setting_presets(blocks([60e-6, 130e-6, 780e-6, 830e-6]), line, "2000",
                                    model_bench.fcw(8, 0))
