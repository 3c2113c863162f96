# ============================================================================
# test_logic_synth.py    Yosys synthesis of the logic without latches
# ============================================================================
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("reset_sync.sv", "gray_counter.sv", "frequency_monitor.sv",
           "phase_error_monitor.sv", "blendt_ctrl.sv")


def synthesise(rtl_folder):
    files = " ".join(str(rtl_folder / name) for name in SOURCES)
    script = (f"read_slang {files}; synth -top blendt_ctrl; check -assert; "
              "select -assert-none t:$_DLATCH* t:$_SR* t:$dlatch* t:$sr")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)


def test_synthesis_has_no_latch():
    result = synthesise(ROOT / "rtl")
    assert result.returncode == 0, result.stdout + result.stderr


def test_incomplete_read_multiplexer_fails(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    source = folder / "blendt_ctrl.sv"
    line = "            default:        read_data = 16'd0;\n"
    text = source.read_text()
    assert text.count(line) == 1
    source.write_text(text.replace(line, ""))
    assert synthesise(folder).returncode != 0
