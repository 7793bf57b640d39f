#!/usr/bin/env python3
"""Long records from the behavioural model: centre against code, response, two-tone IM3, input noise."""

import argparse
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import lectune_model  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RESPONSE_CODES = (0, 8, 15)
NOISE_CODES = (0, 15)
TONE_SPACING = 0.01
TONE_OUTPUT_VPP = 0.1


class RecordError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} not found (run the model bench at that corner first)")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    for key in ("corner", "temp_c", "stages", "fits", "runs"):
        if key not in parameters:
            raise RecordError(f"{path}: no {key}")
    return parameters


def chain_at(parameters, code):
    figures = model_bench.figures_at_code(parameters["runs"], parameters["fits"], code)
    return model_bench.build_chain(figures, parameters["fits"], parameters["temp_c"], parameters["stages"])


def stamp(record):
    """The first line of every record: what made it, from which commit, and when."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    changes = " with local changes" if dirty else ""
    return f"# model record '{record}' written by model/records.py, commit {commit}{changes}, run {when}"


def write_csv(path, header, rows):
    lines = [stamp(Path(path).stem), ",".join(header)]
    for row in rows:
        lines.append(",".join("" if value is None else (f"{value:.6g}" if isinstance(value, float) else str(value))
                              for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# records

def centre_record(runs_folder, out):
    rows = []
    curves = {}
    for corner in CORNERS:
        parameters = load(Path(runs_folder) / corner / "model_parameters.json")
        measured = {run["code"]: run["centre_hz"] for run in parameters["runs"]}
        curve = []
        for code in range(16):
            centre = chain_at(parameters, code).centre()
            curve.append(centre)
            transistors = measured.get(code)
            rows.append((corner, code, centre / 1e6, None if transistors is None else transistors / 1e6))
        curves[corner] = (curve, measured)
    write_csv(out / "model_centre_vs_code.csv",
              ["corner", "code", "model_centre_mhz", "transistor_centre_mhz"], rows)
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, (curve, measured) in curves.items():
        line, = axis.plot(range(16), np.array(curve) / 1e6, marker=".", label=f"{corner} (model)")
        axis.plot(list(measured), [value / 1e6 for value in measured.values()], "o", mfc="none",
                  color=line.get_color())
    axis.axhline(25, color="grey", lw=0.8, ls="--")
    axis.axhline(50, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("code")
    axis.set_ylabel("centre (MHz)")
    axis.set_title("Centre against code: model (lines), extracted transistors (circles)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_centre_vs_code.png", dpi=110)
    return rows


def response_record(run_folder, out):
    parameters = load(Path(run_folder) / "model_parameters.json")
    frequency = np.logspace(5, 9, 401)
    columns = ["frequency_hz"]
    table = [frequency]
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for code in RESPONSE_CODES:
        gain = 20 * np.log10(np.abs(chain_at(parameters, code).response(frequency)))
        columns.append(f"model_code{code}_db")
        table.append(gain)
        line, = axis.semilogx(frequency, gain, label=f"code {code} (model)")
        coarse = Path(run_folder) / f"coarse_code{code}.dat"
        if coarse.is_file():
            measured_frequency, ac = model_bench.read_ac(coarse, ac_columns(parameters))
            measured = np.interp(np.log(frequency), np.log(measured_frequency),
                                 20 * np.log10(np.abs(ac["chain_out"])))
            columns.append(f"transistor_code{code}_db")
            table.append(measured)
            axis.semilogx(frequency, measured, ls=":", color=line.get_color(),
                          label=f"code {code} (extracted transistors)")
    write_csv(out / "model_response.csv", columns, list(zip(*[list(map(float, column)) for column in table])))
    axis.set_ylim(-40, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title(f"Response at {parameters['corner']}: model and extracted transistors")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_response.png", dpi=110)


def ac_columns(parameters):
    roles = list(parameters["runs"][0]["cells"])
    return [f"{role}_{part}" for role in roles for part in ("fg", "out")] + ["chain_in", "chain_out"]


def stage_order(parameters):
    return ["gain"] + list(parameters["stages"]) + ["buffer"]


def two_tone(chain, distortion, stages, input_amplitude, spacing=TONE_SPACING):
    """IM3 at the output as a share of one tone, for two tones at the centre 1 +- spacing/2.

    Each stage's k3 = HD3/A^2 comes from the centre tone; a stage whose output carries A
    per tone makes products 3 k3 A^2 below its tones, which the later stages carry to the
    output as they carry the tones.
    """
    centre = chain.centre()
    low, high = centre * (1 - spacing / 2), centre * (1 + spacing / 2)
    product = 2 * low - high
    k3 = {}
    amplitude = {}
    carry = {}
    for stage in stages:
        k3[stage] = lectune_model.hd3_coefficient(distortion[stage]["hd3"], distortion[stage]["amplitude"])
        amplitude[stage] = input_amplitude * abs(stage_gain(chain, stage, centre))
        after_tone = chain.response(centre) / stage_gain(chain, stage, centre)
        after_product = chain.response(product) / stage_gain(chain, stage, product)
        carry[stage] = abs(after_product / after_tone)
    return centre, lectune_model.cascade_im3(k3, amplitude, carry)


def stage_gain(chain, stage, frequency):
    """Gain from the chain input to a stage's output."""
    s = 2j * math.pi * frequency
    if stage == "buffer":
        return chain.response(frequency)
    return chain.stage_outputs(s)[stage]


def im3_record(run_folder, out):
    parameters = load(Path(run_folder) / "model_parameters.json")
    stages = stage_order(parameters)
    rows = []
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    levels = np.logspace(-4, -1.5, 26)
    for run in sorted(parameters["runs"], key=lambda item: item["code"]):
        if "tone" not in run:
            raise RecordError(f"code {run['code']}: no tone record (run the bench with --records)")
        chain = chain_at(parameters, run["code"])
        centre = chain.centre()
        # input per tone for TONE_OUTPUT_VPP differential out per tone
        tone_input = TONE_OUTPUT_VPP / 2 / abs(chain.response(centre))
        _, im3 = two_tone(chain, run["tone"], stages, tone_input)
        iip3 = lectune_model.input_ip3(im3, tone_input)
        shares = [run["tone"][stage]["hd3"] for stage in stages]
        rows.append([run["code"], centre / 1e6, TONE_SPACING * centre / 1e6, tone_input * 1e3,
                     TONE_OUTPUT_VPP * 1e3, 20 * math.log10(im3), 20 * math.log10(iip3),
                     20 * math.log10(iip3 * abs(chain.response(centre)))] + shares)
        curve = [20 * math.log10(two_tone(chain, run["tone"], stages, level)[1]) for level in levels]
        axis.semilogx(levels * 1e3, curve, label=f"code {run['code']}, IIP3 {iip3 * 1e3:.0f} mV (model)")
    write_csv(out / "model_im3.csv",
              ["code", "centre_mhz", "tone_spacing_mhz", "input_per_tone_mv", "output_per_tone_mvpp",
               "im3_dbc", "iip3_dbv", "oip3_dbv"] + [f"hd3_{stage}" for stage in stages], rows)
    axis.set_xlabel("input per tone, differential peak (mV)")
    axis.set_ylabel("IM3 below each tone at the output (dBc)")
    axis.set_title(f"Two-tone IM3 at the centre, {parameters['corner']} (model, from each stage's HD3)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_im3.png", dpi=110)
    return rows


def noise_record(run_folder, out):
    parameters = load(Path(run_folder) / "model_parameters.json")
    # the notch between A1's and A2's lower corners makes the input-referred noise soar
    # below a few MHz, so the record starts at 5 MHz
    frequency = np.logspace(math.log10(5e6), math.log10(2e8), 161)
    columns = ["frequency_hz"]
    table = [frequency]
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    measured = {run["code"]: run for run in parameters["runs"]}
    for code in NOISE_CODES:
        if code not in measured or "noise" not in measured[code]:
            raise RecordError(f"code {code}: no noise figures (run the bench with --records)")
        chain = model_bench.build_chain(measured[code], parameters["fits"], parameters["temp_c"],
                                        parameters["stages"])
        density = chain.input_noise(frequency) * 1e9
        columns.append(f"model_code{code}_nv_rthz")
        table.append(density)
        line, = axis.loglog(frequency, density, label=f"code {code} (model)")
        at = measured[code]["noise_output"]
        axis.loglog([at["frequency"]], [at["input_v"] * 1e9], "o", mfc="none", color=line.get_color(),
                    label=f"code {code}, .noise of the extracted transistors")
    write_csv(out / "model_noise.csv", columns, list(zip(*[list(map(float, column)) for column in table])))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"Input noise at {parameters['corner']}, thermal parts (model)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_noise.png", dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("centre", "response", "im3", "noise"))
    parser.add_argument("--runs", required=True, help="model bench runs: one folder per corner for centre, "
                        "else the folder of one run with --records")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.record == "centre":
            centre_record(arguments.runs, out)
        elif arguments.record == "response":
            response_record(arguments.runs, out)
        elif arguments.record == "im3":
            im3_record(arguments.runs, out)
        else:
            noise_record(arguments.runs, out)
    except (RecordError, model_bench.BenchError, ValueError, KeyError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
