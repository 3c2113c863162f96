#!/usr/bin/env python3
# ============================================================================
# divider.py    Prescaler and divider edge-count bench
# ============================================================================
"""Every FB period must hold exactly N ring periods while the fastest band sweeps up."""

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
RATIOS = ((16, 0, 0), (20, 1, 0), (24, 0, 1))     # N, S0, S1
BAND = 0
VCTRL_START = 0.27
SETTLE = 3e-9
# the ramp at N = 24; a lower ratio ramps over a time shortened in proportion,
# so every ratio sweeps the same range over as many FB periods
RAMP = 32e-9
RAMP_RATIO = 24
HOLD = 3e-9
MAX_STEP = 3e-12
AVERAGE_CYCLES = 8
LEAST_PERIODS = 10

CLOCK_ROOT_LOAD = "20f"
DUMMY_LOAD = "0.5f"

SAVED = "v(p2) v(prescale) v(fbclk)"
WIRED_NETS = ("p1", "p2", "p3", "sn", "sp", "rbias", "vctrl", "prescale", "quarter", "fbclk", "late")


# ----------------------------------------------------------------------------
# Edge counting
# ----------------------------------------------------------------------------
def period_cycles(clock_edges, divided_edges):
    """Clock periods in each divided period, from the clock phase at each divided edge.

    The divider's latency slides across a whole clock period during a ramp,
    so a plain count of edges between divided edges can gain one without a
    fault. The phase is interpolated between clock edges instead, and a
    missed or extra edge still moves it by a whole period.
    """
    clock = np.asarray(clock_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if clock.ndim != 1 or divided.ndim != 1:
        raise measure.MeasureError("edge lists must be one-dimensional")
    if divided.size < 2:
        raise measure.MeasureError(f"{divided.size} divided edges, need at least 2 for a period")
    for name, edges in (("clock", clock), ("divided", divided)):
        if not np.all(np.isfinite(edges)):
            raise measure.MeasureError(f"{name} edges hold NaN or infinity")
        if np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name} edges do not increase")
    if clock.size < 2 or clock[0] > divided[0] or clock[-1] < divided[-1]:
        raise measure.MeasureError("the clock edges do not span the divided periods")
    phase = np.interp(divided, clock, np.arange(clock.size))
    return np.diff(phase)


def judged_edges(clock_edges, divided_edges):
    """The divided edges that the clock record spans.

    An FB edge lags the clock edge that caused it by the divider's latency,
    so the record can end between the two. Only one such edge is dropped,
    because a second one would need a divided period shorter than one clock
    period.
    """
    clock = np.asarray(clock_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if clock.ndim != 1 or clock.size < 2:
        raise measure.MeasureError(f"{clock.size} clock edges, need at least 2")
    late = int(np.count_nonzero(divided > clock[-1]))
    if late > 1:
        raise measure.MeasureError(f"{late} divided edges after the last clock edge")
    return divided[:divided.size - late]


def miscounts(cycles, ratio):
    """Indices of the periods whose nearest whole number of clock periods is not the ratio."""
    if int(ratio) != ratio or ratio < 1:
        raise measure.MeasureError(f"ratio {ratio!r} is not a positive whole number")
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size == 0:
        raise measure.MeasureError("no periods to check")
    if not np.all(np.isfinite(cycles)):
        raise measure.MeasureError("period lengths hold NaN or infinity")
    return [int(k) for k in np.nonzero(np.rint(cycles) != ratio)[0]]


def fastest_frequency(clock_edges, cycles=AVERAGE_CYCLES):
    """Highest mean frequency over any run of the given number of clock periods."""
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or edges.size < cycles + 1:
        raise measure.MeasureError(f"{edges.size} clock edges, need {cycles + 1}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("clock edges are not finite and increasing")
    return cycles / (edges[cycles:] - edges[:-cycles]).min()


def ramp_time(ratio):
    """Length of the VCTRL ramp at a divide ratio."""
    if int(ratio) != ratio or ratio < 1:
        raise measure.MeasureError(f"ratio {ratio!r} is not a positive whole number")
    return RAMP * ratio / RAMP_RATIO


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(ratio, select0, select1, header, netlist, data):
    pins = {f"b{bit}": (BAND >> bit) & 1 for bit in range(5)}
    pins.update(s0=select0, s1=select1, pdn=0, ref=0)
    sweep = ramp_time(ratio)
    stop = SETTLE + sweep + HOLD
    ramp = f"0 {VCTRL_START} {SETTLE:.6e} {VCTRL_START} {SETTLE + sweep:.6e} {{vdd}} {stop:.6e} {{vdd}}"

    return f"""divider bench N = {ratio}
* ============================================================================
* divide{ratio}.sp    Ring, prescaler and divider by {ratio} on a Vctrl ramp
* ============================================================================
.include {header}
.include {netlist}
.options method=trap

* ----------------------------------------------------------------------------
* Supply, bias and static pins
* ----------------------------------------------------------------------------
{decks.supply(pins)}
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

* ----------------------------------------------------------------------------
* Vctrl ramp
* ----------------------------------------------------------------------------
vcs vcs 0 pwl({ramp})
rcs vcs vctrl {decks.PIN_RESISTANCE}

* ----------------------------------------------------------------------------
* Oscillator and taps
* ----------------------------------------------------------------------------
xv2i   vdd 0 vctrl rbias sn sp v2i
xring  vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout   vdd 0 p1 clkout outbuf
xtap   vdd 0 p2 prescale tapbuf
xdummy vdd 0 p3 dummy tapbuf
croot  clkout 0 {CLOCK_ROOT_LOAD}
cdummy dummy  0 {DUMMY_LOAD}

* ----------------------------------------------------------------------------
* Dividers and the FB loads
* ----------------------------------------------------------------------------
xtspc4   vdd 0 prescale quarter tspc4
xdiv456  vdd 0 quarter s0 s1 fbclk div456
rlong    long 0 1k
xpfd     vdd 0 ref fbclk long up upb dn dnb pfd
xarbiter vdd 0 ref fbclk late arbiter
cup  up  0 1f
cupb upb 0 1f
cdn  dn  0 1f
cdnb dnb 0 1f

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
{decks.wire_loads(WIRED_NETS)}

{decks.RING_START}

{decks.transient(SAVED, data, stop, MAX_STEP)}"""


# ----------------------------------------------------------------------------
# One ratio
# ----------------------------------------------------------------------------
def run_ratio(ratio, select0, select1, folder, header, netlist, vdd):
    """Miscounted FB periods and the fastest ring frequency of the run."""
    name = f"divide{ratio}"
    data = folder / f"{name}.txt"
    ngspice.run(deck(ratio, select0, select1, header, netlist, data.name), folder, name)
    table = measure.read_table(data, SAVED.split())
    time = table["time"]

    divided = measure.crossings(time, table["v(fbclk)"], vdd / 2, "rise", SETTLE, None)
    if divided.size < LEAST_PERIODS + 1:
        raise BenchError(f"divide by {ratio}: {divided.size} FB edges after the start-up, "
                         f"need {LEAST_PERIODS + 1}")
    taps = {tap: measure.crossings(time, table[tap], vdd / 2, "rise") for tap in ("v(p2)", "v(prescale)")}
    for edges in taps.values():
        divided = judged_edges(edges, divided)

    bad = set()
    for tap, edges in taps.items():
        cycles = period_cycles(edges, divided)
        for k in miscounts(cycles, ratio):
            bad.add(k)
            log(f"divide by {ratio}: {cycles[k]:.3f} {tap} periods in the FB period starting at "
                f"{divided[k] * 1e9:.4f} ns")

    ring = measure.crossings(time, table["v(p2)"], vdd / 2, "rise", divided[0], divided[-1])
    slowest = ratio / np.diff(divided).max()
    fastest = fastest_frequency(ring)
    data.unlink()
    log(f"divide by {ratio}: {divided.size - 1} FB periods, ring {slowest / 1e9:.3f} to "
        f"{fastest / 1e9:.3f} GHz, {len(bad)} miscounted")
    return len(bad), fastest


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)

    errors, fastest = 0, 0.0
    for ratio, select0, select1 in RATIOS:
        bad, high = run_ratio(ratio, select0, select1, folder, header, netlist, vdd)
        errors += bad
        fastest = max(fastest, high)

    cpu = bench.cpu_seconds()
    log(f"ngspice CPU time {cpu:.1f} s")
    print(f"divider_errors = {errors}")
    print(f"fastest_ghz = {fastest / 1e9:.4f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    if errors:
        raise BenchError(f"{errors} FB periods were not exactly N ring periods")


if __name__ == "__main__":
    bench.run(main, "divider.py")
