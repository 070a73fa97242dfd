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


def test_stored_gain_known_answers():
    assert model_bench.stored_gain(500e-12, 1.0e-12) == 64000
    assert model_bench.stored_gain(250e-12, 1.0e-12) == 32000


@pytest.mark.parametrize("step_ps", [0.978, 0.9, 0.5])
def test_stored_gain_is_held_at_the_logic_largest(step_ps):
    # 65440, 71111 and 128000 unbounded, the last two past 16 bits
    assert model_bench.stored_gain(500e-12, step_ps * 1e-12) == model_bench.GAIN_MAX


def test_window_step_of_a_short_pair_takes_the_largest_word():
    curve = loop_model.linear_curve(0.8)
    step, window = model_bench.window_step(curve, 500e-12, 1.5e-12)
    assert window == dtc_map.window(model_bench.GAIN_MAX)
    assert step == pytest.approx(0.8e-12, rel=1e-9)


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
    with pytest.raises(model_bench.BenchError, match="no divider edge"):
        model_bench.divider_delay(data, VDD, 0.0, 5e-9)


def test_divider_delay_from_one_edge():
    time = np.arange(0, 8e-9, 1e-12)
    dco = np.arange(0.5e-9, 7.5e-9, 250e-12)
    data = {"time": time, "v(to_mmd)": square(time, dco, 120e-12),
            "v(div_out)": square(time, [dco[19] + 18e-12], 2e-9)}
    assert model_bench.divider_delay(data, VDD, 2e-9, 7e-9) == pytest.approx(18e-12, abs=1.5e-12)

    # an edge before the window is not counted
    with pytest.raises(model_bench.BenchError, match="no divider edge"):
        model_bench.divider_delay(data, VDD, 6e-9, 7e-9)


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
# Ring counts
# ----------------------------------------------------------------------------
def window(start, period, periods, drift=0.0):
    """Rising edges of a ring whose period grows by drift (s a s) from start."""
    edges, time = [start], start
    for _ in range(periods):
        time += period * (1.0 + drift * (time - start))
        edges.append(time)
    return np.array(edges)


KP_CODES = {0: 62e-6, 7: 262e-6}
KP_GEAR = 1160e-6                    # gear on top of code 0


def kp_plan(codes=KP_CODES, kp_gear=KP_GEAR, drift=0.0, windows=model_bench.KP_WINDOWS):
    """Kp windows of a ring at 4 GHz whose frequency falls by drift a second."""
    f0, plan, time = 4e9, [], 10e-9
    for index, (key, up, cycles) in enumerate(windows):
        kp = kp_gear if key == "gear" else codes[key]
        periods = 8 * cycles
        centre = time + 0.5 * periods / f0
        hertz = f0 * (1.0 + (0.5 if up else -0.5) * kp) * (1.0 - drift * centre)
        plan.append({"tag": ("kp", key, up, index), "periods": periods, "band": 5, "fine": 295,
                     "edges": time + np.arange(periods + 1) / hertz})
        time += (0.5e-9 if up else 2e-9) + periods / hertz
    return plan


@pytest.mark.parametrize("drift", [0.0, 2e-6 / 1e-9, -2e-6 / 1e-9])
def test_kp_table_takes_out_the_drift(drift):
    table, middle, measured = model_bench.kp_table(kp_plan(drift=drift))
    for code, kp in KP_CODES.items():
        assert table[code] == pytest.approx(kp, rel=0.02)
    assert table["gear"] == pytest.approx(KP_GEAR, rel=0.1)
    assert measured == pytest.approx(-drift, rel=0.1, abs=1e-3)
    assert middle == pytest.approx(4e9, rel=1e-3)


def test_kp_table_drift_would_bias_a_plain_pair():
    plan = kp_plan(drift=2e-6 / 1e-9)
    step, _, _ = model_bench.measure.proportional_step(plan[2]["edges"], plan[3]["edges"],
                                                       min_periods=8)
    assert abs(step - KP_CODES[0]) > 5e-6


def test_kp_table_bad_plans():
    plan = kp_plan()
    with pytest.raises(model_bench.BenchError, match="up windows around one down"):
        model_bench.kp_table(plan[:3] + plan[4:])
    with pytest.raises(model_bench.BenchError, match="count strength"):
        model_bench.kp_table(plan[:2])
    plan[3]["edges"] = plan[3]["edges"][:3]
    with pytest.raises(ValueError, match="periods"):
        model_bench.kp_table(plan)


def test_hold_ladder_follows_the_design_shape():
    # ends at the design values give the design ladder back
    design = model_bench.DESIGN_LADDER
    ladder = model_bench.hold_ladder({0: design[0] * 1e-6, 7: design[7] * 1e-6})
    assert [ladder[code] * 1e6 for code in range(8)] == pytest.approx(list(design))

    # ends at twice the design and 10 ppm up: code 4 lies at its share of the span
    ladder = model_bench.hold_ladder({0: 132e-6, 7: 532e-6})
    share = (design[4] - design[0]) / (design[7] - design[0])
    assert ladder[4] == pytest.approx(132e-6 + share * 400e-6)
    assert ladder[0] == pytest.approx(132e-6) and ladder[7] == pytest.approx(532e-6)
    with pytest.raises(model_bench.BenchError, match="code 7"):
        model_bench.hold_ladder({0: 61e-6})


def test_scaled_ladder_through_one_code():
    design = model_bench.DESIGN_LADDER
    ladder = model_bench.scaled_ladder({2: 2 * design[2] * 1e-6}, 2)
    assert [ladder[code] * 1e6 for code in range(8)] == pytest.approx([2 * d for d in design])
    with pytest.raises(model_bench.BenchError, match="code 2"):
        model_bench.scaled_ladder({0: 61e-6, 7: 261e-6}, 2)


@pytest.mark.parametrize("drift", [0.0, 2e-6 / 1e-9])
def test_kp_table_at_the_spur_count_strength(drift):
    codes = {2: 101e-6}
    plan = kp_plan(codes=codes, kp_gear=1260e-6, drift=drift,
                   windows=model_bench.SPUR_KP_WINDOWS)
    table, middle, measured = model_bench.kp_table(plan, 2)
    assert table[2] == pytest.approx(101e-6, rel=0.02)
    assert table["gear"] == pytest.approx(1260e-6, rel=0.1)
    assert measured == pytest.approx(-drift, rel=0.1, abs=1e-3)
    with pytest.raises(model_bench.BenchError, match="count strength 0"):
        model_bench.kp_table(plan, 0)


def test_kp_scale_switch(monkeypatch):
    assert model_bench.kp_scale(2e9, 4e9) == 1.0
    monkeypatch.setattr(model_bench, "KP_FOLLOWS_FREQUENCY", True)
    assert model_bench.kp_scale(2e9, 4e9) == pytest.approx(0.5)


def test_ring_plan_counts_kp_first_and_the_supply_last():
    plan = model_bench.ring_plan("tt", "model", {"2000": 15, "3996": 5}, 5, 295)
    tags = [item["tag"][0] for item in plan]
    assert tags[:len(model_bench.KP_WINDOWS)] == ["kp"] * len(model_bench.KP_WINDOWS)
    assert tags[-1] == "supply" and tags.count("line") == 2 and tags.count("table") == 2
    assert [item["band"] for item in plan if item["tag"][0] == "table"] == [0, 15]
    assert plan[0]["settle"] == model_bench.START_SETTLE
    assert all(item["length"] > item["settle"] + item["periods"] * 0.1e-9 for item in plan)
    spur = model_bench.ring_plan("tt", "spur", {"2000": 15, "3996": 5}, 5, 295)
    assert "supply" not in [item["tag"][0] for item in spur]
    with pytest.raises(model_bench.BenchError, match="no ring count plan"):
        model_bench.ring_plan("tt", "lock", {"2000": 15, "3996": 5}, 5, 295)

    # the spur bench counts its hold code and the gear on top of it, and
    # holds that code in the line and band counts
    assert [item["strength"] for item in spur if item["tag"][0] == "kp"] == [10, 10, 2, 2, 2]
    assert {item["strength"] for item in spur if item["tag"][0] != "kp"} == {2}

    # the model bench keeps the earlier windows, the spur bench's hold its
    # periods on a period 5 % long with 1.5 to spare
    period = 1.05 / model_bench.target_hz(model_bench.fcw(15, 64512))
    for item in plan[:len(model_bench.KP_WINDOWS)]:
        assert item["length"] - item["settle"] == pytest.approx(
            1.1 * (item["periods"] + 2) * period)
    for item in spur[:len(model_bench.SPUR_KP_WINDOWS)]:
        inside = item["length"] - item["settle"] - 50e-12
        assert (item["periods"] + 1) * period / 1.05 < inside < (item["periods"] + 2) * period

    # the gear bit sits above code 0, and every strength change settles first
    assert [item["strength"] for item in plan if "gear" in item["tag"]] == [8, 8]
    assert {item["strength"] for item in plan if item["tag"][0] == "kp"} >= {8, 0, 7}
    kp = [item for item in plan if item["tag"][0] == "kp"]
    for before, after in zip(kp[:-1], kp[1:]):
        if before["strength"] != after["strength"]:
            assert after["settle"] == model_bench.STRENGTH_SETTLE


def test_divider_deck_drives_the_buffer_and_divider_alone(monkeypatch):
    monkeypatch.setattr(model_bench.loop, "includes", lambda env: "* includes")
    text = model_bench.divider_deck({}, ".ic v(xpll.xmmd.x)=0.1")
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt core_divider"))
    instance = next(line for line in text.splitlines() if line.startswith("xpll"))
    assert "mod4 mod3 mod2 mod1 mod0" in subckt and "mod4 mod3 mod2 mod1 mod0" in instance
    assert len(instance.split()) - 2 == len(subckt.split()) - 2
    assert "xmmd" in text and "xdco " not in text and "xswitch" not in text
    assert "sin({vdd/2} {vdd/2} 4e+09" in text and ".ic v(xpll.xmmd.x)=0.1" in text

    # modulus 8: only mod3 is driven high, through an inverter from ground
    drivers = [line.split() for line in text.splitlines() if line.startswith("xmod")]
    assert sorted(words[4] for words in drivers if words[3] == "0") == ["mod3"]
    assert "tran %s %g uic" % (model_bench.STEP_MAX, model_bench.DIVIDER_STOP) in text


def test_dtc_deck_runs_at_the_dtc_bench_settings(monkeypatch):
    monkeypatch.setattr(model_bench.loop, "includes", lambda env: "* includes")
    monkeypatch.setattr(model_bench, "mismatched_cells", lambda env: "* cells")
    text = model_bench.dtc_deck({}, "* ic")
    assert ".options trtol=7" in text and "\ntran 20p " in text
    assert "\ntran 10p " in model_bench.dtc_deck({}, "* ic", "10p")


def test_uncounted_strengths_of_a_control_run():
    events = [("reset", [1.0]), ("strength", [5.0, 2.0]), ("strength", [9.0, 3.0]),
              ("hop", [12.0, 0.0, 1.0])]
    assert model_bench.uncounted_strengths(events, [2]) == [3]
    assert model_bench.uncounted_strengths(events, [2, 3]) == []
    assert model_bench.uncounted_strengths(events[:1], [2]) == []
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.uncounted_strengths([("strength", [5.0])], [2])


def test_ring_deck_without_the_divider_loads_the_buffer_with_capacitors(monkeypatch):
    monkeypatch.setattr(model_bench.loop, "includes", lambda env: "* includes")
    segments = [(5, 295, True, 8, 2e-9), (5, 295, False, 7, 2e-9)]
    text = model_bench.ring_deck({}, "", segments, 0.0, "ring")
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt core_count"))
    instance = next(line for line in text.splitlines() if line.startswith("xpll"))
    assert "mod0" not in subckt and "div_out" not in subckt
    assert len(instance.split()) - 2 == len(subckt.split()) - 2
    assert "xmmd" not in text and "xswitch" not in text
    assert "cmmd to_mmd vss 3f" in text and "cswitch to_switch vss 4f" in text
    assert "v(div_out)" not in text


def test_ring_fit_known_ring():
    # period 100 ps + 20 ps a band + 0.03 ps a fine LSB
    plan = kp_plan() + [
        {"tag": ("table", 15), "band": 15, "fine": 0},
        {"tag": ("line", "3996", 0), "band": 5, "fine": 0},
        {"tag": ("line", "3996", 1023), "band": 5, "fine": 1023},
        {"tag": ("table", 0), "band": 0, "fine": 0}, {"tag": ("table", 24), "band": 24, "fine": 0}]
    for item in plan[len(model_bench.KP_WINDOWS):]:
        period = 100e-12 + 20e-12 * item["band"] + 0.03e-12 * item["fine"]
        item["edges"] = 1e-9 + period * np.arange(5)
    ring = model_bench.ring_fit(plan, 30e-12)
    assert np.polyval(ring["band_fit"], 10) == pytest.approx(300e-12, rel=1e-6)
    assert ring["fine_slope"] == pytest.approx(0.03e-12, rel=1e-6)
    assert list(ring["lines"]) == ["3996"] and ring["lines"]["3996"]["band"] == 5
    assert ring["kp"][0] == pytest.approx(KP_CODES[0], rel=0.02)
    assert ring["kp"][7] == pytest.approx(KP_CODES[7], rel=0.02)
    assert sorted(key for key in ring["kp"] if key != "gear") == list(range(8))
    assert ring["kp"]["gear"] == pytest.approx(KP_GEAR - KP_CODES[0], rel=0.1)
    assert ring["divider_delay"] == 30e-12
    assert "supply_shift" not in ring


def test_ring_fit_of_the_spur_plan():
    design = model_bench.DESIGN_LADDER
    plan = kp_plan(codes={2: 101e-6}, kp_gear=1260e-6, windows=model_bench.SPUR_KP_WINDOWS)
    plan += [{"tag": ("table", 15), "band": 15, "fine": 0},
             {"tag": ("line", "3996", 0), "band": 5, "fine": 0},
             {"tag": ("line", "3996", 1023), "band": 5, "fine": 1023},
             {"tag": ("table", 0), "band": 0, "fine": 0}]
    for item in plan[len(model_bench.SPUR_KP_WINDOWS):]:
        period = 100e-12 + 20e-12 * item["band"] + 0.03e-12 * item["fine"]
        item["edges"] = 1e-9 + period * np.arange(5)
    ring = model_bench.ring_fit(plan, 30e-12, 2)
    assert ring["kp"][2] == pytest.approx(101e-6, rel=0.02)
    assert ring["kp"][7] == pytest.approx(101e-6 * design[7] / design[2], rel=0.02)
    assert ring["kp"]["gear"] == pytest.approx(1260e-6 - 101e-6, rel=0.1)
    assert ring["count_strength"] == 2


def test_divider_delay_known_signal():
    time = np.arange(0, 60e-9, 1e-12)
    data = {"time": time, "v(to_mmd)": square(time, np.arange(10e-9, 50e-9, 250e-12), 1e-10),
            "v(div_out)": square(time, np.arange(10e-9, 50e-9, 2e-9) + 30e-12, 1e-9)}
    assert model_bench.divider_delay(data, VDD, 10e-9, 50e-9) == pytest.approx(30e-12, abs=1.5e-12)
    late = dict(data, **{"v(div_out)": square(time, np.arange(10e-9, 50e-9, 2e-9) + 70e-12, 1e-9)})
    assert model_bench.divider_delay(late, VDD, 10e-9, 50e-9) == pytest.approx(70e-12, abs=1.5e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.divider_delay(data, VDD, 55e-9, 58e-9)


def test_line_code_meets_the_target():
    line = {"band": 5, "fast": 1 / 240e-12, "slow": 1 / 270e-12}
    assert model_bench.line_code(line, 1 / 255e-12, 0.0) == pytest.approx(511.5)
    assert model_bench.line_code(line, 1 / 230e-12, 0.0) < 0


def test_kp_parameters_every_code_and_the_gear():
    kp = {code: (61 + 20 * code) * 1e-6 for code in range(8)}
    kp["gear"] = 1100e-6
    values = model_bench.kp_parameters({"kp": kp, "kp_hertz": 4e9})
    assert values == {**{"KP%d" % code: kp[code] for code in range(8)}, "KP_GEAR": 1100e-6,
                      "KP_HZ": 0.0}
    del kp[3]
    with pytest.raises(model_bench.BenchError, match="code 3"):
        model_bench.kp_parameters({"kp": kp, "kp_hertz": 4e9})
    with pytest.raises(model_bench.BenchError, match="not known"):
        model_bench.kp_at({"kp": {"gear": 1e-3}, "kp_hertz": 4e9}, 1, 4e9)


# ----------------------------------------------------------------------------
# Jitter from the noise budget
# ----------------------------------------------------------------------------
def test_budget_ring_from_the_corner_sizes():
    f0 = model_bench.noise_budget.N_RATIO * 250e6
    for corner, sizes in model_bench.noise_budget.CORNER_WANDER.items():
        ring = model_bench.budget_ring(corner)
        white = model_bench.noise_budget.wander_ps(ring["white_coefficient"] / 1e12, f0, 1e6)
        assert white == pytest.approx(sizes["white_ps"], rel=1e-6)
        assert ring["flicker_coefficient"] == sizes["flicker"]

    # a ring run at half the frequency is scaled up by four in L
    run = {"f0_hz": f0 / 2, "white_coefficient": 1.0, "flicker_coefficient": 2.0}
    assert model_bench.budget_ring("tt", run) == {"white_coefficient": pytest.approx(4.0),
                                                  "flicker_coefficient": pytest.approx(8.0)}


def test_model_residue_less_the_floor():
    assert model_bench.model_residue({"error_rms": 1.5}, 0.9) == pytest.approx(1.2)
    assert model_bench.model_residue({"error_rms": 0.9}, 1.5) == 0.0
    with pytest.raises(model_bench.BenchError, match="error rms"):
        model_bench.model_residue({"error_rms": float("nan")}, 1.0)


def test_jitter_loop_of_a_fitted_run():
    figures = {"phase_step": -0.2, "gain": 0.6, "share": 0.48, "fine_step": -0.5,
               "bandwidth": 5e6}
    loop = model_bench.jitter_loop(figures)
    assert loop["phase_step"] == pytest.approx(-0.2e-12)
    assert loop["gain"] == pytest.approx(0.6e12)
    assert loop["fine_step"] == pytest.approx(-0.5e-12)
    assert loop["share"] == 0.48 and loop["shift"] == model_bench.SHIFT
    with pytest.raises(model_bench.BenchError, match="gain"):
        model_bench.jitter_loop({**figures, "gain": float("nan")})
    with pytest.raises(model_bench.BenchError, match="bandwidth"):
        model_bench.jitter_loop({**figures, "bandwidth": 0.0})


class Stop(Exception):
    pass


def dtc_runs(monkeypatch, failures):
    """Steps of the DTC runs when the first runs fail with the given errors."""
    steps = []

    def ngspice(run_dir, name, deck):
        steps.append(deck.split("\ntran ")[1].split()[0])
        if len(steps) <= len(failures):
            model_bench.loop.CPU[name + "_failed"] = (2.0, {})
            raise model_bench.loop.BenchError("dtc_pair failed (%s)" % failures[len(steps) - 1])

    def stop(path):
        raise Stop()

    monkeypatch.setattr(model_bench.loop, "ngspice", ngspice)
    monkeypatch.setattr(model_bench.measure, "read_wrdata", stop)
    monkeypatch.setattr(model_bench, "dtc_deck", lambda env, ic, step: "* deck\ntran %s 1n" % step)
    monkeypatch.setattr(model_bench.loop, "CPU", {})
    return steps


def test_dtc_pair_reruns_after_an_abort(monkeypatch):
    steps = dtc_runs(monkeypatch, ["timestep too small"])
    with pytest.raises(Stop):
        model_bench.dtc_pair({}, "", "* ic")
    assert steps == ["20p", "10p"] and "dtc_pair_20p" in model_bench.loop.CPU


def test_dtc_pair_fails_on_other_errors_and_a_second_abort(monkeypatch):
    steps = dtc_runs(monkeypatch, ["exit 1"])
    with pytest.raises(model_bench.loop.BenchError, match="exit 1"):
        model_bench.dtc_pair({}, "", "* ic")
    assert steps == ["20p"]
    steps = dtc_runs(monkeypatch, ["timestep too small", "timestep too small"])
    with pytest.raises(model_bench.loop.BenchError, match="timestep too small"):
        model_bench.dtc_pair({}, "", "* ic")
    assert steps == ["20p", "10p"]
