# ----------------------------------------------------------------------------
# test_walk.py
# Euler walk from CDL to matrix and back
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from generator import definition
from generator.notation import parse, supply
from generator.walk import walk, align, read_netlist, WalkError, StepLimitError
from generator_command import generator

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "walk"
CENTRAL = [ROOT / "cells" / name / f"{name}.cdl" for name in definition.names()]


# ----------------------------------------------------------------------------
# Reference netlist
# ----------------------------------------------------------------------------

# Kept apart from the walk's own reader, for the plain CDL of the good cases
def reference(path):
    devices, ports, scale = {}, None, {"u": 1.0, "n": 1e-3}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words[0][0] in "Xx":
            drain, gate, source, _, model = words[1:6]
            width = next(word for word in words if word.startswith("w="))[2:]
            devices[words[0][1:]] = {
                "kind":  {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}[model],
                "gate":  supply(gate),
                "ends":  (supply(drain), supply(source)),
                "width": float(width[:-1]) * scale[width[-1]],
            }
    return ports, devices


def matched(cell, devices):
    """The parsed matrix holds these devices, series nodes up to renaming."""
    parsed = {device.name: device for device in cell.devices}
    assert len(parsed) == len(cell.devices)
    assert sorted(parsed) == sorted(devices)

    for name, expected in devices.items():
        device = parsed[name]
        assert device.kind == expected["kind"], name
        assert device.gate == expected["gate"], name
        assert device.width == pytest.approx(expected["width"], abs=1e-9), name

    # each series node stands for one net that two neighbours share
    series = sorted({node for device in cell.devices for node in (device.left, device.right)
                     if node.startswith("_")})
    named = {node for device in cell.devices for node in (device.left, device.right)
             if not node.startswith("_")}
    choices = []
    for node in series:
        owners = [name for name, device in parsed.items() if node in (device.left, device.right)]
        assert len(owners) == 2, (node, owners)
        shared = set(devices[owners[0]]["ends"]) & set(devices[owners[1]]["ends"])
        choices.append(sorted(shared - named))
    for choice in itertools.product(*choices):
        renaming = dict(zip(series, choice))
        if len(set(choice)) != len(choice):
            continue
        if all(sorted(renaming.get(node, node) for node in (parsed[name].left, parsed[name].right))
               == sorted(expected["ends"]) for name, expected in devices.items()):
            return renaming
    raise AssertionError(f"no renaming of {series} gives the netlist's diffusion nodes")


def walked(path, tmp_path, **options):
    result = walk(path, **options)
    written = tmp_path / f"{result.cell}.mtx"
    written.write_text(result.text)
    return result, parse(written)


def gaps(cell):
    return sum(what == "gap" for matrix in cell.matrices
               for row in (matrix.prow, matrix.nrow) for what, _ in row.elements)


# ----------------------------------------------------------------------------
# Chapter gates
# ----------------------------------------------------------------------------

# Node names per row by rule 7. The NOR2 leaves out its series node h, as
# the chapter allows, and the AOI21 has the chapter's 4 and 3 contacts.
CHAPTER = [
    # case          pMOS  nMOS
    ("nor2",           2,    3),
    ("nand3",          4,    2),
    ("aoi21",          4,    3),
    ("aoi21_reordered", 4,   3),
]


@pytest.mark.parametrize("name, psites, nsites", CHAPTER)
def test_chapter_gate_walks_without_gap(name, psites, nsites, tmp_path):
    path = CASES / f"{name}.cdl"
    ports, devices = reference(path)

    result, cell = walked(path, tmp_path)

    matched(cell, devices)
    assert result.paired and len(cell.matrices[0].pgates) == len(devices) // 2
    assert cell.matrices[0].pgates == cell.matrices[0].ngates
    assert gaps(cell) == 0 == result.gaps
    assert (len(cell.sites("p")), len(cell.sites("n"))) == (psites, nsites)
    assert cell.pins == [port for port in ports if port not in ("VDD", "VSS")]


def test_aoi21_is_the_chapter_matrix(tmp_path):
    _, cell = walked(CASES / "aoi21.cdl", tmp_path)
    matrix = cell.matrices[0]

    assert [element if what == "node" else element.name for what, element in matrix.prow.elements] == [
        "VDD", "pc", "d", "pa", "y", "pb", "d"]
    assert [element if what == "node" else element.name for what, element in matrix.nrow.elements] == [
        "VSS", "nc", "y", "na", "nb", "VSS"]
    assert matrix.pgates == ["c", "a", "b"]


def test_transmission_gate_takes_one_gap_per_row(tmp_path):
    # The inverter and the gate share no diffusion node, so each row needs one '!'
    _, devices = reference(CASES / "tgate.cdl")

    result, cell = walked(CASES / "tgate.cdl", tmp_path)

    matched(cell, devices)
    assert result.gaps == gaps(cell) == 2
    assert [what for what, _ in cell.matrices[0].prow.elements].count("gap") == 1
    assert not result.paired
    assert cell.matrices[0].pgates != cell.matrices[0].ngates


def test_unbalanced_netlist_walks_in_two_gate_rows(tmp_path):
    _, devices = reference(CASES / "unbalanced.cdl")

    result, cell = walked(CASES / "unbalanced.cdl", tmp_path)

    matched(cell, devices)
    assert not result.paired
    assert "-" in cell.matrices[0].ngates
    assert gaps(cell) == 0


def test_paired_walk_takes_gaps_for_one_gate_row(tmp_path):
    # Balanced over the cell only, so the least gaps leave split columns
    _, devices = reference(CASES / "balanced_across.cdl")

    free, free_cell = walked(CASES / "balanced_across.cdl", tmp_path)
    paired, paired_cell = walked(CASES / "balanced_across.cdl", tmp_path, paired=True)

    matched(free_cell, devices)
    matched(paired_cell, devices)
    assert (free.gaps, free.paired) == (0, False)
    assert (paired.gaps, paired.paired) == (2, True)
    assert paired_cell.matrices[0].pgates == paired_cell.matrices[0].ngates


def test_second_cell_of_a_file_by_name(tmp_path):
    _, devices = reference(CASES / "two_cells.cdl")     # the last .SUBCKT, buffer

    result, cell = walked(CASES / "two_cells.cdl", tmp_path, cell="buffer")

    assert cell.name == "buffer"
    matched(cell, devices)


# ----------------------------------------------------------------------------
# Central cells
# ----------------------------------------------------------------------------

# Listed misses, each also a scope:walk row of signoff/pending
WALK_MISSES = {
    "presc23_1": "the walk of presc23_1's schematic passes its cap of 200,000 search steps",
}


def central(path):
    if path.stem not in WALK_MISSES:
        return path
    return pytest.param(path, marks=pytest.mark.xfail(strict=True, raises=StepLimitError,
                                                      reason=WALK_MISSES[path.stem]))


@pytest.mark.parametrize("path", [central(path) for path in CENTRAL], ids=lambda path: path.stem)
def test_central_cell_round_trip(path, tmp_path):
    ports, devices = reference(path)

    result, cell = walked(path, tmp_path)

    matched(cell, devices)
    assert cell.name == path.stem
    assert cell.pins == [port for port in ports if port not in ("VDD", "VSS")]
    assert result.gaps == gaps(cell)
    if result.paired:
        assert cell.matrices[0].pgates == cell.matrices[0].ngates


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

FAILURES = [
    # case                 paired  cause named in the message
    ("unbalanced",         True,   "unbalanced netlist: gate CLK drives 1 pMOS and 0 nMOS"),
    ("crossed",            True,   "no order of the walked groups pairs every column by gate signal"),
    ("source_drain_same",  False,  "Xn1: source and drain are the same net Y"),
    ("foreign_model",      False,  "Xn1: sg13_hv_nmos is not sg13_lv_nmos or sg13_lv_pmos"),
    ("mos_element",        False,  "Mn1 is not sg13_lv_nmos or sg13_lv_pmos"),
    ("floating_gate",      False,  "net B touches no diffusion and is not a port"),
    ("unused_port",        False,  "port EN touches no device"),
    ("no_subckt",          False,  "no .SUBCKT in the file"),
    ("bulk_off_supply",    False,  "Xp1: bulk on Y"),
    ("long_channel",       False,  "Xp1: length 0.14 um, the generator draws 0.13 um"),
    ("two_fingers",        False,  "Xn1: ng=2"),
    ("multiplier",         False,  "Xp1: m=2"),
    ("three_terminals",    False,  "Xn1: 3 terminals"),
    ("garbled_width",      False,  "Xn1: can't read w=wide"),
    ("device_twice",       False,  "device name n1 used twice"),
    ("supply_alias",       False,  "nets GND and VSS would be one net VSS"),
    ("statement_inside",   False,  "unparsed statement inside the .SUBCKT: .PARAM"),
    ("no_ends",            False,  ".SUBCKT no_ends without .ENDS"),
    ("no_pmos",            False,  "no pMOS device"),
    ("empty",              False,  "no sg13_lv_nmos or sg13_lv_pmos device in .SUBCKT empty"),
    ("two_cells",          False,  "several .SUBCKT (inverter, buffer)"),
]


@pytest.mark.parametrize("name, paired, cause", FAILURES, ids=[case[0] for case in FAILURES])
def test_failure_names_its_cause(name, paired, cause):
    with pytest.raises(WalkError) as caught:
        walk(CASES / f"{name}.cdl", paired=paired)

    assert cause in str(caught.value)


def test_every_case_file_is_used():
    good = {name for name, _, _ in CHAPTER} | {"tgate", "unbalanced", "two_cells", "balanced_across"}
    failing = {name for name, _, _ in FAILURES}

    assert {path.stem for path in CASES.glob("*.cdl")} == good | failing


def test_missing_file_fails():
    with pytest.raises(WalkError, match="can't read the netlist"):
        walk(CASES / "no_such_file.cdl")


def test_missing_cell_fails():
    with pytest.raises(WalkError, match="no .SUBCKT latch"):
        read_netlist(CASES / "two_cells.cdl", cell="latch")


def test_step_cap_just_past():
    steps = walk(CASES / "aoi21.cdl").steps

    assert walk(CASES / "aoi21.cdl", limit=steps).gaps == 0
    with pytest.raises(StepLimitError, match=f"cap of {steps - 1} steps"):
        walk(CASES / "aoi21.cdl", limit=steps - 1)


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

class Fake:
    def __init__(self, gate):
        self.gate = gate


def gates(columns):
    return [(p[0].gate if p else "-", n[0].gate if n else "-") for p, n in columns]


@pytest.mark.parametrize("upper, lower, expected", [
    ("A B C", "A C", [("A", "A"), ("B", "-"), ("C", "C")]),
    ("A C", "A B C", [("A", "A"), ("-", "B"), ("C", "C")]),
])
def test_align_fewest_columns_then_matches(upper, lower, expected):
    prow = [(Fake(gate), "", "") for gate in upper.split()]
    nrow = [(Fake(gate), "", "") for gate in lower.split()]

    columns, (count, splits) = align(prow, nrow)

    assert (count, splits) == (3, 0)
    assert gates(columns) == expected


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_matrix(tmp_path):
    output = tmp_path / "aoi21.mtx"

    result = generator("walk", str(CASES / "aoi21.cdl"), "--paired", "-o", str(output))

    assert result.returncode == 0, result.stderr
    assert "0 gaps" in result.stdout
    assert parse(output).name == "aoi21"


def test_command_fails_on_unbalanced_netlist():
    result = generator("walk", str(CASES / "unbalanced.cdl"), "--paired")

    assert result.returncode == 1
    assert "unbalanced netlist" in result.stderr
    assert not result.stdout
