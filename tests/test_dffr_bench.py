import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from tel import dffr, order, specify

ROOT = Path(__file__).resolve().parent.parent
CAPTURE_DECK = ROOT / "benches" / "dffr.sp"
SEPARATION_DECK = ROOT / "benches" / "dffr_separation.sp"
CELLS = Path(__file__).resolve().parent / "cases" / "order_behavioural_cells.sp"
CORNER = "typ_1p20V_25C"
STATED = dffr.STATED[CORNER]
DELTA = 300e-12
RISE = 2.325e-9
PERIOD = 6e-9
BLOCK_HIGH = 4e-9
LAUNCH = {2: RISE, 3: RISE + PERIOD}
ASSERTED = 105e-12
STEADY = {1: 306e-12, 0: 304e-12}


def capture_log(margins=None, drop=(), replace=(), high=None):
    """A capture and reset log, each launch at its bit's settled delta unless given by (case, launch).

    A given margin is that of the launch's own bit, the one its case judges, so a negative one
    launches the other bit."""
    margins = margins or {}
    bits = {"repeat_1": (1, 1), "repeat_0": (0, 0), "setup_1": (1, 1), "setup_0": (0, 0),
            "setup_1_short": (0, 1), "setup_0_short": (1, 0), "reset_none": (1, 1),
            "reset_low": (0, 0), "reset_low_short": (1, 1), "reset_high": (1, 0), "reset_held": (0, 0),
            "recovery": (0, 1), "recovery_short": (0, 0), "removal": (0, 0), "removal_short": (0, 1)}
    fall = RISE + (STATED["high"] if high is None else high)
    lines = [f"clock_rise_2 = {RISE:.6e}", f"clock_fall_2 = {fall:.6e}", f"clock_rise_3 = {LAUNCH[3]:.6e}",
             f"settled_fall_1 = {RISE - (PERIOD - BLOCK_HIGH):.6e}", f"settled_rise_2 = {RISE:.6e}",
             f"settled_rise_3 = {LAUNCH[3]:.6e}"]
    for case, launched in bits.items():
        for launch, bit in zip((2, 3), launched):
            asserted, late = dffr.RAILS[bit].lower(), dffr.RAILS[1 - bit].lower()
            margin = margins.get((case, launch), STEADY[bit])
            lines.append(f"{case}_{asserted}_launch_{launch} = {LAUNCH[launch] + ASSERTED:.6e}")
            lines.append(f"{case}_{late}_launch_{launch} = {LAUNCH[launch] + ASSERTED + margin:.6e}")
    for bit in (1, 0):
        setup = STATED[f"setup_{bit}"]
        rail = dffr.INPUTS[bit].lower()
        lines.append(f"setup_{bit}_{rail} = {fall - setup:.6e}")
        lines.append(f"setup_{bit}_short_{rail} = {fall - setup * (1 - dffr.SHORT_FRACTION):.6e}")
    for case, middle, share in (("reset_low", RISE - 1e-9, 1), ("reset_low_short", RISE - 1e-9, 1 - dffr.SHORT_FRACTION),
                                ("reset_high", LAUNCH[3] - PERIOD / 2, 1)):
        lines.append(f"{case}_reset_b_fall = {middle - share * STATED['reset_width'] / 2:.6e}")
        lines.append(f"{case}_reset_b_rise = {middle + share * STATED['reset_width'] / 2:.6e}")
    for name, sign in (("recovery", -1), ("removal", 1)):
        value = STATED[name]
        for case, applied in ((name, value), (f"{name}_short", value - dffr.SHORT_FRACTION * abs(value))):
            lines.append(f"{case}_reset_b = {fall + sign * applied:.6e}")
            lines.append(f"{case}_d = {RISE + 125e-12:.6e}")
    lines = [line for line in lines if line.split()[0] not in drop]
    for name, text in replace:
        lines = [text if line.split()[0] == name else line for line in lines]
    return "\n".join(lines) + "\n"


def _short(value):
    return value - dffr.SHORT_FRACTION * abs(value)


def judged(fails, message, function, *arguments):
    """function(*arguments), which must stop the run with message where fails and return otherwise."""
    if fails:
        with pytest.raises(order.OrderError, match=message):
            function(*arguments)
        return None
    return function(*arguments)


def capture(text, period=PERIOD):
    return dffr.capture_figures(order.read_measures(text), STATED, period, BLOCK_HIGH)


def reset(text):
    return dffr.reset_figures(order.read_measures(text), STATED)


def reset_timing(text):
    return dffr.reset_timing_figures(order.read_measures(text), STATED)


# capture

def test_margins_in_percent_of_the_settled_delta():
    printed = capture(capture_log({("setup_1", 3): 244.8e-12, ("setup_0", 3): 245e-12}))
    assert printed["setup_1_margin_pct"] == pytest.approx(80)
    assert printed["setup_0_margin_pct"] == pytest.approx(100 * 245 / 304)
    assert printed["setup_1_applied_ps"] == pytest.approx(STATED["setup_1"] * 1e12)


def test_old_bit_launched_at_the_setup_gives_a_negative_margin():
    printed = capture(capture_log({("setup_1", 3): -306e-12}))
    assert printed["setup_1_margin_pct"] == pytest.approx(-100)


@pytest.mark.parametrize("share, kept", [(0.101, 1), (0.099, 0), (0.0, 0), (-1.0, 0), (0.9, 1)])
def test_short_setup_kept_from_a_tenth_of_delta(share, kept):
    printed = capture(capture_log({("setup_1_short", 3): share * STEADY[1], ("setup_0_short", 3): share * STEADY[0]}))
    assert printed["setup_1_short_kept"] == kept
    assert printed["setup_0_short_kept"] == kept


@pytest.mark.parametrize("shift, fails", [(0.4e-12, False), (0.6e-12, True), (-0.6e-12, True)])
def test_period_off_the_blocks_one(shift, fails):
    text = capture_log()
    judged(fails, f"CLK has a period of .* not the block's {(PERIOD + shift) * 1e12:.1f} ps", capture, text, PERIOD + shift)


def test_block_period_from_the_sdc(tmp_path):
    sdc = tmp_path / "block.sdc"
    sdc.write_text("create_clock -name clk -period 5.5 -waveform {0 3.5} [get_ports clk]\n")
    assert dffr.block_clock(sdc)[0] == pytest.approx(5.5e-9)
    with pytest.raises(order.OrderError, match="no such SDC"):
        dffr.block_clock(tmp_path / "none.sdc")
    sdc.write_text("create_clock -name clk -period fast [get_ports clk]\n")
    with pytest.raises(order.OrderError):
        dffr.block_clock(sdc)


def test_capture_deck_runs_at_the_blocks_period():
    deck = CAPTURE_DECK.read_text()
    assert f".param period = {dffr.block_clock(ROOT / dffr.SDC)[0] * 1e9:g}n" in deck


@pytest.mark.parametrize("shift, fails", [(0.4e-12, False), (0.6e-12, True), (-0.6e-12, True)])
def test_high_phase_off_the_stated_one(shift, fails):
    text = capture_log(high=STATED["high"] + shift)
    judged(fails, f"CLK is high for .* not the stated {STATED['high'] * 1e12:.1f} ps", capture, text)


@pytest.mark.parametrize("shift, fails", [(0.4e-12, False), (0.6e-12, True), (-0.6e-12, True)])
def test_asserted_rail_off_the_stated_setup(shift, fails):
    fall = RISE + STATED["high"]
    text = capture_log(replace=[("setup_0_d_n", f"setup_0_d_n = {fall - STATED['setup_0'] + shift:.6e}")])
    judged(fails, f"case setup_0: D_N crosses .* before the CLK fall, not the stated {STATED['setup_0'] * 1e12:.1f} ps", capture, text)


def test_settled_capture_in_the_wrong_order_fails():
    with pytest.raises(order.OrderError, match="case repeat_0: after a settled capture of 0 the rails cross in the wrong order"):
        capture(capture_log({("repeat_0", 2): -304e-12}))


def test_settled_delta_is_that_of_the_launch_after_the_settled_capture():
    # launch 3 of a repeat case is judged, not taken as the measure
    printed = capture(capture_log({("repeat_1", 2): 320e-12, ("repeat_1", 3): 160e-12}))
    assert printed["delta_1_ps"] == pytest.approx(320)
    assert printed["repeat_1_margin_pct"] == pytest.approx(50)


@pytest.mark.parametrize("percent, passes", [(79.9, False), (80.1, True)])
def test_repeat_margin_just_past_the_row_bound(percent, passes):
    printed = capture(capture_log({("repeat_1", 3): percent / 100 * STEADY[1], ("repeat_0", 3): percent / 100 * STEADY[0]}))
    rows = tomllib.loads((ROOT / "signoff" / "tel.toml").read_text())["spec"]
    for bit in (1, 0):
        bound = next(row["min"] for row in rows if row["name"] == f"dffr_repeat_{bit}")
        assert printed[f"repeat_{bit}_margin_pct"] == pytest.approx(percent)
        assert (printed[f"repeat_{bit}_margin_pct"] >= bound) is passes


@pytest.mark.parametrize("margins", [{("repeat_1", 3): 100e-12, ("repeat_0", 3): 290e-12},
                                     {("repeat_1", 3): 290e-12, ("repeat_0", 3): 100e-12}])
def test_each_repeat_is_judged_on_its_own_bit(margins):
    printed = capture(capture_log(margins))
    for bit in (1, 0):
        assert printed[f"repeat_{bit}_margin_pct"] == pytest.approx(100 * margins[(f"repeat_{bit}", 3)] / STEADY[bit])


def test_both_rails_together_after_a_repeat_give_no_margin():
    assert capture(capture_log({("repeat_1", 3): 0.0}))["repeat_1_margin_pct"] == 0


@pytest.mark.parametrize("launch, shift, fails", [(2, 0.4e-12, False), (2, 0.6e-12, True), (3, -0.6e-12, True)])
def test_settled_clock_off_the_clock_at_a_launch(launch, shift, fails):
    rise = {2: RISE, 3: LAUNCH[3]}[launch]
    text = capture_log(replace=[(f"settled_rise_{launch}", f"settled_rise_{launch} = {rise + shift:.6e}")])
    judged(fails, f"the settled clock rises .* ps from CLK at launch {launch}", capture, text)


@pytest.mark.parametrize("shift, fails", [(0.4e-12, False), (0.6e-12, True), (-0.6e-12, True)])
def test_settled_low_phase_off_the_blocks_one(shift, fails):
    text = capture_log(replace=[("settled_fall_1", f"settled_fall_1 = {RISE - (PERIOD - BLOCK_HIGH) + shift:.6e}")])
    found = judged(fails, "the settled clock is low for .* not the block's 2000.0 ps", capture, text)
    if not fails:
        assert found["settled_low_ps"] == pytest.approx(2000 - shift * 1e12)


def test_block_clock_from_the_sdc(tmp_path):
    sdc = tmp_path / "block.sdc"
    sdc.write_text("create_clock -name clk -period 5.5 -waveform {0 3.5} [get_ports clk]\n")
    assert dffr.block_clock(sdc) == (pytest.approx(5.5e-9), pytest.approx(3.5e-9))


def test_capture_deck_settles_in_the_blocks_high_phase():
    deck = CAPTURE_DECK.read_text()
    assert f".param block_high = {dffr.block_clock(ROOT / dffr.SDC)[1] * 1e9:g}n" in deck


@pytest.mark.parametrize(
    "drop, message",
    [("setup_1_q_launch_3", "no crossing of Q_LAUNCH_3 measured in case setup_1"), ("setup_1_short_d", "no crossing of D measured"),
     ("clock_fall_2", "no clock fall 2 measured"), ("settled_fall_1", "no settled fall 1 measured"),
     ("repeat_0_q_launch_3", "no crossing of Q_LAUNCH_3 measured in case repeat_0")],
)
def test_missing_capture_measure_voids_the_run(drop, message):
    with pytest.raises(order.OrderError, match=message):
        capture(capture_log(drop=[drop]))


def test_garbled_capture_value_fails():
    with pytest.raises(order.OrderError, match="cannot read a number"):
        capture(capture_log(replace=[("repeat_1_q_launch_2", "repeat_1_q_launch_2 = 4.4x-09")]))


# reset

def test_reset_cases_launch_zero():
    printed = reset(capture_log())
    assert printed["reset_wrong"] == 0
    assert printed["reset_held_margin_ps"] == pytest.approx(304)


@pytest.mark.parametrize("case, launch", [("reset_low", 2), ("reset_high", 3), ("reset_held", 2), ("reset_held", 3)])
def test_reset_case_launching_one_is_counted(case, launch):
    printed = reset(capture_log({(case, launch): -1e-12}))
    assert printed["reset_wrong"] == 1
    assert printed[f"{case}_margin_ps"] == pytest.approx(-1)


@pytest.mark.parametrize("share, wrong", [(0.799, 1), (0.801, 0)])
def test_reset_launch_short_of_the_capture_share_is_counted(share, wrong):
    for case, launch in (("reset_low", 2), ("reset_high", 3), ("reset_held", 3)):
        printed = reset(capture_log({(case, launch): share * STEADY[0]}))
        assert printed["reset_wrong"] == wrong
        assert printed[f"{case}_margin_pct"] == pytest.approx(100 * share)


@pytest.mark.parametrize("second, third", [(0.5, 0.9), (0.9, 0.5)])
def test_held_reset_gives_its_least_launch(second, third):
    printed = reset(capture_log({("reset_held", 2): second * STEADY[0], ("reset_held", 3): third * STEADY[0]}))
    assert printed["reset_held_margin_pct"] == pytest.approx(50)
    assert printed["reset_wrong"] == 1


@pytest.mark.parametrize("case, shift, fails", [("reset_low", 0.4e-12, False), ("reset_low", 0.6e-12, True),
                                                ("reset_high", -0.6e-12, True)])
def test_reset_pulse_off_the_stated_width(case, shift, fails):
    text = capture_log()
    fall = order.read_measures(text)[f"{case}_reset_b_fall"]
    text = capture_log(replace=[(f"{case}_reset_b_rise", f"{case}_reset_b_rise = {fall + STATED['reset_width'] + shift:.6e}")])
    judged(fails, f"case {case}: RESET_B is low for .* not the stated {STATED['reset_width'] * 1e12:.1f} ps", reset, text)


@pytest.mark.parametrize("share, kept", [(0.101, 1), (0.099, 0), (0.0, 0), (-1.0, 0), (0.9, 1)])
def test_short_reset_pulse_kept_from_a_tenth_of_delta(share, kept):
    # the case launches 1 unless given, so its margin for 1 is the negative of the one for 0
    margin = -share * (STEADY[0] if share > 0 else STEADY[1])
    printed = reset(capture_log({("reset_low_short", 2): margin}))
    assert printed["reset_short_kept"] == kept


def test_short_reset_pulse_off_its_width_fails():
    text = capture_log()
    fall = order.read_measures(text)["reset_low_short_reset_b_fall"]
    short = STATED["reset_width"] * (1 - dffr.SHORT_FRACTION)
    text = capture_log(replace=[("reset_low_short_reset_b_rise", f"reset_low_short_reset_b_rise = {fall + short + 0.6e-12:.6e}")])
    with pytest.raises(order.OrderError, match=f"case reset_low_short: RESET_B is low for .* not the stated {short * 1e12:.1f} ps"):
        reset(text)


def test_missing_reset_pulse_measure_voids_the_run():
    with pytest.raises(order.OrderError, match="no reset b fall measured in case reset_high|no crossing of RESET_B_FALL measured in case reset_high"):
        reset(capture_log(drop=["reset_high_reset_b_fall"]))


def test_reset_launch_before_the_reset_is_not_judged():
    # reset_high falls while CLK is high after launch 2, which still carries the stored 1
    assert reset(capture_log({("reset_high", 2): -306e-12}))["reset_wrong"] == 0


def test_reset_rails_together_count_as_wrong():
    assert reset(capture_log({("reset_low", 2): 0.0}))["reset_wrong"] == 1


def test_every_reset_case_wrong():
    margins = {("reset_low", 2): -1e-12, ("reset_high", 3): -2e-12, ("reset_held", 3): -3e-12}
    assert reset(capture_log(margins))["reset_wrong"] == 3


@pytest.mark.parametrize("share, wrong", [(0.799, 1), (0.801, 0), (0.0, 1), (-1.0, 1)])
def test_control_launch_short_of_the_capture_share_is_counted(share, wrong):
    for launch in (2, 3):
        printed = reset(capture_log({("reset_none", launch): share * STEADY[1]}))
        assert printed["reset_control_wrong"] == wrong
        assert printed["reset_control_least_pct"] == pytest.approx(min(100, 100 * share))


@pytest.mark.parametrize("second, third", [(0.5, 0.7), (0.7, 0.5)])
def test_control_counts_each_launch_and_gives_the_least(second, third):
    printed = reset(capture_log({("reset_none", 2): second * STEADY[1], ("reset_none", 3): third * STEADY[1]}))
    assert printed["reset_control_wrong"] == 2
    assert printed["reset_control_least_pct"] == pytest.approx(50)


def test_control_is_judged_against_the_settled_delta_of_1():
    printed = reset(capture_log({("repeat_1", 2): 400e-12, ("reset_none", 2): 0.79 * 400e-12, ("reset_none", 3): 400e-12}))
    assert printed["reset_control_wrong"] == 1


def test_missing_reset_measure_voids_the_run():
    with pytest.raises(order.OrderError, match="no crossing of Q_N_LAUNCH_2 measured in case reset_held"):
        reset(capture_log(drop=["reset_held_q_n_launch_2"]))


# recovery and removal

def test_recovery_and_removal_at_the_stated_values():
    printed = reset_timing(capture_log({("recovery", 3): 0.8 * STEADY[1], ("removal", 3): 0.5 * STEADY[0]}))
    assert printed["recovery_margin_pct"] == pytest.approx(80)
    assert printed["recovery_applied_ps"] == pytest.approx(STATED["recovery"] * 1e12, abs=0.01)
    assert printed["recovery_short_applied_ps"] == pytest.approx(_short(STATED["recovery"]) * 1e12, abs=0.01)
    assert printed["removal_margin_pct"] == pytest.approx(50)
    assert printed["removal_short_applied_ps"] == pytest.approx(_short(STATED["removal"]) * 1e12, abs=0.01)
    assert printed["recovery_short_kept"] == printed["removal_wrong"] == printed["removal_short_kept"] == 0


@pytest.mark.parametrize("percent, passes", [(79.9, False), (80.1, True)])
def test_recovery_margin_just_past_the_row_bound(percent, passes):
    printed = reset_timing(capture_log({("recovery", 3): percent / 100 * STEADY[1]}))
    rows = tomllib.loads((ROOT / "signoff" / "tel.toml").read_text())["spec"]
    bound = next(row["min"] for row in rows if row["name"] == "dffr_recovery")
    assert (printed["recovery_margin_pct"] >= bound) is passes


@pytest.mark.parametrize("margin, wrong", [(0.1e-12, 0), (0.0, 1), (-0.1e-12, 1)])
def test_removal_launch_not_zero_is_counted(margin, wrong):
    assert reset_timing(capture_log({("removal", 3): margin}))["removal_wrong"] == wrong


@pytest.mark.parametrize("share, kept", [(0.101, 1), (0.099, 0), (-1.0, 0)])
def test_short_reset_checks_kept_from_a_tenth_of_delta(share, kept):
    printed = reset_timing(capture_log({("recovery_short", 3): -share * STEADY[0], ("removal_short", 3): -share * STEADY[1]}))
    assert printed["recovery_short_kept"] == kept
    assert printed["removal_short_kept"] == kept


def test_recovery_judges_the_launch_after_the_capture_only():
    # launch 2 still carries the reset's 0, which recovery does not judge
    assert reset_timing(capture_log({("recovery", 2): 304e-12}))["recovery_margin_pct"] == pytest.approx(100)


@pytest.mark.parametrize("case, shift, fails", [("recovery", 0.4e-12, False), ("recovery", 0.6e-12, True), ("recovery", -0.6e-12, True),
                                                ("removal_short", 0.6e-12, True), ("removal_short", -0.4e-12, False)])
def test_reset_b_off_the_stated_value(case, shift, fails):
    name = case.split("_")[0]
    sign = -1 if name == "recovery" else 1
    value = _short(STATED[name]) if case.endswith("short") else STATED[name]
    fall = RISE + STATED["high"]
    text = capture_log(replace=[(f"{case}_reset_b", f"{case}_reset_b = {fall + sign * value + shift:.6e}")])
    judged(fails, f"case {case}: RESET_B rises .* the CLK fall, not the stated {value * 1e12:.1f} ps", reset_timing, text)


@pytest.mark.parametrize("lead, fails", [(STATED["setup_1"] + 100.5e-12, False), (STATED["setup_1"] + 99.5e-12, True)])
def test_d_too_close_to_the_fall_fails(lead, fails):
    fall = RISE + STATED["high"]
    text = capture_log(replace=[("removal_d", f"removal_d = {fall - lead:.6e}")])
    judged(fails, "case removal: D leads the CLK fall by .* less than its setup and 100 ps", reset_timing, text)


@pytest.mark.parametrize(
    "drop, message",
    [("recovery_short_reset_b", "no crossing of RESET_B measured in case recovery_short"),
     ("removal_q_n_launch_3", "no crossing of Q_N_LAUNCH_3 measured in case removal"),
     ("repeat_0_q_launch_2", "no crossing of Q_LAUNCH_2 measured in case repeat_0")],
)
def test_missing_reset_timing_measure_voids_the_run(drop, message):
    with pytest.raises(order.OrderError, match=message):
        reset_timing(capture_log(drop=[drop]))


def test_garbled_reset_timing_value_fails():
    with pytest.raises(order.OrderError, match="cannot read a number"):
        reset_timing(capture_log(replace=[("removal_reset_b", "removal_reset_b = 2.87e-O9")]))


# separation

def separation_log(boundaries, delta=DELTA, top=None, count=7, drop=(), replace=()):
    """A bisection log in which each direction stores the right bit from its boundary up."""
    top = 0.1 * delta if top is None else top
    launch = 3.525e-9
    lines = [f"expected_delta = {delta:.6e}", f"expected_top = {top:.6e}"]
    low = {case: 0.0 for case in dffr.SEPARATION_CASES}
    high = {case: top for case in dffr.SEPARATION_CASES}
    for number in range(count):
        lines.append(f"clock_third_try_{number} = {launch:.6e}")
        for case, bit in dffr.SEPARATION_CASES.items():
            separation = top if number == 0 else (low[case] + high[case]) / 2
            right = separation >= boundaries[case]
            if number:
                if right:
                    high[case] = separation
                else:
                    low[case] = separation
            asserted, late = dffr.INPUTS[bit].lower(), dffr.INPUTS[1 - bit].lower()
            lines.append(f"{case}_{asserted}_try_{number} = {2.025e-9:.6e}")
            lines.append(f"{case}_{late}_try_{number} = {2.025e-9 + separation:.8e}")
            first, second = (dffr.RAILS[bit], dffr.RAILS[1 - bit]) if right else (dffr.RAILS[1 - bit], dffr.RAILS[bit])
            lines.append(f"{case}_{first.lower()}_try_{number} = {launch + 105e-12:.6e}")
            lines.append(f"{case}_{second.lower()}_try_{number} = {launch + 105e-12 + 250e-12:.6e}")
    lines = [line for line in lines if line.split()[0] not in drop]
    for name, text in replace:
        lines = [text if line.split()[0] == name else line for line in lines]
    return "\n".join(lines) + "\n"


def separate(text, delta=DELTA):
    return dffr.separation_figures(order.read_measures(text), delta)


def bisected(boundary, top=30e-12, count=7):
    """The least right separation that the bisection reaches for a boundary."""
    low, high = 0.0, top
    for _ in range(count - 1):
        middle = (low + high) / 2
        low, high = (low, middle) if middle >= boundary else (middle, high)
    return high


@pytest.mark.parametrize("d_first, d_n_first", [(2e-12, 7e-12), (7e-12, 2e-12)])
def test_separation_is_the_worse_direction_in_either_order(d_first, d_n_first):
    printed, case = separate(separation_log({"d_first": d_first, "d_n_first": d_n_first}))
    worse = max(bisected(d_first), bisected(d_n_first))
    assert printed["separation_ps"] == pytest.approx(worse * 1e12)
    assert printed["separation_pct"] == pytest.approx(100 * worse / DELTA)
    assert case == ("d_n_first" if d_n_first > d_first else "d_first")


def test_figure_of_each_direction_is_its_least_right_try():
    printed, _ = separate(separation_log({"d_first": 1.5e-12, "d_n_first": 1.2e-12}))
    assert printed["separation_d_first_ps"] == pytest.approx(bisected(1.5e-12) * 1e12)
    assert printed["separation_d_n_first_ps"] == pytest.approx(bisected(1.2e-12) * 1e12)


def _row_bound(name):
    rows = tomllib.loads((ROOT / "signoff" / "tel.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


@pytest.mark.parametrize("percent, passes", [(5.01, False), (4.99, True)])
def test_separation_just_past_the_row_bound(percent, passes):
    # with a top at the figure itself and every try right, the figure is the top
    top = percent / 100 * DELTA
    printed, _ = separate(separation_log({"d_first": 0.0, "d_n_first": top}, top=top, count=1))
    assert printed["separation_pct"] == pytest.approx(percent)
    for row in ("dffr_separation", "dffr_separation_mismatch"):
        assert (printed["separation_pct"] <= _row_bound(row)) is passes


def test_wrong_try_above_a_right_one_moves_the_figure_up():
    # a try that stored the wrong bit above one that stored the right one: the figure lies above both
    text = separation_log({"d_first": 2e-12, "d_n_first": 2e-12})
    measures = order.read_measures(text)
    tried = sorted((measures[f"d_first_d_n_try_{n}"] - measures[f"d_first_d_try_{n}"], n) for n in range(7))
    right = [(value, n) for value, n in tried if value >= 2e-12]
    lowest_value, lowest = right[0]
    flipped = text.replace(f"d_first_q_try_{lowest} = ", "d_first_q_try_x = ").replace(f"d_first_q_n_try_{lowest} = ", f"d_first_q_try_{lowest} = ").replace("d_first_q_try_x = ", f"d_first_q_n_try_{lowest} = ")
    printed, _ = separate(flipped)
    assert printed["separation_d_first_ps"] == pytest.approx(right[1][0] * 1e12)


def test_nothing_right_gives_the_top_as_a_lower_bound():
    printed, _ = separate(separation_log({"d_first": 1.0, "d_n_first": 1e-12}))
    assert printed["separation_d_first_beyond_top"] == 1
    assert printed["separation_pct"] == pytest.approx(10)


def test_slow_corner_delta_on_a_typical_run_fails():
    with pytest.raises(order.OrderError, match="applied 300 ps of delta, the corner's estimate is 500 ps"):
        separate(separation_log({"d_first": 1e-12, "d_n_first": 1e-12}), delta=500e-12)


def test_first_try_off_the_top_fails():
    text = separation_log({"d_first": 1e-12, "d_n_first": 1e-12}, replace=[("d_first_d_n_try_0", f"d_first_d_n_try_0 = {2.025e-9 + 29e-12:.6e}")])
    with pytest.raises(order.OrderError, match="d_first: the first try applies 29.00 ps, not the top of 30.00 ps"):
        separate(text)


@pytest.mark.parametrize(
    "drop, message",
    [("d_n_first_q_try_3", "no d n first q try 3 measured"), ("expected_top", "no expected top measured"), ("clock_third_try_0", "no try of the separation search")],
)
def test_missing_separation_measure_voids_the_run(drop, message):
    with pytest.raises(order.OrderError, match=message):
        separate(separation_log({"d_first": 1e-12, "d_n_first": 1e-12}, drop=[drop]))


def test_garbled_separation_value_fails():
    text = separation_log({"d_first": 1e-12, "d_n_first": 1e-12}, replace=[("d_first_q_try_2", "d_first_q_try_2 = 3.6O9e-09")])
    with pytest.raises(order.OrderError, match="cannot read a number"):
        separate(text)


def test_launch_before_the_clock_fails():
    text = separation_log({"d_first": 1e-12, "d_n_first": 1e-12}, replace=[("d_first_q_try_1", "d_first_q_try_1 = 3.5e-09")])
    with pytest.raises(order.OrderError, match="d_first, try 1: a launch crossing lies before the CLK rise"):
        separate(text)


# command line

def test_main_prints_both_benches(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(capture_log())
    assert dffr.main(["--log", str(log), "--corner", CORNER]) == 0
    out = capsys.readouterr().out
    assert "reset_wrong = 0" in out
    assert "removal_wrong = 0" in out
    log.write_text(separation_log({"d_first": 1e-12, "d_n_first": 3e-12}))
    assert dffr.main(["--bench", "separation", "--log", str(log), "--corner", CORNER]) == 0
    out = capsys.readouterr().out
    assert "worse separation with d n first" in out
    assert "separation_pct = " in out


def test_main_with_an_unknown_corner_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(capture_log())
    assert dffr.main(["--log", str(log), "--corner", "nokit_corner"]) == 1
    assert "no delta estimate for corner nokit_corner" in capsys.readouterr().err


# the decks on the behavioural cell

def _run(tmp_path, deck, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = deck.read_text()
    run = "* TEL_DFFR bench on a behavioural cell\n.param vdd=1.2\n" + text.split("\n", 1)[1].replace("\n.end\n", "\n" + cells + "\n.end\n")
    (tmp_path / "run.sp").write_text(run)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Error" not in result.stdout
    return order.read_measures(result.stdout)


def test_capture_deck_on_a_behavioural_cell(tmp_path):
    measures = _run(tmp_path, CAPTURE_DECK, CELLS.read_text())
    printed = dffr.capture_figures(measures, STATED, *dffr.block_clock(ROOT / dffr.SDC))
    printed.update(dffr.reset_figures(measures, STATED))
    assert printed["delta_1_ps"] == pytest.approx(300, abs=0.5)
    assert printed["settled_low_ps"] == pytest.approx(2000, abs=0.5)
    assert printed["repeat_1_margin_pct"] == pytest.approx(100, abs=0.5)
    assert printed["repeat_0_margin_pct"] == pytest.approx(100, abs=0.5)
    assert printed["reset_control_wrong"] == 0
    assert printed["setup_1_margin_pct"] == pytest.approx(100, abs=0.5)
    assert printed["setup_0_margin_pct"] == pytest.approx(100, abs=0.5)
    # the behavioural arbiter and master settle within picoseconds, so 30% short still stores
    assert printed["setup_1_short_kept"] == printed["setup_0_short_kept"] == 1
    assert printed["reset_wrong"] == 0
    printed = dffr.reset_timing_figures(measures, STATED)
    assert printed["recovery_margin_pct"] == pytest.approx(100, abs=0.5)
    assert printed["removal_margin_pct"] == pytest.approx(100, abs=0.5)
    assert printed["recovery_short_kept"] == printed["removal_wrong"] == printed["removal_short_kept"] == 0


@pytest.mark.parametrize("hold, caught", [("0p", ("recovery_margin_pct", "removal_short_kept")), ("130p", ("recovery_short_kept", "removal_wrong"))])
def test_capture_deck_catches_an_arbiter_that_decides_off_the_reset_window(tmp_path, hold, caught):
    cells = CELLS.read_text()
    moved = cells.replace("td=76p", f"td={hold}")
    assert moved != cells
    printed = dffr.reset_timing_figures(_run(tmp_path, CAPTURE_DECK, moved), STATED)
    bad = {"recovery_margin_pct": printed["recovery_margin_pct"] < 80, "recovery_short_kept": printed["recovery_short_kept"] == 1,
           "removal_wrong": printed["removal_wrong"] == 1, "removal_short_kept": printed["removal_short_kept"] == 1}
    assert sorted(name for name, failed in bad.items() if failed) == sorted(caught)


def test_capture_deck_catches_a_reset_that_spares_the_master(tmp_path):
    cells = CELLS.read_text()
    spared = cells.replace("min(max(2 * v(master) / v(VDD) - 0.5, 0), 1) * min(max(2 * v(reset_late) / v(VDD) - 0.5, 0), 1))", "min(max(2 * v(master) / v(VDD) - 0.5, 0), 1))")
    assert spared != cells
    printed = dffr.reset_figures(_run(tmp_path, CAPTURE_DECK, spared), STATED)
    # the slave is cleared, but it takes the master's 1 again at its next transfer in every case
    assert printed["reset_wrong"] == 3


def test_separation_deck_on_a_behavioural_cell(tmp_path):
    printed, _ = dffr.separation_figures(_run(tmp_path, SEPARATION_DECK, CELLS.read_text()), DELTA)
    assert printed["top_ps"] == pytest.approx(30)
    assert printed["separation_d_first_beyond_top"] == printed["separation_d_n_first_beyond_top"] == 0
    assert 0 < printed["separation_ps"] < 3


# the stated values against the Liberty

EDGE = re.compile(r"^\.param edge = (\S+)p$", re.M)


def test_deck_applies_the_stated_values():
    text = CAPTURE_DECK.read_text()
    for corner, typical in (("typ_1p20V_25C", 1), ("slow_1p08V_125C", 0)):
        for name, value in dffr.STATED[corner].items():
            found = re.search(rf"^\.param {name} = \{{typical \? (\S+)p : (\S+)p\}}", text, re.M)
            assert found, name
            assert float(found.group(2 - typical)) * 1e-12 == pytest.approx(value)


def dffr_library(mpw="0.500, 0.520, 0.600", setup_axes=("constrained_pin_transition", "related_pin_transition"), setup_d_n=True, removal=True,
                 reset_mpw="0.240, 0.300, 1.700", reset_edge="fall"):
    header = ('  time_unit : "1ns";\n  slew_derate_from_library : 1;\n'
              + "".join(f"  slew_{end}_threshold_pct_{edge} : {value};\n" for edge in ("rise", "fall") for end, value in (("lower", 20), ("upper", 80))))
    table = ('rise_constraint (constraint_3x3) {\n index_1 ("0.02, 0.15, 1");\n index_2 ("0.02, 0.15, 1");\n'
             ' values ("0.08, 0.09, 0.1", "0.1, 0.11, 0.12", "0.2, 0.21, 0.22");\n}\n')
    setup = lambda pin: f'pin ({pin}) {{\n timing () {{\n related_pin : "CLK";\n timing_type : setup_falling;\n{table} }}\n}}\n'
    reset_table = lambda sign: table.replace('"0.08, 0.09, 0.1", "0.1, 0.11, 0.12", "0.2, 0.21, 0.22"', f'"{sign}0.07, {sign}0.13, {sign}0.4", "{sign}0.04, {sign}0.1, {sign}0.37", "{sign}0.01, {sign}0.07, {sign}0.33"')
    reset_timing = lambda kind, sign: f' timing () {{\n related_pin : "CLK";\n timing_type : {kind}_falling;\n{reset_table(sign)} }}\n'
    reset_width = (f' timing () {{\n related_pin : "RESET_B";\n timing_type : min_pulse_width;\n'
                   f'    {reset_edge}_constraint (mpw_3) {{\n index_1 ("0.02, 0.15, 1");\n values ("{reset_mpw}");\n }}\n }}\n')
    reset_pin = f'pin (RESET_B) {{\n{reset_timing("recovery", "-")}{reset_timing("removal", "") if removal else ""}{reset_width}}}\n'
    text = (f"library (case) {{\n{header}"
            f"  lu_table_template (constraint_3x3) {{\n variable_1 : {setup_axes[0]};\n variable_2 : {setup_axes[1]};\n"
            f'    index_1 ("0.02, 0.15, 1");\n index_2 ("0.02, 0.15, 1");\n }}\n'
            '  lu_table_template (mpw_3) {\n variable_1 : constrained_pin_transition;\n index_1 ("0.02, 0.15, 1");\n }\n'
            f'  cell (TEL_DFFR) {{\n pin (CLK) {{\n timing () {{\n related_pin : "CLK";\n timing_type : min_pulse_width;\n'
            f'    rise_constraint (mpw_3) {{\n index_1 ("0.02, 0.15, 1");\n values ("{mpw}");\n }}\n }}\n }}\n'
            f'{setup("D")}{setup("D_N") if setup_d_n else ""}{reset_pin}  }}\n}}\n')
    return specify.parse(text, "case")


def test_liberty_capture_between_table_points():
    found = dffr.liberty_capture(dffr_library(), 50e-12, 50e-12, "case")
    assert found["high"] == pytest.approx((0.5 + 0.02 / 13) * 1e-9)
    # 0.03 ns on D and on the CLK fall, 1/13 of the way from 0.02 to 0.15 on each axis
    assert found["setup_1"] == pytest.approx((0.08 + 0.03 / 13) * 1e-9)
    assert found["setup_0"] == pytest.approx(found["setup_1"])
    # RESET_B 1/13 up index_1 adds 0.03/13, the CLK fall 1/13 along index_2 takes off 0.06/13
    assert found["recovery"] == pytest.approx(-(0.07 + 0.03 / 13) * 1e-9)
    assert found["removal"] == pytest.approx(-found["recovery"])
    # a 50 ps fall of RESET_B is 0.03 ns, 1/13 of the way from 0.02 to 0.15
    assert found["reset_width"] == pytest.approx((0.24 + 0.06 / 13) * 1e-9)


def test_liberty_capture_on_a_table_point():
    found = dffr.liberty_capture(dffr_library(), 250e-12, 250e-12, "case")
    assert found["high"] == pytest.approx(0.52e-9)
    assert found["setup_0"] == pytest.approx(0.11e-9)
    assert found["recovery"] == pytest.approx(-0.1e-9)


@pytest.mark.parametrize(
    "library, message",
    [
        (dict(mpw="0.5, 0.52"), "2 values for 3 index points"),
        (dict(mpw="0.5, 0.5x2, 0.6"), "not a number"),
        (dict(setup_d_n=False), "TEL_DFFR has no pin D_N"),
        (dict(removal=False), "0 removal_falling rise_constraint tables against CLK"),
        (dict(reset_edge="rise"), "0 min_pulse_width fall_constraint tables against RESET_B"),
        (dict(reset_mpw="0.24, 0.3"), "2 values for 3 index points"),
        (dict(setup_axes=("related_pin_transition", "constrained_pin_transition")), "indexes"),
    ],
)
def test_liberty_capture_from_a_wrong_library_fails(library, message):
    with pytest.raises(order.OrderError, match=message):
        dffr.liberty_capture(dffr_library(**library), 50e-12, 50e-12, "case")


def test_liberty_capture_off_the_table_fails():
    with pytest.raises(order.OrderError, match="outside 0.02 to 1.0"):
        dffr.liberty_capture(dffr_library(), 50e-12, 1667e-12, "case")


@pytest.mark.parametrize("corner", sorted(dffr.STATED))
def test_stated_capture_values_are_the_liberty_s_at_the_deck_s_edges(corner):
    edge = EDGE.search(CAPTURE_DECK.read_text())
    assert edge, "the deck gives no edge"
    library = specify.parse((ROOT / "lib" / f"tel_{corner}.lib").read_text(), corner)
    ramp = float(edge.group(1)) * 1e-12
    found = dffr.liberty_capture(library, ramp, ramp, corner)
    for name, value in dffr.STATED[corner].items():
        assert value == pytest.approx(found[name], abs=0.005e-12), name
