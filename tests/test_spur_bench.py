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
def test_first_step_moves_fb_against_the_charge():
    assert bench.next_lead([(0.0, 0.05e-15)], 100e-6) == pytest.approx(-0.5e-12)
    assert bench.next_lead([(0.0, -0.05e-15)], 100e-6) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("runs", [
    [(0.0, -0.06e-15), (0.6e-12, 0.03e-15)],
    [(0.6e-12, 0.03e-15), (0.0, -0.06e-15)],
])
def test_secant_in_both_orders(runs):
    assert bench.next_lead(runs, 100e-6) == pytest.approx(0.4e-12)


def test_charge_falling_with_lag_fails():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.next_lead([(0.0, 0.06e-15), (0.6e-12, -0.03e-15)], 100e-6)
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.next_lead([(0.0, -0.06e-15), (0.6e-12, 0.03e-15), (0.3e-12, 0.04e-15)], 100e-6)


# net charge per cycle (fC) against FB lag (ps) of the first ff runs
FF_RUNS = [(0.0, -0.06437), (0.4758, 0.04203), (0.2878, 0.02061)]


def scaled(runs):
    return [(lead * 1e-12, charge * 1e-15) for lead, charge in runs]


def test_secant_towards_the_best_run_is_kept():
    # the tt runs, whose secant steps each fall between the best run and the middle
    runs = scaled([(0.0, -0.05907), (0.5872, 0.03266)])
    assert bench.next_lead(runs, 100e-6) == pytest.approx(0.3781e-12, abs=2e-16)
    runs = scaled([(0.0, -0.05907), (0.5872, 0.03266), (0.3781, 0.01465)])
    assert bench.next_lead(runs, 100e-6) == pytest.approx(0.2081e-12, abs=2e-16)


def test_secant_past_the_middle_gives_the_middle():
    # the secant of the last two ff runs lands at 0.107 ps, beyond the middle at 0.1439 ps
    assert bench.next_lead(scaled(FF_RUNS), 100e-6) == pytest.approx(0.1439e-12, abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_both_orders(order):
    runs = scaled([(0.0, -0.06), (0.4, 0.04)])[::order]
    assert bench.next_lead(runs, 100e-6) == pytest.approx(0.24e-12)


# ----------------------------------------------------------------------------
# Step in the net charge
# ----------------------------------------------------------------------------
STEP_RUNS = scaled([(0.0, -0.06437), (0.4758, 0.04203), (0.2878, 0.02061), (0.1439, 0.00461),
                    (0.1024, -0.05233), (0.1406, 0.00429), (0.1377, 0.00401), (0.1200, -0.04962)])


def test_step_found_once_the_bracket_holds_under_the_residue_of_up_charge():
    assert bench.charge_step(STEP_RUNS[:7], 135e-6) is None
    assert bench.charge_step(STEP_RUNS, 135e-6) == pytest.approx((0.12e-12, 0.1377e-12), abs=1e-18)
    assert bench.charge_step(STEP_RUNS, 300e-6) is None


def test_no_step_beside_a_balanced_run():
    assert bench.charge_step(STEP_RUNS + [(0.13e-12, 0.001e-15)], 135e-6) is None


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
