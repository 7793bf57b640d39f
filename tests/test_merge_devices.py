import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import merge_devices  # noqa: E402

NETLIST = """* extracted
.subckt core a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=1
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=1
X2 a h vss vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=1
X3 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 b a sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 a vss 1e-15
.ends core
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def fields(line):
    return dict(field.split("=") for field in line if "=" in field)


def test_parallel_units_merge_with_their_areas_kept():
    merged = instances(merge_devices.merge(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X3", "X4"]
    unit = fields(merged["X0"])
    assert unit["m"] == "2" and unit["w"] == "2" and unit["l"] == "1"
    # X0 drains on a, X1 sources on a: a's side holds 0.62 + 0.31 over two units
    nets = merged["X0"][1:5]
    a_side = "ad" if nets[0] == "a" else "as"
    vss_side = "as" if a_side == "ad" else "ad"
    assert float(unit[a_side]) == pytest.approx((0.62 + 0.31) / 2)
    assert float(unit[vss_side]) == pytest.approx((0.31 + 0.31) / 2)
    # another gate, and a capacitor the other way round, stay apart
    assert "m" not in fields(merged["X2"]) and "m" not in fields(merged["X4"])
    assert fields(merged["X3"])["m"] == "2"


def test_other_lines_pass_unchanged():
    text = merge_devices.merge(NETLIST)
    assert "C0 a vss 1e-15" in text and text.splitlines()[-1] == ".ends core"


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(merge_devices.MergeError):
        merge_devices.merge(NETLIST.replace("X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.31",
                                            "X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=zz", 1))
    with pytest.raises(merge_devices.MergeError):
        merge_devices.merge("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1\n")
    with pytest.raises(merge_devices.MergeError):
        merge_devices.merge(NETLIST.replace("X2 a h vss vss", "X2 a h vss", 1))
    assert merge_devices.main(["merge_devices.py", str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1
