"""Receiver model parameters from the block benches"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

# Band of the dynamic fits: from well below the poles to two to three times each range's own
# bandwidth (range L near 50 to 80 MHz, range S near 100 to 130 MHz)
FIT_LOW_HZ = 1e6
FIT_HIGH_HZ = {"l": 2e8, "s": 4e8}

# Frequency that normalises s, to keep the least-squares columns of one size
NORMAL_HZ = 1e8


class FitError(ValueError):
    """A block response that gives no usable parameter."""


def _solve(columns, target, weight):
    """Least squares of a complex equation, split into real and imaginary rows."""
    matrix = np.vstack([np.concatenate([c.real, c.imag]) for c in columns]).T
    rhs = np.concatenate([target.real, target.imag])
    weights = np.concatenate([weight, weight])
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], rhs * weights, rcond=None)
    return solution


def _band(frequency, response, high):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = (frequency >= FIT_LOW_HZ) & (frequency <= high)
    if keep.sum() < 8:
        raise FitError(f"fewer than 8 points between {FIT_LOW_HZ:g} and {high:g} Hz")
    return 2j * np.pi * frequency[keep] / (2 * np.pi * NORMAL_HZ), response[keep]


def _zin_search(s, z, capacitances, fast_taus, slow_taus):
    """Best Zin over a grid of Cx, tau1 and tau2, linear in R0, R1 and R2 at each point.

    With Cx known, Zx = Zin / (1 - s Cx Zin) = R0 + R1 g1 + R2 g2, where gk = s tauk / (1 + s tauk).
    A point whose resistances are not all positive is skipped.
    """
    best = None
    for cx in capacitances:
        zx = z / (1 - s * cx * z)
        for tau1 in fast_taus:
            g1 = s * tau1 / (1 + s * tau1)
            for tau2 in slow_taus:
                if tau2 <= tau1:
                    continue
                g2 = s * tau2 / (1 + s * tau2)
                r = _solve([np.ones_like(s), g1, g2], zx, 1 / np.abs(zx))
                if r.min() < 0:
                    continue
                zf = r[0] + r[1] * g1 + r[2] * g2
                error = np.max(np.abs(zf / (1 + s * cx * zf) / z - 1))
                if best is None or error < best[0]:
                    best = (error, r, tau1, tau2, cx)
    return best


def fit_zin(frequency, impedance, high=FIT_HIGH_HZ["l"]):
    """Fit Zin = R0 + (R1 || L1) + (R2 || L2) in parallel with Cx, with Lk = Rk tauk.

    One branch is the rise that the replica path loses at high frequency. The second takes a
    slower rise where there is one (ff_hot, where the reference buffer is fastest), and elsewhere
    the two branches may share a time constant. A coarse grid is searched first, then a finer
    one around its best point.
    """
    s, z = _band(frequency, impedance, high)
    s = s * 2 * np.pi * NORMAL_HZ
    # Keep tau1 at 0.1 ns or more, 50 steps of the model's integration, so that its explicit
    # step stays accurate. Range S, with the smaller Rcomp, drives the fit to that bound.
    capacitances = np.linspace(0.1e-12, 2e-12, 20)
    best = _zin_search(s, z, capacitances, np.logspace(-10, -8.5, 16), np.logspace(-9.5, -7, 21))
    if best is None:
        raise FitError("no Zin fit with positive resistances")
    _, _, tau1, tau2, cx = best
    if cx in (capacitances[0], capacitances[-1]):
        raise FitError(f"Zin fit puts Cx on the edge of its range ({cx:g} F)")
    fine_taus = tau1 * np.logspace(-0.1, 0.1, 11)
    best = _zin_search(s, z, np.linspace(cx - 0.1e-12, cx + 0.1e-12, 11),
                       fine_taus[fine_taus >= 1e-10 * (1 - 1e-9)], tau2 * np.logspace(-0.125, 0.125, 11))
    if best is None:
        raise FitError("no Zin fit with positive resistances")
    error, r, tau1, tau2, cx = best
    if error > 0.1:
        raise FitError(f"Zin fit is {100 * error:.3g}% off in the band")
    return {"R0": r[0], "R1": r[1], "TAU1": tau1, "R2": r[2], "TAU2": tau2, "CX": cx, "ERROR": error}


def fit_lowpass2(frequency, response, high=FIT_HIGH_HZ["l"]):
    """Fit H = K / (1 + s / (w0 Q) + s^2 / w0^2) as 1/H = c0 + c1 s + c2 s^2."""
    s, h = _band(frequency, response, high)
    w = 2 * np.pi * NORMAL_HZ
    c0, c1, c2 = _solve([np.ones_like(s), s, s * s], 1 / h, np.abs(h))
    a1, a2 = c1 / c0 / w, c2 / c0 / w**2
    if a1 <= 0 or a2 <= 0:
        raise FitError(f"second-order fit has a1 {a1:g} and a2 {a2:g}")
    w0 = 1 / np.sqrt(a2)
    return {"K": 1 / c0, "F0": w0 / (2 * np.pi), "Q": 1 / (w0 * a1)}


def fit_biquad(frequency, response, high=FIT_HIGH_HZ["l"]):
    """Fit H = K (1 + s tz) / (1 + s / (w0 Q) + s^2 / w0^2) as H = K + K tz s - a1 s H - a2 s^2 H."""
    s, h = _band(frequency, response, high)
    w = 2 * np.pi * NORMAL_HZ
    k, ktz, a1, a2 = _solve([np.ones_like(s), s, -s * h, -s * s * h], h, 1 / np.abs(h))
    a1, a2 = a1 / w, a2 / w**2
    if a1 <= 0 or a2 <= 0:
        raise FitError(f"biquad fit has a1 {a1:g} and a2 {a2:g}")
    w0 = 1 / np.sqrt(a2)
    return {"K": k, "F0": w0 / (2 * np.pi), "Q": 1 / (w0 * a1), "TZ": ktz / k / w}


def fit_lowpass1(frequency, response, high=FIT_HIGH_HZ["l"]):
    """Fit H = K / (1 + s / w0) as 1/H = c0 + c1 s."""
    s, h = _band(frequency, response, high)
    w = 2 * np.pi * NORMAL_HZ
    c0, c1 = _solve([np.ones_like(s), s], 1 / h, np.abs(h))
    a1 = c1 / c0 / w
    if a1 <= 0:
        raise FitError(f"first-order fit has a1 {a1:g}")
    return {"K": 1 / c0, "F0": 1 / (2 * np.pi * a1)}


# Order of the static curves. The mirror and TIA curves bend most near the dark level, and a
# cubic fit over the whole sweep misses that bend, which sets the distortion at 10 uA.
CURVE_ORDER = 7


def fit_curve(x, y):
    """Fit y - y(0) = C1 u + ... + C7 u^7 with u = x / SCALE over a static sweep from x = 0.

    SCALE is the end of the sweep, so the columns stay of one size. The curve holds only
    inside the sweep.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 * CURVE_ORDER or x[0] != 0:
        raise FitError(f"a static sweep needs {2 * CURVE_ORDER} points and must start at 0")
    scale = np.max(np.abs(x))
    u = x / scale
    columns = np.vstack([u**k for k in range(1, CURVE_ORDER + 1)]).T
    c, *_ = np.linalg.lstsq(columns, y - y[0], rcond=None)
    fit = {"SCALE": scale}
    fit.update({f"C{k}": c[k - 1] for k in range(1, CURVE_ORDER + 1)})
    return fit, y[0]


def block_parameters(runs, tag):
    """All parameters of one range from the run folders of block_zin, block_mirror and block_tia.

    block_zin pushes its unit current into in, and the other two draw photocurrent out of it.
    """
    runs = {name: Path(folder) for name, folder in runs.items()}
    params = {}

    frequency, vectors = wrdata.read(runs["block_zin"] / f"zin_{tag}_ac.dat", complex_values=True)
    zin = wrdata.column(vectors, "v(in)", "zin")
    zin_fit = fit_zin(frequency, zin, FIT_HIGH_HZ[tag])
    params.update({f"ZIN_{k}": zin_fit[k] for k in ("R0", "R1", "TAU1", "R2", "TAU2", "CX")})

    frequency, vectors = wrdata.read(runs["block_mirror"] / f"mirror_{tag}_ac.dat", complex_values=True)
    mirror = fit_lowpass2(frequency, wrdata.column(vectors, "i(vzm)", "mirror"), FIT_HIGH_HZ[tag])
    params["MIRROR_F0"], params["MIRROR_Q"] = mirror["F0"], mirror["Q"]
    sweep, vectors = wrdata.read(runs["block_mirror"] / f"mirror_{tag}_dc.dat")
    curve, _ = fit_curve(sweep, wrdata.column(vectors, "i(vzm)", "mirror dc"))
    params.update({f"MIRROR_{k}": v for k, v in curve.items()})

    frequency, vectors = wrdata.read(runs["block_tia"] / f"tia_{tag}_ac.dat", complex_values=True)
    tout = wrdata.column(vectors, "v(x1.xch.tout)", "tia")
    out = wrdata.column(vectors, "v(out)", "tia")
    tia = fit_biquad(frequency, tout, FIT_HIGH_HZ[tag])
    follower = fit_lowpass1(frequency, out / tout, FIT_HIGH_HZ[tag])
    params["TIA_F0"], params["TIA_Q"], params["TIA_TZ"] = tia["F0"], tia["Q"], tia["TZ"]
    params["SF_F0"] = follower["F0"]
    sweep, vectors = wrdata.read(runs["block_tia"] / f"tia_{tag}_dc.dat")
    tout_dc = wrdata.column(vectors, "v(x1.xch.tout)", "tia dc")
    out_dc = wrdata.column(vectors, "v(out)", "tia dc")
    curve, _ = fit_curve(sweep, tout_dc)
    params.update({f"TIA_{k}": v for k, v in curve.items()})
    curve, dark = fit_curve(tout_dc - tout_dc[0], out_dc)
    params.update({f"SF_{k}": v for k, v in curve.items()})
    params["VOUT_DARK"] = dark
    return params


def write_package(params, path, corner):
    """Write the SystemVerilog package that the model imports."""
    lines = [
        "// laith-optrx model parameters",
        f"// Written by scripts/model_params.py from the block benches at corner {corner}.",
        "`timescale 1ps/1fs",
        "package optrx_params;",
        "  localparam real PI = 3.14159265358979;",
    ]
    for tag in ("l", "s"):
        for name, value in params[tag].items():
            parts = name.split("_", 1)
            lines.append(f"  localparam real {parts[0]}_{tag.upper()}_{parts[1]} = {value:.9e};")
    lines.append("endpackage")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zin", required=True, help="run folder of block_zin")
    parser.add_argument("--mirror", required=True, help="run folder of block_mirror")
    parser.add_argument("--tia", required=True, help="run folder of block_tia")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    runs = {"block_zin": args.zin, "block_mirror": args.mirror, "block_tia": args.tia}
    try:
        params = {tag: block_parameters(runs, tag) for tag in ("l", "s")}
    except (wrdata.DataError, FitError) as error:
        print(f"model_params: error: {error}", file=sys.stderr)
        return 1
    write_package(params, args.out, args.corner)
    print(f"model_params: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
