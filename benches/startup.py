#!/usr/bin/env python3
"""Start-up bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import measure, spicedata, trim  # noqa: E402

CODE = 7
EDGE = 2e-6
STOP = "8u"
# The settling figure is interpolated at the band entry, so a 20 ns ceiling on the step costs no accuracy
MAX_STEP = "20n"
PRESET_TOLERANCE = 0.050
FINAL_WINDOW = 1e-6
OUTPUTS = ("outip", "outin", "outqp", "outqn")
RAMP = "pwl(0 0 1u {vdd})"
PRESET_SETTLE = "tran 20n 0.6u 0.55u 20n uic"

# Four ways in: enable after the supply ramp in either range, enable tied high through the ramp, outputs preset to VDD
CASES = {
    "enable_after_ramp": dict(vdd=RAMP, en="pwl(0 0 2u 0 2.001u {vdd})", edge=EDGE, range_name="wide", code=CODE),
    "enable_during_ramp": dict(vdd=RAMP, en=RAMP, edge=0.0, range_name="wide", code=CODE),
    "outputs_at_vdd": dict(vdd="dc {vdd}", en="dc {vdd}", edge=0.0, range_name="wide", code=CODE, preset=True),
    "enable_after_ramp_narrow": dict(vdd=RAMP, en="pwl(0 0 2u 0 2.001u {vdd})", edge=EDGE, range_name="narrow",
                                     code=15),
}


def fixture(case):
    """The common fixture with this case's supply and enable sources."""
    text = (ROOT / "benches/fixture.sp").read_text()
    supply, enable = "vdd vdd 0 {vdd}", "ven ens 0 {vdd*en}"
    if supply not in text or enable not in text:
        raise RuntimeError("the fixture's supply or enable source was not found")
    return text.replace(supply, f"vdd vdd 0 {case['vdd']}").replace(enable, f"ven ens 0 {case['en']}")


def deck_lines(name, body):
    return [
        f"Foulex start-up bench, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {ROOT / 'spice/fx_slice.sp'}",
        f".include {ROOT / 'spice/foulex.sp'}",
        body,
    ]


def settings(case):
    return dict(rng=trim.RANGES[case["range_name"]]["bit"], **trim.code_bits(case["code"]))


def params_line(case):
    return ".param " + " ".join(f"{key}={value}" for key, value in settings(case).items())


def enabled_state(folder, case, run):
    """Supply current and .nodeset file of the enabled operating point at the case's range and code."""
    name = f"enabled_{case['range_name']}_{case['code']}"
    lines = deck_lines(name, (ROOT / "benches/fixture.sp").read_text())
    session = trim.SettledSession(folder, name, lines, settings(case), run)
    try:
        session.analysis("op")
        return session.value("-i(vdd)"), session.nodeset
    finally:
        session.close()


def preset_nodeset(folder, name, body, case, enabled, run):
    """The enabled state with its outputs pulled to VDD and held there, as .nodeset lines.

    The preset operating point holds the outputs at VDD through .ic, and from
    zero it fails at ss_cold. Held sources pull the outputs from VDD/3 to VDD
    in 0.3 us, starting from the enabled state, and the state 0.3 us later
    seeds that operating point, so the record begins with the outputs at VDD.
    """
    holds = [f"vhold{index} {node} 0 pwl(0 {{vdd/3}} 0.3u {{vdd}})" for index, node in enumerate(OUTPUTS)]
    start = enabled.read_text().replace(".nodeset ", ".ic ")
    deck = trim.write_deck(Path(folder) / f"{name}_settle.sp", [*deck_lines(name, body), *holds, params_line(case), start])
    nodeset, count = trim.settle(deck, folder, run, PRESET_SETTLE)
    print(f"{run}: {name} settled with the outputs held at VDD, {count} nodes set", flush=True)
    return nodeset


def off_state(folder, case, run):
    """The unpowered state at the case's range and code, as .ic lines.

    The ramp cases begin with VDD at 0 V while the bench drives the control
    pins and the bias current. That operating point leaves nodes held only by
    leakage and fails at ss_cold even from a settled state, so every node is
    held through it at the state that 10 us unpowered reach.
    """
    name = f"off_{case['range_name']}_{case['code']}"
    off = dict(case, vdd="dc 0", en="dc 0")
    deck = trim.write_deck(Path(folder) / f"{name}_settle.sp", [*deck_lines(name, fixture(off)), params_line(case)])
    nodeset, count = trim.settle(deck, folder, run)
    print(f"{run}: settled unpowered, {case['range_name']} range, code {case['code']}, {count} nodes set", flush=True)
    path = Path(folder) / f"{name}.sp"
    path.write_text(nodeset.read_text().replace(".nodeset ", ".ic "))
    return path


def run_case(folder, name, case, enabled, off, run):
    """Run one case's transient from its starting state and return its log."""
    body = fixture(case)
    if case.get("preset"):
        start = [f".include {preset_nodeset(folder, name, body, case, enabled, run)}",
                 ".ic " + " ".join(f"v({node})={{vdd}}" for node in OUTPUTS)]
    else:
        start = [f".include {off}"]
    control = [".control", f"tran 5n {STOP} 0 {MAX_STEP}", f"wrdata {name}.txt {' '.join(f'v({node})' for node in OUTPUTS)} i(vdd)",
               ".endc"]
    path = trim.write_deck(Path(folder) / f"{name}.sp", [*deck_lines(name, body), params_line(case), *start, *control])
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or bad:
        raise SystemExit(f"{run}: ngspice failed in {name}: {bad[:1] or done.returncode}")
    try:
        spicedata.check_log(log, f"{run}, case {name}")
    except RuntimeError as error:
        raise SystemExit(str(error)) from None
    return log


def check_preset(name, outputs, vdd, run):
    """Refuse a preset record that does not start with every output at VDD."""
    misses = measure.preset_misses(outputs, vdd, PRESET_TOLERANCE)
    if misses:
        listed = ", ".join(f"{OUTPUTS[index]} at {value:.3f} V" for index, value in misses.items())
        raise SystemExit(f"{run}, case {name}: the record starts with {listed}, not within "
                         f"{1e3 * PRESET_TOLERANCE:.0f} mV of VDD ({vdd} V)")
    print(f"startup {name}: the record starts with every output within {1e3 * PRESET_TOLERANCE:.0f} mV of VDD", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = trim.run_name("startup")
    print(f"startup: corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    # Measure the enabled operating point's supply current at each setting
    enabled = {}
    for case in CASES.values():
        key = (case["range_name"], case["code"])
        if key not in enabled:
            enabled[key] = enabled_state(folder, case, run)
            print(f"startup: enabled supply current {1e3 * enabled[key][0]:.3f} mA, {key[0]} range, code {key[1]}",
                  flush=True)

    figures = {}
    offsets = {}
    off = {}
    for name, case in CASES.items():
        key = (case["range_name"], case["code"])
        if not case.get("preset") and key not in off:
            off[key] = off_state(folder, case, run)
        run_case(folder, name, case, enabled[key][1], off.get(key), run)
        time, (outip, outin, outqp, outqn, source) = spicedata.read_wrdata(folder / f"{name}.txt", 5)
        if case.get("preset"):
            check_preset(name, (outip, outin, outqp, outqn), vdd, run)
        settle = measure.settling_time(time, [(outip + outin) / 2, (outqp + outqn) / 2], [outip - outin, outqp - outqn],
                                       -source, case["edge"], vdd / 3, enabled[key][0])
        figures[name] = settle
        print(f"startup {name}: " + ("no figure (never settles, or settles away from VDD/3 or the enabled current)"
                                     if settle is None else f"{1e6 * settle:.3f} us"), flush=True)

        # Final output common modes against VDD/3
        common = {"I": (outip + outin) / 2, "Q": (outqp + outqn) / 2}
        offsets[name] = {channel: measure.window_mean(time, row, time[-1] - FINAL_WINDOW, time[-1]) - vdd / 3
                         for channel, row in common.items()}
        print(f"startup {name}: final common mode against VDD/3, "
              + ", ".join(f"{channel} {1e3 * value:+.2f} mV" for channel, value in offsets[name].items()), flush=True)

    if any(value is None for value in figures.values()):
        raise SystemExit("startup: a case has no figure")
    print(f"settle_us = {1e6 * max(figures.values()):.6g}")
    print(f"cm_offset_mv = {1e3 * max(abs(value) for case in offsets.values() for value in case.values()):.6g}")


if __name__ == "__main__":
    main()
