import filecmp
from pathlib import Path

import pytest

from tel import build, definition, primitives, rules, specify, views
from tel.cells import CELLS, tel_inv

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def table():
    return rules.load(), rules.template()


def test_gds_is_identical_on_a_second_run(tmp_path):
    build.build("TEL_INV", tmp_path / "first")
    build.build("TEL_INV", tmp_path / "second")
    first = (tmp_path / "first" / "TEL_INV.gds").read_bytes()
    second = (tmp_path / "second" / "TEL_INV.gds").read_bytes()
    assert first == second


@pytest.mark.parametrize("built, committed, pattern", [
    ("lef", "lef", "*.lef"),
    ("pins", "doc/pins", "*.rst"),
])
def test_committed_views_equal_a_fresh_build(tmp_path, built, committed, pattern):
    views.write(sorted(CELLS), tmp_path / "gds", tmp_path / "lef", tmp_path / "verilog", tmp_path / "pins")
    files = sorted((tmp_path / built).glob(pattern))
    assert len(files) >= len(CELLS)
    for path in files:
        assert filecmp.cmp(path, ROOT / committed / path.name, shallow=False), path.name


def test_committed_verilog_is_the_last_build(tmp_path):
    # cells in the typical Liberty carry its delays, the others are the definition's model alone
    liberty = ROOT / "lib/tel_typ_1p20V_25C.lib"
    characterised = [group.arguments[0] for group in specify.parse(liberty.read_text()).named("cell")]
    others = [name for name in definition.defined() if name not in characterised]
    specify.write(characterised, liberty, tmp_path, liberty.name)
    views.write(others, tmp_path / "gds", tmp_path / "lef", tmp_path)
    files = sorted(tmp_path.glob("*.v"))
    assert sorted(path.name for path in files) == sorted(path.name for path in (ROOT / "verilog").glob("*.v"))
    for path in files:
        assert filecmp.cmp(path, ROOT / "verilog" / path.name, shallow=False), path.name


def test_model_of_an_undrawn_cell_is_written_alone(tmp_path, monkeypatch):
    monkeypatch.delitem(views.CELLS, "TEL_DFFR", raising=False)
    views.write(["TEL_DFFR"], tmp_path / "gds", tmp_path / "lef", tmp_path / "verilog", tmp_path / "pins")
    assert [path.name for path in (tmp_path / "verilog").iterdir()] == ["TEL_DFFR.v"]
    assert not (tmp_path / "gds").exists() and not (tmp_path / "pins").exists()
    assert "reg stored;" in (tmp_path / "verilog/TEL_DFFR.v").read_text()


def test_views_refuse_a_cell_with_no_definition():
    with pytest.raises(SystemExit):
        views.main(["NO_SUCH_CELL", "--verilog", "/nonexistent"])


def test_every_signal_pin_reaches_a_track(table):
    canvas, _ = tel_inv.draw_cell(*table)
    assert views.pin_access(canvas, tel_inv.CELL.signals, table[1], table[0]) == []


def _strip(table, x0, y0, x1, y1):
    canvas = primitives.Canvas(*table, "probe")
    canvas.rect("Metal1", x0, y0, x1, y1, "A")
    return views.pin_access(canvas, ["A"], table[1], table[0])


def test_pin_holding_a_via_on_the_track_passes(table):
    assert _strip(table, 0.855, 0.40, 1.065, 0.985) == []


@pytest.mark.parametrize("box", [
    (0.86, 0.40, 1.065, 0.985),
    (0.855, 0.40, 1.06, 0.985),
    (0.855, 0.425, 1.065, 0.985),
    (0.855, 0.40, 1.065, 0.98),
])
def test_pin_one_grid_step_short_fails(table, box):
    assert _strip(table, *box) != []


def test_pin_without_metal_fails(table):
    canvas = primitives.Canvas(*table, "probe")
    assert views.pin_access(canvas, ["A"], table[1], table[0]) == ["A: no Metal1"]


def test_lef_refuses_an_unlabelled_pin(table):
    canvas, width = tel_inv.draw_cell(*table)
    canvas.labels = [label for label in canvas.labels if label[0] != "CLK"]
    with pytest.raises(ValueError, match="CLK"):
        views.macro_lef(tel_inv.CELL, canvas, width, table[1])


def test_adjacent_contact_columns_are_refused(table):
    with pytest.raises(ValueError):
        primitives.place_columns(table[0], 0.0, ["c", "c"])


def test_contacted_pitch_follows_the_rules(table):
    rule = table[0]
    centres = primitives.place_columns(rule, 0.0, ["c", 0.13, "c", "break", "c"])
    assert centres[1] == pytest.approx(rule["Cnt.a"] / 2 + rule["Cnt.f"] + 0.065)
    assert centres[2] - centres[1] == pytest.approx(centres[1])
    assert centres[3] - centres[2] == pytest.approx(rule["Cnt.a"] + 2 * rule["Cnt.c"] + rule["Act.b"])


def test_unknown_cell_is_refused():
    with pytest.raises(SystemExit):
        build.main(["NO_SUCH_CELL", "--out", "/nonexistent"])


def test_cell_height_is_eighteen_metal1_tracks(table):
    template = table[1]
    assert round(2 * template["row_height"] / template["m1_track_pitch"], 6) == 18


@pytest.mark.parametrize("x, expected", [(0.62, (0.375, 0.7)), (0.82, (0.74, 1.065))])
def test_strip_takes_the_nearer_track(table, x, expected):
    canvas = primitives.Canvas(*table, "probe")
    assert primitives.covering_track(canvas, x, 0.0, 2.0) == pytest.approx(expected)


@pytest.mark.parametrize("x, limits, expected", [
    (0.62, (0.50, 2.0), (0.54, 1.065)),
    (0.82, (0.0, 1.0), (0.375, 0.9)),
])
def test_strip_falls_back_to_the_farther_track(table, x, limits, expected):
    canvas = primitives.Canvas(*table, "probe")
    assert primitives.covering_track(canvas, x, *limits) == pytest.approx(expected)


def test_strip_with_no_reachable_track_is_refused(table):
    canvas = primitives.Canvas(*table, "probe")
    with pytest.raises(ValueError, match="no Metal2 track"):
        primitives.covering_track(canvas, 0.72, 0.60, 0.84)
