#!/usr/bin/env python3
"""Merge parallel devices of a flat extracted netlist into one instance with m.

Magic writes every unit of a bank as its own device. Units with the same model, size,
gate, bulk and pair of source and drain nets are one device with m in the schematic,
and ngspice spends most of its time on the device count, so we merge them. Each
merged instance carries the mean diffusion area and perimeter of its units on each
side, so the totals are kept. Capacitors and every other line pass through unchanged.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZE = re.compile(r"^(\w+)=(\S+)$")
MOS_SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def parse_instance(line, number):
    fields = line.split()
    params = OrderedDict()
    nets = []
    for field in fields[1:]:
        match = SIZE.match(field)
        if match:
            params[match.group(1).lower()] = match.group(2)
        elif params:
            raise MergeError(f"line {number}: net after a parameter: {line.strip()}")
        else:
            nets.append(field)
    if len(nets) < 3:
        raise MergeError(f"line {number}: too few nets: {line.strip()}")
    if "m" in params:
        raise MergeError(f"line {number}: already carries m: {line.strip()}")
    return fields[0], nets[:-1], nets[-1], params


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{where}: '{text}' is not a number") from None


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line")
    groups = OrderedDict()
    order = []
    for index, line in enumerate(lines, 1):
        if not line.upper().startswith("X"):
            order.append(("line", line))
            continue
        name, nets, model, params = parse_instance(line, index)
        if "fet" in model:
            if len(nets) != 4:
                raise MergeError(f"line {index}: a transistor with {len(nets)} nets")
            drain, gate, source, bulk = nets
            flipped = source < drain
            pair = (source, drain) if flipped else (drain, source)
            sizes = (params.get("w"), params.get("l"))
            key = ("fet", model, pair, gate, bulk, sizes)
            if flipped:
                params = OrderedDict((MOS_SIDES.get(k, k), v) for k, v in params.items())
        else:
            key = ("other", model, tuple(nets), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "params": [], "model": model, "nets": nets}
            order.append(("group", key))
        groups[key]["params"].append((params, index))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        count = len(group["params"])
        if item[0] == "fet":
            drain, source = item[2]
            nets = [drain, item[3], source, item[4]]
            merged = OrderedDict()
            for name in group["params"][0][0]:
                values = [number(params[name], f"line {index}") for params, index in group["params"]
                          if name in params]
                if len(values) != count:
                    raise MergeError(f"{group['name']}: '{name}' missing on a parallel unit")
                mean = sum(values) / count
                merged[name] = group["params"][0][0][name] if name in ("w", "l") else f"{mean:.6g}"
        else:
            nets = group["nets"]
            merged = group["params"][0][0]
        fields = [group["name"]] + nets + [group["model"]] + [f"{k}={v}" for k, v in merged.items()]
        if count > 1:
            fields.append(f"m={count}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_devices.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        Path(argv[2]).write_text(merge(Path(argv[1]).read_text()))
    except (OSError, MergeError) as error:
        print(f"merge_devices.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
