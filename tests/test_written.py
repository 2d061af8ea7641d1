# ----------------------------------------------------------------------------
# test_written.py
# Liberty reader, judge and case lists of the written benches
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import written
from benches.written import Clock, Clocking, Table, WrittenError

CASES = Path(__file__).resolve().parent / "cases" / "written"
VDD   = 1.2


def text(name):
    return (CASES / name).read_text()


def clock(min_period, high, low):
    return Clock(min_period, Table((0.05,), (), ((high,),)), Table((0.05,), (), ((low,),)))


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

def test_good_tables_are_read():
    tables = written.read_constraints(text("written.lib"), "presc23_1", "MC")
    setup = tables["setup", "rise"]
    assert setup.index_1 == (0.02, 0.1, 0.3)
    assert setup.index_2 == (0.01, 0.05, 0.1)
    assert setup.at(0.1, 0.05) == -0.038
    assert tables["hold", "fall"].at(0.3, 0.1) == -0.178

    found = written.read_clock(text("written.lib"), "presc23_1")
    assert found.min_period == 0.3
    assert found.slews == (0.01, 0.05, 0.1)
    assert found.high.at(0.01) == 0.08
    assert found.low.at(0.1) == 0.100001


def test_missing_group_fails():
    with pytest.raises(WrittenError, match="0 timing groups hold_rising"):
        written.read_constraints(text("missing_hold.lib"), "presc23_1", "MC")


def test_missing_cell_fails():
    with pytest.raises(WrittenError, match=r"0 groups cell \(tspc_dff_1\)"):
        written.read_clock(text("written.lib"), "tspc_dff_1")


def test_garbled_number_fails():
    with pytest.raises(WrittenError, match="'0.O98' is not a number"):
        written.read_constraints(text("garbled_number.lib"), "presc23_1", "MC")


def test_short_row_fails():
    short = text("written.lib").replace('"0.003, -0.033, -0.05"', '"0.003, -0.033"')
    with pytest.raises(WrittenError, match="values of shape"):
        written.read_constraints(short, "presc23_1", "MC")


@pytest.mark.parametrize("field", ["", "nan", "1e999", "0.1.2", "0.07 ns"])
def test_number_refuses(field):
    with pytest.raises(WrittenError, match="is not a number"):
        written.number(field, "test")


# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

PERIOD = 1.0
RAMP   = 0.05


def periods(count):
    return [1.0 + k * PERIOD for k in range(count + 2)]


def trace(levels, delay=0.3, moved=None, heights=None):
    """Q points moving delay periods after each CLK rise that changes it.

    moved gives another delay to the edge after rise k; heights the level
    that Q reaches after rise k, in shares of VDD.
    """
    moved, heights = moved or {}, heights or {}
    bounds = periods(len(levels))
    points, value = [(0.0, 0.0)], 0.0
    for k, level in enumerate(levels):
        target = heights.get(k, float(level)) * VDD
        if target != value:
            start = bounds[k] + moved.get(k, delay) * PERIOD
            points += [(start, value), (start + RAMP, target)]
            value = target
    points.append((bounds[-1] + 0.1, value))
    return [time for time, _ in points], [level for _, level in points], bounds


def test_divide_by_three_passes():
    levels = written.CELLS["presc23_1"].levels([1] * 12)
    times, q, bounds = trace(levels)
    assert written.judge(times, q, bounds, levels, VDD) == []


def test_delay_of_almost_a_period_passes():
    levels = written.CELLS["presc23_1"].levels([0] * 12)
    times, q, bounds = trace(levels, delay=0.9)
    assert written.judge(times, q, bounds, levels, VDD) == []


def test_early_crossing_fails():
    levels = written.CELLS["presc23_1"].levels([0] * 12)
    times, q, bounds = trace(levels, moved={3: -0.3})
    assert written.judge(times, q, bounds, levels, VDD) == [
        "Q rises 1 times in the period after CLK rise 2, promised 0",
        "Q rises 0 times in the period after CLK rise 3, promised 1",
    ]


def test_late_crossing_fails():
    levels = written.CELLS["presc23_1"].levels([1] * 12)
    times, q, bounds = trace(levels, moved={4: 1.2})
    problems = written.judge(times, q, bounds, levels, VDD)
    assert problems[:2] == [
        "Q rises 0 times in the period after CLK rise 4, promised 1",
        "Q rises 1 times in the period after CLK rise 5, promised 0",
    ]


def test_rise_before_the_first_clk_rise_fails():
    levels = written.CELLS["presc23_1"].levels([0] * 12)
    times, q, bounds = trace(levels, moved={1: -1.5})
    assert "Q rises 1 times before the first CLK rise" in written.judge(times, q, bounds, levels, VDD)


def test_swing_short_of_ninety_percent_fails():
    levels = written.CELLS["presc23_1"].levels([1] * 12)
    times, q, bounds = trace(levels, heights={4: 0.85})
    assert written.judge(times, q, bounds, levels, VDD) == [
        "Q peaks at 1.02 V after CLK rise 4, short of 90 % of VDD"]


def test_swing_short_of_ten_percent_fails():
    levels = written.CELLS["presc23_1"].levels([0] * 12)
    times, q, bounds = trace(levels, heights={4: 0.15})
    assert written.judge(times, q, bounds, levels, VDD) == [
        "Q bottoms at 0.18 V after CLK rise 4, short of 10 % of VDD"]


@pytest.mark.parametrize("first, second, passes", [
    (0.85, 0.95, True),
    (0.95, 0.85, True),
    (0.85, 0.85, False),
])
def test_peak_of_a_stretch_is_its_highest_point(first, second, passes):
    levels = [1, 1, 0, 1]
    times, q, bounds = trace(levels, heights={0: first, 1: second})
    assert (written.judge(times, q, bounds, levels, VDD) == []) == passes


def test_glitch_through_half_fails():
    levels = written.CELLS["presc23_1"].levels([0] * 12)
    times, q, bounds = trace(levels)
    glitch = [(5.5, 0.0), (5.55, 0.7 * VDD), (5.6, 0.0)]
    merged = sorted(list(zip(times, q)) + glitch)
    problems = written.judge([t for t, _ in merged], [v for _, v in merged], bounds, levels, VDD)
    assert problems == ["Q rises 1 times in the period after CLK rise 4, promised 0"]


def test_trace_short_of_the_run_fails():
    levels = written.CELLS["presc23_1"].levels([0] * 12)
    times, q, bounds = trace(levels)
    with pytest.raises(WrittenError, match="not simulated"):
        written.judge(times[:-1], q[:-1], bounds, levels, VDD)


def test_bounds_must_match_levels():
    levels = [1, 0, 1]
    times, q, bounds = trace(levels)
    with pytest.raises(WrittenError, match="bounds"):
        written.judge(times, q, bounds[:-1], levels, VDD)


# ----------------------------------------------------------------------------
# Simulated data
# ----------------------------------------------------------------------------

DATA = """\
 time            v(vdd)          v(q_0)          v(q_1)
 0.0e+00         1.2e+00         0.0e+00         0.0e+00
 1.0e-09         1.2e+00         1.2e+00         0.6e+00
"""


def test_data_is_read(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(DATA)
    times, rail, traces = written.read_data(path, 2)
    assert times == [0.0, 1e-9]
    assert rail == [1.2, 1.2]
    assert traces == [[0.0, 1.2], [0.0, 0.6]]


def test_data_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(DATA)
    with pytest.raises(WrittenError, match="columns"):
        written.read_data(path, 3)


def test_data_with_a_short_line_fails(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(DATA + " 2.0e-09 1.2e+00 1.2e+00\n")
    with pytest.raises(WrittenError, match="line 4 has 3 fields"):
        written.read_data(path, 2)


def test_missing_data_fails(tmp_path):
    with pytest.raises(WrittenError):
        written.read_data(tmp_path / "run.data", 2)


# ----------------------------------------------------------------------------
# Clockings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("min_period, high, low, period", [
    (0.30, 0.08, 0.12, 0.30),
    (0.30, 0.20, 0.12, 0.32),
    (0.30, 0.12, 0.20, 0.32),
    (0.30, 0.15, 0.15, 0.30),
])
def test_least_period_is_the_greater(min_period, high, low, period):
    assert written.least_period(clock(min_period, high, low), 0.05) == pytest.approx(period)


def test_same_waveforms_merge():
    found = written.distinct([Clocking("a", 0.3, 0.1), Clocking("b", 0.3, 0.1), Clocking("c", 2.0, 1.0)])
    assert found == [Clocking("a and b", 0.3, 0.1), Clocking("c", 2.0, 1.0)]


@pytest.mark.parametrize("highs", [(0.1, 0.1000001), (0.1000001, 0.1)])
def test_different_waveforms_stay_apart(highs):
    found = written.distinct([Clocking("a", 0.3, highs[0]), Clocking("b", 0.3, highs[1])])
    assert [clocking.name for clocking in found] == ["a", "b"]


def test_pulse_narrower_than_its_ramps_fails():
    case = written.Capture("setup", "rise", 0.0, 0.02, 0.3, Clocking("a", 1.0, 0.4), 1)
    with pytest.raises(WrittenError, match="do not fit"):
        written.clk_points(case)


def test_mc_ramp_before_time_zero_fails():
    case = written.Capture("setup", "fall", 2.9, 0.3, 0.01, Clocking("c", 1.0, 0.5), 1)
    with pytest.raises(WrittenError, match="do not fit"):
        written.mc_points(case)


# ----------------------------------------------------------------------------
# Capture cases
# ----------------------------------------------------------------------------

def capture_cases():
    lib = text("written.lib")
    return written.capture_cases(written.read_clock(lib, "presc23_1"),
                                 written.read_constraints(lib, "presc23_1", "MC"))


def test_capture_case_count():
    cases = capture_cases()
    # Slew 0.01 keeps all five clockings; at 0.05 and 0.1 a and b are one waveform
    assert len(cases) == (5 + 4 + 4) * 3 * 2 * 4
    names = {(case.clk_slew, case.clocking.name) for case in cases}
    assert names == {(0.01, "a"), (0.01, "b"), (0.01, "c"), (0.01, "d"), (0.01, "e"),
                     (0.05, "a and b"), (0.05, "c"), (0.05, "d"), (0.05, "e"),
                     (0.1, "a and b"), (0.1, "c"), (0.1, "d"), (0.1, "e")}


def test_capture_clockings():
    cases = capture_cases()
    found = {(case.clk_slew, case.clocking.name): case.clocking for case in cases}
    assert found[0.01, "a"] == Clocking("a", 0.3, 0.08)
    assert found[0.01, "b"].high == pytest.approx(0.18)
    assert found[0.1, "a and b"].period == pytest.approx(0.300001)
    assert found[0.1, "c"] == Clocking("c", 2.0, 1.0)


def test_shortest_high_phase_at_longer_periods():
    cases = capture_cases()
    found = {(case.clk_slew, case.clocking.name): case.clocking for case in cases}
    assert found[0.01, "d"] == Clocking("d", pytest.approx(0.6), 0.08)
    assert found[0.01, "e"] == Clocking("e", 2.0, 0.08)
    assert found[0.1, "d"].period == pytest.approx(0.600002)
    assert found[0.1, "d"].high == found[0.1, "e"].high == found[0.1, "a and b"].high


def test_capture_cases_run_both_ends_of_the_load_index():
    cases = capture_cases()
    for load in (1, 30):
        assert sum(case.load == load for case in cases) == len(cases) // 2
    keys = {(case.kind, case.sense, case.mc_slew, case.clk_slew, case.clocking.name, case.load)
            for case in cases}
    assert len(keys) == len(cases)


def test_mc_moves_at_the_written_value():
    for case in capture_cases():
        capture = written.FIRST_RISE + 2 * case.clocking.period
        offset = -case.written if case.kind == "setup" else case.written
        assert case.mc_time() == pytest.approx(capture + offset)
        assert case.clk_slew in (0.01, 0.05, 0.1) and case.load in (1, 30)


@pytest.mark.parametrize("kind, sense, levels, wrong", [
    ("setup", "rise", [0, 1, 0, 0, 1, 0], [0, 1, 0, 1, 0, 0]),
    ("setup", "fall", [0, 1, 0, 1, 0, 1], [0, 1, 0, 0, 1, 0]),
    ("hold",  "rise", [0, 1, 0, 1, 0, 0], [0, 1, 0, 0, 1, 0]),
    ("hold",  "fall", [0, 1, 0, 0, 1, 0], [0, 1, 0, 1, 0, 1]),
])
def test_promised_and_wrong_captures_differ(kind, sense, levels, wrong):
    case = written.Capture(kind, sense, 0.0, 0.1, 0.05, Clocking("c", 2.0, 1.0), 1)
    cell = written.CELLS["presc23_1"]
    assert cell.levels(case.inputs()) == levels
    missed = case.inputs()
    missed[written.LOAD_RISES] = 1 - case.promised
    assert cell.levels(missed) == wrong


def test_deck_copies_have_their_own_nets():
    cases = capture_cases()[:3]
    deck = written.deck(written.CELLS["presc23_1"], cases, "test", "/h.spice", "/n.spice", "run.data")
    assert '.include "/h.spice"' in deck and '.include "/n.spice"' in deck
    for k in range(3):
        assert f"x{k} clk_{k} mc_{k} q_{k} vdd 0 presc23_1" in deck
        assert f".ic v(x{k}.s1)=0 v(x{k}.qb)={{vdd}}" in deck
    assert "m=" not in deck
    assert "wrdata run.data v(vdd) v(q_0) v(q_1) v(q_2)" in deck


def test_decks_hold_one_clk_waveform():
    for copies in written.batches(capture_cases()):
        assert len(copies) <= written.DECK_COPIES
        assert len({case.deck() for case in copies}) == 1


def test_no_mc_bench_without_mc():
    with pytest.raises(WrittenError, match="no MC pin"):
        written.plan("mc", "tspc_div2_1", text("written.lib"), "test")


def test_missing_settings_fail(monkeypatch, capsys):
    for key in written.SETTINGS:
        monkeypatch.delenv(key, raising=False)
    assert written.main(["mc", "presc23_1"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Width cases
# ----------------------------------------------------------------------------

def divide_cases(cell):
    return written.divide_cases(cell, written.read_clock(text("written.lib"), cell))


def shapes(cases):
    return {(case.clk_slew, case.clocking.name) for case in cases}


def test_width_case_count_of_presc23_1():
    cases = divide_cases("presc23_1")
    # At 0.05 ns both widths fill min_period, so iii high and iii low are
    # one waveform; at 0.1 ns they pass it by 1 fs, and iii is left out
    assert shapes(cases) == {(0.01, "i"), (0.01, "ii"), (0.01, "iii high"), (0.01, "iii low"),
                             (0.05, "i"), (0.05, "ii"), (0.05, "iii high and iii low"),
                             (0.1, "i"), (0.1, "ii")}
    assert len(cases) == 9 * 2 * 2
    assert {(case.load, case.mc) for case in cases} == {(1, 0), (1, 1), (30, 0), (30, 1)}


def test_width_case_count_of_tspc_div2_1():
    cases = divide_cases("tspc_div2_1")
    assert shapes(cases) == {(0.01, "i"), (0.01, "ii"), (0.01, "iii high"), (0.01, "iii low"),
                             (0.05, "i"), (0.05, "ii"), (0.1, "i"), (0.1, "ii")}
    assert len(cases) == 8 * 2
    assert {case.mc for case in cases} == {None}


def test_width_clockings():
    found = {(case.clk_slew, case.clocking.name): case.clocking for case in divide_cases("tspc_div2_1")}
    assert found[0.01, "i"] == Clocking("i", 0.07 + 1.5, 0.07)
    assert found[0.01, "ii"] == Clocking("ii", 0.06 + 1.5, 1.5)
    assert found[0.01, "iii high"] == Clocking("iii high", 0.25, 0.07)
    assert found[0.01, "iii low"].high == pytest.approx(0.19)


@pytest.mark.parametrize("min_period, fits", [(0.2, True), (0.199999, False), (0.200001, True)])
def test_period_cases_only_where_both_widths_fit(min_period, fits):
    assert written.fits(clock(min_period, 0.08, 0.12), 0.05) == fits


@pytest.mark.parametrize("cell, mc, rises", [
    ("presc23_1",   0,    [1, 3, 5, 7, 9, 11]),
    ("presc23_1",   1,    [1, 4, 7, 10]),
    ("tspc_div2_1", None, [0, 2, 4, 6, 8, 10]),
])
def test_divider_levels(cell, mc, rises):
    case = written.Divide(cell, 0.05, Clocking("i", 1.57, 0.07), 1, mc)
    levels = written.CELLS[cell].levels(case.inputs())
    assert len(levels) == written.JUDGED_RISES
    assert [k for k, level in enumerate(levels) if level and (k == 0 or not levels[k - 1])] == rises


def test_divide_by_two_of_tspc_div2_1_passes():
    levels = written.CELLS["tspc_div2_1"].levels([0] * 12)
    times, q, bounds = trace(levels)
    assert written.judge(times, q, bounds, levels, VDD) == []


def test_width_decks():
    for cell in ("presc23_1", "tspc_div2_1"):
        for copies in written.batches(divide_cases(cell)):
            assert len({case.deck() for case in copies}) == 1
    cases = divide_cases("presc23_1") + divide_cases("tspc_div2_1")
    div2 = [case for case in cases if case.cell == "tspc_div2_1"][:2]
    deck = written.deck(written.CELLS["tspc_div2_1"], div2, "test", "/h.spice", "/n.spice", "run.data")
    assert "x1 clk_1 q_1 vdd 0 tspc_div2_1" in deck and "vmc_" not in deck
    presc = [case for case in cases if case.cell == "presc23_1" and case.mc == 1][:1]
    deck = written.deck(written.CELLS["presc23_1"], presc, "test", "/h.spice", "/n.spice", "run.data")
    assert "vmc_0 mc_0 0 pwl(0.000000n {vdd})" in deck
