# ============================================================================
# ripple.py    Supply ripple: modulation, jitter and loop transfer
# ============================================================================
"""Arithmetic of the supply-jitter figures.

A tone is returned as its complex amplitude c, so that the waveform holds
Re(c exp(j w t)). Tones from different runs share one reference, a ripple
a*sin(w t) starting from zero at t = 0, which is the tone -j*a. A run whose
ripple starts later refers its tones to that one (referred).
"""
from __future__ import annotations

import math

import numpy as np

from blendt import model

__all__ = [
    "RippleError",
    "charge_per_cycle",
    "closed_transfer",
    "delays",
    "error_transfer",
    "frequency_modulation",
    "period_frequencies",
    "referred",
    "ripple_tone",
    "signed_magnitude",
    "time_deviation",
    "time_jitter_pp",
    "tone",
    "total_jitter",
    "worst",
]

MIN_POINTS_PER_PERIOD = 3
WHOLE_TOLERANCE = 1e-6


class RippleError(ValueError):
    """Bad or too little input to a ripple figure."""


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RippleError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise RippleError(f"{what} is not finite: {value!r}")
    return number


def _positive(value, what):
    number = _number(value, what)
    if number <= 0:
        raise RippleError(f"{what} must be positive, not {value!r}")
    return number


def _series(values, what, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RippleError(f"{what} is not numeric") from None
    if array.ndim != 1:
        raise RippleError(f"{what} must be one-dimensional, has shape {array.shape}")
    if size is not None and array.size != size:
        raise RippleError(f"{what} has {array.size} values, the times {size}")
    if not np.all(np.isfinite(array)):
        raise RippleError(f"{what} holds NaN or infinity")
    return array


def _increasing(values, what):
    array = _series(values, what)
    if array.size == 0:
        raise RippleError(f"{what} are empty")
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise RippleError(f"{what} do not rise at index {index + 1}")
    return array


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------
def tone(times, values, frequency, start, stop, drift=True):
    """Complex amplitude at frequency by a least-squares fit over [start, stop].

    The fit holds a constant, a straight-line drift (unless drift is False),
    and a cosine and a sine. The window must hold a whole number of periods,
    and every period of it at least MIN_POINTS_PER_PERIOD samples.
    """
    times = _increasing(times, "the times")
    values = _series(values, "the values", times.size)
    frequency = _positive(frequency, "the frequency")
    start, stop = _number(start, "start"), _number(stop, "stop")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_TOLERANCE * max(periods, 1):
        raise RippleError(f"the window holds {periods:.6f} periods, not a whole number")
    periods = int(round(periods))
    inside = (times >= start) & (times <= stop)
    counts = np.bincount(np.minimum(((times[inside] - start) * frequency).astype(int), periods - 1),
                         minlength=periods)
    if counts.min() < MIN_POINTS_PER_PERIOD:
        raise RippleError(f"a period of the window holds {counts.min()} samples, "
                          f"need {MIN_POINTS_PER_PERIOD}")
    t, v = times[inside], values[inside]
    omega = 2 * math.pi * frequency
    columns = [np.ones_like(t)]
    if drift:
        columns.append((t - 0.5 * (start + stop)) * frequency)
    columns += [np.cos(omega * t), np.sin(omega * t)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    if rank < len(columns):
        raise RippleError("the samples do not determine the tone")
    return complex(solution[-2], -solution[-1])


def referred(value, frequency, onset):
    """Tone of a response to a ripple that starts from zero at onset, referred to one
    that starts from zero at t = 0."""
    omega = 2 * math.pi * _positive(frequency, "the frequency")
    onset = _number(onset, "the onset")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise RippleError(f"the tone {value!r} is not finite")
    return value * complex(math.cos(omega * onset), math.sin(omega * onset))


def ripple_tone(peak_to_peak):
    """Tone of a ripple peak_to_peak*sin(w t)/2."""
    return -0.5j * _positive(peak_to_peak, "the ripple")


def signed_magnitude(ratio):
    """|ratio| with the sign of its real part: positive when in phase with the ripple."""
    ratio = complex(ratio)
    if not (math.isfinite(ratio.real) and math.isfinite(ratio.imag)):
        raise RippleError(f"the ratio {ratio!r} is not finite")
    return math.copysign(abs(ratio), ratio.real)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def period_frequencies(edges):
    """(mid times, frequencies) of the periods between successive edges."""
    edges = _increasing(edges, "the edges")
    if edges.size < 3:
        raise RippleError(f"{edges.size} edges, need at least 3")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def frequency_modulation(edges, frequency, start, stop):
    """Tone at frequency of the edge train's frequency, in Hz."""
    centres, frequencies = period_frequencies(edges)
    return tone(centres, frequencies, frequency, start, stop)


def delays(inputs, outputs, longest):
    """(output times, delays) from the last input edge before each output edge.

    An output edge with no input edge before it, or a delay over longest (a
    stage slower than its input's period), fails.
    """
    inputs = _increasing(inputs, "the input edges")
    outputs = _increasing(outputs, "the output edges")
    longest = _positive(longest, "the longest delay")
    index = np.searchsorted(inputs, outputs, side="left") - 1
    if index[0] < 0:
        raise RippleError(f"no input edge before the output edge at {outputs[0] * 1e9:.4f} ns")
    found = outputs - inputs[index]
    if found.max() > longest:
        raise RippleError(f"a delay of {found.max() * 1e12:.2f} ps exceeds {longest * 1e12:.2f} ps")
    return outputs, found


def charge_per_cycle(times, current, starts, period):
    """Charge of the current over each period from each start (trapezoids, ends interpolated)."""
    times = _increasing(times, "the times")
    current = _series(current, "the current", times.size)
    starts = _increasing(starts, "the cycle starts")
    period = _positive(period, "the period")
    if starts[0] < times[0] or starts[-1] + period > times[-1]:
        raise RippleError("the cycles are not inside the data")
    charges = []
    for start in starts:
        stop = start + period
        inside = (times > start) & (times < stop)
        t = np.concatenate(([start], times[inside], [stop]))
        i = np.concatenate(([np.interp(start, times, current)], current[inside],
                            [np.interp(stop, times, current)]))
        charges.append(float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return np.array(charges)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------
def time_jitter_pp(deviation, modulation, carrier):
    """Peak-to-peak time jitter of a carrier frequency-modulated by deviation (peak, Hz)."""
    deviation = _number(deviation, "the deviation")
    if deviation < 0:
        raise RippleError(f"the deviation is a magnitude, not {deviation!r}")
    return deviation / (math.pi * _positive(modulation, "the modulation frequency")
                        * _positive(carrier, "the carrier frequency"))


def time_deviation(modulation_tone, modulation, carrier):
    """Tone of the edges' lateness (s) from the tone of their frequency (Hz).

    The phase is the integral of the frequency, and a phase lead is an
    early edge, so the lateness is -F/(j w f0).
    """
    omega = 2 * math.pi * _positive(modulation, "the modulation frequency")
    return -complex(modulation_tone) / (1j * omega * _positive(carrier, "the carrier frequency"))


def total_jitter(terms):
    """(sum of the terms' peak-to-peak values, peak-to-peak of their summed waveform).

    terms maps names to lateness tones in seconds referred to one ripple. The
    first is the bound for terms of unknown phase, the second holds when
    every phase is known.
    """
    if not terms:
        raise RippleError("no jitter terms to add")
    values = [complex(value) for value in terms.values()]
    for name, value in zip(terms, values):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise RippleError(f"the term {name} is not finite")
    return 2 * sum(abs(value) for value in values), 2 * abs(sum(values))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def error_transfer(loop, frequency):
    """1/(1 + G) at frequency: the ring's phase to the output."""
    return 1 / (1 + model.open_loop_gain(loop, frequency))


def closed_transfer(loop, frequency):
    """G/(1 + G) at frequency: a timing error at the detector to the output."""
    gain = model.open_loop_gain(loop, frequency)
    return gain / (1 + gain)


def worst(values):
    """(key, value) of the entry of greatest magnitude; the first wins a tie."""
    if not values:
        raise RippleError("no values to pick from")
    best = None
    for key, value in values.items():
        size = abs(complex(value))
        if not math.isfinite(size):
            raise RippleError(f"the value of {key} is not finite")
        if best is None or size > best[2]:
            best = (key, value, size)
    return best[0], best[1]
