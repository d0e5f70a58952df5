"""Loop gain and margin tests"""

import numpy as np
import pytest

import loop_gain
import wrdata
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(3, 10, 281)
OMEGA = 2j * np.pi * FREQUENCY


def single_pole_loop(margin, dc_gain=1e4, pole=1e4):
    """Loop gain with one pole and a delay, exactly `margin` deg of phase margin."""
    crossing = pole * np.sqrt(dc_gain**2 - 1)
    delay = (180.0 - np.degrees(np.arctan(crossing / pole)) - margin) / 360.0 / crossing
    return dc_gain / (1 + 1j * FREQUENCY / pole) * np.exp(-2j * np.pi * FREQUENCY * delay)


def tian_runs(gain, input_impedance, output_impedance):
    """Probe readings of a loop with a controlled Thevenin source -gain*v(B) behind
    output_impedance at A, and input_impedance from B to ground."""
    # voltage run: v(B) - v(A) = 1
    input_voltage = 1.0 / (1.0 + gain + output_impedance / input_impedance)
    output_voltage = input_voltage - 1.0

    # current run: unit current into A, probe shorted
    node = 1.0 / ((1.0 + gain) / output_impedance + 1.0 / input_impedance)
    probe_current = -node / input_impedance
    return input_voltage, output_voltage, probe_current


def stage_admittance(gm, control_load, output_load, feedback):
    """Admittance of a common-source stage (control, output) with a feedback admittance."""
    return np.array([
        [control_load + feedback, -feedback],
        [gm - feedback, output_load + feedback],
    ]).transpose(2, 0, 1)


def columns_from(admittance):
    impedance = np.linalg.inv(admittance)
    return [impedance[:, :, k] for k in range(impedance.shape[1])]


def test_phase_margin_known_answer():
    margin, crossing = loop_gain.phase_margin(FREQUENCY, single_pole_loop(60.0))
    assert margin == pytest.approx(60.0, abs=0.1)
    assert crossing == pytest.approx(1e8, rel=0.01)


def test_phase_margin_takes_the_worst_crossing():
    # a resonance lifts the gain back over one above the first crossing
    gain = 1e3 / (1 + FREQUENCY / 1e4) * (1 + 0.2 * FREQUENCY / 5e7 / (1 - (FREQUENCY / 5e7) ** 2 + 0.02j * FREQUENCY / 5e7))
    margin, crossing = loop_gain.phase_margin(FREQUENCY, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low = np.abs(gain) < 1
    first = np.argmax(low)
    assert crossing > FREQUENCY[first]
    assert margin < 180 + phase[first]


def test_inverted_loop_fails():
    with pytest.raises(wrdata.DataError):
        loop_gain.phase_margin(FREQUENCY, -single_pole_loop(60.0))


def test_loop_below_one_fails():
    with pytest.raises(wrdata.DataError):
        loop_gain.phase_margin(FREQUENCY, 0.5 / (1 + OMEGA / 1e6))


def test_tian_known_answer():
    gain = 100.0 / (1 + FREQUENCY / 1e6)
    input_impedance = 1.0 / (1e-3 + OMEGA * 1e-12)
    output_impedance = 200.0 + OMEGA * 1e-9
    expected = gain * input_impedance / (input_impedance + output_impedance)
    result = loop_gain.tian(*tian_runs(gain, input_impedance, output_impedance))
    assert np.allclose(result, expected, rtol=1e-9)


def test_tian_keeps_the_sign_of_positive_feedback():
    gain = -0.3 * np.ones_like(FREQUENCY)
    result = loop_gain.tian(*tian_runs(gain, 1e3 * np.ones_like(OMEGA), 1e3 * np.ones_like(OMEGA)))
    assert np.allclose(result, -0.15)
    margin, _ = loop_gain.peak_margin(FREQUENCY, result)
    assert margin == pytest.approx(16.478, abs=0.001)


def test_device_return_ratio_of_a_shunt_stage():
    gm, control, output, feedback = 5e-3, 1e-5, 1e-4, 1e-4
    admittance = stage_admittance(
        gm * np.ones_like(OMEGA), control + OMEGA * 1e-12, output + OMEGA * 2e-13, feedback + OMEGA * 5e-15
    )
    result = loop_gain.device_return_ratio(columns_from(admittance), 0, 1)

    # gm * (Rc * Ro / (Rc + Ro + Rf)) at low frequency
    rc, ro, rf = 1 / control, 1 / output, 1 / feedback
    assert result[0].real == pytest.approx(gm * rc * ro / (rc + ro + rf), rel=1e-4)
    assert abs(result[0].imag) < 1e-3 * abs(result[0])

    # control and output swapped give a different loop
    swapped = loop_gain.device_return_ratio(columns_from(admittance), 1, 0)
    assert not np.allclose(swapped, result, rtol=0.1)


def test_device_return_ratio_with_an_inner_node():
    # follower ring: vref -> d (gm1), d -> e (gm2), e -> vref (gm3), with loads
    loads = np.array([2e-3, 1e-5, 1e-4])
    gm1, gm2, gm3 = 2e-3, 1e-3, 4e-3
    admittance = np.zeros((len(OMEGA), 3, 3), dtype=complex)
    for node in range(3):
        admittance[:, node, node] = loads[node] + OMEGA * (1e-12, 2e-13, 1e-13)[node]
    admittance[:, 1, 0] += -gm1
    admittance[:, 2, 1] += -gm2
    admittance[:, 2, 2] += gm2
    admittance[:, 0, 2] += gm3

    result = loop_gain.device_return_ratio(columns_from(admittance), 2, 0)

    # kill gm3 and push a unit current out of vref, as the device would
    passive = admittance.copy()
    passive[:, 0, 2] -= gm3
    injection = np.zeros((len(OMEGA), 3), dtype=complex)
    injection[:, 0] = -1.0
    voltage = np.linalg.solve(passive, injection[..., None])[..., 0]
    expected = -gm3 * voltage[:, 2]
    assert np.allclose(result, expected, rtol=1e-9)
    assert result[0].real > 1


def test_peak_margin_takes_the_peak():
    gain = 0.25 * np.exp(-((np.log10(FREQUENCY) - 8) ** 2))
    margin, frequency = loop_gain.peak_margin(FREQUENCY, gain)
    assert margin == pytest.approx(12.041, abs=0.001)
    assert frequency == pytest.approx(1e8, rel=0.05)


ALL_VECTORS = ["v(yc)", "v(xp)", "i(vrc)", "v(x1.xch.z)", "v(x1.xch.tout)",
               "v(x1.vref)", "v(x1.xref.d)", "v(x1.xref.e)"]


def write_complex(path, vectors):
    names = ALL_VECTORS
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + [name for name in names for _ in (0, 1)]) + "\n")
        for row in range(len(FREQUENCY)):
            values = [FREQUENCY[row]]
            for name in names:
                value = vectors.get(name, np.zeros_like(FREQUENCY, dtype=complex))[row]
                values += [value.real, value.imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def write_stab_range(directory, name, tia_margin, rcomp_peak, refbuf_margin):
    """Write the seven runs of one range for loops with known margins."""
    # Rcomp loop: a flat positive-feedback gain
    rcomp_gain = -rcomp_peak * np.ones_like(OMEGA)
    input_voltage, output_voltage, probe_current = tian_runs(
        rcomp_gain * 2.0, 1e3 * np.ones_like(OMEGA), 1e3 * np.ones_like(OMEGA)
    )
    write_complex(directory / f"stab_{name}_vrc.dat", {"v(yc)": input_voltage, "v(xp)": output_voltage})
    write_complex(directory / f"stab_{name}_irc.dat", {"i(vrc)": probe_current})

    # TIA and refbuf: a stage whose return ratio equals a known loop gain
    for runs, nodes, margin in (
        (["itz", "ito"], ["v(x1.xch.z)", "v(x1.xch.tout)"], tia_margin),
        (["ive", "ivr"], ["v(x1.xref.e)", "v(x1.vref)"], refbuf_margin),
    ):
        target = single_pole_loop(margin)
        control, output, feedback = 1e-4, 1e-4, 1e-4
        gm = target * (control * output + control * feedback + output * feedback) / feedback
        admittance = stage_admittance(gm, control * np.ones_like(OMEGA), output * np.ones_like(OMEGA),
                                      feedback * np.ones_like(OMEGA))
        impedance = np.linalg.inv(admittance)
        for column, run in enumerate(runs):
            write_complex(directory / f"stab_{name}_{run}.dat",
                          {nodes[0]: impedance[:, 0, column], nodes[1]: impedance[:, 1, column]})

    # d is an isolated node in this model
    write_complex(directory / f"stab_{name}_ivd.dat", {"v(x1.xref.d)": np.ones_like(OMEGA) * 1e3})


@pytest.mark.parametrize("order", ["l_worse", "s_worse"])
def test_worst_range_is_printed(tmp_path, capsys, order, figures):
    worse, better = ("l", "s") if order == "l_worse" else ("s", "l")
    write_stab_range(tmp_path, worse, 50.0, 0.5, 30.0)
    write_stab_range(tmp_path, better, 70.0, 0.25, 55.0)
    assert loop_gain.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values[f"tia_pm_{worse}_deg"] == pytest.approx(50.0, abs=0.1)
    assert values[f"tia_pm_{better}_deg"] == pytest.approx(70.0, abs=0.1)
    assert values["tia_pm_deg"] == pytest.approx(50.0, abs=0.1)
    assert values["rcomp_gm_db"] == pytest.approx(6.021, abs=0.01)
    assert values[f"rcomp_gm_{better}_db"] == pytest.approx(12.041, abs=0.01)
    assert values["refbuf_pm_deg"] == pytest.approx(30.0, abs=0.1)


def test_missing_run_prints_nothing(tmp_path, capsys):
    write_stab_range(tmp_path, "l", 60.0, 0.3, 50.0)
    write_stab_range(tmp_path, "s", 60.0, 0.3, 50.0)
    (tmp_path / "stab_s_ivd.dat").unlink()
    assert loop_gain.main(["--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_frequency_mismatch_fails(tmp_path):
    write_stab_range(tmp_path, "l", 60.0, 0.3, 50.0)
    path = tmp_path / "stab_l_ito.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(wrdata.DataError):
        loop_gain.measure(tmp_path, "l")


@pytest.mark.parametrize("case", ["garbled.dat", "unpaired_complex.dat", "absent.dat"])
def test_bad_files_fail(case):
    with pytest.raises(wrdata.DataError):
        wrdata.read(CASES / case, complex_values=True)


def test_missing_net_fails():
    # a net that no cell owns floats, so its run reads zero everywhere
    admittance = stage_admittance(np.full(OMEGA.shape, 5e-3), np.full(OMEGA.shape, 1e-4),
                                  np.full(OMEGA.shape, 1e-4), np.full(OMEGA.shape, 1e-4))
    columns = columns_from(admittance)
    columns[1] = np.zeros_like(columns[1])
    with pytest.raises(wrdata.DataError):
        loop_gain.device_return_ratio(columns, 0, 1)
