# ============================================================================
# test_hold_bench.py    Settling, time constant and leakage of the hold bench
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import hold  # noqa: E402
from blendt import measure, ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VHALF = 0.35


def decay(start, tau, stop=600 * NS, points=6001):
    """A node relaxing from start onto VHALF with one time constant."""
    time = np.linspace(0.0, stop, points)
    return time, VHALF + (start - VHALF) * np.exp(-time / tau)


# ----------------------------------------------------------------------------
# value_at
# ----------------------------------------------------------------------------
def test_value_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert hold.value_at(time, [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    assert hold.value_at(time, [0.0, 10.0, 30.0], 2.0) == pytest.approx(30.0)


@pytest.mark.parametrize("instant", [-0.1, 2.1, math.nan, None, "late"])
def test_value_at_outside_the_data_fails(instant):
    with pytest.raises(measure.MeasureError):
        hold.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], instant)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
    ([0.0], [0.0]),
])
def test_value_at_bad_waveform_fails(time, signal):
    with pytest.raises(measure.MeasureError):
        hold.value_at(time, signal, 0.5)


# ----------------------------------------------------------------------------
# hold_errors
# ----------------------------------------------------------------------------
def test_hold_error_of_a_known_decay():
    time, node = decay(0.0, 50 * NS)
    vhalf = np.full_like(time, VHALF)
    errors = hold.hold_errors(time, {"zero": node}, vhalf, 200 * NS, VHALF)
    assert errors["zero"] == pytest.approx(VHALF * math.exp(-4.0), rel=1e-4)


def test_hold_error_from_above_is_a_magnitude():
    time, node = decay(0.7, 50 * NS)
    vhalf = np.full_like(time, VHALF)
    errors = hold.hold_errors(time, {"vctrl": node}, vhalf, 100 * NS, VHALF)
    assert errors["vctrl"] == pytest.approx(0.35 * math.exp(-2.0), rel=1e-4)


def test_hold_error_keeps_each_node():
    time, slow = decay(0.0, 80 * NS)
    _, fast = decay(0.7, 20 * NS)
    vhalf = np.full_like(time, VHALF)
    errors = hold.hold_errors(time, {"zero": slow, "vctrl": fast}, vhalf, 160 * NS, VHALF)
    assert errors["zero"] == pytest.approx(VHALF * math.exp(-2.0), rel=1e-4)
    assert errors["vctrl"] == pytest.approx(0.35 * math.exp(-8.0), rel=1e-3)
    assert errors["zero"] > errors["vctrl"]


@pytest.mark.parametrize("present, settled, expected", [
    (0.349, 0.350, 2e-3),     # the switches drag VHALF towards the node
    (0.350, 0.349, 2e-3),
])
def test_hold_error_takes_the_worse_vhalf_in_both_orders(present, settled, expected):
    time = np.array([0.0, 1.0, 2.0])
    node = np.full(3, 0.348)
    vhalf = np.full(3, present)
    errors = hold.hold_errors(time, {"zero": node}, vhalf, 1.0, settled)
    assert errors["zero"] == pytest.approx(expected, abs=1e-9)


def test_hold_error_without_nodes_fails():
    with pytest.raises(measure.MeasureError):
        hold.hold_errors([0.0, 1.0], {}, [VHALF, VHALF], 0.5, VHALF)


def test_hold_error_after_the_run_fails():
    time, node = decay(0.0, 50 * NS, stop=400 * NS)
    with pytest.raises(measure.MeasureError):
        hold.hold_errors(time, {"zero": node}, np.full_like(time, VHALF), 512 * NS, VHALF)


def test_hold_error_with_a_bad_settled_vhalf_fails():
    time, node = decay(0.0, 50 * NS)
    with pytest.raises(measure.MeasureError):
        hold.hold_errors(time, {"zero": node}, np.full_like(time, VHALF), 100 * NS, math.nan)


# ----------------------------------------------------------------------------
# time_constant
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start", [0.0, 0.7])
def test_time_constant_of_a_known_decay(start):
    time, node = decay(start, 72 * NS)
    assert hold.time_constant(time, node - VHALF) == pytest.approx(72 * NS, rel=1e-3)


def test_time_constant_reads_the_tail():
    time = np.linspace(0.0, 600 * NS, 6001)
    # a fast start that has fallen below the upper level before the slow tail
    error = 0.3 * np.exp(-time / (5 * NS)) + 0.02 * np.exp(-time / (60 * NS))
    assert hold.time_constant(time, error, high=10e-3, low=2e-3) == pytest.approx(60 * NS, rel=0.02)


def test_time_constant_of_an_error_that_never_falls_fails():
    time, node = decay(0.0, 400 * NS)
    with pytest.raises(measure.MeasureError):
        hold.time_constant(time, node - VHALF)


def test_time_constant_of_an_error_that_starts_small_fails():
    time = np.linspace(0.0, 100 * NS, 101)
    with pytest.raises(measure.MeasureError):
        hold.time_constant(time, 0.01 * np.exp(-time / (10 * NS)))


@pytest.mark.parametrize("high, low", [(5e-3, 30e-3), (30e-3, 0.0)])
def test_time_constant_with_bad_levels_fails(high, low):
    time, node = decay(0.0, 50 * NS)
    with pytest.raises(measure.MeasureError):
        hold.time_constant(time, node - VHALF, high=high, low=low)


# ----------------------------------------------------------------------------
# worst_leakage
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("currents", [(-0.2e-9, 3e-9), (3e-9, -0.2e-9), (-3e-9, 0.2e-9)])
def test_worst_leakage_is_the_largest_magnitude_in_either_order(currents):
    assert hold.worst_leakage(currents) == pytest.approx(3e-9)


@pytest.mark.parametrize("currents", [(), (1e-9, math.nan)])
def test_worst_leakage_of_missing_currents_fails(currents):
    with pytest.raises(measure.MeasureError):
        hold.worst_leakage(currents)


def test_leakage_log_reads_each_point():
    text = (CASES / "hold_leakage.log").read_text()
    currents, loads = hold.leakage_currents(text)
    assert currents == pytest.approx([-2.4e-11, 1.943085e-10])
    assert loads == pytest.approx([-2.02942e-08, -1.27041e-08])
    assert hold.worst_leakage(currents) == pytest.approx(1.943085e-10)


def test_leakage_log_with_a_point_missing_fails():
    text = (CASES / "hold_leakage.log").read_text().replace("leak1 =", "leakx =")
    with pytest.raises(ngspice.SimulationError):
        hold.leakage_currents(text)


def test_leakage_log_at_the_corner_temperature_fails():
    text = (CASES / "hold_leakage.log").read_text()
    cold = text.replace("TEMP = 125.000000", "TEMP = -40.000000", 1)
    with pytest.raises(hold.BenchError):
        hold.leakage_currents(cold)


# ----------------------------------------------------------------------------
# Decks and the bench without a run
# ----------------------------------------------------------------------------
def test_settle_deck_presets_both_nodes_and_asserts_hold_at_zero():
    deck = hold.settle_deck(0.7, "header.sp", "cells.spice", 0.7, "data.txt")
    assert ".ic v(vctrl)=0.7 v(xlpf.zero)=0.7" in deck
    assert "pwl(0 0 2.000e-11 {vdd})" in deck
    assert "pwl(0 {vdd} 2.000e-11 0)" in deck
    stop = float(deck.split(".tran ")[1].split()[1])
    assert stop > hold.SETTLE_CYCLES * hold.REFCLK_PERIOD
    assert ngspice.END_MARKER in deck
    for net in ("vhalf", "vctrl", "up", "dnb", "rbias"):
        assert f"cw_{net:<6} {net:<6} 0 {{wire_cap}}" in deck


def test_leakage_deck_holds_hold_off_at_both_points():
    deck = hold.leakage_deck("header.sp", "cells.spice", 0.7)
    assert "vpin_hold drive_hold 0 0" in deck
    assert "vpin_holdb drive_holdb 0 {vdd}" in deck
    assert "xlpf  0 filter hold holdb vhalf lpf" in deck
    for voltage in hold.LEAKAGE_POINTS:
        assert f"alterparam vforce={voltage}" in deck
    assert deck.count(f"reset\noption temp={hold.LEAKAGE_TEMP}\nop") == len(hold.LEAKAGE_POINTS)


def test_bench_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(hold.BenchError):
        hold.main()


def test_bench_without_a_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.sp"))
    with pytest.raises(hold.BenchError):
        hold.main()
