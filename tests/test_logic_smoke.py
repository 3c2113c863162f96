# ============================================================================
# test_logic_smoke.py    Directed calibration cases of the logic in Icarus
# ============================================================================
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_smoke.sv"
FAULT = ROOT / "tests" / "faults" / "trim_step_sign.patch"
SOURCES = ("reset_sync.sv", "gray_counter.sv", "frequency_monitor.sv",
           "phase_error_monitor.sv", "blendt_ctrl.sv")


def run_smoke(rtl_folder, work_folder):
    image = work_folder / "logic_smoke.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "logic_smoke", "-o", str(image), str(BENCH)]
        + [str(rtl_folder / name) for name in SOURCES],
        capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)


def test_directed_cases_pass(tmp_path):
    result = run_smoke(ROOT / "rtl", tmp_path)
    assert result.returncode == 0, result.stdout
    assert "smoke checks 33 failures 0" in result.stdout.splitlines()
    assert "calibration locked after 3205 cycles, band 19, trim 41" in result.stdout


def test_trim_sign_fault_applies_and_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULT)],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "FAILED" not in patched.stdout and "fuzz" not in patched.stdout

    result = run_smoke(copy / "rtl", tmp_path)
    assert result.returncode != 0
    assert "FAIL trim at balance" in result.stdout
