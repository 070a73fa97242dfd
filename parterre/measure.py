# ============================================================================
# measure.py  -  waveform measurements for the bench post scripts
# ============================================================================

import math
import os

import numpy as np

EDGES = ("rise", "fall", "both")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _vector(name, values, minimum=1):
    """Return values as a finite 1-D float array of at least minimum points."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} points, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: non-finite value at index {bad[0]}")
    return array


def _ordered(name, array):
    """Reject a vector that ever decreases."""
    drop = np.flatnonzero(np.diff(array) < 0)
    if drop.size:
        raise ValueError(f"{name}: not monotonic, decreases after index {drop[0]}")
    return array


def _pair(t, v, minimum=2):
    t = _ordered("time", _vector("time", t, minimum))
    v = _vector("signal", v, minimum)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but signal has {v.size}")
    return t, v


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------
def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.split() for line in handle]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][1]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names} (set wr_singlescale)")
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines) - 1} data rows, at least 2 needed")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value in {fields}")
        rows.append(row)

    table = np.array(rows).T
    data = {name: column for name, column in zip(names, table)}
    if names[0] == "time":
        _ordered(f"{path}: time", data["time"])
    return data


# ----------------------------------------------------------------------------
# Edges and timing
# ----------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level on the chosen edge."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t, v = _pair(t, v)
    level = float(_vector("level", [level])[0])

    # A sample exactly at the level counts as above it, so rises and falls
    # always alternate and a flat top touching the level is one crossing.
    above = v >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])
    index = {"rise": rise, "fall": fall, "both": np.sort(np.concatenate([rise, fall]))}[edge]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Successive differences of edge times."""
    edges = _ordered("edges", _vector("edges", edges, 2))
    return np.diff(edges)


def frequency(t, v, level, skip=0):
    """Mean frequency in Hz from the rising crossings after the first skip."""
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip!r}")
    edges = crossings(t, v, level, "rise")[int(skip):]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level} after "
                         f"skipping {skip}, at least 2 needed")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("rising crossings span no time")
    return (edges.size - 1) / span


def phase_error(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge (positive: late)."""
    ref = _ordered("ref_edges", _vector("ref_edges", ref_edges))
    fb = _ordered("fb_edges", _vector("fb_edges", fb_edges))

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(late) < np.abs(early), late, early)


def proportional_step(up_edges, down_edges, min_periods=40):
    """Kp from DCO rising edges with prop_up held and with prop_dn held.

    Each list holds the edges of one held state after the ring has settled.
    Returns (kp, f_up, f_down), kp = (f_up - f_down) / mean of the two.
    """
    result = []
    for name, edges in (("up_edges", up_edges), ("down_edges", down_edges)):
        edges = _ordered(name, _vector(name, edges, 2))
        if edges.size - 1 < min_periods:
            raise ValueError(f"{name}: {edges.size - 1} periods, at least "
                             f"{min_periods} needed")
        span = edges[-1] - edges[0]
        if span <= 0:
            raise ValueError(f"{name}: edges span no time")
        result.append((edges.size - 1) / span)
    f_up, f_down = result
    return (f_up - f_down) / (0.5 * (f_up + f_down)), f_up, f_down


# ----------------------------------------------------------------------------
# Linearity and power
# ----------------------------------------------------------------------------
def inl(codes, delays):
    """INL against the end-point line, and its peak to peak."""
    codes = _vector("codes", codes, 2)
    delays = _vector("delays", delays, 2)
    if codes.size != delays.size:
        raise ValueError(f"{codes.size} codes but {delays.size} delays")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must be strictly increasing")

    slope = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    error = delays - (delays[0] + slope * (codes - codes[0]))
    return error, float(error.max() - error.min())


def supply_power(t, i, vdd, t0, t1):
    """Mean power in W drawn from a supply over t0 to t1."""
    t, i = _pair(t, i)
    vdd = float(_vector("vdd", [vdd])[0])
    t0, t1 = (float(value) for value in _vector("window", [t0, t1]))
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s is not inside the "
                         f"record {t[0]:g} to {t[-1]:g} s")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    current = np.interp(grid, t, i)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))

    # ngspice reports the branch current of a delivering source as negative
    return -vdd * charge / (t1 - t0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def print_figure(name, value):
    """Print one figure as the sign-off tool reads it."""
    if not name or any(c.isspace() for c in name) or "=" in name:
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)
