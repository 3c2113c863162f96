# ============================================================================
# ngspice.py    Batch ngspice runner with failure checks
# ============================================================================
"""Run ngspice in batch mode and read numbers from its log.

Every deck that goes through ``run`` ends its ``.control`` block with
``echo blendt run end`` (see ``END_MARKER``). ngspice aborts some runs with
exit code 0 (ASAP7 time-step failures among them), so a log without the
marker line counts as a failed run.

Under signoff, ``SPICE_USERINIT_DIR`` points at signoff's own start-up file
(one thread, the OSDI models); ``run`` then leaves start-up to it. Outside
signoff ``run`` writes ``folder/.spiceinit`` with ``set num_threads=1`` and
the ASAP7 BSIM-CMG OSDI library. ngspice 45 reads a ``.spiceinit`` in the run
folder before the one in SPICE_USERINIT_DIR, so with that variable set ``run``
deletes a ``.spiceinit`` it wrote earlier in the folder and refuses to run
beside any other (unless the folder is SPICE_USERINIT_DIR itself).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

__all__ = [
    "END_MARKER",
    "ERROR_PATTERNS",
    "SimulationError",
    "bench_environment",
    "deck_inputs",
    "environment_header",
    "netlist_path",
    "node_voltages",
    "run",
    "supply_voltage",
    "values",
]

END_MARKER = "blendt run end"


class SimulationError(RuntimeError):
    """A simulation failed, or its log lacks what was asked of it."""


# Lines of an ngspice log that mean the run (or one of its measures) failed.
ERROR_PATTERNS = [
    re.compile(p)
    for p in (
        r"^\s*Error",                      # "Error on line ...", "Error: measure ..."
        r"error:",
        r"simulation\(s\) aborted",
        r"Timestep too small",
        r"doAnalyses: .*",
        r"no such vector",
        r"is not available or has zero length",   # print/let of an unknown vector
        r"Unable to open",
        r"is not a valid .* line",
        r"Undefined parameter",
        r"measure .* failed",
        r"^\s*\.?meas(ure)?\b.*\bfailed",  # " meas tran x trig ... failed!"
        r"^\s*\S+\s*=\s*failed\b",         # "x = failed"
    )
]


def _first_bad_line(text: str) -> str | None:
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                return line.strip()
    return None


def _has_marker(text: str) -> bool:
    return any(line.strip() == END_MARKER for line in text.splitlines())


_INIT_TAG = "* written by blendt.ngspice (removed when SPICE_USERINIT_DIR is set)"


def _spiceinit_text() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError(
            "PDK_ROOT is not set, so no .spiceinit can load the ASAP7 OSDI models "
            "(set PDK_ROOT, or SPICE_USERINIT_DIR to a folder with a .spiceinit)"
        )
    osdi = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"{_INIT_TAG}\nset num_threads=1\nosdi {osdi}\n"


def run(deck: str, folder, name: str) -> str:
    """Write ``folder/name.sp``, run ``ngspice -b name.sp`` there and return the log.

    stdout and stderr go to ``folder/name.log``. Raises SimulationError on a
    non-zero exit, on any log line matching ``ERROR_PATTERNS`` (the message
    names the log and the first such line), or when no log line reads
    ``END_MARKER``. There is no time-out. The run's own CPU time goes to
    stderr with the folder's and the run's names.
    """
    if not name or "/" in name or name.startswith("."):
        raise SimulationError(f"bad run name {name!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")

    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    local_init = folder / ".spiceinit"
    if not env.get("SPICE_USERINIT_DIR"):
        local_init.write_text(_spiceinit_text())
    elif local_init.exists() and folder.resolve() != Path(env["SPICE_USERINIT_DIR"]).resolve():
        # ngspice reads a .spiceinit in the run folder BEFORE the one in
        # SPICE_USERINIT_DIR, so a local one would shadow signoff's start-up file.
        if local_init.read_text(errors="replace").startswith(_INIT_TAG):
            local_init.unlink()
        else:
            raise SimulationError(
                f"{local_init} would shadow the start-up file in SPICE_USERINIT_DIR; remove it"
            )

    with open(log_path, "wb") as log:
        try:
            proc = subprocess.Popen(
                ["ngspice", "-b", deck_path.name],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                env=env,
            )
        except OSError as exc:
            raise SimulationError(f"cannot start ngspice: {exc}") from exc
        # wait4 gives this child's own CPU, which stays right when a bench
        # runs several ngspice processes from threads
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"ngspice run {folder.name}/{name}: {cpu:.1f} s of CPU", file=sys.stderr, flush=True)
    text = log_path.read_text(errors="replace")

    bad = _first_bad_line(text)
    if proc.returncode != 0:
        detail = f": {bad}" if bad else ""
        raise SimulationError(
            f"ngspice exited with code {proc.returncode}, see {log_path}{detail}"
        )
    if bad is not None:
        raise SimulationError(f"ngspice reported a failure in {log_path}: {bad}")
    if not _has_marker(text):
        raise SimulationError(
            f"{log_path} lacks the end marker {END_MARKER!r}: the run stopped early "
            "or the deck's .control block does not echo it"
        )
    return text


_VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")


def values(log: str, names) -> dict[str, float]:
    """Read ``name = number`` lines from an ngspice log.

    Matches the output of print, meas and echo, e.g. ``period = 1.666e-10``
    or ``period              =  1.666e-10 at= ...``: the first token after
    the ``=`` is the value. Names are matched without regard to case (ngspice
    lowercases measure names). When a name occurs on several lines, the LAST
    occurrence is taken. Raises SimulationError when an asked name is
    missing, or when its (last) value is not a finite number.
    """
    names = [names] if isinstance(names, str) else list(names)
    wanted = {n.lower(): n for n in names}
    found: dict[str, str] = {}
    for line in log.splitlines():
        m = _VALUE_LINE.match(line)
        if m and m.group(1).lower() in wanted:
            found[m.group(1).lower()] = m.group(2)
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)} in the log")
    out: dict[str, float] = {}
    for n in names:
        raw = found[n.lower()]
        try:
            number = float(raw)
        except ValueError:
            raise SimulationError(f"value of {n} does not parse: {raw!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"value of {n} is not finite: {raw!r}")
        out[n] = number
    return out


def environment_header() -> str:
    """Text of the file named by $SIGNOFF_HEADER (signoff's corner header)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SimulationError("SIGNOFF_HEADER is not set (run under signoff)")
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise SimulationError(f"cannot read SIGNOFF_HEADER {path}: {exc}") from exc


def netlist_path() -> str:
    """Path in $SIGNOFF_NETLIST (signoff's netlist of the cells), which must exist."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST is not set (run under signoff)")
    if not Path(path).is_file():
        raise SimulationError(f"SIGNOFF_NETLIST {path} does not exist")
    return str(Path(path).resolve())


def node_voltages(log: str) -> dict[str, float]:
    """{node: volts} from the output of ``print all``; a node that is not finite fails."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                raise SimulationError(f"node {match.group(1)} reads {match.group(2)}")
            found[match.group(1).lower()] = value
    return found


def initial_conditions(levels: dict[str, float], per_line: int = 8, statement: str = ".ic") -> str:
    """.ic (or .nodeset) statements setting {node: volts}, a few nodes to a line ('' for none)."""
    if statement not in (".ic", ".nodeset"):
        raise SimulationError(f"not an initial-condition statement: {statement!r}")
    items = [f"v({node})={value:.6f}" for node, value in levels.items()]
    return "\n".join(f"{statement} " + " ".join(items[start:start + per_line])
                     for start in range(0, len(items), per_line))


def deck_inputs(error=SimulationError):
    """(header path, netlist path) of signoff's corner header and cell netlist.

    A missing SIGNOFF_HEADER raises ``error``; a missing netlist raises
    SimulationError, as netlist_path does.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise error("SIGNOFF_HEADER is not set or missing (run under signoff)")
    return header, netlist_path()


def supply_voltage(error=SimulationError):
    """The corner's supply in volts, from SIGNOFF_VDD."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise error("SIGNOFF_VDD is not set to a number") from None


def bench_environment(error=SimulationError):
    """(folder, header path, netlist path, vdd) of a command bench under signoff.

    A missing or unusable SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_VDD raises
    ``error``; a missing netlist raises SimulationError, as netlist_path does.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise error("SIGNOFF_DIR is not set or not a folder (run under signoff)")
    header, netlist = deck_inputs(error)
    return folder, header, netlist, supply_voltage(error)
