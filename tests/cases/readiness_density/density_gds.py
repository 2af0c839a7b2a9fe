# Metal1 and Metal3 stripes at set densities in a 100 um square, for the readiness tests

import argparse

import klayout.db as kdb

parser = argparse.ArgumentParser()
parser.add_argument("--out", required=True)
parser.add_argument("--metal1", required=True, type=float, help="Metal1 density, percent")
parser.add_argument("--metal3", required=True, type=float, help="Metal3 density, percent")
args = parser.parse_args()

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("density")

# draw the prBoundary, which the deck takes as the chip area
top.shapes(layout.layer(189, 0)).insert(kdb.DBox(0, 0, 100, 100))

# Draw ten full-height stripes a layer at a 10 um pitch. Each stays narrower
# than 35 um, so that the slit rules (Slt.i) see no wide plate.
for layer, percent in (((8, 0), args.metal1), ((30, 0), args.metal3)):
    width = percent / 10.0
    for stripe in range(10):
        left = 10.0 * stripe + 2.0
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(left, 0, left + width, 100))

layout.write(args.out)
