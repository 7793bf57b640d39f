#!/usr/bin/env python3
"""Trim DAC figures from bias bench runs: a row for each corner run, then the mismatch samples' worst deviation from their nominal run."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")
COLUMNS = (
    ("trim_default_err_pct", "default error %"),
    ("trim_low", "low"),
    ("trim_high", "high"),
    ("trim_step_min_pct", "step min %"),
    ("trim_step_max_pct", "step max %"),
    ("trim_branch_ua", "branch uA"),
)


class TableError(Exception):
    pass


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name, _ in COLUMNS if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def worst_deviation(nominal, samples):
    """For each figure, the sample value furthest from nominal and its signed distance."""
    if not samples:
        raise TableError("no samples")
    worst = {}
    for name, _ in COLUMNS:
        label, value = max(samples.items(), key=lambda item: abs(item[1][name] - nominal[name]))
        worst[name] = (value[name] - nominal[name], label)
    return worst


def label(path):
    return Path(path).stem


def table(runs, nominal_path=None, sample_paths=()):
    lines = ["| run | " + " | ".join(title for _, title in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for path in runs:
        figures = read_figures(path)
        lines.append(f"| {label(path)} | " + " | ".join(f"{figures[name]:.3g}" for name, _ in COLUMNS) + " |")
    if sample_paths:
        if nominal_path is None:
            raise TableError("samples need a nominal run")
        nominal = read_figures(nominal_path)
        samples = {label(path): read_figures(path) for path in sample_paths}
        worst = worst_deviation(nominal, samples)
        lines.append("")
        lines.append(f"worst deviation over {len(samples)} mismatch samples from {label(nominal_path)}:")
        for name, title in COLUMNS:
            delta, where = worst[name]
            lines.append(f"  {title}: {delta:+.3g} ({where})")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="figure files of the corner runs")
    parser.add_argument("--nominal", help="figure file that the samples are compared with")
    parser.add_argument("--samples", nargs="*", default=[], help="figure files of the mismatch samples")
    args = parser.parse_args(argv[1:])
    try:
        print(table(args.runs, args.nominal, args.samples))
    except TableError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
