#!/usr/bin/env python3
"""Ready and the stage outputs through a code change while running, from step.dat and final.dat."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from settle import MeasureError, read_operating_point, read_transient  # noqa: E402


def crossing(time, values, level, rising, after):
    """First time after 'after' at which the values cross the level the given way."""
    above = values >= level
    for index in range(1, len(values)):
        if time[index] <= after:
            continue
        if above[index] == rising and above[index - 1] != rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def largest_error(transient, final, stages, mask):
    errors = {name: float(np.max(np.abs(transient[name][mask] - final[name]))) for name in stages}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def measure(transient, final, vdd, step_us, window_us, tolerance_mv):
    stages = [name for name in transient if name not in ("time", "ready") and name in final]
    if not stages:
        raise MeasureError("no stage vector appears in both step.dat and final.dat")
    time = transient["time"]
    step = step_us * 1e-6
    if time[-1] < step + window_us * 1e-6:
        raise MeasureError(f"transient ends at {time[-1] * 1e6:.3g} us, before the step plus the window")
    if transient["ready"][time <= step][-1] < vdd / 2:
        raise MeasureError("ready was not high when the code changed")

    fall = crossing(time, transient["ready"], vdd / 2, rising=False, after=step)
    if fall is None:
        raise MeasureError("ready did not fall after the code change")
    rise = crossing(time, transient["ready"], vdd / 2, rising=True, after=fall)
    if rise is None:
        raise MeasureError("ready did not rise again after the code change")

    at_ready, at_ready_node = largest_error(transient, final, stages, time >= rise)
    settled, settled_node = largest_error(transient, final, stages, time >= step + window_us * 1e-6)
    last = max(abs(float(transient[name][-1]) - final[name]) for name in stages)
    if 1e3 * last > tolerance_mv:
        raise MeasureError(f"last sample is {1e3 * last:.3g} mV from the operating point")
    return {
        "ready_fall_ns": (fall - step) * 1e9,
        "ready_again_us": (rise - step) * 1e6,
        "error_at_ready_mv": at_ready * 1e3,
        "settle_error_mv": settled * 1e3,
        "notes": [f"largest error from ready on at {at_ready_node}",
                  f"largest error from the window on at {settled_node}"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ready and stage outputs through a code step")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--step-us", type=float, default=4.0)
    parser.add_argument("--window-us", type=float, default=2.0)
    parser.add_argument("--last-tolerance-mv", type=float, default=5.0)
    arguments = parser.parse_args(argv)
    try:
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("no supply voltage, give --vdd or set SIGNOFF_VDD")
        transient = read_transient(arguments.dir / "step.dat")
        final, _ = read_operating_point(arguments.dir / "final.dat")
        result = measure(transient, final, vdd, arguments.step_us, arguments.window_us,
                         arguments.last_tolerance_mv)
    except (MeasureError, ValueError) as error:
        print(f"code_step.py: error: {error}", file=sys.stderr)
        return 1
    for name in ("ready_fall_ns", "ready_again_us", "error_at_ready_mv", "settle_error_mv"):
        print(f"{name} = {result[name]:.6g}")
    for note in result["notes"]:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
