#!/usr/bin/env python3
"""Datasheet plots of bhisti_clock from a finished sign-off run: python3 tools/plots.py SPEC_FOLDER OUT_FOLDER --run TEXT"""

import argparse
import csv
import math
import os
import re
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeter  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b3a", "ff_hot": "#c8402a"}
SUPPLIES = {"low": 1.62, "mid": 1.80, "high": 1.98}
NOMINAL_TEMPERATURE = 27
TONES = (("10khz", 1e4), ("30khz", 3e4), ("100khz", 1e5), ("300khz", 3e5), ("1mhz", 1e6))
TRANSISTOR_TONE_HZ = 1e5
RAILS = (("vdd", "supply_tone", "VDD"), ("gnd", "ground_tone", "ground"))
NETLISTS = {
    # signoff's word for a run with any block still on its schematic; here the detector and
    # integrator run extracted in every whole-circuit bench
    "schematic": "transistor runs, bhisti_pd and bhisti_ota extracted, the other blocks schematic",
    "layout": "extracted-layout transistor runs",
}

# 700 x 450 px
SIZE = (7.0, 4.5)
DPI = 100


class PlotError(Exception):
    pass


# run folder

def folder_of(*parts):
    path = os.path.join(*parts)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no such folder")
    return path


def read_values(spec):
    """Every figure of values.csv as {(row, where): (value, netlist)}."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: expected the columns row, where, value, unit, netlist")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{reader.line_num}: not a number: {record['value']}")
            if not math.isfinite(value) or record["netlist"] is None:
                raise PlotError(f"{path}:{reader.line_num}: garbled row")
            values[(record["row"], record["where"])] = (value, record["netlist"])
    return values


def row_value(values, row, where):
    if (row, where) not in values:
        raise PlotError(f"values.csv has no {row} at {where}")
    return values[(row, where)][0]


def source_text(values, rows):
    """What the transistor runs behind some rows of values.csv ran on, from their netlist column."""
    words = sorted({netlist for (row, _), (_, netlist) in values.items() if row in rows})
    if not words:
        raise PlotError(f"values.csv has no {' or '.join(rows)} row")
    unknown = [word for word in words if word not in NETLISTS]
    if unknown:
        raise PlotError(f"values.csv names the netlist '{unknown[0]}' for {' or '.join(rows)}, not a transistor run")
    return " and ".join(NETLISTS[word] for word in words)


# measurements

def clock_cycles(folder, level, start=0.0):
    """clk_out rising edges and the detector cycles that det marks from start on."""
    times, values = clockmeter.read_trace(os.path.join(folder, "clk.txt"))
    edges = clockmeter.rising_edges(times, values, level)
    times, values = clockmeter.read_trace(os.path.join(folder, "det.txt"))
    det_edges = [edge for edge in clockmeter.rising_edges(times, values, level) if edge >= start]
    return edges, clockmeter.detector_cycles(edges, det_edges)


def lock_run(folder):
    """Frequency of every detector cycle of a lock run, from the first det edge of the supply ramp on."""
    figures = clockmeter.read_figures(os.path.join(folder, "run.log"))
    edges, cycles = clock_cycles(folder, clockmeter.need(figures, "threshold_v"))
    if len(cycles) < 2:
        raise clockmeter.MeasureError(f"det shows only {len(cycles)} detector cycles")
    points = [((start + end) / 2 * 1e6, frequency * 1e-6)
              for start, end, frequency in clockmeter.cycle_frequencies(edges, cycles)]
    return {
        "points": points,
        "ramp_end_us": clockmeter.need(figures, "ramp_end_us"),
        "reference_mhz": 1e3 / clockmeter.need(figures, "tref_ns"),
        "step_us": figures.get("stop_us") if "kick_stop_us" in figures else None,
    }


def line_frequencies(folder):
    """Mean frequency in MHz over the line run's window at each supply, keyed by the supply in volts."""
    result = clockmeter.measure("line", folder)
    return {SUPPLIES[label]: result[f"freq_{label}_mhz"] for label in SUPPLIES}


def percent_from_mid(frequencies, mid=SUPPLIES["mid"]):
    """(supply, change from the frequency at mid in percent) in rising supply."""
    if mid not in frequencies:
        raise PlotError(f"no frequency at {mid:.2f} V")
    base = frequencies[mid]
    if base <= 0:
        raise PlotError(f"the frequency at {mid:.2f} V is not positive")
    return [(supply, 100.0 * (frequency - base) / base) for supply, frequency in sorted(frequencies.items())]


def temperature_frequencies(folder):
    """Accuracy-window frequency in MHz of each temp_<C> run of the temperature sweep."""
    frequencies = {}
    for name in sorted(os.listdir(folder)):
        match = re.fullmatch(r"temp_(-?\d+)", name)
        if match and os.path.isdir(os.path.join(folder, name)):
            run = os.path.join(folder, name)
            try:
                frequencies[int(match.group(1))] = clockmeter.measure("accuracy", run)["freq_mhz"]
            except clockmeter.MeasureError as error:
                raise clockmeter.MeasureError(f"{run}: {error}")
    if NOMINAL_TEMPERATURE not in frequencies:
        found = ", ".join(sorted(os.listdir(folder)))
        raise PlotError(f"{folder}: no temp_{NOMINAL_TEMPERATURE} run among: {found}")
    if len(frequencies) < 2:
        raise PlotError(f"{folder}: no run away from {NOMINAL_TEMPERATURE} C")
    return frequencies


def model_tones(path):
    """Peak deviation in percent at each tone frequency, per rail, from the model bench's printout."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log; run the model bench, or leave this plot out with --without-model")
    printed = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = clockmeter.FIGURE.match(line)
            if not match or not match.group(1).endswith("_pct"):
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: not finite: {line.strip()}")
            printed[match.group(1)] = value
    tones = {}
    for rail, _, _ in RAILS:
        tones[rail] = []
        for label, frequency in TONES:
            name = f"{rail}_tone_{label}_pct"
            if name not in printed:
                raise PlotError(f"{path}: the model printed no {name}")
            tones[rail].append((frequency, printed[name]))
    return tones


# plots

def start_figure(title, note, columns=1):
    from matplotlib.figure import Figure
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots(1, columns, sharey=True, squeeze=False)[0]
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.015, textwrap.fill(note, 135), fontsize=7, color="#444444")
    figure.subplots_adjust(left=0.11, right=0.97, top=0.88, bottom=0.17, wspace=0.08)
    for axis in axes:
        axis.grid(True, color="#dddddd", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def save(figure, path):
    # no software tag, so that a rerun on another matplotlib gives the same file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


def draw_startup(data, note, path):
    figure, (axis,) = start_figure("Start-up and lock: frequency of each detector cycle", note)
    for corner, run in data.items():
        times, frequencies = zip(*run["points"])
        axis.plot(times, frequencies, "-o", color=COLOURS[corner], markersize=2.5, linewidth=1.0, label=corner)
        axis.axhline(run["reference_mhz"], color=COLOURS[corner], linestyle=":", linewidth=0.8)
    for ramp_end in sorted({run["ramp_end_us"] for run in data.values()}):
        axis.axvline(ramp_end, color="black", linestyle="--", linewidth=0.8)
        axis.annotate("supply ramp end", (ramp_end, 0.62), xycoords=("data", "axes fraction"),
                      xytext=(4, 0), textcoords="offset points", ha="left", va="center", fontsize=8)
    for step in sorted({run["step_us"] for run in data.values() if run["step_us"] is not None}):
        axis.axvline(step, color="grey", linestyle="--", linewidth=0.8)
        axis.annotate("integrator step", (step, 0.2), xycoords=("data", "axes fraction"),
                      xytext=(-4, 0), textcoords="offset points", ha="right", va="bottom", fontsize=8)
    axis.set_xlabel("Time from supply ramp start (us)", fontsize=9)
    axis.set_ylabel("Frequency (MHz)", fontsize=9)
    axis.legend(fontsize=8, loc="center right", bbox_to_anchor=(1.0, 0.62), title="dotted: 1/tref", title_fontsize=7)
    save(figure, path)


def draw_supply(data, note, path):
    figure, (axis,) = start_figure("Frequency against supply, change from 1.80 V", note)
    for corner, frequencies in data.items():
        supplies, changes = zip(*percent_from_mid(frequencies))
        label = f"{corner} ({frequencies[SUPPLIES['mid']]:.3f} MHz at 1.80 V)"
        axis.plot(supplies, changes, "-o", color=COLOURS[corner], markersize=4, linewidth=1.2, label=label)
    axis.axhline(0.0, color="black", linewidth=0.6)
    axis.set_xticks(sorted(SUPPLIES.values()))
    axis.set_xlabel("Supply (V)", fontsize=9)
    axis.set_ylabel("Frequency change (%)", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, path)


def draw_temperature(frequencies, note, path):
    figure, (axis,) = start_figure("Frequency against temperature at tt", note)
    temperatures = sorted(frequencies)
    values = [frequencies[temperature] for temperature in temperatures]
    axis.plot(temperatures, values, "-o", color=COLOURS["tt"], markersize=4, linewidth=1.2)
    base = frequencies[NOMINAL_TEMPERATURE]
    for temperature, value in zip(temperatures, values):
        axis.annotate(f"{value:.3f} MHz\n{100.0 * (value - base) / base:+.2f}%", (temperature, value),
                      xytext=(0, 8), textcoords="offset points", ha="center", fontsize=8)
    axis.margins(x=0.1, y=0.25)
    axis.set_xticks(temperatures)
    axis.set_xlabel("Temperature (C)", fontsize=9)
    axis.set_ylabel("Frequency (MHz)", fontsize=9)
    save(figure, path)


def draw_tone(data, note, path):
    from matplotlib.lines import Line2D
    figure, axes = start_figure("Peak frequency deviation against tone frequency", note, columns=2)
    for axis, (rail, row, name) in zip(axes, RAILS):
        for corner, (tones, transistor) in data.items():
            frequencies, deviations = zip(*tones[rail])
            axis.plot(frequencies, deviations, "-o", color=COLOURS[corner], markersize=3, linewidth=1.2)
            axis.plot([TRANSISTOR_TONE_HZ], [transistor[rail]], "x", color=COLOURS[corner], markersize=8,
                      markeredgewidth=2)
        axis.set_xscale("log")
        axis.set_title(f"Tone on {name}", fontsize=9)
        axis.set_xlabel("Tone frequency (Hz)", fontsize=9)
    axes[0].set_ylabel("Peak frequency deviation (%)", fontsize=9)
    axes[0].set_ylim(bottom=0)
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.2, label=corner) for corner in data]
    handles += [Line2D([], [], color="grey", marker="o", markersize=3, linewidth=1.2, label="model"),
                Line2D([], [], color="grey", marker="x", markersize=7, markeredgewidth=2, linestyle="",
                       label="transistors")]
    axes[1].legend(handles=handles, fontsize=8, loc="lower left")
    save(figure, path)


# plot inputs

def startup_inputs(spec, values, run):
    data = {corner: lock_run(folder_of(spec, "lock", corner)) for corner in CORNERS}
    return data, f"From the {source_text(values, ['startup'])} of {run}."


def supply_inputs(spec, values, run):
    data = {corner: line_frequencies(folder_of(spec, "line", corner)) for corner in CORNERS}
    return data, f"From the {source_text(values, ['line_regulation'])} of {run}."


def temperature_inputs(spec, values, run):
    data = temperature_frequencies(folder_of(spec, "temp", "tt"))
    return data, f"From the {source_text(values, ['temperature'])} of {run}."


def tone_inputs(spec, values, run):
    data = {}
    for corner in CORNERS:
        tones = model_tones(os.path.join(spec, "model", corner, "command.log"))
        transistor = {rail: row_value(values, row, corner) for rail, row, _ in RAILS}
        data[corner] = (tones, transistor)
    source = source_text(values, [row for _, row, _ in RAILS])
    return data, (f"Lines from the real-number model, crosses from the {source} of the 100 kHz tone bench, "
                  f"both of {run}.")


PLOTS = (
    ("plot_startup.png", startup_inputs, draw_startup),
    ("plot_supply.png", supply_inputs, draw_supply),
    ("plot_temperature.png", temperature_inputs, draw_temperature),
    ("plot_tone.png", tone_inputs, draw_tone),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/bhisti_clock/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run as named on every figure")
    parser.add_argument("--without-model", action="store_true", help="leave out the tone plot, which needs the model bench")
    options = parser.parse_args(argv)

    plots = list(PLOTS)
    if options.without_model:
        plots = [plot for plot in plots if plot[0] != "plot_tone.png"]
        print("plots: plot_tone.png left out (--without-model)", file=sys.stderr)

    # every input is read before anything is drawn, so a run with a gap leaves no partial set
    inputs, failed = [], []
    try:
        values = read_values(options.spec)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, read, draw in plots:
        try:
            inputs.append((name, draw, *read(options.spec, values, options.run)))
        except (PlotError, clockmeter.MeasureError, OSError) as error:
            failed.append(f"plots: {name}: {error}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is not installed", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    os.makedirs(options.out, exist_ok=True)
    for name, draw, data, note in inputs:
        path = os.path.join(options.out, name)
        draw(data, note, path)
        print(f"{path}: {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
