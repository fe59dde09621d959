import os
import subprocess

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "ngspice_scaling.sh")

# stands in for ngspice: reports 4 s of analysis a simulated microsecond, read from the cut deck
FAKE_NGSPICE = """#!/bin/sh
length=$(sed -n 's/^tran \\$&tmax \\([0-9.]*\\)u 0.*/\\1/p' run.sp)
[ -n "$length" ] || exit 1
echo "Total analysis time (seconds) = $(awk -v l="$length" 'BEGIN { print 4 * l }')"
"""

SILENT_NGSPICE = "#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small'\n"


def setup(tmp_path, ngspice):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* deck\n.control\ntran $&tmax 9.5u 0 $&tmax\n.endc\n")
    (run / "cells.spice").write_text("* cells\n")
    spinit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "ngspice"
    spinit.mkdir(parents=True)
    (spinit / "spinit").write_text("* spinit\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(ngspice)
    (tools / "ngspice").chmod(0o755)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"), PATH=f"{tools}:{os.environ['PATH']}")
    return run, env


def test_table_of_known_times(tmp_path):
    run, env = setup(tmp_path, FAKE_NGSPICE)
    result = subprocess.run(["bash", SCRIPT, str(run)], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "| 1 | 10.0 | 0.250 |" in result.stdout
    assert "| 8 | 10.0 | 2.000 |" in result.stdout


def test_length_is_passed_on(tmp_path):
    run, env = setup(tmp_path, FAKE_NGSPICE)
    result = subprocess.run(["bash", SCRIPT, str(run), "1"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "| 6 | 4.0 | 1.500 |" in result.stdout


def test_run_without_analysis_time_fails(tmp_path):
    run, env = setup(tmp_path, SILENT_NGSPICE)
    result = subprocess.run(["bash", SCRIPT, str(run)], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "printed their analysis time" in result.stdout


def test_missing_deck_fails(tmp_path):
    run, env = setup(tmp_path, FAKE_NGSPICE)
    (run / "run.sp").unlink()
    result = subprocess.run(["bash", SCRIPT, str(run)], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    (run / "run.sp").write_text("* deck without a transient\n")
    result = subprocess.run(["bash", SCRIPT, str(run)], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode != 0
