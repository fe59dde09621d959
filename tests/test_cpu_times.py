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
    assert "| accuracy | 4.0 | not run | 2.0 | not run |" in text
    assert "| temp | 1.5 | not run | not run | not run |" in text
    assert "Total: 7.5 minutes" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_times.table(str(tmp_path / "nothing"), "a test")
    with pytest.raises(SystemExit):
        cpu_times.table(str(tmp_path), "a test")


def test_conditions_count_and_samples_stand_apart(tmp_path):
    write_log(tmp_path / "ref" / "tt_ramp_us_10", 30)
    write_log(tmp_path / "ref" / "tt_ramp_us_1000", 90)
    write_log(tmp_path / "accuracy" / "tt", 60)
    write_log(tmp_path / "accuracy" / "tt_sample_1", 600)
    (tmp_path / "values.csv").write_text("row,where\n")
    text = cpu_times.table(str(tmp_path), "a test")
    write_log(tmp_path / "accuracy" / "ss_cold", 180)
    text = cpu_times.table(str(tmp_path), "a test")
    assert "| ref | 2.0 | not run | not run | not run |" in text
    assert "| accuracy | 1.0 | 3.0 | not run | 10.0 |" in text
    assert "Total: 16.0 minutes" in text
    assert "values.csv" not in text
