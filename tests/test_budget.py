# ----------------------------------------------------------------------------
# test_budget.py
# Site budgets against widths and area limits
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from generator import definition
from generator.layout import draw, LayoutError
from generator.notation import parse
from generator_command import generator

ROOT   = Path(__file__).resolve().parent.parent
CASE   = ROOT / "tests" / "cases" / "nand2.mtx"
LIMITS  = ROOT / "signoff" / "cells.limits.toml"
PENDING = ROOT / "signoff" / "pending"

# Sites the NAND2 case needs, found by building it
NAND2_SITES = 4

SITE_NM       = 480
BOX_MARGIN_NM = 480        # NWell overhang on both sides
BOX_HEIGHT_NM = 4390       # rail bottom to NWell top


def box_area_nm2(sites):
    return (sites * SITE_NM + BOX_MARGIN_NM) * BOX_HEIGHT_NM


# ----------------------------------------------------------------------------
# Generator against a budget
# ----------------------------------------------------------------------------

def test_case_fits_its_exact_budget():
    drawing = draw(parse(CASE), NAND2_SITES)

    assert drawing.width == NAND2_SITES * SITE_NM


def test_case_one_site_over_budget_fails():
    with pytest.raises(LayoutError, match=f"over its budget of {NAND2_SITES - 1} sites"):
        draw(parse(CASE), NAND2_SITES - 1)


def test_command_line_budget(tmp_path):
    fits = generator("build", str(CASE), "--gds", str(tmp_path / "fits.gds"), "--budget", str(NAND2_SITES))
    over = generator("build", str(CASE), "--gds", str(tmp_path / "over.gds"), "--budget", str(NAND2_SITES - 1))

    assert fits.returncode == 0, fits.stderr
    assert f"{NAND2_SITES} sites" in fits.stdout
    assert over.returncode != 0
    assert f"over its budget of {NAND2_SITES - 1} sites" in over.stderr
    assert not (tmp_path / "over.gds").exists()


def test_command_line_zero_budget_fails(tmp_path):
    result = generator("build", str(CASE), "--gds", str(tmp_path / "zero.gds"), "--budget", "0")

    assert result.returncode != 0


# The area limits assume this box, so measure it once on a drawn cell.
def test_bounding_box_matches_area_rule(tmp_path):
    gds = tmp_path / "nand2.gds"
    assert generator("build", str(CASE), "--gds", str(gds), "--budget", str(NAND2_SITES)).returncode == 0

    layout = db.Layout()
    layout.read(str(gds))
    bbox = layout.top_cell().bbox()

    assert (bbox.width(), bbox.height()) == (NAND2_SITES * SITE_NM + BOX_MARGIN_NM, BOX_HEIGHT_NM)
    assert bbox.width() * bbox.height() * layout.dbu ** 2 == pytest.approx(2.40 * 4.39, abs=1e-9)


# ----------------------------------------------------------------------------
# Budgets against the specification's area limits
# ----------------------------------------------------------------------------

def area_limits():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    limits = {}
    for spec in specs:
        cell, _, figure = spec["figure"].partition(".")
        if figure == "area_um2":
            assert spec["unit"] == "um2", spec["name"]
            limits[cell] = spec["max"]
    return limits


@pytest.mark.parametrize("cell", definition.names())
def test_budget_is_largest_width_within_area_limit(cell):
    limits = area_limits()
    assert cell in limits, f"no area limit for {cell}"
    limit_nm2 = round(limits[cell] * 1e6)
    budget = definition.read(cell).budget

    assert box_area_nm2(budget) <= limit_nm2
    assert box_area_nm2(budget + 1) > limit_nm2


# A cell of the specification is either defined or still a scope row
def test_every_area_limit_has_a_cell_or_a_scope_row():
    pending = PENDING.read_text()
    missing = [cell for cell in area_limits()
               if cell not in definition.names() and f"scope:cell:{cell} " not in pending]

    assert not missing


def test_area_rule_at_one_budget():
    # 14 sites: (14 x 0.48 + 0.48) x 4.39 = 7.20 x 4.39 = 31.608 um2
    assert box_area_nm2(14) == 31_608_000
