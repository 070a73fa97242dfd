#!/usr/bin/env python3
# ============================================================================
# noise_budget.py  -  phase noise and jitter budget of the loop
# ============================================================================
"""Noise budget from the ring's ISF, device noise and the linearised loop.

    python3 parterre/noise_budget.py

Run by the sign-off tool (bench noise_budget) with SIGNOFF_CORNER,
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. Every
figure is an estimate from simulated sensitivities and device noise.
"""

import math
import os
import re
import string
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from parterre import measure, model_measure                  # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
F_REF          = 250e6
T_REF          = 1.0 / F_REF
N_RATIO        = 15 + 63 / 64.0     # the jitter row's setting, 3.996 GHz
BAND_LOW       = 1e4                # integration band of the jitter row
BAND_HIGH      = 1e8
STAGES         = 3

# Kicks: count, spacing in periods and charge at a 250 ps period. The
# fractional spacing spreads the kicks over the cycle.
KICKS          = 20
KICK_SPACING   = 2.38
KICK_CHARGE    = 10e-15
KICK_WIDTH     = 4e-12
KICK_SETTLE    = 2e-9               # and KICK_LEAD periods more before the first kick
KICK_LEAD      = 2
KICK_GUARD     = 1.0                # edges within a period after a kick are left out
SETTLE_CONSTANTS = (0.5e-9, 1.0e-9, 2.0e-9)
FIT_START      = 1e-9

# Noise points over one period of the unkicked ring
NOISE_POINTS   = 12
NOISE_SWEEP    = "dec 4 1e3 1e9"
WHITE_FROM     = 1e8                # white level read above this frequency

# Rough period of a band, for the kick spacing only
FASTEST_PERIOD = {"tt": 0.12e-9, "ss_hot": 0.19e-9, "ff_cold": 0.077e-9}
BAND_SPAN      = 7.0

# Flicker of the seeded wander: first-order sections, one a decade
FLICKER_POLES  = (3e3, 3e4, 3e5, 3e6, 3e7, 1.2e8)
FIT_POINTS     = 200

RING_DECK      = os.path.join(ROOT, "benches", "noise_ring.sp")
STAGE_DECK     = os.path.join(ROOT, "benches", "noise_stage.sp")


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Noise output
# ----------------------------------------------------------------------------
def read_noise(path):
    """Spectral densities of a wrdata file from the noise1 plot.

    Returns the frequencies, the output density and, for every device, its
    whole density and its flicker part, all in units of the output per
    root hertz. Repeated names (ngspice writes some twice) keep the first.
    """
    if not os.path.isfile(path):
        raise NoiseError("%s: no noise output" % path)
    rows = [line.split() for line in open(path, errors="replace") if line.strip()]
    if len(rows) < 3:
        raise NoiseError("%s: %d lines, a header and at least two frequencies needed"
                         % (path, len(rows)))
    names = rows[0]
    if "onoise_spectrum" not in names or names[0] != "frequency":
        raise NoiseError("%s: no frequency and onoise_spectrum in the header" % path)
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise NoiseError("%s: unreadable number (%s)" % (path, error)) from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise NoiseError("%s: rows do not match the %d header names" % (path, len(names)))
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise NoiseError("%s: non-finite or negative density" % path)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("%s: frequencies not rising" % path)
    devices = {}
    for name, column in columns.items():
        # subcircuit elements read onoise_n.x1.n2 or onoise_r.x1.r2, top-level ones onoise_n2
        match = re.match(r"^onoise_(?:[a-z]\.)?(\S+?)(_1overf)?$", name)
        if (not match or name == "onoise_spectrum"
                or re.search(r"_(corl|id|ig\w*|r[dgs]|thermal)$", name)):
            continue
        entry = devices.setdefault(match.group(1), {})
        entry["flicker" if match.group(2) else "total"] = column
    for device, entry in devices.items():
        if "total" not in entry:
            raise NoiseError("%s: device %s has no total density" % (path, device))
        entry.setdefault("flicker", np.zeros_like(frequency))
        entry["white"] = np.sqrt(np.maximum(entry["total"] ** 2 - entry["flicker"] ** 2, 0.0))
    if not devices:
        raise NoiseError("%s: no device densities (pts_per_summary missing?)" % path)
    return {"frequency": frequency, "output": columns["onoise_spectrum"], "devices": devices}


def check_log(path, marker="run_complete"):
    if not os.path.isfile(path):
        raise NoiseError("%s: no log" % path)
    text = open(path, errors="replace").read()
    if marker not in text:
        raise NoiseError("%s: the run did not reach its end" % path)
    return text


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def kick_times(first, period, count=KICKS, spacing=KICK_SPACING):
    return first + period * spacing * np.arange(count)


def kick_source(times, charge, width=KICK_WIDTH):
    """PWL points of triangular current pulses of the given charge."""
    peak = 2.0 * charge / width
    points = ["0 0"]
    for time in times:
        points.append("%.6g 0 %.6g %.6g %.6g 0" % (time, time + width / 2, peak, time + width))
    return " ".join(points)


def phase_steps(edges, kicks, period, guard=KICK_GUARD):
    """Delay step of the edges at each kick (s, positive: later).

    The edges are fitted to a line in their index, settling terms and one step a kick;
    edges within guard periods after a kick are left out.
    """
    edges = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    if edges.size < 2 * kicks.size + 6:
        raise NoiseError("%d edges for %d kicks" % (edges.size, kicks.size))
    index = np.arange(edges.size, dtype=float)
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + guard * period))
    # the ring settles from its operating point over a few nanoseconds
    columns = [np.ones_like(index), index]
    columns += [np.exp(-(edges - edges[0]) / constant) for constant in SETTLE_CONSTANTS]
    for kick in kicks:
        columns.append((edges > kick + 0.5 * guard * period).astype(float))
    first = 2 + len(SETTLE_CONSTANTS)
    matrix = np.array(columns).T[keep]
    after = matrix[:, first:].sum(axis=0)
    if np.any(after == 0) or np.any(after == keep.sum()):
        raise NoiseError("a kick has no edge before or after it in the fit")
    solution, residual, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the kick fit is singular (kicks too close)")
    error = edges[keep] - matrix @ solution
    steps = solution[first:]
    return steps, float(np.sqrt(np.mean(error ** 2)))


def kick_phases(node_rises, kicks, width=KICK_WIDTH):
    """Phase (rad, 0 at the node's rising crossing) of each kick's centre."""
    node_rises = np.asarray(node_rises, float)
    phases = []
    for kick in np.asarray(kicks, float) + width / 2:
        before = node_rises[node_rises <= kick]
        if before.size < 2:
            raise NoiseError("no node crossing before the kick at %.4g ns" % (kick * 1e9))
        period = before[-1] - before[-2]
        phases.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(phases)


def fourier_fit(phases, values, harmonics):
    """Least-squares periodic fit; returns a callable of phase."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if values.size < 2 * harmonics + 2:
        raise NoiseError("%d points for %d harmonics" % (values.size, harmonics))

    def basis(angle):
        angle = np.asarray(angle, float)
        columns = [np.ones_like(angle)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(k * angle), np.sin(k * angle)]
        return np.array(columns).T

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    return lambda angle: basis(angle) @ coefficients


# ----------------------------------------------------------------------------
# Phase noise of the ring
# ----------------------------------------------------------------------------
def hajimiri_white(gamma_rms, current_density, q_max, offset):
    """L(offset) of one white current source (linear, per hertz)."""
    return gamma_rms ** 2 * current_density / (2.0 * q_max ** 2 * (2 * math.pi * offset) ** 2)


def phase_noise(sensitivity, white, flicker, frequency, stages=STAGES, shared=()):
    """L(f) of the ring from the ISF and the noise of one stage on a phase grid.

    sensitivity: phase step a coulomb at each grid phase (rad/C).
    white: total white current density squared at each phase (A^2/Hz).
    flicker: {device: array (phase, frequency) of flicker density, A/sqrt(Hz)}.
    Flicker is coherent over the cycle within a device, so its low-frequency
    part enters through the mean of sensitivity times density. Devices in
    shared drive every stage alike and add coherently over the stages.
    Returns L_white(f) and L_flicker(f) (linear, per hertz, one side).
    """
    sensitivity = np.asarray(sensitivity, float)
    frequency = np.asarray(frequency, float)
    omega2 = (2 * math.pi * frequency) ** 2
    white_rate = stages * float(np.mean(sensitivity ** 2 * np.asarray(white, float)))
    flicker_rate = np.zeros_like(frequency)
    for device, density in flicker.items():
        density = np.asarray(density, float)
        if density.shape != (sensitivity.size, frequency.size):
            raise NoiseError("flicker of %s has shape %s" % (device, density.shape))
        effective = np.mean(sensitivity[:, None] * density, axis=0)
        weight = stages ** 2 if device in shared else stages
        flicker_rate += weight * effective ** 2
    return white_rate / (2 * omega2), flicker_rate / (2 * omega2)


def wander_ps(white_level, f0, offset):
    """Rms excess time a reference period (ps) of a 1/f^2 region L(offset)."""
    coefficient = white_level * offset ** 2
    return 1e12 * math.sqrt(coefficient * T_REF) / f0


def figure_of_merit(level, f0, offset, power):
    return 10 * math.log10(level) - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


def flicker_corner(frequency, white_part, flicker_part):
    """Offset where the 1/f^3 part equals the 1/f^2 part (log interpolation)."""
    ratio = np.log(np.asarray(flicker_part) / np.asarray(white_part))
    frequency = np.log(np.asarray(frequency, float))
    if ratio[0] <= 0:
        return float(math.exp(frequency[0]))
    below = np.flatnonzero(ratio <= 0)
    if below.size == 0:
        return float(math.exp(frequency[-1]))
    k = below[0]
    return float(math.exp(frequency[k - 1] + ratio[k - 1] * (frequency[k] - frequency[k - 1])
                          / (ratio[k - 1] - ratio[k])))


def ring_figures(isf, noise, f0, power, q_max, offset=1e6):
    """Figures of the ring from the kick fit and the stage noise points."""
    grid = np.linspace(0.0, 2 * math.pi, 360, endpoint=False)
    sensitivity = isf(grid)
    phases = noise["phases"]
    white = periodic(phases, noise["white"], grid)
    flicker = {device: np.array([periodic(phases, column, grid) for column in density.T]).T
               for device, density in noise["flicker"].items()}
    frequency = noise["frequency"]
    white_part, flicker_part = phase_noise(sensitivity, white, flicker, frequency,
                                           shared=noise["shared"])
    at_offset = float(np.exp(np.interp(math.log(offset), np.log(frequency),
                                       np.log(white_part + flicker_part))))
    white_at = float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(white_part))))
    gamma = sensitivity * q_max
    corner = flicker_corner(frequency, white_part, flicker_part)
    flicker_at = float(np.exp(np.interp(math.log(1e5), np.log(frequency),
                                        np.log(flicker_part))))
    return {"f0_hz": f0, "power_w": power, "q_max_c": q_max,
            "isf_rms": float(np.sqrt(np.mean(gamma ** 2))), "isf_dc": float(np.mean(gamma)),
            "wander_ps": wander_ps(white_at, f0, offset),
            "flicker_corner_hz": corner,
            "flicker_100k_dbc": 10 * math.log10(flicker_at),
            "flicker_coefficient": flicker_at * 1e15,
            "white_coefficient": white_at * offset ** 2,
            "pn_1m_dbc": 10 * math.log10(at_offset),
            "fom_db": figure_of_merit(at_offset, f0, offset, power),
            "frequency": frequency, "white_part": white_part, "flicker_part": flicker_part}


def periodic(phases, values, grid):
    """Linear interpolation of samples of one period onto the grid."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=2 * math.pi)


# ----------------------------------------------------------------------------
# Loop transfer and jitter
# ----------------------------------------------------------------------------
def detector_gain(sigma):
    """Equivalent gain of a bang-bang detector on a Gaussian error of rms sigma."""
    return math.sqrt(2.0 / math.pi) / sigma


def loop_transfer(frequency, gain, phase_step, share, fine_step, shift):
    """Reference-to-output transfer H of the linearised loop (model notes, 3.1)."""
    return model_measure.transfer(frequency, gain, phase_step, share, fine_step, shift)


def loop_parameters(kp=None, beta=None, gain=None, sigma=None, ratio=1 / 64.0,
                    share=0.49, shift=7, t_ref=T_REF):
    """The loop of jitter() from Kp or beta (s), K (1/s) or sigma (s) and the integral ratio.

    beta is the phase a decision, Kp·T_ref/2; the ratio is gamma·2^-shift/beta.
    """
    if not math.isclose(t_ref, T_REF, rel_tol=1e-9):
        raise NoiseError("the loop transfer is built for a %.0f MHz reference" % (F_REF / 1e6))
    if (kp is None) == (beta is None) or (gain is None) == (sigma is None):
        raise NoiseError("give one of kp and beta, and one of gain and sigma")
    beta = abs(beta) if beta is not None else kp * t_ref / 2
    gain = gain if gain is not None else detector_gain(sigma)
    return {"gain": gain, "phase_step": -beta, "share": share,
            "fine_step": -ratio * beta * 2.0 ** shift, "shift": shift}


def self_consistent_sigma(wander, floor, beta, iterations=100):
    """Rms error at the detector where the loop's own wander sets its gain.

    sigma^2 = wander^2/(2a) + floor^2 with a = K·beta and K = sqrt(2/pi)/sigma
    (the linear analysis of the bandwidth notes, section 1.1).
    """
    sigma = math.hypot(wander, floor) + 1e-15
    for _ in range(iterations):
        proportional = detector_gain(sigma) * beta
        sigma = math.sqrt(wander ** 2 / (2 * proportional) + floor ** 2)
    return sigma


def flat_level(rms, bandwidth, f0):
    """Flat L (linear, per hertz) of a time jitter of rms seconds spread over bandwidth."""
    return 0.5 * (2 * math.pi * f0) ** 2 * rms ** 2 / bandwidth


def integrated_jitter(frequency, level, f0, low=BAND_LOW, high=BAND_HIGH):
    """Rms time jitter (s) of L(f) from low to high (trapezoid on a log grid)."""
    frequency = np.asarray(frequency, float)
    level = np.asarray(level, float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise NoiseError("fewer than two points inside %g to %g Hz" % (low, high))
    power = 2.0 * np.trapezoid(level[inside], frequency[inside])
    return math.sqrt(power) / (2 * math.pi * f0)


def jitter(ring, reference, loop, model=None, output=None, n_ratio=N_RATIO, points=600):
    """Phase noise at the output by source and the integrated jitter.

    ring: {"white_coefficient": L·f^2, "flicker_coefficient": L·f^3} of the
    ring at f0 = n_ratio·F_REF (as ring_figures gives them).
    reference: {name: rms seconds} of white time noise a reference edge at the
    detector (DTC pair, detector, reference buffer), low-passed by the loop.
    loop: gain (1/s), phase_step (s, negative in a sound loop), share,
    fine_step (s a fine LSB a period) and shift.
    model: {name: (rms seconds, bandwidth Hz)} or {name: level dBc/Hz} of flat
    sources from the model (limit cycle, dither, DTC quantization, INL
    residue), taken at the detector and low-passed like the reference.
    output: {name: rms seconds} of white time noise a DCO edge after the loop.
    """
    f0 = n_ratio * F_REF
    frequency = np.geomspace(BAND_LOW, BAND_HIGH, points)
    h = loop_transfer(frequency, loop["gain"], loop["phase_step"], loop["share"],
                      loop["fine_step"], loop["shift"])
    low_pass = np.abs(h) ** 2
    high_pass = np.abs(1.0 - h) ** 2
    by_source = {}
    by_source["ring white"] = ring["white_coefficient"] / frequency ** 2 * high_pass
    by_source["ring flicker"] = ring["flicker_coefficient"] / frequency ** 3 * high_pass

    # a white edge error at the reference rate fills 0 to F_REF/2; the output
    # sees it scaled by N as phase
    for name, rms in (reference or {}).items():
        by_source[name] = flat_level(rms, F_REF / 2, f0) * low_pass
    for name, value in (model or {}).items():
        if isinstance(value, tuple):
            level = flat_level(value[0], value[1], f0)
        else:
            level = 10 ** (value / 10.0)
        by_source[name] = level * low_pass
    for name, rms in (output or {}).items():
        by_source[name] = flat_level(rms, f0 / 2, f0) * np.ones_like(frequency)
    total = sum(by_source.values())
    return {"frequency": frequency, "by_source": by_source, "total": total,
            "jitter_s": integrated_jitter(frequency, total, f0),
            "by_source_s": {name: integrated_jitter(frequency, level, f0)
                            for name, level in by_source.items()}}


# ----------------------------------------------------------------------------
# Seeded wander for the model
# ----------------------------------------------------------------------------
def section_density(pole, frequency):
    """One-sided density (s^2/Hz per unit variance) of a first-order section at F_REF."""
    a = math.exp(-2 * math.pi * pole * T_REF)
    z = np.exp(-2j * math.pi * np.asarray(frequency, float) * T_REF)
    return 2 * T_REF * (1 - a * a) / np.abs(1 - a * z) ** 2


def flicker_weights(flicker_coefficient, f0):
    """Variances (s^2) of the sections whose sum follows the ring's 1/f^3 region.

    A 1/f^3 region B/f^3 is a per-period wander of density 2·B·T_ref^2/(f0^2·f)
    (one side); it is fitted in relative terms over the jitter band.
    Returns the variances and the worst fit error in dB.
    """
    from scipy.optimize import nnls
    frequency = np.geomspace(BAND_LOW, BAND_HIGH, FIT_POINTS)
    target = 2 * flicker_coefficient * T_REF ** 2 / (f0 ** 2 * frequency)
    matrix = np.array([section_density(pole, frequency) / target for pole in FLICKER_POLES]).T
    variances, _ = nnls(matrix, np.ones_like(frequency))
    fit = matrix @ variances
    return variances, float(np.max(np.abs(10 * np.log10(fit))))


def wander_sequence(seed, count, white_ps, variances):
    """Wander a reference period (ps): white part and the sum of the sections."""
    from scipy.signal import lfilter
    rng = np.random.default_rng(int(seed))
    white = rng.normal(0.0, white_ps, int(count))
    flicker = np.zeros(int(count))
    for pole, variance in zip(FLICKER_POLES, variances):
        a = math.exp(-2 * math.pi * pole * T_REF)
        drive = rng.normal(0.0, 1.0, int(count))
        start = rng.normal(0.0, 1.0)
        # each section starts in its stationary state
        section, _ = lfilter([math.sqrt(1 - a * a)], [1.0, -a], drive, zi=[a * start])
        flicker += math.sqrt(variance) * 1e12 * section
    return white + flicker, white, flicker


# The ring at 3.996 GHz from the budget's runs noise4_CORNER: white wander in
# ps a period, the 1/f^3 coefficient L·f^3 and the detector-side edge noise
# in ps rms
CORNER_WANDER  = {"tt":      {"white_ps": 0.1194, "flicker": 1.400e7, "detector_ps": 1.032},
                  "ss_hot":  {"white_ps": 0.1830, "flicker": 1.805e7, "detector_ps": 1.480},
                  "ff_cold": {"white_ps": 0.0809, "flicker": 1.009e7, "detector_ps": 0.844}}


def corner_wander(seed, count, corner):
    """Seeded wander a reference period (ps) at a corner's size, with its parts."""
    if corner not in CORNER_WANDER:
        raise NoiseError("no noise budget for corner %s" % corner)
    sizes = CORNER_WANDER[corner]
    variances, _ = flicker_weights(sizes["flicker"], N_RATIO * F_REF)
    return wander_sequence(seed, count, sizes["white_ps"], variances)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def bench_helpers():
    benches = os.path.join(ROOT, "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import loop_bench
    return loop_bench


def fill(path, **values):
    try:
        return string.Template(open(path).read()).substitute(values)
    except (KeyError, ValueError) as error:
        raise NoiseError("%s: unfilled placeholder %s" % (path, error)) from None


def held_codes(band, fine, strength, modulus=8):
    """Ideal levels on the code inputs, prop_up held."""
    lines = []
    for prefix, value, width in (("band", band, 5), ("fine", fine, 10), ("str", strength, 3),
                                 ("mod", modulus, 5)):
        for bit in range(width):
            level = "{vdd}" if (value >> bit) & 1 else "0"
            lines.append("v%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, level))
    lines += ["vup up 0 {vdd}", "vdn dn 0 0", "vgear gear 0 0", "vdither dither 0 0"]
    return "\n".join(lines)


def ring_ic(ic, vdd):
    """The operating point's .ic lines of the bias, ring and buffer, at the top level."""
    lines = []
    for line in ic.splitlines():
        match = re.match(r"^\.ic v\(xpll\.((xbias|xdco|xdcobuf)\.[^)]+)\)=(\S+)$", line)
        if match:
            lines.append(".ic v(%s)=%s" % (match.group(1), match.group(3)))
    if len(lines) < 10:
        raise NoiseError("the operating point gave %d ring node voltages" % len(lines))
    lines.append(".ic v(vdd)=%s v(vring)=%s" % (vdd, vdd))
    return "\n".join(lines)


def ring_kicks(env, run_dir, band, fine, strength, period, tag):
    """The kicked transient; returns its data, kick times and charge."""
    loop = bench_helpers()
    ic = ring_ic(loop.operating_point(env, run_dir, band, fine, strength), env["SIGNOFF_VDD"])
    cpu_point = loop.CPU["operating_point"][0]
    kicks = kick_times(KICK_SETTLE + KICK_LEAD * period, period)
    charge = KICK_CHARGE * period / 250e-12
    name = "ring_kicks_%s" % tag
    deck = fill(RING_DECK, includes=loop.includes(env),
                codes=held_codes(band, fine, strength), kicks=kick_source(kicks, charge),
                stop="%.6g" % (kicks[-1] + 3.5 * period), ic=ic, name=name)
    cpu = loop.ngspice(run_dir, name, deck) + cpu_point
    data = measure.read_wrdata(os.path.join(run_dir, name + ".txt"))
    for key in ("v(to_mmd)", "v(xdco.ring1)", "v(dco_clk)", "i(vring)"):
        if key not in data:
            raise NoiseError("%s.txt has no %s" % (name, key))
    return data, kicks, charge, cpu


def ring_isf(data, kicks, charge, vdd):
    """Sensitivity (rad/C) at each kick's phase, the period and the fit residual."""
    time = data["time"]
    # to_mmd alternates by about 0.6 ps with the divider's load, so the
    # ring's own node is timed
    edges = measure.crossings(time, data["v(dco_clk)"], vdd / 2)
    rises = measure.crossings(time, data["v(xdco.ring1)"], vdd / 2)
    before = edges[edges < kicks[0]]
    if before.size < 4:
        raise NoiseError("%d ring edges before the first kick" % before.size)
    period = float(np.mean(np.diff(before[-3:])))
    window = edges[edges > FIT_START]
    steps, residual = phase_steps(window, kicks, period)
    phases = kick_phases(rises, kicks)
    sensitivity = -2 * math.pi * steps / period / charge
    return phases, sensitivity, period, residual, rises


def ring_power(data, rises, vdd, start):
    """Mean supply power of the ring and its bias over whole periods after start."""
    rises = rises[rises > start]
    if rises.size < 4:
        raise NoiseError("fewer than four ring periods for the power")
    time, current = data["time"], -data["i(vring)"]
    inside = (time >= rises[0]) & (time <= rises[-1])
    charge = np.trapezoid(current[inside], time[inside])
    return vdd * charge / (time[inside][-1] - time[inside][0])


def stage_points(data, rises, kicks):
    """Input and output of the first stage at NOISE_POINTS phases of a clean period."""
    clean = rises[rises < kicks[0]]
    if clean.size < 2:
        raise NoiseError("no whole period before the first kick")
    start, stop = clean[-2], clean[-1]
    phases = 2 * math.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    times = start + (stop - start) * phases / (2 * math.pi)
    inputs = np.interp(times, data["time"], data["v(dco_clk)"])
    outputs = np.interp(times, data["time"], data["v(xdco.ring1)"])
    return phases, inputs, outputs


def read_probe(path):
    if not os.path.isfile(path):
        raise NoiseError("%s: no ac output" % path)
    rows = [line.split() for line in open(path) if line.strip()]
    try:
        values = [float(field) for field in rows[-1]]
    except (ValueError, IndexError):
        raise NoiseError("%s: unreadable ac output" % path) from None
    if len(values) != 3:
        raise NoiseError("%s: %d columns, frequency and a complex voltage expected"
                         % (path, len(values)))
    frequency, real, imaginary = values
    admittance = 1.0 / complex(real, imaginary)
    return admittance.imag / (2 * math.pi * frequency)


def stage_noise(env, run_dir, band, fine, strength, phases, inputs, outputs, tag):
    """Device noise into the held stage output at each point, white and flicker apart."""
    loop = bench_helpers()
    points = []
    for index, (vin, vout) in enumerate(zip(inputs, outputs)):
        points += ["alter vin dc=%.6g" % vin, "alter vhold dc=%.6g" % vout,
                   "noise v(sense) vin %s 1" % NOISE_SWEEP,
                   "setplot noise%d" % (2 * index + 1),
                   "wrdata %s_point%02d.txt all" % (tag, index)]
    name = "stage_noise_%s" % tag
    deck = fill(STAGE_DECK, includes=loop.includes(env), codes=held_codes(band, fine, strength),
                points="\n".join(points), vdd=env["SIGNOFF_VDD"])
    deck = deck.replace("probe_low.txt", "%s_probe_low.txt" % tag)
    deck = deck.replace("probe_high.txt", "%s_probe_high.txt" % tag)
    cpu = loop.ngspice(run_dir, name, deck)
    if "Using SPARSE" not in check_log(os.path.join(run_dir, name + ".log")):
        raise NoiseError("%s ran .noise without the Sparse solver" % name)
    return read_stage_noise(run_dir, tag, phases), cpu


def read_stage_noise(run_dir, tag, phases):
    """The stage's noise points and node capacitance as stage_noise wrote them."""
    name = "stage_noise_%s" % tag
    white, flicker, frequency = [], {}, None
    for index in range(len(phases)):
        result = read_noise(os.path.join(run_dir, "%s_point%02d.txt" % (tag, index)))
        if frequency is None:
            frequency = result["frequency"]
        elif result["frequency"].shape != frequency.shape:
            raise NoiseError("noise points of %s differ in frequency" % name)
        devices = {device: entry for device, entry in result["devices"].items()
                   if device.startswith(("xstage.", "xbias."))}
        if not any(device.startswith("xstage.") for device in devices):
            raise NoiseError("%s point %d: no device of the stage" % (name, index))
        high = frequency >= WHITE_FROM
        white.append(sum(float(np.median(entry["white"][high] ** 2))
                         for entry in devices.values()))
        for device, entry in devices.items():
            flicker.setdefault(device, []).append(entry["flicker"])
    capacitance = 0.5 * (read_probe(os.path.join(run_dir, "%s_probe_low.txt" % tag))
                         + read_probe(os.path.join(run_dir, "%s_probe_high.txt" % tag)))
    return {"phases": np.asarray(phases), "white": np.array(white), "frequency": frequency,
            "flicker": {device: np.array(rows) for device, rows in flicker.items()},
            "shared": tuple(device for device in flicker if device.startswith("xbias.")),
            "capacitance": capacitance}


def rough_period(corner, band, fine):
    return FASTEST_PERIOD[corner] * (1.0 + BAND_SPAN * band / 31.0) * (1.0 + fine / 4096.0)


def ring_noise(env, run_dir, band, fine, strength=1, period=None):
    """Phase-noise figures of the transistor ring in one band at one fine code.

    env as benches/model_bench.py environment() builds it. The transient and
    the noise points cost about 150 CPU-s a corner for both bands.
    """
    vdd = float(env["SIGNOFF_VDD"])
    period = period or rough_period(env["SIGNOFF_CORNER"], band, fine)
    tag = "b%d_f%d" % (band, fine)
    data, kicks, charge, cpu_kicks = ring_kicks(env, run_dir, band, fine, strength, period, tag)
    phases, sensitivity, period, residual, rises = ring_isf(data, kicks, charge, vdd)
    power = ring_power(data, rises, vdd, KICK_SETTLE / 2)
    harmonics = min(6, (phases.size - 2) // 2)
    isf = fourier_fit(phases, sensitivity, harmonics)
    points, inputs, outputs = stage_points(data, rises, kicks)
    noise, cpu_noise = stage_noise(env, run_dir, band, fine, strength, points, inputs, outputs,
                                   tag)
    q_max = noise["capacitance"] * vdd
    figures = ring_figures(isf, noise, 1.0 / period, power, q_max)
    figures.update({"band": band, "fine": fine, "strength": strength,
                    "kick_charge_c": charge, "kick_residual_s": residual,
                    "kick_phases": phases, "kick_sensitivity": sensitivity,
                    "cpu_s": cpu_kicks + cpu_noise, "capacitance_f": noise["capacitance"]})
    print("# ring band %d fine %d: %.4g GHz, %.2f mW, ISF rms %.3f dc %.3f, "
          "L(1 MHz) %.1f dBc/Hz, wander %.3f ps, flicker corner %.3g Hz, FOM %.1f dB, "
          "%.0f CPU-s (estimates from simulated sensitivities and device noise)"
          % (band, fine, 1e-9 / period, 1e3 * power, figures["isf_rms"], figures["isf_dc"],
             figures["pn_1m_dbc"], figures["wander_ps"], figures["flicker_corner_hz"],
             figures["fom_db"], figures["cpu_s"]))
    return figures


# ----------------------------------------------------------------------------
# Edge noise of the reference path, DTC pair, detector and output path
# ----------------------------------------------------------------------------
# Every node on an edge's path, as (instance, node, edge, ramp). A ramp node
# is judged where the next node of its path crosses mid-rail.
EDGE_DECK      = os.path.join(ROOT, "benches", "noise_edges.sp")
EDGE_START     = 300e-12
EDGE_STOP      = 2.4e-9
EDGE_CODE      = 255
CONDUCTANCE_STEP = 5e-3
INSTANCES      = {"xrefbuf": ("ref_buf", "vdd vss ref_in ref_clk"),
                  "xref": ("vsdtc", "vdd vss vbn_dtc ref_clk code_r8 code_r7 code_r6 code_r5 "
                                    "code_r4 code_r3 code_r2 code_r1 code_r0 ref_dly"),
                  "xdiv": ("vsdtc", "vdd vss vbn_dtc div_out code_d8 code_d7 code_d6 code_d5 "
                                    "code_d4 code_d3 code_d2 code_d1 code_d0 div_dly"),
                  "xbbpd": ("bbpd", "vdd vss ref_dly div_dly clk_retime early prop_up prop_dn"),
                  "xdcobuf": ("dco_buf", "vdd vss dco_clk to_mmd to_switch"),
                  "xswitch": ("clock_switch", "vdd vss vdd vss to_switch vdd clk_out ref_selected")}
BRANCH_PATH    = (("in_b", "fall", False), ("x", "rise", True), ("thr", "fall", False),
                  ("trip", "rise", False), ("done_b", "fall", False), ("out", "rise", False))
EDGE_GROUPS    = {
    "reference buffer": [("xrefbuf", "ref_mid", "fall", False),
                         ("xrefbuf", "ref_clk", "rise", False)],
    "DTC pair": ([("xref",) + node for node in BRANCH_PATH]
                 + [("xdiv",) + node for node in BRANCH_PATH]),
    "detector": [("xbbpd", "ref_n", "fall", False), ("xbbpd", "ref_s", "rise", False),
                 ("xbbpd", "div_n", "fall", False), ("xbbpd", "div_s", "rise", False),
                 ("xbbpd", "fire_b", "fall", False), ("xbbpd", "fire", "rise", False)],
    "ring buffer": [("xdcobuf", "mid", "fall", False), ("xdcobuf", "to_switch", "rise", False)],
    "clock switch": [("xswitch", "mux_b", "fall", False), ("xswitch", "mux", "rise", False),
                     ("xswitch", "drive_b", "fall", False), ("xswitch", "clk_out", "rise", False)],
}
# the ring buffer and clock switch act on the ring's edge, the rest on the
# reference edge at the detector
OUTPUT_GROUPS  = ("ring buffer", "clock switch")

# Nets inside a stack or a mirror are left free, so that the noise of every
# device in series with a held node reaches it
FREE_NETS      = {"vsdtc": ("vbp", "src", "stop") + tuple("bot%d" % bit for bit in range(9)),
                  "bbpd": ("fire_p",),
                  "clock_switch": ("mux_p_ref", "mux_p_dco", "mux_n")}


def cell_body(netlist, cell):
    """Pins and element lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)\n(.*?)^\.ends" % re.escape(cell), text,
                      re.M | re.S | re.I)
    if not match:
        raise NoiseError("no subcircuit %s in the netlist" % cell)
    body = [line for line in match.group(2).splitlines()
            if line.strip() and not line.startswith("*")]
    for line in body:
        if line[0].upper() not in "NCRM":
            raise NoiseError("%s: element %s cannot be held node by node" % (cell, line.split()[0]))
    return match.group(1).split(), body


def element_nodes(line):
    words = line.split()
    count = 4 if words[0][0].upper() in "NM" else 2
    return words, list(range(1, 1 + count))


def held_deck(includes, pins, nets, body, values, node, free=(), sweep=NOISE_SWEEP):
    """A cell with its nets held at their values, but the free ones; the node's source is sensed."""
    mapping = dict(zip(pins, nets))
    local = lambda net: "0" if mapping.get(net, net) in ("0", "vss") else "h_" + net
    lines = ["* parterre noise budget, held cell", includes]
    held = set()
    for line in body:
        words, positions = element_nodes(line)
        for position in positions:
            words[position] = local(words[position])
            held.add(words[position])
        lines.append(" ".join(words))
    target = local(node)
    if target not in held:
        raise NoiseError("node %s is not in the cell" % node)
    for net in sorted(held - {"0"} - {"h_" + name for name in free}):
        value = values[net[2:]]
        if net == target:
            lines += ["vhold hold 0 dc %.6g ac 1" % value, "vsense %s hold 0" % net,
                      "hsense sense 0 vsense 1"]
        else:
            lines.append("v%s %s 0 dc %.6g" % (net, net, value))
    value = values[node]
    lines += [".control", "option klu=0", "set wr_singlescale", "set wr_vecnames",
              "noise v(sense) vhold %s 1" % sweep, "setplot noise1", "wrdata held_noise.txt all",
              "op", "print i(vsense)", "alter vhold dc=%.6g" % (value + CONDUCTANCE_STEP), "op",
              "print i(vsense)", "rusage all", "echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def node_vector(instance, pins, nets, node):
    mapping = dict(zip(pins, nets))
    if node in mapping:
        return "v(%s)" % mapping[node]
    return "v(%s.%s)" % (instance, node)


def edge_noise(env, run_dir):
    """Time jitter (s rms, white and flicker over the jitter band) of each edge group."""
    loop = bench_helpers()
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    vdd = float(env["SIGNOFF_VDD"])
    cells = {instance: cell_body(netlist, cell) + (nets.split(),)
             for instance, (cell, nets) in INSTANCES.items()}
    vectors = set()
    for instance, (pins, body, nets) in cells.items():
        for line in body:
            words, positions = element_nodes(line)
            for position in positions:
                net = words[position]
                if net not in ("vss", "0"):
                    vectors.add(node_vector(instance, pins, nets, net))
    codes = []
    for prefix, value in (("code_r", 511 - EDGE_CODE), ("code_d", EDGE_CODE), ("mod", 8)):
        for bit in range(9 if prefix != "mod" else 5):
            level = "{vdd}" if (value >> bit) & 1 else "0"
            codes.append("v%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, level))
    deck = fill(EDGE_DECK, includes=loop.includes(env), codes="\n".join(codes),
                start="%g" % EDGE_START, rise="%g" % (EDGE_START + 20e-12),
                stop="%g" % EDGE_STOP, name="edges", vectors=" ".join(sorted(vectors)))
    cpu = loop.ngspice(run_dir, "edges", deck)
    data = measure.read_wrdata(os.path.join(run_dir, "edges.txt"))
    time = data["time"]

    groups = {}
    for group, nodes in EDGE_GROUPS.items():
        white, flicker = 0.0, 0.0
        for instance, node, edge, ramp in nodes:
            pins, body, nets = cells[instance]
            wave = data[node_vector(instance, pins, nets, node)]
            if ramp:
                # the ramp is judged where the next node crosses mid-rail
                after = BRANCH_PATH[[entry[0] for entry in BRANCH_PATH].index(node) + 1]
                crossing = last_crossing(time, data[node_vector(instance, pins, nets, after[0])],
                                         vdd / 2, after[1], group, after[0])
            else:
                crossing = last_crossing(time, wave, vdd / 2, edge, group, node)
            values = {}
            for line in body:
                words, positions = element_nodes(line)
                for position in positions:
                    net = words[position]
                    if net not in ("vss", "0"):
                        values[net] = float(np.interp(crossing, time,
                                                      data[node_vector(instance, pins, nets,
                                                                       net)]))
            slope = abs(float(np.interp(crossing, time, np.gradient(wave, time))))
            level = values[node]
            start = 0.0 if edge == "rise" else vdd
            duration = abs(level - start) / slope
            name = "held_%s_%s" % (instance, node)
            held = held_deck(loop.includes(env), pins, nets, body, values, node,
                             FREE_NETS.get(INSTANCES[instance][0], ()))
            cpu += loop.ngspice(run_dir, name, held)
            path = os.path.join(run_dir, "held_noise.txt")
            os.replace(path, os.path.join(run_dir, name + ".txt"))
            result = read_noise(os.path.join(run_dir, name + ".txt"))
            current, conductance = read_current(os.path.join(run_dir, name + ".log"))
            white_density, flicker_density = split_density(result)
            node_white, node_flicker = edge_jitter(white_density, flicker_density,
                                                   result["frequency"], duration, current,
                                                   conductance, slope)
            white += node_white
            flicker += node_flicker
            print("# edge %s.%s: %.1f ps to mid-rail, %.3g uA, %.3g uS, white %.4f ps, "
                  "flicker %.4f ps"
                  % (instance, node, duration * 1e12, current * 1e6, conductance * 1e6,
                     math.sqrt(node_white) * 1e12, math.sqrt(node_flicker) * 1e12))
        groups[group] = {"white_s": math.sqrt(white), "flicker_s": math.sqrt(flicker)}
    return groups, cpu


def last_crossing(time, wave, level, edge, group, node):
    found = measure.crossings(time, wave, level, edge)
    if found.size == 0:
        raise NoiseError("%s: node %s never crosses mid-rail (%s)" % (group, node, edge))
    return float(found[-1])


def read_current(log):
    """Current into the held node and the node's conductance to it."""
    text = check_log(log)
    found = re.findall(r"^i\(vsense\)\s*=\s*(\S+)", text, re.M)
    if len(found) != 2:
        raise NoiseError("%s: %d sensed currents, two expected" % (log, len(found)))
    first, second = (float(value) for value in found)
    if first == 0:
        raise NoiseError("%s: no current through the held node" % log)
    return abs(first), (first - second) / CONDUCTANCE_STEP


def edge_jitter(white, flicker, frequency, duration, current, conductance, slope):
    """Time jitter (s^2) of one node's crossing, white and flicker over the jitter band.

    The node integrates its noise current from the start of its swing, and a
    node with a restoring conductance forgets it with its own time constant.
    """
    capacitance = current / slope
    if conductance > 0:
        constant = capacitance / conductance
        memory = constant * (1 - math.exp(-2 * duration / constant)) / 2
        hold = constant * (1 - math.exp(-duration / constant))
    else:
        memory, hold = duration, duration
    band = (frequency >= BAND_LOW) & (frequency <= BAND_HIGH)
    white_part = white * memory / (2 * current ** 2)
    flicker_part = np.trapezoid(flicker[band], frequency[band]) * (hold / current) ** 2
    return white_part, flicker_part


def split_density(result):
    """White level (A^2/Hz, median above WHITE_FROM) and flicker density squared."""
    high = result["frequency"] >= WHITE_FROM
    flicker = sum(entry["flicker"] ** 2 for entry in result["devices"].values())
    white = sum(entry["white"] ** 2 for entry in result["devices"].values())
    return float(np.median(white[high])), flicker


# ----------------------------------------------------------------------------
# Budget at one corner
# ----------------------------------------------------------------------------
# First estimate with the present model's loop: hold Kp at tt in band 5, the
# fine LSB of that band, the model's share and SHIFT, and the detector's gain
# on a 3 ps error
LOOP_KP        = 132e-6
LOOP_FINE_PPM  = 141e-6
LOOP_SHARE     = 0.49
LOOP_SHIFT     = 7
LOOP_SIGMA     = 3e-12
SETTINGS       = (("2000", 2.0e9), ("3996", N_RATIO * F_REF))


def present_loop(kp=LOOP_KP, fine_ppm=LOOP_FINE_PPM, sigma=LOOP_SIGMA):
    ratio = fine_ppm * T_REF * 2.0 ** -LOOP_SHIFT / (kp * T_REF / 2)
    return loop_parameters(kp=kp, sigma=sigma, ratio=ratio, share=LOOP_SHARE, shift=LOOP_SHIFT)


def model_sources(ring, f0):
    """White wander (ps a period) and flicker sections for the model's seeded source."""
    variances, error_db = flicker_weights(ring["flicker_coefficient"], f0)
    return {"white_ps": ring["wander_ps"], "flicker_variances": variances,
            "flicker_fit_db": error_db}


def detector_noise(env, run_dir):
    """Edge jitter of the reference path, DTC pair, detector and output path (s rms).

    The flicker part is the edge's slow wander over the jitter band, taken
    here as white beside the rest.
    """
    groups, cpu = edge_noise(env, run_dir)
    figures = {group: math.hypot(parts["white_s"], parts["flicker_s"])
               for group, parts in groups.items()}
    return figures, groups, cpu


def corner_budget(env, run_dir):
    benches = os.path.join(ROOT, "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import loop_bench
    import model_bench
    corner = env["SIGNOFF_CORNER"]
    fit, fine_slope = model_bench.band_table(env, run_dir)
    rings = {}
    for name, target in SETTINGS:
        band, code = model_bench.choose_band(fit, fine_slope, target)
        strength = loop_bench.LOCK_STR[corner] if name == "3996" else 1
        rings[name] = ring_noise(env, run_dir, band, int(round(code)), strength,
                                 period=1.0 / target)
    for name, ring in rings.items():
        for key in ("band", "fine", "isf_rms", "isf_dc", "wander_ps", "flicker_corner_hz",
                    "flicker_100k_dbc", "pn_1m_dbc", "fom_db", "cpu_s"):
            measure.print_figure("ring%s_%s" % (name, key), ring[key])
        measure.print_figure("ring%s_f0_ghz" % name, ring["f0_hz"] * 1e-9)
        measure.print_figure("ring%s_power_mw" % name, ring["power_w"] * 1e3)
        measure.print_figure("ring%s_capacitance_ff" % name, ring["capacitance_f"] * 1e15)

    edges, groups, edge_cpu = detector_noise(env, run_dir)
    for group, parts in groups.items():
        key = group.replace(" ", "_").lower()
        measure.print_figure("edge_%s_white_ps" % key, parts["white_s"] * 1e12)
        measure.print_figure("edge_%s_flicker_ps" % key, parts["flicker_s"] * 1e12)
    measure.print_figure("edge_cpu_s", edge_cpu)

    # the ring ran at its own f0; the loop sees it at N·F_REF
    high = rings["3996"]
    scaled = dict(high)
    ratio = (N_RATIO * F_REF / high["f0_hz"]) ** 2
    scaled["white_coefficient"] = high["white_coefficient"] * ratio
    scaled["flicker_coefficient"] = high["flicker_coefficient"] * ratio
    sources = model_sources(scaled, N_RATIO * F_REF)
    measure.print_figure("model_wander_white_ps", sources["white_ps"])
    for index, variance in enumerate(sources["flicker_variances"]):
        measure.print_figure("model_flicker_section%d_ps" % index, 1e12 * math.sqrt(variance))
    measure.print_figure("model_flicker_fit_db", sources["flicker_fit_db"])
    reference = {group: edges[group] for group in edges if group not in OUTPUT_GROUPS}
    detector_ps = 1e12 * math.sqrt(sum(value ** 2 for value in reference.values()))
    measure.print_figure("model_detector_ps", detector_ps)

    output = {group: edges[group] for group in OUTPUT_GROUPS}
    result = jitter(scaled, reference, present_loop(), output=output)
    for name, value in result["by_source_s"].items():
        measure.print_figure("jitter_%s_ps" % name.replace(" ", "_").lower(), value * 1e12)
    measure.print_figure("jitter_ps", result["jitter_s"] * 1e12)

    # the same loop with the gain that the ring's wander and the edge noise set
    beta = LOOP_KP * T_REF / 2
    sigma = self_consistent_sigma(sources["white_ps"] * 1e-12, detector_ps * 1e-12, beta)
    settled = jitter(scaled, reference, present_loop(sigma=sigma), output=output)
    measure.print_figure("detector_sigma_ps", sigma * 1e12)
    measure.print_figure("jitter_settled_ps", settled["jitter_s"] * 1e12)
    cpu = sum(ring["cpu_s"] for ring in rings.values()) + edge_cpu
    measure.print_figure("budget_cpu_s", cpu)
    write_budget(os.path.join(run_dir, "noise_budget.json"), corner, rings, groups, sources,
                 result)
    return rings, result


def write_budget(path, corner, rings, groups, sources, result):
    """The corner's figures and phase noise by source, for the plot and the notes."""
    import json
    plain = lambda value: value.tolist() if isinstance(value, np.ndarray) else value
    record = {"corner": corner,
              "rings": {name: {key: plain(value) for key, value in ring.items()}
                        for name, ring in rings.items()},
              "edges": groups,
              "model": {key: plain(value) for key, value in sources.items()},
              "frequency": plain(result["frequency"]),
              "by_source": {name: plain(value) for name, value in result["by_source"].items()},
              "jitter_s": result["jitter_s"], "by_source_s": result["by_source_s"]}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def main(argv):
    sys.stdout.reconfigure(line_buffering=True)
    loop_bench = bench_helpers()
    import model_bench
    try:
        env = model_bench.environment()
        run_dir = env["SIGNOFF_DIR"]
        loop_bench.write_spiceinit(run_dir, env["osdi"])
        corner_budget(env, run_dir)
    except (NoiseError, loop_bench.BenchError, model_bench.BenchError, ValueError) as error:
        print("noise_budget: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
