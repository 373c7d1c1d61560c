from types import SimpleNamespace

from .. import definition
from .. import primitives as draw
from .. import template as frame
from . import launch
from .launch import L

NAME = "TEL_DFFR"
CELL = definition.load(NAME)

# channel widths in um
W_ARBITER_N = 0.55
W_FOOTER_HALF = 0.275
W_ARBITER_P = 0.30
W_MASTER_N = 0.40
W_MASTER_P = 0.50
W_MASTER_B_N = 0.55
W_MASTER_B_P = 0.30
W_PASS = 0.30
W_HOLD = 0.15
W_SLAVE = 0.30
W_INVERTER_N = 0.30
W_INVERTER_P = 0.50

RAIL_NETS = {"Y": "Q", "DYN": "DYN"}
FALSE_RAIL = {"Y": "Q_N", "DYN": "DYN_N"}
ARBITER = {"D": "D", "ARB": "ARB", "ARB_N": "ARB_N", "ARB_S": "ARB_S"}
ARBITER_N = {"D": "D_N", "ARB": "ARB_N", "ARB_N": "ARB", "ARB_S": "ARB_N_S"}


def draw_cell(rules, template):
    canvas = draw.Canvas(rules, template, NAME)
    at = _plan(rules, template)
    row = template["row_height"]
    frame.frame(canvas, at.width, at.gaps)
    upper = canvas.mirrored(row, {})

    # arbiter halves, the upper one turned about the middle of the pair
    _arbiter(canvas, at, ARBITER, lambda x: x)
    _arbiter(upper, at, ARBITER_N, lambda x: at.turn - x)
    _arbiter_links(canvas, upper, at)

    _master(canvas, upper, at)
    _slave(canvas, upper, at)

    # launch stage
    launch.lines(canvas, at)
    for half_cell, nets in ((canvas, RAIL_NETS), (upper, FALSE_RAIL)):
        launch.rail(half_cell, at, nets)
    clock_metal = launch.first_delay(canvas, at)
    launch.clock_feed(canvas, at, clock_metal)
    launch.upper_stage(upper, at)
    _pins_and_buses(canvas, upper, at, clock_metal)
    return canvas, at.width


def _plan(rules, template):
    at = SimpleNamespace()
    launch.rows(rules, template, at, NAME)
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    edge = at.edge_to_contact
    pad = half + rules["Cnt.d"]
    pad_metal = half + rules["M1.c1"]
    landing = draw.pin_half_width(rules)
    via2_half = draw.via1_pad(rules)
    wire2_half = rules["Mn.a"] / 2
    pitch = template["m2_track_pitch"]
    rail = template["rail.half_width"]

    contacted = launch.to_gate(rules, L)
    notched = launch.to_gate(rules, L, True)
    padded = rules["Cnt.a"] + space + rules["M1.c1"]
    line_clear = L / 2 + rules["Gat.d"]
    beside = rules.snap_up(line_clear + edge)

    # levels: pads under the nMOS, a SLAVE_B run under the slave's nMOS, a CLK_B run over its pMOS
    # The runs pass along a rail for more than M1.e's length, so they keep M1.e from it.
    _, via_reach = draw.via1_landing(rules)
    at.level_low = rail + space + half
    at.level_channel = rail + rules["M1.e"] + half
    at.n_low_slave = max(at.n_low, rules.snap_up(at.level_channel + half + space - (W_PASS - rules["Cnt.a"]) / 2
                                                 + rules["M1.c1"]))
    p_top = at.p_low + W_SLAVE
    contact_top = (at.p_low + p_top + rules["Cnt.a"]) / 2 + rules["M1.c1"]
    at.level_top = rules.snap_up(max(contact_top, (at.p_low + p_top) / 2 + via_reach) + space + half)
    if at.level_top + half + rules["M1.e"] > template["row_height"] - rail + 1e-9:
        raise ValueError(f"{NAME}: CLK_B run over the pMOS runs into the VDD rail")
    n_top_slave = at.n_low_slave + W_PASS
    at.level_slave = rules.snap_up(max(n_top_slave + rules["Cnt.e"] + half,
                                       n_top_slave + rules["Gat.d"] + pad,
                                       (at.n_low_slave + n_top_slave + rules["Cnt.a"]) / 2 + rules["M1.c1"] + space
                                       + half))

    # arbiter, relative to its ARB column: ARB | D | VDD | ARB_N | FOOT/ARB | CLK | VSS/VDD
    # The pair is turned about a point on a Metal2 half-track, so that the D_N pin lands on a
    # track exactly where the D pin does, and the D strip fits between ARB and the ARB_FOOT via.
    # The cross gate moves right by grid steps until both hold.
    low = half + space + landing
    first = rules.snap_up(edge + rules["Act.b"] / 2)
    found = None
    for step in range(round(pitch / rules.grid) + 1):
        shift = step * rules.grid
        arbiter = {"column": 0.0, "data": contacted, "supply": 2 * contacted, "cross": 3 * contacted + shift,
                   "foot": 4 * contacted + shift, "clock": 4 * contacted + notched + shift,
                   "end": 4 * contacted + 2 * notched + shift}
        turn = arbiter["cross"] + arbiter["end"] + edge + line_clear
        high = min(arbiter["foot"] - landing - space - landing,
                   arbiter["foot"] - via2_half - rules["Mn.b"] - wire2_half)
        for index in range(round(pitch / rules.grid)):
            start = round(first + index * rules.grid, 4)
            track = -(-round((start + low) / pitch, 6) // 1) * pitch
            if track <= start + high + 1e-9 and abs(round((2 * start + turn) / pitch, 6) % 1) < 1e-6:
                found = start, track
                break
        if found:
            break
    if not found:
        raise ValueError(f"{NAME}: no placement of the arbiter puts D and D_N on Metal2 tracks")
    start, track = found
    at.data_track = track
    at.a = {key: start + value for key, value in arbiter.items()}
    at.turn = 2 * start + turn
    at.cross_n = at.turn - at.a["cross"]
    at.clock_n = at.turn - at.a["clock"]
    at.foot_n = at.turn - at.a["foot"]

    # CLK enters the arbiter by a Via1 clear of the ARB_FOOT Metal2
    at.clock_via = max(at.a["clock"], at.a["foot"] + wire2_half + rules["Mn.b"] + via2_half)

    # master: MASTER | ARB | VDD | MASTER_B | VSS/MASTER below, MASTER_B | ARB_N | VDD | MASTER | MASTER_B | RESET_B | VSS/VDD above
    at.m0 = max(at.cross_n + padded, at.clock_via + landing + space + half,
                at.turn - at.a["column"] + padded - 3 * contacted)
    at.m_arb = at.m0 + contacted
    at.m1 = at.m0 + 2 * contacted
    at.m_master_b = at.m0 + 3 * contacted
    at.m2 = at.m0 + 4 * contacted
    at.n0 = at.m_master_b + beside
    at.n_arb = at.n0 + contacted
    at.n1 = at.n0 + 2 * contacted
    at.n_master = at.n0 + 3 * contacted
    at.n2 = at.n0 + 4 * contacted
    at.n_reset = at.n0 + 5 * contacted
    at.n3 = at.n0 + 6 * contacted
    at.arb_n_pad = at.n0 - padded
    at.reset_pad = at.n2 + padded

    # slave: VDD | SLAVE_B | (MASTER) | CLK_B | SLAVE | CLK | (MASTER) | SLAVE_B | VSS
    at.s_supply = at.n_master + beside
    at.s_hold_p = at.s_supply + notched
    at.s0 = at.s_hold_p + beside
    at.s_pass = at.s0 + contacted
    at.s1 = at.s_pass + notched
    at.s_hold_n = at.s1 + notched
    at.s_clock_pad = at.s1 + padded
    at.s2 = at.s_hold_n + contacted
    at.s_slave_b = at.s2 + beside
    at.s3 = at.s_slave_b + padded
    at.s_slave = at.s3 + beside

    # clock inverter and bit buffer on one supply column; above them SLAVE_B = NAND(SLAVE, RESET_B)
    at.k0 = at.s_slave + padded
    at.k_gate = at.k0 + contacted
    at.k1 = at.k_gate + contacted
    at.k_pad = at.k0 + padded
    at.bit_gate = rules.snap_up(max(at.k1 + contacted, at.k_pad + pad + rules["Gat.b"] + L / 2))
    at.bit = at.bit_gate + contacted
    at.riser = at.bit + padded
    at.u0 = at.s_slave - contacted
    at.u1 = at.s_slave + contacted
    at.u_reset = at.u1 + contacted
    at.u2 = at.u_reset + contacted
    at.reset_track = round(at.u_reset / pitch) * pitch
    if at.bit_gate - line_clear < at.u2 + edge - 1e-9:
        raise ValueError(f"{NAME}: bit buffer gate runs into the SLAVE_B gate above it")

    # launch stage after the riser below and the bit buffer gate above
    left = at.bit_gate + line_clear
    at.slow_in = rules.snap_up(max(at.riser + pad + rules["Gat.d"] + edge - beside,
                                   at.riser + pad_metal + space + half - beside,
                                   left + edge + launch.to_gate(rules, launch.L_SLOW, True)))
    launch.place(rules, template, at, NAME, left)
    at.bit_pad = min(at.bit_gate, at.delay2 - padded)
    if at.bit_pad - pad < at.u_reset + L / 2 + rules["Gat.b"] - 1e-9:
        raise ValueError(f"{NAME}: SLAVE_B pad of the bit buffer runs into the RESET_B gate")
    at.riser_level = at.n_low + W_INVERTER_N / 2

    # well tap gaps for every line between the rows, merged where the piece between holds no contact
    crossings = [at.a["cross"], at.cross_n, at.m_master_b, at.n_master, at.s_slave_b, at.s_slave, at.bit_gate]
    gaps = [(x - line_clear, x + line_clear) for x in crossings]
    gaps.append((min(at.a["clock"], at.clock_n) - line_clear, max(at.a["clock"], at.clock_n) + line_clear))
    gaps += launch.gaps(rules, at)
    at.gaps = _merge(rules, template, sorted(gaps))
    return at


def _merge(rules, template, gaps):
    half = rules["Cnt.a"] / 2
    enclosure = rules["Cnt.c"]
    pitch = template["site_width"]
    offset = template["tap.contact_offset"]
    merged = [list(gaps[0])]
    for low, high in gaps[1:]:
        start, end = merged[-1][1], low
        first = -(-round((start + enclosure + half - offset) / pitch, 6) // 1)
        holds = offset + first * pitch + half <= end - enclosure + 1e-9
        height = 2 * template["row_height"] - 2 * template["tap.ntap_bottom"]
        large = (end - start) * height >= rules["Act.d"] - 1e-9
        if low <= merged[-1][1] + 1e-9 or not holds or not large:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(gap) for gap in merged]


def _row(canvas, at, y0, columns, gates):
    """Active from y0 upwards: columns maps x to a net or None for an uncontacted node; gates holds (x, width)."""
    edge = at.edge_to_contact
    xs = sorted(columns)
    heights = {x: 2 * edge for x in xs}
    for x, width in gates:
        left = max(c for c in xs if c < x)
        right = min(c for c in xs if c > x)
        draw.active(canvas, left, right, y0, y0 + width)
        for column in (left, right):
            heights[column] = max(heights[column], width)
    metals = {}
    for x in xs:
        if columns[x] is None:
            continue
        draw.active(canvas, x - edge, x + edge, y0, y0 + heights[x])
        metals[x] = draw.diffusion_contacts(canvas, x, y0, y0 + heights[x], columns[x])
    return metals


def _strap(canvas, net, x, metal):
    """A supply contact column run to its rail."""
    rules, template = canvas.rules, canvas.template
    half = rules["Cnt.a"] / 2
    if net == "VSS":
        draw.wire(canvas, net, x - half, -template["rail.half_width"], x + half, metal[3])
    else:
        draw.wire(canvas, net, x - half, metal[1], x + half, template["row_height"])


def _riser2(canvas, net, x, half, y0, y1):
    """Metal2 up from one wire centre line to another, at least Mn.a long whatever the levels."""
    reach = canvas.rules["Mn.a"] / 2
    draw.wire2(canvas, net, x - half, min(y0, y1) - reach, x + half, max(y0, y1) + reach)


def _column(canvas, net, x, low, high):
    half = canvas.rules["Cnt.a"] / 2
    draw.wire(canvas, net, x - half, low, x + half, high)


def _arbiter(canvas, at, nets, place):
    rules = canvas.rules
    endcap = rules["Gat.c"]
    a = {key: place(x) for key, x in at.a.items()}
    p_top = at.p_low + W_ARBITER_P

    # devices
    n = _row(canvas, at, at.n_low, {a["column"]: nets["ARB"], a["supply"]: None, a["foot"]: "ARB_FOOT",
                                    a["end"]: "VSS"},
             [(a["data"], W_ARBITER_N), (a["cross"], W_ARBITER_N), (a["clock"], W_FOOTER_HALF)])
    p = _row(canvas, at, at.p_low, {a["column"]: nets["ARB"], a["supply"]: "VDD", a["foot"]: nets["ARB"],
                                    a["end"]: "VDD"},
             [(a["data"], W_ARBITER_P), (a["cross"], W_ARBITER_P), (a["clock"], W_ARBITER_P)])
    _strap(canvas, "VSS", a["end"], n[a["end"]])
    for x in (a["supply"], a["end"]):
        _strap(canvas, "VDD", x, p[x])

    # gate lines; the data gate hangs down to its pad under the nMOS, the clock line meets its twin at VDD
    draw.gate(canvas, a["data"], L, at.level_low, p_top + endcap)
    draw.gate(canvas, a["cross"], L, at.n_low - endcap, canvas.template["row_height"])
    draw.gate(canvas, a["clock"], L, at.n_low - endcap, canvas.template["row_height"])

    # output node: nMOS and pMOS drains at the output level
    _column(canvas, nets["ARB"], a["column"], n[a["column"]][1], p[a["column"]][3])
    out = p[a["foot"]]
    _column(canvas, nets["ARB"], a["foot"], at.level_output - rules["M1.a"] / 2, out[3])
    cross = place(at.cross_n)
    half = rules["Cnt.a"] / 2
    draw.wire(canvas, nets["ARB"], min(a["column"] - half, cross), at.level_output - rules["M1.a"] / 2,
              max(a["column"] + half, cross), at.level_output + rules["M1.a"] / 2)

    # the other half's cross line ends on a pad on this output
    draw.poly_contact(canvas, cross, at.level_output, nets["ARB"])
    draw.gate(canvas, cross, L, at.level_output, canvas.template["row_height"])

    # ARB_FOOT to the other half through Metal2
    foot = n[a["foot"]]
    draw.via1(canvas, a["foot"], (foot[1] + foot[3]) / 2, "ARB_FOOT")

    # input pad under the nMOS, its pin strip over ARB_S on the pin's track
    template = canvas.template
    landing = draw.pin_half_width(rules)
    along = template["m1_track_pitch"]
    bottom = template["rail.half_width"] + rules["M1.b"]
    top = -(-round(bottom / along, 6) // 1) * along + along + rules["V1.a"] / 2 + rules["V1.c1"]
    _, metal = draw.poly_contact(canvas, a["data"], at.level_low, nets["D"])
    track = place(at.data_track)
    draw.wire(canvas, nets["D"], min(metal[0], track - landing), metal[1], max(metal[2], track + landing), metal[3])
    draw.pin(canvas, nets["D"], track - landing, bottom, track + landing, top)


def _arbiter_links(canvas, upper, at):
    rules = canvas.rules
    row = canvas.template["row_height"]
    wire2_half = rules["Mn.a"] / 2

    # CLK lines of both halves joined over the well tap
    low, high = sorted((at.a["clock"], at.clock_n))
    canvas.rect("GatPoly", low - L / 2, row - L / 2, high + L / 2, row + L / 2)

    # ARB_FOOT: Metal2 up the lower foot column, across at VDD, up the upper foot column
    y_low = at.n_low + W_ARBITER_N / 2
    y_high = 2 * row - y_low
    x_low, x_high = at.a["foot"], at.foot_n
    draw.wire2(canvas, "ARB_FOOT", x_low - wire2_half, y_low, x_low + wire2_half, row + wire2_half)
    draw.wire2(canvas, "ARB_FOOT", x_low - wire2_half, row - wire2_half, x_high + wire2_half, row + wire2_half)
    draw.wire2(canvas, "ARB_FOOT", x_high - wire2_half, row - wire2_half, x_high + wire2_half, y_high)

    # CLK pad on the lower clock line, its Via1 on the CLK Metal2
    _, metal = draw.poly_contact(canvas, at.a["clock"], at.level_input, "CLK")
    lower, _ = draw.via1(canvas, at.clock_via, at.level_input, "CLK")
    draw.wire(canvas, "CLK", metal[0], metal[1], lower[2], metal[3])


def _master(canvas, upper, at):
    rules = canvas.rules
    endcap = rules["Gat.c"]
    half = rules["Cnt.a"] / 2
    pad = half + rules["Cnt.d"]
    row = canvas.template["row_height"]
    wire_half = rules["M1.a"] / 2

    # MASTER = NAND(ARB, MASTER_B), lower row
    n = _row(canvas, at, at.n_low, {at.m0: "MASTER", at.m1: None, at.m2: "VSS"},
             [(at.m_arb, W_MASTER_N), (at.m_master_b, W_MASTER_N)])
    p = _row(canvas, at, at.p_low, {at.m0: "MASTER", at.m1: "VDD", at.m2: "MASTER"},
             [(at.m_arb, W_MASTER_P), (at.m_master_b, W_MASTER_P)])
    _strap(canvas, "VSS", at.m2, n[at.m2])
    _strap(canvas, "VDD", at.m1, p[at.m1])
    _column(canvas, "MASTER", at.m0, n[at.m0][1], p[at.m0][3])
    _column(canvas, "MASTER", at.m2, at.level_output - wire_half, p[at.m2][3])
    p_top = at.p_low + W_MASTER_P
    draw.gate(canvas, at.m_arb, L, at.n_low - endcap, p_top + endcap)
    draw.gate(canvas, at.m_master_b, L, at.n_low - endcap, 2 * row - at.level_output)

    # ARB onto its gate by a bar under the MASTER column
    canvas.rect("GatPoly", at.cross_n, at.level_output - L / 2, at.m_arb, at.level_output + L / 2)

    # MASTER along the output level to the MASTER line's pad and on to the slave
    draw.poly_contact(canvas, at.n_master, at.level_output, "MASTER")
    draw.wire(canvas, "MASTER", at.m0 - half, at.level_output - wire_half, at.s0 + half,
              at.level_output + wire_half)

    # MASTER_B = NAND(ARB_N, MASTER, RESET_B), upper row
    n = _row(upper, at, at.n_low, {at.n0: "MASTER_B", at.n1: None, at.n2: None, at.n3: "VSS"},
             [(at.n_arb, W_MASTER_B_N), (at.n_master, W_MASTER_B_N), (at.n_reset, W_MASTER_B_N)])
    p = _row(upper, at, at.p_low, {at.n0: "MASTER_B", at.n1: "VDD", at.n2: "MASTER_B", at.n3: "VDD"},
             [(at.n_arb, W_MASTER_B_P), (at.n_master, W_MASTER_B_P), (at.n_reset, W_MASTER_B_P)])
    _strap(upper, "VSS", at.n3, n[at.n3])
    for x in (at.n1, at.n3):
        _strap(upper, "VDD", x, p[x])
    _column(upper, "MASTER_B", at.n0, n[at.n0][1], p[at.n0][3])
    _column(upper, "MASTER_B", at.n2, at.level_output - wire_half, p[at.n2][3])
    p_top = at.p_low + W_MASTER_B_P
    draw.gate(upper, at.n_arb, L, at.n_low - endcap, p_top + endcap)
    draw.gate(upper, at.n_master, L, at.n_low - endcap, row)
    draw.gate(upper, at.n_reset, L, at.n_low - endcap, p_top + endcap)
    draw.gate(canvas, at.n_master, L, at.level_output, row)

    # MASTER_B from the pad of the lower gate line to both drains
    draw.poly_contact(upper, at.m_master_b, at.level_output, "MASTER_B")
    draw.wire(upper, "MASTER_B", at.m_master_b - half, at.level_output - wire_half, at.n2 + half,
              at.level_output + wire_half)

    # ARB_N at the input level, onto its gate by a bar under the MASTER_B column
    draw.poly_contact(upper, at.arb_n_pad, at.level_input, "ARB_N")
    draw.wire(upper, "ARB_N", at.turn - at.a["column"] - half, at.level_input - wire_half, at.arb_n_pad,
              at.level_input + wire_half)
    upper.rect("GatPoly", at.arb_n_pad, at.level_input - L / 2, at.n_arb, at.level_input + L / 2)

    # RESET_B pad, taken to the slave's RESET_B strip by Metal2
    draw.poly_contact(upper, at.reset_pad, at.level_dynamic, "RESET_B")
    upper.rect("GatPoly", at.n_reset, at.level_dynamic - pad, at.reset_pad, at.level_dynamic + pad)
    draw.via1(upper, at.reset_pad, at.level_dynamic, "RESET_B")


def _slave(canvas, upper, at):
    rules = canvas.rules
    endcap = rules["Gat.c"]
    half = rules["Cnt.a"] / 2
    pad = half + rules["Cnt.d"]
    row = canvas.template["row_height"]
    wire_half = rules["M1.a"] / 2
    wire2_half = rules["Mn.a"] / 2
    along = canvas.template["m1_track_pitch"]
    landing = draw.pin_half_width(rules)
    pad2 = draw.via1_pad(rules)
    n_low = at.n_low_slave
    p_top = at.p_low + W_PASS

    # pass gate and clocked hold
    n = _row(canvas, at, n_low, {at.s0: "MASTER", at.s1: "SLAVE", at.s2: None, at.s3: "VSS"},
             [(at.s_pass, W_PASS), (at.s_hold_n, W_HOLD), (at.s_slave_b, W_HOLD)])
    p = _row(canvas, at, at.p_low, {at.s_supply: "VDD", at.s0: None, at.s1: "SLAVE", at.s2: "MASTER"},
             [(at.s_hold_p, W_HOLD), (at.s_pass, W_HOLD), (at.s_hold_n, W_PASS)])
    _strap(canvas, "VSS", at.s3, n[at.s3])
    _strap(canvas, "VDD", at.s_supply, p[at.s_supply])
    _column(canvas, "SLAVE", at.s1, n[at.s1][1], p[at.s1][3])
    draw.gate(canvas, at.s_hold_p, L, at.level_channel, at.p_low + W_HOLD + endcap)
    draw.gate(canvas, at.s_pass, L, n_low - endcap, at.level_top)
    draw.gate(canvas, at.s_hold_n, L, n_low - endcap, p_top + endcap)
    draw.gate(canvas, at.s_slave_b, L, at.level_channel, 2 * row - at.bus[0])

    # SLAVE_B under the nMOS between the two hold gates
    draw.poly_contact(canvas, at.s_hold_p, at.level_channel, "SLAVE_B")
    draw.poly_contact(canvas, at.s_slave_b, at.level_channel, "SLAVE_B")
    cap = half + rules["M1.c1"]
    draw.wire(canvas, "SLAVE_B", at.s_hold_p - cap, at.level_channel - wire_half, at.s_slave_b + cap,
              at.level_channel + wire_half)

    # MASTER to the pMOS side of the pass gate through Metal2
    y = (at.p_low + p_top) / 2
    _column(canvas, "MASTER", at.s0, n[at.s0][1], y)
    first, _ = draw.via1(canvas, at.s0, y, "MASTER")
    canvas.rect("Metal1", first[0], at.level_output - wire_half, first[2], first[1], "MASTER")
    draw.via1(canvas, at.s2, y, "MASTER")
    draw.wire2(canvas, "MASTER", at.s0, y - wire2_half, at.s2, y + wire2_half)

    # CLK_B over the pMOS from the pass gate to the clock inverter
    draw.poly_contact(canvas, at.s_pass, at.level_top, "CLK_B")
    draw.wire(canvas, "CLK_B", at.s_pass - cap, at.level_top - wire_half, at.k0 + half, at.level_top + wire_half)

    # CLK onto the hold nMOS gate, from the CLK Metal2
    draw.poly_contact(canvas, at.s_clock_pad, at.level_dynamic, "CLK")
    draw.via1(canvas, at.s_clock_pad, at.level_dynamic, "CLK")
    _riser2(canvas, "CLK", at.s_clock_pad, pad2, at.level_input, at.level_dynamic)

    # SLAVE out to its line
    draw.poly_contact(canvas, at.s_slave, at.level_slave, "SLAVE")
    draw.wire(canvas, "SLAVE", at.s1 - half, at.level_slave - wire_half, at.s_slave, at.level_slave + wire_half)
    draw.gate(canvas, at.s_slave, L, at.level_slave, row)

    # clock inverter and bit buffer
    n = _row(canvas, at, at.n_low, {at.k0: "CLK_B", at.k1: "VSS", at.bit: "BIT"},
             [(at.k_gate, W_INVERTER_N), (at.bit_gate, W_INVERTER_N)])
    p = _row(canvas, at, at.p_low, {at.k0: "CLK_B", at.k1: "VDD", at.bit: "BIT"},
             [(at.k_gate, W_INVERTER_P), (at.bit_gate, W_INVERTER_P)])
    _strap(canvas, "VSS", at.k1, n[at.k1])
    _strap(canvas, "VDD", at.k1, p[at.k1])
    _column(canvas, "CLK_B", at.k0, n[at.k0][1], at.level_top + wire_half)
    _column(canvas, "BIT", at.bit, n[at.bit][1], p[at.bit][3])
    p_top = at.p_low + W_INVERTER_P
    draw.gate(canvas, at.k_gate, L, at.n_low - endcap, p_top + endcap)
    draw.gate(canvas, at.bit_gate, L, at.n_low - endcap, 2 * row - at.level_output)
    draw.poly_contact(canvas, at.k_pad, at.level_dynamic, "CLK")
    canvas.rect("GatPoly", at.k_gate, at.level_dynamic - pad, at.k_pad, at.level_dynamic + pad)
    draw.via1(canvas, at.k_pad, at.level_dynamic, "CLK")
    _riser2(canvas, "CLK", at.k_pad, pad2, at.level_input, at.level_dynamic)

    # BIT onto the bus by a riser beside its column
    draw.gate(canvas, at.riser, L, at.bus[0], at.riser_level)
    _, metal = draw.poly_contact(canvas, at.riser, at.riser_level, "BIT")
    draw.wire(canvas, "BIT", at.bit - half, metal[1], metal[2], metal[3])
    canvas.rect("GatPoly", at.riser - L / 2, at.bus[0], at.data + L / 2, at.bus[1])

    # SLAVE_B = NAND(SLAVE, RESET_B), upper row
    n = _row(upper, at, at.n_low, {at.u0: "SLAVE_B", at.u1: None, at.u2: "VSS"},
             [(at.s_slave, W_SLAVE), (at.u_reset, W_SLAVE)])
    p = _row(upper, at, at.p_low, {at.u0: "SLAVE_B", at.u1: "VDD", at.u2: "SLAVE_B"},
             [(at.s_slave, W_SLAVE), (at.u_reset, W_SLAVE)])
    _strap(upper, "VSS", at.u2, n[at.u2])
    _strap(upper, "VDD", at.u1, p[at.u1])
    _column(upper, "SLAVE_B", at.u0, n[at.u0][1], p[at.u0][3])
    _column(upper, "SLAVE_B", at.u2, at.level_output - wire_half, p[at.u2][3])
    p_top = at.p_low + W_SLAVE
    draw.gate(upper, at.s_slave, L, at.n_low - endcap, row)
    draw.gate(upper, at.u_reset, L, at.n_low - endcap, p_top + endcap)

    # SLAVE_B to the bit buffer's gate line, and to the line that carries it to the false rail
    draw.poly_contact(upper, at.bit_pad, at.level_output, "SLAVE_B")
    upper.rect("GatPoly", at.bit_pad, at.level_output - pad, at.bit_gate, at.level_output + pad)
    draw.wire(upper, "SLAVE_B", at.u0 - half, at.level_output - wire_half, at.bit_pad, at.level_output + wire_half)
    draw.poly_contact(upper, at.s_slave_b, at.level_input, "SLAVE_B")
    draw.wire(upper, "SLAVE_B", at.s_slave_b, at.level_input - wire_half, at.u0 + half, at.level_input + wire_half)
    upper.rect("GatPoly", at.s_slave_b - L / 2, at.bus[0], at.data + L / 2, at.bus[1])

    # RESET_B pin over the SLAVE_B nMOS, joined to the master's RESET_B pad by Metal2
    _, metal = draw.poly_contact(upper, at.u_reset, at.level_dynamic, "RESET_B")
    reach = rules["V1.a"] / 2 + rules["V1.c1"]
    track_y = (round((metal[3] - reach) / along, 6) // 1) * along
    draw.pin(upper, "RESET_B", at.reset_track - landing, track_y - along, at.reset_track + landing, metal[3])
    draw.wire(upper, "RESET_B", min(metal[0], at.reset_track - landing), metal[1],
              max(metal[2], at.reset_track + landing), metal[3])
    draw.via1(upper, at.reset_track, track_y, "RESET_B")
    draw.wire2(upper, "RESET_B", at.reset_pad - wire2_half, track_y - wire2_half, at.reset_track, track_y + wire2_half)
    _riser2(upper, "RESET_B", at.reset_pad, wire2_half, track_y, at.level_dynamic)


def _pins_and_buses(canvas, upper, at, clock_metal):
    rules = canvas.rules
    rail = canvas.template["rail.half_width"]
    space = rules["M1.b"]
    wire2_half = rules["Mn.a"] / 2

    # CLK pin on its track beside the first delay inverter, the CLK Metal2 along the input level
    left, right = draw.covering_track(canvas, at.pin_track, at.lower_supply, at.dynamic_left)
    draw.pin(canvas, "CLK", left, rail + space, right, clock_metal[3])
    draw.via1(canvas, at.pin_track, at.level_input, "CLK")
    draw.wire2(canvas, "CLK", at.clock_via, at.level_input - wire2_half, at.pin_track, at.level_input + wire2_half)
