# ============================================================================
# model_control.py  -  loop model around the control logic
# ============================================================================

import os
import re
import resource
import shutil
import subprocess

import numpy as np

from parterre import loop_model

ROOT = loop_model.ROOT

T_REF_PS      = loop_model.T_REF_PS
F_REF         = loop_model.F_REF
FIRST_RISE    = loop_model.FIRST_RISE
RESET_PWL     = loop_model.RESET_PWL
TOP           = "model_control_top"
COSIM_NAME    = "model_control_cosim"
OUTPUT_DELAY  = 5e-12
STEP_MAX_PS   = T_REF_PS
BANDS         = 32
SLOTS         = 8
SWEEP_WORDS   = 64
CONTROL_SOURCES = ["fcw_accumulator.sv", "dtc_control.sv", "loop_integrator.sv",
                   "lms_gain.sv", "lock_detector.sv", "ref_watchdog.sv", "band_search.sv",
                   "band_tracking.sv", "hop_table.sv", "registers.sv", "sequencer.sv",
                   "gain_cal.sv", "parterre_control.sv"]
TOP_SOURCES   = ["clock_switch_model.sv", "control_top.sv"]

LOCK_STATE    = 6                  # the sequencer's LOCK and RUN
RUN_STATE     = 7

# Frequency figures
WINDOW        = 8                  # reference periods in each mean frequency
TOLERANCE     = 1e-3               # settled: within 0.1 %
LOSS_SPAN_PS  = 20e6               # drift judged over 20 us after the loss


class ControlError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Ring over every band
# ----------------------------------------------------------------------------
def band_periods(band_fit, fine_slope, lines, kp_scale):
    """Mean period at fine 0 and a fine LSB's period step for every band, ps.

    band_fit is the quadratic of the period at fine 0 against band and
    fine_slope the slope in band 0, both in seconds and counted with the pair
    up at strength 1. lines maps each measured band to its counted frequencies
    at fine 0 and 1023. The table passes exactly through the measured lines,
    its residual from the quadratic and the slope being interpolated over the
    bands between them. kp_scale(f) is the strength-1 Kp at frequency f, by
    which every count is moved down to the pair's mean.
    """
    if len(band_fit) != 3 or not np.all(np.isfinite(band_fit)):
        raise ControlError("band fit needs three finite coefficients")
    if not np.isfinite(fine_slope) or fine_slope <= 0:
        raise ControlError(f"fine slope {fine_slope!r} must be positive")
    bands = np.arange(BANDS, dtype=float)
    points = {0: (0.0, float(fine_slope))}
    for band, (fast_hz, slow_hz) in sorted(lines.items()):
        if not 0 <= band < BANDS:
            raise ControlError(f"measured band {band} outside 0 to {BANDS - 1}")
        if not (0 < slow_hz < fast_hz):
            raise ControlError(f"band {band}: fine 1023 ({slow_hz:.6g} Hz) must be slower "
                               f"than fine 0 ({fast_hz:.6g} Hz)")
        fast = 1.0 / fast_hz
        points[band] = (fast - np.polyval(band_fit, band), (1.0 / slow_hz - fast) / 1023.0)
    known = np.array(sorted(points), dtype=float)
    residual = np.interp(bands, known, [points[int(band)][0] for band in known])
    slope = np.interp(bands, known, [points[int(band)][1] for band in known])
    fast = np.polyval(band_fit, bands) + residual
    if np.any(fast <= 0) or np.any(np.diff(fast) <= 0):
        raise ControlError("the band table does not slow down band by band")
    fast_mean = fast * np.array([1.0 + kp_scale(1.0 / value) / 2.0 for value in fast])
    slope_mean = slope * fast_mean / fast
    return fast_mean * 1e12, slope_mean * 1e12


MEASURE_PERIODS = 400                # band_search's count window at modulus 8
SEARCH_MODULUS  = 8


def counted_band(fast_ps, slope_ps, band, word, periods=MEASURE_PERIODS):
    """Band step (fine LSBs) and fine LSB (a share of the period of frequency
    word word, in units of 2^-26) that band_search counts in a band, in its
    own integer arithmetic.

    Each count is the whole divider edges in the window at modulus 8, at
    fine 0 and 1023 of the band and fine 0 of the band above it.
    """
    fast_ps = np.asarray(fast_ps, float)
    slope_ps = np.asarray(slope_ps, float)
    if not 0 <= band < BANDS - 1:
        raise ControlError(f"band {band} has no band above it to count")
    if periods < 1:
        raise ControlError(f"count window of {periods!r} periods")

    def count(period_ps):
        if not np.isfinite(period_ps) or period_ps <= 0:
            raise ControlError(f"band {band}: period {period_ps!r} ps")
        counted = int(periods * T_REF_PS / (SEARCH_MODULUS * period_ps))
        if not 0 < counted < 2048:
            raise ControlError(f"band {band}: count {counted} outside the 11-bit count")
        return counted

    fast = count(fast_ps[band])
    slow = count(fast_ps[band] + 1023 * slope_ps[band])
    following = count(fast_ps[band + 1])
    if not (fast > slow and fast > following):
        raise ControlError(f"band {band}: counts {fast}, {slow}, {following} do not fall")
    if not 0 < word < 1 << 21:
        raise ControlError(f"frequency word {word!r} outside 21 bits")
    lsb = min(((fast - slow) * int(word) * periods << 7) // (1023 * fast * slow), 0xFFFF)
    step = min(1023 * (fast - following) * slow // ((fast - slow) * following), 1023)
    return step, lsb


def stored_codes(fast_ps, slope_ps, target_hz):
    """Band and fine code that the table stores for a target: the fine code
    nearest the middle of its bank."""
    best = None
    for band in range(BANDS):
        code = (1e12 / target_hz - fast_ps[band]) / slope_ps[band]
        if 0 <= code <= 1023 and (best is None or abs(code - 511.5) < abs(best[1] - 511.5)):
            best = (band, code)
    if best is None:
        raise ControlError("no band reaches %.4g GHz" % (target_hz / 1e9))
    return best[0], int(round(best[1]))


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def parameter_text(name, value):
    """A parameter as Icarus reads it: integers bare, reals with a point."""
    if isinstance(value, (bool, np.bool_)):
        raise ControlError(f"parameter {name} is a truth value, not a number")
    if isinstance(value, (int, np.integer)):
        return "%d" % value
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ControlError(f"parameter {name} = {value!r} is not a number") from None
    if not np.isfinite(value):
        raise ControlError(f"parameter {name} is not finite")
    return "%.12e" % value


def compile_control(folder, parameters):
    tool = shutil.which("iverilog")
    if tool is None:
        raise ControlError("iverilog not found on PATH")
    design = os.path.join(folder, "model_control.vvp")
    command = [tool, "-g2012", "-o", design, "-s", TOP]
    for name, value in sorted(parameters.items()):
        command.append("-P%s.%s=%s" % (TOP, name, parameter_text(name, value)))
    command += [os.path.join(ROOT, "rtl", name) for name in CONTROL_SOURCES]
    command += [os.path.join(ROOT, "model", name) for name in TOP_SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(design):
        raise ControlError("iverilog failed:\n" + done.stdout + done.stderr)
    if '"' in design:
        raise ControlError(f"path {design!r} holds a double quote")
    path = os.path.join(folder, COSIM_NAME + ".sp")
    with open(path, "w") as handle:
        handle.write(f'.model {COSIM_NAME} d_cosim simulation="ivlng"\n')
        handle.write(f'+ sim_args=["{design}"] delay={OUTPUT_DELAY:g}\n')
    return path


def write_inputs(folder, fast_ps, slope_ps, curve, slots, start_slot, hops, wander,
                 detector_noise):
    fast_ps = np.asarray(fast_ps, float)
    slope_ps = np.asarray(slope_ps, float)
    if fast_ps.shape != (BANDS,) or slope_ps.shape != (BANDS,):
        raise ControlError(f"the ring table needs {BANDS} bands")
    with open(os.path.join(folder, "dco_table.txt"), "w") as handle:
        handle.write("".join("%.6f %.8f\n" % row for row in zip(fast_ps, slope_ps)))
    loop_model.write_curve(folder, curve)
    if hops and len(slots) != SLOTS:
        raise ControlError(f"the hop table needs {SLOTS} settings, got {len(slots)}")
    if not 1 <= len(slots) <= SWEEP_WORDS:
        raise ControlError(f"a sweep holds 1 to {SWEEP_WORDS} words, got {len(slots)}")
    if not 0 <= start_slot < SLOTS or any(not 0 <= hop < SLOTS for hop in hops):
        raise ControlError("a start or hop slot lies outside 0 to 7")
    with open(os.path.join(folder, "scenario.txt"), "w") as handle:
        handle.write("%d\n" % len(slots))
        for slot in slots:
            handle.write("%d %d %d %d %d %d %d\n" % (
                slot["integer"], slot["fraction"], slot["band"], slot["fine"], slot["gain"],
                slot["band_step"], slot["lsb"]))
        handle.write("%d %d\n" % (start_slot, len(hops)))
        handle.write("".join("%d\n" % hop for hop in hops))
    wander = np.asarray(wander, float)
    detector_noise = np.asarray(detector_noise, float)
    if wander.shape != detector_noise.shape or not np.all(np.isfinite(wander)):
        raise ControlError("wander and detector noise must be finite and of one length")
    with open(os.path.join(folder, "noise.txt"), "w") as handle:
        handle.write("".join("%.4f %.4f\n" % row for row in zip(wander, detector_noise)))


def deck(name, periods, detector_delay_ps):
    stop = FIRST_RISE + (periods + 0.75) * T_REF_PS
    lines = ["* parterre control model, %s" % name,
             '.include "%s"' % os.path.join(ROOT, "spice", "loop_options.sp"),
             '.include "%s"' % os.path.join(ROOT, "model", "control_model.sp"),
             '.include "%s.sp"' % COSIM_NAME,
             ".model model_retime d_dff clk_delay=%.4ge-12 set_delay=1e-12 reset_delay=1e-12"
             % detector_delay_ps,
             "+ ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15",
             "+ set_load=1e-15 reset_load=1e-15",
             "vrst rst 0 pwl(%s)" % RESET_PWL,
             "xcontrol rst done control_model",
             "rdone done 0 1meg",
             ".control",
             "stop when v(done) > 0.5",
             "tran 1p %.3fp 0 %.1fp uic" % (stop, STEP_MAX_PS),
             "rusage all",
             "echo run_complete",
             ".endc", ".end", ""]
    return "\n".join(lines)


def read_ticks(path):
    """One row a reference period: time (ps), DCO cycles, state, band, fine,
    sel, locked, lor, gain word and the last detector error (ps)."""
    if not os.path.isfile(path):
        raise ControlError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if len(fields) != 10:
            raise ControlError(f"{path}:{number}: {len(fields)} fields, 10 expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ControlError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    if len(rows) < 2:
        raise ControlError(f"{path}: fewer than two rows")
    names = ("time", "cycles", "state", "band", "fine", "sel", "locked", "lor", "gain",
             "error")
    return dict(zip(names, np.array(rows).T))


EDGE_NAMES = ("time", "cycles", "period", "band", "fine", "prop_str", "drift", "state",
              "error", "dither")


def read_edges(path):
    """One row a rising reference edge of the transfer record: time (ps), DCO
    cycles, wander index, band, fine, strength, drift gear, state, the
    detector error (ps) that the edge decides on and the dither on code_d
    (codes) that serves the edge."""
    if not os.path.isfile(path):
        raise ControlError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if len(fields) != len(EDGE_NAMES):
            raise ControlError(f"{path}:{number}: {len(fields)} fields, "
                               f"{len(EDGE_NAMES)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ControlError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    if len(rows) < 16:
        raise ControlError(f"{path}: {len(rows)} rows, at least 16 needed")
    table = dict(zip(EDGE_NAMES, np.array(rows).T))
    steps = np.diff(table["time"])
    if np.any(np.abs(steps - T_REF_PS) > 1.0):
        raise ControlError(f"{path}: rows are not one reference period apart")
    return table


def closed_stretch(edges):
    """The longest stretch of rows in LOCK or RUN, where the loop holds at
    its hold strength, as a table of the same form."""
    state = np.asarray(edges["state"], float)
    closed = np.isin(state, (LOCK_STATE, RUN_STATE))
    best, start = (0, 0), None
    for index, value in enumerate(np.append(closed, False)):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    return {name: np.asarray(values)[best[0]:best[1]] for name, values in edges.items()}


def transfer_record(edges, target_hz, wander):
    """Per-edge series for the loop gains: excess time (ps) against the
    target, decisions (+1 early), the fine code that acts after each edge,
    the wander of each edge (ps) and the error at the detector (ps).

    The fine code launched after edge k is the one that edge k+1 sees, so the
    last row serves only that purpose and the series hold one edge fewer.
    """
    time = _rows("time", edges["time"], 16)
    cycles = _rows("cycles", edges["cycles"], 16)
    if not np.isfinite(target_hz) or target_hz <= 0:
        raise ControlError(f"target {target_hz!r} must be positive")
    excess = (cycles - cycles[0]) * 1e12 / target_hz - (time - time[0])
    error = np.asarray(edges["error"], float)
    index = np.asarray(edges["period"], int)
    wander = np.asarray(wander, float)
    if index.min() < 0 or index.max() >= wander.size:
        raise ControlError("the record's wander index lies outside the sequence")
    return {"excess": excess[:-1], "decisions": np.where(error[:-1] < 0, 1.0, -1.0),
            "fine": np.asarray(edges["fine"], float)[1:], "wander": wander[index][:-1],
            "error": error[:-1]}


EVENT_FIELDS = {"reset": 1, "cold": 2, "cold_timeout": 2, "hop": 3, "refused": 2,
                "not_running": 2, "ramp": 2, "ramp_end": 1, "stop": 3, "last_rise": 1,
                "done": 1, "lor": 1, "lor_clear": 1, "cal_fail": 1, "record": 3,
                "relock": 2, "restart": 2, "unsettled": 2, "strength": 2, "calibrated": 4,
                "measured": 4, "ramp_back": 2, "windows": 3}


def read_events(path):
    """Events of the scenario as (name, values) in order."""
    if not os.path.isfile(path):
        raise ControlError(f"{path}: no such file")
    events = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in EVENT_FIELDS or len(fields) != 1 + EVENT_FIELDS[fields[0]]:
            raise ControlError(f"{path}:{number}: unknown or garbled event {line.strip()!r}")
        try:
            events.append((fields[0], [float(field) for field in fields[1:]]))
        except ValueError:
            raise ControlError(f"{path}:{number}: unreadable event {line.strip()!r}") from None
    if not events or events[-1][0] != "done":
        raise ControlError(f"{path}: the scenario did not finish")
    return events


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def _rows(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise ControlError(f"{name}: needs at least {minimum} finite values in one row")
    return array


def mean_deviation(time_ps, cycles, target_hz, window=WINDOW):
    """Relative deviation of the mean frequency over the window periods that
    end at each row, from rows one reference period apart."""
    time_ps = _rows("time", time_ps, window + 1)
    cycles = _rows("cycles", cycles, window + 1)
    if time_ps.size != cycles.size:
        raise ControlError("time and cycles differ in length")
    if np.any(np.diff(time_ps) <= 0):
        raise ControlError("time does not rise")
    if not np.isfinite(target_hz) or target_hz <= 0:
        raise ControlError(f"target {target_hz!r} must be positive")
    deviation = np.full(time_ps.size, np.nan)
    span = (time_ps[window:] - time_ps[:-window]) * 1e-12
    deviation[window:] = (cycles[window:] - cycles[:-window]) / span / target_hz - 1.0
    return deviation


def settling_time(time_ps, deviation, start_ps, end_ps, tolerance=TOLERANCE):
    """Time from start_ps after which the deviation stays within tolerance up
    to end_ps, in ps; NaN if it is still outside at end_ps."""
    time_ps = _rows("time", time_ps)
    deviation = np.asarray(deviation, dtype=float)
    if deviation.shape != time_ps.shape:
        raise ControlError("time and deviation differ in length")
    if not end_ps > start_ps:
        raise ControlError("the window ends before it starts")
    inside = (time_ps > start_ps) & (time_ps <= end_ps)
    if np.count_nonzero(inside) < 2:
        raise ControlError("fewer than two rows in the settling window")
    times = time_ps[inside]
    outside = ~(np.abs(deviation[inside]) <= tolerance)
    if outside[-1]:
        return float("nan")
    if not np.any(outside):
        return 0.0
    return float(times[np.flatnonzero(outside)[-1] + 1] - start_ps)


def cold_start_time(ticks, target_hz, reset_ps, end_ps, tolerance=TOLERANCE):
    """Reset to the row from which sel is high and the frequency within
    tolerance up to end_ps, in ps; NaN if never."""
    time = _rows("time", ticks["time"])
    deviation = mean_deviation(time, ticks["cycles"], target_hz)
    good = (np.asarray(ticks["sel"]) > 0.5) & (np.abs(deviation) <= tolerance)
    inside = (time > reset_ps) & (time <= end_ps)
    if np.count_nonzero(inside) < 2:
        raise ControlError("fewer than two rows between reset and the end of the cold start")
    bad = np.flatnonzero(inside & ~good)
    if bad.size and bad[-1] == np.flatnonzero(inside)[-1]:
        return float("nan")
    first = np.flatnonzero(inside)[0] if not bad.size else bad[-1] + 1
    return float(time[first] - reset_ps)


def flag_periods(last_rise_ps, flag_ps):
    """Reference periods from the last reference edge to the flag."""
    if not (np.isfinite(last_rise_ps) and np.isfinite(flag_ps)):
        raise ControlError("the last reference edge and the flag need finite times")
    if flag_ps <= last_rise_ps:
        raise ControlError("the flag came before the last reference edge")
    return (flag_ps - last_rise_ps) / T_REF_PS


def loss_drift(time_ps, cycles, locked_hz, stop_ps, span_ps=LOSS_SPAN_PS, window=WINDOW):
    """Largest deviation (fraction) of the mean frequency from locked_hz over
    the windows that lie inside span_ps after stop_ps."""
    time_ps = _rows("time", time_ps)
    deviation = mean_deviation(time_ps, cycles, locked_hz, window)
    start = time_ps - window * T_REF_PS
    inside = (start >= stop_ps) & (time_ps <= stop_ps + span_ps)
    if not np.isfinite(time_ps[-1]) or time_ps[-1] < stop_ps + span_ps - T_REF_PS:
        raise ControlError("the record ends %.2f us after the loss, %.0f us needed"
                           % ((time_ps[-1] - stop_ps) * 1e-6, span_ps * 1e-6))
    if not np.any(inside):
        raise ControlError("no frequency window after the loss")
    return float(np.max(np.abs(deviation[inside])))


def excess_record(ticks, start_ps, periods, target_hz):
    """The output's excess time (ps) against the target at the periods rows
    that follow start_ps."""
    time = _rows("time", ticks["time"])
    cycles = _rows("cycles", ticks["cycles"])
    first = int(np.searchsorted(time, start_ps, side="right"))
    if first + periods > time.size:
        raise ControlError("the record from %.3f us holds %d of %d periods"
                           % (start_ps * 1e-6, time.size - first, periods))
    if not np.isfinite(target_hz) or target_hz <= 0:
        raise ControlError(f"target {target_hz!r} must be positive")
    window = slice(first, first + periods)
    return ((cycles[window] - cycles[first]) * 1e12 / target_hz
            - (time[window] - time[first]))


def ramp_slips(ticks, events, dwell_periods):
    """Slips of each supply ramp: the times the sequencer left RUN from the
    ramp's start to dwell_periods after its end, as (setting, slips) pairs.

    A ramp is a ramp or ramp_back event and the next ramp_end; the setting
    is that of the last hop before it, or the start slot's cold event.
    """
    state = _rows("state", ticks["state"], 2).astype(int)
    time = np.asarray(ticks["time"], float)
    ramps, slot, start = [], None, None
    for name, values in events:
        if name in ("cold", "relock"):
            slot = int(values[1])
        elif name == "hop":
            slot = int(values[2])
        elif name == "ramp_back":
            slot = int(values[1])
            start = values[0]
        elif name == "ramp":
            start = values[0]
        elif name == "ramp_end":
            if start is None or slot is None:
                raise ControlError("a ramp_end without its ramp or setting")
            end = values[0] + dwell_periods * T_REF_PS
            inside = state[(time >= start) & (time <= end)]
            if inside.size < 2:
                raise ControlError("a supply ramp holds no reference periods")
            left = np.sum((inside[:-1] == RUN_STATE) & (inside[1:] != RUN_STATE))
            ramps.append((slot, int(left) + int(inside[0] != RUN_STATE)))
            start = None
    if start is not None:
        raise ControlError("a supply ramp never ended")
    return ramps


def worst(values):
    """Largest value and its key; NaN (never settled) counts as the worst."""
    if not values:
        raise ControlError("no values to pick the worst from")
    key = max(values, key=lambda name: float("inf") if np.isnan(values[name]) else values[name])
    return key, values[key]


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write("set xtrtol=100\n")


FINISHED = "condition met: stop  when v(done) > 0.5"


def ngspice(folder, name, text):
    """Run one deck, which the scenario's end stops; return its CPU seconds.

    The stop prints 'simulation interrupted', which counts as the run's end
    only after the scenario's own condition was met.
    """
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_log(name, open(log, errors="replace").read(), done.returncode, log)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def check_log(name, text, returncode, log):
    if FINISHED not in text:
        raise ControlError(f"{name}: the scenario did not finish within the run; see {log}")
    checked = text.replace("tran simulation interrupted", "", 1)
    fatal = loop_model.FATAL.search(checked) or re.search(r"model_control_top:.*", checked)
    if returncode != 0 or fatal or "run_complete" not in text:
        reason = fatal.group(0) if fatal else "exit %d" % returncode
        raise ControlError(f"{name} failed ({reason}); see {log}")
    if "Override trtol to 100" not in text:
        raise ControlError(f"{name} ran without xtrtol 100 (no 'Override trtol' in {log})")


def run(folder, name, parameters, fast_ps, slope_ps, curve, slots, start_slot, hops, wander,
        detector_noise, periods, detector_delay_ps):
    """Compile the control model in folder, run it for periods and read its records."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    for stale in ("ticks.txt", "events.txt", "edges.txt"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    write_inputs(folder, fast_ps, slope_ps, curve, slots, start_slot, hops, wander,
                 detector_noise)
    compile_control(folder, parameters)
    write_spiceinit(folder)
    cpu = ngspice(folder, name, deck(name, periods, detector_delay_ps))
    ticks = read_ticks(os.path.join(folder, "ticks.txt"))
    result = {"ticks": ticks, "events": read_events(os.path.join(folder, "events.txt")),
              "cpu": cpu, "periods": ticks["time"].size}
    if parameters.get("TRANSFER"):
        path = os.path.join(folder, "edges.txt")
        recorded = any(event == "record" for event, values in result["events"])
        result["edges"] = read_edges(path) if recorded else None
    return result
