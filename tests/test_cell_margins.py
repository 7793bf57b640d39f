import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "cell_margins.py"
sys.path.insert(0, str(SCRIPT.parent))
import cell_margins  # noqa: E402

TABLE = """\
* name vds_v vdsat_v need_mv
tail 0.2445 0.1375 100
shsink_p 0.3200 0.0300 150
source_p 0.2000 0.0450 150
"""


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_known_table(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(TABLE)
    result = run(path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    # tail: 244.5 - 137.5 = 107.0 mV; source_p: 155 mV, 5 mV over its 150
    assert "least_margin_mv = 107.0" in lines
    assert "least_margin_device tail" in lines
    assert "least_slack_mv = 5.0" in lines
    assert "least_slack_device source_p" in lines


def test_swapped_columns_read_negative():
    rows = cell_margins.read_table("tail 0.1375 0.2445 100\n")
    assert cell_margins.margins(rows)[0][1] == pytest.approx(-107.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    values = {"a": "a 0.50 0.10 100", "b": "b 0.30 0.15 100"}
    rows = cell_margins.read_table("\n".join(values[name] for name in order))
    (name, margin, _), (short_name, _, _) = cell_margins.least(rows)
    assert name == "b" and short_name == "b"
    assert margin == pytest.approx(150.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slack_uses_each_need(order):
    values = {"a": "a 0.30 0.10 150", "b": "b 0.25 0.10 100"}
    rows = cell_margins.read_table("\n".join(values[name] for name in order))
    (name, _, _), (short_name, short_margin, short_need) = cell_margins.least(rows)
    assert name == "b"
    assert short_name == "a"
    assert short_margin - short_need == pytest.approx(50.0)


def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "least_margin_mv" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    "tail 0.2 0.1\n",
    "tail 0.2 0.1 100 extra\n",
    "tail 0.2 abc 100\n",
    "tail nan 0.1 100\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "least_margin_mv" not in result.stdout
