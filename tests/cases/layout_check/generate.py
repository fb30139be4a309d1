# Writes the layout-check cases as GDS into a folder; each file's library name says so.
# A small column on the sky130 layers: unit cells with a device and D and VBN pins on met2,
# a reference cell, D lines down through the ring to labels D1 ... D15, VBN on a met3 bus
# (IREF), a met1 VSS bus and a p+ tap ring on li and met1 tied to it.
import argparse
import os

import klayout.db as db

GENERATOR = "tests/cases/layout_check/generate.py"

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
PSDM = (94, 20)
LI = (67, 20)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)

# um
PITCH = 5.0
UNIT_WIDTH = 4.0
REFERENCE_WIDTH = 3.0
HEIGHT = 6.0
D_X = 3.0
VBN_X = 1.0
VBN_Y = -1.0
VSS_Y = -1.75
RING_WIDTH = 0.6
RING_BOTTOM = -3.0
RING_TOP = HEIGHT + 2.0
LABEL_Y = -4.8


def good_order():
    return ["dummy"] + list(range(14, 0, -2)) + ["ref"] + list(range(1, 16, 2)) + ["dummy"]


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.unit = self.device_cell("dac_unit", UNIT_WIDTH, pins=True)
        self.reference = self.device_cell("dac_ref", REFERENCE_WIDTH, pins=False)
        self.top = self.layout.create_cell("dac")

    def box(self, cell, pair, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, cell, pair, text, x, y):
        cell.shapes(self.layout.layer(*pair)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device_cell(self, name, width, pins):
        cell = self.layout.create_cell(name)
        self.transistor(cell, width / 2, 2.0)
        if pins:
            for pin, x in (("D", D_X), ("VBN", VBN_X)):
                self.box(cell, MET2, x - 0.2, 0.0, x + 0.2, 0.5)
                self.label(cell, MET2_LABEL, pin, x, 0.25)
        return cell

    def transistor(self, cell, x, y):
        self.box(cell, DIFF, x - 1.0, y - 0.5, x + 1.0, y + 0.5)
        self.box(cell, POLY, x - 0.2, y - 1.0, x + 0.2, y + 1.0)

    def place(self, cell, x, y, name):
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(61, name)

    def stub(self, x, y1, y2):
        self.box(self.top, MET2, x - 0.2, min(y1, y2), x + 0.2, max(y1, y2))

    def column(self, order, names=None, d_labels=None, lift=None, no_stub=(), own=(), shift=None):
        """order: numbers, 'ref' and 'dummy', west to east"""
        east = PITCH * len(order)
        for slot, what in enumerate(order):
            x = slot * PITCH + (shift[1] if shift and shift[0] == what else 0.0)
            if what == "ref":
                self.place(self.reference, x + (UNIT_WIDTH - REFERENCE_WIDTH) / 2, 0.0, "XREF")
                continue
            name = names[slot] if names else ("XDUMMY%d" % slot if what == "dummy" else "XU%d" % what)
            cell = self.unit
            if what in own:
                cell = self.device_cell("dac_unit_%d" % what, UNIT_WIDTH, pins=True)
            self.place(cell, x, lift[1] if lift and lift[0] == what else 0.0, name)
            if what == "dummy":
                for pin_x in (D_X, VBN_X):
                    self.stub(x + pin_x, 0.5, VSS_Y - 0.2)
                    self.box(self.top, VIA, x + pin_x - 0.1, VSS_Y - 0.1, x + pin_x + 0.1, VSS_Y + 0.1)
                continue
            self.stub(x + VBN_X, 0.5, VBN_Y - 0.2)
            self.box(self.top, VIA2, x + VBN_X - 0.1, VBN_Y - 0.1, x + VBN_X + 0.1, VBN_Y + 0.1)
            if what in no_stub:
                continue
            self.stub(x + D_X, 0.5, LABEL_Y - 0.2)
            text = d_labels.get(what, "D%d" % what) if d_labels else "D%d" % what
            self.label(self.top, MET2_LABEL, text, x + D_X, LABEL_Y)

        # buses
        self.box(self.top, MET3, 0.0, VBN_Y - 0.2, east, VBN_Y + 0.2)
        self.label(self.top, MET3_LABEL, "IREF", 0.2, VBN_Y)
        self.box(self.top, MET1, 0.0, VSS_Y - 0.25, east, VSS_Y + 0.25)
        self.label(self.top, MET1_LABEL, "VSS", 0.2, VSS_Y)
        return east

    def ring(self, east, skip=(), li_gap=None, tie=True):
        x1, y1, x2, y2 = -2.0, RING_BOTTOM, east + 2.0, RING_TOP
        w = RING_WIDTH
        sides = {"south": (x1, y1, x2, y1 + w), "north": (x1, y2 - w, x2, y2),
                 "west": (x1, y1, x1 + w, y2), "east": (x2 - w, y1, x2, y2)}
        for side, box in sides.items():
            if side in skip:
                continue
            for pair in (TAP, PSDM, MET1):
                self.box(self.top, pair, *box)
            if li_gap and side == li_gap[0]:
                bx1, by1, bx2, by2 = box
                self.box(self.top, LI, bx1, by1, li_gap[1], by2)
                self.box(self.top, LI, li_gap[2], by1, bx2, by2)
            else:
                self.box(self.top, LI, *box)
        if tie:
            self.box(self.top, MET1, 10.0, y1 + w - 0.01, 10.5, VSS_Y)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_libname = "generated by " + GENERATOR
        self.layout.write(path, options)


def build(name):
    case = Case()
    order = good_order()
    ring = {}
    column = {}
    if name == "mirrored":
        order = ["dummy"] + list(range(15, 0, -2)) + ["ref"] + list(range(2, 15, 2)) + ["dummy"]
    elif name == "names_scrambled":
        # instance names in index order from west to east, the wiring as it should be
        column["names"] = (["XDUMMYA"] + ["XU%d" % k for k in range(1, 8)] + ["XREF"]
                           + ["XU%d" % k for k in range(8, 16)] + ["XDUMMYB"])
    elif name == "index_order":
        order = ["dummy", "ref"] + list(range(1, 16)) + ["dummy"]
    elif name == "swapped":
        column["d_labels"] = {3: "D5", 5: "D3"}
    elif name == "reference_off_centre":
        order = ["dummy"] + list(range(14, 2, -2)) + ["ref", 2] + list(range(1, 16, 2)) + ["dummy"]
    elif name == "dummy_missing":
        order = order[:-1]
    elif name == "ring_segment_missing":
        ring["skip"] = ("east",)
    elif name == "li_open":
        ring["li_gap"] = ("north", 30.0, 32.0)
    elif name == "ring_untied":
        ring["tie"] = False
    elif name == "d_untraced":
        column["no_stub"] = (9,)
    elif name == "off_pitch":
        column["shift"] = (1, 0.5)
    elif name == "own_unit":
        column["own"] = (7,)
    elif name == "unplaced":
        column["lift"] = (6, 20.0)
    elif name not in ("correct", "device_outside"):
        raise SystemExit(f"generate: no case {name}")
    east = case.column(order, **column)
    case.ring(east, **ring)
    if name == "device_outside":
        case.transistor(case.top, east + 6.0, 2.0)
    return case


CASES = ["correct", "mirrored", "names_scrambled", "index_order", "swapped", "reference_off_centre",
         "dummy_missing", "ring_segment_missing", "device_outside", "li_open", "ring_untied",
         "d_untraced", "unplaced", "own_unit", "off_pitch"]


def main():
    parser = argparse.ArgumentParser(description="Write the layout-check cases as GDS.")
    parser.add_argument("out", help="folder for the cases")
    parser.add_argument("cases", nargs="*", help="cases to write (default: all)")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    for name in arguments.cases or CASES:
        build(name).write(os.path.join(arguments.out, name + ".gds"))


if __name__ == "__main__":
    main()
