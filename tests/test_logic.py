# ----------------------------------------------------------------------------
# test_logic.py
# Boolean expressions and state machines of the definitions
# ----------------------------------------------------------------------------

from itertools import product
from pathlib import Path

import pytest

from characterise.library import LibraryError, cell_from
from characterise.logic import LogicError, Machine, evaluate, parse
from generator import definition

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "definitions"


def truth(text, names):
    tree = parse(text)
    return [evaluate(tree, dict(zip(names, bits))) for bits in product((0, 1), repeat=len(names))]


def machine(name):
    return Machine(definition.read(name, CASES))


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

def test_nand_truth_table():
    assert truth("!(A & B)", "AB") == [1, 1, 1, 0]


def test_next_state_of_the_prescaler():
    # S1, MC, Q in binary order
    assert truth("!(IQ1 | (MC & Q))", ["IQ1", "MC", "Q"]) == [1, 1, 1, 0, 0, 0, 0, 0]


def test_and_binds_tighter_than_or():
    assert truth("A | B & C", "ABC") == truth("A | (B & C)", "ABC")
    assert truth("A | B & C", "ABC") != truth("(A | B) & C", "ABC")


def test_not_binds_to_its_operand():
    assert truth("!A & B", "AB") == [0, 1, 0, 0]


def test_xor_chain():
    assert truth("A ^ B ^ C", "ABC") == [0, 1, 1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("text, message", [
    ("A & B ^ C",  "mixed without parentheses"),
    ("A ^ B & C",  "mixed without parentheses"),
    ("A &",        "ends early"),
    ("(A | B",     "unbalanced parentheses"),
    ("A | B)",     "unexpected '\\)'"),
    ("A B",        "unexpected 'B'"),
    ("A + B",      "unexpected '\\+'"),
    ("& A",        "operand expected"),
    ("",           "ends early"),
])
def test_garbled_expression_refused(text, message):
    with pytest.raises(LogicError, match=message):
        parse(text)


def test_name_without_a_value_refused():
    with pytest.raises(LogicError, match="no value for C"):
        evaluate(parse("A & C"), {"A": 1})


# ----------------------------------------------------------------------------
# State machines
# ----------------------------------------------------------------------------

def test_prescaler_reaches_three_states():
    assert machine("presc23_form").reachable() == {(0, 0), (1, 0), (0, 1)}


def test_prescaler_is_a_divider_and_the_nand_flip_flop_is_not():
    assert machine("presc23_form").divider
    assert not machine("nanddff_form").divider


@pytest.mark.parametrize("mc, states", [
    (0, [(1, 0), (0, 1), (1, 0), (0, 1)]),
    (1, [(1, 0), (0, 1), (0, 0), (1, 0)]),
])
def test_prescaler_cycles(mc, states):
    prescaler = machine("presc23_form")
    found = prescaler.run(prescaler.start, [(mc,)] * len(states))
    assert found == [{state} for state in states]


def test_flip_flop_state_unknown_until_the_first_rise():
    nand = machine("nanddff_form")
    assert nand.known_q(nand.start) is None
    assert nand.known_q(nand.run(nand.start, [(1, 1)])[-1]) == 0


def test_mc_counts_only_where_q_is_1():
    prescaler = machine("presc23_form")
    counts = {state: prescaler.matters("MC", state, (0,)) for state in prescaler.reachable()}
    assert counts == {(0, 0): False, (1, 0): False, (0, 1): True}


def edited(tmp_path, name, old, new):
    """A definition case with one line changed, read from a copy."""
    folder = tmp_path / name
    folder.mkdir()
    text = (CASES / name / f"{name}.toml").read_text()
    (folder / f"{name}.toml").write_text(text.replace(old, new))
    return definition.read(name, tmp_path)


def test_when_leaving_out_a_counting_state_refused(tmp_path):
    source = edited(tmp_path, "presc23_form", 'when      = "Q"', 'when      = "!Q"')
    with pytest.raises(LibraryError, match="when of MC leaves out IQ1=0 IQ2=1"):
        cell_from(source)


def test_output_of_inputs_refused(tmp_path):
    source = edited(tmp_path, "nanddff_form", 'function  = "IQ"', 'function  = "IQ & A"')
    with pytest.raises(LibraryError, match="Q must follow the ff variables alone"):
        cell_from(source)


@pytest.mark.parametrize("initial, message", [
    ("initial  = {IQ1 = 1, IQ2 = 1}", "initial state IQ1=1 IQ2=1 is one the cell never comes back to"),
    ("initial  = {IQ1 = 0}",          "needs an initial value for each of IQ1, IQ2"),
])
def test_divider_start_outside_its_cycles_refused(tmp_path, initial, message):
    folder = tmp_path / "presc23_form"
    folder.mkdir()
    text = (CASES / "presc23_form" / "presc23_form.toml").read_text()
    (folder / "presc23_form.toml").write_text(text.replace("initial  = {IQ1 = 0, IQ2 = 0}", initial))
    with pytest.raises(LibraryError, match=message):
        cell_from(definition.read("presc23_form", tmp_path))


def test_divider_start_on_its_cycles_reads():
    assert cell_from(definition.read("presc23_form", CASES)).machine.start == {(0, 0)}
