#!/usr/bin/env python3
"""Vertical eye opening of the func bench"""

import argparse
import functools
import sys
from pathlib import Path

import numpy as np

import wrdata

PHASES = 200
MIN_BITS = 32
GRID_TOLERANCE = 0.02
OUTPUT = "v(out)"
STIMULUS = "@ipd[current]"


def bit_grid(time, current):
    """Return the unit interval and the first mid-level crossing of the stimulus."""
    low, high = current.min(), current.max()
    if not high > low:
        raise wrdata.DataError("the stimulus never changes")
    middle = 0.5 * (low + high)

    # interpolate every mid-level crossing
    above = current > middle
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) < 3:
        raise wrdata.DataError("the stimulus has fewer than three transitions")
    fraction = (middle - current[index]) / (current[index + 1] - current[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])

    # every gap must be a whole number of bits
    gaps = np.diff(crossings)
    shortest = gaps.min()
    if not shortest > 0:
        raise wrdata.DataError("two stimulus transitions coincide")
    counts = gaps / shortest
    if np.any(np.abs(counts - np.round(counts)) > GRID_TOLERANCE):
        raise wrdata.DataError("the stimulus transitions are not on a bit grid")
    unit = gaps.sum() / np.round(counts).sum()
    return unit, crossings[0]


def eye_opening(time, output, current, dark, lit):
    """Return the best vertical opening in percent of |dark - lit|, and the grid."""
    amplitude = abs(dark - lit)
    if not amplitude > 0:
        raise wrdata.DataError("the photocurrent step gives no output step")
    unit, anchor = bit_grid(time, current)

    # measure every bit whose two-bit sampling window lies in the record
    count = int(np.floor((time[-1] - anchor) / unit - 2 + 1e-9)) + 1
    if count < MIN_BITS:
        raise wrdata.DataError(f"only {max(count, 0)} whole bits in the record")
    starts = anchor + unit * np.arange(count)
    middle = 0.5 * (current.min() + current.max())
    lit_bits = np.interp(starts + 0.5 * unit, time, current) > middle
    if lit_bits.all() or not lit_bits.any():
        raise wrdata.DataError("the pattern holds only one level")

    # sweep the sampling phase over two bits, so any chain delay is covered
    phases = np.arange(PHASES) * (2.0 * unit / PHASES)
    samples = np.interp(starts[None, :] + phases[:, None], time, output)
    upper, lower = (~lit_bits, lit_bits) if dark > lit else (lit_bits, ~lit_bits)
    opening = samples[:, upper].min(axis=1) - samples[:, lower].max(axis=1)
    best = opening.max()
    percent = max(0.0, 100.0 * best / amplitude)
    return percent, unit, count


def dc_levels(path, output_name=OUTPUT):
    """Return the dark and lit output levels and the lit photocurrent."""
    sweep, vectors = wrdata.read(path)
    output = wrdata.column(vectors, output_name, path)
    if len(sweep) != 2 or not sweep[1] > sweep[0]:
        raise wrdata.DataError(f"{path}: expected a two-point photocurrent sweep")
    if abs(sweep[0]) > 0.01 * abs(sweep[1]):
        raise wrdata.DataError(f"{path}: the sweep does not start in the dark")
    return output[0], output[1], sweep[1]


def measure(directory, name, output_name=OUTPUT):
    """Return the eye opening of one range from its files in directory."""
    wave_path = Path(directory) / f"func_{name}.dat"
    level_path = Path(directory) / f"func_{name}_dc.dat"
    dark, lit, photocurrent = dc_levels(level_path, output_name)
    time, vectors = wrdata.read(wave_path)
    output = wrdata.column(vectors, output_name, wave_path)
    current = wrdata.column(vectors, STIMULUS, wave_path)

    # the amplitude must belong to the same photocurrent as the pattern
    peak = current.max() - current.min()
    if abs(peak - photocurrent) > 0.02 * photocurrent:
        raise wrdata.DataError(
            f"{wave_path}: pattern swing {peak:.3g} A, but the sweep reaches {photocurrent:.3g} A"
        )

    percent, unit, count = eye_opening(time, output, current, dark, lit)
    print(
        f"eye: range {name.upper()}, {unit * 1e9:.3f} ns a bit, {count} bits,"
        f" step {abs(dark - lit) * 1e3:.2f} mV, opening {percent:.2f}%"
    )
    return percent


def report(openings):
    """Print each range's opening and the worst as eye_pct."""
    for name, percent in openings.items():
        print(f"eye_{name}_pct = {percent:.4f}")
    print(f"eye_pct = {min(openings.values()):.4f}")


def main(argv=None):
    # The output vector is v(out) for the receiver and vod for the pseudo-differential one
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--output", default=OUTPUT)
    known, rest = parser.parse_known_args(argv)
    return wrdata.run_ranges("eye", __doc__, functools.partial(measure, output_name=known.output), report, rest)

if __name__ == "__main__":
    sys.exit(main())
