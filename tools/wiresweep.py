#!/usr/bin/env python3
# ============================================================================
# wiresweep.py    Row margins with every wire load doubled
# ============================================================================
"""Run each block bench that carries rows at ss and ss_wire2x and print every
row's worst margin at both corners and its shift.

Usage: tools/wiresweep.py CONFIG [--out FOLDER] [--bench NAME]... [--no-run]
"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

NORMAL = "ss"
DOUBLED = "ss_wire2x"
CORNERS = (NORMAL, DOUBLED)
CORES = 2
HEADER = ["row", "where", "value", "unit", "netlist"]

# the closed loop, the logic and its flow have their own runs
NOT_SWEPT = ("loop", "logic", "flow")


class SweepError(Exception):
    """A configuration that cannot be read, or a bench with no swept row."""


@dataclass
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"min {self.low:g}"
        return f"max {self.high:g}"

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def load_config(path):
    """The configuration with its included files, lists joined."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None

    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif key not in config:
                config[key] = value
    return config


def swept_rows(config):
    """Rows with a limit, by bench, and the rows whose bench is not built."""
    benches = {bench["name"] for bench in config.get("bench", [])}
    rows, unbuilt = {}, {}
    for spec in config.get("spec", []):
        if "min" not in spec and "max" not in spec:
            continue
        bench = spec["figure"].partition(".")[0]
        if bench in NOT_SWEPT:
            continue
        row = Row(spec["name"], bench, spec.get("min"), spec.get("max"), spec.get("unit", ""))
        if bench in benches:
            rows.setdefault(bench, []).append(row)
        else:
            unbuilt.setdefault(bench, []).append(row.name)
    return rows, unbuilt


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
def read_values(path, rows, known=()):
    """Worst value and margin of each row at each corner, and the problems.

    rows are the bench's rows with a limit; known names the other rows that
    the file may hold (rows with no limit), which are passed over.
    """
    by_name = {row.name: row for row in rows}
    worst, problems = {}, []
    try:
        text = Path(path).read_text()
    except OSError as error:
        return worst, [f"{path}: {error.strerror}"]

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        problems.append(f"{path}: no header {','.join(HEADER)}")
        lines = [HEADER]
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            problems.append(f"{where}: {len(fields)} fields, not {len(HEADER)}")
            continue
        name, place, text_value = fields[0], fields[1].split(), fields[2]
        if name in known and name not in by_name:
            continue
        if name not in by_name:
            problems.append(f"{where}: unknown row {name!r}")
            continue
        corner = place[0] if place else ""
        if corner not in CORNERS:
            problems.append(f"{where}: corner {corner!r} is not {' or '.join(CORNERS)}")
            continue
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{where}: value {text_value!r} is no number")
            continue

        margin = by_name[name].margin(value)
        key = (name, corner)
        if key not in worst or margin < worst[key][1]:
            worst[key] = (value, margin)

    for row in rows:
        for corner in CORNERS:
            if (row.name, corner) not in worst:
                problems.append(f"{path}: row {row.name} has no value at {corner}")
    return worst, problems


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table(rows, worst):
    """Aligned lines: limit, figure and margin at both corners, and the shift."""
    lines = [["row", "limit", "unit", NORMAL, "margin", DOUBLED, "margin", "shift"]]
    for row in rows:
        cells = [row.name, row.limit(), row.unit]
        for corner in CORNERS:
            value, margin = worst.get((row.name, corner), (None, None))
            cells += ["-", "-"] if value is None else [f"{value:g}", f"{margin:+.4g}"]
        if (row.name, NORMAL) in worst and (row.name, DOUBLED) in worst:
            cells.append(f"{worst[row.name, DOUBLED][1] - worst[row.name, NORMAL][1]:+.4g}")
        else:
            cells.append("-")
        lines.append(cells)

    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
def simulate(config_path, bench, out):
    """Run one bench at both corners; its output goes to OUT/BENCH.log."""
    folder = Path(out, bench)

    # signoff may stop before it empties the folder, so the last run's values go first
    Path(folder, "spec", "values.csv").unlink(missing_ok=True)
    command = ["signoff", "sim", str(config_path), bench, "--corner", ",".join(CORNERS),
               "--out", str(folder), "-j", str(CORES)]
    print(" ".join(command), flush=True)
    with open(Path(out, f"{bench}.log"), "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            return f"{bench}: signoff could not start: {error.strerror}"
    return result.returncode


def sweep(config_path, out, only=(), run=True):
    config = load_config(config_path)
    rows, unbuilt = swept_rows(config)
    known = {spec["name"] for spec in config.get("spec", [])}
    for bench in only:
        if bench not in rows:
            raise SweepError(f"bench {bench} carries no swept row")
    benches = [bench for bench in rows if not only or bench in only]

    Path(out).mkdir(parents=True, exist_ok=True)
    worst, problems = {}, []
    for bench in benches:
        status = simulate(config_path, bench, out) if run else 0
        if isinstance(status, str):
            problems.append(status)
            continue
        found, trouble = read_values(Path(out, bench, "spec", "values.csv"), rows[bench], known)
        worst.update(found)
        problems += trouble

        # signoff sim also exits 1 when a row is missed, which the table shows
        missed = any(margin < 0 for _, margin in found.values())
        if status != 0 and not missed:
            problems.append(f"{bench}: signoff sim exited with {status}, see {out}/{bench}.log")

    for line in table([row for bench in benches for row in rows[bench]], worst):
        print(line)
    for bench, names in unbuilt.items():
        print(f"note: no bench {bench} for {', '.join(names)}")
    for problem in problems:
        print(f"wiresweep: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(arguments):
    parser = argparse.ArgumentParser(description="Row margins at ss and ss_wire2x")
    parser.add_argument("config")
    parser.add_argument("--out", default="build/wiresweep")
    parser.add_argument("--bench", action="append", default=[], help="only this bench")
    parser.add_argument("--no-run", action="store_true", help="read the last run's values")
    options = parser.parse_args(arguments)
    try:
        return sweep(options.config, options.out, options.bench, not options.no_run)
    except SweepError as error:
        print(f"wiresweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
