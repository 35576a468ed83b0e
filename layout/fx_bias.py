# fx_bias layout
from pathlib import Path

import gdstk

from drawing import (BAND_GAP, LINE_PITCH, Floor, check_centroids, check_sizes, flatten, label, mirror, rect,
                     si, snap, via, write)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/fx_bias.gds"
PNG = ROOT / "doc/fx_bias_layout.png"

# Metal4 spines of the nets that leave their band; RS, VDD and VSS are set from the floor plan
SPINES = {
    "VCM": [-13.2], "VNC": [-12.0], "IBIAS": [-10.8], "ENB": [-9.6], "NG": [-7.2], "PG": [-6.0],
    "DT": [22.8], "IREF1": [24.0], "IREF2": [25.2], "IREF3": [26.4], "IREF4": [27.6], "IREF5": [28.8],
    "IREF6": [30.0], "EN": [31.2],
}
RESISTOR_PITCH = 1.5
WIDE_PITCH = 2.0
PASSIVE_GAP = 2.0
MIRRORED = ["xmsd", "xmo1", "xmo2", "xmo3", "xmnb", "xmna", "xmo4", "xmo5", "xmo6"]
CASCODES = ["xmc1", "xmc2", "xmc3", "xmcb", "xmca", "xmc4", "xmc5", "xmc6"]


def band_lines(y0, count):
    """Heights of the Metal3 lines that Floor.band draws below a band starting at y0, nearest the ring first."""
    return [y0 + LINE_PITCH * (count - k - 0.5) for k in range(count)]


class BiasFloor(Floor):
    def __init__(self, library, cell, devices):
        super().__init__(library, cell, devices, SPINES)
        self.units_drawn = {}
        self.gm_groups = []

    def check(self, unit, ring_net):
        super().check(unit, ring_net)
        self.units_drawn.setdefault(unit.device, []).append(unit)

    def place_resistor(self, cell, heads, x, y_bottom):
        """A resistor segment with its heads centred on x and its lowest shape at y_bottom; returns the head centres."""
        (_, by0), _ = cell.bounding_box()
        hx = (heads[0][0] + heads[0][2]) / 2
        uy = y_bottom - by0
        self.cell.add(gdstk.Reference(cell, (snap(x - hx), snap(uy))))
        return [(x, uy + (head[1] + head[3]) / 2) for head in heads], uy

    def lead(self, x, y_head, net, y_line):
        """A resistor head on Metal2 to a Metal3 line above or below it."""
        via(self.cell, x, y_head, "Metal1", "Metal2")
        rect(self.cell, "Metal2", x - 0.145, min(y_head, y_line) - 0.145, x + 0.145, max(y_head, y_line) + 0.145)
        via(self.cell, x, y_line, "Metal2", "Metal3")
        self.point(y_line, net, x)

    def join(self, cell_heads, first, second, index, uy):
        hx0, hy0, hx1, hy1 = cell_heads[index]
        rect(self.cell, "Metal1", first - 0.23, uy + hy0, second + 0.23, uy + hy1)

    def passives(self, x_left, y_bottom, lower):
        """The VCM divider between dummies, the reference resistor and the cascode-bias snake, in one row."""
        divider, divider_heads = self.resistor("xrd1", 1)
        for name in ("xrd2", "xrd3"):
            if self.resistor(name, 1)[0] is not divider:
                raise SystemExit("layout: the divider units differ")
        # The reference resistor stays one segment, since each added pair of heads would add rppd's end resistance
        reference, reference_heads = self.resistor("xrref", 1)
        snake_count = 8
        snake, snake_heads = self.resistor("xrnc", snake_count)

        # Divider units: dummy, xrd1, xrd2, xrd3, dummy
        xs = [x_left + RESISTOR_PITCH * index for index in range(5)]
        placed = [self.place_resistor(divider, divider_heads, x, y_bottom) for x in xs]
        uy = placed[0][1]
        (_, bottom), (_, top) = placed[0][0]
        for x in (xs[0], xs[4]):
            via(self.cell, x, top, "Metal1", "Metal2")
            rect(self.cell, "Metal2", x - 0.145, bottom, x + 0.145, top + 0.145)
            self.lead(x, bottom, "VSS", lower["VSS"])
        self.join(divider_heads, xs[1], xs[2], 0, uy)
        self.join(divider_heads, xs[2], xs[3], 1, uy)
        self.lead(xs[3], bottom, "VSS", lower["VSS"])
        tops = [top]

        # Reference resistor with both leads up on Metal2, side by side over its width
        x_reference = xs[4] + PASSIVE_GAP + WIDE_PITCH / 2
        ((_, low), (_, high)), _ = self.place_resistor(reference, reference_heads, x_reference, y_bottom)
        reference_leads = {"VDD": (x_reference + 0.3, high), "RS": (x_reference - 0.3, low)}
        tops.append(high)

        # Cascode-bias snake, both ends at the top
        x = x_reference + WIDE_PITCH / 2 + PASSIVE_GAP + RESISTOR_PITCH / 2
        snake_xs = [x + RESISTOR_PITCH * index for index in range(snake_count)]
        for x in snake_xs:
            ((_, low), (_, high)), snake_y = self.place_resistor(snake, snake_heads, x, y_bottom)
        for index in range(snake_count - 1):
            self.join(snake_heads, snake_xs[index], snake_xs[index + 1], index % 2, snake_y)
        tops.append(high)

        # Heads up to the lines above the tallest segment
        base = max(tops) + 0.6
        upper = {net: base + LINE_PITCH * (k + 0.5) for k, net in enumerate(("DT", "VCM", "VDD", "RS", "VNC"))}
        for x, net in ((xs[1], "DT"), (xs[2], "VCM"), (snake_xs[0], "DT"), (snake_xs[-1], "VNC")):
            self.lead(x, tops[0] if x in xs else tops[2], net, upper[net])
        for net, (x, y_head) in reference_leads.items():
            self.lead(x, y_head, net, upper[net])
        return upper


def build(devices):
    library = gdstk.Library("fx_bias")
    cell = library.new_cell("fx_bias")
    floor = BiasFloor(library, cell, devices)
    units = floor.units

    # VCM decoupling capacitor at the bottom, its plates up to the two lowest lines
    cap = floor.capacitor("xcvcm", -(devices["xcvcm"]["size"]["w"] + 1.2) / 2, 0.0)
    lower = {"VSS": cap[3] + 0.6 + LINE_PITCH / 2, "VCM": cap[3] + 0.6 + 1.5 * LINE_PITCH}
    tab_x = cap[0] + 3.0
    rect(cell, "Metal5", tab_x - 0.6, cap[3] - 1.0, tab_x + 0.6, lower["VSS"] + 0.3)
    via(cell, tab_x, lower["VSS"], "Metal3", "Metal5", width=0.6)
    floor.point(lower["VSS"], "VSS", tab_x)
    land_x = floor.spines["VCM"][0]
    floor.top_plate(cap, land_x, lower["VCM"])
    floor.point(lower["VCM"], "VCM", land_x)

    # Resistors over the capacitor, heads down to the lower lines and up to five lines
    upper = floor.passives(-18.0, lower["VCM"] + LINE_PITCH / 2 + 0.6, lower)
    y = max(upper.values()) + LINE_PITCH / 2 + BAND_GAP

    # Start-up, power-down and cascode-bias diode
    small = [units(name, 1)[0] for name in ("xmei", "xmsg", "xmsu", "xmne", "xmvc", "xmnc")]
    y = floor.band(y, ["up"], [{"kind": "p", "net": "VSS", "rows": [small]}],
                   below=[["ENB"], ["NG"], ["VCM"], ["SU"], ["PG"], ["VNC"]],
                   above=[["EN"], ["ENB"], ["IBIAS"], ["VNC"]])

    # Mirror and cascodes in single fingers, each device mirrored about the axis, the cascodes over the mirror
    lower_units = {name: units(name, 1) for name in MIRRORED}
    cascode_units = {name: units(name, 1) for name in CASCODES}
    left = [lower_units[name][0] for name in MIRRORED]
    right = mirror([lower_units[name][1] for name in MIRRORED])
    mirror_dummy = floor.finger_dummy("xmo1", "VSS")
    row_mirror = [mirror_dummy] + left + right + [mirror_dummy]
    pitch = row_mirror[0].width
    cascode_dummy = floor.finger_dummy("xmc1", "VSS")
    row_cascode = ([cascode_dummy] + [cascode_units[name][0] for name in CASCODES]
                   + mirror([cascode_units[name][1] for name in CASCODES]) + [cascode_dummy])
    # The cascodes take the mirror's pitch, so that no drain column of one row meets one of the other
    for unit in row_cascode:
        unit.slot = pitch
    middle = [["VSS"], ["IBIAS"], ["DB"], ["DA"]] + [[f"DO{k}"] for k in range(1, 7)] + [["NG"], ["PG"]]
    middle += [[f"IREF{k}"] for k in range(1, 7)]
    y = floor.band(y, ["down", "up"], [{"kind": "p", "net": "VSS", "rows": [row_mirror, row_cascode]}],
                   below=[["NG"]], middle=middle, above=[["VNC"]])

    # gm pair as B A B A B A B wells about the axis, with the PMOS switches and pull-ups in a VDD well beside
    pair_b = units("xmb", 5)
    pair_a = units("xma", 1)
    dummy_b = floor.finger_dummy("xmb", "RS")
    dummy_a = floor.finger_dummy("xma", "VDD")

    def well(net, inner, dummy):
        return {"kind": "n", "net": net, "rows": [[dummy] + inner + [dummy]]}

    gm = [well("RS", pair_b[:1], dummy_b), well("VDD", pair_a[:1], dummy_a),
          well("RS", pair_b[1:2], dummy_b), well("VDD", pair_a[1:4], dummy_a),
          well("RS", mirror(pair_b[2:3]), dummy_b), well("VDD", mirror(pair_a[4:]), dummy_a),
          well("RS", mirror(pair_b[3:]), dummy_b)]
    switches = [units(name, 1)[0] for name in ("xmep", "xmpe")]
    pullups = [units(f"xmu{k}", 1)[0] for k in range(1, 7)]
    side = {"kind": "n", "net": "VDD", "rows": [switches + pullups + units("xmdiv", 16)]}
    below = [["NG", "DT"], ["PG"], ["RS"], ["VDD"], ["ENB"]] + [[f"IREF{k}"] for k in range(1, 7)]
    joins = band_lines(y, len(below))
    y = floor.band(y, ["up"], gm + [side], below=below, above=[["PG", "EN"], ["ENB"]])
    floor.gm_groups = gm
    floor.joins = {"RS": joins[2], "VDD": joins[3]}
    floor.side_group = side
    return library, floor


def finish(floor):
    cell = floor.cell

    # A well's own spine carries its Metal3 ring line, since the lines of the seven wells share one height
    for group in floor.gm_groups:
        x0, _, x1, _ = group["ring"]
        if x0 < 0 < x1 and group["net"] == "VDD":
            raise SystemExit("layout: a VDD well of the gm pair lies on the axis, where its ring line would reach every VDD spine")
        floor.spines.setdefault(group["net"], []).append(round((x0 + x1) / 2, 3))
    for net in ("RS", "VDD"):
        for x in floor.spines[net]:
            floor.point(floor.joins[net], net, x)

    # Supply spines at both edges
    (x0, _), (x1, _) = cell.bounding_box()
    half = max(-x0, x1)
    floor.spines["VDD"] += [-(half + 1.0), half + 1.0]
    floor.spines["VSS"] = [-(half + 2.2), half + 2.2]
    taken = sorted((x, net) for net, xs in floor.spines.items() for x in xs)
    for (xa, net_a), (xb, net_b) in zip(taken, taken[1:]):
        if xb - xa < 1.0:
            raise SystemExit(f"layout: the spines of {net_a} and {net_b} are {xb - xa:.2f} um apart")
    floor.wire()

    # Ports on the top cell's metal
    for net in ("VDD", "VSS", "EN", "IBIAS", "VCM"):
        x = floor.spines[net][0]
        ys = floor.spine_ends[(net, x)]
        label(cell, net, "Metal4", x, (min(ys) + max(ys)) / 2)
    for k in range(1, 7):
        net = f"IREF{k}"
        y, nets = max((y, nets) for y, nets in floor.points.items() if net in nets)
        label(cell, net, "Metal3", nets[net][0], y)


def junctions(unit, drain, source):
    """Source and drain areas and perimeters of one drawn unit, every diffusion strip counted with both long sides."""
    ax0, _, ax1, _ = unit.activ
    if len(unit.columns) != len(unit.gates) + 1:
        raise SystemExit(f"layout: {unit.device} has {len(unit.gates)} gates and {len(unit.columns)} columns")
    edges = [ax0] + [x for gate in sorted(unit.gates) for x in (gate[0], gate[2])] + [ax1]
    found = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    for index, net in enumerate(unit.columns):
        length = edges[2 * index + 1] - edges[2 * index]
        side = "s" if net == source else "d"
        found["a" + side] += length * unit.height
        found["p" + side] += 2 * (length + unit.height)
    return found


def verify(floor):
    """Every device of the schematic drawn once at its size with its junctions, and the matched sets on a common centroid."""
    check_sizes(floor.devices, floor.drawn)
    for name, device in floor.devices.items():
        if device["model"] in ("rppd", "cap_cmim"):
            continue

        # Junctions as drawn against the schematic's
        drain, _, source, _ = device["nets"]
        total = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for unit in floor.units_drawn[name]:
            for key, value in junctions(unit, drain, source).items():
                total[key] += value
        for key, value in total.items():
            written = si(device["params"][key]) * (1e12 if key.startswith("a") else 1e6)
            if abs(written - value) > 0.01 * value:
                raise SystemExit(f"layout: {name} has {key}={written:.4g}, drawn {value:.4g}")

    pairs = [("xma", "xmb")] + [("xmnb", name) for name in MIRRORED[1:]] + [("xmcb", name) for name in CASCODES[1:]]
    check_centroids(floor.places, pairs)
    print("layout: every schematic device drawn at its size and junctions, matched sets on a common centroid")


def main():
    devices = flatten(ROOT / "spice/fx_bias.sp", "fx_bias")
    print(f"layout: {len(devices)} devices read from spice/fx_bias.sp")
    library, floor = build(devices)
    finish(floor)
    verify(floor)
    write(library, floor.cell, GDS, PNG, "fx_bias layout, drawn by make layout (python3 layout/fx_bias.py)")


if __name__ == "__main__":
    main()
