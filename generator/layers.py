# ----------------------------------------------------------------------------
# layers.py
# SG13G2 layer numbers drawn by the generator
# ----------------------------------------------------------------------------

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple


class Layer(NamedTuple):
    name:     str
    layer:    int
    datatype: int


# ----------------------------------------------------------------------------
# Layer table
# ----------------------------------------------------------------------------

# Names are spelt as in the kit's KLayout layer properties file.

ACTIV        = Layer("Activ.drawing",          1,  0)
GATPOLY      = Layer("GatPoly.drawing",        5,  0)
CONT         = Layer("Cont.drawing",           6,  0)
NSD          = Layer("nSD.drawing",            7,  0)
METAL1       = Layer("Metal1.drawing",         8,  0)
METAL1_PIN   = Layer("Metal1.pin",             8,  2)
METAL1_TEXT  = Layer("Metal1.text",            8, 25)
METAL2       = Layer("Metal2.drawing",        10,  0)
METAL2_PIN   = Layer("Metal2.pin",            10,  2)
METAL2_TEXT  = Layer("Metal2.text",           10, 25)
PSD          = Layer("pSD.drawing",           14,  0)
VIA1         = Layer("Via1.drawing",          19,  0)
NWELL        = Layer("NWell.drawing",         31,  0)
PRBOUNDARY   = Layer("prBoundary.boundary",  189,  4)

LAYERS = {
    layer.name: layer
    for layer in (
        ACTIV, GATPOLY, CONT, NSD, METAL1, METAL1_PIN, METAL1_TEXT,
        METAL2, METAL2_PIN, METAL2_TEXT, PSD, VIA1, NWELL, PRBOUNDARY,
    )
}


# ----------------------------------------------------------------------------
# Kit layer properties
# ----------------------------------------------------------------------------

class KitLayersError(Exception):
    pass


def properties_path(kit="ihp-sg13g2"):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_properties(path):
    """Map each layer name of a .lyp file to its (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise KitLayersError(f"{path}: no layer properties file")

    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitLayersError(f"{path}: {error}") from None
    if root.tag != "layer-properties":
        raise KitLayersError(f"{path}: root element is {root.tag}, not layer-properties")

    table = {}
    for entry in root.iter("properties"):
        name   = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if not name and not source:
            continue

        # Sources may carry a cell view suffix such as 8/0@1
        numbers = source.split("@")[0].split("/")
        if not name or len(numbers) != 2 or not all(n.isdigit() for n in numbers):
            raise KitLayersError(f"{path}: unreadable entry name={name!r} source={source!r}")
        if name in table:
            raise KitLayersError(f"{path}: layer {name} listed twice")
        table[name] = (int(numbers[0]), int(numbers[1]))

    if not table:
        raise KitLayersError(f"{path}: no layers")
    return table


def kit_layers(kit="ihp-sg13g2"):
    return read_properties(properties_path(kit))
