#!/usr/bin/env python3
"""signoff command bench: the master's frequency over the filter's centre at one corner and code.

Two decks run on the cells that signoff supplies: the ac bench (the whole filter from
power-up, its seeded and checked .op and .ac) for the centre, and the master bench (the
bias block and the master from power-up, the master enabled once the lines settle) for
the master's frequency, amplitudes and disabled supply current. kappa is the ratio of
the two, and its error is taken against the typical value in model/kappa.py.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import block_bench  # noqa: E402
import passband  # noqa: E402
from kappa import KAPPA_TT  # noqa: E402

AC_DECK = ROOT / "benches" / "ac.sp"
MASTER_DECK = ROOT / "benches" / "blocks" / "master_tb.sp"
# the cells that the configuration supplies; a deck's own copies of them are dropped
CELL_FILES = {"lectune_bias.spice", "lectune_master.spice", "lectune_cspfg.spice",
              "lectune_bandpass.spice", "lectune_core.spice", "lectune_gain.spice",
              "lectune_buffer.spice"}
HEADER_PARAMS = re.compile(r"^\s*\.param\s+(vdd|code)\s*=", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
MASTER_FIGURES = ("f_master_hz", "duty", "out_diff_amp_v", "out_cm_amp_v", "master_off_ua")
# ngspice's closing line for a deck run wholly from .control in batch mode
BATCH_END = "Error: incomplete or empty netlist"
FAILURE = re.compile(r"^Error|fatal|[Tt]imestep too small", re.MULTILINE)


class BenchError(Exception):
    pass


def signoff_deck(bench_text, header_text, netlist):
    """A bench deck on signoff's header and cells.

    The header is written in, as signoff writes it into its own benches, so that the
    scripts that follow a deck's includes see the kit's files at the same depth. The
    deck's own copies of the cells and its .params of vdd and code (which the header
    sets) are dropped, and every other include is written in, so that a continued
    transient holds the harness's sources.
    """
    lines = bench_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or not any(line.strip().lower() == ".end" for line in lines):
        raise BenchError("deck has no .end line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and Path(match.group(1).strip("\"'")).name in CELL_FILES:
            continue
        if HEADER_PARAMS.match(line):
            continue
        body.append(line)
    body = block_bench.inlined("\n".join(body)).splitlines()
    return "\n".join([lines[0]] + header_text.splitlines() + [f".include {netlist}"] + body) + "\n"


def run_deck(directory, text):
    """Run one deck as run.sp in its own folder; the printed figures are returned."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "run.sp").write_text(text)
    (directory / ".spiceinit").write_text(block_bench.SPICEINIT)
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / "run.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log.replace(BATCH_END, "")):
        raise BenchError(f"ngspice failed in {directory}; see run.log")
    return block_bench.figures(log)


def kappa_figures(master_hz, centre_hz, code):
    """kappa, and its distance from the typical value in percent, signed and absolute."""
    if code not in KAPPA_TT:
        raise BenchError(f"no typical kappa for code {code}")
    if not (master_hz > 0 and centre_hz > 0 and math.isfinite(master_hz) and math.isfinite(centre_hz)):
        raise BenchError("frequencies must be positive and finite")
    kappa = master_hz / centre_hz
    shift = (kappa / KAPPA_TT[code] - 1) * 100
    return {"kappa": kappa, "kappa_shift_pct": shift, "kappa_error_pct": abs(shift)}


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CODE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"kappa_bench: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    directory = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    code = int(float(os.environ["SIGNOFF_CODE"]))
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        master = run_deck(directory / "master", signoff_deck(MASTER_DECK.read_text(), header, netlist))
        missing = [name for name in MASTER_FIGURES if name not in master]
        if missing:
            raise BenchError(f"the master bench gave no {', '.join(missing)}")
        run_deck(directory / "ac", signoff_deck(AC_DECK.read_text(), header, netlist))
        centre = passband.figures(passband.read_response(directory / "ac" / "response.dat"))["centre_mhz"]
        values = {name: master[name] for name in MASTER_FIGURES}
        values["centre_mhz"] = centre
        values.update(kappa_figures(master["f_master_hz"], centre * 1e6, code))
    except (BenchError, ValueError, OSError) as error:
        print(f"kappa_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
