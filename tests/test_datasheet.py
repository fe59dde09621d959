import os
import pytest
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


MODEL_LOG = """model_freq_mhz = 4.00478
transistor_freq_mhz = 4.00592
freq_error_pct = -0.0285849
vco_gain_mhz_per_v = 6.8009
vco_vdd_khz_per_v = 121.76
vco_gnd_khz_per_v = -117.94
loop_gain = 0.446931
lock_settle_us = 2.9321
""" + "".join(f"{rail}_tone_{key}_pct = {0.1 * (index + 1) + (0.05 if rail == 'gnd' else 0):.3f}\n"
              for rail in ("vdd", "gnd") for index, (key, _) in enumerate(datasheet.TONES))


def model_folder(tmp_path, corners, text=MODEL_LOG):
    for corner in corners:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def tone_values(corners):
    return {name: [{"row": name, "where": corner, "value": str(value), "unit": "%", "netlist": "schematic"}
                   for corner, value in zip(corners, values)]
            for name, values in (("supply_tone", (0.378, 0.618)), ("ground_tone", (0.379, 0.509)))}


def test_model_section_prints_the_model_and_the_transistor_point(tmp_path):
    corners = ["tt", "ss_cold"]
    model_folder(tmp_path, corners)
    text = datasheet.model_section(str(tmp_path), corners, tone_values(corners))
    assert "| Model against transistors (%) | -0.0286 | -0.0286 |" in text
    assert "| VDD, 10 kHz | 0.1 | 0.1 |" in text
    assert "| ground, 1 MHz | 0.55 | 0.55 |" in text
    assert "| VDD, 100 kHz, transistors (row supply_tone) | 0.378 | 0.618 |" in text
    assert "| ground, 100 kHz, transistors (row ground_tone) | 0.379 | 0.509 |" in text


def test_model_section_fails_without_its_inputs(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.model_section(str(tmp_path), ["tt"], tone_values(["tt"]))
    model_folder(tmp_path, ["tt"], MODEL_LOG.replace("loop_gain = 0.446931\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no loop_gain"):
        datasheet.model_section(str(tmp_path), ["tt"], tone_values(["tt"]))
    (tmp_path / "model" / "tt" / "command.log").write_text(MODEL_LOG)
    with pytest.raises(datasheet.DatasheetError, match="no supply_tone"):
        datasheet.model_section(str(tmp_path), ["tt"], {})


def test_model_figures_refuse_a_garbled_number(tmp_path):
    model_folder(tmp_path, ["tt"], "loop_gain = 0.4x\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.model_figures(str(tmp_path), "tt")


def test_misses_list_unmet_rows_and_pending_items():
    rows = {"a": {"about": "row a"}, "b": {"about": "row b", "stretch": True}, "c": {"about": "row c"}}
    values = {"b": [{"where": "tt", "value": "5.7"}]}
    status = {"row a": "met on the schematic", "row b": "missed on the schematic (stretch)"}
    text = datasheet.misses(rows, values, status, [("ci_budget", "over by 3 minutes")])
    assert "- a " not in text
    assert "- b (stretch row, missed on the schematic (stretch)): tt: 5.7" in text
    assert "- c (not run): no figure" in text
    assert "- ci_budget: over by 3 minutes" in text


def test_pending_rows_need_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("model_row  not built\nlonely_key\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.load_pending(str(path))
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.load_pending(str(tmp_path / "missing"))


def test_a_missing_plot_fails(tmp_path):
    (tmp_path / "one.png").write_bytes(b"png")
    assert "![one.png](one.png)" in datasheet.plots_section(str(tmp_path), ["one.png"])
    with pytest.raises(datasheet.DatasheetError, match="no such plot"):
        datasheet.plots_section(str(tmp_path), ["one.png", "two.png"])


def test_summary_puts_corners_in_columns_and_samples_as_a_range():
    rows = {"a": {"about": "row a", "min": -1, "max": 1, "unit": "%"},
            "b": {"about": "row b", "max": 0.1, "unit": "%", "stretch": True},
            "c": {"about": "row c", "max": 0}}
    values = {"a": [{"where": "tt sample 2", "value": "-0.3"}, {"where": "tt sample 1", "value": "0.2"},
                    {"where": "tt sample 3", "value": "0.05"}],
              "b": [{"where": "ss_cold", "value": "0.23"}, {"where": "tt", "value": "0.28"}]}
    status = {"row a": "met on the schematic", "row b": "missed on the schematic (stretch)"}
    text = datasheet.summary_table(rows, values, status, ["tt", "ss_cold"])
    assert "| a | at least -1, at most 1 | -0.3 to 0.2 |  | % |" in text
    assert "| b (stretch) | at most 0.1 | **0.28** | **0.23** | % |" in text
    assert "| c | at most 0 | **not run** |  |  |" in text
