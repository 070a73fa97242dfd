# ============================================================================
# test_noise_budget.py  -  ring phase noise, loop transfer and jitter
# ============================================================================

import math
import os

import numpy as np
import pytest

from parterre import noise_budget as nb

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
GRID = np.linspace(0.0, 2 * math.pi, 720, endpoint=False)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
def test_sinusoidal_isf_white_noise_matches_closed_form():
    q_max, density, gamma = 1e-12, 4e-22, 0.8
    sensitivity = gamma * np.cos(GRID) / q_max
    frequency = np.array([1e5, 1e6, 1e7])
    white, flicker = nb.phase_noise(sensitivity, np.full(GRID.size, density), {}, frequency,
                                    stages=1)
    expected = [nb.hajimiri_white(gamma / math.sqrt(2), density, q_max, f) for f in frequency]
    assert white == pytest.approx(expected, rel=1e-9)
    assert np.all(flicker == 0)

    # three stages add their noise
    three, _ = nb.phase_noise(sensitivity, np.full(GRID.size, density), {}, frequency)
    assert three == pytest.approx(3 * np.array(expected), rel=1e-9)


def test_white_noise_in_one_half_of_the_cycle():
    q_max, density = 1e-12, 4e-22
    sensitivity = np.cos(GRID) / q_max
    white = np.where(GRID < math.pi, density, 0.0)
    level, _ = nb.phase_noise(sensitivity, white, {}, np.array([1e6]), stages=1)
    assert level[0] == pytest.approx(nb.hajimiri_white(0.5, density, q_max, 1e6), rel=1e-6)


def test_flicker_enters_through_the_isf_dc():
    q_max, coefficient, dc = 1e-12, 1e-18, 0.2
    sensitivity = (dc + np.cos(GRID)) / q_max
    frequency = np.array([1e4, 1e5, 1e6])
    density = np.sqrt(coefficient / frequency)
    flicker = {"n1": np.tile(density, (GRID.size, 1))}
    _, level = nb.phase_noise(sensitivity, np.zeros(GRID.size), flicker, frequency, stages=1)
    expected = (dc / q_max) ** 2 * coefficient / frequency / (2 * (2 * math.pi * frequency) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)

    # a shared device adds coherently over the stages
    _, shared = nb.phase_noise(sensitivity, np.zeros(GRID.size), flicker, frequency,
                               shared=("n1",))
    assert shared == pytest.approx(9 * expected, rel=1e-9)


def test_flicker_shape_mismatch_fails():
    with pytest.raises(nb.NoiseError):
        nb.phase_noise(np.ones(4), np.ones(4), {"n1": np.ones((3, 2))}, np.array([1.0, 2.0]))


def test_wander_and_figure_of_merit():
    # a ring at -160 dB drawing 7 mW at 4 GHz wanders about 0.24 ps a period
    f0, power, offset = 4e9, 7e-3, 1e6
    level = 10 ** ((-160 + 20 * math.log10(f0 / offset) - 10 * math.log10(7)) / 10)
    assert nb.figure_of_merit(level, f0, offset, power) == pytest.approx(-160, abs=1e-9)
    wander = nb.wander_ps(level, f0, offset)
    assert wander == pytest.approx(1e12 * math.sqrt(1e-16 / 7 * 4e-9), rel=1e-9)
    assert 0.23 < wander < 0.25


def test_flicker_corner():
    frequency = np.geomspace(1e3, 1e9, 61)
    white = 1e3 / frequency ** 2
    flicker = 1e9 / frequency ** 3
    assert nb.flicker_corner(frequency, white, flicker) == pytest.approx(1e6, rel=1e-6)
    assert nb.flicker_corner(frequency, flicker, white) == pytest.approx(1e3)


# ----------------------------------------------------------------------------
# Kick fit
# ----------------------------------------------------------------------------
def synthetic_edges(period, kicks, steps, count=120, settle=0.0):
    index = np.arange(count)
    edges = 1e-9 + period * index
    edges += settle * np.exp(-(edges - edges[0]) / 1e-9)
    for kick, step in zip(kicks, steps):
        edges[edges > kick + 0.3 * period] += step
    return edges


def test_phase_steps_recovers_unequal_steps():
    period = 250e-12
    kicks = 1e-9 + period * np.array([10.3, 20.7, 31.1, 41.9, 52.5])
    steps = np.array([0.4e-12, -0.2e-12, 0.1e-12, 0.3e-12, -0.05e-12])
    edges = synthetic_edges(period, kicks, steps, settle=2e-12)
    found, residual = nb.phase_steps(edges, kicks, period)
    assert found == pytest.approx(steps, abs=1e-16)
    assert residual < 1e-16
    reverse, _ = nb.phase_steps(synthetic_edges(period, kicks, steps[::-1], settle=-1e-12),
                                kicks, period)
    assert reverse == pytest.approx(steps[::-1], abs=1e-16)


def test_phase_steps_too_few_edges():
    with pytest.raises(nb.NoiseError):
        nb.phase_steps(np.arange(10) * 1e-10, np.array([1e-10, 3e-10, 5e-10, 7e-10]), 1e-10)


def test_kick_phases_and_sign():
    rises = np.arange(20) * 250e-12
    kicks = np.array([1000e-12, 1125e-12 + 250e-12]) - nb.KICK_WIDTH / 2
    assert nb.kick_phases(rises, kicks) == pytest.approx([0.0, math.pi], abs=1e-9)
    with pytest.raises(nb.NoiseError):
        nb.kick_phases(rises, np.array([100e-12]))


def test_fourier_fit_periodic():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False) + 0.1
    values = 0.3 + np.sin(phases) - 0.5 * np.cos(2 * phases)
    fit = nb.fourier_fit(phases, values, 4)
    assert fit(GRID) == pytest.approx(0.3 + np.sin(GRID) - 0.5 * np.cos(2 * GRID), abs=1e-9)


# ----------------------------------------------------------------------------
# Loop transfer and jitter
# ----------------------------------------------------------------------------
def test_first_order_loop_corner():
    # share 1 and no integral path: H = b/(z - 1 + b)
    b = 0.2
    loop = {"gain": 1.0 / 1e-12, "phase_step": -b * 1e-12, "share": 1.0, "fine_step": 0.0,
            "shift": 7}
    p = 1 - b
    theta = math.acos((1 + p * p - 2 * b * b) / (2 * p))
    corner = theta / (2 * math.pi) * nb.F_REF
    h = nb.loop_transfer([corner, corner / 10], **loop)
    assert abs(h[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert abs(h[1]) > 0.99


def test_delayed_loop_peaking():
    # share 0: H = b/(z^2 - z + b); b = 0.5 peaks at 3.01 dB where cos(theta) = 0.75
    # and falls to -3 dB where cos(theta) = (3 - sqrt(3))/4
    loop = {"gain": 1.0 / 1e-12, "phase_step": -0.5e-12, "share": 0.0, "fine_step": 0.0,
            "shift": 7}
    peak = math.acos(0.75) / (2 * math.pi) * nb.F_REF
    corner = math.acos((3 - math.sqrt(3)) / 4) / (2 * math.pi) * nb.F_REF
    h = nb.loop_transfer([peak, corner], **loop)
    assert 20 * math.log10(abs(h[0])) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert abs(h[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    grid = np.geomspace(1e6, nb.F_REF / 2, 20000)
    assert np.abs(nb.loop_transfer(grid, **loop)).max() == pytest.approx(math.sqrt(2), rel=1e-6)


def test_flat_noise_over_a_decade():
    f0, level = 4e9, 1e-12
    frequency = np.geomspace(1e6, 1e7, 50)
    found = nb.integrated_jitter(frequency, np.full(50, level), f0, 1e6, 1e7)
    assert found == pytest.approx(math.sqrt(2 * level * 9e6) / (2 * math.pi * f0), rel=1e-9)
    with pytest.raises(nb.NoiseError):
        nb.integrated_jitter(frequency, np.full(50, level), f0, 2e7, 3e7)


def test_jitter_filters_each_source_by_its_side():
    loop = nb.present_loop()
    ring = {"white_coefficient": 1e-3 * 1e12, "flicker_coefficient": 0.0}
    result = nb.jitter(ring, {"dtc": 1e-12}, loop, model={"dither": -130.0})
    h = nb.loop_transfer(result["frequency"], **loop)
    ring_level = ring["white_coefficient"] / result["frequency"] ** 2
    assert result["by_source"]["ring white"] == pytest.approx(ring_level * np.abs(1 - h) ** 2)
    dtc = nb.flat_level(1e-12, nb.F_REF / 2, nb.N_RATIO * nb.F_REF)
    assert result["by_source"]["dtc"] == pytest.approx(dtc * np.abs(h) ** 2)
    assert result["by_source"]["dither"] == pytest.approx(1e-13 * np.abs(h) ** 2)
    total = sum(value ** 2 for value in result["by_source_s"].values())
    assert result["jitter_s"] == pytest.approx(math.sqrt(total), rel=1e-9)


def test_flat_level_gives_back_the_edge_jitter():
    # the level over 0 to F_REF/2 integrates back to the edge's rms
    f0 = nb.N_RATIO * nb.F_REF
    level = nb.flat_level(1e-12, nb.F_REF / 2, f0)
    spread = 2 * level * nb.F_REF / 2 / (2 * math.pi * f0) ** 2
    assert math.sqrt(spread) == pytest.approx(1e-12, rel=1e-9)


# ----------------------------------------------------------------------------
# Seeded wander
# ----------------------------------------------------------------------------
def test_flicker_sections_follow_one_over_f():
    coefficient = 10 ** (-90 / 10) * 1e15          # -90 dBc/Hz at 100 kHz
    variances, error_db = nb.flicker_weights(coefficient, 4e9)
    assert error_db < 1.0
    assert np.all(variances >= 0)


def test_wander_sequence_is_seeded_and_sized():
    variances, _ = nb.flicker_weights(1e0, 4e9)
    first = nb.wander_sequence(5, 20000, 0.3, variances)
    again = nb.wander_sequence(5, 20000, 0.3, variances)
    other = nb.wander_sequence(6, 20000, 0.3, variances)
    assert np.array_equal(first[0], again[0])
    assert not np.array_equal(first[0], other[0])
    assert np.std(first[1]) == pytest.approx(0.3, rel=0.03)
    assert first[0] == pytest.approx(first[1] + first[2])


# ----------------------------------------------------------------------------
# Noise output
# ----------------------------------------------------------------------------
def test_read_noise_parts():
    result = nb.read_noise(os.path.join(CASES, "noise_point.txt"))
    assert result["frequency"] == pytest.approx([1e3, 1e4, 1e5, 1e6])
    devices = result["devices"]
    assert set(devices) == {"xa.n1", "xa.n2"}
    total = sum(entry["total"] ** 2 for entry in devices.values())
    assert np.sqrt(total) == pytest.approx(result["output"], rel=1e-3)
    pmos = devices["xa.n1"]
    assert pmos["white"] ** 2 + pmos["flicker"] ** 2 == pytest.approx(pmos["total"] ** 2)
    assert pmos["flicker"][0] > 10 * pmos["white"][0]


@pytest.mark.parametrize("name", ["noise_point_garbled.txt", "noise_point_truncated.txt",
                                  "noise_point_missing.txt"])
def test_read_noise_bad_input(name):
    with pytest.raises(nb.NoiseError):
        nb.read_noise(os.path.join(CASES, name))


def test_read_noise_without_devices(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-11\n 1e4 2e-12\n")
    with pytest.raises(nb.NoiseError, match="no device"):
        nb.read_noise(str(path))


def test_probe_reading(tmp_path):
    path = tmp_path / "probe.txt"
    capacitance, frequency = 1.5e-12, 1e9
    voltage = 1.0 / complex(2e-3, 2 * math.pi * frequency * capacitance)
    path.write_text(" frequency v(pout)\n %g %g %g\n" % (frequency, voltage.real, voltage.imag))
    assert nb.read_probe(str(path)) == pytest.approx(capacitance, rel=1e-5)
    path.write_text(" frequency v(pout)\n %g %g\n" % (frequency, voltage.real))
    with pytest.raises(nb.NoiseError):
        nb.read_probe(str(path))


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------
def test_loop_parameters_forms_agree():
    by_kp = nb.loop_parameters(kp=132e-6, sigma=3e-12, ratio=1 / 60.0)
    by_beta = nb.loop_parameters(beta=132e-6 * nb.T_REF / 2, gain=nb.detector_gain(3e-12),
                                 ratio=1 / 60.0)
    assert by_kp == pytest.approx(by_beta)
    assert by_kp["phase_step"] == pytest.approx(-0.264e-12)
    assert by_kp["fine_step"] * 2.0 ** -7 / by_kp["phase_step"] == pytest.approx(1 / 60.0)
    with pytest.raises(nb.NoiseError):
        nb.loop_parameters(kp=1e-4, beta=1e-13, sigma=3e-12)
    with pytest.raises(nb.NoiseError):
        nb.loop_parameters(kp=1e-4, sigma=3e-12, t_ref=2e-9)


def test_self_consistent_sigma():
    beta, wander, floor = 0.264e-12, 1.18e-12, 1.6e-12
    sigma = nb.self_consistent_sigma(wander, floor, beta)
    proportional = nb.detector_gain(sigma) * beta
    assert sigma ** 2 == pytest.approx(wander ** 2 / (2 * proportional) + floor ** 2, rel=1e-9)
    assert nb.self_consistent_sigma(0.5 * wander, floor, beta) < sigma


def test_wander_sequence_spectrum_follows_the_ring():
    from scipy.signal import welch
    coefficient, f0 = 1.0, 4e9
    variances, _ = nb.flicker_weights(coefficient, f0)
    flicker = nb.wander_sequence(1, 2 ** 18, 0.0, variances)[2] * 1e-12
    frequency, density = welch(flicker, fs=nb.F_REF, nperseg=2 ** 15)
    target = 2 * coefficient * nb.T_REF ** 2 / f0 ** 2
    for low in (3e4, 3e5, 3e6, 3e7):
        inside = (frequency > low) & (frequency < 2 * low)
        level = np.mean(density[inside] * frequency[inside]) / target
        assert abs(10 * math.log10(level)) < 1.0


def test_corner_wander_sizes():
    for corner, sizes in nb.CORNER_WANDER.items():
        total, white, flicker = nb.corner_wander(11, 20000, corner)
        assert np.std(white) == pytest.approx(sizes["white_ps"], rel=0.03)
        assert total == pytest.approx(white + flicker)
    assert nb.CORNER_WANDER["ss_hot"]["white_ps"] > nb.CORNER_WANDER["ff_cold"]["white_ps"]
    with pytest.raises(nb.NoiseError):
        nb.corner_wander(1, 10, "nokit")


def test_read_noise_counts_a_resistor_once(tmp_path):
    path = tmp_path / "resistor.txt"
    path.write_text(" frequency frequency onoise_r.xa.r1 onoise_r.xa.r1_1overf "
                    "onoise_r.xa.r1_thermal onoise_n1 onoise_n1_1overf onoise_spectrum\n"
                    " 1e3 1e3 3e-12 0 3e-12 5e-12 4e-12 5.830952e-12\n"
                    " 1e6 1e6 3e-12 0 3e-12 3e-12 0 4.242641e-12\n")
    devices = nb.read_noise(str(path))["devices"]
    assert set(devices) == {"xa.r1", "n1"}
    assert devices["n1"]["white"] == pytest.approx([3e-12, 3e-12])
    assert devices["xa.r1"]["flicker"] == pytest.approx([0.0, 0.0])
