#!/usr/bin/env python3
"""Gain and THD of a tone transient written by ngspice wrdata, taken over whole periods."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SAMPLES_PER_PERIOD = 256
TONE_LINE = re.compile(r"^\s*tone_mhz\s*=\s*(.*?)\s*$")


class MeasureError(Exception):
    pass


# input files

def vector_name(text):
    name = text.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of columns.

    The first line names the columns and every further line holds one number
    per column, separated by blanks. The first column must be time.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: no header line")

    names = [vector_name(text) for text in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', expected time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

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
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def tone_frequency(path):
    """Tone frequency in Hz from the line tone_mhz = <number> that the deck prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    values = set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = TONE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable tone_mhz '{match.group(1)}'") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: tone_mhz must be positive")
        values.add(value)
    if not values:
        raise MeasureError(f"{path}: no line 'tone_mhz = <number>'")
    if len(values) > 1:
        listed = ", ".join(f"{value:g}" for value in sorted(values))
        raise MeasureError(f"{path}: tone_mhz is given differently ({listed})")
    return values.pop() * 1e6


# signal processing

def resample(time, values, grid):
    """Cubic Hermite interpolation with slopes from the neighbouring samples.

    Linear interpolation of the uneven ngspice time step leaves distortion of
    the order of 0.1 % at 50 samples a period, which would show up as THD.
    """
    slopes = np.gradient(values, time, edge_order=2) if len(time) > 2 else np.gradient(values, time)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    s = (grid - time[index]) / step
    return ((2 * s**3 - 3 * s**2 + 1) * values[index]
            + (s**3 - 2 * s**2 + s) * step * slopes[index]
            + (-2 * s**3 + 3 * s**2) * values[index + 1]
            + (s**3 - s**2) * step * slopes[index + 1])


def harmonics(time, values, frequency, periods, count):
    """Complex amplitudes of harmonics 1..count over the last whole periods of the record."""
    if periods < 1 or count < 1:
        raise MeasureError("periods and harmonics must be at least 1")
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        held = (time[-1] - time[0]) / period
        raise MeasureError(f"record holds {held:.2f} periods of the tone, {periods} needed")

    samples_per_period = max(SAMPLES_PER_PERIOD, 8 * count)
    index = np.arange(periods * samples_per_period)
    grid = np.clip(start + index * period / samples_per_period, time[0], time[-1])
    samples = resample(time, values, grid)
    phase = 2 * np.pi * index / samples_per_period
    return np.array([2 * np.mean(samples * np.exp(-1j * order * phase))
                     for order in range(1, count + 1)])


def figures(time, vin, vout, frequency, periods, count):
    source = harmonics(time, vin, frequency, periods, 1)[0]
    response = harmonics(time, vout, frequency, periods, count)
    fundamental = abs(response[0])
    if abs(source) < 1e-9:
        raise MeasureError("input holds no tone at the given frequency")
    if fundamental < 1e-12:
        raise MeasureError("output holds no tone at the given frequency, THD is undefined")
    return {
        "gain_db": 20 * math.log10(fundamental / abs(source)),
        "thd_pct": 100 * math.sqrt(float(np.sum(np.abs(response[1:]) ** 2))) / fundamental,
        "out_vpp_mv": 2e3 * fundamental,
        "in_vpp_mv": 2e3 * abs(source),
    }


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="gain and THD of a tone transient")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run directory (default: $SIGNOFF_DIR)")
    parser.add_argument("--data", default="tone.dat")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--input", default="vin")
    parser.add_argument("--output", default="vout")
    parser.add_argument("--periods", type=int, default=20)
    parser.add_argument("--harmonics", type=int, default=9)
    arguments = parser.parse_args(argv)

    try:
        directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no run directory, give --dir or set SIGNOFF_DIR")
        if arguments.periods < 1:
            raise MeasureError("--periods must be at least 1")
        if arguments.harmonics < 2:
            raise MeasureError("--harmonics must be at least 2")
        directory = Path(directory)

        frequency = tone_frequency(directory / arguments.log)
        columns = read_wrdata(directory / arguments.data)
        for name in (arguments.input, arguments.output):
            if vector_name(name) not in columns:
                raise MeasureError(f"{directory / arguments.data}: no column '{name}'")
        result = figures(columns["time"], columns[vector_name(arguments.input)],
                         columns[vector_name(arguments.output)], frequency,
                         arguments.periods, arguments.harmonics)
    except MeasureError as error:
        print(f"fourier.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
