# ============================================================================
# test_bench_helpers.py    Shared deck pieces and the benches' exit
# ============================================================================
import numpy as np
import pytest

from blendt import bench, decks, measure, ngspice

VDD = 0.7
EDGE = 20e-12


def pwl_waveform(points):
    words = points.replace("{vdd}", str(VDD)).split()
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def test_static_pins_go_through_their_resistance():
    text = decks.static_pins({"s0": 1, "s1": 0, "pumpen": "pwl(0 0 1e-9 {vdd})"})
    assert text.splitlines() == [
        "vpin_s0 drive_s0 0 {vdd}", "rpin_s0 drive_s0 s0 1k",
        "vpin_s1 drive_s1 0 0", "rpin_s1 drive_s1 s1 1k",
        "vpin_pumpen drive_pumpen 0 pwl(0 0 1e-9 {vdd})", "rpin_pumpen drive_pumpen pumpen 1k"]


def test_clock_rises_at_half_a_period_through_200_ohm():
    source, resistor = decks.clock("clk", "prescale", 1e-9, "clksource", EDGE).splitlines()
    assert source == "vclk clksource 0 pulse(0 {vdd} 5.000000e-10 2.000e-11 2.000e-11 4.800000e-10 1.000000e-09)"
    assert resistor == "rclk clksource prescale 200"
    assert "pulse(0 {vdd} 1.000000e-10 " in decks.clock("fb", "fbin", 1e-9, "fbsource", EDGE, delay=1e-10)


@pytest.mark.parametrize("centred, shift", [(False, EDGE / 2), (True, 0.0)])
def test_pulses_cross_half_the_supply_where_placed(centred, shift):
    rises = [1e-9, 3e-9]
    time, level = pwl_waveform(decks.pulses(rises, [0.5e-9, 1e-9], EDGE, centred))
    assert np.all(np.diff(time) >= 0)
    assert measure.crossings(time, level, VDD / 2, "rise") == pytest.approx(
        [rise + shift for rise in rises], abs=1e-16)
    assert measure.crossings(time, level, VDD / 2, "fall") == pytest.approx(
        [1.5e-9 + shift, 4e-9 + shift], abs=1e-16)


# ----------------------------------------------------------------------------
# Loads and control blocks
# ----------------------------------------------------------------------------
def test_wire_loads_align_the_ground_column():
    lines = decks.wire_loads(["refclk"] + [f"n{index}" for index in range(9)]).splitlines()
    assert lines[0] == "cw1 refclk 0 {wire_cap}"
    assert lines[9] == "cw10 n8    0 {wire_cap}"
    assert len({line.index(" 0 {") for line in lines}) == 1


def test_transient_writes_its_traces_and_ends_with_the_marker():
    text = decks.transient(["v(a)", "v(b)"], "run.txt", 1e-9, 1e-12, 2e-12)
    assert text.splitlines() == [
        ".save v(a) v(b)", ".control", "tran 1.000e-12 1.000000e-09 0 2.000e-12 uic",
        "set wr_singlescale", "set wr_vecnames", "wrdata run.txt v(a) v(b)",
        f"echo {ngspice.END_MARKER}", ".endc", ".end"]


def test_written_run_saves_before_it_runs():
    lines = decks.written_run("v(a)", "run.txt", save=True).splitlines()
    assert lines.index("save v(a)") < lines.index("run") < lines.index("wrdata run.txt v(a)")
    assert decks.tran("1p", 2e-9, 1e-12) == "tran 1p 2.000000e-09 0 1.000e-12"


# ----------------------------------------------------------------------------
# Exit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error", [bench.BenchError("no edge"), ngspice.SimulationError("no edge"),
                                   measure.MeasureError("no edge"), KeyError("no edge")])
def test_a_named_failure_exits_with_one_line(capsys, error):
    def main():
        raise error

    with pytest.raises(SystemExit) as stopped:
        bench.run(main, "divider.py", KeyError)
    assert stopped.value.code == 1
    assert capsys.readouterr().err.startswith("divider.py: ")


def test_an_unnamed_failure_is_not_swallowed():
    def main():
        raise KeyError("SIGNOFF_DIR")

    with pytest.raises(KeyError):
        bench.run(main, "divider.py")


def test_cpu_seconds_never_decrease():
    first = bench.cpu_seconds()
    assert 0 <= first <= bench.cpu_seconds()
