"""Write an extracted netlist with each set of identical parallel fingers as one device with m.

Magic extracts one transistor for every drawn finger, about 350 in fx_amp
against the 48 devices of its schematic. Fingers that share all four nets,
their width and length, and the same drain and source areas and perimeters are
the same device drawn several times; the kit's MOS subcircuit passes m to the
PSP model as mult, which scales its currents, charges and noise by m. So the
merged netlist simulates as the fingers do, with about a sixth as many devices
to evaluate. Everything else in the netlist (wiring capacitors, resistors, MIM
capacitors, the ties that signoff writes) is copied as it stands.

A finger whose drain and source areas differ from its neighbours' (an edge
finger, or one beside a dummy) keeps its own line. Source and drain may be
exchanged between fingers, since the PSP model is symmetric; each finger's
areas go with its own terminals.

In a mismatch sample the kit draws each instance's threshold and mobility
shifts with a sigma divided by sqrt(m * w * l), which is the spread of m
separate fingers' average. Its width and length draws (4 nm and 2 nm) are not
divided by m, so one merged device shares the draw that separate fingers would
average: this part of the mismatch is larger in the merged netlist than in the
drawn one.

Usage: python3 -m foulex.fingers EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    """A device line that this script can't read."""


def parse_mos(line):
    """Name, nodes, model and ordered parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][:1].upper() != "X" or words[5].lower() not in MOS_MODELS:
        return None
    params = []
    for word in words[6:]:
        if word.count("=") != 1 or not all(word.split("=")):
            raise NetlistError(f"unreadable parameter {word!r} in: {line.strip()}")
        key, value = word.split("=")
        params.append((key.lower(), value))
    keys = [key for key, _ in params]
    if len(set(keys)) != len(keys):
        raise NetlistError(f"a parameter is given twice in: {line.strip()}")
    missing = {"w", "l", "as", "ad", "ps", "pd"} - set(keys)
    if missing:
        raise NetlistError(f"no {', '.join(sorted(missing))} in: {line.strip()}")
    return words[0], words[1:5], words[5], params


def multiplier(value):
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
        raise NetlistError(f"m={value} is not a whole number of devices")
    return int(value)


def finger_key(nodes, model, params):
    """What two fingers must share to be one device: model, gate, bulk, every size, and the two terminals with their areas."""
    drain, gate, source, bulk = nodes
    values = dict(params)
    sides = sorted([(drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])])
    others = tuple(sorted((key, value) for key, value in params if key not in ("ad", "pd", "as", "ps", "m")))
    return model.lower(), gate, bulk, others, tuple(sides)


def merge_lines(lines):
    """The lines with each set of identical parallel fingers in a subcircuit written once, with m their count."""
    out, groups, inside = [], {}, False

    def flush():
        for name, nodes, model, params, count in groups.values():
            kept = [(key, value) for key, value in params if key != "m"]
            text = " ".join(f"{key}={value}" for key, value in kept)
            out.append(f"{name} {' '.join(nodes)} {model} {text}" + (f" m={count}" if count > 1 else "") + "\n")
        groups.clear()

    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+") and inside:
            # a continued card could belong to a merged device, whose line is written elsewhere
            raise NetlistError(f"a continuation line inside a subcircuit: {line.strip()}")
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            flush()
            inside = False
        device = parse_mos(line) if inside else None
        if device is None:
            out.append(line if line.endswith("\n") else line + "\n")
            continue
        name, nodes, model, params = device
        count = multiplier(dict(params).get("m", "1"))
        key = finger_key(nodes, model, params)
        if key in groups:
            groups[key][4] += count
        else:
            groups[key] = [name, nodes, model, params, count]
    if groups:
        raise NetlistError("the netlist ends inside a subcircuit")
    return out


def device_count(lines):
    """Transistors in the lines, each counted m times."""
    total = 0
    for line in lines:
        device = parse_mos(line)
        if device:
            total += multiplier(dict(device[3]).get("m", "1"))
    return total


def main():
    source, target = map(Path, sys.argv[1:3])
    lines = source.read_text().splitlines(keepends=True)
    merged = merge_lines(lines)
    before, after = device_count(lines), device_count(merged)
    if before != after:
        raise SystemExit(f"fingers: {before} transistors went in and {after} came out")
    rows = sum(1 for line in merged if parse_mos(line))
    header = (f"* {source.name} with its identical parallel fingers merged into {rows} devices with m "
              f"({before} fingers), written by foulex/fingers.py\n")
    target.write_text(header + "".join(merged))
    print(f"fingers: {before} fingers in {rows} devices, written to {target}")


if __name__ == "__main__":
    main()
