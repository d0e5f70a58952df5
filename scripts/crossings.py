#!/usr/bin/env python3
"""Crossing corner tables for doc/crossings.md"""

import argparse
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

from block_tables import STAMP, TableError, commit, figure_lines, rounded

ROOT = Path(__file__).resolve().parents[1]

PAGE = """\
# Crossing corners

The locked corners of laith-optrx pair slow transistors with low passives at 1.71 V and fast
transistors with high passives at 1.89 V, because the input impedance Zin = rx - Rcomp is largest
and smallest in those pairings. The specification's ranges also allow the supply and the passives
to move against the transistors, and a block that relies on the pairing can stop working there.
Before the corners count as closed, the shortest bench of each block is run once at each of the
crossings below.

{crossings}

## Running the crossings

Run `make crossings` from the project root. It netlists the leaf cells, runs every bench once at
every crossing with no mismatch samples, two runs at a time with one ngspice thread each, and
writes this page with `scripts/crossings.py`. Each bench is run with

```
{command}
```

The crossings are not part of CI, so their configuration `{config}` is kept outside
`signoff/`. It holds copies of the benches and cells of `signoff/optrx.toml` and no rows, so a
non-zero exit of signoff means a failed run, and `scripts/crossings.py` judges the figures.

Every figure is a schematic figure, with the estimated wire loads of the leaf cells and no
extraction, and is the printed value rounded to four significant digits. A name that a run
prints with several values, such as a measure repeated at each light level, is shown as its least
and greatest value, and no row may read it. This page was written at
commit {commit}. A failed run, a missing or garbled log, or a figure that is missing at one
crossing stops the target and leaves the page unchanged.

| Bench | Deck | Post script |
|---|---|---|
{benches}

## Limits

A figure is judged against every row of {limits} that reads it and holds at every locked corner.
A value that misses a binding row is printed in bold and marked missed, and a value that misses
only a stretch row is marked stretch. {skipped}

{missed}
{light}{tables}"""

LIGHT_PAGE = """\
## Under light

Each channel carries the ambient-light loop dcloop, which sources the steady photocurrent from vdd
so that the TIA stays near its dark operating point. The light sections of ac_l, ac_s, psrr and
noise_l repeat their figure at 10, 40 and 100 uA of steady photocurrent and print the worst, dcloop
gives the tracking corner and the phase margin of the loop, and ambient_settle the time that out
takes to settle after the light is switched on or off. The table below places each figure under
light next to the dark figure of the same bench, and the limits are those of the tables further
down.

{table}

{flagged}

{missed}
"""

# figures under light, each after the dark figure of its bench that it repeats
LIGHT = [
    ("ac_l", "bw_mhz", "bw_ambient_mhz", "10 to 100 uA"),
    ("ac_l", "zt_db", "zt_ambient_db", "10 to 100 uA"),
    ("ac_s", "bw_mhz", "bw_ambient_mhz", "10 to 100 uA"),
    ("ac_s", "zt_db", "zt_ambient_db", "10 to 100 uA"),
    ("psrr", "psrr_db", "psrr_ambient_db", "10 to 100 uA"),
    ("noise_l", "in_rms_na", "noise_ambient_na", "10 to 100 uA"),
    ("dcloop", None, "dcloop_corner_khz", "10 to 100 uA"),
    ("dcloop", None, "dcloop_pm_deg", "10 to 100 uA"),
    ("ambient_settle", None, "settle_on_us", "step to 100 uA"),
    ("ambient_settle", None, "settle_off_us", "step to dark"),
]


def load(path):
    """Return {path: document} of a configuration and of every file it includes."""
    document = tomllib.loads(Path(path).read_text())
    includes = document.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    documents = {Path(path): document}
    for include in includes:
        documents.update(load(ROOT / include))
    return documents


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def crossing_setup(config):
    """Return the benches and corners of the crossings configuration."""
    documents = load(config).values()
    benches = [bench for document in documents for bench in document.get("bench", [])]
    corners = [corner for document in documents for corner in document.get("corner", [])]
    if not benches or not corners:
        raise TableError(f"{config}: no [[bench]] or no [[corner]] entries")
    return benches, corners


def locked_corners(limits):
    return [corner for document in load(limits).values() for corner in document.get("corner", [])]


def crossing_rows(limits):
    """Return the rows that hold at every locked corner, the names of the rest, and the files."""
    files = load(limits)
    documents = files.values()
    locked = {corner["name"] for corner in locked_corners(limits)}
    applied = {}
    sampled = []
    skipped = {"corners": [], "samples": [], "nominal": []}
    for document in documents:
        for row in document.get("spec", []):
            if "samples" in row:
                sampled.append(row)
            elif "corners" in row and not locked <= set(row["corners"]):
                skipped["corners"].append(row["name"])
            else:
                applied.setdefault(row["figure"], []).append(row)

    # Hold a figure that only mismatch rows read to their bounds at the nominal value. Without
    # this the figures under light that have no row of their own would go unjudged.
    plain = set(applied)
    for row in sampled:
        if row["figure"] in plain or not locked <= set(row.get("corners", locked)):
            skipped["samples"].append(row["name"])
        else:
            applied.setdefault(row["figure"], []).append({**row, "nominal": True})
            skipped["nominal"].append(row["name"])
    return applied, skipped, [shown_path(path) for path in files]


def read_values(directory):
    """Return {name: text} of a run's logs, or {name: (least, greatest)} for a repeated name."""
    found = {}
    for _, name, text in figure_lines(directory):
        found.setdefault(name, []).append(text)
    figures = {}
    for name, texts in found.items():
        least = min(texts, key=float)
        greatest = max(texts, key=float)
        figures[name] = texts[0] if float(least) == float(greatest) else (least, greatest)
    return figures


def collect(runs, benches, corners):
    """Return {bench: {corner: {name: text}}}, or raise on the first gap."""
    tables = {}
    missing = []
    for bench in benches:
        name = bench["name"]
        # make stamps a bench only after a clean run of every crossing
        if not (Path(runs) / name / STAMP).is_file():
            raise TableError(f"{Path(runs) / name}: no {STAMP} stamp, "
                             "so the last run failed or never ran")
        columns = {}
        for corner in corners:
            directory = Path(runs) / name / "spec" / name / corner["name"]
            if "post" in bench and not (directory / "post.log").is_file():
                raise TableError(f"{directory / 'post.log'}: no such file")
            columns[corner["name"]] = read_values(directory)
        printed = list(dict.fromkeys(figure for figures in columns.values() for figure in figures))
        if not printed:
            raise TableError(f"{name}: no figure at any crossing")
        for corner, figures in columns.items():
            missing += [f"{name} {corner} {figure}" for figure in printed if figure not in figures]
        tables[name] = columns
    if missing:
        raise TableError("no figure for " + ", ".join(missing))
    return tables


def check_rows(tables, rows):
    """Raise when a row reads a figure of a crossing bench that no run printed, or printed twice."""
    for figure, entries in rows.items():
        bench, _, name = figure.partition(".")
        if bench not in tables:
            continue
        names = ", ".join(row["name"] for row in entries)
        if name not in next(iter(tables[bench].values())):
            raise TableError(f"{figure}: read by {names}, but no crossing printed it")
        for corner, figures in tables[bench].items():
            if isinstance(figures[name], tuple):
                raise TableError(f"{figure}: read by {names}, but printed with several values "
                                 f"at {corner}")


def missed(value, row):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    label = row["name"] + (", stretch" if row.get("stretch") else "")
    label += ", nominal" if row.get("nominal") else ""
    return f"{text} ({label})"


def cell(text, entries):
    if isinstance(text, tuple):
        return f"{rounded(text[0])} to {rounded(text[1])}"
    value = float(text)
    shown = rounded(text)
    if any(missed(value, row) for row in entries if not row.get("stretch")):
        return f"**{shown}** missed"
    if any(missed(value, row) for row in entries):
        return f"{shown} stretch"
    return shown


def bench_table(bench, columns, rows):
    corners = list(columns)
    names = list(dict.fromkeys(name for figures in columns.values() for name in figures))
    lines = [f"## {bench}", "",
             "| Figure | Limit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for name in names:
        entries = rows.get(f"{bench}.{name}", [])
        limits = ", ".join(limit_text(row) for row in entries)
        cells = [cell(columns[corner][name], entries) for corner in corners]
        lines.append(f"| {name} | {limits} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def misses(tables, rows):
    """Return (bench, figure, crossing, text, row) for every missed row."""
    found = []
    for bench, columns in tables.items():
        for name in dict.fromkeys(name for figures in columns.values() for name in figures):
            for corner, figures in columns.items():
                for row in rows.get(f"{bench}.{name}", []):
                    if missed(float(figures[name]), row):
                        found.append((bench, name, corner, figures[name], row))
    return found


def missed_table(found):
    if not found:
        return "Every figure meets its limits at every crossing.\n"
    lines = ["The table below lists every value that misses a row.", "",
             "| Bench | Figure | Crossing | Value | Limit |", "|---|---|---|---|---|"]
    for bench, name, corner, text, row in found:
        lines.append(f"| {bench} | {name} | {corner} | {rounded(text)} | {limit_text(row)} |")
    return "\n".join(lines) + "\n"


def crossing_table(corners):
    lines = ["| Crossing | Process | vdd (V) | temp (C) | res and cap |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner['res']}, cap {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} "
                     f"| {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def skipped_text(skipped):
    parts = []
    if skipped["corners"]:
        names = ", ".join(skipped["corners"])
        parts.append(f"Rows held at fewer corners than the locked ones ({names}) are not applied, "
                     "because no crossing is one of their corners.")
    if skipped["samples"]:
        names = ", ".join(skipped["samples"])
        parts.append(f"Mismatch rows ({names}) are not applied, because the crossings run no samples.")
    if skipped["nominal"]:
        names = ", ".join(skipped["nominal"])
        parts.append(f"A figure that only mismatch rows read ({names}) is held to their bounds at "
                     "the nominal value of each crossing, and the limit is marked nominal.")
    return " ".join(parts)


def light_lines(tables):
    """Return (bench, figure, light) in table order for the figures under light that were printed.

    A figure under light that a row reads and no run printed has already stopped the page in
    check_rows, so a figure left out here is one that no row reads.
    """
    lines = []
    for bench, dark, lit, light in LIGHT:
        printed = next(iter(tables[bench].values())) if bench in tables else {}
        if lit not in printed:
            continue
        if dark is not None and dark not in printed:
            raise TableError(f"{bench}.{dark}: no crossing printed it")
        if dark is not None and (bench, dark, "dark") not in lines:
            lines.append((bench, dark, "dark"))
        lines.append((bench, lit, light))
    return lines


def badness(value, row):
    """Return how far a value lies toward or past its limit; larger is worse."""
    if "min" in row and "max" in row:
        return abs(value - (row["min"] + row["max"]) / 2)
    return row["min"] - value if "min" in row else value - row["max"]


def worst_crossings(columns, entries):
    """Return the crossings whose value is the worst against the first binding row."""
    binding = [row for row in entries if not row.get("stretch")]
    if not binding:
        return set()
    scores = {corner: badness(float(text), binding[0]) for corner, text in columns.items()}
    top = max(scores.values())
    return {corner for corner, score in scores.items() if score == top}


def flagged_crossing(corners):
    """Return the fast crossing that is both the hottest and on the lowest supply, if any."""
    hottest = max(corner["temp"] for corner in corners)
    lowest = min(corner["vdd"] for corner in corners)
    for corner in corners:
        if corner["process"] == "ff" and corner["temp"] == hottest and corner["vdd"] == lowest:
            return corner
    return None


def joined(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def row_label(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "") + (
        " (nominal)" if row.get("nominal") else "")


def flagged_text(corner, lines, tables, rows, locked):
    name = corner["name"]
    passives = corner.get("res", "typical")
    text = (f"The fast, hot, low-supply crossing {name} ({corner['process']} at {corner['temp']:g} C "
            f"and {corner['vdd']:g} V, {passives} passives) is the one to watch under light")
    if not any(lock["process"] == corner["process"] and lock["vdd"] == corner["vdd"]
               for lock in locked):
        text += (f", because no locked corner runs {corner['process']} transistors "
                 f"at {corner['vdd']:g} V")

    # figures under light whose worst crossing is this one
    lit = [(bench, figure) for bench, figure, light in lines if light != "dark"]
    worst = [f"{bench} {figure}" for bench, figure in lit
             if name in worst_crossings({corner: figures[figure] for corner, figures
                                         in tables[bench].items()},
                                        rows.get(f"{bench}.{figure}", []))]
    if not worst:
        text += ". None of the figures under light is at its worst there"
    elif len(worst) == len(lit):
        text += f". Every figure under light is at its worst there ({joined(worst)})"
    else:
        text += (f". Of the {len(lit)} figures under light, {len(worst)} are at their worst there "
                 f"({joined(worst)})")

    # its misses under light
    found = []
    for bench, figure in lit:
        value = tables[bench][name][figure]
        for row in rows.get(f"{bench}.{figure}", []):
            if missed(float(value), row):
                unit = " " + row["unit"] if row.get("unit") else ""
                found.append(f"{row_label(row)} with {rounded(value)}{unit}")
    if found:
        return text + f", and it misses {joined(found)}."
    return text + ", and every figure under light meets its limits there."


def light_missed_text(lines, tables, rows):
    found = []
    for bench, figure, light in lines:
        if light == "dark":
            continue
        for row in rows.get(f"{bench}.{figure}", []):
            where = [corner for corner, figures in tables[bench].items()
                     if missed(float(figures[figure]), row)]
            if where:
                found.append(f"{bench} {figure} misses {row_label(row)} at {joined(where)}")
    if not found:
        return "Under light, every figure meets its limits at every crossing."
    return "Under light, " + joined(found) + "."


def light_section(tables, rows, corners, locked):
    lines = light_lines(tables)
    if not lines:
        return ""
    names = [corner["name"] for corner in corners]
    table = ["| Bench | Figure | Light | Limit | " + " | ".join(names) + " |",
             "|---|---|---|---|" + "---|" * len(names)]
    for bench, figure, light in lines:
        entries = rows.get(f"{bench}.{figure}", [])
        limits = ", ".join(limit_text(row) for row in entries)
        cells = [cell(tables[bench][name][figure], entries) for name in names]
        table.append(f"| {bench} | {figure} | {light} | {limits} | " + " | ".join(cells) + " |")
    corner = flagged_crossing(corners)
    return LIGHT_PAGE.format(
        table="\n".join(table),
        flagged=flagged_text(corner, lines, tables, rows, locked) if corner else "",
        missed=light_missed_text(lines, tables, rows),
    ) + "\n"


def wrapped(text):
    """Fill the prose paragraphs of a page to 100 columns, leaving tables, headings and code."""
    blocks = []
    for block in text.split("\n\n"):
        if block.startswith(("|", "#", "```")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), 100, break_on_hyphens=False))
    return "\n\n".join(blocks)


def page(tables, rows, skipped, files, benches, corners, locked, config, runs):
    names = ",".join(corner["name"] for corner in corners)
    command = (f"signoff sim {config} BENCH --corner {names} --samples 0 --schematic -j 2 "
               f"--out {runs}/BENCH")
    bench_lines = [f"| {bench['name']} | `{bench['deck']}` | "
                   + (f"`{bench['post']}`" if "post" in bench else "") + " |" for bench in benches]
    return wrapped(PAGE.format(
        crossings=crossing_table(corners),
        command=command,
        config=config,
        commit=commit(),
        benches="\n".join(bench_lines),
        limits=" and ".join(f"`{path}`" for path in files),
        skipped=skipped_text(skipped),
        missed=missed_table(misses(tables, rows)),
        light=light_section(tables, rows, corners, locked),
        tables="\n".join(bench_table(bench, columns, rows) for bench, columns in tables.items()),
    ))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--limits", default="signoff/optrx.toml")
    parser.add_argument("--runs", default="build/signoff/crossings")
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.md"))
    args = parser.parse_args(argv)

    # read every run and the git state before writing, so a gap leaves the page untouched
    try:
        benches, corners = crossing_setup(args.config)
        rows, skipped, files = crossing_rows(args.limits)
        locked = locked_corners(args.limits)
        tables = collect(args.runs, benches, corners)
        check_rows(tables, rows)
        text = page(tables, rows, skipped, files, benches, corners, locked, args.config, args.runs)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    for bench, columns in tables.items():
        count = len(next(iter(columns.values())))
        print(f"crossings: {bench}, {count} figures at {len(columns)} crossings")
    found = misses(tables, rows)
    print(f"crossings: {len(found)} missed limits")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"crossings: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
