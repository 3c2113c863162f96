# ============================================================================
# test_spur_bench.py    Ripple, charge and spur measurements of the spur bench
# ============================================================================
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spur as bench  # noqa: E402
from blendt import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = bench.PERIOD
OMEGA = 2 * math.pi / PERIOD


def uneven_time(periods, seed=3):
    """Time points with steps of 1 to 15 ps, as a transient with error control writes them."""
    steps = np.random.default_rng(seed).uniform(1e-12, 15e-12, int(periods * PERIOD / 7e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * PERIOD]


# ----------------------------------------------------------------------------
# 250 MHz component
# ----------------------------------------------------------------------------
def test_sinusoid_gives_its_peak_amplitude_and_phase():
    time = uneven_time(14)
    signal = 0.35 + 12e-6 * np.cos(OMEGA * time + 0.7) + 5e-6 * np.cos(2 * OMEGA * time)
    value = bench.component(time, signal, 1 / PERIOD, PERIOD, 13 * PERIOD)
    assert abs(value) == pytest.approx(12e-6, rel=2e-3)
    assert cmath.phase(value) == pytest.approx(0.7, abs=3e-3)


def test_constant_gives_nothing_over_whole_periods():
    time = uneven_time(6)
    value = bench.component(time, np.full(time.size, 0.35), 1 / PERIOD, 0.3 * PERIOD, 5.3 * PERIOD)
    assert abs(value) < 1e-12


def test_partial_period_window_fails():
    time = uneven_time(14)
    with pytest.raises(bench.BenchError, match="whole number"):
        bench.component(time, np.cos(OMEGA * time), 1 / PERIOD, PERIOD, 12.5 * PERIOD)


def test_window_beyond_the_data_fails():
    time = uneven_time(10)
    with pytest.raises(bench.BenchError, match="not inside"):
        bench.ripple(time, np.cos(OMEGA * time), 2 * PERIOD, PERIOD, 12)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slope", [2e-6 / PERIOD, -2e-6 / PERIOD])
def test_drift_is_removed_with_its_sign(slope):
    time = uneven_time(14)
    signal = 0.35 + slope * time + 8e-6 * np.sin(OMEGA * time)
    value, change = bench.ripple(time, signal, PERIOD, PERIOD, 12)
    assert change == pytest.approx(slope * 12 * PERIOD, rel=1e-3)
    assert abs(value) == pytest.approx(8e-6, rel=2e-3)


def test_ramp_alone_leaves_no_ripple():
    time = uneven_time(14)
    signal = 0.35 + 3e-6 / PERIOD * time
    assert abs(bench.component(time, signal, 1 / PERIOD, PERIOD, 13 * PERIOD)) == pytest.approx(
        3e-6 / math.pi, rel=1e-3)
    value, _ = bench.ripple(time, signal, PERIOD, PERIOD, 12)
    assert abs(value) < 1e-9


# ----------------------------------------------------------------------------
# Pump current
# ----------------------------------------------------------------------------
def pulse_train(periods, width, current):
    time = np.sort(np.concatenate([
        [k * PERIOD, k * PERIOD + 1e-13, k * PERIOD + width, k * PERIOD + width + 1e-13]
        for k in range(periods)] + [uneven_time(periods)]))
    phase = np.mod(time, PERIOD)
    return time, np.where((phase > 0.5e-13) & (phase < width + 0.5e-13), current, 0.0)


@pytest.mark.parametrize("current", [50e-6, -50e-6])
def test_pulse_train_charge_and_component(current):
    width = 40e-12
    time, signal = pulse_train(14, width, current)
    start = PERIOD / 2
    assert bench.net_charge(time, signal, start, PERIOD, 12) == pytest.approx(current * width, rel=1e-3)
    expected = 2 * abs(current) / (OMEGA * PERIOD) * 2 * math.sin(OMEGA * width / 2)
    value = bench.component(time, signal, 1 / PERIOD, start, start + 12 * PERIOD)
    assert abs(value) == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Spur and filter
# ----------------------------------------------------------------------------
def test_spur_of_a_known_ripple():
    # 5 GHz/V times 100 uV is 500 kHz of peak deviation, 1e-3 of twice 250 MHz
    assert bench.spur_dbc(5e9, 100e-6) == pytest.approx(-60.0, abs=1e-9)
    assert bench.spur_dbc(5e9, 200e-6) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-6), (5e9, 0.0), (-5e9, 1e-6), (5e9, float("nan"))])
def test_spur_needs_positive_values(kvco, amplitude):
    with pytest.raises(bench.BenchError):
        bench.spur_dbc(kvco, amplitude)


def test_filter_impedance_ends_and_order():
    r1, c1, c2 = 2e3, 25e-12, 1.25e-12
    low = bench.filter_impedance(r1, c1, c2, 1e3)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * (c1 + c2)), rel=1e-3)
    high = bench.filter_impedance(r1, c1, c2, 1e12)
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 1e12 * c2), rel=1e-3)
    at_reference = abs(bench.filter_impedance(r1, c1, c2, 250e6))
    assert at_reference == pytest.approx(492.4, rel=2e-3)
    assert abs(bench.filter_impedance(r1, c2, c1, 250e6)) < 0.2 * at_reference


# ----------------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------------
def run(lead_ps, charge_fc, late, full=False):
    return bench.Run(lead_ps * 1e-12, charge_fc * 1e-15, late, {} if full else None)


@pytest.mark.parametrize("charge, expected", [(0.0127, 0.5 - 0.0127 / 0.085), (-0.0127, 0.5 + 0.0127 / 0.085)])
def test_one_run_steps_against_its_charge_at_the_pump_slope(charge, expected):
    zero = bench.zero_crossing([run(0.5, charge, True)], True, 100e-6)
    assert zero == pytest.approx(expected * 1e-12, abs=1e-17)


@pytest.mark.parametrize("order", [1, -1])
def test_two_runs_on_a_side_give_their_secant(order):
    runs = [run(0.5, 0.0127, True), run(0.3, -0.0045, True), run(-1.0, -0.2, False)][::order]
    assert bench.zero_crossing(runs, True, 100e-6) == pytest.approx(0.35233e-12, abs=1e-17)


def test_side_without_a_run_has_no_zero():
    assert bench.zero_crossing([run(0.5, 0.0127, True)], False, 100e-6) is None


@pytest.mark.parametrize("order", [1, -1])
def test_charge_falling_with_lag_fails(order):
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.rising([run(0.0, 0.06, False), run(0.6, -0.03, True)][::order])
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.rising([run(0.2, 0.01, True), run(0.2, 0.01, True)])
    bench.rising([run(0.0, -0.06, False), run(0.6, 0.03, True)][::order])


def test_decision_bracket_and_its_ends():
    decisions = {0.5e-12: True, 0.11e-12: False, 0.2e-12: True, -1e-12: False}
    assert bench.decision_bracket(decisions) == (0.11e-12, 0.2e-12)
    assert bench.decision_bracket({0.5e-12: True}) == (None, 0.5e-12)
    assert bench.decision_bracket({}) == (None, None)
    with pytest.raises(bench.BenchError, match="decides late"):
        bench.decision_bracket({0.1e-12: True, 0.3e-12: False})


# net charge per cycle (fC) against FB lag (ps), balance runs at ff
FF_RUNS = [(0.0, -0.06361, False), (0.4703, 0.04145, True), (0.2847, 0.02047, True), (0.1424, 0.00478, True),
           (0.0990, -0.05203, False), (0.1387, 0.00444, True), (0.1356, 0.00417, True), (0.1173, -0.04957, False)]


def test_step_found_once_the_bracket_holds_under_the_residue_of_up_charge():
    runs = [run(*each) for each in FF_RUNS]
    assert bench.charge_step(runs[:7], 135e-6) is None
    low, high = bench.charge_step(runs, 135e-6)
    assert (low.lead, high.lead) == pytest.approx((0.1173e-12, 0.1356e-12), abs=1e-18)
    assert bench.charge_step(runs, 300e-6) is None


def test_no_step_beside_a_balanced_run():
    runs = [run(*each) for each in FF_RUNS] + [run(0.13, 0.001, True)]
    assert bench.charge_step(runs, 135e-6) is None


# ----------------------------------------------------------------------------
# Balance search on a pump with a known answer
# ----------------------------------------------------------------------------
class Pump:
    """Net charge a + g * lag on either side of the decision at lag F, STEP higher on the late side."""

    def __init__(self, early_fc, slope_fc_per_ps, step_fc, decision_ps):
        self.early, self.slope, self.step, self.decision = early_fc, slope_fc_per_ps, step_fc, decision_ps
        self.runs, self.decided = [], []

    def charge(self, lead):
        late = lead >= self.decision * 1e-12
        return (self.early + self.slope * lead * 1e12 + (self.step if late else 0.0)) * 1e-15, late

    def measure(self, lead, full):
        self.runs.append((lead, full))
        charge, late = self.charge(lead)
        return bench.Run(lead, charge, late, {"lead": lead} if full else None)

    def decide(self, lead):
        self.decided.append(lead)
        return self.charge(lead)[1]


def test_balance_on_the_late_side_takes_one_short_and_one_full_run():
    # the tt runs: balance at 0.3507 ps, 0.20 ps past the decision
    pump = Pump(-0.0711, 0.0862, 0.041, 0.15)
    found, = bench.search(pump.measure, pump.decide, 100.7e-6)
    assert found.table is not None and abs(found.charge) <= bench.BALANCED
    assert found.lead == pytest.approx((0.0711 - 0.041) / 0.0862 * 1e-12, abs=0.02e-12)
    assert [full for _, full in pump.runs] == [False, True]


@pytest.mark.parametrize("step", [0.05, 0.035])
def test_balance_on_the_early_side_is_reached_across_the_decision(step):
    # the ss runs: balance at -0.932 ps, on the early side
    pump = Pump(0.05995, 0.0643, step, 0.1)
    found, = bench.search(pump.measure, pump.decide, 75.2e-6)
    assert not found.late and abs(found.charge) <= bench.BALANCED
    assert found.lead == pytest.approx(-0.05995 / 0.0643 * 1e-12, abs=0.03e-12)
    assert found.table is not None


@pytest.mark.parametrize("slope", [0.110, 0.100])
def test_step_returns_full_runs_at_both_ends_around_the_decision(slope):
    # the ff runs: the late side's zero lies under the decision
    pump = Pump(-0.0647, slope, 0.054, 0.1197)
    low, high = bench.search(pump.measure, pump.decide, 135.27e-6)
    assert low.table is not None and high.table is not None
    assert not low.late and high.late
    assert low.lead < 0.1197e-12 <= high.lead
    assert (high.lead - low.lead) * 135.27e-6 <= bench.RESIDUE_LIMIT
    assert low.charge < -bench.BALANCED < bench.BALANCED < high.charge
    assert sum(full for _, full in pump.runs) <= 3


def test_decisions_against_the_runs_fail():
    # the early-side balance of ss, with every decision run reading late
    pump = Pump(0.05995, 0.0643, 0.05, 0.1)
    with pytest.raises(bench.BenchError):
        bench.search(pump.measure, lambda lead: True, 75.2e-6)


def test_search_gives_up_after_its_runs():
    # a balance that no measured lead reaches: the charge is read with its sign lost
    pump = Pump(-0.0711, 0.0862, 0.041, 0.15)

    def measure(lead, full):
        found = pump.measure(lead, full)
        return bench.Run(found.lead, abs(found.charge) + 0.01e-15 + lead * 1e-4, found.late, found.table)

    with pytest.raises(bench.BenchError):
        bench.search(measure, pump.decide, 100.7e-6)


# ----------------------------------------------------------------------------
# LATE levels
# ----------------------------------------------------------------------------
def test_late_level_reads_high_and_low_and_fails_in_between():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    late = np.array([0.0, 0.0, 0.70, 0.70])
    assert bench.logic_level(time, late, 0.5e-9, 0.70, "LATE") is False
    assert bench.logic_level(time, late, 2.5e-9, 0.70, "LATE") is True
    with pytest.raises(bench.BenchError, match="neither"):
        bench.logic_level(time, late, 1.5e-9, 0.70, "LATE")
    with pytest.raises(bench.BenchError):
        bench.logic_level(time, np.array([0.0, np.nan, 0.7, 0.7]), 2.5e-9, 0.70, "LATE")


def flat_window(ripple, residue, mean=0.35):
    return bench.Window(ripple, ripple, ripple, ripple / 500.0, residue * 3e11, residue, mean)


@pytest.mark.parametrize("order", [1, -1])
def test_mix_cancels_the_net_charge(order):
    low, high = flat_window(10e-6 + 2e-6j, -0.05e-15), flat_window(1e-6, 0.01e-15, 0.36)
    result = bench.mixed(low, high)
    assert result.residue == pytest.approx(0.0, abs=1e-24)
    assert result.voltage == pytest.approx((1 / 6) * (10e-6 + 2e-6j) + (5 / 6) * 1e-6)
    assert result.mean == pytest.approx(0.35 / 6 + 0.36 * 5 / 6)
    with pytest.raises(bench.BenchError, match="either side"):
        bench.mixed(*(low, low)[::order])
    with pytest.raises(bench.BenchError, match="either side"):
        bench.mixed(high, low)


def test_deck_puts_fb_after_ref_for_a_positive_lead(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_cells.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.spice"))
    deck = bench.spur_deck(3e-12, 4, "data.txt", {"vctrl": 0.35})
    delays = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] in ("vref", "vfb"):
            delays[words[0]] = float(words[5])
    assert delays["vfb"] - delays["vref"] == pytest.approx(3e-12, abs=1e-16)
    assert ".ic v(vctrl)=0.350000" in deck


def test_decision_run_ends_after_the_first_ref_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_cells.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.spice"))
    deck = bench.spur_deck(0.0, bench.DECISION_CYCLES, "data.txt", {"vctrl": 0.35})
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert bench.FIRST_EDGE + bench.PERIOD / 4 < stop < bench.FIRST_EDGE + bench.PERIOD / 2


# ----------------------------------------------------------------------------
# Steady window
# ----------------------------------------------------------------------------
def test_steady_window_passes():
    assert bench.window_problems(0.08, 0.6e-6, 0.001e-15, 0.02) == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("index, text", [(0, "halves"), (1, "drifts"), (2, "net charge"), (3, "differ by")])
def test_unsteady_window_fails(sign, index, text):
    values = [0.08, 0.6e-6, 0.001e-15, 0.02]
    values[index] = sign * [0.6, 6e-6, 0.005e-15, 3.5][index]
    found = bench.window_problems(*values)
    assert len(found) == 1 and text in found[0]


def test_nan_window_figures_fail():
    assert len(bench.window_problems(float("nan"), float("nan"), float("nan"), float("nan"))) == 4


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_bad_waveforms_fail(time, signal):
    with pytest.raises(bench.BenchError):
        bench.component(time, signal, 1 / PERIOD, 0.0, PERIOD)


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "spur_garbled.txt", bench.TRACES)


def test_missing_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "spur_missing.txt", bench.TRACES)


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "spur.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
