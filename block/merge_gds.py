# rowbase GDS merge

import argparse
import os
import re
import sys
import tempfile

import klayout.db as db

# Import the kit's layer reader from tech/ without writing bytecode there.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tech"))
sys.dont_write_bytecode = True
import kit_layers  # noqa: E402

# metals that can carry a block pin, by their names in the kit's layer table
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PURPOSES = ("drawing", "pin", "text")
VIA_PREFIX = "VIA_"


class MergeError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MergeError(message)


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report(message):
    print(f"merge_gds: {message}", flush=True)


def arguments(argv):
    parser = Parser(prog="merge_gds.py", add_help=False)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", dest="lefs", action="append", required=True)
    parser.add_argument("--gds-dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--top")
    return parser.parse_args(argv)


# drawing, pin and text layers of each metal, by metal
def metal_layers():
    try:
        return {metal: {purpose: kit_layers.layer(f"{metal}.{purpose}") for purpose in PURPOSES} for metal in METALS}
    except kit_layers.KitError as error:
        raise MergeError(str(error))


# The DEF reader takes its layers from the kit's LEF/DEF map, which names
# the metals and vias that a DEF can hold.
def kit_map():
    path = os.path.join(kit_layers.pdk_root(), kit_layers.KIT, "libs.tech", "klayout", "tech", "sg13g2.map")
    if not os.path.isfile(path):
        raise MergeError(f"kit layer map {path} does not exist")
    return path


def check_inputs(args):
    if not os.path.isfile(args.def_path):
        raise MergeError(f"DEF {args.def_path} does not exist")
    for lef in args.lefs:
        if not os.path.isfile(lef):
            raise MergeError(f"LEF {lef} does not exist")
    if not os.path.isdir(args.gds_dir):
        raise MergeError(f"GDS folder {args.gds_dir} does not exist")


def output_folder(out):
    folder = os.path.dirname(os.path.abspath(out))
    try:
        os.makedirs(folder, exist_ok=True)
    except OSError as error:
        raise MergeError(f"cannot write to {os.path.dirname(out) or '.'}: {error.strerror}")
    if not os.access(folder, os.W_OK):
        raise MergeError(f"cannot write to {os.path.dirname(out) or '.'}")
    return folder


def read_def(args, map_file):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = map_file
    config.lef_files = [os.path.abspath(lef) for lef in args.lefs]
    config.dbu = 0.001

    # Read only the LEFs given. The kit's lyt sets read-lef-with-def, which also reads every LEF beside the DEF.
    config.read_lef_with_def = False

    # produce what the kit's lyt produces
    config.produce_routing = True
    config.produce_special_routing = True
    config.produce_via_geometry = True
    config.produce_pins = True
    config.produce_labels = True
    config.produce_net_names = True
    config.produce_inst_names = True
    config.produce_cell_outlines = True
    config.via_cellname_prefix = VIA_PREFIX

    # Layers that the map does not name would get made-up GDS numbers on output.
    config.create_other_layers = False

    layout = db.Layout()
    try:
        layout.read(args.def_path, options)
    except RuntimeError as error:
        raise MergeError(f"cannot read DEF {args.def_path}: {first_line(error)}")
    return layout


def first_line(error):
    text = str(error).strip().splitlines()
    return re.sub(r" in Layout\.read$", "", text[0]) if text else "unknown error"


def design_cell(layout, def_path):
    tops = [cell for cell in layout.top_cells() if not cell.name.startswith(VIA_PREFIX)]
    if len(tops) != 1 or not tops[0].name:
        raise MergeError(f"DEF {def_path} names no design")
    return tops[0]


def placed_cells(top, def_path):
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith(VIA_PREFIX):
            continue
        counts[name] = counts.get(name, 0) + instance.cell_inst.size()
    if not counts:
        raise MergeError(f"DEF {def_path} places no cells")
    return counts


def replace_cell(layout, name, gds_dir):
    path = os.path.join(gds_dir, f"{name}.gds")
    if not os.path.isfile(path):
        raise MergeError(f"no GDS for cell {name} ({path} does not exist)")
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        raise MergeError(f"cannot read {path}: {first_line(error)}")
    source_cell = source.cell(name)
    if source_cell is None:
        raise MergeError(f"{path} holds no cell named {name}")

    # copy_tree maps layers by GDS number and scales for a different dbu
    target = layout.cell(name)
    target.clear()
    target.copy_tree(source_cell)
    return path


def drop_orphans(layout, top):
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)


def def_pins(def_path):
    with open(def_path, errors="replace") as handle:
        text = handle.read()

    # Fail on a PINS section that cannot be read, so the pin check is never skipped.
    header = re.search(r"^\s*PINS\s+(\d+)\s*;", text, re.M)
    if header is None:
        raise MergeError(f"DEF {def_path} has no PINS section, so its pins cannot be checked")
    end = re.compile(r"^\s*END\s+PINS\b", re.M).search(text, header.end())
    if end is None:
        raise MergeError(f"DEF {def_path} has no END PINS")

    names = []
    for statement in text[header.end():end.start()].split(";"):
        if not statement.strip():
            continue
        match = re.match(r"\s*-\s+(\S+)", statement)
        if match is None:
            raise MergeError(f"DEF {def_path} has a PINS entry without a pin name: "
                             f"{statement.strip().splitlines()[0]}")
        names.append(match.group(1))
    if not names and int(header.group(1)) == 0:
        raise MergeError(f"DEF {def_path} lists no pins, so no pin label can be checked")
    if len(names) != int(header.group(1)):
        raise MergeError(f"DEF {def_path} gives PINS {header.group(1)} but lists {count(len(names), 'pin')}")
    return names


def layer_text(metal, purpose, metals):
    number, datatype = metals[metal][purpose]
    return f"{metal}.{purpose} ({number}/{datatype})"


def check_pins(layout, top, pins, metals):
    labels = {}
    for metal, layers in metals.items():
        index = layout.find_layer(*layers["text"])
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text_string, []).append((metal, shape.text_pos))

    drawn = {}
    for pin in pins:
        if pin not in labels:
            raise MergeError(f"pin {pin} has no label on a metal text layer")
        for metal, position in labels[pin]:
            pin_layer = layer_text(metal, "pin", metals)
            pin_index = layout.find_layer(*metals[metal]["pin"])
            if pin_index is None:
                raise MergeError(f"pin {pin} on {metal} has no pin shape on {pin_layer}")
            pin_shapes = db.Region(top.shapes(pin_index))
            spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            under = pin_shapes.interacting(spot)
            if under.is_empty():
                raise MergeError(f"label of pin {pin} lies on no pin shape on {pin_layer}")
            if metal not in drawn:
                drawn_index = layout.find_layer(*metals[metal]["drawing"])
                drawn[metal] = db.Region() if drawn_index is None else db.Region(top.begin_shapes_rec(drawn_index))
            if not (under - drawn[metal]).is_empty():
                raise MergeError(f"pin shape of {pin} on {pin_layer} is not covered by "
                                 f"{layer_text(metal, 'drawing', metals)}")


def write(layout, top, out, folder):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(top.cell_index())

    # Write beside the target and rename, so a failed write leaves no partial file.
    handle, scratch = tempfile.mkstemp(prefix=f".{os.path.basename(out)}.", suffix=".gds", dir=folder)
    os.close(handle)
    try:
        layout.write(scratch, options)
        os.replace(scratch, out)
    except (RuntimeError, OSError) as error:
        os.unlink(scratch)
        raise MergeError(f"cannot write {out}: {first_line(error)}")


def merge(args):
    metals = metal_layers()
    map_file = kit_map()
    check_inputs(args)
    folder = output_folder(args.out)

    # read the routed DEF
    layout = read_def(args, map_file)
    top = design_cell(layout, args.def_path)
    counts = placed_cells(top, args.def_path)
    total = sum(counts.values())
    report(f"read {args.def_path} with {count(len(args.lefs), 'LEF')}: design {top.name}, "
           f"{count(total, 'instance')} of {count(len(counts), 'cell')}")

    # put every cell's own layout in place of its abstract
    for name in sorted(counts):
        path = replace_cell(layout, name, args.gds_dir)
        report(f"{name}: {count(counts[name], 'instance')} from {path}")
    drop_orphans(layout, top)

    # check every block pin for a pin shape and a label
    pins = def_pins(args.def_path)
    check_pins(layout, top, pins, metals)
    report(f"{count(len(pins), 'pin')}, each labelled on a metal text layer over a pin shape")

    # rename the top and write
    if args.top and args.top != top.name:
        if layout.cell(args.top) is not None:
            raise MergeError(f"--top {args.top} is already the name of a placed cell")
        top.name = args.top
    write(layout, top, args.out, folder)
    report(f"wrote {args.out} (top {top.name}, {count(total, 'instance')} of {count(len(counts), 'cell')})")


def main(argv):
    out = None
    try:
        args = arguments(argv)
        out = args.out
        merge(args)
    except (MergeError, kit_layers.KitError, RuntimeError, OSError) as error:
        # A failed run also removes an earlier output, so nothing downstream reads a stale merge.
        if out and os.path.isfile(out):
            try:
                os.unlink(out)
            except OSError:
                pass
        print(f"merge_gds: {first_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
