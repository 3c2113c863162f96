# ============================================================================
# test_model_bench.py    Netlist values, search and timing of the model bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# ----------------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("2k", 2e3), ("36p", 36e-12), ("1.5meg", 1.5e6), ("20n", 20e-9), ("3m", 3e-3),
    ("1e-12", 1e-12), ("0.15f", 0.15e-15), ("7", 7.0),
])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k2", "2x", "1..2"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_filter_values_take_the_corner_scales():
    text = (CASES / "model_cells.spice").read_text()
    r1, c1, c2 = bench.filter_values(text, 1.2, 0.8)
    assert r1 == pytest.approx(2.4e3)
    assert c1 == pytest.approx(20.8e-12)
    assert c2 == pytest.approx(1.04e-12)


def test_filter_without_c2_fails():
    with pytest.raises(bench.BenchError, match="C2"):
        bench.filter_values((CASES / "model_lpf_unscaled.spice").read_text(), 1.0, 1.0)


def test_missing_cell_fails():
    with pytest.raises(bench.BenchError, match="cp"):
        bench.subcircuit((CASES / "model_cells.spice").read_text(), "cp")


def test_unknown_scale_fails():
    with pytest.raises(bench.BenchError):
        bench.scaled_value("{2k*temp_scale}", {"res_scale": 1.0})


def test_corner_scale_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RES_SCALE", raising=False)
    with pytest.raises(bench.BenchError):
        bench.corner_scale("res_scale")
    monkeypatch.setenv("SIGNOFF_RES_SCALE", "1.2")
    assert bench.corner_scale("res_scale") == 1.2


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
def test_area_rule():
    areas = bench.cell_areas((CASES / "model_cells.spice").read_text(), ["lpf", "inv"])
    device = 6 * 27e-9 * 54e-9
    capacitors = (26e-12 + 1.3e-12) / (10e-15 / 1e-12)
    assert areas["lpf"] == pytest.approx(device + capacitors, rel=1e-9)
    assert areas["inv"] == pytest.approx(2 * 27e-9 * 54e-9 + 1 * 27e-9 * 134e-9, rel=1e-9)


def test_device_without_fins_fails():
    with pytest.raises(bench.BenchError):
        bench.device_area("N1 d g s b nmos_lvt l=20n")


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
def bands(fastest=10e9, step=0.25e9):
    return lambda band: fastest - step * band


@pytest.mark.parametrize("target, expected", [(6.0e9, 16), (6.1e9, 16), (6.2e9, 15), (4.0e9, 24)])
def test_band_search_keeps_the_nearer_band(target, expected):
    assert bench.band_search(bands(), target) == expected


def test_band_search_at_the_ends():
    assert bench.band_search(bands(), 11e9) == 0
    assert bench.band_search(bands(), 1e9) == 31


# ----------------------------------------------------------------------------
# Detector and divider timing
# ----------------------------------------------------------------------------
def pulse(time, start, width):
    return np.interp(time, [0, start, start + 10 * PS, start + width, start + width + 10 * PS, 1],
                     [0, 0, 1, 1, 0, 0])


def test_pulse_widths():
    time = np.arange(0, 2e-9, 0.5 * PS)
    signal = pulse(time, 0.3e-9, 40 * PS) + pulse(time, 1.3e-9, 140 * PS)
    widths = bench.pulse_widths(time, signal, 0.5, [0.2e-9, 1.2e-9], 0.6e-9)
    assert widths == pytest.approx([40 * PS, 140 * PS], abs=1e-15)


def test_missing_pulse_fails():
    time = np.arange(0, 2e-9, 0.5 * PS)
    with pytest.raises(bench.BenchError):
        bench.pulse_widths(time, pulse(time, 0.3e-9, 40 * PS), 0.5, [1.2e-9], 0.6e-9)


def test_judged_events_skip_the_recovery_after_a_lead():
    leads = (0.0, 0.0, 0.0, 0.0, 100e-12, 0.0, 0.0, 0.0, -100e-12, 0.0, 0.0, 0.0)
    assert bench.judged_events(leads, settled=4, recovery=2) == [7, 11]
    assert bench.judged_events(leads, settled=4, recovery=0) == [5, 6, 7, 9, 10, 11]
    assert bench.judged_events(leads) == [7, 11]


def test_judged_events_need_a_settled_run():
    with pytest.raises(bench.BenchError):
        bench.judged_events((0.0, 0.0, 0.0, 0.0, 100e-12, 0.0, -100e-12, 0.0), settled=4, recovery=2)
    with pytest.raises(bench.BenchError):
        bench.judged_events((), settled=4, recovery=2)


def test_chain_delay_adds_both_stages():
    clock = np.arange(0, 4e-9, 1 / 6e9)
    quarter = clock[3::4] + 30 * PS
    divided = quarter[5::6] + 50 * PS
    assert bench.chain_delay(clock, quarter, divided) == pytest.approx(80 * PS, abs=1e-16)


def test_chain_delay_without_edges_fails():
    with pytest.raises(bench.BenchError):
        bench.chain_delay([1e-9], [0.5e-9], [0.6e-9])
    with pytest.raises(bench.BenchError):
        bench.chain_delay([1e-9], [1.1e-9], [])


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
def test_worst_in_both_orders():
    assert bench.worst({16: 9.0, 24: 8.0}, min) == (8.0, 24)
    assert bench.worst({24: 8.0, 16: 9.0}, min) == (8.0, 24)
    assert bench.worst({16: 9.0, 24: 8.0}, max) == (9.0, 16)
    assert bench.worst({24: 8.0, 16: 9.0}, max) == (9.0, 16)
    with pytest.raises(bench.BenchError):
        bench.worst({}, min)


def test_bandwidth_figure_is_the_one_nearer_its_limit():
    assert bench.bandwidth_figure(7.5e6, 10e6) == 7.5e6
    assert bench.bandwidth_figure(10e6, 13.5e6) == 13.5e6
    assert bench.bandwidth_figure(6e6, 15e6) == 6e6
    assert bench.bandwidth_figure(10e6, 15e6) == 15e6
    with pytest.raises(bench.BenchError):
        bench.bandwidth_figure(12e6, 10e6)


# ----------------------------------------------------------------------------
# Start runs
# ----------------------------------------------------------------------------
def test_start_runs_cover_both_signs_and_split_the_offset():
    from blendt.model import Loop
    loop = Loop(24, 250e6, 100e-6, 105e-6, 2e3, 26e-12, 1.3e-12, 7.8e9, 0.36, 40 * PS, 60 * PS, 0.3e-15)
    rows = bench.start_runs(loop, [("limit", 1.04)])
    assert [(row[1], row[2]) for row in rows] == [(1.04, 1), (1.04, -1)]
    for label, kappa, sign, lock, residue, without, tail, errors in rows:
        assert errors[0] == pytest.approx(sign * 20 / 360 * 4e-9, rel=1e-12)
        assert sign * tail < 0
        # DN 5% strong sets FB about 2 ps late on top of the tail
        assert without - tail == pytest.approx(2 * PS, abs=0.3 * PS)
        # 0.3 fC of extra UP charge sets FB about 3 ps early
        assert residue - without == pytest.approx(-3 * PS, abs=0.4 * PS)


# ----------------------------------------------------------------------------
# Pump charge
# ----------------------------------------------------------------------------
def test_event_charges_remove_the_idle_current():
    time = np.arange(0, 3e-9, 1 * PS)
    current = 1e-6 + 100e-6 * ((time >= 1.0e-9) & (time < 1.1e-9))
    charges = bench.event_charges(time, current, [0.95e-9], window=0.7e-9, quiet=0.2e-9)
    assert charges[0] == pytest.approx(10e-15, rel=0.02)


def test_coincident_charge_beyond_the_static_mismatch():
    by_lead = {0.0: 0.5e-15, 100 * PS: 10.5e-15, -100 * PS: -9.5e-15}
    charge = bench.coincident_charge(0.5e-15, by_lead, 100e-6, 100e-6, 40 * PS)
    assert charge == pytest.approx(0.5e-15, rel=1e-9)
    charge = bench.coincident_charge(0.5e-15, by_lead, 101e-6, 99e-6, 40 * PS)
    assert charge == pytest.approx(0.5e-15 - 40 * PS * 2e-6, rel=1e-9)


def test_unsettled_pump_fails():
    by_lead = {0.0: 0.0, 100 * PS: 5e-15, -100 * PS: -10e-15}
    with pytest.raises(bench.BenchError, match="UP"):
        bench.coincident_charge(0.0, by_lead, 100e-6, 100e-6, 40 * PS)
    with pytest.raises(bench.BenchError):
        bench.coincident_charge(0.0, {0.0: 0.0}, 100e-6, 100e-6, 40 * PS)


# ----------------------------------------------------------------------------
# Bias start
# ----------------------------------------------------------------------------
PRINT_ALL = """pbias = 4.336379e-01
xb.na = 3.476374e-01
xc.nip = 3.482231e-01
n.xb.n3#di = 6.726185e-01
vdd#branch = -1.2e-04
drive_pdn = 0.000000e+00
pdn = 0.000000e+00
t5 = 7.000000e-01
out = 3.500000e-01
"""


def test_bias_point_keeps_the_circuit_nodes(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench.ngspice, "run", lambda deck, folder, name: decks.append(deck) or PRINT_ALL)
    levels = bench.bias_point(tmp_path, "header.sp", "cells.spice", 0.35, enable=0)
    assert levels == {"pbias": pytest.approx(0.4336379), "xb.na": pytest.approx(0.3476374),
                      "xc.nip": pytest.approx(0.3482231)}
    assert "vout out 0 0.350000" in decks[0]
    assert "vpin_en drive_en 0 0" in decks[0] and "vpin_t5 drive_t5 0 {vdd}" in decks[0]


def test_bias_point_without_pbias_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", lambda deck, folder, name: PRINT_ALL.replace("pbias", "pb"))
    with pytest.raises(bench.BenchError, match="PBIAS"):
        bench.bias_point(tmp_path, "header.sp", "cells.spice", 0.35, enable=1)


# ----------------------------------------------------------------------------
# Pump operating points
# ----------------------------------------------------------------------------
def test_signed_currents_take_dn_as_a_magnitude():
    assert bench.signed_currents(92.83e-6, -51.67e-6) == (pytest.approx(92.83e-6, rel=1e-9),
                                                         pytest.approx(51.67e-6, rel=1e-9))


@pytest.mark.parametrize("up, down", [(-92.83e-6, -92.91e-6), (92.83e-6, 92.91e-6), (0.0, -92.91e-6),
                                      (float("nan"), -92.91e-6)])
def test_signed_currents_of_a_wrong_sign_fail(up, down):
    with pytest.raises(bench.BenchError):
        bench.signed_currents(up, down)


def stand_in(printed, failing=()):
    """ngspice.run for the pump decks: PRINT_ALL after each run's current, or a failure."""
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        voltage = float(deck.split("vout out 0 ")[1].split()[0])
        if (name, round(voltage, 4)) in failing:
            raise bench.ngspice.SimulationError("Transient op failed, timestep too small")
        current = printed.get(name.split("_again")[0].split("_near")[0], "9.2e-05")
        return f"current = {current}\n" + PRINT_ALL.replace("3.476374e-01", f"{voltage:.6e}")
    return decks, run


@pytest.fixture
def decks_run(monkeypatch):
    monkeypatch.setattr(bench, "environment", lambda: ("header.sp", "cells.spice"))

    def install(printed, failing=()):
        decks, run = stand_in(printed, failing)
        monkeypatch.setattr(bench.ngspice, "run", run)
        return decks
    return install


def test_pump_currents_start_from_the_idle_point(tmp_path, decks_run):
    decks = decks_run({"pump00_00_up": "9.2170781727e-05", "pump00_00_dn": "-5.167030668e-05",
                       "pump00_32_up": "9.2170507742e-05", "pump00_32_dn": "-9.217476099e-05",
                       "pump01_32_up": "9.2828384368e-05", "pump01_32_dn": "-9.283271407e-05"})
    result = bench.pump_currents(tmp_path, [(0.43, 32), (0.35, 0), (0.35, 32)])
    assert sorted(decks) == ["pump00_00_dn", "pump00_00_up", "pump00_32_dn", "pump00_32_up", "pump00_idle",
                             "pump01_32_dn", "pump01_32_up", "pump01_idle"]
    assert "vout out 0 0.350000" in decks["pump00_idle"] and "vout out 0 0.430000" in decks["pump01_idle"]
    assert ".nodeset v(pbias)=0.433638 v(xb.na)=0.430000 v(xc.nip)=0.348223" in decks["pump01_32_up"]
    assert "vup  up  0 {vdd}" in decks["pump01_32_up"] and "vdn  dn  0 {vdd}" in decks["pump01_32_dn"]
    assert "vt5 dt5 0 {vdd}" in decks["pump01_32_up"] and "vt5 dt5 0 0" in decks["pump00_00_up"]
    assert result == {(0.35, 0): (pytest.approx(92.1708e-6, rel=1e-5), pytest.approx(51.6703e-6, rel=1e-5)),
                      (0.35, 32): (pytest.approx(92.1705e-6, rel=1e-5), pytest.approx(92.1748e-6, rel=1e-5)),
                      (0.43, 32): (pytest.approx(92.8284e-6, rel=1e-5), pytest.approx(92.8327e-6, rel=1e-5))}


def test_a_point_that_fails_starts_from_its_neighbour(tmp_path, decks_run):
    decks = decks_run({"pump00_32_up": "9.28e-05", "pump00_32_dn": "-9.29e-05"},
                      failing={("pump00_32_up", 0.43), ("pump00_32_up_near", 0.435)})
    result = bench.pump_currents(tmp_path, [(0.43, 32)])
    assert result[(0.43, 32)] == (pytest.approx(92.8e-6), pytest.approx(92.9e-6))
    # the +5 mV neighbour failed too, so the -5 mV one gave the start
    assert "vout out 0 0.425000" in decks["pump00_32_up_near"]
    assert "v(xb.na)=0.425000" in decks["pump00_32_up_again"]
    assert "vout out 0 0.430000" in decks["pump00_32_up_again"]
    assert "pump00_32_dn_again" not in decks


def test_a_point_that_fails_from_every_start_fails(tmp_path, decks_run):
    decks_run({}, failing={("pump00_32_up", 0.43)} | {("pump00_32_up_near", round(0.43 + step, 4))
                                                      for step in bench.NEIGHBOUR_STEPS})
    with pytest.raises(bench.BenchError, match="pump00_32_up"):
        bench.pump_currents(tmp_path, [(0.43, 32)])


def test_an_idle_point_that_fails_starts_from_its_neighbour(tmp_path, decks_run):
    decks = decks_run({}, failing={("pump00_idle", 0.324)})
    levels = bench.bias_point(tmp_path, "header.sp", "cells.spice", 0.324, 1, name="pump00_idle")
    assert levels["xb.na"] == pytest.approx(0.324)
    assert ".nodeset v(pbias)=0.433638 v(xb.na)=0.329000" in decks["pump00_idle_again"]


@pytest.mark.parametrize("current", ["9.2x-05", "nan", None])
def test_pump_point_missing_or_garbled_fails(tmp_path, monkeypatch, current):
    monkeypatch.setattr(bench, "environment", lambda: ("header.sp", "cells.spice"))
    printed = PRINT_ALL if current is None else f"current = {current}\n" + PRINT_ALL
    monkeypatch.setattr(bench.ngspice, "run", lambda deck, folder, name: printed)
    with pytest.raises((bench.BenchError, bench.ngspice.SimulationError)):
        bench.pump_currents(tmp_path, [(0.43, 32)])
