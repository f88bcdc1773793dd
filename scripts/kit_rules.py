#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py    Latch-up and wide-metal spacing check of a GDS
# ==============================================================================

import argparse
import bisect
import math
import struct
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

DESCRIPTION = """\
Measure the latch-up tie and wide-line spacing rules of the SG13G2 Layout
Rules on one cell of a GDS.

LU.b (section 7.2.2) takes N+Activ as Activ not under pSD or nSD:block, and
a substrate tie as Activ under pSD inside PWell. PWell is the layout extent
outside NWell and PWell:block, joined with PWell:drawing (section 4.2). An
isolated p-well is a PWell region that stays clear of the layout edge and
lies wholly over drawn nBuLay. It counts as PWell, but only its own ties
serve its N+Activ, and its ties do not serve the substrate. Every point of
N+Activ in PWell must lie within 20 um of a tie of its region, measured as a
straight line. The count is the number of N+Activ shapes with a point
farther out.

M1.e and M1.f (section 5.16), Mn.e and Mn.f (section 5.17) and TM2.bR
(section 5.25) take a wide line as the part of the merged layer that holds a
square of the rule's width, as the kit's DRC deck does. Two separate pieces
of metal violate when an edge on a wide line faces an edge of the other
piece closer than the rule, over a free run longer than the rule's. Metal
in the gap shields the run. A notch inside one piece is left to the plain
space rules, as the rules speak of the space of lines. TM2.bR takes no wide
line inside IND. The count is the number of violating edge pairs. Edges on
the spacing layers must be horizontal or vertical.

Each rule prints kit_rules.RULE = COUNT and then its worst place, which on a
clean layout is the place with the least margin. The exit status is 1 on any violation. It is 2 when the file
cannot be read, the top cell is missing or empty, or a spacing layer holds
an oblique edge."""

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYER = {
    "activ": (1, 0), "nsd_block": (7, 21), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "ind": (27, 0), "metal3": (30, 0), "nwell": (31, 0),
    "nbulay": (32, 0), "pwell": (46, 0), "pwell_block": (46, 21),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0),
}

NANOMETRE = 1000           # database units per micrometre
LATCHUP_RANGE = 20.0       # LU.b maximum space to a tie


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float           # a line wider than this is wide
    run: float             # parallel run must exceed this
    space: float           # minimum space beside the wide line
    exclude: str = ""      # layer where no line counts as wide


SPACING_RULES = [
    SpacingRule("M1.e", "metal1", 0.30, 1.0, 0.22),
    SpacingRule("M1.f", "metal1", 10.0, 10.0, 0.60),
    *[rule for number in range(2, 6) for rule in (
        SpacingRule(f"M{number}.e", f"metal{number}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{number}.f", f"metal{number}", 10.0, 10.0, 0.60))],
    SpacingRule("TM2.bR", "topmetal2", 5.0, 50.0, 5.0, exclude="ind"),
]


class LayoutError(Exception):
    """The layout cannot be checked."""


@dataclass
class Finding:
    rule: str
    count: int
    worst: str = ""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def check_stream(path):
    """Walk the GDS records so that a cut or garbled file fails."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from None
    offset = 0
    first = last = None
    while offset + 4 <= len(data):
        length, record = struct.unpack_from(">HH", data, offset)
        if length < 4 or length % 2 or offset + length > len(data):
            raise LayoutError(f"{path}: broken record at byte {offset}")
        first = record if first is None else first
        last = record
        offset += length
        if record == 0x0400:
            break
    if first != 0x0002 or last != 0x0400:
        raise LayoutError(f"{path}: not a complete GDS stream")


def read_layout(path, top):
    """Return the flattened polygons of the top cell, by layer name."""
    check_stream(path)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:  # gdstk raises plain errors on bad streams
        raise LayoutError(f"{path}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LayoutError(f"{path}: no top cell {top}")
    polygons = cells[top].get_polygons()
    if not polygons:
        raise LayoutError(f"{path}: cell {top} is empty")
    layers = {name: [] for name in LAYER}
    names = {number: name for name, number in LAYER.items()}
    for polygon in polygons:
        name = names.get((polygon.layer, polygon.datatype))
        if name:
            layers[name].append(polygon)
    extent = cells[top].bounding_box()
    return layers, extent


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=1e-3) if polygons else []


def subtract(first, second):
    if not first:
        return []
    return gdstk.boolean(first, second, "not", precision=1e-3) if second else list(first)


def intersect(first, second):
    if not first or not second:
        return []
    return gdstk.boolean(first, second, "and", precision=1e-3)


def opening(polygons, width):
    """Parts of the layer that a square of side width fits into."""
    if not polygons:
        return []
    half = width / 2
    core = gdstk.offset(polygons, -half, join="miter", use_union=True, precision=1e-3)
    if not core:
        return []
    return gdstk.offset(core, half, join="miter", use_union=True, precision=1e-3)


def connected_groups(polygons):
    """Group polygons that touch, since the boolean output may split a piece."""
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    boxes = [polygon.bounding_box() for polygon in polygons]
    for first in range(len(polygons)):
        (ax0, ay0), (ax1, ay1) = boxes[first]
        grown = None
        for second in range(first + 1, len(polygons)):
            (bx0, by0), (bx1, by1) = boxes[second]
            if bx0 > ax1 + 1e-3 or bx1 < ax0 - 1e-3 or by0 > ay1 + 1e-3 or by1 < ay0 - 1e-3:
                continue
            grown = grown or gdstk.offset(polygons[first], 1e-3, join="miter", precision=1e-4)
            if intersect(grown, [polygons[second]]):
                parent[root(first)] = root(second)
    groups = {}
    for index, polygon in enumerate(polygons):
        groups.setdefault(root(index), []).append(polygon)
    return list(groups.values())


def to_grid(value):
    return int(round(value * NANOMETRE))


def union_intervals(intervals):
    merged = []
    for start, stop in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return [tuple(interval) for interval in merged]


def cut_intervals(intervals, holes):
    """Intervals minus holes, both as sorted disjoint lists."""
    result = []
    for start, stop in intervals:
        pieces = [(start, stop)]
        for hole_start, hole_stop in holes:
            next_pieces = []
            for piece_start, piece_stop in pieces:
                if hole_stop <= piece_start or hole_start >= piece_stop:
                    next_pieces.append((piece_start, piece_stop))
                    continue
                if hole_start > piece_start:
                    next_pieces.append((piece_start, hole_start))
                if hole_stop < piece_stop:
                    next_pieces.append((hole_stop, piece_stop))
            pieces = next_pieces
        result.extend(pieces)
    return result


def clip_intervals(intervals, start, stop):
    return [(max(a, start), min(b, stop)) for a, b in intervals if min(b, stop) > max(a, start)]


# ------------------------------------------------------------------------------
# Edges of a merged layer
# ------------------------------------------------------------------------------
# Sides are named by the outward normal of the edge: "+y" is a top edge.

SIDES = ("+x", "-x", "+y", "-y")


def boundary_edges(polygons, rule_name):
    """Map side -> {position: [(start, stop, owner)]} of the layer outline.

    The owner names the connected piece of metal that the edge bounds. The
    boolean output may split one piece into polygons that share an edge, and
    joins holes to the outline by slits. Opposite edges that coincide are
    therefore dropped, and the polygons they join get one owner."""
    raw = {side: {} for side in SIDES}
    for index, polygon in enumerate(polygons):
        points = [(to_grid(x), to_grid(y)) for x, y in polygon.points]
        area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
        if area < 0:
            points.reverse()
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if (x0, y0) == (x1, y1):
                continue
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{rule_name}: oblique edge at ({x0 / NANOMETRE:.3f}, "
                                  f"{y0 / NANOMETRE:.3f}), the check takes axis-parallel edges only")
            # Interior lies left of a counter-clockwise edge
            if y0 == y1:
                side, position, start, stop = ("-y" if x1 > x0 else "+y"), y0, min(x0, x1), max(x0, x1)
            else:
                side, position, start, stop = ("+x" if y1 > y0 else "-x"), x0, min(y0, y1), max(y0, y1)
            raw[side].setdefault(position, []).append((start, stop, index))

    # Join polygons that share an edge
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for low_side, high_side in (("+x", "-x"), ("+y", "-y")):
        for position in set(raw[low_side]) & set(raw[high_side]):
            for low_start, low_stop, low_index in raw[low_side][position]:
                for high_start, high_stop, high_index in raw[high_side][position]:
                    if min(low_stop, high_stop) > max(low_start, high_start):
                        parent[root(low_index)] = root(high_index)

    # Drop coincident opposite edges
    edges = {side: {} for side in SIDES}
    for side, opposite in (("+x", "-x"), ("-x", "+x"), ("+y", "-y"), ("-y", "+y")):
        for position, spans in raw[side].items():
            blocked = union_intervals((a, b) for a, b, _ in raw[opposite].get(position, []))
            by_owner = {}
            for start, stop, index in spans:
                by_owner.setdefault(root(index), []).append((start, stop))
            kept = [(a, b, owner) for owner, owner_spans in by_owner.items()
                    for a, b in cut_intervals(union_intervals(owner_spans), blocked)]
            if kept:
                edges[side][position] = kept
    return edges


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def bounding_boxes(polygons):
    boxes = []
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((to_grid(x0), to_grid(y0), to_grid(x1), to_grid(y1), polygon))
    return boxes


def shielded_spans(boxes, axis, low, high, start, stop):
    """Spans along the edges where metal sits in the gap."""
    if axis == "y":
        window = (start, low, stop, high)
    else:
        window = (low, start, high, stop)
    candidates = [box[4] for box in boxes
                  if box[0] < window[2] and box[2] > window[0] and box[1] < window[3] and box[3] > window[1]]
    if not candidates:
        return []
    rectangle = gdstk.rectangle((window[0] / NANOMETRE, window[1] / NANOMETRE),
                                (window[2] / NANOMETRE, window[3] / NANOMETRE))
    spans = []
    for piece in intersect([rectangle], candidates):
        if piece.area() <= 0:
            continue
        (x0, y0), (x1, y1) = piece.bounding_box()
        spans.append((to_grid(x0), to_grid(x1)) if axis == "y" else (to_grid(y0), to_grid(y1)))
    return union_intervals(spans)


def check_spacing(rule, layers):
    metal = merge(layers[rule.layer])
    if not metal:
        return Finding(rule.name, 0, "no metal")
    edges = boundary_edges(metal, rule.name)
    source = layers[rule.layer]
    if rule.exclude and layers[rule.exclude]:
        source = subtract(merge(source), layers[rule.exclude])
    wide = opening(source, rule.width)
    if not wide:
        return Finding(rule.name, 0, f"no line wider than {rule.width:.2f} um")
    wide_edges = boundary_edges(wide, rule.name)
    boxes = bounding_boxes(metal)
    space, run = to_grid(rule.space), to_grid(rule.run)

    def wide_part(side, position, start, stop):
        spans = [(a, b) for a, b, _ in wide_edges[side].get(position, [])]
        return clip_intervals(spans, start, stop)

    # Pairs out to twice the rule give the margin of a clean layout
    pairs = []
    for axis, low_side, high_side in (("x", "+x", "-x"), ("y", "+y", "-y")):
        high_positions = sorted(edges[high_side])
        for low_position, low_spans in edges[low_side].items():
            first = bisect.bisect_right(high_positions, low_position)
            last = bisect.bisect_left(high_positions, low_position + 2 * space)
            for high_position in high_positions[first:last]:
                for low_start, low_stop, low_owner in low_spans:
                    for high_start, high_stop, high_owner in edges[high_side][high_position]:
                        if low_owner == high_owner:
                            continue
                        start, stop = max(low_start, high_start), min(low_stop, high_stop)
                        if stop - start <= run:
                            continue
                        wide_spans = (wide_part(low_side, low_position, start, stop),
                                      wide_part(high_side, high_position, start, stop))
                        if not any(b - a > run for spans in wide_spans for a, b in spans):
                            continue
                        shield = shielded_spans(boxes, axis, low_position, high_position, start, stop)
                        longest = max((b - a for spans in wide_spans for a, b in cut_intervals(spans, shield)),
                                      default=0)
                        if longest > run:
                            pairs.append((high_position - low_position, -longest, axis,
                                          low_position, high_position, start, stop))
    if not pairs:
        return Finding(rule.name, 0, f"no wide line within {2 * rule.space:.2f} um of other metal")
    gap, longest, axis, low, high, start, stop = min(pairs)
    across, along = (low + high) / 2 / NANOMETRE, (start + stop) / 2 / NANOMETRE
    x, y = (along, across) if axis == "y" else (across, along)
    worst = (f"space {gap / NANOMETRE:.3f} um over run {-longest / NANOMETRE:.3f} um "
             f"at x {x:.3f} y {y:.3f}")
    return Finding(rule.name, sum(pair[0] < space for pair in pairs), worst)


# ------------------------------------------------------------------------------
# Latch-up tie distance
# ------------------------------------------------------------------------------

def point_distance(point, polygons):
    """Distance from a point to the nearest of some polygons, zero inside."""
    px, py = point
    best = math.inf
    for polygon in polygons:
        if polygon.contain(point):
            return 0.0
        points = polygon.points
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            dx, dy = x1 - x0, y1 - y0
            length = dx * dx + dy * dy
            t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x0) * dx + (py - y0) * dy) / length))
            best = min(best, math.hypot(px - x0 - t * dx, py - y0 - t * dy))
    return best


def touches_edge(polygon, extent):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    (ex0, ey0), (ex1, ey1) = extent
    return min(x0 - ex0, y0 - ey0, ex1 - x1, ey1 - y1) < 1e-3


def well_regions(layers, extent):
    """The substrate and each isolated p-well, as polygon lists."""
    chip = [gdstk.rectangle(*extent)]
    pwell = subtract(chip, layers["nwell"] + layers["pwell_block"])
    if layers["pwell"]:
        pwell = merge(pwell + layers["pwell"])
    nbulay = merge(layers["nbulay"])
    substrate, isolated = [], []
    for region in connected_groups(pwell):
        if nbulay and not any(touches_edge(piece, extent) for piece in region) and not subtract(region, nbulay):
            isolated.append(("isolated p-well", region))
        else:
            substrate.extend(region)
    return [("substrate", substrate)] + isolated


def check_latchup(layers, extent):
    activ = merge(layers["activ"])
    nplus = subtract(activ, layers["psd"] + layers["nsd_block"])
    pplus = intersect(activ, layers["psd"])
    count = 0
    places = []
    for region_name, region in well_regions(layers, extent):
        areas = connected_groups(merge(intersect(nplus, region)))
        if not areas:
            continue
        ties = merge(intersect(pplus, region))
        reach = gdstk.offset(ties, LATCHUP_RANGE + 1 / NANOMETRE, join="round",
                             tolerance=1e-3, precision=1e-3) if ties else []
        for area in areas:
            outside = subtract(area, reach)
            count += sum(piece.area() for piece in outside) > 0
            if not ties:
                (x, y) = area[0].points[0]
                places.append((math.inf, x, y, region_name))
                continue
            # Farthest corner of the area, or of its part out of reach
            corners = [tuple(point) for piece in area + outside for point in piece.points]
            distance, x, y = max((point_distance(point, ties), *point) for point in corners)
            places.append((distance, x, y, region_name))
    if not places:
        return Finding("LU.b", 0, "no N+Activ in PWell")
    distance, x, y, region_name = max(places)
    if math.isinf(distance):
        worst = f"no tie in the {region_name} for N+Activ at x {x:.3f} y {y:.3f}"
    else:
        worst = f"N+Activ {distance:.3f} um from a tie in the {region_name} at x {x:.3f} y {y:.3f}"
    return Finding("LU.b", count, worst)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check(path, top):
    layers, extent = read_layout(path, top)
    findings = [check_latchup(layers, extent)]
    findings += [check_spacing(rule, layers) for rule in SPACING_RULES]
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds", help="layout to check")
    parser.add_argument("--top", default="core", help="cell to check")
    arguments = parser.parse_args(argv)
    try:
        findings = check(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"kit_rules.{finding.rule} = {finding.count}")
        print(f"kit_rules.{finding.rule} worst: {finding.worst}")
    return 1 if any(finding.count for finding in findings) else 0


if __name__ == "__main__":
    sys.exit(main())
