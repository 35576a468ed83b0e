#!/usr/bin/env python3
"""Mode-change bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import measure, trim  # noqa: E402

OUTPUTS = ("outip", "outin", "outqp", "outqn")

# A positive-frequency tone inside both passbands, 200 mVppd per channel. Its amplitude rises over one
# period from zero, so the record begins at the operating point that Newton found.
TONE = 5e6
TONE_AMPLITUDE = 0.1
TONE_RISE = 200e-9
TONE_PINS = {"vip1 sip1 0": "cos", "vin1 sin1 0": "-cos", "vqp1 sqp1 0": "sin", "vqn1 sqn1 0": "-sin"}

# Step times: the tone settles from the operating point, then CODE 0 to 15 and RANGE 0 to 1. Each step
# gets 6 us, enough to show the 5 us row with a final window of 1 us (five periods) after it.
CODE_STEP = 1.5e-6
RANGE_STEP = 7.5e-6
STOP = 13.5e-6
EDGE = 1e-9
FINAL_WINDOW = 1e-6

# A 4 ns ceiling keeps 50 steps in each period of the tone
TRANSIENT = f"tran 1n {STOP:g} 0 4n"

# Power-down: EN falls 0.5 us into a run with no tone, and the current is read over the last 1 us.
# The window before it shows the drift.
ENABLE_FALL = 0.5e-6
OFF_STOP = 10.5e-6
OFF_TRANSIENT = f"tran 5n {OFF_STOP:g} 0 50n"

# Decoder outputs expected at the end of each segment
SWITCHES = ("tw3", "tw2", "tw1", "tw0", "tn3", "tn2", "tn1", "tn0", "fn")
EXPECTED = {
    "code": (1, 1, 1, 1, 0, 0, 0, 0, 0),
    "range": (1, 1, 1, 1, 1, 1, 1, 1, 1),
    "off": (0, 0, 0, 0, 0, 0, 0, 0, 0),
}

# The record must begin at the operating point that Newton found
START_TOLERANCE = 1e-3

# Blocks of foulex that the supply reaches, each behind an ammeter in the power-down run
BLOCKS = {"xbias": "fx_bias", "xctrl": "fx_ctrl", "xs1": "slice 1", "xs2": "slice 2", "xs3": "slice 3"}


def pulse(start_level, end_level, time):
    return f"pwl(0 {start_level} {time:g} {start_level} {time + EDGE:g} {end_level})"


def fixture(steps, tone=False, path=ROOT / "benches/fixture.sp"):
    """A fixture with this run's control pins, and the rising tone on the four inputs if asked."""
    lines = []
    for line in Path(path).read_text().splitlines():
        for old, new in steps.items():
            if line == old:
                line = new
                steps = {key: value for key, value in steps.items() if key != old}
        for pin, wave in TONE_PINS.items():
            if tone and line.startswith(pin + " "):
                sign, function = ("-", wave[1:]) if wave.startswith("-") else ("", wave)
                line = (f"b{pin[1:]} v = {{vcm}} {sign or '+'} {TONE_AMPLITUDE / 2:g}*min(time/{TONE_RISE:g}, 1)"
                        f"*{function}(2*pi*{TONE:g}*time)")
        lines.append(line)
    if steps:
        raise RuntimeError(f"the fixture has no line '{next(iter(steps))}'")
    text = "\n".join(lines) + "\n"
    if tone and sum(text.count(f"b{pin[1:]} v =") for pin in TONE_PINS) != len(TONE_PINS):
        raise RuntimeError("the fixture's four input sources were not found")
    return text


def metered_top(folder):
    """foulex with an ammeter in the supply of each block, written into the run folder."""
    text = (ROOT / "spice/foulex.sp").read_text()
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in BLOCKS and len(words) > 1 and words[1] == "VDD":
            name = words[0].lower()
            found.add(name)
            lines.append(f"vmeter_{name} VDD VDD_{name} 0")
            line = re.sub(r"^(\S+) VDD ", rf"\1 VDD_{name} ", line)
        lines.append(line)
    missing = set(BLOCKS) - found
    if missing:
        raise SystemExit(f"modes: spice/foulex.sp has no supplied instance {', '.join(sorted(missing))}")
    path = Path(folder) / "foulex_metered.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_lines(title, steps, top=None, tone=False, sparse=False):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        *([trim.SPARSE] if sparse else []),
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {ROOT / 'spice/fx_slice.sp'}",
        f".include {top or ROOT / 'spice/foulex.sp'}",
        fixture(steps, tone),
    ]


# Step times read back from wrdata can differ from the deck's in the last printed digit
SLACK = 1e-12


def segment(time, rows, start, stop):
    keep = (time >= start - SLACK) & (time <= stop + SLACK)
    return time[keep], [row[keep] for row in rows]


def time_mean(time, value, start, stop):
    try:
        return measure.window_mean(time, value, start, stop)
    except ValueError as error:
        raise SystemExit(f"modes: {error}") from None


def check_start(time, outputs, start, run):
    """Refuse a record that does not begin at the enabled operating point."""
    misses = [f"{name} at {values[0]:.4f} V against {start[name]:.4f} V"
              for name, values in zip(OUTPUTS, outputs) if abs(values[0] - start[name]) > START_TOLERANCE]
    if time[0] != 0 or misses:
        raise SystemExit(f"{run}: the record does not start at the enabled operating point: {', '.join(misses)}")
    print(f"modes: the record starts within {1e3 * START_TOLERANCE:.0f} mV of the enabled operating point", flush=True)


def check_switches(time, levels, vdd, segments, run):
    """Refuse a record in which the decoder outputs did not follow the pins."""
    for name, stop in segments:
        index = int(np.nonzero(time <= stop + SLACK)[0][-1])
        found = tuple(int(row[index] > vdd / 2) for row in levels)
        if found != EXPECTED[name]:
            listed = " ".join(f"{switch}={level}" for switch, level in zip(SWITCHES, found))
            raise SystemExit(f"{run}: at the end of the {name} segment the decoder drives {listed}")
    print(f"modes: the decoder outputs followed the {', '.join(name for name, _ in segments)} steps", flush=True)


def step_settling(name, time, outputs, current, begin, edge, stop, vdd, enabled_current):
    """Settling time after one step: the tone's amplitude and phase, and the output common mode."""
    span, (outip, outin, outqp, outqn, supply) = segment(time, [*outputs, current], begin, stop)
    common = [(outip + outin) / 2, (outqp + outqn) / 2]
    differential = [outip - outin, outqp - outqn]
    try:
        tone = measure.tone_settling_time(span, differential, TONE, edge, stop, FINAL_WINDOW)
        level = measure.settling_time(span, common, None, supply, edge, vdd / 3, enabled_current,
                                      final_window=FINAL_WINDOW, end_time=stop)
    except ValueError as error:
        raise SystemExit(f"modes {name}: {error}") from None
    final = [time_mean(span, row, stop - FINAL_WINDOW, stop) for row in (*common, supply)]
    amplitudes = [measure.tone_amplitude(span, row, TONE, stop - FINAL_WINDOW, stop) for row in differential]
    after = span >= edge
    kick = [np.abs(row[after] - value).max() for row, value in zip(common, final[:2])]
    print(f"modes {name}: final tone I {1e3 * amplitudes[0]:.2f} mV, Q {1e3 * amplitudes[1]:.2f} mV peak, "
          f"common mode I {final[0]:.4f} V, Q {final[1]:.4f} V, supply {1e3 * final[2]:.3f} mA", flush=True)
    print(f"modes {name}: largest common-mode excursion after the step {1e3 * max(kick):.2f} mV", flush=True)
    for what, figure in (("tone amplitude and phase", tone), ("common mode", level)):
        print(f"modes {name}: {what} " + ("never settles" if figure is None else f"settles in {1e6 * figure:.3f} us"),
              flush=True)
    if tone is None or level is None:
        return None
    return max(tone, level)


def tone_run(folder, vdd, run):
    """CODE and RANGE stepped in one transient while a tone runs; returns the settling figure of each step."""
    steps = {
        "vrange ranges 0 {vdd*rng}": f"vrange ranges 0 {pulse(0, '{vdd}', RANGE_STEP)}",
        **{f"vcode{bit} code{bit}s 0 {{vdd*c{bit}}}": f"vcode{bit} code{bit}s 0 {pulse(0, '{vdd}', CODE_STEP)}"
           for bit in range(4)},
    }
    params = dict(rng=0, en=1, amp1=0, amp2=0, **trim.code_bits(0))
    session = trim.SettledSession(folder, "modes", deck_lines("Foulex mode-change bench", steps, tone=True), params, run)
    try:
        session.analysis("op")
        enabled_current = session.value("-i(vdd)+i(vibias)")
        start = {name: session.value(f"v({name})") for name in OUTPUTS}
        print(f"modes: enabled current {1e3 * enabled_current:.3f} mA, wide range, code 0", flush=True)
        vectors = [f"v({name})" for name in OUTPUTS] + ["i(vdd)", "i(vibias)"] + [f"v(xdut.{name})" for name in SWITCHES]
        time, values = session.analyse(TRANSIENT, vectors, "modes_tran")
    finally:
        session.close()
    outputs, current = values[:4], values[5] - values[4]
    check_start(time, outputs, start, run)
    check_switches(time, values[6:], vdd, (("code", RANGE_STEP), ("range", STOP)), run)
    code = step_settling("code", time, outputs, current, 0.0, CODE_STEP, RANGE_STEP, vdd, enabled_current)
    band = step_settling("range", time, outputs, current, CODE_STEP, RANGE_STEP, STOP, vdd, enabled_current)
    return code, band


def power_down_run(folder, vdd, run):
    """EN falls with no signal; returns the filter's current and each block's, late in the EN-low record."""
    steps = {"ven ens 0 {vdd*en}": f"ven ens 0 {pulse('{vdd}', 0, ENABLE_FALL)}"}
    params = dict(rng=1, en=1, amp1=0, amp2=0, **trim.code_bits(15))
    lines = deck_lines("Foulex power-down bench", steps, metered_top(folder), sparse=True)
    session = trim.SettledSession(folder, "powerdown", lines, params, run)
    meters = [f"i(v.xdut.vmeter_{name})" for name in BLOCKS]
    try:
        session.analysis("op")
        vectors = ["i(vdd)", "i(vibias)", "v(ibias)"] + meters + [f"v(xdut.{name})" for name in SWITCHES]
        time, values = session.analyse(OFF_TRANSIENT, vectors, "powerdown_tran")
    finally:
        session.close()
    check_switches(time, values[3 + len(BLOCKS):], vdd, (("off", OFF_STOP),), run)
    window = (OFF_STOP - FINAL_WINDOW, OFF_STOP)
    earlier = (OFF_STOP - 2 * FINAL_WINDOW, OFF_STOP - FINAL_WINDOW)
    supply, pin = -values[0], values[1]
    total = time_mean(time, supply + pin, *window)
    print(f"modes: power-down current {1e6 * total:.4g} uA from {1e6 * (window[0] - ENABLE_FALL):.1f} us after EN "
          f"falls, {1e6 * time_mean(time, supply + pin, *earlier):.4g} uA over the 1 us before", flush=True)
    print(f"modes: power-down IBIAS pin {1e6 * time_mean(time, pin, *window):.4g} uA at "
          f"{time_mean(time, values[2], *window):.3f} V", flush=True)
    for (name, block), row in zip(BLOCKS.items(), values[3:3 + len(BLOCKS)]):
        print(f"modes: power-down {block} ({name}) {1e6 * time_mean(time, row, *window):.4g} uA", flush=True)
    blocks = sum(time_mean(time, row, *window) for row in values[3:3 + len(BLOCKS)])
    print(f"modes: power-down VDD pin {1e6 * time_mean(time, supply, *window):.4g} uA, "
          f"blocks together {1e6 * blocks:.4g} uA", flush=True)
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = trim.run_name("modes")
    print(f"modes: corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    code_settle, range_settle = tone_run(folder, vdd, run)
    off_current = power_down_run(folder, vdd, run)

    if code_settle is None or range_settle is None:
        raise SystemExit("modes: a step has no settling figure")
    print(f"code_settle_us = {1e6 * code_settle:.6g}")
    print(f"range_settle_us = {1e6 * range_settle:.6g}")
    print(f"settle_us = {1e6 * max(code_settle, range_settle):.6g}")
    print(f"powerdown_ua = {1e6 * off_current:.6g}")


if __name__ == "__main__":
    main()
