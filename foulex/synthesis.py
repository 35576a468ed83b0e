"""Foulex filter synthesis"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize

# Filter targets
ORDER = 3
RIPPLE_DB = 0.6
F_CENTER = 13e6
F_RIPPLE = 8.3e6
F_LOW, F_HIGH = F_CENTER - F_RIPPLE, F_CENTER + F_RIPPLE
# Ripple bandwidth of the built prototype, widened by the narrowing that the amplifiers cause in place
WIDENING = 0.0125
GAIN = 2.0

# Impedance level
R_SOURCE = 1e3
R_INPUT_TOTAL = 2.5e3
R_INTERNAL = GAIN * 2 * R_INPUT_TOTAL

# Capacitor bank
CODE_0 = 0.76
LSB = 0.036
NARROW_FACTOR = 4
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18

# rppd at w = 1 um, typical corner: R = slope * l + ends
RPPD_WIDTH_UM = 1.0
RPPD_SLOPE = 256.9
RPPD_ENDS = 76.6

# Switches, NMOS at L = 0.2 um (see switch table)
SWITCH_LENGTH_UM = 0.2
PHASE_SPREAD_LIMIT = 2e-3
OFF_CAP_LIMIT = 0.05
R_HOLD = 200e3

OMEGA_T = 2 * math.pi * 300e6
# omega_a / omega_0 and C_p / C_a of the first fit (one-pole amplifier of 50 dB). A free refit at the
# in-place gain finds a flat optimum elsewhere, which the transistor-level filter does not share.
BRANCH = (0.831, 1.364)
CA_SCALE = 2.132
# Passband gain lost on transistors at tt (function bench), made up at the input resistor
GAIN_TRIM_DB = 0.44
# Codes at which the built filter's band was centred at tt before centring (wide, narrow), and the
# code at which the nominal C sits
TT_CENTRE_CODES = (6.15, 5.40)
CODE_NOMINAL = (1 - 0.76) / 0.036
DC_GAIN_DB = 60.0


def chebyshev_prototype(order=ORDER, ripple_db=RIPPLE_DB):
    """Element values g1..gn of the doubly terminated Chebyshev low-pass, unit terminations."""
    beta = math.log(1 / math.tanh(ripple_db / 17.37))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


@dataclass
class Design:
    """Per-pin element values of one channel; both channels are equal."""
    g: list
    c: list
    r0: list
    r_input: float = R_INPUT_TOTAL
    r_internal: float = R_INTERNAL
    c_bank: list = field(default_factory=list)
    ca: list = field(default_factory=lambda: [0.0] * ORDER)
    cp: list = field(default_factory=lambda: [0.0] * ORDER)
    omega_t: float = OMEGA_T
    widening: float = 0.0
    omega_a: float = 0.0
    shift: list = field(default_factory=lambda: [0.0] * ORDER)
    narrow_extra: list = field(default_factory=lambda: [0.0] * ORDER)
    vg_cap: list = field(default_factory=lambda: [0.0] * ORDER)


def ideal_design(widening=0.0):
    g = chebyshev_prototype()
    omega_p = 2 * math.pi * F_RIPPLE * (1 + widening)
    c = [gk / (omega_p * R_INTERNAL) for gk in g]
    r0 = [1 / (2 * math.pi * F_CENTER * ck) for ck in c]
    return Design(g=g, c=c, r0=r0, c_bank=list(c), widening=widening)


def branches(design):
    """Resistive branches into each integrator: (source, wiring sign, conductance)."""
    g_int = 1 / design.r_internal
    return [
        [("in", +1, None), (0, -1, g_int), (1, -1, g_int)],
        [(0, +1, g_int), (2, -1, g_int)],
        [(1, +1, g_int), (2, -1, g_int)],
    ]


def response(design, freqs, ideal=False, dc_gain_db=DC_GAIN_DB, sign=+1, narrow=False):
    """Differential I and Q outputs of the complex leapfrog for a quadrature source.

    The source is 1 V differential on I and -j (sign +1, positive frequency) or +j (sign -1)
    on Q, each pin through R_SOURCE. Straight wiring (P to INP) adds, crossed wiring subtracts.
    """
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    a0 = 10 ** (dc_gain_db / 20)
    r_chip = design.r_input - R_SOURCE
    out = np.zeros((len(omega), 2), dtype=complex)
    table = branches(design)
    for index, w in enumerate(omega):
        s = 1j * w
        source = {0: 1.0, 1: -1j * sign}
        # Unknowns: y (outputs) then e (virtual-ground differences), channel-major per integrator
        n = ORDER * 2
        matrix = np.zeros((2 * n, 2 * n), dtype=complex)
        rhs = np.zeros(2 * n, dtype=complex)

        def y_index(k, channel):
            return 2 * k + channel

        def e_index(k, channel):
            return n + 2 * k + channel

        for k in range(ORDER):
            for channel in (0, 1):
                row = y_index(k, channel)
                total = 0
                for src, wiring, conductance in table[k]:
                    if src == "in":
                        z_chip = r_chip / (1 + s * r_chip * design.cp[k])
                        admittance = 1 / (R_SOURCE + z_chip)
                        rhs[row] -= admittance * wiring * source[channel]
                    else:
                        admittance = conductance + (s * design.cp[k] if src == k - 1 else 0)
                        matrix[row, y_index(src, channel)] += admittance * wiring
                    total += admittance

                # Cross branch: Q output crossed into I, I output straight into Q
                cross = 1 / design.r0[k] + s * design.ca[k]
                twin = 1 - channel
                matrix[row, y_index(k, twin)] += cross * (-1 if channel == 0 else +1)
                total += cross

                # Integrating capacitor from the virtual ground to the crossed output
                cap = design.c_bank[k]
                if narrow:
                    cap = NARROW_FACTOR * cap + design.narrow_extra[k]
                matrix[row, y_index(k, channel)] -= s * cap
                matrix[row, e_index(k, channel)] -= total + s * (cap + design.vg_cap[k])

                # Amplifier: e = y / A, or e = 0 when ideal
                amp_row = e_index(k, channel)
                if ideal:
                    matrix[amp_row, e_index(k, channel)] = 1
                else:
                    gain = a0 / (1 + s * a0 / design.omega_t)
                    matrix[amp_row, e_index(k, channel)] = gain
                    matrix[amp_row, y_index(k, channel)] = -1
        solution = np.linalg.solve(matrix, rhs)
        out[index] = solution[y_index(ORDER - 1, 0)], solution[y_index(ORDER - 1, 1)]
    return out


def figures(design, ideal=False, points=201, narrow=False, dc_gain_db=DC_GAIN_DB):
    """Gain at +-13 MHz, ripple over the passband and the ripple-level edges."""
    scale = 1 / NARROW_FACTOR if narrow else 1

    def gain(freqs, sign=+1):
        return response(design, np.asarray(freqs) * scale, ideal, dc_gain_db=dc_gain_db, sign=sign,
                        narrow=narrow)[:, 0]

    band = np.linspace(F_LOW, F_HIGH, points)
    gain_band = 20 * np.log10(np.abs(gain(band)))
    plus = abs(gain([F_CENTER])[0])
    minus = abs(gain([F_CENTER], sign=-1)[0])

    wide = np.linspace(0.5e6, 35e6, 3451)
    gain_wide = 20 * np.log10(np.abs(gain(wide)))
    peak = gain_wide.max()
    inside = np.nonzero(gain_wide >= peak - RIPPLE_DB - 1e-9)[0]
    return dict(
        gain_plus_db=20 * math.log10(plus),
        gain_minus_db=20 * math.log10(minus),
        image_db=20 * math.log10(plus / minus),
        ripple_db=gain_band.max() - gain_band.min(),
        edge_low=wide[inside[0]] * scale,
        edge_high=wide[inside[-1]] * scale,
    )


def amplifier_shift(design, omega_t):
    """Capacitance that a one-pole amplifier adds at each virtual ground, G_total / omega_t."""
    shift = []
    for k, table in enumerate(branches(design)):
        total = 1 / design.r0[k]
        for src, _, conductance in table:
            total += 1 / design.r_input if src == "in" else conductance
        shift.append(total / omega_t)
    return shift


def apply_branch(design, fa, ratio):
    design.omega_a = fa * 2 * math.pi * F_CENTER
    design.ca = [(c + vg) * design.omega_a / design.omega_t for c, vg in zip(design.c, design.vg_cap)]
    design.cp = [ratio * ca for ca in design.ca]

    # Stage 1 has the bench source in series with its on-chip resistor, so C_p is scaled up
    # to give the same lead on the whole input resistance
    design.cp[0] *= (design.r_input / (design.r_input - R_SOURCE)) ** 2


def compensate(design, omega_t, iterations=300, vg_cap=None, branch=None):
    """Bank values with the amplifiers in place and the C_a, C_p branch, for one omega_t.

    The bank value starts at C - G_total / omega_t. C_a = C omega_a / omega_t cancels the
    excess phase at omega_a and C_p = ratio C_a lifts the droop. A bounded Nelder-Mead run
    then trims omega_a, the ratio and a common bank scale to the ideal response. Given
    branch = (omega_a / omega_0, ratio), only the bank scale is trimmed.
    """
    design.omega_t = omega_t
    design.vg_cap = list(vg_cap or [0.0] * ORDER)
    design.shift = amplifier_shift(design, omega_t)
    base = [c - d for c, d in zip(design.c, design.shift)]
    reference = 20 * np.log10(np.abs(response(ideal_design(design.widening), BAND_CHECK, ideal=True)[:, 0]))

    def error(x):
        fa, ratio, scale = x
        design.c_bank = [c * scale for c in base]
        apply_branch(design, fa, ratio)
        gain = 20 * np.log10(np.abs(response(design, BAND_CHECK)[:, 0]))
        return float(np.max(np.abs(gain - reference)))

    if branch:
        result = minimize(lambda x: error([*branch, x[0]]), [1.0], method="Nelder-Mead",
                          options=dict(maxiter=iterations, xatol=1e-5, fatol=1e-5))
        x = [*branch, result.x[0]]
    else:
        x = minimize(error, [1.0, 0.3, 1.0], method="Nelder-Mead",
                     options=dict(maxiter=iterations, xatol=1e-4, fatol=1e-4)).x
    return error(x), x


BAND_CHECK = np.linspace(F_LOW, F_HIGH, 41)
NARROWING_GAINS = (46, 50, 55, 60, 70, 120)
NARROWING_OMEGA_T = (0.9, 0.95, 1.05, 1.1)


def rppd_length_um(resistance, width_um=RPPD_WIDTH_UM):
    return (resistance - RPPD_ENDS) / (RPPD_SLOPE / width_um)


def mim_side_um(capacitance):
    """Side of a square cap_cmim, counting its edge term."""
    area_f = MIM_AREA
    edge = 4 * MIM_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * area_f * capacitance)) / (2 * area_f)


# Switch on-resistance spread over the five corners at W = 10 um, L = 0.2 um, V_GS = 2 VDD/3
# and V_S = VDD/3 (ngspice op: 283 ohm at ss_hot, 103 ohm at ff_cold)
SWITCH_RON_SPREAD_OHM_UM = (283 - 103) * 10
# Open switch at the virtual ground, ss_hot, from an ngspice AC run of W = 10 um
SWITCH_OFF_CAP_PER_UM = 0.91e-15


def switch_sizes(c_nominal):
    """Switch widths per bank so each segment's phase spread and off capacitance hold."""
    omega_wide = 2 * math.pi * F_HIGH
    omega_narrow = omega_wide / NARROW_FACTOR
    segments = []
    for bit in range(4):
        seg = LSB * 2 ** bit * c_nominal
        total = (CODE_0 + LSB * 2 ** bit) * c_nominal
        segments.append((f"TW{bit}", omega_wide, seg, total))
    for bit in range(4):
        seg = 3 * LSB * 2 ** bit * c_nominal
        total = NARROW_FACTOR * (CODE_0 + LSB * 2 ** bit) * c_nominal
        segments.append((f"TN{bit}", omega_narrow, seg, total))
    segments.append(("FN", omega_narrow, 3 * CODE_0 * c_nominal, NARROW_FACTOR * CODE_0 * c_nominal))

    rows = []
    for name, omega, seg, total in segments:
        width = omega * SWITCH_RON_SPREAD_OHM_UM * seg ** 2 / total / PHASE_SPREAD_LIMIT
        rows.append((name, seg, total, width))
    return rows


def switch_widths_per_pf():
    """Binary switch unit and FN width, in um per pF of nominal C."""
    rows = {name: width for name, _, _, width in switch_sizes(1e-12)}
    unit = max(max(rows[f"TW{bit}"], rows[f"TN{bit}"]) / 2 ** bit for bit in range(4))
    unit = math.ceil(unit * 20) / 20
    fn = math.ceil(rows["FN"] * 2) / 2
    return unit, fn


def switch_check(c_nominal, unit, fn):
    """Phase spread and open-switch capacitance of every segment at its built width."""
    checks = []
    for name, seg, total, needed in switch_sizes(c_nominal):
        if name == "FN":
            width = fn * c_nominal * 1e12
        else:
            width = unit * 2 ** int(name[-1]) * c_nominal * 1e12
        spread = PHASE_SPREAD_LIMIT * needed / width
        checks.append((name, width, spread, width * SWITCH_OFF_CAP_PER_UM / c_nominal))
    return checks


def built(design, ca_scale=CA_SCALE, gain_trim_db=GAIN_TRIM_DB, centre=TT_CENTRE_CODES):
    """Slice instance values of the built filter, one dict per integrator.

    The bank and the narrow extra are moved so that the band centres at the
    nominal code at tt, in each range. The narrow total of every slice keeps the
    value it had at the narrow range's centring code. The input resistor is
    trimmed for the passband gain and the C_p of stage 1 keeps its lead
    r_chip^2 C_p / R_in.
    """
    r_chip = design.r_input - R_SOURCE
    r_input_built = design.r_input / 10 ** (gain_trim_db / 20)
    r_chip_built = r_input_built - R_SOURCE
    lead = r_chip ** 2 * design.cp[0] / design.r_input
    values = []
    for k in range(ORDER):
        c_built = design.c_bank[k] * (1 - LSB * (CODE_NOMINAL - centre[0]))
        narrow_total = NARROW_FACTOR * (CODE_0 + LSB * centre[1]) * design.c_bank[k] + design.narrow_extra[k]
        values.append(dict(
            c=c_built,
            cextra=narrow_total - NARROW_FACTOR * c_built,
            r_forward=r_chip_built if k == 0 else design.r_internal,
            r0=design.r0[k],
            ca=design.ca[k] * ca_scale,
            cp=lead * r_input_built / r_chip_built ** 2 if k == 0 else design.cp[k],
        ))
    return values


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def pf(value):
    return f"{value * 1e12:.3f}"


def ff(value):
    return f"{value * 1e15:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesize the Foulex complex leapfrog.")
    parser.add_argument("--omega-t-mhz", type=float, default=OMEGA_T / (2 * math.pi * 1e6),
                        help="amplifier unity-gain frequency omega_t / 2 pi, in MHz")
    parser.add_argument("--dc-gain-db", type=float, default=DC_GAIN_DB)
    parser.add_argument("--widening", type=float, default=WIDENING,
                        help="relative widening of the built prototype's ripple bandwidth")
    parser.add_argument("--ca-scale", type=float, default=CA_SCALE,
                        help="factor on the model's C_a that the transistor-level filter needs")
    parser.add_argument("--vg-cap-ff", type=float, nargs=ORDER, default=[0.0] * ORDER,
                        help="capacitance from each virtual-ground pin to ground, per integrator, in fF")
    args = parser.parse_args(argv)
    omega_t = 2 * math.pi * args.omega_t_mhz * 1e6

    def log(text):
        print(text, file=sys.stderr, flush=True)

    log("prototype and ideal response")
    ideal = figures(ideal_design(), ideal=True)
    ideal_narrow = figures(ideal_design(), ideal=True, narrow=True)
    vg_cap = [c * 1e-15 for c in args.vg_cap_ff]

    # Widen the prototype and fit the bank scale with the branch held
    log(f"compensating for omega_t = 2 pi {args.omega_t_mhz:g} MHz, widened by {100 * args.widening:g} %")
    design = ideal_design(args.widening)
    error, (fa, ratio, scale) = compensate(design, omega_t, vg_cap=vg_cap, branch=BRANCH)
    log("free fit of the branch, for comparison")
    free_error, (free_fa, free_ratio, _) = compensate(ideal_design(args.widening), omega_t, vg_cap=vg_cap)
    design.narrow_extra = [3 * shift for shift in design.shift]
    log("one-pole checks")
    compensated = figures(design)
    narrow = figures(design, narrow=True)
    no_branch = Design(g=design.g, c=design.c, r0=design.r0, c_bank=design.c_bank, omega_t=omega_t,
                       shift=design.shift, narrow_extra=design.narrow_extra, vg_cap=design.vg_cap)
    uncompensated = figures(no_branch)
    plain_narrow = Design(**{**design.__dict__, "narrow_extra": [0.0] * ORDER})
    narrow_plain = figures(plain_narrow, narrow=True)

    log("omega_t sensitivity")
    sensitivity = []
    for factor in (0.9, 1.1):
        trial = Design(**{**design.__dict__, "omega_t": omega_t * factor})
        sensitivity.append((factor, figures(trial)))

    log("band narrowing")
    narrowing = [("DC gain", f"{gain:g} dB", figures(design, dc_gain_db=gain)) for gain in NARROWING_GAINS]
    narrowing += [("omega_t", f"x {factor:g}", figures(Design(**{**design.__dict__, "omega_t": omega_t * factor})))
                  for factor in NARROWING_OMEGA_T]

    log("as-built branch")
    built = Design(**{**design.__dict__, "ca": [ca * args.ca_scale for ca in design.ca]})
    sensitivity.append((None, figures(built)))

    log("switch sizes")
    unit, fn = switch_widths_per_pf()
    print(render(design, dict(ideal=ideal, ideal_narrow=ideal_narrow, compensated=compensated,
                              narrow=narrow, uncompensated=uncompensated, narrow_plain=narrow_plain),
                 sensitivity, omega_t, args.dc_gain_db, error, fa, ratio, scale, unit, fn, args.ca_scale,
                 narrowing))
    log("done")


def render(design, results, sensitivity, omega_t, dc_gain_db, error, fa, ratio, scale, unit, fn, ca_scale,
           narrowing):
    out = []
    add = out.append
    r_chip = design.r_input - R_SOURCE
    add("# Filter synthesis")
    add("")
    add("This page is generated by `python3 -m foulex.synthesis > doc/synthesis.md` "
        "(foulex/synthesis.py). Edit the script, not this page.")
    add("")
    add("## Prototype")
    add("")
    add(f"The prototype is a doubly terminated Chebyshev low-pass of order {ORDER} with {RIPPLE_DB} dB ripple "
        f"and equal terminations. Its ripple bandwidth of {F_RIPPLE / 1e6:g} MHz is shifted to "
        f"{F_CENTER / 1e6:g} MHz, so the passband spans {F_LOW / 1e6:g} to {F_HIGH / 1e6:g} MHz.")
    add("")
    add(table(["Element", "g"], [(f"g{k + 1}", f"{g:.4f}") for k, g in enumerate(design.g)]))
    add("")
    add("## Leapfrog")
    add("")
    add("Each channel has three active-RC integrators: I1 (lossy, input), I2 (lossless) and I3 "
        "(lossy, output). In differential form every sign is a choice of wiring. A branch into INP from "
        "the P side of its source adds, a crossed branch subtracts, and the integrating capacitor joins "
        "INP to OUTN. With y_k the differential output of integrator k, each channel solves")
    add("")
    add("```")
    add("s C1 y1 = vin / R_in - y1 / R - y2 / R")
    add("s C2 y2 = y1 / R - y3 / R")
    add("s C3 y3 = y2 / R - y3 / R")
    add("```")
    add("")
    add("with C_k = g_k / (2 pi 8.3 MHz R). R_in is a quarter of R, which sets the passband gain to "
        "6 dB against the -6 dB of the terminated prototype.")
    add("")
    add("Every integrator is joined to its twin through R0_k = 1 / (2 pi 13 MHz C_k). The Q output enters "
        "the I integrator crossed and the I output enters the Q integrator straight. For the complex "
        "signal y = y_I + j y_Q this turns s C into (s - j omega_0) C, so the passband moves to +13 MHz, "
        "where Q lags I by 90 degrees.")
    add("")
    add(table(["Element", "Per pin", "Built as"], [
        ("R_in, total input resistance", f"{design.r_input / 1e3:.3f} kOhm", "1 kOhm bench source and the on-chip resistor"),
        ("R_in, on chip", f"{r_chip / 1e3:.3f} kOhm", f"rppd w = 1 um, l = {rppd_length_um(r_chip):.2f} um"),
        ("R, internal", f"{design.r_internal / 1e3:.3f} kOhm", f"rppd w = 1 um, l = {rppd_length_um(design.r_internal):.2f} um"),
    ] + [(f"R0_{k + 1}", f"{design.r0[k] / 1e3:.3f} kOhm", f"rppd w = 1 um, l = {rppd_length_um(design.r0[k]):.2f} um")
         for k in range(ORDER)]))
    add("")
    add(f"The rppd lengths use R = {RPPD_SLOPE} ohm/um l + {RPPD_ENDS} ohm at w = 1 um, a fit to typical-corner "
        "ngspice runs of the kit's rppd at 1.5 and 10 kOhm.")
    add("")
    add("## Amplifiers in place")
    add("")
    add(f"The amplifier is taken as a one-pole gain with omega_t = 2 pi {omega_t / (2 * math.pi * 1e6):g} MHz "
        f"and {dc_gain_db:g} dB of DC gain. Finite omega_t adds G_total / omega_t of capacitance at each "
        "virtual ground, where G_total is the sum of the branch conductances. The nominal bank value, "
        "which CODE 0 and CODE 15 scale by 0.76 and 1.30, is the ideal C_k less that shift. The "
        "narrow-range copy of the fixed part carries three times the shift as well, because the "
        "amplifier's share is not multiplied by four and the narrow band would otherwise sit high.")
    add("")
    add("The cross-coupled compensation branch follows A Receiver Architecture for Dual-Antenna Systems, "
        "Section IV-B. C_a is placed beside each R0 and C_p across each forward input resistor. "
        "Finite omega_t leaves a real term omega (C_a - omega C / omega_t) in each complex integrator, "
        "so C_a = C_k omega_a / omega_t cancels the excess phase at omega_a. C_p lifts the droop that "
        "remains below omega_a. The script trims omega_a, C_p / C_a and a common bank scale to the ideal "
        f"response with a bounded Nelder-Mead search. The result is omega_a = {fa:.3f} x 2 pi 13 MHz, "
        f"C_p / C_a = {ratio:.3f} and a bank scale of {scale:.4f}, with at most {error:.3f} dB of deviation "
        "from the ideal response over the passband. Stage 1 sees the 1 kOhm bench source in series with "
        "its on-chip input resistor, so its C_p is enlarged by (2.5 / 1.5) squared to give the same lead.")
    add("")
    add(table(["Integrator", "C_k ideal (pF)", "Shift (pF)", "Nominal bank C (pF)", "Narrow extra (pF)",
               "C_a (fF)", "C_a side (um)", "C_p (fF)", "C_p side (um)"],
              [(f"I{k + 1}", pf(design.c[k]), pf(design.shift[k]), pf(design.c_bank[k]),
                pf(design.narrow_extra[k]), ff(design.ca[k]), f"{mim_side_um(design.ca[k]):.2f}",
                ff(design.cp[k]), f"{mim_side_um(design.cp[k]):.2f}") for k in range(ORDER)]))
    add("")
    add(f"The filter built from these values with the transistor amplifier at tt peaked near the upper "
        f"edge. The one-pole model leaves out the capacitance at each virtual ground (the input pair's "
        f"gate, the open switches), which adds to the excess phase that C_a must cancel. A sweep of C_a on "
        f"the transistor-level filter at the five corners (`make ca-sweep`, with the banks as schematics) set "
        f"C_a to 2.05 times the one-pole value, with C_p as modelled. The drawn banks add about 50 fF of wiring "
        f"to each virtual ground, and C_a is now {ca_scale:g} times the one-pole value, 4 % more, which brought "
        f"the slow corners' wide-range edges back (doc/design_notes.md, Filter). Less C_a leaves the slow "
        f"corners undercompensated, and more costs image rejection.")
    add("")
    r_chip_built = built(design, ca_scale)[0]["r_forward"]
    add(f"The built filter then centred its band at codes {TT_CENTRE_CODES[0]:g} (wide) and "
        f"{TT_CENTRE_CODES[1]:g} (narrow) at tt, against {CODE_NOMINAL:.2f} for the nominal C. The bank is "
        f"scaled so that the wide range centres there, and the narrow extra is reduced so that each "
        f"slice's narrow total at the nominal code equals its old total at the narrow centring code. "
        f"Its passband gain at tt was {GAIN_TRIM_DB:g} dB below 6 dB, so the on-chip input resistor is "
        f"{r_chip_built:.0f} ohm instead of {r_chip:.0f} ohm, and the C_p of xs1 keeps the same lead "
        f"r_chip^2 C_p / R_in. The slice instances take these values:")
    add("")
    rows = []
    for k, value in enumerate(built(design, ca_scale)):
        rows.append((f"xs{k + 1}", f"{value['c'] * 1e12:.3f}p", f"{value['cextra'] * 1e12:.3f}p",
                     f"{rppd_length_um(value['r_forward']):.2f}u", f"{rppd_length_um(value['r0']):.2f}u",
                     f"{value['ca'] * 1e15:.1f}f", f"{value['cp'] * 1e15:.1f}f"))
    add(table(["Instance", "c", "cextra", "lfwd", "l0", "ca", "cp"], rows))
    add("")
    add("## Capacitor bank")
    add("")
    add(f"The wide range has a fixed part of {CODE_0} C and four binary bits of {LSB} C, {2 * LSB} C, "
        f"{4 * LSB} C and {8 * LSB} C. The narrow range adds three times the fixed part (FN) and three "
        "times each bit (TN), so CODE 0 gives 0.76 and CODE 15 gives 1.30 of the nominal C in both ranges. "
        "Each bit is built from separate unit capacitors of one LSB so that they mismatch independently.")
    add("")
    add(f"NMOS switches of L = {SWITCH_LENGTH_UM} um sit at the virtual-ground side with V_GS = 2 VDD/3. "
        "Their on-resistance spread over the five corners is "
        f"{SWITCH_RON_SPREAD_OHM_UM:.0f} ohm um (283 ohm at ss_hot, 103 ohm at ff_cold for W = 10 um). "
        "A conducting segment adds a phase lead of omega R_on C_seg^2 / C_total, and the spread of that "
        f"lead must stay below {PHASE_SPREAD_LIMIT * 1e3:g} mrad at each range's upper edge. C_total is taken "
        "at the smallest code that turns the segment on. The bit switches are binary, "
        f"{unit:.2f} um per pF of nominal C for the LSB, and TN bits use the width of the TW bits. "
        f"FN is {fn:.1f} um per pF. An open switch puts {SWITCH_OFF_CAP_PER_UM * 1e15:.2f} fF per um on the "
        f"virtual ground, which must stay below {OFF_CAP_LIMIT * 100:g} % of the nominal C per switch. "
        f"Each switch node is held at VCM by a {R_HOLD / 1e3:g} kOhm rppd when open.")
    add("")
    rows = []
    for name, width, spread, off in switch_check(1e-12, unit, fn):
        rows.append((name, f"{width:.2f}", f"{spread * 1e3:.2f}", f"{off * 100:.2f}"))
    add(table(["Segment", "W per pF of C (um)", "Phase spread (mrad)", "Open-switch C (% of C)"], rows))
    add("")
    add("## Band narrowing")
    add("")
    add("Two amplifier errors narrow the band, so that no code centres both edges. Finite DC gain leaves a "
        "loss of G_total / A0 at each virtual ground, which lowers the Q of every complex pole. An omega_t "
        "below the one that C_a was sized for leaves excess phase uncancelled and tilts the passband. The "
        "trim scales the whole band and cannot mend either. The rows below change one of them at a time in "
        "the model of the built prototype, every other value held. The spread is the lower edge's error less "
        "the upper edge's, in percent of each nominal edge, so a narrow band reads positive.")
    add("")
    rows = []
    for kind, value, f in narrowing:
        low = 100 * (f["edge_low"] / F_LOW - 1)
        high = 100 * (f["edge_high"] / F_HIGH - 1)
        rows.append((kind, value, f"{low:+.2f}", f"{high:+.2f}", f"{low - high:+.2f}", f"{f['ripple_db']:.2f}"))
    add(table(["Varied", "Value", "Lower edge (%)", "Upper edge (%)", "Spread (%)", "Ripple (dB)"], rows))
    add("")
    add(f"The DC gain rows hold omega_t at 2 pi {omega_t / (2 * math.pi * 1e6):g} MHz, and the omega_t rows "
        f"hold the DC gain at {dc_gain_db:g} dB.")
    add("")
    add("## Check")
    add("")
    add("The nodal model solves the complex leapfrog for a quadrature source of 1 V differential per "
        "channel through 1 kOhm per pin, Q at -90 degrees for a positive frequency. Ripple is taken over "
        "201 points of the nominal passband, and an edge is the outermost frequency at which the gain "
        "is within the design ripple of its maximum.")
    add("")
    rows = []
    names = [("ideal", "Ideal integrators, wide"), ("ideal_narrow", "Ideal integrators, narrow"),
             ("compensated", "One-pole amplifiers with C_a and C_p, wide"),
             ("narrow", "One-pole amplifiers with C_a and C_p, narrow"),
             ("narrow_plain", "Same, narrow, without the narrow extra"),
             ("uncompensated", "One-pole amplifiers without C_a and C_p, wide")]
    for key, label in names:
        f = results[key]
        rows.append((label, f"{f['gain_plus_db']:.2f}", f"{f['gain_minus_db']:.2f}", f"{f['image_db']:.2f}",
                     f"{f['ripple_db']:.2f}", f"{f['edge_low'] / 1e6:.3f}", f"{f['edge_high'] / 1e6:.3f}"))
    for factor, f in sensitivity:
        label = (f"With C_a and C_p, omega_t x {factor:g}, wide" if factor else
                 f"As built, C_a x {ca_scale:g}, wide")
        rows.append((label, f"{f['gain_plus_db']:.2f}",
                     f"{f['gain_minus_db']:.2f}", f"{f['image_db']:.2f}", f"{f['ripple_db']:.2f}",
                     f"{f['edge_low'] / 1e6:.3f}", f"{f['edge_high'] / 1e6:.3f}"))
    add(table(["Case", "Gain +13 MHz (dB)", "Gain -13 MHz (dB)", "Image rejection (dB)", "Ripple (dB)",
               "Lower edge (MHz)", "Upper edge (MHz)"], rows))
    add("")
    add("Narrow-range rows are evaluated over 1.175 to 5.325 MHz at +-3.25 MHz. Every row uses the nominal "
        "bank value, before any code is chosen.")
    add("")
    return "\n".join(out)


if __name__ == "__main__":
    main()
