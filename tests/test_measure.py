# ============================================================================
# test_measure.py    Tests of the waveform measurements
# ============================================================================
"""Tests of blendt.measure on signals with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from blendt import measure as m
from blendt.measure import MeasureError

CASES = Path(__file__).parent / "cases"

PS = 1e-12


def square(freq, t_end, edge=20 * PS, delay=50 * PS, step=0.7 * PS):
    """Trapezoid square wave 0..1 V: rising edges start at delay + n/freq.

    The 0.5 V rising crossings lie at delay + edge/2 + n/freq and the falling
    ones half a period later; linear edges make the interpolation exact.
    """
    period = 1.0 / freq
    corners_t, corners_v = [0.0], [0.0]
    n = 0
    while delay + n * period < t_end:
        t0 = delay + n * period
        corners_t += [t0, t0 + edge, t0 + period / 2, t0 + period / 2 + edge]
        corners_v += [0.0, 1.0, 1.0, 0.0]
        n += 1
    t = np.arange(0.0, t_end, step)
    return t, np.interp(t, corners_t, corners_v)


# ---------------------------------------------------------------------------
# crossings and frequency
# ---------------------------------------------------------------------------
def test_crossings_rise_times():
    t, v = square(6e9, 2e-9)
    rise = m.crossings(t, v, 0.5, "rise")
    period = 1 / 6e9
    expect = 50 * PS + 10 * PS + period * np.arange(rise.size)
    assert rise.size == 12
    assert np.allclose(rise, expect, rtol=0, atol=1e-16)


def test_crossings_fall_is_half_period_after_rise():
    t, v = square(6e9, 2e-9)
    rise = m.crossings(t, v, 0.5, "rise")
    fall = m.crossings(t, v, 0.5, "fall")
    n = min(rise.size, fall.size)
    assert np.allclose(fall[:n] - rise[:n], 0.5 / 6e9, rtol=0, atol=1e-16)


def test_crossings_level_off_middle_moves_the_edges_apart():
    # At 0.25 V the rise comes 5 ps into the edge and the fall 15 ps into its edge.
    t, v = square(6e9, 1e-9)
    rise = m.crossings(t, v, 0.25, "rise")
    fall = m.crossings(t, v, 0.25, "fall")
    assert rise[0] == pytest.approx(55 * PS, abs=1e-16)
    assert fall[0] == pytest.approx(50 * PS + 0.5 / 6e9 + 15 * PS, abs=1e-16)


def test_crossings_window_is_inclusive_and_bounds():
    t, v = square(6e9, 2e-9)
    rise = m.crossings(t, v, 0.5, "rise")
    inner = m.crossings(t, v, 0.5, "rise", start=rise[2], stop=rise[5])
    assert np.array_equal(inner, rise[2:6])
    assert m.crossings(t, v, 0.5, "rise", start=rise[-1] + PS).size == 0
    assert np.array_equal(m.crossings(t, v, 0.5, "rise", stop=rise[0]), rise[:1])


def test_crossings_bad_edge_and_bad_inputs():
    t, v = square(6e9, 1e-9)
    with pytest.raises(MeasureError):
        m.crossings(t, v, 0.5, "both")
    with pytest.raises(MeasureError):
        m.crossings(t, v, 0.5, "Rise")
    with pytest.raises(MeasureError):
        m.crossings([], [], 0.5)
    with pytest.raises(MeasureError):
        m.crossings(t, v[:-1], 0.5)
    tn = t.copy()
    tn[10] = np.nan
    with pytest.raises(MeasureError):
        m.crossings(tn, v, 0.5)
    td = t.copy()
    td[10], td[11] = td[11], td[10]
    with pytest.raises(MeasureError):
        m.crossings(td, v, 0.5)
    vn = v.copy()
    vn[5] = np.nan
    with pytest.raises(MeasureError):
        m.crossings(t, vn, 0.5)
    with pytest.raises(MeasureError):
        m.crossings(t, v, 0.5, start=1e-9, stop=0.5e-9)


def test_frequency_6ghz():
    t, v = square(6e9, 3e-9)
    f = m.frequency(t, v, 0.5, 0.2e-9, 2.9e-9)
    assert f == pytest.approx(6e9, rel=1e-4)
    assert abs(f / 6e9 - 1) < 1e-9


def test_frequency_other_rate_and_window():
    # 2.4 GHz for the first half, then 4.8 GHz: the window picks the rate.
    t1, v1 = square(2.4e9, 5e-9)
    t2, v2 = square(4.8e9, 5e-9)
    t = np.concatenate([t1, t2 + 5e-9])
    v = np.concatenate([v1, v2])
    assert m.frequency(t, v, 0.5, 0.0, 4.9e-9) == pytest.approx(2.4e9, rel=1e-9)
    assert m.frequency(t, v, 0.5, 5.1e-9, 9.9e-9) == pytest.approx(4.8e9, rel=1e-9)


def test_frequency_needs_three_crossings():
    t, v = square(6e9, 3e-9)
    rise = m.crossings(t, v, 0.5)
    with pytest.raises(MeasureError):
        m.frequency(t, v, 0.5, rise[0], rise[1])
    assert m.frequency(t, v, 0.5, rise[0], rise[2]) == pytest.approx(6e9, rel=1e-9)
    with pytest.raises(MeasureError):
        m.frequency(t, np.zeros_like(v), 0.5, 0, 3e-9)


# ---------------------------------------------------------------------------
# phase errors and lock
# ---------------------------------------------------------------------------
REF_PERIOD = 1e-9


def ref_edges(n=60):
    return 2e-9 + REF_PERIOD * np.arange(n)


def test_phase_errors_late_feedback_is_positive():
    ref = ref_edges()
    err = m.phase_errors(ref, ref + 100 * PS)
    assert np.allclose(err, 100 * PS, rtol=0, atol=1e-18)


def test_phase_errors_early_feedback_is_negative():
    ref = ref_edges()
    err = m.phase_errors(ref, ref - 100 * PS)
    assert np.allclose(err, -100 * PS, rtol=0, atol=1e-18)


def test_phase_errors_far_or_missing_edges_give_nan():
    ref = ref_edges(10)
    fb = ref + 20 * PS
    fb = np.delete(fb, 4)               # no feedback edge near ref[4]
    err = m.phase_errors(ref, fb)
    assert np.isnan(err[4])
    assert np.allclose(np.delete(err, 4), 20 * PS, rtol=0, atol=1e-18)
    # 0.6 period away on both sides: beyond half a period.
    far = m.phase_errors(ref[:3], np.array([ref[0] + 0.6 * REF_PERIOD]))
    assert np.isnan(far[0])
    assert far[1] == pytest.approx(-0.4 * REF_PERIOD, abs=1e-18)
    assert np.isnan(far[2])
    assert np.all(np.isnan(m.phase_errors(ref, [])))


def test_phase_errors_picks_nearest_feedback_edge():
    ref = ref_edges(5)
    fb = np.sort(np.concatenate([ref + 300 * PS, ref - 50 * PS]))
    assert np.allclose(m.phase_errors(ref, fb), -50 * PS, rtol=0, atol=1e-18)


def test_phase_errors_bad_inputs():
    with pytest.raises(MeasureError):
        m.phase_errors([1e-9], [1e-9])
    with pytest.raises(MeasureError):
        m.phase_errors([], [1e-9])
    with pytest.raises(MeasureError):
        m.phase_errors([2e-9, 1e-9, 3e-9], [1e-9])
    with pytest.raises(MeasureError):
        m.phase_errors([1e-9, np.nan, 3e-9], [1e-9])
    with pytest.raises(MeasureError):
        m.phase_errors(ref_edges(5), [3e-9, 2e-9])


def test_counted_phase_errors_single_edges():
    ref = ref_edges(10)
    assert np.allclose(m.counted_phase_errors(ref, ref + 100 * PS), 100 * PS, rtol=0, atol=1e-18)
    assert np.allclose(m.counted_phase_errors(ref, ref - 30 * PS), -30 * PS, rtol=0, atol=1e-18)


def test_counted_phase_errors_missing_edge_is_not_counted():
    ref = ref_edges(10)
    err = m.counted_phase_errors(ref, np.delete(ref + 20 * PS, 4))
    assert np.isnan(err[4])
    assert np.allclose(np.delete(err, 4), 20 * PS, rtol=0, atol=1e-18)
    assert np.all(np.isnan(m.counted_phase_errors(ref, [])))


def test_counted_phase_errors_divide_by_12_does_not_lock():
    # FB at twice the reference rate, 5 ps late: two edges in every window
    ref = ref_edges(60)
    fb = np.sort(np.concatenate([ref + 5 * PS, ref + 5 * PS + REF_PERIOD / 2]))
    assert m.lock_cycle(m.phase_errors(ref, fb)) == 8
    err = m.counted_phase_errors(ref, fb)
    assert err[0] == pytest.approx(5 * PS, abs=1e-18)   # no FB edge before the first
    assert np.all(np.isnan(err[1:]))
    assert m.lock_cycle(err) == 99


def test_counted_phase_errors_glitch_does_not_lock():
    # a glitch 300 ps after every good edge, which itself is 5 ps late
    ref = 2e-9 + 4e-9 * np.arange(60)
    fb = np.sort(np.concatenate([ref + 5 * PS, ref + 305 * PS]))
    assert m.lock_cycle(m.phase_errors(ref, fb)) == 8
    err = m.counted_phase_errors(ref, fb)
    assert np.all(np.isnan(err))
    assert m.lock_cycle(err) == 99


def test_counted_phase_errors_glitch_in_one_cycle():
    ref = ref_edges(60)
    fb = np.sort(np.append(ref + 5 * PS, ref[29] + 300 * PS))
    err = m.counted_phase_errors(ref, fb)
    assert np.isnan(err[29])
    assert m.lock_cycle(err) == 38


def test_counted_phase_errors_window_is_half_a_period():
    ref = ref_edges(3)
    inside = m.counted_phase_errors(ref, [ref[1] + 0.49 * REF_PERIOD])
    assert inside[1] == pytest.approx(0.49 * REF_PERIOD, abs=1e-18)
    assert np.isnan(inside[0]) and np.isnan(inside[2])
    outside = m.counted_phase_errors(ref, [ref[1] - 0.51 * REF_PERIOD])
    assert np.isnan(outside[1])
    assert outside[0] == pytest.approx(0.49 * REF_PERIOD, abs=1e-18)


def test_counted_phase_errors_bad_inputs():
    with pytest.raises(MeasureError):
        m.counted_phase_errors([1e-9], [1e-9])
    with pytest.raises(MeasureError):
        m.counted_phase_errors([2e-9, 1e-9, 3e-9], [1e-9])
    with pytest.raises(MeasureError):
        m.counted_phase_errors(ref_edges(5), [3e-9, np.nan])
    with pytest.raises(MeasureError):
        m.counted_phase_errors(ref_edges(5), [3e-9, 2e-9])


def errors_with(bad_cycles, n=48, good=10 * PS, bad=200 * PS):
    e = np.full(n, good)
    for c in bad_cycles:
        e[c - 1] = bad
    return e


def test_lock_cycle_clean_locks_at_run():
    assert m.lock_cycle(errors_with([])) == 8


def test_lock_cycle_last_violation_early_and_late():
    assert m.lock_cycle(errors_with([5])) == 13
    assert m.lock_cycle(errors_with([30, 5])) == 38      # last violation late
    assert m.lock_cycle(errors_with([5, 12])) == 20      # last violation early
    assert m.lock_cycle(errors_with([40])) == 48
    assert m.lock_cycle(errors_with([41])) == 99
    assert m.lock_cycle(errors_with([3, 45])) == 99
    assert m.lock_cycle(errors_with([48])) == 99


def test_lock_cycle_window_edges_sign_and_nan():
    e = errors_with([])
    e[9] = -40 * PS                   # exactly on the window: inside
    assert m.lock_cycle(e) == 8
    e[9] = -40.5 * PS                 # negative errors count by magnitude
    assert m.lock_cycle(e) == 18
    e = errors_with([])
    e[19] = np.nan                    # NaN counts as outside
    assert m.lock_cycle(e) == 28


def test_lock_cycle_ignores_after_cycles_and_needs_enough():
    e = errors_with([50], n=60)
    assert m.lock_cycle(e) == 8
    with pytest.raises(MeasureError):
        m.lock_cycle(errors_with([], n=47))
    assert m.lock_cycle(errors_with([2], n=20), run=4, cycles=20) == 6
    with pytest.raises(MeasureError):
        m.lock_cycle(errors_with([]), window=0)


def test_static_phase_error_uses_cycles_41_to_48():
    e = np.full(60, 1e-9)
    e[40:48] = [3, 5, 3, 5, 3, 5, 3, 5]
    e[40:48] *= PS
    assert m.static_phase_error(e) == pytest.approx(4 * PS, abs=1e-20)
    e[40:48] *= -1
    assert m.static_phase_error(e) == pytest.approx(4 * PS, abs=1e-20)
    assert m.static_phase_error(e, first=1, last=2) == pytest.approx(1e-9)


def test_mean_phase_error_keeps_the_sign():
    e = np.full(48, 1e-9)
    e[40:48] = np.array([-3, -5, -3, -5, -3, -5, -3, -5]) * PS
    assert m.mean_phase_error(e) == pytest.approx(-4 * PS, abs=1e-20)
    assert m.mean_phase_error(-e) == pytest.approx(4 * PS, abs=1e-20)
    assert m.static_phase_error(e) == pytest.approx(4 * PS, abs=1e-20)
    e[47] = np.nan
    with pytest.raises(MeasureError):
        m.mean_phase_error(e)


def test_model_error_pct_worst_cycle_either_order():
    step = 222e-12
    transistor = np.full(48, 10 * PS)
    model = transistor.copy()
    model[2] += 30 * PS
    model[40] -= 20 * PS
    assert m.model_error_pct(model, transistor, step) == pytest.approx(100 * 30 / 222)
    model[2], model[40] = transistor[2] - 20 * PS, transistor[40] + 30 * PS
    assert m.model_error_pct(model, transistor, step) == pytest.approx(100 * 30 / 222)
    assert m.model_error_pct(transistor, model, step) == pytest.approx(100 * 30 / 222)
    model[47] += 50 * PS
    assert m.model_error_pct(model, transistor, step) == pytest.approx(100 * 50 / 222)
    assert m.model_error_pct(model, transistor, step, 1, 47) == pytest.approx(100 * 30 / 222)


def test_model_error_pct_bad_inputs():
    good = np.zeros(48)
    with pytest.raises(MeasureError):
        m.model_error_pct(good[:47], good, 222e-12)
    with pytest.raises(MeasureError):
        m.model_error_pct(good, good[:47], 222e-12)
    bad = good.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="model"):
        m.model_error_pct(bad, good, 222e-12)
    with pytest.raises(MeasureError, match="transistor"):
        m.model_error_pct(good, bad, 222e-12)
    with pytest.raises(MeasureError):
        m.model_error_pct(good, good, 0)
    with pytest.raises(MeasureError):
        m.model_error_pct(good, good, 222e-12, 48, 1)


def test_static_phase_error_rejects_nan_and_short():
    e = np.full(48, 5 * PS)
    e[44] = np.nan
    with pytest.raises(MeasureError):
        m.static_phase_error(e)
    e[44] = 5 * PS
    e[39] = np.nan                         # cycle 40 is outside the range
    assert m.static_phase_error(e) == pytest.approx(5 * PS)
    with pytest.raises(MeasureError):
        m.static_phase_error(np.full(47, 5 * PS))
    with pytest.raises(MeasureError):
        m.static_phase_error(e, first=48, last=41)


# ---------------------------------------------------------------------------
# bands, gain and span
# ---------------------------------------------------------------------------
def test_band_overlap_least_pair_last_then_first():
    bands = [(5.5e9, 7.0e9), (4.8e9, 6.0e9), (4.2e9, 5.2e9), (3.6e9, 4.5e9)]
    # overlaps: k=0 8.33 %, k=1 7.69 %, k=2 6.67 %
    least, k = m.band_overlap(bands)
    assert k == 2
    assert least == pytest.approx((4.5 - 4.2) / 4.5 * 100, rel=1e-12)
    bands = [(5.5e9, 5.8e9), (4.8e9, 5.6e9), (4.2e9, 5.2e9), (3.6e9, 4.6e9)]
    # overlaps: k=0 1.79 %, k=1 7.69 %, k=2 8.70 %
    least, k = m.band_overlap(bands)
    assert k == 0
    assert least == pytest.approx((5.6 - 5.5) / 5.6 * 100, rel=1e-12)


def test_band_overlap_skips_pairs_outside_range_and_reports_gaps():
    bands = [(9.1e9, 11e9), (7.0e9, 9.2e9), (5.5e9, 7.8e9), (4.5e9, 6.0e9)]
    # k=0 joins 7-11 GHz: outside 4-6 GHz, so its 1.1 % does not count;
    # k=1 (5.5-9.2 GHz) gives 10.3 %, k=2 8.33 %.
    least, k = m.band_overlap(bands)
    assert k == 2
    assert least == pytest.approx(0.5 / 6.0 * 100, rel=1e-12)
    gap = [(5.2e9, 6.5e9), (4.0e9, 5.0e9)]
    least, k = m.band_overlap(gap)
    assert (k, least) == (0, pytest.approx(-4.0, rel=1e-12))


def test_band_overlap_bad_inputs():
    with pytest.raises(MeasureError):
        m.band_overlap([(4e9, 6e9)])
    with pytest.raises(MeasureError):
        m.band_overlap([(5e9, 6e9), (5e9, 4e9)])
    with pytest.raises(MeasureError):
        m.band_overlap([(8e9, 9e9), (7e9, 8.5e9)])
    with pytest.raises(MeasureError):
        m.band_overlap([(5e9, 6e9), (np.nan, 5.5e9)])


def test_kappa_and_span():
    assert m.kappa(4e9, 6e9, 0.3, 0.6) == pytest.approx(math.log(1.5) / 0.3, rel=1e-12)
    assert m.kappa(6e9, 4e9, 0.3, 0.6) == pytest.approx(-math.log(1.5) / 0.3, rel=1e-12)
    assert m.span(4e9, 6e9) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        m.kappa(4e9, 6e9, 0.5, 0.5)
    with pytest.raises(MeasureError):
        m.kappa(0, 6e9, 0.3, 0.6)
    with pytest.raises(MeasureError):
        m.span(4e9, np.nan)


# ---------------------------------------------------------------------------
# charge and power
# ---------------------------------------------------------------------------
def test_charge_constant_and_ramp_with_interpolated_ends():
    t = np.linspace(0, 10e-9, 101)                 # 0.1 ns steps
    assert m.charge(t, np.full_like(t, 1e-3), 1.05e-9, 3.05e-9) == pytest.approx(2e-12, rel=1e-12)
    ramp = 1e6 * t                                 # i = 1e6 A/s * t
    q = m.charge(t, ramp, 1.05e-9, 3.05e-9)
    assert q == pytest.approx(0.5e6 * (3.05e-9 ** 2 - 1.05e-9 ** 2), rel=1e-12)


def test_charge_pulse_counts_only_the_window():
    t = np.array([0, 1, 2, 3, 4, 5, 6], float) * 1e-9
    i = np.array([0, 0, 1, 1, 0, 0, 0], float) * 1e-3
    # trapezoids: 0.5 + 1 + 0.5 (mA ns) over [0, 6] ns
    assert m.charge(t, i, 0, 6e-9) == pytest.approx(2e-12, rel=1e-12)
    assert m.charge(t, i, 2e-9, 3e-9) == pytest.approx(1e-12, rel=1e-12)


def test_charge_bad_inputs():
    t = np.linspace(0, 10e-9, 11)
    i = np.ones_like(t)
    with pytest.raises(MeasureError):
        m.charge(t, i, 3e-9, 3e-9)
    with pytest.raises(MeasureError):
        m.charge(t, i, 4e-9, 3e-9)
    with pytest.raises(MeasureError):
        m.charge(t, i, -1e-9, 3e-9)
    with pytest.raises(MeasureError):
        m.charge(t, i, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        m.charge(t, i[:-1], 1e-9, 3e-9)
    i[3] = np.nan
    with pytest.raises(MeasureError):
        m.charge(t, i, 1e-9, 3e-9)


def test_mean_power_sign():
    t = np.linspace(0, 10e-9, 101)
    delivering = np.full_like(t, -1e-3)            # i(vdd) < 0: the source delivers
    assert m.mean_power(t, delivering, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3, rel=1e-12)
    assert m.mean_power(t, -delivering, 0.7, 2e-9, 8e-9) == pytest.approx(-0.7e-3, rel=1e-12)
    half = np.where(t < 5e-9, -2e-3, 0.0)
    assert m.mean_power(t, half, 0.7, 0.0, 10e-9) == pytest.approx(0.7 * 0.99e-3, rel=1e-9)


# ---------------------------------------------------------------------------
# read_table
# ---------------------------------------------------------------------------
GOOD = """ time            v(ref)          v(fb)
 0.00000000e+00  0.00000000e+00  7.00000000e-01
 1.00000000e-12  1.00000000e-01  6.00000000e-01
 2.00000000e-12  2.00000000e-01  5.00000000e-01
"""


def write(tmp_path, text, name="t.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_table_good(tmp_path):
    tab = m.read_table(write(tmp_path, GOOD), ["v(ref)", "v(fb)"])
    assert set(tab) == {"time", "v(ref)", "v(fb)"}
    assert np.allclose(tab["time"], [0, 1e-12, 2e-12])
    assert np.allclose(tab["v(ref)"], [0, 0.1, 0.2])
    assert np.allclose(tab["v(fb)"], [0.7, 0.6, 0.5])


def test_read_table_ngspice_case():
    # Written by ngspice 45 (wrdata with wr_singlescale, wr_vecnames) from an RC deck.
    tab = m.read_table(CASES / "rc_wrdata.txt", ["v(in)", "v(out)"])
    t, vin, vout = tab["time"], tab["v(in)"], tab["v(out)"]
    assert t[0] == 0 and t[-1] == pytest.approx(4e-9)
    # 1 kOhm, 1 pF driven by a 1 V step at 1 ns: out reaches 1 - 1/e one tau later.
    t63 = m.crossings(t, vout, 1 - math.exp(-1), "rise")
    t_in = m.crossings(t, vin, 0.5, "rise")
    assert t63[0] - t_in[0] == pytest.approx(1e-9, rel=0.02)


@pytest.mark.parametrize(
    "text, names",
    [
        ("", ["v(ref)"]),
        ("\n\n", ["v(ref)"]),
        (GOOD, ["v(ref)", "v(nosuch)"]),
        (GOOD.replace("v(fb)", "v(FB)"), ["v(fb)"]),
        (GOOD.replace(" time ", " v(x) "), ["v(ref)"]),
        (GOOD + " 3.0e-12 0.3 oops\n", ["v(ref)"]),
        (GOOD + " 3.0e-12 0.3\n", ["v(ref)"]),
        (GOOD + " 3.0e-12 0.3 0.4 0.5\n", ["v(ref)"]),
        (GOOD + " 3.0e-12 nan 0.4\n", ["v(ref)"]),
        (GOOD + " 1.5e-12 0.3 0.4\n", ["v(ref)"]),
        ("".join(GOOD.splitlines(True)[:2]), ["v(ref)"]),
        (" time v(a) time v(b)\n 0 0 0 0\n 1 1 1 1\n", ["v(a)"]),
    ],
    ids=["empty", "blank", "name-missing", "name-case", "no-time", "text-row",
         "short-row", "long-row", "nan", "time-decreases", "one-row", "not-singlescale"],
)
def test_read_table_rejects(tmp_path, text, names):
    with pytest.raises(MeasureError):
        m.read_table(write(tmp_path, text), names)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        m.read_table(tmp_path / "nosuch.txt", ["v(ref)"])
