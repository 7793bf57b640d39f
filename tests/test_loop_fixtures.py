import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import loop_fixtures  # noqa: E402

SCRIPT = ROOT / "scripts" / "loop_fixtures.py"
CASES = ROOT / "tests" / "cases" / "loop_fixtures"
BANDPASS = (CASES / "bandpass.spice").read_text()
GAIN = (CASES / "gain.spice").read_text()
DECK = "* bench\nvin in 0 dc 1.2\n.control\nop\n.endc\n.end\n"


def lines_of(text):
    return text.splitlines()


def test_known_netlists_give_the_known_fixture():
    assert loop_fixtures.fixtures(BANDPASS, GAIN) == (CASES / "expected.sp").read_text()


def test_cells_keep_every_parameter():
    lines = lines_of(loop_fixtures.fixtures(BANDPASS, GAIN))
    assert ("xa3 a3_fgp a3_fgn a3_outp a3_outn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg "
            "ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=10") in lines
    assert ("xgain gain_fgp gain_fgn gain_outp gain_outn vwn en_n vfn vfp rst rstb vdd 0 "
            "lectune_cspfg ntail=36 wn=20 wp=24 linv=0.5 lp=0.5 nf=1 wsw=32") in lines


def test_feedback_goes_through_the_probe():
    lines = lines_of(loop_fixtures.fixtures(BANDPASS, GAIN))
    assert "xa1_cf1p a1_yp a1_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4" in lines
    assert "vprobe_a1_p a1_yp a1_outp dc 0 ac 1" in lines
    assert "vprobe_a1_n a1_yn a1_outn dc 0 ac 1 180" in lines
    assert "iprobe_a1_n 0 a1_outn dc 0 ac 0 180" in lines


def test_units_are_copied_one_by_one():
    lines = lines_of(loop_fixtures.fixtures(BANDPASS, GAIN))
    assert sum(line.startswith("xgain_cinp") for line in lines) == 3
    assert sum(line.startswith("xgain_next_") for line in lines) == 4
    assert "cgain_wire_fgp gain_fgp 0 21f" in lines


def test_q_port_counts_as_a3_output():
    lines = lines_of(loop_fixtures.fixtures(BANDPASS, GAIN))
    assert "xa3_cqp a3_outp in sky130_fd_pr__cap_mim_m3_1 w=4 l=2" in lines
    assert "xa1_cqp in a1_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=2" in lines


@pytest.mark.parametrize("old, new, line", [
    ("ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=1", "ntail=7 wn=16 wp=32 linv=0.5 lp=1 nf=1",
     "xa1 a1_fgp a1_fgn a1_outp a1_outn vtn en_n vfn vfp rst rstb vdd 0 lectune_cspfg "
     "ntail=7 wn=16 wp=32 linv=0.5 lp=1 nf=1"),
    ("xc4p a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=9", "xc4p a2p fg3p sky130_fd_pr__cap_mim_m3_1 w=4 l=8",
     "xa3_c4p in a3_fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=8"),
    ("cwire_a2p a2p vss 15f", "cwire_a2p a2p vss 30f", "ca2_wire_a2p a2_outp 0 30f"),
])
def test_changed_size_changes_the_fixture(old, new, line):
    assert old in BANDPASS
    changed = loop_fixtures.fixtures(BANDPASS.replace(old, new), GAIN)
    assert changed != loop_fixtures.fixtures(BANDPASS, GAIN)
    assert line in lines_of(changed)


def test_added_input_unit_joins_the_gain_fixture():
    extra = "xcinpd inp fgp sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends"
    lines = lines_of(loop_fixtures.fixtures(BANDPASS, GAIN.replace(".ends", extra)))
    assert sum(line.startswith("xgain_cinp") for line in lines) == 4
    assert sum(line.startswith("xgain_cinn") for line in lines) == 3


@pytest.mark.parametrize("bandpass, gain, message", [
    (BANDPASS.replace("xa2 fg2p", "xa9 fg2p"), GAIN, "no cell xa2"),
    (BANDPASS, GAIN.replace(".subckt lectune_gain", ".subckt lectune_gain2"), "definition of lectune_gain"),
    (BANDPASS.replace("xcf3n outn fg3n", "xcf3n outn vss"), GAIN, "no feedback capacitor"),
    (BANDPASS.replace("xcqp qp fg1p", "xcqp vss fg1p"), GAIN, "xa1 has no input capacitor from fg1p to outp"),
    (BANDPASS.replace("xdum1n a1n vss", "xdum1n a1n a1n"), GAIN, "without two terminals"),
    (BANDPASS, GAIN.replace("cwire_outn outn vss 22f\n", ""), "no wire load on outn"),
    (BANDPASS.replace("xcf2p a2p fg2p", "xcf2p a2p fg2n"), GAIN, "joins xa2's halves"),
    (BANDPASS.replace("qp qn vt_n", "vt_n"), GAIN, "no port qp"),
])
def test_missing_cell_or_capacitor_fails(bandpass, gain, message):
    with pytest.raises(ValueError, match=message):
        loop_fixtures.fixtures(bandpass, gain)


def test_next_stage_without_input_fails():
    text = BANDPASS.replace("xc1p inp fg1p", "xc1p vss fg1p").replace("xc3p inp fg2p", "xc3p vss fg2p")
    bandpass = loop_fixtures.parse_subcircuit(text, "lectune_bandpass")
    with pytest.raises(ValueError, match="no input capacitor on inp"):
        loop_fixtures.next_stage_lines(bandpass, "q_next", ["oqp", "oqn"])


@pytest.mark.parametrize("old, new", [
    ("xc1p inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=5", "xc1p inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4"),
    ("xc1p inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=5", "xc1p inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=five"),
    ("xc1p inp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=5", "xc1p inp sky130_fd_pr__cap_mim_m3_1 w=4 l=5"),
    ("cwire_fg1p fg1p vss 11f", "cwire_fg1p fg1p vss eleven"),
    ("cwire_fg1p fg1p vss 11f", "cwire_fg1p fg1p vss"),
    ("+ ntail=5 wn=16 wp=32 linv=0.5 lp=1 nf=1", "+ ntail= wn=16 wp=32 linv=0.5 lp=1 nf=1"),
    ("xa1 fg1p fg1n a1p a1n vt_n", "xa1 fg1p fg1n a1p vt_n"),
    ("xa3 fg3p fg3n outp outn vt_n", "xa3 fg3p fg3n outp outn vbias"),
    (".ends lectune_bandpass", ""),
])
def test_garbled_line_fails(old, new):
    assert old in BANDPASS
    with pytest.raises(ValueError):
        loop_fixtures.fixtures(BANDPASS.replace(old, new), GAIN)


def test_fixtures_go_before_control():
    lines = lines_of(loop_fixtures.with_fixtures(DECK, "xa1 a b c\n"))
    assert lines[0] == "* bench"
    assert lines.index("xa1 a b c") < lines.index(".control")
    assert lines[-1] == ".end"


@pytest.mark.parametrize("deck", ["* bench\nvin in 0 dc 1\n.end\n", DECK.replace(".end\n", ".control\n.endc\n.end\n")])
def test_deck_without_one_control_block_fails(deck):
    with pytest.raises(ValueError):
        loop_fixtures.with_fixtures(deck, "xa1 a b c\n")


def run_script(tmp_path, bandpass):
    (tmp_path / "bandpass.spice").write_text(bandpass)
    (tmp_path / "deck.sp").write_text(DECK)
    out = tmp_path / "fixtured.sp"
    out.write_text("stale\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "bandpass.spice"),
                             str(CASES / "gain.spice"), str(tmp_path / "deck.sp"), str(out)],
                            capture_output=True, text=True)
    return result, out


def test_script_writes_the_deck(tmp_path):
    result, out = run_script(tmp_path, BANDPASS)
    assert result.returncode == 0, result.stderr
    assert "xq_next_c3n oqn in sky130_fd_pr__cap_mim_m3_1 w=4 l=7" in lines_of(out.read_text())


def test_script_fails_loudly_and_leaves_no_deck(tmp_path):
    result, out = run_script(tmp_path, BANDPASS.replace("xa3 ", "xb3 "))
    assert result.returncode == 1
    assert "no cell xa3" in result.stderr
    assert not out.exists()


def test_project_netlists_give_fixtures():
    text = loop_fixtures.fixtures((ROOT / "spice" / "lectune_bandpass.spice").read_text(),
                                  (ROOT / "spice" / "lectune_gain.spice").read_text())
    for key in ("a1", "a2", "a3", "gain"):
        assert f"vprobe_{key}_p {key}_yp {key}_outp dc 0 ac 1" in lines_of(text)
