"""ngspice wrdata reader"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read(path, complex_values=False):
    """Read a file written with wr_singlescale and wr_vecnames set.

    Returns the scale and a dictionary of vectors by name. Complex vectors
    hold a real and an imaginary column under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")

    header = lines[0]
    width = len(header)
    if complex_values:
        names = header[1::2]
        if width < 3 or width % 2 == 0 or header[2::2] != names:
            raise DataError(f"{path}: header is not a scale and real, imaginary pairs")
    else:
        names = header[1:]
        if width < 2:
            raise DataError(f"{path}: header names no vector")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: a vector is named twice")

    # parse every row strictly
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(values)
    table = np.array(rows)

    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise DataError(f"{path}: scale is not ascending")
    if complex_values:
        vectors = {
            name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
            for index, name in enumerate(names)
        }
    else:
        vectors = {name: table[:, 1 + index] for index, name in enumerate(names)}
    return scale, vectors


def column(vectors, name, path):
    """Return one vector, or fail naming the file that lacks it."""
    if name not in vectors:
        raise DataError(f"{path}: no vector {name}")
    return vectors[name]


def run_ranges(tool, description, measure, report, argv=None, errors=(DataError,)):
    """Measure every range of a bench's run folder, then report, as a post script does.

    measure(directory, name) returns one range's result, report(results) prints the figures,
    and the return value is the process's exit code.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("ranges", nargs="*", default=["l", "s"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print(f"{tool}: error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # measure every range before printing, so a failure prints no figure
    try:
        results = {name: measure(args.dir, name) for name in args.ranges}
    except errors as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0
