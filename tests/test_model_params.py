"""Model parameter fit tests"""

import numpy as np
import pytest

import model_bench
import model_params
import wrdata
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(5, np.log10(2e9), 236)


def zin(frequency, r0, r1, tau1, r2, tau2, cx):
    s = 2j * np.pi * frequency
    zx = r0 + r1 * s * tau1 / (1 + s * tau1) + r2 * s * tau2 / (1 + s * tau2)
    return zx / (1 + s * cx * zx)


def write_ac(path, names, vectors):
    """Write a complex wrdata file as ngspice does with wr_singlescale and wr_vecnames."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = [" ".join(header)]
    for index, f in enumerate(FREQUENCY):
        values = [f] + [part for v in vectors for part in (v[index].real, v[index].imag)]
        rows.append(" ".join("%.9e" % value for value in values))
    path.write_text("\n".join(rows) + "\n")


def write_dc(path, names, sweep, vectors):
    rows = [" ".join(["v-sweep"] + names)]
    for index, x in enumerate(sweep):
        rows.append(" ".join("%.9e" % value for value in [x] + [v[index] for v in vectors]))
    path.write_text("\n".join(rows) + "\n")


# Zin with two branches
def test_zin_two_branches_recovered():
    truth = dict(R0=117.0, R1=140.0, TAU1=0.8e-9, R2=21.0, TAU2=4.7e-9, CX=0.8e-12)
    fit = model_params.fit_zin(FREQUENCY, zin(FREQUENCY, *truth.values()))
    assert fit["ERROR"] < 0.005
    assert fit["R0"] == pytest.approx(117.0, rel=0.01)
    assert fit["CX"] == pytest.approx(0.8e-12, rel=0.1)
    assert fit["R1"] + fit["R2"] == pytest.approx(161.0, rel=0.05)


def test_zin_scales_with_resistance():
    low = model_params.fit_zin(FREQUENCY, zin(FREQUENCY, 60.0, 120.0, 0.9e-9, 5.0, 5e-9, 0.8e-12))
    high = model_params.fit_zin(FREQUENCY, zin(FREQUENCY, 120.0, 120.0, 0.9e-9, 5.0, 5e-9, 0.8e-12))
    assert high["R0"] / low["R0"] == pytest.approx(2.0, rel=0.02)


def test_zin_negative_resistance_fails():
    with pytest.raises(model_params.FitError):
        model_params.fit_zin(FREQUENCY, zin(FREQUENCY, -50.0, 120.0, 0.9e-9, 5.0, 5e-9, 0.8e-12))


# Low passes
def test_biquad_recovered():
    s = 2j * np.pi * FREQUENCY
    w0, q, tz = 2 * np.pi * 280e6, 0.45, -1.5e-10
    h = -13900.0 * (1 + s * tz) / (1 + s / (w0 * q) + (s / w0) ** 2)
    fit = model_params.fit_biquad(FREQUENCY, h)
    assert fit["K"] == pytest.approx(-13900.0, rel=1e-4)
    assert fit["F0"] == pytest.approx(280e6, rel=1e-3)
    assert fit["Q"] == pytest.approx(0.45, rel=1e-3)
    assert fit["TZ"] == pytest.approx(-1.5e-10, rel=1e-3)


def test_lowpass2_recovered():
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 290e6
    fit = model_params.fit_lowpass2(FREQUENCY, 0.79 / (1 + s / (w0 * 0.59) + (s / w0) ** 2))
    assert fit["F0"] == pytest.approx(290e6, rel=1e-3)
    assert fit["Q"] == pytest.approx(0.59, rel=1e-3)


def test_lowpass1_pole_not_doubled():
    s = 2j * np.pi * FREQUENCY
    fit = model_params.fit_lowpass1(FREQUENCY, 0.94 / (1 + s / (2 * np.pi * 500e6)))
    assert fit["F0"] == pytest.approx(500e6, rel=1e-3)
    assert fit["K"] == pytest.approx(0.94, rel=1e-4)


def test_rising_response_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(model_params.FitError):
        model_params.fit_lowpass1(FREQUENCY, 1 + s / (2 * np.pi * 100e6))


def test_band_too_narrow_fails():
    with pytest.raises(model_params.FitError):
        model_params.fit_lowpass1(np.array([1e3, 1e4, 1e5]), np.ones(3, dtype=complex))


# Static curves
def test_curve_signs_and_terms():
    x = np.linspace(0, 40e-6, 41)
    fit, dark = model_params.fit_curve(x, 0.93 - 13900.0 * x - 6e6 * x * x)
    assert dark == pytest.approx(0.93)
    assert fit["SCALE"] == pytest.approx(40e-6)
    assert fit["C1"] / fit["SCALE"] == pytest.approx(-13900.0, rel=1e-6)
    assert fit["C2"] / fit["SCALE"] ** 2 == pytest.approx(-6e6, rel=1e-4)
    assert abs(fit["C3"]) < 1e-9


def test_curve_must_start_at_zero():
    with pytest.raises(model_params.FitError):
        model_params.fit_curve(np.linspace(1e-6, 40e-6, 40), np.zeros(40))


# Whole parameter set from run folders
def make_runs(tmp_path):
    s = 2j * np.pi * FREQUENCY
    runs = {}
    for bench in ("block_zin", "block_mirror", "block_tia"):
        runs[bench] = tmp_path / bench
        runs[bench].mkdir()
    sweep = np.linspace(0, 40e-6, 41)
    tout = -13900.0 / (1 + s / (2 * np.pi * 280e6 * 0.45) + (s / (2 * np.pi * 280e6)) ** 2)
    out = tout * 0.94 / (1 + s / (2 * np.pi * 500e6))
    for tag in ("l", "s"):
        write_ac(runs["block_zin"] / f"zin_{tag}_ac.dat", ["v(in)"],
                 [zin(FREQUENCY, 128.0, 120.0, 0.9e-9, 5.0, 5e-9, 0.8e-12)])
        mirror = 0.79 / (1 + s / (2 * np.pi * 290e6 * 0.59) + (s / (2 * np.pi * 290e6)) ** 2)
        write_ac(runs["block_mirror"] / f"mirror_{tag}_ac.dat", ["i(vzm)"], [mirror])
        write_dc(runs["block_mirror"] / f"mirror_{tag}_dc.dat", ["i(vzm)"], sweep, [0.79 * sweep])
        write_ac(runs["block_tia"] / f"tia_{tag}_ac.dat", ["v(x1.xch.tout)", "v(out)"], [tout, out])
        write_dc(runs["block_tia"] / f"tia_{tag}_dc.dat", ["v(x1.xch.tout)", "v(out)"], sweep,
                 [0.93 - 13900.0 * sweep, 1.33 - 0.94 * 13900.0 * sweep])
    return runs


def test_block_parameters_from_runs(tmp_path):
    params = model_params.block_parameters(make_runs(tmp_path), "l")
    assert params["ZIN_R0"] == pytest.approx(128.0, rel=0.01)
    assert params["MIRROR_C1"] / params["MIRROR_SCALE"] == pytest.approx(0.79, rel=1e-6)
    assert params["TIA_C1"] / params["TIA_SCALE"] == pytest.approx(-13900.0, rel=1e-6)
    assert params["SF_C1"] / params["SF_SCALE"] == pytest.approx(0.94, rel=1e-6)
    assert params["VOUT_DARK"] == pytest.approx(1.33)
    assert params["SF_F0"] == pytest.approx(500e6, rel=1e-3)


def test_package_names(tmp_path):
    runs = make_runs(tmp_path)
    params = {tag: model_params.block_parameters(runs, tag) for tag in ("l", "s")}
    path = tmp_path / "optrx_params.sv"
    model_params.write_package(params, path, "tt")
    text = path.read_text()
    assert "package optrx_params;" in text
    for name in ("ZIN_L_R0", "ZIN_S_TAU2", "MIRROR_L_F0", "TIA_S_TZ", "SF_L_C7", "VOUT_S_DARK"):
        assert f"localparam real {name} = " in text


def test_missing_run_file_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs["block_tia"] / "tia_s_dc.dat").unlink()
    with pytest.raises(wrdata.DataError):
        model_params.block_parameters(runs, "s")


def test_garbled_run_file_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs["block_zin"] / "zin_l_ac.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(wrdata.DataError):
        model_params.block_parameters(runs, "l")


# Figures printed by the simulators
def test_figures_read():
    found = model_bench.figures("model: compiling\nbw_l_mhz = 90.78\nzt_l_db = 80.28\n", "icarus")
    assert found == {"bw_l_mhz": 90.78, "zt_l_db": 80.28}


def test_figure_printed_twice_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("bw_l_mhz = 90.78\nbw_l_mhz = 91.0\n", "icarus")


def test_missing_model_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures("zt_l_db = 80.3\nbw_l_mhz = 90.8\n", "verilator")


def test_environment_required(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()


def test_spread_of_zero_figures():
    assert model_bench.spread_pct(0.0, 0.0) == 0.0
    assert model_bench.spread_pct(90.0, 91.0) == pytest.approx(100 / 91)
    assert model_bench.spread_pct(91.0, 90.0) == pytest.approx(100 / 91)
    assert model_bench.spread_pct(0.0, 0.5) == pytest.approx(100.0)


def test_bandwidth_error_takes_the_worse_simulator():
    low, high = {"bw_l_mhz": 84.0}, {"bw_l_mhz": 90.0}
    assert model_bench.bandwidth_error_pct({"icarus": low, "verilator": high}, 80.0) == pytest.approx(12.5)
    assert model_bench.bandwidth_error_pct({"icarus": high, "verilator": low}, 80.0) == pytest.approx(12.5)
    assert model_bench.bandwidth_error_pct({"icarus": {"bw_l_mhz": 72.0}}, 80.0) == pytest.approx(10.0)


def test_bandwidth_error_of_range_s():
    results = {"icarus": {"bw_l_mhz": 80.0, "bw_s_mhz": 95.0}, "verilator": {"bw_l_mhz": 80.0, "bw_s_mhz": 104.0}}
    assert model_bench.bandwidth_error_pct(results, 100.0, "bw_s_mhz") == pytest.approx(5.0)
    assert model_bench.bandwidth_error_pct(results, 80.0) == pytest.approx(0.0)


def test_fit_band_reaches_past_each_range():
    frequency = np.logspace(5, 9, 401)
    response = np.ones(frequency.size, dtype=complex)
    for tag in ("l", "s"):
        s, _ = model_params._band(frequency, response, model_params.FIT_HIGH_HZ[tag])
        top = s.imag.max() * model_params.NORMAL_HZ
        assert top == pytest.approx(model_params.FIT_HIGH_HZ[tag], rel=0.03)
    assert model_params.FIT_HIGH_HZ["s"] >= 3e8
    assert model_params.FIT_HIGH_HZ["l"] >= 1.5e8


def test_range_s_pole_above_the_range_l_band():
    # A second pole at 300 MHz lies outside the range L band and inside the range S band
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 300e6
    h = 0.9 / (1 + s / (w0 * 0.7) + (s / w0) ** 2)
    fit = model_params.fit_lowpass2(FREQUENCY, h, model_params.FIT_HIGH_HZ["s"])
    assert fit["F0"] == pytest.approx(300e6, rel=1e-3)
    assert fit["Q"] == pytest.approx(0.7, rel=1e-3)


def test_bandwidth_error_without_chain_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.bandwidth_error_pct({"icarus": {"bw_l_mhz": 90.0}}, 0.0)


# Versions of the model bench
def control(deck):
    """The lines from .control to .endc of a deck."""
    lines = deck.read_text().splitlines()
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def test_version_decks_and_sources():
    assert model_bench.VERSIONS["se"].deck("block_zin") == "block_zin"
    assert model_bench.VERSIONS["pd"].deck("ac_l") == "pd/ac_l"
    for version in model_bench.VERSIONS.values():
        for deck in model_bench.BLOCKS + ["ac_l", "ac_s"]:
            assert (ROOT / "benches" / f"{version.deck(deck)}.sp").is_file()
        texts = [(ROOT / "model" / name).read_text() for name in version.sources]
        assert any(f"module {version.top};" in text for text in texts)


def test_pd_block_decks_measure_as_the_originals():
    for deck in model_bench.BLOCKS:
        single = ROOT / "benches" / f"{deck}.sp"
        paired = ROOT / "benches" / "pd" / f"{deck}.sp"
        assert control(paired) == control(single)
        lines = paired.read_text().splitlines()
        top = next(line.split()[-1] for line in single.read_text().splitlines() if line.startswith("x1 "))
        assert f"x1 vdd 0 in ind out outd rs ib {top.replace('optrx', 'optrx_pd', 1)}" in lines
        assert any(line.startswith("cpdd ind 0 ") for line in lines)
        print(f"test_model_params: {paired.name} of pd measures as {single.name}")


def test_unknown_version_fails():
    with pytest.raises(SystemExit):
        model_bench.main(["--version", "diff"])


def test_pd_version_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--version", "pd"]) == 1
    assert "not set" in capsys.readouterr().err


def test_pd_error_takes_the_worse_simulator_in_range_s():
    low, high = {"bw_s_mhz": 111.0}, {"bw_s_mhz": 126.0}
    for results in ({"icarus": low, "verilator": high}, {"icarus": high, "verilator": low}):
        assert model_bench.bandwidth_error_pct(results, 120.0, "bw_s_mhz") == pytest.approx(7.5)


def test_side_by_side_keeps_the_order():
    import time

    def late():
        time.sleep(0.2)
        return "late"

    assert model_bench.side_by_side(late, lambda: "early") == ["late", "early"]


def test_side_by_side_raises_after_all_end():
    import time
    ended = []

    def fails():
        raise model_bench.BenchError("block_tia failed")

    def slow():
        time.sleep(0.2)
        ended.append("slow")
        return 1

    with pytest.raises(model_bench.BenchError, match="block_tia"):
        model_bench.side_by_side(fails, slow)
    assert ended == ["slow"]
