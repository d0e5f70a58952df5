#!/usr/bin/env python3
"""Loop gain and stability margins of the stab bench"""

import sys
from pathlib import Path

import numpy as np

import wrdata

# Rcomp loop: Tian probe between X' (xp) and yc
RCOMP_VOLTAGE_RUN = "vrc"
RCOMP_CURRENT_RUN = "irc"
RCOMP_INPUT = "v(yc)"
RCOMP_OUTPUT = "v(xp)"
RCOMP_PROBE_CURRENT = "i(vrc)"

# TIA and reference buffer: unit current injections at the loop's nodes
TIA_RUNS = ["itz", "ito"]
TIA_NODES = ["v(x1.xch.z)", "v(x1.xch.tout)"]
TIA_CONTROL, TIA_OUTPUT = 0, 1
REFBUF_RUNS = ["ivr", "ivd", "ive"]
REFBUF_NODES = ["v(x1.vref)", "v(x1.xref.d)", "v(x1.xref.e)"]
REFBUF_CONTROL, REFBUF_OUTPUT = 2, 0


def tian(input_voltage, output_voltage, probe_current):
    """Return the loop gain from a voltage run and a current run of one probe.

    The probe source sits between the loop's output side (A) and input side
    (B) with v(B) - v(A) equal to the injected voltage, and the current run
    pushes a unit current into A. probe_current is i(probe) of that run.
    """
    voltage_ratio = -output_voltage / input_voltage
    current_ratio = -(1.0 + probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def device_return_ratio(impedance_columns, control, output):
    """Return the return ratio of the one active device between two nodes.

    impedance_columns[k][:, j] is node j's voltage for a unit current pushed
    into node k. The non-reciprocal part of the admittance between control
    and output is taken as the device's transconductance, which holds when
    no other active path joins those two nodes directly.
    """
    impedance = np.stack(impedance_columns, axis=2)
    try:
        admittance = np.linalg.inv(impedance)
    except np.linalg.LinAlgError:
        raise wrdata.DataError(
            "impedance matrix is singular, so an injected net is missing from the cells"
        ) from None
    forward = admittance[:, output, control] - admittance[:, control, output]
    passive = admittance.copy()
    passive[:, output, control] = admittance[:, control, output]
    return forward * np.linalg.inv(passive)[:, control, output]


def phase_margin(frequency, gain):
    """Return the smallest phase margin over every unity crossing, and its frequency."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    # a negative-feedback loop gain starts large and positive
    if magnitude[0] <= 1.0:
        raise wrdata.DataError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) > 45.0:
        raise wrdata.DataError(f"loop gain starts at {phase[0]:.0f} deg, not near 0 deg")

    # interpolate each crossing in log frequency
    level = np.log10(magnitude)
    index = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    if len(index) == 0:
        raise wrdata.DataError("loop gain never crosses one")
    fraction = -level[index] / (level[index + 1] - level[index])
    margins = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    crossings = 10 ** (
        np.log10(frequency[index])
        + fraction * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    )
    worst = int(np.argmin(margins))
    return margins[worst], crossings[worst]


def peak_margin(frequency, gain):
    """Return -20 log10 of the peak |gain|, and the frequency of the peak.

    The Rcomp loop is positive feedback with no clean phase crossing, so
    the margin is taken at the peak, which never exceeds the classic gain
    margin.
    """
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if not magnitude[peak] > 0:
        raise wrdata.DataError("loop gain is zero everywhere")
    return -20.0 * np.log10(magnitude[peak]), frequency[peak]


def load_runs(directory, name, runs, nodes):
    """Return the frequency and, for each run, the listed vectors."""
    frequency = None
    columns = []
    for run in runs:
        path = Path(directory) / f"stab_{name}_{run}.dat"
        scale, vectors = wrdata.read(path, complex_values=True)
        if frequency is None:
            frequency = scale
        elif len(scale) != len(frequency) or not np.allclose(scale, frequency, rtol=1e-9):
            raise wrdata.DataError(f"{path}: frequencies differ from the first run")
        columns.append(np.stack([wrdata.column(vectors, node, path) for node in nodes], axis=1))
    if np.any(frequency <= 0):
        raise wrdata.DataError(f"stab_{name}: frequency is not positive")
    return frequency, columns


def measure(directory, name):
    """Return the three margins of one range."""
    frequency, (voltage_run,) = load_runs(
        directory, name, [RCOMP_VOLTAGE_RUN], [RCOMP_INPUT, RCOMP_OUTPUT]
    )
    _, (current_run,) = load_runs(directory, name, [RCOMP_CURRENT_RUN], [RCOMP_PROBE_CURRENT])
    rcomp = tian(voltage_run[:, 0], voltage_run[:, 1], current_run[:, 0])
    rcomp_margin, rcomp_peak = peak_margin(frequency, rcomp)

    _, tia_columns = load_runs(directory, name, TIA_RUNS, TIA_NODES)
    tia = device_return_ratio(tia_columns, TIA_CONTROL, TIA_OUTPUT)
    tia_margin, tia_crossing = phase_margin(frequency, tia)

    _, refbuf_columns = load_runs(directory, name, REFBUF_RUNS, REFBUF_NODES)
    refbuf = device_return_ratio(refbuf_columns, REFBUF_CONTROL, REFBUF_OUTPUT)
    refbuf_margin, refbuf_crossing = phase_margin(frequency, refbuf)

    label = name.upper()
    print(f"loop_gain: range {label}, TIA crosses unity at {tia_crossing / 1e6:.1f} MHz")
    print(f"loop_gain: range {label}, Rcomp loop peaks at {rcomp_peak / 1e6:.1f} MHz")
    print(f"loop_gain: range {label}, refbuf crosses unity at {refbuf_crossing / 1e6:.1f} MHz")
    return {"tia_pm": tia_margin, "rcomp_gm": rcomp_margin, "refbuf_pm": refbuf_margin}


UNITS = {"tia_pm": "deg", "rcomp_gm": "db", "refbuf_pm": "deg"}


def report(margins):
    """Print each range's margins, then the worst range of each as the figure."""
    for name, figures in margins.items():
        for figure, value in figures.items():
            print(f"{figure}_{name}_{UNITS[figure]} = {value:.4f}")
    for figure, unit in UNITS.items():
        worst = min(figures[figure] for figures in margins.values())
        print(f"{figure}_{unit} = {worst:.4f}")


def main(argv=None):
    return wrdata.run_ranges(
        "loop_gain", __doc__, measure, report, argv, errors=(wrdata.DataError, np.linalg.LinAlgError)
    )

if __name__ == "__main__":
    sys.exit(main())
