# ============================================================================
# test_logic_bench.py    Logic bench's runner and calibration report
# ============================================================================
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def row(cycle, state, band=16, trim=32, locked=0, count=None, vctrl=0.35):
    return {"cycle": cycle, "state": state, "band": band, "trim": trim, "locked": locked, "cal_fail": 0,
            "count": count, "vctrl": vctrl}


TRACE = [row(0, "off"), row(2, "bias"), row(65, "hold"), row(193, "search"),
         row(329, "search", count=98), row(330, "search", band=8), row(467, "search", band=8, count=129),
         row(500, "trim sum", band=8), row(520, "trim sum", band=8, trim=31),
         row(540, "trim sum", band=8, trim=30), row(1252, "locked", band=8, trim=30, locked=1, vctrl=0.347)]


def test_sequence_times_states_bands_and_steps():
    lines = logic.sequence_lines(TRACE)
    text = "\n".join(lines)
    # cycle 1250 after the start at 4 ns a cycle is 5 us
    assert "lock: cycle   1250     5.000 us, band 8, trim 30, VCTRL 0.3470 V" in text
    assert "  hold         cycle     63     0.252 us     128 cycles" in lines
    assert "  band 16:   98  cycle    327     1.308 us" in lines
    assert "  band  8:  129  cycle    465     1.860 us" in lines
    assert "  32 -> 31  cycle    518     2.072 us" in lines
    assert "  2 steps" in lines


def test_sequence_without_calibration_fails():
    with pytest.raises(logic.BenchError):
        logic.sequence_lines([row(0, "off")])


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.jsonl"
    path.write_text('{"cycle": 0, "state"\n')
    with pytest.raises(logic.BenchError):
        logic.read_trace(path)
    with pytest.raises(logic.BenchError):
        logic.read_trace(tmp_path / "missing.jsonl")


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path / "none.sv")
    with pytest.raises(logic.BenchError):
        logic.run_cases(tmp_path, tmp_path / "blocks.json", ["a_calibration_n24"])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_case_without_report_counts_as_failure(tmp_path, monkeypatch):
    # the runner exits on a failed case when it sees pytest, which the bench never runs under
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    # a garbled plant record stops the case before it reports
    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps({"vdd": 0.7}))
    cases = logic.run_cases(tmp_path, blocks, ["a_calibration_n24"])
    assert [case["pass"] for case in cases] == [False]
    assert "before it reported" in cases[0]["reason"]
