"""Filter model"""

import csv
import math
import re
from dataclasses import dataclass, fields, replace

import numpy as np

from foulex import measure, synthesis, trim

ORDER = synthesis.ORDER
CHANNELS = ("i", "q")
PINS = ("p", "n")
BOLTZMANN = 1.380649e-23
R_SOURCE = synthesis.R_SOURCE
CENTRE = {"wide": synthesis.F_CENTER, "narrow": synthesis.F_CENTER / synthesis.NARROW_FACTOR}

# Bank segments with their switch and unit capacitors, in the order of fx_capbank
SEGMENTS = ("TW0", "TW1", "TW2", "TW3", "TN0", "TN1", "TN2", "TN3", "FN")
SWITCHES = dict(TW0="xmw0", TW1="xmw1", TW2="xmw2", TW3="xmw3", TN0="xmn0", TN1="xmn1", TN2="xmn2", TN3="xmn3",
                FN="xmfn")
UNITS = {**{f"TW{bit}": [f"xcw{bit}_{unit}" for unit in range(2 ** bit)] for bit in range(4)},
         **{f"TN{bit}": [f"xcn{bit}_{unit}" for unit in range(3 * 2 ** bit)] for bit in range(4)},
         "FN": [f"xcn_fix_{unit}" for unit in range(3)]}

# Switch capacitances read from the operating point. PSP's cdd is the intrinsic part alone (about 1e-23 F on
# an open switch), so the overlap and junction terms are added: a drain driven alone sees cdd + cgdol + cjd,
# and drain and source driven together (a closed switch) see the sum of both sides less the mutual terms.
SWITCH_OPEN = ("cdd", "cgdol", "cjd")
SWITCH_OPEN_FAR = ("css", "cgsol", "cjs")
SWITCH_CLOSED = ("cdd", "css", "cgdol", "cgsol", "cjd", "cjs")
SWITCH_MUTUAL = ("cds", "csd")

# Hold resistors of the open segments
HOLDS = dict(TW0="xrhw0", TW1="xrhw1", TW2="xrhw2", TW3="xrhw3", TN0="xrhn0", TN1="xrhn1", TN2="xrhn2", TN3="xrhn3",
             FN="xrhfn")

# The banks are drawn, so their element values are read from their schematics in a deck of their own, under
# the instance names of the filter (BANK_PATH). Each bank hangs its MIM bottom plates on its output, estimated
# as Metal5 to substrate at 7.1 aF/um2 from the kit's extraction table.
BANK_PATH = "xdut.xb{stage}{name}"
BOTTOM_PLATE = 7.1e-18

# rppd body capacitance at each end, a1 times the area term plus p1 times the edge term, where r3_cmc
# prints a1 and p1 per end (resistors_mod.lib, subckt rppd, cax 90 aF/um2 and cpx 25 aF/um)
RPPD_AREA_CAP = 90e-18 / 1e-12
RPPD_EDGE_CAP = 25e-18 / 1e-6

# ADC load on each output pin of the last stage (the bench fixture's 1 pF)
ADC_LOAD = 1e-12

# Resistors of the top level per stage: loss from the stage's own output, and the next stage's output back
LOSS = {0: "xrl1", 2: "xrl3"}
BACK = {0: "xrb21", 1: "xrb32"}

# Block figures that the model takes from the amplifier bench
AMP_FIGURES = ("a0_db", "a0_phase_deg", "ft_mhz", "gain13_db", "phase13_deg", "gain20_db", "phase20_deg",
               "gbw_mhz", "cin_ff", "gin_us", "onoise_spectrum")

# Local variation of the kit's passives. cap_cmim: agauss sigma 0.01 of cap_carea_mm over sqrt(area in um2)
# (capacitors_mod_mismatch.lib, subckt cap_cmim). rppd: smm_rsh 1.5 % um, smm_w and smm_l 0.01 um^1.5
# (resistors_mod_mismatch.lib, subckt rppd, model res_rppd), scaled as r3_cmc does with sqrt(l w), sqrt(l) and sqrt(w).
CMIM_SIGMA_UM = 0.01
RPPD_SIGMA_RSH = 0.015
RPPD_SIGMA_W_UM = 0.01
RPPD_SIGMA_L_UM = 0.01

# cap_cmim at tt: 1.5 fF/um2 and 40 aF/um of edge, for the area of a square plate
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18


# Columns of the yield set that make yield writes and the datasheet plots read
YIELD_COLUMNS = ["sample", "code", "irr_db", "ripple_db", "edge_low_pct", "edge_high_pct"]


def read_table(path, columns):
    """Rows of a CSV written with exactly these columns; a wrong header, no rows or a ragged row raises."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise ValueError(f"{path}: header {header}, expected {','.join(columns)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise ValueError(f"{path}: line {number} has {len(row)} fields")
    return rows


def read_figures(text, names, run="block bench"):
    """The named figures that a bench printed as 'name = number'; anything missing or garbled raises."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*?)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{run}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{run}: {match.group(1)} reads '{match.group(2)}', not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{run}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{run}: no figure for {', '.join(missing)}")
    return found


@dataclass
class Amplifier:
    """Two-pole gain of fx_amp in place, its input admittance and its input noise."""
    dc_gain: float
    omega_t: float
    omega_2: float = math.inf
    input_capacitance: float = 0.0
    input_conductance: float = 0.0
    noise: float = 0.0
    ideal: bool = False

    def inverse_gain(self, s):
        if self.ideal:
            return np.zeros_like(s)
        return (1 + s * self.dc_gain / self.omega_t) * (1 + s / self.omega_2) / self.dc_gain


IDEAL = Amplifier(dc_gain=math.inf, omega_t=math.inf, ideal=True)


@dataclass
class Transconductance:
    """fx_amp as two transconductance stages with Miller compensation, per pin.

    The first stage drives its node x with -gm1 e into g1 and c1, and the input pair's gate-drain capacitance
    c_gd joins e to x. The Miller branch is c_miller in series with r_zero, beside the second stage's own
    gate-drain capacitance c_feed, from x to the output. The second stage drives the output with -gm2 x into
    g_out and c_out. The input has c_in to ground besides c_gd.
    """
    gm1: float
    c_gd: float
    g1: float
    c1: float
    c_miller: float
    r_zero: float
    c_feed: float
    gm2: float
    g_out: float
    c_out: float
    c_in: float
    noise: float = 0.0

    def first_stage(self, s):
        """x as x_e e + x_y y, and the Miller branch's admittance."""
        miller = s * self.c_miller / (1 + s * self.r_zero * self.c_miller) + s * self.c_feed
        node = s * self.c_gd + self.g1 + s * self.c1 + miller
        return (s * self.c_gd - self.gm1) / node, miller / node, miller

    def two_port(self, s):
        """Currents into the input and out of the amplifier into its output, with x eliminated.

        Returns (y_ie, y_iy, y_oe, y_oy): the input current is y_ie e + y_iy y, and the current that the
        amplifier delivers into its output node is y_oe e + y_oy y.
        """
        x_e, x_y, miller = self.first_stage(s)
        y_ie = s * (self.c_in + self.c_gd) - s * self.c_gd * x_e
        y_iy = -s * self.c_gd * x_y
        y_oe = (miller - self.gm2) * x_e
        y_oy = (miller - self.gm2) * x_y - (self.g_out + s * self.c_out + miller)
        return y_ie, y_iy, y_oe, y_oy

    def voltage_gain(self, s, load):
        """Open-loop gain y / e into a load admittance to ground."""
        y_ie, y_iy, y_oe, y_oy = self.two_port(s)
        return y_oe / (load - y_oy)


# Start of the transconductance fit, and the highest frequency that it weighs. Above about 300 MHz the
# amplifier's further poles take over, and fitting them moved the passband's phase by 0.2 degrees.
FIT_START = dict(gm1=3e-3, c_gd=0.1e-12, g1=40e-6, c1=0.4e-12, c_miller=1.2e-12, r_zero=600.0, c_feed=0.1e-12,
                 gm2=7e-3, g_out=0.7e-3, c_out=0.5e-12, c_in=0.7e-12)
FIT_MAX_FREQUENCY = 300e6
FIT_EVALUATIONS = 4000
FIT_TOLERANCE = 0.02


def fit_transconductance(freq, driven_input, driven_output, load, noise=0.0):
    """The Transconductance whose nodes match two AC runs of the block bench.

    Each run is a dict of differential phasors: e (input), x (first-stage node), y (output) and i (current
    into the input). The first drives the input, the second drives 1 A of differential current into the
    output with the input held. load(s) is the bench's own load admittance per pin.
    """
    from scipy.optimize import least_squares

    keep = np.asarray(freq) <= FIT_MAX_FREQUENCY
    s = 2j * np.pi * np.asarray(freq)[keep]
    runs = [({key: np.asarray(value)[keep] for key, value in run.items()}, drive)
            for run, drive in ((driven_input, 0.0), (driven_output, 1.0))]
    names = list(FIT_START)

    def predict(amp, run, drive):
        y_ie, y_iy, y_oe, y_oy = amp.two_port(s)
        y = (y_oe * run["e"] + drive) / (load(s) - y_oy)
        x_e, x_y, _ = amp.first_stage(s)
        return dict(x=x_e * run["e"] + x_y * y, y=y, i=y_ie * run["e"] + y_iy * y)

    def build(logs):
        return Transconductance(**dict(zip(names, np.exp(logs))), noise=noise)

    def residual(logs):
        amp = build(logs)
        errors = []
        for run, drive in runs:
            predicted = predict(amp, run, drive)
            for key in ("x", "y", "i"):
                error = (predicted[key] - run[key]) / np.abs(run[key])
                errors += [error.real, error.imag]
        return np.concatenate(errors)

    result = least_squares(residual, np.log([FIT_START[name] for name in names]), method="lm",
                           max_nfev=FIT_EVALUATIONS)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or not rms < FIT_TOLERANCE:
        raise ValueError(f"fit_transconductance: residual {rms:.4f} after {result.nfev} evaluations")
    return build(result.x), rms


@dataclass
class Filter:
    """Element values per channel, pin and stage, shape (..., 2, 2, 3); bank segments add an axis of 9.

    Differential admittances are the mean of the P and N pins. g_loss and g_back are conductances, zero where
    a stage has no such resistor. c_node is the virtual-ground capacitance besides the amplifier's input and the
    switches (the rppd ends there). A closed switch puts c_switch_closed and its segment's hold resistor
    (r_hold, with c_hold at each end) on the virtual ground. An open one puts c_switch_open there, and its
    segment hangs from the output through c_switch_far and the hold. c_output is the capacitance from each
    output to ground (bottom plates, rppd ends and the ADC load).
    """
    r_forward: np.ndarray
    c_forward: np.ndarray
    r_cross: np.ndarray
    c_cross: np.ndarray
    g_loss: np.ndarray
    g_back: np.ndarray
    c_fixed: np.ndarray
    c_segment: np.ndarray
    r_switch: np.ndarray
    c_switch_open: np.ndarray
    c_switch_closed: np.ndarray
    c_switch_far: np.ndarray
    r_hold: np.ndarray
    c_hold: np.ndarray
    c_node: np.ndarray
    c_output: np.ndarray
    amplifier: object
    temperature: float = 300.15


def segments_on(range_bit, code):
    """Which of the nine segments a range and code close (fx_ctrl's decoding with EN high)."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    return np.array(bits + [bit & range_bit for bit in bits] + [range_bit], dtype=bool)


def _pins(array, axis=-2):
    return np.asarray(array).mean(axis=axis)


def _stage_rows(values):
    """Per-row values (..., 6) from per-channel and stage values (..., 2, 3), row = 2 stage + channel."""
    return np.swapaxes(values, -1, -2).reshape(*values.shape[:-2], 2 * ORDER)


def _admittances(filt, s, on):
    """Branch admittances for s of shape (F,) and segment states on of shape (K, 9), shaped (..., K, F, 2, 3)."""
    s = s[:, None, None]
    pin = {name: _pins(getattr(filt, name))[..., None, None, :, :]
           for name in ("r_forward", "c_forward", "r_cross", "c_cross", "g_loss", "g_back", "c_fixed", "c_node",
                        "c_output")}
    c_segment, r_switch, c_open, c_closed, c_far, r_hold, c_hold = (
        _pins(getattr(filt, name), -3)[..., None, None, :, :, :]
        for name in ("c_segment", "r_switch", "c_switch_open", "c_switch_closed", "c_switch_far", "r_hold",
                     "c_hold"))
    closed = on[:, None, None, None, :]

    # Forward branch: the first stage has the source in series with R || C_p
    r_forward, c_forward = pin["r_forward"], pin["c_forward"]
    parallel = 1 / r_forward + s * c_forward
    chip = 1 / parallel
    first = 1 / (R_SOURCE + chip)
    forward = np.where(np.arange(ORDER) == 0, first, parallel)

    # Bank: closed segments through their switch, with their hold on the virtual ground; open ones load the
    # output through their hold
    sc = s[..., None] * c_segment
    segment = sc / (1 + s[..., None] * r_switch * c_segment)
    bank = s * pin["c_fixed"] + np.sum(np.where(closed, segment, 0), axis=-1)
    hold = 1 / r_hold + s[..., None] * c_hold
    switches = np.sum(np.where(closed, s[..., None] * c_closed + hold, s[..., None] * c_open), axis=-1)
    far = hold + s[..., None] * c_far
    series = sc + far
    hanging = np.sum(np.where(closed, 0, sc * far / np.where(series == 0, 1, series)), axis=-1)

    cross = 1 / pin["r_cross"] + s * pin["c_cross"]
    amp = filt.amplifier
    node = s * pin["c_node"] + switches
    if isinstance(amp, Amplifier):
        node = node + s * amp.input_capacitance + amp.input_conductance
    total = forward + pin["g_loss"] + pin["g_back"] + cross + bank + node
    return dict(forward=forward, chip=chip, bank=bank, cross=cross, total=total, output=s * pin["c_output"] + hanging, g_loss=pin["g_loss"] + 0 * s, g_back=pin["g_back"] + 0 * s,
                r_forward=r_forward + 0 * s)


def _links(k, c):
    """Branches that join the virtual ground of stage k, channel c to an output: (name, stage, channel, sign).

    The sign is that of the output pin that the branch reaches, as the crossed wiring sets it.
    """
    links = [("bank", k, c, -1), ("cross", k, 1 - c, -1 if c == 0 else 1)]
    if k > 0:
        links.append(("forward", k - 1, c, 1))
    if k in LOSS:
        links.append(("g_loss", k, c, -1))
    if k in BACK:
        links.append(("g_back", k + 1, c, -1))
    return links


def system(filt, freqs, range_bit, codes):
    """Nodal matrix of the six integrator outputs and the branch admittances, for every code and frequency.

    Row 2 k + c is the virtual ground of stage k in channel c (0 is I), with e = y / A:
        Y_fwd x_in + Y_back (-y_next) + g_loss (-y_own) +- Y_cross y_twin - Y_bank y - Y_total y / A = 0
    Q enters I crossed and I enters Q straight, so s C becomes (s - j omega_0) C for y_I + j y_Q.
    """
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    s = 1j * omega
    on = np.array([segments_on(range_bit, code) for code in codes])
    branch = _admittances(filt, s, on)
    inverse = filt.amplifier.inverse_gain(s)[:, None, None]

    shape = branch["total"].shape[:-2]
    matrix = np.zeros(shape + (2 * ORDER, 2 * ORDER), dtype=complex)
    for k in range(ORDER):
        for c in range(2):
            row = 2 * k + c
            matrix[..., row, row] = -branch["bank"][..., c, k] - branch["total"][..., c, k] * inverse[..., 0, 0] \
                - branch["g_loss"][..., c, k]
            if k > 0:
                matrix[..., row, row - 2] += branch["forward"][..., c, k]
            if k < ORDER - 1:
                matrix[..., row, row + 2] -= branch["g_back"][..., c, k]
            matrix[..., row, 2 * k + 1 - c] += branch["cross"][..., c, k] * (-1 if c == 0 else 1)
    return matrix, branch


def nodal(filt, freqs, range_bit, codes, output_load=None):
    """Virtual-ground matrix of the filter with transconductance amplifiers, for every code and frequency.

    The unknowns are the six virtual grounds e and the six outputs y. Every output node sums the amplifier's
    current, its branches to the virtual grounds and its load to ground, and holds no branch to another
    output, so its equation gives y in terms of e alone:
        y = (to_output @ e) / own, own = sum of the output's branches and loads - y_oy
    Putting that into the virtual-ground rows leaves a 6 x 6 matrix in e. Returns it, a dict of from_output
    (the outputs' terms in the virtual-ground rows), to_output and own, and the branch admittances.
    output_load adds an admittance from each output to a node outside the filter, shape (..., 6) per row.
    """
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    s = 1j * omega
    on = np.array([segments_on(range_bit, code) for code in codes])
    branch = _admittances(filt, s, on)
    y_ie, y_iy, y_oe, y_oy = filt.amplifier.two_port(s)

    shape = branch["total"].shape[:-2]
    size = 2 * ORDER
    from_output = np.zeros(shape + (size, size), dtype=complex)
    to_output = np.zeros(shape + (size, size), dtype=complex)
    own = np.zeros(shape + (size,), dtype=complex)
    diagonal = np.zeros(shape + (size,), dtype=complex)
    for k in range(ORDER):
        for c in range(2):
            row = 2 * k + c
            diagonal[..., row] = -branch["total"][..., c, k] - y_ie
            from_output[..., row, row] -= y_iy
            to_output[..., row, row] += y_oe
            own[..., row] += branch["output"][..., c, k] - y_oy
            for name, stage, channel, sign in _links(k, c):
                value = branch[name][..., c, k]
                column = 2 * stage + channel
                from_output[..., row, column] += sign * value
                to_output[..., column, row] += sign * value
                own[..., column] += value
    if output_load is not None:
        own = own + np.asarray(output_load)[..., None, None, :]
    matrix = from_output @ (to_output / own[..., None]) + _diagonal(diagonal)
    return matrix, dict(from_output=from_output, to_output=to_output, own=own), branch


def _diagonal(values):
    out = np.zeros(values.shape + values.shape[-1:], dtype=values.dtype)
    index = np.arange(values.shape[-1])
    out[..., index, index] = values
    return out


def response(filt, freqs, range_bit=0, codes=(7,), sign=+1, swapped=False):
    """Differential I and Q outputs, shape (..., K, F, 2), for a quadrature source of 1 V per channel.

    The source drives I at 0 degrees and Q at -90 degrees (sign +1, a positive frequency) or +90 degrees.
    With swapped, the source's I and Q go to the Q and I inputs and the outputs are read crossed back.
    """
    source = np.array([1.0, -1j * sign])
    if swapped:
        source = source[::-1]
    if isinstance(filt.amplifier, Transconductance):
        matrix, parts, branch = nodal(filt, freqs, range_bit, codes)
    else:
        matrix, branch = system(filt, freqs, range_bit, codes)
    rhs = np.zeros(matrix.shape[:-1], dtype=complex)
    rhs[..., 0] = -branch["forward"][..., 0, 0] * source[0]
    rhs[..., 1] = -branch["forward"][..., 1, 0] * source[1]
    solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    if isinstance(filt.amplifier, Transconductance):
        solution = (parts["to_output"] @ solution[..., None])[..., 0] / parts["own"]
    out = solution[..., 2 * ORDER - 2:]
    return out[..., ::-1] if swapped else out


def noise_density(filt, frequency, range_bit=0, codes=(7,)):
    """Output noise density of the differential I output, V/rtHz, shape (..., K).

    Each resistor's current noise reaches its virtual ground from both pins, so a differential row sees
    twice 4kT/R. The amplifier's differential input noise v_n drives its input in series, so it enters a
    row as Y_total v_n with a voltage amplifier, and through both ports with a transconductance one.
    """
    four_kt = 4 * BOLTZMANN * filt.temperature
    last = 2 * ORDER - 2
    transconductance = isinstance(filt.amplifier, Transconductance)
    if transconductance:
        matrix, parts, branch = nodal(filt, [frequency], range_bit, codes)
        parts = {name: value[..., 0, :, :] if value.ndim == matrix.ndim else value[..., 0, :]
                 for name, value in parts.items()}
        reach = parts["to_output"][..., last, :] / parts["own"][..., last, None]
    else:
        matrix, branch = system(filt, [frequency], range_bit, codes)
        reach = np.zeros(matrix.shape[:-3] + (2 * ORDER,))
        reach[..., last] = 1
    matrix = matrix[..., 0, :, :]

    # Stage 1's on-chip resistor sits behind the source, so its noise voltage drives the forward admittance
    chip = branch["chip"][..., 0, :, :]
    forward = np.where(np.arange(ORDER) == 0, np.real(chip) * np.abs(branch["forward"][..., 0, :, :]) ** 2,
                       1 / branch["r_forward"][..., 0, :, :])
    cross = 1 / _pins(filt.r_cross)[..., None, :, :]
    resistors = 2 * four_kt * (forward + cross + branch["g_loss"][..., 0, :, :] + branch["g_back"][..., 0, :, :])

    # Row of the inverse that reaches the I output
    transfer = np.linalg.solve(np.swapaxes(matrix, -1, -2), reach[..., None])[..., 0]
    power = np.sum(np.abs(transfer) ** 2 * _stage_rows(np.real(resistors)), axis=-1)

    # Amplifier noise in series with each input: through the virtual-ground row, and with a transconductance
    # amplifier also through its output, which reaches e by from_output and the I output directly
    v_n = filt.amplifier.noise
    if transconductance:
        s = 2j * np.pi * frequency
        y_ie, _, y_oe, _ = filt.amplifier.two_port(np.array([s]))
        own = parts["own"]
        through = (transfer[..., None, :] @ parts["from_output"])[..., 0, :] / own
        through[..., last] -= 1 / own[..., last]
        amplitude = -y_ie[0] * transfer + y_oe[0] * through
    else:
        amplitude = transfer * _stage_rows(branch["total"][..., 0, :, :])
    return np.sqrt(power + v_n ** 2 * np.sum(np.abs(amplitude) ** 2, axis=-1))


def image_db(filt, range_name="wide", codes=(7,), swapped=False):
    """Image rejection at the range's centre for each code, shape (..., K)."""
    centre = CENTRE[range_name]
    bit = trim.RANGES[range_name]["bit"]
    plus = np.abs(response(filt, [centre], bit, codes, +1, swapped)[..., 0, :])
    minus = np.abs(response(filt, [centre], bit, codes, -1, swapped)[..., 0, :])
    figure_i = 20 * np.log10(plus[..., 0] / minus[..., 0])
    figure_q = 20 * np.log10(plus[..., 1] / minus[..., 1])
    return np.where(np.abs(figure_q) < np.abs(figure_i), figure_q, figure_i)


def code_figures(filt, range_name, codes=trim.CODES):
    """Edges, ripple, image, gain and input noise at the centre for each code of one unmismatched filter."""
    bit = trim.RANGES[range_name]["bit"]
    codes = list(codes)
    freq = np.linspace(*trim.sweep(range_name))
    sweep = response(filt, freq, bit, codes)
    centre = CENTRE[range_name]
    gain = response(filt, [centre], bit, codes)[..., 0, :]
    image = image_db(filt, range_name, codes)
    noise = noise_density(filt, centre, bit, codes)
    rows = {}
    for index, code in enumerate(codes):
        low, high, ripple = trim.figures(range_name, freq, (sweep[index, :, 0], sweep[index, :, 1]))
        rows[code] = dict(edge_low_pct=low, edge_high_pct=high, ripple_db=ripple, irr_db=float(image[index]),
                          gain_db=float(measure.gain_db(gain[index, 0])),
                          noise_nv=float(1e9 * measure.noise_per_channel(noise[index], abs(gain[index, 0]))))
    return rows


def trimmed(filt, range_name="wide"):
    """The code that the trim rule takes on the model, and its figures."""
    rows = code_figures(filt, range_name)
    results = {code: (row["edge_low_pct"], row["edge_high_pct"], row["ripple_db"]) for code, row in rows.items()}
    code = measure.choose_code(results)
    return code, rows[code]


# Netlist values

def _pin_names():
    return [(channel, pin, f"{CHANNELS[channel]}{PINS[pin]}") for channel in range(2) for pin in range(2)]


def netlist_queries():
    """ngspice expressions for every value the model reads, by name, for the filter bench's flattened netlist.

    A switch's values are read in both states, named closed or open after the state they need.
    """
    queries = {}

    def resistor(path):
        for key in ("r_dc", "l", "w", "a1", "p1"):
            queries[f"{path}.{key}"] = f"@n.{path}.nr1[{key}]"

    def capacitor(path):
        queries[path] = f"@c.{path}.c1[capacitance]"

    for stage in range(ORDER):
        slice_path = f"xdut.xs{stage + 1}"
        for _, _, name in _pin_names():
            resistor(f"{slice_path}.xrf{name}")
            resistor(f"{slice_path}.xr0{name}")
            for branch in ("xcp", "xca"):
                capacitor(f"{slice_path}.{branch}{name}")
                capacitor(f"{slice_path}.{branch}{name}b")
            bank = bank_path(stage, name)
            capacitor(f"{bank}.xcfix")
            for segment in SEGMENTS:
                for unit in UNITS[segment]:
                    capacitor(f"{bank}.{unit}")
                resistor(f"{bank}.{HOLDS[segment]}")
                switch = f"{bank}.{SWITCHES[segment]}"
                for state, keys in (("closed", ("gds",) + SWITCH_CLOSED + SWITCH_MUTUAL),
                                    ("open", SWITCH_OPEN + SWITCH_OPEN_FAR)):
                    for key in keys:
                        queries[f"{switch}.{state}.{key}"] = f"@n.{switch}.nsg13_lv_nmos[{key}]"
            if stage in LOSS:
                resistor(f"xdut.{LOSS[stage]}{name}")
            if stage in BACK:
                resistor(f"xdut.{BACK[stage]}{name}")
    return queries


def bank_path(stage, name):
    """Instance path of the bank at a stage (0 to 2) and pin name (ip, in, qp, qn)."""
    return BANK_PATH.format(stage=stage + 1, name=name)


def cmim_side(capacitance):
    """Side of a square cap_cmim of this capacitance."""
    return (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)


def bottom_plate(capacitance):
    """Estimated bottom-plate capacitance to substrate of a square cap_cmim."""
    return BOTTOM_PLATE * cmim_side(capacitance) ** 2


def rppd_end(a1, p1):
    """Body capacitance at one end of an rppd from its a1 and p1."""
    return a1 * RPPD_AREA_CAP + p1 * RPPD_EDGE_CAP


def closed_switch_capacitance(op):
    """Capacitance of a closed switch, both sides moving together, from its operating-point values by key."""
    return sum(op[key] for key in SWITCH_CLOSED) - sum(op[key] for key in SWITCH_MUTUAL)


def open_switch_capacitance(op, keys=SWITCH_OPEN):
    """Capacitance of one side of an open switch (the drain by default) from its operating-point values."""
    return sum(op[key] for key in keys)


def cmim_sigma(capacitance):
    """Relative sigma of one square cap_cmim of this capacitance."""
    return CMIM_SIGMA_UM / cmim_side(capacitance)


def rppd_sigma(length, width):
    """Relative sigma of an rppd of this length and width (m), from its sheet, width and length terms."""
    l_um, w_um = length * 1e6, width * 1e6
    return math.sqrt((RPPD_SIGMA_RSH / math.sqrt(l_um * w_um)) ** 2 + (RPPD_SIGMA_W_UM / math.sqrt(l_um) / w_um) ** 2
                     + (RPPD_SIGMA_L_UM / math.sqrt(w_um) / l_um) ** 2)


@dataclass
class Spread:
    """Relative sigma of every element of a Filter, the same shapes, for fixed-seed mismatch draws."""
    r_forward: np.ndarray
    c_forward: np.ndarray
    r_cross: np.ndarray
    c_cross: np.ndarray
    g_loss: np.ndarray
    g_back: np.ndarray
    c_fixed: np.ndarray
    c_segment: np.ndarray


def from_netlist(values, amplifier, temperature_c, adc_load=ADC_LOAD):
    """The Filter and its Spread from netlist values by name (netlist_queries), which must all be present.

    adc_load is the capacitance on each output pin of the last stage, the bench's 1 pF unless a summer
    carries it instead.
    """
    missing = [name for name in netlist_queries() if name not in values]
    if missing:
        raise ValueError(f"from_netlist: {len(missing)} values missing, first {missing[0]}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"from_netlist: {name} is {value}")

    shape = (2, 2, ORDER)
    arrays = {name: np.zeros(shape) for name in ("r_forward", "c_forward", "r_cross", "c_cross", "g_loss", "g_back",
                                                  "c_fixed", "c_node", "c_output")}
    sigma = {name: np.zeros(shape) for name in arrays if name not in ("c_node", "c_output")}
    segments = {name: np.zeros(shape + (len(SEGMENTS),)) for name in (
        "c_segment", "r_switch", "c_switch_open", "c_switch_closed", "c_switch_far", "r_hold", "c_hold")}
    sigma_segment = np.zeros(shape + (len(SEGMENTS),))

    def resistance(path):
        r = values[f"{path}.r_dc"]
        if r <= 0:
            raise ValueError(f"from_netlist: {path} has {r} ohm")
        return r, rppd_sigma(values[f"{path}.l"], values[f"{path}.w"])

    def end(path):
        return rppd_end(values[f"{path}.a1"], values[f"{path}.p1"])

    def capacitance(path):
        c = values[path]
        if c <= 0:
            raise ValueError(f"from_netlist: {path} has {c} F")
        return c, cmim_sigma(c)

    def switch_op(switch, state):
        prefix = f"{switch}.{state}."
        return {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}

    for stage in range(ORDER):
        slice_path = f"xdut.xs{stage + 1}"
        for channel, pin, name in _pin_names():
            where = (channel, pin, stage)
            arrays["r_forward"][where], sigma["r_forward"][where] = resistance(f"{slice_path}.xrf{name}")
            arrays["r_cross"][where], sigma["r_cross"][where] = resistance(f"{slice_path}.xr0{name}")
            arrays["c_forward"][where], sigma["c_forward"][where] = capacitance(f"{slice_path}.xcp{name}")
            arrays["c_cross"][where], sigma["c_cross"][where] = capacitance(f"{slice_path}.xca{name}")
            if stage in LOSS:
                r, rel = resistance(f"xdut.{LOSS[stage]}{name}")
                arrays["g_loss"][where], sigma["g_loss"][where] = 1 / r, rel
            if stage in BACK:
                r, rel = resistance(f"xdut.{BACK[stage]}{name}")
                arrays["g_back"][where], sigma["g_back"][where] = 1 / r, rel

            # rppd ends: one on this virtual ground, the other on the output that the resistor comes from
            twin_pin = 1 - pin if channel == 0 else pin
            ends = [(f"{slice_path}.xr0{name}", (1 - channel, twin_pin, stage))]
            if stage > 0:
                ends.append((f"{slice_path}.xrf{name}", (channel, pin, stage - 1)))
            if stage in LOSS:
                ends.append((f"xdut.{LOSS[stage]}{name}", (channel, 1 - pin, stage)))
            if stage in BACK:
                ends.append((f"xdut.{BACK[stage]}{name}", (channel, 1 - pin, stage + 1)))
            arrays["c_node"][where] += end(f"{slice_path}.xrf{name}")
            for path, output in ends:
                arrays["c_node"][where] += end(path)
                arrays["c_output"][output] += end(path)

            # Bottom plates: the bank's on the opposite output pin, C_a's on the twin's output (crossed into I),
            # C_p's on the previous stage's output
            bank = bank_path(stage, name)
            plates = [f"{bank}.xcfix"] + [f"{bank}.{unit}" for segment in SEGMENTS for unit in UNITS[segment]]
            arrays["c_output"][channel, 1 - pin, stage] += sum(bottom_plate(values[plate]) for plate in plates)
            arrays["c_output"][1 - channel, twin_pin, stage] += capacitance(f"{slice_path}.xca{name}b")[0]
            if stage > 0:
                arrays["c_output"][channel, pin, stage - 1] += capacitance(f"{slice_path}.xcp{name}b")[0]

            arrays["c_fixed"][where], sigma["c_fixed"][where] = capacitance(f"{bank}.xcfix")
            for index, segment in enumerate(SEGMENTS):
                at = where + (index,)
                units = [capacitance(f"{bank}.{unit}") for unit in UNITS[segment]]
                segments["c_segment"][at] = sum(c for c, _ in units)
                sigma_segment[at] = math.sqrt(sum((c * rel) ** 2 for c, rel in units)) / sum(c for c, _ in units)
                switch = f"{bank}.{SWITCHES[segment]}"
                gds = values[f"{switch}.closed.gds"]
                if gds <= 0:
                    raise ValueError(f"from_netlist: {switch} has gds {gds}")
                segments["r_switch"][at] = 1 / gds
                segments["c_switch_closed"][at] = closed_switch_capacitance(switch_op(switch, "closed"))
                segments["c_switch_open"][at] = open_switch_capacitance(switch_op(switch, "open"))
                segments["c_switch_far"][at] = open_switch_capacitance(switch_op(switch, "open"), SWITCH_OPEN_FAR)
                segments["r_hold"][at] = resistance(f"{bank}.{HOLDS[segment]}")[0]
                segments["c_hold"][at] = end(f"{bank}.{HOLDS[segment]}")
    arrays["c_output"][:, :, ORDER - 1] += adc_load

    filt = Filter(**arrays, **segments, amplifier=amplifier, temperature=temperature_c + 273.15)
    return filt, Spread(**sigma, c_segment=sigma_segment)


def draw(filt, spread, count, seed):
    """count mismatch samples of filt with a fixed seed: every pin and unit draws on its own."""
    rng = np.random.default_rng(seed)
    changes = {}
    for name in ("r_forward", "c_forward", "r_cross", "c_cross", "g_loss", "g_back", "c_fixed", "c_segment"):
        nominal = getattr(filt, name)
        rel = getattr(spread, name)
        factor = 1 + rel * rng.standard_normal((count,) + nominal.shape)
        # a conductance moves against its resistor
        changes[name] = nominal / factor if name.startswith("g_") else nominal * factor
    for field in fields(filt):
        value = getattr(filt, field.name)
        if field.name not in changes and isinstance(value, np.ndarray):
            changes[field.name] = np.broadcast_to(value, (count,) + value.shape)
    return replace(filt, **changes)


def take(filt, start, stop):
    """Samples start to stop of a drawn Filter."""
    return replace(filt, **{name: value[start:stop] for name, value in filt.__dict__.items()
                            if isinstance(value, np.ndarray)})


def sample_figures(filt, range_name="wide"):
    """Trimmed code, image rejection, ripple and edges for each sample of a drawn Filter (leading axis)."""
    bit = trim.RANGES[range_name]["bit"]
    codes = list(trim.CODES)
    freq = np.linspace(*trim.sweep(range_name))
    sweep = response(filt, freq, bit, codes)
    image = image_db(filt, range_name, codes)
    rows = []
    for index in range(sweep.shape[0]):

        def evaluate(code, index=index):
            return trim.figures(range_name, freq, (sweep[index, code, :, 0], sweep[index, code, :, 1]))

        code, results = trim.search_codes(evaluate)
        low, high, ripple = results[code]
        rows.append((code, float(image[index, code]), ripple, low, high))
    return rows


def from_design(design, amplifier, temperature_c=27.0):
    """A Filter from a synthesis Design: equal channels and pins, the whole bank fixed, no switches."""

    def per_stage(values):
        return np.broadcast_to(np.asarray(values, dtype=float), (2, 2, ORDER)).copy()

    r_forward = [design.r_input - R_SOURCE] + [design.r_internal] * (ORDER - 1)
    g_loss = [1 / design.r_internal if stage in LOSS else 0.0 for stage in range(ORDER)]
    g_back = [1 / design.r_internal if stage in BACK else 0.0 for stage in range(ORDER)]
    zeros = np.zeros((2, 2, ORDER, len(SEGMENTS)))
    return Filter(r_forward=per_stage(r_forward), c_forward=per_stage(design.cp), r_cross=per_stage(design.r0),
                  c_cross=per_stage(design.ca), g_loss=per_stage(g_loss), g_back=per_stage(g_back),
                  c_fixed=per_stage(design.c_bank), c_segment=zeros, r_switch=zeros + 1.0, c_switch_open=zeros,
                  c_switch_closed=zeros, c_switch_far=zeros, r_hold=zeros + math.inf, c_hold=zeros,
                  c_node=per_stage(design.vg_cap),
                  c_output=per_stage(0.0), amplifier=amplifier, temperature=temperature_c + 273.15)


# Dual receiver

# fx_sum under the summer deck's instance, by path (a is path 1, b is path 2), summed channel and pin
SUMMER_PATH = "xsum"
SUMMER_SIDES = ("a", "b")
# Each held pin is one side of the switch across its pair (the P pin its drain) and the drain of its own tie
SUMMER_HOLDS = {"ip": ("xmhi", SWITCH_OPEN), "in": ("xmhi", SWITCH_OPEN_FAR),
                "qp": ("xmhq", SWITCH_OPEN), "qn": ("xmhq", SWITCH_OPEN_FAR)}
SUMMER_TIE = "xmt{name}"
SUMMER_RESISTOR = "xrp{side}{name}"
SUMMER_WIRE = "xcw{side}{name}"
SUMMER_OUTPUT_WIRE = "xcwo{name}"

# Drives of the dual figures: (antenna, sign of its frequency)
DUAL_DRIVES = ((1, +1), (1, -1), (2, -1), (2, +1))

# Antenna figures of the dual receiver, and the columns of its yield set
ANTENNA_FIGURES = ("gain1_db", "gain2_db", "image1_db", "image2_db", "crosstalk1_db", "crosstalk2_db")
DUAL_COLUMNS = ["sample", "code", *ANTENNA_FIGURES, "ripple_db", "edge_low_pct", "edge_high_pct"]


@dataclass
class Summer:
    """fx_sum by path, summed channel and pin, shape (..., 2, 2, 2).

    g_path is R_P as a conductance from the path's output to the summed pin, and c_path the capacitance
    to ground at the path's end (wiring, R_P's end and, on path 2, the open hold). c_sum, shape (..., 2, 2),
    loads each summed pin (the ADC pin, wiring and both R_P ends).
    """
    g_path: np.ndarray
    c_path: np.ndarray
    c_sum: np.ndarray


@dataclass
class Dual:
    """Two filters, each without the ADC load, and the summer that joins them.

    Path 2 takes antenna 2 with I and Q exchanged. With outputs_exchanged its I output drives the summed Q
    pins and its Q output the summed I pins, as foulex_dual wires them.
    """
    first: Filter
    second: Filter
    summer: Summer
    outputs_exchanged: bool = True


def summer_queries():
    """ngspice expressions for fx_sum's values, by name, for the summer deck (xsum, HOLD low)."""
    queries = {}
    for _, _, name in _pin_names():
        for side in SUMMER_SIDES:
            path = f"{SUMMER_PATH}.{SUMMER_RESISTOR.format(side=side, name=name)}"
            for key in ("r_dc", "l", "w", "a1", "p1"):
                queries[f"{path}.{key}"] = f"@n.{path}.nr1[{key}]"
            wire = f"{SUMMER_PATH}.{SUMMER_WIRE.format(side=side, name=name)}"
            queries[wire] = f"@c.{wire}.c1[capacitance]"
        wire = f"{SUMMER_PATH}.{SUMMER_OUTPUT_WIRE.format(name=name)}"
        queries[wire] = f"@c.{wire}.c1[capacitance]"
        for device, keys in _hold_sides(name):
            for key in keys:
                queries[f"{device}.open.{key}"] = f"@n.{device}.nsg13_lv_nmos[{key}]"
    return queries


def _hold_sides(name):
    """The open switches of fx_sum on one of path 2's pins, each with the keys of the side that faces it."""
    hold, keys = SUMMER_HOLDS[name]
    return ((f"{SUMMER_PATH}.{hold}", keys), (f"{SUMMER_PATH}.{SUMMER_TIE.format(name=name)}", SWITCH_OPEN))


def summer_from_netlist(values, adc_load=ADC_LOAD):
    """The Summer and R_P's relative sigma (shape (2, 2, 2)) from values by name (summer_queries)."""
    missing = [name for name in summer_queries() if name not in values]
    if missing:
        raise ValueError(f"summer_from_netlist: {len(missing)} values missing, first {missing[0]}")
    for name in summer_queries():
        if not math.isfinite(values[name]):
            raise ValueError(f"summer_from_netlist: {name} is {values[name]}")

    g_path, c_path, sigma = np.zeros((2, 2, 2)), np.zeros((2, 2, 2)), np.zeros((2, 2, 2))
    c_sum = np.full((2, 2), adc_load)
    for channel, pin, name in _pin_names():
        c_sum[channel, pin] += values[f"{SUMMER_PATH}.{SUMMER_OUTPUT_WIRE.format(name=name)}"]
        for side_index, side in enumerate(SUMMER_SIDES):
            path = f"{SUMMER_PATH}.{SUMMER_RESISTOR.format(side=side, name=name)}"
            resistance = values[f"{path}.r_dc"]
            if resistance <= 0:
                raise ValueError(f"summer_from_netlist: {path} has {resistance} ohm")
            end = rppd_end(values[f"{path}.a1"], values[f"{path}.p1"])
            where = (side_index, channel, pin)
            g_path[where] = 1 / resistance
            sigma[where] = rppd_sigma(values[f"{path}.l"], values[f"{path}.w"])
            c_path[where] = end + values[f"{SUMMER_PATH}.{SUMMER_WIRE.format(side=side, name=name)}"]
            c_sum[channel, pin] += end
        for device, keys in _hold_sides(name):
            c_path[1, channel, pin] += open_switch_capacitance({key: values[f"{device}.open.{key}"] for key in keys},
                                                               keys)
    return Summer(g_path=g_path, c_path=c_path, c_sum=c_sum), sigma


def _summed_channel(path, outputs_exchanged=True):
    """The summed channel that each of a path's own output channels drives."""
    return (1, 0) if path == 1 and outputs_exchanged else (0, 1)


def dual(filt, summer, second=None, outputs_exchanged=True):
    """A Dual from one filter without its ADC load (or two), with the summer's loads on each path's outputs."""
    paths = []
    for path, base in enumerate((filt, filt if second is None else second)):
        c_output = np.array(base.c_output, dtype=float)
        for channel, summed in enumerate(_summed_channel(path, outputs_exchanged)):
            c_output[..., channel, :, ORDER - 1] += summer.c_path[..., path, summed, :]
        paths.append(replace(base, c_output=c_output))
    return Dual(first=paths[0], second=paths[1], summer=summer, outputs_exchanged=outputs_exchanged)


def _path_ports(filt, freqs, range_bit, codes, sources, g_out):
    """Last-stage outputs of one path as y = a + B u, u being the far end of each channel's R_P.

    sources (D, 2) are the path's own I and Q input phasors for each drive, and g_out (..., 2) the R_P
    conductance on each own output channel. Returns a (..., K, F, D, 2) and B (..., K, F, 2, 2).
    """
    sources = np.asarray(sources, dtype=complex)
    drives = sources.shape[0]
    last = slice(2 * ORDER - 2, 2 * ORDER)
    if isinstance(filt.amplifier, Transconductance):
        load = np.zeros(np.shape(g_out)[:-1] + (2 * ORDER,))
        load[..., last] = g_out
        matrix, parts, branch = nodal(filt, freqs, range_bit, codes, load)
        own = parts["own"]
    else:
        # an ideal output is a voltage source that R_P cannot load
        matrix, branch = system(filt, freqs, range_bit, codes)

    # Source columns, then one column for each R_P's far end at 1 V
    columns = drives + (2 if isinstance(filt.amplifier, Transconductance) else 0)
    rhs = np.zeros(matrix.shape[:-1] + (columns,), dtype=complex)
    rhs[..., 0, :drives] = -branch["forward"][..., 0, 0, None] * sources[:, 0]
    rhs[..., 1, :drives] = -branch["forward"][..., 1, 0, None] * sources[:, 1]
    if not isinstance(filt.amplifier, Transconductance):
        solution = np.linalg.solve(matrix, rhs)
        a = np.swapaxes(solution[..., last, :], -1, -2)
        return a, np.zeros(a.shape[:-2] + (2, 2), dtype=complex)

    g = np.asarray(g_out)[..., None, None, :]
    for channel in range(2):
        row = 2 * ORDER - 2 + channel
        rhs[..., drives + channel] = -parts["from_output"][..., :, row] * (g[..., channel] / own[..., row])[..., None]
    solution = np.linalg.solve(matrix, rhs)
    outputs = (parts["to_output"][..., last, :] @ solution) / own[..., last, None]
    a = np.swapaxes(outputs[..., :drives], -1, -2)
    ports = outputs[..., drives:] + _diagonal(g / own[..., last])
    return a, ports


def summed(pair, freqs, range_bit=0, codes=(7,), drives=DUAL_DRIVES):
    """Differential summed I and Q, shape (..., K, F, D, 2), for each drive (antenna, sign) of 1 V per channel.

    An antenna's quadrature source drives I at 0 degrees and Q at -90 degrees for a positive sign. Path 2
    takes antenna 2's Q on its I inputs and its I on its Q inputs. The other antenna's inputs rest at the
    source resistance.
    """
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * np.pi * freqs
    system_matrix = 0
    rhs = 0
    for path, filt in enumerate((pair.first, pair.second)):
        sources = np.zeros((len(drives), 2), dtype=complex)
        for index, (antenna, sign) in enumerate(drives):
            if antenna == path + 1:
                source = np.array([1.0, -1j * sign])
                sources[index] = source[::-1] if path == 1 else source
        channels = _summed_channel(path, pair.outputs_exchanged)
        g_out = pair.summer.g_path[..., path, list(channels), :].mean(axis=-1)
        a, ports = _path_ports(filt, freqs, range_bit, codes, sources, g_out)

        # KCL at the summed pins: sum over paths of P^T G ((I - B) P S - a)
        permutation = np.zeros((2, 2))
        permutation[[0, 1], list(channels)] = 1
        g = g_out[..., None, None, :, None]
        system_matrix = system_matrix + permutation.T @ (g * (np.eye(2) - ports)) @ permutation
        rhs = rhs + permutation.T @ (g * np.swapaxes(a, -1, -2))
    load = s[:, None] * pair.summer.c_sum.mean(axis=-1)[..., None, :]
    system_matrix = system_matrix + _diagonal(load)[..., None, :, :, :]
    return np.swapaxes(np.linalg.solve(system_matrix, rhs), -1, -2)


def antenna_figures(outputs):
    """Gain, image and crosstalk of both antennas in dB from summed I and Q for DUAL_DRIVES, shape (..., 4, 2)."""
    outputs = np.asarray(outputs)
    if outputs.shape[-2:] != (len(DUAL_DRIVES), 2):
        raise ValueError(f"antenna_figures: outputs of shape {outputs.shape}, not (..., {len(DUAL_DRIVES)}, 2)")
    plus, minus = (np.abs(part) for part in measure.complex_parts(outputs[..., 0], outputs[..., 1]))
    one_up, one_down, two_down, two_up = (DUAL_DRIVES.index(drive) for drive in ((1, 1), (1, -1), (2, -1), (2, 1)))
    wanted_one, wanted_two = plus[..., one_up], minus[..., two_down]
    if np.any(wanted_one == 0) or np.any(wanted_two == 0):
        raise ValueError("antenna_figures: an antenna has no gain in its own band")

    # A matched receiver has no crosstalk at all, which reads minus infinity
    with np.errstate(divide="ignore"):
        figures = dict(gain1_db=20 * np.log10(wanted_one), gain2_db=20 * np.log10(wanted_two),
                       image1_db=20 * np.log10(wanted_one / minus[..., one_down]),
                       image2_db=20 * np.log10(wanted_two / plus[..., two_up]),
                       crosstalk1_db=20 * np.log10(minus[..., one_up] / wanted_one),
                       crosstalk2_db=20 * np.log10(plus[..., two_down] / wanted_two))
    figures["image_db"] = np.minimum(figures["image1_db"], figures["image2_db"])
    figures["crosstalk_db"] = np.maximum(figures["crosstalk1_db"], figures["crosstalk2_db"])
    return figures


def dual_figures(pair, range_name="wide", codes=(7,)):
    """Antenna figures at the range's centre (antenna_figures) for each code, each of shape (..., K)."""
    outputs = summed(pair, [CENTRE[range_name]], trim.RANGES[range_name]["bit"], codes)[..., 0, :, :]
    return antenna_figures(outputs)


class _Unswept(Exception):
    """A code that the trim search asks for and that has not been swept yet."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def _pick(obj, index):
    """Samples at index (an integer array) of a drawn Filter or Summer; np.newaxis makes a batch of one."""
    return replace(obj, **{name: value[index] for name, value in obj.__dict__.items() if isinstance(value, np.ndarray)})


def pick_dual(pair, index):
    """Samples at index of a drawn Dual."""
    return replace(pair, first=_pick(pair.first, index), second=_pick(pair.second, index),
                   summer=_pick(pair.summer, index))


def dual_sample_figures(pair, range_name="wide"):
    """Shared code and antenna figures for each sample of a drawn Dual (leading axis).

    The code is the trim rule's on antenna 1 at the summed pins. The search runs for every sample at once,
    sweeping each round only the codes that some sample asks for next, and a sample's code is the one
    that the search over all sixteen would take.
    """
    bit = trim.RANGES[range_name]["bit"]
    freq = np.linspace(*trim.sweep(range_name))
    count = pair.first.c_fixed.shape[0]
    results = [{} for _ in range(count)]
    chosen = np.full(count, -1)

    # Each round sweeps every asked-for code once, so sixteen rounds are enough
    for _ in range(len(trim.CODES) + 1):
        asked = {}
        for index in np.flatnonzero(chosen < 0):

            def evaluate(code, known=results[index]):
                if code not in known:
                    raise _Unswept(code)
                return known[code]

            try:
                chosen[index] = trim.search_codes(evaluate)[0]
            except _Unswept as missing:
                asked.setdefault(missing.code, []).append(index)
        if not asked:
            break
        for code, indices in asked.items():
            outputs = summed(pick_dual(pair, np.array(indices)), freq, bit, [code], [(1, +1)])[:, 0, :, 0, :]
            for index, out in zip(indices, outputs):
                results[index][code] = trim.figures(range_name, freq, (out[:, 0], out[:, 1]))
    else:
        raise RuntimeError("dual_sample_figures: the trim search did not end within sixteen rounds")

    # Figures of every sample at its own code
    figures = {name: np.zeros(count) for name in ("image_db", "crosstalk_db") + ANTENNA_FIGURES}
    for code in np.unique(chosen):
        indices = np.flatnonzero(chosen == code)
        at_code = dual_figures(pick_dual(pair, indices), range_name, [int(code)])
        for name in figures:
            figures[name][indices] = at_code[name][:, 0]
    return chosen, figures, [results[index][chosen[index]] for index in range(count)]


def draw_summer(summer, sigma, count, seed):
    """count mismatch samples of a Summer, every R_P on its own."""
    factor = 1 + sigma * np.random.default_rng(seed).standard_normal((count,) + summer.g_path.shape)
    return Summer(g_path=summer.g_path / factor, c_path=np.broadcast_to(summer.c_path, factor.shape),
                  c_sum=np.broadcast_to(summer.c_sum, (count,) + summer.c_sum.shape))


def draw_dual(pair, spread, sigma, count, seed):
    """count samples of a Dual: path 1 with seed, path 2 with seed + 1 and the summer with seed + 2.

    Path 1 of each sample is then the filter of the same sample in draw(filt, spread, count, seed).
    """
    return replace(pair, first=draw(pair.first, spread, count, seed), second=draw(pair.second, spread, count, seed + 1),
                   summer=draw_summer(pair.summer, sigma, count, seed + 2))
