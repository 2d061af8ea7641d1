# ----------------------------------------------------------------------------
# test_liberty_shape.py
# The shape check against written, committed and garbled Liberty
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from liberty_shape import main, problems
from generator import definition
from test_two_groups import library

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "definitions"
FORM  = definition.read("presc23_form", CASES)


def garbled(library, old, new):
    text = library.read_text()
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def test_written_form_has_its_shape(library):
    assert problems(library.read_text(), FORM) == []


@pytest.mark.parametrize("name", ["tspc_dff_1", "tspc_div2_1"])
def test_committed_cells_have_their_shape(name):
    for path in sorted((ROOT / "lib").glob("decimator_*.lib")):
        assert problems(path.read_text(), definition.read(name)) == [], path.name


@pytest.mark.parametrize("old, new, message", [
    ('        when : "Q";\n', "",                             "when and sdf_cond"),
    ("sdf_cond : \"Q == 1'b1\";", "sdf_cond : \"Q\";",       "when and sdf_cond"),
    ("      min_period :", "      max_period :",             "min_period missing"),
    ("ff (IQ1, IQN1)", "ff (IQ9, IQN9)",                     "ff groups"),
    ('next_state : "IQ1";', 'next_state : "IQN1";',          "ff groups"),
    ('function : "IQ2";', 'function : "IQ1";',               "function"),
    ("timing_type : hold_rising;", "timing_type : setup_rising;", "0 hold_rising groups"),
    ("cell_rise (delay_5x5)", "cell_rise (constraint_3x3)",  r"cell_rise \(constraint_3x3\) has rows"),
    ("dont_use : true;", "",                                 "no dont_use"),
    ('when : "!CLK&!MC&!Q";', 'when : "!CLK&!MC&Q";',       "leakage states"),
])
def test_garbled_form_refused(library, old, new, message):
    found = problems(garbled(library, old, new), FORM)
    assert any(re.search(message, line) for line in found), found


def test_short_table_refused(library):
    text = library.read_text()
    start = text.index("rise_constraint (constraint_3x3)", text.index("pin (MC)"))
    row = text.index('"', text.index("values", start))
    end = text.index(",", row)
    found = problems(text[:row + 1] + text[end + 1:], FORM)
    assert any("rise_constraint (constraint_3x3) has rows of [2, 3, 3]" in line for line in found), found


def test_missing_cell_refused(library):
    assert problems(library.read_text(), definition.read("tspc_dff_1")) == ["no cell tspc_dff_1"]


def test_command_fails_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tests" / "liberty_shape.py"), str(tmp_path / "x.lib"),
                          str(CASES), "presc23_form"], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0 and "x.lib" in run.stderr


def test_command_counts_problems(library, capsys):
    assert main([str(library), str(CASES), "presc23_form"]) == 0
    assert capsys.readouterr().out.strip() == "1 cells, 0 problems"
