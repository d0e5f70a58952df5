"""Crossing corner tables"""

import shutil
import tomllib
from pathlib import Path

import pytest

import block_tables
import crossings

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture
def runs(tmp_path):
    """Return a copy of the case runs that a test may damage."""
    return Path(shutil.copytree(CASE / "runs", tmp_path / "runs"))


def write_page(runs, out):
    return crossings.main(["--config", str(CASE / "crossings.toml"),
                           "--limits", str(CASE / "optrx.toml"),
                           "--runs", str(runs), "--out", str(out)])


def test_case_page(runs, tmp_path):
    out = tmp_path / "crossings.md"
    assert write_page(runs, out) == 0
    text = out.read_text()
    print(f"test_crossings: page of {len(text.splitlines())} lines")

    # limits of both files, misses in both directions, a value on its limit
    assert ("| bw_mhz | at least 50 MHz (bw_l), at least 60 MHz (bw_stretch, stretch) "
            "| **48.2** missed | 55 stretch |") in text
    assert "| zt_db | 78 to 82 dBohm (zt_l) | 78 | **82.3** missed |" in text
    assert "| tia_pm_deg | at least 60 deg (stability_tia) | 61.5 | **59** missed |" in text
    assert "| peak_db | at most 3 dB (peak_project) | **3.5** missed | 2.5 |" in text
    assert "| f_3db |  | 4.82e+07 | 5.5e+07 |" in text

    # the summary holds every miss and nothing else
    summary = [line for line in text.splitlines()
               if line.startswith(("| ac_l |", "| stab |")) and "`" not in line]
    assert summary == [
        "| ac_l | zt_db | ff_hot_lv | 82.3 | 78 to 82 dBohm (zt_l) |",
        "| ac_l | bw_mhz | ss_cold_hv | 48.2 | at least 50 MHz (bw_l) |",
        "| ac_l | bw_mhz | ss_cold_hv | 48.2 | at least 60 MHz (bw_stretch, stretch) |",
        "| ac_l | bw_mhz | ff_hot_lv | 55 | at least 60 MHz (bw_stretch, stretch) |",
        "| stab | tia_pm_deg | ff_hot_lv | 59 | at least 60 deg (stability_tia) |",
        "| stab | peak_db | ss_cold_hv | 3.5 | at most 3 dB (peak_project) |",
    ]

    # typical-only and mismatch rows are named but never applied
    assert "zt_l_typical" in text and "79.5" not in text
    assert "stability_tia_mismatch" in text and "at least 62" not in text
    assert "| ss_cold_hv | ss | 1.89 | -40 | low |" in text
    prose = " ".join(text.split())
    assert "at commit " in prose and "schematic figure" in prose
    assert ("every row of `tests/cases/crossings/optrx.toml` and "
            "`tests/cases/crossings/optrx.limits.toml`") in prose
    assert f"signoff sim {CASE / 'crossings.toml'} BENCH --corner ss_cold_hv,ff_hot_lv " in text


@pytest.mark.parametrize("value, row, expected", [
    (49.9, {"min": 50}, True), (50.1, {"min": 50}, False), (50, {"min": 50}, False),
    (5.1, {"max": 5}, True), (4.9, {"max": 5}, False), (5, {"max": 5}, False),
    (77.9, {"min": 78, "max": 82}, True), (82.1, {"min": 78, "max": 82}, True),
    (80, {"min": 78, "max": 82}, False),
])
def test_missed(value, row, expected):
    assert crossings.missed(value, row) is expected


def test_meas_line_is_a_figure(tmp_path):
    (tmp_path / "run.log").write_text("v_low               =  1.426642e+00 at=  2.765000e-08\n"
                                      "v_dark = 1.5 from= 1e-08 to= 2e-08\n")
    assert block_tables.read_figures(tmp_path) == {"v_low": "1.426642e+00", "v_dark": "1.5"}


@pytest.mark.parametrize("line", ["psrr_db = nan", "psrr_db = 2.1.1", "psrr_db =",
                                  "psrr_db = 21 dB"])
def test_garbled_line_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(line + "\n")
    with pytest.raises(block_tables.TableError, match="without a number"):
        block_tables.read_figures(tmp_path)


def test_garbled_log_leaves_page(runs, tmp_path, capsys):
    log = runs / "ac_l" / "spec" / "ac_l" / "ss_cold_hv" / "run.log"
    shutil.copy(CASE / "garbled_run.log", log)
    out = tmp_path / "crossings.md"
    out.write_text("old page\n")
    assert write_page(runs, out) == 1
    assert out.read_text() == "old page\n"
    assert "bw_mhz = 4.82.0e+01" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["run.log", "post.log", "stamp", "figure", "row figure"])
def test_gap_fails(runs, tmp_path, damage):
    stab = runs / "stab" / "spec" / "stab"
    if damage == "run.log":
        (runs / "ac_l" / "spec" / "ac_l" / "ff_hot_lv" / "run.log").unlink()
    elif damage == "post.log":
        (stab / "ss_cold_hv" / "post.log").unlink()
    elif damage == "stamp":
        (runs / "stab" / block_tables.STAMP).unlink()
    elif damage == "figure":
        (stab / "ff_hot_lv" / "post.log").write_text("tia_pm_deg = 59.0000\n")
    else:
        for corner in ("ss_cold_hv", "ff_hot_lv"):
            (stab / corner / "post.log").write_text("peak_db = 2.5000\n")
    out = tmp_path / "crossings.md"
    assert write_page(runs, out) == 1
    assert not out.exists()


def test_configuration_copies_the_project():
    crossing = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    project = tomllib.loads((ROOT / "signoff" / "optrx.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "optrx.limits.toml").read_text())
    benches = {bench["name"]: bench for bench in project["bench"]}
    for bench in crossing["bench"]:
        assert bench == benches[bench["name"]]
    assert crossing["library"] == project["library"]
    assert (crossing["kind"], crossing["kit"], crossing["models"]) == (
        limits["kind"], limits["kit"], limits["models"])
    locked = {corner["name"] for corner in limits["corner"]}
    assert not locked & {corner["name"] for corner in crossing["corner"]}
    assert "spec" not in crossing and "include" not in crossing


LIGHT_ROWS = f"""include = "{CASE / 'optrx.limits.toml'}"

[[spec]]
name = "bw_l_ambient"
figure = "ac_l.bw_ambient_mhz"
min = 50
unit = "MHz"

[[spec]]
name = "zt_l_ambient_mismatch"
figure = "ac_l.zt_ambient_db"
min = 78
max = 82
unit = "dBohm"
samples = 30

[[spec]]
name = "dcloop_corner"
figure = "dcloop.dcloop_corner_khz"
max = 5
unit = "kHz"

[[spec]]
name = "stability_dcloop"
figure = "dcloop.dcloop_pm_deg"
min = 60
unit = "deg"
"""

LIGHT_FIGURES = {
    ("ac_l", "ss_cold_hv"): "bw_ambient_mhz = 60.1\nzt_ambient_db = 78.4\n",
    ("ac_l", "ff_hot_lv"): "bw_ambient_mhz = 45.0\nzt_ambient_db = 82.5\n",
    ("dcloop", "ss_cold_hv"): "dcloop_corner_khz = 1.2\ndcloop_pm_deg = 75\n",
    ("dcloop", "ff_hot_lv"): "dcloop_corner_khz = 2.4\ndcloop_pm_deg = 55\n",
}


@pytest.fixture
def light_case(runs, tmp_path):
    """Return the config and limits of the case with ac_l under light and a dcloop bench."""
    for (bench, corner), text in LIGHT_FIGURES.items():
        log = runs / bench / "spec" / bench / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text((log.read_text() if log.is_file() else "") + text)
    (runs / "dcloop" / block_tables.STAMP).touch()
    config = tmp_path / "crossings.toml"
    config.write_text((CASE / "crossings.toml").read_text()
                      + '\n[[bench]]\nname = "dcloop"\ndeck = "benches/dcloop.sp"\n')
    limits = tmp_path / "optrx.toml"
    limits.write_text(LIGHT_ROWS)
    return config, limits


def write_light_page(runs, light_case, out):
    config, limits = light_case
    return crossings.main(["--config", str(config), "--limits", str(limits),
                           "--runs", str(runs), "--out", str(out)])


def test_light_page(runs, light_case, tmp_path):
    out = tmp_path / "crossings.md"
    assert write_light_page(runs, light_case, out) == 0
    text = out.read_text()
    print(f"test_crossings: light page of {len(text.splitlines())} lines")

    # each figure under light follows the dark figure that it repeats
    rows = [line for line in text.splitlines()
            if line.startswith(("| ac_l |", "| dcloop |")) and "`" not in line]
    light = rows[rows.index("| ac_l | bw_mhz | dark | at least 50 MHz (bw_l), at least 60 MHz "
                            "(bw_stretch, stretch) | **48.2** missed | 55 stretch |"):]
    assert light[:6] == [
        "| ac_l | bw_mhz | dark | at least 50 MHz (bw_l), at least 60 MHz (bw_stretch, stretch) "
        "| **48.2** missed | 55 stretch |",
        "| ac_l | bw_ambient_mhz | 10 to 100 uA | at least 50 MHz (bw_l_ambient) | 60.1 "
        "| **45** missed |",
        "| ac_l | zt_db | dark | 78 to 82 dBohm (zt_l) | 78 | **82.3** missed |",
        "| ac_l | zt_ambient_db | 10 to 100 uA | 78 to 82 dBohm (zt_l_ambient_mismatch, nominal) "
        "| 78.4 | **82.5** missed |",
        "| dcloop | dcloop_corner_khz | 10 to 100 uA | at most 5 kHz (dcloop_corner) | 1.2 | 2.4 |",
        "| dcloop | dcloop_pm_deg | 10 to 100 uA | at least 60 deg (stability_dcloop) | 75 "
        "| **55** missed |",
    ]

    # the fast, hot, low-supply crossing is named with its worst figures and misses
    prose = " ".join(text.split())
    assert ("The fast, hot, low-supply crossing ff_hot_lv (ff at 85 C and 1.71 V, high passives) "
            "is the one to watch under light, because no locked corner runs ff transistors at "
            "1.71 V. Every figure under light is at its worst there (ac_l bw_ambient_mhz, ac_l "
            "zt_ambient_db, dcloop dcloop_corner_khz and dcloop dcloop_pm_deg), and it misses "
            "bw_l_ambient with 45 MHz, zt_l_ambient_mismatch (nominal) with 82.5 dBohm and "
            "stability_dcloop with 55 deg.") in prose
    assert ("Under light, ac_l bw_ambient_mhz misses bw_l_ambient at ff_hot_lv, ac_l zt_ambient_db "
            "misses zt_l_ambient_mismatch (nominal) at ff_hot_lv and dcloop dcloop_pm_deg misses "
            "stability_dcloop at ff_hot_lv.") in prose
    assert ("(zt_l_ambient_mismatch) is held to their bounds at the nominal value of each "
            "crossing") in prose
    assert "| dcloop | dcloop_pm_deg | ff_hot_lv | 55 | at least 60 deg (stability_dcloop) |" in text


def test_light_page_without_misses(runs, light_case, tmp_path):
    (runs / "dcloop" / "spec" / "dcloop" / "ff_hot_lv" / "run.log").write_text(
        "dcloop_corner_khz = 2.4\ndcloop_pm_deg = 62\n")
    log = runs / "ac_l" / "spec" / "ac_l" / "ff_hot_lv" / "run.log"
    log.write_text(log.read_text().replace("bw_ambient_mhz = 45.0", "bw_ambient_mhz = 70")
                   .replace("zt_ambient_db = 82.5", "zt_ambient_db = 80"))
    out = tmp_path / "crossings.md"
    assert write_light_page(runs, light_case, out) == 0
    prose = " ".join(out.read_text().split())
    assert ("Of the 4 figures under light, 2 are at their worst there (dcloop dcloop_corner_khz "
            "and dcloop dcloop_pm_deg), and every figure under light meets its limits there.") in prose
    assert "Under light, every figure meets its limits at every crossing." in prose


def test_light_figure_gap_fails(runs, light_case, tmp_path):
    for corner in ("ss_cold_hv", "ff_hot_lv"):
        log = runs / "ac_l" / "spec" / "ac_l" / corner / "run.log"
        log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                               if not line.startswith("zt_ambient_db")))
    out = tmp_path / "crossings.md"
    assert write_light_page(runs, light_case, out) == 1
    assert not out.exists()


@pytest.mark.parametrize("process, vdd, temp, flagged", [
    ("ff", 1.71, 85, True), ("ff", 1.89, 85, False), ("ss", 1.71, 85, False),
    ("ff", 1.71, -40, False),
])
def test_flagged_crossing(process, vdd, temp, flagged):
    corners = [{"name": "ss_cold_hv", "process": "ss", "vdd": 1.89, "temp": -40},
               {"name": "ff_hot_rlow", "process": "ff", "vdd": 1.89, "temp": 85},
               {"name": "probe", "process": process, "vdd": vdd, "temp": temp}]
    found = crossings.flagged_crossing(corners)
    assert (found is not None and found["name"] == "probe") is flagged


def test_project_judges_every_light_figure():
    crossing = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    names = [bench["name"] for bench in crossing["bench"]]
    rows, _, _ = crossings.crossing_rows(ROOT / "signoff" / "optrx.toml")
    for bench, dark, lit, _ in crossings.LIGHT:
        assert bench in names
        assert f"{bench}.{lit}" in rows
        if dark is not None:
            assert f"{bench}.{dark}" in rows
    makefile = (ROOT / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if line.startswith("CROSSING_BENCHES :="))
    assert line.split(":=")[1].split() == names


def test_repeated_name_is_a_range(runs, light_case, tmp_path):
    for corner, value in (("ss_cold_hv", "4.700000e+07"), ("ff_hot_lv", "5.500000e+07")):
        log = runs / "ac_l" / "spec" / "ac_l" / corner / "run.log"
        log.write_text(log.read_text() + f"f_3db               =  {value} at=  1.000000e+06\n")
    out = tmp_path / "crossings.md"
    assert write_light_page(runs, light_case, out) == 0
    assert "| f_3db |  | 4.7e+07 to 4.82e+07 | 5.5e+07 |" in out.read_text()


def test_repeated_row_figure_fails(runs, light_case, tmp_path, capsys):
    log = runs / "ac_l" / "spec" / "ac_l" / "ff_hot_lv" / "run.log"
    log.write_text(log.read_text() + "zt_ambient_db = 80.0\n")
    out = tmp_path / "crossings.md"
    assert write_light_page(runs, light_case, out) == 1
    assert not out.exists()
    assert "printed with several values at ff_hot_lv" in capsys.readouterr().err
