# ============================================================================
# test_dco_post.py  -  DCO band table figures
# ============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("dco_post", os.path.join(ROOT, "benches", "dco_post.py"))
dco_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_post)

LSB = 0.25e9 / 1023


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_range_and_target_band():
    result = dco_post.figures(dco_post.read_table(case("dco_table_early.txt")))
    assert result["fmax_ghz"] == pytest.approx(8.0)
    assert result["fmin_ghz"] == pytest.approx(1.55)
    assert result["band_4ghz"] == 19
    assert result["kp_str0_4ghz"] == pytest.approx(300e3 / 4.2e9)
    assert result["kp_str1_4ghz"] == pytest.approx(400e3 / 4.2e9)
    assert result["fine_lsb_4ghz"] == pytest.approx(LSB / 4.2e9)
    assert result["power_mw"] == pytest.approx(6.9)
    assert result["fine_lsb_steps_str0_4ghz"] == pytest.approx(LSB / 300e3)
    assert result["str0_flat_bands"] == 0


def test_fine_lsb_at_band_strength():
    result = dco_post.figures(dco_post.read_table(case("dco_table_early.txt")))
    assert result["fine_lsb_steps"] == pytest.approx(LSB / 300e3)


def test_band_strength_nearest_target():
    row = {"f_fine0": 4.0e9, "step_str0": 300e3, "step_str3": 600e3}
    assert dco_post.band_strength(row) == 2
    row["f_fine0"] = 1.8e9
    assert dco_post.band_strength(row) == 0


@pytest.mark.parametrize("name, odd_band", [("dco_table_early.txt", 5), ("dco_table_late.txt", 26)])
def test_worst_overlap_and_step_either_end(name, odd_band):
    rows = dco_post.read_table(case(name))
    result = dco_post.figures(rows)
    assert result["overlap_pct"] == pytest.approx(15.0)
    assert result["fine_lsb_steps_str0"] == pytest.approx(LSB / 200e3)
    assert dco_post.lsb_in_steps(rows[odd_band], 0) == pytest.approx(LSB / 200e3)


def test_negative_step_is_never_small():
    row = {"f_fine0": 4.0e9, "f_fine1023": 3.75e9, "step_str0": -300e3, "step_str3": -600e3}
    assert dco_post.lsb_in_steps(row, 0) == float("inf")


def test_flat_str0_band_is_counted():
    rows = dco_post.read_table(case("dco_table_early.txt"))
    rows[30]["step_str0"] = -1e3
    result = dco_post.figures(rows)
    assert result["str0_flat_bands"] == 1
    assert result["fine_lsb_steps_str0"] == float("inf")
    assert result["fine_lsb_steps"] == pytest.approx(LSB / (-1e3 + 601e3 / 3))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "dco_table_no_end.txt",
    "dco_table_garbled.txt",
    "dco_table_missing_band.txt",
    "dco_table_empty.txt",
    "dco_table_absent.txt",
])
def test_bad_table_fails(name):
    with pytest.raises(dco_post.TableError):
        dco_post.read_table(case(name))
    assert dco_post.main(["dco_post.py", case(name)]) != 0


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_post.main(["dco_post.py"]) != 0


def test_report_prints_figures(capsys):
    assert dco_post.main(["dco_post.py", case("dco_table_early.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "overlap_pct = 15" in lines
    assert "fmax_ghz = 8" in lines
