"""Shared fixtures of the tests."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC_BUILD = ROOT / "build" / "rtl"


@pytest.fixture(scope="session")
def logic_build():
    """The synthesized logic's folder, made by `make -f mk/logic.mk ctrl` when a netlist is missing."""
    wanted = [LOGIC_BUILD / "bacsub_ctrl.sp", LOGIC_BUILD / "bacsub_ctrl.v"]
    if not all(path.exists() for path in wanted):
        print("building the netlist: make -f mk/logic.mk ctrl")
        made = subprocess.run(["make", "-f", "mk/logic.mk", "ctrl"], cwd=ROOT,
                              capture_output=True, text=True)
        if made.returncode != 0 or not all(path.exists() for path in wanted):
            pytest.fail(f"make ctrl failed:\n{made.stdout}{made.stderr}")
    return LOGIC_BUILD
