# Kit GDS layers by name

import os
import re
import sys
import xml.etree.ElementTree as ElementTree

KIT = "ihp-sg13g2"

# The numbers come from KLayout's layer table of the kit, which names every
# drawn layer by layer and purpose (Activ.drawing, Metal1.pin). The kit's
# sg13g2.map names only the metal and via layers, so it cannot serve the
# checks that read Activ, GatPoly, Cont, pSD or NWell.
LAYER_FILE = os.path.join("libs.tech", "klayout", "tech", "sg13g2.lyp")
SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?")

tables = {}


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise KitError(f"PDK_ROOT is not set to a folder that holds {KIT}")
    return root


def layer_file():
    return os.path.join(pdk_root(), KIT, LAYER_FILE)


# every name of a layer file with the sources given for it, read once a file
def read_table(path):
    if path in tables:
        return tables[path]
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise KitError(f"cannot read the kit's layer file {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise KitError(f"cannot read the kit's layer file {path}: {error}")
    table = {}
    for properties in tree.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        if name:
            table.setdefault(name, set()).add((properties.findtext("source") or "").strip())
    tables[path] = table
    return table


def layer(name):
    """Give (layer, datatype) of a kit layer named as in the kit's table."""
    path = layer_file()
    sources = read_table(path).get(name)
    if sources is None:
        raise KitError(f"the kit's layer file {path} has no layer {name}")
    if len(sources) > 1:
        raise KitError(f"the kit's layer file {path} gives {name} more than one source: {' '.join(sorted(sources))}")
    source = next(iter(sources))
    match = SOURCE.fullmatch(source)
    if match is None:
        raise KitError(f"the kit's layer file {path} gives {name} the source '{source}', not LAYER/DATATYPE")
    return int(match.group(1)), int(match.group(2))


# print the numbers of the names given
def main(names):
    if not names:
        print("kit_layers: usage: kit_layers.py NAME...")
        return 1
    try:
        for name in names:
            number, datatype = layer(name)
            print(f"{name} {number}/{datatype}")
    except KitError as error:
        print(f"kit_layers: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
