#!/usr/bin/env python3
"""Model bench: the behavioural model's centre against the extracted transistors' centre."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import core_netlist  # noqa: E402
import lectune_model  # noqa: E402
import passband  # noqa: E402

CODES = (0, 8, 15)
OP_CHECK_V = 0.005
COARSE_SWEEP = "ac dec 100 1e4 1e9"
FINE_SPAN = 1.12
FINE_POINTS = 2000
TONE_PERIODS = 40
TONE_KEPT = 16
# power-up and release in 1 ns steps, then the rest of 5 us from that point with free steps
POWER_UP = "tran 1n 1.2u"
SETTLE = "tran 1n 3.8u 0 50n uic"
CONFIG = ROOT / "signoff" / "lectune.toml"
MOS_PARAMS = ("id", "vds", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb", "capbd", "capbs",
              "cgso", "cgdo", "cgbo")
TERMINALS = "dgsb"
MARK = "model_bench:"
END = "\x00end"
PRINTED = re.compile(r"^(\S+) = (\S+)$")
IC_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# set-up

class Setup:
    def __init__(self, directory, header, netlist, corner, temp_c, vdd):
        self.directory = Path(directory).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.temp_c = temp_c
        self.vdd = vdd


def from_signoff(environment):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return Setup(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                 environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]),
                 float(environment["SIGNOFF_VDD"]))


def standalone(corner, directory):
    """Header and cells for a run outside signoff, as the block benches make them."""
    import block_bench
    if corner not in block_bench.CORNERS:
        raise BenchError(f"unknown corner {corner}")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text("\n".join([f"* {corner}"] + block_bench.header(corner)
                                + [f".param vdd={block_bench.CORNERS[corner][1]}"]) + "\n")
    cells = []
    for path in block_bench.library_files(CONFIG, extracted=True):
        cells.append(f"* from {path.relative_to(ROOT)}\n" + path.read_text())
    netlist = directory / "cells.spice"
    netlist.write_text("\n".join(cells))
    _, vdd, temp, _ = block_bench.CORNERS[corner]
    return Setup(directory, header, netlist, corner, float(temp), float(vdd))


# the design: cells of the core, the buffer and their place in the top level

class Design:
    def __init__(self, netlist_text, top_text, harness_text):
        self.core = core_netlist.read_subcircuit(netlist_text, "lectune_core")
        self.cells = core_netlist.find_cells(self.core)
        self.stages = core_netlist.stage_names(self.cells)
        buffer = core_netlist.read_subcircuit(netlist_text, "lectune_buffer")
        top = core_netlist.read_subcircuit(top_text, "lectune_top")
        core_instance = instance_of(top.elements, "lectune_core")
        buffer_instance = instance_of(top.elements, "lectune_buffer")
        self.top_name, top_nodes = harness_instance(harness_text)
        self.core_path = f"{self.top_name}.{core_instance.name.lower()}"
        self.buffer_path = f"{self.top_name}.{buffer_instance.name.lower()}"
        self.output = tuple(top_nodes[2:4])
        # a core port is named by the net it meets in the top level, or in the harness
        self.port_nets = {}
        for port, net in zip(self.core.ports, core_instance.nodes):
            if net in top.ports:
                self.port_nets[port] = top_nodes[top.ports.index(net)].lower()
            else:
                self.port_nets[port] = f"{self.top_name}.{net}".lower()
        # the buffer's follower and sink, by their connections
        inp, inn, outp, outn = buffer.ports[:4]
        self.buffer_devices = {}
        for side, gate, output in (("p", inp, outp), ("n", inn, outn)):
            follower = [e for e in buffer.elements if e.model in core_netlist.MOS_MODELS
                        and e.nodes[1] == gate and output in (e.nodes[0], e.nodes[2])]
            sink = [e for e in buffer.elements if e.model in core_netlist.MOS_MODELS
                    and e.nodes[0] == output and e.nodes[1] != gate]
            if len(follower) != 1 or len(sink) != 1:
                raise BenchError(f"buffer half {side}: expected one follower and one sink")
            self.buffer_devices[side] = (follower[0], sink[0], output)
        self.buffer_loads = {}
        for e in buffer.elements:
            if e.name[0].lower() == "c":
                for side, (_, _, output) in self.buffer_devices.items():
                    if output in e.nodes:
                        self.buffer_loads[side] = self.buffer_loads.get(side, 0.0) + e.capacitance
        self.load = harness_load(harness_text, self.output)
        self.code_sources = harness_code_sources(harness_text)
        self.tone_sources = harness_tone_sources(harness_text)
        self.nets = core_netlist.signal_nets(self.cells)
        for side, net in (("p", self.core.ports[0]), ("n", self.core.ports[1])):
            self.nets[net] = ("in", side)
        for role, cell in self.cells.items():
            for side, half in cell.halves.items():
                self.nets[half.shift_node] = (f"{role}.sh", side)

    def net_path(self, net):
        if net in self.port_nets:
            return self.port_nets[net]
        return f"{self.core_path}.{net}".lower()

    def device_path(self, element, inside=None):
        inner = core_netlist.MOS_INNER[element.model]
        return f"m.{inside or self.core_path}.{element.name}.{inner}".lower()

    def tone_nodes(self):
        """Differential node pairs at each stage's input and output, in signal order."""
        pairs = {"chain_in": tuple(self.net_path(port) for port in self.core.ports[:2])}
        for stage in ["gain"] + [f"{name}_a3" for name in self.stages]:
            halves = self.cells[stage].halves
            pairs[stage.split("_")[0]] = (self.net_path(halves["p"].output), self.net_path(halves["n"].output))
        pairs["buffer"] = tuple(self.output)
        return pairs

    def mim_paths(self):
        return [f"c.{self.core_path}.{e.name}.c1".lower() for e in core_netlist.mim_elements(self.core)]

    def stage_nodes(self):
        nodes = []
        for cell in self.cells.values():
            for half in cell.halves.values():
                nodes += [self.net_path(half.floating_gate), self.net_path(half.output)]
        return nodes + list(self.output)

    def core_devices(self):
        """Every core transistor with a terminal on a signal net."""
        return [(e, self.device_path(e)) for e in self.core.elements
                if e.model in core_netlist.MOS_MODELS and any(node in self.nets for node in e.nodes)]

    def devices(self):
        found = self.core_devices()
        for follower, sink, _ in self.buffer_devices.values():
            found += [(follower, self.device_path(follower, self.buffer_path)),
                      (sink, self.device_path(sink, self.buffer_path))]
        return found


def instance_of(elements, model):
    found = [e for e in elements if e.name[0].lower() == "x" and e.model == model]
    if len(found) != 1:
        raise BenchError(f"expected one instance of {model}, found {len(found)}")
    return found[0]


def harness_instance(text):
    """Name and nodes of the harness's instance of lectune_top."""
    for line in core_netlist.logical_lines(text):
        words = line.split()
        if words[0][0].lower() == "x" and words[-1] == "lectune_top":
            return words[0].lower(), words[1:-1]
    raise BenchError("the harness has no instance of lectune_top")


def harness_code_sources(text):
    """Names of the voltage sources that drive code bits 0 to 3, from their DC expressions."""
    sources = {}
    for line in core_netlist.logical_lines(text):
        words = line.split()
        if words[0][0].lower() == "v" and len(words) >= 3 and "code" in line.lower().split(" dc ", 1)[-1]:
            for bit in range(4):
                if words[1].lower() == f"code{bit}":
                    sources[bit] = words[0].lower()
    if sorted(sources) != [0, 1, 2, 3]:
        raise BenchError("the harness has no source for every code bit (code0 to code3)")
    return [sources[bit] for bit in range(4)]


def harness_tone_sources(text):
    """The two sources of the differential input: name, sign of the ac magnitude, DC level."""
    found = []
    for line in core_netlist.logical_lines(text):
        words = [word.lower() for word in line.split()]
        if words[0][0] == "v" and "ac" in words and "dc" in words:
            sign = 1 if core_netlist.value(words[words.index("ac") + 1]) > 0 else -1
            found.append((words[0], sign, core_netlist.value(words[words.index("dc") + 1])))
    if sorted(sign for _, sign, _ in found) != [-1, 1]:
        raise BenchError("the harness has no pair of input sources with ac magnitudes of both signs")
    return found


def harness_load(text, outputs):
    """Capacitance on each output of the top level, from the harness's C lines."""
    load = {}
    for line in core_netlist.logical_lines(text):
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4:
            for side, net in zip("pn", outputs):
                if net in words[1:3]:
                    load[side] = load.get(side, 0.0) + core_netlist.value(words[3])
    if set(load) != {"p", "n"}:
        raise BenchError("the harness loads no output")
    return load


# decks

def deck_head(setup, code, title, inline=False):
    """Title, corner, cells and harness; inline copies the harness in, so that
    scripts/seed_op.py can hold its sources at their settled values."""
    harness = ROOT / "benches" / "harness.inc"
    return [f"* lectune model bench: {title}",
            f".include {setup.header}",
            f".include {setup.netlist}",
            f".param code={code}",
            f".include {ROOT}/spice/lectune_top.spice"] + \
        (harness.read_text().splitlines() if inline else [f".include {harness}"])


def code_sources(design, code, vdd):
    """alter lines that hold the harness's code-bit sources at a code, waveform and DC value."""
    lines = []
    for bit, source in enumerate(design.code_sources):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"alter {source} dc = {level}", f"alter @{source}[pwl] = [ 0 {level} 1 {level} ]"]
    return lines


def driver_deck(setup, design, codes, records=False):
    """One ngspice run for every code, so the kit's models are read once for all power-ups.

    Each code powers the circuit up to 1.2 us, after the sequencer's last release, and
    sources a copy of its seeded deck with that point as .ic lines (for a transient that
    goes on with every source at its settled value) and as .nodeset lines. The copy is
    removed again, which leaves the power-up circuit current for the next code.
    """
    lines = deck_head(setup, codes[0], f"power-up and seeded runs at codes {', '.join(map(str, codes))}")
    lines += [".control", "set num_threads=1", "save " + " ".join(design.stage_nodes())]
    seed = f"shell python3 {ROOT}/scripts/seed_op.py"
    for code in codes:
        lines += code_sources(design, code, setup.vdd)
        lines += [POWER_UP, f"wrnodev early_code{code}.ic",
                  f"{seed} --continue early_code{code}.ic seeded_code{code}.template continued_code{code}.sp",
                  f"{seed} early_code{code}.ic continued_code{code}.sp seeded_code{code}.sp",
                  f"source seeded_code{code}.sp", "remcirc"]
        if records:
            # the tone goes on from the settled point, seeded and held as before
            lines += [f"{seed} --continue snap_code{code}.ic tone_code{code}.template held_code{code}.sp",
                      f"{seed} snap_code{code}.ic held_code{code}.sp tone_code{code}.sp",
                      f"source tone_code{code}.sp", "remcirc"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def seeded_deck(setup, design, code, records=False):
    """The circuit at one code: the rest of the transient, its seeded .op, operating points and ac.

    It is written without the snapshot's .ic and .nodeset lines, which the driver adds.
    """
    lines = deck_head(setup, code, f"seeded operating point and ac, code {code}", inline=True)
    inputs = [design.net_path(port) for port in design.core.ports[:2]]
    lines += [".control", "set num_threads=1", f"echo \"{MARK} begin {code}\"",
              "save " + " ".join(design.stage_nodes() + inputs), SETTLE, f"wrnodev snap_code{code}.ic", "op"]
    nodes = design.stage_nodes()
    for start in range(0, len(nodes), 8):
        lines.append("print " + " ".join(f"v({node})" for node in nodes[start:start + 8]))

    # one show for all devices: a lookup for each @-vector costs seconds in a circuit this size
    lines.append("show " + " ".join(path for _, path in design.devices()) + " : " + " ".join(MOS_PARAMS))
    lines.append("show " + " ".join(design.mim_paths()) + " : capacitance")

    # coarse sweep for the cells' own transfers, then a fine one around its peak
    lines.append(COARSE_SWEEP)
    columns = []
    for role, cell in design.cells.items():
        for part, net in (("fg", "floating_gate"), ("out", "output")):
            p = design.net_path(getattr(cell.halves["p"], net))
            n = design.net_path(getattr(cell.halves["n"], net))
            lines.append(f"let {role}_{part} = v({p}) - v({n})")
            columns.append(f"{role}_{part}")
    inp, inn = (design.net_path(port) for port in design.core.ports[:2])
    lines += [f"let chain_in = v({inp}) - v({inn})",
              f"let chain_out = v({design.output[0]}) - v({design.output[1]})",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata coarse_code{code}.dat " + " ".join(columns + ["chain_in", "chain_out"]),
              "let gain = db(chain_out)",
              "meas ac coarse_hz max_at gain",
              f"let fine_from = coarse_hz/{FINE_SPAN}",
              f"let fine_to = coarse_hz*{FINE_SPAN}",
              f"ac dec {FINE_POINTS} $&fine_from $&fine_to",
              f"let chain_out = v({design.output[0]}) - v({design.output[1]})",
              f"wrdata fine_code{code}.dat chain_out"]
    if records:
        source = design.tone_sources[0][0]
        lines += ["let fine_gain = db(chain_out)",
                  "meas ac centre_hz max_at fine_gain",
                  "meas ac peak_db max fine_gain",
                  # each tone record drives 200 mVpp differential out at the centre
                  "let tone_half = 0.05/10^(peak_db/20)",
                  "set tone_hz = $&centre_hz",
                  "set tone_half = $&tone_half",
                  "save all",
                  f"noise v({design.output[0]},{design.output[1]}) {source} lin 1 $&centre_hz $&centre_hz 1",
                  "set filetype=ascii",
                  f"write noise_code{code}.raw"]
    lines += [f"echo \"{MARK} end {code}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck(setup, design, code):
    """A tone at the centre from the settled point, for each stage's third harmonic.

    TONE_PERIODS periods run in steps of a hundred-and-twenty-eighth of a period, and
    the stage inputs and outputs are written for the last TONE_KEPT of them.
    """
    lines = deck_head(setup, code, f"centre tone, code {code}", inline=True)
    nodes = design.tone_nodes()
    lines += [".control", "set num_threads=1"]
    for name, sign, level in design.tone_sources:
        amplitude = "$tone_half" if sign > 0 else "-$tone_half"
        lines.append(f"alter @{name}[sin] = [ {level} {amplitude} $tone_hz 0 ]")
    lines += ["let tone_period = 1/$tone_hz",
              "let tone_step = tone_period/128",
              f"let tone_stop = {TONE_PERIODS}*tone_period",
              "save " + " ".join(f"{p} {n}" for p, n in nodes.values()),
              "tran $&tone_step $&tone_stop 0 $&tone_step uic"]
    for name, (p, n) in nodes.items():
        lines.append(f"let {name} = v({p}) - v({n})")
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata tone_code{code}.dat " + " ".join(nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sections(log_text, codes):
    """The printed output of each code's seeded run, between its begin and end marks."""
    found = {}
    current = None
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == MARK:
            if words[1] == "begin":
                current = int(words[2])
                found[current] = []
            elif words[1] == "end" and current == int(words[2]):
                found[current].append(END)
                current = None
            continue
        if current is not None:
            found[current].append(line)
    result = {}
    for code in codes:
        if code not in found or not found[code] or found[code][-1] != END:
            raise BenchError(f"code {code}: the seeded run did not finish")
        result[code] = "\n".join(found[code][:-1])
    return result


# running ngspice and reading what it wrote

def run_ngspice(directory, deck_name, text):
    """Run a deck in batch mode; its printed output (stdout) is returned, its messages checked."""
    deck = Path(directory) / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    messages = deck.with_suffix(".err")
    with open(log, "w") as out, open(messages, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=out, stderr=err)
    printed = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_name} (see {messages})")
    for line in (printed + messages.read_text(errors="replace")).splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered \
                or "timestep too small" in lowered or "singular matrix" in lowered:
            raise BenchError(f"{deck_name}: {line.strip()}")
    return printed


def read_snapshot(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found: the power-up run wrote no snapshot")
    values = {}
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise BenchError(f"{path}: unparsed line {raw!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: unreadable value in {raw!r}") from None
    if not values:
        raise BenchError(f"{path}: no node voltages")
    return values


def read_printed(log_text):
    """Every 'name = value' that a print wrote, by name in lower case."""
    values = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or not (match.group(1).startswith("@") or match.group(1).startswith("v(")):
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable value in {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"not a number in {line.strip()!r}")
        values[match.group(1).lower()] = number
    return values


def read_show(text, requested):
    """Parameters of each requested device from ngspice's show tables, by its full name.

    show prints a few devices a table and cuts each name to its first characters, so a
    cut name must start exactly one requested name.
    """
    requested = [name.lower() for name in requested]
    found = {}
    names = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].endswith(":"):
            names = None
            continue
        if fields[0] == "device":
            names = []
            for cut in fields[1:]:
                matches = [name for name in requested if name.startswith(cut.lower())]
                if len(matches) != 1:
                    raise BenchError(f"show named {cut}, which matches {len(matches)} requested devices")
                if matches[0] in found:
                    raise BenchError(f"show listed {matches[0]} twice")
                found[matches[0]] = {}
                names = names + matches
            continue
        if names is None or fields[0] == "model" or len(fields) != len(names) + 1:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"unreadable show line {line.strip()!r}") from None
        for name, number in zip(names, values):
            found[name][fields[0].lower()] = number
    missing = [name for name in requested if name not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise BenchError(f"show gave nothing for {missing[0]}{more}")
    return found


def read_ac(path, columns, least=200):
    """Frequency and one complex array per column from a wrdata file of complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found: the seeded run wrote no ac data")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    expected = ["frequency"] + [name for column in columns for name in (column, column)]
    if [name.lower() for name in header] != expected:
        raise BenchError(f"{path}: columns {header[:4]}... are not the expected ones")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise BenchError(f"{path}:{number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if data.shape[0] < least or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too few rows or values that are not numbers")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequencies do not rise")
    # each complex vector is its real and imaginary part, after the frequency
    result = {}
    for index, column in enumerate(columns):
        result[column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return frequency, result


def op_check(operating, snapshot, nodes):
    """Largest distance in volts between the seeded .op and the transient's end, and where."""
    worst, where = -1.0, None
    for node in nodes:
        key = f"v({node})"
        if key not in operating:
            raise BenchError(f"the seeded .op printed no {key}")
        if node not in snapshot:
            raise BenchError(f"the snapshot holds no {node}")
        distance = abs(operating[key] - snapshot[node])
        if distance > worst:
            worst, where = distance, node
    if where is None:
        raise BenchError("no stage node to check")
    return worst, where


# block figures from the operating point and the netlist

def device_values(operating, path):
    values = operating["devices"].get(path.lower())
    if values is None:
        raise BenchError(f"no operating point for {path}")
    missing = [name for name in MOS_PARAMS if name not in values]
    if missing:
        raise BenchError(f"{path}: show gave no {missing[0]}")
    return values


def terminal_capacitance(v):
    """dQ_i/dV_j for terminals d, g, s, b: intrinsic charges plus overlaps and junctions.

    The kit's model reports the intrinsic part in its own orientation, which swaps drain
    and source where the device runs the other way (a negative vds); overlaps and
    junctions stay with the terminals they are drawn on.
    """
    internal = {"d": "s", "s": "d", "g": "g", "b": "b"} if v["vds"] < 0 else {t: t for t in TERMINALS}
    c = {}
    for i in TERMINALS:
        for j in TERMINALS:
            c[i, j] = v.get(f"c{internal[i]}{internal[j]}", 0.0)
    c["g", "g"] += v["cgso"] + v["cgdo"] + v["cgbo"]
    c["d", "d"] += v["cgdo"] + v["capbd"]
    c["s", "s"] += v["cgso"] + v["capbs"]
    c["b", "b"] += v["capbd"] + v["capbs"] + v["cgbo"]
    c["g", "d"] -= v["cgdo"]
    c["d", "g"] -= v["cgdo"]
    c["g", "s"] -= v["cgso"]
    c["s", "g"] -= v["cgso"]
    c["g", "b"] -= v["cgbo"]
    c["b", "g"] -= v["cgbo"]
    c["d", "b"] -= v["capbd"]
    c["b", "d"] -= v["capbd"]
    c["s", "b"] -= v["capbs"]
    c["b", "s"] -= v["capbs"]
    return c


def device_capacitances(design, operating):
    """Device share of the half circuit's capacitance: (self, mutual), averaged over the halves.

    mutual[(a, b)] is dQ_a/dV_b between two signal nodes, so a capacitor between them
    counts as its negative; a terminal on the other half's net counts with the sign turned.
    """
    own = {}
    mutual = {}
    for element, path in design.core_devices():
        c = terminal_capacitance(device_values(operating, path))
        for i, here in zip(TERMINALS, element.nodes):
            if here not in design.nets:
                continue
            node, side = design.nets[here]
            for j, there in zip(TERMINALS, element.nodes):
                if there not in design.nets:
                    continue
                far, far_side = design.nets[there]
                sign = 1.0 if far_side == side else -1.0
                if far == node:
                    own[node] = own.get(node, 0.0) + sign * c[i, j] / 2
                else:
                    mutual[node, far] = mutual.get((node, far), 0.0) + sign * c[i, j] / 2
    return own, mutual


def mim_values(design, operating):
    values = {}
    for e, path in zip(core_netlist.mim_elements(design.core), design.mim_paths()):
        shown = operating["devices"].get(path, {})
        if "capacitance" not in shown:
            raise BenchError(f"show gave no capacitance for {path}")
        values[e.name] = shown["capacitance"]
    return values


def half_mean(design, operating, role, part, name):
    values = []
    for side in ("p", "n"):
        half = design.cells[role].halves[side]
        device = getattr(half, part)
        values.append(device_values(operating, design.device_path(device))[name])
    return sum(values) / 2


def cell_figures(design, operating):
    """Each cell's currents, conductances and capacitances, the block figures of the model."""
    total, coupling = core_netlist.half_capacitances(design.core, design.nets, mim_values(design, operating))
    own, mutual = device_capacitances(design, operating)
    figures = {}
    for role, cell in design.cells.items():
        fg, out, sh = f"{role}.fg", f"{role}.out", f"{role}.sh"
        mean = lambda part, name: half_mean(design, operating, role, part, name)
        inputs = {}
        for name, nets in cell.inputs.items():
            node = design.nets[nets["p"]][0]
            inputs[name] = coupling.get((fg, node), 0.0) - mutual.get((fg, node), 0.0)
            if inputs[name] <= 0:
                raise BenchError(f"{role}: no capacitance from {node}")
        figures[role] = {
            "current": mean("nmos", "id"),
            "gm_n": mean("nmos", "gm"), "gm_p": mean("pmos", "gm"),
            "gds_n": mean("nmos", "gds"), "gds_p": mean("pmos", "gds"),
            "g_follower": mean("follower", "gm"), "i_follower": abs(mean("follower", "id")),
            "g_shift": mean("shifter", "gm") + mean("shifter", "gds"),
            "c_total": total.get(fg, 0.0) + own.get(fg, 0.0),
            "c_feedback": coupling.get((fg, out), 0.0) - mutual.get((fg, out), 0.0),
            "c_feedforward": coupling.get((out, fg), 0.0) - mutual.get((out, fg), 0.0),
            "c_output": total.get(out, 0.0) + own.get(out, 0.0),
            "c_shift": total.get(sh, 0.0) + own.get(sh, 0.0),
            "c_shift_output": coupling.get((sh, out), 0.0) - mutual.get((sh, out), 0.0),
            "c_output_shift": coupling.get((out, sh), 0.0) - mutual.get((out, sh), 0.0),
            "c_shift_gate": coupling.get((sh, fg), 0.0) - mutual.get((sh, fg), 0.0),
            "c_gate_shift": coupling.get((fg, sh), 0.0) - mutual.get((fg, sh), 0.0),
            "inputs": inputs,
            "aspect_n": aspect(cell.halves["p"].nmos), "aspect_p": aspect(cell.halves["p"].pmos),
        }
    return figures, total


def aspect(element):
    """W/L of a transistor with its parallel units (the kit's w is the total over its fingers)."""
    return element.params["w"] * element.params.get("m", 1.0) / element.params["l"]


def buffer_figures(design, operating):
    """Source follower's conductances and capacitances, and its gate's load on the core."""
    result = {}
    for side, (follower, sink, _) in design.buffer_devices.items():
        f = device_values(operating, design.device_path(follower, design.buffer_path))
        s = device_values(operating, design.device_path(sink, design.buffer_path))
        cf = terminal_capacitance(f)
        cs = terminal_capacitance(s)
        gain = f["gm"] / (f["gm"] + f["gmbs"] + f["gds"] + s["gds"])
        result[side] = {
            "gm": f["gm"], "gmbs": f["gmbs"], "g_out": f["gds"] + s["gds"],
            "c_gate_source": -cf["s", "g"],
            "c_load": design.load[side] + design.buffer_loads.get(side, 0.0) + cf["s", "s"] + cs["d", "d"],
            "c_input": cf["g", "g"] + cf["g", "s"] * gain,
            "i_follower": abs(f["id"]), "gm_sink": s["gm"],
        }
    return {key: (result["p"][key] + result["n"][key]) / 2 for key in result["p"]}


# every code: power-up, seeded .op and .ac

def run_codes(setup, design, codes, records=False):
    directory = setup.directory
    for code in codes:
        (directory / f"seeded_code{code}.template").write_text(seeded_deck(setup, design, code, records))
        if records:
            (directory / f"tone_code{code}.template").write_text(tone_deck(setup, design, code))
    log = run_ngspice(directory, "model.sp", driver_deck(setup, design, codes, records))
    printed = sections(log, codes)
    columns = [f"{role}_{part}" for role in design.cells for part in ("fg", "out")] + ["chain_in", "chain_out"]
    runs = []
    for code in codes:
        snapshot = read_snapshot(directory / f"snap_code{code}.ic")
        operating = {"nodes": read_printed(printed[code]),
                     "devices": read_show(printed[code], [path for _, path in design.devices()] + design.mim_paths())}
        worst, where = op_check(operating["nodes"], snapshot, design.stage_nodes())
        if worst > OP_CHECK_V:
            raise BenchError(f"code {code}: the seeded .op lies {worst * 1000:.2f} mV from the transient at {where}")
        frequency, ac = read_ac(directory / f"coarse_code{code}.dat", columns)
        fine_frequency, fine = read_ac(directory / f"fine_code{code}.dat", ["chain_out"], least=100)
        rows = [(f, 20 * math.log10(abs(g))) for f, g in zip(fine_frequency, fine["chain_out"])]
        centre, peak_db, _ = passband.peak(rows)
        cells, total = cell_figures(design, operating)
        runs.append({
            "code": code,
            "op_check_mv": worst * 1000,
            "centre_hz": centre,
            "peak_gain_db": peak_db,
            "cells": cells,
            "buffer": buffer_figures(design, operating),
            "c_input": total["in"],
            "open_loop": open_loop_figures(frequency, ac, design),
        })
        if records:
            runs[-1]["noise_output"] = noise_groups(directory / f"noise_code{code}.raw", design)
            runs[-1]["tone"] = stage_harmonics(directory / f"tone_code{code}.dat", design, frequency, ac)
    return runs


# records: noise and distortion block figures

def noise_groups(path, design):
    """Output noise power density (V^2/Hz) of each cell's device groups and of the buffer.

    A cell's forward devices form one group; its follower, shifter, I_f source and
    sinks (every other device on the floating gate, the shifter node or the follower's
    drain) form the other.
    """
    import noise_contrib
    try:
        vectors = noise_contrib.read_raw(path)
    except noise_contrib.RawError as error:
        raise BenchError(str(error)) from None
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in vectors:
            raise BenchError(f"{path}: no vector {needed}")
    totals = {key.lower(): value for key, value in noise_contrib.device_totals(vectors).items()}

    def density(element, inside=None):
        path_name = design.device_path(element, inside)
        for key in (path_name, path_name[2:]):
            if key in totals:
                return totals[key] ** 2
        raise BenchError(f"{path}: no noise for {path_name}")

    groups = {}
    for role, cell in design.cells.items():
        forward = feedback = 0.0
        for half in cell.halves.values():
            forward += density(half.nmos) + density(half.pmos)
            nets = {half.floating_gate, half.shift_node, other_end(half.follower, half.floating_gate)}
            for element in design.core.elements:
                if element.model in core_netlist.MOS_MODELS and element not in (half.nmos, half.pmos) \
                        and nets & set(element.nodes[:3]):
                    feedback += density(element)
        groups[role] = {"forward": forward, "feedback": feedback}
    groups["buffer"] = sum(density(follower, design.buffer_path) + density(sink, design.buffer_path)
                           for follower, sink, _ in design.buffer_devices.values())
    groups["frequency"] = vectors["frequency"]
    groups["input_v"] = vectors["inoise_spectrum"]
    groups["output_v"] = vectors["onoise_spectrum"]
    return groups


def other_end(device, net):
    drain, _, source, _ = device.nodes
    return source if drain == net else drain


def phasors(path, columns, periods):
    """Fundamental and third harmonic of each column over the last whole periods of a tone record."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found: the tone run wrote nothing")
    lines = path.read_text().splitlines()
    header = [name.lower() for name in lines[0].split()] if lines else []
    if header != ["time"] + list(columns):
        raise BenchError(f"{path}: columns {header} are not the expected ones")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[0] < 64 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too few rows or a garbled one")
    time = data[:, 0]
    return {name: column_phasors(time, data[:, index + 1], periods) for index, name in enumerate(columns)}


def column_phasors(time, values, periods, points_per_period=256):
    """Complex amplitudes at the tone and at three times it, from whole periods at the end.

    The tone's period is taken from the record's length: it runs TONE_PERIODS periods.
    """
    period = time[-1] / TONE_PERIODS
    start = time[-1] - periods * period
    grid = start + np.arange(periods * points_per_period) * period / points_per_period
    resampled = np.interp(grid, time, values)
    phase = 2 * np.pi * (grid - start) / period
    result = {}
    for harmonic in (1, 3):
        result[harmonic] = 2 * np.mean(resampled * np.exp(-1j * harmonic * phase))
    return result


def interpolate(frequency, values, at):
    """A complex response at one frequency, linear in log frequency between points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the sweep")
    x = np.log(frequency)
    return complex(np.interp(math.log(at), x, values.real), np.interp(math.log(at), x, values.imag))


def stage_harmonics(path, design, frequency, ac):
    """Each stage's own third harmonic at the centre tone, its input's carried through it taken off.

    A stage's output holds its own third harmonic and its input's, which the stage passes
    with its linear gain at three times the tone (from the same run's .ac).
    """
    nodes = list(design.tone_nodes())
    found = phasors(path, nodes, TONE_KEPT)
    ac_names = {"chain_in": "chain_in", "gain": "gain_out", "buffer": "chain_out"}
    ac_names.update({name: f"{name}_a3_out" for name in design.stages})
    data = np.loadtxt(path, skiprows=1, usecols=0, ndmin=1)
    tone_hz = TONE_PERIODS / data[-1]
    result = {"tone_hz": tone_hz}
    for before, stage in zip(nodes, nodes[1:]):
        through = interpolate(frequency, ac[ac_names[stage]], 3 * tone_hz) / \
            interpolate(frequency, ac[ac_names[before]], 3 * tone_hz)
        own = found[stage][3] - through * found[before][3]
        amplitude = abs(found[stage][1])
        if amplitude <= 0:
            raise BenchError(f"no tone at {stage}")
        result[stage] = {"amplitude": amplitude, "hd3": abs(own) / amplitude,
                         "hd3_total": abs(found[stage][3]) / amplitude}
    return result


def open_loop_figures(frequency, ac, design):
    """Each cell's output over its own floating gate: gain at 1 MHz and where it falls to 1."""
    figures = {}
    for role in design.cells:
        ratio = np.abs(ac[f"{role}_out"] / ac[f"{role}_fg"])
        at = int(np.argmin(np.abs(frequency - 1e6)))
        below = np.nonzero((ratio < 1) & (frequency > 1e6))[0]
        figures[role] = {"gain_1mhz": float(ratio[at]),
                         "unity_hz": float(frequency[below[0]]) if below.size else float("nan")}
    return figures


# fits and the model

def gm_points(runs, flavour):
    points = []
    for run in runs:
        for figure in run["cells"].values():
            points.append((figure["current"], figure[f"gm_{flavour}"], figure[f"aspect_{flavour}"]))
    return points


def fit(runs, temp_c):
    """The model's fitted parameters: the gm law of each forward flavour and the DAC current."""
    fits = {}
    for flavour in ("n", "p"):
        n, square, worst = lectune_model.fit_gm_law(gm_points(runs, flavour), temp_c)
        fits[f"gm_{flavour}"] = {"n": n, "i_square": square, "worst_pct": worst}
    currents = {}
    for role in runs[0]["cells"]:
        codes = np.array([run["code"] for run in runs], dtype=float)
        values = np.array([run["cells"][role]["current"] for run in runs])
        unit = float(np.sum(values * (2 + codes)) / np.sum((2 + codes) ** 2))
        spread = float(np.max(values) / np.min(values))
        currents[role] = {"tuned": spread > 1.5, "unit": unit, "mean": float(np.mean(values))}
    fits["current"] = currents
    return fits


def cell_gm(fits, figure, temp_c, current=None):
    current = figure["current"] if current is None else current
    n, p = fits["gm_n"], fits["gm_p"]
    return float(lectune_model.gm_law(current, n["n"], n["i_square"] * figure["aspect_n"], temp_c)
                 + lectune_model.gm_law(current, p["n"], p["i_square"] * figure["aspect_p"], temp_c))


def build_chain(run, fits, temp_c, stages):
    cells = {}
    for role, figure in run["cells"].items():
        cells[role] = lectune_model.CellModel(
            gm=cell_gm(fits, figure, temp_c), go=figure["gds_n"] + figure["gds_p"],
            c_total=figure["c_total"], c_feedback=figure["c_feedback"],
            c_feedforward=figure["c_feedforward"], c_output=figure["c_output"],
            inputs=dict(figure["inputs"]), g_follower=figure["g_follower"], g_shift=figure["g_shift"],
            c_shift=figure["c_shift"], c_shift_output=figure["c_shift_output"],
            c_output_shift=figure["c_output_shift"], c_shift_gate=figure["c_shift_gate"],
            c_gate_shift=figure["c_gate_shift"], current=figure["current"])
    if "noise" in run:
        for role, cell in cells.items():
            cell.noise_drain_a2 = run["noise"][role]["drain_a2"]
            cell.noise_gate_a2 = run["noise"][role]["gate_a2"]
    buffer = run["buffer"]
    last = f"{stages[-1]}_a3"
    cells[last].c_output += buffer["c_input"]
    model_buffer = lectune_model.BufferModel(buffer["gm"], buffer["gmbs"], buffer["g_out"],
                                             buffer["c_gate_source"], buffer["c_load"], buffer["c_input"],
                                             run.get("noise", {}).get("buffer_a2", 0.0))
    return lectune_model.ChainModel(cells, model_buffer, run["c_input"], list(stages), temp_c)


def fit_noise(run, chain):
    """Each group's noise density, from its share of the .noise output at the centre.

    A cell's forward devices give 4 k T gamma gm of drain noise, which reaches the output
    as the model's gain from the cell; its feedback group injects a current into the
    floating gate. Both halves are alike, so each half holds half of the group's power.
    Returns per-half densities and the excess factors gamma and I_f shot multiple.
    """
    measured = run["noise_output"]
    frequency = measured["frequency"]
    s = 2j * math.pi * frequency
    gains = chain.noise_gains(s)
    kt4 = 4 * lectune_model.BOLTZMANN * (chain.temp_c + 273.15)
    fitted = {}
    for role, cell in chain.cells.items():
        y11, _, y21, _ = cell.admittances(s)
        gain = abs(gains[role]) ** 2
        drain = measured[role]["forward"] / (2 * gain * abs(y11 / y21) ** 2)
        gate = measured[role]["feedback"] / (2 * gain)
        fitted[role] = {"drain_a2": drain, "gate_a2": gate, "gamma": drain / (kt4 * cell.gm),
                        "shot": gate / (2 * lectune_model.CHARGE * run["cells"][role]["i_follower"])}
    buffer = chain.buffer
    fitted["buffer_a2"] = measured["buffer"] / 2 * abs(
        buffer.gm + buffer.gmbs + buffer.g_out + s * buffer.c_load) ** 2
    fitted["frequency"] = frequency
    return fitted


def figures_at_code(runs, fits, code):
    """Block figures at any code, each linear in code between the codes simulated.

    The DAC makes every current linear in code, so the cells' currents are too; gm then
    follows from the gm law at that current.
    """
    codes = [run["code"] for run in runs]
    order = np.argsort(codes)
    codes = np.array(codes, dtype=float)[order]
    runs = [runs[index] for index in order]

    def blend(values):
        return float(np.interp(code, codes, np.array(values, dtype=float)))

    result = {"code": code, "cells": {}, "buffer": {}, "c_input": blend([run["c_input"] for run in runs])}
    for role in runs[0]["cells"]:
        figures = {}
        for key, first in runs[0]["cells"][role].items():
            if key == "inputs":
                figures[key] = {name: blend([run["cells"][role][key][name] for run in runs]) for name in first}
            else:
                figures[key] = blend([run["cells"][role][key] for run in runs])
        result["cells"][role] = figures
    for key in runs[0]["buffer"]:
        result["buffer"][key] = blend([run["buffer"][key] for run in runs])
    if all("noise" in run for run in runs):
        result["noise"] = {role: {key: blend([run["noise"][role][key] for run in runs])
                                  for key in runs[0]["noise"][role]}
                           for role in runs[0]["cells"]}
        result["noise"]["buffer_a2"] = blend([run["noise"]["buffer_a2"] for run in runs])
    return result


def centre_error_pct(pairs):
    """Largest |model - transistors| / transistors in percent, over (model, transistors) pairs."""
    if not pairs:
        raise ValueError("no centre to compare")
    errors = []
    for model, transistors in pairs:
        if not (transistors > 0 and math.isfinite(model) and model > 0):
            raise ValueError(f"bad centre pair {model}, {transistors}")
        errors.append(abs(model - transistors) / transistors * 100)
    return max(errors)


FITTED = ("fitted from block figures of the seeded .op and .ac: the gm law (n, I_spec) of each forward "
          "flavour from every cell's gm and current at the three codes; each cell's output conductance, "
          "follower and shifter conductances and its capacitances (netlist MIM and wiring, device "
          "charges) at each code; the buffer's conductances and load")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--records", action="store_true",
                        help="also run .noise and a centre tone at each code, for the model's records")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            if not arguments.out:
                raise BenchError("--corner needs --out")
            setup = standalone(arguments.corner, arguments.out)
        else:
            setup = from_signoff(os.environ)
        codes = [int(text) for text in arguments.codes.split(",")]
        design = Design(setup.netlist.read_text(), (ROOT / "spice" / "lectune_top.spice").read_text(),
                        (ROOT / "benches" / "harness.inc").read_text())
        runs = run_codes(setup, design, codes, arguments.records)
        fits = fit(runs, setup.temp_c)
        pairs = []
        for run in runs:
            chain = build_chain(run, fits, setup.temp_c, design.stages)
            run["model"] = chain.figures()
            run["model_centre_hz"] = run["model"]["centre_mhz"] * 1e6
            run["stage_figures"] = {stage: lectune_model.stage_figures(*chain.stage_cells(stage), stage)
                                    for stage in design.stages}
            pairs.append((run["model_centre_hz"], run["centre_hz"]))
            if arguments.records:
                run["noise"] = fit_noise(run, chain)
        error = centre_error_pct(pairs)
    except (BenchError, core_netlist.NetlistError, ValueError, KeyError, OSError) as error_text:
        print(f"model_bench: error: {error_text}", file=sys.stderr)
        return 1
    (setup.directory / "model_parameters.json").write_text(json.dumps(
        {"corner": setup.corner, "temp_c": setup.temp_c, "vdd": setup.vdd, "stages": design.stages,
         "fits": fits, "runs": runs}, indent=1, default=float))
    print(f"note: {FITTED}")
    for flavour in ("n", "p"):
        law = fits[f"gm_{flavour}"]
        print(f"note: {flavour}-flavour gm law n = {law['n']:.4f}, I_spec per square = "
              f"{law['i_square'] * 1e9:.2f} nA, worst point {law['worst_pct']:.2f} %")
    for role, law in fits["current"].items():
        if law["tuned"]:
            print(f"note: {role} draws {law['unit'] * 1e6:.4g} uA per half for each unit of (2 + code)")
    for run in runs:
        code = run["code"]
        print(f"op_check_mv_code{code} = {run['op_check_mv']:.4g}")
        print(f"transistor_centre_mhz_code{code} = {run['centre_hz'] / 1e6:.6g}")
        print(f"model_centre_mhz_code{code} = {run['model_centre_hz'] / 1e6:.6g}")
        tuned = f"{design.stages[0]}_a1"
        print(f"model_a1_gm_us_code{code} = {cell_gm(fits, run['cells'][tuned], setup.temp_c) * 1e6:.5g}")
        print(f"note: code {code} peak gain {run['model']['peak_gain_db']:.2f} dB in the model, "
              f"{run['peak_gain_db']:.2f} dB on the transistors")
        for stage, figures in run["stage_figures"].items():
            print(f"note: code {code} {stage} as the reference biquad of its cells' own poles: "
                  f"w1 {figures['w1_hz'] / 1e6:.1f} MHz, w3 {figures['w3_hz'] / 1e6:.1f} MHz, "
                  f"A2 {figures['w2_hz'] / 1e6:.0f} MHz, G {figures['gain']:.2f}, G q/k {figures['loop']:.2f}, "
                  f"w0 {figures['w0_hz'] / 1e6:.1f} MHz, Q {figures['q']:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    print(f"centre_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
