"""Readers for the Liberty tables and the flow's reports."""

import json
import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def block(text, head):
    """The text inside the braces that follow the first match of head."""
    match = re.search(head, text)
    if not match:
        raise ReportError(f"no {head!r}")
    start = text.index("{", match.end() - 1)
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start + 1:position]
    raise ReportError(f"{head!r}: unbalanced braces")


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(cell_text, name):
    """(index_1, index_2, rows) of a cell's first NLDM table called name."""
    text = block(cell_text, rf"\b{name}\s*\(\s*\w+\s*\)\s*\{{")
    parts = {}
    for key in ("index_1", "index_2", "values"):
        match = re.search(rf"\b{key}\s*\((.*?)\)\s*;", text, re.S)
        if not match:
            raise ReportError(f"{name}: no {key}")
        parts[key] = numbers(match[1])
    first, second, values = parts["index_1"], parts["index_2"], parts["values"]
    if len(values) != len(first) * len(second) or len(first) < 2 or len(second) < 2:
        raise ReportError(f"{name}: {len(values)} values for a {len(first)} x {len(second)} table")
    rows = [values[k * len(second):(k + 1) * len(second)] for k in range(len(first))]
    return first, second, rows


def lookup(nldm, slew, load):
    """Bilinear interpolation, extrapolated from the edge cells, as timers do."""
    first, second, rows = nldm

    def bracket(axis, value):
        k = max(1, min(len(axis) - 1, next((j for j, x in enumerate(axis) if x >= value), len(axis) - 1)))
        return k - 1, k, (value - axis[k - 1]) / (axis[k] - axis[k - 1])

    i0, i1, u = bracket(first, slew)
    j0, j1, v = bracket(second, load)
    low = rows[i0][j0] + (rows[i0][j1] - rows[i0][j0]) * v
    high = rows[i1][j0] + (rows[i1][j1] - rows[i1][j0]) * v
    return low + (high - low) * u


def inverter_fo4(liberty_text, cell, fanout=4, passes=20):
    """Mean of rise and fall delay (ns) of an inverter chain, each stage loading fanout copies.

    The input slews are iterated until each stage sees the previous stage's output.
    """
    text = block(liberty_text, rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{")
    match = re.search(r"\bpin\s*\(\s*\"?A\"?\s*\)\s*\{[^{}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)", text)
    if not match:
        raise ReportError(f"{cell}: no capacitance on pin A")
    load = fanout * float(match[1])
    tables = {name: table(text, name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rising = falling = 0.1
    for _ in range(passes):
        rising, falling = (lookup(tables["rise_transition"], falling, load),
                           lookup(tables["fall_transition"], rising, load))
    delay = (lookup(tables["cell_rise"], falling, load) + lookup(tables["cell_fall"], rising, load)) / 2
    if not delay > 0:
        raise ReportError(f"{cell}: delay {delay}")
    return delay


def metric(metrics_path, key):
    """One number from a flow's metrics file."""
    try:
        data = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    if key not in data:
        raise ReportError(f"{metrics_path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{metrics_path}: {key} = {value!r}")
    return value


def derate_pct(sdc_path):
    """The smaller of the early and late derates that cover both cells and nets, in percent."""
    early, late = [], []
    for line in read_text(sdc_path).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(word in ("-cell_check", "-clock", "-data") for word in words) or len(words) < 3:
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"{sdc_path}: {line.strip()}") from None
        kinds = {word for word in words if word in ("-cell_delay", "-net_delay")} or {"-cell_delay", "-net_delay"}
        if "-early" in words:
            early.append((kinds, 1 - factor))
        if "-late" in words:
            late.append((kinds, factor - 1))
    found = []
    for side, entries in (("early", early), ("late", late)):
        for kind in ("-cell_delay", "-net_delay"):
            margins = [margin for kinds, margin in entries if kind in kinds]
            if not margins:
                raise ReportError(f"{sdc_path}: no {side} derate on {kind[1:]}s")
            found.append(margins[-1])
    return 100 * min(found)
