#!/usr/bin/env python3
"""Turn an ngspice wrnodev snapshot into .nodeset lines inside a copy of a deck."""
import re
import sys

IC_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def nodesets(snapshot_text):
    lines = []
    for raw in snapshot_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise ValueError(f"unparsed snapshot line: {raw!r}")
        node, value = match.groups()
        float(value)
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise ValueError("snapshot holds no node voltages")
    return lines


def seeded_deck(deck_text, seeds):
    out = []
    placed = False
    for line in deck_text.splitlines():
        if not placed and line.strip().lower().startswith(".control"):
            out.extend(seeds)
            placed = True
        out.append(line)
    if not placed:
        raise ValueError("deck has no .control block")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: seed_op.py SNAPSHOT DECK OUT\n")
        return 2
    snapshot, deck, out = argv[1:]
    try:
        with open(snapshot) as handle:
            seeds = nodesets(handle.read())
        with open(deck) as handle:
            text = seeded_deck(handle.read(), seeds)
    except (OSError, ValueError) as error:
        sys.stderr.write(f"seed_op: {error}\n")
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
