"""PRBS-7 stimulus tests"""

import re

import prbs7
from conftest import ROOT


def runs(bits):
    lengths = {0: [], 1: []}
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            lengths[bits[start]].append(index - start)
            start = index
    return lengths


def test_period_is_maximal():
    bits = prbs7.prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64

    # every nonzero 7-bit state appears once around the cycle
    cyclic = bits + bits[:6]
    words = {tuple(cyclic[index:index + 7]) for index in range(127)}
    assert len(words) == 127
    assert (0,) * 7 not in words


def test_longest_runs():
    lengths = runs(prbs7.prbs7(0x01))
    assert max(lengths[1]) == 7
    assert max(lengths[0]) == 6


def test_zero_seed_fails():
    try:
        prbs7.prbs7(0)
    except ValueError:
        return
    raise AssertionError("a zero seed was accepted")


def test_pwl_follows_the_bits():
    bits = prbs7.stimulus_bits()
    lines = prbs7.pwl_source(bits)
    starts = [int(value) for value in re.findall(r"\{(\d+)\*ui\} ", "\n".join(lines))]
    expected = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    assert starts == expected
    assert lines[1] == "+ 0 0"


def test_committed_include_is_current():
    committed = (ROOT / "benches" / "prbs7.inc").read_text()
    assert committed == prbs7.render(), "rerun python3 scripts/prbs7.py benches/prbs7.inc"
