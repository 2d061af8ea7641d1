# ----------------------------------------------------------------------------
# count.py
# Contact sites, poly contacts and devices in drawn geometry
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from generator import layers
from generator.rules import WELL_BOTTOM, TIE_HALF, ROW_HEIGHT


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.layer, layer.datatype)))


def count_layout(layout, cell):
    """Sites are groups of cuts in one Activ piece under one Metal1 strap column."""
    rows = db.Region(db.Box(-10**6, TIE_HALF, 10**6, ROW_HEIGHT - TIE_HALF))
    active = region(layout, cell, layers.ACTIV) & rows
    poly = region(layout, cell, layers.GATPOLY)
    cuts = region(layout, cell, layers.CONT) & rows

    sites = {"p": set(), "n": set()}
    for index, piece in enumerate(active.each()):
        for cut in cuts.interacting(db.Region(piece)).each():
            centre = cut.bbox().center()
            row = "p" if centre.y > WELL_BOTTOM else "n"
            sites[row].add((index, centre.x))

    poly_cuts = cuts.interacting(poly).not_interacting(active)
    devices = (poly & active).count()
    return {"p_sites": len(sites["p"]), "n_sites": len(sites["n"]),
            "poly_contacts": poly_cuts.count(), "devices": devices}


def count_file(path):
    path = Path(path)
    if path.suffix == ".mtx":
        from generator.notation import parse
        from generator.layout import draw
        drawing = draw(parse(path), report=lambda text: print(text, file=sys.stderr))
        layout, cell = drawing.layout, drawing.cell
    else:
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.top_cell()
    counts = count_layout(layout, cell)
    return (f"pMOS sites {counts['p_sites']}\nnMOS sites {counts['n_sites']}\n"
            f"poly contacts {counts['poly_contacts']}\ndevices {counts['devices']}")
