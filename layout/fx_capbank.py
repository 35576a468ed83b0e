# fx_capbank layout
import sys
from pathlib import Path

import gdstk

from drawing import CLEARANCE, RING_WIDTH, Floor, boxes, cut_fill, flatten, label, pcell, rect, render, ring, snap, um, via

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("fx_capbank1", "fx_capbank2", "fx_capbank3")
PNG = ROOT / "doc/fx_capbank_layout.png"

# Unit plan, top row first, nine columns about the centre; every bit's units sum to the centre
PLAN = [
    "n3 n3 n3 n3 n3 n3 n3 n3 n3",
    "n3 n3 n3 w3 w3 -- n1 n1 n1",
    "n2 w3 w3 n0 w2 w2 n0 n2 n2",
    "n2 n2 n2 w1 w0 w1 n2 n2 n2",
    "n2 n2 -- w2 w2 -- w3 w3 n2",
    "n1 n1 n1 n0 w3 w3 n3 n3 n3",
    "n3 n3 n3 n3 n3 n3 n3 n3 n3",
]
BITS = ["w0", "w1", "w2", "w3", "n0", "n1", "n2", "n3"]
SEGMENTS = ["sw0", "sw1", "sw2", "sw3", "sn0", "sn1", "sn2", "sn3", "sfn"]
# Collectors from the array outwards: None is a VSS shield between families, "" an empty place beside it,
# because TopMetal1 couples over a shield of its own height
COLLECTORS = ["sn0", "sn1", "sn2", "sn3", "", None, "", "sw0", "sw1", "sw2", "sw3", "", None, "", "sfn"]
SWITCHES = ["xmw0", "xmw1", "xmw2", "xmw3", "xmn0", "xmn1", "xmn2", "xmn3", "xmfn"]
HOLDS = ["xrhw0", "xrhw1", "xrhw2", "xrhw3", "xrhn0", "xrhn1", "xrhn2", "xrhn3", "xrhfn"]

# Channel lines on Metal5 between VSS shields: one along each row of plates and one between the wide and the
# narrow bits' lines, because a wide segment closed beside an open narrow one couples B straight into A
LINES = 4
LINE_WIDTH = 0.8
SHIELD_WIDTH = 0.5
LINE_SPACE = 0.6
# Room under a plate row for an inner dummy's tie
PLATE_CLEARANCE = 1.8
CHANNEL = (2 * PLATE_CLEARANCE + 3 * SHIELD_WIDTH + LINES * LINE_WIDTH + (LINES + 2) * LINE_SPACE)
FRAME = 3.0
PLATE_GAP = 0.6
COLLECTOR_PITCH = 3.4
# Half the width of a TopMetal1 arm, equal to the landing of a TopVia1 so that no arm has a step
HALF_TOP = 0.825
HEADER_PITCH = 1.2
HOLD_SEGMENTS = 5
RESISTOR_PITCH = 1.5
# The A trunk and the sfn strap stay this far from every other net's metal
ISOLATION = 4.0


def segment(bit):
    return ("sw" if bit[0] == "w" else "sn") + bit[1]


def even(start, end):
    """end moved out by 5 nm where the span from start is no whole number of 10 nm."""
    return end + 0.005 if round((end - start) / 0.005) % 2 else end


def top_via(cell, x, y):
    via(cell, x, y, "Metal5", "TopMetal1", width=0.42, height=0.42)


class BankFloor(Floor):
    def __init__(self, library, cell, devices):
        super().__init__(library, cell, devices)
        side = devices["xcw0_0"]["size"]["w"]
        self.side = side
        self.foot = side + 1.2

        # Columns apart by what keeps the PCells' top plates 1.64 apart; the row strips fill the gap
        unit = pcell(library, cell.name, "cmim", w=um(side), l=um(side))
        plate = max(boxes(unit, "TopMetal1"), key=lambda b: b[2] - b[0])
        self.pitch_x = self.foot + max(0.0, snap(1.65 - (self.foot - (plate[2] - plate[0])) + 0.005))
        self.pitch_y = self.foot + CHANNEL
        self.columns, self.rows = len(PLAN[0].split()) + 2, len(PLAN) + 2
        self.right = (self.columns - 1) * self.pitch_x + self.foot
        self.top = self.rows * self.pitch_y - CHANNEL
        self.centres = {}
        self.channel = {}
        self.shields = []

    def footprint(self, column, row):
        x, y = column * self.pitch_x, row * self.pitch_y
        return x, y, x + self.foot, y + self.foot

    def tie(self, box, direction):
        """A dummy's top plate down to its own bottom plate, through a TopMetal1 tab beyond its footprint."""
        x0, y0, x1, y1 = box
        cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        inner = self.side / 2 - 1.0
        if direction == "down":
            rect(self.cell, "Metal5", cx - 0.5, y0 - 1.2, cx + 0.5, y0)
            rect(self.cell, "TopMetal1", cx - HALF_TOP, y0 - 1.625, cx + HALF_TOP, cy - inner)
            top_via(self.cell, cx, y0 - 0.8)
        elif direction == "up":
            rect(self.cell, "Metal5", cx - 0.5, y1, cx + 0.5, y1 + 1.2)
            rect(self.cell, "TopMetal1", cx - HALF_TOP, cy + inner, cx + HALF_TOP, y1 + 1.625)
            top_via(self.cell, cx, y1 + 0.8)
        elif direction == "left":
            rect(self.cell, "Metal5", x0 - 1.2, cy - 0.5, x0, cy + 0.5)
            rect(self.cell, "TopMetal1", x0 - 1.625, cy - HALF_TOP, cx - inner, cy + HALF_TOP)
            top_via(self.cell, x0 - 0.8, cy)
        else:
            rect(self.cell, "Metal5", x1, cy - 0.5, x1 + 1.2, cy + 0.5)
            rect(self.cell, "TopMetal1", cx + inner, cy - HALF_TOP, x1 + 1.625, cy + HALF_TOP)
            top_via(self.cell, x1 + 0.8, cy)

    def array(self):
        """Units, dummy ring and frame; every unit's top plate down a TopMetal1 stub to its line in the channel below."""
        counts = {bit: 0 for bit in BITS}
        for row in range(self.rows):
            plan_row = self.rows - 2 - row
            nets_here = []
            for column in range(self.columns):
                box = self.footprint(column, row)
                edge = row in (0, self.rows - 1) or column in (0, self.columns - 1)
                bit = None if edge else PLAN[plan_row].split()[column - 1]
                if bit is None or bit == "--":
                    self.dummy_unit(box)
                    direction = ("down" if row == 0 else "up" if row == self.rows - 1 else
                                 "left" if column == 0 else "right" if column == self.columns - 1 else "down")
                    self.tie(box, direction)
                    continue
                name = f"xc{bit[0]}{bit[1]}_{counts[bit]}"
                counts[bit] += 1
                self.capacitor(name, *box[:2])
                net = segment(bit)
                if self.devices[name]["nets"][0] != net:
                    raise SystemExit(f"layout: {name} is on {self.devices[name]['nets'][0]}, the plan puts it on {net}")
                self.centres.setdefault(bit, []).append((snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)))
                if net not in nets_here:
                    nets_here.append(net)
            if len(nets_here) > LINES:
                raise SystemExit(f"layout: row {row} needs {len(nets_here)} lines, the channel holds {LINES}")
            if row == 0 or row == self.rows - 1:
                continue

            # Narrow lines, a shield if both families are present, wide lines, with shields at both plate rows
            narrow = sorted(net for net in nets_here if net.startswith("sn"))
            wide = sorted(net for net in nets_here if net.startswith("sw"))
            items = [None] + narrow + ([None] if narrow and wide else []) + wide
            y = row * self.pitch_y - PLATE_CLEARANCE
            for item in items:
                width = SHIELD_WIDTH if item is None else LINE_WIDTH
                centre = snap(y - width / 2)
                if item is None:
                    self.shields.append(centre)
                else:
                    self.channel[(row, item)] = centre
                y -= width + LINE_SPACE
            self.shields.append(snap((row - 1) * self.pitch_y + self.foot + PLATE_CLEARANCE + SHIELD_WIDTH / 2))

        # Stubs down to the channel lines
        self.line_ends = {}
        for bit, centres in self.centres.items():
            net = segment(bit)
            for cx, cy in centres:
                row = round((cy - self.foot / 2) / self.pitch_y)
                y = self.channel[(row, net)]
                rect(self.cell, "TopMetal1", cx - HALF_TOP, y - HALF_TOP, cx + HALF_TOP, cy - self.side / 2 + 1.0)
                top_via(self.cell, cx, y)
                self.line_ends.setdefault((row, net), []).append(cx)

        # Bottom plates: rows abut, the frame joins them on the left, top and bottom
        for row in range(self.rows):
            rect(self.cell, "Metal5", 0.0, row * self.pitch_y, self.right, row * self.pitch_y + self.foot)
        rect(self.cell, "Metal5", -FRAME, -FRAME, 0.0, self.top + FRAME)
        rect(self.cell, "Metal5", -FRAME, -FRAME, self.right, 0.0)
        rect(self.cell, "Metal5", -FRAME, self.top, self.right, self.top + FRAME)

    def dummy_unit(self, box):
        cell = pcell(self.library, self.cell.name, "cmim", w=um(self.side), l=um(self.side))
        (bx0, by0), _ = cell.bounding_box()
        self.cell.add(gdstk.Reference(cell, (snap(box[0] - bx0), snap(box[1] - by0))))

    def collectors(self):
        """One TopMetal1 collector a segment net right of the array, from its header line up to its last line."""
        self.collector_x = {net: self.right + 5.0 + index * COLLECTOR_PITCH for index, net in enumerate(COLLECTORS)
                            if net}
        self.shield_x = [self.right + 5.0 + index * COLLECTOR_PITCH for index, net in enumerate(COLLECTORS)
                         if net is None]
        self.reach = {net: [] for net in SEGMENTS}
        for (row, net), xs in self.line_ends.items():
            y = self.channel[(row, net)]
            x = self.collector_x[net]
            rect(self.cell, "Metal5", min(xs) - 0.5, y - LINE_WIDTH / 2, x + 0.5, y + LINE_WIDTH / 2)
            top_via(self.cell, x, y)
            self.reach[net].append(y)

    def switches(self):
        """The switches in one ring right of the collectors, each link at its own row's middle, A to a trunk."""
        units = [self.units(name, self.devices[name]["ng"])[0] for name in SWITCHES]
        width = max(unit.width for unit in units)
        x_left = max(self.collector_x.values()) + 3.0 + RING_WIDTH + CLEARANCE
        self.a_x = x_left + width + CLEARANCE + RING_WIDTH + ISOLATION
        self.a_ys, self.sfn_link = [], None
        low, high = None, None
        for row, (unit, net, name) in enumerate(zip(units, SEGMENTS, SWITCHES)):
            link = snap(row * self.pitch_y + self.foot / 2)
            edge = link - 0.4 + unit.height
            gate = self.devices[name]["nets"][1]
            line_a, gate_y = self.switch(unit, x_left, edge, gate)
            self.check(unit, "VSS")
            low = link - 0.5 if low is None else min(low, link - 0.5)
            high = gate_y + 0.3 if high is None else max(high, gate_y + 0.3)

            # Link left to the collector, A right to the trunk
            right = x_left - 0.8
            if net == "sfn":
                right = self.a_x + ISOLATION
                self.sfn_link = link
            rect(self.cell, "Metal3", self.collector_x[net] - 0.2, link - 0.2, right + 0.2, link + 0.2)
            via(self.cell, self.collector_x[net], link, "Metal3", "Metal5")
            top_via(self.cell, self.collector_x[net], link)
            self.reach[net].append(link)
            rect(self.cell, "Metal3", x_left + unit.width + 0.6, line_a - 0.2, self.a_x + 0.2, line_a + 0.2)
            via(self.cell, self.a_x, line_a, "Metal3", "Metal4")
            self.a_ys.append(line_a)

        # Ring sides of whole 10 nm, so that its contacts fall on the grid
        x0, y0 = x_left - CLEARANCE, low - CLEARANCE
        x1, y1 = even(x0, x_left + width + CLEARANCE), even(y0, high + CLEARANCE)
        ring(self.cell, "p", x0, y0, x1, y1)
        self.ring_x = x0 - RING_WIDTH / 2
        self.ring_foot = y0 - RING_WIDTH / 2
        self.bus = max(self.top, y1 + RING_WIDTH + ISOLATION)
        label(self.cell, "VSS", "Metal1", self.ring_x, (y0 + y1) / 2)

    def switch(self, unit, x, edge, gate):
        """A switch with its sources strapped on Metal2 along the foot and its drains along the head.

        Straps across the fingers keep the A and segment wiring from running side by side."""
        ax0, ay0, ax1, ay1 = unit.activ
        ux, uy = x - ax0, edge - ay1
        self.cell.add(gdstk.Reference(unit.cell, (snap(ux), snap(uy))))
        self.places.setdefault(unit.device, []).append((x, edge - unit.height, x + ax1 - ax0, edge))

        # Gate bar above the head, out to the left inside the ring
        gx0, gx1 = ux + unit.gates[0][0], ux + unit.gates[-1][2]
        if gx1 - gx0 < 0.36:
            gx0, gx1 = (gx0 + gx1) / 2 - 0.18, (gx0 + gx1) / 2 + 0.18
        rect(self.cell, "GatPoly", gx0, edge + 0.1, gx1, edge + 0.57)
        cut_y = edge + 0.42
        cut_fill(self.cell, "Cont", gx0 + 0.07, cut_y - 0.08, gx1 - 0.07, cut_y + 0.08)
        gate_x = x - 0.45
        rect(self.cell, "Metal1", gate_x - 0.15, cut_y - 0.15, gx1, cut_y + 0.15)
        via(self.cell, gate_x, cut_y, "Metal1", "Metal3")
        rect(self.cell, "Metal3", gate_x - 2.0, cut_y - 0.2, gate_x + 0.2, cut_y + 0.2)
        label(self.cell, gate, "Metal3", gate_x - 1.0, cut_y)

        # Sources along the foot out to the left, drains along the head out to the right
        foot_y, head_y = edge - unit.height + 0.4, edge - 0.4
        sources = [ux + (b[0] + b[2]) / 2 for b in unit.column_boxes[0::2]]
        drains = [ux + (b[0] + b[2]) / 2 for b in unit.column_boxes[1::2]]
        for xs, y in ((sources, foot_y), (drains, head_y)):
            for cx in xs:
                via(self.cell, cx, y, "Metal1", "Metal2", height=0.6)
        rect(self.cell, "Metal2", x - 0.8 - 0.2, foot_y - 0.2, max(sources) + 0.145, foot_y + 0.2)
        via(self.cell, x - 0.8, foot_y, "Metal2", "Metal3")
        right = x + ax1 - ax0 + 0.6
        rect(self.cell, "Metal2", min(drains) - 0.145, head_y - 0.2, right + 0.2, head_y + 0.2)
        via(self.cell, right, head_y, "Metal2", "Metal3")
        return head_y, cut_y

    def shielding(self):
        """Channel shields joined by the shield collectors, which run down to the ring's foot on Metal1."""
        for y in self.shields:
            rect(self.cell, "Metal5", 1.0, y - SHIELD_WIDTH / 2, self.ring_x - 1.5, y + SHIELD_WIDTH / 2)
            for x in self.shield_x:
                top_via(self.cell, x, y)
        tie_y = self.ring_foot
        for x in self.shield_x:
            rect(self.cell, "TopMetal1", x - HALF_TOP, tie_y - HALF_TOP, x + HALF_TOP, max(self.shields) + HALF_TOP)
            top_via(self.cell, x, tie_y)
            via(self.cell, x, tie_y, "Metal1", "Metal5")
        rect(self.cell, "Metal1", min(self.shield_x) - 0.2, tie_y - 0.18, self.ring_x, tie_y + 0.18)

    def fixed(self):
        """The fixed MIM at the foot of a column right of the trunk, the narrow copy above it on one strap."""
        strap_x = self.a_x + ISOLATION
        x = strap_x + HALF_TOP + ISOLATION
        y = -FRAME
        placed = {}
        for name in ("xcfix", "xcn_fix_0", "xcn_fix_1", "xcn_fix_2"):
            placed[name] = self.capacitor(name, x, y)
            y = placed[name][3] + PLATE_GAP
            rect(self.cell, "Metal5", x, y - PLATE_GAP - 0.01, placed[name][2], y + 0.01)
        x_right = max(box[2] for box in placed.values())

        # Bottom plates up to a bus over the switches, joined to the frame on the left
        rect(self.cell, "Metal5", x, y - 0.01, x + 2 * FRAME, self.bus + FRAME)
        rect(self.cell, "Metal5", -FRAME, self.bus, x_right, self.bus + FRAME)
        rect(self.cell, "Metal5", -FRAME, self.top, 0.0, self.bus)
        label(self.cell, "B", "Metal5", -FRAME / 2, self.top / 2)

        def reach(name):
            size = self.devices[name]["size"]["w"]
            plate = boxes(pcell(self.library, self.cell.name, "cmim", w=um(size), l=um(size)), "TopMetal1")
            return placed[name][0] + 0.6 + min(b[0] for b in plate) + 1.0

        # A from the trunk to the fixed top plate
        box = placed["xcfix"]
        y_fix = snap((box[1] + box[3]) / 2)
        rect(self.cell, "TopMetal1", self.a_x - HALF_TOP, y_fix - HALF_TOP, reach("xcfix"), y_fix + HALF_TOP)
        top_via(self.cell, self.a_x, y_fix)
        via(self.cell, self.a_x, y_fix, "Metal4", "Metal5")
        ys = self.a_ys + [y_fix]
        rect(self.cell, "Metal4", self.a_x - 0.4, min(ys) - 0.4, self.a_x + 0.4, max(ys) + 0.4)
        label(self.cell, "A", "Metal4", self.a_x, (min(ys) + max(ys)) / 2)

        # sfn from the switch's link to the narrow copy's top plates
        via(self.cell, strap_x, self.sfn_link, "Metal3", "Metal5")
        top_via(self.cell, strap_x, self.sfn_link)
        ys = [self.sfn_link]
        for name in ("xcn_fix_0", "xcn_fix_1", "xcn_fix_2"):
            box = placed[name]
            cy = snap((box[1] + box[3]) / 2)
            rect(self.cell, "TopMetal1", strap_x - HALF_TOP, cy - HALF_TOP, reach(name), cy + HALF_TOP)
            ys.append(cy)
        rect(self.cell, "TopMetal1", strap_x - HALF_TOP, min(ys) - HALF_TOP, strap_x + HALF_TOP, max(ys) + HALF_TOP)
        if min(ys) - HALF_TOP - 1.64 < y_fix + HALF_TOP:
            raise SystemExit("layout: the sfn strap reaches the A arm")

    def holds(self):
        """The hold resistors along the bottom edge, each head up to its header line, VCM along their feet."""
        # Headers lower the further out their collector, so that none passes under another collector
        order = [net for net in COLLECTORS if net]
        headers = {net: -FRAME - 2.0 - index * HEADER_PITCH for index, net in enumerate(order)}
        y_top = min(headers.values()) - 2.0
        x = 0.0
        vcm_xs, vcm_y = [], None
        for net, name in zip(SEGMENTS, HOLDS):
            if self.devices[name]["nets"][:2] != [net, "VCM"]:
                raise SystemExit(f"layout: {name} is on {self.devices[name]['nets']}")
            cell, heads = self.resistor(name, HOLD_SEGMENTS)
            (bx0, by0), (bx1, by1) = cell.bounding_box()
            uy = y_top - by1
            centre = (heads[0][0] + heads[0][2]) / 2
            xs = [x + index * RESISTOR_PITCH for index in range(HOLD_SEGMENTS)]
            for sx in xs:
                self.cell.add(gdstk.Reference(cell, (snap(sx - centre), snap(uy))))

            # Series joins alternate bottom and top; the first top head is the net, the last foot is VCM
            for index in range(HOLD_SEGMENTS - 1):
                hx0, hy0, hx1, hy1 = heads[0] if index % 2 == 0 else heads[1]
                rect(self.cell, "Metal1", xs[index] - 0.23, uy + hy0, xs[index + 1] + 0.23, uy + hy1)
            head_y = uy + (heads[1][1] + heads[1][3]) / 2
            via(self.cell, xs[0], head_y, "Metal1", "Metal2")
            rect(self.cell, "Metal2", xs[0] - 0.145, head_y, xs[0] + 0.145, headers[net] + 0.145)
            via(self.cell, xs[0], headers[net], "Metal2", "Metal3")
            rect(self.cell, "Metal3", xs[0] - 0.2, headers[net] - 0.2, self.collector_x[net] + 0.2, headers[net] + 0.2)
            via(self.cell, self.collector_x[net], headers[net], "Metal3", "Metal5")
            top_via(self.cell, self.collector_x[net], headers[net])
            self.reach[net].append(headers[net])
            vcm_y = uy + (heads[0][1] + heads[0][3]) / 2
            via(self.cell, xs[-1], vcm_y, "Metal1", "Metal2")
            vcm_xs.append(xs[-1])
            x = xs[-1] + 2 * RESISTOR_PITCH
        rect(self.cell, "Metal2", min(vcm_xs) - 0.2, vcm_y - 0.2, max(vcm_xs) + 0.2, vcm_y + 0.2)
        label(self.cell, "VCM", "Metal2", vcm_xs[0], vcm_y)

        # Collectors span everything they reach
        for net, ys in self.reach.items():
            x = self.collector_x[net]
            rect(self.cell, "TopMetal1", x - HALF_TOP, min(ys) - 0.8, x + HALF_TOP, max(ys) + 0.8)


def build(name):
    devices = flatten(ROOT / f"spice/{name}.sp", name)
    print(f"layout: {len(devices)} devices read from spice/{name}.sp")
    library = gdstk.Library(name)
    cell = library.new_cell(name)
    floor = BankFloor(library, cell, devices)
    floor.array()
    floor.collectors()
    floor.switches()
    floor.shielding()
    floor.fixed()
    floor.holds()
    return library, floor


def verify(floor):
    """Every device of the schematic drawn once at its size, every bit centred on the array."""
    for name, device in floor.devices.items():
        drawn = floor.drawn.get(name)
        if not drawn:
            raise SystemExit(f"layout: {name} of the schematic is not drawn")
        if device["model"] in ("rppd", "cap_cmim"):
            if len(drawn) != 1 or drawn[0] != (device["size"]["w"], device["size"]["l"]):
                raise SystemExit(f"layout: {name} drawn as {drawn}, schematic {device['size']}")
            continue
        width = sum(w for w, _ in drawn)
        lengths = {round(l, 3) for _, l in drawn}
        if abs(width - device["size"]["w"]) > 1e-3 * device["size"]["w"] or lengths != {round(device["size"]["l"], 3)}:
            raise SystemExit(f"layout: {name} drawn as w={width:.3f} l={lengths}, schematic {device['size']}")
    middle = (floor.right / 2, (floor.top) / 2)
    for bit, centres in floor.centres.items():
        cx = sum(x for x, _ in centres) / len(centres)
        cy = sum(y for _, y in centres) / len(centres)
        if abs(cx - middle[0]) > 0.01 or abs(cy - middle[1]) > 0.01:
            raise SystemExit(f"layout: bit {bit} is centred at ({cx:.2f}, {cy:.2f}), the array at {middle}")
    print(f"layout: {floor.cell.name}, every schematic device drawn at its size, every bit on the array's centre")


def main():
    for name in CELLS:
        library, floor = build(name)
        verify(floor)
        gds = ROOT / f"build/gds/{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(gds))
        (x0, y0), (x1, y1) = floor.cell.bounding_box()
        print(f"layout: wrote {gds.relative_to(ROOT)}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
        if name == CELLS[0] and "--no-picture" not in sys.argv:
            render(gds, PNG, "fx_capbank1 layout, drawn by make layout (python3 layout/fx_capbank.py)", y1 - y0, x1 - x0)


if __name__ == "__main__":
    main()
