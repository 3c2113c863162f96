#!/usr/bin/env python3
# ============================================================================
# arbiter.py    Arbiter decisions, offset and detector reset widths
# ============================================================================
"""LATE read at REFCLK's falling edge for both edge orders and both FB duty cycles."""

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
PS = 1e-12
REFERENCE_PERIOD = 4e-9
REFERENCE_HIGH = 2e-9
EDGE = 20e-12
MAX_STEP = 2e-12
PROBE_REFERENCE = 1e-9
PROBE_STOP = 6.3e-9
FIRST_PAIR = 2e-9
TAIL = 2.5e-9

# ratio, S0, S1, prescaler clock (Hz)
RATIOS = ((20, 1, 0, 1.25e9), (24, 0, 1, 1.5e9))

# FB minus REF at the pins, in the order run. Each case runs twice, first after
# the opposite decision and then after its own. The first pair only settles the
# cells.
DECISIONS = (222, -10, -10, 10, 10, -222, -222, 222, 222)
SWEEP = (-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5)
LONG_PAIRS = 3
SETTLING_PAIRS = 1

# sweep pairs nearer than this to coincidence set the offset and are not judged
DECISION_GUARD = 5 * PS
# every pair must land this near its place, so a divider that drifted is caught
PLACEMENT_TOLERANCE = 1 * PS
# LATE counts as decided within this fraction of the supply from a rail
RAIL_MARGIN = 0.2

PUMP_GATE = "1f"

SAVED = "v(refclk) v(fbclk) v(late) v(up) v(dn)"
WIRED_NETS = ("refclk", "fbclk", "late", "up", "upb", "dn", "dnb", "quarter", "clkb", "db")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def pair_offsets(reference_rises, feedback_rises, period=REFERENCE_PERIOD):
    """FB minus REF for each REF rising edge, from the one FB edge within half a period."""
    reference = np.asarray(reference_rises, dtype=float)
    feedback = np.asarray(feedback_rises, dtype=float)
    for name, edges in (("REF", reference), ("FB", feedback)):
        if edges.ndim != 1 or edges.size == 0:
            raise measure.MeasureError(f"no {name} rising edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name} rising edges are not finite and increasing")
    offsets = []
    for edge in reference:
        near = feedback[np.abs(feedback - edge) < period / 2]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} FB edges within half a period of the REF "
                                       f"edge at {edge * 1e9:.4f} ns, need exactly 1")
        offsets.append(near[0] - edge)
    return np.array(offsets)


def decisions_at(time, late, instants, vdd, margin=RAIL_MARGIN):
    """LATE at each instant as 1, 0, or -1 where it sits between the rails."""
    t, level = measure._waveform(time, late, "LATE")
    vdd = measure._number(vdd, "vdd")
    if vdd <= 0:
        raise measure.MeasureError(f"vdd {vdd} is not positive")
    moments = np.asarray(instants, dtype=float)
    if moments.ndim != 1 or moments.size == 0:
        raise measure.MeasureError("no instants to read LATE at")
    if not np.all(np.isfinite(moments)) or moments.min() < t[0] or moments.max() > t[-1]:
        raise measure.MeasureError("an instant lies outside the waveform")
    read = np.interp(moments, t, level)
    return np.where(read >= (1 - margin) * vdd, 1, np.where(read <= margin * vdd, 0, -1))


def reading_instants(reference_rises, reference_falls):
    """REFCLK's first falling edge after each rising edge, before the next rising edge."""
    rises = np.asarray(reference_rises, dtype=float)
    falls = np.asarray(reference_falls, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or falls.ndim != 1:
        raise measure.MeasureError("no REF edges to read LATE at")
    instants = []
    for k, rise in enumerate(rises):
        limit = rises[k + 1] if k + 1 < rises.size else np.inf
        after = falls[(falls > rise) & (falls < limit)]
        if after.size != 1:
            raise measure.MeasureError(f"{after.size} REF falling edges after the rising edge at "
                                       f"{rise * 1e9:.4f} ns, need exactly 1")
        instants.append(after[0])
    return np.array(instants)


def wrong_decisions(offsets, decisions, guard=DECISION_GUARD):
    """Pairs at least the guard from coincidence whose LATE is not 1 exactly when FB was late."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != decisions.shape:
        raise measure.MeasureError("offsets and decisions must be equal, non-empty lists")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("offsets hold NaN or infinity")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise measure.MeasureError("decisions must be 1, 0 or -1")
    judged = np.abs(offsets) >= guard
    expected = (offsets > 0).astype(int)
    return [int(k) for k in np.nonzero(judged & (decisions != expected))[0]]


def flip_offset(offsets, decisions):
    """FB minus REF at which LATE turns from 0 to 1: the midpoint of the last 0 and the first 1.

    The decisions, taken in order of offset, must be a run of 0s followed by a
    run of 1s, so an undecided pair, a flip the wrong way round or a sweep that
    never flips cannot give a figure.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != decisions.shape:
        raise measure.MeasureError("need at least two offsets with one decision each")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("offsets hold NaN or infinity")
    order = np.argsort(offsets)
    ranked = decisions[order]
    if np.any(ranked == -1):
        raise measure.MeasureError("a sweep pair left LATE undecided")
    if not np.all(np.isin(ranked, (0, 1))):
        raise measure.MeasureError("decisions must be 1, 0 or -1")
    flips = np.nonzero(np.diff(ranked) != 0)[0]
    if flips.size != 1 or ranked[0] != 0:
        raise measure.MeasureError(f"decisions by rising offset read {''.join(map(str, ranked))}, "
                                   "not one flip from 0 to 1")
    k = flips[0]
    return 0.5 * (offsets[order][k] + offsets[order][k + 1])


def both_high_widths(time, up, down, level, starts, span):
    """Time UP and DN are both above the level, from each start to start plus span."""
    t, up = measure._waveform(time, up, "UP")
    _, down = measure._waveform(time, down, "DN")
    level = measure._number(level, "level")
    span = measure._number(span, "span")
    both = np.minimum(up, down)
    widths = []
    for start in np.asarray(starts, dtype=float):
        stop = start + span
        if not (t[0] <= start and stop <= t[-1]):
            raise measure.MeasureError(f"window at {start * 1e9:.4f} ns is outside the waveform")
        rises = measure.crossings(t, both, level, "rise", start, stop)
        falls = measure.crossings(t, both, level, "fall", start, stop)
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise measure.MeasureError(f"{rises.size} rises and {falls.size} falls of UP and DN "
                                       f"both high after {start * 1e9:.4f} ns, need one pulse")
        widths.append(falls[0] - rises[0])
    return np.array(widths)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def step(at):
    if at is None:
        return "0 0"
    return f"0 0 {at - EDGE / 2:.6e} 0 {at + EDGE / 2:.6e} {{vdd}}"


def deck(ratio, select0, select1, clock, reference_rises, long_at, stop, header, netlist, data):
    long = decks.driver("long", "long", f"pwl({step(long_at)})", decks.PIN_RESISTANCE)
    reference = decks.driver("ref", "refin", f"pwl({decks.pulses(reference_rises, REFERENCE_HIGH, EDGE, True)})",
                             decks.CLOCK_RESISTANCE, "drive_ref")
    prescaled = decks.clock("clock", "quarter", 1 / clock, "drive_clock", EDGE)
    return f"""arbiter bench N = {ratio}
* ============================================================================
* arbiter{ratio}.sp    Arbiter, detector and their drivers at N = {ratio}
* ============================================================================
.include {header}
.include {netlist}
.options method=trap

* ----------------------------------------------------------------------------
* Supply and static pins
* ----------------------------------------------------------------------------
vdd vdd 0 {{vdd}}
vs0 drive_s0 0 {decks.level(select0)}
vs1 drive_s1 0 {decks.level(select1)}
rs0 drive_s0 s0 {decks.PIN_RESISTANCE}
rs1 drive_s1 s1 {decks.PIN_RESISTANCE}
{long}

* ----------------------------------------------------------------------------
* Reference through its receiver
* ----------------------------------------------------------------------------
{reference}
xrefbuf vdd 0 refin refclk refbuf

* ----------------------------------------------------------------------------
* FB from the divider clocked at the prescaler rate
* ----------------------------------------------------------------------------
{prescaled}
xdiv456 vdd 0 quarter s0 s1 fbclk div456

* ----------------------------------------------------------------------------
* Arbiter, detector and loads
* ----------------------------------------------------------------------------
xarbiter vdd 0 refclk fbclk late arbiter
xpfd     vdd 0 refclk fbclk long up upb dn dnb pfd

* The pump gates stand in as capacitors, as the detector's sizing assumes.
cup  up  0 {PUMP_GATE}
cupb upb 0 {PUMP_GATE}
cdn  dn  0 {PUMP_GATE}
cdnb dnb 0 {PUMP_GATE}

* The logic flops are the kit's DFFHQNx1, whose netlist uses M instances that
* the OSDI models cannot take, so their pins are its input devices: CLK drives
* two fins of each type (M0, M12) and D three (M2, M14).
nclkn clkb refclk 0 0 nmos_rvt l=20n nfin=2
nclkp clkb refclk vdd vdd pmos_rvt l=20n nfin=2
ndn   db   late   0 0 nmos_rvt l=20n nfin=3
ndp   db   late   vdd vdd pmos_rvt l=20n nfin=3

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
{decks.wire_loads(WIRED_NETS)}

* The divider and the detector's dynamic nodes have no reliable operating
* point, so the run starts with every node at 0 V.
{decks.transient(SAVED, data, stop, MAX_STEP)}"""


def simulate(name, folder, text, data):
    ngspice.run(text, folder, name)
    table = measure.read_table(folder / data, SAVED.split())
    (folder / data).unlink()
    return table


# ----------------------------------------------------------------------------
# One ratio
# ----------------------------------------------------------------------------
def run_ratio(ratio, select0, select1, clock, sweep, folder, header, netlist, vdd):
    """Cases of one divider ratio: offsets, decisions and both-high widths by LONG."""
    level = vdd / 2

    # probe: FB edge times and the receiver delay
    name = f"probe{ratio}"
    table = simulate(name, folder, deck(ratio, select0, select1, clock, [PROBE_REFERENCE], None,
                                        PROBE_STOP, header, netlist, f"{name}.txt"), f"{name}.txt")
    time = table["time"]
    feedback = measure.crossings(time, table["v(fbclk)"], level, "rise", FIRST_PAIR, None)
    reference = measure.crossings(time, table["v(refclk)"], level, "rise")
    if feedback.size < 1 or reference.size != 1:
        raise BenchError(f"N = {ratio} probe: {feedback.size} FB and {reference.size} REF edges")
    receiver = reference[0] - PROBE_REFERENCE

    # main run: REF placed against the predicted FB edges
    targets = [d * PS for d in DECISIONS] + [d * PS for d in sweep]
    first = feedback[0]
    predicted = first + REFERENCE_PERIOD * np.arange(len(targets))
    rises = predicted - np.array(targets) - receiver
    long_pairs = LONG_PAIRS if sweep else 0
    long_at = None
    if long_pairs:
        long_at = predicted[-long_pairs] - REFERENCE_PERIOD / 2
    stop = predicted[-1] + TAIL
    name = f"arbiter{ratio}"
    table = simulate(name, folder, deck(ratio, select0, select1, clock, rises, long_at, stop,
                                        header, netlist, f"{name}.txt"), f"{name}.txt")
    time = table["time"]
    reference = measure.crossings(time, table["v(refclk)"], level, "rise")
    falls = measure.crossings(time, table["v(refclk)"], level, "fall")
    feedback = measure.crossings(time, table["v(fbclk)"], level, "rise")
    if reference.size != len(targets):
        raise BenchError(f"N = {ratio}: {reference.size} REF edges, placed {len(targets)}")
    offsets = pair_offsets(reference, feedback)
    missed = np.abs(offsets - np.array(targets)) > PLACEMENT_TOLERANCE
    if missed.any():
        raise BenchError(f"N = {ratio}: pairs {list(np.nonzero(missed)[0])} missed their place "
                         f"by more than {PLACEMENT_TOLERANCE / PS:.0f} ps")
    decided = decisions_at(time, table["v(late)"], reading_instants(reference, falls), vdd)

    fb_falls = measure.crossings(time, table["v(fbclk)"], level, "fall")
    highs = [fb_falls[fb_falls > edge][0] - edge for edge in feedback if (fb_falls > edge).any()]
    if not highs:
        raise BenchError(f"N = {ratio}: no FB high phase")

    kept = slice(SETTLING_PAIRS, None)
    starts = np.minimum(reference, reference + offsets) - EDGE
    widths = both_high_widths(time, table["v(up)"], table["v(dn)"], level,
                              starts[len(DECISIONS):], REFERENCE_HIGH)
    short = widths[:len(sweep) - long_pairs]
    long = widths[len(sweep) - long_pairs:]
    for offset, target, decision in zip(offsets, targets, decided):
        log(f"N = {ratio}: FB - REF {offset / PS:8.2f} ps (placed {target / PS:7.1f}), "
            f"LATE at REF fall {decision}")
    return {"offsets": offsets[kept], "decisions": decided[kept],
            "sweep_offsets": offsets[len(DECISIONS):], "sweep_decisions": decided[len(DECISIONS):],
            "short": short, "long": long, "high": float(np.median(highs))}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.bench_environment(BenchError)

    results = {}
    for ratio, select0, select1, clock in RATIOS:
        sweep = SWEEP if ratio == RATIOS[0][0] else ()
        results[ratio] = run_ratio(ratio, select0, select1, clock, sweep, folder, header,
                                   netlist, vdd)

    offsets = np.concatenate([r["offsets"] for r in results.values()])
    decisions = np.concatenate([r["decisions"] for r in results.values()])
    wrong = wrong_decisions(offsets, decisions)
    judged = int(np.sum(np.abs(offsets) >= DECISION_GUARD))
    for k in wrong:
        log(f"wrong decision: FB - REF {offsets[k] / PS:.2f} ps, LATE {decisions[k]}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"judged_decisions = {judged}")
    for ratio, result in results.items():
        print(f"fb_high_ns_{ratio} = {result['high'] * 1e9:.4f}")

    short = np.concatenate([r["short"] for r in results.values()])
    long = np.concatenate([r["long"] for r in results.values()])
    if short.size == 0 or long.size == 0:
        raise BenchError("no reset pulse measured in one of the modes")
    print(f"reset_ps = {short.mean() / PS:.1f}")
    print(f"reset_max_ps = {short.max() / PS:.1f}")
    print(f"reset_long_ps = {long.mean() / PS:.1f}")

    cpu = bench.cpu_seconds()
    log(f"ngspice CPU time {cpu:.1f} s")
    print(f"ngspice_cpu_s = {cpu:.1f}")

    # a wrong decision anywhere stops the bench before the offset is trusted
    if wrong:
        raise BenchError(f"{len(wrong)} of {judged} decisions were wrong")
    sweep = results[RATIOS[0][0]]
    offset = flip_offset(sweep["sweep_offsets"], sweep["sweep_decisions"])
    print(f"offset_ps = {offset / PS:.2f}")


if __name__ == "__main__":
    bench.run(main, "arbiter.py")
