# ============================================================================
# test_logic_bench.py  -  figures of the logic bench from its run logs
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def text(name):
    return (CASES / name).read_text()


def test_case_figures():
    result = logic_bench.parse_run(text("logic_cal_fail.txt"), "case", "cal_fail_slow_dtc")
    assert (result["failures"], result["unknown_outputs"], result["cal_fail"]) == (0, 0, 1)
    assert result["failed"] == []


def test_failed_checks_are_named():
    result = logic_bench.parse_run(text("logic_failed.txt"), "case", "supply_ramp")
    assert (result["failures"], result["unknown_outputs"], result["cal_fail"]) == (2, 2, 0)
    assert result["failed"] == ["band tracking stepped the band", "no slip through the ramp"]


def test_loop_core_figures():
    result = logic_bench.parse_run(text("logic_loop.txt"), "tb_parterre_loop")
    assert (result["failures"], result["unknown_outputs"]) == (1, 0)
    assert "cal_fail" not in result


@pytest.mark.parametrize("name, message", [
    ("logic_no_failures.txt", "no failures line"),
    ("logic_garbled.txt", "not a count"),
    ("logic_summary_mismatch.txt", "1 failures in its summary and 2"),
    ("logic_no_summary.txt", "no PASS and FAIL summary"),
    ("logic_bad_cal_fail.txt", "cal_fail = 2"),
    ("logic_two_failures.txt", "2 failures lines"),
    ("logic_truncated.txt", "no unknown_outputs line|no failures line"),
])
def test_broken_log_fails(name, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.parse_run(text(name), "case", "supply_ramp")


def test_wrong_case_fails():
    with pytest.raises(logic_bench.BenchError, match="ran case .*supply_ramp.*not hops"):
        logic_bench.parse_run(text("logic_failed.txt"), "case", "hops")


def test_every_case_is_run_and_cal_fail_cases_are_among_them():
    assert len(set(logic_bench.CASES)) == len(logic_bench.CASES)
    assert set(logic_bench.CAL_FAIL_CASES) <= set(logic_bench.CASES)
    assert {"cold_start", "hops", "reference_loss", "dco_offset", "supply_ramp",
            "supply_ramp_low", "gain_cal_w03", "gain_cal_w06", "gain_cal_frozen",
            "registers"} <= set(logic_bench.CASES)
