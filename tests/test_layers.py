# ----------------------------------------------------------------------------
# test_layers.py
# Layer table against the kit's KLayout layer properties
# ----------------------------------------------------------------------------

import pytest

from generator import layers
from generator.layers import KitLayersError, kit_layers, read_properties


def test_table_matches_kit():
    kit = kit_layers("ihp-sg13g2")

    problems = []
    for layer in layers.LAYERS.values():
        if layer.name not in kit:
            problems.append(f"{layer.name} is not in the kit")
        elif kit[layer.name] != (layer.layer, layer.datatype):
            number = "{}/{}".format(*kit[layer.name])
            problems.append(f"{layer.name} is {layer.layer}/{layer.datatype}, the kit has {number}")

    assert not problems, "; ".join(problems)


def test_unknown_kit_raises():
    with pytest.raises(KitLayersError):
        kit_layers("nokit")


# ----------------------------------------------------------------------------
# Garbled properties files
# ----------------------------------------------------------------------------

ENTRY = "<properties><name>{name}</name><source>{source}</source></properties>"

GARBLED = {
    "truncated":    "<layer-properties>" + ENTRY.format(name="Metal1.drawing", source="8/0")[:40],
    "wrong root":   "<layers>" + ENTRY.format(name="Metal1.drawing", source="8/0") + "</layers>",
    "no layers":    "<layer-properties></layer-properties>",
    "bad source":   "<layer-properties>" + ENTRY.format(name="Metal1.drawing", source="8-0") + "</layer-properties>",
    "no name":      "<layer-properties>" + ENTRY.format(name="", source="8/0") + "</layer-properties>",
    "listed twice": "<layer-properties>" + 2 * ENTRY.format(name="Metal1.drawing", source="8/0") + "</layer-properties>",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_raises(tmp_path, case):
    path = tmp_path / "sg13g2.lyp"
    path.write_text(GARBLED[case])

    with pytest.raises(KitLayersError):
        read_properties(path)


def test_wellformed_file_reads(tmp_path):
    path = tmp_path / "sg13g2.lyp"
    path.write_text("<layer-properties>" + ENTRY.format(name="Metal1.pin", source="8/2") + "</layer-properties>")

    assert read_properties(path) == {"Metal1.pin": (8, 2)}
