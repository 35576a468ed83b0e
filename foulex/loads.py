"""Gate loads on the decoder outputs"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from foulex import gates, kit

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = kit.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = {"VSS": "vss", "VDD": "vdd"}


@dataclass(frozen=True)
class Decoder:
    name: str
    top: str
    netlists: tuple
    outputs: tuple
    buses: tuple
    wire_um: dict


# Control wiring of fx_ctrl, one estimate for every output: 1 mm of routing, a trunk past the
# three slices with a branch to each bank. No layout of the filter exists to measure it from.
FX_CTRL_WIRE_UM = 1000.0

# Wiring of fx_pair. EN1 and EN2 each take the same 1 mm into their own filter, to its fx_bias
# and fx_ctrl. HOLD takes 100 um to fx_sum and 300 um along path 2's four output pins, which is
# fx_sum's own estimate of the run beside those pins.
FX_PAIR_WIRE_UM = {"EN1": 1000.0, "EN2": 1000.0, "HOLD": 400.0}

DECODERS = {
    "fx_ctrl": Decoder(
        name="fx_ctrl", top="foulex",
        netlists=(ROOT / "spice/foulex.sp", ROOT / "spice/fx_slice.sp",
                  *(ROOT / f"spice/fx_capbank{stage}.sp" for stage in (1, 2, 3))),
        outputs=("TW3", "TW2", "TW1", "TW0", "TN3", "TN2", "TN1", "TN0", "FN"),
        buses=("TW", "TN"),
        wire_um=dict.fromkeys(("TW3", "TW2", "TW1", "TW0", "TN3", "TN2", "TN1", "TN0", "FN"), FX_CTRL_WIRE_UM)),
    "fx_pair": Decoder(
        name="fx_pair", top="foulex_dual",
        netlists=(ROOT / "spice/foulex_dual.sp", ROOT / "spice/fx_sum.sp", ROOT / "spice/foulex.sp",
                  ROOT / "spice/fx_bias.sp", ROOT / "build/spice/fx_ctrl.sp"),
        outputs=("EN1", "EN2", "HOLD"),
        buses=(),
        wire_um=FX_PAIR_WIRE_UM),
}

# Gate capacitance per area in F/m2, by model, length in nm and the level of drain and source.
# Each is the charge that ramps a W = 10 um gate from 0 to VDD, over the swing and W*L, from one
# ngspice run of gate_deck() at tt, 1.2 V, 27 C (python3 -m foulex.loads --gate-run build/gate_cap).
# It averages the off and on states that the device passes through. Switches sit at VDD/3 (vcm);
# a device whose source is a supply rail is measured with drain and source on that rail.
GATE_CAPACITANCE = {
    ("sg13_lv_nmos", 200, "vcm"): 8.906e-3,
    ("sg13_lv_nmos", 130, "vcm"): 11.020e-3,
    ("sg13_lv_nmos", 130, "vss"): 13.030e-3,
    ("sg13_lv_pmos", 130, "vdd"): 11.060e-3,
    ("sg13_lv_pmos", 1000, "vdd"): 9.355e-3,
}

# The ihp-sg13g2 platform's signal-wire capacitance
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
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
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


def read_liberty_pins(path=LIBERTY):
    """Direction and capacitance in farads of every pin of every cell in a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    text = path.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    if unit is None or unit.group(1).lower() not in ("pf", "ff"):
        raise ValueError(f"{path.name}: no capacitive_load_unit of 1 pF or 1 fF")
    scale = 1e-12 if unit.group(1).lower() == "pf" else 1e-15

    cells = {}
    depth = 0
    cell = pin = None
    cell_depth = pin_depth = None
    for line in text.splitlines():
        words = line.strip()
        opened = re.match(r"(cell|pin)\s*\(\s*\"?([\w\[\]]+)\"?\s*\)\s*\{", words)
        if opened and opened.group(1) == "cell":
            cell, cell_depth = opened.group(2), depth
            cells[cell] = {}
        elif opened and cell is not None and depth == cell_depth + 1:
            pin, pin_depth = opened.group(2), depth
            cells[cell][pin] = {}
        elif pin is not None and depth == pin_depth + 1:
            attribute = re.fullmatch(r"(direction|capacitance)\s*:\s*\"?([^\";]+)\"?\s*;", words)
            if attribute and attribute.group(1) == "direction":
                cells[cell][pin]["direction"] = attribute.group(2)
            elif attribute:
                try:
                    cells[cell][pin]["capacitance"] = float(attribute.group(2)) * scale
                except ValueError:
                    raise ValueError(f"{path.name}: {cell} pin {pin}: capacitance "
                                     f"'{attribute.group(2)}' is not a number") from None
        depth += words.count("{") - words.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
        if cell is not None and depth <= cell_depth:
            cell = None
    if depth != 0:
        raise ValueError(f"{path.name}: unbalanced braces")
    if not cells:
        raise ValueError(f"{path.name}: no cells")
    return cells


def device_level(source):
    """Level at which drain and source sit: a supply rail, or VDD/3 for a switch."""
    return SUPPLIES.get(source, "vcm")


def gate_loads(subckts, top, nets, skip, cell_ports, liberty):
    """MOS gates and standard-cell input pins on the given top-level nets, by net."""
    found = {net: dict(mos={}, pins={}) for net in nets}

    def walk(name, mapping, given, path):
        cell = subckts[name]
        scope = {}
        for key, text in cell["defaults"].items():
            scope[key] = given[key] if key in given else value(text, scope)
        for key, text in cell["params"]:
            scope[key] = value(text, scope)

        for instance in cell["instances"]:
            here = [mapping.get(node, node if path == top else f"{path}.{node}") for node in instance["nodes"]]
            where = f"{path}.{instance['name']}"
            touched = [net for net in here if net in found]
            if path == top and instance["name"] == skip or not touched:
                continue

            # Gate of a MOS
            if instance["cell"] in MOS_MODELS:
                if any(net in found for index, net in enumerate(here) if index != 1):
                    raise ValueError(f"{where}: a decoder output reaches a terminal other than the gate")
                width = value(instance["settings"]["w"], scope)
                length = value(instance["settings"]["l"], scope)
                count = value(instance["settings"].get("m", "1"), scope)
                key = (instance["cell"], round(length * 1e9), device_level(here[2]))
                entry = found[here[1]]["mos"].setdefault(key, dict(devices=0, width=0.0, area=0.0))
                entry["devices"] += count
                entry["width"] += count * width
                entry["area"] += count * width * length

            # Input pin of a standard cell
            elif instance["cell"] in cell_ports:
                ports = cell_ports[instance["cell"]]
                pins = liberty.get(instance["cell"])
                if pins is None:
                    raise ValueError(f"{where}: {instance['cell']} is not in the Liberty file")
                if len(ports) != len(here):
                    raise ValueError(f"{where}: {len(here)} nodes for {len(ports)} ports of {instance['cell']}")
                for port, net in zip(ports, here):
                    if net not in found:
                        continue
                    pin = pins.get(port, {})
                    if pin.get("direction") != "input" or "capacitance" not in pin:
                        raise ValueError(f"{where}: a decoder output reaches {instance['cell']} pin {port}, "
                                         f"which is not an input with a capacitance")
                    key = (instance["cell"], port)
                    found[net]["pins"][key] = found[net]["pins"].get(key, 0) + 1

            # A block, walked with its parameters
            elif instance["cell"] in subckts:
                child = subckts[instance["cell"]]
                if len(child["ports"]) != len(here):
                    raise ValueError(f"{where}: {len(here)} nodes for {len(child['ports'])} ports of "
                                     f"{instance['cell']}")
                settings = {key: value(text, scope) for key, text in instance["settings"].items()}
                walk(instance["cell"], dict(zip(child["ports"], here)), settings, where)

            else:
                raise ValueError(f"{where}: a decoder output reaches {instance['cell']}, whose load is not known")

    if top not in subckts:
        raise ValueError(f"no .subckt {top}")
    walk(top, {port: port for port in subckts[top]["ports"]}, {}, top)
    return found


def decoder_nets(decoder, subckts):
    """Name of the decoder instance in the top cell, and the top-level net on each output."""
    found = [instance for instance in subckts[decoder.top]["instances"] if instance["cell"] == decoder.name]
    if len(found) != 1:
        raise ValueError(f"{decoder.top} holds {len(found)} instances of {decoder.name}, not one")
    nodes = found[0]["nodes"]
    # Port order of the gate netlist: VDD VSS, the inputs, then the outputs
    outputs = nodes[-len(decoder.outputs):]
    return found[0]["name"], dict(zip(decoder.outputs, outputs))


def output_loads(decoder=DECODERS["fx_ctrl"], paths=None, gate_capacitance=None, liberty=None):
    """Load on each decoder output in farads, with its gates, their area and the wire."""
    table = GATE_CAPACITANCE if gate_capacitance is None else gate_capacitance
    if not table:
        raise ValueError("no gate capacitance per area is set")
    subckts = read_subckts(decoder.netlists if paths is None else paths)
    instance, nets = decoder_nets(decoder, subckts)
    cell_ports = gates.read_cell_ports()
    pins = read_liberty_pins() if liberty is None else liberty
    found = gate_loads(subckts, decoder.top, set(nets.values()), instance, cell_ports, pins)

    loads = {}
    for output, net in nets.items():
        mos, cell_pins = found[net]["mos"], found[net]["pins"]
        if not mos and not cell_pins:
            raise ValueError(f"{output} ({net}) drives no gate")
        gate = 0.0
        for key, entry in mos.items():
            if not table.get(key, 0) > 0:
                raise ValueError(f"{output}: no gate capacitance for {key[0]} at L = {key[1]} nm, "
                                 f"drain and source at {key[2]}")
            gate += table[key] * entry["area"]
        pin = sum(count * pins[cell][port]["capacitance"] for (cell, port), count in cell_pins.items())
        wire = decoder.wire_um[output] * WIRE_CAPACITANCE_PER_UM
        loads[output] = dict(devices=sum(entry["devices"] for entry in mos.values()),
                             width=sum(entry["width"] for entry in mos.values()),
                             area=sum(entry["area"] for entry in mos.values()),
                             gate=gate, pins=sum(cell_pins.values()), pin=pin, wire=wire,
                             total=gate + pin + wire)
    return loads


def gate_deck(model="sg13_lv_nmos", length_nm=200, level="vcm", corner="tt"):
    rail = {"vss": "0", "vdd": "{vdd}", "vcm": "{vdd/3}"}[level]
    bulk = "0" if "nmos" in model else "vdd"
    return "\n".join([
        f"Gate charge of {model} at L = {length_nm / 1000:g} um",
        kit.header(corner),
        f".param vlevel={rail}",
        "vsupply vdd 0 {vdd}",
        f"xm d g s {bulk} {model} w=10u l={length_nm}n ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u",
        "vd d 0 {vlevel}",
        "vs s 0 {vlevel}",
        "vg g 0 pwl(0 0 1u {vdd})",
        ".tran 2n 1u",
        ".meas tran charge integ i(vg) from=0 to=1u",
        ".meas tran swing find v(g) at=1u",
        ".end",
    ])


def measure_gate_capacitance(folder, model="sg13_lv_nmos", length_nm=200, level="vcm"):
    """Run one gate-charge deck and return F/m2."""
    name = f"gate_{model}_{length_nm}_{level}"
    log = kit.run(gate_deck(model, length_nm, level), Path(folder) / name, name)
    found = dict(re.findall(r"^\s*(charge|swing)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    if set(found) != {"charge", "swing"}:
        raise RuntimeError(f"gate-charge deck printed {sorted(found)}, not charge and swing")
    charge, swing = abs(float(found["charge"])), float(found["swing"])
    if not swing > 1.0:
        raise RuntimeError(f"gate swing {swing} V")
    return charge / swing / (10e-6 * length_nm * 1e-9)


def sdc_port(output, buses):
    """Port name in the RTL, e.g. TW3 of the bus TW becomes TW[3]."""
    match = re.fullmatch(r"([A-Z]+)(\d+)", output)
    if match and match.group(1) in buses:
        return f"{match.group(1)}[{match.group(2)}]"
    return output


def sdc_text(loads, buses):
    """set_load lines in pF, the Liberty unit of the kit's cells."""
    return "".join(f"set_load {entry['total'] * 1e12:.5f} [get_ports {{{sdc_port(output, buses)}}}]\n"
                   for output, entry in loads.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decoder", choices=sorted(DECODERS), help="one decoder only (default: both)")
    parser.add_argument("--gate-run", metavar="FOLDER", help="measure the gate capacitance table in ngspice")
    parser.add_argument("--sdc", metavar="FILE", help="write set_load lines for the decoder's outputs")
    args = parser.parse_args(argv)

    # Measure the gate capacitance table alone
    if args.gate_run:
        for model, length_nm, level in GATE_CAPACITANCE:
            per_area = measure_gate_capacitance(args.gate_run, model, length_nm, level)
            print(f"gate capacitance of {model}, L = {length_nm} nm, at {level} = {per_area * 1e3:.4f} fF/um2")
        return

    # Print the loads, and write them as SDC
    if args.sdc and not args.decoder:
        parser.error("--sdc needs --decoder")
    for name in [args.decoder] if args.decoder else DECODERS:
        decoder = DECODERS[name]
        loads = output_loads(decoder)
        for output, entry in loads.items():
            print(f"loads: {name} {output}: {entry['devices']:.0f} MOS gates, W = {entry['width'] * 1e6:.2f} um, "
                  f"gate {entry['gate'] * 1e15:.1f} fF, {entry['pins']} cell pins {entry['pin'] * 1e15:.1f} fF, "
                  f"wire {entry['wire'] * 1e15:.1f} fF, total {entry['total'] * 1e15:.1f} fF")
        if args.sdc:
            Path(args.sdc).parent.mkdir(parents=True, exist_ok=True)
            Path(args.sdc).write_text(sdc_text(loads, decoder.buses))
            print(f"loads: wrote {args.sdc}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"loads: {error}", file=sys.stderr)
        sys.exit(1)
