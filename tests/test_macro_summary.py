"""Tests of the macro summary reader."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import macro_summary  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "measure" / "macro_summary.py"
GOOD = """Circuit: * run at tt
cycles = 3
code = 1
bit_errors = 0
wwl_glitch_mv = 0.12
wbl_hold_mv = 3.4
access_ns = 412.5
"""


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_reads_each_figure_by_name():
    figures = macro_summary.read_figures(GOOD)
    assert figures == {
        "cycles": 3.0,
        "code": 1.0,
        "bit_errors": 0.0,
        "access_ns": 412.5,
        "wbl_hold_mv": 3.4,
        "wwl_glitch_mv": 0.12,
    }


def test_prints_figures_and_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GOOD)
    result = run(log)
    assert result.returncode == 0
    assert "access time  412.5 ns" in result.stdout
    assert "code         1" in result.stdout
    assert "held word    3.4 mV" in result.stdout


def test_bit_errors_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GOOD.replace("bit_errors = 0", "bit_errors = 2"))
    assert run(log).returncode == 1


@pytest.mark.parametrize("line", ["access_ns = 412.5\n", "wbl_hold_mv = 3.4\n"])
def test_missing_figure_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(GOOD.replace(line, ""))
    result = run(log)
    assert result.returncode == 1
    assert line.split()[0] in result.stderr


def test_no_figures_when_cal_done_low(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("CAL_DONE low at the first access: no figure\n")
    assert run(log).returncode == 1


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        macro_summary.read_figures(GOOD.replace("code = 1", "code = 1.2.3"))


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.log").returncode == 1
