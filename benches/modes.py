#!/usr/bin/env python3
"""Mode-change bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import measure, trim  # noqa: E402

OUTPUTS = ("outip", "outin", "outqp", "outqn")

# Step times: CODE 0 to 15, then RANGE 0 to 1, then EN low. Each step gets 6 us, enough to show the
# start-up row's 5 us with a final window of 1 us after it.
CODE_STEP = 0.5e-6
RANGE_STEP = 6.5e-6
ENABLE_STEP = 12.5e-6
EDGE = 1e-9
FINAL_WINDOW = 1e-6

# With EN low the outputs and bank nodes drift for tens of microseconds, and the supply current with
# them (73 uA 2 us after EN falls at tt, 39 uA at 11 us, 36 uA at 19 us, 33 uA at 59 us), so the
# power-down current is read 19 to 20 us after EN falls.
STOP = 32.5e-6

# A 50 ns ceiling on the step gave the same excursions within 4 uV and the same power-down current
# within 0.01 % as 20 ns at tt, in half the time
TRANSIENT = f"tran 5n {STOP:g} 0 50n"

# Decoder outputs expected at the end of each segment
SWITCHES = ("tw3", "tw2", "tw1", "tw0", "tn3", "tn2", "tn1", "tn0", "fn")
EXPECTED = {
    "code": (1, 1, 1, 1, 0, 0, 0, 0, 0),
    "range": (1, 1, 1, 1, 1, 1, 1, 1, 1),
    "off": (0, 0, 0, 0, 0, 0, 0, 0, 0),
}

# The record must begin at the operating point that Newton found
START_TOLERANCE = 1e-3


def pulse(start_level, end_level, time):
    return f"pwl(0 {start_level} {time:g} {start_level} {time + EDGE:g} {end_level})"


def fixture():
    """The common fixture with stepped control pins and IBIAS fed from its own supply.

    IBIAS gets a supply of its own so that i(vdd) is the filter's VDD pin
    alone. With EN low the power-down switch of fx_bias sinks the 10 uA of
    IBIAS to VSS, which would otherwise count as power-down current.
    """
    text = (ROOT / "benches/fixture.sp").read_text()
    sources = {
        "ibias vdd ibias dc 10u": "vbias vbias 0 {vdd}\nibias vbias ibias dc 10u",
        "ven ens 0 {vdd*en}": f"ven ens 0 {pulse('{vdd}', 0, ENABLE_STEP)}",
        "vrange ranges 0 {vdd*rng}": f"vrange ranges 0 {pulse(0, '{vdd}', RANGE_STEP)}",
        **{f"vcode{bit} code{bit}s 0 {{vdd*c{bit}}}": f"vcode{bit} code{bit}s 0 {pulse(0, '{vdd}', CODE_STEP)}"
           for bit in range(4)},
    }
    for old, new in sources.items():
        if old not in text:
            raise RuntimeError(f"the fixture has no line '{old}'")
        text = text.replace(old, new)
    return text


def deck_lines():
    return [
        "Foulex mode-change bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {ROOT / 'spice/fx_slice.sp'}",
        f".include {ROOT / 'spice/foulex.sp'}",
        fixture(),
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


def check_switches(time, levels, vdd, run):
    """Refuse a record in which the decoder outputs did not follow the pins."""
    for name, stop in (("code", RANGE_STEP), ("range", ENABLE_STEP), ("off", STOP)):
        index = int(np.nonzero(time <= stop + SLACK)[0][-1])
        found = tuple(int(row[index] > vdd / 2) for row in levels)
        if found != EXPECTED[name]:
            listed = " ".join(f"{switch}={level}" for switch, level in zip(SWITCHES, found))
            raise SystemExit(f"{run}: at the end of the {name} segment the decoder drives {listed}")
    print("modes: the decoder outputs followed every step", flush=True)


def step_settling(name, time, outputs, current, begin, edge, stop, vdd, enabled_current):
    """Settling time after one step, over the record from begin to the next step."""
    span, (outip, outin, outqp, outqn, supply) = segment(time, [*outputs, current], begin, stop)
    common = [(outip + outin) / 2, (outqp + outqn) / 2]
    differential = [outip - outin, outqp - outqn]
    settle = measure.settling_time(span, common, differential, supply, edge, vdd / 3, enabled_current,
                                   final_window=FINAL_WINDOW, end_time=stop)
    final = [time_mean(span, row, stop - FINAL_WINDOW, stop) for row in (*common, *differential, supply)]
    after = span >= edge
    kick = [np.abs(row[after] - value).max() for row, value in zip(common, final[:2])]
    print(f"modes {name}: largest excursion after the step {1e3 * max(kick):.2f} mV in common mode, "
          f"{1e3 * max(np.abs(row[after]).max() for row in differential):.3f} mV differential", flush=True)
    print(f"modes {name}: final common mode I {final[0]:.4f} V, Q {final[1]:.4f} V, differential I "
          f"{1e3 * final[2]:+.2f} mV, Q {1e3 * final[3]:+.2f} mV, supply {1e3 * final[4]:.3f} mA", flush=True)
    print(f"modes {name}: " + ("no figure (never settles, or settles away from VDD/3 or the enabled current)"
                               if settle is None else f"settles in {1e6 * settle:.3f} us"), flush=True)
    return settle


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = trim.run_name("modes")
    print(f"modes: corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    # Find the enabled operating point at CODE 0 in the wide range
    params = dict(rng=0, en=1, **trim.code_bits(0))
    session = trim.SettledSession(folder, "modes", deck_lines(), params, run)
    try:
        session.analysis("op")
        enabled_current = session.value("-i(vdd)")
        start = {name: session.value(f"v({name})") for name in OUTPUTS}
        print(f"modes: enabled supply current {1e3 * enabled_current:.3f} mA, wide range, code 0", flush=True)

        # Step CODE, RANGE and EN in one transient from that operating point
        vectors = [f"v({name})" for name in OUTPUTS] + ["i(vdd)"] + [f"v(xdut.{name})" for name in SWITCHES]
        time, values = session.analyse(TRANSIENT, vectors, "modes_tran")
    finally:
        session.close()
    outputs, current = values[:4], -values[4]
    check_start(time, outputs, start, run)
    check_switches(time, values[5:], vdd, run)

    # Measure each step against the final window of its own segment
    code_settle = step_settling("code", time, outputs, current, 0.0, CODE_STEP, RANGE_STEP, vdd, enabled_current)
    range_settle = step_settling("range", time, outputs, current, CODE_STEP, RANGE_STEP, ENABLE_STEP, vdd, enabled_current)

    # Read the power-down current late in the EN-low segment, and the window before it for drift
    idd_off = time_mean(time, current, STOP - FINAL_WINDOW, STOP)
    earlier = time_mean(time, current, STOP - 2 * FINAL_WINDOW, STOP - FINAL_WINDOW)
    print(f"modes: power-down current {1e6 * earlier:.4g} uA over the previous 1 us", flush=True)

    if code_settle is None or range_settle is None:
        raise SystemExit("modes: a step has no settling figure")
    print(f"code_settle_us = {1e6 * code_settle:.6g}")
    print(f"range_settle_us = {1e6 * range_settle:.6g}")
    print(f"settle_us = {1e6 * max(code_settle, range_settle):.6g}")
    print(f"idd_off_ua = {1e6 * idd_off:.6g}")


if __name__ == "__main__":
    main()
