import pytest

from tel import definition, specify
from tel.characterise import constraints, decks, flow, liberty, plan, register
from tel.characterise.measure import Waves
from tel.characterise.plan import CharacteriseError
from tel.railtime.block import read_sdc_clock

CORNER = plan.Corner("typ_1p20V_25C", "tt", 1.2, 25)
DELTAS = {1: 300e-12, 0: 250e-12}


@pytest.fixture
def dffr(tmp_path):
    (tmp_path / "TEL_DFFR.spice").write_text(".subckt TEL_DFFR D D_N CLK RESET_B Q Q_N VDD VSS\n.ends\n")
    (tmp_path / "TEL_DFFR.lef").write_text("MACRO TEL_DFFR\n  SIZE 14.4 BY 7.56 ;\nEND TEL_DFFR\n")
    return plan.load_cell("TEL_DFFR", tmp_path, tmp_path)


# arcs

def test_each_rail_is_timed_in_both_stored_bits(dffr):
    arcs = {arc.name: arc for arc in dffr.arcs}
    assert sorted(arcs) == ["CLK_Q_IQ0", "CLK_Q_IQ1", "CLK_Q_N_IQ0", "CLK_Q_N_IQ1"]
    assert all(arc.stored == arc.when[0][1] and arc.when[0][0] == "IQ" for arc in dffr.arcs)
    assert arcs["CLK_Q_IQ1"].condition == "IQ" and arcs["CLK_Q_IQ0"].condition == "!IQ"
    assert all(arc.edges == ("rise", "fall") for arc in dffr.arcs)
    assert arcs["CLK_Q_IQ0"].states == ({"D": 0, "D_N": 0, "RESET_B": 1},)


def test_the_two_stored_bits_never_share_a_deck(dffr):
    groups = flow.shared_groups(dffr.arcs)
    assert [[arc.name for arc in group] for group in groups] == [["CLK_Q_IQ1", "CLK_Q_N_IQ1"], ["CLK_Q_IQ0", "CLK_Q_N_IQ0"]]
    with pytest.raises(CharacteriseError, match="do not share one run"):
        flow.shared_deck(dffr, CORNER, [groups[0][0], groups[1][0]], (0.05,), (0.005,))


@pytest.mark.parametrize("stored, rail", [(0, "D_N"), (1, "D")])
def test_a_timed_edge_follows_the_capture_that_stores_its_bit(dffr, stored, rail):
    arc = next(arc for arc in dffr.arcs if arc.stored == stored)
    run = flow.arc_run(dffr, arc, arc.states[0], 0.05, 0.005, 0)
    stores = [edge for edge in run.edges if edge.pin == rail]
    assert [edge.direction for edge in stores] == ["rise", "fall"]
    assert not any(edge.pin == ("D" if rail == "D_N" else "D_N") for edge in run.edges)
    timed = run.windows[0].start
    assert all(edge.start + edge.ramp < timed for edge in run.edges if edge.pin != "CLK")
    reset = next(edge for edge in run.edges if edge.pin == "RESET_B")
    assert reset.direction == "rise" and reset.start < stores[0].start


def test_a_register_whose_outputs_carry_data_is_refused(tmp_path):
    (tmp_path / "TEL_INV.spice").write_text(".subckt TEL_INV A A_N CLK Y Y_N VDD VSS\n.ends\n")
    (tmp_path / "TEL_INV.lef").write_text("MACRO TEL_INV\n  SIZE 3.36 BY 7.56 ;\nEND TEL_INV\n")
    with pytest.raises(CharacteriseError, match="settle to CLK"):
        plan.load_cell("TEL_INV", tmp_path, tmp_path, registers={"TEL_INV": plan.Register("A", "A_N", "A")})


def test_register_pins_that_are_not_three_data_inputs_are_refused(dffr, tmp_path):
    with pytest.raises(CharacteriseError, match="not three data inputs"):
        plan.load_cell("TEL_DFFR", tmp_path, tmp_path, registers={"TEL_DFFR": plan.Register("D", "D_N", "CLK")})


# values, brackets and runs

def test_the_data_and_judged_values_of_each_kind():
    table = {(kind, role): (register.data_value(kind, role), register.judged_value(kind, role))
             for kind, role in register.KINDS}
    assert table == {("setup", "true"): (1, 1), ("setup", "false"): (0, 0), ("hold", "true"): (1, 1),
                     ("hold", "false"): (0, 0), ("recovery", "reset"): (1, 1), ("removal", "reset"): (1, 0),
                     ("pulse", "change_1"): (1, 1), ("pulse", "repeat_1"): (1, 1),
                     ("pulse", "change_0"): (0, 0), ("pulse", "repeat_0"): (0, 0),
                     ("reset_pulse", "after_0p25"): (1, 0), ("reset_pulse", "after_0p5"): (1, 0),
                     ("reset_pulse", "after_1p0"): (1, 0)}
    with pytest.raises(CharacteriseError):
        register.judged_value("width", "change_1")
    for kind_function in (register.data_value, register.judged_value, register.stored_before):
        with pytest.raises(CharacteriseError, match="reset pulse after_3p0 is not at a known place"):
            kind_function("reset_pulse", "after_3p0")
    with pytest.raises(CharacteriseError):
        register.data_value("setup", "reset")
    for kind_function in (register.data_value, register.judged_value, register.stored_before):
        with pytest.raises(CharacteriseError, match="pulse of a clock capture"):
            kind_function("pulse", "clock")


def test_the_bit_stored_before_each_kind():
    before = {(kind, role): register.stored_before(kind, role) for kind, role in register.KINDS}
    assert before == {("setup", "true"): 0, ("setup", "false"): 1, ("hold", "true"): 0, ("hold", "false"): 1,
                      ("recovery", "reset"): 0, ("removal", "reset"): 0, ("pulse", "change_1"): 0,
                      ("pulse", "repeat_1"): 1, ("pulse", "change_0"): 1, ("pulse", "repeat_0"): 0,
                      ("reset_pulse", "after_0p25"): 1, ("reset_pulse", "after_0p5"): 1,
                      ("reset_pulse", "after_1p0"): 1}


def test_every_bit_stored_before_a_pulse_comes_from_a_capture_but_a_changed_0():
    by_capture = {role for role in register.PULSE_ROLES if register.stored_by_capture("pulse", role)}
    assert by_capture == {"repeat_1", "change_0", "repeat_0"}
    assert not register.stored_by_capture("recovery", "reset")
    assert all(register.stored_by_capture("reset_pulse", role) for role in register.RESET_PULSE_PLACES)
    assert register.stored_by_capture("setup", "false") and not register.stored_by_capture("setup", "true")


def test_the_brackets_of_each_kind():
    data_ramp, clock_ramp, late = 100e-12, 50e-12, 400e-12
    after = 75e-12 + register.GUARD
    assert register.bracket("setup", data_ramp, clock_ramp, late) == (pytest.approx(-after),
                                                                        pytest.approx(after + register.REACH))
    assert register.bracket("hold", data_ramp, clock_ramp, late) == (pytest.approx(-after - register.REACH),
                                                                       pytest.approx(after))
    for kind in ("recovery", "removal"):
        low, high = register.bracket(kind, data_ramp, clock_ramp, late)
        assert (low, high) == (pytest.approx(-after - register.REACH), pytest.approx(after + register.REACH))
    assert register.bracket("pulse", data_ramp, clock_ramp, late) == (
        pytest.approx(clock_ramp + register.FLOOR), pytest.approx(clock_ramp + late + register.REACH))
    with pytest.raises(CharacteriseError):
        register.bracket("width", data_ramp, clock_ramp, late)


def _middle(run, pin, direction, which=-1):
    edges = [edge for edge in run.edges if edge.pin == pin and edge.direction == direction]
    edge = edges[which]
    return edge.start + edge.ramp / 2


def _capture_fall(run):
    return _middle(run, "CLK", "fall")


TIMING = register.Timing(300e-12, 100e-12, 400e-12)


@pytest.mark.parametrize("kind, role, pin, direction, sign", [
    ("setup", "true", "D", "rise", -1), ("setup", "false", "D_N", "rise", -1),
    ("hold", "true", "D", "fall", 1), ("hold", "false", "D_N", "fall", 1),
    ("recovery", "reset", "RESET_B", "rise", -1), ("removal", "reset", "RESET_B", "rise", 1)])
def test_a_capture_run_puts_its_edge_at_the_offset_from_the_clock_fall(dffr, kind, role, pin, direction, sign):
    point = (kind, role, 0.15, 0.02)
    run = register.capture_run(dffr, point, 120e-12, TIMING, flow.ramp, 0, ("step", *point))
    which = 0 if kind in ("setup", "hold") else -1
    assert _middle(run, pin, direction, which) - _capture_fall(run) == pytest.approx(sign * 120e-12)
    launch = run.windows[0].launch
    assert all(edge.start + edge.ramp <= launch for edge in run.edges if edge.pin != "CLK")
    clock = [edge for edge in run.edges if edge.pin == "CLK"]
    assert [edge.direction for edge in clock][-1] == "rise" and clock[-1].start == launch


def test_the_launch_waits_for_the_delay_stage_after_the_clock_fall(dffr):
    point = ("setup", "true", 0.15, 0.02)
    launches = {}
    for late in (400e-12, 1.2e-9):
        timing = register.Timing(300e-12, 100e-12, late)
        run = register.capture_run(dffr, point, 50e-12, timing, flow.ramp, 0, ("step", *point))
        fall = [edge for edge in run.edges if edge.pin == "CLK" and edge.direction == "fall"][-1]
        launches[late] = run.windows[0].launch - (fall.start + fall.ramp)
    assert launches[1.2e-9] == pytest.approx(register.LATE_ALLOWANCE * 1.2e-9 + register.SETTLE)
    assert launches[400e-12] < launches[1.2e-9]


def test_the_late_rail_follows_the_asserted_one_by_the_nominal_delta(dffr):
    point = ("setup", "true", 0.02, 0.02)
    run = register.capture_run(dffr, point, 400e-12, TIMING, flow.ramp, 0, ("step", *point))
    assert _middle(run, "D_N", "rise") - _middle(run, "D", "rise") == pytest.approx(TIMING.delta)


@pytest.mark.parametrize("kind, role, offset", [("setup", "true", 400e-12), ("recovery", "reset", 120e-12),
                                                ("removal", "reset", -80e-12), ("pulse", "change_1", 900e-12)])
def test_the_pair_discharges_after_the_clock_fall(dffr, kind, role, offset):
    point = (kind, role, 0.02, 0.15) if kind != "pulse" else (kind, role, None, 0.15)
    run = register.capture_run(dffr, point, offset, TIMING, flow.ramp, 0, ("step", *point))
    falls = [_middle(run, pin, "fall") for pin in ("D", "D_N")]
    assert falls == pytest.approx([_capture_fall(run) + register.DISCHARGE] * 2)


def test_a_late_rail_that_would_rise_after_the_discharge_stays_low(dffr):
    point = ("setup", "true", 0.15, 0.02)
    run = register.capture_run(dffr, point, 50e-12, TIMING, flow.ramp, 0, ("step", *point))
    fall = [edge for edge in run.edges if edge.pin == "CLK" and edge.direction == "fall"][-1]
    assert [edge for edge in run.edges if edge.pin == "D_N" and edge.start > fall.start - 1e-9] == []


@pytest.mark.parametrize("kind, role, offset", [("setup", "true", -200e-12), ("pulse", "change_1", 60e-12)])
def test_a_rail_that_rises_after_the_clock_fall_stays_up_before_it_falls(dffr, kind, role, offset):
    point = (kind, role, 0.15, 0.02) if kind != "pulse" else (kind, role, None, 0.02)
    run = register.capture_run(dffr, point, offset, TIMING, flow.ramp, 0, ("step", *point))
    rail = [edge for edge in run.edges if edge.pin == "D"]
    assert rail[-1].start - (rail[-2].start + rail[-2].ramp) == pytest.approx(register.GUARD)
    for pin in dffr.inputs:
        decks._points(pin, run, 1.2)


def test_a_hold_run_keeps_the_other_rail_high_past_the_discharge(dffr):
    point = ("hold", "true", 0.15, 0.02)
    run = register.capture_run(dffr, point, -150e-12, TIMING, flow.ramp, 0, ("step", *point))
    fall = [edge for edge in run.edges if edge.pin == "CLK" and edge.direction == "fall"][-1]
    late_fall = [edge for edge in run.edges if edge.pin == "D_N" and edge.direction == "fall"][-1]
    assert late_fall.start > fall.start + fall.ramp + register.DISCHARGE


@pytest.mark.parametrize("kind, role, stores_one", [("setup", "false", True), ("hold", "false", True),
                                                     ("setup", "true", False), ("recovery", "reset", False),
                                                     ("removal", "reset", False), ("pulse", "change_1", False),
                                                     ("pulse", "repeat_1", True), ("pulse", "change_0", True),
                                                     ("pulse", "repeat_0", True)])
def test_the_bit_before_the_capture_is_stored_by_a_capture_or_the_reset(dffr, kind, role, stores_one):
    point = (kind, role, 0.15, 0.02)
    offset = 300e-12 if kind == "pulse" else 0.0
    run = register.capture_run(dffr, point, offset, TIMING, flow.ramp, 0, ("step", *point))
    clock_rises = [edge for edge in run.edges if edge.pin == "CLK" and edge.direction == "rise"]
    assert len(clock_rises) == (3 if stores_one else 2)
    resets = [edge for edge in run.edges if edge.pin == "RESET_B"]
    if kind in ("recovery", "removal"):
        assert [edge.direction for edge in resets] == ["rise"]
    else:
        assert resets[0].start == register.START


@pytest.mark.parametrize("kind, role, stores_one", [("setup", "false", True), ("hold", "false", True),
                                                     ("pulse", "repeat_1", True), ("pulse", "change_0", True),
                                                     ("pulse", "repeat_0", True), ("setup", "true", False),
                                                     ("hold", "true", False), ("pulse", "change_1", False)])
def test_the_timed_capture_comes_a_low_phase_after_the_bit_before_it_is_stored(dffr, kind, role, stores_one):
    point = (kind, role, 0.15, 0.02) if kind != "pulse" else (kind, role, None, 0.02)
    offset = 400e-12 if kind == "pulse" else 0.0
    run = register.capture_run(dffr, point, offset, TIMING, flow.ramp, 0, ("step", *point))
    timed = _middle(run, "CLK", "rise", -2)
    stored = _middle(run, "CLK", "fall", 0) if stores_one else _middle(run, "RESET_B", "rise", 0)
    assert timed - stored == pytest.approx(register.LOW_PHASE)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_a_reset_held_into_the_capture_leaves_no_low_phase_before_it(dffr, kind):
    point = (kind, "reset", 0.15, 0.02)
    run = register.capture_run(dffr, point, 100e-12, TIMING, flow.ramp, 0, ("step", *point))
    first = [edge for edge in run.edges if edge.pin == "CLK"][0]
    assert first.direction == "rise" and first.start == pytest.approx(register.START + register.PREP_RAMP + register.SETTLE)


def test_the_low_phase_before_a_capture_is_that_of_the_blocks_clock():
    clock = read_sdc_clock("block/sbox.sdc")
    assert register.LOW_PHASE == pytest.approx((clock.period_ns - clock.high_ns) * 1e-9)


@pytest.mark.parametrize("role", register.PULSE_ROLES)
def test_a_pulse_run_has_its_width_between_the_clock_crossings(dffr, role):
    point = ("pulse", role, None, 0.15)
    run = register.capture_run(dffr, point, 400e-12, TIMING, flow.ramp, 0, ("step", *point))
    assert _capture_fall(run) - _middle(run, "CLK", "rise", -2) == pytest.approx(400e-12)
    rail = "D" if register.data_value("pulse", role) else "D_N"
    assert _middle(run, rail, "rise") - _middle(run, "CLK", "rise", -2) == pytest.approx(TIMING.asserted)


@pytest.mark.parametrize("role", list(register.RESET_PULSE_PLACES))
def test_a_reset_pulse_run_clears_a_settled_1_at_its_place(dffr, role):
    point = ("reset_pulse", role, None, 0.02)
    run = register.capture_run(dffr, point, 150e-12, TIMING, flow.ramp, 0, ("step", *point))
    stored = _middle(run, "CLK", "fall", 0)
    assert [edge.direction for edge in run.edges if edge.pin == "D"] == ["rise", "fall"]
    assert _middle(run, "RESET_B", "fall", -1) - stored == pytest.approx(register.RESET_PULSE_PLACES[role])
    assert _middle(run, "RESET_B", "rise", -1) - _middle(run, "RESET_B", "fall", -1) == pytest.approx(150e-12)
    # a short pulse leaves the launch a low phase of the block's clock after the CLK fall
    assert _middle(run, "CLK", "rise", -1) - stored == pytest.approx(register.LOW_PHASE)
    assert run.windows[0].launch == [edge.start for edge in run.edges if edge.pin == "CLK"][-1]


def test_the_launch_after_a_long_reset_pulse_waits_for_the_reset_to_clear(dffr):
    point = ("reset_pulse", "after_1p0", None, 1.0)
    offset = flow.ramp(1.0) + 100e-12
    run = register.capture_run(dffr, point, offset, TIMING, flow.ramp, 0, ("step", *point))
    release = [edge for edge in run.edges if edge.pin == "RESET_B"][-1]
    assert _middle(run, "CLK", "rise", -1) - (release.start + release.ramp) == pytest.approx(register.RESET_CLEAR)
    assert _middle(run, "CLK", "rise", -1) - _middle(run, "CLK", "fall", 0) > register.LOW_PHASE


def test_a_reset_pulse_no_longer_than_its_edges_is_an_error(dffr):
    point = ("reset_pulse", "after_0p5", None, 0.15)
    with pytest.raises(CharacteriseError, match="a low pulse of 250.0 ps is no longer than its 250.0 ps edges"):
        register.capture_run(dffr, point, flow.ramp(0.15), TIMING, flow.ramp, 0, ("step", *point))


@pytest.mark.parametrize("deltas", [{1: 300e-12, 0: 250e-12}, {1: 250e-12, 0: 300e-12}])
def test_a_reset_pulse_passes_on_a_launch_of_0_with_its_share_of_delta(dffr, deltas):
    search_plan = _plan(dffr, deltas)
    point = ("reset_pulse", "after_0p5", None, 0.02)
    needed = constraints.MARGIN_SHARE * deltas[0]
    assert search_plan.judge(point, _found("Q_N", "Q", needed))[0]
    assert not search_plan.judge(point, _found("Q_N", "Q", needed - 0.1e-12))[0]
    assert not search_plan.judge(point, _found("Q", "Q_N", 300e-12))[0]
    assert search_plan.timing(point) is search_plan.timings[0]
    assert "low pulse width of RESET_B 0.5 ns after the CLK fall with 1 stored" in search_plan.where(point)


def test_a_pulse_no_longer_than_its_edges_is_an_error(dffr):
    point = ("pulse", "repeat_1", None, 0.15)
    with pytest.raises(CharacteriseError, match="no longer than"):
        register.capture_run(dffr, point, flow.ramp(0.15), TIMING, flow.ramp, 0, ("step", *point))


# judging

def _plan(dffr, deltas=DELTAS, steps=3):
    search_plan = register.Plan(dffr, CORNER, flow.SLEWS, flow.ramp, steps)
    figures = {}
    for value in (1, 0):
        asserted, late = ("Q", "Q_N") if value else ("Q_N", "Q")
        figures[("nominal", value)] = {"clock": 0.0, asserted: 1e-10, late: 1e-10 + deltas[value]}
    search_plan.take_nominal(figures)
    return search_plan


def _found(asserted, late, gap, complete=(1e-9, 1e-9)):
    return {"clock": 0.0, asserted: 1e-10, late: 1e-10 + gap, "fall": 2e-9,
            "complete": dict(zip(("Q", "Q_N"), complete))}


@pytest.mark.parametrize("deltas", [{1: 300e-12, 0: 250e-12}, {1: 250e-12, 0: 300e-12}])
def test_each_capture_is_judged_against_the_delta_of_its_stored_bit(dffr, deltas):
    search_plan = _plan(dffr, deltas)
    for point, asserted, late, value in [(("setup", "true", 0.02, 0.02), "Q", "Q_N", 1),
                                         (("hold", "false", 0.02, 0.02), "Q_N", "Q", 0),
                                         (("removal", "reset", 0.02, 0.02), "Q_N", "Q", 0),
                                         (("recovery", "reset", 0.02, 0.02), "Q", "Q_N", 1)]:
        needed = constraints.MARGIN_SHARE * deltas[value]
        assert search_plan.judge(point, _found(asserted, late, needed))[0]
        assert not search_plan.judge(point, _found(asserted, late, needed - 0.1e-12))[0]


def test_a_capture_of_the_wrong_bit_fails(dffr):
    search_plan = _plan(dffr)
    assert not search_plan.judge(("removal", "reset", 0.02, 0.02), _found("Q", "Q_N", 300e-12))[0]


@pytest.mark.parametrize("complete", [(None, 1e-9), (1e-9, None)])
def test_a_pulse_fails_while_either_rail_has_not_completed(dffr, complete):
    search_plan = _plan(dffr)
    point = ("pulse", "change_1", None, 0.02)
    assert search_plan.judge(point, _found("Q", "Q_N", 300e-12))[0]
    assert not search_plan.judge(point, _found("Q", "Q_N", 300e-12, complete))[0]


def test_a_nominal_capture_in_the_wrong_order_is_an_error(dffr):
    with pytest.raises(CharacteriseError, match="Q rises before Q_N"):
        _plan(dffr, {1: 300e-12, 0: -1e-12})


def test_a_missing_nominal_run_is_an_error(dffr):
    search_plan = register.Plan(dffr, CORNER, flow.SLEWS, flow.ramp)
    with pytest.raises(CharacteriseError, match="no nominal run"):
        search_plan.take_nominal({})


def test_a_pulse_that_passes_at_its_own_edges_is_that_long(dffr):
    search = constraints.Search(51e-12, 900e-12, 5)
    search.floor(True, 1.0, "case")
    assert search.finished and search.result("case") == 51e-12


def test_a_floored_pulse_that_fails_when_long_is_an_error(dffr):
    search = constraints.Search(51e-12, 900e-12, 5)
    with pytest.raises(CharacteriseError, match="passing end"):
        search.floor(False, None, "case")


# a behavioural stand-in: the bisection of every point against known edges

SETUP, HOLD, RECOVERY, REMOVAL = 85e-12, -12e-12, 40e-12, 30e-12
# least high pulse capturing each bit after a change of the stored bit and repeating it, and least
# low pulse of the reset at each place
WIDTHS = {role: 380e-12 for role in register.PULSE_ROLES}
RESET_WIDTHS = {role: 300e-12 for role in register.RESET_PULSE_PLACES}


def _stand_in(run, widths=WIDTHS, reset_widths=RESET_WIDTHS):
    """Stored bit of an ideal register with the edges above, read from the run's own inputs."""
    kind = run.windows[0].key[1]
    role = run.windows[0].key[2]
    fall = _capture_fall(run)
    value = register.data_value(kind, role)
    stored = 1 - value
    if kind == "setup":
        rail = "D" if value else "D_N"
        stored = value if fall - _middle(run, rail, "rise") >= SETUP else stored
    elif kind == "hold":
        rail = "D" if value else "D_N"
        stored = value if _middle(run, rail, "fall", 0) - fall >= HOLD else stored
    elif kind in ("recovery", "removal"):
        release = _middle(run, "RESET_B", "rise") - fall
        stored = 1 if release <= -RECOVERY else 0 if release >= REMOVAL else None
    elif kind == "pulse":
        stored = value if fall - _middle(run, "CLK", "rise", -2) >= widths[role] else None
    elif kind == "reset_pulse":
        width = _middle(run, "RESET_B", "rise", -1) - _middle(run, "RESET_B", "fall", -1)
        stored = 0 if width >= reset_widths[role] else None
    gap = {1: 300e-12, 0: -300e-12, None: 0.0}[stored]
    return {"clock": 0.0, "Q": 1e-10, "Q_N": 1e-10 + gap, "fall": fall, "complete": {"Q": 1e-9, "Q_N": 1e-9}}


def _behave(deck, widths=WIDTHS):
    return {run.windows[0].key: _stand_in(run, widths) for run in deck.runs}


@pytest.mark.parametrize("longest", register.PULSE_ROLES)
def test_the_searches_find_the_edges_of_a_behavioural_register_within_a_step(dffr, longest):
    pulses = {role: 410e-12 if role == longest else 380e-12 for role in register.PULSE_ROLES}
    search_plan = _plan(dffr, {1: 300e-12, 0: 300e-12}, steps=10)
    register.drive(search_plan, lambda deck: _behave(deck, pulses))
    tables = search_plan.tables()
    for (kind, pin), edge in [(("setup", "D"), SETUP), (("setup", "D_N"), SETUP), (("hold", "D"), HOLD),
                              (("hold", "D_N"), HOLD), (("recovery", "RESET_B"), RECOVERY),
                              (("removal", "RESET_B"), REMOVAL)]:
        for row, data_slew in enumerate(search_plan.slews):
            for column, clock_slew in enumerate(search_plan.slews):
                low, high = next(register.bracket(kind, flow.ramp(data_slew), flow.ramp(clock_slew),
                                                  search_plan.late(clock_slew)) for _ in (0,))
                found = tables[(kind, pin)][row][column]
                found -= register.ALLOWANCE
                assert edge <= found + 1e-18 and found <= edge + abs(high - low) / 2 ** 10 + 1e-18, (kind, pin, data_slew, clock_slew)
    resets = [width - register.ALLOWANCE for width in tables[("pulse", "RESET_B")][0]]
    low, high = register.bracket("reset_pulse", 0, flow.ramp(search_plan.slews[0]), 0)
    assert 300e-12 <= resets[0] <= 300e-12 + (high - low) / 2 ** 10
    assert resets[-1] == pytest.approx(flow.ramp(1.0) + register.FLOOR)
    widths = [width - register.ALLOWANCE for width in tables[("pulse", "CLK")][0]]
    assert widths[-1] == pytest.approx(flow.ramp(1.0) + register.FLOOR)
    # the longer of the two pulses
    for column, clock_slew in enumerate(search_plan.slews[:2]):
        low, high = register.bracket("pulse", 0, flow.ramp(clock_slew), search_plan.late(clock_slew))
        assert 410e-12 <= widths[column] <= 410e-12 + (high - low) / 2 ** 10


# the stand-in's master rail of the old bit is still high at a timed CLK rise that follows the
# capture storing it by less than this, so that a repeating capture then needs only a change's pulse
STALE = 1.0e-9


def _stale_stand_in(run, widths):
    rises = [edge for edge in run.edges if edge.pin == "CLK" and edge.direction == "rise"]
    if run.windows[0].key[1] == "pulse" and len(rises) == 3:
        low = _middle(run, "CLK", "rise", -2) - _middle(run, "CLK", "fall", 0)
        if low < STALE:
            widths = {**widths, "repeat_1": widths["change_1"]}
    return _stand_in(run, widths)


@pytest.mark.parametrize("longest", list(register.RESET_PULSE_PLACES))
def test_the_reset_pulse_table_takes_the_longest_place(dffr, longest):
    widths = {role: 330e-12 if role == longest else 300e-12 for role in register.RESET_PULSE_PLACES}
    search_plan = _plan(dffr, {1: 300e-12, 0: 300e-12}, steps=10)
    register.drive(search_plan, lambda deck: {run.windows[0].key: _stand_in(run, reset_widths=widths) for run in deck.runs})
    found = search_plan.tables()[("pulse", "RESET_B")][0][0] - register.ALLOWANCE
    low, high = register.bracket("reset_pulse", 0, flow.ramp(search_plan.slews[0]), 0)
    assert 330e-12 <= found <= 330e-12 + (high - low) / 2 ** 10


def test_a_repeating_pulse_is_searched_after_the_master_has_cleared(dffr):
    pulses = {"change_1": 380e-12, "repeat_1": 410e-12, "change_0": 380e-12, "repeat_0": 380e-12}
    search_plan = _plan(dffr, {1: 300e-12, 0: 300e-12}, steps=10)
    register.drive(search_plan, lambda deck: {run.windows[0].key: _stale_stand_in(run, pulses) for run in deck.runs})
    width = search_plan.tables()[("pulse", "CLK")][0][0] - register.ALLOWANCE
    low, high = register.bracket("pulse", 0, flow.ramp(search_plan.slews[0]), search_plan.late(search_plan.slews[0]))
    assert 410e-12 <= width <= 410e-12 + (high - low) / 2 ** 10


def test_each_table_figure_lies_the_allowance_past_its_search(dffr):
    search_plan = _plan(dffr, {1: 300e-12, 0: 300e-12}, steps=3)
    register.drive(search_plan, _behave)
    tables = search_plan.tables()
    slew = search_plan.slews[0]
    for kind, role, pin in (("setup", "true", "D"), ("removal", "reset", "RESET_B")):
        found = search_plan.searches[(kind, role, slew, slew)].result("test")
        assert tables[(kind, pin)][0][0] - found == pytest.approx(register.ALLOWANCE)
    found = search_plan.searches[("pulse", "change_1", None, slew)].result("test")
    assert tables[("pulse", "CLK")][0][0] >= found + register.ALLOWANCE - 1e-18


# measuring the launch

def _launch_waves(q_top=1.2):
    time = [0.0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10, 7e-10, 8e-10]
    columns = {"time": time,
               "v(clk)": [0, 1.2, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2],
               "v(q)": [0, 0, 0.6, q_top, 0, 0, 0, 1.2, 1.2],
               "v(q_n)": [0, 1.2, 1.2, 1.2, 0, 0, 0, 0, 1.2]}
    return Waves(list(columns), columns)


def test_the_launch_takes_both_rails_after_the_readout_edge(dffr):
    window = decks.Window("launch", "CLK", "rise", 0.0, 8e-10, launch=5e-10)
    found = decks._launch(window, dffr, _launch_waves(), 1.2, flow.THRESHOLDS, "case")
    assert found["clock"] == pytest.approx(5.5e-10)
    assert found["fall"] == pytest.approx(3.5e-10)
    assert found["Q"] == pytest.approx(6.5e-10) and found["Q_N"] == pytest.approx(7.5e-10)
    assert found["complete"]["Q"] == pytest.approx(2.0e-10 + 0.48 / 0.6 * 1e-10)


def test_a_rail_just_short_of_90_percent_has_not_completed(dffr):
    window = decks.Window("launch", "CLK", "rise", 0.0, 8e-10, launch=5e-10)
    short = decks._launch(window, dffr, _launch_waves(q_top=1.079), 1.2, flow.THRESHOLDS, "case")
    just = decks._launch(window, dffr, _launch_waves(q_top=1.081), 1.2, flow.THRESHOLDS, "case")
    assert short["complete"]["Q"] is None
    assert just["complete"]["Q"] is not None


def test_a_launch_with_no_clock_fall_is_an_error(dffr):
    waves = _launch_waves()
    waves.columns["v(clk)"] = [0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    window = decks.Window("launch", "CLK", "rise", 0.0, 8e-10, launch=5e-10)
    with pytest.raises(Exception, match="CLK never crosses"):
        decks._launch(window, dffr, waves, 1.2, flow.THRESHOLDS, "case")


# Liberty and specify

def _result(dffr):
    slews, loads = (0.02, 0.05), (0.001, 0.005)
    result = flow.Result(dffr, CORNER, slews, loads)
    for arc in dffr.arcs:
        # the stored bit's own rail rises first and falls later
        own = (arc.output == "Q") == (arc.stored == 1)
        delays = {"rise": 1.1e-10 if own else 4.3e-10, "fall": 1.0e-10 if own else 0.9e-10}
        result.tables[arc.name] = {
            edge: {"delay": [[delays[edge]] * 2 for _ in slews],
                   "slew": [[5e-11, 6e-11] for _ in slews],
                   "energy": [[1e-15, 2e-15] for _ in slews]}
            for edge in arc.edges}
    result.capacitance = {pin: {"rise": 1e-15, "fall": 1.2e-15} for pin in dffr.inputs}
    result.leakage = [({"D": 0, "D_N": 0, "CLK": 0, "RESET_B": 1}, 1.5e-10)]
    result.constraint_slews = (0.02, 0.15, 1.0)
    values = {("setup", "D"): 0.085e-9, ("setup", "D_N"): 0.081e-9, ("hold", "D"): -0.012e-9,
              ("hold", "D_N"): -0.010e-9, ("recovery", "RESET_B"): 0.04e-9, ("removal", "RESET_B"): 0.03e-9}
    result.constraints = {key: [[value + 1e-12 * (row + column) for column in range(3)] for row in range(3)]
                          for key, value in values.items()}
    result.constraints[("pulse", "CLK")] = [[0.38e-9, 0.42e-9, 1.67e-9]]
    result.constraints[("pulse", "RESET_B")] = [[0.24e-9, 0.26e-9, 1.68e-9]]
    return result


def test_the_liberty_carries_the_checks_against_the_clock_fall(dffr):
    library = specify.parse(liberty.library([_result(dffr)], CORNER, flow.THRESHOLDS, "test", "ramp"), "case")
    assert [group.arguments[0] for group in library.named("lu_table_template")][-2:] == ["constraint_3x3", "width_3"]
    cell = library.named("cell")[0]
    pins = {pin.arguments[0]: pin for pin in cell.named("pin")}
    assert [timing.attributes["when"] for timing in pins["Q"].named("timing")] == ["IQ", "!IQ"]
    assert pins["IQ"].attributes == {"direction": "internal", "internal_node": "IQ"}
    table = cell.named("statetable")[0]
    assert table.arguments == ["D D_N CLK RESET_B", "IQ"]
    rows = [row.split() for row in table.attributes["table"].split(",")]
    assert all(len(row) == 8 and row[4] == ":" and row[6] == ":" for row in rows)
    assert ["-", "-", "-", "L", ":", "-", ":", "L"] in rows and ["H", "L", "F", "H", ":", "-", ":", "H"] in rows
    for pin in ("D", "D_N"):
        timings = pins[pin].named("timing")
        assert [timing.attributes["timing_type"] for timing in timings] == ["setup_falling", "hold_falling"]
        assert [[table.kind for table in timing.groups] for timing in timings] == [["rise_constraint"],
                                                                                  ["fall_constraint"]]
    timings = pins["RESET_B"].named("timing")
    assert [timing.attributes["timing_type"] for timing in timings] == ["recovery_falling", "removal_falling",
                                                                        "min_pulse_width"]
    assert timings[2].attributes["related_pin"] == "RESET_B"
    assert [table.kind for table in timings[2].groups] == ["fall_constraint"]
    assert timings[2].groups[0].complex["values"] == ["0.24, 0.26, 1.68"]
    width = pins["CLK"].named("timing")[0]
    assert width.attributes == {"related_pin": "CLK", "timing_type": "min_pulse_width"}
    assert [table.kind for table in width.groups] == ["rise_constraint"]
    assert width.groups[0].complex["values"] == ["0.38, 0.42, 1.67"]


@pytest.mark.parametrize("missing", [("hold", "D_N"), ("removal", "RESET_B"), ("pulse", "CLK"), ("pulse", "RESET_B")])
def test_a_register_without_one_of_its_tables_is_an_error(dffr, missing):
    result = _result(dffr)
    del result.constraints[missing]
    with pytest.raises(CharacteriseError, match=f"no .* {missing[1]}"):
        liberty.library([result], CORNER, flow.THRESHOLDS, "test", "ramp")


def test_specify_gives_each_stored_bit_its_delays_and_the_checks_against_the_clock_fall(dffr):
    library = specify.parse(liberty.library([_result(dffr)], CORNER, flow.THRESHOLDS, "test", "ramp"), "case")
    lines = specify.specify_lines(library, definition.load("TEL_DFFR"), "case")
    assert lines == [
        "if (IQ) (CLK => Q) = (0.110, 0.100);",
        "if (!IQ) (CLK => Q) = (0.430, 0.090);",
        "if (IQ) (CLK => Q_N) = (0.430, 0.090);",
        "if (!IQ) (CLK => Q_N) = (0.110, 0.100);",
        "ifnone (CLK => Q) = (0.430, 0.100);",
        "ifnone (CLK => Q_N) = (0.430, 0.100);",
        "$setup(posedge D, negedge CLK, 0.085);",
        "$hold(negedge CLK, negedge D, -0.012);",
        "$setup(posedge D_N, negedge CLK, 0.081);",
        "$hold(negedge CLK, negedge D_N, -0.010);",
        "$recrem(posedge RESET_B, negedge CLK, 0.040, 0.030);",
        "$width(posedge CLK, 0.380);",
        "$width(negedge RESET_B, 0.240);",
    ]


def test_specify_refuses_a_recovery_without_its_removal(dffr):
    text = liberty.library([_result(dffr)], CORNER, flow.THRESHOLDS, "test", "ramp")
    text = text.replace("removal_falling", "recovery_falling")
    with pytest.raises(specify.LibertyError, match="no removal table"):
        specify.specify_lines(specify.parse(text, "case"), definition.load("TEL_DFFR"), "case")


def test_specify_refuses_a_pulse_width_of_two_rows(dffr):
    text = liberty.library([_result(dffr)], CORNER, flow.THRESHOLDS, "test", "ramp")
    text = text.replace('values ("0.38, 0.42, 1.67");', 'values ("0.38, 0.42, 1.67", "0.38, 0.42, 1.67");')
    with pytest.raises(specify.LibertyError, match="not one row of 3"):
        specify.specify_lines(specify.parse(text, "case"), definition.load("TEL_DFFR"), "case")


# leakage

ARBITER = {"ARB": 0, "ARB_N": 1}
EMPTY_MASTER = {"MASTER": 0, "MASTER_N": 0}
ZERO_STORED = {"SLAVE": 0, "SLAVE_B": 1, "SLAVE_N": 1, "SLAVE_N_B": 0}


@pytest.mark.parametrize("values, held", [
    ((0, 0, 0, 0), {}),
    ((0, 0, 0, 1), ZERO_STORED),
    ((1, 1, 0, 1), ZERO_STORED),
    ((0, 0, 1, 1), EMPTY_MASTER),
    ((0, 0, 1, 0), {}),
    ((1, 0, 1, 1), {}),
    ((0, 1, 1, 1), {}),
    ((1, 1, 1, 0), ARBITER),
    ((1, 1, 1, 1), ARBITER),
    ((1, 0, 1, 0), {}),
])
def test_only_the_loops_and_nodes_that_a_state_leaves_undriven_are_held(dffr, values, held):
    state = dict(zip(("D", "D_N", "CLK", "RESET_B"), values))
    assert dffr.register.start(state, "CLK") == held


def test_every_state_has_one_leakage_run_and_no_edges(dffr):
    leakage_decks = flow.register_decks(dffr, CORNER, (0.001,))
    states = [tuple(sorted(run.state.items())) for deck in leakage_decks for run in deck.runs]
    assert len(states) == 16 and len(set(states)) == 16
    assert all(run.edges == [] for deck in leakage_decks for run in deck.runs)
    assert all(dffr.register.start(run.state, "CLK") == deck.initial for deck in leakage_decks for run in deck.runs)
    assert not any(window.kind == "leakage" for run in flow.pins_deck(dffr, CORNER, (0.05,) * 3, (0.001,) * 2).runs
                   for window in run.windows)


def test_held_nodes_are_written_as_initial_levels_of_the_cell(dffr):
    deck = next(deck for deck in flow.register_decks(dffr, CORNER, (0.001,)) if "ARB" in deck.initial)
    text = deck.text(plan.kit_root())
    assert ".ic v(xcell.arb)=0" in text and ".ic v(xcell.arb_n)=1.2" in text
    assert text.index(".ic") < text.index(".control")

# narrow brackets from finished neighbours

SLEW_AXIS = (0.02, 0.15, 1.0)


def test_three_neighbours_predict_by_a_plane():
    values = {(0, 0): 100e-12, (0, 1): 110e-12, (1, 0): 150e-12}
    low, high, single = register.predict(values, SLEW_AXIS, 1, 1)
    assert low == high == pytest.approx(160e-12) and not single


@pytest.mark.parametrize("near, far", [(110e-12, 100e-12), (100e-12, 110e-12)])
def test_two_neighbours_on_a_line_span_from_the_nearer_to_its_extension(near, far):
    for values, i, j in [({(0, 0): far, (0, 1): near}, 0, 2), ({(0, 0): far, (1, 0): near}, 2, 0)]:
        low, high, single = register.predict(values, SLEW_AXIS, i, j)
        extended = near + (near - far) * 0.85 / 0.13
        assert (low, high) == (pytest.approx(min(near, extended)), pytest.approx(max(near, extended)))
        assert not single


def test_one_neighbour_predicts_its_own_figure_and_none_predicts_nothing():
    assert register.predict({(0, 0): 90e-12}, SLEW_AXIS, 0, 1) == (90e-12, 90e-12, True)
    assert register.predict({(0, 0): 90e-12}, SLEW_AXIS, 1, 0) == (90e-12, 90e-12, True)
    assert register.predict({}, SLEW_AXIS, 0, 0) is None
    assert register.predict({(0, 0): 90e-12}, SLEW_AXIS, 1, 1) is None


def test_a_narrow_bracket_keeps_the_resolution_of_the_full_one():
    full = (0.0, 512e-12)
    low, high, steps = register.narrowed(full, (100e-12, 100e-12, False), 9)
    assert (low, high) == (pytest.approx(80e-12), pytest.approx(120e-12))
    assert (high - low) / 2 ** steps <= 1e-12 < (high - low) / 2 ** (steps - 1)


def test_a_narrow_bracket_stays_inside_the_full_one():
    low, high, _ = register.narrowed((0.0, 512e-12), (5e-12, 5e-12, False), 9)
    assert low == 0.0 and high == pytest.approx(25e-12)
    low, high, _ = register.narrowed((0.0, 512e-12), (510e-12, 530e-12, False), 9)
    assert low == pytest.approx(490e-12) and high == 512e-12


def test_no_narrow_bracket_without_a_prediction_or_when_it_is_no_narrower():
    assert register.narrowed((0.0, 512e-12), None, 9) is None
    assert register.narrowed((0.0, 30e-12), (15e-12, 15e-12, False), 9) is None
    assert register.narrowed((0.0, 512e-12), (-100e-12, -100e-12, False), 9) is None


def test_a_single_neighbour_gets_a_sixteenth_of_the_full_bracket():
    low, high, _ = register.narrowed((0.0, 1.6e-9), (0.8e-9, 0.8e-9, True), 9)
    assert (low, high) == (pytest.approx(0.7e-9), pytest.approx(0.9e-9))


def _second_wave(dffr):
    search_plan = _plan(dffr, {1: 300e-12, 0: 300e-12}, steps=9)
    search_plan.take_ends(_behave(search_plan.ends()))
    for number in range(9):
        if search_plan.finished():
            break
        search_plan.take_step(_behave(search_plan.step(number)))
    deck = search_plan.ends()
    return search_plan, deck


def test_the_second_wave_starts_in_narrow_brackets(dffr):
    search_plan, deck = _second_wave(dffr)
    point = ("setup", "true", 0.15, 0.02)
    assert point in search_plan.narrow
    search = search_plan.searches[point]
    low, high = search_plan.full(point)
    assert search.high - search.low <= (high - low) / 8 + 1e-18 and search.steps < 9


@pytest.mark.parametrize("end", ["low", "high"])
def test_a_narrow_bracket_whose_end_is_wrong_falls_back_to_the_full_one(dffr, end):
    search_plan, deck = _second_wave(dffr)
    point = ("setup", "true", 0.15, 0.02)
    figures = _behave(deck)
    wrong = _found("Q", "Q_N", 300e-12) if end == "low" else _found("Q_N", "Q", 300e-12)
    figures[(end, *point)] = wrong
    search_plan.take_ends(figures)
    assert search_plan.widened == [point]
    search = search_plan.searches[point]
    assert (search.low, search.high, search.steps) == (*search_plan.full(point), 9)
    full_deck = search_plan.fallback()
    assert sorted(run.windows[0].key for run in full_deck.runs) == [("high", *point), ("low", *point)]
    search_plan.take_fallback(_behave(full_deck))
    assert search_plan.fallback() is None
    for number in range(9):
        if search_plan.finished():
            break
        search_plan.take_step(_behave(search_plan.step(number)))
    assert search_plan.finished()
    assert SETUP <= search.result("case") <= SETUP + (search_plan.full(point)[1] - search_plan.full(point)[0]) / 2 ** 9


def test_a_narrow_bracket_whose_ends_are_right_is_kept(dffr):
    search_plan, deck = _second_wave(dffr)
    search_plan.take_ends(_behave(deck))
    assert search_plan.widened == [] and search_plan.fallback() is None


def test_a_full_bracket_after_a_fall_back_that_passes_at_its_failing_end_is_an_error(dffr):
    search_plan, deck = _second_wave(dffr)
    point = ("setup", "true", 0.15, 0.02)
    figures = _behave(deck)
    figures[("low", *point)] = _found("Q", "Q_N", 300e-12)
    search_plan.take_ends(figures)
    full = _behave(search_plan.fallback())
    full[("low", *point)] = _found("Q", "Q_N", 300e-12)
    with pytest.raises(CharacteriseError, match="failing end"):
        search_plan.take_fallback(full)


def test_a_missing_end_of_a_narrow_bracket_is_an_error(dffr):
    search_plan, deck = _second_wave(dffr)
    figures = _behave(deck)
    del figures[("high", "setup", "true", 0.15, 0.02)]
    with pytest.raises(CharacteriseError, match="no figure at an end"):
        search_plan.take_ends(figures)
