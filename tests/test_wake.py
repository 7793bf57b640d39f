import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import wake  # noqa: E402


def write(folder, name, forced_v, cleared_v, rise_us):
    time = np.linspace(0, 2e-6, 2001)
    ready = np.where(time < 80e-9, forced_v, cleared_v)
    ready = np.where(time >= rise_us * 1e-6, 1.8, ready)
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, ready))
    (folder / f"settle_{name}.dat").write_text("time ready\n" + rows + "\n")


def run(folder, capsys, runs="a,b"):
    code = wake.main(["--dir", str(folder), "--runs", runs, "--vdd", "1.8"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


def test_forced_then_cleared_then_released(tmp_path, capsys):
    write(tmp_path, "a", 1.7, 0.0, 0.6)
    write(tmp_path, "b", 1.6, 0.2, 0.8)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["wake_forced_ready_v"] == 1.6
    assert figures["wake_cleared_ready_v"] == 0.2
    assert abs(figures["wake_ready_us"] - 0.7) < 0.005


def test_worst_run_in_either_order(tmp_path, capsys):
    write(tmp_path, "a", 1.6, 0.2, 0.8)
    write(tmp_path, "b", 1.7, 0.0, 0.6)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["wake_forced_ready_v"] == 1.6 and figures["wake_cleared_ready_v"] == 0.2
    assert abs(figures["wake_ready_us"] - 0.7) < 0.005


def test_ready_low_at_the_end_fails(tmp_path, capsys):
    write(tmp_path, "a", 1.7, 0.0, 5.0)
    code, figures = run(tmp_path, capsys, runs="a")
    assert code == 1 and "wake_ready_us" not in figures


def test_missing_or_garbled_record_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, runs="a")[0] == 1
    (tmp_path / "settle_a.dat").write_text("time ready\n0 x\n")
    assert run(tmp_path, capsys, runs="a")[0] == 1
