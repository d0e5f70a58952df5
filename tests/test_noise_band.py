"""Noise band integration of the noise_l deck"""

import math
import re
import subprocess

import pytest

from conftest import ROOT

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def integration_block():
    """The deck's lines from its integration comment to the end of its control section."""
    text = (ROOT / "benches" / "noise_l.sp").read_text()
    start = text.index("* Integrate each input-referred density")
    return text[start:text.index(".endc", start)]


def run(tmp_path, resistance, stop):
    # four runs, as the deck makes for the dark and its three light levels
    runs = "\n".join([f"noise v(a) i1 dec 50 1k {stop}"] * 4)
    deck = f"""noise band test
r1 a 0 {resistance}
i1 0 a dc 0 ac 1
.control
set num_threads=1
{runs}
{integration_block()}
.endc
.end
"""
    (tmp_path / "band.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "band.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^in_rms_na\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    lit = re.findall(r"^noise_ambient_na\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if found:
        assert lit and float(lit[0]) == pytest.approx(float(found[0]), rel=1e-5)
    else:
        assert not lit
    return float(found[0]) if found else None


# A resistor's current noise over exactly 1 kHz to 50 MHz
def test_resistor_known_answer(tmp_path):
    expected = math.sqrt(4 * BOLTZMANN * KELVIN / 1e3 * (50e6 - 1e3)) * 1e9
    assert run(tmp_path, "1k", "60meg") == pytest.approx(expected, rel=1e-3)


def test_four_times_the_resistance_halves_the_noise(tmp_path):
    assert run(tmp_path, "4k", "60meg") == pytest.approx(run(tmp_path, "1k", "60meg") / 2, rel=1e-3)


def test_band_edge_is_not_the_sweep_end(tmp_path):
    band = run(tmp_path, "1k", "60meg")
    assert run(tmp_path, "1k", "200meg") == pytest.approx(band, rel=1e-3)


def test_sweep_short_of_the_band_prints_nothing(tmp_path):
    assert run(tmp_path, "1k", "40meg") is None
