import json
import math
import runpy
import subprocess
import sys
from pathlib import Path

import pytest

from tel.railtime import tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "railtime"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "railtime"
SMALL = CASES / "run_small.txt"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def small_run(folder, edit=None):
    text = SMALL.read_text()
    if edit:
        text = edit(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def replace_line(name, new):
    def edit(text):
        lines = text.splitlines()
        hits = [index for index, line in enumerate(lines) if line.split("=")[0].strip() == name]
        assert len(hits) == 1, name
        if new is None:
            del lines[hits[0]]
        else:
            lines[hits[0]] = new
        return "\n".join(lines) + "\n"
    return edit


@pytest.fixture
def small(tmp_path):
    return tables.read_run(small_run(tmp_path / "run"), corner="test")


# deck

def test_deck_on_disk_is_the_generators():
    assert (ROOT / "benches" / "railtime.sp").read_text() == tables.deck_text()


def test_mismatch_deck_on_disk_is_the_generators():
    assert (ROOT / "benches" / "railtime_mismatch.sp").read_text() == tables.mismatch_deck_text()


def test_deck_names_its_generator_on_its_second_line():
    lines = tables.deck_text().splitlines()
    assert lines[0].startswith("* ")
    assert "python3 -m tel.railtime.tables --deck benches/railtime.sp" in lines[1]


def test_deck_has_one_instance_a_point():
    lines = tables.deck_text().splitlines()
    instances = [line.split()[0] for line in lines if line.startswith("x") and "_point " in line]
    two_input = len(tables.GAPS_PS) * len(tables.SLEWS_PS) * len(tables.LOADS_FF)
    single = 5 * len(tables.SLEWS_PS) * len(tables.LOADS_FF)
    assert len(instances) == len(set(instances)) == two_input + single


def test_data_ramps_start_after_the_clock_edge_and_before_the_stop():
    earliest = tables.first_time()
    assert earliest >= tables.CLOCK + tables.EDGE + tables.QUIET
    widest = max(tables.SLEWS_PS) / (tables.UPPER - tables.LOWER)
    latest_end = tables.second_time() + widest
    assert tables.second_time() - max(abs(gap) for gap in tables.GAPS_PS) >= earliest + tables.WAIT
    assert tables.stop_time() >= latest_end + tables.TAIL
    assert tables.REARM + tables.EDGE < tables.CLOCK


def test_gap_grid_is_ascending_signed_and_holds_zero():
    assert list(tables.GAPS_PS) == sorted(set(tables.GAPS_PS))
    assert 0 in tables.GAPS_PS
    assert tables.GAPS_PS[0] < 0 < tables.GAPS_PS[-1]


# reading a run

def test_small_run_is_its_generators():
    generator = runpy.run_path(str(CASES / "make_run_small.py"))
    assert SMALL.read_text() == "\n".join(generator["lines"]()) + "\n"


def test_small_run_reads_its_closed_forms(small):
    assert small.corner == "test"
    assert small.gap_ps == [-400, 0, 400]
    assert small.slew_ps == [20, 100]
    assert small.load_ff == [2, 20]
    assert small.arcs["TEL_AND2.Y"].delay_ps[1][0][0] == pytest.approx(140.0, abs=1e-6)
    assert small.arcs["TEL_AND2.Y_N"].delay_ps[1][0][0] == pytest.approx(70.0, abs=1e-6)
    assert small.arcs["TEL_AND2.Y"].slew_ps[0][1][1] == pytest.approx(200.0, abs=1e-6)
    assert small.arcs["SR2TEL_X1.Y.late"].delay_ps[0][0] == pytest.approx(472.0, abs=1e-6)
    assert small.arcs["SR2TEL_X1.Y_N.asserted"].delay_ps[1][1] == pytest.approx(298.0, abs=1e-6)
    assert small.arcs["TEL_INV.Y"].delay_ps[0][1] == pytest.approx(190.0, abs=1e-6)


def test_corner_comes_from_the_environment_then_the_folder(tmp_path, monkeypatch):
    folder = small_run(tmp_path / "slow_1p08V_125C")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert tables.read_run(folder).corner == "slow_1p08V_125C"
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    assert tables.read_run(folder).corner == "typ_1p20V_25C"


def test_missing_log_fails(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.read_run(tmp_path)


def test_garbled_line_fails(tmp_path):
    folder = small_run(tmp_path, replace_line("and2_g01_s0_l0_y_r50", "and2_g01_s0_l0_y_r50=  3.1x2e-09"))
    with pytest.raises(tables.TableError, match="cannot read a number"):
        tables.read_run(folder)


def test_nan_in_the_log_fails(tmp_path):
    folder = small_run(tmp_path, replace_line("inv_s1_l0_y_r80", "inv_s1_l0_y_r80=  nan"))
    with pytest.raises(tables.TableError, match="nan"):
        tables.read_run(folder)


def test_missing_crossing_fails(tmp_path):
    folder = small_run(tmp_path, replace_line("sr2tel_d0_s1_l1_y_n_r50", None))
    with pytest.raises(tables.TableError, match="no sr2tel_d0_s1_l1_y_n_r50"):
        tables.read_run(folder)


def test_missing_grid_entry_fails(tmp_path):
    folder = small_run(tmp_path, replace_line("gap_g01_ps", None))
    with pytest.raises(tables.TableError, match="gap grid"):
        tables.read_run(folder)


def test_value_printed_twice_differently_fails(tmp_path):
    folder = small_run(tmp_path, lambda text: text + "and2_g00_s0_l0_y_r50=  1.0e-09\n")
    with pytest.raises(tables.TableError, match="twice"):
        tables.read_run(folder)


def test_applied_gap_off_the_grid_fails(tmp_path):
    # B of the gap 400 point moved 0.6 ps, every crossing of the ramp alike
    def edit(text):
        for level, value in (("r20", 2.99e-09), ("r50", 3.0e-09), ("r80", 3.01e-09)):
            text = replace_line(f"and2_g02_s0_l0_b_{level}", f"and2_g02_s0_l0_b_{level}=  {value + 0.6e-12:.6e}")(text)
        return text
    with pytest.raises(tables.TableError, match="gap"):
        tables.read_run(small_run(tmp_path, edit))


def test_applied_slew_off_the_grid_fails(tmp_path):
    folder = small_run(tmp_path, replace_line("inv_clock_s0_l0_clk_r80", "inv_clock_s0_l0_clk_r80=  2.010600e-09"))
    with pytest.raises(tables.TableError, match="slew"):
        tables.read_run(folder)


def test_output_before_its_input_fails(tmp_path):
    folder = small_run(tmp_path, replace_line("inv_s0_l0_y_n_r50", "inv_s0_l0_y_n_r50=  2.900000e-09"))
    with pytest.raises(tables.TableError, match="before its input"):
        tables.read_run(folder)


# lookup

def test_lookup_at_grid_points(small):
    assert small.delay("TEL_AND2.Y", 0, 20, 2) == pytest.approx(140.0)
    assert small.delay("TEL_AND2.Y_N", 400, 100, 20) == pytest.approx(242.0)
    assert small.slew("TEL_AND2.Y", -400, 100, 2) == pytest.approx(56.0)
    assert small.delay("SR2TEL_X1.Y.asserted", None, 100, 2) == pytest.approx(210.0)


def test_lookup_between_grid_points(small):
    # gap term halfway between 20 and 6, slew and load terms linear
    assert small.delay("TEL_AND2.Y", 200, 60, 11) == pytest.approx(198.0)
    assert small.slew("TEL_INV.Y_N", None, 60, 11) == pytest.approx(124.0)
    assert small.delay("TEL_INV.Y_N", None, 40, 6.5) == pytest.approx(137.5)


def test_gaps_in_both_orders_give_the_tables_unequal_values(small):
    assert small.delay("TEL_AND2.Y", -200, 60, 11) == pytest.approx(195.0)
    assert small.delay("TEL_AND2.Y", 200, 60, 11) == pytest.approx(198.0)
    assert small.delay("TEL_AND2.Y_N", -100, 20, 2) == pytest.approx(80.0)
    assert small.delay("TEL_AND2.Y_N", 100, 20, 2) == pytest.approx(80.5)


def test_gap_past_either_end_takes_the_end_value(small):
    assert small.delay("TEL_AND2.Y", -401, 20, 2) == pytest.approx(120.0)
    assert small.delay("TEL_AND2.Y", -5000, 20, 2) == pytest.approx(120.0)
    assert small.delay("TEL_AND2.Y", 401, 20, 2) == pytest.approx(126.0)
    assert small.delay("TEL_AND2.Y_N", 9000, 100, 20) == pytest.approx(242.0)


@pytest.mark.parametrize("slew, load", [(19.999, 2), (100.001, 2), (20, 1.999), (20, 20.001)])
def test_slew_or_load_just_past_the_grid_fails(small, slew, load):
    with pytest.raises(tables.TableError, match="outside the grid"):
        small.delay("TEL_AND2.Y", 0, slew, load)
    with pytest.raises(tables.TableError, match="TEL_INV.Y"):
        small.slew("TEL_INV.Y", None, slew, load)


def test_grid_ends_themselves_are_inside(small):
    assert small.delay("TEL_INV.Y", None, 100, 20) == pytest.approx(80 + 50 + 100)
    assert small.delay("TEL_INV.Y", None, 20, 2) == pytest.approx(80 + 10 + 10)


def test_lookup_of_an_unknown_arc_fails(small):
    with pytest.raises(tables.TableError, match="no arc TEL_AND3.Y"):
        small.delay("TEL_AND3.Y", 0, 20, 2)


@pytest.mark.parametrize("arc, gap", [("TEL_AND2.Y", None), ("TEL_INV.Y", 0)])
def test_gap_is_given_exactly_to_two_input_arcs(small, arc, gap):
    with pytest.raises(tables.TableError, match="gap"):
        small.delay(arc, gap, 20, 2)


@pytest.mark.parametrize("value", [math.nan, math.inf, "20"])
def test_lookup_of_a_value_that_is_not_a_number_fails(small, value):
    with pytest.raises(tables.TableError, match="not a number"):
        small.delay("TEL_AND2.Y", 0, value, 2)
    with pytest.raises(tables.TableError, match="not a number"):
        small.delay("TEL_AND2.Y", value, 20, 2)


# tables.json

def test_dump_and_load_give_the_same_tables(small, tmp_path):
    path = tmp_path / "tables.json"
    small.dump(path)
    again = tables.load(path)
    assert again.as_dict() == small.as_dict()
    assert json.loads(path.read_text())["generated"].startswith("tel.railtime.tables from ")


def broken(small, tmp_path, change):
    data = small.as_dict()
    change(data)
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(data))
    return path


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.load(tmp_path / "tables.json")


def test_load_of_garbled_json_fails(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text('{"corner": "slow_1p08V_125C", "slew_ps": [15, 50')
    with pytest.raises(tables.TableError, match="not JSON"):
        tables.load(path)


def test_load_of_a_missing_arc_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data["arcs"].pop("SR2TEL_X1.Y_N.late"))
    with pytest.raises(tables.TableError, match="no arc SR2TEL_X1.Y_N.late"):
        tables.load(path)


def test_load_of_a_missing_key_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data.pop("gap_ps"))
    with pytest.raises(tables.TableError, match="no gap_ps"):
        tables.load(path)


@pytest.mark.parametrize("axis, values", [("slew_ps", [100, 20]), ("load_ff", [2, 2]), ("gap_ps", [0, -400, 400])])
def test_load_of_a_grid_out_of_order_fails(small, tmp_path, axis, values):
    path = broken(small, tmp_path, lambda data: data.__setitem__(axis, values))
    with pytest.raises(tables.TableError, match="ascending"):
        tables.load(path)


def test_load_of_a_gap_grid_without_zero_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data.__setitem__("gap_ps", [-400, 10, 400]))
    with pytest.raises(tables.TableError, match="does not hold 0"):
        tables.load(path)


def test_load_of_a_ragged_table_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data["arcs"]["TEL_AND2.Y"]["delay_ps"][2][1].pop())
    with pytest.raises(tables.TableError, match=r"TEL_AND2.Y delay_ps\[2\]\[1\]"):
        tables.load(path)


def test_load_of_nan_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data["arcs"]["TEL_INV.Y_N"]["slew_ps"][1].__setitem__(0, math.nan))
    with pytest.raises(tables.TableError, match="not a number"):
        tables.load(path)


def test_load_of_a_wrong_trigger_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data["arcs"]["TEL_AND2.Y_N"].__setitem__("trigger", "later"))
    with pytest.raises(tables.TableError, match="trigger"):
        tables.load(path)


def test_load_of_an_unknown_arc_fails(small, tmp_path):
    path = broken(small, tmp_path, lambda data: data["arcs"].__setitem__("TEL_AND3.Y", data["arcs"]["TEL_AND2.Y"]))
    with pytest.raises(tables.TableError, match="unknown arc TEL_AND3.Y"):
        tables.load(path)


# figures

def with_ends(small, low, high):
    """The small tables with the Y_N steps into the gap ends set to low and high ps."""
    data = small.as_dict()
    table = data["arcs"]["TEL_AND2.Y_N"]["delay_ps"]
    table[0] = [[value + low for value in row] for row in table[1]]
    table[2] = [[value + high for value in row] for row in table[1]]
    data["arcs"]["TEL_AND2.Y"]["delay_ps"] = [table[1]] * 3
    arcs = {name: tables.Arc(tuple(arc["inputs"]), arc["trigger"], arc["delay_ps"], arc["slew_ps"]) for name, arc in data["arcs"].items()}
    return tables.Tables("test", "test", data["slew_ps"], data["load_ff"], data["gap_ps"], arcs)


@pytest.mark.parametrize("low, high", [(0.5, -1.2), (1.2, -0.5), (-1.2, 0.5), (-0.5, 1.2)])
def test_end_step_is_the_greatest_in_either_order(small, low, high):
    assert tables.end_steps(with_ends(small, low, high)) == pytest.approx(1.2)


def test_figures_of_the_small_run(small):
    found = tables.figures(small)
    assert found["gap_end_step_ps"] == pytest.approx(42.0)
    assert found["gap_end_step_slew_ps"] == pytest.approx(0.0, abs=1e-6)


# second opinions

def references(arc_values):
    return [(f"bench {index}", arc, gap, value) for index, (arc, gap, value) in enumerate(arc_values)]


def synthetic_tables(scale=1.0, swap=False):
    """Tables whose delay at every point is one number an arc, so that compare sees it at any point."""
    gaps, slews, loads = [-300, 0, 300], [15, 400], [2, 80]
    values = {"TEL_AND2.Y": (170.0, 184.0, 175.0), "TEL_AND2.Y_N": (176.0, 125.0, 175.0)}
    if swap:
        values = {"TEL_AND2.Y": values["TEL_AND2.Y_N"], "TEL_AND2.Y_N": values["TEL_AND2.Y"]}
    arcs = {}
    for name, (inputs, trigger) in tables.ARCS.items():
        if len(inputs) == 2:
            delay = [[[scale * values[name][index]] * 2] * 2 for index in range(3)]
        else:
            delay = [[scale * 200.0] * 2] * 2
        arcs[name] = tables.Arc(inputs, trigger, delay, delay)
    return tables.Tables("test", "slow_1p08V_125C", slews, loads, gaps, arcs)


BENCH = [("TEL_AND2.Y", 0, 184.0), ("TEL_AND2.Y_N", 0, 125.0), ("TEL_AND2.Y", -300, 170.0), ("TEL_AND2.Y_N", 300, 175.0)]


def test_compare_passes_equal_tables():
    rows = tables.compare(synthetic_tables(), references(BENCH))
    assert all(row[4] for row in rows)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_compare_fails_a_factor_of_two(scale):
    rows = tables.compare(synthetic_tables(scale), references(BENCH))
    assert not any(row[4] for row in rows)


def test_compare_fails_swapped_rails():
    rows = tables.compare(synthetic_tables(swap=True), references(BENCH))
    assert not rows[0][4] and not rows[1][4]


@pytest.mark.parametrize("scale, agrees", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_compare_limit_is_five_percent(scale, agrees):
    rows = tables.compare(synthetic_tables(scale), references(BENCH[:1]))
    assert rows[0][4] is agrees


def rails_log(tmp_path, drop=None, replace=None):
    lines = []
    for prefix in ("typ", "slow"):
        for index, name in enumerate(tables.RAILS_FIGURES):
            lines.append(f"{prefix}_{name}_ps = {100 + index}")
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    if replace:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    path = tmp_path / "rails.txt"
    path.write_text("calibration_ab_to_y_ps = 1\n" + "\n".join(lines) + "\n")
    return path


def test_rails_references_read_the_corners_figures(tmp_path):
    found = tables.rails_references(rails_log(tmp_path), "slow_1p08V_125C")
    assert [row[3] for row in found] == [100 + index for index in range(len(tables.RAILS_FIGURES))]
    assert found[0][1:3] == ("TEL_AND2.Y", 0)


def test_rails_references_fail_a_missing_figure(tmp_path):
    with pytest.raises(tables.TableError, match="no slow figure b_to_y"):
        tables.rails_references(rails_log(tmp_path, drop="slow_b_to_y_ps"), "slow_1p08V_125C")


def test_rails_references_fail_a_garbled_figure(tmp_path):
    path = rails_log(tmp_path, replace=("typ_a_to_y_ps", "typ_a_to_y_ps = 1O8.1"))
    with pytest.raises(tables.TableError, match="cannot read a number"):
        tables.rails_references(path, "typ_1p20V_25C")


def test_rails_references_fail_an_unknown_corner(tmp_path):
    with pytest.raises(tables.TableError, match="nokit_corner"):
        tables.rails_references(rails_log(tmp_path), "nokit_corner")


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return path


ORDER = [f"{row},slow_1p08V_125C,{100 + index},ps,layout" for index, row in enumerate(tables.ORDER_ROWS)]


def test_order_references_read_the_corners_rows(tmp_path):
    other = [row.replace("slow_1p08V_125C", "typ_1p20V_25C").replace(",1", ",9") for row in ORDER]
    found = tables.order_references(values_csv(tmp_path, other + ORDER), "slow_1p08V_125C")
    assert [(row[1], row[3]) for row in found] == [(arc, 100 + index) for index, arc in enumerate(tables.ORDER_ROWS.values())]


def test_order_references_fail_a_missing_row(tmp_path):
    with pytest.raises(tables.TableError, match="order_delay_sr2tel_0_late"):
        tables.order_references(values_csv(tmp_path, ORDER[:-1]), "slow_1p08V_125C")


def test_order_references_fail_a_garbled_row(tmp_path):
    rows = ORDER[:1] + [ORDER[1].replace(",101,", ",1o1,")] + ORDER[2:]
    with pytest.raises(tables.TableError, match="cannot read a number"):
        tables.order_references(values_csv(tmp_path, rows), "slow_1p08V_125C")


def test_order_references_fail_another_unit(tmp_path):
    rows = [ORDER[0].replace(",ps,", ",ns,")] + ORDER[1:]
    with pytest.raises(tables.TableError, match="ns, not ps"):
        tables.order_references(values_csv(tmp_path, rows), "slow_1p08V_125C")


def test_order_references_fail_without_a_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(ORDER) + "\n")
    with pytest.raises(tables.TableError, match="header"):
        tables.order_references(path, "slow_1p08V_125C")


# recorded runs

@pytest.mark.parametrize("corner", CORNERS)
def test_recorded_tables_have_flat_gap_ends(corner):
    recorded = tables.load(CASES / f"tables_{corner}.json")
    assert recorded.corner == corner
    assert tables.end_steps(recorded) <= tables.END_FLATNESS_PS


@pytest.mark.parametrize("corner", CORNERS)
def test_recorded_tables_agree_with_the_benches(corner):
    recorded = tables.load(CASES / f"tables_{corner}.json")
    found = tables.rails_references(FIXTURES / "rails.txt", corner) + tables.order_references(FIXTURES / "values.csv", corner)
    rows = tables.compare(recorded, found)
    assert [row[0] for row in rows if not row[4]] == []


# command line

def run_module(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "tel.railtime.tables", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_writes_tables_json_and_prints_figures(tmp_path):
    folder = small_run(tmp_path / "slow_1p08V_125C")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "slow_1p08V_125C"}
    result = run_module("--post", env=env)
    assert result.returncode == 0, result.stderr
    assert "gap_end_step_ps = 42" in result.stdout
    assert tables.load(folder / "tables.json").corner == "slow_1p08V_125C"


def test_post_without_a_run_folder_fails():
    result = run_module("--post", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_post_of_a_void_run_fails(tmp_path):
    folder = small_run(tmp_path / "run", replace_line("and2_g00_s0_l0_y_r50", None))
    result = run_module("--post", env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 1
    assert not (folder / "tables.json").exists()
