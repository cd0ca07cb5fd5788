"""bacsub_ctrl synthesized netlist"""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bacsub_ctrl.sv"
NETLIST = ROOT / "build" / "rtl" / "bacsub_ctrl.sp"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def subcircuits(text):
    """Map each .subckt name to its pin list."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*)$", text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    return pins


def instances(text):
    """Return (name, nets, cell) for every X line inside the subcircuit."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def rtl_ports(source):
    """Flat port names of the RTL module in declaration order, bus bits LSB first."""
    header = re.search(r"module\s+bacsub_ctrl\s*\((.*?)\);", source, re.DOTALL).group(1)
    ports = []
    for match in re.finditer(r"(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        msb, name = match.groups()
        ports += [name] if msb is None else [f"{name}_{bit}" for bit in range(int(msb) + 1)]
    return ports


def check_cells(text, kit):
    """Every instance is a kit sg13g2 cell with its pins in the kit's order and count."""
    cells = instances(text)
    if not cells:
        raise AssertionError("no cell instances")
    for name, nets, cell in cells:
        if not cell.startswith("sg13g2_") or cell not in kit:
            raise AssertionError(f"{name}: {cell} is not a kit stdcell")
        if len(nets) != len(kit[cell]):
            raise AssertionError(f"{name}: {len(nets)} nets for {len(kit[cell])} pins of {cell}")
        if nets[-2:] != ["VDD", "VSS"]:
            raise AssertionError(f"{name}: supplies are {nets[-2:]}")


def loads_of(text, kit, net):
    """(instance, cell, pin) for every cell pin on the net."""
    loads = []
    for name, nets, cell in instances(text):
        for pin, connected in zip(kit[cell], nets):
            if connected == net:
                loads.append((name, cell, pin))
    return loads


def output_of(text, kit, instance):
    for name, nets, cell in instances(text):
        if name == instance:
            return dict(zip(kit[cell], nets))["Q"]
    raise AssertionError(f"no instance {instance}")


def check_single_sample(text, kit, net="REP_Q"):
    """The net reaches the D pin of one register's master latch (open while GATE_N is low)
    and no other pin, and that latch's output reaches only its slave latch's D."""
    loads = loads_of(text, kit, net)
    if len(loads) != 1:
        raise AssertionError(f"{net} reaches {loads}")
    name, cell, pin = loads[0]
    if pin != "D" or "GATE_N" not in kit[cell]:
        raise AssertionError(f"{net} reaches pin {pin} of {cell} ({name}), not a master latch's D")
    master = output_of(text, kit, name)
    slaves = [load for load in loads_of(text, kit, master) if load[0] != name]
    if len(slaves) != 1 or slaves[0][2] != "D" or "GATE" not in kit[slaves[0][1]]:
        raise AssertionError(f"the master latch {name} drives {slaves}, not one slave latch's D")
    return name


@pytest.fixture(scope="module")
def kit():
    if not KIT_CELLS.exists():
        pytest.fail(f"kit stdcell SPICE not found: {KIT_CELLS}")
    return subcircuits(KIT_CELLS.read_text())


@pytest.fixture(scope="module")
def netlist(logic_build):
    return NETLIST.read_text()


def test_ports_in_rtl_order(netlist):
    ports = rtl_ports(RTL.read_text())
    assert len(ports) == 19
    assert ports[:8] == ["CLK", "RST_N", "EN", "WE", "CAL", "REP_Q", "RD_NEXT", "WR_NEXT"]
    assert subcircuits(netlist)["bacsub_ctrl"] == ports + ["VDD", "VSS"]


def test_only_kit_cells(netlist, kit):
    check_cells(netlist, kit)
    print(f"{len(instances(netlist))} kit cells")


def test_only_wire_loads_besides_cells(netlist):
    body = netlist.split(".SUBCKT", 1)[1].splitlines()[1:]
    others = [line for line in body if line and line[0] not in "*Xx." ]
    assert others, "no wire loads"
    for line in others:
        name, net, ground, value = line.split()
        assert name == f"Cwire_{net}" and ground == "VSS"
        assert 0 < float(value) < 100e-15


def test_replica_output_enters_one_register(netlist, kit):
    master = check_single_sample(netlist, kit)
    print(f"REP_Q drives the D pin of {master} only")


def test_register_count_stays_small(netlist, kit):
    cells = [cell for _, _, cell in instances(netlist)]
    masters = [cell for cell in cells if "GATE_N" in kit[cell]]
    slaves = [cell for cell in cells if "GATE" in kit[cell]]
    flops = [cell for cell in cells if "CLK" in kit[cell]]
    print(f"{len(masters)} registers of two latches, {len(flops)} flops")
    assert not flops
    assert len(slaves) == len(masters)
    # 12 registers of state, the four of prev, where a flip backs the code off to, and
    # armed, start or running ahead of the first step
    assert 8 <= len(masters) <= 17


# Cells with three or more PMOS in series, four NMOS, or a MUX: flow/synth.tcl keeps them out
SLOW_CELLS = re.compile(r"sg13g2_(nor3|nor4|or3|or4|nand4|and4|a221oi|mux)")


def test_no_slow_cells(netlist):
    slow = [(name, cell) for name, _, cell in instances(netlist) if SLOW_CELLS.match(cell)]
    assert not slow, slow


def test_slow_cell_check_catches_one():
    text = "X1 n1 a b c VDD VSS sg13g2_nor3_1\n"
    assert [cell for _, _, cell in instances(text) if SLOW_CELLS.match(cell)] == ["sg13g2_nor3_1"]


def test_checks_reject_a_second_load(kit):
    text = ("X1 master REP_Q CLK RST_N VDD VSS sg13g2_dllrq_1\n"
            "X2 rep_sample master CLK RST_N VDD VSS sg13g2_dlhrq_1\n"
            "X3 n1 REP_Q rep_sample VDD VSS sg13g2_nand2_1\n")
    with pytest.raises(AssertionError):
        check_single_sample(text, kit)


def test_checks_reject_a_gate_load(kit):
    text = "X1 n1 REP_Q VDD VSS sg13g2_inv_1\n"
    with pytest.raises(AssertionError):
        check_single_sample(text, kit)


def test_checks_reject_a_reset_pin_load(kit):
    text = "X1 q n1 CLK REP_Q VDD VSS sg13g2_dllrq_1\n"
    with pytest.raises(AssertionError):
        check_single_sample(text, kit)


def test_checks_accept_one_register(kit):
    text = ("X1 master REP_Q CLK RST_N VDD VSS sg13g2_dllrq_1\n"
            "X2 rep_sample master CLK RST_N VDD VSS sg13g2_dlhrq_1\n")
    assert check_single_sample(text, kit) == "X1"


def test_checks_reject_a_lone_latch_or_a_tapped_master(kit):
    for text in ("X1 master REP_Q CLK RST_N VDD VSS sg13g2_dllrq_1\n",
                 "X1 q REP_Q CLK RST_N VDD VSS sg13g2_dlhrq_1\n",
                 "X1 master REP_Q CLK RST_N VDD VSS sg13g2_dllrq_1\n"
                 "X2 rep_sample master CLK RST_N VDD VSS sg13g2_dlhrq_1\n"
                 "X3 n1 master VDD VSS sg13g2_inv_1\n"):
        with pytest.raises(AssertionError):
            check_single_sample(text, kit)


def test_checks_reject_foreign_or_garbled_cells(kit):
    for text in ("X1 n1 n2 VDD VSS inv_generic\n",
                 "X1 n1 VDD VSS sg13g2_inv_1\n",
                 "X1 n1 n2 VSS VDD sg13g2_inv_1\n",
                 ""):
        with pytest.raises(AssertionError):
            check_cells(text, kit)
