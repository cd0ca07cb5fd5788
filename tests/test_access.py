"""Access time from read waveforms with a known answer"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import access  # noqa: E402

SUPPLY = 0.45
PERIOD = 1e-6
STEP = 1e-9
RAMP = 4e-9
# wordline rises this long after its edge and closes as long after the next one
WORDLINE_DELAY = 100e-9
# Q moves linearly over this time, centred on its 50% point
Q_RAMP = 40e-9
NAMES = ["time", "vdd", "clk", "q0", "rwl0", "v(rwl127)", "v(xcol0.rbl)"]


def ramp(time, at, width=RAMP):
    return np.clip((time - at) / width + 0.5, 0.0, 1.0)


def table(cycles, supply=SUPPLY, start_bit=0, tail=0.5):
    """Columns of a run as access writes them.

    cycles: one entry a cycle from edge 0 at 0.5 us: None for an idle cycle, or
    (row, bit, access) for a read of row 0 or 127, where Q reaches 50% of the supply
    access after the edge when the bit differs from the last one, and holds otherwise.
    """
    edges = [(index + 0.5) * PERIOD for index in range(len(cycles) + 1)]
    end = edges[-1] + tail * PERIOD
    time = np.arange(0.0, end + STEP / 2, STEP)

    clk = np.zeros_like(time)
    for at in edges:
        clk += supply * (ramp(time, at) - ramp(time, at + PERIOD / 2))

    wordlines = {0: np.zeros_like(time), 127: np.zeros_like(time)}
    q = np.full_like(time, supply * start_bit)
    bit_now = start_bit
    for index, cycle in enumerate(cycles):
        if cycle is None:
            continue
        row, bit, delay = cycle
        rise, fall = edges[index] + WORDLINE_DELAY, edges[index + 1] + WORDLINE_DELAY
        wordlines[row] += supply * (ramp(time, rise) - ramp(time, fall))
        if bit != bit_now:
            share = ramp(time, edges[index] + delay, Q_RAMP)
            q = q + supply * (bit - bit_now) * share
            bit_now = bit

    rbl = 0.1 + 0.1 * q / supply
    return {"time": time, "vdd": np.full_like(time, supply), "clk": clk, "q0": q,
            "rwl0": wordlines[0], "v(rwl127)": wordlines[127], "v(xcol0.rbl)": rbl}


def save(path, columns, names=NAMES):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "access.py")]
                          + [str(argument) for argument in arguments],
                          capture_output=True, text=True)


def worst_ns(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("access_ns")]
    assert len(lines) == 1, result.stdout + result.stderr
    return float(lines[0].split("=")[1])


def test_rising_and_falling_reads(tmp_path):
    # '1' after '0' at 300 ns, '0' after '1' at 420 ns
    save(tmp_path / "access_run0.txt", table([None, (0, 1, 300e-9), (127, 0, 420e-9)]))
    records, worst = access.measure([str(tmp_path / "access_run0.txt")])
    print(records)
    assert [record["access"] for record in records] == pytest.approx([300e-9, 420e-9], abs=0.5e-9)
    assert [record["bit"] for record in records] == [1, 0]
    assert [record["row"] for record in records] == ["rwl0", "rwl127"]
    assert [record["edge"] for record in records] == [1, 2]
    assert worst == pytest.approx(420e-9, abs=0.5e-9)


def test_access_past_the_falling_edge(tmp_path):
    # 640 ns is past CLK falling: timed from the rising edge, not the falling one
    save(tmp_path / "access_run0.txt", table([(0, 1, 640e-9)]))
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert worst_ns(result) == pytest.approx(640.0, abs=0.5)


@pytest.mark.parametrize("supply", [0.45, 0.55])
def test_half_of_the_run_supply(tmp_path, supply):
    # a slow Q (200 ns ramp) moves 9 ns between 0.225 and 0.275 V
    global Q_RAMP
    kept, Q_RAMP = Q_RAMP, 200e-9
    try:
        save(tmp_path / "access_run0.txt", table([(0, 1, 500e-9)], supply=supply))
    finally:
        Q_RAMP = kept
    result = run_script(tmp_path)
    print(result.stdout)
    assert worst_ns(result) == pytest.approx(500.0, abs=0.5)


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_worst_read_in_a_table(tmp_path, order):
    slow, fast = (127, 1, 510e-9), (0, 0, 260e-9)
    cycles = [None, slow, fast] if order == "slow_first" else [(0, 1, 260e-9), (127, 0, 510e-9)]
    save(tmp_path / "access_run0.txt", table(cycles))
    result = run_script(tmp_path)
    print(result.stdout)
    assert worst_ns(result) == pytest.approx(510.0, abs=0.5)


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_worst_read_over_tables(tmp_path, order):
    slow, fast = table([(0, 1, 480e-9)]), table([(127, 1, 330e-9)])
    first, second = (slow, fast) if order == "slow_first" else (fast, slow)
    save(tmp_path / "access_run0.txt", first)
    save(tmp_path / "access_run1.txt", second)
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.stdout.count("reads '1'") == 2
    assert worst_ns(result) == pytest.approx(480.0, abs=0.5)


def test_held_q_is_not_timed(tmp_path):
    # the second '0' read leaves Q where it was; only the '1' read is timed
    save(tmp_path / "access_run0.txt", table([(0, 0, 0.0), (127, 1, 350e-9), None]))
    result = run_script(tmp_path)
    print(result.stdout)
    assert "reads '0', Q holds" in result.stdout
    assert worst_ns(result) == pytest.approx(350.0, abs=0.5)


def test_no_moving_read_fails(tmp_path):
    save(tmp_path / "access_run0.txt", table([(0, 0, 0.0), None, (127, 0, 0.0)]))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout


def test_idle_table_fails(tmp_path):
    save(tmp_path / "access_run0.txt", table([None, None]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout


def test_q_ahead_of_its_wordline_fails(tmp_path):
    # Q rising 50 ns after the edge, before RWL rises at 100 ns, is a late move of an
    # earlier read and not this read's access
    save(tmp_path / "access_run0.txt", table([(0, 1, 50e-9)]))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "before RWL0 rises" in result.stderr


def test_mid_rail_q_at_capture_fails(tmp_path):
    # Q still halfway at the capture edge gives no bit
    save(tmp_path / "access_run0.txt", table([(0, 1, 995e-9)]))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "mid-rail" in result.stderr


def test_two_wordlines_fail(tmp_path):
    columns = table([(0, 1, 300e-9)])
    columns["v(rwl127)"] = columns["rwl0"].copy()
    save(tmp_path / "access_run0.txt", columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "both high" in result.stderr


def test_cut_read_fails(tmp_path):
    # the table ends 200 ns into the second read
    columns = table([(0, 1, 300e-9), (127, 0, 300e-9)])
    keep = columns["time"] <= 2.2e-6
    save(tmp_path / "access_run0.txt", {name: values[keep] for name, values in columns.items()})
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "cut" in result.stderr


def test_missing_table_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
    result = run_script(tmp_path / "access_run0.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_column_fails(tmp_path):
    save(tmp_path / "access_run0.txt", table([(0, 1, 300e-9)]), [name for name in NAMES if name != "rwl0"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "rwl0" in result.stderr


@pytest.mark.parametrize("content", [
    "",
    "time vdd clk q0 rwl0 rwl127\n",
    "garbage in an access table\n1 2 3\n",
    "time vdd clk q0 rwl0 rwl127\n" + "".join(f"{k}e-9 0.45 x 0 0 0\n" for k in range(100)),
    "time vdd clk q0 rwl0 rwl127\n" + "".join(f"{k}e-9 nan nan nan nan nan\n" for k in range(100)),
    "time vdd clk q0 rwl0 rwl127\n" + "".join(f"{k}e-9 0.45 0 0 0\n" for k in range(100)),
])
def test_garbled_table_fails(tmp_path, content):
    (tmp_path / "access_run0.txt").write_text(content)
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout


def test_one_garbled_table_of_two_fails(tmp_path):
    save(tmp_path / "access_run0.txt", table([(0, 1, 300e-9)]))
    (tmp_path / "access_run1.txt").write_text("time vdd clk\n0 0.45 0\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
