# ============================================================================
# test_pump_bench.py    Pulse, margin and trim figures of the pump bench
# ============================================================================
import math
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

# made-up pulses: amplitude (A) by kind, turn-on delay after the command edge
UP_CURRENT = 20e-6
DN_CURRENT = -19e-6
DELAY = {"up": 22 * PS, "dn": 31 * PS}
OFF_DELAY = {"up": 14 * PS, "dn": 9 * PS}
COMMAND = 30 * PS          # input at VDD/2 after the leading edge
KINDS = ("up", "dn", "both")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n.param res_scale=1.2\n")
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
def branch_pulse(start, on, off, amplitude):
    """Trapezoid: 20 ps ramps centred on the on and off times."""
    return [(start, 0.0), (on - 10 * PS, 0.0), (on + 10 * PS, amplitude),
            (off - 10 * PS, amplitude), (off + 10 * PS, 0.0)]


def transient(kinds=KINDS, skip=(), step=PS, up_shift=0.0, spacing=pump.SPACING):
    """One run: detector outputs, output branches and i(vout) for every event."""
    stop = pump.events(kinds, spacing)[-1][1] + spacing
    time = np.arange(0.0, stop + step / 2, step)
    traces = {"up": [(0.0, 0.0)], "dn": [(0.0, 0.0)], "iup": [(0.0, 0.0)], "idn": [(0.0, 0.0)]}
    for kind, start in pump.events(kinds, spacing):
        if kind in skip:
            continue
        coincident = kind in ("both", "prime")
        release = start + 70 * PS if coincident else start + pump.LEAD + 70 * PS
        for side in ("up", "dn"):
            leads = coincident or kind == side
            rise = start + COMMAND if leads else release - 40 * PS
            traces[side] += [(rise - 10 * PS, 0.0), (rise + 10 * PS, VDD),
                             (release - 10 * PS, VDD), (release + 10 * PS, 0.0)]
            if leads:
                amplitude = UP_CURRENT if side == "up" else -DN_CURRENT
                shift = up_shift if (side == "up" and kind == "both") else 0.0
                traces["i" + side] += branch_pulse(start, rise + DELAY[side] + shift,
                                                   release + OFF_DELAY[side] + shift, amplitude)
    table = {"time": time}
    for name, key in (("v(up)", "up"), ("v(dn)", "dn")):
        times, values = zip(*traces[key])
        table[name] = np.interp(time, times, values)
    for key in ("iup", "idn"):
        times, values = zip(*traces[key])
        table[key] = np.interp(time, times, values)
    table[pump.BRANCHES["up"]] = -table.pop("iup")
    table[pump.BRANCHES["dn"]] = table.pop("idn")
    table["i(vout)"] = -table[pump.BRANCHES["up"]] - table[pump.BRANCHES["dn"]]
    return table


def expected_charge(kind):
    command = COMMAND
    release = pump.LEAD + 70 * PS
    amplitude = UP_CURRENT if kind == "up" else DN_CURRENT
    return amplitude * (release + OFF_DELAY[kind] - command - DELAY[kind])


# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
def test_events():
    plan = pump.events(KINDS)
    assert [kind for kind, _ in plan] == list(KINDS)
    assert [start for _, start in plan] == pytest.approx(
        [pump.FIRST_EVENT + index * pump.SPACING for index in range(3)])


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


def test_transient_deck(bench):
    text = pump.transient_deck("pump bench trim code 5", 5, 0.43, KINDS, "v(xc.na)=0.3",
                               bench / "code05.txt")
    assert text.splitlines()[0] == "pump bench trim code 5"
    assert re.findall(r"^vt(\d) t\dsource 0 (\S+)$", text, re.M) == [
        ("0", "{vdd}"), ("1", "0"), ("2", "{vdd}"), ("3", "0"), ("4", "0"), ("5", "0")]
    assert ".ic v(xc.na)=0.3" in text
    assert "vout out 0 0.43" in text
    assert "save " + " ".join(pump.TRACES) in text

    # every static pin through 1 kOhm
    for pin in ("pdn", "en", "long", "t0", "t5"):
        assert f"r{pin} {pin}source {pin} 1k" in text

    # REF leads on an up event, FB on a down event, both together on a coincident one
    reference = measure.crossings(*pwl_of(text, "vref"), VDD / 2, "rise")
    feedback = measure.crossings(*pwl_of(text, "vfb"), VDD / 2, "rise")
    assert feedback - reference == pytest.approx([pump.LEAD, -pump.LEAD, 0.0], abs=1e-15)


def test_transient_deck_prime_event(bench):
    text = pump.transient_deck("pump bench trim code 32", 32, 0.35, pump.MID_KINDS, "v(xc.na)=0.3",
                               bench / "code32.txt")
    reference = measure.crossings(*pwl_of(text, "vref"), VDD / 2, "rise")
    feedback = measure.crossings(*pwl_of(text, "vfb"), VDD / 2, "rise")
    assert pump.MID_KINDS[0] == "prime"
    assert feedback - reference == pytest.approx([0.0, pump.LEAD, -pump.LEAD, 0.0], abs=1e-15)


def test_resistor_scale(bench):
    assert pump.resistor_scale() == pytest.approx(1.2)
    (bench / "header.spice").write_text(".param vdd=0.7\n")
    with pytest.raises(pump.BenchError):
        pump.resistor_scale()


# ----------------------------------------------------------------------------
# Pulse figures
# ----------------------------------------------------------------------------
def test_pulse_figures_known_answer():
    result = pump.pulse_figures(transient(), VDD, KINDS)
    assert sorted(result) == sorted(KINDS)
    for kind in ("up", "dn"):
        figures = result[kind]
        assert figures["charge"] == pytest.approx(expected_charge(kind), rel=1e-6)
        assert figures["current"] == pytest.approx(UP_CURRENT if kind == "up" else DN_CURRENT, rel=1e-9)
        assert figures["delay"] == pytest.approx(DELAY[kind], abs=1e-16)
        assert figures["off_delay"] == pytest.approx(OFF_DELAY[kind], abs=1e-16)
    both = result["both"]
    assert both["on_skew"] == pytest.approx(DELAY["up"] - DELAY["dn"], abs=1e-16)
    assert both["off_skew"] == pytest.approx(OFF_DELAY["up"] - OFF_DELAY["dn"], abs=1e-16)


def test_pulse_figures_at_the_trim_curve_spacing():
    result = pump.pulse_figures(transient(spacing=pump.CURVE_SPACING), VDD, KINDS, pump.CURVE_SPACING)
    for kind in ("up", "dn"):
        assert result[kind]["charge"] == pytest.approx(expected_charge(kind), rel=1e-6)
        assert result[kind]["current"] == pytest.approx(UP_CURRENT if kind == "up" else DN_CURRENT, rel=1e-9)
    with pytest.raises(pump.measure.MeasureError):
        pump.pulse_figures(transient(spacing=pump.CURVE_SPACING), VDD, KINDS)


def test_pulse_figures_currents_only_from_a_run_cut_after_the_plateau():
    kinds = ("prime", "up", "dn")
    table = transient(kinds=kinds, spacing=pump.CURVE_SPACING)
    stop = pump.events(kinds, pump.CURVE_SPACING)[-1][1] + pump.CURVE_SPAN
    cut = {name: values[table["time"] <= stop] for name, values in table.items()}
    result = pump.pulse_figures(cut, VDD, kinds, pump.CURVE_SPACING, currents_only=True)
    assert result == {"up": {"current": pytest.approx(UP_CURRENT, rel=1e-9)},
                      "dn": {"current": pytest.approx(DN_CURRENT, rel=1e-9)}}
    # the whole-event figures need the rest of the window
    with pytest.raises(measure.MeasureError):
        pump.pulse_figures(cut, VDD, kinds, pump.CURVE_SPACING)


def test_pulse_figures_currents_only_dead_branch():
    table = transient(spacing=pump.CURVE_SPACING)
    table[pump.BRANCHES["up"]] = np.zeros_like(table["time"])
    with pytest.raises(pump.BenchError, match="up branch"):
        pump.pulse_figures(table, VDD, KINDS, pump.CURVE_SPACING, currents_only=True)


def test_transient_deck_span_ends_the_run_after_the_plateau(bench):
    text = pump.transient_deck("pump bench trim code 40", 40, 0.35, pump.TRIM_KINDS, "v(xc.na)=0.3",
                               bench / "code40.txt", spacing=pump.CURVE_SPACING, span=pump.CURVE_SPAN)
    stop = float(re.search(r"^\.tran 1p (\S+) ", text, re.M).group(1))
    edge = pump.events(pump.TRIM_KINDS, pump.CURVE_SPACING)[-1][1]
    assert stop == pytest.approx(edge + pump.CURVE_SPAN + pump.MAX_STEP / 4, abs=1e-15)
    assert stop > edge + pump.PLATEAU_WINDOW[1]
    whole = pump.transient_deck("pump bench trim code 40", 40, 0.35, pump.TRIM_KINDS, "v(xc.na)=0.3",
                                bench / "code40.txt", spacing=pump.CURVE_SPACING)
    assert float(re.search(r"^\.tran 1p (\S+) ", whole, re.M).group(1)) == pytest.approx(
        edge + pump.CURVE_SPACING + pump.MAX_STEP / 4, abs=1e-15)


def test_pulse_figures_skip_the_prime_event():
    kinds = ("prime",) + KINDS
    primed = pump.pulse_figures(transient(kinds=kinds), VDD, kinds)
    plain = pump.pulse_figures(transient(), VDD, KINDS)
    assert sorted(primed) == sorted(KINDS)
    for kind in KINDS:
        for name, value in plain[kind].items():
            assert primed[kind][name] == pytest.approx(value, rel=1e-6, abs=1e-18)


@pytest.mark.parametrize("shift", [-4 * PS, 6 * PS])
def test_pulse_figures_skew_sign(shift):
    both = pump.pulse_figures(transient(up_shift=shift), VDD, KINDS)["both"]
    assert both["on_skew"] == pytest.approx(DELAY["up"] - DELAY["dn"] + shift, abs=1e-16)
    assert both["off_skew"] == pytest.approx(OFF_DELAY["up"] - OFF_DELAY["dn"] + shift, abs=1e-16)
    # the UP pulse moves as a whole, so its extra charge is the shift of its falling edge only
    assert both["charge"] == pytest.approx(
        UP_CURRENT * (OFF_DELAY["up"] - DELAY["up"] - COMMAND + 70 * PS)
        + DN_CURRENT * (OFF_DELAY["dn"] - DELAY["dn"] - COMMAND + 70 * PS), rel=1e-6)


def test_pulse_figures_dead_pump():
    table = transient()
    table[pump.BRANCHES["dn"]] = np.zeros_like(table["time"])
    with pytest.raises(pump.BenchError):
        pump.pulse_figures(table, VDD, KINDS)


def test_pulse_figures_missing_trace():
    table = transient()
    del table["v(dn)"]
    with pytest.raises(KeyError):
        pump.pulse_figures(table, VDD, KINDS)


def test_pulse_figures_window_outside_data():
    table = transient()
    keep = table["time"] < 1.2e-9
    with pytest.raises(measure.MeasureError):
        pump.pulse_figures({name: values[keep] for name, values in table.items()}, VDD, KINDS)


def test_pulse_figures_missing_pulse():
    with pytest.raises(pump.BenchError):
        pump.pulse_figures(transient(skip=["dn"]), VDD, KINDS)


def test_pulse_figures_coincident_first():
    with pytest.raises(pump.BenchError):
        pump.pulse_figures(transient(kinds=("both", "up", "dn")), VDD, ("both", "up", "dn"))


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
    start = pump.FIRST_EVENT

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
def pulses(up, down, common=0.0):
    return {"up": {"charge": up}, "dn": {"charge": down}, "both": {"charge": common}}


def test_mismatch_known_answer():
    assert pump.mismatch(pulses(4.0e-15, -3.6e-15)) == pytest.approx(100 * 0.4 / 3.8)
    assert pump.mismatch(pulses(3.6e-15, -4.0e-15)) == pytest.approx(100 * 0.4 / 3.8)
    assert pump.signed_mismatch(pulses(4.0e-15, -3.6e-15)) == pytest.approx(100 * 0.4 / 3.8)
    assert pump.signed_mismatch(pulses(3.6e-15, -4.0e-15)) == pytest.approx(-100 * 0.4 / 3.8)
    assert pump.mismatch(pulses(4.0e-15, -4.0e-15)) == 0.0


def test_mismatch_takes_off_the_coincident_charge():
    # leads of 4.0 and 3.6 fC under a coincident charge of +0.2 and of -0.2 fC
    assert pump.signed_mismatch(pulses(4.2e-15, -3.4e-15, 0.2e-15)) == pytest.approx(100 * 0.4 / 3.8)
    assert pump.signed_mismatch(pulses(3.4e-15, -4.2e-15, -0.2e-15)) == pytest.approx(-100 * 0.4 / 3.8)
    assert pump.event_mismatch(pulses(4.2e-15, -3.4e-15, 0.2e-15)) == pytest.approx(100 * 0.8 / 3.8)
    assert pump.event_mismatch(pulses(3.4e-15, -4.2e-15, -0.2e-15)) == pytest.approx(-100 * 0.8 / 3.8)


def test_mismatch_bad_charges():
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(4.0e-15, 3.6e-15))
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(-4.0e-15, -3.6e-15))
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(0.0, -3.6e-15))
    with pytest.raises(pump.BenchError):
        pump.mismatch(pulses(4.0e-15, -3.6e-15, 4.0e-15))
    with pytest.raises(pump.BenchError, match="coincident"):
        pump.mismatch({"up": {"charge": 4.0e-15}, "dn": {"charge": -3.6e-15}})
    with pytest.raises(KeyError):
        pump.mismatch({"up": {"charge": 4.0e-15}, "both": {"charge": 0.0}})


# ----------------------------------------------------------------------------
# Amplifier step
# ----------------------------------------------------------------------------
def step_table(decay=2e-9, ring=None, final=1e-3):
    time = np.arange(0.0, pump.STEP_STOP, 10 * PS)
    after = np.clip(time - pump.STEP_AT - pump.EDGE, 0.0, None)
    shape = np.exp(-after / decay) * (np.cos(2 * np.pi * after / ring) if ring else 1.0)
    error = final + np.where(time > pump.STEP_AT + pump.EDGE, -0.03 * shape, 0.0)
    out = np.full_like(time, 0.35)
    return {"time": time, "v(out)": out, "v(xc.vrep)": out + error}


def test_step_response_known_answer():
    figures = pump.step_response(step_table())
    # 30 mV decaying with 2 ns drops under 1 mV after 2 ns * ln(30)
    assert figures["amp_step_settle_ns"] == pytest.approx(2 * math.log(30) + 1e9 * pump.EDGE, abs=0.03)
    assert figures["amp_step_peak_mv"] == pytest.approx(-30.0, abs=0.1)
    assert figures["amp_step_overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["amp_step_final_mv"] == pytest.approx(1.0, abs=1e-3)


def test_step_response_ringing():
    figures = pump.step_response(step_table(decay=4e-9, ring=2e-9))
    # the first opposite peak comes half a period later, damped by exp(-1 ns / 4 ns)
    assert figures["amp_step_overshoot_pct"] == pytest.approx(100 * math.exp(-0.25), rel=0.02)


def test_step_response_never_settles():
    with pytest.raises(pump.BenchError):
        pump.step_response(step_table(decay=1.0, ring=2e-9))


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
IDLE_LOG = (CASES / "pump_idle.log").read_text()


def test_node_voltages():
    found = pump.ngspice.node_voltages(IDLE_LOG)
    assert found["xb.na"] == pytest.approx(0.3125)
    assert found["xc.ntrim"] == pytest.approx(0.2218)
    assert found["nbias"] == pytest.approx(0.29)
    assert found["pbias"] == pytest.approx(0.4)
    assert "vdd#branch" not in found and "temp" not in found


def test_node_voltages_rejects_nan():
    with pytest.raises(pump.ngspice.SimulationError):
        pump.ngspice.node_voltages("xb.na = nan\n")


def test_initial_state(bench, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append((text, name))
        return IDLE_LOG

    monkeypatch.setattr(pump.ngspice, "run", run)
    text = pump.initial_state(bench / "op", 0.43)
    assert text == ("v(nbias)=0.29 v(pbias)=0.4 v(up)=0 v(xb.na)=0.3125 "
                    "v(xc.nodep)=0.6812 v(xc.ntrim)=0.2218")
    deck, name = decks[0]
    assert name == "idle0v43"
    assert "vout out 0 0.43" in deck
    assert "vupb upbsource 0 {vdd}" in deck and "rupb upbsource upb 1k" in deck


def test_initial_state_without_bias_nodes(bench, monkeypatch):
    log = "\n".join(line for line in IDLE_LOG.splitlines() if not line.startswith("xb.na"))
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: log)
    with pytest.raises(pump.BenchError, match="bias nodes"):
        pump.initial_state(bench / "op", 0.35)


DEVICES = pump.UP_STACK + pump.DN_STACK + pump.REPLICA


def margin_values(name):
    """A distinct made-up value for every probe of the margins deck."""
    point, probe = name.split("_", 1)
    offset = {"up0v27": 0.0, "dn0v27": 0.001, "up0v43": 0.002, "dn0v43": 0.003, "dn0v35": 0.0}[point]
    if probe.endswith("_vds"):
        index = [figure for figure, _, _, _ in DEVICES].index(probe[:-4])
        return 0.1 + 0.01 * index + offset
    if probe.endswith("_vdsat"):
        return 0.05 + offset
    return {"vdd": 0.7, "nodep": 0.655, "noden": 0.038 + offset, "unit0_gm": 2e-4, "unit0_id": 4e-5,
            "unit1_gm": 2.6e-4, "unit1_id": 4e-5}[probe]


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
    for label in ("0v27", "0v43"):
        for index, (figure, _, _, _) in enumerate(DEVICES):
            # each margin is vds - vdsat at its own point, so the point offsets cancel
            assert figures[f"margin_{figure}_{label}_mv"] == pytest.approx(50.0 + 10 * index, abs=1e-6)
        assert figures[f"switch_drop_up_{label}_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["switch_drop_dn_0v43_mv"] == pytest.approx(41.0, abs=1e-6)
    assert figures["margin_min_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["trim_unit_gm_id"] == pytest.approx(6.5)

    text = decks[0]
    points = re.findall(r"alterparam vctrl=(\S+)\nalterparam upon=(\d)\nalterparam dnon=(\d)", text)
    assert points == [("0.27", "1", "0"), ("0.27", "0", "1"), ("0.43", "1", "0"), ("0.43", "0", "1"),
                      ("0.35", "0", "1")]
    assert "let up0v27_up_source_vdsat = @n.xc.n16[vdssat]" in text
    assert "let up0v43_amp_tail_vds = v(xc.nat) - 0" in text
    assert "let dn0v43_dn_source_vds = v(xc.nx) - v(xc.noden)" in text


def test_margins_missing_value(bench, monkeypatch):
    monkeypatch.setattr(pump.ngspice, "run", fake_margins_run([], drop="dn0v43_dn_source_vdsat"))
    with pytest.raises(ngspice.SimulationError, match="dn0v43_dn_source_vdsat"):
        pump.margins(bench / "op")


def test_leakage(bench, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return "idle0v27_iout = 1e-9\nidle0v35_iout = -3e-8\nidle0v43_iout = 2e-8\n"

    monkeypatch.setattr(pump.ngspice, "run", run)
    assert pump.leakage(bench / "op") == pytest.approx(30.0)
    # the temperature follows every reset, which would drop it
    assert decks[0].count("reset\noption temp=125\nop") == 3
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: "idle0v27_iout = 1e-9\n")
    with pytest.raises(ngspice.SimulationError):
        pump.leakage(bench / "op")


# ----------------------------------------------------------------------------
# Figures of the whole bench
# ----------------------------------------------------------------------------
def code_pulses(code, kinds, up_charge, dn_charge, voltage):
    """Pulses of one run: IDN rises 0.25 uA a code, except a 0.1 uA step from 10 to 11."""
    down = 18e-6 + 0.25e-6 * code - (0.15e-6 if code > 10 else 0.0)
    result = {}
    for kind in kinds:
        if kind == "up":
            result[kind] = {"charge": up_charge[voltage], "current": UP_CURRENT,
                            "delay": DELAY["up"], "off_delay": OFF_DELAY["up"]}
        elif kind == "dn":
            charge = dn_charge[voltage] * (down / (18e-6 + 0.25e-6 * 32 - 0.15e-6))
            result[kind] = {"charge": charge, "current": -down,
                            "delay": DELAY["dn"], "off_delay": OFF_DELAY["dn"]}
        else:
            result[kind] = {"charge": 0.05e-15 * voltage, "on_skew": 1.5 * PS, "off_skew": -0.5 * PS}
    return result


def lead_mismatch(up_fc, down_fc, voltage):
    """Mismatch in percent of code_pulses' leads, its coincident charge taken off."""
    common = 0.05 * voltage
    up, down = up_fc - common, down_fc + common
    return 100 * (up - down) / (0.5 * (up + down))


def run_main(bench, monkeypatch, capsys, up_charge, dn_charge, seed_figures=None):
    monkeypatch.setattr(pump, "margins", lambda folder: {"margin_min_mv": 12.0})
    monkeypatch.setattr(pump, "leakage", lambda folder: 7.0)
    monkeypatch.setattr(pump, "replica_loop", lambda folder: {"replica_loop_pm_min_deg": 52.0})
    monkeypatch.setattr(pump, "initial_state", lambda folder, voltage: "")
    plans = []

    def seed_run(folder, vdd, seeds, workers):
        plans.append((list(seeds), workers))
        return seed_figures or {"mismatch_trimmed_pct": 1.25, "mismatch_calibration_failures": 0}
    monkeypatch.setattr(pump, "seed_run", seed_run)
    spacings, spans = {}, {}

    def run_pulses(folder, name, code, voltage, kinds, initial, vdd, spacing, span):
        spacings[name], spans[name] = spacing, span
        return code_pulses(code, kinds, up_charge, dn_charge, voltage), None
    monkeypatch.setattr(pump, "run_pulses", run_pulses)
    monkeypatch.setattr(pump, "delay_td", lambda table, vdd: (12 * PS, 17 * PS))
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(pump.measure, "read_table", lambda path, names: step_table())
    pump.main()
    # the sign-off's ten seeds, one after another
    assert plans == [(list(range(1, 11)), 1)]
    # whole-event charges need the long spacing, the trim curve's currents do not
    assert {name for name, spacing in spacings.items() if spacing == pump.SPACING} == {
        "code32_0v27", "code32_0v35", "code32_0v43", "code31_0v35", "code33_0v35"}
    assert sum(spacing == pump.CURVE_SPACING for spacing in spacings.values()) == 61
    # and those runs stop once the plateau is read
    assert {name for name, span in spans.items() if span is None} == {
        "code32_0v27", "code32_0v35", "code32_0v43", "code31_0v35", "code33_0v35"}
    assert sum(span == pump.CURVE_SPAN for span in spans.values()) == 61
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
    assert figures["iup_ua_0v27"] == pytest.approx(20.0, rel=1e-5)
    assert figures["idn_ua_0v43"] == pytest.approx(mid, rel=1e-5)
    assert figures["trim_lsb_mid_ua"] == pytest.approx(0.25, rel=1e-4)
    assert figures["trim_lsb_mid_pct"] == pytest.approx(100 * 0.25 / 20, rel=1e-4)
    assert figures["trim_step_min_ua"] == pytest.approx(0.1, rel=1e-4)
    assert figures["trim_step_max_ua"] == pytest.approx(0.25, rel=1e-4)
    assert figures["trim_range_low_pct"] == pytest.approx(100 * (18 / 20 - 1), rel=1e-5)
    assert figures["trim_range_high_pct"] == pytest.approx(100 * ((18 + 0.25 * 63 - 0.15) / 20 - 1), rel=1e-5)
    assert figures["icp_r1_v"] == pytest.approx(0.5 * (20 + mid) * 1e-6 * 2e3 * 1.2, rel=1e-5)
    assert figures["coincident_charge_0v35_fc"] == pytest.approx(0.05 * 0.35, rel=1e-5)
    assert figures["turn_on_skew_0v43_ps"] == pytest.approx(1.5, rel=1e-5)
    assert figures["turn_off_skew_0v27_ps"] == pytest.approx(-0.5, rel=1e-5)
    assert figures["turn_on_up_ps"] == pytest.approx(22.0, rel=1e-5)
    assert figures["turn_off_dn_ps"] == pytest.approx(9.0, rel=1e-5)
    assert (figures["td_up_ps"], figures["td_dn_ps"]) == pytest.approx((12.0, 17.0), rel=1e-5)
    # the coincident charge (0.05 fC/V x VCTRL) comes off both leads
    assert figures["event_mismatch_mid_0v35_pct"] == 0.0
    assert figures["event_mismatch_mid_0v43_pct"] == pytest.approx(-100 * 0.1 / 3.95, rel=1e-5)
    assert figures["mismatch_mid_nominal_0v35_pct"] == pytest.approx(lead_mismatch(4.0, 4.0, 0.35), rel=1e-5)
    assert figures["mismatch_mid_nominal_0v43_pct"] == pytest.approx(lead_mismatch(3.9, 4.0, 0.43), rel=1e-5)
    assert figures["leak_out_125c_na"] == 7.0
    assert figures["margin_min_mv"] == 12.0
    assert figures["replica_loop_pm_min_deg"] == 52.0
    assert figures["amp_step_peak_mv"] == pytest.approx(-30.0, abs=0.1)
    # one code moves DN by 0.25 uA of 23.85 uA
    assert figures["mismatch_code_31_pct"] > 0 > figures["mismatch_code_33_pct"]
    assert figures["mismatch_per_code_pct"] == pytest.approx(100 * 0.25 / mid, rel=0.01)
    assert figures["mismatch_per_code_over_lsb"] == pytest.approx(20 / mid, rel=0.01)


@pytest.mark.parametrize("worst", [0.27, 0.43])
def test_main_worst_mismatch_first_and_last(bench, monkeypatch, capsys, worst):
    up = {0.27: 4.1e-15, 0.35: 4.0e-15, 0.43: 3.9e-15}
    dn = {0.27: -4.0e-15, 0.35: -4.0e-15, 0.43: -4.0e-15}
    up[worst] = 4.6e-15 if worst == 0.27 else 3.4e-15
    figures = run_main(bench, monkeypatch, capsys, up, dn)
    worst_value = abs(lead_mismatch(up[worst] * 1e15, 4.0, worst))
    assert figures["mismatch_mid_nominal_pct"] == pytest.approx(worst_value, rel=1e-5)


def test_main_wrong_sign_charge(bench, monkeypatch, capsys):
    up = {0.27: 4.0e-15, 0.35: 4.0e-15, 0.43: 4.0e-15}
    dn = {0.27: -4.0e-15, 0.35: 4.0e-15, 0.43: -4.0e-15}
    with pytest.raises(pump.BenchError):
        run_main(bench, monkeypatch, capsys, up, dn)


# ----------------------------------------------------------------------------
# Retry on a stopped time step
# ----------------------------------------------------------------------------
def test_run_pulses_retries_a_stopped_step_once(bench, monkeypatch):
    steps = []

    def run(text, folder, name):
        step = float(re.search(r"^\.tran 1p \S+ 0 (\S+)", text, re.M).group(1))
        steps.append((name, step))
        if len(steps) == 1:
            raise pump.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.036e-09")
        raise pump.ngspice.SimulationError("second failure")

    monkeypatch.setattr(pump.ngspice, "run", run)
    with pytest.raises(pump.ngspice.SimulationError, match="second failure"):
        pump.run_pulses(bench, "code00_0v35", 0, 0.35, ("dn",), "v(up)=0", VDD)
    assert [name for name, _ in steps] == ["code00_0v35", "code00_0v35_fine"]
    assert steps[1][1] == pytest.approx(steps[0][1] / 2)


def test_run_pulses_with_a_span_reads_currents_alone(bench, monkeypatch):
    kinds = pump.TRIM_KINDS
    table = transient(kinds=kinds, spacing=pump.CURVE_SPACING)
    stop = pump.events(kinds, pump.CURVE_SPACING)[-1][1] + pump.CURVE_SPAN
    cut = {name: values[table["time"] <= stop] for name, values in table.items()}
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(pump.measure, "read_table", lambda path, names: cut)
    pulses, _ = pump.run_pulses(bench, "code05_0v35", 5, 0.35, kinds, "v(up)=0", VDD,
                                pump.CURVE_SPACING, pump.CURVE_SPAN)
    assert pulses == {"dn": {"current": pytest.approx(DN_CURRENT, rel=1e-9)}}


def test_run_pulses_retry_keeps_the_span(bench, monkeypatch):
    stops = []

    def run(text, folder, name):
        stops.append(float(re.search(r"^\.tran 1p (\S+) ", text, re.M).group(1)))
        if len(stops) == 1:
            raise pump.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.036e-09")
        raise pump.ngspice.SimulationError("second failure")

    monkeypatch.setattr(pump.ngspice, "run", run)
    with pytest.raises(pump.ngspice.SimulationError, match="second failure"):
        pump.run_pulses(bench, "code05_0v35", 5, 0.35, pump.TRIM_KINDS, "v(up)=0", VDD,
                        pump.CURVE_SPACING, pump.CURVE_SPAN)
    edge = pump.events(pump.TRIM_KINDS, pump.CURVE_SPACING)[-1][1]
    assert stops == pytest.approx([edge + pump.CURVE_SPAN + pump.MAX_STEP / 4,
                                   edge + pump.CURVE_SPAN + pump.MAX_STEP / 8], abs=1e-15)


@pytest.mark.parametrize("call", [
    lambda folder: pump.run_pulses(folder, "code00_0v35", 0, 0.35, ("dn",), "v(up)=0", VDD),
    lambda folder: pump.run_with_retry(lambda step: "deck", folder, "code00_0v35"),
], ids=["run_pulses", "run_with_retry"])
def test_other_failures_are_not_retried(bench, monkeypatch, call):
    calls = []

    def run(text, folder, name):
        calls.append(name)
        raise pump.ngspice.SimulationError("Error: measure failed")

    monkeypatch.setattr(pump.ngspice, "run", run)
    with pytest.raises(pump.ngspice.SimulationError, match="measure failed"):
        call(bench)
    assert calls == ["code00_0v35"]


# ----------------------------------------------------------------------------
# Mismatch seeds
# ----------------------------------------------------------------------------
SEED_CELLS = """* cells
.subckt refbuf VDD VSS IN OUT
NN1 MID IN VSS VSS nmos_lvt l=20n nfin=2
.ends
.subckt cp VDD VSS OUT
N1 A B VSS VSS nmos_lvt l=20n nfin=1
CW1 A VSS {wire_cap}
N2 A B VDD VDD pmos_lvt l=20n nfin=4
.ends
.subckt arbiter VDD VSS REF FB LATE
NPI1 G1 REF VDD VDD pmos_lvt l=20n nfin=16
.ends
"""


def shifts(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand" in line}


def test_seeded_netlist_known_answer():
    text, count = pump.seeded_netlist(SEED_CELLS, 3)
    draws = np.random.default_rng(3).standard_normal(3)
    assert count == 3
    assert shifts(text) == pytest.approx({"N1": 15e-3 * draws[0], "N2": 15e-3 / 2 * draws[1],
                                          "NPI1": 15e-3 / 4 * draws[2]}, rel=1e-5)
    # the unmatched cell and the wire loads keep their lines
    assert "NN1 MID IN VSS VSS nmos_lvt l=20n nfin=2\n" in text
    assert "CW1 A VSS {wire_cap}\n" in text
    assert pump.seeded_netlist(SEED_CELLS, 3)[0] == text
    assert shifts(pump.seeded_netlist(SEED_CELLS, 4)[0]) != shifts(text)


def test_seeded_netlist_spread():
    cells = ".subckt cp A B\n" + "".join(f"N{k} A B 0 0 nmos_lvt l=20n nfin=9\n" for k in range(4000)) + ".ends\n"
    values = np.array(list(shifts(pump.seeded_netlist(cells, 1)[0]).values()))
    assert values.std() == pytest.approx(5e-3, rel=0.05)
    assert abs(values.mean()) < 0.5e-3


@pytest.mark.parametrize("line", ["N1 A B VSS VSS nmos_lvt l=20n",
                                  "N1 A B VSS VSS nmos_lvt l=20n nfin=0",
                                  "N1 A B VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0.01"])
def test_seeded_netlist_garbled_device(line):
    with pytest.raises(pump.BenchError):
        pump.seeded_netlist(f".subckt pfd A B\n{line}\n.ends\n", 1)


def test_seeded_netlist_without_matched_cells():
    with pytest.raises(pump.BenchError):
        pump.seeded_netlist(".subckt refbuf A B\nN1 A B 0 0 nmos_lvt nfin=2\n.ends\n", 1)


def test_schedule_switches_between_groups():
    plan, switches, stop = pump.schedule([(False, pump.MID_KINDS, 0.0), (True, ("prime", "long"), 3 * PS)])
    starts = [event["start"] for event in plan]
    first = pump.FIRST_EVENT
    long_start = first + 4 * pump.SPACING + pump.SWITCH_GAP
    assert starts == pytest.approx([first + k * pump.SPACING for k in range(4)]
                                   + [long_start, long_start + pump.LONG_SPACING])
    assert [event["offset"] for event in plan] == pytest.approx(
        [0.0, pump.LEAD, -pump.LEAD, 0.0, 3 * PS, 3 * PS])
    # the switch falls at the end of the last window
    assert switches == [(pytest.approx(first + 4 * pump.SPACING + pump.CHARGE_WINDOW[0]), True)]
    assert stop == pytest.approx(starts[-1] + pump.LONG_SPACING)


def test_seed_deck(bench):
    groups = [(False, pump.MID_KINDS, 0.0), (True, ("long",), 2 * PS)]
    text, plan = pump.seed_deck("pump bench seed 1", bench / "seed.spice", 0.35, 37, groups,
                                "v(xc.na)=0.3", bench / "seed.txt")
    assert text.splitlines()[0] == "pump bench seed 1"
    assert f'.include "{bench / "seed.spice"}"' in text
    assert "xarbiter vdd 0 ref fb late arbiter" in text
    assert ".ic v(xc.na)=0.3" in text
    reference = measure.crossings(*pwl_of(text, "vref"), VDD / 2, "rise")
    feedback = measure.crossings(*pwl_of(text, "vfb"), VDD / 2, "rise")
    assert feedback - reference == pytest.approx([0.0, pump.LEAD, -pump.LEAD, 0.0, 2 * PS], abs=1e-16)
    # LONG rises in the switching gap; code 37 sets bits 0, 2 and 5
    time, level = pwl_of(text, "vlong")
    assert measure.crossings(time, level, VDD / 2, "rise") == pytest.approx(
        [plan[3]["start"] + pump.SPACING + pump.CHARGE_WINDOW[0] + pump.EDGE / 2], abs=1e-15)
    assert re.findall(r"^vt(\d) t\dsource 0 (\S+)$", text, re.M) == [
        ("0", "{vdd}"), ("1", "0"), ("2", "{vdd}"), ("3", "0"), ("4", "0"), ("5", "{vdd}")]


def test_seed_deck_step_bound(bench):
    groups = [(False, pump.MID_KINDS, 0.0), (True, ("long",), 2 * PS)]
    bounds = {}
    for step in (pump.MAX_STEP, pump.MAX_STEP / 2):
        text, _ = pump.seed_deck("pump bench seed 1", bench / "seed.spice", 0.35, 37, groups,
                                 "v(xc.na)=0.3", bench / "seed.txt", step)
        stop, bound = re.search(r"^\.tran 1p (\S+) 0 (\S+)", text, re.M).groups()
        bounds[step] = (float(stop), float(bound))
    assert bounds[pump.MAX_STEP][1] == pytest.approx(2e-12)
    assert bounds[pump.MAX_STEP / 2][1] == pytest.approx(1e-12)
    assert bounds[pump.MAX_STEP][0] - bounds[pump.MAX_STEP / 2][0] == pytest.approx(pump.MAX_STEP / 8, abs=1e-16)


def test_run_with_retry_halves_the_step_once(bench, monkeypatch):
    calls = []

    def run(text, folder, name):
        calls.append((name, text))
        if len(calls) == 1:
            raise pump.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 4.38e-10")
        return "blendt run end"

    monkeypatch.setattr(pump.ngspice, "run", run)
    pump.run_with_retry(lambda step: f"step {step:.3e}", bench, "code32_0v43")
    assert calls == [("code32_0v43", f"step {2e-12:.3e}"), ("code32_0v43_fine", f"step {1e-12:.3e}")]


def test_run_with_retry_fails_on_a_second_stop(bench, monkeypatch):
    def run(text, folder, name):
        raise pump.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 4.38e-10")

    monkeypatch.setattr(pump.ngspice, "run", run)
    with pytest.raises(pump.ngspice.SimulationError, match="Timestep too small"):
        pump.run_with_retry(lambda step: "deck", bench, "code32_0v43")


def test_window_charges_known_answer():
    plan = pump.schedule([(False, pump.MID_KINDS, 0.0)])[0]
    table = transient(kinds=pump.MID_KINDS)
    charges = pump.window_charges(table, plan)
    assert charges[1] == pytest.approx(expected_charge("up"), rel=1e-6)
    assert charges[2] == pytest.approx(expected_charge("dn"), rel=1e-6)


def test_group_mismatches_known_answer():
    plan = pump.schedule([(False, pump.MID_KINDS, 0.0), (True, ("long",), 0.0)])[0]
    charges = [1e-15, 21e-15, -19.5e-15, 0.5e-15, -0.4e-15]
    up, down = 20.5, 20.0
    assert pump.group_mismatches(plan, charges) == pytest.approx(100 * (up - down) / (0.5 * (up + down)))
    # UP and DN swapped gives the opposite sign
    assert pump.group_mismatches(plan, [1e-15, 20.5e-15, -20e-15, 0.5e-15, 0.0]) < 0


def test_group_mismatches_wrong_sign():
    plan = pump.schedule([(False, pump.MID_KINDS, 0.0)])[0]
    with pytest.raises(pump.BenchError):
        pump.group_mismatches(plan, [0.0, 20e-15, 20e-15, 0.0])


def test_group_mismatches_without_group():
    plan = pump.schedule([(True, ("prime", "long"), 0.0)])[0]
    with pytest.raises(pump.BenchError):
        pump.group_mismatches(plan, [0.0, 1e-15])


def test_long_charges():
    plan = pump.schedule([(False, pump.MID_KINDS, 0.0), (True, ("long",), 0.0)])[0]
    assert pump.long_charges(plan, [0, 1, 2, 3, -0.3e-15], [0, 0, 0, 0, 60e-15]) == (-0.3e-15, 60e-15)
    with pytest.raises(pump.BenchError):
        pump.long_charges(plan[:4], [0, 1, 2, 3], [0, 0, 0, 0])


def test_curve_values():
    log = "\n".join(f"{k}\t{k:.6e}\t{(50 + k) * 1e-6:.6e}" for k in range(64))
    curve = pump.curve_values("Index   v-sweek   idn\n" + log + "\nblendt run end\n")
    assert curve[0] == pytest.approx(50e-6) and curve[63] == pytest.approx(113e-6)


@pytest.mark.parametrize("damage", ["drop", "garble", "negative"])
def test_curve_values_bad_log(damage):
    rows = [f"{k}\t{k:.6e}\t{(50 + k) * 1e-6:.6e}" for k in range(64)]
    if damage == "drop":
        rows.pop(40)
    elif damage == "garble":
        rows[7] = "7\t7.000000e+00\tnan"
    else:
        rows[7] = "7\t7.000000e+00\t-1e-6"
    with pytest.raises(pump.BenchError):
        pump.curve_values("\n".join(rows))


def test_predicted_balance_known_answer():
    curve = 100e-6 + 1e-6 * (np.arange(64) - 32)
    balance = pump.predicted_balance(2e-15, 60e-15, curve)
    assert balance[32] == pytest.approx(2e-15)
    assert balance[35] == pytest.approx(2e-15 - 60e-15 * 0.03)
    assert balance[30] == pytest.approx(2e-15 + 60e-15 * 0.02)


def test_walked_code_both_directions():
    codes = np.arange(64)
    # DN too weak (positive charge): the walk raises the code up to the first negative one
    assert pump.walked_code(0.7e-15 * (36.4 - codes)) == 37
    # DN too strong: the walk lowers it to the first positive one
    assert pump.walked_code(0.7e-15 * (27.6 - codes)) == 27
    assert pump.walked_code(0.7e-15 * (31.5 - codes)) == 31
    # a seed beyond the range ends at the rail
    assert pump.walked_code(0.7e-15 * (80 - codes)) == 63
    assert pump.walked_code(0.7e-15 * (-9 - codes)) == 0


def test_walked_code_bad_input():
    with pytest.raises(pump.BenchError):
        pump.walked_code([1.0, math.nan, 2.0])


def test_predicted_crossing_both_directions():
    codes = np.arange(64)
    assert pump.predicted_crossing(0.7e-15 * (36.4 - codes)) == pytest.approx(36.4)
    assert pump.predicted_crossing(0.7e-15 * (27.6 - codes)) == pytest.approx(27.6)
    # no reversal: the rail
    assert pump.predicted_crossing(0.7e-15 * (80 - codes)) == 63
    assert pump.predicted_crossing(0.7e-15 * (-9 - codes)) == 0


def search(charge_at, guess, limit=10):
    """Codes run by the search over the charges charge_at(code), and the code found."""
    runs = []

    def run(code):
        runs.append(code)
        return charge_at(code)

    code = pump.searched_code(charge_at(32), charge_at(32) < 0, guess, run, limit)
    return runs, code


def test_searched_code_stops_at_its_limit():
    # a guess far short of the reversal needs more runs than allowed
    with pytest.raises(pump.BenchError, match="after 2 runs"):
        search(lambda code: 0.7e-15 * (36.4 - code) if code < 37 else -1e-15, 33.0, limit=2)
    runs, code = search(lambda code: 0.7e-15 * (36.4 - code) if code < 37 else -1e-15, 33.0, limit=5)
    assert code == 37


@pytest.mark.parametrize("guess", [36.4, 36.1, 36.8])
def test_next_probe_upward_from_a_good_guess(guess):
    # DN too weak: the charge falls 0.7 fC a code and reverses at 37
    runs, code = search(lambda code: 0.7e-15 * (36.4 - code), guess)
    assert code == 37
    assert sorted(runs) == [36, 37]


@pytest.mark.parametrize("guess", [27.6, 27.9, 27.2])
def test_next_probe_downward_from_a_good_guess(guess):
    # DN too strong: the charge rises 0.7 fC a code and reverses at 27
    runs, code = search(lambda code: 0.7e-15 * (27.6 - code), guess)
    assert code == 27
    assert sorted(runs) == [27, 28]


@pytest.mark.parametrize("guess, first", [(40.2, 40), (33.0, 33)])
def test_next_probe_from_a_guess_past_or_short_of_the_reversal(guess, first):
    runs, code = search(lambda code: 0.7e-15 * (36.4 - code), guess)
    assert code == 37
    assert runs[0] == first and {36, 37} <= set(runs) and len(runs) <= 3


def test_next_probe_next_to_the_start():
    runs, code = search(lambda code: 0.7e-15 * (32.5 - code), 32.4)
    assert (runs, code) == ([33], 33)
    runs, code = search(lambda code: 0.7e-15 * (31.5 - code), 31.6)
    assert (runs, code) == ([31], 31)


def test_next_probe_found_from_known_codes():
    # reversed at 45 and kept at 44: found without a run
    assert pump.next_probe({32: 7e-15, 44: 0.2e-15, 45: -0.3e-15, 47: -1e-15}, False, 45.0) == (45, None)
    # a reversed code nearer the start than 47 is looked for between 44 and 47
    assert pump.next_probe({32: 7e-15, 44: 0.6e-15, 47: -1.2e-15}, False, 45.0) == (None, 45)


def test_next_probe_rail():
    runs, code = search(lambda code: 0.7e-15 * (80 - code), 63.0)
    assert code == 63 and runs == [63]
    runs, code = search(lambda code: 0.7e-15 * (-9 - code), 0.0)
    assert code == 0 and runs == [0]


@pytest.mark.parametrize("known, guess", [({33: 1e-15}, 33.0), ({32: math.nan}, 33.0), ({32: 1e-15}, math.inf),
                                          ({32: -1e-15}, 33.0)])
def test_next_probe_bad_input(known, guess):
    with pytest.raises(pump.BenchError):
        pump.next_probe(known, False, guess)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_orders(order):
    values = [0.4, -2.5, 1.9][::order]
    assert pump.worst(values) == -2.5


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_bad_input(values):
    with pytest.raises(pump.BenchError):
        pump.worst(values)


def seed_result(code, trimmed, untrimmed, gap=0.7, replica=(0.002, -0.001, 0.004), failed=False):
    return {"code": code, "trimmed": dict(zip(pump.VCTRL_POINTS, trimmed)),
            "untrimmed": dict(zip(pump.VCTRL_POINTS, untrimmed)), "offset": 1.5 * PS,
            "coarse_offset": 1.0 * PS, "calibration_failure": failed,
            "replica_offset": dict(zip(pump.VCTRL_POINTS, replica)), "tail_margin": 0.031,
            "balance_fc": -0.2, "previous_fc": 0.3, "previous_pct": 1.1, "gap_pct": gap,
            "long_up_drift_pct": -0.1, "long_dn_drift_pct": 1.2, "monotonic": True,
            "step_min_ua": 0.8}


@pytest.mark.parametrize("first", [True, False])
def test_seed_figures_worst_seed_first_and_last(first):
    results = {1: seed_result(37, (0.3, -2.6, 0.5), (5.3, 5.2, 5.7), gap=-1.4),
               2: seed_result(27, (1.1, 0.2, 0.9), (-13.9, -14.2, -13.0), gap=0.6)}
    if not first:
        results = {1: results[2], 2: results[1]}
    figures = pump.seed_figures(results)
    assert figures["mismatch_trimmed_pct"] == pytest.approx(2.6)
    assert figures["mismatch_untrimmed_pct"] == pytest.approx(14.2)
    worst_seed = 1 if first else 2
    assert figures[f"mismatch_seed{worst_seed:02d}_trimmed_pct"] == pytest.approx(-2.6)
    assert figures[f"mismatch_seed{worst_seed:02d}_code"] == 37
    assert figures[f"mismatch_seed{worst_seed:02d}_arbiter_offset_ps"] == pytest.approx(1.5)
    assert figures["mismatch_long_gap_pct"] == pytest.approx(-1.4)
    assert figures[f"mismatch_seed{worst_seed:02d}_long_dn_drift_pct"] == pytest.approx(1.2)


def test_seed_figures_missing_point():
    result = seed_result(37, (0.3, 0.6, 0.5), (5.3, 5.2, 5.7))
    result["trimmed"][0.43] = math.nan
    with pytest.raises(pump.BenchError):
        pump.seed_figures({1: result, 2: seed_result(30, (0.3, 0.6, 0.5), (5.3, 5.2, 5.7))})


# ----------------------------------------------------------------------------
# Replica loop gain
# ----------------------------------------------------------------------------
def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    """Crossover and margin of the two-pole loop, by bisection on |T| = 1."""
    low, high = first, 1e3 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover


@pytest.mark.parametrize("second", [2e7, 5e7, 2e8])
def test_phase_margin_two_pole(second):
    frequency = np.logspace(5, 11, 241)
    margin, crossover = pump.phase_margin(frequency, two_pole(frequency, 300.0, 1e5, second))
    expected_margin, expected_crossover = two_pole_margin(300.0, 1e5, second)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(5, 11, 241)
    with pytest.raises(pump.BenchError, match="negatively"):
        pump.phase_margin(frequency, -two_pole(frequency, 300.0, 1e5, 5e7))


@pytest.mark.parametrize("gain", [0.5, 1e9])
def test_phase_margin_without_crossover_fails(gain):
    frequency = np.logspace(5, 7, 81)
    with pytest.raises(pump.BenchError):
        pump.phase_margin(frequency, two_pole(frequency, gain, 1e12, 1e13))


def test_phase_margin_non_finite_fails():
    frequency = np.logspace(5, 11, 241)
    gain = two_pole(frequency, 300.0, 1e5, 5e7)
    gain[40] = complex(math.nan, 0)
    with pytest.raises(pump.BenchError):
        pump.phase_margin(frequency, gain)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_least_margin_both_orders(order):
    results = dict(list({0.27: (61.0, 14e6), 0.35: (47.5, 17e6), 0.43: (55.0, 16e6)}.items())[::order])
    figures = pump.loop_figures(results)
    assert figures["replica_loop_pm_min_deg"] == pytest.approx(47.5)
    assert figures["replica_loop_crossover_0v35_mhz"] == pytest.approx(17.0)


def test_loop_figures_empty_fails():
    with pytest.raises(pump.BenchError):
        pump.loop_figures({})


def test_broken_loop_opens_the_amplifier_input_in_cp_only():
    text = pump.broken_loop((CASES / "pump_loop_cells.spice").read_text())
    lines = text.splitlines()
    assert "N74 NAD VREPG NAT VSS nmos_slvt l=40n nfin=16" in lines
    assert "N74 A VREP B B nmos_lvt l=20n nfin=1" in lines
    source = lines.index("vloopbreak VREPG VREP dc 0 ac 1")
    assert lines[source + 1] == ".ends"
    assert source < lines.index(".subckt other A B")


@pytest.mark.parametrize("text", ["* no cells\n", ".subckt cp A B\nN75 PBIAS OUT NAT VSS nmos_slvt\n.ends\n",
                                  ".subckt cp A B\nN74 NAD OUT NAT VSS nmos_slvt\n.ends\n"])
def test_broken_loop_without_the_amplifier_input_fails(text):
    with pytest.raises(pump.BenchError):
        pump.broken_loop(text)


def test_replica_loop_reads_each_point_of_its_deck(bench, monkeypatch):
    (bench / "cells.spice").write_text((CASES / "pump_loop_cells.spice").read_text())
    frequency = np.logspace(5, 11, 241)
    second = {0.27: 2e7, 0.35: 5e7, 0.43: 2e8}
    decks = []

    def run(text, folder, name):
        decks.append(text)
        for voltage, path in re.findall(r"alterparam vctrl=(\S+)\n.*?wrdata (\S+) loopgain", text, re.S):
            gain = two_pole(frequency, 300.0, 1e5, second[float(voltage)])
            rows = [" frequency loopgain loopgain"] + [f" {f:.8e} {g.real:.8e} {g.imag:.8e}"
                                                         for f, g in zip(frequency, gain)]
            Path(path).write_text("\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(pump.ngspice, "run", run)
    figures = pump.replica_loop(bench / "op")
    assert "vloopbreak VREPG VREP dc 0 ac 1" in (bench / "op" / "broken_loop.spice").read_text()
    assert len(decks) == 1 and decks[0].count("ac dec 40 1e5 1e11") == 3
    for voltage in pump.VCTRL_POINTS:
        expected = two_pole_margin(300.0, 1e5, second[voltage])[0]
        assert figures[f"replica_loop_pm_{pump.label(voltage)}_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["replica_loop_pm_min_deg"] == pytest.approx(two_pole_margin(300.0, 1e5, 2e7)[0], abs=0.3)


def test_loop_gain_table_reads_complex_values(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loopgain loopgain\n 1e5 200 -1\n 1e6 20 -30\n 1e7 0.5 -2\n")
    frequency, gain = pump.loop_gain_table(path)
    assert list(frequency) == [1e5, 1e6, 1e7]
    assert gain[1] == complex(20, -30)


@pytest.mark.parametrize("name", ["pump_loop_garbled.txt", "no_such_file.txt"])
def test_loop_gain_table_bad_input_fails(name):
    with pytest.raises(pump.BenchError):
        pump.loop_gain_table(CASES / name)


# ----------------------------------------------------------------------------
# LONG event against the short pulses
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("previous_charge, code_charge", [(0.3, -0.1), (-0.3, 0.1)])
def test_long_gap_interpolates_to_the_sign_change(previous_charge, code_charge):
    # three quarters of the way from the code before to the kept code
    assert pump.long_gap(0.4, code_charge, 1.6, previous_charge) == pytest.approx(1.6 - 0.75 * 1.2)


@pytest.mark.parametrize("charges", [(0.3, 0.1), (-0.2, -0.4), (0.0, 0.0)])
def test_long_gap_without_a_sign_change_fails(charges):
    with pytest.raises(pump.BenchError):
        pump.long_gap(0.4, charges[1], 1.6, charges[0])


def long_table(up_early, up_late, dn_early, dn_late):
    """An UP and a DN branch stepping from their early to their late currents at 300 ps."""
    plan, _, _ = pump.schedule([(False, ("prime",), 0.0), (True, ("long",), 1 * PS)])
    start = plan[-1]["start"]
    time = np.arange(0.0, start + 1e-9, 1 * PS)
    late = time >= start + 300 * PS
    inside = (time >= start) & (time < start + 600 * PS)
    up = np.where(late, up_late, up_early) * inside
    dn = np.where(late, dn_late, dn_early) * inside
    return {"time": time, "i(vout)": dn - up, pump.BRANCHES["up"]: -up, pump.BRANCHES["dn"]: dn}, plan


@pytest.mark.parametrize("rising", ["up", "dn"])
def test_long_drift_names_the_branch_that_moves(rising):
    currents = {"up": (80e-6, 80e-6), "dn": (78e-6, 78e-6)}
    currents[rising] = (currents[rising][0], currents[rising][0] * 1.02)
    table, plan = long_table(*currents["up"], *currents["dn"])
    drift = pump.long_drift(table, plan)
    other = "dn" if rising == "up" else "up"
    assert drift[rising] == pytest.approx(2.0, abs=1e-6)
    assert drift[other] == pytest.approx(0.0, abs=1e-6)


def test_long_drift_without_a_long_event_fails():
    table, plan = long_table(80e-6, 80e-6, 78e-6, 78e-6)
    with pytest.raises(pump.BenchError):
        pump.long_drift(table, plan[:1])


def test_long_drift_without_current_fails():
    table, plan = long_table(0.0, 0.0, 78e-6, 78e-6)
    with pytest.raises(pump.BenchError):
        pump.long_drift(table, plan)


# ----------------------------------------------------------------------------
# Seed readings from the idle points
# ----------------------------------------------------------------------------
def test_idle_point_reads_its_probes(bench, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return IDLE_LOG + "probe_amp_tail_vds = 9.100000e-02\nprobe_amp_tail_vdsat = 6.200000e-02\n"

    monkeypatch.setattr(pump.ngspice, "run", run)
    text, voltages, read = pump.idle_point(bench / "seed", 0.27, probes=pump.margin_probes([pump.TAIL]))
    assert text == pump.initial_state(bench / "seed", 0.27)
    assert read == {"amp_tail_vds": pytest.approx(0.091), "amp_tail_vdsat": pytest.approx(0.062)}
    assert voltages["out"] == pytest.approx(0.27)
    assert "let probe_amp_tail_vdsat = @n.xc.n73[vdssat]" in decks[0]
    # the nominal idle deck reads nothing more
    assert "probe_" not in decks[1]


def test_idle_point_missing_probe_fails(bench, monkeypatch):
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: IDLE_LOG)
    with pytest.raises(pump.ngspice.SimulationError):
        pump.idle_point(bench / "seed", 0.27, probes=pump.margin_probes([pump.TAIL]))


@pytest.mark.parametrize("vrep, expected", [(0.2824, 12.4e-3), (0.2611, -8.9e-3)])
def test_replica_offset_known_answer(vrep, expected):
    assert pump.replica_offset({"xc.vrep": vrep, "out": 0.27}) == pytest.approx(expected)


@pytest.mark.parametrize("voltages", [{"out": 0.27}, {"xc.vrep": 0.27}, {}])
def test_replica_offset_missing_node_fails(voltages):
    with pytest.raises(pump.BenchError):
        pump.replica_offset(voltages)


# ----------------------------------------------------------------------------
# Arbiter offset to 0.1 ps
# ----------------------------------------------------------------------------
def decided(offsets, flip):
    return np.array([int(offset > flip) for offset in offsets])


def test_fine_sweep_spans_the_bracketed_step():
    coarse = np.array(pump.ARBITER_SWEEP)
    fine = pump.fine_sweep(coarse, decided(coarse, 0.83 * PS))
    assert np.array(fine) / PS == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4])
    # the same pairs given in falling order
    assert pump.fine_sweep(coarse[::-1], decided(coarse[::-1], 0.83 * PS)) == pytest.approx(fine)


@pytest.mark.parametrize("decisions", [[0] * 8 + [1, 0] + [1] * 6, [1] * 8 + [0] * 8, [0] * 16,
                                       [0] * 7 + [-1] + [1] * 8])
def test_fine_sweep_garbled_decisions_fail(decisions):
    with pytest.raises((pump.BenchError, measure.MeasureError)):
        pump.fine_sweep(np.array(pump.ARBITER_SWEEP), np.array(decisions))


def test_fine_sweep_within_one_step_fails():
    with pytest.raises(pump.BenchError, match="within one step"):
        pump.fine_sweep(np.array([0.0, 0.15 * PS]), np.array([0, 1]))


@pytest.mark.parametrize("flip", [-3.27, 0.0, 0.83, 0.97, 6.01])
def test_resolved_offset_known_flip(flip):
    coarse = np.array(pump.ARBITER_SWEEP)
    coarse_decisions = decided(coarse, flip * PS)
    fine = np.array(pump.fine_sweep(coarse, coarse_decisions))
    offset = pump.resolved_offset(coarse, coarse_decisions, fine, decided(fine, flip * PS))
    assert abs(offset / PS - flip) <= 0.05 + 1e-9
    # the fine pairs in falling order give the same offset
    assert pump.resolved_offset(coarse, coarse_decisions, fine[::-1],
                                decided(fine[::-1], flip * PS)) == pytest.approx(offset)


@pytest.mark.parametrize("fine_decisions", [[0, 1, 0, 1, 1, 1, 1, 1, 1], [0, 0, 0, -1, 1, 1, 1, 1, 1],
                                            [1, 1, 1, 1, 1, 1, 1, 1, 0], [0, 0, 2, 1, 1, 1, 1, 1, 1]])
def test_resolved_offset_garbled_fine_run_fails(fine_decisions):
    coarse = np.array(pump.ARBITER_SWEEP)
    coarse_decisions = decided(coarse, 0.83 * PS)
    fine = np.array(pump.fine_sweep(coarse, coarse_decisions))
    with pytest.raises(measure.MeasureError):
        pump.resolved_offset(coarse, coarse_decisions, fine, np.array(fine_decisions))


def arbiter_table(offsets, decisions, skip=None):
    """REF pulses as the arbiter deck places them, LATE set to each pair's decision
    from its REF edge on; skip leaves one REF pulse out."""
    starts = [pump.FIRST_EVENT + k * pump.ARBITER_SPACING for k in range(len(offsets))]
    time = np.arange(0.0, starts[-1] + pump.ARBITER_SPACING, 2 * PS)
    ref = np.zeros_like(time)
    late = np.zeros_like(time)
    for k, (start, offset, decision) in enumerate(zip(starts, offsets, decisions)):
        rise = start + max(0.0, -offset)
        if k != skip:
            ref[(time >= rise) & (time < rise + 200 * PS)] = VDD
        late[time >= rise + 50 * PS] = VDD * decision
    return {"time": time, "v(ref)": ref, "v(late)": late}


def test_arbiter_decisions_leave_out_the_settling_pairs(bench, monkeypatch):
    offsets = (0.6 * PS, 0.7 * PS, 0.8 * PS, 0.9 * PS)
    placed = pump.ARBITER_SETTLING + offsets
    decks = []
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: decks.append((text, name)) or "")
    monkeypatch.setattr(pump.measure, "read_table",
                        lambda path, names: arbiter_table(placed, (0, 1, 0, 0, 1, 1)))
    found = pump.arbiter_decisions(bench, 3, bench / "cells.spice", offsets, "arbiter_fine", VDD)
    assert list(found) == [0, 0, 1, 1]
    text, name = decks[0]
    assert name == "arbiter_fine"
    reference = measure.crossings(*pwl_of(text, "vref"), VDD / 2, "rise")
    feedback = measure.crossings(*pwl_of(text, "vfb"), VDD / 2, "rise")
    assert (feedback - reference) / PS == pytest.approx(np.array(placed) / PS, abs=1e-3)


def test_arbiter_decisions_missing_pair_fails(bench, monkeypatch):
    offsets = (0.6 * PS, 0.7 * PS)
    placed = pump.ARBITER_SETTLING + offsets
    monkeypatch.setattr(pump.ngspice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(pump.measure, "read_table",
                        lambda path, names: arbiter_table(placed, (0, 1, 0, 1), skip=3))
    with pytest.raises(pump.BenchError, match="3 REF edges"):
        pump.arbiter_decisions(bench, 3, bench / "cells.spice", offsets, "arbiter_fine", VDD)


# ----------------------------------------------------------------------------
# Calibration failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, late, failed", [(0, True, True), (63, False, True), (1, True, False),
                                                (62, False, False), (0, False, False), (63, True, False),
                                                (37, False, False)])
def test_calibration_failed_at_the_rails(code, late, failed):
    assert pump.calibration_failed(code, late) is failed


@pytest.mark.parametrize("crossing, code, failed", [
    (-9.0, 0, True),        # no reversal on the way down
    (0.5, 0, True),         # reversed on the rail, which the logic never reads
    (1.5, 1, False),        # reversed one step before the rail
    (80.0, 63, True),       # no reversal on the way up
    (62.5, 63, True),
    (61.5, 62, False)])
def test_searched_code_at_the_rails(crossing, code, failed):
    # the LONG charge falls 0.7 fC a code and changes sign at the crossing
    runs, found = search(lambda probe: 0.7e-15 * (crossing - probe), min(max(crossing, 0.0), 63.0))
    assert found == code
    late = 0.7e-15 * (crossing - 32) < 0
    assert pump.calibration_failed(found, late) is failed


# ----------------------------------------------------------------------------
# Window residue, spreads and seed figures
# ----------------------------------------------------------------------------
def test_window_residues_known_answer():
    residues = pump.window_residues({0.27: 1.9, 0.35: 0.4, 0.43: -0.7})
    assert residues == {0.27: pytest.approx(1.5), 0.43: pytest.approx(-1.1)}


@pytest.mark.parametrize("balances", [{0.27: 1.9, 0.43: -0.7}, {0.27: 1.9, 0.35: math.nan, 0.43: -0.7}, {}])
def test_window_residues_garbled_fails(balances):
    with pytest.raises(pump.BenchError):
        pump.window_residues(balances)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer(order):
    least, largest, sigma = pump.spread([4.0, -2.0, 1.0][::order])
    assert (least, largest) == (-2.0, 4.0)
    assert sigma == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan]])
def test_spread_garbled_fails(values):
    with pytest.raises(pump.BenchError):
        pump.spread(values)


@pytest.mark.parametrize("first", [True, False])
def test_seed_figures_window_and_replica(first):
    results = {1: seed_result(37, (1.4, 0.2, -0.3), (5.3, 5.2, 5.7), replica=(0.012, 0.003, -0.009)),
               2: seed_result(27, (0.5, 0.6, 0.1), (-13.9, -14.2, -13.0), replica=(-0.004, 0.001, 0.015))}
    if not first:
        results = {1: results[2], 2: results[1]}
    figures = pump.seed_figures(results)
    seed = "mismatch_seed01" if first else "mismatch_seed02"
    assert figures[f"{seed}_trimmed_0v27_pct"] == pytest.approx(1.4)
    assert figures[f"{seed}_trimmed_0v43_pct"] == pytest.approx(-0.3)
    assert figures[f"{seed}_untrimmed_0v35_pct"] == pytest.approx(5.2)
    assert figures[f"{seed}_residue_0v27_pct"] == pytest.approx(1.2)
    assert figures[f"{seed}_residue_0v43_pct"] == pytest.approx(-0.5)
    assert figures[f"{seed}_replica_offset_0v27_mv"] == pytest.approx(12.0)
    assert figures[f"{seed}_amp_tail_margin_0v27_mv"] == pytest.approx(31.0)
    assert figures[f"{seed}_arbiter_coarse_offset_ps"] == pytest.approx(1.0)
    assert figures[f"{seed}_calibration_failure"] == 0
    assert figures["mismatch_residue_pct"] == pytest.approx(1.2)
    assert figures["mismatch_replica_offset_0v27_min_mv"] == pytest.approx(-4.0)
    assert figures["mismatch_replica_offset_0v27_max_mv"] == pytest.approx(12.0)
    assert figures["mismatch_replica_offset_0v43_sigma_mv"] == pytest.approx(24 / math.sqrt(2))
    assert figures["mismatch_calibration_failures"] == 0


@pytest.mark.parametrize("first", [True, False])
def test_seed_figures_count_a_failed_calibration(first):
    # reached code 0 with no reversal: no gap, the trimmed figure at code 0
    failed = seed_result(0, (2.1, 2.4, 2.8), (33.0, 32.5, 32.9), gap=None, failed=True)
    passed = seed_result(40, (0.2, 0.3, 0.1), (9.0, 9.2, 9.1), gap=-0.9)
    results = {1: failed, 2: passed} if first else {1: passed, 2: failed}
    figures = pump.seed_figures(results)
    seed, other = ("mismatch_seed01", "mismatch_seed02") if first else ("mismatch_seed02", "mismatch_seed01")
    assert figures[f"{seed}_calibration_failure"] == 1
    assert figures[f"{other}_calibration_failure"] == 0
    assert f"{seed}_long_gap_pct" not in figures
    assert figures["mismatch_long_gap_pct"] == pytest.approx(-0.9)
    assert figures[f"{seed}_trimmed_pct"] == pytest.approx(2.8)
    assert figures["mismatch_trimmed_pct"] == pytest.approx(2.8)
    assert figures["mismatch_calibration_failures"] == 1


def test_seed_run_keeps_each_seed_with_its_result(bench, monkeypatch):
    monkeypatch.setattr(pump, "one_seed", lambda folder, seed, text, vdd: {"code": seed, "folder": folder.name})
    monkeypatch.setattr(pump, "seed_figures", lambda results: results)
    for workers in (1, 3):
        results = pump.seed_run(bench / "seeds", VDD, [14, 11, 12, 13], workers)
        assert sorted(results) == [11, 12, 13, 14]
        assert all(result == {"code": seed, "folder": f"seed{seed}"} for seed, result in results.items())


# ----------------------------------------------------------------------------
# Seed list and seeds-only runs
# ----------------------------------------------------------------------------
def test_seed_list_known_answer():
    assert pump.seed_list("11-50") == list(range(11, 51))
    assert pump.seed_list("1, 4,7 - 9") == [1, 4, 7, 8, 9]
    assert pump.seed_list("12") == [12]


@pytest.mark.parametrize("text", ["", "11-", "50-11", "a", "1,,2", "0", "3,3", "1-3,2", "1;2", "-4", "1.5"])
def test_seed_list_garbled_fails(text):
    with pytest.raises(pump.BenchError):
        pump.seed_list(text)


def test_seed_plan():
    assert pump.seed_plan({}) == (list(range(1, 11)), False, 1)
    assert pump.seed_plan({"PUMP_SEEDS": "11-13", "PUMP_SEEDS_ONLY": "1", "PUMP_WORKERS": "2"}) == (
        [11, 12, 13], True, 2)


@pytest.mark.parametrize("environment", [{"PUMP_SEEDS_ONLY": "yes"}, {"PUMP_WORKERS": "0"},
                                         {"PUMP_WORKERS": "two"}, {"PUMP_SEEDS": "1-"}])
def test_seed_plan_garbled_fails(environment):
    with pytest.raises(pump.BenchError):
        pump.seed_plan(environment)


def test_main_seeds_only(bench, monkeypatch, capsys):
    monkeypatch.setenv("PUMP_SEEDS", "11-12")
    monkeypatch.setenv("PUMP_SEEDS_ONLY", "1")
    monkeypatch.setenv("PUMP_WORKERS", "2")
    plans = []

    def seed_run(folder, vdd, seeds, workers):
        plans.append((folder.name, list(seeds), workers))
        return {"mismatch_trimmed_pct": 3.5, "mismatch_calibration_failures": 1}
    monkeypatch.setattr(pump, "seed_run", seed_run)
    monkeypatch.setattr(pump, "margins", lambda folder: pytest.fail("a seeds-only run ran the margins"))
    pump.main()
    assert plans == [("seeds", [11, 12], 2)]
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["mismatch_trimmed_pct", "mismatch_calibration_failures", "ngspice_cpu_s"]


def test_main_fails_on_a_calibration_failure_after_its_figures(bench, monkeypatch, capsys):
    failed = {"mismatch_seed04_calibration_failure": 1, "mismatch_seed05_calibration_failure": 0,
              "mismatch_trimmed_pct": 1.25, "mismatch_calibration_failures": 1}
    with pytest.raises(pump.BenchError, match="seed04$"):
        run_main(bench, monkeypatch, capsys, dict.fromkeys(pump.VCTRL_POINTS, 4.0e-15),
                 dict.fromkeys(pump.VCTRL_POINTS, -4.0e-15), failed)
    printed = capsys.readouterr().out
    assert "mismatch_seed04_calibration_failure = 1" in printed
    assert "mismatch_trimmed_pct = 1.25" in printed


# ----------------------------------------------------------------------------
# Seed summary
# ----------------------------------------------------------------------------
def summary_seed(trimmed, failed=0, gap=0.6, residue=0.1, replica=1.0):
    figures = {key: 0.5 for key, _, _ in pump.SUMMARY_COLUMNS}
    figures.update({"code": 40, "trimmed_pct": trimmed, "calibration_failure": failed, "long_gap_pct": gap,
                    "residue_0v43_pct": residue, "replica_offset_0v35_mv": replica})
    if gap is None:
        del figures["long_gap_pct"]
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_seed_summary_counts_seeds_over_the_limit(order):
    seeds = [(11, -3.4, 0, -0.2, 0.3, -2.0), (12, 2.9, 0, 1.3, -1.1, 4.0), (13, 1.0, 1, None, 0.2, 1.0),
             (14, 3.0, 0, 0.4, 0.9, 0.0)][::order]
    text, over = pump.seed_summary({seed: summary_seed(*rest) for seed, *rest in seeds}, 3.0)
    assert over == [11, 13]
    totals = dict(re.split(r"\s{2,}", line, maxsplit=1) for line in text.split("\n\n")[1].splitlines())
    assert totals["seeds over 3%"] == "2 (11, 13)"
    assert totals["worst trimmed (%)"] == "3.400"
    assert totals["worst window residue (%)"] == "-1.100"
    assert totals["calibration failures"] == "1"
    assert totals["LONG gap (%)"] == "-0.200 to +1.300"
    assert totals["replica offset at 0.35 V (mV)"] == f"-2.0 to +4.0, sigma {np.std([-2, 4, 1, 0], ddof=1):.1f}"
    rows = [line.split() for line in text.splitlines()[1:5]]
    assert [row[0] for row in rows] == ["11", "12", "13", "14"]
    assert rows[2][pump.SUMMARY_COLUMNS.index(("long_gap_pct", "gap", "{:+.2f}")) + 1] == "-"


def test_seed_summary_missing_figure_fails():
    seeds = {11: summary_seed(1.0), 12: summary_seed(1.2)}
    del seeds[11]["replica_offset_0v35_mv"]
    with pytest.raises(pump.BenchError, match="replica_offset_0v35_mv"):
        pump.seed_summary(seeds, 3.0)
    # a seed with no gap must have failed its calibration
    with pytest.raises(pump.BenchError, match="long_gap_pct"):
        pump.seed_summary({11: summary_seed(1.0, gap=None), 12: summary_seed(1.2)}, 3.0)
    with pytest.raises(pump.BenchError, match="calibration verdict"):
        pump.seed_summary({11: summary_seed(1.0, failed=0.5), 12: summary_seed(1.2)}, 3.0)


def test_seed_logs_merge_and_refuse_a_seed_twice():
    first = "mismatch_seed11_code = 37\nmismatch_seed11_trimmed_pct = 2.41\nmismatch_trimmed_pct = 2.41\n"
    second = "ngspice run seeds/seed12/curve: 0.4 s of CPU\nmismatch_seed12_code = 30\n"
    assert pump.seed_logs([first, second]) == {11: {"code": 37.0, "trimmed_pct": 2.41}, 12: {"code": 30.0}}
    with pytest.raises(pump.BenchError, match="two logs"):
        pump.seed_logs([first, second, first])
    with pytest.raises(pump.BenchError, match="no seed"):
        pump.seed_logs(["mismatch_trimmed_pct = 2.41\n"])


def test_log_figures():
    text = ("ngspice run seeds/seed11/curve: 0.4 s of CPU\n"
            "mismatch_seed11_code = 37\nmismatch_trimmed_pct = 2.41\n")
    assert pump.log_figures(text) == {"mismatch_seed11_code": 37.0, "mismatch_trimmed_pct": 2.41}
    with pytest.raises(pump.BenchError):
        pump.log_figures("mismatch_trimmed_pct = 2.4.1\n")


def test_mismatch_limit(tmp_path):
    assert pump.mismatch_limit() == 3.0
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "pump_mismatch_untrimmed"\nfigure = "pump.mismatch_untrimmed_pct"\n')
    with pytest.raises(pump.BenchError):
        pump.mismatch_limit(limits)


def test_summary_main_writes_the_table(tmp_path, capsys):
    logs = []
    for seed, trimmed in ((21, 3.2), (22, -0.4)):
        path = tmp_path / f"seeds{seed}.log"
        path.write_text("".join(f"mismatch_seed{seed}_{key} = {value}\n"
                                for key, value in summary_seed(trimmed).items()))
        logs.append(str(path))
    out = tmp_path / "ss" / "summary.txt"
    pump.summary_main([str(out), *logs])
    assert "seeds over 3%                   1 (21)" in out.read_text()
    with pytest.raises(pump.BenchError, match="usage"):
        pump.summary_main([str(out)])
