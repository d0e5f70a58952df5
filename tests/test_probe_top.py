"""Probe top tests"""

import pytest

import probe_top
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_committed_include_is_current():
    committed = (ROOT / "benches" / "optrx_probe.inc").read_text()
    expected = probe_top.probe_top((ROOT / "spice" / "optrx.spice").read_text())
    assert committed == expected, (
        "rerun python3 scripts/probe_top.py spice/optrx.spice benches/optrx_probe.inc"
    )


def test_only_xp_moves():
    top = (ROOT / "spice" / "optrx.spice").read_text()
    probe = probe_top.probe_top(top)
    original = [line.split() for line in top.splitlines() if line.strip() and not line.startswith("*")]
    changed = [line.split() for line in probe.splitlines() if line.strip() and not line.startswith("*")]

    assert changed[0][:2] == [".subckt", "optrx_probe"]
    ports = [field for field in original[0][2:] if "=" not in field]
    params = [field for field in original[0][2:] if "=" in field]
    assert changed[0][2:] == ports + ["yc", "xp"] + params
    differences = [
        (before, after) for before, after in zip(original[1:], changed[1:]) if before != after
    ]
    assert len(original) == len(changed)
    assert len(differences) == 1
    before, after = differences[0]
    assert before[-1] == after[-1] == "ccii"
    assert [index for index, (a, b) in enumerate(zip(before, after)) if a != b] == [4]
    assert after[4] == "xp" and before[4] == before[3]


def test_continuation_lines():
    probe = probe_top.probe_top((CASES / "top_continued.spice").read_text())
    assert ".subckt optrx_probe vdd vss in out range_s ibias yc xp" in probe
    assert "xccii vdd vss yc xp z vbn vbp ccii" in probe


def test_split_top_fails():
    with pytest.raises(ValueError):
        probe_top.probe_top((CASES / "top_split_xp.spice").read_text())


def test_empty_top_fails():
    with pytest.raises(ValueError):
        probe_top.probe_top("* nothing here\n")
