from types import SimpleNamespace

from .. import definition
from .. import primitives as draw
from .. import template as frame
from . import launch
from .launch import (L, L_KEEPER, L_SLOW, W_BRANCH, W_BUFFER_N, W_BUFFER_P, W_FIRST_P, W_KEEPER, W_OUT_N, W_P,
                     W_SECOND_P, W_SLOW_N)

NAME = "SR2TEL_X1"
CELL = definition.load(NAME)

# channel widths of the data inverter in um
W_DATA_N = 0.50
W_DATA_P = 0.80

RAIL_NETS = {"Y": "Y", "DYN": "DYN"}
FALSE_RAIL = {"Y": "Y_N", "DYN": "DYN_N"}


def draw_cell(rules, template):
    canvas = draw.Canvas(rules, template, NAME)
    at = _plan(rules, template)
    row = template["row_height"]
    top = 2 * row

    # The well tap is cut from the cell edge to the D_N line and from the CLKD line to the CLK
    # line, because a piece between them would fall below the least Activ area.
    clear = L / 2 + rules["Gat.d"]
    frame.frame(canvas, at.width, [(0.0, at.crossing + clear)] + launch.gaps(rules, at))

    # gate lines through both rows: CLK, CLKD, DELAY1 and D_N
    launch.lines(canvas, at)
    draw.gate(canvas, at.crossing, L, at.level_input, top - at.bus[0])

    upper = canvas.mirrored(row, FALSE_RAIL)
    for half_cell, nets in ((canvas, RAIL_NETS), (upper, FALSE_RAIL)):
        launch.rail(half_cell, at, nets)
    _draw_lower_stage(canvas, at)
    launch.upper_stage(upper, at)

    # D_N bus from the D_N line to the false rail's data gate
    upper.rect("GatPoly", at.crossing - L / 2, at.bus[0], at.data + L / 2, at.bus[1])
    return canvas, at.width


def _plan(rules, template):
    at = SimpleNamespace()
    launch.rows(rules, template, at, NAME)
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    edge = at.edge_to_contact
    pad = half + rules["Cnt.d"]
    pad_metal = half + rules["M1.c1"]
    beside = rules.snap_up(L / 2 + rules["Gat.d"] + edge)

    # lower stage: D_N line, data inverter, then the delay stage from the DELAY1 line
    at.crossing = rules.snap_up(max(pad + rules["Gat.b"] / 2, pad_metal + space / 2))
    at.data_out = at.crossing + beside
    at.data_gate = at.data_out + launch.to_gate(rules, L)
    at.data_supply = at.data_gate + launch.to_gate(rules, L)
    at.slow_in = at.data_supply + beside
    launch.place(rules, template, at, NAME, at.crossing + L / 2 + rules["Gat.d"])
    at.data_pad = at.n_low + W_BRANCH / 2
    return at


def _draw_lower_stage(canvas, at):
    rules = canvas.rules
    endcap = rules["Gat.c"]
    rail = canvas.template["rail.half_width"]
    space = rules["M1.b"]

    # data inverter, its gate on the D bus, and the first delay inverter
    n_columns = {at.data_out: "D_N", at.data_supply: "VSS"}
    p_columns = {at.data_out: "D_N", at.data_supply: "VDD"}
    launch.inverters(canvas, at, n_columns, p_columns, [(at.data_gate, L, W_DATA_N, W_DATA_P)])
    clock_metal = launch.first_delay(canvas, at)
    draw.gate(canvas, at.data_gate, L, at.bus[0], at.p_low + W_DATA_P + endcap)
    canvas.rect("GatPoly", at.data_gate - L / 2, at.bus[0], at.data + L / 2, at.bus[1])

    # D_N up to the false rail
    launch.pad_wire(canvas, "D_N", at.crossing, at.level_input, at.data_out)

    # D pin on a riser from the bus, CLK pin above it on the same track
    draw.gate(canvas, at.pin_track, L, at.bus[0], at.data_pad)
    _, metal = draw.poly_contact(canvas, at.pin_track, at.data_pad, "D")
    left, right = draw.covering_track(canvas, at.pin_track, at.lower_supply, at.dynamic_left)
    along = canvas.template["m1_track_pitch"]
    bottom = rail + space
    first = -(-round(bottom / along, 6) // 1) * along
    data_top = max(metal[3], first + along + rules["V1.a"] / 2 + rules["V1.c1"])
    draw.pin(canvas, "D", left, bottom, right, data_top)

    launch.clock_feed(canvas, at, clock_metal)
    draw.pin(canvas, "CLK", left, data_top + space, right, clock_metal[3])
