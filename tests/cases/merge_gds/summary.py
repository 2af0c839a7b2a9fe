# Test input of rowbase's GDS merge: a summary of the merged GDS

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])

# top cells and every cell's own layers
print("tops", " ".join(sorted(cell.name for cell in layout.top_cells())))
for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
    layers = sorted(f"{layout.get_info(index).layer}/{layout.get_info(index).datatype}"
                    for index in layout.layer_indexes() if not cell.shapes(index).is_empty())
    print("layers", cell.name, " ".join(layers))

# instances and labels of the top
top = layout.top_cells()[0]
counts = {}
for instance in top.each_inst():
    counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
for name in sorted(counts):
    print("instances", name, counts[name])
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(db.Shapes.STexts):
        print("label", shape.text_string, f"{info.layer}/{info.datatype}")
