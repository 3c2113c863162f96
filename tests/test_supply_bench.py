# ============================================================================
# test_supply_bench.py    Edge chains, terms and balance of the supply bench
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import supply as bench  # noqa: E402
from blendt import model, ripple  # noqa: E402

VDD = 0.7
RING_PERIOD = 1 / 6.0e9


def square(time, rises, width, ramp=1e-12):
    """Trapezoid pulses of the given width from each rise, VDD high."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, levels)


def chain_table(stop=45e-9, tap=10e-12, prescaler=30e-12, divider=25e-12):
    time = np.arange(0, stop, 0.25e-12)
    taps = np.arange(1, int(stop / RING_PERIOD) - 1) * RING_PERIOD
    prescaled = taps + tap
    quarters = prescaled[::4] + prescaler
    divided = quarters[::6] + divider
    return {"time": time,
            "v(p2)": square(time, taps, RING_PERIOD / 2),
            "v(prescale)": square(time, prescaled, RING_PERIOD / 2),
            "v(quarter)": square(time, quarters, 2 * RING_PERIOD),
            "v(fbclk)": square(time, divided, 12 * RING_PERIOD)}, divided


def loop(kvco):
    return model.Loop(24, 250e6, 100e-6, 100e-6, 2e3, 25e-12, 1.25e-12, kvco, 0.35, 40e-12, 60e-12)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_chain_delay_is_the_sum_of_its_stages():
    table, divided = chain_table()
    times, delays = bench.chain_delays(table, VDD, 4e-9)
    assert np.allclose(times, divided[divided >= 4e-9], atol=0.02e-12)
    assert np.allclose(delays, 65e-12, atol=0.02e-12)


def test_chain_without_a_prescaler_edge_before_fb_fails():
    table, _ = chain_table()
    table["v(quarter)"] = np.zeros_like(table["time"])
    with pytest.raises(ripple.RippleError):
        bench.chain_delays(table, VDD, 4e-9)


def test_edges_follow_the_rippled_half_supply():
    time = np.linspace(0, 20e-9, 200001)
    level = 0.5 * VDD + 0.25 * bench.RIPPLE_PP * np.sin(2 * math.pi * bench.RIPPLE_FREQUENCY * time)
    signal = level + 0.01 * np.sin(2 * math.pi * 1e9 * time)
    found = bench.edges({"time": time, "v(x)": signal}, "v(x)", "rise", VDD)
    assert np.allclose(found, np.arange(1, 20) * 1e-9, atol=1e-15)
    quiet = bench.edges({"time": time, "v(x)": signal}, "v(x)", "rise", VDD, rippled=False)
    assert quiet.size == found.size
    assert np.max(np.abs(quiet - found)) > 10e-12


def test_edges_follow_a_ripple_from_its_onset():
    time = np.linspace(0, 30e-9, 300001)
    onset = 10.5e-9
    rippled = np.where(time >= onset, np.sin(2 * math.pi * bench.RIPPLE_FREQUENCY * (time - onset)), 0.0)
    level = 0.5 * VDD + 0.25 * bench.RIPPLE_PP * rippled
    signal = level + 0.01 * np.sin(2 * math.pi * 1e9 * time)
    found = bench.edges({"time": time, "v(x)": signal}, "v(x)", "rise", VDD, onset=onset)
    assert np.allclose(found, np.arange(1, 30) * 1e-9, atol=1e-15)
    from_zero = bench.edges({"time": time, "v(x)": signal}, "v(x)", "rise", VDD)
    assert np.max(np.abs(from_zero - found)) > 10e-12


def test_supply_steps_low_then_high_then_ripples():
    text = bench.stepped_supply(14e-9, 18e-9)
    step, rippled = text.splitlines()
    assert step.startswith("vstep vdd rippled pwl(") and rippled.startswith("vdd rippled 0 sin(")
    points = [float(value) for value in step[step.index("(") + 1:step.index(")")].split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    assert np.interp([1e-9, 13.9e-9, 14.1e-9, 17.9e-9, 18.1e-9], times, levels) == pytest.approx(
        [-bench.STATIC_STEP, -bench.STATIC_STEP, bench.STATIC_STEP, bench.STATIC_STEP, 0.0])
    fields = rippled[rippled.index("(") + 1:rippled.index(")")].split()
    assert [float(value) for value in fields[1:4]] == pytest.approx(
        [bench.RIPPLE_PP / 2, bench.RIPPLE_FREQUENCY, 18e-9])


def test_oscillator_plan_measures_whole_ripple_periods_after_the_steps():
    low_until, onset, start, stop = bench.oscillator_plan()
    assert bench.STEP_MEASURE <= low_until < onset <= start < stop
    assert onset - low_until == pytest.approx(bench.STEP_SETTLE + bench.STEP_MEASURE)
    assert (stop - start) * bench.RIPPLE_FREQUENCY == pytest.approx(bench.RING_PERIODS)


def test_high_pins_ride_on_the_rail():
    text = bench.rail_pins({"holdb": 1, "pdn": 0})
    assert text.splitlines() == ["rpin_holdb vdd holdb 1k", "rpin_pdn 0 pdn 1k"]


# ----------------------------------------------------------------------------
# Terms at the output
# ----------------------------------------------------------------------------
def test_terms_through_a_stiff_loop():
    oscillator = bench.Oscillator(modulation=0j, output=1e-12, chain=2e-12, control=0j, mean=6e9,
                                  static=(6e9, 6e9))
    pump = bench.PumpRun(lead=0.0, mean=0.0, charge=1e-15, reference=3e-12)
    terms = bench.output_terms(oscillator, pump, loop(1e16))
    assert terms["pump"] == pytest.approx(-10e-12, rel=0.05)
    assert terms["reference_buffer"] == pytest.approx(3e-12, rel=0.05)
    assert terms["feedback_chain"] == pytest.approx(-2e-12, rel=0.05)
    assert terms["output_buffer"] == 1e-12
    assert abs(terms["ring"]) == 0


def test_ring_term_through_a_weak_loop_is_its_open_loop_lateness():
    modulation = -0.5j * 13e6
    oscillator = bench.Oscillator(modulation=modulation, output=0j, chain=0j, control=0j, mean=6e9,
                                  static=(6e9, 6e9))
    pump = bench.PumpRun(lead=0.0, mean=0.0, charge=0j, reference=0j)
    terms = bench.output_terms(oscillator, pump, loop(1e3))
    assert 2 * abs(terms["ring"]) == pytest.approx(6.5e6 / (math.pi * 50e6 * 6e9), rel=1e-3)
    # a frequency in phase with the ripple leaves the edges latest as the ripple rises through zero
    assert terms["ring"].real == pytest.approx(abs(terms["ring"]), rel=1e-3)


# ----------------------------------------------------------------------------
# Pump balance
# ----------------------------------------------------------------------------
def balance_runs(monkeypatch, charges):
    """Runs pump_balance with each run's mean charge taken in turn from charges."""
    leads = []

    def fake_run(folder, vdd, lead, presets, name):
        leads.append(lead)
        return bench.PumpRun(lead, charges[len(leads) - 1], 0j, 0j)

    monkeypatch.setattr(bench.blocks, "environment", lambda: ("header", "netlist"))
    monkeypatch.setattr(bench.blocks, "bias_point", lambda *args, **kwargs: {})
    monkeypatch.setattr(bench, "pump_ripple", fake_run)
    kept, runs = bench.pump_balance("folder", VDD, loop(8e9))
    return kept, runs, leads


def test_balanced_first_run_is_kept_alone(monkeypatch):
    kept, runs, _ = balance_runs(monkeypatch, [0.03e-15, 0.0])
    assert len(runs) == 1 and kept.mean == 0.03e-15


def test_second_run_moves_fb_against_the_charge(monkeypatch):
    kept, runs, leads = balance_runs(monkeypatch, [0.2e-15, -0.01e-15])
    assert len(runs) == 2
    assert leads[1] - leads[0] == pytest.approx(-2e-12)
    assert kept.mean == -0.01e-15


def test_runs_stop_at_their_count(monkeypatch):
    kept, runs, _ = balance_runs(monkeypatch, [0.3e-15, 0.2e-15, 0.0])
    assert len(runs) == bench.PUMP_RUNS
    assert kept.mean == 0.2e-15


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("static, pushing", [((5.987e9, 6.013e9), 2.6), ((6.013e9, 5.987e9), -2.6)])
def test_static_pushing_is_the_high_step_less_the_low(monkeypatch, tmp_path, static, pushing):
    oscillator = bench.Oscillator(modulation=-13e6j, output=0j, chain=0j, control=0j, mean=6e9, static=static)
    pump = bench.PumpRun(lead=0.0, mean=0.0, charge=0j, reference=0j)
    monkeypatch.setattr(bench, "oscillator_ripple", lambda *args: oscillator)
    monkeypatch.setattr(bench, "pump_balance", lambda *args: (pump, [pump]))
    found = bench.figures(tmp_path, VDD, loop(1.3 * 6e9), 8)
    assert found["ring_static_pushing_ghz_per_v"] == pytest.approx(pushing)


def test_figures_carry_the_rows_and_add_the_terms(monkeypatch, tmp_path):
    oscillator = bench.Oscillator(modulation=-13e6j, output=0.4e-12, chain=0.5e-12, control=1e-6, mean=6e9,
                                  static=(5.987e9, 6.013e9))
    pump = bench.PumpRun(lead=0.3e-12, mean=0.01e-15, charge=0.01e-15, reference=0.02e-12)
    monkeypatch.setattr(bench, "oscillator_ripple", lambda *args: oscillator)
    monkeypatch.setattr(bench, "pump_balance", lambda *args: (pump, [pump]))
    case = loop(1.3 * 6e9)
    found = bench.figures(tmp_path, VDD, case, 8)
    for name in ("ring_pushing_ghz_per_v", "pump_pushing_ps_pp", "error_transfer_50mhz",
                 "error_transfer_50mhz_kappa_104", "error_transfer_50mhz_kappa_156", "supply_jitter_ps",
                 "supply_cpu_s", "ring_static_pushing_ghz_per_v"):
        assert name in found
    assert found["ring_pushing_ghz_per_v"] == pytest.approx(2.6)
    assert found["error_transfer_50mhz_kappa_104"] < found["error_transfer_50mhz"] < \
        found["error_transfer_50mhz_kappa_156"]
    terms = ("ring_ps_pp", "pump_pushing_ps_pp", "reference_buffer_ps_pp", "feedback_chain_ps_pp",
             "output_buffer_ps_pp")
    assert found["supply_jitter_ps"] == pytest.approx(sum(found[name] for name in terms))
    assert found["ring_ps_pp"] == pytest.approx(found["ring_open_loop_ps_pp"] * found["error_transfer_50mhz"])
    assert found["supply_jitter_kappa_worst_ps"] >= found["supply_jitter_ps"]


def test_figures_refuse_another_ratio(tmp_path):
    other = model.Loop(16, 250e6, 100e-6, 100e-6, 2e3, 25e-12, 1.25e-12, 5e9, 0.35, 40e-12)
    with pytest.raises(bench.BenchError, match="N = 16"):
        bench.figures(tmp_path, VDD, other, 8)
