#!/usr/bin/env python3
"""Start-up bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import measure, spicedata  # noqa: E402

CODE = 7
EDGE = 2e-6
STOP = "8u"

# Three ways in: enable after the supply ramp, enable tied high through the ramp, outputs preset to VDD
CASES = {
    "enable_after_ramp": dict(vdd="pwl(0 0 1u {vdd})", en="pwl(0 0 2u 0 2.001u {vdd})", edge=EDGE, preset=False),
    "enable_during_ramp": dict(vdd="pwl(0 0 1u {vdd})", en="pwl(0 0 1u {vdd})", edge=0.0, preset=False),
    "outputs_at_vdd": dict(vdd="dc {vdd}", en="dc {vdd}", edge=0.0, preset=True),
}


def fixture(case):
    """The common fixture with this case's supply and enable sources."""
    text = (ROOT / "benches/fixture.sp").read_text()
    supply, enable = "vdd vdd 0 {vdd}", "ven ens 0 {vdd*en}"
    if supply not in text or enable not in text:
        raise RuntimeError("the fixture's supply or enable source was not found")
    return text.replace(supply, f"vdd vdd 0 {case['vdd']}").replace(enable, f"ven ens 0 {case['en']}")


def deck(folder, name, body, params):
    lines = [
        f"Foulex start-up bench, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'build/spice/fx_ctrl.sp'}",
        f".include {ROOT / 'spice/fx_slice.sp'}",
        f".include {ROOT / 'spice/foulex.sp'}",
        body,
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        ".control",
        *control_lines(name),
        ".endc",
        ".end",
    ]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def control_lines(name):
    if name == "enabled_op":
        return ["op", "let idd = -i(vdd)", "echo \"enabled_idd = $&idd\""]
    return [f"tran 2n {STOP} 0 5n", f"wrdata {name}.txt v(outip) v(outin) v(outqp) v(outqn) i(vdd)"]


def run(folder, name, body, params):
    path = deck(folder, name, body, params)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or bad:
        raise SystemExit(f"startup: ngspice failed in {name}: {bad[:1] or done.returncode}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = {f"c{bit}": (CODE >> bit) & 1 for bit in range(4)}
    print(f"startup: corner {os.environ.get('SIGNOFF_CORNER')}, code {CODE}", flush=True)

    # Measure the enabled operating point's supply current
    log = run(folder, "enabled_op", (ROOT / "benches/fixture.sp").read_text(), params)
    enabled = float(next(line.split("=")[1] for line in log.splitlines() if line.startswith("enabled_idd")))
    print(f"startup: enabled supply current {1e3 * enabled:.3f} mA", flush=True)

    figures = {}
    for name, case in CASES.items():
        body = fixture(case)
        if case["preset"]:
            body += "\n.ic v(outip)={vdd} v(outin)={vdd} v(outqp)={vdd} v(outqn)={vdd}\n"
        run(folder, name, body, params)
        time, (outip, outin, outqp, outqn, source) = spicedata.read_wrdata(folder / f"{name}.txt", 5)
        idd = -source
        settle = measure.settling_time(time, [(outip + outin) / 2, (outqp + outqn) / 2], [outip - outin, outqp - outqn],
                                       idd, case["edge"], vdd / 3, enabled)
        figures[name] = settle
        print(f"startup {name}: " + ("no figure (never settles, or settles away from VDD/3 or the enabled current)"
                                     if settle is None else f"{1e6 * (settle):.3f} us"), flush=True)

    if any(value is None for value in figures.values()):
        raise SystemExit("startup: a case has no figure")
    print(f"settle_us = {1e6 * max(figures.values()):.6g}")


if __name__ == "__main__":
    main()
