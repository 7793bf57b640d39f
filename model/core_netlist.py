"""The extracted core's cells and capacitances, found from its netlist's connections."""

import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", NFET_LVT, PFET_LVT)
MOS_INNER = {model: "m" + model for model in MOS_MODELS}
MAX_STAGES = 4


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    capacitance: float = 0.0


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def read_subcircuit(text, name):
    """The one definition of subcircuit name in text: its ports, MOS, MIM and C elements."""
    found = None
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            if words[1].lower() == name.lower():
                if found is not None:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                current = found = Subcircuit(words[1], ports, [])
            continue
        if head == ".ends":
            current = None
            continue
        if current is None or head.startswith("."):
            continue
        current.elements.append(element(words))
    if found is None:
        raise NetlistError(f"no subcircuit {name}")
    return found


def element(words):
    name = words[0]
    kind = name[0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
    if kind == "c":
        if len(positional) != 3:
            raise NetlistError(f"capacitor {name}: expected two nodes and a value")
        return Element(name, positional[:2], capacitance=value(positional[2]))
    if kind == "x":
        if not positional:
            raise NetlistError(f"instance {name} has no nodes")
        model = positional[-1]
        nodes = positional[:-1]
        known = {key: value(text) for key, text in params.items() if key in ("w", "l", "m", "nf")}
        if model == MIM and len(nodes) != 2:
            raise NetlistError(f"MIM capacitor {name}: expected two nodes")
        if model in MOS_MODELS and len(nodes) != 4:
            raise NetlistError(f"transistor {name}: expected four nodes")
        return Element(name, nodes, model, known)
    return Element(name, positional, words[-1] if len(words) > 1 else "")


# cells, found by their connections

@dataclass
class Half:
    floating_gate: str
    output: str
    nmos: Element
    pmos: Element
    tail: str
    follower: Element = None
    shifter: Element = None
    shift_node: str = ""


@dataclass
class Cell:
    role: str
    halves: dict            # "p" and "n"
    inputs: dict = field(default_factory=dict)   # role name or "in" -> input net per side


def other_end(device, net):
    drain, _, source, _ = device.nodes
    if drain == net:
        return source
    if source == net:
        return drain
    return None


def find_halves(core):
    """Every forward inverter: an lvt NMOS and an lvt PMOS with one gate and one output."""
    nmos = [e for e in core.elements if e.model == NFET_LVT]
    pmos = [e for e in core.elements if e.model == PFET_LVT]
    halves = []
    for n in nmos:
        drain, gate, source, _ = n.nodes
        if gate in (drain, source):
            continue
        for p in pmos:
            if p.nodes[1] != gate:
                continue
            for output in (drain, source):
                if output in (p.nodes[0], p.nodes[2]) and output != gate:
                    halves.append(Half(gate, output, n, p, other_end(n, output)))
    gates = [half.floating_gate for half in halves]
    if len(set(gates)) != len(gates):
        raise NetlistError("a floating gate drives more than one forward inverter")
    for half in halves:
        followers = [p for p in pmos if p.nodes[3] == half.floating_gate
                     and half.floating_gate in (p.nodes[0], p.nodes[2]) and p is not half.pmos]
        if len(followers) != 1:
            raise NetlistError(f"floating gate {half.floating_gate}: expected one follower, found {len(followers)}")
        half.follower = followers[0]
        half.shift_node = followers[0].nodes[1]
        shifters = [p for p in pmos if p.nodes[1] == half.shift_node and half.shift_node in (p.nodes[0], p.nodes[2])
                    and half.output in (p.nodes[0], p.nodes[2])]
        if len(shifters) != 1:
            raise NetlistError(f"output {half.output}: expected one level shifter, found {len(shifters)}")
        half.shifter = shifters[0]
    return halves


def mim_links(core):
    """The MIM capacitors between each pair of nets."""
    links = {}
    for e in core.elements:
        if e.model == MIM:
            a, b = e.nodes
            links.setdefault(frozenset((a, b)), []).append(e)
    return links


def linked(links, a, b):
    return frozenset((a, b)) in links


def find_cells(core):
    """The chain's cells, named by their place in it: gain, bp1_a1 ... bpN_a3.

    The chain is followed from the core's first two ports (inp, inn) to its third and
    fourth (outp, outn). A bandpass stage is the pair of cells whose floating gates both
    take the stage input (A1 and A2, A2 also taking A1's output) and the cell fed by A2
    (A3), whose output returns to A1's floating gate (Cq).
    """
    if len(core.ports) < 4:
        raise NetlistError(f"{core.name}: expected inputs and outputs as its first four ports")
    halves = find_halves(core)
    links = mim_links(core)
    by_tail = {}
    for half in halves:
        by_tail.setdefault(half.tail, []).append(half)
    if any(len(group) != 2 for group in by_tail.values()):
        raise NetlistError("every tail must carry exactly two halves")

    def fed_by(net, used):
        return [h for h in halves if h.output != net and linked(links, net, h.floating_gate)
                and not any(h is other for other in used)]

    cells = {}
    sides = {}
    for side, start, end in (("p", core.ports[0], core.ports[2]), ("n", core.ports[1], core.ports[3])):
        chain = {}
        used = []
        front = fed_by(start, used)
        if len(front) != 1:
            raise NetlistError(f"input {start}: expected one cell, found {len(front)}")
        chain["gain"] = (front[0], {"in": start})
        used.append(front[0])
        net = front[0].output
        stage = 0
        while net != end:
            stage += 1
            if stage > MAX_STAGES:
                raise NetlistError(f"no path from {start} to {end}")
            pair = fed_by(net, used)
            if len(pair) != 2:
                raise NetlistError(f"stage input {net}: expected two cells (A1, A2), found {len(pair)}")
            first, second = pair
            if linked(links, first.output, second.floating_gate):
                a1, a2 = first, second
            elif linked(links, second.output, first.floating_gate):
                a1, a2 = second, first
            else:
                raise NetlistError(f"stage input {net}: neither cell feeds the other")
            third = fed_by(a2.output, used + [a1, a2])
            if len(third) != 1:
                raise NetlistError(f"{a2.output}: expected one cell after A2, found {len(third)}")
            a3 = third[0]
            used += [a1, a2, a3]
            if not linked(links, a3.output, a1.floating_gate):
                raise NetlistError(f"{a3.output}: no Q capacitor back to A1's floating gate")
            name = f"bp{stage}"
            chain[f"{name}_a1"] = (a1, {"in": net, f"{name}_a3": a3.output})
            chain[f"{name}_a2"] = (a2, {"in": net, f"{name}_a1": a1.output})
            chain[f"{name}_a3"] = (a3, {f"{name}_a2": a2.output})
            net = a3.output
        sides[side] = chain
    if list(sides["p"]) != list(sides["n"]):
        raise NetlistError("the two halves of the chain differ")
    for role in sides["p"]:
        hp, inputs_p = sides["p"][role]
        hn, inputs_n = sides["n"][role]
        if hp.tail != hn.tail:
            raise NetlistError(f"{role}: its halves do not share a tail")
        inputs = {key: {"p": inputs_p[key], "n": inputs_n[key]} for key in inputs_p}
        cells[role] = Cell(role, {"p": hp, "n": hn}, inputs)
    return cells


def stage_names(cells):
    return sorted({role.split("_")[0] for role in cells if role.startswith("bp")})


# capacitances of the half circuit

def signal_nets(cells):
    """Net name -> (node, side) for every floating gate and output; node is 'ROLE.fg' or 'ROLE.out'."""
    nets = {}
    for role, cell in cells.items():
        for side, half in cell.halves.items():
            nets[half.floating_gate] = (f"{role}.fg", side)
            nets[half.output] = (f"{role}.out", side)
    return nets


def half_capacitances(core, nets, mim_values):
    """Drawn and wiring capacitance of the differential half circuit.

    Returns (total, coupling): total[node] is every capacitance on the node, and
    coupling[(a, b)] the capacitance between two signal nodes, negative where it joins
    one half to the other, since the far end then swings the other way. A capacitor
    between the two halves of one node counts twice to ground. Both halves are averaged.
    nets maps a net to its (node, side), as signal_nets gives it; mim_values maps a MIM
    element's name to its capacitance at the corner.
    """
    total = {}
    coupling = {}
    for e in core.elements:
        if e.model == MIM:
            if e.name not in mim_values:
                raise NetlistError(f"no capacitance for MIM capacitor {e.name}")
            farads = mim_values[e.name]
        elif e.name[0].lower() == "c":
            farads = e.capacitance
        else:
            continue
        a, b = e.nodes
        if a == b:
            continue
        for here, there in ((a, b), (b, a)):
            if here not in nets:
                continue
            node, side = nets[here]
            total[node] = total.get(node, 0.0) + farads / 2
            if there in nets:
                far, far_side = nets[there]
                if far == node:
                    total[node] += farads / 2
                else:
                    sign = 1.0 if far_side == side else -1.0
                    key = (node, far)
                    coupling[key] = coupling.get(key, 0.0) + sign * farads / 2
    return total, coupling


def mim_elements(core):
    return [e for e in core.elements if e.model == MIM]
