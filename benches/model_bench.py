#!/usr/bin/env python3
# ============================================================================
# model_bench.py  -  behavioural loop model fitted at the corner
# ============================================================================
"""Behavioural loop model, fitted to transistor runs at the corner.

    python3 benches/model_bench.py model|spur

The sign-off tool starts it in the project's root with SIGNOFF_CORNER,
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_VT_SIGMA set, and reads the figures that it prints as 'name = number'.
"""

import math
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np                                            # noqa: E402

import dtc_bench                                              # noqa: E402
import loop_bench as loop                                     # noqa: E402
from parterre import cosim, dtc_map, loop_model, measure      # noqa: E402
from parterre import model_control, model_measure             # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
F_REF          = 250e6
T_REF          = 1.0 / F_REF
KP_TARGET      = 1.2e-4             # hold strength: Kp nearest this in the band
KP_STRENGTHS   = (0, 1, 3)          # the hold strengths and the acquisition gear's
HOLD_STRENGTHS = (0, 1)
ACQ_STR        = 3
ACQ_PERIODS    = 28
SHIFT          = 7
STEP_MAX       = loop.STEP_MAX

# Settings of the jitter transfer: name, integer and 16-bit fraction of N
SETTINGS       = (("2000", 8, 0), ("3004", 12, 1024), ("3996", 15, 64512))
SPUR_INTEGER   = 15
SPUR_WORDS     = range(1, 64)       # N = 15 + k/64

# Band table for the band search, at fine 0 and at fine 1023 in band 0
TABLE_BANDS    = (0, 8, 16, 24)
TABLE_START    = 3e-9
TABLE_SETTLE   = 2e-9
TABLE_EDGES    = 9
FASTEST_PERIOD = {"tt": 0.12e-9, "ss_hot": 0.19e-9, "ff_cold": 0.077e-9}
BAND_SPAN      = 7.0                # band 31 runs about eight times slower than band 0

# Tuning lines and Kp, after the plates settle (as the lock bench counts)
COUNT_START    = loop.COUNT_START
COUNT_SETTLE   = loop.COUNT_SETTLE
KP_PERIODS     = 40                 # five whole divider cycles at the counts' modulus
COUNT_MODULUS  = 8
LINE_SETTLE    = 3e-9               # a band change settles its plates

# DTC pair: one mismatch seed, codes of x stepped once a period
DTC_SEED       = 1
DTC_STEP_MAX   = "2p"               # 2.5 ps aborts at the first decision at ff_cold
DTC_WARMUP     = 10                 # the mirror nodes of a mismatched pair settle
DTC_CODES      = (24, 80, 127, 128, 192, 255, 256, 320, 383, 384, 432, 488)

# Noise sources, ps. The DCO wander gives 2.5 ps rms of excess phase in a
# first-order loop of 5 MHz, and the detector noise is the DTC pair and
# detector share; both are the plan's budget at the worst corner.
DCO_RMS_PS     = 2.5
DCO_BANDWIDTH  = 5e6
DETECTOR_PS    = 1.1
WANDER_PS      = DCO_RMS_PS * math.sqrt(1.0 - math.exp(-4 * math.pi * DCO_BANDWIDTH * T_REF))

# Model runs
SETTLE_PERIODS = 512
TRANSFER_PERIODS = 4096
SPUR_SETTLE    = 512                # LMS tracking in RUN before each record
SPUR_PERIODS   = 512                # eight whole fractional cycles of 64
FIRST_EDGE     = 5
LOCK_MEAN_PS   = 10.0               # locked: error mean and rms (in DCO periods) under these
LOCK_RMS       = 0.1
ALIGN_PS       = 5.0                # noisy runs are aimed within this

# Control runs: the stored settings of the logic bench, every ordered pair
# once from setting 7, a loss of reference, then a supply ramp at setting 7
# and one hop into every setting
HOP_SETTINGS   = ((8, 1024), (9, 31744), (10, 32768), (11, 33792), (12, 64512), (13, 0),
                  (14, 17408), (15, 64512))
HOP_PATH       = (0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1,
                  7, 2, 3, 2, 4, 2, 5, 2, 6, 2, 7, 3, 4, 3, 5, 3, 6, 3, 7, 4, 5, 4, 6, 4, 7,
                  5, 6, 5, 7, 6, 7)
SUPPLY_PATH    = (0, 1, 2, 3, 4, 5, 6, 7)
START_SLOT     = 7
SUPPLY_STEP    = 0.05               # supply change since storage
COLD_PERIODS   = 12500              # 50 us
RUN_PERIODS    = 6000               # wait for lock again before each hop
DWELL_PERIODS  = 800                # 3.2 us after each hop
RAMP_PERIODS   = 25000              # 5 % over 100 us, the drift gear's design rate
LOSS_PERIODS   = 5500               # 22 us after the reference stops
CONTROL_SEED   = 300

# Transistor loop cost for the comparison: the lock bench's 64-period run at
# tt, 2080 CPU-s (CPU table of the release, lock row)
TRANSISTOR_CPU_S = 2080.0
TRANSISTOR_PERIODS = 64


class BenchError(Exception):
    pass


def environment():
    try:
        env = loop.environment()
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["vt_sigma"] = float(os.environ.get("SIGNOFF_VT_SIGMA", ""))
    except ValueError as error:
        raise BenchError("unreadable corner parameter: %s" % error) from None
    if not 0 < env["vt_sigma"] < 0.2:
        raise BenchError("vt_sigma %g V out of range" % env["vt_sigma"])
    if env["SIGNOFF_CORNER"] not in FASTEST_PERIOD:
        raise BenchError("no band table plan for corner %s" % env["SIGNOFF_CORNER"])
    return env


def fcw(integer, fraction):
    return cosim.fcw_word(integer, fraction)


def target_hz(word):
    return F_REF * word / 65536.0


# ----------------------------------------------------------------------------
# Ring counts
# ----------------------------------------------------------------------------
def ring_deck(env, ic, segments, start, name, raised=None):
    """The ring with its real loads through segments of (band, fine, up, strength, length).

    From segment raised on, the core supply is SUPPLY_STEP above the corner's.
    """
    times, stop = [], start
    for index, segment in enumerate(segments):
        if index:
            times.append(stop - 30e-12)
        if index == raised:
            step_at = stop - 30e-12
        stop += segment[4]
    if raised is None:
        supply = "vdd vdd 0 {vdd}"
    else:
        supply = ("vdd vdd 0 pwl(0 {vdd} %g {vdd} %g {%g*vdd})"
                  % (step_at, step_at + 20e-12, 1.0 + SUPPLY_STEP))
    column = lambda position: [segment[position] for segment in segments]
    lines = ["* parterre model bench, ring counts %s" % name, loop.includes(env),
             ".subckt core_count vdd vss vbp_ring ring_en %s %s prop_str1 prop_str0 prop_up "
             "prop_dn to_mmd div_out\n"
             "xbias vdd vss vdd vbp_ring vbn_dtc vss bias\n"
             "xdco vdd vss vbp_ring %s %s prop_up prop_dn prop_str1 prop_str0 ring_en dco_clk dco\n"
             "xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf\n%s.ends"
             % (loop.bits("band", 5), loop.bits("fine", 10), loop.bits("band", 5),
                loop.bits("fine", 10), loop.CORE_LOADS),
             supply, "vddio vddio 0 {vdd}",
             loop.static_drivers("mod", COUNT_MODULUS, 5),
             loop.stepped_code("band", 5, times, column(0)),
             loop.stepped_code("fine_n", 10, times, [1023 - value for value in column(1)]),
             "xfinedrv vddio 0 %s %s fine_drivers" % (loop.bits("fine_n", 10),
                                                     loop.bits("fine", 10)),
             loop.stepped_code("up", 1, times, [int(value) for value in column(2)]),
             loop.stepped_code("dn", 1, times, [int(not value) for value in column(2)]),
             loop.stepped_code("str", 2, times, column(3)),
             "ven enb 0 pwl(0 0 40p 0 50p {vdd} 90p {vdd} 100p 0)",
             "xen 0 vddio enb en INVx1_ASAP7_75t_L",
             "xpll vdd 0 vbp_ring en %s %s str1 str0 up0 dn0 to_mmd div_out core_count"
             % (loop.bits("band", 5), loop.bits("fine", 10)),
             ic,
             ".control",
             "save v(to_mmd) v(div_out)",
             "tran %s %g uic" % (STEP_MAX, stop),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata %s.txt v(to_mmd) v(div_out)" % name,
             "rusage all",
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def ring_counts(env, run_dir, ic, segments, start, settles, name, whole=False, raised=None):
    """Rising DCO edges inside each segment after its settling."""
    loop.ngspice(run_dir, name, ring_deck(env, ic, segments, start, name, raised))
    data = measure.read_wrdata(os.path.join(run_dir, name + ".txt"))
    edges = measure.crossings(data["time"], data["v(to_mmd)"], 0.5 * env["vdd"])
    windows, begin = [], start
    for segment, settle in zip(segments, settles):
        inside = edges[(edges > begin + settle) & (edges < begin + segment[4] - 50e-12)]
        if whole and inside.size:
            inside = inside[:1 + COUNT_MODULUS * ((inside.size - 1) // COUNT_MODULUS)]
        windows.append(inside)
        begin += segment[4]
    return windows, data


def divider_delay(data, vdd, begin, end):
    """Mean time from a DCO edge to the div_out edge that follows it, modulo a DCO period."""
    dco = measure.crossings(data["time"], data["v(to_mmd)"], vdd / 2)
    div = measure.crossings(data["time"], data["v(div_out)"], vdd / 2)
    div = div[(div > begin) & (div < end)]
    delays = []
    for edge in div:
        before = dco[dco < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise BenchError("fewer than two divider edges in the delay window")
    return float(np.mean(delays))


def band_table(env, run_dir):
    """Periods at fine 0 across TABLE_BANDS and the fine slope in band 0."""
    corner = env["SIGNOFF_CORNER"]
    ic = loop.operating_point(env, run_dir, TABLE_BANDS[0], 0, 1)
    segments, settles = [], []
    points = [(band, 0) for band in TABLE_BANDS] + [(TABLE_BANDS[0], 1023)]
    for band, fine in points:
        # a rough period sets only the segment's length
        period = FASTEST_PERIOD[corner] * (1.0 + BAND_SPAN * band / 31.0) * (1.0 + fine / 4096.0)
        segments.append((band, fine, True, 1, TABLE_SETTLE + 1.3 * (TABLE_EDGES + 3) * period))
        settles.append(TABLE_SETTLE)
    windows, _ = ring_counts(env, run_dir, ic, segments, TABLE_START, settles, "band_table")
    periods = np.array([1.0 / loop.frequency_of(window, TABLE_EDGES) for window in windows])
    fit = np.polyfit(np.array(TABLE_BANDS, float), periods[:len(TABLE_BANDS)], 2)
    fine_slope = (periods[-1] - periods[0]) / 1023.0
    for (band, fine), period in zip(points, periods):
        print("# band table: band %2d fine %4d  %.5g GHz (prop_up held)"
              % (band, fine, 1e-9 / period))
    return fit, fine_slope


def choose_band(fit, fine_slope, target):
    """Band whose fine range holds the target nearest its middle."""
    best = None
    for band in range(32):
        fast = np.polyval(fit, band)
        code = (1.0 / target - fast) / fine_slope
        if 0 <= code <= 1023 and (best is None or abs(code - 511.5) < abs(best[1] - 511.5)):
            best = (band, code)
    if best is None:
        raise BenchError("no band reaches %.4g GHz in the band table" % (target / 1e9))
    return best


def tuning(env, run_dir, fit, fine_slope):
    """Each setting's band at fine 0 and 1023, Kp at every strength in the 4 GHz band."""
    bands = {name: choose_band(fit, fine_slope, target_hz(fcw(integer, fraction)))
             for name, integer, fraction in SETTINGS}
    high_band, high_code = bands[SETTINGS[-1][0]]
    code = int(round(high_code))
    ic = loop.operating_point(env, run_dir, high_band, code, 1)
    period = 1.0 / target_hz(fcw(15, 64512))
    kp_length = COUNT_SETTLE + (KP_PERIODS + 2.5) * period
    segments, settles = [], []
    for strength in KP_STRENGTHS:
        for up in (True, False):
            segments.append((high_band, code, up, strength, kp_length))
            settles.append(COUNT_SETTLE)
    for name, integer, fraction in SETTINGS:
        band = bands[name][0]
        slow = 1.0 / (np.polyval(fit, band) + 1023 * fine_slope)
        for fine in (0, 1023):
            segments.append((band, fine, True, 1, LINE_SETTLE + 20.0 / slow))
            settles.append(LINE_SETTLE)

    # the 4 GHz band at the raised supply, against its strength-1 count above
    segments.append((high_band, code, True, 1, LINE_SETTLE + 20.0 / target_hz(fcw(15, 64512))))
    settles.append(LINE_SETTLE)
    windows, data = ring_counts(env, run_dir, ic, segments, COUNT_START, settles, "tuning",
                                whole=True, raised=len(segments) - 1)
    # strength 2 is never set in the model, so it is not counted
    kp = [float("nan")] * 4
    for index, strength in enumerate(KP_STRENGTHS):
        step, up, down = measure.proportional_step(windows[2 * index], windows[2 * index + 1])
        kp[strength] = step
        if strength == 1:
            middle_high = 0.5 * (up + down)
    delay = divider_delay(data, env["vdd"], COUNT_START, COUNT_START + 2 * kp_length)
    lines = {}
    for index, (name, integer, fraction) in enumerate(SETTINGS):
        first = 2 * len(KP_STRENGTHS) + 2 * index
        fast = loop.frequency_of(windows[first], 17)
        slow = loop.frequency_of(windows[first + 1], 17)
        lines[name] = {"band": bands[name][0], "fast": fast, "slow": slow}
    raised = loop.frequency_of(windows[-1], 17)
    supply_shift = raised / loop.frequency_of(windows[2], 17) - 1.0
    return {"kp_high": kp, "middle_high": middle_high, "high_band": high_band,
            "lines": lines, "divider_delay": delay, "code_high": code,
            "supply_shift": supply_shift}


# ----------------------------------------------------------------------------
# DTC pair with one mismatch seed
# ----------------------------------------------------------------------------
def subcircuit(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise BenchError("no subcircuit %s in the netlist" % name)


def with_offsets(lines, name, rng, vt_sigma):
    """The dtc bench's offsets, one draw a device in netlist order."""
    try:
        return dtc_bench.with_offsets(lines, name, rng, vt_sigma)[0]
    except dtc_bench.BenchError as error:
        raise BenchError(str(error)) from None


def mismatched_cells(env):
    """The pair and its bias with threshold offsets of seed DTC_SEED."""
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    rng = np.random.default_rng(DTC_SEED)
    lines = with_offsets(subcircuit(netlist, "vsdtc"), "vsdtc_ref", rng, env["vt_sigma"])
    lines += with_offsets(subcircuit(netlist, "vsdtc"), "vsdtc_div", rng, env["vt_sigma"])
    lines += with_offsets(subcircuit(netlist, "bias"), "bias_seed", rng, env["vt_sigma"])
    pair = open(os.path.join(ROOT, "spice", "pddtc.sp")).read()
    pair = re.sub(r"\n\+", " ", pair)
    pair = re.sub(r"^\.subckt pddtc\b", ".subckt pddtc_seed", pair, flags=re.M)
    pair = re.sub(r"^(xref\s.*)\bvsdtc\s*$", r"\g<1>vsdtc_ref", pair, flags=re.M)
    pair = re.sub(r"^(xdiv\s.*)\bvsdtc\s*$", r"\g<1>vsdtc_div", pair, flags=re.M)
    if "vsdtc_ref" not in pair or "vsdtc_div" not in pair:
        raise BenchError("spice/pddtc.sp does not hold the branches xref and xdiv")
    return "\n".join(lines) + "\n" + pair


DTC_EDGE = 0.5e-9


def dtc_deck(env, ic):
    values = [loop.RESET_X] * DTC_WARMUP + list(DTC_CODES)
    edge = DTC_EDGE
    launches = [edge + T_REF * k + T_REF / 2 for k in range(len(values) - 1)]
    stop = edge + T_REF * (len(values) - 1) + 2e-9
    lines = ["* parterre model bench, dtc pair seed %d" % DTC_SEED, loop.includes(env),
             mismatched_cells(env),
             ".subckt core_pair vdd vss ref_in %s %s ref_clk div_out\n"
             "xbias   vdd vss vdd vbp_ring vbn_dtc vss bias_seed\n"
             "xrefbuf vdd vss ref_in ref_clk ref_buf\n"
             "xretime vss vdd ref_clk clk_retime INVx2_ASAP7_75t_L\n"
             "xdtc    vdd vss vbn_dtc ref_clk div_out %s %s ref_dly div_dly pddtc_seed\n"
             "xbbpd   vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd\n"
             "cup prop_up vss 2f\ncdn prop_dn vss 2f\n.ends"
             % (loop.bits("code_r", 9), loop.bits("code_d", 9), loop.bits("code_r", 9),
                loop.bits("code_d", 9)),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}",
             "vsrc src 0 pulse(0 {vdd} %g 20p 20p %g %g)" % (edge - 60e-12, T_REF / 2 - 20e-12,
                                                            T_REF),
             "xsrc1 0 vddio src src_b INVx2_ASAP7_75t_L",
             "xsrc2 0 vddio src_b ref_in INVx2_ASAP7_75t_L",
             "xdiv1 0 vddio src div_b INVx2_ASAP7_75t_L",
             "xdiv2 0 vddio div_b div_out INVx4_ASAP7_75t_L",
             loop.stepped_code("code_d", 9, launches, values),
             loop.stepped_code("code_r", 9, launches, [511 - value for value in values]),
             "xpll vdd 0 ref_in %s %s ref_clk div_out core_pair"
             % (loop.bits("code_r", 9), loop.bits("code_d", 9)),
             ic,
             ".control",
             "save v(xpll.ref_dly) v(xpll.div_dly) v(xpll.clk_retime) v(xpll.prop_up) "
             "v(xpll.prop_dn)",
             "tran %s %g uic" % (DTC_STEP_MAX, stop),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata dtc_pair.txt v(xpll.ref_dly) v(xpll.div_dly) v(xpll.clk_retime) "
             "v(xpll.prop_up) v(xpll.prop_dn)",
             "rusage all",
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def detector_delay(data, vdd):
    """Retiming clock edge to the proportional outputs' move, mean over the moves."""
    time = data["time"]
    clock = measure.crossings(time, data["v(xpll.clk_retime)"], vdd / 2)
    moves = np.sort(np.concatenate([
        measure.crossings(time, data["v(xpll.prop_up)"], vdd / 2, "both"),
        measure.crossings(time, data["v(xpll.prop_dn)"], vdd / 2, "both")]))
    delays = []
    for move in moves:
        before = clock[clock < move]
        if before.size and move - before[-1] < T_REF / 2:
            delays.append(move - before[-1])
    if not delays:
        raise BenchError("the detector's proportional outputs never moved in the DTC run")
    return float(np.mean(delays))


def period_edges(edges, starts, name):
    """The first edge of each period, inside the half period after its source edge."""
    found = []
    for start in starts:
        inside = edges[(edges > start) & (edges < start + T_REF / 2)]
        if inside.size == 0:
            raise BenchError("dtc_pair: no %s edge after the source edge at %.3f ns"
                             % (name, start * 1e9))
        found.append(inside[0])
    return np.array(found)


def dtc_pair(env, run_dir, ic):
    """The pair's differential delay at DTC_CODES, and the detector's delay."""
    loop.ngspice(run_dir, "dtc_pair", dtc_deck(env, ic))
    data = measure.read_wrdata(os.path.join(run_dir, "dtc_pair.txt"))
    ref = measure.crossings(data["time"], data["v(xpll.ref_dly)"], env["vdd"] / 2)
    div = measure.crossings(data["time"], data["v(xpll.div_dly)"], env["vdd"] / 2)

    # a branch that starts high from its initial conditions gives one extra
    # crossing before the first source edge, so edges are taken by period
    starts = DTC_EDGE - 100e-12 + T_REF * np.arange(DTC_WARMUP + len(DTC_CODES))
    delay = (period_edges(div, starts, "div_dly") - period_edges(ref, starts, "ref_dly"))
    return (np.array(DTC_CODES, float), delay[DTC_WARMUP:] * 1e12,
            detector_delay(data, env["vdd"]))


def pair_curve(codes, delays):
    """Differential delay at every x, piecewise linear through the measured codes."""
    codes = np.asarray(codes, float)
    delays = np.asarray(delays, float)
    if codes.size < 2 or codes.size != delays.size or np.any(np.diff(codes) <= 0):
        raise BenchError("the pair's codes must rise and match their delays")
    x = np.arange(loop_model.CODES, dtype=float)
    curve = np.interp(x, codes, delays)

    # straight continuation beyond the measured ends
    low = x < codes[0]
    high = x > codes[-1]
    curve[low] = delays[0] + (x[low] - codes[0]) * (delays[1] - delays[0]) / (codes[1] - codes[0])
    curve[high] = delays[-1] + (x[high] - codes[-1]) * (delays[-1] - delays[-2]) / (
        codes[-1] - codes[-2])
    return curve


def window_step(curve, period_s, start_step):
    """The pair's step a code over the window that the map drives, iterated."""
    step = start_step
    for attempt in range(5):
        low, high = dtc_map.window(dtc_map.gain_word(period_s, step))
        x = np.arange(low, high + 1, dtype=float)
        new = np.polyfit(x, curve[low:high + 1], 1)[0] * 1e-12
        if abs(new - step) < 1e-4 * step:
            break
        step = new
    return new, (low, high)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def fit_blocks(env, run_dir):
    cpu_before = sum(cpu for cpu, points in loop.CPU.values())
    fit, fine_slope = band_table(env, run_dir)
    ring = tuning(env, run_dir, fit, fine_slope)
    ic = loop.operating_point(env, run_dir, ring["high_band"], ring["code_high"], 1)
    codes, delays, detector = dtc_pair(env, run_dir, ic)
    curve = pair_curve(codes, delays)
    step, window = window_step(curve, 1.0 / target_hz(fcw(8, 0)), 1.5e-12)
    errors, inl = measure.inl(np.arange(window[0], window[1] + 1, dtype=float),
                              curve[window[0]:window[1] + 1])
    blocks = {"band_fit": fit, "fine_slope": fine_slope, "curve": curve, "step": step,
              "detector_delay": detector, **ring}
    cpu = sum(cpu for cpu, points in loop.CPU.values()) - cpu_before

    print("# Kp in band %d: %s ppm" % (ring["high_band"],
                                       ", ".join("%.1f" % (1e6 * kp) for kp in ring["kp_high"])))
    print("# dtc seed %d: codes %s" % (DTC_SEED, " ".join("%d" % code for code in codes)))
    print("# dtc seed %d: delay (ps) %s" % (DTC_SEED, " ".join("%.2f" % d for d in delays)))
    measure.print_figure("fit_dtc_step_ps", step * 1e12)
    measure.print_figure("fit_dtc_inl_ps", inl)
    measure.print_figure("fit_detector_delay_ps", detector * 1e12)
    measure.print_figure("fit_divider_delay_ps", ring["divider_delay"] * 1e12)
    measure.print_figure("fit_supply_shift_pct", 100.0 * ring["supply_shift"])
    for strength in KP_STRENGTHS:
        measure.print_figure("fit_kp%d_ppm" % strength, ring["kp_high"][strength] * 1e6)
    measure.print_figure("fit_cpu_s", cpu)
    return blocks


def model_kp(kp):
    """Kp at every strength for the model, 0 at a strength that is not counted.

    The model is never set to such a strength, which is checked here."""
    if ACQ_STR not in KP_STRENGTHS or not set(HOLD_STRENGTHS) <= set(KP_STRENGTHS):
        raise BenchError("the model would be set to a strength whose Kp is not counted")
    return [0.0 if strength not in KP_STRENGTHS else value for strength, value in enumerate(kp)]


def setting_presets(blocks, line, name, word):
    """Presets, tuning line and Kp of one setting from the fitted blocks."""
    target = target_hz(word)

    # Kp scales with frequency, since the proportional loads are fixed capacitors
    scale = target / blocks["middle_high"]
    kp = [value * scale for value in blocks["kp_high"]]
    hold = min(HOLD_STRENGTHS, key=lambda strength: abs(kp[strength] - KP_TARGET))

    # the counts hold prop_up at strength 1, so the band's mean lies Kp/2 below
    fast = line["fast"] / (1.0 + kp[1] / 2.0)
    slow = line["slow"] / (1.0 + kp[1] / 2.0)
    fine = (1.0 / target - 1.0 / fast) / ((1.0 / slow - 1.0 / fast) / 1023.0)
    if not 0 <= fine < 1023:
        raise BenchError("setting %s: fine preset %.1f outside the bank" % (name, fine))
    code = int(np.floor(fine))
    step, _ = window_step(blocks["curve"], 1.0 / target, blocks["step"])
    gain_word = dtc_map.gain_word(1.0 / target, step)
    presets = {"BAND": line["band"], "FINE_PRESET": code,
               "FINE_FRACTION": int(round((fine - code) * 1024)) % 1024, "DITHER": 1,
               "PROP_STR": hold, "ACQ_STR": ACQ_STR, "ACQ_PERIODS": ACQ_PERIODS,
               "SHIFT": SHIFT, "PHASE_PRESET": 0, "FCW": word, "DTC_GAIN": gain_word}
    tuning = loop_model.tuning_line(fast, slow, fine, word, line["band"])
    kp = model_kp(kp)
    return presets, tuning, kp, {"kp": kp[hold], "hold": hold, "fine": fine,
                                 "gain_word": gain_word, "band": line["band"]}


def setting_model(blocks, line, name, word, run_dir):
    """The compiled model of one setting."""
    presets, tuning, kp, setting = setting_presets(blocks, line, name, word)
    model = loop_model.Model(run_dir, presets, tuning, kp, blocks["curve"],
                             blocks["detector_delay"] * 1e12,
                             blocks["divider_delay"] * 1e12)
    return model, setting


def noise(seed, count):
    return {"wander": loop_model.gaussian(2 * seed, count, WANDER_PS),
            "detector_noise": loop_model.gaussian(2 * seed + 1, count, DETECTOR_PS)}


# ----------------------------------------------------------------------------
# Control runs
# ----------------------------------------------------------------------------
def kp_at(blocks, strength):
    """Kp of a strength against frequency, scaled from the fitted band."""
    return lambda hertz: blocks["kp_high"][strength] * hertz / blocks["middle_high"]


def control_setup(blocks):
    """Ring table, stored settings and logic parameters of the control runs."""
    lines = {line["band"]: (line["fast"], line["slow"]) for line in blocks["lines"].values()}
    fast_ps, slope_ps = model_control.band_periods(blocks["band_fit"], blocks["fine_slope"],
                                                   lines, kp_at(blocks, 1))
    slots = []
    for integer, fraction in HOP_SETTINGS:
        word = fcw(integer, fraction)
        band, fine = model_control.stored_codes(fast_ps, slope_ps, target_hz(word))
        step, _ = window_step(blocks["curve"], 1.0 / target_hz(word), blocks["step"])
        slots.append({"integer": integer, "fraction": fraction, "band": band, "fine": fine,
                      "gain": dtc_map.gain_word(1.0 / target_hz(word), step), "word": word})
    hops = list(HOP_PATH) + list(SUPPLY_PATH)
    start = slots[START_SLOT]
    kp = model_kp(blocks["kp_high"])
    parameters = {"FCW": start["word"], "DTC_GAIN": start["gain"],
                  "OFFSET_PS": blocks["divider_delay"] * 1e12,
                  "DECIDE_PS": blocks["detector_delay"] * 1e12 + 5.0,
                  "FIRST_RISE_PS": loop_model.FIRST_RISE + 0.5,
                  "KP0": kp[0], "KP1": kp[1], "KP2": kp[2], "KP3": kp[3],
                  "KP_HZ": blocks["middle_high"], "SUPPLY_SHIFT": blocks["supply_shift"],
                  "COLD_PERIODS": COLD_PERIODS, "RUN_PERIODS": RUN_PERIODS,
                  "DWELL_PERIODS": DWELL_PERIODS, "RAMP_BEFORE": len(HOP_PATH),
                  "RAMP_PERIODS": RAMP_PERIODS, "LOSS_PERIODS": LOSS_PERIODS}

    # every wait is bounded, so the run's length is known in periods
    writes = 2 * (3 + 6 * len(slots) + 1)
    periods = (writes + COLD_PERIODS + DWELL_PERIODS + len(hops) * (RUN_PERIODS + 4
               + DWELL_PERIODS) + RUN_PERIODS + LOSS_PERIODS + COLD_PERIODS + DWELL_PERIODS
               + RAMP_PERIODS + DWELL_PERIODS + 8)
    parameters["NOISE_PERIODS"] = periods + 2
    return {"fast_ps": fast_ps, "slope_ps": slope_ps, "slots": slots, "hops": hops,
            "parameters": parameters, "periods": periods}


def control_noise(periods):
    return (loop_model.gaussian(CONTROL_SEED, periods, WANDER_PS),
            loop_model.gaussian(CONTROL_SEED + 1, periods, DETECTOR_PS))


def control_figures(ticks, events, slots, hops):
    """Cold start, every hop's settling, the lor flag and the drift after the loss.

    Each hop's settling is judged up to the next hop, the reference stop or
    the end of the run. A hop that the logic refused, or after which it did
    not run locked again within RUN_PERIODS, ends the hops, and the hops not
    made are listed in faults.
    """
    times, hop_rows, faults = {}, [], []
    for name, values in events:
        if name == "hop":
            hop_rows.append(values)
        elif name in ("reset", "cold", "cold_timeout", "stop", "last_rise", "lor", "ramp",
                      "done"):
            times.setdefault(name, values)
        if name in ("refused", "not_running", "cold_timeout"):
            faults.append("%s at %.3f us" % (name, values[0] * 1e-6))
    for name in ("reset", "done"):
        if name not in times:
            raise BenchError("control run: no %s event" % name)
    bounds = sorted([row[0] for row in hop_rows] + [values[0] for name, values in events
                                                   if name in ("stop", "done")])
    if len(hop_rows) != len(hops):
        faults.append("%d of %d hops made" % (len(hop_rows), len(hops)))

    cold = float("nan")
    if "cold" in times:
        start = slots[int(times["cold"][1])]
        end = bounds[0]
        cold = model_control.cold_start_time(ticks, target_hz(start["word"]),
                                             times["reset"][0], end)

    settle = {}
    for index, row in enumerate(hop_rows):
        when, before, after = row
        end = min(bound for bound in bounds if bound > when)
        deviation = model_control.mean_deviation(ticks["time"], ticks["cycles"],
                                                 target_hz(slots[int(after)]["word"]))
        key = "%02d %d-%d%s" % (index, before, after,
                                " supply" if "ramp" in times and when > times["ramp"][0] else "")
        settle[key] = model_control.settling_time(ticks["time"], deviation, when, end)

    flag, drift = float("nan"), float("nan")
    if "lor" in times and "stop" in times and "last_rise" in times:
        stopped = slots[int(times["stop"][1])]
        flag = model_control.flag_periods(times["last_rise"][0], times["lor"][0])
        drift = model_control.loss_drift(ticks["time"], ticks["cycles"],
                                         target_hz(stopped["word"]), times["last_rise"][0])
    else:
        faults.append("no lor flag after the reference stopped")
    return {"cold_us": cold * 1e-6, "settle": settle, "flag": flag, "drift": drift,
            "faults": faults}


def control_bench(blocks, run_dir):
    setup = control_setup(blocks)
    folder = os.path.join(run_dir, "control")
    os.makedirs(folder, exist_ok=True)
    for index, slot in enumerate(setup["slots"]):
        print("# stored setting %d: N = %d + %d/65536, band %d, fine %d, gain word %d"
              % (index, slot["integer"], slot["fraction"], slot["band"], slot["fine"],
                 slot["gain"]))
    wander, detector = control_noise(setup["periods"] + 2)
    run = model_control.run(folder, "control", setup["parameters"], setup["fast_ps"],
                            setup["slope_ps"], blocks["curve"], setup["slots"], START_SLOT,
                            setup["hops"], wander, detector, setup["periods"],
                            blocks["detector_delay"] * 1e12)
    figures = control_figures(run["ticks"], run["events"], setup["slots"], setup["hops"])
    for name, value in figures["settle"].items():
        print("# hop %s: settled within 0.1 %% after %.3f us" % (name, value * 1e-6))
    print("# control run: %.1f CPU s, %d reference periods"
          % (run["cpu"], run["periods"]))
    measure.print_figure("control_cpu_s", run["cpu"])
    if not math.isnan(figures["flag"]):
        measure.print_figure("lor_flag_cycles", figures["flag"])
        measure.print_figure("lor_drift_pct", 100.0 * figures["drift"])
    if not math.isnan(figures["cold_us"]):
        measure.print_figure("cold_start_us", figures["cold_us"])
    else:
        figures["faults"].append("cold start: sel high with the frequency within 0.1 % "
                                 "never held before the first hop")
    if figures["settle"]:
        name, worst = model_control.worst(figures["settle"])
        made = {key: value for key, value in figures["settle"].items() if not math.isnan(value)}
        if made:
            print("# worst of the hops that settled: %s, %.3f us"
                  % (model_control.worst(made)[0], model_control.worst(made)[1] * 1e-6))
        if math.isnan(worst):
            figures["faults"].append("hop %s did not settle within 0.1 %%" % name)
        elif not figures["faults"]:
            print("# worst hop: %s" % name)
            measure.print_figure("hop_us", worst * 1e-6)

    # a fault leaves its figure unprinted, so that its row fails, and the
    # other rows of the bench stand
    if figures["faults"]:
        print("model_bench: control run: %s; hop_us not given"
              % "; ".join(figures["faults"]), file=sys.stderr)
    return run["cpu"], run["periods"]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def transfer_figures(model, seed):
    periods = SETTLE_PERIODS + TRANSFER_PERIODS
    sources = noise(seed, periods + 1)
    run = model.aligned("transfer", periods, 0.0, FIRST_EDGE, tolerance=ALIGN_PS, **sources)
    window = slice(SETTLE_PERIODS, periods + 1)
    error = run["error"][window]
    decisions = run["decisions"][window]
    excess = run["x"][window]
    figures = {"error_rms": float(np.std(error)), "error_mean": float(np.mean(error))}

    # a loop that has not locked has no bandwidth
    if (abs(figures["error_mean"]) > LOCK_MEAN_PS
            or figures["error_rms"] > LOCK_RMS * 1e12 / target_hz(model.presets["FCW"])):
        figures.update({"bandwidth": 0.0, "peaking": float("nan"), "gain": float("nan"),
                        "phase_step": float("nan"), "share": float("nan"),
                        "fine_step": float("nan")})
        return figures

    trace = run["trace"]
    rows = np.asarray(trace["index"], int)
    fine = np.interp(np.arange(SETTLE_PERIODS, periods + 1) + 1, rows, trace["fine"])
    phase_step, share, fine_step = model_measure.loop_gains(
        excess, decisions, fine, sources["wander"][window])
    gain = model_measure.detector_gain(error, decisions)
    bandwidth, peaking = model_measure.bandwidth(gain, phase_step, share, fine_step, SHIFT)
    figures.update({"bandwidth": bandwidth, "peaking": peaking, "gain": gain,
                    "phase_step": phase_step, "share": share, "fine_step": fine_step})
    return figures


def model_bench(env, run_dir):
    blocks = fit_blocks(env, run_dir)
    bandwidths, peakings = {}, {}
    cpu, periods = 0.0, 0
    for seed, (name, integer, fraction) in enumerate(SETTINGS, 1):
        word = fcw(integer, fraction)
        model, setting = setting_model(blocks, blocks["lines"][name], name, word,
                                       os.path.join(run_dir, "model_" + name))
        figures = transfer_figures(model, seed)
        cpu += model.cpu
        periods += model.periods_run
        print("# setting %s MHz: band %d, fine %.3f, hold strength %d (Kp %.1f ppm), gain "
              "word %d" % (name, setting["band"], setting["fine"], setting["hold"],
                           1e6 * setting["kp"], setting["gain_word"]))
        print("# setting %s MHz: phase a decision %.3f ps (%.2f after the edge), %.4f ps a "
              "fine LSB, detector gain %.4f /ps, error rms %.2f ps mean %.2f ps"
              % (name, figures["phase_step"], figures["share"], figures["fine_step"],
                 figures["gain"], figures["error_rms"], figures["error_mean"]))
        if not math.isfinite(figures["peaking"]):
            print("model_bench: setting %s: the loop did not lock, or its linearised form is "
                  "unstable" % name, file=sys.stderr)
            figures["peaking"] = 99.0
        measure.print_figure("bandwidth_%s_mhz" % name, figures["bandwidth"] / 1e6)
        measure.print_figure("peaking_%s_db" % name, figures["peaking"])
        measure.print_figure("error_rms_%s_ps" % name, figures["error_rms"])
        bandwidths[name] = figures["bandwidth"] / 1e6
        peakings[name] = figures["peaking"]

    measure.print_figure("bandwidth_min_mhz", model_measure.worst(bandwidths, min)[1])
    measure.print_figure("bandwidth_max_mhz", model_measure.worst(bandwidths, max)[1])
    measure.print_figure("peaking_db", model_measure.worst(peakings, max)[1])
    control_cpu, control_periods = control_bench(blocks, run_dir)
    report_cost(cpu + control_cpu, periods + control_periods)
    return 0


def sweep_setup(blocks):
    """Stored codes and parameters of the fractional sweep through the control logic."""
    setup = control_setup(blocks)
    words = []
    for k in SPUR_WORDS:
        word = fcw(SPUR_INTEGER, k * 1024)
        band, fine = model_control.stored_codes(setup["fast_ps"], setup["slope_ps"],
                                                target_hz(word))
        step, _ = window_step(blocks["curve"], 1.0 / target_hz(word), blocks["step"])
        words.append({"integer": SPUR_INTEGER, "fraction": k * 1024, "band": band,
                      "fine": fine, "gain": dtc_map.gain_word(1.0 / target_hz(word), step),
                      "word": word})
    parameters = dict(setup["parameters"])
    parameters.update({"FCW": words[0]["word"], "DTC_GAIN": words[0]["gain"], "SWEEP": 1,
                       "SETTLE_PERIODS": SPUR_SETTLE, "RECORD_PERIODS": SPUR_PERIODS,
                       "RAMP_BEFORE": -1})
    writes = 2 * (3 + 9)
    periods = (writes + COLD_PERIODS + len(words) * (writes + 2 * RUN_PERIODS + SPUR_SETTLE
                                                     + SPUR_PERIODS) + 8)
    parameters["NOISE_PERIODS"] = periods + 2
    return {"fast_ps": setup["fast_ps"], "slope_ps": setup["slope_ps"], "words": words,
            "parameters": parameters, "periods": periods}


def sweep_spurs(ticks, events, words):
    """Worst fractional spur of each recorded word, dBc, from its excess time."""
    faults = ["%s at %.3f us" % (name, values[0] * 1e-6) for name, values in events
              if name in ("refused", "not_running", "cold_timeout")]
    spurs = {}
    for name, values in events:
        if name != "record":
            continue
        when, index, gain = values
        word = words[int(index)]
        excess = model_control.excess_record(ticks, when, SPUR_PERIODS, target_hz(word["word"]))
        level, frequency = model_measure.spur_dbc(excess, target_hz(word["word"]),
                                                  grid=SPUR_PERIODS // 64)
        spurs["k%02d" % (word["fraction"] // 1024)] = (level, frequency, int(gain))
    if len(spurs) != len(words):
        faults.append("%d of %d words recorded" % (len(spurs), len(words)))
    return spurs, faults


def spur_bench(env, run_dir):
    blocks = fit_blocks(env, run_dir)
    setup = sweep_setup(blocks)
    periods = setup["periods"] + 2
    run = model_control.run(os.path.join(run_dir, "sweep"), "sweep", setup["parameters"],
                            setup["fast_ps"], setup["slope_ps"], blocks["curve"],
                            setup["words"], 0, [],
                            loop_model.gaussian(CONTROL_SEED + 2, periods, WANDER_PS),
                            loop_model.gaussian(CONTROL_SEED + 3, periods, DETECTOR_PS),
                            setup["periods"], blocks["detector_delay"] * 1e12)
    spurs, faults = sweep_spurs(run["ticks"], run["events"], setup["words"])
    for name, (level, frequency, gain) in spurs.items():
        print("# N = 15 + %d/64: spur %.1f dBc at %.3f MHz, LMS gain word %d"
              % (int(name[1:]), level, frequency / 1e6, gain))
    print("# sweep run: %.1f CPU s, %d reference periods" % (run["cpu"], run["periods"]))
    measure.print_figure("sweep_cpu_s", run["cpu"])
    report_cost(run["cpu"], run["periods"])
    if faults:
        raise BenchError("sweep: " + "; ".join(faults))
    name, level = model_measure.worst({key: value[0] for key, value in spurs.items()}, max)
    print("# worst fractional spur at %s, after the LMS calibration" % name)
    measure.print_figure("worst_dbc", level)
    return 0


def report_cost(cpu, periods):
    if periods == 0:
        raise BenchError("no model periods were run")
    model = cpu / periods
    transistor = TRANSISTOR_CPU_S / TRANSISTOR_PERIODS
    print("# model: %.1f CPU s for %d reference periods; transistor loop: %.1f CPU s a "
          "period (lock bench, tt, 2080 CPU s for 64 periods)" % (cpu, periods, transistor))
    measure.print_figure("cpu_ms_per_period", 1e3 * model)
    measure.print_figure("speedup", transistor / model)
    total = sum(value for value, points in loop.CPU.values()) + cpu
    measure.print_figure("bench_cpu_s", total)


MODES = {"model": model_bench, "spur": spur_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: model_bench.py %s" % "|".join(MODES), file=sys.stderr)
        return 2
    sys.stdout.reconfigure(line_buffering=True)
    try:
        env = environment()
        run_dir = env["SIGNOFF_DIR"]
        loop.write_spiceinit(run_dir, env["osdi"])
        return MODES[argv[1]](env, run_dir)
    except (BenchError, loop.BenchError, ValueError, cosim.CosimError,
            loop_model.ModelError) as error:
        print("model_bench: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
