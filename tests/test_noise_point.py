import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import noise_point  # noqa: E402


def write(path, centre_hz=17.5e6, peak_db=18.6, onoise=None, inoise=20.9e-9):
    if onoise is None:
        onoise = inoise * 10 ** (peak_db / 20)
    text = f"centre_hz {centre_hz:e}\npeak_db {peak_db:e}\nonoise {onoise:e}\ninoise {inoise:e}\n"
    (path / "noise_point.txt").write_text(text)


def run(path, capsys):
    code = noise_point.main(["--dir", str(path)])
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    return code, values, out


def test_matching_gain_gives_the_input_noise(tmp_path, capsys):
    write(tmp_path)
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["input_nv_rthz"] == pytest.approx(20.9, rel=1e-4)
    assert values["noise_gain_db"] == pytest.approx(18.6, abs=1e-4)
    assert abs(values["noise_gain_gap_db"]) < 1e-4


@pytest.mark.parametrize("offset_db", [0.2, -0.2])
def test_gain_off_the_checked_point_gives_no_figure(tmp_path, capsys, offset_db):
    write(tmp_path, onoise=20.9e-9 * 10 ** ((18.6 + offset_db) / 20))
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "input_nv_rthz" not in values
    assert values["noise_gain_gap_db"] == pytest.approx(offset_db, abs=1e-3)
    assert "no figure" in out


def test_just_inside_the_bound_counts(tmp_path, capsys):
    write(tmp_path, onoise=20.9e-9 * 10 ** ((18.6 + 0.09) / 20))
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["input_nv_rthz"] == pytest.approx(20.9, rel=1e-4)


def test_input_noise_of_twice_the_output_share_fails(tmp_path, capsys):
    # an input noise read a factor of 2 high means a gain 6 dB under the peak
    write(tmp_path, onoise=20.9e-9 * 10 ** (18.6 / 20), inoise=41.8e-9)
    code, values, _ = run(tmp_path, capsys)
    assert code == 1
    assert values["noise_gain_gap_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_swapped_output_and_input_fails(tmp_path, capsys):
    onoise = 20.9e-9 * 10 ** (18.6 / 20)
    write(tmp_path, onoise=20.9e-9, inoise=onoise)
    code, values, _ = run(tmp_path, capsys)
    assert code == 1
    assert "input_nv_rthz" not in values


def test_missing_file_fails(tmp_path, capsys):
    assert noise_point.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\n",
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\ninoise\n",
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\ninoise abc\n",
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\ninoise -2e-8\n",
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\ninoise nan\n",
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\ninoise 2e-8\ninoise 2e-8\n",
    "centre_hz 1e7\npeak_db 18\nonoise 1e-7\ngain 2e-8\n",
])
def test_garbled_file_fails(tmp_path, capsys, text):
    (tmp_path / "noise_point.txt").write_text(text)
    assert noise_point.main(["--dir", str(tmp_path)]) == 1


def test_no_directory_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_point.main([]) == 1
