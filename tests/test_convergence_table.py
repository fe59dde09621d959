import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import convergence_table  # noqa: E402


def record(tmp_path, lines):
    path = tmp_path / "line.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def line_runs(full, half):
    lines = []
    for corner in convergence_table.CORNERS:
        lines.append(f"line {corner}: line_pct={full}, worst_cycle_pct=0.03, bad_cycles=0")
        lines.append(f"line_half_step {corner}: line_pct={half}, worst_cycle_pct=0.02, bad_cycles=0")
    return lines


def test_change_is_half_step_minus_full_and_judged_against_the_bar(tmp_path):
    runs = convergence_table.read_record(record(tmp_path, line_runs(-0.0191, -0.0187)))
    text = "\n".join(convergence_table.rows("line", runs))
    assert "| line.line_pct | tt | -0.0191% | -0.0187% | +0.0004 points | yes |" in text
    runs = convergence_table.read_record(record(tmp_path, line_runs(0.02, -0.04)))
    assert "| line.line_pct | ss_cold | +0.0200% | -0.0400% | -0.0600 points | no |" in "\n".join(
        convergence_table.rows("line", runs))
    runs = convergence_table.read_record(record(tmp_path, line_runs(-0.04, 0.02)))
    assert "| line.line_pct | ff_hot | -0.0400% | +0.0200% | +0.0600 points | no |" in "\n".join(
        convergence_table.rows("line", runs))


def test_a_missing_run_a_missing_figure_or_a_garbled_number_fails(tmp_path):
    runs = convergence_table.read_record(record(tmp_path, line_runs(0.01, 0.01)[:-1]))
    with pytest.raises(convergence_table.TableError, match="lacks a run"):
        convergence_table.rows("line", runs)
    lines = [text.replace("line_pct=0.01, ", "") for text in line_runs(0.01, 0.01)]
    with pytest.raises(convergence_table.TableError, match="no line_pct"):
        convergence_table.rows("line", convergence_table.read_record(record(tmp_path, lines)))
    with pytest.raises(convergence_table.TableError, match="not a number"):
        convergence_table.read_record(record(tmp_path, ["line tt: line_pct=0.0x1"]))
    with pytest.raises(convergence_table.TableError, match="no such file"):
        convergence_table.read_record(str(tmp_path / "none.txt"))
