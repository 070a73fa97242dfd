#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  -  loops of the logic around the behavioural model, in Icarus
# ============================================================================
"""Run the logic benches in Icarus and print their figures.

Two testbenches run: rtl/tb/tb_parterre_loop.sv closes the loop core
(parterre_logic) around its own model, and rtl/tb/tb_parterre_control.sv runs
each case of CASES on parterre_control around rtl/tb/analog_model.sv. The
bench prints failures (failed checks over every run), cal_fail_cases (cases
that must end in cal_fail and did) and unknown_outputs (ports of either top
unknown after reset). A run that prints no figures, or garbled ones, stops the
bench with an error and no figures.

Model of the analog blocks (tt, from the dco, dtc and lock benches):

    f      = 9.27 GHz * (1 + 1.65 * dv)
             / (1 + 0.25251 * band + 3.29e-4 * (fine + fine_dither))
             * (1 +- Kp / 2)
    Kp     = 45 * 1.25^prop_str ppm (45 to 215 ppm), 800 ppm while gear is
             high, the same in every band; the logic's calibration is given
             the same ladder
    band   = 767.5 fine LSBs (the logic assumes 768), overlap 25 %
    fine   = about 139 ppm in band 5 at 3.996 GHz (band 5: 4.10 to 3.57 GHz)
    wander = white, 0.3 ps rms a reference period (0.6 ps in the _w06
             cases), seed 6789
    DTC    = 60 ps + code * s / 2 on each branch, s = 1.56 ps a code of x
             (4 % above the 1.50 ps of the dtc bench, for the LMS to find)
    BBPD   = 1.1 ps rms Gaussian timing noise, seed 12345, retimed on the
             falling reference edge; prop_freeze holds the pair
    divider= registered: the word at div_out edge k sets edge k+1 to k+2
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORE_SOURCES = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv"]
LOOP_SOURCES = CORE_SOURCES + ["parterre_logic.sv"]
CONTROL_SOURCES = CORE_SOURCES + [
    "lms_gain.sv", "lock_detector.sv", "ref_watchdog.sv", "band_search.sv",
    "band_tracking.sv", "hop_table.sv", "registers.sv", "sequencer.sv",
    "gain_cal.sv", "parterre_control.sv"]

# Cases of tb_parterre_control, in run order
CASES = [
    "registers", "cold_start", "calibrate_k1", "calibrate_k31", "calibrate_k32",
    "calibrate_k33", "hops", "reference_loss", "dco_offset", "supply_ramp",
    "supply_ramp_low", "gain_map_w03", "gain_map_w06", "gain_cal_w03", "gain_cal_w06",
    "gain_cal_frozen", "cal_fail_slow_dtc", "cal_fail_dtc_sign"]

# Cases in which calibration cannot succeed
CAL_FAIL_CASES = ("cal_fail_slow_dtc", "cal_fail_dtc_sign")


# Every case is limited by counts of reference periods; this only catches a hang
RUN_LIMIT = 300


class BenchError(Exception):
    pass


def figure(text, name, source):
    """Integer figure NAME = VALUE, which must appear exactly once."""
    found = re.findall(r"^%s = (.*)$" % re.escape(name), text, re.MULTILINE)
    if not found:
        raise BenchError("%s printed no %s line" % (source, name))
    if len(found) > 1:
        raise BenchError("%s printed %d %s lines" % (source, len(found), name))
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError("%s printed %s = %r, not a count" % (source, name, value))
    return int(value)


def parse_run(text, source, case=None):
    """Figures of one testbench run, checked against its summary line."""
    if case is not None:
        printed = re.findall(r"^case = (\S+)$", text, re.MULTILINE)
        if printed != [case]:
            raise BenchError("%s ran case %s, not %s" % (source, printed or "none", case))
    result = {name: figure(text, name, source) for name in ("failures", "unknown_outputs")}
    if case is not None:
        result["cal_fail"] = figure(text, "cal_fail", source)
        if result["cal_fail"] not in (0, 1):
            raise BenchError("%s printed cal_fail = %d" % (source, result["cal_fail"]))
    summary = re.findall(r"^(\d+) PASS, (\d+) FAIL$", text, re.MULTILINE)
    if len(summary) != 1:
        raise BenchError("%s printed no PASS and FAIL summary" % source)
    if int(summary[0][1]) != result["failures"]:
        raise BenchError("%s counts %s failures in its summary and %d in its figure"
                         % (source, summary[0][1], result["failures"]))
    result["failed"] = re.findall(r"^FAIL  (.*)$", text, re.MULTILINE)
    return result


def compile_bench(sources, bench, design):
    command = ["iverilog", "-g2012", "-o", design] + sources + [bench]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(design):
        raise BenchError("iverilog failed on %s:\n%s%s"
                         % (os.path.basename(bench), compiled.stdout, compiled.stderr))


def run(design, arguments, log_path, expect_finish=True):
    try:
        result = subprocess.run(["vvp", "-n", design] + arguments, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError("vvp %s ran past %d s" % (" ".join(arguments), RUN_LIMIT)) from None
    text = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    if expect_finish and result.returncode != 0:
        raise BenchError("vvp %s stopped with code %d (log %s)"
                         % (" ".join(arguments), result.returncode, log_path))
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print("logic_bench: %s is not installed" % tool, file=sys.stderr)
            return 1
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(run_dir, exist_ok=True)
    rtl = os.path.join(ROOT, "rtl")

    try:
        # Loop core around its own model; it ends in $fatal on a failed check
        loop_design = os.path.join(run_dir, "tb_parterre_loop.vvp")
        compile_bench([os.path.join(rtl, name) for name in LOOP_SOURCES],
                      os.path.join(rtl, "tb", "tb_parterre_loop.sv"), loop_design)
        text = run(loop_design, [], os.path.join(run_dir, "tb_parterre_loop.log"),
                   expect_finish=False)
        runs = {"loop_core": parse_run(text, "tb_parterre_loop")}

        # parterre_control around the analog model, one run a case
        control_design = os.path.join(run_dir, "tb_parterre_control.vvp")
        compile_bench([os.path.join(rtl, name) for name in CONTROL_SOURCES]
                      + [os.path.join(ROOT, "model", "clock_switch_model.sv"),
                         os.path.join(rtl, "tb", "analog_model.sv")],
                      os.path.join(rtl, "tb", "tb_parterre_control.sv"), control_design)
        for case in CASES:
            text = run(control_design, ["+case=" + case],
                       os.path.join(run_dir, "control_%s.log" % case))
            runs[case] = parse_run(text, "case " + case, case)
    except BenchError as error:
        print("logic_bench: %s" % error, file=sys.stderr)
        return 1

    failures = sum(result["failures"] for result in runs.values())
    unknown = sum(result["unknown_outputs"] for result in runs.values())
    cal_fail_cases = sum(runs[case]["cal_fail"] for case in CAL_FAIL_CASES)

    with open(os.path.join(run_dir, "logic_bench.log"), "w") as handle:
        for name, result in runs.items():
            handle.write("%-18s failures %d, unknown outputs %d\n"
                         % (name, result["failures"], result["unknown_outputs"]))
            for check in result["failed"]:
                handle.write("    FAIL  %s\n" % check)
    for name, result in runs.items():
        for check in result["failed"]:
            print("logic_bench: %s: FAIL %s" % (name, check), file=sys.stderr)

    print("failures = %d" % failures)
    print("cal_fail_cases = %d" % cal_fail_cases)
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
