#!/usr/bin/env python3
# ============================================================================
# loop.py    Closed-loop lock bench on the transistor core
# ============================================================================
"""Lock of the whole core at 6.0 GHz from the preset state.

The open loop is measured first at the corner, on the same core with the
pump disabled and VCTRL forced: a search over BAND at 0.35 V, then the lock
voltage of the chosen band and the ring's gain around it. The closed loop
then starts with both filter nodes 1% above that voltage, mid trim and FB 20
degrees late at the first counted REF edge, and runs 48 reference cycles.
The loop model then runs from the start the transistors saw.

BLENDT_BEHAVIOURAL may name cells (comma separated) whose behavioural views
in benches/behavioural replace their transistors. Sign-off never sets it.
"""

import importlib.util
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blendt import bench, decks, measure, ngspice  # noqa: E402
from blendt.bench import BenchError, log  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
REFERENCE_PERIOD = 4e-9
DIVIDE_RATIO = 24
TARGET_FREQUENCY = DIVIDE_RATIO / REFERENCE_PERIOD
CYCLES = 48
SETTLED_CYCLES = (41, 48)
RATIO_TOLERANCE_PCT = 0.05
PHASE_STEP_DEG = 20.0
VCTRL_OFFSET = 0.01
LOCK_WINDOW = 40e-12
LOCK_RUN = 8
HOLD_VOLTAGE = 0.35
BANDS = 32
MID_TRIM = 32
DIVIDE_SELECT = (0, 1)          # S0, S1 for N = 24
MAX_STEP = 2.0e-12              # 0.1 ps of static error from 1.5 ps, a quarter fewer points
FIRST_SETTLE = 0.8e-9           # first step of an open-loop run, from the presets
STEP_SETTLE = 0.2e-9            # after a VCTRL step
WINDOW = 0.8e-9                 # band search
GAIN_WINDOW = 1.2e-9            # lock voltage and kappa: 0.8 ns moved kappa 0.5%
WINDOW_EDGES = 3
GAIN_GUESS = 1.3                # centre of kappa's 1.04 to 1.56 /V
REFINE_STEP = 0.002
LOCK_PAIRS = 3
EDGE = 20e-12
PROBE_EDGE = 0.5e-9
START_UP = 20e-9                # PBIAS from its operating point: within 1 mV in about 15 ns
BIAS_SETTLED = 1e-3             # PBIAS from its operating point at the first counted REF edge
TIMING_STOP = 14e-9             # four FB edges after the probe edge
PERIOD_SETTLED = 2e-12          # between the timing run's last two FB periods
CLEARING_DELAY = 2e-9
CLEARING_WIDTH = 0.6e-9
ENABLE_DELAY = 1.0e-9

BEHAVIOURAL = ROOT / "benches" / "behavioural"
CORE = ROOT / "spice" / "blendt_core.sp"
MODEL_BENCH = ROOT / "benches" / "model.py"
CORE_PINS = ("vdd 0 refin clkout refclk fbclk late b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 "
             "s0 s1 hold holdb pumpen long pdn vctrl").split()
SAVED = ["v(refclk)", "v(fbclk)", "v(clkout)", "v(vctrl)", "i(vdd)"]


# ----------------------------------------------------------------------------
# Netlist of the cells
# ----------------------------------------------------------------------------
def subcircuits(text):
    """{name: text} of every .subckt block in a netlist."""
    found, current, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f".subckt {current} has no .ends before .subckt {words[1]}")
            current, lines = words[1].lower(), [line]
        elif current is not None:
            lines.append(line)
            if keyword == ".ends":
                found[current] = "\n".join(lines)
                current = None
    if current is not None:
        raise BenchError(f".subckt {current} has no .ends")
    return found


def cells_file(folder, netlist, behavioural):
    """The cells' netlist with the named cells replaced by their behavioural views."""
    text = Path(netlist).read_text()
    if not behavioural:
        return Path(netlist)
    blocks = subcircuits(text)
    parts = ["* cells, some behavioural", f'.include "{BEHAVIOURAL / "digital.sp"}"']
    for name in behavioural:
        view = BEHAVIOURAL / f"{name}.sp"
        if not view.is_file():
            raise BenchError(f"no behavioural view of {name}")
        parts.append(f'.include "{view}"')
    parts += [block for name, block in blocks.items() if name not in behavioural]
    path = Path(folder) / "cells_mixed.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


# ----------------------------------------------------------------------------
# Filter nodes
# ----------------------------------------------------------------------------
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12))


def statements(text):
    """Netlist lines in lower case with continuations joined and comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def leading_value(text):
    """Number at the head of a value such as {36p*cap_scale}; None when there is none."""
    match = re.match(r"\{?\s*([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text)
    if not match:
        return None
    number, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    return number


def filter_node(cells_text, core_text):
    """ngspice name of C1's node: the lpf cell's largest capacitor, at its end away from VSS."""
    blocks = subcircuits(cells_text)
    if "lpf" not in blocks:
        raise BenchError("the cells' netlist has no lpf subcircuit")
    lines = statements(blocks["lpf"])
    capacitors = []
    for line in lines[1:]:
        words = line.split()
        if words[0].startswith("c") and len(words) >= 4:
            value = leading_value(words[3])
            if value is not None:
                capacitors.append((value, words[1], words[2]))
    if not capacitors:
        raise BenchError("the lpf cell has no capacitor with a numeric value")

    instance, to_node = core_instance(cells_text, core_text, "lpf")
    _, first, second = max(capacitors)
    ends = [node for node in (first, second) if to_node.get(node) != "0"]
    if len(ends) != 1:
        raise BenchError(f"the lpf cell's largest capacitor ({first}, {second}) has no single end on VSS")
    node = ends[0]
    return to_node.get(node, f"xcore.{instance}.{node}")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def pin_drivers(band, trim, pump_enable):
    """Static control pins, each from its own level through 1 kOhm."""
    if not (0 <= band < BANDS and 0 <= trim < 64):
        raise BenchError(f"band {band} or trim {trim} is out of range")
    levels = {}
    for index, bit in enumerate(bits(band, 5)):
        levels[f"b{index}"] = bit
    for index, bit in enumerate(bits(trim, 6)):
        levels[f"t{index}"] = bit
    levels["s0"], levels["s1"] = DIVIDE_SELECT
    levels.update(hold=0, holdb=1, long=0, pdn=0)

    # PUMPEN is 0, 1, or the time at which it rises
    if pump_enable in (0, 1):
        levels["pumpen"] = pump_enable
    else:
        levels["pumpen"] = f"pwl(0 0 {pump_enable:.6e} 0 {pump_enable + EDGE:.6e} {{vdd}})"
    return decks.static_pins(levels)


def deck(title, cells, band, trim, pump_enable, stimulus, stop, data, initial="", saved=SAVED):
    header = ngspice.environment_header()
    saved = decks.joined(saved)
    return f"""{title}
{header}
.include "{cells}"
.include "{CORE}"

vdd vdd 0 {{vdd}}
xcore {" ".join(CORE_PINS[:15])}
+ {" ".join(CORE_PINS[15:])} blendt_core
cload clkout 0 20f
{pin_drivers(band, trim, pump_enable)}
{stimulus}
{initial}
* The run starts from the presets with every other node at 0 V (uic),
* because the operating point of the dynamic nodes and of the bank's
* floating capacitor plates is singular.
.options method=trap
.save {saved}
.{decks.tran("1p", stop, MAX_STEP, initial=True)}
{decks.written_run(saved, data)}"""


def reference_source(edges=(), short=None):
    """REFIN through 200 Ohm with 20 ps edges: a pulse at each rising edge.

    Pulses are half a reference period wide, except the one starting at
    `short`, which is CLEARING_WIDTH wide.
    """
    if not edges:
        return decks.driver("ref", "refin", "0", decks.CLOCK_RESISTANCE, "refsource")
    if any(later < earlier + REFERENCE_PERIOD / 2 + EDGE for earlier, later in zip(edges, edges[1:])
           if earlier != short) or any(later < earlier + CLEARING_WIDTH + EDGE
                                       for earlier, later in zip(edges, edges[1:]) if earlier == short):
        raise BenchError("reference edges out of order or overlapping")
    widths = [CLEARING_WIDTH if edge == short else REFERENCE_PERIOD / 2 for edge in edges]
    return decks.driver("ref", "refin", f"pwl({decks.pulses(edges, widths, EDGE)})", decks.CLOCK_RESISTANCE,
                        "refsource")


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------
class OpenLoop:
    def __init__(self, folder, cells, presets=None):
        self.folder, self.cells, self.runs = Path(folder), cells, 0
        self.kappa = None
        self.initial = ngspice.initial_conditions(presets) if presets else ""

    def frequencies(self, band, voltages, window=WINDOW):
        """Ring frequency at each forced VCTRL, from CLKOUT after each step settles.

        A run with fewer than WINDOW_EDGES rising edges in a window is run
        once more with every window twice as long.
        """
        for window in (window, 2 * window):
            result = self.attempt(band, voltages, window)
            if result is not None:
                log(f"open loop band {band}: " + ", ".join(
                    f"{voltage:.4f} V {frequency / 1e9:.4f} GHz" for voltage, frequency in zip(voltages, result)))
                return result
        raise BenchError(f"band {band}: fewer than {WINDOW_EDGES} CLKOUT edges in a {window * 1e9:.1f} ns window")

    def attempt(self, band, voltages, window):
        """Frequencies of one run with the given window, or None where a window holds too few edges."""
        self.runs += 1
        name = f"open{self.runs:02d}"
        points, edges, start = [], [], 0.0
        for index, voltage in enumerate(voltages):
            settle = FIRST_SETTLE if index == 0 else STEP_SETTLE
            stop = start + settle + window
            points += [f"{start:.6e} {voltage:.6f}", f"{stop - 1e-12:.6e} {voltage:.6f}"]
            edges.append((start + settle, stop))
            start = stop
        stimulus = (reference_source() + "\n"
                    + f"vforce vctrl 0 pwl({' '.join(points)})")
        data = self.folder / f"{name}.dat"
        text = deck(f"loop bench open loop {name}", self.cells, band, MID_TRIM, 0, stimulus,
                    start, data, self.initial)
        ngspice.run(text, self.folder, name)
        table = measure.read_table(data, ["v(clkout)"])
        time, clock, level = table["time"], table["v(clkout)"], vdd() / 2
        if any(measure.crossings(time, clock, level, "rise", low, high).size < WINDOW_EDGES for low, high in edges):
            log(f"{name}: fewer than {WINDOW_EDGES} CLKOUT edges in a {window * 1e9:.1f} ns window")
            return None
        return [measure.frequency(time, clock, level, low, high) for low, high in edges]

    def band_search(self):
        """Bisection over BAND at the hold voltage; the nearer to 6.0 GHz of the last two codes is kept.

        As in the logic's search, the end codes are not run first. With the
        frequency falling as the code rises, the bisection ends on the same
        pair of codes as a search that starts from the ends.
        """
        measured = {}

        def at(band):
            if band not in measured:
                measured[band] = self.frequencies(band, [HOLD_VOLTAGE])[0]
            return measured[band]

        fast, slow = 0, BANDS - 1
        while slow - fast > 1:
            middle = (fast + slow) // 2
            if at(middle) >= TARGET_FREQUENCY:
                fast = middle
            else:
                slow = middle
        return min((fast, slow), key=lambda band: abs(at(band) - TARGET_FREQUENCY)), measured

    def lock_voltage(self, band, held):
        """VCTRL for 6.0 GHz on the band from narrow pairs of steps.

        The first pair is centred where GAIN_GUESS puts 6.0 GHz from `held`,
        the band's frequency at the hold voltage. The last pair also gives
        the ring's gain at the lock point (kappa).
        """
        estimate = HOLD_VOLTAGE + math.log(TARGET_FREQUENCY / held) / GAIN_GUESS
        for _ in range(LOCK_PAIRS):
            narrow = [estimate - REFINE_STEP, estimate + REFINE_STEP]
            measured = self.frequencies(band, narrow, GAIN_WINDOW)
            estimate = interpolate(narrow, measured)
            self.kappa = measure.kappa(measured[0], measured[1], narrow[0], narrow[1])
            if abs(estimate - sum(narrow) / 2) < REFINE_STEP:
                return estimate
        raise BenchError(f"the lock voltage of band {band} did not settle near {estimate:.4f} V")


def interpolate(voltages, frequencies):
    """VCTRL at the target from log frequency, linear between the nearest two points."""
    if len(voltages) != len(frequencies) or len(voltages) < 2:
        raise BenchError("interpolation needs one frequency per voltage, two or more")
    pairs = sorted(zip(voltages, frequencies))
    if any(f2 <= f1 for (_, f1), (_, f2) in zip(pairs, pairs[1:])):
        raise BenchError("the frequency does not rise with VCTRL")
    logs = [(voltage, math.log(frequency)) for voltage, frequency in pairs]
    goal = math.log(TARGET_FREQUENCY)
    for (v1, l1), (v2, l2) in zip(logs, logs[1:]):
        if l2 == l1:
            continue
        if min(l1, l2) <= goal <= max(l1, l2) or (v1, l1) == logs[0] and goal < min(l1, l2) \
                or (v2, l2) == logs[-1] and goal > max(l1, l2):
            return v1 + (goal - l1) * (v2 - v1) / (l2 - l1)
    raise BenchError("the frequency does not rise with VCTRL")


# ----------------------------------------------------------------------------
# Bias start
# ----------------------------------------------------------------------------
def model_bench():
    """The model bench's module, which holds the block decks."""
    if not MODEL_BENCH.is_file():
        raise BenchError(f"{MODEL_BENCH.name} is not in benches/, so the loop model cannot run")
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    blocks = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(blocks)
    return blocks


def core_instance(cells_text, core_text, cell):
    """(instance name, {port in lower case: bench or core node}) of the core's one instance of cell."""
    blocks = subcircuits(cells_text)
    if cell not in blocks:
        raise BenchError(f"the cells' netlist has no {cell} subcircuit")
    ports = statements(blocks[cell])[0].split()[2:]
    core = statements(core_text)
    header = next((line.split() for line in core if line.startswith(".subckt blendt_core")), None)
    instances = [line.split() for line in core if line.startswith("x") and line.split()[-1] == cell]
    if header is None or len(instances) != 1:
        raise BenchError(f"the core netlist needs one blendt_core subcircuit holding one {cell} instance")
    nets = instances[0][1:-1]
    if len(nets) != len(ports):
        raise BenchError(f"{instances[0][0]} has {len(nets)} nets, the {cell} cell {len(ports)} ports")
    if len(header) - 2 != len(CORE_PINS):
        raise BenchError(f"blendt_core has {len(header) - 2} ports, the bench wires {len(CORE_PINS)}")
    to_bench = dict(zip(header[2:], CORE_PINS))
    return instances[0][0], {port: to_bench.get(net, f"xcore.{net}") for port, net in zip(ports, nets)}


def bias_presets(folder, cells, vctrl):
    """Bias and pump nodes of the core at their operating point with the pump off.

    Returns ({node: volts} in the core's names, PBIAS's node). The model
    bench's operating point names bias's instance xb, cp's xc and their
    shared nets by bias's ports.
    """
    text, core = Path(cells).read_text(), CORE.read_text()
    blocks = model_bench()
    header, _ = blocks.environment()
    levels = blocks.bias_point(Path(folder) / "bias", header, str(Path(cells).resolve()), vctrl, enable=0)
    bias_name, bias_ports = core_instance(text, core, "bias")
    pump_name, _ = core_instance(text, core, "cp")
    nets = bias_ports
    presets = {}
    for node, value in levels.items():
        if node.startswith("xb."):
            presets[f"xcore.{bias_name}.{node[3:]}"] = value
        elif node.startswith("xc."):
            presets[f"xcore.{pump_name}.{node[3:]}"] = value
        elif node in nets:
            presets[nets[node]] = value
        else:
            raise BenchError(f"the bias operating point has node {node}, which is no port of bias")
    if "pbias" not in nets or nets["pbias"] not in presets:
        raise BenchError("the bias cell has no PBIAS port")
    return presets, nets["pbias"]


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
@dataclass
class ClosedRun:
    lock_cycle: int
    static: float | None           # signed mean of t(FB) - t(REF) over cycles 41 to 48
    power: float | None
    clkout_error_pct: float | None
    start: dict                    # volts above the lock value at the first counted REF edge
    errors: np.ndarray             # t(FB) - t(REF) of the nearest FB edge, cycles 1 to 48
    problems: list = field(default_factory=list)


def closed_loop(folder, cells, band, lock, node, bias=None, probe=None):
    """Start-up with the pump off, then 48 reference cycles from the preset state.

    Every node but the presets starts at 0 V, so the bias and the dividers
    need a few nanoseconds, and the detector may come up in any state. The
    pump stays disabled while two FB edges without REF leave the detector
    with DN set and a clearing REF edge resets it. REF then resumes 20
    degrees ahead of the next FB edge, just after the pump is enabled.
    `node` is C1's node; it and VCTRL are preset so that both stand 1% above
    `lock` when the first counted REF edge arrives. `bias` presets the bias
    and pump nodes at their operating point; `probe`, PBIAS's node, must then
    stand within BIAS_SETTLED of its preset at that edge.
    """
    folder = Path(folder)
    target = lock * (1 + VCTRL_OFFSET)
    nodes = list(dict.fromkeys(["vctrl", node]))
    probes = [f"v({name})" for name in nodes]
    level = vdd() / 2

    # feedback timing and filter drift with the pump off
    bias = dict(bias or {})
    if probe is not None and probe not in bias:
        raise BenchError(f"PBIAS's node {probe} has no preset")
    timing = folder / "timing.dat"
    text = deck("loop bench timing", cells, band, MID_TRIM, 0, reference_source([PROBE_EDGE]), TIMING_STOP,
                timing, ngspice.initial_conditions({name: target for name in nodes} | bias),
                ["v(refclk)", "v(fbclk)"] + probes)
    ngspice.run(text, folder, "timing")
    table = measure.read_table(timing, ["v(refclk)", "v(fbclk)"] + probes)
    buffer_delay = measure.crossings(table["time"], table["v(refclk)"], level)[0] - (PROBE_EDGE + EDGE / 2)
    measured = measure.crossings(table["time"], table["v(fbclk)"], level)
    feedback, known = feedback_edges(measured)
    first = next(index for index, edge in enumerate(feedback) if edge >= START_UP and index >= 2)
    late = PHASE_STEP_DEG / 360 * REFERENCE_PERIOD
    clearing = feedback[first - 1] + CLEARING_DELAY
    first_edge = feedback[first] - late - buffer_delay - EDGE / 2
    enable = clearing + ENABLE_DELAY
    if not clearing + CLEARING_WIDTH < enable < first_edge - 0.2e-9:
        raise BenchError(f"the FB period {1e9 * (feedback[first] - feedback[first - 1]):.3f} ns leaves no room "
                         "for the clearing edge and the pump enable")
    log(f"refbuf delay {buffer_delay * 1e12:.2f} ps, FB edges "
        + ", ".join(f"{edge * 1e9:.4f}" for edge in feedback[:known]) + " ns, then "
        + ", ".join(f"{edge * 1e9:.4f}" for edge in feedback[known:]) + " ns at the last period")
    log(f"clearing REF edge {clearing * 1e9:.4f} ns, pump enabled {enable * 1e9:.4f} ns, "
        f"first REFIN edge {first_edge * 1e9:.4f} ns for FB at {feedback[first] * 1e9:.4f} ns")

    # Each preset is moved against its own drift, read at the phase of the
    # first REF edge in the last FB period of the timing run, so that the
    # start state holds when the loop closes rather than at time 0.
    arrival = feedback[known - 1] - late
    presets = {}
    for name, column in zip(nodes, probes):
        drift = float(np.interp(arrival, table["time"], table[column])) - target
        presets[name] = target - drift
        log(f"v({name}) drifts {drift * 1e3:+.3f} mV by {arrival * 1e9:.3f} ns with the pump off, "
            f"preset {presets[name]:.6f} V")

    # 48 reference cycles
    data = folder / "closed.dat"
    watched = [f"v({probe})"] if probe is not None else []
    saved = SAVED + [column for column in probes + watched if column not in SAVED]
    edges = [PROBE_EDGE, clearing] + [first_edge + cycle * REFERENCE_PERIOD for cycle in range(CYCLES + 1)]
    stop = edges[-1] + 0.3e-9
    text = deck("loop bench closed loop", cells, band, MID_TRIM, enable, reference_source(edges, clearing),
                stop, data, ngspice.initial_conditions(presets | bias), saved)
    ngspice.run(text, folder, "closed")
    table = measure.read_table(data, saved)
    time = table["time"]
    reference = [edge for edge in measure.crossings(time, table["v(refclk)"], level) if edge > first_edge]
    feedback = measure.crossings(time, table["v(fbclk)"], level)
    if len(reference) < CYCLES + 1:
        raise BenchError(f"only {len(reference)} reference edges in the closed-loop run")
    if probe is not None:
        error = float(np.interp(reference[0], time, table[f"v({probe})"])) - bias[probe]
        log(f"v({probe}) is {error * 1e3:+.3f} mV from its operating point at the first REF edge "
            f"({reference[0] * 1e9:.4f} ns)")
        if abs(error) > BIAS_SETTLED:
            raise BenchError(f"PBIAS is {error * 1e3:+.3f} mV from its operating point at the first counted "
                             f"REF edge, beyond {BIAS_SETTLED * 1e3:.1f} mV: the start-up is too short")
    return closed_figures(table, reference, feedback, lock, nodes)


def feedback_edges(measured):
    """FB edges after the probe edge, continued at the last period until one reaches START_UP.

    Returns the edges and how many of them were measured. With the pump off
    the period settles within a picosecond after the first FB period, so the
    timing run stops after four edges and its last two periods must agree
    within PERIOD_SETTLED.
    """
    edges = [float(edge) for edge in measured if edge > PROBE_EDGE + 0.2e-9]
    if len(edges) < 4:
        raise BenchError(f"{len(edges)} FB edges after the probe edge in the timing run, need 4")
    earlier, period = edges[-2] - edges[-3], edges[-1] - edges[-2]
    if abs(period - earlier) > PERIOD_SETTLED:
        raise BenchError(f"the FB period moved from {earlier * 1e9:.4f} to {period * 1e9:.4f} ns at the end "
                         "of the timing run")
    known = len(edges)
    while edges[-1] < START_UP:
        edges.append(edges[-1] + period)
    return edges, known


def closed_figures(table, reference, feedback, lock, nodes):
    """Figures of the closed-loop run; what cannot be measured goes to problems."""
    time, level = table["time"], vdd() / 2
    problems = []

    # start state at the first counted REF edge
    start = {name: float(np.interp(reference[0], time, table[f"v({name})"])) - lock for name in nodes}
    for name, offset in start.items():
        log(f"v({name}) at the first REF edge ({reference[0] * 1e9:.4f} ns): {lock + offset:.6f} V, "
            f"{100 * offset / lock:+.4f}% from lock")

    # per-cycle errors and counted cycles
    nearest = measure.phase_errors(reference[:CYCLES], feedback)
    counted = measure.counted_phase_errors(reference[:CYCLES], feedback)
    for cycle, (error, kept) in enumerate(zip(nearest, counted), start=1):
        note = "" if math.isfinite(kept) else "  not counted"
        log(f"cycle {cycle:2d}  t(FB) - t(REF) = {error * 1e12:8.2f} ps{note}")
    lock_cycle = measure.lock_cycle(counted, LOCK_WINDOW, LOCK_RUN, CYCLES)

    # ratio over the settled cycles
    first, last = SETTLED_CYCLES
    window = (reference[first - 1], reference[last])
    clkout_error_pct = None
    try:
        clkout = measure.frequency(time, table["v(clkout)"], level, *window)
        clkout_error_pct = 100 * (clkout / TARGET_FREQUENCY - 1)
        log(f"CLKOUT {clkout / 1e9:.6f} GHz over cycles {first} to {last}")
    except measure.MeasureError as error:
        problems.append(f"CLKOUT frequency: {error}")
    if clkout_error_pct is None or abs(clkout_error_pct) > RATIO_TOLERANCE_PCT:
        if lock_cycle != 99:
            log(f"lock at cycle {lock_cycle} rejected: CLKOUT is not {DIVIDE_RATIO} x 250 MHz "
                f"within {RATIO_TOLERANCE_PCT}%")
        lock_cycle = 99

    static = power = None
    try:
        static = measure.mean_phase_error(nearest, first, last)
    except measure.MeasureError as error:
        problems.append(f"static phase error: {error}")
    try:
        power = measure.mean_power(time, table["i(vdd)"], vdd(), *window)
    except measure.MeasureError as error:
        problems.append(f"power: {error}")
    return ClosedRun(lock_cycle, static, power, clkout_error_pct, start, nearest, problems)


# ----------------------------------------------------------------------------
# Loop model on the same start
# ----------------------------------------------------------------------------
def model_run(folder, lock, kvco, run):
    """Model errors from the transistors' start, and the figures that compare them."""
    blocks = model_bench()
    from blendt import model

    loop = blocks.block_parameters(Path(folder) / "model", vdd(), DIVIDE_RATIO, lock, kvco)
    log(f"model parameters: {loop}")

    # charge-weighted offset of the two filter nodes
    vctrl = run.start["vctrl"]
    zero = next((offset for name, offset in run.start.items() if name != "vctrl"), vctrl)
    offset = (loop.c1 * zero + loop.c2 * vctrl) / (loop.c1 + loop.c2)
    fb_late = float(run.errors[0])
    if not math.isfinite(fb_late):
        raise BenchError("the transistor run has no FB edge near its first REF edge")
    log(f"model start: FB {fb_late * 1e12:.2f} ps late, filter {offset * 1e3:+.3f} mV from lock")

    errors = np.asarray(model.transient(loop, fb_late, offset, cycles=CYCLES), dtype=float)
    if errors.shape != (CYCLES,):
        raise BenchError(f"the model gave {errors.size} cycles, not {CYCLES}")
    for cycle, (simulated, measured) in enumerate(zip(errors, run.errors), start=1):
        log(f"cycle {cycle:2d}  model {simulated * 1e12:8.2f} ps  transistors {measured * 1e12:8.2f} ps")
    step = PHASE_STEP_DEG / 360 * REFERENCE_PERIOD
    return {
        "model_error_pct": measure.model_error_pct(errors, run.errors, step, 1, CYCLES),
        "model_lock_cycle": measure.lock_cycle(errors, LOCK_WINDOW, LOCK_RUN, CYCLES),
        "model_static": measure.mean_phase_error(errors, *SETTLED_CYCLES),
    }


def vdd():
    return ngspice.supply_voltage(BenchError)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [name.strip().lower() for name in os.environ.get("BLENDT_BEHAVIOURAL", "").split(",")
                   if name.strip()]
    netlist = ngspice.netlist_path()
    cells = cells_file(folder, netlist, behavioural)
    node = filter_node(Path(cells).read_text(), CORE.read_text())
    log(f"corner {os.environ.get('SIGNOFF_CORNER')}, behavioural views: {', '.join(behavioural) or 'none'}, "
        f"C1's node {node}")

    # The open-loop runs start from the bias at its operating point, because
    # from 0 V the bias, RBIAS and the V-to-I took 1.6 ns to start the ring on
    # band 31 at ff, -40 C, 0.735 V with passives 1.2, past the first settle.
    held, _ = bias_presets(folder, cells, HOLD_VOLTAGE)
    opened = OpenLoop(folder, cells, held)
    band, measured = opened.band_search()
    log("band search at 0.35 V: " + ", ".join(
        f"{code}: {frequency / 1e9:.3f} GHz" for code, frequency in sorted(measured.items())))
    lock = opened.lock_voltage(band, measured[band])
    kvco = opened.kappa * TARGET_FREQUENCY
    log(f"band {band}, lock VCTRL {lock:.5f} V, kappa {opened.kappa:.4f} /V, Kvco {kvco / 1e9:.4f} GHz/V")

    bias, probe = bias_presets(folder, cells, lock * (1 + VCTRL_OFFSET))
    log(f"bias and pump nodes preset from their operating point: {len(bias)} nodes, "
        f"v({probe}) = {bias[probe]:.6f} V")
    run = closed_loop(folder, cells, band, lock, node, bias, probe)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {lock:.5f}")
    print(f"kappa_per_v = {opened.kappa:.4f}")
    print(f"vctrl_start_offset_pct = {100 * run.start['vctrl'] / lock:.4f}")
    print(f"lock_cycle = {run.lock_cycle}")
    if run.static is not None:
        print(f"static_phase_error_ps = {abs(run.static) * 1e12:.3f}")
        print(f"static_phase_error_signed_ps = {run.static * 1e12:.3f}")
    if run.clkout_error_pct is not None:
        print(f"clkout_error_pct = {run.clkout_error_pct:.5f}")
    if run.power is not None:
        print(f"power_mw = {run.power * 1e3:.4f}")
    failed = list(run.problems)

    try:
        compared = model_run(folder, lock, kvco, run)
        print(f"model_error_pct = {compared['model_error_pct']:.2f}")
        print(f"model_lock_cycle = {compared['model_lock_cycle']}")
        print(f"model_static_phase_error_ps = {abs(compared['model_static']) * 1e12:.3f}")
        print(f"model_static_phase_error_signed_ps = {compared['model_static'] * 1e12:.3f}")
    except Exception as error:      # any failure of the model part fails the bench
        failed.append(f"model: {type(error).__name__}: {error}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if failed:
        raise BenchError("; ".join(failed))


if __name__ == "__main__":
    bench.run(main, "loop bench failed")
