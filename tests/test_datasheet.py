# ============================================================================
# test_datasheet.py    Run files, tables and plots of the datasheet
# ============================================================================
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
RUN = CASES / "run"
CONFIG_PATH = "tests/cases/datasheet/blendt.toml"
CONFIG = datasheet.load_config(CONFIG_PATH)
BUDGET_CONFIG = datasheet.load_config("tests/cases/datasheet/budget.toml")
ROWS = datasheet.spec_rows(CONFIG)
CORNERS = ["tt", "ss", "ff", "ss_wire2x"]


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def row(name):
    return next(entry for entry in ROWS if entry.name == name)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Values of the run
# ----------------------------------------------------------------------------
def test_values_by_row_and_corner():
    values = datasheet.read_values(RUN / "spec" / "values.csv", ROWS, CORNERS)
    assert values["band_floor", "ss_wire2x"] == [(2.64, "schematic")]
    assert values["pump_mismatch", "ss"] == [(3.9, "schematic")]
    assert sorted(value for value, _ in values["loop_bandwidth", "tt"]) == [10.48, 10.70]
    assert ("reference_spur", "tt") not in values


@pytest.mark.parametrize("old, new, words", [
    ("band_floor,tt,3.0000", "band_floor,tt,3.0x", "is not a number"),
    ("band_floor,tt,3.0000", "band_floor,tt,nan", "is not a finite number"),
    ("band_floor,tt,3.0000", "band_flor,tt,3.0000", "is not in the specification"),
    ("band_floor,tt,3.0000", "band_floor,typical,3.0000", "is not a corner"),
    ("band_floor,tt,3.0000,GHz", "band_floor,tt,3.0000,MHz", "unit"),
    ("band_floor,tt,3.0000,GHz,schematic", "band_floor,tt,3.0000,GHz", "fields"),
    ("row,where,value", "row,place,value", "no header"),
])
def test_garbled_values_fail(tmp_path, old, new, words):
    path = tmp_path / "values.csv"
    shutil.copy(RUN / "spec" / "values.csv", path)
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(path, ROWS, CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="No such file"):
        datasheet.read_values(tmp_path / "values.csv", ROWS, CORNERS)


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
def test_cell_marks_a_max_row_in_both_orders():
    mismatch = row("pump_mismatch")
    assert datasheet.cell(mismatch, [(3.9, "schematic"), (1.0, "schematic")]) == "1.000 to 3.900*"
    assert datasheet.cell(mismatch, [(1.0, "schematic"), (3.9, "schematic")]) == "1.000 to 3.900*"
    assert datasheet.cell(mismatch, [(2.9, "schematic")]) == "2.900"


def test_cell_marks_min_and_two_sided_rows():
    overlap = row("band_overlap")
    assert datasheet.cell(overlap, [(9.0, "schematic"), (7.9, "schematic")]) == "7.900 to 9.000*"
    assert datasheet.cell(overlap, [(8.0, "schematic")]) == "8.000"
    bandwidth = row("loop_bandwidth")
    assert datasheet.cell(bandwidth, [(15.0, "schematic"), (10.0, "schematic")]) == "10.00 to 15.00*"
    assert datasheet.cell(bandwidth, [(6.5, "schematic")]) == "6.500*"
    assert datasheet.cell(bandwidth, [(7.0, "schematic"), (14.0, "schematic")]) == "7.000 to 14.00"


def test_cell_of_counts_and_signs():
    assert datasheet.cell(row("lock"), [(30.0, "schematic")]) == "30"
    assert datasheet.cell(row("lock"), [(41.0, "schematic")]) == "41*"
    assert datasheet.cell(row("reference_spur"), [(-94.64, "schematic")]) == "\u221294.64"
    assert datasheet.cell(row("reference_spur"), [(-31.5, "schematic")]) == "\u221231.50*"


def test_results_of_the_fixture():
    run = datasheet.Run(RUN, CONFIG)
    header, lines, unmeasured = datasheet.results(run)
    assert header == ["Row", "Limit", *CORNERS, "Status", "Bench and source"]
    table = {line[0]: line for line in lines}
    assert table["band_overlap"][2:] == ["14.00", "12.00", "15.00", "7.900*", "missed", "ring bench, schematic"]
    assert table["lock_tt"][2:7] == ["30", "", "", "", "met"]
    assert table["loop_bandwidth"][2] == "10.48 to 10.70"
    assert table["loop_bandwidth"][-1] == "model bench, model fitted to the schematic blocks"
    assert table["model_agreement"][-1] == "loop bench, model against schematic"
    assert table["pump_mismatch_untrimmed"][6] == "reported"


def test_row_without_a_value_is_not_measured():
    run = datasheet.Run(RUN, CONFIG)
    _, lines, unmeasured = datasheet.results(run)
    spur = next(line for line in lines if line[0] == "reference_spur")
    assert spur[2:] == ["not measured"] * 5 + ["spur bench, no figure"]
    slack = next(line for line in lines if line[0] == "logic_setup_slack")
    assert slack[2:] == ["not measured", "", "", "", "not measured", "not built"]
    assert "reference_spur" in [entry.name for entry in unmeasured]
    assert all("0" != text and "met" != text for text in spur)


def test_status_comes_from_the_report(tmp_path):
    folder = copy_run(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "phase_margin")
    item["status"] = "fail"
    (folder / "report.json").write_text(json.dumps(report))
    run = datasheet.Run(folder, CONFIG)
    assert datasheet.row_status(run, row("phase_margin")) == "missed"
    assert datasheet.row_status(run, row("band_floor")) == "met"


def test_row_the_report_does_not_judge_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "report.json", '"name": "phase_margin"', '"name": "phase_margins"')
    run = datasheet.Run(folder, CONFIG)
    with pytest.raises(DatasheetError, match="judges no row phase_margin"):
        datasheet.results(run)


@pytest.mark.parametrize("old, new, words", [
    ('"verdict": "FAIL"', '"verdict": "PARTIAL"', "not that of a whole run"),
    ('"not_run": []', '"not_run": ["spec"]', "checks not run"),
    ('"name": "blendt"', '"name": "other"', "a run of 'other'"),
    ('"checks": {', '"checkz": {', "no checks"),
])
def test_report_of_another_run_fails(tmp_path, old, new, words):
    folder = copy_run(tmp_path)
    edit(folder / "report.json", old, new)
    with pytest.raises(DatasheetError, match=words):
        datasheet.Run(folder, CONFIG)


def test_pending_reason_of_a_stretch_row_follows_its_figure():
    run = datasheet.Run(RUN, CONFIG)
    pending = datasheet.read_pending(CASES / "pending")
    assert datasheet.pending_reason(run, row("random_jitter"), pending) == "the budget bench is not built"
    assert datasheet.pending_reason(run, row("random_jitter_stretch"), pending) == \
        "the budget bench is not built (row random_jitter)"
    assert datasheet.pending_reason(run, row("reference_spur"), pending) == "no pending row"


def test_pending_reason_of_a_missed_stretch_row_under_its_own_key(tmp_path):
    run = datasheet.Run(RUN, CONFIG)
    text = (CASES / "pending").read_text()
    (tmp_path / "pending").write_text(text + "\nreference_spur_stretch    4 dB short at ss\n")
    pending = datasheet.read_pending(tmp_path / "pending")
    assert datasheet.pending_reason(run, row("reference_spur_stretch"), pending) == "4 dB short at ss"
    assert datasheet.pending_reason(run, row("reference_spur"), pending) == "no pending row"
    # a row's own spec key and its figure's row come before the project's key
    (tmp_path / "pending").write_text(text + "\nrandom_jitter_stretch    never read\n")
    pending = datasheet.read_pending(tmp_path / "pending")
    assert datasheet.pending_reason(run, row("random_jitter_stretch"), pending) == \
        "the budget bench is not built (row random_jitter)"


def test_pending_groups():
    pending = datasheet.read_pending(CASES / "pending")
    assert pending[0] == ("Rows not met", "blendt:spec:pump_mismatch", "misses 3% at ss")
    assert pending[-1] == ("Parts of the specification not built yet", "bench_budget",
                           "noise and supply-jitter budget bench")


# ----------------------------------------------------------------------------
# Ring bands
# ----------------------------------------------------------------------------
def test_bands_of_the_ring_bench():
    voltages, bands = datasheet.read_bands(RUN / "spec" / "ring" / "tt" / "ring_bands.csv")
    assert voltages == [0.27, 0.35, 0.43]
    assert bands[0] == [7.0e9, 7.7e9, 8.6e9]
    assert bands[3] == [3.0e9, 3.3e9, 3.7e9]
    assert len(bands) == 4


@pytest.mark.parametrize("old, new, words", [
    ("1,6.000000e+09", "1,6.0e+09x", "is not a number"),
    ("1,6.000000e+09", "2,6.000000e+09", "band '2', not 1"),
    ("1,6.000000e+09", "1,-6.000000e+09", "not positive"),
    ("band,f_0v27_hz", "code,f_0v27_hz", "no header"),
])
def test_garbled_bands_fail(tmp_path, old, new, words):
    path = tmp_path / "ring_bands.csv"
    shutil.copy(RUN / "spec" / "ring" / "tt" / "ring_bands.csv", path)
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_bands(path)


def test_bands_must_give_the_run_floor(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "spec" / "values.csv", "band_floor,ss,2.7000", "band_floor,ss,2.6000")
    with pytest.raises(DatasheetError, match="band_floor 2.7000 GHz, the run gives 2.6"):
        datasheet.ring_data(datasheet.Run(folder, CONFIG))


def test_tuning_figure_reads_back_to_the_rows():
    voltages, bands = datasheet.read_bands(RUN / "spec" / "ring" / "tt" / "ring_bands.csv")
    figure = datasheet.tuning_figure(voltages, bands, "tt")
    lines = [line for line in figure.axes[0].lines if line.get_label() in {str(code) for code in bands}]
    assert len(lines) == 4
    for line, (code, frequencies) in zip(lines, bands.items()):
        assert list(line.get_xdata()) == [0.27, 0.35, 0.43]
        assert list(line.get_ydata()) == pytest.approx([f / 1e9 for f in frequencies])
    datasheet.pyplot.close(figure)


def test_band_set_figure_reads_back_to_the_rows():
    run = datasheet.Run(RUN, CONFIG)
    data, _ = datasheet.ring_data(run)
    figure = datasheet.band_set_figure(data)
    spans = figure.axes[0].collections
    assert [span.get_label() for span in spans] == CORNERS
    segments = spans[1].get_segments()
    assert segments[0][0][1] == pytest.approx(6.3)
    assert segments[0][1][1] == pytest.approx(7.74)
    assert segments[3][0][1] == pytest.approx(2.7)
    datasheet.pyplot.close(figure)


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------
def test_cycles_of_the_loop_log():
    transistors, model, counted = datasheet.read_cycles(RUN / "spec" / "loop" / "ss" / "command.log")
    assert len(transistors) == len(model) == len(counted) == 48
    assert transistors[0] == 209.39
    assert transistors[0] > 0
    assert model[0] == pytest.approx(209.39 + 1.26)
    assert counted[0] is False and all(counted[1:])
    assert datasheet.settled_mean(transistors) == pytest.approx(-12.8525)


@pytest.mark.parametrize("old, new, words", [
    ("cycle 48  model", "cycle 47  model", "given twice"),
    ("cycle 12  t(FB)", "cycle 49  t(FB)", "missing or extra"),
    ("cycle  3  model", "cycle  3  modle", "not understood"),
    ("cycle  5  t(FB) - t(REF) =    18.45", "cycle  5  t(FB) - t(REF) =    l8.45", "is not a number"),
    ("cycle  5  t(FB) - t(REF) =    18.45", "cycle  5  t(FB) - t(REF) =   -18.45", "cycle 5 reads"),
])
def test_garbled_loop_log_fails(tmp_path, old, new, words):
    path = tmp_path / "command.log"
    shutil.copy(RUN / "spec" / "loop" / "tt" / "command.log", path)
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_cycles(path)


def test_cycles_must_give_the_printed_static_error(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "spec" / "loop" / "ff" / "command.log", "static_phase_error_signed_ps = -0.752",
         "static_phase_error_signed_ps = 0.752")
    with pytest.raises(DatasheetError, match="average"):
        datasheet.loop_data(datasheet.Run(folder, CONFIG))


def test_missing_loop_log_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "loop" / "ss_wire2x" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no such file in the run"):
        datasheet.loop_data(datasheet.Run(folder, CONFIG))


def test_lock_figure_reads_back_to_the_rows():
    run = datasheet.Run(RUN, CONFIG)
    data, _ = datasheet.loop_data(run)
    figure = datasheet.lock_figure(data)
    for axes, corner in zip(figure.axes, CORNERS):
        assert axes.get_title() == corner
        transistors, model = axes.lines[0], axes.lines[1]
        assert list(transistors.get_xdata()) == list(range(1, 49))
        assert list(transistors.get_ydata()) == data[corner][0]
        assert list(model.get_ydata()) == data[corner][1]
    datasheet.pyplot.close(figure)


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------
def budget_run(tmp_path, noise=True):
    folder = copy_run(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("random_jitter,tt,3.1,ps,schematic\nrandom_jitter,ss,3.9,ps,schematic\n")
    for corner in ("tt", "ss") if noise else ():
        (folder / "spec" / "budget" / corner).mkdir(parents=True)
        shutil.copy(CASES / "phase_noise.csv", folder / "spec" / "budget" / corner)
    return datasheet.Run(folder, BUDGET_CONFIG)


def test_noise_by_source():
    offsets, noise = datasheet.read_noise(CASES / "phase_noise.csv")
    assert offsets == [1e4, 1e5, 3e5, 1e6, 1e7, 1e8]
    assert noise["ring"][3] == -104.0
    assert noise["total"][0] == -91.3
    assert list(noise) == ["ring", "pump_r1", "reference", "bias_v2i", "total"]
    assert datasheet.decade_offsets(offsets) == [1e4, 1e5, 1e6, 1e7, 1e8]


@pytest.mark.parametrize("old, new, words", [
    ("offset_hz,ring,pump_r1", "offset_hz,pump_r1,ring", "no header"),
    ("1e5,-98.5", "1e3,-98.5", "not positive and rising"),
    ("1e6,-104.0,", "1e6,-1O4.0,", "is not a number"),
    ("1e7,-118.0,", "1e7,", "fields"),
])
def test_garbled_noise_fails(tmp_path, old, new, words):
    path = tmp_path / "phase_noise.csv"
    shutil.copy(CASES / "phase_noise.csv", path)
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_noise(path)


def test_no_budget_bench_means_no_noise():
    assert datasheet.noise_data(datasheet.Run(RUN, CONFIG)) is None


def test_budget_bench_without_its_noise_file_fails(tmp_path):
    run = budget_run(tmp_path, noise=False)
    with pytest.raises(DatasheetError, match="phase_noise.csv: no such file in the run"):
        datasheet.noise_data(run)


def test_budget_bench_without_figures_fails():
    with pytest.raises(DatasheetError, match="has no budget figures"):
        datasheet.noise_data(datasheet.Run(RUN, BUDGET_CONFIG))


def test_noise_figure_reads_back_to_the_rows(tmp_path):
    data = datasheet.noise_data(budget_run(tmp_path))
    assert list(data) == ["tt", "ss"]
    figure = datasheet.noise_figure(data)
    offsets, noise = data["ss"]
    lines = figure.axes[1].lines
    assert [line.get_label() for line in lines] == [datasheet.NOISE_NAMES[name] for name in noise]
    for line, values in zip(lines, noise.values()):
        assert list(line.get_xdata()) == offsets
        assert list(line.get_ydata()) == values
    datasheet.pyplot.close(figure)


def test_noise_section_without_a_budget_bench(tmp_path):
    lines = datasheet.section_noise(datasheet.Run(RUN, CONFIG), "abc1234", None, tmp_path)
    text = " ".join(lines)
    assert "not measured" in text
    assert not (tmp_path / "phase_noise.png").exists()


def test_noise_section_table(tmp_path):
    run = budget_run(tmp_path / "run")
    lines = datasheet.section_noise(run, "abc1234", datasheet.noise_data(run), tmp_path)
    assert (tmp_path / "phase_noise.png").exists()
    text = "\n".join(lines)
    assert "     - 10 kHz\n     - 100 kHz\n     - 1 MHz\n     - 10 MHz\n     - 100 MHz" in text
    assert "   * - ss\n     - ring\n     - \u221292.00\n     - \u221298.50\n     - \u2212104.0" in text


# ----------------------------------------------------------------------------
# Area and the core's pins
# ----------------------------------------------------------------------------
def test_areas_of_the_model_log():
    areas = datasheet.read_areas(RUN / "spec" / "model" / "tt" / "command.log")
    assert areas["lpf"] == 2500.0
    assert sum(areas.values()) == pytest.approx(2654.3)


def test_areas_must_add_up_to_the_row(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "spec" / "model" / "tt" / "command.log", "cp 88.000", "cp 8.800")
    with pytest.raises(DatasheetError, match="add up to"):
        datasheet.section_power(datasheet.Run(folder, CONFIG), "abc1234")


def test_garbled_area_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("area: refbuf 12.1, pfd um2\n")
    with pytest.raises(DatasheetError, match="not understood"):
        datasheet.read_areas(path)


def test_pins_cover_the_core():
    ports = datasheet.core_ports(ROOT / "spice" / "blendt_core.sp")
    assert ports[:3] == ["VDD", "VSS", "REFIN"] and ports[-1] == "VCTRL"
    datasheet.check_pins(ports)
    with pytest.raises(DatasheetError, match="pin table"):
        datasheet.check_pins(ports + ["TEST"])


def test_registers_match_the_logic_datasheet():
    datasheet.check_registers(datasheet.logic_registers(ROOT / "doc" / "logic.rst"))
    with pytest.raises(DatasheetError, match="register summary"):
        datasheet.check_registers([(0, "CTRL")])


# ----------------------------------------------------------------------------
# Overview tables
# ----------------------------------------------------------------------------
def test_wire_sweep_of_the_overview():
    number, (header, rows), commits = datasheet.overview_wiresweep((CASES / "overview.md").read_text())
    assert number == 4
    assert header == ["row", "limit", "ss", "margin", "ss_wire2x", "margin", "shift"]
    assert rows[1] == ["pump_mismatch", "at most 3%", "3.90", "\u22120.90", "2.87", "+0.13", "+1.03"]
    assert commits == ["d1e10ab"]


def test_crossings_of_the_overview():
    number, header, rows, commits = datasheet.overview_crossings((CASES / "overview.md").read_text(), CORNERS)
    assert number == 3
    assert header == ["Figure (target)", "ss, \u221240 °C, 1.2", "ff, 125 °C, 0.665 V, 0.8"]
    assert rows == [["current balance at 0.27 V (%)", "\u22120.60", "0.04"],
                    ["Icp R1 (V, 0.184 to 0.216)", "0.187", "0.186"],
                    ["arbiter offset (ps, under 2)", "\u22120.11", "\u22120.10"]]
    assert commits == []


def test_overview_without_its_sections_fails():
    with pytest.raises(DatasheetError, match="no section 'Wire loads doubled'"):
        datasheet.overview_wiresweep("# Blendt\n\n## 4. Wires\n")
    with pytest.raises(DatasheetError, match="no separator"):
        datasheet.markdown_tables("| a | b |\n| 1 | 2 |\n| 3 | 4 |\n")


def test_built_wire_sweep(tmp_path):
    folder = tmp_path / "wiresweep"
    values = {
        "ring": ["band_floor,ss,2.7,GHz", "band_floor,ss_wire2x,2.6,GHz", "band_ceiling,ss,8.5,GHz",
                 "band_ceiling,ss_wire2x,8.4,GHz", "band_overlap,ss,14.3,%", "band_overlap,ss_wire2x,7.5,%"],
        "pump": ["pump_mismatch,ss,3.9,%", "pump_mismatch,ss_wire2x,2.87,%"],
        "spur": ["reference_spur,ss,-70.57,dBc", "reference_spur,ss_wire2x,-64.55,dBc",
                 "reference_spur_stretch,ss,-70.57,dBc", "reference_spur_stretch,ss_wire2x,-64.55,dBc"],
        "model": ["loop_bandwidth,ss,8.894,MHz", "loop_bandwidth,ss_wire2x,8.82,MHz",
                  "phase_margin,ss,58.58,deg", "phase_margin,ss_wire2x,58.52,deg"],
    }
    for bench, lines in values.items():
        (folder / bench / "spec").mkdir(parents=True)
        (folder / bench / ".signoff").touch()
        text = "row,where,value,unit,netlist\n" + "".join(line + ",schematic\n" for line in lines)
        (folder / bench / "spec" / "values.csv").write_text(text)
    header, lines, started = datasheet.built_wiresweep(folder, CONFIG)
    table = {line[0]: line for line in lines}
    assert header[2] == "ss" and header[4] == "ss_wire2x"
    assert table["band_overlap"] == ["band_overlap", "at least 8%", "14.30", "+6.300", "7.500",
                                     "\u22120.5000", "\u22126.800"]
    assert table["pump_mismatch"][3] == "\u22120.9000"

    (folder / "spur" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="reference_spur has no value at ss"):
        datasheet.built_wiresweep(folder, CONFIG)
    assert datasheet.built_wiresweep(tmp_path / "none", CONFIG) is None


# ----------------------------------------------------------------------------
# Commit of the run's sources
# ----------------------------------------------------------------------------
def commit_all(folder, message, when):
    environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost",
                       GIT_AUTHOR_DATE=f"@{when} +0000", GIT_COMMITTER_DATE=f"@{when} +0000")
    for command in (["add", "-A"], ["commit", "-q", "-m", message]):
        subprocess.run(["git", "-C", str(folder), *command], check=True, env=environment)
    return subprocess.run(["git", "-C", str(folder), "log", "-1", "--format=%h"], check=True,
                          capture_output=True, text=True).stdout.strip()


def test_source_commit(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "cells").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "cells" / "ring.sch").write_text("v1\n")
    (tmp_path / "doc" / "notes.rst").write_text("a\n")
    sources = commit_all(tmp_path, "cells", 1_000_000)
    (tmp_path / "doc" / "notes.rst").write_text("b\n")
    commit_all(tmp_path, "documents", 1_000_500)

    assert datasheet.source_commit(tmp_path, 1_000_100) == sources
    with pytest.raises(DatasheetError, match=f"started before commit {sources}"):
        datasheet.source_commit(tmp_path, 999_000)

    (tmp_path / "cells" / "ring.sch").write_text("v2\n")
    with pytest.raises(DatasheetError, match="sources differ from the last commit: cells/ring.sch"):
        datasheet.source_commit(tmp_path, 1_000_100)


# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------
def test_datasheet_of_the_fixture(tmp_path):
    path = datasheet.generate(RUN, tmp_path / "sheet", commit="abc1234", config_path=CONFIG_PATH, wiresweep_folder=tmp_path / "none")
    text = path.read_text()
    titles = ["1. Function", "2. Pins and registers", "3. Operating conditions", "4. Results",
              "5. Tuning curves", "6. Lock transient", "7. Phase noise by source", "8. Wire loads and crossings",
              "9. Power and area"]
    places = [text.index(f"\n{title}\n") for title in titles]
    assert places == sorted(places)
    assert "sign-off run ``signoff run\ntests/cases/datasheet/blendt.toml`` on the sources of commit abc1234" in text
    assert "     - 7.900\\*\n     - missed" in text
    for name in ("tuning_tt.png", "band_set.png", "lock_transient.png"):
        figure = tmp_path / "sheet" / "figures" / name
        assert f"figures/{name}" in text
        assert 0 < figure.stat().st_size < datasheet.LARGEST_FIGURE
        assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not (tmp_path / "sheet" / "figures" / "phase_noise.png").exists()


@pytest.mark.parametrize("missing", [
    "report.json", "spec/values.csv", "spec/ring/tt/ring_bands.csv", "spec/ring/ff/command.log",
    "spec/loop/tt/command.log", "spec/model/tt/command.log",
])
def test_datasheet_without_a_run_file_fails(tmp_path, missing):
    folder = copy_run(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(DatasheetError, match="No such file|no such file"):
        datasheet.generate(folder, tmp_path / "sheet", commit="abc1234", config_path=CONFIG_PATH, wiresweep_folder=tmp_path / "none")


def test_command_line_fails_without_a_run(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "sheet")]) == 1
    assert "report.json" in capsys.readouterr().err


def test_failed_datasheet_leaves_the_last_one(tmp_path):
    sheet = tmp_path / "sheet"
    datasheet.generate(RUN, sheet, commit="abc1234", config_path=CONFIG_PATH, wiresweep_folder=tmp_path / "none")
    before = {path.name: path.read_bytes() for path in sheet.rglob("*") if path.is_file()}
    folder = copy_run(tmp_path)
    (folder / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(DatasheetError):
        datasheet.generate(folder, sheet, commit="def5678", config_path=CONFIG_PATH, wiresweep_folder=tmp_path / "none")
    after = {path.name: path.read_bytes() for path in sheet.rglob("*") if path.is_file()}
    assert after == before


def test_sources_of_the_budget_and_flow_rows():
    slack = datasheet.Row("logic_setup_slack", "flow.setup_slack_ns", low=0, unit="ns")
    supply = datasheet.Row("supply_jitter", "budget.supply_jitter_ps", high=25, unit="ps")
    random = datasheet.Row("random_jitter", "budget.rj_ps", high=5, unit="ps")
    assert datasheet.source_of(slack, ["configured"]) == "flow bench, routed layout of the logic"
    assert datasheet.source_of(supply, ["schematic"]) == "budget bench, model with schematic supply pushing"
    assert datasheet.source_of(random, ["schematic"]) == \
        "budget bench, estimate from the model and schematic device noise"
    with pytest.raises(DatasheetError, match="no source is known for bench nobench"):
        datasheet.source_of(datasheet.Row("odd", "nobench.figure"), ["schematic"])
