#!/usr/bin/env python3
"""Copy a bench's run deck with its control block replaced by a bare .op, for the R8 check.

The copy keeps the circuit and every source's DC value but no .nodeset, so the .op starts
from ngspice's own guess. Its control block prints the resets and ready at that .op in the
same 'name = value' form as the seeded bench (op_rst1_v ...), under unseeded_ names.
"""

import re
import sys

CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
PROBES = [("unseeded_rst1_v", "v(xtop.rst1)"), ("unseeded_rst2_v", "v(xtop.rst2)"),
          ("unseeded_rst3_v", "v(xtop.rst3)"), ("unseeded_ready_v", "v(ready)")]


def sets_only(block):
    """True for a control block that only sets variables, such as the harness's node list."""
    body = [line.strip() for line in block.splitlines()[1:-1]]
    body = [line for line in body if line and not line.startswith("*")]
    return bool(body) and all(line.startswith("set ") or line.startswith("+") for line in body)


def unseeded_deck(deck_text):
    if any(line.strip().lower().startswith(".nodeset") for line in deck_text.splitlines()):
        raise ValueError("deck is already seeded (.nodeset lines)")
    blocks = [block for block in CONTROL.findall(deck_text) if not sets_only(block)]
    if len(blocks) != 1:
        raise ValueError(f"deck has {len(blocks)} control blocks that run something, expected one")
    lines = ["set num_threads=1", "op"]
    for name, probe in PROBES:
        lines += [f"let {name} = {probe}", f'echo "{name} = $&{name}"']
    control = ".control\n" + "\n".join(lines) + "\n.endc\n"
    return CONTROL.sub(lambda match: match.group(0) if sets_only(match.group(0)) else control, deck_text)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: unseeded_op.py DECK OUT\n")
        return 2
    deck, out = argv[1:]
    try:
        with open(deck) as handle:
            text = unseeded_deck(handle.read())
    except (OSError, ValueError) as error:
        sys.stderr.write(f"unseeded_op: {error}\n")
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
