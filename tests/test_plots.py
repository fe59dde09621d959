import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import plots  # noqa: E402

VDD = 1.8
RISE = 0.2e-9
HIGH = 60e-9
TONE_LABELS = ("10khz", "30khz", "100khz", "300khz", "1mhz")


def pulses(edges, stop):
    """Piecewise-linear clock that rises through VDD/2 exactly at each edge and stays high for HIGH."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - RISE / 2, 0.0), (edge + RISE / 2, VDD),
                   (edge + HIGH - RISE / 2, VDD), (edge + HIGH + RISE / 2, 0.0)]
    points.append((stop, 0.0))
    return points


def write_trace(path, points):
    with open(path, "w") as handle:
        for time, value in points:
            handle.write(f" {time:.12e}  {value:.6e}\n")


def clock_edges(segments, first=100e-9):
    """Rising edges at the period of each (until, period) segment in turn."""
    edges, time = [], first
    for until, period in segments:
        while time < until:
            edges.append(time)
            time += period
    return edges


def write_run(folder, edges, figures, stop):
    os.makedirs(folder, exist_ok=True)
    write_trace(os.path.join(folder, "clk.txt"), pulses(edges, stop))
    write_trace(os.path.join(folder, "det.txt"), pulses([edge + 0.3e-9 for edge in edges[::2]], stop))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: whole clock\n")
        handle.write(f"threshold_v = {VDD / 2}\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


def write_model(folder, scale=1.0, leave_out=()):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write("model_freq_mhz = 4.001\n")
        for rail in ("vdd", "gnd"):
            for index, label in enumerate(TONE_LABELS):
                name = f"{rail}_tone_{label}_pct"
                if name not in leave_out:
                    handle.write(f"{name} = {scale * (0.5 - 0.1 * index):.4g}\n")


LOCK = {"ramp_end_us": 10, "stop_us": 22, "final_window_us": 5.5, "tref_ns": 250.0}
LINE = {"ramp_end_us": 0, "enable_us": 0.2, "low_start_us": 4, "low_stop_us": 6.5,
        "mid_start_us": 10, "mid_stop_us": 12.5, "high_start_us": 16, "high_stop_us": 18.5, "tref_ns": 250.0}
ACCURACY = {"ramp_end_us": 0, "enable_us": 0.2, "window_start_us": 6.5, "window_stop_us": 9.5, "tref_ns": 250.0}
LINE_MHZ = {"low": 4.0, "mid": 4.1, "high": 3.9}
TEMPERATURE_MHZ = {-40: 4.12, 27: 4.0, 125: 3.78}
VALUES = """row,where,value,unit,netlist
startup,tt,1.2,us,schematic
line_regulation,tt,-0.02,%,schematic
temperature,tt,5.5,%,schematic
supply_tone,tt,0.38,%,schematic
supply_tone,ss_cold,0.62,%,schematic
supply_tone,ff_hot,0.28,%,schematic
ground_tone,tt,0.38,%,schematic
ground_tone,ss_cold,0.51,%,schematic
ground_tone,ff_hot,0.26,%,schematic
"""


def line_edges():
    return clock_edges([(8e-6, 1 / (LINE_MHZ["low"] * 1e6)), (14e-6, 1 / (LINE_MHZ["mid"] * 1e6)),
                        (19e-6, 1 / (LINE_MHZ["high"] * 1e6))])


@pytest.fixture
def spec(tmp_path):
    """A finished run's spec folder with every input of the four plots."""
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text(VALUES)
    for corner in plots.CORNERS:
        write_run(str(folder / "lock" / corner), clock_edges([(26e-6, 250e-9)], first=7e-6), LOCK, 26.2e-6)
        write_run(str(folder / "line" / corner), line_edges(), LINE, 19e-6)
        write_model(str(folder / "model" / corner))
    for temperature, frequency in TEMPERATURE_MHZ.items():
        write_run(str(folder / "temp" / "tt" / f"temp_{temperature}"),
                  clock_edges([(10e-6, 1 / (frequency * 1e6))]), ACCURACY, 10e-6)
    return folder


def run_script(*arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def png_size(path):
    data = open(path, "rb").read(24)
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# measurements

def test_lock_cycles_of_a_4_mhz_clock_read_4_mhz(tmp_path):
    edges = clock_edges([(5e-6, 250e-9)])
    write_run(str(tmp_path), edges, LOCK, 5.2e-6)
    run = plots.lock_run(str(tmp_path))
    frequencies = [frequency for _, frequency in run["points"]]
    assert len(frequencies) == len(edges) // 2 - 1
    assert frequencies == pytest.approx([4.0] * len(frequencies), rel=1e-6)
    # the first cycle runs from the first rising edge to the third, not from a falling edge
    assert run["points"][0][0] == pytest.approx((edges[0] + edges[2]) / 2 * 1e6, abs=1e-6)
    assert run["reference_mhz"] == pytest.approx(4.0)
    assert run["ramp_end_us"] == 10
    assert run["step_us"] is None


def test_lock_marks_the_integrator_step_when_the_deck_echoes_it(tmp_path):
    write_run(str(tmp_path), clock_edges([(3e-6, 250e-9)]), {**LOCK, "kick_stop_us": 22.1}, 3.2e-6)
    assert plots.lock_run(str(tmp_path))["step_us"] == 22


def test_line_frequencies_follow_each_supply_window(tmp_path):
    write_run(str(tmp_path), line_edges(), LINE, 19e-6)
    frequencies = plots.line_frequencies(str(tmp_path))
    assert sorted(frequencies) == [1.62, 1.80, 1.98]
    assert frequencies[1.62] == pytest.approx(LINE_MHZ["low"], rel=1e-6)
    assert frequencies[1.80] == pytest.approx(LINE_MHZ["mid"], rel=1e-6)
    assert frequencies[1.98] == pytest.approx(LINE_MHZ["high"], rel=1e-6)


def test_percent_from_mid_with_frequency_falling_both_sides():
    changes = plots.percent_from_mid({1.98: 3.9, 1.62: 4.0, 1.80: 4.1})
    assert [supply for supply, _ in changes] == [1.62, 1.80, 1.98]
    assert [change for _, change in changes] == pytest.approx([-100 * 0.1 / 4.1, 0.0, -100 * 0.2 / 4.1])


def test_percent_from_mid_with_frequency_rising_with_supply():
    changes = plots.percent_from_mid({1.62: 3.9, 1.80: 4.0, 1.98: 4.2})
    assert [change for _, change in changes] == pytest.approx([-2.5, 0.0, 5.0])


def test_percent_from_mid_needs_the_mid_supply():
    with pytest.raises(plots.PlotError, match="1.80 V"):
        plots.percent_from_mid({1.62: 3.9, 1.98: 4.2})


def test_temperature_frequencies_from_each_run(spec):
    frequencies = plots.temperature_frequencies(str(spec / "temp" / "tt"))
    assert sorted(frequencies) == [-40, 27, 125]
    for temperature, frequency in TEMPERATURE_MHZ.items():
        assert frequencies[temperature] == pytest.approx(frequency, rel=1e-6)


def test_temperature_folder_names_that_differ_are_reported(spec):
    folder = spec / "temp" / "tt"
    os.rename(folder / "temp_27", folder / "temp_nominal")
    with pytest.raises(plots.PlotError, match="temp_nominal"):
        plots.temperature_frequencies(str(folder))


def test_model_tones_per_rail_in_frequency_order(tmp_path):
    write_model(str(tmp_path), scale=2.0)
    tones = plots.model_tones(str(tmp_path / "command.log"))
    assert [frequency for frequency, _ in tones["vdd"]] == [1e4, 3e4, 1e5, 3e5, 1e6]
    assert [value for _, value in tones["gnd"]] == pytest.approx([1.0, 0.8, 0.6, 0.4, 0.2])


def test_model_tone_not_a_number_fails(tmp_path):
    write_model(str(tmp_path), leave_out=["gnd_tone_30khz_pct"])
    with open(tmp_path / "command.log", "a") as handle:
        handle.write("gnd_tone_30khz_pct = nan0.3\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.model_tones(str(tmp_path / "command.log"))


# the script

def test_missing_trace_fails_with_its_name(spec, tmp_path):
    os.remove(spec / "lock" / "ss_cold" / "det.txt")
    result = run_script(spec, tmp_path / "out", "--run", "test run")
    assert result.returncode != 0
    assert "plot_startup.png" in result.stderr and "det.txt" in result.stderr
    assert not (tmp_path / "out").exists()


def test_trace_line_of_three_columns_fails(spec, tmp_path, capsys):
    with open(spec / "temp" / "tt" / "temp_125" / "det.txt", "a") as handle:
        handle.write(" 2.0e-05  0.0 0.0\n")
    assert plots.main([str(spec), str(tmp_path / "out"), "--run", "test run"]) == 1
    error = capsys.readouterr().err
    assert "plot_temperature.png" in error and "temp_125" in error and "two columns" in error


def test_garbled_trace_line_message(spec, tmp_path, capsys):
    with open(spec / "line" / "tt" / "clk.txt", "a") as handle:
        handle.write("2.0e-05 O.9\n")
    assert plots.main([str(spec), str(tmp_path / "out"), "--run", "test run"]) == 1
    error = capsys.readouterr().err
    assert "plot_supply.png" in error and "not a number" in error


def test_garbled_values_row_fails(spec, tmp_path, capsys):
    with open(spec / "values.csv", "a") as handle:
        handle.write("supply_tone,tt,high,%,schematic\n")
    assert plots.main([str(spec), str(tmp_path / "out"), "--run", "test run"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_model_figure_fails(spec, tmp_path):
    write_model(str(spec / "model" / "ff_hot"), leave_out=["gnd_tone_1mhz_pct"])
    result = run_script(spec, tmp_path / "out", "--run", "test run")
    assert result.returncode != 0
    assert "plot_tone.png" in result.stderr and "gnd_tone_1mhz_pct" in result.stderr


def test_missing_model_run_names_the_way_out(spec, tmp_path, capsys):
    os.remove(spec / "model" / "tt" / "command.log")
    assert plots.main([str(spec), str(tmp_path / "out"), "--run", "test run"]) == 1
    error = capsys.readouterr().err
    assert "command.log" in error and "--without-model" in error


def test_unknown_netlist_word_fails(spec, tmp_path, capsys):
    text = (spec / "values.csv").read_text().replace("startup,tt,1.2,us,schematic", "startup,tt,1.2,us,model")
    (spec / "values.csv").write_text(text)
    assert plots.main([str(spec), str(tmp_path / "out"), "--run", "test run"]) == 1
    assert "startup" in capsys.readouterr().err


def test_four_small_plots(spec, tmp_path):
    pytest.importorskip("matplotlib")
    out = tmp_path / "out"
    assert plots.main([str(spec), str(out), "--run", "test run"]) == 0
    for name in ("plot_startup.png", "plot_supply.png", "plot_temperature.png", "plot_tone.png"):
        path = out / name
        assert png_size(path) == (700, 450)
        assert os.path.getsize(path) < 80_000


def test_without_model_leaves_the_tone_plot_out_and_says_so(spec, tmp_path, capsys):
    pytest.importorskip("matplotlib")
    for corner in plots.CORNERS:
        os.remove(spec / "model" / corner / "command.log")
    out = tmp_path / "out"
    assert plots.main([str(spec), str(out), "--run", "test run", "--without-model"]) == 0
    assert "plot_tone.png" in capsys.readouterr().err
    assert sorted(os.listdir(out)) == ["plot_startup.png", "plot_supply.png", "plot_temperature.png"]
