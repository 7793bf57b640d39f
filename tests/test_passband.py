import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import passband  # noqa: E402


def biquad_db(frequency, centre, q, gain):
    s = 1j * frequency / centre
    return 20 * np.log10(np.abs(gain * (s / q) / (s * s + s / q + 1)))


def grid(points_per_decade=500):
    return np.logspace(5, 9, 4 * points_per_decade + 1)


def write(path, frequency, gain_db):
    lines = ["frequency gain"] + [f"{f:.9e} {g:.9e}" for f, g in zip(frequency, gain_db)]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, frequency, gain_db, capsys):
    write(tmp_path / "response.dat", frequency, gain_db)
    assert passband.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_biquad_centre_gain_and_rejection(tmp_path, capsys):
    frequency = grid()
    values = run(tmp_path, frequency, biquad_db(frequency, 23.3e6, 0.7, 4.0), capsys)
    assert values["centre_mhz"] == pytest.approx(23.3, rel=5e-4)
    assert values["peak_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    # a second-order bandpass of Q 0.7 is down by |H(4 f0)| on both sides
    expected = -20 * math.log10(abs((4j / 0.7) / ((4j) ** 2 + 4j / 0.7 + 1)))
    assert values["rejection_4x_db"] == pytest.approx(expected, abs=0.02)
    assert values["rejection_quarter_db"] == pytest.approx(expected, abs=0.02)
    assert values["centre_step_pct"] == pytest.approx((10 ** (1 / 500) - 1) * 100, rel=1e-3)
    assert values["centre_step_pct"] < 0.5


def test_coarse_grid_still_finds_the_centre(tmp_path, capsys):
    frequency = grid(20)
    values = run(tmp_path, frequency, biquad_db(frequency, 41.7e6, 0.7, 2.0), capsys)
    assert values["centre_mhz"] == pytest.approx(41.7, rel=0.01)


def test_low_band_picks_the_higher_bump_in_either_order(tmp_path, capsys):
    frequency = grid()
    base = 2 * biquad_db(frequency, 40e6, 0.7, 2.0)
    peak_db = base.max()
    for first, second in ((-30.0, -12.0), (-12.0, -30.0)):
        gain = base.copy()
        gain[np.argmin(abs(frequency - 1e6))] = peak_db + first
        gain[np.argmin(abs(frequency - 4e6))] = peak_db + second
        values = run(tmp_path, frequency, gain, capsys)
        assert values["low_band_db"] == pytest.approx(-12.0, abs=0.05)


def test_low_band_of_a_smooth_response_is_its_quarter_point(tmp_path, capsys):
    # two Q 0.7 stages rise steadily to the band, so the highest low-band level is at
    # a quarter of the centre, 17.9 dB under the peak
    frequency = grid()
    values = run(tmp_path, frequency, 2 * biquad_db(frequency, 30e6, 0.7, 2.0), capsys)
    assert values["low_band_db"] == pytest.approx(-values["rejection_quarter_db"], abs=0.05)
    assert values["low_band_db"] == pytest.approx(-17.94, abs=0.1)


def test_missing_file_fails(tmp_path):
    assert passband.main(["--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "response.dat").write_text("frequency gain\n1e5 3.0\n2e5 nonsense\n")
    assert passband.main(["--dir", str(tmp_path)]) == 1


def test_peak_at_the_sweep_end_fails(tmp_path):
    frequency = grid()
    write(tmp_path / "response.dat", frequency, np.linspace(0, 10, len(frequency)))
    assert passband.main(["--dir", str(tmp_path)]) == 1
