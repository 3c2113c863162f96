# ============================================================================
# test_budget_bench.py    Cells, kick plan and table of the budget bench
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import budget as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_instance_maps_ports_and_names_inner_nodes():
    text = (CASES / "budget_cells.spice").read_text()
    devices, nodes = bench.instance(text, "stage", "xs", ["vdd", "0", "a", "b", "plate"])
    named = {device.vector: device for device in devices}
    assert named["n.xs.np1"] == bench.Device("n.xs.np1", "b", "a", "xs.mid")
    assert named["n.xs.ns1"] == bench.Device("n.xs.ns1", "xs.mid", "xs.bias", "vdd")
    assert named["r.xs.r1"] == bench.Device("r.xs.r1", "xs.bias", "", "0")
    assert nodes == ["b", "a", "xs.mid", "xs.bias", "plate"]
    assert [device.vector for device in bench.attached(devices, "b")] == ["n.xs.np1", "n.xs.nn1"]


def test_instance_refuses_a_wrong_port_count_or_element():
    text = (CASES / "budget_cells.spice").read_text()
    with pytest.raises(bench.BenchError):
        bench.instance(text, "stage", "xs", ["vdd", "0", "a", "b"])
    with pytest.raises(bench.BenchError):
        bench.instance(text, "odd", "xo", ["vdd", "0", "a", "b"])


def test_kicks_step_through_the_cycle_once_each():
    phases = np.sort(np.mod([bench.kick_cycles(index) for index in range(bench.KICKS)], 1.0))
    assert np.diff(phases) == pytest.approx(np.full(bench.KICKS - 1, 1 / bench.KICKS), rel=1e-9)
    gaps = np.diff([bench.kick_cycles(index) for index in range(bench.KICKS)])
    assert np.all(gaps >= bench.KICK_SPACING)
    assert bench.linearity_cycle() >= bench.kick_cycles(bench.KICKS - 1) + bench.KICK_SPACING


def test_table_has_one_row_per_offset_in_dbc(tmp_path):
    grid = bench.offsets(bench.CSV_PER_DECADE)
    spectra = {source: np.full(grid.size, 2e-10) for source in bench.SOURCES}
    bench.write_csv(tmp_path / "phase_noise.csv", grid, spectra)
    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert lines[0] == "offset_hz,ring,pump_r1,reference,bias_v2i,total"
    assert len(lines) == 1 + 4 * bench.CSV_PER_DECADE + 1
    first = [float(field) for field in lines[1].split(",")]
    assert first[0] == pytest.approx(1e4)
    assert first[1] == pytest.approx(-100.0, abs=1e-3)
    assert first[5] == pytest.approx(-100.0 + 10 * math.log10(4), abs=1e-3)


def ring_with_taps(moved=0.0):
    """A kick-free run whose taps are sines at 6 GHz, P1's tenth rise moved by `moved`."""
    time = np.arange(0, 30 * bench.PERIOD, bench.PERIOD / 400)
    warped = time + moved * np.exp(-(((time - 10 * bench.PERIOD) / (0.2 * bench.PERIOD)) ** 2))
    ring = object.__new__(bench.Ring)
    ring.vdd, ring.period, ring.injection_start = 0.7, bench.PERIOD, 20 * bench.PERIOD
    ring.table = {"time": time}
    for index, trace in enumerate(bench.RING_TAPS):
        phase = 2 * math.pi * (warped / bench.PERIOD - index / 3)
        ring.table[trace] = 0.35 - 0.35 * np.cos(phase)
    return ring


def test_kick_free_trains_continue_past_the_run():
    ring = ring_with_taps()
    trains, residue = ring.extended_edges(2 * bench.PERIOD, 60 * bench.PERIOD)
    rises = trains[("v(p1)", "rise")]
    assert residue < 0.1e-15
    assert rises[-1] == pytest.approx(59.25 * bench.PERIOD, rel=1e-9)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, bench.PERIOD), rel=1e-9)
    falls = trains[("v(p1)", "fall")]
    assert falls[0] - rises[0] == pytest.approx(0.5 * bench.PERIOD, rel=1e-6)


def test_kick_free_edge_off_its_train_fails():
    with pytest.raises(bench.BenchError, match="periodic train"):
        ring_with_taps(moved=50e-15).extended_edges(2 * bench.PERIOD, 60 * bench.PERIOD)
