#!/usr/bin/env python3
"""Repeating PRBS-7 stimulus for long records"""

import argparse
import sys
from pathlib import Path

import prbs7


def repeat_bits(seed=0x7F):
    """Dark lead-in, one period, then the next period up to its first one."""
    period = prbs7.prbs7(seed)
    first = period.index(1)
    return [0] * prbs7.LEAD_BITS + period + period[:first + 1]


def render(seed=0x7F):
    bits = repeat_bits(seed)
    first = bits.index(1)
    header = [
        "* Repeating PRBS-7 photocurrent, written by scripts/prbs7_repeat.py",
        "* The pattern of prbs7.inc as a voltage on ook, which the deck turns into a current.",
        "* A PWL current source takes no repeat in ngspice, while a voltage source does. The last",
        f"* edge lies exactly {prbs7.LENGTH} bits after the first, so the tail from r on repeats the",
        "* period without a seam. The deck defines ui, edge and ipk.",
    ]
    lines = prbs7.pwl_source(bits, name="vook", plus="ook")
    lines.append(f"+ r={{{first}*ui+edge}}")
    return "\n".join(header + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="include file to write")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F)
    args = parser.parse_args(argv)

    text = render(args.seed)
    args.output.write_text(text)
    transitions = text.count("*ui+edge}") - 1
    print(f"prbs7_repeat: wrote {transitions} transitions to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
