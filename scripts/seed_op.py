#!/usr/bin/env python3
"""Turn an ngspice wrnodev snapshot into .nodeset lines inside a copy of a deck.

--param NAME=VALUE sets every '.param NAME=...' line of the copy, for a bench that runs
its circuit again at another parameter value.
"""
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


def set_param(deck_text, assignment):
    """Give every single-assignment '.param NAME=VALUE' line of the deck a new value."""
    match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", assignment)
    if not match:
        raise ValueError(f"--param wants NAME=VALUE, got {assignment!r}")
    name, value = match.groups()
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE)
    lines = deck_text.splitlines()
    hits = 0
    for index, line in enumerate(lines):
        if pattern.match(line.strip()):
            lines[index] = f".param {name}={value}"
            hits += 1
    if not hits:
        raise ValueError(f"deck has no line '.param {name}=...'")
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = list(argv[1:])
    assignments = []
    while arguments[:1] == ["--param"]:
        if len(arguments) < 2:
            break
        assignments.append(arguments[1])
        arguments = arguments[2:]
    if len(arguments) != 3:
        sys.stderr.write("usage: seed_op.py [--param NAME=VALUE ...] SNAPSHOT DECK OUT\n")
        return 2
    snapshot, deck, out = arguments
    try:
        with open(snapshot) as handle:
            seeds = nodesets(handle.read())
        with open(deck) as handle:
            deck_text = handle.read()
        for assignment in assignments:
            deck_text = set_param(deck_text, assignment)
        text = seeded_deck(deck_text, seeds)
    except (OSError, ValueError) as error:
        sys.stderr.write(f"seed_op: {error}\n")
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
