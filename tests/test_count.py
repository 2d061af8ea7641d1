# ----------------------------------------------------------------------------
# test_count.py
# Drawn contact sites and devices against the matrix
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from generator.notation import parse
from generator_command import generator, read_counts

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# Node names of each diffusion row and gate signals, counted by hand from
# the case files. Every gate signal needs at least one poly contact, and
# the router may add a pair for a poly jumper.
CASE_COUNTS = [
    # case                                 pMOS   nMOS   gates  devices
    ("inverter",                              2,     2,     1,     2),
    ("nand2",                                 3,     2,     2,     4),
    ("nor2_gap",                              2,     4,     2,     4),
    ("inverter_plain",                        2,     2,     1,     2),
    ("buffer_gap",                            4,     4,     2,     4),
]


def count(path):
    result = generator("count", str(path))
    assert result.returncode == 0, result.stderr
    return read_counts(result.stdout)


# Built by make cases, so that the routing runs beside the other builds
BUILT = ROOT / "build" / "cases"


def built(case):
    path = BUILT / f"{case}.gds"
    assert path.exists(), f"{path} is missing; run make cases"
    return path


# ----------------------------------------------------------------------------
# Counts of small cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, psites, nsites, poly, devices", CASE_COUNTS)
def test_matrix_counts(case, psites, nsites, poly, devices):
    path = CASES / f"{case}.mtx"
    cell = parse(path)
    assert (len(cell.sites("p")), len(cell.sites("n")), len(cell.devices)) == (psites, nsites, devices)

    gates = {device.gate for device in cell.devices}
    assert len(gates) == poly


@pytest.mark.parametrize("case, psites, nsites, poly, devices", CASE_COUNTS)
def test_gds_counts(case, psites, nsites, poly, devices):
    counts = count(built(case))

    assert (counts["pMOS sites"], counts["nMOS sites"], counts["devices"]) == (psites, nsites, devices)
    assert counts["poly contacts"] >= poly


def test_matrix_is_compiled_before_counting():
    counts = count(CASES / "inverter.mtx")

    assert counts == count(built("inverter"))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def write_empty_layout(path):
    db.Layout().write(str(path))


def write_two_top_cells(path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    layout.write(str(path))


BAD_GDS = {
    "missing":       None,
    "text":          lambda path: path.write_text("cell nand2\n"),
    "empty":         lambda path: path.write_bytes(b""),
    "truncated":     lambda path: path.write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"),
    "no cell":       write_empty_layout,
    "two top cells": write_two_top_cells,
}


@pytest.mark.parametrize("kind", BAD_GDS)
def test_bad_gds_fails(tmp_path, kind):
    path = tmp_path / "cell.gds"
    if BAD_GDS[kind]:
        BAD_GDS[kind](path)

    result = generator("count", str(path))

    assert result.returncode != 0
    assert "sites" not in result.stdout


def test_garbled_matrix_fails():
    path = CASES / "garble" / "gap_twice.mtx"

    result = generator("count", str(path))

    assert result.returncode != 0
    assert f"{path}:7:16:" in result.stderr
    assert "sites" not in result.stdout
