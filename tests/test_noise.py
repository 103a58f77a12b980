import math
import subprocess
import sys
from pathlib import Path

import pytest

from embergap.measure import MeasureError
from embergap.noise import contributions, noise_report, read_totals
from test_post import fails, figures, post


def spot_file(path, parts, total=None, extra=()):
    """A print of the noise1 plot at one frequency: the spectrum, each device's total and its parts."""
    total = math.sqrt(sum(value ** 2 for value in parts.values())) if total is None else total
    lines = [f"onoise_spectrum = {total:.10e}", f"inoise_spectrum = {total * 40:.10e}"]
    for name, value in parts.items():
        lines.append(f"onoise_{name} = {value:.10e}")
        lines.append(f"onoise_{name}_flicker = {value * 0.6:.10e}")
        lines.append(f"onoise_{name}_body 1/f noise = {value * 0.8:.10e}")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


PARTS = {
    "n.x1.xloop.xcore.xm2.nsg13_lv_pmos": 300e-9,
    "n.x1.xloop.xcore.xm1.nsg13_lv_pmos": 100e-9,
    "n.x1.xloop.xcore.xr1[0].nr1": 30e-9,
    "n.x1.xloop.xcore.xr1[1].nr1": 40e-9,
    "rpd": 1e-9,
}


def test_device_groups_add_in_power(tmp_path):
    parts = contributions(read_totals(spot_file(tmp_path / "noise.txt", PARTS)))
    assert parts["core.m2"] == pytest.approx(300e-9)
    assert parts["core.m1"] == pytest.approx(100e-9)
    assert parts["core.r1"] == pytest.approx(50e-9)
    assert parts["rpd"] == pytest.approx(1e-9)


def test_loop_level_names_no_device(tmp_path):
    parts = {"n.x1.xloop.xamp.xmn1.nsg13_lv_nmos": 200e-9, "n.x1.xloop.xenb.xn0.nsg13_lv_nmos": 10e-9}
    assert set(contributions(read_totals(spot_file(tmp_path / "noise.txt", parts)))) == {"amp.mn1", "enb.n0"}


def test_report_is_ordered_and_in_nanovolts(tmp_path):
    report = noise_report(spot_file(tmp_path / "noise.txt", PARTS))
    names = list(report)
    assert names[:3] == ["density_10khz_nv", "density_core_m2_nv", "density_core_m1_nv"]
    assert report["density_core_m2_nv"] == pytest.approx(300)
    assert report["density_core_r1_nv"] == pytest.approx(50)


def test_report_order_follows_values_not_names(tmp_path):
    swapped = dict(PARTS)
    swapped["n.x1.xloop.xcore.xm1.nsg13_lv_pmos"], swapped["n.x1.xloop.xcore.xm2.nsg13_lv_pmos"] = 300e-9, 100e-9
    report = noise_report(spot_file(tmp_path / "noise.txt", swapped))
    assert list(report)[1] == "density_core_m1_nv"


def test_parts_that_miss_the_total_fail(tmp_path):
    with pytest.raises(MeasureError, match="add to"):
        noise_report(spot_file(tmp_path / "noise.txt", PARTS, total=160e-9))


def test_cli_prints_the_split(tmp_path):
    code, stdout, _ = post("noise", spot_file(tmp_path / "noise.txt", PARTS))
    assert code == 0
    assert figures(stdout)["density_core_m2_nv"] == pytest.approx(300)


@pytest.mark.parametrize("text", ["", "onoise_spectrum = 1e-7\n", "onoise_spectrum = 1e-7\nonoise_rpd = abc\n",
                                  "onoise_spectrum = 1e-7\nonoise_rpd 1e-7\n", "onoise_spectrum = nan\nonoise_rpd = 1e-7\n"])
def test_missing_or_garbled_input_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    fails("noise", path)


def test_missing_file_fails(tmp_path):
    fails("noise", tmp_path / "absent.txt")


def test_cli_prints_the_densities_before_the_filter_as_well(tmp_path):
    after = spot_file(tmp_path / "noise.txt", {name: value / 5 for name, value in PARTS.items()})
    before = spot_file(tmp_path / "noise_vraw.txt", PARTS)
    done = subprocess.run([sys.executable, "-m", "embergap.post", "noise", str(after), str(before)],
                          cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["vraw_density_core_m2_nv"] == pytest.approx(300.0, rel=1e-6)
    assert printed["density_core_m2_nv"] == pytest.approx(60.0, rel=1e-6)
