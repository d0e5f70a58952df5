#!/usr/bin/env python3
"""PRBS-7 photocurrent stimulus"""

import argparse
import sys
from pathlib import Path

LENGTH = 127
LEAD_BITS = 2
TAIL_BITS = 4


def prbs(order, seed):
    """Return one period of the x^order + x^(order-1) + 1 sequence as a list of 0 and 1."""
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError(f"a PRBS-{order} seed must not be zero")
    bits = []
    for _ in range(mask):
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | feedback) & mask
        bits.append(feedback)
    return bits


def prbs7(seed=0x7F):
    """Return one period of the x^7 + x^6 + 1 sequence as a list of 0 and 1."""
    return prbs(7, seed)


def stimulus_bits(seed=0x7F):
    """Dark lead-in, one period, then the start of the next period."""
    period = prbs7(seed)
    return [0] * LEAD_BITS + period + period[:TAIL_BITS]


def pwl_source(bits, name="ipd", plus="in", minus="0"):
    """Write a PWL current source whose times are expressions of ui and edge."""
    level = {0: "0", 1: "{ipk}"}
    points = [f"0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points.append(
                f"{{{index}*ui}} {level[bits[index - 1]]} "
                f"{{{index}*ui+edge}} {level[bits[index]]}"
            )
    lines = [f"{name} {plus} {minus} dc 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return lines


def render(seed=0x7F):
    bits = stimulus_bits(seed)
    header = [
        "* PRBS-7 photocurrent, written by scripts/prbs7.py",
        f"* {LEAD_BITS} dark bits, {LENGTH} pattern bits and {TAIL_BITS} wrapped bits;"
        " the deck defines ui, edge and ipk",
    ]
    return "\n".join(header + pwl_source(bits)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="include file to write")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F)
    args = parser.parse_args(argv)

    text = render(args.seed)
    args.output.write_text(text)
    transitions = text.count("*ui+edge}")
    print(f"prbs7: wrote {transitions} transitions to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
