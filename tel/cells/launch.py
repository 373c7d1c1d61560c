from .. import primitives as draw
from .. import template as frame

# channel widths and lengths in um
W_BRANCH = 0.55
W_OUT_N = 0.50
W_P = 0.80
W_KEEPER = 0.15
W_SLOW_N = 0.15
W_FIRST_P = 0.15
W_SECOND_P = 0.30
W_BUFFER_N = 0.30
W_BUFFER_P = 0.50
L = 0.13
L_KEEPER = 0.26
L_SLOW = 0.45


def rows(rules, template, at, name):
    """A GatPoly bus above the substrate tap, nMOS, three wiring levels, pMOS."""
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    at.edge_to_contact = rules["Cnt.c"] + half
    tap = template["tap.half_height"]
    at.bus = (tap + rules["Gat.d"], tap + rules["Gat.d"] + rules["Gat.a"])
    psd_edge = template["psd.tap_half_height"]
    at.n_low = max(tap + rules["Act.b"], tap + rules["Gat.d"] + rules["Gat.c"],
                   psd_edge + rules["pSD.d"], psd_edge + rules["pSD.j"],
                   at.bus[1] + rules["Gat.b"] + rules["Gat.c"])
    at.n_high = at.n_low + W_BRANCH
    step = rules["M1.a"] + space
    clear = space + half + rules["Cnt.c"] - rules["M1.c1"]
    at.level_input = at.n_high + max(clear, rules["Cnt.e"] + half)
    at.level_dynamic = at.level_input + step
    at.level_output = at.level_dynamic + step
    at.p_low = rules.snap_up(max(template["nwell.bottom"] + rules["NW.c"], at.level_output + clear))
    at.p_high = at.p_low + W_P
    at.slow_length = L_SLOW
    if at.p_high + rules["Gat.c"] + rules["Gat.d"] > template["tap.ntap_bottom"]:
        raise ValueError(f"{name}: pMOS row runs into the well tap")


def to_gate(rules, length, notch=False):
    half = rules["Cnt.a"] / 2
    clear = half + rules["Cnt.f"] + length / 2
    if notch:
        # the contact strip is wider than the channel and stops Gat.d short of the gate
        clear = max(clear, rules["Cnt.c"] + half + rules["Gat.d"] + length / 2)
    return rules.snap_up(clear)


def place(rules, template, at, name, left):
    """Delay stage from the DELAY1 line at at.slow_in, then both rails; left bounds the second delay inverter."""
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    edge = at.edge_to_contact
    pad = half + rules["Cnt.d"]
    pad_metal = half + rules["M1.c1"]
    beside = rules.snap_up(L / 2 + rules["Gat.d"] + edge)
    split = 2 * edge + rules["Act.b"]
    pitch = template["m2_track_pitch"]

    # lower stage: DELAY1 line, first delay inverter
    at.delay1 = at.slow_in + beside
    at.clock_gate = at.delay1 + to_gate(rules, at.slow_length, True)
    at.lower_supply = at.clock_gate + to_gate(rules, at.slow_length, True)

    # upper stage: second delay inverter and first buffer on one supply column, then the second buffer
    at.delay2 = at.slow_in - to_gate(rules, at.slow_length, True)
    if at.delay2 - edge < left - 1e-9:
        raise ValueError(f"{name}: second delay inverter runs into the D_N line")
    at.upper_supply = at.slow_in + to_gate(rules, at.slow_length, True)
    at.buffer1 = at.upper_supply + to_gate(rules, L)
    at.delay3 = at.buffer1 + to_gate(rules, L)
    at.buffer_supply = at.delay3 + split
    at.buffer2 = at.buffer_supply + to_gate(rules, L)
    at.late_out = at.buffer2 + to_gate(rules, L)

    # pads beside an output column keep the column's Metal1 clear
    at.buffer1_pad = at.delay3 - half - space - pad_metal
    at.buffer2_pad = at.late_out - half - space - pad_metal
    if at.buffer1_pad - pad < at.slow_in + at.slow_length / 2 + rules["Gat.b"] - 1e-9:
        raise ValueError(f"{name}: DELAY2 pad runs into the second delay inverter")

    # The D and CLK pins share the first Metal2 track after the first delay inverter, and the rail
    # moves right where a long stage leaves it no room before that track.
    reach = max(draw.pin_half_width(rules), pad_metal)
    first = at.lower_supply + half + space + reach
    at.pin_track = -(-round(first / pitch, 6) // 1) * pitch

    # rail nMOS: DYN | CLKD | FOOT_LATE | CLK | VSS | CLK | FOOT_D | D | DYN
    stage_end = max(at.lower_supply, at.late_out) + edge
    at.dynamic_left = max(stage_end + rules["Act.b"] + edge, at.pin_track + reach + space + half)
    at.late = at.dynamic_left + to_gate(rules, L)
    # The pMOS strip starts Gat.d clear of the CLKD line, and the CLK pad at the output level
    # sits between the CLKD line and the DYN column of the pMOS row.
    at.clock_pad = at.late + L / 2 + rules["Gat.b"] + pad
    at.clock = rules.snap_up(max(at.late + L / 2 + rules["Gat.d"] + edge + to_gate(rules, L),
                                 at.clock_pad + pad_metal + space + half - to_gate(rules, L)))
    if at.clock_pad + pad < at.clock - L / 2 - 1e-9:
        raise ValueError(f"{name}: CLK pad does not reach the CLK line")
    if at.clock_pad + pad_metal > at.clock + to_gate(rules, L) - half - space + 1e-9:
        raise ValueError(f"{name}: CLK pad runs into the precharge drain")
    at.tap = at.clock + to_gate(rules, L)
    at.clock2 = at.tap + to_gate(rules, L)
    at.data = at.clock2 + L + rules["Gat.b"]
    at.dynamic_right = at.data + to_gate(rules, L)

    # pMOS: VDD | CLK | DYN | keeper | VDD, as in TEL_AND2
    p_row = draw.place_columns(rules, at.clock - to_gate(rules, L), ["c", L, "c", (L_KEEPER, "notch", "pad"), "c"])
    at.p_source, _, at.p_dynamic, at.keeper, at.p_inner = p_row

    # output inverter, after a break
    at.outer = max(at.dynamic_right, at.p_inner) + split
    at.output = at.outer + to_gate(rules, L)
    at.out = at.output + to_gate(rules, L)

    # The output strip needs a Via1 on the first Metal2 track clear of the inverter's supply
    # column, which can take one more site than the devices.
    landing = draw.pin_half_width(rules)
    strip_low = at.outer + half + space + landing
    out_track = -(-round(strip_low / pitch, 6) // 1) * pitch
    at.width = frame.width_for(template, max(at.out + edge + rules["Act.b"] / 2, out_track + landing))


def gaps(rules, at):
    """Gaps in the well tap for the DELAY1 line and for the CLKD and CLK lines."""
    clear = L / 2 + rules["Gat.d"]
    return [(at.slow_in - clear, at.slow_in + clear), (at.late - clear, at.clock + clear)]


def lines(canvas, at):
    """Gate lines through both rows: CLK, CLKD and DELAY1."""
    endcap = canvas.rules["Gat.c"]
    top = 2 * canvas.template["row_height"]
    draw.gate(canvas, at.clock, L, at.n_low - endcap, top - at.n_low + endcap)
    draw.gate(canvas, at.late, L, at.n_low - endcap, top - at.n_low + endcap)
    draw.gate(canvas, at.slow_in, L, at.level_dynamic, top - at.p_low)


def strip(canvas, at, y0, columns, gates):
    """Active of one row of devices from y0 upwards, with its contact columns.

    columns maps x to net; gates is a list of (x, length, width)."""
    edge = at.edge_to_contact
    least = 2 * edge
    xs = sorted(columns)
    heights = {x: least for x in xs}
    for x, length, width in gates:
        left = max(c for c in xs if c < x)
        right = min(c for c in xs if c > x)
        draw.active(canvas, left, right, y0, y0 + width)
        for column in (left, right):
            heights[column] = max(heights[column], width)
    metals = {}
    for x in xs:
        draw.active(canvas, x - edge, x + edge, y0, y0 + heights[x])
        metals[x] = draw.diffusion_contacts(canvas, x, y0, y0 + heights[x], columns[x])
    return metals


def inverters(canvas, at, n_columns, p_columns, gates, channel=None):
    """nMOS and pMOS rows of inverters that share their gate lines; gates holds (x, length, w_n, w_p).

    channel moves the link between a drain's nMOS and pMOS contacts to another x between the rows."""
    rules = canvas.rules
    row = canvas.template["row_height"]
    rail = canvas.template["rail.half_width"]
    half = rules["Cnt.a"] / 2
    n_metal = strip(canvas, at, at.n_low, n_columns, [(x, length, w_n) for x, length, w_n, _ in gates])
    p_metal = strip(canvas, at, at.p_low, p_columns, [(x, length, w_p) for x, length, _, w_p in gates])
    width = rules["M1.a"]
    for x, net in n_columns.items():
        if net == "VSS":
            draw.wire(canvas, "VSS", x - half, -rail, x + half, n_metal[x][3])
        elif channel and x in channel:
            link = channel[x]
            low, high = n_metal[x][3] - width, p_metal[x][1] + width
            draw.wire(canvas, net, min(x, link) - half, low, max(x, link) + half, n_metal[x][3])
            draw.wire(canvas, net, link - half, low, link + half, high)
            draw.wire(canvas, net, min(x, link) - half, p_metal[x][1], max(x, link) + half, high)
        else:
            draw.wire(canvas, net, x - half, n_metal[x][1], x + half, p_metal[x][3])
    for x, net in p_columns.items():
        if net == "VDD":
            draw.wire(canvas, "VDD", x - half, p_metal[x][1], x + half, row)


def pad_wire(canvas, net, x, y, column):
    """A contact pad at (x, y) with a Metal1 run to the output column at x = column."""
    half = canvas.rules["Cnt.a"] / 2
    _, metal = draw.poly_contact(canvas, x, y, net)
    draw.wire(canvas, net, min(metal[0], column - half), metal[1], max(metal[2], column + half), metal[3])


def first_delay(canvas, at):
    """First delay inverter on the CLK pad, its DELAY1 pad; returns the Metal1 of the CLK pad."""
    rules = canvas.rules
    endcap = rules["Gat.c"]
    n_columns = {at.delay1: "DELAY1", at.lower_supply: "VSS"}
    p_columns = {at.delay1: "DELAY1", at.lower_supply: "VDD"}
    inverters(canvas, at, n_columns, p_columns, [(at.clock_gate, at.slow_length, W_SLOW_N, W_FIRST_P)])
    draw.gate(canvas, at.clock_gate, at.slow_length, at.n_low - endcap, at.p_low + W_FIRST_P + endcap)
    pad_wire(canvas, "DELAY1", at.slow_in, at.level_dynamic, at.delay1)

    # a short channel brings the gate close to the DELAY1 column, and the CLK pad then sits right of it
    half = rules["Cnt.a"] / 2
    pad_x = max(at.clock_gate, rules.snap_up(at.delay1 + 2 * half + rules["M1.b"] + rules["M1.c1"]))
    pad, metal = draw.poly_contact(canvas, pad_x, at.level_output, "CLK")
    if pad_x > at.clock_gate:
        canvas.rect("GatPoly", at.clock_gate, pad[1], pad_x, pad[3])
    return metal


def clock_feed(canvas, at, metal):
    """CLK from the first delay inverter's pad along the output level to the CLK line."""
    pad = canvas.rules["Cnt.a"] / 2 + canvas.rules["Cnt.d"]
    draw.wire(canvas, "CLK", metal[0], metal[1], at.clock_pad, metal[3])
    draw.poly_contact(canvas, at.clock_pad, at.level_output, "CLK")
    canvas.rect("GatPoly", at.clock_pad, at.level_output - pad, at.clock, at.level_output + pad)


def upper_stage(canvas, at, channel=None):
    """Second delay inverter and both buffers; channel is as for inverters."""
    rules = canvas.rules
    endcap = rules["Gat.c"]
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]

    # second delay inverter and the two buffers
    n_columns = {at.delay2: "DELAY2", at.upper_supply: "VSS", at.delay3: "DELAY3",
                 at.buffer_supply: "VSS", at.late_out: "CLKD"}
    p_columns = {at.delay2: "DELAY2", at.upper_supply: "VDD", at.delay3: "DELAY3",
                 at.buffer_supply: "VDD", at.late_out: "CLKD"}
    gates = [(at.slow_in, at.slow_length, W_SLOW_N, W_SECOND_P), (at.buffer1, L, W_BUFFER_N, W_BUFFER_P),
             (at.buffer2, L, W_BUFFER_N, W_BUFFER_P)]
    inverters(canvas, at, n_columns, p_columns, gates, channel)
    draw.gate(canvas, at.slow_in, at.slow_length, at.n_low - endcap, at.p_low + W_SECOND_P + endcap)
    for x in (at.buffer1, at.buffer2):
        draw.gate(canvas, x, L, at.n_low - endcap, at.p_low + W_BUFFER_P + endcap)

    # DELAY2 and DELAY3 on pads beside their gates, CLKD out to the CLKD line
    pad_wire(canvas, "DELAY2", at.buffer1_pad, at.level_dynamic, (channel or {}).get(at.delay2, at.delay2))
    canvas.rect("GatPoly", at.buffer1_pad, at.level_dynamic - pad, at.buffer1, at.level_dynamic + pad)
    pad_wire(canvas, "DELAY3", at.buffer2_pad, at.level_input, at.delay3)
    canvas.rect("GatPoly", at.buffer2_pad, at.level_input - pad, at.buffer2, at.level_input + pad)
    pad_wire(canvas, "CLKD", at.late, at.level_output, at.late_out)


def rail(canvas, at, nets):
    """Both branches, precharge, keeper and output inverter of one rail; nets maps DYN and Y."""
    rules = canvas.rules
    row = canvas.template["row_height"]
    rail_half = canvas.template["rail.half_width"]
    half = rules["Cnt.a"] / 2
    pad = half + rules["Cnt.d"]
    edge = at.edge_to_contact
    endcap = rules["Gat.c"]
    dynamic, output = nets["DYN"], nets["Y"]

    # branches with a footer each; the second footer reaches the CLK line by a bar over the VSS contact
    draw.active(canvas, at.dynamic_left - edge, at.dynamic_right + edge, at.n_low, at.n_high)
    draw.gate(canvas, at.clock2, L, at.n_low - endcap, at.n_high + rules["Gat.d"] + rules["Gat.a"])
    bar_low = at.n_high + rules["Gat.d"]
    canvas.rect("GatPoly", at.clock - L / 2, bar_low, at.clock2 + L / 2, bar_low + rules["Gat.a"])
    draw.gate(canvas, at.data, L, at.bus[0], at.n_high + endcap)
    metal = draw.diffusion_contacts(canvas, at.tap, at.n_low, at.n_high, "VSS")
    draw.wire(canvas, "VSS", at.tap - half, -rail_half, at.tap + half, metal[3])

    # precharge and keeper
    notch = L_KEEPER / 2 + rules["Gat.d"]
    draw.active(canvas, at.p_source - edge, at.keeper - notch, at.p_low, at.p_high)
    draw.active(canvas, at.keeper - notch, at.keeper + notch, at.p_low, at.p_low + W_KEEPER)
    draw.active(canvas, at.keeper + notch, at.p_inner + edge, at.p_low, at.p_high)
    draw.gate(canvas, at.keeper, L_KEEPER, at.level_output - pad, at.p_low + W_KEEPER + endcap)
    for column in (at.p_source, at.p_inner):
        metal = draw.diffusion_contacts(canvas, column, at.p_low, at.p_high, "VDD")
        draw.wire(canvas, "VDD", column - half, metal[1], column + half, row)
    p_dynamic = draw.diffusion_contacts(canvas, at.p_dynamic, at.p_low, at.p_high, dynamic)

    # output inverter, the DYN pad on its gate and the keeper gate on its output
    inverter = draw.output_inverter(canvas, at.outer, at.output, at.out, L, at.n_low, W_OUT_N, at.p_low, W_P,
                                    output, at.width, dynamic=dynamic, dynamic_level=at.level_dynamic,
                                    keeper=at.keeper, keeper_level=at.level_output)

    # dynamic node: both branch drains and the precharge drain up to the pad
    pad_metal = inverter.pad
    for column in (at.dynamic_left, at.dynamic_right):
        n_dynamic = draw.diffusion_contacts(canvas, column, at.n_low, at.n_high, dynamic)
        draw.wire(canvas, dynamic, column - half, n_dynamic[3], column + half, pad_metal[3])
    draw.wire(canvas, dynamic, at.p_dynamic - half, pad_metal[1], at.p_dynamic + half, p_dynamic[1])
    draw.wire(canvas, dynamic, at.dynamic_left - half, pad_metal[1], pad_metal[2], pad_metal[3])
