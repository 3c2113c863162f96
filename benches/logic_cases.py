# ============================================================================
# logic_cases.py    cocotb cases of blendt_ctrl around the plant
# ============================================================================
"""Each case writes one JSON line to $LOGIC_RESULTS: name, pass, reason, figures."""

import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from blendt import plant  # noqa: E402

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------
PERIOD_PS = 4000
WINDOW = 128
SEED = 20240611
FB_HIGH_SHARE = 0.45
VCTRL_WINDOW = (0.30, 0.40)
TRIM_TOLERANCE = 2
CALIBRATION_CYCLES = 24000           # longest calibration allowed
HELD_WINDOWS = 4                      # lock must hold this long after it is declared
LOCKED_WINDOWS = 100
SEAM_JITTER_PS = 6
SLIP = 0.005
SLIP_WINDOWS = 12
STOP_WINDOWS = 24
FAST_FBCLK = 600e6
FAST_WINDOWS = 10
BALANCED_WINDOWS = 64
RELEASE_CYCLES = 4

ADDRESS_CTRL, ADDRESS_BAND, ADDRESS_TRIM, ADDRESS_STATUS, ADDRESS_PEM, ADDRESS_FMON = range(6)
DIVSEL = {16: 0, 20: 1, 24: 2}
STATE_NAMES = {0: "off", 1: "bias", 2: "hold", 3: "search", 4: "pick", 5: "acquire", 6: "trim settle",
               7: "trim sum", 8: "confirm", 9: "locked", 10: "failed"}


def parameters():
    return plant.Parameters.from_record(json.loads(Path(os.environ["LOGIC_PLANT"]).read_text()))


def report(name, passed, reason, **figures):
    with open(os.environ["LOGIC_RESULTS"], "a") as stream:
        stream.write(json.dumps({"name": name, "pass": bool(passed), "reason": reason, **figures}) + "\n")
    assert passed, reason


def value(signal):
    return int(signal.value)


# ----------------------------------------------------------------------------
# Bench around the logic
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, loop=None):
        self.dut = dut
        self.plant = loop
        self.cycle = 0
        self.history = []
        self.windows = []
        self.direct = None
        self.random = random.Random(SEED)
        self.address = ADDRESS_STATUS

    async def start(self):
        dut = self.dut
        dut.reset_n.value = 0
        dut.fbclk.value = 0
        dut.late.value = 0
        dut.address.value = ADDRESS_STATUS
        dut.write_enable.value = 0
        dut.write_data.value = 0
        Clock(dut.refclk, PERIOD_PS, unit="ps").start()
        for _ in range(3):
            await RisingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        dut.reset_n.value = 1
        # the logic leaves reset through its two-flop synchroniser
        for _ in range(RELEASE_CYCLES):
            await RisingEdge(dut.refclk)
        self.origin = get_sim_time("ps")
        cocotb.start_soon(self._drive())

    # one REF period at a time
    async def _drive(self):
        dut = self.dut
        while True:
            await ReadOnly()
            now = get_sim_time("ps")
            controls = plant.Controls(value(dut.pdn), value(dut.hold), value(dut.pumpen), value(dut.long_reset),
                                      value(dut.band), value(dut.trim), value(dut.divsel))
            status = value(dut.read_data) if self.address == ADDRESS_STATUS else None
            row = {"cycle": self.cycle, "controls": controls, "locked": value(dut.locked),
                   "cal_fail": value(dut.cal_fail), "status": status, "read": value(dut.read_data)}
            window = self._window()
            if window is not None:
                self.windows.append((self.cycle, controls.band, window))
            events = []
            if self.direct is not None:
                events = self.direct(self.cycle, now)
                row["vctrl"] = None
            elif self.plant is not None:
                self.plant.time = (now - self.origin) * 1e-12
                result = self.plant.cycle(controls)
                row["vctrl"] = self.plant.vctrl
                for edge in result.edges:
                    rise = self.origin + edge * 1e12
                    high = FB_HIGH_SHARE * self.plant.ratio / max(self.plant.frequency(), 1e8) * 1e12
                    events += [(rise, "fbclk", 1), (rise + high, "fbclk", 0)]
                if result.late is not None:
                    events.append((self.origin + result.late_at * 1e12, "late", result.late))
            self.history.append(row)
            if events:
                cocotb.start_soon(self._events(sorted(events, key=lambda event: event[0])))
            self.cycle += 1
            await RisingEdge(dut.refclk)

    def _window(self):
        try:
            if value(self.dut.window):
                return value(self.dut.window_count)
        except AttributeError:
            return None
        return None

    async def _events(self, events):
        for at, name, level in events:
            delay = round(at) - get_sim_time("ps")
            if delay < 1:
                delay = 1
            await Timer(delay, unit="ps")
            getattr(self.dut, name).value = level

    # register access
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.address.value = address
        dut.write_data.value = data
        dut.write_enable.value = 1
        await FallingEdge(dut.refclk)
        dut.write_enable.value = 0
        dut.address.value = self.address

    async def point(self, address):
        await FallingEdge(self.dut.refclk)
        self.address = address
        self.dut.address.value = address

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.refclk)

    async def until(self, condition, limit):
        """Cycles until condition(row) holds on a logged row, or None after limit."""
        for waited in range(limit):
            await RisingEdge(self.dut.refclk)
            await ReadOnly()
            if self.history and condition(self.history[-1]):
                return waited
        return None

    async def calibrate(self, ratio, manual=False):
        data = 1 | 2 | DIVSEL[ratio] << 2 | (16 if manual else 0)
        await self.write(ADDRESS_CTRL, data)
        start = self.cycle
        waited = await self.until(lambda row: row["locked"] or row["cal_fail"], CALIBRATION_CYCLES)
        return waited, self.cycle - start

    def last(self):
        return self.history[-1]

    def state(self, row):
        return None if row["status"] is None else row["status"] >> 8 & 15


async def locked_plant(dut, ratio=24, **options):
    bench = Bench(dut, plant.Plant(parameters(), **options))
    await bench.start()
    waited, cycles = await bench.calibrate(ratio)
    return bench, waited, cycles


def sequence(bench):
    """Rows at each change of state, band or trim, and each window, for the trace."""
    rows, previous = [], None
    windows = {cycle: count for cycle, _, count in bench.windows}
    for row in bench.history:
        key = (bench.state(row), row["controls"].band, row["controls"].trim, row["locked"], row["cal_fail"])
        if key != previous or row["cycle"] in windows:
            rows.append({"cycle": row["cycle"], "state": STATE_NAMES.get(key[0], key[0]), "band": key[1],
                         "trim": key[2], "locked": key[3], "cal_fail": key[4],
                         "count": windows.get(row["cycle"]),
                         "vctrl": None if row.get("vctrl") is None else round(row["vctrl"], 4)})
        previous = key
    return rows


def trace(bench, name):
    folder = os.environ.get("LOGIC_TRACE")
    if folder:
        with open(Path(folder) / f"{name}.jsonl", "w") as stream:
            for row in sequence(bench):
                stream.write(json.dumps(row) + "\n")


def lock_figures(bench):
    row = bench.last()
    vctrl = bench.plant.vctrl
    balance = bench.plant.balance_code(vctrl)
    return {"vctrl": round(vctrl, 4), "trim": row["controls"].trim, "balance_code": round(balance, 2),
            "band": row["controls"].band, "lock_us": round(len(bench.history) * PERIOD_PS * 1e-6, 3)}


async def held(bench, windows=HELD_WINDOWS):
    """True when lock stays and no loss of lock is flagged for the windows."""
    lost = await bench.until(lambda row: not row["locked"] or (row["status"] or 0) & 2, windows * WINDOW)
    return lost is None


# ----------------------------------------------------------------------------
# a) calibration at each ratio
# ----------------------------------------------------------------------------
async def calibration_case(dut, ratio):
    bench, waited, cycles = await locked_plant(dut, ratio)
    name = f"a_calibration_n{ratio}"
    trace(bench, name)
    row = bench.last()
    if waited is None or not row["locked"]:
        report(name, False, f"no lock within {CALIBRATION_CYCLES} cycles (CAL_FAIL {row['cal_fail']})")
        return
    figures = lock_figures(bench)
    stays = await held(bench)
    low, high = VCTRL_WINDOW
    reasons = []
    if not low <= figures["vctrl"] <= high:
        reasons.append(f"VCTRL {figures['vctrl']:.3f} V outside {low} to {high} V")
    if abs(figures["trim"] - figures["balance_code"]) > TRIM_TOLERANCE:
        reasons.append(f"TRIM {figures['trim']} against balance code {figures['balance_code']:.1f}")
    if not stays:
        reasons.append("lock did not hold")
    report(name, not reasons, "; ".join(reasons) or "locked", cycles=cycles, **figures)


@cocotb.test()
async def a_calibration_n16(dut):
    await calibration_case(dut, 16)


@cocotb.test()
async def a_calibration_n20(dut):
    await calibration_case(dut, 20)


@cocotb.test()
async def a_calibration_n24(dut):
    await calibration_case(dut, 24)
