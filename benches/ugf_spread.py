#!/usr/bin/env python3
# ============================================================================
# ugf_spread.py: loop crossover spread over four input levels
# ============================================================================
# A missing file, a missing or repeated name, an unknown line or a value that
# is not a positive number stops it before any figure is printed.

import math
import os
import pathlib
import sys

FILE = "ugf_spread.txt"
CROSSOVERS = ["ugf_10_mhz", "ugf_50_mhz", "ugf_90_mhz", "ugf_handover_mhz"]
NAMES = CROSSOVERS + ["handover_v"]


class SpreadError(Exception):
    pass


def read_values(path):
    if not path.is_file():
        raise SpreadError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SpreadError(f"{path}:{number}: not a name and a value: {line!r}")
        name, text = fields
        if name not in NAMES:
            raise SpreadError(f"{path}:{number}: unknown name {name!r}")
        if name in values:
            raise SpreadError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise SpreadError(f"{path}:{number}: {name} is not a number: {text!r}")
        if not math.isfinite(value) or value <= 0:
            raise SpreadError(f"{path}:{number}: {name} is not a positive number: {text!r}")
        values[name] = value
    absent = [name for name in NAMES if name not in values]
    if absent:
        raise SpreadError(f"{path}: no {', '.join(absent)}")
    return values


def spread(values):
    crossovers = [values[name] for name in CROSSOVERS]
    return max(crossovers) / min(crossovers)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ugf_spread: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
    try:
        values = read_values(pathlib.Path(folder) / FILE)
    except SpreadError as error:
        print(f"ugf_spread: {error}", file=sys.stderr)
        return 1
    print(f"ugf_spread = {spread(values):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
