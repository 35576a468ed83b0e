# fx_capbank layout
from pathlib import Path

import gdstk

from drawing import (CLEARANCE, RING_WIDTH, Floor, boxes, check_sizes, cut_fill, flatten, label, pcell, rect, ring,
                     snap, um, via, write)

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("fx_capbank1", "fx_capbank2", "fx_capbank3")
PNG = ROOT / "doc/fx_capbank_layout.png"

# Unit plan, top row first, nine columns about the centre; every bit's units sum to the centre.
# The wide bits hold the middle of the array and route out on the left, the narrow bits on the right.
PLAN = [
    "n3 n3 n2 n1 n2 n1 n2 n3 n3",
    "n2 n3 n1 n3 n0 n3 n2 n3 n2",
    "n3 -- n3 w3 w3 w3 n3 -- n3",
    "w3 w2 w2 w1 w0 w1 w2 w2 w3",
    "n3 n0 n3 w3 w3 w3 n3 n0 n3",
    "n2 n3 n2 n3 -- n3 n1 n3 n2",
    "n3 n3 n2 n1 n2 n1 n2 n3 n3",
]
# Channel each row's units reach, narrow then wide, so that no channel carries both families
ROUTE = [("up", None), ("down", None), ("up", "down"), (None, "up"), ("down", "up"), ("up", None), ("down", None)]
BITS = ["w0", "w1", "w2", "w3", "n0", "n1", "n2", "n3"]
WIDE = ["sw0", "sw1", "sw2", "sw3"]
NARROW = ["sn0", "sn1", "sn2", "sn3"]
WIDE_SWITCHES = ["xmw0", "xmw1", "xmw2", "xmw3"]
NARROW_SWITCHES = ["xmn0", "xmn1", "xmn2", "xmn3"]
WIDE_HOLDS = ["xrhw3", "xrhw2", "xrhw1", "xrhw0"]
NARROW_HOLDS = ["xrhn0", "xrhn1", "xrhn2", "xrhn3"]

# Channel lines on Metal5 between two VSS shields
LINES = 4
LINE_WIDTH = 0.8
SHIELD_WIDTH = 0.5
LINE_SPACE = 0.6
# Room under a plate row for an inner dummy's tie
PLATE_CLEARANCE = 1.8
CHANNEL = 2 * PLATE_CLEARANCE + 2 * SHIELD_WIDTH + LINES * LINE_WIDTH + (LINES + 1) * LINE_SPACE
# Rows with no channel between them keep room for a dummy's tie
GAP = 2 * PLATE_CLEARANCE
# Stubs from the row above a channel come down left of the plate's centre, those from below go up right of it
STUB_OFFSET = 2.0
JOIN_WIDTH = 2.0
PLATE_GAP = 0.6
# Bottom plates join by a bridge along each row's foot, with room between the columns, because Metal5 near a
# unit's top plate adds fringe to B that the model does not hold
UNIT_SPACE = 2.0
BRIDGE = 1.0
COLLECTOR_PITCH = 3.4
COLLECTOR_MARGIN = 5.0
# Half the width of a TopMetal1 arm, equal to the landing of a TopVia1 so that no arm has a step
HALF_TOP = 0.825
HEADER_PITCH = 1.2
HOLD_SEGMENTS = 9
RESISTOR_PITCH = 1.5
SWITCH_GAP = 3.0
# The A trunks and the sfn strap stay this far from every other net's metal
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
        self.pitch_x = self.foot + max(0.0, snap(1.65 - (self.foot - (plate[2] - plate[0])) + 0.005)) + UNIT_SPACE
        self.columns, self.rows = len(PLAN[0].split()) + 2, len(PLAN) + 2
        self.right = (self.columns - 1) * self.pitch_x + self.foot

        # Channel i lies above row i; a channel carries one family's lines or none
        self.family = {}
        for plan_row, directions in enumerate(ROUTE):
            row = self.rows - 2 - plan_row
            for kind, direction in zip("nw", directions):
                if direction:
                    channel = row if direction == "up" else row - 1
                    if self.family.setdefault(channel, kind) != kind:
                        raise SystemExit(f"layout: channel {channel} would carry both families")
        self.row_y = [0.0]
        for channel in range(self.rows - 1):
            self.row_y.append(snap(self.row_y[-1] + self.foot + (CHANNEL if channel in self.family else GAP)))
        self.top = self.row_y[-1] + self.foot
        self.centres = {}
        self.stubs = {}
        self.shields = {"w": [], "n": []}

    def footprint(self, column, row):
        x, y = column * self.pitch_x, self.row_y[row]
        return x, y, x + self.foot, y + self.foot

    def tie(self, box, direction, offset=0.0):
        """A dummy's top plate down to its own bottom plate, through a TopMetal1 tab beyond its footprint."""
        x0, y0, x1, y1 = box
        cx, cy = snap((x0 + x1) / 2 + offset), snap((y0 + y1) / 2)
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
        """Units and dummy ring; every unit's top plate on a TopMetal1 stub to its line in its row's channel."""
        counts = {bit: 0 for bit in BITS}
        for row in range(self.rows):
            plan_row = self.rows - 2 - row
            for column in range(self.columns):
                box = self.footprint(column, row)
                edge = row in (0, self.rows - 1) or column in (0, self.columns - 1)
                bit = None if edge else PLAN[plan_row].split()[column - 1]
                if bit is None or bit == "--":
                    self.dummy_unit(box)
                    if edge:
                        direction = ("down" if row == 0 else "up" if row == self.rows - 1 else
                                     "left" if column == 0 else "right")
                        self.tie(box, direction)
                    else:
                        # An inner dummy ties into the room below, left of the stubs that come up from the row below
                        self.tie(box, "down", 0.0 if row - 1 not in self.family else -STUB_OFFSET)
                    continue
                name = f"xc{bit[0]}{bit[1]}_{counts[bit]}"
                counts[bit] += 1
                self.capacitor(name, *box[:2])
                net = segment(bit)
                if self.devices[name]["nets"][0] != net:
                    raise SystemExit(f"layout: {name} is on {self.devices[name]['nets'][0]}, the plan puts it on {net}")
                cx, cy = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
                self.centres.setdefault(bit, []).append((cx, cy))
                direction = ROUTE[plan_row]["nw".index(bit[0])]
                channel = row if direction == "up" else row - 1
                x = cx + (STUB_OFFSET if direction == "up" else -STUB_OFFSET)
                self.stubs.setdefault((channel, net), []).append((x, direction, cy))

        # Lines under the upper shield, one a net, and a shield above the lower plate row
        self.channel = {}
        for channel, kind in self.family.items():
            y_high, y_low = self.row_y[channel + 1], self.row_y[channel] + self.foot
            nets = sorted(net for (number, net) in self.stubs if number == channel)
            if len(nets) > LINES:
                raise SystemExit(f"layout: channel {channel} needs {len(nets)} lines, it holds {LINES}")
            y = y_high - PLATE_CLEARANCE - SHIELD_WIDTH - LINE_SPACE
            for net in nets:
                self.channel[(channel, net)] = snap(y - LINE_WIDTH / 2)
                y -= LINE_WIDTH + LINE_SPACE
            self.shields[kind] += [snap(y_high - PLATE_CLEARANCE - SHIELD_WIDTH / 2),
                                   snap(y_low + PLATE_CLEARANCE + SHIELD_WIDTH / 2)]

        # Stubs to the lines
        for (channel, net), stubs in self.stubs.items():
            y = self.channel[(channel, net)]
            for x, direction, cy in stubs:
                if direction == "down":
                    rect(self.cell, "TopMetal1", x - HALF_TOP, y - HALF_TOP, x + HALF_TOP, cy - self.side / 2 + 1.0)
                else:
                    rect(self.cell, "TopMetal1", x - HALF_TOP, cy + self.side / 2 - 1.0, x + HALF_TOP, y + HALF_TOP)
                top_via(self.cell, x, y)

        # Bottom plates: bridges along the rows, and joins across every channel on the side its lines do not leave from
        for row in range(self.rows):
            rect(self.cell, "Metal5", 0.0, self.row_y[row], self.right, self.row_y[row] + BRIDGE)
        self.join_x = {"n": self.foot / 2, "w": self.right - self.foot / 2}
        for channel in range(self.rows - 1):
            kind = self.family.get(channel)
            sides = ["n", "w"] if kind is None else [kind]
            for side in sides:
                x = self.join_x[side]
                rect(self.cell, "Metal5", x - JOIN_WIDTH / 2, self.row_y[channel] + self.foot - 0.01,
                     x + JOIN_WIDTH / 2, self.row_y[channel + 1] + 0.01)

    def dummy_unit(self, box):
        cell = pcell(self.library, self.cell.name, "cmim", w=um(self.side), l=um(self.side))
        (bx0, by0), _ = cell.bounding_box()
        self.cell.add(gdstk.Reference(cell, (snap(box[0] - bx0), snap(box[1] - by0))))

    def collectors(self):
        """TopMetal1 collectors, the wide ones left of the array and the narrow ones right of it, VSS innermost."""
        self.collector_x = {}
        for index, net in enumerate(WIDE):
            self.collector_x[net] = snap(-COLLECTOR_MARGIN - (index + 1) * COLLECTOR_PITCH)
        for index, net in enumerate(NARROW):
            self.collector_x[net] = snap(self.right + COLLECTOR_MARGIN + (index + 1) * COLLECTOR_PITCH)
        self.shield_x = {"w": -COLLECTOR_MARGIN, "n": snap(self.right + COLLECTOR_MARGIN)}
        self.ring_x = {"w": snap(-COLLECTOR_MARGIN - (len(WIDE) + 1) * COLLECTOR_PITCH),
                       "n": snap(self.right + COLLECTOR_MARGIN + (len(NARROW) + 1) * COLLECTOR_PITCH)}
        self.reach = {net: [] for net in WIDE + NARROW}
        for (channel, net), stubs in self.stubs.items():
            y = self.channel[(channel, net)]
            xs = [x for x, _, _ in stubs]
            x = self.collector_x[net]
            if net in WIDE:
                rect(self.cell, "Metal5", x - 0.5, y - LINE_WIDTH / 2, max(xs) + 0.5, y + LINE_WIDTH / 2)
            else:
                rect(self.cell, "Metal5", min(xs) - 0.5, y - LINE_WIDTH / 2, x + 0.5, y + LINE_WIDTH / 2)
            top_via(self.cell, x, y)
            self.reach[net].append(y)

    def switch(self, unit, x, edge, gate, a_left):
        """A switch whose foot columns are strapped below the fingers and out to the left, its head columns above
        and out to the right; A takes the foot where a_left is set.

        No strap crosses the other net's columns, so that the drawing adds no drain to source metal."""
        ax0, ay0, ax1, ay1 = unit.activ
        ux, uy = x - ax0, edge - ay1
        self.cell.add(gdstk.Reference(unit.cell, (snap(ux), snap(uy))))
        self.places.setdefault(unit.device, []).append((x, edge - unit.height, x + ax1 - ax0, edge))
        bottom = edge - unit.height

        # Gate bar above the head, contacted left of the first column
        gx1 = ux + unit.gates[-1][2]
        rect(self.cell, "GatPoly", x - 0.5, edge + 0.1, max(gx1, x + 0.5), edge + 0.57)
        cut_y = edge + 0.42
        gate_x = x - 0.35
        cut_fill(self.cell, "Cont", gate_x - 0.08, cut_y - 0.08, gate_x + 0.08, cut_y + 0.08)
        rect(self.cell, "Metal1", x - 0.5, cut_y - 0.15, x - 0.2, cut_y + 0.15)
        via(self.cell, gate_x, cut_y, "Metal1", "Metal3")
        rect(self.cell, "Metal3", gate_x - 2.0, cut_y - 0.2, gate_x + 0.2, cut_y + 0.2)
        label(self.cell, gate, "Metal3", gate_x - 1.0, cut_y)

        # Foot columns down to a strap below the fingers, head columns up through the gate bar to one above
        drain, _, source, _ = self.devices[unit.device]["nets"]
        foot_net = drain if a_left else source
        foot_y, head_y = bottom - 0.6, edge + 1.05
        feet, heads = [], []
        for net, (cx0, cy0, cx1, cy1) in zip(unit.columns, unit.column_boxes):
            cx = ux + (cx0 + cx1) / 2
            if net == foot_net:
                rect(self.cell, "Metal1", cx - 0.08, foot_y, cx + 0.08, bottom + 0.1)
                via(self.cell, cx, foot_y, "Metal1", "Metal2")
                feet.append(cx)
            else:
                rect(self.cell, "Metal1", cx - 0.08, edge - 0.1, cx + 0.08, head_y)
                via(self.cell, cx, head_y, "Metal1", "Metal2")
                heads.append(cx)
        rect(self.cell, "Metal2", x - 0.8 - 0.2, foot_y - 0.2, max(feet) + 0.145, foot_y + 0.2)
        via(self.cell, x - 0.8, foot_y, "Metal2", "Metal3")
        right = x + ax1 - ax0 + 0.6
        rect(self.cell, "Metal2", min(heads) - 0.145, head_y - 0.2, right + 0.2, head_y + 0.2)
        via(self.cell, right, head_y, "Metal2", "Metal3")
        return foot_y, head_y, right

    def column(self, names, x_right=None, x_left=None, a_left=True, anchors=None):
        """Switches stacked in one ring, placed by the ring's outer right or left side; returns their exits.

        With anchors, each switch's segment exit sits at its height: a collector's via there would touch any
        channel line or shield that passes under the collector, so the anchors are the plate rows' middles."""
        units = [self.units(name, self.devices[name]["ng"])[0] for name in names]
        width = max(unit.width for unit in units)
        if x_left is None:
            x_left = x_right - RING_WIDTH - CLEARANCE - width
        y = 1.0
        exits = []
        for index, (unit, name) in enumerate(zip(units, names)):
            edge = y + unit.height
            if anchors:
                edge = anchors[index] - 1.05 if a_left else anchors[index] + 0.6 + unit.height
                if exits and edge - unit.height - 0.6 - 0.2 < exits[-1][2] + 0.2 + 0.6:
                    raise SystemExit(f"layout: {name} does not fit between its neighbours")
            foot_y, head_y, right = self.switch(unit, x_left, edge, self.devices[name]["nets"][1], a_left)
            self.check(unit, "VSS")
            exits.append((name, foot_y, head_y, right))
            y = head_y + SWITCH_GAP

        # Ring sides of whole 10 nm, so that its contacts fall on the grid
        x0, y0 = x_left - CLEARANCE, exits[0][1] - 0.2 - CLEARANCE
        x1, y1 = even(x0, x_left + width + CLEARANCE), even(y0, exits[-1][2] + 0.2 + CLEARANCE)
        ring(self.cell, "p", x0, y0, x1, y1)
        outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
        return x_left, exits, outer

    def switches(self):
        """Wide switches left of their collectors, narrow ones right of theirs, A on a trunk beyond each column."""
        self.outers = []

        # Wide: A at the foot out to the left, the segment at the head out to the right
        anchors = [snap(self.row_y[row] + self.foot / 2) for row in range(1, 1 + len(WIDE))]
        x_left, exits, outer = self.column(WIDE_SWITCHES, x_right=self.ring_x["w"], a_left=True,
                                           anchors=anchors)
        self.outers.append(outer)
        self.a_left = snap(outer[0] - ISOLATION)
        for (name, foot_y, head_y, right), net in zip(exits, WIDE):
            rect(self.cell, "Metal3", self.a_left - 0.2, foot_y - 0.2, x_left - 0.6, foot_y + 0.2)
            via(self.cell, self.a_left, foot_y, "Metal3", "Metal4")
            self.link(net, right, head_y)
        self.a_left_top = exits[-1][1] + 0.4

        # Narrow: the segment at the foot out to the left, A at the head out to the right
        x_left, exits, outer = self.column(NARROW_SWITCHES, x_left=self.ring_x["n"] + RING_WIDTH + CLEARANCE,
                                           a_left=False, anchors=anchors)
        self.outers.append(outer)
        self.a_right = snap(outer[2] + ISOLATION)
        for (name, foot_y, head_y, right), net in zip(exits, NARROW):
            self.link(net, x_left - 0.8, foot_y)
            rect(self.cell, "Metal3", right - 0.2, head_y - 0.2, self.a_right + 0.2, head_y + 0.2)
            via(self.cell, self.a_right, head_y, "Metal3", "Metal4")

        # FN beyond the right trunk: A at the foot towards the trunk, sfn at the head away from it
        x_left, exits, outer = self.column(["xmfn"], x_left=self.a_right + ISOLATION + RING_WIDTH + CLEARANCE,
                                           a_left=True)
        self.outers.append(outer)
        name, foot_y, head_y, right = exits[0]
        rect(self.cell, "Metal3", self.a_right - 0.2, foot_y - 0.2, x_left - 0.6, foot_y + 0.2)
        via(self.cell, self.a_right, foot_y, "Metal3", "Metal4")
        self.strap_x = snap(outer[2] + 2.0)
        rect(self.cell, "Metal3", right - 0.2, head_y - 0.2, self.strap_x + 0.2, head_y + 0.2)
        via(self.cell, self.strap_x, head_y, "Metal3", "Metal5")
        top_via(self.cell, self.strap_x, head_y)
        self.sfn_ys = [head_y]

    def link(self, net, x, y):
        rect(self.cell, "Metal3", min(x, self.collector_x[net]) - 0.2, y - 0.2, max(x, self.collector_x[net]) + 0.2,
             y + 0.2)
        via(self.cell, self.collector_x[net], y, "Metal3", "Metal5")
        top_via(self.cell, self.collector_x[net], y)
        self.reach[net].append(y)

    def shielding(self):
        """Channel shields out to their family's shield collector, which drops to Metal1 and its switch ring."""
        for kind, outer in zip("wn", self.outers):
            x = self.shield_x[kind]
            for y in self.shields[kind]:
                if kind == "w":
                    rect(self.cell, "Metal5", x - 0.5, y - SHIELD_WIDTH / 2, self.join_x["w"] - JOIN_WIDTH / 2 - 1.0,
                         y + SHIELD_WIDTH / 2)
                else:
                    rect(self.cell, "Metal5", self.join_x["n"] + JOIN_WIDTH / 2 + 1.0, y - SHIELD_WIDTH / 2, x + 0.5,
                         y + SHIELD_WIDTH / 2)
                top_via(self.cell, x, y)
            tie_y = snap(outer[1] + RING_WIDTH / 2)
            top = max(self.shields[kind]) + HALF_TOP
            rect(self.cell, "TopMetal1", x - HALF_TOP, tie_y - HALF_TOP, x + HALF_TOP, top)
            top_via(self.cell, x, tie_y)
            via(self.cell, x, tie_y, "Metal1", "Metal5")
            ring_x = outer[2] - RING_WIDTH / 2 if kind == "w" else outer[0] + RING_WIDTH / 2
            rect(self.cell, "Metal1", min(x, ring_x) - 0.2, tie_y - 0.18, max(x, ring_x) + 0.2, tie_y + 0.18)

    def fixed(self):
        """The narrow copy's three plates up a column right of the sfn strap, the fixed MIM at its head."""
        x = self.strap_x + HALF_TOP + ISOLATION
        y = 0.0
        placed = {}
        for name in ("xcn_fix_0", "xcn_fix_1", "xcn_fix_2"):
            placed[name] = self.capacitor(name, x, y)
            y = placed[name][3] + PLATE_GAP
            rect(self.cell, "Metal5", x, y - PLATE_GAP - 0.01, placed[name][2], y + 0.01)

        # The fixed MIM apart from the narrow copy, whose top plate is sfn, joined by one narrow strip at the right
        y += 2 * ISOLATION - PLATE_GAP
        placed["xcfix"] = self.capacitor("xcfix", x, y)
        self.x_end = max(box[2] for box in placed.values())
        strap = min(placed["xcn_fix_2"][2], placed["xcfix"][2])
        rect(self.cell, "Metal5", strap - 3.0, placed["xcn_fix_2"][3] - 0.01, strap, y + 0.01)
        y = placed["xcfix"][3] + PLATE_GAP
        self.x_fix = x

        # Bottom plates up to a bus over everything, down to the array's top row
        self.bus = max(self.top, y, max(outer[3] for outer in self.outers)) + ISOLATION
        rect(self.cell, "Metal5", 0.0, self.bus, self.x_end, self.bus + 3.0)
        rect(self.cell, "Metal5", 0.0, self.top - 0.01, 3.0, self.bus + 0.01)
        rect(self.cell, "Metal5", x, y - PLATE_GAP - 0.01, x + 3.0, self.bus + 0.01)
        label(self.cell, "B", "Metal5", self.right / 2, self.bus + 1.5)

        def reach(name):
            size = self.devices[name]["size"]["w"]
            plate = boxes(pcell(self.library, self.cell.name, "cmim", w=um(size), l=um(size)), "TopMetal1")
            return placed[name][0] + 0.6 + min(b[0] for b in plate) + 1.0

        # A from the right trunk to the fixed top plate
        box = placed["xcfix"]
        self.y_fix = snap((box[1] + box[3]) / 2)
        rect(self.cell, "TopMetal1", self.a_right - HALF_TOP, self.y_fix - HALF_TOP, reach("xcfix"),
             self.y_fix + HALF_TOP)
        top_via(self.cell, self.a_right, self.y_fix)
        via(self.cell, self.a_right, self.y_fix, "Metal4", "Metal5")

        # sfn from the switch's link to the narrow copy's top plates
        for name in ("xcn_fix_0", "xcn_fix_1", "xcn_fix_2"):
            box = placed[name]
            cy = snap((box[1] + box[3]) / 2)
            rect(self.cell, "TopMetal1", self.strap_x - HALF_TOP, cy - HALF_TOP, reach(name), cy + HALF_TOP)
            self.sfn_ys.append(cy)
        if max(self.sfn_ys) + HALF_TOP + 1.64 > self.y_fix - HALF_TOP:
            raise SystemExit("layout: the sfn strap reaches the A arm")

    def holds(self):
        """Wide holds under the array's left half, narrow ones under its right half, sfn's under its plates."""
        # Headers lower the further out their collector, so that no header crosses another's riser
        headers = {}
        for family in (WIDE, NARROW):
            for index, net in enumerate(family):
                headers[net] = -4.0 - index * HEADER_PITCH
        headers["sfn"] = -4.0
        y_top = min(headers.values()) - 2.0
        width = (HOLD_SEGMENTS + 1) * RESISTOR_PITCH
        middle = snap(self.right / 2)
        places = [(name, middle - (len(WIDE_HOLDS) - index) * width) for index, name in enumerate(WIDE_HOLDS)]
        places += [(name, middle + RESISTOR_PITCH + index * width) for index, name in enumerate(NARROW_HOLDS)]
        places.append(("xrhfn", self.x_fix))
        vcm_xs = []
        for name, x in places:
            net = self.devices[name]["nets"][0]
            if self.devices[name]["nets"][1] != "VCM":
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
            target = self.strap_x if net == "sfn" else self.collector_x[net]
            rect(self.cell, "Metal3", min(xs[0], target) - 0.2, headers[net] - 0.2, max(xs[0], target) + 0.2,
                 headers[net] + 0.2)
            via(self.cell, target, headers[net], "Metal3", "Metal5")
            top_via(self.cell, target, headers[net])
            if net == "sfn":
                self.sfn_ys.append(headers[net])
            else:
                self.reach[net].append(headers[net])
            self.vcm_y = uy + (heads[0][1] + heads[0][3]) / 2
            via(self.cell, xs[-1], self.vcm_y, "Metal1", "Metal2")
            vcm_xs.append(xs[-1])
        rect(self.cell, "Metal2", min(vcm_xs) - 0.2, self.vcm_y - 0.2, max(vcm_xs) + 0.2, self.vcm_y + 0.2)
        label(self.cell, "VCM", "Metal2", vcm_xs[0], self.vcm_y)

        # Collectors and the sfn strap span everything they reach
        for net, ys in self.reach.items():
            x = self.collector_x[net]
            rect(self.cell, "TopMetal1", x - HALF_TOP, min(ys) - 0.8, x + HALF_TOP, max(ys) + 0.8)
        rect(self.cell, "TopMetal1", self.strap_x - HALF_TOP, min(self.sfn_ys) - HALF_TOP, self.strap_x + HALF_TOP,
             max(self.sfn_ys) + HALF_TOP)

    def supplies(self):
        """The two A trunks joined under everything, and the switch rings joined on Metal1 below that."""
        y_a = snap(self.vcm_y - 3.0)
        rect(self.cell, "Metal4", self.a_left - 0.4, y_a - 0.4, self.a_left + 0.4, self.a_left_top)
        rect(self.cell, "Metal4", self.a_right - 0.4, y_a - 0.4, self.a_right + 0.4, self.y_fix + 0.4)
        rect(self.cell, "Metal3", self.a_left - 0.4, y_a - 0.4, self.a_right + 0.4, y_a + 0.4)
        for x in (self.a_left, self.a_right):
            via(self.cell, x, y_a, "Metal3", "Metal4", width=0.5, height=0.5)
        label(self.cell, "A", "Metal4", self.a_right, (y_a + self.y_fix) / 2)

        y_vss = snap(y_a - 2.0)
        xs = [snap(outer[0] + RING_WIDTH / 2) for outer in self.outers]
        for x, outer in zip(xs, self.outers):
            rect(self.cell, "Metal1", x - 0.18, y_vss - 0.18, x + 0.18, outer[1] + RING_WIDTH)
        rect(self.cell, "Metal1", min(xs) - 0.18, y_vss - 0.18, max(xs) + 0.18, y_vss + 0.18)
        label(self.cell, "VSS", "Metal1", (min(xs) + max(xs)) / 2, y_vss)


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
    floor.supplies()
    return library, floor


def verify(floor):
    """Every device of the schematic drawn once at its size, every bit centred on the array."""
    check_sizes(floor.devices, floor.drawn)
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
        write(library, floor.cell, ROOT / f"build/gds/{name}.gds", PNG if name == CELLS[0] else None,
              "fx_capbank1 layout, drawn by make layout (python3 layout/fx_capbank.py)")


if __name__ == "__main__":
    main()
