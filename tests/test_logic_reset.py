# ============================================================================
# test_logic_reset.py    Tests of the Icarus reset test
# ============================================================================
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_reset.py"

SPEC = importlib.util.spec_from_file_location("logic_reset_bench", SCRIPT)
logic_reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_reset)

FIGURE = "logic.reset_unknowns = "


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=env)


def rtl_copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def good_output(seed=1, unknowns=(0, 0, 0, 0, 0)):
    lines = [f"pattern {index} seed {seed} checks 10 unknowns {count}"
             for index, count in enumerate(unknowns)]
    lines.append(f"total checks 50 unknowns {sum(unknowns)}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------
def test_real_rtl_has_no_unknown_output():
    result = run_script()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [FIGURE + "0"]


def test_register_without_reset_is_counted(tmp_path):
    folder = rtl_copy(tmp_path)
    source = folder / "blendt_ctrl.sv"
    text = source.read_text()
    line = "            divsel         <= 2'd2;\n"
    assert text.count(line) == 1
    source.write_text(text.replace(line, ""))

    result = run_script("--rtl", str(folder))
    assert result.returncode == 0, result.stderr
    figure = result.stdout.strip()
    assert figure.startswith(FIGURE)
    assert int(figure[len(FIGURE):]) > 0


def test_missing_source_fails(tmp_path):
    folder = rtl_copy(tmp_path)
    (folder / "gray_counter.sv").unlink()
    result = run_script("--rtl", str(folder))
    assert result.returncode != 0
    assert FIGURE not in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    folder = rtl_copy(tmp_path)
    source = folder / "blendt_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", "", 1))
    result = run_script("--rtl", str(folder))
    assert result.returncode != 0
    assert FIGURE not in result.stdout


def test_missing_simulator_fails(tmp_path):
    result = run_script(env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert FIGURE not in result.stdout


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------
def test_counts_add_over_patterns():
    assert logic_reset.parse_run(good_output(2, (0, 3, 0, 1, 0)), 2) == (50, 4)


@pytest.mark.parametrize("text", [
    "",
    good_output().replace("pattern 2", "pattern 7"),
    good_output().replace("unknowns 0\ntotal", "unknowns x\ntotal"),
    good_output().replace("total checks 50 unknowns 0", "total checks 50 unknowns 1"),
    good_output().replace("seed 1", "seed 5", 1),
    good_output().replace("checks 10", "checks 0", 1),
    good_output() + "VCD info: dumpfile opened\n",
    "\n".join(good_output().splitlines()[:-1]),
])
def test_garbled_output_fails(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.parse_run(text, 1)
