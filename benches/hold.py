#!/usr/bin/env python3
# ============================================================================
# hold.py    Hold-path settling and hold switch leakage bench
# ============================================================================
"""The held filter nodes after the sequencer's hold settling time, and the switches' leakage."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blendt import bench, decks, measure, ngspice  # noqa: E402
from blendt.bench import BenchError, log  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
REFCLK_PERIOD = 4e-9
SETTLE_CYCLES = 128
EDGE = 20e-12
MAX_STEP = 0.5e-9
FIRST_STEPS = (0.1e-12, 0.02e-12)
TAIL = 2e-9

ERROR_LIMIT = 2e-3
LEAKAGE_LIMIT = 50e-9
# leakage is read at the hot limit whatever the corner's temperature
LEAKAGE_TEMP = 125
LEAKAGE_POINTS = (0.27, 0.43)

# error levels between which the slow node's time constant is read
TAU_HIGH = 30e-3
TAU_LOW = 5e-3

MID_CODE = 32

NODES = {"vctrl": "v(vctrl)", "zero": "v(xlpf.zero)"}
SAVED = ["v(vctrl)", "v(xlpf.zero)", "v(vhalf)", "v(hold)", "v(holdb)"]

CORE_LOADED = ("vhalf", "vctrl", "nbias", "ncas", "pbias", "pcas", "rbias",
               "sn", "sp", "up", "upb", "dn", "dnb")


BIAS_NETS = ("nbias", "ncas", "pbias", "pcas", "rbias", "vhalf", "sn", "sp")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def value_at(time, signal, instant):
    """Signal at one instant, interpolated linearly; the instant must lie inside the data."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise measure.MeasureError("time and signal must be equal one-dimensional arrays "
                                   "of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("time or signal holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    try:
        instant = float(instant)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"instant {instant!r} is not a number") from None
    if not math.isfinite(instant) or not time[0] <= instant <= time[-1]:
        raise measure.MeasureError(f"{instant:.6g} s is outside the data "
                                   f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    return float(np.interp(instant, time, signal))


def hold_errors(time, nodes, vhalf, instant, settled):
    """|node - VHALF| of each node at the instant, in volts.

    VHALF is taken both at the instant and as settled (the held operating
    point), and the worse of the two is kept. The switches drag the divider
    towards the nodes, so the instant's VHALF alone would hide part of the error.
    """
    if not nodes:
        raise measure.MeasureError("no filter nodes given")
    settled = float(settled)
    if not math.isfinite(settled):
        raise measure.MeasureError(f"settled VHALF {settled!r} is not finite")
    present = value_at(time, vhalf, instant)
    errors = {}
    for name, signal in nodes.items():
        level = value_at(time, signal, instant)
        errors[name] = max(abs(level - settled), abs(level - present))
    return errors


def time_constant(time, error, high=TAU_HIGH, low=TAU_LOW):
    """Time constant of a decaying error, from the last times it stood above high and above low."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    if not 0 < low < high:
        raise measure.MeasureError(f"levels must satisfy 0 < low < high, not {low!r}, {high!r}")
    if error.ndim != 1 or error.shape != time.shape or time.size < 2:
        raise measure.MeasureError("time and error must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise measure.MeasureError("time or error holds NaN or infinity")
    if error[0] <= high:
        raise measure.MeasureError(f"the error starts at {error[0]:.3g} V, not above {high:.3g} V")
    if error[-1] >= low:
        raise measure.MeasureError(f"the error ends at {error[-1]:.3g} V, not below {low:.3g} V")
    passed = []
    for level in (high, low):
        k = int(np.nonzero(error >= level)[0][-1])
        fraction = (error[k] - level) / (error[k] - error[k + 1])
        passed.append(time[k] + fraction * (time[k + 1] - time[k]))
    return (passed[1] - passed[0]) / math.log(high / low)


def worst_leakage(currents):
    """Largest magnitude among the leakage currents, in amperes."""
    values = np.asarray(list(currents), dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no leakage currents given")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a leakage current is NaN or infinite")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def circuit(header, netlist, hold_pins, vdd, filter_pin="vctrl"):
    """Bias, pump, filter and V-to-I as in the core, with the pump disabled."""
    pins = {"pdn": 0, "pumpen": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pins.update({f"t{bit}": (MID_CODE >> bit) & 1 for bit in range(6)})
    return f""".include {header}
.include {netlist}

* ----------------------------------------------------------------------------
* Supply and static pins
* ----------------------------------------------------------------------------
{decks.supply(pins)}

* ----------------------------------------------------------------------------
* Hold pins
* ----------------------------------------------------------------------------
{hold_pins}

* ----------------------------------------------------------------------------
* Bias, idle pump, filter and the V-to-I gate load
* ----------------------------------------------------------------------------
* The ring is left out because it loads only SN and SP, which do not reach VCTRL.
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xcp   vdd 0 up upb dn dnb pumpen t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas vctrl cp
xlpf  0 {filter_pin} hold holdb vhalf lpf
xv2i  vdd 0 vctrl rbias sn sp v2i

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
{decks.net_wire_loads(CORE_LOADED, "cw_", 6)}

* The idle pump's operating point fails to converge at -40 C unless VHALF
* starts near its value.
.nodeset v(vhalf)={vdd / 2:.6g}
"""


def settle_deck(start, header, netlist, vdd, data, first_step=FIRST_STEPS[0], nodeset=""):
    """HOLD asserted at t = 0 with both filter nodes preset to start volts.

    nodeset holds the other nodes' voltages from the held operating point,
    because the pump's decoupling devices leave the operating point singular
    at ss and -40 C without them.
    """
    stop = SETTLE_CYCLES * REFCLK_PERIOD + TAIL
    hold_pins = f"""vhold_drive hold_drive 0 pwl(0 0 {EDGE:.3e} {{vdd}})
rhold hold_drive hold {decks.PIN_RESISTANCE}
vholdb_drive holdb_drive 0 pwl(0 {{vdd}} {EDGE:.3e} 0)
rholdb holdb_drive holdb {decks.PIN_RESISTANCE}"""
    return f"""hold bench settling from {start}
{circuit(header, netlist, hold_pins, vdd)}
.ic v(vctrl)={start} v(xlpf.zero)={start}
{".nodeset " + nodeset if nodeset else ""}
.options method=trap
.{decks.tran(first_step, stop, MAX_STEP)}
{decks.written_run(SAVED, data)}"""


def settled_deck(header, netlist, vdd):
    """Operating point with HOLD on: both filter nodes at VHALF."""
    hold_pins = decks.static_pins({"hold": 1, "holdb": 0})
    return f"""hold bench held operating point
{circuit(header, netlist, hold_pins, vdd)}
.nodeset v(vctrl)={vdd / 2:.6g} v(xlpf.zero)={vdd / 2:.6g}
{decks.control("op", "print v(vhalf) v(vctrl) v(xlpf.zero)", "print all")}"""


def leakage_deck(header, netlist, vdd):
    """Operating points with HOLD off and VCTRL forced, at LEAKAGE_TEMP."""
    hold_pins = decks.static_pins({"hold": 0, "holdb": 1})
    points = []
    for index, voltage in enumerate(LEAKAGE_POINTS):
        points += [f"alterparam vforce={voltage}", "reset", f"option temp={LEAKAGE_TEMP}", "op",
                   f"let leak{index} = i(vprobe)", f"print leak{index}",
                   f"let load{index} = -i(vforce) - i(vprobe)", f"print load{index}"]
    return f"""hold bench switch leakage
{circuit(header, netlist, hold_pins, vdd, filter_pin="filter")}
.param vforce={LEAKAGE_POINTS[0]}
vforce vctrl 0 {{vforce}}
vprobe vctrl filter 0
{decks.control(*points)}"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_settled(folder, header, netlist, vdd):
    """VHALF with both filter nodes held on it."""
    text = ngspice.run(settled_deck(header, netlist, vdd), folder, "settled")
    found = ngspice.values(text, ["v(vhalf)", "v(vctrl)", "v(xlpf.zero)"])
    offset = max(abs(found["v(vctrl)"] - found["v(vhalf)"]),
                 abs(found["v(xlpf.zero)"] - found["v(vhalf)"]))
    log(f"held operating point: VHALF {found['v(vhalf)']:.5f} V, filter nodes within "
        f"{1e6 * offset:.1f} uV of it")
    voltages = ngspice.node_voltages(text)
    kept = {node: value for node, value in voltages.items()
            if node.startswith(("xbias.", "xcp.")) or node in BIAS_NETS}
    if "vhalf" not in kept or not any(node.startswith("xcp.") for node in kept):
        raise BenchError("the held operating point lacks the bias and pump nodes")
    return found["v(vhalf)"], " ".join(f"v({node})={value:.6g}" for node, value in sorted(kept.items()))


def run_settle(label, start, settled, folder, header, netlist, vdd, nodeset=""):
    """Hold errors of both nodes and the slow node's time constant."""
    name = f"settle_{label}"
    data = folder / f"{name}.txt"
    for attempt, first_step in enumerate(FIRST_STEPS):
        try:
            ngspice.run(settle_deck(start, header, netlist, vdd, data.name, first_step, nodeset),
                        folder, f"{name}_{attempt}" if attempt else name)
            break
        except ngspice.SimulationError as error:
            # With a 1 ps first step the run stopped at ff and -40 C on the HOLD
            # edge, where VHALF falls onto the nodes. A smaller first step runs
            # through, so a run stopped on its time step is retried once that way.
            if "Timestep too small" not in str(error) or attempt == len(FIRST_STEPS) - 1:
                raise
            log(f"start {start:.4g} V: the run stopped on its time step, so it is run again "
                f"with a {FIRST_STEPS[attempt + 1]:.1e} s first step")
    table = measure.read_table(data, SAVED)
    time = table["time"]
    instant = SETTLE_CYCLES * REFCLK_PERIOD
    nodes = {name: table[vector] for name, vector in NODES.items()}
    errors = hold_errors(time, nodes, table["v(vhalf)"], instant, settled)
    tau = time_constant(time, table["v(xlpf.zero)"] - settled)
    log(f"start {start:.4g} V: VCTRL {1e3 * errors['vctrl']:.3f} mV, ZERO "
        f"{1e3 * errors['zero']:.3f} mV from VHALF after {SETTLE_CYCLES} cycles, "
        f"time constant {1e9 * tau:.1f} ns, VHALF {table['v(vhalf)'][0]:.4f} V before HOLD")
    data.unlink()
    return errors, tau


def leakage_currents(text):
    """Filter leakage and the pump and V-to-I load at each point, from the leakage log.

    Currents are positive into the block. Every point must have run at
    LEAKAGE_TEMP, because reset re-reads the corner's own .temp.
    """
    count = len(LEAKAGE_POINTS)
    names = [f"leak{index}" for index in range(count)] + [f"load{index}" for index in range(count)]
    found = ngspice.values(text, names)
    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if len(temperatures) != count or any(
            abs(float(value) - LEAKAGE_TEMP) > 1e-6 for value in temperatures):
        raise BenchError(f"the leakage points ran at {', '.join(temperatures) or 'no stated'} C, "
                         f"not {LEAKAGE_TEMP} C")
    return ([found[f"leak{index}"] for index in range(count)],
            [found[f"load{index}"] for index in range(count)])


def run_leakage(folder, header, netlist, vdd):
    """Filter leakage (switches) at each forced VCTRL, positive into the filter."""
    text = ngspice.run(leakage_deck(header, netlist, vdd), folder, "leakage")
    filter_currents, loads = leakage_currents(text)
    for voltage, current, load in zip(LEAKAGE_POINTS, filter_currents, loads):
        log(f"{LEAKAGE_TEMP} C, VCTRL {voltage} V, into the block: filter "
            f"{1e9 * current:+.3f} nA, pump and V-to-I {1e9 * load:+.3f} nA")
    return filter_currents


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)

    settled, nodeset = run_settled(folder, header, netlist, vdd)
    worst, taus = 0.0, []
    for label, start in (("low", 0.0), ("high", vdd)):
        errors, tau = run_settle(label, start, settled, folder, header, netlist, vdd, nodeset)
        worst = max(worst, *errors.values())
        taus.append(tau)
    leakage = worst_leakage(run_leakage(folder, header, netlist, vdd))

    cpu = bench.cpu_seconds()
    print(f"settle_cycles = {SETTLE_CYCLES}")
    print(f"error_mv = {1e3 * worst:.4f}")
    print(f"vhalf_v = {settled:.5f}")
    print(f"leakage_na = {1e9 * leakage:.4f}")
    print(f"tau_ns = {1e9 * max(taus):.2f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    if worst > ERROR_LIMIT:
        raise BenchError(f"the held nodes are {1e3 * worst:.3f} mV from VHALF after "
                         f"{SETTLE_CYCLES} cycles, over {1e3 * ERROR_LIMIT:.0f} mV")
    if leakage > LEAKAGE_LIMIT:
        raise BenchError(f"filter leakage {1e9 * leakage:.2f} nA is over the "
                         f"{1e9 * LEAKAGE_LIMIT:.0f} nA of VCTRL's whole budget")


if __name__ == "__main__":
    bench.run(main, "hold.py")
