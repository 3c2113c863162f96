# ============================================================================
# test_model_bench.py    Netlist values, search and timing of the model bench
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model as bench  # noqa: E402
from blendt import bench as blendt_bench  # noqa: E402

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


def ring_bands(first=105e-12, step=7.2e-12, carry=6e-12):
    """Frequency by band with a period that grows by step a code and by carry more at 15 to 16."""
    return {band: 1 / (first + step * band + carry * (band >= 16)) for band in range(32)}


def counted(frequencies):
    runs = []

    def frequency_at(band):
        runs.append(band)
        return frequencies[band]
    return frequency_at, runs


@pytest.mark.parametrize("target", np.arange(3.05e9, 9.45e9, 0.037e9))
def test_band_search_keeps_the_band_of_the_binary_search(target):
    frequencies = ring_bands()
    frequency_at, runs = counted(frequencies)
    binary_at, binary_runs = counted(frequencies)
    assert bench.band_search(frequency_at, target) == blendt_bench.band_search(binary_at, target, 32, 6)
    assert len(runs) <= 4 < len(set(binary_runs))


@pytest.mark.parametrize("target, expected", [(4.0e9, 20), (4.06e9, 19), (6.0e9, 9), (6.06e9, 8)])
def test_band_search_keeps_the_nearer_of_the_straddling_pair(target, expected):
    # 4.0 and 6.0 GHz lie nearer the slower band, 4.06 and 6.06 GHz the faster
    frequencies = {band: 1 / (105.2e-12 + 7.2e-12 * band) for band in range(32)}
    frequencies.update({19: 4.1131e9, 20: 3.9843e9, 8: 6.1567e9, 9: 5.9230e9})
    assert bench.band_search(counted(frequencies)[0], target) == expected


def test_band_search_ends_match_the_binary_search():
    frequencies = ring_bands()
    assert bench.band_search(counted(frequencies)[0], 12e9) == 0
    assert bench.band_search(counted(frequencies)[0], 2e9) == 31


def test_band_search_reuses_known_bands():
    frequencies = ring_bands()
    known = {}
    for target in (4e9, 5e9, 6e9):
        frequency_at, runs = counted(frequencies)
        band = bench.band_search(frequency_at, target, known)
        known.update({run: frequencies[run] for run in runs})
        assert band == blendt_bench.band_search(counted(frequencies)[0], target, 32, 6)
    frequency_at, runs = counted(frequencies)
    assert bench.band_search(frequency_at, 5e9, known) == bench.band_search(counted(frequencies)[0], 5e9)
    assert runs == []


def test_band_search_out_of_order_runs_the_binary_search():
    frequencies = ring_bands()
    frequencies[19], frequencies[20] = frequencies[20], frequencies[19]
    frequency_at, runs = counted(frequencies)
    target = 4.02e9
    expected = blendt_bench.band_search(counted(frequencies)[0], target, 32, 6)
    assert bench.band_search(frequency_at, target, {19: frequencies[19], 20: frequencies[20]}) == expected
    assert {0, 31, 15} <= set(runs)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -4e9, float("inf")])
def test_band_search_with_a_bad_frequency_fails(bad):
    frequencies = ring_bands()
    frequencies.update({band: bad for band in range(15, 25)})
    with pytest.raises(bench.BenchError):
        bench.band_search(counted(frequencies)[0], 4e9)
    with pytest.raises(bench.BenchError):
        bench.band_search(counted(ring_bands())[0], 4e9, {20: bad})


def test_band_search_failing_run_fails():
    def frequency_at(band):
        raise bench.BenchError(f"band {band}: fewer than 4 periods at a step after 1 rerun")
    with pytest.raises(bench.BenchError, match="fewer than"):
        bench.band_search(frequency_at, 5e9)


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
    assert bench.judged_events(bench.DETECTOR_LEADS) == [3, 7]


def test_judged_events_need_a_settled_run():
    with pytest.raises(bench.BenchError):
        bench.judged_events((0.0, 0.0, 0.0, 0.0, 100e-12, 0.0, -100e-12, 0.0), settled=4, recovery=2)
    with pytest.raises(bench.BenchError):
        bench.judged_events((), settled=4, recovery=2)


def ascii_raw(names, points):
    """Text of an ngspice ASCII raw file with the vectors and points given."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]!r}")
        lines += [f"\t{value!r}" for value in point[1:]]
    return "\n".join(lines) + "\n\n"


IDLE_NAMES = ["time", "v(up)", "v(upb)", "v(xpfd.rst)", "v(n.xpfd.n1#di)", "i(vdd)"]
IDLE_POINTS = [(0.98e-9, 0.01, 0.69, 0.2, 0.5, -1e-6), (1e-9, 0.0, 0.7, 0.01, 0.6, -2e-6)]


def detector_run(extra=0.0, extra_event=7):
    """ngspice.run for the detector deck: 35 ps pulses widened by each lead, 100 uA each way."""
    stops = []

    def run(deck, folder, name):
        if name == "detector_idle":
            data = re.search(r"^write (\S+)", deck, re.M).group(1)
            (Path(folder) / data).write_text(ascii_raw(IDLE_NAMES, IDLE_POINTS))
            return ngspice_end
        assert not re.search(r"^tran .* uic", deck, re.M)
        assert "v(pbias)=0.430000" in deck and "v(upb)=0.700000" in deck and "#" not in deck.split(".ic")[1]
        stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        data = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
        stops.append(stop)
        time = np.arange(0, stop, 0.5 * PS)
        up, down, current = np.zeros_like(time), np.zeros_like(time), np.full_like(time, -2e-9)
        for index, lead in enumerate(bench.DETECTOR_LEADS):
            event = bench.DETECTOR_SETTLE + index * bench.DETECTOR_SPACING
            up_width, down_width = 35 * PS + max(lead, 0.0), 35 * PS + max(-lead, 0.0)
            up += levels(time, [event], up_width)
            down += levels(time, [event], down_width)
            current += 100e-6 * (levels(time, [event], up_width, 1.0) - levels(time, [event], down_width, 1.0))
            if index == extra_event:
                current += extra / (100 * PS) * levels(time, [event + 200 * PS], 100 * PS, 1.0)
        table = np.column_stack([time, up * 0, up * 0, up, down, current])
        np.savetxt(Path(folder) / data, table, header="time v(refclk) v(fbclk) v(up) v(dn) i(vout)",
                   comments="")
        return ngspice_end
    return stops, run


@pytest.fixture
def detector_decks(monkeypatch):
    monkeypatch.setattr(bench, "environment", lambda: ("header.sp", "cells.spice"))
    monkeypatch.setattr(bench, "bias_point", lambda *args, **options: {"pbias": 0.43})

    def install(**options):
        stops, run = detector_run(**options)
        monkeypatch.setattr(bench.ngspice, "run", run)
        return stops
    return install


def test_reset_width_and_charges(tmp_path, detector_decks):
    stops = detector_decks(extra=0.04e-15)
    width, charge, by_lead = bench.reset_width(tmp_path, 0.7, 0.36)
    assert width == pytest.approx(35 * PS, abs=0.2 * PS)
    # the extra charge rides on one of the two judged events
    assert charge == pytest.approx(0.02e-15, abs=0.005e-15)
    assert by_lead[100 * PS] == pytest.approx(10e-15, rel=0.01)
    assert by_lead[-100 * PS] == pytest.approx(-10e-15, rel=0.01)
    last = bench.DETECTOR_SETTLE + (len(bench.DETECTOR_LEADS) - 1) * bench.DETECTOR_SPACING
    assert stops == [pytest.approx(last + bench.CHARGE_WINDOW)]


def test_final_levels_keep_the_last_node_voltages(tmp_path):
    path = tmp_path / "idle.raw"
    path.write_text(ascii_raw(IDLE_NAMES, IDLE_POINTS))
    assert bench.final_levels(path) == {"up": 0.0, "upb": 0.7, "xpfd.rst": 0.01}


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "nan", "currents only"])
def test_final_levels_of_a_bad_file_fail(tmp_path, damage):
    path = tmp_path / "idle.raw"
    text = ascii_raw(IDLE_NAMES, IDLE_POINTS)
    if damage == "truncated":
        text = text[:text.rindex("\t0.7")]
    elif damage == "garbled":
        text = text.replace("\t0.7\n", "\t0.7x\n")
    elif damage == "nan":
        text = text.replace("\t0.7\n", "\tnan\n")
    elif damage == "currents only":
        text = ascii_raw(["time", "i(vdd)"], [(0.0, 1e-6), (1e-9, 2e-6)])
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.final_levels(path)


def test_unsettled_coincident_charge_fails(tmp_path, detector_decks):
    detector_decks(extra=0.15e-15, extra_event=3)
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.reset_width(tmp_path, 0.7, 0.36)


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


ngspice_end = "blendt run end\n"


def levels(time, rises, width, vdd=0.7, edge=10 * PS):
    points, values = [0.0], [0.0]
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    return np.interp(time, points + [1.0], values + [0.0])


def divider_run(first_quarter, fb_every=6, with_fb=True):
    """ngspice.run for the divider decks: edges to each run's stop, and the stops asked for."""
    stops = []

    def run(deck, folder, name):
        stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        data = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
        stops.append((name, stop))
        period = 1 / 6e9
        time = np.arange(0, stop, 1 * PS)
        clock = 83 * PS + period * np.arange(int(stop / period) + 1)
        quarter = clock[3::4] + 30 * PS
        divided = quarter[first_quarter::fb_every] + 50 * PS if with_fb else np.array([])
        table = np.column_stack([time, levels(time, clock, period / 2), levels(time, quarter, 2 * period),
                                 levels(time, divided, 2e-9)])
        np.savetxt(Path(folder) / data, table, header="time v(prescale) v(quarter) v(fbclk)", comments="")
        return ngspice_end
    return stops, run


@pytest.fixture
def divider_decks(monkeypatch):
    monkeypatch.setattr(bench, "environment", lambda: ("header.sp", "cells.spice"))

    def install(*args, **options):
        stops, run = divider_run(*args, **options)
        monkeypatch.setattr(bench.ngspice, "run", run)
        return stops
    return install


def test_divider_delay_stops_after_the_second_edge(tmp_path, divider_decks):
    stops = divider_decks(first_quarter=0)
    assert bench.divider_delay(tmp_path, 0.7, 24, 0, 1) == pytest.approx(80 * PS, abs=0.5 * PS)
    assert [name for name, _ in stops] == ["divider24"]
    assert stops[0][1] == pytest.approx(9.2e-9)


def test_divider_delay_runs_again_when_the_first_edge_is_late(tmp_path, divider_decks):
    stops = divider_decks(first_quarter=2)
    assert bench.divider_delay(tmp_path, 0.7, 24, 0, 1) == pytest.approx(80 * PS, abs=0.5 * PS)
    assert [name for name, _ in stops] == ["divider24", "divider24_again"]
    assert stops[1][1] == pytest.approx(12e-9)


def test_divider_without_fb_edges_fails(tmp_path, divider_decks):
    divider_decks(first_quarter=0, with_fb=False)
    with pytest.raises(bench.BenchError, match="0 FB edges"):
        bench.divider_delay(tmp_path, 0.7, 24, 0, 1)


def test_divider_with_a_wrong_count_fails(tmp_path, divider_decks):
    divider_decks(first_quarter=0, fb_every=5)
    with pytest.raises(bench.BenchError, match="clock periods"):
        bench.divider_delay(tmp_path, 0.7, 24, 0, 1)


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
