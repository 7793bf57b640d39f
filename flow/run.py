#!/usr/bin/env python3
"""lectune_sequencer through OpenROAD-flow-scripts, routed and timed at its slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "lectune_sequencer"
CORNERS = ("slow", "fast")

TIMING_TCL = """\
{libraries}
read_verilog {{{netlist}}}
link_design {design}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== annotation"
report_parasitic_annotation
puts "== check_setup"
check_setup -verbose
puts "== max"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "== min"
report_checks -path_delay min -group_path_count 1 -digits 4
"""

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$")
DRC_LINE = re.compile(r"^(violation type: .+|\t(srcs|comment|congestion information): .*"
                      r"|\tbbox = \(.+\) - \(.+\) on Layer \S+)$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# Reports to figures

def route_violations(drc_report, route_metrics):
    """Violations left after detailed routing, counted in its DRC report, which must
    agree with the count in the routing step's metrics."""
    count = 0
    for number, line in enumerate(read_text(drc_report).splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise FlowError(f"{drc_report}:{number}: unexpected line: {line.strip()[:80]}")
        count += line.startswith("violation type: ")

    try:
        metrics = json.loads(read_text(route_metrics))
        reported = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"{route_metrics}: no detailedroute__route__drc_errors") from None
    if type(reported) is not int:
        raise FlowError(f"{route_metrics}: detailedroute__route__drc_errors is {reported!r}")
    if reported != count:
        raise FlowError(f"{drc_report} lists {count} violations, {route_metrics} gives {reported}")
    return count


def worst_slack(text, path_type):
    """Least slack of the paths in report_checks output, each of which must be of path_type."""
    slacks, types, starts = [], [], 0
    for line in text.splitlines():
        starts += line.startswith("Startpoint: ")
        match = PATH_TYPE.match(line)
        if match:
            types.append(match.group(1))
        match = SLACK.match(line)
        if match:
            if match.group(1).startswith("-") != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack {match.group(1)} marked {match.group(2)}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"no {path_type} path in the report")
    if not starts == len(types) == len(slacks) or set(types) != {path_type}:
        raise FlowError(f"{starts} paths, {len(types)} path types and {len(slacks)} slacks "
                        f"in the {path_type} report")
    return min(slacks)


def sections(text):
    parts, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in parts:
                raise FlowError(f"section {name} twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return {name: "\n".join(lines) for name, lines in parts.items()}


def corner_slacks(log):
    """Worst setup and hold slack from one corner's timing log."""
    parts = sections(read_text(log))
    missing = [name for name in ("annotation", "check_setup", "max", "min") if name not in parts]
    if missing:
        raise FlowError(f"{log}: no {', '.join(missing)} section")

    annotation = parts["annotation"]
    if not (re.search(r"^Found 0 unannotated drivers\.$", annotation, re.M)
            and re.search(r"^Found 0 partially unannotated drivers\.$", annotation, re.M)):
        raise FlowError(f"{log}: parasitics missing on some nets")
    if parts["check_setup"].strip():
        raise FlowError(f"{log}: check_setup warns: {parts['check_setup'].strip().splitlines()[0]}")

    try:
        return worst_slack(parts["max"], "max"), worst_slack(parts["min"], "min")
    except FlowError as error:
        raise FlowError(f"{log}: {error}") from None


# Flow and timing runs

def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def run(command, **options):
    try:
        return subprocess.run(command, **options)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None


def make(work, *targets, log=None):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    env = dict(os.environ, FLOW_HOME=str(flow_home()), TMPDIR="/tmp")
    if log is None:
        result = run(command, cwd=work, env=env, capture_output=True, text=True)
        if result.returncode:
            raise FlowError(f"make {' '.join(targets)} failed: {result.stderr.strip()[-300:]}")
        return result.stdout
    with open(log, "w") as stream:
        result = run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}), see {log}")


def flow_variables(work, *names):
    values = {}
    for line in make(work, *(f"print-{name}" for name in names)).splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's configuration gives no {name}")
    return values


def run_timing(corner, liberty, results, log):
    script = log.with_suffix(".tcl")
    libraries = "\n".join(f"read_liberty {{{path}}}" for path in liberty.split())
    script.write_text(TIMING_TCL.format(libraries=libraries, netlist=results / "6_final.v", design=DESIGN,
                                        sdc=SDC, spef=results / "6_final.spef"))
    with open(log, "w") as stream:
        result = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                     cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"timing at the {corner} corner failed (exit {result.returncode}), see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="folder for every output of the flow, emptied first")
    work = parser.parse_args().work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    (work / "timing").mkdir(parents=True)

    variables = flow_variables(work, "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                               *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))
    make(work, "finish", log=work / "flow.log")
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # Each corner is timed in a session of its own, with its Liberty alone.
    slacks = {}
    for corner in CORNERS:
        log = work / "timing" / f"{corner}.log"
        run_timing(corner, variables[f"{corner.upper()}_LIB_FILES"], results, log)
        slacks[corner] = corner_slacks(log)

    violations = route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                  Path(variables["LOG_DIR"]) / "5_2_route.json")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
