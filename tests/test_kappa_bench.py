import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import kappa_bench  # noqa: E402


@pytest.fixture
def typical(monkeypatch):
    monkeypatch.setattr(kappa_bench, "KAPPA_TT", {0: 1.02, 8: 0.95, 15: 0.9})


# kappa and its distance from the typical value

def test_kappa_on_typical(typical):
    values = kappa_bench.kappa_figures(47.5e6, 50e6, 8)
    assert values["kappa"] == pytest.approx(0.95)
    assert values["kappa_shift_pct"] == pytest.approx(0, abs=1e-9)
    assert values["kappa_error_pct"] == pytest.approx(0, abs=1e-9)


def test_kappa_high_and_low_have_their_signs(typical):
    high = kappa_bench.kappa_figures(48.45e6, 50e6, 8)
    low = kappa_bench.kappa_figures(46.55e6, 50e6, 8)
    assert high["kappa_shift_pct"] == pytest.approx(2.0)
    assert low["kappa_shift_pct"] == pytest.approx(-2.0)
    assert high["kappa_error_pct"] == pytest.approx(2.0)
    assert low["kappa_error_pct"] == pytest.approx(2.0)


def test_kappa_is_master_over_centre(typical):
    # the ratio the other way round would read about -9.75% here
    values = kappa_bench.kappa_figures(95e6, 100e6, 8)
    assert values["kappa"] == pytest.approx(0.95)
    assert kappa_bench.kappa_figures(95e6, 50e6, 8)["kappa_shift_pct"] == pytest.approx(100)


def test_typical_taken_at_the_code(typical):
    assert kappa_bench.kappa_figures(51e6, 50e6, 0)["kappa_error_pct"] == pytest.approx(0, abs=1e-9)
    assert kappa_bench.kappa_figures(45e6, 50e6, 15)["kappa_error_pct"] == pytest.approx(0, abs=1e-9)


def test_code_without_typical_fails(typical):
    with pytest.raises(kappa_bench.BenchError):
        kappa_bench.kappa_figures(47.5e6, 50e6, 3)


@pytest.mark.parametrize("master, centre", [(0, 50e6), (47.5e6, 0), (-1e6, 50e6),
                                            (float("nan"), 50e6), (47.5e6, float("inf"))])
def test_bad_frequencies_fail(typical, master, centre):
    with pytest.raises(kappa_bench.BenchError):
        kappa_bench.kappa_figures(master, centre, 8)


# the deck on signoff's header and cells

def test_deck_drops_cells_and_header_params(tmp_path):
    extra = tmp_path / "loads.spice"
    extra.write_text("cload out 0 10f\n")
    deck = "\n".join([
        "* bench title",
        ".include $ROOT/spice/lectune_bias.spice",
        ".include $ROOT/spice/lectune_master.spice",
        f".include {extra}",
        ".param vdd=1.8 code=8",
        ".param tie=0",
        "xbias a b lectune_bias",
        ".end",
    ])
    header = "* tt code=8\n.param vdd=1.8\n.param code=8\n.include /kit/models.spice"
    text = kappa_bench.signoff_deck(deck, header, "/n/cells.spice")
    lines = text.splitlines()
    assert lines[:6] == ["* bench title", "* tt code=8", ".param vdd=1.8", ".param code=8",
                         ".include /kit/models.spice", ".include /n/cells.spice"]
    assert "lectune_bias.spice" not in text and "lectune_master.spice" not in text
    assert ".param vdd=1.8 code=8" not in text
    assert ".param tie=0" in text
    assert "cload out 0 10f" in text
    assert "xbias a b lectune_bias" in text


def test_deck_without_end_fails():
    with pytest.raises(kappa_bench.BenchError):
        kappa_bench.signoff_deck("* title\nr1 a 0 1k\n", "h", "n")


def test_deck_with_missing_include_fails(tmp_path):
    deck = f"* title\n.include {tmp_path / 'absent.spice'}\n.end\n"
    with pytest.raises(ValueError):
        kappa_bench.signoff_deck(deck, "h", "n")


# running a deck

def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_reads_figures_past_the_batch_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "f_master_hz = 4.8e+07\nError: incomplete or empty netlist")
    figures = kappa_bench.run_deck(tmp_path / "run", "* deck\n.end\n")
    assert figures["f_master_hz"] == pytest.approx(4.8e7)


@pytest.mark.parametrize("output, status", [("f_master_hz = 1\nError: RHS invalid", 0),
                                            ("doAnalyses: TRAN:  Timestep too small", 0),
                                            ("f_master_hz = 1", 1)])
def test_run_failure_raises(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(kappa_bench.BenchError):
        kappa_bench.run_deck(tmp_path / "run", "* deck\n.end\n")


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CODE"):
        monkeypatch.delenv(name, raising=False)
    assert kappa_bench.main() == 1
    assert "not set" in capsys.readouterr().err
