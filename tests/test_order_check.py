import shutil
from pathlib import Path

import pytest

from tel import order_check

REPO = Path(__file__).resolve().parent.parent

SECOND = {"margin": 265.4, "charge": 40.13}


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},extracted" for row, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def both(margin="265.446", charge="40.1056", corner="typ_1p20V_25C"):
    return [
        ("order_margin_tel_and2_11_aligned", corner, margin, "ps"),
        ("order_margin_tel_and2_11_aligned", "slow_1p08V_125C", "440.1", "ps"),
        ("order_charge_tel_and2_11", corner, charge, "fC"),
        ("order_charge_tel_and2_11", "slow_1p08V_125C", "35.85", "fC"),
    ]


def test_bench_values_at_the_typical_corner(tmp_path):
    assert order_check.read_bench(values_csv(tmp_path, both())) == {"margin": 265.446, "charge": 40.1056}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(order_check.CheckError, match="values.csv is missing"):
        order_check.read_bench(tmp_path / "values.csv")


def test_missing_row_fails(tmp_path):
    rows = [row for row in both() if row[0] != "order_charge_tel_and2_11"]
    with pytest.raises(order_check.CheckError, match="no value of order_charge_tel_and2_11 at typ_1p20V_25C"):
        order_check.read_bench(values_csv(tmp_path, rows))


def test_row_only_at_another_corner_fails(tmp_path):
    rows = [row for row in both() if not (row[0] == "order_margin_tel_and2_11_aligned" and row[1] == "typ_1p20V_25C")]
    with pytest.raises(order_check.CheckError, match="no value of order_margin_tel_and2_11_aligned"):
        order_check.read_bench(values_csv(tmp_path, rows))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(order_check.CheckError, match="cannot read 'n/a'"):
        order_check.read_bench(values_csv(tmp_path, both(charge="n/a")))


def test_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("order_charge_tel_and2_11 40.1\n")
    with pytest.raises(order_check.CheckError, match="no row, where and value columns"):
        order_check.read_bench(path)


@pytest.mark.parametrize(
    "margin, charge, agree",
    [
        (265.4 * 1.019, 40.13, True),
        (265.4 * 0.981, 40.13, True),
        (265.4 * 1.021, 40.13, False),
        (265.4 * 0.979, 40.13, False),
        (265.4, 40.13 * 1.021, False),
        (265.4, 40.13 * 0.979, False),
    ],
)
def test_agreement_at_two_percent(margin, charge, agree):
    _, result = order_check.compare(SECOND, {"margin": margin, "charge": charge})
    assert result is agree


@pytest.mark.parametrize(
    "bench",
    [
        {"margin": -265.4, "charge": 40.13},
        {"margin": 2 * 265.4, "charge": 40.13},
        {"margin": 265.4 / 2, "charge": 40.13},
        {"margin": 265.4, "charge": 2 * 40.13},
        {"margin": 265.4, "charge": 40.13 / 2},
    ],
)
def test_swapped_rail_or_factor_of_two_disagrees(bench):
    lines, result = order_check.compare(SECOND, bench)
    assert result is False
    assert any("differs by more than 2%" in line for line in lines)


def test_second_simulation_log_is_read():
    assert order_check.read_second("second_margin = 265.363\nsecond_charge = 40.13\n") == {"margin": 265.363, "charge": 40.13}


@pytest.mark.parametrize(
    "log, message",
    [
        ("second_margin = 265.363\n", "printed no charge"),
        ("second_margin = 26x5\nsecond_charge = 40.13\n", "cannot read a number"),
        ("Error: measure  late_less_asserted  (TRIG) : out of interval\nsecond_charge = 40.13\n", "ngspice: Error"),
    ],
)
def test_second_simulation_log_faults(log, message):
    with pytest.raises(order_check.CheckError, match=message):
        order_check.read_second(log)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(order_check.CheckError, match="TEL_AND2.spice is missing"):
        order_check.simulate(tmp_path / "TEL_AND2.spice", tmp_path / "work", tmp_path)


def test_kit_of_another_name_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(order_check.CheckError, match="no ihp-sg13g2 ngspice models"):
        order_check.kit_root()


def test_main_fails_without_the_bench_values(tmp_path, capsys):
    assert order_check.main(["--values", str(tmp_path / "values.csv"), "--work", str(tmp_path / "work")]) == 1
    assert "run signoff run signoff/tel.toml first" in capsys.readouterr().err


# converter point

CONVERTER_SECOND = {"delta": 306.2}


def test_converter_bench_value_at_the_typical_corner(tmp_path):
    rows = both() + [("order_delta_sr2tel_1", "slow_1p08V_125C", "506.6", "ps"), ("order_delta_sr2tel_1", "typ_1p20V_25C", "306.786", "ps")]
    assert order_check.read_bench(values_csv(tmp_path, rows), rows=order_check.CONVERTER_ROWS) == {"delta": 306.786}


def test_converter_row_missing_fails(tmp_path):
    with pytest.raises(order_check.CheckError, match="no value of order_delta_sr2tel_1 at typ_1p20V_25C"):
        order_check.read_bench(values_csv(tmp_path, both()), rows=order_check.CONVERTER_ROWS)


@pytest.mark.parametrize(
    "delta, agree",
    [(306.2 * 1.019, True), (306.2 * 0.981, True), (306.2 * 1.021, False), (306.2 * 0.979, False), (-306.2, False), (2 * 306.2, False), (306.2 / 2, False)],
)
def test_converter_delta_at_two_percent(delta, agree):
    lines, result = order_check.compare(CONVERTER_SECOND, {"delta": delta})
    assert result is agree
    assert len(lines) == 1 and lines[0].startswith("delta: ")


def test_converter_log_without_delta_fails():
    with pytest.raises(order_check.CheckError, match="printed no delta"):
        order_check.read_second("second_margin = 265.363\n", order_check.CONVERTER_ROWS)


def test_converter_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(order_check.CheckError, match="signoff extract signoff/tel.toml SR2TEL_X1 first"):
        order_check.simulate(tmp_path / "SR2TEL_X1.spice", tmp_path / "work", tmp_path, "SR2TEL_X1")


def _converter_view(tmp_path, swap):
    # the kit's models need X instances, as in the sizing testbench
    text = (REPO / "cells" / "SR2TEL_X1.cdl").read_text()
    if swap:
        text = text.replace("MN5 Y DYN", "MN5 Y_N DYN").replace("MP3 Y DYN", "MP3 Y_N DYN").replace("MP2 DYN Y VDD", "MP2 DYN Y_N VDD")
        text = text.replace("MN10 Y_N DYN_N", "MN10 Y DYN_N").replace("MP6 Y_N DYN_N", "MP6 Y DYN_N").replace("MP5 DYN_N Y_N VDD", "MP5 DYN_N Y VDD")
    view = tmp_path / "SR2TEL_X1.spice"
    view.write_text("\n".join("X" + line if line.startswith("M") else line for line in text.splitlines()) + "\n")
    return view


@pytest.mark.parametrize("swap, sign", [(False, 1), (True, -1)])
def test_converter_deck_on_the_schematic(tmp_path, kit, swap, sign):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    second = order_check.simulate(_converter_view(tmp_path, swap), tmp_path / "work", kit, "SR2TEL_X1")
    assert sign * second["delta"] == pytest.approx(250, abs=5)


# flip-flop points

FLIP_FLOP_SECOND = {"delta": 306.0, "charge": 56.5, "separation": 1.75}


def grid_log(boundary_point, garble=None, drop=None):
    lines = []
    for point in range(order_check.GRID_POINTS):
        if point == drop:
            continue
        value = "2.45e-10" if point >= boundary_point else "-2.45e-10"
        lines.append(f"grid_{point} = {garble if point == 3 and garble else value}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("boundary, expected", [(7, 1.75), (0, 0.0), (20, 5.0)])
def test_grid_separation_is_the_least_point_from_which_every_one_stores(boundary, expected):
    assert order_check.grid_separation(grid_log(boundary)) == pytest.approx(expected)


def test_grid_point_that_stores_below_a_wrong_one_does_not_count():
    log = grid_log(7).replace("grid_4 = -2.45e-10", "grid_4 = 2.45e-10")
    assert order_check.grid_separation(log) == pytest.approx(1.75)


@pytest.mark.parametrize(
    "log, message",
    [
        (grid_log(21), "stores no 1"),
        (grid_log(7, drop=12), r"no launch for grid points \[12\]"),
        (grid_log(2, garble="2.4x5e-10"), "cannot read a number"),
    ],
)
def test_grid_faults(log, message):
    with pytest.raises(order_check.CheckError, match=message):
        order_check.grid_separation(log)


@pytest.mark.parametrize(
    "bench, agree",
    [
        (1.75 + 0.24, True),
        (1.75 + 0.26, False),
        (1.75 - order_check.BENCH_RESOLUTION + 0.01, True),
        (1.75 - order_check.BENCH_RESOLUTION - 0.01, False),
        (2 * 1.75, False),
        (1.75 / 2, False),
    ],
)
def test_separation_brackets_must_overlap(bench, agree):
    lines, result = order_check.compare({"separation": 1.75}, {"separation": bench})
    assert result is agree
    assert lines[0].startswith("separation: ")


@pytest.mark.parametrize("name, value", [("delta", -306.0), ("delta", 612.0), ("charge", 56.5 / 2), ("charge", 56.5 * 1.021)])
def test_flip_flop_delta_and_charge_at_two_percent(name, value):
    bench = dict(FLIP_FLOP_SECOND, **{name: value})
    _, result = order_check.compare(FLIP_FLOP_SECOND, bench)
    assert result is False


def test_flip_flop_rows_are_read(tmp_path):
    rows = both() + [("order_delta_tel_dffr_1", "typ_1p20V_25C", "306.1", "ps"), ("order_charge_tel_dffr_1", "typ_1p20V_25C", "56.3", "fC"),
                     ("dffr_separation_d_first_ps", "typ_1p20V_25C", "1.87", "ps"), ("dffr_separation_d_first_ps", "slow_1p08V_125C", "2.34", "ps")]
    assert order_check.read_bench(values_csv(tmp_path, rows), rows=order_check.FLIP_FLOP_ROWS) == {"delta": 306.1, "charge": 56.3, "separation": 1.87}


def test_flip_flop_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(order_check.CheckError, match="signoff extract signoff/tel.toml TEL_DFFR first"):
        order_check.simulate(tmp_path / "TEL_DFFR.spice", tmp_path / "work", tmp_path, "TEL_DFFR")


def _flip_flop_view(tmp_path, swap):
    # the kit's models need X instances; the swap crosses the arbiter's inputs as the fault does
    text = (REPO / "cells" / "TEL_DFFR.cdl").read_text()
    if swap:
        for device, old, new in (("MN1 ARB", " D ", " D_N "), ("MP1 ARB", " D ", " D_N "), ("MN3 ARB_N", " D_N ", " D "), ("MP4 ARB_N", " D_N ", " D ")):
            line = next(line for line in text.splitlines() if line.startswith(device))
            text = text.replace(line, line.replace(old, new, 1))
    view = tmp_path / "TEL_DFFR.spice"
    view.write_text("\n".join("X" + line if line.startswith("M") else line for line in text.splitlines()) + "\n")
    return view


def test_flip_flop_deck_on_the_schematic(tmp_path, kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    # the grid is cut to 0 to 3 ps, which holds the schematic's separation, to save test time
    second = order_check.simulate(_flip_flop_view(tmp_path, False), tmp_path / "work", kit, "TEL_DFFR", grid_points=13)
    assert second["delta"] == pytest.approx(198, abs=5)
    assert 0 < second["separation"] < 3


def test_flip_flop_deck_on_the_arbiter_swapped(tmp_path, kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    # the crossed arbiter stores 0 where D rose first, so no point of the grid stores a 1
    with pytest.raises(order_check.CheckError, match="stores no 1"):
        order_check.simulate(_flip_flop_view(tmp_path, True), tmp_path / "work", kit, "TEL_DFFR")


def test_a_cut_grid_reads_only_its_own_points():
    log = "\n".join(f"grid_{point} = {1e-10 if point >= 2 else -1e-10}" for point in range(3))
    assert order_check.grid_separation(log, 3) == pytest.approx(2 * order_check.GRID_STEP)
    with pytest.raises(order_check.CheckError, match="missing|no launch|grid"):
        order_check.grid_separation(log, 4)
