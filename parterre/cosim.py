# ============================================================================
# cosim.py  -  parterre_logic compiled for ngspice d_cosim
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv", "parterre_logic.sv"]
MODEL_SOURCES = ["dco_divider.sv", "loop_model_top.sv"]

MODEL_NAME = "parterre_logic_cosim"
MODEL_FILE = "parterre_logic_model.sp"
DESIGN_FILE = "parterre_logic.vvp"

# Output delay of d_cosim, which defaults to 1 ns
OUTPUT_DELAY = 5e-12

# Preset name, bit width, lowest and highest value
PRESETS = {
    "BAND":        (5, 0, 31),
    "FINE_PRESET": (10, 0, 1023),
    "FINE_FRACTION": (10, 0, 1023),
    "DITHER":      (1, 0, 1),
    "ACQ_PERIODS": (12, 0, 4095),
    "PHASE_PRESET": (16, 0, 65535),
    "DTC_GAIN":    (16, 0, 65535),
    "FCW":         (21, 8 << 16, (31 << 16) | 0xFFFF),
    "PROP_STR":    (3, 0, 7),
    "SHIFT":       (4, 0, 10),
    "MOD_LEAD":    (None, 0, 3),
}


class CosimError(RuntimeError):
    pass


def fcw_word(integer, fraction):
    """Frequency word from the integer part and a fraction in 1/65536."""
    return (int(integer) << 16) | int(fraction)


def check_presets(presets):
    checked = {}
    for name, value in presets.items():
        if name not in PRESETS:
            raise CosimError(f"unknown preset {name!r}; known: {', '.join(PRESETS)}")
        if isinstance(value, bool) or not isinstance(value, int):
            raise CosimError(f"preset {name} must be an integer, not {value!r}")
        width, low, high = PRESETS[name]
        if not low <= value <= high:
            raise CosimError(f"preset {name} = {value} is outside {low} to {high}")
        checked[name] = value
    return checked


# Real parameters of the behavioural DCO and divider, in ps or relative
MODEL_REALS = ("T_FAST_PS", "T_SLOW_PS", "KP0", "KP1", "KP2", "KP3", "START_PS")


def check_reals(reals):
    checked = {}
    for name, value in reals.items():
        if name not in MODEL_REALS:
            raise CosimError(f"unknown model value {name!r}; known: {', '.join(MODEL_REALS)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CosimError(f"model value {name} must be a number, not {value!r}")
        if not 0 < value < 1e6:
            raise CosimError(f"model value {name} = {value} is outside 0 to 1e6")
        checked[name] = float(value)
    return checked


def compile_logic(presets, folder, iverilog="iverilog", reals=None):
    """Compile parterre_logic with the given presets into folder.

    Returns the path of the model file that a deck includes ahead of
    spice/logic_io.sp. The compiled design lies beside it. With reals, the
    top is loop_model_top, the logic with the behavioural DCO and divider of
    model/, and reals sets its model values.
    """
    checked = check_presets(presets)
    model_values = check_reals(reals) if reals is not None else None
    tool = shutil.which(iverilog)
    if tool is None:
        raise CosimError(f"{iverilog} not found on PATH; Icarus Verilog is needed for d_cosim")

    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    design = os.path.join(folder, DESIGN_FILE)
    top = "parterre_logic" if model_values is None else "loop_model_top"
    command = [tool, "-g2012", "-o", design, "-s", top]
    for name, value in sorted(checked.items()):
        command.append(f"-P{top}.{name}={value}")
    for name, value in sorted((model_values or {}).items()):
        command.append(f"-P{top}.{name}={value!r}")
    command += [os.path.join(ROOT, "rtl", source) for source in SOURCES]
    if model_values is not None:
        command += [os.path.join(ROOT, "model", source) for source in MODEL_SOURCES]

    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(design):
        raise CosimError("iverilog failed:\n" + result.stdout + result.stderr)

    # ngspice reads the quoted path as written, so it must hold no quote
    if '"' in design:
        raise CosimError(f"path {design!r} holds a double quote")
    model = os.path.join(folder, MODEL_FILE)
    with open(model, "w") as handle:
        handle.write(f"* {MODEL_FILE}  -  written by parterre/cosim.py\n")
        handle.write(f'.model {MODEL_NAME} d_cosim simulation="ivlng"\n')
        handle.write(f'+ sim_args=["{design}"] delay={OUTPUT_DELAY:g}\n')
    return model


def parse_preset(text):
    name, separator, value = text.partition("=")
    if not separator:
        raise CosimError(f"preset {text!r} is not NAME=VALUE")
    try:
        number = int(value, 0)
    except ValueError:
        raise CosimError(f"preset {text!r} has no integer value") from None
    return name, number


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile parterre_logic for d_cosim.")
    parser.add_argument("folder", help="output folder for the design and its model file")
    parser.add_argument("presets", nargs="*", help="NAME=VALUE, e.g. FCW=0x0FFC00")
    arguments = parser.parse_args(argv)
    try:
        presets = dict(parse_preset(text) for text in arguments.presets)
        print(compile_logic(presets, arguments.folder))
    except CosimError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
