"""Readers and measurements of the model bench and the model patterns"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import patterns  # noqa: E402
from bench import BenchError  # noqa: E402

SENSE_LOG = """Index   slopes          rise            fall
--------------------------------------------------------------------------------
0	2.0000000000e-02	1.2191500000e+02	-2.416000000e+01
1	6.0000000000e-02	5.7822000000e+01	8.9400000000e+00
2	2.0000000000e-01	3.0081800000e+01	1.4933000000e+01
3	6.0000000000e-01	1.8449500000e+01	1.2713000000e+01
4	2.0000000000e+00	1.1485900000e+01	8.9760000000e+00
5	6.0000000000e+00	7.5970000000e+00	6.2700000000e+00
6	2.0000000000e+01	5.1202000000e+00	4.2230000000e+00
7	6.0000000000e+01	3.7488000000e+00	2.9500000000e+00
t_write = 3.9176000000e+00
"""

PATTERNS_LOG = """code 2
pattern all0 errors 0 reads 128 worst_access_ns 0.0
pattern all1 errors 3 reads 128 worst_access_ns 122.8
pattern checkerboard errors 0 reads 128 worst_access_ns 123.0
pattern inverse_checkerboard errors 0 reads 128 worst_access_ns 130.5
pattern march_c_minus errors 0 reads 640 worst_access_ns 123.1
power_uw 3.974
"""


def flips_log(levels):
    return "\n".join(f"flip{k} = {level}" for k, level in enumerate(levels)) + "\n"


def test_figure_takes_the_last_value():
    print("figure: last of two printed values")
    assert bench.figure("c_rbl = 1e-13\nc_rbl = 1.1138342e-13\n", "c_rbl") == pytest.approx(1.1138342e-13)


def test_figure_missing_fails():
    with pytest.raises(BenchError):
        bench.figure("c_rblr = 1e-12\n", "c_rbl")


def test_sense_curves_known_answer():
    slopes, rise, fall = bench.sense_curves(SENSE_LOG)
    assert slopes[0] == pytest.approx(0.02) and slopes[-1] == pytest.approx(60)
    assert rise[2] == pytest.approx(30.0818) and fall[2] == pytest.approx(14.933)
    assert fall[0] == pytest.approx(-24.16)


@pytest.mark.parametrize("text", ["", SENSE_LOG.replace("7\t6.0000000000e+01", "7\tnan"),
                                  "\n".join(SENSE_LOG.split("\n")[:6])])
def test_sense_curves_short_or_garbled_fails(text):
    with pytest.raises(BenchError):
        bench.sense_curves(text)


def test_interpolate_known_answer():
    table = [0.0, 1.0, 4.0, 9.0, 16.0]
    assert bench.interpolate(table, 0.4, 0.15) == pytest.approx(2.5)
    assert bench.interpolate(table, 0.4, 0.4) == pytest.approx(16.0)


def test_flip_offset_known_answer():
    # REP_Q low up to -3 nA, high from -2 nA: the flip lies at -2.5 nA
    levels = [0.0] * 6 + [0.45] * 11
    assert bench.flip_offset(flips_log(levels), 0.45) == pytest.approx(-2.5e-9)


def test_flip_offset_sign():
    levels = [0.0] * 11 + [0.45] * 6
    assert bench.flip_offset(flips_log(levels), 0.45) == pytest.approx(2.5e-9)


@pytest.mark.parametrize("levels", [[0.0] * 17, [0.45] * 17, [0.0] * 5 + [0.45, 0.0] + [0.45] * 10])
def test_flip_offset_out_of_range_or_not_monotonic_fails(levels):
    with pytest.raises(BenchError):
        bench.flip_offset(flips_log(levels), 0.45)


def test_flip_offset_missing_level_fails():
    with pytest.raises(BenchError):
        bench.flip_offset(flips_log([0.0] * 8 + [0.45] * 8), 0.45)


def test_pattern_results_known_answer():
    results, code, power = patterns.pattern_results(PATTERNS_LOG)
    assert code == 2 and power == pytest.approx(3.974)
    assert results["all1"] == (3, 128, 122.8)
    assert max(worst for _, _, worst in results.values()) == pytest.approx(130.5)


def test_pattern_results_incomplete_fails():
    with pytest.raises(ValueError):
        patterns.pattern_results(PATTERNS_LOG.replace("pattern march_c_minus", "pattern march"))
    with pytest.raises(ValueError):
        patterns.pattern_results(PATTERNS_LOG.replace("power_uw 3.974\n", ""))


def test_bench_figures_missing_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("edge10_model_ns = 122.69\naccess_error_pct = 3.66\n")
    with pytest.raises(ValueError):
        patterns.bench_figures(log)
