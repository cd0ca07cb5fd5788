"""Readers of the flow bench: Liberty tables, metrics, derates"""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import orfs  # noqa: E402
from orfs_reports import ReportError, derate_pct, inverter_fo4, lookup, metric, table  # noqa: E402

INPUT_CAP = 0.002


def nldm(name, rows):
    values = ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
    return f"""        {name} (TIMING_DELAY_3x2) {{
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.1");
          values ( \\
{values} \\
          );
        }}
"""


def liberty(rise, fall, transition):
    """An inverter whose delays are linear in load: value = offset + slope * load."""
    def rows(offset, slope):
        return [[offset + slope * load for load in (0.001, 0.1)] for _ in range(3)]
    return f"""library (test) {{
  cell (inv_test) {{
    pin (Y) {{
      direction : "output";
      timing () {{
        related_pin : "A";
{nldm("cell_rise", rows(*rise))}{nldm("rise_transition", rows(*transition))}{nldm("cell_fall", rows(*fall))}{nldm("fall_transition", rows(*transition))}      }}
    }}
    pin (A) {{
      direction : "input";
      capacitance : {INPUT_CAP};
    }}
  }}
}}
"""


def test_lookup_interpolates_both_axes():
    grid = ([0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [1.0, 3.0]])
    print("bilinear point and an extrapolated one")
    assert lookup(grid, 0.5, 1.0) == pytest.approx(1.5)
    assert lookup(grid, 2.0, 0.0) == pytest.approx(2.0)


def test_fo4_known_answer():
    text = liberty(rise=(0.05, 2.0), fall=(0.03, 1.0), transition=(0.02, 1.5))
    load = 4 * INPUT_CAP
    expected = ((0.05 + 2.0 * load) + (0.03 + 1.0 * load)) / 2
    print(f"FO4 of a linear inverter: {expected:.5f} ns")
    assert inverter_fo4(text, "inv_test") == pytest.approx(expected, rel=1e-9)


def test_fo4_of_the_kit_inverter_is_plausible():
    path = orfs.SLOW_LIBERTY
    if not path.is_file():
        pytest.skip(f"{path} is not installed")
    delay = inverter_fo4(path.read_text(), "sg13g2_inv_1")
    print(f"sg13g2_inv_1 FO4 in the slow Liberty: {delay * 1000:.1f} ps")
    assert 0.05 < delay < 0.2


@pytest.mark.parametrize("garble", ["short table", "no cell", "no capacitance", "open brace"])
def test_fo4_garbled_liberty_fails(garble):
    text = liberty(rise=(0.05, 2.0), fall=(0.03, 1.0), transition=(0.02, 1.5))
    if garble == "short table":
        text = re.sub(r'"([0-9.]+), [0-9.]+"', r'"\1"', text, count=1)
    elif garble == "no cell":
        text = text.replace("inv_test", "inv_other")
    elif garble == "no capacitance":
        text = text.replace(f"capacitance : {INPUT_CAP};", "")
    else:
        text = text[:len(text) // 2]
    print(f"garbled Liberty: {garble}")
    with pytest.raises(ReportError):
        inverter_fo4(text, "inv_test")


def test_table_shape():
    text = liberty(rise=(0.05, 2.0), fall=(0.03, 1.0), transition=(0.02, 1.5))
    first, second, rows = table(text, "cell_fall")
    assert (len(first), len(second), len(rows), len(rows[0])) == (3, 2, 3, 2)


ORFS_SDC = """create_clock -name CLK -period 1.4860 [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_derate_known_answer(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text(ORFS_SDC)
    assert derate_pct(path) == pytest.approx(5.0)
    path.write_text(ORFS_SDC + "set_timing_derate -net_delay -late 1.0200\n")
    print("a later, smaller net derate binds")
    assert derate_pct(path) == pytest.approx(2.0)


@pytest.mark.parametrize("text", ["", "set_timing_derate -late 1.0500\n",
                                  "set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05\n",
                                  "set_timing_derate -early bad\nset_timing_derate -late 1.05\n"])
def test_derate_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "6_final.sdc"
    path.write_text(text)
    with pytest.raises(ReportError):
        derate_pct(path)


def test_derate_missing_file_fails(tmp_path):
    with pytest.raises(ReportError):
        derate_pct(tmp_path / "none.sdc")


def test_metric_known_answer_and_failures(tmp_path):
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"a": 3, "b": "text", "c": float("nan")}))
    assert metric(path, "a") == 3
    for key in ("b", "c", "missing"):
        with pytest.raises(ReportError):
            metric(path, key)
    path.write_text("{ garbled")
    with pytest.raises(ReportError):
        metric(path, "a")


def write_run(run, final, route=None, sdc=ORFS_SDC):
    logs = run / "logs" / orfs.PLATFORM / orfs.DESIGN / "base"
    results = run / "results" / orfs.PLATFORM / orfs.DESIGN / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route or {"detailedroute__route__drc_errors": 2}))
    (logs / "6_report.json").write_text(json.dumps(final))
    (results / "6_final.sdc").write_text(sdc)


FINAL = {
    "finish__antenna__violating__nets": 1,
    "finish__route__net__unrouted": 0,
    "finish__timing__setup__ws__corner:slow": 0.0337,
    "finish__timing__hold__ws__corner:slow": 0.2927,
    "finish__timing__setup__ws__corner:fast": 0.4679,
    "finish__timing__hold__ws__corner:fast": -0.0104,
}


def test_figures_known_answer(tmp_path):
    write_run(tmp_path, FINAL)
    found = orfs.figures(tmp_path)
    print(found)
    assert found == {"violations": 3, "slack_slow_ns": 0.0337, "slack_fast_ns": -0.0104, "derate_pct": 5.0}


@pytest.mark.parametrize("key", sorted(FINAL))
def test_figures_missing_metric_fails(tmp_path, key):
    write_run(tmp_path, {name: value for name, value in FINAL.items() if name != key})
    with pytest.raises(ReportError):
        orfs.figures(tmp_path)


def test_figures_without_route_report_fail(tmp_path):
    write_run(tmp_path, FINAL, route={"detailedroute__route__net": 111})
    with pytest.raises(ReportError):
        orfs.figures(tmp_path)
