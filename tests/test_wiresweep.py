# ============================================================================
# test_wiresweep.py    Worst margins and failures of the wire sweep
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import wiresweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/wiresweep.toml"

FLOOR = wiresweep.Row("band_floor", "ring", None, 4.0, "GHz")
CEILING = wiresweep.Row("band_ceiling", "ring", 6.0, None, "GHz")
BANDWIDTH = wiresweep.Row("loop_bandwidth", "model", 7.0, 14.0, "MHz")
ROWS = [FLOOR, CEILING, BANDWIDTH]
KNOWN = {"area"}


def read(name, rows=ROWS):
    return wiresweep.read_values(CASES / name, rows, KNOWN)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def test_margin_of_each_limit_kind():
    assert FLOOR.margin(3.6) == pytest.approx(0.4)
    assert FLOOR.margin(4.5) == pytest.approx(-0.5)
    assert CEILING.margin(6.5) == pytest.approx(0.5)
    assert CEILING.margin(5.0) == pytest.approx(-1.0)
    assert BANDWIDTH.margin(8.0) == pytest.approx(1.0)
    assert BANDWIDTH.margin(13.2) == pytest.approx(0.8)
    assert BANDWIDTH.margin(15.0) == pytest.approx(-1.0)


# ----------------------------------------------------------------------------
# Worst value at each corner
# ----------------------------------------------------------------------------
def test_worst_of_a_max_row_in_both_orders():
    worst, problems = read("wiresweep_values.csv")
    assert problems == []
    assert worst["band_floor", "ss"] == pytest.approx((3.6, 0.4))
    assert worst["band_floor", "ss_wire2x"] == pytest.approx((3.7, 0.3))


def test_worst_of_a_min_row_in_both_orders():
    worst, _ = read("wiresweep_values.csv")
    assert worst["band_ceiling", "ss"] == pytest.approx((6.5, 0.5))
    assert worst["band_ceiling", "ss_wire2x"] == pytest.approx((6.3, 0.3))


def test_worst_of_a_two_sided_row_takes_the_nearer_limit():
    worst, _ = read("wiresweep_values.csv")
    assert worst["loop_bandwidth", "ss"] == pytest.approx((12.5, 1.5))
    assert worst["loop_bandwidth", "ss_wire2x"] == pytest.approx((13.2, 0.8))


def test_table_prints_margins_and_shift():
    worst, _ = read("wiresweep_values.csv")
    lines = wiresweep.table(ROWS, worst)
    assert lines[0].split() == ["row", "limit", "unit", "ss", "margin", "ss_wire2x", "margin", "shift"]
    assert lines[1].split() == ["band_floor", "max", "4", "GHz", "3.6", "+0.4", "3.7", "+0.3", "-0.1"]
    assert lines[2].split() == ["band_ceiling", "min", "6", "GHz", "6.5", "+0.5", "6.3", "+0.3", "-0.2"]
    assert lines[3].split() == ["loop_bandwidth", "7", "to", "14", "MHz", "12.5", "+1.5", "13.2", "+0.8",
                                "-0.7"]


# ----------------------------------------------------------------------------
# Missing and garbled values
# ----------------------------------------------------------------------------
def test_missing_row_fails():
    worst, problems = read("wiresweep_missing.csv")
    assert problems == [f"{CASES / 'wiresweep_missing.csv'}: row band_ceiling has no value at ss_wire2x"]
    assert ("band_ceiling", "ss") in worst
    assert wiresweep.table(ROWS, worst)[2].split()[-3:] == ["-", "-", "-"]


def test_empty_file_fails_every_row():
    _, problems = read("wiresweep_empty.csv")
    assert len(problems) == 6


def test_missing_file_fails(tmp_path):
    worst, problems = read(tmp_path / "values.csv")
    assert worst == {}
    assert len(problems) == 1


@pytest.mark.parametrize("name, text", [
    ("wiresweep_garbled.csv", "line 3: 3 fields"),
    ("wiresweep_no_number.csv", "line 7: value 'fast'"),
    ("wiresweep_other_corner.csv", "line 12: corner 'ff'"),
])
def test_garbled_line_fails(name, text):
    _, problems = read(name)
    assert len(problems) == 1
    assert text in problems[0]


def test_unknown_row_fails():
    _, problems = wiresweep.read_values(CASES / "wiresweep_values.csv", ROWS)
    assert [problem for problem in problems if "unknown row 'area'" in problem]


# ----------------------------------------------------------------------------
# Benches from the rows
# ----------------------------------------------------------------------------
def test_benches_come_from_the_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows, unbuilt = wiresweep.swept_rows(wiresweep.load_config(CONFIG))
    assert {bench: [row.name for row in found] for bench, found in rows.items()} == {
        "ring": ["band_floor", "band_ceiling"], "model": ["loop_bandwidth"]}
    assert unbuilt == {"spur": ["reference_spur"]}


def test_project_benches_leave_out_the_loop_and_logic(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows, unbuilt = wiresweep.swept_rows(wiresweep.load_config("signoff/blendt.toml"))
    assert {"ring", "pump", "model"} <= set(rows)
    assert not {"loop", "logic", "flow"} & (set(rows) | set(unbuilt))


def test_unreadable_config_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[[bench]\n")
    with pytest.raises(wiresweep.SweepError):
        wiresweep.load_config(path)


# ----------------------------------------------------------------------------
# Sweep over stored runs
# ----------------------------------------------------------------------------
class FailedRun:
    returncode = 2


def stored(out, benches=("ring", "model"), name="wiresweep_values.csv"):
    for bench in benches:
        (out / bench / "spec").mkdir(parents=True)
        shutil.copy(CASES / name, out / bench / "spec" / "values.csv")


def test_sweep_of_good_runs_passes(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    stored(tmp_path)
    assert wiresweep.sweep(CONFIG, tmp_path, run=False) == 0
    printed = capsys.readouterr().out
    assert "loop_bandwidth" in printed
    assert "note: no bench spur for reference_spur" in printed


def test_sweep_with_a_missing_file_fails_and_still_prints(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    stored(tmp_path, benches=("model",))
    assert wiresweep.sweep(CONFIG, tmp_path, run=False) == 1
    output = capsys.readouterr()
    assert "13.2" in output.out
    assert "ring/spec/values.csv" in output.err


def test_sweep_fails_on_a_failed_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    stored(tmp_path)
    monkeypatch.setattr(wiresweep, "simulate", lambda config, bench, out: 1 if bench == "ring" else 0)
    assert wiresweep.sweep(CONFIG, tmp_path) == 1
    assert "ring: signoff sim exited with 1" in capsys.readouterr().err


def test_sweep_takes_a_missed_row_as_the_exit(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    stored(tmp_path)
    values = tmp_path / "ring" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("band_floor,ss,3.6,", "band_floor,ss,4.2,"))
    monkeypatch.setattr(wiresweep, "simulate", lambda config, bench, out: 1 if bench == "ring" else 0)
    assert wiresweep.sweep(CONFIG, tmp_path) == 0
    assert "-0.2" in capsys.readouterr().out


def test_sweep_drops_the_last_values_before_a_run(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    stored(tmp_path)
    monkeypatch.setattr(wiresweep.subprocess, "run", lambda *args, **options: FailedRun())
    assert wiresweep.sweep(CONFIG, tmp_path) == 1
    errors = capsys.readouterr().err
    assert "ring/spec/values.csv: No such file" in errors
    assert "model: signoff sim exited with 2" in errors


def test_sweep_of_an_unknown_bench_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    with pytest.raises(wiresweep.SweepError):
        wiresweep.sweep(CONFIG, tmp_path, only=["hold"], run=False)
