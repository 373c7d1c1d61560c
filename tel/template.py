from . import primitives


def height(template):
    return 2 * template["row_height"]


def width_for(template, extent):
    site = template["site_width"]
    sites = -(-round(extent / site, 6) // 1)
    return int(sites) * site


def frame(canvas, width, ntap_gaps=()):
    """Rails, wells, implants, taps and boundary of a double-height cell."""
    rules, template = canvas.rules, canvas.template
    row = template["row_height"]
    top = 2 * row
    rail = template["rail.half_width"]
    tap = template["tap.half_height"]
    psd_tap = template["psd.tap_half_height"]
    psd_over = template["psd.overhang"]
    well_over = template["nwell.overhang"]

    # rails
    for net, y in (("VSS", 0.0), ("VDD", row), ("VSS", top)):
        primitives.pin(canvas, net, 0.0, y - rail, width, y + rail)

    # wells and implants
    well_bottom = template["nwell.bottom"]
    canvas.rect("NWell", -well_over, well_bottom, width + well_over, top - well_bottom)
    pmos_bottom, pmos_top = template["psd.pmos_bottom"], template["psd.pmos_top"]
    canvas.rect("pSD", -psd_over, pmos_bottom, width + psd_over, pmos_top)
    canvas.rect("pSD", -psd_over, top - pmos_top, width + psd_over, top - pmos_bottom)
    for y in (0.0, top):
        canvas.rect("pSD", -psd_over, y - psd_tap, width + psd_over, y + psd_tap)

    # substrate taps under both VSS rails
    for y in (0.0, top):
        _tap_strip(canvas, 0.0, width, y - tap, y + tap, ())

    # well tap under the VDD rail, cut where GatPoly crosses it
    ntap_bottom = template["tap.ntap_bottom"]
    _tap_strip(canvas, 0.0, width, ntap_bottom, top - ntap_bottom, ntap_gaps)

    canvas.rect("prBoundary", 0.0, 0.0, width, top)


def clocked_frame(canvas, width, clock, length, n_low):
    """The frame with one CLK gate line through both rows and a gap for it in the well tap."""
    rules = canvas.rules
    frame(canvas, width, [(clock - length / 2 - rules["Gat.d"], clock + length / 2 + rules["Gat.d"])])
    top = 2 * canvas.template["row_height"]
    primitives.gate(canvas, clock, length, n_low - rules["Gat.c"], top - n_low + rules["Gat.c"])


def _tap_strip(canvas, x0, x1, y0, y1, gaps):
    rules, template = canvas.rules, canvas.template
    pieces = []
    start = x0
    for low, high in sorted(gaps):
        pieces.append((start, low))
        start = high
    pieces.append((start, x1))
    half = rules["Cnt.a"] / 2
    enclosure = rules["Cnt.c"]
    pitch = template["site_width"]
    offset = template["tap.contact_offset"]
    for low, high in pieces:
        if high <= low + 1e-9:
            continue
        if high - low < rules["Act.a"] - 1e-9:
            raise ValueError(f"{canvas.name}: tap piece from {low:.3f} to {high:.3f} is narrower than Act.a")
        canvas.rect("Activ", low, y0, high, y1)
        x = offset
        while x + half <= x1:
            if x - half >= low + enclosure - 1e-9 and x + half <= high - enclosure + 1e-9:
                y = (y0 + y1) / 2
                canvas.rect("Cont", x - half, y - half, x + half, y + half)
            x += pitch
