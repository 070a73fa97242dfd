# ============================================================================
# dco_post.py  -  DCO band table, Kp and fine carry figures
# ============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from parterre import measure  # noqa: E402

BANDS = 32
FINE_CODES = 1023
TARGET_KP = 1.2e-4
TARGET_FREQUENCY = 3.996e9
LOW_FREQUENCY = 2.0e9
MIN_PERIODS = 6
REFERENCE_PERIOD = 4e-9

# proportional settings: hold codes 0, 4 and 7, and the gear on code 0
SETTINGS = ["str0", "str4", "str7", "gear"]
HOLD = ["str0", "str4", "str7"]
MIDDLE = "str4"

# proportional windows of both Kp runs, as (setting, decision); the 2.0 GHz
# band run stops before the repeat
WINDOWS = [("str0", "up"), ("str0", "down"), ("str4", "down"), ("str4", "up"), ("str7", "up"),
           ("str7", "down"), ("gear", "down"), ("gear", "up"), ("str0", "up")]

# fine code switches of the same run; the first and fourth only move from
# the preset to 511 and from 511 to 255, and are not judged
CARRIES = {2: (511, 512), 3: (512, 511), 5: (255, 256), 6: (256, 255)}
SWITCHES = 6


class BenchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def read_schedule(path):
    """Windows, switch instants and scalars that the deck wrote."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if not lines or lines[0] != ["schedule"]:
        raise BenchError(f"{path}: no schedule header")
    if lines[-1] != ["end"]:
        raise BenchError(f"{path}: no end line, the run stopped early")

    schedule = {"segment": {}, "switch": {}, "stop": {}, "land": {}, "band4ghz": None,
                "band2ghz": None, "power": None, "preset": None, "preset2": None}
    # fields of each kind of line, and where its numbers start
    shapes = {"segment": (5, 3), "switch": (4, 3), "land": (4, 3), "stop": (3, 2),
              "band4ghz": (2, 1), "band2ghz": (2, 1), "power": (2, 1), "preset": (2, 1),
              "preset2": (2, 1)}
    for number, fields in enumerate(lines[1:-1], start=2):
        kind = fields[0]
        if kind not in shapes or len(fields) != shapes[kind][0]:
            raise BenchError(f"{path}: line {number} is not understood: {' '.join(fields)}")
        try:
            values = [float(field) for field in fields[shapes[kind][1]:]]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} is not finite")
        if kind == "segment":
            schedule["segment"][(fields[1], fields[2])] = tuple(values)
        elif kind == "switch":
            schedule["switch"][(fields[1], fields[2])] = values[0]
        elif kind == "land":
            schedule["land"][(fields[1], fields[2])] = values[0]
        elif kind == "stop":
            schedule["stop"][fields[1]] = values[0]
        else:
            schedule[kind] = values[0]
    if schedule["band4ghz"] is None:
        raise BenchError(f"{path}: no 4 GHz band")
    if schedule["band2ghz"] is None:
        raise BenchError(f"{path}: no 2.0 GHz band")
    return schedule


def analysis_seconds(path):
    """Sum of ngspice's analysis time over every transient in the log.

    The deck resets the circuit before each transient, which restarts the
    count, so each transient prints its own time.
    """
    try:
        with open(path, errors="replace") as handle:
            lines = [line for line in handle if line.startswith("Total analysis time")]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if not lines:
        raise BenchError(f"{path}: no analysis time printed")
    total = 0.0
    for line in lines:
        try:
            total += float(line.split("=")[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: analysis time not understood: {line.strip()}")
    return total


def time_points(path):
    """Accepted time points over every transient in the log, which do not
    move with the load on the machine as the analysis time does."""
    try:
        with open(path, errors="replace") as handle:
            lines = [line for line in handle
                     if line.startswith(("No. of Data Rows", "Total analysis time"))]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    rows = [line for line in lines if line.startswith("No. of Data Rows")]
    if not rows or len(rows) != len(lines) - len(rows):
        raise BenchError(f"{path}: {len(rows)} point counts for {len(lines) - len(rows)} "
                         "transients")
    total = 0
    for line in rows:
        try:
            total += int(line.split(":")[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: point count not understood: {line.strip()}")
    return total


def cubic_crossings(t, v, level):
    """Rising crossings of level, each placed by the cubic through the two
    samples either side of it.

    Time is taken as a cubic in the signal (inverse interpolation), which
    needs the four samples to rise strictly; a crossing where they do not,
    or at either end of the record, keeps the straight line between its two
    samples. The straight line alone leaves errors of 1 to 2 fs at 2 ps steps.
    """
    try:
        linear = measure.crossings(t, v, level, "rise")
    except ValueError as error:
        raise BenchError(str(error))
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    inner = (index >= 1) & (index + 2 < v.size)
    chosen = index[inner]
    times = np.stack([t[chosen + k] for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([v[chosen + k] for k in (-1, 0, 1, 2)], axis=1)
    rising = np.all(np.diff(values, axis=1) > 0, axis=1)
    cubic = np.zeros(chosen.size)
    for j in range(4):
        weight = np.ones(chosen.size)
        for m in range(4):
            if m != j:
                # the guard only matters where rising is False
                gap = np.where(rising, values[:, j] - values[:, m], 1.0)
                weight *= (level - values[:, m]) / gap
        cubic += times[:, j] * weight
    edges = linear.copy()
    placed = np.flatnonzero(inner)
    edges[placed[rising]] = cubic[rising]
    return edges


def rising_edges(path):
    """Rising crossings of the ring node at half its swing."""
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise BenchError(str(error))
    if "time" not in data or len(data) != 2:
        raise BenchError(f"{path}: expected time and one signal")
    signal = [name for name in data if name != "time"][0]
    level = 0.5 * (data[signal].max() + data[signal].min())
    return cubic_crossings(data["time"], data[signal], level)


def window_edges(edges, start, stop, minimum=3):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < minimum:
        raise BenchError(f"{inside.size} rising edges from {start:g} to {stop:g} s, "
                         f"at least {minimum} needed")
    return inside


def mean_frequency(edges):
    """Frequency of the least-squares line through the edge times."""
    if edges.size < 2:
        raise BenchError(f"{edges.size} edges give no frequency")
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    if not period > 0:
        raise BenchError("the edges do not advance in time")
    return 1.0 / period


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------

def band_table(folder, schedule):
    rows = []
    for band in range(BANDS):
        name = f"dco_band_{band}"
        try:
            fine0 = schedule["segment"][(name, "fine0")]
            fine1023 = schedule["segment"][(name, "fine1023")]
        except KeyError:
            raise BenchError(f"band {band} is missing from the schedule")
        edges = rising_edges(os.path.join(folder, name))
        row = {"band": band,
               "f_fine0": mean_frequency(window_edges(edges, *fine0, minimum=2)),
               "f_fine1023": mean_frequency(window_edges(edges, *fine1023, minimum=2))}
        if row["f_fine0"] <= row["f_fine1023"]:
            raise BenchError(f"band {band} has no fine range")
        rows.append(row)
    return rows


def target_band(rows, frequency=TARGET_FREQUENCY):
    inside = [row for row in rows if row["f_fine1023"] <= frequency <= row["f_fine0"]]
    if not inside:
        return None
    middle = lambda row: abs(frequency - (row["f_fine0"] + row["f_fine1023"]) / 2)
    return min(inside, key=middle)


def overlap_pct(rows):
    worst = math.inf
    for fast, slow in zip(rows, rows[1:]):
        span = fast["f_fine0"] - fast["f_fine1023"]
        worst = min(worst, 100 * (slow["f_fine0"] - fast["f_fine1023"]) / span)
    return worst


def centre(row):
    return 0.5 * (row["f_fine0"] + row["f_fine1023"])


def fine_lsb(row):
    """Mean fine LSB, relative to the band's centre frequency."""
    return (row["f_fine0"] - row["f_fine1023"]) / FINE_CODES / centre(row)


def in_use(row):
    """True when the band's fine range reaches into 2.0 to 3.996 GHz."""
    return row["f_fine1023"] <= TARGET_FREQUENCY and row["f_fine0"] >= LOW_FREQUENCY


def nearest_count(row, counts):
    """Kp table of the counted band nearest in centre frequency."""
    return min(counts, key=lambda count: abs(math.log(centre(row) / centre(count["row"]))))


def hold_strength(kps):
    return min(HOLD, key=lambda name: abs(kps[name] - TARGET_KP))


def lsb_in_steps(lsb, kp):
    return math.inf if kp <= 0 else lsb / kp


# ----------------------------------------------------------------------------
# Proportional steps and fine carries
# ----------------------------------------------------------------------------

def proportional_table(edges, windows):
    """Kp, f_up and f_down of each setting from the held windows.

    Kp = (f_up - f_down) / mean of the two, each from the line fitted to its
    window's edges.
    """
    frequency = {}
    for index, window in enumerate(windows[:len(WINDOWS) - 1]):
        held = window_edges(edges, *window, minimum=2)
        if held.size - 1 < MIN_PERIODS:
            setting, decision = WINDOWS[index]
            raise BenchError(f"{setting}: {held.size - 1} periods held {decision}, "
                             f"at least {MIN_PERIODS} needed")
        frequency[WINDOWS[index]] = mean_frequency(held)
    table = {}
    for name in SETTINGS:
        f_up, f_down = frequency[(name, "up")], frequency[(name, "down")]
        kp = (f_up - f_down) / (0.5 * (f_up + f_down))
        table[name] = {"kp": kp, "f_up": f_up, "f_down": f_down, "f_mean": 0.5 * (f_up + f_down)}
    return table


def drift_ppm(edges, windows):
    first = mean_frequency(window_edges(edges, *windows[0]))
    last = mean_frequency(window_edges(edges, *windows[-1]))
    return 1e6 * (last - first) / first


def corrected_means(edges, windows):
    """Mean of f_up and f_down of each setting, less the linear drift.

    The first and last windows hold the same state, so their difference over
    the time between their centres gives the drift, which is taken out of
    every window by its centre time. Kp itself is not corrected.
    """
    centres = [0.5 * (start + stop) for start, stop in windows]
    frequencies = [mean_frequency(window_edges(edges, *window)) for window in windows]
    rate = (frequencies[-1] - frequencies[0]) / (centres[-1] - centres[0])
    means = {name: 0.0 for name in SETTINGS}
    for index, (name, _) in enumerate(WINDOWS[:-1]):
        means[name] += 0.5 * (frequencies[index] - rate * (centres[index] - centres[0]))
    return means


def phase_step(edges, switch, before, after):
    """Excess phase of the edges after a code switch, in seconds.

    A line through the edge times before the switch and one after it are
    both taken to the switch instant; their difference in cycles, times the
    new period, is the phase that an instant code change would not give.
    Positive means the edges after the switch come late.
    """
    index = np.arange(edges.size)
    fits = []
    for start, stop in (before, after):
        chosen = (edges >= start) & (edges <= stop)
        if chosen.sum() < 4:
            raise BenchError(f"{chosen.sum()} edges from {start:g} to {stop:g} s "
                             "for a carry fit, at least 4 needed")
        period, offset = np.polyfit(index[chosen], edges[chosen], 1)
        fits.append((period, offset))
    (period_before, offset_before), (period_after, offset_after) = fits
    cycles_before = (switch - offset_before) / period_before
    cycles_after = (switch - offset_after) / period_after
    return (cycles_before - cycles_after) * period_after


def carry_steps(edges, switches, stop):
    """Phase step of each judged carry; fits skip the first 45 % after a switch."""
    times = [switches[k] for k in sorted(switches)] + [stop]
    steps = {}
    for k, codes in CARRIES.items():
        switch, end = times[k - 1], times[k]
        length = end - switch
        before = (switch - 0.55 * length, switch)
        after = (switch + 0.45 * length, end)
        steps[codes] = phase_step(edges, switch, before, after)
    return steps


def landing_skew(lands):
    """Spread of the bit crossings at each judged carry, from their delays."""
    skews = {}
    for k, (old, new) in CARRIES.items():
        moving = [bit for bit in range(10) if (old >> bit & 1) != (new >> bit & 1)]
        times = []
        for bit in moving:
            time = lands.get((f"carry{k}", f"fine{bit}"))
            if time is None or time <= 0:
                raise BenchError(f"fine{bit} has no crossing at the {old} to {new} carry")
            times.append(time)
        skews[(old, new)] = max(times) - min(times)
    return skews


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def count_run(folder, schedule, name, windows_needed):
    windows = [schedule["segment"].get((name, f"window{k}")) for k in range(windows_needed)]
    if None in windows:
        raise BenchError(f"the {name} run is missing windows")
    edges = rising_edges(os.path.join(folder, name))
    return edges, windows


def figures(folder):
    schedule = read_schedule(os.path.join(folder, "dco_schedule.txt"))
    rows = band_table(folder, schedule)

    references = {}
    for key, frequency in (("band4ghz", TARGET_FREQUENCY), ("band2ghz", LOW_FREQUENCY)):
        band = int(schedule[key])
        reference = target_band(rows, frequency)
        if reference is None or reference["band"] != band:
            raise BenchError(f"the deck ran band {band} for {frequency / 1e9:g} GHz, the table "
                             f"gives {None if reference is None else reference['band']}")
        references[key] = reference

    edges, windows = count_run(folder, schedule, "dco_kp.txt", len(WINDOWS))
    switches = {int(name[5:]): time for (file, name), time in schedule["switch"].items()
                if file == "dco_kp.txt" and name.startswith("carry")}
    if sorted(switches) != list(range(1, SWITCHES + 1)) or "dco_kp.txt" not in schedule["stop"]:
        raise BenchError("the 4 GHz band run is missing switches")
    table = proportional_table(edges, windows)
    steps = carry_steps(edges, switches, schedule["stop"]["dco_kp.txt"])
    edges_low, windows_low = count_run(folder, schedule, "dco_kp2.txt", len(WINDOWS) - 1)
    table_low = proportional_table(edges_low, windows_low)

    counts = [{"row": references["band4ghz"], "table": table},
              {"row": references["band2ghz"], "table": table_low}]
    worst_ratio = 0.0
    lines = []
    for row in rows:
        if not in_use(row):
            continue
        kps = {name: entry["kp"] for name, entry in nearest_count(row, counts)["table"].items()}
        strength = hold_strength(kps)
        ratio = lsb_in_steps(fine_lsb(row), kps[strength])
        worst_ratio = max(worst_ratio, ratio)
        lines.append((row, strength, ratio))
    if not lines:
        raise BenchError("no band reaches into 2.0 to 3.996 GHz")

    result = {
        "fmax_ghz": rows[0]["f_fine0"] / 1e9,
        "fmin_ghz": rows[-1]["f_fine1023"] / 1e9,
        "overlap_pct": overlap_pct(rows),
        "fine_lsb_steps": worst_ratio,
        "band_4ghz": references["band4ghz"]["band"],
        "band_2ghz": references["band2ghz"]["band"],
        "fine_lsb_4ghz": fine_lsb(references["band4ghz"]),
    }
    if schedule["preset"] is not None:
        result["preset_4ghz"] = schedule["preset"]
    if schedule["preset2"] is not None:
        result["preset_2ghz"] = schedule["preset2"]
    for name in SETTINGS:
        result[f"kp_{name}_4ghz"] = table[name]["kp"]
        result[f"kp_{name}_2ghz"] = table_low[name]["kp"]
    middle = [table[MIDDLE]["kp"], table_low[MIDDLE]["kp"]]
    if min(middle) <= 0:
        raise BenchError(f"the middle strength gives no proportional step: {middle}")
    result["kp_spread"] = max(middle) / min(middle)

    # a run of decisions one way moves the phase by Kp/2 a reference period
    gear = [table["gear"]["kp"], table_low["gear"]["kp"]]
    result["phase_ps_gear_4ghz"] = 0.5 * gear[0] * REFERENCE_PERIOD * 1e12
    result["phase_ps_gear_2ghz"] = 0.5 * gear[1] * REFERENCE_PERIOD * 1e12
    result["phase_ps_str3_4ghz"] = 0.5 * min(gear) * REFERENCE_PERIOD * 1e12

    means = [table[name]["f_mean"] for name in SETTINGS]
    result["mean_shift_raw_ppm"] = 1e6 * (max(means) - min(means)) / min(means)
    means = list(corrected_means(edges, windows).values())
    result["mean_shift_ppm"] = 1e6 * (max(means) - min(means)) / min(means)
    result["drift_ppm"] = drift_ppm(edges, windows)
    for (old, new), step in steps.items():
        result[f"carry_{old}_{new}_ps"] = step * 1e12
    result["carry_step_ps"] = max(abs(step) for step in steps.values()) * 1e12
    result["carry_skew_ps"] = max(landing_skew(schedule["land"]).values()) * 1e12
    if schedule["power"] is not None:
        result["power_mw"] = 1e3 * schedule["power"]
    result["analysis_cpu_s"] = analysis_seconds(os.path.join(folder, "run.log"))
    result["time_points"] = time_points(os.path.join(folder, "run.log"))
    return result, lines, (table, table_low)


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dco_post: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2

    try:
        result, lines, tables = figures(folder)
    except BenchError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1

    print("Kp is counted in the bands that hold 2.0 and 3.996 GHz; each band in use takes the Kp"
          " of the counted band nearest in frequency")
    print("bands in use")
    print(f"{'band':>4} {'f0 GHz':>9} {'f1023 GHz':>9} {'lsb ppm':>8} {'hold':>5} {'lsb/step':>8}")
    for row, strength, ratio in lines:
        print(f"{row['band']:4d} {row['f_fine0'] / 1e9:9.4f} {row['f_fine1023'] / 1e9:9.4f}"
              f" {1e6 * fine_lsb(row):8.1f} {strength:>5} {ratio:8.2f}")
    for label, table in zip(("4 GHz", "2.0 GHz"), tables):
        print(f"proportional steps in the {label} band")
        print(f"{'setting':>7} {'f_up GHz':>12} {'f_down GHz':>12} {'mean GHz':>12} {'kp ppm':>8}")
        for name in SETTINGS:
            entry = table[name]
            print(f"{name:>7} {entry['f_up'] / 1e9:12.7f} {entry['f_down'] / 1e9:12.7f}"
                  f" {entry['f_mean'] / 1e9:12.7f} {1e6 * entry['kp']:8.1f}")

    for name, value in result.items():
        measure.print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
