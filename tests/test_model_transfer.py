# ============================================================================
# test_model_transfer.py  -  jitter transfer on the control top
# ============================================================================

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402

pytestmark = pytest.mark.skipif(
    not all(shutil.which(tool) for tool in ("ngspice", "iverilog")),
    reason="ngspice and iverilog are needed for the control model")

KP_HOLD = 134e-6
PERIOD_PS = 250.0                # the 4 GHz band at its fine preset
SLOPE_PS = 0.0354                # a fine LSB


def ring_blocks():
    """The ring at tt (periods at fine 0 of 119.6, 239.73 and 498.74 ps in
    bands 0, 5 and 15, 35.4 fs a fine LSB), its 4 GHz line in band 5, and an
    ideal pair of 1.3 ps."""
    fit = np.polyfit([0.0, 5.0, 15.0], [119.6e-12, 239.73e-12, 498.74e-12], 2)
    fast = 239.73e-12
    line = {"band": 5, "fast": 1.0 / fast, "slow": 1.0 / (fast + 1023 * SLOPE_PS * 1e-12)}
    curve = model_bench.loop_model.linear_curve(1.3)
    return {"band_fit": fit, "fine_slope": SLOPE_PS * 1e-12, "lines": {"3996": line},
            "kp": {**{code: KP_HOLD * (1.25 ** (code - 1)) for code in range(8)},
                   "gear": 1100e-6}, "kp_hertz": 4e9, "count_strength": 0, "curve": curve,
            "step": 1.3e-12, "divider_delay": 17e-12, "detector_delay": 54e-12,
            "supply_shift": 0.08}


def test_transfer_gains_of_a_known_ring(tmp_path, monkeypatch):
    # the fitted phase a decision and a fine LSB follow from Kp and the slope
    monkeypatch.setattr(model_bench, "SETTINGS", (("3996", 15, 64512),))
    monkeypatch.setattr(model_bench, "TRANSFER_PERIODS", 2048)
    blocks = ring_blocks()
    setup = model_bench.control_setup(blocks)
    run_setup = model_bench.transfer_setup(blocks, setup, 15, 64512)

    # the tracker's band step matched to the ring, so that a band change
    # after the cold start lands in lock
    step = (setup["fast_ps"][5] - setup["fast_ps"][4]) / setup["slope_ps"][5]
    run_setup["parameters"]["BAND_STEP_WORD"] = int(round(step))
    noise = model_bench.loop_model.noise_sources("tt", 1, run_setup["periods"] + 2, 0.25)
    run = model_bench.model_control.run(
        str(tmp_path), "transfer", run_setup["parameters"], setup["fast_ps"],
        setup["slope_ps"], blocks["curve"], [run_setup["slot"]], 0, [], noise["wander"],
        noise["detector_noise"], run_setup["periods"], 54.0)
    assert run["edges"] is not None
    target = model_bench.target_hz(run_setup["slot"]["word"])
    figures = model_bench.transfer_figures(run["edges"], target, noise["wander"])
    kp = blocks["kp"][figures["strength"]]
    assert figures["phase_step"] == pytest.approx(-kp * 4000.0 / 2, rel=0.05)
    assert figures["fine_step"] == pytest.approx(-4000.0 * SLOPE_PS / (1e12 / target),
                                                 rel=0.05)
    assert figures["strengths"] == [figures["strength"]]
    assert figures["bandwidth"] > 0.5e6
