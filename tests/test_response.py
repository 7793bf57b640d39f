import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import response  # noqa: E402

SCRIPT = ROOT / "scripts" / "response.py"


@pytest.mark.parametrize("code", ["-1", "16"])
def test_code_outside_range_is_refused(code):
    result = subprocess.run([sys.executable, str(SCRIPT), "--code", code], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "outside 0 to 15" in result.stderr


def test_response_file_read(tmp_path):
    path = tmp_path / "response.dat"
    rows = "\n".join(f"{1e6 * (k + 1):e} {float(k):e}" for k in range(20))
    path.write_text("frequency gain\n" + rows + "\n")
    data = response.read_response(path)
    assert data[0] == (1e6, 0.0)
    assert data[-1] == (2e7, 19.0)


@pytest.mark.parametrize("text", ["frequency gain\n1e6 3\n", "frequency gain extra\n", "frequency gain\n" + "1e6\n" * 12])
def test_garbled_response_fails(tmp_path, text):
    path = tmp_path / "response.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        response.read_response(path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(OSError):
        response.read_response(tmp_path / "none.dat")


SIGNOFF_OUT = (
    "ac tt code=8.0: centre_mhz=49.859, peak_gain_db=17.076\n"
    "row centre_reaches_25, missed on the schematic: 49.8589 MHz (at most 25) at tt code=8.0\n"
    "row centre_reaches_50, missed on the schematic: 49.8589 MHz (at least 50) at tt code=8.0\n"
    "row peak_gain, met on the schematic: 17.0763 dB (at least 10) at tt code=8.0\n"
    "Not a sign-off.\n"
)
CODES = {"centre_reaches_25": {0}, "centre_reaches_50": {15}, "peak_gain": {0, 15}, "settling": None}


def test_rows_of_other_codes_are_left_out():
    text = response.rows_for_code(SIGNOFF_OUT, 8, CODES)
    assert "ac tt code=8.0: centre_mhz=49.859" in text
    assert "row centre_reaches" not in text
    assert "row peak_gain" not in text
    assert "note: centre_reaches_25, centre_reaches_50, peak_gain judged at other codes" in text


@pytest.mark.parametrize("code, kept, dropped", [(0, "centre_reaches_25", "centre_reaches_50"),
                                                  (15, "centre_reaches_50", "centre_reaches_25")])
def test_rows_of_the_code_asked_stay(code, kept, dropped):
    text = response.rows_for_code(SIGNOFF_OUT, code, CODES)
    assert f"row {kept}," in text
    assert f"row {dropped}," not in text
    assert "row peak_gain," in text


def test_row_for_every_code_stays():
    text = response.rows_for_code("row settling, met: 1 mV\n", 8, CODES)
    assert text == "row settling, met: 1 mV\n"


def test_unknown_row_fails():
    with pytest.raises(ValueError):
        response.rows_for_code("row mystery, met: 1\n", 8, CODES)


def test_limit_codes_of_the_locked_rows():
    codes = response.limit_codes(response.LIMITS)
    assert codes["centre_reaches_25"] == {0}
    assert codes["centre_reaches_50"] == {15}
    assert codes["peak_gain"] == {0, 15}
    assert codes["settling"] is None
