#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  -  reset test of the loop logic in Icarus
# ============================================================================
"""Run the behavioural loop bench of the logic and report its reset check.

The bench fails on any unknown logic output after reset. Only that figure is
printed: the bench closes the loop around behavioural blocks in Verilog, not
around the fitted loop model, and holds no calibration case yet.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
SOURCES = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv", "parterre_logic.sv"]


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print("logic_bench: %s is not installed" % tool, file=sys.stderr)
            return 1
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(run_dir, exist_ok=True)
    design = os.path.join(run_dir, "tb_parterre_loop.vvp")
    sources = [os.path.join(ROOT, "rtl", name) for name in SOURCES]
    sources.append(os.path.join(ROOT, "rtl", "tb", "tb_parterre_loop.sv"))

    compiled = subprocess.run(["iverilog", "-g2012", "-o", design] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print("logic_bench: iverilog failed\n" + compiled.stdout + compiled.stderr,
              file=sys.stderr)
        return 1
    result = subprocess.run(["vvp", "-n", design], capture_output=True, text=True)
    with open(os.path.join(run_dir, "tb_parterre_loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)

    unknown = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    if unknown is None:
        print("logic_bench: the bench printed no unknown_outputs line", file=sys.stderr)
        return 1
    print("unknown_outputs = %s" % unknown.group(1))
    return 0 if result.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
