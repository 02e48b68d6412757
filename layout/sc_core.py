#!/usr/bin/env python3
"""Carotor switch-capacitor core from the SG13_dev PCells. Usage: sc_core.py OUTPUT.gds"""
import os
import sys

import pya

SWITCH_WIDTH_UM = 190.0
FINGER_WIDTH_UM = 5.0
GATE_LENGTH_UM = 0.13
MIM_SIDE_UM = 24.4
PORTS = 3
LAYERS = 8

# switch cell, local um, origin at the lower left of the substrate tap
CHANNEL_WIDTH = 8.0
TAP_HEIGHT = 0.78
DEVICE_Y = 1.4
SOURCE_BAND = (0.15, 2.25)
DRAIN_BAND = (2.75, 4.85)
GATE_LINE_WIDTH = 2.0
GATE_LINE_SPACE = 0.5
BUS_WIDTH = 8.0
# No Metal4 in the bus. Over the layer columns that pass under the buses of rows 2 and 3 it put about
# 50 fF more on ports 2 and 3.
BUS_METALS = (5, 6)
STACK_WIDTH = 2.0
PAD_Y = (8.4, 10.8)
PLATE_Y = 11.8
MARGIN = 1.0
CORE_BOTTOM_SPACE = 0.65

# typical sheet resistance in ohm, libs.tech/parasitics/itf/sg13g2_typ.itf
SHEET_OHM = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018}

# SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
METAL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# via size, space and the metal enclosure kept around each array; arrays of more than three by
# three need 0.29 um between Via1 to Via4 cuts
VIA_RULES = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05),
             4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42)}
CONT_SIZE = 0.16


def load_kit():
    root = os.environ.get("KLAYOUT_PATH")
    if not root:
        sys.exit("sc_core.py: KLAYOUT_PATH must point at the kit's klayout folder")
    sys.path.append(os.path.join(root, "python"))
    sys.path.append(os.path.join(root, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sc_core")

    def layer(self, spec, datatype=None):
        number, kind = spec
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(pya.DBox(x0, y0, x1, y1))

    def vias(self, level, x0, y0, x1, y1):
        """Fill the overlap of two metals with as many vias as fit inside the enclosure."""
        size, space, enclosure = VIA_RULES[level]
        pitch = size + space
        columns = int((x1 - x0 - 2 * enclosure + space) / pitch + 1e-9)
        rows = int((y1 - y0 - 2 * enclosure + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a via{level} in {x0:.2f},{y0:.2f} {x1:.2f},{y1:.2f}")
        left = (x0 + x1 - columns * pitch + space) / 2
        bottom = (y0 + y1 - rows * pitch + space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals low to high over one rectangle, with via arrays between them."""
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def pcell(self, name, parameters, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def label(self, level, text, x, y, x0, y0, x1, y1):
        number, _ = METAL[level]
        self.top.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(pya.DBox(x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.DText(text, x, y))

    def shapes_of(self, cell, spec):
        region = pya.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: box.left)


class Core:
    def __init__(self, drawing):
        self.drawing = drawing
        fingers = round(SWITCH_WIDTH_UM / FINGER_WIDTH_UM)
        self.switch_parameters = {"w": f"{SWITCH_WIDTH_UM:g}u", "l": f"{GATE_LENGTH_UM:g}u",
                                  "ng": fingers}
        self.mim_parameters = {"w": f"{MIM_SIDE_UM:g}u", "l": f"{MIM_SIDE_UM:g}u"}

        # strip and finger positions from the PCell itself
        probe = drawing.layout.create_cell("nmos", "SG13_dev", self.switch_parameters)
        activ = drawing.shapes_of(probe, ACTIV)[0]
        self.device_width = activ.width()
        self.strips = [(box.left, box.right) for box in drawing.shapes_of(probe, METAL[1])]
        self.fingers = [(box.left, box.right) for box in drawing.shapes_of(probe, GATPOLY)]
        self.poly_top = max(box.top for box in drawing.shapes_of(probe, GATPOLY))
        if len(self.strips) != fingers + 1 or len(self.fingers) != fingers:
            raise RuntimeError("unexpected switch PCell: strips and fingers do not alternate")

        # cell frame
        self.device_x = CHANNEL_WIDTH
        self.stack_x = self.device_x + self.device_width + 1.0
        self.pitch_x = self.stack_x + STACK_WIDTH + MARGIN
        mim_plate = MIM_SIDE_UM + 1.2
        if mim_plate > self.stack_x - 1.0:
            raise RuntimeError("MIM part wider than the switch cell")
        self.mim_x = self.stack_x - 1.0 - 0.6 - MIM_SIDE_UM
        self.mim_y = PLATE_Y + 0.6
        self.cell_top = PLATE_Y + mim_plate
        self.cell_bottom = DEVICE_Y + SOURCE_BAND[1] - BUS_WIDTH
        self.pitch_y = self.cell_top - self.cell_bottom + MARGIN
        middle = self.device_x + self.device_width / 2
        self.stub = (self.device_x + 0.3, middle - 0.3)
        self.column = (middle + 0.3, self.device_x + self.device_width - 0.3)
        self.core_bottom = self.cell_bottom - CORE_BOTTOM_SPACE

    def origin(self, column, port):
        """Lower left of a cell. Columns 0 and 9 are dummies, and port 1 is the bottom row."""
        return column * self.pitch_x, (port - 1) * self.pitch_y

    def gate_line_x(self, port):
        x0 = 0.5 + (port - 1) * (GATE_LINE_WIDTH + GATE_LINE_SPACE)
        return x0, x0 + GATE_LINE_WIDTH

    def switch(self, x, y):
        """Switch, substrate tap, source and drain straps on Metal2, gate bar on Metal1."""
        d = self.drawing
        d.pcell("ptap1", {"w": f"{self.pitch_x:g}u", "l": f"{TAP_HEIGHT:g}u"}, x, y)
        dx, dy = x + self.device_x, y + DEVICE_Y
        d.pcell("nmos", self.switch_parameters, dx, dy)

        # straps: sources are the even strips, drains the odd ones
        for index, (left, right) in enumerate(self.strips):
            band = SOURCE_BAND if index % 2 == 0 else DRAIN_BAND
            centre = dx + (left + right) / 2
            d.box(METAL[1], centre - 0.145, dy + band[0], centre + 0.145, dy + band[1])
            d.vias(1, centre - 0.145, dy + band[0], centre + 0.145, dy + band[1])
        right_edge = dx + self.device_width
        d.box(METAL[2], dx, dy + SOURCE_BAND[0], right_edge, dy + SOURCE_BAND[1])
        d.box(METAL[2], dx, dy + DRAIN_BAND[0], right_edge, dy + DRAIN_BAND[1])

        # gate bar over the finger ends, one contact a finger
        bar = dy + self.poly_top
        d.box(GATPOLY, dx + self.fingers[0][0] - 0.1, bar, dx + self.fingers[-1][1] + 0.1, bar + 0.35)
        for left, right in self.fingers:
            centre = dx + (left + right) / 2
            d.box(CONT, centre - CONT_SIZE / 2, bar + 0.11, centre + CONT_SIZE / 2, bar + 0.11 + CONT_SIZE)
        d.box(METAL[1], dx, bar + 0.06, right_edge, bar + 1.06)
        return bar + 0.06, bar + 1.06

    def vss_stack(self, x, y):
        """Tap up to the Metal5 band that carries the MIM bottom plates."""
        d = self.drawing
        x0, x1 = x + self.stack_x, x + self.stack_x + STACK_WIDTH
        d.box(METAL[1], x0, y + 0.09, x1, y + PLATE_Y + 2.0)
        d.stack(1, 5, x0, y + PLATE_Y + 0.2, x1, y + PLATE_Y + 2.0)

    def mim(self, x, y):
        """MIM part and the TopMetal1 tab that takes its top plate down to the pad level."""
        d = self.drawing
        d.pcell("cmim", self.mim_parameters, x + self.mim_x, y + self.mim_y)
        d.box(METAL[5], x, y + PLATE_Y, x + self.pitch_x, y + self.cell_top)
        tab = (max(x + self.column[0], x + self.mim_x + 0.3),
               min(x + self.column[1], x + self.mim_x + MIM_SIDE_UM - 0.3))
        d.box(METAL[6], tab[0], y + PAD_Y[0], tab[1], y + self.mim_y + 1.0)
        return tab

    def frame(self, column, port):
        """Switch, VSS stack and MIM part that every cell and dummy shares."""
        x, y = self.origin(column, port)
        gate_bar = self.switch(x, y)
        self.vss_stack(x, y)
        tab = self.mim(x, y)
        return x, y, y + DEVICE_Y, gate_bar, tab

    def cell(self, column, port, layer):
        d = self.drawing
        x, y, dy, gate_bar, tab = self.frame(column, port)

        # layer node: drain strap, column on Metal3, pad stack up to the MIM tab
        d.vias(2, x + self.column[0], dy + DRAIN_BAND[0], x + self.column[1], dy + DRAIN_BAND[1])
        d.box(METAL[3], x + self.column[0], dy + DRAIN_BAND[0], x + self.column[1], y + PAD_Y[1])
        d.stack(3, 5, x + self.column[0], y + PAD_Y[0], x + self.column[1], y + PAD_Y[1])
        d.vias(5, tab[0], y + PAD_Y[0], tab[1], y + PAD_Y[1])

        # port node: source strap up to the bus on Metal5 and TopMetal1
        d.stack(2, 6, x + self.stub[0], dy + SOURCE_BAND[0], x + self.stub[1], dy + SOURCE_BAND[1])

        # gate: bar out to this row's line in the channel, line down to the bottom edge
        line = self.gate_line_x(port)
        d.box(METAL[1], x + line[0], gate_bar[0], x + self.device_x, gate_bar[1])
        d.box(METAL[2], x + line[0], self.core_bottom, x + line[1], gate_bar[1])
        d.vias(1, x + line[0], gate_bar[0], x + line[1], gate_bar[1])
        d.label(2, f"G{port}_{layer}", x + (line[0] + line[1]) / 2, self.core_bottom + 0.5,
                x + line[0], self.core_bottom, x + line[1], self.core_bottom + 1.0)

    def dummy(self, column, port):
        """Same cell with every terminal on VSS."""
        d = self.drawing
        x, y, dy, gate_bar, tab = self.frame(column, port)
        right = x + self.stack_x + STACK_WIDTH
        d.box(METAL[2], x + self.device_x, dy + SOURCE_BAND[0], right, dy + DRAIN_BAND[1])
        d.vias(1, x + self.stack_x, dy + SOURCE_BAND[0], right, dy + DRAIN_BAND[1])
        d.box(METAL[1], x + self.device_x, gate_bar[0], right, gate_bar[1])
        d.box(METAL[5], tab[0] - 0.5, y + PAD_Y[0], tab[1] + 0.5, y + PLATE_Y)
        d.vias(5, tab[0], y + PAD_Y[0], tab[1], y + PAD_Y[1])

    def draw(self):
        d = self.drawing
        for port in range(1, PORTS + 1):
            self.dummy(0, port)
            for layer in range(LAYERS):
                self.cell(layer + 1, port, layer)
            self.dummy(LAYERS + 1, port)

            # port bus along the row, fed at its centre
            _, y = self.origin(0, port)
            top = y + DEVICE_Y + SOURCE_BAND[1]
            x0 = self.origin(1, port)[0] + self.stub[0]
            x1 = self.origin(LAYERS, port)[0] + self.column[1]
            for level in BUS_METALS:
                d.box(METAL[level], x0, top - BUS_WIDTH, x1, top)
            centre = (x0 + x1) / 2
            d.label(BUS_METALS[0], f"P{port}", centre, top - BUS_WIDTH / 2,
                    centre - 1.0, top - BUS_WIDTH + 0.5, centre + 1.0, top - 0.5)

        # layer columns join the three rows
        for layer in range(LAYERS):
            x, bottom = self.origin(layer + 1, 1)
            top = self.origin(layer + 1, PORTS)[1] + PAD_Y[1]
            d.box(METAL[3], x + self.column[0], bottom + DEVICE_Y + DRAIN_BAND[0], x + self.column[1], top)

        # dummy columns tie the rows' Metal5 bands together
        for column in (0, LAYERS + 1):
            x, _ = self.origin(column, 1)
            bottom = self.origin(column, 1)[1] + PAD_Y[0]
            top = self.origin(column, PORTS)[1] + self.cell_top
            d.box(METAL[5], x, bottom, x + self.pitch_x, top)
        x, y = self.origin(0, 2)
        d.label(5, "VSS", x + self.pitch_x / 2, y + self.cell_top - 5.0, x + 2.0, y + self.cell_top - 7.0,
                x + self.pitch_x - 2.0, y + self.cell_top - 3.0)


def wire_resistance(core):
    """Series resistance of each gate line and port bus at 27 C, for the pins in carotor.sp."""
    lines = []
    bar_bottom = DEVICE_Y + core.poly_top + 0.06
    for port in range(1, PORTS + 1):
        line = core.gate_line_x(port)
        length = core.origin(0, port)[1] + bar_bottom + 1.0 - core.core_bottom
        stub = core.device_x - line[0]
        line_ohm = SHEET_OHM[2] * length / GATE_LINE_WIDTH
        stub_ohm = SHEET_OHM[1] * stub / 1.0
        # the bar feeds the fingers along its length, a third of its end-to-end value
        bar_ohm = SHEET_OHM[1] * core.device_width / 1.0 / 3
        lines.append(f"G{port}_k: {length:.1f} um of {GATE_LINE_WIDTH:g} um Metal2, {stub:.1f} um and "
                     f"{core.device_width:.1f} um of 1 um Metal1, {line_ohm + stub_ohm + bar_ohm:.2f} ohm")
    sheet = 1 / sum(1 / SHEET_OHM[level] for level in BUS_METALS)
    _, y = core.origin(0, 1)
    x0 = core.origin(1, 1)[0] + core.stub[0]
    x1 = core.origin(LAYERS, 1)[0] + core.column[1]
    centre = (x0 + x1) / 2
    taps = [abs(core.origin(layer + 1, 1)[0] + sum(core.stub) / 2 - centre) for layer in range(LAYERS)]
    mean = sum(taps) / len(taps)
    lines.append(f"P<n>: taps {min(taps):.1f} to {max(taps):.1f} um from the feed, mean {mean:.1f} um of "
                 f"{BUS_WIDTH:g} um {' and '.join(METAL_NAMES[level] for level in BUS_METALS)} "
                 f"({sheet * 1000:.1f} mohm a square), "
                 f"{sheet * mean / BUS_WIDTH:.3f} ohm mean, "
                 f"{sheet * max(taps) / BUS_WIDTH:.3f} ohm at the far tap")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: sc_core.py OUTPUT.gds", file=sys.stderr)
        return 2
    load_kit()
    drawing = Drawing()
    core = Core(drawing)
    core.draw()
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    drawing.layout.write(argv[1])
    box = drawing.top.dbbox()
    print(f"sc_core: {box.width():.1f} x {box.height():.1f} um, {argv[1]}")
    for line in wire_resistance(core):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
