# ============================================================================
# dtc_post.py  -  DTC pair linearity, range, settling and power
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from parterre import measure  # noqa: E402

EDGES_FILE = "dtc_edges.txt"
PERIOD = 4e-9
FIRST_EDGE = 2e-9
SWEEP = 64
DYNAMIC = 8
FULL_CODE = 511
SPAN = 500e-12


class PostError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Code schedule of the deck
# ----------------------------------------------------------------------------
def sweep_code(step):
    return 8 * step + step % 8


def dynamic_step(index):
    """Sweep step whose code the dynamic period index carries."""
    return index ^ 63 if index % 2 else index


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


def window(delays):
    """Indices of the centred 500 ps window of a rising delay curve."""
    middle = 0.5 * (delays[0] + delays[-1])
    low = np.flatnonzero(delays <= middle - SPAN / 2)
    high = np.flatnonzero(delays >= middle + SPAN / 2)
    first = low[-1] if low.size else 0
    last = high[0] if high.size else delays.size - 1
    return first, last


def window_inl(codes, delays):
    first, last = window(delays)
    _, peak = measure.inl(codes[first:last + 1], delays[first:last + 1])
    return peak


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(data):
    for name in ("time", "v(ref_in)", "v(ref_dly)", "v(div_in)", "v(div_dly)",
                 "v(wide_in)", "v(wide_dly)", "v(vdtc)", "i(vdtc)"):
        if name not in data:
            raise PostError(f"vector {name} missing")
    time = data["time"]
    vdd = float(np.mean(data["v(vdtc)"]))
    if not 0.5 < vdd < 1.0:
        raise PostError(f"supply {vdd:.3f} V out of range")
    level = vdd / 2
    periods = 1 + SWEEP + DYNAMIC

    ref = branch_delays(time, data["v(ref_in)"], data["v(ref_dly)"], level, periods)
    div = branch_delays(time, data["v(div_in)"], data["v(div_dly)"], level, periods)
    wide = branch_delays(time, data["v(wide_in)"], data["v(wide_dly)"], level, periods)

    # static sweep, periods 1 to SWEEP
    codes = np.array([sweep_code(step) for step in range(SWEEP)], dtype=float)
    static = slice(1, 1 + SWEEP)
    pair = div[static] - ref[static]
    range_s = pair[-1] - pair[0]
    if range_s <= 0:
        raise PostError("differential delay does not rise with code_d")
    inl_pair = window_inl(codes, pair)

    branch = wide[static]
    if branch[-1] - branch[0] <= 0:
        raise PostError("wide branch delay does not rise with its code")
    inl_branch = window_inl(codes, branch)
    if inl_branch <= 0:
        raise PostError("wide branch INL is zero")

    # dynamic run against the static value of the same code
    errors = []
    for index in range(DYNAMIC):
        period = 1 + SWEEP + index
        step = dynamic_step(index)
        errors.append(abs(div[period] - div[1 + step]))
        errors.append(abs(ref[period] - ref[1 + step]))

    start = FIRST_EDGE + PERIOD
    power = measure.supply_power(time, data["i(vdtc)"], vdd, start, start + SWEEP * PERIOD)

    return {
        "inl_pp_ps": inl_pair * 1e12,
        "range_ps": range_s * 1e12,
        "lsb_ps": range_s / FULL_CODE * 1e12,
        "inl_ratio": inl_pair / inl_branch,
        "inl_branch_ps": inl_branch * 1e12,
        "span_ref_ps": (ref[1] - ref[SWEEP]) * 1e12,
        "span_div_ps": (div[SWEEP] - div[1]) * 1e12,
        "span_wide_ps": (branch[-1] - branch[0]) * 1e12,
        "dynamic_error_ps": max(errors) * 1e12,
        "power_mw": power * 1e3,
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = measure.read_wrdata(os.path.join(directory, EDGES_FILE))
        results = figures(data)
    except ValueError as error:
        sys.exit(f"dtc_post: {error}")
    for name, value in results.items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    main()
