# ============================================================================
# test_flow_figures.py    Slack and violations read from the flow's reports
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402

# excerpts of the reports of one run of tools/flow.sh
CASES = Path(__file__).resolve().parent / "cases"
REPORTS = Path("reports/asap7/blendt_ctrl/base")
LOGS = Path("logs/asap7/blendt_ctrl/base")


@pytest.fixture
def work(tmp_path):
    reports = tmp_path / REPORTS
    logs = tmp_path / LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_checks.rpt", reports / "blendt_checks.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    return tmp_path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_figures_of_a_clean_run(work):
    result = flow_figures.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(0.55632)
    assert result["hold_slack_ns"] == pytest.approx(0.01920)
    assert result["setup_slack_slow_ns"] == pytest.approx(0.55632)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.79037)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.03005)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.01920)
    assert result["gray_path_slack_slow_ns"] == pytest.approx(1.39910)
    assert result["gray_path_slack_fast_ns"] == pytest.approx(1.55373)
    assert result["route_violations"] == 0
    assert result["cells"] == 1836
    assert result["area_um2"] == pytest.approx(208.8)


def test_main_prints_the_three_figures(work, capsys):
    assert flow_figures.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.5563" in lines
    assert "hold_slack_ns = 0.0192" in lines
    assert "route_violations = 0" in lines


def test_time_units():
    assert flow_figures.time_scale({"units": "time 1ps\n"}) == pytest.approx(1e-3)
    assert flow_figures.time_scale({"units": "time 1ns\n"}) == pytest.approx(1.0)
    with pytest.raises(ReportError):
        flow_figures.time_scale({"units": "time 1fs\n"})


# ----------------------------------------------------------------------------
# Worst values in either order
# ----------------------------------------------------------------------------
def slack_table(rows):
    lines = ["Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{name:<30}{value:14.2f}" for name, value in rows]
    return "\n".join(lines) + "\n\n"


def finish_report(setup, hold):
    def paths(slacks):
        return "".join(f"Startpoint: a\nEndpoint: b\n{value:30.2f}   slack "
                       f"({'MET' if value >= 0 else 'VIOLATED'})\n\n\n" for value in slacks)
    rule = "=" * 74 + "\n"
    dashes = "-" * 74 + "\n"
    return (f"\n{rule}finish report_checks -path_delay min\n{dashes}{paths(hold)}"
            f"\n{rule}finish report_checks -path_delay max\n{dashes}{paths(setup)}")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_slack_in_either_order(order):
    rows = [("path delay", 1399.10), ("REFCLK", -12.5), ("FBCLK", 920.23)][::order]
    sections = {"slack max slow": slack_table(rows)}
    assert flow_figures.corner_worst(sections, "max", "slow") == pytest.approx(-12.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_slack_in_either_order(order):
    text = finish_report([556.32, -40.25, 920.0][::order], [19.2, 30.05][::order])
    assert flow_figures.finish_worst(text) == (pytest.approx(-40.25), pytest.approx(19.2))


def test_worst_over_corners_in_either_order(work):
    checks = work / REPORTS / "blendt_checks.rpt"
    # the fast corner's hold is the worst as run; make the slow one worse
    edit(checks, "REFCLK                                 30.05", "REFCLK                                 10.00")
    edit(work / REPORTS / "6_finish.rpt", "23.77   slack (MET)", "10.00   slack (MET)")
    result = flow_figures.figures(work)
    assert result["hold_slack_ns"] == pytest.approx(0.0100)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.0100)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.0192)


def test_route_counts_take_the_last_iteration():
    text = (CASES / "flow_route.log").read_text()
    assert flow_figures.route_counts(text) == (0, 0)
    text = text.replace("Number of violations = 0.", "Number of violations = 3.")
    text = text.replace("Found 0 net violations.", "Found 2 net violations.")
    assert flow_figures.route_counts(text) == (3, 2)


def test_violations_add_up(work):
    edit(work / LOGS / "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    edit(work / LOGS / "5_2_route.log", "Found 0 net violations.", "Found 2 net violations.", 2)
    (work / REPORTS / "5_route_drc.rpt").write_text("violation type: Short\n")
    (work / REPORTS / "drt_antennas.log").write_text("net a\n")
    result = flow_figures.figures(work)
    assert (result["drc_violations"], result["antenna_violations"]) == (3, 2)
    assert result["route_violations"] == 5


# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------
def test_gray_path_in_asynchronous_groups_fails(work):
    shutil.copy(CASES / "flow_checks_async.rpt", work / REPORTS / "blendt_checks.rpt")
    with pytest.raises(ReportError, match="not timed"):
        flow_figures.figures(work)


def test_gray_path_timed_by_its_clocks_fails(work):
    checks = work / REPORTS / "blendt_checks.rpt"
    edit(checks, "Path Group: path delay", "Path Group: REFCLK")
    edit(checks, "1666.70 1666.70   max_delay", "4000.00 4000.00   clock REFCLK (rise edge)")
    with pytest.raises(ReportError, match="maximum delay"):
        flow_figures.figures(work)


def test_gray_bit_missing_fails(work):
    checks = work / REPORTS / "blendt_checks.rpt"
    text = checks.read_text()
    line = next(row for row in text.splitlines() if row.startswith("frequency.gray_meta[8]"))
    checks.write_text(text.replace(line + "\n", "", 1))
    with pytest.raises(ReportError, match="9 timed of 10"):
        flow_figures.figures(work)


def test_crossing_timed_outside_the_gray_path_fails(work):
    edit(work / REPORTS / "blendt_checks.rpt", "REFCLK FBCLK max: 0 timed, 0 outside",
         "REFCLK FBCLK max: 2 timed, 2 outside")
    with pytest.raises(ReportError, match="outside the Gray path"):
        flow_figures.figures(work)


def test_garbled_slack_table_fails(work):
    edit(work / REPORTS / "blendt_checks.rpt", "FBCLK                                 920.23",
         "FBCLK                                 9#0.23")
    with pytest.raises(ReportError, match="unreadable line"):
        flow_figures.figures(work)


def test_reports_that_disagree_fail(work):
    edit(work / REPORTS / "blendt_checks.rpt", "REFCLK                                556.32",
         "REFCLK                                656.32")
    with pytest.raises(ReportError, match="over the corners"):
        flow_figures.figures(work)


def test_final_report_without_hold_section_fails(work):
    edit(work / REPORTS / "6_finish.rpt", "finish report_checks -path_delay min",
         "finish report_checks -path_delay mid")
    with pytest.raises(ReportError, match="no section"):
        flow_figures.figures(work)


@pytest.mark.parametrize("name", ["blendt_checks.rpt", "6_finish.rpt", "5_route_drc.rpt",
                                  "drt_antennas.log"])
def test_missing_report_fails(work, name):
    (work / REPORTS / name).unlink()
    assert flow_figures.main([str(work)]) == 1


def test_route_log_without_a_count_fails(work):
    log = work / LOGS / "5_2_route.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if "DRT-0199" not in line))
    with pytest.raises(ReportError, match="route log"):
        flow_figures.figures(work)


def test_violations_with_an_empty_report_fail(work):
    edit(work / LOGS / "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    with pytest.raises(ReportError, match="empty"):
        flow_figures.figures(work)


def test_garbled_metrics_fail(work):
    edit(work / LOGS / "6_report.json", '"finish__design__instance__area__stdcell"',
         '"finish__design__instance__area__std"')
    with pytest.raises(ReportError, match="metrics"):
        flow_figures.figures(work)
