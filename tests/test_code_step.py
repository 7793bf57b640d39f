import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import code_step  # noqa: E402

VDD = 1.8
STEP = 4e-6
TAU = 0.5e-6


def waveforms(fall_ns=1.0, again_us=0.3, error=0.2):
    time = np.unique(np.concatenate([np.linspace(0, 8e-6, 4001), [STEP + fall_ns * 1e-9]]))
    ready = np.full_like(time, VDD)
    ready[(time > STEP + fall_ns * 1e-9) & (time < STEP + again_us * 1e-6)] = 0.0
    after = np.clip(time - STEP - again_us * 1e-6, 0, None)
    stage = np.where(time < STEP + again_us * 1e-6, 0.9 + error, 0.9 + error * np.exp(-after / TAU))
    return {"time": time, "ready": ready, "out1": stage, "out2": 0.7 + 0.5 * (stage - 0.9)}


def write(directory, columns, final):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row)
                                 for row in zip(*columns.values())]
    (directory / "step.dat").write_text("\n".join(lines) + "\n")
    (directory / "final.dat").write_text("v-sweep " + " ".join(final) + "\n0 "
                                         + " ".join(f"{value:.10e}" for value in final.values()) + "\n")


def run(directory):
    return subprocess.run([sys.executable, str(REPO / "scripts" / "code_step.py"), "--dir", str(directory),
                           "--vdd", str(VDD)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if not line.startswith("note")}


def test_known_step(tmp_path):
    write(tmp_path, waveforms(), {"out1": 0.9, "out2": 0.7})
    values = figures(run(tmp_path))
    assert values["ready_again_us"] == pytest.approx(0.3, abs=0.005)
    assert values["ready_fall_ns"] < 5
    assert values["error_at_ready_mv"] == pytest.approx(200, rel=0.02)
    expected = 200 * math.exp(-(2e-6 - 0.3e-6) / TAU)
    assert values["settle_error_mv"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("order", [("out1", "out2"), ("out2", "out1")])
def test_worst_stage_in_either_order(tmp_path, order):
    columns = waveforms()
    columns = {"time": columns["time"], "ready": columns["ready"], **{name: columns[name] for name in order}}
    write(tmp_path, columns, {"out1": 0.9, "out2": 0.7})
    assert figures(run(tmp_path))["error_at_ready_mv"] == pytest.approx(200, rel=0.02)


def test_ready_that_never_falls_fails(tmp_path):
    columns = waveforms()
    columns["ready"] = np.full_like(columns["time"], VDD)
    write(tmp_path, columns, {"out1": 0.9, "out2": 0.7})
    assert run(tmp_path).returncode != 0


def test_ready_that_never_rises_again_fails(tmp_path):
    columns = waveforms(again_us=5.0)
    write(tmp_path, columns, {"out1": 0.9, "out2": 0.7})
    assert run(tmp_path).returncode != 0


def test_last_sample_off_the_operating_point_fails(tmp_path):
    write(tmp_path, waveforms(), {"out1": 0.95, "out2": 0.7})
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_input_fails(tmp_path, damage):
    write(tmp_path, waveforms(), {"out1": 0.9, "out2": 0.7})
    if damage == "missing":
        (tmp_path / "final.dat").unlink()
    else:
        text = (tmp_path / "step.dat").read_text().splitlines()
        text[10] = text[10].replace("e", "x", 1)
        (tmp_path / "step.dat").write_text("\n".join(text) + "\n")
    assert run(tmp_path).returncode != 0
