# ----------------------------------------------------------------------------
# test_notation.py
# Layout-matrix parser on valid and garbled files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from generator.notation import parse, MatrixError
from generator.rules import NMOS_BOTTOM, NMOS_TOP_LIMIT, PMOS_TOP, PMOS_BOTTOM_MIN

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
GARBLE  = CASES / "garble"
LIBRARY = ROOT / "cells"


# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------

# Each file is a small valid matrix with one fault, caught at this position.
GARBLED = [
    # file                              line  column  message
    ("unbalanced_open",                    7,      7,  "unbalanced parenthesis"),
    ("unbalanced_close",                   9,     11,  "unbalanced parenthesis"),
    ("device_twice",                       9,     13,  "'n1' used twice"),
    ("unequal_devices",                    9,      1,  "unequal device counts"),
    ("unequal_gate_rows_p_longer",         9,      8,  "unequal gate rows"),
    ("unequal_gate_rows_n_longer",         9,     15,  "unequal gate rows"),
    ("gap_at_end",                         7,     23,  "'!' at the end of a row"),
    ("gap_twice",                          7,     16,  "next to another '!'"),
    ("names_adjacent",                     7,     14,  "without '!'"),
    ("node_twice",                         7,     14,  "'Y' written twice"),
    ("supply_alias_twice",                 9,      7,  "'GND' written twice"),
    ("device_without_gate",                7,     15,  "'p2' has no gate"),
    ("unknown_character",                  7,     14,  "unknown token '['"),
    ("unknown_word",                       8,     15,  "unknown token 'B+'"),
    ("gap_at_start",                       7,      3,  "'!' at the start of a row"),
    ("gap_after_device",                   7,     12,  "between two node names"),
    ("gap_before_device",                  7,     14,  "between two node names"),
    ("gate_without_device",                8,     20,  "'C' has no device"),
    ("dash_in_single_gate_row",            8,     11,  "single gate row"),
    ("column_without_device",              8,     11,  "column without any device"),
    ("device_at_row_end",                  7,     15,  "'p2' at the end of a row"),
    ("device_at_row_start",                7,      4,  "'p1' at the end of a row"),
    ("dash_in_diffusion_row",              7,     14,  "in a diffusion row"),
    ("gap_in_gate_row",                    8,     11,  "'!' in a gate row"),
    ("number_in_gate_row",                 8,     15,  "unknown token '3'"),
    ("number_as_device",                   7,      8,  "unknown token '1'"),
    ("missing_width",                      9,     13,  "no width for device 'n2'"),
    ("matrix_without_end",                 6,      1,  "without 'end'"),
    ("matrix_two_rows",                    7,      1,  "3 or 4 rows, found 2"),
    ("matrix_five_rows",                   7,      1,  "3 or 4 rows, found 5"),
    ("matrix_empty",                       6,      1,  "3 or 4 rows, found 0"),
    ("no_matrix",                          4,      1,  "no matrix"),
    ("no_cell",                            1,      1,  "no cell"),
    ("cell_not_first",                     2,      1,  "must begin with 'cell NAME'"),
    ("cell_twice",                         3,      1,  "must come once"),
    ("cell_without_name",                  2,      1,  "must come once"),
    ("size_without_width",                 4,      1,  "'size NAME WIDTH'"),
    ("pins_without_name",                  5,      1,  "'pins NAME ...'"),
    ("wire_without_track",                11,      1,  "'wire NET track N'"),
    ("unknown_statement",                  4,      1,  "unknown token 'sizes'"),
    ("not_utf8",                           2,      9,  "UTF-8"),
    ("gate_driven_by_nothing",            12,     15,  "gate 'B' is driven by nothing"),
    ("pin_without_net",                    9,     12,  "pin 'Z' names no net"),
    ("wire_without_net",                  15,      6,  "wire 'W' names no net"),
    ("width_zero",                         7,      8,  "width 0.0 of size p is not positive"),
    ("width_negative",                     9,      9,  "width -0.60 of size n1 is not positive"),
    ("nmos_too_wide",                      8,      8,  "'n1' is 0.961 um wide (size n), the row allows 0.96 um"),
    ("pmos_too_wide",                      9,      9,  "'p2' is 1.241 um wide (size p2), the row allows 1.24 um"),
]


@pytest.mark.parametrize("name, line, column, message", GARBLED)
def test_garbled_file_raises(name, line, column, message):
    path = GARBLE / f"{name}.mtx"

    with pytest.raises(MatrixError) as caught:
        parse(path)

    error = caught.value
    assert (error.line, error.column) == (line, column), error.message
    assert message in error.message
    assert error.path == str(path)


def test_every_garbled_file_is_listed():
    listed = {case.values[0] if hasattr(case, "values") else case[0] for case in GARBLED}
    present = {path.stem for path in GARBLE.glob("*.mtx")}

    assert present == listed


def test_error_text_names_file_line_and_column():
    path = GARBLE / "gap_twice.mtx"

    with pytest.raises(MatrixError) as caught:
        parse(path)

    assert str(caught.value) == f"{path}:7:16: '!' next to another '!'"


def test_missing_file_raises():
    with pytest.raises(OSError):
        parse(CASES / "no_such_file.mtx")


# ----------------------------------------------------------------------------
# Widths and nets
# ----------------------------------------------------------------------------

NAND2 = """\
cell nand2
size p  {p}
size n  {n}
{extra}
pins A B Y
matrix
  VDD (p1) Y (p2) VDD
       A      B
  VSS (n1) (n2) Y
end
"""

# Widest device of each row, nm
WIDEST = {"n": NMOS_TOP_LIMIT - NMOS_BOTTOM, "p": PMOS_TOP - PMOS_BOTTOM_MIN}


def nand2(p="0.84", n="0.60", extra=""):
    return parse("nand2.mtx", NAND2.format(p=p, n=n, extra=extra))


@pytest.mark.parametrize("kind", ["p", "n"])
def test_widest_device_fits_its_row(kind):
    widths = {"p": "0.84", "n": "0.60", kind: f"{WIDEST[kind] / 1000:g}"}

    cell = nand2(**widths)

    assert {device.width for device in cell.devices if device.kind == kind} == {WIDEST[kind] / 1000}


@pytest.mark.parametrize("kind", ["p", "n"])
def test_one_nm_past_the_row_is_refused(kind):
    widths = {"p": "0.84", "n": "0.60", kind: f"{(WIDEST[kind] + 1) / 1000:g}"}

    with pytest.raises(MatrixError) as caught:
        nand2(**widths)

    assert (caught.value.line, caught.value.column) == ({"p": 2, "n": 3}[kind], 9)
    assert "the row allows" in caught.value.message


def test_unused_default_may_be_too_wide():
    cell = nand2(n="5.0", extra="size n1 0.60\nsize n2 0.60")

    assert {device.width for device in cell.devices if device.kind == "n"} == {0.60}


def test_unused_zero_width_is_refused():
    with pytest.raises(MatrixError) as caught:
        nand2(extra="size n9 0")

    assert (caught.value.line, caught.value.column) == (4, 9)
    assert "width 0 of size n9 is not positive" in caught.value.message


def test_hints_and_pins_may_stand_anywhere_in_the_file():
    text = NAND2.format(p="0.84", n="0.60", extra="wire Y track 4").replace("pins A B Y\n", "") + "pins A B Y\n"

    cell = parse("nand2.mtx", text)

    assert cell.pins == ["A", "B", "Y"]
    assert cell.wires["Y"][0].track == 4


def test_gate_may_be_a_supply():
    cell = parse("tie.mtx", "cell tie\nsize p 0.84\nsize n 0.60\npins Y\nmatrix\n"
                            "  VDD (p1) Y\n    GND\n  VSS (n1) Y\nend\n")

    assert {device.gate for device in cell.devices} == {"VSS"}


# ----------------------------------------------------------------------------
# Valid cases
# ----------------------------------------------------------------------------

def terminals(cell):
    return {device.name: (device.left, device.gate, device.right) for device in cell.devices}


def test_inverter():
    cell = parse(CASES / "inverter.mtx")

    assert cell.name == "inverter"
    assert cell.pins == ["A", "Y"]
    assert terminals(cell) == {"p1": ("Y", "A", "VDD"), "n1": ("Y", "A", "VSS")}
    assert cell.sites("p") == ["Y", "VDD"]
    assert cell.sites("n") == ["Y", "VSS"]
    assert [(device.width, device.column) for device in cell.devices] == [(0.84, 0), (0.60, 0)]


def test_nand2_shares_output_and_names_series_node():
    cell = parse(CASES / "nand2.mtx")
    devices = {device.name: device for device in cell.devices}

    assert len(cell.devices) == 4
    assert devices["p1"].right == devices["p2"].left == "Y"
    assert devices["n1"].right == devices["n2"].left
    assert devices["n1"].right not in {"VDD", "VSS", "A", "B", "Y"}
    assert (devices["n1"].left, devices["n2"].right) == ("VSS", "Y")
    assert cell.matrices[0].pgates == cell.matrices[0].ngates == ["A", "B"]
    assert cell.sites("p") == ["VDD", "Y", "VDD"]
    assert cell.sites("n") == ["VSS", "Y"]


def test_gap_keeps_both_nodes():
    cell = parse(CASES / "nor2_gap.mtx")

    assert terminals(cell)["n1"] == ("Y", "A", "VSS")
    assert terminals(cell)["n2"] == ("Y", "B", "VSS")
    assert [what for what, _ in cell.matrices[0].nrow.elements] == [
        "node", "device", "node", "gap", "node", "device", "node"]
    assert cell.sites("n") == ["Y", "VSS", "Y", "VSS"]


def test_two_gate_rows_aliases_and_device_width():
    cell = parse(CASES / "split_gates.mtx")
    devices = {device.name: device for device in cell.devices}
    matrix = cell.matrices[0]

    assert matrix.columns == 4
    assert matrix.pgates == ["A_N", "B", "-", "C"]
    assert matrix.ngates == ["A_N", "-", "B", "C"]
    assert {name: device.column for name, device in devices.items()} == {
        "p1": 0, "p2": 1, "p3": 3, "n1": 0, "n2": 2, "n3": 3}
    assert {name: device.gate for name, device in devices.items()} == {
        "p1": "A_N", "p2": "B", "p3": "C", "n1": "A_N", "n2": "B", "n3": "C"}
    assert (devices["p1"].left, devices["n1"].left, devices["n3"].right) == ("VDD", "VSS", "VSS")
    assert devices["p2"].right == devices["p3"].left
    assert {name: device.width for name, device in devices.items()} == {
        "p1": 0.84, "p2": 0.84, "p3": 0.84, "n1": 0.60, "n2": 0.42, "n3": 0.60}
    assert cell.sites("p") == ["VDD", "X", "Y", "Z"]
    assert cell.sites("n") == ["VSS", "X", "Y", "Z", "VSS"]


def test_second_matrix_continues_columns():
    cell = parse(CASES / "two_matrices.mtx")

    assert [matrix.columns for matrix in cell.matrices] == [1, 2]
    assert {device.name: device.column for device in cell.devices} == {
        "p1": 0, "n1": 0, "p2": 1, "n2": 1, "p3": 2, "n3": 2}
    assert terminals(cell)["p2"] == ("VDD", "Y", "Z")
    assert cell.sites("p") == ["Y", "VDD", "VDD", "Z", "VDD"]


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

# Widths and device lists may change while a cell is tuned, so these tests
# hold for any sizing.
@pytest.mark.parametrize("path", sorted(LIBRARY.glob("*/*.mtx")), ids=lambda path: path.stem)
def test_library_cell_parses(path):
    cell = parse(path)

    assert cell.name == path.stem == path.parent.name
    assert cell.devices
    for device in cell.devices:
        assert device.name[0] == device.kind
        assert device.gate and device.left and device.right
        assert device.width > 0
    assert set(cell.pins) <= cell.nets()
    assert "VSS" not in cell.sites("p")
    assert "VDD" not in cell.sites("n")
