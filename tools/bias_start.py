#!/usr/bin/env python3
# ============================================================================
# bias_start.py  -  bias settling from en and current with en low
# ============================================================================
"""python3 tools/bias_start.py CORNER [CORNER ...]"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import numpy as np                                   # noqa: E402

from dtc_ramp_op import corner_header                # noqa: E402
from parterre import measure                         # noqa: E402

EN_RISE   = 10e-9
STOP      = 1.2e-6
TOLERANCE = 1e-3                    # band around the final vbp level
CELLS     = ("bias", "vsdtc")

DECK = """bias start from en
{header}
.include {cells}
.include {kit}
vdd vdd 0 {vdd}
vss vss 0 0
ven_b en_b 0 pwl(0 {vdd} {rise} {vdd} {rise_end} 0)
xdrv_en vss vdd en_b en INVx1_ASAP7_75t_L
vwide wide 0 0
vin in 0 0
xbias vdd vss en vbp_ring vbn_dtc wide bias
xref vdd vss vbn_dtc in 0 0 0 0 0 0 0 0 0 ref_dly vsdtc
xdiv vdd vss vbn_dtc in 0 0 0 0 0 0 0 0 0 div_dly vsdtc
.options method=trap rshunt=1e12 abstol=1e-10 chgtol=1e-16
.control
tran 0.1n {stop} 0 1n
set wr_singlescale
set wr_vecnames
wrdata {edges} v(xref.vbp) v(vbn_dtc) i(vdd)
echo run_complete
quit 0
.endc
.end
"""


def settling(time, level, start, tolerance):
    """Time from start until level stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.size < 3 or time.size != level.size:
        raise ValueError("settling needs matching time and level vectors")
    if not time[0] <= start < time[-1]:
        raise ValueError("start %g s is outside the record" % start)
    outside = np.flatnonzero((np.abs(level - level[-1]) > tolerance) & (time >= start))
    if outside.size == 0:
        return 0.0
    # a level still drifting slowly at the end reads as settled late, so it
    # must hold for the last tenth of the record
    settled = time[min(outside[-1] + 1, time.size - 1)]
    if settled > start + 0.9 * (time[-1] - start):
        raise ValueError("the level has not settled by the end of the record")
    return float(settled - start)


def main():
    corners = sys.argv[1:] or sys.exit(__doc__)
    text = "".join(open(os.path.join(ROOT, "build", "netlist", cell + ".sp")).read()
                   for cell in CELLS)
    for corner in corners:
        header, vdd, _ = corner_header(corner)
        with tempfile.TemporaryDirectory() as work:
            with open(os.path.join(work, ".spiceinit"), "w") as handle:
                handle.write("set num_threads=1\nset ng_nomodcheck\nosdi %s\n"
                             % os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                            "asap7", "models", "osdi", "bsimcmg.osdi"))
            cells = os.path.join(work, "cells.sp")
            with open(cells, "w") as handle:
                handle.write(text)
            deck = os.path.join(work, "start.sp")
            with open(deck, "w") as handle:
                handle.write(DECK.format(header=header, cells=cells, vdd=vdd,
                                         kit=os.path.join(ROOT, "build", "kit_cells.sp"),
                                         rise=EN_RISE, rise_end=EN_RISE + 20e-12, stop=STOP,
                                         edges="start.txt"))
            done = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True,
                                  text=True)
            log = done.stdout + done.stderr
            if done.returncode != 0 or "run_complete" not in log or re.search(
                    r"timestep too small|aborted", log, re.I):
                sys.exit("%s: start run failed\n%s" % (corner, log[-2000:]))
            data = measure.read_wrdata(os.path.join(work, "start.txt"))
        time = data["time"]
        vbp = data["v(xref.vbp)"]
        before = time < EN_RISE
        print("%s: settles in %.1f ns, vbp %.3f V, vbn_dtc %.3f V, %.2f uA with en low, "
              "%.1f uA enabled" % (corner, settling(time, vbp, EN_RISE, TOLERANCE) * 1e9,
                                   vbp[-1], data["v(vbn_dtc)"][-1],
                                   -np.mean(data["i(vdd)"][before]) * 1e6,
                                   -data["i(vdd)"][-1] * 1e6))


if __name__ == "__main__":
    main()
