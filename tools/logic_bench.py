#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus Verilog; prints failures and reset_unknowns."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")
RTL = "rtl/bhisti_seq.sv"
RING = "model/bhisti_ring.sv"
BENCH = "tests/logic/bhisti_seq_bench.sv"
RESET_TEST = "tests/logic/bhisti_seq_reset.sv"
IVERILOG = "iverilog"
VVP = "vvp"
# A zero-delay loop that reaches no output would spin for ever; this only turns such a hang into a failure.
HANG_S = 600
SHOWN_LINES = 20


class BenchError(Exception):
    pass


def kit_models(pdk_root):
    paths = [os.path.join(pdk_root, KIT_VERILOG, name) for name in KIT_MODELS]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"kit model {path} is missing")
    return paths


def run_tool(command, folder, log_path, what):
    try:
        with open(log_path, "w") as log:
            code = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=HANG_S).returncode
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} hung for {HANG_S} s, see {log_path}") from None
    if code != 0:
        raise BenchError(f"{what} exited with {code}, see {log_path}")
    return open(log_path, errors="replace").read()


def simulate(folder, name, top, sources, defines):
    """Compile and run one top; the text that vvp printed."""
    image = os.path.join(folder, f"{name}.vvp")
    command = [IVERILOG, "-g2012", "-o", image, "-s", top]
    command += [f"-D{define}" for define in defines]
    run_tool(command + list(sources), folder, os.path.join(folder, f"{name}.compile.log"),
             f"iverilog ({name})")
    return run_tool([VVP, "-n", image], folder, os.path.join(folder, f"{name}.log"), f"vvp ({name})")


def figure(text, name):
    values = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"unreadable figure: {name} = {values[0]}")
    return int(values[0])


def counted(text, name, marker):
    """A count that the run printed, held against the lines it printed one by one."""
    value = figure(text, name)
    lines = [line for line in text.splitlines() if line.startswith(marker)]
    if len(lines) != value:
        raise BenchError(f"{name} = {value} but the run printed {len(lines)} {marker} lines")
    return value, lines


def measure(folder, design, netlist, pdk_root):
    models = kit_models(pdk_root)
    defines = list(DEFINES) + (["GATE_NETLIST"] if netlist else [])
    bench = simulate(folder, "bench", "bhisti_seq_bench",
                     models + [os.path.join(ROOT, RING), design, os.path.join(ROOT, BENCH)], defines)
    reset = simulate(folder, "reset", "bhisti_seq_reset",
                     models + [design, os.path.join(ROOT, RESET_TEST)], defines)
    failures, failed = counted(bench, "failures", "FAIL ")
    unknowns, unknown = counted(reset, "reset_unknowns", "UNKNOWN ")
    figures = {
        "failures": failures,
        "restart_drops": figure(bench, "restart_drops"),
        "reset_unknowns": unknowns,
        "reset_cases": figure(reset, "reset_cases"),
    }
    return figures, failed + unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="gate-level netlist to run in place of the RTL")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    rtl = os.path.join(ROOT, RTL)
    design = rtl
    try:
        if args.netlist:
            design = os.path.abspath(args.netlist)
            folder = folder if os.environ.get("SIGNOFF_DIR") else os.path.join(folder, "netlist")
            if not os.path.isfile(design):
                raise BenchError(f"netlist {design} is missing (make seq)")
            if os.path.getmtime(design) < os.path.getmtime(rtl):
                raise BenchError(f"netlist {design} is older than {RTL} (make seq)")
        os.makedirs(folder, exist_ok=True)
        figures, lines = measure(folder, design, bool(args.netlist), os.environ.get("PDK_ROOT", "/opt/pdk"))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in lines[:SHOWN_LINES]:
        print(line, file=sys.stderr)
    if len(lines) > SHOWN_LINES:
        print(f"... {len(lines) - SHOWN_LINES} more in {folder}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
