# ----------------------------------------------------------------------------
# lef.py
# LEF abstract of a generated cell
# ----------------------------------------------------------------------------

import klayout.db as db

from generator import layers
from generator.layout import SUPPLY_NETS, LayoutError
from generator.rules import ROW_HEIGHT


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def um2(area):
    """An area in nm2 as the kit's LEF writes it, in um2 to four places."""
    return f"{area / 1e6:.4f}".rstrip("0").rstrip(".")


def rect(shape):
    return f"        RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;"


# ----------------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------------

def drawn(drawing, layer):
    index = drawing.layout.find_layer(layer.layer, layer.datatype)
    region = db.Region() if index is None else db.Region(drawing.cell.begin_shapes_rec(index))
    if region.is_empty():
        raise LayoutError(f"{drawing.cell.name}: no {layer.name} drawn, so no antenna areas")
    return region


def antenna_areas(drawing, net):
    """Gate area and drain diffusion area of one net, in nm2.

    The drain diffusion is each piece of Activ outside GatPoly that holds one
    of the net's diffusion contacts. Counted so, the kit's sg13g2_inv_1 and
    sg13g2_nand2_1 layouts give the Y figures of the kit's LEF.
    """
    active = drawn(drawing, layers.ACTIV)
    poly   = drawn(drawing, layers.GATPOLY)

    gate    = drawing.poly.get(net, db.Region()) & active
    pieces  = (active - poly).merged()
    drains  = pieces.interacting(drawing.contacts.get(net, db.Region()))
    return gate.area(), drains.area()


def antenna_lines(drawing, net, direction):
    gate, diffusion = antenna_areas(drawing, net)
    name = drawing.cell.name
    if direction == "INPUT" and gate == 0:
        raise LayoutError(f"{name}: input pin {net} drives no drawn gate")
    if direction == "OUTPUT" and diffusion == 0:
        raise LayoutError(f"{name}: output pin {net} has no drawn drain diffusion")

    # Same statements and order as the kit's LEF
    lines = []
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {um2(diffusion)} LAYER Metal1 ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;",
                  f"      ANTENNAGATEAREA {um2(gate)} LAYER Metal1 ;"]
    return lines


# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------

def pin_directions(drawing, matrix_cell, definition=None):
    """Directions from the cell's definition, else by diffusion."""
    signals = sorted(net for net in drawing.pins if net not in SUPPLY_NETS)
    if definition is None:
        diffusion_nets = set(matrix_cell.sites("p") + matrix_cell.sites("n"))
        return {net: "OUTPUT" if net in diffusion_nets else "INPUT" for net in signals}
    defined = {pin.name: pin.direction.upper() for pin in definition.pins}
    if sorted(defined) != signals:
        raise LayoutError(f"{matrix_cell.name}: drawn pins {' '.join(signals)} differ from "
                          f"{definition.path}, which lists {' '.join(sorted(defined))}")
    return defined


def write_lef(drawing, matrix_cell, path, definition=None):
    name = matrix_cell.name
    directions = pin_directions(drawing, matrix_cell, definition)
    lines = [
        "# ----------------------------------------------------------------------------",
        f"# {name}.lef",
        "# Abstract written by the decimator-cells generator",
        "# ----------------------------------------------------------------------------",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(drawing.width)} BY {um(ROW_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # Signal pins in the definition's order, which is the schematic's
    order = list(directions)
    for net in sorted(drawing.pins, key=lambda net: (net in SUPPLY_NETS, order.index(net) if net in order else 0, net)):
        lines.append(f"  PIN {net}")
        if net in SUPPLY_NETS:
            lines += ["    DIRECTION INOUT ;",
                      f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            direction = directions[net]
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            lines += antenna_lines(drawing, net, direction)
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect(shape) for shape in drawing.pins[net]]
        lines += ["    END", f"  END {net}"]

    if drawing.inner or drawing.inner2:
        lines += ["  OBS"]
        for layer, shapes in (("Metal1", drawing.inner), ("Metal2", drawing.inner2)):
            if shapes:
                lines += [f"      LAYER {layer} ;"] + [rect(shape) for shape in shapes]
        lines += ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))
