#!/usr/bin/env python3
"""Icarus logic bench and reset test of lectune_sequencer, on the RTL and on the synthesised netlist.

Prints failures (the self-checking bench) and unknown_outputs (the reset test, with the
states that were not released in time), each summed over both views.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gate_netlist  # noqa: E402

RTL = "rtl/lectune_sequencer.sv"
NETLIST_SOURCES = ("rtl/lectune_sequencer.sv", "rtl/synth.ys")
NETLIST = "build/rtl/lectune_sequencer.v"
BENCHES = "benches/logic"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_PREFIX = "sky130_fd_sc_hd__"

BENCH_FIGURES = ("bench_releases", "bench_restarts_released", "bench_restarts_counting",
                 "bench_resets_counting", "bench_checks", "bench_failures")
RESET_FIGURES = ("reset_runs", "reset_checks", "reset_flops", "reset_load_errors",
                 "reset_most_edges", "unknown_outputs", "never_released")

# Positive-edge flip-flops of the kit and the pins held high while a state is loaded
# (asynchronous clears and sets, data enables). Any other sequential cell stops the run.
FLOP_CELLS = {
    "dfrtp": ("RESET_B",), "dfrbp": ("RESET_B",), "dfstp": ("SET_B",), "dfsbp": ("SET_B",),
    "dfbbp": ("RESET_B", "SET_B"), "dfxtp": (), "dfxbp": (), "edfxtp": ("DE",), "edfxbp": ("DE",),
}
SEQUENTIAL = re.compile(r"^(s?e?df|s?dl)")


class LogicError(Exception):
    pass


# Summaries

def read_summary(text, names, source):
    """Return {name: value} for the 'name = integer' lines of a run, each exactly once."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("ERROR"):
            raise LogicError(f"{source}: {line}")
        name = line.split(" ", 1)[0]
        if name not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match:
            raise LogicError(f"{source}: cannot read '{line}'")
        if name in values:
            raise LogicError(f"{source}: {name} printed twice")
        values[name] = int(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicError(f"{source}: no {', '.join(missing)} line")
    return values


def judge_bench(values, source):
    """Return the failure count, once the run shows that it reached every case it counts."""
    for name in BENCH_FIGURES[:-1]:
        if values[name] == 0:
            raise LogicError(f"{source}: {name} is 0, so the bench did not run its cases")
    return values["bench_failures"]


def judge_reset(values, source):
    """Return unknown outputs plus states never released, once every state was loaded."""
    flops = values["reset_flops"]
    if flops == 0 or values["reset_checks"] == 0:
        raise LogicError(f"{source}: no flip-flop state was tried")
    if values["reset_runs"] < 16 * 2 ** flops:
        raise LogicError(f"{source}: {values['reset_runs']} runs for {flops} flip-flops "
                         "and 16 codes")
    if values["reset_load_errors"]:
        raise LogicError(f"{source}: {values['reset_load_errors']} states did not load")
    return values["unknown_outputs"] + values["never_released"]


# Flip-flop access on the netlist

def verilog_name(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return f"\\{name} "


def netlist_flops(netlist_path):
    """Return [(instance, asynchronous pins)] of the netlist's flip-flops, in netlist order."""
    modules = gate_netlist.read_verilog(str(netlist_path))
    chosen = [module for module in modules if module.name == "lectune_sequencer"]
    if not chosen:
        raise LogicError(f"{netlist_path}: no module lectune_sequencer")
    flops = []
    for cell, instance, pins, line in chosen[0].instances:
        base = re.sub(r"_\d+$", "", cell[len(CELL_PREFIX):]) if cell.startswith(CELL_PREFIX) else cell
        if base in FLOP_CELLS:
            if pins.get("CLK") != "clk":
                raise LogicError(f"{netlist_path}:{line}: flip-flop {instance} is not clocked by clk")
            flops.append((instance, FLOP_CELLS[base]))
        elif SEQUENTIAL.match(base):
            raise LogicError(f"{netlist_path}:{line}: cannot load a state into {cell} ({instance})")
    if not flops:
        raise LogicError(f"{netlist_path}: no flip-flop found")
    if len(flops) > 16:
        raise LogicError(f"{netlist_path}: {len(flops)} flip-flops are too many to try every state")
    return flops


def flops_module(flops, netlist_path):
    """Write the reset test's sequencer_flops module for the netlist's flip-flops."""
    paths = [f"reset_test.dut.{verilog_name(instance)}" for instance, _pins in flops]
    values = [f"value_{index}" for index in range(len(flops))]
    lines = [
        f"// Flip-flop access for the reset test on {netlist_path}, written by scripts/logic_bench.py",
        "",
        "`timescale 1ns / 1ps",
        "",
        "module sequencer_flops;",
        "",
        f"    logic {', '.join(values)};",
        "    int load_errors = 0;",
        "",
        "    function automatic int count();",
        f"        return {len(flops)};",
        "    endfunction",
        "",
        "    // Each flip-flop takes its value from a forced D on one clock pulse, with its",
        "    // clear, set and enable pins held high, and the loaded values are read back.",
        "    task load_values();",
    ]
    for path, value, (_instance, pins) in zip(paths, values, flops):
        lines.append(f"        force {path}.D = {value};")
        lines.extend(f"        force {path}.{pin} = 1'b1;" for pin in pins)
    read_back = ", ".join(f"{path}.Q" for path in reversed(paths))
    expected = ", ".join(reversed(values))
    lines += [
        "        force reset_test.dut.clk = 1'b0;",
        "        #1 force reset_test.dut.clk = 1'b1;",
        "        #2;",
        f"        if ({{{read_back}}} !== {{{expected}}})",
        "            load_errors++;",
        "        release reset_test.dut.clk;",
    ]
    for path, (_instance, pins) in zip(paths, flops):
        lines.append(f"        release {path}.D;")
        lines.extend(f"        release {path}.{pin};" for pin in pins)
    lines += [
        "    endtask",
        "",
        "    task load(input int bits);",
    ]
    lines.extend(f"        {value} = bits[{index}];" for index, value in enumerate(values))
    lines += [
        "        load_values();",
        "    endtask",
        "",
        "    task load_unknown();",
    ]
    lines.extend(f"        {value} = 1'bx;" for value in values)
    lines += [
        "        load_values();",
        "    endtask",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# Runs

def need_file(path):
    if not Path(path).is_file():
        raise LogicError(f"missing file: {path}")
    return str(path)


def simulate(name, sources, top, defines, out, seed):
    vvp_file = out / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp_file)]
    compile_command += [f"-D{define}" for define in defines] + [need_file(path) for path in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True, cwd=ROOT)
    (out / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name}: iverilog failed:\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(vvp_file), f"+seed={seed}"],
                            capture_output=True, text=True, cwd=ROOT)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def run(arguments):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    benches = ROOT / BENCHES
    netlist = ROOT / arguments.netlist
    need_file(netlist)
    for source in NETLIST_SOURCES:
        if (ROOT / source).stat().st_mtime > netlist.stat().st_mtime:
            raise LogicError(f"{arguments.netlist} is older than {source}: run make sequencer")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    cell_sources = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
    cell_defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]

    flops_file = out / "netlist_flops.sv"
    flops_file.write_text(flops_module(netlist_flops(netlist), arguments.netlist))

    views = {
        "rtl": ([ROOT / RTL], [], benches / "rtl_flops.sv"),
        "netlist": ([netlist] + cell_sources, cell_defines, flops_file),
    }
    failures = 0
    unknown = 0
    for view, (design, defines, flops) in views.items():
        bench_sources = [benches / "sequencer_bench.sv", benches / "sequencer_model.sv"] + design
        text = simulate(f"{view}_bench", bench_sources, "sequencer_bench", defines, out,
                        arguments.seed)
        bench = read_summary(text, BENCH_FIGURES, f"{view} bench")
        view_failures = judge_bench(bench, f"{view} bench")

        reset_sources = [benches / "reset_test.sv", flops] + design
        text = simulate(f"{view}_reset", reset_sources, "reset_test", defines, out, arguments.seed)
        reset = read_summary(text, RESET_FIGURES, f"{view} reset test")
        view_unknown = judge_reset(reset, f"{view} reset test")

        print(f"{view}: {bench['bench_checks']} checks with {view_failures} failed, "
              f"{bench['bench_releases']} releases; {reset['reset_runs']} reset runs over "
              f"{reset['reset_flops']} flip-flops with {reset['unknown_outputs']} unknown outputs, "
              f"{reset['never_released']} not released, at most {reset['reset_most_edges']} edges")
        failures += view_failures
        unknown += view_unknown
    return failures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=NETLIST, help="gate-level Verilog from make sequencer")
    parser.add_argument("--out", default="build/logic", help="folder for the compiled benches and logs")
    parser.add_argument("--seed", type=int, default=1, help="seed of the bench's random events")
    arguments = parser.parse_args(argv)
    try:
        failures, unknown = run(arguments)
    except (LogicError, gate_netlist.NetlistError, OSError) as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
