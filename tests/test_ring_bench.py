# ============================================================================
# test_ring_bench.py    Run plan and lock point of the ring bench
# ============================================================================
import math
import sys
from pathlib import Path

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
    for (start, stop), dwell in zip(ring.windows(dwells), dwells):
        assert stop - start >= (ring.CYCLES + 1) * period
    assert ring.windows(dwells)[0][0] == pytest.approx(ring.START)
    assert ring.windows(dwells)[1][0] == pytest.approx(dwells[0] + ring.SETTLE)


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
def synthetic(frequencies, dwells, current=1e-4, step=1e-12):
    import numpy as np
    time = np.arange(0.0, sum(dwells), step)
    phase, start, signal = 0.0, 0.0, []
    edges = np.cumsum([0.0] + list(dwells))
    frequency = np.select([(time >= a) & (time < b) for a, b in zip(edges[:-1], edges[1:])], frequencies,
                          frequencies[-1])
    phase = 2 * math.pi * np.cumsum(frequency) * step
    return {"time": time, "v(p1)": 0.35 + 0.35 * np.sin(phase), "i(vosc)": -current * np.ones_like(time)}


def test_measure_band_known_answer():
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([1 / x for x in f])
    measured, currents = ring.measure_band(synthetic(f, dwells), dwells, 0.7)
    assert measured == pytest.approx(f, rel=2e-3)
    assert currents == pytest.approx([1e-4] * 3, rel=1e-6)


def test_measure_band_too_few_cycles():
    f = [5e9, 6e9, 7e9]
    dwells = ring.dwell_times([0.5 / x for x in f])
    measured, currents = ring.measure_band(synthetic(f, dwells), dwells, 0.7)
    assert measured is None and currents is None
