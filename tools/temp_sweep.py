#!/usr/bin/env python3
"""Accuracy bench at -40, 27 and 125 C in one corner's process and supply; prints the drift."""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeter  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPERATURES = (-40, 27, 125)
KIT_SPINIT = "sky130A/libs.tech/ngspice/spinit"


def inline(path):
    """The deck's text with its .include lines replaced by the files, resolved from the deck's folder."""
    lines = []
    for line in open(path):
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            lines.append(inline(os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))))
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "".join(lines)


def deck(header, netlist, temperature):
    header = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temperature}", header)
    if f".temp {temperature}" not in header:
        raise RuntimeError("the corner's header sets no temperature")
    body = inline(os.path.join(ROOT, "benches", "accuracy.sp"))
    title, _, rest = body.partition("\n")
    # the kit cells come extracted in the netlist, as in every other whole-circuit run
    return "\n".join([title, header, f".include {netlist}", rest, ".end", ""])


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"temp_sweep: {missing} is not set", file=sys.stderr)
        return 2
    header = open(header_path).read()

    # The three runs go side by side. signoff starts this bench last, after every other
    # whole-circuit run (it follows the order of the rows), so they fill slots left idle.
    runs = {}
    for temperature in TEMPERATURES:
        run_folder = os.path.join(folder, f"temp_{temperature}")
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, "run.sp"), "w") as handle:
            handle.write(deck(header, netlist, temperature))
        # the kit's models need ngspice's HSPICE compatibility mode, which signoff sets only in its own folder
        shutil.copyfile(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPINIT),
                        os.path.join(run_folder, ".spiceinit"))
        log = open(os.path.join(run_folder, "run.log"), "w")
        runs[temperature] = (run_folder, log, subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT))

    frequencies, failed = {}, []
    for temperature, (run_folder, log, process) in runs.items():
        code = process.wait()
        log.close()
        text = open(os.path.join(run_folder, "run.log"), errors="replace").read()
        if code != 0 or re.search(r"(?m)^Error", text):
            failed.append(f"{temperature} C: ngspice failed, see {run_folder}/run.log")
            continue
        try:
            frequencies[temperature] = clockmeter.measure("accuracy", run_folder)["freq_mhz"]
        except clockmeter.MeasureError as error:
            failed.append(f"{temperature} C: {error}")
    if failed:
        print("temp_sweep: " + "; ".join(failed), file=sys.stderr)
        return 1

    for temperature, frequency in frequencies.items():
        label = f"m{-temperature}" if temperature < 0 else str(temperature)
        print(f"freq_{label}c_mhz = {frequency:.6g}")
    drift = clockmeter.temperature_drift(frequencies)
    print(f"signed_drift_pct = {drift:.6g}")
    print(f"drift_pct = {abs(drift):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
