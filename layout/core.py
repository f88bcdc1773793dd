#!/usr/bin/env python3
# ==============================================================================
# core.py    Layout of the charge-pump core
# ==============================================================================
"""Draw the subcircuit core of spice/core.sp into build/layout/core.gds.

Transistors, capacitor units and isolation boxes are the kit's PCells, made
by KLayout's Python module and copied into gdstk. Devices stand in one row.
Each device brings its source, drain and gate up on Metal3 risers into a
channel of horizontal Metal4 net tracks. The capacitor array sits above the
channel and drops its plates on Metal5 and TopMetal1 stubs into the same
tracks. The level shifters' internal nets take short local rows between
their devices and the channel."""

import argparse
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "metal2": (10, 0), "via1": (19, 0), "metal3": (30, 0),
    "via2": (29, 0), "nwell": (31, 0), "thickgateox": (44, 0), "metal4": (50, 0),
    "via3": (49, 0), "metal5": (67, 0), "via4": (66, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
TEXT = {metal: (LAYER[metal][0], 25) for metal in METALS}

# Via between a metal and the next: name, size, space, lower and upper enclosure
VIA = {
    "metal1": ("via1", 0.19, 0.29, 0.05, 0.05),
    "metal2": ("via2", 0.19, 0.29, 0.05, 0.05),
    "metal3": ("via3", 0.19, 0.29, 0.05, 0.05),
    "metal4": ("via4", 0.19, 0.29, 0.05, 0.05),
    "metal5": ("topvia1", 0.42, 0.42, 0.10, 0.42),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
class KitCells:
    """PCell variants of SG13_dev, copied into gdstk cells once each."""

    def __init__(self, library):
        self.library = library
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.kit = db.Library.library_by_name("SG13_dev")
        self.cells = {}

    def get(self, name, **params):
        key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        declaration = self.kit.layout().pcell_declaration(name)
        variant = self.layout.cell(self.layout.add_pcell_variant(self.kit, declaration.id(), params))
        cell = gdstk.Cell(re.sub(r"[^A-Za-z0-9_]", "p", key))
        boxes = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = variant.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                trans = shapes.trans()
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    cell.add(gdstk.Label(text.string, (text.x * 0.001, text.y * 0.001),
                                         layer=info.layer, texttype=info.datatype))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(trans)
                    points = [(p.x * 0.001, p.y * 0.001) for p in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    box = polygon.bbox()
                    boxes.setdefault((info.layer, info.datatype), []).append(
                        (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
                shapes.next()
        self.library.add(cell)
        self.cells[key] = (cell, boxes)
        return self.cells[key]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    """The top cell with boxes, via arrays, labels and net pins."""

    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.kit = KitCells(self.library)
        self.pins = {}       # net: (x, y, kind, width) of each riser or stub
        self.isolboxes = []  # ring net, p-well net, length, width
        self.mim = 0.0

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def cut(self, layer, x, y, size):
        """A contact or via of exact size, lower left at x, y."""
        x, y = snap(x), snap(y)
        self.box(layer, x, y, x + size, y + size)

    def place(self, name, x, y, **params):
        cell, boxes = self.kit.get(name, **params)
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        return boxes

    def vias(self, lower, x0, y0, x1, y1):
        """Fill a box with the vias from a metal to the next one up."""
        via, size, space, _, _ = VIA[lower]
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                self.cut(via, left + column * pitch, bottom + row * pitch, size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metals from lower to upper over one box, with every via between."""
        low, high = METALS.index(lower), METALS.index(upper)
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            _, _, _, below, above = VIA[METALS[level]]
            margin = max(below, above)
            self.vias(METALS[level], x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def pin(self, net, x, y, kind="riser", width=0.3):
        self.pins.setdefault(net, []).append((snap(x), snap(y), kind, width))

    def label(self, net, metal, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_subcircuits(paths):
    """Subcircuits of the given files: ports and instance lines."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    """Flat devices of a subcircuit, with nets named by instance path."""
    cell = subcircuits[name]
    nets = nets or {port: port for port in cell["ports"]}
    rename = lambda net: nets.get(net, prefix + net)
    devices = {}
    for words in cell["lines"]:
        kind = words[0][0].upper()
        params = dict(word.split("=") for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        if kind == "X" and terminals[-1] in subcircuits:
            inner = subcircuits[terminals[-1]]["ports"]
            mapping = {port: rename(net) for port, net in zip(inner, terminals[:-1])}
            devices.update(flatten(subcircuits, terminals[-1], prefix + words[0][1:].lower() + ".", mapping))
        elif kind in "MX":
            model = terminals[-1]
            devices[prefix + words[0]] = {"model": model, "nets": [rename(net) for net in terminals[:-1]],
                                          "params": params}
    return devices


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
         "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
RISER = 0.3            # Metal3 riser width
RISER_PITCH = 0.6
TWO_BARS = 1.2         # finger width from which source and drain both take Metal2 bars
SOURCE_BAR = (-0.9, -0.4)  # Metal1 source bar of narrower fingers, under the device


def mos_params(device):
    """PCell name and parameters of a transistor line."""
    params = device["params"]
    return PCELL[device["model"]], {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")}


def mos_size(drawing, device):
    """Active width and finger width of a transistor."""
    name, params = mos_params(device)
    _, boxes = drawing.kit.get(name, **params)
    stripes = sorted({box[0] for box in boxes[LAYER["metal1"]]})
    # the last stripe ends 0.07 um inside the active
    return stripes[-1] + 0.23, max(box[3] for box in boxes[LAYER["metal1"]])


def riser_slots(width):
    """Riser offsets of a device in its slot: groups of source, gate and drain."""
    if width <= 3:
        slot = max(width, 3 * RISER_PITCH)
        centres = [slot / 2]
    else:
        slot = width
        groups = max(1, round(width / 8))
        centres = [(group + 0.5) * width / groups for group in range(groups)]
    offsets = []
    for centre in centres:
        offsets += [("s", centre - RISER_PITCH), ("g", centre), ("d", centre + RISER_PITCH)]
    return slot, offsets


def mos(drawing, device, x, y):
    """One transistor with gate strap and terminal bars, its slot from x, y.

    Returns the slot width that the device takes in its row."""
    d, g, s = device["nets"][:3]
    width, finger = mos_size(drawing, device)
    slot, offsets = riser_slots(width)
    origin = snap(x + (slot - width) / 2)
    name, params = mos_params(device)
    boxes = drawing.place(name, origin, y, **params)
    stripes = sorted({(origin + box[0], origin + box[2]) for box in boxes[LAYER["metal1"]]})
    fingers = sorted({(origin + box[0], origin + box[2]) for box in boxes[LAYER["gatpoly"]]})
    slots = [(terminal, snap(x + offset)) for terminal, offset in offsets]
    nets = {"s": s, "d": d, "g": g}

    # gate strap, one contact per finger, 0.30 um above the active (Cnt.e)
    top = y + finger
    gates = [position for terminal, position in slots if terminal == "g"]
    drawing.box("gatpoly", min(fingers[0][0], sum(fingers[0]) / 2 - 0.15), top + 0.17,
                max(fingers[-1][1], sum(fingers[-1]) / 2 + 0.15), top + 0.58)
    for a, b in fingers:
        drawing.cut("cont", (a + b) / 2 - 0.08, top + 0.30, 0.16)
    drawing.box("metal1", min(sum(fingers[0]) / 2 - 0.13, min(gates) - 0.25), top + 0.25,
                max(sum(fingers[-1]) / 2 + 0.13, max(gates) + 0.25), top + 0.51)
    for position in gates:
        drawing.cut("via1", position - 0.095, top + 0.285, 0.19)
        drawing.box("metal2", position - 0.25, top + 0.23, position + 0.25, top + 0.53)
        drawing.cut("via2", position - 0.095, top + 0.285, 0.19)
        drawing.box("metal3", position - RISER / 2, top + 0.23, position + RISER / 2, top + 0.53)
        drawing.pin(g, position, top + 0.23)

    # source and drain bars
    bars = {"d": (y, y + finger)}
    if finger >= TWO_BARS:
        bars = {"s": (y + 0.1, y + finger / 2 - 0.15), "d": (y + finger / 2 + 0.15, y + finger - 0.1)}
    for terminal, group in (("s", stripes[0::2]), ("d", stripes[1::2])):
        positions = [p for t, p in slots if t == terminal]
        left = min(sum(group[0]) / 2 - 0.15, min(positions) - 0.2)
        right = max(sum(group[-1]) / 2 + 0.15, max(positions) + 0.2)
        if terminal not in bars:
            # source stripes down to a Metal1 bar under the device
            y0, y1 = y + SOURCE_BAR[0], y + SOURCE_BAR[1]
            for a, b in group:
                drawing.box("metal1", a, y1, b, y)
            drawing.box("metal1", left, y0, right, y1)
            for position in positions:
                drawing.stack("metal1", "metal3", position - 0.2, y0 + 0.05, position + 0.2, y1 - 0.05)
                drawing.pin(nets[terminal], position, y0 + 0.05)
            continue
        y0, y1 = bars[terminal]
        y1 = max(y1, y0 + 0.3)
        # stripes widened under their vias
        for a, b in group:
            centre = (a + b) / 2
            drawing.box("metal1", centre - 0.13, y0 - 0.05, centre + 0.13, y1 + 0.05)
            drawing.vias("metal1", centre - 0.1, y0 + 0.05, centre + 0.1, y1 - 0.05)
        drawing.box("metal2", left, y0, right, y1)
        for position in positions:
            drawing.vias("metal2", position - 0.1, y0 + 0.05, position + 0.1, y1 - 0.05)
            drawing.box("metal3", position - RISER / 2, y0, position + RISER / 2, y1)
            drawing.pin(nets[terminal], position, y0)
    return slot


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
DEVICE_GAP = 0.6
GROUP_GAP = 4.0
TIE_HEIGHT = 0.5
RING_CLEARANCE = 0.62                          # N+ and P+ to the box ring (NW.d1, NW.f1)
RING = 1.05


def tie(drawing, net, x0, x1, y0, kind, riser):
    """A tie strip of contacts with its riser at x = riser."""
    y1 = y0 + TIE_HEIGHT
    drawing.box("activ", x0, y0, x1, y1)
    if kind == "p":
        drawing.box("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    count = int((x1 - x0 - 0.3) / 0.36) + 1
    left = snap((x0 + x1 - (count - 1) * 0.36 - 0.16) / 2)
    for index in range(count):
        drawing.cut("cont", left + index * 0.36, y0 + 0.17, 0.16)
    drawing.box("metal1", x0 + 0.07, y0 + 0.12, x1 - 0.07, y1 - 0.12)
    drawing.stack("metal1", "metal3", riser - 0.2, y0 + 0.05, riser + 0.2, y1 - 0.05)
    drawing.pin(net, riser, y0 + 0.05)


def group(drawing, devices, names, x, kind, body, thick):
    """Devices of one body in a row from x, with their tie and well.

    kind is nmos (substrate), pmos (n-well) or island (isolated p-well in the
    netlist's isolbox of that body). Returns the right edge."""
    for name in names:
        assert devices[name]["nets"][3] == body, (name, body)
    fingers = [mos_size(drawing, devices[name])[1] for name in names]
    # Magic joins a p-well tie to the devices' body only within about 1 um,
    # so the tie sits 0.5 um under the devices unless a source bar is there.
    tie_y = -1.75 if min(fingers) < TWO_BARS else -1.0
    if kind == "island":
        x += RING + RING_CLEARANCE
    cursor = x
    for name in names:
        cursor += mos(drawing, devices[name], cursor, 0.0) + DEVICE_GAP
        if name == names[0]:
            riser = cursor - DEVICE_GAP / 2    # tie riser between the first two devices
    right = cursor - DEVICE_GAP
    top = max(fingers) + 0.58
    tie(drawing, body, x, right, tie_y, "n" if kind == "pmos" else "p", riser)
    # common oxide, implant and well
    if thick:
        drawing.box("thickgateox", x - 0.35, tie_y - 0.35, right + 0.35, top + 0.1)
    if kind == "pmos":
        drawing.box("psd", x, -0.4, right, top - 0.18)
        drawing.box("nwell", x - 0.62, tie_y - 0.62, right + 0.62, top + 0.04)
        return right + 0.62
    # isolbox around the island, ring wired at its top right corner
    if kind == "island":
        box = next(device for device in devices.values()
                   if device["model"] == "isolbox" and device["nets"][0] == body)
        ring_net = box["nets"][1]
        size = sorted((float(box["params"][side].rstrip("u")) for side in "wl"), reverse=True)
        inner = [x - RING_CLEARANCE, tie_y - RING_CLEARANCE, right + RING_CLEARANCE, top + RING_CLEARANCE]
        # long side along the row, grown to the netlist's size where the devices leave room
        extra_x = max(0.0, size[0] - 2 * RING - (inner[2] - inner[0]))
        extra_y = max(0.0, size[1] - 2 * RING - (inner[3] - inner[1]))
        inner = [inner[0], inner[1] - extra_y / 2, inner[2] + extra_x, inner[3] + extra_y / 2]
        length, width = snap(inner[2] - inner[0] + 2 * RING), snap(inner[3] - inner[1] + 2 * RING)
        drawing.place("isolbox", inner[0], inner[1], l=f"{length:.3f}u", w=f"{width:.3f}u", cont_ring="O")
        drawing.isolboxes.append((ring_net, body, length, width))
        corner_x, corner_y = inner[2] + 0.54, inner[3] + 0.54
        drawing.stack("metal1", "metal3", corner_x - 0.2, corner_y - 0.2, corner_x + 0.2, corner_y + 0.2)
        drawing.pin(ring_net, corner_x, corner_y - 0.2)
        return inner[2] + RING
    return right + 0.62


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
UNIT = 50.0
PITCH = 52.0           # 2 um between units clears Metal5 (MIM.c, Mn.f) and TopMetal1 (TM1.b)
STUB = 18.0            # width of the plate stubs into the channel


def capacitors(drawing, array, nets, x0, y0):
    """Units of 50 um from a character map, bottom row first in the map's last line.

    Neighbours on the same net share bridged plates. Each unit of the bottom row
    drops a TopMetal1 stub (top plate) and a Metal5 stub (bottom plate)."""
    rows = array[::-1]
    cell = {}
    for row, line in enumerate(rows):
        for column, char in enumerate(line):
            if char == ".":
                continue
            x, y = x0 + column * PITCH, y0 + row * PITCH
            drawing.place("cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
            cell[column, row] = (x, y, nets[char])
    for (column, row), (x, y, (top, bottom)) in cell.items():
        for dx, dy in ((1, 0), (0, 1)):
            other = cell.get((column + dx, row + dy))
            if other is None:
                continue
            _, _, (other_top, other_bottom) = other
            if other_top == top:
                if dx:
                    drawing.box("topmetal1", x + UNIT - 0.43, y + 0.43, x + PITCH + 0.43, y + UNIT - 0.43)
                else:
                    drawing.box("topmetal1", x + 0.43, y + UNIT - 0.43, x + UNIT - 0.43, y + PITCH + 0.43)
            if other_bottom == bottom:
                if dx:
                    drawing.box("metal5", x + UNIT, y - 0.6, x + PITCH, y + UNIT + 0.6)
                else:
                    drawing.box("metal5", x - 0.6, y + UNIT, x + UNIT + 0.6, y + PITCH)
        if row == 0:
            drawing.pin(top, x + 2 + STUB / 2, y + 0.43, "top", STUB)
            drawing.pin(bottom, x + UNIT - 2 - STUB / 2, y - 0.6, "bottom", STUB)
    return len(cell) * UNIT * UNIT


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
TRACK_SPACE = 0.6


def channel(drawing, rows, y0):
    """Metal4 net tracks from y0 up, one row of nets after another.

    Risers climb on Metal3 from below, plate stubs come down from above.
    Returns the bottom and top of each net's track."""
    place = {}
    y = y0
    for width, nets in rows:
        spans = []
        for net in nets:
            place[net] = (y, y + width)
            pins = drawing.pins[net]
            left = min(x - width / 2 for x, _, _, width in pins) - 0.3
            spans.append((left, max(x + width / 2 for x, _, _, width in pins) + 0.3, net))
        spans.sort()
        for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
            assert right + TRACK_SPACE <= left, ("tracks overlap", net, other)
        for left, right, net in spans:
            drawing.box("metal4", left, y, right, y + width)
        y += width + TRACK_SPACE
    for net, (bottom, top) in place.items():
        pins = drawing.pins[net]
        for x, y, kind, width in pins:
            x0, x1 = x - width / 2, x + width / 2
            if kind == "riser":
                drawing.box("metal3", x0, y, x1, top)
                drawing.vias("metal3", x - 0.1, bottom + 0.05, x + 0.1, top - 0.05)
            elif kind == "bottom":
                drawing.box("metal5", x0, bottom, x1, y)
                drawing.vias("metal4", x0 + 0.05, bottom + 0.05, x1 - 0.05, top - 0.05)
            else:
                drawing.box("topmetal1", x0, bottom, x1, y)
                drawing.stack("metal4", "topmetal1", x0, bottom, x1, top)
    return place


# ------------------------------------------------------------------------------
# Core floorplan
# ------------------------------------------------------------------------------
NETLISTS = ["lvlshift.sp", "doubler1.sp", "doubler2.sp", "core.sp"]
PORTS = ["ph1", "ph1b", "ph2", "ph2b", "en", "vdd", "vmid", "vout", "vss"]

# Device row from left to right: kind, body, thick oxide, devices.
DRIVERS_P = ["Mdisablep", "Mupa1", "Mupa2", "Mupa5", "Mdowna1", "Mdowna2", "Mdowna5", "Mpad",
             "Mpbd", "Mdownb5", "Mdownb2", "Mdownb1", "Mupb5", "Mupb2", "Mupb1"]
DRIVERS_N = ["Mdisablen", "Mupa3", "Mupa4", "Mupa6", "Mdowna3", "Mdowna4", "Mdowna6", "Mnad",
             "Mnbd", "Mdownb6", "Mdownb4", "Mdownb3", "Mupb6", "Mupb4", "Mupb3"]
# Each shifter's NMOS and PMOS stand side by side, latch devices nearest the
# well boundary, and the second shifter mirrors the first.
SHIFTER_N = ["Mlastn", "Mlastbn", "Mfirstn", "Mfirstbn", "Mdummy", "Mdummyb", "Mpulldown", "Mpulldownb"]
SHIFTER_P = ["Mload", "Mloadb", "Mfirstp", "Mfirstbp", "Mlastp", "Mlastbp"]
PLAN = [
    ("pmos", "vdd", False, ["d1." + name for name in DRIVERS_P]),
    ("nmos", "vss", False, ["d1." + name for name in DRIVERS_N]),
    ("island", "d1.pwa", True, ["d1.Mclampa", "d1.Msna1", "d1.Msna2", "d1.Mna"]),
    ("pmos", "d1.nwa", True, ["d1.Mhola", "d1.Mprea", "d1.Mspa1", "d1.Mspa2", "d1.Mpa"]),
    ("pmos", "d1.nwb", True, ["d1.Mpb", "d1.Mspb2", "d1.Mspb1", "d1.Mpreb", "d1.Mholb"]),
    ("island", "d1.pwb", True, ["d1.Mnb", "d1.Msnb2", "d1.Msnb1", "d1.Mclampb"]),
    ("nmos", "vss", True, ["d1.Mst"] + ["ls1." + name for name in SHIFTER_N]),
    ("pmos", "vmid", True, ["ls1." + name for name in SHIFTER_P] + ["ls2." + name for name in SHIFTER_P[::-1]]),
    ("nmos", "vss", True, ["ls2." + name for name in SHIFTER_N[::-1]] + ["d2.Mnad", "d2.Mnbd", "d2.Mst"]),
    ("pmos", "vmid", True, ["d2.Mpad", "d2.Mpbd"]),
    ("island", "d2.pwa", True, ["d2.Mna", "d2.Msna1", "d2.Msna2"]),
    ("pmos", "d2.nwa", True, ["d2.Mhola", "d2.Mprea", "d2.Mspa1", "d2.Mspa2", "d2.Mpa"]),
    ("pmos", "d2.nwb", True, ["d2.Mpb", "d2.Mspb2", "d2.Mspb1", "d2.Mpreb", "d2.Mholb"]),
    ("island", "d2.pwb", True, ["d2.Msnb2", "d2.Msnb1", "d2.Mnb"]),
]

# Capacitor units, top row first: C1a and C1b (A, B) and C2a and C2b (a, b)
# in mirrored columns, CL1 (L) and Cout (O).
ARRAY = [
    "OOOOOOOOOOO",
    "OOOOOOOOO..",
    "ABBALOOOOOO",
    "ABBALOOOOOO",
    "ABBALOOOOOO",
    "ABBALabbaOO",
]
PLATES = {"A": ("d1.topa", "d1.bota"), "B": ("d1.topb", "d1.botb"), "L": ("vmid", "vss"),
          "a": ("d2.topa", "d2.bota"), "b": ("d2.topb", "d2.botb"), "O": ("vout", "vss")}


# Channel rows from the devices up: track width in um and the nets that share
# the row, left to right. A supply track lies between the two top plates of a
# stage, which swing in opposite directions.
TRACKS = [
    (0.6, ["d1.upa_mid", "d1.downa_mid", "d1.downb_mid", "d1.upb_mid", "d1.pwa", "d1.pwb", "d2.pwa", "d2.pwb"]),
    (0.6, ["d1.upa", "d2.nwa"]),
    (0.6, ["d1.upgatea", "d2.nwb"]),
    (0.6, ["d1.downa"]),
    (0.6, ["d1.downgatea"]),
    (0.6, ["d1.upgateb"]),
    (0.6, ["d1.downb"]),
    (0.6, ["d1.downgateb"]),
    (0.6, ["d1.upb", "p1"]),
    (0.6, ["en", "d1.nwa", "p1b"]),
    (0.6, ["d1.nwb", "p2"]),
    (0.6, ["p2b"]),
    (0.6, ["d1.disable"]),
    (0.6, ["ph1b"]),
    (0.6, ["ph2"]),
    (0.6, ["ph1"]),
    (0.6, ["ph2b"]),
    (4.0, ["d1.bota"]),
    (5.0, ["d1.topa"]),
    (4.0, ["vdd"]),
    (5.0, ["d1.topb"]),
    (4.0, ["d1.botb"]),
    (3.0, ["d2.bota"]),
    (3.0, ["d2.topa"]),
    (4.0, ["vmid"]),
    (3.0, ["d2.topb"]),
    (3.0, ["d2.botb"]),
    (4.0, ["vout"]),
    (4.0, ["vss"]),
]

# Local rows just above the shifters for their internal nets, below the
# channel. The latch nodes are driven by 0.5 um loads, and risers up to the
# channel beside their neighbours tripled their capacitance.
LOCAL_TRACKS = [
    (0.6, ["ls1.latch", "ls2.latch"]),
    (0.6, ["ls1.latchb", "ls2.latchb"]),
    (0.6, ["ls1.drive", "ls2.drive"]),
    (0.6, ["ls1.driveb", "ls2.driveb"]),
]
LOCAL_CLEARANCE = 1.0


def draw(plan, array, rows, label_all=False, name="core", local=LOCAL_TRACKS):
    """Devices, channel and capacitors of a plan. Returns the drawing."""
    drawing = Drawing(name)
    devices = flatten(read_subcircuits([ROOT / "spice" / f for f in NETLISTS]), "core")
    x = 0.0
    for kind, body, thick, names in plan:
        x = group(drawing, devices, names, x, kind, body, thick) + GROUP_GAP
    channel_y = max([y for pins in drawing.pins.values() for _, y, _, _ in pins] + [0.0]) + 2.0
    array_y = channel_y + sum(width + TRACK_SPACE for width, _ in rows) + 4.0
    drawing.mim = capacitors(drawing, array, PLATES, 0.0, array_y) if array else 0.0
    local_nets = {net for _, nets in local for net in nets}
    local_y = max([y for net in local_nets for _, y, _, _ in drawing.pins[net]] + [0.0]) + LOCAL_CLEARANCE
    assert local_y + sum(width + TRACK_SPACE for width, _ in local) <= channel_y, "local rows reach the channel"
    place = channel(drawing, local, local_y)
    place.update(channel(drawing, rows, channel_y))
    missing = set(drawing.pins) - set(place)
    assert not missing, ("nets without a track", sorted(missing))
    for net, (bottom, top) in place.items():
        if label_all or net in PORTS:
            left = min(p[0] - p[3] / 2 for p in drawing.pins[net])
            drawing.label(net.replace(".", "_"), "metal4", left, (bottom + top) / 2)
    return drawing


def schematic(path):
    """The core's netlists without isolbox and ideal capacitors, for the LVS loop."""
    lines = []
    for name in NETLISTS:
        for line in (ROOT / "spice" / name).read_text().splitlines():
            words = line.split()
            if words and (words[0][0] in "Cc" or "isolbox" in words):
                continue
            lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/layout/core.gds"))
    parser.add_argument("--schematic", default=str(ROOT / "build/layout/core_schematic.sp"))
    parser.add_argument("--label-all", action="store_true", help="label every net, not only the ports")
    args = parser.parse_args()
    drawing = draw(PLAN, ARRAY, TRACKS, args.label_all)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(args.out)
    schematic(args.schematic)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"core {width:.2f} x {height:.2f} um, {width * height:.0f} um2, MIM {drawing.mim:.0f} um2")
    for ring, well, length, width in drawing.isolboxes:
        print(f"isolbox {well} in {ring}: l={length:.2f}u w={width:.2f}u, {length * width:.1f} um2")


if __name__ == "__main__":
    main()
