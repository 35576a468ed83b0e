#!/usr/bin/env python3
"""Logic bench of the decoders"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
GATE_MODELS = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]

# Decoders, each with its own testbench, and the checks that each test makes when it runs to its end
DECODERS = {
    "fx_ctrl": {"function": 2208, "unknown": 1027},
    "fx_pair": {"function": 36, "unknown": 13},
}
DESIGNS = ("rtl", "gates")

SUMMARY = re.compile(r"(\w+)_tb summary: test=(\w+) design=(\w+) checks=(\d+) failures=(\d+) unknowns=(\d+)")
# Icarus reports some run-time faults and carries on with exit status 0
SIMULATOR_FAULT = re.compile(r"\berror\b|\bfatal\b|\bsorry\b", re.IGNORECASE)
# The kit's cell models draw these for timing checks that the bench does not use
KNOWN_COMPILE_NOTE = "sorry: ifnone with an edge-sensitive path is not supported"


class BenchError(RuntimeError):
    pass


def parse_run(text, decoder, test, design):
    """Failures and unknowns from one run's output, which must hold exactly one whole summary line."""
    where = f"{decoder} {design} {test}"
    for line in text.splitlines():
        if SIMULATOR_FAULT.search(line):
            raise BenchError(f"{where}: the simulator reported '{line.strip()}'")
    found = [line for line in text.splitlines() if "summary" in line]
    if len(found) != 1:
        raise BenchError(f"{where}: expected one summary line, found {len(found)}")
    match = SUMMARY.fullmatch(found[0].strip())
    if match is None:
        raise BenchError(f"{where}: unreadable summary line '{found[0].strip()}'")
    bench, name, label, checks, failures, unknowns = match.groups()
    if (bench, name, label) != (decoder, test, design):
        raise BenchError(f"{where}: the summary is for {bench} {label} {name}")
    expected = DECODERS[decoder][test]
    if int(checks) != expected:
        raise BenchError(f"{where}: {checks} checks made, {expected} expected")
    return int(failures), int(unknowns)


def sources(decoder, design):
    """Testbench and design files of one decoder, as RTL or as the gate netlist."""
    testbench = ROOT / f"benches/logic/{decoder}_tb.sv"
    if design == "rtl":
        return [testbench, ROOT / f"rtl/{decoder}.sv"]
    return [testbench, ROOT / f"build/logic/{decoder}.v"] + GATE_MODELS


def compile_design(decoder, design, folder):
    paths = sources(decoder, design)
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{decoder} {design}: {path} is missing")
    image = folder / f"{decoder}_{design}.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in paths],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{decoder}_{design}.compile.log").write_text(log)
    notes = [line for line in log.splitlines() if line.strip() and KNOWN_COMPILE_NOTE not in line]
    if done.returncode != 0 or notes or not image.is_file():
        raise BenchError(f"{decoder} {design}: iverilog failed ({done.returncode}): {notes[:1]}")
    return image


def run_test(image, decoder, design, test, folder):
    done = subprocess.run(["vvp", "-n", str(image), f"+test={test}", f"+design={design}"],
                          cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{decoder}_{design}_{test}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{decoder} {design} {test}: vvp exited with {done.returncode}")
    return parse_run(text, decoder, test, design)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # Run both tests of each decoder on its RTL and on its gate netlist
    counts = {}
    for decoder, checks in DECODERS.items():
        counts[decoder] = [0, 0]
        for design in DESIGNS:
            print(f"logic: compiling {decoder} {design}", flush=True)
            image = compile_design(decoder, design, folder)
            for test in checks:
                failures, unknowns = run_test(image, decoder, design, test, folder)
                print(f"logic: {decoder} {design} {test}: {checks[test]} checks, {failures} failures, "
                      f"{unknowns} unknowns", flush=True)
                counts[decoder][0] += failures
                counts[decoder][1] += unknowns

    for decoder, (failures, unknowns) in counts.items():
        short = decoder.removeprefix("fx_")
        print(f"{short}_failures = {failures}")
        print(f"{short}_unknowns = {unknowns}")
    print(f"failures = {sum(failures for failures, _ in counts.values())}")
    print(f"unknowns = {sum(unknowns for _, unknowns in counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
