#!/usr/bin/env python3
# ============================================================================
# budget.py    Random-jitter and supply-jitter budget at one corner
# ============================================================================
"""Random jitter at 6.0 GHz, 10 kHz to 100 MHz, at one corner.

The figures are estimates from simulated device noise and sensitivities.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so no transient here carries noise, and the jitter of a
noiseless transient is never taken as random jitter.

The loop parameters at N = 24 come from block runs at the corner, as in the
model bench: the band search, the lock VCTRL and kappa, the pump currents,
the detector's reset width, the divider's delay and R1, C1, C2. The ring
runs with bias, v2i, outbuf into 20 fF and both tap buffers into the
prescaler's load, on the lock band with VCTRL at its lock voltage through
1 kOhm, at 200 time steps a cycle with trap.

Sources and methods:

- Ring. Charge kicks at stage 1's output P1 and at its two starving nodes,
  one transient of 24 kicks for each node kind, give the impulse
  sensitivity function. Each kick's shift is read from the later edges of
  all three taps against the edges of a kick-free transient, continued
  from its settled cycles as periodic trains. Two kick sizes at one phase
  of P1 must agree, and the cycle's mean sensitivity must predict the
  frequency change of a steady current into P1. Every ring node is then held at its voltage in the
  kick-free transient at 48 points over a cycle, and .noise there gives
  each device's white and flicker noise (fitted at 10 kHz and 1 GHz). White
  noise is weighted by the sensitivity squared over the cycle; flicker is
  taken as one slow source per device whose amplitude follows its bias, so
  that only the cycle's mean of sensitivity times amplitude counts. The
  other two stages are taken as copies of stage 1, although their loads
  differ (outbuf on P1, tap buffers on P2 and P3). The bank drivers' noise
  is left out, because the noise runs hold their nodes.
- Bias and v2i. Their noise reaches the ring's starving gates SN and SP.
  Two small current injections in the kick-free transient give the ring's
  frequency sensitivity to each node, and .noise of bias, v2i and ring at
  its operating point gives the correlated noise of SN and SP through those
  sensitivities. The referral is quasi-static, which holds for noise far
  below the carrier.
- Pump and R1. .noise of bias and pump with UP and DN held on at the lock
  VCTRL gives the pump's noise current, which flows only during each reset
  pulse: it is gated by the measured reset width once a reference period.
  Noise with the switches off is left out. R1 adds 4kTR1 in series with C1.
- Reference side. The timing noise of refbuf and the detector from the
  reference's edge to UP, and of the tap buffer, prescaler, divider and
  detector from the clock's edge to DN, is taken at each switching point
  along the traced edge path: a node's noise current at the bias of its
  crossing, integrated over the time that its edge takes from the rail to
  VDD/2, over the current that drives it. The nodes are taken as
  independent, and the detector's reset path is left out, since it ends UP
  and DN together. The reference itself lies outside the IP and is taken
  as noiseless.
- Output buffer. The same switching-point method at CLKOUT's rising edge;
  its noise is outside the loop and is counted with the ring.

The loop shapes each source with the model's linear transfer at the
corner: the ring's and the bias and v2i noise by |1/(1+G)|^2, the pump and
R1 from their injection at VCTRL, and the reference side by |G/(1+G)|^2.
phase_noise.csv in the run folder holds the closed-loop phase noise of each
source in dBc/Hz.
"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from blendt import decks, measure, ngspice, noise  # noqa: E402
from blendt import model  # noqa: E402
from blendt.bench import BenchError, cpu_seconds, log  # noqa: E402
import model as blocks  # noqa: E402
import supply  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
REFERENCE_FREQUENCY = 250e6
RATIO = 24
TARGET = RATIO * REFERENCE_FREQUENCY
PERIOD = 1 / TARGET
STEPS_PER_CYCLE = 200
BAND_LOW, BAND_HIGH = 10e3, 100e6

START_CYCLES = 6                # the ring's period settles within four
REFERENCE_CYCLES = 12           # settled cycles of the kick-free run
SNAPSHOT_CYCLE = START_CYCLES + 2
PERIODIC_LIMIT = 10e-15         # kick-free edges off their periodic train
KICKS = 24                      # a transient, for each node kind
KICK_SPACING = 1.5              # cycles between kicks
KICK_SETTLE = 0.8               # cycles after a kick before its shift is read
KICK_WIDTH = 3e-12
KICK_CHARGE = 0.1e-15
KICK_GUARD = PERIOD / 8         # edges this close before a kick are left out
LINEARITY_KICKS = (1, -1, 2)    # times KICK_CHARGE, all at P1's falling edge
LINEARITY_KIND = "output"
LINEARITY_LIMIT = 0.05
KIND_NODES = {"output": "p1", "pmos_source": "xring.ps1", "nmos_source": "xring.ns1"}
STAGE_DEVICES = ("nsp1", "np1", "nn1", "nsn1")
STAGES = 3

# Current steps into SN, SP and P1 in turn after the kick section. The step
# into P1 is small, because at ss_wire2x 2 uA moved the frequency 11% less
# than 0.5 uA did, for each uA.
INJECTED = {"sn": 1e-6, "sp": 1e-6, "p1": 0.5e-6}
ISF_CHECK_LIMIT = 0.1
INJECTION_EDGE = 20e-12
INJECTION_SETTLE = 0.25e-9      # SN and SP settle within a cycle
INJECTION_CYCLES = 4

BIAS_POINTS = 48
FIT_LOW, FIT_HIGH = 1e4, 1e9    # white and flicker fit of each device
FIT_CHECK = 1e6
SPECTRUM_START, SPECTRUM_STOP, SPECTRUM_POINTS = 1e3, 1e10, 5

TIMING_STEP = 2e-12
# The detector may start with UP or DN set. The divider's first FB edge,
# 2.15 to 2.21 ns into the run, ends that state, so the REF edge at 3 ns
# finds UP low, and REF is high for 1 ns only to rise again there. DN's path
# is read from that FB edge, at least 1.5 ns into the run, after the
# prescaler's start.
REFERENCE_EDGES = (1e-9, 3e-9)
REFERENCE_HIGH = 1e-9
TIMING_STOP = 3.5e-9
PATH_ENDS = (("up", "refin", 0.5e-9), ("dn", "clkin", 1.5e-9))
LOOKBACK = 150e-12

OFFSETS_PER_DECADE = 100
CSV_PER_DECADE = 20

EDGE = 20e-12
STATIC_SOURCE = "1k"
CLOCK_SOURCE = "200"
PRESCALER_LOAD = "{0.5f*cap_scale}"
CLOCK_ROOT_LOAD = "20f"
MID_CODE = 32
DIVIDE_SELECT = {"s0": 0, "s1": 1}

SOURCES = ("ring", "pump_r1", "reference", "bias_v2i")

APPROXIMATIONS = (
    "stages 2 and 3 of the ring are taken as copies of stage 1",
    "the bank drivers' noise is left out",
    "flicker noise is one slow source per device whose amplitude follows its bias",
    "bias and v2i noise is referred quasi-statically through SN and SP",
    "the pump's noise is its noise with UP and DN held on, gated by the reset width",
    "the reference side and the output buffer are taken at their switching points, "
    "each node independent, the detector's reset path left out",
    "the reference input is noiseless",
)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Device:
    vector: str                 # noise vector stem, n.xring.np1
    drain: str
    gate: str
    source: str


def instance(netlist_text, cell, name, connections):
    """Devices of one instance and its nodes other than the supplies, in top-level names."""
    lines = blocks.subcircuit(netlist_text, cell)
    ports = [port.lower() for port in lines[0].split()[2:]]
    if len(ports) != len(connections):
        raise BenchError(f"{cell} has {len(ports)} ports, {len(connections)} given")
    mapping = dict(zip(ports, connections))

    def node(text):
        text = text.lower()
        return mapping[text] if text in mapping else f"{name}.{text}"

    devices, nodes = [], []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "n":
            drain, gate, source, bulk = (node(word) for word in words[1:5])
            devices.append(Device(f"n.{name}.{words[0].lower()}", drain, gate, source))
            touched = (drain, gate, source, bulk)
        elif kind == "r":
            first, second = node(words[1]), node(words[2])
            devices.append(Device(f"r.{name}.{words[0].lower()}", first, "", second))
            touched = (first, second)
        elif kind == "c":
            touched = (node(words[1]), node(words[2]))
        else:
            raise BenchError(f"{cell}: element {words[0]} is not a device, resistor or capacitor")
        for each in touched:
            if each not in nodes and each not in ("vdd", "0"):
                nodes.append(each)
    return devices, nodes


def attached(devices, node):
    return [device for device in devices if node in (device.drain, device.source)]


def weights_of(devices, weights):
    return {device.vector: (weights.get(device.drain, 0), weights.get(device.source, 0))
            for device in devices}


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
def pwl(points):
    return " ".join(f"{time:.9e} {value:.9e}" for time, value in points)


def kick_points(kicks):
    """PWL points of triangular current kicks, each (centre, charge)."""
    points = [(0.0, 0.0)]
    for centre, charge in sorted(kicks):
        peak = 2 * charge / KICK_WIDTH
        points += [(centre - KICK_WIDTH / 2, 0.0), (centre, peak), (centre + KICK_WIDTH / 2, 0.0)]
    return points


def step_points(steps):
    """PWL points of current steps, each (start, stop, current)."""
    points = [(0.0, 0.0)]
    for start, stop, current in sorted(steps):
        points += [(start, 0.0), (start + INJECTION_EDGE, current),
                   (stop, current), (stop + INJECTION_EDGE, 0.0)]
    return points


def transient(traces, data, stop, step):
    return f""".save {' '.join(traces)}
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
set wr_singlescale
set wr_vecnames
wrdata {data} {' '.join(traces)}
echo {ngspice.END_MARKER}
.endc
.end
"""


def oscillator(band, vctrl):
    """Bias, v2i, ring and its loads on band, VCTRL from vctrl through 1 kOhm."""
    pins = {f"b{index}": bit for index, bit in enumerate(blocks.bits(band, 5))}
    pins["pdn"] = 0
    return f"""vdd  vdd 0 {{vdd}}
{decks.static_pins(pins)}
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
vcs vcs 0 dc {vctrl:.6f} ac 1
rcs vcs vctrl {STATIC_SOURCE}

xv2i  vdd 0 vctrl rbias sn sp v2i
xring vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout  vdd 0 p1 clkout outbuf
xtap  vdd 0 p2 pclk tapbuf
xdum  vdd 0 p3 pdum tapbuf
croot clkout 0 {CLOCK_ROOT_LOAD}
cpre  pclk   0 {PRESCALER_LOAD}
cdum  pdum   0 {PRESCALER_LOAD}

cw1 p1    0 {{wire_cap}}
cw2 p2    0 {{wire_cap}}
cw3 p3    0 {{wire_cap}}
cw4 sn    0 {{wire_cap}}
cw5 sp    0 {{wire_cap}}
cw6 rbias 0 {{wire_cap}}
cw7 vctrl 0 {{wire_cap}}
cw8 vhalf 0 {{wire_cap}}
"""


def ring_deck(header, netlist, band, vctrl, stop, traces, data, kicks=None, injections=None):
    """Kick-free or kicked transient of the ring; kicks {node: [(centre, charge)]},
    injections {node: [(start, stop, current)]}."""
    sources = []
    for index, (node, each) in enumerate(sorted((kicks or {}).items())):
        sources.append(f"ikick{index} 0 {node} pwl({pwl(kick_points(each))})")
    for index, (node, each) in enumerate(sorted((injections or {}).items())):
        sources.append(f"iinject{index} 0 {node} pwl({pwl(step_points(each))})")
    return f"""budget bench ring
.include {header}
.include {netlist}
.options method=trap

{oscillator(band, vctrl)}
{chr(10).join(sources)}

* The ring's operating point is its metastable state, so the run starts
* from these tap levels with every other node at 0 V.
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0
{transient(traces, data, stop, PERIOD / STEPS_PER_CYCLE)}"""


def forced_deck(title, header, netlist, instances, nodes, snapshots, vectors, currents, prefix):
    """.noise at each snapshot with every listed node held by its own source.

    The output is the sum of each source's current times the node's weight
    (its position in nodes, from 1), through one-ohm current sensors, so a
    device between nodes a and b reaches it with gain w_a - w_b. vectors[k]
    lists the noise vectors written for snapshot k to prefix{k}.txt, and
    currents[k] the nodes whose source current is printed as current{k}_{j}.
    """
    count = len(nodes)
    sources = [f"vf{index} {node} 0 dc {snapshots[0][node]:.6f}{' ac 1' if index == 0 else ''}"
               for index, node in enumerate(nodes)]
    chain = [f"hw{index} sum{index} {'sum' + str(index + 1) if index + 1 < count else '0'} vf{index} {index + 1}"
             for index in range(count)]
    steps = []
    for index, (snapshot, wanted, probes) in enumerate(zip(snapshots, vectors, currents)):
        steps += [f"alter vf{position} dc={snapshot[node]:.6f}" for position, node in enumerate(nodes)]
        steps.append("op")
        for probe, node in enumerate(probes):
            steps += [f"let current{index}_{probe} = i(vf{nodes.index(node)})",
                      f"print current{index}_{probe}"]
        steps += [f"noise v(sum0) vf0 dec 1 {FIT_LOW:.0e} {FIT_HIGH:.0e} 1", "setplot noise1",
                  f"wrdata {prefix}{index}.txt {' '.join('onoise_' + vector for vector in wanted)}",
                  "destroy all"]
    newline = "\n"
    return f"""{title}
.include {header}
.include {netlist}
* KLU breaks .noise in this ngspice, so the noise decks keep Sparse.
.options sparse

vdd vdd 0 {{vdd}}
{newline.join(instances)}
{newline.join(sources)}
{newline.join(chain)}
rsum sum0 0 1g

.control
set wr_singlescale
set wr_vecnames
{newline.join(steps)}
echo {ngspice.END_MARKER}
.endc
.end
"""


def forced_noise(folder, name, header, netlist, instances, nodes, snapshots, groups, probes):
    """Per-device noise (white, flicker) at each snapshot, and the printed node currents.

    groups[k] lists the devices wanted at snapshot k, probes[k] the nodes
    whose source current is read there.
    """
    weights = {node: index + 1 for index, node in enumerate(nodes)}
    vectors = [[device.vector for device in group] for group in groups]
    text = ngspice.run(forced_deck(f"budget bench {name}", header, netlist, instances, nodes, snapshots,
                                   vectors, probes, f"{name}_"), folder, name)
    names = [f"current{index}_{probe}" for index, each in enumerate(probes) for probe in range(len(each))]
    printed = ngspice.values(text, names) if names else {}
    results = []
    for index, group in enumerate(groups):
        path = Path(folder) / f"{name}_{index}.txt"
        table = noise.read_spectra(path, ["onoise_" + device.vector for device in group])
        path.unlink()
        spectra = noise.device_spectra({device.vector: table["onoise_" + device.vector] for device in group},
                                       weights_of(group, weights))
        fitted = {}
        for device in group:
            white, flicker = noise.white_and_flicker(table["frequency"], spectra[device.vector],
                                                     FIT_LOW, FIT_HIGH)
            fitted[device.vector] = (white, flicker, table["frequency"], spectra[device.vector])
        currents = [printed[f"current{index}_{probe}"] for probe in range(len(probes[index]))]
        results.append((fitted, currents))
    return results


def fit_check(fitted):
    """Largest departure at FIT_CHECK of a device's spectrum from its white and flicker fit."""
    worst = 0.0
    for white, flicker, frequencies, spectrum in fitted.values():
        index = int(np.argmin(np.abs(frequencies - FIT_CHECK)))
        predicted = white + flicker / frequencies[index]
        if predicted > 0:
            worst = max(worst, abs(spectrum[index] / predicted - 1))
    return worst


# ----------------------------------------------------------------------------
# Ring: kick-free run, kicks and sensitivity
# ----------------------------------------------------------------------------
RING_TAPS = ("v(p1)", "v(p2)", "v(p3)")
OUTBUF_NODES = ("p1", "xout.m1", "xout.m2", "clkout")


def edges_of(table, vdd, start, stop):
    """{(trace, direction): crossings} of the three taps in [start, stop]."""
    return {(trace, direction): measure.crossings(table["time"], table[trace], vdd / 2, direction, start, stop)
            for trace in RING_TAPS for direction in ("rise", "fall")}


def kick_cycles(index):
    """Time of a regular kick in cycles from the origin edge.

    Kicks come every KICK_SPACING cycles and a little more, so that their
    phases step through the cycle by 1/KICKS.
    """
    return index * (KICK_SPACING + 1 / KICKS) + 0.5 / KICKS


def linearity_cycle():
    """Whole cycles from the origin edge to the cycle of the first linearity kick."""
    return math.ceil(kick_cycles(KICKS - 1) + KICK_SPACING)


class Ring:
    """The ring's kick-free run, kicked runs and their sensitivities at the lock point."""

    def __init__(self, folder, header, netlist, vdd, band, vctrl):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.band, self.vctrl = band, vctrl
        self.folder.mkdir(parents=True, exist_ok=True)
        text = Path(netlist).read_text()
        self.devices, self.nodes = instance(text, "ring", "xring",
                                            ["vdd", "0", "sn", "sp", "b0", "b1", "b2", "b3", "b4", "p1", "p2", "p3"])
        self.outbuf, _ = instance(text, "outbuf", "xout", ["vdd", "0", "p1", "clkout"])

    # kick-free run
    def reference_run(self):
        """The kick-free run, with a current step into SN, SP and P1 in turn after its settled cycles.

        The settled ring repeats each cycle within a few fs, so its edges are
        continued over the kicked runs as periodic trains (extended_edges),
        and the run stops after the injections.
        """
        kick_section = (START_CYCLES + REFERENCE_CYCLES) * PERIOD
        self.injection = INJECTION_SETTLE + (INJECTION_CYCLES + 1) * PERIOD
        self.injection_start = kick_section
        self.stop = kick_section + len(INJECTED) * self.injection
        steps = {node: [(self.injection_start + index * self.injection,
                         self.injection_start + (index + 1) * self.injection, current)]
                 for index, (node, current) in enumerate(INJECTED.items())}
        traces = sorted({f"v({node})" for node in self.nodes} | {f"v({node})" for node in OUTBUF_NODES})
        data = self.folder / "reference.txt"
        deck = ring_deck(self.header, self.netlist, self.band, self.vctrl, self.stop, traces, data.name,
                         injections=steps)
        ngspice.run(deck, self.folder, "reference")
        self.table = measure.read_table(data, traces)
        data.unlink()
        time = self.table["time"]
        self.rises = measure.crossings(time, self.table["v(p1)"], self.vdd / 2, "rise")
        self.falls = measure.crossings(time, self.table["v(p1)"], self.vdd / 2, "fall")
        settled = self.rises[START_CYCLES:][self.rises[START_CYCLES:] < kick_section]
        if settled.size < REFERENCE_CYCLES - 1:
            raise BenchError(f"the kick-free run has {settled.size} settled P1 edges before its injections")
        self.period = float(np.mean(np.diff(settled)))
        log(f"kick-free run: {1 / self.period / 1e9:.5f} GHz, {settled.size} settled cycles, "
            f"period spread {np.ptp(np.diff(settled)) * 1e15:.2f} fs")
        self.nominal = self.injected(self.injection_start - (INJECTION_CYCLES + 1) * self.period)
        self.steps = {}
        for index, node in enumerate(INJECTED):
            measured = self.injected(self.injection_start + index * self.injection + INJECTION_SETTLE)
            self.steps[node] = tuple(value - base for value, base in zip(measured, self.nominal))
            log(f"{INJECTED[node] * 1e6:.1f} uA into {node.upper()}: SN {self.steps[node][0] * 1e3:+.4f} mV, "
                f"SP {self.steps[node][1] * 1e3:+.4f} mV, {self.steps[node][2] / 1e6:+.4f} MHz")

    def extended_edges(self, start, stop):
        """{(trace, direction): edges} of the kick-free run from start to stop.

        Each train is fitted over the settled cycles before the injections
        and continued as a periodic train. A train off its fit by more than
        PERIODIC_LIMIT fails.
        """
        found, worst = {}, 0.0
        for key, edges in edges_of(self.table, self.vdd, start, self.injection_start).items():
            train, residue = noise.periodic_train(edges, stop)
            found[key] = train[train >= start]
            worst = max(worst, residue)
        if not worst <= PERIODIC_LIMIT:
            raise BenchError(f"a kick-free edge lies {worst * 1e15:.2f} fs off its periodic train")
        return found, worst

    def injected(self, start):
        """Mean SN, mean SP and frequency over INJECTION_CYCLES whole cycles from start."""
        time = self.table["time"]
        first = self.rises[self.rises >= start][0]
        last = first + INJECTION_CYCLES * self.period
        rises = self.rises[(self.rises >= first - self.period / 4) & (self.rises <= last + self.period / 4)]
        stop = rises[-1]
        frequency = (rises.size - 1) / (stop - first)
        return (noise.window_mean(time, self.table["v(sn)"], first, stop),
                noise.window_mean(time, self.table["v(sp)"], first, stop), frequency)

    def fall_phase(self):
        later = self.falls[self.falls > self.rises[START_CYCLES]]
        return float((later[0] - self.rises[START_CYCLES]) / self.period) % 1.0

    # kicks
    def schedule(self):
        """(centre, charge) of each kick: KICKS phases over the cycle, then the linearity kicks.

        The linearity kicks of q, -q and 2q fall at one phase. The -q kick
        takes back most of the first kick's shift, so that the 2q kick meets
        the ring at the same phase as the q kick.
        """
        origin, first = self.rises[START_CYCLES], linearity_cycle()
        kicks = [(origin + kick_cycles(index) * self.period, KICK_CHARGE) for index in range(KICKS)]
        fall = self.fall_phase()
        for index, scale in enumerate(LINEARITY_KICKS):
            kicks.append((origin + (first + 2 * index + fall) * self.period, scale * KICK_CHARGE))
        return kicks

    def kicked(self, kind, kicks):
        """Kick phases and sensitivities (s/C) of one node kind."""
        node = KIND_NODES[kind]
        stop = kicks[-1][0] + 2 * self.period
        data = self.folder / f"kick_{kind}.txt"
        deck = ring_deck(self.header, self.netlist, self.band, self.vctrl, stop, list(RING_TAPS), data.name,
                         kicks={node: kicks})
        ngspice.run(deck, self.folder, f"kick_{kind}")
        table = measure.read_table(data, list(RING_TAPS))
        data.unlink()
        window = (self.rises[START_CYCLES - 2], stop - self.period / 4)
        trains, residue = self.extended_edges(*window)
        reference, moved = noise.pair_edges(trains, edges_of(table, self.vdd, window[0] - self.period, stop))
        centres = np.array([centre for centre, _ in kicks])
        charges = np.array([charge for _, charge in kicks])
        shifts, spreads = noise.kick_shifts(reference, moved, centres, KICK_SETTLE * self.period, KICK_GUARD)
        own_rises = measure.crossings(table["time"], table["v(p1)"], self.vdd / 2, "rise")
        phases = noise.kick_phases(centres, own_rises, self.period)
        sensitivity = shifts / charges
        log(f"{kind} kicks into {node}: {KICK_CHARGE * 1e15:.3f} fC each, largest shift "
            f"{np.max(np.abs(shifts)) * 1e15:.1f} fs, largest edge spread in a read window "
            f"{np.max(spreads) * 1e15:.2f} fs, kick-free trains fitted within {residue * 1e15:.2f} fs")
        for phase, value, spread in zip(phases, sensitivity, spreads):
            log(f"  phase {phase:.4f}  {value * 1e-3:+10.4f} ps/fC  spread {spread * 1e15:.2f} fs")
        return phases, sensitivity

    # frequency sensitivity to SN and SP
    def control_sensitivity(self):
        k_sn, k_sp = noise.control_sensitivities(self.steps["sn"], self.steps["sp"])
        log(f"ring sensitivity: {k_sn / 1e9:+.4f} GHz/V to SN, {k_sp / 1e9:+.4f} GHz/V to SP")
        return k_sn, k_sp

    def isf_check(self, phases, sensitivity):
        """(measured, predicted) fractional frequency change for the current step into P1.

        A steady current I into a node moves the frequency by -I times the
        cycle's mean sensitivity, which checks the kicks' scale.
        """
        grid = np.arange(BIAS_POINTS) / BIAS_POINTS
        mean = float(np.mean(noise.periodic_interpolation(phases, sensitivity, grid)))
        return self.steps["p1"][2] / self.nominal[2], -INJECTED["p1"] * mean

    # noise at bias points
    def snapshots(self, origin_cycle):
        time = self.table["time"]
        start = self.rises[origin_cycle]
        found = []
        for index in range(BIAS_POINTS):
            moment = start + index / BIAS_POINTS * self.period
            found.append({node: float(np.interp(moment, time, self.table[f"v({node})"])) for node in self.nodes})
        return found

    def device_noise(self, snapshots):
        """{device: (white, flicker) arrays over the bias points} for stage 1."""
        stage = [device for device in self.devices if device.vector.rsplit(".", 1)[1] in STAGE_DEVICES]
        if len(stage) != len(STAGE_DEVICES):
            raise BenchError(f"stage 1 of the ring has {len(stage)} of its {len(STAGE_DEVICES)} devices")
        instances = ["xring vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring"]
        results = forced_noise(self.folder, "ring_noise", self.header, self.netlist, instances, self.nodes,
                               snapshots, [stage] * len(snapshots), [[] for _ in snapshots])
        worst = max(fit_check(fitted) for fitted, _ in results)
        log(f"ring device noise at {len(snapshots)} bias points: white and flicker fit within "
            f"{100 * worst:.1f}% at {FIT_CHECK / 1e6:.0f} MHz")
        return {device: (np.array([fitted[device.vector][0] for fitted, _ in results]),
                         np.array([fitted[device.vector][1] for fitted, _ in results]))
                for device in stage}


def ring_rates(phases_by_kind, sensitivity_by_kind, device_noise):
    """(white, flicker) rate coefficients of the three stages, from stage 1."""
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = {KIND_NODES[kind]: noise.periodic_interpolation(phases_by_kind[kind], sensitivity_by_kind[kind], grid)
           for kind in KIND_NODES}
    zero = np.zeros(BIAS_POINTS)
    weights, whites, flickers = [], [], []
    for device, (white, flicker) in device_noise.items():
        weights.append(isf.get(device.drain, zero) - isf.get(device.source, zero))
        whites.append(white)
        flickers.append(flicker)
    rate_white, rate_flicker = noise.excess_rate(np.array(weights), np.array(whites), np.array(flickers))
    return STAGES * rate_white, STAGES * rate_flicker


# ----------------------------------------------------------------------------
# Bias, v2i and pump
# ----------------------------------------------------------------------------
def spectrum_command(output, source):
    return f"noise {output} {source} dec {SPECTRUM_POINTS} {SPECTRUM_START:.0e} {SPECTRUM_STOP:.0e} 1"


def summed_noise(folder, name, deck, devices, scale=1.0):
    """Sum of the devices' output noise densities squared, times scale, with its frequencies."""
    ngspice.run(deck, folder, name)
    path = Path(folder) / f"{name}.txt"
    table = noise.read_spectra(path, ["onoise_" + device.vector for device in devices])
    path.unlink()
    total = sum(table["onoise_" + device.vector] ** 2 for device in devices) * scale
    return table["frequency"], total


def control_noise(folder, header, netlist, band, vctrl, k_sn, k_sp):
    """Frequency noise (Hz^2/Hz) of the ring from the noise of bias and v2i on SN and SP."""
    text = Path(netlist).read_text()
    devices = instance(text, "v2i", "xv2i", ["vdd", "0", "vctrl", "rbias", "sn", "sp"])[0]
    devices += instance(text, "bias", "xbias", ["vdd", "0", "pdn", "nbias", "ncas", "pbias", "pcas",
                                                "rbias", "vhalf"])[0]
    deck = f"""budget bench bias and v2i noise
.include {header}
.include {netlist}
* KLU breaks .noise in this ngspice, so the noise decks keep Sparse.
.options sparse

{oscillator(band, vctrl)}
* ring frequency in GHz from SN and SP
esn fsn 0 sn 0 {k_sn / 1e9:.6e}
esp frequency fsn sp 0 {k_sp / 1e9:.6e}
rfrequency frequency 0 1g

.control
{spectrum_command("v(frequency)", "vcs")}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata control.txt {' '.join('onoise_' + device.vector for device in devices)}
echo {ngspice.END_MARKER}
.endc
.end
"""
    return summed_noise(folder, "control", deck, devices, scale=1e18)


def pump_noise(folder, header, netlist, vctrl):
    """Noise current (A^2/Hz) of bias and pump into VCTRL with UP and DN held on."""
    text = Path(netlist).read_text()
    devices = instance(text, "cp", "xc", ["vdd", "0", "up", "upb", "dn", "dnb", "en", "t0", "t1", "t2", "t3",
                                          "t4", "t5", "nbias", "ncas", "pbias", "pcas", "out"])[0]
    devices += instance(text, "bias", "xb", ["vdd", "0", "pdn", "nbias", "ncas", "pbias", "pcas", "rbias",
                                             "vhalf"])[0]
    levels = {"pdn": 0, "en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels.update({f"t{bit}": level for bit, level in enumerate(blocks.bits(MID_CODE, 6))})
    deck = f"""budget bench pump noise
.include {header}
.include {netlist}
* KLU breaks .noise in this ngspice, so the noise decks keep Sparse.
.options sparse

vdd vdd 0 {{vdd}}
{decks.static_pins(levels)}
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 dc {vctrl:.6f} ac 1
hsense current 0 vout 1
rsense current 0 1g

.control
{spectrum_command("v(current)", "vout")}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pump_noise.txt {' '.join('onoise_' + device.vector for device in devices)}
echo {ngspice.END_MARKER}
.endc
.end
"""
    return summed_noise(folder, "pump_noise", deck, devices)


# ----------------------------------------------------------------------------
# Switching points
# ----------------------------------------------------------------------------
def crossings_of(table, nodes, vdd, start=None):
    found = {}
    for node in nodes:
        times = np.sort(np.concatenate([measure.crossings(table["time"], table[f"v({node})"], vdd / 2, edge, start)
                                        for edge in ("rise", "fall")]))
        if times.size:
            found[node] = times
    return found


def slope_at(time, signal, moment):
    index = int(np.clip(np.searchsorted(time, moment), 1, time.size - 1))
    return float((signal[index] - signal[index - 1]) / (time[index] - time[index - 1]))


def path_timing(folder, name, header, netlist, table, devices, nodes, instances, path, vdd):
    """(variance, flicker) of an edge path's timing, each node at its switching point."""
    time = table["time"]
    snapshots = [{node: float(np.interp(moment, time, table[f"v({node})"])) for node in nodes}
                 for _, moment in path]
    groups = []
    for node, _ in path:
        group = [device for device in attached(devices, node) if device.gate]
        if not group:
            raise BenchError(f"no device drives {node}")
        groups.append(group)
    results = forced_noise(folder, name, header, netlist, instances, nodes, snapshots, groups,
                           [[node] for node, _ in path])
    variance = flicker = 0.0
    for (node, moment), (fitted, (current,)) in zip(path, results):
        white = sum(value[0] for value in fitted.values())
        slow = sum(value[1] for value in fitted.values())
        slope = slope_at(time, table[f"v({node})"], moment)
        edge_variance, edge_flicker = noise.edge_timing(current, slope, vdd / 2, white, slow)
        variance += edge_variance
        flicker += edge_flicker
        log(f"  {node:16s} {moment * 1e9:9.5f} ns  {slope * 1e-9:+8.3f} V/ns  {current * 1e6:+9.2f} uA  "
            f"{math.sqrt(edge_variance) * 1e15:7.2f} fs rms white, flicker {edge_flicker:.3e} s^2")
    return variance, flicker


def outbuf_timing(ring):
    """(variance, flicker) of CLKOUT's rising edge from the output buffer."""
    table = ring.table
    origin = ring.rises[SNAPSHOT_CYCLE]
    crossings = crossings_of(table, OUTBUF_NODES, ring.vdd, origin - ring.period)
    rises = measure.crossings(table["time"], table["v(clkout)"], ring.vdd / 2, "rise", origin)
    if rises.size == 0:
        raise BenchError("CLKOUT does not rise in the kick-free run")
    path = noise.trace_path([(device.drain, device.gate, device.source) for device in ring.outbuf],
                            crossings, ("clkout", float(rises[0])), "p1", LOOKBACK)
    log("output buffer path: " + " <- ".join(node for node, _ in path) + " <- p1")
    instances = ["xout vdd 0 p1 clkout outbuf"]
    nodes = list(OUTBUF_NODES)
    return path_timing(ring.folder, "outbuf_noise", ring.header, ring.netlist, table, ring.outbuf, nodes,
                       instances, path, ring.vdd)


TIMING_CELLS = (
    ("refbuf", "xrefbuf", ["vdd", "0", "refin", "refclk"]),
    ("pfd", "xpfd", ["vdd", "0", "refclk", "fbclk", "long", "up", "upb", "dn", "dnb"]),
    ("tapbuf", "xtap", ["vdd", "0", "clkin", "prescale"]),
    ("tspc4", "xtspc4", ["vdd", "0", "prescale", "quarter"]),
    ("div456", "xdiv", ["vdd", "0", "quarter", "s0", "s1", "fbclk"]),
)


def timing_deck(header, netlist, vctrl, presets, traces, data):
    """Reference through refbuf, and a 6 GHz clock through the tap buffer, prescaler and
    divider, into the detector and arbiter, with the pump as the detector's load."""
    high = PERIOD / 2 - EDGE
    levels = {"pdn": 0, "long": 0, "en": 1, **DIVIDE_SELECT}
    levels.update({f"t{bit}": level for bit, level in enumerate(blocks.bits(MID_CODE, 6))})
    points = ["0 0"]
    for edge in REFERENCE_EDGES:
        fall = edge + REFERENCE_HIGH
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    points = " ".join(points)
    return f"""budget bench detector and divider timing
.include {header}
.include {netlist}
.options method=trap

vdd vdd 0 {{vdd}}
{decks.static_pins(levels)}
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

vref refsource 0 pwl({points})
rref refsource refin {CLOCK_SOURCE}
xrefbuf vdd 0 refin refclk refbuf
vclk clksource 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})
rclk clksource clkin {CLOCK_SOURCE}
xtap vdd 0 clkin prescale tapbuf
xtspc4 vdd 0 prescale quarter tspc4
xdiv vdd 0 quarter s0 s1 fbclk div456
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas vctrl cp
vout vctrl 0 {vctrl:.6f}

cw1 refclk   0 {{wire_cap}}
cw2 fbclk    0 {{wire_cap}}
cw3 prescale 0 {{wire_cap}}
cw4 quarter  0 {{wire_cap}}
cw5 up       0 {{wire_cap}}
cw6 upb      0 {{wire_cap}}
cw7 dn       0 {{wire_cap}}
cw8 dnb      0 {{wire_cap}}
cw9 late     0 {{wire_cap}}
{ngspice.initial_conditions(presets)}
{transient(traces, data, TIMING_STOP, TIMING_STEP)}"""


def reference_timing(folder, header, netlist, vdd, vctrl):
    """(variance, flicker) of the REF-to-UP and clock-to-DN paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    devices, nodes = [], []
    for cell, name, connections in TIMING_CELLS:
        more, touched = instance(text, cell, name, connections)
        devices += more
        nodes += [node for node in touched if node not in nodes]
    traces = [f"v({node})" for node in nodes]
    presets = blocks.bias_point(folder, header, netlist, vctrl, enable=1)
    data = folder / "timing.txt"
    ngspice.run(timing_deck(header, netlist, vctrl, presets, traces, data.name), folder, "timing")
    table = measure.read_table(data, traces)
    data.unlink()
    crossings = crossings_of(table, nodes, vdd)
    pairs = [(device.drain, device.gate, device.source) for device in devices if device.gate]
    instances = [f"{name} {' '.join(connections)} {cell}" for cell, name, connections in TIMING_CELLS]
    variance = flicker = 0.0
    for end, start, settled in PATH_ENDS:
        rises = measure.crossings(table["time"], table[f"v({end})"], vdd / 2, "rise", settled)
        if rises.size == 0:
            raise BenchError(f"{end.upper()} does not rise after {settled * 1e9:.1f} ns")
        path = noise.trace_path(pairs, crossings, (end, float(rises[-1])), start, LOOKBACK)
        log(f"{end.upper()} path: " + " <- ".join(node for node, _ in path) + f" <- {start}")
        more = path_timing(folder, f"{end}_noise", header, netlist, table, devices, nodes, instances, path, vdd)
        variance += more[0]
        flicker += more[1]
    return variance, flicker


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def offsets(per_decade):
    decades = math.log10(BAND_HIGH / BAND_LOW)
    return np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), int(round(decades * per_decade)) + 1)


def write_csv(path, grid, spectra):
    lines = ["offset_hz," + ",".join(SOURCES) + ",total"]
    total = sum(spectra[source] for source in SOURCES)
    for index, offset in enumerate(grid):
        values = [noise.dbc(spectra[source][index:index + 1])[0] for source in SOURCES]
        values.append(noise.dbc(total[index:index + 1])[0])
        lines.append(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None
    log(f"corner {os.environ.get('SIGNOFF_CORNER')}, VDD {vdd} V, {temperature} C; every jitter and "
        "phase-noise figure below is an estimate from simulated device noise and sensitivities, in which")
    for approximation in APPROXIMATIONS:
        log(f"  {approximation}")

    # loop at N = 24
    ring_runs = blocks.Ring(folder / "band", vdd)
    band = blocks.band_search(ring_runs.at_vhalf, TARGET)
    lock, kappa = ring_runs.lock_point(band, TARGET)
    loop = blocks.block_parameters(folder / "loop", vdd, RATIO, lock, kappa * TARGET)
    log(f"loop at N = {RATIO}: band {band}, lock VCTRL {lock:.5f} V, kappa {kappa:.4f} /V, "
        f"Icp {loop.icp * 1e6:.2f} uA, reset {loop.reset * 1e12:.2f} ps, divider delay {loop.delay * 1e12:.2f} ps, "
        f"R1 {loop.r1:.1f} Ohm, C1 {loop.c1 * 1e12:.3f} pF, C2 {loop.c2 * 1e12:.4f} pF, bandwidth "
        f"{model.bandwidth(loop) / 1e6:.3f} MHz, phase margin {model.phase_margin(loop):.2f} deg; "
        f"{cpu_seconds():.1f} s of ngspice CPU so far")

    # ring sensitivities
    ring = Ring(folder / "ring", header, netlist, vdd, band, lock)
    ring.reference_run()
    kicks = ring.schedule()
    phases, sensitivities = {}, {}
    for kind in KIND_NODES:
        # The linearity kicks go into P1 alone, the node whose kicks are judged.
        found_phases, found = ring.kicked(kind, kicks if kind == LINEARITY_KIND else kicks[:KICKS])
        phases[kind], sensitivities[kind] = found_phases[:KICKS], found[:KICKS]
        if kind == LINEARITY_KIND:
            single, double = found[KICKS], found[KICKS + LINEARITY_KICKS.index(2)]
            linearity = abs(double / single - 1) if single else math.inf
            log(f"{kind}: kicks of " + ", ".join(f"{scale * KICK_CHARGE * 1e15:+.2f}" for scale in LINEARITY_KICKS)
                + f" fC at phase {found_phases[KICKS]:.4f} give "
                + ", ".join(f"{value * 1e-3:+.4f}" for value in found[KICKS:]) + " ps/fC")
    k_sn, k_sp = ring.control_sensitivity()
    measured, predicted = ring.isf_check(phases["output"], sensitivities["output"])
    isf_check = abs(measured / predicted - 1)
    log(f"{INJECTED['p1'] * 1e6:.1f} uA into P1 moves the frequency by {measured * 1e6:+.1f} ppm; the sensitivity's "
        f"mean over the cycle predicts {predicted * 1e6:+.1f} ppm")
    log(f"ring runs done, {cpu_seconds():.1f} s of ngspice CPU so far")

    # device noise
    device_noise = ring.device_noise(ring.snapshots(SNAPSHOT_CYCLE))
    rate_white, rate_flicker = ring_rates(phases, sensitivities, device_noise)
    outbuf_variance, outbuf_flicker = outbuf_timing(ring)
    control_frequencies, control_spectrum = control_noise(folder / "control", header, netlist, band, lock,
                                                          k_sn, k_sp)
    pump_frequencies, pump_spectrum = pump_noise(folder / "pump", header, netlist, lock)
    reference_variance, reference_flicker = reference_timing(folder / "timing", header, netlist, vdd, lock)

    # closed loop
    grid = offsets(OFFSETS_PER_DECADE)
    closed = noise.closed_loop(loop, grid)
    free_ring = noise.oscillator_phase_noise(grid, rate_white, rate_flicker, TARGET)
    outbuf = noise.timing_phase_noise(grid, outbuf_variance, outbuf_flicker, TARGET, TARGET)
    free_control = noise.frequency_phase_noise(
        grid, noise.interpolate_spectrum(control_frequencies, control_spectrum, grid))
    gated = noise.gated_spectrum(grid, pump_frequencies, pump_spectrum, loop.reset, loop.t_ref)
    resistor = noise.resistor_noise(loop.r1, temperature)
    timing = noise.timing_phase_noise(grid, reference_variance, reference_flicker, REFERENCE_FREQUENCY, TARGET)
    spectra = {
        "ring": free_ring * closed["error"] + outbuf,
        "pump_r1": gated * closed["pump"] + resistor * closed["resistor"],
        "reference": timing * closed["reference"],
        "bias_v2i": free_control * closed["error"],
    }
    total = sum(spectra.values())
    jitter = {source: noise.rms_jitter(grid, spectra[source], TARGET, BAND_LOW, BAND_HIGH) for source in SOURCES}
    parts = {
        "ring_alone": noise.rms_jitter(grid, free_ring * closed["error"], TARGET, BAND_LOW, BAND_HIGH),
        "outbuf": noise.rms_jitter(grid, outbuf, TARGET, BAND_LOW, BAND_HIGH),
        "pump": noise.rms_jitter(grid, gated * closed["pump"], TARGET, BAND_LOW, BAND_HIGH),
        "r1": noise.rms_jitter(grid, resistor * closed["resistor"], TARGET, BAND_LOW, BAND_HIGH),
    }
    one_megahertz = np.array([1e6])
    ring_pn = noise.dbc(noise.oscillator_phase_noise(one_megahertz, rate_white, rate_flicker, TARGET))[0]
    control_pn = noise.dbc(noise.frequency_phase_noise(
        one_megahertz, noise.interpolate_spectrum(control_frequencies, control_spectrum, one_megahertz)))[0]
    write_csv(folder / "phase_noise.csv", offsets(CSV_PER_DECADE),
              {source: np.interp(offsets(CSV_PER_DECADE), grid, spectra[source]) for source in SOURCES})
    log(f"ring's rate of excess time: white {rate_white:.4e} /Hz, flicker {rate_flicker:.4e}; free-running "
        f"ring {ring_pn:.2f} dBc/Hz at 1 MHz, bias and v2i {control_pn:.2f} dBc/Hz at 1 MHz")
    log(f"pump duty {loop.reset / loop.t_ref:.5f}, R1 {resistor:.4e} V^2/Hz at {temperature} C")
    log("closed-loop phase noise (dBc/Hz), estimate from simulated device noise and sensitivities:")
    log("  offset       ring  pump_r1  reference  bias_v2i    total")
    for offset in (1e4, 1e5, 1e6, 1e7, 1e8):
        index = int(np.argmin(np.abs(grid - offset)))
        log(f"  {offset:8.0e} " + " ".join(f"{noise.dbc(spectra[source][index:index + 1])[0]:8.2f}"
                                          for source in SOURCES)
            + f" {noise.dbc(total[index:index + 1])[0]:8.2f}")

    rj = noise.rms_jitter(grid, total, TARGET, BAND_LOW, BAND_HIGH)
    figures = {
        "rj_ps": rj * 1e12,
        "rj_ring_ps": jitter["ring"] * 1e12,
        "rj_pump_r1_ps": jitter["pump_r1"] * 1e12,
        "rj_reference_ps": jitter["reference"] * 1e12,
        "rj_bias_v2i_ps": jitter["bias_v2i"] * 1e12,
        "rj_ring_devices_ps": parts["ring_alone"] * 1e12,
        "rj_outbuf_ps": parts["outbuf"] * 1e12,
        "rj_pump_ps": parts["pump"] * 1e12,
        "rj_r1_ps": parts["r1"] * 1e12,
        "ring_pn_1mhz_dbc": ring_pn,
        "bias_v2i_pn_1mhz_dbc": control_pn,
        "isf_linearity_pct": 100 * linearity,
        "isf_dc_check_pct": 100 * isf_check,
        "band": band,
        "lock_vctrl_v": lock,
        "kappa_per_v": kappa,
        "bandwidth_mhz": model.bandwidth(loop) / 1e6,
        "phase_margin_deg": model.phase_margin(loop),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # checks of the kicks
    failed = []
    if not linearity <= LINEARITY_LIMIT:
        failed.append(f"kicks of two sizes at P1 disagree by {100 * linearity:.2f}%")
    if not isf_check <= ISF_CHECK_LIMIT:
        failed.append(f"the kicks' mean sensitivity misses the steady current's frequency change by "
                      f"{100 * isf_check:.1f}%")

    # supply part
    try:
        for name, value in supply.figures(folder, vdd, loop, band).items():
            print(f"{name} = {value:.6g}")
    except Exception as error:      # any failure of the supply part fails the bench
        failed.append(f"supply: {type(error).__name__}: {error}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")
    if failed:
        raise BenchError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, measure.MeasureError, noise.NoiseError,
            model.ModelError) as error:
        log(f"budget bench failed: {error}")
        sys.exit(1)
