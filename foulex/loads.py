"""Switch-gate loads on the fx_ctrl outputs"""

import argparse
import math
import re
import sys
from pathlib import Path

from foulex import kit

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "spice/foulex.sp", ROOT / "spice/fx_slice.sp",
            *(ROOT / f"spice/fx_capbank{stage}.sp" for stage in (1, 2, 3))]
TOP = "foulex"
DECODER = "fx_ctrl"
SWITCH = "sg13_lv_nmos"
SWITCH_LENGTH = 0.2e-6
DECODER_OUTPUTS = ("TW3", "TW2", "TW1", "TW0", "TN3", "TN2", "TN1", "TN0", "FN")

# Gate capacitance of sg13_lv_nmos at L = 0.2 um, 8.906 fF/um2, from one ngspice run of
# gate_deck() at tt, 1.2 V, 27 C (python3 -m foulex.loads --gate-run build/gate_cap). It is the
# charge that ramps a W = 10 um gate from 0 to VDD with drain and source at VDD/3, over the
# swing and W*L, so it averages the off and on states that the switch passes through.
GATE_CAPACITANCE = 8.906e-3

# Control wiring, one estimate for every output: 1 mm of routing, a trunk past the three
# slices with a branch to each bank, at the ihp-sg13g2 platform's signal-wire value of
# 0.173 fF/um. No layout of the filter exists to measure it from.
WIRE_LENGTH_UM = 1000.0
WIRE_CAPACITANCE_PER_UM = 0.173e-15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def value(text, scope):
    """A SPICE number or a {expression} over the parameters in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        names = dict(scope, sqrt=math.sqrt)
        try:
            return float(eval(expression, {"__builtins__": {}}, names))
        except Exception as error:
            raise ValueError(f"cannot evaluate '{text}': {error}") from None
    if text in scope:
        return scope[text]
    match = NUMBER.match(text)
    if match is None:
        raise ValueError(f"not a number: '{text}'")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    """Every .subckt: ports, default parameters, .param lines and instances."""
    subckts = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = subckts[name] = dict(ports=ports, defaults=defaults, params=[], instances=[])
            elif keyword == ".ends":
                current = None
            elif current is None:
                continue
            elif keyword == ".param":
                current["params"] += [tuple(part.split("=", 1)) for part in re.findall(r"\w+=(?:\{[^}]*\}|\S+)",
                                                                                  line[len(".param"):])]
            elif keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append(dict(name=words[0], nodes=nodes[:-1], cell=nodes[-1],
                                                 settings=settings))
    if not subckts:
        raise ValueError("no .subckt found")
    return subckts


def switch_gates(subckts, top=TOP):
    """Total gate width and area of the switches on every net of the top cell, by net."""
    totals = {}

    def walk(name, nets, given, path):
        cell = subckts[name]
        scope = {}
        for key, text in cell["defaults"].items():
            scope[key] = given[key] if key in given else value(text, scope)
        for key, text in cell["params"]:
            scope[key] = value(text, scope)

        for instance in cell["instances"]:
            here = [nets.get(node, node if path == top else f"{path}.{node}") for node in instance["nodes"]]
            if instance["cell"] == SWITCH:
                width = value(instance["settings"]["w"], scope)
                length = value(instance["settings"]["l"], scope)
                count = value(instance["settings"].get("m", "1"), scope)
                entry = totals.setdefault(here[1], dict(devices=0, width=0.0, area=0.0, lengths=set()))
                entry["devices"] += count
                entry["width"] += count * width
                entry["area"] += count * width * length
                entry["lengths"].add(round(length * 1e9))
            elif instance["cell"] in subckts:
                child = subckts[instance["cell"]]
                if len(child["ports"]) != len(here):
                    raise ValueError(f"{path}.{instance['name']}: {len(here)} nodes for "
                                     f"{len(child['ports'])} ports of {instance['cell']}")
                settings = {key: value(text, scope) for key, text in instance["settings"].items()}
                walk(instance["cell"], dict(zip(child["ports"], here)), settings, f"{path}.{instance['name']}")

    if top not in subckts:
        raise ValueError(f"no .subckt {top}")
    walk(top, {port: port for port in subckts[top]["ports"]}, {}, top)
    return totals


def decoder_nets(subckts, top=TOP):
    """Top-level net on each output of the decoder instance."""
    found = [instance for instance in subckts[top]["instances"] if instance["cell"] == DECODER]
    if len(found) != 1:
        raise ValueError(f"{top} holds {len(found)} instances of {DECODER}, not one")
    nodes = found[0]["nodes"]
    # Port order of the gate netlist: VDD VSS EN RANGE CODE3..CODE0, then the outputs
    outputs = nodes[-len(DECODER_OUTPUTS):]
    return dict(zip(DECODER_OUTPUTS, outputs))


def output_loads(paths=NETLISTS, gate_capacitance=None):
    """Load on each decoder output in farads, with its switch count and gate area."""
    gate_capacitance = GATE_CAPACITANCE if gate_capacitance is None else gate_capacitance
    if gate_capacitance is None or not gate_capacitance > 0:
        raise ValueError("no gate capacitance per area is set")
    subckts = read_subckts(paths)
    gates = switch_gates(subckts)
    loads = {}
    for output, net in decoder_nets(subckts).items():
        if net not in gates:
            raise ValueError(f"{output} ({net}) drives no {SWITCH} gate")
        entry = gates[net]
        if entry["lengths"] != {round(SWITCH_LENGTH * 1e9)}:
            raise ValueError(f"{output}: switch lengths {sorted(entry['lengths'])} nm, not {SWITCH_LENGTH * 1e9:.0f}")
        gate = gate_capacitance * entry["area"]
        wire = WIRE_LENGTH_UM * WIRE_CAPACITANCE_PER_UM
        loads[output] = dict(devices=entry["devices"], width=entry["width"], area=entry["area"], gate=gate,
                             wire=wire, total=gate + wire)
    return loads


def gate_deck(corner="tt"):
    return "\n".join([
        "Gate charge of sg13_lv_nmos at L = 0.2 um",
        kit.header(corner),
        ".param vcm={vdd/3}",
        "xm d g s 0 sg13_lv_nmos w=10u l=0.2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u",
        "vd d 0 {vcm}",
        "vs s 0 {vcm}",
        "vg g 0 pwl(0 0 1u {vdd})",
        ".tran 2n 1u",
        ".meas tran charge integ i(vg) from=0 to=1u",
        ".meas tran swing find v(g) at=1u",
        ".end",
    ])


def measure_gate_capacitance(folder):
    """Run the gate-charge deck once and return F/m2."""
    log = kit.run(gate_deck(), folder, "gate_cap")
    found = dict(re.findall(r"^\s*(charge|swing)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    if set(found) != {"charge", "swing"}:
        raise RuntimeError(f"gate-charge deck printed {sorted(found)}, not charge and swing")
    charge, swing = abs(float(found["charge"])), float(found["swing"])
    if not swing > 1.0:
        raise RuntimeError(f"gate swing {swing} V")
    return charge / swing / (10e-6 * SWITCH_LENGTH)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gate-run", metavar="FOLDER", help="measure the gate capacitance per area in ngspice")
    parser.add_argument("--sdc", metavar="FILE", help="write set_load lines for the decoder's outputs")
    args = parser.parse_args(argv)

    # Measure the gate capacitance alone
    if args.gate_run:
        per_area = measure_gate_capacitance(args.gate_run)
        print(f"gate capacitance = {per_area * 1e3:.4f} fF/um2")
        return

    # Print the loads, and write them as SDC
    loads = output_loads()
    for output, entry in loads.items():
        print(f"loads: {output}: {entry['devices']:.0f} switches, W = {entry['width'] * 1e6:.2f} um, "
              f"gate {entry['gate'] * 1e15:.1f} fF, wire {entry['wire'] * 1e15:.1f} fF, "
              f"total {entry['total'] * 1e15:.1f} fF")
    if args.sdc:
        Path(args.sdc).parent.mkdir(parents=True, exist_ok=True)
        Path(args.sdc).write_text(sdc_text(loads))
        print(f"loads: wrote {args.sdc}")


def sdc_port(output):
    """Port name of the RTL bus bit, e.g. TW3 becomes TW[3]."""
    match = re.fullmatch(r"([A-Z]+)(\d+)", output)
    return f"{match.group(1)}[{match.group(2)}]" if match else output


def sdc_text(loads):
    """set_load lines in pF, the Liberty unit of the kit's cells."""
    return "".join(f"set_load {entry['total'] * 1e12:.5f} [get_ports {{{sdc_port(output)}}}]\n"
                   for output, entry in loads.items())


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"loads: {error}", file=sys.stderr)
        sys.exit(1)
