#!/usr/bin/env python3
"""Dummy photodiode tolerance for doc/dummy_tolerance.md"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from block_tables import TableError, commit
from rcomp_sweep import SweepError, figure

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/dummy_tolerance.toml"
ROWS = "signoff/optrx_pd.toml"
DECK = "benches/pd/psrr.sp"
RUNS = "build/dummy_tolerance"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_ROW = "psrr_pd_100m"

# Dummy tolerances (%) of the nominal sweep and of the sampled sweep near the edges
NOMINAL_PCT = [0, 1, 2, 3, 4, 5, 7, 10]
SAMPLED_PCT = [0, 1, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8]
WORST_CORNERS = 2

RANGES = {"l": "range L", "s": "range S"}
TITLES = {"l": "Range L", "s": "Range S"}
PHOTODIODES = {"l": "10 pF", "s": "3 pF"}
BANDS = {"100m": "psrr_100m_{tag}_db", "10m": "psrr_{tag}_db"}

DTOL = re.compile(r"\bdtol\s*=\s*([0-9.eE+-]+)")


def dtol(pct):
    """Deck value of a tolerance in percent."""
    return round(pct / 100, 6)


def run_folder(out, corner, pct, sample=None):
    """Run folder of one corner and tolerance, named as signoff names it under --at."""
    name = f"{corner}_dtol_{dtol(pct)!r}"
    if sample is not None:
        name += f"_sample_{sample}"
    return Path(out) / "spec" / "psrr" / name


def deck_tolerance(text):
    """Return the dummy tolerance (%) that the psrr deck sets on its .param line."""
    found = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            found += DTOL.findall(line)
    if len(found) != 1:
        raise SweepError(f"{DECK}: expected one dtol on a .param line, found {len(found)}")
    try:
        return round(float(found[0]) * 100, 6)
    except ValueError:
        raise SweepError(f"{DECK}: dtol={found[0]} is not a number") from None


def row_limit(text, name):
    """Return the minimum and the sample count of one row of a configuration."""
    try:
        rows = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{ROWS}: {error}") from None
    for row in rows:
        if row.get("name") == name:
            if "min" not in row or "samples" not in row:
                raise SweepError(f"{ROWS}: row {name} has no min or no samples")
            return float(row["min"]), int(row["samples"])
    raise SweepError(f"{ROWS}: no row {name}")


def point(directory):
    """Rejection of vod at 100 and 10 MHz in both ranges, from one run."""
    return {tag: {band: figure(directory, name.format(tag=tag)) for band, name in BANDS.items()}
            for tag in RANGES}


def read_nominal(out, corners, pcts):
    return {pct: {corner: point(run_folder(out, corner, pct)) for corner in corners} for pct in pcts}


def read_samples(out, corners, pcts, count):
    return {pct: {corner: [point(run_folder(out, corner, pct, index)) for index in range(1, count + 1)]
                  for corner in corners}
            for pct in pcts}


def worst_sample(samples, tag, band):
    """Lowest rejection over the samples of one run, and its sample number."""
    if not samples:
        raise SweepError("a run with no samples")
    index = min(range(len(samples)), key=lambda i: (samples[i][tag][band], i))
    return samples[index][tag][band], index + 1


def worst_corners(values, count):
    """Corners with the lowest values, lowest first; a tie goes to the name that sorts first."""
    return sorted(values, key=lambda corner: (values[corner], corner))[:count]


def range_worst(samples, tag, band):
    """Worst sample over every sampled corner at each tolerance, as (value, corner, sample)."""
    worst = {}
    for pct, corners in samples.items():
        if not corners:
            raise SweepError(f"no sampled corner at {pct:g}%")
        found = []
        for corner, runs in corners.items():
            value, index = worst_sample(runs, tag, band)
            found.append((value, corner, index))
        worst[pct] = min(found)
    return worst


def merged(*sweeps):
    """Nominal points of several sweeps, as one {pct: {corner: point}}."""
    result = {}
    for sweep_ in sweeps:
        for pct, corners in sweep_.items():
            result.setdefault(pct, {}).update(corners)
    return result


def edge(values, limit):
    """Largest tolerance that keeps the limit together with every smaller one, and the first that misses.

    values is {pct: rejection}. Either result is None when there is no such tolerance.
    """
    if not values:
        raise SweepError("no tolerances to judge")
    held = None
    for pct in sorted(values):
        if values[pct] < limit:
            return held, pct
        held = pct
    return held, None


def pct_text(pct):
    return f"{pct:g}"


def nominal_table(tag, nominal):
    head = ["Dummy tolerance (%)"] + [f"100 MHz {c} (dB)" for c in CORNERS] + [f"10 MHz {c} (dB)" for c in CORNERS]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for pct in sorted(nominal):
        corners = nominal[pct]
        cells = [pct_text(pct)] + [f"{corners[c][tag]['100m']:.2f}" for c in CORNERS] \
            + [f"{corners[c][tag]['10m']:.1f}" for c in CORNERS]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def check_table(pct, nominal, samples):
    head = ["Corner"]
    for title in TITLES.values():
        head += [f"{title} nominal (dB)", f"{title} worst sample (dB)"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in CORNERS:
        cells = [corner]
        for tag in RANGES:
            value, index = worst_sample(samples[pct][corner], tag, "100m")
            cells += [f"{nominal[pct][corner][tag]['100m']:.2f}", f"{value:.2f} (sample {index})"]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def sampled_table(tag, corners, nominal, samples):
    head = ["Dummy tolerance (%)"]
    for corner in corners:
        head += [f"Nominal 100 MHz {corner} (dB)", f"Worst 100 MHz {corner} (dB)", f"Worst 10 MHz {corner} (dB)"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for pct in sorted(samples):
        cells = [pct_text(pct)]
        for corner in corners:
            cells += [f"{nominal[pct][corner][tag]['100m']:.2f}",
                      f"{worst_sample(samples[pct][corner], tag, '100m')[0]:.2f}",
                      f"{worst_sample(samples[pct][corner], tag, '10m')[0]:.1f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def summary(samples, nominal, limit):
    """Tolerance held by every sample in each range, with its figures and the first tolerance that misses."""
    found = {}
    for tag in RANGES:
        worst = range_worst(samples, tag, "100m")
        held, missed = edge({pct: value for pct, (value, _, _) in worst.items()}, limit)
        result = {"held": held, "missed": missed}
        if held is not None:
            value, corner, index = worst[held]
            result["at_held"] = {
                "worst": value, "corner": corner, "sample": index,
                "nominal": min(nominal[held][c][tag]["100m"] for c in samples[held]),
                "worst_10m": range_worst({held: samples[held]}, tag, "10m")[held],
            }
        if missed is not None:
            result["at_missed"] = worst[missed]
        found[tag] = result
    return found


def summary_table(found):
    head = ["Range", "Largest tolerance held (%)", "Worst sample, 100 MHz (dB)", "Where",
            "Nominal, 100 MHz (dB)", "Worst sample, 10 MHz (dB)", "Next tolerance (%)",
            "Its worst sample, 100 MHz (dB)"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for tag, result in found.items():
        if result["held"] is None:
            cells = [TITLES[tag], "none swept", "", "", "", ""]
        else:
            at = result["at_held"]
            cells = [TITLES[tag], pct_text(result["held"]), f"{at['worst']:.2f}", f"{at['corner']}, sample {at['sample']}",
                     f"{at['nominal']:.2f}", f"{at['worst_10m'][0]:.1f}"]
        if result["missed"] is None:
            cells += ["none swept", ""]
        else:
            value, corner, index = result["at_missed"]
            cells += [pct_text(result["missed"]), f"{value:.2f} ({corner}, sample {index})"]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def verdict(found, samples, deck_pct, limit):
    """Plain sentences on each range against the tolerance that the deck gives the rows."""
    lines = []
    for tag, result in found.items():
        held, missed = result["held"], result["missed"]
        if held is None:
            text = (f"{TITLES[tag]} misses {limit:g} dB with the samples at every swept tolerance, "
                    f"from {pct_text(min(samples))}% up.")
        else:
            text = (f"{TITLES[tag]} keeps {limit:g} dB at 100 MHz with every sample up to a dummy tolerance "
                    f"of {pct_text(held)}%")
            if missed is None:
                text += ", the largest swept, so its edge lies above the sweep."
            else:
                value, corner, index = result["at_missed"]
                text += f", and misses at {pct_text(missed)}% ({value:.2f} dB at {corner}, sample {index})."
        if held is None or held < deck_pct:
            text += (f" This is below the {pct_text(deck_pct)}% that the psrr deck gives the rows "
                     f"psrr_pd_mismatch and {LIMIT_ROW}.")
            value, corner, index = range_worst({deck_pct: samples[deck_pct]}, tag, "100m")[deck_pct]
            if missed == deck_pct:
                text += f" With the dummy at {pct_text(deck_pct)}%, {LIMIT_ROW} misses in {RANGES[tag]}."
            else:
                state = "under" if value < limit else "over"
                text += (f" At {pct_text(deck_pct)}% the worst sample is {value:.2f} dB ({corner}, "
                         f"sample {index}), {state} the {limit:g} dB of {LIMIT_ROW}.")
        lines.append(text)
    return "\n\n".join(lines)


def nominal_verdict(nominal, limit):
    """One sentence on the tolerance that the nominal runs keep at every corner."""
    parts = []
    for tag in RANGES:
        held, missed = edge({pct: min(point[tag]["100m"] for point in corners.values())
                             for pct, corners in nominal.items()}, limit)
        if held is None:
            parts.append(f"at no swept tolerance in {RANGES[tag]}")
        elif missed is None:
            parts.append(f"over the whole sweep to {pct_text(held)}% in {RANGES[tag]}")
        else:
            parts.append(f"up to {pct_text(held)}% in {RANGES[tag]} (missing at {pct_text(missed)}%)")
    return f"Without mismatch, every corner keeps {limit:g} dB {' and '.join(parts)}."


def corner_note(pct, nominal, samples, chosen):
    lines = []
    for tag in RANGES:
        by_nominal = {c: nominal[pct][c][tag]["100m"] for c in CORNERS}
        by_sample = {c: worst_sample(samples[pct][c], tag, "100m")[0] for c in CORNERS}
        low_nominal = worst_corners(by_nominal, 1)[0]
        low_sample = worst_corners(by_sample, 1)[0]
        text = (f"In {RANGES[tag]} the nominal figures span {spread(by_nominal):.2f} dB over the corners "
                f"and the worst samples {spread(by_sample):.2f} dB. ")
        if low_nominal == low_sample:
            text += f"Both are lowest at {low_sample}"
        else:
            text += f"The nominal runs are lowest at {low_nominal} and the samples at {low_sample}"
        lines.append(text + f", and the sampled sweep takes {' and '.join(chosen[tag])}.")
    return " ".join(lines)


def spread(values):
    return max(values.values()) - min(values.values())


def plot(nominal, samples, corners, limit, deck_pct, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
    figure_, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100, sharey=True)
    for column, tag in enumerate(RANGES):
        axis = axes[column]
        for corner in corners:
            # Leave out the matched point, whose nominal figure is only the simulator's floor
            pcts = sorted(pct for pct in nominal if pct > 0 and corner in nominal[pct])
            axis.plot(pcts, [nominal[pct][corner][tag]["100m"] for pct in pcts], color=colors[corner],
                      linestyle="--", linewidth=0.9, label=f"{corner} nominal")
            pcts = sorted(pct for pct in samples if corner in samples[pct])
            axis.plot(pcts, [worst_sample(samples[pct][corner], tag, "100m")[0] for pct in pcts],
                      color=colors[corner], marker="o", markersize=3, linewidth=1.2, label=f"{corner} worst sample")
        axis.axhline(limit, color="grey", linewidth=0.8)
        axis.axvline(deck_pct, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(f"{TITLES[tag]} ({PHOTODIODES[tag]})", fontsize=9)
        axis.set_xlabel("dummy tolerance (%)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("rejection of vod at 100 MHz (dB)", fontsize=8)
    axes[1].legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure_)


PAGE = """\
# Dummy photodiode tolerance

The pseudo-differential receiver (`optrx_pd`) runs two copies of the channel on one reference. The
lit channel takes the photodiode on `in`, and the dummy channel takes a blind photodiode of the
same size on `ind`. Supply ripple reaches X of each channel through its photodiode capacitance,
and the baseband takes vod = out - outd, so the ripple cancels in vod only as far as the two
capacitances and the two channels match. The dummy tolerance is the mismatch of the blind
photodiode against its twin. The row {row} of `{rows}` holds vod at {limit:g} dB or
more at 100 MHz with every one of {samples} fixed-seed mismatch samples, and the psrr deck runs
that row and psrr_pd_mismatch with the dummy {deck_pct}% off its twin.

## Tolerance found

{verdict}

{summary}

The tolerance held is the largest swept value at which the worst sample of every sampled corner
keeps {limit:g} dB, with every smaller swept value also keeping it. The next tolerance is the first
swept value that misses. The nominal and 10 MHz figures are the lowest over the same corners at
the tolerance held. {nominal_verdict}

![Rejection at 100 MHz against dummy tolerance](plots/dummy_tolerance.png)

In the plot, the dashed lines are the nominal runs, the solid lines the worst of the samples, the
grey line the {limit:g} dB bar and the dotted line the deck's {deck_pct}%.

## Choosing the corners

The psrr deck runs each range with the dummy matched, dtol high and dtol low, and prints the
worse side of the dummy. With the dummy matched, the two nominal channels are identical, so the
nominal figure at 0% (over 200 dB) is only the simulator's floor.

The spread of the samples can differ from corner to corner by more than the nominal figures do,
so the nominal sweep alone may miss the worst corner. The samples are therefore run at every
corner at the deck's {deck_pct}% first, and for each range the {count} corners with the lowest
worst sample at 100 MHz are taken for the sampled sweep.

{corner_note}

{check}

## Nominal sweep

{nominal}

## Sampled sweep

Every sampled corner runs the {samples} fixed seeds at each tolerance below, and sample n has the
same seed at every tolerance. At 0% the figure is set by the mismatch of the two channels alone.
The nominal column is the corner's run without mismatch. The other corners run their samples at
the deck's {deck_pct}% only, in the table above.

{sampled}

## Running the sweep

Run `make dummy-tolerance` from the project root. It netlists the leaf cells, draws the core and
runs `scripts/dummy_tolerance.py`, which calls signoff three times on
`{config}`, each into its own folder under `{runs}/`:

```
signoff sim {config} psrr --corner {all_corners} --samples 0 --at dtol={nominal_values} -j 2 --out {runs}/nominal
signoff sim {config} psrr --corner {all_corners} --samples {samples} --at dtol={deck_value} -j 2 --out {runs}/corners
signoff sim {config} psrr --corner {chosen} --samples {samples} --at dtol={edge_values} -j 2 --out {runs}/edge
```

The configuration takes the corners of the locked limits, the cells of `{rows}`
and the deck `{deck}`. Every figure has the drawn X stage extracted and the other leaves on
their schematics, and is the printed value rounded as shown. The recorded run made {run_count} ngspice runs, two at a
time, and took {minutes} minutes. This page and `doc/plots/dummy_tolerance.png` were written by
`scripts/dummy_tolerance.py` at commit {commit}. A failed run or a missing figure stops the
script and leaves the page unchanged.
"""


def page(results, minutes):
    nominal, samples = results["nominal"], results["samples"]
    deck_pct, limit, count = results["deck_pct"], results["limit"], results["samples_count"]
    chosen = results["chosen"]
    union = [c for c in CORNERS if any(c in corners for corners in chosen.values())]
    found = summary(samples, results["sampled_nominal"], limit)
    sampled = []
    for tag in RANGES:
        sampled.append(f"### {TITLES[tag]} ({PHOTODIODES[tag]})\n\n"
                       + sampled_table(tag, union, results["sampled_nominal"],
                                       {pct: {c: runs[c] for c in union} for pct, runs in samples.items()}))
    nominal_sections = [f"### {TITLES[tag]} ({PHOTODIODES[tag]})\n\n" + nominal_table(tag, nominal)
                        for tag in RANGES]
    edge_pcts = [pct for pct in SAMPLED_PCT if pct != deck_pct]
    run_count = len(CORNERS) * len(NOMINAL_PCT) + (len(CORNERS) + len(union) * len(edge_pcts)) * (count + 1)
    return PAGE.format(
        limit=limit, samples=count, row=LIMIT_ROW, rows=ROWS, deck_pct=pct_text(deck_pct),
        verdict=verdict(found, samples, deck_pct, limit), nominal_verdict=nominal_verdict(nominal, limit),
        summary=summary_table(found), count=WORST_CORNERS,
        corner_note=corner_note(deck_pct, results["sampled_nominal"], samples, chosen),
        check=check_table(deck_pct, results["sampled_nominal"], samples),
        nominal="\n\n".join(nominal_sections), sampled="\n\n".join(sampled),
        config=CONFIG, runs=RUNS, deck=DECK, all_corners=",".join(CORNERS), chosen=",".join(union),
        nominal_values=",".join(repr(dtol(p)) for p in NOMINAL_PCT), deck_value=repr(dtol(deck_pct)),
        edge_values=",".join(repr(dtol(p)) for p in edge_pcts),
        run_count=run_count, minutes=f"{minutes:.0f}", commit=commit())


def signoff(corners, pcts, samples, out, jobs):
    command = ["signoff", "sim", CONFIG, "psrr", "--corner", ",".join(corners), "--samples", str(samples),
               "--at", "dtol=" + ",".join(repr(dtol(pct)) for pct in pcts), "-j", str(jobs),
               "--out", str(Path(out).relative_to(ROOT))]
    print("dummy_tolerance:", " ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise SweepError(f"signoff exited {result.returncode} in {out}\n{tail}")
    print(f"dummy_tolerance: done in {(time.monotonic() - start) / 60:.1f} min", flush=True)


def sweep(jobs):
    deck_pct = deck_tolerance((ROOT / DECK).read_text())
    limit, count = row_limit((ROOT / ROWS).read_text(), LIMIT_ROW)
    runs = ROOT / RUNS

    # Run the nominal sweep
    out = runs / "nominal"
    signoff(CORNERS, NOMINAL_PCT, 0, out, jobs)
    nominal = read_nominal(out, CORNERS, NOMINAL_PCT)

    # Check every corner with samples at the deck's tolerance
    out = runs / "corners"
    signoff(CORNERS, [deck_pct], count, out, jobs)
    sampled_nominal = read_nominal(out, CORNERS, [deck_pct])
    samples = read_samples(out, CORNERS, [deck_pct], count)

    # Pick the worst corners of each range
    chosen = {
        tag: sorted(worst_corners({c: worst_sample(samples[deck_pct][c], tag, "100m")[0] for c in CORNERS},
                                  WORST_CORNERS), key=CORNERS.index)
        for tag in RANGES
    }
    union = [c for c in CORNERS if any(c in corners for corners in chosen.values())]
    print(f"dummy_tolerance: worst corners {', '.join(union)}", flush=True)

    # Sweep the tolerance with samples at those corners
    edge_pcts = [pct for pct in SAMPLED_PCT if pct != deck_pct]
    out = runs / "edge"
    signoff(union, edge_pcts, count, out, jobs)
    sampled_nominal.update(read_nominal(out, union, edge_pcts))
    samples.update(read_samples(out, union, edge_pcts, count))

    return {"nominal": nominal, "sampled_nominal": sampled_nominal, "samples": samples, "chosen": chosen,
            "deck_pct": deck_pct, "limit": limit, "samples_count": count}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "dummy_tolerance.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "dummy_tolerance.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        results = sweep(args.jobs)
        text = page(results, (time.monotonic() - start) / 60)
    except (SweepError, TableError, OSError) as error:
        print(f"dummy_tolerance: error: {error}", file=sys.stderr)
        return 1
    union = [c for c in CORNERS if any(c in corners for corners in results["chosen"].values())]
    plot(merged(results["nominal"], results["sampled_nominal"]), results["samples"], union, results["limit"],
         results["deck_pct"], args.plot)
    args.out.write_text(text)
    print(f"dummy_tolerance: wrote {args.out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
