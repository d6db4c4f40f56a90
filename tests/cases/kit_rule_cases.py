"""Small layouts for the kit-rule tests, drawn with gdstk when the tests run."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from layers import ACTIV, CONT, NWELL, PSD


def box(cell, key, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=key[0], datatype=key[1]))


def write(path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def tie(cell, x0, y0):
    box(cell, ACTIV, x0, y0, x0 + 1, y0 + 1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x0 + 1.03, y0 + 1.03)
    box(cell, CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)


def latchup_case(path, far_edge, mirror=False, contact=True, in_well=False):
    """A 1 um tie at x 0 to 1 and an n+ strip of the same height from x 3 to 1 + far_edge,
    so the strip's far end lies far_edge from the tie."""
    cell = gdstk.Cell("case")
    sign = -1 if mirror else 1

    def span(a, b):
        return (min(sign * a, sign * b), max(sign * a, sign * b))

    x0, x1 = span(0, 1)
    box(cell, ACTIV, x0, 0, x1, 1)
    box(cell, PSD, x0 - 0.03, -0.03, x1 + 0.03, 1.03)
    if contact:
        box(cell, CONT, x0 + 0.42, 0.42, x0 + 0.58, 0.58)
    x0, x1 = span(3, 1 + far_edge)
    box(cell, ACTIV, x0, 0, x1, 1)
    if in_well:
        box(cell, NWELL, x0 - 1, -1, x1 + 1, 2)
    return write(path, cell)


def lines_case(path, key, wide_width, gap, run, length=None, narrow_width=0.2,
               vertical=False, wide_first=True, neighbour_below=False):
    """A wide line along x and a narrow neighbour beside it, the two overlapping over run."""
    cell = gdstk.Cell("case")
    length = length or run + 4
    wide = (0.0, 0.0, length, wide_width)
    if neighbour_below:
        narrow = (length - run, -gap - narrow_width, 2 * length - run, -gap)
    else:
        narrow = (length - run, wide_width + gap, 2 * length - run, wide_width + gap + narrow_width)
    shapes = [wide, narrow] if wide_first else [narrow, wide]
    for x0, y0, x1, y1 in shapes:
        if vertical:
            x0, y0, x1, y1 = y0, x0, y1, x1
        box(cell, key, x0, y0, x1, y1)
    return write(path, cell)


def diagonal_case(path, key):
    cell = gdstk.Cell("case")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=key[0], datatype=key[1]))
    return write(path, cell)
