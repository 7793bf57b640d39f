import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import oscillation  # noqa: E402

FREQUENCY = 37.3e6
STEP = 0.25e-9


def waveforms(frequency=FREQUENCY, duty=0.4, end=8e-6, diff=0.12, cm=0.01, invert=False):
    time = np.arange(0, end, STEP)
    angle = 2 * np.pi * frequency * time
    # high for the given share of each cycle, with edges of about 0.2 ns
    square = 0.9 + 0.9 * np.tanh(20 * (np.cos(angle) - np.cos(np.pi * duty)))
    if invert:
        square = 1.8 - square
    return {
        "time": time,
        "osc": square,
        "outp": 1.2 + diff / 2 * np.sin(angle) + cm * np.sin(0.45 * angle),
        "outn": 1.2 - diff / 2 * np.sin(angle) + cm * np.sin(0.45 * angle),
        "inp": 1.2 + 0.03 * np.sin(angle),
        "inn": 1.2 - 0.03 * np.sin(angle),
        "vctl": np.full_like(time, 0.7),
    }


def write(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, waves, capsys, settle_us=2.0, cycles=128):
    write(tmp_path / "master.dat", waves)
    code = oscillation.main(["--dir", str(tmp_path), "--settle-us", str(settle_us),
                             "--cycles", str(cycles)])
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1])
              for line in out.splitlines() if " = " in line}
    return code, values


def test_square_and_sine_give_frequency_duty_and_amplitudes(tmp_path, capsys):
    code, values = run(tmp_path, waveforms(), capsys)
    assert code == 0
    assert values["f_master_hz"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert values["duty"] == pytest.approx(0.4, abs=0.005)
    assert values["out_diff_amp_v"] == pytest.approx(0.12, rel=0.01)
    assert values["out_cm_amp_v"] == pytest.approx(0.01, rel=0.02)
    assert values["in_diff_amp_v"] == pytest.approx(0.06, rel=0.01)
    assert values["vctl_v"] == pytest.approx(0.7)


def test_twice_the_frequency_reads_twice(tmp_path, capsys):
    code, values = run(tmp_path, waveforms(frequency=2 * FREQUENCY), capsys)
    assert code == 0
    assert values["f_master_hz"] == pytest.approx(2 * FREQUENCY, rel=1e-4)


def test_swapped_edges_give_the_complement(tmp_path, capsys):
    code, values = run(tmp_path, waveforms(invert=True), capsys)
    assert code == 0
    assert values["duty"] == pytest.approx(0.6, abs=0.005)
    assert values["f_master_hz"] == pytest.approx(FREQUENCY, rel=1e-4)


def test_too_few_cycles_after_settling_fail(tmp_path, capsys):
    # 8 us at 37.3 MHz holds about 224 cycles after 2 us, not 256
    code, values = run(tmp_path, waveforms(), capsys, cycles=256)
    assert code == 1
    assert "f_master_hz" not in values


def test_settling_past_the_end_fails(tmp_path, capsys):
    code, _ = run(tmp_path, waveforms(), capsys, settle_us=9.0)
    assert code == 1


def test_missing_edge_fails(tmp_path, capsys):
    waves = waveforms()
    # one high pulse removed late in the run
    cycle = np.floor(waves["time"] * FREQUENCY)
    waves["osc"][cycle == 260] = 0.0
    code, _ = run(tmp_path, waves, capsys)
    assert code == 1


def test_flat_comparator_fails(tmp_path, capsys):
    waves = waveforms()
    waves["osc"] = np.zeros_like(waves["time"])
    code, _ = run(tmp_path, waves, capsys)
    assert code == 1


def test_missing_file_fails(tmp_path, capsys):
    assert oscillation.main(["--dir", str(tmp_path), "--settle-us", "2"]) == 1


def test_garbled_file_fails(tmp_path, capsys):
    write(tmp_path / "master.dat", waveforms(end=1e-6))
    text = (tmp_path / "master.dat").read_text().splitlines()
    text[50] = text[50].split()[0] + " 1.0"
    (tmp_path / "master.dat").write_text("\n".join(text) + "\n")
    assert oscillation.main(["--dir", str(tmp_path), "--settle-us", "0.1", "--cycles", "4"]) == 1


def test_missing_column_fails(tmp_path, capsys):
    waves = waveforms()
    del waves["vctl"]
    code, _ = run(tmp_path, waves, capsys)
    assert code == 1
