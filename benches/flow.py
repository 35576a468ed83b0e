#!/usr/bin/env python3
"""OpenROAD flow of the decoders"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import loads  # noqa: E402

FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = FLOW_HOME / "platforms/ihp-sg13g2/lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Decoders, each with the prefix of its figures
PREFIXES = {"fx_ctrl": "", "fx_pair": "pair_"}
TOOLS = ("make", "openroad", "yosys", "klayout")
RUN_FOLDERS = ("logs", "objects", "reports", "results")

REPORT_LINE = re.compile(r"flow_report: (\w+) = (\S+)")
NUMBERS = ("unannotated_drivers", "setup_endpoints", "hold_endpoints", "setup_slack_ns", "hold_slack_ns",
           "electrical_violations", "antenna_nets")
REQUIRED = ("corner", "unannotated_drivers", "setup_endpoints", "hold_endpoints", "setup_slack_ns", "hold_slack_ns",
            "electrical_violations", "end")
SLOW_ONLY = ("antenna_nets", "drc_report")
DRC_FIELDS = ("violation type:", "srcs:", "bbox =")


class FlowError(RuntimeError):
    pass


def parse_report(text, corner, outputs):
    """Figures that flow/report.tcl printed for one corner of a decoder with this many outputs."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow_report:"):
            continue
        match = REPORT_LINE.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"{corner}: unreadable report line '{line.strip()}'")
        name, word = match.groups()
        if name in found:
            raise FlowError(f"{corner}: {name} reported twice")
        if name in NUMBERS:
            try:
                found[name] = float(word)
            except ValueError:
                raise FlowError(f"{corner}: {name} is not a number: '{word}'") from None
        else:
            found[name] = word
    required = REQUIRED + (SLOW_ONLY if corner == "slow" else ())
    missing = [name for name in required if name not in found]
    if missing:
        raise FlowError(f"{corner}: the report lacks {', '.join(missing)}")
    if found["corner"] != corner:
        raise FlowError(f"{corner}: the report is for corner {found['corner']}")
    if found["unannotated_drivers"] != 0:
        raise FlowError(f"{corner}: {found['unannotated_drivers']:.0f} drivers lack extracted parasitics")
    for check in ("setup_endpoints", "hold_endpoints"):
        if found[check] != outputs:
            raise FlowError(f"{corner}: {found[check]:.0f} {check.split('_')[0]} endpoints timed, not {outputs}")
    for slack in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(found[slack]) < 1e3:
            raise FlowError(f"{corner}: {slack} = {found[slack]}, so no path was timed")
    return found


def count_drc(text, name):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith(DRC_FIELDS):
            raise FlowError(f"{name}: unreadable line '{line}'")
        if line.startswith("violation type:"):
            count += 1
    if text.strip() and count == 0:
        raise FlowError(f"{name}: no violation entries in a report that is not empty")
    return count


def worst_slack(found):
    return min(found["setup_slack_ns"], found["hold_slack_ns"])


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_metrics(logs):
    """DRC and antenna counts that the detailed router recorded."""
    try:
        metrics = json.loads(read_file(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"{logs / '5_2_route.json'}: {error}") from None
    found = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"{logs / '5_2_route.json'} has no count {key}")
        found[key] = metrics[key]
    return found["detailedroute__route__drc_errors"], found["detailedroute__antenna__violating__nets"]


def write_loads(decoder, path):
    """SDC loads on the decoder's outputs, from the gates that they drive."""
    found = loads.output_loads(decoder)
    for output, entry in found.items():
        print(f"flow: {decoder.name}: load on {output}: {entry['total'] * 1e15:.1f} fF", flush=True)
    path.write_text(loads.sdc_text(found, decoder.buses))


def run_flow(name, folder, environment):
    log = folder / "flow.log"
    print(f"flow: running the ORFS flow of {name} in {folder} (log in {log.name})", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["make", "-f", str(FLOW_HOME / "Makefile"),
                               f"DESIGN_CONFIG={FLOW / name / 'config.mk'}", "NUM_CORES=1"],
                              cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    print(f"flow: the flow of {name} took {(time.monotonic() - start) / 60:.1f} min", flush=True)
    if done.returncode != 0:
        raise FlowError(f"{name}: the flow failed ({done.returncode}); see {log}")


def report_corner(name, folder, results, corner, outputs, environment):
    environment = dict(environment, FLOW_CORNER=corner, FLOW_CORNER_LIB=str(CORNERS[corner]),
                       FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / name / "constraint.sdc"),
                       FLOW_DRC_REPORT=str(folder / "final_drc.rpt"))
    log = folder / f"report_{corner}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{name} {corner}: the timing report failed ({done.returncode}); see {log}")
    try:
        return parse_report(done.stdout, corner, outputs)
    except FlowError as error:
        raise FlowError(f"{name} {error}") from None


def clear(folder):
    """Remove the last run's results from a decoder's folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in RUN_FOLDERS + ("final_drc.rpt",):
        target = folder / name
        if target.is_dir():
            shutil.rmtree(target)
        elif target.exists():
            target.unlink()


def route_decoder(name, folder):
    """Route one decoder, time it at both corners and return its violations and slacks."""
    decoder = loads.DECODERS[name]
    clear(folder)

    # Write the loads and run the flow
    environment = dict(os.environ, FLOW_LOADS=str(folder / "loads.sdc"), TMPDIR="/tmp")
    write_loads(decoder, folder / "loads.sdc")
    run_flow(name, folder, environment)

    # Read the router's counts
    results = folder / f"results/ihp-sg13g2/{name}/base"
    reports = folder / f"reports/ihp-sg13g2/{name}/base"
    route_drc, route_antennas = route_metrics(folder / f"logs/ihp-sg13g2/{name}/base")
    listed = count_drc(read_file(reports / "5_route_drc.rpt"), f"{name} 5_route_drc.rpt")
    if listed != route_drc:
        raise FlowError(f"{name}: the router recorded {route_drc} DRC errors and listed {listed}")
    print(f"flow: {name}: router: {route_drc} DRC violations, {route_antennas} antenna nets", flush=True)

    # Time each corner alone on the routed, extracted design
    figures = {}
    for corner in CORNERS:
        figures[corner] = report_corner(name, folder, results, corner, len(decoder.outputs), environment)
        found = figures[corner]
        print(f"flow: {name}: {corner}: setup {found['setup_slack_ns']:.3f} ns, hold {found['hold_slack_ns']:.3f} ns, "
              f"{found['electrical_violations']:.0f} slew, capacitance or fanout violations", flush=True)

    # Check the final layout again
    final_drc = count_drc(read_file(Path(figures["slow"]["drc_report"])), f"{name} final_drc.rpt")
    final_antennas = int(figures["slow"]["antenna_nets"])
    print(f"flow: {name}: final layout: {final_drc} DRC violations, {final_antennas} antenna nets", flush=True)

    violations = (max(route_drc, final_drc) + max(route_antennas, final_antennas)
                  + sum(int(found["electrical_violations"]) for found in figures.values()))
    return violations, {corner: worst_slack(found) for corner, found in figures.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the tools and inputs
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    netlists = [ROOT / f"build/logic/{name}.v" for name in PREFIXES]
    for path in [FLOW_HOME / "Makefile"] + netlists + list(CORNERS.values()):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # Route each decoder in its own folder, and print the figures once both are done
    results = {name: route_decoder(name, folder / name) for name in PREFIXES}
    for name, prefix in PREFIXES.items():
        violations, slacks = results[name]
        print(f"{prefix}violations = {violations}")
        for corner, slack in slacks.items():
            print(f"{prefix}slack_{corner}_ns = {slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
