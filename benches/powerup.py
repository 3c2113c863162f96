#!/usr/bin/env python3
# ============================================================================
# powerup.py    Start-up from a supply ramp and PDN's release
# ============================================================================
"""Bias currents within 1% inside the bias wait, and the ring and FB running inside the hold wait."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import divider  # noqa: E402
from blendt import bench, decks, measure, ngspice  # noqa: E402
from blendt.bench import BenchError, log  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
RAMP = 100e-9
RELEASE = 150e-9
PDN_EDGE = 20e-12

REFCLK_PERIOD = 4e-9
BIAS_WAIT = 64 * REFCLK_PERIOD
HOLD_WAIT = 128 * REFCLK_PERIOD
TOLERANCE = 0.01
# the leg's resting gate may move no current by more than this fraction
LEG_SHIFT_LIMIT = 1e-3

BIAS_TAIL = 10e-9
# step bounds, each run again on the next where a run stops on its time step;
# the ramp needs 10 ps, the bias path alone 50 ps (100 ps stopped at tt and
# ff), and the ring 3 ps once it runs (4 ps stopped at ff)
BIAS_STEPS = (50e-12, 10e-12)
RAMP_STEPS = (10e-12, 5e-12, 2.5e-12)
RING_STEPS = (3e-12, 2e-12, 1e-12)
# the first window holds LEAST_PERIODS FB periods after the first at the four
# corners; a release with fewer is run again over the last one
RING_WINDOWS = (32e-9, 56e-9)
# the ramp's end state is read from its last nanosecond
RAMP_SAVED = 1e-9
HANDOVER = 0.1e-9

BAND = 16
RATIO, SELECT0, SELECT1 = 24, 0, 1
MID_CODE = 32
LEAST_PERIODS = 3

CLOCK_ROOT_LOAD = "20f"
DUMMY_LOAD = "0.5f"

CURRENTS = {"nbias": "v(nbias)", "pbias": "v(pbias)", "pump": "@n.xcp.n65[ids]"}
LEG = {"leg": "@n.xbias.n33[ids]", "gate": "@n.xbias.n34[ids]"}
LEG_GATE = "xbias.nsu"
RING_SAVED = ["v(p2)", "v(fbclk)"]

BIAS_NETS = ("vhalf", "vctrl", "nbias", "ncas", "pbias", "pcas", "rbias", "sn", "sp")
BIAS_INSTANCES = ("xbias", "xcp", "xlpf", "xv2i")
RING_NETS = ("p1", "p2", "p3", "prescale", "quarter", "fbclk", "late")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def settle_time(time, signal, target, tolerance, start):
    """Time after start from which the signal stays within tolerance of the target to the end.

    The tolerance is a fraction of |target|. The instant is interpolated
    between the last sample outside the band and the next one.
    """
    time, signal = measure._waveform(time, signal)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise at every one of at least 2 points")
    target, tolerance, start = (float(value) for value in (target, tolerance, start))
    if not math.isfinite(target) or target == 0:
        raise measure.MeasureError(f"target {target!r} must be finite and not zero")
    if not 0 < tolerance < 1:
        raise measure.MeasureError(f"tolerance {tolerance!r} must lie between 0 and 1")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"start {start:.6g} s lies outside the data")

    band = tolerance * abs(target)
    error = np.abs(signal - target)
    if error[-1] > band:
        raise measure.MeasureError(f"the signal ends at {signal[-1]:.6g}, outside "
                                   f"{100 * tolerance:g}% of {target:.6g}")
    inside = time >= start
    outside = np.nonzero(inside & (error > band))[0]
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    fraction = (error[k] - band) / (error[k] - error[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start)


def last_point(text):
    """{vector: value} at the last point of an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError("not an ngspice ASCII raw file") from None
    if count < 2 or points < 1:
        raise measure.MeasureError(f"raw file with {count} vectors and {points} points")
    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.split()
        if len(fields) < 3:
            raise measure.MeasureError(f"raw variable line {line.strip()!r} does not parse")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise measure.MeasureError(f"raw file holds {len(numbers)} numbers, not "
                                   f"{points} points of {count} vectors")
    try:
        last = [float(value) for value in numbers[-count:]]
    except ValueError:
        raise measure.MeasureError("a value of the raw file's last point does not parse") from None
    if not all(math.isfinite(value) for value in last):
        raise measure.MeasureError("the raw file's last point holds NaN or infinity")
    return dict(zip(names, last))


def node_levels(point):
    """Node voltages of a raw point, without the devices' internal nodes."""
    levels = {}
    for name, value in point.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            levels[match.group(1)] = value
    if not levels:
        raise measure.MeasureError("the raw point holds no node voltage")
    return levels


def bias_levels(levels):
    """Levels of the bias-path deck's own nodes: its nets, its pins and its blocks' inner nodes."""
    nets = set(BIAS_NETS) | set(core_pins(0, static))
    kept = {node: value for node, value in levels.items()
            if node in nets or node.split(".")[0] in BIAS_INSTANCES}
    lacking = sorted(nets - set(kept))
    if lacking:
        raise measure.MeasureError(f"the ramp's end state lacks {', '.join(lacking)}")
    return kept


def ring_levels(levels):
    """Levels of every node of the whole set but the supply and the pins' drive nodes."""
    return {node: value for node, value in levels.items()
            if node != "vdd" and not node.startswith("drive_")}


def counted_periods(ring_edges, divided_edges, ratio, least=LEAST_PERIODS):
    """Ring periods in each FB period after the first, which starts from the divider's power-up state."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if ring_edges.size < 2:
        raise measure.MeasureError(f"{ring_edges.size} ring edges, need at least 2")
    divided = divider.judged_edges(ring_edges, divided[divided > ring_edges[0]])
    if divided.size < least + 2:
        raise measure.MeasureError(f"{max(divided.size - 2, 0)} FB periods after the first, "
                                   f"need {least}")
    cycles = divider.period_cycles(ring_edges, divided)
    return cycles, divider.miscounts(cycles[1:], ratio)


def largest_shift(free, grounded):
    """Largest relative change of the operating-point values when the leg's gate is grounded."""
    if not free or set(free) != set(grounded):
        raise measure.MeasureError("the two operating points name different values")
    shifts = {}
    for name, value in free.items():
        if not math.isfinite(value) or value == 0 or not math.isfinite(grounded[name]):
            raise measure.MeasureError(f"{name} reads {value!r} and {grounded[name]!r}")
        shifts[name] = abs(grounded[name] - value) / abs(value)
    worst = max(shifts, key=shifts.get)
    return worst, shifts[worst]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def ramped(value):
    """Pin level that follows the supply ramp; 0 stays at ground."""
    return f"pwl(0 0 {RAMP:.6e} {{vdd}})" if value else 0


def pdn_source(release, ramp=True):
    """PDN high with the supply, low from the release (None: never released)."""
    high = f"0 0 {RAMP:.6e} {{vdd}}" if ramp else "0 {vdd}"
    if release is None:
        return f"pwl({high})"
    return f"pwl({high} {release:.6e} {{vdd}} {release + PDN_EDGE:.6e} 0)"


def static(value):
    """Pin level at full supply."""
    return 1 if value else 0


def core_pins(pdn, supply):
    """Static pins of the sequencer's bias and hold states: HOLD on, pump off, mid trim."""
    pins = {"hold": 1, "holdb": 0, "pumpen": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pins.update({f"t{bit}": (MID_CODE >> bit) & 1 for bit in range(6)})
    levels = {pin: supply(value) for pin, value in pins.items()}
    levels["pdn"] = pdn
    return levels


def bias_blocks():
    return """xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xcp   vdd 0 up upb dn dnb pumpen t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas vctrl cp
xlpf  0 vctrl hold holdb vhalf lpf
xv2i  vdd 0 vctrl rbias sn sp v2i"""


def ring_blocks():
    return f"""xring    vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout     vdd 0 p1 clkout outbuf
xtap     vdd 0 p2 prescale tapbuf
xdummy   vdd 0 p3 dummy tapbuf
croot    clkout 0 {CLOCK_ROOT_LOAD}
cdummy   dummy  0 {DUMMY_LOAD}
xtspc4   vdd 0 prescale quarter tspc4
xdiv456  vdd 0 quarter s0 s1 fbclk div456
xpfd     vdd 0 ref fbclk long fup fupb fdn fdnb pfd
xarbiter vdd 0 ref fbclk late arbiter"""


def circuit(header, netlist, pdn, supply=ramped, ring=True):
    """Bias, idle pump, held filter and V-to-I, and with ring the oscillator and dividers."""
    levels = core_pins(pdn, supply)
    if ring:
        levels.update({f"b{bit}": supply((BAND >> bit) & 1) for bit in range(5)})
        levels.update(s0=supply(SELECT0), s1=supply(SELECT1), long=0)
    ramp = supply(1)
    clocks = (f"\n{decks.driver('ref', 'ref', '0', decks.CLOCK_RESISTANCE)}" if ring else "")
    blocks = bias_blocks() + ("\n" + ring_blocks() if ring else "")
    wired = BIAS_NETS + RING_NETS if ring else BIAS_NETS
    return f""".include {header}
.include {netlist}
.options method=trap

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
vdd vdd 0 {decks.level(ramp)}
{decks.static_pins(levels)}{clocks}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The detector and arbiter load FB only; REF is held low and the pump idles.
{blocks}

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
{decks.net_wire_loads(wired, "cw_", 8)}"""


def bias_deck(header, netlist, levels, data, step):
    """Bias path alone from the ramp's end state to the end of the bias wait."""
    stop = HANDOVER + BIAS_WAIT + BIAS_TAIL
    traces = list(CURRENTS.values())
    return f"""power-up bench, bias path
{circuit(header, netlist, pdn_source(HANDOVER, ramp=False), supply=static, ring=False)}

* The bias path's nodes start where the whole set's ramp left them.
{ngspice.initial_conditions(bias_levels(levels), per_line=6)}

.save {" ".join(traces)}
{decks.control(decks.tran(1e-12, stop, step), "set wr_singlescale", "set wr_vecnames",
               f"wrdata {data} {' '.join(traces)}")}"""


def ramp_deck(header, netlist, raw, step):
    """Whole set from the ramp to just before PDN's release, ending in a raw file of every node."""
    stop = RELEASE - HANDOVER
    return f"""power-up bench, supply ramp
{circuit(header, netlist, pdn_source(None))}

{decks.control(f"tran 1e-12 {stop:.6e} {stop - RAMP_SAVED:.6e} {step:.3e}",
               "set filetype=ascii", f"write {raw}")}"""


def ring_deck(header, netlist, levels, data, step, window):
    """Whole set from the ramp's end state, PDN released after the handover."""
    return f"""power-up bench, release
{circuit(header, netlist, pdn_source(HANDOVER, ramp=False), supply=static)}

* The ramp ran on longer steps, so its end state is carried over node by node
* and the devices' internal nodes are solved from it.
{ngspice.initial_conditions(ring_levels(levels), per_line=6)}

{decks.transient(RING_SAVED, data, HANDOVER + window, 1e-12, step, initial=False)}"""


def op_deck(header, netlist, vdd):
    """Operating point at full supply with PDN low, then with the leg's gate grounded."""
    traces = list(CURRENTS.values()) + list(LEG.values())
    steps = []
    for label, resistance in (("free", "1e15"), ("grounded", "1e-3")):
        steps += [f"alterparam rleg={resistance}", "reset", "op"]
        steps += [f"let {label}_{name} = {trace}" for name, trace in {**CURRENTS, **LEG}.items()]
        steps.append("print " + " ".join(f"{label}_{name}" for name in {**CURRENTS, **LEG}))
    return f"""power-up bench, operating points
{circuit(header, netlist, 0, supply=static, ring=False)}
.param rleg=1e15
rleg {LEG_GATE} 0 {{rleg}}
.nodeset v(vhalf)={vdd / 2:.6g}
.save {" ".join(traces)}
{decks.control(*steps)}"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_stepped(deck, steps, folder, name):
    """Run the deck on the first step bound, and again on the next where it stops on its time step.

    Floating nodes of the dividers during the ramp and the ring's start from
    its metastable point stopped some runs on their time step at one bound
    and not at a shorter one.
    """
    for index, step in enumerate(steps):
        try:
            return ngspice.run(deck(step), folder, f"{name}_{index}" if index else name)
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or index == len(steps) - 1:
                raise
            log(f"{name}: the run stopped on its time step at a {1e12 * step:g} ps bound, so it is "
                f"run again at {1e12 * steps[index + 1]:g} ps")
    raise BenchError(f"{name}: no step bound given")


def run_ops(folder, header, netlist, vdd):
    """Operating-point currents with the leg free and grounded, and the leg's resting currents."""
    text = ngspice.run(op_deck(header, netlist, vdd), folder, "operating")
    names = [f"{label}_{name}" for label in ("free", "grounded") for name in {**CURRENTS, **LEG}]
    found = ngspice.values(text, names)
    free = {name: found[f"free_{name}"] for name in CURRENTS}
    grounded = {name: found[f"grounded_{name}"] for name in CURRENTS}
    leg = {name: abs(found[f"free_{name}"]) for name in LEG}
    log(f"operating point: NBIAS {free['nbias']:.5f} V, PBIAS {free['pbias']:.5f} V, "
        f"replica current {1e6 * abs(free['pump']):.3f} uA; leg {1e9 * leg['leg']:.3f} nA, "
        f"its gate's pull-up {1e9 * leg['gate']:.1f} nA")
    return free, grounded, leg


def run_ramp(folder, header, netlist):
    """Node levels at the ramp's end and the supply current in power-down."""
    raw = folder / "ramp.raw"
    run_stepped(lambda step: ramp_deck(header, netlist, raw.name, step), RAMP_STEPS, folder, "ramp")
    point = last_point(raw.read_text())
    if "i(vdd)" not in point:
        raise BenchError("the ramp's raw file lacks the supply current")
    raw.unlink()
    return node_levels(point), abs(point["i(vdd)"])


def run_bias(folder, header, netlist, targets, levels):
    """Time after PDN's release at which each current settles within 1% of its operating point."""
    data = folder / "bias.txt"
    run_stepped(lambda step: bias_deck(header, netlist, levels, data.name, step), BIAS_STEPS,
                folder, "bias")
    table = measure.read_table(data, list(CURRENTS.values()))
    times = {}
    for name, trace in CURRENTS.items():
        try:
            times[name] = settle_time(table["time"], table[trace], targets[name], TOLERANCE, HANDOVER)
        except measure.MeasureError as error:
            raise BenchError(f"{name} after PDN's release: {error}") from None
        log(f"{name}: within {100 * TOLERANCE:g}% of its operating point {1e9 * times[name]:.1f} ns "
            f"after PDN's release")
    data.unlink()
    return times


def run_window(folder, header, netlist, vdd, levels, window, name):
    """Ring and FB rising edges over one window, timed from PDN's release."""
    data = folder / f"{name}.txt"
    run_stepped(lambda step: ring_deck(header, netlist, levels, data.name, step, window), RING_STEPS,
                folder, name)
    table = measure.read_table(data, RING_SAVED)
    time = table["time"] - HANDOVER
    ring = measure.crossings(time, table["v(p2)"], vdd / 2, "rise", 0.0, None)
    divided = measure.crossings(time, table["v(fbclk)"], vdd / 2, "rise", 0.0, None)
    data.unlink()
    if ring.size < 2:
        raise BenchError(f"the ring made {ring.size} edges in {1e9 * window:.0f} ns after "
                         "PDN's release")
    return ring, divided


def run_ring(folder, header, netlist, vdd, levels):
    """Ring and FB from the ramp's end state, over the first window that holds enough FB periods."""
    for index, window in enumerate(RING_WINDOWS):
        name = "ring" if index == 0 else f"ring_{1e9 * window:.0f}ns"
        ring, divided = run_window(folder, header, netlist, vdd, levels, window, name)
        judged = divider.judged_edges(ring, divided[divided > ring[0]])
        if judged.size >= LEAST_PERIODS + 2 or index == len(RING_WINDOWS) - 1:
            break
        log(f"ring: {max(judged.size - 2, 0)} FB periods after the first in {1e9 * window:.0f} ns, "
            f"so the release is run again over {1e9 * RING_WINDOWS[-1]:.0f} ns")

    cycles, bad = counted_periods(ring, divided, RATIO)
    frequency = RATIO * (judged.size - 2) / (judged[-1] - judged[1])
    log(f"ring: first FB period "
        f"{cycles[0]:.2f} ring periods; {cycles.size - 1} FB periods after it of "
        f"{', '.join(f'{value:.2f}' for value in cycles[1:])}, the last ending "
        f"{1e9 * judged[-1]:.2f} ns after PDN's release; ring {frequency / 1e9:.3f} GHz")
    return judged[1], len(bad), cycles.size - 1, frequency


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)

    free, grounded, leg = run_ops(folder, header, netlist, vdd)
    worst, shift = largest_shift(free, grounded)
    levels, power_down = run_ramp(folder, header, netlist)
    times = run_bias(folder, header, netlist, free, levels)
    counting, miscounted, periods, frequency = run_ring(folder, header, netlist, vdd, levels)

    cpu = bench.cpu_seconds()
    print(f"nbias_settle_ns = {1e9 * times['nbias']:.2f}")
    print(f"pbias_settle_ns = {1e9 * times['pbias']:.2f}")
    print(f"pump_settle_ns = {1e9 * times['pump']:.2f}")
    print(f"bias_wait_ns = {1e9 * BIAS_WAIT:.0f}")
    print(f"fb_counting_ns = {1e9 * counting:.3f}")
    print(f"fb_periods = {periods}")
    print(f"fb_miscounts = {miscounted}")
    print(f"ring_ghz = {frequency / 1e9:.4f}")
    print(f"power_down_ua = {1e6 * power_down:.4f}")
    print(f"leg_rest_na = {1e9 * (leg['leg'] + leg['gate']):.3f}")
    print(f"leg_shift_pct = {100 * shift:.5f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")

    slow = [name for name, value in times.items() if value > BIAS_WAIT]
    if slow:
        raise BenchError(f"{', '.join(slow)} not within {100 * TOLERANCE:g}% inside the "
                         f"{1e9 * BIAS_WAIT:.0f} ns bias wait")
    if miscounted:
        raise BenchError(f"{miscounted} FB periods were not {RATIO} ring periods")
    if counting > BIAS_WAIT + HOLD_WAIT:
        raise BenchError(f"FB counts from {1e9 * counting:.1f} ns, after the hold wait")
    if shift > LEG_SHIFT_LIMIT:
        raise BenchError(f"grounding the leg's gate moves {worst} by {100 * shift:.3f}%")


if __name__ == "__main__":
    bench.run(main, "powerup.py")
