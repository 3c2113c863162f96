# ============================================================================
# noise.py    Phase noise and jitter from sensitivities and device noise
# ============================================================================
"""Phase noise and random jitter estimated from sensitivities and device noise.

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so every figure here is an estimate: a sensitivity taken from
small charge kicks or steps in a transient, times device noise taken from
.noise at bias points frozen from the same transient.

Units are SI. Spectra are one-sided: A^2/Hz for currents, V^2/Hz for
voltages, Hz^2/Hz for frequency noise, rad^2/Hz for phase noise (S_phi) and
s^2/Hz for timing noise. Single-sideband phase noise is L(f) = S_phi(f)/2.
A sensitivity to charge is in s/C: how much later the edges come for a
coulomb put into the node (earlier edges give a negative value). Every
function raises NoiseError on empty, non-finite, mismatched or out-of-range
input.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from blendt import model

__all__ = [
    "NoiseError",
    "closed_loop",
    "control_sensitivities",
    "dbc",
    "device_spectra",
    "edge_timing",
    "excess_rate",
    "frequency_phase_noise",
    "gated_spectrum",
    "integrated_phase",
    "interpolate_spectrum",
    "kick_phases",
    "kick_shifts",
    "oscillator_phase_noise",
    "pair_edges",
    "periodic_interpolation",
    "periodic_train",
    "read_spectra",
    "resistor_noise",
    "rms_jitter",
    "timing_phase_noise",
    "trace_path",
    "white_and_flicker",
    "window_mean",
]

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Bad input to a noise or jitter calculation."""


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def _array(values, what, dimensions=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is not numeric") from None
    if array.ndim != dimensions:
        raise NoiseError(f"{what} must have {dimensions} dimension(s), has shape {array.shape}")
    if array.size == 0:
        raise NoiseError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{what} holds NaN or infinity")
    return array


def _increasing(values, what):
    array = _array(values, what)
    if np.any(np.diff(array) <= 0):
        raise NoiseError(f"{what} does not increase strictly")
    return array


def _number(value, what, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise NoiseError(f"{what} is not finite: {value!r}")
    if positive and number <= 0:
        raise NoiseError(f"{what} must be positive, not {value!r}")
    return number


def _spectrum(values, what, size):
    array = _array(values, what)
    if array.size != size:
        raise NoiseError(f"{what} has {array.size} values for {size} frequencies")
    if np.any(array < 0):
        raise NoiseError(f"{what} holds a negative density")
    return array


# ----------------------------------------------------------------------------
# Sensitivity from charge kicks
# ----------------------------------------------------------------------------
def kick_shifts(reference, kicked, kicks, settle, guard, least=3):
    """Edge shift that each kick leaves, in seconds, later edges positive.

    reference and kicked hold the same edges of a kick-free and a kicked run
    in time order, kicks the times of the kicks. The offset of the kicked
    run's edges is averaged from settle after each kick to guard before the
    next (to the end after the last), and each kick's shift is that mean
    less the mean before it. The guard keeps out an edge that the next kick
    catches in its transition. Returns (shifts, spreads), the spread being
    the largest departure of an edge from its window's mean.
    """
    reference = _increasing(reference, "reference edges")
    kicked = _increasing(kicked, "kicked edges")
    kicks = _increasing(kicks, "kick times")
    settle = _number(settle, "settle")
    guard = _number(guard, "guard")
    if reference.size != kicked.size:
        raise NoiseError(f"the kicked run has {kicked.size} edges and the reference {reference.size}")
    if reference.size < 2:
        raise NoiseError("fewer than two edges")
    spacing = float(np.min(np.diff(reference)))
    offsets = kicked - reference
    if np.max(np.abs(offsets)) >= spacing / 2:
        raise NoiseError(f"an edge moved by {np.max(np.abs(offsets)) * 1e12:.3f} ps, over half the least "
                         f"edge spacing ({spacing * 1e12:.3f} ps): edges are missing or the kicks are too large")

    starts = np.concatenate(([-math.inf], kicks + settle))
    stops = np.concatenate((kicks - guard, [math.inf]))
    means, spreads = [], []
    for start, stop in zip(starts, stops):
        inside = (reference >= start) & (reference < stop)
        if np.count_nonzero(inside) < least:
            where = "before the first kick" if start == -math.inf else f"after the kick at {(start - settle) * 1e9:.4f} ns"
            raise NoiseError(f"{np.count_nonzero(inside)} edges {where}, need {least}")
        means.append(float(np.mean(offsets[inside])))
        spreads.append(float(np.max(np.abs(offsets[inside] - means[-1]))))
    return np.diff(means), np.asarray(spreads[1:])


def pair_edges(reference, kicked):
    """(reference, kicked) edge times of both runs in the reference's time order.

    Each argument maps a key, such as a node and a direction, to that key's
    edge times. Each reference edge is paired with the kicked run's nearest
    edge of the same key, and no kicked edge may serve two.
    """
    ours, theirs = [], []
    for key, times in reference.items():
        times = _array(times, f"reference edges {key}") if np.size(times) else np.zeros(0)
        if times.size == 0:
            continue
        if key not in kicked or np.size(kicked[key]) == 0:
            raise NoiseError(f"the kicked run has no edges {key}")
        other = _increasing(kicked[key], f"kicked edges {key}")
        index = np.searchsorted(other, times)
        before = other[np.clip(index - 1, 0, other.size - 1)]
        after = other[np.clip(index, 0, other.size - 1)]
        pick = np.where(np.abs(after - times) < np.abs(before - times), after, before)
        if np.unique(pick).size != pick.size:
            raise NoiseError(f"two reference edges {key} pair with one kicked edge: an edge is missing")
        ours.append(times)
        theirs.append(pick)
    if not ours:
        raise NoiseError("no reference edges")
    ours, theirs = np.concatenate(ours), np.concatenate(theirs)
    order = np.argsort(ours)
    return ours[order], theirs[order]


def periodic_train(edges, stop):
    """(train, residue) of a periodic edge train continued to stop.

    edges are the train's settled crossings in time order, at least three.
    The train holds the straight-line fit of edge time against edge number
    from the first edge to stop, and the residue is the largest departure
    of an edge from the fit.
    """
    edges = _increasing(edges, "edges")
    stop = _number(stop, "stop")
    if edges.size < 3:
        raise NoiseError(f"{edges.size} edges, need at least 3 for a periodic train")
    numbers = np.arange(edges.size)
    period, first = np.polyfit(numbers, edges, 1)
    if stop < edges[-1]:
        raise NoiseError("the train must continue past its last edge")
    count = int(math.floor((stop - first) / period)) + 1
    residue = float(np.max(np.abs(edges - (first + period * numbers))))
    return first + period * np.arange(count), residue


def kick_phases(kicks, origins, period):
    """Phase (0 to 1) of each kick after the latest origin edge before it.

    A kick at an edge can make the node cross three times, so an origin
    edge less than half a period after the one before it is left out.
    """
    kicks = _array(kicks, "kick times")
    origins = _increasing(origins, "origin edges")
    period = _number(period, "period", positive=True)
    kept = [origins[0]]
    for edge in origins[1:]:
        if edge - kept[-1] >= period / 2:
            kept.append(edge)
    origins = np.asarray(kept)
    index = np.searchsorted(origins, kicks, side="right") - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first origin edge")
    phases = (kicks - origins[index]) / period
    if np.any(phases >= 1.5):
        raise NoiseError("a kick lies more than a period after its origin edge: an edge is missing")
    return np.mod(phases, 1.0)


def periodic_interpolation(phases, values, at):
    """Values at the phases `at`, linear between the samples and wrapped over one period."""
    phases = np.mod(_array(phases, "phases"), 1.0)
    values = _array(values, "values")
    at = np.mod(_array(at, "phases asked for"), 1.0)
    if phases.size != values.size:
        raise NoiseError(f"{phases.size} phases for {values.size} values")
    if phases.size < 2:
        raise NoiseError("fewer than two samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 1e-9):
        raise NoiseError("two samples share a phase")
    wrapped = np.concatenate(([phases[-1] - 1.0], phases, [phases[0] + 1.0]))
    extended = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(at, wrapped, extended)


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------
def read_spectra(path, names):
    """{name: array} with 'frequency' from a wrdata file of a noise run.

    The file must be written with wr_singlescale and wr_vecnames, so that
    its first line names the columns and the first column is the frequency.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise NoiseError(f"{path} holds no data")
    header = lines[0].split()
    if header[0].lower() != "frequency":
        raise NoiseError(f"{path}: the first column is {header[0]!r}, not frequency")
    lacking = [name for name in names if name not in header]
    if lacking:
        raise NoiseError(f"{path} lacks {', '.join(lacking)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise NoiseError(f"{path} line {number}: {len(fields)} fields for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path} line {number} does not parse: {line.strip()}") from None
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds NaN or infinity")
    table = {name: data[:, header.index(name)] for name in ["frequency", *names]}
    _increasing(table["frequency"], f"{path}: frequency")
    return table


def device_spectra(densities, weights):
    """Noise current density of each device, A^2/Hz, from a weighted noise output.

    Every node of the device is held by a source, and the noise output is
    the sum of each source's current times its weight, so a device between
    nodes a and b reaches it with gain (w_a - w_b). densities maps a device
    to its output density in V/sqrt(Hz) (one ohm per ampere), weights maps
    it to (w_a, w_b).
    """
    found = {}
    for device, density in densities.items():
        if device not in weights:
            raise NoiseError(f"no node weights for device {device}")
        first, second = weights[device]
        gain = _number(first, f"weight of {device}") - _number(second, f"weight of {device}")
        if gain == 0:
            raise NoiseError(f"device {device} has the same weight on both nodes")
        found[device] = np.asarray(_array(density, f"density of {device}")) ** 2 / gain ** 2
    return found


def white_and_flicker(frequencies, spectrum, low, high):
    """(white, flicker) of S(f) = white + flicker/f from its values at low and high."""
    frequencies = _increasing(frequencies, "frequencies")
    spectrum = _spectrum(spectrum, "spectrum", frequencies.size)
    values = []
    for frequency in (low, high):
        frequency = _number(frequency, "fit frequency", positive=True)
        match = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6, atol=0))[0]
        if match.size != 1:
            raise NoiseError(f"no spectrum value at {frequency:.6g} Hz")
        values.append((frequency, float(spectrum[match[0]])))
    (f_low, s_low), (f_high, s_high) = values
    if not f_low < f_high:
        raise NoiseError("the low fit frequency must lie below the high one")
    flicker = (s_low - s_high) * f_low * f_high / (f_high - f_low)
    white = s_high - flicker / f_high
    scale = max(s_low, s_high)
    if flicker < -1e-9 * scale * f_high or white < -1e-9 * scale:
        raise NoiseError(f"the spectrum ({s_low:.4g} at {f_low:.4g} Hz, {s_high:.4g} at {f_high:.4g} Hz) "
                         "does not fall as white plus flicker noise")
    return max(white, 0.0), max(flicker, 0.0)


def interpolate_spectrum(frequencies, spectrum, at):
    """Spectrum at the frequencies `at`, straight between points on log-log axes.

    Beyond the last frequency the last value holds. Below the first it fails.
    """
    frequencies = _increasing(frequencies, "frequencies")
    spectrum = _spectrum(spectrum, "spectrum", frequencies.size)
    at = _array(at, "frequencies asked for")
    if frequencies[0] <= 0:
        raise NoiseError("frequencies must be positive")
    if np.any(at < frequencies[0] * (1 - 1e-9)):
        raise NoiseError(f"a frequency below {frequencies[0]:.4g} Hz, the first of the spectrum")
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(np.maximum(at, frequencies[0])), np.log(frequencies),
                     np.log(np.maximum(spectrum, floor)))
    return np.exp(logs)


def gated_spectrum(offsets, frequencies, spectrum, width, period, harmonics=2000):
    """Low-frequency spectrum of a noise source that is on for width in every period.

    The source's spectrum while on is S(f). Gating by a rectangular window
    w(t) folds it: S_g(f) = sum over k of |w_k|^2 S(|f - k/period|), with
    |w_k|^2 = d^2 sinc^2(k d) and duty d = width/period. The terms beyond
    `harmonics` take the spectrum's last value, so a white source gives
    d*S and a source far narrower than 1/period gives d^2*S.
    """
    offsets = _array(offsets, "offsets")
    width = _number(width, "on width", positive=True)
    period = _number(period, "gating period", positive=True)
    if width > period:
        raise NoiseError("the on width exceeds the period")
    frequencies = _increasing(frequencies, "frequencies")
    spectrum = _spectrum(spectrum, "spectrum", frequencies.size)
    duty = width / period
    orders = np.arange(-harmonics, harmonics + 1)
    weights = duty ** 2 * np.sinc(orders * duty) ** 2
    rest = duty - float(np.sum(weights))
    folded = []
    for offset in offsets:
        shifted = np.abs(offset - orders / period)
        values = interpolate_spectrum(frequencies, spectrum, np.maximum(shifted, frequencies[0]))
        folded.append(float(np.dot(weights, values)) + max(rest, 0.0) * float(spectrum[-1]))
    return np.asarray(folded)


# ----------------------------------------------------------------------------
# Oscillator and edges
# ----------------------------------------------------------------------------
def excess_rate(sensitivity, white, flicker):
    """(white, flicker) of the one-sided PSD of the rate of excess time, S(f) = white + flicker/f.

    Each argument is an array [device, bias point] over bias points evenly
    spread across one period: the device's sensitivity (s/C) and its white
    (A^2/Hz) and flicker (A^2, so that S = flicker/f) noise there. White
    noise adds in power at every point. Flicker noise is taken as one slow
    source per device whose amplitude follows the bias, sqrt(flicker), so
    only the mean of sensitivity times amplitude over the period counts.
    """
    sensitivity = _array(sensitivity, "sensitivity", 2)
    white = _array(white, "white noise", 2)
    flicker = _array(flicker, "flicker noise", 2)
    if not sensitivity.shape == white.shape == flicker.shape:
        raise NoiseError(f"shapes differ: {sensitivity.shape}, {white.shape}, {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    rate_white = float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)))
    rate_flicker = float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2))
    return rate_white, rate_flicker


def oscillator_phase_noise(offsets, rate_white, rate_flicker, carrier):
    """S_phi of a free-running oscillator from the PSD of its rate of excess time."""
    offsets = _offsets(offsets)
    rate_white = _number(rate_white, "white rate")
    rate_flicker = _number(rate_flicker, "flicker rate")
    carrier = _number(carrier, "carrier", positive=True)
    if rate_white < 0 or rate_flicker < 0:
        raise NoiseError("a rate density is negative")
    rate = rate_white + rate_flicker / offsets
    return (carrier / offsets) ** 2 * rate


def frequency_phase_noise(offsets, frequency_noise):
    """S_phi of an oscillator whose frequency carries noise of PSD frequency_noise (Hz^2/Hz)."""
    offsets = _offsets(offsets)
    frequency_noise = _spectrum(frequency_noise, "frequency noise", offsets.size)
    return frequency_noise / offsets ** 2


def edge_timing(current, slope, swing, white, flicker):
    """(variance, flicker) of one edge's timing from its node's noise at the switching point.

    The node moves at slope (V/s) and its devices drive current (A) into it,
    both signed, so they must agree. Charge added while the node swings the
    last `swing` volts to the threshold moves the crossing by charge/current,
    so with tau = swing/|slope| the white noise gives a variance of
    white*tau/(2*current^2) and the flicker noise a timing spectrum of
    (tau/current)^2 * flicker / f, whose coefficient is returned.
    """
    current = _number(current, "node current")
    slope = _number(slope, "slope")
    swing = _number(swing, "swing", positive=True)
    white = _number(white, "white noise")
    flicker = _number(flicker, "flicker noise")
    if current == 0 or slope == 0:
        raise NoiseError("the node has no current or no slope at its switching point")
    if (current > 0) != (slope > 0):
        raise NoiseError(f"the devices drive {current:.4g} A into a node moving at {slope:.4g} V/s: "
                         "the edge is the wrong way round")
    if white < 0 or flicker < 0:
        raise NoiseError("a noise density is negative")
    window = swing / abs(slope)
    return white * window / (2 * current ** 2), (window / current) ** 2 * flicker


def timing_phase_noise(offsets, variance, flicker, edge_rate, carrier):
    """S_phi at the carrier of edge timing noise: white per edge at edge_rate, and flicker."""
    offsets = _offsets(offsets)
    variance = _number(variance, "variance")
    flicker = _number(flicker, "flicker")
    edge_rate = _number(edge_rate, "edge rate", positive=True)
    carrier = _number(carrier, "carrier", positive=True)
    if variance < 0 or flicker < 0:
        raise NoiseError("a timing noise term is negative")
    if np.any(offsets > edge_rate / 2):
        raise NoiseError("an offset lies above half the edge rate")
    timing = 2 * variance / edge_rate + flicker / offsets
    return (2 * math.pi * carrier) ** 2 * timing


def window_mean(time, signal, start, stop):
    """Mean of a sampled signal over [start, stop], the samples joined by straight lines."""
    time = _increasing(time, "time")
    signal = _array(signal, "signal")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if signal.size != time.size:
        raise NoiseError(f"{time.size} times for {signal.size} values")
    if not time[0] <= start < stop <= time[-1]:
        raise NoiseError(f"the window {start:.6g} to {stop:.6g} s is empty or not inside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def control_sensitivities(first, second):
    """(k_sn, k_sp) in Hz/V from two injections, each (dv_sn, dv_sp, df).

    Solves df = k_sn*dv_sn + k_sp*dv_sp for both, which must not be
    parallel: their voltage steps must differ in direction by 5 degrees or more.
    """
    rows = _array([first, second], "injections", 2)
    if rows.shape != (2, 3):
        raise NoiseError("each injection needs dv_sn, dv_sp and df")
    steps, changes = rows[:, :2], rows[:, 2]
    lengths = np.linalg.norm(steps, axis=1)
    if np.any(lengths == 0):
        raise NoiseError("an injection moved neither node")
    sine = abs(np.linalg.det(steps)) / (lengths[0] * lengths[1])
    if sine < math.sin(math.radians(5)):
        raise NoiseError("the two injections move SN and SP in nearly the same direction")
    k_sn, k_sp = np.linalg.solve(steps, changes)
    return float(k_sn), float(k_sp)


# ----------------------------------------------------------------------------
# Edge paths
# ----------------------------------------------------------------------------
def trace_path(devices, crossings, end, start, lookback, steps=64):
    """Nodes that carry an edge from start to end, as [(node, time)] from end back.

    devices holds (drain, gate, source) of every device. From each node's
    crossing, the step goes to the latest crossing before it, within
    lookback, among the gates and far channel nodes of the devices on that
    node. The start node ends the path and is left out of it.
    """
    lookback = _number(lookback, "lookback", positive=True)
    node, time = end[0], _number(end[1], "end time")
    neighbours = {}
    for drain, gate, source in devices:
        for near, far in ((drain, source), (source, drain)):
            neighbours.setdefault(near, set()).update({gate, far})
    path = []
    for _ in range(steps):
        if node == start:
            return path
        path.append((node, time))
        best = None
        for candidate in sorted(neighbours.get(node, ())):
            if candidate == node or candidate not in crossings:
                continue
            times = _array(crossings[candidate], f"crossings of {candidate}")
            before = times[(times < time) & (times >= time - lookback)]
            if before.size and (best is None or before.max() > best[1]):
                best = (candidate, float(before.max()))
        if best is None:
            raise NoiseError(f"no node drives {node}'s edge at {time * 1e9:.4f} ns within "
                             f"{lookback * 1e12:.0f} ps")
        node, time = best
    raise NoiseError(f"the path from {end[0]} does not reach {start} in {steps} steps")


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def _offsets(offsets):
    offsets = _array(offsets, "offsets")
    if np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    return offsets


def closed_loop(loop, offsets):
    """Transfers of the loop at the offsets, as a dict of arrays.

    error:     |1/(1+G)|^2, oscillator phase noise to the output
    reference: |G/(1+G)|^2, timing noise at the detector to the output's timing
    pump:      S_phi at the output for 1 A^2/Hz of current into VCTRL
    resistor:  S_phi at the output for 1 V^2/Hz in series with R1
    """
    if not isinstance(loop, model.Loop):
        raise NoiseError(f"loop must be a model.Loop, not {type(loop).__name__}")
    offsets = _offsets(offsets)
    gain = np.array([model.open_loop_gain(loop, offset) for offset in offsets])
    s = 2j * math.pi * offsets
    impedance = model.filter_impedance(loop, s)
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r1 * loop.c1 * loop.c2)
    oscillator = (loop.kvco / offsets) ** 2 / np.abs(1 + gain) ** 2
    return {
        "error": 1 / np.abs(1 + gain) ** 2,
        "reference": np.abs(gain / (1 + gain)) ** 2,
        "pump": np.abs(impedance) ** 2 * oscillator,
        "resistor": np.abs(divider) ** 2 * oscillator,
    }


def resistor_noise(resistance, temperature):
    """4kTR in V^2/Hz at temperature in degrees Celsius."""
    resistance = _number(resistance, "resistance", positive=True)
    kelvin = _number(temperature, "temperature") + 273.15
    if kelvin <= 0:
        raise NoiseError("temperature below absolute zero")
    return 4 * BOLTZMANN * kelvin * resistance


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def integrated_phase(offsets, phase_noise, low, high):
    """Integral of S_phi from low to high in rad^2, each segment a power law."""
    offsets = _increasing(offsets, "offsets")
    phase_noise = _spectrum(phase_noise, "phase noise", offsets.size)
    low = _number(low, "low limit", positive=True)
    high = _number(high, "high limit", positive=True)
    if not low < high:
        raise NoiseError("the low limit must lie below the high one")
    if offsets[0] <= 0 or low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:.4g} to {high:.4g} Hz is not inside the offsets "
                         f"{offsets[0]:.4g} to {offsets[-1]:.4g} Hz")
    if np.any(phase_noise <= 0):
        raise NoiseError("phase noise must be positive to integrate on log axes")
    inside = offsets[(offsets > low) & (offsets < high)]
    points = np.concatenate(([low], inside, [high]))
    values = interpolate_spectrum(offsets, phase_noise, points)
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def rms_jitter(offsets, phase_noise, carrier, low, high):
    """rms jitter in seconds of S_phi integrated from low to high."""
    carrier = _number(carrier, "carrier", positive=True)
    return math.sqrt(integrated_phase(offsets, phase_noise, low, high)) / (2 * math.pi * carrier)


def dbc(phase_noise):
    """L(f) in dBc/Hz of S_phi."""
    phase_noise = _array(phase_noise, "phase noise")
    if np.any(phase_noise <= 0):
        raise NoiseError("phase noise must be positive")
    return 10 * np.log10(phase_noise / 2)
