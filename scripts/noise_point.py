#!/usr/bin/env python3
"""Input noise at the centre, from the noise bench's noise_point.txt.

ngspice's .noise solves the operating point again, and where that solve fails it falls
back to a transient operating point that nothing checks. The gain that .noise reports
(output over input noise) must therefore equal the checked .ac peak at the same
frequency before the input noise counts.
"""
import argparse
import math
import os
import sys
from pathlib import Path

GAIN_GAP_MAX_DB = 0.1
KEYS = ("centre_hz", "peak_db", "onoise", "inoise")


def read_point(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2 or fields[0] not in KEYS:
                raise ValueError(f"{path}:{number}: garbled line")
            if fields[0] in values:
                raise ValueError(f"{path}:{number}: {fields[0]} given twice")
            value = float(fields[1])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {fields[0]} is not finite")
            values[fields[0]] = value
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    for key in ("centre_hz", "onoise", "inoise"):
        if values[key] <= 0:
            raise ValueError(f"{path}: {key} must be positive")
    return values


def figures(values):
    noise_gain_db = 20 * math.log10(values["onoise"] / values["inoise"])
    gap_db = noise_gain_db - values["peak_db"]
    result = {"noise_gain_db": noise_gain_db, "noise_gain_gap_db": gap_db}
    if abs(gap_db) <= GAIN_GAP_MAX_DB:
        result["input_nv_rthz"] = values["inoise"] * 1e9
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run directory (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("noise_point: no run directory, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    path = Path(directory) / "noise_point.txt"
    if not path.exists():
        print(f"noise_point: {path} is missing (the seeded .op check failed or the run broke)",
              file=sys.stderr)
        return 1
    try:
        values = figures(read_point(path))
    except ValueError as error:
        print(f"noise_point: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if "input_nv_rthz" not in values:
        print(f"note: the gain of .noise differs from the checked .ac peak by "
              f"{values['noise_gain_gap_db']:.3f} dB, so .noise ran at another operating point "
              f"and gives no figure")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
