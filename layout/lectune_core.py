"""Layout of lectune_core on SKY130: the gain stage, BP1 and BP2 with their reset drivers."""

import argparse
import math
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# lectune_cspfg instances, as lectune_gain.spice and lectune_bandpass.spice size them
# (nf is the number of follower units)
CELLS = {
    "xgain.xamp": dict(ntail=40, wn=20, wp=24, linv=0.5, lp=0.5, nf=1, wsw=32),
    "xa1": dict(ntail=6, wn=16, wp=32, linv=0.5, lp=1, nf=1, wsw=8),
    "xa2": dict(ntail=24, wn=8, wp=16, linv=0.5, lp=0.5, nf=3, wsw=8),
    "xa3": dict(ntail=6, wn=16, wp=32, linv=0.5, lp=1, nf=12, wsw=8),
}

# floating gate of each cell, as the MIM units name it
FLOATING = {"xgain.xamp": "fg", "xa1": "fg1", "xa2": "fg2", "xa3": "fg3"}

# fixed devices of lectune_cspfg and lectune_cspfg_follower (w, l); xdrsink is 2 per unit
TAIL = (2, 1)
SWITCH_L = 0.15
FOLLOWER = dict(xshift=(0.42, 4), xshsink=(0.84, 4), xsource=(0.42, 2), xfollow=(0.42, 4), xdrsink=(0.42, 2),
                xrstn=(0.42, 0.15), xrstp=(0.42, 0.15))

# reset complements in lectune_core.spice
INVERTER = dict(xinvn=(0.42, 0.15), xinvp=(0.84, 0.15))

# MIM units: p half, n half, top plate, bottom plate, w, l
GAIN_CAPS = [
    ("xcinpa", "xcinna", "in", "fg", 4, 4),
    ("xcinpb", "xcinnb", "in", "fg", 4, 4),
    ("xcinpc", "xcinnc", "in", "fg", 4, 4),
    ("xcinpd", "xcinnd", "in", "fg", 4, 4),
    ("xcinpe", "xcinne", "in", "fg", 4, 4),
    ("xcinpf", "xcinnf", "in", "fg", 4, 4),
    ("xcinpg", "xcinng", "in", "fg", 4, 4),
    ("xcinph", "xcinnh", "in", "fg", 4, 4),
    ("xcfp", "xcfn", "out", "fg", 4, 4),
]
BANDPASS_CAPS = [
    ("xc1pa", "xc1na", "in", "fg1", 4, 4),
    ("xc1pb", "xc1nb", "in", "fg1", 4, 4),
    ("xcf1p", "xcf1n", "a1", "fg1", 4, 4),
    ("xcqp", "xcqn", "out", "fg1", 4, 2),
    ("xdum1pa", "xdum1na", "a1", "vss", 4, 4),
    ("xdum1pb", "xdum1nb", "a1", "vss", 4, 4),
    ("xdum1pc", "xdum1nc", "a1", "vss", 4, 4),
    ("xc3pa", "xc3na", "in", "fg2", 4, 4),
    ("xc3pb", "xc3nb", "in", "fg2", 4, 4),
    ("xc3pc", "xc3nc", "in", "fg2", 4, 2),
    ("xc2pa", "xc2na", "a1", "fg2", 4, 4),
    ("xc2pb", "xc2nb", "a1", "fg2", 4, 3.2),
    ("xcf2p", "xcf2n", "a2", "fg2", 4, 4),
    ("xc4pa", "xc4na", "a2", "fg3", 4, 4),
    ("xc4pb", "xc4nb", "a2", "fg3", 4, 4),
    ("xc4pc", "xc4nc", "a2", "fg3", 4, 4),
    ("xcf3p", "xcf3n", "out", "fg3", 4, 4),
]
CORE_CAPS = [
    ("xdum2pa", "xdum2na", "out", "vss", 4, 4),
    ("xdum2pb", "xdum2nb", "out", "vss", 4, 4),
    ("xdum2pc", "xdum2nc", "out", "vss", 4, 4),
    ("xdum2pd", "xdum2nd", "out", "vss", 4, 4),
    ("xdum2pe", "xdum2ne", "out", "vss", 4, 2),
]

# MIM units of each cell, one list per bottom plate, from the mirror axis outwards (p names; the
# n half is the mirror image). Where the counts allow, the units of a ratio share their centroid,
# and every array has a shorted edge unit at each end, on a vss plate of its own.
EDGE = "dummy"
ARRAYS = {
    "xgain": [[EDGE], ["xcinpa", "xcinpb", "xcinpc", "xcinpd", "xcfp", "xcinpe", "xcinpf", "xcinpg", "xcinph"], [EDGE]],
    "xbp1.xa1": [[EDGE], ["xc1pa", "xcf1p", "xc1pb", "xcqp"], [EDGE, "xdum1pa", "xdum1pb", "xdum1pc", EDGE]],
    "xbp1.xa2": [[EDGE], ["xc3pc", "xc3pa", "xc2pa", "xcf2p", "xc2pb", "xc3pb"], [EDGE]],
    "xbp1.xa3": [[EDGE], ["xc4pa", "xc4pb", "xcf3p", "xc4pc"], [EDGE]],
    "xbp2.xa1": [[EDGE], ["xc1pa", "xcf1p", "xc1pb", "xcqp"], [EDGE, "xdum1pa", "xdum1pb", "xdum1pc", EDGE]],
    "xbp2.xa2": [[EDGE], ["xc3pc", "xc3pa", "xc2pa", "xcf2p", "xc2pb", "xc3pb"], [EDGE]],
    "xbp2.xa3": [[EDGE], ["xc4pa", "xc4pb", "xcf3p", "xc4pc"],
                 [EDGE, "xdum2pa", "xdum2pb", "xdum2pe", "xdum2pc", "xdum2pd", EDGE]],
}

# blocks from the bottom of the stack up, and whether each is turned upside down
STACK = [("xinv", False), ("xgain", False), ("xbp1.xa2", False), ("xbp1.xa1", False), ("xbp1.xa3", True),
         ("xbp2.xa1", False), ("xbp2.xa2", True), ("xbp2.xa3", True)]

# nets on the met4 rails at the left edge of the stack, from the stack outwards
RAILS = ["vss", "vdd", "vt_n", "vw_n", "vf_n", "vf_p", "en_n", "rst1", "rst2", "rst3", "rst1b", "rst2b", "rst3b"]

PORTS = ["inp", "inn", "outp", "outn", "vt_n", "vw_n", "en_n", "vf_n", "vf_p", "rst1", "rst2", "rst3", "vdd", "vss"]

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
              met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20),
              capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44))
MET3_LABEL = (70, 5)

# drawing rules, in um
SD = 0.31           # source or drain column between gates
PAD = 0.67          # gate pad beyond the diffusion
FINGER = 4          # widest finger
DIFF_Y = 0.6        # diffusion above the source bar
ROW_GAP = 0.6       # between devices in a row
WELL_GAP = 1.3      # between devices in wells of their own
DROP = 0.28         # met2 drop width
DROP_PITCH = 0.43
TRACK = 0.4         # met3 track width
TRACK_PITCH = 0.8
SPINE = 0.4         # met4 width
SPINE_PITCH = 0.8
CAP_GAP = 0.84      # capm to capm on one plate
PLATE_GAP = 1.4     # met3 to met3 between plates
CAP_CLEAR = 2.0     # plate to the nearest track
PLATE_EXT = 1.1     # bottom plate contact before the first unit
SPLIT_UNITS = 4     # follower banks longer than this get rows of their own
WIDE_TAIL = 8       # tails with more units than this get a row of their own
RING = 0.34         # substrate ring around each block
TIE_LEAD = 0.61     # tap and its spacing before a tied device
SEGMENT = 3         # tied units between taps, for the 15 um latch-up distance
CORRIDOR = 7.0      # stage nets run on spines within this distance of the axis
CORRIDOR_PITCH = 1.6
AXIS_CLEAR = 2.0    # p and n spines on either side of the axis
BLOCK_GAP = 2.0
ROW_CLEAR = 1.2     # channel to the next row of devices


def snap(value):
    return round(value * 200) / 200


class Layout:
    def __init__(self, name):
        # imported here, because the picture is drawn under KLayout's Python, which has no gdstk
        import gdstk
        self.gdstk = gdstk
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)
        self.row, self.shapes = 0, []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((self.row, layer, x0, y0, x1, y1))

    def write(self, path, transforms):
        """Shapes of each row moved by its (sign, offset): y becomes sign * y + offset."""
        for row, layer, x0, y0, x1, y1 in self.shapes:
            if row in transforms:
                sign, offset = transforms[row]
                y0, y1 = sign * y0 + offset, sign * y1 + offset
            x0, x1 = sorted((snap(x0), snap(x1)))
            y0, y1 = sorted((snap(y0), snap(y1)))
            self.cell.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
        self.library.write_gds(path)

    def cut(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Centred array of square cuts in a box."""
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        for i in range(nx):
            for j in range(ny):
                x = (x0 + x1) / 2 + (i - (nx - 1) / 2) * (size + space)
                y = (y0 + y1) / 2 + (j - (ny - 1) / 2) * (size + space)
                self.cut(layer, x, y, size)

    def label(self, text, x, y):
        self.cell.add(self.gdstk.Label(text, (snap(x), snap(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


# devices

def fingers(width):
    count = math.ceil(width / FINGER - 1e-9)
    each = width / count
    assert abs(snap(each) - each) < 1e-9, f"finger width {each} is off the 5 nm grid"
    return count, each


def mos_width(l, count, pads=1, tie=False):
    return count * l + (count + 1) * SD + PAD * pads + (TIE_LEAD if tie else 0)


def mos(lay, kind, w, l, count, x, y, flip, nets, tie=False, implant=True, pads=1, drain_at=None):
    """Transistor of count gates of w, with its source bar below, its drain bar at drain_at and a
    gate pad at one end (both ends with pads=2). A tied device gets a well of its own, with its
    tap at the source end. Returns the pins (net, x_low, x_high, y) on met1."""
    length = count * l + (count + 1) * SD
    lead = PAD * (pads - 1) + (TIE_LEAD if tie else 0)

    def X(u):
        return x + (length + PAD - u if flip else lead + u)

    def box(layer, u0, v0, u1, v1):
        lay.rect(layer, X(u0), y + v0, X(u1), y + v1)

    top = DIFF_Y + w
    drain_at = top + 0.85 if drain_at is None else drain_at
    drain, gate, source = nets
    p = kind.startswith("p")
    box("diff", 0, DIFF_Y, length, top)
    if implant:
        box("psdm" if p else "nsdm", -0.125, DIFF_Y - 0.125, length + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", -0.18, DIFF_Y - 0.18, length + 0.18, top + 0.18)

    # contacts of each column
    rows = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    first = DIFF_Y + (w - (rows - 1) * 0.34 - 0.17) / 2
    li0, li1 = first - 0.08, first + (rows - 1) * 0.34 + 0.17 + 0.08
    mcons = max(1, int((li1 - li0 - 0.06 - 0.17) / 0.36 + 1e-6) + 1)
    m0 = (li0 + li1) / 2 - ((mcons - 1) * 0.36 + 0.17) / 2
    m1 = m0 + (mcons - 1) * 0.36 + 0.17
    for column in range(count + 1):
        centre = column * (l + SD) + SD / 2
        for row in range(rows):
            box("licon", centre - 0.085, first + row * 0.34, centre + 0.085, first + row * 0.34 + 0.17)
        box("li", centre - 0.085, li0, centre + 0.085, li1)
        for row in range(mcons):
            box("mcon", centre - 0.085, m0 + row * 0.36, centre + 0.085, m0 + row * 0.36 + 0.17)
        if column % 2:
            box("met1", centre - 0.115, m0 - 0.06, centre + 0.115, drain_at + 0.15)
        else:
            box("met1", centre - 0.115, 0.15, centre + 0.115, m1 + 0.06)

    # gates, their bar and the pad
    for finger in range(count):
        left = SD + finger * (l + SD)
        box("poly", left, DIFF_Y - 0.13, left + l, top + 0.65)
    bar = top + 0.475
    box("poly", SD if pads == 1 else -PAD, top + 0.3, length + PAD, top + 0.65)
    ends = [length + 0.5] + [-0.5] * (pads - 1)
    for pad in ends:
        box("licon", pad - 0.085, bar - 0.085, pad + 0.085, bar + 0.085)
        box("npc", pad - 0.185, bar - 0.185, pad + 0.185, bar + 0.185)
        box("li", pad - 0.165, bar - 0.165, pad + 0.165, bar + 0.165)
        box("mcon", pad - 0.085, bar - 0.085, pad + 0.085, bar + 0.085)
        box("met1", pad - 0.18, bar - 0.18, pad + 0.18, bar + 0.18)

    # source and drain bars
    box("met1", 0, 0, length, 0.3)
    pins = [(source, X(0), X(length), y + 0.15)] + [(gate, X(pad), X(pad), y + bar) for pad in ends]
    box("met1", 0, drain_at, length, drain_at + 0.3)
    pins.append((drain, X(0), X(length), y + drain_at + 0.15))
    if tie:
        # The tap sits beside the first source column rather than under the bar, which keeps
        # the well (a load on the source net) 0.84 um high, its least width.
        tap_box(lay, X(-TIE_LEAD), y + DIFF_Y, X(-TIE_LEAD + 0.34), y + top, "n" if p else "p")
        box("met1", -TIE_LEAD, 0, 0, 0.3)
        box("met1", -TIE_LEAD + 0.025, 0, -TIE_LEAD + 0.315, top - 0.04)
        box("nwell", -TIE_LEAD - 0.18, DIFF_Y - 0.21, length + 0.18, top + 0.21)
    return [(net, min(a, b), max(a, b), v) for net, a, b, v in pins]


def tap(lay, x0, x1, y, kind):
    """Substrate (p) or well (n) tap strip, 0.34 high from y."""
    tap_box(lay, x0, y, x1, y + 0.34, kind)


def tap_box(lay, x0, y0, x1, y1, kind):
    """Tap strip 0.34 across, with contacts along it and met1 over it."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    lay.rect("tap", x0, y0, x1, y1)
    lay.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along = x1 - x0 >= y1 - y0
    start, end = (x0, x1) if along else (y0, y1)
    middle = (y0 + y1) / 2 if along else (x0 + x1) / 2

    def place(layer, pitch, margin):
        count = max(1, int((end - start - margin - 0.17) / pitch + 1e-6) + 1)
        first = (start + end) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            position = first + i * pitch
            lay.cut(layer, position if along else middle, middle if along else position, 0.17)
        return first - 0.085, first + (count - 1) * pitch + 0.085

    low, high = place("licon", 0.34, 0.24)
    if along:
        lay.rect("li", low - 0.08, middle - 0.085, high + 0.08, middle + 0.085)
    else:
        lay.rect("li", middle - 0.085, low - 0.08, middle + 0.085, high + 0.08)
    place("mcon", 0.36, 0.4)
    if along:
        lay.rect("met1", x0 + 0.1, middle - 0.145, x1 - 0.1, middle + 0.145)
    else:
        lay.rect("met1", middle - 0.145, y0 + 0.1, middle + 0.145, y1 - 0.1)


def mim(lay, x, yc, w, l):
    """One MIM unit, w along x and l along y, centred on yc. The top plate is taken out by a single
    via3 at its lower edge, where the unit's wire arrives: met4 over the unit would only add
    fringe capacitance onto the bottom plate."""
    lay.rect("capm", x, yc - l / 2, x + w, yc + l / 2)
    lay.cut("via3", x + w / 2, yc - l / 2 + 0.3, 0.2)
    lay.rect("met4", x + w / 2 - 0.2, yc - l / 2 + 0.2, x + w / 2 + 0.2, yc - l / 2 + 0.6)


# circuit

def segments(device):
    """A tied bank as devices of at most SEGMENT units, each with its own tap."""
    kind, w, l, count, nets, tie = device
    return [(kind, w, l, min(SEGMENT, count - start), nets, tie) for start in range(0, count, SEGMENT)]


def cell_devices(size):
    """Rows of one lectune_cspfg: the devices on the axis and those of one half (y is its output)."""
    units = size["nf"]
    n_fwd, w_fwdn = fingers(size["wn"])
    p_fwd, w_fwdp = fingers(size["wp"])
    n_switch, w_switch = fingers(size["wsw"])
    axis = {
        "N": [("nfet", TAIL[0], TAIL[1], size["ntail"], ("vsn", "vn", "vss"), False)],
        "P": [("pfet", w_switch, SWITCH_L, n_switch, ("vsp", "en_n", "vdd"), False)],
    }
    half = {
        "N": [("nfet_lvt", w_fwdn, size["linv"], n_fwd, ("y", "fg", "vsn"), False),
              ("nfet", *FOLLOWER["xrstn"], 1, ("fg", "rst", "y"), False),
              ("nfet", *FOLLOWER["xshsink"], units, ("sh", "vf_n", "vss"), False)],
        "N2": [("nfet", *FOLLOWER["xdrsink"], 2 * units, ("dr", "vf_n", "vss"), False)],
        "P": [("pfet_lvt", w_fwdp, size["lp"], p_fwd, ("y", "fg", "vsp"), False),
              ("pfet", *FOLLOWER["xrstp"], 1, ("fg", "rstb", "y"), False),
              ("pfet", *FOLLOWER["xsource"], units, ("fg", "vf_p", "vdd"), False)],
        "W": segments(("pfet_lvt", *FOLLOWER["xfollow"], units, ("dr", "sh", "fg"), True)),
        "W2": segments(("pfet_lvt", *FOLLOWER["xshift"], units, ("sh", "sh", "y"), True)),
    }

    # short banks share rows
    if units <= SPLIT_UNITS:
        half["N"] += half.pop("N2")
        half["W"] += half.pop("W2")

    # A long tail gets a row of its own, so that the forward devices stay close to the axis.
    if size["ntail"] > WIDE_TAIL:
        axis["N0"] = axis.pop("N")
        half = {"N0": [], **half}
    return {row: axis.get(row, []) for row in half}, half


def blocks():
    """Every block of the core in signal order: (name, rows, MIM arrays, p net to n net)."""
    found = []

    # reset complements
    rows = {"N": [("nfet", *INVERTER["xinvn"], 1, (f"rst{k}b", f"rst{k}", "vss"), False) for k in (1, 2, 3)],
            "P": [("pfet", *INVERTER["xinvp"], 1, (f"rst{k}b", f"rst{k}", "vdd"), False) for k in (1, 2, 3)]}
    found.append(("xinv", {row: (devices, []) for row, devices in rows.items()}, [], {}))

    # cells: name, sizes, stage nets (p, n), the cell's output, bias line, reset, MIM units
    cells = [("xgain", "xgain.xamp", {"in": ("inp", "inn"), "out": ("g1p", "g1n")}, "out", "vw_n", "rst1", GAIN_CAPS)]
    for stage, source, sink, rst in (("xbp1", "g1", "bp1", "rst2"), ("xbp2", "bp1", "out", "rst3")):
        nets = {"in": (source + "p", source + "n"), "out": (sink + "p", sink + "n"),
                "a1": (stage + ".a1p", stage + ".a1n"), "a2": (stage + ".a2p", stage + ".a2n")}
        caps = BANDPASS_CAPS + (CORE_CAPS if stage == "xbp2" else [])
        cells += [(f"{stage}.xa1", "xa1", nets, "a1", "vt_n", rst, caps),
                  (f"{stage}.xa2", "xa2", nets, "a2", "vw_n", rst, caps),
                  (f"{stage}.xa3", "xa3", nets, "out", "vt_n", rst, caps)]

    # every unit placed exactly once
    for stage in ("xgain", "xbp1", "xbp2"):
        listed = sorted(unit[0] for cell in cells if cell[0].split(".")[0] == stage for unit in cell[6])
        drawn = sorted(unit for name in ARRAYS if name.split(".")[0] == stage
                       for plate in ARRAYS[name] for unit in plate if unit != EDGE)
        assert sorted(set(listed)) == drawn, f"{stage}: MIM units listed and placed differ"

    for name, size, nets, own, line, rst, caps in cells:
        roles = {}
        for index, side in enumerate("pn"):
            roles[side] = dict(vdd="vdd", vss="vss", vf_n="vf_n", vf_p="vf_p", en_n="en_n", vn=line, rst=rst,
                               rstb=rst + "b", vsn=name + ".vsn", vsp=name + ".vsp", sh=name + ".sh" + side,
                               dr=name + ".dr" + side, fg=name + ".fg" + side, y=nets[own][index],
                               **{role: pair[index] for role, pair in nets.items()})
            roles[side][FLOATING[size]] = roles[side]["fg"]
        axis, half = cell_devices(CELLS[size])

        def resolve(device, side):
            kind, w, l, count, terminals, tie = device
            return kind, w, l, count, tuple(roles[side][t] for t in terminals), tie

        rows = {row: ([resolve(d, "p") for d in axis[row]], [[resolve(d, side) for d in half[row]] for side in "pn"])
                for row in half}

        # MIM arrays of each half; a plate takes the bottom net of its units, vss with edge units alone
        units = {unit[0]: unit for unit in caps}
        arrays = []
        for index, side in enumerate("pn"):
            plates = []
            for group in ARRAYS[name]:
                members = []
                for unit in group:
                    if unit == EDGE:
                        members.append(None)
                        continue
                    _, n_name, top, bottom, w, l = units[unit]
                    members.append(((unit, n_name)[index], roles[side][top], roles[side][bottom], w, l))
                plates.append((next((m[2] for m in members if m), "vss"), members))
            arrays.append(plates)
        pairs = {net: roles["n"][role] for role, net in roles["p"].items() if roles["n"][role] != net}
        found.append((name, rows, arrays, pairs))
    return found


# routing

class Columns:
    """Vertical wires of one layer: picks an x for each that keeps its pitch to the others."""

    def __init__(self, pitch):
        self.pitch, self.taken = pitch, []

    def free(self, x, y0, y1):
        return all(abs(x - u) >= self.pitch - 1e-6 for u, v0, v1 in self.taken if v0 < y1 + 0.5 and y0 < v1 + 0.5)

    def take(self, x, y0, y1):
        self.taken.append((snap(x), min(y0, y1), max(y0, y1)))
        return snap(x)

    def place(self, low, high, y0, y1, prefer=None, axis=None):
        """x for a wire. With axis, a second wire is placed as the mirror image of the first, and
        both x are returned."""
        prefer = (low + high) / 2 if prefer is None else prefer
        steps = int((high - low) / 0.05 + 1e-6) + 1
        for x in sorted((snap(low + 0.05 * i) for i in range(steps)), key=lambda x: (abs(x - prefer), x)):
            both = [x] if axis is None else [x, snap(2 * axis - x)]
            if all(self.free(u, min(y0, y1), max(y0, y1)) for u in both):
                for u in both:
                    self.take(u, y0, y1)
                return x if axis is None else both
        raise RuntimeError(f"no free column between {low:.2f} and {high:.2f}")


def rank(net):
    """Track order in a channel: the clocked reset lines lowest, the floating gates highest and farthest from them."""
    tail = net.rsplit(".", 1)[-1]
    if tail.startswith("rst"):
        return 0
    if tail in ("vss", "vdd"):
        return 1
    if tail.startswith("fg"):
        return 9
    return 5


def plate_length(members):
    return PLATE_EXT + sum((m[3] if m else 4) + CAP_GAP for m in members) - CAP_GAP + 0.14


def row_width(devices, gap, pads=1):
    return sum(mos_width(d[2], d[3], pads, d[5]) + gap for d in devices)


def axis_pads(axis, halves):
    """A lone device on the axis of a cell gets a gate pad at each end, so the two halves see the same."""
    return 2 if len(axis) == 1 else 1


def draw_block(lay, rows, arrays, pairs, x0):
    """Device rows with a channel over each, then the MIM arrays, inside a substrate ring."""
    floating = {net for net in [*pairs, *pairs.values()] if rank(net) == 9}

    # Where a half starts in each row. The forward devices end at one x, where their gate pads
    # meet the floating gate's own met2 line, and the follower's source bar is centred on it.
    starts = {}
    for row, (axis, halves) in rows.items():
        starts[row] = row_width(axis, ROW_GAP, axis_pads(axis, halves)) / 2 + 0.3 if axis else 1.0
    if floating:
        fronts = {row: mos_width(halves[0][0][2], halves[0][0][3]) for row, (_, halves) in rows.items()
                  if halves[0] and halves[0][0][4][1] in floating}
        pad = max(starts[row] + width for row, width in fronts.items()) - PAD + 0.5
        starts.update({row: pad + PAD - 0.5 - width for row, width in fronts.items()})
        follower = rows["W"][1][0][0]
        starts["W"] = max(1.0, pad - (mos_width(follower[2], follower[3]) - PAD) / 2)

    reach = 0.0
    for row, (axis, halves) in rows.items():
        gap = WELL_GAP if row[0] == "W" else ROW_GAP
        middle = row_width(axis, ROW_GAP, axis_pads(axis, halves))
        outer = max((starts[row] + row_width(h, gap) for h in halves), default=middle / 2)
        reach = max(reach, outer + 1.0 + RING)
    for plates in arrays:
        reach = max(reach, CORRIDOR + 0.7 + sum(plate_length(m) + PLATE_GAP for _, m in plates) + RING)
    named = {net for axis, halves in rows.values() for device in axis + sum(halves, []) for net in device[4]}
    reach = max(reach, CORRIDOR + SPINE_PITCH * len(named) / 2 + 2.0)
    xc = x0 + reach
    left, right = x0 + RING + 0.7, xc + reach - RING - 0.7
    lines = {net: xc + (pad if net in pairs.values() else -pad) for net in floating}
    reached = {net: [] for net in floating}

    # the corridor along the axis is kept for the signal spines of the whole stack
    spines = Columns(SPINE_PITCH)
    for step in range(int(2 * CORRIDOR / 0.4) + 1):
        spines.take(xc - CORRIDOR + 0.4 * step, -1000, 1000)
    tracks = {}
    y = 0.0
    for row, (axis, halves) in rows.items():
        pins = []
        devices = axis + [d for h in halves for d in h]
        taller = max(d[1] for d in devices)
        drain_at = DIFF_Y + taller + 0.85

        # devices on the axis, then each half mirrored about it
        pads = axis_pads(axis, halves)
        middle = row_width(axis, ROW_GAP, pads) - ROW_GAP
        x = xc - middle / 2
        for kind, w, l, count, nets, tie in axis:
            pins += mos(lay, kind, w, l, count, x, y, False, nets, tie, row[0] == "W", pads, drain_at)
            x += mos_width(l, count, pads) + ROW_GAP
        gap = WELL_GAP if row[0] == "W" else ROW_GAP
        for sign, half in zip((-1, 1), halves):
            u = starts[row]
            for kind, w, l, count, nets, tie in half:
                width = mos_width(l, count, 1, tie)
                # a floating gate drain keeps its bar low, off the row's common drain height
                own = None if nets[0] in floating else drain_at
                pins += mos(lay, kind, w, l, count, xc + u if sign > 0 else xc - u - width, y, sign < 0, nets, tie,
                            row[0] == "W", 1, own)
                u += width + gap

        # taps, implant and well of the row; the first tap closes the ring
        if row[0] != "W":
            lay.rect("nsdm" if row[0] == "N" else "psdm", left, y + DIFF_Y - 0.125, right, y + DIFF_Y + taller + 0.125)
        if row[0] == "N":
            tap(lay, x0 if y == 0 else left, xc + reach if y == 0 else right, y - 0.6, "p")
            pins.append(("vss", left + 0.3, right - 0.3, y - 0.43))
        if row[0] == "P":
            tap(lay, left, right, y - 0.6, "n")
            lay.rect("nwell", left - 0.18, y - 0.78, right + 0.18, y + DIFF_Y + taller + 0.18)
            pins.append(("vdd", left + 0.3, right - 0.3, y - 0.43))
        top = y + DIFF_Y + taller + 1.15

        # floating gate pins join their met2 line, along their own bar where it falls short
        drops = Columns(DROP_PITCH)
        for net, low, high, v in [pin for pin in pins if pin[0] in floating]:
            line = lines[net]
            if not low + 0.16 <= line <= high - 0.16:
                lay.rect("met1", min(line - 0.16, high), v - 0.15, max(line + 0.16, low), v + 0.15)
            lay.cut("via", line, v, 0.15)
            reached[net].append(v)
        pins = [pin for pin in pins if pin[0] not in floating]

        # channel over the row; the last one also takes the MIM nets
        nets = {pin[0] for pin in pins}
        if row == list(rows)[-1]:
            nets |= {net for plates in arrays for bottom, members in plates
                     for net in [bottom] + [m[1] for m in members if m]} - floating
        # the p and n nets of one role share a track height, each on its own half
        partnered = {pairs[net] for net in nets if pairs.get(net) in nets}
        slots = [[net, pairs[net]] if pairs.get(net) in nets else [net] for net in nets if net not in partnered]
        slots.sort(key=lambda slot: (rank(slot[0]), slot[0]))
        base = top + 0.6 + RING
        heights = {net: base + i * TRACK_PITCH for i, slot in enumerate(slots) for net in slot}
        ceiling = base + (len(slots) - 1) * TRACK_PITCH + TRACK / 2

        # met2 from every pin up to its track, those of the two halves as mirror images
        for line in lines.values():
            drops.take(line, y - 1.0, ceiling + 1.0)
        other = pairs | {n: p for p, n in pairs.items()}
        mirrored = {(other.get(net, net), snap(2 * xc - high), snap(2 * xc - low), v) for net, low, high, v in pins}
        for net, low, high, v in sorted(pins, key=lambda pin: (pin[2] - pin[1], pin[1])):
            margin = 0.16 if high > low else 0
            key = (net, snap(low), snap(high), v)
            if high < xc and key in mirrored:
                continue
            if low > xc and key in mirrored:
                ends = drops.place(low + margin, high - margin, v, heights[net], prefer=low, axis=xc)
                connections = [(net, ends[0]), (other.get(net, net), ends[1])]
            else:
                connections = [(net, drops.place(low + margin, high - margin, v, heights[net], prefer=low))]
            for name, x in connections:
                lay.cut("via", x, v, 0.15)
                lay.rect("met2", x - DROP / 2, v - 0.165, x + DROP / 2, heights[name] + 0.19)
                lay.cut("via2", x, heights[name], 0.2)
                tracks.setdefault((name, heights[name]), []).append(x)
        y = ceiling + ROW_CLEAR

    # ring sides and top, under the last channel
    for edge in (x0, xc + reach - RING):
        tap_box(lay, edge, -0.26, edge + RING, top + 0.3, "p")
        lay.rect("met1", edge + 0.025, -0.575, edge + RING - 0.025, top + 0.615)
        lay.rect("li", edge + 0.085, -0.515, edge + RING - 0.085, top + 0.555)
    tap(lay, x0, xc + reach, top + 0.3, "p")

    # MIM arrays, with met4 from each top plate down to the channel; a floating gate plate takes
    # its met2 line up through via2, any other plate a met4 wire from its contact
    cap_y = ceiling + CAP_CLEAR + 2.14
    for sign, plates in zip((-1, 1), arrays):
        u = CORRIDOR + 0.7
        for bottom, members in plates:
            length = plate_length(members)
            inner, outer = xc + sign * u, xc + sign * (u + length)
            lay.rect("met3", inner, cap_y - 2.14, outer, cap_y + 2.14)
            contact = inner + sign * 0.45
            wires = []
            if bottom in floating:
                line, turn = lines[bottom], ceiling + 0.8
                lay.rect("met2", line - DROP / 2, min(reached[bottom]) - 0.165, line + DROP / 2, turn + DROP / 2)
                lay.rect("met2", min(line, contact) - DROP / 2, turn - DROP / 2, max(line, contact) + DROP / 2, turn + DROP / 2)
                lay.rect("met2", contact - 0.15, turn - DROP / 2, contact + 0.15, cap_y + 0.5)
                lay.cut("via2", contact, cap_y - 0.3, 0.2)
                lay.cut("via2", contact, cap_y + 0.3, 0.2)
            else:
                lay.cut("via3", contact, cap_y - 0.3, 0.2)
                lay.cut("via3", contact, cap_y + 0.3, 0.2)
                lay.rect("met4", contact - 0.2, cap_y - 0.5, contact + 0.2, cap_y + 0.5)
                wires.append((contact, cap_y - 0.5, bottom))
            v = u + PLATE_EXT
            for member in members:
                w, l = (member[3], member[4]) if member else (4, 4)
                corner = xc + v if sign > 0 else xc - v - w
                mim(lay, corner, cap_y, w, l)
                wires.append((corner + w / 2, cap_y - l / 2 + 0.2, member[1] if member else bottom))
                v += w + CAP_GAP
            for x, edge, net in wires:
                height = heights[net]
                spines.take(x, height - 0.2, edge)
                lay.rect("met4", x - SPINE / 2, height - 0.2, x + SPINE / 2, edge)
                lay.cut("via3", x, height, 0.2)
                tracks.setdefault((net, height), []).append(x)
            u += length + PLATE_GAP
    return dict(x0=x0, xc=xc, reach=reach, tracks=tracks, spines=spines, pairs=pairs)


def signal(net):
    """A stage net: a cell's output or a MIM unit's other plate, as against a cell's own nodes."""
    return not any(part in net for part in (".sh", ".dr", ".vs", ".fg"))


def place_spines(block, signals):
    """An x for the met4 spine of each of the block's own nets that spans channels."""
    per_net = {}
    for (net, height), xs in block["tracks"].items():
        per_net.setdefault(net, []).append((height, xs))
    xc, reach = block["xc"], block["reach"]
    block["spine_at"] = {}
    partner = {n: p for p, n in block["pairs"].items()}
    for net, found in sorted(per_net.items(), key=lambda item: (-len(item[1]), item[0])):
        heights = [h for h, _ in found]
        if len(heights) < 2 or net in RAILS or net in signals or net in partner:
            continue
        xs = [x for _, group in found for x in group]
        if net in block["pairs"]:
            ends = block["spines"].place(xc - reach + 1.5, xc - 0.5, min(heights) - 0.2, max(heights) + 0.2,
                                         prefer=sum(xs) / len(xs), axis=xc)
            block["spine_at"][net], block["spine_at"][block["pairs"][net]] = ends
        else:
            block["spine_at"][net] = block["spines"].place(xc - reach + 1.5, xc + reach - 1.5, min(heights) - 0.2,
                                                           max(heights) + 0.2, prefer=xc)


def wire_block(lay, block, columns):
    """The block's own spines and its tracks, each track out to its net's spine, or to the column
    (corridor spine or rail) that columns gives for it."""
    for net, x in block["spine_at"].items():
        heights = [h for n, h in block["tracks"] if n == net]
        lay.rect("met4", x - SPINE / 2, min(heights) - 0.2, x + SPINE / 2, max(heights) + 0.2)
        for height in heights:
            lay.cut("via3", x, height, 0.2)
    for (net, height), xs in block["tracks"].items():
        xs = xs + [x for x in [block["spine_at"].get(net, columns.get(net))] if x is not None]
        lay.rect("met3", min(xs) - 0.3, height - TRACK / 2, max(max(xs) + 0.3, min(xs) + 0.7), height + TRACK / 2)



def build(path):
    """Blocks stacked on one axis. Stage nets run on met4 spines in a corridor along the axis, so a
    stage output reaches the cells it drives through the rows in between, and the bias lines,
    resets and supplies run on met4 rails at the left edge of the stack."""
    found = {name: (rows, arrays, pairs) for name, rows, arrays, pairs in blocks()}
    reach = {name: draw_block(Layout(name), *found[name], 0.0)["reach"] for name in found}
    lay = Layout("lectune_core")
    placed, transforms, cursor = [], {}, 0.0
    for index, (name, flipped) in enumerate(STACK):
        lay.row = index
        first = len(lay.shapes)
        block = draw_block(lay, *found[name], -reach[name])
        ys = [v for shape in lay.shapes[first:] for v in (shape[3], shape[5])]
        low, high = min(ys), max(ys)
        transforms[index] = (-1, cursor + high) if flipped else (1, cursor - low)
        cursor += high - low + BLOCK_GAP
        block["row"] = index
        placed.append(block)

    def place(block, height):
        sign, offset = transforms[block["row"]]
        return sign * height + offset

    # stage nets on the corridor, the n half a mirror of the p half
    signals = {p: n for block in placed for p, n in block["pairs"].items() if signal(p)}
    signals_both = set(signals) | set(signals.values())
    spans = {}
    for block in placed:
        for net, height in block["tracks"]:
            if net in signals:
                spans.setdefault(net, []).append(place(block, height))
    corridor, at = Columns(CORRIDOR_PITCH), {}
    lay.row = None
    for net, heights in sorted(spans.items(), key=lambda item: (min(item[1]), item[0])):
        x = corridor.place(-CORRIDOR, -AXIS_CLEAR, min(heights) - 0.2, max(heights) + 0.2, prefer=0)
        at[net], at[signals[net]] = x, -x
        if len(set(heights)) == 1:
            continue
        for side in (x, -x):
            lay.rect("met4", side - SPINE / 2, min(heights) - 0.2, side + SPINE / 2, max(heights) + 0.2)
            for height in heights:
                lay.cut("via3", side, height, 0.2)

    # the other shared nets on rails at the left edge
    edge = max(block["reach"] for block in placed)
    rails = {net: -(edge + 1.5 + i * SPINE_PITCH) for i, net in enumerate(RAILS)}
    heights = {}
    for block in placed:
        for net, height in block["tracks"]:
            if net in rails:
                heights.setdefault(net, []).append(place(block, height))
    for net, ys in heights.items():
        x = rails[net]
        lay.rect("met4", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)
        for y in ys:
            lay.cut("via3", x, y, 0.2)

    for block in placed:
        place_spines(block, signals_both)
        lay.row = block["row"]
        wire_block(lay, block, {**at, **rails})

    # port labels on the tracks, at the spine or rail
    lay.row = None
    labelled = set()
    for block in placed:
        for net, height in block["tracks"]:
            if net in PORTS and net not in labelled:
                labelled.add(net)
                lay.label(net, at.get(net, rails.get(net)), place(block, height))
    assert set(PORTS) <= labelled, f"ports not drawn: {set(PORTS) - labelled}"
    lay.write(path, transforms)


def snapshot(gds, png):
    """A small picture of the layout, drawn by KLayout."""
    import klayout.lay as kl
    colours = dict(nwell=0xc8c8c8, diff=0x30b030, tap=0x207020, poly=0xd03030, li=0x8080ff, met1=0x3050ff,
                   met2=0xc040c0, met3=0x30c0c0, met4=0xff9020, capm=0xffe040)
    view = kl.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.clear_layers()
    for name, colour in colours.items():
        layer, datatype = LAYERS[name]
        properties = kl.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 0 if name in ("nwell", "capm") else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, 600, min(1600, round(600 * box.height() / box.width())))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/lectune_core.gds"))
    parser.add_argument("--png", help="also write a picture, with KLayout's Python ($PYTHON_EXE)")
    parser.add_argument("--snapshot", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.snapshot:
        snapshot(args.gds, args.png)
        return
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    build(args.gds)
    if args.png:
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        subprocess.run([python, __file__, "--gds", args.gds, "--png", args.png, "--snapshot"], check=True)


if __name__ == "__main__":
    main()
