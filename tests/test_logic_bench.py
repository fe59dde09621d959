import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_bench  # noqa: E402

BENCH_TEXT = """FAIL 1208.190 ns: xfer before a whole reset slot after en
FAIL 1229.023 ns: xfer is 1 in step 2 of the waiting for the first reset, expected 0
restart_drops = 217
failures = 2
"""
RESET_TEXT = "reset_cases = 1032\nreset_unknowns = 0\n"


def write(path, text):
    path.write_text(text)
    return str(path)


def test_figure_reads_its_own_line_only():
    text = "netlist_failures = 7\nfailures = 12\nrestart_drops = 3\n"
    assert logic_bench.figure(text, "failures") == 12
    assert logic_bench.figure(text, "restart_drops") == 3


@pytest.mark.parametrize("text", [
    "restart_drops = 3\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 1\nfailures = 1\n",
    "failures =\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_count_matches_printed_lines():
    value, lines = logic_bench.counted(BENCH_TEXT, "failures", "FAIL ")
    assert value == 2 and len(lines) == 2 and "1229.023" in lines[1]


@pytest.mark.parametrize("text", [
    BENCH_TEXT.replace("failures = 2", "failures = 1"),
    BENCH_TEXT.replace("failures = 2", "failures = 3"),
    BENCH_TEXT.replace("failures = 2", "failures = 0"),
])
def test_count_against_lines_fails_both_ways(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counted(text, "failures", "FAIL ")


def test_wrong_kit_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.kit_models(str(tmp_path / "nokit"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main([]) == 1
    assert "nokit" in capsys.readouterr().err


def fake_runs(monkeypatch, tmp_path, bench_text, reset_text):
    texts = {"bench": bench_text, "reset": reset_text}
    monkeypatch.setattr(logic_bench, "kit_models", lambda root: [])
    monkeypatch.setattr(logic_bench, "simulate", lambda folder, name, *rest: texts[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_figures_printed(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, BENCH_TEXT, RESET_TEXT)
    assert logic_bench.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 2" in out
    assert "reset_unknowns = 0" in out
    assert "reset_cases = 1032" in out


@pytest.mark.parametrize("bench_text, reset_text", [
    (BENCH_TEXT.replace("failures = 2\n", ""), RESET_TEXT),
    (BENCH_TEXT, RESET_TEXT.replace("reset_unknowns = 0\n", "")),
    (BENCH_TEXT, RESET_TEXT.replace("reset_unknowns = 0", "reset_unknowns = 1")),
    (BENCH_TEXT.replace("restart_drops = 217\n", ""), RESET_TEXT),
])
def test_missing_line_fails(monkeypatch, tmp_path, capsys, bench_text, reset_text):
    fake_runs(monkeypatch, tmp_path, bench_text, reset_text)
    assert logic_bench.main([]) == 1
    assert capsys.readouterr().out == ""


def test_netlist_missing_or_stale_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--netlist", str(tmp_path / "none.v")]) == 1
    stale = write(tmp_path / "stale.v", "module bhisti_seq; endmodule\n")
    os.utime(stale, (0, 0))
    assert logic_bench.main(["--netlist", stale]) == 1


def test_run_through_icarus(tmp_path):
    source = write(tmp_path / "top.sv", """module top;
  initial begin
    $display("FAIL 1.000 ns: planted");
    $display("failures = 1");
    $finish;
  end
endmodule
""")
    text = logic_bench.simulate(str(tmp_path), "top", "top", [source], [])
    assert logic_bench.counted(text, "failures", "FAIL ")[0] == 1


def test_compile_error_fails(tmp_path):
    source = write(tmp_path / "top.sv", "module top; initial begin $display(; end endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.simulate(str(tmp_path), "top", "top", [source], [])


def test_fatal_run_fails(tmp_path):
    source = write(tmp_path / "top.sv", """module top;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
""")
    with pytest.raises(logic_bench.BenchError, match="vvp"):
        logic_bench.simulate(str(tmp_path), "top", "top", [source], [])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "IVERILOG", "nosuch_iverilog")
    source = write(tmp_path / "top.sv", "module top; endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="not installed"):
        logic_bench.simulate(str(tmp_path), "top", "top", [source], [])
