# ============================================================================
# supply.py    Supply pushing and supply-induced jitter at 6.0 GHz
# ============================================================================
"""Output jitter for a 10 mV peak-to-peak, 50 MHz ripple on VDD, at N = 24.

Two transients carry the ripple, a sine starting from zero:

- The oscillator run holds bias, v2i, ring, tap buffers, output buffer,
  prescaler and divider with their loads, all on the rippled supply, at the
  kept band. VCTRL sits on the lpf cell with both filter nodes preset to the
  lock voltage, so the filter holds it as in the chip and no other source
  drives it. The supply first sits STATIC_STEP below nominal and then
  STATIC_STEP above it, which gives the static pushing, and the ripple
  starts where it returns to nominal. The ring's frequency modulation comes
  from the P1 edges, the output buffer's delay from P1 to CLKOUT, and the
  feedback chain's delay from P2 to FBCLK.
- The pump run holds the spur bench's circuit (refbuf, pfd, arbiter, cp,
  lpf, v2i, bias) on the rippled supply, with FB placed so that the net
  charge per reference cycle is within BALANCED of zero. Its figures are
  the 50 MHz tone of the net charge per cycle and the REF buffer's delay.
  REF and FB pass through equal refbufs there, so their delays cancel at
  the detector, and the REF buffer's own term is added separately.

Each term becomes a tone of the output edges' lateness, referred to the
ripple, through its own transfer at 50 MHz from the model's linear loop:

=================  ====================  =================================
term               lateness tone         transfer to the output
=================  ====================  =================================
ring               -F/(j w f0)           1/(1 + G)
pump               -Q/Icp                G/(1 + G)
REF buffer         +d                    G/(1 + G)
feedback chain     -d                    G/(1 + G)
output buffer      +d                    1 (outside the loop)
=================  ====================  =================================

F is the tone of the ring's frequency, Q that of the net charge per cycle
(UP positive) and d that of a delay. The figure supply_jitter_ps is the sum
of the terms' peak-to-peak values, the bound for any phases, because the
terms come from two runs and a phase error in either would go unseen.
supply_jitter_phased_ps is the peak-to-peak of their summed waveform.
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

from blendt import decks, measure, model, ngspice, ripple  # noqa: E402
from blendt.bench import BenchError, cpu_seconds, log  # noqa: E402
import model as blocks  # noqa: E402
import spur  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
RATIO = 24
TARGET = RATIO * blocks.REFERENCE_FREQUENCY
DIVIDE_SELECT = {"s0": 0, "s1": 1}

RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIOD = 1 / RIPPLE_FREQUENCY
RIPPLE_PP = 10e-3
STATIC_STEP = 5e-3

# The uic start kicks VCTRL by 0.7 to 0.8 mV, which relaxes through R1 and
# C2 (3.6 ns at ss), so the ring settles for 6 ns before the low step is read.
RING_SETTLE = 6e-9
STEP_SETTLE = 1e-9              # after the step, which settles within 0.2 ns
STEP_MEASURE = 1e-9
RIPPLE_SETTLE = 1e-9            # after the ripple starts
RING_PERIODS = 2                # whole ripple periods measured
RING_TAIL = 0.5e-9              # edges just past the window
# A 3 ps bound reads the pushing at ff 0.006 GHz/V under a 2 ps bound and
# 0.014 GHz/V under a 1 ps bound.
RING_STEP = 3e-12
RING_OPTIONS = "method=trap"
LONGEST_DELAY = 0.9 / TARGET    # a stage's delay stays under one ring period
STEADY = 0.02                   # spread of the ring's tone over the ripple periods

PUMP_SETTLE_CYCLES = 5          # cycles left out while the pump's nodes settle
PUMP_PERIODS = 1
PUMP_RUNS = 2
BALANCED = 0.05e-15             # net charge per cycle, 0.5 ps of UP at 100 uA

STATIC_SOURCE = "1k"
CYCLES_PER_RIPPLE = round(RIPPLE_PERIOD / spur.PERIOD)

RING_TRACES = ["v(p1)", "v(p2)", "v(clkout)", "v(prescale)", "v(quarter)", "v(fbclk)", "v(vctrl)"]
PUMP_TRACES = ["v(refin)", "v(refclk)", "i(vsense)", "v(vctrl)"]


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
def rippled_supply():
    return f"vdd vdd 0 sin({{vdd}} {RIPPLE_PP / 2:.6e} {RIPPLE_FREQUENCY:.6e} 0 0 0)"


def stepped_supply(low_until, onset):
    """VDD STATIC_STEP below nominal until low_until, STATIC_STEP above it until onset,
    then nominal with the ripple starting from zero."""
    low, high = -STATIC_STEP, STATIC_STEP
    steps = " ".join(f"{time:.6e} {level:.6e}" for time, level in (
        (0, low), (low_until, low), (low_until + blocks.EDGE, high), (onset, high), (onset + blocks.EDGE, 0)))
    return (f"vstep vdd rippled pwl({steps})\n"
            f"vdd rippled 0 sin({{vdd}} {RIPPLE_PP / 2:.6e} {RIPPLE_FREQUENCY:.6e} {onset:.6e} 0 0)")


def rail_pins(levels):
    """Static pins through STATIC_SOURCE from the supply rail (1) or ground (0).

    High pins ride on the rippled rail, as the logic's outputs do.
    """
    return "\n".join(f"rpin_{pin} {'vdd' if level else '0'} {pin} {STATIC_SOURCE}"
                     for pin, level in levels.items())


def sampled_run(deck, folder, name, traces):
    """Runs a deck that writes its traces to name.txt, and reads them."""
    data = Path(folder) / f"{name}.txt"
    ngspice.run(deck, folder, name)
    table = measure.read_table(data, traces)
    data.unlink()
    return table


def control(traces, step, stop, bound, name):
    return f""".save {' '.join(traces)}
.control
tran {step:.3e} {stop:.6e} 0 {bound:.3e} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(traces)}
echo {ngspice.END_MARKER}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Oscillator run
# ----------------------------------------------------------------------------
def oscillator_deck(band, lock, supply, stop, name):
    """Bias, v2i, ring, buffers, prescaler and divider on one supply, VCTRL on the lpf."""
    header, netlist = blocks.environment()
    pins = {f"b{index}": bit for index, bit in enumerate(blocks.bits(band, 5))}
    pins.update({"pdn": 0, "hold": 0, "holdb": 1}, **DIVIDE_SELECT)
    return f"""supply bench oscillator band {band}
.include {header}
.include {netlist}
.options {RING_OPTIONS}

{supply}
{rail_pins(pins)}
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xlpf  0 vctrl hold holdb vhalf lpf

xv2i  vdd 0 vctrl rbias sn sp v2i
xring vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout  vdd 0 p1 clkout outbuf
xtap  vdd 0 p2 prescale tapbuf
xdum  vdd 0 p3 dummy tapbuf
xpre  vdd 0 prescale quarter tspc4
xdiv  vdd 0 quarter s0 s1 fbclk div456
croot clkout 0 {blocks.CLOCK_ROOT_LOAD}
cdum  dummy  0 {{0.5f*cap_scale}}
cfb   fbclk  0 {{0.5f*cap_scale}}

cw1  p1       0 {{wire_cap}}
cw2  p2       0 {{wire_cap}}
cw3  p3       0 {{wire_cap}}
cw4  sn       0 {{wire_cap}}
cw5  sp       0 {{wire_cap}}
cw6  rbias    0 {{wire_cap}}
cw7  vctrl    0 {{wire_cap}}
cw8  vhalf    0 {{wire_cap}}
cw9  prescale 0 {{wire_cap}}
cw10 quarter  0 {{wire_cap}}
cw11 dummy    0 {{wire_cap}}
cw12 clkout   0 {{wire_cap}}
cw13 fbclk    0 {{wire_cap}}

* The ring starts from these tap levels without an operating point, and
* both filter nodes start at the lock voltage.
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0 v(vctrl)={lock:.6f} v(xlpf.zero)={lock:.6f}
{control(RING_TRACES, RING_STEP, stop, RING_STEP, name)}"""


def edges(table, trace, edge, vdd, rippled=True, onset=0.0):
    """Crossings of half the supply, quiet or rippled from onset on."""
    time = table["time"]
    half = 0.5 * vdd
    if rippled:
        phase = 2 * math.pi * RIPPLE_FREQUENCY * np.maximum(time - onset, 0.0)
        half = half + 0.25 * RIPPLE_PP * np.sin(phase)
    return measure.crossings(time, table[trace] - half, 0.0, edge)


def chain_delays(table, vdd, start, onset=0.0):
    """(FBCLK edges from start, delay from the P2 edge behind each) through tapbuf, tspc4, div456.

    Each stage is traced back to the last rising edge of its input before
    its own edge, which holds while its delay is under its input's period.
    """
    taps = edges(table, "v(p2)", "rise", vdd, onset=onset)
    prescaled = edges(table, "v(prescale)", "rise", vdd, onset=onset)
    quarters = edges(table, "v(quarter)", "rise", vdd, onset=onset)
    divided = edges(table, "v(fbclk)", "rise", vdd, onset=onset)
    divided = divided[divided >= start]
    sources = divided
    for inputs, longest in ((quarters, 4 / TARGET), (prescaled, 1 / TARGET), (taps, 1 / TARGET)):
        _, delay = ripple.delays(inputs, sources, longest)
        sources = sources - delay
    return divided, divided - sources


@dataclasses.dataclass
class Oscillator:
    modulation: complex         # tone of the ring's frequency, Hz
    output: complex             # tone of the output buffer's delay, s
    chain: complex              # tone of the feedback chain's delay, s
    control: complex            # tone of VCTRL, V
    mean: float                 # mean frequency over the window
    static: tuple               # frequencies STATIC_STEP below and above nominal


def oscillator_plan():
    """(end of the low step, ripple onset, start and stop of the ripple window)."""
    low_until = RING_SETTLE + STEP_MEASURE
    onset = low_until + STEP_SETTLE + STEP_MEASURE
    start = onset + RIPPLE_SETTLE
    return low_until, onset, start, start + RING_PERIODS * RIPPLE_PERIOD


def oscillator_ripple(folder, vdd, band, lock):
    low_until, onset, start, stop = oscillator_plan()
    deck = oscillator_deck(band, lock, stepped_supply(low_until, onset), stop + RING_TAIL, "oscillator")
    table = sampled_run(deck, folder, "oscillator", RING_TRACES)

    # static steps
    static = tuple(measure.frequency(table["time"], table["v(p1)"], vdd / 2, end - STEP_MEASURE, end)
                   for end in (low_until, onset))

    # ring frequency, whole window and each ripple period
    def referred(value):
        return ripple.referred(value, RIPPLE_FREQUENCY, onset)

    rises = edges(table, "v(p1)", "rise", vdd, onset=onset)
    modulation = referred(ripple.frequency_modulation(rises, RIPPLE_FREQUENCY, start, stop))
    each = [referred(ripple.frequency_modulation(rises, RIPPLE_FREQUENCY, start + index * RIPPLE_PERIOD,
                                                 start + (index + 1) * RIPPLE_PERIOD))
            for index in range(RING_PERIODS)]
    inside = rises[(rises >= start) & (rises <= stop)]
    mean = (inside.size - 1) / (inside[-1] - inside[0])
    log(f"oscillator run: {mean / 1e9:.5f} GHz over {inside.size} P1 edges, frequency tone "
        + ", ".join(f"{abs(value) / 1e6:.4f} MHz at {math.degrees(np.angle(value)):+.2f} deg" for value in each)
        + " in successive ripple periods")
    spread = (max(abs(value) for value in each) - min(abs(value) for value in each)) / abs(modulation)
    if not spread <= STEADY:
        raise BenchError(f"the ring's frequency tone moves by {100 * spread:.2f}% between ripple periods: "
                         "the oscillator has not settled")

    # output buffer, where CLKOUT rises after P1 falls
    falls = edges(table, "v(p1)", "fall", vdd, onset=onset)
    outputs = edges(table, "v(clkout)", "rise", vdd, onset=onset)
    times, delay = ripple.delays(falls, outputs[outputs >= start], LONGEST_DELAY)
    output = referred(ripple.tone(times, delay, RIPPLE_FREQUENCY, start, stop))
    log(f"output buffer delay {np.mean(delay) * 1e12:.2f} ps, tone {abs(output) * 1e15:.2f} fs")

    # feedback chain
    times, delay = chain_delays(table, vdd, start, onset)
    chain = referred(ripple.tone(times, delay, RIPPLE_FREQUENCY, start, stop))
    log(f"feedback chain delay {np.mean(delay) * 1e12:.2f} ps over {times.size} FBCLK edges, "
        f"tone {abs(chain) * 1e15:.2f} fs")

    control_voltage = referred(ripple.tone(table["time"], table["v(vctrl)"], RIPPLE_FREQUENCY, start, stop))
    log(f"VCTRL tone {abs(control_voltage) * 1e6:.3f} uV")
    return Oscillator(modulation, output, chain, control_voltage, mean, static)


# ----------------------------------------------------------------------------
# Pump run
# ----------------------------------------------------------------------------
def pump_deck(lead, cycles, presets, name):
    """The spur bench's detector, pump and filter on the rippled supply."""
    header, netlist = blocks.environment()
    pins = {"pdn": 0, "long": 0, "en": 1, "hold": 0, "holdb": 1}
    pins.update({f"t{bit}": level for bit, level in enumerate(blocks.bits(spur.MID_CODE, 6))})
    stop = spur.FIRST_EDGE + cycles * spur.PERIOD + spur.MAX_STEP / 4
    return f"""supply bench pump lead {lead * 1e12:.3f} ps
.include {header}
.include {netlist}
.options {spur.OPTIONS}

{rippled_supply()}
{rail_pins(pins)}
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

* FB comes through a refbuf, standing in for div456's output stage
{decks.clock("ref", "refin", spur.PERIOD, "refsource", spur.EDGE, spur.FIRST_EDGE)}
{decks.clock("fb", "fbin", spur.PERIOD, "fbsource", spur.EDGE, spur.FIRST_EDGE + lead)}
xrefbuf vdd 0 refin refclk refbuf
xfbbuf  vdd 0 fbin  fbclk  refbuf
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas pumpout cp

* a 0 V source reads the pump current into the filter
vsense pumpout vctrl 0
xlpf 0 vctrl hold holdb vhalf lpf
xv2i vdd 0 vctrl rbias sn sp v2i

cw1 refclk 0 {{wire_cap}}
cw2 fbclk  0 {{wire_cap}}
cw3 up     0 {{wire_cap}}
cw4 upb    0 {{wire_cap}}
cw5 dn     0 {{wire_cap}}
cw6 dnb    0 {{wire_cap}}
cw7 late   0 {{wire_cap}}
cw8 nbias  0 {{wire_cap}}
cw9 ncas   0 {{wire_cap}}
cw10 pbias 0 {{wire_cap}}
cw11 pcas  0 {{wire_cap}}
cw12 vctrl 0 {{wire_cap}}
cw13 sn    0 {{wire_cap}}
cw14 sp    0 {{wire_cap}}
cw15 rbias 0 {{wire_cap}}
{ngspice.initial_conditions(presets)}
{control(PUMP_TRACES, spur.TIME_STEP, stop, spur.MAX_STEP, name)}"""


@dataclasses.dataclass
class PumpRun:
    lead: float
    mean: float                 # net charge per cycle
    charge: complex             # its 50 MHz tone
    reference: complex          # tone of the REF buffer's delay


def pump_ripple(folder, vdd, lead, presets, name):
    cycles = PUMP_SETTLE_CYCLES + PUMP_PERIODS * CYCLES_PER_RIPPLE
    table = sampled_run(pump_deck(lead, cycles, presets, name), folder, name, PUMP_TRACES)
    first = PUMP_SETTLE_CYCLES + 1
    starts = np.array([spur.cycle_start(cycle) for cycle in range(first, cycles + 1)])
    charges = ripple.charge_per_cycle(table["time"], table["i(vsense)"], starts, spur.PERIOD)
    start, stop = starts[0], starts[-1] + spur.PERIOD
    charge = ripple.tone(starts + spur.PERIOD / 2, charges, RIPPLE_FREQUENCY, start, stop)

    # REF buffer delay from the source's crossings to REFCLK's
    sources = edges(table, "v(refin)", "rise", vdd, rippled=False)
    outputs = edges(table, "v(refclk)", "rise", vdd)
    times, delay = ripple.delays(sources, outputs, spur.PERIOD / 2)
    reference = ripple.tone(times, delay, RIPPLE_FREQUENCY, start, stop)
    log(f"{name}: FB {lead * 1e12:+.4f} ps after REF, net charge per cycle "
        + " ".join(f"{value * 1e15:+.4f}" for value in charges)
        + f" fC, tone {abs(charge) * 1e15:.4f} fC; REF buffer delay {np.mean(delay) * 1e12:.2f} ps, "
        f"tone {abs(reference) * 1e15:.2f} fs")
    return PumpRun(lead, float(np.mean(charges)), charge, reference)


def pump_balance(folder, vdd, loop):
    """Pump runs from the loop's balance estimate, at most PUMP_RUNS; the best balanced is kept."""
    header, netlist = blocks.environment()
    presets = blocks.bias_point(folder, header, netlist, loop.vctrl_lock, enable=1)
    presets.update(dict.fromkeys(("vctrl", "pumpout", "xlpf.zero"), loop.vctrl_lock))
    lead = -(loop.reset * (loop.icp_up - loop.icp_down) + loop.charge) / loop.icp_up
    runs = []
    for index in range(PUMP_RUNS):
        runs.append(pump_ripple(folder, vdd, lead, presets, f"pump{index + 1}"))
        if abs(runs[-1].mean) <= BALANCED:
            break
        lead -= runs[-1].mean / loop.icp_up
    return min(runs, key=lambda run: abs(run.mean)), runs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def output_terms(oscillator, pump, loop):
    """Lateness tones (s) at the output of each term, through its own transfer at the ripple."""
    error = ripple.error_transfer(loop, RIPPLE_FREQUENCY)
    closed = ripple.closed_transfer(loop, RIPPLE_FREQUENCY)
    return {
        "ring": ripple.time_deviation(oscillator.modulation, RIPPLE_FREQUENCY, loop.f_lock) * error,
        "pump": -pump.charge / loop.icp * closed,
        "reference_buffer": pump.reference * closed,
        "feedback_chain": -oscillator.chain * closed,
        "output_buffer": oscillator.output,
    }


def figures(folder, vdd, loop, band):
    """Supply pushing and jitter figures of the corner, by name without a bench prefix.

    loop is the model.Loop at N = 24 from the corner's block runs, band the
    kept band at 6.0 GHz. The runs go in a subfolder of folder.
    """
    if loop.n != RATIO:
        raise BenchError(f"the loop is at N = {loop.n}, not {RATIO}")
    folder = Path(folder) / "supply"
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()
    result = {}

    # oscillator
    oscillator = oscillator_ripple(folder, vdd, band, loop.vctrl_lock)
    pushing = oscillator.modulation / ripple.ripple_tone(RIPPLE_PP)
    result["ring_pushing_ghz_per_v"] = ripple.signed_magnitude(pushing) / 1e9
    result["ring_pushing_phase_deg"] = math.degrees(np.angle(pushing))
    result["ring_mean_ghz"] = oscillator.mean / 1e9
    result["vctrl_ripple_uv"] = abs(oscillator.control) * 1e6
    low, high = oscillator.static
    log(f"static steps: {low / 1e9:.5f} GHz at {vdd - STATIC_STEP:.3f} V, "
        f"{high / 1e9:.5f} GHz at {vdd + STATIC_STEP:.3f} V")
    result["ring_static_pushing_ghz_per_v"] = (high - low) / (2 * STATIC_STEP) / 1e9
    result["supply_oscillator_cpu_s"] = cpu_seconds() - before

    # pump
    mark = cpu_seconds()
    kept, runs = pump_balance(folder, vdd, loop)
    result["supply_pump_cpu_s"] = cpu_seconds() - mark

    # loop transfers at 50 MHz, at the measured kappa and its limits
    limits = {f"kappa_{round(100 * kappa)}": dataclasses.replace(loop, kvco=kappa * loop.f_lock)
              for kappa in blocks.KAPPA_LIMITS}
    error = ripple.error_transfer(loop, RIPPLE_FREQUENCY)
    closed = ripple.closed_transfer(loop, RIPPLE_FREQUENCY)
    result["ring_open_loop_ps_pp"] = 1e12 * ripple.time_jitter_pp(abs(oscillator.modulation),
                                                                  RIPPLE_FREQUENCY, TARGET)
    result["error_transfer_50mhz"] = abs(error)
    for name, case in limits.items():
        result[f"error_transfer_50mhz_{name}"] = abs(ripple.error_transfer(case, RIPPLE_FREQUENCY))
    result["closed_transfer_50mhz"] = abs(closed)
    log(f"loop at N = {loop.n}: Icp {loop.icp * 1e6:.2f} uA, kappa {loop.kappa:.4f} /V, "
        f"1/(1 + G) {abs(error):.4f} and G/(1 + G) {abs(closed):.4f} at 50 MHz")

    # lateness tones at the output
    terms = output_terms(oscillator, kept, loop)
    bound, phased = ripple.total_jitter(terms)
    totals = {name: ripple.total_jitter(output_terms(oscillator, kept, case))[0] for name, case in limits.items()}
    worst_kappa, worst_total = ripple.worst(totals)
    log("terms at the output (ps pp): " + ", ".join(f"{name} {2 * abs(value) * 1e12:.3f}"
                                                     for name, value in terms.items())
        + f"; greater total at {worst_kappa}")

    result.update({
        "ring_ps_pp": 2 * abs(terms["ring"]) * 1e12,
        "pump_pushing_ps_pp": 2 * abs(terms["pump"]) * 1e12,
        "pump_charge_tone_fc": abs(kept.charge) * 1e15,
        "pump_net_charge_fc": kept.mean * 1e15,
        "pump_fb_lead_ps": kept.lead * 1e12,
        "pump_runs": len(runs),
        "reference_buffer_ps_pp": 2 * abs(terms["reference_buffer"]) * 1e12,
        "feedback_chain_ps_pp": 2 * abs(terms["feedback_chain"]) * 1e12,
        "output_buffer_ps_pp": 2 * abs(terms["output_buffer"]) * 1e12,
        "supply_jitter_ps": bound * 1e12,
        "supply_jitter_phased_ps": phased * 1e12,
        "supply_jitter_kappa_worst_ps": worst_total * 1e12,
        "supply_cpu_s": cpu_seconds() - before,
    })
    return result
