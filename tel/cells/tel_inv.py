from types import SimpleNamespace

from .. import definition
from .. import primitives as draw
from .. import template as frame

NAME = "TEL_INV"
CELL = definition.load(NAME)

# channel widths and lengths in um
W_N = 0.50
W_P = 0.80
W_KEEPER = 0.15
L = 0.13
L_KEEPER = 0.26

FALSE_RAIL = {"A_N": "A", "Y": "Y_N", "DYN": "DYN_N", "FOOT": "FOOT_N"}


def draw_cell(rules, template):
    canvas = draw.Canvas(rules, template, NAME)
    at = _plan(rules, template)
    frame.clocked_frame(canvas, at.width, at.clock, L, at.n_low)
    row = template["row_height"]

    for half_cell in (canvas, canvas.mirrored(row, FALSE_RAIL)):
        _draw_rail(half_cell, at)
    return canvas, at.width


def _plan(rules, template):
    at = SimpleNamespace()
    half = rules["Cnt.a"] / 2
    at.edge_to_contact = rules["Cnt.c"] + half

    # columns: CLK footer and precharge, A_N evaluation under the keeper, output inverter
    sequence = ["c", L, "c", (L_KEEPER, "notch", "pad"), "c", "break", "c", L, "c"]
    relative = draw.place_columns(rules, 0.0, sequence)
    pitch = template["m2_track_pitch"]
    least = rules["Act.b"] / 2 + at.edge_to_contact
    first_track = -(-round((least + relative[2]) / pitch, 6) // 1) * pitch
    at.x = [first_track - relative[2] + value for value in relative]
    at.source, at.clock, at.dynamic, at.evaluate, at.inner, at.outer, at.output, at.out = at.x
    at.width = frame.width_for(template, at.out + at.edge_to_contact + rules["Act.b"] / 2)

    # rows: nMOS above the VSS rail, three wiring levels, pMOS below the VDD rail
    tap = template["tap.half_height"]
    psd_edge = template["psd.tap_half_height"]
    at.n_low = max(tap + rules["Act.b"], tap + rules["Gat.d"] + rules["Gat.c"],
                   psd_edge + rules["pSD.d"], psd_edge + rules["pSD.j"])
    at.n_high = at.n_low + W_N
    step = rules["M1.a"] + rules["M1.b"]
    clear = rules["M1.b"] + half + rules["Cnt.c"] - rules["M1.c1"]
    at.level_input = at.n_high + max(clear, rules["Cnt.e"] + half)
    at.level_dynamic = at.level_input + step
    at.level_output = at.level_dynamic + step
    at.p_low = rules.snap_up(max(template["nwell.bottom"] + rules["NW.c"], at.level_output + clear))
    at.p_high = at.p_low + W_P
    if at.p_high + rules["Gat.c"] + rules["Gat.d"] > template["tap.ntap_bottom"]:
        raise ValueError(f"{NAME}: pMOS row runs into the well tap")
    return at


def _draw_rail(canvas, at):
    rules, template = canvas.rules, canvas.template
    row = template["row_height"]
    rail = template["rail.half_width"]
    half = rules["Cnt.a"] / 2
    cap = rules["M1.c1"]
    space = rules["M1.b"]
    endcap = rules["Gat.c"]
    pad = half + rules["Cnt.d"]
    edge = at.edge_to_contact

    # diffusion, with the pMOS strip narrowed under the keeper and running on into the inverter
    draw.active(canvas, at.source - edge, at.inner + edge, at.n_low, at.n_high)
    notch = L_KEEPER / 2 + rules["Gat.d"]
    draw.active(canvas, at.source - edge, at.evaluate - notch, at.p_low, at.p_high)
    draw.active(canvas, at.evaluate - notch, at.evaluate + notch, at.p_low, at.p_low + W_KEEPER)
    draw.active(canvas, at.evaluate + notch, at.outer - edge, at.p_low, at.p_high)

    # gates
    draw.gate(canvas, at.evaluate, L, at.n_low - endcap, at.level_input + pad)
    draw.gate(canvas, at.evaluate, L_KEEPER, at.level_output - pad, at.p_low + W_KEEPER + endcap)

    # supply contacts
    metal = draw.diffusion_contacts(canvas, at.source, at.n_low, at.n_high, "VSS")
    draw.wire(canvas, "VSS", at.source - half, -rail, at.source + half, metal[3])
    for column in (at.source, at.inner):
        metal = draw.diffusion_contacts(canvas, column, at.p_low, at.p_high, "VDD")
        draw.wire(canvas, "VDD", column - half, metal[1], column + half, row)

    # CLK: pad beside the gate, pin strip over the source column
    draw.poly_contact(canvas, at.source, at.level_dynamic, "CLK")
    canvas.rect("GatPoly", at.source, at.level_dynamic - pad, at.clock, at.level_dynamic + pad)
    strip_low = at.n_high - rules["Cnt.c"] + cap + space
    strip_high = at.p_low + rules["Cnt.c"] - cap - space
    left, right = draw.covering_track(canvas, at.source, 0.0, at.dynamic - half - space)
    draw.pin(canvas, "CLK", left, strip_low, right, strip_high)

    # A_N: pad on the evaluation gate, pin strip over the footer node
    _, metal = draw.poly_contact(canvas, at.evaluate, at.level_input, "A_N")
    left, right = draw.covering_track(canvas, at.dynamic, at.source + half + space, at.inner - half - space)
    bottom = rail + space
    draw.wire(canvas, "A_N", left, metal[1], metal[2], metal[3])
    draw.pin(canvas, "A_N", left, bottom, right, metal[3])

    # output inverter, the DYN pad on its gate and the keeper gate on its output
    inverter = draw.output_inverter(canvas, at.outer, at.output, at.out, L, at.n_low, W_N, at.p_low, W_P,
                                    "Y", at.width, dynamic="DYN", dynamic_level=at.level_dynamic,
                                    keeper=at.evaluate, keeper_level=at.level_output)

    # dynamic node: evaluation drain and precharge drain up to the pad
    n_dynamic = draw.diffusion_contacts(canvas, at.inner, at.n_low, at.n_high, "DYN")
    p_dynamic = draw.diffusion_contacts(canvas, at.dynamic, at.p_low, at.p_high, "DYN")
    pad_metal = inverter.pad
    draw.wire(canvas, "DYN", at.inner - half, n_dynamic[3], at.inner + half, pad_metal[3])
    draw.wire(canvas, "DYN", at.dynamic - half, pad_metal[1], at.dynamic + half, p_dynamic[1])
    draw.wire(canvas, "DYN", at.dynamic - half, pad_metal[1], pad_metal[2], pad_metal[3])
