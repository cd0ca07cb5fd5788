"""Log and netlist readers of model/logic_bench.py"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

BENCH_LOG = """search: code 7 after 9 cycles
FAIL at 34.5 us: read at edge 1 dropped: Q ffff
FAIL at 57.5 us: write at edge 1 dropped
checks 160 failed 2
logic_tb.sv:300: $finish called at 120000000 (1ps)
"""

RESET_LOG = """unknown at 0.751 us (power-up, at assertion): 2 bits, outputs 0000
unknown bits 3 over 46 samples
reset_tb.sv:119: $finish called at 55050000 (1ps)
"""

CELLS = """* cells
.subckt sg13g2_inv_1 Y A VDD VSS
M1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt bacsub_ctrl CLK RST_N EN WE CAL REP_Q RD_NEXT WR_NEXT AZ PARK CAL_DONE
+ CMPB_R_0 CMPB_R_1 CMPB_R_2 CMPB_R_3 CODE_0 CODE_1 CODE_2 CODE_3 VDD VSS
Cwire_CLK CLK VSS 7.89e-16
X0 CODE_0 running VDD VSS sg13g2_inv_1
.ends
"""


def test_failures_from_a_known_log():
    assert logic_bench.failures(BENCH_LOG) == 2


def test_failures_zero():
    assert logic_bench.failures("checks 12 failed 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "search: code 7 after 9 cycles\nFAIL: time-out\n",
    "checks 160 failed\n",
    "checks 160 failed two\n",
    "checks 0 failed 0\n",
    "checks 10 failed 0\nchecks 10 failed 0\n",
])
def test_failures_rejects_a_missing_or_garbled_summary(text):
    with pytest.raises(BenchError):
        logic_bench.failures(text)


def test_unknown_outputs_from_a_known_log():
    assert logic_bench.unknown_outputs(RESET_LOG) == 3


@pytest.mark.parametrize("text", [
    "",
    "unknown at 0.751 us (power-up): 2 bits\n",
    "unknown bits 3 over 0 samples\n",
    "unknown bits x over 46 samples\n",
    "unknown bits 0 over 46 samples\nunknown bits 0 over 46 samples\n",
])
def test_unknown_outputs_rejects_a_missing_or_garbled_count(text):
    with pytest.raises(BenchError):
        logic_bench.unknown_outputs(text)


def test_netlist_becomes_verilog(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(CELLS)
    verilog = tmp_path / "netlist.v"
    assert logic_bench.netlist_verilog(spice, verilog) == 1
    text = verilog.read_text()
    assert "output wire [3:0] CODE" in text
    assert "wire running;" in text
    assert "sg13g2_inv_1 X0 (.Y(CODE[0]), .A(running));" in text


def test_netlist_with_other_pins_is_refused(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(CELLS.replace(" CODE_3 VDD", " VDD"))
    with pytest.raises(BenchError):
        logic_bench.netlist_verilog(spice, tmp_path / "netlist.v")


def test_netlist_without_the_logic_is_refused(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(CELLS.split(".subckt bacsub_ctrl")[0])
    with pytest.raises(BenchError):
        logic_bench.netlist_verilog(spice, tmp_path / "netlist.v")


def test_stop_leakage_sits_half_a_unit_below_its_code():
    for stop in (1, 7, 14, logic_bench.NO_FLIP):
        leakage = logic_bench.STACKS * logic_bench.stack_leakage(stop) + logic_bench.I_CLAMP_OFF
        bank = logic_bench.I_BANK_OFF + (stop - 0.5) * logic_bench.I_UNIT
        assert leakage == pytest.approx(bank)
    assert logic_bench.stack_leakage(0) == 0.0
