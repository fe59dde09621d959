import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import clockmeter as meter  # noqa: E402

VDD = 1.8


def square(edges, high_time, stop, step=1e-9, rise=0.2e-9):
    """Sampled clock that rises through VDD/2 exactly at each given edge."""
    times, values = [], []
    time = 0.0
    while time <= stop:
        level = 0.0
        for edge in edges:
            if edge - rise / 2 <= time < edge + high_time:
                position = (time - (edge - rise / 2)) / rise
                level = VDD * min(1.0, position)
                break
        times.append(time)
        values.append(level)
        time += step
    return times, values


def write_trace(path, times, values):
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f" {time:.12e}  {value:.6e}\n")


def write_run(folder, edges, figures, high_time=100e-9, stop=None, det_edges=None):
    stop = stop if stop is not None else edges[-1] + 200e-9
    write_trace(os.path.join(folder, "clk.txt"), *square(edges, high_time, stop))
    if det_edges is None:
        det_edges = detector_edges(edges)
    write_trace(os.path.join(folder, "det.txt"), *square(det_edges, high_time, stop))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: whole clock\n")
        handle.write(f"threshold_v = {VDD / 2}\n")
        figures = {"ramp_end_us": 0.0, **figures}
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


def regular(period, count, first=100e-9):
    return [first + index * period for index in range(count)]


def detector_edges(edges, lag=0.3e-9):
    """det rises just after every other clk_out edge, as both leave the same ph0 edge."""
    return [edge + lag for edge in edges[::2]]


def measured_bad_cycles(folder, edges, det, figures):
    write_run(folder, edges, figures, det_edges=det)
    return meter.measure("accuracy", str(folder))["bad_cycles"]


def cycles(edges):
    return meter.detector_cycles(edges, detector_edges(edges))


# edges and periods

def test_rising_edges_land_on_the_rising_crossing():
    times, values = square([100e-9, 350e-9], 60e-9, 500e-9)
    edges = meter.rising_edges(times, values, VDD / 2)
    assert edges == pytest.approx([100e-9, 350e-9], abs=2e-12)


def test_falling_edges_are_not_counted():
    # high for 60 ns: a falling-edge detector would report 160 and 410 ns
    times, values = square([100e-9, 350e-9], 60e-9, 500e-9)
    edges = meter.rising_edges(times, values, VDD / 2)
    assert all(abs(edge - 160e-9) > 1e-9 and abs(edge - 410e-9) > 1e-9 for edge in edges)


def test_mean_period_uses_whole_detector_cycles():
    # alternate periods of 240 and 260 ns average to 250 ns over whole cycles only
    edges = [0.0]
    for index in range(20):
        edges.append(edges[-1] + (240e-9 if index % 2 == 0 else 260e-9))
    period, inside = meter.mean_period(edges, cycles(edges), 0.0, edges[-1])
    assert period == pytest.approx(250e-9, rel=1e-9)
    assert len(inside) == 10
    # a window with an odd count of periods drops the last one
    assert meter.mean_period(edges, cycles(edges), 0.0, edges[3])[0] == pytest.approx(250e-9, rel=1e-9)


def test_mean_period_needs_a_cycle():
    edges = [0.0, 250e-9, 500e-9]
    with pytest.raises(meter.MeasureError):
        meter.mean_period(edges, cycles(edges), 100e-9, 1e-6)


def test_period_error_sign():
    assert meter.period_error_pct(252.5e-9, 250e-9) == pytest.approx(1.0)
    assert meter.period_error_pct(247.5e-9, 250e-9) == pytest.approx(-1.0)


def test_one_leg_one_percent_high_moves_the_period_by_half_a_percent():
    # detector legs R and 1.01 R in series with C, reset to -VDD and charged toward +VDD
    resistance, capacitance = 90.15e3, 2.0e-12
    tau = (resistance + 1.01 * resistance) * capacitance
    step = tau / 200000
    time, voltage = 0.0, -VDD
    while voltage < 0.0:
        voltage += step * (VDD - voltage) / tau
        time += step
    crossing = time - step * voltage / (step * (VDD - voltage) / tau)
    reference = 2 * math.log(2) * resistance * capacitance
    edges = regular(crossing, 40)
    figures = {"window_start_us": 0.0, "window_stop_us": 1e6 * edges[-1], "tref_ns": reference * 1e9}
    result = meter.accuracy(edges, cycles(edges), figures)
    assert result["period_error_pct"] == pytest.approx(0.5, abs=0.01)


# picking the worst

def test_signed_worst_in_both_orders():
    assert meter.signed_worst([0.3, -0.4]) == -0.4
    assert meter.signed_worst([-0.4, 0.3]) == -0.4
    assert meter.signed_worst([0.5, -0.2]) == 0.5
    assert meter.signed_worst([-0.2, 0.5]) == 0.5


@pytest.mark.parametrize("low_period, high_period, expected", [
    (250e-9 / 1.002, 250e-9 / 0.997, -0.3),
    (250e-9 / 0.997, 250e-9 / 1.002, -0.3),
    (250e-9 / 1.004, 250e-9 / 0.999, 0.4),
])
def test_line_picks_the_larger_change_with_its_sign(low_period, high_period, expected):
    edges = regular(low_period, 21)
    edges += [edges[-1] + 1e-6 + index * 250e-9 for index in range(21)]
    edges += [edges[-1] + 1e-6 + index * high_period for index in range(21)]
    figures = {
        "low_start_us": 0.0, "low_stop_us": edges[20] * 1e6,
        "mid_start_us": edges[21] * 1e6, "mid_stop_us": edges[41] * 1e6,
        "high_start_us": edges[42] * 1e6, "high_stop_us": edges[62] * 1e6,
    }
    assert meter.line(edges, cycles(edges), figures)["line_pct"] == pytest.approx(expected, abs=1e-6)


def displace(edges, index, shift):
    """Move one detector edge by shift and the next by half of it: cycles of +2, -1 and -1 shift."""
    edges[index] += shift
    edges[index + 2] += shift / 2


@pytest.mark.parametrize("low_shift, high_shift, expected", [
    (-2.5e-9, 10e-9, 2.0 * 0.997), (10e-9, -2.5e-9, 2.0 * 1.002), (-10e-9, 2.5e-9, -2.0 * 1.002),
])
def test_line_worst_cycle_is_taken_against_its_own_level(low_shift, high_shift, expected):
    # each level has its own period, and the larger displacement wins in either level
    edges = regular(250e-9 / 1.002, 21)
    edges += [edges[-1] + 1e-6 + index * 250e-9 for index in range(21)]
    edges += [edges[-1] + 1e-6 + index * 250e-9 / 0.997 for index in range(21)]
    displace(edges, 10, low_shift)
    displace(edges, 52, high_shift)
    figures = {
        "low_start_us": 0.0, "low_stop_us": edges[20] * 1e6,
        "mid_start_us": edges[21] * 1e6, "mid_stop_us": edges[41] * 1e6,
        "high_start_us": edges[42] * 1e6, "high_stop_us": edges[62] * 1e6,
    }
    result = meter.line(edges, cycles(edges), figures)
    assert result["worst_cycle_pct"] == pytest.approx(expected, rel=2e-3)


def test_line_without_a_window_fails():
    edges = regular(250e-9, 63)
    figures = {"low_start_us": 0.0, "low_stop_us": edges[20] * 1e6,
               "mid_start_us": edges[21] * 1e6, "mid_stop_us": edges[41] * 1e6}
    with pytest.raises(meter.MeasureError):
        meter.line(edges, cycles(edges), figures)


# settling and deviation

def test_settle_time_is_the_end_of_the_last_cycle_outside_the_band():
    edges = [0.0]
    while edges[-1] < 30e-6:
        period = 300e-9 if edges[-1] < 10e-6 else 250e-9
        edges.append(edges[-1] + period)
    points = meter.cycle_frequencies(edges, cycles(edges))
    settle = meter.settle_time(points, 4e6, 1.0, 2e-6)
    # the first whole 250 ns cycle starts near 10 us
    assert 7.9e-6 < settle < 8.6e-6


def test_settle_time_counts_a_late_start():
    edges = [20e-6 + index * 250e-9 for index in range(80)]
    points = meter.cycle_frequencies(edges, cycles(edges))
    assert meter.settle_time(points, 4e6, 1.0, 10e-6) == pytest.approx(10e-6)


def test_settle_time_fails_when_never_settled():
    points = [(0.0, 1e-6, 4e6), (1e-6, 2e-6, 4.2e6)]
    with pytest.raises(meter.MeasureError):
        meter.settle_time(points, 4e6, 1.0, 0.0)


def kicked(period, count, step_pct, ratio, after=12):
    """Regular edges, then detector cycles whose frequency error starts at step_pct and decays by ratio."""
    edges = regular(period, count)
    stop = edges[-1]
    error = step_pct
    for _ in range(after):
        cycle_period = period / (1.0 + error / 100.0)
        edges += [edges[-1] + cycle_period, edges[-1] + 2 * cycle_period]
        error *= ratio
    return edges, stop


def test_lock_reports_error_against_the_reference():
    edges, stop = kicked(252.5e-9, 401, 3.0, 0.6)
    figures = {"ramp_end_us": 0.0, "stop_us": stop * 1e6, "final_window_us": 10.0, "kick_stop_us": stop * 1e6, "tref_ns": 250.0}
    result = meter.lock(edges, cycles(edges), figures)
    assert result["final_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["final_freq_mhz"] == pytest.approx(1e-6 / 252.5e-9)
    assert result["loop_gain"] == pytest.approx(0.4, abs=1e-6)


def decay_points(errors, baseline=4e6, start=10e-6):
    period = 2 / baseline
    return [(start + index * period, start + (index + 1) * period, baseline * (1 + error / 100))
            for index, error in enumerate(errors)]


@pytest.mark.parametrize("step, ratio", [(2.0, 0.6), (-2.0, 0.6), (2.0, 0.3), (3.0, -0.5)])
def test_decay_ratio_of_a_geometric_series(step, ratio):
    points = decay_points([step * ratio ** index for index in range(8)])
    assert meter.decay_ratio(points, 4e6, 10e-6) == pytest.approx(ratio, abs=1e-9)


def test_decay_starts_at_the_first_cycle_after_the_step():
    # a cycle before the step, with a large error of its own, is left out
    points = decay_points([5.0] + [2.0 * 0.5 ** index for index in range(6)], start=9.5e-6)
    assert meter.decay_ratio(points, 4e6, 9.6e-6) == pytest.approx(0.5, abs=1e-9)


def test_decay_needs_enough_cycles():
    with pytest.raises(meter.MeasureError):
        meter.decay_ratio(decay_points([2.0, 1.0, 0.5]), 4e6, 10e-6)


def test_decay_needs_a_step_that_moved_the_frequency():
    with pytest.raises(meter.MeasureError):
        meter.decay_ratio(decay_points([0.1 * 0.5 ** index for index in range(8)]), 4e6, 10e-6)


def test_lock_without_a_step_gives_no_loop_gain():
    edges = regular(250e-9, 401)
    figures = {"ramp_end_us": 0.0, "stop_us": edges[-1] * 1e6, "final_window_us": 10.0, "tref_ns": 250.0}
    assert "loop_gain" not in meter.lock(edges, cycles(edges), figures)


def test_lock_with_a_step_too_close_to_the_end_fails():
    edges, stop = kicked(250e-9, 401, 3.0, 0.6, after=3)
    figures = {"ramp_end_us": 0.0, "stop_us": stop * 1e6, "final_window_us": 10.0, "kick_stop_us": stop * 1e6, "tref_ns": 250.0}
    with pytest.raises(meter.MeasureError):
        meter.lock(edges, cycles(edges), figures)


@pytest.mark.parametrize("first, second", [(1.006, 0.992), (0.992, 1.006)])
def test_tone_peak_deviation_in_both_orders(first, second):
    # one detector cycle (periods 50 and 51) runs fast or slow by first, another (70, 71) by second
    periods = [250e-9] * 100
    periods[50] = periods[51] = 250e-9 / first
    periods[70] = periods[71] = 250e-9 / second
    edges = [0.0]
    for period in periods:
        edges.append(edges[-1] + period)
    figures = {
        "base_start_us": 0.0, "base_stop_us": edges[40] * 1e6,
        "vdd_start_us": edges[44] * 1e6, "vdd_stop_us": edges[60] * 1e6,
        "gnd_start_us": edges[64] * 1e6, "gnd_stop_us": edges[80] * 1e6,
    }
    result = meter.tone(edges, cycles(edges), figures)
    assert result["vdd_tone_pct"] == pytest.approx(abs(first - 1) * 100, rel=1e-6)
    assert result["gnd_tone_pct"] == pytest.approx(abs(second - 1) * 100, rel=1e-6)
    assert result["baseline_pct"] == pytest.approx(0.0, abs=1e-9)


# whole runs from files

def test_accuracy_from_files(tmp_path):
    edges = regular(247.0e-9, 60)
    figures = {"window_start_us": 1.0, "window_stop_us": 14.0, "tref_ns": 250.0}
    write_run(tmp_path, edges, figures)
    result = meter.measure("accuracy", str(tmp_path))
    assert result["freq_mhz"] == pytest.approx(1e-6 / 247.0e-9, rel=1e-5)
    assert result["period_error_pct"] == pytest.approx(-1.2, abs=1e-3)


def test_missing_trace_fails(tmp_path):
    write_run(tmp_path, regular(250e-9, 60), {"window_start_us": 1.0, "window_stop_us": 14.0,
                                              "tref_ns": 250.0})
    os.remove(tmp_path / "clk.txt")
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))
    assert meter.main(["accuracy", "--dir", str(tmp_path)]) == 1


def test_garbled_trace_fails(tmp_path):
    write_run(tmp_path, regular(250e-9, 60), {"window_start_us": 1.0, "window_stop_us": 14.0,
                                              "tref_ns": 250.0})
    with open(tmp_path / "clk.txt", "a") as handle:
        handle.write(" 1.5e-05 nan\n")
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))
    with open(tmp_path / "clk.txt", "w") as handle:
        handle.write(" 0.0 0.0\n 1e-9 0.9 0.1\n")
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))


def test_missing_reference_fails(tmp_path):
    write_run(tmp_path, regular(250e-9, 60), {"window_start_us": 1.0, "window_stop_us": 14.0})
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))
    with open(tmp_path / "run.log", "a") as handle:
        handle.write("tref_ns = nan\n")
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))


def test_a_stopped_clock_fails(tmp_path):
    write_run(tmp_path, [100e-9, 350e-9], {"window_start_us": 0.0, "window_stop_us": 14.0,
                                          "tref_ns": 250.0}, stop=14e-6)
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))


@pytest.mark.parametrize("cold, hot, expected", [
    (4.02, 3.97, -0.75), (3.97, 4.02, -0.75), (4.03, 3.99, 0.75), (3.99, 4.03, 0.75)])
def test_temperature_drift_in_both_orders(cold, hot, expected):
    assert meter.temperature_drift({-40: cold, 27: 4.0, 125: hot}) == pytest.approx(expected)


def test_temperature_drift_needs_the_nominal_run():
    with pytest.raises(meter.MeasureError):
        meter.temperature_drift({-40: 4.0, 125: 4.1})
    with pytest.raises(meter.MeasureError):
        meter.temperature_drift({27: 4.0})


# detector cycles

def test_a_missed_toggle_is_one_bad_cycle():
    edges = regular(250e-9, 41)
    det = detector_edges(edges)
    del det[7]
    found = meter.detector_cycles(edges, det)
    assert meter.bad_cycles(found) == 1
    assert meter.bad_cycles(cycles(edges)) == 0


def test_a_doubled_toggle_is_two_bad_cycles():
    edges = regular(250e-9, 41)
    det = sorted(detector_edges(edges) + [edges[9] + 0.3e-9])
    assert meter.bad_cycles(meter.detector_cycles(edges, det)) == 2


def test_a_det_edge_away_from_clk_out_is_a_stray():
    # det edge 5 moves 100 ns off its clk_out edge: one stray, and the two cycles
    # that would have used it are not formed
    edges = regular(250e-9, 41)
    det = detector_edges(edges)
    det[5] += 100e-9
    found = meter.detector_cycles(edges, det)
    assert found.strays == 1
    assert len(found) == len(det) - 3
    assert meter.bad_cycles(found) == 1
    assert (8, 12) not in found and (10, 14) not in found


def test_a_stray_det_edge_between_cycles_counts_once():
    edges = regular(250e-9, 41)
    det = sorted(detector_edges(edges) + [edges[9] + 125e-9])
    found = meter.detector_cycles(edges, det)
    assert found.strays == 1
    assert meter.bad_cycles(found) == 1


def test_odd_windows_are_trimmed_to_an_even_count():
    # detector cycles alternate 498 and 502 ns; nine cycles would read 0.09% long
    edges = [100e-9]
    for index in range(40):
        edges.append(edges[-1] + (249e-9 if (index // 2) % 2 == 0 else 251e-9))
    stop = edges[18] * 1e6
    figures = {"window_start_us": edges[0] * 1e6, "window_stop_us": stop, "tref_ns": 250.0}
    result = meter.accuracy(edges, cycles(edges), figures)
    assert result["window_cycles"] == 8
    assert result["period_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift, expected", [(10e-9, 2.0), (-10e-9, -2.0)])
def test_displaced_edges_show_in_the_worst_cycle(shift, expected):
    # the cycle before edge 20 moves by twice as much as the two after it
    edges = regular(250e-9, 41)
    edges[20] += shift
    edges[22] += shift / 2
    figures = {"window_start_us": 0.0, "window_stop_us": edges[-1] * 1e6, "tref_ns": 250.0}
    result = meter.accuracy(edges, cycles(edges), figures)
    assert result["period_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_cycle_pct"] == pytest.approx(expected, rel=1e-6)


def test_a_runt_on_clk_out_fails(tmp_path):
    edges = regular(250e-9, 60)
    figures = {"window_start_us": 1.0, "window_stop_us": 14.0, "tref_ns": 250.0}
    write_run(tmp_path, edges, figures)
    times, values = meter.read_trace(str(tmp_path / "clk.txt"))
    # a 2 ns pulse in the middle of a low phase
    start = edges[30] + 150e-9
    values = [VDD if start <= time < start + 2e-9 else value for time, value in zip(times, values)]
    write_trace(str(tmp_path / "clk.txt"), times, values)
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))


def test_bad_cycles_from_files(tmp_path):
    edges = regular(250e-9, 60)
    det = detector_edges(edges)
    del det[12]
    figures = {"window_start_us": 1.0, "window_stop_us": 14.0, "tref_ns": 250.0}
    assert measured_bad_cycles(tmp_path, edges, det, figures) == 1


def test_missing_det_trace_fails(tmp_path):
    write_run(tmp_path, regular(250e-9, 60), {"window_start_us": 1.0, "window_stop_us": 14.0,
                                              "tref_ns": 250.0})
    os.remove(tmp_path / "det.txt")
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))


def settling_at_25_us():
    """clk_out edges of a 30 us run that runs 20% slow until 25 us and at 250 ns after."""
    edges = [0.0]
    while edges[-1] < 30e-6:
        period = 300e-9 if edges[-1] < 25e-6 else 250e-9
        edges.append(edges[-1] + period)
    return edges


def test_lock_settling_inside_the_final_window_fails():
    edges = settling_at_25_us()
    figures = {"ramp_end_us": 0.0, "stop_us": edges[-1] * 1e6, "final_window_us": 10.0, "tref_ns": 250.0}
    with pytest.raises(meter.MeasureError):
        meter.lock(edges, cycles(edges), figures)


def test_lock_final_window_has_the_printed_length():
    # settled at 25 us in a 30 us run: a 4 us window after it judges the settling, a 10 us one cannot
    edges = settling_at_25_us()
    figures = {"ramp_end_us": 0.0, "stop_us": edges[-1] * 1e6, "final_window_us": 4.0, "tref_ns": 250.0}
    result = meter.lock(edges, cycles(edges), figures)
    assert result["final_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert 24.5 < result["settle_us"] < 25.5


def test_lock_without_a_final_window_fails():
    edges = regular(250e-9, 401)
    figures = {"ramp_end_us": 0.0, "stop_us": edges[-1] * 1e6, "tref_ns": 250.0}
    with pytest.raises(meter.MeasureError):
        meter.lock(edges, cycles(edges), figures)


def test_cycles_before_the_supply_ramp_ends_are_not_judged(tmp_path):
    # a stray det edge at 1.23 us, between clk_out edges, is left out while the ramp runs
    # to 2 us and counts as a bad cycle once the ramp ends at 0.5 us
    edges = regular(250e-9, 60)
    det = sorted(detector_edges(edges) + [edges[4] + 130e-9])
    figures = {"window_start_us": 4.0, "window_stop_us": 14.0, "tref_ns": 250.0}
    assert measured_bad_cycles(tmp_path, edges, det, {"ramp_end_us": 2.0, **figures}) == 0
    assert measured_bad_cycles(tmp_path, edges, det, {"ramp_end_us": 0.5, **figures}) == 1


def test_cycles_before_en_rises_are_not_judged(tmp_path):
    # the same stray at 1.23 us, with the ramp over at 0.5 us and en rising at 2 us or at 1 us
    edges = regular(250e-9, 60)
    det = sorted(detector_edges(edges) + [edges[4] + 130e-9])
    figures = {"ramp_end_us": 0.5, "window_start_us": 4.0, "window_stop_us": 14.0, "tref_ns": 250.0}
    assert measured_bad_cycles(tmp_path, edges, det, {"enable_us": 2.0, **figures}) == 0
    assert measured_bad_cycles(tmp_path, edges, det, {"enable_us": 1.0, **figures}) == 1


def test_a_missed_toggle_after_the_ramp_counts(tmp_path):
    edges = regular(250e-9, 60)
    det = detector_edges(edges)
    del det[3]
    figures = {"window_start_us": 4.0, "window_stop_us": 14.0, "tref_ns": 250.0}
    assert measured_bad_cycles(tmp_path, edges, det, {"ramp_end_us": 0.2, **figures}) == 1
    assert measured_bad_cycles(tmp_path, edges, det, {"ramp_end_us": 1.7, **figures}) == 0


def test_a_run_without_its_ramp_end_fails(tmp_path):
    write_run(tmp_path, regular(250e-9, 60), {"window_start_us": 1.0, "window_stop_us": 14.0,
                                              "tref_ns": 250.0})
    text = (tmp_path / "run.log").read_text().replace("ramp_end_us = 0.0\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(meter.MeasureError):
        meter.measure("accuracy", str(tmp_path))


# restart after en drops

def restart_run(errors, period=250e-9, length=2e-6):
    """Locked edges with a 2 us stop after 8, 13 and 18 us; the first detector cycle after each runs off by errors."""
    drops = [8e-6, 13e-6, 18e-6]
    edges, time = [], 100e-9
    for start, error in zip(drops + [23e-6], [None] + list(errors)):
        if error is not None:
            time = start - 5e-6 + length + 50e-9
            fast = period / (1 + error / 100)
            edges += [time, time + fast]
            time += 2 * fast
        while time < start:
            edges.append(time)
            time += period
    # even count per segment so every det edge sits on a clk_out edge
    figures = {"base_start_us": 2, "drop_length_us": length * 1e6, "observe_us": 3, "stop_us": 23}
    for slot, drop in zip(meter.DROPS, drops):
        figures[f"drop_{slot}_us"] = drop * 1e6
    return edges, figures


def restart_cycles(edges, figures):
    segments, current = [], []
    for edge in edges:
        if current and edge - current[-1] > 1e-6:
            segments.append(current)
            current = []
        current.append(edge)
    segments.append(current)
    det = [edge + 0.3e-9 for segment in segments for edge in segment[::2]]
    return meter.detector_cycles(edges, det, meter.drop_gaps(figures))


@pytest.mark.parametrize("errors, expected", [((0.0, 0.4, -0.6), -0.6), ((0.0, -0.6, 0.4), -0.6),
                                              ((0.8, 0.0, 0.0), 0.8)])
def test_restart_picks_the_worst_cycle_after_each_drop(errors, expected):
    edges, figures = restart_run(errors)
    cycles = restart_cycles(edges, figures)
    result = meter.restart(edges, cycles, figures)
    assert result["worst_pct"] == pytest.approx(expected, abs=0.02)
    assert result["base_freq_mhz"] == pytest.approx(4.0, abs=1e-6)


def test_no_detector_cycle_spans_a_drop():
    edges, figures = restart_run((0.0, 0.0, 0.0))
    cycles = restart_cycles(edges, figures)
    assert meter.bad_cycles(cycles) == 0
    assert all(edges[last] - edges[first] < 1e-6 for first, last in cycles)


def test_restart_without_a_drop_time_fails():
    edges, figures = restart_run((0.0, 0.0, 0.0))
    cycles = restart_cycles(edges, figures)
    del figures["drop_reset_us"]
    with pytest.raises(meter.MeasureError):
        meter.restart(edges, cycles, figures)
