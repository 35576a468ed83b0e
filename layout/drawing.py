# Drawing helpers for the Foulex layouts
import atexit
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build/pcells"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Cut size, space, space in arrays past 3 by 3, enclosure by the metal below and above
CUTS = {
    "Cont": (0.16, 0.18, 0.20, 0.07, 0.07),
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}
GRID = 0.005

LINE_PITCH = 0.75
LINE_WIDTH = 0.4
SPINE_WIDTH = 0.4
SUPPLY_WIDTH = 0.8
UNIT_GAP = 0.5
GROUP_GAP = 2.5
RING_WIDTH = 0.36
CLEARANCE = 0.8
BAND_GAP = 1.0
VIA_RUN = 0.6

# Schematic

def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"layout: cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(path, found=None):
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(path.parent / words[1], found)
        elif keyword == ".subckt":
            current = {"ports": words[2:], "devices": []}
            found[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["devices"].append({"name": words[0], "model": plain[-1], "nets": plain[:-1], "params": params})
    return found



def flatten(path, top):
    """A subcircuit flattened one level: device name to model, nets and sizes in um."""
    subckts = read_subckts(path)
    if top not in subckts:
        raise SystemExit(f"layout: {path.name} has no subcircuit {top}")
    devices = {}
    for device in subckts[top]["devices"]:
        if device["model"] in subckts:
            child = subckts[device["model"]]
            mapping = dict(zip(child["ports"], device["nets"]))
            for inner in child["devices"]:
                devices[inner["name"]] = dict(inner, nets=[mapping.get(net, net) for net in inner["nets"]])
        else:
            devices[device["name"]] = device
    for device in devices.values():
        device["size"] = {key: si(value) * 1e6 for key, value in device["params"].items() if key in ("w", "l")}
        device["ng"] = int(device["params"].get("ng", 1))
        device["m"] = int(device["params"].get("m", 1))
    return devices

# Geometry

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def cut_fill(cell, cut, x0, y0, x1, y1):
    size, space, array_space, _, _ = CUTS[cut]

    def count(span, gap):
        return max(1, int((span - size) / (size + gap) + 1e-6) + 1)

    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns > 3 and rows > 3:
        space = array_space
        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    start_x = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
    start_y = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(start_x + i * (size + space)), snap(start_y + j * (size + space))
            rect(cell, cut, x, y, x + size, y + size)


def pad(cell, metal, x0, y0, x1, y1, grow_area=False, vertical=True):
    """A metal rectangle grown about its centre to the layer's minimum width, and to its minimum area if asked."""
    width, height = max(x1 - x0, MIN_WIDTH[metal]), max(y1 - y0, MIN_WIDTH[metal])
    if grow_area and width * height < MIN_AREA[metal]:
        if vertical:
            height = MIN_AREA[metal] / width
        else:
            width = MIN_AREA[metal] / height
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    rect(cell, metal, cx - width / 2 - GRID, cy - height / 2 - GRID, cx + width / 2 + GRID, cy + height / 2 + GRID)


def stack(cell, x0, y0, x1, y1, bottom, top, vertical=True):
    """Cuts over a box from one metal up to another; only the metals between the two ends grow to minimum area."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        cut = VIAS[level]
        size, _, _, below, above = CUTS[cut]
        cx0, cy0, cx1, cy1 = x0, y0, x1, y1
        if cx1 - cx0 < size:
            cx0, cx1 = (x0 + x1 - size) / 2, (x0 + x1 + size) / 2
        if cy1 - cy0 < size:
            cy0, cy1 = (y0 + y1 - size) / 2, (y0 + y1 + size) / 2
        cut_fill(cell, cut, cx0, cy0, cx1, cy1)
        for index, margin in ((level, below), (level + 1, above)):
            inner = first < index < last
            pad(cell, METALS[index], cx0 - margin, cy0 - margin, cx1 + margin, cy1 + margin, inner, vertical)


def via(cell, x, y, bottom, top, width=0.19, height=0.19, vertical=True):
    stack(cell, x - width / 2, y - height / 2, x + width / 2, y + height / 2, bottom, top, vertical)


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(set(found))


def label(cell, text, metal, x, y):
    size = MIN_WIDTH[metal]
    rect(cell, metal + ".pin", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    number, datatype = LAYERS[metal + ".pin"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


# Kit PCells
def ring(cell, kind, x0, y0, x1, y1, w=RING_WIDTH):
    """A tap ring around a box: p for the substrate, n with its own NWell over the inside."""
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    inset = (w - 0.16) / 2
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, "Activ", sx0, sy0, sx1, sy1)
        rect(cell, "Metal1", sx0, sy0, sx1, sy1)
        cut_fill(cell, "Cont", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
    if kind == "p":
        for sx0, sy0, sx1, sy1 in sides:
            rect(cell, "pSD", sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03)
    else:
        rect(cell, "NWell", x0 - w - 0.24, y0 - w - 0.24, x1 + w + 0.24, y1 + w + 0.24)


# One KLayout process per drawing script makes every PCell that the script asks for, a request a line,
# because KLayout takes about 5 seconds to load the kit's PCell library and under a second to make a cell
PCELL_SCRIPT = '''
import json
import sys
import pya
for line in sys.stdin:
    request = json.loads(line)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    pcell = layout.create_cell(request["device"], "SG13_dev", request["params"])
    if pcell is None:
        print("pcell-error no PCell " + request["device"], flush=True)
        continue
    top = layout.create_cell(request["name"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(request["output"], options)
    print("pcell-done " + request["name"], flush=True)
'''

# The script's KLayout process and its own temporary folder, made on the first PCell
_klayout = None
_scratch_folder = None


def _scratch():
    """This script's own folder for KLayout's scripts and temporary files.

    The kit's PCell library writes and deletes fixed-name files in the temporary
    folder as it loads, so scripts drawn side by side would race for them.
    """
    global _scratch_folder
    if _scratch_folder is None:
        PCELLS.mkdir(parents=True, exist_ok=True)
        _scratch_folder = Path(tempfile.mkdtemp(prefix="klayout_", dir=PCELLS))
        atexit.register(shutil.rmtree, _scratch_folder, True)
    return _scratch_folder


def _end_klayout():
    _klayout.stdin.close()
    _klayout.wait()


def _make_pcell(device, params, name, gds):
    """Ask the script's KLayout process for one PCell, starting it on the first request."""
    global _klayout
    if _klayout is None:
        script = _scratch() / "pcell_klayout.py"
        script.write_text(PCELL_SCRIPT)
        _klayout = subprocess.Popen(["klayout", "-zz", "-r", str(script)], stdin=subprocess.PIPE,
                                    stdout=subprocess.PIPE, text=True,
                                    env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), TMPDIR=str(_scratch())))
        atexit.register(_end_klayout)
    request = {"device": device, "params": params, "name": name, "output": str(gds)}
    _klayout.stdin.write(json.dumps(request) + "\n")
    _klayout.stdin.flush()
    while True:
        line = _klayout.stdout.readline()
        if not line:
            raise SystemExit(f"layout: KLayout ended before it made PCell {name} (exit {_klayout.wait()})")
        if line.startswith("pcell-error"):
            raise SystemExit(f"layout: {line.strip()}")
        if line.strip() == f"pcell-done {name}":
            return


def pcell(library, prefix, device, **params):
    """One kit PCell, made by the script's KLayout process and cached under build/pcells, as a flat gdstk cell."""
    name = prefix + "_" + device + "".join(f"_{key}{value}" for key, value in sorted(params.items()))
    name = name.replace(".", "p")
    for existing in library.cells:
        if existing.name == name:
            return existing
    PCELLS.mkdir(parents=True, exist_ok=True)
    gds, stamp = PCELLS / f"{name}.gds", PCELLS / f"{name}.json"
    wanted = json.dumps({"device": device, "params": params}, sort_keys=True)

    # Make the PCell only when its parameters changed
    if not (gds.exists() and stamp.exists() and stamp.read_text() == wanted):
        print(f"layout: PCell {device} {params}", flush=True)
        _make_pcell(device, params, name, gds)
        stamp.write_text(wanted)

    # Drop the PCell's texts so that only the top cell's labels name nets
    cell = [found for found in gdstk.read_gds(str(gds)).cells if found.name == name][0]
    for text in list(cell.labels):
        cell.remove(text)
    library.add(cell)
    return cell


def um(value):
    return f"{value:.4g}u"


class Unit:
    """A placed MOS PCell: its column nets from the left, its gate net (None ties a dummy's gate to its source)."""

    def __init__(self, cell, columns, gate, device=None):
        self.cell, self.columns, self.gate, self.device = cell, columns, gate, device
        self.slot = None
        activ = boxes(cell, "Activ")
        self.activ = max(activ, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.column_boxes = [b for b in boxes(cell, "Metal1") if b[1] <= self.activ[1] + 1e-6]
        self.gates = boxes(cell, "GatPoly")
        if len(self.column_boxes) != len(columns):
            raise SystemExit(f"layout: {cell.name} has {len(self.column_boxes)} columns, {len(columns)} nets given")

    @property
    def width(self):
        return max(self.activ[2] - self.activ[0], self.slot or 0.0)

    @property
    def height(self):
        return self.activ[3] - self.activ[1]


# Floor plan

class Floor:
    """Rows of MOS units in guard rings, Metal3 lines beside them and Metal4 spines, for one cell."""

    def __init__(self, library, cell, devices, spines=None):
        self.library, self.cell, self.devices = library, cell, devices
        self.points = {}
        self.spines = {net: list(xs) for net, xs in (spines or {}).items()}
        self.spine_ends = {}
        self.drawn = {}
        self.places = {}
        
    def mos(self, kind, w, l, ng):
        return pcell(self.library, self.cell.name, kind, w=um(w), l=um(l), ng=str(ng))

    def units(self, name, fingers, left=None, right=None):
        """The device cut into units of a number of fingers; returns one Unit per copy, columns alternating source and drain."""
        device = self.devices.get(name)
        if device is None:
            raise SystemExit(f"layout: {name} is not in the schematic of {self.cell.name}")
        drain, gate, source, _ = device["nets"]
        ng, w, l = device["ng"], device["size"]["w"], device["size"]["l"]
        if ng % fingers:
            raise SystemExit(f"layout: {name} has ng={ng}, which does not split into units of {fingers}")
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        cell = self.mos(kind, w / ng * fingers, l, fingers)
        columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        return [Unit(cell, columns, gate, name) for _ in range(ng // fingers)]

    def dummy(self, like, net):
        return Unit(like.cell, [net] * len(like.columns), None)

    def finger_dummy(self, name, net):
        """A one-finger dummy in the finger width and length of a device."""
        device = self.devices[name]
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        cell = self.mos(kind, device["size"]["w"] / device["ng"], device["size"]["l"], 1)
        return Unit(cell, [net, net], None)

    def point(self, y, net, x):
        self.points.setdefault(round(y, 4), {}).setdefault(net, []).append(x)

    def check(self, unit, ring_net):
        device = self.devices[unit.device]
        drain, gate, source, body = device["nets"]
        if set(unit.columns) != {drain, source} or unit.gate != gate or body != ring_net:
            raise SystemExit(f"layout: {unit.device} drawn on {unit.columns} {unit.gate} {ring_net}, "
                             f"schematic has {device['nets']}")
        l = round(unit.gates[0][2] - unit.gates[0][0], 4)
        fingers = len(unit.columns) - 1
        width = fingers * unit.height
        self.drawn.setdefault(unit.device, []).append((width, l))

    def band(self, y0, rows, groups, below=(), middle=(), above=()):
        """Rows of units in guard rings, with Metal3 lines below, between and above them; returns the band's top.

        Each line lists the nets that share it side by side; an empty line only keeps two lines apart."""
        sides = {"below": list(below), "middle": list(middle), "above": list(above)}
        heights = [max(max((unit.height for unit in group["rows"][r]), default=0) for group in groups)
                   for r in range(len(rows))]

        # Rings side by side, centred on the axis
        widths = []
        for group in groups:
            spans = [sum(unit.width for unit in row) + UNIT_GAP * (len(row) - 1) for row in group["rows"]]
            widths.append(max(spans) + 2 * CLEARANCE + 2 * RING_WIDTH)
        x = -(sum(widths) + GROUP_GAP * (len(groups) - 1)) / 2
        for group, width in zip(groups, widths):
            group["ring"] = [x, None, x + width, None]
            x += width + GROUP_GAP

        # Vertical order: lines, ring, rows with their gate bars, lines, ring, lines
        y = y0 + LINE_PITCH * len(sides["below"]) + 0.2
        ring_bottom = y
        y += RING_WIDTH + CLEARANCE
        edges = []
        line_y = {"below": [ring_bottom - 0.2 - LINE_PITCH * (k + 0.5) for k in range(len(sides["below"]))]}
        for r, orientation in enumerate(rows):
            if orientation == "up":
                edges.append(y + heights[r])
                y += heights[r] + 0.57
            else:
                edges.append(y + 0.57)
                y += heights[r] + 0.57
            if r == 0 and len(rows) == 2:
                y += 0.3
                line_y["middle"] = [y + LINE_PITCH * (k + 0.5) for k in range(len(sides["middle"]))]
                y += LINE_PITCH * len(sides["middle"]) + 0.3
        y += CLEARANCE
        ring_top = y + RING_WIDTH
        line_y["above"] = [ring_top + 0.2 + LINE_PITCH * (k + 0.5) for k in range(len(sides["above"]))]
        top = ring_top + 0.2 + LINE_PITCH * len(sides["above"])
        ring_lines = {"below": ring_bottom + RING_WIDTH / 2, "above": ring_top - RING_WIDTH / 2}

        def line(side, net, ring_net):
            if net == ring_net and side in ring_lines:
                return ring_lines[side]
            for k, nets in enumerate(sides[side]):
                if net in nets:
                    return line_y[side][k]
            raise SystemExit(f"layout: no line for {net} {side} the band at y={y0:.2f}")

        for group in groups:
            group["ring"][1], group["ring"][3] = ring_bottom, ring_top
            gx0, _, gx1, _ = group["ring"]
            ring_net = group["net"]
            for r, orientation in enumerate(rows):
                lower = "below" if r == 0 else "middle"
                upper = "above" if r == len(rows) - 1 else "middle"
                diffusion, gate_side = (lower, upper) if orientation == "up" else (upper, lower)
                offset = 0.0 if len(rows) == 1 else (-0.3 if r == 0 else 0.3)
                row = group["rows"][r]
                span = sum(unit.width for unit in row) + UNIT_GAP * (len(row) - 1)
                x = (gx0 + gx1) / 2 - span / 2
                # Join the pSD of neighbouring PMOS, whose gaps would be notches
                if group["kind"] == "n":
                    self.join_implant(row, x, edges[r], orientation)
                for unit in row:
                    self.place_unit(unit, x, edges[r], orientation, offset,
                                    lambda net, side=diffusion: line(side, net, ring_net),
                                    lambda net, side=gate_side: line(side, net, ring_net))
                    if unit.device:
                        self.check(unit, ring_net)
                    x += unit.width + UNIT_GAP
            self.ring(group["kind"], gx0 + RING_WIDTH, ring_bottom + RING_WIDTH, gx1 - RING_WIDTH, ring_top - RING_WIDTH)

            # Ring to its net's lines at every corner
            for y in ring_lines.values():
                for x in (gx0 + RING_WIDTH / 2, gx1 - RING_WIDTH / 2):
                    via(self.cell, x, y, "Metal1", "Metal3", vertical=False)
                    self.point(y, ring_net, x)
        return top + BAND_GAP

    def join_implant(self, row, x, edge, orientation):
        extents = []
        for unit in row:
            implant = boxes(unit.cell, "pSD")[0]
            ax0, ay0, ax1, ay1 = unit.activ
            ux = x - ax0 + (unit.width - (ax1 - ax0)) / 2
            uy = edge - ay1 if orientation == "up" else edge - ay0
            extents.append((ux + implant[0], uy + implant[1], ux + implant[2], uy + implant[3]))
            x += unit.width + UNIT_GAP
        for left, right in zip(extents, extents[1:]):
            rect(self.cell, "pSD", left[2] - 0.01, max(left[1], right[1]), right[0] + 0.01, min(left[3], right[3]))

    def place_unit(self, unit, x, edge, orientation, offset, diffusion_line, gate_line):
        ax0, ay0, ax1, ay1 = unit.activ
        ux = x - ax0 + (unit.width - (ax1 - ax0)) / 2
        uy = edge - ay1 if orientation == "up" else edge - ay0
        self.cell.add(gdstk.Reference(unit.cell, (snap(ux), snap(uy))))
        if unit.device:
            self.places.setdefault(unit.device, []).append((ux + ax0, uy + ay0, ux + ax1, uy + ay1))

        # Gate bar past the gate-side edge, 0.1 clear of the Activ
        gx0, gx1 = ux + unit.gates[0][0], ux + unit.gates[-1][2]
        if gx1 - gx0 < 0.36:
            gx0, gx1 = (gx0 + gx1) / 2 - 0.18, (gx0 + gx1) / 2 + 0.18
        sign = 1 if orientation == "up" else -1
        rect(self.cell, "GatPoly", gx0, edge + sign * 0.1, gx1, edge + sign * 0.57)
        cut_y = edge + sign * 0.42
        cut_fill(self.cell, "Cont", gx0 + 0.07, cut_y - 0.08, gx1 - 0.07, cut_y + 0.08)
        rect(self.cell, "Metal1", gx0, cut_y - 0.15, gx1, cut_y + 0.15)

        # Columns up to Metal2 at their line's end only, since Metal2 along a whole finger couples drain to source
        for index, net in enumerate(unit.columns):
            cx0, cy0, cx1, cy1 = unit.column_boxes[index]
            cx = ux + (cx0 + cx1) / 2
            bottom, top = uy + cy0 + 0.1, uy + cy1 - 0.1

            # Keep the column's Metal2 0.21 clear of the gate's via beyond the gate-side edge
            if orientation == "up":
                top = min(top, edge - 0.09)
            else:
                bottom = max(bottom, edge + 0.09)
            if top - bottom < 0.19 and orientation == "up":
                bottom = top - 0.19
            elif top - bottom < 0.19:
                top = bottom + 0.19
            elif orientation == "up":
                top = min(top, bottom + VIA_RUN)
            else:
                bottom = max(bottom, top - VIA_RUN)
            via(self.cell, cx, (bottom + top) / 2, "Metal1", "Metal2", height=top - bottom)
            y = diffusion_line(net)
            rect(self.cell, "Metal2", cx - 0.145, min(y, bottom) - 0.145, cx + 0.145, max(y, top) + 0.145)
            via(self.cell, cx, y, "Metal2", "Metal3")
            self.point(y, net, cx)

        # Gate up to its line, or a dummy's gate to its first column
        if unit.gate is None:
            cx0, cy0, cx1, cy1 = unit.column_boxes[0]
            column_end = uy + (cy1 if orientation == "up" else cy0)
            rect(self.cell, "Metal1", ux + cx0, column_end - sign * 0.2, ux + cx1, cut_y + sign * 0.15)
            rect(self.cell, "Metal1", ux + cx0, cut_y - 0.15, gx1, cut_y + 0.15)
            return
        gx = (gx0 + gx1) / 2 + offset
        rect(self.cell, "Metal1", min(gx0, gx - 0.15), cut_y - 0.15, max(gx1, gx + 0.15), cut_y + 0.15)
        via(self.cell, gx, cut_y, "Metal1", "Metal2")
        y = gate_line(unit.gate)
        rect(self.cell, "Metal2", gx - 0.145, min(y, cut_y) - 0.145, gx + 0.145, max(y, cut_y) + 0.145)
        via(self.cell, gx, y, "Metal2", "Metal3")
        self.point(y, unit.gate, gx)

    def ring(self, kind, x0, y0, x1, y1):
        ring(self.cell, kind, x0, y0, x1, y1)

    def wire(self):
        """Metal3 lines out to the nearest spine of their net, and Metal4 spines over every line they meet."""
        for y, nets in sorted(self.points.items()):
            # Split a net into runs wherever another net's point lies between
            ordered = sorted((x, net) for net, xs in nets.items() for x in xs)
            runs = []
            for x, net in ordered:
                if runs and runs[-1][0] == net:
                    runs[-1][1].append(x)
                else:
                    runs.append((net, [x]))
            segments = []
            for net, xs in runs:
                spines = self.spines.get(net, [])
                reach = list(xs)
                if spines:
                    low, high = min(xs), max(xs)
                    inside = [x for x in spines if low <= x <= high]
                    if net in ("VDD", "VSS") and low < 0 < high:
                        inside = spines
                    chosen = inside or [min(spines, key=lambda x: min(abs(x - low), abs(x - high)))]
                    for x in chosen:
                        width = SUPPLY_WIDTH if net in ("VDD", "VSS") else SPINE_WIDTH
                        via(self.cell, x, y, "Metal3", "Metal4", width=width - 0.1, vertical=False)
                        self.spine_ends.setdefault((net, x), []).append(y)
                    reach += chosen
                elif len(xs) < 2:
                    raise SystemExit(f"layout: {net} meets the line at y={y} once and has no spine")
                segments.append((min(reach) - 0.2, max(reach) + 0.2, net))
            segments.sort()
            for (a0, a1, net_a), (b0, b1, net_b) in zip(segments, segments[1:]):
                if b0 - a1 < 0.3:
                    raise SystemExit(f"layout: {net_a} and {net_b} overlap on the line at y={y}")
            for x0, x1, net in segments:
                half = LINE_WIDTH / 2
                rect(self.cell, "Metal3", x0, y - half, x1, y + half)
        for (net, x), ys in self.spine_ends.items():
            width = SUPPLY_WIDTH if net in ("VDD", "VSS") else SPINE_WIDTH
            rect(self.cell, "Metal4", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)

    def spine_stop(self, net, y, bottom="Metal3"):
        """A spine of the net ends on a terminal at height y, reached by a stack from the given metal."""
        x = self.spines[net][0] if len(self.spines[net]) == 1 else None
        if x is None:
            raise SystemExit(f"layout: {net} has more than one spine")
        if bottom != "Metal4":
            via(self.cell, x, y, bottom, "Metal4")
        self.spine_ends.setdefault((net, x), []).append(y)
        return x

    # Passives

    def resistor(self, name, segments):
        """The rppd of the schematic as straight segments of equal length; returns the segment cell and its heads."""
        device = self.devices.get(name)
        if device is None:
            raise SystemExit(f"layout: {name} is not in the schematic of {self.cell.name}")
        w, l = device["size"]["w"], device["size"]["l"]
        cell = pcell(self.library, self.cell.name, "rppd", w=um(w), l=um(l / segments))
        heads = sorted(boxes(cell, "Metal1"), key=lambda b: b[1])
        self.drawn.setdefault(name, []).append((w, l))
        return cell, heads

    def capacitor(self, name, x, y):
        """The cap_cmim of the schematic with its bounding box's lower left corner at (x, y); returns the box."""
        device = self.devices.get(name)
        if device is None:
            raise SystemExit(f"layout: {name} is not in the schematic of {self.cell.name}")
        w, l = device["size"]["w"], device["size"]["l"]
        cell = pcell(self.library, self.cell.name, "cmim", w=um(w), l=um(l))
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.cell.add(gdstk.Reference(cell, (snap(x - bx0), snap(y - by0))))
        self.drawn.setdefault(name, []).append((w, l))
        return (x, y, x + bx1 - bx0, y + by1 - by0)

    def head_up(self, x, head, y_head, net, y_line):
        """A resistor head up on Metal2 to a line above it."""
        hx0, hy0, hx1, hy1 = head
        cy = y_head + (hy0 + hy1) / 2
        via(self.cell, x, cy, "Metal1", "Metal2")
        rect(self.cell, "Metal2", x - 0.145, cy - 0.145, x + 0.145, y_line + 0.145)
        via(self.cell, x, y_line, "Metal2", "Metal3")
        self.point(y_line, net, x)

    def top_plate(self, box, x, y_land, bottom="Metal3"):
        """A TopMetal1 arm from a capacitor's top plate at x to a stack down to the given metal at y_land."""
        x0, y0, x1, y1 = box
        inside = y0 + 2.0 if y_land < y0 else y1 - 2.0
        rect(self.cell, "TopMetal1", x - 1.0, min(inside, y_land), x + 1.0, max(inside, y_land))
        via(self.cell, x, y_land, "Metal5", "TopMetal1", width=0.42, height=0.42)
        via(self.cell, x, y_land, bottom, "Metal5")


def mirror(units):
    """Units in reverse order with their columns reversed, the mirror image about a vertical line."""
    flipped = []
    for unit in reversed(units):
        flipped.append(Unit(unit.cell, unit.columns[::-1], unit.gate, unit.device))
        flipped[-1].slot = unit.slot
    return flipped


def centre(units, like):
    """Units spread over exactly one slot of the units beside them, which keeps an uneven A B B A pattern centred."""
    natural = sum(unit.width for unit in units) + UNIT_GAP * (len(units) - 1)
    if natural > like.width + 1e-6:
        raise SystemExit(f"layout: {[unit.device for unit in units]} do not fit one slot of {like.device}")
    for unit in units:
        unit.slot = (like.width - UNIT_GAP * (len(units) - 1)) / len(units)
    return units


def abba(first, second, count):
    """count units taken alternately as A B B A from two lists."""
    first, second = list(first), list(second)
    return [(first if "ABBA"[index % 4] == "A" else second).pop() for index in range(count)]


def complementary(first, second):
    """Two A B B A sequences of all the units, the second with the devices swapped at every position."""
    count = len(first)
    one = abba(first, second, count)
    used = {id(unit) for unit in one}
    other = abba([unit for unit in second if id(unit) not in used], [unit for unit in first if id(unit) not in used],
                 count)
    return one, other



RENDER = '''
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
'''


def render(gds, png, comment, top_height, width_um):
    """A small picture of the layout, with the command that made it in its text."""
    from PIL import Image, PngImagePlugin

    script = _scratch() / "render_klayout.py"
    script.write_text(RENDER)
    raw = PCELLS / f"{gds.stem}_raw.png"
    height = 900
    width = max(200, int(height * width_um / top_height))
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"png={raw}",
                    "-rd", f"lyp={KIT_KLAYOUT / 'tech/sg13g2.lyp'}", "-rd", f"width={width}", "-rd", f"height={height}"],
                   env=dict(os.environ, TMPDIR=str(_scratch())), check=True, stdout=subprocess.DEVNULL)
    image = Image.open(raw).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", comment)
    image.save(png, pnginfo=info, optimize=True)
    print(f"layout: wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")


# Checks and output

def check_sizes(devices, drawn, skip=("cparasitic",)):
    """Every device of the schematic drawn: a passive once at its size, a MOS as units adding up to its width."""
    for name, device in devices.items():
        if device["model"] in skip:
            continue
        pieces = drawn.get(name)
        if not pieces:
            raise SystemExit(f"layout: {name} of the schematic is not drawn")
        if device["model"] in ("rppd", "cap_cmim"):
            if len(pieces) != 1 or pieces[0] != (device["size"]["w"], device["size"]["l"]):
                raise SystemExit(f"layout: {name} drawn as {pieces}, schematic {device['size']}")
            continue
        width = sum(w for w, _ in pieces)
        lengths = {round(l, 3) for _, l in pieces}
        if abs(width - device["size"]["w"]) > 1e-3 * device["size"]["w"] or lengths != {round(device["size"]["l"], 3)}:
            raise SystemExit(f"layout: {name} drawn as w={width:.3f} l={lengths}, schematic {device['size']}")


def centroid(places):
    """Centre of a set of placed boxes."""
    return (sum((b[0] + b[2]) / 2 for b in places) / len(places), sum((b[1] + b[3]) / 2 for b in places) / len(places))


def check_centroids(places, pairs, tolerance=0.01):
    """Each pair of matched devices on a common centroid."""
    for first, second in pairs:
        (xa, ya), (xb, yb) = centroid(places[first]), centroid(places[second])
        if abs(xa - xb) > tolerance or abs(ya - yb) > tolerance:
            raise SystemExit(f"layout: {first} and {second} are off a common centroid: {(xa, ya)} {(xb, yb)}")


def write(library, cell, gds, png=None, comment=""):
    """Write the library, and a picture of its top cell unless --no-picture was given."""
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: wrote {gds.relative_to(ROOT)}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
    if png is not None and "--no-picture" not in sys.argv:
        render(gds, png, comment, y1 - y0, x1 - x0)
