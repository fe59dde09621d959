import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import clockmeter  # noqa: E402
import model_bench as bench  # noqa: E402

RAIL = 1.8
TAU_NS = 360.0
TREF_NS = 250.0


def ideal_sample(window_ns, tau_ns=TAU_NS):
    return RAIL * (1 - 2 * math.exp(-window_ns / tau_ns))


# detector

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_of_the_ideal_detector(order):
    points = [(242.5, ideal_sample(242.5)), (257.5, ideal_sample(257.5))][::order]
    zero, slope, tau = bench.exponential_crossing(*points, RAIL)
    assert zero == pytest.approx(TAU_NS * math.log(2), abs=1e-9)
    assert slope == pytest.approx(RAIL / TAU_NS, rel=1e-9)
    assert tau == pytest.approx(TAU_NS, rel=1e-9)


def test_crossing_of_a_sample_that_falls_fails():
    with pytest.raises(bench.BenchError):
        bench.exponential_crossing((242.5, 0.03), (257.5, -0.03), RAIL)


def synthetic_detector(shares, offsets, cint_pf, cref_pf=2.0):
    """A detector run's trace with known share, offset and Cint, the sample stored as pp - pn."""
    windows = [1.0, 1 - 0.03, 1 - 0.03, 1 + 0.03, 1 + 0.03, 1.0]
    _, marks, stop = bench.detector_schedule(windows)
    marks = marks[1:]
    times, sample, control = [0.0], [0.0], [0.0]
    level = 0.0
    for cycle, polarity, window, end in marks:
        before = ideal_sample(window * TREF_NS)
        after = before - shares[polarity] * before
        gain = 2 * shares[polarity] * cref_pf / cint_pf
        sign = -1.0 if polarity else 1.0
        for time, value, held in ((end, before, level), (end + 0.3, after, level + gain * (before - offsets[polarity]))):
            times += [time * TREF_NS * 1e-9, time * TREF_NS * 1e-9 + 1e-12]
            sample += [sample[-1], sign * value]
            control += [control[-1], held]
        level = control[-1]
    times.append(stop * TREF_NS * 1e-9)
    sample.append(sample[-1])
    control.append(control[-1])
    return times, sample, control, marks


def test_detector_parameters_have_the_known_answer():
    shares, offsets = (0.9, 0.95), (-0.002, 0.0005)
    times, sample, control, marks = synthetic_detector(shares, offsets, 18.0)
    rows = bench.detector_cycles_measured(times, sample, control, marks, TREF_NS)
    result = bench.detector_parameters(rows, RAIL, 2.0)
    for polarity in (0, 1):
        assert result[f"detector_zero_pol{polarity}_ns"] == pytest.approx(TAU_NS * math.log(2), abs=1e-6)
        assert result[f"detector_slope_pol{polarity}_mv_per_ns"] == pytest.approx(1e3 * RAIL / TAU_NS, rel=1e-6)
        assert result[f"transfer_share_pol{polarity}"] == pytest.approx(shares[polarity], rel=1e-9)
        assert result[f"transfer_offset_pol{polarity}_mv"] == pytest.approx(1e3 * offsets[polarity], abs=1e-9)
    assert result["cint_pf"] == pytest.approx(18.0, rel=1e-9)
    # a positive offset asks for a longer window, a negative one for a shorter
    assert result["null_window_pol1_ns"] > TAU_NS * math.log(2) > result["null_window_pol0_ns"]
    slope = RAIL / TAU_NS
    assert result["null_window_pol0_ns"] == pytest.approx(TAU_NS * math.log(2) - 2e-3 / slope, abs=0.01)


def test_detector_with_one_polarity_missing_fails():
    times, sample, control, marks = synthetic_detector((0.9, 0.9), (0.0, 0.0), 18.0)
    rows = bench.detector_cycles_measured(times, sample, control, marks, TREF_NS)
    with pytest.raises(bench.BenchError):
        bench.detector_parameters([row for row in rows if row["polarity"] == 0], RAIL, 2.0)


def test_schedule_keeps_the_slots_apart():
    events, marks, stop = bench.detector_schedule([1.0, 0.97, 1.03])

    def highs(name):
        changes = events[name]
        return [(time, changes[index + 1][0]) for index, (time, level) in enumerate(changes) if level == 1]

    detects = highs("det")
    assert [round(end - start, 9) for start, end in detects] == [1.0, 0.97, 1.03]
    for (start, end), (xfer_start, xfer_end) in zip(detects, highs("xfer")):
        assert xfer_start == pytest.approx(end + 0.125) and xfer_end == pytest.approx(end + 0.5)
    # polarity toggles after each transfer and before the reset that follows
    toggles = [time for time, level in events["pol"][1:]]
    resets = [start for start, _ in highs("rst")][1:]
    for toggle, (_, xfer_end), reset in zip(toggles, highs("xfer"), resets):
        assert xfer_end <= toggle < reset
    assert [mark[1] for mark in marks] == [0, 1, 0]
    assert stop == pytest.approx(1.0 + sum(1.0 + window for window in (1.0, 0.97, 1.03)))


# driver and ring

def test_hold_frequencies_have_the_known_answer():
    windows = bench.hold_windows(3)
    edges, time = [], 0.0
    for (start, stop), frequency in zip(windows, (3e6, 4e6, 5e6)):
        time = start
        while time <= stop:
            edges.append(time)
            time += 1.0 / frequency
    result = bench.hold_frequencies(edges, windows)
    assert result == pytest.approx([3e6, 4e6, 5e6], rel=1e-9)


def test_hold_without_edges_fails():
    with pytest.raises(bench.BenchError):
        bench.hold_frequencies([0.1e-6, 0.2e-6], bench.hold_windows(2))


@pytest.mark.parametrize("order", [1, -1])
def test_control_for_the_target(order):
    controls, frequencies = [(-0.4, 0.0, 0.4)[::order], (3e6, 5e6, 7e6)[::order]]
    assert bench.control_for(controls, frequencies, 4e6) == pytest.approx(-0.2)
    assert bench.control_for(controls, frequencies, 6.5e6) == pytest.approx(0.3)
    assert bench.control_for(controls, frequencies, 2e6) == pytest.approx(-0.6)
    assert bench.control_for(controls, frequencies, 20e6) == pytest.approx(0.7)


def test_control_of_a_falling_ring_fails():
    with pytest.raises(bench.BenchError):
        bench.control_for((-0.4, 0.0, 0.4), (7e6, 5e6, 3e6), 4e6)


def ring_train(windows, frequencies, jumps):
    """Edges of a ring whose frequency is set by hold and whose phase jumps by the given cycles as a hold
    begins; edges fall where the phase crosses a whole cycle."""
    edges, phase, last = [], 0.3, 0
    starts = [0.0] + [stop for _, stop in windows[:-1]]
    for start, (_, stop), frequency, jump in zip(starts, windows, frequencies, jumps):
        phase += jump
        cycle = max(last + 1, math.ceil(phase))
        while start + (cycle - phase) / frequency < stop:
            edges.append(start + (cycle - phase) / frequency)
            last = cycle
            cycle += 1
        phase += frequency * (stop - start)
    return edges


def test_phase_jump_has_the_known_answer_and_sign():
    windows = bench.hold_windows(3)
    for jump in (0.02, -0.02):
        edges = ring_train(windows, (4e6, 4.1e6, 4.1e6), (0.0, jump, 0.0))
        assert bench.phase_jump(edges, windows[0], windows[1], windows[0][1]) == pytest.approx(jump, abs=1e-4)
    with pytest.raises(bench.BenchError):
        bench.phase_jump(edges, windows[1], windows[0], windows[0][1])


def test_vco_parameters_have_signs_and_factors():
    step, rail = bench.CONTROL_STEP, bench.RAIL_STEP
    frequencies = [4e6, 4e6 - 6e6 * step, 4e6 + 6e6 * step, 4e6 + 1e5 * rail, 4e6 - 1e5 * rail,
                   4e6 - 2e5 * rail, 4e6 + 2e5 * rail]
    jumps = (0.0, 0.0, 0.0, 0.0, -0.02, 0.0, 0.01)
    windows = bench.hold_windows(7)
    result = bench.vco_parameters(-0.1, ring_train(windows, frequencies, jumps), windows)
    assert result["vco_gain_mhz_per_v"] == pytest.approx(6.0, rel=1e-3)
    assert result["vco_vdd_khz_per_v"] == pytest.approx(100.0, rel=1e-2)
    assert result["vco_gnd_khz_per_v"] == pytest.approx(-200.0, rel=1e-2)
    assert result["vco_frequency_mhz"] == pytest.approx(4.0, rel=1e-4)
    assert result["vco_vdd_phase_per_v"] == pytest.approx(0.2, abs=2e-3)
    assert result["vco_gnd_phase_per_v"] == pytest.approx(-0.1, abs=2e-3)
    with pytest.raises(bench.BenchError):
        bench.vco_parameters(-0.1, ring_train(windows, frequencies, jumps), windows[:-1])


# frequency figures

def alternating_cycles(first, second, count):
    edges, time = [0.0], 0.0
    for index in range(count):
        frequency = first if index % 2 == 0 else second
        for _ in range(2):
            time += 1.0 / frequency
            edges.append(time)
    cycles = [(2 * index, 2 * index + 2) for index in range(count)]
    return edges, cycles


def test_last_cycles_take_the_end_of_the_run():
    edges, cycles = alternating_cycles(4.0e6, 4.2e6, 10)
    stop = edges[-1]
    frequency = bench.last_cycles_frequency(edges, cycles, stop, 4)
    assert frequency == pytest.approx(2 / (1 / 4.0e6 + 1 / 4.2e6), rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.last_cycles_frequency(edges, cycles, stop, 3)
    with pytest.raises(bench.BenchError):
        bench.last_cycles_frequency(edges, cycles, edges[4], 4)


def test_frequency_error_sign():
    assert bench.freq_error_pct(4.01e6, 4.0e6) == pytest.approx(0.25)
    assert bench.freq_error_pct(3.99e6, 4.0e6) == pytest.approx(-0.25)
    with pytest.raises(bench.BenchError):
        bench.freq_error_pct(4.0e6, 0.0)


def test_loop_gain_has_the_known_answer():
    parameters = {"transfer_gain_pol0": 0.2, "transfer_gain_pol1": 0.2, "detector_slope_pol0_mv_per_ns": 5.0,
                  "detector_slope_pol1_mv_per_ns": 5.0, "vco_gain_mhz_per_v": 6.8}
    assert bench.loop_gain(parameters, 4e6) == pytest.approx(6.8e6 * 0.2 * 5e6 / 16e12)


# files

def test_columns_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "detector.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    times, (first, second) = bench.read_columns(str(path), 2)
    assert times == [0.0, 1e-9] and first == [1.0, 3.0] and second == [2.0, 4.0]
    path.write_text(" 0 1 0 2\n 1e-9 x 1e-9 4\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(path), 2)
    path.write_text(" 0 1 0\n 1e-9 3 1e-9 4\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(path), 2)
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(tmp_path / "missing.txt"), 2)


def test_parameter_include_needs_every_parameter():
    figures = {printed: 1.5 for printed, _, _ in bench.PARAMETERS}
    text = bench.parameter_include(figures)
    assert "localparam real VCO_GAIN_HZ_PER_V = 1.500000000e+06;" in text
    assert text.count("localparam real") == len(bench.PARAMETERS)
    del figures["vco_gnd_khz_per_v"]
    with pytest.raises(bench.BenchError):
        bench.parameter_include(figures)
    figures["vco_gnd_khz_per_v"] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.parameter_include(figures)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_missing_corner_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(bench.BenchError):
        bench.corner_vdd()


# the model itself, with an ideal detector

def ideal_parameters(offset_mv=0.0, vdd_sensitivity=0.0):
    zero = TAU_NS * math.log(2)
    return {
        "vdd_v": RAIL, "cref_pf": 2.0, "cint_pf": 18.0,
        "detector_zero_pol0_ns": zero, "detector_zero_pol1_ns": zero,
        "detector_slope_pol0_mv_per_ns": 1e3 * RAIL / TAU_NS, "detector_slope_pol1_mv_per_ns": 1e3 * RAIL / TAU_NS,
        "transfer_share_pol0": 0.9, "transfer_share_pol1": 0.9,
        "transfer_offset_pol0_mv": offset_mv, "transfer_offset_pol1_mv": offset_mv,
        "vco_control_v": 0.0, "vco_frequency_mhz": 3.9, "vco_gain_mhz_per_v": 6.0,
        "vco_vdd_khz_per_v": vdd_sensitivity, "vco_gnd_khz_per_v": -vdd_sensitivity,
        "vco_vdd_phase_per_v": 0.0, "vco_gnd_phase_per_v": 0.0,
    }


def model_run(folder, parameters):
    marks = bench.run_model(str(folder), parameters)
    edges, cycles = bench.trace_cycles(str(folder), 0.5, clockmeter.need(marks, "enable_us") * 1e-6)
    assert clockmeter.bad_cycles(cycles) == 0
    return bench.model_figures(edges, cycles, marks)


def test_model_locks_to_the_detector_crossing(tmp_path):
    figures = model_run(tmp_path / "ideal", ideal_parameters())
    assert figures["model_freq_mhz"] == pytest.approx(1e3 / (TAU_NS * math.log(2)), rel=2e-5)
    assert 0 < figures["lock_settle_us"] < 10


def test_model_offset_lengthens_the_period(tmp_path):
    figures = model_run(tmp_path / "offset", ideal_parameters(offset_mv=5.0))
    slope = RAIL / TAU_NS
    assert 1e3 / figures["model_freq_mhz"] == pytest.approx(TAU_NS * math.log(2) + 5e-3 / slope, abs=0.02)


def test_model_tone_follows_the_ring_sensitivity(tmp_path):
    quiet = model_run(tmp_path / "quiet", ideal_parameters())
    loud = model_run(tmp_path / "loud", ideal_parameters(vdd_sensitivity=2000.0))
    # 2 MHz/V puts 2.5% on the ring at the tone's crest, and a detector cycle of half a 1 MHz
    # tone period averages its crest down by 2/pi, to 1.59%, which the loop cannot follow
    assert loud["vdd_tone_1mhz_pct"] == pytest.approx(2.5 * 2 / math.pi, abs=0.3)
    assert loud["gnd_tone_1mhz_pct"] == pytest.approx(2.5 * 2 / math.pi, abs=0.3)
    # the loop removes most of a slow tone
    assert loud["vdd_tone_10khz_pct"] < 0.2 * loud["vdd_tone_1mhz_pct"]
    assert quiet["vdd_tone_1mhz_pct"] < 0.3


# decks

def test_lock_deck_runs_whole_detector_cycles_and_inlines(tmp_path):
    stop = bench.lock_stop_us(250.0)
    assert stop == pytest.approx(0.2 + 13 * 0.5)
    text = bench.inline_deck(str(tmp_path), bench.lock_deck(stop), ".param vdd=1.8\n", "/x/cells.spice")
    assert text.startswith("* bhisti_clock short lock")
    assert "tran $&tmax 6.7u 0 $&tmax" in text
    assert "pwl(0 0 0.2u 0 0.21u {vdd})" in text
    assert ".include harness.inc" not in text and text.count(".subckt bhisti_clock ") == 1
    assert sum(1 for line in text.splitlines() if line.strip().lower() == ".end") == 1


def test_detector_deck_drives_every_switch_pair():
    text, marks = bench.detector_deck(".param vdd=1.8\n", "/x/cells.spice", [1.0, 0.97, 1.03])
    assert text.startswith("* bhisti_pd and bhisti_ota")
    for name in ("det", "rst", "xfer", "pol", "cm1", "cm2"):
        assert f"x{name}_true {name}_drive vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2" in text
        assert f"x{name}_comp {name}_drive vss vss vdd vdd {name}_b sky130_fd_sc_hd__inv_2" in text
    assert [mark[2] for mark in marks] == [1.0, 0.97, 1.03]
    assert text.rstrip().endswith(".end")
    # det leaves a kit latch, as in the sequencer, and not a source
    assert "xdet_latch det_next det_window vdd vss vss vdd vdd det_drive sky130_fd_sc_hd__dlrtp_1" in text
    assert not any(line.startswith("vdet ") for line in text.splitlines())


def test_latch_windows_open_at_each_det_edge():
    events, _, _ = bench.detector_schedule([1.0, 0.97])
    windows = bench.window_pulses(events["det"][1:])
    expected = [(0.0, 0), (1.0, 1), (1.25, 0), (2.0, 1), (2.25, 0), (3.0, 1), (3.25, 0), (3.97, 1), (4.22, 0)]
    assert [time for time, _ in windows] == pytest.approx([time for time, _ in expected])
    assert [level for _, level in windows] == [level for _, level in expected]
