#!/usr/bin/env python3
"""Write the stage-node list of a whole-chain deck, named for the core it simulates.

The harness names each stage's floating gate and output as in the schematic
(xtop.xcore.xbp1.fg1p). An extracted core is one flat subcircuit whose nets are
named with underscores (xtop.xcore.xbp1_fg1p). The output is a control-only deck
that sets ``stagenodes``; the bench sources it and drops the empty circuit that
sourcing makes, which costs far less than parsing the whole deck again.
"""
import re
import sys
from pathlib import Path

LIST = re.compile(r"^\s*set\s+stagenodes_schematic\s*=\s*\((.*?)\)", re.DOTALL | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
CORE = re.compile(r"^\s*\.subckt\s+lectune_core\s.*?^\s*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
HIERARCHY = re.compile(r"^\s*x\S*\s.*\s(lectune_gain|lectune_bandpass)\s*$", re.IGNORECASE | re.MULTILINE)
CORE_PREFIX = "xtop.xcore."


def joined(text):
    """Deck text with '+' continuation lines joined to the line before."""
    return re.sub(r"\n\+", " ", text)


def gather(deck_path, depth=0):
    """The deck's text followed by the text of every file it includes, nested includes too."""
    if depth > 4:
        raise ValueError(f"includes nested too deep at {deck_path}")
    deck_path = Path(deck_path)
    text = joined(deck_path.read_text())
    parts = [text]
    for name in INCLUDE.findall(text):
        name = name.strip("\"'")
        path = Path(name) if Path(name).is_absolute() else deck_path.parent / name
        if not path.is_file():
            raise ValueError(f"included file {name} not found")
        parts.append(gather(path, depth + 1))
    return "\n".join(parts)


def core_is_flat(text):
    """True when lectune_core is one flat subcircuit (extracted), False for the schematic."""
    definitions = CORE.findall(text)
    if len(definitions) != 1:
        raise ValueError(f"expected one definition of lectune_core, found {len(definitions)}")
    return not HIERARCHY.search(definitions[0])


def schematic_names(text):
    found = LIST.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'set stagenodes_schematic' list, found {len(found)}")
    names = found[0].split()
    if not names:
        raise ValueError("the stage-node list is empty")
    return names


def flat_name(name):
    if not name.startswith(CORE_PREFIX):
        return name
    return CORE_PREFIX + name[len(CORE_PREFIX):].replace(".", "_")


def control_deck(names):
    return "\n".join(["* stage nodes", ".control", f"set stagenodes = ( {' '.join(names)} )",
                      ".endc", ".end"]) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: stage_nodes.py DECK OUT", file=sys.stderr)
        return 2
    try:
        text = gather(argv[1])
        names = schematic_names(text)
        if core_is_flat(text):
            names = [flat_name(name) for name in names]
        Path(argv[2]).write_text(control_deck(names))
    except (OSError, ValueError) as error:
        print(f"stage_nodes.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
