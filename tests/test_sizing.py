# ----------------------------------------------------------------------------
# test_sizing.py
# Runner of the schematic sizing decks
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from characterise.ngspice import RunError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"

spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" / "run.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_carries_corner_temperature_and_every_schematic():
    corner = sizing.corner_of("slow_1p08V_125C", temp=-40)
    text = sizing.deck_text(CASES / "divider.sp", corner)
    lines = text.splitlines()

    assert lines[0].startswith("divider:")
    assert "mos_ss" in text and ".temp -40" in lines and ".param vdd=1.08" in lines
    for path in sizing.schematics():
        assert f".include {path}" in lines
    assert {path.parent.name for path in sizing.schematics()} >= {"tspc_dff_1", "tspc_div2_1"}


def test_corner_keeps_its_own_temperature():
    assert sizing.corner_of("fast_1p32V_m40C").temp == -40


def test_unknown_corner_fails():
    with pytest.raises(sizing.SizingError, match="unknown corner 'fast'"):
        sizing.corner_of("fast")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_divider_prints_a_quarter():
    found, _ = sizing.run(CASES / "divider.sp", "typ_1p20V_25C")

    assert found == [("quarter", pytest.approx(0.25, rel=1e-6))]


def test_missing_deck_fails():
    with pytest.raises(sizing.SizingError, match="no such deck"):
        sizing.run(CASES / "absent.sp", "typ_1p20V_25C")


def test_deck_without_title_fails():
    with pytest.raises(sizing.SizingError, match="first line must be the deck's title"):
        sizing.run(CASES / "untitled.sp", "typ_1p20V_25C")


def test_deck_without_figure_fails():
    with pytest.raises(sizing.SizingError, match="printed no figure"):
        sizing.run(CASES / "silent.sp", "typ_1p20V_25C")


def test_deck_that_ngspice_refuses_fails():
    with pytest.raises(RunError):
        sizing.run(CASES / "garbled.sp", "typ_1p20V_25C")


def test_command_line_exit_status():
    assert sizing.main([str(CASES / "divider.sp"), "typ_1p20V_25C"]) == 0
    assert sizing.main([str(CASES / "silent.sp"), "typ_1p20V_25C"]) == 1
