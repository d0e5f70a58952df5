#!/usr/bin/env python3
"""Top cell with the X' output brought out"""

import argparse
import sys
from pathlib import Path

TOP = "optrx"
PROBE = "optrx_probe"
CONVEYOR = "ccii"
# ccii ports: vdd vss y xp z, the xstage nets, then bias
Y_PORT = 2
XP_PORT = 3


def probe_top(text):
    """Return the top subcircuit renamed, with ccii's xp on its own port.

    The Rcomp loop closes on one net (yc) inside the top, where X' and Y
    meet, so a breaking probe needs the two ends on separate ports.
    """
    # join continuation lines
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)

    body = []
    header = None
    loop_net = None
    for line in logical:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != TOP:
                raise ValueError(f"expected subcircuit {TOP}, found {fields[1]}")
            header = fields
        elif keyword == ".ends":
            break
        elif header is not None:
            if fields[-1] == CONVEYOR:
                nodes = fields[1:-1]
                if len(nodes) <= XP_PORT or nodes[Y_PORT] != nodes[XP_PORT]:
                    raise ValueError(f"{CONVEYOR} instance does not tie y and xp to one net")
                loop_net = nodes[Y_PORT]
                nodes[XP_PORT] = "xp"
                fields = [fields[0]] + nodes + [fields[-1]]
            body.append(" ".join(fields))
    if header is None or loop_net is None:
        raise ValueError(f"no {TOP} subcircuit with a {CONVEYOR} instance")
    if "xp" in header or loop_net in header:
        raise ValueError("the probe ports clash with the top's own ports")

    ports = [field for field in header[2:] if "=" not in field] + [loop_net, "xp"]
    params = [field for field in header[2:] if "=" in field]
    lines = [
        f"* {TOP} with X' on its own port, written by scripts/probe_top.py from spice/optrx.spice",
        f".subckt {PROBE} " + " ".join(ports + params),
        *body,
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", type=Path, help="hand-written top, spice/optrx.spice")
    parser.add_argument("output", type=Path, help="include file to write")
    args = parser.parse_args(argv)

    text = probe_top(args.top.read_text())
    args.output.write_text(text)
    print(f"probe_top: wrote {PROBE} to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
