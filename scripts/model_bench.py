"""Receiver model against the transistors at one corner"""

import argparse
import functools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path, PurePosixPath

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import wrdata  # noqa: E402

ROOT = Path.cwd()
MODEL = ROOT / "model"
BLOCKS = ["block_zin", "block_mirror", "block_tia"]
FIGURES = ["zt_l_db", "bw_l_mhz", "overshoot_l_pct", "zt_s_db", "bw_s_mhz", "overshoot_s_pct"]

# Largest spread between Icarus and Verilator that still counts as one result
AGREEMENT_PCT = 1.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    """A simulation that failed or printed no usable figure."""


@dataclass(frozen=True)
class Version:
    """Where a version's decks lie under benches/, and the model and testbench that it runs."""

    benches: str
    sources: tuple
    top: str

    def deck(self, name):
        return str(PurePosixPath(self.benches, name))


# The single-ended top, and the pseudo-differential top measured on vod
VERSIONS = {
    "se": Version(".", ("optrx_model.sv", "optrx_model_tb.sv"), "optrx_model_tb"),
    "pd": Version("pd", ("optrx_model.sv", "optrx_pd_model.sv", "optrx_pd_model_tb.sv"), "optrx_pd_model_tb"),
}


def environment():
    # SPICE_USERINIT_DIR holds the start-up file that signoff gives its own runs (the kit's
    # compatibility mode among them), so the decks here run as the rows' decks do.
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def figures(text, source):
    """Every 'name = number' line of a log, and fail on a name printed twice."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number") from None
    return found


def run(command, folder, log):
    print("model:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(folder, log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BenchError(f"{command[0]} exited {result.returncode} in {folder}\n{tail}")
    return result.stdout


def spice(deck, env):
    """Run one bench deck on the corner's models and netlists, in a folder of its own."""
    folder = Path(env["SIGNOFF_DIR"]) / deck
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    text = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + body
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    output = run(["ngspice", "-b", "run.sp"], folder, "run.log")
    for line in output.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "could not find a valid modelname" in line:
            raise BenchError(f"{deck}: {line.strip()}")
    return folder, figures(output, deck)


def side_by_side(*calls):
    """Run the calls at once and return their results in order, raising the first error after all end.

    The block decks, the chain's AC decks and the two simulators do not depend on one another, and
    the model bench is among the last runs of a configuration, so its parts go side by side.
    """
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def sources(version):
    return [str(MODEL / name) for name in version.sources]


def icarus(package, folder, version):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-I", str(MODEL), "-s", version.top, "-o", "model.vvp", str(package)]
    run(command + sources(version), folder, "compile.log")
    return run(["vvp", "-n", "model.vvp"], folder, "run.log")


def verilator(package, folder, version):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", version.top,
               f"-I{MODEL}", "-Mdir", "obj", str(package)] + sources(version)
    run(command, folder, "compile.log")
    return run([f"./obj/V{version.top}"], folder, "run.log")


def spread_pct(first, second):
    """Difference of two simulators' figures in percent of the larger one.

    Figures that differ by less than the last printed digit (1e-4) agree, so an overshoot of
    zero in both is no division by zero.
    """
    if abs(first - second) < 1e-4:
        return 0.0
    return abs(first - second) / max(abs(first), abs(second)) * 100


def bandwidth_error_pct(results, bw_chain, name="bw_l_mhz"):
    """The worse simulator's bandwidth error (range L by default) against the chain's, in percent."""
    if bw_chain <= 0:
        raise BenchError(f"the chain's bandwidth is {bw_chain} MHz")
    return max(abs(found[name] - bw_chain) / bw_chain * 100 for found in results.values())


def model_figures(output, simulator):
    found = figures(output, simulator)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"{simulator} printed no " + ", ".join(missing))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--version", choices=sorted(VERSIONS), default="se",
                        help="se for the single-ended top, pd for vod of the pseudo-differential top")
    version = VERSIONS[parser.parse_args(argv).version]

    try:
        env = environment()
        work = Path(env["SIGNOFF_DIR"])

        # Block benches and the chain's AC benches, then the parameters of both ranges
        decks = BLOCKS + ["ac_l", "ac_s"]
        outcomes = side_by_side(*(functools.partial(spice, version.deck(deck), env) for deck in decks))
        runs = {deck: folder for deck, (folder, _) in zip(BLOCKS, outcomes)}
        params = {tag: model_params.block_parameters(runs, tag) for tag in ("l", "s")}
        package = work / "optrx_params.sv"
        model_params.write_package(params, package, env["SIGNOFF_CORNER"])

        # The model in both simulators
        icarus_output, verilator_output = side_by_side(
            functools.partial(icarus, package, work / "icarus", version),
            functools.partial(verilator, package, work / "verilator", version))
        results = {
            "icarus": model_figures(icarus_output, "icarus"),
            "verilator": model_figures(verilator_output, "verilator"),
        }
        spread = max(spread_pct(results["icarus"][n], results["verilator"][n]) for n in FIGURES)
        if spread > AGREEMENT_PCT:
            raise BenchError(f"Icarus and Verilator differ by {spread:.3g}%, more than {AGREEMENT_PCT}%")

        # The transistor chain in both ranges
        chain = {}
        for tag, (_, found) in zip(("l", "s"), outcomes[len(BLOCKS):]):
            if "bw_mhz" not in found:
                raise BenchError(f"ac_{tag} printed no bw_mhz")
            chain[tag] = found["bw_mhz"]
    except (BenchError, wrdata.DataError, model_params.FitError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"bw_err_pct = {bandwidth_error_pct(results, chain['l']):.4g}")
    print(f"bw_s_err_pct = {bandwidth_error_pct(results, chain['s'], 'bw_s_mhz'):.4g}")
    print(f"chain_bw_l_mhz = {chain['l']:.6g}")
    print(f"chain_bw_s_mhz = {chain['s']:.6g}")
    for simulator, found in results.items():
        suffix = "" if simulator == "icarus" else "_verilator"
        for name in FIGURES:
            print(f"model_{name}{suffix} = {found[name]:.6g}")
    print(f"simulator_spread_pct = {spread:.3g}")
    for tag in ("l", "s"):
        print(f"model_zin_{tag}_ohm = {params[tag]['ZIN_R0']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
