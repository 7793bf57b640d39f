#!/usr/bin/env python3
"""Turn an ngspice wrnodev snapshot into .nodeset lines inside a copy of a deck.

--param NAME=VALUE sets every '.param NAME=...' line of the copy, for a bench that runs
its circuit again at another parameter value.

--continue writes .ic lines instead, and takes every independent source's transient
waveform out, so that each holds its DC value (the settled one, in the bench harness).
A transient of that copy with uic goes on from the snapshot, and can take long steps
once the sequencer's flip-flops no longer switch. --keep NAME leaves one source's
waveform in, for a tone that the bench sets with alter, and --nodesets adds the
.nodeset lines too, so that an .op after that transient starts from the snapshot.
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


def initial_conditions(snapshot_text):
    return [line.replace(".nodeset", ".ic", 1) for line in nodesets(snapshot_text)]


WAVEFORM = re.compile(r"\b(pwl|pulse|sin|exp|sffm|am)\s*\(", re.IGNORECASE)


def without_waveform(line):
    """An independent source's line with its transient functions taken out."""
    while True:
        match = WAVEFORM.search(line)
        if not match:
            break
        end = match.end()
        depth = 1
        while depth:
            if end >= len(line):
                raise ValueError(f"unbalanced parentheses in source line: {line!r}")
            depth += {"(": 1, ")": -1}.get(line[end], 0)
            end += 1
        line = (line[:match.start()] + line[end:]).rstrip()
    if len(line.split()) < 4:
        # a source given by its waveform alone holds zero
        line += " dc 0"
    return line


def held_sources(deck_text, keep=()):
    """The deck with '+' continuations joined and every top-level V and I source held at DC,
    except those named in keep."""
    keep = {name.lower() for name in keep}
    lines = re.sub(r"\n\+", " ", deck_text).splitlines()
    depth = 0
    control = False
    for index, line in enumerate(lines):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and index > 0 and word[:1] in ("v", "i") and word not in keep:
            lines[index] = without_waveform(line)
    return "\n".join(lines) + "\n"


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
    carry_on = arguments[:1] == ["--continue"]
    if carry_on:
        arguments = arguments[1:]
    kept = []
    with_nodesets = False
    while carry_on and arguments[:1] in (["--keep"], ["--nodesets"]):
        if arguments[0] == "--nodesets":
            with_nodesets = True
            arguments = arguments[1:]
        elif len(arguments) >= 2:
            kept.append(arguments[1])
            arguments = arguments[2:]
        else:
            break
    while arguments[:1] == ["--param"]:
        if len(arguments) < 2:
            break
        assignments.append(arguments[1])
        arguments = arguments[2:]
    if len(arguments) != 3:
        sys.stderr.write("usage: seed_op.py [--continue [--keep SOURCE ...] [--nodesets]] [--param NAME=VALUE ...] "
                         "SNAPSHOT DECK OUT\n")
        return 2
    snapshot, deck, out = arguments
    try:
        with open(snapshot) as handle:
            snapshot_text = handle.read()
        seeds = initial_conditions(snapshot_text) if carry_on else nodesets(snapshot_text)
        if with_nodesets:
            seeds += nodesets(snapshot_text)
        with open(deck) as handle:
            deck_text = handle.read()
        for assignment in assignments:
            deck_text = set_param(deck_text, assignment)
        if carry_on:
            missing = [name for name in kept
                       if not re.search(rf"^{re.escape(name)}\s", deck_text, re.IGNORECASE | re.MULTILINE)]
            if missing:
                raise ValueError(f"--keep names no source of the deck: {', '.join(missing)}")
            deck_text = held_sources(deck_text, kept)
        text = seeded_deck(deck_text, seeds)
    except (OSError, ValueError) as error:
        sys.stderr.write(f"seed_op: {error}\n")
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
