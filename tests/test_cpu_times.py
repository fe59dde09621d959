import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cpu_times  # noqa: E402


def write_log(folder, seconds):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"Total analysis time (seconds) = {seconds}\nTotal elapsed time (seconds) = 999\n")


def test_minutes_per_bench_and_corner(tmp_path):
    write_log(tmp_path / "accuracy" / "tt", 240)
    write_log(tmp_path / "accuracy" / "ff_hot", 120)
    write_log(tmp_path / "temp" / "tt" / "temp_-40", 60)
    write_log(tmp_path / "temp" / "tt" / "temp_125", 30)
    text = cpu_times.table(str(tmp_path), "a test")
    assert "| accuracy | 4.0 | 2.0 |" in text
    assert "| temp | 1.5 | not run |" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_times.table(str(tmp_path / "nothing"), "a test")
    with pytest.raises(SystemExit):
        cpu_times.table(str(tmp_path), "a test")
