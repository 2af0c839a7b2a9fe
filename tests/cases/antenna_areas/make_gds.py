# Test cells of rowbase's antenna-area check
#
# $PYTHON_EXE tests/cases/antenna_areas/make_gds.py FOLDER
# writes FOLDER/CELL.gds for each cell below, in nm at 0.001 um a unit.

import os
import sys

import klayout.db as db

# Import the kit's layer reader from tech/ without writing bytecode there.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, os.pardir, "tech"))
sys.dont_write_bytecode = True
import kit_layers  # noqa: E402

# kit layers by their names in the kit's layer table
try:
    ACTIV = kit_layers.layer("Activ.drawing")
    GATPOLY = kit_layers.layer("GatPoly.drawing")
    CONT = kit_layers.layer("Cont.drawing")
    METAL1 = kit_layers.layer("Metal1.drawing")
    PIN = kit_layers.layer("Metal1.pin")
    TEXT = kit_layers.layer("Metal1.text")
    VIA1 = kit_layers.layer("Via1.drawing")
    METAL2 = kit_layers.layer("Metal2.drawing")
    VIA2 = kit_layers.layer("Via2.drawing")
except kit_layers.KitError as error:
    sys.exit(f"make_gds: {error}")

HEIGHT = 3150


class Cell:
    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.boxes = []
        self.labels = []

    def paint(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, (x1, y1, x2, y2)))

    def label(self, text, x, y):
        self.labels.append((text, x, y))

    # a port as Magic writes it: Metal1, the pin shape over it and a label
    def pin(self, text, x1, y1, x2, y2, x, y):
        self.paint(METAL1, x1, y1, x2, y2)
        self.paint(PIN, x1, y1, x2, y2)
        self.label(text, x, y)

    # both rails with their ports
    def rails(self):
        self.pin("VSS", 0, -130, self.width, 130, self.width // 2, 0)
        self.pin("VDD", 0, 3020, self.width, 3280, self.width // 2, HEIGHT)

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, box in self.boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
        for text, x, y in self.labels:
            cell.shapes(layout.layer(*TEXT)).insert(db.Text(text, x, y))
        path = os.path.join(folder, f"{self.name}.gds")
        layout.write(path)
        print(f"make_gds: wrote {path}")


# Inverter of rb_inv_1's sizes: W 0.74 and 1.12 um, L 0.13 um. The drain
# side is 0.34 um long and the source side 0.43 um, so the two sides differ.
def inverter(name="tc_inv"):
    cell = Cell(name, 1440)
    cell.rails()
    cell.paint(ACTIV, 105, 270, 1005, 1010)
    cell.paint(ACTIV, 105, 1760, 1005, 2880)
    cell.paint(GATPOLY, 445, 90, 575, 3060)
    cell.paint(GATPOLY, 445, 1320, 1350, 1620)

    # gate contact under A
    cell.paint(CONT, 1120, 1390, 1280, 1550)
    cell.pin("A", 1095, 905, 1305, 2455, 1200, 1680)

    # drain contacts under Y
    cell.paint(CONT, 175, 560, 335, 720)
    cell.paint(CONT, 175, 2100, 335, 2260)
    cell.pin("Y", 135, 330, 345, 2720, 240, 1500)

    # sources to the rails
    cell.paint(CONT, 685, 400, 845, 560)
    cell.paint(CONT, 685, 2300, 845, 2460)
    cell.paint(METAL1, 645, 0, 885, 610)
    cell.paint(METAL1, 645, 2250, 885, 3150)
    return cell


# Two NMOS of widths first and second, their gates strapped under A and their
# drains (0.34 um long) joined under Y on Metal1 or through Metal2.
def pair(name, first, second, join="metal1"):
    cell = Cell(name, 2880)
    cell.rails()
    for x, width in ((105, first), (1545, second)):
        cell.paint(ACTIV, x, 270, x + 810, 270 + width)
        cell.paint(GATPOLY, x + 340, 90, x + 470, 1400)
        cell.paint(CONT, x + 90, 300, x + 250, 460)
        cell.paint(CONT, x + 560, 300, x + 720, 460)
        cell.paint(METAL1, x + 510, 0, x + 770, 510)
        cell.paint(METAL1, x + 40, 250, x + 300, 1100)
    cell.paint(PIN, 145, 250, 405, 1100)
    cell.paint(GATPOLY, 445, 1200, 2015, 1400)

    # gate contact under A
    cell.paint(CONT, 1360, 1220, 1520, 1380)
    cell.pin("A", 1335, 1180, 1545, 2200, 1440, 1700)

    # drains joined under Y
    if join == "metal1":
        cell.paint(METAL1, 145, 900, 1845, 1100)
    else:
        cell.paint(VIA1, 175, 900, 365, 1090)
        cell.paint(VIA1, 1615, 900, 1805, 1090)
        cell.paint(METAL2, 145, 850, 1845, 1140)
    cell.label("Y", 275, 800)
    return cell


# NMOS pair in series: Y on the left end, an uncontacted middle node, VSS at
# the right end. The gates have no pins.
def series():
    cell = Cell("tc_series", 1440)
    cell.rails()
    cell.paint(ACTIV, 105, 270, 1355, 1010)
    cell.paint(GATPOLY, 445, 90, 575, 1200)
    cell.paint(GATPOLY, 835, 90, 965, 1200)
    cell.paint(CONT, 175, 560, 335, 720)
    cell.pin("Y", 135, 330, 345, 2720, 240, 1500)
    cell.paint(CONT, 1065, 400, 1225, 560)
    cell.paint(METAL1, 1025, 0, 1265, 610)
    return cell


# a diode on A, as in an antenna cell: Activ 0.48 x 0.60 um under one contact
def diode():
    cell = Cell("tc_diode", 960)
    cell.rails()
    cell.paint(ACTIV, 240, 600, 720, 1200)
    cell.paint(CONT, 400, 820, 560, 980)
    cell.pin("A", 375, 600, 585, 2200, 480, 1500)
    return cell


# rails only, as in a filler
def fill():
    cell = Cell("tc_fill", 480)
    cell.rails()
    return cell


# A on Metal1 that reaches nothing
def bare():
    cell = Cell("tc_bare", 960)
    cell.rails()
    cell.pin("A", 375, 600, 585, 2200, 480, 1500)
    return cell


# the inverter with A's pin shape and label moved off its Metal1
def floating_label():
    cell = inverter("tc_floating")
    cell.boxes.remove((PIN, (1095, 905, 1305, 2455)))
    cell.paint(PIN, 900, 1400, 1000, 1600)
    cell.labels = [label if label[0] != "A" else ("A", 950, 1500) for label in cell.labels]
    return cell


# the inverter with an internal label, on no pin shape, on the source Metal1
def internal_label():
    cell = inverter("tc_internal")
    cell.label("S", 765, 300)
    return cell


# the inverter with a Via2 on Y
def via2():
    cell = inverter("tc_via2")
    cell.paint(VIA1, 145, 1400, 335, 1590)
    cell.paint(METAL2, 135, 1350, 345, 1640)
    cell.paint(VIA2, 145, 1400, 335, 1590)
    return cell


def cells():
    return [
        inverter(),
        pair("tc_sum_narrow_first", 400, 740),
        pair("tc_sum_wide_first", 740, 400),
        pair("tc_metal2", 400, 740, join="metal2"),
        series(),
        diode(),
        bare(),
        fill(),
        floating_label(),
        internal_label(),
        via2(),
    ]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_gds.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for cell in cells():
        cell.write(sys.argv[1])
