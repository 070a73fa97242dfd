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
    """A ring of 120 ps at band 0, 24 ps a band more, 35.4 fs a fine LSB,
    whose 4 GHz line sits in band 5, and an ideal pair of 1.3 ps."""
    fast = 120e-12 + 24e-12 * 5
    fit = np.array([0.0, 24e-12, 120e-12])
    line = {"band": 5, "fast": 1.0 / fast, "slow": 1.0 / (fast + 1023 * SLOPE_PS * 1e-12)}
    curve = model_bench.loop_model.linear_curve(1.3)
    return {"band_fit": fit, "fine_slope": SLOPE_PS * 1e-12, "lines": {"3996": line},
            "kp": {1: KP_HOLD, "gear": 1220e-6}, "kp_hertz": 4e9, "curve": curve,
            "step": 1.3e-12, "divider_delay": 17e-12, "detector_delay": 54e-12,
            "supply_shift": 0.08}


def test_transfer_gains_of_a_known_ring(tmp_path, monkeypatch):
    # the fitted phase a decision and a fine LSB follow from Kp and the slope
    monkeypatch.setattr(model_bench, "SETTINGS", (("3996", 15, 64512),))
    monkeypatch.setattr(model_bench, "TRANSFER_PERIODS", 2048)
    blocks = ring_blocks()
    setup = model_bench.control_setup(blocks)
    run_setup = model_bench.transfer_setup(blocks, setup, 15, 64512)
    noise = model_bench.loop_model.noise_sources("tt", 1, run_setup["periods"] + 2)
    run = model_bench.model_control.run(
        str(tmp_path), "transfer", run_setup["parameters"], setup["fast_ps"],
        setup["slope_ps"], blocks["curve"], [run_setup["slot"]], 0, [], noise["wander"],
        noise["detector_noise"], run_setup["periods"], 54.0)
    assert run["edges"] is not None
    target = model_bench.target_hz(run_setup["slot"]["word"])
    figures = model_bench.transfer_figures(run["edges"], target, noise["wander"])
    kp = KP_HOLD * target / 4e9
    assert figures["phase_step"] == pytest.approx(-kp * 4000.0 / 2, rel=0.05)
    assert figures["fine_step"] == pytest.approx(-4000.0 * SLOPE_PS / (1e12 / target),
                                                 rel=0.05)
    assert figures["strengths"] == [1] or figures["strengths"] == [1, "gear"]
    assert figures["bandwidth"] > 0.5e6
