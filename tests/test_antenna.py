# ----------------------------------------------------------------------------
# test_antenna.py
# LEF antenna areas against hand calculations
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from generator import layers
from generator.layout import draw, LayoutError
from generator.lef import write_lef
from generator.notation import parse

ROOT    = Path(__file__).resolve().parent.parent
BUILT   = ROOT / "build" / "lef"
CELLS   = ROOT / "cells"
CASES   = ROOT / "tests" / "cases"
LOADED  = CASES / "antenna" / "loaded_output.mtx"

# Hand calculation in um. A drain at a row end runs from the gate edge over
# Cnt.f, the contact (Cnt.a) and the Activ beyond it (Cnt.c).
LENGTH    = 0.13
END_DRAIN = 0.11 + 0.16 + 0.07

# Areas in um2, from the widths of each matrix
HAND = [
    # cell           pin    statement          area
    ("tspc_dff_1",   "D",   "ANTENNAGATEAREA", (0.84 + 0.60) * LENGTH),
    ("tspc_dff_1",   "CLK", "ANTENNAGATEAREA", (0.84 + 0.84 + 0.60 + 0.30) * LENGTH),
    ("tspc_dff_1",   "Q",   "ANTENNADIFFAREA", (0.84 + 0.60) * END_DRAIN),
    ("tspc_div2_1",  "CLK", "ANTENNAGATEAREA", (0.84 + 0.84 + 0.60 + 0.60) * LENGTH),
    ("tspc_div2_1",  "Q",   "ANTENNADIFFAREA", (0.84 + 0.60) * END_DRAIN),
]

# The LEF gives four places, so half a unit of the last one
PLACES = 0.00005


def pin_statements(path):
    """Statements ahead of PORT in each PIN of a LEF, by keyword."""
    assert path.exists(), f"{path} is missing; run make lef"
    pins = {}
    blocks = re.finditer(r"^  PIN (\S+)\n(.*?)^    PORT$", path.read_text(), re.M | re.S)
    for block in blocks:
        statements = {}
        for line in block.group(2).splitlines():
            words = line.split()
            assert words and words[-1] == ";", f"{path}: unparsed line {line!r}"
            assert words[0] not in statements, f"{path}: {words[0]} twice in PIN {block.group(1)}"
            statements[words[0]] = words[1:-1]
        pins[block.group(1)] = statements
    assert pins, f"{path}: no PIN read"
    return pins


def area(statements, keyword):
    value, layer, name = statements[keyword]
    assert (layer, name) == ("LAYER", "Metal1")
    return float(value)


# ----------------------------------------------------------------------------
# Hand calculation against the matrix
# ----------------------------------------------------------------------------

def gate_widths(cell, net):
    return sorted(device.width for device in cell.devices if device.gate == net)


def test_hand_widths_are_the_matrix_widths():
    dff = parse(CELLS / "tspc_dff_1" / "tspc_dff_1.mtx")
    div2 = parse(CELLS / "tspc_div2_1" / "tspc_div2_1.mtx")

    assert gate_widths(dff, "D") == [0.60, 0.84]
    assert gate_widths(dff, "CLK") == [0.30, 0.60, 0.84, 0.84]
    assert gate_widths(div2, "CLK") == [0.60, 0.60, 0.84, 0.84]
    for cell in (dff, div2):
        for matrix in cell.matrices:
            for row in (matrix.prow, matrix.nrow):
                assert row.elements[-1] == ("node", "Q")


def test_d_pin_of_tspc_dff_1_is_the_hand_figure():
    pins = pin_statements(BUILT / "tspc_dff_1.lef")

    assert area(pins["D"], "ANTENNAGATEAREA") == pytest.approx(0.1872, abs=PLACES)


# ----------------------------------------------------------------------------
# Built abstracts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin, keyword, figure", HAND)
def test_built_figure_is_the_hand_figure(cell, pin, keyword, figure):
    pins = pin_statements(BUILT / f"{cell}.lef")

    assert area(pins[pin], keyword) == pytest.approx(figure, abs=PLACES)


def test_clk_figure_is_not_the_d_figure():
    pins = pin_statements(BUILT / "tspc_dff_1.lef")

    assert area(pins["CLK"], "ANTENNAGATEAREA") - area(pins["D"], "ANTENNAGATEAREA") > 0.1


@pytest.mark.parametrize("cell", ["tspc_dff_1", "tspc_div2_1"])
def test_every_signal_pin_has_its_figure(cell):
    pins = pin_statements(BUILT / f"{cell}.lef")
    signals = {pin: statements for pin, statements in pins.items() if statements["USE"] == ["SIGNAL"]}

    assert set(signals) == set(parse(CELLS / cell / f"{cell}.mtx").pins)
    for pin, statements in signals.items():
        if statements["DIRECTION"] == ["INPUT"]:
            assert statements["ANTENNAMODEL"] == ["OXIDE1"], pin
            assert area(statements, "ANTENNAGATEAREA") > 0, pin
            assert "ANTENNADIFFAREA" not in statements, pin
        else:
            assert statements["DIRECTION"] == ["OUTPUT"], pin
            assert area(statements, "ANTENNADIFFAREA") > 0, pin
            assert "ANTENNAGATEAREA" not in statements, pin
            assert "ANTENNAMODEL" not in statements, pin
    for pin in ("VDD", "VSS"):
        assert not any(keyword.startswith("ANTENNA") for keyword in pins[pin]), pin


# ----------------------------------------------------------------------------
# Drawn cases
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    cell = parse(CASES / "inverter.mtx")
    return cell, draw(cell, report=lambda line: None)


def without_layer(drawing, layer):
    layout = drawing.layout.dup()
    index = layout.find_layer(layer.layer, layer.datatype)
    layout.clear_layer(index)
    return dataclasses.replace(drawing, layout=layout, cell=layout.top_cell())


def test_inverter_figures(inverter, tmp_path):
    cell, drawing = inverter
    write_lef(drawing, cell, tmp_path / "inverter.lef")
    pins = pin_statements(tmp_path / "inverter.lef")

    assert area(pins["A"], "ANTENNAGATEAREA") == pytest.approx((0.84 + 0.60) * LENGTH, abs=PLACES)
    assert area(pins["Y"], "ANTENNADIFFAREA") == pytest.approx((0.84 + 0.60) * END_DRAIN, abs=PLACES)


def test_output_that_drives_a_gate_carries_both(tmp_path):
    cell = parse(LOADED)
    write_lef(draw(cell, report=lambda line: None), cell, tmp_path / "loaded.lef")
    pins = pin_statements(tmp_path / "loaded.lef")
    keywords = [keyword for keyword in pins["Y"] if keyword.startswith("ANTENNA")]

    assert keywords == ["ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAGATEAREA"]
    assert area(pins["Y"], "ANTENNAGATEAREA") == pytest.approx((0.84 + 0.60) * LENGTH, abs=PLACES)
    assert area(pins["Y"], "ANTENNADIFFAREA") == pytest.approx((0.84 + 0.60) * END_DRAIN, abs=PLACES)


def test_input_without_gate_fails(inverter, tmp_path):
    cell, drawing = inverter
    poly = {net: region for net, region in drawing.poly.items() if net != "A"}

    with pytest.raises(LayoutError, match="input pin A drives no drawn gate"):
        write_lef(dataclasses.replace(drawing, poly=poly), cell, tmp_path / "inverter.lef")
    assert not (tmp_path / "inverter.lef").exists()


def test_gate_poly_off_activ_fails(inverter, tmp_path):
    cell, drawing = inverter
    poly = dict(drawing.poly, A=drawing.poly["A"].moved(0, 10000))

    with pytest.raises(LayoutError, match="input pin A drives no drawn gate"):
        write_lef(dataclasses.replace(drawing, poly=poly), cell, tmp_path / "inverter.lef")


def test_output_without_diffusion_contacts_fails(inverter, tmp_path):
    cell, drawing = inverter
    contacts = {net: region for net, region in drawing.contacts.items() if net != "Y"}

    with pytest.raises(LayoutError, match="output pin Y has no drawn drain diffusion"):
        write_lef(dataclasses.replace(drawing, contacts=contacts), cell, tmp_path / "inverter.lef")
    assert not (tmp_path / "inverter.lef").exists()


@pytest.mark.parametrize("layer", [layers.ACTIV, layers.GATPOLY], ids=lambda layer: layer.name)
def test_missing_layer_fails(inverter, tmp_path, layer):
    cell, drawing = inverter

    with pytest.raises(LayoutError, match=f"no {re.escape(layer.name)} drawn"):
        write_lef(without_layer(drawing, layer), cell, tmp_path / "inverter.lef")
    assert not (tmp_path / "inverter.lef").exists()
