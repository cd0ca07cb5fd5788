#!/usr/bin/env python3
"""Read access time"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from az_settle import WaveformError, crossings, read_waveform, value_at  # noqa: E402

PATTERN = "access_run*.txt"
WORDLINES = ["rwl0", "rwl127"]
REQUIRED = ["time", "vdd", "clk", "q0"] + WORDLINES
MINIMUM_POINTS = 50
# share of a period before the next edge at which the cycle's own wordline is looked at
LATE = 0.05
# Q must sit this close to a rail, as a share of the supply, where it is sampled
RAIL_FRACTION = 0.2


def rail_level(value, supply, what):
    """0 or 1 for a node near a rail; mid-rail is an error."""
    if RAIL_FRACTION * supply < value < (1 - RAIL_FRACTION) * supply:
        raise WaveformError(f"{what} is mid-rail ({value * 1e3:.0f} mV)")
    return int(value > supply / 2)


def reads(wave, name="table"):
    """Every read cycle of one table as a dict: edge index and time, row, bit, access (s or None)."""
    time = wave["time"]
    supply = float(np.median(wave["vdd"]))
    half = supply / 2

    # find the clock edges and the period
    edges = crossings(time, wave["clk"], half, True)
    if len(edges) < 2:
        raise WaveformError(f"{name}: fewer than two rising CLK edges")
    period = float(np.median(np.diff(edges)))

    found = []
    for index, start in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else None

        # a cycle that the table's end cuts can only be judged idle
        if end is None:
            if any(value_at(time, wave[line], time[-1]) > half for line in WORDLINES):
                raise WaveformError(f"{name}: the read at edge {index} is cut by the table's end")
            continue

        # classify the cycle by the wordline that is high just before its end
        look = end - LATE * period
        high = [line for line in WORDLINES if value_at(time, wave[line], look) > half]
        if len(high) > 1:
            raise WaveformError(f"{name}: {' and '.join(high)} are both high in the cycle of edge {index}")
        q = wave["q0"]
        moves = (crossings(time, q, half, True), crossings(time, q, half, False))
        inside = [times[(times > start) & (times <= end)] for times in moves]
        if not high:
            if len(inside[0]) or len(inside[1]):
                print(f"access.py: {name}: Q moves in the cycle of edge {index}, which reads no row",
                      file=sys.stderr)
            continue

        # judge the bit from Q at the cycle's start and at the capture edge
        row = high[0]
        before = rail_level(value_at(time, q, start), supply, f"{name}: Q at edge {index}")
        bit = rail_level(value_at(time, q, end), supply, f"{name}: Q at the edge after {index}")
        record = {"table": name, "edge": index, "edge_time": start, "row": row, "bit": bit, "access": None}
        if bit == before:
            if len(inside[0]) or len(inside[1]):
                print(f"access.py: {name}: Q glitches in the read at edge {index}", file=sys.stderr)
            found.append(record)
            continue

        # time the last crossing towards the new bit, after the read's own wordline rose
        settle = inside[0][-1] if bit else inside[1][-1]
        if len(inside[0]) + len(inside[1]) > 1:
            print(f"access.py: {name}: Q crosses half supply {len(inside[0]) + len(inside[1])} times "
                  f"in the read at edge {index}; the last crossing is timed", file=sys.stderr)
        rises = crossings(time, wave[row], half, True)
        rises = rises[(rises > start) & (rises < end)]
        if len(rises) and settle < rises[0]:
            raise WaveformError(f"{name}: Q moves at {settle * 1e6:.3f} us, before {row.upper()} rises "
                                f"at {rises[0] * 1e6:.3f} us in the read at edge {index}")
        record["access"] = settle - start
        found.append(record)
    return found


def measure(paths):
    """Every read of every table, and the worst access time (s)."""
    if not paths:
        raise WaveformError("no access waveform table")
    records = []
    for path in paths:
        wave = read_waveform(path, REQUIRED, MINIMUM_POINTS)
        records += reads(wave, os.path.basename(path))
    timed = [record["access"] for record in records if record["access"] is not None]
    if not timed:
        raise WaveformError("no read moves Q, so no access is timed")
    return records, max(timed)


def table_paths(arguments):
    """Tables named on the command line, or every table in the run folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not arguments:
        arguments = [folder]
    paths = []
    for argument in arguments:
        if os.path.isdir(argument):
            paths += sorted(glob.glob(os.path.join(argument, PATTERN)))
        else:
            paths.append(argument)
    return paths


def main():
    try:
        records, worst = measure(table_paths(sys.argv[1:]))
    except WaveformError as reason:
        print(f"access.py: {reason}", file=sys.stderr)
        return 1

    for record in records:
        what = "Q holds" if record["access"] is None else f"access {record['access'] * 1e9:.1f} ns"
        print(f"{record['table']}, edge {record['edge']} at {record['edge_time'] * 1e6:.3f} us: "
              f"{record['row'].upper()} reads '{record['bit']}', {what}")
    print(f"access_ns = {worst * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
