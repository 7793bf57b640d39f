#!/usr/bin/env python3
"""Whole-chain response at the typical corner for one code, as a PNG."""
import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import passband  # noqa: E402


read_response = passband.read_response

LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff",
                      "lectune.limits.toml")
ROW_LINE = re.compile(r"^row (\w+), ")


def limit_codes(path):
    """The codes at which each row of the limits file is judged; None for every code."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    codes = {}
    for row in limits.get("spec", []):
        code = row.get("at", {}).get("code")
        codes[row["name"]] = None if code is None else set(code if isinstance(code, list) else [code])
    return codes


def rows_for_code(text, code, codes):
    """signoff's lines with the verdicts of rows judged at other codes left out.

    The figures line stays whole. A row line of a row that the limits file does not
    name is an error, so no verdict is dropped unread.
    """
    kept, left_out = [], []
    for line in text.splitlines(keepends=True):
        match = ROW_LINE.match(line)
        if match:
            name = match.group(1)
            if name not in codes:
                raise ValueError(f"row {name} is not in the limits file")
            if codes[name] is not None and code not in codes[name]:
                left_out.append(name)
                continue
        kept.append(line)
    if left_out:
        kept.append(f"note: {', '.join(left_out)} judged at other codes, figures above\n")
    return "".join(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 15:
        sys.stderr.write(f"response: code {args.code} is outside 0 to 15\n")
        return 2

    command = ["signoff", "sim", "signoff/lectune.toml", "ac", "--corner", "tt", "--at", f"code={args.code}",
               "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(rows_for_code(result.stdout, args.code, limit_codes(LIMITS)))
    # signoff sim exits 1 when a row misses at this code (code 8 is no end code); the run
    # itself is judged below by its own figures and response file, which must be there
    if result.returncode not in (0, 1):
        sys.stderr.write(result.stderr)
        return 1
    sys.stderr.write(result.stderr)

    # signoff names the folder after the code as given or as a float (tt_code_8.0)
    runs = [path for path in glob.glob(f"build/signoff/lectune.sim.ac/spec/ac/tt_code_{args.code}*/")
            if re.fullmatch(rf"tt_code_{args.code}(\.0)?", os.path.basename(path.rstrip("/")))]
    if len(runs) != 1:
        sys.stderr.write("response: run folder not found\n")
        return 1
    run = runs[0]
    # the centre and peak come from the run's own response file, read as the ac bench's
    # post script reads it
    rows = read_response(os.path.join(run, "response.dat"))
    try:
        figures = passband.figures(rows)
    except ValueError as error:
        sys.stderr.write(f"response: {error}\n")
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centre = figures["centre_mhz"]
    peak = figures["peak_gain_db"]
    out = args.out or f"build/response_code{args.code}.png"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx([f / 1e6 for f, _ in rows], [g for _, g in rows])
    axes.axvline(centre, linestyle=":", color="grey")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"lectune, tt, code {args.code}: centre {centre:.1f} MHz, peak {peak:.1f} dB")
    axes.set_ylim(peak - 50, peak + 5)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"centre_mhz = {centre:.2f}")
    print(f"peak_gain_db = {peak:.2f}")
    print(f"plot: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
