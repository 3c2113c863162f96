# ============================================================================
# test_ring_bench.py    Run plan and lock point of the ring bench
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ring  # noqa: E402


# run plan
def test_expected_periods_extrapolate_linearly():
    history = [[100e-12, 90e-12, 80e-12], [110e-12, 99e-12, 88e-12]]
    assert ring.expected_periods(history) == pytest.approx([120e-12, 108e-12, 96e-12])


def test_expected_periods_never_shrink():
    history = [[110e-12] * 3, [100e-12] * 3]
    assert ring.expected_periods(history) == pytest.approx([100e-12] * 3)


def test_expected_periods_first_bands():
    assert ring.expected_periods([]) == [ring.FIRST_PERIOD] * 3
    assert ring.expected_periods([[1e-10, 2e-10, 3e-10]]) == pytest.approx(
        [ring.FIRST_STEP * 1e-10, ring.FIRST_STEP * 2e-10, ring.FIRST_STEP * 3e-10])


def test_dwell_covers_the_cycles():
    period = 150e-12
    dwells = ring.dwell_times([period] * 3)
    windows = ring.windows(dwells)
    # the first step also holds the start-up period, which is never measured
    assert windows[0][1] - windows[0][0] >= (ring.CYCLES + 1 + ring.STARTUP_CYCLES) * period
    for start, stop in windows[1:]:
        assert stop - start >= (ring.CYCLES + 1) * period
        assert stop - start < (ring.CYCLES + 2) * period
    assert windows[0][0] == pytest.approx(ring.START)
    assert windows[1][0] == pytest.approx(dwells[0] + ring.SETTLE)


def test_dwell_rejects_garbage():
    with pytest.raises(ring.BenchError):
        ring.dwell_times([1e-10, 1e-10])
    with pytest.raises(ring.BenchError):
        ring.dwell_times([1e-10, 0.0, 1e-10])
    with pytest.raises(ring.BenchError):
        ring.dwell_times([1e-10, float("nan"), 1e-10])


# lock point
def test_lock_point_known_answer():
    # ln f linear in Vctrl with kappa 1.3 /V, 6 GHz at 0.33 V
    f = [6e9 * math.exp(1.3 * (v - 0.33)) for v in ring.VCTRL_STEPS]
    vctrl, gain = ring.lock_point(f)
    assert vctrl == pytest.approx(0.33, abs=1e-9)
    assert gain == pytest.approx(1.3, rel=1e-9)


def test_lock_point_upper_segment_and_sign():
    f = [5.0e9, 5.6e9, 6.4e9]
    vctrl, gain = ring.lock_point(f)
    assert 0.35 < vctrl < 0.43
    assert gain == pytest.approx(math.log(6.4 / 5.6) / 0.08)
    falling = [6.4e9, 5.6e9, 5.0e9]
    vctrl, gain = ring.lock_point(falling)
    assert gain < 0


def test_lock_point_out_of_band():
    assert ring.lock_point([4e9, 4.5e9, 5e9]) is None
    with pytest.raises(ring.BenchError):
        ring.lock_point([4e9, 5e9])
    with pytest.raises(ring.BenchError):
        ring.lock_point([0.0, 5e9, 7e9])


def test_choose_lock_band_nearest_middle_in_both_orders():
    near = [5.7e9, 6.05e9, 6.4e9]     # 6 GHz just below 0.35 V
    far = [6.0e9, 6.6e9, 7.2e9]       # 6 GHz at 0.27 V
    assert ring.choose_lock_band([far, near])[0] == 1
    assert ring.choose_lock_band([near, far])[0] == 0
    assert ring.choose_lock_band([[1e9, 1.1e9, 1.2e9]]) is None


# band measurement
def synthetic(frequencies, dwells, current=1e-4, ripple=0.0, startup=(0, 0, 1.0), step=0.25e-12):
    """P1 and the supply current of a ring stepped through the frequencies.

    Periods startup[0] to startup[1] after the start (counted in rising edges)
    run at startup[2] times the first frequency. The current carries a ripple
    of the given share in phase with P1.
    """
    time = np.arange(0.0, sum(dwells), step)
    edges = np.cumsum([0.0] + list(dwells))
    frequency = np.select([(time >= a) & (time < b) for a, b in zip(edges[:-1], edges[1:])], frequencies,
                          frequencies[-1])
    first, last, scale = startup
    for _ in range(2):
        cycles = np.cumsum(frequency) * step
        frequency = np.where((cycles >= first) & (cycles < last), scale * frequencies[0], frequency)
    phase = 2 * math.pi * np.cumsum(frequency) * step
    supply = -current * (1 + ripple * np.sin(phase))
    return {"time": time, "v(p1)": 0.35 + 0.35 * np.sin(phase), "i(vosc)": supply}


def test_measure_band_known_answer():
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([1 / x for x in f])
    measured, currents = ring.measure_band(synthetic(f, dwells), dwells, 0.7)
    assert measured == pytest.approx(f, rel=2e-4)
    assert currents == pytest.approx([1e-4] * 3, rel=1e-6)


def test_measure_band_current_over_whole_periods():
    # a full-scale ripple averages out only over whole periods
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([1 / x for x in f])
    measured, currents = ring.measure_band(synthetic(f, dwells, ripple=1.0), dwells, 0.7)
    assert measured == pytest.approx(f, rel=2e-4)
    assert currents == pytest.approx([1e-4] * 3, rel=1e-4)


def test_measure_band_skips_a_late_start_up_period():
    # 3 GHz: the first rising edge comes after START, and the period that
    # follows it runs 20% slow
    f = [3e9, 3.3e9, 3.6e9]
    dwells = ring.dwell_times([1 / x for x in f])
    assert 1 / f[0] > ring.START
    table = synthetic(f, dwells, startup=(1, 2, 0.8))
    assert ring.measure.crossings(table["time"], table["v(p1)"], 0.35, "rise")[0] > ring.START
    measured, _ = ring.measure_band(table, dwells, 0.7)
    assert measured == pytest.approx(f, rel=2e-4)


def test_measure_band_skips_start_up_periods_before_start():
    # 10 GHz: the second and third periods run 20% fast and end before START,
    # so the window starts at START rather than at the second rising edge
    f = [10e9, 11e9, 12e9]
    dwells = ring.dwell_times([1 / x for x in f])
    table = synthetic(f, dwells, startup=(1, 3, 1.2))
    edges = ring.measure.crossings(table["time"], table["v(p1)"], 0.35, "rise")
    assert edges[1] < edges[2] < ring.START < edges[3]
    measured, _ = ring.measure_band(table, dwells, 0.7)
    assert measured == pytest.approx(f, rel=2e-4)


def test_measure_band_too_few_cycles():
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([0.5 / x for x in f])
    measured, currents = ring.measure_band(synthetic(f, dwells), dwells, 0.7)
    assert measured is None and currents is None


def test_measure_band_without_oscillation():
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([1 / x for x in f])
    table = synthetic(f, dwells)
    table["v(p1)"] = 0.7 * np.ones_like(table["time"])
    assert ring.measure_band(table, dwells, 0.7) == (None, None)


def test_measure_band_rejects_garbled_traces():
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([1 / x for x in f])
    table = synthetic(f, dwells)
    table["v(p1)"][1000] = float("nan")
    with pytest.raises(ring.measure.MeasureError):
        ring.measure_band(table, dwells, 0.7)
    table = synthetic(f, dwells)
    table["i(vosc)"] = table["i(vosc)"][:-1]
    with pytest.raises(ring.measure.MeasureError):
        ring.measure_band(table, dwells, 0.7)
    del table["i(vosc)"]
    with pytest.raises(KeyError):
        ring.measure_band(table, dwells, 0.7)


# band set
def band(low, kappa=1.3):
    """Frequencies at the three steps of a band with ln f linear in Vctrl."""
    return [low * math.exp(kappa * (v - ring.VCTRL_STEPS[0])) for v in ring.VCTRL_STEPS]


def test_band_summary_known_answer():
    table = [band(8e9, 1.2), band(5e9, 1.5), band(4.5e9, 1.1), band(2.5e9, 1.4)]
    summary = ring.band_summary(table)
    assert summary["floor"] == pytest.approx(2.5e9)
    assert summary["floor_band"] == 3
    assert summary["ceiling"] == pytest.approx(8e9 * math.exp(1.2 * 0.16))
    assert summary["ceiling_band"] == 0
    # band 0 starts above 6 GHz and band 3 ends below 4 GHz, so neither kappa counts
    assert summary["bands_reaching"] == [1, 2]
    assert summary["kappa_min"] == pytest.approx(1.1)
    assert summary["kappa_min_band"] == 2
    assert summary["kappa_max"] == pytest.approx(1.5)
    assert summary["kappa_max_band"] == 1
    assert summary["least_span_pct"] == pytest.approx(100 * (math.exp(1.1 * 0.16) - 1))
    assert summary["first_step_pct"] == pytest.approx(100 * (8 / 5 - 1))


def test_band_summary_extremes_in_both_orders():
    slow, fast = band(3.5e9, 1.1), band(5.8e9, 1.3)
    middle = [band(4.2e9, 1.2), band(4.8e9, 1.45)]
    forward = ring.band_summary([fast] + middle + [slow])
    backward = ring.band_summary([slow] + middle[::-1] + [fast])
    for summary in (forward, backward):
        assert summary["floor"] == pytest.approx(3.5e9)
        assert summary["ceiling"] == pytest.approx(5.8e9 * math.exp(1.3 * 0.16))
        assert summary["kappa_min"] == pytest.approx(1.1)
        assert summary["kappa_max"] == pytest.approx(1.45)
    assert (forward["floor_band"], forward["ceiling_band"]) == (3, 0)
    assert (backward["floor_band"], backward["ceiling_band"]) == (0, 3)
    assert (forward["kappa_min_band"], forward["kappa_max_band"]) == (3, 2)
    assert (backward["kappa_min_band"], backward["kappa_max_band"]) == (0, 1)


def test_band_summary_falling_band_sets_floor_and_ceiling():
    # a band whose frequency falls with Vctrl still bounds the set by its own extremes
    table = [[7e9, 6.5e9, 6e9], band(3e9)]
    summary = ring.band_summary(table)
    assert summary["ceiling"] == pytest.approx(7e9)
    assert summary["floor"] == pytest.approx(3e9)
    assert summary["kappa_min"] < 0


def test_band_summary_rejects_garbage():
    good = band(5e9)
    for table in ([good], [good, [5e9, 6e9]], [good, [5e9, float("nan"), 6e9]],
                  [good, [5e9, 0.0, 6e9]], [good, [5e9, "6e9", 7e9]], [good, [5e9, -1e9, 6e9]]):
        with pytest.raises(ring.BenchError):
            ring.band_summary(table)
    with pytest.raises(ring.BenchError):
        ring.band_summary([band(7e9), band(6.5e9)])


# v2i margins
def test_margin_deck_probes_every_device_at_both_ends():
    text = ring.margin_deck("header.sp", "cells.sp")
    for name, _, _, pmos in ring.V2I_DEVICES:
        for voltage in (0.27, 0.43):
            assert f"print m_{name}_{ring.label(voltage)}" in text
    assert "alter vcs dc = 0.27" in text and "alter vcs dc = 0.43" in text
    # Vds of a PMOS is taken source minus drain, so a saturated device reads positive
    assert "let m_npd_0v27 = (v(vosc) - v(sp)) - @n.xv2i.npd[vdssat]" in text
    assert "let m_nctl_0v43 = (v(xv2i.fb) - v(xv2i.deg)) - @n.xv2i.nctl[vdssat]" in text


def test_time_step_follows_the_fastest_step():
    assert ring.time_step(5, [180e-12, 160e-12, 150e-12]) == pytest.approx(150e-12 / ring.STEPS_PER_CYCLE)
    assert ring.time_step(5, [150e-12, 160e-12, 180e-12]) == pytest.approx(150e-12 / ring.STEPS_PER_CYCLE)
    assert ring.time_step(5, [400e-12] * 3) == ring.LONGEST_STEP
    assert ring.time_step(1, [80e-12] * 3) == ring.MAX_STEP
    assert ring.time_step(0, [1e-9] * 3) == ring.MAX_STEP


# deck
def test_deck_loads_the_taps_as_the_core_does():
    text = ring.deck(10, ring.dwell_times([2e-10] * 3), "header.sp", "cells.sp", 4e-12)
    assert "XTAP  VDD 0 P2 PRESCALE tapbuf" in text
    assert "XPRE  VDD 0 PRESCALE QUARTER tspc4" in text
    assert "XDIV  VDD 0 QUARTER S0 S1 FBCLK div456" in text
    assert "CDUM  DUMMY  0 {0.5f*cap_scale}" in text
    for net in ring.WIRED_NETS:
        assert f"CW_{net:<8s} {net:<8s} 0 {{wire_cap}}" in text
    # code 10 sets B1 and B3 only
    assert "RB1   VDD B1 1k" in text and "RB3   VDD B3 1k" in text
    assert "RB0   0 B0 1k" in text and "RB4   0 B4 1k" in text
    assert "tran 4.000e-12" in text
