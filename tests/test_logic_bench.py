"""Tests for scripts/logic_bench.py."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_bench"
BENCH_LOG = (CASES / "bench.log").read_text()
RESET_LOG = (CASES / "reset.log").read_text()
FLOPS = CASES / "flops.v"


def bench(text=BENCH_LOG):
    values = logic_bench.read_summary(text, logic_bench.BENCH_FIGURES, "bench")
    return logic_bench.judge_bench(values, "bench")


def reset(text=RESET_LOG):
    values = logic_bench.read_summary(text, logic_bench.RESET_FIGURES, "reset")
    return logic_bench.judge_reset(values, "reset")


# Known answers

def test_bench_failures_read():
    assert bench() == 3


def test_reset_counts_unknown_outputs_and_states_never_released():
    assert reset() == 5
    assert reset(RESET_LOG.replace("never_released = 2", "never_released = 0")) == 3


# Summaries that must fail

@pytest.mark.parametrize("line", ["bench_failures = 3", "bench_checks = 158315",
                                  "bench_releases = 506"])
def test_missing_bench_line_fails(line):
    with pytest.raises(logic_bench.LogicError, match="no "):
        bench(BENCH_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("garbled", ["bench_failures = 3x", "bench_failures = -3",
                                     "bench_failures = ", "bench_failures = 3.0",
                                     "bench_failures  = 3"])
def test_garbled_bench_line_fails(garbled):
    with pytest.raises(logic_bench.LogicError, match="cannot read"):
        bench(BENCH_LOG.replace("bench_failures = 3", garbled))


def test_line_printed_twice_fails():
    with pytest.raises(logic_bench.LogicError, match="twice"):
        bench(BENCH_LOG + "bench_failures = 0\n")


def test_simulator_error_fails():
    with pytest.raises(logic_bench.LogicError, match="ERROR"):
        bench("ERROR: sequencer_bench.sv:40: $display argument\n" + BENCH_LOG)


def test_bench_that_never_released_fails():
    with pytest.raises(logic_bench.LogicError, match="bench_releases"):
        bench(BENCH_LOG.replace("bench_releases = 506", "bench_releases = 0"))


def test_missing_reset_line_fails():
    with pytest.raises(logic_bench.LogicError, match="never_released"):
        reset(RESET_LOG.replace("never_released = 2\n", ""))


def test_reset_test_short_of_states_fails():
    with pytest.raises(logic_bench.LogicError, match="runs for 8"):
        reset(RESET_LOG.replace("reset_runs = 4108", "reset_runs = 4095"))


def test_states_that_did_not_load_fail():
    with pytest.raises(logic_bench.LogicError, match="did not load"):
        reset(RESET_LOG.replace("reset_load_errors = 0", "reset_load_errors = 1"))


# Flip-flops of a netlist

def test_flops_found_in_netlist_order():
    flops = logic_bench.netlist_flops(FLOPS)
    assert flops == [("state_reg[0]$flop", ("RESET_B",)), ("_4_", ("DE",))]


def test_flops_module_loads_every_flop():
    text = logic_bench.flops_module(logic_bench.netlist_flops(FLOPS), "flops.v")
    assert "return 2;" in text
    assert "force reset_test.dut.\\state_reg[0]$flop .D = value_0;" in text
    assert "force reset_test.dut.\\state_reg[0]$flop .RESET_B = 1'b1;" in text
    assert "force reset_test.dut._4_.DE = 1'b1;" in text
    assert ("{reset_test.dut._4_.Q, reset_test.dut.\\state_reg[0]$flop .Q} !== "
            "{value_1, value_0}") in text
    assert text.count("force ") == text.count("release ") + 1


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "cannot load"),
    (".CLK(clk),\n    .D(code[1])", ".CLK(en),\n    .D(code[1])", "not clocked by clk"),
    ("module lectune_sequencer", "module other", "no module"),
])
def test_unusable_flops_fail(tmp_path, old, new, message):
    text = FLOPS.read_text()
    assert old in text
    netlist = tmp_path / "flops.v"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(logic_bench.LogicError, match=message):
        logic_bench.netlist_flops(netlist)


def test_netlist_without_flops_fails(tmp_path):
    netlist = tmp_path / "none.v"
    netlist.write_text("module lectune_sequencer(a, y);\n  input a;\n  output y;\n"
                       "  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(logic_bench.LogicError, match="no flip-flop"):
        logic_bench.netlist_flops(netlist)


# Whole runs with the simulator replaced

def fake_simulator(monkeypatch, failures, unknown):
    def simulate(name, sources, top, defines, out, seed):
        view, kind = name.split("_")
        if kind == "bench":
            return BENCH_LOG.replace("bench_failures = 3", f"bench_failures = {failures[view]}")
        return RESET_LOG.replace("unknown_outputs = 3", f"unknown_outputs = {unknown[view]}")
    monkeypatch.setattr(logic_bench, "simulate", simulate)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def arguments(tmp_path, netlist=FLOPS):
    copy = tmp_path / "netlist.v"
    if netlist.exists():
        shutil.copy(netlist, copy)
    return ["--netlist", str(copy), "--out", str(tmp_path / "out")]


@pytest.mark.parametrize("first, second", [(4, 0), (0, 4)])
def test_views_add_up_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    fake_simulator(monkeypatch, {"rtl": first, "netlist": second},
                   {"rtl": second, "netlist": first + 1})
    assert logic_bench.main(arguments(tmp_path)) == 0
    printed = capsys.readouterr().out
    # each reset log also holds two states never released
    assert figures(printed) == {"failures": "4", "unknown_outputs": "9"}
    assert printed.splitlines()[-2:] == ["failures = 4", "unknown_outputs = 9"]


def test_missing_summary_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "simulate", lambda *args: "seed 1\n")
    assert logic_bench.main(arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "no bench_" in captured.err


def test_missing_netlist_fails(tmp_path, capsys):
    assert logic_bench.main(arguments(tmp_path, tmp_path / "absent.v")) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {} and "missing file" in captured.err


def test_netlist_older_than_rtl_fails(tmp_path, monkeypatch, capsys):
    fake_simulator(monkeypatch, {"rtl": 0, "netlist": 0}, {"rtl": 0, "netlist": 0})
    options = arguments(tmp_path)
    os.utime(options[1], (0, 0))
    assert logic_bench.main(options) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {} and "make sequencer" in captured.err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    assert logic_bench.main(arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {} and "missing tool: iverilog" in captured.err


# The real bench on the RTL, clean and with the planted fault

def rtl_bench(rtl, out):
    sources = [ROOT / "benches/logic/sequencer_bench.sv", ROOT / "benches/logic/sequencer_model.sv", rtl]
    text = logic_bench.simulate("rtl_bench", sources, "sequencer_bench", [], out, 1)
    return bench(text)


def test_rtl_bench_clean_and_with_fault(tmp_path):
    assert rtl_bench(ROOT / "rtl/lectune_sequencer.sv", tmp_path) == 0

    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/lectune_sequencer.sv", copy / "rtl")
    patch = ROOT / "tests/faults/code_compare_without_lsb.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    assert rtl_bench(copy / "rtl/lectune_sequencer.sv", tmp_path) > 100
