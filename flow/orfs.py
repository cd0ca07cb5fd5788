#!/usr/bin/env python3
"""bacsub_ctrl through the stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from orfs_reports import ReportError, derate_pct, inverter_fo4, metric, read_text  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PLATFORM = "ihp-sg13g2"
DESIGN = "bacsub_ctrl"
SLOW_LIBERTY = FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
CYCLE_NS = 1000.0
CELL = "sg13g2_inv_1"
STAGES = 6
FANOUT = 4


class FlowError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "bacsub.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    raise FlowError(f"no corner {name} in signoff/bacsub.limits.toml")


def cells():
    """The cells' netlist: signoff's copy under a bench, else the kit's own."""
    netlist = os.environ.get("SIGNOFF_NETLIST") or PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\s", read_text(netlist)):
        raise FlowError(f"{netlist}: no {CELL}")
    return netlist


def fo4_deck(process, vdd, temp, edge_ns):
    """An inverter chain, each stage loaded by FANOUT copies, timed at its fourth stage."""
    lines = [
        f"* {CELL} FO{FANOUT} chain, {process} {vdd} V {temp} C",
        f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
        f".include {cells()}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option method=gear reltol=1e-4",
        "VDD vdd 0 {vdd}",
        f"VIN n0 0 PULSE(0 {{vdd}} {edge_ns * 10}n {edge_ns}n {edge_ns}n {edge_ns * 30}n {edge_ns * 60}n)",
    ]
    for stage in range(1, STAGES + 1):
        lines.append(f"X{stage} n{stage} n{stage - 1} vdd 0 {CELL}")
        lines += [f"X{stage}L{k} dummy{stage}_{k} n{stage} vdd 0 {CELL}" for k in range(FANOUT - 1)]
    lines += [
        f".tran {edge_ns / 200}n {edge_ns * 75}n",
        ".meas tran fall_ns trig v(n3) val={vdd/2} rise=1 targ v(n4) val={vdd/2} fall=1",
        ".meas tran rise_ns trig v(n3) val={vdd/2} fall=1 targ v(n4) val={vdd/2} rise=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_fo4(run, name, process, vdd, temp, edge_ns):
    """Mean FO4 delay (ns) of the kit's inverter in ngspice."""
    deck = run / f"{name}.sp"
    deck.write_text(fo4_deck(process, vdd, temp, edge_ns))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(run)})
    (run / f"{name}.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^(fall_ns|rise_ns)\s*=\s*([-+0-9.eE]+)", done.stdout))
    if done.returncode != 0 or len(found) != 2:
        raise FlowError(f"ngspice {name}: no delay (exit {done.returncode}); see {run / name}.log")
    return 1e9 * (float(found["fall_ns"]) + float(found["rise_ns"])) / 2


def clock_period(run):
    """The Liberty period that matches the macro's 1 us cycle at ss_cold, 0.45 V."""
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))

    # Simulate the chain at the slowest corner of the macro
    slow = corner("ss_cold")
    simulated = simulate_fo4(run, "fo4_ss_cold", slow["process"], slow["vdd"], slow["temp"], 100)

    # Read the same chain from the slow Liberty
    liberty_text = read_text(SLOW_LIBERTY)
    characterised = inverter_fo4(liberty_text, CELL, FANOUT)

    # Simulate it at the Liberty's own conditions too, as a check of the Liberty against the kit's netlist
    voltage = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", liberty_text)[1])
    temperature = float(re.search(r"nom_temperature\s*:\s*(-?[0-9.]+)", liberty_text)[1])
    check = simulate_fo4(run, "fo4_liberty", "ss", voltage, temperature, 0.1)

    ratio = simulated / characterised
    period = round(CYCLE_NS / ratio, 3)
    say(f"period: {CELL} FO{FANOUT} {simulated:.2f} ns at ss_cold {slow['vdd']} V {slow['temp']} C, "
        f"{characterised * 1000:.1f} ps in {SLOW_LIBERTY.name}")
    say(f"period: the kit's netlist gives {check * 1000:.1f} ps at ss {voltage} V {temperature:g} C")
    say(f"period: ratio {ratio:.1f}, so the 1 us cycle maps to a Liberty period of {period:.3f} ns")
    return period


def run_flow(run, period):
    """ORFS from RTL to the final report, in the run folder."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)
    environment = {**os.environ, "BACSUB_ROOT": str(ROOT), "BACSUB_PERIOD_NS": f"{period}",
                   "ABC_CLOCK_PERIOD_IN_PS": f"{period * 1000:.0f}", "FLOW_HOME": str(FLOW_HOME)}
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={run}", "NUM_CORES=2"]
    say(f"flow: {' '.join(command)} (log {run / 'flow.log'})")
    with open(run / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = (run / "flow.log").read_text().splitlines()[-15:]
        raise FlowError("the flow stopped:\n" + "\n".join(tail))


def figures(run):
    """Violations, slack at each corner and derate, from the flow's final reports."""
    logs = run / "logs" / PLATFORM / DESIGN / "base"
    results = run / "results" / PLATFORM / DESIGN / "base"
    final = logs / "6_report.json"
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = metric(final, "finish__antenna__violating__nets")
    unrouted = metric(final, "finish__route__net__unrouted")
    say(f"flow: {drc} DRC errors after detailed routing, {antenna} antenna nets, {unrouted} unrouted nets")
    slack = {}
    for name in ("slow", "fast"):
        setup = metric(final, f"finish__timing__setup__ws__corner:{name}")
        hold = metric(final, f"finish__timing__hold__ws__corner:{name}")
        say(f"flow: {name} corner worst setup slack {setup:.4f} ns, hold {hold:.4f} ns")
        slack[name] = min(setup, hold)
    return {
        "violations": int(drc + antenna + unrouted),
        "slack_slow_ns": round(slack["slow"], 4),
        "slack_fast_ns": round(slack["fast"], 4),
        "derate_pct": round(derate_pct(results / "6_final.sdc"), 3),
    }


def main():
    start = time.monotonic()
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        period = clock_period(run)
        run_flow(run, period)
        found = figures(run)
    except (FlowError, ReportError, OSError) as error:
        say(f"flow: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    say(f"flow: done in {(time.monotonic() - start) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
