# ============================================================================
# test_bias_start.py  -  known answers for the bias settling time
# ============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import bias_start  # noqa: E402


def test_settling_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    level = 0.4 * (1 - np.exp(-np.maximum(time - 10e-9, 0) / 20e-9))
    # within 1 mV of 0.4 V once exp(-t/tau) < 1/400
    expected = 20e-9 * np.log(400)
    assert bias_start.settling(time, level, 10e-9, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_doubles_with_the_time_constant():
    time = np.linspace(0, 1e-6, 100001)
    fast = 0.4 * (1 - np.exp(-time / 20e-9))
    slow = 0.4 * (1 - np.exp(-time / 40e-9))
    ratio = bias_start.settling(time, slow, 0.0, 1e-3) / bias_start.settling(time, fast, 0.0, 1e-3)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_settling_sees_a_late_excursion():
    time = np.linspace(0, 1e-6, 1001)
    level = np.full(time.size, 0.4)
    level[500] = 0.45
    assert bias_start.settling(time, level, 0.0, 1e-3) == pytest.approx(time[501])


def test_unsettled_or_bad_records_fail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="not settled"):
        bias_start.settling(time, time * 1e6, 0.0, 1e-3)
    with pytest.raises(ValueError, match="outside"):
        bias_start.settling(time, np.zeros(time.size), 2e-6, 1e-3)
    with pytest.raises(ValueError, match="matching"):
        bias_start.settling(time, np.zeros(10), 0.0, 1e-3)
