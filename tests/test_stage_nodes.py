import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import stage_nodes  # noqa: E402

HARNESS = """.control
set stagenodes_schematic = ( xtop.xcore.xgain.fgp xtop.xcore.g1p
+ xtop.xcore.xbp1.fg1p xtop.corep outp )
.endc
"""

SCHEMATIC_CORE = """.subckt lectune_core inp inn outp outn vdd vss
xgain inp inn g1p g1n vw_n en_n vf_n vf_p rst1 rst1b vdd vss lectune_gain
xbp1 g1p g1n bp1p bp1n bp1p bp1n vt_n vw_n en_n vf_n vf_p rst2 rst2b vdd vss lectune_bandpass
.ends lectune_core
"""

FLAT_CORE = """.subckt lectune_core inp inn outp outn vdd vss
X0 bp1n xbp1_fg3n xbp1_xa3_vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X1 g1n xbp1_fg1n sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends
"""


def write_run(folder, core):
    (folder / "cells.spice").write_text(core)
    (folder / "harness.inc").write_text(HARNESS)
    deck = folder / "run.sp"
    deck.write_text("* bench\n.include cells.spice\n.include harness.inc\n.control\nop\n.endc\n.end\n")
    return deck


def staged_names(path):
    line = next(line for line in path.read_text().splitlines() if line.startswith("set stagenodes ="))
    return line.split("(")[1].split(")")[0].split()


def test_schematic_core_keeps_the_dotted_names(tmp_path):
    deck = write_run(tmp_path, SCHEMATIC_CORE)
    assert stage_nodes.main(["stage_nodes.py", str(deck), str(tmp_path / "nodes.sp")]) == 0
    assert staged_names(tmp_path / "nodes.sp") == [
        "xtop.xcore.xgain.fgp", "xtop.xcore.g1p", "xtop.xcore.xbp1.fg1p", "xtop.corep", "outp"]


def test_extracted_core_takes_the_flat_names(tmp_path):
    deck = write_run(tmp_path, FLAT_CORE)
    assert stage_nodes.main(["stage_nodes.py", str(deck), str(tmp_path / "nodes.sp")]) == 0
    lines = (tmp_path / "nodes.sp").read_text().splitlines()
    # a control block and nothing else, so sourcing it makes an empty circuit
    assert lines[0].startswith("*") and lines[1] == ".control" and lines[-1] == ".end"
    assert not [line for line in lines[2:-2] if not line.startswith("set ")]
    assert staged_names(tmp_path / "nodes.sp") == [
        "xtop.xcore.xgain_fgp", "xtop.xcore.g1p", "xtop.xcore.xbp1_fg1p", "xtop.corep", "outp"]


def test_two_core_definitions_fail(tmp_path):
    deck = write_run(tmp_path, SCHEMATIC_CORE + FLAT_CORE)
    assert stage_nodes.main(["stage_nodes.py", str(deck), str(tmp_path / "nodes.sp")]) == 1


def test_missing_include_or_list_fails(tmp_path):
    deck = write_run(tmp_path, FLAT_CORE)
    (tmp_path / "harness.inc").write_text(".control\nset other = ( a )\n.endc\n")
    assert stage_nodes.main(["stage_nodes.py", str(deck), str(tmp_path / "nodes.sp")]) == 1
    (tmp_path / "harness.inc").unlink()
    assert stage_nodes.main(["stage_nodes.py", str(deck), str(tmp_path / "nodes.sp")]) == 1


def test_core_in_a_nested_quoted_include(tmp_path):
    deck = write_run(tmp_path, "")
    (tmp_path / "extra").mkdir()
    (tmp_path / "extra" / "core.spice").write_text(FLAT_CORE)
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "extra" / "core.spice"}"\n')
    assert stage_nodes.main(["stage_nodes.py", str(deck), str(tmp_path / "nodes.sp")]) == 0
    assert staged_names(tmp_path / "nodes.sp")[0] == "xtop.xcore.xgain_fgp"
