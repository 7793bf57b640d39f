#!/usr/bin/env python3
"""Master frequency over the filter's centre (kappa) at corners and codes.

Each (corner, code) runs the master bench and the whole chain's ac bench at that
corner and code, then reads the master's figures and the passband's centre.
"""
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
MASTER_DECK = "benches/blocks/master_tb.sp"
AC_DECK = "benches/ac.sp"
LIBRARY = "signoff/lectune.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_low")
CODES = (0, 8, 15)
MASTER_FIGURES = ("f_master_hz", "duty", "out_diff_amp_v", "out_cm_amp_v", "in_diff_amp_v",
                  "vctl_v", "master_off_ua")
NAMED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def figures(text, wanted):
    """The wanted 'name = number' figures of a run's output.

    Raises ValueError when one is missing, given twice, or not a finite number.
    """
    found = {}
    for line in text.splitlines():
        match = NAMED.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}: not a number ({value!r})") from None
        if not math.isfinite(number):
            raise ValueError(f"{name}: not finite ({value})")
        if name in found:
            raise ValueError(f"{name} given twice")
        found[name] = number
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return found


def run(command, log):
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def kappa(corner, code, out, python=sys.executable):
    """One (corner, code): the master's figures, the filter's centre and kappa.

    Raises RuntimeError when a run gives no figure.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = f"{corner}_code{code}"
    master_dir, ac_dir = out / f"master_{name}", out / f"ac_{name}"

    status, text = run([python, "scripts/block_bench.py", MASTER_DECK, "--corner", corner,
                        "--param", f"code={code}", "--out", str(master_dir)],
                       out / f"master_{name}.txt")
    try:
        if status != 0:
            raise ValueError(f"exit status {status}")
        values = figures(text, MASTER_FIGURES)
    except ValueError as error:
        raise RuntimeError(f"{name}: master bench: {error} (see {master_dir}/run.log)") from None

    status, _ = run([python, "scripts/block_bench.py", AC_DECK, "--library", LIBRARY,
                     "--extracted", "--corner", corner, "--param", f"code={code}",
                     "--out", str(ac_dir)], out / f"ac_{name}.txt")
    if status != 0:
        raise RuntimeError(f"{name}: ac bench failed (see {ac_dir}/run.log)")
    status, text = run([python, "scripts/passband.py", "--dir", str(ac_dir)],
                       out / f"passband_{name}.txt")
    try:
        if status != 0:
            raise ValueError(f"exit status {status}")
        centre = figures(text, ("centre_mhz",))["centre_mhz"]
    except ValueError as error:
        raise RuntimeError(f"{name}: passband: {error} (see {ac_dir})") from None
    if centre <= 0:
        raise RuntimeError(f"{name}: centre of {centre} MHz")

    values["f_centre_hz"] = centre * 1e6
    values["kappa"] = values["f_master_hz"] / values["f_centre_hz"]
    return values


def spread(table, codes, reference="tt"):
    """Per code, the lowest and highest kappa against the reference corner's, in percent.

    table maps (corner, code) to a dict holding "kappa".
    """
    result = {}
    for code in codes:
        rows = {corner: values["kappa"] for (corner, row_code), values in table.items()
                if row_code == code}
        if reference not in rows:
            raise ValueError(f"code {code}: no {reference} row")
        typical = rows[reference]
        if not typical > 0:
            raise ValueError(f"code {code}: {reference} kappa of {typical}")
        deviations = [(value / typical - 1) * 100 for value in rows.values()]
        result[code] = (min(deviations), max(deviations))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/master")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice each")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    codes = [int(code) for code in arguments.codes.split(",")]
    jobs = [(corner, code) for code in codes for corner in corners]

    table, failures = {}, []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(kappa, *job, arguments.out) for job in jobs}
        for job in jobs:
            try:
                table[job] = futures[job].result()
            except RuntimeError as error:
                failures.append(str(error))

    print(f"{'corner':11} {'code':>4} {'diff_v':>7} {'cm_v':>7} {'duty':>6} {'vctl_v':>6}"
          f" {'f_master_mhz':>12} {'f_centre_mhz':>12} {'kappa':>7}")
    for job in jobs:
        if job in table:
            values = table[job]
            print(f"{job[0]:11} {job[1]:4d} {values['out_diff_amp_v']:7.4f}"
                  f" {values['out_cm_amp_v']:7.4f} {values['duty']:6.3f} {values['vctl_v']:6.3f}"
                  f" {values['f_master_hz'] / 1e6:12.4f} {values['f_centre_hz'] / 1e6:12.4f}"
                  f" {values['kappa']:7.4f}")
    for failure in failures:
        print(f"failed: {failure}")
    if failures:
        return 1
    if "tt" in corners:
        for code, (low, high) in spread(table, codes).items():
            print(f"kappa_spread_code{code}_pct = {high - low:.3f}"
                  f" ({low:+.3f} to {high:+.3f} against tt)")
    off = [values["master_off_ua"] for values in table.values()]
    print(f"master_off_ua_max = {max(off):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
