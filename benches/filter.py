#!/usr/bin/env python3
"""Trimmed filter benches"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import measure, spicedata, trim  # noqa: E402

OUTPUTS = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]

# Points a decade, start and stop of the noise sweep kept for the datasheet
NOISE_SWEEP = "10 1meg 50meg"

# C_a of every slice against its value in foulex.sp, for the sweep outside CI
CA_FACTORS = (0.92, 0.96, 1.0, 1.04, 1.08)


def deck_lines(slice_file, top_file=ROOT / "spice/foulex.sp", sparse=False):
    """Bench deck around the corner's header and cells, on Sparse 1.3 where it runs a noise analysis."""
    return [
        "Foulex filter bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        *([trim.SPARSE] if sparse else []),
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {slice_file}",
        f".include {top_file}",
        f".include {ROOT / 'benches/fixture.sp'}",
    ]


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def gain_at(session, frequency, sign, name):
    """I and Q differential phasors for a quadrature source at one frequency."""
    session.set_params(side=sign)
    _, vectors = session.ac(frequency, frequency, 1, OUTPUTS, name)
    out_i, out_q = trim.differential(vectors)
    return out_i[0], out_q[0]


def write_response(session, range_name, code):
    """Keep the trimmed code's I response from its trim sweep, for the datasheet."""
    sweep = session.folder / f"trim_{range_name}_{code}.txt"
    freq, vectors = spicedata.read_wrdata(sweep, len(OUTPUTS), complex_values=True, rows=trim.sweep(range_name)[2])
    out_i, _ = trim.differential(vectors)
    lines = [f"# {range_name} range, code {code}, differential I output for a 1 V quadrature source",
             "# frequency_hz gain_i_db"]
    lines += [f"{frequency:.6e} {gain:.5f}" for frequency, gain in zip(freq, measure.gain_db(out_i))]
    (session.folder / "response.txt").write_text("\n".join(lines) + "\n")


def neighbour_scores(session, range_name, code, results):
    """Print the trim scores of the codes on either side of the chosen one, sweeping those not yet swept."""
    for neighbour in (code - 1, code + 1):
        if neighbour not in trim.CODES:
            print(f"trim {range_name}: code {neighbour} lies outside the array", flush=True)
            continue
        if neighbour not in results:
            results[neighbour] = trim.figures(range_name, *trim.response(session, range_name, neighbour,
                                                                         f"trim_{range_name}_{neighbour}"))
        low, high, ripple = results[neighbour]
        print(f"trim {range_name}: neighbour code {neighbour:2d}: edges {low:+6.2f} % {high:+6.2f} %, ripple "
              f"{ripple:5.2f} dB, score {measure.trim_score(low, high, ripple):.3f}", flush=True)
    session.set_code(code)


def range_bench(session, range_name):
    code, results = trim.search(session, range_name)
    neighbour_scores(session, range_name, code, results)
    low, high, ripple = results[code]
    say("code", code)
    say("ripple_db", ripple)
    say("edge_low_pct", low)
    say("edge_high_pct", high)
    write_response(session, range_name, code)


def image_bench(session):
    trim.search(session, "wide")
    i_pos, q_pos = gain_at(session, 13e6, 1, "image_pos")
    i_neg, q_neg = gain_at(session, 13e6, -1, "image_neg")
    say("irr_db", measure.image_rejection_db(abs(i_pos), abs(i_neg), abs(q_pos), abs(q_neg)))


def noise_contributions(text):
    """Output noise densities by device from a printed noise1 plot, whole devices only."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^onoise_(\S+) = (\S+)$", text)}
    if "spectrum" not in found:
        raise RuntimeError("the noise run printed no onoise_spectrum")
    # a name is a part of a device when a shorter name, up to one of its underscores, is printed too;
    # looking those prefixes up keeps this linear in the 40,000 names of the extracted filter
    return {name: value for name, value in found.items()
            if not any(name[:index] in found for index, char in enumerate(name) if char == "_")}


def noise_bench(session):
    trim.search(session, "wide")
    out_i, _ = gain_at(session, 13e6, 1, "noise_gain")
    output = session.analysis("noise v(outip,outin) vip1 lin 1 13meg 13meg 1\nprint all")
    densities = noise_contributions(output)
    total = densities.pop("spectrum")
    say("vin_nv", 1e9 * measure.noise_per_channel(total, abs(out_i)))
    for name, value in sorted(densities.items(), key=lambda item: -item[1])[:8]:
        print(f"contributor {name}: {1e9 * value:.3g} nV/rtHz at the output")

    # Sweep the output density coarsely for the datasheet, without device contributions to keep it short.
    # A sweep leaves the integrated noise as the current plot, so the density curves are one plot back.
    freq, (density,) = session.analyse(f"noise v(outip,outin) vip1 dec {NOISE_SWEEP}\nsetplot previous",
                                       ["onoise_spectrum"], "noise_sweep")
    print(f"noise sweep: {freq.size} points, {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
          f"{1e9 * density.min():.3g} to {1e9 * density.max():.3g} nV/rtHz at the output", flush=True)


def transient(session, stop, name):
    # A 1 ns step reads the 13 MHz gain within 0.01 dB of a 0.25 ns step, at a quarter of the time (tt, extraction)
    time, (out_i, out_q) = session.analyse(f"tran 1n {stop} 0 1n", ["v(outip,outin)", "v(outqp,outqn)"], name)
    return time, out_i, out_q


def im3_bench(session):
    trim.search(session, "wide")
    out_1, _ = gain_at(session, 12e6, 1, "im3_gain1")
    out_2, _ = gain_at(session, 14e6, 1, "im3_gain2")
    # scale each tone to 400 mVppd differential at the output
    session.set_params(side=1, amp1=0.2 / abs(out_1), freq1="12meg", amp2=0.2 / abs(out_2), freq2="14meg")
    time, out_i, _ = transient(session, "1.6u", "im3_tran")
    say("im3_dbc", measure.im3_dbc(time, out_i, 12e6, 14e6, 0.6e-6, 1.6e-6))


def function_bench(session):
    trim.search(session, "wide")
    session.set_params(side=1, amp1=0.2 / 2, freq1="13meg", amp2=0)
    time, out_i, out_q = transient(session, "1.5u", "function_tran")
    start = 1.5e-6 - 10 / 13e6
    say("gain_db", 20 * math.log10(measure.tone_amplitude(time, out_i, 13e6, start, 1.5e-6) / 0.1))
    say("gain_q_db", 20 * math.log10(measure.tone_amplitude(time, out_q, 13e6, start, 1.5e-6) / 0.1))


def scaled_branch(text, factor):
    """The top level with every slice's C_a multiplied by factor."""
    scaled, count = re.subn(r"\bca=([0-9.]+)f", lambda match: f"ca={float(match.group(1)) * factor:.1f}f", text)
    if count != 3:
        raise RuntimeError(f"ca_sweep: found {count} slice C_a values in foulex.sp, not 3")
    return scaled


def ca_sweep(folder, run):
    """Trimmed wide and narrow figures and image rejection against the C_a of every slice."""
    text = (ROOT / "spice/foulex.sp").read_text()
    for factor in CA_FACTORS:
        tag = f"ca{round(100 * factor)}"
        top = Path(folder) / f"foulex_{tag}.sp"
        top.write_text(f"* foulex.sp with C_a times {factor:g}, written by benches/filter.py\n" + scaled_branch(text, factor))
        for range_name in ("wide", "narrow"):
            params = dict(rng=trim.RANGES[range_name]["bit"], **trim.code_bits(trim.START_CODE))
            session = trim.SettledSession(folder, f"{tag}_{range_name}", deck_lines(ROOT / "spice/fx_slice.sp", top),
                                          params, f"{run} {tag}")
            try:
                code, results = trim.search(session, range_name)
                low, high, ripple = results[code]
                say(f"{tag}_{range_name}_code", code)
                say(f"{tag}_{range_name}_ripple_db", ripple)
                say(f"{tag}_{range_name}_spread_pct", low - high)
                if range_name == "wide":
                    i_pos, q_pos = gain_at(session, 13e6, 1, f"{tag}_image_pos")
                    i_neg, q_neg = gain_at(session, 13e6, -1, f"{tag}_image_neg")
                    say(f"{tag}_irr_db", measure.image_rejection_db(abs(i_pos), abs(i_neg), abs(q_pos), abs(q_neg)))
            finally:
                session.close()


def main():
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "ca_sweep":
        ca_sweep(folder, trim.run_name(bench))
        return
    slice_file = ROOT / ("build/spice/fx_slice_nobranch.sp" if bench == "no_branch" else "spice/fx_slice.sp")
    range_name = "narrow" if bench == "narrow" else "wide"
    run = trim.run_name(bench)
    print(f"{bench}: corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
    params = dict(rng=trim.RANGES[range_name]["bit"], **trim.code_bits(trim.START_CODE))
    session = trim.SettledSession(folder, "filter", deck_lines(slice_file, sparse=bench == "noise"), params, run)
    try:
        {
            "wide": lambda: range_bench(session, "wide"),
            "no_branch": lambda: range_bench(session, "wide"),
            "narrow": lambda: range_bench(session, "narrow"),
            "image": lambda: image_bench(session),
            "noise": lambda: noise_bench(session),
            "im3": lambda: im3_bench(session),
            "function": lambda: function_bench(session),
        }[bench]()
    finally:
        session.close()
    print(f"{bench}: settling runs {session.settles}", flush=True)


if __name__ == "__main__":
    main()
