#!/usr/bin/env python3
"""Draw the core mirror array (build/gds/core.gds) and compute its ground drop."""

import argparse
import collections
import os
import pathlib
import re

import gdstk
import numpy

from layers import ACTIV, CONT, GATPOLY, METAL, PIN, PSD, SUBSTRATE, TEXT, VIA
from placement import CASCODE_GROUP, DEVICES, cascode_rows, main_array


GRID = 0.005
CUT, CUT_SPACE = 0.16, 0.18
VIA_SIZE, VIA_SPACE = 0.19, 0.22

# main unit: drain, gate, shared source, gate, drain
LENGTH = WIDTH = 6.0
DRAIN, SOURCE = 0.34, 0.74
UNIT = 2 * DRAIN + SOURCE + 2 * LENGTH
PITCH = 14.0
ENDCAP, HEAD = 0.18, 0.40
RAIL, RAIL_GAP, HEAD_GAP = 1.2, 0.4, 1.2
SOURCE_METAL = 0.6

# metal4 ground mesh: bars along the rails and over the columns, under the kit's 30 um slit width
MESH_ROW, MESH_COLUMN = 6.0, 8.0

# cascode group: strips and gates of 0.5 um
CASCODE_LENGTH, CASCODE_WIDTH = 0.5, 7.5
STRIP = 0.4
GROUP_GAP = 0.6

TRACK = 0.3
TRACK_PITCH = 0.6
MAIN_TRACKS = ["ng", "ngf", "m", "repl_src", "src1", "src2", "src3", "src4"]
CASCODE_TRACKS = ["m", "repl_src", "src1", "src2", "src3", "src4", "mt", "repl", "out1", "out2", "out3", "out4"]
GATE_TRACKS = ["ncas", "rgate"]

# metal3 columns over the centre of the array, clear of the middle via stack
COLUMNS = dict(zip(["ng", "ngf", "m", "repl_src", "repl", "rgate", "ncas", "out1"], numpy.arange(-6.0, -1.7, 0.6)))
COLUMNS |= dict(zip(["out2", "out3", "out4", "src1", "src2", "src3", "src4", "mt"], numpy.arange(1.8, 6.1, 0.6)))
PORTS = ["ng", "ngf", "mt", "ncas", "rgate", "out1", "out2", "out3", "out4", "repl"]

FINGER_CURRENT = 10e-6

ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Row:
    """Local y runs from the rail side of the active area; a flipped row runs downwards."""

    def __init__(self, bottom, height, flipped):
        self.bottom, self.height, self.flipped = bottom, height, flipped

    def y(self, local):
        return self.bottom + (self.height - local if self.flipped else local)

    def span(self, low, high):
        return sorted((self.y(low), self.y(high)))


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("core")
        self.tracks = collections.defaultdict(list)
        self.columns = collections.defaultdict(list)
        self.units = []
        self.stack_cuts = None

    # drawing

    def box(self, layer, x0, x1, y0, y1):
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size):
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        self.cell.add(gdstk.rectangle((x0, y0), (x0 + size, y0 + size), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, x1, y0, y1, size=CUT, space=CUT_SPACE):
        """An array of cuts centred in a box; returns its count."""
        columns = int((x1 - x0 + space + 1e-6) // (size + space))
        rows = int((y1 - y0 + space + 1e-6) // (size + space))
        xs = (x0 + x1) / 2 + (numpy.arange(columns) - (columns - 1) / 2) * (size + space)
        ys = (y0 + y1) / 2 + (numpy.arange(rows) - (rows - 1) / 2) * (size + space)
        for x in xs:
            for y in ys:
                self.cut(layer, x, y, size)
        return columns * rows

    def via_stack(self, x, y, top):
        """Via1 up to the via below metal `top`, 2 x 4 cuts a level, pads on the metals between."""
        length, height = 4 * VIA_SIZE + 3 * VIA_SPACE, 2 * VIA_SIZE + VIA_SPACE
        counts = []
        for level in range(1, top):
            counts.append(self.cuts(VIA[level], x - length / 2, x + length / 2, y - height / 2, y + height / 2,
                                    VIA_SIZE, VIA_SPACE))
            if level + 1 < top:
                self.box(METAL[level + 1], x - 0.8, x + 0.8, y - 0.4, y + 0.4)
        return counts

    def track(self, net, y, x):
        """A via from metal1 at (x, y) onto the metal2 track of net at height y."""
        self.tracks[(net, snap(y))].append(x)

    def draw_tracks(self):
        for (net, y), xs in self.tracks.items():
            column = COLUMNS[net]
            self.box(METAL[2], min(xs + [column]) - 0.2, max(xs + [column]) + 0.2, y - TRACK / 2, y + TRACK / 2)
            for x in xs:
                self.cut(VIA[1], x, y, VIA_SIZE)
            self.cut(VIA[2], column, y, VIA_SIZE)
            self.columns[net].append(y)

    def draw_columns(self, top):
        for net, ys in self.columns.items():
            high = top if net in PORTS else max(ys) + 0.25
            x = COLUMNS[net]
            self.box(METAL[3], x - TRACK / 2, x + TRACK / 2, min(ys) - 0.25, high)
            if net in PORTS:
                self.box((METAL[3][0], PIN), x - TRACK / 2, x + TRACK / 2, top - 0.6, top)
                self.cell.add(gdstk.Label(net, (x, top - 0.3), layer=METAL[3][0], texttype=TEXT))

    # main array

    def tie(self, x0, x1, y0):
        self.box(ACTIV, x0, x1, y0, y0 + RAIL)
        self.box(SUBSTRATE, x0, x1, y0, y0 + RAIL)
        self.box(PSD, x0 - 0.03, x1 + 0.03, y0 - 0.03, y0 + RAIL + 0.03)
        self.cuts(CONT, x0 + 0.07, x1 - 0.07, y0 + 0.07, y0 + RAIL - 0.07)
        self.box(METAL[1], x0, x1, y0, y0 + RAIL)

    def finger(self, row, edge, direction, device):
        """Drain strip at edge and the gate beside it, towards direction."""
        gate = sorted((edge + direction * DRAIN, edge + direction * (DRAIN + LENGTH)))
        self.box(GATPOLY, *gate, *row.span(-ENDCAP, WIDTH + HEAD))
        self.cuts(CONT, gate[0] + 0.4, gate[1] - 0.4, *row.span(WIDTH + 0.11, WIDTH + 0.37))
        self.box(METAL[1], gate[0] + 0.4, gate[1] - 0.4, *row.span(WIDTH + 0.11, WIDTH + 0.37))
        drain = edge + direction * 0.15
        self.cuts(CONT, drain - 0.08, drain + 0.08, *row.span(0.07, WIDTH - 0.07))
        reach = WIDTH - 0.02 if device else WIDTH + 0.37
        self.box(METAL[1], edge, edge + direction * 0.3, *row.span(0.02, reach))
        if device:
            main_drain, main_gate = DEVICES[device][:2]
            middle = sum(gate) / 2
            self.box(METAL[1], middle - TRACK / 2, middle + TRACK / 2,
                     *row.span(track_y(main_gate) - TRACK / 2, WIDTH + 0.37))
            self.track(main_gate, row.y(track_y(main_gate)), middle)
            self.track(main_drain, row.y(track_y(main_drain)), drain)

    def source(self, row, x, dummy):
        count = self.cuts(CONT, x - 0.26, x + 0.26, *row.span(0.07, WIDTH - 0.07), space=0.2)
        reach = WIDTH + 0.37 if dummy else WIDTH - 0.02
        self.box(METAL[1], x - SOURCE_METAL / 2, x + SOURCE_METAL / 2, *row.span(-RAIL_GAP, reach))
        return count

    def unit(self, row, left, fingers):
        self.box(ACTIV, left, left + UNIT, *row.span(0, WIDTH))
        self.finger(row, left, 1, fingers[0])
        self.finger(row, left + UNIT, -1, fingers[1])
        dummy = fingers == (None, None)
        cuts = self.source(row, left + UNIT / 2, dummy)
        if dummy:
            self.box(METAL[1], left, left + UNIT, *row.span(WIDTH + 0.11, WIDTH + 0.37))
        return cuts

    def end_dummy(self, row, edge, direction):
        outer = edge + direction * (DRAIN + LENGTH + SOURCE)
        self.box(ACTIV, edge, outer, *row.span(0, WIDTH))
        self.finger(row, edge, direction, None)
        self.source(row, outer - direction * SOURCE / 2, True)
        self.box(METAL[1], edge, outer, *row.span(WIDTH + 0.11, WIDTH + 0.37))
        return outer

    def main_array(self, rows):
        """Rows of units between tie rails; returns the rail centres and the column centres."""
        columns = len(rows[0]) - 2
        centres = (numpy.arange(columns) - (columns - 1) / 2) * PITCH
        left = centres[0] - UNIT / 2 - (PITCH - UNIT)
        x0 = left - (DRAIN + LENGTH + SOURCE)
        rails, y = [], 0.0
        for index, row_fingers in enumerate(rows):
            flipped = index % 2 == 1
            if not flipped:
                self.tie(x0, -x0, y)
                rails.append(y + RAIL / 2)
                y += RAIL + RAIL_GAP
            row = Row(y, WIDTH, flipped)
            for column, fingers in enumerate(row_fingers[1:-1]):
                cuts = self.unit(row, centres[column] - UNIT / 2, fingers)
                if fingers != (None, None):
                    self.units.append((len(rails) - (0 if flipped else 1), column, fingers, cuts))
            self.end_dummy(row, left, -1)
            self.end_dummy(row, -left, 1)
            y += WIDTH + (RAIL_GAP if flipped else HEAD_GAP)
        self.tie(x0, -x0, y)
        rails.append(y + RAIL / 2)
        for rail in rails:
            for centre in centres:
                self.stack_cuts = self.via_stack(centre, rail, 4)
        for rail in rails:
            self.box(METAL[4], x0, -x0, rail - MESH_ROW / 2, rail + MESH_ROW / 2)
        for centre in centres:
            self.box(METAL[4], centre - MESH_COLUMN / 2, centre + MESH_COLUMN / 2, rails[0], rails[-1])
        return rails, centres

    # cascode rows

    def group(self, row, x0, device, first):
        """Five cascode fingers on one active strip; first is "s" or "d" for the leftmost strip."""
        source, _, drain, gate = DEVICES[device]
        strips = CASCODE_GROUP + 1
        x1 = x0 + strips * STRIP + CASCODE_GROUP * CASCODE_LENGTH
        self.box(ACTIV, x0, x1, *row.span(0, CASCODE_WIDTH))
        for index in range(strips):
            left = x0 + index * (STRIP + CASCODE_LENGTH)
            middle = left + STRIP / 2
            self.cuts(CONT, middle - 0.08, middle + 0.08, *row.span(0.07, CASCODE_WIDTH - 0.07))
            self.box(METAL[1], middle - 0.145, middle + 0.145, *row.span(0.02, CASCODE_WIDTH - 0.02))
            net = source if (index % 2 == 0) == (first == "s") else drain
            self.track(net, row.y(0.45 + TRACK_PITCH * CASCODE_TRACKS.index(net)), middle)
            if index < CASCODE_GROUP:
                self.box(GATPOLY, left + STRIP, left + STRIP + CASCODE_LENGTH,
                         *row.span(-ENDCAP, CASCODE_WIDTH + 0.55))
        self.box(GATPOLY, x0 + STRIP, x1 - STRIP, *row.span(CASCODE_WIDTH + 0.25, CASCODE_WIDTH + 0.55))
        self.cuts(CONT, x0 + STRIP + 0.07, x1 - STRIP - 0.07, *row.span(CASCODE_WIDTH + 0.32, CASCODE_WIDTH + 0.48))
        self.box(METAL[1], x0 + STRIP, x1 - STRIP, *row.span(CASCODE_WIDTH + 0.27, CASCODE_WIDTH + 0.53))
        middle = (x0 + x1) / 2
        gate_y = CASCODE_WIDTH + 1.3 + TRACK_PITCH * GATE_TRACKS.index(gate)
        self.box(METAL[1], middle - TRACK / 2, middle + TRACK / 2, *row.span(CASCODE_WIDTH + 0.27, gate_y + TRACK / 2))
        self.track(gate, row.y(gate_y), middle)
        return x1

    def cascode_dummy(self, row, x0):
        x1 = x0 + 2 * STRIP + CASCODE_LENGTH
        self.box(ACTIV, x0, x1, *row.span(0, CASCODE_WIDTH))
        self.box(GATPOLY, x0 + STRIP, x1 - STRIP, *row.span(-ENDCAP, CASCODE_WIDTH + 0.55))
        self.cut(CONT, (x0 + x1) / 2, row.y(CASCODE_WIDTH + 0.4), CUT)
        for middle in (x0 + STRIP / 2, x1 - STRIP / 2):
            self.cuts(CONT, middle - 0.08, middle + 0.08, *row.span(0.07, CASCODE_WIDTH - 0.07))
            self.box(METAL[1], middle - 0.145, middle + 0.145, *row.span(-RAIL_GAP, CASCODE_WIDTH + 0.53))
        self.box(METAL[1], x0, x1, *row.span(CASCODE_WIDTH + 0.27, CASCODE_WIDTH + 0.53))
        return x1

    def cascode_row(self, row, order, first):
        group = (CASCODE_GROUP + 1) * STRIP + CASCODE_GROUP * CASCODE_LENGTH
        dummy = 2 * STRIP + CASCODE_LENGTH
        width = sum(dummy if device is None else group for device in order) + (len(order) - 1) * GROUP_GAP
        x = -width / 2
        for device in order:
            x = (self.cascode_dummy(row, x) if device is None else self.group(row, x, device, first)) + GROUP_GAP


def track_y(net):
    """Main-row tracks run over the active area, gate lines nearest the gate contacts."""
    return WIDTH - TRACK_PITCH * (1 + MAIN_TRACKS.index(net))


def draw():
    core = Core()
    rails, centres = core.main_array(main_array())
    lower, upper = cascode_rows()
    first_rail, last_rail = rails[0] - RAIL / 2, rails[-1] + RAIL / 2
    core.cascode_row(Row(first_rail - RAIL_GAP - CASCODE_WIDTH, CASCODE_WIDTH, True), lower, "d")
    core.cascode_row(Row(last_rail + RAIL_GAP, CASCODE_WIDTH, False), upper, "s")
    core.draw_tracks()
    top = last_rail + RAIL_GAP + CASCODE_WIDTH + 1.3 + TRACK_PITCH * len(GATE_TRACKS) + 0.2
    core.draw_columns(snap(top))
    middle = (rails[0] + rails[-1]) / 2
    core.box((METAL[4][0], PIN), -0.5, 0.5, middle - 0.5, middle + 0.5)
    core.cell.add(gdstk.Label("vss", (0, middle), layer=METAL[4][0], texttype=TEXT))

    # origin at the lower left corner
    (x0, y0), _ = core.cell.bounding_box()
    for polygon in core.cell.polygons:
        polygon.translate(-x0, -y0)
    for label in core.cell.labels:
        label.origin = (snap(label.origin[0] - x0), snap(label.origin[1] - y0))
    return core, rails, centres


# ground drop

def kit_resistance():
    """Sheet resistances (ohm/sq) and resistances per cut (ohm) of the kit's typical stack."""
    text = (pathlib.Path(os.environ["PDK_ROOT"]) / ITF).read_text()
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", text)}
    cut = {name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", text)}
    return sheet, cut


def ground_network(core, rails, centres):
    """Conductance matrix of the source network with the star (the middle of the metal4 mesh)
    as reference, and the node of each unit's source strip."""
    sheet, cut = kit_resistance()
    nodes = {}

    def node(key):
        return nodes.setdefault(key, len(nodes))

    star = ("mesh", len(rails) // 2, len(centres) // 2)
    if len({cuts for *_, cuts in core.units}) != 1:
        raise SystemExit("the source strips differ in their contacts, so the return paths are not equal")
    strip = sheet["Metal1"] * (WIDTH / 2 + RAIL_GAP) / SOURCE_METAL
    branches = []
    for rail, column, _, cuts in core.units:
        unit = ("unit", rail, column, len(branches))
        branches.append((unit, ("rail", rail, column), cut["ContIntActiv"] / cuts + strip))
    stack = sum(cut[f"Via{level}"] / count for level, count in enumerate(core.stack_cuts, 1))
    for rail in range(len(rails)):
        for column in range(len(centres)):
            branches.append((("rail", rail, column), ("mesh", rail, column), stack))
            if column + 1 < len(centres):
                branches.append((("rail", rail, column), ("rail", rail, column + 1), sheet["Metal1"] * PITCH / RAIL))
                branches.append((("mesh", rail, column), ("mesh", rail, column + 1), sheet["Metal4"] * PITCH / MESH_ROW))
            if rail + 1 < len(rails):
                length = rails[rail + 1] - rails[rail]
                branches.append((("mesh", rail, column), ("mesh", rail + 1, column), sheet["Metal4"] * length / MESH_COLUMN))
    for first, second, _ in branches:
        node(first), node(second)
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, resistance in branches:
        a, b = nodes[first], nodes[second]
        conductance[a, a] += 1 / resistance
        conductance[b, b] += 1 / resistance
        conductance[a, b] -= 1 / resistance
        conductance[b, a] -= 1 / resistance
    units = [nodes[branch[0]] for branch in branches[:len(core.units)]]
    return conductance, units, nodes[star]


def source_voltages(core, network, on):
    """Mean source voltage of each device's fingers (V) with the devices in `on` conducting."""
    conductance, units, star = network
    current = numpy.zeros(len(conductance))
    for index, (_, _, fingers, _) in zip(units, core.units):
        current[index] += FINGER_CURRENT * sum(device in on for device in fingers)
    keep = [index for index in range(len(conductance)) if index != star]
    voltage = numpy.zeros(len(conductance))
    voltage[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    means = {}
    for device in DEVICES:
        values = [voltage[index] for index, (_, _, fingers, _) in zip(units, core.units) for finger in fingers if finger == device]
        means[device] = sum(values) / len(values)
    return means


def check_netlist(path):
    """The extracted core must hold the main fingers that the drop is computed for."""
    found = collections.Counter()
    for line in path.read_text().splitlines():
        words = line.lower().split()
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if len(words) < 6 or words[5] != "sg13_lv_nmos" or (sizes.get("w"), sizes.get("l")) != ("6u", "6u"):
            continue
        drain, gate, source = words[1:4]
        for device, (main_drain, main_gate, _, _) in DEVICES.items():
            if gate == main_gate and {drain, source} == {main_drain, "vss"}:
                found[device] += 1
    placed = collections.Counter(device for row in main_array() for unit in row[1:-1] for device in unit if device)
    if found != placed:
        raise SystemExit(f"{path} holds main fingers {dict(found)}, the placement {dict(placed)}")


def ground_drop(core, rails, centres):
    network = ground_network(core, rails, centres)
    search = source_voltages(core, network, set(DEVICES))
    done = source_voltages(core, network, set(DEVICES) - {"rep"})
    for device in DEVICES:
        print(f"{device}_search_mv = {1e3 * search[device]:.6f}")
        print(f"{device}_done_mv = {1e3 * done[device]:.6f}")
    outputs = [device for device in DEVICES if device.startswith("out")]
    worst = max(abs((done["mas"] - done[output]) - (search["mas"] - search["rep"])) for output in outputs)
    print(f"drop_mv = {1e3 * worst:.6f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=pathlib.Path, help="write the layout here")
    parser.add_argument("--netlist", type=pathlib.Path, help="extracted core to check against the placement")
    arguments = parser.parse_args()
    if arguments.netlist:
        check_netlist(arguments.netlist)
    core, rails, centres = draw()
    if arguments.gds:
        arguments.gds.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(core.cell)
        library.write_gds(str(arguments.gds))
        (x0, y0), (x1, y1) = core.cell.bounding_box()
        print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    ground_drop(core, rails, centres)


if __name__ == "__main__":
    main()
