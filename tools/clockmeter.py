#!/usr/bin/env python3
"""Frequency figures of bhisti-clock taken from a clk_out trace written by a bench."""

import argparse
import math
import os
import re
import sys

DETECTOR_PERIODS = 2
MIN_PULSE = 5e-9
DECAY_CYCLES = 5
MIN_STEP_PCT = 0.5
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(Exception):
    pass


def read_trace(path):
    """Read an ngspice wrdata file of one signal: time and value columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such trace")
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not (math.isfinite(time) and math.isfinite(value)):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            if times and time < times[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, values


def read_figures(path):
    """The 'name = number' lines of a run log, the last value of each name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name):
    if name not in figures:
        raise MeasureError(f"the run printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def rising_edges(times, values, level):
    """Times where the signal rises through level, by linear interpolation."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, level):
    return rising_edges(times, [-value for value in values], -level)


def check_pulses(rising, falling, start, stop, least=MIN_PULSE):
    """Fail on any high or low pulse of clk_out narrower than least between start and stop."""
    merged = sorted([(edge, 1) for edge in rising if start <= edge <= stop]
                    + [(edge, 0) for edge in falling if start <= edge <= stop])
    for (before, kind), (after, next_kind) in zip(merged, merged[1:]):
        if kind == next_kind:
            raise MeasureError(f"two {'rising' if kind else 'falling'} edges in a row at {after * 1e6:.4f} us")
        if after - before < least:
            raise MeasureError(
                f"clk_out pulse of {(after - before) * 1e9:.2f} ns at {before * 1e6:.4f} us")


def edges_between(edges, start, stop):
    return [edge for edge in edges if start <= edge <= stop]


class DetectorCycles(list):
    """(first, last) clk_out edge indices of each detector cycle, and the det edges left unpaired."""

    def __init__(self, cycles, strays):
        super().__init__(cycles)
        self.strays = strays


def detector_cycles(clk_edges, det_edges, gaps=()):
    """Detector cycles from det's rising edges.

    Both det and clk_out leave the ring's ph0 edge, so each det edge is paired
    with the nearest clk_out edge. A det edge with no clk_out edge within a
    quarter period is a stray: the sequencer moved off ph0. It is counted, and
    no cycle is formed across it, nor across the start of a gap in which en
    held the clock.
    """
    if len(clk_edges) < 2:
        raise MeasureError("clk_out has fewer than two rising edges")
    cycles, strays, previous = [], 0, None
    for edge in det_edges:
        if previous is not None and any(clk_edges[previous] < start and edge > start for start, _ in gaps):
            previous = None
        nearest = min(range(len(clk_edges)), key=lambda index: abs(clk_edges[index] - edge))
        if nearest + 1 < len(clk_edges):
            local = clk_edges[nearest + 1] - clk_edges[nearest]
        else:
            local = clk_edges[nearest] - clk_edges[nearest - 1]
        if abs(clk_edges[nearest] - edge) > local / 4:
            strays += 1
            previous = None
            continue
        if previous is not None:
            cycles.append((previous, nearest))
        previous = nearest
    return DetectorCycles(cycles, strays)


def bad_cycles(cycles):
    """Detector cycles that do not hold exactly two clk_out periods, and stray det edges."""
    held = sum(1 for first, last in cycles if last - first != DETECTOR_PERIODS)
    return held + getattr(cycles, "strays", 0)


def window_cycles(edges, cycles, start, stop):
    return [(first, last) for first, last in cycles if edges[first] >= start and edges[last] <= stop]


def mean_period(edges, cycles, start, stop, even=False):
    """Mean clk_out period over the whole detector cycles between start and stop."""
    inside = window_cycles(edges, cycles, start, stop)
    if even and len(inside) % 2:
        inside = inside[:-1]
    if not inside:
        raise MeasureError(
            f"no whole detector cycle between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    first, last = inside[0][0], inside[-1][1]
    return (edges[last] - edges[first]) / (last - first), inside


def cycle_frequencies(edges, cycles):
    """(start, end, frequency) of each detector cycle, per clk_out period."""
    return [(edges[first], edges[last], (last - first) / (edges[last] - edges[first]))
            for first, last in cycles]


def period_error_pct(period, reference):
    if reference <= 0:
        raise MeasureError("reference period is not positive")
    return 100.0 * (period - reference) / reference


def signed_worst(values):
    """The value of largest magnitude, with its sign; the first one wins a tie."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


def settle_time(points, final, band_pct, start):
    """Time after start until the clock runs and every later cycle stays within band_pct of final."""
    if final <= 0:
        raise MeasureError("final frequency is not positive")
    later = [point for point in points if point[0] >= start]
    if not later:
        raise MeasureError("no detector cycle after the start")
    settled = later[0][0]
    for begin, end, frequency in later:
        if abs(frequency - final) > final * band_pct / 100.0:
            settled = end
    if settled >= later[-1][1]:
        raise MeasureError("the frequency is outside the band at the end of the run")
    return settled - start


def deviation_pct(frequency, baseline):
    return 100.0 * (frequency - baseline) / baseline


def peak_deviation_pct(points, baseline, start, stop):
    """Largest deviation of a detector cycle from baseline between start and stop, signed."""
    inside = [frequency for begin, end, frequency in points if begin >= start and end <= stop]
    if not inside:
        raise MeasureError("no detector cycle in the window")
    return signed_worst([deviation_pct(frequency, baseline) for frequency in inside])


def decay_ratio(points, baseline, start, count=DECAY_CYCLES):
    """Least-squares ratio of each detector cycle's error to the one before, after a step at start.

    The loop removes a share L of the error every detector cycle, so the errors
    after a step form a geometric series of ratio 1 - L.
    """
    after = [frequency for begin, end, frequency in points if begin >= start][:count]
    if len(after) < count:
        raise MeasureError(f"only {len(after)} detector cycles after the step, {count} needed")
    errors = [deviation_pct(frequency, baseline) for frequency in after]
    if abs(errors[0]) < MIN_STEP_PCT:
        raise MeasureError(f"the step moved the frequency by {errors[0]:.3f}%, too little to judge the decay")
    return (sum(a * b for a, b in zip(errors[1:], errors[:-1]))
            / sum(error * error for error in errors[:-1]))


def cycle_errors_pct(edges, inside, period):
    """Period of each detector cycle against the window's mean period, in percent."""
    return [period_error_pct((edges[last] - edges[first]) / (last - first), period)
            for first, last in inside]


# bench figures

def accuracy(edges, cycles, figures):
    start, stop = need(figures, "window_start_us") * 1e-6, need(figures, "window_stop_us") * 1e-6
    reference = need(figures, "tref_ns") * 1e-9
    period, inside = mean_period(edges, cycles, start, stop, even=True)
    return {
        "freq_mhz": 1e-6 / period,
        "period_ns": period * 1e9,
        "period_error_pct": period_error_pct(period, reference),
        "window_cycles": len(inside),
        "worst_cycle_pct": signed_worst(cycle_errors_pct(edges, inside, period)),
    }


def lock(edges, cycles, figures):
    ramp_end = need(figures, "ramp_end_us") * 1e-6
    stop = need(figures, "stop_us") * 1e-6
    final = need(figures, "final_window_us") * 1e-6
    reference = need(figures, "tref_ns") * 1e-9
    final_period, _ = mean_period(edges, cycles, stop - final, stop)
    points = cycle_frequencies(edges, cycles)
    settle = settle_time([point for point in points if point[1] <= stop], 1.0 / final_period, 1.0, ramp_end)
    if settle > stop - final - ramp_end:
        raise MeasureError("the frequency settles inside the final window, which cannot judge it")
    inside = edges_between(edges, stop - final, stop)
    if len(inside) < 17:
        raise MeasureError("fewer than 16 periods in the final window")
    first = (inside[8] - inside[0]) / 8
    last = (inside[-1] - inside[-9]) / 8
    result = {
        "settle_us": settle * 1e6,
        "final_freq_mhz": 1e-6 / final_period,
        "final_error_pct": period_error_pct(final_period, reference),
        "drift_pct": 100.0 * (first - last) / last,
    }
    # a run that steps the integrator once locked gives the loop gain
    if "kick_stop_us" in figures:
        ratio = decay_ratio(points, 1.0 / final_period, need(figures, "kick_stop_us") * 1e-6)
        result.update(decay_ratio=ratio, loop_gain=1.0 - ratio)
    return result


def line(edges, cycles, figures):
    frequencies, errors = {}, []
    for label in ("low", "mid", "high"):
        start = need(figures, f"{label}_start_us") * 1e-6
        stop = need(figures, f"{label}_stop_us") * 1e-6
        period, inside = mean_period(edges, cycles, start, stop, even=True)
        frequencies[label] = 1.0 / period
        errors += cycle_errors_pct(edges, inside, period)
    mid = frequencies["mid"]
    changes = [100.0 * (frequencies[label] - mid) / mid for label in ("low", "high")]
    return {
        "freq_low_mhz": frequencies["low"] * 1e-6,
        "freq_mid_mhz": mid * 1e-6,
        "freq_high_mhz": frequencies["high"] * 1e-6,
        "line_pct": signed_worst(changes),
        "worst_cycle_pct": signed_worst(errors),
    }


def tone(edges, cycles, figures):
    points = cycle_frequencies(edges, cycles)
    base_start = need(figures, "base_start_us") * 1e-6
    base_stop = need(figures, "base_stop_us") * 1e-6
    baseline = 1.0 / mean_period(edges, cycles, base_start, base_stop, even=True)[0]
    result = {"base_freq_mhz": baseline * 1e-6}
    result["baseline_pct"] = peak_deviation_pct(points, baseline, base_start, base_stop)
    for name in ("vdd", "gnd"):
        start = need(figures, f"{name}_start_us") * 1e-6
        stop = need(figures, f"{name}_stop_us") * 1e-6
        result[f"{name}_tone_pct"] = abs(peak_deviation_pct(points, baseline, start, stop))
    return result


DROPS = ("detect", "transfer", "reset")


def drop_gaps(figures):
    """(start, end) of each interval with en low, from a restart run's figures."""
    length = need(figures, "drop_length_us") * 1e-6
    starts = [need(figures, f"drop_{slot}_us") * 1e-6 for slot in DROPS]
    return [(start, start + length) for start in starts]


def restart(edges, cycles, figures):
    drops = drop_gaps(figures)
    observe = need(figures, "observe_us") * 1e-6
    base_period, _ = mean_period(edges, cycles, need(figures, "base_start_us") * 1e-6, drops[0][0], even=True)
    baseline = 1.0 / base_period
    points = cycle_frequencies(edges, cycles)
    result = {"base_freq_mhz": baseline * 1e-6}
    for slot, (start, end) in zip(DROPS, drops):
        result[f"worst_{slot}_pct"] = peak_deviation_pct(points, baseline, end, end + observe)
    result["worst_pct"] = signed_worst([result[f"worst_{slot}_pct"] for slot in DROPS])
    return result


def temperature_drift(frequencies, nominal=27):
    """Largest change of frequency from its value at the nominal temperature, signed, in percent."""
    if nominal not in frequencies:
        raise MeasureError(f"no run at {nominal} C")
    if len(frequencies) < 2:
        raise MeasureError("no run away from the nominal temperature")
    base = frequencies[nominal]
    return signed_worst([100.0 * (frequency - base) / base
                         for temperature, frequency in sorted(frequencies.items()) if temperature != nominal])


BENCHES = {"accuracy": accuracy, "lock": lock, "line": line, "tone": tone, "restart": restart}

# the part of each run whose clk_out pulses are judged
SPANS = {
    "accuracy": ("window_start_us", "window_stop_us"),
    "lock": ("ramp_end_us", "stop_us"),
    "line": ("low_start_us", "high_stop_us"),
    "tone": ("base_start_us", "gnd_stop_us"),
    "restart": ("ramp_end_us", "stop_us"),
}


def measure(bench, folder):
    figures = read_figures(os.path.join(folder, "run.log"))
    level = need(figures, "threshold_v")
    times, values = read_trace(os.path.join(folder, "clk.txt"))
    edges = rising_edges(times, values, level)
    if len(edges) < 2 * DETECTOR_PERIODS + 1:
        raise MeasureError(f"clk_out has only {len(edges)} rising edges")
    start, stop = (need(figures, name) * 1e-6 for name in SPANS[bench])
    check_pulses(edges, falling_edges(times, values, level), start, stop)
    # below the specified supply, during the power-up ramp, and before en rises, det and clk_out are not judged
    enable = need(figures, "enable_us") if "enable_us" in figures else 0.0
    ramp_end = max(need(figures, "ramp_end_us"), enable) * 1e-6
    times, values = read_trace(os.path.join(folder, "det.txt"))
    det_edges = [edge for edge in rising_edges(times, values, level) if edge >= ramp_end]
    # with en low the clock stops, and no detector cycle is formed across that gap
    gaps = drop_gaps(figures) if bench == "restart" else []
    cycles = detector_cycles(edges, det_edges, gaps)
    if len(cycles) < 2:
        raise MeasureError(f"det shows only {len(cycles)} detector cycles")
    result = BENCHES[bench](edges, cycles, figures)
    result["bad_cycles"] = bad_cycles(cycles)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    try:
        result = measure(options.bench, options.dir)
    except MeasureError as error:
        print(f"clockmeter: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
