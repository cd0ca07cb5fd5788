"""bacsub_ctrl search testbench in Icarus"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bacsub_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_search_tb.sv"
NETLIST = ROOT / "build" / "rtl" / "bacsub_ctrl.v"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run_bench(sources, work):
    """Compile and run the bench; return (passed, failed, log)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    image = work / "bench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    log = ran.stdout + ran.stderr
    print(log)
    found = SUMMARY.findall(log)
    if ran.returncode != 0 or not found:
        pytest.fail(f"bench gave no summary (exit {ran.returncode}):\n{log}")
    passed, failed = map(int, found[-1])
    return passed, failed, log


def test_rtl_passes_search_bench(tmp_path):
    passed, failed, log = run_bench([RTL, BENCH], tmp_path)
    assert failed == 0, log
    assert passed > 0


def test_rtl_settles_each_flip_code(tmp_path):
    _, _, log = run_bench([RTL, BENCH], tmp_path)
    searches = re.findall(r"search K = (\d+): code = (\d+), cycles = (-?\d+)", log)
    assert [k for k, _, _ in searches] == ["0", "1", "4", "14", "15", "4", "14"]
    for k, code, cycles in map(lambda s: tuple(map(int, s)), searches):
        assert code == min(k, 15)
        assert cycles == min(k + 2, 16)


def test_netlist_passes_search_bench(tmp_path, logic_build):
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    if not all(path.exists() for path in cells):
        pytest.fail(f"no stdcell Verilog models under {models}")
    passed, failed, log = run_bench([NETLIST, *cells, BENCH], tmp_path)
    assert failed == 0, log
    assert passed > 0


def failures_with(tmp_path, original, replacement):
    """Run the search bench on a copy of the RTL with one line changed; return failed checks."""
    source = RTL.read_text()
    assert original in source
    mutant = tmp_path / "bacsub_ctrl.sv"
    mutant.write_text(source.replace(original, replacement))
    _, failed, _ = run_bench([mutant, BENCH], tmp_path)
    return failed


def test_bench_catches_inverted_stop(tmp_path):
    assert failures_with(tmp_path, "if (rep_sample) begin", "if (!rep_sample) begin") > 0


def test_bench_catches_unreset_register(tmp_path):
    assert failures_with(tmp_path, "done    <= 1'b0;\n            code    <= 4'd0;", "code    <= 4'd0;") > 0


def test_bench_catches_ungated_access(tmp_path):
    assert failures_with(tmp_path, "ready   <= done_next & ~start_next;",
                         "ready   <= done_next;") > 0


def test_bench_catches_replica_held_by_cal(tmp_path):
    assert failures_with(tmp_path, "assign cal_rise = CAL & ~cal_last;", "assign cal_rise = CAL;") > 0
