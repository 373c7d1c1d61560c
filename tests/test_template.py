import gdstk
import pytest

from tel import primitives, rules
from tel.cells import CELLS
from tel.primitives import Canvas, rail_keepout
from tel.template import frame

FRAME_LAYERS = ("Metal1", "NWell", "pSD", "Activ", "Cont", "prBoundary")


def nm(*values):
    return tuple(round(value, 3) for value in values)


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return nm(x0, y0, x1, y1)


def mirror(rectangle, axis):
    x0, y0, x1, y1 = rectangle
    return nm(x0, 2 * axis - y1, x1, 2 * axis - y0)


def xor(first, second):
    polygons = [[gdstk.rectangle(r[:2], r[2:]) for r in group] for group in (first, second)]
    return gdstk.boolean(*polygons, "xor", precision=1e-4)


@pytest.fixture(scope="module")
def template():
    return rules.template()


@pytest.fixture(scope="module")
def inv(stdcell_gds, template):
    assert stdcell_gds.is_file(), f"{stdcell_gds}: no such file"
    cells = {cell.name: cell for cell in gdstk.read_gds(stdcell_gds).cells}
    cell = cells["sg13g2_inv_1"]
    shapes = {}
    for name in ("Activ", "Cont", "Metal1", "pSD", "NWell", "prBoundary"):
        number, datatype = template.layer(name)
        shapes[name] = cell.get_polygons(layer=number, datatype=datatype)
    return shapes


@pytest.fixture(scope="module")
def inv_width(inv):
    return box(inv["prBoundary"][0])[2]


@pytest.fixture(scope="module")
def inv_frame(inv, inv_width):
    """The parts of inv_1 that belong to the cell frame, as rectangles by layer."""
    rails = set()
    for polygon in inv["Metal1"]:
        points = polygon.points.round(3).tolist()
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if x0 == x1 == 0:
                rails.add(nm(0, min(y0, y1), inv_width, max(y0, y1)))
    activ = {box(polygon) for polygon in inv["Activ"]}
    taps = {rectangle for rectangle in activ if rectangle[0] == 0 and rectangle[2] == inv_width}
    contacts = {box(polygon) for polygon in inv["Cont"]}
    tap_contacts = {c for c in contacts if any(t[1] < c[1] and c[3] < t[3] for t in taps)}
    return {
        "Metal1": rails,
        "NWell": {box(polygon) for polygon in inv["NWell"]},
        "pSD": {box(polygon) for polygon in inv["pSD"]},
        "Activ": taps,
        "Cont": tap_contacts,
        "prBoundary": {box(polygon) for polygon in inv["prBoundary"]},
    }


@pytest.fixture(scope="module")
def drawn_frame(template, inv_width):
    canvas = Canvas(rules.load(), template, "FRAME")
    frame(canvas, inv_width)
    return {layer: {nm(*rectangle) for rectangle in canvas.boxes(layer)} for layer in FRAME_LAYERS}


# template against inv_1

def test_rails(inv_frame, inv_width, template):
    half, row = template["rail.half_width"], template["row_height"]
    assert inv_frame["prBoundary"] == {nm(0, 0, inv_width, row)}
    assert inv_frame["Metal1"] == {nm(0, -half, inv_width, half), nm(0, row - half, inv_width, row + half)}


def test_nwell(inv_frame, inv_width, template):
    (nwell,) = inv_frame["NWell"]
    overhang = template["nwell.overhang"]
    assert nwell[:3] == nm(-overhang, template["nwell.bottom"], inv_width + overhang)


def test_psd(inv_frame, inv_width, template):
    overhang, tap = template["psd.overhang"], template["psd.tap_half_height"]
    assert inv_frame["pSD"] == {
        nm(-overhang, -tap, inv_width + overhang, tap),
        nm(-overhang, template["psd.pmos_bottom"], inv_width + overhang, template["psd.pmos_top"]),
    }


def test_tap_activ(inv_frame, inv_width, template):
    half, bottom, row = template["tap.half_height"], template["tap.ntap_bottom"], template["row_height"]
    assert inv_frame["Activ"] == {nm(0, -half, inv_width, half), nm(0, bottom, inv_width, 2 * row - bottom)}


def test_tap_contacts(inv_frame, inv_width, template):
    size = rules.load()["Cnt.a"]
    offset, pitch, row = template["tap.contact_offset"], template["site_width"], template["row_height"]
    centres = [offset + site * pitch for site in range(round(inv_width / pitch))]
    expected = {nm(x - size / 2, y - size / 2, x + size / 2, y + size / 2) for x in centres for y in (0, row)}
    assert inv_frame["Cont"] == expected


# drawn frame against inv_1 and its mirror

@pytest.mark.parametrize("layer", FRAME_LAYERS)
def test_frame_is_inv_and_its_mirror(inv_frame, drawn_frame, template, layer):
    row = template["row_height"]
    expected = inv_frame[layer] | {mirror(rectangle, row) for rectangle in inv_frame[layer]}
    assert xor(drawn_frame[layer], expected) == []


# cell Metal2 against the power grid's Via1 stacks on the rails

def test_rail_keepout_by_hand():
    # V1.a / 2 + V1.c1 + Mn.b = 0.095 + 0.05 + 0.21
    assert rail_keepout(rules.load()) == pytest.approx(0.355)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_metal2_keeps_off_the_rails(name, template):
    table = rules.load()
    canvas, _ = CELLS[name].draw_cell(table, template)
    keepout = rail_keepout(table)
    row = template["row_height"]
    for x0, y0, x1, y1 in canvas.boxes("Metal2"):
        for rail in (0.0, row, 2 * row):
            assert y1 <= rail - keepout + 1e-9 or y0 >= rail + keepout - 1e-9, \
                f"{name}: Metal2 ({x0}, {y0}; {x1}, {y1}) within {keepout} um of the rail at {rail}"


@pytest.mark.parametrize("rail", [0.0, 3.78, 7.56])
def test_metal2_just_inside_the_keepout_is_refused(template, rail):
    table = rules.load()
    canvas = Canvas(table, template, "KEEPOUT")
    edge = rail + rail_keepout(table)
    primitives.wire2(canvas, "A", 0.0, edge, 1.0, edge + 0.2)
    primitives.wire2(canvas, "A", 0.0, rail - rail_keepout(table) - 0.2, 1.0, rail - rail_keepout(table))
    with pytest.raises(ValueError, match="within"):
        primitives.wire2(canvas, "A", 0.0, edge - 0.005, 1.0, edge + 0.2)
    with pytest.raises(ValueError, match="within"):
        primitives.via1(canvas, 0.5, edge + primitives.via1_pad(table) - 0.005, "A")
