import os
import subprocess
import sys
from pathlib import Path

import pytest

from curves import grid, pwl, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
TIMES = grid(100e-6, 0.1e-6)


def post(kind, name, run_folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if run_folder:
        environment["SIGNOFF_DIR"] = str(run_folder)
    done = subprocess.run([sys.executable, "-m", "embergap.post", kind, str(name)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def fails(kind, path):
    code, stdout, stderr = post(kind, path)
    assert code != 0
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1
    return stderr


# data files

def tc_file(path, vref=None):
    temps = [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0]
    vref = vref or [0.5 + 5e-6 * (temp - 27) for temp in temps]
    return write_wrdata(path, {"temp-sweep": temps, "vref": vref})


def supply_file(path, vref=(0.5, 0.5001, 0.50024)):
    return write_wrdata(path, {"v-sweep": [1.08, 1.2, 1.32], "vdd": [1.08, 1.2, 1.32], "vref": list(vref)})


def wake_file(path, ready=((0, 0.0), (40e-6, 0.0), (40.2e-6, 1.2))):
    return write_wrdata(path, {
        "time": TIMES,
        "vref": pwl(TIMES, [(10.1e-6, 0.0), (30.1e-6, 0.5)]),
        "ready": pwl(TIMES, list(ready)),
        "pd": pwl(TIMES, [(10e-6, 1.2), (10.2e-6, 0.0)]),
    })


def startup_file(path, vref_end=25e-6):
    return write_wrdata(path, {
        "time": TIMES,
        "vref": pwl(TIMES, [(5e-6, 0.0), (vref_end, 0.5)]),
        "ready": pwl(TIMES, [(30e-6, 0.0), (30.2e-6, 1.2)]),
        "vdd": pwl(TIMES, [(0, 0.0), (10e-6, 1.2)]),
    })


def fall_file(path, good=((0, 0.0), (50e-6, 1.2), (150e-6, 1.2), (300e-6, 1.02), (301e-6, 0.0))):
    times = grid(1.2e-3, 1e-6)
    return write_wrdata(path, {
        "time": times,
        "vdd": pwl(times, [(0, 0.0), (50e-6, 1.2), (150e-6, 1.2), (1.15e-3, 0.0)]),
        "vref": pwl(times, [(0, 0.0), (40e-6, 0.5), (400e-6, 0.5), (1.15e-3, 0.0)]),
        "good": pwl(times, list(good)),
    })


def lowsupply_file(path):
    times = grid(20e-6, 0.1e-6)
    return write_wrdata(path, {
        "time": times,
        "vdd": pwl(times, [(0, 0.0), (5e-6, 0.4), (13e-6, 0.4), (14e-6, 0.5)]),
        "vref": pwl(times, [(0, 0.0), (20e-6, 0.2)]),
        "good": pwl(times, [(8e-6, 0.0), (8.1e-6, 0.4), (8.3e-6, 0.4), (8.4e-6, 0.0)]),
    })


# figures per kind

def test_tc(tmp_path):
    code, stdout, _ = post("tc", tc_file(tmp_path / "tc.dat"))
    assert code == 0
    assert figures(stdout) == pytest.approx({"tc_ppm": 10.0, "vref_min_v": 0.499665, "vref_max_v": 0.50029}, rel=1e-5)


def test_supply(tmp_path):
    code, stdout, _ = post("supply", supply_file(tmp_path / "supply.dat"))
    assert code == 0
    assert figures(stdout) == pytest.approx({"psrr_db": 60.0, "vref_span_uv": 240.0}, rel=1e-5)


def test_wake(tmp_path):
    code, stdout, _ = post("wake", wake_file(tmp_path / "wake.dat"))
    assert code == 0
    assert figures(stdout) == pytest.approx({"settle_us": 19.96, "ready_us": 30.0, "ready_margin_us": 10.04}, rel=1e-5)


def test_startup(tmp_path):
    code, stdout, _ = post("startup", startup_file(tmp_path / "startup.dat"))
    assert code == 0
    assert figures(stdout) == pytest.approx({"settle_us": 24.96, "ready_us": 30.1, "ready_margin_us": 5.14}, rel=1e-5)


def test_fall(tmp_path):
    code, stdout, _ = post("fall", fall_file(tmp_path / "fall.dat"))
    assert code == 0
    assert figures(stdout) == pytest.approx({"good_vref_error_mv": 0.0, "good_fall_vdd_v": 1.02}, abs=1e-6)


def test_lowsupply_glitch_on_a_plateau(tmp_path):
    code, stdout, _ = post("lowsupply", lowsupply_file(tmp_path / "lowsupply.dat"))
    assert code == 0
    assert figures(stdout) == pytest.approx({"good_high_ns": 300.0, "good_peak_ratio": 1.0}, abs=1e-6)


def test_relative_name_is_taken_from_run_folder(tmp_path):
    supply_file(tmp_path / "supply.dat")
    code, stdout, _ = post("supply", "supply.dat", run_folder=tmp_path)
    assert code == 0
    assert "psrr_db = 60" in stdout


# failures

def test_tc_outside_working_window(tmp_path):
    vref = [0.5, 0.5, 0.5, 0.5, 0.5, 0.62]
    assert "0.62 V at temp = 85" in fails("tc", tc_file(tmp_path / "tc.dat", vref))


def test_supply_flat_vref(tmp_path):
    assert "infinite" in fails("supply", supply_file(tmp_path / "supply.dat", (0.5, 0.5, 0.5)))


def test_wake_ready_never_rises(tmp_path):
    code, stdout, stderr = post("wake", wake_file(tmp_path / "wake.dat", ready=[(0, 0.0)]))
    assert code == 0
    assert "READY never rises" in stderr
    assert "ready_us = nan" in stdout and "ready_margin_us = nan" in stdout
    assert "settle_us = nan" not in stdout


def test_startup_not_settled(tmp_path):
    code, stdout, stderr = post("startup", startup_file(tmp_path / "startup.dat", vref_end=99e-6))
    assert code == 0
    assert "not settled" in stderr
    assert "settle_us = nan" in stdout and "ready_margin_us = nan" in stdout


def test_fall_good_never_high(tmp_path):
    assert "low before the fall" in fails("fall", fall_file(tmp_path / "fall.dat", good=[(0, 0.0)]))


@pytest.mark.parametrize("kind, text", [
    ("tc", None),
    ("fall", ""),
    ("lowsupply", ""),
    ("sag", ""),
    ("fall", " time vdd vref good\n 0 0 0 0\n 1e-6 1.2 0.5 1.2 0.1\n"),
    ("lowsupply", " time vdd good\n 0 0 0\n 1e-6 0.4 --\n"),
    ("sag", " time vdd vref\n 0 0 0\n 1e-6 1.08 0.5\n"),
    ("supply", ""),
    ("wake", " time vref ready pd\n 0 0 0 1.2\n 1e-6 0.5 x 0\n"),
    ("startup", " time vref ready\n 0 0 0\n 1e-6 0.5 1.2\n"),
    ("tc", " temp-sweep vref\n-40 0.5\n85 nan\n"),
    ("supply", " vdd vref\n 1.2 0.5\n"),
])
def test_bad_input(tmp_path, kind, text):
    path = tmp_path / "run.dat"
    if text is not None:
        path.write_text(text)
    fails(kind, path)


def test_usage():
    code, stdout, stderr = post("hum", "run.dat")
    assert code == 2
    assert stdout == ""
    assert "usage" in stderr
