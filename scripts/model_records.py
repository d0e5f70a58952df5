#!/usr/bin/env python3
"""Long records of the receiver model"""

import argparse
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs7  # noqa: E402
import wrdata
from block_tables import commit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "optrx_model.sv"
TESTBENCH = ROOT / "model" / "optrx_records_tb.sv"
PARAMS = ROOT / "build" / "model" / "spec" / "model" / "tt" / "optrx_params.sv"
RUNS = ROOT / "build" / "model_records"
PAGE = ROOT / "doc" / "model_records.md"
PLOTS = ROOT / "doc" / "plots"
PARAMS_COMMAND = "signoff sim signoff/optrx.toml model --corner tt --samples 0 --out build/model"

RANGES = {"l": "range L", "s": "range S"}
JOBS = 2
HEADER = "time_ps v(out) i(ipd)"

# Distortion records
AMPLITUDES_UA = [1, 2, 5, 10, 20, 30, 40]
CHECK_AMPLITUDE_UA = 10
PERIOD_PS = 1_000_000
SINE_HOLD_PS = 1_000_000
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4
SAMPLES_PER_PERIOD = 100
HARMONICS = range(2, 10)
BENCH_GRID = 1000
METHOD_TOLERANCE = 0.01
PERIODIC_TOLERANCE_V = 1e-7

# Eye records
RATES_MBPS = [100, 200]
LEVEL_A = 10e-6
EDGE_PS = 1000
LEAD_BITS = 2
TAIL_BITS = 16
LEVEL_HOLD_PS = 1_000_000
SETTLED_WINDOW_PS = 100_000
SETTLED_SHARE = 1e-4
PRBS15_LENGTH = 32767

# Eye plots and page
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
PAGE_WIDTH = 100
COMMIT_PHRASE = "the run of `make model-records` at commit {commit}"
TRACE_RESOLUTION_V = 1e-5


class RecordError(RuntimeError):
    """A record that was not made or cannot be read."""


@dataclass
class Record:
    name: str
    tag: str
    folder: Path
    args: list
    sample_ps: int
    count: int
    amplitude: float = 0.0
    rate: int = 0
    ui_ps: int = 0
    bits: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)


def say(text):
    print(f"model_records: {text}", flush=True)


# Stimulus

def prbs15(seed=0x7FFF):
    """Return one period of the x^15 + x^14 + 1 sequence as a list of 0 and 1."""
    return prbs7.prbs(15, seed)


def eye_pattern(ui_ps, period):
    """Return the bits of an eye record and the bit indices that mark its parts.

    A lit hold and a dark hold come first and give the settled step, then one period with the
    start of the next wrapped on, as prbs7.stimulus_bits does.
    """
    hold = LEVEL_HOLD_PS // ui_ps
    bits = [0] * LEAD_BITS + [1] * hold + [0] * hold + list(period) + list(period[:TAIL_BITS])
    lit_end = LEAD_BITS + hold
    dark_end = lit_end + hold
    return bits, {"lit_end": lit_end, "dark_end": dark_end, "start": dark_end - LEAD_BITS}


def sample_step(ui_ps):
    """Return the row spacing of an eye record, the phase step of eye.py's sweep."""
    step = 2 * ui_ps // eye.PHASES
    if step * eye.PHASES != 2 * ui_ps or step % 2:
        raise RecordError(f"a {ui_ps} ps bit has no whole phase step on the 2 ps model grid")
    return step


# Reading

def read_samples(path, sample_ps, count):
    """Read a record's rows and check the time grid; return time (s), output and current."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().strip()
        if header != HEADER:
            raise RecordError(f"{path}: header is '{header}', expected '{HEADER}'")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: garbled row ({error})") from None
    if table.shape != (count, 3):
        raise RecordError(f"{path}: {table.shape[0]} rows of {table.shape[1]}, expected {count} of 3")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(table[:, 0] != np.arange(count) * sample_ps):
        raise RecordError(f"{path}: rows are not every {sample_ps} ps from 0")
    return table[:, 0] * 1e-12, table[:, 1], table[:, 2]


def read_log(path, expected):
    """Check the 'name = value' lines that the testbench prints at its end."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (-?\d+)$", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    for name, value in expected.items():
        if found.get(name) != value:
            raise RecordError(f"{path}: {name} is {found.get(name)}, expected {value}")


# Distortion

def harmonics(values, periods, count=10):
    """Return the amplitudes of harmonics 0 to count - 1 of whole periods of uniform samples."""
    values = np.asarray(values, dtype=float)
    if values.size % periods or values.size // periods < 2 * count:
        raise RecordError(f"{values.size} samples are not enough whole periods for {count} harmonics")
    spectrum = np.fft.rfft(values) / values.size
    amplitudes = 2 * np.abs(spectrum[: count * periods : periods])
    amplitudes[0] /= 2
    return amplitudes


def thd_percent(amplitudes):
    """Root-sum-square of harmonics 2 to 9 over the fundamental, as the thd bench prints it."""
    if not amplitudes[1] > 0:
        raise RecordError("the fundamental is zero")
    return 100 * np.sqrt(np.sum(amplitudes[list(HARMONICS)] ** 2)) / amplitudes[1]


def bench_thd(time_s, values, period_s, grid=BENCH_GRID):
    """THD as ngspice's fourier finds it: the last period, interpolated onto a uniform grid."""
    start = time_s[-1] - period_s
    if start < time_s[0]:
        raise RecordError("the record is shorter than one period")
    points = start + np.arange(grid) * (period_s / grid)
    return thd_percent(harmonics(np.interp(points, time_s, values), 1))


def measure_thd(time_s, output, current, amplitude, period_s, sample_s):
    """Return THD over the measured periods, the bench's figure and the fundamental (V)."""
    per_period = int(round(period_s / sample_s))
    first = SETTLE_PERIODS * per_period
    last = (SETTLE_PERIODS + MEASURED_PERIODS) * per_period
    if output.size < last + 1:
        raise RecordError(f"{output.size} rows, expected {last + 1}")

    # check the drive and the periodic steady state
    if abs(current.min()) > 1e-3 * amplitude or abs(current.max() - amplitude) > 1e-3 * amplitude:
        raise RecordError(f"the photocurrent spans {current.min():.4g} to {current.max():.4g} A,"
                          f" not 0 to {amplitude:.4g} A")
    drift = np.max(np.abs(output[first:first + per_period] - output[last - per_period:last]))
    if drift > PERIODIC_TOLERANCE_V:
        raise RecordError(f"the output still drifts by {drift:.3g} V a period")

    amplitudes = harmonics(output[first:last], MEASURED_PERIODS)
    figure = thd_percent(amplitudes)
    bench = bench_thd(time_s[: last + 1], output[: last + 1], period_s)
    return figure, bench, amplitudes[1]


# Eye

@dataclass
class Eye:
    percent: float
    unit: float
    count: int
    dark: float
    lit: float
    anchor: float
    time: np.ndarray
    output: np.ndarray


def measure_eye(time_s, output, current, ui_ps, bits, marks):
    """Return the eye of one record from its settled step and the pattern after it."""
    sample_s = time_s[1] - time_s[0]
    per_bit = int(round(ui_ps * 1e-12 / sample_s))

    # check that the drive followed the pattern
    middles = np.arange(len(bits)) * per_bit + per_bit // 2
    if middles[-1] >= current.size:
        raise RecordError("the record is shorter than the pattern")
    if np.any((current[middles] > 0.5 * LEVEL_A) != np.array(bits, dtype=bool)):
        raise RecordError("the photocurrent does not follow the pattern")

    # settled levels at the ends of the holds, then the opening over the pattern alone
    lit_row, dark_row = marks["lit_end"] * per_bit, marks["dark_end"] * per_bit
    lit, dark = output[lit_row], output[dark_row]
    back = int(round(SETTLED_WINDOW_PS * 1e-12 / sample_s))
    for row in (lit_row, dark_row):
        drift = abs(output[row] - output[row - back])
        if not drift <= SETTLED_SHARE * abs(dark - lit):
            raise RecordError(f"the output at {time_s[row] * 1e9:.0f} ns has not settled ({drift:.3g} V)")
    keep = slice(marks["start"] * per_bit, None)
    try:
        percent, unit, count = eye.eye_opening(time_s[keep], output[keep], current[keep], dark, lit)
        _, anchor = eye.bit_grid(time_s[keep], current[keep])
    except wrdata.DataError as error:
        raise RecordError(str(error)) from None
    if abs(unit - ui_ps * 1e-12) > 1e-6 * unit:
        raise RecordError(f"the bit grid is {unit * 1e12:.1f} ps, expected {ui_ps} ps")
    return Eye(percent, unit, count, dark, lit, anchor, time_s[keep], output[keep])


def draw_eye(result, path, title):
    """Draw every two-bit trace of the pattern, each distinct trace once."""
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    phases = np.arange(eye.PHASES + 1) * (2 * result.unit / eye.PHASES)
    starts = result.anchor + result.unit * np.arange(result.count)
    traces = np.interp(starts[:, None] + phases[None, :], result.time, result.output)
    traces = np.unique(np.round(traces / TRACE_RESOLUTION_V) * TRACE_RESOLUTION_V, axis=0)
    time_ns = phases * 1e9

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.subplots_adjust(left=0.13, right=0.89, top=0.90, bottom=0.13)
    lines = [np.column_stack([time_ns, trace]) for trace in traces]
    axes.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.6))
    for level, label in ((result.dark, "dark"), (result.lit, "10 uA")):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.6)
        axes.text(1.01, level, label, va="center", ha="left", fontsize=7,
                  transform=axes.get_yaxis_transform())
    margin = 0.1 * abs(result.dark - result.lit)
    axes.set_xlim(0, time_ns[-1])
    axes.set_ylim(min(traces.min(), result.lit) - margin, max(traces.max(), result.dark) + margin)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel("Time from the photocurrent edge (ns)", fontsize=9)
    axes.set_ylabel("Output (V)", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    return len(traces)


# Simulation

def run(command, folder, log):
    """Run a command in a folder, keep its output, and fail with its last lines."""
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    Path(folder, log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise RecordError(f"{Path(command[0]).name} exited {result.returncode} in {folder}\n{tail}")


def compile_range(params, runs, tag):
    folder = runs / f"verilator_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
               "--top-module", "optrx_records_tb", f"-GRANGE_S={int(tag == 's')}",
               "-Mdir", "obj", params, MODEL, TESTBENCH]
    started = time.monotonic()
    run(command, folder, "compile.log")
    binary = folder / "obj" / "Voptrx_records_tb"
    if not binary.is_file():
        raise RecordError(f"verilator wrote no {binary}")
    say(f"compiled {RANGES[tag]} in {time.monotonic() - started:.0f} s")
    return binary


def simulate(record, binary):
    folder = record.folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("samples.txt", "run.log", "pattern.txt"):
        (folder / stale).unlink(missing_ok=True)
    if record.bits:
        (folder / "pattern.txt").write_text("\n".join(str(bit) for bit in record.bits) + "\n")
    started = time.monotonic()
    run([binary, "+samples=samples.txt"] + record.args, folder, "run.log")
    expected = {"range_s": int(record.tag == "s"), "samples": record.count}
    if record.bits:
        expected["bits"] = len(record.bits)
    read_log(folder / "run.log", expected)
    say(f"ran {record.name} in {time.monotonic() - started:.1f} s")


def thd_records(runs):
    sample_ps = PERIOD_PS // SAMPLES_PER_PERIOD
    periods = SETTLE_PERIODS + MEASURED_PERIODS
    records = []
    for tag in RANGES:
        for amplitude in AMPLITUDES_UA:
            args = ["+mode=sine", f"+amplitude={amplitude * 1e-6:.6e}", f"+period_ps={PERIOD_PS}",
                    f"+periods={periods}", f"+sample_ps={sample_ps}", f"+origin_ps={SINE_HOLD_PS}"]
            name = f"thd_{tag}_{amplitude}ua"
            records.append(Record(name, tag, runs / name, args, sample_ps, periods * SAMPLES_PER_PERIOD + 1,
                                  amplitude=amplitude * 1e-6))
    return records


def eye_records(runs):
    period = prbs15()
    records = []
    for tag in RANGES:
        for rate in RATES_MBPS:
            ui_ps = 1_000_000 // rate
            sample_ps = sample_step(ui_ps)
            bits, marks = eye_pattern(ui_ps, period)
            args = ["+mode=pattern", "+pattern=pattern.txt", f"+level={LEVEL_A:.6e}",
                    f"+ui_ps={ui_ps}", f"+edge_ps={EDGE_PS}", f"+sample_ps={sample_ps}"]
            count = len(bits) * ui_ps // sample_ps + 1
            name = f"eye_{tag}_{rate}"
            records.append(Record(name, tag, runs / name, args, sample_ps, count, rate=rate, ui_ps=ui_ps,
                                  bits=bits, marks=marks))
    return records


def pool_map(function, items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, item) for item in items]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                pool.shutdown(cancel_futures=True)
                raise future.exception()
        return [future.result() for future in futures]


# Page

def verilator_version():
    result = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    match = re.match(r"Verilator (\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise RecordError("verilator --version printed no version")
    return match.group(1)


def paragraph(text):
    """Fill a paragraph, keeping code spans and the commit phrase on one line."""
    text = " ".join(text.split())
    keep = [COMMIT_PHRASE] + re.findall(r"`[^`]*`", text)
    for span in keep:
        text = text.replace(span, span.replace(" ", "\0"))
    text = textwrap.fill(text, width=PAGE_WIDTH, break_on_hyphens=False, break_long_words=False)
    return text.replace("\0", " ")


def write_page(path, plot_folder, thd, check, eyes, version, params, made_at):
    global COMMIT_PHRASE
    COMMIT_PHRASE = COMMIT_PHRASE.format(commit=made_at)
    params_path = params.relative_to(ROOT) if params.is_relative_to(ROOT) else params
    figure, bench = check

    # tables
    thd_table = ["| A (uA) | Fundamental, range L (mV) | THD, range L (%) | Fundamental, range S (mV)"
                 " | THD, range S (%) |", "|---|---|---|---|---|"]
    for amplitude in AMPLITUDES_UA:
        cells = [f"{amplitude}"]
        for tag in RANGES:
            value, _, fundamental = thd[tag, amplitude]
            cells += [f"{fundamental * 1e3:.2f}", f"{value:.3g}"]
        thd_table.append("| " + " | ".join(cells) + " |")
    eye_table = ["| Range | Bit rate (Mb/s) | Bits measured | 10 uA step (mV) | Eye opening (%) |",
                 "|---|---|---|---|---|"]
    for (tag, rate), result in eyes.items():
        eye_table.append(f"| {tag.upper()} | {rate} | {result.count} |"
                         f" {abs(result.dark - result.lit) * 1e3:.2f} | {result.percent:.2f} |")
    link = Path(os.path.relpath(plot_folder.resolve(), path.resolve().parent))
    plots = [f"![Eye of the model at tt, {RANGES[tag]}, {rate} Mb/s]({link / f'eye_{tag}_{rate}.png'})"
             for tag, rate in eyes]

    blocks = [
        "# Model records",
        paragraph(f"""The records on this page come from the real-number model of laith-optrx, not
            from transistors. The model (`model/optrx_model.sv`) follows the receiver block by block:
            the input impedance that the photodiode sees, the Z mirror, the TIA and the source
            follower, each a small linear filter on a static curve, a polynomial of order 7. Its parameters are fitted to
            the block benches at one corner, and here that corner is tt. They are read from
            `{params_path}`, which the model bench writes. Verilator {version} runs the testbench
            `model/optrx_records_tb.sv` around the model at the model's own 2 ps step."""),
        paragraph(f"""The figures below are from {COMMIT_PHRASE}.
            You can remake them with `make model-records`, which runs the model bench at tt
            (`{PARAMS_COMMAND}`) and then `scripts/model_records.py`. The script keeps one run folder
            for each record under `build/model_records/` and rewrites this page and its four eye
            plots. The target is too long for CI, which never runs it."""),
        "## Distortion",
        paragraph(f"""A 1 MHz sine photocurrent swings from 0 to the amplitude A, as the thd bench
            drives 0 to 10 uA. The photocurrent is held at A/2 for 1 us before the sine starts, two
            periods are left for the output to settle, and the next {MEASURED_PERIODS} whole periods
            are analysed. THD is the root-sum-square of harmonics 2 to 9 over the fundamental, in
            percent. The table also gives the amplitude of the output's fundamental."""),
        "\n".join(thd_table),
        paragraph(f"""The thd bench takes only the last period, interpolated onto {BENCH_GRID} points
            by ngspice's `fourier`. Applied to the model's record at {CHECK_AMPLITUDE_UA} uA in range
            L, that method gives {bench:.4g}%, against {figure:.4g}% from {MEASURED_PERIODS}
            periods."""),
        paragraph("""Note that the static curves of the model are fits to the block benches' DC
            sweeps, which reach 45 uA into the mirror and 40 uA out of Z into the TIA. The mirror
            passes about four fifths of the photocurrent to Z, so the 40 uA record stays inside both
            sweeps, and the model must not be driven beyond them. The distortion is that of the
            fits, so the thd bench on the transistors remains the figure for the receiver, and the
            datasheet gives both."""),
        "## Eye",
        paragraph(f"""A PRBS-15 pattern (x^15 + x^14 + 1, {PRBS15_LENGTH} bits, with its first
            {TAIL_BITS} bits repeated at the end) keys the photocurrent between 0 and 10 uA with 1 ns
            edges, as the func bench does with PRBS-7. Before the pattern the photocurrent is held at
            10 uA and then at 0 for 1 us each, and the output at the end of each hold gives the
            settled 10 uA step. `scripts/eye.py` measures the vertical opening over the pattern as a
            share of that step. The record keeps one sample for every hundredth of a bit, which is
            the phase step of the sweep in eye.py, so the decimation does not change the opening."""),
        "\n".join(eye_table),
        paragraph("""Each plot draws every two-bit trace of the pattern from the photocurrent's
            mid-level crossing, with the settled dark and 10 uA levels dashed."""),
        "\n".join(plots),
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(blocks) + "\n")


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS, help="parameter package of the model")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--page", type=Path, default=PAGE)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    started = time.monotonic()

    # Take the commit before the eye plots are drawn, because they change the tree
    made_at = commit()

    try:
        import matplotlib

        matplotlib.use("Agg")
    except ImportError:
        print("model_records: error: matplotlib is missing (it is expected in build/venv)", file=sys.stderr)
        return 1

    try:
        params = args.params.resolve()
        if not params.is_file():
            raise RecordError(f"{args.params}: no parameter package; make it with {PARAMS_COMMAND}")
        runs = args.runs.resolve()
        runs.mkdir(parents=True, exist_ok=True)
        version = verilator_version()

        # Compile one testbench for each photodiode
        say(f"compiling with Verilator {version} and {params}")
        binaries = dict(zip(RANGES, pool_map(lambda tag: compile_range(params, runs, tag),
                                             list(RANGES), args.jobs)))

        # Run the long eye records first, so both cores stay busy to the end
        thd_list, eye_list = thd_records(runs), eye_records(runs)
        say(f"running {len(eye_list)} eye and {len(thd_list)} distortion records on {args.jobs} cores")
        pool_map(lambda record: simulate(record, binaries[record.tag]), eye_list + thd_list, args.jobs)

        # Measure the distortion
        thd = {}
        for record in thd_list:
            time_s, output, current = read_samples(record.folder / "samples.txt", record.sample_ps,
                                                   record.count)
            try:
                result = measure_thd(time_s, output, current, record.amplitude, PERIOD_PS * 1e-12,
                                     record.sample_ps * 1e-12)
            except RecordError as error:
                raise RecordError(f"{record.name}: {error}") from None
            thd[record.tag, round(record.amplitude * 1e6)] = result
            figure, bench, fundamental = result
            say(f"{record.name}: fundamental {fundamental * 1e3:.3f} mV, THD {figure:.4g}%")
        figure, bench, _ = thd["l", CHECK_AMPLITUDE_UA]
        say(f"thd bench method at {CHECK_AMPLITUDE_UA} uA, range L: {bench:.4g}% against {figure:.4g}%")
        if abs(bench - figure) > METHOD_TOLERANCE * figure:
            raise RecordError(f"the last-period THD {bench:.4g}% and the {MEASURED_PERIODS}-period"
                              f" THD {figure:.4g}% differ by more than {100 * METHOD_TOLERANCE:g}%")

        # Measure and draw the eyes
        eyes = {}
        for record in eye_list:
            time_s, output, current = read_samples(record.folder / "samples.txt", record.sample_ps,
                                                   record.count)
            try:
                result = measure_eye(time_s, output, current, record.ui_ps, record.bits, record.marks)
            except RecordError as error:
                raise RecordError(f"{record.name}: {error}") from None
            eyes[record.tag, record.rate] = result
            plot = args.plots / f"eye_{record.tag}_{record.rate}.png"
            title = (f"Model at tt, {RANGES[record.tag]}, {record.rate} Mb/s PRBS-15:"
                     f" opening {result.percent:.2f}%")
            traces = draw_eye(result, plot, title)
            say(f"{record.name}: {result.count} bits, step {abs(result.dark - result.lit) * 1e3:.2f} mV,"
                f" opening {result.percent:.2f}%, {traces} distinct traces in {plot}"
                f" ({plot.stat().st_size / 1024:.0f} kB)")

        write_page(args.page, args.plots, thd, (figure, bench), eyes, version, params, made_at)
    except (RecordError, OSError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    say(f"wrote {args.page} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
