import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tel import order, specify

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sr2tel_setup_hold.sp"
CELLS = Path(__file__).resolve().parent / "cases" / "order_behavioural_cells.sp"
CORNER = "typ_1p20V_25C"
STATED = order.STATED[CORNER]
CLOCK = 3.325e-9
ASSERTED = 100e-12
DELTAS = {1: 306e-12, 0: 304e-12}
CASES = [f"{name}{suffix}" for name in order.CHANGES for suffix in ("", "_short")]


def synthetic(margins=None, offsets=None, drop=(), replace=()):
    """A setup and hold log as ngspice prints it, every case at its steady delta unless given."""
    margins = margins or {}
    offsets = offsets or {}
    lines = [f"clock_second = {CLOCK:.6e}"]
    for bit in (0, 1):
        asserted = "y" if bit else "y_n"
        late = "y_n" if bit else "y"
        lines.append(f"steady_{bit}_{asserted} = {CLOCK + ASSERTED:.6e}")
        lines.append(f"steady_{bit}_{late} = {CLOCK + ASSERTED + DELTAS[bit]:.6e}")
    for case in CASES:
        constraint = case.removesuffix("_short")
        judged = order.CHANGES[constraint][2]
        asserted = "y" if judged else "y_n"
        late = "y_n" if judged else "y"
        offset = offsets.get(case, order.applied_offset(constraint, STATED[constraint], case.endswith("_short")))
        lines.append(f"{case}_{asserted} = {CLOCK + ASSERTED:.6e}")
        lines.append(f"{case}_{late} = {CLOCK + ASSERTED + margins.get(case, DELTAS[judged]):.6e}")
        lines.append(f"{case}_d = {CLOCK + offset:.6e}")
    lines = [line for line in lines if line.split()[0] not in drop]
    for name, text in replace:
        lines = [text if line.split()[0] == name else line for line in lines]
    return "\n".join(lines) + "\n"


def run_figures(text):
    return order.setup_hold_figures(order.read_measures(text), STATED)


# applied times

@pytest.mark.parametrize(
    "constraint, value, short, expected",
    [
        ("setup_rise", -43e-12, False, 43e-12),
        ("setup_rise", -43e-12, True, 55.9e-12),
        ("setup_fall", 20e-12, False, -20e-12),
        ("setup_fall", 20e-12, True, -14e-12),
        ("hold_fall", 234e-12, False, 234e-12),
        ("hold_fall", 234e-12, True, 163.8e-12),
    ],
)
def test_applied_offset(constraint, value, short, expected):
    assert order.applied_offset(constraint, value, short) == pytest.approx(expected)


def test_deck_applies_the_stated_values():
    text = DECK.read_text()
    for corner, test in (("typ_1p20V_25C", 1), ("slow_1p08V_125C", 0)):
        for constraint, value in order.STATED[corner].items():
            found = re.search(rf"^\.param {constraint} = \{{typical \? (\S+)p : (\S+)p\}}", text, re.M)
            assert found, constraint
            assert float(found.group(2 - test)) * 1e-12 == pytest.approx(value)


@pytest.mark.parametrize("shift, fails", [(0.4e-12, False), (0.6e-12, True), (-0.6e-12, True)])
def test_offset_off_the_stated_value(shift, fails):
    offset = order.applied_offset("hold_rise", STATED["hold_rise"], False) + shift
    text = synthetic(offsets={"hold_rise": offset})
    if fails:
        with pytest.raises(order.OrderError, match=f"case hold_rise: D crosses .* not the stated {STATED['hold_rise'] * 1e12:.1f} ps"):
            run_figures(text)
    else:
        run_figures(text)


def test_setup_given_with_the_wrong_sign_fails():
    text = synthetic(offsets={"setup_fall": STATED["setup_fall"]})
    with pytest.raises(order.OrderError, match=f"case setup_fall: D crosses {STATED['setup_fall'] * 1e12:.1f} ps after CLK, not the stated {-STATED['setup_fall'] * 1e12:.1f} ps"):
        run_figures(text)


# margins

def test_margins_in_percent_of_the_judged_value():
    printed = run_figures(synthetic({"setup_rise": 245e-12, "setup_fall": 245e-12, "hold_fall": 244.8e-12, "hold_rise": 243.2e-12}))
    assert printed["delta_1_ps"] == pytest.approx(306)
    assert printed["delta_0_ps"] == pytest.approx(304)
    assert printed["setup_rise_margin_pct"] == pytest.approx(100 * 245 / 306)
    assert printed["setup_fall_margin_pct"] == pytest.approx(100 * 245 / 304)
    assert printed["hold_fall_margin_pct"] == pytest.approx(80)
    assert printed["hold_rise_margin_pct"] == pytest.approx(80)


def test_wrong_order_at_the_setup_gives_a_negative_margin():
    printed = run_figures(synthetic({"setup_rise": -44e-12}))
    assert printed["setup_rise_margin_ps"] == pytest.approx(-44)
    assert printed["setup_rise_margin_pct"] < 0


@pytest.mark.parametrize("share, kept", [(0.101, 1), (0.099, 0), (0.0, 0), (-0.2, 0), (0.75, 1)])
def test_short_setup_kept_below_a_tenth_of_delta(share, kept):
    printed = run_figures(synthetic({"setup_rise_short": share * DELTAS[1], "setup_fall_short": share * DELTAS[0]}))
    assert printed["setup_rise_short_kept"] == kept
    assert printed["setup_fall_short_kept"] == kept


@pytest.mark.parametrize("share, kept", [(0.801, 1), (0.799, 0), (0.57, 0)])
def test_short_hold_kept_at_the_minimum_share(share, kept):
    printed = run_figures(synthetic({"hold_fall_short": share * DELTAS[1], "hold_rise_short": share * DELTAS[0]}))
    assert printed["hold_fall_short_kept"] == kept
    assert printed["hold_rise_short_kept"] == kept


def test_hold_is_judged_for_the_old_value():
    # hold_fall holds a 1, so its margin is Y_N less Y and its share is of the delta for D = 1
    printed = run_figures(synthetic({"hold_fall": 153e-12, "hold_rise": 152e-12}))
    assert printed["hold_fall_margin_pct"] == pytest.approx(50)
    assert printed["hold_rise_margin_pct"] == pytest.approx(50)


# missing and garbled measurements

@pytest.mark.parametrize(
    "drop, message",
    [
        ("setup_fall_short_y", "no crossing of Y measured in case setup_fall_short"),
        ("hold_rise_d", "no crossing of D measured in case hold_rise"),
        ("steady_0_y_n", "no crossing of Y_N measured in case steady_0"),
        ("clock_second", "no clock second measured"),
    ],
)
def test_missing_crossing_voids_the_run(drop, message):
    with pytest.raises(order.OrderError, match=message):
        run_figures(synthetic(drop=[drop]))


def test_steady_case_in_the_wrong_order_fails():
    text = synthetic(replace=[("steady_1_y_n", f"steady_1_y_n = {CLOCK + 50e-12:.6e}")])
    with pytest.raises(order.OrderError, match="D steady at 1 the rails cross in the wrong order"):
        run_figures(text)


def test_garbled_value_fails():
    with pytest.raises(order.OrderError, match="cannot read a number"):
        run_figures(synthetic(replace=[("hold_fall_y", "hold_fall_y = 3.4e-0q9")]))


def test_missing_stated_value_fails():
    stated = {name: value for name, value in STATED.items() if name != "hold_rise"}
    with pytest.raises(order.OrderError, match="no stated hold rise"):
        order.setup_hold_figures(order.read_measures(synthetic()), stated)


# command line

def test_main_prints_the_setup_and_hold_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(synthetic({"setup_fall_short": 230e-12}))
    assert order.main(["--bench", "setup_hold", "--log", str(log), "--corner", CORNER]) == 0
    out = capsys.readouterr().out
    assert "setup_fall_short_kept = 1" in out
    assert f"hold_rise_offset_ps = {STATED['hold_rise'] * 1e12:g}" in out


def test_main_with_a_slow_log_at_the_typical_corner_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(synthetic())
    assert order.main(["--bench", "setup_hold", "--log", str(log), "--corner", "slow_1p08V_125C"]) == 1
    slow = order.STATED["slow_1p08V_125C"]["setup_rise"]
    expected = f"case setup_rise: D crosses {-STATED['setup_rise'] * 1e12:.1f} ps after CLK, not the stated {-slow * 1e12:.1f} ps"
    assert f"setup hold: {expected}" in capsys.readouterr().err


# the deck on a behavioural cell whose rails follow D while CLK is high

def test_deck_on_a_behavioural_cell(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = DECK.read_text()
    run = "* setup and hold on a behavioural cell\n.param vdd=1.2\n" + text.split("\n", 1)[1].replace("\n.end\n", "\n" + CELLS.read_text() + "\n.end\n")
    (tmp_path / "run.sp").write_text(run)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = run_figures(result.stdout)
    assert printed["delta_1_ps"] == pytest.approx(300, abs=0.5)
    assert printed["delta_0_ps"] == pytest.approx(300, abs=0.5)
    # the other rail rises with the change of D, so a hold margin is the hold itself
    for case in ("hold_fall", "hold_rise", "hold_fall_short", "hold_rise_short"):
        assert printed[f"{case}_margin_ps"] == pytest.approx(printed[f"{case}_offset_ps"], abs=1)
    assert printed["hold_fall_short_kept"] == printed["hold_rise_short_kept"] == 0


# the stated values against the Liberty

EDGE = re.compile(r"^\.param edge = (\S+)p$", re.M)
SETUP_RISE = ("0.010, 0.030, 0.100", "0.050, 0.020, 0.300", "0.200, 0.400, 0.900")
OTHER = ("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.009")


def constraint_table(edge, rows):
    body = ", \\\n".join(f'"{row}"' for row in rows)
    return (f'        {edge}_constraint (constraint_3x3) {{\n          index_1 ("0.02, 0.15, 1");\n'
            f'          index_2 ("0.02, 0.15, 1");\n          values ( \\\n{body} \\\n          );\n        }}\n')


def case_library(attributes=None, axes=("constrained_pin_transition", "related_pin_transition"),
                 setup_rise=SETUP_RISE, hold_fall=True, setup_groups=1):
    """A library with SR2TEL_X1's setup and hold of D alone, every table but setup_rise filled with OTHER."""
    values = {"time_unit": '"1ns"', "slew_derate_from_library": "1",
              "slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_rise": "80",
              "slew_lower_threshold_pct_fall": "20", "slew_upper_threshold_pct_fall": "80"}
    values.update(attributes or {})
    header = "".join(f"  {name} : {value};\n" for name, value in values.items() if value is not None)
    setup = constraint_table("rise", setup_rise) + constraint_table("fall", OTHER)
    hold = constraint_table("rise", OTHER) + (constraint_table("fall", OTHER) if hold_fall else "")
    timings = "".join(f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {kind};\n{tables}      }}\n'
                      for kind, tables in [("setup_rising", setup)] * setup_groups + [("hold_rising", hold)])
    text = (f"library (case) {{\n{header}"
            f"  lu_table_template (constraint_3x3) {{\n    variable_1 : {axes[0]};\n    variable_2 : {axes[1]};\n"
            f'    index_1 ("0.02, 0.15, 1");\n    index_2 ("0.02, 0.15, 1");\n  }}\n'
            f'  cell (SR2TEL_X1) {{\n    pin (D) {{\n      direction : "input";\n{timings}    }}\n  }}\n}}\n')
    return specify.parse(text, "case")


@pytest.mark.parametrize(
    "attributes, ramp, expected",
    [
        ({}, 50e-12, 0.03),
        ({"slew_lower_threshold_pct_fall": "10", "slew_upper_threshold_pct_fall": "90"}, 50e-12, 0.04),
        ({"slew_derate_from_library": "0.6"}, 50e-12, 0.05),
    ],
)
def test_ramp_transition(attributes, ramp, expected):
    assert order.ramp_transition(case_library(attributes), ramp, "fall", "case") == pytest.approx(expected)


@pytest.mark.parametrize(
    "attributes, message",
    [
        ({"slew_upper_threshold_pct_rise": None}, "no slew_upper_threshold_pct_rise"),
        ({"slew_lower_threshold_pct_rise": "2O"}, "not a number"),
        ({"slew_lower_threshold_pct_rise": "80", "slew_upper_threshold_pct_rise": "20"}, "80.0% to 20.0%"),
        ({"time_unit": '"1ps"'}, "time_unit 1ps, not 1ns"),
    ],
)
def test_ramp_transition_from_a_wrong_header_fails(attributes, message):
    with pytest.raises(order.OrderError, match=message):
        order.ramp_transition(case_library(attributes), 50e-12, "rise", "case")


def test_setup_between_table_points():
    # 0.06 ns on D and 0.3 ns on CLK: 4/13 of the way from 0.02 to 0.15 and 3/17 from 0.15 to 1
    found = order.liberty_setup_hold(case_library(), 100e-12, 500e-12, "case")
    low = 0.030 + 3 / 17 * (0.100 - 0.030)
    high = 0.020 + 3 / 17 * (0.300 - 0.020)
    assert found["setup_rise"] == pytest.approx((low + 4 / 13 * (high - low)) * 1e-9)
    assert found["setup_rise"] == pytest.approx(50.6787e-12, abs=0.0001e-12)


def test_setup_on_a_table_point():
    found = order.liberty_setup_hold(case_library(), 250e-12, 250e-12, "case")
    assert found["setup_rise"] == pytest.approx(0.020e-9)
    assert set(found) == set(order.CHANGES)


@pytest.mark.parametrize(
    "data_ramp, clock_ramp, fails",
    [(33.4e-12, 50e-12, False), (33.3e-12, 50e-12, True), (50e-12, 1666e-12, False), (50e-12, 1667e-12, True)],
)
def test_transition_off_the_table_fails(data_ramp, clock_ramp, fails):
    if fails:
        with pytest.raises(order.OrderError, match="outside 0.02 to 1.0"):
            order.liberty_setup_hold(case_library(), data_ramp, clock_ramp, "case")
    else:
        order.liberty_setup_hold(case_library(), data_ramp, clock_ramp, "case")


@pytest.mark.parametrize(
    "axes", [("related_pin_transition", "constrained_pin_transition"), ("constrained_pin_transition", "nothing")]
)
def test_table_on_other_axes_fails(axes):
    with pytest.raises(order.OrderError, match="indexes"):
        order.liberty_setup_hold(case_library(axes=axes), 50e-12, 50e-12, "case")


def test_setup_given_twice_fails():
    with pytest.raises(order.OrderError, match="setup_rising of D, rise_constraint: given twice"):
        order.liberty_setup_hold(case_library(setup_groups=2), 50e-12, 50e-12, "case")


def test_missing_hold_table_fails():
    with pytest.raises(order.OrderError, match="SR2TEL_X1 has no hold fall of D"):
        order.liberty_setup_hold(case_library(hold_fall=False), 50e-12, 50e-12, "case")


def test_garbled_table_fails():
    rows = (SETUP_RISE[0], "0.050, 0.0x20, 0.300", SETUP_RISE[2])
    with pytest.raises(order.OrderError, match="not a number"):
        order.liberty_setup_hold(case_library(setup_rise=rows), 50e-12, 50e-12, "case")


@pytest.mark.parametrize("corner", sorted(order.STATED))
def test_stated_setup_and_hold_are_the_liberty_s_at_the_deck_s_edges(corner):
    edge = EDGE.search(DECK.read_text())
    assert edge, "the deck gives no edge"
    library = specify.parse((ROOT / "lib" / f"tel_{corner}.lib").read_text(), corner)
    found = order.liberty_setup_hold(library, float(edge.group(1)) * 1e-12, float(edge.group(1)) * 1e-12, corner)
    for constraint, value in order.STATED[corner].items():
        assert value == pytest.approx(found[constraint], abs=0.005e-12), constraint
