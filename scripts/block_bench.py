#!/usr/bin/env python3
"""Run a block bench at one of the project's corners, outside signoff.

The deck carries no model line. We prepend the kit's model files for the corner,
its temperature and supply, and a mismatch seed where one is asked for, write the
deck's own includes into it as signoff does, then run ngspice in the run folder with
the kit's compatibility mode and print the lines of the form 'name = number'.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# process, supply, temperature, passives: the five of the signoff configuration, then
# the crossings that are run outside CI
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_hot": ("ss", 1.62, 85, "high"),
    "ff_cold": ("ff", 1.98, -40, "low"),
    "ff_hot": ("ff", 1.98, 85, "low"),
    "ff_hot_low": ("ff", 1.62, 85, "low"),
    "ss_cold_caplow": ("ss", 1.62, -40, "low"),
    "ff_hot_caphigh": ("ff", 1.98, 85, "high"),
}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) += +([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# the kit's BSIM mode for multi-finger devices (nf), which signoff sets in every run folder
SPICEINIT = "set ngbehavior=hsa\n"


def header(corner, seed=None):
    process, _, temp, passives = CORNERS[corner]
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[passives]
    mismatch = 1 if seed is not None else 0
    lines = [
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{passives}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{passives}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {temp}")
    return lines


def library_files(config_path, extracted=False):
    """Files of the leaf cells that signoff would supply, from its configuration.

    With extracted, a cell that names an extracted netlist takes it in place of its schematic.
    """
    config = tomllib.loads(Path(config_path).read_text())
    library = config.get("library", {})
    cells = library.get("cells")
    if not cells:
        raise ValueError(f"{config_path}: no [library] cells")
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    files = []
    for name in cells:
        pattern = own.get(name, {}).get("schematic", library.get("schematic"))
        if extracted and own.get(name, {}).get("extracted"):
            pattern = own[name]["extracted"]
        if not pattern:
            raise ValueError(f"{config_path}: no schematic for {name}")
        for entry in pattern if isinstance(pattern, list) else [pattern]:
            path = REPO / entry.format(cell=name)
            if not path.is_file():
                raise ValueError(f"{path} is missing (build it first)")
            files.append(path)
    return files


def inlined(deck_text, depth=0):
    """The deck with each of its own .include lines replaced by the file's text.

    A continued transient (seed_op.py --continue) holds only the sources that the deck
    itself holds, so the harness's supply and enable must be part of it.
    """
    if depth > 4:
        raise ValueError("includes nested too deep")
    lines = []
    for line in deck_text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1).strip("\"'"))
        if not path.is_file():
            raise ValueError(f"included file {path} not found")
        lines.extend(inlined(path.read_text(), depth + 1).splitlines())
    return "\n".join(lines) + "\n"


def corner_deck(deck_text, corner, seed=None, params=(), includes=()):
    """The deck with the corner's header after its title and its own vdd and params replaced."""
    lines = deck_text.replace("$ROOT", str(REPO)).splitlines()
    lines = lines[:1] + inlined("\n".join(lines[1:])).splitlines()
    if not lines or not any(line.strip().lower() == ".end" for line in lines):
        raise ValueError("deck has no .end line")
    body = []
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".lib ") or stripped.startswith(".temp "):
            continue
        body.append(line)
    extra = [f".param {name}={value}" for name, value in params]
    # our .params come after the deck's own, so they win
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    control = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"), end)
    body = body[:control] + [f".param vdd={CORNERS[corner][1]}"] + extra + body[control:]
    cells = [f".include {path}" for path in includes]
    return "\n".join(lines[:1] + header(corner, seed) + cells + body) + "\n"


def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--library", metavar="CONFIG",
                        help="include the leaf cells of this signoff configuration (whole-chain decks)")
    parser.add_argument("--extracted", action="store_true",
                        help="with --library, take each cell's extracted netlist where it names one")
    args = parser.parse_args(argv[1:])

    params = []
    for assignment in args.param:
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", assignment)
        if not match:
            parser.error(f"--param wants NAME=VALUE, got {assignment!r}")
        params.append(match.groups())

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    deck = Path(args.deck).read_text()
    run = out / "run.sp"
    includes = library_files(args.library, args.extracted) if args.library else ()
    run.write_text(corner_deck(deck, args.corner, args.seed, params, includes))
    (out / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, ROOT=str(REPO))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.MULTILINE):
        print(f"ngspice failed in {out}; see run.log", file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
