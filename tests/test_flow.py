import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", REPO / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def reverse_paths(section):
    head, *paths = section.split("Startpoint: ")
    return head + "".join("Startpoint: " + path for path in reversed(paths))


# route violations

def test_clean_route():
    assert flow.route_violations(CASES / "clean.rpt", CASES / "clean.json") == 0


def test_two_violations():
    assert flow.route_violations(CASES / "two.rpt", CASES / "two.json") == 2


def test_report_and_metrics_disagree():
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.route_violations(CASES / "two.rpt", CASES / "clean.json")
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(CASES / "clean.rpt", CASES / "two.json")


def test_garbled_route_report():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_violations(CASES / "garbled.rpt", CASES / "two.json")


def test_missing_route_report(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "clean.json")


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors__iter:0": 0}',
                                     '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": 0'])
def test_route_metrics_without_count(tmp_path, metrics):
    (tmp_path / "route.json").write_text(metrics)
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(CASES / "clean.rpt", tmp_path / "route.json")


# slack

def test_known_slacks():
    assert flow.corner_slacks(CASES / "met.log") == (3.0247, 0.3352)


def test_negative_slacks_keep_their_sign():
    assert flow.corner_slacks(CASES / "violated.log") == (-0.4321, -0.0215)


@pytest.mark.parametrize("case, setup, hold", [("met.log", 3.0247, 0.3352),
                                               ("violated.log", -0.4321, -0.0215)])
def test_worse_path_in_either_order(case, setup, hold):
    parts = flow.sections((CASES / case).read_text())
    assert parts["max"].index("9.3894") < parts["max"].index(f"{setup:.4f}")
    assert parts["min"].index(f"{hold:.4f}") < parts["min"].index("1.2234")
    for section, expected in (("max", setup), ("min", hold)):
        assert flow.worst_slack(parts[section], section) == expected
        assert flow.worst_slack(reverse_paths(parts[section]), section) == expected


def test_missing_timing_log(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.corner_slacks(tmp_path / "slow.log")


@pytest.mark.parametrize("old, new, message", [
    ("3.0247   slack (MET)", "3.02.47   slack (MET)", "paths"),
    ("3.0247   slack (MET)", "-3.0247   slack (MET)", "marked MET"),
    ("-0.4321   slack (VIOLATED)", "0.4321   slack (VIOLATED)", "marked VIOLATED"),
    ("Path Type: min\n\n    Delay      Time   Description\n---"
     "----------------------------------------------------------\n   0.5245",
     "Path Type: max\n\n    Delay      Time   Description\n---"
     "----------------------------------------------------------\n   0.5245", "path types"),
    ("== min\n", "== hold\n", "no min section"),
    ("== check_setup\n", "== check_setup\nWarning: There are 4 unconstrained endpoints.\n", "check_setup"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers.", "parasitics"),
])
def test_garbled_timing_log(tmp_path, old, new, message):
    for case in ("met.log", "violated.log"):
        text = (CASES / case).read_text()
        if old not in text:
            continue
        path = edited(tmp_path, case, old, new)
        with pytest.raises(flow.FlowError, match=message):
            flow.corner_slacks(path)
        break
    else:
        pytest.fail(f"no case holds {old!r}")


def test_no_paths(tmp_path):
    text = (CASES / "met.log").read_text()
    path = tmp_path / "slow.log"
    path.write_text(text[:text.index("== max")] + "== max\nNo paths found.\n" + text[text.index("== min"):])
    with pytest.raises(flow.FlowError, match="no max path"):
        flow.corner_slacks(path)


# whole script

def test_no_figures_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(REPO / "flow" / "run.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow:" in result.stderr
