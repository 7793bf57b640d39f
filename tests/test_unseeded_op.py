import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import unseeded_op  # noqa: E402

SCRIPT = ROOT / "scripts" / "unseeded_op.py"

# resets at 1.8, 1.5 and 1.2 V inside the top and ready at 0.9 V, so a swapped probe shows
DECK = """* unseeded test
.subckt top ready
v1 rst1 0 1.8
r1 rst1 rst2 1k
r2 rst2 rst3 1k
r3 rst3 ready 1k
r4 ready 0 3k
.ends
xtop ready top
.control
tran 1n 10n
wrnodev snap.ic
.endc
.end
"""


def test_control_block_replaced():
    out = unseeded_op.unseeded_deck(DECK)
    assert "wrnodev" not in out
    assert out.count(".control") == 1 and out.count(".endc") == 1
    assert "r4 ready 0 3k" in out
    assert 'echo "unseeded_rst1_v = $&unseeded_rst1_v"' in out


def test_ngspice_reads_known_levels(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    out = tmp_path / "unseeded.sp"
    assert subprocess.run([sys.executable, str(SCRIPT), str(deck), str(out)]).returncode == 0
    result = subprocess.run(["ngspice", "-b", str(out)], capture_output=True, text=True, cwd=tmp_path,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("unseeded_"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures["unseeded_rst1_v"] == pytest.approx(1.8, rel=1e-6)
    assert figures["unseeded_rst2_v"] == pytest.approx(1.5, rel=1e-6)
    assert figures["unseeded_rst3_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["unseeded_ready_v"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("damage", ["seeded", "no control", "two controls"])
def test_bad_deck_fails(tmp_path, damage):
    text = DECK
    if damage == "seeded":
        text = text.replace("* unseeded test\n", "* unseeded test\n.nodeset v(a)=1\n")
    elif damage == "no control":
        text = text.replace(".control\ntran 1n 10n\nwrnodev snap.ic\n.endc\n", "")
    else:
        text = text.replace(".end\n", ".control\nop\n.endc\n.end\n")
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    out = tmp_path / "unseeded.sp"
    assert subprocess.run([sys.executable, str(SCRIPT), str(deck), str(out)]).returncode != 0
    assert not out.exists()


def test_missing_deck_fails(tmp_path):
    assert subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.sp"),
                           str(tmp_path / "o.sp")]).returncode != 0


def test_variable_block_is_kept():
    text = DECK.replace(".end\n", ".control\nset stagenodes_schematic = ( a b )\n.endc\n.end\n")
    out = unseeded_op.unseeded_deck(text)
    assert "set stagenodes_schematic = ( a b )" in out
    assert out.count(".control") == 2 and "tran 1n 10n" not in out
