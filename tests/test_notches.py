# ----------------------------------------------------------------------------
# test_notches.py
# Same-net notches closed before the result check
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from generator.layout import NOTCH_HALF, close_notches
from generator.rules import rule


def pieces(gap):
    # Two Metal1 pieces of one net, offset sideways, as a grown pad left them in presc23_1
    lower = db.Box(4240, 1600, 4615, 1760)
    upper = db.Box(4340, 1760 + gap, 4630, 1760 + gap + 160)
    return db.Region(lower) + db.Region(upper)


@pytest.mark.parametrize("gap", [130, rule("M1.b") - 5])
def test_gap_under_spacing_is_filled(gap):
    closed = close_notches(pieces(gap), NOTCH_HALF["metal"])

    assert closed.merged().count() == 1
    assert closed.space_check(rule("M1.b")).is_empty()


def test_gap_past_spacing_stays_open():
    closed = close_notches(pieces(rule("M1.b") + 5), NOTCH_HALF["metal"])

    assert closed.merged().count() == 2


def test_filling_adds_only_the_gap():
    region = pieces(130)
    closed = close_notches(region, NOTCH_HALF["metal"])
    added = closed - region

    assert added.bbox() == db.Box(4340, 1760, 4615, 1890)
