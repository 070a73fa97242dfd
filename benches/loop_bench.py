#!/usr/bin/env python3
# ============================================================================
# loop_bench.py  -  closed-loop benches of the parterre PLL
# ============================================================================
"""Closed-loop runs of the whole PLL in ngspice.

    python3 benches/loop_bench.py lock

The sign-off tool starts it in the project's root with SIGNOFF_CORNER,
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, and reads the figures
that it prints as 'name = number'.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

import numpy as np                                   # noqa: E402

from parterre import cosim, measure                  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan of the lock run
# ----------------------------------------------------------------------------
F_REF       = 250e6
T_REF       = 1.0 / F_REF
N_INTEGER   = 15
N_FRACTION  = 64512                 # 63/64 of 2^16
N_RATIO     = N_INTEGER + N_FRACTION / 65536.0
F_TARGET    = F_REF * N_RATIO       # 3.996 GHz

BAND_PRESET = {"tt": 4, "ss_hot": 0, "ff_cold": 11}
PROP_STR    = 2
SHIFT       = 7                     # integral step of 2^-7 fine LSB a decision
START_ERROR = 32e-12                # aimed start error at the detector
SETTLE_PS   = 5.0                   # within this the loop counts as settled
HOLD        = 40                    # reference periods held after settling
STEP_MAX    = "5p"                # largest time step, 50 a DCO period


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
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write("osdi %s\n" % osdi)
        handle.write("setcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)


FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|simulation interrupted"
                   r"|^error|\berror:|fatal|cannot|could not|no such)", re.I | re.M)


def ngspice(run_dir, name, deck):
    """Run one deck in batch mode; raise BenchError unless it ran to its end."""
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=run_dir,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal or "run_complete" not in text:
        reason = fatal.group(0) if fatal else "exit %d" % done.returncode
        raise BenchError("%s failed (%s); see %s" % (name, reason, log))
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    return float(cpu.group(1)) if cpu else float("nan")


def includes(env, extra=()):
    files = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
             os.path.join(ROOT, "build", "kit_cells.sp")]
    files += [os.path.join(ROOT, "spice", name) for name in
              ("dco.sp", "mmd.sp", "pddtc.sp", "parterre_pll.sp")]
    files += list(extra)
    if extra:
        files.append(os.path.join(ROOT, "spice", "logic_io.sp"))
    for path in files:
        if not os.path.isfile(path):
            raise BenchError("missing input %s" % path)
    return "\n".join('.include "%s"' % path for path in files)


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


# ----------------------------------------------------------------------------
# Operating point of the oscillator
# ----------------------------------------------------------------------------
# The divider's dynamic nodes leave the whole PLL without a unique operating
# point, so every transient starts with uic from the operating point of the
# bias, the ring and its buffer alone, which the wrapper below computes under
# the same instance names as parterre_pll. The ring sits at its metastable point
# there, with the plates of its switched loads at their running level, and a
# short low pulse on en starts it.
CORE_PORTS = "vdd vss bias_en ring_en dtc_wide %s %s prop_up prop_dn prop_str1 prop_str0" % (
    " ".join("band%d" % bit for bit in reversed(range(5))),
    " ".join("fine%d" % bit for bit in reversed(range(10))))

CORE_OSCILLATOR = """
xbias   vdd vss bias_en vbp_ring vbn_dtc dtc_wide bias
xdco    vdd vss vbp_ring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop_up prop_dn prop_str1 prop_str0 ring_en dco_clk dco
xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf
"""

CORE_LOADS = """
xmmd    vdd vss to_mmd mod4 mod3 mod2 mod1 mod0 div_out mmd
xdivload vss vdd div_out div_load INVx1_ASAP7_75t_L
xswitch vdd vss vdd vss to_switch vdd clk_out clock_switch
cout    clk_out vss 100f
xmod4 vss vdd vdd mod4 INVx1_ASAP7_75t_L
xmod3 vss vdd vss mod3 INVx1_ASAP7_75t_L
xmod2 vss vdd vss mod2 INVx1_ASAP7_75t_L
xmod1 vss vdd vss mod1 INVx1_ASAP7_75t_L
xmod0 vss vdd vss mod0 INVx1_ASAP7_75t_L
"""


def code_drivers(band, fine, prop_up):
    return "\n".join([static_drivers("band", band, 5), static_drivers("fine", fine, 10),
                      static_drivers("str", PROP_STR, 2),
                      static_drivers("up", 1 if prop_up else 0, 1),
                      static_drivers("dn", 0 if prop_up else 1, 1)])


def core_instance(name):
    return "xpll vdd 0 vddio en 0 %s %s up0 dn0 str1 str0 %s" % (bits("band", 5), bits("fine", 10),
                                                                name)


def operating_point(env, run_dir, band, fine):
    """.ic lines for the bias, ring and buffer, at the ring's metastable point."""
    lines = ["* parterre oscillator operating point", includes(env),
             ".subckt core_op %s%s.ends" % (CORE_PORTS, CORE_OSCILLATOR),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}", "ven en 0 {vdd}",
             code_drivers(band, fine, True), core_instance("core_op"),
             ".options rshunt=1e9",
             ".control", "op", "print all", "echo run_complete", ".endc", ".end", ""]
    ngspice(run_dir, "operating_point", "\n".join(lines))
    ic = []
    for line in open(os.path.join(run_dir, "operating_point.log")):
        match = re.match(r"^(xpll\.[^\s#=]+)\s*=\s*(\S+)\s*$", line)
        if match:
            ic.append(".ic v(%s)=%s" % match.groups())
    if len(ic) < 10:
        raise BenchError("operating point gave only %d node voltages" % len(ic))

    # with uic a capacitor starts from the .ic values of both its nodes
    ic.append(".ic v(vdd)=%s v(vddio)=%s v(en)=%s" % ((env["SIGNOFF_VDD"],) * 3))
    return "\n".join(ic)


# ----------------------------------------------------------------------------
# Fine preset from a short frequency count
# ----------------------------------------------------------------------------
COUNT_SEGMENT = 3e-9


def count_deck(env, ic, band, fines, prop_up):
    """The DCO with its real loads, one fine code segment after another."""
    stop = 0.5e-9 + len(fines) * COUNT_SEGMENT
    lines = ["* parterre dco count, band %d" % band, includes(env),
             ".subckt core_count %s%s%s.ends" % (CORE_PORTS, CORE_OSCILLATOR, CORE_LOADS),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}",
             static_drivers("band", band, 5), static_drivers("str", PROP_STR, 2),
             static_drivers("up", 1 if prop_up else 0, 1),
             static_drivers("dn", 0 if prop_up else 1, 1)]

    # fine code steps through kit inverters, one segment each
    for bit in range(10):
        points, level_prev = [], None
        for index, fine in enumerate(fines):
            level = "0" if (fine >> bit) & 1 else "{vdd}"
            start = 0.5e-9 + index * COUNT_SEGMENT
            if index == 0:
                points.append("0 %s" % level)
            elif level != level_prev:
                points.append("%g %s %g %s" % (start - 30e-12, level_prev, start - 10e-12, level))
            level_prev = level
        lines.append("vfine%d finb%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
        lines.append("xfine%d 0 vddio finb%d fine%d INVx1_ASAP7_75t_L" % (bit, bit, bit))

    lines += ["ven enb 0 pwl(0 0 40p 0 50p {vdd} 90p {vdd} 100p 0)",
              "xen 0 vddio enb en INVx1_ASAP7_75t_L",
              core_instance("core_count"), ic,
              ".options method=trap rshunt=1e9",
              ".control",
              "save v(xpll.to_mmd)",
              "tran %s %g uic" % (STEP_MAX, stop),
              "set wr_singlescale", "set wr_vecnames",
              "wrdata count.txt v(xpll.to_mmd)",
              "echo run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


def count(env, run_dir, ic, band, fines, prop_up, name):
    """Frequency of each fine code segment, in Hz."""
    ngspice(run_dir, name, count_deck(env, ic, band, fines, prop_up))
    data = measure.read_wrdata(os.path.join(run_dir, "count.txt"))
    edges = measure.crossings(data["time"], data["v(xpll.to_mmd)"],
                              0.5 * float(env["SIGNOFF_VDD"]))
    result = []
    for index in range(len(fines)):
        start = 0.5e-9 + index * COUNT_SEGMENT + 0.8e-9
        stop = 0.5e-9 + (index + 1) * COUNT_SEGMENT - 0.05e-9
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < 4:
            raise BenchError("%s: %d DCO edges in segment %d" % (name, inside.size, index))
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def preset_fine(env, run_dir, corner):
    """Band and fine code near F_TARGET, and the proportional step."""
    band = BAND_PRESET.get(corner, 9)
    for attempt in range(6):
        ic = operating_point(env, run_dir, band, 0)
        fast, slow = count(env, run_dir, ic, band, [0, 1023], True, "count_band%d" % band)
        print("# band %d: %.6g to %.6g GHz" % (band, fast / 1e9, slow / 1e9))
        if F_TARGET > fast:
            band -= 1
        elif F_TARGET < slow:
            band += 1
        else:
            break
        if not 0 <= band <= 31:
            raise BenchError("no band reaches %.4g GHz" % (F_TARGET / 1e9))
    else:
        raise BenchError("band search did not settle")

    # interpolated fine code, then the proportional step there
    fine = int(round(1023 * (fast - F_TARGET) / (fast - slow)))
    ic = operating_point(env, run_dir, band, fine)
    up, = count(env, run_dir, ic, band, [fine], True, "count_up")
    down, = count(env, run_dir, ic, band, [fine], False, "count_down")
    middle = 0.5 * (up + down)
    lsb = (fast - slow) / 1023.0
    fine = int(round(fine + (middle - F_TARGET) / lsb))
    fine = min(max(fine, 0), 1023)
    return {"band": band, "fine": fine, "f_up": up, "f_down": down, "lsb_hz": lsb,
            "fast": fast, "slow": slow}


# ----------------------------------------------------------------------------
# The whole loop
# ----------------------------------------------------------------------------
def loop_deck(env, ic, logic_include, ref_delay, stop, name):
    vdd = "{vdd}"
    lines = ["* parterre closed loop, %s" % name, includes(env, [logic_include]),
             "vdd vdd 0 %s" % vdd, "vddio vddio 0 %s" % vdd,

             # reference through two kit inverters, real edges
             "vrefsrc refsrc 0 pulse(0 %s %g 20p 20p %g %g)" % (vdd, ref_delay, T_REF / 2 - 20e-12,
                                                                T_REF),
             "xref1 0 vddio refsrc ref_a INVx2_ASAP7_75t_L",
             "xref2 0 vddio ref_a ref_in INVx2_ASAP7_75t_L",

             # the ring sits at its operating point, and a short low pulse on en starts it
             "ven enb 0 pwl(0 0 40p 0 50p %s 90p %s 100p 0)" % (vdd, vdd),
             "xen 0 vddio enb en INVx1_ASAP7_75t_L",
             "vrst rstb 0 pwl(0 %s 100p %s 120p 0)" % (vdd, vdd),
             "xrst 0 vddio rstb rst_n INVx1_ASAP7_75t_L",
             "vsel selb 0 0",
             "xsel 0 vddio selb sel INVx1_ASAP7_75t_L",
             "vwide wideb 0 %s" % vdd,
             "xwide 0 vddio wideb dtc_wide INVx1_ASAP7_75t_L",

             "vbiasen biasb 0 0",
             "xbiasen 0 vddio biasb bias_en INVx1_ASAP7_75t_L",

             "xpll vdd 0 ref_in bias_en en rst_n sel dtc_wide %s %s str1 str0 %s %s %s "
             "ref_clk early clk_out parterre_pll"
             % (bits("band", 5), bits("fine", 10), bits("code_r", 9), bits("code_d", 9),
                bits("mod", 5)),
             "xlogic vddio 0 ref_clk rst_n early %s %s str1 str0 %s %s %s logic_io"
             % (bits("band", 5), bits("fine", 10), bits("code_r", 9), bits("code_d", 9),
                bits("mod", 5)),
             ic,
             ".options method=trap rshunt=1e9",
             ".control",
             "save v(xpll.ref_dly) v(xpll.div_dly) v(xpll.to_mmd) v(xpll.div_out) v(early) "
             "i(vdd)",
             "tran %s %g uic" % (STEP_MAX, stop),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata %s.txt v(xpll.ref_dly) v(xpll.div_dly) v(xpll.to_mmd) v(xpll.div_out) "
             "v(early) i(vdd)" % name,
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def detector_errors(data, vdd):
    """Per reference period: ref_dly edge time and div_dly minus ref_dly."""
    time = data["time"]
    ref = measure.crossings(time, data["v(xpll.ref_dly)"], vdd / 2)
    div = measure.crossings(time, data["v(xpll.div_dly)"], vdd / 2)
    if ref.size < 2 or div.size < 2:
        raise BenchError("no detector edges (%d ref, %d div)" % (ref.size, div.size))
    return ref, measure.phase_error(ref, div)


def run_loop(env, run_dir, ic, logic_include, ref_delay, periods, name):
    stop = ref_delay + periods * T_REF + 1.5e-9
    cpu = ngspice(run_dir, name, loop_deck(env, ic, logic_include, ref_delay, stop, name))
    data = measure.read_wrdata(os.path.join(run_dir, name + ".txt"))
    return data, cpu


def align_reference(env, run_dir, ic, logic_include, edge):
    """Reference delay that puts START_ERROR at the detector at the given edge."""
    delay = 0.3e-9
    for attempt in range(4):
        data, cpu = run_loop(env, run_dir, ic, logic_include, delay, edge + 1, "align%d" % attempt)
        ref, error = detector_errors(data, float(env["SIGNOFF_VDD"]))
        if ref.size <= edge:
            raise BenchError("align%d: only %d reference edges" % (attempt, ref.size))
        miss = error[edge] - START_ERROR
        if abs(miss) < 4e-12:
            return delay, error[edge]
        delay = delay + miss
        while delay < 0.2e-9:
            delay += T_REF
        while delay > 0.2e-9 + T_REF:
            delay -= T_REF
    raise BenchError("could not place the start error (last miss %.1f ps)" % (miss * 1e12))


def lock(env, run_dir):
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    preset = preset_fine(env, run_dir, corner)
    print("# preset band %(band)d fine %(fine)d, count %(fast).6g to %(slow).6g Hz, "
          "prop %(f_up).7g / %(f_down).7g Hz" % preset)

    kp = (preset["f_up"] - preset["f_down"]) / (preset["f_up"] + preset["f_down"])
    slew = kp * T_REF
    first = 2
    settle_periods = int(math.ceil(START_ERROR / max(slew, 0.05e-12))) + 15
    periods = first + settle_periods + HOLD + 5

    # accumulator wrap placed 15 periods before the end, inside the held window
    wrap_at = periods - 15
    acc_start = (1024 * (wrap_at + 1)) % 65536

    logic_include = cosim.compile_logic({"BAND": preset["band"], "FINE_PRESET": preset["fine"],
                                         "PROP_STR": PROP_STR, "SHIFT": SHIFT,
                                         "FCW": cosim.fcw_word(N_INTEGER, N_FRACTION),
                                         "DTC_GAIN": dtc_gain(corner)},
                                        os.path.join(run_dir, "logic"))
    ic = operating_point(env, run_dir, preset["band"], preset["fine"])
    delay, start = align_reference(env, run_dir, ic, logic_include, first)
    data, cpu = run_loop(env, run_dir, ic, logic_include, delay, periods, "lock")
    return analyse(data, vdd, first, start, cpu, preset)


def dtc_gain(corner):
    """DTC codes per DCO period, preset until the gain calibration exists."""
    return 22879


def analyse(data, vdd, first, start_aligned, cpu, preset):
    ref, error = detector_errors(data, vdd)
    error = error[first:]
    ref = ref[first:]
    if error.size < HOLD + 10:
        raise BenchError("only %d detector periods" % error.size)
    ps = error * 1e12

    settled = None
    for index in range(ps.size):
        if np.all(np.abs(ps[index:]) <= SETTLE_PS * 2) and abs(ps[index]) <= SETTLE_PS:
            settled = index
            break
    if settled is None or ps.size - settled < HOLD:
        raise BenchError("the loop did not settle with %d periods to spare (settled at %s)"
                         % (HOLD, settled))

    hold = ps[-HOLD:]
    time = data["time"]
    t_hold = ref[-HOLD]
    power = measure.supply_power(time, data["i(vdd)"], vdd, t_hold, ref[-1])

    early = data["v(early)"]
    decisions = np.array([1.0 if np.interp(t + T_REF / 2 + 0.5e-9, time, early) > vdd / 2
                          else -1.0 for t in ref[:-1]])
    step = np.diff(ps)
    slope = np.polyfit(decisions[-HOLD:], step[-HOLD:], 1)[0] if len(set(decisions[-HOLD:])) > 1 \
        else float("nan")
    miscounts = divider_miscounts(data, vdd, ref[-HOLD:])
    wrong_sign = 0 if slope < 0 else 1

    print("# settled after %d periods, cpu %.0f s" % (settled, cpu))
    measure.print_figure("start_error_ps", abs(ps[0]))
    measure.print_figure("hold_error_ps", float(np.max(np.abs(hold))))
    measure.print_figure("cycle_errors", miscounts + wrong_sign)
    measure.print_figure("power_mw", power * 1e3)
    measure.print_figure("settle_periods", settled)
    measure.print_figure("correction_ps", -slope)
    return 0


def divider_miscounts(data, vdd, window):
    """Divider periods over the window that are neither N nor N+1 DCO periods."""
    time = data["time"]
    dco = measure.crossings(time, data["v(xpll.to_mmd)"], vdd / 2)
    div = measure.crossings(time, data["v(xpll.div_out)"], vdd / 2)
    div = div[(div >= window[0] - T_REF) & (div <= window[-1])]
    wrong = 0
    for start, stop in zip(div[:-1], div[1:]):
        cycles = np.count_nonzero((dco > start) & (dco <= stop))
        if cycles not in (N_INTEGER, N_INTEGER + 1):
            wrong += 1
    return wrong


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2 or argv[1] not in ("lock",):
        print("usage: loop_bench.py lock", file=sys.stderr)
        return 2
    try:
        env = environment()
        run_dir = env["SIGNOFF_DIR"]
        write_spiceinit(run_dir, env["osdi"])
        return lock(env, run_dir)
    except (BenchError, ValueError) as error:
        print("loop_bench: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
