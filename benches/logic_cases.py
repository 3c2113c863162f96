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
            status = value(dut.read_data) if value(dut.address) == ADDRESS_STATUS else None
            row = {"cycle": self.cycle, "controls": controls, "locked": value(dut.locked),
                   "cal_fail": value(dut.cal_fail), "status": status, "read": value(dut.read_data)}
            row["state"] = self._state(status)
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

    def _state(self, status):
        """Sequencer state for the trace, from inside the logic where it can be read."""
        try:
            return value(self.dut.state)
        except AttributeError:
            return None if status is None else status >> 8 & 15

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
        return None if row["status"] is None else (row["status"] or 0) >> 8 & 15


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
        key = (row["state"], row["controls"].band, row["controls"].trim, row["locked"], row["cal_fail"])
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


# ----------------------------------------------------------------------------
# FBCLK driven straight from REFCLK's time base
# ----------------------------------------------------------------------------
def locked_clock(offset_ps, generator):
    """FB edge at each REF edge plus the offset and a seeded jitter of the seam."""
    def events(cycle, now):
        rise = now + PERIOD_PS + offset_ps + generator.uniform(-SEAM_JITTER_PS, SEAM_JITTER_PS)
        return [(rise, "fbclk", 1), (rise + PERIOD_PS / 2, "fbclk", 0)]
    return events


def ramp_clock(first_ps, ratio):
    """Free FB edges from first_ps on, at ratio(t) times the reference frequency."""
    state = {"next": first_ps}

    def events(cycle, now):
        found = []
        while state["next"] < now + PERIOD_PS:
            period = PERIOD_PS / ratio(state["next"] - first_ps)
            found += [(state["next"], "fbclk", 1), (state["next"] + period / 2, "fbclk", 0)]
            state["next"] += period
        return found
    return events


async def manual_start(bench, band=16, trim=plant.MID_CODE, ratio=24):
    await bench.write(ADDRESS_CTRL, 16)
    await bench.write(ADDRESS_BAND, band)
    await bench.write(ADDRESS_TRIM, trim)
    await bench.write(ADDRESS_CTRL, 1 | 2 | 16 | DIVSEL[ratio] << 2)


# ----------------------------------------------------------------------------
# c) windows with FBCLK locked to REFCLK, and the counter's width
# ----------------------------------------------------------------------------
async def locked_windows_case(dut, offset_ps):
    name = f"c_fbclk_locked_{'m' if offset_ps < 0 else 'p' if offset_ps > 0 else ''}{abs(offset_ps)}ps"
    bench = Bench(dut)
    bench.direct = locked_clock(offset_ps, random.Random(SEED + offset_ps))
    await bench.start()
    await bench.point(ADDRESS_FMON)
    await manual_start(bench)
    waited = await bench.until(lambda row: row["locked"], 16 * WINDOW)
    if waited is None:
        report(name, False, "no lock in manual mode within 16 windows")
        return
    first = bench.cycle
    dropped = await bench.until(lambda row: not row["locked"], LOCKED_WINDOWS * WINDOW)
    counts = [row["read"] & 1023 for row in bench.history[first:]]
    timeouts = sum(row["read"] >> 15 & 1 for row in bench.history[first:])
    await bench.point(ADDRESS_STATUS)
    await bench.cycles(2)
    sticky = (bench.last()["status"] or 0) >> 1 & 1
    reasons = []
    if dropped is not None:
        reasons.append(f"lock dropped {dropped} cycles after it was declared")
    if sticky:
        reasons.append("loss of lock flagged")
    if min(counts) < WINDOW - 1 or max(counts) > WINDOW + 1:
        reasons.append(f"window counts from {min(counts)} to {max(counts)}")
    if timeouts:
        reasons.append("a window timed out")
    seen = sorted(set(counts))
    report(name, not reasons, "; ".join(reasons) or f"{LOCKED_WINDOWS} windows locked, counts {seen}",
           windows=LOCKED_WINDOWS, counts=seen)


@cocotb.test()
async def c_fbclk_locked_0ps(dut):
    await locked_windows_case(dut, 0)


@cocotb.test()
async def c_fbclk_locked_p5ps(dut):
    await locked_windows_case(dut, 5)


@cocotb.test()
async def c_fbclk_locked_m5ps(dut):
    await locked_windows_case(dut, -5)


@cocotb.test()
async def c_fbclk_locked_p20ps(dut):
    await locked_windows_case(dut, 20)


@cocotb.test()
async def c_fbclk_locked_m20ps(dut):
    await locked_windows_case(dut, -20)


@cocotb.test()
async def c_fbclk_600mhz(dut):
    name = "c_fbclk_600mhz"
    bench = Bench(dut)
    await bench.start()
    bench.direct = ramp_clock(get_sim_time("ps") + 100, lambda elapsed: FAST_FBCLK * PERIOD_PS * 1e-12)
    await bench.point(ADDRESS_FMON)
    await manual_start(bench)
    await bench.cycles((FAST_WINDOWS + 4) * WINDOW)
    counts = [row["read"] & 1023 for row in bench.history[-FAST_WINDOWS * WINDOW:]]
    timeouts = sum(row["read"] >> 15 & 1 for row in bench.history[-FAST_WINDOWS * WINDOW:])
    expected = FAST_FBCLK * WINDOW * PERIOD_PS * 1e-12
    seen = sorted(set(counts))
    # 307.2 edges a window: 307 in most windows and 308 where a fifth of an edge has gathered
    reasons = []
    if not set(counts) <= {math.floor(expected), math.ceil(expected)}:
        reasons.append(f"window counts {seen}, {expected:.1f} edges a window")
    if timeouts:
        reasons.append("a window timed out")
    report(name, not reasons, "; ".join(reasons) or f"counts {seen}", counts=seen)


# ----------------------------------------------------------------------------
# b) ring speed and targets across band steps
# ----------------------------------------------------------------------------
async def lock_case(dut, name, ratio, window=None, **options):
    bench, waited, cycles = await locked_plant(dut, ratio, **options)
    trace(bench, name)
    row = bench.last()
    if not row["locked"]:
        report(name, False, f"no lock (CAL_FAIL {row['cal_fail']}); {reach(bench.plant, ratio)}", cycles=cycles)
        return bench
    figures = lock_figures(bench)
    reasons = []
    if window and not window[0] <= figures["vctrl"] <= window[1]:
        reasons.append(f"VCTRL {figures['vctrl']:.3f} V outside {window[0]} to {window[1]} V")
    if not await held(bench):
        reasons.append("lock did not hold")
    if window is None and not VCTRL_WINDOW[0] <= figures["vctrl"] <= VCTRL_WINDOW[1]:
        reasons_text = f"locked, VCTRL {figures['vctrl']:.3f} V outside {VCTRL_WINDOW[0]} to {VCTRL_WINDOW[1]} V"
    else:
        reasons_text = "locked"
    report(name, not reasons, "; ".join(reasons) or reasons_text, cycles=cycles, **figures)
    return bench


def reach(loop, ratio):
    """The band set's frequency range at this speed beside the target, as text."""
    low, high = loop.p.window[0], loop.p.window[-1]
    return (f"target {ratio * loop.p.f_ref / 1e9:.2f} GHz, band 0 {loop.frequency_at(0, high) / 1e9:.2f} GHz at "
            f"{high} V, band 31 {loop.frequency_at(plant.BANDS - 1, low) / 1e9:.2f} GHz at {low} V and "
            f"{loop.frequency_at(plant.BANDS - 1, 0.0) / 1e9:.2f} GHz at 0 V")


def across_step(low_band, ratio=24):
    """Speed that puts the target at the geometric middle of two bands at VHALF."""
    loop = plant.Plant(parameters())
    low = loop.frequency_at(low_band, loop.vhalf)
    high = loop.frequency_at(low_band + 1, loop.vhalf)
    return ratio * loop.p.f_ref / math.sqrt(low * high)


@cocotb.test()
async def b_speed_0p62_n24(dut):
    await lock_case(dut, "b_speed_0p62_n24", 24, speed=0.62)


@cocotb.test()
async def b_speed_1p6_n16(dut):
    await lock_case(dut, "b_speed_1p6_n16", 16, speed=1.6)


@cocotb.test()
async def b_across_bands_0_1_n24(dut):
    await lock_case(dut, "b_across_bands_0_1_n24", 24, speed=across_step(0))


@cocotb.test()
async def b_across_bands_1_2_n24(dut):
    await lock_case(dut, "b_across_bands_1_2_n24", 24, speed=across_step(1))


@cocotb.test()
async def b_speed_0p55_n24_fails(dut):
    name = "b_speed_0p55_n24_fails"
    bench, waited, cycles = await locked_plant(dut, 24, speed=0.55)
    trace(bench, name)
    row = bench.last()
    passed = row["cal_fail"] and not row["locked"]
    report(name, passed, "CAL_FAIL raised" if passed else
           f"no CAL_FAIL: lock {row['locked']} in band {row['controls'].band} at VCTRL {bench.plant.vctrl:.3f} V, "
           f"which the logic cannot see; {reach(bench.plant, 24)}",
           cycles=cycles, vctrl=round(bench.plant.vctrl, 4))


# ----------------------------------------------------------------------------
# d) 3-sigma pump seeds, e) balanced pump, f) VHALF at the supply limits
# ----------------------------------------------------------------------------
async def seed_case(dut, name, mismatch):
    bench, waited, cycles = await locked_plant(dut, 24, mismatch=mismatch)
    trace(bench, name)
    row = bench.last()
    if not row["locked"]:
        vctrl = bench.plant.vctrl
        up, middle = bench.plant.pump.currents(vctrl, plant.MID_CODE)
        span = [(bench.plant.pump.currents(vctrl, code)[1] - middle) / up for code in (0, plant.CODES - 1)]
        report(name, False, f"no lock: CAL_FAIL {row['cal_fail']}, TRIM {row['controls'].trim}; the trim moves DN "
               f"by {span[0]:+.1%} to {span[1]:+.1%} of UP at VCTRL {vctrl:.3f} V, the seed needs {-mismatch:+.1%}",
               cycles=cycles, trim=row["controls"].trim)
        return
    figures = lock_figures(bench)
    steps = abs(figures["trim"] - plant.MID_CODE)
    reasons = []
    if abs(figures["trim"] - figures["balance_code"]) > TRIM_TOLERANCE:
        reasons.append(f"TRIM {figures['trim']} against balance code {figures['balance_code']:.1f}")
    report(name, not reasons, "; ".join(reasons) or f"locked after {steps} trim steps", cycles=cycles,
           steps=steps, **figures)


@cocotb.test()
async def d_pump_seed_dn_strong_27pct(dut):
    await seed_case(dut, "d_pump_seed_dn_strong_27pct", 0.27)


@cocotb.test()
async def d_pump_seed_dn_weak_27pct(dut):
    await seed_case(dut, "d_pump_seed_dn_weak_27pct", -0.27)


@cocotb.test()
async def e_balanced_pump(dut):
    name = "e_balanced_pump"
    bench, waited, cycles = await locked_plant(dut, 24, balanced=True)
    trace(bench, name)
    if not bench.last()["locked"]:
        report(name, False, "no lock", cycles=cycles)
        return
    await bench.cycles(BALANCED_WINDOWS * WINDOW)
    trims = [row["controls"].trim for row in bench.history]
    worst = max(abs(trim - plant.MID_CODE) for trim in trims)
    locked = all(row["locked"] for row in bench.history[-BALANCED_WINDOWS * WINDOW:])
    reasons = []
    if worst > TRIM_TOLERANCE:
        reasons.append(f"TRIM moved {worst} codes from mid")
    if not locked:
        reasons.append("lock dropped")
    report(name, not reasons, "; ".join(reasons) or f"TRIM within {worst} of mid for {BALANCED_WINDOWS} windows",
           cycles=cycles, worst_codes=worst)


@cocotb.test()
async def f_vhalf_low_supply(dut):
    await lock_case(dut, "f_vhalf_low_supply", 24, window=VCTRL_WINDOW, vhalf=0.665 / 2)


@cocotb.test()
async def f_vhalf_high_supply(dut):
    await lock_case(dut, "f_vhalf_high_supply", 24, window=VCTRL_WINDOW, vhalf=0.735 / 2)


# ----------------------------------------------------------------------------
# g) FBCLK stopped, h) slow slip after lock
# ----------------------------------------------------------------------------
@cocotb.test()
async def g_fbclk_stopped_in_search(dut):
    name = "g_fbclk_stopped_in_search"
    bench = Bench(dut, plant.Plant(parameters()))
    await bench.start()
    await bench.write(ADDRESS_CTRL, 1 | 2 | DIVSEL[24] << 2)
    searching = await bench.until(lambda row: bench.state(row) == 3, 4 * WINDOW)
    if searching is None:
        report(name, False, "the search never began")
        return
    await bench.cycles(WINDOW + WINDOW // 2)
    bench.plant.feedback_stopped = True
    stopped = bench.cycle
    waited = await bench.until(lambda row: row["cal_fail"] or row["locked"], STOP_WINDOWS * WINDOW)
    await bench.point(ADDRESS_FMON)
    await bench.cycles(2)
    timeout = bench.last()["read"] >> 15 & 1
    row = bench.history[-3]
    passed = waited is not None and row["cal_fail"] and not row["locked"] and timeout
    trace(bench, name)
    report(name, passed, f"CAL_FAIL {bench.cycle - stopped - 3} cycles after FBCLK stopped" if passed else
           f"CAL_FAIL {row['cal_fail']}, lock {row['locked']}, FMON timeout {timeout}")


@cocotb.test()
async def g_fbclk_stopped_after_lock(dut):
    name = "g_fbclk_stopped_after_lock"
    bench, waited, cycles = await locked_plant(dut, 24)
    if not bench.last()["locked"]:
        report(name, False, "no first lock")
        return
    bench.plant.feedback_stopped = True
    lost = await bench.until(lambda row: not row["locked"] and ((row["status"] or 0) >> 1 & 1), 3 * WINDOW)
    restarted = await bench.until(lambda row: bench.state(row) in (2, 3), 2 * WINDOW)
    bench.plant.feedback_stopped = False
    again = await bench.until(lambda row: row["locked"] or row["cal_fail"], CALIBRATION_CYCLES)
    trace(bench, name)
    row = bench.last()
    reasons = []
    if lost is None:
        reasons.append("no loss of lock flagged within 3 windows")
    if restarted is None:
        reasons.append("the search did not restart")
    if again is None or not row["locked"] or row["cal_fail"]:
        reasons.append(f"no second lock (CAL_FAIL {row['cal_fail']})")
    if not (row["status"] or 0) >> 1 & 1:
        reasons.append("the loss of lock flag did not stay")
    report(name, not reasons, "; ".join(reasons) or f"loss of lock after {lost} cycles, locked again",
           lost_cycles=lost)


@cocotb.test()
async def h_slow_slip_after_lock(dut):
    name = "h_slow_slip_after_lock"
    bench, waited, cycles = await locked_plant(dut, 24)
    if not bench.last()["locked"]:
        report(name, False, "no first lock")
        return
    # the FB edges carry on from the loop's last edge and settle 0.5% slow within a window
    first = bench.origin + bench.plant.last_edge * 1e12 + PERIOD_PS
    settle = WINDOW * PERIOD_PS
    bench.direct = ramp_clock(first, lambda elapsed: 1 - SLIP * (1 - math.exp(-elapsed / settle)))
    start = bench.cycle
    lost = await bench.until(lambda row: not row["locked"] and ((row["status"] or 0) >> 1 & 1), SLIP_WINDOWS * WINDOW)
    trace(bench, name)
    report(name, lost is not None, f"loss of lock {bench.cycle - start} cycles after the slip began"
           if lost is not None else f"no loss of lock within {SLIP_WINDOWS} windows")


# ----------------------------------------------------------------------------
# i) refused writes
# ----------------------------------------------------------------------------
@cocotb.test()
async def i_divsel_3_refused(dut):
    name = "i_divsel_3_refused"
    bench, waited, cycles = await locked_plant(dut, 24)
    if not bench.last()["locked"]:
        report(name, False, "no first lock")
        return
    await bench.write(ADDRESS_CTRL, 1 | 3 << 2)
    stays = await held(bench)
    row = bench.last()
    reasons = []
    if row["controls"].divsel != DIVSEL[24]:
        reasons.append(f"DIVSEL became {row['controls'].divsel}")
    if not (row["status"] or 0) >> 3 & 1:
        reasons.append("STATUS bit 3 not set")
    if not stays:
        reasons.append("lock dropped")
    report(name, not reasons, "; ".join(reasons) or "refused, ratio kept, STATUS bit 3 set, lock held")


@cocotb.test()
async def i_manual_write_in_calibration_refused(dut):
    name = "i_manual_write_in_calibration_refused"
    bench = Bench(dut, plant.Plant(parameters()))
    await bench.start()
    await bench.write(ADDRESS_CTRL, 1 | 2 | DIVSEL[24] << 2)
    await bench.until(lambda row: bench.state(row) == 3, 4 * WINDOW)
    first = bench.last()["controls"].band
    await bench.until(lambda row: row["controls"].band != first, 2 * WINDOW)
    await bench.write(ADDRESS_CTRL, 1 | 16 | DIVSEL[24] << 2)
    band = bench.last()["controls"].band
    await bench.write(ADDRESS_BAND, band ^ 31)
    written = bench.cycle
    await bench.cycles(3)
    bands = {row["controls"].band for row in bench.history[written - 1:]}
    await bench.until(lambda row: row["controls"].long, 16 * WINDOW)
    trim = bench.last()["controls"].trim
    await bench.write(ADDRESS_TRIM, trim ^ 63)
    written = bench.cycle
    await bench.cycles(3)
    trims = {row["controls"].trim for row in bench.history[written - 1:]}
    done = await bench.until(lambda row: row["locked"] or row["cal_fail"], CALIBRATION_CYCLES)
    trace(bench, name)
    row = bench.last()
    reasons = []
    if bands != {band}:
        reasons.append(f"BAND {band} became {sorted(bands)} after the write")
    if trims != {trim}:
        reasons.append(f"TRIM {trim} became {sorted(trims)} after the write")
    if done is None or not row["locked"]:
        reasons.append(f"no lock after the writes (CAL_FAIL {row['cal_fail']})")
    report(name, not reasons, "; ".join(reasons) or "BAND and TRIM writes refused, calibration locked")
