# ============================================================================
# test_model.py  -  behavioural loop model in ngspice
# ============================================================================

import os
import shutil

import numpy as np
import pytest

from parterre import loop_model

pytestmark = pytest.mark.skipif(
    not all(shutil.which(tool) for tool in ("ngspice", "openvaf", "iverilog")),
    reason="ngspice, openvaf and iverilog are needed for the model")

T_REF_PS = 4000.0
KP       = [80e-6, 127.6e-6, 780e-6, 830e-6]
FAST     = 4.0994e9
SLOW     = 3.568e9
INTEGER  = 15 << 16


def forced(tmp_path, start_ps, name):
    """The loop held one way by a start error that the periods cannot correct."""
    return loop_model.lock_run(
        str(tmp_path / name), fast_hz=FAST, slow_hz=SLOW, band=5, fine=296.5, kp=KP,
        dtc_step_s=1.5e-12, gain_word=21333, fcw=INTEGER, shift=10, prop_str=1, 
        acq_periods=0, start_ps=start_ps, periods=16, dither=0)


def expected_step(kp, up):
    """Excess phase a period of the DCO at fine 296 with the line through 296.5."""
    nominal = loop_model.nominal_period_ps(INTEGER)
    slope = (1e12 / SLOW - 1e12 / FAST) / 1023.0
    mean = nominal - 0.5 * slope
    period = mean / (1 + kp / 2) if up else mean / (1 - kp / 2)
    return T_REF_PS * (nominal / period - 1)


def test_forced_decisions_move_by_kp(tmp_path):
    early, early_decisions = forced(tmp_path, -100.0, "early")
    late, late_decisions = forced(tmp_path, +100.0, "late")
    assert early[0] == pytest.approx(-100.0, abs=0.02)
    assert late[0] == pytest.approx(100.0, abs=0.02)
    assert np.all(early_decisions == 1) and np.all(late_decisions == -1)

    # an early edge slows the DCO: the error rises by the down state's step
    assert np.diff(early) == pytest.approx(-expected_step(KP[1], False), abs=2e-3)
    assert np.diff(late) == pytest.approx(-expected_step(KP[1], True), abs=2e-3)

    # the two states differ by Kp times the reference period
    difference = np.mean(np.diff(early)) - np.mean(np.diff(late))
    assert difference == pytest.approx(KP[1] * T_REF_PS, rel=0.01)


def test_lock_bench_presets_settle(tmp_path):
    error, decisions = loop_model.lock_run(
        str(tmp_path / "lock"), fast_hz=FAST, slow_hz=SLOW, band=5, fine=296.533, kp=KP,
        dtc_step_s=1.5047e-12, gain_word=21288, fcw=(15 << 16) | 64512, shift=7, prop_str=1,
        acq_periods=28, start_ps=30.0, periods=59, phase_preset=32768)
    assert error.size == 59 and decisions.size == 59
    assert error[0] == pytest.approx(30.0, abs=0.02)
    assert np.max(np.abs(error[-40:])) < 5.0
    assert np.all(decisions[:15] == -1)

    # the accumulator's wrap is cancelled by the pair: no step near one DCO period
    assert np.max(np.abs(np.diff(error[-40:]))) < 5.0


def test_swapped_step_reverses(tmp_path):
    swapped = [-value for value in KP]
    error, decisions = loop_model.lock_run(
        str(tmp_path / "swapped"), fast_hz=FAST, slow_hz=SLOW, band=5, fine=296.5, kp=swapped,
        dtc_step_s=1.5e-12, gain_word=21333, fcw=INTEGER, shift=10, prop_str=1, 
        acq_periods=0, start_ps=10.0, periods=16, dither=0)
    assert "kp1=-0.0001276" in open(str(tmp_path / "swapped" / "lock.sp")).read()
    assert np.all(decisions == -1)
    assert np.diff(error) == pytest.approx(-expected_step(-KP[1], True), abs=2e-3)

    # a late edge now slows the DCO: Kp times the period against the sound loop
    sound = -expected_step(KP[1], True)
    assert np.mean(np.diff(error)) - sound == pytest.approx(KP[1] * T_REF_PS, rel=0.01)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(loop_model.ModelError, match="not slower"):
        loop_model.tuning_line(3.5e9, 4.1e9, 300, INTEGER, 5)
    with pytest.raises(loop_model.ModelError, match="one value a strength"):
        loop_model.dco_model_line({}, [1e-4] * 3, INTEGER, 0.0)
    with pytest.raises(loop_model.ModelError, match="under 1"):
        loop_model.dco_model_line({}, [1e-4, float("nan"), 1e-4, 1e-4], INTEGER, 0.0)
    with pytest.raises(loop_model.ModelError, match="outside"):
        loop_model.nominal_period_ps(4 << 16)
    with pytest.raises(loop_model.ModelError, match="unknown preset"):
        loop_model.check_presets({"NOPE": 1})
    with pytest.raises(loop_model.ModelError, match="codes needed"):
        loop_model.check_curve(np.arange(100.0))


def test_missing_curve_fails(tmp_path):
    model = loop_model.Model(str(tmp_path / "curve"), {"FCW": INTEGER, "BAND": 5},
                             loop_model.tuning_line(FAST, SLOW, 296.5, INTEGER, 5), KP,
                             loop_model.linear_curve(1.5))
    os.remove(str(tmp_path / "curve" / "dtc_curve.txt"))
    with pytest.raises(loop_model.ModelError):
        model.run("broken", 4)


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("1 2 3\n")
    with pytest.raises(loop_model.ModelError, match="fields"):
        loop_model.read_trace(str(path))
    with pytest.raises(loop_model.ModelError):
        loop_model.read_run(str(tmp_path / "none.txt"), 4)
    with pytest.raises(loop_model.ModelError, match="finite"):
        loop_model.per_period_pwl([0.0, float("nan")])


# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------
def test_noise_sources_seeded_and_scaled():
    first = loop_model.noise_sources("tt", 150, 4096)
    again = loop_model.noise_sources("tt", 150, 4096)
    assert first["wander"] == pytest.approx(again["wander"])
    assert first["wander"] == pytest.approx(first["white"] + first["flicker"])
    assert first["detector_noise"] == pytest.approx(loop_model.gaussian(301, 4096, 1.032))
    half = loop_model.noise_sources("tt", 150, 4096, wander_scale=0.5)
    assert half["wander"] == pytest.approx(0.5 * first["wander"])
    assert half["detector_noise"] == pytest.approx(first["detector_noise"])
    assert np.std(first["white"]) == pytest.approx(0.1194, rel=0.05)


def test_noise_sources_take_each_corner_size():
    sizes = {corner: loop_model.noise_sources(corner, 1, 8192) for corner in
             ("tt", "ss_hot", "ff_cold")}
    assert np.std(sizes["ss_hot"]["white"]) == pytest.approx(0.1830, rel=0.05)
    assert np.std(sizes["ff_cold"]["white"]) == pytest.approx(0.0809, rel=0.05)
    assert np.std(sizes["ss_hot"]["detector_noise"]) == pytest.approx(1.480, rel=0.05)
    assert np.std(sizes["ff_cold"]["detector_noise"]) == pytest.approx(0.844, rel=0.05)

    # the flicker sections carry a slow part that the white wander lacks
    slow = lambda values: (np.std(np.convolve(values, np.ones(256) / 256, "valid"))
                           / np.std(values))
    assert slow(sizes["tt"]["flicker"]) > 4 * slow(sizes["tt"]["white"])
