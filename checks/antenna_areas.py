#!/usr/bin/env python3
# rowbase antenna-area check

import argparse
import os
import re
import sys
from fractions import Fraction

import klayout.db as db

# Import the kit's layer reader from tech/ without writing bytecode there.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tech"))
sys.dont_write_bytecode = True
import kit_layers  # noqa: E402

# kit layers by their names in the kit's layer table
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "pin": "Metal1.pin",
    "label": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "via2": "Via2.drawing",
}

# The LEF prints six decimals (0.000001 um2), and every area on the 0.005 um
# grid is a whole number of 0.000025 um2. Magic prints each figure from a
# single-precision number, which can move the sixth decimal of a figure of a
# few um2, so 0.00001 um2 takes up that rounding and still catches one grid
# square.
TOLERANCE = Fraction("0.00001")
KEYWORDS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def arguments(argv):
    parser = Parser(prog="antenna_areas.py", add_help=False)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--gds-dir", required=True)
    parser.add_argument("--cells", default="")
    return parser.parse_args(argv)


def plural(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report(message):
    print(f"antenna_areas: {message}", flush=True)


def first_line(error):
    text = str(error).strip().splitlines()
    return re.sub(r" in Layout\.read$", "", text[0]) if text else "unknown error"


# layer numbers of the kit
def kit_numbers():
    try:
        return {key: kit_layers.layer(name) for key, name in LAYER_NAMES.items()}
    except kit_layers.KitError as error:
        raise CheckError(str(error))


# a LEF area as an exact fraction of um2
def lef_area(text, where):
    if not re.fullmatch(r"\d+(\.\d*)?|\.\d+", text):
        raise CheckError(f"{where} is not an area: {text}")
    return Fraction(text)


# MACRO, PIN and antenna lines of the LEF, by cell and pin
def read_lef(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read LEF {path}: {error.strerror if isinstance(error, OSError) else error}")

    macros = {}
    macro = pin = None
    block = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        if ended:
            raise CheckError(f"{where}: text after END LIBRARY")
        keyword = words[0]

        # blocks that the check skips
        if block is not None:
            if keyword == "END" and words[1:] == block[1:]:
                block = None
            continue
        if keyword == "END" and words[1:] == ["LIBRARY"] and macro is None:
            ended = True
            continue
        if keyword in ("SITE", "LAYER", "VIA", "VIARULE", "UNITS", "PROPERTYDEFINITIONS") and macro is None:
            block = ["END"] + words[1:2]
            continue

        if macro is None:
            if keyword == "MACRO":
                if len(words) != 2:
                    raise CheckError(f"{where}: garbled MACRO line")
                macro = words[1]
                if macro in macros:
                    raise CheckError(f"{where}: MACRO {macro} is given twice")
                macros[macro] = {}
            continue

        if pin is None:
            if keyword == "PIN":
                if len(words) != 2:
                    raise CheckError(f"{where}: garbled PIN line")
                pin = words[1]
                if pin in macros[macro]:
                    raise CheckError(f"{where}: PIN {pin} of {macro} is given twice")
                macros[macro][pin] = {"direction": None, "use": "SIGNAL"}
            elif keyword == "OBS":
                block = ["END"]
            elif keyword == "MACRO":
                raise CheckError(f"{where}: MACRO {words[1:2]} inside MACRO {macro}")
            elif keyword == "END" and words[1:] == [macro]:
                macro = None
            continue

        # one pin's lines
        entry = macros[macro][pin]
        if keyword == "END" and words[1:] == [pin]:
            pin = None
        elif keyword == "PORT":
            block = ["END"]
        elif keyword in ("PIN", "MACRO"):
            raise CheckError(f"{where}: {keyword} inside PIN {pin} of {macro}")
        elif keyword in ("DIRECTION", "USE"):
            if len(words) < 3 or words[-1] != ";":
                raise CheckError(f"{where}: garbled {keyword} line")
            entry[keyword.lower()] = words[1]
        elif keyword in KEYWORDS:
            if len(words) not in (3, 5) or words[-1] != ";" or (len(words) == 5 and words[2] != "LAYER"):
                raise CheckError(f"{where}: garbled {keyword} line")
            if keyword in entry:
                raise CheckError(f"{where}: {macro} {pin} gives {keyword} twice")
            entry[keyword] = (words[1], lef_area(words[1], f"{where}: {keyword}"))

    if block is not None or pin is not None or macro is not None:
        open_part = f"PIN {pin} of {macro}" if pin else f"MACRO {macro}" if macro else " ".join(block[1:]) or "a block"
        raise CheckError(f"LEF {path} ends inside {open_part}")
    if not ended:
        raise CheckError(f"LEF {path} has no END LIBRARY")
    if not macros:
        raise CheckError(f"LEF {path} has no MACRO")
    return macros


def signal_pins(pins):
    return sorted(name for name, entry in pins.items() if entry["use"] not in ("POWER", "GROUND"))


# one cell's shapes as merged regions, with its label points
def read_gds(path, cell_name, layers):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {first_line(error)}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"GDS {path} has no cell {cell_name}")
    dbu = Fraction(str(round(layout.dbu, 9)))

    regions = {}
    for key, (number, purpose) in layers.items():
        index = layout.find_layer(number, purpose)
        if key == "label":
            labels = []
            if index is not None:
                for shape in cell.begin_shapes_rec(index).each():
                    if shape.shape().is_text():
                        text = shape.shape().text.transformed(shape.trans())
                        labels.append((text.string, text.x, text.y))
            regions[key] = labels
            continue
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[key] = region.merged()

    if not regions["via2"].is_empty():
        raise CheckError(f"{cell_name} has Via2, and the check follows Metal1 and Metal2 only")

    # Keep the labels on Metal1 pin shapes. Magic writes every label to the
    # text layer, but pin shapes only under its ports.
    ports = []
    for name, x, y in regions["label"]:
        if regions["pin"].interacting(db.Region(label_box(x, y))).count() > 0:
            ports.append((name, x, y))
    regions["label"] = ports
    return regions, dbu


# a label point grown by one unit each way, as Magic grows it
def label_box(x, y):
    return db.Box(x - 1, y - 1, x + 1, y + 1)


# Follow one net from the Metal1 under a label: Metal1 and Metal2 through
# Via1, Metal1 through Cont to GatPoly and to Activ outside GatPoly.
def net_from(regions, seed):
    diffusion = regions["activ"] - regions["gatpoly"]
    net = {"metal1": seed, "metal2": db.Region(), "gatpoly": db.Region(), "diffusion": db.Region()}
    while True:
        sizes = {key: region.count() for key, region in net.items()}
        contacts = regions["cont"].overlapping(net["metal1"])
        contacts += regions["cont"].overlapping(net["gatpoly"]) + regions["cont"].overlapping(net["diffusion"])
        vias = regions["via1"].overlapping(net["metal1"]) + regions["via1"].overlapping(net["metal2"])
        net["metal1"] = regions["metal1"].overlapping(contacts) + regions["metal1"].overlapping(vias) + net["metal1"]
        net["metal2"] = regions["metal2"].overlapping(vias)
        net["gatpoly"] = regions["gatpoly"].overlapping(contacts)
        net["diffusion"] = diffusion.overlapping(contacts)
        for key in net:
            net[key] = net[key].merged()
        if {key: region.count() for key, region in net.items()} == sizes:
            return net


# Gate and diffusion area of every labelled pin, in um2. Diffusion is Activ
# less GatPoly, so a gate splits an Activ shape and only the pieces that a
# Cont of the net lands on count. Magic's lef write counts the same way,
# because its net stops at a transistor's channel, and an uncontacted node
# between two series gates belongs to no pin.
def measure(regions, dbu, pins):
    labels = {}
    for name, x, y in regions["label"]:
        labels.setdefault(name, []).append(label_box(x, y))
    gates = regions["activ"] & regions["gatpoly"]

    areas = {}
    for pin in pins:
        if pin not in labels:
            areas[pin] = None
            continue
        seed = regions["metal1"].interacting(db.Region(labels[pin]))
        if seed.is_empty():
            raise CheckError(f"label {pin} is not on Metal1")
        net = net_from(regions, seed)
        gate = (gates & net["gatpoly"]).area()
        diffusion = net["diffusion"].area()
        areas[pin] = {"ANTENNAGATEAREA": Fraction(gate) * dbu * dbu,
                      "ANTENNADIFFAREA": Fraction(diffusion) * dbu * dbu}
    return areas, sorted(labels)


def area_text(value):
    return f"{float(value):.6f}"


# rows of {cell pin keyword lef measured verdict} and the failures behind them
def judge(cell, pins, lef_pins, areas):
    rows = []
    failures = []
    for pin in pins:
        entry = lef_pins[pin]
        measured = areas.get(pin)
        if measured is None:
            rows += unmeasured_rows(cell, pin, entry, "none")
            failures.append(f"{cell} {pin} has no pin label on Metal1 in the GDS")
            continue
        keywords = [keyword for keyword in KEYWORDS if keyword in entry or measured[keyword] > 0]
        if not keywords:
            rows.append((cell, pin, "-", "none", area_text(0), "FAIL"))
            failures.append(f"{cell} {pin} reaches no gate and no diffusion in the GDS")
            continue
        for keyword in keywords:
            value = measured[keyword]
            if keyword not in entry:
                rows.append((cell, pin, keyword, "none", area_text(value), "FAIL"))
                failures.append(f"{cell} {pin} has no {keyword} in the LEF, {area_text(value)} measured")
                continue
            text, lef = entry[keyword]
            if value == 0:
                rows.append((cell, pin, keyword, text, area_text(value), "FAIL"))
                failures.append(f"{cell} {pin} {keyword} is {text} in the LEF, and the GDS has none")
            elif abs(lef - value) > TOLERANCE:
                rows.append((cell, pin, keyword, text, area_text(value), "FAIL"))
                failures.append(f"{cell} {pin} {keyword} {text} in the LEF, {area_text(value)} measured")
            else:
                rows.append((cell, pin, keyword, text, area_text(value), "pass"))
    return rows, failures


# failing rows of a pin that was not measured, one for each LEF keyword
def unmeasured_rows(cell, pin, entry, measured):
    keywords = [keyword for keyword in KEYWORDS if keyword in entry]
    if not keywords:
        return [(cell, pin, "-", "none", measured, "FAIL")]
    return [(cell, pin, keyword, entry[keyword][0], measured, "FAIL") for keyword in keywords]


def table(rows):
    header = ("cell", "pin", "keyword", "LEF", "measured", "verdict")
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = []
    for row in [header] + rows:
        lines.append("  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def check(args):
    layers = kit_numbers()
    macros = read_lef(args.lef)
    report(f"read {args.lef}, {plural(len(macros), 'cell')}")
    for cell in args.cells.split():
        if cell not in macros:
            raise CheckError(f"{cell} is not in {args.lef}")
    if not os.path.isdir(args.gds_dir):
        raise CheckError(f"GDS folder {args.gds_dir} does not exist")

    # measure each cell
    rows = []
    failures = []
    failed_pins = set()
    total = 0
    for cell in sorted(macros):
        pins = signal_pins(macros[cell])
        total += len(pins)
        path = os.path.join(args.gds_dir, f"{cell}.gds")
        try:
            regions, dbu = read_gds(path, cell, layers)
            areas, labels = measure(regions, dbu, pins)
        except CheckError as error:
            failures.append(f"{cell}: {error}")
            for pin in pins:
                rows += unmeasured_rows(cell, pin, macros[cell][pin], "unread")
                failed_pins.add((cell, pin))
            continue
        report(f"{cell}: {plural(len(pins), 'signal pin')} measured in {path}")
        cell_rows, cell_failures = judge(cell, pins, macros[cell], areas)

        # pin labels that the LEF does not have
        for label in labels:
            if label not in macros[cell]:
                total += 1
                cell_rows.append((cell, label, "-", "none", "-", "FAIL"))
                cell_failures.append(f"{cell} {label} is a pin label in the GDS and no pin in the LEF")

        rows += cell_rows
        failures += cell_failures
        failed_pins |= {(row[0], row[1]) for row in cell_rows if row[5] == "FAIL"}

    if total == 0:
        raise CheckError(f"{args.lef} has no signal pin to check")
    if rows:
        print(table(rows), flush=True)
    for line in failures:
        report(f"FAIL {line}")
    if failures:
        report(f"FAIL {len(failed_pins)} of {plural(total, 'signal pin')} in {plural(len(macros), 'cell')}")
        return 1
    report(f"PASS {plural(total, 'signal pin')} in {plural(len(macros), 'cell')}, "
           f"each LEF area within {float(TOLERANCE):.5f} um2 of the GDS")
    return 0


def main(argv):
    try:
        return check(arguments(argv))
    except (CheckError, RuntimeError, OSError) as error:
        report(f"FAIL {first_line(error)}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
