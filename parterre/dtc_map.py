# ============================================================================
# dtc_map.py  -  residue to DTC codes, as the logic maps it
# ============================================================================

import math
import numbers

FULL_CODE    = 511
GAIN_BITS    = 16
RESIDUE_BITS = 16
GAIN_ONE     = 128                  # gain word of one code a DCO period
OFFSET       = FULL_CODE * GAIN_ONE
ROUND        = 1 << 22
SHIFT        = 23


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _word(name, value, bits):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if not 0 <= value < (1 << bits):
        raise ValueError(f"{name} {value} does not fit in {bits} unsigned bits")
    return value


def _time(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
def position(gain_word, residue):
    """Differential code x that the logic drives for one residue."""
    gain_word = _word("gain word", gain_word, GAIN_BITS)
    residue = _word("residue", residue, RESIDUE_BITS)
    total = ((OFFSET - gain_word) << 15) + gain_word * residue + ROUND
    return min(max(total >> SHIFT, 0), FULL_CODE)


def codes(gain_word, residue):
    """(code_r, code_d) for one residue."""
    x = position(gain_word, residue)
    return FULL_CODE - x, x


def window(gain_word):
    """Lowest and highest x that the map drives over every residue."""
    # x never falls as the residue rises, so the ends of the residue range
    # give the ends of the window
    return position(gain_word, 0), position(gain_word, (1 << RESIDUE_BITS) - 1)


def gain_word(period_s, step_s):
    """Gain word for a DCO period and the pair's differential step a code."""
    period_s = _time("DCO period", period_s)
    step_s = _time("code step", step_s)
    word = round(GAIN_ONE * period_s / step_s)
    if word >= 1 << GAIN_BITS:
        raise ValueError(f"gain word {word} does not fit in {GAIN_BITS} bits "
                         f"({period_s:.4g} s over {step_s:.4g} s a code)")
    return word
