# ============================================================================
# test_dco_post.py  -  DCO band table, Kp and fine carry figures
# ============================================================================

import importlib.util
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("dco_post", os.path.join(ROOT, "benches", "dco_post.py"))
dco_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_post)

KP_4GHZ = {"str0": 0.55e-4, "str4": 1.3e-4, "str7": 2.6e-4, "gear": 11e-4}
KP_2GHZ = {"str0": 0.50e-4, "str4": 1.2e-4, "str7": 2.5e-4, "gear": 10e-4}
CENTRE_4GHZ = 3.99e9
BAND_4GHZ = 12
BAND_2GHZ = 29


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Synthetic run folder
# ----------------------------------------------------------------------------

def band_frequencies(band):
    """Bands 8.0 GHz down in 4 % steps, each with an 8 % fine range."""
    centre = CENTRE_4GHZ * 0.96 ** (band - BAND_4GHZ)
    return centre * 1.04, centre * 0.96


def write_wave(path, pieces, samples=16):
    """A sampled triangle wave through each (t_start, t_stop, frequency) piece."""
    times, phases = [], []
    phase = 0.0
    for start, stop, frequency in pieces:
        count = int((stop - start) * frequency * samples)
        t = start + np.arange(count) / (frequency * samples)
        times.append(t)
        phases.append(phase + (t - start) * frequency)
        phase += (stop - start) * frequency
    t = np.concatenate(times)
    cycle = np.concatenate(phases) % 1.0
    v = 0.7 * np.abs(2 * cycle - 1)
    with open(path, "w") as handle:
        handle.write(" time             v(dco_clk)\n")
        for pair in zip(t, v):
            handle.write(" %.12e %.9e\n" % pair)


def held_pieces(lines, name, kps, centre, start, length, windows, drift=0.0, offset_ppm=None):
    """Held windows of the given length from start, one per schedule entry."""
    pieces = []
    for index, (setting, decision) in enumerate(dco_post.WINDOWS[:windows]):
        sign = 0.5 if decision == "up" else -0.5
        offset = 1e-6 * (offset_ppm or {}).get(setting, 0)
        frequency = centre * (1 + sign * kps[setting] + drift * index + offset)
        begin = start + index * length
        pieces.append((begin, begin + length, frequency))
        lines.append(f"segment {name} window{index} {begin + 1e-9} {begin + length}")
    return pieces


def write_run(folder, carry_ps=(0.3, -0.2, 0.1, -0.4), drift=0.0, late_bit=None,
              offset_ppm=None, kp_4ghz=KP_4GHZ, kp_2ghz=KP_2GHZ):
    lines = ["schedule"]
    for band in range(dco_post.BANDS):
        f0, f1023 = band_frequencies(band)
        name = f"dco_band_{band}"
        write_wave(os.path.join(folder, name), [(0, 3e-9, f0), (3e-9, 6e-9, f1023)])
        lines.append(f"segment {name} fine0 0.2e-9 2.9e-9")
        lines.append(f"segment {name} fine1023 3.2e-9 5.9e-9")
    lines.append(f"band4ghz {BAND_4GHZ}")
    lines.append(f"band2ghz {BAND_2GHZ}")

    # held windows of 12 ns, then carry segments of 4 ns
    pieces = held_pieces(lines, "dco_kp.txt", kp_4ghz, CENTRE_4GHZ, 0.0, 12e-9,
                         len(dco_post.WINDOWS), drift, offset_ppm)

    # a phase step is a short burst at another frequency just after a switch
    start = 9 * 12e-9
    lsb = 1e-4
    codes = [400, 511, 512, 511, 255, 256, 255]
    steps = {2: carry_ps[0], 3: carry_ps[1], 5: carry_ps[2], 6: carry_ps[3]}
    frequency = pieces[-1][2]
    for k in range(1, 7):
        switch = start + (k - 1) * 4e-9
        lines.append(f"switch dco_kp.txt carry{k} {switch}")
        if k in dco_post.CARRIES:
            old, new = dco_post.CARRIES[k]
            for bit in range(10):
                if (old >> bit & 1) != (new >> bit & 1):
                    land = 12e-12 + 0.3e-12 * bit + (4e-12 if (k, bit) == late_bit else 0)
                    lines.append(f"land carry{k} fine{bit} {land}")
        new = frequency * (1 - lsb * (codes[k] - codes[k - 1]) / abs(codes[k] - codes[k - 1]))
        burst = 50e-12
        slow = new * (1 - steps.get(k, 0.0) * 1e-12 / burst)
        pieces.append((switch, switch + burst, slow))
        pieces.append((switch + burst, switch + 4e-9, new))
        frequency = new
    stop = start + 6 * 4e-9
    lines.append(f"stop dco_kp.txt {stop}")
    write_wave(os.path.join(folder, "dco_kp.txt"), pieces, samples=40)

    # the 2.0 GHz band holds the same settings in windows of 24 ns
    centre = 0.5 * sum(band_frequencies(BAND_2GHZ))
    pieces = held_pieces(lines, "dco_kp2.txt", kp_2ghz, centre, 0.0, 24e-9, len(dco_post.WINDOWS) - 1)
    write_wave(os.path.join(folder, "dco_kp2.txt"), pieces, samples=40)

    lines.append("power 0.0075")
    lines.append("preset 400")
    lines.append("preset2 600")
    lines.append("end")
    with open(os.path.join(folder, "dco_schedule.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    shutil.copy(case("dco_run_log.txt"), os.path.join(folder, "run.log"))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dco_run")
    write_run(str(folder))
    return str(folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_band_table_and_target_band(run):
    result, lines, table = dco_post.figures(run)
    f0, _ = band_frequencies(0)
    _, f1023 = band_frequencies(dco_post.BANDS - 1)
    assert result["fmax_ghz"] == pytest.approx(f0 / 1e9, rel=1e-4)
    assert result["fmin_ghz"] == pytest.approx(f1023 / 1e9, rel=1e-4)
    assert result["band_4ghz"] == BAND_4GHZ
    assert result["band_2ghz"] == BAND_2GHZ
    assert result["fine_lsb_4ghz"] == pytest.approx(0.08 / 1023, rel=1e-3)
    assert result["preset_4ghz"] == 400
    assert result["preset_2ghz"] == 600


def test_overlap_of_synthetic_bands(run):
    result, _, _ = dco_post.figures(run)
    # adjacent centres 4 % apart, each range 8 % of its centre
    fast, slow = 1.0, 0.96
    expected = 100 * (slow * 1.04 - fast * 0.96) / (fast * 0.08)
    assert result["overlap_pct"] == pytest.approx(expected, rel=1e-3)


def test_kp_of_every_setting_in_both_bands(run):
    result, _, (table, table_low) = dco_post.figures(run)
    for name in dco_post.SETTINGS:
        assert result[f"kp_{name}_4ghz"] == pytest.approx(KP_4GHZ[name], rel=1e-3)
        assert result[f"kp_{name}_2ghz"] == pytest.approx(KP_2GHZ[name], rel=1e-3)
        assert table[name]["f_up"] > table[name]["f_down"]
        assert table_low[name]["f_up"] > table_low[name]["f_down"]
    assert result["mean_shift_ppm"] == pytest.approx(0, abs=0.5)
    assert result["drift_ppm"] == pytest.approx(0, abs=0.5)


def test_gear_phase_is_half_kp_of_a_reference_period(run):
    result, _, _ = dco_post.figures(run)
    assert result["phase_ps_gear_4ghz"] == pytest.approx(11e-4 * 2000, rel=1e-3)
    assert result["phase_ps_gear_2ghz"] == pytest.approx(10e-4 * 2000, rel=1e-3)
    # the project row reads the weaker of the two bands
    assert result["phase_ps_str3_4ghz"] == pytest.approx(10e-4 * 2000, rel=1e-3)


@pytest.mark.parametrize("kp_4ghz, kp_2ghz", [
    (KP_4GHZ, KP_2GHZ),
    (dict(KP_4GHZ, str4=1.0e-4), dict(KP_2GHZ, str4=1.3e-4, gear=12e-4)),
])
def test_kp_spread_either_order(tmp_path, kp_4ghz, kp_2ghz):
    write_run(str(tmp_path), kp_4ghz=kp_4ghz, kp_2ghz=kp_2ghz)
    result, _, _ = dco_post.figures(str(tmp_path))
    middle = [kp_4ghz["str4"], kp_2ghz["str4"]]
    assert result["kp_spread"] == pytest.approx(max(middle) / min(middle), rel=1e-3)
    gear = min(kp_4ghz["gear"], kp_2ghz["gear"])
    assert result["phase_ps_str3_4ghz"] == pytest.approx(gear * 2000, rel=1e-3)


def test_carry_steps_with_sign(run):
    result, _, _ = dco_post.figures(run)
    assert result["carry_511_512_ps"] == pytest.approx(0.3, abs=0.01)
    assert result["carry_512_511_ps"] == pytest.approx(-0.2, abs=0.01)
    assert result["carry_255_256_ps"] == pytest.approx(0.1, abs=0.01)
    assert result["carry_256_255_ps"] == pytest.approx(-0.4, abs=0.01)
    assert result["carry_step_ps"] == pytest.approx(0.4, abs=0.01)


def test_landing_skew(run):
    result, _, _ = dco_post.figures(run)
    assert result["carry_skew_ps"] == pytest.approx(2.7, abs=1e-6)


@pytest.mark.parametrize("late_bit, skew", [((2, 0), 3.7), ((6, 8), 6.4)])
def test_landing_skew_worst_either_carry(tmp_path, late_bit, skew):
    write_run(str(tmp_path), late_bit=late_bit)
    result, _, _ = dco_post.figures(str(tmp_path))
    assert result["carry_skew_ps"] == pytest.approx(skew, abs=1e-6)


def test_missing_landing_fails(tmp_path):
    write_run(str(tmp_path))
    lines = (tmp_path / "dco_schedule.txt").read_text().splitlines()
    lines = [line for line in lines if not line.startswith("land carry5 fine8 ")]
    (tmp_path / "dco_schedule.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(dco_post.BenchError, match="fine8"):
        dco_post.figures(str(tmp_path))


@pytest.mark.parametrize("steps, worst", [((0.45, 0.1, 0.1, 0.1), 0.45), ((0.1, 0.1, 0.1, -0.45), 0.45)])
def test_worst_carry_either_end(tmp_path, steps, worst):
    write_run(str(tmp_path), carry_ps=steps)
    result, _, _ = dco_post.figures(str(tmp_path))
    assert result["carry_step_ps"] == pytest.approx(worst, abs=0.01)


def test_drift_is_reported_and_taken_out_of_the_mean(tmp_path):
    write_run(str(tmp_path), drift=1e-6)
    result, _, _ = dco_post.figures(str(tmp_path))
    assert result["drift_ppm"] == pytest.approx(8, rel=0.02)
    # the gear is held in windows 6 and 7, code 0 in 0 and 1
    assert result["mean_shift_raw_ppm"] == pytest.approx(6, rel=0.03)
    assert result["mean_shift_ppm"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("offset", [{"str7": 4}, {"gear": -4}])
def test_mean_shift_under_drift(tmp_path, offset):
    write_run(str(tmp_path), drift=1e-6, offset_ppm=offset)
    result, _, _ = dco_post.figures(str(tmp_path))
    assert result["mean_shift_ppm"] == pytest.approx(4, rel=0.02)


@pytest.mark.parametrize("kp_4ghz, kp_2ghz, worst", [
    (KP_4GHZ, KP_2GHZ, 1.2e-4),
    (dict(KP_4GHZ, str4=1.1e-4), dict(KP_2GHZ, str4=1.25e-4), 1.1e-4),
])
def test_fine_lsb_over_the_bands_in_use(tmp_path, kp_4ghz, kp_2ghz, worst):
    write_run(str(tmp_path), kp_4ghz=kp_4ghz, kp_2ghz=kp_2ghz)
    result, lines, _ = dco_post.figures(str(tmp_path))
    # bands 11 to 29 reach into 2.0 to 3.996 GHz, each at the middle code
    assert [row["band"] for row, _, _ in lines] == list(range(11, 30))
    assert {strength for _, strength, _ in lines} == {"str4"}
    assert result["fine_lsb_steps"] == pytest.approx(0.08 / 1023 / worst, rel=1e-2)


def test_analysis_time_sums_every_transient(run):
    result, _, _ = dco_post.figures(run)
    assert result["analysis_cpu_s"] == pytest.approx(176.75, abs=1e-9)


def test_time_points_sum_every_transient(run):
    result, _, _ = dco_post.figures(run)
    assert result["time_points"] == 612 + 1130 + 36643


@pytest.mark.parametrize("name", ["dco_run_log_rows_garbled.txt", "dco_run_log_rows_missing.txt",
                                  "dco_run_log_none.txt", "dco_run_log_absent.txt"])
def test_bad_point_counts_fail(name):
    with pytest.raises(dco_post.BenchError, match="dco_run_log"):
        dco_post.time_points(case(name))


def test_report_says_where_kp_is_counted(run, capsys):
    assert dco_post.main(["dco_post.py", run]) == 0
    out = capsys.readouterr().out
    assert "counted in the bands that hold 2.0 and 3.996 GHz" in out


def test_hold_strength_nearest_target_never_the_gear():
    assert dco_post.hold_strength({"str0": 0.5e-4, "str4": 1.0e-4, "str7": 3e-4, "gear": 1.2e-4}) == "str4"
    assert dco_post.hold_strength({"str0": 1.1e-4, "str4": 2.5e-4, "str7": 7e-4, "gear": 9e-4}) == "str0"
    assert dco_post.hold_strength({"str0": 0.2e-4, "str4": 0.5e-4, "str7": 1.3e-4, "gear": 9e-4}) == "str7"


def test_negative_step_is_never_small():
    assert dco_post.lsb_in_steps(1e-4, -1e-4) == float("inf")


def test_phase_step_known_answer():
    period = 250e-12
    edges = np.arange(60) * period
    edges[30:] += 0.5e-12
    step = dco_post.phase_step(edges, 29.5 * period, (10 * period, 29 * period), (35 * period, 59 * period))
    assert step == pytest.approx(0.5e-12, rel=1e-6)
    edges[30:] -= 1.0e-12
    step = dco_post.phase_step(edges, 29.5 * period, (10 * period, 29 * period), (35 * period, 59 * period))
    assert step == pytest.approx(-0.5e-12, rel=1e-6)


def test_phase_step_ignores_a_clean_frequency_change():
    edges = np.concatenate([np.arange(30) * 250e-12, 29 * 250e-12 + np.arange(1, 31) * 250.03e-12])
    switch = 29 * 250e-12
    step = dco_post.phase_step(edges, switch, (5e-9, switch), (9e-9, edges[-1]))
    assert step == pytest.approx(0, abs=1e-16)


def sine_record(step, level_phase=0.0, periods=20, period=250e-12):
    """A 0.7 V sine sampled every step, and the exact times at which it rises
    through 0.35 + 0.35 sin(level_phase)."""
    t = np.arange(0.0, periods * period, step)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / period)
    phase = level_phase / (2 * np.pi)
    exact = (np.arange(periods) + phase) * period
    return t, v, 0.35 + 0.35 * np.sin(level_phase), exact


def test_cubic_crossings_known_answer():
    # 2 ps samples of a 250 ps period, level where the wave bends
    t, v, level, exact = sine_record(2e-12, level_phase=0.7)
    edges = dco_post.cubic_crossings(t, v, level)
    assert edges.size == exact.size
    assert np.abs(edges - exact).max() < 1e-16
    linear = dco_post.measure.crossings(t, v, level, "rise")
    assert np.abs(linear - exact).max() > 1e-15


def test_cubic_crossings_keep_the_line_at_the_record_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 3.0, 4.0, 4.5])
    # the rise through 0.5 lies between the first two samples
    assert dco_post.cubic_crossings(t, v, 0.5) == pytest.approx([0.5])
    assert dco_post.cubic_crossings(t, v, 4.25) == pytest.approx([3.5])


def test_cubic_crossings_keep_the_line_where_the_samples_dip():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.3, 0.2, 0.8, 0.9, 1.0])
    assert dco_post.cubic_crossings(t, v, 0.5) == pytest.approx([2.5])


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, float("nan")], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
])
def test_cubic_crossings_garbled_record_fails(t, v):
    with pytest.raises(dco_post.BenchError):
        dco_post.cubic_crossings(np.array(t), np.array(v), 0.5)


def test_mean_frequency_fits_a_line_through_the_edges():
    period = 250e-12
    edges = np.arange(9) * period
    assert dco_post.mean_frequency(edges) == pytest.approx(1 / period, rel=1e-12)
    # the last of 9 edges 2 fs late stretches the fitted period by 2 fs * 4 / 60
    late = edges.copy()
    late[-1] += 2e-15
    fitted = dco_post.mean_frequency(late)
    assert fitted == pytest.approx(1 / (period + 2e-15 * 4 / 60), rel=1e-9)


@pytest.mark.parametrize("edges", [[1e-9], [2e-9, 1e-9, 0.5e-9]])
def test_mean_frequency_without_a_forward_line_fails(edges):
    with pytest.raises(dco_post.BenchError):
        dco_post.mean_frequency(np.array(edges))


def test_kp_from_fitted_windows_known_answer():
    period = 250e-12
    kp = 150e-6
    windows, edges, start = [], [], 0.0
    for setting, decision in dco_post.WINDOWS:
        sign = 0.5 if decision == "up" else -0.5
        if setting == "str7":
            sign *= 2
        step = period / (1 + sign * kp)
        times = start + np.arange(1, 10) * step
        edges.append(times)
        windows.append((times[0] - 1e-13, times[-1] + 1e-13))
        start = times[-1] + 3 * period
    table = dco_post.proportional_table(np.concatenate(edges), windows)
    assert table["str0"]["kp"] == pytest.approx(kp, rel=1e-6)
    assert table["str7"]["kp"] == pytest.approx(2 * kp, rel=1e-6)
    assert table["str4"]["f_up"] > table["str4"]["f_down"]


def test_window_below_the_least_count_fails():
    period = 250e-12
    edges = np.arange(200) * period
    windows = [(k * 20 * period, (k * 20 + 5) * period) for k in range(len(dco_post.WINDOWS))]
    with pytest.raises(dco_post.BenchError, match="at least 6"):
        dco_post.proportional_table(edges, windows)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "dco_schedule_no_end.txt",
    "dco_schedule_garbled.txt",
    "dco_schedule_unknown.txt",
    "dco_schedule_no_band.txt",
    "dco_schedule_no_low_band.txt",
    "dco_schedule_empty.txt",
    "dco_schedule_absent.txt",
])
def test_bad_schedule_fails(name):
    with pytest.raises(dco_post.BenchError):
        dco_post.read_schedule(case(name))


def test_bad_schedule_fails_the_run(tmp_path):
    shutil.copy(case("dco_schedule_garbled.txt"), tmp_path / "dco_schedule.txt")
    assert dco_post.main(["dco_post.py", str(tmp_path)]) != 0


def test_missing_band_file_fails(tmp_path):
    write_run(str(tmp_path))
    os.remove(tmp_path / "dco_band_7")
    with pytest.raises(dco_post.BenchError, match="dco_band_7"):
        dco_post.figures(str(tmp_path))


def test_short_window_fails(tmp_path):
    write_run(str(tmp_path))
    lines = (tmp_path / "dco_schedule.txt").read_text().splitlines()
    lines = ["segment dco_kp.txt window3 4.7e-08 4.8e-08"
             if line.startswith("segment dco_kp.txt window3 ") else line for line in lines]
    (tmp_path / "dco_schedule.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(dco_post.BenchError, match="str4"):
        dco_post.figures(str(tmp_path))


def test_band_segment_with_one_edge_fails(tmp_path):
    write_run(str(tmp_path))
    lines = (tmp_path / "dco_schedule.txt").read_text().splitlines()
    lines = ["segment dco_band_7 fine0 0.2e-9 0.25e-9"
             if line.startswith("segment dco_band_7 fine0 ") else line for line in lines]
    (tmp_path / "dco_schedule.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(dco_post.BenchError, match="rising edges"):
        dco_post.figures(str(tmp_path))


@pytest.mark.parametrize("line, wrong", [(f"band4ghz {BAND_4GHZ}", "band4ghz 3"),
                                         (f"band2ghz {BAND_2GHZ}", "band2ghz 27")])
def test_wrong_band_choice_fails(tmp_path, line, wrong):
    write_run(str(tmp_path))
    schedule = (tmp_path / "dco_schedule.txt").read_text()
    (tmp_path / "dco_schedule.txt").write_text(schedule.replace(line, wrong))
    with pytest.raises(dco_post.BenchError, match="the table gives"):
        dco_post.figures(str(tmp_path))


def test_missing_low_band_run_fails(tmp_path):
    write_run(str(tmp_path))
    os.remove(tmp_path / "dco_kp2.txt")
    with pytest.raises(dco_post.BenchError, match="dco_kp2.txt"):
        dco_post.figures(str(tmp_path))


def test_missing_low_band_window_fails(tmp_path):
    write_run(str(tmp_path))
    lines = (tmp_path / "dco_schedule.txt").read_text().splitlines()
    lines = [line for line in lines if not line.startswith("segment dco_kp2.txt window5 ")]
    (tmp_path / "dco_schedule.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(dco_post.BenchError, match="dco_kp2.txt"):
        dco_post.figures(str(tmp_path))


@pytest.mark.parametrize("name", ["dco_run_log_garbled.txt", "dco_run_log_none.txt",
                                  "dco_run_log_absent.txt"])
def test_bad_run_log_fails(tmp_path, name):
    write_run(str(tmp_path))
    os.remove(tmp_path / "run.log")
    if os.path.exists(case(name)):
        shutil.copy(case(name), tmp_path / "run.log")
    with pytest.raises(dco_post.BenchError, match="run.log"):
        dco_post.figures(str(tmp_path))


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_post.main(["dco_post.py"]) != 0


def test_report_prints_figures(run, capsys):
    assert dco_post.main(["dco_post.py", run]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"band_4ghz = {BAND_4GHZ}" in lines
    assert any(line.startswith("kp_gear_4ghz = ") for line in lines)
    assert any(line.startswith("kp_spread = ") for line in lines)
    assert any(line.startswith("phase_ps_str3_4ghz = ") for line in lines)
