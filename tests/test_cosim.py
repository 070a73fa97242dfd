# ============================================================================
# test_cosim.py  -  compilation of the logic for d_cosim
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from parterre import cosim

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ROOT / "build" / "kit_cells.sp"
MODELS = Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")
OSDI = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")


def test_compiles_with_presets(tmp_path):
    model = cosim.compile_logic({"FCW": cosim.fcw_word(15, 64512), "DTC_GAIN": 22879}, tmp_path)
    design = tmp_path / cosim.DESIGN_FILE
    assert Path(model) == tmp_path / cosim.MODEL_FILE
    assert design.is_file()
    text = Path(model).read_text()
    assert f".model {cosim.MODEL_NAME} d_cosim" in text
    assert f'sim_args=["{design}"]' in text
    assert "delay=5e-12" in text


@pytest.mark.parametrize("presets, message", [
    ({"GAIN": 100}, "unknown preset"),
    ({"SHIFT": 11}, "outside"),
    ({"FCW": cosim.fcw_word(7, 0)}, "outside"),
    ({"BAND": -1}, "outside"),
    ({"FINE_PRESET": 2.5}, "integer"),
    ({"PROP_STR": True}, "integer"),
])
def test_bad_preset_fails(tmp_path, presets, message):
    with pytest.raises(cosim.CosimError, match=message):
        cosim.compile_logic(presets, tmp_path)
    assert not (tmp_path / cosim.MODEL_FILE).exists()


def test_missing_tool_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="not found"):
        cosim.compile_logic({}, tmp_path, iverilog="iverilog-not-installed")


def test_command_line(tmp_path, capsys):
    assert cosim.main([str(tmp_path), "FCW=0x0FFC00", "SHIFT=7"]) == 0
    assert capsys.readouterr().out.strip() == str(tmp_path / cosim.MODEL_FILE)
    assert cosim.main([str(tmp_path), "SHIFT"]) == 1
    assert cosim.main([str(tmp_path), "SHIFT=seven"]) == 1
    assert "no integer value" in capsys.readouterr().err


# The reset values distinguish the bit order of every bus: code_r = 256
# (100000000), code_d = 255 (011111111) and mod = 15 (01111) at N = 15 + 63/64.
def test_logic_io_reset_values(tmp_path):
    for needed in (KIT_CELLS, MODELS, OSDI):
        assert needed.is_file(), f"{needed} is missing (make build/kit_cells.sp builds the kit cells)"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model = cosim.compile_logic({"FCW": cosim.fcw_word(15, 64512)}, tmp_path)
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    probes = ["code_r8", "code_r0", "code_d8", "code_d0", "mod4", "mod3", "mod0"]
    deck = f"""logic_io reset test
.include {MODELS}
.temp 25
.param vdd=0.7 wire_cap=0.15e-15
.include {KIT_CELLS}
.include {model}
.include {ROOT / "spice" / "fine_drivers.sp"}
.include {ROOT / "spice" / "logic_io.sp"}
vdd vdd 0 {{vdd}}
vclk clk_ref 0 0
vrst rst_b 0 pwl(0 0 20p 0 40p {{vdd}})
xrst 0 vdd rst_b rst_n INVx1_ASAP7_75t_L
vearly early 0 0
xlogic vdd 0 clk_ref rst_n early
+ band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ fine_dither prop_str2 prop_str1 prop_str0 gear code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ mod4 mod3 mod2 mod1 mod0 logic_io
.control
set num_threads=1
tran 1p 150p
{chr(10).join(f'let {p}_end = v({p})[length(time) - 1]' for p in probes)}
{chr(10).join(f'echo "{p} = $&{p}_end"' for p in probes)}
.endc
.end
"""
    (tmp_path / "reset.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "reset.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    levels = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in probes:
            levels[name] = float(value)
    assert set(levels) == set(probes), result.stdout[-2000:] + result.stderr[-2000:]
    high = {"code_r8", "code_d0", "mod3", "mod0"}
    for name, volts in levels.items():
        if name in high:
            assert volts > 0.6, f"{name} = {volts} V"
        else:
            assert volts < 0.1, f"{name} = {volts} V"


def test_compiles_model_top(tmp_path):
    reals = {"T_FAST_PS": 228.5, "T_SLOW_PS": 261.1, "KP1": 1.2e-4}
    model = cosim.compile_logic({"FCW": cosim.fcw_word(15, 64512)}, tmp_path, reals=reals)
    assert Path(model).is_file()
    assert (tmp_path / cosim.DESIGN_FILE).is_file()


@pytest.mark.parametrize("reals, message", [
    ({"T_FAST": 228.5}, "unknown model value"),
    ({"KP1": -1e-4}, "outside"),
    ({"KP1": "1e-4"}, "number"),
])
def test_bad_model_value_fails(tmp_path, reals, message):
    with pytest.raises(cosim.CosimError, match=message):
        cosim.compile_logic({}, tmp_path, reals=reals)
