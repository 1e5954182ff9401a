"""Draws the summing node from the kit's pcells: build/gds/summing_node.gds and its PNG."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/summing_node.gds"
PNG = ROOT / "doc/plots/summing_node_layout.png"

# LAYERS
LAYER = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = 2  # datatype of pin shapes and port labels
TEXT = 25  # datatype of plain net labels

# FLOORPLAN (um)
# One half holds the TIA at x > 0; the replica is the same cell mirrored about x = 0.
ROW = 14.0  # npn origins
RAIL = 1.2  # top of the vss rail
TOP = ROW + 63.0  # bottom of the vcc rail
X_LP = 7.5
X_IN = 17.0
X_FOLLOW = 28.26
X_SINK = 36.26
X_TAILS = (44.26, 52.26, 60.26)
EDGE = 64.0
SIDE = 1.45  # offset of a terminal's via from its npn's centre
Y_VBN = ROW - 2.6
Y_SENSE = ROW - 3.4
Y_FEEDBACK = ROW + 2.4
Y_COLLECTOR = ROW + 1.13  # centre of an npn's collector strip, base strip below at -1.14
Y_BASE = ROW - 1.14


def um(value):
    return int(round(value * 1000))


class Sheet:
    """A plain cell that rectangles, vias, pcell instances and labels are drawn into."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, name, x1, y1, x2, y2, datatype=None):
        number, drawing = LAYER[name]
        layer = self.layout.layer(number, drawing if datatype is None else datatype)
        self.cell.shapes(layer).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, name, x1, x2, y, width=0.3):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width=0.3):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, bottom, top):
        """Vias and landing pads from metal bottom up to metal top at one point."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            upper = METALS[level + 1]
            if upper == "TopMetal1":
                self.square("TopVia1", x, y, 0.42)
                self.square("Metal5", x, y, 0.62)
                self.square("TopMetal1", x, y, 1.64)
            else:
                self.square(VIAS[level], x, y, 0.19)
                self.square(METALS[level], x, y, 0.39)
                self.square(upper, x, y, 0.39)

    def place(self, pcell, params, x, y, rotation=0):
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        turn = {0: db.DTrans.R0, 90: db.DTrans.R90, 180: db.DTrans.R180}[rotation]
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(turn, db.DVector(x, y))))
        return device

    def label(self, name, text, x, y, port=True):
        datatype = PIN if port else TEXT
        layer = self.layout.layer(LAYER[name][0], datatype)
        self.cell.shapes(layer).insert(db.Text(text, um(x), um(y)))
        if port:
            size = 1.0 if name == "TopMetal1" else 0.2
            self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, PIN)


# DEVICES
NPN1 = ("npn13G2", {"Nx": 1})
NPN2 = ("npn13G2", {"Nx": 2})
R_EMITTER = ("rppd", {"w": "9.2u", "l": "0.5u", "b": 0})
R_COLLECTOR = ("rsil", {"w": "0.5u", "l": "60u"})
R_TAIL = ("rppd", {"w": "1u", "l": "5.5u", "b": 0})
R_FEEDBACK = ("rppd", {"w": "1u", "l": "9.5u", "b": 0})
R_SINK = ("rsil", {"w": "0.5u", "l": "38u"})
R_SENSE = ("rppd", {"w": "1u", "l": "57.8u", "b": 0})
R_OFFSET = ("rsil", {"w": "1u", "l": "1u"})
C_HP = ("cmim", {"w": "1.4u", "l": "1.4u"})
C_DUMMY = ("cmim", {"w": "11.6u", "l": "11.6u"})
PTAP = ("ptap1", {"w": "1u", "l": "1u"})

# The kit draws an rppd's pin strips 0.13 to 0.43 um beyond its body and an rsil's 0.07 to
# 0.33 um; the offsets of the wires below that land on them follow from that.
TAIL_FOOT = ROW - 10.14  # origin of a 5.5 um tail resistor under its npn
HP_X = 14.5  # HP coupler over the input bar
HP_Y = ROW - 1.8
STRAP_Y = ROW + 3.0  # TopVia1 where the input's TopMetal1 strap meets the HP coupler's plate
DUMMY_X = -37.9  # lower left corner of the replica's dummy capacitor
DUMMY_Y = ROW + 6.0


def npn_side_via(sheet, x, y_strip, toward, top):
    """Extends an npn's collector or base strip sideways and drops a via stack beyond the emitter."""
    end = x + toward * SIDE
    sheet.box("Metal1", x + toward * 0.8, y_strip - 0.12, end + toward * 0.2, y_strip + 0.12)
    sheet.stack(end, y_strip, "Metal1", top)


def draw_half(layout):
    """The TIA, its HP coupler and LP device, and its share of the rails and tracks."""
    half = Sheet(layout, "summing_node_half")

    # RAILS AND TRACKS
    half.box("Metal1", 0, 0, EDGE, RAIL)
    half.box("Metal1", 0, TOP, EDGE, TOP + 1.3)
    half.hwire("Metal3", 0, X_TAILS[-1] - SIDE + 0.2, Y_VBN)
    half.hwire("Metal4", 0, X_SINK - SIDE + 0.2, Y_SENSE)
    half.hwire("Metal3", 0, X_LP + 0.2, ROW, 0.39)

    # SUBSTRATE TAPS
    # The npns' substrate terminal is vss in the schematic, and only these taps under the
    # rail give the extracted substrate that name.
    for x in range(3, int(EDGE), 8):
        half.place(*PTAP, x, 0.0)

    # INPUT STAGE
    # The LP device is turned so that its collector strip lies on the input bar with the base
    # of xq_in, and the follower so that its base strip lies on the output bar.
    half.place(*NPN1, X_LP, ROW, 180)
    half.place(*NPN2, X_IN, ROW)
    half.box("Metal1", X_LP + 0.5, ROW - 1.25, X_IN, ROW - 1.02)  # pd bar
    half.stack(X_LP, ROW, "Metal2", "Metal3")  # ilp
    half.box("Metal1", X_LP - 0.5, ROW + 1.02, X_LP - 2.3, ROW + 1.26)  # lp_p exit
    half.place(*R_EMITTER, X_IN - 3.6, 2.0)
    half.box("Metal1", X_IN - 3.58, RAIL - 0.1, X_IN + 5.58, 1.87)
    half.vwire("Metal2", X_IN + 2.2, 2.58, ROW - 0.2, 0.39)
    half.square("Via1", X_IN + 2.2, 2.78, 0.19)

    # FEEDBACK LOOP
    # R_F runs under the pair from the base of xq_in to the follower's emitter.
    left_pin = X_IN + 0.6
    half.place(*R_FEEDBACK, left_pin + 9.78, ROW - 5.6, 90)
    half.box("Metal1", left_pin - 0.2, ROW - 5.6, left_pin + 0.2, ROW - 1.02)
    right_pin = left_pin + 10.06
    half.vwire("Metal2", right_pin, ROW - 5.3, ROW + 0.2, 0.39)
    half.square("Via1", right_pin, ROW - 5.1, 0.19)
    half.place(*NPN1, X_FOLLOW, ROW, 180)
    npn_side_via(half, X_FOLLOW, ROW - 1.13, +1, "Metal4")
    half.vwire("Metal4", X_FOLLOW + SIDE, ROW - 1.13, TOP + 0.65, 0.39)
    half.stack(X_FOLLOW + SIDE, TOP + 0.65, "Metal1", "Metal4")
    half.stack(X_FOLLOW + 0.4, ROW, "Metal2", "Metal3")
    half.vwire("Metal3", X_FOLLOW + 0.4, ROW, Y_FEEDBACK)

    # OUTPUT BAR AND LOAD
    half.box("Metal1", X_IN, ROW + 1.02, X_SINK, ROW + 1.25)  # tia_out bar
    x_load = (X_IN + 5.2 + X_FOLLOW - 3.35) / 2 - 0.25
    half.place(*R_COLLECTOR, x_load, ROW + 1.85)
    half.box("Metal1", x_load + 0.02, ROW + 1.02, x_load + 0.48, ROW + 1.6)
    half.box("Metal1", x_load + 0.02, ROW + 1.85 + 60.05, x_load + 0.48, TOP + 0.2)

    # SUPPLY SENSE SINK
    half.place(*NPN1, X_SINK, ROW)
    npn_side_via(half, X_SINK, Y_BASE, -1, "Metal4")
    half.vwire("Metal4", X_SINK - SIDE, Y_SENSE, Y_BASE)
    sink_foot = ROW + 5.1
    half.place(*R_SINK, X_SINK - 0.25, sink_foot)
    half.vwire("Metal2", X_SINK, ROW - 0.2, sink_foot, 0.39)
    half.square("Via1", X_SINK, sink_foot - 0.2, 0.19)
    sink_head = sink_foot + 38.2
    half.box("Metal1", X_SINK - 0.23, sink_head - 0.13, X_SINK + 2.2, sink_head + 0.13)
    half.stack(X_SINK + 2.0, sink_head, "Metal1", "Metal4")
    half.vwire("Metal4", X_SINK + 2.0, RAIL / 2, sink_head, 0.39)
    half.stack(X_SINK + 2.0, RAIL / 2, "Metal1", "Metal4")

    # FOLLOWER TAILS
    half.hwire("Metal3", X_FOLLOW + 0.4, X_TAILS[-1] + SIDE + 0.2, Y_FEEDBACK)
    for x in X_TAILS:
        half.place(*NPN1, x, ROW)
        npn_side_via(half, x, Y_COLLECTOR, +1, "Metal3")
        half.vwire("Metal3", x + SIDE, Y_COLLECTOR, Y_FEEDBACK)
        npn_side_via(half, x, Y_BASE, -1, "Metal3")
        half.vwire("Metal3", x - SIDE, Y_VBN, Y_BASE)
        half.place(*R_TAIL, x - 0.5, TAIL_FOOT)
        half.box("Metal1", x - 0.48, RAIL - 0.1, x + 0.48, TAIL_FOOT - 0.13)
        head = TAIL_FOOT + 5.78
        half.vwire("Metal2", x, head - 0.2, ROW + 0.2, 0.39)
        half.square("Via1", x, head, 0.19)
    half.box("Metal1", X_TAILS[0] - 0.48, TAIL_FOOT + 5.63, X_TAILS[-1] + 0.48, TAIL_FOOT + 5.93)

    # HP COUPLER AND INPUT STRAP
    # The strap leaves the bottom plate on TopMetal1 and ends where the replica's dummy
    # capacitor takes it, so that both inputs carry the same wire.
    half.place(*C_HP, HP_X - 0.7, HP_Y - 0.7)
    half.square("TopMetal1", HP_X, HP_Y, 1.64)
    half.stack(HP_X, ROW - 1.135, "Metal1", "Metal5")
    half.box("Metal5", HP_X - 0.4, HP_Y, HP_X + 0.4, STRAP_Y + 0.4)
    half.stack(HP_X, STRAP_Y, "Metal5", "TopMetal1")
    half.box("TopMetal1", HP_X - 0.82, STRAP_Y - 0.82, HP_X + 0.82, DUMMY_Y + 2.0)
    half.box("TopMetal1", HP_X - 0.82, DUMMY_Y + 0.36, -DUMMY_X - 11.6 / 2, DUMMY_Y + 2.0)
    return half


def draw(path=GDS):
    layout = db.Layout()
    layout.dbu = 0.001
    half = draw_half(layout)
    top = Sheet(layout, "summing_node")
    top.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans.R0))
    top.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans.M90))

    # SUPPLY SENSE
    top.place(*NPN1, 0, ROW)
    top.place(*R_SENSE, -0.5, ROW + 5.2)
    top.box("Metal1", -0.4, ROW + 1.01, 0.4, ROW + 4.77)
    top.box("Metal1", -0.48, ROW + 5.2 + 57.93, 0.48, TOP + 0.2)
    npn_side_via(top, 0, Y_COLLECTOR, +1, "Metal4")
    top.vwire("Metal4", SIDE, Y_SENSE, Y_COLLECTOR)
    npn_side_via(top, 0, Y_BASE, -1, "Metal3")
    top.vwire("Metal3", -SIDE, Y_VBN, Y_BASE)
    top.place(*R_TAIL, -0.5, TAIL_FOOT)
    top.box("Metal1", -0.48, RAIL - 0.1, 0.48, TAIL_FOOT - 0.13)
    head = TAIL_FOOT + 5.78
    top.vwire("Metal2", 0, head - 0.2, ROW + 0.2, 0.39)
    top.square("Via1", 0, head, 0.19)

    # OFFSET STRAP
    top.place(*R_OFFSET, 11.75, ROW - 3.33)
    top.box("Metal1", 11.77, ROW - 2.1, 12.73, ROW - 1.02)
    top.box("Metal1", 11.77, ROW - 4.2, 12.73, ROW - 3.5)

    # REPLICA DUMMY
    top.place(*C_DUMMY, DUMMY_X, DUMMY_Y)
    top.box("Metal5", DUMMY_X - 1.0, DUMMY_Y - 0.6, DUMMY_X, DUMMY_Y + 2.0)
    top.stack(-(X_SINK + 2.0), DUMMY_Y + 1.0, "Metal4", "Metal5")

    # PORTS
    top.label("TopMetal1", "pd", -DUMMY_X - 11.6 / 2 - 0.5, DUMMY_Y + 1.2)
    top.label("Metal1", "rep_in", -(X_LP + 2.0), ROW - 1.135)
    top.label("Metal1", "tia_out", X_FOLLOW - 2.0, ROW + 1.135)
    top.label("Metal1", "rep_out", -(X_FOLLOW - 2.0), ROW + 1.135)
    top.label("TopMetal1", "hp_p", HP_X, HP_Y)
    top.label("TopMetal1", "hp_n", -HP_X, HP_Y)
    top.label("Metal1", "lp_p", X_LP - 2.1, ROW + 1.14)
    top.label("Metal1", "lp_n", -(X_LP - 2.1), ROW + 1.14)
    top.label("Metal3", "ilp", 0.0, ROW)
    top.label("Metal1", "ioff", 12.25, ROW - 3.9)
    top.label("Metal3", "vbn", 3.0, Y_VBN)
    top.label("Metal1", "vcc", 0.0, TOP + 0.65)
    top.label("Metal1", "vss", 0.0, RAIL / 2)
    top.label("Metal4", "supply_sense", 3.0, Y_SENSE, port=False)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def picture(gds=GDS, png=PNG):
    """The drawn cell as a small PNG in the kit's layer colours, pcell texts hidden."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1400, 860)


if __name__ == "__main__":
    draw()
    print(f"wrote {GDS.relative_to(ROOT)}")
    picture()
    print(f"wrote {PNG.relative_to(ROOT)}")
