#!/usr/bin/env python3
# Tie distance of a merged layout

import argparse
import math
import os
import sys

import klayout.db as kdb

# Import the kit's layer reader from tech/ without writing bytecode there.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tech"))
sys.dont_write_bytecode = True
import kit_layers  # noqa: E402

# kit layers by their names in the kit's layer table
LAYER_NAMES = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text",
               "pSD.drawing", "NWell.drawing")

# points along and across a diffusion, in um
SAMPLE_STEP = 0.1


class LayoutError(Exception):
    pass


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def labels(layout, top, layers, names):
    """Give the label points of the given names, keyed by name, in dbu."""
    points = {name: [] for name in names}
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string in points:
                text = shape.text.transformed(shapes.trans())
                points[shape.text_string].append(text.trans.disp)
            shapes.next()
    return points


def rail_metal(metal1, points):
    """Give the merged Metal1 polygons that hold one of the points."""
    marks = kdb.Region()
    for point in points:
        marks.insert(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return metal1.interacting(marks)


def sample_points(polygon, step):
    """Give the corners of a polygon and points on a grid over it, in dbu."""
    points = [point for point in polygon.each_point_hull()]
    box = polygon.bbox()
    columns = max(1, int(math.ceil(box.width() / step)))
    rows = max(1, int(math.ceil(box.height() / step)))
    for column in range(columns + 1):
        for row in range(rows + 1):
            point = kdb.Point(box.left + box.width() * column // columns, box.bottom + box.height() * row // rows)
            if polygon.inside(point):
                points.append(point)
    return points


def nearest(point, ties):
    """Give the distance from a point to the nearest tie box, in dbu."""
    best = None
    for box in ties:
        dx = max(box.left - point.x, 0, point.x - box.right)
        dy = max(box.bottom - point.y, 0, point.y - box.top)
        distance = math.hypot(dx, dy)
        if best is None or distance < best:
            best = distance
    return best


def worst_distance(diffusions, ties, step):
    """Give (distance, point) of the diffusion point farthest from its nearest tie.

    Distances are in dbu. Without a tie the distance is infinite."""
    worst = (-1.0, None)
    for polygon in diffusions:
        for point in sample_points(polygon, step):
            distance = nearest(point, ties) if ties else math.inf
            if distance > worst[0]:
                worst = (distance, point)
    return worst


def strips(core, nwell):
    """Give the NWell strips and the substrate strips inside the core box."""
    core_region = kdb.Region(core)
    wells = (nwell & core_region)
    substrate = core_region - nwell
    return list(wells.each_merged()), list(substrate.each_merged())


def measure(layout, top, core, layers):
    """Give rows (kind, strip box, worst um, x um, y um, ties) of every strip."""
    dbu = layout.dbu
    activ = region(layout, top, layers["Activ.drawing"])
    gatpoly = region(layout, top, layers["GatPoly.drawing"])
    cont = region(layout, top, layers["Cont.drawing"])
    metal1 = region(layout, top, layers["Metal1.drawing"])
    psd = region(layout, top, layers["pSD.drawing"])
    nwell = region(layout, top, layers["NWell.drawing"])
    if activ.is_empty() or nwell.is_empty() or cont.is_empty() or metal1.is_empty():
        raise LayoutError("the layout lacks Activ, NWell, Cont or Metal1")

    # find the rails by their labels
    points = labels(layout, top, [layers["Metal1.pin"], layers["Metal1.text"]], ["VDD", "VSS"])
    for name in ("VDD", "VSS"):
        if not points[name]:
            raise LayoutError(f"no {name} label on Metal1")
    rails = {name: rail_metal(metal1, points[name]) for name in ("VDD", "VSS")}
    if not (rails["VDD"] & rails["VSS"]).is_empty():
        raise LayoutError("one Metal1 shape carries both VDD and VSS")

    # Count a tie only with a contact under its rail's Metal1, because the
    # kit's LU.b takes uncontacted P+ diffusion as a tie.
    ntap = (activ & nwell) - psd
    ptap = (activ & psd) - nwell
    contacted_n = ntap.interacting(cont & rails["VDD"])
    contacted_p = ptap.interacting(cont & rails["VSS"])

    # take device diffusion as all other Activ
    pdiff = (activ & nwell & psd) - gatpoly
    ndiff = activ - nwell - psd - gatpoly

    core_box = kdb.Box(round(core[0] / dbu), round(core[1] / dbu), round(core[2] / dbu), round(core[3] / dbu))
    well_strips, substrate_strips = strips(core_box, nwell)
    step = max(1, round(SAMPLE_STEP / dbu))
    rows = []
    for kind, pieces, ties, diffusion in (("nwell", well_strips, contacted_n, pdiff),
                                          ("substrate", substrate_strips, contacted_p, ndiff)):
        for piece in pieces:
            piece_region = kdb.Region(piece)
            inside = [polygon for polygon in (diffusion & piece_region).each_merged()]
            if not inside:
                continue
            tie_boxes = [polygon.bbox() for polygon in (ties & piece_region).each_merged()]
            distance, point = worst_distance(inside, tie_boxes, step)
            box = piece.bbox()
            rows.append((kind, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                         distance * dbu, point.x * dbu, point.y * dbu, len(tie_boxes)))
    if not rows:
        raise LayoutError("no device diffusion lies in the core")
    return rows


def main():
    parser = argparse.ArgumentParser(description="largest distance from device diffusion to a contacted tie")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--core", required=True, nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()

    try:
        layers = {name: kit_layers.layer(name) for name in LAYER_NAMES}
    except kit_layers.KitError as error:
        print(f"readiness_layout: {error}")
        return 1

    layout = kdb.Layout()
    try:
        layout.read(args.gds)
    except Exception as error:
        print(f"readiness_layout: cannot read {args.gds}: {str(error).splitlines()[0]}")
        return 1
    top = layout.cell(args.top)
    if top is None:
        print(f"readiness_layout: {args.gds} has no cell {args.top}")
        return 1
    try:
        rows = measure(layout, top, args.core, layers)
    except LayoutError as error:
        print(f"readiness_layout: {error}")
        return 1

    # one line a strip for the report to read
    for kind, box, distance, x, y, ties in rows:
        shown = "inf" if math.isinf(distance) else f"{distance:.2f}"
        print(f"strip {kind} {box[0]:.2f} {box[1]:.2f} {box[2]:.2f} {box[3]:.2f} worst {shown} at {x:.2f} {y:.2f} ties {ties}")
    print(f"readiness_layout: {len(rows)} strips measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
