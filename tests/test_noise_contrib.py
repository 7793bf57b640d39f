import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

import noise_contrib  # noqa: E402


def write_raw(path, vectors):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    for index, name in enumerate(vectors):
        lines.append(f"\t{index}\t{name}\tvoltage-density")
    lines.append("Values:")
    values = list(vectors.values())
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def chain(order):
    # gain of 10: 3 and 4 nV/rtHz at the input come out as 30 and 40, 50 in all
    devices = {"onoise.m.xtop.xbp1.xa.msky130_fd_pr__nfet_01v8": 30e-9,
               "onoise.m.xtop.xbp1.xb.msky130_fd_pr__pfet_01v8": 40e-9}
    parts = {"onoise.m.xtop.xbp1.xa.msky130_fd_pr__nfet_01v8.id": 29e-9,
             "onoise.m.xtop.xbp1.xa.msky130_fd_pr__nfet_01v8.1overf": 7e-9,
             "onoise.m.xtop.xbp1.xb.msky130_fd_pr__pfet_01v8.id": 39e-9}
    names = sorted(devices, reverse=(order == "reversed"))
    vectors = {"frequency": 25e6, "inoise_spectrum": 5e-9}
    for name in names:
        vectors[name] = devices[name]
    vectors.update(parts)
    vectors["onoise_spectrum"] = 50e-9
    return vectors


@pytest.mark.parametrize("order", ["sorted", "reversed"])
def test_known_split_in_both_orders(tmp_path, order):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain(order))
    total, rows = noise_contrib.contributions(noise_contrib.read_raw(raw), "xtop.xbp1.")
    assert total == pytest.approx(5e-9)
    assert [row[0].split(".")[2] for row in rows] == ["xb", "xa"]
    assert rows[0][1] == pytest.approx(4e-9, rel=1e-9)
    assert rows[1][1] == pytest.approx(3e-9, rel=1e-9)
    assert rows[0][2] == pytest.approx(0.64, rel=1e-9)
    assert rows[1][2] == pytest.approx(0.36, rel=1e-9)


def test_parts_are_not_devices(tmp_path):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain("sorted"))
    totals = noise_contrib.device_totals(noise_contrib.read_raw(raw))
    assert len(totals) == 2


def test_prefix_selects(tmp_path):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain("sorted"))
    _, rows = noise_contrib.contributions(noise_contrib.read_raw(raw), "xtop.xbp1.xa.")
    assert len(rows) == 1 and rows[0][1] == pytest.approx(3e-9)
    with pytest.raises(noise_contrib.RawError):
        noise_contrib.contributions(noise_contrib.read_raw(raw), "xtop.xbp2.")


def test_missing_file_fails(tmp_path):
    assert noise_contrib.main([str(tmp_path / "absent.raw")]) == 1


def test_garbled_number_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain("sorted"))
    raw.write_text(raw.read_text().replace("4.000000000000000e-08", "4.0e-0x"))
    assert noise_contrib.main([str(raw)]) == 1


def test_cut_file_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain("sorted"))
    raw.write_text("\n".join(raw.read_text().splitlines()[:-2]) + "\n")
    assert noise_contrib.main([str(raw)]) == 1


def test_no_values_section_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tfrequency\tfrequency\n")
    assert noise_contrib.main([str(raw)]) == 1


def test_command_prints_total(tmp_path, capsys):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain("reversed"))
    assert noise_contrib.main([str(raw), "--prefix", "xtop.xbp1."]) == 0
    out = capsys.readouterr().out
    assert "input_nv_rthz = 5" in out
    assert "share_of_xtop.xbp1. = 100 %" in out


@pytest.mark.parametrize("order", ["sorted", "reversed"])
def test_block_shares_sum_by_path_and_rank_the_larger_first(order):
    rows = [("xtop.xcore.xgain.xamp.xinvnp.m", 3e-9, 0.36),
            ("xtop.xcore.xbp1.xa1.xinvnp.m", 4e-9, 0.48),
            ("xtop.xcore.xgain.xamp.xfbp.m", 1e-9, 0.04),
            ("rsrcp", 2e-9, 0.12)]
    if order == "reversed":
        rows.reverse()
    shares = noise_contrib.block_shares(rows, 3)
    assert shares[0] == ("xtop.xcore.xbp1", pytest.approx(0.48))
    assert shares[1] == ("xtop.xcore.xgain", pytest.approx(0.40))
    assert dict(shares)["rsrcp"] == pytest.approx(0.12)
    with pytest.raises(noise_contrib.RawError):
        noise_contrib.block_shares(rows, 0)


def test_listing_prints_thermal_and_flicker_parts_referred_to_the_input(tmp_path, capsys):
    raw = tmp_path / "noise.raw"
    write_raw(raw, chain("sorted"))
    assert noise_contrib.main([str(raw), "--depth", "2"]) == 0
    out = capsys.readouterr().out
    assert "xtop.xbp1" in out.split("device")[0]
    row = next(line for line in out.splitlines() if line.startswith("xtop.xbp1.xa."))
    fields = row.split()
    # 30, 29 and 7 nV/rtHz out over a gain of 10
    assert float(fields[1]) == pytest.approx(3.0)
    assert float(fields[3]) == pytest.approx(2.9)
    assert float(fields[4]) == pytest.approx(0.7)
    pmos = next(line for line in out.splitlines() if line.startswith("xtop.xbp1.xb."))
    assert pmos.split()[4] == "-"
