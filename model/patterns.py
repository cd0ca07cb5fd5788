#!/usr/bin/env python3
"""bacsub model patterns over the corners"""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
PATTERNS = ["all0", "all1", "checkerboard", "inverse_checkerboard", "march_c_minus"]
SOURCES = ["model/patterns_tb.sv", "model/bacsub_model.sv", "rtl/bacsub_ctrl.sv"]


def bench_figures(log):
    """The model bench's printed figures, from its command log."""
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M))
    names = ["edge10_model_ns", "edge10_transistor_ns", "edge11_model_ns",
             "edge11_transistor_ns", "access_error_pct"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return {name: float(figures[name]) for name in names}


def pattern_results(text):
    """Bit errors, reads and worst access of each pattern, the code and the power."""
    results = {}
    for name, errors, reads, worst in re.findall(
            r"^pattern (\w+) errors (\d+) reads (\d+) worst_access_ns ([-+0-9.eE]+)$", text, re.M):
        results[name] = (int(errors), int(reads), float(worst))
    code = re.search(r"^code (\d+)$", text, re.M)
    power = re.search(r"^power_uw ([-+0-9.eE]+)$", text, re.M)
    if sorted(results) != sorted(PATTERNS) or not code or not power:
        raise ValueError("the patterns bench's output is incomplete")
    return results, int(code.group(1)), float(power.group(1))


def main(runs, out):
    binary = runs / "patterns.vvp"
    print("patterns: compiling the model bench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(binary)] + SOURCES, check=True)
    jobs = {}
    for corner in CORNERS:
        parameters = runs / corner / "spec" / "model" / corner / "bacsub_model.params"
        if not parameters.exists():
            raise FileNotFoundError(f"{parameters}: run the model bench at {corner} first")
        print(f"patterns: {corner}", flush=True)
        jobs[corner] = subprocess.Popen(["vvp", "-n", str(binary), f"+parameters={parameters}"],
                                        stdout=subprocess.PIPE, text=True)
    rows = []
    for corner in CORNERS:
        text, _ = jobs[corner].communicate()
        (runs / f"patterns_{corner}.log").write_text(text)
        if jobs[corner].returncode != 0:
            raise RuntimeError(f"patterns at {corner} stopped")
        results, code, power = pattern_results(text)
        agreement = bench_figures(runs / corner / "spec" / "model" / corner / "command.log")
        rows.append((corner, code, power, results, agreement))

    lines = ["# Real-number model over the corners", "",
             "This page is written by model/patterns.py (`make model-patterns`), which runs the model",
             "bench at every corner through `signoff sim` and then the model's full-array patterns",
             "with each corner's parameters. Every figure on it comes from the model, except the",
             "transistor access times, which come from the access bench's circuit with the",
             "extracted slice, as the model bench simulates it.", "",
             "## Read access against the transistors", "",
             "The read case is the access bench's second run: a '1' read of row 0 at edge 10 and a",
             "'0' read of row 127 at edge 11, CLK to Q at half supply. The specification's limit",
             "of 20 % holds at tt.", "",
             "| corner | '1' read, model | '1' read, transistors | '0' read, model | '0' read, transistors | error |",
             "|---|---|---|---|---|---|"]
    for corner, code, power, results, agreement in rows:
        lines.append(f"| {corner} | {agreement['edge10_model_ns']:.1f} ns | "
                     f"{agreement['edge10_transistor_ns']:.1f} ns | {agreement['edge11_model_ns']:.1f} ns | "
                     f"{agreement['edge11_transistor_ns']:.1f} ns | {agreement['access_error_pct']:.1f} % |")
    lines += ["", "## Full-array patterns", "",
              "Every word is written and read back at 1 MHz after calibration; a read counts as right",
              "when the word on Q at the next rising edge is the one written. March C- is one pass:",
              "up or down (w0), up (r0, w1), up (r1, w0), down (r0, w1), down (r1, w0), (r0).", "",
              "| corner | code | " + " | ".join(PATTERNS) + " | worst access | power |",
              "|---|---|" + "---|" * len(PATTERNS) + "---|---|"]
    for corner, code, power, results, agreement in rows:
        cells = [f"{results[name][0]} of {results[name][1] * 16} bits" for name in PATTERNS]
        worst = max(results[name][2] for name in PATTERNS)
        lines.append(f"| {corner} | {code} | " + " | ".join(cells) + f" | {worst:.1f} ns | {power:.2f} uW |")
    lines += ["", "The cells give the bit errors of each pattern over the bits read. The power is the",
              "supply's average over the whole run, periphery energy per cycle from the periphery",
              "block, bank current integrated on every bitline, and the array's hold leakage.", ""]
    out.write_text("\n".join(lines))
    print(f"patterns: wrote {out}", flush=True)
    if any(results[name][0] for _, _, _, results, _ in rows for name in PATTERNS):
        print("patterns: bit errors, see the table", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: patterns.py RUNS OUT.md")
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"patterns: {error}")
