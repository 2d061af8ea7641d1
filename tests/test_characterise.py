# ----------------------------------------------------------------------------
# test_characterise.py
# Characteriser limits, parsing and searches
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from characterise import bench, build, liberty, ngspice
from characterise.library import (LibraryError, STEPS, cell_from, check_clk_index, clk_index,
                                  max_transition_from, read_cells, read_corners, read_max_transition,
                                  worst_slope)
from generator import definition

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "fixtures" / "characterise"


# ----------------------------------------------------------------------------
# max_transition from the slope figures
# ----------------------------------------------------------------------------

def test_worst_slope_first():
    figures = {"tspc_dff_1/fast_1p32V_m40C": 310.0, "tspc_div2_1/slow_1p08V_125C": 420.0}
    assert worst_slope(figures) == ("tspc_dff_1/fast_1p32V_m40C", 310.0)
    assert max_transition_from(figures)[0] == pytest.approx(0.279)


def test_worst_slope_last():
    figures = {"tspc_div2_1/slow_1p08V_125C": 420.0, "tspc_dff_1/fast_1p32V_m40C": 310.0}
    assert worst_slope(figures) == ("tspc_dff_1/fast_1p32V_m40C", 310.0)
    assert max_transition_from(figures)[0] == pytest.approx(0.279)


def test_slope_figure_garbled():
    with pytest.raises(LibraryError):
        worst_slope({"tspc_dff_1/typ_1p20V_25C": "fast"})


# ----------------------------------------------------------------------------
# CLK index against max_transition
# ----------------------------------------------------------------------------

def test_clk_index_ends_at_max_transition():
    index = clk_index(0.25)
    assert index[-1] == 0.25
    check_clk_index(index, 0.25)


def test_clk_index_point_above_max_transition():
    with pytest.raises(LibraryError):
        check_clk_index((0.02, 0.125, 0.251), 0.25)


def test_liberty_refuses_index_above_max_transition(tmp_path):
    corner = read_corners()[0]
    with pytest.raises(LibraryError):
        liberty.write(tmp_path / "x.lib", corner, {}, (0.02, 0.1, 0.2, 0.3, 0.4),
                      (0.02, 0.1, 0.2), 0.3, "test")


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def rows_totalling(total):
    return [build.PlanRow("tspc_dff_1", "typ_1p20V_25C", delays=25, searches=total - 25 - 1,
                          widths=0, period=0)]


def test_plan_at_cap():
    assert build.check_cap(rows_totalling(6000)) == 6000


def test_plan_just_over_cap():
    with pytest.raises(build.PlanError):
        build.check_cap(rows_totalling(6001))


def test_plan_of_each_kind():
    cells = [read_cells()["tspc_dff_1"], read_cells()["tspc_div2_1"], form("nanddff_form"), form("presc23_form")]
    rows = build.plan_rows(cells, read_corners()[:1])
    assert [(row.searches, row.widths, row.period, row.total) for row in rows] == [
        (360, 120, 0, 506), (0, 60, 9, 95), (720, 120, 0, 866), (360, 120, 18, 524)]


def test_library_plan_under_cap():
    rows = build.plan_rows(list(read_cells().values()), read_corners())
    assert build.check_cap(rows) == sum(row.total for row in rows)


# ----------------------------------------------------------------------------
# Measurement lines
# ----------------------------------------------------------------------------

NAMES = ["d_rise", "s_rise"]


def test_missing_measurement():
    log = "char: point 0.001 1e-10\n"
    with pytest.raises(ngspice.RunError):
        bench.read_points(ngspice.parse(log, "case"), (0.001,), NAMES, 1.2, "case")


def test_failed_measure_in_log():
    log = " meas tran d_rise when v(q)=0.6 rise=1 failed!\nchar: point 0.001 1e-10 2e-11\n"
    with pytest.raises(ngspice.RunError):
        ngspice.parse(log, "case")


def test_garbled_measurement():
    with pytest.raises(ngspice.RunError):
        ngspice.parse("char: point 0.001 1e-10 2e-1x1\n", "case")


def test_non_convergence_names_folder():
    with pytest.raises(ngspice.RunError, match="build/char/x"):
        ngspice.parse("doAnalyses: TRAN:  Timestep too small\n", "build/char/x")


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def trial(tag, value, passed):
    q = 1.2 if passed else 0.0
    return (tag, [value, q, q, q, 1.0 if passed else 0.0])


def steps_records(count):
    records = [("reference", [1e-9, 1e-10]), trial("low", 0.0, False), trial("high", 128e-12, True)]
    low, high = 0.0, 128e-12
    for _ in range(count):
        middle = (low + high) / 2
        passed = middle >= 37e-12
        records.append(trial("step", middle, passed))
        if passed:
            high = middle
        else:
            low = middle
    records.append(("result", [low, high]))
    return records


def test_search_of_seven_steps():
    value, _, widened = bench.read_search(steps_records(STEPS), 1.2, "rise", "case")
    assert value == pytest.approx(37.0) and widened == 0


def test_search_past_its_step_count():
    with pytest.raises(ngspice.RunError):
        bench.read_search(steps_records(STEPS + 1), 1.2, "rise", "case")


def test_search_result_line_missing():
    records = [record for record in steps_records(STEPS) if record[0] != "result"]
    with pytest.raises(ngspice.RunError, match="result line"):
        bench.read_search(records, 1.2, "rise", "case")


# Divide by 2 from Q = 0: Q rises at every odd rise and falls at every even one
TOGGLE  = bench.Cycle(0, tuple((k + 1) % 2 for k in range(bench.PERIOD_CYCLES)))
COUNTED = [value for k in range(bench.PERIOD_CYCLES) for value in ([1.2, 1.2] if (k + 1) % 2 else [0.0, 0.0])]


def period_records(result_offset=0.0, reference=True):
    failed = [0.0] * (2 * bench.PERIOD_CYCLES)
    records = [("reference", [2e-9] + [1e-10] * bench.PERIOD_CYCLES)] if reference else []
    records += [("low", [0.0, *failed, 0.0]), ("high", [128e-12, *COUNTED, 1.0])]
    low, high = 0.0, 128e-12
    for _ in range(STEPS):
        middle = (low + high) / 2
        passed = middle >= 37e-12
        records.append(("step", [middle, *(COUNTED if passed else failed), float(passed)]))
        low, high = (low, middle) if passed else (middle, high)
    return records + [("result", [low, high + result_offset])]


def test_period_search_of_seven_steps():
    value, widened = bench.read_period(period_records(), 1.2, "case", TOGGLE)
    assert value == pytest.approx(37.0) and widened == 0


def test_period_result_line_disagrees():
    with pytest.raises(ngspice.RunError, match="result line"):
        bench.read_period(period_records(1e-12), 1.2, "case", TOGGLE)


def test_period_search_at_its_floor_after_widening():
    # Both ends of the first window pass, and so does the floor of the widened one
    counted = [1e-10, *COUNTED, 1.0]
    records = [("low", [226e-12, *counted[1:]]), ("high", [354e-12, *counted[1:]]), ("widen", []),
               ("low", [205e-12, *counted[1:]]), ("high", [546e-12, *counted[1:]]), ("floor", [205e-12])]
    assert bench.read_period(records, 1.2, "case", TOGGLE, timed=False) == (pytest.approx(205.0), 0)
    with pytest.raises(ngspice.RunError, match="floor line"):
        bench.read_period(records[:2] + records[3:], 1.2, "case", TOGGLE, timed=False)


def test_period_deck_floor_is_the_least_legal_period(fixture_netlist):
    deck = bench.period_deck(read_cells()["tspc_div2_1"], read_corners()[0], {0.02: (0.14, 0.065)}, 290)
    assert "if lo le 205.01e-12" in deck.text and "let lo = 205.0e-12" in deck.text


def test_period_search_without_reference_refused():
    with pytest.raises(ngspice.RunError, match="no reference run"):
        bench.read_period(period_records(reference=False), 1.2, "case", TOGGLE)


@pytest.mark.parametrize("edge, passed", [(0.61, True), (0.59, False)])
def test_period_edge_just_past_its_push_out(edge, passed):
    figures = list(COUNTED)
    figures[0] = edge
    assert bench.judge_period([1e-10, *figures, float(passed)], 1.2, TOGGLE) is passed


@pytest.mark.parametrize("rest, passed", [(0.119, True), (0.121, False)])
def test_period_held_q_within_its_rail_band(rest, passed):
    # Divide by 3 from S1,S2 = 0,0: Q holds low at the first rise
    cycle = bench.Cycle(0, (0, 1, 0, 0, 1, 0))
    figures = [value for bit in cycle.after for value in ([1.2, 1.2] if bit else [0.0, 0.0])]
    figures[0] = rest
    assert bench.judge_period([1e-10, *figures, float(passed)], 1.2, cycle) is passed


# ----------------------------------------------------------------------------
# Bisection in ngspice
# ----------------------------------------------------------------------------

# A deck with no transient, whose trial passes at or above a threshold
THRESHOLD_DECK = """* bisection of a threshold
vsource a 0 1
rload a 0 1
.control
set noaskquit
{lines}
quit
.endc
.end
"""

# Window of an estimate of 40 ps: -24 to 104 ps, widened -216 to 296 ps
ESTIMATE_PS = 40


def bisect_threshold(folder, threshold_ps):
    def trial(tag, value):
        return [f"let ok = {value} ge {threshold_ps}e-12", f'echo "char: {tag} $&{value} $&ok"']

    def fail(reason):
        raise ngspice.RunError(f"{folder}: {reason}")

    lines = "\n".join(bench.bisection(trial, ESTIMATE_PS))
    log = ngspice.run(folder, THRESHOLD_DECK.format(lines=lines), "bisection")
    records = ngspice.parse(log, folder)
    hi, widened = bench.read_bisection(records, lambda values: values[1] == 1.0, fail, "the edge", fields=2)
    return hi * 1e12, widened


def test_bisection_inside_window(tmp_path):
    value, widened = bisect_threshold(tmp_path, 37.3)
    assert widened == 0
    assert 37.3 <= value < 37.3 + 128 / 2 ** STEPS


@pytest.mark.parametrize("threshold_ps", [104.5, -24.5])
def test_bisection_just_past_window_widens_once(tmp_path, threshold_ps):
    value, widened = bisect_threshold(tmp_path, threshold_ps)
    assert widened == 1
    assert threshold_ps <= value < threshold_ps + 4 * 128 / 2 ** STEPS


@pytest.mark.parametrize("threshold_ps", [296.5, -216.5])
def test_bisection_just_past_widened_window_fails(tmp_path, threshold_ps):
    with pytest.raises(ngspice.RunError, match="even widened 4 times"):
        bisect_threshold(tmp_path, threshold_ps)


def test_period_deck_load_and_bisection(fixture_netlist):
    corner = read_corners()[0]
    search = bench.Search("hold", "fall", 0.02, 0.02)
    deck = bench.search_deck(read_cells()["tspc_dff_1"], corner, search, ESTIMATE_PS, 1000)
    period = bench.period_deck(read_cells()["tspc_div2_1"], corner, {0.02: (0.05, 0.06)}, ESTIMATE_PS)
    for text in (deck.text, period.text):
        assert text.count('echo "char: widen"') == 1
        assert text.count(f"while step lt {STEPS}") == 1
    assert "cload_1 q_1 0 0.001p" in period.text and "cload_4 q_4 0 0.03p" in period.text
    assert (period.copies, period.cycle, deck.copies, deck.cycle) == (4, True, 1, False)


@pytest.fixture
def fixture_netlist(monkeypatch):
    monkeypatch.setattr(ngspice, "netlist", lambda cell: CASES / f"{cell}.spice")


def test_window_never_holds_the_edge(tmp_path, fixture_netlist):
    corner = read_corners()[0]
    search = bench.Search("setup", "rise", 0.02, 0.02)
    # Both ends of the window and of its widening capture: no edge inside
    deck = bench.search_deck(read_cells()["tspc_dff_1"], corner, search, 3000, 1000)
    log = ngspice.run(tmp_path, deck.text, "search")
    records = ngspice.parse(log, tmp_path)
    assert [key for key, _ in records].count("widen") == 1
    with pytest.raises(ngspice.RunError, match="widened"):
        bench.read_deck(deck, records, corner.vdd, tmp_path)


# ----------------------------------------------------------------------------
# Clock-to-Q of the Liberty file against a plain transient
# ----------------------------------------------------------------------------

PLAIN_DECK = """* plain clock-to-Q transient
{models}
.temp {temp}
.include "{netlist}"
xdut clk d q vdd vss tspc_dff_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl({clock})
vd d 0 pwl(0 0 3n 0 3.02n {vdd} 6n {vdd} 6.02n 0)
cload q 0 {load}p
.control
tran 1p 10n 0 5p
meas tran t_rise when v(q)={half} rise=1 td=4.5n
meas tran t_fall when v(q)={half} fall=1 td=7.5n
let d_rise = t_rise - 5n
let d_fall = t_fall - 8n
echo "char: plain $&d_rise $&d_fall"
quit
.endc
.end
"""


def index_of(text, name):
    template = text.split("lu_table_template (delay_5x5)")[1]
    return [float(v) for v in template.split(f'{name} ("')[1].split('"')[0].split(",")]


def test_liberty_clock_to_q_against_plain_transient(tmp_path):
    corner = read_corners()[0]
    text = (ROOT / "lib" / f"decimator_{corner.name}.lib").read_text()
    slew, load = index_of(text, "index_1")[2], index_of(text, "index_2")[2]
    rise = liberty.read_table(text, "tspc_dff_1", "timing_type : rising_edge", "cell_rise")[2][2]
    fall = liberty.read_table(text, "tspc_dff_1", "timing_type : rising_edge", "cell_fall")[2][2]

    # CLK rises at 1, 5 and 8 ns as straight ramps of the middle slew; D is
    # 1 at the edge at 5 ns and 0 at the edge at 8 ns
    ramp, vdd = slew / 0.6, corner.vdd
    points = [(0, 0)]
    for rise_at, fall_at in ((1, 2.5), (5, 6.5), (8, None)):
        points += [(rise_at - ramp / 2, 0), (rise_at + ramp / 2, vdd)]
        if fall_at is not None:
            points += [(fall_at - ramp / 2, vdd), (fall_at + ramp / 2, 0)]
    clock = " ".join(f"{time:.6g}n {value:g}" for time, value in points)
    models = "\n".join(corner.corner_lines).replace("$PDK_ROOT", str(ngspice.environment()["PDK_ROOT"]))
    deck = PLAIN_DECK.format(models=models, temp=corner.temp, vdd=vdd, half=vdd / 2, clock=clock,
                             netlist=CASES / "tspc_dff_1.spice", load=load)
    records = ngspice.parse(ngspice.run(tmp_path, deck, "plain"), tmp_path)
    plain_rise, plain_fall = ngspice.single(records, "plain", 2, tmp_path)
    assert plain_rise * 1e9 == pytest.approx(rise, rel=0.05, abs=0.002)
    assert plain_fall * 1e9 == pytest.approx(fall, rel=0.05, abs=0.002)


def test_slope_file_worst_row(tmp_path):
    path = tmp_path / "slope_figures.csv"
    path.write_text("cell,clk_slew_ps,where\ntspc_dff_1,520.0,fast_1p32V_m40C\ntspc_div2_1,480.0,fast_1p32V_m40C\n")
    value, note = read_max_transition(path)
    assert value == pytest.approx(0.432) and "tspc_div2_1" in note


def test_slope_file_garbled(tmp_path):
    path = tmp_path / "slope_figures.csv"
    path.write_text("cell,clk_slew_ps,where\ntspc_dff_1,fast,fast_1p32V_m40C\n")
    with pytest.raises(LibraryError):
        read_max_transition(path)


def test_slope_file_missing(tmp_path):
    with pytest.raises(LibraryError):
        read_max_transition(tmp_path / "slope_figures.csv")


def test_slope_file_with_generator_line(tmp_path):
    path = tmp_path / "slope_figures.csv"
    path.write_text("# Written by tools/slope_figures.py from report.json\n"
                    "cell,clk_slew_ps,where\ntspc_div2_1,300.0,fast_1p32V_m40C temp=125\n")
    value, note = read_max_transition(path)
    assert value == pytest.approx(0.27)
    assert note == ("0.9 times the least slope figure, 300 ps from the slope bench of tspc_div2_1 "
                    "run at corner fast_1p32V_m40C with the temperature set to 125 C")


def test_slope_run_at_corner_temperature(tmp_path):
    path = tmp_path / "slope_figures.csv"
    path.write_text("cell,clk_slew_ps,where\ntspc_div2_1,300.0,typ_1p20V_25C\n")
    _, note = read_max_transition(path)
    assert note.endswith("tspc_div2_1 run at corner typ_1p20V_25C")


@pytest.mark.parametrize("where", ["fast_1p32V_m40C temp=hot", "fast_1p32V_m40C vdd=1.5", "temp=125", ""])
def test_slope_run_garbled_where(tmp_path, where):
    path = tmp_path / "slope_figures.csv"
    path.write_text(f"cell,clk_slew_ps,where\ntspc_div2_1,300.0,{where}\n")
    with pytest.raises(LibraryError, match="slope_figures.csv:2"):
        read_max_transition(path)


# ----------------------------------------------------------------------------
# Benches from the definition
# ----------------------------------------------------------------------------

DEFINITIONS = ROOT / "tests" / "cases" / "definitions"


def form(name):
    return cell_from(definition.read(name, DEFINITIONS))


def shift_register(stages):
    # Q shows a captured D after stages - 1 further rises
    pins = [{"name": "CLK", "direction": "input", "clock": True}, {"name": "D", "direction": "input"},
            {"name": "Q", "direction": "output", "function": f"S{stages}"}]
    ffs = [{"state": f"S{k}", "inverse": f"SN{k}", "clocked_on": "CLK",
            "next_state": "D" if k == 1 else f"S{k - 1}"} for k in range(1, stages + 1)]
    table = {"name": "shift", "function": "shift register", "budget": 40, "pin": pins, "ff": ffs,
             "initial": {f"S{k}": 0 for k in range(1, stages + 1)}}
    return cell_from(definition.parse(table, Path("shift.toml"), "shift"))


def test_mc_search_in_state_q0_refused():
    search = bench.Search("setup", "rise", 0.02, 0.02, state="!Q")
    with pytest.raises(bench.BenchError, match=r"MC changes no next state in the state !Q "
                                               r"\(IQ1=0 IQ2=0, IQ1=1 IQ2=0\)"):
        bench.search_waveforms(form("presc23_form"), search, read_corners()[0])


@pytest.mark.parametrize("kind, sense, expected", [
    ("setup", "rise", "low"), ("setup", "fall", "rise"), ("hold", "rise", "rise"), ("hold", "fall", "low")])
def test_mc_search_where_q_is_1(kind, sense, expected):
    # Two rises reach S1,S2 = 01, and Q shows the captured MC one rise later
    plan = bench.capture(form("presc23_form"), bench.Search(kind, sense, 0.02, 0.02))
    assert (plan.loads, plan.observed, plan.expected) == (2, 1, expected)


def test_mc_search_on_the_whole_clock():
    # Phases of 0.1 and 0.15 ns at a least period of 0.3 ns: copies at 0.1
    # and 0.15 ns high, then at 1 ns and 0.1 ns high in 2 ns at 1 and 30 fF,
    # each from 1 ns on
    run = bench.search_waveforms(form("presc23_form"),
                                 bench.Search("setup", "fall", 0.02, 0.02, period=0.3, widths=(0.1, 0.15)),
                                 read_corners()[0])
    assert [copy.suffix for copy in run.copies] == [f"_{k}" for k in range(1, 7)]
    assert all(copy.data for copy in run.copies)
    assert [copy.load for copy in run.copies] == pytest.approx([0.001, 0.001, 0.001, 0.03, 0.001, 0.03])
    assert run.observed == pytest.approx([1.9, 1.9, 7.0, 7.0, 7.0, 7.0]) and run.expected == "rise"
    assert run.stops == pytest.approx([2.2, 2.2, 9.0, 9.0, 9.0, 9.0])
    assert run.samples[0] == pytest.approx([2.5, 2.8]) and run.samples[5] == pytest.approx([11.0, 13.0])
    assert run.end == pytest.approx(13.0)

    # MC = 0 captured in S1,S2 = 01: 10, 01, 10, 01 from the capture on
    assert run.later == (0, 1)
    clocks = [line for line in run.sources if line.startswith("vclk")]
    data = [line for line in run.sources if line.startswith("vmc")]
    assert [line.split()[1] for line in data] == [f"mc_{k}" for k in range(1, 7)]
    assert "{1.6e-9-pvar" in data[0] and "{1.6e-9-pvar" in data[1] and "{5e-9-pvar" in data[2]
    assert "{5e-9-pvar" in data[5]
    assert "pwl(0 0 {1e-9-" in clocks[0] and "{1.1e-9-" in clocks[0] and "{1.15e-9-" in clocks[1]
    assert "pwl(0 0 {1e-9-" in clocks[2] and "{2e-9-" in clocks[2] and "{11e-9-" in clocks[2]
    assert "{1.1e-9-" in clocks[4] and "{3e-9-" in clocks[4] and "{3.1e-9-" in clocks[4]
    assert clocks[2].split()[3:] == clocks[3].split()[3:] and clocks[4].split()[3:] == clocks[5].split()[3:]

    # The last rise of each copy only ends its last sample
    assert "{2.5e-9-" in clocks[0] and "{2.8e-9-" not in clocks[0] and "{13e-9-" not in clocks[2]


@pytest.mark.parametrize("bad, value, passed", [(0, 0.119, True), (0, 0.121, False),
                                                 (1, 1.081, True), (1, 1.079, False)])
def test_later_sample_in_the_band_of_its_rail(bad, value, passed):
    # Later samples of 0 and then 1 at VDD 1.2 V, bands at 0.12 and 1.08 V
    figures = [1.2, 1.2, 1.2, 0.0, 1.2]
    figures[3 + bad] = value
    assert bench.judge([1e-10, *figures, float(passed)], 1.2, "rise", later=(0, 1)) is passed


@pytest.mark.parametrize("widths, period", [((0.15, 0.15), 0.3), ((0.15, 0.151), 0.301)])
def test_capture_clockings_just_past_the_least_period(widths, period):
    # Phases adding up to more than 0.3 ns set the least legal period
    clockings = bench.capture_clockings(bench.Search("setup", "fall", 0.02, 0.02, period=0.3, widths=widths))
    assert clockings == [(0.15, pytest.approx(period)), (1.0, 2.0), (0.15, 2.0)]


def test_capture_clockings_at_both_extreme_splits():
    clockings = bench.capture_clockings(bench.Search("setup", "fall", 0.02, 0.02, period=0.3, widths=(0.1, 0.15)))
    assert clockings == [(0.1, 0.3), (0.15, 0.3), (1.0, 2.0), (0.1, 2.0)]


def test_capture_clockings_run_at_the_sum_of_long_phases():
    clockings = bench.capture_clockings(bench.Search("setup", "fall", 0.02, 0.02, period=0.3, widths=(0.2, 0.25)))
    assert clockings == [(0.2, 0.45), (1.0, 2.0), (0.2, 2.0)]


@pytest.mark.parametrize("period, loads", [(0.3, (0.001,)), (0.300001, (0.001, 0.03)), (2.0, (0.001, 0.03))])
def test_capture_loads_at_both_ends_past_the_least_period(period, loads):
    assert bench.capture_loads(period, 0.3) == pytest.approx(loads)


def test_capture_clockings_merge_the_shortest_high_phase_at_500_mhz():
    clockings = bench.capture_clockings(bench.Search("setup", "fall", 0.02, 0.02, period=2.0, widths=(0.3, 0.4)))
    assert clockings == [(0.3, 2.0), (1.6, 2.0), (1.0, 2.0)]


@pytest.mark.parametrize("period, widths", [(0.0, (0.1, 0.15)), (0.3, ()), (0.3, (0.1, 0.0))])
def test_mc_search_without_period_or_widths_refused(period, widths):
    with pytest.raises(bench.BenchError, match="needs the least period and both pulse widths"):
        bench.search_waveforms(form("presc23_form"),
                               bench.Search("setup", "fall", 0.02, 0.02, period=period, widths=widths),
                               read_corners()[0])


def test_mc_hold_search_starts_at_the_captured_level():
    run = bench.search_waveforms(form("presc23_form"),
                                 bench.Search("hold", "fall", 0.02, 0.02, period=0.3, widths=(0.1, 0.15)),
                                 read_corners()[0])
    data = [line for line in run.sources if line.startswith("vmc")]
    assert data[0].startswith("vmc_1 mc_1 0 pwl(0 {vdd} {1.6e-9+pvar")
    assert data[0].endswith("{vdd} {1.6e-9+pvar+0.0333333e-9/2} 0)")


def test_deferred_search_whose_loads_need_the_other_level_refused():
    # D counts at every rise of a shift register, so a hold search's load
    # rises can't run at the captured level
    with pytest.raises(bench.BenchError, match="reach another state"):
        bench.search_waveforms(shift_register(2),
                               bench.Search("hold", "fall", 0.02, 0.02, period=0.3, widths=(0.1, 0.15)),
                               read_corners()[0])


# ----------------------------------------------------------------------------
# Cycle searches of a divider
# ----------------------------------------------------------------------------

WIDTHS = {0.02: (0.09, 0.15), 0.1: (0.17, 0.17), 0.2: (0.34, 0.34)}


def test_period_clockings_where_a_split_exists():
    # The widened window ends at 0.5 ns: 0.34 + 0.34 ns lies past it
    clockings = bench.period_clockings(WIDTHS, 0.5)
    assert [(c.slew, c.floor, c.high, c.low) for c in clockings] == [
        (0.02, pytest.approx(0.24), 0.09, None), (0.02, pytest.approx(0.24), None, 0.15),
        (0.1, pytest.approx(0.34), 0.17, None), (0.1, pytest.approx(0.34), None, 0.17)]


@pytest.mark.parametrize("top, count", [(0.68, 4), (0.681, 6)])
def test_period_clockings_just_past_the_window(top, count):
    assert len(bench.period_clockings(WIDTHS, top)) == count


def test_period_clockings_keep_the_sharpest_slew():
    assert [c.slew for c in bench.period_clockings(WIDTHS, 0.1)] == [0.02, 0.02]


@pytest.mark.parametrize("widths", [{}, {0.02: (0.09, 0.0)}, {0.02: (float("nan"), 0.1)}])
def test_period_clockings_without_widths_refused(widths):
    with pytest.raises(bench.BenchError):
        bench.period_clockings(widths, 0.5)


def test_width_deck_narrows_every_pulse(fixture_netlist):
    corner = read_corners()[0]
    deck = bench.search_deck(read_cells()["tspc_div2_1"], corner,
                             bench.Search("pulse_low", "fall", 0.02, 0.02, data=0), 90, 2000)
    assert deck.cycle and deck.copies == 2 and deck.expected == bench.Cycle(0, (1, 0) * 3)
    assert ".param period_1 = {max(pvar, 0e-9) + 0.6e-9}" in deck.text
    assert ".param high_2 = {0.6e-9}" in deck.text
    assert "cload_2 q_2 0 0.03p" in deck.text


@pytest.mark.parametrize("swing, passed", [(0.107, True), (0.109, False)])
def test_period_swing_without_push_out(swing, passed):
    # Q falls at the second rise and must reach 9 % of 1.2 V within two periods
    figures = list(COUNTED)
    figures[2] = swing
    assert bench.judge_period([1e-10, *figures, float(passed)], 1.2, TOGGLE, timed=False) is passed


@pytest.mark.parametrize("swing, passed", [(1.093, True), (1.091, False)])
def test_period_rise_inside_its_margin(swing, passed):
    # Q rises at the first rise and must reach 91 % of 1.2 V
    figures = list(COUNTED)
    figures[0] = swing
    assert bench.judge_period([1e-10, *figures, float(passed)], 1.2, TOGGLE, timed=False) is passed


@pytest.mark.parametrize("rest, passed", [(0.107, True), (0.109, False)])
def test_period_held_q_inside_its_margin(rest, passed):
    cycle = bench.Cycle(0, (0, 1, 0, 0, 1, 0))
    figures = [value for bit in cycle.after for value in ([1.2, 1.2] if bit else [0.0, 0.0])]
    figures[0] = rest
    assert bench.judge_period([1e-10, *figures, float(passed)], 1.2, cycle, timed=False) is passed


def test_period_deck_bands_inside_the_width_deck_bands(fixture_netlist):
    corner = read_corners()[0]
    cell = read_cells()["tspc_div2_1"]
    assert corner.vdd == 1.2
    period = bench.period_deck(cell, corner, {0.02: (0.05, 0.06)}, ESTIMATE_PS)
    assert "gt 1.092)" in period.text and "lt 0.108)" in period.text

    # Every rise moves Q in a width search, which judges it on its push-out
    width = bench.search_deck(cell, corner, bench.Search("pulse_low", "fall", 0.02, 0.02, data=0), 90, 2000)
    assert not any(band in width.text for band in ("1.092", "0.108", "1.08)", "0.12)"))


def test_period_search_on_the_count_with_a_reference_refused():
    records = [("reference", [2e-9] + [1e-10] * bench.PERIOD_CYCLES)]
    with pytest.raises(ngspice.RunError, match="count alone"):
        bench.read_period(records, 1.2, "case", TOGGLE, timed=False)


@pytest.mark.parametrize("bad", [0, 1])
def test_period_trial_fails_on_either_copy(bad):
    wrong = COUNTED[:-1] + [1.2]
    values = [1e-10, *(wrong if bad == 0 else COUNTED), *(COUNTED if bad == 0 else wrong), 0.0]
    assert bench.judge_period(values, 1.2, TOGGLE, copies=2) is False


def test_period_trial_of_the_wrong_copy_count_refused():
    with pytest.raises(ngspice.RunError, match="cycle figures"):
        bench.judge_period([1e-10, *(COUNTED * 3), 1.0], 1.2, TOGGLE, copies=2)


@pytest.mark.parametrize("bad", [0, 1])
def test_search_trial_fails_on_either_copy(bad):
    good, wrong = [1.2, 1.2, 1.2], [1.2, 0.5, 1.2]
    values = [1e-10, *(wrong if bad == 0 else good), *(good if bad == 0 else wrong), 0.0]
    assert bench.judge(values, 1.2, "rise") is False


def test_search_trial_garbled_refused():
    with pytest.raises(ngspice.RunError, match="garbled"):
        bench.judge([1e-10, 1.2, 1.2, 1.0], 1.2, "rise")


def three_copy_records():
    records = [("reference", [1e-9, 1e-10, 1.2e-10, 1.1e-10])]
    for tag, value, passed in [("low", 0.0, False), ("high", 128e-12, True)]:
        q = 1.2 if passed else 0.0
        records.append((tag, [value, *([q] * 9), float(passed)]))
    low, high = 0.0, 128e-12
    for _ in range(STEPS):
        middle = (low + high) / 2
        passed = middle >= 37e-12
        q = 1.2 if passed else 0.0
        records.append(("step", [middle, *([q] * 9), float(passed)]))
        low, high = (low, middle) if passed else (middle, high)
    return records + [("result", [low, high])]


def test_search_of_three_copies():
    records = three_copy_records()
    value, reference, _ = bench.read_search(records, 1.2, "rise", "case", copies=3)
    assert value == pytest.approx(37.0) and reference == pytest.approx(1.2e-10)
    with pytest.raises(ngspice.RunError, match="no reference capture"):
        bench.read_search(records, 1.2, "rise", "case", copies=2)


@pytest.mark.parametrize("span, passed", [(0.1225, True), (0.1224, False)])
def test_deferred_reference_just_short_of_the_next_rise(span, passed):
    # The second copy's 120 ps grows by 2 % to 122.4 ps
    spans = (0.3, span, 0.3)
    if passed:
        bench.read_search(three_copy_records(), 1.2, "rise", "case", copies=3, spans=spans)
    else:
        with pytest.raises(ngspice.RunError, match="reaches the next rise"):
            bench.read_search(three_copy_records(), 1.2, "rise", "case", copies=3, spans=spans)


def test_deferred_deck_reference_in_its_widened_window(fixture_netlist):
    search = bench.Search("hold", "fall", 0.02, 0.3, period=0.3, widths=(0.1, 0.15), pin="MC")
    deck = bench.search_deck(read_cells()["presc23_1"], read_corners()[0], search, -100, 1000)
    assert "let reference = 156.0e-12" in deck.text
    assert deck.spans == pytest.approx((0.3, 0.3, 2.0, 2.0, 2.0, 2.0))
    assert "xdut_6 clk_6 mc_6 q_6 vdd vss presc23_1" in deck.text
    assert "cload_3 q_3 0 0.001p" in deck.text and "cload_4 q_4 0 0.03p" in deck.text


def test_capture_whose_q_depends_on_a_late_pin_refused():
    pins = [{"name": "CLK", "direction": "input", "clock": True}, {"name": "D", "direction": "input"},
            {"name": "Q", "direction": "output", "function": "S2"}]
    ffs = [{"state": "S1", "inverse": "SN1", "clocked_on": "CLK", "next_state": "!D"},
           {"state": "S2", "inverse": "SN2", "clocked_on": "CLK", "next_state": "S1 & D"}]
    table = {"name": "late", "function": "late", "budget": 9, "pin": pins, "ff": ffs, "initial": {"S1": 0, "S2": 0}}
    cell = cell_from(definition.parse(table, Path("late.toml"), "late"))
    with pytest.raises(bench.BenchError, match="depends on when D moves on"):
        bench.capture(cell, bench.Search("hold", "rise", 0.02, 0.02))


@pytest.mark.parametrize("pin, other", [("A", "vb b 0 {vdd}"), ("B", "va a 0 {vdd}")])
def test_nand_search_holds_the_other_pin_at_1(pin, other):
    run = bench.search_waveforms(form("nanddff_form"), bench.Search("setup", "rise", 0.02, 0.02, pin=pin),
                                 read_corners()[0])
    assert other in run.sources


def test_search_of_two_data_pins_names_one():
    with pytest.raises(bench.BenchError, match="must name one of A, B"):
        bench.capture(form("nanddff_form"), bench.Search("setup", "rise", 0.02, 0.02))


def test_garbled_search_state_refused():
    with pytest.raises(bench.BenchError, match="state 'Q &'"):
        bench.capture(form("presc23_form"), bench.Search("setup", "rise", 0.02, 0.02, state="Q &"))


def test_capture_shown_at_the_last_allowed_rise():
    plan = bench.capture(shift_register(bench.MAX_RISES + 1), bench.Search("setup", "rise", 0.02, 0.02))
    assert plan.observed == bench.MAX_RISES


def test_capture_shown_past_the_last_allowed_rise_refused():
    with pytest.raises(bench.BenchError, match="Q shows it within"):
        bench.capture(shift_register(bench.MAX_RISES + 2), bench.Search("setup", "rise", 0.02, 0.02))


def test_delay_levels_of_the_nand():
    levels, qs = bench.delay_levels(form("nanddff_form"))
    assert levels == (0, 0) and qs == [1, 0, 1]


def test_delay_edges_of_the_prescaler_divide_by_2():
    # 10 to 01 at the second rise, 01 to 10 with MC = 0 at the third
    assert bench.delay_levels(form("presc23_form")) == ((0,), [0, 1, 0])
    assert bench.delay_edges(form("presc23_form")) == [(6.0, "rise"), (11.0, "fall")]


def test_period_samples_of_both_moduli():
    prescaler = form("presc23_form")
    assert bench.period_samples(prescaler, (0,), 6) == [0, 1] * 3
    assert bench.period_samples(prescaler, (1,), 6) == [0, 1, 0, 0, 1, 0]


def test_nand_leakage_states():
    states = bench.leakage_states(form("nanddff_form"))
    assert len(states) == 16
    assert all(state["rises"] == 1 and form("nanddff_form").machine.step((0,), state["held"]) == (state["Q"],)
               for state in states)


# ----------------------------------------------------------------------------
# Least period over both moduli
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("periods", [{0: 310.0, 1: 355.0}, {0: 355.0, 1: 310.0}])
def test_worst_period_takes_the_larger_modulus(periods):
    assert build.worst_period(form("presc23_form"), periods) == 355.0


def test_worst_period_missing_modulus_refused():
    with pytest.raises(build.PlanError, match="MC=1"):
        build.worst_period(form("presc23_form"), {0: 310.0})


def test_worst_period_garbled_refused():
    with pytest.raises(build.PlanError, match="out of range"):
        build.worst_period(form("presc23_form"), {0: 310.0, 1: float("nan")})


# ----------------------------------------------------------------------------
# Least pulse widths over both moduli
# ----------------------------------------------------------------------------

def width_results(high, low):
    """Chain results of presc23_1's width searches, each held input's own."""
    done = {}
    for kind, sense, values in (("pulse_high", "rise", high), ("pulse_low", "fall", low)):
        for data, value in enumerate(values):
            done[("presc23_form", "typ", "chain", kind, sense, None, data)] = ({(0.02, 0.1): value}, 10)
    return done


@pytest.mark.parametrize("high, low", [((91.0, 88.0), (150.0, 160.0)), ((88.0, 91.0), (160.0, 150.0))])
def test_least_widths_take_the_worse_modulus(high, low):
    corner = read_corners()[0]
    done = {(key[0], corner.name, *key[2:]): value for key, value in width_results(high, low).items()}
    assert build.least_widths(form("presc23_form"), corner, done, (0.1,)) == {0.1: (0.091, 0.16)}


def test_least_widths_missing_modulus_refused():
    corner = read_corners()[0]
    done = {(key[0], corner.name, *key[2:]): value for key, value in width_results((91.0,), (150.0,)).items()}
    with pytest.raises(build.PlanError, match="pulse_high width at CLK slew 0.1 ns is missing"):
        build.least_widths(form("presc23_form"), corner, done, (0.1,))


# ----------------------------------------------------------------------------
# Searches where Q holds
# ----------------------------------------------------------------------------

def held_trial(tag, value, passed):
    q = 0.0 if passed else 1.2
    return (tag, [value, q, q, q, 1.0 if passed else 0.0])


def held_records(reference):
    records = reference + [held_trial("low", 0.0, False), held_trial("high", 128e-12, True)]
    low, high = 0.0, 128e-12
    for _ in range(STEPS):
        middle = (low + high) / 2
        passed = middle >= 37e-12
        records.append(held_trial("step", middle, passed))
        low, high = (low, middle) if passed else (middle, high)
    return records + [("result", [low, high])]


def test_search_where_q_holds_low():
    records = held_records([held_trial("reference", 1e-9, True)])
    value, reference, _ = bench.read_search(records, 1.2, "low", "case")
    assert value == pytest.approx(37.0) and reference is None


def test_search_where_q_holds_without_reference_refused():
    with pytest.raises(ngspice.RunError, match="no reference capture"):
        bench.read_search(held_records([]), 1.2, "low", "case")


def test_search_where_q_moves_in_the_reference_refused():
    with pytest.raises(ngspice.RunError, match="does not stay low"):
        bench.read_search(held_records([held_trial("reference", 1e-9, False)]), 1.2, "low", "case")


def test_missing_data_charge_refused():
    names = ["d_rise", "s_rise", "c_mcr"]
    with pytest.raises(ngspice.RunError, match="no c_mcf"):
        bench.read_points(ngspice.parse("char: point 0.001 1e-10 2e-11 1e-15\n", "case"), (0.001,), names,
                          1.2, "case", pins=("MC",))


@pytest.mark.parametrize("rest, passed", [(0.119, True), (0.121, False)])
def test_held_q_within_its_rail_band(rest, passed):
    # 10 % of 1.2 V is 0.12 V
    assert bench.judge([0.0, 0.0, rest, 0.0, float(passed)], 1.2, "low") is passed


@pytest.mark.parametrize("rest, passed", [(1.081, True), (1.079, False)])
def test_held_high_q_within_its_rail_band(rest, passed):
    assert bench.judge([0.0, 1.2, rest, 1.2, float(passed)], 1.2, "high") is passed


# ----------------------------------------------------------------------------
# Slews a period search leaves out
# ----------------------------------------------------------------------------

# An estimate of 290 ps opens a window up to 354 ps, so 0.34 ns at 0.1 ns is
# in it and 0.68 ns at 0.2 ns is not
@pytest.mark.parametrize("period_ps, missed", [(679.0, []), (680.0, [0.2])])
def test_left_out_split_just_past_the_result(period_ps, missed):
    assert bench.left_out_splits(WIDTHS, 290, period_ps) == missed
