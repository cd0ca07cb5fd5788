"""Hold SNM from inverter curves with a known answer"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import snm  # noqa: E402

SUPPLY = 0.45
STEP = 1e-3


def linear_inverter(trip, gain):
    """Ideal inverter: flat at the rails, slope -gain centred on trip."""
    width = SUPPLY / gain
    def transfer(vin):
        return np.clip(SUPPLY - (vin - (trip - width / 2)) * gain, 0.0, SUPPLY)
    return transfer


def write_curves(folder, inverter_q, inverter_qb):
    """Write both sweeps as the deck does: source, v(x1.q), source, v(x1.qb).

    inverter_q takes Q and drives QB; inverter_qb takes QB and drives Q.
    """
    source = np.arange(0.0, SUPPLY + STEP / 2, STEP)
    forced_q = np.column_stack([source, source, source, inverter_q(source)])
    forced_qb = np.column_stack([source, inverter_qb(source), source, source])
    np.savetxt(folder / snm.CURVE_Q, forced_q)
    np.savetxt(folder / snm.CURVE_QB, forced_qb)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "snm.py"), str(folder)],
                          capture_output=True, text=True)


def printed_figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("hold_snm_mv")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("gain", [3.0, 6.0, 20.0])
def test_symmetric_linear_inverters(tmp_path, gain):
    # side = VDD (1 - 1/gain) / 2 for a symmetric piecewise-linear pair
    print(f"gain {gain}")
    inverter = linear_inverter(SUPPLY / 2, gain)
    write_curves(tmp_path, inverter, inverter)
    expected = SUPPLY * (1 - 1 / gain) / 2
    value, zero, one = snm.hold_snm(tmp_path)
    assert value == pytest.approx(expected, abs=1.5e-3)
    assert zero == pytest.approx(one, abs=1e-3)


def test_figure_printed_in_millivolts(tmp_path):
    inverter = linear_inverter(SUPPLY / 2, 6.0)
    write_curves(tmp_path, inverter, inverter)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figure(result) == pytest.approx(1e3 * SUPPLY * (1 - 1 / 6.0) / 2, abs=1.5)


@pytest.mark.parametrize("order", ["zero_smaller", "one_smaller"])
def test_unequal_lobes_take_the_smaller(tmp_path, order):
    # near-step inverters with trips t1 (Q to QB) and t2 (QB to Q):
    # lobe holding 0 = min(t1, VDD - t2), lobe holding 1 = min(VDD - t1, t2)
    trips = (0.12, 0.20) if order == "zero_smaller" else (0.33, 0.25)
    t1, t2 = trips
    write_curves(tmp_path, linear_inverter(t1, 200.0), linear_inverter(t2, 200.0))
    value, zero, one = snm.hold_snm(tmp_path)
    expected_zero = min(t1, SUPPLY - t2)
    expected_one = min(SUPPLY - t1, t2)
    print(f"{order}: lobes {zero:.4f} {one:.4f}, expected {expected_zero} {expected_one}")
    assert zero == pytest.approx(expected_zero, abs=2.5e-3)
    assert one == pytest.approx(expected_one, abs=2.5e-3)
    assert value == pytest.approx(min(expected_zero, expected_one), abs=2.5e-3)
    assert printed_figure(run_script(tmp_path)) == pytest.approx(1e3 * value, abs=0.01)


def smooth_inverter(trip, gain):
    def transfer(vin):
        return SUPPLY / 2 * (1 - np.tanh(gain * (vin - trip)))
    return transfer


def largest_square(outer, inner):
    """Brute force: a square with its lower-left corner at x0 = inner(y0) fits
    while y0 + s <= outer(x0 + s); returns the largest s over y0."""
    best = 0.0
    for start in np.arange(0.0, SUPPLY, 2.5e-4):
        corner = inner(start)
        low, high = 0.0, SUPPLY
        for _ in range(50):
            side = (low + high) / 2
            if start + side <= outer(corner + side):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


@pytest.mark.parametrize("trips", [(0.20, 0.24), (0.26, 0.17)])
def test_smooth_inverters_against_brute_force(tmp_path, trips):
    # lobe holding 0 in the (Q, QB) plane; lobe holding 1 by the mirror y <-> x
    t1, t2 = trips
    inverter_q = smooth_inverter(t1, 25.0)
    inverter_qb = smooth_inverter(t2, 25.0)
    write_curves(tmp_path, inverter_q, inverter_qb)
    _, zero, one = snm.hold_snm(tmp_path)
    expected_zero = largest_square(inverter_q, inverter_qb)
    expected_one = largest_square(inverter_qb, inverter_q)
    print(f"trips {trips}: lobes {zero:.4f} {one:.4f}, brute force {expected_zero:.4f} {expected_one:.4f}")
    assert zero == pytest.approx(expected_zero, abs=1e-3)
    assert one == pytest.approx(expected_one, abs=1e-3)


def test_curves_exchanged_between_inverters(tmp_path):
    # the same pair with its inverters exchanged mirrors the butterfly: lobes swap
    write_curves(tmp_path, linear_inverter(0.12, 200.0), linear_inverter(0.20, 200.0))
    _, zero, one = snm.hold_snm(tmp_path)
    write_curves(tmp_path, linear_inverter(0.20, 200.0), linear_inverter(0.12, 200.0))
    _, zero_exchanged, one_exchanged = snm.hold_snm(tmp_path)
    assert zero_exchanged == pytest.approx(one, abs=1e-3)
    assert one_exchanged == pytest.approx(zero, abs=1e-3)
    assert not math.isclose(zero, one, abs_tol=0.02)


def test_monostable_pair_has_no_margin(tmp_path):
    # gain below 1: one crossing, no lobe
    inverter = linear_inverter(SUPPLY / 2, 0.8)
    write_curves(tmp_path, inverter, inverter)
    value, _, _ = snm.hold_snm(tmp_path)
    assert value == pytest.approx(0.0, abs=1e-4)


def test_files_swapped_fail(tmp_path):
    inverter = linear_inverter(SUPPLY / 2, 6.0)
    write_curves(tmp_path, inverter, inverter)
    (tmp_path / snm.CURVE_Q).rename(tmp_path / "held")
    (tmp_path / snm.CURVE_QB).rename(tmp_path / snm.CURVE_Q)
    (tmp_path / "held").rename(tmp_path / snm.CURVE_QB)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_forced_node_off_its_source_fails(tmp_path):
    inverter = linear_inverter(SUPPLY / 2, 6.0)
    write_curves(tmp_path, inverter, inverter)
    data = np.loadtxt(tmp_path / snm.CURVE_Q)
    data[:, 1] += 5e-3
    np.savetxt(tmp_path / snm.CURVE_Q, data)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    inverter = linear_inverter(SUPPLY / 2, 6.0)
    write_curves(tmp_path, inverter, inverter)
    (tmp_path / snm.CURVE_QB).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout
    assert "missing" in result.stderr


@pytest.mark.parametrize("content", [
    "",
    "garbage in a curve file\n",
    "0 0 0 0.45\n0.001 0.001 0.001\n",
    "\n".join(f"{k * 1e-3} {k * 1e-3} {k * 1e-3} nan" for k in range(40)) + "\n",
    "\n".join(f"{k * 1e-3} {k * 1e-3} {k * 1e-3} 0.45" for k in range(5)) + "\n",
])
def test_garbled_file_fails(tmp_path, content):
    inverter = linear_inverter(SUPPLY / 2, 6.0)
    write_curves(tmp_path, inverter, inverter)
    (tmp_path / snm.CURVE_Q).write_text(content)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout
