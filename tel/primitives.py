import math
from types import SimpleNamespace

import gdstk


class Canvas:
    """Rectangles by layer and net, drawn in one half and mirrored into the other."""

    def __init__(self, rules, template, name):
        self.rules = rules
        self.template = template
        self.name = name
        self.shapes = []
        self.labels = []
        self.mirror_axis = None
        self.nets = {}

    def _map(self, y0, y1):
        if self.mirror_axis is None:
            return y0, y1
        return 2 * self.mirror_axis - y1, 2 * self.mirror_axis - y0

    def net(self, name):
        return self.nets.get(name, name) if name else name

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        local = tuple(round(v, 4) for v in (x0, y0, x1, y1))
        y0, y1 = self._map(y0, y1)
        self.shapes.append((layer, tuple(round(v, 4) for v in (x0, y0, x1, y1)), self.net(net)))
        return local

    def label(self, text, x, y):
        y, _ = self._map(y, y)
        self.labels.append((self.net(text), round(x, 4), round(y, 4)))

    def mirrored(self, axis, nets):
        half = Canvas(self.rules, self.template, self.name)
        half.shapes = self.shapes
        half.labels = self.labels
        half.mirror_axis = axis
        half.nets = nets
        return half

    def boxes(self, layer, net=None):
        return [box for name, box, owner in self.shapes if name == layer and (net is None or owner == net)]

    def cell(self):
        cell = gdstk.Cell(self.name)
        layers = sorted({layer for layer, _, _ in self.shapes}, key=self.template.layer)
        for layer in layers:
            number, datatype = self.template.layer(layer)
            polygons = [gdstk.rectangle(box[:2], box[2:]) for box in self.boxes(layer)]
            merged = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=number, datatype=datatype)
            merged.sort(key=lambda polygon: tuple(polygon.bounding_box()[0]) + tuple(polygon.bounding_box()[1]))
            for polygon in merged:
                cell.add(polygon)
        number, datatype = self.template.layer("Metal1_text")
        for text, x, y in sorted(self.labels):
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        return cell


def place_columns(rules, start, sequence):
    """x centres of contact columns ('c'), gates and diffusion breaks ('break').

    A gate is its length, or a tuple of its length and flags: "notch" for a gate on a
    narrowed strip, "pad" for a gate with a contact pad in line with the columns."""
    contact = rules["Cnt.a"]
    split = contact + 2 * rules["Cnt.c"] + rules["Act.b"]
    centres = []
    x = start
    previous = None
    for item in sequence:
        if item == "break":
            previous = ("break", 0.0, 0.0)
            continue
        if item == "c":
            current = ("c", 0.0, 0.0)
        else:
            length, *flags = item if isinstance(item, tuple) else (item,)
            unknown = set(flags) - {"notch", "pad"}
            if unknown:
                raise ValueError(f"unknown gate flags {sorted(unknown)}")
            clear = contact / 2 + rules["Cnt.f"] + length / 2
            if "notch" in flags:
                # the wide strip stops Gat.d short of the gate and still encloses the contact
                clear = max(clear, contact / 2 + rules["Cnt.c"] + rules["Gat.d"] + length / 2)
            if "pad" in flags:
                clear = max(clear, contact + rules["M1.b"] + rules["M1.c1"])
            current = ("g", length, clear)
        if centres:
            kind, size, clear = previous
            if kind == "break":
                x += split
            elif current[0] == "c" and kind == "c":
                raise ValueError("two contact columns need a gate or a break between them")
            elif current[0] == "c":
                x += clear
            elif kind == "c":
                x += current[2]
            else:
                x += size / 2 + rules["Gat.b"] + current[1] / 2
        centres.append(x)
        previous = current
    return centres


def active(canvas, x0, x1, y0, y1):
    canvas.rect("Activ", x0, y0, x1, y1)


def gate(canvas, x, length, y0, y1):
    canvas.rect("GatPoly", x - length / 2, y0, x + length / 2, y1)


def diffusion_contacts(canvas, x, y0, y1, net):
    """A column of contacts across active from y0 to y1; returns its Metal1."""
    rules = canvas.rules
    size, space = rules["Cnt.a"], rules["Cnt.b"]
    room = y1 - y0 - 2 * rules["Cnt.c"]
    count = int(math.floor(round((room + space) / (size + space), 6)))
    if count < 1:
        raise ValueError(f"{canvas.name}: active {y1 - y0:.3f} um is too narrow for a contact")
    span = count * size + (count - 1) * space
    bottom = (y0 + y1 - span) / 2
    bottom = round(bottom / rules.grid) * rules.grid
    for index in range(count):
        low = bottom + index * (size + space)
        canvas.rect("Cont", x - size / 2, low, x + size / 2, low + size)
    cap = rules["M1.c1"]
    return canvas.rect("Metal1", x - size / 2, bottom - cap, x + size / 2, bottom + span + cap, net)


def poly_contact(canvas, x, y, net):
    """A contact on a GatPoly pad; returns the pad and the Metal1."""
    rules = canvas.rules
    half = rules["Cnt.a"] / 2
    pad = half + rules["Cnt.d"]
    canvas.rect("Cont", x - half, y - half, x + half, y + half)
    poly = canvas.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
    cap = rules["M1.c1"]
    metal = canvas.rect("Metal1", x - half - cap, y - half, x + half + cap, y + half, net)
    return poly, metal


def wire(canvas, net, x0, y0, x1, y1):
    width = canvas.rules["M1.a"]
    if abs(x1 - x0) < width - 1e-9 or abs(y1 - y0) < width - 1e-9:
        raise ValueError(f"{canvas.name}: {net} wire narrower than M1.a")
    return canvas.rect("Metal1", x0, y0, x1, y1, net)


def pin(canvas, net, x0, y0, x1, y1):
    wire(canvas, net, x0, y0, x1, y1)
    canvas.rect("Metal1_pin", x0, y0, x1, y1, net)
    canvas.label(net, (x0 + x1) / 2, (y0 + y1) / 2)


def pin_half_width(rules):
    return rules["V1.a"] / 2 + rules["V1.c"]


def covering_track(canvas, x, limit_low, limit_high):
    """x range of a Metal1 pin strip at x, widened to hold a Via1 on the nearest reachable Metal2 track."""
    rules, template = canvas.rules, canvas.template
    half = rules["M1.a"] / 2
    landing = pin_half_width(rules)
    pitch = template["m2_track_pitch"]
    nearest = round(x / pitch)
    for index in sorted((nearest - 1, nearest, nearest + 1), key=lambda k: abs(k * pitch - x)):
        track = index * pitch
        low, high = min(x - half, track - landing), max(x + half, track + landing)
        if low >= limit_low - 1e-9 and high <= limit_high + 1e-9:
            return round(low, 4), round(high, 4)
    raise ValueError(f"{canvas.name}: no Metal2 track within reach of the strip at x = {x:.3f}")


def output_inverter(canvas, supply, gate_x, drain, length, n_low, w_n, p_low, w_p, output, limit,
                    dynamic=None, dynamic_level=None, keeper=None, keeper_level=None):
    """Output inverter of a rail, its supply column left of its drain column.

    The output pin strip sits on a covering Metal2 track no further right than limit. With dynamic,
    a pad at dynamic_level feeds the gate; with keeper, the keeper gate at x = keeper gets a pad on
    the output at keeper_level. Returns the strip's x range and the Metal1 of both pads."""
    rules, template = canvas.rules, canvas.template
    row = template["row_height"]
    rail = template["rail.half_width"]
    half = rules["Cnt.a"] / 2
    space = rules["M1.b"]
    pad = half + rules["Cnt.d"]
    edge = rules["Cnt.c"] + half
    n_high, p_high = n_low + w_n, p_low + w_p
    if not supply < gate_x < drain:
        raise ValueError(f"{canvas.name}: output inverter columns must run supply, gate, drain")

    # devices
    active(canvas, supply - edge, drain + edge, n_low, n_high)
    active(canvas, supply - edge, drain + edge, p_low, p_high)
    gate(canvas, gate_x, length, n_low - rules["Gat.c"], p_high + rules["Gat.c"])

    # supplies
    metal = diffusion_contacts(canvas, supply, n_low, n_high, "VSS")
    wire(canvas, "VSS", supply - half, -rail, supply + half, metal[3])
    metal = diffusion_contacts(canvas, supply, p_low, p_high, "VDD")
    wire(canvas, "VDD", supply - half, metal[1], supply + half, row)

    # drains and the output pin
    n_metal = diffusion_contacts(canvas, drain, n_low, n_high, output)
    p_metal = diffusion_contacts(canvas, drain, p_low, p_high, output)
    left, right = covering_track(canvas, drain, supply + half + space, limit)
    pin(canvas, output, left, n_metal[1], right, p_metal[3])
    drawn = SimpleNamespace(strip=(left, right), pad=None, keeper=None)

    # dynamic net onto the gate, its pad clear of the pin strip
    if dynamic is not None:
        pad_x = left - space - half - rules["M1.c1"]
        _, drawn.pad = poly_contact(canvas, pad_x, dynamic_level, dynamic)
        canvas.rect("GatPoly", pad_x, dynamic_level - pad, gate_x, dynamic_level + pad)

    # keeper gate onto the output
    if keeper is not None:
        _, drawn.keeper = poly_contact(canvas, keeper, keeper_level, output)
        wire(canvas, output, drawn.keeper[0], drawn.keeper[1], right, drawn.keeper[3])
    return drawn


def via1(canvas, x, y, net, along=None, narrow=False):
    """A Via1 with its Metal1 landing and Metal2 pad, endcaps above and below; returns both boxes.

    along narrows the landing's half height where it joins a longer Metal1 wire that meets M1.d;
    narrow makes the Metal2 pad the least one with endcaps above and below, where it joins a
    Metal2 lane that meets Mn.d."""
    rules = canvas.rules
    half = rules["V1.a"] / 2
    across, least = via1_landing(rules)
    along = least if along is None else max(along, half + rules["V1.c1"])
    side = via1_pad(rules)
    width, height = (half + rules["Mn.c"], half + canvas.template["via1.metal2_endcap"]) if narrow else (side, side)
    _clear_of_rails(canvas, y - height, y + height)
    canvas.rect("Via1", x - half, y - half, x + half, y + half)
    lower = canvas.rect("Metal1", x - across, y - along, x + across, y + along, net)
    upper = canvas.rect("Metal2", x - width, y - height, x + width, y + height, net)
    return lower, upper


def via1_landing(rules):
    """Half width and half height of a Via1's Metal1 landing; it alone meets the least Metal1 area."""
    across = rules["V1.a"] / 2 + rules["V1.c"]
    along = max(rules["V1.a"] / 2 + rules["V1.c1"], rules.snap_up(rules["M1.d"] / (2 * across)) / 2)
    return across, along


def via1_pad(rules):
    """Half side of a Via1's square Metal2 pad, which alone meets the least Metal2 area."""
    return max(rules["V1.a"] / 2 + rules["Mn.c"], rules.snap_up(math.sqrt(rules["Mn.d"])) / 2)


def wire2(canvas, net, x0, y0, x1, y1):
    width = canvas.rules["Mn.a"]
    if abs(x1 - x0) < width - 1e-9 or abs(y1 - y0) < width - 1e-9:
        raise ValueError(f"{canvas.name}: {net} Metal2 wire narrower than M2.a")
    _clear_of_rails(canvas, min(y0, y1), max(y0, y1))
    return canvas.rect("Metal2", x0, y0, x1, y1, net)


def rail_keepout(rules):
    """Half height of the band about each rail centre that cell Metal2 leaves free.

    The power grid drops a Via1 stack onto every rail, and its Metal2 pad reaches V1.a/2 + V1.c1
    from the rail centre, so cell Metal2 keeps Mn.b beyond that."""
    return rules["V1.a"] / 2 + rules["V1.c1"] + rules["Mn.b"]


def _clear_of_rails(canvas, y0, y1):
    keepout = rail_keepout(canvas.rules)
    row = canvas.template["row_height"]
    for rail in (0.0, row, 2 * row):
        if y0 < rail + keepout - 1e-9 and y1 > rail - keepout + 1e-9:
            raise ValueError(f"{canvas.name}: Metal2 from y = {y0:.3f} to {y1:.3f} is within {keepout:.3f} um "
                             f"of the rail at y = {rail:.2f}")
