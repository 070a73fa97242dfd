#!/usr/bin/env python3
# ============================================================================
# dtc_bench.py  -  DTC pair over mismatch seeds, loaded by the detector
# ============================================================================
"""DTC pair bench over fixed mismatch seeds.

    python3 benches/dtc_bench.py [--seeds N | --seed-list A,B,..] [--full-window] [--jobs J]
    python3 benches/dtc_bench.py --span [--jobs J]

The sign-off tool starts it in the project's root with SIGNOFF_CORNER,
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VT_SIGMA
set, and reads the figures that it prints as 'name = number'.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np                                   # noqa: E402

import dtc_post                                      # noqa: E402
from parterre import measure                         # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
SEEDS       = (1, 2, 3, 4)          # the sign-off seeds
F_LOW       = 2.0e9                 # DCO frequencies whose windows are judged
F_HIGH      = 3.996e9
F_SPAN      = (2.0e9, 4.0e9)        # ends of the output range, for the span mode
PERIOD      = dtc_post.PERIOD
FIRST_EDGE  = dtc_post.FIRST_EDGE
EDGE        = "20p"
STEP_MAX    = "20p"
STEP_RETRY  = "10p"                 # largest step of a transient rerun after an abort
CARRIES     = [127, 128, 255, 256, 383, 384]
NOMINAL_CODES = [0, 64, 192, 320, 448, 511] + CARRIES

PAIR_CELL   = "vsdtc"
WIDE_MARK   = "wide"                # every net and instance of the wide branch holds it
MISMATCHED  = ("bias", PAIR_CELL)   # cells whose every device gets an offset


class BenchError(Exception):
    pass


class Aborted(BenchError):
    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
def environment():
    keys = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
            "SIGNOFF_VDD", "SIGNOFF_VT_SIGMA"]
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError("not started by the sign-off tool: %s unset" % ", ".join(missing))
    env = {key: os.environ[key] for key in keys}
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["vt_sigma"] = float(env["SIGNOFF_VT_SIGMA"])
    except ValueError as error:
        raise BenchError("unreadable corner parameter: %s" % error) from None
    if not 0 < env["vt_sigma"] < 0.2:
        raise BenchError("vt_sigma %g V out of range" % env["vt_sigma"])

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    env["osdi"] = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    for path in (env["osdi"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                 os.path.join(ROOT, "build", "kit_cells.sp"),
                 os.path.join(ROOT, "spice", "pddtc.sp")):
        if not os.path.isfile(path):
            raise BenchError("missing input %s" % path)
    return env


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def subcircuits(text):
    """Body lines of every .subckt in a netlist, by name."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = [line]
        elif name is not None:
            cells[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    return cells


FINS = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


def with_offsets(lines, name, rng, vt_sigma):
    """A copy of a subcircuit under a new name, each device with its delvtrand."""
    out = []
    devices = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = name
            line = " ".join(words)
        elif words and words[0][0] in "Nn":
            fins = FINS.search(line)
            if not fins:
                raise BenchError("device without nfin: %s" % line)
            sigma = vt_sigma / math.sqrt(float(fins.group(1)))
            line = "%s delvtrand=%.6e" % (line, sigma * rng.standard_normal())
            devices += 1
        out.append(line)
    if devices == 0:
        raise BenchError("no devices in %s" % name)
    return out, devices


def pair_instances(text):
    """Instance names and cells of spice/pddtc.sp, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    instances = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            instances.append((words[0], words[-1]))
    return joined, instances


def cells_file(env, seed):
    """Netlist of the run: the pair's branches and its bias each with their own offsets."""
    netlist = subcircuits(open(env["SIGNOFF_NETLIST"]).read())
    for name in MISMATCHED + ("bbpd", "ref_buf"):
        if name not in netlist:
            raise BenchError("cell %s missing from %s" % (name, env["SIGNOFF_NETLIST"]))
    pair, instances = pair_instances(open(os.path.join(ROOT, "spice", "pddtc.sp")).read())
    branches = [instance for instance, cell in instances if cell == PAIR_CELL]
    if len(branches) != 2:
        raise BenchError("pddtc holds %d %s branches, expected 2" % (len(branches), PAIR_CELL))

    sigma = env["vt_sigma"] if seed is not None else 0.0
    rng = np.random.default_rng(seed if seed is not None else 0)
    lines = []
    devices = 0
    for instance in branches:
        body, count = with_offsets(netlist[PAIR_CELL], "%s_%s" % (PAIR_CELL, instance),
                                   rng, sigma)
        lines += body
        devices += count
        pair = re.sub(r"^(%s\s.*)\b%s\s*$" % (instance, PAIR_CELL),
                      r"\g<1>%s_%s" % (PAIR_CELL, instance), pair, flags=re.M)
    body, count = with_offsets(netlist["bias"], "bias", rng, sigma)
    lines += body
    devices += count
    for name in ("bbpd", "ref_buf", PAIR_CELL):
        lines += netlist[name]
    return "\n".join(lines) + "\n" + pair + "\n", devices


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def bit_source(name, codes, bit, vdd):
    """PWL input of one code driver, the complement of the bit that its inverter sets."""
    points = []
    previous = None
    for period, code in enumerate(codes):
        level = 0.0 if (code >> bit) & 1 else vdd
        launch = FIRST_EDGE + (period - 0.5) * PERIOD
        if period == 0:
            points.append("0 %g" % level)
        elif level != previous:
            points.append("%.6g %g %.6g %g" % (launch, previous, launch + 20e-12, level))
        previous = level
    return "v%s %s 0 pwl(%s)" % (name, name, " ".join(points))


def code_drivers(codes, vdd):
    lines = []
    for bit in range(9):
        lines.append(bit_source("d_b%d" % bit, codes, bit, vdd))
        lines.append(bit_source("r_b%d" % bit, [511 - code for code in codes], bit, vdd))
        lines.append("xdrv_d%d vss vdd d_b%d code_d%d INVx1_ASAP7_75t_L" % (bit, bit, bit))
        lines.append("xdrv_r%d vss vdd r_b%d code_r%d INVx1_ASAP7_75t_L" % (bit, bit, bit))
    return "\n".join(lines)


def bits(name):
    return " ".join("%s%d" % (name, bit) for bit in reversed(range(9)))


CIRCUIT = """* ============================================================================
* {name}.sp  -  DTC pair {label}, written by dtc_bench.py
* ============================================================================
.include "{header}"
.include "{cells}"
.include "{kit}"

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdtc vdtc 0 {vdd}
vss  vss  0 0

ven_b     en_b     0 0
vnarrow_b narrow_b 0 {vdd}
xdrv_en     vss vdd en_b     en     INVx1_ASAP7_75t_L
xdrv_narrow vss vdd narrow_b narrow INVx1_ASAP7_75t_L
xbias vdtc vss en vbp_ring vbn_dtc narrow bias

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
vref_src ref_src 0 pulse({vdd} 0 {first} {edge} {edge} {half} {period})
xref_drv vss vdd ref_src ref_raw INVx1_ASAP7_75t_L
xref_buf vdd vss ref_raw ref_in ref_buf
xretime  vss vdd ref_in clk_retime INVx2_ASAP7_75t_L

vdiv_src div_src 0 pulse(0 {vdd} {first} {edge} {edge} {half} {period})
xdiv_drv1 vss vdd div_src div_mid INVx1_ASAP7_75t_L
xdiv_drv2 vss vdd div_mid div_in  INVx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Codes, launched on the falling reference edge
* ----------------------------------------------------------------------------
{codes}

* ----------------------------------------------------------------------------
* DTC pair
* ----------------------------------------------------------------------------
xdtc vdtc vss vbn_dtc ref_in div_in
+ {code_r}
+ {code_d}
+ ref_dly div_dly pddtc
{wide}
* rshunt gives the open bottom plates of the bank a DC path. With the default
* abstol the detector's decision fails to converge at any step above 2 ps, so
* abstol and chgtol are those of the loop deck.
.options method=trap rshunt=1e12 abstol=1e-10 chgtol=1e-16
"""

WIDE = """
* ----------------------------------------------------------------------------
* Wide branch
* ----------------------------------------------------------------------------
* One branch with dtc_wide set spans the whole 500 ps alone, for the INL of a
* single branch.
vwide_b wide_b 0 0
xdrv_wide  vss vdd wide_b wide INVx1_ASAP7_75t_L
xbias_wide vdd vss en vbp_ring_wide vbn_wide wide bias
vwide_src wide_src 0 pulse(0 {vdd} {first} {edge} {edge} {half} {period})
xwide_drv1 vss vdd wide_src wide_mid INVx1_ASAP7_75t_L
xwide_drv2 vss vdd wide_mid wide_in  INVx2_ASAP7_75t_L
xwide vdd vss vbn_wide wide_in
+ {code_d}
+ wide_dly {cell}
"""

# detector instances: name, inputs, outputs
DETECTORS = [("xbbpd", "ref_dly div_dly", "early prop_up prop_dn")]
WIDE_DETECTOR = ("xbbpd_wide", "wide_in wide_dly", "early_wide up_wide dn_wide")

OPERATING_POINT = """
.control
op
print all
echo run_complete
quit 0
.endc
.end
"""

DETECTOR_ALONE = """detector operating point, {label}
.include "{header}"
.include "{cells}"
vdd vdd 0 {vdd}
vss vss 0 0
vref_dly ref_dly 0 {ref_dly}
vdiv_dly div_dly 0 {div_dly}
vclk clk_retime 0 {clk_retime}
xbbpd vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd
.options rshunt=1e12
.control
op
print all
echo run_complete
quit 0
.endc
.end
"""

TRANSIENT = """
* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
{detectors}

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* From the default start the operating point of the whole deck fails at
* ff_cold, so it starts from those of the pair and of the detector, computed
* apart. A uic start would leave the internal nodes of every device at 0 V,
* and the delays would then drift by several ps over the first periods.
.include "{initial}"

.control
tran 1p {stop} 0 {step}
if length(time) < 2
  echo "dtc: transient produced no points"
  quit 1
end
if time[length(time)-1] < {stop} - 1e-12
  echo "dtc: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata {edges} {vectors}
echo run_complete
quit 0
.endc
.end
"""


def circuit(env, name, label, cells, codes, wide):
    fields = dict(name=name, label=label, header=env["SIGNOFF_HEADER"], cells=cells,
                  kit=os.path.join(ROOT, "build", "kit_cells.sp"), vdd=env["SIGNOFF_VDD"],
                  first="%gn" % (FIRST_EDGE * 1e9), edge=EDGE,
                  half="%gp" % (PERIOD / 2 * 1e12 - 20), period="%gn" % (PERIOD * 1e9),
                  codes=code_drivers(codes, env["vdd"]), code_r=bits("code_r"),
                  code_d=bits("code_d"), wide="")
    if wide:
        fields["wide"] = WIDE.format(cell=PAIR_CELL, **fields)
    return CIRCUIT.format(**fields)


def node_voltages(log):
    """Node voltages that 'print all' wrote after an operating point."""
    values = {}
    for line in open(log, errors="replace"):
        match = re.match(r"^\s*([A-Za-z0-9_.#]+) = ([-+0-9.eE]+)\s*$", line)
        if match and "#" not in match.group(1):
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise BenchError("no node voltages in %s" % log)
    return values


def nodeset_lines(values):
    return "\n".join(".nodeset v(%s)=%.9e" % (node, value)
                      for node, value in sorted(values.items()))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|simulation interrupted"
                   r"|^error|\berror:|fatal|cannot|could not|no such|singular matrix)",
                   re.I | re.M)


STOPPED = re.compile(r"(timestep too small|simulation\(s\) aborted|transient stopped early)",
                     re.I)


def ngspice(run_dir, name, text):
    """Run one deck in batch mode; return its CPU seconds, or raise unless it ran to its end."""
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["bash", "-c", 'TIMEFORMAT="cpu %U %S"; time ngspice -b "$0"',
                               path], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    cpu = log_cpu(text)
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal or "run_complete" not in text:
        reason = fatal.group(0) if fatal else "exit %d" % done.returncode
        message = "%s failed (%s); see %s" % (name, reason, log)
        if cpu is not None and STOPPED.search(text):
            raise Aborted(message, cpu)
        raise BenchError(message)
    if cpu is None:
        raise BenchError("%s: no CPU time in %s" % (name, log))
    return cpu


def log_cpu(text):
    """CPU seconds of the last run that a log gives, or None."""
    found = re.findall(r"^cpu ([0-9.]+) ([0-9.]+)$", text, re.M)
    return float(found[-1][0]) + float(found[-1][1]) if found else None


def write_spiceinit(run_dir, osdi):
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nosdi %s\n" % osdi)


def pair_operating_point(run_dir, name, label, body, nodesets):
    """Operating point of the pair, its bias and its drivers, and its CPU seconds.

    At tt, 0.735 V and -40 °C with passives at +15 % the operating point
    failed through every stepping, and with vntol at 10 uV it converged. A
    failed point is therefore found at that tolerance first, and then again
    at the deck's own from those voltages.
    """
    title = "dtc pair operating point, %s\n" % label
    try:
        cpu = ngspice(run_dir, name + "_op", title + body + nodesets + OPERATING_POINT)
    except BenchError:
        failed = os.path.join(run_dir, name + "_op_failed.log")
        os.replace(os.path.join(run_dir, name + "_op.log"), failed)
        cpu = log_cpu(open(failed, errors="replace").read()) or 0.0
        cpu += ngspice(run_dir, name + "_op_loose", title + body + nodesets
                       + ".options vntol=1e-5\n" + OPERATING_POINT)
        loose = node_voltages(os.path.join(run_dir, name + "_op_loose.log"))
        cpu += ngspice(run_dir, name + "_op", title + body + nodeset_lines(loose) + "\n"
                       + OPERATING_POINT)
        print("dtc: %s operating point found from one at vntol 10 uV" % name, file=sys.stderr)
    return cpu, node_voltages(os.path.join(run_dir, name + "_op.log"))


def at_rail(value, vdd):
    """A logic level within a tenth of the supply of a rail, moved onto it."""
    if value < 0.1 * vdd:
        return 0.0
    if value > 0.9 * vdd:
        return vdd
    return value


def run(env, name, label, seed, codes, wide=False, guess=None):
    """Simulate one schedule of codes; return the edges file, CPU seconds, offset count
    and the operating point of the pair."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(run_dir, exist_ok=True)
    write_spiceinit(run_dir, env["osdi"])
    cells, devices = cells_file(env, seed)
    cells_path = os.path.join(run_dir, name + "_cells.sp")
    with open(cells_path, "w") as handle:
        handle.write(cells)
    body = circuit(env, name, label, cells_path, codes, wide)

    # operating point of the pair, then of the detector at its input levels
    # Some seeds give no operating point at ff_cold from the default start, so a
    # seed starts from the node voltages of the mismatch-free pair.
    nodesets = nodeset_lines(guess) + "\n" if guess else ""
    cpu, pair = pair_operating_point(run_dir, name, label, body, nodesets)
    for node in ("ref_dly", "div_dly", "clk_retime"):
        if node not in pair:
            raise BenchError("%s_op: no voltage for %s" % (name, node))
    # The inputs are taken at the rails. At ss and -40 °C the detector's
    # operating point failed with its two inputs a nanovolt apart above 0 V.
    cpu += ngspice(run_dir, name + "_bbpd_op", DETECTOR_ALONE.format(
        label=label, header=env["SIGNOFF_HEADER"], cells=cells_path, vdd=env["SIGNOFF_VDD"],
        **{node: at_rail(pair[node], env["vdd"]) for node in ("ref_dly", "div_dly",
                                                               "clk_retime")}))
    alone = node_voltages(os.path.join(run_dir, name + "_bbpd_op.log"))

    detectors = DETECTORS + ([WIDE_DETECTOR] if wide else [])
    initial = dict(pair)
    lines = []
    for instance, inputs, outputs in detectors:
        lines.append("%s vdd vss %s clk_retime %s bbpd" % (instance, inputs, outputs))
        renames = dict(zip(DETECTORS[0][2].split(), outputs.split()))
        for node, value in alone.items():
            if node.startswith("xbbpd."):
                initial[instance + node[len("xbbpd"):]] = value
            elif node in renames:
                initial[renames[node]] = value
    initial_path = os.path.join(run_dir, name + "_nodeset.sp")
    with open(initial_path, "w") as handle:
        handle.write(nodeset_lines(initial) + "\n")

    vectors = "v(ref_in) v(ref_dly) v(div_in) v(div_dly) v(vdtc) i(vdtc)"
    if wide:
        vectors += " v(wide_in) v(wide_dly)"
    # A 20 ps step occasionally fails to converge through an edge, and the
    # same deck then runs at 10 ps. Both runs count in the CPU time.
    for step in (STEP_MAX, STEP_RETRY):
        deck = "dtc pair, %s\n%s%s" % (label, body, TRANSIENT.format(
            detectors="\n".join(lines), initial=initial_path, step=step,
            stop="%.6g" % (FIRST_EDGE + len(codes) * PERIOD - 0.5e-9),
            edges=name + "_edges.txt", vectors=vectors))
        try:
            cpu += ngspice(run_dir, name, deck)
            break
        except Aborted as error:
            if step == STEP_RETRY:
                raise
            cpu += error.cpu
            os.replace(os.path.join(run_dir, name + ".log"),
                       os.path.join(run_dir, name + "_aborted.log"))
            print("dtc: %s aborted at a %s step, rerun at %s" % (name, step, STEP_RETRY),
                  file=sys.stderr)
    return os.path.join(run_dir, name + "_edges.txt"), cpu, devices, pair


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------
def seed_codes(low, high, inner):
    """Static codes of a seed run: the ends of both windows, the carries and the full scale."""
    # both codes of each large carry hold the steps where the INL turns
    return sorted(set([0, low, high, inner[0], inner[1], 192, 320, 511] + CARRIES))


def dynamic_codes(low, high):
    """Codes changed every period: eight and nine bits at once, then the wrap jump."""
    return [256, 255, high, low]


# ----------------------------------------------------------------------------
# Every code of a part's own window
# ----------------------------------------------------------------------------
WINDOW_FIGURES = ("own_step_ps", "own_gain_word", "own_window_low", "own_window_high",
                  "window_inl_ps")


def full_window(env, seed, data, codes, static_count, guess):
    """Sweep every code of the window that the part's own gain gives at 2.0 GHz."""
    own = dtc_post.own_plan(data, codes, static_count, F_LOW)
    low, high = own["window"]
    sweep = dtc_post.schedule(dtc_post.window_codes(low, high))
    path, cpu, _, _ = run(env, "seed%d_window" % seed, "seed %d, codes %d to %d at %s"
                          % (seed, low, high, env["SIGNOFF_CORNER"]), seed, sweep, guess=guess)
    swept = dtc_post.read_run(path, sweep)
    return {"own_step_ps": own["step"] * 1e12, "own_gain_word": own["gain_word"],
            "own_window_low": low, "own_window_high": high,
            "window_inl_ps": dtc_post.full_window_inl(swept, sweep, low, high) * 1e12,
            "window_cpu_s": cpu}


# ----------------------------------------------------------------------------
# Span mode
# ----------------------------------------------------------------------------
def span_bench(env, seeds, jobs):
    """Range of the mismatch-free pair and of each seed, codes 0 and 511 alone.

    The gain words are those of the mean step over the full range: at the
    lowest frequency from the least range, at the highest from the greatest.
    """
    corner = env["SIGNOFF_CORNER"]
    codes = dtc_post.schedule(dtc_post.SPAN_CODES)
    path, total_cpu, _, operating = run(env, "span_nominal", "mismatch-free span at %s"
                                        % corner, None, codes)
    nominal = dtc_post.span_range(dtc_post.read_run(path, codes), codes)

    def one(seed):
        path, cpu, _, _ = run(env, "span_seed%d" % seed, "seed %d span at %s" % (seed, corner),
                              seed, codes, guess=operating)
        return seed, dtc_post.span_range(dtc_post.read_run(path, codes), codes), cpu

    ranges = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for seed, span, cpu in pool.map(one, seeds):
            ranges[seed] = span
            total_cpu += cpu
    print("dtc: %s span, %.1f s CPU in %d runs" % (corner, total_cpu, 1 + len(seeds)),
          file=sys.stderr)
    measure.print_figure("nominal_range_ps", nominal * 1e12)
    for seed in sorted(ranges):
        measure.print_figure("seed%d_range_ps" % seed, ranges[seed] * 1e12)
    least, greatest = min(ranges.values()), max(ranges.values())
    measure.print_figure("range_ps", least * 1e12)
    measure.print_figure("range_max_ps", greatest * 1e12)
    low, high = F_SPAN
    measure.print_figure("range_gain_%.0f" % (low / 1e6),
                         dtc_post.range_gain_word(1 / low, least))
    measure.print_figure("range_gain_%.0f" % (high / 1e6),
                         dtc_post.range_gain_word(1 / high, greatest))
    measure.print_figure("cpu_s", total_cpu)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="DTC pair over mismatch seeds")
    parser.add_argument("--seeds", type=int,
                        help="run seeds 1 to N in place of the sign-off set")
    parser.add_argument("--seed-list", help="run these seeds, comma separated")
    parser.add_argument("--full-window", action="store_true",
                        help="also sweep every code of each part's own 2.0 GHz window")
    parser.add_argument("--span", action="store_true",
                        help="only the range of the mismatch-free pair and of each seed")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()
    if args.span and args.full_window:
        parser.error("--span and --full-window exclude each other")
    if args.seeds is not None and args.seed_list is not None:
        parser.error("--seeds and --seed-list exclude each other")
    if args.seed_list is not None:
        try:
            seeds = [int(word) for word in args.seed_list.split(",")]
        except ValueError:
            parser.error("unreadable seed list %r" % args.seed_list)
        if any(seed < 1 for seed in seeds) or len(set(seeds)) != len(seeds):
            parser.error("seeds must be distinct and positive")
    else:
        seeds = list(SEEDS) if args.seeds is None else list(range(1, args.seeds + 1))
    if not seeds:
        parser.error("at least one seed is needed")

    try:
        env = environment()
        if args.span:
            span_bench(env, seeds, args.jobs)
            return
        corner = env["SIGNOFF_CORNER"]
        total_cpu = 0.0

        # step and windows from the mismatch-free pair
        codes = dtc_post.schedule(sorted(NOMINAL_CODES))
        path, cpu, _, operating = run(env, "nominal", "mismatch-free sweep at %s" % corner,
                                      None, codes, wide=True)
        guess = {node: value for node, value in operating.items() if WIDE_MARK not in node}
        total_cpu += cpu
        nominal = dtc_post.read_run(path, codes, wide=True)
        step = dtc_post.code_step(nominal, F_LOW)
        plan = dtc_post.map_plan(step, (F_LOW, F_HIGH))
        low, high = plan[F_LOW]["window"]
        inner = plan[F_HIGH]["window"]
        inl_branch = dtc_post.branch_inl(nominal)
        measure.print_figure("step_ps", step * 1e12)
        for frequency in (F_LOW, F_HIGH):
            tag = "%.0f" % (frequency / 1e6)
            measure.print_figure("gain_word_%s" % tag, plan[frequency]["gain_word"])
            measure.print_figure("window_low_%s" % tag, plan[frequency]["window"][0])
            measure.print_figure("window_high_%s" % tag, plan[frequency]["window"][1])
        measure.print_figure("inl_branch_ps", inl_branch * 1e12)
        print("dtc: nominal run %.1f s CPU" % cpu, file=sys.stderr)

        # seeds
        static = seed_codes(low, high, inner)
        codes = dtc_post.schedule(static, dynamic_codes(low, high))

        def one(seed):
            path, cpu, devices, _ = run(env, "seed%d" % seed, "seed %d at %s" % (seed, corner),
                                        seed, codes, guess=guess)
            data = dtc_post.read_run(path, codes)
            figures = dtc_post.seed_figures(data, codes, len(static), plan, F_LOW, F_HIGH)
            if args.full_window:
                figures.update(full_window(env, seed, data, codes, len(static), guess))
                cpu += figures.pop("window_cpu_s")
            figures["cpu_s"] = cpu
            return seed, figures, devices

        results = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for seed, figures, devices in pool.map(one, seeds):
                total_cpu += figures["cpu_s"]
                results.append((seed, figures))
                print("dtc: seed %d, %d devices with offsets, %.1f s CPU"
                      % (seed, devices, figures["cpu_s"]), file=sys.stderr)
    except (BenchError, ValueError) as error:
        sys.exit("dtc_bench: %s" % error)
    print("dtc: %s, %.1f s CPU in %d runs" % (corner, total_cpu, 1 + len(seeds)),
          file=sys.stderr)

    for seed, figures in results:
        for key in ("inl_pp_ps", "inl_high_ps", "range_ps", "step_ps", "dynamic_error_ps"):
            measure.print_figure("seed%d_%s" % (seed, key), figures[key])
        for key in WINDOW_FIGURES if args.full_window else ():
            measure.print_figure("seed%d_%s" % (seed, key), figures[key])
    worst = dtc_post.worst(results)
    worst["inl_ratio"] = worst["inl_pp_ps"] / (inl_branch * 1e12)
    for name in ("inl_pp_ps", "inl_high_ps", "range_ps", "inl_ratio", "dynamic_error_ps",
                 "power_mw"):
        measure.print_figure(name, worst[name])
    measure.print_figure("cpu_s", total_cpu)


if __name__ == "__main__":
    main()
