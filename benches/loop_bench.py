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

import os
import re
import resource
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

BAND_PRESET = {"tt": 5, "ss_hot": 0, "ff_cold": 11}
PROP_STR    = 3
SHIFT       = 7                     # integral step of 2^-7 fine LSB a decision
DTC_GAIN    = 22879                 # codes a DCO period, 7 fraction bits, until LMS exists
START_ERROR = 32e-12                # aimed start error at the detector
RUN_PERIODS = 6                     # whole-loop periods in the sign-off run
STARTUP     = 4                     # periods until the divider holds a launched word
FIRST_EDGE  = 5                     # detector edge that carries the aligned start error
LONG_PERIODS = 7                    # periods after the start edge in lock_periods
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=run_dir,
                              stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = open(log, errors="replace").read()
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal or "run_complete" not in text:
        reason = fatal.group(0) if fatal else "exit %d" % done.returncode
        raise BenchError("%s failed (%s); see %s" % (name, reason, log))
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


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
COUNT_START   = 4e-9                # the ring and vbp_ring settle first
OPTIONS       = ".options method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-16 trtol=20"


def stepped_driver(name, levels):
    """A kit inverter whose input steps at each count segment."""
    points, previous = [], None
    for index, level in enumerate(levels):
        value = "0" if level else "{vdd}"
        start = COUNT_START + index * COUNT_SEGMENT
        if index == 0:
            points.append("0 %s" % value)
        elif value != previous:
            points.append("%g %s %g %s" % (start - 30e-12, previous, start - 10e-12, value))
        previous = value
    return ("v%s %sb 0 pwl(%s)\nx%s 0 vddio %sb %s INVx1_ASAP7_75t_L"
            % (name, name, " ".join(points), name, name, name))


def count_deck(env, ic, band, segments):
    """The DCO with its real loads, one (fine, prop_up) segment after another."""
    stop = COUNT_START + len(segments) * COUNT_SEGMENT
    lines = ["* parterre dco count, band %d" % band, includes(env),
             ".subckt core_count %s%s%s.ends" % (CORE_PORTS, CORE_OSCILLATOR, CORE_LOADS),
             "vdd vdd 0 {vdd}", "vddio vddio 0 {vdd}",
             static_drivers("band", band, 5), static_drivers("str", PROP_STR, 2)]
    for bit in range(10):
        lines.append(stepped_driver("fine%d" % bit, [(fine >> bit) & 1 for fine, up in segments]))
    lines.append(stepped_driver("up0", [up for fine, up in segments]))
    lines.append(stepped_driver("dn0", [not up for fine, up in segments]))

    lines += ["ven enb 0 pwl(0 0 40p 0 50p {vdd} 90p {vdd} 100p 0)",
              "xen 0 vddio enb en INVx1_ASAP7_75t_L",
              core_instance("core_count"), ic, OPTIONS,
              ".control",
              "save v(xpll.to_mmd)",
              "tran %s %g uic" % (STEP_MAX, stop),
              "set wr_singlescale", "set wr_vecnames",
              "wrdata count.txt v(xpll.to_mmd)",
              "echo run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


def count(env, run_dir, ic, band, segments, name):
    """Frequency in Hz of each (fine, prop_up) segment."""
    ngspice(run_dir, name, count_deck(env, ic, band, segments))
    data = measure.read_wrdata(os.path.join(run_dir, "count.txt"))
    edges = measure.crossings(data["time"], data["v(xpll.to_mmd)"],
                              0.5 * float(env["SIGNOFF_VDD"]))
    result = []
    for index in range(len(segments)):
        start = COUNT_START + index * COUNT_SEGMENT + 0.8e-9
        stop = COUNT_START + (index + 1) * COUNT_SEGMENT - 0.05e-9
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < 4:
            raise BenchError("%s: %d DCO edges in segment %d" % (name, inside.size, index))
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def preset_fine(env, run_dir, corner):
    """Band and fine code for F_TARGET with the decisions balanced, and Kp."""
    band = BAND_PRESET.get(corner, 9)
    for attempt in range(6):
        ic = operating_point(env, run_dir, band, 0)
        fast, slow = count(env, run_dir, ic, band, [(0, True), (1023, True)],
                           "count_band%d" % band)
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

    # secant on the mean of the two proportional states
    lsb = (fast - slow) / 1023.0
    fine = int(round((fast - F_TARGET) / lsb))
    for attempt in range(3):
        fine = min(max(fine, 0), 1023)
        ic = operating_point(env, run_dir, band, fine)
        up, down = count(env, run_dir, ic, band, [(fine, True), (fine, False)],
                         "count_fine%d" % attempt)
        middle = 0.5 * (up + down)
        print("# fine %d: %.7g GHz, prop %.1f ppm" % (fine, middle / 1e9,
                                                      1e6 * (up - down) / middle))
        miss = (middle - F_TARGET) / lsb
        if abs(miss) < 1.0:
            break
        fine = int(round(fine + miss))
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
             # Icarus starts its inputs at 0 without an event, so rst_n must
             # rise, fall and rise again for the logic to see its reset
             "vrst rstb 0 pwl(0 0 30p 0 40p %s 100p %s 110p 0)" % (vdd, vdd),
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
             ic, OPTIONS,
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
    """Reference delay that puts START_ERROR at the detector at the given edge.

    One short pass measures the error at the edge; shifting the reference by
    the miss moves the modulus launch by under a nanosecond, far from the
    divider's capture edge, so the main run repeats the pass to within the
    proportional steps taken before the edge.
    """
    delay = 0.3e-9
    data, cpu = run_loop(env, run_dir, ic, logic_include, delay, edge + 1, "align")
    ref, error = detector_errors(data, float(env["SIGNOFF_VDD"]))
    if ref.size <= edge:
        raise BenchError("align: only %d reference edges" % ref.size)
    delay += error[edge] - START_ERROR
    while delay < 0.2e-9:
        delay += T_REF
    return delay, cpu


def prepare(env, run_dir, fine_offset=0):
    corner = env["SIGNOFF_CORNER"]
    if corner != "tt":
        raise BenchError("at %s the lock rows need the settling run with the behavioural "
                         "oscillator and divider, which is not built yet" % corner)
    preset = preset_fine(env, run_dir, corner)
    preset["fine"] += fine_offset
    print("# preset band %(band)d fine %(fine)d, count %(fast).6g to %(slow).6g Hz, "
          "prop %(f_up).7g / %(f_down).7g Hz" % preset)
    logic_include = cosim.compile_logic({"BAND": preset["band"], "FINE_PRESET": preset["fine"],
                                         "PROP_STR": PROP_STR, "SHIFT": SHIFT,
                                         "FCW": cosim.fcw_word(N_INTEGER, N_FRACTION),
                                         "DTC_GAIN": DTC_GAIN},
                                        os.path.join(run_dir, "logic"))
    ic = operating_point(env, run_dir, preset["band"], preset["fine"])
    return preset, logic_include, ic


def lock(env, run_dir):
    """Whole-transistor loop for a few periods: cost and divider counts.

    The divider's mode registers start from the uic state, so the counts are
    checked only after STARTUP periods, once two launched words are in.
    """
    vdd = float(env["SIGNOFF_VDD"])
    preset, logic_include, ic = prepare(env, run_dir)
    data, cpu = run_loop(env, run_dir, ic, logic_include, 0.3e-9, RUN_PERIODS, "loop")
    span = data["time"][-1]
    ref, error = detector_errors(data, vdd)
    print("# detector error by period (ps): %s" % " ".join("%.1f" % (e * 1e12) for e in error))
    measure.print_figure("preset_band", preset["band"])
    measure.print_figure("preset_fine", preset["fine"])
    measure.print_figure("kp_ppm", 1e6 * kp_of(preset))
    measure.print_figure("run_periods", RUN_PERIODS)
    measure.print_figure("cpu_s_per_ns", cpu / (span * 1e9))
    measure.print_figure("divider_miscounts", divider_miscounts(data, vdd, ref[STARTUP:]))
    return 0


def lock_periods(env, run_dir, fine_offset=0):
    """Whole-transistor loop from an aligned start error, for LONG_PERIODS periods."""
    vdd = float(env["SIGNOFF_VDD"])
    preset, logic_include, ic = prepare(env, run_dir, fine_offset)
    first = FIRST_EDGE
    delay, cpu_align = align_reference(env, run_dir, ic, logic_include, first)
    data, cpu = run_loop(env, run_dir, ic, logic_include, delay, first + LONG_PERIODS, "periods")
    ref, error = detector_errors(data, vdd)
    ps = error[first:] * 1e12
    ref = ref[first:]
    print("# detector error by period (ps): %s" % " ".join("%.1f" % e for e in ps))

    time = data["time"]
    decisions = decisions_at(data, vdd, ref)
    correction = correction_slope(ps, decisions)
    power = measure.supply_power(time, data["i(vdd)"], vdd, ref[0], ref[-1])
    measure.print_figure("start_error_ps", abs(ps[0]))
    measure.print_figure("correction_ps", correction)
    measure.print_figure("wrong_sign", 0 if correction > 0 else 1)
    measure.print_figure("divider_miscounts", divider_miscounts(data, vdd, ref))
    measure.print_figure("power_mw", power * 1e3)
    measure.print_figure("cpu_s_per_ns", cpu / (time[-1] * 1e9))
    return 0


def kp_of(preset):
    return (preset["f_up"] - preset["f_down"]) / (preset["f_up"] + preset["f_down"])


def decisions_at(data, vdd, ref):
    """The retimed decision of each detector edge: +1 early, -1 late."""
    time, early = data["time"], data["v(early)"]
    probe = ref + T_REF / 2 + 0.5e-9
    if probe[-1] > time[-1]:
        probe = probe[:-1]
    return np.where(np.interp(probe, time, early) > vdd / 2, 1.0, -1.0)


def correction_slope(ps, decisions):
    """Phase change per period against the decisions that act on it.

    A decision reaches the ring half a period after its edge, so the change
    from edge k to k+1 carries half of decision k and half of decision k-1;
    the correction is the sum of the two slopes, and the intercept takes the
    ring's static offset out (the R3 form). Early (+1) must delay div_dly,
    so a sound loop gives a positive slope.
    """
    step = np.diff(ps)
    count = min(step.size, decisions.size)
    if count < 5:
        raise BenchError("only %d periods for the correction fit" % count)
    rows = np.column_stack([np.ones(count - 1), decisions[1:count], decisions[:count - 1]])
    if np.linalg.matrix_rank(rows) < 3:
        raise BenchError("the decisions do not vary enough for the correction fit")
    fit, *_ = np.linalg.lstsq(rows, step[1:count], rcond=None)
    return float(fit[1] + fit[2])


def divider_miscounts(data, vdd, window):
    """Divider periods over the window that are neither N nor N+1 DCO periods."""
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


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
MODES = {"lock": lock, "lock_periods": lock_periods,
         "lock_periods_lsb": lambda env, run_dir: lock_periods(env, run_dir, fine_offset=1)}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: loop_bench.py lock|lock_periods|lock_periods_lsb", file=sys.stderr)
        return 2
    sys.stdout.reconfigure(line_buffering=True)
    try:
        env = environment()
        run_dir = env["SIGNOFF_DIR"]
        write_spiceinit(run_dir, env["osdi"])
        return MODES[argv[1]](env, run_dir)
    except (BenchError, ValueError) as error:
        print("loop_bench: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
