#!/usr/bin/env python3
# ============================================================================
# dtc_ramp_op.py  -  DTC ramp current over seeds from operating points
# ============================================================================
"""Estimate each seed's DTC range from operating points of its ramp mirrors.

    python3 tools/dtc_ramp_op.py --corner ff_cold --seeds 64 [--size bias.N5=nfin:64]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np                                   # noqa: E402

import dtc_bench                                     # noqa: E402

CELLS    = ("bias", "vsdtc", "bbpd", "ref_buf")
BRANCHES = ("xref", "xdiv")
MIRROR   = ("N3", "N4", "N5")       # branch nmos, pmos diode and ramp source
TRIP     = ("N10", "N11")           # inverter that senses x
SOURCE_V = 0.2                      # ramp source drain, near the middle of the ramp


# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------
def corner_header(name):
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "parterre.limits.toml"), "rb"))
    for corner in limits["corner"]:
        if corner["name"] == name:
            break
    else:
        raise SystemExit("no corner %s" % name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["* %s" % name,
             ".include %s/asap7/models/ngspice/7nm_%s.pm" % (pdk, corner["process"].upper()),
             ".option reltol=1e-4", ".temp %g" % corner["temp"],
             ".param vdd=%g" % corner["vdd"]]
    lines += [".param %s=%g" % item for item in corner["params"].items()]
    return "\n".join(lines) + "\n", corner["vdd"], corner["params"]["vt_sigma"]


def resized(text, sizes):
    """The netlist with CELL.DEVICE=nfin:N,l:L changes applied."""
    for key, change in sizes:
        cell, device = key.split(".")
        body = re.search(r"^\.subckt %s .*?^\.ends" % cell, text, re.M | re.S)
        if not body:
            raise SystemExit("no cell %s" % cell)
        block = body.group(0)
        line = re.search(r"^%s .*$" % device, block, re.M)
        if not line:
            raise SystemExit("no device %s in %s" % (device, cell))
        new = line.group(0)
        for part in change.split(","):
            name, value = part.split(":")
            if name == "value":
                new = re.sub(r"'[^']*'", value, new, count=1)
            else:
                new = re.sub(r"\b%s=\S+" % name, "%s=%s" % (name, value), new)
        block = block.replace(line.group(0), new)
        text = text.replace(body.group(0), block)
    return text


def device_lines(cells, cell):
    """Device lines of one subcircuit of the offset netlist, by device name."""
    body = re.search(r"^\.subckt %s .*?^\.ends" % cell, cells, re.M | re.S).group(0)
    return {line.split()[0]: line for line in body.splitlines() if line[:1] == "N"}


def only_offsets(cells, keep):
    """The offset netlist with every offset outside keep set to zero."""
    out = []
    cell = None
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = "vsdtc" if words[1].startswith("vsdtc") else words[1]
        if line[:1] == "N" and "%s.%s" % (cell, words[0]) not in keep:
            line = re.sub(r"delvtrand=\S+", "delvtrand=0", line)
        out.append(line)
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(header, cells_path, cells, vdd, guess=None):
    lines = ["dtc ramp current", header, ".include %s" % cells_path,
             "vdd vdd 0 %g" % vdd, "vss vss 0 0", "ven en 0 %g" % vdd, "vwide wide 0 0",
             "xbias vdd vss en vbp_ring vbn_dtc wide bias"]
    for branch in BRANCHES:
        devices = device_lines(cells, "vsdtc_%s" % branch)
        renames = {"vbp": "vbp_" + branch, "src": "src_" + branch, "x": "thr_" + branch,
                   "thr": "thr_" + branch}
        for name in MIRROR + TRIP:
            words = devices[name].split()
            words[0] = "%s_%s" % (name, branch)
            words[1:5] = [renames.get(node, node) for node in words[1:5]]
            lines.append(" ".join(words))
        lines.append("vsrc_%s src_%s 0 %g" % (branch, branch, SOURCE_V))
    if guess:
        lines += [".nodeset v(%s)=%.9e" % item for item in sorted(guess.items())]
    lines += [".options rshunt=1e12", ".control", "op", "print all",
              "print " + " ".join("i(vsrc_%s) v(thr_%s)" % (branch, branch)
                                  for branch in BRANCHES),
              "echo run_complete", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(work, text):
    path = os.path.join(work, "ramp.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "run_complete" not in output:
        raise SystemExit("operating point failed:\n" + output[-2000:])
    values = {}
    for name, value in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        values[name.lower()] = float(value)
    out = []
    for branch in BRANCHES:
        current = values["i(vsrc_%s)" % branch]
        trip = values["v(thr_%s)" % branch]
        if not current > 0:
            raise SystemExit("no ramp current in %s: %s" % (branch, values))
        out.append((current, trip))
    nodes = {name: value for name, value in values.items()
             if "(" not in name and "#" not in name}
    return out, nodes


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--seeds", type=int, default=64)
    parser.add_argument("--size", action="append", default=[],
                        help="CELL.DEVICE=nfin:N,l:L or CELL.DEVICE=value:'R'")
    parser.add_argument("--offsets-on", help="keep the offsets of these CELL.DEVICE only")
    parser.add_argument("--list", action="store_true", help="print every seed")
    args = parser.parse_args()
    sizes = [item.split("=", 1) for item in args.size]

    header, vdd, vt_sigma = corner_header(args.corner)
    text = "".join(open(os.path.join(ROOT, "build", "netlist", cell + ".sp")).read()
                   for cell in CELLS)
    text = resized(text, sizes)
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nosdi %s\n"
                         % os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                        "asap7", "models", "osdi", "bsimcmg.osdi"))
        netlist = os.path.join(work, "cells.sp")
        with open(netlist, "w") as handle:
            handle.write(text)
        env = {"SIGNOFF_NETLIST": netlist, "vt_sigma": vt_sigma}
        results = {}
        guess = None
        for seed in [None] + list(range(1, args.seeds + 1)):
            cells, _ = dtc_bench.cells_file(env, seed)
            if args.offsets_on:
                cells = only_offsets(cells, args.offsets_on.split(","))
            cells_path = os.path.join(work, "seed.sp")
            with open(cells_path, "w") as handle:
                handle.write(cells)
            # a seed starts from the mismatch-free point, since the default start
            # can land on a point with amperes through the ramp source
            results[seed], nodes = operating_point(work, deck(header, cells_path, cells, vdd,
                                                              guess))
            guess = guess or nodes

    (current0, trip0), _ = results[None]
    print("%s: mismatch-free ramp current %.1f uA, trip %.3f V"
          % (args.corner, current0 * 1e6, trip0))
    factors, logs = [], []
    for seed in range(1, args.seeds + 1):
        branch = [(trip / current) / (trip0 / current0) for current, trip in results[seed]]
        factors.append(float(np.mean(branch)))
        logs += [math.log(current / current0) for current, _ in results[seed]]
        if args.list:
            print("seed %2d  factor %.3f  branches %.3f %.3f" % (seed, factors[-1], *branch))
    order = np.argsort(factors)
    print("sigma ln(I) %.3f, factor least %.3f (seed %d), mean %.3f, 5 %% point %.3f"
          % (np.std(logs), factors[order[0]], order[0] + 1, np.mean(factors),
             np.percentile(factors, 5)))
    print("lowest seeds: " + ", ".join("%d (%.3f)" % (index + 1, factors[index])
                                       for index in order[:6]))


if __name__ == "__main__":
    main()
