#!/usr/bin/env python3
"""Datasheet curves of the whole chain, core extracted: response, THD against level, start-up."""
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import fourier  # noqa: E402
import passband  # noqa: E402
import settle  # noqa: E402

LIMITS = REPO / "signoff" / "lectune.limits.toml"
RESPONSE_BAND_HZ = (1e6, 300e6)
THD_SPEC_LEVEL_MVPP = 200
THD_PERIODS = 20
THD_HARMONICS = 9
EN_US = 0.2
SETTLE_WINDOW_US = 2.0
DISTANCE_FLOOR_MV = 1e-3

THD_TITLE = re.compile(r"\A\* lectune thd:[^\n]*")
THD_AMPLITUDE = re.compile(r"^(\s*let amplitude = )0\.1(/gain_at_centre\s*)$", re.MULTILINE)
STARTUP_TITLE = re.compile(r"\A\* lectune startup:[^\n]*")
STARTUP_CODES = re.compile(r"^(\s*foreach start_code) 0 15\s*$", re.MULTILINE)

# stage nodes by cell, as named in the schematic (xbp1.a1p) and the extraction (xbp1_a1p)
CELLS = [
    ("gain", re.compile(r"^xtop\.xcore\.(xgain[._]fg[pn]|g1[pn])$")),
    ("BP1 A1", re.compile(r"^xtop\.xcore\.xbp1[._](fg1|a1)[pn]$")),
    ("BP1 A2", re.compile(r"^xtop\.xcore\.xbp1[._](fg2|a2)[pn]$")),
    ("BP1 A3", re.compile(r"^xtop\.xcore\.(xbp1[._]fg3[pn]|bp1[pn])$")),
    ("BP2 A1", re.compile(r"^xtop\.xcore\.xbp2[._](fg1|a1)[pn]$")),
    ("BP2 A2", re.compile(r"^xtop\.xcore\.xbp2[._](fg2|a2)[pn]$")),
    ("BP2 A3", re.compile(r"^xtop\.(xcore\.xbp2[._]fg3[pn]|core[pn])$")),
    ("buffer", re.compile(r"^out[pn]$")),
]


class CurveError(Exception):
    pass


# provenance

def stamp(repo=REPO, today=None):
    """Short commit, with +changes when the tree differs from it, and the day of the run."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=repo, capture_output=True, text=True)
        if result.returncode != 0:
            raise CurveError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    if not commit:
        raise CurveError("git gave no commit")
    changes = "+changes" if git("status", "--porcelain").strip() else ""
    day = (today or datetime.date.today()).isoformat()
    return f"commit {commit}{changes}, run on {day}"


def spec_limit(name, path=LIMITS):
    """The max of the specification row of that name."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == name]
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    if len(rows) != 1 or "max" not in rows[0]:
        raise CurveError(f"{path}: no single row '{name}' with a max")
    return float(rows[0]["max"])


# thinning and tables

def thin(axis, columns, count):
    """Indices of about count samples spread evenly along axis, with the largest of each column kept."""
    axis = np.asarray(axis, dtype=float)
    if count < 2 or len(axis) < 2:
        raise CurveError("thinning needs two samples or more")
    if np.any(np.diff(axis) <= 0):
        raise CurveError("the axis to thin along does not rise")
    targets = np.linspace(axis[0], axis[-1], count)
    right = np.clip(np.searchsorted(axis, targets), 1, len(axis) - 1)
    nearest = np.where(targets - axis[right - 1] <= axis[right] - targets, right - 1, right)
    keep = set(int(index) for index in nearest)
    keep.update(int(np.argmax(np.asarray(column, dtype=float))) for column in columns)
    return sorted(keep)


def write_csv(path, provenance, header, rows, formats):
    lines = [f"# {provenance}", ",".join(header)]
    lines += [",".join(format(value, style) for value, style in zip(row, formats)) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# response

def response_file(run, code, corner):
    """The response.dat of one signoff sim run, whose folder names the code as given or as a float."""
    folders = [path for path in Path(run).glob(f"spec/ac/{corner}_code_{code}*")
               if re.fullmatch(rf"{corner}_code_{code}(\.0)?", path.name)]
    if len(folders) != 1:
        raise CurveError(f"{run}: expected one run folder for {corner}, code {code}, found {len(folders)}")
    return folders[0] / "response.dat"


def read_responses(files):
    """Gains of several runs on one shared frequency grid, as (frequency, {code: gains})."""
    frequency, gains = None, {}
    for code, path in files.items():
        try:
            rows = passband.read_response(path)
        except (OSError, ValueError) as error:
            raise CurveError(str(error)) from None
        grid = np.array([row[0] for row in rows])
        if frequency is None:
            frequency = grid
        elif len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-9, atol=0):
            raise CurveError(f"{path}: frequency grid differs from the first run's")
        gains[code] = np.array([row[1] for row in rows])
    if frequency is None:
        raise CurveError("no response runs given")
    return frequency, gains


def centre(frequency, gains):
    """Centre in Hz and peak gain in dB, interpolated as the ac bench's post script does."""
    try:
        centre_hz, peak_db, _ = passband.peak(list(zip(frequency, gains)))
    except ValueError as error:
        raise CurveError(str(error)) from None
    return centre_hz, peak_db


def band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise CurveError(f"the sweep holds under two points from {low:g} to {high:g} Hz")
    return inside


def plot_response(path, frequency, gains, centres, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    inside = band(frequency, *RESPONSE_BAND_HZ)
    for code, gain in gains.items():
        centre_hz, peak_db = centres[code]
        line, = axes.semilogx(frequency[inside] / 1e6, gain[inside],
                              label=f"code {code}: {centre_hz / 1e6:.1f} MHz, {peak_db:.1f} dB")
        axes.plot(centre_hz / 1e6, peak_db, "v", color=line.get_color())
        axes.axvline(centre_hz / 1e6, linestyle=":", color=line.get_color(), linewidth=0.8)
    top = max(peak for _, peak in centres.values())
    axes.set_ylim(top - 60, top + 5)
    axes.set_xlim(RESPONSE_BAND_HZ[0] / 1e6, RESPONSE_BAND_HZ[1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    save(figure, path)


def response_main(arguments):
    files = {code: response_file(Path(arguments.runs) / f"ac_code{code}", code, arguments.corner)
             for code in arguments.codes}
    frequency, gains = read_responses(files)
    centres = {code: centre(frequency, gain) for code, gain in gains.items()}
    provenance = stamp()

    inside = band(frequency, *RESPONSE_BAND_HZ)
    shown = frequency[inside]
    columns = [gains[code][inside] for code in arguments.codes]
    rows = [[shown[i] / 1e6] + [column[i] for column in columns]
            for i in thin(np.log10(shown), columns, arguments.points)]
    write_csv(arguments.csv, f"{provenance}, make curve-response, {arguments.corner}, core extracted",
              ["frequency_mhz"] + [f"gain_code{code}_db" for code in arguments.codes], rows,
              [".5g"] + [".3f"] * len(columns))
    plot_response(arguments.png, frequency, gains, centres,
                  f"lectune differential response, transistors with the core extracted, "
                  f"{arguments.corner}\n{provenance}")
    for code, (centre_hz, peak_db) in centres.items():
        print(f"code {code}: centre_mhz = {centre_hz / 1e6:.2f}, peak_gain_db = {peak_db:.2f}")


# deck copies

# THD against output level

def level_deck(text, level_mvpp):
    """The thd bench with its input sized for another differential output level."""
    if not 0 < level_mvpp < 1800:
        raise CurveError(f"output level {level_mvpp} mVpp is out of range")
    text, titles = THD_TITLE.subn(f"* lectune thd at {level_mvpp:g} mVpp differential output, "
                                  "a copy of benches/thd.sp", text)
    text, amplitudes = THD_AMPLITUDE.subn(rf"\g<1>{level_mvpp / 2000:.6g}\g<2>", text)
    if titles != 1 or amplitudes != 1:
        raise CurveError("the thd bench no longer has the title and amplitude lines that the copy changes")
    return text


def thd_point(run):
    """Gain, THD and levels of one thd run folder, as the thd bench's post script gives them."""
    run = Path(run)
    try:
        frequency = fourier.tone_frequency(run / "run.log")
        columns = fourier.read_wrdata(run / "tone.dat")
        for name in ("vin", "vout"):
            if name not in columns:
                raise fourier.MeasureError(f"{run / 'tone.dat'}: no column '{name}'")
        return fourier.figures(columns["time"], columns["vin"], columns["vout"], frequency, THD_PERIODS,
                               THD_HARMONICS)
    except fourier.MeasureError as error:
        raise CurveError(str(error)) from None


def thd_table(runs):
    points = sorted((thd_point(run) for run in runs), key=lambda point: point["out_vpp_mv"])
    if len(points) < 2:
        raise CurveError("a THD curve needs two levels or more")
    return points


def plot_thd(path, points, limit_pct, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    axes.plot([point["out_vpp_mv"] for point in points], [point["thd_pct"] for point in points], "o-",
              label="THD of the centre tone")
    axes.plot(THD_SPEC_LEVEL_MVPP, limit_pct, "rx", markersize=10, markeredgewidth=2,
              label=f"specification: at most {limit_pct:g}% at {THD_SPEC_LEVEL_MVPP} mVpp")
    axes.set_yscale("log")
    axes.set_xlabel("differential output (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


def thd_main(arguments):
    points = thd_table(arguments.runs)
    limit = spec_limit("thd")
    provenance = stamp()
    write_csv(arguments.csv, f"{provenance}, make curve-thd, {arguments.corner}, code {arguments.code}, "
                             "core extracted",
              ["out_vpp_mv", "in_vpp_mv", "gain_db", "thd_pct"],
              [[point["out_vpp_mv"], point["in_vpp_mv"], point["gain_db"], point["thd_pct"]] for point in points],
              [".1f", ".2f", ".2f", ".4f"])
    frequency = {fourier.tone_frequency(Path(run) / "run.log") for run in arguments.runs}
    tone = ", ".join(f"{value / 1e6:.1f}" for value in sorted(frequency))
    plot_thd(arguments.png, points, limit,
             f"lectune THD at the centre ({tone} MHz), transistors with the core extracted, "
             f"{arguments.corner}, code {arguments.code}\n{provenance}")
    for point in points:
        print(f"out_vpp_mv = {point['out_vpp_mv']:.1f}, in_vpp_mv = {point['in_vpp_mv']:.2f}, "
              f"gain_db = {point['gain_db']:.2f}, thd_pct = {point['thd_pct']:.4f}")


# start-up

def startup_deck(text, code):
    """The start-up bench run at one code in place of both end codes."""
    if not 0 <= code <= 15:
        raise CurveError(f"code {code} is outside 0 to 15")
    text, titles = STARTUP_TITLE.subn(f"* lectune startup at code {code}, a copy of benches/startup.sp", text)
    text, loops = STARTUP_CODES.subn(rf"\g<1> {code}", text)
    if titles != 1 or loops != 1:
        raise CurveError("the start-up bench no longer has the title and code loop that the copy changes")
    return text


def read_startup(run, code):
    """Whole transient from power-up and the final levels of one start-up run."""
    run = Path(run)
    try:
        transient = settle.joined(settle.read_transient(run / f"settle_code{code}.dat"),
                                  settle.read_transient(run / f"settle_code{code}_continued.dat"))
        final, _ = settle.read_operating_point(run / f"final_code{code}.dat")
    except settle.MeasureError as error:
        raise CurveError(str(error)) from None
    return transient, final


def cell_of(node):
    for name, pattern in CELLS:
        if pattern.match(node):
            return name
    raise CurveError(f"stage node '{node}' belongs to no known cell")


def distances_mv(transient, final):
    """Each stage node's distance from its final level, in mV."""
    stages = [name for name in transient if name not in ("time", "ready") and name in final]
    if not stages:
        raise CurveError("no stage node appears in both the transient and the final levels")
    return {name: 1e3 * np.abs(transient[name] - final[name]) for name in stages}


def largest_after(time, distances, start):
    """Largest distance at or after start, with its node and time."""
    late = np.asarray(time) >= start
    if not np.any(late):
        raise CurveError(f"the transient ends before {start * 1e6:g} us")
    value, node, when = max((float(np.max(distance[late])), name, float(time[late][np.argmax(distance[late])]))
                            for name, distance in distances.items())
    return value, node, when


def per_cell(distances):
    """The largest distance of each cell's nodes at every sample, cells in signal order."""
    grouped = {}
    for node, distance in distances.items():
        cell = cell_of(node)
        grouped[cell] = distance if cell not in grouped else np.maximum(grouped[cell], distance)
    return {name: grouped[name] for name, _ in CELLS if name in grouped}


def plot_startup(path, transient, distances, limit_mv, largest, caption):
    plt = pyplot()
    figure, (levels, gaps) = plt.subplots(2, 1, figsize=(7, 6.4), dpi=90, sharex=True)
    time_us = transient["time"] * 1e6
    colours = {name: plt.cm.tab10(index) for index, (name, _) in enumerate(CELLS)}
    labelled = set()
    for node in distances:
        cell = cell_of(node)
        levels.plot(time_us, transient[node], color=colours[cell], linewidth=0.7,
                    label=None if cell in labelled else cell)
        labelled.add(cell)
    levels.plot(time_us, transient["ready"], "k-", linewidth=1.2, label="ready")
    for cell, distance in per_cell(distances).items():
        gaps.semilogy(time_us, np.maximum(distance, DISTANCE_FLOOR_MV), color=colours[cell], linewidth=0.8)

    start_us = EN_US + SETTLE_WINDOW_US
    gaps.plot([start_us, time_us[-1]], [limit_mv, limit_mv], "r-", linewidth=1.5,
              label=f"limit {limit_mv:g} mV from {start_us:g} us")
    value, node, when = largest
    gaps.plot(when * 1e6, value, "ko", markersize=4,
              label=f"largest from {start_us:g} us: {value:.1f} mV ({cell_of(node)})")
    for axes in (levels, gaps):
        axes.axvline(EN_US, color="grey", linestyle=":", linewidth=1)
        axes.grid(True, which="both", alpha=0.3)
    gaps.text(EN_US, 0.03, " en rises", transform=gaps.get_xaxis_transform(), va="bottom", fontsize=8)
    levels.set_ylabel("stage nodes and ready (V)")
    levels.legend(fontsize=7, ncol=3, loc="lower right")
    levels.set_title(caption, fontsize=9)
    gaps.set_ylim(DISTANCE_FLOOR_MV, 3e3)
    gaps.set_xlim(0, time_us[-1])
    gaps.set_xlabel("time from power-up (us)")
    gaps.set_ylabel("largest distance of each stage\nfrom its final level (mV)")
    gaps.legend(fontsize=8, loc="upper right")
    save(figure, path)


def startup_main(arguments):
    transient, final = read_startup(arguments.run, arguments.code)
    distances = distances_mv(transient, final)
    start = (EN_US + SETTLE_WINDOW_US) * 1e-6
    largest, node, when = largest_after(transient["time"], distances, start)
    limit = spec_limit("settling")
    provenance = stamp()

    cells = per_cell(distances)
    overall = np.max(np.array(list(cells.values())), axis=0)
    columns = [transient["ready"]] + list(cells.values()) + [overall]
    late = np.where(transient["time"] >= start, overall, 0)
    rows = [[transient["time"][i] * 1e6] + [column[i] for column in columns]
            for i in thin(transient["time"], columns[1:] + [late], arguments.points)]
    header = ["time_us", "ready_v"] + [name.lower().replace(" ", "_") + "_mv" for name in cells] + ["largest_mv"]
    write_csv(arguments.csv, f"{provenance}, make curve-startup, {arguments.corner}, code {arguments.code}, "
                             "core extracted, distances from the final levels",
              header, rows, [".4f", ".3f"] + [".4g"] * (len(columns) - 1))
    plot_startup(arguments.png, transient, distances, limit, (largest, node, when),
                 f"lectune start-up, transistors with the core extracted, {arguments.corner}, "
                 f"code {arguments.code}\n{provenance}")
    print(f"settle_error_mv = {largest:.3f} at {node}, {when * 1e6:.3f} us")


# plotting

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot().close(figure)


# command line

def write_deck(arguments):
    text = Path(arguments.deck).read_text()
    if arguments.command == "thd-deck":
        text = level_deck(text, arguments.level)
    else:
        text = startup_deck(text, arguments.code)
    Path(arguments.out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    response = commands.add_parser("response", help="gain against frequency for several codes")
    response.add_argument("--runs", default="build/curves", help="folder holding ac_codeN for each code")
    response.add_argument("--codes", type=int, nargs="+", default=[0, 8, 15])
    response.add_argument("--points", type=int, default=200)
    response.add_argument("--png", default="doc/response_codes.png")
    response.add_argument("--csv", default="doc/response_codes.csv")

    thd = commands.add_parser("thd", help="THD against differential output level")
    thd.add_argument("runs", nargs="+", help="block_bench.py run folders of the level decks")
    thd.add_argument("--code", type=int, required=True)
    thd.add_argument("--png", default="doc/thd_level.png")
    thd.add_argument("--csv", default="doc/thd_level.csv")

    startup = commands.add_parser("startup", help="stage nodes and ready from power-up")
    startup.add_argument("run", help="block_bench.py run folder of the one-code start-up deck")
    startup.add_argument("--code", type=int, required=True)
    startup.add_argument("--points", type=int, default=100)
    startup.add_argument("--png", default="doc/startup.png")
    startup.add_argument("--csv", default="doc/startup.csv")

    thd_deck = commands.add_parser("thd-deck", help="copy of the thd bench at another output level")
    thd_deck.add_argument("--level", type=float, required=True, help="differential output in mVpp")
    startup_deck_parser = commands.add_parser("startup-deck", help="copy of the start-up bench at one code")
    startup_deck_parser.add_argument("--code", type=int, required=True)
    for deck, default in ((thd_deck, "benches/thd.sp"), (startup_deck_parser, "benches/startup.sp")):
        deck.add_argument("--deck", default=default)
        deck.add_argument("--out", required=True)

    for command in (response, thd, startup):
        command.add_argument("--corner", default="tt")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "response":
            response_main(arguments)
        elif arguments.command == "thd":
            thd_main(arguments)
        elif arguments.command == "startup":
            startup_main(arguments)
        else:
            write_deck(arguments)
    except (CurveError, OSError) as error:
        print(f"curves.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
