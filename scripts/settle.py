#!/usr/bin/env python3
"""Settling of every stage output after enable, from settle.dat and final.dat (wrdata after the op).

With --runs A,B it reads settle_A.dat and final_A.dat, then B's, and reports the worst run.
With --continued each transient comes in two parts, settle_A.dat from power-up and
settle_A_continued.dat, a transient whose time starts again at zero where the first ended.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# input files

def vector_name(text):
    name = text.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Header of vector names and rows of numbers, as wrdata writes with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: no header line")

    names = [vector_name(text) for text in lines[0].split()]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return names, np.array(rows)


def read_transient(path):
    names, data = read_table(path)
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', expected time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    if "ready" not in names:
        raise MeasureError(f"{path}: no column 'ready'")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def joined(first, second):
    """Two parts of one transient as one, the second's time moved on by the first's end."""
    if list(first) != list(second):
        raise MeasureError("the continued transient holds other vectors than the first part")
    start = first["time"][-1]
    keep = second["time"] > 0
    if not np.any(keep):
        raise MeasureError("the continued transient has no sample after its start")
    return {name: np.concatenate([first[name], second[name][keep] + (start if name == "time" else 0)])
            for name in first}


def read_operating_point(path):
    names, data = read_table(path)
    if len(data) != 1:
        raise MeasureError(f"{path}: {len(data)} rows, expected the one row of an op")

    # The op's scale vector comes first and may repeat a requested vector.
    values = {}
    for name, value in zip(names, data[0]):
        if name in values and values[name] != value:
            raise MeasureError(f"{path}: '{name}' appears twice with different values")
        values[name] = float(value)
    return values, names[0]


# measurement

def rising_crossing(time, values, level):
    above = values >= level
    for index in range(1, len(values)):
        if above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def measure(transient, final, vdd, en_us, window_us, ready_by_us, tolerance_mv):
    """Figures and notes for one start-up run. Circuit failures give the rail figure, not an error."""
    stages = [name for name in transient if name not in ("time", "ready") and name in final]
    if not stages:
        raise MeasureError("no stage vector appears in both settle.dat and final.dat")

    time = transient["time"]
    start = (en_us + window_us) * 1e-6
    if time[-1] < start:
        raise MeasureError(f"transient ends at {time[-1] * 1e6:.3g} us, "
                           f"before enable plus the window ({en_us + window_us:g} us)")
    late = time >= start
    settle_error = max(float(np.max(np.abs(transient[name][late] - final[name]))) for name in stages)
    last_offset = max(abs(float(transient[name][-1]) - final[name]) for name in stages)

    crossing = rising_crossing(time, transient["ready"], vdd / 2)
    ready_us = None if crossing is None else crossing * 1e6 - en_us

    notes = []
    failed = False
    if 1e3 * last_offset > tolerance_mv:
        failed = True
        notes.append(f"last sample is {1e3 * last_offset:.3g} mV from the operating point, "
                     f"above the {tolerance_mv:g} mV tolerance")
    if ready_us is None:
        failed = True
        notes.append("ready never rose")
    elif ready_us > ready_by_us:
        failed = True
        notes.append(f"ready rose {ready_us:.3g} us after enable, later than {ready_by_us:g} us")
    if failed:
        notes.append(f"final level not established, so the settle error is the rail "
                     f"(measured {1e3 * settle_error:.3g} mV)")
        settle_error = vdd

    return {
        "settle_error_mv": 1e3 * settle_error,
        "last_offset_mv": 1e3 * last_offset,
        "ready_us": ready_us,
        "stages": stages,
        "notes": notes,
    }


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="settling of every stage output after enable")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run directory (default: $SIGNOFF_DIR)")
    parser.add_argument("--en-us", type=float, default=0.2)
    parser.add_argument("--window-us", type=float, default=2.0)
    parser.add_argument("--ready-by-us", type=float, default=0.8)
    parser.add_argument("--last-tolerance-mv", type=float, default=5.0)
    parser.add_argument("--vdd", default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--continued", action="store_true",
                        help="each transient goes on in settle_NAME_continued.dat")
    parser.add_argument("--runs", default="",
                        help="comma-separated run names: settle_NAME.dat and final_NAME.dat for "
                             "each, the worst of them reported (default: settle.dat and final.dat)")
    arguments = parser.parse_args(argv)

    try:
        directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no run directory, give --dir or set SIGNOFF_DIR")
        supply = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if supply is None:
            raise MeasureError("no supply voltage, give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(supply)
        except ValueError:
            raise MeasureError(f"supply '{supply}' is not a number") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise MeasureError("the supply must be positive")
        for name in ("en_us", "window_us", "ready_by_us", "last_tolerance_mv"):
            value = getattr(arguments, name)
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"--{name.replace('_', '-')} must be zero or positive")

        directory = Path(directory)
        names = [name.strip() for name in arguments.runs.split(",")] if arguments.runs else [""]
        if any(not name for name in names) and names != [""]:
            raise MeasureError("--runs holds an empty name")
        if len(set(names)) != len(names):
            raise MeasureError("--runs names a run twice")
        results = {}
        for name in names:
            suffix = f"_{name}" if name else ""
            transient = read_transient(directory / f"settle{suffix}.dat")
            if arguments.continued:
                transient = joined(transient,
                                   read_transient(directory / f"settle{suffix}_continued.dat"))
            final, scale = read_operating_point(directory / f"final{suffix}.dat")
            results[name] = measure(transient, final, vdd, arguments.en_us, arguments.window_us,
                                    arguments.ready_by_us, arguments.last_tolerance_mv)
            unmatched = [node for node in transient
                         if node not in ("time", "ready") and node not in final]
            unmatched += [node for node in final
                          if node not in transient and node not in ("ready", scale)]
            if unmatched:
                print(f"settle.py: warning: {name or 'run'}: not in both files, left out: "
                      f"{', '.join(unmatched)}", file=sys.stderr)
    except MeasureError as error:
        print(f"settle.py: error: {error}", file=sys.stderr)
        return 1

    # the worst run gives the figures; a run whose ready never rose makes ready_us absent
    worst = max(result["settle_error_mv"] for result in results.values())
    last = max(result["last_offset_mv"] for result in results.values())
    ready = [result["ready_us"] for result in results.values()]
    print(f"settle_error_mv = {worst:.6g}")
    print(f"last_offset_mv = {last:.6g}")
    if all(value is not None for value in ready):
        print(f"ready_us = {max(ready):.6g}")
    for name, result in results.items():
        if name:
            print(f"settle_error_{name}_mv = {result['settle_error_mv']:.6g}")
    for name, result in results.items():
        for note in result["notes"]:
            print(f"note: {name + ': ' if name else ''}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
