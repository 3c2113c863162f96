# ============================================================================
# measure.py    Measurements on ngspice waveforms
# ============================================================================
"""Measurements on ngspice waveforms and on the figures derived from them.

Times are in seconds, frequencies in Hz, voltages in volts, currents in
amperes. Every function raises MeasureError on bad input: empty arrays,
arrays of different lengths, NaN (or infinity) in a time or a signal, time
that decreases, or too few edges for the asked quantity.
"""
from __future__ import annotations

import io
import math
from pathlib import Path

import numpy as np

__all__ = [
    "MeasureError",
    "band_overlap",
    "charge",
    "counted_phase_errors",
    "crossings",
    "frequency",
    "kappa",
    "lock_cycle",
    "mean_phase_error",
    "mean_power",
    "model_error_pct",
    "phase_errors",
    "read_table",
    "span",
    "static_phase_error",
]


class MeasureError(ValueError):
    """Bad input to a measurement, or too little of it."""


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def _array(x, what: str) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{what} is not numeric: {exc}") from None
    if a.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, has shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{what} is empty")
    return a


def _times(x, what: str = "time") -> np.ndarray:
    t = _array(x, what)
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{what} holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise MeasureError(f"{what} decreases at index {i + 1} ({t[i]:.6g} -> {t[i + 1]:.6g})")
    return t


def _waveform(time, signal, what: str = "signal") -> tuple[np.ndarray, np.ndarray]:
    t = _times(time)
    s = _array(signal, what)
    if s.size != t.size:
        raise MeasureError(f"time has {t.size} points but {what} has {s.size}")
    if not np.all(np.isfinite(s)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return t, s


def _number(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what} is not finite: {x!r}")
    return v


def _window(start, stop, t: np.ndarray | None = None, inside: bool = False) -> tuple[float, float]:
    lo = -math.inf if start is None else _number(start, "start")
    hi = math.inf if stop is None else _number(stop, "stop")
    if lo > hi:
        raise MeasureError(f"start {lo:.6g} is after stop {hi:.6g}")
    if inside and t is not None and (lo < t[0] or hi > t[-1]):
        raise MeasureError(
            f"window [{lo:.6g}, {hi:.6g}] is not inside the data [{t[0]:.6g}, {t[-1]:.6g}]"
        )
    return lo, hi


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def read_table(path, names) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` file written with wr_singlescale and wr_vecnames.

    The first line holds the column names (``time v(ref) v(fb)``), the rest
    rows of numbers. Returns a dict of arrays keyed by the header's names,
    "time" included. ``names`` are the vectors asked for, without "time";
    each must appear in the header exactly as written there (ngspice writes
    names in lower case).
    """
    names = [names] if isinstance(names, str) else list(names)
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from None
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is {header[:1]!r}, not time "
                           "(write it with set wr_singlescale and set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: the header repeats a name: {' '.join(header)} "
                           "(was set wr_singlescale missing?)")
    lacking = [n for n in names if n != "time" and n not in header]
    if lacking:
        raise MeasureError(f"{path}: header lacks {', '.join(lacking)}; it has {' '.join(header)}")
    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} rows of data, need at least 2")
    try:
        data = np.loadtxt(io.StringIO("\n".join(body)), dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(body), len(header)):
        # Find the first bad row to name it.
        for i, line in enumerate(body):
            row = line.split()
            if len(row) != len(header):
                raise MeasureError(f"{path} data row {i + 1}: {len(row)} fields, header has {len(header)}")
            try:
                [float(x) for x in row]
            except ValueError:
                raise MeasureError(f"{path} data row {i + 1} does not parse: {line.strip()}") from None
        raise MeasureError(f"{path}: rows do not parse")  # pragma: no cover
    if not np.all(np.isfinite(data)):
        i = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path} data row {i + 1} holds NaN or infinity")
    table = {name: data[:, k].copy() for k, name in enumerate(header)}
    _times(table[header[0]], f"{path}: time")
    return table


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------
def crossings(time, signal, level, edge: str = "rise", start=None, stop=None) -> np.ndarray:
    """Times where ``signal`` crosses ``level`` upward (rise) or downward (fall).

    A sample at or above the level counts as above. Each crossing is
    interpolated linearly between the two samples around it. Only crossings
    within [start, stop] (inclusive; None for no bound) are returned.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, s = _waveform(time, signal)
    level = _number(level, "level")
    lo, hi = _window(start, stop)
    above = s >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    tc = t0 + (level - s0) * (t1 - t0) / (s1 - s0)
    return tc[(tc >= lo) & (tc <= hi)]


def frequency(time, signal, level, start, stop) -> float:
    """Mean frequency from the rising crossings in [start, stop]: (count-1)/(last-first).

    Needs at least 3 rising crossings in the window.
    """
    tc = crossings(time, signal, level, "rise", start, stop)
    if tc.size < 3:
        raise MeasureError(f"{tc.size} rising crossings of {level} in the window, need at least 3")
    if tc[-1] <= tc[0]:
        raise MeasureError("rising crossings do not span any time")
    return (tc.size - 1) / (tc[-1] - tc[0])


# ---------------------------------------------------------------------------
# Loop lock
# ---------------------------------------------------------------------------
def _edge_pairs(reference_edges, feedback_edges):
    """Checked reference and feedback edges, and half the median reference period."""
    ref = _times(reference_edges, "reference edges")
    if ref.size < 2:
        raise MeasureError(f"{ref.size} reference edge(s), need at least 2 for a period")
    if np.any(np.diff(ref) <= 0):
        raise MeasureError("reference edges repeat a time")
    fb = np.asarray(feedback_edges, dtype=float).ravel()
    if fb.size:
        fb = _times(fb, "feedback edges")
    return ref, fb, 0.5 * float(np.median(np.diff(ref)))


def phase_errors(reference_edges, feedback_edges) -> np.ndarray:
    """Phase error t_fb - t_ref for each reference edge (feedback late is positive).

    For each reference edge the nearest feedback edge is taken; if it lies
    farther than half the median reference period, the error is NaN. An
    empty list of feedback edges (a dead divider) gives all NaN. Needs at
    least 2 reference edges, strictly increasing.
    """
    ref, fb, half = _edge_pairs(reference_edges, feedback_edges)
    if fb.size == 0:
        return np.full(ref.size, np.nan)
    # Nearest feedback edge: candidates just before and just after each reference edge.
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)]
    after = fb[np.clip(j, 0, fb.size - 1)]
    d_before = before - ref
    d_after = after - ref
    err = np.where(np.abs(d_after) < np.abs(d_before), d_after, d_before)  # tie: earlier edge
    err[np.abs(err) > half] = np.nan
    return err


def counted_phase_errors(reference_edges, feedback_edges) -> np.ndarray:
    """t_fb - t_ref for each reference edge that has exactly one feedback edge
    within half the median reference period (inclusive); NaN for every other.

    A cycle with no feedback edge, or with two or more (a divider at twice
    the rate, a glitch after the good edge), is not counted. Needs at least
    2 reference edges, strictly increasing.
    """
    ref, fb, half = _edge_pairs(reference_edges, feedback_edges)
    if fb.size == 0:
        return np.full(ref.size, np.nan)
    first = np.searchsorted(fb, ref - half, side="left")
    last = np.searchsorted(fb, ref + half, side="right")
    single = (last - first) == 1
    err = np.full(ref.size, np.nan)
    err[single] = fb[first[single]] - ref[single]
    return err


def lock_cycle(errors, window: float = 40e-12, run: int = 8, cycles: int = 48) -> int:
    """Cycle (1-based; errors[0] is cycle 1) at which the loop counts as locked.

    Lock is declared at the cycle of the ``run``-th consecutive error with
    |error| <= window, provided every later error up to cycle ``cycles``
    stays within too; NaN counts as outside. So the lock cycle is the last
    violation in cycles 1..cycles plus ``run`` (``run`` if there is none),
    and 99 if that is beyond ``cycles``. Errors after ``cycles`` are ignored.
    """
    e = np.asarray(errors, dtype=float).ravel()
    window = _number(window, "window")
    if window <= 0:
        raise MeasureError("window must be positive")
    if int(run) != run or run < 1 or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"run and cycles must be positive integers, not {run!r}, {cycles!r}")
    run, cycles = int(run), int(cycles)
    if e.size < cycles:
        raise MeasureError(f"{e.size} errors given, need {cycles}")
    e = e[:cycles]
    outside = ~(np.abs(e) <= window)  # NaN compares False, so counts as outside
    last_bad = int(np.nonzero(outside)[0][-1]) + 1 if outside.any() else 0
    lock = last_bad + run
    return lock if lock <= cycles else 99


def mean_phase_error(errors, first: int = 41, last: int = 48) -> float:
    """Signed mean error over cycles first..last (1-based, inclusive)."""
    e = np.asarray(errors, dtype=float).ravel()
    if int(first) != first or int(last) != last or first < 1 or last < first:
        raise MeasureError(f"bad cycle range {first!r}..{last!r}")
    first, last = int(first), int(last)
    if e.size < last:
        raise MeasureError(f"{e.size} errors given, need cycles up to {last}")
    part = e[first - 1:last]
    if not np.all(np.isfinite(part)):
        bad = [first + int(i) for i in np.nonzero(~np.isfinite(part))[0]]
        raise MeasureError(f"no phase error at cycle(s) {bad}")
    return float(np.mean(part))


def static_phase_error(errors, first: int = 41, last: int = 48) -> float:
    """|mean error| over cycles first..last (1-based, inclusive)."""
    return abs(mean_phase_error(errors, first, last))


def model_error_pct(model, transistor, step, first: int = 1, last: int = 48) -> float:
    """100 * max |model - transistor| / step over cycles first..last (1-based, inclusive)."""
    step = _number(step, "step")
    if step <= 0:
        raise MeasureError("step must be positive")
    if int(first) != first or int(last) != last or first < 1 or last < first:
        raise MeasureError(f"bad cycle range {first!r}..{last!r}")
    first, last = int(first), int(last)
    parts = []
    for name, errors in (("model", model), ("transistor", transistor)):
        e = np.asarray(errors, dtype=float).ravel()
        if e.size < last:
            raise MeasureError(f"{e.size} {name} errors given, need cycles up to {last}")
        part = e[first - 1:last]
        if not np.all(np.isfinite(part)):
            bad = [first + int(i) for i in np.nonzero(~np.isfinite(part))[0]]
            raise MeasureError(f"no {name} phase error at cycle(s) {bad}")
        parts.append(part)
    return 100.0 * float(np.max(np.abs(parts[0] - parts[1]))) / step


# ---------------------------------------------------------------------------
# Oscillator bands and gain
# ---------------------------------------------------------------------------
def band_overlap(bands, low: float = 4e9, high: float = 6e9) -> tuple[float, int]:
    """Least overlap between adjacent bands that bear on [low, high].

    ``bands[k] = (floor, ceiling)`` in Hz, code 0 the fastest. For each pair
    (k faster, k+1 slower) whose joint range [min floor, max ceiling] meets
    [low, high], overlap = (ceiling[k+1] - floor[k]) / ceiling[k+1] * 100
    (negative for a gap). Returns (least overlap in %, its k); the first k
    wins a tie.
    """
    pairs = list(bands)
    if len(pairs) < 2:
        raise MeasureError(f"{len(pairs)} band(s), need at least 2")
    low, high = _number(low, "low"), _number(high, "high")
    if low > high:
        raise MeasureError(f"low {low:.6g} is above high {high:.6g}")
    floors, ceilings = [], []
    for k, band in enumerate(pairs):
        try:
            f, c = band
        except (TypeError, ValueError):
            raise MeasureError(f"band {k} is not a (floor, ceiling) pair: {band!r}") from None
        f, c = _number(f, f"floor of band {k}"), _number(c, f"ceiling of band {k}")
        if f > c:
            raise MeasureError(f"band {k}: floor {f:.6g} is above ceiling {c:.6g}")
        if f <= 0:
            raise MeasureError(f"band {k}: floor {f:.6g} is not positive")
        floors.append(f)
        ceilings.append(c)
    best = None
    for k in range(len(pairs) - 1):
        lo = min(floors[k], floors[k + 1])
        hi = max(ceilings[k], ceilings[k + 1])
        if hi < low or lo > high:
            continue
        overlap = (ceilings[k + 1] - floors[k]) / ceilings[k + 1] * 100.0
        if best is None or overlap < best[0]:
            best = (overlap, k)
    if best is None:
        raise MeasureError(f"no adjacent pair of bands meets [{low:.6g}, {high:.6g}] Hz")
    return best


def kappa(f_low, f_high, v_low, v_high) -> float:
    """Oscillator gain as ln(f_high/f_low)/(v_high - v_low), per volt."""
    f_low, f_high = _number(f_low, "f_low"), _number(f_high, "f_high")
    v_low, v_high = _number(v_low, "v_low"), _number(v_high, "v_high")
    if f_low <= 0 or f_high <= 0:
        raise MeasureError("frequencies must be positive")
    if v_high == v_low:
        raise MeasureError("v_high equals v_low")
    return math.log(f_high / f_low) / (v_high - v_low)


def span(f_low, f_high) -> float:
    """Tuning span f_high/f_low."""
    f_low, f_high = _number(f_low, "f_low"), _number(f_high, "f_high")
    if f_low <= 0 or f_high <= 0:
        raise MeasureError("frequencies must be positive")
    return f_high / f_low


# ---------------------------------------------------------------------------
# Charge and power
# ---------------------------------------------------------------------------
def charge(time, current, start, stop) -> float:
    """Integral of ``current`` over [start, stop] by the trapezoid rule.

    The values at start and stop are interpolated linearly; the window must
    lie within the data and start must be before stop.
    """
    t, i = _waveform(time, current, "current")
    if t.size < 2:
        raise MeasureError("need at least 2 points to integrate")
    lo, hi = _window(start, stop, t, inside=True)
    if not lo < hi:
        raise MeasureError(f"start {lo:.6g} is not before stop {hi:.6g}")
    mid = (t > lo) & (t < hi)
    tt = np.concatenate(([lo], t[mid], [hi]))
    ii = np.concatenate(([np.interp(lo, t, i)], i[mid], [np.interp(hi, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def mean_power(time, branch_current, vdd, start, stop) -> float:
    """Mean power a supply source delivers over [start, stop].

    ``branch_current`` is ngspice's i(vsource) as is: negative when the
    source delivers, so power = -vdd * charge / (stop - start).
    """
    vdd = _number(vdd, "vdd")
    q = charge(time, branch_current, start, stop)
    return -vdd * q / (float(stop) - float(start))
