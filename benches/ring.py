#!/usr/bin/env python3
# ============================================================================
# ring.py    Ring oscillator band bench
# ============================================================================
"""Frequency of every band of the ring at Vctrl 0.27, 0.35 and 0.43 V.

Each band is one transient of bias, v2i and ring with the loads of the core:
outbuf into the 20 fF clock root on P1, the prescaler's tapbuf, tspc4 and
div456 on P2, and the dummy tapbuf with its 0.5 fF on P3. Vctrl steps through
the three voltages, and the frequency of P1 and the oscillator's supply
current are taken over whole periods of P1 at VDD/2 after each step has
settled. An operating point of bias and v2i at both ends of the Vctrl
window gives Vds - Vdsat of every v2i device first.
"""

import csv
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blendt import bench, decks, measure, ngspice  # noqa: E402
from blendt.bench import BenchError, log  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
BANDS = 32
VCTRL_STEPS = (0.27, 0.35, 0.43)
CYCLES = 3                      # least whole periods measured at each step
SPARE_CYCLES = 1
STARTUP_CYCLES = 1              # first period after the uic start, never measured
PERIOD_MARGIN = 1.03            # on the period extrapolated from faster bands
FIRST_STEP = 1.1                # period ratio of band 1 to band 0
FIRST_PERIOD = 200e-12          # band 0 has no faster band to go by
START = 0.3e-9
SETTLE = 0.12e-9
EDGE = 20e-12
MAX_STEP = 2e-12              # least of the time step bounds
LONGEST_STEP = 3e-12
STEPS_PER_CYCLE = 50
RETRIES = 1

TARGET_FREQUENCY = 6.0e9
LOCK_RANGE = (0.30, 0.40)
OUTPUT_RANGE = (4.0e9, 6.0e9)
DIVIDE_SELECT = (0, 1)          # S0, S1: divide by 6, the 6 GHz ratio

DUMMY_LOAD = "{0.5f*cap_scale}"
CLOCK_ROOT_LOAD = "20f"
# The detector's and arbiter's FB inputs (eight gate fins) as a capacitor:
# FBCLK runs at 250 MHz, three stages behind the ring, and cannot reach it.
FEEDBACK_LOAD = "{0.5f*cap_scale}"

V2I_DEVICES = (                 # name, drain, source, PMOS
    ("npd", "sp", "vosc", True),
    ("npm", "sn", "vosc", True),
    ("nnd", "sn", "0", False),
    ("ncasf", "sp", "xv2i.fa", False),
    ("nfix", "xv2i.fa", "0", False),
    ("ncasc", "sp", "xv2i.fb", False),
    ("nctl", "xv2i.fb", "xv2i.deg", False),
    ("nnv", "xv2i.vcas", "sp", False),
)

SAVED = "v(p1) i(vosc)"


# ----------------------------------------------------------------------------
# Run plan of one band
# ----------------------------------------------------------------------------
def expected_periods(history):
    """Periods expected at each step of the next band, from the faster bands.

    The bank adds one unit capacitance a code, so the period grows nearly
    linearly with the code and two bands are enough to extrapolate.
    """
    if not history:
        return [FIRST_PERIOD] * len(VCTRL_STEPS)
    if len(history) == 1:
        return [FIRST_STEP * p for p in history[-1]]
    return [max(2 * last - before, last) for last, before in zip(history[-1], history[-2])]


def dwell_times(periods):
    """Time spent at each Vctrl step, from the periods expected there."""
    if len(periods) != len(VCTRL_STEPS):
        raise BenchError(f"{len(periods)} periods for {len(VCTRL_STEPS)} steps")
    times = []
    for k, period in enumerate(periods):
        if not period > 0:
            raise BenchError(f"expected period {period!r} at step {k} is not positive")
        if k == 0:
            settle, cycles = START, CYCLES + SPARE_CYCLES + STARTUP_CYCLES
        else:
            settle, cycles = SETTLE, CYCLES + SPARE_CYCLES
        times.append(settle + cycles * PERIOD_MARGIN * period)
    return times


def windows(dwells):
    """(start, stop) of the measured part of each step."""
    found, start = [], 0.0
    for k, dwell in enumerate(dwells):
        settle = START if k == 0 else SETTLE
        found.append((start + settle, start + dwell))
        start += dwell
    return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
WIRED_NETS = ("P1", "P2", "P3", "SN", "SP", "RBIAS", "VCTRL", "NBIAS", "NCAS", "PBIAS",
              "PCAS", "VHALF", "PRESCALE", "DUMMY", "QUARTER", "CLKOUT", "FBCLK")
V2I_WIRED_NETS = ("SN", "SP", "RBIAS", "VCTRL", "NBIAS", "NCAS", "PBIAS", "PCAS", "VHALF")


def deck(code, dwells, header, netlist, step=MAX_STEP):
    bits = []
    for j in range(5):
        level = "VDD" if (code >> j) & 1 else "0"
        bits.append(f"RB{j}   {level} B{j} {decks.PIN_RESISTANCE}")
    selects = "\n".join(f"RS{j}   {'VDD' if level else '0'} S{j} {decks.PIN_RESISTANCE}"
                        for j, level in enumerate(DIVIDE_SELECT))

    points, start = [f"0 {VCTRL_STEPS[0]}"], 0.0
    for k in range(1, len(VCTRL_STEPS)):
        start += dwells[k - 1]
        points.append(f"{start:.6e} {VCTRL_STEPS[k - 1]}")
        points.append(f"{start + EDGE:.6e} {VCTRL_STEPS[k]}")
    stop = sum(dwells)
    name = f"band{code:02d}"

    return f"""ring band {code}
* ============================================================================
* {name}.sp    Ring band {code} with Vctrl stepped
* ============================================================================
.include {header}
.include {netlist}
* A loose trtol only saves rejected steps: the max step bounds every step.
.options method=trap trtol=20

* ----------------------------------------------------------------------------
* Supplies, bias and band code
* ----------------------------------------------------------------------------
VDD   VDD  0 {{vdd}}
VOSC  VOSC 0 {{vdd}}
RPDN  PDN  0 {decks.PIN_RESISTANCE}
XBIAS VDD 0 PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF bias
{chr(10).join(bits)}

* ----------------------------------------------------------------------------
* Vctrl steps
* ----------------------------------------------------------------------------
VCS   VCS  0 PWL({" ".join(points)})
RCS   VCS  VCTRL {decks.PIN_RESISTANCE}

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
XV2I  VOSC 0 VCTRL RBIAS SN SP v2i
XRING VOSC 0 SN SP B0 B1 B2 B3 B4 P1 P2 P3 ring
XOUT  VDD 0 P1 CLKOUT outbuf
XTAP  VDD 0 P2 PRESCALE tapbuf
XDUM  VDD 0 P3 DUMMY tapbuf
CROOT CLKOUT 0 {CLOCK_ROOT_LOAD}
CDUM  DUMMY  0 {DUMMY_LOAD}

* ----------------------------------------------------------------------------
* Prescaler and divider on the main tap
* ----------------------------------------------------------------------------
{selects}
XPRE  VDD 0 PRESCALE QUARTER tspc4
XDIV  VDD 0 QUARTER S0 S1 FBCLK div456
CFB   FBCLK 0 {FEEDBACK_LOAD}

* ----------------------------------------------------------------------------
* Wire loads of the nets between blocks
* ----------------------------------------------------------------------------
{decks.net_wire_loads(WIRED_NETS, "CW_", 8)}

* The operating point of a ring is its metastable state, and the ASAP7
* models can converge to a nonsense one there, so the run starts from these
* values without an operating point.
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0

{decks.transient(SAVED, f"{name}.txt", stop, step)}"""


# ----------------------------------------------------------------------------
# Measurement of one band
# ----------------------------------------------------------------------------
def measure_band(table, dwells, vdd):
    """Frequency and mean oscillator supply current over whole periods at each Vctrl step.

    The first period after the uic start runs short, and on slow bands it
    begins after START, so the first step is measured from the later of START
    and the run's second rising edge.
    """
    time, p1, current = table["time"], table["v(p1)"], table["i(vosc)"]
    rising = measure.crossings(time, p1, vdd / 2, "rise")
    if rising.size <= STARTUP_CYCLES:
        return None, None
    frequencies, currents = [], []
    for k, (start, stop) in enumerate(windows(dwells)):
        if k == 0:
            start = max(start, rising[STARTUP_CYCLES])
        edges = rising[(rising >= start) & (rising <= stop)]
        if edges.size < CYCLES + 1:
            return None, None
        first, last = edges[0], edges[-1]
        frequencies.append((edges.size - 1) / (last - first))
        currents.append(-measure.charge(time, current, first, last) / (last - first))
    return frequencies, currents


def time_step(code, periods):
    """Time step bound of a band: 50 steps in its shortest expected period.

    Band 0 has no measured band to go by, so it keeps the least bound. Bounds
    of 3.8 ps and more stopped slow bands at tt and ff on their time step,
    hence the cap.
    """
    if code == 0:
        return MAX_STEP
    return min(LONGEST_STEP, max(MAX_STEP, min(periods) / STEPS_PER_CYCLE))


def run_band(code, periods, folder, header, netlist, vdd):
    name = f"band{code:02d}"
    step = time_step(code, periods)
    for attempt in range(RETRIES + 1):
        dwells = dwell_times(periods)
        try:
            ngspice.run(deck(code, dwells, header, netlist, step), folder, name)
        except ngspice.SimulationError as error:
            # Slow bands at tt and ff stopped on the bias cell's PDN node with
            # bounds of 3.8 to 6 ps, so a stopped run is repeated at 2 ps.
            if "Timestep too small" not in str(error) or step <= MAX_STEP:
                raise
            log(f"band {code}: the run with a {step:.2e} s bound stopped early, "
                f"so it is run again with a {MAX_STEP:.1e} s bound")
            step = MAX_STEP
            (folder / f"{name}.txt").unlink(missing_ok=True)
            ngspice.run(deck(code, dwells, header, netlist, step), folder, name + "_fine")
        table = measure.read_table(folder / f"{name}.txt", SAVED.split())
        frequencies, currents = measure_band(table, dwells, vdd)
        (folder / f"{name}.txt").unlink()
        if frequencies is not None:
            return frequencies, currents
        log(f"band {code}: fewer than {CYCLES} cycles at a step, rerun with twice the dwell")
        periods = [2 * p for p in periods]
    raise BenchError(f"band {code}: fewer than {CYCLES} cycles at a step after {RETRIES} rerun")


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
def lock_point(frequencies, target=TARGET_FREQUENCY, steps=VCTRL_STEPS):
    """Vctrl and local kappa where a band reaches the target, or None.

    ln f is taken as linear between adjacent steps.
    """
    if len(frequencies) != len(steps):
        raise BenchError(f"{len(frequencies)} frequencies for {len(steps)} steps")
    for k in range(len(steps) - 1):
        low, high = frequencies[k], frequencies[k + 1]
        if not (low > 0 and high > 0):
            raise BenchError(f"frequencies {low!r}, {high!r} are not positive")
        if min(low, high) <= target <= max(low, high) and low != high:
            gain = measure.kappa(low, high, steps[k], steps[k + 1])
            return steps[k] + math.log(target / low) / gain, gain
    return None


def choose_lock_band(table, target=TARGET_FREQUENCY):
    """Band whose lock Vctrl for the target lies nearest the middle step."""
    middle = VCTRL_STEPS[len(VCTRL_STEPS) // 2]
    best = None
    for code, frequencies in enumerate(table):
        point = lock_point(frequencies, target)
        if point is None:
            continue
        if best is None or abs(point[0] - middle) < abs(best[1] - middle):
            best = (code, point[0], point[1])
    return best


# ----------------------------------------------------------------------------
# Band set
# ----------------------------------------------------------------------------
def band_summary(table, steps=VCTRL_STEPS, output=OUTPUT_RANGE):
    """Floor, ceiling, kappa extremes, first step and least span of a band table.

    table[code] holds the frequencies at each Vctrl step, code 0 the fastest
    band. Kappa is taken over the whole window, and its extremes only over
    the bands that reach into the output range. A tie goes to the lower code.
    """
    rows = list(table)
    if len(rows) < 2:
        raise BenchError(f"{len(rows)} band(s), need at least 2")
    for code, frequencies in enumerate(rows):
        if len(frequencies) != len(steps):
            raise BenchError(f"band {code}: {len(frequencies)} frequencies for {len(steps)} steps")
        for value in frequencies:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BenchError(f"band {code}: frequency {value!r} is not a positive number")

    lows = [min(f) for f in rows]
    highs = [max(f) for f in rows]
    floor_band = lows.index(min(lows))
    ceiling_band = highs.index(max(highs))

    gains = [measure.kappa(f[0], f[-1], steps[0], steps[-1]) for f in rows]
    reaching = [code for code in range(len(rows)) if highs[code] >= output[0] and lows[code] <= output[1]]
    if not reaching:
        raise BenchError(f"no band reaches {output[0] / 1e9:.1f} to {output[1] / 1e9:.1f} GHz")
    kappa_min_band = min(reaching, key=lambda code: (gains[code], code))
    kappa_max_band = max(reaching, key=lambda code: (gains[code], -code))

    spans = [100.0 * (measure.span(f[0], f[-1]) - 1.0) for f in rows]
    least_span_band = spans.index(min(spans))
    first_step = max(100.0 * (fast / slow - 1.0) for fast, slow in zip(rows[0], rows[1]))

    return {
        "floor": lows[floor_band], "floor_band": floor_band,
        "ceiling": highs[ceiling_band], "ceiling_band": ceiling_band,
        "kappa_min": gains[kappa_min_band], "kappa_min_band": kappa_min_band,
        "kappa_max": gains[kappa_max_band], "kappa_max_band": kappa_max_band,
        "bands_reaching": reaching,
        "least_span_pct": spans[least_span_band], "least_span_band": least_span_band,
        "first_step_pct": first_step,
    }


# ----------------------------------------------------------------------------
# V-to-I margins
# ----------------------------------------------------------------------------
def label(voltage):
    return f"{voltage:.2f}".replace(".", "v")


def margin_deck(header, netlist, points=(VCTRL_STEPS[0], VCTRL_STEPS[-1])):
    probes = []
    for voltage in points:
        probes.append(f"alter vcs dc = {voltage}")
        probes.append("op")
        for name, drain, source, pmos in V2I_DEVICES:
            node_d = "0" if drain == "0" else f"v({drain})"
            node_s = "0" if source == "0" else f"v({source})"
            vds = f"({node_s} - {node_d})" if pmos else f"({node_d} - {node_s})"
            probes.append(f"let m_{name}_{label(voltage)} = {vds} - @n.xv2i.{name}[vdssat]")
            probes.append(f"print m_{name}_{label(voltage)}")
    return f"""ring bench v2i margins
* ============================================================================
* margins.sp    Operating point of bias and v2i at both ends of the window
* ============================================================================
.include {header}
.include {netlist}

VDD   VDD  0 {{vdd}}
VOSC  VOSC 0 {{vdd}}
RPDN  PDN  0 {decks.PIN_RESISTANCE}
XBIAS VDD 0 PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF bias
VCS   VCS  0 {points[0]}
RCS   VCS  VCTRL {decks.PIN_RESISTANCE}
XV2I  VOSC 0 VCTRL RBIAS SN SP v2i
{decks.net_wire_loads(V2I_WIRED_NETS, "CW_", 8)}

{decks.control(*probes)}"""


def v2i_margins(folder, header, netlist, points=(VCTRL_STEPS[0], VCTRL_STEPS[-1])):
    """{(device, Vctrl): Vds - Vdsat in volts} from an operating point at each point."""
    log_text = ngspice.run(margin_deck(header, netlist, points), folder, "margins")
    names = [f"m_{name}_{label(voltage)}" for voltage in points for name, _, _, _ in V2I_DEVICES]
    found = ngspice.values(log_text, names)
    return {(name, voltage): found[f"m_{name}_{label(voltage)}"]
            for voltage in points for name, _, _, _ in V2I_DEVICES}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)

    # v2i margins
    margins = v2i_margins(folder, header, netlist)
    points = sorted({voltage for _, voltage in margins})
    log("v2i Vds - Vdsat (mV) at Vctrl " + ", ".join(f"{v:.2f}" for v in points) + " V")
    for name, _, _, _ in V2I_DEVICES:
        log(f"  {name:6s} " + "  ".join(f"{1e3 * margins[(name, v)]:7.1f}" for v in points))
    worst_margin = min(margins, key=lambda key: margins[key])

    frequency_table, current_table, history = [], [], []
    for code in range(BANDS):
        periods = expected_periods(history)
        frequencies, currents = run_band(code, periods, folder, header, netlist, vdd)
        frequency_table.append(frequencies)
        current_table.append(currents)
        history.append([1 / f for f in frequencies])
        log(f"band {code:2d}: " + "  ".join(f"{f / 1e9:6.3f}" for f in frequencies) + " GHz")

    # band rows
    summary = band_summary(frequency_table)
    bands = [(f[0], f[-1]) for f in frequency_table]
    overlap, worst = measure.band_overlap(bands)

    # band table for the log and the loop bench
    rows = []
    log("band  f(0.27)  f(0.35)  f(0.43) GHz   span   kappa /V   I(0.35) uA")
    for code, (frequencies, currents) in enumerate(zip(frequency_table, current_table)):
        span = measure.span(frequencies[0], frequencies[-1])
        gain = measure.kappa(frequencies[0], frequencies[-1], VCTRL_STEPS[0], VCTRL_STEPS[-1])
        rows.append([code] + [f"{f:.6e}" for f in frequencies]
                    + [f"{span:.4f}", f"{gain:.4f}", f"{currents[1]:.6e}"])
        log(f"{code:4d}  " + "  ".join(f"{f / 1e9:7.3f}" for f in frequencies)
            + f"      {span:6.3f}   {gain:6.3f}     {currents[1] * 1e6:7.1f}")
    with open(folder / "ring_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_0v27_hz", "f_0v35_hz", "f_0v43_hz", "span", "kappa_per_v",
                         "oscillator_current_0v35_a"])
        writer.writerows(rows)
    log(f"least overlap between bands {worst} and {worst + 1}")
    log(f"floor in band {summary['floor_band']}, ceiling in band {summary['ceiling_band']}, "
        f"kappa {summary['kappa_min']:.3f} /V in band {summary['kappa_min_band']} to "
        f"{summary['kappa_max']:.3f} /V in band {summary['kappa_max_band']} over bands "
        f"{summary['bands_reaching'][0]} to {summary['bands_reaching'][-1]}, "
        f"least span in band {summary['least_span_band']}")

    # lock point at 6 GHz
    lock = choose_lock_band(frequency_table)
    if lock is None:
        raise BenchError(f"no band reaches {TARGET_FREQUENCY / 1e9:.1f} GHz")
    code, vctrl, gain = lock
    current = current_table[code][1]
    log(f"lock at {TARGET_FREQUENCY / 1e9:.1f} GHz: band {code}, Vctrl {vctrl:.4f} V, "
        f"kappa {gain:.3f} /V, ring and v2i {current * 1e6:.1f} uA, {current * vdd * 1e3:.4f} mW")
    if not LOCK_RANGE[0] <= vctrl <= LOCK_RANGE[1]:
        log(f"lock Vctrl {vctrl:.4f} V lies outside {LOCK_RANGE[0]} to {LOCK_RANGE[1]} V")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    log(f"least v2i margin: {worst_margin[0]} at {worst_margin[1]:.2f} V")

    print(f"band_floor_ghz = {summary['floor'] / 1e9:.4f}")
    print(f"band_ceiling_ghz = {summary['ceiling'] / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap:.3f}")
    print(f"kappa_min_per_v = {summary['kappa_min']:.4f}")
    print(f"kappa_max_per_v = {summary['kappa_max']:.4f}")
    print(f"first_step_pct = {summary['first_step_pct']:.3f}")
    print(f"least_span_pct = {summary['least_span_pct']:.3f}")
    print(f"fastest_0v35_ghz = {frequency_table[0][1] / 1e9:.4f}")
    print(f"slowest_0v35_ghz = {frequency_table[-1][1] / 1e9:.4f}")
    print(f"lock_band = {code}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"lock_kappa_per_v = {gain:.4f}")
    print(f"ring_power_mw = {current * vdd * 1e3:.4f}")
    print(f"v2i_margin_min_mv = {1e3 * margins[worst_margin]:.1f}")
    print(f"ngspice_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    bench.run(main, "ring.py")
