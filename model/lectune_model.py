"""Behavioural model of the lectune filter, in the small signals of one half."""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 200.0
LOAD_PASSES = 3


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# transconductance against current and temperature

def gm_law(current, n, i_spec, temp_c):
    """EKV interpolation from weak to strong inversion: gm = I/(n U_T) * 2/(1 + sqrt(1 + 4 I/I_spec))."""
    current = np.asarray(current, dtype=float)
    inversion = current / i_spec
    return current / (n * thermal_voltage(temp_c)) * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * inversion))


def fit_gm_law(points, temp_c):
    """Slope factor n and specific current per square from (current, gm, W/L) points.

    The fit is least squares in log(gm). For a trial I_spec per square the best n has a
    closed form, so only I_spec is searched, first on a log grid and then by golden section.
    Returns n, the specific current per square and the largest error of the fit in percent.
    """
    points = [(float(i), float(g), float(a)) for i, g, a in points]
    if len(points) < 2:
        raise ValueError("the gm law needs at least two points")
    if any(not (i > 0 and g > 0 and a > 0) for i, g, a in points):
        raise ValueError("every current, gm and aspect ratio must be positive")
    ut = thermal_voltage(temp_c)
    currents = np.array([p[0] for p in points])
    gms = np.array([p[1] for p in points])
    aspects = np.array([p[2] for p in points])

    def best_n(square):
        shape = 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * currents / (square * aspects)))
        return float(np.exp(np.mean(np.log(currents * shape / (ut * gms)))))

    def residual(log_square):
        square = math.exp(log_square)
        model = gm_law(currents, best_n(square), square * aspects, temp_c)
        return float(np.sum(np.log(model / gms) ** 2))

    grid = np.linspace(math.log(1e-9), math.log(1e-4), 201)
    values = [residual(x) for x in grid]
    index = int(np.argmin(values))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a = high - golden * (high - low)
        b = low + golden * (high - low)
        if residual(a) < residual(b):
            high = b
        else:
            low = a
    square = math.exp((low + high) / 2)
    n = best_n(square)
    worst = float(np.max(np.abs(gm_law(currents, n, square * aspects, temp_c) / gms - 1))) * 100
    return n, square, worst


# one CSPFG cell

@dataclass
class CellModel:
    """CSPFG cell (Current-Starved Pseudo-Floating Gate Amplifier, section 2.1). F and S.

    A forward inverter of transconductance gm and output conductance go, whose floating
    gate takes its inputs through C_k. Three nodes: the floating gate (fg), the output
    (out) and the shifter node (sh) that
    holds the follower's gate one Vsg below the output. c_feedback is what fg sees of out
    (C_f, wiring and the forward devices' gate-drain overlap), c_feedforward what out sees
    of fg (the same plus the channel's drain charge). The follower conducts g_follower
    (v_fg - v_sh), the diode-connected shifter g_shift (v_out - v_sh), and the
    c_X_Y are the couplings that node X sees of node Y.
    """
    gm: float
    go: float
    c_total: float
    c_feedback: float
    c_feedforward: float
    c_output: float
    inputs: dict
    g_follower: float = 0.0
    g_shift: float = 1.0
    c_shift: float = 0.0
    c_shift_output: float = 0.0
    c_output_shift: float = 0.0
    c_shift_gate: float = 0.0
    c_gate_shift: float = 0.0
    current: float = 0.0
    noise_drain_a2: float = 0.0
    noise_gate_a2: float = 0.0
    extra_output: object = 0.0

    def admittances(self, s):
        """y11 v_fg - y12 v_out = injected current, y21 v_fg + y22 v_out = 0, with sh eliminated.

        extra_output is admittance that the chain adds to the output (its loads' share).
        """
        shift = self.g_shift + s * self.c_shift
        from_output = (self.g_shift + s * self.c_shift_output) / shift
        from_gate = s * self.c_shift_gate / shift
        follower = s * self.c_gate_shift + self.g_follower
        into_output = self.g_shift + s * self.c_output_shift
        y11 = s * self.c_total + self.g_follower - follower * from_gate
        y12 = s * self.c_feedback + follower * from_output
        y21 = self.gm - s * self.c_feedforward - into_output * from_gate
        y22 = self.go + self.g_shift + s * self.c_output - into_output * from_output + self.extra_output
        return y11, y12, y21, y22

    def gate_share(self, s):
        """Floating-gate voltage per unit of current injected into it: y22/D."""
        y11, y12, y21, y22 = self.admittances(s)
        return y22 / (y11 * y22 + y12 * y21)

    def denominator(self, s):
        y11, y12, y21, y22 = self.admittances(s)
        return y11 * y22 + y12 * y21

    def response(self, s):
        """L(s), the closed loop over the capacitor ratio: the gain from input k is -(C_k/C_fb) L(s)."""
        y11, y12, y21, y22 = self.admittances(s)
        return s * self.c_feedback * y21 / (y11 * y22 + y12 * y21)

    def injection(self, s):
        """Output per unit of current injected into the floating gate."""
        y11, y12, y21, y22 = self.admittances(s)
        return -y21 / (y11 * y22 + y12 * y21)

    def noise_current(self, s):
        """Noise of the cell as a current density into its floating gate (A^2/Hz).

        The forward devices' drain noise reaches the output as y11/y21 times a current at
        the gate; the follower, its source and its shifter inject theirs into the gate.
        """
        y11, _, y21, _ = self.admittances(s)
        return np.abs(y11 / y21) ** 2 * self.noise_drain_a2 + self.noise_gate_a2

    def ratio(self, name):
        if name not in self.inputs:
            raise KeyError(f"the cell has no input {name}")
        return self.inputs[name] / self.c_feedback

    def transfer(self, s, name):
        return -self.ratio(name) * self.response(s)

    # figures of the cell alone
    @property
    def feedback_factor(self):
        return self.c_feedback / self.c_total

    @property
    def open_loop_gain(self):
        return self.gm / self.go if self.go > 0 else math.inf

    @property
    def closed_loop_error(self):
        return 1.0 / (1.0 + 1.0 / (self.open_loop_gain * self.feedback_factor))

    @property
    def upper_pole(self):
        """Closed-loop pole in rad/s: (gm beta + go) / (C_out - C_ff beta)."""
        beta = self.feedback_factor
        return (self.gm * beta + self.go) / (self.c_output - self.c_feedforward * beta)

    @property
    def lower_corner(self):
        """Lower corner in rad/s with the shifter tracking: g_fb / C_fb."""
        return self.g_follower / self.c_feedback


# a bandpass stage

def bandpass(s, a1, a2, a3, stage):
    """Biquad stage from its three cells (reference paper, section 4.1, with Cq).

    A1 low-passes the input and the stage output, A2 sums the input and A1's output
    (C2 = C3/k cancels the low band), A3 low-passes A2. With L_i each cell's normalised
    closed loop, k = C1/Cf1, q = Cq/Cf1, c3 = C3/Cf2, c2 = C2/Cf2 and g3 = C4/Cf3:

        H(s) = g3 L2 L3 (c3 - c2 k L1) / (1 + g3 c2 q L1 L2 L3)

    With L_i = 1/(1 + s/w_i), L2 = 1 and c2 k = c3 this is
    G (s/w1) / ((1 + s/w1)(1 + s/w3) + G q/k), G = g3 c3.
    """
    l1, l2, l3 = a1.response(s), a2.response(s), a3.response(s)
    k = a1.ratio("in")
    q = a1.ratio(f"{stage}_a3")
    c3 = a2.ratio("in")
    c2 = a2.ratio(f"{stage}_a1")
    g3 = a3.ratio(f"{stage}_a2")
    return g3 * l2 * l3 * (c3 - c2 * k * l1) / (1 + g3 * c2 * q * l1 * l2 * l3)


def biquad(s, w1, w3, gain, loop):
    """Reference biquad G (s/w1) / ((1 + s/w1)(1 + s/w3) + G q/k), loop = G q/k."""
    return gain * (s / w1) / ((1 + s / w1) * (1 + s / w3) + loop)


def biquad_centre_and_q(w1, w3, loop):
    """Natural frequency (rad/s) and Q of the reference biquad: w0^2 = w1 w3 (1 + G q/k), Q = w0/(w1 + w3)."""
    w0 = math.sqrt(w1 * w3 * (1 + loop))
    return w0, w0 / (w1 + w3)


def stage_figures(a1, a2, a3, stage):
    """w1, w3, A2's pole, G, G q/k, w0 and Q of a stage, each in its reference form."""
    w1, w2, w3 = a1.upper_pole, a2.upper_pole, a3.upper_pole
    k = a1.ratio("in") * a1.closed_loop_error
    q = a1.ratio(f"{stage}_a3")
    gain = a3.ratio(f"{stage}_a2") * a3.closed_loop_error * a2.ratio("in") * a2.closed_loop_error
    loop = gain * q / k
    w0, quality = biquad_centre_and_q(w1, w3, loop)
    return {"w1_hz": w1 / (2 * math.pi), "w2_hz": w2 / (2 * math.pi), "w3_hz": w3 / (2 * math.pi),
            "gain": gain, "loop": loop, "w0_hz": w0 / (2 * math.pi), "q": quality}


# the output buffer

@dataclass
class BufferModel:
    """NMOS source follower into its load: (gm + s C_gs) / (gm + gmbs + g_out + s C_load)."""
    gm: float
    gmbs: float
    g_out: float
    c_gate_source: float
    c_load: float
    c_input: float = 0.0
    noise_a2: float = 0.0

    def transfer(self, s):
        return (self.gm + s * self.c_gate_source) / (self.gm + self.gmbs + self.g_out + s * self.c_load)

    @property
    def gain(self):
        return self.gm / (self.gm + self.gmbs + self.g_out)

    @property
    def pole(self):
        return (self.gm + self.gmbs + self.g_out) / self.c_load


# the whole chain

@dataclass
class ChainModel:
    cells: dict
    buffer: BufferModel
    c_input: float
    stages: list = field(default_factory=list)
    temp_c: float = 27.0

    def drivers(self):
        """(cell, input name, driving cell) for every input capacitor that a cell drives."""
        found = []
        feeding = "gain"
        for stage in self.stages:
            for index in (1, 2, 3):
                role = f"{stage}_a{index}"
                for name in self.cells[role].inputs:
                    found.append((role, name, feeding if name == "in" else name))
            feeding = f"{stage}_a3"
        return found

    def load(self, s):
        """Set each output's share of the floating gates that it drives.

        c_output counts every input capacitor as if its far end were held, but that end
        is a floating gate, which moves by y22/D of the charge it takes from all its
        inputs. So each capacitor hands back s C v_fg/v_out of admittance to its driver,
        with the node voltages of the cascade itself; LOAD_PASSES passes settle it.
        """
        for cell in self.cells.values():
            cell.extra_output = 0.0
        for _ in range(LOAD_PASSES):
            nodes = self.node_voltages(s)
            gates = {}
            for role, cell in self.cells.items():
                if role == "gain":
                    continue
                charge = sum(s * c * nodes[self.input_node(role, name)] for name, c in cell.inputs.items())
                gates[role] = cell.gate_share(s) * charge
            extra = {role: 0.0 for role in self.cells}
            for role, name, driver in self.drivers():
                extra[driver] = extra[driver] - s * self.cells[role].inputs[name] * gates[role] / nodes[driver]
            for role, cell in self.cells.items():
                cell.extra_output = extra[role]

    def input_node(self, role, name):
        if name != "in":
            return name
        stage = role.split("_")[0]
        index = self.stages.index(stage)
        return "gain" if index == 0 else f"{self.stages[index - 1]}_a3"

    def node_voltages(self, s):
        """Every cell's output per volt of the source, through the cascade as it stands."""
        nodes = {"gain": self.source(s) * self.cells["gain"].transfer(s, "in")}
        before = nodes["gain"]
        for stage in self.stages:
            a1, a2, a3 = self.stage_cells(stage)
            out = before * bandpass(s, a1, a2, a3, stage)
            nodes[f"{stage}_a1"] = a1.transfer(s, "in") * before + a1.transfer(s, f"{stage}_a3") * out
            nodes[f"{stage}_a2"] = a2.transfer(s, "in") * before + a2.transfer(s, f"{stage}_a1") * nodes[f"{stage}_a1"]
            nodes[f"{stage}_a3"] = out
            before = out
        return nodes

    def source(self, s):
        return 1.0 / (1.0 + s * SOURCE_OHMS * self.c_input)

    def response(self, frequency):
        """Differential gain from the 200 ohm sources to the buffered output."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        self.load(s)
        total = self.source(s) * self.cells["gain"].transfer(s, "in")
        for stage in self.stages:
            total = total * bandpass(s, *self.stage_cells(stage), stage)
        return total * self.buffer.transfer(s)

    def stage_cells(self, stage):
        return tuple(self.cells[f"{stage}_a{index}"] for index in (1, 2, 3))

    def centre(self, low=1e6, high=1e9):
        return peak(self.response, low, high)

    def figures(self, centre=None):
        """Centre, peak gain and rejection at four times and a quarter of the centre."""
        centre = centre or self.centre()
        gain = lambda f: 20 * math.log10(abs(self.response(f)))
        peak_db = gain(centre)
        return {"centre_mhz": centre / 1e6, "peak_gain_db": peak_db,
                "rejection_4x_db": peak_db - gain(4 * centre),
                "rejection_quarter_db": peak_db - gain(centre / 4)}

    # noise
    def stage_outputs(self, s):
        """Gain from the chain input to each stage's output: gain, bp1, ... (the buffer's input last)."""
        self.load(s)
        total = self.source(s) * self.cells["gain"].transfer(s, "in")
        outputs = {"gain": total}
        for stage in self.stages:
            total = total * bandpass(s, *self.stage_cells(stage), stage)
            outputs[stage] = total
        return outputs

    def noise_gains(self, s):
        """Gain from each cell's floating-gate current and each stage output to the chain output."""
        self.load(s)
        after = {}
        downstream = self.buffer.transfer(s)
        for stage in reversed(self.stages):
            after[stage] = downstream
            downstream = downstream * bandpass(s, *self.stage_cells(stage), stage)
        gains = {"gain": self.cells["gain"].injection(s) * downstream}
        for stage in self.stages:
            a1, a2, a3 = self.stage_cells(stage)
            l1, l2, l3 = a1.response(s), a2.response(s), a3.response(s)
            q = a1.ratio(f"{stage}_a3")
            c2 = a2.ratio(f"{stage}_a1")
            g3 = a3.ratio(f"{stage}_a2")
            loop = 1 + g3 * c2 * q * l1 * l2 * l3
            # each cell's own output moves the stage output through the rest of the stage
            gains[f"{stage}_a1"] = a1.injection(s) * (g3 * l3 * c2 * l2) / loop * after[stage]
            gains[f"{stage}_a2"] = a2.injection(s) * (-g3 * l3) / loop * after[stage]
            gains[f"{stage}_a3"] = a3.injection(s) / loop * after[stage]
        return gains

    def input_noise(self, frequency):
        """Differential input-referred noise density in V/rtHz, the two 200 ohm sources included."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * math.pi * frequency
        gains = self.noise_gains(s)
        kt4 = 4 * BOLTZMANN * (self.temp_c + 273.15)
        output = np.zeros(frequency.shape)
        for role, cell in self.cells.items():
            # the two halves add in power
            output += 2 * np.abs(gains[role]) ** 2 * cell.noise_current(s)
        output += 2 * self.buffer.noise_a2 * np.abs(1 / (self.buffer.gm + self.buffer.gmbs + self.buffer.g_out
                                                           + s * self.buffer.c_load)) ** 2
        through = np.abs(self.response(frequency))
        return np.sqrt(output / through ** 2 + 2 * kt4 * SOURCE_OHMS)

    def stage_noise(self, frequency):
        """Each stage's own noise referred to its own input (V/rtHz, differential)."""
        s = 2j * math.pi * float(frequency)
        gains = self.noise_gains(s)
        outputs = self.stage_outputs(s)
        through = self.response(frequency)
        result = {}
        front = self.source(s)
        order = ["gain"] + list(self.stages)
        for index, stage in enumerate(order):
            roles = ["gain"] if stage == "gain" else [f"{stage}_a{i}" for i in (1, 2, 3)]
            power = 0.0
            for role in roles:
                power += 2 * abs(gains[role]) ** 2 * float(self.cells[role].noise_current(s))
            ahead = front if index == 0 else outputs[order[index - 1]]
            result[stage] = math.sqrt(power) / abs(through / ahead)
        return result


def peak(response, low, high, points_per_decade=400):
    """Frequency of the largest |response|: a log grid, then a parabola in log frequency."""
    frequency = np.logspace(math.log10(low), math.log10(high),
                            int(points_per_decade * math.log10(high / low)) + 1)
    gain = 20 * np.log10(np.abs(response(frequency)))
    index = int(np.argmax(gain))
    if index in (0, len(frequency) - 1):
        raise ValueError("the peak lies at the end of the search range")
    for _ in range(3):
        x = np.log(frequency[index - 1:index + 2])
        y = gain[index - 1:index + 2]
        curve = np.polyfit(x, y, 2)
        if curve[0] >= 0:
            break
        vertex = -curve[1] / (2 * curve[0])
        span = (x[2] - x[0]) / 8
        frequency = np.exp(np.array([vertex - span, vertex, vertex + span]))
        gain = 20 * np.log10(np.abs(response(frequency)))
        index = 1
    return float(frequency[index])


# distortion

def hd3_coefficient(hd3, amplitude):
    """k3 such that HD3 = k3 A^2 for a stage with output amplitude A (a weak cubic)."""
    if amplitude <= 0:
        raise ValueError("the amplitude must be positive")
    return hd3 / amplitude ** 2


def im3_from_hd3(hd3):
    """Two equal tones of the amplitude that gave hd3: each IM3 product is 3 HD3 below its tone."""
    return 3.0 * hd3


def cascade_im3(k3_by_stage, amplitude_by_stage, carry_by_stage):
    """IM3 at the output, as a share of one tone: each stage's 3 k3 A^2, carried to the output.

    carry_by_stage is the gain from a stage's output to the chain output at the IM3
    frequency over that at the tone, which is close to 1 for tones inside the band.
    Products are summed in phase, the worst case.
    """
    total = 0.0
    for stage, k3 in k3_by_stage.items():
        total += im3_from_hd3(k3 * amplitude_by_stage[stage] ** 2) * abs(carry_by_stage[stage])
    return total


def input_ip3(im3, tone_amplitude):
    """Input amplitude per tone at which IM3 would equal the tones: IM3 grows with A^2."""
    if im3 <= 0:
        raise ValueError("IM3 must be positive")
    return tone_amplitude / math.sqrt(im3)
