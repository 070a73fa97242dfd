# ============================================================================
# switch_power_up_post.py - the clock switch's power-up in the first state
# ============================================================================
# Reads the waveforms of the two tops of benches/switch_power_up.sp, one with
# the switch's DCO-side latches set at power-up and one with them clear, and
# prints whether each raises ref_selected and passes the reference.

import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from parterre import measure  # noqa: E402

import clock_switch_post  # noqa: E402  (beside this script)
from clock_switch_post import InputError  # noqa: E402

WAVEFORM = "switch_power_up.txt"
SCHEDULE = "switch_power_up_schedule.txt"
LOG = "run.log"
KEYS = ("vdd", "t_ref", "ramp_end", "stop")

# the two tops and the state of their DCO-side latches at power-up
CASES = (("set", True), ("clear", False))

# a pulse of clk_out shorter than this share of the reference period, with
# the ring stopped, is a glitch
SHORT_PULSE_SHARE = 0.40


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_schedule(path):
    values = clock_switch_post.read_values(path, KEYS)
    if values["vdd"] <= 0 or values["t_ref"] <= 0:
        raise InputError(f"{path}: vdd and t_ref must be positive")
    if values["stop"] <= values["ramp_end"] + 2 * values["t_ref"]:
        raise InputError(f"{path}: the run must last two reference periods after the ramp")
    return values


def signals(case):
    return {"clk_out": f"v(clk_out_{case})", "status": f"v(ref_selected_{case})",
            "en_dco": f"v(x{case}.xswitch.en_dco)", "dco_clk": f"v(x{case}.dco_clk)"}


def read_waveform(path):
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise InputError(str(error)) from None
    wanted = ["time"] + [name for case, _ in CASES for name in signals(case).values()]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise InputError(f"{path}: needs the vectors {', '.join(missing)}, has {sorted(data)}")
    return data


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def case_figures(schedule, t, clk_out, status, en_dco, preset):
    """Periods to the status and to the first full reference pulse, and whether
    the case misses, for one top. The status and the pulse are sought after the
    supply ramp; one not found counts as the whole window."""
    level = schedule["vdd"] / 2
    start, t_ref = schedule["ramp_end"], schedule["t_ref"]
    if t[-1] < schedule["stop"] - 0.01 * t_ref:
        raise InputError(f"waveform ends at {t[-1]:.3e} s, before the stop at "
                         f"{schedule['stop']:.3e} s")
    if (np.interp(start, t, en_dco) > level) != preset:
        raise InputError("en_dco at the end of the supply ramp is not the case's preset "
                         f"({'high' if preset else 'low'})")
    window = (t[-1] - start) / t_ref

    rises = measure.crossings(t, status, level, "rise")
    rises = rises[rises >= start]
    selected = (rises[0] - start) / t_ref if rises.size else window

    pulse_list = [pulse for pulse in clock_switch_post.pulses(t, clk_out, level)
                  if pulse[0] >= start]
    first = clock_switch_post.first_full_reference(pulse_list, start, t[-1], t_ref)
    passed = (first - start) / t_ref if first is not None else window
    shortest = min((width for _, width, _ in pulse_list), default=None)

    miss = (not rises.size or status[-1] < level or first is None
            or (shortest is not None and shortest < SHORT_PULSE_SHARE * t_ref))
    return {"status_periods": selected, "ref_periods": passed, "miss": miss}


def figures(schedule, data):
    t = data["time"]
    result, misses = {}, 0
    for case, preset in CASES:
        names = signals(case)
        values = case_figures(schedule, t, data[names["clk_out"]], data[names["status"]],
                              data[names["en_dco"]], preset)
        result[f"{case}_status_periods"] = values["status_periods"]
        result[f"{case}_ref_periods"] = values["ref_periods"]
        misses += values["miss"]
    result["status_periods"] = max(result[f"{case}_status_periods"] for case, _ in CASES)
    result["ref_periods"] = max(result[f"{case}_ref_periods"] for case, _ in CASES)
    result["misses"] = misses
    # the stopped ring's output at the end of the run, lower of the two tops
    result["dco_clk_end_v"] = min(data[signals(case)["dco_clk"]][-1] for case, _ in CASES)
    return result


def main(folder):
    try:
        schedule = read_schedule(os.path.join(folder, SCHEDULE))
        values = figures(schedule, read_waveform(os.path.join(folder, WAVEFORM)))
    except (InputError, ValueError) as error:
        print(f"switch_power_up_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        measure.print_figure(name, value)

    clock_switch_post.print_cost(os.path.join(folder, LOG), "switch_power_up_post")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
