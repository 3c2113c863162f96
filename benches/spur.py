#!/usr/bin/env python3
# ============================================================================
# spur.py    Reference spur from the locked pump and filter
# ============================================================================
"""Reference spur at 250 MHz from 6.0 GHz, mid trim code, at one corner.

The ring's band, lock voltage and gain at 6.0 GHz come first, from the ring
with its loads. The detector, pump, filter and bias then run with REF and FB
at the reference period, both filter nodes preset to the lock voltage, and
FB placed where the pump's net charge per cycle is zero. Where the net
charge steps at the arbiter's decision instead, both ends of the step run
and their waveforms are mixed to zero net charge. The spur follows from
VCTRL's 250 MHz component times the ring's gain, and a second figure from
the pump current's component times the filter's impedance.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from blendt import bench, decks, measure, ngspice  # noqa: E402
from blendt.bench import BenchError, cpu_seconds, log  # noqa: E402
import model as blocks  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
REFERENCE_FREQUENCY = 250e6
PERIOD = 1 / REFERENCE_FREQUENCY
RATIO = 24
TARGET = RATIO * REFERENCE_FREQUENCY
MID_CODE = 32

FIRST_EDGE = 1e-9
EDGE = 20e-12
BALANCE_CYCLES = 12
BALANCE_READ = 3                    # last cycles of a balance run read for its charge
BALANCE_RUNS = 8                    # balance and spur runs together
DECISION_RUNS = 16
DECISION_CYCLES = 0.3               # up to just after the first REF edge
SPUR_CYCLES = 24
WINDOW_CYCLES = 12                  # the last whole cycles of the spur run

# The search starts past the arbiter's decision, which lies under 0.2 ps of
# lag at tt, ss, ff and ss_wire2x. The slope and step only place runs, so a
# wrong value costs runs but never moves a figure.
FIRST_LEAD = 0.5e-12
SLOPE = 0.85                        # rise of the net charge with lag, over the UP current
STEP = 0.05e-15                     # rise of the net charge at the decision

# The pump's events carry a few fC each way and net under 0.1 fC, which the
# default chgtol of 10 fC leaves to the step bound: at a fixed 2 ps step the
# net charge of coincident edges came out 0.014 fC smaller and the ripple
# 2.2 dB lower. With chgtol at 1e-18 C the error control resolves each event,
# and a 10 ps bound agreed within 0.1% with a 5 ps bound at chgtol 1e-19,
# trtol 0.5 and reltol 1e-4. Between the events the bound alone sets the
# step, so this bench's own runs take 30 ps there, while the supply bench's
# pump runs keep MAX_STEP.
TIME_STEP = 1e-12
MAX_STEP = 10e-12
SPUR_MAX_STEP = 30e-12
OPTIONS = "method=trap chgtol=1e-18 trtol=1"

STEADY_DB = 0.5                     # between the halves of the window
DRIFT_LIMIT = 5e-6                  # VCTRL across the window
RESIDUE_LIMIT = 0.004e-15           # net charge per cycle, spur run
BALANCED = 0.002e-15                # net charge per cycle, balance runs
AGREEMENT_DB = 3.0                  # voltage and current figures

TRACES = ["v(vctrl)", "i(vsense)", "v(late)"]
WIRED_NETS = blocks.DETECTOR_WIRED + ("vctrl", "sn", "sp", "rbias")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def _samples(time, signal, what):
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not numeric") from None
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise BenchError(f"{what} needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise BenchError(f"{what} holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise BenchError(f"the time of {what} decreases")
    return time, signal


def _clipped(time, signal, start, stop, what):
    """Points of the waveform within [start, stop], the ends interpolated."""
    time, signal = _samples(time, signal, what)
    if not start < stop:
        raise BenchError(f"the window of {what} is empty")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns of {what} is not inside "
                         f"the data ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return clipped_time, clipped


def _whole_periods(start, stop, frequency):
    count = (stop - start) * frequency
    if round(count) < 1 or abs(count - round(count)) > 1e-6:
        raise BenchError(f"the window holds {count:.6f} periods, not a whole number")
    return int(round(count))


def component(time, signal, frequency, start, stop):
    """Complex amplitude c of signal over whole periods, so that signal ~ Re(c exp(j w t)).

    The samples are joined by straight lines and each segment is integrated
    exactly, so a constant gives nothing over whole periods however the
    points are spaced.
    """
    _whole_periods(start, stop, frequency)
    t, v = _clipped(time, signal, start, stop, "the waveform")
    omega = 2 * math.pi * frequency
    h = np.diff(t)
    slope = np.divide(np.diff(v), h, out=np.zeros_like(h), where=h > 0)
    e0, e1 = np.exp(-1j * omega * t[:-1]), np.exp(-1j * omega * t[1:])
    level = v[:-1] * (e1 - e0) / (-1j * omega)
    ramp = slope * (h * e1 / (-1j * omega) + (e1 - e0) / omega ** 2)
    return complex(2 * np.sum(level + ramp) / (stop - start))


def period_means(time, signal, start, period, count):
    """Mean of the waveform over each of count periods from start."""
    means = []
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        t, v = _clipped(time, signal, low, high, "the waveform")
        means.append(float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))) / period)
    return np.array(means)


def drift(time, signal, start, period, count):
    """Change of the period means across count periods, from their straight-line fit."""
    if count < 2:
        raise BenchError("the drift needs two periods or more")
    means = period_means(time, signal, start, period, count)
    centres = start + (np.arange(count) + 0.5) * period
    slope = np.polyfit(centres, means, 1)[0]
    return float(slope * count * period)


def ripple(time, signal, start, period, count):
    """(250 MHz component with the drift removed, drift) of count whole periods from start."""
    change = drift(time, signal, start, period, count)
    time, signal = _samples(time, signal, "the waveform")
    slope = change / (count * period)
    centre = start + count * period / 2
    level = signal - slope * (time - centre)
    return component(time, level, 1 / period, start, start + count * period), change


def net_charge(time, current, start, period, count):
    """Mean charge per period of the current over count periods from start."""
    t, i = _clipped(time, current, start, start + count * period, "the pump current")
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))) / count


def spur_dbc(kvco, amplitude, reference=REFERENCE_FREQUENCY):
    """Sideband of narrowband FM: peak deviation kvco*amplitude at the reference offset."""
    if not (kvco > 0 and amplitude > 0 and reference > 0):
        raise BenchError(f"the spur needs a positive gain, amplitude and offset, got {kvco!r}, "
                         f"{amplitude!r}, {reference!r}")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def filter_impedance(r1, c1, c2, frequency):
    """Impedance of R1 in series with C1, C2 across, at frequency."""
    if not (r1 > 0 and c1 > 0 and c2 > 0 and frequency > 0):
        raise BenchError("the filter impedance needs positive values")
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


@dataclass
class Run:
    """A run at one FB lead, read over cycles BALANCE_CYCLES - BALANCE_READ + 1 to BALANCE_CYCLES."""
    lead: float
    charge: float               # net charge per cycle
    late: bool                  # the arbiter's decision in the last cycle read
    table: dict | None = None   # waveforms of a run of SPUR_CYCLES


def rising(runs):
    """Fail unless the net charge rises with FB's lag over runs at distinct leads."""
    ordered = sorted(runs, key=lambda run: run.lead)
    for low, high in zip(ordered, ordered[1:]):
        if low.lead == high.lead or high.charge <= low.charge:
            raise BenchError(f"the net charge does not rise with FB's lag: {low.charge * 1e15:.4f} fC at "
                             f"{low.lead * 1e12:.4f} ps, {high.charge * 1e15:.4f} fC at {high.lead * 1e12:.4f} ps")


def decision_bracket(decisions):
    """(last lead decided early, first lead decided late) of {lead: late}, None where there is none."""
    early = [lead for lead, late in decisions.items() if not late]
    late = [lead for lead, late in decisions.items() if late]
    low, high = (max(early) if early else None), (min(late) if late else None)
    if low is not None and high is not None and low >= high:
        raise BenchError(f"the arbiter decides late at {high * 1e12:.4f} ps of lag but early at "
                         f"{low * 1e12:.4f} ps")
    return low, high


def zero_crossing(runs, late, gain):
    """FB lead where the net charge on one side of the arbiter's decision crosses zero.

    Each side is close to a straight line, so two runs on the side give its
    secant. One run takes the slope SLOPE * gain, because UP has not reached
    its full current when the reset ends the pulse. None without a run there.
    """
    side = sorted((run for run in runs if run.late == late), key=lambda run: abs(run.charge))
    if not side:
        return None
    if len(side) == 1:
        if not gain > 0:
            raise BenchError(f"the UP current {gain!r} is not positive")
        return side[0].lead - side[0].charge / (SLOPE * gain)
    near, far = side[:2]
    return near.lead - near.charge * (near.lead - far.lead) / (near.charge - far.charge)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def spur_deck(lead, cycles, data, presets):
    """Detector, pump, filter and bias at the reference period, FB lead seconds after REF."""
    header, netlist = blocks.environment()
    pins = {"pdn": 0, "long": 0, "en": 1, "hold": 0, "holdb": 1}
    pins.update({f"t{bit}": level for bit, level in enumerate(blocks.bits(MID_CODE, 6))})
    stop = FIRST_EDGE + cycles * PERIOD + SPUR_MAX_STEP / 4
    clocks = "\n".join(decks.clock(name, f"{name}in", PERIOD, f"{name}source", EDGE, delay)
                       for name, delay in (("ref", FIRST_EDGE), ("fb", FIRST_EDGE + lead)))
    return f"""spur bench lead {lead * 1e12:.3f} ps
.include {header}
.include {netlist}
.options {OPTIONS}

{decks.supply(pins)}
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

{blocks.detector_and_pump(clocks, "pumpout")}

* a 0 V source reads the pump current into the filter
vsense pumpout vctrl 0
xlpf 0 vctrl hold holdb vhalf lpf

* v2i loads VCTRL as in the core; its outputs drive no ring
xv2i vdd 0 vctrl rbias sn sp v2i

{decks.wire_loads(WIRED_NETS)}
{ngspice.initial_conditions(presets)}
{decks.transient(TRACES, data, stop, TIME_STEP, SPUR_MAX_STEP)}"""


def run_detector(folder, name, lead, cycles, presets):
    data = Path(folder) / f"{name}.txt"
    ngspice.run(spur_deck(lead, cycles, data.name, presets), folder, name)
    table = measure.read_table(data, TRACES)
    data.unlink()
    return table


# ----------------------------------------------------------------------------
# Window figures
# ----------------------------------------------------------------------------
@dataclass
class Window:
    """Figures of the last WINDOW_CYCLES cycles of a run, each linear in the waveforms."""
    voltage: complex            # 250 MHz component of VCTRL, drift removed
    early: complex              # the same over the window's first half
    late: complex               # and over its second half
    current: complex            # 250 MHz component of the pump current
    change: float               # drift of VCTRL across the window
    residue: float              # net charge per cycle
    mean: float                 # mean VCTRL


def window(time, vctrl, current, first, count=WINDOW_CYCLES):
    """Window of count cycles from cycle first."""
    start = cycle_start(first)
    half = count // 2
    voltage, change = ripple(time, vctrl, start, PERIOD, count)
    early, _ = ripple(time, vctrl, start, PERIOD, half)
    late, _ = ripple(time, vctrl, start + half * PERIOD, PERIOD, count - half)
    return Window(voltage, early, late,
                  component(time, current, REFERENCE_FREQUENCY, start, start + count * PERIOD),
                  change, net_charge(time, current, start, PERIOD, count),
                  float(np.mean(period_means(time, vctrl, start, PERIOD, count))))


def mixed(low, high):
    """Window of a loop that alternates between the states of two runs with zero net charge.

    Each cycle's waveform is that of one run or the other, so the mean
    waveform, whose 250 MHz component is the spur, is their weighted mean
    with weights that cancel the net charge.
    """
    if not low.residue < 0 < high.residue:
        raise BenchError(f"the runs' net charges {low.residue * 1e15:+.4f} and {high.residue * 1e15:+.4f} fC "
                         "do not lie on either side of zero")
    weight = high.residue / (high.residue - low.residue)
    return Window(*(weight * getattr(low, name) + (1 - weight) * getattr(high, name)
                    for name in Window.__dataclass_fields__))


def charge_step(runs, gain):
    """(low run, high run) of a bracket narrower than the lead whose UP charge is RESIDUE_LIMIT.

    No lead between them can hold the net charge within BALANCED when
    neither end does, so the charge steps there. None without such a bracket.
    """
    below = [run for run in runs if run.charge < -BALANCED]
    above = [run for run in runs if run.charge > BALANCED]
    if not below or not above or any(abs(run.charge) <= BALANCED for run in runs):
        return None
    low, high = max(below, key=lambda run: run.lead), min(above, key=lambda run: run.lead)
    if low.lead < high.lead and (high.lead - low.lead) * gain <= RESIDUE_LIMIT:
        return low, high
    return None


def window_problems(halves, change, residue, difference):
    """Reasons the window is not steady or the two figures disagree, none when all is well."""
    found = []
    if not abs(halves) <= STEADY_DB:
        found.append(f"the window's halves differ by {halves:+.3f} dB")
    if not abs(change) <= DRIFT_LIMIT:
        found.append(f"VCTRL drifts {change * 1e6:+.2f} uV across the window")
    if not abs(residue) <= RESIDUE_LIMIT:
        found.append(f"the net charge is {residue * 1e15:+.4f} fC per cycle")
    if not abs(difference) <= AGREEMENT_DB:
        found.append(f"the voltage and current figures differ by {difference:+.2f} dB")
    return found


def cycle_start(cycle):
    """Start of reference cycle cycle (from 1), half a period before its REF edge."""
    return FIRST_EDGE + (cycle - 1) * PERIOD - PERIOD / 2


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def search(measure, decide, gain):
    """Runs at the balance: one whose net charge per cycle is within BALANCED, or the two ends of a step.

    measure(lead, full) gives the Run at a lead, of SPUR_CYCLES when full and
    BALANCE_CYCLES otherwise, and decide(lead) the arbiter's decision at the
    first REF edge. The net charge is close to a straight line in FB's lag on
    either side of the decision and rises there by about STEP. Only runs of
    SPUR_CYCLES are returned, so the spur is read from the run whose balance
    was judged.
    """
    runs, decisions, measured, probes = [], {}, [], []

    def run(lead, full):
        if any(other.lead == lead and other.table is not None for other in runs):
            raise BenchError(f"the balance search came back to {lead * 1e12:+.4f} ps")
        if len(measured) >= BALANCE_RUNS:
            raise BenchError(f"no balance within {BALANCED * 1e15:.4f} fC after {BALANCE_RUNS} runs")
        measured.append(lead)
        runs[:] = [other for other in runs if other.lead != lead]
        runs.append(measure(lead, full))
        rising(runs)
        decisions[lead] = runs[-1].late
        decision_bracket(decisions)

    def side(lead):
        early, late = decision_bracket(decisions)
        if early is not None and lead <= early:
            return False
        if late is not None and lead >= late:
            return True
        if len(probes) >= DECISION_RUNS:
            raise BenchError(f"the arbiter's decision is not bracketed after {DECISION_RUNS} runs")
        probes.append(lead)
        decisions[lead] = decide(lead)
        decision_bracket(decisions)
        return decisions[lead]

    run(FIRST_LEAD, False)
    while True:
        # balanced, or a step between two runs
        balanced = [each for each in runs if abs(each.charge) <= BALANCED]
        if balanced:
            best = min(balanced, key=lambda each: abs(each.charge))
            if best.table is not None:
                return [best]
            run(best.lead, True)
            continue
        step = charge_step(runs, gain)
        if step:
            short = [end for end in step if end.table is None]
            if not short:
                return list(step)
            run(short[0].lead, True)
            continue

        # a zero on its own side of the decision
        sides = sorted({each.late for each in runs},
                       key=lambda late: min(abs(each.charge) for each in runs if each.late == late))
        zeros = {late: zero_crossing(runs, late, gain) for late in sides}
        target = next((zeros[late] for late in sides if side(zeros[late]) == late), None)
        if target is not None:
            run(target, True)
            continue

        # The one side measured so far holds no zero, so the other side is
        # tried where its zero would lie one STEP away, unless the decision
        # falls between the two.
        if len(sides) == 1:
            late = sides[0]
            other = zeros[late] + (1 if late else -1) * STEP / (SLOPE * gain)
            if side(other) != late:
                run(other, False)
                continue

        # step: the decision bracketed to within RESIDUE_LIMIT of UP charge
        early, late = decision_bracket(decisions)
        while (late - early) * gain > RESIDUE_LIMIT:
            side(0.5 * (early + late))
            early, late = decision_bracket(decisions)
        ends = [lead for lead in (early, late)
                if not any(each.lead == lead and each.table is not None for each in runs)]
        if not ends:
            raise BenchError(f"no balance and no step between {early * 1e12:+.4f} and {late * 1e12:+.4f} ps")
        run(ends[0], True)


def logic_level(time, signal, at, vdd, what):
    """True for a high level at time at, False for a low one; fails in between."""
    level = float(np.interp(at, *_samples(time, signal, what)))
    if level <= 0.2 * vdd:
        return False
    if level >= 0.8 * vdd:
        return True
    raise BenchError(f"{what} is {level:.3f} V at {at * 1e9:.3f} ns, neither low nor high")


def balance(folder, presets, gain, vdd):
    """Runs of SPUR_CYCLES at the balance, from detector runs in folder."""
    counts, decided = {True: 0, False: 0}, []

    def measure(lead, full):
        counts[full] += 1
        cycles, name = (SPUR_CYCLES, "spur") if full else (BALANCE_CYCLES, "balance")
        table = run_detector(folder, f"{name}{counts[full]}", lead, cycles, presets)
        start = cycle_start(BALANCE_CYCLES - BALANCE_READ + 1)
        charge = net_charge(table["time"], table["i(vsense)"], start, PERIOD, BALANCE_READ)
        late = logic_level(table["time"], table["v(late)"], start + BALANCE_READ * PERIOD - PERIOD / 4, vdd,
                           "LATE")
        log(f"{name} run {counts[full]}: FB {lead * 1e12:+.4f} ps after REF, net charge {charge * 1e15:+.5f} fC "
            f"per cycle over cycles {BALANCE_CYCLES - BALANCE_READ + 1} to {BALANCE_CYCLES}, "
            f"LATE {'high' if late else 'low'}")
        return Run(lead, charge, late, table if full else None)

    def decide(lead):
        index = len(decided) + 1
        table = run_detector(folder, f"decision{index}", lead, DECISION_CYCLES, presets)
        late = logic_level(table["time"], table["v(late)"], FIRST_EDGE + PERIOD / 4, vdd, "LATE")
        log(f"decision run {index}: FB {lead * 1e12:+.4f} ps after REF, LATE {'high' if late else 'low'} "
            "after the first REF edge")
        decided.append(late)
        return late

    ends = search(measure, decide, gain)
    if len(ends) == 2:
        log(f"the net charge steps from {ends[0].charge * 1e15:+.4f} to {ends[1].charge * 1e15:+.4f} fC between "
            f"{ends[0].lead * 1e12:+.4f} and {ends[1].lead * 1e12:+.4f} ps, under the "
            f"{RESIDUE_LIMIT * 1e15:.3f} fC of UP charge apart, so both ends are mixed")
    return ends


def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)
    r1, c1, c2 = blocks.filter_at_corner()
    log(f"corner {os.environ.get('SIGNOFF_CORNER')}, VDD {vdd} V, lpf R1 {r1:.1f} Ohm, "
        f"C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")

    # ring at 6.0 GHz
    ring = blocks.Ring(folder / "ring", vdd)
    band = blocks.band_search(ring.at_vhalf, TARGET)
    lock, kappa = ring.lock_point(band, TARGET)
    kvco = kappa * TARGET
    log(f"band {band}, lock VCTRL {lock:.5f} V, kappa {kappa:.4f} /V, Kvco {kvco / 1e9:.4f} GHz/V, "
        f"ring runs {cpu_seconds():.1f} s of ngspice CPU")

    # pump current and presets at the lock voltage
    (current_up, current_down), = blocks.pump_currents(folder / "pump", [(lock, MID_CODE)]).values()
    log(f"pump at {lock:.5f} V, code {MID_CODE}: Iup {current_up * 1e6:.2f} uA, Idn {current_down * 1e6:.2f} uA")
    presets = blocks.bias_point(folder / "bias", header, netlist, lock, enable=1)
    presets.update(dict.fromkeys(("vctrl", "pumpout", "xlpf.zero"), lock))

    # FB where the net charge per cycle is zero
    before = cpu_seconds()
    ends = balance(folder, presets, current_up, vdd)
    leads = [end.lead for end in ends]
    log(f"balance search {cpu_seconds() - before:.1f} s of ngspice CPU")

    # spur windows of the runs at the balance
    first = SPUR_CYCLES - WINDOW_CYCLES + 1
    log(f"window: cycles {first} to {SPUR_CYCLES}, each from half a period before its REF edge "
        f"({cycle_start(first) * 1e9:.3f} to {cycle_start(SPUR_CYCLES + 1) * 1e9:.3f} ns); steady when its "
        f"halves agree within {STEADY_DB} dB, VCTRL drifts at most {DRIFT_LIMIT * 1e6:.0f} uV across it "
        f"and the net charge is at most {RESIDUE_LIMIT * 1e15:.3f} fC per cycle")
    impedance = filter_impedance(r1, c1, c2, REFERENCE_FREQUENCY)
    windows, failed = [], []
    for index, run in enumerate(ends):
        name = "spur" if len(ends) == 1 else ("spur_low", "spur_high")[index]
        log(f"{name}: FB {run.lead * 1e12:+.4f} ps after REF")
        time, vctrl, current = run.table["time"], run.table["v(vctrl)"], run.table["i(vsense)"]
        for cycle in range(2, SPUR_CYCLES + 1):
            each = component(time, vctrl, REFERENCE_FREQUENCY, cycle_start(cycle), cycle_start(cycle + 1))
            log(f"cycle {cycle:2d}: 250 MHz component of VCTRL {abs(each) * 1e6:8.4f} uV, mean "
                f"{period_means(time, vctrl, cycle_start(cycle), PERIOD, 1)[0]:.6f} V")
        windows.append(window(time, vctrl, current, first))
        end = windows[-1]
        log(f"{name}: ripple {abs(end.voltage) * 1e6:.4f} uV, from the current "
            f"{abs(end.current * impedance) * 1e6:.4f} uV, net charge {end.residue * 1e15:+.5f} fC per cycle, "
            f"drift {end.change * 1e6:+.3f} uV")
        if len(ends) == 2:
            halves = 20 * math.log10(abs(end.late) / abs(end.early))
            if not abs(halves) <= STEADY_DB:
                failed.append(f"the halves of the {name} window differ by {halves:+.3f} dB")

    # The residue's share is bounded by the ripple of its charge as an impulse
    # each cycle, which the bound adds to the measured ripple. Mixed ends have
    # no residue, but each end stands up to RESIDUE_LIMIT of UP charge from
    # the step.
    if len(windows) == 1:
        result, share = windows[0], 2 * abs(windows[0].residue) / PERIOD * abs(impedance)
    else:
        result, share = mixed(*windows), 2 * RESIDUE_LIMIT / PERIOD * abs(impedance)
    halves = 20 * math.log10(abs(result.late) / abs(result.early))
    figures = {
        "ref_spur_dbc": spur_dbc(kvco, abs(result.voltage)),
        "ref_spur_current_dbc": spur_dbc(kvco, abs(result.current * impedance)),
        "ref_spur_bound_dbc": spur_dbc(kvco, abs(result.voltage) + share),
        "ripple_uv": 1e6 * abs(result.voltage),
        "ripple_from_current_uv": 1e6 * abs(result.current * impedance),
        "pump_component_na": 1e9 * abs(result.current),
        "filter_impedance_ohm": abs(impedance),
        "kvco_ghz_per_v": kvco / 1e9,
        "kappa_per_v": kappa,
        "band": band,
        "lock_vctrl_v": lock,
        "window_vctrl_v": result.mean,
        "fb_lead_ps": 1e12 * sum(leads) / len(leads),
        "fb_lead_span_ps": 1e12 * (leads[-1] - leads[0]),
        "spur_runs": len(leads),
        "residue_fc": 1e15 * result.residue,
        "residue_ripple_uv": 1e6 * share,
        "drift_uv": 1e6 * result.change,
        "halves_db": halves,
        "iup_ua": 1e6 * current_up,
        "idn_ua": 1e6 * current_down,
    }
    if len(windows) == 2:
        figures["ref_spur_low_dbc"] = spur_dbc(kvco, abs(windows[0].voltage))
        figures["ref_spur_high_dbc"] = spur_dbc(kvco, abs(windows[1].voltage))
        figures["charge_step_fc"] = 1e15 * (windows[1].residue - windows[0].residue)
    figures["ngspice_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # steady window and agreement
    failed += window_problems(halves, result.change, result.residue,
                              figures["ref_spur_dbc"] - figures["ref_spur_current_dbc"])
    if failed:
        raise BenchError("; ".join(failed))

if __name__ == "__main__":
    bench.run(main, "spur bench failed")
