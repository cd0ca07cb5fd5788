#!/usr/bin/env python3
"""bacsub logic bench and reset test"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import TABLES, write_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "bacsub_model.sv"
RTL = ROOT / "rtl" / "bacsub_ctrl.sv"
LOGIC_TB = ROOT / "model" / "logic_tb.sv"
RESET_TB = ROOT / "model" / "reset_tb.sv"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
TOP = "bacsub_ctrl"
INPUTS = ["CLK", "RST_N", "EN", "WE", "CAL", "REP_Q"]
OUTPUTS = ["RD_NEXT", "WR_NEXT", "AZ", "PARK", "CAL_DONE"]
BUSES = {"CMPB_R": 4, "CODE": 4}
SUPPLIES = ["VDD", "VSS"]

# Idealized block figures: binary code units, flat currents away from the rails
VDD = 0.45
POINTS = 46
KNEE = 0.05
I_UNIT = 2e-9
I_BANK_OFF = 20e-12
I_CLAMP_OFF = 5e-12
I_STACK1 = 5e-12
STACKS = 127
NO_FLIP = 16

# Stop codes of the searches, and the one whose run also carries the access cases
STOPS = [0, 1, 7, 14, NO_FLIP]
FULL_STOP = 7

CHECKS = re.compile(r"^checks (\d+) failed (\d+)$", re.M)
UNKNOWN = re.compile(r"^unknown bits (\d+) over (\d+) samples$", re.M)


class BenchError(Exception):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def sink(current):
    return [current * min(1.0, n * VDD / (POINTS - 1) / KNEE) for n in range(POINTS)]


def source(current):
    return [current * min(1.0, (POINTS - 1 - n) * VDD / (POINTS - 1) / KNEE) for n in range(POINTS)]


def stack_leakage(stop):
    """Leakage of one replica stack that puts the flip half a unit below code `stop`.
    Stop 0 needs no stack leakage (the off bank outweighs the clamp); NO_FLIP lies half
    a unit above code 15."""
    if stop == 0:
        return 0.0
    return (I_BANK_OFF - I_CLAMP_OFF + (stop - 0.5) * I_UNIT) / STACKS


def ideal_parameters(path, stop):
    tables = {
        "i_read0": sink(1e-6),
        "i_read1": sink(I_STACK1),
        "i_stack0": sink(stack_leakage(stop)),
        "i_stack1": sink(I_STACK1),
        "i_margin": source(280e-9),
        "i_bank_off": source(I_BANK_OFF),
        "i_clamp_on": sink(2e-6),
        "i_clamp_off": sink(I_CLAMP_OFF),
    }
    for bit in range(4):
        tables[f"i_unit{bit}"] = source(I_BANK_OFF + 2**bit * I_UNIT)
    assert sorted(tables) == sorted(TABLES)
    slopes = [0.02, 0.06, 0.2, 0.6, 2, 6, 20, 60]
    rise = [245.0, 148.0, 87.0, 54.0, 31.0, 19.0, 11.6, 8.0]
    fall = [168.0, 118.0, 76.0, 49.0, 28.0, 16.0, 9.2, 5.7]
    scalars = {
        "c_rbl": 111e-15, "c_rblr": 1.175e-12, "v_trip": 0.165, "v_trip_replica": 0.165,
        "t_write": 4.0, "i_az_offset": 0.0,
        "t_rwl_on": 41.0, "t_rwl_off": 34.0, "t_bank_on": 27.0, "t_bank_off": 29.0,
        "t_wwl_on": 32.0, "t_wwl_off": 35.0, "t_clamp_on": 18.5, "t_clamp_off": 15.6,
        "e_read_periph": 1.95e-12, "e_write_periph": 2.16e-12, "e_idle_periph": 1.99e-12,
        "p_static": 1.31e-6,
    }
    write_parameters(path, VDD, tables, scalars, slopes, rise, fall)


def spice_pins():
    pins = INPUTS + OUTPUTS
    for bus, width in BUSES.items():
        pins += [f"{bus}_{bit}" for bit in range(width)]
    return pins + SUPPLIES


def subcircuits(text):
    """Pins and body lines of every subcircuit of a SPICE netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def verilog_net(net):
    bus, _, bit = net.rpartition("_")
    if bus in BUSES and bit.isdigit():
        return f"{bus}[{bit}]"
    return net if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net) else f"\\{net} "


def netlist_verilog(spice, path):
    """The logic's stdcell netlist, read from the SPICE that signoff hands the bench, as
    Verilog on the kit's cell models, with the RTL's ports."""
    cells = subcircuits(Path(spice).read_text())
    if TOP not in cells:
        raise BenchError(f"{spice}: no subcircuit {TOP}")
    pins, body = cells[TOP]
    if pins != spice_pins():
        raise BenchError(f"{spice}: {TOP} pins {' '.join(pins)} differ from the RTL's ports")
    ports = [f"    input  wire {name}" for name in INPUTS]
    ports += [f"    output wire {name}" for name in OUTPUTS]
    ports += [f"    output wire [{width - 1}:0] {bus}" for bus, width in BUSES.items()]
    nets, instances = set(), []
    for words in body:
        if words[0][0].upper() != "X":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        cell, nodes = nodes[-1], nodes[:-1]
        if cell not in cells or len(cells[cell][0]) != len(nodes):
            raise BenchError(f"{spice}: instance {words[0]} of {cell} does not match its subcircuit")
        links = []
        for pin, node in zip(cells[cell][0], nodes):
            if pin in SUPPLIES:
                continue
            links.append(f".{pin}({verilog_net(node)})")
            if node not in spice_pins():
                nets.add(node)
        instances.append(f"    {cell} {words[0]} ({', '.join(links)});")
    if not instances:
        raise BenchError(f"{spice}: {TOP} holds no cell")
    text = [f"// {TOP} from its SPICE netlist", "", f"module {TOP} (", ",\n".join(ports), ");", ""]
    text += [f"    wire {verilog_net(net)};" for net in sorted(nets)] + [""] + instances
    text += ["", "endmodule", ""]
    path.write_text("\n".join(text))
    return len(instances)


def designs(folder):
    """The search logic as RTL, and as the stdcell netlist under judgement."""
    spice = os.environ.get("SIGNOFF_NETLIST")
    if not spice:
        raise BenchError("SIGNOFF_NETLIST is not set")
    models = [STDCELL / "sg13g2_stdcell.v", STDCELL / "sg13g2_udp.v"]
    if not all(model.exists() for model in models):
        raise BenchError(f"no stdcell Verilog models under {STDCELL}")
    netlist = folder / f"{TOP}_netlist.v"
    count = netlist_verilog(spice, netlist)
    log(f"{TOP} netlist: {count} cells")
    return {"rtl": [RTL], "netlist": [netlist] + models}


def compile_bench(run_dir, bench, design, logic):
    binary = run_dir / f"{bench.stem}_{design}.vvp"
    log(f"iverilog {bench.name} on the {design}")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(MODEL.parent), "-o", str(binary), str(bench), str(MODEL)]
                            + [str(s) for s in logic], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())
    return binary


def simulate(run_dir, binary, name, plusargs):
    log(f"vvp {name}")
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=run_dir,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        raise BenchError(f"{name} stopped, see {name}.log")
    return output


def failures(text):
    """Failed checks from a logic bench log, which must end in exactly one summary."""
    found = CHECKS.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} check summaries in the log")
    checks, failed = map(int, found[0])
    if checks == 0:
        raise BenchError("the bench ran no check")
    return failed


def unknown_outputs(text):
    """Unknown output bits from a reset test log, which must end in exactly one count."""
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} unknown-bit counts in the log")
    unknown, samples = map(int, found[0])
    if samples == 0:
        raise BenchError("the reset test took no sample")
    return unknown


def run_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def logic_bench(folder):
    total = 0
    for design, logic in designs(folder).items():
        binary = compile_bench(folder, LOGIC_TB, design, logic)
        for stop in STOPS:
            parameters = folder / f"stop{stop}.params"
            ideal_parameters(parameters, stop)
            name = f"{design}_stop{stop}"
            plusargs = [f"+parameters={parameters.name}", f"+stop={min(stop, 15)}"]
            if stop == FULL_STOP:
                plusargs.append("+full")
            text = simulate(folder, binary, name, plusargs)
            for line in text.splitlines():
                if line.startswith("FAIL") or re.search(r": code \d+ after", line):
                    log(f"{name}: {line}")
            failed = failures(text)
            log(f"{name}: {failed} failed checks")
            total += failed
    print(f"failures = {total}")


def reset_test(folder):
    parameters = folder / "reset.params"
    ideal_parameters(parameters, FULL_STOP)
    total = 0
    for design, logic in designs(folder).items():
        binary = compile_bench(folder, RESET_TB, design, logic)
        text = simulate(folder, binary, f"reset_{design}", [f"+parameters={parameters.name}"])
        for line in text.splitlines():
            if line.startswith("unknown"):
                log(f"{design}: {line}")
        total += unknown_outputs(text)
    print(f"unknown_outputs = {total}")


def main(argv):
    folder = run_dir()
    if argv == ["reset"]:
        reset_test(folder)
    elif not argv:
        logic_bench(folder)
    else:
        raise BenchError("usage: logic_bench.py [reset]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
