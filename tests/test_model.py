import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import core_netlist  # noqa: E402
import lectune_model as lm  # noqa: E402
import model_bench  # noqa: E402
import records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# gm law

def test_gm_law_against_a_hand_value():
    # 1 uA at I_spec = 1 uA, n = 1.5, 27 C: U_T = 25.852 mV, 1/(1.5 U_T) * 2/(1 + sqrt(5)) = 15.94 uS
    assert lm.gm_law(1e-6, 1.5, 1e-6, 27.0) == pytest.approx(15.937e-6, rel=1e-3)


def test_gm_law_limits_and_temperature():
    # deep weak inversion is I/(n U_T); strong inversion grows only as sqrt(I)
    assert lm.gm_law(1e-9, 1.3, 1e-5, 27.0) == pytest.approx(1e-9 / (1.3 * lm.thermal_voltage(27.0)), rel=1e-3)
    strong = lm.gm_law(1e-3, 1.3, 1e-7, 27.0)
    assert lm.gm_law(4e-3, 1.3, 1e-7, 27.0) / strong == pytest.approx(2.0, rel=0.02)
    # hotter means a larger U_T and less gm in weak inversion
    assert lm.gm_law(1e-9, 1.3, 1e-5, 85.0) / lm.gm_law(1e-9, 1.3, 1e-5, -40.0) == \
        pytest.approx(233.15 / 358.15, rel=1e-3)


def test_gm_law_fit_recovers_n_and_specific_current():
    points = []
    for current, aspect in ((3e-6, 32.0), (15e-6, 32.0), (25e-6, 32.0), (50e-6, 40.0), (30e-6, 16.0)):
        points.append((current, float(lm.gm_law(current, 1.45, 0.9e-6 * aspect, 85.0)), aspect))
    n, square, worst = lm.fit_gm_law(points, 85.0)
    assert n == pytest.approx(1.45, rel=1e-3)
    assert square == pytest.approx(0.9e-6, rel=1e-2)
    assert worst < 0.01


@pytest.mark.parametrize("points", [[(1e-6, 1e-5, 10.0)], [(1e-6, -1e-5, 10.0), (2e-6, 2e-5, 10.0)]])
def test_gm_law_fit_refuses_bad_points(points):
    with pytest.raises(ValueError):
        lm.fit_gm_law(points, 27.0)


# cells and stages

def ideal_cell(gm, c_feedback, inputs, c_total=300e-15, c_output=200e-15):
    """A cell with no output conductance, follower or feedforward: one pole at gm beta / C_out."""
    return lm.CellModel(gm=gm, go=0.0, c_total=c_total, c_feedback=c_feedback, c_feedforward=0.0,
                        c_output=c_output, inputs=inputs)


def test_cell_gain_is_the_capacitor_ratio_with_one_pole():
    cell = ideal_cell(100e-6, 40e-15, {"in": 80e-15})
    pole = cell.upper_pole
    assert pole == pytest.approx(100e-6 * (40 / 300) / 200e-15)
    low = cell.transfer(2j * math.pi * 1e3, "in")
    assert low.real == pytest.approx(-2.0, rel=1e-4)
    assert abs(cell.transfer(1j * pole, "in")) == pytest.approx(2.0 / math.sqrt(2), rel=1e-4)


def test_cell_lower_corner_from_the_follower():
    # a shifter that tracks the output puts the follower across C_fb: a high-pass at g_fb/C_fb
    cell = lm.CellModel(gm=1.0, go=0.0, c_total=300e-15, c_feedback=40e-15, c_feedforward=0.0,
                        c_output=1e-18, inputs={"in": 80e-15}, g_follower=0.2e-6, g_shift=1.0)
    corner = 0.2e-6 / 40e-15
    assert cell.lower_corner == pytest.approx(corner)
    assert abs(cell.transfer(1j * corner, "in")) == pytest.approx(2.0 / math.sqrt(2), rel=1e-3)
    assert abs(cell.transfer(1j * corner / 100, "in")) == pytest.approx(0.02, rel=1e-2)


def stage_cells(w1, w3, k=2.0, q=0.5, c3=2.0, g3=1.5):
    """Cells whose closed loops are single poles at w1 and w3, and an A2 far faster.

    A floating gate of 1 nF hardly moves, so the cells load each other as plain capacitors.
    """
    c_feedback, c_total = 40e-15, 1e-9
    gm1 = w1 * 200e-15 * c_total / c_feedback
    gm3 = w3 * 200e-15 * c_total / c_feedback
    a1 = ideal_cell(gm1, c_feedback, {"in": k * c_feedback, "bp1_a3": q * c_feedback}, c_total)
    a2 = ideal_cell(1e6, c_feedback, {"in": c3 * c_feedback, "bp1_a1": c3 / k * c_feedback}, c_total)
    a3 = ideal_cell(gm3, c_feedback, {"bp1_a2": g3 * c_feedback}, c_total)
    return a1, a2, a3


@pytest.mark.parametrize("w1, w3", [(2e8, 2e8), (2e8, 1.6e8), (1.6e8, 2e8)])
def test_bandpass_stage_is_the_reference_biquad(w1, w3):
    a1, a2, a3 = stage_cells(w1, w3)
    gain, loop = 1.5 * 2.0, 1.5 * 2.0 * 0.5 / 2.0
    for frequency in (1e6, 2e7, 3e7, 1e8):
        s = 2j * math.pi * frequency
        assert lm.bandpass(s, a1, a2, a3, "bp1") == pytest.approx(lm.biquad(s, w1, w3, gain, loop), rel=1e-5)
    figures = lm.stage_figures(a1, a2, a3, "bp1")
    assert figures["w1_hz"] == pytest.approx(w1 / (2 * math.pi))
    assert figures["loop"] == pytest.approx(loop)


def test_biquad_centre_and_q_by_hand():
    # w1 = w3 = w and G q/k = 1: w0 = sqrt(2) w, Q = sqrt(2)/2
    w0, quality = lm.biquad_centre_and_q(1e8, 1e8, 1.0)
    assert w0 == pytest.approx(math.sqrt(2) * 1e8)
    assert quality == pytest.approx(math.sqrt(2) / 2)
    # w1 != w3: w0^2 = w1 w3 (1 + G q/k), Q = w0/(w1 + w3)
    w0, quality = lm.biquad_centre_and_q(1e8, 4e8, 3.0)
    assert w0 == pytest.approx(4e8)
    assert quality == pytest.approx(0.8)


def test_peak_finds_the_biquad_centre():
    w1, w3, loop = 2 * math.pi * 20e6, 2 * math.pi * 14e6, 0.9
    w0, _ = lm.biquad_centre_and_q(w1, w3, loop)
    found = lm.peak(lambda f: lm.biquad(2j * math.pi * f, w1, w3, 3.0, loop), 1e6, 1e9)
    assert found == pytest.approx(w0 / (2 * math.pi), rel=2e-4)


def test_peak_refuses_a_peak_at_the_end():
    with pytest.raises(ValueError):
        lm.peak(lambda f: 1.0 / (1 + 1j * f / 1e5), 1e6, 1e9)


def test_chain_centre_and_rejection_of_two_stages():
    a1, a2, a3 = stage_cells(2 * math.pi * 30e6, 2 * math.pi * 30e6)
    front = lm.CellModel(gm=1.0, go=0.0, c_total=300e-15, c_feedback=40e-15, c_feedforward=0.0,
                         c_output=1e-18, inputs={"in": 160e-15})
    buffer = lm.BufferModel(gm=1.0, gmbs=0.0, g_out=0.0, c_gate_source=0.0, c_load=1e-18)
    cells = {"gain": front, "bp1_a1": a1, "bp1_a2": a2, "bp1_a3": a3}
    chain = lm.ChainModel(cells, buffer, 1e-18, ["bp1"])
    figures = chain.figures()
    # G = 3, q/k = 1/4: the centre is sqrt(1.75) times 30 MHz
    assert figures["centre_mhz"] == pytest.approx(30 * math.sqrt(1.75), rel=2e-3)
    # gain stage 4, then G/2 = 1.5 at the centre
    assert figures["peak_gain_db"] == pytest.approx(20 * math.log10(4 * 1.5), abs=0.05)
    assert figures["rejection_4x_db"] > 6


# distortion

def test_hd3_to_im3_and_ip3():
    # a weak cubic y = x + a3 x^3 at amplitude A: HD3 = a3 A^2/4, IM3 = 3 a3 A^2/4
    a3, amplitude = 0.8, 0.05
    hd3 = a3 * amplitude ** 2 / 4
    assert lm.im3_from_hd3(hd3) == pytest.approx(3 * a3 * amplitude ** 2 / 4)
    k3 = lm.hd3_coefficient(hd3, amplitude)
    assert k3 == pytest.approx(a3 / 4)
    im3 = lm.cascade_im3({"one": k3}, {"one": amplitude}, {"one": 1.0})
    # IIP3 of the cubic: A^2 = 4/(3 a3)
    assert lm.input_ip3(im3, amplitude) == pytest.approx(math.sqrt(4 / (3 * a3)), rel=1e-9)
    with pytest.raises(ValueError):
        lm.hd3_coefficient(hd3, 0.0)


def test_cascade_adds_stages_carried_to_the_output():
    total = lm.cascade_im3({"a": 0.1, "b": 0.2}, {"a": 0.1, "b": 0.2}, {"a": 0.5, "b": 1.0})
    assert total == pytest.approx(3 * 0.1 * 0.01 * 0.5 + 3 * 0.2 * 0.04)


def test_column_phasors_of_a_known_tone():
    periods = model_bench.TONE_PERIODS
    time = np.linspace(0, periods * 1e-8, periods * 200 + 1)
    values = 0.9 + 0.1 * np.sin(2 * math.pi * 1e8 * time) + 0.002 * np.sin(3 * 2 * math.pi * 1e8 * time + 0.3)
    found = model_bench.column_phasors(time, values, model_bench.TONE_KEPT)
    assert abs(found[1]) == pytest.approx(0.1, rel=1e-3)
    assert abs(found[3]) == pytest.approx(0.002, rel=1e-2)


def test_stage_harmonics_takes_off_what_the_input_carried(tmp_path):
    # the input carries 1% third harmonic; a stage of gain 2 at the tone and 0.5 at three
    # times it, adding 0.3% of its own, shows 0.25% + 0.3% at its output in phase
    periods = model_bench.TONE_PERIODS
    f = 1e7
    time = np.linspace(0, periods / f, periods * 256 + 1)
    tone = np.sin(2 * math.pi * f * time)
    third = np.sin(3 * 2 * math.pi * f * time)
    stage_in = 0.05 * tone + 0.0005 * third
    stage_out = 0.1 * tone + 0.1 * (0.0025 + 0.003) * third
    lines = ["time chain_in gain"] + [f"{t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, stage_in, stage_out)]
    (tmp_path / "tone.dat").write_text("\n".join(lines) + "\n")

    class Design:
        stages = []

        def tone_nodes(self):
            return {"chain_in": None, "gain": None}
    frequency = np.logspace(6, 9, 301)
    ac = {"chain_in": np.ones_like(frequency, dtype=complex),
          "gain_out": np.where(frequency < 2 * f, 2.0, 0.5).astype(complex)}
    result = model_bench.stage_harmonics(tmp_path / "tone.dat", Design(), frequency, ac)
    assert result["tone_hz"] == pytest.approx(f, rel=1e-9)
    assert result["gain"]["hd3"] == pytest.approx(0.003, rel=0.02)
    assert result["gain"]["hd3_total"] == pytest.approx(0.0055, rel=0.02)


# the worst over codes

@pytest.mark.parametrize("pairs", [[(10.2, 10.0), (20.0, 21.0)], [(20.0, 21.0), (10.2, 10.0)]])
def test_centre_error_is_the_largest_in_either_order(pairs):
    assert model_bench.centre_error_pct(pairs) == pytest.approx(100 / 21, rel=1e-9)


@pytest.mark.parametrize("pairs", [[], [(float("nan"), 10.0)], [(10.0, 0.0)]])
def test_centre_error_refuses_bad_pairs(pairs):
    with pytest.raises(ValueError):
        model_bench.centre_error_pct(pairs)


@pytest.mark.parametrize("first, second", [(0.0012, 0.0031), (0.0031, 0.0012)])
def test_op_check_takes_the_farthest_node_in_either_order(first, second):
    operating = {"v(a)": 1.0 + first, "v(b)": 0.5 - second}
    worst, where = model_bench.op_check(operating, {"a": 1.0, "b": 0.5}, ["a", "b"])
    assert worst == pytest.approx(max(first, second))
    assert where == ("a" if first > second else "b")


def test_op_check_refuses_a_missing_node():
    with pytest.raises(model_bench.BenchError):
        model_bench.op_check({"v(a)": 1.0}, {"a": 1.0, "b": 0.5}, ["a", "b"])


# ngspice output

def test_snapshot_reads_and_refuses_garbage(tmp_path):
    path = tmp_path / "snap.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(xtop.a) = 1.25\n.ic v(outp) = 0.78\n")
    assert model_bench.read_snapshot(path) == {"xtop.a": 1.25, "outp": 0.78}
    path.write_text(".ic v(xtop.a) = 1.25\nnonsense\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_snapshot(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_snapshot(tmp_path / "missing.ic")


def test_printed_values_and_a_garbled_one():
    text = "v(xtop.xcore.a1p) = 1.366e+00\nsome note = here\n@m.x1.m1[gm] = 2.0e-04\n"
    assert model_bench.read_printed(text) == {"v(xtop.xcore.a1p)": 1.366, "@m.x1.m1[gm]": 2e-4}
    with pytest.raises(model_bench.BenchError):
        model_bench.read_printed("v(a) = one\n")


SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xtop.xcore.x5.msky m.xtop.xcore.x50.msk
      model xtop.xcore.x5:nlowv xtop.xcore.x50:plowv
         gm           0.00012            3.1e-05
         id             3e-06             -3e-06

 Capacitor: Fixed capacitor
     device  c.xtop.xcore.x7.c1
      model                     C
capacitance            3.4445e-14
"""
REQUESTED = ["m.xtop.xcore.x5.msky130_fd_pr__nfet_01v8_lvt", "m.xtop.xcore.x50.msky130_fd_pr__pfet_01v8_lvt",
             "c.xtop.xcore.x7.c1"]


def test_show_tables_by_full_name():
    found = model_bench.read_show(SHOW, REQUESTED)
    assert found[REQUESTED[0]]["gm"] == pytest.approx(1.2e-4)
    assert found[REQUESTED[1]]["id"] == pytest.approx(-3e-6)
    assert found["c.xtop.xcore.x7.c1"]["capacitance"] == pytest.approx(3.4445e-14)


@pytest.mark.parametrize("text, requested", [
    (SHOW, REQUESTED + ["m.xtop.xcore.x9.msky130_fd_pr__nfet_01v8"]),
    (SHOW.replace("0.00012", "zero"), REQUESTED),
    (SHOW, ["m.xtop.xcore.x5.msky130_fd_pr__nfet_01v8_lvt", "m.xtop.xcore.x5.msky130_fd_pr__pfet_01v8",
            "m.xtop.xcore.x50.msky130_fd_pr__pfet_01v8_lvt", "c.xtop.xcore.x7.c1"]),
])
def test_show_refuses_missing_garbled_or_ambiguous(text, requested):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_show(text, requested)


def write_ac(path, columns, rows=300, header=None):
    frequency = np.logspace(4, 9, rows)
    names = header or ["frequency"] + [name for column in columns for name in (column, column)]
    lines = [" ".join(names)]
    for index, f in enumerate(frequency):
        fields = [f"{f:.6e}"]
        for number, _ in enumerate(columns):
            fields += [f"{number + 1:.3e}", f"{-index * 1e-3:.3e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_ac_columns_are_complex(tmp_path):
    write_ac(tmp_path / "ac.dat", ["a", "b"])
    frequency, data = model_bench.read_ac(tmp_path / "ac.dat", ["a", "b"])
    assert frequency[0] == pytest.approx(1e4)
    assert data["b"][10] == pytest.approx(2.0 - 0.01j)


def test_ac_refuses_wrong_columns_short_or_garbled_files(tmp_path):
    path = tmp_path / "ac.dat"
    write_ac(path, ["a", "b"], header=["frequency", "b", "b", "a", "a"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_ac(path, ["a", "b"])
    write_ac(path, ["a"], rows=20)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_ac(path, ["a"])
    write_ac(path, ["a"])
    path.write_text(path.read_text().replace("1.000e+00", "x", 1))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_ac(path, ["a"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_ac(tmp_path / "missing.dat", ["a"])


def test_sections_split_by_code_and_refuse_an_unfinished_run():
    log = "model_bench: begin 0\nv(a) = 1\nmodel_bench: end 0\nmodel_bench: begin 8\nv(a) = 2\nmodel_bench: end 8\n"
    assert model_bench.sections(log, [0, 8]) == {0: "v(a) = 1", 8: "v(a) = 2"}
    with pytest.raises(model_bench.BenchError):
        model_bench.sections(log.replace("model_bench: end 8\n", ""), [0, 8])


# device charges

def charges(**given):
    values = {name: 0.0 for name in model_bench.MOS_PARAMS}
    values.update(given)
    return values


def test_terminal_capacitance_adds_overlaps_and_junctions():
    c = model_bench.terminal_capacitance(charges(vds=0.8, cgg=30e-15, cgd=-1e-15, cdd=2e-15, cdg=-10e-15,
                                                 cgdo=5e-15, cgso=5e-15, capbd=2e-15))
    assert c["g", "g"] == pytest.approx(40e-15)
    assert c["g", "d"] == pytest.approx(-6e-15)
    assert c["d", "g"] == pytest.approx(-15e-15)
    assert c["d", "d"] == pytest.approx(9e-15)


def test_terminal_capacitance_of_a_reversed_device_swaps_the_channel_only():
    c = model_bench.terminal_capacitance(charges(vds=-0.8, cdd=1e-15, css=20e-15, capbd=2e-15, capbs=7e-15))
    assert c["d", "d"] == pytest.approx(22e-15)
    assert c["s", "s"] == pytest.approx(8e-15)


# the netlist: cells found by their connections

def tiny_core():
    return core_netlist.read_subcircuit((CASES / "tiny_core.spice").read_text(), "lectune_core")


def test_cells_found_by_connections():
    cells = core_netlist.find_cells(tiny_core())
    assert list(cells) == ["gain", "bp1_a1", "bp1_a2", "bp1_a3"]
    assert cells["bp1_a1"].halves["p"].floating_gate == "a1fgp"
    assert cells["bp1_a2"].inputs == {"in": {"p": "gop", "n": "gon"}, "bp1_a1": {"p": "a1p", "n": "a1n"}}
    assert cells["bp1_a3"].halves["n"].output == "outn"
    assert cells["gain"].halves["p"].follower.name == "X3"
    assert core_netlist.stage_names(cells) == ["bp1"]


def test_half_circuit_capacitances():
    core = tiny_core()
    cells = core_netlist.find_cells(core)
    nets = core_netlist.signal_nets(cells)
    mims = {e.name: 1e-15 * e.params["l"] for e in core_netlist.mim_elements(core)}
    total, coupling = core_netlist.half_capacitances(core, nets, mims)
    # C1 of 8 fF and the two halves' C2 of 7.2 fF each, seen from A1's output
    assert coupling["bp1_a2.fg", "bp1_a1.out"] == pytest.approx(7.2e-15)
    # gop: C_f 4, C1 8, C3 10 and 10 fF to ground, and 1 fF to gon counted twice
    assert total["gain.out"] == pytest.approx(34e-15)
    # a capacitor from a1p to a2n joins two nodes that swing apart
    assert coupling["bp1_a1.out", "bp1_a2.out"] == pytest.approx(-0.5e-15)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("X3 gfgp gain_shp gain_drp gfgp", "X3 gfgp gain_shp gain_drp vdd"),
    lambda text: text.replace("X1 gop gfgp tg vss", "X1 gop gfgp tgx vss"),
    lambda text: "\n".join(line for line in text.splitlines() if "outp a1fgp" not in line),
    lambda text: text.replace(".subckt lectune_core", ".subckt other_core"),
])
def test_a_broken_core_fails(edit):
    text = edit((CASES / "tiny_core.spice").read_text())
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.find_cells(core_netlist.read_subcircuit(text, "lectune_core"))


def test_unreadable_value_fails():
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.value("f4")
    assert core_netlist.value("16f") == pytest.approx(16e-15)
    assert core_netlist.value("2meg") == pytest.approx(2e6)


# fits and the code sweep

def fake_run(code, current, gm_n, gm_p):
    cell = {"current": current, "gm_n": gm_n, "gm_p": gm_p, "aspect_n": 32.0, "aspect_p": 32.0,
            "gds_n": 1e-6, "inputs": {"in": 1e-13}}
    return {"code": code, "cells": {"bp1_a1": cell}, "buffer": {"gm": 1e-3}, "c_input": 1e-12}


def test_figures_at_code_are_linear_in_code():
    runs = [fake_run(15, 25.5e-6, 3e-4, 2e-4), fake_run(0, 3e-6, 1e-4, 6e-5), fake_run(8, 15e-6, 2e-4, 1.2e-4)]
    figures = model_bench.figures_at_code(runs, {}, 4)
    assert figures["cells"]["bp1_a1"]["current"] == pytest.approx(9e-6)
    assert figures["cells"]["bp1_a1"]["inputs"]["in"] == pytest.approx(1e-13)


def test_fit_marks_tuned_and_fixed_cells():
    runs = []
    for code in (0, 8, 15):
        run = fake_run(code, 1.5e-6 * (2 + code), 0.0, 0.0)
        run["cells"]["gain"] = dict(run["cells"]["bp1_a1"], current=50e-6)
        for figure in run["cells"].values():
            figure["gm_n"] = float(lm.gm_law(figure["current"], 1.4, 0.5e-6 * 32, 27.0))
            figure["gm_p"] = float(lm.gm_law(figure["current"], 1.8, 0.2e-6 * 32, 27.0))
        runs.append(run)
    fits = model_bench.fit(runs, 27.0)
    assert fits["current"]["bp1_a1"]["tuned"] and not fits["current"]["gain"]["tuned"]
    assert fits["current"]["bp1_a1"]["unit"] == pytest.approx(1.5e-6)
    assert fits["gm_n"]["n"] == pytest.approx(1.4, rel=1e-3)
    assert fits["gm_p"]["i_square"] == pytest.approx(0.2e-6, rel=1e-2)


# the command itself

def test_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "centre_error_pct" not in capsys.readouterr().out


def test_records_refuse_a_missing_or_garbled_run(tmp_path):
    assert records.main(["response", "--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    (tmp_path / "model_parameters.json").write_text("{not json")
    assert records.main(["noise", "--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    (tmp_path / "model_parameters.json").write_text(json.dumps({"corner": "tt"}))
    assert records.main(["im3", "--runs", str(tmp_path), "--out", str(tmp_path)]) == 1


# the harness as the bench reads it

def test_harness_sources_and_loads():
    text = (ROOT / "benches" / "harness.inc").read_text()
    assert model_bench.harness_code_sources(text) == ["vcode0", "vcode1", "vcode2", "vcode3"]
    tones = sorted(model_bench.harness_tone_sources(text), key=lambda source: -source[1])
    assert [(name, sign) for name, sign, _ in tones] == [("vsrcp", 1), ("vsrcn", -1)]
    assert tones[0][2] == pytest.approx(0.9)
    assert model_bench.harness_load(text, ("outp", "outn")) == {"p": pytest.approx(300e-15),
                                                                "n": pytest.approx(300e-15)}
    assert model_bench.harness_instance(text)[0] == "xtop"


def test_harness_without_code_sources_fails():
    text = "\n".join(line for line in (ROOT / "benches" / "harness.inc").read_text().splitlines()
                     if not line.startswith("vcode2"))
    with pytest.raises(model_bench.BenchError):
        model_bench.harness_code_sources(text)


def test_code_sources_hold_each_bit():
    class Design:
        code_sources = ["vcode0", "vcode1", "vcode2", "vcode3"]
    lines = model_bench.code_sources(Design(), 9, 1.62)
    assert "alter vcode0 dc = 1.62" in lines and "alter vcode3 dc = 1.62" in lines
    assert "alter vcode1 dc = 0" in lines and "alter @vcode2[pwl] = [ 0 0 1 0 ]" in lines


def test_an_input_capacitor_loads_its_driver_in_series_with_the_gate():
    # A1 with no gm leaves its floating gate a plain divider, so C1 loads the gain stage as
    # C1 in series with the rest of A1's gate capacitance; A2's fast gate stays put
    a1 = lm.CellModel(gm=1e-30, go=1e-6, c_total=300e-15, c_feedback=40e-15, c_feedforward=0.0,
                      c_output=200e-15, inputs={"in": 80e-15, "bp1_a3": 1e-21})
    _, a2, a3 = stage_cells(2e8, 2e8)
    front = lm.CellModel(gm=1e-3, go=0.0, c_total=300e-15, c_feedback=40e-15, c_feedforward=0.0,
                         c_output=300e-15, inputs={"in": 160e-15})
    buffer = lm.BufferModel(gm=1.0, gmbs=0.0, g_out=0.0, c_gate_source=0.0, c_load=1e-18)
    chain = lm.ChainModel({"gain": front, "bp1_a1": a1, "bp1_a2": a2, "bp1_a3": a3}, buffer, 1e-18, ["bp1"])
    s = 2j * math.pi * 3e7
    chain.load(s)
    assert front.extra_output == pytest.approx(-s * 80e-15 ** 2 / 300e-15, rel=0.02)


def test_noise_fit_recovers_the_densities_it_was_given():
    a1, a2, a3 = stage_cells(2 * math.pi * 30e6, 2 * math.pi * 25e6)
    front = lm.CellModel(gm=2e-3, go=1e-5, c_total=400e-15, c_feedback=40e-15, c_feedforward=10e-15,
                         c_output=250e-15, inputs={"in": 300e-15}, g_follower=1e-7)
    buffer = lm.BufferModel(gm=8e-4, gmbs=5e-5, g_out=5e-5, c_gate_source=2e-14, c_load=3.6e-13)
    chain = lm.ChainModel({"gain": front, "bp1_a1": a1, "bp1_a2": a2, "bp1_a3": a3}, buffer, 1e-13, ["bp1"])
    frequency = 42e6
    s = 2j * math.pi * frequency
    given = {role: (1e-23 * (index + 1), 1e-27 * (index + 2)) for index, role in enumerate(chain.cells)}
    gains = chain.noise_gains(s)
    measured = {"frequency": frequency}
    for role, (drain, gate) in given.items():
        y11, _, y21, _ = chain.cells[role].admittances(s)
        measured[role] = {"forward": 2 * abs(gains[role]) ** 2 * abs(y11 / y21) ** 2 * drain,
                          "feedback": 2 * abs(gains[role]) ** 2 * gate}
    measured["buffer"] = 2 * 4e-23 / abs(8e-4 + 5e-5 + 5e-5 + s * 3.6e-13) ** 2
    run = {"noise_output": measured, "cells": {role: {"i_follower": 5e-9} for role in chain.cells}}
    fitted = model_bench.fit_noise(run, chain)
    for role, (drain, gate) in given.items():
        assert fitted[role]["drain_a2"] == pytest.approx(drain, rel=1e-9)
        assert fitted[role]["gate_a2"] == pytest.approx(gate, rel=1e-9)
    assert fitted["buffer_a2"] == pytest.approx(4e-23, rel=1e-9)
    # 4 k T gamma gm at 27 C for the front cell's 1e-23 A^2/Hz
    assert fitted["gain"]["gamma"] == pytest.approx(1e-23 / (4 * lm.BOLTZMANN * 300.15 * 2e-3), rel=1e-9)


def test_two_tone_from_the_last_stage_alone():
    a1, a2, a3 = stage_cells(2 * math.pi * 30e6, 2 * math.pi * 30e6)
    front = lm.CellModel(gm=1.0, go=0.0, c_total=1e-9, c_feedback=40e-15, c_feedforward=0.0,
                         c_output=1e-18, inputs={"in": 160e-15})
    buffer = lm.BufferModel(gm=1.0, gmbs=0.0, g_out=0.0, c_gate_source=0.0, c_load=1e-18)
    chain = lm.ChainModel({"gain": front, "bp1_a1": a1, "bp1_a2": a2, "bp1_a3": a3}, buffer, 1e-18, ["bp1"])
    quiet = {"hd3": 0.0, "amplitude": 1.0}
    distortion = {"gain": quiet, "bp1": quiet, "buffer": {"hd3": 0.01, "amplitude": 0.1}}
    centre, im3 = records.two_tone(chain, distortion, ["gain", "bp1", "buffer"], 0.002)
    output = 0.002 * abs(chain.response(centre))
    assert im3 == pytest.approx(3 * (0.01 / 0.1 ** 2) * output ** 2, rel=1e-6)
