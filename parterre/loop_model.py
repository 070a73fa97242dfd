# ============================================================================
# loop_model.py  -  behavioural loop model in ngspice
# ============================================================================

import os
import re
import resource
import shutil
import subprocess

import numpy as np

from parterre import cosim, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F_REF      = 250e6
T_REF_PS   = 4000.0
FIRST_RISE = 500.0                  # ps, first reference edge
RESET_PWL  = "0 1 30p 1 40p 0 100p 0 110p 1"

LOGIC_SOURCES = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv",
                 "parterre_logic.sv"]
MODEL_SOURCES = ["model_edges.sv", "model_loop_top.sv"]
TOP           = "model_loop_top"
COSIM_NAME    = "model_loop_cosim"
CODES         = 512
OUTPUT_DELAY  = 5e-12               # d_cosim output delay
STEP_MAX_PS   = 500.0               # the model needs about ten points a period


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Fitted blocks
# ----------------------------------------------------------------------------
def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, got {value!r}")
    return value


def _step(name, value):
    """A proportional step: any finite value under 1, so that a step of the wrong
    sign (swapped controls) runs and shows itself in the loop."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value) or abs(value) >= 1:
        raise ModelError(f"{name} must be finite and under 1 in size, got {value!r}")
    return value


def nominal_period_ps(fcw):
    """DCO period of the setting, T_ref over N."""
    word = int(fcw)
    if not (8 << 16) <= word < (32 << 16):
        raise ModelError(f"frequency word {word:#x} is outside N = 8 to 32")
    return T_REF_PS * 65536.0 / word


def tuning_line(fast_hz, slow_hz, fine, fcw, band):
    """Period linear in the fine code, through the setting's period at fine.

    The fine preset is the fractional code at which the counted mean
    frequency meets the target, so the line passes through it with the
    slope of the band's two ends.
    """
    fast_ps = 1e12 / _positive("fast_hz", fast_hz)
    slow_ps = 1e12 / _positive("slow_hz", slow_hz)
    if slow_ps <= fast_ps:
        raise ModelError(f"fine 1023 ({slow_hz:.6g} Hz) is not slower than fine 0 "
                         f"({fast_hz:.6g} Hz)")
    fine = float(fine)
    if not 0 <= fine <= 1023:
        raise ModelError(f"fine preset {fine} is outside 0 to 1023")
    slope = (slow_ps - fast_ps) / 1023.0
    return {"band_ref": int(band), "t_fast": nominal_period_ps(fcw) - slope * fine,
            "t_band": 0.0, "t_band2": 0.0, "t_fine": slope, "t_fine_band": 0.0}


def linear_curve(step_ps):
    """Differential delay of an ideal pair against x, centred on 255.5."""
    step_ps = _positive("dtc step", step_ps)
    return step_ps * (np.arange(CODES) - 255.5)


def check_curve(curve):
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (CODES,):
        raise ModelError(f"DTC curve has shape {curve.shape}, {CODES} codes needed")
    if not np.all(np.isfinite(curve)):
        raise ModelError("DTC curve holds a non-finite value")
    if curve[-1] <= curve[0]:
        raise ModelError("DTC curve does not rise with x")
    return curve


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def compile_dco(folder):
    tool = shutil.which("openvaf")
    if tool is None:
        raise ModelError("openvaf not found on PATH")
    target = os.path.join(folder, "parterre_dco.osdi")
    done = subprocess.run([tool, os.path.join(ROOT, "model", "parterre_dco.va"), "-o", target],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(target):
        raise ModelError("openvaf failed:\n" + done.stdout + done.stderr)
    return target


PRESETS = dict(cosim.PRESETS, ACQ_SHIFT=(4, 0, 10))


def check_presets(presets):
    checked = {}
    for name, value in presets.items():
        if name not in PRESETS:
            raise ModelError(f"unknown preset {name!r}; known: {', '.join(PRESETS)}")
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ModelError(f"preset {name} must be an integer, not {value!r}")
        width, low, high = PRESETS[name]
        if not low <= value <= high:
            raise ModelError(f"preset {name} = {value} is outside {low} to {high}")
        checked[name] = int(value)
    return checked


def compile_logic(folder, presets, offset_ps=0.0):
    """Compile parterre_logic with its presets under the model's top."""
    checked = check_presets(presets)
    tool = shutil.which("iverilog")
    if tool is None:
        raise ModelError("iverilog not found on PATH")
    design = os.path.join(folder, "model_loop.vvp")
    command = [tool, "-g2012", "-o", design, "-s", TOP]
    command += [f"-P{TOP}.{name}={value}" for name, value in sorted(checked.items())]
    command += [f"-P{TOP}.T_REF_PS={T_REF_PS!r}", f"-P{TOP}.OFFSET_PS={float(offset_ps)!r}"]
    command += [os.path.join(ROOT, "rtl", name) for name in LOGIC_SOURCES]
    command += [os.path.join(ROOT, "model", name) for name in MODEL_SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(design):
        raise ModelError("iverilog failed:\n" + done.stdout + done.stderr)
    if '"' in design:
        raise ModelError(f"path {design!r} holds a double quote")
    path = os.path.join(folder, "model_loop_cosim.sp")
    with open(path, "w") as handle:
        handle.write(f'.model {COSIM_NAME} d_cosim simulation="ivlng"\n')
        handle.write(f'+ sim_args=["{design}"] delay={OUTPUT_DELAY:g}\n')
    return path


def write_curve(folder, curve):
    with open(os.path.join(folder, "dtc_curve.txt"), "w") as handle:
        handle.write("".join("%.5f\n" % value for value in check_curve(curve)))


def per_period_pwl(values, start_ps=FIRST_RISE - T_REF_PS / 2):
    """PWL text of one value a reference period, stepping on the falling edges.

    Value k holds from the falling edge before reference edge k to the one
    after it, so the detector samples it at edge k.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("a per-period source needs a finite 1-D sequence")
    points = ["0 %.6g" % values[0]]
    for k in range(1, values.size):
        edge = start_ps + k * T_REF_PS
        points.append("%.3fp %.6g %.3fp %.6g" % (edge, values[k - 1], edge + 1.0, values[k]))
    return "pwl(%s)" % " ".join(points)


def gaussian(seed, count, sigma):
    """A fixed-seed Gaussian sequence."""
    return np.random.default_rng(int(seed)).normal(0.0, float(sigma), int(count))


# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------
def noise_sources(corner, seed, count, wander_scale=1.0):
    """Seeded wander (ps a reference period) and detector noise (ps) of a corner.

    The sizes are the noise budget's at the corner: the ring's white wander
    with its flicker sections, and the detector-side floor. Seed s draws the
    wander from 2s and the detector noise from 2s + 1, so a run keeps its
    sequences when the sizes change.
    """
    from parterre import noise_budget
    if corner not in noise_budget.CORNER_WANDER:
        raise ModelError(f"no noise sizes for corner {corner!r}")
    if not np.isfinite(wander_scale) or wander_scale < 0:
        raise ModelError(f"wander scale {wander_scale!r} must be zero or positive")
    wander, white, flicker = noise_budget.corner_wander(2 * seed, int(count), corner)
    floor = noise_budget.CORNER_WANDER[corner]["detector_ps"]
    return {"wander": wander * float(wander_scale), "white": white * float(wander_scale),
            "flicker": flicker * float(wander_scale),
            "detector_noise": gaussian(2 * seed + 1, count, floor)}


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------
KP_NAMES = ("kp0", "kp1", "kp2", "kp3")


def dco_model_line(tuning, kp, fcw, x_start):
    if len(kp) != 4:
        raise ModelError(f"Kp needs one value a strength, got {len(kp)}")
    values = dict(tuning)
    values.update({name: _step(name, value) for name, value in zip(KP_NAMES, kp)})
    values.update({"t_nominal": nominal_period_ps(fcw), "t_ref": T_REF_PS,
                   "x_start": float(x_start)})
    text = " ".join("%s=%.10g" % item for item in sorted(values.items()))
    return ".model parterre_dco_fit parterre_dco " + text


def deck(name, tuning, kp, fcw, x_start, periods, detector_delay_ps,
         wander=None, detector_noise=None, ref_phase=None):
    stop = FIRST_RISE + (periods + 0.75) * T_REF_PS
    sources = {"wander": wander, "detector_noise": detector_noise, "ref_phase": ref_phase}
    lines = ["* parterre loop model, %s" % name,
             '.include "%s"' % os.path.join(ROOT, "spice", "loop_options.sp"),
             '.include "%s"' % os.path.join(ROOT, "model", "loop_model.sp"),
             '.include "model_loop_cosim.sp"',
             dco_model_line(tuning, kp, fcw, x_start),
             ".model model_sample d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0",
             "+ rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15",
             "+ set_load=1e-15 reset_load=1e-15",
             ".model model_retime d_dff clk_delay=%.4ge-12 set_delay=1e-12 reset_delay=1e-12"
             % detector_delay_ps,
             "+ ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15",
             "+ set_load=1e-15 reset_load=1e-15",
             "vclk clk 0 pulse(0 1 %.3fp 1p 1p %.3fp %.3fp)"
             % (FIRST_RISE - 1.0, T_REF_PS / 2 - 1.0, T_REF_PS),
             "vrst rst 0 pwl(%s)" % RESET_PWL]
    for node, values in sources.items():
        if values is None:
            lines.append("v%s %s 0 0" % (node, node))
        else:
            if len(values) < periods + 1:
                raise ModelError(f"{node}: {len(values)} values for {periods + 1} edges")
            lines.append("v%s %s 0 %s" % (node, node, per_period_pwl(values)))
    lines += ["xloop clk rst wander detector_noise ref_phase x error up loop_model",
              ".control",
              "save v(x) v(error) v(up)",
              "tran 1p %.3fp 0 %.1fp uic" % (stop, STEP_MAX_PS),
              "set wr_singlescale", "set wr_vecnames",
              "wrdata %s.txt v(x) v(error) v(up)" % name,
              "rusage all",
              "echo run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|simulation interrupted"
                   r"|^error|\berror:|fatal|cannot|could not|no such|model_edges:)",
                   re.I | re.M)


def write_spiceinit(folder, osdi):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write("set xtrtol=100\n")
        handle.write("osdi %s\n" % osdi)


def ngspice(folder, name, text):
    """Run one deck; return its CPU seconds, or raise unless it ran to its end."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = open(log, errors="replace").read()
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal or "run_complete" not in text:
        reason = fatal.group(0) if fatal else "exit %d" % done.returncode
        raise ModelError("%s failed (%s); see %s" % (name, reason, log))
    if "Override trtol to 100" not in text:
        raise ModelError("%s ran without xtrtol 100 (no 'Override trtol' in %s)" % (name, log))
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def edge_times(periods):
    """Reference edges as the digital clock sees them, ps."""
    return FIRST_RISE + 0.5 + np.arange(periods + 1) * T_REF_PS


def read_run(path, periods):
    """Detector error (ps), excess time (ps) and decisions at every reference edge."""
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise ModelError(str(error)) from None
    for key in ("time", "v(x)", "v(error)"):
        if key not in data:
            raise ModelError(f"{path}: no column {key}")
    time = data["time"] * 1e12
    edges = edge_times(periods)
    if time[-1] < edges[-1]:
        raise ModelError(f"{path}: the run ends at {time[-1]:.0f} ps, before edge "
                         f"{periods} at {edges[-1]:.0f} ps")
    error = np.interp(edges, time, data["v(error)"])
    excess = np.interp(edges, time, data["v(x)"])
    decisions = np.where(error < 0, 1.0, -1.0)
    return {"error": error, "x": excess, "decisions": decisions, "edges": edges}


class Model:
    """One compiled model loop in a run folder."""

    def __init__(self, folder, presets, tuning, kp, curve, detector_delay_ps=20.0,
                 offset_ps=0.0):
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        self.presets = dict(presets)
        if "FCW" not in self.presets:
            raise ModelError("presets need the frequency word FCW")
        self.tuning = dict(tuning)
        self.kp = [float(value) for value in kp]
        self.detector_delay_ps = float(detector_delay_ps)
        write_spiceinit(self.folder, compile_dco(self.folder))
        write_curve(self.folder, curve)
        compile_logic(self.folder, self.presets, offset_ps)
        self.cpu = 0.0
        self.periods_run = 0

    def run(self, name, periods, x_start=0.0, **sources):
        text = deck(name, self.tuning, self.kp, self.presets["FCW"], x_start, periods,
                    self.detector_delay_ps, **sources)
        self.cpu += ngspice(self.folder, name, text)
        self.periods_run += periods
        result = read_run(os.path.join(self.folder, name + ".txt"), periods)
        result["trace"] = read_trace(os.path.join(self.folder, "edges.txt"))
        return result

    def aligned(self, name, periods, start_ps, first_edge, passes=4, tolerance=0.01,
                **sources):
        """Run with the excess time set so that edge first_edge sees start_ps.

        With noise on, the decisions before the edge change from pass to pass,
        so a noisy run is aligned only to within a few proportional steps.
        """
        x_start = 0.0
        for attempt in range(passes):
            probe = self.run("%s_align%d" % (name, attempt), first_edge + 1, x_start,
                             **sources)
            miss = probe["error"][first_edge] - start_ps
            if abs(miss) < tolerance:
                break
            x_start += miss
        else:
            raise ModelError(f"{name}: the start error missed by {miss:.3f} ps "
                             f"after {passes} passes")
        result = self.run(name, periods, x_start, **sources)
        result["x_start"] = x_start
        return result


def read_trace(path):
    """Per-edge words of the logic as the model's edges saw them."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if len(fields) != 10:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, 10 expected")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ModelError(f"{path}: empty")
    names = ("index", "count", "mod", "code_r", "code_d", "fine", "prop_str", "early",
             "pair_ps", "edge_ps")
    table = np.array(rows).T
    return dict(zip(names, table))


# ----------------------------------------------------------------------------
# Lock bench comparison
# ----------------------------------------------------------------------------
def hold_and_gear(kp_hold, kp_gear=None):
    """The model ring's four steps: the hold strength's at index 1, the gear's at 3.

    The model tops drive index 1 whatever the hold code and index 3 while the
    gear is on; the other two take the hold step. Without a gear the hold
    step stands at index 3 too.
    """
    hold = _positive("kp_hold", kp_hold)
    gear = hold if kp_gear is None else _positive("kp_gear", kp_gear)
    return [hold, hold, hold, gear]


def lock_run(run_dir, fast_hz, slow_hz, band, fine, kp, dtc_step_s, gain_word, fcw, shift,
             prop_str, acq_periods, start_ps, periods, acq_shift=None,
             phase_preset=0, first_edge=5, detector_delay_ps=20.0, dither=1):
    """The model loop on parterre_logic with the lock bench's presets.

    fast_hz and slow_hz are the counted frequencies of the preset band at fine
    0 and 1023, fine the fractional preset that meets the target, kp the
    model ring's four steps (f_up - f_down over the mean, hold_and_gear), and
    dtc_step_s the pair's step a code of x. Returns the detector error in ps
    and the decision (+1 early) of each of periods edges from first_edge on,
    where the error is start_ps. dither = 0 turns off the fine code's
    delta-sigma modulator, for cases with a known answer.
    """
    code = int(np.floor(fine))
    presets = {"BAND": int(band), "FINE_PRESET": code,
               "FINE_FRACTION": int(round((fine - code) * 1024)) % 1024,
               "DITHER": int(dither), "PROP_STR": int(prop_str),
               "ACQ_PERIODS": int(acq_periods), "SHIFT": int(shift),
               "PHASE_PRESET": int(phase_preset), "FCW": int(fcw),
               "DTC_GAIN": int(gain_word)}
    if acq_shift is not None:
        presets["ACQ_SHIFT"] = int(acq_shift)
    tuning = tuning_line(fast_hz, slow_hz, fine, fcw, band)
    curve = linear_curve(_positive("dtc_step_s", dtc_step_s) * 1e12)
    model = Model(run_dir, presets, tuning, kp, curve, detector_delay_ps)
    result = model.aligned("lock", first_edge + periods, float(start_ps), first_edge)
    error = result["error"][first_edge:first_edge + periods]
    decisions = result["decisions"][first_edge:first_edge + periods]
    return error, decisions
