#!/usr/bin/env python3
"""bacsub model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
MODEL = ROOT / "model"
TABLES = ["i_read0", "i_read1", "i_stack0", "i_stack1", "i_margin", "i_unit0", "i_unit1",
          "i_unit2", "i_unit3", "i_bank_off", "i_clamp_on", "i_clamp_off"]
PERIPH = ["t_rwl_on", "t_rwl_off", "t_bank_on", "t_bank_off", "t_wwl_on", "t_wwl_off",
          "t_clamp_on", "t_clamp_off", "e_read_periph", "e_write_periph", "e_idle_periph"]
ROWS, BITS = 128, 16

# The access bench's read case: run 2 (row 0 and the other rows '1', row 127 '0'), reads at
# edges 10 and 11, nothing written; each setting must be found in the bench as written
CASE = {
    ".param bit0=0 bit127=0 bit_other=0": ".param bit0=1 bit127=0 bit_other=1",
    ".param write_edge=11 idle_edge=13 last_edge=15": ".param write_edge=40 idle_edge=12 last_edge=14",
    ".param d_start=8u": ".param d_start=7u",
}
CASE_READS = [(10, 1), (11, 0)]


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def figure(text, name):
    """The last 'name = number' of an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise BenchError(f"no {name} in the log")
    return float(found[-1])


def spice(run_dir, name, text):
    deck = run_dir / name
    deck.write_text(text)
    log(f"ngspice {name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True,
                            text=True, timeout=1500)
    output = result.stdout + result.stderr
    (run_dir / (deck.stem + ".log")).write_text(output)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", output, re.M | re.I):
        raise BenchError(f"{name} failed, see {deck.stem}.log")
    return output


def block_deck(name, header, netlist, vdd, **values):
    text = (MODEL / name).read_text()
    text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    text = text.replace("@ROOT@", str(ROOT)).replace("@VDD@", f"{vdd:g}")
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", f"{value:.6g}")
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise BenchError(f"{name}: a placeholder is left")
    return text


def currents(path, vdd):
    """The DC tables, one column each, on the uniform grid from VSS to VDD."""
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != TABLES:
        raise BenchError(f"{path.name}: columns {header[1:]}")
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path.name}: short or ragged")
    step = vdd / (len(rows) - 1)
    for n, row in enumerate(rows):
        if abs(row[0] - n * step) > step / 100:
            raise BenchError(f"{path.name}: sweep point {n} at {row[0]} V")
    return {name: [row[k + 1] for row in rows] for k, name in enumerate(TABLES)}


def sense_curves(text):
    """Sense delay (ns) against RBL slope (V/us), rising and falling."""
    rows = re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", text, re.M)
    if len(rows) != 8:
        raise BenchError(f"sense curves: {len(rows)} rows of 8")
    slopes = [float(r[0]) for r in rows]
    rise = [float(r[1]) for r in rows]
    fall = [float(r[2]) for r in rows]
    # At a slow edge Q can pass half supply a little before RBL reaches the first stage's
    # trip (a fraction of a mV at 0.02 V/us), so a delay may be slightly negative
    if any(abs(d) > 5000 for d in rise + fall):
        raise BenchError("sense curves: a delay beyond 5 us")
    return slopes, rise, fall


def interpolate(table, vdd, v):
    position = v / vdd * (len(table) - 1)
    n = min(int(position), len(table) - 2)
    return table[n] + (position - n) * (table[n + 1] - table[n])


def flip_offset(text, vdd):
    """Net current (A) at which the replica flips: midway between the last test current
    that left REP_Q low and the first that raised it, 1 nA apart from -8 to +8 nA."""
    flips = [figure(text, f"flip{k}") for k in range(17)]
    raised = [level > vdd / 2 for level in flips]
    if not any(raised) or all(raised):
        raise BenchError("replica: the flip lies outside the test currents")
    first = raised.index(True)
    if not all(raised[first:]):
        raise BenchError("replica: REP_Q is not monotonic in the test current")
    return (first - 8.5) * 1e-9


def write_parameters(path, vdd, tables, scalars, slopes, rise, fall):
    lines = [f"vdd {vdd:g}", f"points {len(tables['i_read0'])}"]
    for name in TABLES:
        lines.append(name + " " + " ".join(f"{x:.6e}" for x in tables[name]))
    lines.append(f"sense_rise {len(slopes)} " + " ".join(f"{s:g} {d:.4f}" for s, d in zip(slopes, rise)))
    lines.append(f"sense_fall {len(slopes)} " + " ".join(f"{s:g} {d:.4f}" for s, d in zip(slopes, fall)))
    for name, value in scalars.items():
        lines.append(f"{name} {value:.6e}")
    path.write_text("\n".join(lines) + "\n")


def transistor_case(header, netlist):
    """The access bench's circuit with the read case's settings and its own timing."""
    text = (ROOT / "benches" / "access.sp").read_text()
    body = text.split("\n", 1)[1].split("\n.control", 1)[0]
    for old, new in CASE.items():
        if body.count(old) != 1:
            raise BenchError(f"access bench: '{old}' not found once")
        body = body.replace(old, new)
    lines = ["bacsub model: the transistors' read case", f".include {header}",
             f".include {netlist}", body, ".control", "set num_threads=1",
             "save vdd clk cal_done q0 cap0", "tran 5n 13.05u 0 20n", "let half = 0.5*v(vdd)[0]",
             "meas tran done find v(cal_done) at=10.45u"]
    for edge, bit in CASE_READS:
        t_from = edge + 0.3
        direction = "rise" if bit else "fall"
        lines += [f"meas tran t_clk when v(clk)=$&half rise=1 from={t_from}u",
                  f"meas tran t_q when v(q0)=$&half {direction}=1 from={t_from}u",
                  f"let access{edge} = 1e9*(t_q - t_clk)",
                  f"meas tran got{edge} find v(cap0) at={edge + 1.99}u",
                  f"echo access{edge}_ns = $&access{edge}",
                  f"echo captured{edge}_v = $&got{edge}"]
    lines += ["echo done_v = $&done", ".endc", ".end", ""]
    return "\n".join(lines)


def model_case(run_dir, parameters):
    binary = run_dir / "read_case.vvp"
    sources = [MODEL / "read_case_tb.sv", MODEL / "bacsub_model.sv", ROOT / "rtl" / "bacsub_ctrl.sv"]
    log("iverilog read_case_tb.sv")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameters}"],
                            cwd=run_dir, capture_output=True, text=True, timeout=600)
    (run_dir / "read_case_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model stopped, see read_case_model.log")
    access = {}
    for edge, bit in CASE_READS:
        found = re.search(rf"^read edge {edge} bit {bit} access_ns ([-+0-9.eE]+)$", result.stdout, re.M)
        if not found:
            raise BenchError(f"the model gave no access for edge {edge}")
        access[edge] = float(found.group(1))
    errors = re.search(r"^errors (\d+)$", result.stdout, re.M)
    if not errors or int(errors.group(1)):
        raise BenchError("the model's read case reported errors")
    return access


def main():
    run_dir, header, netlist, vdd = environment()

    # Block figures
    text = spice(run_dir, "blocks.sp", block_deck("blocks.sp", header, netlist, vdd))
    tables = currents(run_dir / "currents.txt", vdd)
    v_trip = figure(text, "v_trip")
    scalars = {"c_rbl": figure(text, "c_rbl"), "c_rblr": figure(text, "c_rblr"),
               "v_trip": v_trip, "v_trip_replica": v_trip}
    log(f"C_RBL {scalars['c_rbl'] * 1e15:.1f} fF, trip {v_trip * 1e3:.1f} mV")

    text = spice(run_dir, "sense.sp", block_deck("sense.sp", header, netlist, vdd, vtrip=v_trip))
    slopes, rise, fall = sense_curves(text)
    scalars["t_write"] = figure(text, "t_write")
    i_hold = figure(text, "i_hold")

    leak = 119 * interpolate(tables["i_stack0"], vdd, v_trip)
    text = spice(run_dir, "replica.sp", block_deck("replica.sp", header, netlist, vdd, leak=leak))
    scalars["i_az_offset"] = flip_offset(text, vdd)
    log(f"replica flips {scalars['i_az_offset'] * 1e9:+.1f} nA from its leakage")

    text = spice(run_dir, "periph.sp", block_deck("periph.sp", header, netlist, vdd))
    if figure(text, "done") < vdd / 2:
        raise BenchError("periph.sp: CAL_DONE low at the first read")
    for name in PERIPH:
        scalars[name] = figure(text, name)
    scalars["p_static"] = vdd * i_hold * ROWS * BITS
    parameters = run_dir / "bacsub_model.params"
    write_parameters(parameters, vdd, tables, scalars, slopes, rise, fall)

    # The model's read case, then the transistors'
    model = model_case(run_dir, parameters)
    text = spice(run_dir, "read_case.sp", transistor_case(header, netlist))
    if figure(text, "done_v") < vdd / 2:
        raise BenchError("read_case.sp: CAL_DONE low at the first read")
    errors = []
    for edge, bit in CASE_READS:
        captured = figure(text, f"captured{edge}_v") > vdd / 2
        if captured != bool(bit):
            raise BenchError(f"read_case.sp: the capture flop missed the bit of edge {edge}")
        transistor = figure(text, f"access{edge}_ns")
        error = 100 * abs(model[edge] - transistor) / transistor
        errors.append(error)
        print(f"edge{edge}_model_ns = {model[edge]:.2f}")
        print(f"edge{edge}_transistor_ns = {transistor:.2f}")
    print(f"access_error_pct = {max(errors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
