# ============================================================================
# test_dtc_post.py  -  known answers for the DTC pair measurements
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dtc_bench  # noqa: E402
import dtc_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 0.7
EDGE = 10e-12
CURRENT = 80e-6
STEP = 1.5e-12                      # differential step a code
NAMES = ["v(ref_in)", "v(ref_dly)", "v(div_in)", "v(div_dly)", "v(vdtc)", "i(vdtc)",
         "v(wide_in)", "v(wide_dly)"]
PLAN = dtc_post.map_plan(STEP, (2.0e9, 3.996e9))
LOW, HIGH = PLAN[2.0e9]["window"]
INNER = PLAN[3.996e9]["window"]


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def pulses(delays):
    """Corner points of a train of rising edges delayed from each period start."""
    points = []
    for period, delay in enumerate(delays):
        start = dtc_post.FIRST_EDGE + period * dtc_post.PERIOD + delay
        high = start + dtc_post.PERIOD / 2
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                   (high - EDGE / 2, VDD), (high + EDGE / 2, 0.0)]
    return np.array(points)


def write_edges(path, ref, div, wide=None):
    zero = np.zeros(len(ref))
    waves = {"v(ref_in)": pulses(zero), "v(ref_dly)": pulses(ref),
             "v(div_in)": pulses(zero), "v(div_dly)": pulses(div)}
    names = NAMES[:6]
    if wide is not None:
        waves.update({"v(wide_in)": pulses(zero), "v(wide_dly)": pulses(wide)})
        names = NAMES
    stop = dtc_post.FIRST_EDGE + len(ref) * dtc_post.PERIOD
    grid = np.unique(np.concatenate([[0.0, stop]] + [wave[:, 0] for wave in waves.values()]))

    columns = {"v(vdtc)": np.full(grid.size, VDD), "i(vdtc)": np.full(grid.size, -CURRENT)}
    for name, wave in waves.items():
        columns[name] = np.interp(grid, wave[:, 0], wave[:, 1], left=0.0, right=0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row, time in enumerate(grid):
            values = [time] + [columns[name][row] for name in names]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def branches(codes, bow=0.0, shift=None):
    """Branch delays of a pair whose differential curve has a step STEP and a bow."""
    codes = np.asarray(codes, dtype=float)
    div = 40e-12 + STEP / 2 * codes + bow * 4 * codes * (511 - codes) / 511 ** 2
    ref = 40e-12 + STEP / 2 * (511 - codes)
    if shift is not None:
        div = div + shift
    return ref, div


def seed_run(tmp_path, bow=0.0, dynamic_shift=0.0, warm_shift=0.0):
    static = dtc_bench.seed_codes(LOW, HIGH, INNER)
    codes = dtc_post.schedule(static, dtc_bench.dynamic_codes(LOW, HIGH))
    shift = np.zeros(len(codes))
    shift[:dtc_post.WARM] = warm_shift
    shift[dtc_post.WARM + len(static):] = dynamic_shift
    ref, div = branches(codes, bow, shift)
    path = tmp_path / "seed_edges.txt"
    write_edges(path, ref, div)
    return dtc_post.read_run(str(path), codes), codes, len(static)


def bow_inl(bow, low, high, codes):
    """End-point INL of the pure bow over the swept codes from low to high."""
    codes = np.array([code for code in codes if low <= code <= high], dtype=float)
    curve = bow * 4 * codes * (511 - codes) / 511 ** 2
    line = np.interp(codes, [codes[0], codes[-1]], [curve[0], curve[-1]])
    return np.ptp(curve - line)


# ----------------------------------------------------------------------------
# Step and windows
# ----------------------------------------------------------------------------
def test_step_of_linear_pair():
    codes = np.arange(0, 512, 32)
    ref, div = branches(codes)
    assert dtc_post.pair_step(codes, div - ref, 500e-12) == pytest.approx(STEP, rel=1e-9)


def test_step_of_doubled_pair():
    codes = np.arange(0, 512, 32)
    ref, div = branches(codes)
    step = dtc_post.pair_step(codes, 2 * (div - ref), 500e-12)
    assert step == pytest.approx(2 * STEP, rel=1e-9)


def test_step_is_taken_over_the_window():
    # a curve twice as steep outside codes 100 to 411 must not move the step
    codes = np.arange(0, 512, 8)
    pair = STEP * codes
    pair = np.where(codes < 100, STEP * 100 - 2 * STEP * (100 - codes), pair)
    pair = np.where(codes > 411, STEP * 411 + 2 * STEP * (codes - 411), pair)
    assert dtc_post.pair_step(codes, pair, 400e-12) == pytest.approx(STEP, rel=1e-6)


def test_falling_pair_fails():
    codes = np.arange(0, 512, 32)
    ref, div = branches(codes)
    with pytest.raises(dtc_post.PostError, match="does not rise"):
        dtc_post.pair_step(codes, ref - div, 500e-12)


def test_map_plan_known_answers():
    plan = dtc_post.map_plan(1.498e-12, (2.0e9, 3.996e9))
    assert plan[2.0e9] == {"gain_word": 42724, "window": (89, 422)}
    assert plan[3.996e9] == {"gain_word": 21383, "window": (172, 339)}


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def test_window_inl_of_bow():
    codes = np.arange(0, 512, 16)
    curve = STEP * codes + 3e-12 * 4 * codes * (511 - codes) / 511 ** 2
    codes = np.append(codes, [100, 410])
    curve = np.append(curve, [STEP * c + 3e-12 * 4 * c * (511 - c) / 511 ** 2
                              for c in (100, 410)])
    expected = bow_inl(3e-12, 100, 410, sorted(codes))
    assert dtc_post.window_inl(codes, curve, 100, 410) == pytest.approx(expected, rel=1e-9)
    assert 1.0e-12 < expected < 1.2e-12


def test_window_inl_sees_a_step_inside_only():
    codes = np.array([0, 50, 100, 200, 255, 256, 300, 400, 450, 511])
    curve = STEP * codes + np.where(codes >= 256, 1e-12, 0.0)
    assert dtc_post.window_inl(codes, curve, 100, 400) == pytest.approx(
        1e-12 * (1 - 156 / 300) + 1e-12 * 155 / 300, rel=1e-6)
    assert dtc_post.window_inl(codes, curve, 0, 255) == pytest.approx(0.0, abs=1e-18)


def test_window_inl_needs_both_ends():
    codes = np.array([0, 100, 200, 300, 511])
    with pytest.raises(dtc_post.PostError, match="both ends"):
        dtc_post.window_inl(codes, STEP * codes, 100, 350)


def test_repeated_code_fails():
    with pytest.raises(dtc_post.PostError, match="twice"):
        dtc_post.static_curve([0, 100, 100, 511], [0, 1, 2, 3])


def test_branch_inl_of_wide_bow(tmp_path):
    codes = dtc_post.schedule(sorted(dtc_bench.NOMINAL_CODES))
    ref, div = branches(codes)
    array = np.array(codes, dtype=float)
    wide = 40e-12 + 1.1e-12 * array + 2e-12 * 4 * array * (511 - array) / 511 ** 2
    write_edges(tmp_path / "nominal_edges.txt", ref, div, wide)
    run = dtc_post.read_run(str(tmp_path / "nominal_edges.txt"), codes, wide=True)
    assert 1e-12 < dtc_post.branch_inl(run) < 2e-12


def test_short_wide_branch_fails(tmp_path):
    codes = dtc_post.schedule(sorted(dtc_bench.NOMINAL_CODES))
    ref, div = branches(codes)
    wide = 40e-12 + 0.5e-12 * np.array(codes, dtype=float)
    write_edges(tmp_path / "nominal_edges.txt", ref, div, wide)
    run = dtc_post.read_run(str(tmp_path / "nominal_edges.txt"), codes, wide=True)
    with pytest.raises(dtc_post.PostError, match="less than 500 ps"):
        dtc_post.branch_inl(run)


# ----------------------------------------------------------------------------
# A part's own window
# ----------------------------------------------------------------------------
def part_run(codes, step, bow=0.0):
    """Branch delays of a part whose differential step is step."""
    codes = np.asarray(codes, dtype=float)
    div = 40e-12 + step / 2 * codes + bow * 4 * codes * (511 - codes) / 511 ** 2
    ref = 40e-12 + step / 2 * (511 - codes)
    return {"codes": codes.astype(int), "ref": ref, "div": div}


def test_own_plan_of_a_slow_part():
    codes = dtc_post.schedule([0, 40, 47, 128, 256, 384, 464, 480, 511])
    plan = dtc_post.own_plan(part_run(codes, 1.2e-12), codes, len(codes) - 1, 2.0e9)
    assert plan["step"] == pytest.approx(1.2e-12, rel=1e-9)
    assert plan["gain_word"] == 53333
    assert plan["window"] == (47, 464)


def test_own_plan_of_a_fast_part():
    codes = dtc_post.schedule([0, 100, 151, 256, 360, 400, 511])
    plan = dtc_post.own_plan(part_run(codes, 2.4e-12), codes, len(codes) - 1, 2.0e9)
    assert plan["gain_word"] == 26667
    assert plan["window"] == (151, 360)


def test_own_plan_leaves_out_the_dynamic_periods():
    codes = dtc_post.schedule([0, 47, 256, 464, 511], [256, 0])
    run = part_run(codes, 1.2e-12)
    run["div"][-2:] += 50e-12
    plan = dtc_post.own_plan(run, codes, 5, 2.0e9)
    assert plan["window"] == (47, 464)


def test_part_too_fast_for_the_gain_word_fails():
    codes = dtc_post.schedule([0, 128, 256, 384, 511])
    with pytest.raises(ValueError, match="does not fit"):
        dtc_post.own_plan(part_run(codes, 0.9e-12), codes, 5, 2.0e9)


def test_window_codes():
    assert dtc_post.window_codes(47, 50) == [47, 48, 49, 50]
    with pytest.raises(dtc_post.PostError, match="not inside"):
        dtc_post.window_codes(300, 200)
    with pytest.raises(dtc_post.PostError, match="not inside"):
        dtc_post.window_codes(10, 512)


def test_full_window_inl_of_bow():
    sweep = dtc_post.schedule(dtc_post.window_codes(47, 464))
    inl = dtc_post.full_window_inl(part_run(sweep, 1.2e-12, 3e-12), sweep, 47, 464)
    assert inl == pytest.approx(bow_inl(3e-12, 47, 464, range(47, 465)), rel=1e-9)
    assert 1.9e-12 < inl < 2.1e-12


def test_full_window_inl_sees_one_code_step():
    # a 0.5 ps step at one code, which the sparse codes would miss
    sweep = dtc_post.schedule(dtc_post.window_codes(100, 200))
    run = part_run(sweep, 1.5e-12)
    run["div"] = run["div"] + np.where(np.asarray(sweep) >= 150, 0.5e-12, 0.0)
    run["div"][:dtc_post.WARM] = part_run([256], 1.5e-12)["div"]
    assert dtc_post.full_window_inl(run, sweep, 100, 200) == pytest.approx(0.5e-12, rel=0.03)


def test_full_window_inl_in_either_order():
    codes = list(range(100, 201))
    up = dtc_post.schedule(codes)
    down = dtc_post.schedule(codes[::-1])
    first = dtc_post.full_window_inl(part_run(up, 1.5e-12, 2e-12), up, 100, 200)
    second = dtc_post.full_window_inl(part_run(down, 1.5e-12, 2e-12), down, 100, 200)
    assert first == pytest.approx(second, rel=1e-12)


def test_full_window_with_a_missing_code_fails():
    sweep = dtc_post.schedule([code for code in range(100, 201) if code != 150])
    with pytest.raises(dtc_post.PostError, match="misses codes"):
        dtc_post.full_window_inl(part_run(sweep, 1.5e-12), sweep, 100, 200)


def test_full_window_with_wrong_period_count_fails():
    sweep = dtc_post.schedule(dtc_post.window_codes(100, 200))
    with pytest.raises(dtc_post.PostError, match="periods"):
        dtc_post.full_window_inl(part_run(sweep[:-1], 1.5e-12), sweep, 100, 200)


# ----------------------------------------------------------------------------
# Spread over seeds
# ----------------------------------------------------------------------------
def test_spread_known_answer():
    table = dtc_post.spread({1: 2.0, 2: 5.0, 3: 3.5})
    assert table["least"] == 2.0 and table["least_seed"] == 1
    assert table["greatest"] == 5.0 and table["greatest_seed"] == 2
    assert table["mean"] == pytest.approx(3.5)
    assert table["std"] == pytest.approx(1.5)


def test_spread_in_both_orders():
    assert dtc_post.spread({1: 5.0, 2: 2.0})["least_seed"] == 2
    assert dtc_post.spread({1: 2.0, 2: 5.0})["least_seed"] == 1
    assert dtc_post.spread({1: 5.0, 2: 2.0})["greatest_seed"] == 1


def test_spread_of_nothing_or_nan_fails():
    with pytest.raises(dtc_post.PostError, match="no seed"):
        dtc_post.spread({})
    with pytest.raises(dtc_post.PostError, match="not finite"):
        dtc_post.spread({1: 1.0, 2: float("nan")})


def test_worst_seeds_both_ways():
    values = {1: 3.0, 2: 1.0, 3: 4.0, 4: 2.0, 5: 5.0}
    assert dtc_post.worst_seeds(values, 2, largest=True) == [5, 3]
    assert dtc_post.worst_seeds(values, 2, largest=False) == [2, 4]
    assert dtc_post.worst_seeds({1: 1.0, 2: 3.0}, 1, largest=True) == [2]
    assert dtc_post.worst_seeds({1: 3.0, 2: 1.0}, 1, largest=True) == [1]
    with pytest.raises(dtc_post.PostError, match="asked for"):
        dtc_post.worst_seeds(values, 6, largest=True)


# ----------------------------------------------------------------------------
# Figures of one seed
# ----------------------------------------------------------------------------
def test_seed_of_linear_pair(tmp_path):
    run, codes, count = seed_run(tmp_path)
    figures = dtc_post.seed_figures(run, codes, count, PLAN, 2.0e9, 3.996e9)
    assert figures["range_ps"] == pytest.approx(STEP * 511 * 1e12, abs=0.01)
    assert figures["step_ps"] == pytest.approx(STEP * 1e12, rel=1e-4)
    assert figures["inl_pp_ps"] < 0.01
    assert figures["dynamic_error_ps"] < 0.01
    assert figures["power_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=1e-6)


def test_seed_of_bowed_pair(tmp_path):
    run, codes, count = seed_run(tmp_path, bow=4e-12)
    figures = dtc_post.seed_figures(run, codes, count, PLAN, 2.0e9, 3.996e9)
    static = codes[dtc_post.WARM:dtc_post.WARM + count]
    assert figures["inl_pp_ps"] == pytest.approx(
        bow_inl(4e-12, LOW, HIGH, static) * 1e12, abs=0.01)
    assert figures["inl_high_ps"] == pytest.approx(
        bow_inl(4e-12, *INNER, static) * 1e12, abs=0.01)
    assert figures["inl_high_ps"] < figures["inl_pp_ps"]


def test_seed_dynamic_shift(tmp_path):
    run, codes, count = seed_run(tmp_path, dynamic_shift=0.7e-12)
    figures = dtc_post.seed_figures(run, codes, count, PLAN, 2.0e9, 3.996e9)
    assert figures["dynamic_error_ps"] == pytest.approx(0.7, abs=0.01)
    assert figures["inl_pp_ps"] < 0.01


def test_seed_leaves_out_the_warm_up(tmp_path):
    # a 5 ps offset in the warm-up periods must not reach the sweep
    run, codes, count = seed_run(tmp_path, bow=4e-12, dynamic_shift=0.7e-12,
                                 warm_shift=5e-12)
    figures = dtc_post.seed_figures(run, codes, count, PLAN, 2.0e9, 3.996e9)
    static = codes[dtc_post.WARM:dtc_post.WARM + count]
    assert figures["inl_pp_ps"] == pytest.approx(
        bow_inl(4e-12, LOW, HIGH, static) * 1e12, abs=0.01)
    assert figures["dynamic_error_ps"] == pytest.approx(0.7, abs=0.01)
    assert figures["range_ps"] == pytest.approx(STEP * 511 * 1e12, abs=0.01)


def test_seed_without_full_scale_fails(tmp_path):
    run, codes, count = seed_run(tmp_path)
    codes = list(codes)
    codes[codes.index(511)] = 510
    with pytest.raises(dtc_post.PostError, match="0 and 511"):
        dtc_post.seed_figures(run, codes, count, PLAN, 2.0e9, 3.996e9)


def test_dynamic_code_without_static_period_fails(tmp_path):
    run, codes, count = seed_run(tmp_path)
    codes = list(codes)
    codes[-1] = 5
    with pytest.raises(dtc_post.PostError, match="no static period"):
        dtc_post.seed_figures(run, codes, count, PLAN, 2.0e9, 3.996e9)


# ----------------------------------------------------------------------------
# Worst over seeds
# ----------------------------------------------------------------------------
def figures(inl, range_ps):
    return {"inl_pp_ps": inl, "inl_high_ps": inl / 2, "range_ps": range_ps,
            "dynamic_error_ps": inl / 10, "power_mw": 0.06}


def test_worst_in_both_orders():
    first = (1, figures(2.0, 700.0))
    second = (2, figures(3.0, 650.0))
    for results in ([first, second], [second, first]):
        worst = dtc_post.worst(results)
        assert worst["inl_pp_ps"] == 3.0
        assert worst["range_ps"] == 650.0
        assert worst["dynamic_error_ps"] == pytest.approx(0.3)


def test_worst_picks_each_figure_apart():
    worst = dtc_post.worst([(1, figures(2.0, 600.0)), (2, figures(3.0, 700.0))])
    assert worst["inl_pp_ps"] == 3.0 and worst["range_ps"] == 600.0


def test_worst_of_nothing_fails():
    with pytest.raises(dtc_post.PostError):
        dtc_post.worst([])


def test_worst_with_nan_fails():
    with pytest.raises(dtc_post.PostError, match="not finite"):
        dtc_post.worst([(1, figures(float("nan"), 700.0))])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        dtc_post.read_run(str(tmp_path / "none.txt"), [256, 0])


@pytest.mark.parametrize("case", ["dtc_garbled.txt", "dtc_truncated.txt"])
def test_garbled_input_fails(case):
    with pytest.raises(ValueError):
        dtc_post.read_run(os.path.join(CASES, case), [256, 0, 511])


def test_missing_output_edge_fails(tmp_path):
    codes = [256, 0, 511]
    ref, div = branches(codes)
    div[2] = 3e-9
    write_edges(tmp_path / "edges.txt", ref, div)
    with pytest.raises(dtc_post.PostError):
        dtc_post.read_run(str(tmp_path / "edges.txt"), codes)


def test_wrong_period_count_fails(tmp_path):
    ref, div = branches([256, 0, 511])
    write_edges(tmp_path / "edges.txt", ref, div)
    with pytest.raises(dtc_post.PostError, match="input edges"):
        dtc_post.read_run(str(tmp_path / "edges.txt"), [256, 0, 511, 255])


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------
CELL = """.subckt tiny vdd vss a y
N1 y a vdd vdd pmos_lvt nfin=4 l=20n
N2 y a vss vss nmos_lvt nfin=1 l=20n
C1 y vss 'wire_cap' m=1
.ends"""


def test_offsets_scale_with_fins():
    lines = dtc_bench.subcircuits(CELL)["tiny"]
    body, count = dtc_bench.with_offsets(lines, "tiny_a", np.random.default_rng(7), 0.02)
    draws = np.random.default_rng(7).standard_normal(2)
    assert count == 2
    assert body[0].split()[1] == "tiny_a"
    values = [float(line.split("delvtrand=")[1]) for line in body if "delvtrand" in line]
    assert values == pytest.approx([0.02 / 2 * draws[0], 0.02 * draws[1]], rel=1e-5)
    assert "delvtrand" not in body[3]


def test_offsets_repeat_with_the_seed():
    lines = dtc_bench.subcircuits(CELL)["tiny"]
    first, _ = dtc_bench.with_offsets(lines, "t", np.random.default_rng(3), 0.02)
    again, _ = dtc_bench.with_offsets(lines, "t", np.random.default_rng(3), 0.02)
    other, _ = dtc_bench.with_offsets(lines, "t", np.random.default_rng(4), 0.02)
    assert first == again and first != other


def test_device_without_fins_fails():
    lines = dtc_bench.subcircuits(CELL.replace("nfin=1 ", ""))["tiny"]
    with pytest.raises(dtc_bench.BenchError, match="without nfin"):
        dtc_bench.with_offsets(lines, "t", np.random.default_rng(1), 0.02)


def test_code_driver_input_is_the_complement():
    line = dtc_bench.bit_source("d_b0", [0, 1, 1, 0], 0, 0.7)
    launch = dtc_post.FIRST_EDGE + 0.5 * dtc_post.PERIOD
    assert line.startswith("vd_b0 d_b0 0 pwl(0 0.7 ")
    assert ("%.6g 0.7 %.6g 0" % (launch, launch + 20e-12)) in line
    assert line.count(" 0.7 ") == 2


def test_seed_schedule_holds_both_windows():
    static = dtc_bench.seed_codes(LOW, HIGH, INNER)
    for code in (0, LOW, HIGH, INNER[0], INNER[1], 255, 256, 511):
        assert code in static
    assert static == sorted(static)
    for code in dtc_bench.dynamic_codes(LOW, HIGH):
        assert code in static


def test_node_voltages(tmp_path):
    log = tmp_path / "op.log"
    log.write_text("Doing analysis\nref_dly = 1.2e-08\nxdtc.xref.x = 3.0e-09\n"
                   "n.xbias.n1#t = 2.0e-01\nvdd#branch = -1e-05\n")
    assert dtc_bench.node_voltages(str(log)) == {"ref_dly": 1.2e-08, "xdtc.xref.x": 3e-09}


def fake_ngspice(monkeypatch, log):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        return dtc_bench.subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(dtc_bench.subprocess, "run", run)


def test_ngspice_returns_its_cpu(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "run_complete\ncpu 1.5 0.25\n")
    assert dtc_bench.ngspice(str(tmp_path), "deck", "* deck\n") == pytest.approx(1.75)


def test_ngspice_abort_with_exit_zero_is_an_abort(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 2.2e-09\n"
                              "tran simulation(s) aborted\ncpu 2.0 0.5\n")
    with pytest.raises(dtc_bench.Aborted, match="deck failed") as caught:
        dtc_bench.ngspice(str(tmp_path), "deck", "* deck\n")
    assert caught.value.cpu == pytest.approx(2.5)


def test_ngspice_error_is_not_rerun(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Error: no such vector v(x)\nrun_complete\ncpu 1.0 0.0\n")
    with pytest.raises(dtc_bench.BenchError) as caught:
        dtc_bench.ngspice(str(tmp_path), "deck", "* deck\n")
    assert not isinstance(caught.value, dtc_bench.Aborted)


def test_nodeset_lines():
    lines = dtc_bench.nodeset_lines({"xdtc.xref.vbp": 0.3883, "ref_dly": 1e-8}).splitlines()
    assert lines == [".nodeset v(ref_dly)=1.000000000e-08",
                     ".nodeset v(xdtc.xref.vbp)=3.883000000e-01"]


def test_operating_point_without_voltages_fails(tmp_path):
    log = tmp_path / "op.log"
    log.write_text("Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(dtc_bench.BenchError, match="no node voltages"):
        dtc_bench.node_voltages(str(log))


@pytest.mark.parametrize("arguments", [["--seed-list", "1,x"], ["--seed-list", "3,3"],
                                       ["--seed-list", "0"], ["--seeds", "4", "--seed-list", "1"]])
def test_bad_seed_list_fails(arguments):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dtc_bench.py")]
                          + arguments, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "seed" in done.stderr


def test_seed_table_from_a_log():
    log = ("dtc: seed 1, 71 devices\nseed1_range_ps = 600.5\nseed2_range_ps = 550\n"
           "seed1_inl_pp_ps = 2.1\nseed2_inl_pp_ps = 1.9\nrange_ps = 550\n")
    table = dtc_post.seed_table(log)
    assert table == {"range_ps": {1: 600.5, 2: 550.0}, "inl_pp_ps": {1: 2.1, 2: 1.9}}


def test_seed_table_garbled_or_incomplete_fails():
    with pytest.raises(dtc_post.PostError, match="unreadable"):
        dtc_post.seed_table("seed1_range_ps = 6O0\n")
    with pytest.raises(dtc_post.PostError, match="every seed"):
        dtc_post.seed_table("seed1_range_ps = 600\nseed2_range_ps = 550\nseed1_inl_pp_ps = 2\n")
    with pytest.raises(dtc_post.PostError, match="no seed"):
        dtc_post.seed_table("range_ps = 550\n")


def test_full_window_mode_sweeps_the_part_window(tmp_path, monkeypatch):
    # a part with a 1.2 ps step and a bow: its own window is 47 to 464
    static = [0, 40, 47, 128, 256, 384, 464, 480, 511]
    codes = dtc_post.schedule(static)
    part = part_run(codes, 1.2e-12, 2e-12)
    swept = []

    def fake_run(env, name, label, seed, sweep, wide=False, guess=None):
        swept.append(list(sweep))
        array = np.asarray(sweep, dtype=float)
        ref = 40e-12 + 0.6e-12 * (511 - array)
        div = 40e-12 + 0.6e-12 * array + 2e-12 * 4 * array * (511 - array) / 511 ** 2
        path = tmp_path / (name + "_edges.txt")
        write_edges(path, ref, div)
        return str(path), 12.5, 71, {}

    monkeypatch.setattr(dtc_bench, "run", fake_run)
    figures = dtc_bench.full_window({"SIGNOFF_CORNER": "tt"}, 7, part, codes,
                                    len(static), None)
    assert swept == [dtc_post.schedule(list(range(47, 465)))]
    assert (figures["own_window_low"], figures["own_window_high"]) == (47, 464)
    assert figures["own_gain_word"] == 53333
    assert figures["window_inl_ps"] == pytest.approx(
        bow_inl(2e-12, 47, 464, range(47, 465)) * 1e12, rel=1e-3)
    assert figures["window_cpu_s"] == 12.5


# ----------------------------------------------------------------------------
# Span mode
# ----------------------------------------------------------------------------
def span_edges(tmp_path, step, name="span_edges.txt"):
    codes = dtc_post.schedule(dtc_post.SPAN_CODES)
    array = np.asarray(codes, dtype=float)
    ref = 40e-12 + step / 2 * (511 - array)
    div = 40e-12 + step / 2 * array
    path = tmp_path / name
    write_edges(path, ref, div)
    return dtc_post.read_run(str(path), codes), codes


def test_span_range_of_linear_pair(tmp_path):
    run, codes = span_edges(tmp_path, STEP)
    assert dtc_post.span_range(run, codes) == pytest.approx(511 * STEP, rel=1e-4)


def test_span_range_leaves_out_the_warm_up(tmp_path):
    # the warm-up period at 256 would halve the range if it were read
    run, codes = span_edges(tmp_path, 2 * STEP)
    assert dtc_post.span_range(run, codes) == pytest.approx(511 * 2 * STEP, rel=1e-4)


def test_span_range_of_swapped_branches_fails(tmp_path):
    run, codes = span_edges(tmp_path, STEP)
    run["ref"], run["div"] = run["div"], run["ref"]
    with pytest.raises(dtc_post.PostError, match="does not rise"):
        dtc_post.span_range(run, codes)


def test_span_range_without_full_scale_fails(tmp_path):
    run, codes = span_edges(tmp_path, STEP)
    with pytest.raises(dtc_post.PostError, match="codes 0 and 511"):
        dtc_post.span_range(run, [256, 0, 510])
    with pytest.raises(dtc_post.PostError, match="periods"):
        dtc_post.span_range(run, [256, 0])


def test_range_gain_word_known_answers():
    # 511 codes over 1022 ps: 2 ps a code, a quarter of a 500 ps period's 128 per code
    assert dtc_post.range_gain_word(500e-12, 1022e-12) == 32000
    assert dtc_post.range_gain_word(250e-12, 1022e-12) == 16000
    assert dtc_post.range_gain_word(500e-12, 2044e-12) == 16000
    # unbounded: a short pair gives a word above 16 bits
    assert dtc_post.range_gain_word(500e-12, 400e-12) == 81760


@pytest.mark.parametrize("period, span", [(500e-12, 0.0), (500e-12, -1e-12),
                                          (0.0, 1e-9), (float("nan"), 1e-9),
                                          (500e-12, float("inf"))])
def test_range_gain_word_of_bad_input_fails(period, span):
    with pytest.raises(dtc_post.PostError, match="positive"):
        dtc_post.range_gain_word(period, span)


def test_span_mode_picks_least_and_greatest(tmp_path, monkeypatch, capsys):
    # seed 2 is the shortest part and seed 1 the longest, in either order of runs
    steps = {None: 1.0e-12, 1: 1.2e-12, 2: 0.9e-12, 3: 1.1e-12}

    def fake_run(env, name, label, seed, sweep, wide=False, guess=None):
        array = np.asarray(sweep, dtype=float)
        ref = 40e-12 + steps[seed] / 2 * (511 - array)
        div = 40e-12 + steps[seed] / 2 * array
        path = tmp_path / (name + "_edges.txt")
        write_edges(path, ref, div)
        return str(path), 2.0, 71, {"ref_dly": 0.0}

    monkeypatch.setattr(dtc_bench, "run", fake_run)
    for seeds in ([1, 2, 3], [3, 2, 1]):
        dtc_bench.span_bench({"SIGNOFF_CORNER": "tt"}, seeds, 1)
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["range_ps"]) == pytest.approx(511 * 0.9, rel=1e-4)
        assert float(figures["range_max_ps"]) == pytest.approx(511 * 1.2, rel=1e-4)
        assert float(figures["nominal_range_ps"]) == pytest.approx(511.0, rel=1e-4)
        assert int(float(figures["range_gain_2000"])) == round(128 * 500 / 0.9)
        assert int(float(figures["range_gain_4000"])) == round(128 * 250 / 1.2)
        assert float(figures["cpu_s"]) == 8.0


def test_span_mode_excludes_the_full_window():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dtc_bench.py"),
                           "--span", "--full-window"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "exclude" in done.stderr


def test_detector_inputs_at_the_rails():
    assert dtc_bench.at_rail(5.3e-8, 0.7) == 0.0
    assert dtc_bench.at_rail(0.6999, 0.7) == 0.7
    assert dtc_bench.at_rail(0.35, 0.7) == 0.35


def test_failed_operating_point_is_found_from_a_looser_one(tmp_path, monkeypatch):
    decks = []

    def fake(run_dir, name, text):
        decks.append((name, text))
        log = os.path.join(run_dir, name + ".log")
        if len(decks) == 1:
            with open(log, "w") as handle:
                handle.write("Error: The operating point could not be simulated\ncpu 2.0 0.5\n")
            raise dtc_bench.BenchError("op failed")
        with open(log, "w") as handle:
            handle.write("ref_dly = %s\n" % ("1.5e-08" if len(decks) == 2 else "1.0e-08"))
        return 1.0

    monkeypatch.setattr(dtc_bench, "ngspice", fake)
    cpu, pair = dtc_bench.pair_operating_point(str(tmp_path), "seed1", "seed 1", "* body\n", "")
    assert [name for name, text in decks] == ["seed1_op", "seed1_op_loose", "seed1_op"]
    assert "vntol=1e-5" in decks[1][1] and "vntol" not in decks[2][1]
    assert ".nodeset v(ref_dly)=1.500000000e-08" in decks[2][1]
    assert cpu == pytest.approx(4.5)
    assert pair == {"ref_dly": 1.0e-08}
    assert (tmp_path / "seed1_op_failed.log").exists()


def test_operating_point_that_fails_twice_fails(tmp_path, monkeypatch):
    def fake(run_dir, name, text):
        with open(os.path.join(run_dir, name + ".log"), "w") as handle:
            handle.write("Error: The operating point could not be simulated\n")
        raise dtc_bench.BenchError("%s failed" % name)

    monkeypatch.setattr(dtc_bench, "ngspice", fake)
    with pytest.raises(dtc_bench.BenchError, match="op_loose failed"):
        dtc_bench.pair_operating_point(str(tmp_path), "seed1", "seed 1", "* body\n", "")
