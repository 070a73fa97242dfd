# ============================================================================
# test_model_hops.py  -  counted band step and LSB, and ramp slips
# ============================================================================

import numpy as np
import pytest

from parterre import model_control


def ring(bands=model_control.BANDS):
    # band 5: 200 ps at fine 0, 250 ps at fine 1023; band 6: 222.22 ps at fine 0
    fast = 200.0 + 22.2222222 * (np.arange(bands) - 5)
    slope = np.full(bands, 50.0 / 1023)
    return fast, slope


# ----------------------------------------------------------------------------
# Counted band step and LSB
# ----------------------------------------------------------------------------
def test_counted_band_known_counts():
    fast, slope = ring()
    word = 16 << 16                           # 250 ps, the period at fine 1023
    step, lsb = model_control.counted_band(fast, slope, 5, word)
    # counts 1000, 800 and 900 over 400 periods at modulus 8
    assert step == 1023 * 100 * 800 // (200 * 900) == 454
    assert lsb == 200 * word * 400 * 128 // (1023 * 1000 * 800)
    assert abs(lsb / 2.0**26 - (50.0 / 1023) / 250.0) < 1e-7


def test_counted_band_lsb_follows_the_target_period():
    fast, slope = ring()
    _, short = model_control.counted_band(fast, slope, 5, 16 << 16)
    _, long = model_control.counted_band(fast, slope, 5, 8 << 16)
    # the same ps a code is half the share of a period twice as long
    assert abs(long / short - 0.5) < 1e-3


def test_counted_band_step_doubles_with_the_band_spacing():
    fast, slope = ring()
    wide = fast.copy()
    wide[6] = 1.0 / (1.0 / 200.0 - 2 * (1.0 / 200.0 - 1.0 / 222.2222222))
    narrow, _ = model_control.counted_band(fast, slope, 5, 16 << 16)
    doubled, _ = model_control.counted_band(wide, slope, 5, 16 << 16)
    assert 1.9 < doubled / narrow < 2.4


@pytest.mark.parametrize("change, band, word", [
    (lambda fast, slope: None, model_control.BANDS - 1, 16 << 16),
    (lambda fast, slope: fast.__setitem__(5, np.nan), 5, 16 << 16),
    (lambda fast, slope: fast.__setitem__(5, 50.0), 5, 16 << 16),
    (lambda fast, slope: fast.__setitem__(6, 190.0), 5, 16 << 16),
    (lambda fast, slope: slope.__setitem__(5, -0.01), 5, 16 << 16),
    (lambda fast, slope: None, 5, 0),
    (lambda fast, slope: None, 5, 1 << 21),
])
def test_counted_band_refuses_garbled_input(change, band, word):
    fast, slope = ring()
    change(fast, slope)
    with pytest.raises(model_control.ControlError):
        model_control.counted_band(fast, slope, band, word)


# ----------------------------------------------------------------------------
# Slips of the supply ramps
# ----------------------------------------------------------------------------
def ticks(states):
    states = np.asarray(states, float)
    return {"time": model_control.T_REF_PS * np.arange(states.size), "state": states}


def ramp_events(first, second):
    t = model_control.T_REF_PS
    return [("cold", [0.0, first]), ("ramp", [10 * t, 0.05]), ("ramp_end", [30 * t]),
            ("hop", [40 * t, first, second]), ("ramp_back", [50 * t, second]),
            ("ramp_end", [70 * t]), ("done", [90 * t])]


def test_ramp_slips_counts_each_ramp():
    run = [7] * 100
    run[60:63] = [4, 4, 6]                    # one slip in the second ramp
    assert model_control.ramp_slips(ticks(run), ramp_events(7, 0), 5) == [(7, 0), (0, 1)]
    run = [7] * 100
    run[15:17] = [4, 4]                       # and in the first instead
    run[20:22] = [4, 6]
    assert model_control.ramp_slips(ticks(run), ramp_events(3, 2), 5) == [(3, 2), (2, 0)]


def test_ramp_slips_counts_the_dwell_after_the_ramp():
    run = [7] * 100
    run[33] = 4
    assert model_control.ramp_slips(ticks(run), ramp_events(7, 0), 5) == [(7, 1), (0, 0)]
    assert model_control.ramp_slips(ticks(run), ramp_events(7, 0), 2) == [(7, 0), (0, 0)]


def test_ramp_slips_refuses_an_open_ramp():
    events = ramp_events(7, 0)[:-2]
    with pytest.raises(model_control.ControlError):
        model_control.ramp_slips(ticks([7] * 100), events, 5)
    with pytest.raises(model_control.ControlError):
        model_control.ramp_slips(ticks([7] * 100), [("ramp_end", [10.0])], 5)
