# ============================================================================
# test_noise.py    Tests of the phase-noise and jitter estimates
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from blendt import model, noise
from blendt.noise import NoiseError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 6e9
CARRIER = 6e9


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor, which would pass any value near 1e-12."""
    return pytest.approx(expected, rel=rel, abs=0)


def loop():
    return model.Loop(n=24, f_ref=250e6, icp_up=100e-6, icp_down=100e-6, r1=2e3, c1=25e-12, c2=1.25e-12,
                      kvco=8e9, vctrl_lock=0.35, reset=35e-12, delay=50e-12)


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------
def kicked_edges(shifts, kicks, edges, ringing=300e-15, decay=20e-12):
    """Edges that move by each shift after its kick, with a decaying ripple right after it."""
    moved = edges.copy()
    for kick, shift in zip(kicks, shifts):
        after = edges > kick
        moved[after] += shift + ringing * np.exp(-(edges[after] - kick) / decay) * np.cos(edges[after] / 5e-12)
    return moved


def test_kick_shifts_recover_each_kick():
    edges = np.arange(200) * PERIOD / 6
    kicks = np.array([3, 5, 7, 9]) * PERIOD + 0.3 * PERIOD
    shifts = np.array([0.8e-12, -0.4e-12, 0.05e-12, -1.1e-12])
    found, spreads = noise.kick_shifts(edges, kicked_edges(shifts, kicks, edges), kicks, 0.8 * PERIOD,
                                       PERIOD / 8)
    assert found == pytest.approx(shifts, rel=0, abs=2e-15)
    assert np.all(spreads < 2e-15)


def test_later_edges_give_a_positive_shift_and_swapped_runs_the_negative():
    edges = np.arange(60) * PERIOD / 6
    kicks = np.array([3.2 * PERIOD])
    moved = kicked_edges([0.5e-12], kicks, edges, ringing=0)
    assert noise.kick_shifts(edges, moved, kicks, 0.8 * PERIOD, 0)[0][0] == approx(0.5e-12)
    assert noise.kick_shifts(moved, edges, kicks, 0.8 * PERIOD, 0)[0][0] == approx(-0.5e-12)


def test_guard_keeps_out_the_edge_that_the_next_kick_moves():
    edges = np.arange(60) * PERIOD / 6
    kicks = np.array([2.0, 3.5]) * PERIOD + 1e-13
    moved = kicked_edges([0.5e-12, 0.2e-12], kicks - 2e-12, edges, ringing=0)
    guarded = noise.kick_shifts(edges, moved, kicks, 0.8 * PERIOD, PERIOD / 8)[0]
    assert guarded == approx([0.5e-12, 0.2e-12])
    unguarded = noise.kick_shifts(edges, moved, kicks, 0.8 * PERIOD, 0)[0]
    assert unguarded[0] != approx(0.5e-12)


@pytest.mark.parametrize("change", ["missing", "jump", "crowded"])
def test_kick_shifts_refuse_bad_runs(change):
    edges = np.arange(60) * PERIOD / 6
    kicks = np.array([3.2 * PERIOD])
    moved = kicked_edges([0.5e-12], kicks, edges, ringing=0)
    if change == "missing":
        moved = moved[:-1]
    elif change == "jump":
        moved[30:] += PERIOD / 10
    else:
        kicks = np.array([3.2, 3.3]) * PERIOD
    with pytest.raises(NoiseError):
        noise.kick_shifts(edges, moved, kicks, 0.8 * PERIOD, 0)


def test_pair_edges_takes_the_nearest_edge_of_the_same_key():
    reference = {("p1", "rise"): np.array([1.0, 2.0, 3.0]), ("p1", "fall"): np.array([1.5, 2.5])}
    kicked = {("p1", "rise"): np.array([0.2, 1.01, 2.02, 2.97]), ("p1", "fall"): np.array([1.49, 2.52])}
    ours, theirs = noise.pair_edges(reference, kicked)
    assert ours == approx([1.0, 1.5, 2.0, 2.5, 3.0])
    assert theirs == approx([1.01, 1.49, 2.02, 2.52, 2.97])


def test_pair_edges_refuses_a_lost_edge():
    reference = {("p1", "rise"): np.array([1.0, 2.0, 3.0])}
    with pytest.raises(NoiseError):
        noise.pair_edges(reference, {("p1", "rise"): np.array([1.0, 3.0])})
    with pytest.raises(NoiseError):
        noise.pair_edges(reference, {("p2", "rise"): np.array([1.0, 2.0, 3.0])})


def test_periodic_train_continues_the_fitted_edges():
    edges = 1e-9 + PERIOD * np.arange(10)
    train, residue = noise.periodic_train(edges, 1e-9 + 40.5 * PERIOD)
    assert train.size == 41
    assert train[0] == pytest.approx(1e-9, rel=0, abs=1e-20)
    assert train[40] == pytest.approx(1e-9 + 40 * PERIOD, rel=0, abs=1e-19)
    assert residue < 1e-20


def test_periodic_train_reports_an_edge_off_the_fit():
    edges = 1e-9 + PERIOD * np.arange(10)
    edges[4] += 3e-15
    residue = noise.periodic_train(edges, 5e-9)[1]
    assert 2e-15 < residue < 3e-15


@pytest.mark.parametrize("edges, stop", [
    ([1e-9, 1.2e-9], 5e-9),
    ([1e-9, 1.2e-9, 1.1e-9, 1.3e-9], 5e-9),
    ([1e-9, 1.2e-9, float("nan")], 5e-9),
    ([1e-9, 1.2e-9, 1.4e-9], 1.3e-9),
    ("garbled", 5e-9),
])
def test_periodic_train_refuses_bad_edges(edges, stop):
    with pytest.raises(NoiseError):
        noise.periodic_train(edges, stop)


def test_kick_phases_skip_a_glitch_edge():
    origins = np.array([0.0, 1.0, 1.4, 1.41, 2.0]) * PERIOD
    kicks = np.array([0.25, 1.45, 2.9]) * PERIOD
    assert noise.kick_phases(kicks, origins, PERIOD) == approx([0.25, 0.45, 0.9])
    with pytest.raises(NoiseError):
        noise.kick_phases(np.array([-0.1]) * PERIOD, origins, PERIOD)
    with pytest.raises(NoiseError):
        noise.kick_phases(np.array([3.6]) * PERIOD, origins, PERIOD)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, -1.0])
    found = noise.periodic_interpolation(phases, values, [0.0, 0.25, 0.95])
    assert found == pytest.approx([0.0, 2.5, -0.5], rel=1e-9, abs=1e-12)
    with pytest.raises(NoiseError):
        noise.periodic_interpolation([0.1, 1.1], [1.0, 2.0], [0.5])


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------
def test_white_and_flicker_fit_recovers_both():
    frequencies = np.logspace(4, 9, 6)
    spectrum = 3e-23 + 2e-17 / frequencies
    white, flicker = noise.white_and_flicker(frequencies, spectrum, 1e4, 1e9)
    assert white == approx(3e-23, rel=1e-9)
    assert flicker == approx(2e-17, rel=1e-9)


@pytest.mark.parametrize("spectrum, low", [
    (np.array([1e-22, 2e-22, 3e-22, 4e-22, 5e-22, 6e-22]), 1e4),     # rises with frequency
    (np.array([1e-22, 1e-23, 1e-23, np.nan, 1e-23, 1e-23]), 1e4),
    (np.array([1e-22, 1e-23, 1e-23, 1e-23, 1e-23, 1e-23]), 2e4),     # no value there
])
def test_white_and_flicker_fit_refuses_bad_spectra(spectrum, low):
    with pytest.raises(NoiseError):
        noise.white_and_flicker(np.logspace(4, 9, 6), spectrum, low, 1e9)


def test_device_spectra_divide_out_the_node_weights():
    found = noise.device_spectra({"n.x.a": np.array([6e-12]), "n.x.b": np.array([6e-12])},
                                 {"n.x.a": (3, 0), "n.x.b": (1, 4)})
    assert found["n.x.a"] == approx([4e-24])
    assert found["n.x.b"] == approx([4e-24])
    with pytest.raises(NoiseError):
        noise.device_spectra({"n.x.a": np.array([6e-12])}, {"n.x.a": (2, 2)})
    with pytest.raises(NoiseError):
        noise.device_spectra({"n.x.a": np.array([6e-12])}, {})


def test_read_spectra_reads_and_refuses(tmp_path):
    table = noise.read_spectra(CASES / "budget_noise.txt", ["onoise_n.xring.np1"])
    assert table["frequency"] == approx([1e4, 1e6, 1e9])
    assert table["onoise_n.xring.np1"][1] == approx(2.5e-12)
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / "budget_noise.txt", ["onoise_n.xring.nn9"])
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / "budget_noise_garbled.txt", ["onoise_n.xring.np1"])
    with pytest.raises(NoiseError):
        noise.read_spectra(tmp_path / "absent.txt", ["onoise_n.xring.np1"])


def test_interpolation_is_straight_on_log_axes():
    frequencies = np.array([1e3, 1e5, 1e7])
    spectrum = 1e-10 / frequencies ** 2
    assert noise.interpolate_spectrum(frequencies, spectrum, [1e4, 1e8]) == approx([1e-18, 1e-24])
    with pytest.raises(NoiseError):
        noise.interpolate_spectrum(frequencies, spectrum, [100.0])


def test_gated_white_noise_scales_by_the_duty():
    frequencies = np.logspace(3, 10, 36)
    flat = np.full(36, 1e-22)
    gated = noise.gated_spectrum([1e4, 1e7], frequencies, flat, 40e-12, 4e-9)
    assert gated == approx([1e-22 * 0.01] * 2, rel=1e-3)


def test_gated_slow_noise_scales_by_the_duty_squared():
    frequencies = np.logspace(3, 10, 36)
    slow = 1e-10 / frequencies ** 2
    gated = noise.gated_spectrum([1e4], frequencies, slow, 40e-12, 4e-9)
    assert gated[0] == approx(1e-18 * 0.01 ** 2, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.gated_spectrum([1e4], frequencies, slow, 5e-9, 4e-9)


def test_resistor_noise_is_4ktr():
    assert noise.resistor_noise(1e3, 26.85) == approx(4 * 1.380649e-23 * 300 * 1e3, rel=1e-9)


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------
GRID = np.arange(64) / 64


def test_sinusoidal_sensitivity_and_white_noise_give_the_closed_form_jitter():
    sensitivity, offset, white = 6e3, 1.5e3, 2e-23           # s/C, s/C, A^2/Hz
    isf = offset + sensitivity * np.sin(2 * math.pi * GRID)
    rate, slow = noise.excess_rate([isf], [np.full(64, white)], [np.zeros(64)])
    assert rate == approx(white * (sensitivity ** 2 / 2 + offset ** 2), rel=1e-12)
    assert slow == 0

    offsets = np.logspace(4, 8, 81)
    phase = noise.oscillator_phase_noise(offsets, rate, slow, CARRIER)
    expected = math.sqrt(CARRIER ** 2 * rate * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(offsets, phase, CARRIER, 1e4, 1e8) == approx(expected, rel=1e-3)
    doubled = noise.oscillator_phase_noise(offsets, 2 * rate, slow, CARRIER)
    assert noise.rms_jitter(offsets, doubled, CARRIER, 1e4, 1e8) == approx(expected * math.sqrt(2),
                                                                                 rel=1e-3)
    assert noise.dbc(phase[40:41])[0] == approx(10 * math.log10(CARRIER ** 2 * rate / 1e6 ** 2 / 2))


def test_modulated_noise_weights_the_sensitivity_where_it_flows():
    shape = 1 + np.cos(2 * math.pi * GRID)
    rate, slow = noise.excess_rate([2e3 * shape], [1e-23 * shape], [4e-18 * shape ** 2])
    assert rate == approx(2.5 * 4e6 * 1e-23, rel=1e-9)
    assert slow == approx((1.5 * 2e3 * 2e-9) ** 2, rel=1e-9)


def test_flicker_sees_only_the_mean_sensitivity():
    cosine = 2e3 * np.cos(2 * math.pi * GRID)
    assert noise.excess_rate([cosine], [np.zeros(64)], [np.full(64, 4e-18)])[1] == pytest.approx(0, abs=1e-30)
    shifted = cosine + 500
    assert noise.excess_rate([shifted], [np.zeros(64)], [np.full(64, 4e-18)])[1] == approx(500 ** 2 * 4e-18)
    assert noise.excess_rate([-shifted], [np.zeros(64)], [np.full(64, 4e-18)])[1] == approx(500 ** 2 * 4e-18)


def test_two_devices_add_in_power():
    first = noise.excess_rate([np.full(64, 1e3)], [np.full(64, 1e-23)], [np.full(64, 1e-18)])
    both = noise.excess_rate([np.full(64, 1e3)] * 2, [np.full(64, 1e-23)] * 2, [np.full(64, 1e-18)] * 2)
    assert both == approx((2 * first[0], 2 * first[1]))


def test_excess_rate_refuses_bad_arrays():
    with pytest.raises(NoiseError):
        noise.excess_rate([np.ones(64)], [np.ones(63)], [np.ones(64)])
    with pytest.raises(NoiseError):
        noise.excess_rate([np.ones(64)], [-np.ones(64)], [np.ones(64)])
    with pytest.raises(NoiseError):
        noise.excess_rate([np.full(64, np.nan)], [np.ones(64)], [np.ones(64)])


def test_frequency_noise_falls_as_one_over_f_squared():
    assert noise.frequency_phase_noise([1e5, 1e6], [4e5, 4e5]) == approx([4e-5, 4e-7])


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_edge_timing_in_closed_form():
    variance, flicker = noise.edge_timing(50e-6, 50e9, 0.35, 1e-23, 4e-18)
    window = 0.35 / 50e9
    assert variance == approx(1e-23 * window / (2 * 50e-6 ** 2), rel=1e-12)
    assert flicker == approx((window / 50e-6) ** 2 * 4e-18, rel=1e-12)
    assert noise.edge_timing(-50e-6, -50e9, 0.35, 1e-23, 4e-18) == approx((variance, flicker))


def test_edge_timing_refuses_a_swapped_edge():
    with pytest.raises(NoiseError):
        noise.edge_timing(-50e-6, 50e9, 0.35, 1e-23, 4e-18)
    with pytest.raises(NoiseError):
        noise.edge_timing(0.0, 50e9, 0.35, 1e-23, 4e-18)


def test_timing_noise_at_the_carrier():
    phase = noise.timing_phase_noise([1e6], 1e-26, 1e-30, 250e6, CARRIER)
    expected = (2 * math.pi * CARRIER) ** 2 * (2 * 1e-26 / 250e6 + 1e-30 / 1e6)
    assert phase[0] == approx(expected, rel=1e-12)
    with pytest.raises(NoiseError):
        noise.timing_phase_noise([200e6], 1e-26, 1e-30, 250e6, CARRIER)


def test_control_sensitivities_solve_both_nodes():
    k_sn, k_sp = 30e9, -60e9
    first = (2e-3, 0.1e-3, k_sn * 2e-3 + k_sp * 0.1e-3)
    second = (-2e-3, 1.8e-3, k_sn * -2e-3 + k_sp * 1.8e-3)
    assert noise.control_sensitivities(first, second) == approx((k_sn, k_sp))
    assert noise.control_sensitivities(second, first) == approx((k_sn, k_sp))
    flipped = (2e-3, 0.1e-3, -first[2])
    assert noise.control_sensitivities(flipped, second)[0] != approx(k_sn, rel=0.1)
    with pytest.raises(NoiseError):
        noise.control_sensitivities(first, (4e-3, 0.2e-3, 1.0))
    with pytest.raises(NoiseError):
        noise.control_sensitivities(first, (1e-3, 2e-3))


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert noise.window_mean(time, 2 * time, 0.5, 3.5) == approx(4.0)
    with pytest.raises(NoiseError):
        noise.window_mean(time, 2 * time, 3.5, 5.0)


# ----------------------------------------------------------------------------
# Edge paths
# ----------------------------------------------------------------------------
DEVICES = [("b", "a", "vdd"), ("b", "a", "0"), ("c", "b", "vdd"), ("c", "b", "0"),
           ("c", "clock", "0"), ("d", "c", "vdd"), ("d", "c", "0")]


def test_trace_path_follows_the_latest_input():
    crossings = {"a": [1.0e-9], "b": [1.02e-9], "clock": [1.03e-9], "c": [1.05e-9], "d": [1.07e-9]}
    path = noise.trace_path(DEVICES, crossings, ("d", 1.07e-9), "clock", 100e-12)
    assert [node for node, _ in path] == ["d", "c"]
    crossings["clock"] = [1.01e-9]
    path = noise.trace_path(DEVICES, crossings, ("d", 1.07e-9), "a", 100e-12)
    assert [node for node, _ in path] == ["d", "c", "b"]
    reordered = list(reversed(DEVICES))
    assert noise.trace_path(reordered, crossings, ("d", 1.07e-9), "a", 100e-12) == path


def test_trace_path_fails_without_a_driving_edge():
    crossings = {"a": [0.5e-9], "b": [1.02e-9], "c": [1.05e-9], "d": [1.07e-9]}
    with pytest.raises(NoiseError):
        noise.trace_path(DEVICES, crossings, ("d", 1.07e-9), "a", 100e-12)
    with pytest.raises(NoiseError):
        noise.trace_path(DEVICES, {"a": [1.0e-9], "d": [1.07e-9]}, ("d", 1.07e-9), "a", 100e-12)


# ----------------------------------------------------------------------------
# Loop and integration
# ----------------------------------------------------------------------------
def test_closed_loop_limits():
    case = loop()
    shaped = noise.closed_loop(case, [1e3, 1e4, 2e9])
    assert shaped["error"][2] == approx(1, rel=0.02)
    assert shaped["error"][0] < 1e-6
    assert shaped["reference"][0] == approx(1, rel=1e-3)
    assert shaped["pump"][1] == approx((2 * math.pi * case.n / case.icp) ** 2, rel=1e-2)
    low = (2 * math.pi * case.n * case.c1 * 2 * math.pi * 1e3 / case.icp) ** 2
    assert shaped["resistor"][0] == approx(low, rel=1e-2)
    with pytest.raises(NoiseError):
        noise.closed_loop("loop", [1e4])


def test_integration_is_exact_for_power_laws():
    offsets = np.logspace(4, 8, 9)
    assert noise.integrated_phase(offsets, 1e6 / offsets ** 2, 1e4, 1e8) == approx(1e6 * (1e-4 - 1e-8))
    assert noise.integrated_phase(offsets, 1e-3 / offsets, 2e4, 5e7) == approx(
        1e-3 * math.log(5e7 / 2e4), rel=1e-9)


def test_integration_refuses_a_band_outside_the_data_or_bad_values():
    offsets = np.logspace(4, 8, 9)
    with pytest.raises(NoiseError):
        noise.integrated_phase(offsets, 1e6 / offsets ** 2, 1e3, 1e8)
    with pytest.raises(NoiseError):
        noise.integrated_phase(offsets, -1e6 / offsets ** 2, 1e4, 1e8)
    with pytest.raises(NoiseError):
        noise.integrated_phase(offsets[::-1], 1e6 / offsets ** 2, 1e4, 1e8)
