#!/usr/bin/env python3
"""Whole-chain benches at the crossings of the specification's ranges, outside CI.

Each run goes through block_bench.py with the leaf cells of the signoff configuration,
the core as extracted, then through the bench's own post script, and one line of
figures is printed per run.
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

from block_bench import CORNERS  # noqa: E402

CONFIG = "signoff/lectune.toml"

POST = {
    "ac": ["python3", "scripts/passband.py"],
    "startup": ["python3", "scripts/settle.py", "--runs", "code0,code15", "--continued"],
}

# crossing: (bench, corner, extra parameters)
CROSSINGS = {
    "fast_hot_low_supply": [("ac", "ff_hot_low", {"code": 0}), ("ac", "ff_hot_low", {"code": 15}),
                            ("startup", "ff_hot_low", {})],
    "passives": [("ac", corner, {"code": code})
                 for corner in ("ss_cold_caplow", "ff_hot_caphigh") for code in (0, 15)],
    "en_tied": [("ac", corner, {"code": code, "en_tied": 1})
                for corner in ("ss_cold", "ff_hot") for code in (0, 15)],
    "forced_wake": [("startup", corner, {"en_tied": 1, "wake_released": 1})
                    for corner in ("ss_cold", "ff_hot")],
}

SHOWN = ("op_check_mv", "op_ready_v", "centre_mhz", "peak_gain_db", "rejection_4x_db",
         "rejection_quarter_db", "low_band_db", "settle_error_mv", "wake_forced_ready_v",
         "wake_cleared_ready_v", "wake_ready_us")


def run(job, out_root):
    bench, corner, params = job
    label = "_".join([bench, corner] + [f"{name}{value}" for name, value in params.items()])
    out = out_root / label
    command = [sys.executable, "scripts/block_bench.py", f"benches/{bench}.sp", "--library", CONFIG,
               "--extracted", "--corner", corner, "--out", str(out)]
    for name, value in params.items():
        command += ["--param", f"{name}={value}"]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    text = result.stdout
    if result.returncode == 0 and bench in POST:
        posts = [POST[bench] + ["--dir", str(out)]]
        if bench == "startup":
            # en tied to the supply is enabled when the ramp ends
            timing = ["--en-us", "0.1"] if params.get("en_tied") else []
            posts = [POST[bench] + ["--dir", str(out), "--vdd", str(CORNERS[corner][1])] + timing]
            if params.get("wake_released"):
                posts.append(["python3", "scripts/wake.py", "--dir", str(out), "--runs", "code0,code15",
                              "--vdd", str(CORNERS[corner][1])])
        for command in posts:
            post = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
            text += post.stdout
            if post.returncode != 0:
                text += f"post_failed = 1\n{post.stderr}"
    elif result.returncode != 0:
        text += f"run_failed = 1\n{result.stderr}"
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()
    return label, result.returncode, figures, text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("crossing", choices=sorted(CROSSINGS) + ["all"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    arguments = parser.parse_args(argv)
    names = sorted(CROSSINGS) if arguments.crossing == "all" else [arguments.crossing]
    jobs = [job for name in names for job in CROSSINGS[name]]
    out_root = REPO / arguments.out
    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for label, code, figures, text in pool.map(lambda job: run(job, out_root), jobs):
            shown = ", ".join(f"{name}={figures[name]}" for name in SHOWN if name in figures)
            if code != 0 or "run_failed" in figures or "post_failed" in figures:
                failed += 1
                shown += " (run or its post script failed; see its folder)"
            print(f"{label}: {shown}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
