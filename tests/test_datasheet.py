import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

LIMITS = '''
[[spec]]
name = "frequency_typical"
figure = "accuracy.freq_mhz"
min = 3.96
max = 4.04
unit = "MHz"
about = "Locked frequency at the typical corner"

[[spec]]
name = "jitter"
figure = "jitter.period_jitter_pct"
max = 0.1
stretch = true
about = "Period jitter"
'''


def write(folder, values, table):
    with open(os.path.join(folder, "values.csv"), "w") as handle:
        handle.write(values)
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write(table)


def test_figures_per_corner_with_their_source(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    write(tmp_path, "row,where,value,unit,netlist\nfrequency_typical,tt,4.006,MHz,schematic\n",
          "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
          "| Locked frequency at the typical corner | x | 4.006 | MHz | tt | 4.006 | 4.006 | met on the schematic |\n")
    assert datasheet.main([str(tmp_path), "--config", str(config), "--run", "a test run"]) == 0
    text = datasheet.table(datasheet.load_rows([str(config)]), datasheet.load_values(str(tmp_path)),
                           datasheet.load_status(str(tmp_path)), "a test run")
    assert "| frequency_typical | at least 3.96, at most 4.04 | MHz | tt: 4.006 | schematic | met on the schematic |" in text
    assert "| jitter (stretch) | at most 0.1 |  | not run | none | not run |" in text


def test_missing_or_garbled_input_fails(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    assert datasheet.main([str(tmp_path), "--config", str(config), "--run", "r"]) == 1
    write(tmp_path, "row;where;value\n", "")
    assert datasheet.main([str(tmp_path), "--config", str(config), "--run", "r"]) == 1
