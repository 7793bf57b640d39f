#!/usr/bin/env python3
"""Frequency, duty cycle and amplitudes of the master from its bench's master.dat.

The frequency comes from the comparator's rising edges: the last CYCLES whole cycles
of the run, all of which must lie after the settling time.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("osc", "outp", "outn", "inp", "inn", "vctl")

# a period this far from the mean means a missed or doubled edge
PERIOD_TOLERANCE = 0.2


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header with time first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: garbled row")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linear between points."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def half_swing(values):
    return (float(np.max(values)) - float(np.min(values))) / 2


def measure(waves, settle_s, cycles):
    """Figures over the last `cycles` whole comparator cycles; raises ValueError when they cannot be had."""
    if cycles < 2:
        raise ValueError("at least two cycles are needed")
    for name in COLUMNS:
        if name not in waves:
            raise ValueError(f"no column {name}")
    time = waves["time"]
    osc = waves["osc"]
    late = time >= settle_s
    if np.count_nonzero(late) < 10:
        raise ValueError("the run ends before the settling time")
    low, high = float(np.min(osc[late])), float(np.max(osc[late]))
    if high - low < 0.5:
        raise ValueError(f"osc swings only {high - low:.3g} V after settling")
    level = (low + high) / 2

    rises = crossings(time, osc, level, rising=True)
    rises = rises[rises >= settle_s]
    if len(rises) < cycles + 1:
        raise ValueError(f"{max(len(rises) - 1, 0)} whole cycles after settling, {cycles} needed")
    edges = rises[-(cycles + 1):]
    periods = np.diff(edges)
    mean_period = (edges[-1] - edges[0]) / cycles
    if np.any(np.abs(periods / mean_period - 1) > PERIOD_TOLERANCE):
        raise ValueError("irregular periods: an edge is missing or doubled")

    falls = crossings(time, osc, level, rising=False)
    high_time = 0.0
    for start, end in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the cycle at {start:.4g} s")
        high_time += inside[0] - start

    window = (time >= edges[0]) & (time <= edges[-1])
    outp, outn = waves["outp"][window], waves["outn"][window]
    inp, inn = waves["inp"][window], waves["inn"][window]
    difference = outp - outn
    half = len(difference) // 2
    first, second = half_swing(difference[:half]), half_swing(difference[half:])
    return {
        "f_master_hz": cycles / (edges[-1] - edges[0]),
        "duty": high_time / (edges[-1] - edges[0]),
        "out_diff_amp_v": half_swing(difference),
        "out_cm_amp_v": half_swing((outp + outn) / 2),
        "in_diff_amp_v": half_swing(inp - inn),
        "in_cm_amp_v": half_swing((inp + inn) / 2),
        "amp_drift_pct": (second / first - 1) * 100 if first > 0 else math.nan,
        "vctl_v": float(np.mean(waves["vctl"][window])),
        "window_start_us": edges[0] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="run folder holding master.dat")
    parser.add_argument("--file", default="master.dat")
    parser.add_argument("--settle-us", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=128)
    arguments = parser.parse_args(argv)
    try:
        waves = read_waveforms(Path(arguments.dir) / arguments.file)
        values = measure(waves, arguments.settle_us * 1e-6, arguments.cycles)
    except ValueError as error:
        print(f"oscillation: {error}", file=sys.stderr)
        print("note: no master figure")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
