#!/usr/bin/env python3
"""Dual receiver benches"""

import csv
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modes  # noqa: E402
from filter import noise_contributions  # noqa: E402
from foulex import measure, trim  # noqa: E402

OUTPUTS = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
PATH1_OUTPUTS = ["v(xdut.aip)", "v(xdut.ain)", "v(xdut.aqp)", "v(xdut.aqn)"]
FIXTURE = ROOT / "benches/fixture_dual.sp"
CENTRE = 13e6

# AC sources of each antenna and the parameters that follow them
SOURCES = {1: ("vip1", "vin1", "vqp1", "vqn1"), 2: ("vbip", "vbin", "vbqp", "vbqn")}
PARAMS = {1: ("ain", "side"), 2: ("ain2", "side2")}
WANTED_SIDE = {1: 1, 2: -1}

# Two-tone gain run: antenna 1 at +13 MHz and antenna 2 at -13 MHz with another amplitude, differential peak
GAIN_AMPLITUDES = {1: 0.10, 2: 0.06}
GAIN_STOP = 1.5e-6
GAIN_PERIODS = 10

# Signed-frequency sweep of both antennas at tt for the datasheet, same-frequency parts at the summed pins
PLOT_SWEEP = (0.5e6, 40e6, 80)

# Mode run: DUAL low, high at 1.5 us and low again at 7.5 us, 6 us a segment for the 5 us row and its
# 1 us final window. Antenna 1 carries the mode bench's 5 MHz tone.
DUAL_RISE = 1.5e-6
DUAL_FALL = 7.5e-6
MODES_STOP = 13.5e-6
MODES_TRANSIENT = f"tran 1n {MODES_STOP:g} 0 4n"
CONTROL = ("en1", "en2", "hold")
EXPECTED = {"dual": (1, 1, 0), "single": (1, 0, 1)}


def deck_lines(title, fixture, sparse=False, extra=()):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        *([trim.SPARSE] if sparse else []),
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {ROOT / 'build/spice/fx_pair.sp'}",
        f".include {ROOT / 'spice/fx_slice.sp'}",
        f".include {ROOT / 'spice/foulex.sp'}",
        f".include {ROOT / 'spice/fx_sum.sp'}",
        f".include {ROOT / 'spice/foulex_dual.sp'}",
        *extra,
        fixture,
    ]


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def drive(session, antenna, sign):
    """Drive one antenna alone at the given sign of frequency.

    The AC sources are altered in place, because a reset of the dual circuit
    costs as much as a trim sweep. Their parameters follow, so that a later
    reset keeps the drive.
    """
    commands = []
    for number in (1, 2):
        level = 1 if number == antenna else 0
        side = sign if number == antenna else session.params[PARAMS[number][1]]
        phases = (0, 180, -90 * side, 180 - 90 * side)
        for source, phase in zip(SOURCES[number], phases):
            commands += [f"alter @{source}[acmag] = {level / 2:g}", f"alter @{source}[acphase] = {phase:g}"]
        values = dict(zip(PARAMS[number], (level, side)))
        commands += [f"alterparam {name}={value}" for name, value in values.items()]
        session.params.update(values)
    session.command("\n".join(commands))


def phasors(session, antenna, sign, frequency, name, vectors=OUTPUTS):
    drive(session, antenna, sign)
    _, values = session.ac(frequency, frequency, 1, vectors, name)
    out_i, out_q = trim.differential(values)
    return out_i[0], out_q[0]


def response_table(session, antenna, sign, name):
    """Same-frequency gain in dB of one antenna over the plot sweep at one sign of frequency."""
    drive(session, antenna, sign)
    freq, values = session.ac(*PLOT_SWEEP, OUTPUTS, name)
    positive, negative = measure.complex_parts(*trim.differential(values))
    return freq, 20 * np.log10(np.abs(positive if sign > 0 else negative))


def write_plot_sweeps(session, code):
    """Both antennas at both signs of frequency, for the datasheet's plot."""
    columns = {}
    for antenna in (1, 2):
        for sign in (1, -1):
            freq, columns[(antenna, sign)] = response_table(session, antenna, sign, f"plot_{antenna}_{sign:+d}")
    lines = [f"# summed pins, code {code}, same-frequency gain for a 1 V quadrature source on one antenna",
             "# frequency_hz antenna1_pos_db antenna1_neg_db antenna2_pos_db antenna2_neg_db"]
    for index, frequency in enumerate(freq):
        values = [columns[key][index] for key in ((1, 1), (1, -1), (2, 1), (2, -1))]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value:.4f}" for value in values))
    (session.folder / "response_dual.txt").write_text("\n".join(lines) + "\n")
    print(f"dual: wrote response_dual.txt, {len(freq)} points a column", flush=True)


def open_session(folder, run, lines, **params):
    settings = dict(rng=0, dual=1, ain=1, ain2=0, side=1, side2=-1, **trim.code_bits(trim.START_CODE))
    settings.update(params)
    return trim.SettledSession(folder, "dual", lines, settings, run)


def ac_bench(session):
    """Path 1 trimmed at the summed pins, path 2 at the same code, then image and crosstalk of both antennas."""
    code, results = trim.search(session, "wide")
    first = results[code]

    say("code", code)

    # path 2 at path 1's code, antenna 2 at negative frequencies, at the corners where their rows are held
    if not os.environ.get("SIGNOFF_SEED"):
        drive(session, 2, -1)
        freq, values = session.ac(*trim.sweep("wide"), OUTPUTS, "path2_sweep")
        second = trim.figures("wide", freq, trim.differential(values))
        for path, (low, high, ripple) in ((1, first), (2, second)):
            print(f"dual: path {path} at code {code}: edges {low:+.2f} % {high:+.2f} %, ripple {ripple:.3f} dB",
                  flush=True)
            say(f"ripple{path}_db", ripple)
            say(f"edge_low{path}_pct", low)
            say(f"edge_high{path}_pct", high)
        say("ripple_db", max(first[2], second[2]))
        say("edge_low_pct", max(first[0], second[0], key=abs))
        say("edge_high_pct", max(first[1], second[1], key=abs))

    # image and crosstalk, in an order that needs the fewest resets
    runs = {}
    for antenna, sign in ((2, -1), (2, 1), (1, -1), (1, 1)):
        runs[(antenna, sign)] = phasors(session, antenna, sign, CENTRE, f"image_{antenna}_{sign:+d}")
    images, crosstalks = [], []
    for antenna in (1, 2):
        side = WANTED_SIDE[antenna]
        wanted, image = runs[(antenna, side)], runs[(antenna, -side)]
        images.append(measure.antenna_image_db(*wanted, *image, side))
        positive, negative = measure.complex_parts(*wanted)
        own = positive if side > 0 else negative
        print(f"dual: antenna {antenna} at {side * 13:+d} MHz: gain {20 * math.log10(abs(own)):+.3f} dB, "
              f"image {images[-1]:.2f} dB", flush=True)
        say(f"irr{antenna}_db", images[-1])
        # Crosstalk needs a mismatch between I and Q, so only a mismatch sample has a figure
        if os.environ.get("SIGNOFF_SEED"):
            crosstalks.append(measure.crosstalk_db(*wanted, side))
            say(f"crosstalk{antenna}_db", crosstalks[-1])
    say("irr_db", min(images))
    if crosstalks:
        say("crosstalk_db", max(crosstalks))



def noise_run(folder, run, nodeset, params):
    """Antenna 1's input-referred density at +13 MHz through the quadrature combiner, both paths on.

    ngspice runs no noise analysis under KLU, so this is a second session on
    Sparse 1.3 that starts from the trimmed session's state and code.
    """
    fixture = FIXTURE.read_text() + "xcombiner outip outin outqp outqn combined combiner\n"
    lines = deck_lines("Foulex dual receiver noise bench", fixture, True, [f".include {ROOT / 'benches/combiner.sp'}"])
    session = trim.SettledSession(folder, "noise", lines, params, run, nodeset=nodeset)
    try:
        drive(session, 1, 1)
        _, values = session.ac(CENTRE, CENTRE, 1, ["v(combined)", *OUTPUTS], "noise_gain")
        combined_gain = values[0][0]
        out_i, _ = trim.differential(values[1:])
        output = session.analysis("noise v(combined) vip1 lin 1 13meg 13meg 1\nprint all")
        densities = noise_contributions(output)
        total = densities.pop("spectrum")
        for name, value in sorted(densities.items(), key=lambda item: -item[1])[:8]:
            print(f"contributor {name}: {1e9 * value:.3g} nV/rtHz at the combiner", flush=True)

        # the I pin alone counts path 2's noise at -13 MHz too, printed for comparison
        pin = session.analysis("noise v(outip,outin) vip1 lin 1 13meg 13meg 1\nprint onoise_spectrum")
        pin_density = noise_contributions(pin)["spectrum"]
    finally:
        session.close()
    print(f"dual: the I pin alone reads {1e9 * measure.noise_per_channel(pin_density, abs(out_i[0])):.3f} nV/rtHz, "
          f"both signs of frequency", flush=True)
    say("vin_nv", 1e9 * measure.combined_noise(total, combined_gain))


def transient(session, stop, name):
    time, (out_i, out_q) = session.analyse(f"tran 1n {stop:g} 0 1n", ["v(outip,outin)", "v(outqp,outqn)"], name)
    return time, out_i, out_q


def gain_run(session):
    """Antenna 1 at +13 MHz and antenna 2 at -13 MHz in one transient, read from the summed I and Q."""
    session.set_params(ain=0, ain2=0, amp1=GAIN_AMPLITUDES[1], freq1="13meg", amp2=0, side=1,
                       amp3=GAIN_AMPLITUDES[2], freq3="13meg", side2=-1)
    time, out_i, out_q = transient(session, GAIN_STOP, "gain_tran")
    start = GAIN_STOP - GAIN_PERIODS / CENTRE
    gains = []
    for antenna, sign in ((1, 1), (2, -1)):
        tone = measure.complex_tone(time, out_i, out_q, sign * CENTRE, start, GAIN_STOP)
        gains.append(20 * math.log10(abs(tone) / GAIN_AMPLITUDES[antenna]))
        print(f"dual: antenna {antenna} at {sign * 13:+d} MHz: {1e3 * abs(tone):.2f} mV from "
              f"{1e3 * GAIN_AMPLITUDES[antenna]:.0f} mV, {gains[-1]:+.3f} dB", flush=True)
        say(f"gain{antenna}_db", gains[-1])
    say("gain_db", max(gains, key=abs))


def im3_run(session):
    """Antenna 1's two tones at 400 mVppd each at path 1's output, path 2 on and idle, read at the summed I pin."""
    gains = [abs(phasors(session, 1, 1, frequency, f"im3_gain{index}", PATH1_OUTPUTS)[0])
             for index, frequency in ((1, 12e6), (2, 14e6))]
    session.set_params(ain=0, amp1=0.2 / gains[0], freq1="12meg", amp2=0.2 / gains[1], freq2="14meg", amp3=0)
    time, out_i, _ = transient(session, 1.6e-6, "im3_tran")
    say("im3_dbc", measure.im3_dbc(time, out_i, 12e6, 14e6, 0.6e-6, 1.6e-6))


def tones_bench(session):
    code, _ = trim.search(session, "wide")
    write_plot_sweeps(session, code)
    gain_run(session)
    im3_run(session)


def check_controls(time, levels, vdd, segments, run):
    """Refuse a record in which fx_pair's outputs did not follow DUAL."""
    for name, stop in segments:
        index = int(np.nonzero(time <= stop + modes.SLACK)[0][-1])
        found = tuple(int(row[index] > vdd / 2) for row in levels)
        if found != EXPECTED[name]:
            listed = " ".join(f"{control}={level}" for control, level in zip(CONTROL, found))
            raise SystemExit(f"{run}: at the end of the {name} segment fx_pair drives {listed}")
    print("dual modes: EN1, EN2 and HOLD followed DUAL", flush=True)


def modes_bench(folder, vdd, run):
    """DUAL stepped low, high and low while antenna 1 carries a 5 MHz tone; settling and supply of each mode."""
    pwl = f"pwl(0 0 {DUAL_RISE:g} 0 {DUAL_RISE + modes.EDGE:g} {{vdd}} {DUAL_FALL:g} {{vdd}} {DUAL_FALL + modes.EDGE:g} 0)"
    fixture = modes.fixture({"vdual duals 0 {vdd*dual}": f"vdual duals 0 {pwl}"}, tone=True, path=FIXTURE)
    lines = deck_lines("Foulex dual mode-change bench", fixture)
    session = open_session(folder, run, lines, dual=0, ain=0, **trim.code_bits(0))
    try:
        session.analysis("op")
        start = {name: session.value(f"v({name})") for name in modes.OUTPUTS}
        single = session.value("-i(vdd)+i(vibias1)+i(vibias2)")
        print(f"dual modes: single-antenna current {1e3 * single:.3f} mA at the operating point", flush=True)
        vectors = ([f"v({name})" for name in modes.OUTPUTS] + ["i(vdd)", "i(vibias1)", "i(vibias2)"]
                   + [f"v(xdut.{name})" for name in CONTROL])
        time, values = session.analyse(MODES_TRANSIENT, vectors, "modes_tran")
    finally:
        session.close()
    outputs, supply = values[:4], values[5] + values[6] - values[4]
    modes.check_start(time, outputs, start, run)
    check_controls(time, values[7:], vdd, (("dual", DUAL_FALL), ("single", MODES_STOP)), run)

    figures = {}
    for name, begin, edge, stop in (("dual", 0.0, DUAL_RISE, DUAL_FALL), ("single", DUAL_RISE, DUAL_FALL, MODES_STOP)):
        span, (outip, outin, outqp, outqn, current) = modes.segment(time, [*outputs, supply], begin, stop)
        differential = [outip - outin, outqp - outqn]
        try:
            settle = measure.tone_settling_time(span, differential, modes.TONE, edge, stop, modes.FINAL_WINDOW)
        except ValueError as error:
            raise SystemExit(f"dual modes {name}: {error}") from None
        window = (stop - modes.FINAL_WINDOW, stop)
        amplitude = measure.tone_amplitude(span, differential[0], modes.TONE, *window)
        figures[f"supply_{name}_ma"] = 1e3 * modes.time_mean(span, current, *window)
        print(f"dual modes: DUAL {'high' if name == 'dual' else 'low'}: antenna 1 tone "
              f"{20 * math.log10(amplitude / modes.TONE_AMPLITUDE):+.3f} dB at the summed I pin, supply "
              f"{figures[f'supply_{name}_ma']:.3f} mA, "
              + ("never settles" if settle is None else f"settles in {1e6 * settle:.3f} us"), flush=True)
        if settle is None:
            raise SystemExit(f"dual modes: the {name} step has no settling figure")
        figures[f"{name}_settle_us"] = 1e6 * settle
    figures["settle_us"] = max(figures["dual_settle_us"], figures["single_settle_us"])
    for name, value in figures.items():
        say(name, value)


# Rows that CI holds at tt alone, and the corners that make dual-corners adds
CORNER_ROWS = ("dual_gain", "dual_im3", "dual_supply", "dual_modes")
OTHER_CORNERS = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")


def limits():
    """Limit text and unit of each dual row, from the configuration."""
    with open(ROOT / "signoff/foulex.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    found = {}
    for name in CORNER_ROWS:
        row = rows[name]
        bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        found[name] = (", ".join(bound for bound in bounds if bound), row.get("unit", ""), row.get("min"), row.get("max"))
    return found


def corners_report(run, log, out, commit="an uncommitted tree"):
    """doc/dual.md from a make dual-corners run: every row at every corner, with the runs that gave no figure."""
    values = {}
    with open(Path(run) / "spec/values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    rows = limits()
    lines = [
        "# Dual receiver at the other corners",
        "",
        "CI holds the dual receiver's transient rows at tt. This page holds them at the other four corners, "
        "with every analog block extracted as in CI, from `make dual-corners` on commit " + commit + ".",
        "dual_supply, like the specification's supply current, is a budget for tt (1.2 V, 27 C), and here the other "
        "corners are held to the same number to show where the receiver exceeds it.",
        "",
        f"This page is generated by `python3 benches/dual.py corners-report` from the run in {run}. "
        "Edit the script, not this page.",
        "",
        "| Row | Limit | Unit | " + " | ".join(OTHER_CORNERS) + " |",
        "|---|---|---|" + "---|" * len(OTHER_CORNERS),
    ]
    missing, misses = [], []
    for name in CORNER_ROWS:
        text, unit, low, high = rows[name]
        cells = []
        for corner in OTHER_CORNERS:
            value = values.get((name, corner))
            if value is None:
                cells.append("no figure")
                missing.append((name, corner))
                continue
            met = (low is None or value >= low) and (high is None or value <= high)
            cells.append(f"{value:.4g}" + ("" if met else " (missed)"))
            if not met:
                misses.append((name, corner, value))
        lines.append(f"| {name} | {text} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    if not missing and not misses:
        lines.append("Every row is met at every corner of the run.")
    for name, corner, value in misses:
        lines.append(f"{name} is missed at {corner} ({value:.4g}).")
    if missing:
        lines += ["", "These rows have no figure, because their run failed. The last lines of the run's log follow.", ""]
        lines += ["```", *Path(log).read_text().splitlines()[-20:], "```"]
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"dual: wrote {out}, {len(misses)} rows missed, {len(missing)} without a figure", flush=True)
    return not missing and not misses


def main():
    bench = sys.argv[1]
    if bench == "corners-report":
        sys.exit(0 if corners_report(*sys.argv[2:6]) else 1)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = trim.run_name(f"dual_{bench}")
    print(f"dual {bench}: corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
          flush=True)
    if bench == "modes":
        modes_bench(folder, float(os.environ["SIGNOFF_VDD"]), run)
        return
    session = open_session(folder, run, deck_lines("Foulex dual receiver bench", FIXTURE.read_text()))
    try:
        {"ac": ac_bench, "tones": tones_bench, "noise": lambda session: trim.search(session, "wide")}[bench](session)
    finally:
        session.close()
    print(f"dual {bench}: settling runs {session.settles}", flush=True)
    if bench == "noise":
        noise_run(folder, run, session.nodeset, session.params)


if __name__ == "__main__":
    main()
