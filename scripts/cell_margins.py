#!/usr/bin/env python3
"""Least saturation margin in a cell bench's device table.

The bench writes one line per device, 'name vds_v vdsat_v need_mv', with Vds and Vdsat
as the model reports them (positive for a conducting device of either type) and the
margin that device must keep. Lines starting with '*' are comments.
"""
import argparse
import math
import sys


def read_table(text):
    rows = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"line {number}: want 'name vds vdsat need_mv', got {raw!r}")
        name = fields[0]
        try:
            vds, vdsat, need = (float(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"line {number}: unreadable number in {raw!r}") from None
        if not all(math.isfinite(value) for value in (vds, vdsat, need)):
            raise ValueError(f"line {number}: number out of range in {raw!r}")
        rows.append((name, vds, vdsat, need))
    if not rows:
        raise ValueError("device table holds no devices")
    return rows


def margins(rows):
    """(name, margin_mv, need_mv) per device, margin = Vds - Vdsat."""
    return [(name, (vds - vdsat) * 1000.0, need) for name, vds, vdsat, need in rows]


def least(rows):
    """The device with the least margin, and the one furthest below its own need."""
    found = margins(rows)
    tightest = min(found, key=lambda row: row[1])
    shortest = min(found, key=lambda row: row[1] - row[2])
    return tightest, shortest


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="device table written by the bench")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.table) as handle:
            rows = read_table(handle.read())
    except (OSError, ValueError) as error:
        print(f"cell_margins: {error}", file=sys.stderr)
        return 1
    (name, margin, _), (short_name, short_margin, short_need) = least(rows)
    print(f"least_margin_mv = {margin:.1f}")
    print(f"least_margin_device {name}")
    print(f"least_slack_mv = {short_margin - short_need:.1f}")
    print(f"least_slack_device {short_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
