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
    lines = deck_text.splitlines()
    if not lines or not any(line.strip().lower() == ".end" for line in lines):
        raise ValueError("deck has no .end line")
    # the first line of a deck is its title, so the seeds go right after it
    return "\n".join(lines[:1] + seeds + lines[1:]) + "\n"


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
