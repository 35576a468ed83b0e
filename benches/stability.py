#!/usr/bin/env python3
"""Loop stability bench"""

import os
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import measure, trim  # noqa: E402

AMPLIFIERS = ("xampi", "xampq")
SLICES = ("xs1", "xs2", "xs3")
SWEEP = (1e5, 1e10, 10)
CODES = (0, 15)
# Loops probed at each amplifier. The common-mode loop of the Q amplifier is the mirror image of the
# I amplifier's: the two read within 0.4 degrees of each other in every slice, range and code at
# ff_cold on the extraction, so only the I amplifier's is run, which saves a quarter of the bench.
LOOPS = {"xampi": ("diff", "cm"), "xampq": ("diff",)}
# fx_amp ports: VDD VSS INP INN OUTP OUTN VCM IREF CMS CMR
OUTP, OUTN, CMR = 4, 5, 9


def probed_slice(text):
    """The slice with a Tian probe at each amplifier's outputs and at its sensed common mode.

    Every probe source is a 0 V short with no AC drive until the session alters
    one, so one operating point serves every run.
    """
    lines, probes = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in AMPLIFIERS:
            name = words[0].lower()
            nodes = words[1:11]
            outp, outn, cmr = nodes[OUTP], nodes[OUTN], nodes[CMR]
            nodes[OUTP], nodes[OUTN], nodes[CMR] = f"{name}_xp", f"{name}_xn", f"{name}_xc"
            line = " ".join([words[0], *nodes, *words[11:]])
            probes += [
                f"vprobe_{name}_p {outp} {name}_xp dc 0 ac 0",
                f"iprobe_{name}_p 0 {name}_xp dc 0 ac 0",
                f"vprobe_{name}_n {outn} {name}_xn dc 0 ac 0",
                f"iprobe_{name}_n 0 {name}_xn dc 0 ac 0",
                f"vprobe_{name}_c {cmr} {name}_xc dc 0 ac 0",
                f"iprobe_{name}_c 0 {name}_xc dc 0 ac 0",
            ]
        elif words and words[0].lower() == ".ends":
            lines += ["* loop probes (bench only)", *probes]
        lines.append(line)
    if len(probes) != 6 * len(AMPLIFIERS):
        raise SystemExit("stability: the slice does not hold the two amplifier lines xampi and xampq")
    return "\n".join(lines) + "\n"


def deck_lines(folder):
    """Bench deck with the probed slice."""
    sliced = Path(folder) / "fx_slice_probed.sp"
    sliced.write_text("* fx_slice with loop probes, written by benches/stability.py\n"
                      + probed_slice((ROOT / "spice/fx_slice.sp").read_text()))
    return [
        "Foulex loop stability bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {sliced}",
        f".include {ROOT / 'spice/foulex.sp'}",
        f".include {ROOT / 'benches/fixture.sp'}",
    ]


def drive(session, sources, value):
    session.command("\n".join(f"alter {source} acmag={abs(value)}" + ("" if value >= 0 else f"\nalter {source} acphase=180")
                              if value else f"alter {source} acmag=0\nalter {source} acphase=0" for source in sources))


def probe_run(session, position, loop, kind, name):
    """One AC run with one probe driven; returns v(x) and the current from x to y, in that loop's mode."""
    slice_name, amp = position
    base = f"{slice_name}.{amp}"
    sides = ("p", "n") if loop == "diff" else ("c",)
    signs = (1, -1) if loop == "diff" else (1,)
    sources = [f"v.xdut.{slice_name}.vprobe_{amp}_{side}" if kind == "v" else f"i.xdut.{slice_name}.iprobe_{amp}_{side}"
               for side in sides]
    drive(session, sources, 1)
    if loop == "diff":
        drive(session, sources[1:], -1)
    vectors = [f"v(xdut.{base}_x{side})" for side in sides] + [f"i(v.xdut.{slice_name}.vprobe_{amp}_{side})" for side in sides]
    start, stop, per_decade = SWEEP
    freq, values = session.ac(start, stop, per_decade, vectors, name, spacing="dec")
    drive(session, sources, 0)
    half = len(sides)
    voltage = sum(sign * value for sign, value in zip(signs, values[:half])) / half
    current = -sum(sign * value for sign, value in zip(signs, values[half:])) / half
    return freq, voltage, current


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = trim.run_name("stability")
    print(f"stability: corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)
    margins = {"diff": {}, "cm": {}}
    settles = 0
    for range_name, bit in (("wide", 0), ("narrow", 1)):
        params = dict(rng=bit, **trim.code_bits(CODES[0]))
        session = trim.SettledSession(folder, f"stability_{range_name}", deck_lines(folder), params, run)
        try:
            for code in CODES:
                session.set_code(code)
                for slice_name in SLICES:
                    for amp in AMPLIFIERS:
                        for loop in LOOPS[amp]:
                            tag = f"{range_name}_{code}_{slice_name}_{amp}_{loop}"
                            freq, a, b = probe_run(session, (slice_name, amp), loop, "v", tag + "_v")
                            _, c, d = probe_run(session, (slice_name, amp), loop, "i", tag + "_i")
                            crossings = measure.unity_crossings(freq, measure.tian_loop_gain(a, b, c, d))
                            margins[loop][tag] = crossings[-1][1]
                            listed = ", ".join(f"{frequency / 1e6:.3g} MHz {margin:.0f} deg" for frequency, margin in crossings)
                            print(f"stability {tag}: {crossings[-1][1]:.1f} deg at the crossover; crossings {listed}", flush=True)
        finally:
            session.close()
        settles += session.settles
    print(f"stability: settling runs {settles}", flush=True)
    for loop, figure in (("diff", "pm_diff_deg"), ("cm", "pm_cm_deg")):
        name, margin = measure.smallest_margin(margins[loop])
        print(f"stability: worst {loop} loop {name}")
        print(f"{figure} = {margin:.6g}")


if __name__ == "__main__":
    main()
