# ============================================================================
# test_lock_carry.py  -  in-lock run on the 511/512 carry
# ============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_bench  # noqa: E402


def test_level_word_puts_the_counted_ring_on_the_level():
    middle, slope = 3.88e9, 35e-15
    integer, fraction = loop_bench.level_word(middle, slope, 511, 511.999)
    period = 1.0 / (loop_bench.F_REF * (integer + fraction / 65536.0))
    assert period == pytest.approx(1.0 / middle + 0.999 * slope, abs=2e-16)
    slower = loop_bench.level_word(middle, slope, 511, 515.0)
    assert slower[0] * 65536 + slower[1] < integer * 65536 + fraction


def test_level_word_bad_count():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.level_word(3.88e9, -35e-15, 511, 511.5)


def test_set_word_moves_the_plan(monkeypatch):
    for name in ("N_INTEGER", "N_FRACTION", "N_RATIO", "F_TARGET", "T_DCO"):
        monkeypatch.setattr(loop_bench, name, getattr(loop_bench, name))
    loop_bench.set_word(15, 32768)
    assert loop_bench.F_TARGET == pytest.approx(3.875e9)
    assert loop_bench.T_DCO == pytest.approx(1.0 / 3.875e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.set_word(17, 0)


def test_bank_crossings_in_the_window():
    # fine9 high over 1.0 to 2.0 ns and 3.0 to 4.0 ns
    time = np.linspace(0.0, 5e-9, 5001)
    fine9 = np.where(((time > 1e-9) & (time < 2e-9)) | ((time > 3e-9) & (time < 4e-9)), 0.7, 0.0)
    assert loop_bench.bank_crossings(time, fine9, 0.7, 0.0, 5e-9) == 4
    assert loop_bench.bank_crossings(time, fine9, 0.7, 1.5e-9, 3.5e-9) == 2
    assert loop_bench.bank_crossings(time, fine9, 0.7, 4.5e-9, 5e-9) == 0
