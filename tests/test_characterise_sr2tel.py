from pathlib import Path

import pytest

from tel import definition, specify
from tel.characterise import constraints, decks, flow, liberty, plan
from tel.characterise.measure import Waves
from tel.characterise.plan import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CORNER = plan.Corner("typ_1p20V_25C", "tt", 1.2, 25)


@pytest.fixture
def converter(tmp_path):
    (tmp_path / "SR2TEL_X1.spice").write_text(".subckt SR2TEL_X1 D CLK Y Y_N VDD VSS\n.ends\n")
    (tmp_path / "SR2TEL_X1.lef").write_text("MACRO SR2TEL_X1\n  SIZE 5.76 BY 7.56 ;\nEND SR2TEL_X1\n")
    return plan.load_cell("SR2TEL_X1", tmp_path, tmp_path)


# arcs split by when

def test_clock_arcs_are_split_by_the_value_of_d(converter):
    arcs = {arc.name: arc for arc in converter.arcs}
    assert sorted(arcs) == ["CLK_Y_D0", "CLK_Y_D1", "CLK_Y_N_D0", "CLK_Y_N_D1"]
    assert arcs["CLK_Y_D1"].condition == "D"
    assert arcs["CLK_Y_N_D0"].condition == "!D"
    assert arcs["CLK_Y_D1"].states == ({"D": 1},)
    assert all(arc.edges == ("rise", "fall") for arc in converter.arcs)
    assert converter.conditions == ("D",)


def test_cells_without_conditions_keep_their_arcs(tmp_path):
    (tmp_path / "TEL_INV.spice").write_text(".subckt TEL_INV A A_N CLK Y Y_N VDD VSS\n.ends\n")
    cell = plan.load_cell("TEL_INV", tmp_path, ROOT / "lef")
    assert sorted(arc.name for arc in cell.arcs) == ["A_N_Y", "A_Y_N", "CLK_Y", "CLK_Y_N"]
    assert all(arc.when == () for arc in cell.arcs)


def test_a_condition_that_a_function_names_is_refused(tmp_path):
    (tmp_path / "TEL_INV.spice").write_text(".subckt TEL_INV A A_N CLK Y Y_N VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="appears in a function"):
        plan.load_cell("TEL_INV", tmp_path, ROOT / "lef", conditions={"TEL_INV": ("A",)})


def test_a_condition_that_is_no_input_is_refused(converter, tmp_path):
    with pytest.raises(CharacteriseError, match="not a data input"):
        plan.load_cell("SR2TEL_X1", tmp_path, tmp_path, conditions={"SR2TEL_X1": ("CLK",)})


def test_arcs_of_one_value_share_one_deck(converter):
    groups = flow.shared_groups(converter.arcs)
    assert [[arc.name for arc in group] for group in groups] == [["CLK_Y_D1", "CLK_Y_N_D1"],
                                                                ["CLK_Y_D0", "CLK_Y_N_D0"]]
    deck = flow.shared_deck(converter, CORNER, groups[0], (0.02, 0.05), (0.001,))
    assert deck.name == "table_CLK_Y_D1_CLK_Y_N_D1"
    assert len(deck.runs) == 2
    assert [window.key[0] for window in deck.runs[0].windows] == ["CLK_Y_D1", "CLK_Y_D1", "CLK_Y_N_D1", "CLK_Y_N_D1"]
    assert deck.runs[0].state == {"D": 1}


def test_arcs_of_two_values_in_one_deck_are_refused(converter):
    with pytest.raises(CharacteriseError, match="do not share one run"):
        flow.shared_deck(converter, CORNER, converter.arcs[:2], (0.02,), (0.001,))


def _figures(arcs, delays):
    figures = {}
    for arc in arcs:
        for state, value in delays:
            for edge in arc.edges:
                figures[(arc.name, tuple(sorted(state.items())), 0.05, 0.005, edge)] = \
                    {"delay": value, "slew": value / 2, "energy": 1.0}
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_each_arc_keeps_its_own_rail_and_not_the_slower_one(converter, order):
    asserted, late = ({"D": 1}, 1.0e-10), ({"D": 0}, 4.0e-10)
    arcs = {arc.name: arc for arc in converter.arcs}
    figures = _figures(converter.arcs, [asserted, late][::order])
    fast = flow.tables(arcs["CLK_Y_D1"], list(arcs["CLK_Y_D1"].states), figures, (0.05,), (0.005,))
    slow = flow.tables(arcs["CLK_Y_D0"], list(arcs["CLK_Y_D0"].states), figures, (0.05,), (0.005,))
    assert fast["rise"]["delay"] == [[1.0e-10]]
    assert slow["rise"]["delay"] == [[4.0e-10]]


# measuring the rails

def _waves(y_rises=True):
    time = [0.0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    columns = {"time": time,
               "v(clk)": [0, 0, 1.2, 1.2, 1.2, 1.2],
               "v(d)": [0, 0, 0, 1.2, 1.2, 1.2],
               "v(y)": [0, 0, 0, 0, 1.2, 1.2] if y_rises else [0.0] * 6,
               "v(y_n)": [0, 0, 0, 1.2, 1.2, 1.2]}
    return Waves(list(columns), columns)


def test_rail_crossings_are_taken_at_half_the_supply(converter):
    window = decks.Window("rails", "D", "rise", 0.0, 5e-10)
    found = decks._rails(window, converter, _waves(), 1.2, flow.THRESHOLDS, "case")
    assert found["clock"] == pytest.approx(1.5e-10)
    assert found["data"] == pytest.approx(2.5e-10)
    assert found["Y"] == pytest.approx(3.5e-10)
    assert found["Y_N"] == pytest.approx(2.5e-10)


def test_a_rail_that_never_rises_is_an_error(converter):
    window = decks.Window("rails", "D", "rise", 0.0, 5e-10)
    with pytest.raises(Exception, match="Y never crosses"):
        decks._rails(window, converter, _waves(y_rises=False), 1.2, flow.THRESHOLDS, "case")


# pass criterion

def test_the_judged_value_is_the_new_one_for_setup_and_the_old_one_for_hold():
    assert constraints.judged_value("setup", "rise") == 1
    assert constraints.judged_value("setup", "fall") == 0
    assert constraints.judged_value("hold", "rise") == 0
    assert constraints.judged_value("hold", "fall") == 1
    with pytest.raises(CharacteriseError):
        constraints.judged_value("recovery", "rise")


def test_the_margin_is_the_late_rail_less_the_asserted_one(converter):
    crossings = {"Y": 1.0e-10, "Y_N": 4.0e-10}
    assert constraints.margin(converter, 1, crossings) == pytest.approx(3.0e-10)
    assert constraints.margin(converter, 0, crossings) == pytest.approx(-3.0e-10)


def test_a_margin_at_the_share_passes_and_just_under_it_fails():
    delta = 300e-12
    assert constraints.passes(0.8 * delta, delta)
    assert not constraints.passes(0.8 * delta - 0.01e-12, delta)


def test_the_wrong_order_fails_however_wide():
    assert not constraints.passes(-300e-12, 300e-12)


def test_a_delta_that_is_not_positive_is_an_error():
    with pytest.raises(CharacteriseError, match="nominal delta"):
        constraints.passes(1e-12, 0.0)


# the search

def _run_search(search, edge):
    while not search.finished:
        offset = search.middle()
        search.record(offset, offset >= edge, offset - edge)
    return search.result("case")


@pytest.mark.parametrize("edge", [-43.0e-12, 254.7e-12])
def test_the_search_ends_on_the_passing_side_within_its_step(edge):
    search = constraints.Search(-600e-12, 600e-12, 10)
    search.check_ends(False, True, 1.0, "case")
    found = _run_search(search, edge)
    assert edge <= found <= edge + 1200e-12 / 2 ** 10


def test_a_search_whose_failing_end_passes_is_an_error():
    search = constraints.Search(-600e-12, 600e-12, 10)
    with pytest.raises(CharacteriseError, match="failing end"):
        search.check_ends(True, True, 1.0, "case")


def test_a_search_whose_passing_end_fails_is_an_error():
    search = constraints.Search(-600e-12, 600e-12, 10)
    with pytest.raises(CharacteriseError, match="passing end"):
        search.check_ends(False, False, None, "case")


def test_a_search_that_never_passes_inside_is_an_error_not_an_end():
    # the ends were never judged, so no step has passed and no margin stands
    search = constraints.Search(-600e-12, 600e-12, 3)
    while not search.finished:
        search.record(search.middle(), False, -1.0)
    with pytest.raises(CharacteriseError, match="no offset of the search passed"):
        search.result("case")


def test_a_search_stopped_early_is_an_error():
    search = constraints.Search(-600e-12, 600e-12, 3)
    search.check_ends(False, True, 1.0, "case")
    search.record(search.middle(), True, 1.0)
    with pytest.raises(CharacteriseError, match="ran 1 of 3"):
        search.result("case")


def test_a_step_past_the_count_is_an_error():
    search = constraints.Search(-600e-12, 600e-12, 1)
    search.record(search.middle(), True, 1.0)
    with pytest.raises(CharacteriseError, match="step 2 of 1"):
        search.record(search.middle(), True, 1.0)


def test_an_offset_outside_the_bracket_is_an_error():
    search = constraints.Search(-600e-12, 600e-12, 4)
    with pytest.raises(CharacteriseError, match="outside"):
        search.record(600e-12, True, 1.0)


def test_an_empty_bracket_is_an_error():
    with pytest.raises(CharacteriseError, match="empty"):
        constraints.Search(100e-12, 100e-12)


def test_a_search_of_no_steps_is_an_error():
    with pytest.raises(CharacteriseError, match="0 steps"):
        constraints.Search(-1e-10, 1e-10, 0)


def test_the_brackets_change_d_after_the_late_rail_or_before_clk_moves():
    late, data_ramp, clock_ramp = 400e-12, 100e-12, 50e-12
    low, high = constraints.bracket("setup", data_ramp, clock_ramp, late)
    assert low == pytest.approx(-(late + data_ramp / 2 + constraints.GUARD))
    assert high == pytest.approx((data_ramp + clock_ramp) / 2 + constraints.GUARD)
    low, high = constraints.bracket("hold", data_ramp, clock_ramp, late)
    assert (low, high) == (pytest.approx(-(data_ramp + clock_ramp) / 2 - constraints.GUARD),
                           pytest.approx(late + data_ramp / 2 + constraints.GUARD))


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
def test_an_offset_run_puts_d_at_its_offset_from_the_clock_crossing(converter, kind, sign):
    point = (kind, "rise", 1.0, 0.02)
    run = constraints.offset_run(converter, point, 120e-12, 400e-12, flow.ramp, 0, ("step", *point))
    clock = next(edge for edge in run.edges if edge.pin == "CLK")
    data = next(edge for edge in run.edges if edge.pin == "D")
    assert (data.start + data.ramp / 2) - (clock.start + clock.ramp / 2) == pytest.approx(sign * 120e-12)
    assert min(clock.start, data.start) >= constraints.START - 1e-18
    assert run.state == {"D": 0}
    assert run.windows[0].stop > clock.start + clock.ramp / 2 + 400e-12


def _plan(converter, deltas):
    search_plan = constraints.Plan(converter, CORNER, flow.SLEWS, flow.ramp, steps=2)
    figures = {}
    for clock_slew in search_plan.slews:
        for value in (1, 0):
            asserted, late = ("Y", "Y_N") if value else ("Y_N", "Y")
            figures[("nominal", value, clock_slew)] = {"clock": 0.0, asserted: 1e-10,
                                                        late: 1e-10 + deltas[value]}
    return search_plan, figures


def test_a_nominal_run_in_the_wrong_order_is_an_error(converter):
    search_plan, figures = _plan(converter, {1: 300e-12, 0: -5e-12})
    with pytest.raises(CharacteriseError, match="Y rises before Y_N"):
        search_plan.take_nominal(figures)


@pytest.mark.parametrize("deltas", [{1: 300e-12, 0: 250e-12}, {1: 250e-12, 0: 300e-12}])
def test_each_search_is_judged_against_the_delta_of_its_own_value(converter, deltas):
    search_plan, figures = _plan(converter, deltas)
    search_plan.take_nominal(figures)
    point = ("setup", "rise", 0.02, 0.02)
    needed = 0.8 * deltas[1]
    assert search_plan.judge(point, {"Y": 0.0, "Y_N": needed})[0]
    assert not search_plan.judge(point, {"Y": 0.0, "Y_N": needed - 0.1e-12})[0]
    point = ("setup", "fall", 0.02, 0.02)
    needed = 0.8 * deltas[0]
    assert search_plan.judge(point, {"Y_N": 0.0, "Y": needed})[0]
    assert not search_plan.judge(point, {"Y_N": 0.0, "Y": needed - 0.1e-12})[0]


@pytest.mark.parametrize("deltas", [{1: 300e-12, 0: 250e-12}, {1: 250e-12, 0: 300e-12}])
def test_the_bracket_reaches_past_the_later_of_the_two_late_rails(converter, deltas):
    search_plan, figures = _plan(converter, deltas)
    search_plan.take_nominal(figures)
    assert search_plan.late(0.02) == pytest.approx(1e-10 + 300e-12)


def test_a_missing_end_figure_is_an_error(converter):
    search_plan, figures = _plan(converter, {1: 300e-12, 0: 300e-12})
    search_plan.take_nominal(figures)
    search_plan.ends()
    with pytest.raises(CharacteriseError, match="no figure at an end"):
        search_plan.take_ends({})


def test_constraint_tables_are_three_by_three_from_the_delay_index():
    assert constraints.slews_of(flow.SLEWS) == (0.02, 0.15, 1.0)
    with pytest.raises(CharacteriseError):
        constraints.slews_of((0.02, 0.05))


# Liberty and specify

def _result(converter):
    slews, loads = (0.02, 0.05), (0.001, 0.005)
    result = flow.Result(converter, CORNER, slews, loads)
    for arc in converter.arcs:
        asserted = (arc.output == "Y") == (arc.when == (("D", 1),))
        rise = 1.0e-10 if asserted else 4.0e-10
        result.tables[arc.name] = {
            edge: {"delay": [[rise if edge == "rise" else 0.9e-10] * 2 for _ in slews],
                   "slew": [[5e-11, 6e-11] for _ in slews],
                   "energy": [[1e-15, 2e-15] for _ in slews]}
            for edge in arc.edges}
    result.capacitance = {pin: {"rise": 1e-15, "fall": 1.2e-15} for pin in converter.inputs}
    result.leakage = [({"D": 0, "CLK": 0}, 1.5e-10)]
    result.constraint_slews = (0.02, 0.15, 1.0)
    values = {("setup", "rise"): -0.043e-9, ("setup", "fall"): -0.049e-9,
              ("hold", "rise"): 0.255e-9, ("hold", "fall"): 0.234e-9}
    result.constraints = {key: [[value + 1e-12 * (row + column) for column in range(3)] for row in range(3)]
                          for key, value in values.items()}
    return result


def test_the_liberty_carries_when_on_each_clock_arc_and_the_constraints_of_d(converter):
    result = _result(converter)
    text = liberty.library([result], CORNER, flow.THRESHOLDS, "test", "ramp")
    library = specify.parse(text, "case")
    assert library.named("lu_table_template")[-1].arguments == ["constraint_3x3"]
    cell = library.named("cell")[0]
    pins = {pin.arguments[0]: pin for pin in cell.named("pin")}
    whens = [timing.attributes["when"] for timing in pins["Y"].named("timing")]
    assert whens == ["D", "!D"]
    assert [power.attributes["when"] for power in pins["Y"].named("internal_power")] == ["D", "!D"]
    kinds = [timing.attributes["timing_type"] for timing in pins["D"].named("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    assert all(timing.attributes["related_pin"] == "CLK" for timing in pins["D"].named("timing"))


def test_a_liberty_without_a_constraint_table_is_an_error(converter):
    result = _result(converter)
    del result.constraints[("hold", "fall")]
    with pytest.raises(CharacteriseError, match="no hold table of D fall"):
        liberty.library([result], CORNER, flow.THRESHOLDS, "test", "ramp")


def test_specify_gives_conditional_delays_and_setuphold_at_the_nearest_points(converter):
    result = _result(converter)
    library = specify.parse(liberty.library([result], CORNER, flow.THRESHOLDS, "test", "ramp"), "case")
    lines = specify.specify_lines(library, definition.load("SR2TEL_X1"), "case")
    assert lines == [
        "if (D) (CLK => Y) = (0.100, 0.090);",
        "if (!D) (CLK => Y) = (0.400, 0.090);",
        "if (D) (CLK => Y_N) = (0.400, 0.090);",
        "if (!D) (CLK => Y_N) = (0.100, 0.090);",
        "ifnone (CLK => Y) = (0.400, 0.090);",
        "ifnone (CLK => Y_N) = (0.400, 0.090);",
        "$setuphold(posedge CLK, posedge D, -0.043, 0.255);",
        "$setuphold(posedge CLK, negedge D, -0.049, 0.234);",
    ]


def test_specify_refuses_a_setup_without_its_hold(converter):
    result = _result(converter)
    text = liberty.library([result], CORNER, flow.THRESHOLDS, "test", "ramp").replace("hold_rising", "setup_rising")
    with pytest.raises(specify.LibertyError, match="no hold table"):
        specify.specify_lines(specify.parse(text, "case"), definition.load("SR2TEL_X1"), "case")


def test_specify_refuses_a_timing_type_it_does_not_read(converter):
    result = _result(converter)
    text = liberty.library([result], CORNER, flow.THRESHOLDS, "test", "ramp").replace("hold_rising", "recovery_rising")
    with pytest.raises(specify.LibertyError, match="recovery_rising is not read"):
        specify.specify_lines(specify.parse(text, "case"), definition.load("SR2TEL_X1"), "case")


@pytest.mark.parametrize("when", ["D|CLK", "D & ", "(D)"])
def test_specify_refuses_a_condition_it_cannot_write(when):
    with pytest.raises(specify.LibertyError, match="not a product of pins"):
        specify._condition(when, "case")


def test_the_other_cells_keep_their_verilog_to_the_byte(tmp_path):
    specify.write(["TEL_INV", "TEL_AND2"], ROOT / "lib" / "tel_typ_1p20V_25C.lib", tmp_path, "tel_typ_1p20V_25C.lib")
    for name in ("TEL_INV", "TEL_AND2"):
        assert (tmp_path / f"{name}.v").read_text() == (ROOT / "verilog" / f"{name}.v").read_text()
