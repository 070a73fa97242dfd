# ============================================================================
# test_loop_bench.py  -  known-answer tests of the lock bench's measurements
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop_bench.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 0.7


def square(edges, stop, step=1e-12, width=None):
    """A 0/VDD waveform that rises at each edge and falls half a period later."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    edges = np.asarray(edges, float)
    spacing = np.diff(edges)
    for index, edge in enumerate(edges):
        high = width if width is not None else 0.5 * (spacing[min(index, spacing.size - 1)])
        level[(time >= edge) & (time < edge + high)] = VDD
    return time, level


# ----------------------------------------------------------------------------
# correction_slope
# ----------------------------------------------------------------------------
def phase_record(after, before, offset, count=40, seed=3):
    rng = np.random.default_rng(seed)
    decisions = np.where(rng.random(count) > 0.5, 1.0, -1.0)
    # the change from edge k to k+1 carries decisions k and k-1
    ps = [0.0, 0.0]
    for k in range(1, count - 1):
        ps.append(ps[-1] + offset + after * decisions[k] + before * decisions[k - 1])
    return np.array(ps), decisions


def test_correction_slope_sums_both_halves():
    ps, decisions = phase_record(0.3, 0.5, -0.12)
    assert loop.correction_slope(ps, decisions) == pytest.approx(0.8, abs=1e-9)


def test_correction_slope_sign_of_a_wrong_loop():
    ps, decisions = phase_record(-0.3, -0.5, 0.7)
    assert loop.correction_slope(ps, decisions) == pytest.approx(-0.8, abs=1e-9)


def test_correction_slope_ignores_static_offset():
    small, decisions = phase_record(0.2, 0.2, 0.0)
    large, _ = phase_record(0.2, 0.2, 3.0)
    assert loop.correction_slope(small, decisions) == pytest.approx(
        loop.correction_slope(large, decisions), abs=1e-9)


def test_correction_slope_needs_varied_decisions():
    ps = np.arange(20, dtype=float)
    with pytest.raises(loop.BenchError, match="do not vary"):
        loop.correction_slope(ps, np.ones(20))


def test_correction_slope_needs_periods():
    with pytest.raises(loop.BenchError, match="periods"):
        loop.correction_slope(np.array([0.0, 1.0, 0.5]), np.array([1.0, -1.0, 1.0]))


def dithered_record(after, before, lsb, count=40, seed=5):
    """Phase steps from the decisions and from a fine code that toggles
    with a dither of its own."""
    rng = np.random.default_rng(seed)
    decisions = np.where(rng.random(count) > 0.5, 1.0, -1.0)
    fine = 308 + (rng.random(count) > 0.4) + np.cumsum(decisions) // 16
    ps = [0.0, 0.0]
    for k in range(1, count - 1):
        ps.append(ps[-1] + after * decisions[k] + before * decisions[k - 1]
                  + lsb * (fine[k] + fine[k - 1] - 2 * 308) / 2)
    return np.array(ps), decisions, fine.astype(float)


def test_correction_slope_takes_the_fine_code_out():
    ps, decisions, fine = dithered_record(0.14, 0.15, -0.56)
    assert loop.correction_slope(ps, decisions, fine) == pytest.approx(0.29, abs=1e-9)
    assert loop.correction_slope(ps, decisions) != pytest.approx(0.29, abs=0.005)


def test_correction_slope_with_a_still_fine_code():
    ps, decisions = phase_record(0.3, 0.5, -0.12)
    fine = np.full(decisions.size, 512.0)
    assert loop.correction_slope(ps, decisions, fine) == pytest.approx(0.8, abs=1e-9)


def test_correction_slope_fine_code_that_follows_the_decisions():
    ps, decisions = phase_record(0.3, 0.5, -0.12)
    with pytest.raises(loop.BenchError, match="do not vary"):
        loop.correction_slope(ps, decisions, 100.0 + decisions)


# ----------------------------------------------------------------------------
# fine_codes
# ----------------------------------------------------------------------------
def fine_record(codes, dithers, level):
    """Bit waveforms holding codes[k] and dithers[k] over reference period k."""
    ref = 1e-9 + loop.T_REF * np.arange(len(codes))
    time = np.linspace(0.0, ref[-1] + loop.T_REF, 4001)
    period = np.clip(np.searchsorted(ref, time, side="right") - 1, 0, len(codes) - 1)
    data = {"time": time}
    names = loop.fine_probes(level)
    for bit, column in enumerate(names[:10]):
        data[column] = VDD * ((np.asarray(codes)[period] >> bit) & 1)
    data[names[10]] = VDD * np.asarray(dithers)[period]
    return data, ref


def test_fine_codes_bank_and_dither():
    data, ref = fine_record([511, 512, 256, 1], [0, 1, 1, 0], "transistor")
    codes = loop.fine_codes(data, VDD, ref, "transistor")
    assert list(codes[:3]) == [511, 513, 257]


def test_fine_codes_of_the_behavioural_ring():
    data, ref = fine_record([300, 301], [1, 0], "model")
    assert list(loop.fine_codes(data, VDD, ref, "model")[:1]) == [301]
    with pytest.raises(loop.BenchError, match="fine"):
        loop.fine_codes(data, VDD, ref, "transistor")


# ----------------------------------------------------------------------------
# settle_index and decisions_at
# ----------------------------------------------------------------------------
def test_settle_index_after_last_excursion():
    assert loop.settle_index(np.array([30.0, -20.0, 12.0, 9.0, -11.0, 5.0, 3.0])) == 5


def test_settle_index_inside_from_the_start():
    assert loop.settle_index(np.array([4.0, -3.0, 2.0])) == 0


def test_decisions_at_reads_each_edge():
    ref = 1e-9 + loop.T_REF * np.arange(4)
    time = np.linspace(0.0, ref[-1] + loop.T_REF, 20001)
    early = np.zeros_like(time)
    for k, level in enumerate((1, 0, 0, 1)):
        # the retimed decision holds from the falling edge to the next one
        start = ref[k] + loop.T_REF / 2
        early[(time >= start) & (time < start + loop.T_REF)] = VDD * level
    decisions = loop.decisions_at({"time": time, "v(early)": early}, VDD, ref)
    assert decisions.tolist() == [1.0, -1.0, -1.0, 1.0]


# ----------------------------------------------------------------------------
# divider_miscounts
# ----------------------------------------------------------------------------
def divider_data(cycles):
    period = 0.25e-9
    dco = 0.1e-9 + period * np.arange(sum(cycles) + 2)
    div = [dco[0] + 0.01e-9]
    for count in cycles:
        div.append(div[-1] + count * period)
    stop = dco[-1] + period
    time, to_mmd = square(dco, stop)
    _, div_out = square(div, stop, width=0.5e-9)
    return {"time": time, "v(xpll.to_mmd)": to_mmd, "v(xpll.div_out)": div_out}, np.array(div)


def test_divider_miscounts_none_for_n_and_n_plus_one():
    data, div = divider_data([15, 16, 16, 15, 16])
    assert loop.divider_miscounts(data, VDD, div[1:] + 0.1e-9) == 0


def test_divider_miscounts_counts_a_short_cycle():
    data, div = divider_data([15, 16, 14, 16, 17])
    assert loop.divider_miscounts(data, VDD, div[1:] + 0.1e-9) == 2


def test_divider_miscounts_needs_the_dco_probe():
    assert loop.divider_miscounts({"time": np.zeros(3)}, VDD, np.zeros(2)) is None


def test_divider_miscounts_fails_without_divider_edges():
    data, div = divider_data([15, 16])
    data["v(xpll.div_out)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="divider edges"):
        loop.divider_miscounts(data, VDD, div[1:])


# ----------------------------------------------------------------------------
# count windows
# ----------------------------------------------------------------------------
def test_segment_starts_follow_the_lengths():
    segments = [(295, True, 3, 14e-9), (295, False, 3, 14e-9), (0, True, 1, 7e-9)]
    starts = loop.segment_starts(segments)
    assert starts == pytest.approx([16e-9, 30e-9, 44e-9, 51e-9])


def test_frequency_of_needs_enough_edges():
    edges = 1e-9 + 0.25e-9 * np.arange(41)
    assert loop.frequency_of(edges) == pytest.approx(4e9, rel=1e-12)
    with pytest.raises(loop.BenchError, match="40 DCO edges"):
        loop.frequency_of(edges[:40])


# ----------------------------------------------------------------------------
# dco_phase
# ----------------------------------------------------------------------------
def divider_train(excess_ps, counts):
    """div_out rising at whole counts of nominal DCO periods plus a known excess."""
    t_nom = loop.T_REF / loop.N_RATIO
    edges = [2e-9]
    for count, extra in zip(counts, excess_ps):
        edges.append(edges[-1] + count * t_nom + extra * 1e-12)
    # linear 10 ps edges centred on each edge time, so the crossings are exact
    time, level = [0.0], [0.0]
    for edge in edges:
        for at, value in ((-5e-12, 0.0), (5e-12, VDD), (0.5e-9 - 5e-12, VDD),
                          (0.5e-9 + 5e-12, 0.0)):
            time.append(edge + at)
            level.append(value)
    return {"time": np.array(time), "v(xpll.div_out)": np.array(level)}, np.array(edges)


def test_dco_phase_sums_the_excess_of_each_period():
    excess = [0.3, -0.2, 0.5, 0.1]
    data, edges = divider_train(excess, [16, 15, 16, 16])
    ref = edges + 0.02e-9
    phase = loop.dco_phase(data, VDD, ref)
    assert phase == pytest.approx(np.concatenate([[0.0], np.cumsum(excess)]), abs=2e-3)


def test_dco_phase_late_edge_is_positive():
    data, edges = divider_train([2.0, 2.0], [16, 16])
    phase = loop.dco_phase(data, VDD, edges)
    assert phase[-1] == pytest.approx(4.0, abs=2e-3)
    data, edges = divider_train([-2.0, -2.0], [16, 16])
    assert loop.dco_phase(data, VDD, edges)[-1] == pytest.approx(-4.0, abs=2e-3)


def test_dco_phase_rejects_a_fractional_count():
    t_nom = loop.T_REF / loop.N_RATIO
    data, edges = divider_train([0.0, 0.4 * t_nom * 1e12], [16, 16])
    with pytest.raises(loop.BenchError, match="whole number"):
        loop.dco_phase(data, VDD, edges)


def test_dco_phase_needs_divider_edges():
    data, edges = divider_train([0.0, 0.0], [16, 16])
    data["v(xpll.div_out)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="divider edges"):
        loop.dco_phase(data, VDD, edges)


def test_model_core_bridges_the_fine_code_msb_first():
    # the cosim's ports of a bus run from its top bit down
    line = next(text for text in loop.model_core("model").splitlines()
                if text.startswith("amodel"))
    outputs = line.split("[")[2].split("]")[0].split()
    assert outputs[-11:] == ["d_fine%d" % bit for bit in range(9, -1, -1)] + ["d_fine_dither"]


def test_ngspice_counts_the_cpu_of_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "CPU", {})
    deck = "* a deck that stops before its end\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(loop.BenchError, match="failed"):
        loop.ngspice(str(tmp_path), "short", deck)
    assert list(loop.CPU) == ["short_failed"]
    assert loop.CPU["short_failed"][0] >= 0.0


# ----------------------------------------------------------------------------
# correction_fit and one_way_periods
# ----------------------------------------------------------------------------
def step_record(after, before, lsb, noise, seed, one_way=8, alternating=12):
    """A phase step: decisions one way for a while, then alternating, with a
    dithered fine code and Gaussian scatter of a known size on every step."""
    rng = np.random.default_rng(seed)
    decisions = np.array([-1.0] * one_way + [1.0, -1.0] * (alternating // 2))
    fine = 308.0 + (np.random.default_rng(11).random(decisions.size) > 0.5)
    ps = [0.0, 0.0]
    for k in range(1, decisions.size - 1):
        ps.append(ps[-1] + 0.1 + after * decisions[k] + before * decisions[k - 1]
                  + lsb * (fine[k] + fine[k - 1] - 2 * 308) / 2 + rng.normal(0.0, noise))
    return np.array(ps), decisions, fine


def test_correction_fit_exact_record_has_no_error():
    ps, decisions, fine = step_record(0.15, 0.14, -0.56, 0.0, 1)
    correction, stderr = loop.correction_fit(ps, decisions, fine)
    assert correction == pytest.approx(0.29, abs=1e-9)
    assert stderr == pytest.approx(0.0, abs=1e-9)


def test_correction_fit_error_matches_the_scatter():
    # the standard error must match the spread of the fitted corrections
    # over many records with the same decisions and scatter
    corrections, errors = [], []
    for seed in range(600):
        ps, decisions, fine = step_record(0.15, 0.14, -0.56, 0.05, seed)
        correction, stderr = loop.correction_fit(ps, decisions, fine)
        corrections.append(correction)
        errors.append(stderr)
    assert np.mean(corrections) == pytest.approx(0.29, abs=0.005)
    assert np.sqrt(np.mean(np.square(errors))) == pytest.approx(np.std(corrections), rel=0.1)


def test_correction_fit_error_grows_with_the_scatter():
    small = loop.correction_fit(*step_record(0.15, 0.14, -0.56, 0.02, 4))[1]
    large = loop.correction_fit(*step_record(0.15, 0.14, -0.56, 0.04, 4))[1]
    assert large == pytest.approx(2.0 * small, rel=1e-6)


def test_correction_fit_error_falls_with_more_one_way_periods():
    few = loop.correction_fit(*step_record(0.15, 0.14, -0.56, 0.05, 6, one_way=3))[1]
    more = loop.correction_fit(*step_record(0.15, 0.14, -0.56, 0.05, 6, one_way=10))[1]
    assert more < few


def test_correction_fit_with_a_still_fine_code():
    ps, decisions = phase_record(0.3, 0.5, -0.12)
    correction, stderr = loop.correction_fit(ps, decisions, np.full(decisions.size, 512.0))
    assert correction == pytest.approx(0.8, abs=1e-9)
    assert stderr == pytest.approx(0.0, abs=1e-9)


def test_correction_fit_rejects_a_value_that_is_not_a_number():
    ps, decisions, fine = step_record(0.15, 0.14, -0.56, 0.0, 1)
    ps[7] = np.nan
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.correction_fit(ps, decisions, fine)


def test_correction_fit_of_one_way_decisions_fails():
    ps = 3.0 - 0.29 * np.arange(20)
    with pytest.raises(loop.BenchError, match="do not vary"):
        loop.correction_fit(ps, -np.ones(20), np.full(20, 308.0))


def test_one_way_periods_counts_the_first_run():
    assert loop.one_way_periods(np.array([-1.0, -1.0, -1.0, 1.0, -1.0, 1.0])) == 3
    assert loop.one_way_periods(np.array([1.0, -1.0, 1.0])) == 1
    assert loop.one_way_periods(-np.ones(4)) == 4


def test_one_way_periods_needs_decisions():
    with pytest.raises(loop.BenchError, match="no decisions"):
        loop.one_way_periods(np.array([]))


# ----------------------------------------------------------------------------
# model_agreement
# ----------------------------------------------------------------------------
def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                if " = " in line)


def test_model_agreement_is_taken_against_the_transistors(capsys):
    loop.model_agreement(0.25, 0.30)
    figures = printed(capsys)
    assert float(figures["model_correction_ps"]) == pytest.approx(0.30)
    assert float(figures["step_mismatch_pct"]) == pytest.approx(20.0)
    loop.model_agreement(0.30, 0.25)
    assert float(printed(capsys)["step_mismatch_pct"]) == pytest.approx(100.0 / 6.0, abs=1e-3)


def test_model_agreement_of_the_settling_run_keeps_its_own_names(capsys):
    loop.model_agreement(0.2845, 0.2923, prefix="settling_")
    figures = printed(capsys)
    assert "step_mismatch_pct" not in figures
    assert float(figures["settling_mismatch_pct"]) == pytest.approx(2.742, abs=1e-3)
    assert float(figures["settling_model_correction_ps"]) == pytest.approx(0.2923)


def test_record_cpu_keeps_every_run_of_a_name():
    saved = dict(loop.CPU)
    loop.CPU.clear()
    try:
        loop.record_cpu("operating_point", (2.0, {}))
        loop.record_cpu("operating_point", (5.0, {}))
        loop.record_cpu("operating_point", (7.0, {}))
        assert loop.CPU["operating_point"] == (7.0, {})
        assert sorted(cpu for cpu, points in loop.CPU.values()) == [2.0, 5.0, 7.0]
    finally:
        loop.CPU.clear()
        loop.CPU.update(saved)
