#!/usr/bin/env python3
"""Measure two of the kit's layout rules on a GDS: LU.b and the wide-line spacing rules.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
Wide-line spacing: beside a line wider than a width, over a parallel run longer than a
run, the space to another shape is at least a limit. Derived layers and values are the
kit's (libs.tech/klayout/tech/drc, sg13g2_tech_default.json).

Prints figures as "name = number" and exits 0 once the measurement is complete, or 1 with
--strict where it found a violation; a file, cell or shape it cannot read exits 2.
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from layers import ACTIV, CONT, METAL, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TOPMETAL2

LU_B_UM = 20.0

# name, layer, width above which a line is wide, run above which the rule holds, space
SPACING_RULES = [
    ("M1.e", METAL[1], 0.3, 1.0, 0.22),
    ("M1.f", METAL[1], 10.0, 10.0, 0.6),
    ("M2.e", METAL[2], 0.39, 1.0, 0.24),
    ("M2.f", METAL[2], 10.0, 10.0, 0.6),
    ("M3.e", METAL[3], 0.39, 1.0, 0.24),
    ("M3.f", METAL[3], 10.0, 10.0, 0.6),
    ("M4.e", METAL[4], 0.39, 1.0, 0.24),
    ("M4.f", METAL[4], 10.0, 10.0, 0.6),
    ("M5.e", METAL[5], 0.39, 1.0, 0.24),
    ("M5.f", METAL[5], 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

PRECISION = 1e-3
ROUND_POINTS = 4000


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise RuleError(f"no cell {cell_name} in {path}")
        return cells[0]
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return tops[0]


def layer(cell, key):
    return cell.get_polygons(layer=key[0], datatype=key[1])


def union(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def subtract(polygons, others):
    if not polygons:
        return []
    if not others:
        return union(polygons)
    return gdstk.boolean(polygons, others, "not", precision=PRECISION)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=PRECISION)


def manhattan(polygons, name):
    for polygon in polygons:
        points = polygon.points
        for index in range(len(points)):
            start, end = points[index - 1], points[index]
            if abs(start[0] - end[0]) > PRECISION and abs(start[1] - end[1]) > PRECISION:
                raise RuleError(f"{name}: edge {tuple(start)} to {tuple(end)} is not horizontal or vertical")


# LU.b

def latchup(cell):
    activ = layer(cell, ACTIV)
    outside_well = layer(cell, NWELL) + layer(cell, PWELL_BLOCK)
    nplus = subtract(subtract(activ, layer(cell, PSD) + layer(cell, NSD_BLOCK)), outside_well)
    pplus = subtract(intersect(activ, layer(cell, PSD)), outside_well)

    # a tie is p+ activ in the substrate with at least one contact on it
    contacts = layer(cell, CONT)
    ties = [tie for tie in pplus if intersect([tie], contacts)]

    if not nplus:
        return 0, 0.0
    if not ties:
        return len(nplus), float("inf")

    def uncovered(distance):
        reach = gdstk.offset(ties, distance, join="round", tolerance=ROUND_POINTS,
                             precision=PRECISION, use_union=True)
        return [piece for piece in subtract(nplus, reach) if piece.area() > PRECISION ** 2]

    violations = len(uncovered(LU_B_UM))

    # worst distance from any n+ point to a tie, by bisection to 1 nm
    low, high = 0.0, LU_B_UM
    while uncovered(high):
        low, high = high, 2 * high
    while high - low > PRECISION:
        middle = (low + high) / 2
        if uncovered(middle):
            low = middle
        else:
            high = middle
    return violations, high


# wide-line spacing

def transpose(polygons):
    return [gdstk.Polygon([(y, x) for x, y in polygon.points]) for polygon in polygons]


def bounding_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def horizontal_edges(polygon):
    points = polygon.points
    for index in range(len(points)):
        (x0, y0), (x1, y1) = points[index - 1], points[index]
        if abs(y0 - y1) <= PRECISION and abs(x0 - x1) > PRECISION:
            yield min(x0, x1), max(x0, x1), y0


def longest_run(pieces):
    intervals = sorted((bounding_box(piece)[0], bounding_box(piece)[2]) for piece in pieces)
    best, start, stop = 0.0, None, None
    for low, high in intervals:
        if start is None or low > stop + PRECISION:
            start, stop = low, high
        else:
            stop = max(stop, high)
        best = max(best, stop - start)
    return best


def spacing_violations_horizontal(shapes, width, run, space):
    """Wide parts facing another shape across a horizontal gap below the space."""
    boxes = [bounding_box(shape) for shape in shapes]
    found = []
    for owner, shape in enumerate(shapes):
        # opening of each shape on its own, so that close shapes do not merge
        shrunk = gdstk.offset([shape], -width / 2, join="miter", precision=PRECISION)
        if not shrunk:
            continue
        grown = gdstk.offset(shrunk, width / 2, join="miter", precision=PRECISION)
        for part in intersect(grown, [shape]):
            found += facing(shapes, boxes, owner, part, run, space)
    return found


def facing(shapes, boxes, owner, part, run, space):
    found = []
    for low, high, level in horizontal_edges(part):
        for side in (1, -1):
            probe = (0.5 * (low + high), level + side * 2 * PRECISION)
            if part.contain(probe):
                continue
            # the part of the edge that is the shape's own boundary
            skin = gdstk.rectangle((low, level), (high, level + side * 2 * PRECISION))
            if not subtract([skin], [shapes[owner]]):
                continue
            band = gdstk.rectangle((low, level), (high, level + side * (space - PRECISION)))
            band_low, band_high = sorted((level, level + side * space))
            for index, (x0, y0, x1, y1) in enumerate(boxes):
                if index == owner or x1 < low or x0 > high or y1 < band_low or y0 > band_high:
                    continue
                closer = [piece for piece in intersect([band], [shapes[index]])
                          if piece.area() > PRECISION ** 2]
                if closer and longest_run(closer) > run + PRECISION:
                    found.append((low, high, level, index))
    return found


def wide_spacing(cell, key, width, run, space):
    shapes = union(layer(cell, key))
    manhattan(shapes, f"layer {key[0]}/{key[1]}")
    if not shapes:
        return 0
    found = spacing_violations_horizontal(shapes, width, run, space)
    found += spacing_violations_horizontal(union(transpose(shapes)), width, run, space)
    return len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any violation")
    arguments = parser.parse_args(argv)

    try:
        cell = load(arguments.gds, arguments.cell)
        lu_b, worst = latchup(cell)
        print(f"lu_b_violations = {lu_b}")
        print(f"lu_b_worst_um = {worst:.4g}")
        total = lu_b
        for name, key, width, run, space in SPACING_RULES:
            count = wide_spacing(cell, key, width, run, space)
            print(f"{name.replace('.', '_').lower()}_violations = {count}")
            total += count
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    print(f"violations = {total}")
    return 1 if arguments.strict and total else 0


if __name__ == "__main__":
    sys.exit(main())
