"""Datasheet curves"""

import re
import struct
import tomllib
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ["transimpedance_l", "transimpedance_s", "step_l", "step_s", "noise_l", "psrr", "zin",
         "psrr_versions", "crosstalk", "ambient"]
NEW_PLOTS = ["psrr_versions", "crosstalk"]
NOISE_SCALE = {"tt": 1.0, "ss_cold": 0.9, "ss_hot": 1.2, "ff_cold": 0.8, "ff_hot": 1.1}
POLE_HZ = 60e6
RIPPLE_GAIN, RIPPLE_POLE_HZ, SINGLE_SCALE = 0.03, 10e6, 1.1

# Share of out left in vod by each dummy side. Range L is worse with the dummy high and
# range S with it low, so the worse side is picked in both orders.
DUMMY_SHARE = {("l", "high"): 0.02, ("l", "low"): 0.01, ("s", "high"): 0.005, ("s", "low"): 0.01}
CROSSTALK_SHARE = {"l": 1e-2, "s": 2e-3}

# Steady photocurrents of curve_ambient in uA, and the dark figures of the case
AMBIENT_POINTS = [0, 5, 10, 15, 20, 30, 40, 60, 80, 100]
AMBIENT_BANDWIDTH_MHZ = {"l": 84.0, "s": 108.0}
AMBIENT_ZT_DB = 81.5


def write_data(path, scale_name, scale, vectors):
    """Write vectors as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(f"{name:<17}" for name in names) + "\n" + "\n".join(rows) + "\n")


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def write_run(runs, bench, corner, figures, view_line="* xstage, extracted by Magic"):
    directory = runs / bench / "spec" / bench / corner
    directory.mkdir(parents=True)
    (directory / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.temp 27\n")
    (directory / "cells.spice").write_text(f"* The cells of bench {bench}\n{view_line}\n"
                                           ".subckt xstage vss x\n.ends\n")
    (directory / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (runs / bench / datasheet_plots.STAMP).touch()
    return directory


def vod_rejection(frequency, share):
    """Rejection in dB of vod = out * share, with out the one-pole ripple of the case."""
    return -20 * np.log10(share * np.abs(one_pole(frequency, RIPPLE_GAIN, RIPPLE_POLE_HZ)))


def crosstalk_ratio(frequency, share):
    """Crosstalk in dB of the case, share times the square root of f / 100 MHz."""
    return 20 * np.log10(share * np.sqrt(frequency / 100e6))


def build_pd_case(runs, matched_share=0.0, shares=DUMMY_SHARE):
    """Write the runs of both pseudo-differential curve decks with known shapes."""
    frequency = np.logspace(5, 9, 201)
    out = one_pole(frequency, RIPPLE_GAIN, RIPPLE_POLE_HZ)

    # the deck prints each side's rejection of vod at 10 MHz
    figures = {f"pd_psrr_{tag}_{side}_db": f"{vod_rejection(np.array([10e6]), share)[0]:.8g}"
               for (tag, side), share in shares.items()}
    directory = write_run(runs, "curve_pd_psrr", "tt", figures)
    for tag in "ls":
        for side in ("matched", "high", "low"):
            share = matched_share if side == "matched" else shares[tag, side]
            write_data(directory / f"curve_pd_psrr_{tag}_{side}.dat", "frequency", frequency,
                       {"v(out)": out, "v(outd)": out * (1 - share), "v(outse)": SINGLE_SCALE * out})

    figures = {f"pd_crosstalk_{tag}_db": f"{crosstalk_ratio(np.array([100e6]), share)[0]:.8g}"
               for tag, share in CROSSTALK_SHARE.items()}
    directory = write_run(runs, "curve_pd_crosstalk", "tt", figures)
    for tag, share in CROSSTALK_SHARE.items():
        lit = one_pole(frequency, 1e4, POLE_HZ)
        write_data(directory / f"curve_pd_crosstalk_{tag}.dat", "frequency", frequency,
                   {"v(out)": lit, "v(outd)": lit * share * np.sqrt(frequency / 100e6)})


def ambient_figures(points=AMBIENT_POINTS):
    """Figures of curve_ambient: flat with the loop, falling without it."""
    figures = {}
    for point in points:
        for tag, bandwidth in AMBIENT_BANDWIDTH_MHZ.items():
            figures[f"amb{point}_bw_{tag}_mhz"] = bandwidth
            figures[f"amb{point}_bw_{tag}_noloop_mhz"] = bandwidth * 20 / (20 + point)
            figures[f"amb{point}_zt_{tag}_db"] = AMBIENT_ZT_DB
            figures[f"amb{point}_zt_{tag}_noloop_db"] = AMBIENT_ZT_DB - 0.25 * point
    return figures


def build_case(runs):
    """Write a run tree in the layout of build/datasheet with signals of known shape."""
    frequency = np.logspace(5, 9, 201)
    noise_frequency = np.logspace(3, 9, 301)
    time = np.linspace(0, 420e-9, 2101)
    pulse = np.where((time > 20.5e-9) & (time < 220e-9), 0.1, 0.0)

    for corner in datasheet_plots.CORNERS:
        directory = write_run(runs, "curve_ac", corner, {"zt_l_db": 80, "zt_s_db": 80})
        for tag in "ls":
            write_data(directory / f"curve_ac_{tag}.dat", "frequency", frequency,
                       {"v(out)": one_pole(frequency, 1e4, POLE_HZ)})

        directory = write_run(runs, "curve_step", corner, {"step_l_mv": 100, "step_s_mv": 100})
        for tag in "ls":
            write_data(directory / f"curve_step_{tag}.dat", "time", time, {"v(out)": 1.0 - pulse})

        directory = write_run(runs, "curve_noise", corner, {"in_rms_na": 140})
        density = np.full_like(noise_frequency, 20e-12 * NOISE_SCALE[corner])
        write_data(directory / "curve_noise_l.dat", "frequency", noise_frequency,
                   {"inoise_spectrum": density, "onoise_spectrum": density * 1e4})

    directory = write_run(runs, "curve_psrr", "tt", {"psrr_l_db": 30, "psrr_s_db": 40})
    for tag in "ls":
        write_data(directory / f"curve_psrr_{tag}.dat", "frequency", frequency,
                   {"v(out)": one_pole(frequency, 0.03, 10e6)})

    directory = write_run(runs, "curve_zin", "tt", {"zin_l_1mhz_ohm": 130})
    for tag in "ls":
        write_data(directory / f"curve_zin_{tag}.dat", "frequency", frequency,
                   {"v(in)": one_pole(frequency, 130, 300e6), "v(in0)": one_pole(frequency, 160, 300e6)})

    write_run(runs, "curve_ambient", "ff_hot", ambient_figures())
    build_pd_case(runs)


@pytest.fixture
def runs(tmp_path):
    runs = tmp_path / "runs"
    build_case(runs)
    return runs


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


# Measurements

def test_bandwidth_of_one_pole():
    frequency = np.logspace(5, 9, 401)
    gain = datasheet_plots.decibels(one_pole(frequency, 1e4, POLE_HZ))
    measured = datasheet_plots.bandwidth(frequency, gain)

    # 3 dB below the 1 MHz value, which already sits a little under the flat gain
    drop = 3 + 10 * np.log10(1 + (1e6 / POLE_HZ) ** 2)
    expected = POLE_HZ * np.sqrt(10 ** (drop / 10) - 1)
    print(f"test_datasheet_plots: bandwidth {measured / 1e6:.3f} MHz, expected {expected / 1e6:.3f} MHz")
    assert measured == pytest.approx(expected, rel=2e-3)


def test_bandwidth_needs_a_fall():
    frequency = np.logspace(5, 9, 401)
    with pytest.raises(datasheet_plots.PlotError, match="never falls"):
        datasheet_plots.bandwidth(frequency, np.full_like(frequency, 80.0))


def test_band_rms_of_white_and_flicker_noise():
    frequency = np.logspace(3, 9, 301)
    white = datasheet_plots.band_rms(frequency, np.full_like(frequency, 20e-12), 1e3, 50e6)
    assert white == pytest.approx(20e-12 * np.sqrt(50e6 - 1e3), rel=1e-9)

    # a density of 1/sqrt(f) integrates to ln(f2/f1)
    flicker = datasheet_plots.band_rms(frequency, 1e-9 / np.sqrt(frequency), 1e3, 50e6)
    assert flicker == pytest.approx(1e-9 * np.sqrt(np.log(50e6 / 1e3)), rel=1e-3)


def test_band_rms_refuses_a_short_sweep():
    frequency = np.logspace(3, 7, 201)
    with pytest.raises(datasheet_plots.PlotError, match="does not cover"):
        datasheet_plots.band_rms(frequency, np.ones_like(frequency), 1e3, 50e6)


def test_settled_level_on_uneven_steps():
    time = np.array([0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    assert datasheet_plots.settled(time, 2 * time, 1e-9, 9e-9) == pytest.approx(10e-9)
    assert datasheet_plots.settled(time, np.full(5, 1.2), 0.5e-9, 10e-9) == pytest.approx(1.2)
    with pytest.raises(datasheet_plots.PlotError, match="outside"):
        datasheet_plots.settled(time, time, 5e-9, 20e-9)


def test_value_at_interpolates_on_log_frequency():
    frequency = np.array([1e5, 1e6, 1e7])
    assert datasheet_plots.value_at(frequency, np.array([0.0, 1.0, 2.0]), np.sqrt(1e11)) == pytest.approx(0.5)
    with pytest.raises(datasheet_plots.PlotError, match="outside the sweep"):
        datasheet_plots.value_at(frequency, np.zeros(3), 1e9)


def test_worse_side_in_both_orders():
    high = np.array([40.0, 25.0, 60.0])
    low = np.array([30.0, 35.0, 60.0])
    expected = [30.0, 25.0, 60.0]
    assert list(datasheet_plots.worse_side(high, low)) == expected
    assert list(datasheet_plots.worse_side(low, high)) == expected


def test_view_from_cells_header(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench curve_ac\n* xstage, extracted by Magic\n.subckt xstage\n")
    assert datasheet_plots.read_view(path) == "Extracted core (xstage), other cells schematic"
    path.write_text("* The cells of bench curve_ac\n* bias\n.subckt bias\n")
    assert datasheet_plots.read_view(path) == "Schematic"


# Whole script

def test_plots_from_case_runs(runs, tmp_path, capsys):
    out = tmp_path / "plots"
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(out)]) == 0
    printed = capsys.readouterr().out

    # every run named, the worst noise corner found, small PNGs written
    for bench, corners in datasheet_plots.BENCH_CORNERS.items():
        for corner in corners:
            assert f"read {runs / bench / 'spec' / bench / corner} " in printed
    assert "worst noise corner ss_hot" in printed
    for name in PLOTS:
        path = out / f"{name}.png"
        width, height = png_size(path)
        print(f"test_datasheet_plots: {path.name} {width}x{height} px, {path.stat().st_size} bytes")
        assert (width, height) == (600, 400)
        assert path.stat().st_size < 100_000


def damage_missing(directory):
    (directory / "curve_ac_s.dat").unlink()


def damage_text(directory):
    path = directory / "curve_ac_s.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def damage_short_row(directory):
    path = directory / "curve_ac_s.dat"
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def damage_nan(directory):
    path = directory / "curve_ac_s.dat"
    lines = path.read_text().splitlines()
    fields = lines[9].split()
    fields[1] = "nan"
    lines[9] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def damage_empty(directory):
    (directory / "curve_ac_s.dat").write_text("")


def damage_renamed(directory):
    path = directory / "curve_ac_s.dat"
    path.write_text(path.read_text().replace("v(out)", "v(tout)"))


@pytest.mark.parametrize("damage, message", [
    (damage_missing, "no such file"),
    (damage_text, "not a number"),
    (damage_short_row, "fields, expected 3"),
    (damage_nan, "not finite"),
    (damage_empty, "fewer than two data rows"),
    (damage_renamed, "no vector v\\(out\\)"),
])
def test_damaged_data_fails(runs, tmp_path, capsys, damage, message):
    damage(runs / "curve_ac" / "spec" / "curve_ac" / "ff_hot")
    out = tmp_path / "plots"
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(f"test_datasheet_plots: {error.strip()}")
    assert "curve_ac_s.dat" in error and re.search(message, error)
    assert not out.exists()


def test_unfinished_runs_fail(runs, tmp_path, capsys):
    out = tmp_path / "plots"

    # no stamp from make
    (runs / "curve_zin" / datasheet_plots.STAMP).unlink()
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "no complete stamp" in capsys.readouterr().err
    (runs / "curve_zin" / datasheet_plots.STAMP).touch()

    # a log with no figure
    (runs / "curve_psrr" / "spec" / "curve_psrr" / "tt" / "run.log").write_text("Circuit: curve_psrr\n")
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "no figure printed" in capsys.readouterr().err

    # a corner that never ran
    build_case(runs.parent / "again")
    missing = runs.parent / "again" / "curve_noise" / "spec" / "curve_noise" / "ss_cold"
    for path in missing.iterdir():
        path.unlink()
    missing.rmdir()
    assert datasheet_plots.main(["--runs", str(runs.parent / "again"), "--out", str(out)]) == 1
    assert "ss_cold: no such run folder" in capsys.readouterr().err
    assert not out.exists()


def test_step_must_match_the_deck(runs, tmp_path, capsys):
    log = runs / "curve_step" / "spec" / "curve_step" / "ss_hot" / "run.log"
    log.write_text("step_l_mv = 90\nstep_s_mv = 100\n")
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(tmp_path / "plots")]) == 1
    assert "step_l_mv = 90" in capsys.readouterr().err


def test_mixed_views_fail(runs, tmp_path, capsys):
    cells = runs / "curve_zin" / "spec" / "curve_zin" / "tt" / "cells.spice"
    cells.write_text("* The cells of bench curve_zin\n* xstage\n.subckt xstage vss x\n.ends\n")
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(tmp_path / "plots")]) == 1
    assert "mix netlist views" in capsys.readouterr().err


# Pseudo-differential curves

PSRR_LINE = re.compile(r"psrr (range [LS]) at (\d+) MHz: single-ended out (\S+) dB, "
                       r"pseudo-differential out (\S+) dB, vod matched (.+?), "
                       r"vod at 3% (\S+) dB \((high|low) side worse\)")
CROSSTALK_LINE = re.compile(r"crosstalk (range [LS]) at 100 MHz: (\S+) dB")


def new_plots(runs, out, capsys):
    status = datasheet_plots.main(["--runs", str(runs), "--out", str(out), "--only", *NEW_PLOTS])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured


def pd_runs(tmp_path, **case):
    runs = tmp_path / "pd_runs"
    build_pd_case(runs, **case)
    return runs


def test_versions_known_answer(tmp_path, capsys):
    status, captured = new_plots(pd_runs(tmp_path), tmp_path / "plots", capsys)
    assert status == 0
    rows = {(label, int(mhz)): rest for label, mhz, *rest in PSRR_LINE.findall(captured.out)}
    assert len(rows) == 6

    # out, the single-ended top and the worse dummy side at each point, the matched dummy cancelled
    for tag, label in datasheet_plots.RANGES.items():
        worse = max(("high", "low"), key=lambda side: DUMMY_SHARE[tag, side])
        for mhz in (10, 100, 300):
            point = np.array([mhz * 1e6])
            single, alone, matched, mismatched, side = rows[label, mhz]
            assert float(alone) == pytest.approx(vod_rejection(point, 1.0)[0], abs=0.06)
            assert float(single) == pytest.approx(vod_rejection(point, SINGLE_SCALE)[0], abs=0.06)
            assert float(mismatched) == pytest.approx(
                vod_rejection(point, DUMMY_SHARE[tag, worse])[0], abs=0.06)
            assert side == worse
            assert matched == "above 160 dB (cancelled)"


def test_matched_dummy_with_mismatch_is_drawn(tmp_path, capsys):
    status, captured = new_plots(pd_runs(tmp_path, matched_share=1e-3), tmp_path / "plots", capsys)
    assert status == 0
    rows = {(label, int(mhz)): rest for label, mhz, *rest in PSRR_LINE.findall(captured.out)}
    expected = vod_rejection(np.array([10e6]), 1e-3)[0]
    assert rows["range L", 10][2] == f"{expected:.1f} dB"
    assert "cancelled" not in captured.out


def test_crosstalk_known_answer(tmp_path, capsys):
    status, captured = new_plots(pd_runs(tmp_path), tmp_path / "plots", capsys)
    assert status == 0
    printed = dict(CROSSTALK_LINE.findall(captured.out))
    assert float(printed["range L"]) == pytest.approx(-40.0, abs=0.05)
    assert float(printed["range S"]) == pytest.approx(20 * np.log10(2e-3), abs=0.05)


def test_only_new_plots_from_their_own_runs(tmp_path, capsys):
    out = tmp_path / "plots"
    status, captured = new_plots(pd_runs(tmp_path), out, capsys)
    assert status == 0
    assert sorted(path.stem for path in out.iterdir()) == sorted(NEW_PLOTS)
    for name in NEW_PLOTS:
        assert png_size(out / f"{name}.png") == (600, 400)
        assert (out / f"{name}.png").stat().st_size < 100_000
    assert "curve_ac" not in captured.out


def test_only_refuses_an_unknown_plot(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.main(["--runs", str(tmp_path), "--only", "eye"])


def pd_file(runs, bench, name):
    return runs / bench / "spec" / bench / "tt" / name


def damage_pd_missing_side(runs):
    pd_file(runs, "curve_pd_psrr", "curve_pd_psrr_s_low.dat").unlink()


def damage_pd_no_single(runs):
    path = pd_file(runs, "curve_pd_psrr", "curve_pd_psrr_l_matched.dat")
    path.write_text(path.read_text().replace("v(outse)", "v(outs) "))


def damage_pd_sweep(runs):
    path = pd_file(runs, "curve_pd_psrr", "curve_pd_psrr_l_high.dat")
    lines = path.read_text().splitlines()
    del lines[40]
    path.write_text("\n".join(lines) + "\n")


def damage_pd_garbled(runs):
    path = pd_file(runs, "curve_pd_crosstalk", "curve_pd_crosstalk_s.dat")
    lines = path.read_text().splitlines()
    lines[12] = lines[12].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def damage_pd_figure(runs):
    log = pd_file(runs, "curve_pd_psrr", "run.log")
    lines = [line for line in log.read_text().splitlines() if not line.startswith("pd_psrr_s_high_db")]
    log.write_text("\n".join(lines + ["pd_psrr_s_high_db = 40"]) + "\n")


def damage_pd_crosstalk_figure(runs):
    pd_file(runs, "curve_pd_crosstalk", "run.log").write_text(
        "pd_crosstalk_l_db = -40\npd_crosstalk_s_db = -50\n")


def damage_pd_stamp(runs):
    (runs / "curve_pd_crosstalk" / datasheet_plots.STAMP).unlink()


@pytest.mark.parametrize("damage, message", [
    (damage_pd_missing_side, "curve_pd_psrr_s_low.dat: no such file"),
    (damage_pd_no_single, "curve_pd_psrr_l_matched.dat: no vector v\\(outse\\)"),
    (damage_pd_sweep, "curve_pd_psrr_l_high.dat: its sweep differs"),
    (damage_pd_garbled, "curve_pd_crosstalk_s.dat:13: not a number"),
    (damage_pd_figure, "but the deck printed pd_psrr_s_high_db = 40"),
    (damage_pd_crosstalk_figure, "but the deck printed pd_crosstalk_s_db = -50"),
    (damage_pd_stamp, "no complete stamp"),
])
def test_damaged_pd_runs_fail(tmp_path, capsys, damage, message):
    runs = pd_runs(tmp_path)
    damage(runs)
    out = tmp_path / "plots"
    status, captured = new_plots(runs, out, capsys)
    assert status == 1
    assert re.search(message, captured.err)
    assert not out.exists()


# Curve under light

AMBIENT_LINE = re.compile(r"ambient ff_hot (\d+) uA: bw_l (\S+) MHz \((\S+) without\), "
                          r"bw_s (\S+) MHz \((\S+) without\), zt_l (\S+) dBohm \((\S+) without\), "
                          r"zt_s (\S+) dBohm \((\S+) without\)")


def ambient_runs(tmp_path, figures):
    runs = tmp_path / "ambient_runs"
    write_run(runs, "curve_ambient", "ff_hot", figures)
    return runs


def test_ambient_figures_sorted_by_photocurrent():
    figures = {name: str(value) for name, value in reversed(ambient_figures().items())}
    points, curves = datasheet_plots.ambient_figures(figures, "run.log")
    assert list(points) == AMBIENT_POINTS
    assert len(curves) == 8
    expected = [108.0 * 20 / (20 + point) for point in AMBIENT_POINTS]
    assert list(curves["bw", "s", "noloop"]) == pytest.approx(expected)
    assert list(curves["zt", "l", "loop"]) == [AMBIENT_ZT_DB] * len(AMBIENT_POINTS)


def test_ambient_known_answer(tmp_path, capsys):
    out = tmp_path / "plots"
    runs = ambient_runs(tmp_path, ambient_figures())
    assert datasheet_plots.main(["--runs", str(runs), "--out", str(out), "--only", "ambient"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    rows = {int(point): [float(value) for value in rest]
            for point, *rest in AMBIENT_LINE.findall(printed)}
    assert sorted(rows) == AMBIENT_POINTS

    # the loop holds the dark figures, and without it 40 uA takes two thirds of the bandwidth
    assert rows[40] == pytest.approx([84.0, 28.0, 108.0, 36.0, 81.5, 71.5, 81.5, 71.5], abs=0.05)
    assert sorted(path.name for path in out.iterdir()) == ["ambient.png"]
    assert png_size(out / "ambient.png") == (600, 400)
    assert (out / "ambient.png").stat().st_size < 100_000


def drop(name):
    def damage(figures):
        del figures[name]
    return damage


def rename(old, new):
    def damage(figures):
        figures[new] = figures.pop(old)
    return damage


def drop_dark(figures):
    for name in [name for name in figures if name.startswith("amb0_")]:
        del figures[name]


def drop_all(figures):
    figures.clear()
    figures["other_db"] = 1.0


@pytest.mark.parametrize("damage, message", [
    (drop("amb40_bw_s_noloop_mhz"), "printed no amb40_bw_s_noloop_mhz"),
    (drop("amb100_zt_l_db"), "printed no amb100_zt_l_db"),
    (rename("amb60_zt_s_db", "amb50_zt_s_db"), "printed no amb50_"),
    (rename("amb10_bw_l_mhz", "amb10_bw_l_db"), "amb10_bw_l_db is in the wrong unit"),
    (drop_dark, "no dark point"),
    (drop_all, "no amb figure printed"),
])
def test_damaged_ambient_run_fails(tmp_path, capsys, damage, message):
    figures = ambient_figures()
    damage(figures)
    out = tmp_path / "plots"
    status = datasheet_plots.main(["--runs", str(ambient_runs(tmp_path, figures)), "--out", str(out),
                                   "--only", "ambient"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert re.search(message, error)
    assert not out.exists()


def test_ambient_limits_follow_the_limits_file():
    limits = tomllib.loads((ROOT / "signoff" / "optrx.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    for tag in datasheet_plots.RANGES:
        assert datasheet_plots.BANDWIDTH_MIN_MHZ[tag] == rows[f"bw_{tag}"]["min"]
        window = (rows[f"zt_{tag}"]["min"], rows[f"zt_{tag}"]["max"])
        assert datasheet_plots.TRANSIMPEDANCE_WINDOW_DB == window


# Decks and configuration

def subcircuit(text, name):
    """Return the lines of one .subckt, with continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        if inside and fields and not line.startswith("*"):
            lines.append(fields)
        if inside and fields[:1] == [".ends"]:
            return lines
    raise AssertionError(f"no .subckt {name}")


def test_copy_without_rcomp_follows_the_top():
    channel = subcircuit((ROOT / "spice" / "channel.spice").read_text(), "channel")
    top = subcircuit((ROOT / "spice" / "optrx.spice").read_text(), "optrx")
    include = (ROOT / "benches" / "optrx_norcomp.inc").read_text()

    # the channel with xrcomp dropped and yc renamed vref
    expected = [["channel_norcomp" if field == "channel" else "vref" if field == "yc" else field
                 for field in line] for line in channel if line[0] != "xrcomp"]
    assert subcircuit(include, "channel_norcomp") == expected

    # the top on that channel
    names = {"optrx": "optrx_norcomp", "channel": "channel_norcomp"}
    expected = [[names.get(field, field) for field in line] for line in top]
    assert subcircuit(include, "optrx_norcomp") == expected


def test_copy_without_loop_follows_the_top():
    channel = subcircuit((ROOT / "spice" / "channel.spice").read_text(), "channel")
    top = subcircuit((ROOT / "spice" / "optrx.spice").read_text(), "optrx")
    include = (ROOT / "benches" / "optrx_noloop.inc").read_text()

    # the channel with xdcl dropped
    expected = [["channel_noloop" if field == "channel" else field for field in line]
                for line in channel if line[0] != "xdcl"]
    assert len(expected) == len(channel) - 1
    assert subcircuit(include, "channel_noloop") == expected

    # the top on that channel
    names = {"optrx": "optrx_noloop", "channel": "channel_noloop"}
    expected = [[names.get(field, field) for field in line] for line in top]
    assert subcircuit(include, "optrx_noloop") == expected


def test_pseudo_differential_copy_without_loop_follows_the_top():
    top = subcircuit((ROOT / "spice" / "optrx_pd.spice").read_text(), "optrx_pd")
    include = (ROOT / "benches" / "pd" / "optrx_pd_noloop.inc").read_text()
    names = {"optrx_pd": "optrx_pd_noloop", "channel": "channel_noloop"}
    expected = [[names.get(field, field) for field in line] for line in top]
    assert subcircuit(include, "optrx_pd_noloop") == expected


def test_curves_configuration_copies_signoff():
    curves = tomllib.loads((ROOT / "benches" / "curves.toml").read_text())
    main = tomllib.loads((ROOT / "signoff" / "optrx.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "optrx.limits.toml").read_text())
    assert curves["corner"] == limits["corner"]
    assert curves["library"] == main["library"]
    assert curves["cell"] == main["cell"]
    assert "spec" not in curves
    records = ["ambient_records"]
    assert [bench["name"] for bench in curves["bench"]] == list(datasheet_plots.BENCH_CORNERS) + records
    for bench in curves["bench"]:
        assert (ROOT / bench["deck"]).is_file()
