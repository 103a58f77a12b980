import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "loop_known.sp"


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=CASE.parent, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def test_dc_loop_gain(printed):
    assert printed["dc_gain_db"] == pytest.approx(39.17, abs=0.05)


def test_unity_crossing(printed):
    assert printed["unity_hz"] == pytest.approx(73.3e3, rel=0.01)


def test_phase_margin(printed):
    assert printed["phase_margin_deg"] == pytest.approx(54.5, abs=0.5)
