import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
from bench_times import bench_times  # noqa: E402


def run_folder(root, bench, corner, seconds, post=True):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, at in [("run.sp", 1000.0), ("run.log", 1000.0 + seconds / 2)] + ([("post.log", 1000.0 + seconds)] if post else []):
        (folder / name).write_text("")
        os.utime(folder / name, (at, at))


def test_times_add_samples_under_their_corner(tmp_path):
    run_folder(tmp_path, "wake", "tt", 120)
    run_folder(tmp_path, "dc", "tt_sample_1", 30, post=False)
    run_folder(tmp_path, "dc", "tt_sample_2", 10, post=False)
    times = bench_times(tmp_path)
    assert times[("wake", "tt")] == pytest.approx(120)
    assert times[("dc", "tt")] == pytest.approx(20)


def test_command_benches_and_faults(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    for name, at in [("command.log.cmd", 1000.0), ("command.log", 1090.0)]:
        (folder / name).write_text("")
        os.utime(folder / name, (at, at))
    run_folder(tmp_path / "faults" / "swapped_inputs" / "run", "loop", "slow_cold", 40)
    times = bench_times(tmp_path)
    assert times[("model", "tt")] == pytest.approx(90)
    assert times[("swapped_inputs: loop", "slow_cold")] == pytest.approx(40)


def test_a_run_without_a_log_fails(tmp_path):
    run_folder(tmp_path, "wake", "tt", 120)
    (tmp_path / "spec" / "wake" / "tt" / "run.log").unlink()
    (tmp_path / "spec" / "wake" / "tt" / "post.log").unlink()
    with pytest.raises(SystemExit):
        bench_times(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
