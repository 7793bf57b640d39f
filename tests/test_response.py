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
