"""Model records tests"""

import numpy as np
import pytest

import model_records
import prbs7
from model_records import RecordError

PERIOD = 1e-6
DARK = 1.33
SWING = 0.1
LEVEL = model_records.LEVEL_A


def sine_record(amplitudes, periods=6, per_period=100, offset=1.2, phases=None):
    """Uniform samples of a sum of harmonics, with the endpoint, as the testbench writes them."""
    time = np.arange(periods * per_period + 1) * (PERIOD / per_period)
    phases = phases or [0.0] * len(amplitudes)
    output = offset + sum(a * np.sin(2 * np.pi * k * time / PERIOD + p)
                          for k, (a, p) in enumerate(zip(amplitudes, phases), start=1))
    return time, output


def eye_record(ui_ps, isi, delay_ps=1500, polarity=-1.0):
    """Eye record of a PRBS-7 period with one bit of ISI, whose opening is 1 - 2 isi."""
    bits, marks = model_records.eye_pattern(ui_ps, prbs7.prbs7())
    step = model_records.sample_step(ui_ps)
    time_ps = np.arange(len(bits) * ui_ps // step + 1) * step

    # photocurrent with linear edges from each bit boundary
    knots_t, knots_i = [0], [bits[0] * LEVEL]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            knots_t += [index * ui_ps, index * ui_ps + model_records.EDGE_PS]
            knots_i += [bits[index - 1] * LEVEL, bits[index] * LEVEL]
    current = np.interp(time_ps, knots_t, knots_i)

    # output that settles at once, shifted by the chain delay
    slot = np.floor((time_ps - delay_ps) / ui_ps).astype(int)
    array = np.array(bits)
    now = np.where(slot >= 0, array[np.clip(slot, 0, len(bits) - 1)], 0)
    before = np.where(slot >= 1, array[np.clip(slot - 1, 0, len(bits) - 1)], 0)
    output = DARK + polarity * SWING * ((1 - isi) * now + isi * before)
    return time_ps, output, current, bits, marks


def write_samples(path, time_ps, output, current):
    with open(path, "w") as handle:
        handle.write(model_records.HEADER + "\n")
        for row in zip(time_ps, output, current):
            handle.write(f"{int(row[0])} {row[1]:.9e} {row[2]:.6e}\n")


# Distortion

def test_harmonic_amplitudes():
    print("harmonics of a known sum")
    time, output = sine_record([0.1, 0.003, -0.002, 0, 0, 0, 0, 0, 0.001, 0.05],
                               phases=[0, 0.4, 1.0, 0, 0, 0, 0, 0, 2.0, 0])
    amplitudes = model_records.harmonics(output[:400], 4)
    assert amplitudes[0] == pytest.approx(1.2, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0.1, rel=1e-9)
    assert amplitudes[2] == pytest.approx(0.003, rel=1e-9)
    assert amplitudes[3] == pytest.approx(0.002, rel=1e-9)
    assert amplitudes[9] == pytest.approx(0.001, rel=1e-9)

    # harmonic 10 lies outside 2 to 9
    expected = 100 * np.sqrt(0.003**2 + 0.002**2 + 0.001**2) / 0.1
    assert model_records.thd_percent(amplitudes) == pytest.approx(expected, rel=1e-9)


def test_thd_ignores_polarity_and_offset():
    print("inverted output with another dark level")
    _, output = sine_record([0.05, 0.001, 0.0005])
    _, inverted = sine_record([-0.05, -0.001, -0.0005], offset=0.7)
    upright = model_records.thd_percent(model_records.harmonics(output[:400], 4))
    flipped = model_records.thd_percent(model_records.harmonics(inverted[:400], 4))
    assert upright == pytest.approx(100 * np.hypot(0.001, 0.0005) / 0.05, rel=1e-9)
    assert flipped == pytest.approx(upright, rel=1e-9)


def test_partial_periods_fail():
    print("a window that is not whole periods")
    _, output = sine_record([0.1, 0.01])
    with pytest.raises(RecordError):
        model_records.harmonics(output[:401], 4)


def test_bench_method_takes_the_last_period():
    print("last-period THD with a start-up transient")
    time, output = sine_record([0.1, 0.004, 0.003], periods=3, per_period=1000)
    settled = 100 * np.hypot(0.004, 0.003) / 0.1
    disturbed = output + 0.05 * np.exp(-time / 100e-9)
    assert model_records.bench_thd(time, disturbed, PERIOD) == pytest.approx(settled, rel=1e-4)
    assert model_records.thd_percent(model_records.harmonics(disturbed[:3000], 3)) > 1.2 * settled


def test_measure_thd_on_a_record():
    print("settled record of 0 to 10 uA")
    amplitude = 10e-6
    time, output = sine_record([-0.05, 0.0004, -0.0002])
    current = 0.5 * amplitude * (1 + np.sin(2 * np.pi * time / PERIOD))
    output[:150] += 0.02 * np.exp(-time[:150] / 200e-9)
    figure, bench, fundamental = model_records.measure_thd(time, output, current, amplitude, PERIOD,
                                                           PERIOD / 100)
    assert figure == pytest.approx(100 * np.hypot(0.0004, 0.0002) / 0.05, rel=1e-6)
    assert bench == pytest.approx(figure, rel=1e-2)
    assert fundamental == pytest.approx(0.05, rel=1e-9)


def test_drifting_record_fails():
    print("output still moving in the measured periods")
    time, output = sine_record([0.05, 0.001])
    current = 5e-6 * (1 + np.sin(2 * np.pi * time / PERIOD))
    with pytest.raises(RecordError, match="drifts"):
        model_records.measure_thd(time, output + 1e-3 * time / time[-1], current, 10e-6, PERIOD,
                                  PERIOD / 100)


def test_wrong_drive_fails():
    print("photocurrent of half the amplitude")
    time, output = sine_record([0.05, 0.001])
    current = 2.5e-6 * (1 + np.sin(2 * np.pi * time / PERIOD))
    with pytest.raises(RecordError, match="photocurrent"):
        model_records.measure_thd(time, output, current, 10e-6, PERIOD, PERIOD / 100)


# Eye

@pytest.mark.parametrize("ui_ps", [10000, 5000])
@pytest.mark.parametrize("isi, expected", [(0.0, 100.0), (0.1, 80.0), (0.25, 50.0)])
def test_known_opening(ui_ps, isi, expected):
    print(f"eye of {ui_ps} ps bits with {isi} of ISI")
    time_ps, output, current, bits, marks = eye_record(ui_ps, isi)
    result = model_records.measure_eye(time_ps * 1e-12, output, current, ui_ps, bits, marks)
    assert result.percent == pytest.approx(expected, abs=0.01)
    assert result.dark == pytest.approx(DARK, abs=1e-12)
    assert result.lit == pytest.approx(DARK - SWING, abs=1e-12)
    assert result.unit == pytest.approx(ui_ps * 1e-12, rel=1e-9)
    assert result.count >= prbs7.LENGTH


def test_delay_longer_than_a_bit():
    print("chain delay of 1.3 bits")
    time_ps, output, current, bits, marks = eye_record(5000, 0.1, delay_ps=6500)
    result = model_records.measure_eye(time_ps * 1e-12, output, current, 5000, bits, marks)
    assert result.percent == pytest.approx(80.0, abs=0.01)


def test_non_inverting_output():
    print("output that rises with light")
    time_ps, output, current, bits, marks = eye_record(10000, 0.1, polarity=1.0)
    result = model_records.measure_eye(time_ps * 1e-12, output, current, 10000, bits, marks)
    assert result.percent == pytest.approx(80.0, abs=0.01)
    assert result.lit - result.dark == pytest.approx(SWING, rel=1e-9)


def test_unsettled_hold_fails():
    print("lit hold still creeping")
    time_ps, output, current, bits, marks = eye_record(10000, 0.1)
    hold = slice(marks["lit_end"] * 100 - 2000, marks["lit_end"] * 100 + 1)
    output[hold] += np.linspace(0, 1e-3, 2001)
    with pytest.raises(RecordError, match="settled"):
        model_records.measure_eye(time_ps * 1e-12, output, current, 10000, bits, marks)


def test_drive_off_pattern_fails():
    print("photocurrent that misses one bit")
    time_ps, output, current, bits, marks = eye_record(10000, 0.1)
    middle = (marks["start"] + 40) * 100 + 50
    current[middle - 40:middle + 40] = LEVEL - current[middle - 40:middle + 40]
    with pytest.raises(RecordError, match="pattern"):
        model_records.measure_eye(time_ps * 1e-12, output, current, 10000, bits, marks)


def test_sample_step_follows_the_eye_sweep():
    assert model_records.sample_step(10000) == 100
    assert model_records.sample_step(5000) == 50
    with pytest.raises(RecordError):
        model_records.sample_step(3333)


def test_prbs15_is_maximal():
    print("PRBS-15 period and windows")
    bits = model_records.prbs15()
    assert len(bits) == 32767
    assert sum(bits) == 16384
    doubled = bits + bits[:14]
    windows = {tuple(doubled[index:index + 15]) for index in range(len(bits))}
    assert len(windows) == 32767
    with pytest.raises(ValueError):
        model_records.prbs15(0)


# Files

def test_samples_round_trip(tmp_path):
    print("samples file written as the testbench does")
    time_ps, output, current, _, _ = eye_record(10000, 0.1)
    write_samples(tmp_path / "samples.txt", time_ps, output, current)
    time, read_output, read_current = model_records.read_samples(tmp_path / "samples.txt", 100,
                                                                 time_ps.size)
    assert np.allclose(time, time_ps * 1e-12, rtol=0, atol=1e-18)
    assert np.allclose(read_output, output, rtol=1e-9)
    assert np.allclose(read_current, current, rtol=1e-6, atol=1e-15)


@pytest.mark.parametrize("damage", ["absent", "header", "garbled", "short", "grid", "nan"])
def test_bad_samples_fail(tmp_path, damage):
    print(f"samples file that is {damage}")
    path = tmp_path / "samples.txt"
    time_ps = np.arange(50) * 100
    output = np.full(50, DARK)
    current = np.zeros(50)
    if damage != "absent":
        write_samples(path, time_ps, output, current)
        lines = path.read_text().splitlines()
        if damage == "header":
            lines[0] = "time v(out) i(ipd)"
        elif damage == "garbled":
            lines[20] = "1900 1.33e+00 x"
        elif damage == "short":
            lines = lines[:-1]
        elif damage == "grid":
            lines[10] = "901 " + lines[10].split(" ", 1)[1]
        elif damage == "nan":
            lines[5] = "400 nan 0.0"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        model_records.read_samples(path, 100, 50)


def test_log_must_confirm_the_run(tmp_path):
    print("run logs with and without the closing lines")
    path = tmp_path / "run.log"
    path.write_text("range_s = 1\nsamples = 601\n- Verilator: $finish at 7us\n")
    model_records.read_log(path, {"range_s": 1, "samples": 601})
    with pytest.raises(RecordError):
        model_records.read_log(path, {"range_s": 0, "samples": 601})
    path.write_text("range_s = 1\n")
    with pytest.raises(RecordError):
        model_records.read_log(path, {"range_s": 1, "samples": 601})
    with pytest.raises(RecordError):
        model_records.read_log(tmp_path / "absent.log", {"samples": 601})
