# fx_amp layout
from pathlib import Path

import gdstk

from drawing import (BAND_GAP, LINE_PITCH, Floor, centre, check_centroids, check_sizes, complementary, flatten,
                     label, mirror, rect, snap, via, write)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/fx_amp.gds"
PNG = ROOT / "doc/fx_amp_layout.png"

# Metal4 spines of the nets that leave their band; X1, OUT and the supplies are set from the floor plan
SPINES = {
    "VHALF": [-8.4], "Y1N": [-7.2], "VC": [-6.0], "NB": [-4.8], "CT": [-3.6], "IREF": [-2.4], "TAIL": [-1.2],
    "VBN": [0.0], "VBC": [1.2], "VBP2": [2.4], "D9": [4.8], "CMS": [6.0], "Y1P": [7.2], "G10": [8.4], "ON": [9.6],
}
PASSIVE_GAP = 1.5
RESISTOR_PITCH = 1.5


class AmpFloor(Floor):
    def __init__(self, library, cell, devices):
        super().__init__(library, cell, devices, SPINES)
        self.miller_boxes = []

    def divider(self, x_right, y_top, lines):
        """The switched top to VHALF to VSS as a snake of equal segments, every tap at the top."""
        upper, lower = self.devices["xrh1"], self.devices["xrh2"]
        length = 45.0
        counts = [round(device["size"]["l"] / length) for device in (upper, lower)]
        if any(abs(count * length - device["size"]["l"]) > 1e-6 for count, device in zip(counts, (upper, lower))):
            raise SystemExit("layout: the divider resistors are no multiple of the 45 um segment")
        cell, heads = self.resistor("xrh1", counts[0])
        if self.resistor("xrh2", counts[1])[0] is not cell:
            raise SystemExit("layout: the divider resistors differ in width")
        total = sum(counts)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        uy = y_top - by1
        xs = [x_right - (total - 1 - index) * RESISTOR_PITCH for index in range(total)]
        for x in xs:
            self.cell.add(gdstk.Reference(cell, (snap(x - (heads[0][0] + heads[0][2]) / 2), snap(uy))))

        # Series joins alternate bottom and top, so that the last segment ends at the top
        for index in range(total - 1):
            hx0, hy0, hx1, hy1 = heads[0] if index % 2 == 0 else heads[1]
            rect(self.cell, "Metal1", xs[index] - 0.23, uy + hy0, xs[index + 1] + 0.23, uy + hy1)
        top = upper["nets"][0]
        self.head_up(xs[0], heads[1], uy, top, lines[top])
        middle = counts[0] - 1
        self.head_up((xs[middle] + xs[middle + 1]) / 2, heads[1], uy, "VHALF", lines["VHALF"])
        self.head_up(xs[-1], heads[1], uy, "VSS", lines["VSS"])

    def sense(self, x_left, y_top, lines):
        """The CMFB sense resistors as P N N P segments, and the lag resistor to their left."""
        lag, lag_heads = self.resistor("xrl10", 1)
        (bx0, by0), (bx1, by1) = lag.bounding_box()
        lag_x = x_left + 0.6
        lag_y = y_top - by1
        self.cell.add(gdstk.Reference(lag, (snap(lag_x - (lag_heads[0][0] + lag_heads[0][2]) / 2), snap(lag_y))))
        self.head_up(lag_x, lag_heads[1], lag_y, "G10", lines["G10"])

        cell_p, heads = self.resistor("xrsp", 2)
        cell_n, _ = self.resistor("xrsn", 2)
        if cell_p is not cell_n:
            raise SystemExit("layout: the sense resistors differ")
        (bx0, by0), (bx1, by1) = cell_p.bounding_box()
        uy = y_top - by1
        xs = [lag_x + RESISTOR_PITCH * (index + 1) for index in range(4)]
        for x in xs:
            self.cell.add(gdstk.Reference(cell_p, (snap(x - (heads[0][0] + heads[0][2]) / 2), snap(uy))))
        hx0, hy0, hx1, hy1 = heads[0]

        # N halves join on Metal1, P halves on Metal2 over them
        rect(self.cell, "Metal1", xs[1] - 0.23, uy + hy0, xs[2] + 0.23, uy + hy1)
        for x in (xs[0], xs[3]):
            via(self.cell, x, uy + (hy0 + hy1) / 2, "Metal1", "Metal2")
        rect(self.cell, "Metal2", xs[0] - 0.145, uy + (hy0 + hy1) / 2 - 0.145, xs[3] + 0.145,
             uy + (hy0 + hy1) / 2 + 0.145)
        for x, net in zip(xs, ("OUTP", "OUTN", "CMS", "CMS")):
            self.head_up(x, heads[1], uy, net, lines[net])
        hx0, hy0, hx1, hy1 = lag_heads[0]
        return lag_x, lag_y + (hy0 + hy1) / 2


def build(devices):
    library = gdstk.Library("fx_amp")
    cell = library.new_cell("fx_amp")
    floor = AmpFloor(library, cell, devices)
    units = floor.units

    # C2: divider, lag capacitor, lag and sense resistors, under six lines
    lag_size = floor.devices["xcl10"]["size"]["w"] + 1.2
    lag_box = floor.capacitor("xcl10", -lag_size / 2, 0.0)
    cap_top = lag_box[3]
    lines_c2 = {}
    for k, nets in enumerate((("VHALF", "G10"), ("VSS", "CMS"), ("OUTP",), ("OUTN",), ("VDD",), ("ON",))):
        for net in nets:
            lines_c2[net] = cap_top + 0.6 + LINE_PITCH * (k + 0.5)
    floor.divider(lag_box[0] - PASSIVE_GAP - 0.35, cap_top, lines_c2)
    lag_x, lag_y = floor.sense(lag_box[2] + PASSIVE_GAP, cap_top, lines_c2)

    # Join the lag resistor's lower head to the top plate on TopMetal1, and the bottom plate to VDD
    via(cell, lag_x, lag_y, "Metal1", "Metal5")
    via(cell, lag_x, lag_y, "Metal5", "TopMetal1", width=0.42, height=0.42)
    rect(cell, "TopMetal1", lag_box[2] - 2.0, lag_y - 1.0, lag_x + 1.0, lag_y + 1.0)
    tab_x = lag_box[0] + 0.2 * lag_size
    rect(cell, "Metal5", tab_x - 0.6, cap_top - 1.0, tab_x + 0.6, lines_c2["VDD"] + 0.3)
    via(cell, tab_x, lines_c2["VDD"], "Metal3", "Metal5", width=0.6)
    floor.point(lines_c2["VDD"], "VDD", tab_x)
    y = cap_top + 0.6 + LINE_PITCH * 6 + BAND_GAP

    # C1: Miller capacitors and nulling resistors mirrored, sense bypass capacitors stacked on the axis
    bypass = floor.devices["xcsp"]["size"]["w"] + 1.2
    miller = floor.devices["xccp"]["size"]["w"] + 1.2
    height = 2 * bypass + 2.0
    bypass_p = floor.capacitor("xcsp", -bypass / 2, y)
    bypass_n = floor.capacitor("xcsn", -bypass / 2, y + bypass + 2.0)
    bridge_x = floor.spines["CMS"][0]
    rect(cell, "Metal5", bridge_x - 0.6, bypass_p[3] - 0.3, bridge_x + 0.6, bypass_n[1] + 0.3)
    via(cell, bridge_x, (bypass_p[3] + bypass_n[1]) / 2, "Metal4", "Metal5", width=0.6, height=0.6)
    floor.spine_stop("CMS", (bypass_p[3] + bypass_n[1]) / 2, "Metal4")
    floor.top_plate(bypass_p, -3.0, lines_c2["OUTP"])
    floor.point(lines_c2["OUTP"], "OUTP", -3.0)
    c1_line = y + height + 0.6 + LINE_PITCH / 2
    floor.top_plate(bypass_n, -3.0, c1_line)
    floor.point(c1_line, "OUTN", -3.0)
    nulling, nulling_heads = floor.resistor("xrzp", 1)
    if floor.resistor("xrzn", 1)[0] is not nulling:
        raise SystemExit("layout: the nulling resistors differ")
    (rx0, ry0), (rx1, ry1) = nulling.bounding_box()
    rz_x = bypass / 2 + PASSIVE_GAP + (rx1 - rx0) / 2
    rz_y = y + height - 0.5 - ry1
    cc_x = rz_x + (rx1 - rx0) / 2 + PASSIVE_GAP
    floor.spines.update({"X1P": [rz_x], "X1N": [-rz_x]})
    # Nulling resistors from their X1 spine to the Miller capacitors' top plates on TopMetal1
    for side, sign in (("p", 1), ("n", -1)):
        head_x = sign * rz_x - (nulling_heads[0][0] + nulling_heads[0][2]) / 2
        cell.add(gdstk.Reference(nulling, (snap(head_x), snap(rz_y))))
        box = floor.capacitor("xcc" + side, cc_x if sign > 0 else -cc_x - miller, y + (height - miller) / 2)
        bottom_head, top_head = nulling_heads
        floor.spine_stop("X1P" if sign > 0 else "X1N", rz_y + (top_head[1] + top_head[3]) / 2, "Metal1")
        zy = rz_y + (bottom_head[1] + bottom_head[3]) / 2
        via(cell, sign * rz_x, zy, "Metal1", "Metal5")
        via(cell, sign * rz_x, zy, "Metal5", "TopMetal1", width=0.42, height=0.42)
        inner = box[0] + 2.0 if sign > 0 else box[2] - 2.0
        rect(cell, "TopMetal1", sign * rz_x, zy - 1.0, inner, zy + 1.0)
        floor.miller_boxes.append((side, box))
    y = c1_line + LINE_PITCH / 2 + BAND_GAP

    # N3: CMFB error pair in its own well between the NMOS of the CMFB and the bias branch
    a7, b7 = units("xm7a", 1), units("xm7b", 1)
    error_dummy = floor.dummy(a7[0], "CT")
    left_bias = units("xmnb", 1) + units("xm14", 1) + units("xm9b", 1)
    right_bias = mirror(units("xmn2", 1) + units("xmc10", 1) + units("xm9a", 1))
    error = [error_dummy, a7[0], b7[0]] + mirror([error_dummy, a7[1], b7[1]])
    y = floor.band(y, ["down"], [
        {"kind": "p", "net": "VSS", "rows": [left_bias]},
        {"kind": "n", "net": "CT", "rows": [error]},
        {"kind": "p", "net": "VSS", "rows": [right_bias]}],
        below=[["NB"], ["VC"], ["D9"], ["CMR"], ["VCM"]],
        above=[["NB", "VBP2"], ["VC", "G10"], ["D9"], ["E"]])

    # N2: first-stage loads interdigitated about the VBN diode
    loads_p, loads_n = units("xm3p", 3), units("xm3n", 3)
    left_loads, right_loads = complementary(loads_p, loads_n)
    load_dummy = floor.finger_dummy("xm3p", "VSS")
    y = floor.band(y, ["down"], [{"kind": "p", "net": "VSS", "rows": [
        [load_dummy] + left_loads + centre(units("xmdn", 2), loads_p[0]) + mirror(right_loads) + [load_dummy]]}],
        below=[["VBN"]], above=[["Y1P"], ["Y1N"], ["VBN"]])

    # N1: cascodes interdigitated, the cross-coupled pair and the VBC diode between them, second stage at the ends
    cascodes_p, cascodes_n = units("xm3cp", 3), units("xm3cn", 3)
    left_cascodes, right_cascodes = complementary(cascodes_p, cascodes_n)
    cascode_dummy = floor.finger_dummy("xm3cp", "VSS")
    cross = centre(units("xm5n", 1) + mirror(units("xm5p", 1)), cascodes_p[0])
    diode = units("xmnc", 1)
    y = floor.band(y, ["up"], [{"kind": "p", "net": "VSS", "rows": [
        units("xm2n", floor.devices["xm2n"]["ng"]) + [floor.dummy(diode[0], "VSS"), cascode_dummy] + left_cascodes
        + cross + mirror(right_cascodes) + [cascode_dummy] + mirror(diode) + mirror(units("xm2p", floor.devices["xm2p"]["ng"]))]}],
        below=[["Y1P"], ["X1P"], ["OUTN", "VBC", "OUTP"], ["X1N"], ["Y1N"]], above=[["X1N"], ["VBC"], ["X1P"]])

    # P3: input pair as two complementary A B B A rows with dummies in the TAIL well
    pair_p, pair_n = units("xm1p", 2), units("xm1n", 2)
    if len(pair_p) % 4 != 2:
        raise SystemExit("layout: the input pair needs 4k+2 units a side for two A B B A rows")
    lower, upper = complementary(pair_p, pair_n)
    bias_p, bias_n = units("xm1pa", 1), units("xm1na", 1)
    rescue_p, rescue_n = units("xm1pr", 1)[0], units("xm1nr", 1)[0]
    pair_dummy = floor.finger_dummy("xm1p", "TAIL")
    rescue_dummy = floor.dummy(rescue_p, "TAIL")
    rows = [[pair_dummy, rescue_n, bias_n[0]] + lower + mirror([rescue_p, bias_p[0]]) + [pair_dummy],
            [pair_dummy, rescue_dummy, bias_p[1]] + upper + mirror([bias_n[1]]) + [rescue_dummy, pair_dummy]]
    y = floor.band(y, ["up", "down"], [{"kind": "n", "net": "TAIL", "rows": rows}],
                   below=[["VBN"], ["X1P"], [], ["X1N"]], middle=[["INP"], ["VHALF"], ["INN"]],
                   above=[["VBN"], ["X1N"], [], ["X1P"]])

    # P2: second-stage loads mirrored, the injection mirror and the VBP2 branch between them, with the G10
    # bleed and the power-down pull-ups beside the diode
    left = units("xm4n", floor.devices["xm4n"]["ng"]) + units("xm6n", 1) + units("xmp2", 1)
    right = mirror(units("xm4p", floor.devices["xm4p"]["ng"]) + units("xm6p", 1) + units("xmpc", 1))
    middle = units("xm13", 1) + units("xm10", 1) + units("xmpu10", 1) + units("xmpu2", 1)
    y = floor.band(y, ["up"], [{"kind": "n", "net": "VDD", "rows": [left + middle + right]}],
                   below=[["OUTN", "OUTP"], ["X1N", "X1P"], ["VBP2"], ["G10"], ["VBC"]],
                   above=[["VBP2"], ["G10"], ["IREF", "ON"]])

    # P1: the IREF family in 21.2 um fingers, the tail split about the diode, the divider switch at the ends
    tail = units("xm0", 2)
    half = len(tail) // 2
    tail_mirror, diode, branch = units("xm8", 2), units("xmd", 1), units("xmpb", 1)
    offset, switch = units("xm12", 1), units("xmrh", 1)
    mirror_dummy = floor.finger_dummy("xm0", "VDD")
    row = (switch[:1] + offset + [mirror_dummy] + tail[:half] + tail_mirror[:1] + diode[:1] + branch
           + mirror(switch[1:] + [floor.dummy(offset[0], "VDD"), mirror_dummy] + tail[half:] + tail_mirror[1:]
                    + diode[1:]))
    floor.band(y, ["up"], [{"kind": "n", "net": "VDD", "rows": [row]}],
                     below=[["TAIL"], ["IREF"], ["CT"], ["NB"], ["VC"], ["ON"]], above=[["IREF"]])
    return library, floor


def finish(floor):
    cell = floor.cell

    # Output spines through the second stage, down to the Miller capacitors' bottom plates
    for side, sign in (("p", 1), ("n", -1)):
        boxes_placed = floor.places["xm2" + side]
        x_out = sum((b[0] + b[2]) / 2 for b in boxes_placed) / len(boxes_placed)
        floor.spines["OUT" + side.upper()] = [x_out]
    for side, box in floor.miller_boxes:
        x = floor.spines["OUT" + side.upper()][0]
        rect(cell, "Metal5", x - 0.6, box[3] - 0.3, x + 0.6, box[3] + 1.2)
        via(cell, x, box[3] + 0.75, "Metal4", "Metal5", width=0.6)
        floor.spine_stop("OUT" + side.upper(), box[3] + 0.75, "Metal4")

    # Supply spines at both edges
    (x0, _), (x1, _) = cell.bounding_box()
    half = max(-x0, x1)
    floor.spines["VDD"] = [-(half + 1.0), half + 1.0]
    floor.spines["VSS"] = [-(half + 2.2), half + 2.2]
    floor.wire()

    # Ports on the top cell's metal
    for net in ("VDD", "VSS", "OUTP", "OUTN", "CMS"):
        x = floor.spines[net][0]
        ys = floor.spine_ends[(net, x)]
        label(cell, net, "Metal4", x, (min(ys) + max(ys)) / 2)
    for net in ("INP", "INN", "IREF", "VCM", "CMR"):
        y, nets = max((y, nets) for y, nets in floor.points.items() if net in nets)
        label(cell, net, "Metal3", nets[net][0], y)


def verify(floor):
    """Every device of the schematic drawn once at its size, and the matched sets on a common centroid."""
    check_sizes(floor.devices, floor.drawn)
    check_centroids(floor.places, (("xm1p", "xm1n"), ("xm1pa", "xm1na"), ("xm3p", "xm3n"), ("xm3cp", "xm3cn"),
                                   ("xm7a", "xm7b"), ("xm1p", "xm1pa")))
    print("layout: every schematic device drawn at its size, matched sets on a common centroid")


def main():
    devices = flatten(ROOT / "spice/fx_amp.sp", "fx_amp")
    print(f"layout: {len(devices)} devices read from spice/fx_amp.sp")
    library, floor = build(devices)
    finish(floor)
    verify(floor)
    write(library, floor.cell, GDS, PNG, "fx_amp layout, drawn by make layout (python3 layout/fx_amp.py)")


if __name__ == "__main__":
    main()
