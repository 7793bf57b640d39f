#!/usr/bin/env python3
"""The ready line of a start-up run whose sequencer was forced into its released state.

Reads settle_NAME.dat for each run and prints ready while the force held, the lowest
ready after it let go, and when ready last rose, after enable. The worst run counts.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from settle import MeasureError, read_transient  # noqa: E402


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at * 1e9:g} ns lies outside the record")
    return float(np.interp(at, time, values))


def last_rising(time, values, level):
    above = values >= level
    for index in range(len(values) - 1, 0, -1):
        if above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def measure(transient, vdd, forced_ns, cleared_ns, en_us):
    time, ready = transient["time"], transient["ready"]
    held = value_at(time, ready, forced_ns[1] * 1e-9)
    window = (time >= cleared_ns[0] * 1e-9) & (time <= cleared_ns[1] * 1e-9)
    if not window.any():
        raise MeasureError("no sample after the force let go")
    cleared = float(ready[window].min())
    rose = last_rising(time, ready, vdd / 2)
    if ready[-1] < vdd / 2:
        rose = None
    return {"held": held, "cleared": cleared,
            "ready_us": None if rose is None else rose * 1e6 - en_us}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--runs", required=True, help="comma-separated run names")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--en-us", type=float, default=0.1)
    parser.add_argument("--forced-ns", default="1,79", help="the force's window, ns")
    parser.add_argument("--cleared-ns", default="85,150", help="window read after the force, ns")
    arguments = parser.parse_args(argv)
    try:
        if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
            raise MeasureError("the supply must be positive")
        forced = [float(text) for text in arguments.forced_ns.split(",")]
        cleared = [float(text) for text in arguments.cleared_ns.split(",")]
        if len(forced) != 2 or len(cleared) != 2 or cleared[0] <= forced[1]:
            raise MeasureError("windows are two numbers each, the second after the first")
        results = [measure(read_transient(arguments.dir / f"settle_{name}.dat"), arguments.vdd,
                           forced, cleared, arguments.en_us)
                   for name in arguments.runs.split(",")]
    except (MeasureError, ValueError) as error:
        print(f"wake.py: error: {error}", file=sys.stderr)
        return 1
    print(f"wake_forced_ready_v = {min(result['held'] for result in results):.6g}")
    print(f"wake_cleared_ready_v = {max(result['cleared'] for result in results):.6g}")
    if any(result["ready_us"] is None for result in results):
        print("note: ready was low at the end of a run")
        return 1
    print(f"wake_ready_us = {max(result['ready_us'] for result in results):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
