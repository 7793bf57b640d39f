#!/usr/bin/env python3
"""Centre, peak gain, rejection and low-band level from the ac bench's response.dat."""
import argparse
import math
import os
import sys
from pathlib import Path

LOW_BAND_FROM_HZ = 1e5


def read_response(path):
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 2:
            raise ValueError(f"{path}: expected two columns, got {header}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: garbled row")
            frequency, gain = float(fields[0]), float(fields[1])
            if not (math.isfinite(frequency) and math.isfinite(gain)) or frequency <= 0:
                raise ValueError(f"{path}:{number}: bad value")
            rows.append((frequency, gain))
    if len(rows) < 10:
        raise ValueError(f"{path}: too few points")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ValueError(f"{path}: frequencies do not rise")
    return rows


def gain_at(rows, frequency):
    """Gain in dB at a frequency, linear in log frequency between points."""
    if not rows[0][0] <= frequency <= rows[-1][0]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    for (f0, g0), (f1, g1) in zip(rows, rows[1:]):
        if f0 <= frequency <= f1:
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return g0 + share * (g1 - g0)
    raise AssertionError("unreachable")


def peak(rows):
    """Centre and peak gain, a parabola in log frequency through the highest point and its neighbours."""
    index = max(range(len(rows)), key=lambda i: rows[i][1])
    if index in (0, len(rows) - 1):
        raise ValueError("the peak lies at the end of the sweep")
    (f0, g0), (f1, g1), (f2, g2) = rows[index - 1:index + 2]
    x0, x1, x2 = math.log(f0), math.log(f1), math.log(f2)
    # vertex of the parabola through the three points
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (g1 - g0) + x1 * (g0 - g2) + x0 * (g2 - g1)) / denominator
    b = (x2 * x2 * (g0 - g1) + x1 * x1 * (g2 - g0) + x0 * x0 * (g1 - g2)) / denominator
    c = (x1 * x2 * (x1 - x2) * g0 + x2 * x0 * (x2 - x0) * g1 + x0 * x1 * (x0 - x1) * g2) / denominator
    if a >= 0:
        return f1, g1, (f2 / f1 - 1) * 100
    vertex = -b / (2 * a)
    vertex = min(max(vertex, x0), x2)
    step_pct = (f2 / f1 - 1) * 100
    return math.exp(vertex), a * vertex * vertex + b * vertex + c, step_pct


def figures(rows):
    centre, peak_db, step_pct = peak(rows)
    quarter = centre / 4
    low_band = [gain for frequency, gain in rows if LOW_BAND_FROM_HZ <= frequency <= quarter]
    if not low_band:
        raise ValueError("the sweep holds no point below a quarter of the centre")
    return {
        "centre_mhz": centre / 1e6,
        "peak_gain_db": peak_db,
        "rejection_4x_db": peak_db - gain_at(rows, 4 * centre),
        "rejection_quarter_db": peak_db - gain_at(rows, quarter),
        "centre_step_pct": step_pct,
        "low_band_db": max(low_band) - peak_db,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run directory (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("passband: no run directory, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    path = Path(directory) / "response.dat"
    if not path.exists():
        print(f"passband: {path} is missing (the seeded .op check failed or the run broke)",
              file=sys.stderr)
        return 1
    try:
        values = figures(read_response(path))
    except ValueError as error:
        print(f"passband: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
