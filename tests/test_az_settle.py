"""Auto-zero settling from search waveforms with a known answer"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import az_settle  # noqa: E402

SUPPLY = 0.45
PERIOD = 1e-6
STEP = 1e-9
RAMP = 4e-9
LEVEL = 0.180
LEVEL_STEP = 4e-3
IDLE = 0.01
LIMIT_NS = 250


def level(code):
    return LEVEL + code * LEVEL_STEP


def edge(time, at, rising=True):
    """0 to 1 over RAMP, centred on at."""
    share = np.clip((time - at) / RAMP + 0.5, 0.0, 1.0)
    return share if rising else 1.0 - share


def search(phases, az_delay=60e-9, fall_delay=30e-9, code_delay=100e-9,
           stop_glitch=None, dip=None, settle_to=None, active_low=True, cal_glitch=None,
           done_delay=80e-9, parked=False):
    """Columns of a search as calib writes them.

    phases: (code, tau, error at AZ rise) for each auto-zero phase, one a cycle from
    the first edge on. RBLR decays from that error to the static level of its code
    with tau while AZ is high, and moves linearly to the next phase's start while
    AZ is low. stop_glitch: width of an AZ pulse at the edge after the last phase,
    where CAL_DONE rises done_delay after the edge. dip: (delay, width) of an AZ dip
    in the first phase. settle_to: the code whose level RBLR settles to, in place of
    the applied one. cal_glitch: width of an AZ pulse that starts just after CLK
    falls ahead of the first phase. parked: RBLR sits at VSS before the first phase and
    returns there within 50 ns of CAL_DONE rising.
    """
    cycles = len(phases) + 2
    time = np.arange(0.0, cycles * PERIOD + STEP / 2, STEP)
    edges = [(k + 0.5) * PERIOD for k in range(cycles)]

    clk = np.zeros_like(time)
    for at in edges:
        clk += SUPPLY * (edge(time, at) - edge(time, at + PERIOD / 2))

    az = np.zeros_like(time)
    starts, ends = [], []
    for index, _ in enumerate(phases):
        start = edges[index] + az_delay
        end = edges[index] + PERIOD / 2 + fall_delay
        az += SUPPLY * (edge(time, start) - edge(time, end))
        starts.append(start)
        ends.append(end)
    if dip is not None:
        delay, width = dip
        az -= SUPPLY * (edge(time, starts[0] + delay) - edge(time, starts[0] + delay + width))
    if stop_glitch is not None:
        start = edges[len(phases)] + az_delay
        az += SUPPLY * (edge(time, start) - edge(time, start + stop_glitch))
    if cal_glitch is not None:
        start = edges[0] - PERIOD / 2 + 10e-9
        az += SUPPLY * (edge(time, start) - edge(time, start + cal_glitch))
    done = SUPPLY * edge(time, edges[len(phases)] + done_delay)

    codes = np.zeros_like(time, dtype=int)
    for index, (code, _, _) in enumerate(phases):
        codes[time >= edges[index] + code_delay] = code
    lines = {}
    for bit in range(4):
        set_bit = (codes >> bit) & 1
        lines[f"cmpbr{bit}"] = SUPPLY * ((1 - set_bit) if active_low else set_bit)

    idle = 0.0 if parked else IDLE
    rblr = np.full_like(time, idle)
    last_value, last_time = idle, 0.0
    for index, (code, tau, error) in enumerate(phases):
        target = level(code if settle_to is None else settle_to)
        start, end = starts[index], ends[index]
        moving = (time >= last_time) & (time < start)
        share = (time[moving] - last_time) / (start - last_time)
        rblr[moving] = last_value + share * (target + error - last_value)
        holding = (time >= start) & (time < end)
        rblr[holding] = target + error * np.exp(-(time[holding] - start) / tau)
        last_value = target + error * math.exp(-(end - start) / tau)
        last_time = end
    rblr[time >= last_time] = last_value
    if parked:
        release = edges[len(phases)] + done_delay
        rblr *= 1.0 - np.clip((time - release) / 50e-9, 0.0, 1.0)

    columns = {"time": time, "vdd": np.full_like(time, SUPPLY), "clk": clk, "cal_done": done,
               "az": az, "rblr": rblr}
    columns.update(lines)
    return columns


def static_levels(static_flip=3):
    """Operating points as calib writes them: code, auto-zero level, released REP_Q."""
    codes = np.arange(az_settle.CODES)
    flipped = codes >= static_flip if static_flip is not None else np.zeros(len(codes), bool)
    return {"code": codes.astype(float), "az_level": level(codes), "released_q": SUPPLY * flipped}


def save(path, columns, names):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def write(folder, columns, names=None, levels=None):
    save(folder / az_settle.WAVEFORM, columns, names or list(columns))
    levels = levels or static_levels()
    save(folder / az_settle.LEVELS, levels, list(levels))


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "az_settle.py"), str(folder)],
                          capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = float(value)
    return found


# AZ high from 60 ns after the edge to 30 ns after CLK falls, judged up to its 97% point
WIDTH = 0.5e-6 + 30e-9 - 60e-9 - 0.47 * RAMP


def expected_ns(tau, error):
    return 1e9 * tau * math.log(abs(error) / az_settle.BAND)


def test_fast_loop_passes_with_its_settling_time(tmp_path):
    # 50 ns loop from 170 mV below: 50 ns x ln(85) = 222.1 ns after AZ rose
    phases = [(0, 50e-9, -0.170), (1, 50e-9, -0.010), (2, 50e-9, 0.008)]
    write(tmp_path, search(phases))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    print(f"50 ns loop: {found}")
    assert found["az_settle_ns"] == pytest.approx(expected_ns(50e-9, -0.170), abs=1.0)
    assert found["az_settle_ns"] < LIMIT_NS
    assert found["az_error_mv"] == pytest.approx(170 * math.exp(-WIDTH / 50e-9), rel=0.02)


def test_parked_start_counts_the_slew_from_vss(tmp_path):
    # first phase from a parked RBLR at VSS, and the park again after the search
    phases = [(0, 40e-9, -level(0)), (1, 40e-9, 0.004), (2, 40e-9, -0.003)]
    write(tmp_path, search(phases, parked=True))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    print(f"parked start: {found}")
    assert found["az_settle_ns"] == pytest.approx(expected_ns(40e-9, -level(0)), abs=1.0)
    assert found["az_settle_ns"] < LIMIT_NS


def test_slow_loop_fails(tmp_path):
    # 5 us loop (0.3 nA at the trip on 95 fF): still 27 mV off at the end of its phase
    phases = [(0, 5e-6, -0.030), (1, 5e-6, -0.030)]
    write(tmp_path, search(phases))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    print(f"5 us loop: {found}")
    assert found["az_settle_ns"] > LIMIT_NS
    assert found["az_settle_ns"] == pytest.approx(expected_ns(5e-6, -0.030), rel=0.02)
    assert found["az_error_mv"] == pytest.approx(30 * math.exp(-WIDTH / 5e-6), rel=0.001)


@pytest.mark.parametrize("delay_ns", [20, 150])
def test_settling_counts_from_az_rise(tmp_path, delay_ns):
    # the same loop behind a late AZ gives the same figure, not the clock edge's
    phases = [(0, 40e-9, 0.100), (1, 40e-9, 0.004)]
    write(tmp_path, search(phases, az_delay=delay_ns * 1e-9, fall_delay=delay_ns * 1e-9))
    found = figures(run_script(tmp_path))
    print(f"AZ {delay_ns} ns after the edge: {found}")
    assert found["az_settle_ns"] == pytest.approx(expected_ns(40e-9, 0.100), abs=1.0)


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_unequal_phases_take_the_worst(tmp_path, order):
    fast, slow = (1, 25e-9, -0.060), (2, 55e-9, 0.090)
    phases = [(0, 30e-9, -0.020)] + ([slow, fast] if order == "slow_first" else [fast, slow])
    phases = [(index, tau, error) for index, (_, tau, error) in enumerate(phases)]
    write(tmp_path, search(phases))
    found = figures(run_script(tmp_path))
    print(f"{order}: {found}")
    assert found["az_settle_ns"] == pytest.approx(expected_ns(55e-9, 0.090), abs=1.0)


def test_unequal_end_errors_take_the_worst(tmp_path):
    # 2 us and 3 us loops: 400 ns and 270 ns outside their own band at the end
    phases = [(0, 2e-6, 0.012), (1, 3e-6, -0.020), (2, 40e-9, 0.003)]
    write(tmp_path, search(phases))
    found = figures(run_script(tmp_path))
    print(f"end errors: {found}")
    assert found["az_error_mv"] == pytest.approx(20 * math.exp(-WIDTH / 3e-6), rel=0.001)


def test_code_lines_are_active_low(tmp_path):
    # the same search with active-high lines judges every phase against another level
    phases = [(1, 30e-9, -0.050), (2, 30e-9, 0.010), (3, 30e-9, 0.010)]
    write(tmp_path, search(phases))
    assert figures(run_script(tmp_path))["az_error_mv"] < 0.01
    write(tmp_path, search(phases, active_low=False))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


def test_level_of_another_code_fails(tmp_path):
    # RBLR settles, but to the previous code's level (one code is 4 mV here)
    phases = [(1, 30e-9, -0.050), (2, 30e-9, 0.010)]
    write(tmp_path, search(phases, settle_to=1))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


def test_open_switch_fails(tmp_path):
    # RBLR keeps drifting away through the phase: no figure
    phases = [(0, 30e-9, -0.050)]
    columns = search(phases)
    time = columns["time"]
    columns["rblr"] = IDLE - 0.02 * time / time[-1]
    write(tmp_path, columns)
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


@pytest.mark.parametrize("width_ns, done_ns, reason", [(50, 300, "ends before CLK falls"),
                                                      (200, 80, "CAL_DONE rises in it"),
                                                      (600, 400, "CAL_DONE rises in it")])
def test_stop_pulse_is_not_a_phase(tmp_path, width_ns, done_ns, reason):
    # the AZ pulse at the stop edge, with RBLR far off; at ss_cold it outlasts CLK
    phases = [(0, 40e-9, -0.150), (1, 40e-9, 0.010)]
    write(tmp_path, search(phases, stop_glitch=width_ns * 1e-9, done_delay=done_ns * 1e-9))
    result = run_script(tmp_path)
    found = figures(result)
    print(f"stop pulse {width_ns} ns: {found}")
    assert reason in result.stderr
    assert found["az_settle_ns"] == pytest.approx(expected_ns(40e-9, -0.150), abs=1.0)


def test_cal_pulse_is_not_a_phase(tmp_path):
    # CAL rising as CLK falls lets AZ through for a moment before the search
    phases = [(0, 40e-9, -0.150), (1, 40e-9, 0.010)]
    write(tmp_path, search(phases, cal_glitch=100e-9))
    result = run_script(tmp_path)
    found = figures(result)
    assert "starts while CLK is low" in result.stderr
    assert found["az_settle_ns"] == pytest.approx(expected_ns(40e-9, -0.150), abs=1.0)


def test_dip_in_a_phase_is_bridged(tmp_path):
    # AZ dips for 30 ns while CLK is high: one phase, timed from its first rise
    phases = [(0, 40e-9, -0.150), (1, 40e-9, 0.010)]
    write(tmp_path, search(phases, dip=(250e-9, 30e-9)))
    result = run_script(tmp_path)
    found = figures(result)
    print(f"dip: {found}")
    assert "not a preset phase" not in result.stderr
    assert found["az_settle_ns"] == pytest.approx(expected_ns(40e-9, -0.150), abs=1.0)


def test_already_settled_is_zero(tmp_path):
    phases = [(0, 40e-9, 0.001), (1, 40e-9, -0.0015)]
    write(tmp_path, search(phases))
    found = figures(run_script(tmp_path))
    assert found["az_settle_ns"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("flip", [0, 3, 15])
def test_code_static(tmp_path, flip):
    write(tmp_path, search([(0, 40e-9, 0.010)]), levels=static_levels(flip))
    found = figures(run_script(tmp_path))
    print(f"flip at {flip}: {found}")
    assert found["code_static"] == flip


def test_no_static_flip_prints_no_code(tmp_path):
    write(tmp_path, search([(0, 40e-9, 0.010)]), levels=static_levels(None))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "code_static" not in result.stdout
    assert "az_settle_ns" in result.stdout


def test_levels_out_of_order_fail(tmp_path):
    levels = static_levels()
    levels["code"] = levels["code"][::-1].copy()
    write(tmp_path, search([(0, 40e-9, 0.010)]), levels=levels)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


def test_missing_levels_fail(tmp_path):
    write(tmp_path, search([(0, 40e-9, 0.010)]))
    (tmp_path / az_settle.LEVELS).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout
    assert "missing" in result.stderr


def test_short_levels_fail(tmp_path):
    levels = {name: values[:12] for name, values in static_levels().items()}
    write(tmp_path, search([(0, 40e-9, 0.010)]), levels=levels)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


def test_mid_rail_code_line_fails(tmp_path):
    columns = search([(0, 40e-9, 0.010)])
    columns["cmpbr2"] = np.full_like(columns["time"], SUPPLY / 2)
    write(tmp_path, columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "mid-rail" in result.stderr


def test_missing_file_fails(tmp_path):
    save(tmp_path / az_settle.LEVELS, static_levels(), az_settle.LEVEL_COLUMNS)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout
    assert "missing" in result.stderr


def test_no_auto_zero_fails(tmp_path):
    columns = search([(0, 40e-9, 0.010)])
    columns["az"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


def test_missing_column_fails(tmp_path):
    columns = search([(0, 40e-9, 0.010)])
    write(tmp_path, columns, [name for name in columns if name != "cmpbr2"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cmpbr2" in result.stderr


@pytest.mark.parametrize("content", [
    "",
    "time vdd clk\n",
    "garbage in a waveform file\n1 2 3\n",
    "time " + " ".join(az_settle.REQUIRED[1:]) + "\n" + "0 " * (len(az_settle.REQUIRED) - 1) + "\n",
    "time " + " ".join(az_settle.REQUIRED[1:]) + "\n"
    + "".join(f"{k}e-9 " + "nan " * (len(az_settle.REQUIRED) - 1) + "\n" for k in range(40)),
    "time " + " ".join(az_settle.REQUIRED[1:]) + "\n"
    + "".join(f"{k}e-9 " + "0.1 " * (len(az_settle.REQUIRED) - 1) + "\n" for k in range(5)),
])
def test_garbled_file_fails(tmp_path, content):
    save(tmp_path / az_settle.LEVELS, static_levels(), az_settle.LEVEL_COLUMNS)
    (tmp_path / az_settle.WAVEFORM).write_text(content)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout


def test_time_running_back_fails(tmp_path):
    columns = search([(0, 40e-9, 0.010)])
    columns["time"] = columns["time"].copy()
    columns["time"][100] = columns["time"][50]
    write(tmp_path, columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "az_settle_ns" not in result.stdout
