# ----------------------------------------------------------------------------
# lef.py
# LEF abstract of a generated cell
# ----------------------------------------------------------------------------

from generator.layout import SUPPLY_NETS


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect(shape):
    return f"        RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;"


def write_lef(drawing, matrix_cell, path):
    name = matrix_cell.name
    diffusion_nets = {site for site in matrix_cell.sites("p") + matrix_cell.sites("n")}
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
        f"  SIZE {um(drawing.width)} BY 3.78 ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    for net in sorted(drawing.pins, key=lambda net: (net in SUPPLY_NETS, net)):
        lines.append(f"  PIN {net}")
        if net in SUPPLY_NETS:
            lines += ["    DIRECTION INOUT ;",
                      f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            direction = "OUTPUT" if net in diffusion_nets else "INPUT"
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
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
