# Test input of rowbase's GDS merge: a one-cell GDS like Magic's

import sys

import klayout.db as db

out, name = sys.argv[1:3]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)

# kit layers: Activ, GatPoly, Metal1 drawing, pin and text, prBoundary
shapes = {
    (1, 0): [(105, 270, 915, 1010), (105, 1900, 915, 2880)],
    (5, 0): [(445, 90, 625, 3060)],
    (8, 0): [(135, 330, 345, 2720), (1095, 905, 1305, 2455), (0, -130, 1440, 130), (0, 3020, 1440, 3280)],
    (8, 2): [(135, 330, 345, 2720), (1095, 905, 1305, 2455)],
    (189, 4): [(0, 0, 1440, 3150)],
}
for (number, purpose), boxes in shapes.items():
    index = layout.layer(number, purpose)
    for box in boxes:
        cell.shapes(index).insert(db.Box(*box))

text = layout.layer(8, 25)
cell.shapes(text).insert(db.Text("Y", 240, 1500))
cell.shapes(text).insert(db.Text("A", 1200, 1500))

layout.write(out)
print(f"make_cell_gds: wrote {out} ({name})")
