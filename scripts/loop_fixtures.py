#!/usr/bin/env python3
"""Write the stability bench's loop fixtures from the stage netlists into a copy of the deck."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "lectune_cspfg"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CELL_PORTS = 12
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)

# bench nets for the cell's bias and control ports
BENCH_NETS = {"vt_n": "vtn", "vw_n": "vwn", "en_n": "en_n", "vf_n": "vfn", "vf_p": "vfp",
              "rst": "rst", "rstb": "rstb", "vdd": "vdd", "vss": "0"}

# qp and qn are A3's outputs once the level above ties them
ALIASES = {"lectune_bandpass": {"qp": "outp", "qn": "outn"}}


@dataclass
class Fixture:
    key: str
    netlist: str
    cell: str
    inputs: tuple
    loads: tuple
    next_stage: bool


# Far nets that must hold a capacitor, as (p half, n half). Others found are kept too.
# A3 and the gain stage drive the next bandpass stage's C1 and C3.
FIXTURES = [
    Fixture("a1", "lectune_bandpass", "xa1", inputs=(("inp", "inn"), ("outp", "outn")),
            loads=(("fg2p", "fg2n"), ("vss", "vss")), next_stage=False),
    Fixture("a2", "lectune_bandpass", "xa2", inputs=(("inp", "inn"), ("a1p", "a1n")),
            loads=(("fg3p", "fg3n"),), next_stage=False),
    Fixture("a3", "lectune_bandpass", "xa3", inputs=(("a2p", "a2n"),),
            loads=(("fg1p", "fg1n"),), next_stage=True),
    Fixture("gain", "lectune_gain", "xamp", inputs=(("inp", "inn"),), loads=(), next_stage=True),
]
NEXT_STAGE = ("inp", "inn")
Q_FIXTURE = ("oqp", "oqn")


@dataclass
class Capacitor:
    name: str
    nodes: list
    rest: list


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict
    capacitors: list


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|^\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def check_parameters(words, line):
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"garbled parameter {word!r} in: {line}")


def check_mim(words, line):
    parameters = dict(word.lower().split("=", 1) for word in words)
    for size in ("w", "l"):
        if size not in parameters:
            raise ValueError(f"MIM capacitor without {size}: {line}")
        try:
            if float(parameters[size]) <= 0:
                raise ValueError
        except ValueError:
            raise ValueError(f"MIM capacitor with a bad {size}: {line}") from None


def parse_subcircuit(text, name):
    """The named subcircuit's ports, X instances by name and capacitors, aliases resolved."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ValueError(f"expected one definition of {name}, found {len(starts)}")
    header = lines[starts[0]].split()
    ports = [word for word in header[2:] if "=" not in word]
    aliases = ALIASES.get(name, {})
    for port in aliases:
        if port not in ports:
            raise ValueError(f"{name} has no port {port}")

    def net(node):
        return aliases.get(node, node)

    instances = {}
    capacitors = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        head = words[0].lower()
        if head == ".ends":
            break
        if head.startswith("."):
            raise ValueError(f"unexpected control line inside {name}: {line}")
        if head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            keyed = [word for word in words[1:] if "=" in word]
            if words[1:len(positional) + 1] != positional or len(positional) < 2:
                raise ValueError(f"garbled instance line: {line}")
            check_parameters(keyed, line)
            model = positional[-1].lower()
            nodes = [net(node) for node in positional[:-1]]
            if model == MIM:
                if len(nodes) != 2 or nodes[0] == nodes[1]:
                    raise ValueError(f"MIM capacitor without two terminals: {line}")
                check_mim(keyed, line)
                capacitors.append(Capacitor(words[0], nodes, [positional[-1]] + keyed))
            else:
                if words[0].lower() in instances:
                    raise ValueError(f"instance {words[0]} twice in {name}")
                instances[words[0].lower()] = (model, nodes, keyed, line)
        elif head.startswith("c"):
            if len(words) < 4 or not NUMBER.match(words[3]) or words[1] == words[2]:
                raise ValueError(f"garbled capacitor line: {line}")
            capacitors.append(Capacitor(words[0], [net(words[1]), net(words[2])], words[3:]))
    else:
        raise ValueError(f"{name} has no .ends")
    return Subcircuit(name, ports, instances, capacitors)


def cell_instance(subcircuit, cell):
    if cell not in subcircuit.instances:
        raise ValueError(f"{subcircuit.name} has no cell {cell}")
    model, nodes, keyed, line = subcircuit.instances[cell]
    if model != CELL:
        raise ValueError(f"{cell} in {subcircuit.name} is not a {CELL}: {line}")
    if len(nodes) != CELL_PORTS:
        raise ValueError(f"{cell} has {len(nodes)} ports, {CELL} has {CELL_PORTS}: {line}")
    for node in nodes[4:]:
        if node not in BENCH_NETS:
            raise ValueError(f"{cell} port net {node} has no bench net: {line}")
    return nodes, keyed


def far_net(node):
    """Where a copied capacitor's other plate goes. The fixture holds one cell, so every
    node of the stage off the loop is taken as an AC ground (the bench's input node)."""
    if node == "vss":
        return "0"
    if node == "vdd":
        return "vdd"
    return "in"


def capacitor_line(name, capacitor, nodes):
    return " ".join([name] + nodes + capacitor.rest)


def element_name(prefix, capacitor):
    """Fixture name of a copied capacitor, keeping its element letter."""
    return f"{capacitor.name[0]}{prefix}_{capacitor.name[1:]}"


def next_stage_lines(bandpass, prefix, outputs):
    """The next bandpass stage's input capacitors as loads on two output nets."""
    lines = []
    for half, port in enumerate(NEXT_STAGE):
        found = [capacitor for capacitor in bandpass.capacitors if port in capacitor.nodes]
        if not found:
            raise ValueError(f"lectune_bandpass has no input capacitor on {port}")
        for capacitor in found:
            nodes = [outputs[half] if node == port else far_net(node) for node in capacitor.nodes]
            lines.append(capacitor_line(element_name(prefix, capacitor), capacitor, nodes))
    return lines


def fixture_lines(fixture, subcircuit, bandpass):
    key = fixture.key
    nodes, keyed = cell_instance(subcircuit, fixture.cell)
    floating, outputs = nodes[0:2], nodes[2:4]
    ours = {floating[0]: f"{key}_fgp", floating[1]: f"{key}_fgn",
            outputs[0]: f"{key}_outp", outputs[1]: f"{key}_outn"}
    probes = {outputs[0]: f"{key}_yp", outputs[1]: f"{key}_yn"}
    if len(set(ours)) != 4:
        raise ValueError(f"{fixture.cell} shares a net between its floating gates and outputs")

    lines = [f"* {key}: {fixture.cell} of {subcircuit.name}",
             " ".join([f"x{key}"] + [ours[node] for node in nodes[:4]]
                      + [BENCH_NETS[node] for node in nodes[4:]] + [CELL] + keyed)]
    for half, side in enumerate("pn"):
        gate, output = floating[half], outputs[half]
        feedback = 0
        wired = set()
        far = {gate: set(), output: set()}
        for capacitor in subcircuit.capacitors:
            touched = [node for node in capacitor.nodes if node in ours]
            if not touched:
                continue
            if set(touched) == {gate, output}:
                feedback += 1
                copied = [probes[output] if node == output else ours[node] for node in capacitor.nodes]
            elif len(touched) == 1 and touched[0] in (gate, output):
                other = [node for node in capacitor.nodes if node != touched[0]][0]
                far[touched[0]].add(other)
                if capacitor.name.lower().startswith("cwire"):
                    wired.add(touched[0])
                copied = [ours[node] if node in ours else far_net(node) for node in capacitor.nodes]
            elif set(touched) <= {floating[1 - half], outputs[1 - half]}:
                continue
            else:
                raise ValueError(f"capacitor {capacitor.name} joins {fixture.cell}'s halves")
            lines.append(capacitor_line(element_name(key, capacitor), capacitor, copied))

        if not feedback:
            raise ValueError(f"{fixture.cell} has no feedback capacitor on its {side} half")
        for node in (gate, output):
            if node not in wired:
                raise ValueError(f"{fixture.cell} has no wire load on {node}")
        for expected, role, node in ([(pair[half], "input", gate) for pair in fixture.inputs]
                                     + [(pair[half], "load", output) for pair in fixture.loads]):
            if expected not in far[node]:
                raise ValueError(f"{fixture.cell} has no {role} capacitor from {node} to {expected}")

    if fixture.next_stage:
        lines += next_stage_lines(bandpass, f"{key}_next", [ours[node] for node in outputs])
    for half, side in enumerate("pn"):
        phase = " 180" if half else ""
        lines.append(f"vprobe_{key}_{side} {probes[outputs[half]]} {ours[outputs[half]]} dc 0 ac 1{phase}")
    for half, side in enumerate("pn"):
        phase = " 180" if half else ""
        lines.append(f"iprobe_{key}_{side} 0 {ours[outputs[half]]} dc 0 ac 0{phase}")
    return lines


def fixtures(bandpass_text, gain_text):
    """Fixture netlist text of A1, A2, A3, the gain stage and the Q loop's load."""
    circuits = {"lectune_bandpass": parse_subcircuit(bandpass_text, "lectune_bandpass"),
                "lectune_gain": parse_subcircuit(gain_text, "lectune_gain")}
    bandpass = circuits["lectune_bandpass"]
    lines = []
    for fixture in FIXTURES:
        lines += fixture_lines(fixture, circuits[fixture.netlist], bandpass) + [""]
    lines.append("* q: load of the Q loop fixture xq")
    lines += next_stage_lines(bandpass, "q_next", list(Q_FIXTURE))
    return "\n".join(lines) + "\n"


def with_fixtures(deck_text, fixture_text):
    """The deck with the fixture netlist placed before its .control line."""
    lines = deck_text.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise ValueError(f"expected one .control line in the deck, found {len(controls)}")
    at = controls[0]
    return "\n".join(lines[:at] + ["* loop fixtures"] + fixture_text.splitlines() + lines[at:]) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: loop_fixtures.py BANDPASS GAIN DECK OUT", file=sys.stderr)
        return 2
    bandpass, gain, deck, out = (Path(name) for name in argv[1:])
    try:
        out.unlink(missing_ok=True)
        text = with_fixtures(deck.read_text(), fixtures(bandpass.read_text(), gain.read_text()))
        out.write_text(text)
    except (OSError, ValueError) as error:
        print(f"loop_fixtures.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
