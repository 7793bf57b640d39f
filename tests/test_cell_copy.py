import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_copy  # noqa: E402

SCRIPT = ROOT / "scripts" / "cell_copy.py"


def test_hash_nodes_renamed_and_comments_kept():
    text = "* note # kept\n.subckt inv A Y VPWR VGND\nX0 a_12_4# A VGND VGND nfet w=1 l=1\n.ends\n"
    out = cell_copy.rename_nodes(text)
    assert "* note # kept" in out
    assert "X0 a_12_4_h A VGND VGND nfet w=1 l=1" in out
    assert "#" not in out.splitlines()[2]


def test_cli_writes_copy(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt c A\nX1 a# A 0 0 nfet\n.ends\n")
    out = tmp_path / "out.spice"
    subprocess.run([sys.executable, str(SCRIPT), "--cells", str(cells), "-o", str(out)], check=True)
    assert "X1 a_h A 0 0 nfet" in out.read_text()


@pytest.mark.parametrize("content", [None, "garbage without cells\n"])
def test_missing_or_garbled_input_fails(tmp_path, content):
    cells = tmp_path / "cells.spice"
    if content is not None:
        cells.write_text(content)
    result = subprocess.run([sys.executable, str(SCRIPT), "--cells", str(cells), "-o", str(tmp_path / "o")])
    assert result.returncode != 0
