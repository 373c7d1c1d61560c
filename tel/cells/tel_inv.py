from .. import primitives as draw
from .. import template as frame

NAME = "TEL_INV"
PINS = ["A", "A_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
DIRECTIONS = {"Y": "OUTPUT", "Y_N": "OUTPUT"}

# channel widths and lengths in um
W_N = 0.50
W_P = 0.80
L = 0.13
L_KEEPER = 0.52

FALSE_RAIL = {"A_N": "A", "Y": "Y_N", "DYN": "DYN_N", "FOOT": "FOOT_N"}


def draw_cell(rules, template):
    canvas = draw.Canvas(rules, template, NAME)
    row = template["row_height"]
    rail = template["rail.half_width"]
    tap = template["tap.half_height"]
    contact = rules["Cnt.a"]
    half = contact / 2
    cap = rules["M1.c1"]
    edge_to_contact = rules["Cnt.c"] + half
    m1_space = rules["M1.b"]

    # columns: CLK footer and precharge, A_N evaluation over the keeper, output inverter
    sequence = ["c", L, "c", max(L, L_KEEPER), "c", "break", "c", L, "c"]
    relative = draw.place_columns(rules, 0.0, sequence)
    pitch = template["m2_track_pitch"]
    least = rules["Act.b"] / 2 + edge_to_contact
    first_track = -(-round((least + relative[2]) / pitch, 6) // 1) * pitch
    x = [first_track - relative[2] + value for value in relative]
    source, clock, dynamic, evaluate, inner, outer, output, out = x
    width = frame.width_for(template, out + edge_to_contact + rules["Act.b"] / 2)

    # rows: nMOS above the VSS rail, three wiring levels, pMOS below the VDD rail
    psd_edge = template["psd.tap_half_height"]
    n_low = max(tap + rules["Act.b"], tap + rules["Gat.d"] + rules["Gat.c"],
                psd_edge + rules["pSD.d"], psd_edge + rules["pSD.j"])
    n_high = n_low + W_N
    level_step = rules["M1.a"] + m1_space
    contact_clear = m1_space + half + rules["Cnt.c"] - cap
    level_input = n_high + max(contact_clear, rules["Cnt.e"] + half)
    level_dynamic = level_input + level_step
    level_output = level_dynamic + level_step
    p_low = rules.snap_up(max(template["nwell.bottom"] + rules["NW.c"], level_output + contact_clear))
    p_high = p_low + W_P
    if p_high + rules["Gat.c"] + rules["Gat.d"] > template["tap.ntap_bottom"]:
        raise ValueError(f"{NAME}: pMOS row runs into the well tap")

    gaps = [(clock - L / 2 - rules["Gat.d"], clock + L / 2 + rules["Gat.d"])]
    frame.frame(canvas, width, gaps)

    # CLK gate runs through both rows and the gap in the well tap
    draw.gate(canvas, clock, L, n_low - rules["Gat.c"], 2 * row - n_low + rules["Gat.c"])

    low_rail, high_rail = rail + m1_space, row - rail - m1_space
    for half_cell in (canvas, canvas.mirrored(row, FALSE_RAIL)):
        _draw_rail(half_cell, rules, template, locals())

    return canvas, width


def _draw_rail(canvas, rules, template, at):
    x = at["x"]
    source, clock, dynamic, evaluate, inner, outer, output, out = x
    half = at["half"]
    cap = at["cap"]
    edge_to_contact = at["edge_to_contact"]
    n_low, n_high, p_low, p_high = at["n_low"], at["n_high"], at["p_low"], at["p_high"]
    level_input, level_dynamic, level_output = at["level_input"], at["level_dynamic"], at["level_output"]
    low_rail, high_rail = at["low_rail"], at["high_rail"]
    rail = at["rail"]
    row = template["row_height"]
    endcap = rules["Gat.c"]

    # diffusion
    draw.active(canvas, source - edge_to_contact, inner + edge_to_contact, n_low, n_high)
    draw.active(canvas, outer - edge_to_contact, out + edge_to_contact, n_low, n_high)
    draw.active(canvas, source - edge_to_contact, out + edge_to_contact, p_low, p_high)

    # gates
    pad = half + rules["Cnt.d"]
    draw.gate(canvas, evaluate, L, n_low - endcap, level_input + pad)
    draw.gate(canvas, evaluate, L_KEEPER, level_output - pad, p_high + endcap)
    draw.gate(canvas, output, L, n_low - endcap, p_high + endcap)

    # supply contacts
    for column in (source, outer):
        metal = draw.diffusion_contacts(canvas, column, n_low, n_high, "VSS")
        draw.wire(canvas, "VSS", column - half, rail - 2 * rail, column + half, metal[3])
    for column in (source, inner, outer):
        metal = draw.diffusion_contacts(canvas, column, p_low, p_high, "VDD")
        draw.wire(canvas, "VDD", column - half, metal[1], column + half, row)

    # CLK: pad beside the gate, pin strip over the source column
    draw.poly_contact(canvas, source, level_dynamic, "CLK")
    canvas.rect("GatPoly", source, level_dynamic - pad, clock, level_dynamic + pad)
    strip_low = n_high - rules["Cnt.c"] + cap + rules["M1.b"]
    strip_high = p_low + rules["Cnt.c"] - cap - rules["M1.b"]
    left, right = draw.covering_track(canvas, source, 0.0, dynamic - half - rules["M1.b"])
    draw.wire(canvas, "CLK", left, strip_low, right, strip_high)
    draw.pin(canvas, "CLK", left, strip_low, right, strip_high)

    # A_N: pad on the evaluation gate, pin strip over the footer node
    _, metal = draw.poly_contact(canvas, evaluate, level_input, "A_N")
    left, right = draw.covering_track(canvas, dynamic, source + half + rules["M1.b"], inner - half - rules["M1.b"])
    draw.wire(canvas, "A_N", left, metal[1], metal[2], metal[3])
    draw.wire(canvas, "A_N", left, low_rail, right, metal[3])
    draw.pin(canvas, "A_N", left, low_rail, right, metal[3])

    # dynamic node: evaluation drain, precharge drain and the output gate
    n_metal = draw.diffusion_contacts(canvas, inner, n_low, n_high, "DYN")
    p_metal = draw.diffusion_contacts(canvas, dynamic, p_low, p_high, "DYN")
    pad_x = out - half - rules["M1.b"] - half - cap
    _, metal = draw.poly_contact(canvas, pad_x, level_dynamic, "DYN")
    canvas.rect("GatPoly", pad_x, level_dynamic - pad, output, level_dynamic + pad)
    draw.wire(canvas, "DYN", inner - half, n_metal[3], inner + half, metal[3])
    draw.wire(canvas, "DYN", dynamic - half, metal[1], dynamic + half, p_metal[1])
    draw.wire(canvas, "DYN", dynamic - half, metal[1], metal[2], metal[3])

    # output: inverter drains, keeper gate
    n_metal = draw.diffusion_contacts(canvas, out, n_low, n_high, "Y")
    p_metal = draw.diffusion_contacts(canvas, out, p_low, p_high, "Y")
    _, metal = draw.poly_contact(canvas, evaluate, level_output, "Y")
    left, right = draw.covering_track(canvas, out, outer + half + rules["M1.b"], at["width"])
    draw.wire(canvas, "Y", left, n_metal[1], right, p_metal[3])
    draw.wire(canvas, "Y", metal[0], metal[1], right, metal[3])
    draw.pin(canvas, "Y", left, n_metal[1], right, p_metal[3])
