import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import fourier  # noqa: E402

TONE = 30e6
AMPLITUDE = 0.1


def uniform_time(periods=25, per_period=100):
    return np.arange(periods * per_period + 1) / (per_period * TONE)


def uneven_time(periods=25, per_period=60, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, periods * per_period) / (per_period * TONE)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods / TONE]


def tone(time, amplitude=AMPLITUDE, order=1, phase=0.0):
    return amplitude * np.sin(2 * np.pi * order * TONE * time + phase)


def write_run(directory, time, vin, vout, header="time vin vout", log="tone_mhz = 30\n"):
    lines = [" " + "  ".join(f"{name:<15}" for name in header.split())]
    for row in zip(time, vin, vout):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
    (directory / "tone.dat").write_text("\n".join(lines) + "\n")
    if log is not None:
        (directory / "run.log").write_text(f"Circuit: tone bench\n{log}No. of Data Rows : {len(time)}\n")


def run(directory, *extra):
    result = subprocess.run([sys.executable, str(REPO / "scripts" / "fourier.py"),
                             "--dir", str(directory), *extra], capture_output=True, text=True)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["gain_db", "thd_pct", "out_vpp_mv", "in_vpp_mv"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# known answers

def test_gain_of_four(tmp_path):
    time = uniform_time()
    vin = 0.9 + tone(time)
    write_run(tmp_path, time, vin, 0.9 + 4 * tone(time))
    result = figures(run(tmp_path))
    assert result["gain_db"] == pytest.approx(12.0412, abs=0.05)
    assert result["in_vpp_mv"] == pytest.approx(200.0, rel=1e-3)
    assert result["out_vpp_mv"] == pytest.approx(800.0, rel=1e-3)
    assert result["thd_pct"] < 0.01


def test_inverted_output_keeps_gain_and_flips_phase(tmp_path):
    time = uniform_time()
    write_run(tmp_path, time, 0.9 + tone(time), 0.9 - 4 * tone(time))
    result = figures(run(tmp_path))
    assert result["gain_db"] == pytest.approx(12.0412, abs=0.05)
    assert result["out_vpp_mv"] == pytest.approx(800.0, rel=1e-3)

    source = fourier.harmonics(time, tone(time), TONE, 20, 1)[0]
    same = fourier.harmonics(time, 4 * tone(time), TONE, 20, 1)[0]
    inverted = fourier.harmonics(time, -4 * tone(time), TONE, 20, 1)[0]
    assert abs(np.angle(same / source)) < 1e-3
    assert abs(abs(np.angle(inverted / source)) - np.pi) < 1e-3
    assert abs(inverted) == pytest.approx(0.4, rel=1e-3)


def test_one_percent_second_harmonic(tmp_path):
    time = uniform_time()
    write_run(tmp_path, time, tone(time), tone(time) + tone(time, 0.01 * AMPLITUDE, 2, 0.4))
    result = figures(run(tmp_path))
    assert result["thd_pct"] == pytest.approx(1.00, abs=0.02)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_harmonics_add_as_power(tmp_path):
    time = uniform_time()
    vout = tone(time) + tone(time, 0.01 * AMPLITUDE, 2) + tone(time, 0.02 * AMPLITUDE, 3, 1.0)
    write_run(tmp_path, time, tone(time), vout)
    assert figures(run(tmp_path))["thd_pct"] == pytest.approx(100 * math.sqrt(0.01**2 + 0.02**2), abs=0.02)


def test_harmonic_above_the_limit_is_not_counted(tmp_path):
    time = uniform_time()
    write_run(tmp_path, time, tone(time), tone(time) + tone(time, 0.05 * AMPLITUDE, 4))
    assert figures(run(tmp_path, "--harmonics", "3"))["thd_pct"] < 0.01
    assert figures(run(tmp_path, "--harmonics", "4"))["thd_pct"] == pytest.approx(5.0, abs=0.02)


def test_uneven_time_step(tmp_path):
    time = uneven_time()
    vin = 0.9 + tone(time)
    vout = 0.9 - 4 * tone(time) + tone(time, 0.04 * AMPLITUDE, 2, 0.7)
    write_run(tmp_path, time, vin, vout)
    result = figures(run(tmp_path))
    assert result["gain_db"] == pytest.approx(12.0412, abs=0.05)
    assert result["thd_pct"] == pytest.approx(1.00, abs=0.02)


def test_only_the_last_periods_count(tmp_path):
    time = uniform_time(periods=30)
    start = time[-1] - 20 / TONE
    vout = np.where(time < start - 0.5 / TONE, 10 * tone(time), 2 * tone(time))
    write_run(tmp_path, time, tone(time), vout)
    assert figures(run(tmp_path))["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_named_columns_and_environment(tmp_path):
    time = uniform_time()
    write_run(tmp_path, time, tone(time), 0.5 * tone(time), header="time v(in_p) v(out_p)")
    result = subprocess.run([sys.executable, str(REPO / "scripts" / "fourier.py"),
                             "--input", "in_p", "--output", "v(out_p)"],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert figures(result)["gain_db"] == pytest.approx(-6.0206, abs=0.05)


def test_ngspice_rc_lowpass(tmp_path):
    resistance, capacitance = 1e3, 2e-12
    deck = f"""rc lowpass tone
vin vin 0 sin(0.9 0.1 {TONE:g})
r1 vin vout {resistance:g}
c1 vout 0 {capacitance:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 800n 0 0.2n
echo "tone_mhz = {TONE / 1e6:g}"
wrdata tone.dat vin vout
.endc
.end
"""
    (tmp_path / "tone.sp").write_text(deck)
    with open(tmp_path / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    assert simulation.returncode == 0
    result = figures(run(tmp_path))
    pole = 2 * np.pi * TONE * resistance * capacitance
    assert result["gain_db"] == pytest.approx(-10 * math.log10(1 + pole**2), abs=0.02)
    assert result["in_vpp_mv"] == pytest.approx(200.0, rel=1e-3)
    assert result["thd_pct"] < 0.05


# inputs that cannot be measured

def damaged(tmp_path, damage):
    time = uniform_time()
    vin, vout = 0.9 + tone(time), 0.9 + 4 * tone(time)
    log = "tone_mhz = 30\n"
    header = "time vin vout"
    if damage == "few periods":
        time, vin, vout = time[:1500], vin[:1500], vout[:1500]
    elif damage == "zero input":
        vin = np.full(len(time), 0.9)
    elif damage == "no tone line":
        log = "tone = 30\n"
    elif damage == "two tones":
        log = "tone_mhz = 30\ntone_mhz = 31\n"
    elif damage == "bad tone":
        log = "tone_mhz = thirty\n"
    elif damage == "missing column":
        header = "time vin vx"
    elif damage == "no header":
        header = "1 2 3"
    write_run(tmp_path, time, vin, vout, header=header, log=log)

    data = tmp_path / "tone.dat"
    lines = data.read_text().splitlines()
    if damage == "short row":
        lines[40] = " ".join(lines[40].split()[:2])
    elif damage == "garbled number":
        lines[40] = lines[40].replace("e-", "e-x", 1)
    elif damage == "nan":
        fields = lines[40].split()
        lines[40] = f"{fields[0]} nan {fields[2]}"
    elif damage == "time backwards":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "empty":
        lines = []
    data.write_text("\n".join(lines) + "\n" if lines else "")


@pytest.mark.parametrize("damage", [
    "few periods", "zero input", "no tone line", "two tones", "bad tone", "missing column",
    "no header", "short row", "garbled number", "nan", "time backwards", "empty",
])
def test_damaged_input_fails(tmp_path, damage):
    damaged(tmp_path, damage)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert " = " not in result.stdout


def test_repeated_equal_tone_line_is_accepted(tmp_path):
    time = uniform_time()
    write_run(tmp_path, time, tone(time), tone(time), log="tone_mhz = 30\ntone_mhz = 30.0\n")
    assert figures(run(tmp_path))["gain_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("missing", ["tone.dat", "run.log"])
def test_missing_file_fails(tmp_path, missing):
    time = uniform_time()
    write_run(tmp_path, time, tone(time), tone(time))
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_no_directory_fails(tmp_path):
    result = subprocess.run([sys.executable, str(REPO / "scripts" / "fourier.py")],
                            capture_output=True, text=True, env={}, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
