# ============================================================================
# clock_switch_post.py - pulse widths and reset recovery of the clock switch
# ============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from parterre import measure  # noqa: E402

WAVEFORM = "clock_switch.txt"
STATUS = "clock_switch_status.txt"
SCHEDULE = "clock_switch_schedule.txt"
LOG = "run.log"
SIGNAL = "v(clk_out)"
STATUS_SIGNALS = ("v(sel)", "v(rst_n)", "v(ref_selected)")
KEYS = ("vdd", "t_ref", "t_dco", "toggle_start", "toggle_end",
        "reset_a", "reset_a_end", "reset_b", "reset_b_end")

# a full reference pulse lasts half a reference period within this share
FULL_PULSE_TOLERANCE = 0.1

# a pulse shorter than this share of the reference period comes from the DCO
DCO_PULSE_SHARE = 0.25


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_values(path, keys):
    """The 'name value' lines of a schedule file, which must hold every key."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    values = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise InputError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise InputError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    return values


def read_schedule(path):
    values = read_values(path, KEYS)
    if values["t_ref"] <= 0 or values["t_dco"] <= 0 or values["vdd"] <= 0:
        raise InputError(f"{path}: t_ref, t_dco and vdd must be positive")
    for start, end in (("toggle_start", "toggle_end"), ("reset_a", "reset_a_end"),
                       ("reset_b", "reset_b_end")):
        if values[end] <= values[start]:
            raise InputError(f"{path}: {end} is not after {start}")
    return values


def read_waveform(path):
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise InputError(str(error)) from None
    if "time" not in data or SIGNAL not in data:
        raise InputError(f"{path}: needs the vectors time and {SIGNAL}, has {sorted(data)}")
    return data["time"], data[SIGNAL]


def read_status(path):
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise InputError(str(error)) from None
    missing = [name for name in ("time",) + STATUS_SIGNALS if name not in data]
    if missing:
        raise InputError(f"{path}: needs the vectors {', '.join(missing)}, has {sorted(data)}")
    return data["time"], [data[name] for name in STATUS_SIGNALS]


def read_cost(path):
    """CPU seconds and time points of the ngspice run, and warnings for those missing."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError:
        return {}, [f"{path}: no such file, so the run's cost is not reported"]
    cost, warnings = {}, []

    # fields 2 to 15 of /proc/PID/stat: comm, state, then utime and stime last
    rate = re.search(r"^cpu_ticks_per_s (\d+)\s*$", text, re.M)
    stat = re.search(r"^cpu_stat (\S+) [A-Za-z]((?: -?\d+){12})\s*$", text, re.M)
    if not rate or not stat or int(rate.group(1)) == 0:
        warnings.append(f"{path}: no CPU time (cpu_ticks_per_s and cpu_stat lines)")
    elif stat.group(1) != "(ngspice)":
        warnings.append(f"{path}: the CPU time is that of {stat.group(1)}, not of ngspice")
    else:
        ticks = [int(field) for field in stat.group(2).split()]
        cost["cpu_s"] = (ticks[-2] + ticks[-1]) / int(rate.group(1))

    for kind in ("Accepted", "Rejected"):
        found = re.findall(rf"^{kind} timepoints\s*=\s*(\d+)\s*$", text, re.M)
        if found:
            cost[kind.lower() + "_points"] = int(found[-1])
        else:
            warnings.append(f"{path}: no '{kind} timepoints' line")
    return cost, warnings


def print_cost(path, script):
    """Print the run's cost figures; the cost never fails the bench's figures,
    so a missing line is a warning on stderr."""
    cost, warnings = read_cost(path)
    for name, value in cost.items():
        measure.print_figure(name, value)
    for warning in warnings:
        print(f"{script}: warning: {warning}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------
def pulses(t, v, level):
    """(start, width, high) of every pulse bounded by two crossings."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    edges = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    return [(start, end - start, rising)
            for (start, rising), (end, _) in zip(edges[:-1], edges[1:])]


def shortest(pulse_list, start, end):
    widths = [width for begin, width, _ in pulse_list if begin + width >= start and begin <= end]
    return min(widths) if widths else None


def first_full_reference(pulse_list, start, end, t_ref):
    half = t_ref / 2
    for begin, width, high in pulse_list:
        if high and start <= begin <= end and abs(width - half) <= FULL_PULSE_TOLERANCE * half:
            return begin
    return None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(schedule, t, v):
    if t[-1] < schedule["reset_b_end"] - 0.01 * schedule["t_ref"]:
        raise InputError(f"waveform ends at {t[-1]:.3e} s, before the last reset case")
    pulse_list = pulses(t, v, schedule["vdd"] / 2)
    t_dco, t_ref = schedule["t_dco"], schedule["t_ref"]

    toggle = shortest(pulse_list, schedule["toggle_start"], schedule["toggle_end"])
    if toggle is None:
        raise InputError("no clk_out pulse in the select window")

    periods, ratios = [], []
    for case in ("reset_a", "reset_b"):
        start, end = schedule[case], schedule[case + "_end"]
        first = first_full_reference(pulse_list, start, end, t_ref)
        # no reference pulse at all counts as the whole window, which fails
        periods.append(((first if first is not None else end) - start) / t_ref)
        width = shortest(pulse_list, start, end)
        if width is not None:
            ratios.append(width / t_dco)

    result = {
        "min_pulse_ratio": toggle / t_dco,
        "reset_ref_periods": max(periods),
        "reset_a_ref_periods": periods[0],
        "reset_b_ref_periods": periods[1],
    }
    if ratios:
        result["reset_min_pulse_ratio"] = min(ratios)
    return result


# ----------------------------------------------------------------------------
# Status
# ----------------------------------------------------------------------------
def requests(t, sel, rst_n, level):
    """(time, to_reference) of every change of the request; the first is t[0]."""
    events = [(time, "sel", True) for time in measure.crossings(t, sel, level, "rise")]
    events += [(time, "sel", False) for time in measure.crossings(t, sel, level, "fall")]
    events += [(time, "rst_n", True) for time in measure.crossings(t, rst_n, level, "rise")]
    events += [(time, "rst_n", False) for time in measure.crossings(t, rst_n, level, "fall")]
    high = {"sel": sel[0] > level, "rst_n": rst_n[0] > level}
    wanted = not (high["sel"] and high["rst_n"])
    changes = [(t[0], wanted)]
    for time, name, rising in sorted(events):
        high[name] = rising
        now = not (high["sel"] and high["rst_n"])
        if now != wanted:
            changes.append((time, now))
            wanted = now
    return changes


def status_figures(schedule, pulse_list, t, sel, rst_n, status):
    """Delays of the status after each request, and the requests it misreports."""
    level = schedule["vdd"] / 2
    if t[-1] < schedule["reset_b_end"] - 0.01 * schedule["t_ref"]:
        raise InputError(f"status ends at {t[-1]:.3e} s, before the last reset case")
    changes = requests(t, sel, rst_n, level)
    rises = measure.crossings(t, status, level, "rise")
    falls = measure.crossings(t, status, level, "fall")
    ends = [time for time, _ in changes[1:]] + [t[-1]]

    # every request must move the status once, the right way
    delays = {True: [], False: []}
    errors = 0
    for (start, to_reference), end in zip(changes, ends):
        found = rises if to_reference else falls
        other = falls if to_reference else rises
        inside = found[(found > start) & (found <= end)]
        if inside.size != 1 or np.any((other > start) & (other <= end)):
            errors += 1
        if inside.size:
            delays[to_reference].append((inside[0] - start) / schedule["t_ref"])

    # no DCO pulse may leave the switch while the status reports the reference
    short = DCO_PULSE_SHARE * schedule["t_ref"]
    for begin, width, _ in pulse_list:
        if width < short:
            inside = np.any((rises > begin) & (rises < begin + width)) or np.any(
                (falls > begin) & (falls < begin + width))
            if inside or np.interp(begin, t, status) > level:
                errors += 1

    if not delays[True] or not delays[False]:
        raise InputError("the status never followed a request for the reference and one for "
                         "the loop")
    return {
        "status_ref_periods": max(delays[True]),
        "status_loop_periods": max(delays[False]),
        "status_errors": errors,
    }


def main(folder):
    try:
        schedule = read_schedule(os.path.join(folder, SCHEDULE))
        t, v = read_waveform(os.path.join(folder, WAVEFORM))
        values = figures(schedule, t, v)
        status_t, (sel, rst_n, status) = read_status(os.path.join(folder, STATUS))
        values.update(status_figures(schedule, pulses(t, v, schedule["vdd"] / 2), status_t,
                                     sel, rst_n, status))
    except (InputError, ValueError) as error:
        print(f"clock_switch_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        measure.print_figure(name, value)

    print_cost(os.path.join(folder, LOG), "clock_switch_post")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
