# ============================================================================
# dtc_post.py  -  DTC pair delays, step, windows, INL and settling
# ============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))))
from parterre import dtc_map, measure  # noqa: E402

PERIOD     = 4e-9
FIRST_EDGE = 2e-9
FULL_CODE  = dtc_map.FULL_CODE
SPAN       = 500e-12
WARM       = 1                      # periods at WARM_CODE before the sweep
WARM_CODE  = 256
PAIR       = ("time", "v(ref_in)", "v(ref_dly)", "v(div_in)", "v(div_dly)", "v(vdtc)",
              "i(vdtc)")
WIDE       = ("v(wide_in)", "v(wide_dly)")


class PostError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The first conversion follows the start from the operating point, and the
# detector's first decision sets its state. One period at a fixed code keeps
# both out of the sweep.
def schedule(static, dynamic=()):
    """Code of every period: warm-up, static sweep, then the dynamic codes."""
    return [WARM_CODE] * WARM + list(static) + list(dynamic)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------
def branch_delays(time, source, output, level, periods):
    """Delay from each rising input edge to the next rising output edge."""
    starts = measure.crossings(time, source, level, "rise")
    ends = measure.crossings(time, output, level, "rise")
    if starts.size != periods:
        raise PostError(f"{starts.size} input edges, expected {periods}")

    after = np.searchsorted(ends, starts)
    if np.any(after >= ends.size):
        raise PostError("an input edge has no output edge after it")
    delays = ends[after] - starts
    if np.any(delays > PERIOD / 2):
        late = int(np.argmax(delays > PERIOD / 2))
        raise PostError(f"period {late}: no output edge within half a period")
    return delays


def read_run(path, codes, wide=False):
    """Delays of every period of one run, with the power of the pair and its bias."""
    data = measure.read_wrdata(path)
    for name in PAIR + (WIDE if wide else ()):
        if name not in data:
            raise PostError(f"{path}: vector {name} missing")
    time = data["time"]
    vdd = float(np.mean(data["v(vdtc)"]))
    if not 0.5 < vdd < 1.0:
        raise PostError(f"{path}: supply {vdd:.3f} V out of range")
    level = vdd / 2
    periods = len(codes)

    run = {"codes": np.asarray(codes, dtype=int),
           "ref": branch_delays(time, data["v(ref_in)"], data["v(ref_dly)"], level, periods),
           "div": branch_delays(time, data["v(div_in)"], data["v(div_dly)"], level, periods)}
    if wide:
        run["wide"] = branch_delays(time, data["v(wide_in)"], data["v(wide_dly)"], level,
                                    periods)
    start = FIRST_EDGE + WARM * PERIOD
    run["power"] = measure.supply_power(time, data["i(vdtc)"], vdd, start,
                                        FIRST_EDGE + (periods - 1) * PERIOD)
    return run


# ----------------------------------------------------------------------------
# Step and windows
# ----------------------------------------------------------------------------
def static_curve(codes, delays):
    """Codes and delays of a sweep, in code order, with every code once."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size:
        raise PostError(f"{codes.size} codes but {delays.size} delays")
    order = np.argsort(codes, kind="stable")
    codes, delays = codes[order], delays[order]
    if np.any(np.diff(codes) == 0):
        raise PostError("a code appears twice in the sweep")
    return codes, delays


def slope(codes, delays, low, high):
    """Least-squares slope of the delay over the codes from low to high."""
    inside = (codes >= low) & (codes <= high)
    if np.count_nonzero(inside) < 3:
        raise PostError(f"fewer than 3 swept codes in {low} to {high}")
    return float(np.polyfit(codes[inside], delays[inside], 1)[0])


def pair_step(codes, pair, period):
    """Differential step a code over the window that the map drives at period."""
    codes, pair = static_curve(codes, pair)
    step = (pair[-1] - pair[0]) / (codes[-1] - codes[0])
    if not step > 0:
        raise PostError("differential delay does not rise with code_d")

    # the window follows the step, so iterate until it holds still
    seen = []
    for _ in range(10):
        window = dtc_map.window(dtc_map.gain_word(period, step))
        if window in seen:
            return step
        seen.append(window)
        step = slope(codes, pair, *window)
        if not step > 0:
            raise PostError(f"differential delay falls over codes {window[0]} to {window[1]}")
    raise PostError("the step over the map's window does not settle")


def code_step(run, frequency):
    static = slice(WARM, None)
    return pair_step(run["codes"][static], (run["div"] - run["ref"])[static], 1 / frequency)


def map_plan(step, frequencies):
    plan = {}
    for frequency in frequencies:
        word = dtc_map.gain_word(1 / frequency, step)
        plan[frequency] = {"gain_word": word, "window": dtc_map.window(word)}
    return plan


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def window_inl(codes, delays, low, high):
    """INL against the end-point line over codes low to high, both of them swept."""
    codes, delays = static_curve(codes, delays)
    inside = (codes >= low) & (codes <= high)
    chosen = codes[inside]
    if chosen.size < 3 or chosen[0] != low or chosen[-1] != high:
        raise PostError(f"the sweep does not hold both ends of the window {low} to {high}")
    _, peak = measure.inl(chosen, delays[inside])
    return peak


def centred_window(delays):
    """Indices of the centred 500 ps window of a rising delay curve."""
    middle = 0.5 * (delays[0] + delays[-1])
    low = np.flatnonzero(delays <= middle - SPAN / 2)
    high = np.flatnonzero(delays >= middle + SPAN / 2)
    first = low[-1] if low.size else 0
    last = high[0] if high.size else delays.size - 1
    return first, last


def branch_inl(run):
    """INL of the wide branch over its own centred 500 ps window."""
    codes, delays = static_curve(run["codes"][WARM:], run["wide"][WARM:])
    if delays[-1] - delays[0] < SPAN:
        raise PostError("the wide branch spans less than 500 ps")
    first, last = centred_window(delays)
    _, peak = measure.inl(codes[first:last + 1], delays[first:last + 1])
    if peak <= 0:
        raise PostError("wide branch INL is zero")
    return peak


# ----------------------------------------------------------------------------
# Figures of one seed
# ----------------------------------------------------------------------------
def seed_figures(run, codes, static_count, plan, low_frequency, high_frequency):
    """Figures of one seed run laid out by schedule()."""
    codes = np.asarray(codes, dtype=int)
    if codes.size != run["ref"].size:
        raise PostError(f"{codes.size} codes but {run['ref'].size} periods")
    static = slice(WARM, WARM + static_count)
    pair = (run["div"] - run["ref"])[static]
    swept, curve = static_curve(codes[static], pair)
    if swept[0] != 0 or swept[-1] != FULL_CODE:
        raise PostError("the sweep does not hold codes 0 and 511")

    low, high = plan[low_frequency]["window"]
    inner = plan[high_frequency]["window"]

    # Dynamic periods against the static period of the same code. The pair's
    # differential delay is compared, because both branches drift together by
    # up to 3 ps a period for ten periods after the start.
    where = {int(code): WARM + index for index, code in enumerate(codes[static])}
    difference = run["div"] - run["ref"]
    errors = []
    for period in range(WARM + static_count, codes.size):
        if int(codes[period]) not in where:
            raise PostError(f"dynamic code {codes[period]} has no static period")
        errors.append(abs(difference[period] - difference[where[int(codes[period])]]))
    if not errors:
        raise PostError("no dynamic periods")

    return {"inl_pp_ps": window_inl(swept, curve, low, high) * 1e12,
            "inl_high_ps": window_inl(swept, curve, *inner) * 1e12,
            "range_ps": (curve[-1] - curve[0]) * 1e12,
            "step_ps": slope(swept, curve, low, high) * 1e12,
            "dynamic_error_ps": max(errors) * 1e12,
            "power_mw": run["power"] * 1e3}


# ----------------------------------------------------------------------------
# Span of one part
# ----------------------------------------------------------------------------
SPAN_CODES = [0, FULL_CODE]         # static codes of a span run, after the warm-up


def span_range(run, codes):
    """Differential delay at code_d 511 less that at code_d 0, of a run laid out by schedule()."""
    codes = np.asarray(codes, dtype=int)
    if codes.size != run["ref"].size:
        raise PostError(f"{codes.size} codes but {run['ref'].size} periods")
    swept, curve = static_curve(codes[WARM:], (run["div"] - run["ref"])[WARM:])
    if swept[0] != 0 or swept[-1] != FULL_CODE:
        raise PostError("the sweep does not hold codes 0 and 511")
    span = float(curve[-1] - curve[0])
    if not span > 0:
        raise PostError("differential delay does not rise with code_d")
    return span


def range_gain_word(period_s, range_s):
    """Gain word of the mean step over the full range, unbounded, for one DCO period."""
    if not (np.isfinite(period_s) and period_s > 0 and np.isfinite(range_s) and range_s > 0):
        raise PostError(f"period {period_s!r} and range {range_s!r} must be positive")
    return round(dtc_map.GAIN_ONE * period_s * FULL_CODE / range_s)


# ----------------------------------------------------------------------------
# A part's own window
# ----------------------------------------------------------------------------
def own_plan(run, codes, static_count, frequency):
    """Step, gain word and window that a part's own gain gives at one frequency."""
    codes = np.asarray(codes, dtype=int)
    if codes.size != run["ref"].size:
        raise PostError(f"{codes.size} codes but {run['ref'].size} periods")
    static = slice(WARM, WARM + static_count)
    step = pair_step(codes[static], (run["div"] - run["ref"])[static], 1 / frequency)
    word = dtc_map.gain_word(1 / frequency, step)
    return {"step": step, "gain_word": word, "window": dtc_map.window(word)}


def window_codes(low, high):
    """Every code of a window, in ascending order."""
    if not 0 <= low < high <= FULL_CODE:
        raise PostError(f"window {low} to {high} is not inside 0 to {FULL_CODE}")
    return list(range(low, high + 1))


def full_window_inl(run, codes, low, high):
    """INL over every code of the window low to high, each code swept once."""
    codes = np.asarray(codes, dtype=int)
    if codes.size != run["ref"].size:
        raise PostError(f"{codes.size} codes but {run['ref'].size} periods")
    swept, curve = static_curve(codes[WARM:], (run["div"] - run["ref"])[WARM:])
    inside = (swept >= low) & (swept <= high)
    if np.count_nonzero(inside) != high - low + 1:
        raise PostError(f"the sweep misses codes of the window {low} to {high}")
    return window_inl(swept, curve, low, high)


# ----------------------------------------------------------------------------
# Spread over seeds
# ----------------------------------------------------------------------------
def spread(values):
    """Least, greatest, mean, standard deviation and the seeds at both ends."""
    if not values:
        raise PostError("no seed values")
    seeds = sorted(values)
    numbers = np.array([values[seed] for seed in seeds], dtype=float)
    if not np.all(np.isfinite(numbers)):
        raise PostError("a seed value is not finite")
    return {"least": float(numbers.min()), "greatest": float(numbers.max()),
            "mean": float(numbers.mean()), "std": float(numbers.std(ddof=1))
            if numbers.size > 1 else 0.0,
            "least_seed": seeds[int(np.argmin(numbers))],
            "greatest_seed": seeds[int(np.argmax(numbers))]}


SEED_LINE = re.compile(r"^seed(\d+)_([a-z0-9_]+) = (\S+)$")


def seed_table(text):
    """Each seed's figures from a bench log, by figure and then by seed."""
    table = {}
    for line in text.splitlines():
        match = SEED_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise PostError(f"unreadable figure line {line!r}") from None
        table.setdefault(match.group(2), {})[int(match.group(1))] = value
    if not table:
        raise PostError("no seed figures in the log")
    seeds = set(table[next(iter(table))])
    for name, values in table.items():
        if set(values) != seeds:
            raise PostError(f"{name} is not given for every seed")
    return table


def worst_seeds(values, count, largest):
    """The count seeds with the largest (or smallest) values, worst first."""
    if len(values) < count:
        raise PostError(f"{len(values)} seeds, {count} asked for")
    order = sorted(values, key=lambda seed: (-values[seed] if largest else values[seed], seed))
    return order[:count]


# ----------------------------------------------------------------------------
# Worst over seeds
# ----------------------------------------------------------------------------
LARGEST  = ("inl_pp_ps", "inl_high_ps", "dynamic_error_ps", "power_mw")
SMALLEST = ("range_ps",)


def worst(results):
    """Worst of each figure over (seed, figures) pairs."""
    if not results:
        raise PostError("no seed results")
    out = {}
    for name in LARGEST + SMALLEST:
        values = []
        for seed, figures in results:
            if name not in figures or not np.isfinite(figures[name]):
                raise PostError(f"seed {seed}: {name} missing or not finite")
            values.append(figures[name])
        out[name] = max(values) if name in LARGEST else min(values)
    return out
