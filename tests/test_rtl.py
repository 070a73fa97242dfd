# ============================================================================
# test_rtl.py  -  behavioural loop bench of the logic in Icarus
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv", "parterre_logic.sv"]
BENCH = RTL / "tb" / "tb_parterre_loop.sv"


def run_bench(folder, **parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    design = folder / "loop.vvp"
    command = ["iverilog", "-g2012", "-o", str(design)]
    command += [f"-Ptb_parterre_loop.{name}={value}" for name, value in parameters.items()]
    command += [str(RTL / source) for source in SOURCES] + [str(BENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(design)], capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, figures


# Fractional words 63/64, 1/64 and 10 + 1/64 and an integer word, from both sides
@pytest.mark.parametrize("integer, fraction", [(15, 64512), (8, 1024), (10, 1024), (12, 0)])
@pytest.mark.parametrize("start", [25.0, -25.0])
def test_loop_settles_and_holds(tmp_path, integer, fraction, start):
    result, figures = run_bench(tmp_path, FCW_INT=integer, FCW_FRAC=fraction, START_ERROR_PS=start)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"
    assert float(figures["hold_error_peak_ps"]) <= 4.0
    assert 0.7 * 0.48 < float(figures["correction_ps"]) < 1.3 * 0.48


@pytest.mark.parametrize("lead", [1, 3])
def test_bench_catches_misaligned_residue(tmp_path, lead):
    result, figures = run_bench(tmp_path, MOD_LEAD=lead)
    assert result.returncode != 0
    assert int(figures["failures"]) > 0


# A divider that samples its modulus late in the cycle for the next cycle
# needs one cycle less of residue delay.
@pytest.mark.parametrize("integer, fraction", [(15, 64512), (8, 1024)])
def test_loop_with_late_sampling_divider(tmp_path, integer, fraction):
    result, _ = run_bench(tmp_path, FCW_INT=integer, FCW_FRAC=fraction,
                          MMD_REGISTERED=0, SAMPLE_LEAD=2, MOD_LEAD=1)
    assert result.returncode == 0, result.stdout


# The same divider sampling four DCO periods before the end of its cycle
# samples before the falling-edge launch at N = 8 + 1/64.
@pytest.mark.xfail(strict=True, reason="modulus launch races the divider's sampling point at N = 8")
def test_low_ratio_with_early_modulus_sampling(tmp_path):
    result, _ = run_bench(tmp_path, FCW_INT=8, FCW_FRAC=1024,
                          MMD_REGISTERED=0, SAMPLE_LEAD=4, MOD_LEAD=1)
    assert result.returncode == 0, result.stdout


# Fine LSB above the proportional swing (127 ppm against +-60 ppm), with the
# preset half an LSB from the target: the dither must hold the phase.
DITHER_CASE = dict(FINE_FRACTION=0, FINE_OFFSET=0.5, KF=1.27e-4, KP=0.6e-4,
                   HOLD_PERIODS=512, HOLD_LIMIT_PS=2.0)


def test_dither_holds_half_lsb_residue(tmp_path):
    result, figures = run_bench(tmp_path, DITHER=1, **DITHER_CASE)
    assert result.returncode == 0, result.stdout
    assert float(figures["hold_error_peak_ps"]) <= 2.0


def test_without_dither_half_lsb_residue_ramps(tmp_path):
    with_dither = run_bench(tmp_path, DITHER=1, **DITHER_CASE)[1]
    (tmp_path / "plain").mkdir()
    result, figures = run_bench(tmp_path / "plain", DITHER=0, **DITHER_CASE)
    assert result.returncode != 0
    assert float(figures["hold_error_peak_ps"]) > 1.5 * float(with_dither["hold_error_peak_ps"])


# The logic's map against the map that the benches use
def test_dtc_control_matches_map(tmp_path):
    from parterre import dtc_map
    design = tmp_path / "map.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(design), str(RTL / "dtc_control.sv"),
                               str(RTL / "tb" / "tb_dtc_control.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(design)], capture_output=True, text=True, timeout=60)
    lines = [line.split() for line in result.stdout.splitlines()]
    reset = [line for line in lines if line[:1] == ["reset"]]
    assert reset == [["reset", "256", "255"]]
    rows = [[int(word) for word in line[1:]] for line in lines if line[:1] == ["code"]]
    assert len(rows) == 400
    for gain, residue, code_r, code_d in rows:
        assert (code_r, code_d) == dtc_map.codes(gain, residue), (gain, residue)
    # both ends of the centred range at 3.996 GHz and at full gain
    assert [row[3] for row in rows[:4]] == [172, 339, 0, 511]


# Acquisition gear: 8e-4 of proportional step (+-4e-4) for 24 periods after
# closing from 30 ps, then the band's strength with the dither on
def test_acquisition_gear_settles(tmp_path):
    result, figures = run_bench(tmp_path, KF=1.27e-4, KP=0.6e-4, KP_ACQ=4.0e-4, ACQ_PERIODS=110,
                                START_ERROR_PS=30.0, PERIODS=160, HOLD_PERIODS=40)
    assert result.returncode == 0, result.stdout
    assert float(figures["start_error_ps"]) > 25.0
    assert int(figures["settle_periods"]) <= 20
    assert float(figures["hold_error_peak_ps"]) <= 4.0


# ----------------------------------------------------------------------------
# Control logic: short known answers
# ----------------------------------------------------------------------------
CONTROL = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv", "lms_gain.sv",
           "lock_detector.sv", "ref_watchdog.sv", "band_search.sv", "band_tracking.sv",
           "hop_table.sv", "registers.sv", "sequencer.sv", "gain_cal.sv", "parterre_control.sv"]


def run_unit(folder, sources, bench, *options):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    design = folder / "unit.vvp"
    command = ["iverilog", "-g2012", "-o", str(design), *options]
    command += [str(RTL / source) for source in sources] + [str(RTL / "tb" / bench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(design)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split() for line in result.stdout.splitlines()]


def test_lms_sign(tmp_path):
    lines = run_unit(tmp_path, ["lms_gain.sv"], "tb_lms_gain.sv")
    rows = {line[0]: line[1:] for line in lines if line[0] in ("reset", "mode", "high")}
    assert rows["reset"] == ["20000", "0"]
    modes = [line[1:] for line in lines if line[0] == "mode"]
    # 40 decisions of 8 words each: up when the decision agrees with
    # sign(e - 1/2) of the decided edge, down against it
    assert modes[0] == ["0", "20320", "0"]
    assert modes[1] == ["1", "19680", "0"]
    # a decision paired with the residue one edge off does not raise the gain
    assert int(modes[2][1]) < 20000
    # the gain stops at its limit and flags the failure
    assert rows["high"] == ["21000", "1"]


def test_gray_count_and_slips(tmp_path):
    lines = run_unit(tmp_path, ["lock_detector.sv"], "tb_lock_detector.sv")
    assert not [line for line in lines if line[0] == "gray_step"], "a Gray step changed more than one bit"
    rows = {line[0]: line[1:] for line in lines}
    assert rows["counted"] == ["700"]
    assert rows["locked"] == ["1"]
    assert rows["extra"] == ["0", "1"]
    assert rows["relocked"] == ["1"]
    assert rows["missing"] == ["0", "1"]


def test_gain_cal_steps(tmp_path):
    lines = run_unit(tmp_path, ["gain_cal.sv"], "tb_gain_cal.sv")
    rows = {line[0]: line[1:] for line in lines}
    assert rows["reset"] == ["3"]
    # target 119/1024 with hysteresis 8/1024 on windows of 64 at code 3:
    # up below 111, down above 127, both edges held
    assert rows["follow38"] == ["4", "1"]
    assert rows["follow39"] == ["3", "0"]
    assert rows["follow40"] == ["3", "0"]
    assert rows["follow41"] == ["2", "1"]
    # the next code's Kp brings the estimate into the band
    assert rows["follow38_more"] == ["4", "1"]
    assert rows["follow41_more"] == ["2", "1"]
    # saturation at either end, and no correlation reads as too little gain
    assert rows["follow64"] == ["0", "3"]
    assert rows["follow0"] == ["7", "4"]
    assert rows["follow32"] == ["7", "4"]
    assert rows["lag0"] == ["7", "4"]
    # the amplitude and the frequency word scale the estimate
    assert rows["amplitude2_follow40"] == ["4", "1"]
    assert rows["amplitude2_follow52"] == ["2", "1"]
    assert rows["ratio8_follow40"] == ["4", "1"]
    assert rows["frozen"] == ["3", "0", "0"]
    assert rows["dither_off"] == ["3", "0", "0"]
    assert rows["restarted"] == ["3", "0"]
    assert rows["amplitude_restart"] == ["3", "0"]
    assert rows["loaded"] == ["6", "0"]


def test_drift_flag(tmp_path):
    lines = run_unit(tmp_path, ["lock_detector.sv"], "tb_drift_flag.sv")
    rows = {line[0]: line[1:] for line in lines}
    assert rows["three"] == ["0"]
    # four windows of 32 one way arm it at the end of the fourth
    assert rows["four"] == ["1", "128"]
    assert rows["reversed"] == ["1"]
    assert rows["settled"] == ["0"]
    assert rows["alternating"] == ["0"]
    assert rows["twentynine"] == ["0"]
    assert rows["thirty"] == ["1"]
    assert rows["two"] == ["1"]


# Divider at the reference rate and 2.76 times faster, as in band search
@pytest.mark.parametrize("divider_ps, back_low, back_high", [(4000.0, 8, 12), (1450.0, 20, 30)])
def test_watchdog_count(tmp_path, divider_ps, back_low, back_high):
    lines = run_unit(tmp_path, ["ref_watchdog.sv"], "tb_ref_watchdog.sv",
                     f"-Ptb_ref_watchdog.DIV_PS={divider_ps}")
    rows = {line[0]: line[1:] for line in lines}
    assert rows["unarmed"] == ["0"]
    assert rows["armed"] == ["0"]
    # two synchroniser stages, the comparison and three quiet edges
    assert rows["lost"] == ["1", "flagged", "6"]
    # the flag clears after eight div_out edges that see the reference move
    assert rows["back"][0] == "0"
    assert back_low <= int(rows["back"][2]) <= back_high


def test_register_refusal(tmp_path):
    lines = run_unit(tmp_path, ["registers.sv"], "tb_registers.sv")
    writes = {(int(line[1]), int(line[2])): (int(line[4]), int(line[6]))
              for line in lines if line[0] == "write"}
    flag = 1 << 15
    assert writes[(1, 12)] == (0, 12)
    assert writes[(1, 7)] == (flag | 1, 12)
    assert writes[(3, 6399)] == (flag | 3, 21288)
    assert writes[(3, 6400)] == (0, 6400)
    assert writes[(5, 0xAB)] == (flag | 5, 0x1347)
    assert writes[(4, 8)] == (flag | 4, 3)
    assert writes[(4, 6)] == (0, 6)
    assert writes[(20, 0x200)] == (flag | 20, 0x180)
    assert writes[(20, 0x55)] == (0, 0x55)
    assert writes[(21, 8)] == (flag | 21, 0)
    assert writes[(23, 8)] == (flag | 23, 1)
    assert writes[(23, 3)] == (0, 3)
    # live strength 4, drift flag up, gear down
    assert writes[(22, 1)] == (flag | 22, 0x14)
    assert writes[(9, 2)] == (flag | 9, 0)
    assert writes[(18, 1)] == (flag | 18, 5 * 1024 + 300)
    assert writes[(31, 1)] == (flag | 31, 0)


def test_control_top_compiles_alone(tmp_path):
    design = tmp_path / "top.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(design), "-s", "parterre_control"]
                              + [str(RTL / source) for source in CONTROL],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr


def test_control_top_synthesises(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = tmp_path / "synth.ys"
    script.write_text("read_slang " + " ".join(str(RTL / source) for source in CONTROL)
                      + " --top parterre_control\nsynth -top parterre_control\nstat\n")
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "synth.log"), str(script)],
                            capture_output=True, text=True, timeout=600)
    log = (tmp_path / "synth.log").read_text()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "$_ALDFF" not in log, "a register resets to a value that is not a constant"
    assert re.search(r"^\s+25 ports$", log, re.MULTILINE)
