# ============================================================================
# test_divider.py    Tests of the divider bench's edge counting
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from blendt.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "divider_bench", Path(__file__).resolve().parents[1] / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

PS = 1e-12


def clock_and_divided(ratio=20, periods=12, period=100 * PS, delay=37 * PS):
    clock = np.arange(ratio * (periods + 1) + 5) * period + 10 * PS
    divided = clock[ratio // 2::ratio][:periods + 1] + delay
    return clock, divided


# ----------------------------------------------------------------------------
# period_cycles and miscounts
# ----------------------------------------------------------------------------
def test_exact_ratio():
    clock, divided = clock_and_divided(ratio=20)
    cycles = divider.period_cycles(clock, divided)
    assert cycles == pytest.approx([20.0] * 12, abs=1e-9)
    assert divider.miscounts(cycles, 20) == []


def test_wrong_ratio_is_flagged_in_every_period():
    clock, divided = clock_and_divided(ratio=24)
    cycles = divider.period_cycles(clock, divided)
    assert divider.miscounts(cycles, 12) == list(range(12))
    assert divider.miscounts(cycles, 48) == list(range(12))


def test_missing_clock_edge_flags_one_period():
    clock, divided = clock_and_divided(ratio=16)
    k = int(np.searchsorted(clock, divided[4])) + 3
    cycles = divider.period_cycles(np.delete(clock, k), divided)
    assert cycles[4] == pytest.approx(15.0, abs=1e-9)
    assert divider.miscounts(cycles, 16) == [4]


def test_extra_clock_edge_flags_one_period():
    clock, divided = clock_and_divided(ratio=16)
    k = int(np.searchsorted(clock, divided[7])) + 2
    extra = (clock[k] + clock[k + 1]) / 2
    cycles = divider.period_cycles(np.sort(np.append(clock, extra)), divided)
    assert cycles[7] == pytest.approx(17.0, abs=1e-9)
    assert divider.miscounts(cycles, 16) == [7]


def test_latency_sliding_across_a_clock_period_is_no_fault():
    # A plain count gives 21 in the period where the latency passes one clock period.
    period, ratio = 100 * PS, 20
    clock = np.arange(ratio * 14) * period
    causes = clock[ratio::ratio][:12]
    divided = causes + np.linspace(0.9, 1.1, causes.size) * period
    plain = np.diff(np.searchsorted(clock, divided, side="right"))
    assert ratio + 1 in plain
    assert divider.miscounts(divider.period_cycles(clock, divided), ratio) == []


def test_swapped_edge_lists_fail():
    clock, divided = clock_and_divided(ratio=20)
    with pytest.raises(MeasureError):
        divider.period_cycles(divided, clock)


@pytest.mark.parametrize("clock, divided", [
    ([], [1e-9, 2e-9]),
    (np.arange(50) * 1e-10, [1e-9]),
    (np.arange(50) * 1e-10, [1e-9, float("nan"), 3e-9]),
    (np.arange(50) * 1e-10, [3e-9, 2e-9]),
    (np.r_[np.arange(50) * 1e-10, 1e-9], [1e-9, 2e-9]),
    (np.arange(50) * 1e-10, [1e-9, 6e-9]),
])
def test_garbled_edges_fail(clock, divided):
    with pytest.raises(MeasureError):
        divider.period_cycles(clock, divided)


def test_edge_after_the_record_is_dropped():
    clock, divided = clock_and_divided(ratio=16, delay=75 * PS)
    clock = clock[clock <= divided[-1] - 20 * PS]
    kept = divider.judged_edges(clock, divided)
    assert kept.size == divided.size - 1
    assert divider.miscounts(divider.period_cycles(clock, kept), 16) == []


def test_edges_inside_the_record_are_kept():
    clock, divided = clock_and_divided(ratio=16)
    assert divider.judged_edges(clock, divided) == pytest.approx(divided)


def test_two_edges_after_the_record_fail():
    clock, divided = clock_and_divided(ratio=16)
    divided = np.append(divided, [clock[-1] + 50 * PS, clock[-1] + 80 * PS])
    with pytest.raises(MeasureError):
        divider.judged_edges(clock, divided)
    with pytest.raises(MeasureError):
        divider.judged_edges([1e-9], divided)


@pytest.mark.parametrize("cycles, ratio", [
    ([], 16), ([16, 16], 0), ([16, 16], 2.5), ([16, float("nan")], 16)])
def test_bad_miscount_input_fails(cycles, ratio):
    with pytest.raises(MeasureError):
        divider.miscounts(cycles, ratio)


# ----------------------------------------------------------------------------
# fastest_frequency
# ----------------------------------------------------------------------------
def test_fastest_frequency_in_either_order():
    slow = np.full(30, 100 * PS)
    fast = np.full(30, 80 * PS)
    for periods in (np.r_[slow, fast], np.r_[fast, slow]):
        edges = np.r_[0.0, np.cumsum(periods)]
        assert divider.fastest_frequency(edges, 8) == pytest.approx(12.5e9, rel=1e-9)


def test_fastest_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        divider.fastest_frequency(np.arange(8) * 100 * PS, 8)
    with pytest.raises(MeasureError):
        divider.fastest_frequency(np.r_[np.arange(12), 5] * 100 * PS, 8)


# ----------------------------------------------------------------------------
# ramp_time and the deck's ramp
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, nanoseconds", [(16, 32 * 16 / 24), (20, 32 * 20 / 24), (24, 32.0)])
def test_ramp_time_is_in_proportion_to_the_ratio(ratio, nanoseconds):
    assert divider.ramp_time(ratio) == pytest.approx(nanoseconds * 1e-9, rel=1e-12)


@pytest.mark.parametrize("ratio", [0, -24, 20.5])
def test_a_bad_ratio_has_no_ramp(ratio):
    with pytest.raises(MeasureError):
        divider.ramp_time(ratio)


def test_the_deck_ramps_to_vdd_and_holds_at_its_ratio():
    text = divider.deck(16, 0, 0, "header.sp", "cells.spice", "divide16.txt")
    top, stop = 3e-9 + 32e-9 * 16 / 24, 3e-9 + 32e-9 * 16 / 24 + 3e-9
    assert f"pwl(0 0.27 3.000000e-09 0.27 {top:.6e} {{vdd}} {stop:.6e} {{vdd}})" in text
    assert f"tran 3.000e-12 {stop:.6e} 0 3.000e-12 uic" in text
