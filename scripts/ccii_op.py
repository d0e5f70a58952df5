#!/usr/bin/env python3
"""Device figures of the ccii operating point"""

import argparse
import os
import re
import sys
from pathlib import Path

DUMP = "ccii_op_devices.txt"
FIELDS = ("id", "vds", "vdsat")


def fingers(name, count=4):
    return [f"{name}[{index}]" for index in range(count)]


def cell(prefix, names):
    return [f"{prefix}.{name}" for name in names]


# X stage: four M3 fingers and the replica M16, read from their shadow copies
X_STAGE = {"core.m3": 4, "core.m16": 1}

# saturation margin groups, each printed as its worst device
GROUPS = {
    "ms1": ["ccii.ms1"],
    "ms2": ["ccii.ms2"],
    "m1": ["ccii.m1", "ccii.mc1"],
    "m3": ["core.m3", "core.m16"],
    "m4": ["core.m4", "core.m17"],
    "mfs": cell("ccii", fingers("mfs") + ["mfs1"]),
    "mfg": cell("ccii", fingers("mfg") + ["mfg1"]),
    "mrs": cell("ccii", fingers("mrs") + ["mrs1"]),
    "mrg": cell("ccii", fingers("mrg") + ["mrg1"]),
    "mfd": cell("ccii", fingers("mfd") + fingers("mfo") + ["mfd1", "mfo1"]),
    "mnd": cell("ccii", fingers("mnd") + fingers("mno") + ["mnd1", "mno1"]),
    "refbuf": cell("ref", ["mak", "mb", "mr", "mrk", "mf1", "mf2", "mdk", "mdd", "ma", "mbs", "mrs", "mfs", "mpc"]),
    "tia": cell("tia", ["mt", "ml", "mc"]),
    "sf": cell("sf", ["mb[0]", "mb[1]", "ms"]),
}


class DumpError(ValueError):
    """A device dump that is missing, incomplete or garbled."""


def read_dump(path):
    """Return {instance: {field: value}} from the show blocks of block_ccii_op.

    Each block starts with an 'instance NAME' line written by the deck, so the
    truncated device names that show prints are never relied on.
    """
    path = Path(path)
    if not path.is_file():
        raise DumpError(f"{path}: no such file")
    devices = {}
    current = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "instance":
            current = devices.setdefault(fields[1].lower(), {})
        elif current is not None and len(fields) == 2 and fields[0] in FIELDS:
            try:
                current[fields[0]] = float(fields[1])
            except ValueError:
                raise DumpError(f"{path}: bad value in '{line.strip()}'") from None
        elif re.search(r"\berror\b", line, re.IGNORECASE):
            raise DumpError(f"{path}: {line.strip()}")
    return devices


def device(devices, name):
    values = devices.get(name)
    if values is None:
        raise DumpError(f"no block for {name}")
    missing = [field for field in FIELDS if field not in values]
    if missing:
        raise DumpError(f"{name} has no {', '.join(missing)}")
    return values


def figures(devices):
    """Return the X-stage current in uA, each group's worst Vds - Vdsat in mV and the worst of all.

    show prints Vds and Vdsat of a PMOS with the sign of an NMOS, so one
    difference serves both and is positive in saturation.
    """
    result = {"x_stage_ua": 1e6 * sum(count * device(devices, name)["id"] for name, count in X_STAGE.items())}
    worst = None
    for group, names in GROUPS.items():
        margins = [device(devices, name)["vds"] - device(devices, name)["vdsat"] for name in names]
        result[f"{group}_sat_mv"] = 1e3 * min(margins)
        worst = result[f"{group}_sat_mv"] if worst is None else min(worst, result[f"{group}_sat_mv"])
    result["sat_margin_mv"] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("ccii_op: error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # read every device before printing, so a gap prints no figure
    path = Path(args.dir) / DUMP
    try:
        devices = read_dump(path)
        result = figures(devices)
    except DumpError as error:
        print(f"ccii_op: error: {error}", file=sys.stderr)
        return 1
    print(f"ccii_op: read {len(devices)} devices from {path}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
