# ----------------------------------------------------------------------------
# test_width_steps.py
# Diffusion of devices of unequal width on one strip
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from generator import layers
from generator.layout import LayoutError, draw, place
from generator.notation import parse
from generator.rules import PMOS_TOP, rule

CASES = Path(__file__).resolve().parent / "cases" / "steps"


def test_wider_device_keeps_its_width_past_its_gate():
    cell = parse(CASES / "contacted_step.mtx")
    placement = place(cell)
    p1 = next(device for device in placement.devices if device.name == "p1")
    gate_x = placement.columns[p1.column]
    wide_bottom = PMOS_TOP - 840

    # Activ at p1's full width, from its gate towards Y and the narrow p2
    strip = placement.active & db.Region(db.Box(gate_x, wide_bottom, gate_x + 1000, wide_bottom + 10))
    reach = strip.bbox().right - gate_x

    assert reach == rule("Gat.a") // 2 + rule("Act.c")


def test_narrow_gate_keeps_its_space_to_the_step():
    cell = parse(CASES / "contacted_step.mtx")
    placement = place(cell)
    p1, p2 = sorted((d for d in placement.devices if d.name in ("p1", "p2")), key=lambda d: d.name)
    step = placement.columns[p1.column] + rule("Gat.a") // 2 + rule("Act.c")
    narrow_gate_edge = placement.columns[p2.column] - rule("Gat.a") // 2

    assert narrow_gate_edge - step >= rule("Gat.d")


def test_series_step_is_refused():
    with pytest.raises(LayoutError, match="n1 and n2 share an uncontacted node at different widths"):
        draw(parse(CASES / "series_step.mtx"), 40, report=lambda line: None)
