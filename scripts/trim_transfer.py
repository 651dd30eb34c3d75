#!/usr/bin/env python3
"""Output offset against trim code at each temperature, from the trim_path runs of make trim-transfer."""
import argparse
import pathlib
import re
import sys

CODES = 32
LEVELS = re.compile(r'^"?info: levels_mv ([^"]*)"?\s*$', re.M)


def read_levels(log):
    """The 32 offsets (mV) that benches/trim_path.sp prints, one for each code."""
    text = pathlib.Path(log).read_text()
    found = LEVELS.findall(text)
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} lines of levels, one expected")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise ValueError(f"{log}: levels line is garbled") from None
    if len(values) != CODES:
        raise ValueError(f"{log}: {len(values)} levels, {CODES} expected")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one run folder a corner")
    parser.add_argument("out", help="CSV to write")
    parser.add_argument("--corners", default="tt_cold tt tt_hot")
    args = parser.parse_args(argv)
    corners = args.corners.split()
    try:
        table = {corner: read_levels(pathlib.Path(args.runs) / corner / "spec" / "trim_path" / corner / "run.log")
                 for corner in corners}
    except (OSError, ValueError) as error:
        sys.exit(f"trim_transfer: {error}")
    lines = ["# output offset (mV) against trim code, tt devices at 1.8 V; written by make trim-transfer",
             "code," + ",".join(corners)]
    lines += [f"{code}," + ",".join(f"{table[corner][code]:.4f}" for corner in corners) for code in range(CODES)]
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
