import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "curves"
sys.path.insert(0, str(REPO / "scripts"))

import curves  # noqa: E402

SCRIPT = REPO / "scripts" / "curves.py"
TONE = 50e6
STAGES = ("xtop.xcore.g1p", "xtop.xcore.xbp1_a1p")


def write_columns(path, columns):
    lines = [" " + "  ".join(f"{name:<15}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


# provenance

def git(repo, *arguments):
    subprocess.run(["git", "-c", "user.name=lectune", "-c", "user.email=lectune@localhost", *arguments],
                   cwd=repo, check=True, capture_output=True)


def test_stamp_names_commit_changes_and_day(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "deck")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                            text=True).stdout.strip()
    day = datetime.date(2026, 3, 4)
    assert curves.stamp(tmp_path, day) == f"commit {commit}, run on 2026-03-04"
    (tmp_path / "deck.sp").write_text("* deck, changed\n")
    assert curves.stamp(tmp_path, day) == f"commit {commit}+changes, run on 2026-03-04"


def test_stamp_outside_a_repository_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.stamp(tmp_path)


def test_spec_limit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "thd"\nmax = 1.0\n\n[[spec]]\nname = "settling"\nmax = 50\n'
                    '[[spec]]\nname = "peak_gain"\nmin = 10\n')
    assert curves.spec_limit("thd", path) == 1.0
    assert curves.spec_limit("settling", path) == 50.0
    for name in ("peak_gain", "noise"):
        with pytest.raises(curves.CurveError):
            curves.spec_limit(name, path)
    path.write_text('[[spec]]\nname = "thd"\nmax = \n')
    with pytest.raises(curves.CurveError):
        curves.spec_limit("thd", path)


# thinning

def test_thin_spreads_evenly_and_keeps_the_ends():
    axis = np.arange(1001.0)
    kept = curves.thin(axis, [np.zeros(1001)], 11)
    assert kept == list(range(0, 1001, 100))


def test_thin_keeps_a_narrow_peak_between_points():
    axis = np.arange(1001.0)
    column = np.zeros(1001)
    column[457] = 3.0
    kept = curves.thin(axis, [column], 11)
    assert 457 in kept
    assert len(kept) == 12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_thin_keeps_the_peak_of_every_column(order):
    axis = np.linspace(0, 1, 500)
    columns = [np.exp(-((axis - 0.31) / 0.001) ** 2), 2 * np.exp(-((axis - 0.77) / 0.001) ** 2)]
    kept = curves.thin(axis, [columns[index] for index in order], 20)
    assert {int(np.argmax(columns[0])), int(np.argmax(columns[1]))} <= set(kept)


@pytest.mark.parametrize("axis", [[0.0, 1.0, 1.0, 2.0], [2.0, 1.0, 0.0], [1.0]])
def test_thin_refuses_an_axis_that_does_not_rise(axis):
    with pytest.raises(curves.CurveError):
        curves.thin(np.array(axis), [np.zeros(len(axis))], 3)


# response

def response_rows(centre, peak, per_decade=500):
    frequency = 10 ** (5 + np.arange(4 * per_decade + 1) / per_decade)
    gain = peak - 20 * np.log10(frequency / centre) ** 2
    return frequency, gain


def write_response(path, frequency, gain):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" frequency gain\n" + "".join(f" {f:.10e} {g:.10e}\n" for f, g in zip(frequency, gain)))


def test_centre_and_peak_known():
    frequency, gain = response_rows(49.9e6, 17.1)
    centre, peak = curves.centre(frequency, gain)
    assert centre == pytest.approx(49.9e6, rel=1e-3)
    assert peak == pytest.approx(17.1, abs=0.01)


def test_centre_at_the_end_of_the_sweep_fails():
    frequency, gain = response_rows(2e9, 17.1)
    with pytest.raises(curves.CurveError):
        curves.centre(frequency, gain)


def test_response_runs_read_on_one_grid(tmp_path):
    files = {}
    for code, centre in ((0, 17.5e6), (15, 64.4e6)):
        files[code] = tmp_path / f"code{code}.dat"
        write_response(files[code], *response_rows(centre, 18.0 - code / 5))
    frequency, gains = curves.read_responses(files)
    assert len(frequency) == 2001
    assert curves.centre(frequency, gains[0])[0] == pytest.approx(17.5e6, rel=1e-3)
    assert curves.centre(frequency, gains[15])[1] == pytest.approx(15.0, abs=0.01)


def test_response_runs_on_other_grids_fail(tmp_path):
    write_response(tmp_path / "a.dat", *response_rows(50e6, 17, per_decade=500))
    write_response(tmp_path / "b.dat", *response_rows(50e6, 17, per_decade=400))
    with pytest.raises(curves.CurveError):
        curves.read_responses({0: tmp_path / "a.dat", 15: tmp_path / "b.dat"})


@pytest.mark.parametrize("text", [None, "", " frequency gain\n 1e6 3 4\n", " frequency gain\n" + " 1e6 x\n" * 12])
def test_missing_or_garbled_response_fails(tmp_path, text):
    path = tmp_path / "response.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_responses({8: path})


def test_response_folder_by_code(tmp_path):
    for name in ("tt_code_8.0", "tt_code_80", "ss_cold_code_8.0"):
        (tmp_path / "spec" / "ac" / name).mkdir(parents=True)
    assert curves.response_file(tmp_path, 8, "tt") == tmp_path / "spec" / "ac" / "tt_code_8.0" / "response.dat"
    (tmp_path / "spec" / "ac" / "tt_code_8").mkdir()
    with pytest.raises(curves.CurveError):
        curves.response_file(tmp_path, 8, "tt")
    with pytest.raises(curves.CurveError):
        curves.response_file(tmp_path, 15, "tt")


def test_band_holds_the_sweep_limits():
    frequency = 10 ** (5 + np.arange(2001) / 500)
    inside = curves.band(frequency, 1e6, 300e6)
    assert frequency[inside][0] == pytest.approx(1e6)
    assert frequency[inside][-1] <= 300e6
    with pytest.raises(curves.CurveError):
        curves.band(frequency, 2e9, 3e9)


# deck copies

def test_level_deck_scales_the_input():
    text = (REPO / "benches" / "thd.sp").read_text()
    deck = curves.level_deck(text, 400)
    assert "let amplitude = 0.2/gain_at_centre" in deck
    assert "let amplitude = 0.025/gain_at_centre" in curves.level_deck(text, 50)
    assert deck.splitlines()[0].startswith("* lectune thd at 400 mVpp")
    assert curves.level_deck(text, 200).count("let amplitude = 0.1/gain_at_centre") == 1


@pytest.mark.parametrize("level", [0, -50, 2000])
def test_level_out_of_range_fails(level):
    with pytest.raises(curves.CurveError):
        curves.level_deck((REPO / "benches" / "thd.sp").read_text(), level)


def test_level_deck_without_its_amplitude_line_fails():
    text = (REPO / "benches" / "thd.sp").read_text().replace("let amplitude = 0.1/", "let amplitude = 0.2/")
    with pytest.raises(curves.CurveError):
        curves.level_deck(text, 100)


def test_startup_deck_runs_one_code():
    deck = curves.startup_deck((REPO / "benches" / "startup.sp").read_text(), 8)
    assert "    foreach start_code 8\n" in deck
    assert "foreach start_code 0 15" not in deck


def test_startup_deck_refuses_a_bad_code_or_deck():
    text = (REPO / "benches" / "startup.sp").read_text()
    with pytest.raises(curves.CurveError):
        curves.startup_deck(text, 16)
    with pytest.raises(curves.CurveError):
        curves.startup_deck(text.replace("foreach start_code 0 15", "foreach start_code 0"), 8)


# THD

def write_tone(run, out_peak, third, log="tone_mhz = 50\n"):
    run.mkdir(parents=True, exist_ok=True)
    time = np.arange(25 * 200 + 1) / (200 * TONE)
    vin = 0.01 * np.sin(2 * np.pi * TONE * time)
    vout = out_peak * (np.sin(2 * np.pi * TONE * time) + third * np.sin(6 * np.pi * TONE * time))
    write_columns(run / "tone.dat", {"time": time, "vin": vin, "vout": vout})
    if log is not None:
        (run / "run.log").write_text(log)


def test_thd_point_known(tmp_path):
    write_tone(tmp_path, 0.1, 0.01)
    point = curves.thd_point(tmp_path)
    assert point["thd_pct"] == pytest.approx(1.0, abs=0.01)
    assert point["out_vpp_mv"] == pytest.approx(200.0, rel=1e-3)
    assert point["gain_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_thd_table_sorted_by_level(tmp_path, order):
    runs = [tmp_path / "small", tmp_path / "large"]
    write_tone(runs[0], 0.025, 0.001)
    write_tone(runs[1], 0.2, 0.02)
    points = curves.thd_table([runs[index] for index in order])
    assert [round(point["out_vpp_mv"]) for point in points] == [50, 400]
    assert points[1]["thd_pct"] == pytest.approx(2.0, abs=0.02)


def test_thd_run_without_tone_line_fails(tmp_path):
    write_tone(tmp_path, 0.1, 0.01, log="no tone here\n")
    with pytest.raises(curves.CurveError):
        curves.thd_point(tmp_path)


def test_thd_run_without_record_fails(tmp_path):
    write_tone(tmp_path, 0.1, 0.01)
    (tmp_path / "tone.dat").unlink()
    with pytest.raises(curves.CurveError):
        curves.thd_point(tmp_path)


def test_thd_record_without_output_fails(tmp_path):
    write_tone(tmp_path, 0.1, 0.01)
    time = np.linspace(0, 25 / TONE, 1000)
    write_columns(tmp_path / "tone.dat", {"time": time, "vin": np.sin(2 * np.pi * TONE * time)})
    with pytest.raises(curves.CurveError):
        curves.thd_point(tmp_path)


def test_thd_curve_needs_two_levels(tmp_path):
    write_tone(tmp_path, 0.1, 0.01)
    with pytest.raises(curves.CurveError):
        curves.thd_table([tmp_path])


def test_thd_command_writes_stamped_csv(tmp_path):
    runs = [tmp_path / "small", tmp_path / "large"]
    write_tone(runs[0], 0.05, 0.002)
    write_tone(runs[1], 0.1, 0.008)
    csv, png = tmp_path / "thd.csv", tmp_path / "thd.png"
    result = subprocess.run([sys.executable, str(SCRIPT), "thd", *map(str, runs), "--code", "8",
                             "--csv", str(csv), "--png", str(png)], capture_output=True, text=True, cwd=REPO)
    assert result.returncode == 0, result.stderr
    lines = csv.read_text().splitlines()
    assert lines[0].startswith("# commit ")
    assert lines[1] == "out_vpp_mv,in_vpp_mv,gain_db,thd_pct"
    assert [float(line.split(",")[3]) for line in lines[2:]] == pytest.approx([0.2, 0.8], abs=0.005)
    assert png.stat().st_size > 0


def test_thd_command_with_a_missing_run_fails(tmp_path):
    write_tone(tmp_path / "small", 0.05, 0.002)
    result = subprocess.run([sys.executable, str(SCRIPT), "thd", str(tmp_path / "small"), str(tmp_path / "none"),
                             "--code", "8", "--csv", str(tmp_path / "t.csv"), "--png", str(tmp_path / "t.png")],
                            capture_output=True, text=True, cwd=REPO)
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert not (tmp_path / "t.csv").exists()


# start-up

def startup_run(directory, code=8, final=(1.2, 0.7), error=(0.1, -0.05)):
    first = np.linspace(0, 1.2e-6, 121)
    second = np.linspace(0, 4.8e-6, 97)
    for name, time, offset in ((f"settle_code{code}.dat", first, 0.0),
                               (f"settle_code{code}_continued.dat", second, 1.2e-6)):
        decay = np.exp(-(time + offset) / 1e-6)
        columns = {"time": time, "ready": np.full(len(time), 1.8)}
        columns.update({stage: level + swing * decay for stage, level, swing in zip(STAGES, final, error)})
        write_columns(directory / name, columns)
    write_columns(directory / f"final_code{code}.dat",
                  {"vdd": [1.8], **{stage: [level] for stage, level in zip(STAGES, final)}})


def test_startup_joined_and_distances_known(tmp_path):
    startup_run(tmp_path)
    transient, final = curves.read_startup(tmp_path, 8)
    assert transient["time"][-1] == pytest.approx(6e-6)
    assert len(transient["time"]) == 121 + 96
    distances = curves.distances_mv(transient, final)
    assert set(distances) == set(STAGES)
    assert distances[STAGES[0]][0] == pytest.approx(100.0, rel=1e-6)
    assert distances[STAGES[1]][0] == pytest.approx(50.0, rel=1e-6)
    value, node, when = curves.largest_after(transient["time"], distances, 2.22e-6)
    assert node == STAGES[0]
    assert when == pytest.approx(2.25e-6)
    assert value == pytest.approx(100 * np.exp(-2.25), rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_distance_in_either_order(order):
    time = np.linspace(0, 6e-6, 601)
    curves_mv = [30 * np.exp(-time / 2e-6), 40 * np.exp(-time / 1e-6)]
    names = ["a", "b"]
    distances = {names[index]: curves_mv[index] for index in order}
    assert curves.largest_after(time, distances, 0.0)[1] == "b"
    value, node, _ = curves.largest_after(time, distances, 2.2e-6)
    assert node == "a"
    assert value == pytest.approx(30 * np.exp(-1.1), rel=1e-6)


def test_largest_after_the_end_fails():
    time = np.linspace(0, 2e-6, 11)
    with pytest.raises(curves.CurveError):
        curves.largest_after(time, {"a": np.ones(11)}, 2.2e-6)


def test_startup_without_continued_part_fails(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "settle_code8_continued.dat").unlink()
    with pytest.raises(curves.CurveError):
        curves.read_startup(tmp_path, 8)


def test_startup_garbled_final_fails(tmp_path):
    startup_run(tmp_path)
    path = tmp_path / "final_code8.dat"
    path.write_text(path.read_text().replace("1.20000000e+00", "nan"))
    with pytest.raises(curves.CurveError):
        curves.read_startup(tmp_path, 8)


def test_distances_need_a_shared_stage():
    transient = {"time": np.arange(3.0), "ready": np.zeros(3), "outp": np.ones(3)}
    with pytest.raises(curves.CurveError):
        curves.distances_mv(transient, {"outn": 1.0})


def test_every_stage_node_of_a_run_has_its_cell():
    final = curves.settle.read_operating_point(CASES / "final_code8.dat")[0]
    stages = [name for name in final if name != "vdd"]
    cells = {curves.cell_of(name) for name in stages}
    assert len(stages) == 30
    assert cells == {name for name, _ in curves.CELLS}
    assert curves.cell_of("xtop.xcore.xbp2.fg3n") == "BP2 A3"
    assert curves.cell_of("xtop.corep") == "BP2 A3"
    with pytest.raises(curves.CurveError):
        curves.cell_of("xtop.xbias.vt_n")


def test_per_cell_takes_the_larger_side():
    distances = {"xtop.xcore.g1p": np.array([1.0, 5.0]), "xtop.xcore.g1n": np.array([3.0, 2.0]),
                 "outp": np.array([0.5, 0.25])}
    cells = curves.per_cell(distances)
    assert list(cells) == ["gain", "buffer"]
    assert list(cells["gain"]) == [3.0, 5.0]
