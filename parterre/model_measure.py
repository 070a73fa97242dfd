# ============================================================================
# model_measure.py  -  loop figures from the model's per-edge records
# ============================================================================

import math

import numpy as np

F_REF = 250e6
ROOT_HALF = 1.0 / math.sqrt(2.0)


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _series(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite value at index "
                           f"{int(np.flatnonzero(~np.isfinite(array))[0])}")
    return array


def _same_length(**series):
    sizes = {name: value.size for name, value in series.items()}
    if len(set(sizes.values())) != 1:
        raise MeasureError("sequences differ in length: %s"
                           % ", ".join(f"{name} {size}" for name, size in sizes.items()))


def _decisions(values, minimum):
    decisions = _series("decisions", values, minimum)
    if not np.all(np.isin(decisions, (-1.0, 1.0))):
        raise MeasureError("decisions must be +1 or -1")
    return decisions


# ----------------------------------------------------------------------------
# Loop gains from a run
# ----------------------------------------------------------------------------
def loop_gains(excess, decisions, fine, wander=None):
    """Phase moved a reference period by each decision and by the fine code.

    excess holds the DCO's excess time (ps) at edges 0 to n, decisions the
    decision of each edge (+1 early), fine the fine code that acts in the
    second half of each interval (launched on the falling edge after the
    edge), and wander the seeded DCO wander of each edge (ps a period, half
    of it in each interval that it straddles). The step from edge k to k+1 is
    fitted on decision k (its second half), decision k-1 (its first half),
    the mean fine code over the interval and a constant.
    Returns (phase a decision in ps, its share in the later half, ps a fine
    LSB a period); a sound loop gives a negative phase a decision, since an
    early edge must slow the DCO.
    """
    excess = _series("excess", excess, 8)
    count = excess.size - 1
    decisions = _decisions(decisions, count)[:count]
    fine = _series("fine", fine, count)[:count]
    step = np.diff(excess)
    if wander is not None:
        wander = _series("wander", wander, count + 1)
        step = step - 0.5 * (wander[:count] + wander[1:count + 1])
    rows = np.column_stack([np.ones(count - 1), decisions[1:], decisions[:-1],
                            0.5 * (fine[:-1] + fine[1:])])
    if np.linalg.matrix_rank(rows) < 4:
        raise MeasureError("the decisions and the fine code do not vary enough for the fit")
    fit, *_ = np.linalg.lstsq(rows, step[1:], rcond=None)
    total = fit[1] + fit[2]
    share = fit[1] / total if total != 0 else 0.5
    return float(total), float(share), float(fit[3])


def detector_gain(errors, decisions):
    """Equivalent gain of the detector (1/ps) on its own error statistics.

    The decision is the sign of -error, and its best linear fit on the error
    (Bussgang) is -K times the error, K = E|e| / E[e^2] about the mean.
    """
    errors = _series("errors", errors, 8)
    decisions = _decisions(decisions, errors.size)[:errors.size]
    centred = errors - errors.mean()
    power = float(np.mean(centred ** 2))
    if power == 0:
        raise MeasureError("the detector error does not vary")
    return float(-np.mean(decisions * centred) / power)


# ----------------------------------------------------------------------------
# Linearised jitter transfer
# ----------------------------------------------------------------------------
def transfer(frequency, gain, phase_step, share, fine_step, shift):
    """Reference-to-output jitter transfer of the linearised loop.

    The decision of edge k moves the excess time by phase_step, a share of it
    in the interval after edge k and the rest one interval later; the
    integrator adds 2^-shift fine LSB a decision and reaches the DCO half in
    the third and fully from the fourth interval after its edge. Output
    phase is the DCO's edge delay (minus its excess time).
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / F_REF)
    proportional = -phase_step * (share + (1.0 - share) / z)
    integral = -fine_step * 2.0 ** -shift * (0.5 * z ** -2 + 0.5 * z ** -3) / (1.0 - 1.0 / z)
    loop = gain * (proportional + integral)
    return loop / (z - 1.0 + loop)


def closed_loop_poles(gain, phase_step, share, fine_step, shift):
    """Roots in z of the loop's characteristic polynomial."""
    b = gain * phase_step
    i = gain * fine_step * 2.0 ** -shift
    # (z - 1 - b (s + (1 - s)/z)) (1 - 1/z) - i (z^-2 + z^-3)/2 = 0, times z^4
    proportional = np.polymul([1.0, -(1.0 + b * share), -b * (1.0 - share)], [1.0, -1.0])
    poly = np.concatenate([proportional, [0.0, 0.0]])
    poly = np.polyadd(poly, [0.0, 0.0, 0.0, -0.5 * i, -0.5 * i, 0.0])
    return np.roots(poly)


def bandwidth(gain, phase_step, share, fine_step, shift, low=1e4, high=None, points=4000):
    """-3 dB bandwidth (Hz) and peaking (dB) of the linearised transfer.

    Returns (0, nan) for a loop with a pole on or outside the unit circle.
    """
    for name, value in (("gain", gain), ("phase_step", phase_step), ("fine_step", fine_step)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    if not 0 <= share <= 1:
        raise MeasureError(f"share {share} is outside 0 to 1")
    # with no integral gain the integrator's pole sits on z = 1 and cancels
    poles = np.abs(closed_loop_poles(gain, phase_step, share, fine_step, shift))
    if np.any(poles > 1.0 + 1e-9) or (fine_step != 0 and np.any(poles >= 1.0)):
        return 0.0, float("nan")
    high = 0.5 * F_REF if high is None else high
    frequency = np.geomspace(low, high, points)
    magnitude = np.abs(transfer(frequency, gain, phase_step, share, fine_step, shift))
    peaking = 20.0 * math.log10(max(1.0, float(magnitude.max())))
    below = np.flatnonzero(magnitude < ROOT_HALF)
    if below.size == 0:
        return float(high), peaking
    first = below[0]
    if first == 0:
        return float(low), peaking
    # log-frequency interpolation at the crossing
    f0, f1 = np.log(frequency[first - 1]), np.log(frequency[first])
    m0, m1 = magnitude[first - 1], magnitude[first]
    crossing = f0 + (ROOT_HALF - m0) * (f1 - f0) / (m1 - m0)
    return float(math.exp(crossing)), peaking


def tone_transfer(reference, output, bins):
    """Measured transfer at DFT bins of a whole-period record, output over reference."""
    reference = _series("reference", reference, 8)
    output = _series("output", output, 8)
    _same_length(reference=reference, output=output)
    bins = np.asarray(bins, dtype=int)
    if np.any(bins <= 0) or np.any(bins >= reference.size // 2):
        raise MeasureError("tone bins must lie between 0 and half the record")
    stimulus = np.fft.rfft(reference)[bins]
    if np.any(np.abs(stimulus) < 1e-9 * reference.size):
        raise MeasureError("the reference holds no tone at some bin")
    return np.fft.rfft(output)[bins] / stimulus


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------
SPUR_CYCLES     = 4                 # fractional cycles a record, at least
SPUR_SPAN_HZ    = F_REF / 64        # a floor takes the residue bins in twice this
SPUR_FLOOR_BINS = 16                # residue bins for a floor, at least
SPUR_MARGIN_DB  = 10.0              # a spur closer to its floor is an upper bound


def spur_dbc(excess_ps, carrier_hz, period=64):
    """Fractional spur of one word by synchronous averaging, with its floor.

    excess_ps is the DCO's excess time at every reference edge over a whole
    number of the word's fractional cycles of period edges. The record is
    averaged over its cycles, and the spur is the largest line of the averaged
    cycle (a time deviation of amplitude A gives sidebands at
    20 log10(pi f0 A) dBc). The floor is the level that the random part leaves
    in the same bin, the mean power of the residue's bins nearest to it (as
    many as the record holds in 2 SPUR_SPAN_HZ, SPUR_FLOOR_BINS at least).
    A spur less than SPUR_MARGIN_DB above its floor is an upper bound.
    Returns a dict of level_dbc, frequency_hz, floor_dbc and bound.
    """
    if int(period) != period or period < 2:
        raise MeasureError(f"period {period!r} must be a whole number of edges, 2 or more")
    period = int(period)
    excess = _series("excess", excess_ps, SPUR_CYCLES * period)
    carrier_hz = float(carrier_hz)
    if not carrier_hz > 0:
        raise MeasureError(f"carrier {carrier_hz} must be positive")
    if excess.size % period:
        raise MeasureError(f"the record of {excess.size} edges is not a whole number "
                           f"of {period}-edge cycles")
    cycles = excess.size // period

    # Synchronous average and residue
    average = excess.reshape(cycles, period).mean(axis=0)
    residue = excess - np.tile(average, cycles)

    # Spur of the averaged cycle
    lines = np.abs(np.fft.rfft(average - average.mean())) * 2.0 / period
    if period % 2 == 0:
        lines[-1] *= 0.5
    line = 1 + int(np.argmax(lines[1:]))
    amplitude = lines[line] * 1e-12

    # Floor from the residue's bins beside the spur's bin
    power = np.abs(np.fft.rfft(residue)) ** 2
    centre = line * cycles
    wanted = max(SPUR_FLOOR_BINS, 2 * int(round(excess.size * SPUR_SPAN_HZ / F_REF)))
    near = np.arange(1, (excess.size + 1) // 2)
    near = near[near % cycles != 0]
    near = near[np.argsort(np.abs(near - centre), kind="stable")][:wanted]
    if near.size < wanted:
        raise MeasureError(f"{near.size} residue bins for the floor, {wanted} needed")
    scale = 1.0 if 2 * centre == excess.size else 2.0
    floor = scale * math.sqrt(float(power[near].mean())) / excess.size * 1e-12

    level = _dbc(carrier_hz, amplitude)
    floor_dbc = _dbc(carrier_hz, floor)
    return {"level_dbc": level, "frequency_hz": line * F_REF / period, "floor_dbc": floor_dbc,
            "bound": not level - floor_dbc >= SPUR_MARGIN_DB}


def _dbc(carrier_hz, amplitude_s):
    if amplitude_s <= 0:
        return -math.inf
    return 20.0 * math.log10(math.pi * carrier_hz * amplitude_s)


def worst(values, pick):
    """The worst of named figures: pick is min or max. Returns (name, value)."""
    if pick not in (min, max):
        raise MeasureError("pick must be min or max")
    if not values:
        raise MeasureError("no figures to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value!r}")
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
