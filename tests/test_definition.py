# ----------------------------------------------------------------------------
# test_definition.py
# Cell definitions against schematics, sign-off and garbles
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from characterise.library import LibraryError, read_cells
from generator import definition
from generator.definition import DefinitionError
from generator.layout import LayoutError, draw
from generator.lef import pin_directions
from generator.notation import parse
from generator_command import generator

ROOT    = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
GOOD    = "tspc_dff_1"


def subcircuit_ports(name):
    for line in (ROOT / "cells" / name / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and words[1] == name:
            return tuple(words[2:])
    raise AssertionError(f"no .SUBCKT {name}")


def configuration(name):
    with open(SIGNOFF / name, "rb") as handle:
        return tomllib.load(handle)


# ----------------------------------------------------------------------------
# The library's own definitions
# ----------------------------------------------------------------------------

def test_every_cell_folder_has_a_definition():
    cells = definition.names()

    assert GOOD in cells
    for name in cells:
        assert definition.read(name).name == name


@pytest.mark.parametrize("name", definition.names())
def test_pins_follow_the_schematic(name):
    assert definition.read(name).ports == subcircuit_ports(name)


def walk_misses():
    rows = (SIGNOFF / "pending").read_text().splitlines()
    return {row.split()[0].removeprefix("scope:walk:") for row in rows if row.startswith("scope:walk:")}


def test_signoff_lists_the_defined_cells():
    assert configuration("cells.toml")["library"]["cells"] == definition.names()


# A walked matrix that does not route stands as a scope:walk row instead
def test_walked_layouts_list_every_cell_but_the_listed_misses():
    walked = configuration("walked.toml")["library"]["cells"]

    assert walk_misses() <= set(definition.names())
    assert sorted(set(walked) | walk_misses()) == definition.names()
    assert not set(walked) & walk_misses()


def test_signoff_starts_match_the_definitions():
    starts = {row["name"]: row.get("start", {}) for row in configuration("cells.toml").get("cell", [])}

    for name in definition.names():
        assert starts.get(name, {}) == definition.read(name).start, name


def test_hand_reading_of_the_divider():
    div2 = definition.read("tspc_div2_1")

    assert (div2.clock, div2.data, div2.budget) == ("CLK", (), 14)
    assert div2.ffs[0].next_state == "IQN"
    assert div2.start == {"S": "0"} and div2.initial == {"IQ": 0}


def test_characteriser_reads_the_same_cells():
    cells = read_cells()

    assert sorted(cells) == definition.names()
    assert cells[GOOD].data == ("D",) and not cells[GOOD].divider
    assert cells["tspc_div2_1"].divider


# ----------------------------------------------------------------------------
# Missing and garbled definitions
# ----------------------------------------------------------------------------

def copy_cell(tmp_path, name=GOOD):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(ROOT / "cells" / name / f"{name}.toml", folder / f"{name}.toml")
    return folder / f"{name}.toml"


def test_copy_of_a_good_definition_reads(tmp_path):
    copy_cell(tmp_path)

    assert definition.read(GOOD, tmp_path).ports == ("CLK", "D", "Q", "VDD", "VSS")


def test_missing_definition_names_the_file(tmp_path):
    (tmp_path / "nodef_1").mkdir()

    with pytest.raises(DefinitionError, match=r"nodef_1/nodef_1\.toml: no cell definition"):
        definition.read_all(tmp_path)
    with pytest.raises(LibraryError, match=r"nodef_1/nodef_1\.toml"):
        read_cells(tmp_path)


GARBLES = [
    ("budget   = 14", "budget   = 14\nbudget = 15",            "Cannot overwrite"),
    ("budget   = 14", "budget   = 0",                          "budget 0 is not a positive"),
    ("budget   = 14", 'budget   = "14"',                       "budget '14' is not a positive"),
    ('name     = "tspc_dff_1"', 'name     = "tspc_dff_2"',     "differs from its folder"),
    ('name      = "D"', 'name      = "D"\nsize = 1',           "unknown key size in pin 2"),
    ('direction = "output"', 'direction = "inout"',            "direction 'inout'"),
    ("clock     = true", "clock     = false",                  "exactly one clock pin"),
    ('function  = "IQ"', 'function  = "IQX"',                  "IQX is neither a pin"),
    ('next_state = "D"', 'next_state = "!(D"',                 "unbalanced parentheses"),
    ('next_state = "D"', 'next_state = "D + Q"',               "unexpected '\\+'"),
    ('clocked_on = "CLK"', 'clocked_on = "D"',                 "not the clock pin"),
    ('function  = "IQ"\n', "",                                 "output pin Q has no function"),
    ('inverse    = "IQN"', 'inverse    = "Q"',                 "ff variables must differ"),
]


@pytest.mark.parametrize("old, new, message", GARBLES, ids=[garble[2] for garble in GARBLES])
def test_garbled_definition_fails_with_the_file(tmp_path, old, new, message):
    path = copy_cell(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(DefinitionError, match=message) as caught:
        definition.read(GOOD, tmp_path)
    assert str(caught.value).startswith(str(path))


def test_build_without_definition_or_budget_fails(tmp_path):
    result = generator("build", str(ROOT / "tests" / "cases" / "nand2.mtx"), "--gds", str(tmp_path / "nand2.gds"))

    assert result.returncode != 0
    assert "cells/nand2/nand2.toml: no cell definition" in result.stderr
    assert not (tmp_path / "nand2.gds").exists()


def test_make_refuses_a_cell_folder_without_definition(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "cells" / "nodef_1").mkdir(parents=True)
    result = subprocess.run(["make", "-n", "gds"], cwd=tmp_path, capture_output=True, text=True, timeout=60)

    assert result.returncode != 0
    assert "no cell definition cells/nodef_1/nodef_1.toml" in result.stderr


# ----------------------------------------------------------------------------
# Pin directions in the LEF
# ----------------------------------------------------------------------------

def inverter_definition(pins):
    return definition.Definition(Path("inverter.toml"), "inverter", "Y = !A", 4, pins, (), {}, {})


def test_lef_directions_come_from_the_definition():
    cell = parse(ROOT / "tests" / "cases" / "inverter.mtx")
    drawing = draw(cell, report=lambda line: None)
    pins = (definition.Pin("A", "input"), definition.Pin("Y", "output", function="!A"))

    assert pin_directions(drawing, cell) == {"A": "INPUT", "Y": "OUTPUT"}
    assert pin_directions(drawing, cell, inverter_definition(pins)) == {"A": "INPUT", "Y": "OUTPUT"}
    swapped = (definition.Pin("A", "output", function="Y"), definition.Pin("Y", "input"))
    assert pin_directions(drawing, cell, inverter_definition(swapped)) == {"A": "OUTPUT", "Y": "INPUT"}
    with pytest.raises(LayoutError, match="differ from inverter.toml"):
        pin_directions(drawing, cell, inverter_definition(pins[:1]))
