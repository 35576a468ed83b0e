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
PRESET_TOLERANCE = 0.050
OUTPUTS = ("outip", "outin", "outqp", "outqn")
RAMP = "pwl(0 0 1u {vdd})"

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


def enabled_current(folder, case, run):
    """Supply current of the enabled operating point at the case's range and code."""
    name = f"enabled_{case['range_name']}_{case['code']}"
    lines = deck_lines(name, (ROOT / "benches/fixture.sp").read_text())
    session = trim.settled_session(folder, name, lines, settings(case), run)
    try:
        session.command("op")
        return session.value("-i(vdd)")
    finally:
        session.close()


def preset_nodeset(folder, name, body, case, run):
    """Settle the circuit with its outputs held at VDD, as .nodeset lines for the preset case.

    The preset operating point holds the outputs at VDD through .ic, and from
    zero it fails at ss_cold. Started from this state it converges, so the
    record begins with the outputs at VDD.
    """
    holds = [f"vhold{index} {node} 0 {{vdd}}" for index, node in enumerate(OUTPUTS)]
    params = ".param " + " ".join(f"{key}={value}" for key, value in settings(case).items())
    deck = trim.write_deck(Path(folder) / f"{name}_settle.sp", [*deck_lines(name, body), *holds, params])
    nodeset, count = trim.settle(deck, folder, run)
    print(f"{run}: {name} settled with the outputs held at VDD, {count} nodes set", flush=True)
    return nodeset


def run_case(folder, name, case, run):
    """Run one case's transient and return its log."""
    body = fixture(case)
    extra = []
    if case.get("preset"):
        extra = [f".include {preset_nodeset(folder, name, body, case, run)}",
                 ".ic " + " ".join(f"v({node})={{vdd}}" for node in OUTPUTS)]
    params = ".param " + " ".join(f"{key}={value}" for key, value in settings(case).items())
    control = [".control", f"tran 2n {STOP} 0 5n", f"wrdata {name}.txt {' '.join(f'v({node})' for node in OUTPUTS)} i(vdd)",
               ".endc"]
    path = trim.write_deck(Path(folder) / f"{name}.sp", [*deck_lines(name, body), params, *extra, *control])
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
    start = [float(output[0]) for output in outputs]
    low = [f"{node} {value:.3f} V" for node, value in zip(OUTPUTS, start) if abs(value - vdd) > PRESET_TOLERANCE]
    if low:
        raise SystemExit(f"{run}, case {name}: the record starts with {', '.join(low)}, not within "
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
            enabled[key] = enabled_current(folder, case, run)
            print(f"startup: enabled supply current {1e3 * enabled[key]:.3f} mA, {key[0]} range, code {key[1]}", flush=True)

    figures = {}
    for name, case in CASES.items():
        run_case(folder, name, case, run)
        time, (outip, outin, outqp, outqn, source) = spicedata.read_wrdata(folder / f"{name}.txt", 5)
        if case.get("preset"):
            check_preset(name, (outip, outin, outqp, outqn), vdd, run)
        settle = measure.settling_time(time, [(outip + outin) / 2, (outqp + outqn) / 2], [outip - outin, outqp - outqn],
                                       -source, case["edge"], vdd / 3, enabled[(case["range_name"], case["code"])])
        figures[name] = settle
        print(f"startup {name}: " + ("no figure (never settles, or settles away from VDD/3 or the enabled current)"
                                     if settle is None else f"{1e6 * settle:.3f} us"), flush=True)

    if any(value is None for value in figures.values()):
        raise SystemExit("startup: a case has no figure")
    print(f"settle_us = {1e6 * max(figures.values()):.6g}")


if __name__ == "__main__":
    main()
