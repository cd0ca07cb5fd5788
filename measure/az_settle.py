"""Replica auto-zero settling against the static auto-zero level."""

import math
import os
import sys

import numpy as np

WAVEFORM = "calib_az.txt"
LEVELS = "calib_levels.txt"
CODES = 16
# settled when RBLR stays this close to the static level (V)
BAND = 2e-3
MINIMUM_POINTS = 20
# code lines must sit within this fraction of the supply from a rail
RAIL_FRACTION = 0.2
# share of a phase that sets the decay rate of a loop still outside the band
TAIL = 0.25
# the switch starts to open when AZ falls through this share of the supply
SWITCH_OPENS = 0.97

REQUIRED = ["time", "vdd", "clk", "cal_done", "az", "rblr"] + [f"cmpbr{bit}" for bit in range(4)]
LEVEL_COLUMNS = ["code", "az_level", "released_q"]


class WaveformError(Exception):
    pass


class NotSettling(Exception):
    pass


def column_name(name):
    """v(rblr) and rblr name the same column."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waveform(path, required=REQUIRED, minimum=MINIMUM_POINTS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as file:
        header = file.readline().split()
    names = [column_name(name) for name in header]
    if not names or names[0] != required[0]:
        raise WaveformError(f"{path}: no header starting with {required[0]}")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing[:4])}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != len(names) or data.shape[0] < minimum:
        raise WaveformError(f"{path}: expected {len(names)} columns and {minimum}+ rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {required[0]} does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_levels(path):
    """Static auto-zero level and released REP_Q at each code, from the operating points."""
    columns = read_waveform(path, LEVEL_COLUMNS, CODES)
    if not np.array_equal(columns["code"], np.arange(CODES)):
        raise WaveformError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return columns["az_level"], columns["released_q"]


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def az_phases(time, az, clk, done, half):
    """Auto-zero phases as (start, end), and the pulses left out as (start, end, reason).

    A dip of AZ while CLK stays high is bridged. A preset phase starts while CLK is
    high and lasts until CLK falls. Left out are the pulse that CAL makes when it
    rises as CLK falls, the pulse at the stop edge (CAL_DONE rises in it; at fast
    corners it also ends before CLK falls) and pulses cut by the record's ends.
    """
    ups = crossings(time, az, half, True)
    downs = crossings(time, az, half, False)
    pulses = [(up, downs[downs > up][0]) for up in ups if np.any(downs > up)]

    bridged = []
    for start, end in pulses:
        if bridged:
            gap = (time >= bridged[-1][1]) & (time <= start)
            if np.all(clk[gap] > half) and value_at(time, clk, start) > half:
                bridged[-1] = (bridged[-1][0], end)
                continue
        bridged.append((start, end))

    done_rises = crossings(time, done, half, True)
    phases, left_out = [], []
    for start, end in bridged:
        inside = (time > start) & (time < end)
        if value_at(time, clk, start) < half:
            left_out.append((start, end, "starts while CLK is low"))
        elif np.any((done_rises > start) & (done_rises < end)):
            left_out.append((start, end, "CAL_DONE rises in it"))
        elif not (np.any(clk[inside] < half) or value_at(time, clk, end) < half):
            left_out.append((start, end, "ends before CLK falls"))
        else:
            phases.append((start, end))
    return phases, left_out


def applied_code(wave, when, supply):
    """Code on the active-low bank lines at a time."""
    code = 0
    for bit in range(4):
        level = value_at(wave["time"], wave[f"cmpbr{bit}"], when)
        if RAIL_FRACTION * supply < level < (1 - RAIL_FRACTION) * supply:
            raise WaveformError(f"CMPBR{bit} is mid-rail ({level * 1e3:.0f} mV) at {when * 1e6:.3f} us")
        if level < supply / 2:
            code += 1 << bit
    return code


def settling(time, error, start, end, band=BAND):
    """Time from start until error stays within band up to end, and the error at end.

    A loop still outside the band at end is extrapolated from the decay of the
    error over the last part of the phase, as a first-order loop; one whose
    error does not decay there raises NotSettling.
    """
    end_error = value_at(time, error, end)
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    errors = np.concatenate([[value_at(time, error, start)], error[inside], [end_error]])

    if abs(end_error) > band:
        span = TAIL * (end - start)
        earlier = value_at(time, error, end - span)
        if abs(earlier) <= abs(end_error) or earlier * end_error <= 0:
            raise NotSettling(f"{end_error * 1e3:.2f} mV from the static level at the end and not decaying")
        tau = span / math.log(abs(earlier) / abs(end_error))
        return (end - start) + tau * math.log(abs(end_error) / band), end_error, False

    outside = np.nonzero(np.abs(errors) > band)[0]
    if len(outside) == 0:
        return 0.0, end_error, True
    last = outside[-1]
    first, second = abs(errors[last]), abs(errors[last + 1])
    crossing = times[last] + (first - band) / (first - second) * (times[last + 1] - times[last])
    return crossing - start, end_error, True


def static_code(released, half):
    """First code at which the released replica holds REP_Q high."""
    flips = [bool(level > half) for level in released]
    if any(flips) and not all(flips[flips.index(True):]):
        print(f"az_settle.py: released REP_Q not monotonic in code: {''.join(str(int(f)) for f in flips)}",
              file=sys.stderr)
    return flips.index(True) if any(flips) else None


def measure(folder):
    """Settling time (s), worst end error (V), per-phase records and the static code."""
    path = os.path.join(folder, WAVEFORM)
    wave = read_waveform(path)
    az_levels, released = read_levels(os.path.join(folder, LEVELS))
    time = wave["time"]
    supply = float(np.median(wave["vdd"]))
    half = supply / 2

    phases, left_out = az_phases(time, wave["az"], wave["clk"], wave["cal_done"], half)
    for start, end, reason in left_out:
        print(f"az_settle.py: AZ pulse at {start * 1e6:.3f} us, {(end - start) * 1e9:.0f} ns wide, "
              f"{reason}: not a preset phase", file=sys.stderr)
    if not phases:
        raise WaveformError(f"{path}: no auto-zero phase found")

    records = []
    for start, fall in phases:
        # judge the loop up to the top of AZ's falling edge: after it the switch's own
        # charge moves RBLR (the release step, not settling), at ff_hot within 1 ns
        opens = crossings(time, wave["az"], SWITCH_OPENS * supply, False)
        opens = opens[(opens > start) & (opens <= fall)]
        if len(opens) == 0:
            raise WaveformError(f"AZ at {start * 1e6:.3f} us never reaches {SWITCH_OPENS:.0%} of the supply")
        end = opens[-1]
        code = applied_code(wave, end, supply)
        level = float(az_levels[code])
        error = wave["rblr"] - level
        try:
            settle, end_error, settled = settling(time, error, start, end)
        except NotSettling as reason:
            raise NotSettling(f"phase at {start * 1e6:.3f} us, code {code}: {reason}") from None
        records.append((start, end, code, level, settle, end_error, settled))

    worst_settle = max(record[4] for record in records)
    worst_error = max(abs(record[5]) for record in records)
    return worst_settle, worst_error, records, static_code(released, half)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    try:
        settle, end_error, records, code_static = measure(folder)
    except (WaveformError, NotSettling) as reason:
        print(f"az_settle.py: {reason}", file=sys.stderr)
        return 1

    for start, end, code, level, phase_settle, phase_error, settled in records:
        how = "settled" if settled else "extrapolated to settle"
        print(f"az_settle.py: phase at {start * 1e6:.3f} us, code {code}, {(end - start) * 1e9:.0f} ns wide: "
              f"{how} {phase_settle * 1e9:.1f} ns after AZ rose; {phase_error * 1e3:+.2f} mV from "
              f"the static level {level * 1e3:.1f} mV at its end", file=sys.stderr)
    print(f"az_settle_ns = {settle * 1e9:.2f}")
    print(f"az_error_mv = {end_error * 1e3:.4f}")
    if code_static is None:
        print("az_settle.py: the released replica does not flip up to code 15", file=sys.stderr)
    else:
        print(f"code_static = {code_static}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
