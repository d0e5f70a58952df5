#!/usr/bin/env python3
"""Top cell with the X' output brought out"""

import argparse
import sys
from pathlib import Path

CHANNEL = "channel"
CHANNEL_PROBE = "channel_probe"
CONVEYOR = "ccii"
# ccii ports: vdd vss y xp z, the xstage nets, then bias
Y_PORT = 2
XP_PORT = 3


def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped."""
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    return [line.split() for line in logical if line.split() and not line.lstrip().startswith("*")]


def subcircuit(text, name):
    """Return the header fields and body lines of one subcircuit."""
    header, body = None, []
    for fields in logical_lines(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != name:
                raise ValueError(f"expected subcircuit {name}, found {fields[1]}")
            header = fields
        elif keyword == ".ends":
            if header is not None:
                return header, body
        elif header is not None:
            body.append(fields)
    raise ValueError(f"no complete {name} subcircuit")


def split_header(header):
    ports = [field for field in header[2:] if "=" not in field]
    params = [field for field in header[2:] if "=" in field]
    return ports, params


def probe_cell(text, cell=CHANNEL, probe=CHANNEL_PROBE):
    """Return the cell renamed, with ccii's xp on its own port.

    The Rcomp loop closes on one net (yc) inside the channel, where X' and Y
    meet, so a breaking probe needs the two ends on separate ports.
    """
    header, body = subcircuit(text, cell)
    loop_net = None
    lines = []
    for fields in body:
        if fields[-1] == CONVEYOR:
            nodes = fields[1:-1]
            if len(nodes) <= XP_PORT or nodes[Y_PORT] != nodes[XP_PORT]:
                raise ValueError(f"{CONVEYOR} instance does not tie y and xp to one net")
            loop_net = nodes[Y_PORT]
            nodes[XP_PORT] = "xp"
            fields = [fields[0]] + nodes + [fields[-1]]
        lines.append(" ".join(fields))
    if loop_net is None:
        raise ValueError(f"no {CONVEYOR} instance in {cell}")
    ports, params = split_header(header)
    if "xp" in ports or loop_net in ports:
        raise ValueError("the probe ports clash with the cell's own ports")

    return [f".subckt {probe} " + " ".join(ports + [loop_net, "xp"] + params), *lines, ".ends"]


def probe_top(channel_text, top_text, top):
    """Return the probed channel and the top renamed TOP_probe, its first channel on the probe."""
    channel_lines = probe_cell(channel_text)
    loop_ports = channel_lines[0].split()[2:]
    loop_ports = [field for field in loop_ports if "=" not in field][-2:]

    header, body = subcircuit(top_text, top)
    ports, params = split_header(header)
    if any(port in ports for port in loop_ports):
        raise ValueError("the probe ports clash with the top's own ports")
    lines, probed = [], False
    for fields in body:
        if fields[0].lower().startswith("x") and not probed:
            nodes = [field for field in fields[1:] if "=" not in field]
            values = [field for field in fields[1:] if "=" in field]
            if nodes[-1] == CHANNEL:
                fields = [fields[0]] + nodes[:-1] + loop_ports + [CHANNEL_PROBE] + values
                probed = True
        lines.append(" ".join(fields))
    if not probed:
        raise ValueError(f"no {CHANNEL} instance in {top}")

    probe = f"{top}_probe"
    text = [
        f"* {top} with X' of its first channel on its own port, written by scripts/probe_top.py",
        *channel_lines,
        f".subckt {probe} " + " ".join(ports + loop_ports + params),
        *lines,
        ".ends",
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("channel", type=Path, help="hand-written channel, spice/channel.spice")
    parser.add_argument("top", type=Path, help="hand-written top, such as spice/optrx.spice")
    parser.add_argument("output", type=Path, help="include file to write")
    args = parser.parse_args(argv)

    top = args.top.stem
    text = probe_top(args.channel.read_text(), args.top.read_text(), top)
    args.output.write_text(text)
    print(f"probe_top: wrote {top}_probe to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
