import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_table  # noqa: E402


def write(path, **figures):
    values = dict(trim_default_err_pct=0.02, trim_low=0.63, trim_high=1.5, trim_step_min_pct=2.1,
                  trim_step_max_pct=3.3, trim_branch_ua=8.4)
    values.update(figures)
    path.write_text("vtn_v = 0.72\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_reads_each_figure(tmp_path):
    figures = trim_table.read_figures(write(tmp_path / "a.txt", trim_high=1.48))
    assert figures["trim_high"] == 1.48
    assert figures["trim_step_max_pct"] == 3.3


def test_worst_deviation_either_order(tmp_path):
    nominal = trim_table.read_figures(write(tmp_path / "tt.txt"))
    low = trim_table.read_figures(write(tmp_path / "s1.txt", trim_step_max_pct=3.0))
    high = trim_table.read_figures(write(tmp_path / "s2.txt", trim_step_max_pct=3.9))
    for order in ({"s1": low, "s2": high}, {"s2": high, "s1": low}):
        delta, where = trim_table.worst_deviation(nominal, order)["trim_step_max_pct"]
        assert where == "s2"
        assert delta == pytest.approx(0.6)


def test_sign_of_deviation(tmp_path):
    nominal = trim_table.read_figures(write(tmp_path / "tt.txt"))
    sample = trim_table.read_figures(write(tmp_path / "s1.txt", trim_low=0.60))
    delta, _ = trim_table.worst_deviation(nominal, {"s1": sample})["trim_low"]
    assert delta == pytest.approx(-0.03)


def test_table_rows_and_summary(tmp_path):
    runs = [write(tmp_path / "bias_tt_code0.txt"), write(tmp_path / "bias_ff_hot_code0.txt", trim_high=1.52)]
    text = trim_table.table(runs, runs[0], [write(tmp_path / "seed1.txt", trim_high=1.55)])
    assert "| bias_ff_hot_code0 | 0.02 | 0.63 | 1.52 |" in text
    assert "high: +0.05 (seed1)" in text


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("trim_low = 0.63\ntrim_high = oops\n")
    with pytest.raises(trim_table.TableError):
        trim_table.read_figures(path)


def test_missing_file_fails(tmp_path):
    assert trim_table.main(["trim_table.py", str(tmp_path / "none.txt")]) == 1


def test_samples_without_nominal_fail(tmp_path):
    run = write(tmp_path / "tt.txt")
    with pytest.raises(trim_table.TableError):
        trim_table.table([run], None, [run])
