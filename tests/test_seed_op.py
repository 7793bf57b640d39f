import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seed_op  # noqa: E402

SCRIPT = ROOT / "scripts" / "seed_op.py"
SNAPSHOT = """* Intermediate Transient Solution
* Recorded at simulation time: 3e-06
.ic v(xtop.xcore.a1p) = 0.71
.ic v(ready) = 1.8
.ic v(xtop.xseq.a_27_47_h) = -1.2e-05
"""


def test_nodesets_keep_names_and_values():
    seeds = seed_op.nodesets(SNAPSHOT)
    assert seeds == [
        ".nodeset v(xtop.xcore.a1p)=0.71",
        ".nodeset v(ready)=1.8",
        ".nodeset v(xtop.xseq.a_27_47_h)=-1.2e-05",
    ]


def test_seeds_follow_the_title():
    deck = "* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    out = seed_op.seeded_deck(deck, [".nodeset v(a)=1"]).splitlines()
    assert out[0] == "* title"
    assert out[1] == ".nodeset v(a)=1"
    assert out[2] == "r1 a 0 1k"


@pytest.mark.parametrize("snapshot", ["", "* only comments\n", ".ic v(a) = one\n", ".ic a = 1\n"])
def test_garbled_snapshot_fails(snapshot):
    with pytest.raises(ValueError):
        seed_op.nodesets(snapshot)


def test_cli_missing_input_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.end\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.ic"), str(deck), str(tmp_path / "o.sp")])
    assert result.returncode != 0
    assert not (tmp_path / "o.sp").exists()


def test_cli_deck_without_end_fails(tmp_path):
    snap = tmp_path / "snap.ic"
    snap.write_text(".ic v(a) = 1\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* t\nr1 a 0 1k\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(snap), str(deck), str(tmp_path / "o.sp")])
    assert result.returncode != 0


def test_param_sets_every_line(tmp_path):
    snap = tmp_path / "snap.ic"
    snap.write_text(".ic v(a) = 1\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param code=0\n.param codex=3\n.param code=0\nr1 a 0 1k\n.end\n")
    out = tmp_path / "o.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--param", "code=15", str(snap), str(deck), str(out)])
    assert result.returncode == 0
    lines = out.read_text().splitlines()
    assert lines.count(".param code=15") == 2
    assert ".param code=0" not in lines
    assert ".param codex=3" in lines
    assert lines[1] == ".nodeset v(a)=1"


@pytest.mark.parametrize("assignment", ["code", "code=", "=15", "co de=1"])
def test_param_garbled_fails(tmp_path, assignment):
    snap = tmp_path / "snap.ic"
    snap.write_text(".ic v(a) = 1\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param code=0\n.end\n")
    out = tmp_path / "o.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--param", assignment, str(snap), str(deck), str(out)])
    assert result.returncode != 0
    assert not out.exists()


def test_param_absent_from_deck_fails(tmp_path):
    snap = tmp_path / "snap.ic"
    snap.write_text(".ic v(a) = 1\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param vdd=1.8\n.end\n")
    out = tmp_path / "o.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--param", "code=15", str(snap), str(deck), str(out)])
    assert result.returncode != 0
    assert not out.exists()


CONTINUED_DECK = """* bench
vvdd vdd 0 dc {vdd}
+ pwl(0 0 0.1u {vdd})
iwake 0 x pwl(0 0 1n {100u*wake} 80n 0)
vcode0 code0 0 dc {vdd*bit(code, 0)} pwl(0 {vdd*bit(code, 0)} {t*1u} {vdd*bit(code+s, 0)})
vsrcp srcp 0 dc 0.9 ac 0.5 sin(0.9 0 1e6 0)
.subckt cell a b
vinner a b pwl(0 0 1n 1)
.ends
.control
if $?seeded
  op
end
.endc
.end
"""


def test_continue_holds_every_source_at_dc():
    out = seed_op.held_sources(CONTINUED_DECK).splitlines()
    assert out[1] == "vvdd vdd 0 dc {vdd}"
    assert out[2] == "iwake 0 x dc 0"
    assert out[3] == "vcode0 code0 0 dc {vdd*bit(code, 0)}"
    assert out[4] == "vsrcp srcp 0 dc 0.9 ac 0.5"
    # sources inside a subcircuit and control lines stay as written
    assert "vinner a b pwl(0 0 1n 1)" in out
    assert "if $?seeded" in out


def test_continue_cli_writes_ic_lines(tmp_path):
    snap = tmp_path / "snap.ic"
    snap.write_text(SNAPSHOT)
    deck = tmp_path / "run.sp"
    deck.write_text(CONTINUED_DECK)
    out = tmp_path / "continued.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--continue", str(snap), str(deck), str(out)])
    assert result.returncode == 0
    lines = out.read_text().splitlines()
    assert lines[1] == ".ic v(xtop.xcore.a1p)=0.71"
    assert not [line for line in lines if line.startswith(".nodeset")]
    assert "vvdd vdd 0 dc {vdd}" in lines


def test_continue_unbalanced_waveform_fails():
    with pytest.raises(ValueError):
        seed_op.held_sources("* t\nvbad a 0 dc 1 pwl(0 0 1n {x*(2}\n.end\n")


def test_continue_keeps_a_named_tone():
    out = seed_op.held_sources(CONTINUED_DECK, keep=["vsrcp"]).splitlines()
    assert out[4] == "vsrcp srcp 0 dc 0.9 ac 0.5 sin(0.9 0 1e6 0)"
    assert out[1] == "vvdd vdd 0 dc {vdd}"


def test_continue_keep_of_an_absent_source_fails(tmp_path):
    snap = tmp_path / "snap.ic"
    snap.write_text(SNAPSHOT)
    deck = tmp_path / "run.sp"
    deck.write_text(CONTINUED_DECK)
    result = subprocess.run([sys.executable, str(SCRIPT), "--continue", "--keep", "vnone", str(snap), str(deck),
                             str(tmp_path / "o.sp")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "o.sp").exists()


def test_continue_with_nodesets_writes_both(tmp_path):
    snap = tmp_path / "snap.ic"
    snap.write_text(SNAPSHOT)
    deck = tmp_path / "run.sp"
    deck.write_text(CONTINUED_DECK)
    out = tmp_path / "continued.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--continue", "--nodesets", str(snap), str(deck), str(out)])
    assert result.returncode == 0
    lines = out.read_text().splitlines()
    assert lines[1:4] == [".ic v(xtop.xcore.a1p)=0.71", ".ic v(ready)=1.8", ".ic v(xtop.xseq.a_27_47_h)=-1.2e-05"]
    assert lines[4:7] == [".nodeset v(xtop.xcore.a1p)=0.71", ".nodeset v(ready)=1.8",
                          ".nodeset v(xtop.xseq.a_27_47_h)=-1.2e-05"]
    assert "vvdd vdd 0 dc {vdd}" in lines
