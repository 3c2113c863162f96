# ============================================================================
# plant.py    Analog loop around the logic, REF cycle by cycle
# ============================================================================
"""The loop that blendt_ctrl closes, as the logic bench drives it.

Each call of Plant.cycle runs one reference period from a REF rising edge
with the logic's outputs of that edge. The ring runs at

    f(band, V) = speed * f_band(V)

where f_band is built from the block runs: the period of a band is band 0's
period plus the step of each set bank bit, measured on the single-bit bands
at three control voltages, and beyond those voltages every band follows
band 0's own curve. The detector, pump and filter run edge by edge as in the
loop model, with the filter integrated in closed form. HOLD ties both filter
nodes to VHALF, PUMPEN=0 leaves the pump off, PDN stops the ring. LATE is the
arbiter's decision on the REF edge and the FB edge nearest to it: 1 when FB
comes later than REF by more than the arbiter's offset.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from blendt import model

__all__ = ["Controls", "Cycle", "Parameters", "Plant", "PlantError", "Pump", "Ring", "RATIOS"]

RATIOS = {0: 16, 1: 20, 2: 24}
BANDS = 32
CODES = 64
MID_CODE = 32
ARBITER_DELAY = 30e-12


class PlantError(ValueError):
    """Bad plant parameters or controls."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass
class Parameters:
    vdd: float
    ring: dict                      # {band: [(VCTRL, Hz), ...]}, bands 0, 1, 2, 4, 8, 16 at least
    pump: list                      # [(VCTRL, code, Iup, Idn), ...]
    divider_delay: float
    arbiter_offset: float
    reset: float
    reset_long: float
    r1: float
    c1: float
    c2: float
    f_ref: float = 250e6
    window: tuple = (0.27, 0.35, 0.43)

    @property
    def vhalf(self):
        return self.vdd / 2

    @classmethod
    def from_record(cls, record):
        """Parameters from the bench's JSON record (bands as strings)."""
        try:
            ring = {int(band): [tuple(point) for point in points] for band, points in record["ring"].items()}
            return cls(record["vdd"], ring, [tuple(row) for row in record["pump"]], record["divider_delay"],
                       record["arbiter_offset"], record["reset"], record["reset_long"], record["r1"],
                       record["c1"], record["c2"])
        except (KeyError, TypeError, ValueError) as error:
            raise PlantError(f"bad plant record: {error!r}") from None


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
class Ring:
    """Frequency of every band against VCTRL from the measured bands."""

    def __init__(self, table, window=(0.27, 0.35, 0.43)):
        self.window = np.asarray(window, dtype=float)
        bits = [1 << index for index in range(5)]
        for band in [0] + bits:
            if band not in table:
                raise PlantError(f"band {band} was not measured")

        # band 0 over its whole measured range
        wide = sorted(table[0])
        self.wide_voltage = np.array([point[0] for point in wide])
        self.wide_log = np.log([point[1] for point in wide])
        if np.any(np.diff(self.wide_voltage) <= 0) or np.any(np.diff(self.wide_log) <= 0):
            raise PlantError("band 0 does not rise with VCTRL at distinct voltages")
        if self.window[0] < self.wide_voltage[0] or self.window[-1] > self.wide_voltage[-1]:
            raise PlantError("band 0 was not measured across the whole window")

        # periods at the window points, built from the single-bit bands
        def periods(band):
            return 1 / np.exp(self._window_log(table[band]))

        base = periods(0)
        steps = [periods(bit) - base for bit in bits]
        self.window_log = np.empty((BANDS, self.window.size))
        for band in range(BANDS):
            period = base + sum(step for index, step in enumerate(steps) if band >> index & 1)
            self.window_log[band] = -np.log(period)
        self.fit_error = {band: float(np.max(np.abs(np.exp(self._window_log(points) - self.window_log[band]) - 1)))
                          for band, points in table.items() if band not in [0] + bits}

    def _window_log(self, points):
        points = sorted(points)
        voltage = np.array([point[0] for point in points])
        value = np.log([point[1] for point in points])
        if voltage.size < 2 or voltage[0] > self.window[0] + 1e-3 or voltage[-1] < self.window[-1] - 1e-3:
            raise PlantError("a band was not measured across the window")
        return np.interp(self.window, voltage, value)

    def _wide(self, voltage):
        return np.interp(voltage, self.wide_voltage, self.wide_log)

    def log_frequency(self, band, voltage):
        if not 0 <= band < BANDS:
            raise PlantError(f"band {band} is out of range")
        voltage = np.asarray(voltage, dtype=float)
        low, high = self.window[0], self.window[-1]
        inside = np.interp(np.clip(voltage, low, high), self.window, self.window_log[band])
        beyond = self._wide(voltage) - self._wide(np.clip(voltage, low, high))
        return inside + beyond

    def frequency(self, band, voltage):
        return np.exp(self.log_frequency(band, voltage))


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
class Pump:
    """UP and DN currents against VCTRL and the trim code."""

    def __init__(self, rows):
        voltages = sorted({row[0] for row in rows})
        codes = sorted({row[1] for row in rows})
        if len(voltages) < 2 or len(codes) < 2 or codes[0] != 0 or codes[-1] != CODES - 1:
            raise PlantError("the pump table needs two voltages and codes 0 to 63")
        self.voltages, self.codes = np.array(voltages), np.array(codes)
        self.up = np.full((len(voltages), len(codes)), np.nan)
        self.down = np.full_like(self.up, np.nan)
        for voltage, code, up, down in rows:
            if not (up > 0 and down > 0):
                raise PlantError(f"pump currents must be positive: {up!r}, {down!r}")
            self.up[voltages.index(voltage), codes.index(code)] = up
            self.down[voltages.index(voltage), codes.index(code)] = down
        if np.isnan(self.up).any():
            raise PlantError("the pump table has holes")

    def _at(self, table, voltage, code):
        by_code = [np.interp(voltage, self.voltages, table[:, index]) for index in range(self.codes.size)]
        return float(np.interp(code, self.codes, by_code))

    def currents(self, voltage, code):
        if not 0 <= code < CODES:
            raise PlantError(f"trim code {code} is out of range")
        return self._at(self.up, voltage, code), self._at(self.down, voltage, code)

    def lsb(self, voltage):
        """Mean DN step of one code at VCTRL, in amperes."""
        low = self.currents(voltage, 0)[1]
        high = self.currents(voltage, CODES - 1)[1]
        return (high - low) / (CODES - 1)


# ----------------------------------------------------------------------------
# Controls and results
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Controls:
    pdn: int = 1
    hold: int = 1
    pumpen: int = 0
    long: int = 0
    band: int = 0
    trim: int = MID_CODE
    divsel: int = 2


@dataclass
class Cycle:
    edges: list = field(default_factory=list)     # FB rising edges at the logic, seconds
    late: int | None = None                       # arbiter decision on this REF edge
    late_at: float | None = None                  # when LATE takes it


class _Filter(model._State):
    """Filter state whose ring follows a given f(V)."""

    def __init__(self, loop, v1, v2, frequency):
        super().__init__(loop, v1, v2)
        self.ring = frequency

    def frequency(self, current, times):
        return self.ring(self.vctrl(current, times))


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------
class Plant:
    """One closed loop, run REF period by REF period from t = 0."""

    def __init__(self, parameters, speed=1.0, mismatch=0.0, vhalf=None, balanced=False):
        self.p = parameters
        if not speed > 0:
            raise PlantError(f"speed must be positive, not {speed!r}")
        self.speed = speed
        self.mismatch = mismatch
        self.vhalf = parameters.vhalf if vhalf is None else vhalf
        self.ring = Ring(parameters.ring, parameters.window)
        self.pump = Pump(parameters.pump)
        self.period = 1 / parameters.f_ref
        self.down_scale = 1.0
        if balanced:
            up, down = self.pump.currents(self.vhalf, MID_CODE)
            self.down_scale = up / down

        # the filter solution needs a Loop only for R1, C1 and C2
        loop = model.Loop(24, parameters.f_ref, 1e-4, 1e-4, parameters.r1, parameters.c1, parameters.c2,
                          1e9, self.vhalf, 0.0)
        self.filter = _Filter(loop, self.vhalf, self.vhalf, self._frequency)
        self.time = 0.0
        self.band = 0
        self.ratio = RATIOS[2]
        self.remaining = float(self.ratio)
        self.running = False
        self.pending = []
        self.last_edge = None
        self.up = self.down = False
        self.reset_at = None
        self.feedback_stopped = False
        self.late = 0

    # ring and pump at the present settings
    def _frequency(self, voltage):
        return self.speed * self.ring.frequency(self.band, voltage)

    def frequency_at(self, band, voltage):
        return float(self.speed * self.ring.frequency(band, voltage))

    def frequency(self, voltage=None):
        return float(self._frequency(self.vctrl if voltage is None else voltage))

    @property
    def vctrl(self):
        return self.filter.v2

    def currents(self, voltage, code):
        """UP and DN, with the seed's mismatch added to DN as a share of UP."""
        up, down = self.pump.currents(voltage, code)
        return up, down * self.down_scale + self.mismatch * up

    def balance_code(self, voltage):
        """Trim code, as a real number, at which DN equals UP at VCTRL."""
        up, _ = self.currents(voltage, 0)
        downs = [self.currents(voltage, code)[1] for code in range(CODES)]
        return float(np.interp(up, downs, np.arange(CODES)))

    def _current(self, controls):
        if not controls.pumpen or controls.hold:
            return 0.0
        up, down = self.currents(min(max(self.vctrl, 0.0), self.p.vdd), controls.trim)
        return (up if self.up else 0.0) - (down if self.down else 0.0)

    def _clamp(self, controls):
        if controls.hold:
            self.filter.v1 = self.filter.v2 = self.vhalf
        else:
            self.filter.v1 = min(max(self.filter.v1, 0.0), self.p.vdd)
            self.filter.v2 = min(max(self.filter.v2, 0.0), self.p.vdd)

    # one REF period
    def cycle(self, controls):
        """Run from this REF edge to the next with the logic's outputs of this edge."""
        if controls.divsel in RATIOS:
            self.ratio = RATIOS[controls.divsel]
        if not 0 <= controls.band < BANDS or not 0 <= controls.trim < CODES:
            raise PlantError(f"controls out of range: {controls}")
        self.band = controls.band
        reset = self.p.reset_long if controls.long else self.p.reset
        start = self.time
        stop = start + self.period
        result = Cycle()
        self._clamp(controls)

        if controls.pdn:
            self.running = False
            self.pending = []
            self.up = self.down = False
            self.reset_at = None
            self.remaining = float(self.ratio)
            self.time = stop
            return result
        self.running = True

        # REF edge
        if not self.up and self.reset_at is None:
            self.up = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + reset

        while self.time < stop:
            current = self._current(controls)
            events = [stop] + self.pending[:1]
            if self.reset_at is not None:
                events.append(self.reset_at)
            until = min(events)
            length = until - self.time

            # divider count within the interval
            if length > 0 and self.filter.phase(current, length) >= self.remaining:
                into = self.filter.time_to(current, self.remaining, length)
                self.filter.advance(current, into)
                self._clamp(controls)
                self.time += into
                self.pending.append(self.time + self.p.divider_delay)
                self.remaining = float(self.ratio)
                continue
            if length > 0:
                self.remaining -= self.filter.phase(current, length)
                self.filter.advance(current, length)
                self._clamp(controls)
            self.time = until

            # detector events
            if self.reset_at is not None and self.reset_at <= self.time:
                self.up = self.down = False
                self.reset_at = None
            if self.pending and self.pending[0] <= self.time:
                edge = self.pending.pop(0)
                if not self.feedback_stopped:
                    result.edges.append(edge)
                    if not self.down and self.reset_at is None:
                        self.down = True
            if self.up and self.down and self.reset_at is None:
                self.reset_at = self.time + reset
        self.time = stop

        # arbiter decision on this REF edge
        candidates = [edge for edge in result.edges if edge < start + self.period / 2]
        if self.last_edge is not None:
            candidates.append(self.last_edge)
        if candidates:
            nearest = min(candidates, key=lambda edge: abs(edge - start))
            if abs(nearest - start) < self.period / 2:
                self.late = int(nearest - start > self.p.arbiter_offset)
                result.late = self.late
                result.late_at = max(start, nearest) + ARBITER_DELAY
        if result.edges:
            self.last_edge = result.edges[-1]
        return result
