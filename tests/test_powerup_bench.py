# ============================================================================
# test_powerup_bench.py    Settling, raw state and FB count of the power-up bench
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import powerup  # noqa: E402
from blendt import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def rise(target, tau, start=10 * NS, stop=400 * NS, points=40001):
    """A node rising from 0 onto its target with one time constant from start."""
    time = np.linspace(0.0, stop, points)
    signal = np.where(time < start, 0.0, target * (1 - np.exp(-(time - start) / tau)))
    return time, signal


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("tolerance", [0.01, 0.02])
def test_settle_time_of_a_known_rise(tolerance):
    time, signal = rise(0.35, 20 * NS)
    found = powerup.settle_time(time, signal, 0.35, tolerance, 10 * NS)
    assert found == pytest.approx(20 * NS * math.log(1 / tolerance), rel=1e-3)


def test_settle_time_of_a_negative_current():
    time, signal = rise(-30e-6, 5 * NS)
    assert powerup.settle_time(time, signal, -30e-6, 0.01, 10 * NS) == pytest.approx(
        5 * NS * math.log(100), rel=1e-3)


def test_settle_time_counts_from_the_release():
    time, signal = rise(0.35, 20 * NS, start=10 * NS)
    late = powerup.settle_time(time, signal, 0.35, 0.01, 0.0)
    assert late == pytest.approx(10 * NS + 20 * NS * math.log(100), rel=1e-3)


def test_settle_time_takes_the_last_entry_into_the_band():
    time = np.linspace(0.0, 100 * NS, 10001)
    signal = np.full_like(time, 1.0)
    signal[(time > 20 * NS) & (time < 60 * NS)] = 1.05
    assert powerup.settle_time(time, signal, 1.0, 0.01, 0.0) == pytest.approx(60 * NS, abs=0.02 * NS)


def test_settle_time_of_a_settled_signal_is_zero():
    time = np.linspace(0.0, 10 * NS, 11)
    assert powerup.settle_time(time, np.full_like(time, 0.35), 0.35, 0.01, 0.0) == 0.0


def test_a_signal_that_ends_outside_fails():
    time, signal = rise(0.35, 200 * NS)
    with pytest.raises(measure.MeasureError, match="ends at"):
        powerup.settle_time(time, signal, 0.35, 0.01, 10 * NS)


@pytest.mark.parametrize("time, signal, target, tolerance, start", [
    ([0.0, 1.0, 2.0], [0.35, 0.35], 0.35, 0.01, 0.0),
    ([0.0, 2.0, 1.0], [0.35, 0.35, 0.35], 0.35, 0.01, 0.0),
    ([0.0, 1.0, 2.0], [0.35, math.nan, 0.35], 0.35, 0.01, 0.0),
    ([0.0, 1.0, 2.0], [0.35, 0.35, 0.35], 0.0, 0.01, 0.0),
    ([0.0, 1.0, 2.0], [0.35, 0.35, 0.35], 0.35, 1.5, 0.0),
    ([0.0, 1.0, 2.0], [0.35, 0.35, 0.35], 0.35, 0.01, 3.0),
])
def test_bad_settling_input_fails(time, signal, target, tolerance, start):
    with pytest.raises(measure.MeasureError):
        powerup.settle_time(time, signal, target, tolerance, start)


# ----------------------------------------------------------------------------
# last_point and node_levels
# ----------------------------------------------------------------------------
def test_last_point_of_a_raw_file():
    point = powerup.last_point((CASES / "powerup_ramp.raw").read_text())
    assert point["time"] == pytest.approx(1.499e-7)
    assert point["v(nbias)"] == pytest.approx(2.0e-3)
    assert point["i(vdd)"] == pytest.approx(-4.2e-5)


def test_node_levels_drop_internal_nodes_and_currents():
    point = powerup.last_point((CASES / "powerup_ramp.raw").read_text())
    assert powerup.node_levels(point) == {"nbias": pytest.approx(2.0e-3),
                                          "xbias.pcas": pytest.approx(0.69)}


def test_a_point_without_nodes_fails():
    with pytest.raises(measure.MeasureError):
        powerup.node_levels({"time": 1.0, "i(vdd)": -1e-5})


def test_a_truncated_raw_file_fails():
    text = (CASES / "powerup_ramp.raw").read_text()
    with pytest.raises(measure.MeasureError, match="numbers"):
        powerup.last_point(text.rsplit("\n", 3)[0])


@pytest.mark.parametrize("text", [
    "",
    "Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0\t1\n\t2\n",
])
def test_a_garbled_raw_file_fails(text):
    with pytest.raises(measure.MeasureError):
        powerup.last_point(text)


def test_a_raw_value_that_does_not_parse_fails():
    text = (CASES / "powerup_ramp.raw").read_text().replace("6.0e-02", "nan")
    with pytest.raises(measure.MeasureError):
        powerup.last_point(text)


# ----------------------------------------------------------------------------
# bias_levels and ring_levels
# ----------------------------------------------------------------------------
def ramp_end():
    """End state of a whole-set ramp: bias nets and pins, inner nodes, ring nodes, supply."""
    levels = {net: 0.1 for net in powerup.BIAS_NETS}
    levels.update({pin: 0.7 for pin in ("hold", "holdb", "pumpen", "up", "upb", "dn", "dnb", "pdn")})
    levels.update({f"t{bit}": 0.0 for bit in range(6)})
    levels.update({"xbias.pcas": 0.69, "xcp.xtrim.nodea": 0.2, "xv2i.nfix": 0.3,
                   "xlpf.c1top": 0.35, "p2": 0.7, "fbclk": 0.0, "xring.n4": 0.4,
                   "xtspc4.a": 0.6, "xbiasdummy.x": 0.5, "vdd": 0.7, "drive_pdn": 0.7})
    return levels


def test_bias_levels_keep_the_bias_path_alone():
    kept = powerup.bias_levels(ramp_end())
    inner = {"xbias.pcas", "xcp.xtrim.nodea", "xv2i.nfix", "xlpf.c1top"}
    assert inner <= set(kept) and set(powerup.BIAS_NETS) <= set(kept)
    assert not {"p2", "fbclk", "xring.n4", "xtspc4.a", "xbiasdummy.x", "vdd", "drive_pdn"} & set(kept)
    assert len(kept) == len(powerup.BIAS_NETS) + 14 + len(inner)
    assert kept["xbias.pcas"] == 0.69


@pytest.mark.parametrize("lost", ["nbias", "pdn", "t5"])
def test_bias_levels_without_a_bias_node_fail(lost):
    levels = ramp_end()
    del levels[lost]
    with pytest.raises(measure.MeasureError, match=lost):
        powerup.bias_levels(levels)


def test_ring_levels_drop_the_supply_and_drive_nodes():
    kept = powerup.ring_levels(ramp_end())
    assert "vdd" not in kept and "drive_pdn" not in kept
    assert kept["xring.n4"] == 0.4 and kept["nbias"] == 0.1 and len(kept) == len(ramp_end()) - 2


def test_the_bias_deck_starts_from_the_ramp_end():
    deck = powerup.bias_deck("header.sp", "cells.spice", ramp_end(), "bias.txt", 10e-12)
    assert "v(xbias.pcas)=0.690000" in deck and "v(nbias)=0.100000" in deck
    assert "v(p2)=" not in deck and "xring" not in deck
    release = f"{powerup.HANDOVER:.6e} {{vdd}} {powerup.HANDOVER + powerup.PDN_EDGE:.6e} 0"
    assert release in deck
    stop = powerup.HANDOVER + powerup.BIAS_WAIT + powerup.BIAS_TAIL
    assert f"tran 1.000e-12 {stop:.6e} 0 1.000e-11" in deck


# ----------------------------------------------------------------------------
# counted_periods
# ----------------------------------------------------------------------------
def divided(ring, ratio, first=3, count=10):
    return ring[first::ratio][:count] + 20e-12


def test_every_fb_period_holds_the_ratio():
    ring = np.arange(400) * 0.25 * NS
    cycles, bad = powerup.counted_periods(ring, divided(ring, 24), 24)
    assert np.allclose(cycles, 24.0) and bad == []


def test_a_short_fb_period_is_named():
    ring = np.arange(400) * 0.25 * NS
    fb = divided(ring, 24)
    fb[5:] -= 0.25 * NS
    cycles, bad = powerup.counted_periods(ring, fb, 24)
    assert cycles[4] == pytest.approx(23.0) and bad == [3]


def test_the_first_fb_period_is_not_judged():
    ring = np.arange(400) * 0.25 * NS
    fb = divided(ring, 24)
    fb[0] += 3 * 0.25 * NS
    cycles, bad = powerup.counted_periods(ring, fb, 24)
    assert cycles[0] == pytest.approx(21.0) and bad == []


def test_an_fb_edge_before_the_ring_starts_is_dropped():
    ring = 5 * NS + np.arange(400) * 0.25 * NS
    fb = np.concatenate(([1 * NS], divided(ring, 24)))
    cycles, bad = powerup.counted_periods(ring, fb, 24)
    assert cycles.size == 9 and bad == []


def test_too_few_fb_periods_fail():
    ring = np.arange(400) * 0.25 * NS
    with pytest.raises(measure.MeasureError, match="need"):
        powerup.counted_periods(ring, divided(ring, 24, count=4), 24)


# ----------------------------------------------------------------------------
# run_ring
# ----------------------------------------------------------------------------
def fake_windows(monkeypatch, ring_period, fb_edges):
    """run_window replaced by one whose FB edges are those inside the asked window."""
    calls = []

    def run_window(folder, header, netlist, vdd, levels, window, name):
        calls.append((window, name))
        ring = np.arange(0.0, window, ring_period)
        return ring, fb_edges[fb_edges < window]

    monkeypatch.setattr(powerup, "run_window", run_window)
    return calls


def test_a_window_with_enough_periods_is_the_only_run(monkeypatch, tmp_path):
    ring = np.arange(0.0, 56 * NS, 0.25 * NS)
    calls = fake_windows(monkeypatch, 0.25 * NS, divided(ring, 24, first=4, count=9))
    counting, bad, periods, frequency = powerup.run_ring(tmp_path, "h", "n", 0.7, {})
    assert calls == [(powerup.RING_WINDOWS[0], "ring")]
    assert periods == 4 and bad == 0
    assert counting == pytest.approx(28 * 0.25 * NS + 20e-12)
    assert frequency == pytest.approx(4e9)


def test_a_short_window_runs_again_over_the_last(monkeypatch, tmp_path):
    ring = np.arange(0.0, 56 * NS, 0.3 * NS)
    calls = fake_windows(monkeypatch, 0.3 * NS, divided(ring, 24, first=40, count=9))
    counting, bad, periods, frequency = powerup.run_ring(tmp_path, "h", "n", 0.7, {})
    assert [window for window, _ in calls] == list(powerup.RING_WINDOWS)
    assert calls[1][1] != calls[0][1]
    assert periods == 5 and bad == 0
    assert frequency == pytest.approx(1 / (0.3 * NS))


def test_a_miscount_in_the_window_is_counted(monkeypatch, tmp_path):
    ring = np.arange(0.0, 56 * NS, 0.25 * NS)
    fb = divided(ring, 24, first=4, count=9)
    fb[3:] += 0.25 * NS
    fake_windows(monkeypatch, 0.25 * NS, fb)
    _, bad, _, _ = powerup.run_ring(tmp_path, "h", "n", 0.7, {})
    assert bad == 1


def test_too_few_periods_in_the_last_window_fail(monkeypatch, tmp_path):
    ring = np.arange(0.0, 56 * NS, 0.25 * NS)
    calls = fake_windows(monkeypatch, 0.25 * NS, divided(ring, 24, first=150, count=9))
    with pytest.raises(measure.MeasureError, match="need"):
        powerup.run_ring(tmp_path, "h", "n", 0.7, {})
    assert len(calls) == len(powerup.RING_WINDOWS)


def test_the_release_deck_stops_at_the_end_of_its_window():
    deck = powerup.ring_deck("header.sp", "cells.spice", ramp_end(), "ring.txt", 3e-12, 32 * NS)
    stop = powerup.HANDOVER + 32 * NS
    assert f"tran 1.000e-12 {stop:.6e} 0 3.000e-12" in deck
    assert "v(xring.n4)=0.400000" in deck and "v(vdd)=" not in deck


# ----------------------------------------------------------------------------
# largest_shift
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("nbias", "pump"), ("pump", "nbias")])
def test_largest_shift_picks_the_worst_in_either_order(order):
    values = {"nbias": (0.36, 0.36036), "pump": (-25e-6, -25.05e-6)}
    free = {name: values[name][0] for name in order}
    grounded = {name: values[name][1] for name in order}
    worst, shift = powerup.largest_shift(free, grounded)
    assert worst == "pump" and shift == pytest.approx(2e-3)


@pytest.mark.parametrize("free, grounded", [
    ({}, {}),
    ({"nbias": 0.36}, {"pbias": 0.44}),
    ({"nbias": 0.0}, {"nbias": 0.0}),
    ({"nbias": 0.36}, {"nbias": math.nan}),
])
def test_bad_operating_points_fail(free, grounded):
    with pytest.raises(measure.MeasureError):
        powerup.largest_shift(free, grounded)


# ----------------------------------------------------------------------------
# run_stepped
# ----------------------------------------------------------------------------
def fake_runs(monkeypatch, outcomes):
    """ngspice.run replaced by one that raises or returns the outcomes in turn."""
    calls = []

    def run(deck, folder, name):
        calls.append((deck, name))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(powerup.ngspice, "run", run)
    return calls


def test_a_time_step_stop_runs_again_on_the_next_bound(monkeypatch, tmp_path):
    stop = powerup.ngspice.SimulationError("ngspice reported a failure: Timestep too small")
    calls = fake_runs(monkeypatch, [stop, "log"])
    assert powerup.run_stepped(lambda step: f"{step:g}", (10e-12, 5e-12), tmp_path, "ramp") == "log"
    assert calls == [("1e-11", "ramp"), ("5e-12", "ramp_1")]


def test_another_failure_is_not_run_again(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [powerup.ngspice.SimulationError("no such vector"), "log"])
    with pytest.raises(powerup.ngspice.SimulationError, match="no such vector"):
        powerup.run_stepped(lambda step: f"{step:g}", (10e-12, 5e-12), tmp_path, "ramp")
    assert len(calls) == 1


def test_a_stop_on_the_last_bound_fails(monkeypatch, tmp_path):
    stop = powerup.ngspice.SimulationError("Timestep too small")
    fake_runs(monkeypatch, [stop, stop])
    with pytest.raises(powerup.ngspice.SimulationError):
        powerup.run_stepped(lambda step: f"{step:g}", (10e-12, 5e-12), tmp_path, "ramp")
