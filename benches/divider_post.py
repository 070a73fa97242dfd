# ============================================================================
# divider_post.py  -  MMD period count against the captured modulus
# ============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from parterre import measure  # noqa: E402

MODULI = range(8, 32)
PERIODS_PER_MODULUS = 1
# cell 3 joining the chain as every bit changes, and leaving it
CHANGES = [(15, 16), (16, 15)]
TOLERANCE = 0.05          # input periods
GUARD = 50e-12            # mod bits must hold this long either side of the capture edge
SKIP = 1                  # the edge at the start, which ends no real cycle
BITS = ["v(mod4)", "v(mod3)", "v(mod2)", "v(mod1)", "v(mod0)"]
VECTORS = ["time", "v(clk)", "v(div_out)"] + BITS
POINTS = {"time_points_accepted": "Accepted timepoints",
          "time_points_rejected": "Rejected timepoints",
          "newton_iterations":    "Transient iterations"}


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def load(path):
    data = measure.read_wrdata(path)
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return data


def modulus_at(data, level, when):
    value = 0
    for name in BITS:
        value = 2 * value + int(np.interp(when, data["time"], data[name]) > level)
    return value


# ----------------------------------------------------------------------------
# Period count
# ----------------------------------------------------------------------------

def count(data):
    t = data["time"]
    level = 0.5 * float(np.max(data["v(clk)"]))
    clock = measure.crossings(t, data["v(clk)"], level)
    edges = measure.crossings(t, data["v(div_out)"], level)
    if clock.size < 16:
        raise ValueError(f"{clock.size} clock edges, the clock did not run")
    if edges.size < SKIP + 3:
        raise ValueError(f"{edges.size} div_out edges, too few to count")
    period = float(np.median(measure.periods(clock)))

    # Each capture edge k sets the period from edge k+1 to edge k+2.
    wrong, unstable, changes = 0, 0, 0
    checked = {modulus: 0 for modulus in MODULI}
    crossed = {change: 0 for change in CHANGES}
    previous = None
    for k in range(SKIP, edges.size - 2):
        captured = modulus_at(data, level, edges[k])
        early = modulus_at(data, level, edges[k] - GUARD)
        late = modulus_at(data, level, edges[k] + GUARD)
        if not early == captured == late:
            unstable += 1
            previous = None
            continue
        ratio = (edges[k + 2] - edges[k + 1]) / period
        if abs(ratio - captured) > TOLERANCE:
            wrong += 1
        if captured in checked:
            checked[captured] += 1
        if previous is not None and captured != previous:
            changes += 1
        if (previous, captured) in crossed:
            crossed[(previous, captured)] += 1
        previous = captured

    short = sum(max(0, PERIODS_PER_MODULUS - n) for n in checked.values())
    short += sum(n == 0 for n in crossed.values())

    # A retimed edge follows a rising clk edge more closely than a falling one.
    falling = measure.crossings(t, data["v(clk)"], level, "fall")
    after, untimed = [], 0
    for edge in edges[SKIP:]:
        rise_before = clock[clock < edge]
        fall_before = falling[falling < edge]
        if rise_before.size == 0:
            raise ValueError(f"div_out edge at {edge:.4g} s comes before any clk edge")
        after.append(edge - rise_before[-1])
        if fall_before.size and fall_before[-1] > rise_before[-1]:
            untimed += 1

    lows = measure.crossings(t, data["v(div_out)"], level, "fall")
    highs = [low - edge for edge in edges[SKIP:] for low in lows[lows > edge][:1]]
    if not highs:
        raise ValueError("div_out never falls after a counted edge")
    return {
        "count_errors": wrong + unstable + short + untimed,
        "wrong_periods": wrong,
        "unstable_captures": unstable,
        "missing_checks": short,
        "untimed_edges": untimed,
        "periods_checked": sum(checked.values()),
        "moduli_checked": sum(n >= PERIODS_PER_MODULUS for n in checked.values()),
        "modulus_changes": changes,
        "clk_to_div_ps": float(np.mean(after)) * 1e12,
        "high_min_ps": float(np.min(highs)) * 1e12,
    }


# ----------------------------------------------------------------------------
# Run statistics
# ----------------------------------------------------------------------------

def cpu_seconds(path, ticks=None):
    """User plus system CPU time from a copy of the process's /proc stat line."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()

    # Fields after the command name, which sits in parentheses, start at the
    # state (field 3), so utime and stime (fields 14 and 15) are 11 and 12.
    head, _, tail = text.rpartition(")")
    if "(" not in head:
        raise ValueError(f"{path}: not a /proc stat line")
    command = head.partition("(")[2]
    if command != "ngspice":
        raise ValueError(f"{path}: CPU time of {command}, not of ngspice")
    fields = tail.split()
    try:
        utime, stime = int(fields[11]), int(fields[12])
    except (IndexError, ValueError):
        raise ValueError(f"{path}: not a /proc stat line") from None
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    return (utime + stime) / ticks


def time_points(path):
    """Accepted and rejected time points and Newton iterations from rusage."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    points = {}
    for name, label in POINTS.items():
        found = re.findall(r"^%s\s*=\s*(\d+)\s*$" % label, text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: no single '{label}' line")
        points[name] = int(found[0])
    return points


def statistics(folder):
    """Run statistics that exist, and a warning for each that does not.

    They are reported for the CPU budget and gate nothing, so a missing one
    leaves the count standing.
    """
    figures, warnings = {}, []
    try:
        figures["cpu_s"] = cpu_seconds(os.path.join(folder, "divider_cpu.txt"))
    except ValueError as error:
        warnings.append(f"no CPU time ({error})")
    try:
        figures.update(time_points(os.path.join(folder, "divider_points.txt")))
    except ValueError as error:
        warnings.append(f"no time point counts ({error})")
    return figures, warnings


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = count(load(os.path.join(folder, "divider.txt")))
    except ValueError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 1
    run, warnings = statistics(folder)
    for name, value in {**figures, **run}.items():
        measure.print_figure(name, value)
    for warning in warnings:
        print(f"divider_post: warning: {warning}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
