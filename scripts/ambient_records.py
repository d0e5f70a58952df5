#!/usr/bin/env python3
"""Record of the light-step run with OOK on top"""

import argparse
import re
import sys
from pathlib import Path

from block_tables import STAMP, TableError, read_figures
from datasheet_plots import PlotError, read_conditions, read_view

BENCH = "ambient_records"
TAIL_LINES = 12
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.M)

# figures the deck prints, in the order of the record
FIGURES = [
    ("rec_settle_on_us", "us", "Time after the light comes on until the mid level stays within 5 mV of its last lit level"),
    ("rec_settle_off_us", "us", "Time after the light goes until the mid level stays within 5 mV of the dark level before the step"),
    ("rec_mid_dark_v", "V", "Mid level in the dark, 20 us to 40 us"),
    ("rec_mid_lit_v", "V", "Mid level under light, 270 us to 290 us"),
    ("rec_mid_end_v", "V", "Mid level in the dark again, 570 us to 590 us"),
    ("rec_shift_mv", "mV", "Dark mid level less the lit mid level"),
    ("rec_lit_drift_mv", "mV", "Lit mid level, 270 us to 290 us, less that of 250 us to 270 us"),
    ("rec_end_offset_mv", "mV", "Mid level at the end less the dark level before the step"),
    ("rec_on_dip_mv", "mV", "Largest fall of the mid level below its lit level after the light comes on"),
    ("rec_off_peak_mv", "mV", "Largest rise of the mid level above the dark level after the light goes"),
    ("rec_ook_dark_mv", "mV", "Peak-to-peak out in the dark, 20 us to 40 us"),
    ("rec_ook_lit_mv", "mV", "Peak-to-peak out under light, 270 us to 290 us"),
    ("rec_ook_end_mv", "mV", "Peak-to-peak out in the dark again, 570 us to 590 us"),
]

INTRODUCTION = """\
# Light-step records with OOK

The PRBS-7 on-off keying of the func bench (0 and 10 uA, 1 ns edges, 100 Mb/s, range L, 10 pF
photodiode) runs on top of a steady light step. The steady photocurrent rises from 0 to 100 uA at
40 us and falls back to 0 at 290 us, and the run ends at 590 us. The deck is
`benches/ambient_records.sp`, with the pattern repeated by `benches/prbs7_repeat.inc` and a step
ceiling of 100 ps, as in func. The mid level of the eye is out through an ideal buffer and a 5 us
RC, so the settling times include a few us of filter lag. The run takes well over an hour of one
core and stays out of CI. You can repeat it with the command below.
"""


def run_folder(runs, corner):
    return Path(runs) / "spec" / BENCH / corner


def log_tail(path, count=TAIL_LINES):
    if not path.is_file():
        return [f"{path}: no such file"]
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-count:]


def length(directory):
    """Return the time points and minutes of a run, from its log and the times of its files."""
    log, deck = directory / "run.log", directory / "run.sp"
    if not (log.is_file() and deck.is_file()):
        return "unknown", "unknown"
    rows = DATA_ROWS.findall(log.read_text(errors="replace"))
    minutes = (log.stat().st_mtime - deck.stat().st_mtime) / 60
    return (rows[-1] if rows else "none"), f"{minutes:.0f} min"


def describe(directory):
    """Return the corner line and netlist view of a run, or what is missing."""
    try:
        conditions = read_conditions(directory / "run.sp")
    except PlotError as error:
        conditions = f"unknown ({error})"
    try:
        view = read_view(directory / "cells.spice")
    except PlotError as error:
        view = f"unknown ({error})"
    return conditions, view


def render(runs, corner, command, commit):
    """Return the record's text and whether the run finished with every figure."""
    directory = run_folder(runs, corner)
    conditions, view = describe(directory)
    points, minutes = length(directory)
    finished = (Path(runs) / STAMP).is_file()
    try:
        figures = read_figures(directory)
    except TableError:
        figures = {}
    missing = [name for name, _, _ in FIGURES if name not in figures]
    complete = finished and not missing

    lines = [INTRODUCTION, "## Run", "", "| Item | Value |", "|---|---|",
             f"| Command | `{command}` |",
             f"| Corner | {corner} ({conditions}) |",
             f"| Netlist | {view} |",
             f"| Commit | {commit} |",
             f"| Run folder | `{directory}` |",
             f"| Time points | {points} |",
             f"| Run time | {minutes} |",
             f"| Finished | {'yes' if complete else 'no'} |", ""]

    lines += ["## Figures", ""]
    if figures:
        lines += ["| Figure | Value | Meaning |", "|---|---|---|"]
        for name, unit, meaning in FIGURES:
            value = f"{float(figures[name]):.4g} {unit}" if name in figures else "not printed"
            lines.append(f"| {name} | {value} | {meaning} |")
        lines.append("")
    if not complete:
        reason = "signoff did not finish the run" if not finished else "the deck left figures unprinted"
        lines += [f"The run did not finish ({reason}). The last lines of its log follow.", "",
                  "```", *log_tail(directory / "run.log"), "```", ""]
    return "\n".join(lines), complete


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder that signoff sim wrote the run into")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--commit", required=True, help="commit that the run was made from")
    parser.add_argument("--out", default="doc/ambient_records.md")
    args = parser.parse_args(argv)

    text, complete = render(args.runs, args.corner, args.command, args.commit)
    out = Path(args.out)
    out.write_text(text)
    print(f"ambient_records: wrote {out}")
    if not complete:
        print(f"ambient_records: error: the run in {args.runs} did not finish", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
