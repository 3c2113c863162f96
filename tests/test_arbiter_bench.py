# ============================================================================
# test_arbiter_bench.py    Tests of the arbiter bench's measurements
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from blendt import measure
from blendt.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "arbiter_bench", Path(__file__).resolve().parents[1] / "benches" / "arbiter.py")
arbiter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(arbiter)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = 4 * NS


def square(time, rises, high, edge=20 * PS, top=VDD):
    """Trapezoid pulses rising at each time in rises, high for the given time."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - high + edge / 2) / edge, 0, 1)
        wave += top * (up - down)
    return wave


# ----------------------------------------------------------------------------
# pair_offsets
# ----------------------------------------------------------------------------
def test_offsets_keep_their_sign():
    reference = 1 * NS + PERIOD * np.arange(4)
    feedback = reference + np.array([-10, 10, -222, 222]) * PS
    assert arbiter.pair_offsets(reference, feedback) / PS == pytest.approx([-10, 10, -222, 222])


def test_offsets_ignore_far_feedback_edges():
    reference = 1 * NS + PERIOD * np.arange(3)
    feedback = np.sort(np.r_[reference + 5 * PS, reference[-1] + 2.5 * NS])
    assert arbiter.pair_offsets(reference, feedback) / PS == pytest.approx([5, 5, 5])


@pytest.mark.parametrize("reference, feedback", [
    ([], [1 * NS]),
    ([1 * NS], []),
    ([1 * NS, 5 * NS], [1 * NS]),                       # second REF edge has no FB edge
    ([1 * NS], [0.9 * NS, 1.1 * NS]),                   # two FB edges for one REF edge
    ([5 * NS, 1 * NS], [1 * NS, 5 * NS]),
    ([1 * NS, float("nan")], [1 * NS, 5 * NS]),
])
def test_garbled_edges_fail(reference, feedback):
    with pytest.raises(MeasureError):
        arbiter.pair_offsets(reference, feedback)


# ----------------------------------------------------------------------------
# reading_instants and decisions_at
# ----------------------------------------------------------------------------
def test_late_is_read_at_the_falling_edge_not_the_rising_one():
    # LATE is 0 at REF's rising edge and settles to 1 a nanosecond later,
    # so a read at the rising edge would give 0.
    time = np.linspace(0, 12 * NS, 12001)
    rises = np.array([1, 5, 9]) * NS
    ref = square(time, rises, 2 * NS)
    late = square(time, rises + 1 * NS, 1.5 * NS)
    instants = arbiter.reading_instants(measure.crossings(time, ref, VDD / 2, "rise"),
                                        measure.crossings(time, ref, VDD / 2, "fall"))
    assert instants / NS == pytest.approx([3, 7, 11], abs=1e-3)
    assert list(arbiter.decisions_at(time, late, instants, VDD)) == [1, 1, 1]
    assert list(arbiter.decisions_at(time, late, rises, VDD)) == [0, 0, 0]


def test_half_way_late_is_undecided():
    time = np.linspace(0, 4 * NS, 401)
    late = np.full_like(time, VDD / 2)
    assert list(arbiter.decisions_at(time, late, [2 * NS], VDD)) == [-1]
    assert list(arbiter.decisions_at(time, late * 0.3, [2 * NS], VDD)) == [0]
    assert list(arbiter.decisions_at(time, late * 1.7, [2 * NS], VDD)) == [1]


def test_missing_falling_edge_fails():
    with pytest.raises(MeasureError):
        arbiter.reading_instants([1 * NS, 5 * NS], [3 * NS])
    with pytest.raises(MeasureError):
        arbiter.reading_instants([1 * NS], [3 * NS, 3.5 * NS])


@pytest.mark.parametrize("instants", [[], [5 * NS], [float("nan")]])
def test_reading_outside_the_waveform_fails(instants):
    time = np.linspace(0, 4 * NS, 401)
    with pytest.raises(MeasureError):
        arbiter.decisions_at(time, np.zeros_like(time), instants, VDD)


# ----------------------------------------------------------------------------
# wrong_decisions
# ----------------------------------------------------------------------------
def test_decision_table():
    offsets = np.array([-222, -10, 10, 222, -3, 3]) * PS
    right = [0, 0, 1, 1, 1, 0]                          # the last two sit inside the guard
    assert arbiter.wrong_decisions(offsets, right) == []
    swapped = [1, 1, 0, 0, 0, 1]
    assert arbiter.wrong_decisions(offsets, swapped) == [0, 1, 2, 3]
    undecided = [0, -1, 1, 1, 0, 0]
    assert arbiter.wrong_decisions(offsets, undecided) == [1]


def test_rewritten_decision_is_counted():
    # the failure of the old arbiter: LATE reads 1 at every phase
    offsets = np.array([-222, -10, 10, 222]) * PS
    assert arbiter.wrong_decisions(offsets, [1, 1, 1, 1]) == [0, 1]


@pytest.mark.parametrize("offsets, decisions", [
    ([], []), ([10 * PS], [1, 0]), ([float("nan")], [1]), ([10 * PS], [2])])
def test_bad_decision_table_fails(offsets, decisions):
    with pytest.raises(MeasureError):
        arbiter.wrong_decisions(offsets, decisions)


# ----------------------------------------------------------------------------
# flip_offset
# ----------------------------------------------------------------------------
def test_flip_offset_is_the_midpoint():
    offsets = np.array([-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]) * PS
    assert arbiter.flip_offset(offsets, np.array([0, 0, 0, 0, 0, 0, 1, 1])) / PS == pytest.approx(2.0)
    assert arbiter.flip_offset(offsets, np.array([0, 1, 1, 1, 1, 1, 1, 1])) / PS == pytest.approx(-3.0)


def test_flip_offset_sorts_the_sweep():
    offsets = np.array([1.5, -0.5, 0.5, -1.5]) * PS
    assert arbiter.flip_offset(offsets, np.array([1, 0, 1, 0])) / PS == pytest.approx(0.0)


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 0],          # never flips
    [1, 1, 1, 1],
    [1, 1, 0, 0],          # flips the wrong way
    [0, 1, 0, 1],          # flips twice
    [0, -1, 1, 1],         # undecided
])
def test_flip_offset_fails_without_one_clean_flip(decisions):
    offsets = np.array([-1.5, -0.5, 0.5, 1.5]) * PS
    with pytest.raises(MeasureError):
        arbiter.flip_offset(offsets, np.array(decisions))


def test_flip_offset_needs_two_points():
    with pytest.raises(MeasureError):
        arbiter.flip_offset(np.array([1 * PS]), np.array([1]))


# ----------------------------------------------------------------------------
# both_high_widths
# ----------------------------------------------------------------------------
def test_both_high_width_in_either_order():
    time = np.linspace(0, 8 * NS, 80001)
    early = square(time, [1 * NS], 60 * PS)
    late = square(time, [1.02 * NS], 40 * PS)
    for up, down in ((early, late), (late, early)):
        widths = arbiter.both_high_widths(time, up, down, VDD / 2, [0.9 * NS], 2 * NS)
        assert widths / PS == pytest.approx([40], abs=0.1)


def test_long_and_short_widths_are_told_apart():
    time = np.linspace(0, 8 * NS, 80001)
    up = square(time, [1 * NS], 40 * PS) + square(time, [5 * NS], 600 * PS)
    widths = arbiter.both_high_widths(time, up, up, VDD / 2, [0.9 * NS, 4.9 * NS], 2 * NS)
    assert widths / PS == pytest.approx([40, 600], abs=0.1)


def test_width_without_a_pulse_fails():
    time = np.linspace(0, 4 * NS, 4001)
    up = square(time, [1 * NS], 40 * PS)
    with pytest.raises(MeasureError):
        arbiter.both_high_widths(time, up, np.zeros_like(time), VDD / 2, [0.9 * NS], 2 * NS)
    with pytest.raises(MeasureError):
        arbiter.both_high_widths(time, up, up, VDD / 2, [3 * NS], 2 * NS)


# ----------------------------------------------------------------------------
# Written waveforms
# ----------------------------------------------------------------------------
def test_written_pairs_give_their_decisions():
    table = measure.read_table(CASES / "arbiter_pairs.txt", ["v(refclk)", "v(fbclk)", "v(late)"])
    time = table["time"]
    reference = measure.crossings(time, table["v(refclk)"], VDD / 2, "rise")
    falls = measure.crossings(time, table["v(refclk)"], VDD / 2, "fall")
    feedback = measure.crossings(time, table["v(fbclk)"], VDD / 2, "rise")
    offsets = arbiter.pair_offsets(reference, feedback)
    decisions = arbiter.decisions_at(time, table["v(late)"],
                                     arbiter.reading_instants(reference, falls), VDD)
    assert offsets / PS == pytest.approx([-10, 10, -222, 222], abs=0.01)
    assert list(decisions) == [0, 1, 0, 1]
    assert arbiter.wrong_decisions(offsets, decisions) == []


def test_garbled_written_pairs_fail():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "arbiter_garbled.txt", ["v(refclk)", "v(fbclk)", "v(late)"])
