import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


def run_case(name, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    case = CASES / name
    done = subprocess.run(["ngspice", "-b", str(case)], cwd=case.parent, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return run_case("loop_known.sp", tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="module")
def inverted(tmp_path_factory):
    return run_case("loop_inverted.sp", tmp_path_factory.mktemp("inverted"))


def dc_phase_row(config):
    rows = [row for row in tomllib.loads((SIGNOFF / config).read_text())["spec"] if row["name"] == "loop_dc_phase"]
    assert len(rows) == 1 and rows[0]["figure"] == "loop.dc_phase_deg"
    return rows[0]


def test_dc_loop_gain(printed):
    assert printed["dc_gain_db"] == pytest.approx(39.17, abs=0.05)


def test_unity_crossing(printed):
    assert printed["unity_hz"] == pytest.approx(73.3e3, rel=0.01)


def test_phase_margin(printed):
    assert printed["phase_margin_deg"] == pytest.approx(54.5, abs=0.5)


# the poles at 1 kHz and 100 kHz turn the phase by 0.058 degrees at 1 Hz
def test_dc_phase(printed):
    assert printed["dc_phase_deg"] == pytest.approx(-0.0579, abs=0.002)


def test_inverted_loop_keeps_its_gain(inverted):
    assert inverted["dc_gain_db"] == pytest.approx(39.17, abs=0.05)


def test_inverted_dc_phase(inverted):
    assert inverted["dc_phase_deg"] == pytest.approx(179.94, abs=0.01)


# the margin alone passes an inverted loop, so the DC phase row must fail it
def test_inverted_loop_passes_the_margin(inverted):
    assert inverted["phase_margin_deg"] == pytest.approx(234.5, abs=0.5)


# both configurations that run the loop bench
@pytest.mark.parametrize("config", ["embergap.toml", "eg_amp.toml"])
def test_dc_phase_row_judges_the_sign(printed, inverted, config):
    row = dc_phase_row(config)
    assert row["min"] <= printed["dc_phase_deg"] <= row["max"]
    assert not row["min"] <= inverted["dc_phase_deg"] <= row["max"]
