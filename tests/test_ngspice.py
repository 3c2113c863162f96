# ============================================================================
# test_ngspice.py    Tests of the ngspice runner
# ============================================================================
"""Tests of blendt.ngspice; they run the real ngspice on tiny RC decks (no ASAP7 models)."""
import re
import resource

import pytest

from blendt import ngspice as ng
from blendt.ngspice import END_MARKER, SimulationError

RC_NETLIST = """rc test
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
"""


def deck(control, netlist=RC_NETLIST):
    return f"{netlist}.control\n{control}\n.endc\n.end\n"


GOOD_CONTROL = f"""tran 10p 4n
meas tran tr TRIG v(out) VAL=0.1 RISE=1 TARG v(out) VAL=0.9 RISE=1
meas tran vmax MAX v(out)
echo {END_MARKER}"""


@pytest.fixture
def init_dir(tmp_path, monkeypatch):
    """SPICE_USERINIT_DIR at a folder with an empty .spiceinit, so no models load."""
    d = tmp_path / "init"
    d.mkdir()
    (d / ".spiceinit").write_text("")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(d))
    return d


def test_rc_deck_runs_and_returns_marker(tmp_path, init_dir):
    folder = tmp_path / "run"
    log = ng.run(deck(GOOD_CONTROL), folder, "rc")
    assert any(line.strip() == END_MARKER for line in log.splitlines())
    assert (folder / "rc.sp").is_file()
    assert (folder / "rc.log").read_text() == log
    assert not (folder / ".spiceinit").exists()      # SPICE_USERINIT_DIR is set
    got = ng.values(log, ["tr", "vmax"])
    # 10-90 % rise of a 1 ns RC: tau * ln 9
    assert got["tr"] == pytest.approx(1e-9 * 2.1972, rel=0.01)
    assert 0.9 < got["vmax"] < 1.0


def test_syntax_error_raises_and_names_log(tmp_path, init_dir):
    bad = RC_NETLIST + "Q1 out\n"
    with pytest.raises(SimulationError) as info:
        ng.run(deck(GOOD_CONTROL, bad), tmp_path, "syntax")
    assert "syntax.log" in str(info.value)
    assert "Error" in str(info.value)


def test_unknown_control_line_raises(tmp_path, init_dir):
    control = GOOD_CONTROL.replace("tran 10p 4n", "tran 10p 4n\nprint v(nosuch)")
    with pytest.raises(SimulationError, match="nosuch"):
        ng.run(deck(control), tmp_path, "novector")


def test_missing_marker_raises(tmp_path, init_dir):
    control = GOOD_CONTROL.replace(f"echo {END_MARKER}", "echo done")
    with pytest.raises(SimulationError, match="marker"):
        ng.run(deck(control), tmp_path, "nomarker")


def test_nonzero_exit_raises_even_with_clean_log(tmp_path, init_dir):
    control = GOOD_CONTROL + "\nquit 3"
    with pytest.raises(SimulationError, match="code 3"):
        ng.run(deck(control), tmp_path, "exit3")


def test_failed_meas_raises(tmp_path, init_dir):
    control = GOOD_CONTROL.replace(
        "meas tran vmax MAX v(out)",
        "meas tran bad TRIG v(out) VAL=5 RISE=1 TARG v(out) VAL=0.9 RISE=1\nmeas tran vmax MAX v(out)",
    )
    with pytest.raises(SimulationError) as info:
        ng.run(deck(control), tmp_path, "badmeas")
    assert "badmeas.log" in str(info.value)


def test_failed_dot_meas_raises(tmp_path, init_dir):
    netlist = RC_NETLIST + (
        ".tran 10p 4n\n"
        ".meas tran bad TRIG v(out) VAL=5 RISE=1 TARG v(out) VAL=0.9 RISE=1\n"
    )
    with pytest.raises(SimulationError):
        ng.run(deck(f"run\necho {END_MARKER}", netlist), tmp_path, "baddotmeas")


def test_run_prints_its_own_cpu(tmp_path, init_dir, capsys):
    # a long RC transient, so that its CPU stands well above the clock's tick
    control = GOOD_CONTROL.replace("tran 10p 4n", "tran 1p 400n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ng.run(deck(control), tmp_path / "cpu", "long")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    line = capsys.readouterr().err.strip().splitlines()[-1]
    match = re.fullmatch(r"ngspice run cpu/long: (\S+) s of CPU", line)
    assert match, line
    assert spent > 0.2
    assert float(match.group(1)) == pytest.approx(spent, abs=0.06)


def test_writes_spiceinit_without_userinit_dir(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "run"
    # The OSDI file does not exist under this PDK_ROOT, and ngspice says so.
    with pytest.raises(SimulationError, match="osdi"):
        ng.run(deck(GOOD_CONTROL), folder, "rc")
    text = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    assert f"osdi {tmp_path / 'pdk' / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}" in text


def test_own_stale_spiceinit_is_removed_under_userinit_dir(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "run"
    with pytest.raises(SimulationError):
        ng.run(deck(GOOD_CONTROL), folder, "rc")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    ng.run(deck(GOOD_CONTROL), folder, "rc")        # would fail if the stale file were read
    assert not (folder / ".spiceinit").exists()


def test_foreign_spiceinit_in_folder_refuses(tmp_path, init_dir):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=4\n")
    with pytest.raises(SimulationError, match="shadow"):
        ng.run(deck(GOOD_CONTROL), folder, "rc")


def test_run_in_the_userinit_folder_uses_its_spiceinit(tmp_path, init_dir):
    (init_dir / ".spiceinit").write_text("* signoff's start-up file\nset num_threads=1\n")
    log = ng.run(deck(GOOD_CONTROL), init_dir, "rc")
    assert END_MARKER in log
    assert (init_dir / ".spiceinit").read_text().startswith("* signoff's")


# ---------------------------------------------------------------------------
# values
# ---------------------------------------------------------------------------
LOG = """
No. of Data Rows : 2032
tr                  =  2.197212e-09 targ=  3.307534e-09 trig=  1.110322e-09
period = 1.666e-10
x = 3.500000e+00
period = 1.700e-10
word = failed
notnum = nan
"""


def test_values_reads_lines_and_takes_last():
    got = ng.values(LOG, ["tr", "x", "period"])
    assert got == {"tr": 2.197212e-09, "x": 3.5, "period": 1.7e-10}
    assert ng.values(LOG, "x") == {"x": 3.5}
    assert ng.values(LOG, ["TR"]) == {"TR": 2.197212e-09}


def test_values_missing_or_garbled():
    with pytest.raises(SimulationError, match="nosuch"):
        ng.values(LOG, ["tr", "nosuch"])
    with pytest.raises(SimulationError, match="word"):
        ng.values(LOG, ["word"])
    with pytest.raises(SimulationError, match="notnum"):
        ng.values(LOG, ["notnum"])
    with pytest.raises(SimulationError):
        ng.values(LOG, ["targ"])          # not at the start of a line
    with pytest.raises(SimulationError):
        ng.values("per = 1.0\n", ["period"])


# ---------------------------------------------------------------------------
# signoff's environment
# ---------------------------------------------------------------------------
def test_environment_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        ng.environment_header()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert ng.environment_header() == ".param vdd=0.7\n"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nosuch"))
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        ng.environment_header()


def test_netlist_path(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        ng.netlist_path()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nosuch.spice"))
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        ng.netlist_path()
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    assert ng.netlist_path() == str(net.resolve())


def test_error_patterns_match_known_failures():
    lines = [
        "Error on line 5 or its substitute:",
        "Error: measure  bad  trig(TRIG) : out of interval",
        " meas tran bad trig v(out) val=5 rise=1 targ v(out) val=0.9 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-25: trouble with node x",
        "tran simulation(s) aborted",
        "Unable to open file models.pm",
        "Undefined parameter [vdd]",
        "bad = failed",
    ]
    for line in lines:
        assert ng._first_bad_line(line) == line.strip(), line
    fine = ["vmax                =  9.933416e-01 at=  1.601000e-08",
            "Warning: Model issue on line 99 :", "Note: No compatibility mode selected!",
            END_MARKER]
    for line in fine:
        assert ng._first_bad_line(line) is None, line


def test_bench_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    folder, found_header, found_netlist, vdd = ng.bench_environment()
    assert folder == tmp_path and found_header == str(header)
    assert found_netlist == str(netlist.resolve()) and vdd == 0.665


@pytest.mark.parametrize("name, value", [("SIGNOFF_DIR", None), ("SIGNOFF_HEADER", "missing.spice"),
                                         ("SIGNOFF_VDD", "seven"), ("SIGNOFF_VDD", None)])
def test_bench_environment_fails_on_a_bad_entry(tmp_path, monkeypatch, name, value):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    entries = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "0.7"}
    entries[name] = None if value is None else str(tmp_path / value) if name == "SIGNOFF_HEADER" else value
    for key, entry in entries.items():
        if entry is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, entry)

    class Refused(Exception):
        pass

    with pytest.raises(Refused):
        ng.bench_environment(Refused)


def test_initial_conditions_a_few_nodes_to_a_line():
    levels = {f"n{index}": index / 10 for index in range(9)}
    lines = ng.initial_conditions(levels, per_line=4).splitlines()
    assert len(lines) == 3
    assert lines[0] == ".ic v(n0)=0.000000 v(n1)=0.100000 v(n2)=0.200000 v(n3)=0.300000"
    assert lines[2] == ".ic v(n8)=0.800000"
    assert ng.initial_conditions({}) == ""


def test_nodesets_share_the_format():
    assert ng.initial_conditions({"pbias": 0.43}, statement=".nodeset") == ".nodeset v(pbias)=0.430000"
    with pytest.raises(SimulationError):
        ng.initial_conditions({"pbias": 0.43}, statement=".ic ")
