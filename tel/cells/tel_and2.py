from types import SimpleNamespace

from .. import definition
from .. import primitives as draw
from .. import template as frame

NAME = "TEL_AND2"
CELL = definition.load(NAME)

# channel widths and lengths in um
W_STACK = 0.75
W_BRANCH = 0.55
W_OUT_N = 0.50
W_P = 0.80
W_KEEPER = 0.15
L = 0.13
L_KEEPER = 0.26


def draw_cell(rules, template):
    canvas = draw.Canvas(rules, template, NAME)
    at = _plan(rules, template)
    frame.clocked_frame(canvas, at.width, at.clock, L, at.n_low)
    row = template["row_height"]

    _draw_true_rail(canvas, at)
    _draw_false_rail(canvas.mirrored(row, {}), at)
    return canvas, at.width


def _plan(rules, template):
    at = SimpleNamespace()
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    landing = draw.pin_half_width(rules)
    edge = rules["Cnt.c"] + half
    pad = half + rules["Cnt.d"]
    pad_metal = half + rules["M1.c1"]
    at.edge_to_contact = edge

    # spacings between columns
    gate_to_contact = half + rules["Cnt.f"] + L / 2
    pad_to_line = L / 2 + rules["Gat.b"] + pad
    pad_to_pad = max(2 * pad + rules["Gat.b"], 2 * pad_metal + space)
    pad_to_contact = pad_metal + space + half
    strip_to_contact = half + space + landing
    split = rules["Cnt.a"] + 2 * rules["Cnt.c"] + rules["Act.b"]
    least = rules["Act.b"] / 2 + edge
    pitch = template["m2_track_pitch"]

    def track_above(x):
        return -(-round(x / pitch, 6) // 1) * pitch

    def track_below(x):
        return (round(x / pitch, 6) // 1) * pitch

    # false rail, nMOS: DYN_N | A_N | FOOT_A_N | CLK | VSS | CLK | FOOT_B_N | B_N | DYN_N
    # The left end needs the A_N strip on a track clear of both contacts, which sets the CLK line.
    clock = least + pad_to_contact + pad_to_line
    first_track = track_above(least + strip_to_contact)
    clock = rules.snap_up(max(clock, first_track + strip_to_contact - gate_to_contact))
    at.clock = clock

    false = SimpleNamespace()
    false.tap = clock + gate_to_contact
    false.clock2 = false.tap + gate_to_contact
    track = track_below(false.tap - strip_to_contact)
    false.left = min(clock - pad_to_line - pad_to_contact, track - strip_to_contact)
    false.a_n = false.left + pad_to_contact
    track = track_above(false.tap + strip_to_contact)
    false.right = max(false.clock2 + pad_to_line + pad_to_contact, track + strip_to_contact)
    false.b_n = false.right - pad_to_contact

    # true rail, nMOS: VSS | CLK | FOOT | B | MID | A | DYN
    # Both input pads sit at the input level, so A and B are one pad pitch apart.
    probe = draw.Canvas(rules, template, NAME)
    true = SimpleNamespace()
    true.source = clock - gate_to_contact
    true.clk_strip = draw.covering_track(probe, true.source, 0.0, clock + gate_to_contact - half - space)
    true.b = max(clock + pad_to_line, true.clk_strip[1] + space + pad_metal)
    true.b_strip = draw.covering_track(probe, true.b, true.clk_strip[1] + space, true.b + pitch)
    b_right = max(true.b_strip[1], true.b + pad_metal)
    true.a = max(true.b + pad_to_pad, b_right + space + pad_metal)
    true.a_strip = draw.covering_track(probe, true.a, b_right + space, true.a + pitch)
    true.dynamic = max(true.a + pad_to_contact, true.a_strip[1] + space + half)
    false.a_n_strip = draw.covering_track(probe, false.a_n, false.left + half + space, false.tap - half - space)
    false.b_n_strip = draw.covering_track(probe, false.b_n, false.tap + half + space, false.right - half - space)

    # The false-rail gates sit at the contacted pitch from the DYN_N contacts, with their pads
    # offset towards the footers, so that the two branch drains on DYN_N stay short. A stays
    # under its pad, which keeps MID short.
    true.gates = {"B": true.b, "A": true.a}
    false.gates = {"A_N": false.left + gate_to_contact, "B_N": false.right - gate_to_contact}

    # output inverters, after a break in the nMOS strip
    for half_cell, last in ((true, true.dynamic), (false, false.right)):
        half_cell.outer = last + split
        half_cell.output = half_cell.outer + gate_to_contact
        half_cell.out = half_cell.output + gate_to_contact

    # pMOS: VDD | CLK | DYN | keeper | VDD, the same in both rows
    p_row = draw.place_columns(rules, clock - gate_to_contact, ["c", L, "c", (L_KEEPER, "notch", "pad"), "c"])
    at.p_source, _, at.p_dynamic, at.keeper, at.p_inner = p_row
    if at.p_inner > min(true.outer, false.outer) - split + 1e-9:
        raise ValueError(f"{NAME}: keeper column runs into the output inverter")
    at.true, at.false = true, false

    extent = max(true.out, false.out) + edge + rules["Act.b"] / 2
    at.width = frame.width_for(template, extent)

    # rows: nMOS above the VSS rail, three wiring levels, pMOS below the VDD rail
    tap = template["tap.half_height"]
    psd_edge = template["psd.tap_half_height"]
    at.n_low = max(tap + rules["Act.b"], tap + rules["Gat.d"] + rules["Gat.c"],
                   psd_edge + rules["pSD.d"], psd_edge + rules["pSD.j"])
    at.n_high = at.n_low + max(W_STACK, W_BRANCH, W_OUT_N)
    step = rules["M1.a"] + space
    clear = space + half + rules["Cnt.c"] - rules["M1.c1"]
    at.level_input = at.n_high + max(clear, rules["Cnt.e"] + half)
    at.level_dynamic = at.level_input + step
    at.level_output = at.level_dynamic + step
    at.p_low = rules.snap_up(max(template["nwell.bottom"] + rules["NW.c"], at.level_output + clear))
    at.p_high = at.p_low + W_P
    if at.p_high + rules["Gat.c"] + rules["Gat.d"] > template["tap.ntap_bottom"]:
        raise ValueError(f"{NAME}: pMOS row runs into the well tap")
    return at


def _draw_p_row(canvas, at, half_cell, dynamic):
    rules = canvas.rules
    row = canvas.template["row_height"]
    half = rules["Cnt.a"] / 2
    edge = at.edge_to_contact
    notch = L_KEEPER / 2 + rules["Gat.d"]

    # pMOS strip narrowed under the keeper
    draw.active(canvas, at.p_source - edge, at.keeper - notch, at.p_low, at.p_high)
    draw.active(canvas, at.keeper - notch, at.keeper + notch, at.p_low, at.p_low + W_KEEPER)
    draw.active(canvas, at.keeper + notch, half_cell.outer - edge, at.p_low, at.p_high)
    draw.gate(canvas, at.keeper, L_KEEPER, at.level_output - half - rules["Cnt.d"],
              at.p_low + W_KEEPER + rules["Gat.c"])

    for column in (at.p_source, at.p_inner):
        metal = draw.diffusion_contacts(canvas, column, at.p_low, at.p_high, "VDD")
        draw.wire(canvas, "VDD", column - half, metal[1], column + half, row)
    return draw.diffusion_contacts(canvas, at.p_dynamic, at.p_low, at.p_high, dynamic)


def _draw_output(canvas, at, half_cell, dynamic, output):
    """Output inverter, its pin, the DYN pad on its gate and the keeper's pad on the output."""
    inverter = draw.output_inverter(canvas, half_cell.outer, half_cell.output, half_cell.out, L,
                                    at.n_low, W_OUT_N, at.p_low, W_P, output, at.width,
                                    dynamic=dynamic, dynamic_level=at.level_dynamic,
                                    keeper=at.keeper, keeper_level=at.level_output)
    return inverter.pad


def _input(canvas, at, net, x, strip):
    """Gate pad of an input at the input level, with its pin strip down to the rail clearance."""
    rail = canvas.template["rail.half_width"]
    _, metal = draw.poly_contact(canvas, x, at.level_input, net)
    draw.pin(canvas, net, strip[0], rail + canvas.rules["M1.b"], strip[1], metal[3])


def _draw_true_rail(canvas, at):
    rules = canvas.rules
    rail = canvas.template["rail.half_width"]
    half = rules["Cnt.a"] / 2
    cap = rules["M1.c1"]
    space = rules["M1.b"]
    pad = half + rules["Cnt.d"]
    edge = at.edge_to_contact
    true = at.true
    n_high = at.n_low + W_STACK

    # series stack and its gates
    draw.active(canvas, true.source - edge, true.dynamic + edge, at.n_low, n_high)
    for x in true.gates.values():
        draw.gate(canvas, x, L, at.n_low - rules["Gat.c"], at.level_input + pad)
    metal = draw.diffusion_contacts(canvas, true.source, at.n_low, n_high, "VSS")
    draw.wire(canvas, "VSS", true.source - half, -rail, true.source + half, metal[3])

    p_dynamic = _draw_p_row(canvas, at, true, "DYN")

    # CLK: pad beside the gate, pin strip over the source column
    draw.poly_contact(canvas, true.source, at.level_dynamic, "CLK")
    canvas.rect("GatPoly", true.source, at.level_dynamic - pad, at.clock, at.level_dynamic + pad)
    strip_low = n_high - rules["Cnt.c"] + cap + space
    strip_high = at.p_low + rules["Cnt.c"] - cap - space
    draw.pin(canvas, "CLK", true.clk_strip[0], strip_low, true.clk_strip[1], strip_high)

    # inputs, B next to the footer and A next to the dynamic node
    _input(canvas, at, "B", true.b, true.b_strip)
    _input(canvas, at, "A", true.a, true.a_strip)

    # dynamic node: stack drain, precharge drain and the output gate
    n_dynamic = draw.diffusion_contacts(canvas, true.dynamic, at.n_low, n_high, "DYN")
    pad_metal = _draw_output(canvas, at, true, "DYN", "Y")
    draw.wire(canvas, "DYN", true.dynamic - half, n_dynamic[3], true.dynamic + half, pad_metal[3])
    draw.wire(canvas, "DYN", at.p_dynamic - half, pad_metal[1], at.p_dynamic + half, p_dynamic[1])
    draw.wire(canvas, "DYN", at.p_dynamic - half, pad_metal[1], pad_metal[2], pad_metal[3])


def _draw_false_rail(canvas, at):
    rules = canvas.rules
    rail = canvas.template["rail.half_width"]
    half = rules["Cnt.a"] / 2
    pad = half + rules["Cnt.d"]
    edge = at.edge_to_contact
    false = at.false
    n_high = at.n_low + W_BRANCH

    # parallel branches with a footer each
    # The second footer's gate reaches the CLK line by a bar just clear of the strip, over the
    # VSS contact that the two footers share.
    draw.active(canvas, false.left - edge, false.right + edge, at.n_low, n_high)
    for x in false.gates.values():
        draw.gate(canvas, x, L, at.n_low - rules["Gat.c"], at.level_input + pad)
    bar_low = n_high + rules["Gat.d"]
    bar_high = max(n_high + rules["Gat.c"], bar_low + rules["Gat.a"])
    draw.gate(canvas, false.clock2, L, at.n_low - rules["Gat.c"], bar_high)
    canvas.rect("GatPoly", at.clock - L / 2, bar_low, false.clock2 + L / 2, bar_high)
    metal = draw.diffusion_contacts(canvas, false.tap, at.n_low, n_high, "VSS")
    draw.wire(canvas, "VSS", false.tap - half, -rail, false.tap + half, metal[3])

    p_dynamic = _draw_p_row(canvas, at, false, "DYN_N")

    _input(canvas, at, "A_N", false.a_n, false.a_n_strip)
    _input(canvas, at, "B_N", false.b_n, false.b_n_strip)

    # dynamic node: both branch drains, precharge drain and the output gate
    pad_metal = _draw_output(canvas, at, false, "DYN_N", "Y_N")
    for column in (false.left, false.right):
        n_dynamic = draw.diffusion_contacts(canvas, column, at.n_low, n_high, "DYN_N")
        draw.wire(canvas, "DYN_N", column - half, n_dynamic[3], column + half, pad_metal[3])
    draw.wire(canvas, "DYN_N", at.p_dynamic - half, pad_metal[1], at.p_dynamic + half, p_dynamic[1])
    draw.wire(canvas, "DYN_N", false.left - half, pad_metal[1], pad_metal[2], pad_metal[3])
