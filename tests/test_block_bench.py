import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import block_bench  # noqa: E402

DECK = """* trial bench
.lib /somewhere/sky130.lib.spice tt
.temp 27
.param vdd=1.8 code=0
.include $ROOT/spice/lectune_cspfg.spice
vvdd vdd 0 {vdd}
.control
op
.endc
.end
"""


def test_slow_cold_header_takes_the_corner_values():
    text = block_bench.corner_deck(DECK, "ss_cold")
    lines = text.splitlines()
    assert lines[0] == "* trial bench"
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("parameters_cap_high.spice") for line in lines)
    assert ".temp -40" in lines and ".temp 27" not in lines
    assert not any(line.startswith(".lib ") for line in lines)
    # the corner's supply comes after the deck's own, so it wins
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8 code=0")
    assert lines.index(".param vdd=1.62") < lines.index(".control")
    # the deck's own includes are written in, so the cell's subcircuit is in the text
    assert ".subckt lectune_cspfg_follower fg out vf_n vf_p rst rstb vdd vss units=1" in lines


def test_fast_hot_low_supply_crossing():
    lines = block_bench.corner_deck(DECK, "ff_hot_low").splitlines()
    assert any(line.endswith("parameters_fet_ff.spice") for line in lines)
    assert ".param vdd=1.62" in lines and ".temp 85" in lines


def test_seed_turns_mismatch_on_and_params_follow():
    lines = block_bench.corner_deck(DECK, "tt", seed=3, params=[("code", "15")]).splitlines()
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=3" in lines
    assert lines.index(".param code=15") > lines.index(".param vdd=1.8 code=0")
    plain = block_bench.corner_deck(DECK, "tt").splitlines()
    assert ".param MC_MM_SWITCH=0" in plain and not any("seed" in line for line in plain)


def test_deck_without_end_fails():
    with pytest.raises(ValueError):
        block_bench.corner_deck(DECK.replace(".end\n", ""), "tt")


def test_figures_read_only_name_number_lines():
    log = "least_margin_mv = 123.5\nnote: x = y\nf_low_hz = -2e5\nbad = 1.2.3x\n"
    assert block_bench.figures(log) == {"least_margin_mv": 123.5, "f_low_hz": -2e5}


def test_library_files_follow_the_configuration(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text('[library]\ncells = ["lectune_cspfg", "lectune_bias"]\nschematic = "spice/{cell}.spice"\n'
                      '[[cell]]\nname = "lectune_bias"\nschematic = ["spice/lectune_buffer.spice"]\n')
    files = block_bench.library_files(config)
    assert files == [REPO / "spice/lectune_cspfg.spice", REPO / "spice/lectune_buffer.spice"]
    deck = block_bench.corner_deck(DECK, "tt", includes=files).splitlines()
    assert deck.index(f".include {files[0]}") < deck.index(".control")


def test_library_takes_the_extracted_netlist_when_asked(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text('[library]\ncells = ["lectune_cspfg", "lectune_bias"]\nschematic = "spice/{cell}.spice"\n'
                      '[[cell]]\nname = "lectune_bias"\nextracted = "spice/lectune_buffer.spice"\n')
    assert block_bench.library_files(config)[1] == REPO / "spice/lectune_bias.spice"
    assert block_bench.library_files(config, extracted=True)[1] == REPO / "spice/lectune_buffer.spice"
    config.write_text('[library]\ncells = ["lectune_bias"]\nschematic = "spice/{cell}.spice"\n'
                      '[[cell]]\nname = "lectune_bias"\nextracted = "build/none.spice"\n')
    with pytest.raises(ValueError):
        block_bench.library_files(config, extracted=True)


def test_library_with_a_missing_schematic_fails(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text('[library]\ncells = ["lectune_nothing"]\nschematic = "spice/{cell}.spice"\n')
    with pytest.raises(ValueError):
        block_bench.library_files(config)


def test_deck_includes_are_written_in(tmp_path):
    harness = tmp_path / "harness.inc"
    harness.write_text("vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})\n")
    deck = f"* bench\n.include {harness}\nr1 vdd 0 1k\n.control\nop\n.endc\n.end\n"
    text = block_bench.corner_deck(deck, "tt")
    assert "vvdd vdd 0 dc {vdd} pwl(0 0 0.1u {vdd})" in text
    assert f".include {harness}" not in text


def test_missing_deck_include_fails(tmp_path):
    deck = f"* bench\n.include {tmp_path / 'none.inc'}\n.end\n"
    with pytest.raises(ValueError):
        block_bench.corner_deck(deck, "tt")
