# ============================================================================
# test_model_measure.py  -  loop figures from model records
# ============================================================================

import math

import numpy as np
import pytest

from parterre import model_measure as mm

F_REF = 250e6


# ----------------------------------------------------------------------------
# Loop gains
# ----------------------------------------------------------------------------
def synthetic_loop(count, phase_step, share, fine_step, seed=3, wander_ps=0.0):
    rng = np.random.default_rng(seed)
    decisions = rng.choice([-1.0, 1.0], count)
    fine = 300 + rng.integers(0, 2, count).astype(float)
    wander = rng.normal(0.0, wander_ps, count + 1)
    excess = np.zeros(count)
    for k in range(count - 1):
        before = decisions[k - 1] if k else 0.0
        fine_mean = 0.5 * (fine[k - 1] + fine[k]) if k else fine[k]
        excess[k + 1] = (excess[k] + phase_step * (share * decisions[k] + (1 - share) * before)
                         + fine_step * (fine_mean - 300) + 0.5 * (wander[k] + wander[k + 1]))
    return excess, decisions, fine, wander


def test_loop_gains_known():
    excess, decisions, fine, _ = synthetic_loop(400, -0.25, 0.5, -0.54)
    step, share, fine_step = mm.loop_gains(excess, decisions, fine)
    assert step == pytest.approx(-0.25, abs=1e-9)
    assert share == pytest.approx(0.5, abs=1e-9)
    assert fine_step == pytest.approx(-0.54, abs=1e-9)


def test_loop_gains_unequal_share_and_sign():
    excess, decisions, fine, _ = synthetic_loop(400, 0.5, 0.8, -0.1)
    step, share, fine_step = mm.loop_gains(excess, decisions, fine)
    assert step == pytest.approx(0.5, abs=1e-9)
    assert share == pytest.approx(0.8, abs=1e-9)


def test_loop_gains_removes_wander():
    excess, decisions, fine, wander = synthetic_loop(400, -0.25, 0.5, -0.54, wander_ps=1.2)
    step, share, _ = mm.loop_gains(excess, decisions, fine, wander)
    assert step == pytest.approx(-0.25, abs=1e-9)
    loose, _, _ = mm.loop_gains(excess, decisions, fine)
    assert abs(loose + 0.25) > 1e-3


def test_loop_gains_bad_input():
    excess, decisions, fine, _ = synthetic_loop(50, -0.25, 0.5, -0.54)
    with pytest.raises(mm.MeasureError):
        mm.loop_gains(excess, decisions * 0.5, fine)
    with pytest.raises(mm.MeasureError):
        mm.loop_gains(excess, np.ones(50), np.full(50, 300.0))
    bad = excess.copy()
    bad[7] = np.nan
    with pytest.raises(mm.MeasureError, match="non-finite"):
        mm.loop_gains(bad, decisions, fine)
    with pytest.raises(mm.MeasureError):
        mm.loop_gains(excess[:4], decisions, fine)


# ----------------------------------------------------------------------------
# Detector gain
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sigma", [2.0, 4.0])
def test_detector_gain_gaussian(sigma):
    error = np.random.default_rng(5).normal(0.3, sigma, 200000)
    decisions = np.where(error - 0.3 < 0, 1.0, -1.0)
    gain = mm.detector_gain(error, decisions)
    assert gain == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.01)


def test_detector_gain_sign():
    error = np.random.default_rng(6).normal(0.0, 3.0, 5000)
    wrong = np.where(error < 0, -1.0, 1.0)
    assert mm.detector_gain(error, wrong) < 0


def test_detector_gain_bad_input():
    with pytest.raises(mm.MeasureError, match="does not vary"):
        mm.detector_gain(np.ones(20), np.ones(20))
    with pytest.raises(mm.MeasureError):
        mm.detector_gain(np.arange(20.0), np.zeros(20))


# ----------------------------------------------------------------------------
# Transfer, bandwidth and peaking
# ----------------------------------------------------------------------------
def first_order_bandwidth(loop_gain):
    """-3 dB frequency of b / (z - 1 + b)."""
    # |z - 1 + b|^2 = 2 b^2, z on the unit circle
    cosine = ((1 - loop_gain) ** 2 + 1 - 2 * loop_gain ** 2) / (2 * (1 - loop_gain))
    return math.acos(cosine) * F_REF / (2 * math.pi)


@pytest.mark.parametrize("gain", [0.2, 0.4])
def test_bandwidth_first_order(gain):
    step = -0.25
    bandwidth, peaking = mm.bandwidth(gain, step, 1.0, 0.0, 7)
    assert bandwidth == pytest.approx(first_order_bandwidth(gain * 0.25), rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_doubles_with_gain():
    low, _ = mm.bandwidth(0.1, -0.25, 1.0, 0.0, 7)
    high, _ = mm.bandwidth(0.2, -0.25, 1.0, 0.0, 7)
    assert high / low == pytest.approx(2.0, rel=0.05)


def test_integral_path_peaks():
    _, gentle = mm.bandwidth(0.3, -0.25, 0.5, -0.54, 7)
    _, strong = mm.bandwidth(0.3, -0.25, 0.5, -0.54 * 16, 7)
    assert 0 < gentle < strong


def test_transfer_unity_at_low_frequency():
    value = mm.transfer([1e3], 0.3, -0.25, 0.5, -0.54, 7)[0]
    assert abs(value) == pytest.approx(1.0, abs=1e-3)


def test_wrong_sign_loop_has_no_bandwidth():
    bandwidth, peaking = mm.bandwidth(0.3, +0.25, 0.5, -0.54, 7)
    assert bandwidth == 0.0
    assert math.isnan(peaking)
    bandwidth, _ = mm.bandwidth(-0.3, -0.25, 0.5, -0.54, 7)
    assert bandwidth == 0.0


def test_poles_of_first_order():
    poles = mm.closed_loop_poles(0.4, -0.25, 1.0, 0.0, 7)
    assert np.max(np.abs(poles)) == pytest.approx(1.0, abs=1e-9)     # the integrator's pole
    assert np.any(np.isclose(poles, 0.9))


def test_bandwidth_bad_input():
    with pytest.raises(mm.MeasureError):
        mm.bandwidth(float("nan"), -0.25, 0.5, -0.54, 7)
    with pytest.raises(mm.MeasureError):
        mm.bandwidth(0.3, -0.25, 1.5, -0.54, 7)


def test_tone_transfer_known():
    count = 1024
    k = np.arange(count)
    reference = np.cos(2 * np.pi * 16 * k / count) + np.cos(2 * np.pi * 40 * k / count)
    output = 0.5 * np.cos(2 * np.pi * 16 * (k - 2) / count) + 2.0 * np.cos(
        2 * np.pi * 40 * k / count)
    value = mm.tone_transfer(reference, output, [16, 40])
    assert abs(value[0]) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(value[0]) == pytest.approx(-2 * np.pi * 32 / count, abs=1e-9)
    assert abs(value[1]) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(mm.MeasureError, match="no tone"):
        mm.tone_transfer(reference, output, [17])
    with pytest.raises(mm.MeasureError):
        mm.tone_transfer(reference, output[:-1], [16])


# ----------------------------------------------------------------------------
# Spurs and worst cases
# ----------------------------------------------------------------------------
def dbc(carrier_hz, amplitude_ps):
    return 20 * math.log10(math.pi * carrier_hz * amplitude_ps * 1e-12)


def test_spur_known_amplitude():
    count = 512
    k = np.arange(count)
    excess = 2.0 * np.sin(2 * np.pi * 24 * k / count)          # 2 ps at bin 24
    spur = mm.spur_dbc(excess, 4e9, period=64)
    assert spur["level_dbc"] == pytest.approx(dbc(4e9, 2.0), abs=1e-6)
    assert spur["frequency_hz"] == pytest.approx(24 * F_REF / count)
    assert spur["floor_dbc"] < spur["level_dbc"] - 100 and not spur["bound"]


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_spur_picks_the_larger(order):
    count = 512
    k = np.arange(count)
    excess = order[0] * np.cos(2 * np.pi * 8 * k / count) + order[1] * np.cos(
        2 * np.pi * 64 * k / count)
    spur = mm.spur_dbc(excess, 2e9, period=64)
    assert spur["level_dbc"] == pytest.approx(dbc(2e9, 1.5), abs=1e-6)
    assert spur["frequency_hz"] == pytest.approx((8 if order[0] > order[1] else 64) * F_REF / count)


def test_spur_off_cycle_tone_is_random_part():
    # a tone off the word's cycle stays in the residue and raises the floor
    count = 512
    k = np.arange(count)
    excess = 3.0 * np.cos(2 * np.pi * 13 * k / count) + 0.1 * np.cos(2 * np.pi * 16 * k / count)
    spur = mm.spur_dbc(excess, 4e9, period=64)
    assert spur["level_dbc"] == pytest.approx(dbc(4e9, 0.1), abs=1e-6)
    assert spur["floor_dbc"] > spur["level_dbc"] and spur["bound"]


def white(count, sigma_ps, seed):
    return np.random.default_rng(seed).normal(0.0, sigma_ps, count)


@pytest.mark.parametrize("seed", [11, 12, 13])
def test_spur_tone_in_noise(seed):
    # 1 ps at f_ref/32 in white noise whose bin level lies 30 dB below it
    count = 512
    sigma = 10 ** (-30 / 20) * math.sqrt(count) / 2
    k = np.arange(count)
    excess = np.cos(2 * np.pi * 16 * k / count + 0.7) + white(count, sigma, seed)
    spur = mm.spur_dbc(excess, 4e9, period=64)
    assert spur["frequency_hz"] == pytest.approx(F_REF / 32)
    assert spur["level_dbc"] == pytest.approx(dbc(4e9, 1.0), abs=0.5)
    assert spur["floor_dbc"] == pytest.approx(dbc(4e9, 1.0) - 30, abs=2.0)
    assert not spur["bound"]


@pytest.mark.parametrize("seed", [21, 22, 23])
def test_spur_floor_of_white_noise(seed):
    # 64 cycles give 128 residue bins a floor, about 0.4 dB of scatter
    count = 64 * 64
    sigma = 0.5
    k = np.arange(count)
    excess = 0.4 * np.sin(2 * np.pi * 3 * 64 * k / count) + white(count, sigma, seed)
    spur = mm.spur_dbc(excess, 4e9, period=64)
    assert spur["frequency_hz"] == pytest.approx(3 * F_REF / 64)
    assert spur["floor_dbc"] == pytest.approx(dbc(4e9, 2 * sigma / math.sqrt(count)), abs=1.0)
    assert spur["level_dbc"] == pytest.approx(dbc(4e9, 0.4), abs=0.5)


@pytest.mark.parametrize("seed", [31, 32, 33])
def test_spur_floor_at_half_the_reference(seed):
    # a word of two-period cycle has its one line at f_ref/2, read on one side
    count = 64 * 64
    sigma = 0.5
    excess = 0.3 * (-1.0) ** np.arange(count) + white(count, sigma, seed)
    spur = mm.spur_dbc(excess, 4e9, period=2)
    assert spur["frequency_hz"] == pytest.approx(F_REF / 2)
    assert spur["level_dbc"] == pytest.approx(dbc(4e9, 0.3), abs=0.5)
    assert spur["floor_dbc"] == pytest.approx(dbc(4e9, sigma / math.sqrt(count)), abs=1.0)
    assert not spur["bound"]


@pytest.mark.parametrize("seed", [41, 42, 43, 44, 45])
def test_spur_no_tone_reads_as_bound(seed):
    count = 512
    sigma = 0.5
    spur = mm.spur_dbc(white(count, sigma, seed), 4e9, period=64)
    floor = dbc(4e9, 2 * sigma / math.sqrt(count))
    assert spur["bound"]
    assert spur["floor_dbc"] == pytest.approx(floor, abs=2.5)
    assert 0.0 <= spur["level_dbc"] - spur["floor_dbc"] < mm.SPUR_MARGIN_DB


def test_spur_bad_records():
    k = np.arange(512)
    excess = np.sin(2 * np.pi * k / 64) + white(512, 0.1, 5)
    with pytest.raises(mm.MeasureError, match="whole number"):
        mm.spur_dbc(excess[:500], 4e9, period=64)
    with pytest.raises(mm.MeasureError, match="at least"):
        mm.spur_dbc(excess[:192], 4e9, period=64)
    garbled = excess.copy()
    garbled[77] = np.nan
    with pytest.raises(mm.MeasureError, match="non-finite"):
        mm.spur_dbc(garbled, 4e9, period=64)
    for period in (1, 6.5):
        with pytest.raises(mm.MeasureError, match="period"):
            mm.spur_dbc(excess, 4e9, period=period)
    with pytest.raises(mm.MeasureError, match="carrier"):
        mm.spur_dbc(excess, -1.0, period=64)
    with pytest.raises(mm.MeasureError):
        mm.spur_dbc(excess.reshape(8, 64), 4e9, period=64)


@pytest.mark.parametrize("values", [{"a": 3.0, "b": 5.0}, {"a": 5.0, "b": 3.0}])
def test_worst_both_orders(values):
    assert mm.worst(values, max)[1] == 5.0
    assert mm.worst(values, min)[1] == 3.0


def test_worst_bad_input():
    with pytest.raises(mm.MeasureError):
        mm.worst({}, max)
    with pytest.raises(mm.MeasureError):
        mm.worst({"a": float("nan")}, max)
    with pytest.raises(mm.MeasureError):
        mm.worst({"a": 1.0}, sorted)
