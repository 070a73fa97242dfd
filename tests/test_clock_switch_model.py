# ============================================================================
# test_clock_switch_model.py  -  status rule of the behavioural clock switch
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "clock_switch_model.sv"
BENCH = ROOT / "tests" / "cases" / "clock_switch_model_tb.sv"

# (status, time in ps) for the requests of the bench. The reference rises at
# 1000 ps and every 4000 ps; a request of the reference is captured at the
# next falling edge once the DCO side has let go (375 ps at 4 GHz), and the
# status follows the rising edge after it by 30 ps.
EXPECTED = [
    (0, 0.0),
    (1, 5030.0),     # reset with the ring stopped
    (0, 21030.0),    # sel rises at 15050
    (1, 37030.0),    # sel falls at 31050
    (0, 49030.0),    # sel rises at 43050
    (1, 61030.0),    # sel falls at 54700, the DCO side misses the edge at 55000
    (0, 73030.0),    # sel rises at 67050; the ring stops at 75050, selected
    (1, 89030.0),    # reset at 83050 clears the stopped ring's enable
]


def run_bench(folder, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    design = folder / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(design)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", str(design)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return [(int(value), float(time))
            for value, time in re.findall(r"^status (\d) (\S+)$", done.stdout, re.M)]


def test_status_follows_the_switch_rule(tmp_path):
    assert run_bench(tmp_path, [MODEL, BENCH]) == EXPECTED


def test_status_on_the_wrong_edge_is_caught(tmp_path):
    # the enable taken on the falling edge moves every report by half a period
    wrong = tmp_path / "clock_switch_model.sv"
    wrong.write_text(MODEL.read_text().replace("always @(posedge clk_ref) en_ref",
                                               "always @(negedge clk_ref) en_ref"))
    assert run_bench(tmp_path, [wrong, BENCH]) != EXPECTED
