#!/usr/bin/env python3
# ============================================================================
# model_bench.py  -  behavioural loop model fitted at the corner
# ============================================================================
"""Behavioural loop model, fitted to transistor runs at the corner.

    python3 benches/model_bench.py model|spur|wander|carry|cold

The sign-off tool starts it in the project's root with SIGNOFF_CORNER,
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_VT_SIGMA set, and reads the figures that it prints as 'name = number'.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np                                            # noqa: E402

import dco_post                                               # noqa: E402
import dtc_bench                                              # noqa: E402
import loop_bench as loop                                     # noqa: E402
from parterre import cosim, dtc_map, loop_model, measure      # noqa: E402
from parterre import model_control, model_measure, noise_budget  # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
F_REF          = 250e6
T_REF          = 1.0 / F_REF
GEAR           = 8                  # gear bit above the three strength bits, as in the lock bench
SHIFT          = 7
STEP_MAX       = loop.STEP_MAX

# Settings of the jitter transfer: name, integer and 16-bit fraction of N
SETTINGS       = (("2000", 8, 0), ("3004", 12, 1024), ("3996", 15, 64512))
SPUR_INTEGER   = 15
SPUR_WORDS     = range(1, 64)       # N = 15 + k/64

# Ring counts, in one deck from one operating point in the Kp band. Kp is
# counted first, because a band change leaves the open plates drifting by
# about 0.1 % for tens of ns, and the drift from the operating point is
# taken out by counting each hold strength up, down and up again. The 4 GHz
# line and the band points at fine 0 follow, then the raised supply. Bands
# that earlier fits found for the settings are counted, and a line that
# misses its target is counted again in the band the table chooses.
SETTING_BANDS  = {"tt":      {"2000": 15, "3004": 8,  "3996": 5},
                  "ss_hot":  {"2000": 7,  "3004": 3,  "3996": 1},
                  "ff_cold": {"2000": 29, "3004": 18, "3996": 12}}
LINE_SETTINGS  = ("3996",)
TABLE_BANDS    = (0, "2000")        # fine 0; a name is that setting's band
COUNT_MODULUS  = 8
START_SETTLE   = 10e-9              # the ring drifts by 30 to 50 ppm a ns until about 10 ns
BAND_SETTLE    = 1.5e-9
LINE_PERIODS   = 4
DOWN_SETTLE    = 3e-9               # prop_dn after prop_up settles in about twelve periods
STRENGTH_SETTLE = 3e-9              # the strength plates after a strength change
HELD_SETTLE    = 0.5e-9
SUPPLY_SETTLE  = 2e-9
SUPPLY_PERIODS = 8
KP_SPARE       = 1.5                # periods beyond a spur Kp window, on a period 5 % long

# Kp windows in the Kp band as (strength code, prop_up held, divider cycles);
# "gear" is the gear's leg on top of the bench's count strength. The hold
# codes need their Kp to about 2 % and are counted up, down and up, the gear
# needs about 10 %. The model bench counts the two ends of the hold ladder,
# because its calibration runs may settle on any code. The spur sweep never
# leaves the start strength (the bench fails if it does), so the spur bench
# counts that code alone. Code 4 checks the ladder's shape, at about 70 CPU-s
# a corner, so it is counted only with COUNT_CHECK set.
LADDER_ENDS    = (0, 7)
CHECK_CODE     = 4
COUNT_CHECK    = False
KP_WINDOWS     = ((("gear", True, 1), ("gear", False, 1), (0, True, 1), (0, False, 2),
                   (0, True, 1), (7, True, 1), (7, False, 1), (7, True, 1))
                  + (((CHECK_CODE, True, 1), (CHECK_CODE, False, 1), (CHECK_CODE, True, 1))
                     if COUNT_CHECK else ()))
SPUR_STRENGTH  = 2                  # START_STRENGTH, the sweep's only hold code
SPUR_KP_WINDOWS = (("gear", True, 1), ("gear", False, 1), (SPUR_STRENGTH, True, 1),
                   (SPUR_STRENGTH, False, 2), (SPUR_STRENGTH, True, 1))

# Count strength (held in the line, band and supply counts, and under the
# gear), Kp windows and spare periods of each bench. At ss_hot the ring
# drifts by about -5 ppm a ns and not linearly, so Kp at code 0 moved by 7 %
# when shorter windows moved the counts by under 1 ns. The model bench keeps
# the windows of the earlier release, 1.1 times two periods more than the
# count, so that its Kp stays comparable.
COUNT_PLANS    = {"model": (0, KP_WINDOWS, None), "carry": (0, KP_WINDOWS, None),
                  "spur": (SPUR_STRENGTH, SPUR_KP_WINDOWS, KP_SPARE)}

# Designed Kp of the eight hold codes at tt (ppm). The codes between the
# counted ends take the shape of this ladder.
DESIGN_LADDER  = (61.0, 74.0, 97.0, 110.0, 144.0, 181.0, 224.0, 261.0)

# Kp of a fixed proportional load goes as the ring's frequency. The header
# legs give one Kp in every band.
KP_FOLLOWS_FREQUENCY = False

# DTC pair: one mismatch seed, codes of x stepped once a period
DTC_SEED       = 1
DTC_STEPS      = ("20p", "10p")     # the dtc bench's steps, the second after an abort
DTC_TRTOL      = 7                  # the dtc bench's, in place of the loop deck's 100
DTC_WARMUP     = 5                  # the mirror nodes settle to 0.06 ps
DTC_CODES      = (24, 80, 127, 128, 192, 255, 256, 320, 383, 384, 432, 488)

# Noise. The wander scale multiplies the wander of the budget at the corner,
# and make model-wander runs the transfer again at each scale of the list.
WANDER_SCALE   = 1.0
WANDER_SCALES  = (0.5, 2.0)

# Loop-gain calibration on the dither's correlation, at the logic's reset
# values. The ladder is the logic's table of Kp a code in 2^-20.
START_STRENGTH = 2                  # PROP_STR after reset
CAL_TARGET     = 128                # loop gain in 1/1024
CAL_HYSTERESIS = 23                 # 1/1024
CAL_AMPLITUDE  = 1                  # codes of code_d
CAL_WINDOW     = 8192               # periods, 2^CAL_WINDOW_LOG
CAL_WINDOWS    = 4                  # windows before a transfer record
CAL_LADDER     = (64, 78, 103, 127, 151, 189, 235, 275)   # codes 0 to 7
CAL_MAP_CODES  = (2, 5)             # held codes at 3.996 GHz with the calibration off
CAL_ENDS       = (0, 7)             # start codes of the runs to the settled code
CAL_END_WINDOWS = 6                 # the longest walk, five codes, ends in window 5

# Transfer runs on the control logic
SETTLE_PERIODS = 512                # in RUN before the record
LOCK_WINDOW    = 64                 # lock_detector's WINDOW
TRANSFER_PERIODS = 4096
TRANSFER_SEEDS = (1, 2, 3)
LOCK_MEAN_PS   = 10.0               # locked: error mean and rms (in DCO periods) under these
LOCK_RMS       = 0.1
SPUR_SETTLE    = 512                # LMS tracking in LOCK or RUN before each record
SPUR_PERIODS   = 512                # eight whole fractional cycles of 64

# Control runs: the stored settings of the logic bench, every ordered pair
# once from setting 7, a loss of reference, then a supply ramp at setting 7
# and one hop into every setting
HOP_SETTINGS   = ((8, 1024), (9, 31744), (10, 32768), (11, 33792), (12, 64512), (13, 0),
                  (14, 17408), (15, 64512))
HOP_PATH       = (0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1,
                  7, 2, 3, 2, 4, 2, 5, 2, 6, 2, 7, 3, 4, 3, 5, 3, 6, 3, 7, 4, 5, 4, 6, 4, 7,
                  5, 6, 5, 7, 6, 7)
SUPPLY_PATH    = (0, 1, 2, 3, 4, 5, 6, 7, 0)    # the supply ramps back at the last
START_SLOT     = 7
COLD_SLOT      = 0                  # the cold-start bench's setting, 8 + 1/64
GAIN_MAX       = 65408              # parterre_control's largest gain word
SUPPLY_STEP    = 0.05               # supply change since storage
COLD_PERIODS   = 12500              # 50 us
RUN_PERIODS    = 6000               # wait for lock again before each hop
DWELL_PERIODS  = 800                # 3.2 us after each hop
RAMP_PERIODS   = 25000              # 5 % over 100 us, the drift gear's design rate
LOSS_PERIODS   = 5500               # 22 us after the reference stops
CONTROL_SEED   = 150                # noise seeds 300 and 301
DECIDE_MARGIN_PS = 12.0             # the retimed decision reaches the ring 6 ps after the delay
SWEEP_SEED     = 151                # noise seeds 302 and 303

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
# Loads of the buffer's outputs in the counts: the divider's and the clock
# switch's input capacitance, as in the dco bench. The transistor divider
# costs about the ring's CPU a time point, so only the divider delay deck
# carries it, and there a 4 GHz source through kit inverters stands in for
# the ring. The divider gives its first edge after about 20 DCO periods from
# the operating point, at 4.9 to 5.4 ns, and every edge after it lies within
# 0.04 ps of the first, so one edge serves.
RING_LOADS = "cmmd to_mmd vss 3f\ncswitch to_switch vss 4f\n"
DIVIDER_SETTLE = 2e-9
DIVIDER_STOP   = 7e-9
DIVIDER_HZ     = 4e9


def ring_deck(env, ic, segments, start, name, raised=None):
    """The ring through segments of (band, fine, up, strength, length), its
    buffer loaded by the divider's and the clock switch's input capacitance.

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
             ".subckt core_count vdd vss vbp_ring ring_en %s %s fine_dither prop_str2 prop_str1 "
             "prop_str0 gear prop_up prop_dn to_mmd\n"
             "xbias vdd vss vdd vbp_ring vbn_dtc vss bias\n"
             "xdco vdd vss vbp_ring %s %s fine_dither prop_up prop_dn prop_str2 prop_str1 "
             "prop_str0 gear ring_en dco_clk dco\n"
             "xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf\n%s.ends"
             % (loop.bits("band", 5), loop.bits("fine", 10), loop.bits("band", 5),
                loop.bits("fine", 10), RING_LOADS),
             supply, "vddio vddio 0 {vdd}",
             loop.static_drivers("dither", 0, 1),
             loop.stepped_code("band", 5, times, column(0)),
             loop.stepped_code("fine_n", 10, times, [1023 - value for value in column(1)]),
             "xfinedrv vddio 0 %s %s fine_drivers" % (loop.bits("fine_n", 10),
                                                     loop.bits("fine", 10)),
             loop.stepped_code("up", 1, times, [int(value) for value in column(2)]),
             loop.stepped_code("dn", 1, times, [int(not value) for value in column(2)]),
             loop.stepped_code("str", 3, times, [value & 7 for value in column(3)]),
             loop.stepped_code("gear", 1, times, [value >> 3 for value in column(3)]),
             "ven enb 0 pwl(0 0 40p 0 50p {vdd} 90p {vdd} 100p 0)",
             "xen 0 vddio enb en INVx1_ASAP7_75t_L",
             "xpll vdd 0 vbp_ring en %s %s dither0 str2 str1 str0 gear0 up0 dn0 to_mmd core_count"
             % (loop.bits("band", 5), loop.bits("fine", 10)),
             ic,
             ".control",
             "save v(to_mmd)",
             "tran %s %g uic" % (STEP_MAX, stop),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata %s.txt v(to_mmd)" % name,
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
    if not delays:
        raise BenchError("no divider edge after a DCO edge in the delay window")
    return float(np.mean(delays))


FASTEST_PERIOD = {"tt": 0.12e-9, "ss_hot": 0.19e-9, "ff_cold": 0.077e-9}
BAND_SPAN      = 7.0                # band 31 runs about eight times slower than band 0


def rough_period(corner, band, fine):
    """A period estimate that sets only a segment's length."""
    return FASTEST_PERIOD[corner] * (1.0 + BAND_SPAN * band / 31.0) * (1.0 + fine / 4096.0)


def strength_of(key, base=0):
    """Strength bits and gear bit of a counted key; the gear sits on the
    count strength base."""
    return GEAR | base if key == "gear" else int(key)


def count_segment(corner, band, fine, up, key, settle, periods, tag, period=None, base=0,
                  spare=None):
    if period is None:
        period = rough_period(corner, band, fine)
    if spare is None:
        length = settle + 1.1 * (periods + 2) * period
    else:
        length = settle + (periods + spare) * period
    return {"band": band, "fine": fine, "up": up, "strength": strength_of(key, base),
            "length": length, "settle": settle, "periods": periods, "tag": tag}


def count_plan(bench):
    """Count strength, Kp windows and spare periods of a bench."""
    if bench not in COUNT_PLANS:
        raise BenchError("no ring count plan for bench %s" % bench)
    return COUNT_PLANS[bench]


def ring_plan(corner, bench, bands, kp_band, kp_code):
    """Segments of the ring deck: Kp, the 4 GHz line, band points, the raised
    supply. bands maps each setting to its band."""
    base, windows, spare = count_plan(bench)
    kp_period = 1.05 / target_hz(fcw(15, 64512))
    plan = []
    for index, (key, up, cycles) in enumerate(windows):
        if index == 0:
            settle = START_SETTLE
        elif key != windows[index - 1][0]:
            settle = STRENGTH_SETTLE
        else:
            settle = DOWN_SETTLE if not up and key != "gear" else HELD_SETTLE
        plan.append(count_segment(corner, kp_band, kp_code, up, key, settle,
                                  COUNT_MODULUS * cycles, ("kp", key, up, index), kp_period,
                                  base, spare))
    for name in LINE_SETTINGS:
        for fine in (0, 1023):
            plan.append(count_segment(corner, bands[name], fine, True, base,
                                      BAND_SETTLE, LINE_PERIODS, ("line", name, fine)))
    for point in TABLE_BANDS:
        band = bands[point] if isinstance(point, str) else point
        plan.append(count_segment(corner, band, 0, True, base, BAND_SETTLE,
                                  LINE_PERIODS, ("table", band)))
    if bench == "model":
        plan.append(count_segment(corner, kp_band, kp_code, True, base, SUPPLY_SETTLE,
                                  SUPPLY_PERIODS, ("supply",), kp_period))
    return plan


def count_ring(env, run_dir, plan, name):
    """Edges of every segment of a plan; returns the run's data and the
    operating point that started it."""
    segments = [(item["band"], item["fine"], item["up"], item["strength"], item["length"])
                for item in plan]
    settles = [item["settle"] for item in plan]
    raised = next((index for index, item in enumerate(plan) if item["tag"][0] == "supply"),
                  None)
    ic = loop.operating_point(env, run_dir, plan[0]["band"], plan[0]["fine"],
                              plan[0]["strength"])
    windows, data = ring_counts(env, run_dir, ic, segments, 0.0, settles, name,
                                whole=False, raised=raised)
    for item, window in zip(plan, windows):
        if window.size < item["periods"] + 1:
            raise BenchError("%s: %d DCO edges in segment %s, %d needed"
                             % (name, window.size, item["tag"], item["periods"] + 1))
        item["edges"] = window[:item["periods"] + 1]
    return data, ic


def frequency(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


def kp_table(plan, base=0):
    """Kp at each counted strength code and the mean frequency of the count
    strength base.

    Each Kp is parterre.measure.proportional_step of an up and a down window.
    Where a strength is counted up, down and up, its Kp is the mean of the
    two pairs, moved by the drift between the two up windows over the time
    from their mean centre to the down window's centre, which takes out a
    drift that is linear in time. The drift is returned as a relative
    frequency change a second.
    """
    centre = lambda item: 0.5 * (item["edges"][0] + item["edges"][-1])
    held = {}
    for item in plan:
        if item["tag"][0] == "kp":
            held.setdefault(item["tag"][1], {True: [], False: []})[item["tag"][2]].append(item)
    table, middle, drift = {}, None, 0.0
    for key, states in held.items():
        if not states[True] or len(states[False]) != 1:
            raise BenchError("Kp at strength %s needs up windows around one down window" % key)
        down = states[False][0]
        steps, middles = [], []
        for up in states[True]:
            step, f_up, f_down = measure.proportional_step(
                up["edges"], down["edges"], min_periods=min(up["periods"], down["periods"]))
            steps.append(step)
            middles.append(0.5 * (f_up + f_down))
        table[key] = float(np.mean(steps))
        if len(states[True]) == 2:
            first, last = states[True]
            rate = ((frequency(last["edges"]) / frequency(first["edges"]) - 1.0)
                    / (centre(last) - centre(first)))
            table[key] += rate * (centre(down) - 0.5 * (centre(first) + centre(last)))
            if key == base:
                drift = rate
        if key == base:
            middle = float(np.mean(middles))
    if middle is None:
        raise BenchError("the count strength %s is not counted" % base)
    return table, middle, drift


def hold_ladder(counted):
    """Kp of all eight hold codes from the two counted ends, along the
    designed ladder's shape normalised between codes 0 and 7."""
    low, high = LADDER_ENDS
    for code in LADDER_ENDS:
        if code not in counted:
            raise BenchError("the ladder needs Kp at code %d counted" % code)
    design = np.asarray(DESIGN_LADDER, float)
    shape = (design - design[low]) / (design[high] - design[low])
    return {code: float(counted[low] + (counted[high] - counted[low]) * shape[code])
            for code in range(len(DESIGN_LADDER))}


def scaled_ladder(counted, code):
    """Kp of all eight hold codes from one counted code, the designed ladder
    scaled through it."""
    if code not in counted:
        raise BenchError("the ladder needs Kp at code %d counted" % code)
    design = np.asarray(DESIGN_LADDER, float)
    return {index: float(counted[code] * design[index] / design[code])
            for index in range(len(DESIGN_LADDER))}


def kp_scale(hertz, counted_hertz):
    """Kp at a frequency over Kp in the counted band."""
    if KP_FOLLOWS_FREQUENCY:
        return hertz / counted_hertz
    return 1.0


def ring_fit(plan, delay, base=0):
    """Band table, lines, Kp and supply shift from a counted plan, with the
    divider delay of its own deck. base is the count strength."""
    points, lines = {}, {}
    for item in plan:
        tag = item["tag"]
        if tag[0] == "table":
            points[item["band"]] = 1.0 / frequency(item["edges"])
        elif tag[0] == "line":
            lines.setdefault(tag[1], {"band": item["band"]})[
                "fast" if tag[2] == 0 else "slow"] = frequency(item["edges"])
    for line in lines.values():
        points[line["band"]] = 1.0 / line["fast"]
    bands = np.array(sorted(points), float)
    if bands.size < 3:
        raise BenchError("the band table needs three bands at fine 0, got %d" % bands.size)
    fit = np.polyfit(bands, [points[int(band)] for band in bands], 2)
    fastest = min(lines.values(), key=lambda line: line["band"])
    fine_slope = (1.0 / fastest["slow"] - 1.0 / fastest["fast"]) / 1023.0
    counted, middle, drift = kp_table(plan, base)
    print("# ring: drift over the Kp windows %.2f ppm a ns" % (drift * 1e-3))
    if all(code in counted for code in LADDER_ENDS):
        kp = hold_ladder(counted)
        print("# ring: hold codes 1 to 6 taken from the counted codes %d and %d along the "
              "designed ladder's shape" % LADDER_ENDS)
    else:
        kp = scaled_ladder(counted, base)
        print("# ring: hold codes other than %d taken from the designed ladder scaled "
              "through it" % base)
    if "gear" not in counted:
        raise BenchError("the gear's Kp is not counted")
    kp["gear"] = counted["gear"] - counted[base]
    if CHECK_CODE in counted:
        print("# ring: code %d counted %.1f ppm, from the ladder %.1f ppm, difference %+.1f ppm"
              % (CHECK_CODE, 1e6 * counted[CHECK_CODE], 1e6 * kp[CHECK_CODE],
                 1e6 * (counted[CHECK_CODE] - kp[CHECK_CODE])))
    kp_items = [item for item in plan if item["tag"][0] == "kp"]
    ring = {"band_fit": fit, "fine_slope": fine_slope, "lines": lines, "kp": kp,
            "kp_counted": counted, "kp_hertz": middle, "kp_band": kp_items[0]["band"],
            "kp_code": kp_items[0]["fine"], "divider_delay": delay, "count_strength": base}
    supply = [item for item in plan if item["tag"][0] == "supply"]
    if supply:
        reference = next(item for item in kp_items
                         if item["tag"][1:3] == (base, True))
        ring["supply_shift"] = frequency(supply[0]["edges"]) / frequency(reference["edges"]) - 1
    for band in sorted(points):
        print("# ring: band %2d fine 0  %.5g GHz (prop_up held at strength %d)"
              % (band, 1e-9 / points[band], base))
    return ring


def line_code(line, target, kp_hold):
    """Fine code at which a counted line meets the target, the pair at its mean."""
    fast = line["fast"] / (1.0 + kp_hold / 2.0)
    slow = line["slow"] / (1.0 + kp_hold / 2.0)
    return (1.0 / target - 1.0 / fast) / ((1.0 / slow - 1.0 / fast) / 1023.0)


def ring_blocks(env, run_dir, bench):
    """The ring deck of a bench, and a deck of its own for any band that misses."""
    corner = env["SIGNOFF_CORNER"]
    guesses = SETTING_BANDS[corner]
    names = LINE_SETTINGS
    kp_band = guesses["3996"]
    base = count_plan(bench)[0]
    plan = ring_plan(corner, bench, guesses, kp_band, loop.FINE_GUESS[corner])
    _, ic = count_ring(env, run_dir, plan, "ring")
    ring = ring_fit(plan, divider_run(env, run_dir, ic), base)
    ring["ic"] = ic

    # a line whose target falls outside its bank is counted again in the
    # band that the band table chooses
    for name in names:
        target = target_hz(fcw(*next((i, f) for n, i, f in SETTINGS if n == name)))
        code = line_code(ring["lines"][name], target, 0.0)
        if 0 <= code <= 1023:
            continue
        band, _ = choose_band(ring["band_fit"], ring["fine_slope"], target)
        print("# ring: %s MHz lies at fine %.0f of band %d; band %d counted again"
              % (name, code, ring["lines"][name]["band"], band))
        extra = [count_segment(corner, band, fine, True, base,
                               2 * BAND_SETTLE if fine == 0 else BAND_SETTLE, LINE_PERIODS,
                               ("line", name, fine))
                 for fine in (0, 1023)]
        count_ring(env, run_dir, extra, "ring_" + name)
        ring["lines"][name] = {"band": band, "fast": frequency(extra[0]["edges"]),
                               "slow": frequency(extra[1]["edges"])}
    return ring


def divider_deck(env, ic):
    """The ring's buffer and the transistor divider at modulus COUNT_MODULUS,
    the buffer driven at DIVIDER_HZ through kit inverters."""
    lines = ["* parterre model bench, divider delay", loop.includes(env),
             ".subckt core_divider vdd vss dco_clk %s to_mmd div_out\n"
             "xdcobuf  vdd vss dco_clk to_mmd to_switch dco_buf\n"
             "xmmd     vdd vss to_mmd %s div_out mmd\n"
             "xdivload vss vdd div_out div_load INVx1_ASAP7_75t_L\n"
             "cswitch  to_switch vss 4f\n.ends"
             % (loop.bits("mod", 5), loop.bits("mod", 5)),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}",
             "vclk clk_src 0 sin({vdd/2} {vdd/2} %g 0 0 -90)" % DIVIDER_HZ,
             "xclk1 0 vddio clk_src clk_b INVx2_ASAP7_75t_L",
             "xclk2 0 vddio clk_b dco_clk INVx4_ASAP7_75t_L",
             loop.static_drivers("mod", COUNT_MODULUS, 5),
             "xpll vdd 0 dco_clk %s to_mmd div_out core_divider" % loop.bits("mod", 5),
             ic,
             ".control",
             "save v(to_mmd) v(div_out)",
             "tran %s %g uic" % (STEP_MAX, DIVIDER_STOP),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata divider.txt v(to_mmd) v(div_out)",
             "rusage all",
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def divider_run(env, run_dir, ic):
    """Delay from a DCO edge to div_out, from the ring deck's operating point."""
    loop.ngspice(run_dir, "divider", divider_deck(env, ic))
    data = measure.read_wrdata(os.path.join(run_dir, "divider.txt"))
    return divider_delay(data, env["vdd"], DIVIDER_SETTLE, DIVIDER_STOP)


def band_table(env, run_dir):
    """Band table and fine slope at the corner, from the spur bench's ring deck."""
    ring = ring_blocks(env, run_dir, "spur")
    return ring["band_fit"], ring["fine_slope"]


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


def dtc_deck(env, ic, step=DTC_STEPS[0]):
    values = [loop.RESET_X] * DTC_WARMUP + list(DTC_CODES)
    edge = DTC_EDGE
    launches = [edge + T_REF * k + T_REF / 2 for k in range(len(values) - 1)]
    stop = edge + T_REF * (len(values) - 1) + 2e-9
    lines = ["* parterre model bench, dtc pair seed %d" % DTC_SEED, loop.includes(env),
             mismatched_cells(env),
             ".options trtol=%g" % DTC_TRTOL,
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
             "tran %s %g uic" % (step, stop),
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
    for step in DTC_STEPS:
        try:
            loop.ngspice(run_dir, "dtc_pair", dtc_deck(env, ic, step))
            break
        except loop.BenchError as error:
            # ngspice keeps the aborted run's CPU under dtc_pair_failed
            loop.CPU["dtc_pair_" + step] = loop.CPU.pop("dtc_pair_failed")
            if step == DTC_STEPS[-1] or "timestep too small" not in str(error):
                raise
            print("# dtc_pair aborted at a %s step, rerun at %s" % (step, DTC_STEPS[-1]))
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


def stored_gain(period_s, step):
    """Gain word of a DCO period at a step, at most the logic's largest word."""
    try:
        return min(dtc_map.gain_word(period_s, step), GAIN_MAX)
    except ValueError:
        return GAIN_MAX


def window_step(curve, period_s, start_step):
    """The pair's step a code over the window that the map drives, iterated."""
    step = start_step
    for attempt in range(5):
        low, high = dtc_map.window(stored_gain(period_s, step))
        x = np.arange(low, high + 1, dtype=float)
        new = np.polyfit(x, curve[low:high + 1], 1)[0] * 1e-12
        if abs(new - step) < 1e-4 * step:
            break
        step = new
    return new, (low, high)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def fit_blocks(env, run_dir, bench):
    cpu_before = loop_cpu()
    ring = ring_blocks(env, run_dir, bench)
    ring_cpu = loop_cpu() - cpu_before
    codes, delays, detector = dtc_pair(env, run_dir, ring["ic"])
    curve = pair_curve(codes, delays)
    step, window = window_step(curve, 1.0 / target_hz(fcw(8, 0)), 1.5e-12)
    errors, inl = measure.inl(np.arange(window[0], window[1] + 1, dtype=float),
                              curve[window[0]:window[1] + 1])
    blocks = {"curve": curve, "step": step, "detector_delay": detector, **ring}
    cpu = loop_cpu() - cpu_before

    print("# Kp in band %d at fine %d: %s" % (ring["kp_band"], ring["kp_code"], ", ".join(
        "strength %s %.1f ppm" % (key, 1e6 * value) for key, value in ring["kp"].items())))
    print("# dtc seed %d: codes %s" % (DTC_SEED, " ".join("%d" % code for code in codes)))
    print("# dtc seed %d: delay (ps) %s" % (DTC_SEED, " ".join("%.2f" % d for d in delays)))
    measure.print_figure("fit_dtc_step_ps", step * 1e12)
    measure.print_figure("fit_dtc_inl_ps", inl)
    measure.print_figure("fit_detector_delay_ps", detector * 1e12)
    measure.print_figure("fit_divider_delay_ps", ring["divider_delay"] * 1e12)
    if "supply_shift" in ring:
        measure.print_figure("fit_supply_shift_pct", 100.0 * ring["supply_shift"])
    for key, value in ring["kp"].items():
        measure.print_figure("fit_kp_%s_ppm" % key, value * 1e6)
    measure.print_figure("ring_cpu_s", ring_cpu)
    measure.print_figure("dtc_cpu_s", cpu - ring_cpu)
    measure.print_figure("fit_cpu_s", cpu)
    return blocks


def loop_cpu():
    return sum(cpu for cpu, points in loop.CPU.values())


# ----------------------------------------------------------------------------
# Kp of the logic's strengths
# ----------------------------------------------------------------------------
def kp_at(blocks, key, hertz):
    """Kp of a hold code, or the gear's extra step, at a ring frequency."""
    if key not in blocks["kp"]:
        raise BenchError("the model would be set to strength %s, whose Kp is not known"
                         % key)
    return blocks["kp"][key] * kp_scale(hertz, blocks["kp_hertz"])


def kp_parameters(blocks):
    """Kp of the eight hold codes and the gear's extra step for the control top.

    KP_HZ = 0 tells the top that Kp is the same in every band."""
    values = {}
    for code in range(8):
        if code not in blocks["kp"]:
            raise BenchError("no Kp for hold code %d" % code)
        values["KP%d" % code] = blocks["kp"][code]
    if "gear" not in blocks["kp"]:
        raise BenchError("no Kp for the gear")
    values["KP_GEAR"] = blocks["kp"]["gear"]
    values["KP_HZ"] = blocks["kp_hertz"] if KP_FOLLOWS_FREQUENCY else 0.0
    return values


# ----------------------------------------------------------------------------
# Control runs
# ----------------------------------------------------------------------------
def stored_setting(blocks, fast_ps, slope_ps, integer, fraction):
    word = fcw(integer, fraction)
    band, fine = model_control.stored_codes(fast_ps, slope_ps, target_hz(word))
    step, _ = window_step(blocks["curve"], 1.0 / target_hz(word), blocks["step"])
    # band 31 has no band above it, and takes the step counted in band 30
    band_step, lsb = model_control.counted_band(fast_ps, slope_ps, min(band, 30), word)
    # a pair too short for the DCO period is stored at the logic's largest word
    gain = stored_gain(1.0 / target_hz(word), step)
    if gain == GAIN_MAX:
        print("# N = %d + %d/65536 is stored at the largest gain word, %d"
              % (integer, fraction, GAIN_MAX))
    return {"integer": integer, "fraction": fraction, "band": band, "fine": fine,
            "gain": gain, "word": word, "band_step": band_step, "lsb": lsb}


def control_setup(blocks):
    """Ring table, stored settings and logic parameters of the control runs."""
    lines = {line["band"]: (line["fast"], line["slow"]) for line in blocks["lines"].values()}
    fast_ps, slope_ps = model_control.band_periods(
        blocks["band_fit"], blocks["fine_slope"], lines,
        lambda hertz: kp_at(blocks, blocks["count_strength"], hertz))
    slots = [stored_setting(blocks, fast_ps, slope_ps, integer, fraction)
             for integer, fraction in HOP_SETTINGS]
    hops = list(HOP_PATH) + list(SUPPLY_PATH)
    start = slots[START_SLOT]
    parameters = {"FCW": start["word"], "DTC_GAIN": start["gain"],
                  "OFFSET_PS": blocks["divider_delay"] * 1e12,
                  "DECIDE_PS": blocks["detector_delay"] * 1e12 + DECIDE_MARGIN_PS,
                  "FIRST_RISE_PS": loop_model.FIRST_RISE + 0.5,
                  "SUPPLY_SHIFT": blocks.get("supply_shift", 0.0),
                  "COLD_PERIODS": COLD_PERIODS, "RUN_PERIODS": RUN_PERIODS,
                  "DWELL_PERIODS": DWELL_PERIODS, "RAMP_BEFORE": len(HOP_PATH),
                  "RAMP_PERIODS": RAMP_PERIODS, "RAMP_BACK": 1, "LOSS_PERIODS": LOSS_PERIODS,
                  "START_STRENGTH": START_STRENGTH, "CAL_ENABLE": 1, "CAL_TARGET": CAL_TARGET,
                  "CAL_HYSTERESIS": CAL_HYSTERESIS, "CAL_AMPLITUDE": CAL_AMPLITUDE,
                  **kp_parameters(blocks)}

    # every wait is bounded, so the run's length is known in periods
    writes = 2 * (3 + 8 * len(slots) + 1)
    periods = (writes + COLD_PERIODS + DWELL_PERIODS + len(hops) * (RUN_PERIODS + 4
               + DWELL_PERIODS) + RUN_PERIODS + LOSS_PERIODS + COLD_PERIODS + DWELL_PERIODS
               + RAMP_PERIODS + DWELL_PERIODS + RUN_PERIODS + RAMP_PERIODS + DWELL_PERIODS + 8)
    parameters["NOISE_PERIODS"] = periods + 2
    return {"fast_ps": fast_ps, "slope_ps": slope_ps, "slots": slots, "hops": hops,
            "parameters": parameters, "periods": periods, "writes": writes}


def control_figures(ticks, events, slots, hops):
    """Cold start, every hop's settling, the lor flag and the drift after the loss.

    Each hop's settling is judged up to the next hop, the reference stop,
    the start of the supply ramp or the end of the run. A hop that the logic refused, or after which it did
    not run locked again within RUN_PERIODS, ends the hops, and the hops not
    made are listed in faults.
    """
    times, hop_rows, faults = {}, [], []
    for name, values in events:
        if name == "hop":
            hop_rows.append(values)
        elif name in ("reset", "cold", "cold_timeout", "stop", "last_rise", "lor", "ramp",
                      "ramp_back", "done"):
            times.setdefault(name, values)
        if name in ("refused", "not_running", "cold_timeout"):
            faults.append("%s at %.3f us" % (name, values[0] * 1e-6))
    for name in ("reset", "done"):
        if name not in times:
            raise BenchError("control run: no %s event" % name)
    bounds = sorted([row[0] for row in hop_rows] + [values[0] for name, values in events
                                                   if name in ("stop", "ramp", "ramp_back",
                                                               "done")])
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
    try:
        ramps = model_control.ramp_slips(ticks, events, DWELL_PERIODS)
    except model_control.ControlError as error:
        ramps = []
        faults.append(str(error))
    return {"cold_us": cold * 1e-6, "settle": settle, "flag": flag, "drift": drift,
            "ramps": ramps, "faults": faults}


def control_bench(blocks, run_dir, corner):
    setup = control_setup(blocks)
    folder = os.path.join(run_dir, "control")
    os.makedirs(folder, exist_ok=True)
    for index, slot in enumerate(setup["slots"]):
        print("# stored setting %d: N = %d + %d/65536, band %d, fine %d, gain word %d, "
              "band step %d LSBs, LSB %d (2^-26)"
              % (index, slot["integer"], slot["fraction"], slot["band"], slot["fine"],
                 slot["gain"], slot["band_step"], slot["lsb"]))
    noise = loop_model.noise_sources(corner, CONTROL_SEED, setup["periods"] + 2, WANDER_SCALE)
    run = model_control.run(folder, "control", setup["parameters"], setup["fast_ps"],
                            setup["slope_ps"], blocks["curve"], setup["slots"], START_SLOT,
                            setup["hops"], noise["wander"], noise["detector_noise"],
                            setup["periods"], blocks["detector_delay"] * 1e12)
    figures = control_figures(run["ticks"], run["events"], setup["slots"], setup["hops"])
    for name, values in run["events"]:
        if name == "measured":
            band = int(values[1])
            table = model_control.counted_band(setup["fast_ps"], setup["slope_ps"],
                                               min(band, 30),
                                               setup["slots"][START_SLOT]["word"])
            print("# band search counted band %d: band step %d LSBs, LSB %d (2^-26); "
                  "the ring table counts %d and %d" % (band, values[2], values[3], *table))
    for name, value in figures["settle"].items():
        print("# hop %s: settled within 0.1 %% after %.3f us" % (name, value * 1e-6))
    print("# control run: %.1f CPU s, %d reference periods"
          % (run["cpu"], run["periods"]))
    measure.print_figure("control_cpu_s", run["cpu"])
    if not math.isnan(figures["flag"]):
        measure.print_figure("lor_flag_cycles", figures["flag"])
        measure.print_figure("lor_drift_pct", 100.0 * figures["drift"])
    for slot, slips in figures["ramps"]:
        print("# supply ramp at setting %d: %d slips" % (slot, slips))
    if len(figures["ramps"]) == 2:
        measure.print_figure("ramp_slips", max(slips for slot, slips in figures["ramps"]))
    else:
        figures["faults"].append("%d of 2 supply ramps run" % len(figures["ramps"]))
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
def cold_bench(env, run_dir):
    """The control logic from reset at 8 + 1/64 to lock, and no further."""
    blocks = fit_blocks(env, run_dir, "model")
    setup = control_setup(blocks)
    slots = setup["slots"]
    start = slots[COLD_SLOT]
    periods = setup["writes"] + COLD_PERIODS + DWELL_PERIODS + 8
    parameters = dict(setup["parameters"], FCW=start["word"], DTC_GAIN=start["gain"],
                      COLD_ONLY=1, NOISE_PERIODS=periods + 2)
    print("# cold start at N = %d + %d/65536: band %d, fine %d, gain word %d"
          % (start["integer"], start["fraction"], start["band"], start["fine"],
             start["gain"]))
    folder = os.path.join(run_dir, "cold")
    os.makedirs(folder, exist_ok=True)
    noise = loop_model.noise_sources(env["SIGNOFF_CORNER"], CONTROL_SEED, periods + 2,
                                     WANDER_SCALE)
    run = model_control.run(folder, "cold", parameters, setup["fast_ps"], setup["slope_ps"],
                            blocks["curve"], slots, COLD_SLOT, [], noise["wander"],
                            noise["detector_noise"], periods,
                            blocks["detector_delay"] * 1e12)
    times = {}
    for name, values in run["events"]:
        times.setdefault(name, values)
    for name in ("reset", "done"):
        if name not in times:
            raise BenchError("cold run: no %s event" % name)
    print("# cold run: %.1f CPU s, %d reference periods" % (run["cpu"], run["periods"]))
    measure.print_figure("control_cpu_s", run["cpu"])
    if "cold" not in times:
        print("model_bench: cold run: not locked in RUN within %d periods; cold_start_us "
              "not given" % COLD_PERIODS, file=sys.stderr)
        return 0
    cold = model_control.cold_start_time(run["ticks"], target_hz(start["word"]),
                                         times["reset"][0], times["done"][0])
    if math.isnan(cold):
        print("model_bench: cold run: sel high with the frequency within 0.1 % never held; "
              "cold_start_us not given", file=sys.stderr)
        return 0
    measure.print_figure("cold_start_us", cold * 1e-6)
    return 0


def transfer_setup(blocks, setup, integer, fraction, strength=None, start=START_STRENGTH,
                   windows=CAL_WINDOWS):
    """Parameters and the one stored setting of a transfer run.

    With strength None the calibration runs from start for the given
    windows and is then frozen for the record. A code holds that strength
    with the calibration off.
    """
    slot = stored_setting(blocks, setup["fast_ps"], setup["slope_ps"], integer, fraction)
    calibrate = strength is None
    start = int(start) if calibrate else int(strength)
    kp_at(blocks, start, target_hz(slot["word"]))
    wait = windows * CAL_WINDOW if calibrate else 0
    parameters = dict(setup["parameters"])
    writes = 2 * 5
    periods = writes + COLD_PERIODS + wait + SETTLE_PERIODS + TRANSFER_PERIODS + 8
    parameters.update({"FCW": slot["word"], "DTC_GAIN": slot["gain"], "TRANSFER": 1,
                       "START_STRENGTH": start, "CAL_ENABLE": int(calibrate),
                       "CAL_WAIT_PERIODS": wait,
                       "SETTLE_PERIODS": SETTLE_PERIODS, "RECORD_PERIODS": TRANSFER_PERIODS,
                       "RAMP_BEFORE": -1, "NOISE_PERIODS": periods + 2})
    return {"slot": slot, "start": start, "calibrate": calibrate, "parameters": parameters,
            "periods": periods}


def strength_key(code):
    return int(code)


def dither_correlation(decisions, dither):
    """E[b·s] of the decisions (+1 early) against the dither on code_d that
    met them, with b = +1 for a late decision, as the calibration counts it."""
    decisions = np.asarray(decisions, float)
    dither = np.asarray(dither, float)
    if decisions.shape != dither.shape:
        raise BenchError("the decisions and the dither differ in length")
    if not np.all(np.isin(decisions, (-1.0, 1.0))):
        raise BenchError("the decisions must be +-1")
    applied = dither != 0
    if np.count_nonzero(applied) < 2:
        raise BenchError("the record carries no dither")
    return float(np.mean(-decisions[applied] * np.sign(dither[applied])))


def calibration_estimate(correlation, code, word, gain, amplitude=CAL_AMPLITUDE):
    """The loop gain that the logic reads from a correlation at a code:
    c·Kp·N·(gain/128)/d, with the ladder's Kp and the word's N."""
    if amplitude <= 0 or not 0 <= code < len(CAL_LADDER):
        raise BenchError("no calibration estimate at code %r, amplitude %r" % (code, amplitude))
    return (correlation * CAL_LADDER[code] * 2.0 ** -20 * (word / 65536.0) * (gain / 128.0)
            / amplitude)


def transfer_figures(edges, target, wander, shift=SHIFT):
    """Bandwidth, peaking and the loop's gains from a transfer record.

    The fit takes the longest stretch of the record in LOCK or RUN. A
    stretch shorter than half of the record, an error that has not settled,
    or a band change in the stretch gives no bandwidth.
    """
    closed = model_control.closed_stretch(edges)
    figures = {"drift_share": float(np.mean(edges["drift"])),
               "run_share": float(np.mean(edges["state"] == model_control.RUN_STATE)),
               "closed_periods": int(closed["time"].size),
               "strengths": sorted(set(strength_key(value) for value in edges["prop_str"]),
                                   key=str),
               "bands": sorted(set(int(value) for value in closed["band"])),
               "error_rms": float("nan"), "error_mean": float("nan"),
               "bandwidth": 0.0, "peaking": float("nan"), "gain": float("nan"),
               "phase_step": float("nan"), "share": float("nan"), "fine_step": float("nan"),
               "correlation": float("nan"), "loop_gain": float("nan"),
               "strength": int(np.bincount(np.asarray(closed["prop_str"], int)).argmax())
               if closed["prop_str"].size else -1}
    if closed["time"].size < edges["time"].size // 2:
        return figures
    record = model_control.transfer_record(closed, target, wander)
    error = record["error"]
    figures.update({"error_rms": float(np.std(error)), "error_mean": float(np.mean(error)),
                    "correlation": dither_correlation(record["decisions"],
                                                      np.asarray(closed["dither"])[:-1])})
    if (abs(figures["error_mean"]) > LOCK_MEAN_PS
            or figures["error_rms"] > LOCK_RMS * 1e12 / target or len(figures["bands"]) > 1):
        return figures
    phase_step, share, fine_step = model_measure.loop_gains(
        record["excess"], record["decisions"], record["fine"], record["wander"])
    gain = model_measure.detector_gain(error, record["decisions"])
    bandwidth, peaking = model_measure.bandwidth(gain, phase_step, share, fine_step, shift)
    figures.update({"bandwidth": bandwidth, "peaking": peaking, "gain": gain,
                    "phase_step": phase_step, "share": share, "fine_step": fine_step,
                    "loop_gain": gain * abs(phase_step)})
    return figures


def transfer_run(blocks, setup, run_dir, corner, scale, seed, setting, label, folder,
                 strength=None, start=START_STRENGTH, windows=CAL_WINDOWS):
    """One transfer run; prints its figures and returns them with the CPU and periods."""
    name, integer, fraction = setting
    run_setup = transfer_setup(blocks, setup, integer, fraction, strength, start, windows)
    slot = run_setup["slot"]
    noise = loop_model.noise_sources(corner, seed, run_setup["periods"] + 2, scale)
    run = model_control.run(os.path.join(run_dir, folder), "transfer",
                            run_setup["parameters"], setup["fast_ps"], setup["slope_ps"],
                            blocks["curve"], [slot], 0, [], noise["wander"],
                            noise["detector_noise"], run_setup["periods"],
                            blocks["detector_delay"] * 1e12)
    hertz = target_hz(slot["word"])
    if run["edges"] is None:
        print("model_bench: %s: the logic never closed its loop" % label, file=sys.stderr)
        figures = {"bandwidth": 0.0, "peaking": 99.0, "strength": -1}
    else:
        figures = transfer_figures(run["edges"], hertz, noise["wander"])
        for key in figures["strengths"]:
            kp_at(blocks, key, hertz)
        calibrated = [values for event, values in run["events"] if event == "calibrated"]
        figures["drift_share_all"] = (calibrated[0][2] / calibrated[0][3]
                                      if calibrated and calibrated[0][3] > 0 else float("nan"))
        print("# %s: stored band %d fine %d, strength %s from %d (calibration %s), Kp %.1f ppm, "
              "strengths in the record %s, band %s"
              % (label, slot["band"], slot["fine"], figures["strength"], run_setup["start"],
                 "on, frozen for the record" if run_setup["calibrate"] else "off",
                 1e6 * kp_at(blocks, max(figures["strength"], 0), hertz),
                 figures["strengths"], figures["bands"]))
        steps = [(values[0] * 1e-6, int(values[1])) for event, values in run["events"]
                 if event == "strength"]
        if steps:
            print("# %s: strength steps %s" % (label, ", ".join("%d at %.1f us" % (code, when)
                                                                 for when, code in steps)))
        print("# %s: phase a decision %.3f ps (%.2f after the edge), %.4f ps a fine LSB, "
              "detector gain %.4f /ps, error rms %.2f ps mean %.2f ps"
              % (label, figures["phase_step"], figures["share"], figures["fine_step"],
                 figures["gain"], figures["error_rms"], figures["error_mean"]))
        recorded = [values for event, values in run["events"] if event == "record"]
        figures["estimate"] = float("nan")
        if recorded and math.isfinite(figures["correlation"]) and figures["strength"] >= 0:
            figures["estimate"] = calibration_estimate(figures["correlation"],
                                                       figures["strength"], slot["word"],
                                                       recorded[0][2])
        print("# %s: dither correlation of the decisions %.4f, the calibration's loop gain "
              "%.4f (target %.4f +- %.4f), the model's loop gain %.4f"
              % (label, figures["correlation"], figures["estimate"], CAL_TARGET / 1024.0,
                 CAL_HYSTERESIS / 1024.0, figures["loop_gain"]))
        print("# %s: %.1f %% of the record in RUN, %.2f %% in the drift gear (%.2f %% of RUN "
              "before the record), fit over %d periods in LOCK or RUN"
              % (label, 100 * figures["run_share"], 100 * figures["drift_share"],
                 100 * figures["drift_share_all"], figures["closed_periods"]))
        if not math.isfinite(figures["peaking"]):
            print("model_bench: %s: the loop did not lock, changed band, or its "
                  "linearised form is unstable" % label, file=sys.stderr)
            figures["peaking"] = 99.0
    counted = [values for event, values in run["events"] if event == "windows"]
    if counted and counted[0][1] > 0:
        figures["lock_windows"], figures["lock_misses"] = int(counted[0][1]), int(counted[0][2])
        print("# %s: %d windows of %d periods ended in RUN, %d failed the lock detector's "
              "phase test" % (label, figures["lock_windows"], LOCK_WINDOW,
                              figures["lock_misses"]))
    figures.update({"cpu": run["cpu"], "periods": run["periods"], "hertz": hertz,
                    "noise": noise, "slot": slot})
    return figures


def transfer_bench(blocks, run_dir, corner, scale, suffix=""):
    """Transfer runs at every setting with the calibration on; prints their
    figures and returns the CPU, the periods and the 3.996 GHz figures."""
    setup = control_setup(blocks)
    bandwidths, peakings, cpu, periods, results, misses = {}, {}, 0.0, 0, {}, {}
    for seed, setting in zip(TRANSFER_SEEDS, SETTINGS):
        name = setting[0]
        label = "setting %s MHz%s" % (name, suffix and ", wander x%g" % scale)
        figures = transfer_run(blocks, setup, run_dir, corner, scale, seed, setting, label,
                               "transfer_%s%s" % (name, suffix))
        cpu += figures["cpu"]
        periods += figures["periods"]
        results[name] = figures
        if "drift_share" in figures:
            measure.print_figure("drift_gear_%s%s_pct" % (name, suffix),
                                 100 * figures["drift_share"])
        measure.print_figure("hold_strength_%s%s" % (name, suffix), figures["strength"])
        if math.isfinite(figures.get("error_rms", float("nan"))):
            measure.print_figure("error_rms_%s%s_ps" % (name, suffix), figures["error_rms"])
        if math.isfinite(figures.get("correlation", float("nan"))):
            measure.print_figure("correlation_%s%s" % (name, suffix), figures["correlation"])
        if math.isfinite(figures.get("estimate", float("nan"))):
            measure.print_figure("cal_loop_gain_%s%s" % (name, suffix), figures["estimate"])
        measure.print_figure("bandwidth_%s%s_mhz" % (name, suffix), figures["bandwidth"] / 1e6)
        measure.print_figure("peaking_%s%s_db" % (name, suffix), figures["peaking"])
        bandwidths[name] = figures["bandwidth"] / 1e6
        peakings[name] = figures["peaking"]
        if "lock_windows" in figures:
            misses[name] = 100.0 * figures["lock_misses"] / figures["lock_windows"]
            measure.print_figure("lock_miss_%s%s_pct" % (name, suffix), misses[name])
    measure.print_figure("bandwidth_min%s_mhz" % suffix, model_measure.worst(bandwidths, min)[1])
    measure.print_figure("bandwidth_max%s_mhz" % suffix, model_measure.worst(bandwidths, max)[1])
    measure.print_figure("peaking%s_db" % suffix, model_measure.worst(peakings, max)[1])
    if len(misses) == len(SETTINGS):
        measure.print_figure("lock_miss%s_pct" % suffix, model_measure.worst(misses, max)[1])
    else:
        print("model_bench: lock_miss%s_pct not given: %d of %d settings ran in RUN"
              % (suffix, len(misses), len(SETTINGS)), file=sys.stderr)
    print("# transfer runs%s: %.1f CPU s, %d reference periods" % (suffix, cpu, periods))
    measure.print_figure("transfer%s_cpu_s" % suffix, cpu)
    return cpu, periods, results


def calibration_map(blocks, run_dir, corner):
    """The 3.996 GHz setting held at CAL_MAP_CODES with the calibration off,
    with the dither's correlation, the calibration's loop gain and the
    model's at each code; then the calibration from each code of CAL_ENDS
    for CAL_END_WINDOWS windows."""
    setup = control_setup(blocks)
    setting = next(item for item in SETTINGS if item[0] == "3996")
    cpu, periods = 0.0, 0
    for code in CAL_MAP_CODES:
        label = "calibration off at code %d, 3996 MHz" % code
        figures = transfer_run(blocks, setup, run_dir, corner, WANDER_SCALE,
                               TRANSFER_SEEDS[-1], setting, label, "map_code%d" % code, code)
        cpu += figures["cpu"]
        periods += figures["periods"]
        if math.isfinite(figures.get("loop_gain", float("nan"))):
            measure.print_figure("map_code%d_correlation" % code, figures["correlation"])
            measure.print_figure("map_code%d_cal_loop_gain" % code, figures["estimate"])
            measure.print_figure("map_code%d_loop_gain" % code, figures["loop_gain"])
    for code in CAL_ENDS:
        label = "calibration from code %d, 3996 MHz" % code
        figures = transfer_run(blocks, setup, run_dir, corner, WANDER_SCALE,
                               TRANSFER_SEEDS[-1], setting, label, "map_from%d" % code,
                               start=code, windows=CAL_END_WINDOWS)
        cpu += figures["cpu"]
        periods += figures["periods"]
        measure.print_figure("map_from%d_code" % code, figures["strength"])
        if math.isfinite(figures.get("estimate", float("nan"))):
            measure.print_figure("map_from%d_cal_loop_gain" % code, figures["estimate"])
    print("# calibration map: %.1f CPU s, %d reference periods" % (cpu, periods))
    measure.print_figure("map_cpu_s", cpu)
    return cpu, periods


# ----------------------------------------------------------------------------
# Jitter from the noise budget
# ----------------------------------------------------------------------------
def budget_ring(corner, ring=None):
    """The ring's L·f^2 and L·f^3 at N·F_REF, from a ring_noise run or, without
    one, from the budget's sizes at the corner."""
    f0 = noise_budget.N_RATIO * F_REF
    if ring is not None:
        ratio = (f0 / ring["f0_hz"]) ** 2
        return {"white_coefficient": ring["white_coefficient"] * ratio,
                "flicker_coefficient": ring["flicker_coefficient"] * ratio}
    sizes = noise_budget.CORNER_WANDER[corner]
    return {"white_coefficient": (sizes["white_ps"] * 1e-12 * f0) ** 2 / T_REF,
            "flicker_coefficient": sizes["flicker"]}


def model_residue(figures, floor_ps):
    """The model's own error at the detector (limit cycle, dither, DTC
    quantization and INL residue), in ps rms: the error rms less the floor."""
    if not (math.isfinite(figures["error_rms"]) and floor_ps >= 0):
        raise BenchError("the transfer run gave no error rms for the model's terms")
    return math.sqrt(max(figures["error_rms"] ** 2 - floor_ps ** 2, 0.0))


def jitter_loop(figures):
    """The loop of noise_budget.jitter() from a fitted transfer run."""
    for key in ("phase_step", "gain", "share", "fine_step", "bandwidth"):
        if not (math.isfinite(figures.get(key, float("nan"))) and figures[key] != 0):
            raise BenchError("the 3.996 GHz transfer run gave no %s" % key)
    beta = abs(figures["phase_step"])
    return noise_budget.loop_parameters(
        beta=beta * 1e-12, gain=figures["gain"] * 1e12,
        ratio=abs(figures["fine_step"]) * 2.0 ** -SHIFT / beta, share=figures["share"],
        shift=SHIFT)


def jitter_bench(env, run_dir, figures):
    """model.jitter_ps at 15 + 63/64 from the budget's sources at the corner
    and the loop of the 3.996 GHz transfer run. Returns the CPU of the
    budget's transistor runs."""
    corner = env["SIGNOFF_CORNER"]
    slot = figures.get("slot")
    ring = noise_budget.ring_noise(env, run_dir, slot["band"], slot["fine"],
                                   max(figures.get("strength", START_STRENGTH), 0),
                                   period=1.0 / figures["hertz"])
    cpu = ring["cpu_s"]
    edges, groups, edge_cpu = noise_budget.detector_noise(env, run_dir)
    cpu += edge_cpu
    measure.print_figure("budget_cpu_s", cpu)
    reference = {group: value for group, value in edges.items()
                 if group not in noise_budget.OUTPUT_GROUPS}
    output = {group: edges[group] for group in noise_budget.OUTPUT_GROUPS}
    floor = 1e12 * math.sqrt(sum(value ** 2 for value in reference.values()))
    print("# jitter: detector-side floor %.3f ps rms at the corner (budget's table %.3f ps)"
          % (floor, noise_budget.CORNER_WANDER[corner]["detector_ps"]))
    residue = model_residue(figures, noise_budget.CORNER_WANDER[corner]["detector_ps"])
    loop_values = jitter_loop(figures)
    result = noise_budget.jitter(budget_ring(corner, ring), reference, loop_values,
                                 model={"model residue": (residue * 1e-12,
                                                          figures["bandwidth"])},
                                 output=output)
    print("# jitter at 15 + 63/64, 10 kHz to 100 MHz, an estimate from simulated "
          "sensitivities and device noise: loop gain %.4f, detector gain %.4f /ps, "
          "model residue %.3f ps rms over %.2f MHz"
          % (figures["loop_gain"], figures["gain"], residue, figures["bandwidth"] / 1e6))
    for name, value in result["by_source_s"].items():
        print("# jitter estimate, %s: %.3f ps" % (name, value * 1e12))
    measure.print_figure("jitter_ps", result["jitter_s"] * 1e12)
    return cpu


def model_bench(env, run_dir):
    blocks = fit_blocks(env, run_dir, "model")
    corner = env["SIGNOFF_CORNER"]
    cpu, periods, results = transfer_bench(blocks, run_dir, corner, WANDER_SCALE)
    map_cpu, map_periods = calibration_map(blocks, run_dir, corner)
    control_cpu, control_periods = control_bench(blocks, run_dir, corner)
    try:
        jitter_bench(env, run_dir, results["3996"])
    except (BenchError, noise_budget.NoiseError, loop.BenchError) as error:
        print("model_bench: jitter_ps not given: %s" % error, file=sys.stderr)
    report_cost(cpu + map_cpu + control_cpu, periods + map_periods + control_periods)
    return 0


def wander_bench(env, run_dir):
    """The transfer runs again at each wander scale of WANDER_SCALES."""
    blocks = fit_blocks(env, run_dir, "model")
    cpu, periods = 0.0, 0
    for scale in WANDER_SCALES:
        spent, count, _ = transfer_bench(blocks, run_dir, env["SIGNOFF_CORNER"], scale,
                                         "_w%g" % scale)
        cpu += spent
        periods += count
    report_cost(cpu, periods)
    return 0


# ----------------------------------------------------------------------------
# Carry hold
# ----------------------------------------------------------------------------
# The loop held from the 3.996 GHz setting at fine levels on and off the
# bank's major carries, with the carry kicks of the corner's own dco deck
# and without them. The levels at a whole code keep the integer part on the
# carry, so that it crosses at every move.
CARRY_LEVELS   = (511.5, 255.5, 512.0, 256.0)
OFF_CARRY_LEVEL = 383.5
CARRY_STRENGTH = START_STRENGTH     # the code the calibration holds at 3.996 GHz
CARRY_SETTLE   = 1024
CARRY_PERIODS  = 16384
CARRY_SEED     = 152                # noise seeds 304 and 305
CARRY_FIGURES  = {"carry_511_512_ps": "CARRY_511_512_PS", "carry_512_511_ps": "CARRY_512_511_PS",
                  "carry_255_256_ps": "CARRY_255_256_PS", "carry_256_255_ps": "CARRY_256_255_PS"}
CARRY_LARGEST_PS = 50.0             # a larger step is a garbled figure
CARRY_BOUNDARIES = (256, 512)       # the first code above each major carry
N_INTEGER_RANGE = (8, 15)           # integer part of N that the registers take


def dco_deck(env):
    """benches/dco.sp under the corner's header and cells, as the sign-off
    tool runs it."""
    path = os.path.join(ROOT, "benches", "dco.sp")
    lines = open(path).read().splitlines()
    if not lines or lines[0].startswith((".", "*", "+")):
        raise BenchError("%s has no title line" % path)
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = '.include "%s"' % os.path.join(ROOT, words[1])
        body.append(line)
    return "\n".join([lines[0], '.include "%s"' % env["SIGNOFF_HEADER"],
                      '.include "%s"' % env["SIGNOFF_NETLIST"]] + body + [""])


def dco_run(env, run_dir):
    """The dco bench's deck at the corner, in a folder of its own; returns
    the figures of its post script."""
    folder = os.path.join(run_dir, "dco")
    os.makedirs(folder, exist_ok=True)
    loop.write_spiceinit(folder, env["osdi"])
    deck = os.path.join(folder, "dco.sp")
    with open(deck, "w") as handle:
        handle.write(dco_deck(env))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    fatal = loop.FATAL.search(text)
    if done.returncode != 0 or fatal or "bands_measured" not in text:
        raise BenchError("dco deck failed (%s); see %s"
                         % (fatal.group(0) if fatal else "exit %d" % done.returncode, log))
    try:
        figures, _, _ = dco_post.figures(folder)
    except dco_post.BenchError as error:
        raise BenchError("dco deck: %s" % error) from None
    print("# dco deck: %.0f s of analysis" % figures["analysis_cpu_s"])
    return figures


def carry_kicks(figures):
    """The four carry steps (ps) of a dco run as the control top's parameters."""
    kicks = {}
    for name, parameter in CARRY_FIGURES.items():
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError("the dco run gives no %s" % name)
        if not (math.isfinite(value) and abs(value) <= CARRY_LARGEST_PS):
            raise BenchError("the dco run's %s = %r is not a carry step" % (name, value))
        kicks[parameter] = float(value)
    return kicks


def level_word(fast_ps, slope_ps, band, level):
    """Integer and 16-bit fraction of N at which the band's ring runs at the
    mean fine level."""
    period_ps = fast_ps[band] + slope_ps[band] * level
    word = int(round(65536.0 * 1e12 / (period_ps * F_REF)))
    return word >> 16, word & 0xFFFF


def level_band(fast_ps, slope_ps, band, level):
    """The band from the given one down in frequency whose ring at the level
    needs an integer part of N in the register's range, with N there.

    Below about fine 300 to 440 the 3.996 GHz band runs above 4.0 GHz, where
    N reaches 16, so such a level is held in the next slower band."""
    for candidate in range(band, model_control.BANDS):
        integer, fraction = level_word(fast_ps, slope_ps, candidate, level)
        if integer < N_INTEGER_RANGE[0]:
            break
        if integer <= N_INTEGER_RANGE[1]:
            return candidate, integer, fraction
    raise BenchError("no band from %d holds fine level %g within N = %d to %d"
                     % (band, level, N_INTEGER_RANGE[0], N_INTEGER_RANGE[1] + 1))


def carry_setup(blocks, level, kicks):
    """Stored settings and parameters of one hold: the 3.996 GHz setting to
    start, then a hop to the level's word and band with the fine preset at
    its integer part."""
    setup = control_setup(blocks)
    start = setup["slots"][START_SLOT]
    band, integer, fraction = level_band(setup["fast_ps"], setup["slope_ps"], start["band"],
                                         level)
    word = fcw(integer, fraction)
    step, _ = window_step(blocks["curve"], 1.0 / target_hz(word), blocks["step"])
    hold = {"integer": integer, "fraction": fraction, "band": band,
            "fine": int(math.floor(level)),
            "gain": dtc_map.gain_word(1.0 / target_hz(word), step), "word": word}
    slots = [start, hold] + [start] * (model_control.SLOTS - 2)
    parameters = dict(setup["parameters"])
    writes = 2 * (3 + 8 * len(slots) + 1)
    periods = (writes + COLD_PERIODS + RUN_PERIODS + CARRY_SETTLE + CARRY_PERIODS + 16)
    parameters.update({"FCW": start["word"], "DTC_GAIN": start["gain"], "CARRY": 1,
                       "START_STRENGTH": CARRY_STRENGTH, "CAL_ENABLE": 0,
                       "SETTLE_PERIODS": CARRY_SETTLE, "RECORD_PERIODS": CARRY_PERIODS,
                       "RAMP_BEFORE": -1, "NOISE_PERIODS": periods + 2, **kicks})
    return {"fast_ps": setup["fast_ps"], "slope_ps": setup["slope_ps"], "slots": slots,
            "hold": hold, "parameters": parameters, "periods": periods}


def read_carries(path):
    """Code changes of the bank across a major carry: time (ps), old and new
    code, and the kick applied (ps)."""
    if not os.path.isfile(path):
        raise BenchError("%s: no such file" % path)
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            row = (float(fields[0]), int(fields[1]), int(fields[2]), float(fields[3]))
        except ValueError:
            raise BenchError("%s:%d: garbled line %r" % (path, number, line.strip())) from None
        if not (0 <= row[1] <= 1023 and 0 <= row[2] <= 1023 and math.isfinite(row[0])
                and math.isfinite(row[3])):
            raise BenchError("%s:%d: code or time out of range" % (path, number))
        rows.append(row)
    return rows


def carry_crossings(rows, start_ps, stop_ps):
    """Crossings of each major carry inside the window, as counts keyed by
    (first code above the carry, +1 up or -1 down), and the kicks' sum (ps)."""
    counts = {(boundary, way): 0 for boundary in CARRY_BOUNDARIES for way in (1, -1)}
    total = 0.0
    for time, old, new, kick in rows:
        if not start_ps <= time < stop_ps:
            continue
        for boundary in CARRY_BOUNDARIES:
            if (old < boundary) != (new < boundary):
                counts[(boundary, 1 if new > old else -1)] += 1
        total += kick
    return counts, total


def hold_figures(edges, detector_noise, level, band):
    """Error at the detector over a hold record: peak and rms (ps) as the
    detector sees it, the same less the injected detector noise (the loop's
    own phase error), and the mean fine level.

    The record must stay in LOCK or RUN in one band, one reference period a
    row. The noise of row k is that of its rising edge."""
    time = np.asarray(edges["time"], float)
    error = np.asarray(edges["error"], float)
    if time.size < 16 or error.shape != time.shape or not np.all(np.isfinite(error)):
        raise BenchError("the hold record needs 16 finite rows")
    if np.any(np.abs(np.diff(time) - model_control.T_REF_PS) > 1.0):
        raise BenchError("the hold record's rows are not one reference period apart")
    if not np.all(np.isin(edges["state"], (model_control.LOCK_STATE, model_control.RUN_STATE))):
        raise BenchError("the loop left LOCK and RUN during the hold")
    if not np.all(np.asarray(edges["band"]) == band):
        raise BenchError("the band changed during the hold")
    index = np.rint((time - model_control.FIRST_RISE) / model_control.T_REF_PS).astype(int)
    noise = np.asarray(detector_noise, float)
    if index.min() < 0 or index.max() >= noise.size:
        raise BenchError("the hold record lies outside the noise sequence")
    phase = error - noise[index]
    mean_level = float(np.mean(edges["fine"]))
    return {"peak_ps": float(np.max(np.abs(error))), "rms_ps": float(np.sqrt(np.mean(error ** 2))),
            "phase_peak_ps": float(np.max(np.abs(phase))),
            "phase_rms_ps": float(np.sqrt(np.mean(phase ** 2))),
            "mean_ps": float(np.mean(error)), "level": mean_level,
            "level_error": mean_level - level}


def carry_run(blocks, run_dir, corner, level, kicks, name):
    """One hold at a fine level; its figures, crossings and cost."""
    setup = carry_setup(blocks, level, kicks)
    noise = loop_model.noise_sources(corner, CARRY_SEED, setup["periods"] + 2, WANDER_SCALE)
    folder = os.path.join(run_dir, name)
    run = model_control.run(folder, name, setup["parameters"], setup["fast_ps"],
                            setup["slope_ps"], blocks["curve"], setup["slots"], 0, [1],
                            noise["wander"],
                            noise["detector_noise"], setup["periods"],
                            blocks["detector_delay"] * 1e12)
    records = [values for event, values in run["events"] if event == "record"]
    faults = [event for event, values in run["events"]
              if event in ("refused", "not_running", "cold_timeout")]
    if faults or len(records) != 1:
        raise BenchError("%s: no hold record (%s)" % (name, ", ".join(faults) or "no record"))
    edges = model_control.read_edges(os.path.join(folder, "edges.txt"))
    figures = hold_figures(edges, noise["detector_noise"], level, setup["hold"]["band"])
    start, stop = edges["time"][0], edges["time"][-1]
    figures["crossings"], figures["kick_sum_ps"] = carry_crossings(
        read_carries(os.path.join(folder, "carries.txt")), start, stop)
    figures.update({"cpu": run["cpu"], "periods": run["periods"], "hold": setup["hold"],
                    "strength": int(np.median(edges["prop_str"]))})
    return figures


def level_name(level):
    return ("%g" % level).replace(".", "p")


def carry_bench(env, run_dir):
    """Holds at the carry levels with and without the corner's carry kicks,
    and at an off-carry level."""
    corner = env["SIGNOFF_CORNER"]
    kicks = carry_kicks(dco_run(env, run_dir))
    for parameter, value in kicks.items():
        print("# carry kick %s = %+.3f ps (dco deck at %s)" % (parameter, value, corner))
    blocks = fit_blocks(env, run_dir, "carry")
    none = {parameter: 0.0 for parameter in kicks}

    # a hold that fails leaves its figures unprinted, and the bench fails
    # after the others have run
    plan = [(OFF_CARRY_LEVEL, "kick", kicks)]
    plan += [(level, label, values) for level in CARRY_LEVELS
             for label, values in (("kick", kicks), ("none", none))]
    runs, faults, cpu, periods = {}, [], 0.0, 0
    for level, label, values in plan:
        name = "carry_%s_%s" % (level_name(level), label)
        try:
            figures = carry_run(blocks, run_dir, corner, level, values, name)
        except (BenchError, model_control.ControlError) as error:
            faults.append("%s: %s" % (name, error))
            continue
        cpu += figures["cpu"]
        periods += figures["periods"]
        runs[(level, label)] = figures

    for (level, label), figures in runs.items():
        hold = figures["hold"]
        counts = figures["crossings"]
        print("# level %g, %s: N = %d + %d/65536, band %d, preset %d, strength %d, mean level "
              "%.3f; error peak %.2f rms %.3f mean %+.3f ps; less the detector noise peak "
              "%.2f rms %.3f ps; crossings 511/512 %d up %d down, 255/256 %d up %d down, "
              "kicks %+.1f ps in all"
              % (level, label, hold["integer"], hold["fraction"], hold["band"], hold["fine"],
                 figures["strength"], figures["level"], figures["peak_ps"], figures["rms_ps"],
                 figures["mean_ps"], figures["phase_peak_ps"], figures["phase_rms_ps"],
                 counts[(512, 1)], counts[(512, -1)], counts[(256, 1)], counts[(256, -1)],
                 figures["kick_sum_ps"]))
    reference = runs.get((OFF_CARRY_LEVEL, "kick"))
    if reference is not None:
        name = level_name(OFF_CARRY_LEVEL)
        measure.print_figure("hold_%s_peak_ps" % name, reference["peak_ps"])
        measure.print_figure("hold_%s_rms_ps" % name, reference["rms_ps"])
        measure.print_figure("hold_%s_phase_peak_ps" % name, reference["phase_peak_ps"])
        measure.print_figure("hold_%s_crossings" % name, sum(reference["crossings"].values()))
    for (level, label), figures in runs.items():
        if level == OFF_CARRY_LEVEL:
            continue
        prefix = "hold_%s_%s" % (level_name(level), label)
        measure.print_figure(prefix + "_peak_ps", figures["peak_ps"])
        measure.print_figure(prefix + "_rms_ps", figures["rms_ps"])
        measure.print_figure(prefix + "_phase_peak_ps", figures["phase_peak_ps"])
        measure.print_figure(prefix + "_phase_rms_ps", figures["phase_rms_ps"])
        measure.print_figure(prefix + "_crossings", sum(figures["crossings"].values()))
        if reference is not None:
            measure.print_figure(prefix + "_rms_ratio", rms_ratio(figures, reference))
    kicked = {key: value for key, value in runs.items()
              if key[1] == "kick" and key[0] != OFF_CARRY_LEVEL}
    if reference is not None and kicked:
        worst = carry_worst(kicked, reference)
        print("# worst carry hold with the kick: peak at level %g, rms ratio at level %g"
              % (worst["peak_level"], worst["ratio_level"]))
        measure.print_figure("carry_peak_ps", worst["peak_ps"])
        measure.print_figure("carry_rms_ratio", worst["ratio"])
    print("# carry holds: %.1f CPU s, %d reference periods" % (cpu, periods))
    measure.print_figure("carry_cpu_s", cpu)
    if periods:
        report_cost(cpu, periods)
    if faults:
        raise BenchError("carry holds failed: " + "; ".join(faults))
    return 0


def rms_ratio(figures, reference):
    """rms error of a hold over that of the off-carry hold."""
    if not reference["rms_ps"] > 0:
        raise BenchError("the off-carry hold gives no rms error")
    return figures["rms_ps"] / reference["rms_ps"]


def carry_worst(runs, reference):
    """Greatest peak error and the rms ratio farthest from 1 over the holds,
    each with its level."""
    if not runs:
        raise BenchError("no carry holds to judge")
    peak = max(runs, key=lambda key: runs[key]["peak_ps"])
    ratio = max(runs, key=lambda key: abs(rms_ratio(runs[key], reference) - 1.0))
    return {"peak_ps": runs[peak]["peak_ps"], "peak_level": peak[0],
            "ratio": rms_ratio(runs[ratio], reference), "ratio_level": ratio[0]}


def sweep_setup(blocks):
    """Stored codes and parameters of the fractional sweep through the control logic."""
    setup = control_setup(blocks)
    words = [stored_setting(blocks, setup["fast_ps"], setup["slope_ps"], SPUR_INTEGER, k * 1024)
             for k in SPUR_WORDS]
    parameters = dict(setup["parameters"])
    parameters.update({"FCW": words[0]["word"], "DTC_GAIN": words[0]["gain"], "SWEEP": 1,
                       "SETTLE_PERIODS": SPUR_SETTLE, "RECORD_PERIODS": SPUR_PERIODS,
                       "RAMP_BEFORE": -1})
    writes = 2 * (3 + 13)
    periods = (writes + COLD_PERIODS + len(words) * (writes + 4 + COLD_PERIODS + RUN_PERIODS
                                                     + SPUR_PERIODS) + 8)
    parameters["NOISE_PERIODS"] = periods + 2
    return {"fast_ps": setup["fast_ps"], "slope_ps": setup["slope_ps"], "words": words,
            "parameters": parameters, "periods": periods}


def sweep_spurs(ticks, events, words):
    """Fractional spur of each recorded word, dBc, with its floor.

    Each record is averaged over the word's own fractional cycle. A word
    whose loop left LOCK and RUN during its record counts as not recorded."""
    faults = ["%s at %.3f us" % (name, values[0] * 1e-6) for name, values in events
              if name in ("refused", "not_running", "cold_timeout")]
    spurs, unsettled = {}, []
    for name, values in events:
        if name == "unsettled":
            unsettled.append("k%02d" % (words[int(values[1])]["fraction"] // 1024))
        if name != "record":
            continue
        when, index, gain = values
        word = words[int(index)]
        key = "k%02d" % (word["fraction"] // 1024)
        inside = (ticks["time"] > when) & (ticks["time"] <= when + SPUR_PERIODS
                                           * model_control.T_REF_PS)
        if "state" in ticks and not np.all(np.isin(ticks["state"][inside],
                                                   (model_control.LOCK_STATE,
                                                    model_control.RUN_STATE))):
            unsettled.append(key)
            continue
        try:
            excess = model_control.excess_record(ticks, when, SPUR_PERIODS,
                                                 target_hz(word["word"]))
            spur = model_measure.spur_dbc(excess, target_hz(word["word"]),
                                          period=fraction_cycle(word["fraction"]))
        except (model_control.ControlError, model_measure.MeasureError) as error:
            faults.append("%s: %s" % (key, error))
            continue
        spur["gain"] = int(gain)
        spurs[key] = spur
    if unsettled:
        faults.append("no settled record at %s" % " ".join(unsettled))
    if len(spurs) != len(words):
        faults.append("%d of %d words recorded" % (len(spurs), len(words)))
    return spurs, faults


def fraction_cycle(fraction):
    """Reference periods in the accumulator's cycle at a 16-bit fraction."""
    if not 0 < fraction < 65536:
        raise BenchError("fraction %r is outside the accumulator" % (fraction,))
    return 65536 // math.gcd(int(fraction), 65536)


def uncounted_strengths(events, counted):
    """Hold codes that the control run stepped to but the fit did not count."""
    steps = set()
    for name, values in events:
        if name != "strength":
            continue
        if len(values) < 2 or not math.isfinite(values[1]):
            raise BenchError("garbled strength event %r" % (values,))
        steps.add(int(values[1]))
    return sorted(steps - set(counted))


def spur_bench(env, run_dir):
    blocks = fit_blocks(env, run_dir, "spur")
    setup = sweep_setup(blocks)
    noise = loop_model.noise_sources(env["SIGNOFF_CORNER"], SWEEP_SEED, setup["periods"] + 2,
                                     WANDER_SCALE)
    run = model_control.run(os.path.join(run_dir, "sweep"), "sweep", setup["parameters"],
                            setup["fast_ps"], setup["slope_ps"], blocks["curve"],
                            setup["words"], 0, [], noise["wander"], noise["detector_noise"],
                            setup["periods"], blocks["detector_delay"] * 1e12)
    spurs, faults = sweep_spurs(run["ticks"], run["events"], setup["words"])
    uncounted = uncounted_strengths(run["events"], [blocks["count_strength"]])
    if uncounted:
        faults.append("the sweep stepped to hold code %s, whose Kp was not counted"
                      % ", ".join(str(code) for code in uncounted))
    for name, spur in spurs.items():
        print("# N = 15 + %d/64: spur %.1f dBc at %.3f MHz, floor %.1f dBc%s, LMS gain word %d"
              % (int(name[1:]), spur["level_dbc"], spur["frequency_hz"] / 1e6,
                 spur["floor_dbc"], ", upper bound" if spur["bound"] else "", spur["gain"]))
    bounds = [name for name, spur in spurs.items() if spur["bound"]]
    print("# %d of %d words within %.0f dB of their floor, so upper bounds: %s"
          % (len(bounds), len(spurs), model_measure.SPUR_MARGIN_DB, " ".join(bounds) or "none"))
    measure.print_figure("bound_words", len(bounds))
    print("# sweep run: %.1f CPU s, %d reference periods" % (run["cpu"], run["periods"]))
    measure.print_figure("sweep_cpu_s", run["cpu"])
    report_cost(run["cpu"], run["periods"])
    if faults:
        raise BenchError("sweep: " + "; ".join(faults))
    name, level = model_measure.worst({key: spur["level_dbc"] for key, spur in spurs.items()},
                                      max)
    print("# worst fractional spur at %s, after the LMS calibration%s"
          % (name, ", an upper bound" if spurs[name]["bound"] else ""))
    measure.print_figure("worst_floor_dbc", spurs[name]["floor_dbc"])
    name, floor = model_measure.worst({key: spur["floor_dbc"] for key, spur in spurs.items()},
                                      max)
    print("# highest floor at %s" % name)
    measure.print_figure("highest_floor_dbc", floor)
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


MODES = {"model": model_bench, "spur": spur_bench, "wander": wander_bench,
         "carry": carry_bench, "cold": cold_bench}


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
