# ============================================================================
# test_ripple.py    Supply ripple arithmetic: tones, edges, jitter, loop
# ============================================================================
import cmath
import dataclasses
import math

import numpy as np
import pytest

from blendt import model, ripple

RIPPLE = 50e6
OMEGA = 2 * math.pi * RIPPLE
CARRIER = 6.0e9


def fm_edges(deviation, periods=3, phase=0.0, carrier=CARRIER):
    """Rising edges of a carrier whose frequency is carrier + deviation*sin(w t + phase).

    The phase in cycles is carrier*t - deviation/(2 pi fm)*cos(w t + phase),
    and each edge is where it reaches a whole number, found by Newton steps.
    """
    def cycles(t):
        return carrier * t - deviation / OMEGA * np.cos(OMEGA * t + phase)

    def rate(t):
        return carrier + deviation * np.sin(OMEGA * t + phase)

    offset = cycles(0.0)
    count = int(periods / RIPPLE * carrier) + 2
    times = np.arange(1, count + 1) / carrier
    for _ in range(20):
        times -= (cycles(times) - offset - np.arange(1, count + 1)) / rate(times)
    return times


def loop(kappa=1.3):
    return model.Loop(24, 250e6, 100e-6, 100e-6, 2e3, 25e-12, 1.25e-12, kappa * 6e9, 0.35, 40e-12, 60e-12)


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------
def test_tone_gives_amplitude_and_phase_over_uneven_samples():
    steps = np.random.default_rng(5).uniform(0.1e-9, 0.9e-9, 200)
    times = np.cumsum(steps)
    values = 3.0 + 2e9 * times + 0.4 * np.cos(OMEGA * times + 0.6)
    found = ripple.tone(times, values, RIPPLE, 10e-9, 90e-9)
    assert abs(found) == pytest.approx(0.4, rel=1e-3)
    assert cmath.phase(found) == pytest.approx(0.6, abs=1e-3)


def test_tone_ignores_a_harmonic_over_even_samples():
    times = np.arange(0, 60e-9, 1 / CARRIER)
    values = 0.4 * np.cos(OMEGA * times + 0.6) + 0.1 * np.cos(3 * OMEGA * times)
    assert ripple.tone(times, values, RIPPLE, 0, 60e-9) == pytest.approx(cmath.rect(0.4, 0.6), rel=1e-3)


def test_ripple_tone_is_the_sine_at_zero_phase():
    times = np.linspace(0, 40e-9, 801)
    values = 0.7 + 5e-3 * np.sin(OMEGA * times)
    assert ripple.tone(times, values, RIPPLE, 0, 40e-9) == pytest.approx(ripple.ripple_tone(10e-3), abs=1e-9)


@pytest.mark.parametrize("onset", [5e-9, 13e-9])
def test_late_ripple_is_referred_to_one_from_zero(onset):
    times = np.linspace(0, 80e-9, 1601)
    late = 0.7 + 5e-3 * np.sin(OMEGA * (times - onset))
    found = ripple.tone(times, late, RIPPLE, 40e-9, 80e-9)
    assert abs(found - ripple.ripple_tone(10e-3)) > 1e-3
    assert ripple.referred(found, RIPPLE, onset) == pytest.approx(ripple.ripple_tone(10e-3), abs=1e-9)


@pytest.mark.parametrize("arguments", [(float("nan"), RIPPLE, 5e-9), (1j, 0.0, 5e-9), (1j, RIPPLE, "late")])
def test_referred_rejects_garbled_input(arguments):
    with pytest.raises(ripple.RippleError):
        ripple.referred(*arguments)


def test_tone_rejects_a_partial_period():
    times = np.linspace(0, 40e-9, 801)
    with pytest.raises(ripple.RippleError, match="whole number"):
        ripple.tone(times, np.sin(OMEGA * times), RIPPLE, 0, 30e-9)


def test_tone_rejects_a_period_without_samples():
    times = np.concatenate((np.linspace(0, 20e-9, 100), np.linspace(40.1e-9, 60e-9, 100)))
    with pytest.raises(ripple.RippleError, match="samples"):
        ripple.tone(times, np.sin(OMEGA * times), RIPPLE, 0, 60e-9)


@pytest.mark.parametrize("values", [[0.1, float("nan"), 0.2, 0.3], [0.1, 0.2, 0.3], "garbled"])
def test_tone_rejects_garbled_values(values):
    with pytest.raises(ripple.RippleError):
        ripple.tone([0, 5e-9, 10e-9, 15e-9], values, RIPPLE, 0, 20e-9)


def test_signed_magnitude_follows_the_in_phase_part():
    assert ripple.signed_magnitude(2.0 - 0.1j) == pytest.approx(abs(2.0 - 0.1j))
    assert ripple.signed_magnitude(-2.0 + 0.1j) == pytest.approx(-abs(2.0 - 0.1j))


# ----------------------------------------------------------------------------
# Frequency modulation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("deviation", [13e6, -13e6])
def test_known_frequency_modulation_with_its_sign(deviation):
    edges = fm_edges(deviation)
    found = ripple.frequency_modulation(edges, RIPPLE, 5e-9, 45e-9)
    pushing = found / ripple.ripple_tone(10e-3)
    assert ripple.signed_magnitude(pushing) == pytest.approx(deviation / 5e-3, rel=2e-3)
    assert abs(found) == pytest.approx(abs(deviation), rel=2e-3)


def test_lagging_modulation_shows_its_phase():
    found = ripple.frequency_modulation(fm_edges(13e6, phase=-0.3), RIPPLE, 5e-9, 45e-9)
    assert cmath.phase(found / ripple.ripple_tone(10e-3)) == pytest.approx(-0.3, abs=2e-3)


def test_time_jitter_of_the_modulation():
    edges = fm_edges(13e6)
    found = ripple.frequency_modulation(edges, RIPPLE, 5e-9, 45e-9)
    expected = 13e6 / (math.pi * RIPPLE * CARRIER)
    assert ripple.time_jitter_pp(abs(found), RIPPLE, CARRIER) == pytest.approx(expected, rel=2e-3)

    # the lateness from the fitted tone matches the edges' own
    ideal = edges[0] + np.arange(edges.size) / CARRIER
    inside = (edges >= 5e-9) & (edges <= 45e-9)
    late = ripple.tone(edges[inside], edges[inside] - ideal[inside], RIPPLE, 5e-9, 45e-9)
    assert ripple.time_deviation(found, RIPPLE, CARRIER) == pytest.approx(late, rel=3e-3)
    assert 2 * abs(late) == pytest.approx(expected, rel=3e-3)


def test_time_jitter_rejects_a_signed_deviation():
    with pytest.raises(ripple.RippleError, match="magnitude"):
        ripple.time_jitter_pp(-1e6, RIPPLE, CARRIER)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9], [], [1e-9, float("inf"), 3e-9]])
def test_bad_edge_trains_fail(edges):
    with pytest.raises(ripple.RippleError):
        ripple.period_frequencies(edges)


# ----------------------------------------------------------------------------
# Delays and charge
# ----------------------------------------------------------------------------
def test_delays_pair_each_output_with_the_edge_before_it():
    inputs = np.arange(1, 200) / CARRIER
    outputs = inputs + 20e-12 + 1e-12 * np.sin(OMEGA * inputs)
    times, found = ripple.delays(inputs, outputs, 150e-12)
    assert np.allclose(found, 20e-12 + 1e-12 * np.sin(OMEGA * inputs))
    assert np.array_equal(times, outputs)


def test_output_before_every_input_fails():
    with pytest.raises(ripple.RippleError, match="no input edge"):
        ripple.delays([1e-9, 2e-9], [0.5e-9, 1.5e-9], 1e-9)


def test_delay_over_the_limit_fails():
    with pytest.raises(ripple.RippleError, match="exceeds"):
        ripple.delays([1e-9, 2e-9], [1.9e-9], 0.5e-9)


def test_charge_per_cycle_of_known_pulses():
    period = 4e-9
    times = np.linspace(0, 5 * period, 5001)
    current = np.zeros_like(times)
    for index, height in enumerate((1e-6, -2e-6, 3e-6, 0.0)):
        current[(times >= index * period + 1e-9) & (times < index * period + 2e-9)] = height
    found = ripple.charge_per_cycle(times, current, np.arange(4) * period, period)
    assert found == pytest.approx([1e-15, -2e-15, 3e-15, 0.0], abs=2e-17)


def test_cycles_beyond_the_data_fail():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(ripple.RippleError, match="not inside"):
        ripple.charge_per_cycle(times, np.zeros_like(times), [0.0, 8e-9], 4e-9)


# ----------------------------------------------------------------------------
# Loop and totals
# ----------------------------------------------------------------------------
def test_error_transfer_against_the_loop_gain():
    case = loop()
    gain = model.open_loop_gain(case, RIPPLE)
    assert ripple.error_transfer(case, RIPPLE) == pytest.approx(1 / (1 + gain))
    assert ripple.closed_transfer(case, RIPPLE) == pytest.approx(gain / (1 + gain))
    assert ripple.error_transfer(case, RIPPLE) - ripple.closed_transfer(case, RIPPLE) == pytest.approx(
        (1 - gain) / (1 + gain))


def test_error_transfer_peaks_above_one_past_the_bandwidth():
    low, high = (abs(ripple.error_transfer(loop(kappa), RIPPLE)) for kappa in (1.04, 1.56))
    assert 1.0 < low < high < 1.4
    assert abs(ripple.error_transfer(loop(), 1e6)) < 0.3


def test_total_of_terms_in_phase_and_opposed():
    assert ripple.total_jitter({"a": 3e-12, "b": 1e-12}) == pytest.approx((8e-12, 8e-12))
    assert ripple.total_jitter({"a": 3e-12, "b": -1e-12}) == pytest.approx((8e-12, 4e-12))
    assert ripple.total_jitter({"a": 3e-12, "b": 1e-12j}) == pytest.approx((8e-12, 2 * math.hypot(3, 1) * 1e-12))


def test_total_rejects_no_terms_and_nan():
    with pytest.raises(ripple.RippleError):
        ripple.total_jitter({})
    with pytest.raises(ripple.RippleError, match="ring"):
        ripple.total_jitter({"ring": complex(float("nan"), 0)})


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_picks_the_greatest_magnitude_in_either_order(order):
    values = {"low": 1.14 + 0.2j, "high": -1.22}
    picked = ripple.worst({key: values[key] for key in order})
    assert picked == ("high", -1.22)


def test_worst_of_nothing_fails():
    with pytest.raises(ripple.RippleError):
        ripple.worst({})


def test_kappa_limits_move_the_transfer():
    case = loop()
    low = dataclasses.replace(case, kvco=1.04 * case.f_lock)
    assert abs(ripple.error_transfer(low, RIPPLE)) < abs(ripple.error_transfer(case, RIPPLE))
