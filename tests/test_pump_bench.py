# ============================================================================
# test_pump_bench.py    Pulse, margin and trim figures of the pump bench
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pump  # noqa: E402
from blendt import measure, ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12

# made-up pulses: amplitude (A) by VCTRL, turn-on delay after the command edge
UP_CURRENT = {0.27: 21e-6, 0.35: 20e-6, 0.43: 18e-6}
DN_CURRENT = {0.27: -17e-6, 0.35: -19e-6, 0.43: -22e-6}
DELAY = {"up": 22 * PS, "dn": 31 * PS}
COMMAND = 30 * PS          # input at VDD/2 after the leading edge
FALL_END = 270 * PS        # current back to 0 after the leading edge


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


# ----------------------------------------------------------------------------
# Synthetic transient
# ----------------------------------------------------------------------------
def expected_charge(voltage, kind):
    amplitude = (UP_CURRENT if kind == "up" else DN_CURRENT)[voltage]
    rise = COMMAND + DELAY[kind] - 10 * PS
    # 20 ps ramps on both sides, flat until 20 ps before FALL_END
    return amplitude * (FALL_END - 20 * PS - rise)


def transient(skip=(), step=PS):
    """Table of one run: pulses of the detector outputs and of i(vout) for every event."""
    stop = pump.events()[-1][2] + pump.SPACING
    time = np.arange(0.0, stop + step / 2, step)
    traces = {"up": [(0.0, 0.0)], "dn": [(0.0, 0.0)], "current": [(0.0, 0.0)]}
    for voltage, kind, start in pump.events():
        if (voltage, kind) in skip:
            continue
        other = "dn" if kind == "up" else "up"
        # leading output: 20 ps ramp centred on COMMAND, held until the reset
        traces[kind] += [(start + 20 * PS, 0), (start + 40 * PS, VDD),
                         (start + pump.LEAD + 60 * PS, VDD), (start + pump.LEAD + 80 * PS, 0)]
        # lagging output: the short reset pulse
        traces[other] += [(start + pump.LEAD + 20 * PS, 0), (start + pump.LEAD + 40 * PS, VDD),
                          (start + pump.LEAD + 60 * PS, VDD), (start + pump.LEAD + 80 * PS, 0)]
        amplitude = (UP_CURRENT if kind == "up" else DN_CURRENT)[voltage]
        rise = start + COMMAND + DELAY[kind] - 10 * PS
        traces["current"] += [(rise, 0), (rise + 20 * PS, amplitude),
                              (start + FALL_END - 20 * PS, amplitude), (start + FALL_END, 0)]
    table = {"time": time}
    for name, key in (("v(up)", "up"), ("v(dn)", "dn"), ("i(vout)", "current")):
        times, values = zip(*traces[key])
        table[name] = np.interp(time, times, values)
    return table


# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
def test_events_alternate_up_and_down():
    plan = pump.events()
    assert [(voltage, kind) for voltage, kind, _ in plan] == [
        (0.27, "up"), (0.27, "dn"), (0.35, "up"), (0.35, "dn"), (0.43, "up"), (0.43, "dn")]
    assert [start for _, _, start in plan] == pytest.approx(
        [pump.FIRST_EVENT + index * pump.SPACING for index in range(6)])


def test_label():
    assert [pump.label(voltage) for voltage in pump.VCTRL_POINTS] == ["0v27", "0v35", "0v43"]


def test_input_pulses():
    edges = [0.4e-9, 1.0e-9]
    words = pump.input_pulses(edges).replace("{vdd}", str(VDD)).split()
    time, level = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert np.all(np.diff(time) >= 0)
    half = pump.EDGE / 2
    assert measure.crossings(time, level, VDD / 2, "rise") == pytest.approx(
        [edge + half for edge in edges], abs=1e-15)
    assert measure.crossings(time, level, VDD / 2, "fall") == pytest.approx(
        [edge + pump.INPUT_HIGH + half for edge in edges], abs=1e-15)


def pwl_of(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", str(VDD)).split()
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


def test_transient_deck_timing(bench):
    text = pump.transient_deck("pump bench trim code 5", 5, "v(xc.na)=0.3", bench / "code05.txt")
    assert text.splitlines()[0] == "pump bench trim code 5"
    assert re.findall(r"^vt(\d) t\d 0 (\S+)$", text, re.M) == [
        ("0", "{vdd}"), ("1", "0"), ("2", "{vdd}"), ("3", "0"), ("4", "0"), ("5", "0")]
    assert ".ic v(xc.na)=0.3" in text

    # every charge window sees its own VCTRL, flat
    time, vctrl = pwl_of(text, "vout")
    for voltage, _, start in pump.events():
        window = np.linspace(start + pump.CHARGE_WINDOW[0], start + pump.CHARGE_WINDOW[1], 101)
        assert np.interp(window, time, vctrl) == pytest.approx(voltage, abs=1e-12)

    # REF leads on an up event, FB on a down event
    reference = measure.crossings(*pwl_of(text, "vref"), VDD / 2, "rise")
    feedback = measure.crossings(*pwl_of(text, "vfb"), VDD / 2, "rise")
    lead = np.array([pump.LEAD if kind == "up" else -pump.LEAD for _, kind, _ in pump.events()])
    assert feedback - reference == pytest.approx(lead, abs=1e-15)


# ----------------------------------------------------------------------------
# Pulse figures
# ----------------------------------------------------------------------------
def test_pulse_figures_known_answer():
    result = pump.pulse_figures(transient(), VDD)
    assert sorted(result) == sorted((voltage, kind) for voltage, kind, _ in pump.events())
    for (voltage, kind), figures in result.items():
        amplitude = (UP_CURRENT if kind == "up" else DN_CURRENT)[voltage]
        assert figures["charge"] == pytest.approx(expected_charge(voltage, kind), rel=1e-9)
        assert figures["current"] == pytest.approx(amplitude, rel=1e-9)
        assert figures["delay"] == pytest.approx(DELAY[kind], abs=1e-16)


def test_pulse_figures_dead_pump():
    table = transient()
    table["i(vout)"] = np.zeros_like(table["time"])
    with pytest.raises(pump.BenchError):
        pump.pulse_figures(table, VDD)


def test_pulse_figures_missing_trace():
    table = transient()
    del table["v(dn)"]
    with pytest.raises(KeyError):
        pump.pulse_figures(table, VDD)


def test_pulse_figures_window_outside_data():
    table = transient()
    keep = table["time"] < 2e-9
    with pytest.raises(measure.MeasureError):
        pump.pulse_figures({name: values[keep] for name, values in table.items()}, VDD)


def test_pulse_figures_missing_pulse():
    with pytest.raises(pump.BenchError):
        pump.pulse_figures(transient(skip=[(0.35, "dn")]), VDD)


def test_first_after():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert pump.first_after(time, signal, 0.5, "rise", 0.0) == pytest.approx(0.5)
    assert pump.first_after(time, signal, 0.5, "rise", 0.6) == pytest.approx(2.5)
    assert pump.first_after(time, signal, 0.5, "fall", 0.6) == pytest.approx(1.5)
    with pytest.raises(pump.BenchError):
        pump.first_after(time, signal, 0.5, "rise", 2.6)
    with pytest.raises(measure.MeasureError):
        pump.first_after(time, signal, 0.5, "up", 0.0)


# ----------------------------------------------------------------------------
# Injection delays
# ----------------------------------------------------------------------------
def injection_table():
    """UPBG and DNG each toggle both ways, UPX and DNX follow inverted after 12 and 17 ps."""
    time = np.arange(0.0, 2.0e-9, PS)
    start = pump.events()[0][2]

    def pulse(first, second, high_first):
        low, high = (VDD, 0.0) if high_first else (0.0, VDD)
        return np.interp(time, [first, first + 10 * PS, second, second + 10 * PS], [low, high, high, low])

    # UPBG rises 40 ps into the first event, DNG falls 700 ps in
    upbg = pulse(start + 40 * PS, start + 500 * PS, high_first=False)
    dng = pulse(start + 700 * PS, start + 900 * PS, high_first=True)
    return {"time": time, "v(xc.upbg)": upbg,
            "v(xc.upx)": pulse(start + 52 * PS, start + 512 * PS, high_first=True),
            "v(xc.dng)": dng,
            "v(xc.dnx)": pulse(start + 717 * PS, start + 917 * PS, high_first=False)}


def test_delay_td_known_answer():
    td_up, td_dn = pump.delay_td(injection_table(), VDD)
    assert td_up == pytest.approx(12 * PS, abs=1e-16)
    assert td_dn == pytest.approx(17 * PS, abs=1e-16)


def test_delay_td_stuck_node():
    table = injection_table()
    table["v(xc.dnx)"] = np.zeros_like(table["time"])
    with pytest.raises(pump.BenchError):
        pump.delay_td(table, VDD)


# ----------------------------------------------------------------------------
# Charge mismatch
# ----------------------------------------------------------------------------
def pulses(up, down):
    return {(0.35, "up"): {"charge": up}, (0.35, "dn"): {"charge": down}}


def test_mismatch_known_answer():
    assert pump.mismatch(pulses(4.0e-15, -3.6e-15), 0.35) == pytest.approx(100 * 0.4 / 3.8)
    assert pump.mismatch(pulses(3.6e-15, -4.0e-15), 0.35) == pytest.approx(100 * 0.4 / 3.8)
    assert pump.mismatch(pulses(4.0e-15, -4.0e-15), 0.35) == 0.0


def test_mismatch_bad_charges():
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(4.0e-15, 3.6e-15), 0.35)
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(-4.0e-15, -3.6e-15), 0.35)
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(0.0, -3.6e-15), 0.35)
    with pytest.raises(KeyError):
        pump.mismatch(pulses(4.0e-15, -3.6e-15), 0.27)


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
IDLE_LOG = (CASES / "pump_idle.log").read_text()


def test_node_voltages():
    found = pump.node_voltages(IDLE_LOG)
    assert found["xb.na"] == pytest.approx(0.3125)
    assert found["xc.ntrim"] == pytest.approx(0.2218)
    assert found["nbias"] == pytest.approx(0.29)
    assert found["pbias"] == pytest.approx(0.4)
    assert "vdd#branch" not in found and "temp" not in found


def test_node_voltages_rejects_nan():
    with pytest.raises(pump.BenchError):
        pump.node_voltages("xb.na = nan\n")


def test_initial_state(bench, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append((text, name))
        return IDLE_LOG

    monkeypatch.setattr(pump.ngspice, "run", run)
    text = pump.initial_state(bench / "op")
    assert text == ("v(nbias)=0.29 v(pbias)=0.4 v(up)=0 v(xb.na)=0.3125 "
                    "v(xc.nodep)=0.6812 v(xc.ntrim)=0.2218")
    deck, name = decks[0]
    assert name == "idle"
    assert f"vout out 0 {pump.VCTRL_POINTS[0]}" in deck
    assert "vupb upb 0 {vdd}" in deck


def test_initial_state_without_bias_nodes(bench, monkeypatch):
    log = "\n".join(line for line in IDLE_LOG.splitlines() if not line.startswith("xb.na"))
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: log)
    with pytest.raises(pump.BenchError, match="bias nodes"):
        pump.initial_state(bench / "op")


def margin_values(name):
    """A distinct made-up value for every probe of the margins deck."""
    point, probe = name.split("_", 1)
    offset = {"up0v27": 0.0, "dn0v27": 0.001, "up0v43": 0.002, "dn0v43": 0.003}[point]
    base = {"vdd": 0.7, "nodep": 0.655, "noden": 0.038,
            "up_source_vds": 0.12, "up_source_vdsat": 0.05,
            "up_cascode_vds": 0.20, "up_cascode_vdsat": 0.07,
            "dn_cascode_vds": 0.18, "dn_cascode_vdsat": 0.06,
            "dn_source_vds": 0.11, "dn_source_vdsat": 0.045}[probe]
    return base + offset


def fake_margins_run(decks, drop=None):
    def run(text, folder, name):
        decks.append(text)
        names = re.findall(r"^let (\S+) = ", text, re.M)
        return "".join(f"{name} = {margin_values(name):.6e}\n" for name in names if name != drop) \
            + f"{ngspice.END_MARKER}\n"
    return run


def test_margins_known_answer(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(pump.ngspice, "run", fake_margins_run(decks))
    figures = pump.margins(bench / "op")
    expected = {}
    for label, offset_up, offset_dn in (("0v27", 0.0, 0.001), ("0v43", 0.002, 0.003)):
        # each margin is vds - vdsat at its own point, so the point offsets cancel
        expected[f"margin_up_source_{label}_mv"] = 70.0
        expected[f"margin_up_cascode_{label}_mv"] = 130.0
        expected[f"margin_dn_cascode_{label}_mv"] = 120.0
        expected[f"margin_dn_source_{label}_mv"] = 65.0
        expected[f"switch_drop_up_{label}_mv"] = 45.0
        expected[f"switch_drop_dn_{label}_mv"] = 1e3 * (0.038 + offset_dn)
    assert figures == pytest.approx(expected, abs=1e-6)

    # points: VCTRL and which side is on
    text = decks[0]
    points = re.findall(r"alterparam vctrl=(\S+)\nalterparam upon=(\d)\nalterparam dnon=(\d)", text)
    assert points == [("0.27", "1", "0"), ("0.27", "0", "1"), ("0.43", "1", "0"), ("0.43", "0", "1")]
    assert "let up0v27_up_source_vdsat = @n.xc.n16[vdssat]" in text
    assert "let dn0v43_dn_source_vds = v(xc.nx) - v(xc.noden)" in text


def test_margins_missing_value(bench, monkeypatch):
    monkeypatch.setattr(pump.ngspice, "run", fake_margins_run([], drop="dn0v43_dn_source_vdsat"))
    with pytest.raises(ngspice.SimulationError, match="dn0v43_dn_source_vdsat"):
        pump.margins(bench / "op")


# ----------------------------------------------------------------------------
# Figures of the whole bench
# ----------------------------------------------------------------------------
def code_pulses(code, up_charge, dn_charge):
    """Pulses of one trim code: IDN rises 0.25 uA a code, except a 0.1 uA step from 10 to 11."""
    down = 18e-6 + 0.25e-6 * code - (0.15e-6 if code > 10 else 0.0)
    result = {}
    for voltage in pump.VCTRL_POINTS:
        result[(voltage, "up")] = {"charge": up_charge[voltage], "current": UP_CURRENT[voltage],
                                   "delay": DELAY["up"]}
        result[(voltage, "dn")] = {"charge": dn_charge[voltage], "current": -down if voltage == 0.35
                                   else DN_CURRENT[voltage], "delay": DELAY["dn"]}
    return result


def run_main(bench, monkeypatch, capsys, up_charge, dn_charge):
    monkeypatch.setattr(pump, "margins", lambda folder: {})
    monkeypatch.setattr(pump, "initial_state", lambda folder: "")
    monkeypatch.setattr(pump, "run_code", lambda folder, code, initial, vdd: (
        code_pulses(code, up_charge, dn_charge), None))
    monkeypatch.setattr(pump, "delay_td", lambda table, vdd: (12 * PS, 17 * PS))
    pump.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_main_figures(bench, monkeypatch, capsys):
    up = {0.27: 4.2e-15, 0.35: 4.0e-15, 0.43: 3.9e-15}
    dn = {0.27: -4.0e-15, 0.35: -4.0e-15, 0.43: -4.0e-15}
    figures = run_main(bench, monkeypatch, capsys, up, dn)
    mid = 18 + 0.25 * 32 - 0.15
    assert figures["idn_code_00_ua"] == pytest.approx(18.0, rel=1e-5)
    assert figures["idn_code_32_ua"] == pytest.approx(mid, rel=1e-5)
    assert figures["iup_ua_0v27"] == pytest.approx(21.0, rel=1e-5)
    assert figures["idn_ua_0v43"] == pytest.approx(22.0, rel=1e-5)
    assert figures["trim_lsb_mid_ua"] == pytest.approx(0.25, rel=1e-4)
    assert figures["trim_lsb_mid_pct"] == pytest.approx(100 * 0.25 / 20, rel=1e-4)
    assert figures["trim_step_min_ua"] == pytest.approx(0.1, rel=1e-4)
    assert figures["trim_range_low_pct"] == pytest.approx(100 * (18 / 20 - 1), rel=1e-5)
    assert figures["trim_range_high_pct"] == pytest.approx(100 * ((18 + 0.25 * 63 - 0.15) / 20 - 1), rel=1e-5)
    assert figures["turn_on_skew_0v35_ps"] == pytest.approx(-9.0, rel=1e-5)
    assert figures["turn_on_up_ps"] == pytest.approx(22.0, rel=1e-5)
    assert figures["turn_on_dn_ps"] == pytest.approx(31.0, rel=1e-5)
    assert (figures["td_up_ps"], figures["td_dn_ps"]) == pytest.approx((12.0, 17.0), rel=1e-5)
    assert figures["mismatch_mid_nominal_0v35_pct"] == 0.0
    assert figures["mismatch_mid_nominal_0v43_pct"] == pytest.approx(100 * 0.1 / 3.95, rel=1e-5)


@pytest.mark.parametrize("worst", [0.27, 0.43])
def test_main_worst_mismatch_first_and_last(bench, monkeypatch, capsys, worst):
    up = {0.27: 4.1e-15, 0.35: 4.0e-15, 0.43: 3.9e-15}
    dn = {0.27: -4.0e-15, 0.35: -4.0e-15, 0.43: -4.0e-15}
    up[worst] = 4.6e-15 if worst == 0.27 else 3.4e-15
    figures = run_main(bench, monkeypatch, capsys, up, dn)
    worst_value = 100 * abs(up[worst] - 4.0e-15) / (0.5 * (up[worst] + 4.0e-15))
    assert figures["mismatch_mid_nominal_pct"] == pytest.approx(worst_value, rel=1e-5)


def test_main_wrong_sign_charge(bench, monkeypatch, capsys):
    up = {0.27: 4.0e-15, 0.35: 4.0e-15, 0.43: 4.0e-15}
    dn = {0.27: -4.0e-15, 0.35: 4.0e-15, 0.43: -4.0e-15}
    with pytest.raises(pump.BenchError):
        run_main(bench, monkeypatch, capsys, up, dn)


# ----------------------------------------------------------------------------
# Retry on a stopped time step
# ----------------------------------------------------------------------------
def test_run_code_retries_a_stopped_step_once(bench, monkeypatch):
    steps = []

    def run(text, folder, name):
        step = float(re.search(r"^\.tran 1p \S+ 0 (\S+)", text, re.M).group(1))
        steps.append((name, step))
        if len(steps) == 1:
            raise pump.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.036e-09")
        raise pump.ngspice.SimulationError("second failure")

    monkeypatch.setattr(pump.ngspice, "run", run)
    with pytest.raises(pump.ngspice.SimulationError, match="second failure"):
        pump.run_code(bench, 0, "v(up)=0", VDD)
    assert [name for name, _ in steps] == ["code00", "code00_fine"]
    assert steps[1][1] == pytest.approx(steps[0][1] / 2)


def test_run_code_does_not_retry_other_failures(bench, monkeypatch):
    calls = []

    def run(text, folder, name):
        calls.append(name)
        raise pump.ngspice.SimulationError("Error: measure failed")

    monkeypatch.setattr(pump.ngspice, "run", run)
    with pytest.raises(pump.ngspice.SimulationError, match="measure failed"):
        pump.run_code(bench, 0, "v(up)=0", VDD)
    assert calls == ["code00"]
