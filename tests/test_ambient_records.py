"""Light-step records with OOK on top"""

import os
import re
import tomllib

import pytest

import ambient_records
import prbs7
import prbs7_repeat
from block_tables import STAMP
from conftest import ROOT

POINT = re.compile(r"\{(\d+)\*ui(\+edge)?\} (0|\{ipk\})")


def points(text):
    """Return the PWL points of an include as (bits, after the edge, high)."""
    return [(int(bits), bool(edge), level != "0") for bits, edge, level in POINT.findall(text)]


# Repeating stimulus

def test_committed_include_is_current():
    committed = (ROOT / "benches" / "prbs7_repeat.inc").read_text()
    assert committed == prbs7_repeat.render(), \
        "rerun python3 scripts/prbs7_repeat.py benches/prbs7_repeat.inc"


def test_first_period_is_the_func_stimulus():
    single = points((ROOT / "benches" / "prbs7.inc").read_text())
    repeated = points(prbs7_repeat.render())

    # the same edges as prbs7.inc up to its last one, then one more rising edge
    assert repeated[:len(single)] == single
    assert repeated[len(single):] == [(135, False, False), (135, True, True)]


def test_repeat_starts_one_period_before_the_last_edge():
    text = prbs7_repeat.render()
    start = int(re.search(r"^\+ r=\{(\d+)\*ui\+edge\}$", text, re.M).group(1))
    last = points(text)[-1]
    print(f"test_ambient_records: repeat from bit {start}, last edge at bit {last[0]}")
    assert last[0] - start == prbs7.LENGTH
    assert (start, True, True) in points(text) and last[1:] == (True, True)

    # the bits from the repeat point on are one whole period, rotated
    bits = prbs7_repeat.repeat_bits()
    period = bits[start:start + prbs7.LENGTH]
    assert sorted(period) == sorted(prbs7.prbs7())
    assert any(period == prbs7.prbs7()[shift:] + prbs7.prbs7()[:shift] for shift in range(prbs7.LENGTH))


def test_voltage_source_on_ook():
    text = prbs7_repeat.render()
    assert "\nvook ook 0 dc 0 pwl(\n" in text
    deck = (ROOT / "benches" / "ambient_records.sp").read_text()
    assert ".include $ROOT/benches/prbs7_repeat.inc" in deck
    assert "\ngpd in 0 ook 0 1\n" in deck


# Deck and record agree

def test_record_names_the_deck_timeline():
    deck = (ROOT / "benches" / "ambient_records.sp").read_text()
    assert "pwl(0 0 40u 0 40.01u 100u 290u 100u 290.01u 0)" in deck
    assert "\ntran 20p 590u 0 100p\n" in deck
    for window in ("from=20u to=40u", "from=250u to=270u", "from=270u to=290u", "from=570u to=590u",
                   "from=40u to=290u", "from=290u to=590u"):
        assert window in deck
    for name, _, _ in ambient_records.FIGURES:
        assert f" {name} " in deck.replace("\n", " ")


# Record

FIGURES = {
    "rec_settle_on_us": 81.25,
    "rec_settle_off_us": 175.5,
    "rec_mid_dark_v": 1.148,
    "rec_mid_lit_v": 1.044,
    "rec_mid_end_v": 1.150,
    "rec_shift_mv": 104.0,
    "rec_lit_drift_mv": 0.4,
    "rec_end_offset_mv": 2.1,
    "rec_on_dip_mv": 620.0,
    "rec_off_peak_mv": 19.0,
    "rec_ook_dark_mv": 115.0,
    "rec_ook_lit_mv": 115.0,
    "rec_ook_end_mv": 116.0,
}


def write_run(runs, figures, finished=True, extra=""):
    directory = runs / "spec" / ambient_records.BENCH / "tt"
    directory.mkdir(parents=True)
    (directory / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (directory / "cells.spice").write_text("* The cells of bench ambient_records\n"
                                           "* xstage, extracted by Magic\n")
    (directory / "run.log").write_text("No. of Data Rows : 6078412\n"
                                       + "".join(f"{name} = {value}\n" for name, value in figures.items())
                                       + extra)

    # the run took 102 minutes by the times of its files
    start = (directory / "run.sp").stat().st_mtime
    os.utime(directory / "run.log", (start + 102 * 60, start + 102 * 60))
    if finished:
        (runs / STAMP).touch()
    return directory


def record(runs, tmp_path, capsys):
    out = tmp_path / "record.md"
    status = ambient_records.main(["--runs", str(runs), "--command", "make ambient-records",
                                   "--commit", "0123456789ab", "--out", str(out)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, out.read_text(), captured


def test_finished_run(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_run(runs, FIGURES)
    status, text, _ = record(runs, tmp_path, capsys)
    assert status == 0
    assert "| Command | `make ambient-records` |" in text
    assert "| Corner | tt (tt, 1.8 V, 27 C) |" in text
    assert "| Netlist | Extracted core (xstage), other cells schematic |" in text
    assert "| Commit | 0123456789ab |" in text
    assert "| Finished | yes |" in text
    assert "| Time points | 6078412 |" in text
    assert "| Run time | 102 min |" in text
    assert "| rec_settle_on_us | 81.25 us |" in text
    assert "| rec_shift_mv | 104 mV |" in text
    assert "did not finish" not in text


@pytest.mark.parametrize("finished, dropped, reason", [
    (False, [], "signoff did not finish the run"),
    (False, list(FIGURES), "signoff did not finish the run"),
    (True, ["rec_settle_off_us"], "the deck left figures unprinted"),
])
def test_unfinished_run(tmp_path, capsys, finished, dropped, reason):
    runs = tmp_path / "runs"
    figures = {name: value for name, value in FIGURES.items() if name not in dropped}
    write_run(runs, figures, finished=finished, extra="Error: timed out after 600 minutes\n")
    status, text, captured = record(runs, tmp_path, capsys)
    assert status == 1
    assert "did not finish" in captured.err
    assert "| Finished | no |" in text
    assert f"The run did not finish ({reason})" in text
    assert "Error: timed out after 600 minutes" in text

    # a figure left unprinted is named, and a run with none has no table
    if figures:
        for name in dropped:
            assert f"| {name} | not printed |" in text
    else:
        assert "| Figure |" not in text


def test_missing_run_folder(tmp_path, capsys):
    status, text, _ = record(tmp_path / "nothing", tmp_path, capsys)
    assert status == 1
    assert "| Corner | tt (unknown (" in text
    assert "| Time points | unknown |" in text
    assert "no such file" in text


def test_settling_measures_may_fail():
    curves = tomllib.loads((ROOT / "benches" / "curves.toml").read_text())
    bench = next(bench for bench in curves["bench"] if bench["name"] == ambient_records.BENCH)
    deck = (ROOT / bench["deck"]).read_text()
    for name in bench["may_fail"]:
        assert f"meas tran {name} when " in deck
