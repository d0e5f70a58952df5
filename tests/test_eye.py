"""Eye opening tests"""

import numpy as np
import pytest

import eye
import prbs7
import wrdata
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
STEP = 10e-6
DARK = 1.16
SWING = 0.1


def pattern_wave(unit, delay, isi, polarity=-1.0, edge=1e-9, points_per_bit=400):
    """Photocurrent with linear edges and an output with one bit of ISI.

    Within bit k (shifted by delay) the output is DARK + polarity * SWING *
    ((1 - isi) * b[k] + isi * b[k-1]), so the opening is 1 - 2 * isi.
    """
    bits = np.array(prbs7.stimulus_bits())
    count = len(bits)
    time = np.linspace(0.0, count * unit, count * points_per_bit + 1)

    # stimulus with edges that start on each bit boundary
    knots_t, knots_i = [0.0], [bits[0] * STEP]
    for index in range(1, count):
        if bits[index] != bits[index - 1]:
            knots_t += [index * unit, index * unit + edge]
            knots_i += [bits[index - 1] * STEP, bits[index] * STEP]
    current = np.interp(time, knots_t, knots_i)

    # output settles at once, one bit of ISI, shifted by the chain delay
    slot = np.floor((time - delay) / unit).astype(int)
    now = np.where(slot >= 0, bits[np.clip(slot, 0, count - 1)], 0)
    before = np.where(slot >= 1, bits[np.clip(slot - 1, 0, count - 1)], 0)
    output = DARK + polarity * SWING * ((1 - isi) * now + isi * before)
    return time, output, current


def write_real(path, scale_name, scale, vectors):
    names = list(vectors)
    with open(path, "w") as handle:
        handle.write(" ".join([scale_name] + names) + "\n")
        for row in range(len(scale)):
            values = [scale[row]] + [vectors[name][row] for name in names]
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")


def write_range(directory, name, unit, isi, delay=1.5e-9, polarity=-1.0):
    time, output, current = pattern_wave(unit, delay, isi, polarity)
    write_real(directory / f"func_{name}.dat", "time", time,
               {"v(out)": output, "@ipd[current]": current})
    write_real(directory / f"func_{name}_dc.dat", "i-sweep", np.array([0.0, STEP]),
               {"v(out)": np.array([DARK, DARK + polarity * SWING])})


@pytest.mark.parametrize("isi, expected", [(0.0, 100.0), (0.1, 80.0), (0.25, 50.0)])
def test_known_opening(isi, expected):
    time, output, current = pattern_wave(10e-9, 1.5e-9, isi)
    percent, unit, count = eye.eye_opening(time, output, current, DARK, DARK - SWING)
    assert percent == pytest.approx(expected, abs=0.01)
    assert unit == pytest.approx(10e-9, rel=1e-6)
    assert count >= 120


def test_non_inverting_output():
    time, output, current = pattern_wave(5e-9, 1.5e-9, 0.1, polarity=1.0)
    percent, _, _ = eye.eye_opening(time, output, current, DARK, DARK + SWING)
    assert percent == pytest.approx(80.0, abs=0.01)


def test_delay_longer_than_a_bit():
    time, output, current = pattern_wave(5e-9, 6.7e-9, 0.1)
    percent, _, _ = eye.eye_opening(time, output, current, DARK, DARK - SWING)
    assert percent == pytest.approx(80.0, abs=0.01)


def test_swapped_levels_close_the_eye():
    time, output, current = pattern_wave(10e-9, 1.5e-9, 0.1)
    percent, _, _ = eye.eye_opening(time, output, current, DARK - SWING, DARK)
    assert percent == 0.0


def test_flat_stimulus_fails():
    time, output, current = pattern_wave(10e-9, 1.5e-9, 0.1)
    with pytest.raises(wrdata.DataError):
        eye.eye_opening(time, output, np.zeros_like(current), DARK, DARK - SWING)


def test_off_grid_stimulus_fails():
    time = np.linspace(0.0, 1e-6, 20001)
    edges = [0.0, 100e-9, 110e-9, 135e-9, 163e-9, 400e-9, 1e-6]
    current = STEP * (np.searchsorted(edges, time, side="right") % 2)
    with pytest.raises(wrdata.DataError):
        eye.bit_grid(time, current)


@pytest.mark.parametrize("isi_l, isi_s", [(0.05, 0.2), (0.2, 0.05)])
def test_worst_range_is_printed(tmp_path, capsys, isi_l, isi_s, figures):
    write_range(tmp_path, "l", 10e-9, isi_l)
    write_range(tmp_path, "s", 5e-9, isi_s)
    assert eye.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["eye_l_pct"] == pytest.approx(100 * (1 - 2 * isi_l), abs=0.01)
    assert values["eye_s_pct"] == pytest.approx(100 * (1 - 2 * isi_s), abs=0.01)
    assert values["eye_pct"] == pytest.approx(60.0, abs=0.01)


def test_missing_range_prints_nothing(tmp_path, capsys):
    write_range(tmp_path, "l", 10e-9, 0.1)
    assert eye.main(["--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_sweep_must_match_pattern(tmp_path, capsys):
    write_range(tmp_path, "l", 10e-9, 0.1)
    write_real(tmp_path / "func_l_dc.dat", "i-sweep", np.array([0.0, 2 * STEP]),
               {"v(out)": np.array([DARK, DARK - 2 * SWING])})
    assert eye.main(["--dir", str(tmp_path), "l"]) == 1
    assert " = " not in capsys.readouterr().out


def test_no_directory_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert eye.main([]) == 2


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "header_only.dat", "absent.dat"])
def test_bad_files_fail(case):
    with pytest.raises(wrdata.DataError):
        wrdata.read(CASES / case)


def test_wave_without_stimulus_fails(tmp_path):
    write_range(tmp_path, "l", 10e-9, 0.1)
    time, vectors = wrdata.read(tmp_path / "func_l.dat")
    write_real(tmp_path / "func_l.dat", "time", time, {"v(out)": vectors["v(out)"]})
    with pytest.raises(wrdata.DataError):
        eye.measure(tmp_path, "l")


def rename_output(directory, name, new):
    for path in (directory / f"func_{name}.dat", directory / f"func_{name}_dc.dat"):
        path.write_text(path.read_text().replace("v(out)", new))


def test_named_output_column(tmp_path, capsys, figures):
    write_range(tmp_path, "l", 10e-9, 0.1)
    rename_output(tmp_path, "l", "vod")
    assert eye.main(["--output", "vod", "--dir", str(tmp_path), "l"]) == 0
    assert figures(capsys.readouterr().out)["eye_pct"] == pytest.approx(80.0, abs=0.01)


def test_named_output_missing_fails(tmp_path, capsys):
    write_range(tmp_path, "l", 10e-9, 0.1)
    assert eye.main(["--output", "vod", "--dir", str(tmp_path), "l"]) == 1
    assert " = " not in capsys.readouterr().out
