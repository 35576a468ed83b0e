#!/usr/bin/env python3
"""fx_ctrl logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TESTBENCH = ROOT / "benches/logic/fx_ctrl_tb.sv"

DESIGNS = {
    "rtl": [ROOT / "rtl/fx_ctrl.sv"],
    "gates": [ROOT / "build/logic/fx_ctrl.v", CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
}

# Checks that each test makes when it runs to its end
CHECKS = {"function": 2208, "unknown": 1027}

SUMMARY = re.compile(r"fx_ctrl_tb summary: test=(\w+) design=(\w+) checks=(\d+) failures=(\d+) unknowns=(\d+)")
# Icarus reports some run-time faults and carries on with exit status 0
SIMULATOR_FAULT = re.compile(r"\berror\b|\bfatal\b|\bsorry\b", re.IGNORECASE)
# The kit's cell models draw these for timing checks that the bench does not use
KNOWN_COMPILE_NOTE = "sorry: ifnone with an edge-sensitive path is not supported"


class BenchError(RuntimeError):
    pass


def parse_run(text, test, design):
    """Failures and unknowns from one run's output, which must hold exactly one whole summary line."""
    for line in text.splitlines():
        if SIMULATOR_FAULT.search(line):
            raise BenchError(f"{design} {test}: the simulator reported '{line.strip()}'")
    found = [line for line in text.splitlines() if "summary" in line]
    if len(found) != 1:
        raise BenchError(f"{design} {test}: expected one summary line, found {len(found)}")
    match = SUMMARY.fullmatch(found[0].strip())
    if match is None:
        raise BenchError(f"{design} {test}: unreadable summary line '{found[0].strip()}'")
    name, label, checks, failures, unknowns = match.groups()
    if (name, label) != (test, design):
        raise BenchError(f"{design} {test}: the summary is for {label} {name}")
    if int(checks) != CHECKS[test]:
        raise BenchError(f"{design} {test}: {checks} checks made, {CHECKS[test]} expected")
    return int(failures), int(unknowns)


def compile_design(design, folder):
    sources = [TESTBENCH] + DESIGNS[design]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{design}: {path} is missing")
    image = folder / f"{design}.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{design}.compile.log").write_text(log)
    notes = [line for line in log.splitlines() if line.strip() and KNOWN_COMPILE_NOTE not in line]
    if done.returncode != 0 or notes or not image.is_file():
        raise BenchError(f"{design}: iverilog failed ({done.returncode}): {notes[:1]}")
    return image


def run_test(image, design, test, folder):
    done = subprocess.run(["vvp", "-n", str(image), f"+test={test}", f"+design={design}"],
                          cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{design}_{test}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{design} {test}: vvp exited with {done.returncode}")
    return parse_run(text, test, design)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # Run both tests on the RTL and on the gate netlist
    failures = unknowns = 0
    for design in DESIGNS:
        print(f"logic: compiling {design}", flush=True)
        image = compile_design(design, folder)
        for test in CHECKS:
            found_failures, found_unknowns = run_test(image, design, test, folder)
            print(f"logic: {design} {test}: {CHECKS[test]} checks, {found_failures} failures, "
                  f"{found_unknowns} unknowns", flush=True)
            failures += found_failures
            unknowns += found_unknowns

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
