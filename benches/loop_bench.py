#!/usr/bin/env python3
# ============================================================================
# loop_bench.py  -  closed-loop benches of the parterre PLL
# ============================================================================
"""Closed-loop runs of the PLL in ngspice.

    python3 benches/loop_bench.py lock|lock_lsb|swap_model|swap_divider|lock_carry

The sign-off tool starts it in the project's root with SIGNOFF_CORNER,
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, and reads the figures
that it prints as 'name = number'.
"""

import os
import re
import resource
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

import numpy as np                                   # noqa: E402

from parterre import cosim, dtc_map, loop_model, measure   # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and loop settings
# ----------------------------------------------------------------------------
F_REF        = 250e6
T_REF        = 1.0 / F_REF
N_INTEGER    = 15
N_FRACTION   = 64512                # 63/64 of 2^16
N_RATIO      = N_INTEGER + N_FRACTION / 65536.0
F_TARGET     = F_REF * N_RATIO      # 3.996 GHz
T_DCO        = 1.0 / F_TARGET

# The 4 GHz band at each corner (dco bench). The hold strength's step is
# the same fraction of the ring's load in every band and within a few percent
# at every corner, so one code serves: strength 4, about 145 ppm, where the
# first transistor loop held at 132 ppm. The code that the calibration picks
# under the budget's noise is the model bench's figure.
BAND_PRESET  = {"tt": 5, "ss_hot": 1, "ff_cold": 12}
LOCK_STR     = {"tt": 4, "ss_hot": 4, "ff_cold": 4}
GEAR         = 8                    # gear bit above the three strength bits of a state
ACQ_PERIODS  = 24                   # gear ends at edge FIRST_EDGE + RUN_PERIODS - HOLD_PERIODS
SHIFT        = 7                    # integral step of 2^-7 fine LSB a decision
PHASE_PRESET = 32768                # puts the accumulator's wrap near reset period 33

START_ERROR  = 30e-12               # aimed start error at the detector
FIRST_EDGE   = 5                    # detector edge that carries the start error
RUN_PERIODS  = 59                   # periods after the first edge
HOLD_PERIODS = 40                   # hold window at the end of the run
IN_LOCK_PERIODS = 10                # transistor periods started in lock (lock_carry)
HOLD_LIMIT   = 10e-12               # settled once inside this for good
STEP_MAX     = "2.5p"               # largest time step of every loop deck

# Phase-step run of the whole transistor loop at ss_hot and ff_cold. The
# hold strength moves the phase by about 0.29 ps a period, so a 3 ps step
# decides one way for about eight periods and alternates after. Over 16
# periods the fit's standard error was 2.9 % of the correction at ss_hot,
# against 5.8 % over 14 and 2.7 % over 20.
STEP_ERROR   = 3e-12
STEP_PERIODS = 16

# At ff_cold the trapezoidal rule stops with "timestep too small" about 300 ps
# after a reference edge, as the DTC pair's outputs fire into the detector,
# in the gain deck and the loop decks alike. Gear's rule runs there, and every
# deck of that corner takes it, so the counts and the loop still match.
GEAR_CORNERS = ("ff_cold",)

# DTC gain from the pair's curve: codes of x stepped once a period
GAIN_RESET_PERIODS = 4
GAIN_CODES   = (150, 180, 210, 240, 270, 300, 330, 360)


# ----------------------------------------------------------------------------
# Run folder and simulator
# ----------------------------------------------------------------------------
class BenchError(Exception):
    pass


def environment():
    keys = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError("not started by the sign-off tool: %s unset" % ", ".join(missing))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    env = {key: os.environ[key] for key in keys}
    env["osdi"] = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(env["osdi"]):
        raise BenchError("no BSIM-CMG model at %s" % env["osdi"])
    return env


def write_spiceinit(run_dir, osdi):
    # xtrtol keeps trtol at the analog decks' value in the decks with XSPICE
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write("set xtrtol=100\n")
        handle.write("osdi %s\n" % osdi)
        handle.write("setcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)


FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|simulation interrupted"
                   r"|^error|\berror:|fatal|cannot|could not|no such)", re.I | re.M)

CPU = {}


def record_cpu(key, value):
    """Keep a run's CPU under key; an earlier run of the same name moves to
    key_1, key_2 and so on, so that every run counts and key names the last."""
    if key in CPU:
        index = 1
        while "%s_%d" % (key, index) in CPU:
            index += 1
        CPU["%s_%d" % (key, index)] = CPU.pop(key)
    CPU[key] = value


def ngspice(run_dir, name, deck, xspice=False):
    """Run one deck in batch mode; raise BenchError unless it ran to its end."""
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(run_dir, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=run_dir,
                              stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = open(log, errors="replace").read()
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # a failed run's CPU still counts toward its bench
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal or "run_complete" not in text:
        record_cpu(name + "_failed", (cpu, {"accepted": None, "rejected": None}))
        reason = fatal.group(0) if fatal else "exit %d" % done.returncode
        raise BenchError("%s failed (%s); see %s" % (name, reason, log))
    if xspice and "Override trtol to 100" not in text:
        raise BenchError("%s ran without xtrtol 100 (no 'Override trtol' in %s)" % (name, log))
    points = {}
    for key in ("Accepted", "Rejected"):
        found = re.findall(r"^%s timepoints\s*=\s*(\d+)" % key, text, re.M)
        points[key.lower()] = int(found[-1]) if found else None
    record_cpu(name, (cpu, points))
    print("# %s: %.0f CPU s, %s accepted and %s rejected time points"
          % (name, cpu, points["accepted"], points["rejected"]))
    return cpu


def includes(env, extra=()):
    files = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
             os.path.join(ROOT, "build", "kit_cells.sp")]
    files += [os.path.join(ROOT, "spice", name) for name in
              ("loop_options.sp", "fine_drivers.sp", "dco.sp", "mmd.sp", "pddtc.sp",
               "parterre_pll.sp")]
    files += list(extra)
    for path in files:
        if not os.path.isfile(path):
            raise BenchError("missing input %s" % path)
    lines = ['.include "%s"' % path for path in files]
    if env["SIGNOFF_CORNER"] in GEAR_CORNERS:
        lines.append(".options method=gear")
    return "\n".join(lines)


def bits(name, width):
    return " ".join("%s%d" % (name, bit) for bit in reversed(range(width)))


def static_drivers(prefix, value, width, supply="vddio"):
    """Kit inverters that hold a code on nets prefix<bit>, driven from rails."""
    lines = []
    for bit in range(width):
        level = "0" if (value >> bit) & 1 else supply
        lines.append("x%s%d 0 %s %s %s%d INVx1_ASAP7_75t_L" % (prefix, bit, supply, level,
                                                               prefix, bit))
    return "\n".join(lines)


def stepped_code(prefix, width, times, values, supply="{vdd}"):
    """Kit inverters whose inputs step the code on prefix<bit> at the given times."""
    lines = []
    for bit in range(width):
        levels = [(value >> bit) & 1 for value in values]
        points = ["0 %s" % ("0" if levels[0] else supply)]
        for time, before, after in zip(times, levels[:-1], levels[1:]):
            if before != after:
                points.append("%g %s %g %s" % (time, "0" if before else supply,
                                               time + 10e-12, "0" if after else supply))
        lines.append("v%s%d_b %s%d_b 0 pwl(%s)" % (prefix, bit, prefix, bit, " ".join(points)))
        lines.append("x%s%d 0 vddio %s%d_b %s%d INVx1_ASAP7_75t_L"
                     % (prefix, bit, prefix, bit, prefix, bit))
    return "\n".join(lines)


def fine_code(value):
    """The fine code through the fine drivers of the loop, held static."""
    lines = ["vfine_%d fine_n%d 0 %s" % (bit, bit, "0" if (value >> bit) & 1 else "{vdd}")
             for bit in range(10)]
    lines.append("xfinedrv vddio 0 %s %s fine_drivers" % (bits("fine_n", 10), bits("fine", 10)))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
# The divider's dynamic nodes leave the whole PLL without a unique operating
# point, so every transient starts with uic from the operating point of the
# bias, ring, buffer, reference path, DTC pair and detector, under the same
# instance names as parterre_pll. The ring sits at its metastable point, the
# DTC inputs are low and the codes are the logic's reset codes, so every node
# that holds charge, the DTC mirror nodes included, starts where it runs.
RESET_X = 255

# the retiming clock and its gate as parterre_pll draws them, prop_freeze low
RETIME = """xretime vss vdd ref_clk clk_ungated INVx2_ASAP7_75t_L
xgate   vdd vss ref_clk clk_ungated vss clk_retime retime_gate"""

CORE = """
.subckt core_op vdd vss ref_in bias_en ring_en dtc_wide {band} {fine}
+ fine_dither prop_str2 prop_str1 prop_str0 gear {code_r} {code_d} ref_clk early div_out
xbias   vdd vss bias_en vbp_ring vbn_dtc dtc_wide bias
xrefbuf vdd vss ref_in ref_clk ref_buf
{retime}
xdco    vdd vss vbp_ring {band} {fine}
+ fine_dither prop_up prop_dn prop_str2 prop_str1 prop_str0 gear ring_en dco_clk dco
xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf
xdtc    vdd vss vbn_dtc ref_clk div_out {code_r} {code_d} ref_dly div_dly pddtc
xbbpd   vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd
.ends
""".format(band=bits("band", 5), fine=bits("fine", 10), code_r=bits("code_r", 9),
           code_d=bits("code_d", 9), retime=RETIME)


def operating_point(env, run_dir, band, fine, strength, retry=True):
    """.ic lines for every block that holds charge, at the logic's reset.

    With retry, a point that Newton does not find is sought again with a
    10 MOhm shunt on every node. The shunt serves only this search, so the
    point is a close start for the transient, which runs without it.
    """
    try:
        return solve_point(env, run_dir, band, fine, strength, "")
    except BenchError as error:
        if not retry:
            raise
        print("# operating point failed (%s); sought again with a 10 MOhm shunt" % error)
        return solve_point(env, run_dir, band, fine, strength, ".options rshunt=1e7")


def solve_point(env, run_dir, band, fine, strength, options):
    # The point is sought with the Sparse solver. With the held fine drivers
    # at ff_cold, KLU met a singular matrix at every stepping stage, where
    # Sparse's source stepping converges.
    lines = ["* parterre operating point", includes(env), options, CORE,
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}", "ven en 0 {vdd}", "vrefin ref_in 0 0",
             "vdivout div_out 0 0",
             static_drivers("band", band, 5), fine_code(fine),
             static_drivers("str", strength & 7, 3), static_drivers("gear", strength >> 3, 1),
             static_drivers("dither", 0, 1),
             static_drivers("code_r", 511 - RESET_X, 9), static_drivers("code_d", RESET_X, 9),
             "xpll vdd 0 ref_in vdd en 0 %s %s dither0 str2 str1 str0 gear0 %s %s ref_clk early "
             "div_out core_op"
             % (bits("band", 5), bits("fine", 10), bits("code_r", 9), bits("code_d", 9)),
             ".control", "option klu=0", "op", "print all", "echo run_complete", ".endc",
             ".end", ""]
    ngspice(run_dir, "operating_point", "\n".join(lines))
    ic = []
    for line in open(os.path.join(run_dir, "operating_point.log")):
        match = re.match(r"^(xpll\.[^\s#=]+)\s*=\s*(\S+)\s*$", line)
        if match:
            ic.append(".ic v(%s)=%s" % match.groups())
    if len(ic) < 20:
        raise BenchError("operating point gave only %d node voltages" % len(ic))

    # with uic a capacitor starts from the .ic values of both its nodes
    ic.append(".ic v(vdd)=%s v(vddio)=%s" % ((env["SIGNOFF_VDD"],) * 2))
    return "\n".join(ic)


# ----------------------------------------------------------------------------
# Counts on the transistor ring
# ----------------------------------------------------------------------------
COUNT_START   = 16e-9               # the ring, vbp_ring and the open plates settle first
COUNT_SEGMENT = 14e-9               # 48 periods at 3.996 GHz after settling
BAND_SEGMENT  = 7e-9                # band ends, 16 periods to 0.1 %
COUNT_SETTLE  = 1.5e-9
DIVIDER_CYCLE = 16                  # the counts hold the modulus at 16

# Fine code of the first count at each corner, the code that earlier counts
# of this bench found for the target. Another code costs one more count.
FINE_GUESS   = {"tt": 308, "ss_hot": 401, "ff_cold": 436}

CORE_LOADS = """
xmmd    vdd vss to_mmd mod4 mod3 mod2 mod1 mod0 div_out mmd
xdivload vss vdd div_out div_load INVx1_ASAP7_75t_L
xswitch vdd vss vdd vss to_switch vdd clk_out ref_selected clock_switch
cout    clk_out vss 100f
"""


def segment_starts(segments):
    """Start time of each (fine, up, strength, length) segment, and the stop."""
    starts = [COUNT_START]
    for segment in segments:
        starts.append(starts[-1] + segment[3])
    return starts


def count_deck(env, ic, band, segments):
    """The ring with its real loads, one (fine, up, strength, length) segment after another."""
    starts = segment_starts(segments)
    times = [start - 30e-12 for start in starts[1:-1]]
    lines = ["* parterre dco count, band %d" % band, includes(env),
             ".subckt core_count vdd vss vbp_ring ring_en %s %s fine_dither prop_str2 prop_str1 "
             "prop_str0 gear prop_up prop_dn mod4 mod3 mod2 mod1 mod0 to_mmd\n"
             "xbias vdd vss vdd vbp_ring vbn_dtc vss bias\n"
             "xdco vdd vss vbp_ring %s %s fine_dither prop_up prop_dn prop_str2 prop_str1 prop_str0 "
             "gear ring_en dco_clk dco\n"
             "xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf\n%s.ends"
             % (bits("band", 5), bits("fine", 10), bits("band", 5), bits("fine", 10), CORE_LOADS),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}",
             static_drivers("band", band, 5), static_drivers("mod", 16, 5),
             stepped_code("fine_n", 10, times, [1023 - segment[0] for segment in segments]),
             "xfinedrv vddio 0 %s %s fine_drivers" % (bits("fine_n", 10), bits("fine", 10)),
             stepped_code("up", 1, times, [int(segment[1]) for segment in segments]),
             stepped_code("dn", 1, times, [int(not segment[1]) for segment in segments]),
             stepped_code("str", 3, times, [segment[2] & 7 for segment in segments]),
             stepped_code("gear", 1, times, [segment[2] >> 3 for segment in segments]),
             static_drivers("dither", 0, 1),
             "ven enb 0 pwl(0 0 40p 0 50p {vdd} 90p {vdd} 100p 0)",
             "xen 0 vddio enb en INVx1_ASAP7_75t_L",
             "xpll vdd 0 vbp_ring en %s %s dither0 str2 str1 str0 gear0 up0 dn0 %s to_mmd "
             "core_count"
             % (bits("band", 5), bits("fine", 10), bits("mod", 5)),
             ic,
             ".control",
             "save v(to_mmd)",
             "tran %s %g uic" % (STEP_MAX, starts[-1]),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata count.txt v(to_mmd)",
             "rusage all",
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def count(env, run_dir, ic, band, segments, name):
    """Rising edges of the DCO in each segment after it has settled."""
    ngspice(run_dir, name, count_deck(env, ic, band, segments))
    data = measure.read_wrdata(os.path.join(run_dir, "count.txt"))
    edges = measure.crossings(data["time"], data["v(to_mmd)"], 0.5 * float(env["SIGNOFF_VDD"]))
    # The divider's first cell loads the buffer differently on alternate
    # cycles, and the whole divider every 16, so the edges at to_mmd alternate
    # by about 0.6 ps. Each window is cut to whole divider cycles.
    windows = []
    starts = segment_starts(segments)
    for start, stop in zip(starts[:-1], starts[1:]):
        inside = edges[(edges > start + COUNT_SETTLE) & (edges < stop - 50e-12)]
        whole = 1 + DIVIDER_CYCLE * ((inside.size - 1) // DIVIDER_CYCLE) if inside.size else 0
        windows.append(inside[:whole])
    return windows


def frequency_of(edges, least=41):
    if edges.size < least:
        raise BenchError("%d DCO edges in a count window, %d needed" % (edges.size, least))
    return (edges.size - 1) / (edges[-1] - edges[0])


def presets(env, run_dir, acquisition):
    """Band, fine code and proportional steps from counts on the transistor ring.

    One deck counts, at a fine code near the target, the acquisition gear and
    then the hold strength with prop_up and with prop_dn held, and last the
    band's ends at fine 0 and 1023 for the slope. The gear's windows come
    first because the open plates of the fine and band banks settle from the
    operating point with a time constant of about 5 ns at ss_hot, which biased
    a hold step counted first by 20 %. The band ends come last because a fine
    code change leaves plates to settle again. A band whose ends miss the
    target, or a code more than one LSB from it, is counted again.
    """
    corner = env["SIGNOFF_CORNER"]
    band = BAND_PRESET[corner]
    strength = LOCK_STR[corner]
    code = FINE_GUESS[corner]
    tried = set()
    for attempt in range(6):
        tried.add((band, code))
        ic = operating_point(env, run_dir, band, code, strength)
        segments = [(code, True, GEAR | strength, COUNT_SEGMENT),
                    (code, False, GEAR | strength, COUNT_SEGMENT),
                    (code, True, strength, COUNT_SEGMENT), (code, False, strength, COUNT_SEGMENT),
                    (0, True, strength, BAND_SEGMENT), (1023, True, strength, BAND_SEGMENT)]
        windows = count(env, run_dir, ic, band, segments, "count%d_band%d_fine%d"
                        % (attempt, band, code))
        kp_acq, up_acq, down_acq = measure.proportional_step(windows[0], windows[1])
        kp_lock, up, down = measure.proportional_step(windows[2], windows[3])
        fast, slow = (frequency_of(edges, 17) for edges in windows[4:])
        middle = 0.5 * (up + down)
        print("# band %d: %.6g to %.6g GHz (prop_up held)" % (band, fast / 1e9, slow / 1e9))
        print("# Kp %.1f ppm in the gear, mean %.1f ppm from strength %d"
              % (1e6 * kp_acq, 1e6 * (0.5 * (up_acq + down_acq) / middle - 1), strength))
        print("# fine %d: %.7g GHz, Kp %.1f ppm at strength %d"
              % (code, middle / 1e9, 1e6 * kp_lock, strength))
        if F_TARGET > fast:
            band -= 1
        elif F_TARGET < slow:
            band += 1
        else:
            # period close to linear in the fine code
            slope = (1.0 / slow - 1.0 / fast) / 1023.0
            fine = code + (1.0 / F_TARGET - 1.0 / middle) / slope
            if abs(fine - code) < 1.0:
                break
            code = int(min(max(round(fine), 0), 1023))
        if not 0 <= band <= 31:
            raise BenchError("no band reaches %.4g GHz" % (F_TARGET / 1e9))
        if (band, code) in tried:
            raise BenchError("the counts return to band %d, fine %d" % (band, code))
    else:
        raise BenchError("the counts did not settle on a band and fine code")
    if not 0 <= fine < 1023:
        raise BenchError("fine code %.2f for %.4g GHz is outside the bank" % (fine, F_TARGET / 1e9))
    return {"band": band, "fine": fine, "code": code, "middle": middle, "slope": slope,
            "fast": fast, "slow": slow, "kp_lock": kp_lock,
            "kp_acq": kp_acq if acquisition else None, "strength": strength}


# ----------------------------------------------------------------------------
# DTC gain from the pair's measured code step
# ----------------------------------------------------------------------------
def gain_deck(env, ic):
    periods = GAIN_RESET_PERIODS + len(GAIN_CODES)
    edge = 0.5e-9
    values = [RESET_X] * GAIN_RESET_PERIODS + list(GAIN_CODES)
    launches = [edge + T_REF * k + T_REF / 2 for k in range(periods - 1)]
    stop = edge + T_REF * (periods - 1) + 2e-9
    lines = ["* parterre dtc pair gain", includes(env),
             ".subckt core_pair vdd vss ref_in %s %s ref_clk div_out\n"
             "xbias   vdd vss vdd vbp_ring vbn_dtc vss bias\n"
             "xrefbuf vdd vss ref_in ref_clk ref_buf\n"
             "xretime vss vdd ref_clk clk_retime INVx2_ASAP7_75t_L\n"
             "xdtc    vdd vss vbn_dtc ref_clk div_out %s %s ref_dly div_dly pddtc\n"
             "xbbpd   vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd\n"
             "cup prop_up vss 2f\ncdn prop_dn vss 2f\n.ends"
             % (bits("code_r", 9), bits("code_d", 9), bits("code_r", 9), bits("code_d", 9)),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}",
             "vsrc src 0 pulse(0 {vdd} %g 20p 20p %g %g)" % (edge - 60e-12, T_REF / 2 - 20e-12,
                                                            T_REF),
             "xsrc1 0 vddio src src_b INVx2_ASAP7_75t_L",
             "xsrc2 0 vddio src_b ref_in INVx2_ASAP7_75t_L",
             "xdiv1 0 vddio src div_b INVx2_ASAP7_75t_L",
             "xdiv2 0 vddio div_b div_out INVx4_ASAP7_75t_L",
             stepped_code("code_d", 9, launches, values),
             stepped_code("code_r", 9, launches, [511 - value for value in values]),
             "xpll vdd 0 ref_in %s %s ref_clk div_out core_pair"
             % (bits("code_r", 9), bits("code_d", 9)),
             ic,
             ".control",
             "save v(xpll.ref_dly) v(xpll.div_dly)",
             "tran %s %g uic" % (STEP_MAX, stop),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata gain.txt v(xpll.ref_dly) v(xpll.div_dly)",
             "rusage all",
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def dtc_gain(env, run_dir, ic):
    """The pair's differential step per code of x, the gain word, and the start drift."""
    ngspice(run_dir, "dtc_gain", gain_deck(env, ic))
    data = measure.read_wrdata(os.path.join(run_dir, "gain.txt"))
    vdd = float(env["SIGNOFF_VDD"])
    ref = measure.crossings(data["time"], data["v(xpll.ref_dly)"], vdd / 2)
    div = measure.crossings(data["time"], data["v(xpll.div_dly)"], vdd / 2)
    periods = GAIN_RESET_PERIODS + len(GAIN_CODES)
    if ref.size != periods or div.size != periods:
        raise BenchError("dtc_gain: %d ref and %d div edges, %d expected"
                         % (ref.size, div.size, periods))
    delay = div - ref
    drift = np.abs(np.diff(delay[1:GAIN_RESET_PERIODS]))
    step, _ = np.polyfit(np.array(GAIN_CODES, float), delay[GAIN_RESET_PERIODS:], 1)
    if step <= 0:
        raise BenchError("dtc_gain: the pair's delay falls with its code (%.3g s)" % step)
    word = dtc_map.gain_word(T_DCO, step)
    low, high = dtc_map.window(word)
    if low < GAIN_CODES[0] or high > GAIN_CODES[-1]:
        raise BenchError("dtc_gain: the map drives x %d to %d, outside the fitted codes"
                         % (low, high))
    return {"step": step, "word": word, "drift": float(drift.max()), "window": (low, high)}


# ----------------------------------------------------------------------------
# Loop decks
# ----------------------------------------------------------------------------
# Three forms of the same loop, for closing it block by block: the
# behavioural DCO and divider with the transistor DTC pair and detector
# (model), the behavioural DCO with the transistor divider (divider), and
# every analog block as transistors (transistor).
LEVELS = ("model", "divider", "transistor")

PROBES = ["v(xpll.ref_dly)", "v(xpll.div_dly)", "v(xpll.div_out)", "v(early)",
          "v(gear)", "i(vdd)"]

BRIDGES = """
.model loop_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model loop_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ input_load=1e-15 t_rise=10e-12 t_fall=10e-12
.model probe_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=10e-12 t_fall=10e-12
"""

# The ring's fine code as the bank and its dither cell see it, for the
# correction fit. The behavioural ring's code is bridged out of the cosim.
FINE_WEIGHTS = dict([("fine%d" % bit, 1 << bit) for bit in range(10)] + [("fine_dither", 1)])


def driven(names, supply="vddio", cell="INVx1_ASAP7_75t_L"):
    """Inverted bridges and kit inverters from digital d_<name> to analog <name>."""
    lines = []
    for name in names:
        lines.append("ab_%s [d_%s] [%s_n] loop_out" % (name, name, name))
        lines.append("xdrv_%s vss %s %s_n %s %s" % (name, supply, name, name, cell))
    return "\n".join(lines)


def model_core(level):
    """The loop's analog blocks around the behavioural DCO, under parterre_pll's names."""
    codes = bits("code_r", 9).split() + bits("code_d", 9).split()
    outputs = " ".join("d_" + name for name in codes + bits("mod", 5).split())
    fine = bits("fine", 10).split() + ["fine_dither"]
    lines = [".subckt model_core vdd vss vddio ref_in bias_en rst_n dtc_wide ref_clk early "
             "gear",
             "xbias   vdd vss bias_en vbp_ring vbn_dtc dtc_wide bias",
             "xrefbuf vdd vss ref_in ref_clk ref_buf",
             RETIME,
             "xdtc    vdd vss vbn_dtc ref_clk div_out %s ref_dly div_dly pddtc" % " ".join(codes),
             "xbbpd   vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd",
             # the three ring stages' prop switch gates, about 2 fF a side
             "cup prop_up vss 2f", "cdn prop_dn vss 2f",
             "vgear gear vss 0",
             BRIDGES,
             "ain [ref_clk rst_n early prop_up] [d_clk d_rst d_early d_up] loop_in",
             "amodel [d_clk d_rst d_early d_up] [%s d_div d_dco %s] loop_model_cosim"
             % (outputs, " ".join("d_" + name for name in fine)),
             "ab_fine [%s] [%s] probe_out" % (" ".join("d_" + name for name in fine),
                                              " ".join(fine)),
             driven(codes)]
    if level == "model":
        lines += ["ab_div [d_div] [div_n] loop_out",
                  "xdrv_div vss vdd div_n div_out INVx4_ASAP7_75t_L"]
    else:
        lines += ["ab_dco [d_dco] [dco_n] loop_out",
                  "xdrv_dco vss vdd dco_n dco_clk INVx4_ASAP7_75t_L",
                  "xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf",
                  "xmmd    vdd vss to_mmd %s div_out mmd" % bits("mod", 5),
                  "xswitch vdd vss vdd vss to_switch vdd clk_out ref_selected clock_switch",
                  "cout    clk_out vss 100f",
                  driven(bits("mod", 5).split())]
    lines.append(".ends")
    return "\n".join(lines)


def loop_deck(env, ic, level, logic_include, ref_delay, stop, name):
    vdd = "{vdd}"
    extra = [logic_include]
    if level == "transistor":
        extra.append(os.path.join(ROOT, "spice", "logic_io.sp"))
    lines = ["* parterre closed loop, %s, %s" % (level, name), includes(env, extra),
             "vdd vdd 0 %s" % vdd, "vddio vddio 0 %s" % vdd,

             # reference through two kit inverters, real edges
             "vrefsrc refsrc 0 pulse(0 %s %g 20p 20p %g %g)" % (vdd, ref_delay, T_REF / 2 - 20e-12,
                                                                T_REF),
             "xref1 0 vddio refsrc ref_a INVx2_ASAP7_75t_L",
             "xref2 0 vddio ref_a ref_in INVx2_ASAP7_75t_L",

             # the ring sits at its operating point, and a short low pulse on en starts it
             "ven enb 0 pwl(0 0 40p 0 50p %s 90p %s 100p 0)" % (vdd, vdd),
             "xen 0 vddio enb en INVx1_ASAP7_75t_L",
             # Icarus starts its inputs at 0 without an event, so rst_n must
             # rise, fall and rise again for the logic to see its reset
             "vrst rstb 0 pwl(0 0 30p 0 40p %s 100p %s 110p 0)" % (vdd, vdd),
             "xrst 0 vddio rstb rst_n INVx1_ASAP7_75t_L",
             "vsel selb 0 0",
             "xsel 0 vddio selb sel INVx1_ASAP7_75t_L",
             "vwide wideb 0 %s" % vdd,
             "xwide 0 vddio wideb dtc_wide INVx1_ASAP7_75t_L",
             "vbiasen biasb 0 0",
             "xbiasen 0 vddio biasb bias_en INVx1_ASAP7_75t_L"]
    if level == "transistor":
        ports = "%s %s fine_dither %s gear %s %s %s" % (bits("band", 5), bits("fine", 10),
                                                        bits("str", 3),
                                              bits("code_r", 9), bits("code_d", 9),
                                              bits("mod", 5))
        lines += ["vfreeze freezeb 0 %s" % vdd,
                  "xfreeze 0 vddio freezeb prop_freeze INVx1_ASAP7_75t_L",
                  "xpll vdd 0 ref_in bias_en en rst_n sel dtc_wide prop_freeze %s ref_clk early "
                  "div_clk ref_selected clk_out parterre_pll" % ports,
                  "xlogic vddio 0 ref_clk rst_n early %s logic_io" % ports,
                  # the control logic's inputs that parterre_logic leaves out
                  "xdivclk_load 0 vddio div_clk div_clk_b INVx1_ASAP7_75t_L",
                  "xselected_load 0 vddio ref_selected ref_selected_b INVx1_ASAP7_75t_L"]
    else:
        lines += [model_core(level),
                  "xpll vdd 0 vddio ref_in bias_en rst_n dtc_wide ref_clk early gear "
                  "model_core"]
    probes = PROBES + ([] if level == "model" else ["v(xpll.to_mmd)"]) + fine_probes(level)
    lines += [ic,
              ".control",
              "save %s" % " ".join(probes),
              "tran %s %g uic" % (STEP_MAX, stop),
              "set wr_singlescale", "set wr_vecnames",
              "wrdata %s.txt %s" % (name, " ".join(probes)),
              "rusage all",
              "echo run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


def fine_probes(level):
    prefix = "" if level == "transistor" else "xpll."
    return ["v(%s%s)" % (prefix, name) for name in FINE_WEIGHTS]


def fine_codes(data, vdd, ref, level):
    """The ring's fine code, bank and dither cell, in each period where its
    decision is read."""
    probe = ref + T_REF / 2 + 0.5e-9
    probe = probe[probe < data["time"][-1]]
    code = np.zeros(probe.size)
    for name, column in zip(FINE_WEIGHTS, fine_probes(level)):
        if column not in data:
            raise BenchError("no column %s for the fine code" % column)
        code += FINE_WEIGHTS[name] * (np.interp(probe, data["time"], data[column]) > vdd / 2)
    return code


def device_count(deck_path):
    """BSIM-CMG instances in a deck, through every subcircuit it calls."""
    bodies, top, current = {}, [], None
    paths = [deck_path]
    seen = set()
    while paths:
        path = paths.pop()
        if path in seen:
            continue
        seen.add(path)
        text = re.sub(r"\n\+", " ", open(path, errors="replace").read())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".include":
                paths.append(words[1].strip('"'))
            elif head == ".subckt":
                current = bodies.setdefault(words[1].lower(), [])
            elif head == ".ends":
                current = None
            elif current is not None:
                current.append(words)
            elif path == deck_path:
                top.append(words)

    def count(lines, depth=0):
        if depth > 20:
            raise BenchError("subcircuits nest too deep in %s" % deck_path)
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                callee = [word for word in words[1:] if "=" not in word][-1].lower()
                if callee not in bodies:
                    raise BenchError("no subcircuit %s for %s" % (callee, words[0]))
                total += count(bodies[callee], depth + 1)
        return total

    return count(top)


def compile_loop(run_dir, level, preset, gain, fine_offset=0, acquisition=True, tag=None):
    fine = preset["fine"] + fine_offset
    code = int(np.floor(fine))
    values = {"BAND": preset["band"], "FINE_PRESET": code,
              "FINE_FRACTION": int(round((fine - code) * 1024)) % 1024,
              "DITHER": 1, "PROP_STR": preset["strength"],
              "ACQ_PERIODS": ACQ_PERIODS if acquisition else 0, "SHIFT": SHIFT,
              "PHASE_PRESET": PHASE_PRESET,
              "FCW": cosim.fcw_word(N_INTEGER, N_FRACTION), "DTC_GAIN": gain["word"]}
    if level == "transistor":
        return cosim.compile_logic(values, os.path.join(run_dir, tag or "logic"))

    # the behavioural DCO, fitted to the counts: mean period linear in the
    # fine code through the counted mean at the preset
    t_mid = 1e12 / preset["middle"]
    t_slope = 1e12 * preset["slope"]
    reals = {"T_FAST_PS": t_mid - t_slope * preset["code"],
             "T_SLOW_PS": t_mid + t_slope * (1023 - preset["code"]),
             "START_PS": 100.0}
    steps = loop_model.hold_and_gear(preset["kp_lock"], preset["kp_acq"])
    reals.update({"KP%d" % index: value for index, value in enumerate(steps)})
    path = cosim.compile_logic(values, os.path.join(run_dir, tag or "logic_" + level),
                               reals=reals)
    text = open(path).read().replace(cosim.MODEL_NAME, "loop_model_cosim")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def detector_errors(data, vdd):
    """Per reference period: ref_dly edge time and div_dly minus ref_dly."""
    time = data["time"]
    ref = measure.crossings(time, data["v(xpll.ref_dly)"], vdd / 2)
    div = measure.crossings(time, data["v(xpll.div_dly)"], vdd / 2)
    if ref.size < 2 or div.size < 2:
        raise BenchError("no detector edges (%d ref, %d div)" % (ref.size, div.size))
    return ref, measure.phase_error(ref, div)


def run_loop(env, run_dir, ic, level, logic_include, ref_delay, periods, name):
    stop = ref_delay + periods * T_REF + 1.5e-9
    cpu = ngspice(run_dir, name, loop_deck(env, ic, level, logic_include, ref_delay, stop, name),
                  xspice=True)
    data = measure.read_wrdata(os.path.join(run_dir, name + ".txt"))
    return data, cpu


# Reference delays that earlier runs of this bench aligned, by loop form,
# corner, aim and fine offset, so that a run can start without an alignment
# pass. A run that misses its aim by more than AIM_TOLERANCE is aligned and
# run again.
FIRST_DELAY = {"transistor": 3.60e-9, "model": 2.83e-9}
ALIGNED_DELAY = {("transistor", "tt", START_ERROR, 0):    3.5793e-9,
                 ("model", "ss_hot", START_ERROR, 0):     2.8150e-9,
                 ("model", "ff_cold", START_ERROR, 0):    2.8262e-9,
                 ("transistor", "ss_hot", STEP_ERROR, 0): 3.6104e-9,
                 ("transistor", "ff_cold", STEP_ERROR, 0): 2.3073e-9,
                 ("transistor", "tt", START_ERROR, 1):    3.61274e-9,
                 ("transistor", "tt", 0.0, 0):            4.0905e-9}
AIM_TOLERANCE = 4e-12

# A run started in lock must start within a few proportional steps, or its
# ten periods decide one way and give no correction fit. The phase-step run
# takes any step within STEP_TOLERANCE of its aim, since the model takes
# the step that the run measured.
LOCK_TOLERANCE = 1e-12
STEP_TOLERANCE = 1.5e-12


def align_reference(env, run_dir, ic, level, logic_include, aim=START_ERROR, tag=None):
    """Reference delay that puts the aimed error at the detector on FIRST_EDGE.

    A short pass measures the error at the edge, and the next run shifts the
    reference by the miss. A pass whose divider edge lands far from the
    reference edge takes its first words a divider cycle early or late, so
    its count can differ from the aligned run's by one DCO period; a second
    pass then finds that whole-period miss, and the last shift is small
    enough to keep the word timing. The decisions before the edge can differ
    by the few that a shift flips, so the main run repeats the aim to within
    a few proportional steps.
    """
    delay = FIRST_DELAY.get(level, 0.3e-9) + START_ERROR - aim
    for attempt in range(3):
        data, _ = run_loop(env, run_dir, ic, level, logic_include, delay, FIRST_EDGE + 1,
                           "align%d_%s" % (attempt, tag or level))
        ref, error = detector_errors(data, float(env["SIGNOFF_VDD"]))
        if ref.size <= FIRST_EDGE:
            raise BenchError("align: only %d reference edges" % ref.size)
        miss = error[FIRST_EDGE] - aim
        print("# align pass %d: reference delay %.1f ps, error %.1f ps"
              % (attempt, delay * 1e12, error[FIRST_EDGE] * 1e12))
        delay += miss
        while delay < 0.2e-9:
            delay += T_REF
        while delay > 0.2e-9 + T_REF:
            delay -= T_REF
        if abs(miss) < 0.5 * T_DCO:
            return delay
    raise BenchError("align: the start error did not settle within a DCO period in three passes")


def aimed_run(env, run_dir, ic, level, logic_include, periods, name, aim=START_ERROR, tag=None,
              fine_offset=0, tolerance=None):
    """A loop run whose error on FIRST_EDGE lies within AIM_TOLERANCE of the aim.

    The stored delay of an earlier alignment is tried first. A run that
    misses, or a form and corner without one, is aligned by short passes and
    run again.
    """
    vdd = float(env["SIGNOFF_VDD"])
    delay = ALIGNED_DELAY.get((level, env["SIGNOFF_CORNER"], aim, fine_offset))
    if delay is not None:
        data, cpu = run_loop(env, run_dir, ic, level, logic_include, delay, periods, name)
        ref, error = detector_errors(data, vdd)
        if ref.size > FIRST_EDGE:
            print("# stored reference delay %.1f ps: error %.1f ps on edge %d, aim %.1f ps"
                  % (delay * 1e12, error[FIRST_EDGE] * 1e12, FIRST_EDGE, aim * 1e12))
            if tolerance is None:
                tolerance = AIM_TOLERANCE if aim else LOCK_TOLERANCE
            if abs(error[FIRST_EDGE] - aim) <= tolerance:
                return data, cpu
        record_cpu(name + "_missed", CPU.pop(name))
    delay = align_reference(env, run_dir, ic, level, logic_include, aim=aim, tag=tag)
    print("# aligned reference delay %.1f ps" % (delay * 1e12))
    return run_loop(env, run_dir, ic, level, logic_include, delay, periods, name)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
def decisions_at(data, vdd, ref):
    """The retimed decision of each detector edge: +1 early, -1 late."""
    time, early = data["time"], data["v(early)"]
    probe = ref + T_REF / 2 + 0.5e-9
    probe = probe[probe < time[-1]]
    return np.where(np.interp(probe, time, early) > vdd / 2, 1.0, -1.0)


def dco_phase(data, vdd, ref):
    """The ring's excess phase (ps) at the divider edge of each reference edge.

    The divider edge nearest each reference edge is taken, its count of DCO
    periods is the nearest whole number of nominal periods, and the phase
    moves by the divider period less that count of nominal periods. The
    fractional sawtooth and the DTC pair's codes, quantization and INL are
    left out, so the phase carries only the ring's response to the
    decisions, the fine code and its static offset. A positive move is a
    late divider edge, as a positive detector error is.
    """
    div = measure.crossings(data["time"], data["v(xpll.div_out)"], vdd / 2)
    if div.size < 2:
        raise BenchError("fewer than two divider edges for the ring's phase")
    nearest = np.array([div[np.argmin(np.abs(div - edge))] for edge in ref])
    period = np.diff(nearest)
    t_nom = T_REF / N_RATIO
    count = np.round(period / t_nom)
    excess = period - count * t_nom
    if np.any(np.abs(excess) > 0.25 * t_nom) or np.any(count < 1):
        raise BenchError("a divider period is not a whole number of DCO periods")
    return np.concatenate([[0.0], np.cumsum(excess)]) * 1e12


def correction_fit(ps, decisions, fine=None):
    """Phase change per period against the decisions that act on it, and the
    fit's standard error.

    A decision reaches the ring half a period after its edge, so the change
    from edge k to k+1 carries half of decision k and half of decision k-1;
    the correction is the sum of the two slopes, and the intercept takes the
    ring's static offset out (the R3 form). Early (+1) must delay div_dly,
    so a sound loop gives a positive slope.

    The fine code of each period, where given, enters the same way with two
    slopes of its own. The dither cell moves the ring by one fine LSB on
    periods that the decisions do not set, which is several times the
    proportional step, so a fit without it scatters by about 0.05 ps over
    40 periods.

    The standard error is that of the sum of the two slopes, from the
    residual's variance over the fit's degrees of freedom; a fit with none
    left gives an infinite error.
    """
    step = np.diff(np.asarray(ps, float))
    decisions = np.asarray(decisions, float)
    count = min(step.size, decisions.size)
    if fine is not None:
        count = min(count, np.asarray(fine).size)
    if count < 5:
        raise BenchError("only %d periods for the correction fit" % count)
    columns = [np.ones(count - 1), decisions[1:count], decisions[:count - 1]]
    if fine is not None:
        fine = np.asarray(fine, float)
        columns += [fine[1:count], fine[:count - 1]]
    rows = np.column_stack(columns)
    target = step[1:count]
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(target))):
        raise BenchError("the correction fit has a value that is not a number")

    # a fine code that stays put is absorbed by the intercept, but one that
    # follows the decisions leaves their slopes undetermined
    others = np.column_stack([columns[0]] + columns[3:])
    if np.linalg.matrix_rank(rows) < np.linalg.matrix_rank(others) + 2:
        raise BenchError("the decisions do not vary enough for the correction fit")
    fit, *_ = np.linalg.lstsq(rows, target, rcond=None)

    # a still fine code leaves its columns in the intercept's span, so the
    # covariance is taken over the independent columns alone
    rank = np.linalg.matrix_rank(rows)
    freedom = target.size - rank
    if freedom <= 0:
        return float(fit[1] + fit[2]), float("inf")
    residual = target - rows @ fit
    variance = float(residual @ residual) / freedom
    sum_of_slopes = np.zeros(rows.shape[1])
    sum_of_slopes[1:3] = 1.0
    spread = np.linalg.pinv(rows.T @ rows)
    return float(fit[1] + fit[2]), float(np.sqrt(variance * sum_of_slopes @ spread
                                                  @ sum_of_slopes))


def correction_slope(ps, decisions, fine=None):
    """The correction per period alone (correction_fit)."""
    return correction_fit(ps, decisions, fine)[0]


def one_way_periods(decisions):
    """Decisions from the first on that all take the first one's sign."""
    decisions = np.asarray(decisions, float)
    if decisions.size == 0:
        raise BenchError("no decisions")
    changes = np.flatnonzero(np.sign(decisions) != np.sign(decisions[0]))
    return int(decisions.size if changes.size == 0 else changes[0])


def divider_miscounts(data, vdd, window):
    """Divider periods over the window that are neither N nor N+1 DCO periods."""
    if "v(xpll.to_mmd)" not in data:
        return None
    time = data["time"]
    dco = measure.crossings(time, data["v(xpll.to_mmd)"], vdd / 2)
    div = measure.crossings(time, data["v(xpll.div_out)"], vdd / 2)
    div = div[(div >= window[0] - T_REF) & (div <= window[-1])]
    if div.size < 2:
        raise BenchError("fewer than two divider edges in the window")
    wrong = 0
    for start, stop in zip(div[:-1], div[1:]):
        cycles = np.count_nonzero((dco > start) & (dco <= stop))
        if cycles not in (N_INTEGER, N_INTEGER + 1):
            wrong += 1
    return wrong


def wrap_index(data, vdd, ref):
    """Run period whose divider cycle is N DCO periods, the accumulator's wrap."""
    time = data["time"]
    dco = measure.crossings(time, data["v(xpll.to_mmd)"], vdd / 2)
    div = measure.crossings(time, data["v(xpll.div_out)"], vdd / 2)
    for start, stop in zip(div[:-1], div[1:]):
        if stop < ref[1] - 0.5 * T_REF:
            continue
        if np.count_nonzero((dco > start) & (dco <= stop)) == N_INTEGER:
            return int(np.argmin(np.abs(ref - stop)))
    return None


def gear_change(data, vdd, ref):
    """Index of the first reference edge after the gear went off."""
    time = data["time"]
    left = np.flatnonzero((time > ref[0]) & (data["v(gear)"] < vdd / 2))
    if left.size == 0:
        return None
    return int(np.searchsorted(ref, time[left[0]]))


def settle_index(ps):
    """First period from which the error stays inside HOLD_LIMIT."""
    outside = np.flatnonzero(np.abs(ps) > HOLD_LIMIT * 1e12)
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def report(env, data, level, cpu):
    vdd = float(env["SIGNOFF_VDD"])
    ref, error = detector_errors(data, vdd)
    if ref.size < FIRST_EDGE + RUN_PERIODS:
        raise BenchError("%d reference edges, %d expected" % (ref.size, FIRST_EDGE + RUN_PERIODS))
    ref = ref[FIRST_EDGE:FIRST_EDGE + RUN_PERIODS]
    ps = error[FIRST_EDGE:FIRST_EDGE + RUN_PERIODS] * 1e12
    decisions = decisions_at(data, vdd, ref)
    print("# detector error by period (ps): %s" % " ".join("%.1f" % e for e in ps))
    print("# decisions: %s" % "".join("+" if d > 0 else "-" for d in decisions))

    hold = ps[-HOLD_PERIODS:]
    settle = settle_index(ps)
    gear = gear_change(data, vdd, data_ref_all(data, vdd)) if level == "transistor" else None
    print("# settled after %d periods; gear change at reference edge %s; hold window from "
          "period %d" % (settle, gear, RUN_PERIODS - HOLD_PERIODS))
    measure.print_figure("start_error_ps", abs(ps[0]))
    measure.print_figure("hold_error_ps", float(np.max(np.abs(hold))))
    measure.print_figure("hold_mean_ps", float(np.mean(hold)))
    measure.print_figure("settle_periods", settle)
    miscounts = divider_miscounts(data, vdd, ref[-HOLD_PERIODS:])
    if miscounts is not None:
        measure.print_figure("divider_miscounts", miscounts)
        wrap = wrap_index(data, vdd, ref)
        if wrap is None:
            raise BenchError("no divider period of %d DCO periods, the accumulator's wrap, "
                             "in the run" % N_INTEGER)
        steps = np.abs(np.diff(hold))
        print("# accumulator wrap at period %d; error step there %.2f ps, hold window steps "
              "median %.2f ps" % (wrap, abs(ps[wrap] - ps[wrap - 1]), np.median(steps)))
        measure.print_figure("wrap_period", wrap)
        measure.print_figure("wrap_step_ps", abs(ps[wrap] - ps[wrap - 1]))
    try:
        phase = dco_phase(data, vdd, ref)
        fine = fine_codes(data, vdd, ref, level)
        print("# fine code by period: %s" % " ".join("%d" % code for code in fine))
        correction = correction_slope(phase[-HOLD_PERIODS:], decisions[-HOLD_PERIODS:],
                                      fine[-HOLD_PERIODS:])
        measure.print_figure("correction_ps", correction)
        measure.print_figure("detector_correction_ps",
                             correction_slope(hold, decisions[-HOLD_PERIODS:],
                                              fine[-HOLD_PERIODS:]))
    except BenchError as error:
        # a run that never settles leaves the decisions one way; its other
        # figures still stand, and the rows that need the correction go
        # unmeasured
        print("# no correction over the hold window: %s" % error)
        correction = None
    if level == "transistor":
        wrong_sign = 0 if correction is not None and correction > 0 else 1
        measure.print_figure("cycle_errors", miscounts + wrong_sign)
        power = measure.supply_power(data["time"], data["i(vdd)"], vdd, ref[-HOLD_PERIODS],
                                     ref[-1])
        measure.print_figure("power_mw", power * 1e3)
    measure.print_figure("cpu_s_per_ns", cpu / (data["time"][-1] * 1e9))
    return correction


def data_ref_all(data, vdd):
    return measure.crossings(data["time"], data["v(xpll.ref_dly)"], vdd / 2)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def loop_presets(env, run_dir, acquisition):
    """Presets, operating point and DTC gain, all counted on transistors here."""
    preset = presets(env, run_dir, acquisition)
    code = int(np.floor(preset["fine"]))
    try:
        ic = operating_point(env, run_dir, preset["band"], code, GEAR | preset["strength"],
                             retry=False)
    except BenchError as error:
        # The latches of the detector leave Newton without a solution at some
        # settings (ff_cold at strength 3). The hold strength's point serves,
        # since the strength plates settle within about eight ring periods.
        print("# operating point in the gear failed (%s); the hold strength's is used"
              % error)
        ic = operating_point(env, run_dir, preset["band"], code, preset["strength"])
    gain = dtc_gain(env, run_dir, ic)
    print("# preset band %d, fine %.3f; pair step %.4f ps a code of x, gain word %d, "
          "window x %d to %d" % (preset["band"], preset["fine"], gain["step"] * 1e12,
                                 gain["word"], gain["window"][0], gain["window"][1]))
    measure.print_figure("preset_band", preset["band"])
    measure.print_figure("preset_fine", preset["fine"])
    measure.print_figure("hold_strength", preset["strength"])
    measure.print_figure("kp_ppm", 1e6 * preset["kp_lock"])
    if preset["kp_acq"] is not None:
        measure.print_figure("kp_acq_ppm", 1e6 * preset["kp_acq"])
    measure.print_figure("dtc_step_ps", gain["step"] * 1e12)
    measure.print_figure("dtc_gain_word", gain["word"])
    measure.print_figure("dtc_start_drift_ps", gain["drift"] * 1e12)
    return preset, ic, gain


def settling_run(env, run_dir, level, preset, ic, gain, fine_offset=0):
    logic_include = compile_loop(run_dir, level, preset, gain, fine_offset)
    data, cpu = aimed_run(env, run_dir, ic, level, logic_include, FIRST_EDGE + RUN_PERIODS,
                          "loop_" + level, fine_offset=fine_offset)
    if level == "transistor":
        measure.print_figure("devices", device_count(os.path.join(run_dir, "loop_%s.sp" % level)))
    accepted = CPU["loop_" + level][1]
    print("# loop run: %.1f CPU minutes, %s accepted and %s rejected time points"
          % (cpu / 60.0, accepted["accepted"], accepted["rejected"]))
    return report(env, data, level, cpu)


def model_correction(run_dir, preset, gain, acquisition, start, periods, window, name,
                     with_fine=True):
    """The fitted loop model's correction a period, in the run's own form.

    The model runs on the same presets, fitted to this corner's counts, from
    the same start and gear as the transistor run that it is compared with,
    and its correction is fitted over the same window of periods.
    """
    kp = loop_model.hold_and_gear(preset["kp_lock"], preset["kp_acq"] if acquisition else None)
    folder = os.path.join(run_dir, name)
    errors, decisions = loop_model.lock_run(
        folder, preset["fast"], preset["slow"], preset["band"],
        preset["fine"], kp, gain["step"], gain["word"], cosim.fcw_word(N_INTEGER, N_FRACTION),
        SHIFT, preset["strength"], ACQ_PERIODS if acquisition else 0,
        start * 1e12, periods, phase_preset=PHASE_PRESET, first_edge=FIRST_EDGE)
    errors = np.asarray(errors, float)
    decisions = np.asarray(decisions, float)
    print("# model run %s, detector error by period (ps): %s"
          % (name, " ".join("%.1f" % e for e in errors)))

    # the model's excess time x rises when the ring runs fast, so -x is the
    # phase in the sense of dco_phase
    run = loop_model.read_run(os.path.join(folder, "lock.txt"), FIRST_EDGE + periods)
    phase = -np.asarray(run["x"][FIRST_EDGE:FIRST_EDGE + periods], float)
    fine = loop_model.read_trace(os.path.join(folder, "edges.txt"))["fine"]
    fine = fine[FIRST_EDGE:FIRST_EDGE + periods]
    if phase.size != decisions.size or fine.size != decisions.size:
        raise BenchError("model run %s: %d phases and %d fine codes for %d decisions"
                         % (name, phase.size, fine.size, decisions.size))
    return correction_slope(phase[-window:], decisions[-window:],
                            fine[-window:] if with_fine else None)


def model_agreement(transistor, model, prefix=""):
    measure.print_figure(prefix + "model_correction_ps", model)
    measure.print_figure(prefix + ("mismatch_pct" if prefix else "step_mismatch_pct"),
                         100.0 * abs(model - transistor) / abs(transistor))


def in_lock_run(env, run_dir, preset, ic, gain):
    """Ten reference periods of the whole transistor loop, started in lock.

    The codes are the counted presets with no acquisition gear, and the
    reference is aimed at zero error on FIRST_EDGE.
    """
    logic_include = compile_loop(run_dir, "transistor", preset, gain, acquisition=False,
                                 tag="logic_in_lock")
    data, cpu = aimed_run(env, run_dir, ic, "transistor", logic_include,
                          FIRST_EDGE + IN_LOCK_PERIODS, "in_lock", aim=0.0, tag="in_lock")
    vdd = float(env["SIGNOFF_VDD"])
    ref, error = detector_errors(data, vdd)
    if ref.size < FIRST_EDGE + IN_LOCK_PERIODS:
        raise BenchError("in_lock: %d reference edges, %d expected"
                         % (ref.size, FIRST_EDGE + IN_LOCK_PERIODS))
    ref = ref[FIRST_EDGE:FIRST_EDGE + IN_LOCK_PERIODS]
    ps = error[FIRST_EDGE:FIRST_EDGE + IN_LOCK_PERIODS] * 1e12
    decisions = decisions_at(data, vdd, ref)
    print("# in lock, detector error by period (ps): %s" % " ".join("%.1f" % e for e in ps))
    print("# in lock, decisions: %s" % "".join("+" if d > 0 else "-" for d in decisions))
    miscounts = divider_miscounts(data, vdd, ref)
    correction = correction_slope(dco_phase(data, vdd, ref), decisions)
    measure.print_figure("in_lock_error_ps", float(np.max(np.abs(ps))))
    measure.print_figure("in_lock_miscounts", miscounts)
    measure.print_figure("in_lock_correction_ps", correction)
    measure.print_figure("cycle_errors", miscounts + (0 if correction > 0 else 1))
    power = measure.supply_power(data["time"], data["i(vdd)"], vdd, ref[0], ref[-1])
    measure.print_figure("power_mw", power * 1e3)
    measure.print_figure("devices", device_count(os.path.join(run_dir, "in_lock.sp")))
    print("# in-lock run: %.1f CPU minutes" % (cpu / 60.0))
    return correction


def phase_step_run(env, run_dir, preset, ic, gain):
    """The whole transistor loop at the hold strength after a phase step.

    The codes are the counted presets with no acquisition gear, and the
    reference is aimed at STEP_ERROR on FIRST_EDGE, so the first periods
    decide one way and the rest alternate. Returns the correction and its
    standard error over the STEP_PERIODS periods, and the step as run.
    """
    logic_include = compile_loop(run_dir, "transistor", preset, gain, acquisition=False,
                                 tag="logic_step")
    data, cpu = aimed_run(env, run_dir, ic, "transistor", logic_include,
                          FIRST_EDGE + STEP_PERIODS, "phase_step", aim=STEP_ERROR,
                          tag="phase_step", tolerance=STEP_TOLERANCE)
    vdd = float(env["SIGNOFF_VDD"])
    ref, error = detector_errors(data, vdd)
    if ref.size < FIRST_EDGE + STEP_PERIODS:
        raise BenchError("phase_step: %d reference edges, %d expected"
                         % (ref.size, FIRST_EDGE + STEP_PERIODS))
    ref = ref[FIRST_EDGE:FIRST_EDGE + STEP_PERIODS]
    ps = error[FIRST_EDGE:FIRST_EDGE + STEP_PERIODS] * 1e12
    decisions = decisions_at(data, vdd, ref)
    fine = fine_codes(data, vdd, ref, "transistor")
    print("# phase step, detector error by period (ps): %s" % " ".join("%.1f" % e for e in ps))
    print("# phase step, decisions: %s" % "".join("+" if d > 0 else "-" for d in decisions))
    print("# phase step, fine code by period: %s" % " ".join("%d" % code for code in fine))
    miscounts = divider_miscounts(data, vdd, ref)
    correction, stderr = correction_fit(dco_phase(data, vdd, ref), decisions, fine)
    measure.print_figure("step_start_ps", ps[0])
    measure.print_figure("step_one_way_periods", one_way_periods(decisions))
    measure.print_figure("step_error_ps", float(np.max(np.abs(ps))))
    measure.print_figure("step_miscounts", miscounts)
    measure.print_figure("step_correction_ps", correction)
    measure.print_figure("step_correction_stderr_ps", stderr)
    measure.print_figure("cycle_errors", miscounts + (0 if correction > 0 else 1))
    power = measure.supply_power(data["time"], data["i(vdd)"], vdd, ref[0], ref[-1])
    measure.print_figure("power_mw", power * 1e3)
    measure.print_figure("devices", device_count(os.path.join(run_dir, "phase_step.sp")))
    print("# phase-step run: %.1f CPU minutes" % (cpu / 60.0))
    return correction, stderr, ps[0] * 1e-12


def closed_loop(env, run_dir, level, fine_offset=0):
    """The lock run: the whole transistor loop at tt, the split runs elsewhere.

    At ss_hot and ff_cold the settling run has the behavioural DCO and
    divider, fitted to this corner's counts, around the transistor DTC pair
    and detector, and a phase-step run of the whole transistor loop follows.
    """
    corner = env["SIGNOFF_CORNER"]
    if corner not in BAND_PRESET:
        raise BenchError("no 4 GHz band preset for corner %s" % corner)
    split = corner != "tt" and level == "transistor"
    if split:
        print("# %s: settling run on the behavioural DCO and divider fitted here, then %d "
              "periods of the whole transistor loop after a %.1f ps phase step"
              % (corner, STEP_PERIODS, STEP_ERROR * 1e12))
    preset, ic, gain = loop_presets(env, run_dir, True)
    if split:
        # The corner's start and hold rows read the settling run. Its ring
        # is behavioural, so the model's agreement is read from the phase
        # step on transistors, and the settling run's is printed beside it.
        settling = settling_run(env, run_dir, "model", preset, ic, gain)
        if settling is not None:
            model = model_correction(run_dir, preset, gain, True, START_ERROR, RUN_PERIODS,
                                     HOLD_PERIODS, "model_settling")
            model_agreement(settling, model, prefix="settling_")
        step, stderr, start = phase_step_run(env, run_dir, preset, ic, gain)
        model = model_correction(run_dir, preset, gain, False, start, STEP_PERIODS,
                                 STEP_PERIODS, "model_step")
        print("# phase step: %.3f ps on transistors (standard error %.3f ps), %.3f ps in "
              "the model" % (step, stderr, model))
        model_agreement(step, model)
    else:
        correction = settling_run(env, run_dir, level, preset, ic, gain, fine_offset)
        if level == "transistor" and fine_offset == 0 and correction is not None:
            model = model_correction(run_dir, preset, gain, True, START_ERROR, RUN_PERIODS,
                                     HOLD_PERIODS, "model_settling")
            model_agreement(correction, model)
    total = sum(cpu for cpu, points in CPU.values())
    measure.print_figure("bench_cpu_min", total / 60.0)
    return 0


# ----------------------------------------------------------------------------
# Ten periods in lock on the 511/512 carry
# ----------------------------------------------------------------------------
# The frequency word puts the counted ring in lock on the carry, with the
# dither on. The five start-up decisions before the first judged edge are
# late, so the integrator starts 5/128 LSB above the carry and reaches it
# as the ten periods begin; from there a late decision takes the bank from
# 512 to 511 and an early one back.
CARRY_CODE   = 512                # counted, and the operating point of the loop
CARRY_LEVEL  = 512.0
CARRY_PRESET = CARRY_LEVEL + 5 * 2.0 ** -SHIFT
CARRY_SEGMENT = 16e-9               # three whole divider cycles at 3.88 GHz after settling


def set_word(integer, fraction):
    """Move the bench's frequency plan to N = integer + fraction/65536."""
    global N_INTEGER, N_FRACTION, N_RATIO, F_TARGET, T_DCO
    if not (8 <= integer <= 16 and 0 <= fraction < 65536):
        raise BenchError("N = %d + %d/65536 lies outside the divider's range" % (integer, fraction))
    N_INTEGER, N_FRACTION = integer, fraction
    N_RATIO = N_INTEGER + N_FRACTION / 65536.0
    F_TARGET = F_REF * N_RATIO
    T_DCO = 1.0 / F_TARGET


def level_word(middle, slope, code, level):
    """Integer and 16-bit fraction of N that put a ring counted at a fine code
    (mean frequency middle, period slope a fine LSB) in lock at a fine level."""
    if not (middle > 0 and slope > 0):
        raise BenchError("a ring count needs a positive frequency and fine slope")
    period = 1.0 / middle + (level - code) * slope
    word = int(round(65536.0 / (period * F_REF)))
    return word >> 16, word & 0xFFFF


def carry_presets(env, run_dir):
    """Counts at CARRY_CODE in the corner's 4 GHz band, and the word of CARRY_LEVEL."""
    corner = env["SIGNOFF_CORNER"]
    if corner not in BAND_PRESET:
        raise BenchError("no 4 GHz band preset for corner %s" % corner)
    band, strength = BAND_PRESET[corner], LOCK_STR[corner]
    ic = operating_point(env, run_dir, band, CARRY_CODE, strength)
    segments = [(CARRY_CODE, True, strength, CARRY_SEGMENT),
                (CARRY_CODE, False, strength, CARRY_SEGMENT),
                (0, True, strength, BAND_SEGMENT), (1023, True, strength, BAND_SEGMENT)]
    windows = count(env, run_dir, ic, band, segments, "count_carry_band%d" % band)
    kp_lock, up, down = measure.proportional_step(windows[0], windows[1])
    fast, slow = (frequency_of(edges, 17) for edges in windows[2:])
    middle = 0.5 * (up + down)
    slope = (1.0 / slow - 1.0 / fast) / 1023.0
    set_word(*level_word(middle, slope, CARRY_CODE, CARRY_LEVEL))
    print("# band %d: fine %d %.7g GHz, Kp %.1f ppm at strength %d; N = %d + %d/65536 "
          "(%.7g GHz) for level %.4f"
          % (band, CARRY_CODE, middle / 1e9, 1e6 * kp_lock, strength, N_INTEGER, N_FRACTION,
             F_TARGET / 1e9, CARRY_LEVEL))
    preset = {"band": band, "fine": CARRY_PRESET, "code": CARRY_CODE, "middle": middle,
              "slope": slope, "fast": fast, "slow": slow, "kp_lock": kp_lock, "kp_acq": None,
              "strength": strength}
    return preset, ic


def bank_crossings(time, fine9, vdd, start, stop):
    """Moves of the bank's top bit, the 511/512 carry, between start and stop."""
    moves = measure.crossings(time, fine9, vdd / 2, "both")
    return int(np.count_nonzero((moves > start) & (moves <= stop)))


def carry_in_lock(env, run_dir):
    """The in-lock run of the lock bench with the integrator on the 511/512 carry."""
    preset, ic = carry_presets(env, run_dir)
    gain = dtc_gain(env, run_dir, ic)
    print("# pair step %.4f ps a code of x, gain word %d" % (gain["step"] * 1e12, gain["word"]))
    measure.print_figure("carry_word_fraction", N_FRACTION)
    measure.print_figure("kp_ppm", 1e6 * preset["kp_lock"])
    measure.print_figure("dtc_gain_word", gain["word"])
    in_lock_run(env, run_dir, preset, ic, gain)

    vdd = float(env["SIGNOFF_VDD"])
    data = measure.read_wrdata(os.path.join(run_dir, "in_lock.txt"))
    ref, _ = detector_errors(data, vdd)
    ref = ref[FIRST_EDGE:FIRST_EDGE + IN_LOCK_PERIODS]
    probe = ref + T_REF / 2 + 0.5e-9
    probe = probe[probe < data["time"][-1]]
    bank = np.interp(probe, data["time"], data["v(fine9)"]) > vdd / 2
    dither = np.interp(probe, data["time"], data["v(fine_dither)"]) > vdd / 2
    print("# in lock, bank code by period: %s" % " ".join("512" if high else "511"
                                                          for high in bank))
    print("# in lock, dither bit by period: %s" % "".join("1" if high else "0"
                                                          for high in dither))
    measure.print_figure("in_lock_carry_crossings",
                         bank_crossings(data["time"], data["v(fine9)"], vdd, ref[0] - T_REF,
                                        ref[-1]))
    total = sum(cpu for cpu, points in CPU.values())
    measure.print_figure("bench_cpu_min", total / 60.0)
    return 0

MODES = {"lock": lambda env, run_dir: closed_loop(env, run_dir, "transistor"),
         "lock_lsb": lambda env, run_dir: closed_loop(env, run_dir, "transistor", 1),
         "swap_model": lambda env, run_dir: closed_loop(env, run_dir, "model"),
         "swap_divider": lambda env, run_dir: closed_loop(env, run_dir, "divider"),
         "lock_carry": carry_in_lock}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: loop_bench.py %s" % "|".join(MODES), file=sys.stderr)
        return 2
    sys.stdout.reconfigure(line_buffering=True)
    try:
        env = environment()
        run_dir = env["SIGNOFF_DIR"]
        write_spiceinit(run_dir, env["osdi"])
        return MODES[argv[1]](env, run_dir)
    except (BenchError, ValueError, cosim.CosimError, loop_model.ModelError) as error:
        print("loop_bench: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
