"""Tests of the crossings summary."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import crossings  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "measure" / "crossings.py"
WRITE_LOG = """Circuit: cell write time
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
write1_q            =  4.332170e-08 targ=  5.698960e-07 trig=  5.265743e-07
write1_ns = 43.3217
write0_ns = -48.2329
search 0: cycles 3 code 1
code = 3
code = 4
write_errors = 0
"""
STOPPED_LOG = """Circuit: cell write time
doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-21: trouble with node "x1.q"
Error: measure  write1_q  (TRIG) : out of interval
"""


def make_tree(root, logs):
    """Write a signoff sim folder for bench write, one run.log a corner and supply."""
    for (corner, supply), text in logs.items():
        folder = root / "write" / "spec" / "write" / f"{corner}_vdd_{supply}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    (root / "write.log").write_text("write ss_cold vdd=0.45: write1_ns=43.322\n"
                                    "row write_time_1, met on the schematic: 43.3 ns\n")


def run(root, *benches):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), *benches,
                           "--corners", "ss_cold", "--supplies", "0.45,0.55"],
                          capture_output=True, text=True)


def test_reads_every_figure_in_order():
    figures = crossings.read_figures(WRITE_LOG)
    assert figures == [("write1_q", 4.33217e-08), ("write1_ns", 43.3217), ("write0_ns", -48.2329),
                       ("code", 3.0), ("code", 4.0), ("write_errors", 0.0)]


def test_keeps_both_values_of_a_name():
    assert crossings.format_figures([("code", 3.0), ("cycles", 8.0), ("code", 4.0)]) == \
        "code 3 / 4, cycles 8"


def test_table_with_a_stopped_run(tmp_path):
    make_tree(tmp_path, {("ss_cold", "0.45"): WRITE_LOG, ("ss_cold", "0.55"): STOPPED_LOG})
    result = run(tmp_path, "write")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| write")]
    assert rows[0].startswith("| write | ss_cold | 0.45 | ok | write1_q 4.332e-08, write1_ns 43.32, "
                              "write0_ns -48.23, code 3 / 4, write_errors 0 |")
    assert rows[1] == ("| write | ss_cold | 0.55 | stopped (timestep too small), "
                       "1 error lines, no figure |  |")
    assert "- row write_time_1, met on the schematic: 43.3 ns" in result.stdout


def test_garbled_number_fails(tmp_path):
    make_tree(tmp_path, {("ss_cold", "0.45"): WRITE_LOG.replace("43.3217", "43.3.217"),
                         ("ss_cold", "0.55"): WRITE_LOG})
    result = run(tmp_path, "write")
    assert result.returncode == 1
    assert "unparsed figure line" in result.stderr
    with pytest.raises(ValueError):
        crossings.read_figures("code = 1e")


def test_log_that_is_not_text_fails(tmp_path):
    make_tree(tmp_path, {("ss_cold", "0.45"): WRITE_LOG, ("ss_cold", "0.55"): WRITE_LOG})
    log = tmp_path / "write" / "spec" / "write" / "ss_cold_vdd_0.55" / "run.log"
    log.write_bytes(b"write1_ns = 4\xff\xfe\x00")
    assert run(tmp_path, "write").returncode == 1


def test_missing_run_fails(tmp_path):
    make_tree(tmp_path, {("ss_cold", "0.45"): WRITE_LOG})
    result = run(tmp_path, "write")
    assert result.returncode == 1
    assert "| write | ss_cold | 0.55 | no run | |" in result.stdout
    assert "ss_cold_vdd_0.55: no run.log" in result.stderr


def test_missing_bench_fails(tmp_path):
    make_tree(tmp_path, {("ss_cold", "0.45"): WRITE_LOG, ("ss_cold", "0.55"): WRITE_LOG})
    assert run(tmp_path, "write", "regs").returncode == 1
