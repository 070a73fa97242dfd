# ============================================================================
# test_dtc_map.py  -  known answers for the residue to code map
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from parterre import dtc_map  # noqa: E402

GAIN_2G = 42724                     # 500 ps over 1.498 ps a code
GAIN_4G = 21383                     # 250.25 ps over 1.498 ps a code


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def test_codes_known_answers():
    assert dtc_map.codes(GAIN_2G, 0) == (422, 89)
    assert dtc_map.codes(GAIN_2G, 32768) == (255, 256)
    assert dtc_map.codes(GAIN_2G, 65535) == (89, 422)
    assert dtc_map.codes(128, 0) == (256, 255)


def test_codes_follow_real_map():
    gain = GAIN_2G / 128
    for residue in range(0, 65536, 997):
        x = (511 - gain) / 2 + gain * residue / 65536
        code_r, code_d = dtc_map.codes(GAIN_2G, residue)
        assert abs(code_d - x) <= 0.5 + 1e-9
        assert code_r + code_d == 511


def test_codes_rise_with_residue():
    previous = -1
    for residue in range(0, 65536, 211):
        _, code_d = dtc_map.codes(GAIN_4G, residue)
        assert code_d >= previous
        previous = code_d


def test_codes_clamp_at_full_gain():
    assert dtc_map.codes(65535, 0) == (511, 0)
    assert dtc_map.codes(65535, 65535) == (0, 511)


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
def test_window_known_answers():
    assert dtc_map.window(GAIN_2G) == (89, 422)
    assert dtc_map.window(GAIN_4G) == (172, 339)
    assert dtc_map.window(0) == (256, 256)
    assert dtc_map.window(65408) == (0, 511)


def test_window_low_end_first():
    low, high = dtc_map.window(GAIN_4G)
    assert low < high
    assert high - low == pytest.approx(GAIN_4G / 128, abs=1)


def test_window_narrows_with_gain():
    wide = dtc_map.window(GAIN_2G)
    narrow = dtc_map.window(GAIN_4G)
    assert wide[0] < narrow[0] and narrow[1] < wide[1]


# ----------------------------------------------------------------------------
# Gain word
# ----------------------------------------------------------------------------
def test_gain_word_known_answers():
    assert dtc_map.gain_word(500e-12, 1.498e-12) == GAIN_2G
    assert dtc_map.gain_word(1 / 3.996e9, 1.498e-12) == GAIN_4G
    assert dtc_map.gain_word(1e-12, 1e-12) == 128


def test_gain_word_order_of_arguments():
    assert dtc_map.gain_word(1.5e-12, 500e-12) == 0
    assert dtc_map.gain_word(500e-12, 2e-12) == 32000
    assert dtc_map.gain_word(250e-12, 2e-12) == 16000


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gain, residue", [
    (-1, 0), (65536, 0), (GAIN_2G, -1), (GAIN_2G, 65536),
    (42724.0, 0), (GAIN_2G, "100"), (None, 0), (True, 0)])
def test_codes_reject_bad_words(gain, residue):
    with pytest.raises(ValueError):
        dtc_map.codes(gain, residue)


@pytest.mark.parametrize("gain", [-5, 1 << 16, 3.5, "x"])
def test_window_rejects_bad_gain(gain):
    with pytest.raises(ValueError):
        dtc_map.window(gain)


@pytest.mark.parametrize("period, step", [
    (0, 1.5e-12), (500e-12, 0), (-500e-12, 1.5e-12), (500e-12, float("nan")),
    (float("inf"), 1.5e-12), ("fast", 1.5e-12), (None, 1.5e-12), (500e-12, 1e-15)])
def test_gain_word_rejects_bad_times(period, step):
    with pytest.raises(ValueError):
        dtc_map.gain_word(period, step)
