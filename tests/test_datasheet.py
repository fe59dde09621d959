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
                           datasheet.load_status(str(tmp_path)), "a test run",
                           datasheet.load_netlists([str(config)]))
    assert "| frequency_typical | at least 3.96, at most 4.04 | MHz | tt: 4.006 | none | met on the schematic |" in text
    assert "| jitter (stretch) | at most 0.1 |  | not run | none | not run |" in text


def test_missing_or_garbled_input_fails(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    assert datasheet.main([str(tmp_path), "--config", str(config), "--run", "r"]) == 1
    write(tmp_path, "row;where;value\n", "")
    assert datasheet.main([str(tmp_path), "--config", str(config), "--run", "r"]) == 1


BLOCKS = '''
[library]
cells = ["bhisti_pd", "bhisti_vco", "bhisti_bias"]
schematic = "build/{cell}.spice"

[[cell]]
name = "bhisti_pd"
layout = "build/bhisti_pd.gds"

[[cell]]
name = "sky130_fd_sc_hd__inv_2"
schematic = ""
parasitics = "c"

[[bench]]
name = "accuracy"
deck = "benches/accuracy.sp"

[[bench]]
name = "temp"
command = "python3 tools/temp_sweep.py"
cell = ["bhisti_bias"]
'''


def test_source_names_each_block_by_its_netlist(tmp_path):
    config = tmp_path / "blocks.toml"
    config.write_text(BLOCKS)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "accuracy.sp").write_text("* deck naming bhisti_bias in a comment\n.include top.inc\nxload a b sky130_fd_sc_hd__inv_2\n")
    (tmp_path / "benches" / "top.inc").write_text("xpd a b bhisti_pd\nxvco a b bhisti_vco\n")
    netlists = datasheet.load_netlists([str(config)])
    assert datasheet.source_text("accuracy.period_error_pct", netlists, str(tmp_path)) == \
        "extracted layout: bhisti_pd; kit cells extracted; schematic: bhisti_vco"
    assert datasheet.source_text("temp.drift_pct", netlists, str(tmp_path)) == "schematic: bhisti_bias"
    assert datasheet.source_text("model.freq_error_pct", netlists, str(tmp_path)) == "none"


def test_missing_included_file_fails(tmp_path):
    config = tmp_path / "blocks.toml"
    config.write_text(BLOCKS)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "accuracy.sp").write_text("* deck\n.include gone.inc\n")
    netlists = datasheet.load_netlists([str(config)])
    try:
        datasheet.source_text("accuracy.period_error_pct", netlists, str(tmp_path))
    except datasheet.DatasheetError as error:
        assert "gone.inc" in str(error)
    else:
        raise AssertionError("a missing include passed")
