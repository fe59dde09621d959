#!/usr/bin/env python3
"""Real-number model of bhisti_clock at one corner: parameters from block runs, the model's lock and tone sweep, and its locked frequency against a short whole-circuit lock."""

import bisect
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeter  # noqa: E402
import temp_sweep  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_SPINIT = "sky130A/libs.tech/ngspice/spinit"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# detector and integrator run, windows as shares of tref
WARM_CYCLES = 4
WINDOW_STEP = 0.03
BEFORE_TRANSFER = 0.12
AFTER_TRANSFER = 0.504

# driver and ring runs
FIRST_HOLD = 2.5e-6
FIRST_MEASURE = 1.0e-6
SWEEP_HOLD = 1.5e-6
SWEEP_MEASURE = 1.0e-6
HOLD = 1.2e-6
MEASURE = 0.7e-6
SWEEP_CONTROLS = (0.0, -0.3, 0.3)
CONTROL_STEP = 0.05
RAIL_STEP = 0.05
CONTROL_RANGE = 0.75

# whole-circuit lock, as long as a number of detector cycles at the corner's tref after en
ENABLE_US = 0.2
LOCK_RUN_CYCLES = 13
LOCK_CYCLES = 4

TONE_LABELS = ("10khz", "30khz", "100khz", "300khz", "1mhz")

# parameter name printed, name in the model, scale from the printed unit to the model's
PARAMETERS = (
    ("vdd_v", "VDD_NOMINAL_V", 1.0),
    ("cref_pf", "CREF_PF", 1.0),
    ("cint_pf", "CINT_PF", 1.0),
    ("detector_zero_pol0_ns", "DETECTOR_ZERO_POL0_NS", 1.0),
    ("detector_zero_pol1_ns", "DETECTOR_ZERO_POL1_NS", 1.0),
    ("detector_slope_pol0_mv_per_ns", "DETECTOR_SLOPE_POL0_MV_PER_NS", 1.0),
    ("detector_slope_pol1_mv_per_ns", "DETECTOR_SLOPE_POL1_MV_PER_NS", 1.0),
    ("transfer_share_pol0", "TRANSFER_SHARE_POL0", 1.0),
    ("transfer_share_pol1", "TRANSFER_SHARE_POL1", 1.0),
    ("transfer_offset_pol0_mv", "TRANSFER_OFFSET_POL0_MV", 1.0),
    ("transfer_offset_pol1_mv", "TRANSFER_OFFSET_POL1_MV", 1.0),
    ("vco_control_v", "VCO_CONTROL_V", 1.0),
    ("vco_frequency_mhz", "VCO_FREQUENCY_HZ", 1e6),
    ("vco_gain_mhz_per_v", "VCO_GAIN_HZ_PER_V", 1e6),
    ("vco_vdd_khz_per_v", "VCO_VDD_HZ_PER_V", 1e3),
    ("vco_gnd_khz_per_v", "VCO_GND_HZ_PER_V", 1e3),
    ("vco_vdd_phase_per_v", "VCO_VDD_PHASE_PER_V", 1.0),
    ("vco_gnd_phase_per_v", "VCO_GND_PHASE_PER_V", 1.0),
)


class BenchError(Exception):
    pass


# decks

def pwl(points):
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def detector_schedule(windows):
    """Drive levels of the sequencer's six switch nets, and the detect windows, for the given window lengths.

    Times are multiples of tref. Each detector cycle is a detect period as long
    as its window and a transfer period of tref: xfer from 45 to 180 degrees,
    the polarity toggling at 180, the reset from 225 to 315; cm1 and cm2 run
    in every period. The run opens with a transfer period that only resets.
    Returns ({net: [(time, level)]}, [(cycle, polarity, window, window end)], stop).
    """
    events = {name: [(0.0, 0)] for name in ("det", "rst", "xfer", "pol", "cm1", "cm2")}
    marks = []

    def clocks(start, length):
        events["cm1"] += [(start + 0.125 * length, 1), (start + 0.5 * length, 0)]
        events["cm2"] += [(start + 0.625 * length, 1), (start + length, 0)]

    time, polarity = 0.0, 0
    clocks(time, 1.0)
    events["rst"] += [(time + 0.625, 1), (time + 0.875, 0)]
    time += 1.0
    for cycle, window in enumerate(windows):
        events["det"] += [(time, 1), (time + window, 0)]
        clocks(time, window)
        time += window
        marks.append((cycle, polarity, window, time))
        events["xfer"] += [(time + 0.125, 1), (time + 0.5, 0)]
        clocks(time, 1.0)
        polarity = 1 - polarity
        events["pol"] += [(time + 0.5, polarity)]
        events["rst"] += [(time + 0.625, 1), (time + 0.875, 0)]
        time += 1.0
    return events, marks, time


def level_pwl(changes, edge="0.2n"):
    """A PWL of 0 and vdd from (time in tref, level) changes, with edges of the given length."""
    points = [("0", f"{{{changes[0][1]}*vdd}}")]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append((f"{{{time:.9g}*tref}}", f"{{{level}*vdd}}"))
        points.append((f"{{{time:.9g}*tref+{edge}}}", f"{{{new}*vdd}}"))
        level = new
    return pwl(points)


def window_pulses(edges):
    """A 90 degree gate window opening at each edge time."""
    changes = [(0.0, 0)]
    for time, _ in edges:
        changes += [(time, 1), (time + 0.25, 0)]
    return changes


def deck_head(title, header, netlist):
    return [f"* {title}", header, f".include {netlist}", ".option method=gear reltol=1e-4", ".option klu"]


def detector_deck(header, netlist, windows):
    """bhisti_pd into bhisti_ota, driven as by the sequencer through kit buffers, with the driver as the load."""
    events, marks, stop = detector_schedule(windows)
    lines = deck_head("bhisti_pd and bhisti_ota: sample and control step against the detect window", header, netlist)
    lines += [
        f".include {os.path.join(ROOT, 'benches', 'replica.inc')}",
        ".param tref=250n",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "xbias vdd vss nbias ncas pbias pcas vcm vcmi bhisti_bias",
        "",
        "* switch drives through the sequencer's own kit buffers, true and complement from one net",
    ]
    for name, changes in events.items():
        if name != "det":
            lines.append(f"v{name} {name}_drive 0 {level_pwl(changes)}")
        lines += [
            f"x{name}_true {name}_drive vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2",
            f"x{name}_comp {name}_drive vss vss vdd vdd {name}_b sky130_fd_sc_hd__inv_2",
        ]
    # The detect net leaves a kit latch, opened by a 90 degree window at each det edge with
    # its input set before, as in the sequencer. The latch's rising and falling outputs differ
    # in delay and slope, which shortens det and lengthens det_b against the ring's period.
    gates = [(time - 0.125, level) for time, level in events["det"][1:]]
    lines += [
        f"vdet_next det_next 0 {level_pwl([(0.0, 0)] + gates)}",
        f"vdet_window det_window 0 {level_pwl(window_pulses(events['det'][1:]))}",
        "xdet_latch det_next det_window vdd vss vss vdd vdd det_drive sky130_fd_sc_hd__dlrtp_1",
        "* the sequencer's other gates on the detect net",
        "xdet_load1 det_drive vss vss vss vdd vdd det_load1 sky130_fd_sc_hd__xnor2_1",
        "xdet_load2 det_drive vss vss vdd vss vss vdd vdd det_load2 sky130_fd_sc_hd__and4b_1",
        "xdet_load3 det_drive vss vdd vdd vss vss vdd vdd det_load3 sky130_fd_sc_hd__nand4b_1",
        "xdet_load4 det_drive vss vdd vss vss vdd vdd det_load4 sky130_fd_sc_hd__dlrtp_1",
    ]
    lines += [
        "",
        "xpd vdd vss det det_b rst rst_b xfer xfer_b pol pol_b inp inn bhisti_pd",
        "cwire_inp inp vss 10f",
        "cwire_inn inn vss 10f",
        "xota vdd vss inp inn ctlp ctln nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b bhisti_ota",
        "cwire_ctlp ctlp vss 20f",
        "cwire_ctln ctln vss 20f",
        "xdriver vdd vss ctlp ctln nbias ncas pbias pcas vregp vregn bhisti_driver",
        "",
        "* ring replica as the driver's load, inverters with input tied to output",
        "xrn ring ring vregn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=64 ad=9.28 as=9.28 pd=82.56 ps=82.56"
        " nrd=0.0045 nrs=0.0045",
        "xrp ring ring vregp vregp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=128 nf=64 ad=18.56 as=18.56 pd=165.12"
        " ps=165.12 nrd=0.0023 nrs=0.0023",
        "",
        "* DC servos set the start with the control at zero and open at 1 ns",
        "efbp fbp 0 value={v(vcmi)+0.5*(v(ctln)-v(ctlp))}",
        "efbn fbn 0 value={v(vcmi)+0.5*(v(ctlp)-v(ctln))}",
        "ecm fcm 0 value={v(nbias)+10*(0.5*(v(ctlp)+v(ctln))-v(vcm))}",
        "vservo servo 0 pwl(0 1 1n 1 1.1n 0)",
        "sfbp fbp inp servo 0 servo",
        "sfbn fbn inn servo 0 servo",
        "scm fcm xota.vctl servo 0 servo",
        ".model servo sw(vt=0.5 vh=0.1 ron=1 roff=1e15)",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let rref_kohm = -1e-3/i(vreplica_r)",
        "set rref_kohm = \"$&rref_kohm\"",
        "alter @vreplica_c[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let cref_pf = 2e12*abs(imag(i(vreplica_c)))/(2*pi*1e6)",
        "let tref_ns = 2*0.693147181*$rref_kohm*cref_pf",
        "echo \"rref_kohm = $rref_kohm\"",
        "echo \"cref_pf = $&cref_pf\"",
        "echo \"tref_ns = $&tref_ns\"",
        "let tref_s = tref_ns*1e-9",
        f"let tstop = {stop:.9g}*tref_s",
        "set tref_s = \"$&tref_s\"",
        "set tstop = \"$&tstop\"",
        "alterparam tref = $tref_s",
        "reset",
        "save v(xpd.pp) v(xpd.pn) v(ctlp) v(ctln)",
        "tran 0.1n $tstop 0 0.3n",
        "let sample = v(xpd.pp) - v(xpd.pn)",
        "let control = v(ctlp) - v(ctln)",
        "wrdata detector.txt sample control",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", marks


def hold_windows(count, hold=HOLD, measure=MEASURE):
    """(start, stop) of the measured part of each hold of a ring run; the first hold also starts the ring."""
    windows, time = [], 0.0
    for index in range(count):
        length = FIRST_HOLD if index == 0 else hold
        part = FIRST_MEASURE if index == 0 else measure
        windows.append((time + length - part, time + length))
        time += length
    return windows


def hold_pwl(levels, key, windows):
    points = [("0", f"{{{levels[0][key]:.6g}}}")]
    for level, (_, start) in zip(levels[1:], windows):
        points.append((f"{start:.9g}", points[-1][1]))
        points.append((f"{start + 1e-9:.9g}", f"{{{level[key]:.6g}}}"))
    return pwl(points)


def ring_deck(header, netlist, levels, windows):
    """bhisti_bias, bhisti_driver and bhisti_vco on stepped control and rails; levels are dicts of control, vdd,
    vss, each held until the end of its window."""
    stop = windows[-1][1]
    lines = deck_head("bhisti_driver and bhisti_vco: frequency against control and rails", header, netlist)
    lines += [
        f"vsupply vdd 0 {hold_pwl(levels, 'vdd', windows)}",
        f"vground vss 0 {hold_pwl(levels, 'vss', windows)}",
        "xbias vdd vss nbias ncas pbias pcas vcm vcmi bhisti_bias",
        "",
        "* differential control about vcm through the integrator's output resistance",
        f"vdiff diff 0 {hold_pwl(levels, 'control', windows)}",
        "ectlp ctlp_s vcm diff 0 0.5",
        "ectln ctln_s vcm diff 0 -0.5",
        "rctlp ctlp_s ctlp 20k",
        "rctln ctln_s ctln 20k",
        "cwire_ctlp ctlp vss 20f",
        "cwire_ctln ctln vss 20f",
        "xdriver vdd vss ctlp ctln nbias ncas pbias pcas vregp vregn bhisti_driver",
        "xvco vdd vss vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco",
        "",
        "* load, four gate inputs of sky130_fd_sc_hd on each phase",
        ".subckt gates4 a vdd vss",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.377 pd=4.48 ps=4.48 nrd=0.11 nrs=0.11",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.07 nrs=0.07",
        "cy y vss 2f",
        ".ends",
        *[f"xload{index} ph{index} vdd vss gates4" for index in range(8)],
        "",
        "* a short kick so that the ring leaves its operating point",
        "ikick 0 xvco.rp0 pulse(0 20u 1n 0.2n 0.2n 2n 1)",
        "",
        ".control",
        "set num_threads=1",
        "save v(ph0) v(vss)",
        f"tran 0.1n {stop:.9g} 0 0.5n",
        "let ring = v(ph0) - v(vss)",
        "wrdata ring.txt ring",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lock_stop_us(tref_ns):
    return ENABLE_US + LOCK_RUN_CYCLES * 2 * tref_ns * 1e-3


def lock_deck(stop_us):
    """The whole circuit from the operating point near lock, en at 0.2 us, as the accuracy deck starts."""
    body = "\n".join([
        "* bhisti_clock short lock against the real-number model",
        f".include {os.path.join(ROOT, 'benches', 'harness.inc')}",
        ".param supply_start = {vdd}",
        f".include {os.path.join(ROOT, 'benches', 'near_lock.inc')}",
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd_ip 2",
        "rground vss_ip 0 2",
        f"venable enable_src 0 pwl(0 0 {ENABLE_US}u 0 {ENABLE_US + 0.01:.6g}u {{vdd}})",
        ".save v(xdut.det) v(clk_out) v(vss_ip)",
        ".control",
        "set num_threads=1",
        f"tran $&tmax {stop_us:.6g}u 0 $&tmax",
        "let clk = v(clk_out) - v(vss_ip)",
        "wrdata clk.txt clk",
        "let detector = v(xdut.det) - v(vss_ip)",
        "wrdata det.txt detector",
        "rusage everything",
        ".endc",
        ".end",
        "",
    ])
    return body


def inline_deck(folder, body, header, netlist):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "body.sp")
    with open(path, "w") as handle:
        handle.write(body)
    title, _, rest = temp_sweep.inline(path).partition("\n")
    return "\n".join([title, header, f".include {netlist}", rest, ".end", ""])


# runs

def start_ngspice(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    # the kit's models need ngspice's HSPICE compatibility mode, which signoff sets only in its own folder
    shutil.copyfile(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPINIT),
                    os.path.join(folder, ".spiceinit"))
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(folder, process, log):
    code = process.wait()
    log.close()
    text = open(os.path.join(folder, "run.log"), errors="replace").read()
    if code != 0 or re.search(r"(?m)^Error", text):
        raise BenchError(f"ngspice failed, see {folder}/run.log")
    return clockmeter.read_figures(os.path.join(folder, "run.log"))


def run_ngspice(folder, text):
    return finish_ngspice(folder, *start_ngspice(folder, text))


# detector and integrator

def read_columns(path, count):
    """An ngspice wrdata file of count vectors on one time base: the times and one list per vector."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such trace")
    times, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise BenchError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: not finite")
            if times and values[0] < times[-1]:
                raise BenchError(f"{path}:{number}: time runs backwards")
            times.append(values[0])
            for index in range(count):
                columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    return times, columns


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time * 1e6:.4f} us lies outside the trace")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    before, after = index - 1, index
    fraction = (time - times[before]) / (times[after] - times[before])
    return values[before] + fraction * (values[after] - values[before])


def exponential_crossing(short, long, rail):
    """Zero crossing and slope there of v = rail - A exp(-t / tau) through two (window, sample) points.

    Windows in ns, samples and rail in V; returns (zero_ns, slope_v_per_ns, tau_ns).
    """
    (window_a, sample_a), (window_b, sample_b) = short, long
    if window_a == window_b or not (sample_a < rail and sample_b < rail):
        raise BenchError("the two detector samples cannot place the crossing")
    ratio = (rail - sample_a) / (rail - sample_b)
    if ratio <= 0 or (ratio > 1) != (window_b > window_a):
        raise BenchError("the detector sample does not rise with the window")
    tau = (window_b - window_a) / math.log(ratio)
    zero = window_a + tau * math.log((rail - sample_a) / rail)
    return zero, rail / tau, tau


def line_through(point_a, point_b):
    """Slope and the x at which the line through two points is zero."""
    (x_a, y_a), (x_b, y_b) = point_a, point_b
    if x_a == x_b:
        raise BenchError("two points at the same abscissa")
    slope = (y_b - y_a) / (x_b - x_a)
    if slope == 0:
        raise BenchError("a flat line has no zero")
    return slope, x_a - y_a / slope


def detector_cycles_measured(times, sample, control, marks, tref_ns):
    """Per cycle: polarity, window (ns), sample before and after the transfer, and control step, with the
    sample taken positive when the charged plate has passed the other."""
    tref = tref_ns * 1e-9
    rows = []
    for cycle, polarity, window, end in marks:
        sign = -1.0 if polarity else 1.0
        before = end + BEFORE_TRANSFER
        rows.append({
            "polarity": polarity,
            "window_ns": window * tref_ns,
            "before_v": sign * value_at(times, sample, before * tref),
            "after_v": sign * value_at(times, sample, (end + AFTER_TRANSFER) * tref),
            "control_v": value_at(times, control, before * tref),
        })
    for row, following in zip(rows, rows[1:]):
        row["step_v"] = following["control_v"] - row["control_v"]
    return rows[:-1]


def detector_parameters(rows, rail, cref_pf):
    """Zero crossing, slope, share, offset and Cint from a short and a long window at each polarity."""
    result, cints = {}, []
    for polarity in (0, 1):
        mine = [row for row in rows if row["polarity"] == polarity]
        if len(mine) != 2:
            raise BenchError(f"polarity {polarity} has {len(mine)} measured windows, 2 needed")
        short, long = sorted(mine, key=lambda row: row["window_ns"])
        zero, slope, _ = exponential_crossing((short["window_ns"], short["before_v"]),
                                              (long["window_ns"], long["before_v"]), rail)
        moved = long["before_v"] - short["before_v"]
        share = 1.0 - (long["after_v"] - short["after_v"]) / moved
        gain, offset = line_through((short["before_v"], short["step_v"]), (long["before_v"], long["step_v"]))
        if not 0 < share <= 1.05:
            raise BenchError(f"polarity {polarity}: transfer share {share:.3f} is not a share")
        if gain <= 0:
            raise BenchError(f"polarity {polarity}: the control falls as the sample rises")
        cints.append(2.0 * share * cref_pf / gain)
        result[f"detector_zero_pol{polarity}_ns"] = zero
        result[f"detector_slope_pol{polarity}_mv_per_ns"] = slope * 1e3
        result[f"transfer_share_pol{polarity}"] = share
        result[f"transfer_offset_pol{polarity}_mv"] = offset * 1e3
        result[f"transfer_gain_pol{polarity}"] = gain
        tau = rail / slope
        result[f"null_window_pol{polarity}_ns"] = zero - tau * math.log(1.0 - offset / rail)
    result["cint_pf"] = sum(cints) / len(cints)
    return result


# driver and ring

def hold_frequencies(edges, windows):
    """Frequency over the whole periods of each measured window."""
    result = []
    for start, stop in windows:
        inside = [edge for edge in edges if start <= edge <= stop]
        if len(inside) < 2:
            raise BenchError(f"fewer than two ring edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


def control_for(controls, frequencies, target):
    """Control at which the ring runs at target, linear between the swept points and beyond the end ones,
    held within the driver's range."""
    points = sorted(zip(controls, frequencies))
    if len(points) < 2:
        raise BenchError("two control points are needed")
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise BenchError("the ring's frequency does not rise with the control")
    segment = 0
    while segment < len(points) - 2 and target > points[segment + 1][1]:
        segment += 1
    (c_a, f_a), (c_b, f_b) = points[segment], points[segment + 1]
    control = c_a + (target - f_a) * (c_b - c_a) / (f_b - f_a)
    return max(-CONTROL_RANGE + CONTROL_STEP, min(CONTROL_RANGE - CONTROL_STEP, control))


def lock_levels(control, vdd):
    return [
        dict(control=control, vdd=vdd, vss=0.0),
        dict(control=control - CONTROL_STEP, vdd=vdd, vss=0.0),
        dict(control=control + CONTROL_STEP, vdd=vdd, vss=0.0),
        dict(control=control, vdd=vdd + RAIL_STEP, vss=0.0),
        dict(control=control, vdd=vdd - RAIL_STEP, vss=0.0),
        dict(control=control, vdd=vdd, vss=RAIL_STEP),
        dict(control=control, vdd=vdd, vss=-RAIL_STEP),
    ]


def phase_jump(edges, before, after, step):
    """Cycles that the ring gains at a step, between the settled edge trains of the windows before and after it."""
    earlier = [index for index, edge in enumerate(edges) if before[0] <= edge <= before[1]]
    later = [index for index, edge in enumerate(edges) if after[0] <= edge <= after[1]]
    if len(earlier) < 2 or len(later) < 2 or not before[1] <= step <= after[0]:
        raise BenchError(f"the ring's phase cannot be followed across the step at {step * 1e6:.2f} us")
    first, last = earlier[-1], later[0]
    frequency_before = (earlier[-1] - earlier[0]) / (edges[earlier[-1]] - edges[earlier[0]])
    frequency_after = (later[-1] - later[0]) / (edges[later[-1]] - edges[later[0]])
    return (last - frequency_after * (edges[last] - step)) - (first + frequency_before * (step - edges[first]))


def vco_parameters(control, edges, windows):
    """Frequency, gain and rail sensitivities from the holds of lock_levels, by central differences, and
    the phase steps where VDD and then VSS step down by twice the rail step."""
    if len(windows) != 7:
        raise BenchError(f"{len(windows)} ring holds, 7 needed")
    centre, lower, upper, vdd_up, vdd_down, vss_up, vss_down = hold_frequencies(edges, windows)
    vdd_jump = phase_jump(edges, windows[3], windows[4], windows[3][1])
    vss_jump = phase_jump(edges, windows[5], windows[6], windows[5][1])
    return {
        "vco_control_v": control,
        "vco_frequency_mhz": centre * 1e-6,
        "vco_gain_mhz_per_v": (upper - lower) / (2 * CONTROL_STEP) * 1e-6,
        "vco_vdd_khz_per_v": (vdd_up - vdd_down) / (2 * RAIL_STEP) * 1e-3,
        "vco_gnd_khz_per_v": (vss_up - vss_down) / (2 * RAIL_STEP) * 1e-3,
        "vco_vdd_phase_per_v": vdd_jump / (-2 * RAIL_STEP),
        "vco_gnd_phase_per_v": vss_jump / (-2 * RAIL_STEP),
    }


def ring_edges(folder, vdd):
    times, values = clockmeter.read_trace(os.path.join(folder, "ring.txt"))
    return clockmeter.rising_edges(times, values, vdd / 2)


# clock traces of the model and the transistors

def trace_cycles(folder, level, enable):
    times, values = clockmeter.read_trace(os.path.join(folder, "clk.txt"))
    edges = clockmeter.rising_edges(times, values, level)
    times, values = clockmeter.read_trace(os.path.join(folder, "det.txt"))
    det_edges = [edge for edge in clockmeter.rising_edges(times, values, level) if edge >= enable]
    cycles = clockmeter.detector_cycles(edges, det_edges)
    return edges, cycles


def last_cycles_frequency(edges, cycles, stop, count):
    """Mean frequency over the last count whole detector cycles that end by stop."""
    if count % 2:
        raise BenchError("an odd number of detector cycles keeps the polarity alternation")
    inside = [cycle for cycle in cycles if edges[cycle[1]] <= stop]
    if len(inside) < count:
        raise BenchError(f"only {len(inside)} detector cycles before {stop * 1e6:.2f} us, {count} needed")
    first, last = inside[-count][0], inside[-1][1]
    return (last - first) / (edges[last] - edges[first])


def freq_error_pct(model, transistor):
    if transistor <= 0:
        raise BenchError("the transistors' frequency is not positive")
    return 100.0 * (model - transistor) / transistor


def loop_gain(parameters, frequency):
    """Share of a frequency error removed in one detector cycle: Kvco times the control step per second
    of period error, over f squared."""
    gain = sum(parameters[f"transfer_gain_pol{polarity}"] * parameters[f"detector_slope_pol{polarity}_mv_per_ns"]
               for polarity in (0, 1)) / 2 * 1e6
    return parameters["vco_gain_mhz_per_v"] * 1e6 * gain / frequency ** 2


def model_figures(edges, cycles, marks):
    """Locked frequency, settle time and the peak deviation of each tone, from the model's traces."""
    need = clockmeter.need
    start, stop = need(marks, "lock_start_us") * 1e-6, need(marks, "lock_stop_us") * 1e-6
    period, _ = clockmeter.mean_period(edges, cycles, start, stop, even=True)
    locked = 1.0 / period
    points = clockmeter.cycle_frequencies(edges, cycles)
    result = {
        "model_freq_mhz": locked * 1e-6,
        "lock_settle_us": clockmeter.settle_time([point for point in points if point[1] <= stop], locked, 1.0,
                                                 need(marks, "enable_us") * 1e-6) * 1e6,
    }
    for rail in ("vdd", "gnd"):
        for label in TONE_LABELS:
            name = f"{rail}_{label}"
            base_start = need(marks, f"{name}_base_start_us") * 1e-6
            tone_start = need(marks, f"{name}_start_us") * 1e-6
            tone_stop = need(marks, f"{name}_stop_us") * 1e-6
            baseline = 1.0 / clockmeter.mean_period(edges, cycles, base_start, tone_start, even=True)[0]
            result[f"{rail}_tone_{label}_pct"] = abs(clockmeter.peak_deviation_pct(points, baseline, tone_start,
                                                                                   tone_stop))
    return result


# model

def parameter_include(figures):
    """The model's parameters as SystemVerilog localparams, in the model's units."""
    lines = ["// Generated by tools/model_bench.py from the block runs at one corner."]
    for printed, name, scale in PARAMETERS:
        if printed not in figures or not math.isfinite(figures[printed]):
            raise BenchError(f"no {printed} for the model")
        lines.append(f"localparam real {name} = {figures[printed] * scale:.9e};")
    return "\n".join(lines) + "\n"


def run_model(folder, figures):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "bhisti_model_params.svh"), "w") as handle:
        handle.write(parameter_include(figures))
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    sources = [os.path.join(ROOT, "model", name) for name in
               ("bhisti_model_bench.sv", "bhisti_clock_model.sv", "bhisti_ring.sv")]
    sources += [os.path.join(ROOT, "rtl", "bhisti_seq.sv"),
                os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
    # the kit cells run as plain logic without their timing
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", folder,
                       "-s", "bhisti_model_bench", "-o", os.path.join(folder, "model.vvp")] + sources
    with open(os.path.join(folder, "compile.log"), "w") as log:
        if subprocess.run(compile_command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"iverilog failed, see {folder}/compile.log")
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(folder, "run.log"), errors="replace").read()
    if code != 0 or re.search(r"(?im)^(error|fatal)", text):
        raise BenchError(f"vvp failed, see {folder}/run.log")
    return clockmeter.read_figures(os.path.join(folder, "run.log"))


# bench

def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number")


def bench(folder, header, netlist, vdd):
    figures = {"vdd_v": vdd}

    # detector and integrator
    windows = [1.0] * WARM_CYCLES + [1 - WINDOW_STEP, 1 - WINDOW_STEP, 1 + WINDOW_STEP, 1 + WINDOW_STEP, 1.0]
    detector_folder = os.path.join(folder, "detector")
    text, marks = detector_deck(header, netlist, windows)
    printed = run_ngspice(detector_folder, text)
    for name in ("rref_kohm", "cref_pf", "tref_ns"):
        figures[name] = clockmeter.need(printed, name)
    times, (sample, control) = read_columns(os.path.join(detector_folder, "detector.txt"), 2)
    rows = detector_cycles_measured(times, sample, control, marks[WARM_CYCLES:], figures["tref_ns"])
    figures.update(detector_parameters(rows, vdd, figures["cref_pf"]))
    null_ns = (figures["null_window_pol0_ns"] + figures["null_window_pol1_ns"]) / 2
    target = 1e9 / null_ns

    # driver and ring over the control, then about the control of the model's lock
    sweep = [dict(control=control, vdd=vdd, vss=0.0) for control in SWEEP_CONTROLS]
    sweep_folder = os.path.join(folder, "ring_sweep")
    sweep_windows = hold_windows(len(sweep), SWEEP_HOLD, SWEEP_MEASURE)
    run_ngspice(sweep_folder, ring_deck(header, netlist, sweep, sweep_windows))
    swept = hold_frequencies(ring_edges(sweep_folder, vdd), sweep_windows)
    centre = control_for(SWEEP_CONTROLS, swept, target)
    levels = lock_levels(centre, vdd)
    ring_folder = os.path.join(folder, "ring_lock")
    windows = hold_windows(len(levels))
    run_ngspice(ring_folder, ring_deck(header, netlist, levels, windows))
    figures.update(vco_parameters(centre, ring_edges(ring_folder, vdd), windows))

    # the model
    model_folder = os.path.join(folder, "model")
    marks = run_model(model_folder, figures)
    edges, cycles = trace_cycles(model_folder, 0.5, clockmeter.need(marks, "enable_us") * 1e-6)
    if clockmeter.bad_cycles(cycles):
        raise BenchError(f"the model shows {clockmeter.bad_cycles(cycles)} bad detector cycles")
    figures.update(model_figures(edges, cycles, marks))
    figures["model_control_v"] = clockmeter.need(marks, "control_locked_v")
    figures["loop_gain"] = loop_gain(figures, figures["model_freq_mhz"] * 1e6)

    # the transistors, one run at a time like every other bench
    stop_us = lock_stop_us(figures["tref_ns"])
    figures["lock_stop_us"] = stop_us
    lock_folder = os.path.join(folder, "lock")
    run_ngspice(lock_folder, inline_deck(lock_folder, lock_deck(stop_us), header, netlist))
    edges, cycles = trace_cycles(lock_folder, vdd / 2, ENABLE_US * 1e-6)
    figures["lock_bad_cycles"] = clockmeter.bad_cycles(cycles)
    if figures["lock_bad_cycles"]:
        raise BenchError(f"the whole-circuit lock shows {figures['lock_bad_cycles']} bad detector cycles")
    transistor = last_cycles_frequency(edges, cycles, stop_us * 1e-6, LOCK_CYCLES)
    figures["transistor_freq_mhz"] = transistor * 1e-6
    figures["freq_error_pct"] = freq_error_pct(figures["model_freq_mhz"] * 1e6, transistor)
    return figures


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = bench(folder, open(header_path).read(), netlist, corner_vdd())
    except (BenchError, clockmeter.MeasureError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
