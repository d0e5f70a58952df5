#!/usr/bin/env python3
"""Rcomp leg sweep for doc/rcomp_sweep.md"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from block_tables import TableError, commit, read_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/rcomp_sweep.toml"
NETLIST = "build/xschem/rcomp.spice"
RUNS = "build/rcomp_sweep"
CORNERS = ["ss_hot", "ff_cold", "ff_hot"]
SAMPLES = 30

# Leg of each range and the lengths swept (um); the S leg sits across the L leg
LEGS = {
    "l": ("XRl", [0.6, 1.2, 1.6, 2.0, 2.5, 3.0, 3.6, 4.4, 5.2]),
    "s": ("XRs", [3.0, 6.0, 10.0, 15.0, 30.0, 60.0]),
}
RANGE_NAMES = {"l": "range L (10 pF)", "s": "range S (3 pF)"}

# Rules of the choice: overshoot headroom under the 4% aim for the mismatch samples, and the
# plan's gain margin of the Rcomp loop over the 6 dB row
OVERSHOOT_AIM_PCT = 4.0
NOMINAL_OVERSHOOT_PCT = 3.5
GAIN_MARGIN_DB = 8.0

LENGTH = re.compile(r"(\bL=)([0-9.eE+-]+)")


class SweepError(RuntimeError):
    """A netlist, run or figure that the sweep cannot use."""


def leg_length(text, instance):
    """Return the L of one resistor instance of the rcomp netlist."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            match = LENGTH.search(line)
            if not match:
                raise SweepError(f"{instance} has no L=")
            return float(match.group(2))
    raise SweepError(f"no instance {instance} in the rcomp netlist")


def with_leg(text, instance, length):
    """Return the rcomp netlist with one leg at another length."""
    leg_length(text, instance)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            line = LENGTH.sub(lambda match: f"{match.group(1)}{length:g}", line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def figure(directory, name):
    found = read_figures(directory)
    if name not in found:
        raise SweepError(f"{directory}: no {name}")
    return float(found[name])


def signoff(benches, netlist, out, samples, jobs):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS),
               "--samples", str(samples), "-j", str(jobs), "-D", f"rcomp={netlist}", "--out", str(out)]
    print("rcomp_sweep:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise SweepError(f"signoff exited {result.returncode} for {netlist}\n{tail}")


def point_figures(out, tag):
    """Bandwidth, overshoot and Rcomp gain margin at each corner of one point."""
    spec = Path(out) / "spec"
    return {
        corner: {
            "bw": figure(spec / f"ac_{tag}" / corner, "bw_mhz"),
            "overshoot": figure(spec / f"step_{tag}" / corner, "overshoot_pct"),
            "gain_margin": figure(spec / "stab" / corner, f"rcomp_gm_{tag}_db"),
        }
        for corner in CORNERS
    }


def worst_sample(out, tag):
    """Largest overshoot over the samples at each corner."""
    spec = Path(out) / "spec" / f"step_{tag}"
    worst = {}
    for corner in CORNERS:
        values = [figure(spec / f"{corner}_sample_{index}", "overshoot_pct") for index in range(1, SAMPLES + 1)]
        worst[corner] = max(values)
    return worst


def choose(points):
    """Length with the highest worst-corner bandwidth among those that keep the rules.

    points is {length: {corner: figures}}. Returns None when no length keeps them.
    """
    allowed = [
        length for length, corners in points.items()
        if all(c["overshoot"] <= NOMINAL_OVERSHOOT_PCT and c["gain_margin"] >= GAIN_MARGIN_DB
               for c in corners.values())
    ]
    if not allowed:
        return None
    return max(allowed, key=lambda length: (min(c["bw"] for c in points[length].values()), -length))


def gain_pct(with_rcomp, without):
    if without <= 0:
        raise SweepError(f"bandwidth without Rcomp is {without} MHz")
    return 100 * (with_rcomp / without - 1)


def range_table(tag, points, current, chosen):
    head = ["Leg L (um)"] + [f"BW {c} (MHz)" for c in CORNERS] + [f"Overshoot {c} (%)" for c in CORNERS] \
        + [f"Rcomp GM {c} (dB)" for c in CORNERS]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for length in sorted(points):
        marks = []
        if length == current:
            marks.append("set")
        if length == chosen:
            marks.append("rule")
        label = f"{length:g}" + (f" ({', '.join(marks)})" if marks else "")
        corners = points[length]
        cells = [label] + [f"{corners[c]['bw']:.1f}" for c in CORNERS] \
            + [f"{corners[c]['overshoot']:.2f}" for c in CORNERS] + [f"{corners[c]['gain_margin']:.1f}" for c in CORNERS]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure_, axes = plt.subplots(2, 2, figsize=(7.0, 4.6), dpi=100, sharex="col")
    for column, tag in enumerate(("l", "s")):
        points = results[tag]["points"]
        lengths = sorted(points)
        for corner in CORNERS:
            axes[0][column].plot(lengths, [points[x][corner]["bw"] for x in lengths], marker="o", label=corner)
            axes[1][column].plot(lengths, [points[x][corner]["overshoot"] for x in lengths], marker="o", label=corner)
        axes[0][column].set_title(RANGE_NAMES[tag], fontsize=9)
        axes[0][column].set_ylabel("bandwidth (MHz)", fontsize=8)
        axes[1][column].set_ylabel("overshoot (%)", fontsize=8)
        axes[1][column].axhline(OVERSHOOT_AIM_PCT, color="grey", linestyle="--", linewidth=0.8)
        axes[1][column].set_xlabel(f"{LEGS[tag][0][1:]} leg length (um)", fontsize=8)
        axes[1][column].set_xscale("log" if tag == "s" else "linear")
        if tag == "s":
            # Label the swept lengths alone, because log minor labels overlap
            axes[1][column].set_xticks(lengths, [f"{length:g}" for length in lengths])
            axes[1][column].xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        for row in axes:
            row[column].grid(True, linewidth=0.3)
            row[column].tick_params(labelsize=7)
    axes[0][0].legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure_)


PAGE = """\
# Rcomp sweep

The replica X' drives Rcomp, and Y follows the Rcomp node, so the impedance that the photodiode
sees falls as Rcomp grows. Too much Rcomp lets the positive Rcomp loop peak, which shows first as
step overshoot and then as a small gain margin. Each range has its own leg in the rcomp cell, and
each leg is swept here at its own photodiode capacitance (10 pF for range L, 3 pF for range S) at
ss_hot, where rx is largest and Rcomp smallest, at ff_hot, where the bandwidth is lowest, and at
ff_cold, where the loop is strongest. The range S leg sits across the range L leg, so its length
sets how far the range S value falls below the range L value.

## Choosing the legs

A length is allowed when its nominal overshoot stays at {nominal}% or less at every swept corner,
which leaves room under the project's {aim}% aim for the mismatch samples, and the Rcomp loop keeps
a gain margin of {margin} dB or more, the budget of the plan over the 6 dB row. Of the allowed
lengths, the rule takes the one with the highest bandwidth at its worst corner. In the tables,
"set" marks the length of the rcomp sheet when the sweep ran, and "rule" the length that the rule
takes. The worst overshoot over the {samples} fixed-seed samples is given for both.

{ranges}

## Bandwidth that Rcomp buys

The receiver without Rcomp is the top cell with X' and Y on vref (benches/optrx_norcomp.inc), so
the photodiode sees the bare conveyor. The gain is the bandwidth with the set legs over the
bandwidth without Rcomp.

{technique}

## Running the sweep

Run `make rcomp-sweep` from the project root. It netlists the leaf cells, draws the core, and
runs `scripts/rcomp_sweep.py`. The script writes a copy of `{netlist}` for each length under
`{runs}/` and runs each with

```
signoff sim {config} ac_R step_R stab --corner {corners} --samples 0 -j 2 -D rcomp=COPY
```

and runs the step deck of the set and the rule lengths again with `--samples {samples}`. Every
figure has the drawn X stage extracted and the other leaves on their schematics, and is the printed
value rounded as shown. This page and `doc/plots/rcomp_sweep.png` were written at commit {commit}.
A failed run or a missing figure stops the script and leaves the page unchanged.
"""


def sweep(jobs):
    text = (ROOT / NETLIST).read_text()
    runs = ROOT / RUNS
    results = {}
    for tag, (instance, lengths) in LEGS.items():
        current = leg_length(text, instance)
        points = {}
        for length in sorted(set(lengths) | {current}):
            name = f"{tag}_{length:g}".replace(".", "p")
            netlist = runs / f"rcomp_{name}.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(with_leg(text, instance, length))
            out = runs / name
            signoff([f"ac_{tag}", f"step_{tag}", "stab"], netlist.relative_to(ROOT), out, 0, jobs)
            points[length] = point_figures(out, tag)
        chosen = choose(points)
        mismatch = {}
        for length in {current, chosen} - {None}:
            name = f"{tag}_{length:g}".replace(".", "p")
            out = runs / f"{name}_samples"
            signoff([f"step_{tag}"], (runs / f"rcomp_{name}.spice").relative_to(ROOT), out, SAMPLES, jobs)
            mismatch[length] = worst_sample(out, tag)
        results[tag] = {"points": points, "current": current, "chosen": chosen, "mismatch": mismatch}

    out = runs / "norcomp"
    signoff(["ac_norcomp", "ac_l", "ac_s"], NETLIST, out, 0, jobs)
    spec = out / "spec"
    technique = {
        corner: {tag: (figure(spec / f"ac_{tag}" / corner, "bw_mhz"),
                       figure(spec / "ac_norcomp" / corner, f"bw_{tag}_norcomp_mhz")) for tag in ("l", "s")}
        for corner in CORNERS
    }
    return results, technique


def page(results, technique):
    sections = []
    for tag, result in results.items():
        lines = [f"## {RANGE_NAMES[tag][0].upper()}{RANGE_NAMES[tag][1:]}", "",
                 range_table(tag, result["points"], result["current"], result["chosen"]), ""]
        if result["chosen"] is None:
            lines.append("No swept length keeps both rules.")
        rows = ["| Length (um) | " + " | ".join(f"Worst sample {c} (%)" for c in CORNERS) + " |",
                "|---|" + "---|" * len(CORNERS)]
        for length, worst in sorted(result["mismatch"].items()):
            rows.append(f"| {length:g} | " + " | ".join(f"{worst[c]:.2f}" for c in CORNERS) + " |")
        lines += ["", "\n".join(rows)]
        sections.append("\n".join(lines))
    rows = ["| Corner | Range L with (MHz) | Range L without (MHz) | Gain L (%) | Range S with (MHz) "
            "| Range S without (MHz) | Gain S (%) |", "|---|---|---|---|---|---|---|"]
    for corner, ranges in technique.items():
        cells = [corner]
        for tag in ("l", "s"):
            with_rcomp, without = ranges[tag]
            cells += [f"{with_rcomp:.1f}", f"{without:.1f}", f"{gain_pct(with_rcomp, without):.1f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return PAGE.format(nominal=NOMINAL_OVERSHOOT_PCT, aim=OVERSHOOT_AIM_PCT, margin=GAIN_MARGIN_DB,
                       samples=SAMPLES, ranges="\n\n".join(sections), technique="\n".join(rows),
                       netlist=NETLIST, runs=RUNS, config=CONFIG, corners=",".join(CORNERS), commit=commit())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "rcomp_sweep.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "rcomp_sweep.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        results, technique = sweep(args.jobs)
        text = page(results, technique)
    except (SweepError, TableError, OSError) as error:
        print(f"rcomp_sweep: error: {error}", file=sys.stderr)
        return 1
    plot(results, args.plot)
    args.out.write_text(text)
    print(f"rcomp_sweep: wrote {args.out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
