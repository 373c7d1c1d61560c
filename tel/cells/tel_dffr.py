import math
from types import SimpleNamespace

from .. import definition
from .. import primitives as draw
from .. import template as frame
from . import launch
from .launch import L

NAME = "TEL_DFFR"
CELL = definition.load(NAME)

# channel widths and lengths in um
W_ARBITER_N = 0.55
W_FOOTER_HALF = 0.275
W_ARBITER_P = 0.30
W_MASTER_N = 0.30
W_MASTER_DELAY_N = 0.15
W_MASTER_P = 0.80
W_MASTER_TWIN_P = 0.50
W_RESET_N = 0.30
W_RESET_P = 0.50
W_RESET_BI_N = 0.30
W_RESET_BI_P = 0.50
W_CLOCK_N = 0.30
W_CLOCK_P = 0.50
W_SET_N = 0.30
W_KEEP_N = 0.15
W_CLEAR_P = 0.30
W_CLEAR_DELAY_P = 0.30
W_WEAK_P = 0.15
W_SLAVE_RESET_P = 0.50
W_SLAVE_INV_N = 0.30
W_SLAVE_INV_P = 0.50
L_WEAK = 0.26
L_DELAY = 0.32

RAIL_NETS = {"Y": "Q", "DYN": "DYN"}
FALSE_RAIL = {"Y": "Q_N", "DYN": "DYN_N"}
ARBITER = {"D": "D", "ARB": "ARB"}
ARBITER_N = {"D": "D_N", "ARB": "ARB_N"}
MASTER = {"M": "MASTER", "SLAVE": "SLAVE", "C2": "MASTER_C2"}
MASTER_N = {"M": "MASTER_N", "SLAVE": "SLAVE_N", "C2": "MASTER_N_C2"}
SLAVE = {"B": "SLAVE_B", "S": "SLAVE", "RESET": "RESET_BI"}
SLAVE_N = {"B": "SLAVE_N_B", "S": "SLAVE_N", "RESET": "VDD"}


def draw_cell(rules, template):
    canvas = draw.Canvas(rules, template, NAME)
    at = _plan(rules, template)
    row = template["row_height"]
    frame.frame(canvas, at.width, at.gaps)
    upper = canvas.mirrored(row, {})

    # arbiter halves, the upper one turned about the middle of the pair
    _arbiter(canvas, at, ARBITER, lambda x: x, at.arb_pad, at.arb_jog)
    _arbiter(upper, at, ARBITER_N, lambda x: at.turn - x, at.arb_n_pad, at.turn - at.arb_jog)
    _arbiter_links(canvas, upper, at)
    _clock_inverter(upper, at)
    _reset_pair(canvas, at)

    # master and slave, the false rail mirrored about the VDD rail
    for half, nets in ((canvas, MASTER), (upper, MASTER_N)):
        _master(half, at, nets)
        _slave(half, at, nets is MASTER and SLAVE or SLAVE_N)
    _master_cross(canvas, upper, at)
    _boundary(canvas, upper, at)

    # launch stage
    launch.lines(canvas, at)
    for half_cell, nets in ((canvas, RAIL_NETS), (upper, FALSE_RAIL)):
        launch.rail(half_cell, at, nets)
    clock_metal = launch.first_delay(canvas, at)
    launch.upper_stage(upper, at, {at.delay2: at.delay2_link})
    _clock_feed(canvas, upper, at, clock_metal)
    _pins_and_links(canvas, upper, at, clock_metal)
    return canvas, at.width


def _plan(rules, template):
    at = SimpleNamespace()
    launch.rows(rules, template, at, NAME)
    at.slow_length = L_DELAY
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    edge = at.edge_to_contact
    pad = half + rules["Cnt.d"]
    landing = draw.pin_half_width(rules)
    pitch = template["m2_track_pitch"]
    rail = template["rail.half_width"]
    contacted = launch.to_gate(rules, L)
    notched = launch.to_gate(rules, L, True)
    series = L + rules["Gat.b"]
    line_clear = L / 2 + rules["Gat.d"]
    beside = rules.snap_up(line_clear + edge)
    # a gate line that carries a pad keeps Gat.b from the pad of its neighbour
    padded_line = rules.snap_up(L / 2 + rules["Gat.b"] + pad)
    # a contact column keeps M1.b from the Metal1 of a pad
    padded = rules["Cnt.a"] + space + rules["M1.c1"]
    at.split = 2 * edge + rules["Act.b"]

    # channel levels of the master and slave: a contact column's Metal1 ends Cnt.c - M1.c1 inside its strip,
    # and the master's widest pMOS keeps pSD.i from the top of pSD
    at.ms_n_high = at.n_low + W_MASTER_N
    first = space + rules["M1.a"] / 2 + rules["M1.c1"] - rules["Cnt.c"]
    step = rules["M1.a"] + space
    at.lane = [rules.snap_up(at.ms_n_high + first) + k * step for k in range(4)]
    at.ms_p_low = _snap_down(rules, template["psd.pmos_top"] - rules["pSD.i"] - W_MASTER_P)
    if at.ms_p_low + W_MASTER_P + rules["Gat.c"] + rules["Gat.d"] > template["tap.ntap_bottom"] + 1e-9:
        raise ValueError(f"{NAME}: master pMOS row runs into the well tap")

    # arbiter, relative to its ARB column: ARB | D | VDD | ARB_N | FOOT/ARB | CLK | VSS/VDD
    # The pair is turned about a point on a Metal2 half-track, so that the D_N pin lands on a
    # track exactly where the D pin does, and the D strip fits between ARB and the foot column.
    low = half + space + landing
    start0 = rules.snap_up(edge + rules["Act.b"] / 2)
    # left of the lower half's cross line, the upper row holds the ARB_FOOT line and the clock inverter
    foot_crossing = rules.snap_up(max(pad + rules["Gat.b"] / 2, half + rules["M1.c1"] + space / 2))
    least_cross = foot_crossing + 2 * (line_clear + edge) + 2 * contacted
    found = None
    for shift_step in range(round(pitch / rules.grid) + 1):
        shift = shift_step * rules.grid
        arbiter = {"column": 0.0, "data": contacted, "supply": 2 * contacted, "cross": 3 * contacted + shift,
                   "foot": 4 * contacted + shift, "clock": 4 * contacted + notched + shift,
                   "end": 4 * contacted + 2 * notched + shift}
        turn = arbiter["cross"] + arbiter["end"] + edge + line_clear
        high = arbiter["foot"] - half - space - landing
        for index in range(round(pitch / rules.grid)):
            start = round(start0 + index * rules.grid, 4)
            track = -(-round((start + low) / pitch, 6) // 1) * pitch
            if start + arbiter["cross"] < least_cross - 1e-9:
                continue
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
    at.foot_level = at.level_input
    at.arbiter_right = at.turn - at.a["column"] + edge

    # clock inverter in the upper row, left of the lower half's cross line: VSS/VDD | CLK | CLK_B
    at.k_out = _snap_down(rules, at.a["cross"] - line_clear - edge)
    at.k_gate = at.k_out - contacted
    at.k_supply = at.k_gate - contacted
    # ARB_FOOT crosses the rows at the cell edge, where SR2TEL_X1 has its D_N line
    at.foot_crossing = foot_crossing
    if at.foot_crossing + line_clear > at.k_supply - edge + 1e-9:
        raise ValueError(f"{NAME}: ARB_FOOT line runs into the clock inverter")
    # CLK enters the arbiter on a pad beside the lower clock line, clear of the ARB line and the ARB_FOOT via
    across, _ = draw.via1_landing(rules)
    via_pad = draw.via1_pad(rules)
    at.arbiter_clock_pad = _snap_down(rules, at.cross_n - L / 2 - rules["Gat.b"] - pad)
    if at.arbiter_clock_pad - half - rules["M1.c1"] < at.a["foot"] + across + space - 1e-9:
        raise ValueError(f"{NAME}: CLK pad runs into the ARB_FOOT via")
    at.arbiter_clock_via = max(at.arbiter_clock_pad, rules.snap_up(at.a["foot"] + 2 * via_pad + rules["Mn.b"]))

    # reset pair in the lower row after the ARB line: RESET_BI | RESET | VSS/VDD | RESET_B | RESET
    at.r_bi = rules.snap_up(at.cross_n + line_clear + edge)
    at.r_gate_bi = at.r_bi + contacted
    at.r_supply = at.r_gate_bi + contacted
    at.r_gate = at.r_supply + contacted
    at.r_out = at.r_gate + contacted
    # The RESET pad on the RESET_BI inverter's gate sits right of its line, clear of the RESET_B line, and
    # the RESET_BI column steps left between the rows to keep M1.b from it. The RESET_B pad sits two levels
    # higher, left of the RESET_B line.
    at.r_bi_pad = _snap_down(rules, at.r_gate - L / 2 - rules["Gat.b"] - pad)
    at.r_bi_jog = at.r_bi + min(0.0, _snap_down(rules, at.r_bi_pad - half - rules["M1.c1"] - space - half - at.r_bi))
    at.reset_b_pad = rules.snap_up(at.r_gate_bi + L / 2 + rules["Gat.b"] + pad)

    # The pad of each half's output on the other half's cross line moves off the line, in the lower row
    # clear of the RESET_BI column and in the upper one clear of the clock inverter's output; both move
    # alike, so the halves stay turned images.
    offset = max(at.cross_n - _snap_down(rules, at.r_bi_jog - half - space - half - rules["M1.c1"]),
                 rules.snap_up(at.k_out + half + space + half + rules["M1.c1"] - at.a["cross"]), 0.0)
    at.arb_pad = at.cross_n - offset
    at.arb_n_pad = at.a["cross"] + offset
    if at.arb_n_pad + pad > at.clock_n - L / 2 - rules["Gat.b"] + 1e-9:
        raise ValueError(f"{NAME}: ARB_N pad runs into the upper clock line")
    # The ARB column steps right between the rows, clear of the ARB_FOOT pad: it leaves its contact column
    # below the pad and the step starts clear of the D pin strip.
    pad_metal = half + rules["M1.c1"]
    at.foot_pad_half = rules.snap_up(rules["M1.d"] / (4 * pad_metal))
    at.arb_jog = max(at.a["column"], rules.snap_up(foot_crossing + pad_metal + space + half))
    along = template["m1_track_pitch"]
    pin_bottom = rail + space
    at.data_pin = (pin_bottom, -(-round(pin_bottom / along, 6) // 1) * along + along + rules["V1.a"] / 2
                   + rules["V1.c1"])
    rise = _rise(space, at.data_track - landing - at.arb_jog - half)
    at.arb_jog_low = rules.snap_up(at.data_pin[1] + rise)
    rise = _rise(space, at.a["column"] - half - foot_crossing - pad_metal)
    at.arb_jog_high = _snap_down(rules, at.foot_level - at.foot_pad_half - rise)
    if at.arb_jog_high - at.arb_jog_low < rules["M1.a"] - 1e-9:
        raise ValueError(f"{NAME}: ARB column has no room to step round the ARB_FOOT pad")

    # master: VSS/VDD | RESET | MASTER | ARB | C1 | TWIN | C2 | DELAY3 | VSS | cross | C2 (nMOS)
    # The SLAVE gate carries a pad between the RESET and ARB lines, and the TWIN gate one clear of MASTER.
    at.m0 = max(at.r_out + at.split, at.arbiter_right + rules["Act.b"] + edge)
    at.m_reset = at.m0 + contacted
    at.m_slave = at.m_reset + padded_line
    at.m_arb = at.m_slave + padded_line
    at.m_p_master = at.m_arb + contacted
    at.m_twin = at.m_p_master + padded
    at.m_p_end = at.m_twin + contacted
    at.m_n_master = at.m_arb - contacted
    at.m_c2 = at.m_p_end
    # DELAY3 changes rows just past the master's pMOS, then RESET_BI, which keeps DELAY3 off the cross gate's
    # lines; those change rows one each side of the gate
    at.m_delay = rules.snap_up(at.m_p_end + edge + line_clear)
    at.bi_line = at.m_delay + padded_line
    at.cross_jog = rules.snap_up(max(series, padded_line) / 2)
    at.cross_low = at.bi_line + padded_line
    at.m_cross = max(at.cross_low + at.cross_jog, at.m_delay + notched + contacted)
    at.m_vss = at.m_cross - contacted
    at.cross_high = at.m_cross + at.cross_jog
    at.m_c2_end = at.m_cross + contacted
    at.m_right = at.m_c2_end + edge
    at.jog_top = at.lane[1] - pad - rules["Gat.b"]

    # MASTER rises to the bus between master and slave, beside the cross line's pad
    at.master_riser = rules.snap_up(at.cross_high + L / 2 + rules["Gat.b"] + pad)

    # slave: SB | RESET_BI | VDD | CLK_B | P | DELAY3 | SB | SLAVE | VDD | SB | SLAVE (pMOS)
    weak = launch.to_gate(rules, L_WEAK, True)
    offsets = {"s_reset": contacted}
    offsets["s_vdd"] = offsets["s_reset"] + contacted
    offsets["s_clear"] = offsets["s_vdd"] + notched
    offsets["s_delay"] = offsets["s_clear"] + series
    offsets["s_b"] = offsets["s_delay"] + contacted
    offsets["s_weak"] = offsets["s_b"] + weak
    # nMOS: VSS | MASTER | F | CLK_B | SB | SLAVE | K | CLK_B | VSS | SB | SLAVE
    n_chain = {"n_set": contacted}
    n_chain["n_set_clock"] = n_chain["n_set"] + series
    n_chain["n_b"] = n_chain["n_set_clock"] + contacted
    n_chain["n_keep"] = n_chain["n_b"] + notched
    n_chain["n_keep_clock"] = n_chain["n_keep"] + series
    n_chain["n_vss2"] = n_chain["n_keep_clock"] + notched
    at.s0 = rules.snap_up(max(at.cross_high + line_clear + edge,
                              at.master_riser + line_clear + edge - (offsets["s_weak"] + weak - n_chain["n_vss2"])))
    n_vss = max(at.s0 + offsets["s_weak"] + weak - n_chain["n_vss2"], at.master_riser + line_clear + edge,
                at.m_right + rules["Act.b"] + edge)
    for key, value in offsets.items():
        setattr(at, key, at.s0 + value)
    at.n_vss = n_vss
    for key, value in n_chain.items():
        setattr(at, key, n_vss + value)
    at.s_vdd2 = at.n_vss2
    at.s_inv = at.s_vdd2 + contacted
    at.s_out = at.s_inv + contacted
    at.s_right = at.s_out + edge
    # CLK_B joins the two gates next to SB and K and the clear pMOS on one GatPoly bar above the slave's nMOS
    at.clock_bar = (at.ms_n_high + rules["Gat.c"] + rules["Gat.b"],
                    at.ms_n_high + rules["Gat.c"] + rules["Gat.b"] + rules["Gat.a"])
    # pads on the slave's gates, offset from their lines to clear the neighbouring columns
    at.slave_pad = rules.snap_up(at.s_b + half + space + half + rules["M1.c1"])
    at.b_pad = _snap_down(rules, at.s_out - half - space - half - rules["M1.c1"])
    at.delay_pad = rules.snap_up(at.s_clear + L / 2 + rules["Gat.b"] + pad)
    at.clear_pad = _snap_down(rules, at.s_delay - L / 2 - rules["Gat.b"] - pad)
    at.tie_level = rules.snap_up(at.ms_p_low + W_SLAVE_RESET_P + rules["Cnt.e"] + half)
    at.reset_pad = _snap_down(rules, at.s_vdd - half - space - half - rules["M1.c1"])
    at.riser_pad = rules.snap_up(at.s_inv + L / 2 + rules["Gat.b"] + pad)

    # Metal2 lanes: a pad on one lane keeps Mn.b from a wire on the next, and two pads side by side Mn.b
    wire2 = rules["Mn.a"] / 2
    lane_pitch = via_pad + rules["Mn.b"] + wire2
    pad_pitch = 2 * via_pad + rules["Mn.b"]
    at.level_low = rail + space + half
    at.clock_lane = at.n_low + W_MASTER_N / 2
    # DELAY3 runs along the upper row's rail side, as high as the keep-out lets its pads
    at.delay_lane = _snap_down(rules, template["row_height"] - draw.rail_keepout(rules) - via_pad)
    at.b_lane = at.delay_lane - lane_pitch
    at.b_lane_low = at.delay_lane - pad_pitch
    # CLK_B runs one lane lower in both rows and drops to the top level on a Metal1 stub clear of the
    # upper row's DELAY3 and RESET_BI pads
    at.stub_lane = at.delay_lane - lane_pitch
    at.stub = rules.snap_up(max(at.m_delay + 2 * via_pad + _rise(rules["Mn.b"], lane_pitch - 2 * via_pad),
                                at.bi_line + half + rules["M1.c1"] + space + across))
    # a VSS Metal2 shield under SLAVE in both rows keeps the CLK Metal2 off it; its Via1 sits where the
    # second level is free
    at.shield = rules.snap_up(at.clock_lane + wire2 + rules["Mn.b"] + via_pad)
    at.shield_via = rules.snap_up(at.master_riser + half + rules["M1.c1"] + space + across)
    if at.shield_via > at.n_b - half - space - across + 1e-9:
        raise ValueError(f"{NAME}: no room for the shield's Via1")
    at.arb_riser = rules.snap_up(at.arbiter_right + line_clear)
    at.reset_b_track = -(-round((at.r_bi + half + space + landing) / pitch, 6) // 1) * pitch

    # delay and launch stage
    left = at.s_right + rules["Act.b"]
    # The delay stage moves right, away from the slave's output column, as far as the width allows.
    first = rules.snap_up(left + edge + launch.to_gate(rules, at.slow_length, True))
    at.slow_in = first
    launch.place(rules, template, at, NAME, left)
    width = at.width
    for step in range(1, round(template["site_width"] / rules.grid)):
        at.slow_in = round(first + step * rules.grid, 4)
        launch.place(rules, template, at, NAME, left)
        if at.width > width + 1e-9:
            at.slow_in = round(first + (step - 1) * rules.grid, 4)
            launch.place(rules, template, at, NAME, left)
            break

    # the DELAY2 drains join over the second delay inverter's gate, away from the slave's output column
    at.delay2_link = _snap_down(rules, min(at.buffer1_pad - pad_metal, at.upper_supply - half) - space - half)

    # CLK enters the launch's CLK line on a pad above the nMOS, below the dynamic node's level
    at.clock_entry = rules.snap_up(max(at.n_high + rules["Gat.d"] + pad, at.n_high + rules["Cnt.e"] + half))
    at.clock_via = min(at.clock_entry, _snap_down(rules, at.level_dynamic - rules["M1.a"] / 2 - space
                                                  - rules["V1.a"] / 2 - rules["V1.c1"]))

    # well tap gaps for every line between the rows
    crossings = [at.a["cross"], at.cross_n, at.bi_line, at.m_delay, at.cross_low, at.cross_high,
                 at.s_clear, at.s_delay]
    gaps = [(x - line_clear, x + line_clear) for x in crossings]
    # the ARB_FOOT line's gap runs to the cell edge, since a piece of tap there would be narrower than Act.a
    gaps.append((0.0, at.foot_crossing + line_clear))
    gaps.append((min(at.a["clock"], at.clock_n) - line_clear, max(at.a["clock"], at.clock_n) + line_clear))
    gaps += launch.gaps(rules, at)
    at.gaps = _merge(rules, template, sorted(gaps))
    return at


def _rise(space, across):
    """Height two corners must part to keep space when they are across apart."""
    return math.sqrt(space ** 2 - across ** 2) if across < space else 0.0


def _snap_down(rules, value):
    return math.floor(round(value / rules.grid, 6)) * rules.grid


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


def _column(canvas, net, x, low, high):
    half = canvas.rules["Cnt.a"] / 2
    draw.wire(canvas, net, x - half, min(low, high), x + half, max(low, high))


def _level(canvas, net, x0, x1, y):
    """A Metal1 run along a channel level, from centre x0 to centre x1, ending a contact half wider."""
    half = canvas.rules["M1.a"] / 2
    reach = canvas.rules["Cnt.a"] / 2
    draw.wire(canvas, net, min(x0, x1) - reach, y - half, max(x0, x1) + reach, y + half)


def _pad(canvas, net, x, y, line=None):
    """A poly contact at (x, y); with line, a GatPoly tab joins it to the gate line at x = line."""
    pad = canvas.rules["Cnt.a"] / 2 + canvas.rules["Cnt.d"]
    _, metal = draw.poly_contact(canvas, x, y, net)
    if line is not None and abs(line - x) > 1e-9:
        canvas.rect("GatPoly", min(x, line), y - pad, max(x, line), y + pad)
    return metal


def _via(canvas, net, x, y):
    """A Via1 whose landing joins a Metal1 wire, so it needs only its endcaps."""
    rules = canvas.rules
    draw.via1(canvas, x, y, net, along=rules["V1.a"] / 2 + rules["V1.c1"])


def _lane(canvas, net, x0, x1, y):
    reach = canvas.rules["Mn.a"] / 2
    draw.wire2(canvas, net, min(x0, x1) - reach, y - reach, max(x0, x1) + reach, y + reach)


def _jog2(canvas, net, x, y0, y1, wide=False):
    """A Metal2 riser; wide makes it as wide as a Via1 pad, so it leaves no notch beside the pad."""
    reach = draw.via1_pad(canvas.rules) if wide else canvas.rules["Mn.a"] / 2
    end = canvas.rules["Mn.a"] / 2
    draw.wire2(canvas, net, x - reach, min(y0, y1) - end, x + reach, max(y0, y1) + end)


def _upright_pad(canvas, net, x, y, line):
    """A poly contact whose Metal1 runs along y, for a pad close beside a contact column."""
    rules = canvas.rules
    half = rules["Cnt.a"] / 2
    pad = half + rules["Cnt.d"]
    cap = rules["M1.c1"]
    canvas.rect("Cont", x - half, y - half, x + half, y + half)
    canvas.rect("GatPoly", min(x - pad, line), y - pad, max(x + pad, line), y + pad)
    return draw.wire(canvas, net, x - half, y - half - cap, x + half, y + half + cap)


def _landing(canvas, net, x, y):
    """A Via1 on a lone pad; its landing widens across the pad until it meets M1.d."""
    rules = canvas.rules
    along = rules["V1.a"] / 2 + rules["V1.c1"]
    across = rules.snap_up(rules["M1.d"] / (4 * along))
    draw.via1(canvas, x, y, net, along=along)
    draw.wire(canvas, net, x - across, y - along, x + across, y + along)


def _inverter(canvas, at, supply, gate, out, w_n, w_p, p_low, nets):
    """An inverter on its own strips; nets names its output."""
    rules = canvas.rules
    endcap = rules["Gat.c"]
    n = _row(canvas, at, at.n_low, {supply: "VSS", out: nets["out"]}, [(gate, w_n)])
    p = _row(canvas, at, p_low, {supply: "VDD", out: nets["out"]}, [(gate, w_p)])
    _strap(canvas, "VSS", supply, n[supply])
    _strap(canvas, "VDD", supply, p[supply])
    _column(canvas, nets["out"], out, n[out][1], p[out][3])
    draw.gate(canvas, gate, L, at.n_low - endcap, p_low + w_p + endcap)
    return n, p


def _arbiter(canvas, at, nets, place, cross_pad, column_jog):
    rules = canvas.rules
    endcap = rules["Gat.c"]
    row = canvas.template["row_height"]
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
    draw.gate(canvas, a["cross"], L, at.n_low - endcap, row)
    draw.gate(canvas, a["clock"], L, at.n_low - endcap, row)

    # output node: nMOS and pMOS drains at the output level
    column = a["column"]
    wire_width = rules["M1.a"]
    _column(canvas, nets["ARB"], column, n[column][1], at.arb_jog_high)
    _column(canvas, nets["ARB"], column_jog, at.arb_jog_low, p[column][1] + wire_width)
    out = p[a["foot"]]
    _column(canvas, nets["ARB"], a["foot"], at.level_output - wire_width / 2, out[3])
    half = rules["Cnt.a"] / 2
    draw.wire(canvas, nets["ARB"], min(column - half, cross_pad), at.level_output - wire_width / 2,
              max(column + half, cross_pad), at.level_output + wire_width / 2)

    # the other half's cross line ends on a pad on this output
    cross = place(at.cross_n)
    _pad(canvas, nets["ARB"], cross_pad, at.level_output, cross)
    draw.gate(canvas, cross, L, at.level_output, row)

    # ARB_FOOT leaves the foot column on Metal2 above the nMOS
    foot = n[a["foot"]]
    _column(canvas, "ARB_FOOT", a["foot"], foot[1], at.foot_level)
    _via(canvas, "ARB_FOOT", a["foot"], at.foot_level)

    # input pad under the nMOS, its pin strip over ARB_S on the pin's track
    template = canvas.template
    landing = draw.pin_half_width(rules)
    bottom, top = at.data_pin
    _, metal = draw.poly_contact(canvas, a["data"], at.level_low, nets["D"])
    track = place(at.data_track)
    draw.wire(canvas, nets["D"], min(metal[0], track - landing), metal[1], max(metal[2], track + landing), metal[3])
    draw.pin(canvas, nets["D"], track - landing, bottom, track + landing, top)


def _arbiter_links(canvas, upper, at):
    rules = canvas.rules
    row = canvas.template["row_height"]

    # CLK lines of both halves joined over the well tap
    low, high = sorted((at.a["clock"], at.clock_n))
    canvas.rect("GatPoly", low - L / 2, row - L / 2, high + L / 2, row + L / 2)

    # ARB_FOOT: Metal2 from each foot column to the cell edge, and GatPoly between the rows there
    for half, foot in ((canvas, at.a["foot"]), (upper, at.foot_n)):
        _lane(half, "ARB_FOOT", at.foot_crossing, foot, at.foot_level)
        # the Metal2 pad at the cell edge is the narrow one, to keep Mn.b from a flipped neighbour
        metal = _pad(half, "ARB_FOOT", at.foot_crossing, at.foot_level)
        draw.via1(half, at.foot_crossing, at.foot_level, "ARB_FOOT", along=0.0, narrow=True)
        draw.wire(half, "ARB_FOOT", metal[0], at.foot_level - at.foot_pad_half, metal[2],
                  at.foot_level + at.foot_pad_half)
    draw.gate(canvas, at.foot_crossing, L, at.foot_level, 2 * row - at.foot_level)

    # ARB to the master on the lower bus, down the upper half's cross line
    draw.gate(canvas, at.cross_n, L, at.bus[0], at.level_output)
    canvas.rect("GatPoly", at.cross_n - L / 2, at.bus[0], at.m_arb + L / 2, at.bus[1])

    # ARB_N to the master on the upper bus, by a riser beside the upper half
    column = at.turn - at.a["column"]
    metal = _pad(upper, "ARB_N", at.arb_riser, at.level_dynamic)
    draw.wire(upper, "ARB_N", column - rules["Cnt.a"] / 2, metal[1], metal[2], metal[3])
    draw.gate(upper, at.arb_riser, L, at.bus[0], at.level_dynamic)
    upper.rect("GatPoly", at.arb_riser - L / 2, at.bus[0], at.m_arb + L / 2, at.bus[1])

    # CLK on a pad beside the lower clock line, to its Via1 on the CLK Metal2
    metal = _pad(canvas, "CLK", at.arbiter_clock_pad, at.foot_level, at.a["clock"])
    draw.wire(canvas, "CLK", metal[0], metal[1], at.arbiter_clock_via, metal[3])
    draw.via1(canvas, at.arbiter_clock_via, at.foot_level, "CLK")


def _clock_inverter(upper, at):
    """CLK_B = NOT(CLK) in the upper row, its gate joined to the upper clock line by a GatPoly bar."""
    _inverter(upper, at, at.k_supply, at.k_gate, at.k_out, W_CLOCK_N, W_CLOCK_P, at.p_low, {"out": "CLK_B"})
    upper.rect("GatPoly", at.k_gate - L / 2, at.foot_level - L / 2, at.clock_n + L / 2, at.foot_level + L / 2)
    _via(upper, "CLK_B", at.k_out, at.stub_lane)


def _reset_pair(canvas, at):
    """RESET = NOT(RESET_B) and RESET_BI = NOT(RESET) in the lower row, on one supply column."""
    rules = canvas.rules
    endcap = rules["Gat.c"]
    wire_width = rules["M1.a"]
    reach = rules["V1.a"] / 2 + rules["V1.c1"]
    lane = at.lane
    n = _row(canvas, at, at.n_low, {at.r_bi: "RESET_BI", at.r_supply: "VSS", at.r_out: "RESET"},
             [(at.r_gate_bi, W_RESET_BI_N), (at.r_gate, W_RESET_N)])
    p = _row(canvas, at, at.ms_p_low, {at.r_bi: "RESET_BI", at.r_supply: "VDD", at.r_out: "RESET"},
             [(at.r_gate_bi, W_RESET_BI_P), (at.r_gate, W_RESET_P)])
    _strap(canvas, "VSS", at.r_supply, n[at.r_supply])
    _strap(canvas, "VDD", at.r_supply, p[at.r_supply])
    _column(canvas, "RESET", at.r_out, n[at.r_out][1], p[at.r_out][3])
    draw.gate(canvas, at.r_gate_bi, L, at.n_low - endcap, at.ms_p_low + W_RESET_BI_P + endcap)
    draw.gate(canvas, at.r_gate, L, at.n_low - endcap, at.ms_p_low + W_RESET_P + endcap)

    # RESET_BI: drains joined left of the RESET pad, its Via1 on the pMOS drain
    _column(canvas, "RESET_BI", at.r_bi_jog, n[at.r_bi][3] - wire_width, p[at.r_bi][1] + wire_width)
    _via(canvas, "RESET_BI", at.r_bi, at.stub_lane)

    # RESET onto the RESET_BI inverter's gate and on to the master, along the first level
    _pad(canvas, "RESET", at.r_bi_pad, lane[0], at.r_gate_bi)
    _level(canvas, "RESET", at.r_bi_pad, at.m_reset, lane[0])

    # RESET_B pin on the first Metal2 track right of the supply column, over its pad
    along = canvas.template["m1_track_pitch"]
    landing = draw.pin_half_width(rules)
    bottom = max(n[at.r_supply][3], lane[0] + wire_width / 2) + rules["M1.b"]
    first = -(-round((bottom + reach) / along, 6) // 1) * along
    top = first + along + reach
    draw.pin(canvas, "RESET_B", at.reset_b_track - landing, bottom, at.reset_b_track + landing, top)
    _upright_pad(canvas, "RESET_B", at.reset_b_pad, lane[2], at.r_gate)


def _master(half, at, nets):
    """One rail of the master; nets maps the rail's names, and the false rail's twin gates are tied off."""
    rules = half.rules
    endcap = rules["Gat.c"]
    wire_half = rules["M1.a"] / 2
    lower = nets is MASTER
    lane = at.lane
    c1 = (at.m_arb + at.m_twin) / 2
    p1 = (at.m_reset + at.m_slave) / 2
    p2 = (at.m_slave + at.m_arb) / 2
    n = _row(half, at, at.n_low, {at.m0: "VSS", at.m_n_master: nets["M"], c1: None, at.m_c2: nets["C2"],
                                  at.m_vss: "VSS", at.m_c2_end: nets["C2"]},
             [(at.m_reset, W_MASTER_N), (at.m_arb, W_MASTER_N), (at.m_twin, W_MASTER_N),
              (at.m_delay, W_MASTER_DELAY_N), (at.m_cross, W_MASTER_N)])
    p = _row(half, at, at.ms_p_low, {at.m0: "VDD", p1: None, p2: None, at.m_p_master: nets["M"], at.m_p_end: "VDD"},
             [(at.m_reset, W_MASTER_P), (at.m_slave, W_MASTER_P), (at.m_arb, W_MASTER_P),
              (at.m_twin, W_MASTER_TWIN_P)])
    for x in (at.m0, at.m_vss):
        _strap(half, "VSS", x, n[x])
    _strap(half, "VDD", at.m0, p[at.m0])
    if lower:
        _strap(half, "VDD", at.m_p_end, p[at.m_p_end])
    else:
        # the upper row's DELAY3 pad sits beside this column, so it climbs to the rail further left
        metal = p[at.m_p_end]
        x = _snap_down(rules, at.m_delay - rules["Cnt.a"] - rules["M1.c1"] - rules["M1.b"])
        draw.wire(half, "VDD", x - wire_half, metal[1], x + wire_half, half.template["row_height"])

    # MASTER: nMOS drain up to the first level, across, and up the pMOS drain; out along the second level
    _column(half, nets["M"], at.m_n_master, n[at.m_n_master][1], lane[0] + wire_half)
    _level(half, nets["M"], at.m_n_master, at.m_p_master, lane[0])
    _column(half, nets["M"], at.m_p_master, lane[0] - wire_half, p[at.m_p_master][3])
    _level(half, nets["M"], at.m_p_master, at.master_riser, lane[1])

    # C2 on both sides of the VSS column, joined along the first level
    for x in (at.m_c2, at.m_c2_end):
        _column(half, nets["C2"], x, n[x][1], lane[0] + wire_half)
    _level(half, nets["C2"], at.m_c2, at.m_c2_end, lane[0])

    # gate lines
    p_top = at.ms_p_low + W_MASTER_P
    draw.gate(half, at.m_reset, L, at.n_low - endcap, p_top + endcap)
    if lower:
        _pad(half, "RESET", at.m_reset, lane[0])
    else:
        _column(half, "VSS", at.m0, n[at.m0][1], lane[0] + wire_half)
        _level(half, "VSS", at.m0, at.m_reset, lane[0])
        _pad(half, "VSS", at.m_reset, lane[0])
    draw.gate(half, at.m_slave, L, lane[2], p_top + endcap)
    _pad(half, nets["SLAVE"], at.m_slave, lane[2])
    _landing(half, nets["SLAVE"], at.m_slave, lane[2])
    draw.gate(half, at.m_arb, L, at.bus[0], p_top + endcap)
    # the twin gate's pad sits on the top level in both rails, tied to VDD down the pMOS VDD column in the
    # lower one
    draw.gate(half, at.m_twin, L, at.n_low - endcap, at.ms_p_low + W_MASTER_TWIN_P + endcap)
    if lower:
        metal = _pad(half, "VDD", at.m_twin, lane[3])
        draw.wire(half, "VDD", metal[0], metal[1], at.bi_line + rules["Cnt.a"] / 2 + rules["M1.c1"], metal[3])
        _column(half, "VDD", at.m_p_end, lane[3] - wire_half, p[at.m_p_end][1])
    else:
        _pad(half, "RESET_BI", at.m_twin, lane[3])


def _master_cross(canvas, upper, at):
    """Each rail onto the other's cross gate, the line turned about the gate, and down its riser to the slave."""
    rules = canvas.rules
    endcap = rules["Gat.c"]
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    row = canvas.template["row_height"]
    lane = at.lane
    for half, jog_to, pad_at, net in ((canvas, at.cross_low, at.cross_high, "MASTER"),
                                      (upper, at.cross_high, at.cross_low, "MASTER_N")):
        draw.gate(half, at.m_cross, L, at.n_low - endcap, at.jog_top)
        half.rect("GatPoly", min(at.m_cross, jog_to) - L / 2, at.jog_top - L, max(at.m_cross, jog_to) + L / 2,
                  at.jog_top)
        draw.gate(half, jog_to, L, at.jog_top - L, row)
        draw.gate(half, pad_at, L, lane[1], row)
        _pad(half, net, pad_at, lane[1])
        draw.gate(half, at.master_riser, L, at.bus[0], lane[1])
        _pad(half, net, at.master_riser, lane[1])
        half.rect("GatPoly", at.master_riser - L / 2, at.bus[0], at.n_set + L / 2, at.bus[1])

    # in the lower row the cross pad and the riser pad are one piece of GatPoly
    canvas.rect("GatPoly", at.cross_high, lane[1] - pad, at.master_riser, lane[1] + pad)


def _slave(half, at, nets):
    rules = half.rules
    endcap = rules["Gat.c"]
    wire_half = rules["M1.a"] / 2
    lower = nets is SLAVE
    lane = at.lane
    p_mid = (at.s_clear + at.s_delay) / 2
    f_mid = (at.n_set + at.n_set_clock) / 2
    k_mid = (at.n_keep + at.n_keep_clock) / 2
    p = _row(half, at, at.ms_p_low, {at.s0: nets["B"], at.s_vdd: "VDD", p_mid: None, at.s_b: nets["B"],
                                     at.s_vdd2: "VDD", at.s_out: nets["S"]},
             [(at.s_reset, W_SLAVE_RESET_P), (at.s_clear, W_CLEAR_P), (at.s_delay, W_CLEAR_DELAY_P),
              (at.s_weak, W_WEAK_P), (at.s_inv, W_SLAVE_INV_P)])
    n = _row(half, at, at.n_low, {at.n_vss: "VSS", f_mid: None, at.n_b: nets["B"], k_mid: None, at.n_vss2: "VSS",
                                  at.s_out: nets["S"]},
             [(at.n_set, W_SET_N), (at.n_set_clock, W_SET_N), (at.n_keep, W_KEEP_N), (at.n_keep_clock, W_KEEP_N),
              (at.s_inv, W_SLAVE_INV_N)])
    for x in (at.s_vdd, at.s_vdd2):
        _strap(half, "VDD", x, p[x])
    for x in (at.n_vss, at.n_vss2):
        _strap(half, "VSS", x, n[x])

    # VSS shield under the SLAVE Metal2, from the first VSS column
    top = n[at.n_vss][3]
    draw.wire(half, "VSS", at.n_vss - rules["Cnt.a"] / 2, top - rules["M1.a"], at.shield_via + rules["Cnt.a"] / 2, top)
    _column(half, "VSS", at.shield_via, top - rules["M1.a"], at.shield)
    _via(half, "VSS", at.shield_via, at.shield)
    _lane(half, "VSS", at.m_slave, at.s_out, at.shield)

    # SLAVE: output column down to its bus pad, a Via1 for the master, and the weak pMOS gate on the top level
    _column(half, nets["S"], at.s_out, at.level_low, p[at.s_out][3])
    _level(half, nets["S"], at.s_out, at.riser_pad, at.level_low)
    _pad(half, nets["S"], at.riser_pad, at.level_low)
    draw.gate(half, at.riser_pad, L, at.bus[0], at.level_low)
    half.rect("GatPoly", at.n_keep - L / 2, at.bus[0], at.data + L / 2, at.bus[1])
    _level(half, nets["S"], at.slave_pad, at.s_out, lane[3])
    _via(half, nets["S"], at.s_out, lane[3])

    # SB: nMOS drain and pMOS drain joined on the second level, on to the output inverter's gate; the far
    # pMOS drain joins on Metal2 over the pMOS
    _column(half, nets["B"], at.n_b, n[at.n_b][1], lane[1] + wire_half)
    _column(half, nets["B"], at.s_b, lane[1] - wire_half, p[at.s_b][3])
    _level(half, nets["B"], at.n_b, at.b_pad, lane[1])
    _via(half, nets["B"], at.s0, at.b_lane)
    across, _ = draw.via1_landing(rules)
    along = rules["V1.a"] / 2 + rules["V1.c1"]
    draw.wire(half, nets["B"], at.s0 + across - rules.snap_up(rules["M1.d"] / (2 * along)), at.b_lane - along,
              at.s0 + across, at.b_lane + along)
    _via(half, nets["B"], at.s_b, at.b_lane_low)
    _lane(half, nets["B"], at.s0, at.s_b, at.b_lane)
    _jog2(half, nets["B"], at.s_b, at.b_lane_low, at.b_lane)

    # gate lines; both CLK_B gates hang from one bar above the nMOS, which reaches left to the clear line
    draw.gate(half, at.s_inv, L, at.n_low - endcap, at.ms_p_low + W_SLAVE_INV_P + endcap)
    _pad(half, nets["B"], at.b_pad, lane[1], at.s_inv)
    for x in (at.n_set_clock, at.n_keep_clock):
        draw.gate(half, x, L, at.n_low - endcap, at.clock_bar[1])
    half.rect("GatPoly", min(at.n_set_clock, at.s_clear) - L / 2, at.clock_bar[0], at.n_keep_clock + L / 2,
              at.clock_bar[1])
    draw.gate(half, at.n_set, L, at.bus[0], at.n_low + W_SET_N + endcap)
    draw.gate(half, at.n_keep, L, at.bus[0], at.n_low + W_KEEP_N + endcap)
    draw.gate(half, at.s_weak, L_WEAK, lane[3], at.ms_p_low + W_WEAK_P + endcap)
    _pad(half, nets["S"], at.slave_pad, lane[3], at.s_weak)
    # the reset pMOS takes RESET_BI in the lower rail and VDD in the upper one on a pad on the rail side
    draw.gate(half, at.s_reset, L, at.ms_p_low - endcap, at.tie_level)
    metal = _pad(half, nets["RESET"], at.reset_pad, at.tie_level, at.s_reset)
    if not lower:
        draw.wire(half, "VDD", metal[0], metal[1], at.s_vdd, metal[3])


def _boundary(canvas, upper, at):
    """Lines between the rows for RESET_BI, CLK_B and DELAY3."""
    endcap = canvas.rules["Gat.c"]
    top = 2 * canvas.template["row_height"]
    lane = at.lane

    # RESET_BI: up from its Metal2 to the rail side of the lower row, along it to the lower slave's reset
    # pad, and up its line to the upper master's twin gate
    draw.gate(canvas, at.bi_line, L, at.tie_level, top - lane[3])
    _pad(canvas, "RESET_BI", at.bi_line, at.tie_level)
    _level(canvas, "RESET_BI", at.bi_line, at.reset_pad, at.tie_level)
    _column(canvas, "RESET_BI", at.bi_line, at.stub_lane, at.tie_level)
    _via(canvas, "RESET_BI", at.bi_line, at.stub_lane)
    _pad(upper, "RESET_BI", at.bi_line, lane[3])
    _level(upper, "RESET_BI", at.bi_line, at.m_twin, lane[3])

    # CLK_B: the slave's clear line through both rows, fed in the upper row on the top level; the lower row
    # has the same pad, wire and stub
    draw.gate(canvas, at.s_clear, L, at.clock_bar[0], top - at.clock_bar[0])
    reach = canvas.rules["V1.a"] / 2 + canvas.rules["V1.c1"]
    for half in (canvas, upper):
        _pad(half, "CLK_B", at.clear_pad, lane[3], at.s_clear)
        _level(half, "CLK_B", at.stub, at.clear_pad, lane[3])
        _column(half, "CLK_B", at.stub, lane[3], at.stub_lane + reach)
    _via(upper, "CLK_B", at.stub, at.stub_lane)

    # DELAY3: the master's line through both rows, fed in the upper row, the slave's through both pMOS rows,
    # fed in both; the pad on the master's line reaches right for M1.d, clear of the VDD column
    draw.gate(canvas, at.m_delay, L, at.n_low - endcap, top - at.n_low + endcap)
    draw.gate(canvas, at.s_delay, L, at.ms_p_low - endcap, top - at.ms_p_low + endcap)
    for half in (canvas, upper):
        _pad(half, "DELAY3", at.delay_pad, at.delay_lane, at.s_delay)
        _landing(half, "DELAY3", at.delay_pad, at.delay_lane)
    rules = canvas.rules
    along = rules["V1.a"] / 2 + rules["V1.c1"]
    metal = _pad(upper, "DELAY3", at.m_delay, at.delay_lane)
    draw.via1(upper, at.m_delay, at.delay_lane, "DELAY3", along=along)
    draw.wire(upper, "DELAY3", metal[0], at.delay_lane - along, metal[0] + rules.snap_up(rules["M1.d"] / (2 * along)),
              at.delay_lane + along)


def _clock_feed(canvas, upper, at, clock_metal):
    """CLK to the first delay inverter and the launch, and CLKD pads, alike in both rows near the dynamic nodes."""
    rules = canvas.rules
    along = rules["V1.a"] / 2 + rules["V1.c1"]
    width = rules.snap_up(rules["M1.d"] / (2 * along))

    # first delay inverter's pad down to the pin's level
    pad_x = (clock_metal[0] + clock_metal[2]) / 2
    _column(canvas, "CLK", pad_x, at.level_input, clock_metal[3])
    _level(canvas, "CLK", pad_x, at.pin_track, at.level_input)

    # a pad on the launch's CLK line in each row, the lower one on its Via1
    for half in (canvas, upper):
        metal = _pad(half, "CLK", at.clock, at.clock_entry)
        draw.wire(half, "CLK", metal[0], at.clock_via - along, metal[0] + width, at.clock_via + along)
    draw.via1(canvas, at.clock, at.clock_via, "CLK", along=along)

    # the lower row's CLKD line gets the upper row's pad and wire
    metal = _pad(canvas, "CLKD", at.late, at.level_output)
    draw.wire(canvas, "CLKD", at.late_out - rules["Cnt.a"] / 2, metal[1], metal[2], metal[3])


def _pins_and_links(canvas, upper, at, clock_metal):
    rules = canvas.rules
    rail = canvas.template["rail.half_width"]
    space = rules["M1.b"]
    reach = rules["V1.a"] / 2 + rules["V1.c1"]
    lane = at.lane

    # CLK pin on its track beside the first delay inverter, and the CLK Metal2 from the arbiter to it
    left, right = draw.covering_track(canvas, at.pin_track, at.lower_supply, at.dynamic_left)
    draw.pin(canvas, "CLK", left, rail + space, right, at.level_input + rules["M1.a"] / 2)
    _via(canvas, "CLK", at.pin_track, at.clock_lane)
    _jog2(canvas, "CLK", at.arbiter_clock_via, at.clock_lane, at.foot_level)
    _lane(canvas, "CLK", at.arbiter_clock_via, at.clock, at.clock_lane)
    _jog2(canvas, "CLK", at.clock, at.clock_lane, at.clock_via)

    # RESET_BI, CLK_B and DELAY3 Metal2
    _lane(canvas, "RESET_BI", at.r_bi, at.bi_line, at.stub_lane)
    _lane(upper, "CLK_B", at.k_out, at.stub, at.stub_lane)
    _column(upper, "DELAY3", at.delay3, at.p_low, at.delay_lane + reach)
    _via(upper, "DELAY3", at.delay3, at.delay_lane)

    # DELAY3 Metal2 over both slaves alike; in the lower row it is fed from the slave's line alone, and
    # leaves out the end pad that would crowd the RESET_BI Via1
    side = draw.via1_pad(rules)
    for half in (canvas, upper):
        _lane(half, "DELAY3", at.m_delay, at.delay3, at.delay_lane)
        draw.wire2(half, "DELAY3", at.delay3 - side, at.delay_lane - side, at.delay3 + side, at.delay_lane + side)

    # SLAVE and SLAVE_N on Metal2 from the slave's output to the master's pMOS gate
    for half, net in ((canvas, "SLAVE"), (upper, "SLAVE_N")):
        _lane(half, net, at.m_slave, at.s_out, lane[2])
        _jog2(half, net, at.s_out, lane[2], lane[3], wide=True)
