"""Tests of the device-table generator's log parser and table writer."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import devtables  # noqa: E402


def synthetic_log(tmp_path, drop=None, replace=None):
    """A log with every expected figure; currents are 1e-6 * (index + 1) A."""
    lines = ["Circuit: * run at tt"]
    for index, name in enumerate(devtables.expected_names()):
        if name == drop:
            continue
        if name == "supply_v" or name.endswith("_gate_top_v"):
            value = "0.45"
        else:
            value = f"{1e-6 * (index + 1):.6e}"
        if replace and name == replace[0]:
            value = replace[1]
        lines.append(f"{name} = {value}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_every_figure_with_its_value(tmp_path):
    figures = devtables.parse_log(synthetic_log(tmp_path))
    names = devtables.expected_names()
    assert len(figures) == len(names)
    index = names.index("nmos_l030_on_a")
    assert figures["nmos_l030_on_a"] == pytest.approx(1e-6 * (index + 1))
    assert figures["supply_v"] == pytest.approx(0.45)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(devtables.TableError, match="missing"):
        devtables.parse_log(synthetic_log(tmp_path, drop="pmos_l013_off_a"))


def test_garbled_number_fails(tmp_path):
    with pytest.raises(devtables.TableError, match="not a number"):
        devtables.parse_log(synthetic_log(tmp_path, replace=("stack_l030_on_a", "1.2e-6x")))


def test_current_of_wrong_sign_fails(tmp_path):
    with pytest.raises(devtables.TableError, match="wrong sign"):
        devtables.parse_log(synthetic_log(tmp_path, replace=("nmos_l050_on_a", "-2e-6")))


def test_short_sweep_fails(tmp_path):
    with pytest.raises(devtables.TableError, match="sweep ends"):
        devtables.parse_log(synthetic_log(tmp_path, replace=("pmos_gate_top_v", "0.2")))


def test_missing_log_fails(tmp_path):
    with pytest.raises(devtables.TableError, match="missing"):
        devtables.parse_log(tmp_path / "absent.log")


def test_table_rows_hold_length_gate_and_current(tmp_path, monkeypatch):
    figures = devtables.parse_log(synthetic_log(tmp_path))
    monkeypatch.chdir(tmp_path)
    os.mkdir("tables")
    path = devtables.write_device_table("nmos", "tt", figures)
    rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == "l_um,vgs_v,id_a_per_um,gm_over_id_per_v"
    last = devtables.SWEEP_POINTS - 1
    row = next(r for r in rows[1:] if r.startswith("0.3,0.45,"))
    assert float(row.split(",")[2]) == pytest.approx(figures[f"nmos_l030_v{last}_id_a"], rel=1e-4)
    first = next(r for r in rows[1:] if r.startswith("0.3,0,"))
    assert float(first.split(",")[2]) == pytest.approx(figures["nmos_l030_v0_id_a"], rel=1e-4)
