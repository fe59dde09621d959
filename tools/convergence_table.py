#!/usr/bin/env python3
"""Table of the step-halving record: each whole-circuit figure at the CI step limit and at half of it."""

import argparse
import os
import re
import sys

FIGURES = {
    "accuracy": (("period_error_pct", "%"), ("worst_cycle_pct", "%"), ("control_v", "V"),
                 ("input_cm_error_mv", "mV"), ("power_uw", "uW"), ("bad_cycles", "")),
    "lock": (("final_error_pct", "%"), ("settle_us", "us"), ("loop_gain", ""), ("drift_pct", "%"),
             ("input_cm_error_mv", "mV"), ("bad_cycles", "")),
    "line": (("line_pct", "%"), ("worst_cycle_pct", "%"), ("bad_cycles", "")),
    "tone": (("baseline_pct", "%"), ("vdd_tone_pct", "%"), ("gnd_tone_pct", "%"), ("bad_cycles", "")),
}
CORNERS = ("tt", "ss_cold", "ff_hot")
BAR_POINTS = 0.05
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


class TableError(Exception):
    pass


def read_record(path):
    """{(bench, corner): {name: value}} from what signoff sim printed."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    runs = {}
    for line in open(path, errors="replace"):
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for pair in match.group(3).split(", "):
            name, equals, value = pair.partition("=")
            if not equals:
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise TableError(f"{path}: {name.strip()} = {value} is not a number")
        runs[(match.group(1), match.group(2))] = figures
    return runs


def rows(bench, runs):
    lines = []
    for corner in CORNERS:
        full, half = runs.get((bench, corner)), runs.get((bench + "_half_step", corner))
        if full is None or half is None:
            raise TableError(f"{bench} at {corner}: the record lacks a run")
        for name, unit in FIGURES[bench]:
            if name not in full or name not in half:
                raise TableError(f"{bench} at {corner}: no {name}")
            a, b = full[name], half[name]
            if name == "bad_cycles":
                lines.append(f"| {bench}.{name} | {corner} | {a:g} | {b:g} | | {'yes' if a == 0 and b == 0 else 'no'} |")
            elif unit == "%":
                verdict = "yes" if abs(b - a) < BAR_POINTS else "no"
                lines.append(f"| {bench}.{name} | {corner} | {a:+.4f}% | {b:+.4f}% | {b - a:+.4f} points | {verdict} |")
            else:
                lines.append(f"| {bench}.{name} | {corner} | {a:.4g} {unit} | {b:.4g} {unit} | {b - a:+.2g} {unit} "
                             "| (not a percentage) |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder of BENCH.txt records")
    options = parser.parse_args(argv)
    lines = ["| Figure | Corner | 0.6 ns | 0.3 ns | Change | Within 0.05 points |", "|---|---|---|---|---|---|"]
    try:
        for bench in FIGURES:
            lines += rows(bench, read_record(os.path.join(options.folder, f"{bench}.txt")))
    except TableError as error:
        print(f"convergence_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
