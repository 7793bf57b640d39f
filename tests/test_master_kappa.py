import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import master_kappa  # noqa: E402

MASTER_OUTPUT = """master_off_ua = 0.227529
f_master_hz = 4.86334e+07
duty = 0.528362
out_diff_amp_v = 0.183273
out_cm_amp_v = 0.00152775
in_diff_amp_v = 0.048
in_cm_amp_v = 0.0004
amp_drift_pct = -3.26
vctl_v = 0.363474
window_start_us = 12.9
"""


def table(kappas, code=8):
    return {(corner, code): {"kappa": value} for corner, value in kappas.items()}


def test_master_figures_are_read():
    values = master_kappa.figures(MASTER_OUTPUT, master_kappa.MASTER_FIGURES)
    assert values["f_master_hz"] == pytest.approx(48.6334e6)
    assert values["vctl_v"] == pytest.approx(0.363474)
    assert set(values) == set(master_kappa.MASTER_FIGURES)


def test_missing_figure_fails():
    text = MASTER_OUTPUT.replace("duty = 0.528362\n", "")
    with pytest.raises(ValueError, match="duty"):
        master_kappa.figures(text, master_kappa.MASTER_FIGURES)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        master_kappa.figures("", ("centre_mhz",))


def test_garbled_figure_fails():
    text = MASTER_OUTPUT.replace("f_master_hz = 4.86334e+07", "f_master_hz = 4.86.334e+07")
    with pytest.raises(ValueError, match="f_master_hz"):
        master_kappa.figures(text, master_kappa.MASTER_FIGURES)


def test_nan_figure_fails():
    with pytest.raises(ValueError, match="finite"):
        master_kappa.figures("centre_mhz = nan\n", ("centre_mhz",))


def test_figure_given_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        master_kappa.figures("centre_mhz = 49.9\ncentre_mhz = 50.1\n", ("centre_mhz",))


def test_centre_is_read_among_other_lines():
    text = "peak_db = 17.1\ncentre_mhz = 49.8589\nnote: something\n"
    assert master_kappa.figures(text, ("centre_mhz",)) == {"centre_mhz": pytest.approx(49.8589)}


def test_spread_known_answer():
    # 2% over and 3% under tt
    result = master_kappa.spread(table({"tt": 0.95, "ff_cold": 0.969, "ss_hot": 0.9215}), [8])
    low, high = result[8]
    assert low == pytest.approx(-3.0)
    assert high == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(0.90, 1.00), (1.00, 0.90)])
def test_spread_picks_the_extremes_in_either_order(first, second):
    low, high = master_kappa.spread(table({"tt": 0.95, "ss_hot": first, "ff_cold": second}), [8])[8]
    assert low == pytest.approx((0.90 / 0.95 - 1) * 100)
    assert high == pytest.approx((1.00 / 0.95 - 1) * 100)


def test_spread_is_per_code():
    rows = table({"tt": 1.0, "ss_hot": 1.01}, code=0)
    rows.update(table({"tt": 1.0, "ss_hot": 0.97}, code=15))
    result = master_kappa.spread(rows, [0, 15])
    assert result[0] == pytest.approx((0.0, 1.0))
    assert result[15] == pytest.approx((-3.0, 0.0))


def test_spread_without_tt_row_fails():
    with pytest.raises(ValueError, match="no tt row"):
        master_kappa.spread(table({"ss_hot": 0.95, "ff_cold": 0.96}), [8])


def test_spread_without_the_code_fails():
    with pytest.raises(ValueError):
        master_kappa.spread(table({"tt": 0.95}, code=8), [0])


def test_cq_fault_applies_to_a_copy(tmp_path):
    patch = REPO / "tests/faults/master_cq_unscaled.patch"
    assert patch.read_text().startswith("deliberate test bug")
    (tmp_path / "spice").mkdir()
    shutil.copy(REPO / "spice/lectune_master.spice", tmp_path / "spice")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    text = (tmp_path / "spice/lectune_master.spice").read_text()
    assert "xcqp outp fg1p sky130_fd_pr__cap_mim_m3_1 w=4 l=2" in text
    assert "xcqdp" not in text
