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
    "curve_ambient": ["ff_hot"],
    "curve_pd_psrr": TYPICAL,
    "curve_pd_crosstalk": TYPICAL,
}
RANGES = {"l": "range L", "s": "range S"}
PHOTODIODES = {"l": "10 pF photodiode", "s": "3 pF photodiode"}
NOISE_BAND = (1e3, 50e6)
REFERENCE_HZ = 1e6
DARK_WINDOW = (10e-9, 20e-9)
LIT_WINDOW = (200e-9, 220e-9)
STEP_TOLERANCE = 0.01
SIDES = ("matched", "high", "low")
POINTS_HZ = (10e6, 100e6, 300e6)
PSRR_CHECK_HZ = 10e6
CROSSTALK_CHECK_HZ = 100e6
FIGURE_TOLERANCE_DB = 0.01
# Treat a vod 160 dB or more under one output as round-off. Two identical channels leave about
# 200 dB, while a dummy 3% off its twin leaves some 30 dB to 60 dB.
CANCELLED_DB = 160
RANGE_COLOR = {"l": "tab:blue", "s": "tab:red"}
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

# curve_ambient runs at the worst corner for range S bandwidth, and its figures are named
# amb<uA>_bw_<range>[_noloop]_mhz and amb<uA>_zt_<range>[_noloop]_db.
AMBIENT_CORNER = "ff_hot"
AMBIENT_FIGURE = re.compile(r"^amb(\d+)_(bw|zt)_([ls])(_noloop)?_(mhz|db)$")
AMBIENT_UNITS = {"bw": "mhz", "zt": "db"}
LOOP_VERSIONS = {"loop": "", "noloop": "_noloop"}
BANDWIDTH_MIN_MHZ = {"l": 50, "s": 100}
TRANSIMPEDANCE_WINDOW_DB = (78, 82)
AMBIENT_MARKER = {"l": "o", "s": "x"}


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


def open_runs(runs, benches=tuple(BENCH_CORNERS)):
    """Open every run folder of the curve decks, or fail on the first gap."""
    opened = {}
    for bench in benches:
        for corner in BENCH_CORNERS[bench]:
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


def worse_side(high, low):
    """Return the smaller rejection of the two dummy sides at each frequency."""
    return np.minimum(high, low)


def check_figure(run, name, frequency, curve, point):
    """Compare a curve with the figure that its deck printed, so a file left by another run is caught."""
    measured = value_at(frequency, curve, point)
    printed = float(run.figures.get(name, "nan"))
    if not abs(measured - printed) <= FIGURE_TOLERANCE_DB:
        raise PlotError(f"{run.directory}: {measured:.4g} dB at {point / 1e6:g} MHz, "
                        f"but the deck printed {name} = {printed:g}")


def versions(opened):
    run = opened["curve_pd_psrr", "tt"]
    curves = {}
    for tag in RANGES:
        sweeps = {}
        for side in SIDES:
            name = f"curve_pd_psrr_{tag}_{side}.dat"
            frequency, vectors = run.data(name, complex_values=True)
            if sweeps and not np.array_equal(frequency, sweeps["matched"][0]):
                raise PlotError(f"{run.directory / name}: its sweep differs from the matched run's")
            path = run.directory / name
            out = column(vectors, "v(out)", path)
            outd = column(vectors, "v(outd)", path)
            sweeps[side] = (frequency, out, outd, column(vectors, "v(outse)", path))

        # vod of each dummy side, checked against the deck at 10 MHz
        frequency, out, outd, single = sweeps["matched"]
        sides = {}
        for side in ("high", "low"):
            _, side_out, side_outd, _ = sweeps[side]
            sides[side] = -decibels(side_out - side_outd)
            check_figure(run, f"pd_psrr_{tag}_{side}_db", frequency, sides[side], PSRR_CHECK_HZ)

        # a matched dummy cancels to round-off in a run without mismatch
        vod = np.abs(out - outd)
        if np.all(vod <= 10 ** (-CANCELLED_DB / 20) * np.abs(out)):
            matched = None
        else:
            matched = -decibels(vod)

        curves[tag] = {
            "frequency": frequency,
            "single": -decibels(single),
            "alone": -decibels(out),
            "matched": matched,
            "high": sides["high"],
            "low": sides["low"],
            "mismatched": worse_side(sides["high"], sides["low"]),
        }

    # figures at the datasheet frequencies
    for tag, label in RANGES.items():
        curve = curves[tag]
        frequency = curve["frequency"]
        for point in POINTS_HZ:
            at = {key: value_at(frequency, curve[key], point)
                  for key in ("single", "alone", "high", "low", "mismatched")}
            worse = "high" if at["high"] <= at["low"] else "low"
            if curve["matched"] is None:
                matched = f"above {CANCELLED_DB} dB (cancelled)"
            else:
                matched = f"{value_at(frequency, curve['matched'], point):.1f} dB"
            print(f"datasheet_plots: psrr {label} at {point / 1e6:g} MHz: single-ended out "
                  f"{at['single']:.1f} dB, pseudo-differential out {at['alone']:.1f} dB, "
                  f"vod matched {matched}, vod at 3% {at['mismatched']:.1f} dB ({worse} side worse)")
    return curves


def crosstalk(opened):
    run = opened["curve_pd_crosstalk", "tt"]
    curves = {}
    for tag, label in RANGES.items():
        name = f"curve_pd_crosstalk_{tag}.dat"
        frequency, vectors = run.data(name, complex_values=True)
        out = column(vectors, "v(out)", run.directory / name)
        outd = column(vectors, "v(outd)", run.directory / name)
        ratio = decibels(outd) - decibels(out)
        check_figure(run, f"pd_crosstalk_{tag}_db", frequency, ratio, CROSSTALK_CHECK_HZ)
        curves[tag] = (frequency, ratio)
        print(f"datasheet_plots: crosstalk {label} at {CROSSTALK_CHECK_HZ / 1e6:g} MHz: "
              f"{value_at(frequency, ratio, CROSSTALK_CHECK_HZ):.1f} dB")
    return curves


def ambient_figures(figures, source):
    """Sort the figures of curve_ambient into curves against the steady photocurrent.

    Returns the photocurrents in uA and {(quantity, range tag, version): values}, or fails
    when a point lacks one of its eight figures.
    """
    found = {}
    for name, text in figures.items():
        match = AMBIENT_FIGURE.match(name)
        if not match:
            continue
        microamps, quantity, tag, noloop, unit = match.groups()
        if unit != AMBIENT_UNITS[quantity]:
            raise PlotError(f"{source}: {name} is in the wrong unit")
        version = "noloop" if noloop else "loop"
        found.setdefault((quantity, tag, version), {})[int(microamps)] = float(text)

    # every point carries every figure, the dark point included
    points = sorted({point for values in found.values() for point in values})
    if not points:
        raise PlotError(f"{source}: no amb figure printed")
    if points[0] != 0:
        raise PlotError(f"{source}: no dark point (amb0)")
    curves = {}
    for quantity, unit in AMBIENT_UNITS.items():
        for tag in RANGES:
            for version, suffix in LOOP_VERSIONS.items():
                values = found.get((quantity, tag, version), {})
                for point in points:
                    if point not in values:
                        raise PlotError(f"{source}: the deck printed no "
                                        f"amb{point}_{quantity}_{tag}{suffix}_{unit}")
                curves[quantity, tag, version] = np.array([values[point] for point in points])
    return np.array(points, dtype=float), curves


def ambient(opened):
    run = opened["curve_ambient", AMBIENT_CORNER]
    points, curves = ambient_figures(run.figures, run.directory / "run.log")
    for index, point in enumerate(points):
        parts = []
        for tag in RANGES:
            parts.append(f"bw_{tag} {curves['bw', tag, 'loop'][index]:.1f} MHz "
                         f"({curves['bw', tag, 'noloop'][index]:.1f} without)")
        for tag in RANGES:
            parts.append(f"zt_{tag} {curves['zt', tag, 'loop'][index]:.2f} dBohm "
                         f"({curves['zt', tag, 'noloop'][index]:.2f} without)")
        print(f"datasheet_plots: ambient {AMBIENT_CORNER} {point:g} uA: " + ", ".join(parts))
    return points, curves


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

def new_figure(title, caption, top=0.90, rows=1):
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(rows, 1, sharex=True, squeeze=False,
                                  figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.subplots_adjust(left=0.13, right=0.97, top=top, bottom=0.22)
    panels[0, 0].set_title(title, fontsize=10)
    figure.text(0.5, 0.015, textwrap.fill(caption, 110), ha="center", va="bottom", fontsize=7)
    for axes in panels[:, 0]:
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=8)
    if rows == 1:
        return figure, panels[0, 0]
    return figure, panels[:, 0]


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


def plot_transimpedance(curves, opened, view, out):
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


def plot_steps(curves, opened, view, out):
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


def plot_noise(measured, opened, view, out):
    curves, worst = measured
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


def plot_rejection(curves, opened, view, out):
    conditions = opened["curve_psrr", "tt"].conditions
    figure, axes = new_figure(f"Supply rejection, VDD ripple to out, {conditions}",
                              f"{view}. Photodiode in the dark, 1 pF load.")
    for tag, label in RANGES.items():
        frequency, psrr = curves[tag]
        axes.plot(frequency, psrr, linewidth=1, label=f"{label}, {PHOTODIODES[tag]}")
    frequency_axis(axes, "PSRR (dB)")
    axes.set_xlim(1e5, 1e9)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "psrr.png")


def plot_impedance(curves, opened, view, out):
    conditions = opened["curve_zin", "tt"].conditions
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


def plot_versions(curves, opened, view, out):
    conditions = opened["curve_pd_psrr", "tt"].conditions
    cancelled = [RANGES[tag] for tag in RANGES if curves[tag]["matched"] is None]
    caption = (f"{view}. Photodiodes and the blind dummy in the dark, 1 pF loads. The 3% curve "
               "is the worse of the dummy 3% above and 3% below its twin at each frequency.")
    if cancelled:
        caption += (f" With the dummy matched, vod cancels to round-off in {' and '.join(cancelled)}, "
                    "because the run has no mismatch, so that curve is not drawn.")
    figure, axes = new_figure(f"Supply rejection, single-ended and pseudo-differential, {conditions}",
                              caption)
    for tag, label in RANGES.items():
        curve = curves[tag]
        frequency, color = curve["frequency"], RANGE_COLOR[tag]
        axes.plot(frequency, curve["single"], color=color, linewidth=1,
                  label=f"{label}, single-ended out")
        if curve["matched"] is not None:
            axes.plot(frequency, curve["matched"], color=color, linewidth=1, linestyle=":",
                      label=f"{label}, vod, dummy matched")
        axes.plot(frequency, curve["mismatched"], color=color, linewidth=1, linestyle="--",
                  label=f"{label}, vod, dummy 3% off")
    frequency_axis(axes, "PSRR (dB)")
    axes.set_xlim(1e5, 1e9)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "psrr_versions.png")


def plot_crosstalk(curves, opened, view, out):
    conditions = opened["curve_pd_crosstalk", "tt"].conditions
    figure, axes = new_figure(f"Crosstalk, outd against out for a photocurrent on in, {conditions}",
                              f"{view}. Blind dummy of the same capacitance as the photodiode, "
                              "1 pF loads. The legend gives the value at 100 MHz.")
    for tag, label in RANGES.items():
        frequency, ratio = curves[tag]
        at = value_at(frequency, ratio, CROSSTALK_CHECK_HZ)
        axes.plot(frequency, ratio, color=RANGE_COLOR[tag], linewidth=1,
                  label=f"{label}, {PHOTODIODES[tag]}, {at:.1f} dB")
    axes.axvline(CROSSTALK_CHECK_HZ, color="gray", linewidth=0.8, linestyle="-.")
    frequency_axis(axes, "|Voutd/Vout| (dB)")
    axes.set_xlim(1e5, 1e9)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out / "crosstalk.png")


def plot_ambient(measured, opened, view, out):
    points, curves = measured
    conditions = opened["curve_ambient", AMBIENT_CORNER].conditions
    figure, (upper, lower) = new_figure(
        f"Bandwidth and transimpedance under steady light\n{AMBIENT_CORNER} ({conditions})",
        f"{view}. Steady photocurrent under the AC source, 10 pF (range L) and 3 pF (range S) "
        "photodiodes, 1 pF load. Without the loop, xdcl is removed in a copy of the top. "
        f"Dotted lines mark the bandwidth limits ({BANDWIDTH_MIN_MHZ['l']} MHz in range L, "
        f"{BANDWIDTH_MIN_MHZ['s']} MHz in range S) and the shaded band the transimpedance window.",
        top=0.88, rows=2)
    figure.subplots_adjust(hspace=0.08)

    # one colour and marker a range, solid with the loop and dashed without
    # Both ranges share one transimpedance, so their markers differ to keep either visible.
    for tag, label in RANGES.items():
        color, marker = RANGE_COLOR[tag], AMBIENT_MARKER[tag]
        for version, style, note in (("loop", "-", "with the loop"), ("noloop", "--", "without")):
            upper.plot(points, curves["bw", tag, version], color=color, linestyle=style,
                       marker=marker, markersize=4, fillstyle="none", linewidth=1,
                       label=f"{label}, {note}")
            lower.plot(points, curves["zt", tag, version], color=color, linestyle=style,
                       marker=marker, markersize=4, fillstyle="none", linewidth=1)
        upper.axhline(BANDWIDTH_MIN_MHZ[tag], color=color, linewidth=0.8, linestyle=":")
    lower.axhspan(*TRANSIMPEDANCE_WINDOW_DB, color="tab:green", alpha=0.12, linewidth=0)

    upper.set_ylabel("Bandwidth (MHz)", fontsize=9)
    upper.set_ylim(bottom=0)
    upper.legend(fontsize=7, loc="lower left", ncol=2)
    lower.set_ylabel("Zt at 1 MHz (dBohm)", fontsize=9)
    lower.set_xlabel("Steady photocurrent (uA)", fontsize=9)
    lower.set_xlim(points[0], points[-1])
    save(figure, out / "ambient.png")


# each plot with the curve decks it reads, its measurement and its drawing
PLOTS = {
    "transimpedance": (("curve_ac",), transimpedance, plot_transimpedance),
    "step": (("curve_step",), steps, plot_steps),
    "noise": (("curve_noise",), noise, plot_noise),
    "psrr": (("curve_psrr",), rejection, plot_rejection),
    "zin": (("curve_zin",), impedance, plot_impedance),
    "ambient": (("curve_ambient",), ambient, plot_ambient),
    "psrr_versions": (("curve_pd_psrr",), versions, plot_versions),
    "crosstalk": (("curve_pd_crosstalk",), crosstalk, plot_crosstalk),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="PLOT",
                        help="draw these plots alone, from the runs they read: " + ", ".join(PLOTS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    chosen = [name for name in PLOTS if not args.only or name in args.only]
    benches = [bench for bench in BENCH_CORNERS
               if any(bench in PLOTS[name][0] for name in chosen)]

    # read and measure every run before any figure is drawn
    try:
        opened, view = open_runs(args.runs, benches)
        measured = {name: PLOTS[name][1](opened) for name in chosen}
    except (PlotError, DataError, TableError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    # draw with a file backend, because make runs without a display
    import matplotlib

    matplotlib.use("Agg")
    for name in chosen:
        PLOTS[name][2](measured[name], opened, view, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
