#!/usr/bin/env python3
# ============================================================================
# botquil_dac_array.py  Common-centroid DAC unit array and its plot
# ============================================================================
"""Draw the 8x8 unit sinks of the DAC and their ring of dummies.

    $PYTHON_EXE layout/botquil_dac_array.py build/gds/botquil_dac_array.gds
    $PYTHON_EXE layout/botquil_dac_array.py build/gds/botquil_dac_array.gds --png doc/plots/dac_array_layout.png

Every unit is the kit's sg13_hv_nmos PCell (w=2u l=8u ng=1) in one
orientation, source left and drain right, gate contacted on a poly strip below
the channel. Each row carries one M2 track per drain net over the units, a VB
rail in M1 below and a substrate tie with the VSS rail in M1 above. M3 straps
beside the array join the rows. The tracks cross every row in full, so the
wiring of a unit depends only on the track that its drain reaches.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

# The kit's PCell library imports pya, which the standalone module provides as klayout.db.
sys.modules.setdefault("pya", db)
KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Placement map, top row first (R reference, 0 to 5 bit, point-symmetric)
# ----------------------------------------------------------------------------
PLACEMENT = """
    4 5 3 5 4 5 3 5
    5 4 5 4 5 3 5 4
    4 5 2 5 1 5 4 5
    5 2 5 R 5 4 5 3
    3 5 4 5 0 5 2 5
    5 4 5 1 5 2 5 4
    4 5 3 5 4 5 4 5
    5 3 5 4 5 3 5 4
"""

# ----------------------------------------------------------------------------
# Geometry (um, unit origin at the lower left of its active area)
# ----------------------------------------------------------------------------
PITCH_X       = 9.20
PITCH_Y       = 6.00
SIDE          = 10                  # 8x8 units and one ring of dummies
UNIT_W        = 8.68                # active width of the PCell at l=8u
SOURCE_X      = 0.15                # centre of the left contact column
DRAIN_X       = 8.53
STRAP_W       = 0.30                # M1 over a contact column
GATE_POLY     = (0.34, -0.62, 8.34, -0.18)
GATE_CONTACTS = [1.14, 2.74, 4.34, 5.94, 7.54]
GATE_Y        = -0.47
VB_RAIL       = (-0.68, -0.26)
TRACK_Y0      = 0.25                # M2 drain tracks over the unit
TRACK_PITCH   = 0.60
TRACK_W       = 0.30
TAP_Y         = 4.50                # row substrate tie
TAP_H         = 0.36
VSS_RAIL      = (4.45, 4.91)
RING_GAP      = 0.90
RING_W        = 0.50
SIDE_GAP      = 1.20                # ring to the M3 straps
STRAP_PITCH   = 0.80                # M3 straps of VB and the drain nets
STRAP_WIDTH   = 0.40
CONTACT       = 0.16
VIA           = 0.19

TRACKS = ["B5", "B4", "B3", "B2", "B1", "B0", "REF"]
STRAPS = ["REF", "B0", "B1", "B2", "B3", "B4", "B5"]
NAMES  = {"R": "REF", **{str(bit): f"B{bit}" for bit in range(6)}}

LAYERS = {"poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
          "thick_oxide": (44, 0)}


def placement():
    """{(column, row): net} of the 64 inner positions, row 0 at the bottom."""
    lines = [line.split() for line in PLACEMENT.strip().splitlines()]
    return {(column + 1, 8 - row): NAMES[mark] for row, line in enumerate(lines) for column, mark in enumerate(line)}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("botquil_dac_array")
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer[layer]).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def tap(self, x1, y1, x2, y2):
        """A kit ptap1 with a wider M1 over it."""
        cell = self.layout.create_cell("ptap1", "SG13_dev", {"w": (x2 - x1) * 1e-6, "l": (y2 - y1) * 1e-6})
        self.place(cell, x1, y1)
        self.box("metal1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


def draw(nets):
    drawing = Drawing()
    unit = drawing.layout.create_cell("nmosHV", "SG13_dev", {"w": 2e-6, "l": 8e-6, "ng": 1})
    right = (SIDE - 1) * PITCH_X + UNIT_W
    ring_left, ring_right = -RING_GAP - RING_W, right + RING_GAP
    ring_bottom = VB_RAIL[0] - RING_GAP - RING_W
    straps_x = ring_right + RING_W + SIDE_GAP
    vb_x = ring_left - SIDE_GAP - STRAP_WIDTH

    # units
    for row in range(SIDE):
        for column in range(SIDE):
            x, y = column * PITCH_X, row * PITCH_Y
            net = nets.get((column, row))
            drawing.place(unit, x, y)
            drawing.box("poly", x + GATE_POLY[0], y + GATE_POLY[1], x + GATE_POLY[2], y + GATE_POLY[3])
            for contact in GATE_CONTACTS:
                drawing.square("cont", x + contact, y + GATE_Y, CONTACT)
            source = (x + SOURCE_X - STRAP_W / 2, x + SOURCE_X + STRAP_W / 2)
            drain = (x + DRAIN_X - STRAP_W / 2, x + DRAIN_X + STRAP_W / 2)
            if net is None:
                # dummy, every terminal on VSS
                drawing.box("metal1", x, y + VB_RAIL[0], x + UNIT_W, y + VB_RAIL[1])
                drawing.box("metal1", source[0], y + VB_RAIL[0], source[1], y + VSS_RAIL[1])
                drawing.box("metal1", drain[0], y + VB_RAIL[0], drain[1], y + VSS_RAIL[1])
                continue
            drawing.box("metal1", source[0], y, source[1], y + VSS_RAIL[1])
            drawing.box("metal1", drain[0], y, drain[1], y + track_y(net) + TRACK_W / 2)
            drawing.square("via1", x + DRAIN_X, y + track_y(net), VIA)

    # row tie and rails, drain tracks
    for row in range(SIDE):
        y = row * PITCH_Y
        drawing.tap(ring_left + RING_W, y + TAP_Y, ring_right, y + TAP_Y + TAP_H)
        drawing.box("metal1", ring_left - 0.05, y + VSS_RAIL[0], ring_right + RING_W + 0.05, y + VSS_RAIL[1])
        if row in (0, SIDE - 1):
            continue
        drawing.box("metal1", PITCH_X, y + VB_RAIL[0], (SIDE - 2) * PITCH_X + UNIT_W, y + VB_RAIL[1])
        drawing.square("via1", PITCH_X + 0.5, y + GATE_Y, VIA)
        drawing.box("metal2", vb_x, y + GATE_Y - 0.15, PITCH_X + 0.75, y + GATE_Y + 0.15)
        drawing.square("via2", vb_x + STRAP_WIDTH / 2, y + GATE_Y, VIA)
        for net in TRACKS:
            drawing.box("metal2", 0, y + track_y(net) - TRACK_W / 2, straps_x + STRAP_PITCH * len(STRAPS), y + track_y(net) + TRACK_W / 2)
            drawing.square("via2", straps_x + STRAP_PITCH * STRAPS.index(net) + STRAP_WIDTH / 2, y + track_y(net), VIA)

    # ring of ties, closed by the top row's tie
    top_tie = (SIDE - 1) * PITCH_Y + TAP_Y + TAP_H
    drawing.tap(ring_left + RING_W, ring_bottom, ring_right, ring_bottom + RING_W)
    drawing.tap(ring_left, ring_bottom, ring_left + RING_W, top_tie)
    drawing.tap(ring_right, ring_bottom, ring_right + RING_W, top_tie)
    drawing.box("thick_oxide", ring_left - 0.5, ring_bottom - 0.5, ring_right + RING_W + 0.5, top_tie + 0.5)

    # straps and port labels
    low, high = PITCH_Y, (SIDE - 2) * PITCH_Y
    drawing.box("metal3", vb_x, low + GATE_Y - 0.2, vb_x + STRAP_WIDTH, high + GATE_Y + 0.2)
    drawing.label("metal3_pin", "VB", vb_x, high + GATE_Y - 1.0, vb_x + STRAP_WIDTH, high + GATE_Y)
    for net in STRAPS:
        x = straps_x + STRAP_PITCH * STRAPS.index(net)
        drawing.box("metal3", x, low + track_y(net) - 0.2, x + STRAP_WIDTH, high + track_y(net) + 0.2)
        drawing.label("metal3_pin", net, x, high + track_y(net) - 1.0, x + STRAP_WIDTH, high + track_y(net))
    drawing.label("metal1_pin", "VSS", ring_left, ring_bottom, ring_left + RING_W, ring_bottom + 2.0)
    return drawing.layout


def plot(layout, path):
    """PNG of the top cell in the kit's colours, implants and markers hidden."""
    import klayout.lay as lay

    shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(str(KLAYOUT_TECH / "tech/sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(path), 1000, 620, 0, 2, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()
    layout = draw(placement())
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.gds)
    if arguments.png:
        plot(layout, arguments.png)


if __name__ == "__main__":
    main()
