# ----------------------------------------------------------------------------
# test_notation.py
# Layout-matrix parser on valid and garbled files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from generator.notation import parse, MatrixError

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
    ("unbalanced_open",                    6,      7,  "unbalanced parenthesis"),
    ("unbalanced_close",                   8,     11,  "unbalanced parenthesis"),
    ("device_twice",                       8,     13,  "'n1' used twice"),
    ("unequal_devices",                    8,      1,  "unequal device counts"),
    ("unequal_gate_rows_p_longer",         8,      8,  "unequal gate rows"),
    ("unequal_gate_rows_n_longer",         8,     15,  "unequal gate rows"),
    ("gap_at_end",                         6,     23,  "'!' at the end of a row"),
    ("gap_twice",                          6,     16,  "next to another '!'"),
    ("names_adjacent",                     6,     14,  "without '!'"),
    ("node_twice",                         6,     14,  "'Y' written twice"),
    ("supply_alias_twice",                 8,      7,  "'GND' written twice"),
    ("device_without_gate",                6,     15,  "'p2' has no gate"),
    ("unknown_character",                  6,     14,  "unknown token '['"),
    ("unknown_word",                       7,     15,  "unknown token 'B+'"),
    ("gap_at_start",                       6,      3,  "'!' at the start of a row"),
    ("gap_after_device",                   6,     12,  "between two node names"),
    ("gap_before_device",                  6,     14,  "between two node names"),
    ("gate_without_device",                7,     20,  "'C' has no device"),
    ("dash_in_single_gate_row",            7,     11,  "single gate row"),
    ("column_without_device",              7,     11,  "column without any device"),
    ("device_at_row_end",                  6,     15,  "'p2' at the end of a row"),
    ("device_at_row_start",                6,      4,  "'p1' at the end of a row"),
    ("dash_in_diffusion_row",              6,     14,  "in a diffusion row"),
    ("gap_in_gate_row",                    7,     11,  "'!' in a gate row"),
    ("number_in_gate_row",                 7,     15,  "unknown token '3'"),
    ("number_as_device",                   6,      8,  "unknown token '1'"),
    ("missing_width",                      8,     13,  "no width for device 'n2'"),
    ("matrix_without_end",                 8,      1,  "without 'end'"),
    ("matrix_two_rows",                    6,      1,  "3 or 4 rows, found 2"),
    ("matrix_five_rows",                   6,      1,  "3 or 4 rows, found 5"),
    ("matrix_empty",                       6,      1,  "3 or 4 rows, found 0"),
    ("no_matrix",                          4,      1,  "no matrix"),
    ("no_cell",                            1,      1,  "no cell"),
    ("cell_not_first",                     2,      1,  "must begin with 'cell NAME'"),
    ("cell_twice",                         3,      1,  "must come once"),
    ("cell_without_name",                  2,      1,  "must come once"),
    ("size_without_width",                 4,      1,  "'size NAME WIDTH'"),
    ("pins_without_name",                  5,      1,  "'pins NAME ...'"),
    ("wire_without_track",                10,      1,  "'wire NET track N'"),
    ("unknown_statement",                  4,      1,  "unknown token 'sizes'"),
    ("not_utf8",                           2,      9,  "UTF-8"),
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

    assert str(caught.value) == f"{path}:6:16: '!' next to another '!'"


def test_missing_file_raises():
    with pytest.raises(OSError):
        parse(CASES / "no_such_file.mtx")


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
