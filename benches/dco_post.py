# ============================================================================
# dco_post.py  -  DCO band table figures
# ============================================================================

import math
import os
import sys

BANDS = 32
FINE_CODES = 1023
TARGET_STEP = 1.2e-4
TARGET_FREQUENCY = 3.996e9
COLUMNS = ["band", "f_fine0", "f_fine1023", "step_str0", "step_str3", "power"]


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")

    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    if lines[-1] != ["end"]:
        raise TableError(f"{path}: no end line, the run stopped early")

    rows = []
    for number, fields in enumerate(lines[1:-1], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}: line {number} is not finite")
        rows.append(dict(zip(COLUMNS, values)))

    if [int(row["band"]) for row in rows] != list(range(BANDS)):
        raise TableError(f"{path}: bands are not 0 to {BANDS - 1} in order")
    for row in rows:
        if row["f_fine0"] <= row["f_fine1023"] or row["f_fine1023"] <= 0:
            raise TableError(f"{path}: band {int(row['band'])} has no fine range")
    return rows


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def step_at(row, strength):
    # Strengths 1 and 2 lie between the two measured ones, because the
    # strength loads add linearly (bit 1 carries twice the load of bit 0).
    return row["step_str0"] + strength * (row["step_str3"] - row["step_str0"]) / 3


def band_strength(row):
    relative = [step_at(row, strength) / row["f_fine0"] for strength in range(4)]
    return min(range(4), key=lambda strength: abs(relative[strength] - TARGET_STEP))


def fine_lsb(row):
    return (row["f_fine0"] - row["f_fine1023"]) / FINE_CODES


def lsb_in_steps(row, strength):
    step = step_at(row, strength)
    if step <= 0:
        return math.inf
    return fine_lsb(row) / step


def overlap_pct(rows):
    worst = math.inf
    for fast, slow in zip(rows, rows[1:]):
        span = fast["f_fine0"] - fast["f_fine1023"]
        worst = min(worst, 100 * (slow["f_fine0"] - fast["f_fine1023"]) / span)
    return worst


def target_band(rows):
    inside = [row for row in rows if row["f_fine1023"] <= TARGET_FREQUENCY <= row["f_fine0"]]
    if not inside:
        return None
    middle = lambda row: abs(TARGET_FREQUENCY - (row["f_fine0"] + row["f_fine1023"]) / 2)
    return min(inside, key=middle)


def figures(rows):
    result = {
        "fmax_ghz": rows[0]["f_fine0"] / 1e9,
        "fmin_ghz": rows[-1]["f_fine1023"] / 1e9,
        "overlap_pct": overlap_pct(rows),
        "fine_lsb_steps": max(lsb_in_steps(row, band_strength(row)) for row in rows),
        "fine_lsb_steps_str0": max(lsb_in_steps(row, 0) for row in rows),
        "str0_flat_bands": sum(1 for row in rows if row["step_str0"] <= 0),
    }
    # A prop_str 0 step at or below zero, within the noise of the slowest
    # bands, makes its worst ratio infinite, so it is also given at 4 GHz.
    row = target_band(rows)
    if row is not None:
        result["band_4ghz"] = row["band"]
        result["kp_str0_4ghz"] = step_at(row, 0) / row["f_fine0"]
        result["kp_str1_4ghz"] = step_at(row, 1) / row["f_fine0"]
        result["fine_lsb_4ghz"] = fine_lsb(row) / row["f_fine0"]
        result["fine_lsb_steps_str0_4ghz"] = lsb_in_steps(row, 0)
        result["power_mw"] = 1e3 * row["power"]
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dco_post: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "dco_table.txt")

    try:
        rows = read_table(path)
    except TableError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1

    print(f"{'band':>4} {'f0 GHz':>9} {'f1023 GHz':>9} {'str':>3} {'step ppm':>8} {'lsb/step':>8}")
    for row in rows:
        strength = band_strength(row)
        print(f"{int(row['band']):4d} {row['f_fine0'] / 1e9:9.4f} {row['f_fine1023'] / 1e9:9.4f}"
              f" {strength:3d} {1e6 * step_at(row, strength) / row['f_fine0']:8.1f}"
              f" {lsb_in_steps(row, strength):8.2f}")

    for name, value in figures(rows).items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
