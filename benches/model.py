#!/usr/bin/env python3
# ============================================================================
# model.py    Block measurements and the loop model at one corner
# ============================================================================
"""Loop bandwidth, phase margin, Icp*R1 and area from the model.

Every model parameter comes from block simulations in the same run at the
corner: the ring's band and lock point for 4.0, 5.0 and 6.0 GHz, the pump
currents at each lock voltage, the detector's reset width with the pump's
net charge on coincident edges, and the divider's delay. R1, C1 and C2 are
read from the netlisted lpf cell.
"""

import dataclasses
import functools
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blendt import bench, decks, measure, ngspice  # noqa: E402
from blendt import model  # noqa: E402
from blendt.bench import BenchError, log  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
REFERENCE_FREQUENCY = 250e6
RATIOS = ((16, 0, 0), (20, 1, 0), (24, 0, 1))     # N, S0, S1
TRANSIENT_RATIO = 24
BANDS = 32
MID_CODE = 32
SEARCH_STEPS = 6

CYCLES = 4                      # ring periods measured at each step
START = 0.3e-9
SETTLE = 0.12e-9
PERIOD_MARGIN = 1.3
FASTEST_PERIOD = 1 / 10.7e9     # band 0 and band 31 at tt, to plan the first runs
SLOWEST_PERIOD = 1 / 2.9e9
LOCK_STEP = 0.015
GAIN_GUESS = 1.3
RETRIES = 1

PUMP_POINTS = (0.27, 0.35, 0.43)
TRIM_CODES = (0, 31, 32, 33, 63)

# every node starts at rest: bias and pump at their operating point
# (bias_point), refbufs, detector and arbiter from a short run of their own
IDLE_RUN = 1e-9
IDLE_CLEARING = 0.1e-9
IDLE_WRITTEN = 20e-12                            # end of the idle run kept in its raw file
DETECTOR_SETTLE = 1.2e-9                         # first event, 1 ns after the clearing pair
DETECTOR_SPACING = 4e-9                          # the reference period
DETECTOR_LEADS = (100e-12, 0.0, 0.0, 0.0, -100e-12, 0.0, 0.0, 0.0)    # FB after REF is positive
SETTLED_EVENTS = 0                               # events left out before any is judged
RECOVERY_EVENTS = 2                              # the replica loop's recovery from a 100 ps lead
CLEARING_LEAD = 1e-9
CHARGE_AGREEMENT = 0.1e-15
INPUT_HIGH = 400e-12
CHARGE_WINDOW = 3e-9                             # the pump's tail runs past 590 ps at the hot corners
QUIET_WINDOW = 200e-12
GAIN_TOLERANCE = 0.2

DIVIDER_PERIODS = 2
DIVIDER_SETTLE = 1       # FB period left for the uic start-up
DIVIDER_FIRST_EDGE = 0.3  # FB period; the first FB edge came by 0.13 to 0.84 ns

MAX_STEP = 1.5e-12
EDGE = 20e-12
PHASE_STEP = 20 / 360 / REFERENCE_FREQUENCY
START_OFFSET = 0.01
KAPPA_LIMITS = (1.04, 1.56)
BANDWIDTH_LIMITS = (7e6, 14e6)
LOCK_WINDOW = 40e-12
LOCK_RUN = 8
TRANSIENT_CYCLES = 48

PRESCALER_LOAD = "0.5f"
CLOCK_ROOT_LOAD = "20f"

# Area rule: every device takes nfin fin pitches by its length plus one gate
# spacing; capacitors other than wire loads are counted at CAP_DENSITY.
FIN_PITCH = 27e-9
GATE_SPACING = 34e-9
CAP_DENSITY = 10e-15 / 1e-12     # F per m^2, 10 fF/um^2

RING_WIRED = ("p1", "p2", "p3", "sn", "sp", "rbias", "vctrl", "vhalf")
DETECTOR_WIRED = ("refclk", "fbclk", "up", "upb", "dn", "dnb", "late", "nbias", "ncas", "pbias", "pcas")
IDLE_WIRED = DETECTOR_WIRED[:7]
DIVIDER_WIRED = ("prescale", "quarter", "fbclk", "late")


# ----------------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------------
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """Value of a SPICE number such as 2k, 36p, 1.5meg or 20n."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", str(text))
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    value, unit = float(match.group(1)), match.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if unit.startswith(suffix):
            return value * SUFFIXES[suffix]
    if unit:
        raise BenchError(f"unknown unit {unit!r} in {text!r}")
    return value


def subcircuit(text, name):
    """Lines of one .subckt block, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or lines:
                raise BenchError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise BenchError(f"no complete subcircuit {name} in the netlist")


def scaled_value(field, scales):
    """Value of {2k*res_scale} or a plain number, times the named scale."""
    text = field.strip().strip("{}'\"").replace(" ", "")
    parts = text.split("*")
    value = 1.0
    for part in parts:
        if part.lower() in scales:
            value *= scales[part.lower()]
        else:
            value *= spice_number(part)
    return value


def filter_values(netlist_text, res_scale, cap_scale):
    """R1, C1 and C2 of the lpf cell at the corner's passive scales."""
    scales = {"res_scale": res_scale, "cap_scale": cap_scale}
    found = {}
    for line in subcircuit(netlist_text, "lpf"):
        words = line.split()
        if words and words[0].upper() in ("R1", "C1", "C2"):
            if len(words) < 4:
                raise BenchError(f"lpf line has no value: {line}")
            found[words[0].upper()] = scaled_value(words[3], scales)
    missing = [name for name in ("R1", "C1", "C2") if name not in found]
    if missing:
        raise BenchError(f"the lpf cell lacks {', '.join(missing)}")
    if any(value <= 0 for value in found.values()):
        raise BenchError(f"the lpf values are not all positive: {found}")
    return found["R1"], found["C1"], found["C2"]


def corner_scale(name):
    variable = f"SIGNOFF_{name.upper()}"
    try:
        value = float(os.environ[variable])
    except (KeyError, ValueError):
        raise BenchError(f"{variable} is not set to a number") from None
    if not value > 0:
        raise BenchError(f"{variable} is not positive")
    return value


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
def device_area(line):
    """Area of one device line by the rule above, 0 for other lines."""
    words = line.split()
    if not words:
        return 0.0
    kind = words[0][0].upper()
    if kind == "N":
        fields = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "nfin" not in fields or "l" not in fields:
            raise BenchError(f"device without nfin or l: {line}")
        fins = spice_number(fields["nfin"])
        length = spice_number(fields["l"])
        if fins < 1 or length <= 0:
            raise BenchError(f"device with bad nfin or l: {line}")
        return fins * FIN_PITCH * (length + GATE_SPACING)
    if kind == "C":
        if len(words) < 4:
            raise BenchError(f"capacitor without a value: {line}")
        if "wire_cap" in words[3].lower():
            return 0.0
        return scaled_value(words[3], {"cap_scale": 1.0}) / CAP_DENSITY
    return 0.0


def cell_areas(netlist_text, cells):
    """{cell: area in m^2} over the devices and capacitors of each cell."""
    areas = {}
    for cell in cells:
        areas[cell] = sum(device_area(line) for line in subcircuit(netlist_text, cell)[1:])
        if areas[cell] <= 0:
            raise BenchError(f"cell {cell} has no devices")
    return areas


# ----------------------------------------------------------------------------
# Common deck parts
# ----------------------------------------------------------------------------
def environment():
    return ngspice.deck_inputs(BenchError)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def detector_and_pump(drivers, out):
    """REF and FB drivers into their refbufs, the detector, the arbiter and the pump into out."""
    return f"""* FB comes through a refbuf, standing in for div456's output stage
{drivers}
xrefbuf vdd 0 refin refclk refbuf
xfbbuf  vdd 0 fbin  fbclk  refbuf
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas {out} cp"""


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
def ring_deck(band, steps, dwells, data):
    """Bias, v2i and ring with their loads; VCTRL from VHALF (None) or a stepped source."""
    header, netlist = environment()
    pins = {f"b{index}": bit for index, bit in enumerate(bits(band, 5))}
    pins["pdn"] = 0
    if steps is None:
        drive = f"rcs vhalf vctrl {decks.PIN_RESISTANCE}"
        stop = dwells[0]
    else:
        points, start = [f"0 {steps[0]:.6f}"], 0.0
        for index in range(1, len(steps)):
            start += dwells[index - 1]
            points += [f"{start:.6e} {steps[index - 1]:.6f}", f"{start + EDGE:.6e} {steps[index]:.6f}"]
        drive = decks.driver("cs", "vctrl", f"pwl({' '.join(points)})", decks.PIN_RESISTANCE, "vcs")
        stop = sum(dwells)
    return f"""model bench ring band {band}
.include {header}
.include {netlist}
.options method=trap trtol=20

vdd  vdd  0 {{vdd}}
{decks.static_pins(pins)}
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
{drive}

xv2i  vdd 0 vctrl rbias sn sp v2i
xring vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout  vdd 0 p1 clkout outbuf
xtap  vdd 0 p2 pclk tapbuf
xdum  vdd 0 p3 pdum tapbuf
croot clkout 0 {CLOCK_ROOT_LOAD}
cpre  pclk   0 {PRESCALER_LOAD}
cdum  pdum   0 {PRESCALER_LOAD}

{decks.wire_loads(RING_WIRED)}

{decks.RING_START}
{decks.transient("v(p1) v(vctrl)", data, stop, MAX_STEP)}"""


def step_windows(dwells):
    found, start = [], 0.0
    for index, dwell in enumerate(dwells):
        found.append((start + (START if index == 0 else SETTLE), start + dwell))
        start += dwell
    return found


def step_dwells(period, count):
    measured = (CYCLES + 1) * PERIOD_MARGIN * period
    return [(START if index == 0 else SETTLE) + measured for index in range(count)]


class Ring:
    """Ring frequencies of one corner, run by run."""

    def __init__(self, folder, vdd):
        self.folder, self.vdd, self.runs = Path(folder), vdd, 0
        self.at_half = {}
        self.half_voltage = None

    def expected_period(self, band):
        known = sorted((code, 1 / frequency) for code, frequency in self.at_half.items())
        if len(known) >= 2:
            (code_a, period_a), (code_b, period_b) = min(
                ((a, b) for a in known for b in known if a[0] < b[0]),
                key=lambda pair: abs(pair[0][0] - band) + abs(pair[1][0] - band))
            slope = (period_b - period_a) / (code_b - code_a)
            return max(period_a + slope * (band - code_a), FASTEST_PERIOD)
        return FASTEST_PERIOD + (SLOWEST_PERIOD - FASTEST_PERIOD) * band / (BANDS - 1)

    def run(self, band, steps):
        """Frequency of P1 at each step (VHALF when steps is None) and the mean VCTRL."""
        count = 1 if steps is None else len(steps)
        period = self.expected_period(band)
        for attempt in range(RETRIES + 1):
            self.runs += 1
            name = f"ring{self.runs:02d}"
            data = self.folder / f"{name}.txt"
            dwells = step_dwells(period, count)
            ngspice.run(ring_deck(band, steps, dwells, data.name), self.folder, name)
            table = measure.read_table(data, ["v(p1)", "v(vctrl)"])
            data.unlink()
            frequencies, voltages = [], []
            for start, stop in step_windows(dwells):
                edges = measure.crossings(table["time"], table["v(p1)"], self.vdd / 2, "rise", start, stop)
                if edges.size < CYCLES + 1:
                    break
                frequencies.append(measure.frequency(table["time"], table["v(p1)"], self.vdd / 2, start, stop))
                inside = (table["time"] >= start) & (table["time"] <= stop)
                voltages.append(float(np.mean(table["v(vctrl)"][inside])))
            if len(frequencies) == count:
                return frequencies, voltages
            log(f"band {band}: fewer than {CYCLES} periods at a step, run again with twice the dwell")
            period *= 2
        raise BenchError(f"band {band}: fewer than {CYCLES} periods at a step after {RETRIES} rerun")

    def at_vhalf(self, band):
        if band not in self.at_half:
            (frequency,), (voltage,) = self.run(band, None)
            self.at_half[band] = frequency
            self.half_voltage = voltage
            log(f"band {band:2d} at VHALF {voltage:.4f} V: {frequency / 1e9:.4f} GHz")
        return self.at_half[band]

    def lock_point(self, band, target):
        """VCTRL and kappa of the band at the target, from steps around the estimate."""
        estimate = self.half_voltage + math.log(target / self.at_vhalf(band)) / GAIN_GUESS
        for _ in range(3):
            steps = [estimate - LOCK_STEP, estimate + LOCK_STEP]
            frequencies, voltages = self.run(band, steps)
            gain = measure.kappa(frequencies[0], frequencies[1], voltages[0], voltages[1])
            if gain <= 0:
                raise BenchError(f"band {band}: the frequency does not rise with VCTRL")
            lock = voltages[0] + math.log(target / frequencies[0]) / gain
            log(f"band {band:2d}: {voltages[0]:.4f} V {frequencies[0] / 1e9:.4f} GHz, "
                f"{voltages[1]:.4f} V {frequencies[1] / 1e9:.4f} GHz, lock {lock:.4f} V, kappa {gain:.3f} /V")
            if abs(lock - estimate) <= LOCK_STEP:
                return lock, gain
            estimate = lock
        raise BenchError(f"band {band}: the lock voltage for {target / 1e9:.2f} GHz did not settle")


def predicted_band(measured, target, low, high):
    """Code that the period line through the two bands nearest the target puts at it, within [low, high]."""
    period = 1 / target
    nearest = sorted(measured.items(), key=lambda item: (abs(1 / item[1] - period), item[0]))[:2]
    slope = (SLOWEST_PERIOD - FASTEST_PERIOD) / (BANDS - 1)
    code, anchor = 0, FASTEST_PERIOD
    if nearest:
        code, anchor = nearest[0][0], 1 / nearest[0][1]
    if len(nearest) == 2:
        (code_a, frequency_a), (code_b, frequency_b) = nearest
        secant = (1 / frequency_b - 1 / frequency_a) / (code_b - code_a)
        slope = secant if secant > 0 else slope
    return min(max(round(code + (period - anchor) / slope), low), high)


def band_search(frequency_at, target, known=None):
    """The band that the binary search of bench.band_search keeps, from fewer runs.

    Where the frequency falls with the code, the binary search ends on the
    one pair of adjacent bands that straddle the target and keeps the nearer,
    so the bands are run from the period line's guess until that pair is
    found. known holds bands already measured at VHALF. Where the measured
    bands are out of order, the binary search itself runs on them.
    """
    measured = {}

    def keep(band, frequency):
        if not 0 < frequency < math.inf:
            raise BenchError(f"band {band}: frequency {frequency!r} at VHALF")
        measured[band] = frequency

    def at(band):
        if band not in measured:
            keep(band, frequency_at(band))
        return measured[band]

    for band, frequency in (known or {}).items():
        keep(band, frequency)

    for _ in range(BANDS + 1):
        codes = sorted(measured)
        if any(measured[slower] >= measured[faster] for faster, slower in zip(codes, codes[1:])):
            log(f"bands out of order at VHALF, binary search for {target / 1e9:.2f} GHz")
            return bench.band_search(at, target, BANDS, SEARCH_STEPS)
        fast = max((code for code in codes if measured[code] >= target), default=None)
        slow = min((code for code in codes if measured[code] < target), default=None)
        if fast == BANDS - 1 or slow == 0:
            return fast if slow is None else slow
        if fast is not None and slow is not None and slow - fast == 1:
            return min((fast, slow), key=lambda band: abs(measured[band] - target))
        low = 0 if fast is None else fast + 1
        high = BANDS - 1 if slow is None else slow - 1
        at(predicted_band(measured, target, low, high))
    raise BenchError(f"the band search for {target / 1e9:.2f} GHz did not end")


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def pump_deck(voltage, code, up_on, down_on, start=None):
    """Operating point of bias and cp at one VOUT and code, with UP or DN held on."""
    header, netlist = environment()
    trims = "\n".join(decks.driver(f"t{bit}", f"t{bit}", "{vdd}" if level else "0", decks.PIN_RESISTANCE,
                                   f"dt{bit}")
                      for bit, level in enumerate(bits(code, 6)))
    return f"""model bench pump current
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vpdn pdn 0 0
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
ven en 0 {{vdd}}
{trims}
vup  up  0 {"{vdd}" if up_on else "0"}
vupb upb 0 {"0" if up_on else "{vdd}"}
vdn  dn  0 {"{vdd}" if down_on else "0"}
vdnb dnb 0 {"0" if down_on else "{vdd}"}
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 {voltage:.6f}
{started(start)}{SHUNTS}
{decks.control("op", "let current = i(vout)", "print current", "print all")}"""


def signed_currents(up, down):
    """(Iup, Idn) from the currents into VOUT with UP and with DN on, Idn as a magnitude."""
    if not up > 0 or not down < 0:
        raise BenchError(f"pump current of the wrong sign: UP {up:.4g} A, DN {down:.4g} A")
    return up, -down


def pump_currents(folder, requests):
    """{(VCTRL, code): (Iup, Idn)} with Idn a magnitude, from operating points.

    Each point starts from the idle pump's operating point at its VCTRL.
    """
    header, netlist = environment()
    codes = {}
    for voltage, code in requests:
        codes.setdefault(voltage, {})[code] = None
    result = {}
    for group, (voltage, group_codes) in enumerate(sorted(codes.items())):
        idle = bias_point(folder, header, netlist, voltage, enable=1, name=f"pump{group:02d}_idle")
        for code in group_codes:
            currents = []
            for side, up_on in (("up", 1), ("dn", 0)):
                name = f"pump{group:02d}_{code:02d}_{side}"
                text = operating_point(folder, name, voltage,
                                       functools.partial(pump_deck, code=code, up_on=up_on, down_on=1 - up_on),
                                       idle)
                currents.append(ngspice.values(text, "current")["current"])
            result[(voltage, code)] = signed_currents(*currents)
    return result


# ----------------------------------------------------------------------------
# Bias start
# ----------------------------------------------------------------------------
BIAS_OUTPUTS = ("nbias", "ncas", "pbias", "pcas", "rbias", "vhalf")
NEIGHBOUR_STEPS = (0.005, -0.005, 0.010, -0.010)


def started(start):
    """.nodeset lines from {node: volts}, under the reason for them ('' for none)."""
    if not start:
        return ""
    return f"""
* Every operating point starts from a singular matrix at the MOS capacitors'
* inner nodes and falls back on gmin stepping, which from 0 V lost points and
* settled up to 0.6% off at the corners and crossings, so a nearby solution
* is given as its start.
{ngspice.initial_conditions(start, statement=".nodeset")}"""


# with the bias's reference mirror short of fins (the planted fault) the
# first point at ff stopped in every gmin and source step from 0 V, and
# converged once VHALF started near its value
FIRST_START = """
.nodeset v(vhalf)={vdd/2}"""


# with the same fault at ff the pump point with UP on at 0.35 V and code 33,
# and the idle pump at 0.36 V, stopped from every start (the idle start, each
# neighbouring VOUT, transient op), and both ran with these shunts
SHUNTS = """
* 1 GOhm on every node, as in the pump bench's trim sweep and seed runs: a
* shunt draws under 1 nA, and it carries points that stopped without it.
.options rshunt=1e9"""


def circuit_nodes(text):
    """{node: volts} of bias (instance xb) and cp (xc) from a printed operating point."""
    voltages = ngspice.node_voltages(text)
    kept = {node: value for node, value in voltages.items()
            if "#" not in node and (node.startswith(("xb.", "xc.")) or node in BIAS_OUTPUTS)}
    if "pbias" not in kept or not any(node.startswith("xc.") for node in kept):
        raise BenchError("the operating point printed no PBIAS or no node inside cp")
    return kept


def operating_point(folder, name, voltage, deck, start=None, steps=NEIGHBOUR_STEPS):
    """Log of the operating-point deck(voltage, start) run as name.

    Where it does not converge, the deck at each neighbouring VOUT of steps
    is run in turn, and the first that converges gives the point its start.
    A point that fails from every start fails the bench.
    """
    try:
        return ngspice.run(deck(voltage, start=start), folder, name)
    except ngspice.SimulationError as error:
        failure = error
    for step in steps:
        try:
            near = circuit_nodes(ngspice.run(deck(voltage + step, start=start), folder, f"{name}_near"))
            text = ngspice.run(deck(voltage, start=near), folder, f"{name}_again")
        except ngspice.SimulationError as error:
            failure = error
            continue
        log(f"{name}: no operating point at {voltage:.4f} V from the first start, "
            f"found from the one at {voltage + step:.4f} V")
        return text
    raise BenchError(f"{name}: no operating point at {voltage:.4f} V from any start: {failure}")


def bias_deck(header, netlist, vctrl, enable, start=None):
    """Operating point of bias and cp, UP and DN off, mid trim, OUT at vctrl."""
    levels = {"pdn": 0, "en": enable, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    levels.update({f"t{bit}": level for bit, level in enumerate(bits(MID_CODE, 6))})
    return f"""model bench bias operating point
.include {header}
.include {netlist}

{decks.supply(levels)}
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 {vctrl:.6f}{started(start) or FIRST_START}{SHUNTS}
{decks.control("op", "print all")}"""


def bias_point(folder, header, netlist, vctrl, enable, name="bias"):
    """{node: volts} of bias (instance xb) and cp (xc) at their operating point.

    Transient decks preset these nodes, so that PBIAS starts near its
    settled value instead of charging its decoupling from 0 V, which took up
    to 35 ns. Driven pins, their sources and device-internal nodes are left out.
    """
    deck = functools.partial(bias_deck, header, netlist, enable=enable)
    return circuit_nodes(operating_point(folder, name, vctrl, deck))


# ----------------------------------------------------------------------------
# Detector reset
# ----------------------------------------------------------------------------
DETECTOR_PINS = {"pdn": 0, "long": 0, "en": 1, "t0": 0, "t1": 0, "t2": 0, "t3": 0, "t4": 0, "t5": 1}


def clock_drivers(reference, feedback):
    """REF and FB pulses through their source resistance into refin and fbin."""
    return f"""vref refsource 0 pwl({decks.pulses(reference, INPUT_HIGH, EDGE)})
rref refsource refin {decks.CLOCK_RESISTANCE}
vfb  fbsource  0 pwl({decks.pulses(feedback, INPUT_HIGH, EDGE)})
rfb  fbsource  fbin  {decks.CLOCK_RESISTANCE}"""


def idle_deck(data, stop, clearing):
    """Refbufs, detector and arbiter alone, cleared by one coincident pair, written at the end.

    The pump is left out, because its switches only load UP and DN, which
    rest at the rails, and its own levels come from the bias point.
    """
    header, netlist = environment()
    return f"""model bench detector idle state
.include {header}
.include {netlist}
.options method=trap

{decks.supply(DETECTOR_PINS)}
{clock_drivers([clearing], [clearing])}
xrefbuf vdd 0 refin refclk refbuf
xfbbuf  vdd 0 fbin  fbclk  refbuf
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter

{decks.wire_loads(IDLE_WIRED)}
{decks.control(f"tran {MAX_STEP:.3e} {stop:.6e} {stop - IDLE_WRITTEN:.6e} {MAX_STEP:.3e} uic",
               "set filetype=ascii", f"write {data}")}"""


def detector_deck(vctrl, data, stop, reference, feedback, levels):
    """Detector, arbiter and pump on the bias, every node in levels held there for the operating point."""
    header, netlist = environment()
    return f"""model bench detector reset
.include {header}
.include {netlist}
.options method=trap

{decks.supply(DETECTOR_PINS)}
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

{detector_and_pump(clock_drivers(reference, feedback), "vctrl")}
vout vctrl 0 {vctrl:.6f}

{decks.wire_loads(DETECTOR_WIRED)}

* The operating point is found with every node but the devices' own held at
* these levels. Under uic those internal nodes started at 0 V and kicked PBIAS
* by 0.6 V, which took 16 ns to settle.
{ngspice.initial_conditions(levels)}
{decks.transient("v(refclk) v(fbclk) v(up) v(dn) i(vout)", data, stop, MAX_STEP, initial=False)}"""


def final_levels(path):
    """{node: volts} at the last point of an ASCII raw file, the devices' own nodes left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    counts = {}
    for line in lines:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                counts[key] = line.split(":", 1)[1].strip()
    try:
        variables, points = int(counts["No. Variables"]), int(counts["No. Points"])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:variables]]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        last = [float(value) for value in values[-variables:]]
    except (KeyError, ValueError, IndexError):
        raise BenchError(f"{path} is not a whole ASCII raw file") from None
    if points < 1 or len(values) != variables * points or len(names) != variables:
        raise BenchError(f"{path} holds {len(values)} values for {variables} vectors at {points} points")
    levels = {}
    for name, value in zip(names, last):
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            if not math.isfinite(value):
                raise BenchError(f"{path}: {name} ends at {value}")
            levels[match.group(1)] = value
    if not levels:
        raise BenchError(f"{path} holds no node voltage")
    return levels


def idle_levels(folder):
    """{node: volts} of refbufs, detector and arbiter at rest after a clearing pair."""
    data = Path(folder) / "detector_idle.raw"
    ngspice.run(idle_deck(data.name, IDLE_RUN, IDLE_CLEARING), folder, "detector_idle")
    levels = final_levels(data)
    data.unlink()
    return levels


def pulse_widths(time, signal, level, starts, span):
    """Width of the first pulse above level after each start, within span."""
    widths = []
    for start in starts:
        rises = measure.crossings(time, signal, level, "rise", start, start + span)
        if rises.size == 0:
            raise BenchError(f"no pulse within {span * 1e12:.0f} ps of {start * 1e9:.4f} ns")
        falls = measure.crossings(time, signal, level, "fall", rises[0], start + span)
        if falls.size == 0:
            raise BenchError(f"the pulse at {rises[0] * 1e9:.4f} ns does not end within the window")
        widths.append(float(falls[0] - rises[0]))
    return widths


def event_charges(time, current, starts, window=CHARGE_WINDOW, quiet=QUIET_WINDOW):
    """Net charge into VCTRL over each window, less the idle current just before it."""
    charges = []
    for start in starts:
        idle = measure.charge(time, current, start - quiet, start) / quiet
        charges.append(measure.charge(time, current, start, start + window) - idle * window)
    return charges


def judged_events(leads, settled=SETTLED_EVENTS, recovery=RECOVERY_EVENTS):
    """Indices of the coincident events that follow at least `recovery` coincident events.

    A 100 ps lead kicks PBIAS, and the replica loop takes a few reference
    periods to restore it, so the coincident events just after a lead carry
    that recovery.
    """
    judged = [index for index, lead in enumerate(leads)
              if lead == 0.0 and index >= max(settled, recovery)
              and all(earlier == 0.0 for earlier in leads[index - recovery:index])]
    if not judged:
        raise BenchError("no coincident event follows enough coincident events")
    return judged


def reset_width(folder, vdd, vctrl):
    """Reset width and the pump's net charge, both from coincident REF and FB edges.

    The width is the mean of the UP and DN pulses. The charge of each event
    comes from the pump's current into VCTRL. The coincident events that
    follow RECOVERY_EVENTS coincident events after each lead are judged, and
    their charges must agree within CHARGE_AGREEMENT.
    Returns (width, charge, {lead: charge}).
    """
    reference, feedback = [], []
    for index, lead in enumerate(DETECTOR_LEADS):
        base = DETECTOR_SETTLE + index * DETECTOR_SPACING
        reference.append(base + max(-lead, 0.0))
        feedback.append(base + max(lead, 0.0))
    clearing = DETECTOR_SETTLE - CLEARING_LEAD
    data = Path(folder) / "detector.txt"
    stop = DETECTOR_SETTLE + (len(DETECTOR_LEADS) - 1) * DETECTOR_SPACING + CHARGE_WINDOW
    header, netlist = environment()
    levels = bias_point(folder, header, netlist, vctrl, enable=1)
    levels.update(idle_levels(folder))
    text = detector_deck(vctrl, data.name, stop, [clearing] + reference, [clearing] + feedback, levels)
    ngspice.run(text, folder, "detector")
    table = measure.read_table(data, ["v(refclk)", "v(fbclk)", "v(up)", "v(dn)", "i(vout)"])
    time, level = table["time"], vdd / 2
    starts = [DETECTOR_SETTLE + index * DETECTOR_SPACING - 50e-12 for index in range(len(DETECTOR_LEADS))]
    span = DETECTOR_SPACING - 100e-12
    up = pulse_widths(time, table["v(up)"], level, starts, span)
    down = pulse_widths(time, table["v(dn)"], level, starts, span)
    charges = event_charges(time, table["i(vout)"], starts)
    for lead, width_up, width_down, charge in zip(DETECTOR_LEADS, up, down, charges):
        log(f"detector lead {lead * 1e12:6.1f} ps: UP {width_up * 1e12:6.2f} ps, DN {width_down * 1e12:6.2f} ps, "
            f"net charge {charge * 1e15:7.3f} fC")
    coincident = judged_events(DETECTOR_LEADS)
    kept = [charges[index] for index in coincident]
    if max(kept) - min(kept) > CHARGE_AGREEMENT:
        raise BenchError("the coincident-event charge has not settled: "
                         + ", ".join(f"{value * 1e15:.3f}" for value in kept) + " fC")
    width = sum(up[index] + down[index] for index in coincident) / (2 * len(coincident))
    charge = sum(kept) / len(kept)
    by_lead = {0.0: kept}
    for index, (lead, value) in enumerate(zip(DETECTOR_LEADS, charges)):
        if index >= SETTLED_EVENTS and lead != 0.0:
            by_lead.setdefault(lead, []).append(value)
    return width, charge, {lead: sum(values) / len(values) for lead, values in by_lead.items()}


def coincident_charge(charge, by_lead, current_up, current_down, reset):
    """Charge of a coincident event beyond reset*(Iup - Idn), after a check of the pump gain.

    The slope of charge against lead on each side must match the static
    current of that side within GAIN_TOLERANCE.
    """
    leads = sorted(lead for lead in by_lead if lead != 0.0)
    if 0.0 not in by_lead or not leads or leads[0] >= 0 or leads[-1] <= 0:
        raise BenchError("the detector run needs events with FB early, coincident and late")
    slope_up = (by_lead[leads[-1]] - by_lead[0.0]) / leads[-1]
    slope_down = (by_lead[leads[0]] - by_lead[0.0]) / leads[0]
    for name, slope, static in (("UP", slope_up, current_up), ("DN", slope_down, current_down)):
        if not abs(slope / static - 1) <= GAIN_TOLERANCE:
            raise BenchError(f"the {name} charge grows by {slope * 1e6:.1f} uA with the lead, but the "
                             f"static current is {static * 1e6:.1f} uA: the pump had not settled")
    return charge - reset * (current_up - current_down)


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
def divider_deck(frequency, select0, select1, data, stop):
    header, netlist = environment()
    return f"""model bench divider delay
.include {header}
.include {netlist}
.options method=trap

{decks.supply({"s0": select0, "s1": select1, "ref": 0, "long": 0})}
{decks.clock("clk", "prescale", 1 / frequency, "clksource", EDGE)}

xtspc4  vdd 0 prescale quarter tspc4
xdiv456 vdd 0 quarter s0 s1 fbclk div456
xpfd    vdd 0 ref fbclk long up upb dn dnb pfd
xarb    vdd 0 ref fbclk late arbiter
cup  up  0 1f
cupb upb 0 1f
cdn  dn  0 1f
cdnb dnb 0 1f

{decks.wire_loads(DIVIDER_WIRED)}
{decks.transient("v(prescale) v(quarter) v(fbclk)", data, stop, MAX_STEP)}"""


def chain_delay(clock, quarter, divided):
    """Mean delay from the clock edge that ends each count to the FB edge.

    Each stage is taken from the last rising edge of its input before its
    own edge, which holds while each stage's delay is under its input period.
    """
    clock, quarter, divided = (np.asarray(edges, dtype=float) for edges in (clock, quarter, divided))
    if divided.size < 1:
        raise BenchError("no FB edge to time")
    delays = []
    for edge in divided:
        before = quarter[quarter < edge]
        if before.size == 0:
            raise BenchError(f"no prescaler edge before the FB edge at {edge * 1e9:.4f} ns")
        source = clock[clock < before[-1]]
        if source.size == 0:
            raise BenchError(f"no clock edge before the prescaler edge at {before[-1] * 1e9:.4f} ns")
        delays.append(edge - source[-1])
    return float(np.mean(delays))


def divider_delay(folder, vdd, ratio, select0, select1):
    """Delay from PRESCALE to FBCLK over the FB edges after the start-up.

    FB edges come one FB period apart from the first, so the run stops a
    little after the last edge it needs. It runs again for whole periods
    when the first edge came later than DIVIDER_FIRST_EDGE.
    """
    frequency = ratio * REFERENCE_FREQUENCY
    settled = DIVIDER_SETTLE / REFERENCE_FREQUENCY
    lengths = (DIVIDER_SETTLE + DIVIDER_PERIODS - 1 + DIVIDER_FIRST_EDGE, DIVIDER_SETTLE + DIVIDER_PERIODS)
    for attempt, length in enumerate(lengths):
        name = f"divider{ratio}" + ("_again" if attempt else "")
        data = Path(folder) / f"{name}.txt"
        ngspice.run(divider_deck(frequency, select0, select1, data.name, length / REFERENCE_FREQUENCY), folder, name)
        table = measure.read_table(data, ["v(prescale)", "v(quarter)", "v(fbclk)"])
        data.unlink()
        time, level = table["time"], vdd / 2
        divided = measure.crossings(time, table["v(fbclk)"], level, "rise", settled)
        if divided.size >= DIVIDER_PERIODS:
            break
        log(f"divide by {ratio}: {divided.size} FB edges after the start-up in {length:.2f} FB periods")
    else:
        raise BenchError(f"divide by {ratio}: {divided.size} FB edges after the start-up")
    clock = measure.crossings(time, table["v(prescale)"], level, "rise")
    quarter = measure.crossings(time, table["v(quarter)"], level, "rise")
    counted = np.diff(np.interp(divided, clock, np.arange(clock.size)))
    if np.any(np.rint(counted) != ratio):
        raise BenchError(f"divide by {ratio}: FB periods of {counted} clock periods")
    delay = chain_delay(clock, quarter, divided)
    log(f"divide by {ratio}: {divided.size} FB edges, PRESCALE to FBCLK delay {delay * 1e12:.2f} ps")
    return delay


# ----------------------------------------------------------------------------
# Loop parameters for the loop bench
# ----------------------------------------------------------------------------
def filter_at_corner():
    netlist = Path(ngspice.netlist_path()).read_text()
    return filter_values(netlist, corner_scale("res_scale"), corner_scale("cap_scale"))


def block_parameters(folder, vdd, n, vctrl_lock, kvco):
    """model.Loop for ratio n, from small block runs at the bench's corner in folder."""
    selects = {ratio: (select0, select1) for ratio, select0, select1 in RATIOS}
    if n not in selects:
        raise BenchError(f"no divide select for N = {n}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (iup, idn), = pump_currents(folder, [(vctrl_lock, MID_CODE)]).values()
    reset, total, by_lead = reset_width(folder, vdd, vctrl_lock)
    charge = coincident_charge(total, by_lead, iup, idn, reset)
    delay = divider_delay(folder, vdd, n, *selects[n])
    r1, c1, c2 = filter_at_corner()
    return model.Loop(n, REFERENCE_FREQUENCY, iup, idn, r1, c1, c2, kvco, vctrl_lock, reset, delay, charge)


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def worst(values, pick):
    """(value, key) of the least (pick=min) or greatest (pick=max) entry of a dict."""
    if not values:
        raise BenchError("no values to pick from")
    key = pick(values, key=lambda name: values[name])
    return values[key], key


def bandwidth_figure(low, high, limits=BANDWIDTH_LIMITS):
    """The one of the least and greatest bandwidth that lies nearer its limit, as a ratio."""
    if not 0 < low <= high:
        raise BenchError(f"bandwidths {low!r} and {high!r} are not ordered and positive")
    floor, ceiling = limits
    return low if low / floor <= ceiling / high else high


def start_runs(loop, kappas):
    """Lock cycle and residue of the 48-cycle run for each kappa and start sign.

    Each row also carries the residue without the coincident-event charge
    (static currents only) and with both currents at their mean as well,
    which leaves the settling tail alone.
    """
    rows = []
    for label, kappa in kappas:
        case = dataclasses.replace(loop, kvco=kappa * loop.f_lock)
        static = dataclasses.replace(case, charge=0.0)
        balanced = dataclasses.replace(static, icp_up=case.icp, icp_down=case.icp)
        for sign in (1, -1):
            start = (sign * PHASE_STEP, sign * START_OFFSET * loop.vctrl_lock, TRANSIENT_CYCLES)
            errors = model.transient(case, *start)
            lock = measure.lock_cycle(errors, LOCK_WINDOW, LOCK_RUN, TRANSIENT_CYCLES)
            without = model.residue(model.transient(static, *start))
            tail = model.residue(model.transient(balanced, *start))
            rows.append((label, kappa, sign, lock, model.residue(errors), without, tail, errors))
    return rows


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder, _, _, vdd = ngspice.bench_environment(BenchError)
    log(f"corner {os.environ.get('SIGNOFF_CORNER')}, VDD {vdd} V, res_scale {corner_scale('res_scale')}, "
        f"cap_scale {corner_scale('cap_scale')}")

    # filter and area from the netlist
    netlist = Path(ngspice.netlist_path()).read_text()
    r1, c1, c2 = filter_at_corner()
    log(f"lpf at the corner: R1 {r1:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    cells = ["refbuf", "pfd", "cp", "lpf", "v2i", "ring", "tapbuf", "outbuf", "tspc4", "div456",
             "arbiter", "bias"]
    areas = cell_areas(netlist, cells)
    log("area: " + ", ".join(f"{cell} {area * 1e12:.3f}" for cell, area in areas.items()) + " um2")

    # ring lock points
    ring = Ring(folder, vdd)
    points = {}
    for ratio, _, _ in RATIOS:
        target = ratio * REFERENCE_FREQUENCY
        band = band_search(ring.at_vhalf, target, ring.at_half)
        lock, gain = ring.lock_point(band, target)
        points[ratio] = (band, lock, gain)
        log(f"N = {ratio}: band {band}, lock VCTRL {lock:.4f} V, kappa {gain:.3f} /V")

    # pump, detector and divider
    requests = [(points[ratio][1], MID_CODE) for ratio, _, _ in RATIOS]
    requests += [(voltage, MID_CODE) for voltage in PUMP_POINTS]
    requests += [(0.35, code) for code in TRIM_CODES if code != MID_CODE]
    currents = pump_currents(folder, requests)
    for (voltage, code), (up, down) in sorted(currents.items()):
        log(f"pump code {code:2d} at {voltage:.4f} V: Iup {up * 1e6:7.2f} uA, Idn {down * 1e6:7.2f} uA")
    lock_up, lock_down = currents[(points[TRANSIENT_RATIO][1], MID_CODE)]
    reset, total, by_lead = reset_width(folder, vdd, points[TRANSIENT_RATIO][1])
    charge = coincident_charge(total, by_lead, lock_up, lock_down, reset)
    log(f"reset width {reset * 1e12:.2f} ps, coincident-event charge {total * 1e15:.3f} fC, "
        f"{charge * 1e15:.3f} fC beyond reset*(Iup - Idn)")
    # The delay is measured at N = 24 alone and used for every ratio, because
    # N = 16 and 20 came within 0.4 ps of it at tt, ss, ff and ss_wire2x.
    selects = {ratio: (select0, select1) for ratio, select0, select1 in RATIOS}
    delay = divider_delay(folder, vdd, TRANSIENT_RATIO, *selects[TRANSIENT_RATIO])
    delays = {ratio: delay for ratio in selects}

    # linear loop at each ratio
    loops, bandwidths, margins = {}, {}, {}
    for ratio, _, _ in RATIOS:
        band, lock, gain = points[ratio]
        up, down = currents[(lock, MID_CODE)]
        loops[ratio] = model.Loop(ratio, REFERENCE_FREQUENCY, up, down, r1, c1, c2,
                                  gain * ratio * REFERENCE_FREQUENCY, lock, reset, delays[ratio], charge)
        bandwidths[ratio] = model.bandwidth(loops[ratio])
        margins[ratio] = model.phase_margin(loops[ratio])
        log(f"N = {ratio}: Icp {loops[ratio].icp * 1e6:.2f} uA, Kvco {loops[ratio].kvco / 1e9:.3f} GHz/V, "
            f"bandwidth {bandwidths[ratio] / 1e6:.3f} MHz, phase margin {margins[ratio]:.2f} deg")
    low, low_ratio = worst(bandwidths, min)
    high, high_ratio = worst(bandwidths, max)
    margin, margin_ratio = worst(margins, min)

    # 48-cycle runs at N = 24
    main_loop = loops[TRANSIENT_RATIO]
    kappas = [("measured", main_loop.kappa)] + [("limit", kappa) for kappa in KAPPA_LIMITS]
    rows = start_runs(main_loop, kappas)
    log("48-cycle model runs at N = 24, both filter nodes 1% off and FB 20 degrees off, same sign")
    log("residue 41-48 (ps) of the whole model, of static currents alone, and of the tail alone (Iup = Idn)")
    log("kappa (/V)       start  lock cycle     whole    static      tail")
    for label, kappa, sign, lock, residue, without, tail, errors in rows:
        log(f"{kappa:6.3f} {label:8s}  {'late' if sign > 0 else 'early':5s}  {lock:10d}  {residue * 1e12:8.2f}"
            f"  {without * 1e12:8.2f}  {tail * 1e12:8.2f}")
    measured_rows = [row for row in rows if row[0] == "measured"]
    for label, kappa, sign, lock, residue, without, tail, errors in measured_rows:
        log(f"cycle errors ({'late' if sign > 0 else 'early'} start, kappa {kappa:.3f}): "
            + " ".join(f"{error * 1e12:.1f}" for error in errors) + " ps")
    worst_lock = max(row[3] for row in rows)
    worst_residue = max((row[4] for row in rows), key=abs)

    record = {"corner": os.environ.get("SIGNOFF_CORNER"),
              "loops": {str(ratio): dataclasses.asdict(loop) for ratio, loop in loops.items()},
              "bands": {str(ratio): points[ratio][0] for ratio in points}}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")

    cpu = bench.cpu_seconds()
    print(f"bandwidth_mhz = {bandwidth_figure(low, high) / 1e6:.4f}")
    print(f"bandwidth_min_mhz = {low / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {high / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"icp_r1_v = {main_loop.icp * r1:.4f}")
    print(f"area_estimate_um2 = {sum(areas.values()) * 1e12:.3f}")
    print(f"reset_ps = {reset * 1e12:.3f}")
    print(f"coincident_charge_fc = {charge * 1e15:.4f}")
    print(f"divider_delay_ps = {delays[TRANSIENT_RATIO] * 1e12:.3f}")
    print(f"kappa_per_v = {main_loop.kappa:.4f}")
    print(f"lock_cycle_worst = {worst_lock}")
    print(f"residue_worst_ps = {worst_residue * 1e12:.3f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    log(f"least bandwidth at N = {low_ratio}, greatest at N = {high_ratio}, least margin at N = {margin_ratio}")


if __name__ == "__main__":
    bench.run(main, "model bench failed", model.ModelError)
