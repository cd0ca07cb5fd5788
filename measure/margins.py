#!/usr/bin/env python3
"""Sensing margins of the margin bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from az_settle import WaveformError, read_waveform, value_at  # noqa: E402
from crossings import STOPPED, read_figures, read_text  # noqa: E402

FIGURES = ["v_trip_mv", "margin0_mv", "margin1_mv"]
WAVEFORMS = {"one": "margin_one.txt", "zero": "margin_zero.txt"}
REQUIRED = ["time", "vdd", "q0", "rwl0", "rwl127", "xcol0.rbl"]
MINIMUM_POINTS = 50
# the bench takes each read's level 5 ns before the capture edge at 2 us
LEVEL_TIME = 1995e-9
# printed and waveform margins must agree this closely (mV)
AGREEMENT = 0.05


class MarginError(Exception):
    pass


def printed(folder):
    """v_trip_mv, margin0_mv and margin1_mv as the run printed them, once each."""
    log = folder / "run.log"
    if not log.is_file():
        raise MarginError(f"{folder}: no run.log")
    try:
        text = read_text(log)
        figures = read_figures(text, str(log))
    except ValueError as error:
        raise MarginError(str(error)) from None
    lowered = text.lower()
    for marker in STOPPED:
        if marker in lowered:
            raise MarginError(f"{log}: ngspice stopped ({marker})")
    found = {}
    for name, value in figures:
        if name in FIGURES:
            if name in found:
                raise MarginError(f"{log}: {name} printed twice")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MarginError(f"{log}: no {', '.join(missing)}")
    if not all(np.isfinite(list(found.values()))):
        raise MarginError(f"{log}: a margin figure is not finite")
    return found


def read_levels(folder):
    """RBL of the '1' and the '0' read at the bench's level time (V), or None without waveforms."""
    paths = {read: folder / name for read, name in WAVEFORMS.items()}
    present = [path.is_file() for path in paths.values()]
    if not any(present):
        return None
    if not all(present):
        missing = [path.name for path in paths.values() if not path.is_file()]
        raise MarginError(f"{folder}: {', '.join(missing)} missing")
    levels = {}
    for read, path in paths.items():
        try:
            wave = read_waveform(str(path), REQUIRED, MINIMUM_POINTS)
        except WaveformError as error:
            raise MarginError(str(error)) from None
        if wave["time"][-1] < LEVEL_TIME:
            raise MarginError(f"{path}: ends at {wave['time'][-1] * 1e9:.0f} ns, before the level time")
        levels[read] = value_at(wave["time"], wave["xcol0.rbl"], LEVEL_TIME)
    return levels


def run_margins(folder):
    """Margins of one run (mV) and where they came from."""
    figures = printed(folder)
    levels = read_levels(folder)
    if levels is None:
        return figures["margin0_mv"], figures["margin1_mv"], "printed"

    # both reads against the printed trip; the margin is positive on the right side
    trip = figures["v_trip_mv"]
    margin0 = trip - 1e3 * levels["zero"]
    margin1 = 1e3 * levels["one"] - trip
    for name, value in [("margin0_mv", margin0), ("margin1_mv", margin1)]:
        if abs(value - figures[name]) > AGREEMENT:
            raise MarginError(f"{folder}: {name} is {value:.3f} from the waveforms, "
                              f"{figures[name]:.3f} in run.log")
    return margin0, margin1, "waveforms"


def run_folders(arguments):
    """Run folders named on the command line; a folder of run folders gives all of them."""
    folders = []
    for argument in arguments:
        path = Path(argument)
        if (path / "run.log").is_file():
            folders.append(path)
        elif path.is_dir():
            inside = sorted((child for child in path.iterdir() if child.is_dir()), key=sample_order)
            if not inside:
                raise MarginError(f"{path}: no run folder")
            folders += inside
        else:
            raise MarginError(f"{path}: missing")
    return folders


def sample_order(path):
    """Order run folders by corner, then by seed number."""
    stem, _, seed = path.name.rpartition("_sample_")
    return (stem, int(seed)) if stem and seed.isdigit() else (path.name, -1)


def measure(arguments, expect=None):
    """Margins of every run as (name, margin0, margin1, source), and the worst of each."""
    folders = run_folders(arguments)
    if not folders:
        raise MarginError("no margin run")
    if expect is not None and len(folders) != expect:
        raise MarginError(f"{len(folders)} runs, {expect} expected")
    records = [(folder.name,) + run_margins(folder) for folder in folders]
    worst0 = min(records, key=lambda record: record[1])
    worst1 = min(records, key=lambda record: record[2])
    return records, worst0, worst1


def main():
    parser = argparse.ArgumentParser(description="Sensing margins of margin bench runs")
    parser.add_argument("folders", nargs="+", help="run folders, or folders that hold them")
    parser.add_argument("--expect", type=int, help="number of runs there must be")
    options = parser.parse_args()
    try:
        records, worst0, worst1 = measure(options.folders, options.expect)
    except MarginError as reason:
        print(f"margins.py: {reason}", file=sys.stderr)
        return 1

    for name, margin0, margin1, source in records:
        print(f"{name}: '0' margin {margin0:.2f} mV, '1' margin {margin1:.2f} mV ({source})")
    print(f"margins.py: worst '0' at {worst0[0]}, worst '1' at {worst1[0]} of {len(records)} runs",
          file=sys.stderr)
    print(f"margin0_mv = {worst0[1]:.2f}")
    print(f"margin1_mv = {worst1[2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
