#!/usr/bin/env python3
# ============================================================================
# datasheet.py    Datasheet and plots from the last sign-off run
# ============================================================================
"""Write the Blendt datasheet and its plots from a sign-off run."""

import argparse
import csv
import io
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import wiresweep  # noqa: E402

CONFIG = "signoff/blendt.toml"
RUN = "build/signoff/blendt"
WIRESWEEP = "build/wiresweep"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted layout",
                 "configured": "configured netlist"}
CORNER_ORDER = ("tt", "ss", "ff", "ss_wire2x")

# paths whose changes leave the run's figures as they were
SOURCE_EXCLUDES = ("doc", "README.md", "signoff/pending", "tests/cases", "tests/fixtures",
                   "tests/conftest.py", "tests/test_*.py", "tools/datasheet.py")

# bench, and the source of its figures
BENCH_SOURCES = {
    "ring":   "ring bench, {netlist}",
    "pump":   "pump bench, {netlist}",
    "spur":   "spur bench, {netlist}",
    "loop":   "loop bench, {netlist}",
    "model":  "model bench, model fitted to the {netlist} blocks",
    "logic":  "logic bench, model fitted to the {netlist} blocks",
    "budget": "budget bench, estimate from the model and {netlist} device noise",
    "flow":   "flow bench, routed layout of the logic",
}
ROW_SOURCES = {
    "model_agreement": "loop bench, model against {netlist}",
    "area":            "model bench, estimate from the {netlist} netlists",
    "logic_reset":     "logic bench, Icarus",
    "supply_jitter":   "budget bench, model with {netlist} supply pushing",
}

RING_HEADER = re.compile(r"f_(\d+)v(\d+)_hz")
LOOP_COMPARED = re.compile(r"^cycle\s+(\d+)\s+model\s+(\S+)\s+ps\s+transistors\s+(\S+)\s+ps\s*$")
LOOP_MEASURED = re.compile(r"^cycle\s+(\d+)\s+t\(FB\) - t\(REF\) =\s+(\S+)\s+ps(\s+not counted)?\s*$")
CYCLE_LINE = re.compile(r"^cycle\s+\d+\s")
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
AREA_LINE = re.compile(r"^area: (.*) um2$")
LOOP_CYCLES = 48
SETTLED_CYCLES = (41, 48)
LOCK_WINDOW_PS = 40.0

NOISE_HEADER = ["offset_hz", "ring", "pump_r1", "reference", "bias_v2i", "total"]
NOISE_NAMES = {"ring": "ring", "pump_r1": "pump and R1", "reference": "refbuf, detector, dividers",
               "bias_v2i": "bias and V-to-I", "total": "total"}

UNITS = {"deg": "°", "um2": "µm²"}
OUTPUT_RANGE_GHZ = (4.0, 6.0)
FIGURE_DPI = 100
FIGURE_COLOURS = 64
LARGEST_FIGURE = 60_000
FIGURES = ("tuning_tt.png", "band_set.png", "lock_transient.png", "phase_noise.png")
MINUS = "\u2212"


class DatasheetError(Exception):
    """A run file that is missing, garbled or at odds with the run."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def whole(self):
        """Counts and cycles, which have no unit, print as whole numbers."""
        return not self.unit

    def limit(self):
        unit = unit_text(self.unit)
        if self.low is not None and self.high is not None:
            return f"{limit_number(self.low)} to {limit_number(self.high)}{unit}"
        if self.low is not None:
            return f"at least {limit_number(self.low)}{unit}"
        if self.high is not None:
            return f"at most {limit_number(self.high)}{unit}"
        return "reported"

    def margin(self, value):
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins, default=0.0)


def load_config(path, root=ROOT):
    """The configuration with its included files, lists joined."""
    try:
        with open(Path(root, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    name = config.get("name", Path(path).stem)
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include, root).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif key not in config:
                config[key] = value
    config["name"] = name
    return config


def spec_rows(config):
    return [Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                entry.get("unit", ""), tuple(entry.get("corners", ())), bool(entry.get("stretch")))
            for entry in config.get("spec", [])]


def corner_names(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise DatasheetError("the configuration has no corners")
    return names


def bench_names(config):
    return {bench["name"] for bench in config.get("bench", [])}


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def number(value, whole=False):
    """A figure for the tables: four significant digits, or a whole number."""
    if not math.isfinite(value):
        raise DatasheetError(f"{value!r} is not a finite number")
    if whole or abs(value) >= 1000:
        text = f"{value:.0f}"
    else:
        text = f"{value:#.4g}"
        if "e" in text:
            text = f"{value:.2e}"
    return text.replace("-", MINUS)


def unit_text(unit):
    """A unit as the tables print it after a number."""
    shown = UNITS.get(unit, unit)
    return shown if shown in ("%", "°") or not shown else f" {shown}"


def limit_number(value):
    return f"{value:g}".replace("-", MINUS)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------
def read_values(path, rows, corners):
    """{(row, corner): [(value, netlist)]} from the run's values.csv."""
    by_name = {row.name: row for row in rows}
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: no header {','.join(VALUES_HEADER)}")
    values = {}
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {line}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in by_name:
            raise DatasheetError(f"{where}: row {name!r} is not in the specification")
        corner = place.split()[0] if place.split() else ""
        if corner not in corners:
            raise DatasheetError(f"{where}: corner {corner!r} is not a corner of the run")
        if place != corner:
            raise DatasheetError(f"{where}: {place!r} is a point that the datasheet has no column for")
        if unit != by_name[name].unit:
            raise DatasheetError(f"{where}: unit {unit!r}, not {by_name[name].unit!r}")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is not one of {', '.join(NETLIST_WORDS)}")
        values.setdefault((name, corner), []).append((parse_number(text, where), netlist))
    return values


def read_report(path, name):
    """The run's report, which must be of a whole run of this configuration."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no checks")
    if report.get("name") != name:
        raise DatasheetError(f"{path}: a run of {report.get('name')!r}, not {name!r}")
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {report.get('verdict')!r} is not that of a whole run")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: checks not run: {', '.join(report['not_run'])}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def read_pending(path):
    """[(group, key, reason)] of the pending list, each under its ruled title."""
    entries, group, lines = [], "", read_text(path).splitlines()
    for index, line in enumerate(lines):
        if line.startswith("#"):
            title = line.lstrip("#").strip()
            ruled = [lines[k].lstrip("#").strip() for k in (index - 1, index + 1) if 0 <= k < len(lines)]
            if title and not set(title) <= {"-", "="} and any(r and set(r) <= {"-"} for r in ruled):
                group = title
            continue
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {index + 1}: {key} has no reason")
        entries.append((group, key, reason.strip()))
    return entries


def printed_figures(path):
    """{name: [values]} of the lines "name = number" that a bench printed."""
    found = {}
    for line in read_text(path).splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            found.setdefault(match[1], []).append(value)
    return found


def printed(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise DatasheetError(f"{path}: {name} is printed {len(values)} times, not once"
                             if len(values) != 1 else f"{path}: {name} = {values[0]} is not finite")
    return values[0]


@dataclass
class Run:
    folder: Path
    config: dict
    config_path: str = CONFIG
    rows: list = field(init=False)
    corners: list = field(init=False)
    report: dict = field(init=False)
    values: dict = field(init=False)

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.rows = spec_rows(self.config)
        self.corners = corner_names(self.config)
        self.report = read_report(self.folder / "report.json", self.config["name"])
        self.values = read_values(self.folder / "spec" / "values.csv", self.rows, self.corners)

    @property
    def started(self):
        """Start of the run: signoff's marker, or the report where it is gone."""
        marks = [self.folder / ".signoff", self.folder / "report.json"]
        return min(path.stat().st_mtime for path in marks if path.exists())

    def row(self, name):
        return next(row for row in self.rows if row.name == name)

    def bench_corners(self, bench):
        """Corners at which a bench gave its rows' figures, in the configuration's order."""
        names = {row.name for row in self.rows if row.bench == bench}
        return [corner for corner in self.corners if any((name, corner) in self.values for name in names)]

    def bench_file(self, bench, corner, name):
        path = self.folder / "spec" / bench / corner / name
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file in the run")
        return path

    def log(self, bench, corner):
        return self.bench_file(bench, corner, "command.log")

    def item(self, name):
        items = [item for item in self.report["checks"]["spec"]["items"]
                 if item.get("name") in (name, f"{name}/schematic")]
        return items[-1] if items else None


# ----------------------------------------------------------------------------
# Commit of the run's sources
# ----------------------------------------------------------------------------
def git(root, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git could not start: {error.strerror}") from None
    if done.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def source_commit(root, started, excludes=SOURCE_EXCLUDES):
    """The last commit that changed the sources, which the run must postdate.

    The work tree's sources must equal that commit's, so that the run can only
    have been made on them.
    """
    paths = ["--", ".", *(f":(exclude){path}" for path in excludes)]
    changed = [line for line in git(root, "status", "--porcelain", "--untracked-files=no", *paths).splitlines()
               if line.strip()]
    if changed:
        raise DatasheetError("sources differ from the last commit: " + ", ".join(line[3:] for line in changed))
    fields = git(root, "log", "-1", "--format=%h %ct", *paths).split()
    if len(fields) != 2:
        raise DatasheetError("no commit holds the sources")
    commit, committed = fields[0], int(fields[1])
    if committed > started:
        raise DatasheetError(f"the run started before commit {commit}, which changed the sources")
    return commit


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
def source_of(row, netlists):
    words = sorted({NETLIST_WORDS[netlist] for netlist in netlists})
    template = ROW_SOURCES.get(row.name) or BENCH_SOURCES.get(row.bench)
    if template is None:
        raise DatasheetError(f"row {row.name}: no source is known for bench {row.bench}")
    return template.format(netlist=" and ".join(words))


def cell(row, found):
    """A row's figure at one corner, with an asterisk when outside its limit."""
    numbers = sorted(value for value, _ in found)
    whole = row.whole and all(value.is_integer() for value in numbers)
    low, high = (number(value, whole) for value in (numbers[0], numbers[-1]))
    text = low if len(numbers) == 1 else f"{low} to {high}"
    return text + "*" * any(row.margin(value) < 0 for value in numbers)


def row_status(run, row):
    """met, missed, not measured or reported, from the run's own judgement."""
    found = [value for corner in run.corners for value, _ in run.values.get((row.name, corner), [])]
    if not found:
        return "not measured"
    if row.low is None and row.high is None:
        return "reported"
    if row.stretch:
        return "stretch, " + ("met" if all(row.margin(value) >= 0 for value in found) else "missed")
    item = run.item(row.name)
    if item is None:
        raise DatasheetError(f"the report judges no row {row.name}")
    return {"pass": "met"}.get(item.get("status"), "missed")


def results(run):
    """Header and lines of the results table, and the rows that have no figure."""
    header = ["Row", "Limit", *run.corners, "Status", "Bench and source"]
    benches = bench_names(run.config)
    lines, unmeasured = [], []
    for row in run.rows:
        status = row_status(run, row)
        cells = []
        for corner in run.corners:
            found = run.values.get((row.name, corner), [])
            if found:
                cells.append(cell(row, found))
            elif row.corners and corner not in row.corners:
                cells.append("")
            else:
                cells.append("not measured")
        if status == "not measured":
            unmeasured.append(row)
            source = f"{row.bench} bench, no figure" if row.bench in benches else "not built"
        else:
            netlists = [netlist for corner in run.corners for _, netlist in run.values.get((row.name, corner), [])]
            source = source_of(row, netlists)
        lines.append([row.name, row.limit(), *cells, status, source])
    return header, lines, unmeasured


# ----------------------------------------------------------------------------
# Ring bands
# ----------------------------------------------------------------------------
def read_bands(path):
    """VCTRL points in volts and {band: [frequency in Hz at each point]}."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or not lines[0] or lines[0][0] != "band":
        raise DatasheetError(f"{path}: no header starting with band")
    header = lines[0]
    columns = [(k, RING_HEADER.fullmatch(name)) for k, name in enumerate(header)]
    columns = [(k, float(f"{match[1]}.{match[2]}")) for k, match in columns if match]
    if len(columns) < 2:
        raise DatasheetError(f"{path}: fewer than two frequency columns")
    bands = {}
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {line}"
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(header)}")
        if fields[0] != str(len(bands)):
            raise DatasheetError(f"{where}: band {fields[0]!r}, not {len(bands)}")
        frequencies = [parse_number(fields[k], where) for k, _ in columns]
        if min(frequencies) <= 0:
            raise DatasheetError(f"{where}: a frequency is not positive")
        bands[len(bands)] = frequencies
    if len(bands) < 2:
        raise DatasheetError(f"{path}: {len(bands)} band(s), need at least 2")
    return [voltage for _, voltage in columns], bands


def check_bands(run, corner, bands, path):
    """The band table must give the ring rows' floor and ceiling of the run."""
    for name, value in (("band_floor", min(min(f) for f in bands.values())),
                        ("band_ceiling", max(max(f) for f in bands.values()))):
        found = run.values.get((name, corner), [])
        if found and not math.isclose(value / 1e9, found[0][0], abs_tol=1e-4):
            raise DatasheetError(f"{path}: {name} {value / 1e9:.4f} GHz, the run gives {found[0][0]} GHz")


def ring_data(run):
    corners = run.bench_corners("ring")
    if not corners:
        raise DatasheetError("the run has no ring figures")
    data, figures = {}, {}
    for corner in corners:
        path = run.bench_file("ring", corner, "ring_bands.csv")
        data[corner] = read_bands(path)
        check_bands(run, corner, data[corner][1], path)
        figures[corner] = printed_figures(run.log("ring", corner))
    return data, figures


# ----------------------------------------------------------------------------
# Loop transient
# ----------------------------------------------------------------------------
def read_cycles(path, cycles=LOOP_CYCLES):
    """Per-cycle t(FB) - t(REF) in ps of the transistors and the model.

    Returns lists indexed by cycle - 1: transistors (NaN where no FB edge
    lies near), model, and whether the cycle counted.
    """
    transistors, model, counted, measured = {}, {}, {}, {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path} line {index}"
        compared = LOOP_COMPARED.match(line)
        alone = LOOP_MEASURED.match(line)
        if not (compared or alone) and CYCLE_LINE.match(line):
            raise DatasheetError(f"{where}: cycle line not understood: {line.strip()!r}")
        if compared:
            cycle = int(compared[1])
            if cycle in model:
                raise DatasheetError(f"{where}: cycle {cycle} given twice")
            model[cycle] = parse_number(compared[2], where)
            transistors[cycle] = float(compared[3]) if compared[3] == "nan" else parse_number(compared[3], where)
        elif alone:
            cycle = int(alone[1])
            if cycle in measured:
                raise DatasheetError(f"{where}: cycle {cycle} given twice")
            measured[cycle] = float(alone[2]) if alone[2] == "nan" else parse_number(alone[2], where)
            counted[cycle] = not alone[3]
    expected = set(range(1, cycles + 1))
    for name, table in (("model", model), ("transistor", measured)):
        if set(table) != expected:
            missing = sorted(expected - set(table)) or sorted(set(table) - expected)
            raise DatasheetError(f"{path}: {name} cycles {missing[:5]} missing or extra, need 1 to {cycles}")
    for cycle in expected:
        same = (math.isnan(transistors[cycle]) and math.isnan(measured[cycle])) or \
            transistors[cycle] == measured[cycle]
        if not same:
            raise DatasheetError(f"{path}: cycle {cycle} reads {measured[cycle]} and {transistors[cycle]} ps")
    order = sorted(expected)
    return ([transistors[c] for c in order], [model[c] for c in order], [counted[c] for c in order])


def settled_mean(errors, cycles=SETTLED_CYCLES):
    window = errors[cycles[0] - 1:cycles[1]]
    if any(math.isnan(value) for value in window):
        return math.nan
    return sum(window) / len(window)


def loop_data(run):
    corners = run.bench_corners("loop")
    if not corners:
        raise DatasheetError("the run has no loop figures")
    data, figures = {}, {}
    for corner in corners:
        path = run.log("loop", corner)
        data[corner] = read_cycles(path)
        figures[corner] = printed_figures(path)

        # the plotted cycles must give the static error the bench printed
        for errors, name in ((data[corner][0], "static_phase_error_signed_ps"),
                             (data[corner][1], "model_static_phase_error_signed_ps")):
            if name in figures[corner]:
                mean = settled_mean(errors)
                if not math.isclose(mean, printed(figures[corner], name, path), abs_tol=0.01):
                    raise DatasheetError(f"{path}: cycles {SETTLED_CYCLES[0]} to {SETTLED_CYCLES[1]} average "
                                         f"{mean:.3f} ps, the bench printed {name} = {figures[corner][name][0]}")
    return data, figures


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------
def read_noise(path):
    """Offsets in Hz and {source: dBc/Hz at each offset}."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != NOISE_HEADER:
        raise DatasheetError(f"{path}: no header {','.join(NOISE_HEADER)}")
    offsets, noise = [], {name: [] for name in NOISE_HEADER[1:]}
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {line}"
        if len(fields) != len(NOISE_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(NOISE_HEADER)}")
        offset = parse_number(fields[0], where)
        if offset <= 0 or (offsets and offset <= offsets[-1]):
            raise DatasheetError(f"{where}: offset {offset:g} Hz is not positive and rising")
        offsets.append(offset)
        for name, text in zip(NOISE_HEADER[1:], fields[1:]):
            noise[name].append(parse_number(text, where))
    if len(offsets) < 2:
        raise DatasheetError(f"{path}: {len(offsets)} offset(s), need at least 2")
    return offsets, noise


def noise_data(run):
    """{corner: (offsets, noise)}, or None when the configuration has no budget bench."""
    if "budget" not in bench_names(run.config):
        return None
    corners = run.bench_corners("budget")
    if not corners:
        raise DatasheetError("the configuration has a budget bench, but the run has no budget figures")
    return {corner: read_noise(run.bench_file("budget", corner, "phase_noise.csv")) for corner in corners}


def decade_offsets(offsets):
    found = [offset for offset in offsets if abs(math.log10(offset) - round(math.log10(offset))) < 1e-9]
    return found or [offsets[0], offsets[-1]]


def frequency_text(hertz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:g} {unit}"
    return f"{hertz:g} Hz"


# ----------------------------------------------------------------------------
# Area and power
# ----------------------------------------------------------------------------
def read_areas(path):
    """{block: um2} from the model bench's area line."""
    lines = [AREA_LINE.match(line) for line in read_text(path).splitlines()]
    lines = [match for match in lines if match]
    if len(lines) != 1:
        raise DatasheetError(f"{path}: {len(lines)} area lines, not 1")
    areas = {}
    for part in lines[0][1].split(", "):
        words = part.split()
        if len(words) != 2:
            raise DatasheetError(f"{path}: area entry {part!r} not understood")
        areas[words[0]] = parse_number(words[1], path)
    return areas


# ----------------------------------------------------------------------------
# Wire sweep and crossings
# ----------------------------------------------------------------------------
def markdown_sections(text):
    """{title: (number, body)} of the '## N. Title' sections."""
    found, current = {}, None
    for line in text.splitlines():
        match = re.match(r"^## (\d+)\. (.+)$", line)
        if match:
            current = match[2].strip()
            found[current] = (int(match[1]), [])
        elif line.startswith("# "):
            current = None
        elif current:
            found[current][1].append(line)
    return {title: (section, "\n".join(lines)) for title, (section, lines) in found.items()}


def markdown_tables(body):
    """[(header, rows)] of the pipe tables in a section."""
    tables, block = [], []
    for line in body.splitlines() + [""]:
        if line.startswith("|"):
            block.append([cell_.strip() for cell_ in line.strip().strip("|").split("|")])
            continue
        if block:
            if len(block) < 3 or not all(set(cell_) <= set("-: ") for cell_ in block[1]):
                raise DatasheetError(f"a table starting {block[0]} has no separator line")
            if any(len(row) != len(block[0]) for row in block[2:]):
                raise DatasheetError(f"a table starting {block[0]} has rows of unequal length")
            tables.append((block[0], block[2:]))
            block = []
    return tables


def overview_section(text, title):
    sections = markdown_sections(text)
    if title not in sections:
        raise DatasheetError(f"the overview has no section {title!r}")
    return sections[title]


def commits_named(body):
    return list(dict.fromkeys(re.findall(r"\bcommit ([0-9a-f]{7,40})\b", body)))


def overview_wiresweep(text):
    """Section number, table and the commits that the overview names for the sweep."""
    section, body = overview_section(text, "Wire loads doubled")
    tables = [table for table in markdown_tables(body) if "ss_wire2x" in table[0]]
    if len(tables) != 1:
        raise DatasheetError(f"the overview's wire sweep section holds {len(tables)} sweep tables, not 1")
    return section, tables[0], commits_named(body)


def overview_crossings(text, corners):
    """Section number, and the figure and crossing columns of each block table."""
    section, body = overview_section(text, "Block figures and crossings")
    header, rows = ["Figure (target)"], []
    for table_header, table_rows in markdown_tables(body):
        crossing = [k for k, name in enumerate(table_header) if k and name not in corners]
        if not crossing:
            continue
        names = [table_header[k] for k in crossing]
        if len(header) == 1:
            header += names
        elif header[1:] != names:
            raise DatasheetError(f"crossing columns {names} differ from {header[1:]}")
        rows += [[row[0]] + [row[k] for k in crossing] for row in table_rows]
    if not rows:
        raise DatasheetError("the overview's crossing section holds no crossing columns")
    return section, header, rows, commits_named(body)


def built_wiresweep(folder, config):
    """Rows of a make wiresweep folder and its start, or None when there is none."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    rows, _ = wiresweep.swept_rows(config)
    known = {spec["name"] for spec in config.get("spec", [])}
    worst, ordered = {}, []
    for bench, bench_rows in rows.items():
        found, problems = wiresweep.read_values(folder / bench / "spec" / "values.csv", bench_rows, known)
        if problems:
            raise DatasheetError("; ".join(problems))
        worst.update(found)
        ordered += bench_rows
    marks = list(folder.glob("*/.signoff"))
    if not marks:
        raise DatasheetError(f"{folder}: no run marker of signoff sim")
    started = min(mark.stat().st_mtime for mark in marks)
    limits = {row.name: row.limit() for row in spec_rows(config)}
    lines = []
    for row in ordered:
        cells = [row.name, limits[row.name]]
        for corner in wiresweep.CORNERS:
            value, margin = worst[row.name, corner]
            cells += [number(value), signed(margin)]
        normal, doubled = (worst[row.name, corner][1] for corner in wiresweep.CORNERS)
        cells.append(signed(doubled - normal))
        lines.append(cells)
    header = ["Row", "Limit", wiresweep.NORMAL, "Margin", wiresweep.DOUBLED, "Margin", "Shift"]
    return header, lines, started


def signed(value):
    return ("+" if value >= 0 else "") + number(value)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def tuning_figure(voltages, bands, corner):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    colours = pyplot.get_cmap("viridis")
    for code, frequencies in bands.items():
        axes.plot(voltages, [f / 1e9 for f in frequencies], "-o", markersize=2.5, linewidth=1,
                  color=colours(code / max(len(bands) - 1, 1)), label=str(code))
    for level in OUTPUT_RANGE_GHZ:
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Every band at {corner}, band 0 on top", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def band_set_figure(data):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    width = 0.8 / len(data)
    for k, (corner, (_, bands)) in enumerate(data.items()):
        offset = -0.4 + width * (k + 0.5)
        codes = sorted(bands)
        axes.vlines([code + offset for code in codes], [min(bands[c]) / 1e9 for c in codes],
                    [max(bands[c]) / 1e9 for c in codes], color=f"C{k}", linewidth=1.6, label=corner)
    for level in OUTPUT_RANGE_GHZ:
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency over the VCTRL window (GHz)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def lock_figure(data):
    corners = list(data)
    columns = 2 if len(corners) > 1 else 1
    rows = math.ceil(len(corners) / columns)
    figure, grid = pyplot.subplots(rows, columns, figsize=(6.4, 2.2 * rows + 0.6), sharex=True, squeeze=False)
    for axes, corner in zip(grid.flat, corners):
        transistors, model, counted = data[corner]
        cycles = list(range(1, len(model) + 1))
        axes.plot(cycles, transistors, "-o", markersize=2.5, linewidth=1, color="C0", label="transistors")
        axes.plot(cycles, model, "--", linewidth=1, color="C1", label="model")
        missed = [c for c, kept in zip(cycles, counted) if not kept]
        if missed:
            axes.plot(missed, [transistors[c - 1] for c in missed], "x", color="C3", label="not counted")
        for level in (-LOCK_WINDOW_PS, LOCK_WINDOW_PS):
            axes.axhline(level, color="grey", linestyle=":", linewidth=0.8)
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
    for axes in grid.flat[len(corners):]:
        axes.set_visible(False)
    for axes in grid[-1]:
        axes.set_xlabel("reference cycle")
    for axes in grid[:, 0]:
        axes.set_ylabel("t(FB) − t(REF) (ps)")
    grid.flat[0].legend(fontsize=7)
    figure.tight_layout()
    return figure


def noise_figure(data):
    corners = list(data)
    columns = 2 if len(corners) > 1 else 1
    rows = math.ceil(len(corners) / columns)
    figure, grid = pyplot.subplots(rows, columns, figsize=(6.4, 2.4 * rows + 0.6), sharex=True, squeeze=False)
    for axes, corner in zip(grid.flat, corners):
        offsets, noise = data[corner]
        for k, (name, values) in enumerate(noise.items()):
            axes.semilogx(offsets, values, color="black" if name == "total" else f"C{k}",
                          linewidth=1.4 if name == "total" else 1, label=NOISE_NAMES[name])
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3, which="both")
    for axes in grid.flat[len(corners):]:
        axes.set_visible(False)
    for axes in grid[-1]:
        axes.set_xlabel("offset (Hz)")
    for axes in grid[:, 0]:
        axes.set_ylabel("dBc/Hz")
    grid.flat[0].legend(fontsize=7)
    figure.tight_layout()
    return figure


def save(figure, path):
    """A PNG of a few colours, which keeps a line plot near 15 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=FIGURE_DPI, format="png")
    pyplot.close(figure)
    image = Image.open(io.BytesIO(buffer.getvalue())).convert("RGB").quantize(colors=FIGURE_COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", "Generated by tools/datasheet.py")
    image.save(path, format="png", optimize=True, pnginfo=text)
    size = Path(path).stat().st_size
    if size > LARGEST_FIGURE:
        raise DatasheetError(f"{path} is {size} bytes, over {LARGEST_FIGURE}")


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header, *lines]:
        for k, text in enumerate(line):
            text = str(text).replace("*", r"\*") if text else ""
            out.append(("   * - " if k == 0 else "     - ") + text if text else
                       ("   * -" if k == 0 else "     -"))
    return out + [""]


def paragraph(text, width=78):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""] if line else lines + [""]


def figure_block(name, caption):
    return [f".. figure:: figures/{name}", "   :align: center", ""] + \
        ["   " + line if line else "" for line in paragraph(caption, 75)]


# ----------------------------------------------------------------------------
# Fixed sections
# ----------------------------------------------------------------------------
DIAGRAM = r"""
 REFIN -[refbuf]-+-- REFCLK --+----------+  UP,UPB  +----+ VCTRL +-----+ SN,SP +------+ P1 +--------+
                 |            |   pfd    |--------->| cp |---+-->| v2i |------>| ring |--->| outbuf |--> CLKOUT
                 |   FBCLK -->|          |  DN,DNB  +----+   |   +-----+       |      |    +--------+
                 |            +----------+             ^     |      ^ RBIAS    |      | P2 +--------+ +-------+ +--------+
                 +--[arbiter]--> LATE       TRIM[5:0]  |   [lpf]    |         |      |--->| tapbuf |>| tspc4 |>| div456 |--> FBCLK
                      ^                     PUMPEN     |     ^ HOLD  |         |      | P3 +--------+ +-------+ +--------+
                      FBCLK                        +---+-----+------+--+      |      |--->[tapbuf] (dummy)
                                                   |       bias        |      +------+
                                                   +-------------------+       BAND[4:0]
"""

FUNCTION = [
    "Blendt is an integer-N charge-pump PLL on the ASAP7 predictive FinFET PDK. It multiplies a "
    "250 MHz reference by 16, 20 or 24 to clock a system-on-chip at 4.0, 5.0 or 6.0 GHz, with a "
    "loop bandwidth near 10 MHz. The charge pump is a source-switching pump with wide-swing cascode "
    "mirrors, turn-off injection pairs driven through a short delay, a MOS capacitor (CslowN) that "
    "matches the NMOS turn-on to the PMOS one, and a six-bit binary trim leg on the NMOS mirror. A "
    "replica of both pump stacks with a transistor amplifier sets the UP current equal to the DN "
    "current at the loop's own control voltage, and the pump current is set by half the supply "
    "across a resistor of the filter resistor's kind.",
    "The three-stage current-starved ring runs at the output frequency and is banded by a five-bit "
    "capacitor bank. Its second tap drives the TSPC prescaler (divide by 4), which clocks the static "
    "divide-by-4/5/6, so FB returns to the detector at 250 MHz. An arbiter beside the detector "
    "reports whether FB came after REF. The calibration logic, blendt_ctrl, powers the core up, "
    "searches the band with VCTRL held at VHALF, closes the loop, trims the pump with the "
    "detector's reset lengthened, and reports lock, loss of lock and calibration failure. The "
    "block diagram is shown below.",
]

# pin, direction, function, and the core's ports that the entry covers
PINS = [
    ("VDD, VSS", "supply", "0.70 V supply and ground", ("VDD", "VSS")),
    ("REFIN", "in", "250 MHz reference", ("REFIN",)),
    ("CLKOUT", "out", "4.0 to 6.0 GHz output, into 20 fF", ("CLKOUT",)),
    ("REFCLK, FBCLK", "out", "buffered reference and divided clock, as seen by the detector",
     ("REFCLK", "FBCLK")),
    ("LATE", "out", "arbiter decision, 1 when FB's rising edge came after REF's", ("LATE",)),
    ("B0 to B4", "in", "band code BAND[4:0], 0 is the fastest band", ("B0", "B1", "B2", "B3", "B4")),
    ("T0 to T5", "in", "pump trim code TRIM[5:0], 32 is mid", ("T0", "T1", "T2", "T3", "T4", "T5")),
    ("S1, S0", "in", "divide select, 00 for N = 16, 01 for N = 20, 10 for N = 24", ("S1", "S0")),
    ("HOLD, HOLDB", "in", "hold both filter nodes at VHALF, and its complement", ("HOLD", "HOLDB")),
    ("PUMPEN", "in", "pump enable", ("PUMPEN",)),
    ("LONG", "in", "long detector reset (about 600 ps) for the pump trim", ("LONG",)),
    ("PDN", "in", "bias power down", ("PDN",)),
    ("VCTRL", "analog", "control voltage, brought out for the open-loop measurement", ("VCTRL",)),
]

REGISTERS = [
    (0, "CTRL", "enable, start, DIVSEL, manual"),
    (1, "BAND", "band code, written in manual mode only"),
    (2, "TRIM", "trim code, written in manual mode only"),
    (3, "STATUS", "lock, sticky loss of lock, CAL_FAIL, DIVSEL refused, frequency lock, state"),
    (4, "PEM", "last 32-cycle sum of 2·LATE − 1"),
    (5, "FMON", "last window count and its timeout"),
]


def core_ports(path):
    """Ports of the blendt_core subcircuit, in order."""
    lines, found = read_text(path).splitlines(), None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "blendt_core":
            found = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                found += more[1:].split()
    if found is None:
        raise DatasheetError(f"{path}: no .subckt blendt_core")
    return found


def check_pins(ports):
    covered = [port for *_, names in PINS for port in names]
    if sorted(covered) != sorted(ports):
        raise DatasheetError(f"the pin table covers {sorted(covered)}, the core has {sorted(ports)}")


def logic_registers(path):
    """(address, name) of the register table of the calibration logic datasheet."""
    text = read_text(path)
    match = re.search(r"^3\. Registers\n-+\n(.*?)^4\. ", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{path}: no section 3. Registers")
    return [(int(address), name) for address, name in
            re.findall(r"^   \* - (\d+)\n     - (\w+)$", match[1], re.M)]


def check_registers(found):
    if found != [(address, name) for address, name, _ in REGISTERS]:
        raise DatasheetError(f"the register summary differs from the logic datasheet's {found}")


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
def conditions(config):
    corners = config["corner"]
    typical = next((corner for corner in corners if corner["name"] == "tt"), corners[0])
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    scales = [corner.get("params", {}).get("res_scale", 1.0) for corner in corners]
    wires = sorted({corner.get("params", {}).get("wire_cap", 0.0) for corner in corners})
    spread = round(100 * (max(scales) - 1))
    return [
        ["Supply (VDD)", f"{typical['vdd']:g} V nominal, {min(supplies):g} to {max(supplies):g} V"],
        ["Temperature", f"{number(min(temperatures))} to {number(max(temperatures))} °C"],
        ["Reference (REFIN)", "250 MHz"],
        ["Divide ratio N", "16, 20 or 24"],
        ["Output (CLKOUT)", "4.0, 5.0 or 6.0 GHz into 20 fF"],
        ["VHALF", "VDD/2"],
        ["Control voltage window", "0.27 to 0.43 V"],
        ["Resistors and capacitors", f"nominal ±{spread}% (res_scale, cap_scale)"],
        ["Local wire load (wire_cap)", ", ".join(f"{wire * 1e15:g} fF" for wire in wires)],
    ]


def corner_table(config):
    lines = []
    for corner in config["corner"]:
        params = corner.get("params", {})
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", number(corner["temp"]),
                      f"{params.get('res_scale', 1.0):g}", f"{params.get('cap_scale', 1.0):g}",
                      f"{params.get('wire_cap', 0.0) * 1e15:g}"])
    return ["Corner", "Process", "VDD (V)", "Temperature (°C)", "res_scale", "cap_scale", "wire_cap (fF)"], lines


def ordered(corners):
    return sorted(corners, key=lambda corner: CORNER_ORDER.index(corner) if corner in CORNER_ORDER else 99)


def pending_reason(run, row, pending):
    """The pending reason of a row, or of the row that judges the same figure.

    A stretch row never fails the sign-off, so a missed one stands under the
    project's own key, named as the row, and is found there last.
    """
    reasons = {key.split(":", 2)[2]: reason for _, key, reason in pending
               if key.startswith(f"{run.config['name']}:spec:")}
    if row.name in reasons:
        return reasons[row.name]
    same = [other.name for other in run.rows if other.figure == row.figure and other.name in reasons]
    if same:
        return f"{reasons[same[0]]} (row {same[0]})"
    own = {key: reason for _, key, reason in pending if ":" not in key}
    return own.get(row.name, "no pending row")


def section_results(run, commit, pending):
    out = heading("4. Results", "-")
    text = (f"Every figure in this section is from the sign-off run ``signoff run {run.config_path}`` on "
            "the sources of "
            f"commit {commit}, which ended SIGNOFF {run.report['verdict']}. The table below gives every "
            "row of the specification at every corner, with the bench that measured it and whether the "
            "figure comes from the schematic or from the model. Where a bench printed a row several times "
            "at one corner, the least and greatest are given. A figure outside its limit is marked with an "
            "asterisk, and a blank is a corner at which the specification does not set the row. "
            "pump_mismatch and pump_mismatch_untrimmed compare the charges of a 200 ps UP lead and a 200 ps "
            "DN lead, each less the charge of a coincident event at the same code, so the coincident event's "
            "own charge is not part of them.")
    out += paragraph(text)
    header, lines, unmeasured = results(run)
    out += list_table(header, lines)

    missed = [run.row(line[0]) for line in lines if line[-2] in ("missed", "stretch, missed")]
    if missed:
        out += paragraph("The rows missed at some corner are given in the table below with the reason that "
                         "stands for each in the pending list.")
        out += list_table(["Row", "Reason"], [[row.name, pending_reason(run, row, pending)] for row in missed],
                          [25, 75])
    if unmeasured:
        out += paragraph("The rows below have no figure in the run. They are printed as not measured, with "
                         "the reason that stands for each in the pending list.")
        out += list_table(["Row", "Reason"], [[row.name, pending_reason(run, row, pending)]
                                              for row in unmeasured], [25, 75])
    parts = [(key, reason) for group, key, reason in pending if group.lower().startswith("parts")]
    if parts:
        out += paragraph("The parts of the specification that are not built yet are listed below.")
        out += list_table(["Part", "Reason"], [list(part) for part in parts], [25, 75])
    return out


def section_tuning(run, commit, data, figures, out_folder):
    out = heading("5. Tuning curves", "-")
    corner = "tt"
    if corner not in data:
        raise DatasheetError(f"the run has no ring figures at {corner}")
    voltages, bands = data[corner]
    save(tuning_figure(voltages, bands, corner), out_folder / "tuning_tt.png")
    save(band_set_figure(data), out_folder / "band_set.png")
    out += paragraph(f"The ring bench runs each of the {len(bands)} bands at VCTRL "
                     + ", ".join(f"{voltage:g}" for voltage in voltages[:-1]) + f" and {voltages[-1]:g}"
                     + " V with the loads of the core. The frequency of every band at " + corner
                     + " is shown below. The dashed lines mark 4.0 and 6.0 GHz.")
    out += figure_block("tuning_tt.png", f"Frequency against VCTRL for every band at {corner}. Ring bench "
                        f"of the sign-off run on commit {commit}, schematic.")
    out += paragraph("The span of every band over the VCTRL window at each corner is shown below.")
    out += figure_block("band_set.png", f"Band set at {', '.join(data)}. Ring bench of the sign-off run on "
                        f"commit {commit}, schematic.")
    lines = []
    for name in data:
        path = run.log("ring", name)
        values = figures[name]
        lines.append([name, f"{printed(values, 'lock_band', path):.0f}",
                      f"{printed(values, 'lock_vctrl_v', path):.3f}",
                      f"{printed(values, 'lock_kappa_per_v', path):.3f}",
                      f"{number(printed(values, 'kappa_min_per_v', path))} to "
                      f"{number(printed(values, 'kappa_max_per_v', path))}",
                      number(printed(values, "first_step_pct", path))])
    out += paragraph("The band that reaches 6.0 GHz nearest the middle of the window, and the ring's "
                     "fractional gain (kappa) over the bands that reach into 4.0 to 6.0 GHz, are given in "
                     "the table below, from the same runs.")
    out += list_table(["Corner", "Band at 6.0 GHz", "VCTRL (V)", "Kappa there (/V)", "Kappa range (/V)",
                       "First bank step (%)"], lines)
    return out


def section_lock(run, commit, data, figures, out_folder):
    out = heading("6. Lock transient", "-")
    save(lock_figure(data), out_folder / "lock_transient.png")
    out += paragraph("The loop bench runs the whole core on transistors at N = 24 for 48 reference cycles, "
                     "from the band it found, mid trim code, both filter nodes 1% above the lock voltage and "
                     "FB 20 degrees late at the first counted edge. It then runs the loop model, fitted to "
                     "block runs at the same corner, from the same start. The phase error of each cycle is "
                     "shown below for both. The dotted lines mark the ±40 ps lock window.")
    out += figure_block("lock_transient.png", f"t(FB) − t(REF) at the detector for each reference cycle at "
                        f"{', '.join(data)}, transistors (schematic) and model. Loop bench of the sign-off run "
                        f"on commit {commit}.")
    lines = []
    for corner in data:
        path = run.log("loop", corner)
        values = figures[corner]

        def get(name, form):
            return form(printed(values, name, path)) if name in values else "not measured"

        lines.append([corner, get("band", lambda v: f"{v:.0f}"), get("lock_vctrl_v", lambda v: f"{v:.3f}"),
                      get("lock_cycle", lambda v: f"{v:.0f}"), get("model_lock_cycle", lambda v: f"{v:.0f}"),
                      get("static_phase_error_signed_ps", number),
                      get("model_static_phase_error_signed_ps", number), get("model_error_pct", number)])
    out += paragraph("The lock cycles, the signed static phase errors over cycles 41 to 48 (FB late is "
                     "positive) and the model's largest difference from the transistors, as a share of the "
                     "20 degree step, are given in the table below. A lock cycle of 99 means no lock.")
    out += list_table(["Corner", "Band", "Lock VCTRL (V)", "Lock cycle", "Model lock cycle",
                       "Static error (ps)", "Model static error (ps)", "Model difference (%)"], lines)
    return out


def section_noise(run, commit, data, out_folder):
    out = heading("7. Phase noise by source", "-")
    if data is None:
        out += paragraph("Phase noise is not measured in this release, because the budget bench, which "
                         "estimates it from simulated device noise and impulse sensitivities, is not built. "
                         "Its rows stand in the pending list (section 4).")
        return out
    save(noise_figure(data), out_folder / "phase_noise.png")
    out += paragraph("The budget bench estimates the closed-loop phase noise at 6.0 GHz from simulated "
                     "device noise and impulse sensitivities, shaped by the model's loop transfer, so every "
                     "figure below is an estimate. Each source and their total are shown below.")
    out += figure_block("phase_noise.png", f"Closed-loop phase noise by source at {', '.join(data)}. Budget "
                        f"bench of the sign-off run on commit {commit}, estimate from the model and schematic "
                        f"device noise.")
    offsets = decade_offsets(next(iter(data.values()))[0])
    lines = []
    for corner, (corner_offsets, noise) in data.items():
        for name, values in noise.items():
            row = [corner, NOISE_NAMES[name]]
            for offset in offsets:
                row.append(number(values[corner_offsets.index(offset)]) if offset in corner_offsets else "")
            lines.append(row)
    out += paragraph("The phase noise of each source in dBc/Hz at the offsets below is given in the table, "
                     "from the same runs.")
    out += list_table(["Corner", "Source", *(frequency_text(offset) for offset in offsets)], lines)
    return out


def section_wires(run, overview, wiresweep_folder, root):
    out = heading("8. Wire loads and crossings", "-")
    out += paragraph("No analog layout is drawn on ASAP7, so the corner ss_wire2x, the slow corner with every "
                     "local wire load doubled, stands in for layout. Each row's worst figure at ss and at "
                     "ss_wire2x is compared by its margin to the limit (positive where met).")
    built = built_wiresweep(wiresweep_folder, run.config)
    if built is not None:
        header, lines, started = built
        sweep_commit = source_commit(root, started)
        out += paragraph(f"The table below is from ``make wiresweep`` on the sources of commit {sweep_commit}, "
                         "on the schematics.")
    else:
        section, (header, lines), commits = overview_wiresweep(overview)
        named = f"commit {', '.join(commits)}" if commits else "a commit that the overview does not name"
        out += paragraph(f"The table below is recorded in section {section} of the project overview, which "
                         f"names its run ({named}).")
        header = [name if name in run.corners else name[:1].upper() + name[1:] for name in header]
    out += list_table(header, lines)

    section, header, lines, commits = overview_crossings(overview, run.corners)
    named = f"``make crossings`` on commit {', '.join(commits)}" if commits else \
        "``make crossings`` (the overview names no commit for them)"
    out += paragraph("Each block's shortest bench is also run once at the crossings that the specification's "
                     "ranges allow: slow and cold, fast and hot at low supply, and passives against "
                     "transistors. Each column gives the corner, temperature, supply where it differs and "
                     f"passive scale. The figures below are recorded in section {section} of the project "
                     f"overview, from {named}, on the schematics. Figures outside the architecture's targets "
                     "are marked with an asterisk.")
    out += list_table(header, lines)
    out += paragraph("PDN turns off the bias cell alone. In a longer power-down, leakage raises the floating "
                     "VHALF and the VCTRL held on it until the V-to-I conducts, so the settled current is "
                     "higher and is not given here.")
    return out


def section_power(run, commit):
    out = heading("9. Power and area", "-")
    lines = []
    for corner in ordered(set(run.bench_corners("loop")) | set(run.bench_corners("ring"))):
        row = [corner]
        for bench, name in (("loop", "power_mw"), ("ring", "ring_power_mw")):
            if corner in run.bench_corners(bench):
                path = run.log(bench, corner)
                row.append(number(printed(printed_figures(path), name, path)))
            else:
                row.append("")
        lines.append(row)
    out += paragraph("The power of the locked loop at 6.0 GHz, averaged over cycles 41 to 48 with the output "
                     "buffer loaded, and the share of the ring and V-to-I on the band that reaches 6.0 GHz are "
                     f"given in the table below (loop and ring benches of the sign-off run on commit {commit}, "
                     "schematic). The specification sets power at the typical corner only.")
    out += list_table(["Corner", "Loop power (mW)", "Ring and V-to-I (mW)"], lines)

    corners = run.bench_corners("model")
    if not corners:
        raise DatasheetError("the run has no model figures")
    corner = "tt" if "tt" in corners else corners[0]
    path = run.log("model", corner)
    areas = read_areas(path)
    total = sum(areas.values())
    found = run.values.get(("area", corner), [])
    if found and not math.isclose(total, found[0][0], rel_tol=1e-4, abs_tol=0.01):
        raise DatasheetError(f"{path}: the blocks' areas add up to {total:.3f} um2, the run gives {found[0][0]}")
    out += paragraph("The area estimate counts each device as its fins times the 27 nm fin pitch times its "
                     "length plus 34 nm, and each capacitor at 10 fF/µm². It is given by block in the "
                     f"table below (model bench of the sign-off run on commit {commit} at {corner}, from the "
                     "schematic netlists).")
    lines = [[block, f"{area:.3f}"] for block, area in areas.items()] + [["total", f"{total:.3f}"]]
    out += list_table(["Block", "Area (µm²)"], lines)
    largest = max(areas, key=areas.get)
    out += paragraph(f"The largest block is {largest}, with {100 * areas[largest] / total:.1f}% of the total.")
    return out


def datasheet(run, commit, overview, pending, out_folder, wiresweep_folder=WIRESWEEP, root=ROOT):
    """The datasheet's text; its figures go to out_folder."""
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    check_pins(core_ports(Path(root, "spice", "blendt_core.sp")))
    check_registers(logic_registers(Path(root, "doc", "logic.rst")))
    ring, ring_figures = ring_data(run)
    loop, loop_figures = loop_data(run)
    noise = noise_data(run)

    out = [".. " + "=" * 76, ".. datasheet.rst    Blendt PLL datasheet", ".. " + "=" * 76,
           ".. Generated by tools/datasheet.py (make datasheet) from the sign-off run; edit the generator.", ""]
    out += heading("Blendt PLL", "=")
    out += heading("1. Function", "-")
    for text in FUNCTION:
        out += paragraph(text)
    out += ["::", ""] + ["   " + line for line in DIAGRAM.strip("\n").splitlines()] + [""]

    out += heading("2. Pins and registers", "-")
    out += paragraph("The pins of the analog core (blendt_core) are given in the table below.")
    out += list_table(["Pin", "Direction", "Function"], [list(pin[:3]) for pin in PINS], [22, 12, 66])
    out += paragraph("The calibration logic drives BAND, TRIM, S1 S0, HOLD, PUMPEN, LONG and PDN from its "
                     "registers and its sequencer, which runs on REFCLK. Its registers are summarised in the "
                     "table below. Their bits and reset values are given in the calibration logic datasheet, "
                     "section 3, and its sequence in section 4.")
    out += list_table(["Address", "Register", "Contents"], [[str(a), n, c] for a, n, c in REGISTERS],
                      [12, 16, 72])

    out += heading("3. Operating conditions", "-")
    out += paragraph("The operating conditions are given in the table below.")
    out += list_table(["Quantity", "Value"], conditions(run.config), [35, 65])
    header, lines = corner_table(run.config)
    out += paragraph("Every row is signed off at the corners in the table below, each with the passive spread "
                     "and wire load given.")
    out += list_table(header, lines)

    out += section_results(run, commit, pending)
    out += section_tuning(run, commit, ring, ring_figures, out_folder)
    out += section_lock(run, commit, loop, loop_figures, out_folder)
    out += section_noise(run, commit, noise, out_folder)
    out += section_wires(run, overview, Path(root, wiresweep_folder), root)
    out += section_power(run, commit)
    while out and not out[-1]:
        out.pop()
    return "\n".join(out) + "\n"


def generate(run_folder, out, config_path=CONFIG, root=ROOT, commit=None, wiresweep_folder=WIRESWEEP):
    root = Path(root)
    config = load_config(config_path, root)
    run = Run(Path(root, run_folder), config, config_path)
    if commit is None:
        commit = source_commit(root, run.started)
    overview = read_text(root / "README.md")
    pending = read_pending(root / "signoff" / "pending")
    out = Path(root, out)

    # Figures go to a scratch folder first, so that a failed run leaves the
    # last datasheet and its figures as they were.
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet") as scratch:
        text = datasheet(run, commit, overview, pending, Path(scratch), wiresweep_folder, root)
        figures = out / "figures"
        figures.mkdir(exist_ok=True)
        for name in FIGURES:
            (figures / name).unlink(missing_ok=True)
            if (Path(scratch) / name).exists():
                shutil.move(Path(scratch) / name, figures / name)
    (out / "datasheet.rst").write_text(text)
    return out / "datasheet.rst"


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet from the last sign-off run")
    parser.add_argument("--run", default=RUN, help="the sign-off run's folder")
    parser.add_argument("--out", default="doc", help="folder of datasheet.rst and figures/")
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args(arguments)
    try:
        path = generate(options.run, options.out, options.config)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
