"""Sensing margins from margin runs with a known answer"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import margins  # noqa: E402

CASE = ROOT / "tests" / "cases" / "margin_run.log"
SUPPLY = 0.45
STEP = 2e-9
# the bench takes each level 5 ns before its capture edge at 2 us
LEVEL_TIME = 1995e-9
NAMES = ["time", "vdd", "q0", "rwl0", "rwl127", "v(xcol0.rbl)"]
# figures of the case log, from a margin run at ss_cold
CASE_TRIP, CASE_MARGIN0, CASE_MARGIN1 = 170.481, 158.064, 185.088


def log_text(trip, margin0, margin1):
    """The case log with its three margin figures replaced."""
    text = CASE.read_text()
    for name, value in [("v_trip_mv", trip), ("margin0_mv", margin0), ("margin1_mv", margin1)]:
        text = re.sub(rf"^{name} = .*$", f"{name} = {value:g}", text, count=1, flags=re.M)
    return text


def read_wave(level, start=0.2, end=2.0e-6):
    """A read of row 127 after row 0: RBL at level (V) at the bench's level time.

    RBL ramps through the level time at 50 mV/us, so a level taken at another time
    than 1995 ns misses by about that slope times the error.
    """
    time = np.arange(0.0, end + STEP / 2, STEP)
    rwl0 = SUPPLY * np.clip((1350e-9 - time) / 20e-9 + 0.5, 0.0, 1.0) * (time > 240e-9)
    rwl127 = SUPPLY * np.clip((time - 1250e-9) / 20e-9 + 0.5, 0.0, 1.0)
    settle = np.clip((time - 1250e-9) / 300e-9, 0.0, 1.0)
    rbl = start + (level - start) * settle + 0.05e6 * (time - LEVEL_TIME) * settle
    q = SUPPLY * (rbl > 0.17)
    return {"time": time, "vdd": np.full_like(time, SUPPLY), "q0": q,
            "rwl0": rwl0, "rwl127": rwl127, "v(xcol0.rbl)": rbl}


def save(path, columns, names=NAMES):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def run_folder(folder, trip, margin0, margin1, waveforms=True, printed=None):
    """A run folder whose waveforms give the margins (mV); printed replaces the log's figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log_text(*(printed or (trip, margin0, margin1))))
    if waveforms:
        save(folder / "margin_one.txt", read_wave((trip + margin1) / 1e3, start=0.01))
        save(folder / "margin_zero.txt", read_wave((trip - margin0) / 1e3, start=0.35))
    return folder


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "margins.py")]
                          + [str(argument) for argument in arguments],
                          capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in found, result.stdout
            found[name] = float(value)
    return found


def test_case_log_and_waveforms(tmp_path):
    folder = run_folder(tmp_path / "ss_cold", CASE_TRIP, CASE_MARGIN0, CASE_MARGIN1)
    result = run_script(folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert "(waveforms)" in result.stdout
    found = figures(result)
    assert found["margin0_mv"] == pytest.approx(CASE_MARGIN0, abs=0.01)
    assert found["margin1_mv"] == pytest.approx(CASE_MARGIN1, abs=0.01)


def test_case_log_alone(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "run.log").write_text(CASE.read_text())
    result = run_script(tmp_path / "ss_cold")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "(printed)" in result.stdout
    assert figures(result) == {"margin0_mv": pytest.approx(CASE_MARGIN0, abs=0.005),
                               "margin1_mv": pytest.approx(CASE_MARGIN1, abs=0.005)}


def test_unequal_margins_keep_their_sides(tmp_path):
    # a '0' margin of 60 and a '1' margin of 240 mV: swapped reads or signs give other numbers
    run_folder(tmp_path / "ff_hot", 180.0, 60.0, 240.0)
    records, worst0, worst1 = margins.measure([str(tmp_path / "ff_hot")])
    name, margin0, margin1, source = records[0]
    assert (name, source) == ("ff_hot", "waveforms")
    assert margin0 == pytest.approx(60.0, abs=0.01)
    assert margin1 == pytest.approx(240.0, abs=0.01)
    assert worst0[1] == pytest.approx(60.0, abs=0.01)
    assert worst1[2] == pytest.approx(240.0, abs=0.01)


def test_read_on_the_wrong_side_is_negative(tmp_path):
    # the '1' read ends 30 mV under the trip: a margin of -30 mV, never +30
    run_folder(tmp_path / "ff_hot", 200.0, 90.0, -30.0)
    result = run_script(tmp_path / "ff_hot")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures(result)["margin1_mv"] == pytest.approx(-30.0, abs=0.01)


def test_level_taken_at_the_level_time(tmp_path):
    # the ramp moves RBL 0.05 mV a ns: the level 5 ns late would be 0.25 mV off, and
    # the script would then disagree with the log
    folder = run_folder(tmp_path / "tt", 170.0, 120.0, 200.0)
    levels = margins.read_levels(folder)
    assert levels["one"] == pytest.approx(0.370, abs=1e-5)
    assert levels["zero"] == pytest.approx(0.050, abs=1e-5)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_over_seeds(tmp_path, order):
    # the worst '0' and the worst '1' are in different seeds
    low0, low1 = (150.0, 75.0, 310.0), (150.0, 140.0, 205.0)
    first, second = (low0, low1) if order == "worst_first" else (low1, low0)
    run_folder(tmp_path / "ff_hot_sample_0", *first)
    run_folder(tmp_path / "ff_hot_sample_1", *second)
    run_folder(tmp_path / "ff_hot_sample_2", 150.0, 160.0, 330.0)
    result = run_script(tmp_path, "--expect", 3)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["margin0_mv"] == pytest.approx(75.0, abs=0.01)
    assert found["margin1_mv"] == pytest.approx(205.0, abs=0.01)
    worst0 = "ff_hot_sample_0" if order == "worst_first" else "ff_hot_sample_1"
    assert f"worst '0' at {worst0}" in result.stderr


def test_seeds_in_numeric_order(tmp_path):
    for seed in [10, 2, 1]:
        run_folder(tmp_path / f"ff_hot_sample_{seed}", 150.0, 100.0 + seed, 200.0)
    records, _, _ = margins.measure([str(tmp_path)])
    assert [record[0] for record in records] == ["ff_hot_sample_1", "ff_hot_sample_2", "ff_hot_sample_10"]


def test_wrong_count_fails(tmp_path):
    run_folder(tmp_path / "ff_hot_sample_0", 150.0, 100.0, 200.0)
    result = run_script(tmp_path, "--expect", 20)
    assert result.returncode != 0
    assert "20 expected" in result.stderr
    assert "margin0_mv" not in result.stdout


def test_waveforms_against_the_log_fail(tmp_path):
    # the waveforms give 100 mV, the log 100.2 mV
    run_folder(tmp_path / "tt", 170.0, 100.0, 200.0, printed=(170.0, 100.2, 200.0))
    result = run_script(tmp_path / "tt")
    print(result.stderr)
    assert result.returncode != 0
    assert "margin0_mv" in result.stderr and "margin0_mv" not in result.stdout


def test_swapped_waveforms_fail(tmp_path):
    folder = run_folder(tmp_path / "tt", 170.0, 100.0, 200.0)
    (folder / "margin_one.txt").rename(folder / "kept.txt")
    (folder / "margin_zero.txt").rename(folder / "margin_one.txt")
    (folder / "kept.txt").rename(folder / "margin_zero.txt")
    result = run_script(folder)
    assert result.returncode != 0
    assert "margin0_mv" not in result.stdout


def test_one_waveform_missing_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", 170.0, 100.0, 200.0)
    (folder / "margin_zero.txt").unlink()
    result = run_script(folder)
    assert result.returncode != 0
    assert "margin_zero.txt missing" in result.stderr


def test_short_waveform_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", 170.0, 100.0, 200.0)
    save(folder / "margin_one.txt", read_wave(0.37, end=1.9e-6))
    result = run_script(folder)
    assert result.returncode != 0
    assert "before the level time" in result.stderr


@pytest.mark.parametrize("content", [
    "",
    "garbage in a margin table\n1 2 3\n",
    " ".join(NAMES[:-1]) + "\n" + "".join(f"{k}e-9 0.45 0 0 0\n" for k in range(100)),
    " ".join(NAMES) + "\n" + "".join(f"{k}e-9 0.45 0 0 0 x\n" for k in range(100)),
    " ".join(NAMES) + "\n" + "".join(f"{k}e-9 0.45 0 0 0 nan\n" for k in range(100)),
    " ".join(NAMES) + "\n" + "".join(f"{k}e-9 0.45 0 0 0\n" for k in range(100)),
])
def test_garbled_waveform_fails(tmp_path, content):
    folder = run_folder(tmp_path / "tt", 170.0, 100.0, 200.0)
    (folder / "margin_one.txt").write_text(content)
    result = run_script(folder)
    print(result.stderr)
    assert result.returncode != 0
    assert "margin0_mv" not in result.stdout


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("margin0_mv = 158.064", "margin0_mv = 15x.064"), "unparsed"),
    (lambda text: text.replace("margin1_mv = 185.088\n", ""), "no margin1_mv"),
    (lambda text: text.replace("v_trip_mv = 170.481\n", ""), "no v_trip_mv"),
    (lambda text: text + "margin0_mv = 158.064\n", "printed twice"),
    (lambda text: text.replace("margin0_mv = 158.064", "margin0_mv = nan"), "not finite"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n", "stopped"),
    (lambda text: "", "no v_trip_mv"),
])
def test_garbled_log_fails(tmp_path, edit, message):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(edit(CASE.read_text()))
    result = run_script(tmp_path / "tt")
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "margin0_mv" not in result.stdout


def test_binary_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_bytes(b"\xff\xfe\x00margin0_mv = 1\n")
    result = run_script(tmp_path / "tt")
    assert result.returncode != 0
    assert "margin0_mv" not in result.stdout


def test_missing_inputs_fail(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
    assert "missing" in result.stderr

    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr

    (tmp_path / "tt").mkdir()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no run.log" in result.stderr


def test_one_bad_seed_of_two_fails(tmp_path):
    run_folder(tmp_path / "ff_hot_sample_0", 150.0, 100.0, 200.0)
    run_folder(tmp_path / "ff_hot_sample_1", 150.0, 100.0, 200.0)
    (tmp_path / "ff_hot_sample_1" / "margin_one.txt").write_text("time vdd\n0 0.45\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "margin0_mv" not in result.stdout
