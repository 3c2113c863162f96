# ============================================================================
# test_loop_bench.py    Band search and deck pieces of the loop bench
# ============================================================================
import json
import math
import os
import re
import types
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from blendt import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# ----------------------------------------------------------------------------
# Made-up ring law
# ----------------------------------------------------------------------------
def ring_law(scale=9e9, gain=1.3, curve=0.0):
    """f(band, V) = scale * exp(gain (V - 0.35) + curve (V - 0.35)^2) / (1 + 0.08 band)."""
    def frequency(band, voltage):
        x = voltage - 0.35
        return scale * math.exp(gain * x + curve * x * x) / (1 + 0.08 * band)
    return frequency


def root(law, band, low=0.0, high=0.7):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if law(band, middle) < loop.TARGET_FREQUENCY:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class FakeOpenLoop(loop.OpenLoop):
    """Open loop whose frequencies come from a law instead of ngspice."""

    def __init__(self, law):
        super().__init__("unused", "unused")
        self.law, self.calls = law, []

    def frequencies(self, band, voltages, window=loop.WINDOW):
        self.calls.append((band, list(voltages)))
        return [self.law(band, voltage) for voltage in voltages]


# ----------------------------------------------------------------------------
# Netlist of the cells
# ----------------------------------------------------------------------------
def test_subcircuits_splits_blocks():
    text = (CASES / "loop_cells.spice").read_text()
    blocks = loop.subcircuits(text)
    assert list(blocks) == ["refbuf", "pfd", "cp"]
    assert blocks["pfd"].splitlines() == [".SUBCKT PFD VDD VSS REF FB UP UPB", "+ DN DNB",
                                          "m1 UP REF VSS VSS nmos", ".ENDS PFD"]
    assert blocks["refbuf"].splitlines()[-1] == ".ends refbuf"
    assert "detector" not in "".join(blocks.values())
    assert loop.subcircuits("") == {}


def test_subcircuits_last_block_unterminated():
    with pytest.raises(loop.BenchError, match="cp"):
        loop.subcircuits(".subckt cp a b\nr1 a b 1k\n")


def test_subcircuits_inner_block_unterminated():
    with pytest.raises(loop.BenchError):
        loop.subcircuits((CASES / "loop_unterminated.spice").read_text())


def test_cells_file_without_behavioural_views(tmp_path):
    netlist = CASES / "loop_cells.spice"
    assert loop.cells_file(tmp_path, netlist, []) == netlist
    assert not list(tmp_path.iterdir())


def test_cells_file_swaps_named_cells(tmp_path):
    path = loop.cells_file(tmp_path, CASES / "loop_cells.spice", ["pfd", "cp"])
    text = path.read_text()
    includes = re.findall(r'^\.include "(.+)"$', text, re.M)
    assert [Path(name).name for name in includes] == ["digital.sp", "pfd.sp", "cp.sp"]
    assert all(Path(name).is_file() for name in includes)
    assert ".subckt refbuf" in text
    assert "PFD" not in text and ".subckt cp" not in text


def test_cells_file_bad_inputs(tmp_path):
    with pytest.raises(loop.BenchError, match="nosuchcell"):
        loop.cells_file(tmp_path, CASES / "loop_cells.spice", ["nosuchcell"])
    with pytest.raises(OSError):
        loop.cells_file(tmp_path, CASES / "loop_missing.spice", ["pfd"])
    cut = tmp_path / "cut.spice"
    cut.write_text((CASES / "loop_cells.spice").read_text().replace(".ends cp", ""))
    with pytest.raises(loop.BenchError, match="cp"):
        loop.cells_file(tmp_path, cut, ["pfd"])


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def pin_levels(text):
    """{pin: level} from the vpin and rpin lines; level is 0, 1 or the pwl text."""
    levels, wiring = {}, {}
    for line in text.splitlines():
        words = line.split(maxsplit=3)
        if words[0].startswith("vpin_"):
            pin = words[0][5:]
            assert words[1:3] == [f"drive_{pin}", "0"]
            levels[pin] = {"0": 0, "{vdd}": 1}.get(words[3], words[3])
        elif words[0].startswith("rpin_"):
            wiring[words[0][5:]] = words[1:]
    assert all(wiring[pin] == [f"drive_{pin}", pin, "1k"] for pin in levels)
    assert set(wiring) == set(levels)
    return levels


def test_bits_lsb_first():
    assert loop.bits(6, 5) == [0, 1, 1, 0, 0]
    assert loop.bits(32, 6) == [0, 0, 0, 0, 0, 1]
    assert loop.bits(31, 5) == [1] * 5


def test_pin_drivers_levels():
    levels = pin_levels(loop.pin_drivers(6, 33, 0))
    assert [levels[f"b{index}"] for index in range(5)] == [0, 1, 1, 0, 0]
    assert [levels[f"t{index}"] for index in range(6)] == [1, 0, 0, 0, 0, 1]
    assert (levels["s0"], levels["s1"]) == (0, 1)
    assert (levels["hold"], levels["holdb"], levels["pdn"], levels["pumpen"]) == (0, 1, 0, 0)
    assert pin_levels(loop.pin_drivers(6, 33, 1))["pumpen"] == 1


def test_pin_drivers_timed_pump_enable():
    level = pin_levels(loop.pin_drivers(0, 32, 3e-9))["pumpen"]
    numbers = re.fullmatch(r"pwl\((.*)\)", level).group(1).split()
    assert numbers[-1] == "{vdd}"
    points = [float(word) for word in numbers[:-1]]
    assert points == pytest.approx([0, 0, 3e-9, 0, 3e-9 + loop.EDGE])


def test_pin_drivers_rejects_codes_out_of_range():
    with pytest.raises(loop.BenchError):
        loop.pin_drivers(loop.BANDS, loop.MID_TRIM, 0)


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", str(VDD)).split()
    values = [float(word) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_source_idle():
    text = loop.reference_source()
    assert text.splitlines() == ["vref refsource 0 0", "rref refsource refin 200"]


def test_reference_source_edges_and_widths():
    edges = [0.5e-9, 4.3e-9, 8.0e-9]
    text = loop.reference_source(edges, short=4.3e-9)
    assert text.splitlines()[1] == "rref refsource refin 200"
    time, level = pwl_points(text, "vref")
    assert np.all(np.diff(time) >= 0)
    rises = measure.crossings(time, level, VDD / 2, "rise")
    falls = measure.crossings(time, level, VDD / 2, "fall")
    half = loop.EDGE / 2
    assert rises == pytest.approx([edge + half for edge in edges], abs=1e-15)
    widths = [loop.REFERENCE_PERIOD / 2, loop.CLEARING_WIDTH, loop.REFERENCE_PERIOD / 2]
    assert falls == pytest.approx([edge + width + half for edge, width in zip(edges, widths)], abs=1e-15)


def test_reference_source_rejects_overlapping_edges():
    with pytest.raises(loop.BenchError):
        loop.reference_source([2e-9, 1e-9])


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def test_interpolate_known_answer():
    law = ring_law()
    voltages = [0.31, 0.35, 0.39]
    expected = 0.35 + math.log(6.0 / 9.0) / 1.3
    assert expected < 0.31
    for band, answer in ((0, expected), (6, root(law, 6))):
        frequencies = [law(band, voltage) for voltage in voltages]
        assert loop.interpolate(voltages, frequencies) == pytest.approx(answer, abs=1e-9)
        assert loop.interpolate(voltages[::-1], frequencies[::-1]) == pytest.approx(answer, abs=1e-9)


def test_interpolate_extrapolates_above():
    law = ring_law(scale=3e9)
    frequencies = [law(0, voltage) for voltage in (0.31, 0.35, 0.39)]
    answer = 0.35 + math.log(2.0) / 1.3
    assert loop.interpolate([0.31, 0.35, 0.39], frequencies) == pytest.approx(answer, abs=1e-9)


def test_interpolate_uses_the_nearest_segment():
    # gain 1.0 /V below 0.35 V and 2.0 /V above, 6 GHz reached in the upper segment
    frequencies = [6e9 * math.exp(-0.06), 6e9 * math.exp(-0.02), 6e9 * math.exp(0.06)]
    assert loop.interpolate([0.31, 0.35, 0.39], frequencies) == pytest.approx(0.36, abs=1e-9)


def test_interpolate_bad_inputs():
    with pytest.raises(loop.BenchError):
        loop.interpolate([0.31, 0.35, 0.39], [5e9, 5e9, 5e9])
    with pytest.raises(loop.BenchError):
        loop.interpolate([], [])
    with pytest.raises(ValueError):
        loop.interpolate([0.31, 0.35], [0.0, 6e9])


def test_interpolate_rejects_falling_frequency():
    with pytest.raises(loop.BenchError):
        loop.interpolate([0.31, 0.35, 0.39], [6.5e9, 6.0e9, 5.5e9])


def test_interpolate_rejects_unequal_lengths():
    with pytest.raises(loop.BenchError):
        loop.interpolate([0.31, 0.35, 0.39], [5.5e9, 6.5e9])


# ----------------------------------------------------------------------------
# Band search and lock voltage
# ----------------------------------------------------------------------------
def test_band_search_nearer_band_above():
    # 6 GHz at band 6.25: band 6 is 81 MHz above, band 7 231 MHz below
    opened = FakeOpenLoop(ring_law())
    band, measured = opened.band_search()
    assert band == 6
    assert [call[0] for call in opened.calls] == [15, 7, 3, 5, 6]
    assert all(voltages == [loop.HOLD_VOLTAGE] for _, voltages in opened.calls)
    assert measured[6] == pytest.approx(9e9 / 1.48)


def test_band_search_nearer_band_below():
    # 6 GHz at band 6.8: band 6 is 259 MHz above, band 7 62 MHz below
    opened = FakeOpenLoop(ring_law(scale=6e9 * 1.544))
    band, measured = opened.band_search()
    assert band == 7
    assert {6, 7} <= set(measured)
    assert len(opened.calls) == 5


def test_band_search_picks_the_nearer_of_unequal_pairs_both_ways():
    # the last pair is (6, 7) in both laws, with the nearer band swapped
    above = FakeOpenLoop(ring_law(scale=6e9 * 1.48 * 1.001)).band_search()[0]
    below = FakeOpenLoop(ring_law(scale=6e9 * 1.56 * 0.999)).band_search()[0]
    assert (above, below) == (6, 7)


@pytest.mark.parametrize("scale", [5.5e9, 6e9 * 1.0001, 6e9 * 2.5 * 1.1, 30e9])
def test_band_search_agrees_with_a_search_from_the_ends(scale):
    law = ring_law(scale=scale)
    opened = FakeOpenLoop(law)
    expected = loop.bench.band_search(lambda band: law(band, loop.HOLD_VOLTAGE), loop.TARGET_FREQUENCY,
                                      loop.BANDS, 6)
    assert opened.band_search()[0] == expected
    assert len(opened.calls) <= 6


def test_band_search_ends_of_the_range():
    band, measured = FakeOpenLoop(ring_law(scale=5.5e9)).band_search()
    assert band == 0 and {0, 1} <= set(measured)
    band, measured = FakeOpenLoop(ring_law(scale=30e9)).band_search()
    assert band == loop.BANDS - 1 and {loop.BANDS - 2, loop.BANDS - 1} <= set(measured)


def test_lock_voltage_known_answer():
    law = ring_law()
    opened = FakeOpenLoop(law)
    assert opened.lock_voltage(6, law(6, loop.HOLD_VOLTAGE)) == pytest.approx(root(law, 6), abs=1e-9)
    assert len(opened.calls) == 1
    band, voltages = opened.calls[0]
    centre = loop.HOLD_VOLTAGE + math.log(6e9 / law(6, loop.HOLD_VOLTAGE)) / loop.GAIN_GUESS
    assert band == 6
    assert voltages == pytest.approx([centre - 0.002, centre + 0.002], abs=1e-12)
    assert opened.kappa == pytest.approx(1.3, abs=1e-9)


def test_lock_voltage_refines_a_gain_far_from_the_guess():
    law = ring_law(gain=1.0, curve=3.0)
    opened = FakeOpenLoop(law)
    answer = root(law, 6)
    assert opened.lock_voltage(6, law(6, loop.HOLD_VOLTAGE)) == pytest.approx(answer, abs=2e-5)
    assert len(opened.calls) == 2
    assert abs(sum(opened.calls[0][1]) / 2 - answer) > loop.REFINE_STEP
    assert abs(sum(opened.calls[1][1]) / 2 - answer) < loop.REFINE_STEP
    assert opened.kappa == pytest.approx(1.0 + 6.0 * (answer - 0.35), abs=0.015)


def test_lock_voltage_that_does_not_settle():
    class Wandering(FakeOpenLoop):
        def frequencies(self, band, voltages, window=loop.WINDOW):
            self.calls.append((band, list(voltages)))
            # a flat slope pushes every estimate far from the last one
            return [5.9e9, 5.901e9]

    opened = Wandering(ring_law())
    with pytest.raises(loop.BenchError, match="did not settle"):
        opened.lock_voltage(3, 5.9e9)
    assert len(opened.calls) == loop.LOCK_PAIRS


def test_lock_voltage_flat_band():
    with pytest.raises(loop.BenchError):
        FakeOpenLoop(lambda band, voltage: 5e9).lock_voltage(3, 5e9)


# ----------------------------------------------------------------------------
# Open loop through a fake simulator
# ----------------------------------------------------------------------------
def fake_run(law, step=1e-12, broken=None, runs=None):
    """ngspice.run stand-in: a ring at law(band, VCTRL) that runs at half speed while it settles."""
    def run(text, folder, name):
        band = sum(1 << index for index in range(5)
                   if re.search(rf"^vpin_b{index} \S+ 0 \{{vdd\}}$", text, re.M))
        times, voltages = pwl_points(text, "vforce")
        stop = float(re.search(r"^\.tran 1p (\S+)", text, re.M).group(1))
        data = re.search(r"^wrdata (\S+) ", text, re.M).group(1)
        if runs is not None:
            runs.append((band, times, voltages, stop))

        time = np.arange(0.0, stop + step / 2, step)
        vctrl = np.interp(time, times, voltages)
        frequency = np.array([law(band, voltage) for voltage in vctrl])
        for index, start in enumerate(times[0::2]):
            settle = loop.FIRST_SETTLE if index == 0 else loop.STEP_SETTLE
            frequency[(time >= start) & (time < start + 0.6 * settle)] *= 0.5
        phase = 2 * math.pi * np.cumsum(frequency) * step
        clock = VDD / 2 + VDD / 2 * np.sin(phase)
        if broken == "flat":
            clock[:] = VDD
        columns = ["time", "v(clkout)", "v(vctrl)"]
        if broken == "column":
            columns[1] = "v(refclk)"
        rows = np.column_stack([time, clock, vctrl])
        np.savetxt(data, rows, fmt="%.9e", header=" ".join(columns), comments="")
        return f"{loop.ngspice.END_MARKER}\n"
    return run


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(f".param vdd={VDD}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_open_loop_frequencies_per_step(bench, monkeypatch):
    law = ring_law()
    runs = []
    monkeypatch.setattr(loop.ngspice, "run", fake_run(law, runs=runs))
    opened = loop.OpenLoop(bench, "cells.spice")
    voltages = [0.31, 0.35, 0.39]
    measured = opened.frequencies(5, voltages)
    assert measured == pytest.approx([law(5, voltage) for voltage in voltages], rel=1e-4)
    assert (bench / "open01.dat").is_file()
    _, times, levels, stop = runs[0]
    first, step = loop.FIRST_SETTLE + loop.WINDOW, loop.STEP_SETTLE + loop.WINDOW
    assert times[0::2] == pytest.approx([0.0, first, first + step], abs=1e-15)
    assert list(levels[0::2]) == voltages and list(levels[1::2]) == voltages
    assert stop == pytest.approx(first + 2 * step, abs=1e-15)


def test_open_loop_slow_band_runs_again_with_longer_windows(bench, monkeypatch):
    # 2.5 GHz gives two rising edges in a 0.8 ns window
    law = lambda band, voltage: 2.5e9
    runs = []
    monkeypatch.setattr(loop.ngspice, "run", fake_run(law, runs=runs))
    opened = loop.OpenLoop(bench, "cells.spice")
    assert opened.frequencies(31, [0.35]) == pytest.approx([2.5e9], rel=1e-4)
    assert [stop for *_, stop in runs] == pytest.approx([loop.FIRST_SETTLE + loop.WINDOW,
                                                         loop.FIRST_SETTLE + 2 * loop.WINDOW], abs=1e-15)


def test_open_loop_stopped_ring_fails(bench, monkeypatch):
    monkeypatch.setattr(loop.ngspice, "run", fake_run(lambda band, voltage: 1e9))
    with pytest.raises(loop.BenchError, match="fewer than 3"):
        loop.OpenLoop(bench, "cells.spice").frequencies(31, [0.35])


def test_open_loop_search_and_lock(bench, monkeypatch):
    law = ring_law()
    runs = []
    monkeypatch.setattr(loop.ngspice, "run", fake_run(law, runs=runs))
    opened = loop.OpenLoop(bench, "cells.spice")
    band, measured = opened.band_search()
    assert band == 6
    assert opened.lock_voltage(band, measured[band]) == pytest.approx(root(law, 6), abs=1e-4)
    assert opened.runs == 6
    assert runs[-1][3] == pytest.approx(loop.FIRST_SETTLE + loop.STEP_SETTLE + 2 * loop.GAIN_WINDOW, abs=1e-15)
    assert all(stop == pytest.approx(loop.FIRST_SETTLE + loop.WINDOW, abs=1e-15) for *_, stop in runs[:-1])


def test_open_loop_runs_start_from_the_presets(bench, monkeypatch):
    decks = []
    run = fake_run(ring_law())

    def keep(text, folder, name):
        decks.append(text)
        return run(text, folder, name)

    monkeypatch.setattr(loop.ngspice, "run", keep)
    loop.OpenLoop(bench, "cells.spice", {"xcore.nbias": 0.3638}).frequencies(5, [0.35])
    loop.OpenLoop(bench, "cells.spice").frequencies(5, [0.35])
    assert ".ic v(xcore.nbias)=0.363800" in decks[0]
    assert ".ic" not in decks[1]


@pytest.mark.parametrize("broken, error", [("flat", loop.BenchError), ("column", measure.MeasureError)])
def test_open_loop_bad_output(bench, monkeypatch, broken, error):
    monkeypatch.setattr(loop.ngspice, "run", fake_run(ring_law(), broken=broken))
    with pytest.raises(error):
        loop.OpenLoop(bench, "cells.spice").frequencies(5, [0.35])


# ----------------------------------------------------------------------------
# Closed loop through a fake ngspice on PATH
# ----------------------------------------------------------------------------
LOCK = 0.36
NODE = "xcore.xlpf.zero"


def case_errors():
    """FB 222 ps late falling to 45 ps at cycle 20, then -5.25 ps to -7 ps over cycles 41 to 48."""
    errors = [222.2 - (222.2 - 45.0) * (cycle - 1) / 19 for cycle in range(1, 21)]
    return errors + [-0.25 * (cycle - 20) for cycle in range(21, 49)]


@pytest.fixture
def fake_ngspice(bench, monkeypatch):
    folder = bench / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(CASES / "loop_fake_ngspice.py")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(bench / "nokit"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)

    def run(bias=None, probe=None, **changes):
        case = dict(errors_ps=case_errors(), feedback="single", ratio=24, buffer_delay=15e-12,
                    fb_phase=1.3e-9, current_base=500e-6, current_slope=10e-6, drift=-0.5e-3)
        case.update(changes)
        path = bench / "case.json"
        path.write_text(json.dumps(case))
        monkeypatch.setenv("FAKE_LOOP_CASE", str(path))
        runs = bench / "runs"
        runs.mkdir(exist_ok=True)
        return loop.closed_loop(runs, "cells.spice", 10, LOCK, NODE, bias, probe)
    return run


def test_closed_loop_known_figures(fake_ngspice):
    run = fake_ngspice()
    assert run.lock_cycle == 28
    assert run.static == pytest.approx(-6.125e-12, abs=1e-15)
    assert run.power == pytest.approx(VDD * (500e-6 + 44.5 * 10e-6), rel=1e-6)
    assert run.clkout_error_pct == pytest.approx(0, abs=1e-4)
    assert run.start["vctrl"] == pytest.approx(0.01 * LOCK, abs=1e-9)
    assert run.start[NODE] == pytest.approx(0.01 * LOCK, abs=1e-9)
    assert run.errors[0] == pytest.approx(222.2e-12, abs=1e-15)
    assert run.errors[47] == pytest.approx(-7e-12, abs=1e-15)
    assert run.problems == []


def test_closed_loop_presets_both_filter_nodes(fake_ngspice):
    fake_ngspice()
    folder = Path(os.environ["FAKE_LOOP_CASE"]).parent / "runs"
    for name in ("timing", "closed"):
        line = next(line for line in (folder / f"{name}.sp").read_text().splitlines()
                    if line.startswith(".ic "))
        levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))
        assert set(levels) == {"vctrl", NODE}
        shift = 0 if name == "timing" else 0.5e-3
        assert all(float(value) == pytest.approx(LOCK * 1.01 + shift, abs=2e-6) for value in levels.values())


def test_closed_loop_places_ref_from_the_continued_feedback(fake_ngspice):
    # FB every 4 ns from 1.3 ns: the timing run sees 1.3 to 13.3 ns, 21.3 ns is the first counted edge
    fake_ngspice()
    folder = Path(os.environ["FAKE_LOOP_CASE"]).parent / "runs"
    text = (folder / "closed.sp").read_text()
    times, levels = pwl_points(text, "vref")
    rises = [time for time, level, after in zip(times, levels, levels[1:]) if level == 0 and after > 0]
    late = loop.REFERENCE_PERIOD / 18
    assert rises[1] == pytest.approx(17.3e-9 + loop.CLEARING_DELAY, abs=1e-14)
    assert rises[2] == pytest.approx(21.3e-9 - late - 15e-12 - loop.EDGE / 2, abs=1e-14)
    assert "2.030000e-08" in re.search(r"^vpin_pumpen .*$", text, re.M).group(0)
    assert float(re.search(r"^\.tran 1p (\S+)", (folder / "timing.sp").read_text(), re.M).group(1)) \
        == pytest.approx(loop.TIMING_STOP)


def test_feedback_edges_continue_at_the_last_period():
    measured = [0.0015e-9, 0.9143e-9, 4.8964e-9, 8.8773e-9, 12.8582e-9]
    edges, known = loop.feedback_edges(measured)
    assert known == 4
    assert edges[:4] == pytest.approx(measured[1:], abs=1e-18)
    assert edges[4:] == pytest.approx([16.8391e-9, 20.8200e-9], abs=1e-15)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_feedback_edges_unsettled_period_fails(shift):
    measured = [0.9e-9, 4.9e-9, 8.9e-9, 12.9e-9 + shift]
    with pytest.raises(loop.BenchError, match="FB period moved"):
        loop.feedback_edges(measured)
    edges, _ = loop.feedback_edges([0.9e-9, 4.9e-9, 8.9e-9, 12.9e-9 + shift / 2])
    assert edges[-1] >= loop.START_UP


def test_feedback_edges_too_few():
    with pytest.raises(loop.BenchError, match="need 4"):
        loop.feedback_edges([0.2e-9, 0.9e-9, 4.9e-9, 8.9e-9])
    with pytest.raises(loop.BenchError):
        loop.feedback_edges([])


@pytest.mark.parametrize("feedback", ["double", "glitch"])
def test_closed_loop_extra_feedback_edges_do_not_lock(fake_ngspice, feedback):
    run = fake_ngspice(feedback=feedback)
    assert run.lock_cycle == 99
    assert run.static == pytest.approx(-6.125e-12, abs=1e-15)
    assert run.power is not None and run.clkout_error_pct is not None


def test_closed_loop_wrong_ratio_does_not_lock(fake_ngspice):
    run = fake_ngspice(ratio=23)
    assert run.lock_cycle == 99
    assert run.clkout_error_pct == pytest.approx(100 * (23 / 24 - 1), abs=1e-3)
    assert run.static == pytest.approx(-6.125e-12, abs=1e-15)


def test_closed_loop_late_violation_moves_lock(fake_ngspice):
    errors = case_errors()
    errors[29] = -41.0
    assert fake_ngspice(errors_ps=errors).lock_cycle == 38
    errors[40] = 41.0
    assert fake_ngspice(errors_ps=errors).lock_cycle == 99


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_closed_loop_bad_data_file(fake_ngspice, damage):
    with pytest.raises(measure.MeasureError):
        fake_ngspice(damage=damage)


# ----------------------------------------------------------------------------
# Loop model on the transistors' start
# ----------------------------------------------------------------------------
@pytest.fixture
def fake_model(bench, monkeypatch):
    import blendt
    calls = []
    shift = np.zeros(48)
    shift[4] = 11.1e-12                 # 5% of the step at cycle 5
    shift[29] = -44.4e-12               # 20% at cycle 30, out of the window
    shift[40:48] = 1e-12

    def transient(parameters, fb_late, offset, cycles=48):
        calls.append((parameters, fb_late, offset, cycles))
        return list(np.array(case_errors()) * 1e-12 + shift)[:cycles]

    module = types.ModuleType("blendt.model")
    module.transient = transient
    monkeypatch.setitem(sys.modules, "blendt.model", module)
    monkeypatch.setattr(blendt, "model", module, raising=False)
    monkeypatch.setattr(loop, "MODEL_BENCH", CASES / "loop_model_bench.py")
    return calls


def transistor_run():
    start = {"vctrl": 3.6e-3, NODE: 3.0e-3}
    return loop.ClosedRun(28, -6.125e-12, 0.66e-3, 0.0, start, np.array(case_errors()) * 1e-12)


def test_model_run_figures_and_start(bench, fake_model):
    compared = loop.model_run(bench, LOCK, 7.8e9, transistor_run())
    assert compared["model_error_pct"] == pytest.approx(100 * 44.4 / (loop.REFERENCE_PERIOD * 1e12 / 18), rel=1e-6)
    assert compared["model_lock_cycle"] == 38
    assert compared["model_static"] == pytest.approx(-5.125e-12, abs=1e-16)

    parameters, fb_late, offset, cycles = fake_model[0]
    assert fb_late == pytest.approx(222.2e-12)
    assert offset == pytest.approx((36 * 3.0e-3 + 1.8 * 3.6e-3) / 37.8, rel=1e-9)
    assert cycles == 48
    assert parameters.kvco == 7.8e9 and parameters.vctrl_lock == LOCK and parameters.n == 24


def test_model_run_without_model_bench(bench, fake_model, monkeypatch):
    monkeypatch.setattr(loop, "MODEL_BENCH", bench / "model.py")
    with pytest.raises(loop.BenchError, match="model.py"):
        loop.model_run(bench, LOCK, 7.8e9, transistor_run())


def test_model_run_short_answer(bench, fake_model, monkeypatch):
    module = sys.modules["blendt.model"]
    monkeypatch.setattr(module, "transient", lambda loop, fb_late, offset, cycles=48: [0.0] * 47)
    with pytest.raises(loop.BenchError, match="47"):
        loop.model_run(bench, LOCK, 7.8e9, transistor_run())


# ----------------------------------------------------------------------------
# C1's node from the netlists
# ----------------------------------------------------------------------------
FILTER = """.subckt lpf VSS VCTRL HOLD
+ HOLDB VHALF
R1 VCTRL ZERO {2k*res_scale}
C1 ZERO VSS {26p*cap_scale}
C2 VCTRL VSS {1.3p*cap_scale}
C3 ZERO VSS {wire_cap}
.ends
"""


def test_filter_node_from_the_cells():
    core = loop.CORE.read_text()
    assert loop.filter_node(FILTER, core) == "xcore.xlpf.zero"
    renamed = FILTER.replace("ZERO", "MID").replace("C2 VCTRL VSS {1.3p", "C2 VCTRL VSS {1.3n")
    assert loop.filter_node(renamed, core) == "vctrl"
    flipped = FILTER.replace("C1 ZERO VSS", "C1 VSS ZERO")
    assert loop.filter_node(flipped, core) == "xcore.xlpf.zero"


def test_filter_node_bad_netlists():
    core = loop.CORE.read_text()
    with pytest.raises(loop.BenchError, match="lpf"):
        loop.filter_node(FILTER.replace("lpf", "lpf2"), core)
    with pytest.raises(loop.BenchError, match="capacitor"):
        loop.filter_node(FILTER.replace("{26p", "{c1").replace("{1.3p", "{c2"), core)
    with pytest.raises(loop.BenchError, match="ports"):
        loop.filter_node(FILTER.replace("+ HOLDB VHALF", "+ HOLDB"), core)
    with pytest.raises(loop.BenchError, match="VSS"):
        loop.filter_node(FILTER.replace("C1 ZERO VSS", "C1 ZERO HOLD"), core)


def test_leading_value_suffixes():
    assert loop.leading_value("{26p*cap_scale}") == pytest.approx(26e-12)
    assert loop.leading_value("1.5meg") == pytest.approx(1.5e6)
    assert loop.leading_value("2e-12") == pytest.approx(2e-12)
    assert loop.leading_value("{wire_cap}") is None


# ----------------------------------------------------------------------------
# Figures printed by the bench
# ----------------------------------------------------------------------------
@pytest.fixture
def bench_main(bench, monkeypatch):
    netlist = bench / "cells.spice"
    netlist.write_text(FILTER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(bench / "run"))
    monkeypatch.delenv("BLENDT_BEHAVIOURAL", raising=False)
    monkeypatch.setattr(loop, "OpenLoop", lambda folder, cells, presets=None: FakeOpenLoop(ring_law()))
    nodes = []

    def closed_loop(folder, cells, band, lock, node, bias=None, probe=None):
        nodes.append(node)
        return transistor_run()
    monkeypatch.setattr(loop, "closed_loop", closed_loop)
    monkeypatch.setattr(loop, "bias_presets", lambda folder, cells, vctrl: ({"xcore.pbias": 0.43}, "xcore.pbias"))
    return nodes


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_main_prints_transistor_figures_then_fails_without_model(bench_main, monkeypatch, capsys):
    monkeypatch.setattr(loop, "MODEL_BENCH", Path("/nonexistent/model.py"))
    with pytest.raises(loop.BenchError, match="model"):
        loop.main()
    figures = printed(capsys.readouterr().out)
    assert bench_main == ["xcore.xlpf.zero"]
    assert figures["lock_cycle"] == "28"
    assert figures["static_phase_error_ps"] == "6.125"
    assert figures["static_phase_error_signed_ps"] == "-6.125"
    assert figures["power_mw"] == "0.6600"
    assert float(figures["vctrl_start_offset_pct"]) == pytest.approx(100 * 3.6e-3 / float(figures["lock_vctrl_v"]),
                                                                     abs=1e-4)
    assert "model_error_pct" not in figures
    assert "ngspice_cpu_s" in figures


def test_main_prints_model_figures(bench_main, fake_model, capsys):
    loop.main()
    figures = printed(capsys.readouterr().out)
    assert figures["model_error_pct"] == "19.98"
    assert figures["model_lock_cycle"] == "38"
    assert figures["model_static_phase_error_ps"] == "5.125"
    assert float(figures["kappa_per_v"]) == pytest.approx(1.3, abs=1e-3)


# ----------------------------------------------------------------------------
# Bias start
# ----------------------------------------------------------------------------
BIAS_CELLS = """.subckt bias VDD VSS PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF
.ends
.subckt cp VDD VSS UP UPB DN DNB PUMPEN T0 T1 T2 T3 T4 T5 NBIAS NCAS PBIAS PCAS OUT
.ends
"""


def test_core_instance_maps_ports_to_bench_and_core_nodes():
    name, ports = loop.core_instance(BIAS_CELLS, loop.CORE.read_text(), "bias")
    assert name == "xbias"
    assert ports["pbias"] == "xcore.pbias"
    assert ports["pdn"] == "pdn"
    name, ports = loop.core_instance(BIAS_CELLS, loop.CORE.read_text(), "cp")
    assert name == "xcp" and ports["out"] == "vctrl" and ports["t5"] == "t5"


def test_core_instance_bad_netlists():
    with pytest.raises(loop.BenchError, match="no bias"):
        loop.core_instance(BIAS_CELLS.replace("bias VDD", "bias2 VDD"), loop.CORE.read_text(), "bias")
    with pytest.raises(loop.BenchError, match="ports"):
        loop.core_instance(BIAS_CELLS.replace(" VHALF", ""), loop.CORE.read_text(), "bias")


class FakeBlocks:
    def __init__(self, levels):
        self.levels = levels

    def environment(self):
        return "header.sp", "cells.spice"

    def bias_point(self, folder, header, netlist, vctrl, enable):
        assert enable == 0 and vctrl == pytest.approx(0.3636)
        return dict(self.levels)


def test_bias_presets_in_the_core_names(bench, monkeypatch):
    cells = bench / "cells.spice"
    cells.write_text(BIAS_CELLS)
    levels = {"pbias": 0.43, "vhalf": 0.35, "xb.na": 0.34, "xc.nip": 0.31}
    monkeypatch.setattr(loop, "model_bench", lambda: FakeBlocks(levels))
    presets, probe = loop.bias_presets(bench, cells, 0.3636)
    assert probe == "xcore.pbias"
    assert presets == {"xcore.pbias": 0.43, "xcore.vhalf": 0.35, "xcore.xbias.na": 0.34, "xcore.xcp.nip": 0.31}
    monkeypatch.setattr(loop, "model_bench", lambda: FakeBlocks(dict(levels, stray=0.1)))
    with pytest.raises(loop.BenchError, match="stray"):
        loop.bias_presets(bench, cells, 0.3636)


def test_closed_loop_presets_the_bias(fake_ngspice):
    bias = {"xcore.pbias": 0.43, "xcore.xcp.nip": 0.31}
    run = fake_ngspice(bias=bias, probe="xcore.pbias")
    assert run.lock_cycle == 28
    folder = Path(os.environ["FAKE_LOOP_CASE"]).parent / "runs"
    for name in ("timing", "closed"):
        text = (folder / f"{name}.sp").read_text()
        levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))
        assert float(levels["xcore.pbias"]) == pytest.approx(0.43)
        assert float(levels["xcore.xcp.nip"]) == pytest.approx(0.31)


def test_closed_loop_unsettled_bias_fails(fake_ngspice):
    with pytest.raises(loop.BenchError, match="PBIAS"):
        fake_ngspice(bias={"xcore.pbias": 0.43}, probe="xcore.pbias", drift=-2e-3)
    with pytest.raises(loop.BenchError, match="no preset"):
        fake_ngspice(bias={"xcore.vhalf": 0.35}, probe="xcore.pbias")
