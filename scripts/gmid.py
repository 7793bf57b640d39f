#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V devices, generated with ngspice, and the lookup used for sizing."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
DEFAULT_DIR = REPO / "build" / "gmid"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

PREFIX = "sky130_fd_pr__"
DEVICES = {
    "nfet_01v8": {"pmos": False, "lengths": (0.15, 0.5, 1.0, 2.0, 4.0)},
    "pfet_01v8": {"pmos": True, "lengths": (0.15, 0.5, 1.0, 2.0, 4.0)},
    "nfet_01v8_lvt": {"pmos": False, "lengths": (0.35, 0.5, 1.0, 2.0, 4.0)},
    "pfet_01v8_lvt": {"pmos": True, "lengths": (0.35, 0.5, 1.0, 2.0, 4.0)},
}

VDD = 1.8
VDS = 0.9
WIDTH = 5.0
VGS_STEP = 0.01
VGS_POINTS = 181

# single-finger junction geometry, 0.29 um diffusion beside the gate
DIFFUSION = 0.29

COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth")
PARAMETERS = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")
MAX_JOBS = 2


class TableError(Exception):
    pass


# device names

def device_name(device):
    short = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if short not in DEVICES:
        known = ", ".join(DEVICES)
        raise TableError(f"unknown device '{device}' (known: {known})")
    return short


def table_path(device, corner, temp, directory=None):
    directory = Path(directory) if directory is not None else DEFAULT_DIR
    return directory / f"{device_name(device)}_{corner}_{temp:g}C.csv"


# pure computations

def gm_over_id(gm, current):
    gm = np.asarray(gm, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise TableError("drain current must be finite and non-zero to form gm/ID")
    return np.abs(gm) / current


def gm_over_id_numeric(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0):
        raise TableError("drain current must be non-zero to form d ln(ID)/dVgs")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("Vgs must increase along the sweep")
    return np.gradient(np.log(current), vgs, edge_order=2)


def monotonic_pieces(gm_id):
    """Index ranges where gm/ID falls or rises strictly, from the gm/ID peak up to the last point.

    The points below the peak are left out because there the drain current is
    set by leakage rather than by the channel.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    start = int(np.argmax(gm_id))
    steps = np.sign(np.diff(gm_id[start:]))
    pieces = []
    first = 0
    for index in range(1, len(steps) + 1):
        if index == len(steps) or steps[index] != steps[first]:
            if steps[first] != 0:
                pieces.append((start + first, start + index + 1))
            first = index
    return pieces


def interpolate(x, y, at, logarithmic=False):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2:
        raise TableError("need at least two points to interpolate")
    if np.all(np.diff(x) < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(np.diff(x) > 0):
        raise TableError("interpolation axis is not monotonic")
    if not x[0] <= at <= x[-1]:
        raise TableError(f"{at:g} is outside the table range {x[0]:.3g} to {x[-1]:.3g}")
    if logarithmic:
        if np.any(y <= 0):
            raise TableError("logarithmic interpolation needs positive values")
        return float(np.exp(np.interp(at, x, np.log(y))))
    return float(np.interp(at, x, y))


def check_gm(vgs, current, gm, low=5.0, high=20.0, tolerance=0.1):
    """Compare the model's gm/ID with the slope of ln(ID) in moderate inversion.

    A mismatch means the saved vectors do not belong together, for example a
    gm column taken from another instance, so the table is rejected. The source
    resistance of the 0.15 um devices alone accounts for about 4 %.
    """
    model = gm_over_id(gm, current)
    slope = gm_over_id_numeric(vgs, current)
    region = (model >= low) & (model <= high)
    if np.count_nonzero(region) < 3:
        raise TableError(f"sweep has too few points with gm/ID between {low:g} and {high:g}")
    error = np.max(np.abs(slope[region] / model[region] - 1.0))
    if error > tolerance:
        raise TableError(f"model gm/ID and d ln(ID)/dVgs differ by {100 * error:.1f} %")


def figures(vgs, current, gm, gds, cgg, vth, width):
    """Table columns for one length, from the saved operating-point vectors."""
    current = np.abs(np.asarray(current, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("gds and cgg must be non-zero")
    return {
        "vgs": np.asarray(vgs, dtype=float),
        "id_per_um": current / width,
        "gm_id": gm_over_id(gm, current),
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * cgg),
        "vth": np.abs(np.asarray(vth, dtype=float)),
    }


# ngspice sweep

def instance(index, device):
    return f"m.x{index}.m{PREFIX}{device}"


def vectors(device):
    lengths = DEVICES[device]["lengths"]
    return [f"@{instance(index, device)}[{name}]"
            for index in range(1, len(lengths) + 1) for name in PARAMETERS]


def library_sections(library):
    if not library.is_file():
        raise TableError(f"model library {library} not found")
    pattern = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
    with open(library) as handle:
        return {match.group(1).lower() for match in map(pattern.match, handle) if match}


def deck(device, corner, temp, data_name):
    pmos = DEVICES[device]["pmos"]
    lengths = DEVICES[device]["lengths"]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [
        f"* gm/ID sweep of {PREFIX}{device}, {corner}, {temp:g} C",
        f".lib {LIBRARY} {corner}",
        f".temp {temp:g}",
    ]

    # PMOS is mirrored: source and bulk at VDD, the sweep source sets Vsg
    if pmos:
        lines += [f"vdd s 0 {VDD}", f"vsd s d {VDS}", "vsweep s g 0"]
        drain, gate, source, bulk = "d", "g", "s", "s"
    else:
        lines += [f"vds d 0 {VDS}", "vsweep g 0 0"]
        drain, gate, source, bulk = "d", "g", "0", "0"
    for index, length in enumerate(lengths, start=1):
        lines.append(
            f"X{index} {drain} {gate} {source} {bulk} {PREFIX}{device} w={WIDTH:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    names = " ".join(vectors(device))
    stop = VGS_STEP * (VGS_POINTS - 1)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {names}",
        f"dc vsweep 0 {stop:g} {VGS_STEP:g}",
        f"wrdata {data_name} {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, names):
    """Parse a wrdata file of a DC sweep: a header of names, then one row per point."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no data file {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise TableError(f"{path} is empty")
    header = rows[0].split()
    expected = ["v-sweep"] + list(names)
    if header != expected:
        raise TableError(f"{path}: unexpected header {' '.join(header[:4])} ...")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(expected):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values.append([float(text) for text in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable number") from None
    data = np.array(values)
    if data.shape[0] != VGS_POINTS:
        raise TableError(f"{path}: {data.shape[0]} sweep points, expected {VGS_POINTS}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: NaN or infinite value")
    grid = VGS_STEP * np.arange(VGS_POINTS)
    if np.max(np.abs(data[:, 0] - grid)) > 1e-6:
        raise TableError(f"{path}: sweep values do not follow the {VGS_STEP:g} V grid")
    return {name: data[:, column] for column, name in enumerate(expected)}


def sweep(device, corner, temp, work):
    """Run one ngspice process for every length of one device and return the table columns."""
    work.mkdir(parents=True, exist_ok=True)
    data = work / "sweep.dat"
    if data.exists():
        data.unlink()

    # The PDK asks for these settings in .spiceinit, read from the working directory.
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (work / "sweep.sp").write_text(deck(device, corner, temp, data.name))
    with open(work / "sweep.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise TableError(f"ngspice failed for {device} (exit {result.returncode}), see {work / 'sweep.log'}")

    saved = read_sweep(data, vectors(device))
    curves = {}
    for index, length in enumerate(DEVICES[device]["lengths"], start=1):
        def column(name):
            return saved[f"@{instance(index, device)}[{name}]"]

        # cgg is the intrinsic part only, so the overlap capacitances are added for ft.
        cgg = np.abs(column("cgg")) + column("cgso") + column("cgdo") + column("cgbo")
        try:
            check_gm(saved["v-sweep"], column("id"), column("gm"))
            curves[length] = figures(saved["v-sweep"], column("id"), column("gm"), column("gds"),
                                     cgg, column("vth"), WIDTH)
        except TableError as error:
            raise TableError(f"{device} L = {length:g} um: {error}") from None
    return curves


# CSV tables

def write_table(path, device, corner, temp, curves):
    lines = [
        "# Generated by scripts/gmid.py from ngspice sweeps on the SKY130 models. Do not edit.",
        f"# device = {PREFIX}{device}",
        f"# corner = {corner}",
        f"# temp_c = {temp:g}",
        f"# w_um = {WIDTH:g}",
        f"# vds = {VDS:g}",
        "# PMOS values are magnitudes (vgs holds Vsg).",
        ",".join(COLUMNS),
    ]
    for length, curve in curves.items():
        for point in range(len(curve["vgs"])):
            lines.append(",".join([
                f"{length:g}",
                f"{curve['vgs'][point]:.3f}",
                f"{curve['id_per_um'][point]:.6e}",
                f"{curve['gm_id'][point]:.6e}",
                f"{curve['gm_gds'][point]:.6e}",
                f"{curve['ft_hz'][point]:.6e}",
                f"{curve['vth'][point]:.6e}",
            ]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@dataclass
class Table:
    device: str
    corner: str
    temp: float
    curves: dict = field(default_factory=dict)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} not found (make gmid writes the tt tables)")
    metadata = {}
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                metadata[key.strip()] = value.strip()
            continue
        if header is None:
            header = line.split(",")
            if tuple(header) != COLUMNS:
                raise TableError(f"{path}:{number}: expected columns {','.join(COLUMNS)}")
            continue
        fields = line.split(",")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable number") from None
        if len(row) != len(COLUMNS) or not all(map(math.isfinite, row)):
            raise TableError(f"{path}:{number}: garbled row")
        rows.append(row)
    if header is None or not rows:
        raise TableError(f"{path} holds no table")

    for key in ("device", "corner", "temp_c"):
        if key not in metadata:
            raise TableError(f"{path}: header lacks '{key}'")
    table = Table(device_name(metadata["device"]), metadata["corner"], float(metadata["temp_c"]))
    data = np.array(rows)
    for length in dict.fromkeys(data[:, 0]):
        block = data[data[:, 0] == length]
        if len(block) < 2 or np.any(np.diff(block[:, 1]) <= 0):
            raise TableError(f"{path}: L = {length:g} um does not sweep Vgs upwards")
        table.curves[float(length)] = {name: block[:, column] for column, name in enumerate(COLUMNS)}
    return table


def load(device, corner="tt", temp=27, directory=None):
    path = table_path(device, corner, temp, directory)
    table = read_table(path)
    if table.device != device_name(device) or table.corner != corner or table.temp != temp:
        raise TableError(f"{path} holds {table.device} at {table.corner}, {table.temp:g} C")
    return table


def lookup(table, l_um, gm_id):
    matches = [length for length in table.curves if abs(length - l_um) < 1e-6]
    if not matches:
        known = ", ".join(f"{length:g}" for length in table.curves)
        raise TableError(f"{table.device} has no table at L = {l_um:g} um (lengths: {known})")
    curve = table.curves[matches[0]]

    pieces = monotonic_pieces(curve["gm_id"])
    hits = [(start, stop) for start, stop in pieces
            if min(curve["gm_id"][start], curve["gm_id"][stop - 1]) <= gm_id
            <= max(curve["gm_id"][start], curve["gm_id"][stop - 1])]
    if not hits:
        peak = int(np.argmax(curve["gm_id"]))
        low = float(np.min(curve["gm_id"][peak:]))
        raise TableError(f"gm/ID = {gm_id:g} is outside the range of {table.device} at "
                         f"L = {l_um:g} um ({low:.3g} to {curve['gm_id'][peak]:.3g})")

    # The pfet_01v8 model has a ripple in gm/ID near threshold, so one gm/ID
    # can be reached at several Vgs. We refuse to pick one of them.
    if len(hits) > 1:
        where = ", ".join(f"{curve['vgs'][start]:.2f} to {curve['vgs'][stop - 1]:.2f} V"
                          for start, stop in hits)
        raise TableError(f"gm/ID = {gm_id:g} is not single-valued for {table.device} at "
                         f"L = {l_um:g} um (Vgs {where})")
    start, stop = hits[0]
    branch = curve["gm_id"][start:stop]

    def at(name, logarithmic=True):
        return interpolate(branch, curve[name][start:stop], gm_id, logarithmic)

    return {
        "id_per_um": at("id_per_um"),
        "vgs": at("vgs", logarithmic=False),
        "gm_gds": at("gm_gds"),
        "ft_hz": at("ft_hz"),
    }


# command line

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_current(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a current (examples: 10u, 2.5e-6)")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if value <= 0:
        raise argparse.ArgumentTypeError("the drain current must be positive")
    return value


def make_tables(corner, temp, out):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    if corner.lower() not in library_sections(LIBRARY):
        raise TableError(f"corner '{corner}' is not a section of {LIBRARY}")

    def one(device):
        work = out / "ngspice" / f"{device}_{corner}_{temp:g}C"
        curves = sweep(device, corner, temp, work)
        path = table_path(device, corner, temp, out)
        write_table(path, device, corner, temp, curves)
        return path

    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        for path in pool.map(one, DEVICES):
            print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SKY130 gm/ID tables and sizing")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="run ngspice and write the CSV tables")
    tables.add_argument("--corner", default="tt")
    tables.add_argument("--temp", type=float, default=27.0)
    tables.add_argument("--out", type=Path, default=DEFAULT_DIR)

    size = commands.add_parser("size", help="width and operating point for a gm/ID and current")
    size.add_argument("--device", required=True)
    size.add_argument("--l", type=float, required=True, help="channel length in um")
    size.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    size.add_argument("--id", type=parse_current, required=True, help="drain current, e.g. 10u")
    size.add_argument("--corner", default="tt")
    size.add_argument("--temp", type=float, default=27.0)
    size.add_argument("--dir", type=Path, default=DEFAULT_DIR)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "tables":
            make_tables(arguments.corner, arguments.temp, arguments.out)
        else:
            table = load(arguments.device, arguments.corner, arguments.temp, arguments.dir)
            point = lookup(table, arguments.l, arguments.gm_id)
            print(f"w_um = {arguments.id / point['id_per_um']:.4g}")
            print(f"vgs = {point['vgs']:.4g}")
            print(f"id_per_um = {point['id_per_um']:.4g}")
            print(f"gm_us = {1e6 * arguments.gm_id * arguments.id:.4g}")
            print(f"gm_gds = {point['gm_gds']:.4g}")
            print(f"ft_hz = {point['ft_hz']:.4g}")
    except TableError as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
