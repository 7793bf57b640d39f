import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import settle  # noqa: E402

VDD = 1.8
ENABLE = 0.2e-6
TAU = 0.5e-6


def sample_times():
    # uneven steps, with samples exactly at enable plus a 1 us and a 2 us window
    time = np.concatenate([np.linspace(0, 0.2e-6, 21), np.geomspace(0.2001e-6, 6e-6, 400),
                           [1.2e-6, 2.2e-6]])
    return np.unique(time)


def decay(time, final, error):
    after = np.clip(time - ENABLE, 0, None)
    return final + error * np.exp(-after / TAU)


def ready_ramp(time, rise_at):
    return np.clip((time - rise_at + 0.05e-6) / 0.1e-6, 0, 1) * VDD


def write_run(directory, columns, final, scale="vin", final_value=0.6):
    names = list(columns)
    lines = [" " + "  ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
    (directory / "settle.dat").write_text("\n".join(lines) + "\n")

    op_names = [scale] + list(final)
    op_values = [final_value] + list(final.values())
    (directory / "final.dat").write_text(
        " " + "  ".join(f"{name:<15}" for name in op_names) + "\n"
        + " " + "  ".join(f"{value:.8e}" for value in op_values) + " \n")


def run(directory, *extra, vdd=str(VDD)):
    arguments = [sys.executable, str(REPO / "scripts" / "settle.py"), "--dir", str(directory)]
    if vdd is not None:
        arguments += ["--vdd", vdd]
    return subprocess.run(arguments + list(extra), capture_output=True, text=True)


def parse(result):
    assert result.returncode == 0, result.stderr
    figures, notes = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("note: "):
            notes.append(line[len("note: "):])
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, notes


def nominal(time, error=0.1, rise_at=0.5e-6):
    return {"time": time, "out1": decay(time, 0.9, error), "ready": ready_ramp(time, rise_at)}


# known answers

def test_exponential_decay(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.9})
    figures, notes = parse(run(tmp_path))
    assert figures["settle_error_mv"] == pytest.approx(100 * math.exp(-2e-6 / TAU), rel=0.01)
    assert figures["last_offset_mv"] == pytest.approx(100 * math.exp(-5.8e-6 / TAU), abs=1e-3)
    assert figures["ready_us"] == pytest.approx(0.3, abs=1e-3)
    assert notes == []


def test_window_moves_the_figure(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.9})
    figures, _ = parse(run(tmp_path, "--window-us", "1.0"))
    assert figures["settle_error_mv"] == pytest.approx(100 * math.exp(-1e-6 / TAU), rel=0.01)


def test_value_below_final_counts_the_same(tmp_path):
    time = sample_times()
    columns = nominal(time, error=-0.1)
    write_run(tmp_path, columns, {"out1": 0.9})
    figures, _ = parse(run(tmp_path))
    assert figures["settle_error_mv"] == pytest.approx(100 * math.exp(-2e-6 / TAU), rel=0.01)


@pytest.mark.parametrize("order", [("out1", "out2"), ("out2", "out1")])
def test_worst_stage_wins_in_either_order(tmp_path, order):
    time = sample_times()
    stages = {"out1": decay(time, 0.9, 0.1), "out2": decay(time, 1.1, -0.04) + 1e-3}
    columns = {"time": time}
    columns.update({name: stages[name] for name in order})
    columns["ready"] = ready_ramp(time, 0.5e-6)
    write_run(tmp_path, columns, {name: {"out1": 0.9, "out2": 1.1}[name] for name in reversed(order)})
    figures, notes = parse(run(tmp_path))
    assert figures["settle_error_mv"] == pytest.approx(100 * math.exp(-2e-6 / TAU), rel=0.01)
    assert figures["last_offset_mv"] == pytest.approx(1.0, rel=0.01)
    assert notes == []


def test_stage_missing_from_final_is_left_out(tmp_path):
    time = sample_times()
    columns = nominal(time)
    columns["spare"] = np.full(len(time), 0.0)
    write_run(tmp_path, columns, {"out1": 0.9})
    result = run(tmp_path)
    figures, _ = parse(result)
    assert figures["settle_error_mv"] == pytest.approx(100 * math.exp(-2e-6 / TAU), rel=0.01)
    assert "spare" in result.stderr


def test_supply_from_environment(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time, rise_at=2.0e-6), {"out1": 0.9})
    result = subprocess.run([sys.executable, str(REPO / "scripts" / "settle.py")],
                            capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    figures, _ = parse(result)
    assert figures["settle_error_mv"] == 1800


# circuit failures give the rail figure

def test_late_ready_gives_rail(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time, rise_at=1.5e-6), {"out1": 0.9})
    figures, notes = parse(run(tmp_path))
    assert figures["settle_error_mv"] == pytest.approx(1800)
    assert figures["ready_us"] == pytest.approx(1.3, abs=1e-3)
    assert any("later than 0.8 us" in note for note in notes)


def test_last_sample_off_gives_rail(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.91})
    figures, notes = parse(run(tmp_path))
    assert figures["settle_error_mv"] == pytest.approx(1800)
    assert figures["last_offset_mv"] == pytest.approx(10.0, rel=0.01)
    assert any("tolerance" in note for note in notes)


def test_ready_never_rising_gives_rail(tmp_path):
    time = sample_times()
    columns = nominal(time)
    columns["ready"] = np.full(len(time), 0.3)
    write_run(tmp_path, columns, {"out1": 0.9})
    figures, notes = parse(run(tmp_path))
    assert figures["settle_error_mv"] == pytest.approx(1800)
    assert "ready_us" not in figures
    assert "ready never rose" in notes


def test_rail_follows_supply(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.95})
    figures, _ = parse(run(tmp_path, vdd="1.62"))
    assert figures["settle_error_mv"] == pytest.approx(1620)


def test_ngspice_start_up(tmp_path):
    deck = """rc start-up
vref ref 0 0.9
r1 ref out1 10k
c1 out1 0 10p
e2 mid 0 out1 0 1.5
r2 mid out2 20k
c2 out2 0 5p
vready ready 0 pwl(0 0 0.45u 0 0.55u 1.8)
.ic v(out1)=0 v(out2)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6u 0 1n uic
wrdata settle.dat out1 v(out2) ready
op
wrdata final.dat out1 out2
.endc
.end
"""
    (tmp_path / "start.sp").write_text(deck)
    simulation = subprocess.run(["ngspice", "-b", "start.sp"], cwd=tmp_path, capture_output=True,
                                stdin=subprocess.DEVNULL)
    assert simulation.returncode == 0
    figures, notes = parse(run(tmp_path, "--window-us", "0.6"))

    # out2 lags with two poles of 100 ns, so it dominates at 0.8 us
    expected = 1.35 * (1 + 8) * math.exp(-8)
    assert figures["settle_error_mv"] == pytest.approx(1e3 * expected, rel=0.05)
    assert figures["ready_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["last_offset_mv"] < 0.01
    assert notes == []


# inputs that cannot be measured

@pytest.mark.parametrize("damage", [
    "short row", "garbled number", "nan", "time backwards", "no ready", "no time",
    "no header", "empty", "short record", "final two rows", "final garbled", "final empty",
    "no common stage", "final conflict",
])
def test_damaged_input_fails(tmp_path, damage):
    time = sample_times()
    columns = nominal(time)
    final = {"out1": 0.9}
    if damage == "no ready":
        columns["rdy"] = columns.pop("ready")
    elif damage == "no time":
        columns = {"t": columns.pop("time"), **columns}
    elif damage == "short record":
        columns = {name: values[time < 2.0e-6] for name, values in columns.items()}
    elif damage == "no common stage":
        final = {"out9": 0.9}
    write_run(tmp_path, columns, final)

    data = tmp_path / "settle.dat"
    lines = data.read_text().splitlines()
    if damage == "short row":
        lines[30] = " ".join(lines[30].split()[:2])
    elif damage == "garbled number":
        lines[30] = lines[30].replace("e-", "e-x", 1)
    elif damage == "nan":
        fields = lines[30].split()
        lines[30] = f"{fields[0]} nan {fields[2]}"
    elif damage == "time backwards":
        lines[30], lines[31] = lines[31], lines[30]
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "empty":
        lines = []
    data.write_text("\n".join(lines) + "\n" if lines else "")

    operating_point = tmp_path / "final.dat"
    op_lines = operating_point.read_text().splitlines()
    if damage == "final two rows":
        op_lines.append(op_lines[1])
    elif damage == "final garbled":
        op_lines[1] = op_lines[1].replace("e-", "e-x", 1)
    elif damage == "final empty":
        op_lines = op_lines[:1]
    elif damage == "final conflict":
        op_lines = [" out1 out1", " 9.0e-01 8.0e-01"]
    operating_point.write_text("\n".join(op_lines) + "\n")

    result = run(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("missing", ["settle.dat", "final.dat"])
def test_missing_file_fails(tmp_path, missing):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.9})
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_missing_supply_fails(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.9})
    result = subprocess.run([sys.executable, str(REPO / "scripts" / "settle.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env={})
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_no_directory_fails(tmp_path):
    result = subprocess.run([sys.executable, str(REPO / "scripts" / "settle.py"), "--vdd", "1.8"],
                            capture_output=True, text=True, env={}, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# several runs in one bench, the worst reported

def write_named_run(directory, name, columns, final):
    write_run(directory, columns, final)
    (directory / "settle.dat").rename(directory / f"settle_{name}.dat")
    (directory / "final.dat").rename(directory / f"final_{name}.dat")


@pytest.mark.parametrize("worse", ["code0", "code15"])
def test_worst_run_wins_in_either_order(tmp_path, worse):
    time = sample_times()
    for name in ("code0", "code15"):
        error = 0.4 if name == worse else 0.1
        write_named_run(tmp_path, name, nominal(time, error=error), {"out1": 0.9})
    figures, notes = parse(run(tmp_path, "--runs", "code0,code15"))
    expected_worse = 400 * math.exp(-2.0e-6 / TAU)
    expected_better = 100 * math.exp(-2.0e-6 / TAU)
    assert figures["settle_error_mv"] == pytest.approx(expected_worse, rel=0.02)
    assert figures[f"settle_error_{worse}_mv"] == pytest.approx(expected_worse, rel=0.02)
    other = "code15" if worse == "code0" else "code0"
    assert figures[f"settle_error_{other}_mv"] == pytest.approx(expected_better, rel=0.02)
    assert notes == []


def test_one_late_run_gives_rail(tmp_path):
    time = sample_times()
    write_named_run(tmp_path, "code0", nominal(time, rise_at=1.5e-6), {"out1": 0.9})
    write_named_run(tmp_path, "code15", nominal(time), {"out1": 0.9})
    figures, notes = parse(run(tmp_path, "--runs", "code0,code15"))
    assert figures["settle_error_mv"] == pytest.approx(1800)
    assert figures["settle_error_code15_mv"] < 50
    assert any(note.startswith("code0: ready rose") for note in notes)


def test_missing_named_run_fails(tmp_path):
    time = sample_times()
    write_named_run(tmp_path, "code0", nominal(time), {"out1": 0.9})
    result = run(tmp_path, "--runs", "code0,code15")
    assert result.returncode != 0
    assert "settle_code15.dat not found" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("runs", ["code0,", "code0,code0"])
def test_bad_run_list_fails(tmp_path, runs):
    time = sample_times()
    write_named_run(tmp_path, "code0", nominal(time), {"out1": 0.9})
    result = run(tmp_path, "--runs", runs)
    assert result.returncode != 0


# a transient in two parts

def split_run(directory, columns, final, at):
    """Write the run as settle.dat up to 'at' and settle_continued.dat from there, restarted at 0."""
    time = columns["time"]
    first = {name: values[time <= at] for name, values in columns.items()}
    second = {name: values[time >= at] for name, values in columns.items()}
    second["time"] = second["time"] - at
    write_run(directory, second, final)
    (directory / "settle_continued.dat").write_text((directory / "settle.dat").read_text())
    write_run(directory, first, final)


def test_continued_run_reads_as_one(tmp_path):
    time = sample_times()
    columns = nominal(time, error=0.1)
    split_run(tmp_path, columns, {"out1": 0.9}, at=1.2e-6)
    figures, _ = parse(run(tmp_path, "--continued"))
    expected = 0.1 * math.exp(-2.0e-6 / TAU) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=1e-3)
    assert figures["ready_us"] == pytest.approx(0.3, abs=0.01)


def test_continued_part_missing_fails(tmp_path):
    time = sample_times()
    write_run(tmp_path, nominal(time), {"out1": 0.9})
    assert run(tmp_path, "--continued").returncode != 0


def test_continued_part_with_other_vectors_fails(tmp_path):
    time = sample_times()
    columns = nominal(time)
    split_run(tmp_path, columns, {"out1": 0.9}, at=1.2e-6)
    text = (tmp_path / "settle_continued.dat").read_text().replace("out1", "out2", 1)
    (tmp_path / "settle_continued.dat").write_text(text)
    assert run(tmp_path, "--continued").returncode != 0
