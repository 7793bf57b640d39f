#!/usr/bin/env python3
"""Per-device noise at one frequency, referred to the input, from an ngspice noise plot.

The noise bench writes its noise1 plot as an ASCII raw file (noise_contrib.raw). Each
device's total output density is a vector of its own; its parts (a MOSFET's .id,
.1overf ..., a resistor's _thermal ...) are left out, so nothing is counted twice.
A device's input-referred density is its output density times
inoise_spectrum / onoise_spectrum, and its share is of the total input noise power.
A MOSFET's channel thermal part (.id) and flicker part (.1overf) are listed beside it,
and the shares are also summed by block (the first --depth parts of the instance path).
"""

import argparse
import math
import sys
from pathlib import Path


class RawError(Exception):
    pass


def read_raw(path):
    """Names and the values of the first point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} not found")
    lines = path.read_text().splitlines()
    count = None
    variables_at = values_at = None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            try:
                count = int(line.split(":", 1)[1])
            except ValueError:
                raise RawError(f"{path}:{index + 1}: unreadable variable count") from None
        elif line.startswith("Flags:") and "real" not in line:
            raise RawError(f"{path}:{index + 1}: not a real plot")
        elif line.startswith("Variables:"):
            variables_at = index + 1
        elif line.startswith("Values:"):
            values_at = index + 1
            break
    if count is None or variables_at is None or values_at is None:
        raise RawError(f"{path}: not an ASCII raw file (no variable count, variables or values)")
    if count < 1:
        raise RawError(f"{path}: no variables")

    names = []
    for offset in range(count):
        fields = lines[variables_at + offset].split() if variables_at + offset < values_at else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise RawError(f"{path}:{variables_at + offset + 1}: expected variable {offset}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated variable name")

    # the first point: an index and the first value on one line, then one value a line
    text = lines[values_at:values_at + count]
    if len(text) < count:
        raise RawError(f"{path}: fewer values than variables")
    first = text[0].split()
    if len(first) != 2 or first[0] != "0":
        raise RawError(f"{path}:{values_at + 1}: expected point 0")
    fields = [first[1]] + [line.strip() for line in text[1:]]
    values = []
    for offset, field in enumerate(fields):
        try:
            value = float(field)
        except ValueError:
            raise RawError(f"{path}:{values_at + offset + 1}: unreadable number") from None
        if not math.isfinite(value) or value < 0 and offset > 0:
            raise RawError(f"{path}:{values_at + offset + 1}: value out of range")
        values.append(value)
    return dict(zip(names, values))


def device_totals(vectors):
    """Output density of each device, keyed by its instance path."""
    names = set(vectors)
    totals = {}
    for name, value in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        # a part is another vector's name followed by '.' or '_' and a suffix
        is_part = any(name[:cut] in names and name[:cut] != "onoise"
                      for cut, letter in enumerate(name) if letter in "._")
        if is_part:
            continue
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):]
        elif name.startswith("onoise_"):
            path = name[len("onoise_"):]
        else:
            path = name[len("onoise."):]
        totals[path] = value
    return totals


def device_parts(vectors, path, part):
    """Output density of one part of a device, or None where the device has no such part."""
    for name in (f"onoise.m.{path}.{part}", f"onoise.{path}.{part}"):
        if name in vectors:
            return vectors[name]
    return None


def block_shares(rows, depth):
    """Input noise power share of each block, keyed by the first depth parts of the path."""
    if depth < 1:
        raise RawError("block depth must be at least 1")
    shares = {}
    for path, _, part in rows:
        block = ".".join(path.split(".")[:depth])
        shares[block] = shares.get(block, 0.0) + part
    return sorted(shares.items(), key=lambda item: (-item[1], item[0]))


def contributions(vectors, prefix):
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise RawError(f"no vector {needed}")
    output = vectors["onoise_spectrum"]
    if output <= 0:
        raise RawError("total output noise is zero")
    to_input = vectors["inoise_spectrum"] / output
    totals = device_totals(vectors)
    if not totals:
        raise RawError("no device noise vectors")
    total_power = vectors["inoise_spectrum"] ** 2
    rows = []
    for path, value in totals.items():
        if path.startswith(prefix):
            density = value * to_input
            rows.append((path, density, density ** 2 / total_power))
    if not rows:
        raise RawError(f"no device under '{prefix}'")
    rows.sort(key=lambda row: (-row[1], row[0]))
    return vectors["inoise_spectrum"], rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", type=Path)
    parser.add_argument("--prefix", default="", help="instance path of the devices to list")
    parser.add_argument("--top", type=int, default=25, help="devices listed (default 25)")
    parser.add_argument("--depth", type=int, default=3,
                        help="instance path parts that name a block (default 3: xtop.xcore.xbp1)")
    arguments = parser.parse_args(argv)
    try:
        vectors = read_raw(arguments.raw)
        total, rows = contributions(vectors, arguments.prefix.lower())
        blocks = block_shares(rows, arguments.depth)
    except RawError as error:
        print(f"noise_contrib.py: error: {error}", file=sys.stderr)
        return 1
    frequency = vectors.get("frequency")
    if frequency is not None:
        print(f"frequency_mhz = {frequency / 1e6:.6g}")
    print(f"input_nv_rthz = {total * 1e9:.6g}")
    share = sum(row[2] for row in rows)
    print(f"share_of_{arguments.prefix or 'all'} = {100 * share:.4g} %")
    print(f"{'block':<64} {'share %':>8}")
    rest = 0.0
    for block, part in blocks:
        if part >= 0.001:
            print(f"{block:<64} {100 * part:8.3g}")
        else:
            rest += part
    print(f"{'every other block, each under 0.1 %':<64} {100 * rest:8.3g}")
    to_input = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
    print(f"{'device':<64} {'nV/rtHz in':>11} {'share %':>8} {'thermal':>8} {'flicker':>8}")
    for path, density, part in rows[:arguments.top]:
        columns = []
        for kind in ("id", "1overf"):
            value = device_parts(vectors, path, kind)
            columns.append("-" if value is None else f"{value * to_input * 1e9:.4g}")
        print(f"{path:<64} {density * 1e9:11.4g} {100 * part:8.3g} {columns[0]:>8} {columns[1]:>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
