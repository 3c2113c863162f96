# ============================================================================
# model.py    Linear and cycle-by-cycle model of the loop
# ============================================================================
"""Loop model of the Blendt PLL in SI units.

The linear loop gain is G(s) = Icp*Kvco*Z(s)/(N*s) * exp(-s*(Tref/2 + delay)),
with Z the filter seen by the pump (R1 in series with C1, C2 across) and Icp
the mean of the UP and DN currents.

The transient runs the detector, the pump and the filter edge by edge. The
filter is integrated in closed form over every interval of constant pump
current. While UP and DN are both on, the pump adds the net charge `charge`
spread evenly over the reset width, which stands for the switching charge
that the transistor pump delivers on every coincident event. The ring follows f(V) = f_lock*exp(kappa*(V - vctrl_lock)) with
kappa = Kvco/f_lock, and its phase is integrated by Gauss-Legendre
quadrature. The divider counts N ring periods, and FB follows each count by
the divider's delay.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

__all__ = [
    "Loop",
    "ModelError",
    "bandwidth",
    "filter_impedance",
    "open_loop_gain",
    "phase_margin",
    "residue",
    "transient",
]

NODES, WEIGHTS = np.polynomial.legendre.leggauss(16)


class ModelError(ValueError):
    """Bad parameters or inputs to the loop model."""


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    n: int
    f_ref: float
    icp_up: float
    icp_down: float
    r1: float
    c1: float
    c2: float
    kvco: float
    vctrl_lock: float
    reset: float
    delay: float = 0.0
    charge: float = 0.0

    def __post_init__(self):
        if isinstance(self.n, bool) or int(self.n) != self.n or self.n < 1:
            raise ModelError(f"n must be a positive whole number, not {self.n!r}")
        for name in ("f_ref", "icp_up", "icp_down", "r1", "c1", "c2", "kvco"):
            if _finite(getattr(self, name), name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        _finite(self.vctrl_lock, "vctrl_lock")
        for name in ("reset", "delay"):
            value = _finite(getattr(self, name), name)
            if not 0 <= value < 0.5 / self.f_ref:
                raise ModelError(f"{name} must lie in [0, Tref/2), not {value!r}")
        if _finite(self.charge, "charge") != 0 and self.reset == 0:
            raise ModelError("a coincident-event charge needs a reset width to flow in")

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def f_lock(self):
        return self.n * self.f_ref

    @property
    def kappa(self):
        return self.kvco / self.f_lock

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_down)


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------
def filter_impedance(loop, s):
    """Z(s) of R1 in series with C1, with C2 across both."""
    total = loop.c1 + loop.c2
    pole = loop.r1 * loop.c1 * loop.c2 / total
    return (1 + s * loop.r1 * loop.c1) / (s * total * (1 + s * pole))


def open_loop_gain(loop, frequency):
    """G(j*2*pi*f), the detector's sampling delay and the divider's delay included."""
    frequency = _finite(frequency, "frequency")
    if frequency <= 0:
        raise ModelError(f"frequency must be positive, not {frequency!r}")
    s = 2j * math.pi * frequency
    lag = np.exp(-s * (loop.t_ref / 2 + loop.delay))
    return complex(loop.icp * loop.kvco * filter_impedance(loop, s) / (loop.n * s) * lag)


def bandwidth(loop):
    """Unity-gain frequency of G in Hz; |G| falls monotonically with frequency."""
    low, high = 1e3, 10 * loop.f_ref
    if abs(open_loop_gain(loop, low)) <= 1 or abs(open_loop_gain(loop, high)) >= 1:
        raise ModelError(f"|G| does not cross 1 between {low:.3g} and {high:.3g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop_gain(loop, middle)) > 1:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-13:
            break
    return math.sqrt(low * high)


def phase_margin(loop, frequency=None):
    """180 degrees plus the unwrapped phase of G at the unity-gain frequency."""
    frequency = bandwidth(loop) if frequency is None else _finite(frequency, "frequency")
    omega = 2 * math.pi * frequency
    zero = loop.r1 * loop.c1
    pole = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    lead = math.atan(omega * zero) - math.atan(omega * pole)
    lag = omega * (loop.t_ref / 2 + loop.delay)
    return math.degrees(lead - lag)


# ----------------------------------------------------------------------------
# Filter and ring over one interval
# ----------------------------------------------------------------------------
class _State:
    """Filter node voltages, C1's node (v1) and VCTRL (v2)."""

    def __init__(self, loop, v1, v2):
        self.loop = loop
        self.total = loop.c1 + loop.c2
        self.tau = loop.r1 * loop.c1 * loop.c2 / self.total
        self.v1, self.v2 = v1, v2

    def vctrl(self, current, times):
        """VCTRL at the given times into an interval of constant pump current."""
        loop = self.loop
        charge = loop.c1 * self.v1 + loop.c2 * self.v2
        final = current * loop.r1 * loop.c1 / self.total
        difference = final + (self.v2 - self.v1 - final) * np.exp(-np.asarray(times) / self.tau)
        return (charge + current * np.asarray(times) + loop.c1 * difference) / self.total

    def advance(self, current, length):
        loop = self.loop
        charge = loop.c1 * self.v1 + loop.c2 * self.v2 + current * length
        final = current * loop.r1 * loop.c1 / self.total
        difference = final + (self.v2 - self.v1 - final) * math.exp(-length / self.tau)
        self.v1 = (charge - loop.c2 * difference) / self.total
        self.v2 = (charge + loop.c1 * difference) / self.total

    def frequency(self, current, times):
        loop = self.loop
        return loop.f_lock * np.exp(loop.kappa * (self.vctrl(current, times) - loop.vctrl_lock))

    def phase(self, current, length):
        """Ring periods completed in [0, length] at this current."""
        if length <= 0:
            return 0.0
        times = 0.5 * length * (NODES + 1)
        return 0.5 * length * float(np.dot(WEIGHTS, self.frequency(current, times)))

    def time_to(self, current, periods, length):
        """Time into the interval at which the ring completes the given periods.

        The caller has checked that they complete within the length. Newton
        steps on the phase, kept inside the bracket by bisection.
        """
        low, high = 0.0, length
        guess = min(max(periods / self.loop.f_lock, low), high)
        for _ in range(100):
            error = self.phase(current, guess) - periods
            if abs(error) < 1e-13:
                return guess
            if error > 0:
                high = guess
            else:
                low = guess
            step = guess - error / float(self.frequency(current, guess))
            guess = step if low < step < high else 0.5 * (low + high)
            if high - low < 1e-22:
                return guess
        raise ModelError("the ring's phase did not converge on a divider count")


# ----------------------------------------------------------------------------
# Cycle-by-cycle transient
# ----------------------------------------------------------------------------
def transient(loop, fb_late, offset, cycles=48):
    """t(FB) - t(REF) at each of the first cycles REF edges, in seconds.

    The first REF edge is at t = 0 and the first FB edge at fb_late. Both
    filter nodes start offset volts above vctrl_lock at the first detector
    edge (the REF edge when fb_late >= 0), and the divider starts counting
    toward the second FB edge at fb_late - delay. FB edge k is paired with
    REF edge k by count, so a slipped cycle shows as an error beyond Tref/2.
    """
    if not isinstance(loop, Loop):
        raise ModelError(f"loop must be a Loop, not {type(loop).__name__}")
    fb_late = _finite(fb_late, "fb_late")
    offset = _finite(offset, "offset")
    if abs(fb_late) >= loop.t_ref / 2:
        raise ModelError(f"fb_late {fb_late!r} s is not within half a reference period")
    if abs(offset) > 0.5:
        raise ModelError(f"offset {offset!r} V is beyond 0.5 V")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, not {cycles!r}")
    cycles = int(cycles)

    # start state
    state = _State(loop, loop.vctrl_lock + offset, loop.vctrl_lock + offset)
    count_start = fb_late - loop.delay
    time = min(0.0, count_start)
    counting = False
    remaining = float(loop.n)
    feedback_pending = [fb_late]
    feedback = []
    next_reference = 0
    up = down = False
    reset_at = None

    while len(feedback) < cycles:
        current = (loop.icp_up if up else 0.0) - (loop.icp_down if down else 0.0)
        if up and down:
            current += loop.charge / loop.reset
        events = [next_reference * loop.t_ref]
        events += feedback_pending[:1]
        if reset_at is not None:
            events.append(reset_at)
        if not counting:
            events.append(count_start)
        stop = min(events)
        length = stop - time

        # ring count within the interval
        if counting and length > 0 and state.phase(current, length) >= remaining:
            into = state.time_to(current, remaining, length)
            state.advance(current, into)
            time += into
            feedback_pending.append(time + loop.delay)
            remaining = float(loop.n)
            continue
        if counting:
            remaining -= state.phase(current, length)
        state.advance(current, max(length, 0.0))
        time = stop

        # detector events at this time
        if not counting and count_start <= time:
            counting = True
        if reset_at is not None and reset_at <= time:
            up = down = False
            reset_at = None
        if next_reference * loop.t_ref <= time:
            next_reference += 1
            if not up and reset_at is None:
                up = True
        if feedback_pending and feedback_pending[0] <= time:
            feedback.append(feedback_pending.pop(0))
            if not down and reset_at is None:
                down = True
        if up and down and reset_at is None:
            reset_at = time + loop.reset

    return [edge - index * loop.t_ref for index, edge in enumerate(feedback)]


def residue(errors, first=41, last=48):
    """Signed mean of the errors over cycles first to last (1-based)."""
    if int(first) != first or int(last) != last or first < 1 or last < first:
        raise ModelError(f"bad cycle range {first!r} to {last!r}")
    values = [_finite(value, "error") for value in list(errors)[first - 1:last]]
    if len(values) != last - first + 1:
        raise ModelError(f"{len(list(errors))} errors given, need cycles up to {last}")
    return sum(values) / len(values)
