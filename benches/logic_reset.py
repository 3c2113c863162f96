#!/usr/bin/env python3
# ============================================================================
# logic_reset.py    Icarus reset test of blendt_ctrl
# ============================================================================
"""Counts the output bits of blendt_ctrl that are unknown after reset."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
SOURCES = ("reset_sync.sv", "gray_counter.sv", "frequency_monitor.sv",
           "phase_error_monitor.sv", "blendt_ctrl.sv")
BENCH = ROOT / "benches" / "logic_reset.sv"
TOP = "logic_reset"
SEEDS = (1, 2, 3)
PATTERNS = 5

PATTERN_LINE = re.compile(r"pattern (\d+) seed (-?\d+) checks (\d+) unknowns (\d+)")
TOTAL_LINE = re.compile(r"total checks (\d+) unknowns (\d+)")


class BenchError(RuntimeError):
    """The reset test could not produce its figure."""


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(rtl_folder, work_folder):
    sources = [Path(rtl_folder) / name for name in SOURCES]
    missing = [str(path) for path in sources + [BENCH] if not path.is_file()]
    if missing:
        raise BenchError("missing source " + ", ".join(missing))
    image = Path(work_folder) / "logic_reset.vvp"
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), str(BENCH)]
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages:
        raise BenchError(f"iverilog failed (exit {result.returncode}): {messages}")
    return image


def parse_run(text, seed):
    """(checks, unknowns) of one seed's run, from its whole output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != PATTERNS + 1:
        raise BenchError(f"seed {seed}: expected {PATTERNS + 1} lines, got {len(lines)}")

    checks = unknowns = 0
    for pattern, line in enumerate(lines[:PATTERNS]):
        match = PATTERN_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"seed {seed}: unparsed line {line!r}")
        number, run_seed, run_checks, run_unknowns = map(int, match.groups())
        if number != pattern or run_seed != seed or run_checks == 0:
            raise BenchError(f"seed {seed}: unexpected line {line!r}")
        checks += run_checks
        unknowns += run_unknowns

    match = TOTAL_LINE.fullmatch(lines[-1])
    if not match:
        raise BenchError(f"seed {seed}: unparsed line {lines[-1]!r}")
    if (int(match.group(1)), int(match.group(2))) != (checks, unknowns):
        raise BenchError(f"seed {seed}: totals disagree with the patterns")
    return checks, unknowns


def reset_unknowns(rtl_folder=ROOT / "rtl", work_folder=None):
    """(unknown output bits, checks) over every seed and pattern."""
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(work_folder or scratch)
        image = compile_bench(rtl_folder, folder)
        vvp = tool("vvp")
        checks = unknowns = 0
        for seed in SEEDS:
            result = subprocess.run([vvp, "-n", str(image), f"+seed={seed}"],
                                    capture_output=True, text=True, cwd=folder)
            if result.returncode != 0 or result.stderr.strip():
                raise BenchError(f"vvp failed at seed {seed} (exit {result.returncode}): "
                                 f"{(result.stdout + result.stderr).strip()}")
            seed_checks, seed_unknowns = parse_run(result.stdout, seed)
            log(f"seed {seed}: {seed_checks} checks, {seed_unknowns} unknown bits")
            checks += seed_checks
            unknowns += seed_unknowns
    return unknowns, checks


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL")
    arguments = parser.parse_args(argv)

    unknowns, checks = reset_unknowns(arguments.rtl, os.environ.get("SIGNOFF_DIR"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{checks} checks, simulation CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"logic.reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"logic_reset.py: {exc}", file=sys.stderr)
        sys.exit(1)
