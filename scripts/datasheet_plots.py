#!/usr/bin/env python3
"""Datasheet curves for doc/plots"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from block_tables import STAMP, TableError, read_figures
from wrdata import DataError, column, read

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TYPICAL = ["tt"]
BENCH_CORNERS = {
    "curve_ac": CORNERS,
    "curve_step": CORNERS,
    "curve_noise": CORNERS,
    "curve_psrr": TYPICAL,
    "curve_zin": TYPICAL,
}
RANGES = {"l": "range L", "s": "range S"}
PHOTODIODES = {"l": "10 pF photodiode", "s": "3 pF photodiode"}
NOISE_BAND = (1e3, 50e6)
REFERENCE_HZ = 1e6
DARK_WINDOW = (10e-9, 20e-9)
LIT_WINDOW = (200e-9, 220e-9)
STEP_TOLERANCE = 0.01
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
CORNER_STYLE = {
    "tt": ("black", "-"),
    "ss_cold": ("tab:blue", "--"),
    "ss_hot": ("tab:red", "--"),
    "ff_cold": ("tab:cyan", ":"),
    "ff_hot": ("tab:orange", ":"),
}
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic\s*$")
CONDITIONS = re.compile(r"^\* run at (.+?)\s*$")
WITHOUT_RCOMP = "without Rcomp: yc tied to vref and xrcomp removed, in a copy of the top"


class PlotError(ValueError):
    """A run folder that is missing, unfinished or unlike the others."""


# Measurements

def decibels(values):
    return 20 * np.log10(np.abs(values))


def value_at(frequency, values, point):
    """Interpolate a swept quantity at one frequency, on a log frequency axis."""
    if not frequency[0] <= point <= frequency[-1]:
        raise PlotError(f"{point:g} Hz lies outside the sweep "
                        f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    return float(np.interp(np.log10(point), np.log10(frequency), values))


def bandwidth(frequency, gain_db, reference=REFERENCE_HZ):
    """Return the first frequency above reference where the gain is 3 dB below its value there."""
    target = value_at(frequency, gain_db, reference) - 3
    above = np.nonzero(frequency > reference)[0]
    for index in above:
        if gain_db[index] <= target:
            low, high = index - 1, index
            share = (gain_db[low] - target) / (gain_db[low] - gain_db[high])
            logs = np.log10(frequency[[low, high]])
            return float(10 ** (logs[0] + share * (logs[1] - logs[0])))
    raise PlotError(f"the gain never falls 3 dB below its {reference:g} Hz value in the sweep")


def band_rms(frequency, density, low, high):
    """Integrate a noise density over a band and return the rms value."""
    if not (frequency[0] <= low and high <= frequency[-1]):
        raise PlotError(f"the sweep ({frequency[0]:g} Hz to {frequency[-1]:g} Hz) does not "
                        f"cover the band {low:g} Hz to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2)))


def settled(time, values, start, stop):
    """Return the time average of a transient over a window."""
    if not (time[0] <= start < stop <= time[-1]):
        raise PlotError(f"the window {start:g} s to {stop:g} s lies outside the transient")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (level[1:] + level[:-1]) / 2) / (stop - start))


# Run folders

class Run:
    """One finished run of a curve deck at one corner."""

    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.directory = Path(runs) / bench / "spec" / bench / corner

        # refuse a bench that signoff did not finish
        stamp = Path(runs) / bench / STAMP
        if not stamp.is_file():
            raise PlotError(f"{stamp.parent}: no {STAMP} stamp, so the last run failed or never ran")
        if not self.directory.is_dir():
            raise PlotError(f"{self.directory}: no such run folder")
        self.figures = read_figures(self.directory)
        if not self.figures:
            raise PlotError(f"{self.directory / 'run.log'}: no figure printed, so the deck did not finish")

        self.view = read_view(self.directory / "cells.spice")
        self.conditions = read_conditions(self.directory / "run.sp")

    def data(self, name, complex_values=False):
        return read(self.directory / name, complex_values=complex_values)


def read_view(path):
    """Name the netlist view of a run from the headers of its cells.spice."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    extracted = [match.group(1) for line in path.read_text().splitlines()
                 if (match := EXTRACTED.match(line))]
    if extracted:
        return "Extracted core (" + ", ".join(extracted) + "), other cells schematic"
    return "Schematic"


def read_conditions(path):
    """Return the corner line that signoff writes at the top of run.sp."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    match = CONDITIONS.match(lines[0]) if lines else None
    if not match:
        raise PlotError(f"{path}:1: no '* run at' line")
    return match.group(1)


def open_runs(runs):
    """Open every run folder of every curve deck, or fail on the first gap."""
    opened = {}
    for bench, corners in BENCH_CORNERS.items():
        for corner in corners:
            run = Run(runs, bench, corner)
            opened[bench, corner] = run
            print(f"datasheet_plots: read {run.directory} ({run.conditions}, {run.view})")
    views = {run.view for run in opened.values()}
    if len(views) > 1:
        raise PlotError("the runs mix netlist views: " + "; ".join(sorted(views)))
    return opened, views.pop()


# Curves

def transimpedance(opened):
    curves = {}
    for tag in RANGES:
        for corner in CORNERS:
            run = opened["curve_ac", corner]
            name = f"curve_ac_{tag}.dat"
            frequency, vectors = run.data(name, complex_values=True)
            gain = decibels(column(vectors, "v(out)", run.directory / name))
            curves[tag, corner] = (frequency, gain, bandwidth(frequency, gain))
    return curves


def steps(opened):
    curves = {}
    for tag in RANGES:
        for corner in CORNERS:
            run = opened["curve_step", corner]
            name = f"curve_step_{tag}.dat"
            time, vectors = run.data(name)
            out = column(vectors, "v(out)", run.directory / name)
            dark = settled(time, out, *DARK_WINDOW)

            # Compare the step with the deck's figure, so a file left by another run is caught.
            step = 1e3 * (dark - settled(time, out, *LIT_WINDOW))
            printed = float(run.figures.get(f"step_{tag}_mv", "nan"))
            if not abs(step - printed) <= STEP_TOLERANCE * abs(printed):
                raise PlotError(f"{run.directory / name}: a {step:.4g} mV step, "
                                f"but the deck printed step_{tag}_mv = {printed:g}")
            curves[tag, corner] = (time, 1e3 * (out - dark))
    return curves


def noise(opened):
    curves = {}
    for corner in CORNERS:
        run = opened["curve_noise", corner]
        name = "curve_noise_l.dat"
        frequency, vectors = run.data(name)
        density = column(vectors, "inoise_spectrum", run.directory / name)
        curves[corner] = (frequency, density, band_rms(frequency, density, *NOISE_BAND))
    worst = max(CORNERS, key=lambda corner: curves[corner][2])
    for corner in CORNERS:
        rms = curves[corner][2] * 1e9
        printed = float(opened["curve_noise", corner].figures.get("in_rms_na", "nan"))
        print(f"datasheet_plots: noise {corner}: {rms:.4g} nA rms from 1 kHz to 50 MHz, "
              f"deck's in_rms_na {printed:.4g}")
    print(f"datasheet_plots: worst noise corner {worst}")
    return curves, worst


def rejection(opened):
    run = opened["curve_psrr", "tt"]
    curves = {}
    for tag in RANGES:
        name = f"curve_psrr_{tag}.dat"
        frequency, vectors = run.data(name, complex_values=True)
        curves[tag] = (frequency, -decibels(column(vectors, "v(out)", run.directory / name)))
    return curves


def impedance(opened):
    run = opened["curve_zin", "tt"]
    curves = {}
    for tag in RANGES:
        name = f"curve_zin_{tag}.dat"
        frequency, vectors = run.data(name, complex_values=True)
        with_rcomp = np.abs(column(vectors, "v(in)", run.directory / name))
        without_rcomp = np.abs(column(vectors, "v(in0)", run.directory / name))
        curves[tag] = (frequency, with_rcomp, without_rcomp)
    return curves


# Figures

def new_figure(title, caption, top=0.90):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.subplots_adjust(left=0.13, right=0.97, top=top, bottom=0.22)
    axes.set_title(title, fontsize=10)
    figure.text(0.5, 0.015, textwrap.fill(caption, 110), ha="center", va="bottom", fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as plt

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet_plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def frequency_axis(axes, label):
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel(label, fontsize=9)


def plot_transimpedance(curves, view, out):
    for tag, label in RANGES.items():
        figure, axes = new_figure(f"Transimpedance |Vout/Ipd|, {label}, {PHOTODIODES[tag]}",
                                  f"{view}. Five locked corners, 1 pF load. "
                                  "The legend gives each corner's -3 dB bandwidth.")
        for corner in CORNERS:
            frequency, gain, corner_bandwidth = curves[tag, corner]
            color, style = CORNER_STYLE[corner]
            axes.plot(frequency, gain, color=color, linestyle=style, linewidth=1,
                      label=f"{corner}, {corner_bandwidth / 1e6:.1f} MHz")
        frequency_axis(axes, "Transimpedance (dBohm)")
        axes.set_xlim(1e5, 1e9)
        axes.legend(fontsize=7, loc="lower left")
        save(figure, out / f"transimpedance_{tag}.png")


def plot_steps(curves, view, out):
    for tag, label in RANGES.items():
        figure, axes = new_figure(f"Output for a 10 uA photocurrent pulse, {label}, "
                                  f"{PHOTODIODES[tag]}",
                                  f"{view}. Five locked corners, 0.5 ns edges, 1 pF load. "
                                  "Each corner is shown against its own dark level.")
        for corner in CORNERS:
            time, change = curves[tag, corner]
            color, style = CORNER_STYLE[corner]
            axes.plot(time * 1e9, change, color=color, linestyle=style, linewidth=1, label=corner)
        axes.set_xlabel("Time (ns)", fontsize=9)
        axes.set_ylabel("Vout - Vout(dark) (mV)", fontsize=9)
        axes.legend(fontsize=7, loc="lower right")
        save(figure, out / f"step_{tag}.png")


def plot_noise(curves, worst, view, out):
    figure, axes = new_figure("Input-referred noise current, range L, 10 pF photodiode",
                              f"{view}. From .noise at out against the photodiode source. "
                              "The legend gives the rms value from 1 kHz to 50 MHz.")
    for corner in dict.fromkeys(["tt", worst]):
        frequency, density, rms = curves[corner]
        color, style = CORNER_STYLE[corner]
        note = ", worst" if corner == worst else ""
        axes.plot(frequency, density * 1e12, color=color, linestyle=style, linewidth=1,
                  label=f"{corner}{note}, {rms * 1e9:.1f} nA rms")
    axes.axvline(NOISE_BAND[1], color="gray", linewidth=0.8, linestyle="-.", label="50 MHz")
    frequency_axis(axes, "Noise current (pA/sqrt(Hz))")
    axes.set_yscale("log")
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out / "noise_l.png")


def plot_rejection(curves, conditions, view, out):
    figure, axes = new_figure(f"Supply rejection, VDD ripple to out, {conditions}",
                              f"{view}. Photodiode in the dark, 1 pF load.")
    for tag, label in RANGES.items():
        frequency, psrr = curves[tag]
        axes.plot(frequency, psrr, linewidth=1, label=f"{label}, {PHOTODIODES[tag]}")
    frequency_axis(axes, "PSRR (dB)")
    axes.set_xlim(1e5, 1e9)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "psrr.png")


def plot_impedance(curves, conditions, view, out):
    figure, axes = new_figure(f"|Zin| at X, {conditions}\n{WITHOUT_RCOMP}",
                              f"{view}. A unit AC current into X, no photodiode capacitance. "
                              "The copy is made in benches/optrx_norcomp.inc, so X' and Y sit on "
                              "the node that refbuf holds.", top=0.86)
    for tag, label in RANGES.items():
        frequency, with_rcomp, _ = curves[tag]
        axes.plot(frequency, with_rcomp, linewidth=1, label=f"{label}, with Rcomp")

    # Draw one comparison curve when both ranges agree, because range_s drives
    # nothing but xrcomp and the two curves would hide each other.
    frequency, _, without_l = curves["l"]
    without_s = curves["s"][2]
    if np.allclose(without_l, without_s, rtol=1e-3):
        axes.plot(frequency, without_l, color="gray", linewidth=1, linestyle="--",
                  label="without Rcomp, either range")
    else:
        for tag, label in RANGES.items():
            axes.plot(frequency, curves[tag][2], linewidth=1, linestyle="--",
                      label=f"{label}, without Rcomp")
    frequency_axis(axes, "|Zin| (ohm)")
    axes.set_xlim(1e5, 1e9)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out / "zin.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # read and measure every run before any figure is drawn
    try:
        opened, view = open_runs(args.runs)
        zt = transimpedance(opened)
        step = steps(opened)
        noise_curves, worst = noise(opened)
        psrr = rejection(opened)
        zin = impedance(opened)
    except (PlotError, DataError, TableError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    # draw with a file backend, because make runs without a display
    import matplotlib

    matplotlib.use("Agg")
    typical = opened["curve_psrr", "tt"].conditions
    plot_transimpedance(zt, view, out)
    plot_steps(step, view, out)
    plot_noise(noise_curves, worst, view, out)
    plot_rejection(psrr, typical, view, out)
    plot_impedance(zin, opened["curve_zin", "tt"].conditions, view, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
