#!/usr/bin/env python3
# ============================================================================
# logic.py    Logic bench around the loop model, and reset test
# ============================================================================
"""Block runs at the corner, the cocotb cases of blendt_ctrl and the reset test."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blendt import bench, ngspice, plant  # noqa: E402
from blendt.bench import BenchError, log  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
REFERENCE_FREQUENCY = 250e6
WINDOW_POINTS = (0.27, 0.35, 0.43)
# band 0 beyond the window, for the V-to-I's own limits
WIDE_POINTS = (0.0, 0.15, 0.27, 0.35, 0.43, 0.55, 0.70)
# band 0 and each single-bit band, and band 31 to check the sum
RING_BANDS = (0, 1, 2, 4, 8, 16, 31)
PLANNING_FREQUENCIES = {0: 7.0e9, 31: 2.6e9}
PUMP_POINTS = (0.10, 0.20, 0.27, 0.35, 0.43, 0.55, 0.65)
TRIM_CODES = (0, 16, 32, 48, 63)
DIVIDER = (24, 0, 1)                              # N, S0, S1
ARBITER = (20, 1, 0, 1.25e9)                      # N, S0, S1, prescaler clock

RTL = ROOT / "rtl" / "blendt_ctrl.sv"
TOP = "blendt_ctrl"
CASES_MODULE = "logic_cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def ring_table(blocks, folder, vdd):
    """{band: [(VCTRL, Hz), ...]} of the measured bands."""
    ring = blocks.Ring(folder, vdd)
    # rough band frequencies that only size the first runs' dwell
    ring.at_half.update(PLANNING_FREQUENCIES)
    table = {}
    for band in RING_BANDS:
        points = WIDE_POINTS if band == 0 else WINDOW_POINTS
        frequencies, voltages = ring.run(band, list(points))
        table[band] = list(zip(voltages, frequencies))
        log(f"band {band:2d}: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in table[band]))
    return table


def pump_table(blocks, folder):
    """{(VCTRL, code): (Iup, Idn)} at the window points."""
    requests = [(voltage, code) for voltage in PUMP_POINTS for code in TRIM_CODES]
    currents = blocks.pump_currents(folder, requests)
    for (voltage, code), (up, down) in sorted(currents.items()):
        log(f"pump code {code:2d} at {voltage:.2f} V: Iup {up * 1e6:7.2f} uA, Idn {down * 1e6:7.2f} uA")
    return currents


def arbiter_figures(arbiter, folder, header, netlist, vdd):
    """(offset, short reset, long reset) in seconds from the arbiter's N = 20 run."""
    ratio, select0, select1, clock = ARBITER
    result = arbiter.run_ratio(ratio, select0, select1, clock, arbiter.SWEEP, folder, header,
                               netlist, vdd)
    wrong = arbiter.wrong_decisions(result["offsets"], result["decisions"])
    if len(wrong):
        raise BenchError(f"the arbiter decided {len(wrong)} pairs wrong")
    offset = arbiter.flip_offset(result["sweep_offsets"], result["sweep_decisions"])
    short, long = float(result["short"].mean()), float(result["long"].mean())
    log(f"arbiter offset {offset * 1e12:.2f} ps, reset {short * 1e12:.1f} ps, "
        f"with LONG {long * 1e12:.1f} ps")
    return offset, short, long


def block_parameters(folder, vdd):
    """Record of the block runs at this corner, as plant.Parameters.from_record reads it."""
    blocks = load("model_bench", ROOT / "benches" / "model.py")
    arbiter = load("arbiter_bench", ROOT / "benches" / "arbiter.py")
    # their log lines such as "N = 20: ..." would read as figures of this bench
    blocks.log = arbiter.log = lambda text: log(f"block run: {text}")
    _, header, netlist, _ = ngspice.bench_environment(BenchError)

    ring = ring_table(blocks, folder, vdd)
    pump = pump_table(blocks, folder)
    delay = blocks.divider_delay(folder, vdd, *DIVIDER)
    offset, short, long = arbiter_figures(arbiter, folder, header, netlist, vdd)
    r1, c1, c2 = blocks.filter_at_corner()
    log(f"lpf R1 {r1:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF, divider delay "
        f"{delay * 1e12:.2f} ps")
    return {"vdd": vdd, "ring": {str(band): points for band, points in ring.items()},
            "pump": [[voltage, code, up, down] for (voltage, code), (up, down) in pump.items()],
            "divider_delay": delay, "arbiter_offset": offset, "reset": short, "reset_long": long,
            "r1": r1, "c1": c1, "c2": c2}


# ----------------------------------------------------------------------------
# cocotb cases
# ----------------------------------------------------------------------------
def run_cases(folder, blocks, names=None):
    """[{name, pass, reason, ...}] of every case, a crashed case as a failure."""
    from cocotb_tools.runner import get_results, get_runner

    build = Path(folder) / "cocotb"
    results = build / "cases.jsonl"
    if results.exists():
        results.unlink()
    if not RTL.is_file():
        raise BenchError(f"{RTL} is missing")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted(RTL.parent.glob("*.sv")), hdl_toplevel=TOP, build_dir=build,
                     timescale=("1ps", "1ps"), always=True)
        xml = runner.test(hdl_toplevel=TOP, test_module=CASES_MODULE, build_dir=build,
                          test_dir=ROOT / "benches", testcase=names, seed=1,
                          results_xml=str(build / "results.xml"),
                          extra_env={"LOGIC_PLANT": str(blocks), "LOGIC_RESULTS": str(results),
                                     "PYTHONPATH": str(ROOT), "LOGIC_TRACE": str(folder)})
        total, failed = get_results(Path(xml))
    except (SystemExit, RuntimeError, OSError, subprocess.SubprocessError) as error:
        raise BenchError(f"the cocotb run failed: {error}") from None
    if total == 0:
        raise BenchError("the cocotb run ran no case")

    # a case that ended before it reported counts as a failure
    cases = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    for index in range(total - len(cases)):
        cases.append({"name": f"unreported_{index + 1}", "pass": False,
                      "reason": "the case ended before it reported"})
    if len(cases) != total or sum(not case["pass"] for case in cases) != failed:
        raise BenchError(f"the results file counts {total} cases and {failed} failures, "
                         f"the case reports {len(cases)} and {sum(not case['pass'] for case in cases)}")
    return cases


# ----------------------------------------------------------------------------
# Calibration sequence
# ----------------------------------------------------------------------------
def sequence_lines(rows, period=1 / REFERENCE_FREQUENCY):
    """Text of one calibration's trace: states, band trials, trim steps and lock."""
    rows = [row for row in rows if row["state"] != "off"]
    if not rows:
        raise BenchError("the trace holds no calibration")
    first = rows[0]["cycle"]

    def at(cycle):
        return f"cycle {cycle - first:6d}  {(cycle - first) * period * 1e6:8.3f} us"

    lines = ["states:"]
    entries = [row for index, row in enumerate(rows) if index == 0 or row["state"] != rows[index - 1]["state"]]
    for index, row in enumerate(entries):
        end = entries[index + 1]["cycle"] if index + 1 < len(entries) else None
        length = "" if end is None else f"  {end - row['cycle']:6d} cycles"
        lines.append(f"  {row['state']:12s} {at(row['cycle'])}{length}")
    lines.append("band trials (code: window count):")
    for row in rows:
        if row["state"] in ("search", "pick") and row["count"] is not None:
            lines.append(f"  band {row['band']:2d}: {row['count']:4d}  {at(row['cycle'])}")
    lines.append("trim steps:")
    steps = [(row, previous) for previous, row in zip(rows, rows[1:]) if row["trim"] != previous["trim"]]
    for row, previous in steps:
        lines.append(f"  {previous['trim']:2d} -> {row['trim']:2d}  {at(row['cycle'])}")
    lines.append(f"  {len(steps)} steps")
    locked = [row for row in rows if row["locked"]]
    failed = [row for row in rows if row["cal_fail"]]
    if locked:
        lines.append(f"lock: {at(locked[0]['cycle'])}, band {locked[0]['band']}, trim {locked[0]['trim']}"
                     + ("" if locked[0]["vctrl"] is None else f", VCTRL {locked[0]['vctrl']:.4f} V"))
    elif failed:
        lines.append(f"CAL_FAIL: {at(failed[0]['cycle'])}")
    else:
        lines.append("no lock and no CAL_FAIL in the trace")
    return lines


def read_trace(path):
    try:
        return [json.loads(line) for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the trace {path}: {error}") from None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder, _, _, vdd = ngspice.bench_environment(BenchError)
    record = block_parameters(folder, vdd)
    blocks = folder / "logic_blocks.json"
    blocks.write_text(json.dumps(record, indent=1) + "\n")
    ngspice_cpu = bench.cpu_seconds()

    # band 31 against the sum of the single-bit steps
    fit = plant.Ring(plant.Parameters.from_record(record).ring).fit_error[max(RING_BANDS)]
    log(f"band {max(RING_BANDS)} from the single-bit steps: {fit:.2%} from its own run at worst")

    only = os.environ.get("LOGIC_CASES")
    cases = run_cases(folder, blocks, only.split(",") if only else None)
    failures = [case for case in cases if not case["pass"]]
    for case in cases:
        figures = ", ".join(f"{key} {value}" for key, value in case.items()
                            if key not in ("name", "pass", "reason"))
        print(f"case {case['name']}: {'pass' if case['pass'] else 'MISS'}, {case['reason']}"
              + (f" ({figures})" if figures else ""))
    for case in failures:
        print(f"listed miss {case['name']}: {case['reason']}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(failures)}")

    # reset test
    reset = load("logic_reset_bench", ROOT / "benches" / "logic_reset.py")
    work = folder / "reset"
    work.mkdir(exist_ok=True)
    try:
        unknowns, checks = reset.reset_unknowns(RTL.parent, work)
    except reset.BenchError as error:
        raise BenchError(f"the reset test failed to run: {error}") from None
    log(f"reset test: {checks} checks")
    print(f"reset_unknowns = {unknowns}")
    print(f"ring_fit_pct = {fit * 100:.3f}")
    print(f"ngspice_cpu_s = {ngspice_cpu:.1f}")


def command():
    if sys.argv[1:2] == ["--sequence"] and len(sys.argv) == 3:
        print("\n".join(sequence_lines(read_trace(sys.argv[2]))))
    else:
        main()


if __name__ == "__main__":
    bench.run(command, "logic bench failed", plant.PlantError)
