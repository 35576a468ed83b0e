"""Write a drawn bank's extraction in fewer devices for the filter's benches.

Magic extracts each bank's nine 200 kOhm holds as 81 rppd segments, one
transistor for every finger of the switches, and the 39 dummy MIM units of the
ring with both plates on one net, so a bank holds about 200 devices against the
82 of its schematic, and the whole filter ran three to four times slower than
with the schematics. This script writes the same netlist with:

- each set of identical parallel fingers as one device with m (foulex/fingers.py);
- each MIM whose two plates are on one net left out, since it carries no current;
- each chain of rppd segments of one width, whose inner nodes join exactly two
  segment ends and nothing else but wiring capacitors and signoff's ties of
  floating pieces, as one rppd of the summed length. Each inner node's wiring
  capacitors move to the chain's two ends in proportion to its place along the
  chain, which keeps the chain's capacitance and its split between the ends for
  signals whose period is long against the chain's RC.

A merged rppd has two heads where the chain had many, so it leaves out the end
resistance of the heads between segments (about 70 Ohm per join at w = 0.5 um
against 200 kOhm) and their body capacitance, which the moved wiring stands for.

Usage: python3 -m foulex.chains EXTRACTED.spice REDUCED.spice
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from foulex import fingers

NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(u|n|p|f|m)?$", re.IGNORECASE)
SCALE = {None: 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise fingers.NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def split_subckt(lines):
    """Header lines, the subcircuit's card, its body and the lines after it; one subcircuit only."""
    starts = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise fingers.NetlistError("the netlist must hold exactly one subcircuit")
    return lines[:starts[0]], lines[starts[0]], lines[starts[0] + 1:ends[0]], lines[ends[0]:]


def parse(body):
    """Devices of the body as dicts: kind, name, nets, model, params (ordered), text."""
    devices = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            devices.append(dict(kind="text", text=line))
            continue
        if words[0].startswith("+"):
            raise fingers.NetlistError(f"a continuation line: {line.strip()}")
        head = words[0][0].upper()
        if head == "C":
            if len(words) != 4:
                raise fingers.NetlistError(f"unreadable capacitor: {line.strip()}")
            devices.append(dict(kind="C", name=words[0], nets=words[1:3], value=number(words[3])))
        elif head == "R" and len(words) == 4:
            devices.append(dict(kind="R", name=words[0], nets=words[1:3], value=number(words[3]), text=line))
        elif head == "X":
            plain = [word for word in words[1:] if "=" not in word]
            params = [tuple(word.split("=", 1)) for word in words[1:] if "=" in word]
            devices.append(dict(kind="X", name=words[0], nets=plain[:-1], model=plain[-1].lower(), params=params,
                                text=line))
        else:
            raise fingers.NetlistError(f"unknown device: {line.strip()}")
    return devices


def chains(devices, ports):
    """Chains of rppd segments as lists of (device, first net, second net) and the inner nets they free."""
    resistors = [device for device in devices if device["kind"] == "X" and device["model"] == "rppd"]
    touches = defaultdict(list)
    for device in devices:
        if device["kind"] == "X" and not (device["model"] == "cap_cmim" and device["nets"][0] == device["nets"][1]):
            terminals = device["nets"][:2] if device["model"] == "rppd" else device["nets"]
            for net in terminals:
                touches[net].append(device)
    width = {id(device): dict(device["params"]).get("w") for device in resistors}

    def inner(net):
        users = touches[net]
        return (net not in ports and len(users) == 2 and all(user["model"] == "rppd" for user in users)
                and width[id(users[0])] == width[id(users[1])])

    found, used = [], set()
    for start in resistors:
        if id(start) in used:
            continue
        # walk to one end of the chain, then along it
        device, net = start, start["nets"][0]
        seen = {id(device)}
        while inner(net):
            other = next(user for user in touches[net] if user is not device)
            if id(other) in seen:
                raise fingers.NetlistError(f"rppd segments form a loop at {net}")
            seen.add(id(other))
            device = other
            net = device["nets"][1] if device["nets"][0] == net else device["nets"][0]
        chain, near = [], net
        while True:
            far = device["nets"][1] if device["nets"][0] == near else device["nets"][0]
            chain.append((device, near, far))
            used.add(id(device))
            if not inner(far):
                break
            device = next(user for user in touches[far] if user is not device)
            near = far
        found.append(chain)
    return found


def reduce_lines(lines):
    """The bank's lines with fingers merged, shorted MIMs left out and rppd chains written as one device each."""
    head, card, body, tail = split_subckt(lines)
    ports = set(card.split()[2:])
    devices = parse(body)
    found = chains(devices, ports)

    # Each inner net's place along its chain, as the share that goes to the chain's far end
    share, ends = {}, {}
    for chain in found:
        lengths = [number(dict(device["params"])["l"]) for device, _, _ in chain]
        total, run = sum(lengths), 0.0
        for (device, near, far), length in zip(chain, lengths):
            run += length
            if far != chain[-1][2]:
                share[far] = run / total
                ends[far] = (chain[0][1], chain[-1][2])

    out = []
    capacitors = defaultdict(float)
    for device in devices:
        if device["kind"] == "C":
            a, b = device["nets"]
            parts = [(a, b, 1.0)]
            for index in (0, 1):
                spread = []
                for first, second, weight in parts:
                    pair = [first, second]
                    net = pair[index]
                    if net in share:
                        near, far = ends[net]
                        spread.append(tuple(pair[:index] + [near] + pair[index + 1:]) + (weight * (1 - share[net]),))
                        spread.append(tuple(pair[:index] + [far] + pair[index + 1:]) + (weight * share[net],))
                    else:
                        spread.append((first, second, weight))
                parts = spread
            for first, second, weight in parts:
                if first != second:
                    capacitors[tuple(sorted((first, second)))] += device["value"] * weight
        elif device["kind"] == "R" and any(net in share for net in device["nets"]):
            raise fingers.NetlistError(f"a resistor other than a chain's touches its inner net: {device['name']}")
        elif device["kind"] == "X" and device["model"] == "cap_cmim" and device["nets"][0] == device["nets"][1]:
            continue
        elif device["kind"] == "X" and device["model"] == "rppd":
            continue
        else:
            out.append(device["text"] if device["text"].endswith("\n") else device["text"] + "\n")

    # One rppd per chain, at the summed length
    for chain in found:
        first = chain[0][0]
        params = dict(first["params"])
        length = sum(number(dict(device["params"])["l"]) for device, _, _ in chain)
        rest = " ".join(f"{key}={value}" for key, value in first["params"] if key not in ("l", "w"))
        out.append(f"{first['name']} {chain[0][1]} {chain[-1][2]} {first['nets'][2]} rppd l={length * 1e6:.6g}u "
                   f"w={params['w']}" + (f" {rest}" if rest else "") + "\n")
    for index, ((a, b), value) in enumerate(sorted(capacitors.items())):
        out.append(f"Cw{index} {a} {b} {value:.6g}\n")
    merged = fingers.merge_lines([card] + out + ["." + "ends\n"])
    return head + merged[:-1] + tail, found


def main():
    source, target = map(Path, sys.argv[1:3])
    lines = source.read_text().splitlines(keepends=True)
    reduced, found = reduce_lines(lines)
    segments = sum(len(chain) for chain in found)
    before, after = fingers.device_count(lines), fingers.device_count(reduced)
    if before != after:
        raise SystemExit(f"chains: {before} transistors went in and {after} came out")
    header = (f"* {source.name} with {segments} rppd segments written as {len(found)} devices, shorted MIMs left out "
              f"and identical parallel fingers merged, written by foulex/chains.py\n")
    target.write_text(header + "".join(reduced))
    print(f"chains: {segments} rppd segments in {len(found)} devices, {before} fingers kept, written to {target}")


if __name__ == "__main__":
    main()
