# ----------------------------------------------------------------------------
# test_chapter.py
# Reference chapter's matrices drawn and counted
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from generator.notation import parse
from generator_command import generator, read_counts

ROOT    = Path(__file__).resolve().parent.parent
CHAPTER = ROOT / "tests" / "cases" / "chapter"
BUILT   = ROOT / "build" / "cases" / "chapter"

# CMOS Logic Building Blocks, section 5.7: the stick diagram of the AOI
# holds 4 p-diffusion and 3 n-diffusion contacts.
AOI21_CHAPTER_CONTACTS = (4, 3)


# Each case is the matrix of the chapter named in its file.
CASES = ["nor2", "nand3", "aoi21", "tgate", "xor2"]


def notation_counts(cell):
    """Node names of each diffusion row and devices, by the rule of section 5.7."""
    sites = {"p": 0, "n": 0}
    devices = 0
    for matrix in cell.matrices:
        for row in (matrix.prow, matrix.nrow):
            sites[row.kind] += sum(1 for what, _ in row.elements if what == "node")
            devices += sum(1 for what, _ in row.elements if what == "device")
    return sites["p"], sites["n"], devices


# ----------------------------------------------------------------------------
# Build once per case
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    """Counts of each case's GDS, which make cases builds."""
    def counted(case):
        gds = BUILT / f"{case}.gds"
        assert gds.exists(), f"{gds} is missing; run make cases"
        result = generator("count", str(gds))
        assert result.returncode == 0, result.stderr
        return read_counts(result.stdout)

    return counted


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_drawn_counts_follow_the_notation(drawn, case):
    psites, nsites, devices = notation_counts(parse(CHAPTER / f"{case}.mtx"))

    counts = drawn(case)

    assert (counts["pMOS sites"], counts["nMOS sites"]) == (psites, nsites)
    assert counts["devices"] == devices


def test_aoi21_notation_gives_chapter_contacts():
    psites, nsites, _ = notation_counts(parse(CHAPTER / "aoi21.mtx"))

    assert (psites, nsites) == AOI21_CHAPTER_CONTACTS


def test_aoi21_drawn_contacts_match_chapter(drawn):
    counts = drawn("aoi21")

    assert (counts["pMOS sites"], counts["nMOS sites"]) == AOI21_CHAPTER_CONTACTS
