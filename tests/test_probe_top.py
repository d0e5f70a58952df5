"""Probe top tests"""

import pytest

import probe_top
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
INCLUDES = {
    "optrx": ROOT / "benches" / "optrx_probe.inc",
    "optrx_pd": ROOT / "benches" / "pd" / "optrx_pd_probe.inc",
}


def cell_lines(text):
    return [fields for fields in probe_top.logical_lines(text)]


@pytest.mark.parametrize("top", sorted(INCLUDES))
def test_committed_include_is_current(top):
    committed = INCLUDES[top].read_text()
    expected = probe_top.probe_top((ROOT / "spice" / "channel.spice").read_text(),
                                   (ROOT / "spice" / f"{top}.spice").read_text(), top)
    assert committed == expected, (
        f"rerun python3 scripts/probe_top.py spice/channel.spice spice/{top}.spice {INCLUDES[top]}"
    )


def test_only_xp_moves_in_the_channel():
    channel = (ROOT / "spice" / "channel.spice").read_text()
    original = cell_lines(channel)
    changed = [line.split() for line in probe_top.probe_cell(channel)]

    assert changed[0][:2] == [".subckt", "channel_probe"]
    ports, params = probe_top.split_header(original[0])
    assert changed[0][2:] == ports + ["yc", "xp"] + params
    differences = [(before, after) for before, after in zip(original[1:], changed[1:]) if before != after]
    assert len(original) == len(changed)
    assert len(differences) == 1
    before, after = differences[0]
    assert before[-1] == after[-1] == "ccii"
    assert [index for index, (a, b) in enumerate(zip(before, after)) if a != b] == [4]
    assert after[4] == "xp" and before[4] == before[3]


def test_pseudo_differential_top_probes_the_lit_channel_only():
    text = INCLUDES["optrx_pd"].read_text()
    lines = cell_lines(text)
    probed = [fields for fields in lines if fields[0] == "xch"]
    dummy = [fields for fields in lines if fields[0] == "xchd"]
    assert probed[0][1:] == "vdd vss in out range_s vref vbn vbp vbpc yc xp channel_probe wire={wire}".split()
    assert dummy[0][-2:] == ["channel", "wire={wire}"]
    assert ".subckt optrx_pd_probe vdd vss in ind out outd range_s ibias yc xp wire=1" in text


def test_continuation_lines():
    probe = probe_top.probe_cell((CASES / "top_continued.spice").read_text(), "optrx", "optrx_probe")
    assert probe[0] == ".subckt optrx_probe vdd vss in out range_s ibias yc xp"
    assert "xccii vdd vss yc xp z vbn vbp ccii" in probe


def test_split_top_fails():
    with pytest.raises(ValueError):
        probe_top.probe_cell((CASES / "top_split_xp.spice").read_text(), "optrx", "optrx_probe")


def test_empty_top_fails():
    with pytest.raises(ValueError):
        probe_top.probe_cell("* nothing here\n")


def test_top_without_channel_fails():
    channel = (ROOT / "spice" / "channel.spice").read_text()
    with pytest.raises(ValueError):
        probe_top.probe_top(channel, ".subckt optrx vdd vss\nxbias vdd vss bias\n.ends\n", "optrx")
