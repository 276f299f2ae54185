import klayout.db as db


# layer numbers of the kit
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "met1res": (68, 13), "subcut": (81, 53),
    "li_label": (67, 5), "met1_label": (68, 5), "met1_pin": (68, 16),
    "met2_label": (69, 5), "met2_pin": (69, 16), "met3_label": (70, 5), "met3_pin": (70, 16),
    "met4_label": (71, 5), "met4_pin": (71, 16),
}

# cut size, cut space, enclosure below, enclosure above (um)
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.08, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
BELOW = {"mcon": "li", "via1": "met1", "via2": "met2", "via3": "met3"}
ABOVE = {"licon": "li", "mcon": "met1", "via1": "met2", "via2": "met3", "via3": "met4"}


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, kind, x1, y1, x2, y2):
    """an array of cuts centred in the box, at least one"""
    size, space, _, _ = CUTS[kind]
    pitch = size + space
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * pitch
            y = y0 + j * pitch
            box(cell, kind, x, y, x + size, y + size)


def via(cell, kind, x1, y1, x2, y2):
    """cuts of one kind in a box, with both metals grown round them"""
    _, _, below, above = CUTS[kind]
    cuts(cell, kind, x1 + below, y1 + below, x2 - below, y2 - below)
    if kind in BELOW:
        box(cell, BELOW[kind], x1, y1, x2, y2)
    box(cell, ABOVE[kind], x1, y1, x2, y2)


def stack(cell, top, x1, y1, x2, y2):
    """li up to the named metal in one box"""
    order = ["mcon", "via1", "via2", "via3"]
    last = {"met1": 1, "met2": 2, "met3": 3, "met4": 4}[top]
    for kind in order[:last]:
        via(cell, kind, x1, y1, x2, y2)


def label(cell, metal, text, x, y, x1=None, y1=None, x2=None, y2=None):
    """a port: pin shape and text on the metal"""
    layout = cell.layout()
    if x1 is not None:
        box(cell, metal + "_pin", x1, y1, x2, y2)
    index = layout.layer(*LAYERS[metal + "_label"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def snap(value, grid=0.005):
    return round(value / grid) * grid


# row geometry (um)
STRIP = 0.29        # contacted diffusion between gates: 0.06 + licon 0.17 + 0.06
ENDCAP = 0.13       # poly past the diffusion
STRAP_GAP = 0.35    # diffusion edge to the poly strap, clears the other net's endcaps
STRAP = 0.33        # poly strap height, licon 0.17 with 0.08 either side
ISLAND_GAP = 0.27   # diffusion spacing to a dummy island
TAP = 0.41          # tap strip height, licon 0.17 with 0.12 either side
BAR_GAP = 0.3       # met2 bar spacing over the diffusion

DEVICES = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


def grow(rect, margin):
    return (rect[0] - margin, rect[1] - margin, rect[2] + margin, rect[3] + margin)


def union(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def tap(cell, kind, x1, y1, x2, y2, well=False):
    """a contacted tap strip, kind "p" on psdm or "n" on nsdm, returns its met1 box"""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if well:
        box(cell, "nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", x1, y1, x2, y2)
    cuts(cell, "mcon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    box(cell, "met1", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


def guard_ring(cell, x1, y1, x2, y2, width=0.41):
    """a p-tap ring around the box (the box is its inner edge), returns its four met1 bars"""
    bottom = tap(cell, "p", x1 - width, y1 - width, x2 + width, y1)
    top = tap(cell, "p", x1 - width, y2, x2 + width, y2 + width)
    left = tap(cell, "p", x1 - width, y1, x1, y2)
    right = tap(cell, "p", x2, y1, x2 + width, y2)
    return [bottom, top, left, right]


def gate_pad(cell, x1, x2, y1):
    """poly strap with licons, li and met1 over it, bottom edge at y1"""
    y2 = y1 + STRAP
    box(cell, "poly", x1, y1, x2, y2)
    cuts(cell, "licon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    box(cell, "li", x1, y1, x2, y2)
    cuts(cell, "mcon", x1 + 0.06, y1 + 0.08, x2 - 0.06, y2 - 0.08)
    box(cell, "met1", x1, y1 + 0.02, x2, y2 - 0.02)
    return (x1, y1 + 0.02, x2, y2 - 0.02)


def mos_row(cell, device, x, y, wf, l, gates, strips, side=None, dummies=1, body=None, tie=None,
            dummy_tie=None):
    """
    One diffusion row of fingers at lower-left (x, y), finger width wf and length l.
    gates holds the gate net of each finger (None breaks the diffusion there) and strips the net
    of each of the len(gates) + 1 contacted diffusions. A gate net joins on a poly strap above
    (side "top", the first net by default) or below; strip nets join on met2 bars across the
    diffusion. Dummy islands at both ends have every terminal tied on li to a met1 pad above.
    body ("top" or "bottom") adds a tap strip there with the dummies tied to it, and a pfet row
    gets its n-well round both. tie {net: y} runs that net's strips on met1 to a rail at y
    instead of a bar, on a side without a strap; dummy_tie runs the dummy pads to y.
    Returns met1 boxes gate[net], dummy and body, met2 boxes strip[net], and well and box.
    """
    polarity, lvt = DEVICES[device]
    assert len(strips) == len(gates) + 1
    if side is None:
        side = {}
        for net in (g for g in gates if g is not None):
            if net not in side:
                side[net] = "top" if not side else "bottom"
    pitch = STRIP + l
    ext = max(0.0, snap((STRAP - l) / 2 + 0.0024))
    top = y + wf
    result = {"gate": {}, "strip": {}, "dummy": [], "body": None, "well": None}

    # dummy islands and the main row, split where a gate is None
    island = dummies * pitch + STRIP
    main_x = x + (island + ISLAND_GAP if dummies else 0)
    position = main_x
    centers, gate_x, diffs = [], [], []
    start = main_x
    for i in range(len(strips)):
        centers.append(position + STRIP / 2)
        if i == len(gates):
            break
        if gates[i] is None:
            diffs.append((start, y, position + STRIP, top))
            position += STRIP + ISLAND_GAP
            start = position
        else:
            gate_x.append(position + STRIP)
            position += pitch
    main_x2 = position + STRIP
    diffs.append((start, y, main_x2, top))
    islands = []
    if dummies:
        islands = [x, main_x2 + ISLAND_GAP]
        for start in islands:
            diffs.append((start, y, start + island, top))
    for rect in diffs:
        box(cell, "diff", *rect)
    extent = union(*diffs)

    # contacted strips
    ly1, ly2 = y - 0.02, top + 0.02

    def strip(cx, metal=True):
        cuts(cell, "licon", cx - 0.085, y + 0.06, cx + 0.085, top - 0.06)
        box(cell, "li", cx - 0.085, ly1, cx + 0.085, ly2)
        if metal:
            cuts(cell, "mcon", cx - 0.085, ly1 + 0.06, cx + 0.085, ly2 - 0.06)
            box(cell, "met1", cx - 0.13, ly1, cx + 0.13, ly2)

    tie = tie or {}
    for cx, net in zip(centers, strips):
        strip(cx)
        if net in tie:
            box(cell, "met1", cx - 0.13, ly1, cx + 0.13, tie[net])

    # gates and straps
    lower = y - STRAP_GAP - STRAP
    upper = top + STRAP_GAP
    named = [(gx, g) for gx, g in zip(gate_x, [g for g in gates if g is not None])]
    for net in dict.fromkeys(g for g in gates if g is not None):
        xs = [gx for gx, g in named if g == net]
        if side[net] == "top":
            for gx in xs:
                box(cell, "poly", gx, y - ENDCAP, gx + l, upper)
            result["gate"][net] = gate_pad(cell, xs[0] - ext, xs[-1] + l + ext, upper)
        else:
            for gx in xs:
                box(cell, "poly", gx, lower + STRAP, gx + l, top + ENDCAP)
            result["gate"][net] = gate_pad(cell, xs[0] - ext, xs[-1] + l + ext, lower)
    sides = set(side[net] for net in gates if net is not None)
    npc_x1, npc_x2 = extent[0] - 0.1, extent[2] + 0.1
    if "top" in sides or dummies:
        box(cell, "npc", npc_x1, upper - 0.02, npc_x2, upper + STRAP + 0.02)
    if "bottom" in sides:
        box(cell, "npc", npc_x1, lower - 0.02, npc_x2, lower + STRAP + 0.02)

    # dummies tied on li at the strap level
    for start in islands:
        cxs = [start + i * pitch + STRIP / 2 for i in range(dummies + 1)]
        for i in range(dummies):
            gx = start + STRIP + i * pitch
            box(cell, "poly", gx, y - ENDCAP, gx + l, upper)
            box(cell, "poly", gx - ext, upper, gx + l + ext, upper + STRAP)
            cuts(cell, "licon", gx - ext + 0.08, upper + 0.08, gx + l + ext - 0.08, upper + STRAP - 0.08)
        for cx in cxs:
            strip(cx, metal=False)
            box(cell, "li", cx - 0.085, ly2 - 0.01, cx + 0.085, upper + 0.01)
        px1, px2 = cxs[0] - 0.085, cxs[-1] + 0.085
        box(cell, "li", px1, upper, px2, upper + STRAP)
        cuts(cell, "mcon", px1 + 0.06, upper + 0.08, px2 - 0.06, upper + STRAP - 0.08)
        box(cell, "met1", px1, upper + 0.02, px2, upper + STRAP - 0.02)
        result["dummy"].append((px1, upper + 0.02, px2, upper + STRAP - 0.02))

    # met2 bars joining each strip net
    nets = [net for net in dict.fromkeys(strips) if net not in tie]
    count = len(nets)
    height = min(0.8, (wf - BAR_GAP * (count - 1)) / max(count, 1))
    assert height >= 0.32, "finger too narrow for the strip bars"
    height = snap(height - 0.0024)
    gap = (wf - count * height) / (count - 1) if count > 1 else 0.0
    for k, net in enumerate(nets if count else []):
        by1 = snap(y + (k * (height + gap) if count > 1 else (wf - height) / 2))
        by2 = by1 + height
        xs = [cx for cx, n in zip(centers, strips) if n == net]
        for cx in xs:
            cuts(cell, "via1", cx - 0.075, by1 + 0.085, cx + 0.075, by2 - 0.085)
        box(cell, "met2", xs[0] - 0.13, by1, xs[-1] + 0.13, by2)
        result["strip"][net] = (xs[0] - 0.13, by1, xs[-1] + 0.13, by2)

    if dummy_tie is not None:
        for pad in result["dummy"]:
            box(cell, "met1", pad[0], min(pad[1], dummy_tie), pad[2], max(pad[3], dummy_tie))

    # implants
    implant = grow(extent, 0.125)
    box(cell, "nsdm" if polarity == "n" else "psdm", *implant)
    if lvt:
        box(cell, "lvtn", *grow(extent, 0.18))

    # body tap, dummies tied to it
    covered = extent
    if body:
        kind = "p" if polarity == "n" else "n"
        if body == "top":
            ty1 = upper + STRAP + 0.32 if ("top" in sides or dummies) else top + 0.6
            rect = tap(cell, kind, extent[0], ty1, extent[2], ty1 + TAP)
        else:
            ty2 = lower - 0.32 if "bottom" in sides else y - 0.6
            rect = tap(cell, kind, extent[0], ty2 - TAP, extent[2], ty2)
        result["body"] = rect
        for pad in result["dummy"]:
            if body == "top":
                box(cell, "met1", pad[0], pad[1], pad[2], rect[1] + 0.1)
            else:
                box(cell, "met1", pad[0], rect[3] - 0.1, pad[2], pad[3])
        covered = union(extent, rect)
    if polarity == "p":
        well = grow(covered, 0.2)
        box(cell, "nwell", *well)
        result["well"] = well

    shapes = [covered, grow(extent, 0.18 if lvt else 0.125)]
    shapes += list(result["gate"].values())
    if result["well"]:
        shapes.append(result["well"])
    result["box"] = union(*shapes)
    return result


def row_width(l, fingers, dummies=1, breaks=0):
    """diffusion extent of a row of fingers with its dummy islands"""
    pitch = STRIP + l
    main = fingers * pitch + STRIP + breaks * (STRIP + ISLAND_GAP)
    return main + (2 * (dummies * pitch + STRIP + ISLAND_GAP) if dummies else 0)


def mos(cell, device, x, y, w, l, fingers, dummies=1, body=None, source_ends=True, **options):
    """one device of total width w in fingers sharing diffusion, gate strap on top unless
    side says otherwise; terminals g (met1), s and d (met2), sources at the ends"""
    wf = snap(w / fingers)
    ends, inner = ("s", "d") if source_ends else ("d", "s")
    strips = [ends if i % 2 == 0 else inner for i in range(fingers + 1)]
    row = mos_row(cell, device, x, y, wf, l, ["g"] * fingers, strips, dummies=dummies, body=body,
                  **options)
    row["g"] = row["gate"]["g"]
    row["s"] = row["strip"].get("s")
    row["d"] = row["strip"].get("d")
    return row


def mos_pair(cell, device, x, y, wf, l, units, pattern="ABBA", shared_gate=False, dummies=1, body=None,
             **options):
    """
    Two matched devices A and B in one row with a common source. Each unit is two fingers
    around its own drain, and the units follow pattern repeated `units` times (ABBA gives a
    common centroid, AB interdigitates). Terminals: s the common source and da, db (met2),
    ga, gb (met1; gate A above and gate B below, or one strap when shared_gate).
    """
    order = (pattern * units)
    gates, strips = [], ["s"]
    for unit in order:
        gate = "g" if shared_gate else "g" + unit.lower()
        gates += [gate, gate]
        strips += ["d" + unit.lower(), "s"]
    row = mos_row(cell, device, x, y, wf, l, gates, strips, dummies=dummies, body=body, **options)
    row["s"] = row["strip"].get("s")
    row["da"] = row["strip"]["da"]
    row["db"] = row["strip"]["db"]
    if shared_gate:
        row["ga"] = row["gb"] = row["gate"]["g"]
    else:
        row["ga"] = row["gate"]["ga"]
        row["gb"] = row["gate"]["gb"]
    return row


def draw_trim_switch(layout, w=20, wp=None):
    cell = layout.create_cell("trim_switch")
    wp = 2 * w if wp is None else wp
    fingers_n = max(1, int(round(w / 5)))
    wf = snap(w / fingers_n)
    fingers_p = max(1, int(round(wp / wf)))

    # nfet over the vss tap, pfet above in its own well
    width_p = row_width(0.35, fingers_p)
    width_n = row_width(0.15, fingers_n)
    left, right = -1.2, width_p + 1.2
    rail = (left, 0.0, right, 0.66)
    nfet_y = 1.1
    nfet = mos(cell, "nfet_01v8_lvt", snap((width_p - width_n) / 2), nfet_y, w, 0.15, fingers_n)
    pfet_y = snap(nfet["g"][3] + 1.2)
    pfet = mos(cell, "pfet_01v8_lvt", 0.2, pfet_y, wp, 0.35, fingers_p, source_ends=False,
               body="top")

    # vss rail, implant kept inside the met1 so the pins sit on the cell edge
    tap(cell, "p", rail[0] + 0.125, 0.125, rail[2] - 0.125, 0.535)
    box(cell, "met1", *rail)
    for pad in nfet["dummy"]:
        box(cell, "met1", pad[0], rail[1], pad[2], pad[3])
    label(cell, "met1", "vss", left + 0.3, 0.2, *rail)

    # outer on the left, inner on the right, as met1 columns
    column_y1 = rail[3] + 0.5
    outer_col = (left, column_y1, left + 0.5, pfet["body"][3])
    inner_col = (right - 0.5, column_y1, right, pfet["s"][3])
    box(cell, "met1", *outer_col)
    box(cell, "met1", *inner_col)
    box(cell, "met1", outer_col[0], pfet["body"][1], pfet["body"][0] + 0.1, pfet["body"][3])

    for bar, column in ((nfet["d"], outer_col), (pfet["d"], outer_col),
                        (nfet["s"], inner_col), (pfet["s"], inner_col)):
        if column is outer_col:
            box(cell, "met2", column[0], bar[1], bar[2], bar[3])
        else:
            box(cell, "met2", bar[0], bar[1], column[2], bar[3])
        via(cell, "via1", column[0], bar[1], column[2], bar[3])

    # pins
    label(cell, "met2", "outer", left + 0.25, (nfet["d"][1] + nfet["d"][3]) / 2,
          left, nfet["d"][1], left + 0.5, nfet["d"][3])
    label(cell, "met2", "inner", right - 0.25, (nfet["s"][1] + nfet["s"][3]) / 2,
          right - 0.5, nfet["s"][1], right, nfet["s"][3])
    for gate, name in ((nfet["g"], "on"), (pfet["g"], "on_b")):
        y1, y2 = gate[1], gate[3]
        via(cell, "via1", gate[2] - 0.4, y1, gate[2], y2)
        box(cell, "met2", gate[2] - 0.4, y1, right, y2)
        label(cell, "met2", name, right - 0.25, (y1 + y2) / 2, right - 0.5, y1, right, y2)
    return cell


TRACK = 0.32


def spine(cell, x, y1, y2):
    box(cell, "met1", x - TRACK / 2, min(y1, y2) - TRACK / 2, x + TRACK / 2, max(y1, y2) + TRACK / 2)


def track(cell, y, x1, x2):
    box(cell, "met2", min(x1, x2) - TRACK / 2, y - TRACK / 2, max(x1, x2) + TRACK / 2, y + TRACK / 2)


def track1(cell, y, x1, x2):
    box(cell, "met1", min(x1, x2) - TRACK / 2, y - TRACK / 2, max(x1, x2) + TRACK / 2, y + TRACK / 2)


def via_pad(cell, x, y):
    via(cell, "via1", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)


def centre(rect):
    return (snap((rect[0] + rect[2]) / 2), snap((rect[1] + rect[3]) / 2))


def bar_to_spine(cell, bar, x):
    """run a met2 bar sideways to a met1 spine at x and drop a via there"""
    y = centre(bar)[1]
    box(cell, "met2", min(bar[0], x - TRACK / 2), bar[1], max(bar[2], x + TRACK / 2), bar[3])
    via_pad(cell, x, y)
    return y


def bus_to_spine(cell, bus, x):
    """run a met1 gate bus sideways to a spine at x"""
    box(cell, "met1", min(bus[0], x - TRACK / 2), bus[1], max(bus[2], x + TRACK / 2), bus[3])
    return centre(bus)[1]


def via_tower(cell, x, y, kinds, half=0.25):
    """stacked vias centred at (x, y)"""
    for kind in kinds:
        via(cell, kind, x - half, y - half, x + half, y + half)


def bus_jumper(cell, bus, x, y=None):
    """via on a gate bus end and met2 from there to a spine at x, with a via on the spine"""
    y = centre(bus)[1] if y is None else y
    end = bus[0] + TRACK / 2 if x < bus[0] else bus[2] - TRACK / 2
    via_pad(cell, end, y)
    track(cell, y, end, x)
    via_pad(cell, x, y)
    return y


def supply_rail(cell, kind, x1, x2, y1, y2, tap_x2=None):
    """supply supply_rail on met1 with its tap inside, implant kept within the metal"""
    box(cell, "met1", x1, y1, x2, y2)
    middle = snap((y1 + y2) / 2)
    tap(cell, kind, x1 + 0.2, middle - 0.205, (tap_x2 or x2) - 0.2, middle + 0.205)


def mim_square(cell, x, y, side):
    """cap_mim_m3_1 of side x side at lower-left capm corner (x, y); returns (top, bottom) plates"""
    box(cell, "capm", x, y, x + side, y + side)
    bottom = (x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box(cell, "met3", *bottom)
    top = (x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    box(cell, "met4", *top)
    n = int((side - 0.6 - 0.2) / 0.4 + 1e-6) + 1
    offset = (side - ((n - 1) * 0.4 + 0.2)) / 2
    for i in range(n):
        for j in range(n):
            cx, cy = snap(x + offset + i * 0.4), snap(y + offset + j * 0.4)
            box(cell, "via3", cx, cy, cx + 0.2, cy + 0.2)
    return top, bottom


def draw_opamp_fc(layout):
    cell = layout.create_cell("opamp_fc")
    n, p, nlvt = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
    pitch = 0.6
    y_na = 1.6
    low = 0.4

    # bias nfets on the vss rail
    x_pd = 0.4
    x_ib_left = 1.2
    off_n = mos_row(cell, n, 2.0, y_na, 1, 0.15, ["pd", "pd"], ["ib", "vss", "casc_n"],
                    dummies=0, tie={"vss": low})
    x_cn = snap(off_n["box"][2] + 0.6)
    diode_nc = mos_row(cell, n, x_cn + 0.6, y_na, 1, 6, ["casc_n"], ["casc_n", "vss"],
                       dummies=0, tie={"vss": low})
    # Mirror fingers of 4, 6 and 7 um keep the currents of the single wide devices in the
    # schematic, which the models bin by finger width.
    ib_diode = mos_row(cell, n, diode_nc["box"][2] + 1.2, y_na, 4, 1, ["ib"], ["ib", "vss"],
                       tie={"vss": low}, dummy_tie=low)
    sink_p = mos_row(cell, n, ib_diode["box"][2] + 0.6, y_na, 6, 1, ["ib", "ib"], ["vss", "bias_p", "vss"],
                     tie={"vss": low}, dummy_tie=low)
    sink_pc = mos_row(cell, n, sink_p["box"][2] + 0.6, y_na, 2, 1, ["ib"], ["vss", "casc_p"],
                      dummies=0, tie={"vss": low})
    x_ib = snap(sink_pc["box"][2] + 0.6)
    x_bp = x_ib + pitch
    x_cp = x_bp + pitch
    x_fm = x_cp + pitch
    x_fo = x_fm + pitch
    x_vss = x_fo + pitch

    # tail under the input pair, the pair in its guard ring
    x_tail = x_vss + 1.6
    tail_strips = ["vss" if i % 2 == 0 else "tail" for i in range(9)]
    tail = mos_row(cell, n, x_tail, y_na, 7, 1, ["ib"] * 8, tail_strips, tie={"vss": low}, dummy_tie=low)
    y_pair = 11.4
    pair = mos_pair(cell, nlvt, x_tail, y_pair, 10, 1, 1, "ABBA")
    ring_box = (pair["box"][0] - 0.4, pair["box"][1] - 0.4, pair["box"][2] + 0.4, pair["box"][3] + 0.4)
    ring = guard_ring(cell, *ring_box)
    x_tl = snap(ring_box[2] + 0.41 + 0.6)
    x_sm = x_tl + pitch
    x_mr = x_sm + pitch

    # mirror sinks (one finger per unit, ABBA) and the nfet cascodes over them
    x_sinks = x_mr + 0.6
    sinks = mos_row(cell, n, x_sinks, y_na, 6, 2, ["mirror"] * 4,
                    ["sink_mirror", "vss", "sink_out", "vss", "sink_mirror"], tie={"vss": low}, dummy_tie=low)
    casc_n = mos_row(cell, n, x_sinks + 1.0, y_pair, 4, 0.5, ["casc_n", "casc_n", None, "casc_n", "casc_n"],
                     ["mirror", "sink_mirror", "mirror", "stage1", "sink_out", "stage1"], dummies=0)
    x_so = snap(sinks["box"][2] + 0.6)
    x_st = x_so + pitch

    # output driver and the stage1 power-down switch
    off_stage1 = mos_row(cell, n, x_st + 0.6, y_na, 1, 0.15, ["pd"], ["stage1", "vss"], dummies=0,
                         tie={"vss": low})
    x_pd2 = snap(off_stage1["box"][2] + 0.5)
    driver_strips = ["vss" if i % 2 == 0 else "out" for i in range(7)]
    driver = mos_row(cell, n, x_pd2 + 0.6, y_na, 5, 0.5, ["stage1"] * 6, driver_strips,
                     tie={"vss": low}, dummy_tie=low)
    x_out = snap(driver["box"][2] + 0.6)

    # pfet rows under the vdd rail
    y_pa = 31.5
    y_pb = 25.6
    y_rail = y_pa + 10 + 0.6
    sources = ["fold_mirror", "vdd", "fold_out", "vdd", "fold_out", "vdd", "fold_mirror", "vdd"]
    main_strips = ["vdd"] + sources * 2
    main_strips += ["out", "vdd"] * 6
    main = mos_row(cell, p, x_fo + 0.9, y_pa, 10, 1, ["bias_p"] * 28, main_strips,
                   side={"bias_p": "bottom"}, tie={"vdd": y_rail + 0.2}, dummy_tie=y_rail + 0.2)
    pb_strips = ["mirror", "fold_mirror", "mirror", "fold_mirror", "mirror",
                 "stage1", "fold_out", "stage1", "fold_out", "stage1"]
    casc_p = mos_row(cell, p, x_sinks + 1.0, y_pb, 4, 0.5, ["casc_p"] * 4 + [None] + ["casc_p"] * 4,
                     pb_strips, side={"casc_p": "bottom"}, dummies=0, body="bottom")

    # bias pfets at the left of the main row
    off_p = mos_row(cell, p, 2.4, y_pa, 1, 0.15, ["pd_b"] * 3, ["casc_p", "vdd", "bias_p", "vdd"],
                    side={"pd_b": "bottom"}, dummies=0, tie={"vdd": y_rail + 0.2})
    diode_pc = mos_row(cell, p, off_p["box"][2] + 1.6, y_pa, 1, 2, ["casc_p"], ["casc_p", "vdd"],
                       side={"casc_p": "bottom"}, dummies=0, tie={"vdd": y_rail + 0.2})
    source_nc = mos_row(cell, p, diode_pc["box"][2] + 1.0, y_pa, 3, 1, ["bias_p"], ["vdd", "casc_n"],
                        side={"bias_p": "bottom"}, dummies=0, tie={"vdd": y_rail + 0.2})
    diode_p = mos_row(cell, p, source_nc["box"][2] + 2.0, y_pa, 8.25, 1, ["bias_p"] * 3,
                      ["vdd", "bias_p", "vdd", "bias_p"], side={"bias_p": "bottom"},
                      tie={"vdd": y_rail + 0.2}, dummy_tie=y_rail + 0.2)

    # capacitors at the right
    x_cap = x_out + 2.6
    damp_top, damp_bottom = mim_square(cell, x_cap, 2.4, 11)
    comp_top, comp_bottom = mim_square(cell, x_cap, damp_bottom[3] + 2.0, 17.5)
    width = max(comp_bottom[2], damp_bottom[2])

    # rails
    supply_rail(cell, "p", 0, width, 0, 0.8)
    well_x2 = max(main["box"][2], casc_p["box"][2]) + 0.3
    supply_rail(cell, "n", 0, width, y_rail, y_rail + 1.2, tap_x2=well_x2 - 0.2)
    label(cell, "met1", "vss", 0.3, 0.4, 0, 0, 1.0, 0.8)
    label(cell, "met1", "vdd", 0.3, y_rail + 0.6, 0, y_rail, 1.0, y_rail + 1.2)
    box(cell, "nwell", 0, y_pb - 1.7, well_x2, y_rail + 0.99)

    # guard ring to vss, pair dummies to the ring
    y_ring = centre(ring[0])[1]
    spine(cell, x_vss, low, y_ring)
    track1(cell, y_ring, x_vss, ring[0][0] + 0.2)
    for pad in pair["dummy"]:
        box(cell, "met1", pad[0], pad[1], pad[2], ring[1][1] + 0.2)

    # tail
    a = bar_to_spine(cell, tail["strip"]["tail"], x_tl)
    b = bar_to_spine(cell, pair["s"], x_tl)
    spine(cell, x_tl, a, b)

    # fold nodes
    for net, x in (("fold_mirror", x_fm), ("fold_out", x_fo)):
        ys = [bar_to_spine(cell, pair["da" if net == "fold_mirror" else "db"], x),
              bar_to_spine(cell, main["strip"][net], x),
              bar_to_spine(cell, casc_p["strip"][net], x)]
        spine(cell, x, min(ys), max(ys))

    # mirror and sink nodes
    ys = [bar_to_spine(cell, casc_p["strip"]["mirror"], x_mr),
          bar_to_spine(cell, casc_n["strip"]["mirror"], x_mr),
          bus_jumper(cell, sinks["gate"]["mirror"], x_mr)]
    spine(cell, x_mr, min(ys), max(ys))
    ys = [bar_to_spine(cell, casc_n["strip"]["sink_mirror"], x_sm),
          bar_to_spine(cell, sinks["strip"]["sink_mirror"], x_sm)]
    spine(cell, x_sm, min(ys), max(ys))

    # stage1
    ys = [bar_to_spine(cell, casc_p["strip"]["stage1"], x_st),
          bar_to_spine(cell, casc_n["strip"]["stage1"], x_st),
          bar_to_spine(cell, off_stage1["strip"]["stage1"], x_st),
          bus_jumper(cell, driver["gate"]["stage1"], x_st)]
    y_damp = 10.0
    spine(cell, x_st, min(ys), max(ys))
    via_pad(cell, x_st, y_damp)
    tab = (damp_bottom[0] - 1.0, y_damp - 0.3, damp_bottom[0] + 0.1, y_damp + 0.3)
    box(cell, "met3", *tab)
    track(cell, y_damp, x_st, tab[0] + 0.3)
    via_tower(cell, tab[0] + 0.3, y_damp, ["via2"])

    # sink_out to the compensation capacitor
    y_comp = snap(comp_bottom[1] + 0.5)
    ys = [bar_to_spine(cell, casc_n["strip"]["sink_out"], x_so),
          bar_to_spine(cell, sinks["strip"]["sink_out"], x_so), y_comp]
    spine(cell, x_so, min(ys), max(ys))
    via_pad(cell, x_so, y_comp)
    tab = (comp_bottom[0] - 1.0, y_comp - 0.3, comp_bottom[0] + 0.1, y_comp + 0.3)
    box(cell, "met3", *tab)
    track(cell, y_comp, x_so, tab[0] + 0.3)
    via_tower(cell, tab[0] + 0.3, y_comp, ["via2"])

    # out
    ys = [bar_to_spine(cell, driver["strip"]["out"], x_out), bar_to_spine(cell, main["strip"]["out"], x_out)]
    spine(cell, x_out, min(ys), max(ys))
    y_top = centre(comp_top)[1]
    via_tower(cell, x_out, y_top, ["via1", "via2", "via3"])
    box(cell, "met4", x_out - 0.25, y_top - 0.5, comp_top[0] + 1.0, y_top + 0.5)
    y_pin = comp_bottom[3] + 0.8
    via_pad(cell, x_out, y_pin)
    track(cell, y_pin, x_out, width - TRACK / 2)
    label(cell, "met2", "out", width - 0.25, y_pin, width - 0.5, y_pin - TRACK / 2, width, y_pin + TRACK / 2)

    # damping capacitor top plate to vss
    x_tie = centre(damp_top)[0]
    via_tower(cell, x_tie, 0.4, ["via1", "via2", "via3"])
    box(cell, "met4", x_tie - 0.5, 0.15, x_tie + 0.5, damp_top[1] + 1.0)

    # casc_n
    ys = [bar_to_spine(cell, off_n["strip"]["casc_n"], x_cn),
          bar_to_spine(cell, diode_nc["strip"]["casc_n"], x_cn),
          bus_to_spine(cell, diode_nc["gate"]["casc_n"], x_cn)]
    y_cn = 23.5
    y_tcn, y_tcp = 28.4, 29.6
    bus = casc_n["gate"]["casc_n"]
    spine(cell, bus[0] + 0.3, centre(bus)[1], y_cn)
    via_pad(cell, bus[0] + 0.3, y_cn)
    track(cell, y_cn, x_cn, bus[0] + 0.3)
    via_pad(cell, x_cn, y_cn)
    spine(cell, x_cn, min(ys), y_tcn)
    via_pad(cell, x_cn, y_tcn)
    x_jog = snap(source_nc["box"][2] + 0.5)
    bar_to_spine(cell, source_nc["strip"]["casc_n"], x_jog)
    spine(cell, x_jog, centre(source_nc["strip"]["casc_n"])[1], y_tcn)
    via_pad(cell, x_jog, y_tcn)
    track(cell, y_tcn, x_cn, x_jog)

    # ib
    y_ib = centre(tail["gate"]["ib"])[1]
    a = bar_to_spine(cell, off_n["strip"]["ib"], x_ib_left)
    spine(cell, x_ib_left, a, y_ib)
    via_pad(cell, x_ib_left, y_ib)
    ys = [bar_to_spine(cell, ib_diode["strip"]["ib"], x_ib)]
    ys += [bus_jumper(cell, row["gate"]["ib"], x_ib) for row in (ib_diode, sink_p)]
    ys.append(bus_to_spine(cell, sink_pc["gate"]["ib"], x_ib))
    spine(cell, x_ib, min(ys), y_ib)
    bus_jumper(cell, tail["gate"]["ib"], x_ib)
    track(cell, y_ib, TRACK / 2, x_ib)
    label(cell, "met2", "ib", 0.25, y_ib, 0, y_ib - TRACK / 2, 0.5, y_ib + TRACK / 2)

    # pd, along the vss rail to the stage1 switch
    bus = off_n["gate"]["pd"]
    y_pd = centre(bus)[1]
    via_pad(cell, bus[0] + TRACK / 2, y_pd)
    track(cell, y_pd, TRACK / 2, bus[0] + TRACK / 2)
    box(cell, "met2", x_pd - TRACK / 2, low - TRACK / 2, x_pd + TRACK / 2, y_pd)
    track(cell, low, x_pd, x_pd2)
    bus = off_stage1["gate"]["pd"]
    box(cell, "met1", bus[0], bus[1], x_pd2 + TRACK / 2, bus[3])
    via_pad(cell, x_pd2, centre(bus)[1])
    box(cell, "met2", x_pd2 - TRACK / 2, low, x_pd2 + TRACK / 2, centre(bus)[1])
    label(cell, "met2", "pd", 0.25, y_pd, 0, y_pd - TRACK / 2, 0.5, y_pd + TRACK / 2)

    # bias_p along the pfet gate level
    y_bp = centre(main["gate"]["bias_p"])[1]
    x_bp_jog = snap(off_p["box"][2] + 1.1)
    x_cp_jog = snap(off_p["box"][2] + 0.5)
    x_dp_jog = snap(diode_p["box"][0] - 0.4)
    a = bar_to_spine(cell, sink_p["strip"]["bias_p"], x_bp)
    spine(cell, x_bp, a, y_bp)
    via_pad(cell, x_bp, y_bp)
    bus = main["gate"]["bias_p"]
    via_pad(cell, bus[0] + TRACK / 2, y_bp)
    track(cell, y_bp, x_bp_jog, bus[0] + TRACK / 2)
    for bus in (source_nc["gate"]["bias_p"], diode_p["gate"]["bias_p"]):
        via_pad(cell, centre(bus)[0], y_bp)
    for row, x in ((off_p, x_bp_jog), (diode_p, x_dp_jog)):
        a = bar_to_spine(cell, row["strip"]["bias_p"], x)
        spine(cell, x, a, y_bp)
        via_pad(cell, x, y_bp)

    # casc_p
    a = bar_to_spine(cell, sink_pc["strip"]["casc_p"], x_cp)
    spine(cell, x_cp, a, y_tcp)
    bus_jumper(cell, casc_p["gate"]["casc_p"], x_cp)
    via_pad(cell, x_cp, y_tcp)
    track(cell, y_tcp, x_cp_jog, x_cp)
    a = bar_to_spine(cell, off_p["strip"]["casc_p"], x_cp_jog)
    spine(cell, x_cp_jog, y_tcp, a)
    via_pad(cell, x_cp_jog, y_tcp)
    bus = diode_pc["gate"]["casc_p"]
    x_strip = diode_pc["box"][0] + 0.2 + 0.145
    box(cell, "met1", x_strip - 0.13, bus[1], bus[2], bus[3])
    box(cell, "met1", x_strip - 0.13, bus[1], x_strip + 0.13, y_pa)
    spine(cell, centre(bus)[0], y_tcp, centre(bus)[1])
    via_pad(cell, centre(bus)[0], y_tcp)

    # pd_b
    bus = off_p["gate"]["pd_b"]
    via_pad(cell, bus[0] + TRACK / 2, y_bp)
    track(cell, y_bp, TRACK / 2, bus[0] + TRACK / 2)
    label(cell, "met2", "pd_b", 0.25, y_bp, 0, y_bp - TRACK / 2, 0.5, y_bp + TRACK / 2)

    # inputs
    for name, bus in (("inn", pair["ga"]), ("inp", pair["gb"])):
        y = centre(bus)[1]
        via_pad(cell, bus[0] + TRACK / 2, y)
        track(cell, y, TRACK / 2, bus[0] + TRACK / 2)
        label(cell, "met2", name, 0.25, y, 0, y - TRACK / 2, 0.5, y + TRACK / 2)

    return cell


OTA_WIRE = 0.3

# res_high_po string of the pmos cascode bias
OTA_RES_UNITS = 12
OTA_RES_LENGTH = 16.26
OTA_RES_WIDTH = 1.0


def ota_wire(cell, metal, x1, y1, x2, y2, width=OTA_WIRE):
    """a straight wire between two points on one metal, square ends"""
    half = width / 2
    box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def ota_via(cell, x, y, height=0.32):
    """via1 centred at (x, y) with met1 and met2 landings"""
    half = height / 2
    via(cell, "via1", x - 0.16, y - half, x + 0.16, y + half)


def ota_resistor_string(cell, x, y, units, length, width):
    """
    res_high_po units lying along x, stacked upwards from the lower-left poly corner (x, y)
    and joined end to end on li and met1; returns the met1 boxes of the two free ends
    """
    head = 2.08
    # poly spacing of the kit's generator, keeps the npc of neighbours apart
    pitch = width + 0.48
    total = length + 2 * head
    ends = []
    for i in range(units):
        y1 = y + i * pitch
        y2 = y1 + width
        box(cell, "poly", x, y1, x + total, y2)
        box(cell, "polyres", x + head, y1, x + head + length, y2)
        box(cell, "npc", x - 0.095, y1 - 0.095, x + total + 0.095, y2 + 0.095)
        middle = (y1 + y2) / 2
        for x1 in (x + 0.08, x + head + length):
            for offset in (-0.395, 0.205):
                box(cell, "licon", x1, middle + offset, x1 + 2.0, middle + offset + 0.19)
        for x1 in (x, x + head + length - 0.08):
            box(cell, "li", x1, y1, x1 + head + 0.08, y2)
            cuts(cell, "mcon", x1 + 0.1, y1 + 0.08, x1 + head - 0.02, y2 - 0.08)
            box(cell, "met1", x1 + 0.025, y1 + 0.05, x1 + head + 0.055, y2 - 0.05)
            ends.append((x1 + 0.025, y1 + 0.05, x1 + head + 0.055, y2 - 0.05))

    # bridges, alternately at the far and the near end
    for i in range(units - 1):
        y1 = y + i * pitch
        near = i % 2 == 1
        x1 = x if near else x + head + length - 0.08
        box(cell, "li", x1, y1, x1 + head + 0.08, y1 + pitch + width)
        box(cell, "met1", x1 + 0.025, y1 + 0.05, x1 + head + 0.055, y1 + pitch + width - 0.05)

    top = y + (units - 1) * pitch + width
    box(cell, "psdm", x - 0.11, y - 0.11, x + total + 0.11, top + 0.11)
    box(cell, "rpm", x - 0.2, y - 0.2, x + total + 0.2, top + 0.2)
    last = ends[-2] if (units - 1) % 2 == 1 else ends[-1]
    return ends[0], last


def draw_ota_fc(layout):
    cell = layout.create_cell("ota_fc")
    n, p, nlvt = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
    width = 99.4
    rail_low = 0.4
    vdd_y1, vdd_y2 = 34.2, 35.0
    rail_high = 34.6

    # bottom row: power-down switches, ib mirror, sinks
    y_low = 1.6
    off_n = mos_row(cell, n, 2.0, y_low, 1, 0.15, ["pd", "pd"], ["casc_n", "vss", "ib"], dummies=0,
                    tie={"vss": rail_low})
    bias_strips = ["ib", "vss"] + ["tail", "vss"] * 6 + ["bias_p", "vss"]
    bias_n = mos_row(cell, n, 4.5, y_low, 4, 1, ["ib"] * 15, bias_strips, tie={"vss": rail_low},
                     dummy_tie=rail_low)
    sinks = mos_row(cell, n, 32.0, y_low, 3, 3, ["mirror"] * 4,
                    ["sink_mirror", "vss", "sink_out", "vss", "sink_mirror"], tie={"vss": rail_low},
                    dummy_tie=rail_low)

    # input pair, ABBA twice, in its guard ring
    pair = mos_pair(cell, nlvt, 4.0, 8.5, 10, 1, 2, "ABBA")
    ring = guard_ring(cell, *[pair["box"][0] - 0.4, pair["box"][1] - 0.4,
                              pair["box"][2] + 0.4, pair["box"][3] + 0.4])
    for pad in pair["dummy"]:
        box(cell, "met1", pad[0], pad[1], pad[2], ring[1][1] + 0.1)
    box(cell, "met1", 3.5, rail_low, 3.8, ring[0][3])

    # nmos cascodes and the casc_n diode, drains in the middle
    y_casc_n = 6.6
    casc_n_mirror = mos_row(cell, n, 36.065, y_casc_n, 4, 0.5, ["casc_n"] * 2,
                            ["sink_mirror", "mirror", "sink_mirror"], dummies=0)
    casc_n_out = mos_row(cell, n, 42.41, y_casc_n, 4, 0.5, ["casc_n"] * 2,
                         ["sink_out", "out", "sink_out"], dummies=0)
    y_diode = 9.6
    diode_nc = mos_row(cell, n, 45.0, y_diode, 1, 9, ["casc_n"], ["casc_n", "vss"], dummies=0,
                       tie={"vss": rail_low})

    # pmos cascodes, each in its own well tied to its source
    y_casc_p = 12.0
    casc_p_mirror = mos(cell, p, 36.065, y_casc_p, 16, 0.5, 2, dummies=0, body="top", source_ends=False)
    casc_p_out = mos(cell, p, 42.41, y_casc_p, 16, 0.5, 2, dummies=0, body="top", source_ends=False)

    # pmos current sources, ABBA BAAB, and their bias devices
    y_top = 23.2
    source_strips = ["vdd"]
    for unit in "ABBABAAB":
        source_strips += ["fold_mirror" if unit == "A" else "fold_out", "vdd"]
    bottom = {"bias_p": "bottom"}
    sources = mos_row(cell, p, 6.0, y_top, 10, 2, ["bias_p"] * 16, source_strips, side=bottom,
                      tie={"vdd": rail_high}, dummy_tie=rail_high)
    bias_p_sources = mos_row(cell, p, 50.0, y_top, 3, 2, ["bias_p"] * 2, ["casc_n", "vdd", "casc_p"],
                             side=bottom, dummies=0, tie={"vdd": rail_high})
    diode_p = mos_row(cell, p, 56.5, y_top, 10.1, 2, ["bias_p"] * 2, ["vdd", "bias_p", "vdd"],
                      side=bottom, dummies=0, tie={"vdd": rail_high})
    off_p = mos_row(cell, p, 62.5, y_top, 2, 0.15, ["pd_b"], ["bias_p", "vdd"], side={"pd_b": "bottom"},
                    dummies=0, tie={"vdd": rail_high})
    box(cell, "nwell", 5.8, y_top - 0.2, 63.9, vdd_y2)

    # bias resistor string and load capacitor
    resistor_x = 56.2
    res_first, res_last = ota_resistor_string(cell, resistor_x, 2.5, OTA_RES_UNITS, OTA_RES_LENGTH,
                                              OTA_RES_WIDTH)
    cap_x, cap_y = 79.0, 2.3
    cap_top, cap_bottom = mim_square(cell, cap_x, cap_y, 20.0)

    # ib, pd and casc_n at the power-down switches
    ib_bar = off_n["strip"]["ib"]
    box(cell, "met2", 0, ib_bar[1], bias_n["strip"]["ib"][2], ib_bar[3])
    label(cell, "met2", "ib", 0.2, (ib_bar[1] + ib_bar[3]) / 2, 0, ib_bar[1], 0.4, ib_bar[3])
    pd_pad = off_n["gate"]["pd"]
    pd_y = (pd_pad[1] + pd_pad[3]) / 2
    ota_via(cell, pd_pad[0] + 0.16, pd_y, pd_pad[3] - pd_pad[1])
    box(cell, "met2", 0, pd_pad[1], pd_pad[0] + 0.32, pd_pad[3])
    label(cell, "met2", "pd", 0.2, pd_y, 0, pd_pad[1], 0.4, pd_pad[3])
    run_y = 1.05
    casc_n_bar = off_n["strip"]["casc_n"]
    box(cell, "met2", casc_n_bar[0], run_y - 0.15, casc_n_bar[2], casc_n_bar[3])
    ota_wire(cell, "met2", casc_n_bar[0] + 0.15, run_y, 53.8, run_y)

    # ib diode, tail up to the pair, bias_p out past the ring
    ib_strip = bias_n["strip"]["ib"]
    ib_pad = bias_n["gate"]["ib"]
    box(cell, "met1", ib_strip[0], y_low + 4, ib_pad[0] + 0.3, ib_pad[3])
    tail_y1 = (bias_n["strip"]["tail"][1] + bias_n["strip"]["tail"][3]) / 2
    tail_y2 = (pair["s"][1] + pair["s"][3]) / 2
    for x in (10.5, 15.5, 20.5):
        ota_wire(cell, "met2", x, tail_y1, x, tail_y2)
    bias_bar = bias_n["strip"]["bias_p"]
    bias_y = (bias_bar[1] + bias_bar[3]) / 2
    channel_x = 30.5
    box(cell, "met2", bias_bar[0], bias_bar[1], channel_x + 0.16, bias_bar[3])
    ota_via(cell, channel_x, bias_y)
    ota_wire(cell, "met1", channel_x, bias_y, channel_x, 21.2)
    ota_via(cell, channel_x, 21.2)
    line = sources["gate"]["bias_p"]
    line_y = (line[1] + line[3]) / 2
    ota_wire(cell, "met2", channel_x, 21.2, channel_x, line_y)
    ota_via(cell, channel_x, line_y, line[3] - line[1])

    # pair gates to the left edge
    for name, pad in (("inp", pair["ga"]), ("inn", pair["gb"])):
        y = (pad[1] + pad[3]) / 2
        ota_via(cell, pad[0] + 0.16, y, pad[3] - pad[1])
        box(cell, "met2", 0, pad[1], pad[0] + 0.32, pad[3])
        label(cell, "met2", name, 0.2, y, 0, pad[1], 0.4, pad[3])

    # fold nodes: pair drains, current sources, pmos cascode sources and wells
    fm_y = (sources["strip"]["fold_mirror"][1] + sources["strip"]["fold_mirror"][3]) / 2
    fo_y = (sources["strip"]["fold_out"][1] + sources["strip"]["fold_out"][3]) / 2
    da = pair["da"]
    ota_wire(cell, "met2", da[2] - 0.13, (da[1] + da[3]) / 2, da[2] - 0.13, fm_y)
    db = pair["db"]
    jog_y = 21.75
    ota_wire(cell, "met2", 17.0, (db[1] + db[3]) / 2, 17.0, jog_y)
    ota_via(cell, 17.0, jog_y)
    out_x = (casc_p_out["s"][0] + casc_p_out["s"][2]) / 2
    mirror_x = (casc_p_mirror["s"][0] + casc_p_mirror["s"][2]) / 2
    ota_wire(cell, "met1", 17.0, jog_y, out_x, jog_y)
    ota_via(cell, out_x, jog_y)
    for device, x, y in ((casc_p_mirror, mirror_x, fm_y), (casc_p_out, out_x, fo_y)):
        source_y = (device["s"][1] + device["s"][3]) / 2
        ota_wire(cell, "met2", x, source_y, x, y)
        ota_via(cell, x, (device["body"][1] + device["body"][3]) / 2)

    # cascode drains: mirror and out
    for device, lower, x in ((casc_p_mirror, casc_n_mirror["strip"]["mirror"], mirror_x),
                             (casc_p_out, casc_n_out["strip"]["out"], out_x)):
        ota_wire(cell, "met2", x, (device["d"][1] + device["d"][3]) / 2, x, (lower[1] + lower[3]) / 2)
    mirror_bar = casc_n_mirror["strip"]["mirror"]
    mirror_y = (mirror_bar[1] + mirror_bar[3]) / 2
    box(cell, "met2", mirror_bar[0], mirror_bar[1], 38.46, mirror_bar[3])
    ota_via(cell, 38.3, mirror_y)
    sink_pad = sinks["gate"]["mirror"]
    ota_wire(cell, "met1", 38.3, mirror_y, 38.3, (sink_pad[1] + sink_pad[3]) / 2)

    # cascode sources down to the sinks
    for upper, lower in ((casc_n_mirror["strip"]["sink_mirror"], sinks["strip"]["sink_mirror"]),
                         (casc_n_out["strip"]["sink_out"], sinks["strip"]["sink_out"])):
        x = upper[0] + 0.13
        ota_wire(cell, "met2", x, (upper[1] + upper[3]) / 2, x, (lower[1] + lower[3]) / 2)

    # casc_n: cascode gates, diode, source and switch
    diode_pad = diode_nc["gate"]["casc_n"]
    box(cell, "met1", casc_n_mirror["gate"]["casc_n"][0], diode_pad[1], diode_pad[2], diode_pad[3])
    diode_strip = diode_nc["strip"]["casc_n"]
    box(cell, "met1", diode_strip[0], y_diode + 0.9, diode_pad[0] + 0.3, diode_pad[3])
    diode_y = (diode_pad[1] + diode_pad[3]) / 2
    ota_wire(cell, "met2", 53.8, run_y, 53.8, diode_y)
    ota_via(cell, 53.8, diode_y, diode_pad[3] - diode_pad[1])
    source_bar = bias_p_sources["strip"]["casc_n"]
    box(cell, "met2", 49.24, source_bar[1], source_bar[2], source_bar[3])
    ota_wire(cell, "met2", 49.4, (source_bar[1] + source_bar[3]) / 2, 49.4, 19.9)
    ota_via(cell, 49.4, 19.9)
    ota_wire(cell, "met1", 49.4, 19.9, 49.4, diode_y)

    # casc_p: cascode gates, resistor head and its source
    gate = casc_p_mirror["g"]
    gate_y = (gate[1] + gate[3]) / 2
    box(cell, "met1", gate[0], gate[1], 57.0, gate[3])
    box(cell, "met1", res_last[0], res_last[1], 57.0, gate[3])
    source_bar = bias_p_sources["strip"]["casc_p"]
    box(cell, "met2", source_bar[0], source_bar[1], 55.66, source_bar[3])
    ota_wire(cell, "met2", 55.5, (source_bar[1] + source_bar[3]) / 2, 55.5, gate_y)
    ota_via(cell, 55.5, gate_y, gate[3] - gate[1])
    box(cell, "met1", res_first[0], 0.4, res_first[0] + 0.8, res_first[3])

    # bias_p gate line, diode and power-down switch
    box(cell, "met1", line[0], line[1], diode_p["gate"]["bias_p"][2], line[3])
    diode_strip = diode_p["strip"]["bias_p"]
    diode_x = (diode_strip[0] + diode_strip[2]) / 2
    box(cell, "met1", diode_x - 0.13, line[1], diode_x + 0.13, y_top + 0.1)
    switch_bar = off_p["strip"]["bias_p"]
    box(cell, "met2", diode_x - 0.16, switch_bar[1], switch_bar[2], switch_bar[3])
    ota_via(cell, diode_x, (switch_bar[1] + switch_bar[3]) / 2)
    pd_b_pad = off_p["gate"]["pd_b"]
    pd_b_y = (pd_b_pad[1] + pd_b_pad[3]) / 2
    box(cell, "met1", pd_b_pad[0], pd_b_pad[1], 64.26, pd_b_pad[3])
    ota_via(cell, 64.1, pd_b_y, pd_b_pad[3] - pd_b_pad[1])
    ota_wire(cell, "met2", 64.1, pd_b_y, 64.1, vdd_y2 - 0.15)
    label(cell, "met2", "pd_b", 64.1, vdd_y2 - 0.2, 63.95, vdd_y2 - 0.4, 64.25, vdd_y2)

    # out: cascode drains to the capacitor's bottom plate and the right edge
    out_bar = casc_p_out["d"]
    out_y = (out_bar[1] + out_bar[3]) / 2
    ota_wire(cell, "met2", out_bar[2] - 0.3, out_y, 77.45, out_y)
    box(cell, "met3", 77.2, out_y - 0.5, cap_bottom[0] + 0.1, out_y + 0.5)
    via(cell, "via2", 77.3, out_y - 0.45, 78.35, out_y + 0.45)
    pin_y = 23.4
    ota_wire(cell, "met2", 77.45, out_y, 77.45, pin_y)
    ota_wire(cell, "met2", 77.45, pin_y, width - 0.15, pin_y)
    label(cell, "met2", "out", width - 0.2, pin_y, width - 0.4, pin_y - 0.15, width, pin_y + 0.15)

    # capacitor top plate down to the vss rail
    box(cell, "met4", 87.5, 0.1, 90.5, cap_top[1] + 0.1)
    for kind in ("via1", "via2", "via3"):
        via(cell, kind, 87.5, 0.1, 90.5, 0.7)

    # supply rails
    box(cell, "met1", 0, 0, width, 0.8)
    tap(cell, "p", 0.2, 0.195, width - 0.2, 0.605)
    box(cell, "met1", 0, vdd_y1, width, vdd_y2)
    tap(cell, "n", 6.0, rail_high - 0.205, 63.7, rail_high + 0.205)
    label(cell, "met1", "vss", 1.0, 0.4, 0, 0, width, 0.8)
    label(cell, "met1", "vdd", 1.0, rail_high, 0, vdd_y1, width, vdd_y2)

    return cell


# res_high_po heads (um)
RES_HEAD = 2.0          # licon slot length, butting the marker
RES_HEAD_POLY = 2.08    # poly past the marker
RES_SLOT = 0.19
RES_SLOT_PITCH = 0.71
RES_SPACE = 0.48    # poly to poly between resistor bodies

# cap_mim_m3_1 margins (um)
MIM_PLATE = 0.2         # met3 bottom plate past the capm
MIM_TOP_INSET = 0.195   # met4 inside the capm
MIM_VIA3_INSET = 0.3

# unit sizes, each from a tt operating point of the kit's model at 25 C
RPZ_W, RPZ_L = 0.36, 42.30    # r/12 of rpz, 40.69 k
R1X_W, R1X_L = 2.0, 5.89      # r/12 of r11, 1.133 k
R2X_W, R2X_L = 2.0, 3.47      # r/12 of r21, 749.6 ohm
CPZ_SIDE = 15.655             # 0.5005 pF, a quarter of cpz and of cf
C1_SIDE = 15.015              # 0.4608 pF, half of c1
C2X_SIDE = 9.19               # 0.1750 pF, c21 / 20 and c22 / 9

# loop probe, sky130_fd_pr__res_generic_m1 (um)
PROBE_W = 1.0
PROBE_L = 2.0

# trim switch gates and hold lines, at the same height in every string cell
STRING_GATES = ["t0", "t0_b", "t1", "t1_b", "hold", "vbl"]
STRING_CHANNEL_Y = 15.6


def res_high_po(cell, x, y, w, l):
    """vertical p+ poly resistor, poly body from (x, y) to (x + w, y + l); returns met1 heads"""
    box(cell, "poly", x, y - RES_HEAD_POLY, x + w, y + l + RES_HEAD_POLY)
    box(cell, "polyres", x, y, x + w, y + l)
    slots = max(1, int((w - 0.35) / RES_SLOT_PITCH + 1e-6) + 1)
    first = x + w / 2 - (slots - 1) * RES_SLOT_PITCH / 2
    for i in range(slots):
        cx = snap(first + i * RES_SLOT_PITCH)
        box(cell, "licon", cx - RES_SLOT / 2, y - RES_HEAD, cx + RES_SLOT / 2, y)
        box(cell, "licon", cx - RES_SLOT / 2, y + l, cx + RES_SLOT / 2, y + l + RES_HEAD)
    heads = []
    for y1, y2 in ((y - RES_HEAD, y), (y + l, y + l + RES_HEAD)):
        box(cell, "li", x, y1 - 0.08, x + w, y2 + 0.08)
        cuts(cell, "mcon", x + 0.09, y1 + 0.01, x + w - 0.09, y2 - 0.01)
        heads.append((x + 0.05, y1 - 0.05, x + w - 0.05, y2 + 0.055) if y1 < y else
                     (x + 0.05, y1 - 0.055, x + w - 0.05, y2 + 0.05))
        box(cell, "met1", *heads[-1])

    # implants and the resistor mask, rpm no narrower than 1.27
    end = RES_HEAD_POLY
    box(cell, "npc", x - 0.095, y - end - 0.095, x + w + 0.095, y + l + end + 0.095)
    box(cell, "psdm", x - 0.11, y - end - 0.11, x + w + 0.11, y + l + end + 0.11)
    grow = max(0.2, snap((1.27 - w) / 2 + 0.0024))
    box(cell, "rpm", x - grow, y - RES_HEAD_POLY - 0.2, x + w + grow, y + l + RES_HEAD_POLY + 0.2)
    return {"bottom": heads[0], "top": heads[1],
            "poly": (x, y - RES_HEAD_POLY, x + w, y + l + RES_HEAD_POLY),
            "box": (x - grow, y - RES_HEAD_POLY - 0.2, x + w + grow, y + l + RES_HEAD_POLY + 0.2)}


def join_implants(cell, left, right):
    """psdm and rpm across the gap between two neighbouring resistors, where their spans meet"""
    a, b = left["box"], right["box"]
    box(cell, "rpm", a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
    a, b = left["poly"], right["poly"]
    box(cell, "psdm", a[2] + 0.11, max(a[1], b[1]) - 0.11, b[0] - 0.11, min(a[3], b[3]) + 0.11)


def cap_mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its capm at (x, y), w wide and l tall; returns the plates"""
    box(cell, "capm", x, y, x + w, y + l)
    bottom = (x - MIM_PLATE, y - MIM_PLATE, x + w + MIM_PLATE, y + l + MIM_PLATE)
    top = (x + MIM_TOP_INSET, y + MIM_TOP_INSET, x + w - MIM_TOP_INSET, y + l - MIM_TOP_INSET)
    box(cell, "met3", *bottom)
    box(cell, "met4", *top)
    inset = MIM_VIA3_INSET
    cuts(cell, "via3", x + inset, y + inset, x + w - inset, y + l - inset)
    return {"bottom": bottom, "top": top}


def res_m1(cell, x, y, w, l, end=0.5):
    """horizontal met1 resistor, body from (x, y) to (x + l, y + w); returns its two met1 ends"""
    box(cell, "met1", x - end, y, x + l + end, y + w)
    box(cell, "met1res", x, y, x + l, y + w)
    return {"left": (x - end, y, x, y + w), "right": (x + l, y, x + l + end, y + w)}


# wires

def passive_h(cell, layer, x1, x2, y, width=0.4):
    box(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def passive_v(cell, layer, x, y1, y2, width=0.4):
    box(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def passive_via(cell, x, y):
    via(cell, "via1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def passive_stack(cell, x1, y1, x2, y2):
    """met4 down to met2 in one box"""
    via(cell, "via3", x1, y1, x2, y2)
    via(cell, "via2", x1, y1, x2, y2)


def passive_pin(cell, name, x1, y1, x2, y2):
    box(cell, "met2", x1, y1, x2, y2)
    label(cell, "met2", name, snap((x1 + x2) / 2), snap((y1 + y2) / 2), x1, y1, x2, y2)


def passive_top_pin(cell, name, x, top):
    """met1 riser at x ending in a met2 pin on the top edge"""
    passive_via(cell, x, top - 0.5)
    passive_pin(cell, name, x - 0.3, top - 0.665, x + 0.3, top)


def passive_pins(cell):
    """met2 pin boxes of a cell by name"""
    layout = cell.layout()
    boxes = [s.dbox for s in cell.shapes(layout.layer(69, 16)).each() if s.is_box()]
    pins = {}
    for text in cell.shapes(layout.layer(69, 5)).each():
        point = db.DPoint(text.dtext.x, text.dtext.y)
        for item in boxes:
            if item.contains(point):
                pins[text.text_string] = item
    return pins


# routing channel, one met2 track a net, met1 drops onto it

def passive_channel(y0, nets, pitch=0.8):
    return {"y": {net: y0 + i * pitch for i, net in enumerate(nets)}, "span": {}, "drops": []}


def passive_drop(cell, chan, net, x, y, width=0.33):
    """met1 from (x, y) to the net's track, with a via onto it"""
    track = chan["y"][net]
    passive_v(cell, "met1", x, y, track, width)
    passive_via(cell, x, track)
    low, high = chan["span"].get(net, (x, x))
    chan["span"][net] = (min(low, x), max(high, x))
    chan["drops"].append((x, min(y, track) - 0.165, max(y, track) + 0.165, net, width))


def passive_channel_top(chan):
    return max(chan["y"].values()) + 0.2


def passive_rise(cell, x, y1, y2, width=0.33):
    passive_v(cell, "met1", x, y1, y2, width)


def passive_close(cell, chan, left=None, right=None, pins=()):
    """draws the tracks; nets in pins run to both cell edges and are labelled at the left one"""
    for net in pins:
        low, high = chan["span"].get(net, (left, right))
        chan["span"][net] = (left, right)
    for net, (low, high) in chan["span"].items():
        if net in pins:
            passive_h(cell, "met2", low, high, chan["y"][net])
            y = chan["y"][net]
            label(cell, "met2", net, low + 0.2, y, low, y - 0.2, low + 0.4, y + 0.2)
        else:
            passive_h(cell, "met2", low - 0.165, high + 0.165, chan["y"][net])
    drops = chan["drops"]
    for i, a in enumerate(drops):
        for b in drops[i + 1:]:
            if a[3] != b[3] and abs(a[0] - b[0]) < (a[4] + b[4]) / 2 + 0.14 and \
                    a[1] < b[2] + 0.14 and b[1] < a[2] + 0.14:
                raise ValueError("drops of %s and %s collide near x = %.3f" % (a[3], b[3], a[0]))


# resistor rows

def string_band(cell, x, y, w, l, order, space=RES_SPACE):
    """units side by side with their bodies starting at y; D marks a dummy"""
    units = []
    for i, char in enumerate(order):
        ux = snap(x + i * (w + space))
        heads = res_high_po(cell, ux, y, w, l)
        units.append({"char": char, "x": ux, "cx": snap(ux + w / 2), "top": heads["top"],
                      "bottom": heads["bottom"], "box": heads["box"], "poly": heads["poly"]})
        if char == "D":
            box(cell, "met1", ux + 0.05, heads["bottom"][1], ux + w - 0.05, heads["top"][3])
        if i:
            join_implants(cell, units[-2], units[-1])
    return units


def string_series(cell, units, char, entry, rails):
    """
    Joins the units marked char in series from left to right, turning alternately at the
    top and the bottom on met2 over the heads (rails gives the track y of each side).
    Returns the nodes, node k after k units, as (unit, side).
    """
    members = [u for u in units if u["char"] == char]
    side = entry
    nodes = [(members[0], side)]
    for k, unit in enumerate(members):
        side = "bottom" if side == "top" else "top"
        nodes.append((unit, side))
        if k + 1 < len(members):
            after = members[k + 1]
            y = rails[side]
            passive_via(cell, unit["cx"], y)
            passive_via(cell, after["cx"], y)
            passive_h(cell, "met2", unit["cx"], after["cx"], y)
    return nodes


def string_tap(cell, chan, node, net):
    unit, side = node
    assert side == "bottom"
    width = min(0.33, unit["bottom"][2] - unit["bottom"][0])
    passive_drop(cell, chan, net, unit["cx"], unit["bottom"][1] + 0.2, width)


# switches on the rail

def trim_switch_variant(layout, w, wp=None):
    name = "trim_switch_w%g" % w + ("" if wp is None else "_p%g" % wp)
    if layout.has_cell(name):
        return layout.cell(name)
    sub = draw_trim_switch(layout, w, wp)
    sub.name = name
    return sub


def string_switches(cell, chan, x, items, gap=0.8):
    """
    Trim switches ("trim", w, outer, inner, on, on_b) and hold nfets ("hold", drain) from
    left to right on the rail, starting at x, each terminal dropped into the channel.
    w may be a pair (nfet width, pfet width) where the pfet is not twice the nfet.
    Returns the x where the row ends.
    """
    layout = cell.layout()
    for item in items:
        if item[0] == "trim":
            _, w, outer, inner, on, on_b = item
            sizes = w if isinstance(w, tuple) else (w, None)
            sub = trim_switch_variant(layout, *sizes)
            frame = sub.dbbox()
            origin = snap(x + 0.9 - frame.left)
            cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(origin, 0))))
            pins = {k: v.moved(db.DVector(origin, 0)) for k, v in passive_pins(sub).items()}
            right = origin + frame.right
            edge = pins["outer"]
            xo = snap(edge.left - 0.6)
            yo = snap(edge.center().y)
            passive_h(cell, "met2", xo, edge.left, yo, 0.33)
            passive_via(cell, xo, yo)
            passive_drop(cell, chan, outer, xo, yo)
            for k, (name, net) in enumerate((("inner", inner), ("on", on), ("on_b", on_b))):
                edge = pins[name]
                xv = snap(right + 0.5 + 0.7 * k)
                yv = snap(edge.center().y)
                passive_h(cell, "met2", edge.right, xv, yv, 0.33)
                passive_via(cell, xv, yv)
                passive_drop(cell, chan, net, xv, yv)
            x = right + 0.5 + 1.4 + gap
        else:
            _, drain = item
            hx = snap(x + 0.8)
            device = mos(cell, "nfet_01v8", hx, 1.2, 1, 0.15, 1, body="bottom")
            source, bar, gate = device["s"], device["d"], device["g"]
            xs = snap(hx - 0.6)
            ys = snap((source[1] + source[3]) / 2)
            passive_h(cell, "met2", xs, source[2], ys, source[3] - source[1])
            passive_via(cell, xs, ys)
            passive_drop(cell, chan, "vbl", xs, ys)
            xd = snap(device["box"][2] + 0.5)
            yd = snap((bar[1] + bar[3]) / 2)
            passive_h(cell, "met2", bar[0], xd, yd, bar[3] - bar[1])
            passive_via(cell, xd, yd)
            passive_drop(cell, chan, drain, xd, yd)
            gx, gy = snap((gate[0] + gate[2]) / 2), snap((gate[1] + gate[3]) / 2)
            passive_drop(cell, chan, "hold", gx, gy)
            x = xd + 0.165 + gap
    return x


def passive_rail(cell, x1, x2, taps=True):
    """vss on met1 along the bottom edge"""
    box(cell, "met1", x1, 0, x2, 0.66)
    if taps:
        tap(cell, "p", x1 + 0.125, 0.125, x2 - 0.125, 0.535)
    label(cell, "met1", "vss", x1 + 0.3, 0.33, x1, 0, x2, 0.66)


def cap_block(layout, name, side, grid, plates, ring=5.0, gap=2.0):
    """
    One MIM array: unit squares of the given side in rows (grid, bottom row first) inside a
    ring of dummies, pins on the bottom edge. plates maps a letter to (top net, bottom net,
    side of its top-plate line); D is a dummy. Every unit has a met3 tab along its bottom
    edge. Bottom plates drop from the tab on met2 onto met1 lines in the gap below the row,
    which run left to met2 spines. Top plates reach met4 lines in the column gaps; the first
    top net runs down to a bus under the array, the second up to a bus above it.
    """
    cell = layout.create_cell(name)
    columns, rows = len(grid[0]), len(grid)
    bottoms, tops = [], []
    for row in grid:
        for char in row:
            if char in plates:
                top, bottom, _ = plates[char]
                if bottom not in bottoms:
                    bottoms.append(bottom)
                if top not in tops:
                    tops.append(top)
            elif char == "D" and "vss" not in bottoms:
                bottoms.append("vss")
    spines = {net: 0.8 + 1.0 * k for k, net in enumerate(bottoms)}
    widths = [ring] + [side] * columns + [ring]
    heights = [ring] + [side] * rows + [ring]
    xs, ys = [snap(0.8 + 1.0 * len(bottoms) + 1.2)], [4.0]
    for w in widths[:-1]:
        xs.append(snap(xs[-1] + w + gap))
    for h in heights[:-1]:
        ys.append(snap(ys[-1] + h + gap))
    right = xs[-1] + widths[-1] + 0.2
    top_edge = ys[-1] + heights[-1] + 0.2

    # units, dummies with their plates tied on the tab
    lines, stubs = {}, {}
    for j, y in enumerate(ys):
        for i, x in enumerate(xs):
            w, h = widths[i], heights[j]
            cap_mim(cell, x, y, w, h)
            box(cell, "met3", x - MIM_PLATE, y - 0.5, x + w + MIM_PLATE, y)
            inner = 0 < i <= columns and 0 < j <= rows
            char = grid[j - 1][i - 1] if inner else "R"
            if char in ("R", "D"):
                cuts(cell, "via3", x + 0.4, y - 0.35, snap(x + 0.45 * w), y - 0.15)
                box(cell, "met4", x + MIM_TOP_INSET, y - 0.45, x + w - MIM_TOP_INSET,
                    y + MIM_TOP_INSET + 0.1)
            if char == "R":
                continue
            top, bottom, where = plates[char] if char != "D" else (None, "vss", None)
            dx = snap(x + 0.7 * w)
            cuts(cell, "via2", dx - 0.5, y - 0.35, dx + 0.5, y - 0.15)
            box(cell, "met2", dx - 0.6, y - 0.435, dx + 0.6, y - 0.065)
            line_y = snap(y - 0.9 - 0.8 * bottoms.index(bottom))
            passive_v(cell, "met2", dx, y - 0.3, line_y, 0.6)
            passive_via(cell, dx, line_y)
            key = (line_y, bottom)
            lines[key] = max(lines.get(key, dx), dx)
            if top is None:
                continue
            cy = snap(y + h / 2)
            if where == "left":
                lx = snap(x - 0.5)
                box(cell, "met4", lx - 0.25, cy - 0.5, x + 0.6, cy + 0.5)
            else:
                lx = snap(x + w + 0.5)
                box(cell, "met4", x + w - 0.6, cy - 0.5, lx + 0.25, cy + 0.5)
            stubs.setdefault((lx, top), []).append(cy)

    # ring plates joined on met3 all round
    for i in range(len(xs) - 1):
        for j in (0, len(ys) - 1):
            box(cell, "met3", xs[i] + widths[i], ys[j], xs[i + 1], ys[j] + heights[j])
    for j in range(len(ys) - 1):
        for i in (0, len(xs) - 1):
            box(cell, "met3", xs[i], ys[j] + heights[j], xs[i] + widths[i], ys[j + 1])

    # bottom-plate lines and spines
    reach = {}
    for (y, net), end in lines.items():
        passive_h(cell, "met1", spines[net], end, y)
        passive_via(cell, spines[net], y)
        reach[net] = max(reach.get(net, 0), y)
    for net, x in spines.items():
        passive_v(cell, "met2", x, 0, reach[net] + 0.165, 0.5)
        if net == "vss":
            passive_via(cell, x, 0.33)
        else:
            passive_pin(cell, net, x - 0.25, 0, x + 0.25, 0.6)

    # top-plate lines and buses, the second bus comes down on the right
    bus_low = (1.6, 2.2)
    bus_high = (top_edge + 0.8, top_edge + 1.4)
    for k, net in enumerate(tops):
        columns_x = sorted(x for x, n in stubs if n == net)
        for x in columns_x:
            ys_net = stubs[(x, net)]
            if k == 0:
                passive_v(cell, "met4", x, bus_low[0], max(ys_net) + 0.5, 0.5)
            else:
                passive_v(cell, "met4", x, min(ys_net) - 0.5, bus_high[1], 0.5)
        if k == 0:
            box(cell, "met4", columns_x[0] - 0.25, bus_low[0], columns_x[-1] + 0.25, bus_low[1])
            sx = snap((columns_x[0] + columns_x[-1]) / 2)
        else:
            sx = snap(right + 1.0)
            box(cell, "met4", columns_x[0] - 0.25, bus_high[0], sx + 0.3, bus_high[1])
            passive_v(cell, "met4", sx, bus_low[0], bus_high[1], 0.6)
            right = sx + 0.5
        passive_stack(cell, sx - 0.5, bus_low[0], sx + 0.5, bus_low[1])
        passive_v(cell, "met2", sx, 0, bus_low[1], 0.6)
        passive_pin(cell, net, sx - 0.3, 0, sx + 0.3, 0.6)

    # ring to vss from its corner
    dx = snap(xs[0] + 0.7 * ring)
    cuts(cell, "via2", dx - 0.5, ys[0] - 0.35, dx + 0.5, ys[0] - 0.15)
    box(cell, "met2", dx - 0.6, ys[0] - 0.435, dx + 0.6, ys[0] - 0.065)
    passive_v(cell, "met2", dx, 0, ys[0] - 0.3, 0.6)
    passive_via(cell, dx, 0.33)
    passive_rail(cell, 0, right)
    return cell


def draw_pz_strings(layout, band_x=24.5):
    cell = layout.create_cell("pz_strings")
    nets = ["vss", "ins", "rpz_a", "rpz_b", "rf_b", "rf_a", "vg", "pz"]
    chan = passive_channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = string_switches(cell, chan, 1.5, [
        ("trim", 2, "ins", "rpz_a", "t1_b", "t1"),
        ("trim", 2, "rpz_a", "rpz_b", "t0_b", "t0"),
        ("trim", 20, "rf_b", "rf_a", "t0_b", "t0"),
        ("trim", 20, "rf_a", "vg", "t1_b", "t1"),
        ("hold", "vg"),
        ("hold", "pz")])
    passive_drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(passive_channel_top(chan) + 0.6 + 2.28)

    # rs, then rpz as 15 units of r/12 in a meander (t1 4, t0 2, base 9) between dummies, then rf
    rs = res_high_po(cell, band_x, yb, 1, 9.0)
    units = string_band(cell, band_x + 1.48, yb, RPZ_W, RPZ_L, "D" + "A" * 15 + "D")
    nodes = string_series(cell, units, "A", "bottom", {"bottom": yb - 1.0, "top": yb + RPZ_L + 1.0})
    fx = snap(units[-1]["x"] + RPZ_W + RES_SPACE)
    seg1 = res_high_po(cell, fx, yb, 1, 32.85)
    seg2 = res_high_po(cell, fx + 1.48, yb, 1, 6.39)
    seg3 = res_high_po(cell, fx + 3.78, yb, 1, 13.95)
    join_implants(cell, rs, units[0])
    join_implants(cell, units[-1], seg1)
    join_implants(cell, seg1, seg2)

    # resistor ends into the channel
    passive_drop(cell, chan, "ins", band_x + 0.5, rs["bottom"][1] + 0.2)
    for k, net in ((0, "ins"), (4, "rpz_a"), (6, "rpz_b")):
        string_tap(cell, chan, nodes[k], net)
    for unit in units:
        if unit["char"] == "D":
            passive_drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2, 0.26)
    passive_drop(cell, chan, "rf_b", fx + 0.5, seg1["bottom"][1] + 0.2)
    passive_drop(cell, chan, "rf_b", fx + 1.98, seg2["bottom"][1] + 0.2)
    passive_drop(cell, chan, "rf_a", fx + 4.28, seg3["bottom"][1] + 0.2)
    riser = snap(fx + 3.13)
    box(cell, "met1", seg2["top"][2], seg2["top"][1], riser + 0.165, seg2["top"][3])
    passive_drop(cell, chan, "rf_a", riser, seg2["top"][3] - 0.2)

    # upper tracks: vg across the tops, pz over to its riser, probe below the top edge
    upper = snap(yb + RPZ_L + 2.28 + 0.6)
    top = snap(upper + 3.6)
    xv, xp = snap(fx + 5.78), snap(fx + 6.58)
    last = nodes[15][0]
    passive_rise(cell, last["cx"], last["top"][1] + 0.2, top - 0.5, 0.26)
    passive_via(cell, last["cx"], upper)
    passive_rise(cell, fx + 4.28, seg3["top"][1] + 0.2, upper)
    passive_via(cell, fx + 4.28, upper)
    passive_drop(cell, chan, "vg", xv, upper)
    passive_via(cell, xv, upper)
    passive_h(cell, "met2", last["cx"] - 0.165, xv + 0.165, upper)
    passive_rise(cell, fx + 0.5, seg1["top"][1] + 0.2, top - 0.5)
    passive_via(cell, fx + 0.5, upper + 0.8)
    passive_drop(cell, chan, "pz", xp, upper + 0.8)
    passive_via(cell, xp, upper + 0.8)
    passive_h(cell, "met2", fx + 0.335, xp + 0.165, upper + 0.8)
    res_m1(cell, fx + 1.1, upper + 1.4, PROBE_W, PROBE_L, end=0.6)
    passive_rise(cell, fx + 3.4, upper + 1.9, top - 0.5)

    # side riser for ins, pins
    xi = snap(band_x - 1.0)
    passive_drop(cell, chan, "ins", xi, top - 0.5)
    passive_rise(cell, band_x + 0.5, rs["top"][1] + 0.2, top - 0.5)
    right = max(end, xp + 1.0)
    passive_close(cell, chan, 0, right, STRING_GATES)
    for name, x in (("ins", xi), ("in", band_x + 0.5), ("vg", last["cx"]), ("pz", fx + 0.5),
                    ("drive", fx + 3.4)):
        passive_top_pin(cell, name, x, top)
    passive_rail(cell, 0, right, taps=False)
    return cell


def draw_lpf_strings(layout, band_x=2.0):
    cell = layout.create_cell("lpf_strings")
    nets = ["vss", "r11_b", "r11_a", "r12_b", "r12_a", "vg", "lp"]
    chan = passive_channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = string_switches(cell, chan, 1.5, [
        ("trim", 20, "r11_b", "r11_a", "t0_b", "t0"),
        ("trim", 20, "r11_a", "vg", "t1_b", "t1"),
        ("trim", 20, "r12_b", "r12_a", "t0_b", "t0"),
        ("trim", 20, "r12_a", "vg", "t1_b", "t1"),
        ("hold", "vg"),
        ("hold", "lp")])
    passive_drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(passive_channel_top(chan) + 0.6 + 2.28)

    # r11 (A) and r12 (B) interdigitated between dummies, both centred on the middle unit
    units = string_band(cell, band_x, yb, R1X_W, R1X_L, "D" + "BAB" * 15 + "D")
    r11 = string_series(cell, units, "A", "top", {"bottom": yb - 1.5, "top": yb + R1X_L + 1.5})
    r12 = string_series(cell, units, "B", "bottom", {"bottom": yb - 0.7, "top": yb + R1X_L + 0.7})
    for k, net in ((9, "r11_b"), (11, "r11_a"), (15, "vg")):
        string_tap(cell, chan, r11[k], net)
    for k, net in ((0, "lp"), (18, "r12_b"), (22, "r12_a"), (30, "vg")):
        string_tap(cell, chan, r12[k], net)
    for unit in units:
        if unit["char"] == "D":
            passive_drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2)

    # pz on top of the first r11 unit, vg and lp up the right side, probe from lp
    upper = snap(yb + R1X_L + 2.28 + 0.6)
    top = snap(upper + 2.4)
    first = r11[0][0]
    passive_rise(cell, first["cx"], first["top"][1] + 0.2, top - 0.5)
    band_end = units[-1]["box"][2]
    xv, xl = snap(band_end + 0.8), snap(band_end + 1.6)
    passive_drop(cell, chan, "vg", xv, top - 0.5)
    passive_drop(cell, chan, "lp", xl, top - 0.5)
    res_m1(cell, xl + 0.6, upper, PROBE_W, PROBE_L, end=0.6)
    passive_rise(cell, xl + 2.9, upper + 0.5, top - 0.5)
    right = max(end, xl + 3.6)
    passive_close(cell, chan, 0, right, STRING_GATES)
    for name, x in (("pz", first["cx"]), ("vg", xv), ("lp", xl), ("drive", xl + 2.9)):
        passive_top_pin(cell, name, x, top)
    passive_rail(cell, 0, right, taps=False)
    return cell


def draw_sk_strings(layout, band_x=9.3):
    cell = layout.create_cell("sk_strings")
    nets = ["vss", "lp", "r21_a", "r21_b", "mid", "r22_a", "r22_b", "sk"]
    chan = passive_channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = string_switches(cell, chan, 1.5, [
        ("trim", (10, 28), "lp", "r21_a", "t1_b", "t1"),
        ("trim", (10, 28), "r21_a", "r21_b", "t0_b", "t0"),
        ("trim", (10, 28), "mid", "r22_a", "t1_b", "t1"),
        ("trim", (10, 28), "r22_a", "r22_b", "t0_b", "t0"),
        ("hold", "mid"),
        ("hold", "sk")])
    passive_drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(passive_channel_top(chan) + 0.6 + 2.28)

    # r21 (A) and r22 (B) in ABBA order between dummies, centroids 1/15 of a pitch apart;
    # each string is counted from its top end
    units = string_band(cell, band_x, yb, R2X_W, R2X_L, "D" + "ABBA" * 7 + "BA" + "D")
    r21 = string_series(cell, units, "A", "top", {"bottom": yb - 1.5, "top": yb + R2X_L + 1.5})
    r22 = string_series(cell, units, "B", "top", {"bottom": yb - 0.7, "top": yb + R2X_L + 0.7})
    for k, net in ((9, "r21_b"), (11, "r21_a"), (15, "lp")):
        string_tap(cell, chan, r21[k], net)
    for k, net in ((9, "r22_b"), (11, "r22_a"), (15, "mid")):
        string_tap(cell, chan, r22[k], net)
    for unit in units:
        if unit["char"] == "D":
            passive_drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2)

    # mid and skin on top of the first units, lp and mid up the left side, sk up the right
    upper = snap(yb + R2X_L + 2.28 + 0.6)
    top = snap(upper + 2.4)
    first_a, first_b = r21[0][0], r22[0][0]
    passive_rise(cell, first_a["cx"], first_a["top"][1] + 0.2, top - 0.5)
    passive_rise(cell, first_b["cx"], first_b["top"][1] + 0.2, top - 0.5)
    xl, xm = snap(band_x - 1.8), snap(band_x - 1.0)
    passive_drop(cell, chan, "lp", xl, top - 0.5)
    passive_drop(cell, chan, "mid", xm, upper)
    passive_via(cell, xm, upper)
    passive_via(cell, first_a["cx"], upper)
    passive_h(cell, "met2", xm, first_a["cx"], upper)
    band_end = units[-1]["box"][2]
    xs = snap(band_end + 0.8)
    passive_drop(cell, chan, "sk", xs, top - 0.5)
    res_m1(cell, xs + 0.6, upper, PROBE_W, PROBE_L, end=0.6)
    passive_rise(cell, xs + 2.9, upper + 0.5, top - 0.5)
    right = max(end, xs + 3.6)
    passive_close(cell, chan, 0, right, STRING_GATES)
    for name, x in (("lp", xl), ("mid", first_a["cx"]), ("skin", first_b["cx"]), ("sk", xs),
                    ("drive", xs + 2.9)):
        passive_top_pin(cell, name, x, top)
    passive_rail(cell, 0, right, taps=False)
    return cell


def draw_pz_caps(layout):
    # cpz (A) and cf (B) common-centroid in two rows, top plates on vg
    return cap_block(layout, "pz_caps", CPZ_SIDE, ["BAAB", "ABBA"],
                     {"A": ("vg", "ins", "left"), "B": ("vg", "pz", "left")})


def draw_lpf_caps(layout):
    # c1 as two units side by side in the dummy ring, top plates on vg
    return cap_block(layout, "lpf_caps", C1_SIDE, ["AA"], {"A": ("vg", "lp", "left")})


def draw_sk_caps(layout):
    # c21 (A, 20 units) centred exactly, c22 (B, 9 units) on the middle unit and four mirrored
    # pairs, so its centroid sits 1/18 of a pitch left; the spare middle place is a dummy
    return cap_block(layout, "sk_caps", C2X_SIDE,
                     ["AAABAA", "ABAABA", "BABDAB", "ABAABA", "AABAAA"],
                     {"A": ("mid", "sk", "left"), "B": ("skin", "vss", "right")})


PASSIVE_CELLS = {
    "pz_caps": draw_pz_caps, "pz_strings": draw_pz_strings,
    "lpf_caps": draw_lpf_caps, "lpf_strings": draw_lpf_strings,
    "sk_caps": draw_sk_caps, "sk_strings": draw_sk_strings,
}


CORE_WIRE = 0.4         # met2 and met3 signal width
CORE_PAD = 0.5          # via landing, keeps a lone met3 pad over its minimum area
CORE_PITCH = 1.0        # track pitch on met3
CORE_STRAP = 2.0        # vss strap width on met4
CORE_GAP = 6.0          # space between the stage columns, vss strap in the middle
CORE_MARGIN = 7.0       # left and right edges of the core
CORE_METALS = ["met1", "met2", "met3", "met4"]
CORE_VIAS = {("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

# column plans: amplifier pin nets, channel order left of the amplifier (left to right) and right
# of it, offsets of the passives from the amplifier's left edge, and orientation.
# Each vg, mid and skin vertical has a quiet neighbour and its stub crosses no digital riser.
# The ota_fc ib pin sits 0.69 from pd, too close for two met3 stubs, so ib takes met1 (low_pins).
CORE_STAGES = [
    {"amp": "opamp_fc", "strings": "pz_strings", "caps": "pz_caps",
     "pins": {"inp": "vbl", "inn": "pz_vg", "out": "pz_drive", "ib": "ib_pz", "pd": "hold", "pd_b": "hold_b"},
     "strings_pins": {"ins": "pz_ins", "in": "in", "vg": "pz_vg", "pz": "pz", "drive": "pz_drive"},
     "caps_pins": {"pz": "pz", "ins": "pz_ins", "vg": "pz_vg"},
     "left": ["pz_ins", "pz", "pz_vg", "vbl", "ib_pz", "hold_b", "hold"], "right": ["pz_drive"],
     "strings_dx": None, "strings_mirror": False, "caps_dx": 0.0, "caps_mirror": False},
    {"amp": "opamp_fc", "strings": "lpf_strings", "caps": "lpf_caps",
     "pins": {"inp": "vbl", "inn": "lp_vg", "out": "lp_drive", "ib": "ib_lp", "pd": "hold", "pd_b": "hold_b"},
     "strings_pins": {"pz": "pz", "vg": "lp_vg", "lp": "lp", "drive": "lp_drive"},
     "caps_pins": {"lp": "lp", "vg": "lp_vg"},
     "left": ["lp", "lp_vg", "vbl", "ib_lp", "hold_b", "hold"], "right": ["lp_drive"],
     "strings_dx": 0.0, "strings_mirror": True, "caps_dx": 0.0, "caps_mirror": False},
    {"amp": "ota_fc", "strings": "sk_strings", "caps": "sk_caps",
     "pins": {"inp": "sk_skin", "inn": "sk", "out": "sk_drive", "ib": "ib_sk", "pd": "hold", "pd_b": "hold_b"},
     "strings_pins": {"lp": "lp", "mid": "sk_mid", "skin": "sk_skin", "sk": "sk", "drive": "sk_drive"},
     "caps_pins": {"sk": "sk", "mid": "sk_mid", "skin": "sk_skin"},
     "left": ["sk_skin", "sk_mid", "sk", "ib_sk", "hold"], "right": ["sk_drive", "hold_b"],
     "strings_dx": None, "strings_mirror": False, "caps_dx": 0.0, "caps_mirror": True,
     "low_pins": ["ib"]},
]

# tracks by index from the bottom: G1 above the strings, the bus above it, G2 above the amplifiers
CORE_G1 = {"in": 0, "pz_ins": 1, "pz_vg": 2, "pz_drive": 3, "pz": 4,
           "lp_vg": 0, "lp_drive": 1, "lp": 2,
           "sk_mid": 0, "sk_skin": 1, "sk": 3, "sk_drive": 0}
CORE_BUS = ["vbl", "hold", "hold_b", "ib_pz", "ib_lp", "ib_sk"]
CORE_G2 = {"pz_ins": 0, "pz": 1, "pz_vg": 2, "lp": 0, "lp_vg": 1,
           "sk_skin": 0, "hold_b": 0, "sk_mid": 1, "sk": 2}
CORE_SHARED = ["t0", "t0_b", "t1", "t1_b", "hold", "vbl"]


def core_jump(cell, x, y, low, high, size=CORE_PAD):
    """stacked vias from metal low to metal high, centred at (x, y)"""
    half = size / 2
    for k in range(CORE_METALS.index(low), CORE_METALS.index(high)):
        via(cell, CORE_VIAS[(CORE_METALS[k], CORE_METALS[k + 1])], x - half, y - half, x + half, y + half)


def core_place(top, sub, x, y, mirror=False):
    """instance with its bounding box at lower-left (x, y), mirrored about a vertical axis if asked"""
    frame = sub.dbbox()
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + frame.right, y - frame.bottom))
    else:
        trans = db.DTrans(db.DVector(x - frame.left, y - frame.bottom))
    top.insert(db.DCellInstArray(sub.cell_index(), trans))
    return trans


def core_pins(sub, trans):
    """met1 and met2 pin boxes of a placed cell by name"""
    layout = sub.layout()
    pins = {}
    for metal in ("met1", "met2"):
        number = {"met1": 68, "met2": 69}[metal]
        boxes = [s.dbox for s in sub.shapes(layout.layer(number, 16)).each() if s.is_box()]
        for text in sub.shapes(layout.layer(number, 5)).each():
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for item in boxes:
                if item.contains(point):
                    pins.setdefault(text.dtext.string, item.transformed(trans))
    return pins


def draw_shaper_core(layout):
    top = layout.create_cell("shaper_core")
    amps = {"opamp_fc": draw_opamp_fc(layout), "ota_fc": draw_ota_fc(layout)}
    passives = {"pz_strings": draw_pz_strings, "lpf_strings": draw_lpf_strings,
                "sk_strings": draw_sk_strings, "pz_caps": draw_pz_caps, "lpf_caps": draw_lpf_caps,
                "sk_caps": draw_sk_caps}
    cells = {name: draw(layout) for name, draw in passives.items()}
    cells.update(amps)
    amp_height = max(sub.dbbox().height() for sub in amps.values())

    # rows: strings, G1 tracks and the bus, amplifiers, G2 tracks, capacitors
    strings_top = max(cells[stage["strings"]].dbbox().height() for stage in CORE_STAGES)
    g1_base = snap(strings_top + 2.0)
    g1_count = max(CORE_G1.values()) + 1
    bus_base = snap(g1_base + g1_count * CORE_PITCH + 2.0)
    bus_y = {net: bus_base + k * CORE_PITCH for k, net in enumerate(CORE_BUS)}
    amp_y = snap(bus_base + len(CORE_BUS) * CORE_PITCH + 1.5)
    amp_top = amp_y + amp_height
    g2_base = snap(amp_top + 2.0)
    g2_count = max(CORE_G2.values()) + 1
    caps_y = snap(g2_base + g2_count * CORE_PITCH + 1.5)

    # columns from left to right, passives at their offsets from the amplifier (None: column edge)
    x = CORE_MARGIN
    placed = []
    for stage in CORE_STAGES:
        amp = cells[stage["amp"]]
        left = len(stage["left"]) * CORE_PITCH + 1.5
        right = len(stage["right"]) * CORE_PITCH + 2.5
        amp_x = snap(x + left)
        amp_trans = core_place(top, amp, amp_x, snap(amp_top - amp.dbbox().height()))
        amp_box = amp.dbbox().transformed(amp_trans)
        boxes = [db.DBox(x, 0, amp_box.right + right, 1)]
        column = {"stage": stage, "amp": core_pins(amp, amp_trans), "amp_box": amp_box}
        for part, y in (("strings", 0), ("caps", caps_y)):
            sub = cells[stage[part]]
            offset = stage[part + "_dx"]
            trans = core_place(top, sub, x if offset is None else snap(amp_x + offset), y,
                               stage[part + "_mirror"])
            column[part] = core_pins(sub, trans)
            column[part + "_box"] = sub.dbbox().transformed(trans)
            boxes.append(column[part + "_box"])
        assert min(item.left for item in boxes) >= x - 0.001
        column["x1"], column["x2"] = x, max(item.right for item in boxes)
        column["left_x"] = [snap(amp_x - left + 0.75 + k * CORE_PITCH) for k in range(len(stage["left"]))]
        column["right_x"] = [snap(amp_box.right + 2.5 + k * CORE_PITCH) for k in range(len(stage["right"]))]
        placed.append(column)
        x = snap(column["x2"] + CORE_GAP)
    core_right = snap(placed[-1]["x2"] + CORE_MARGIN)
    core_top = max(column["caps_box"].top for column in placed)
    wires = []

    def wire(layer, net, x1, y1, x2, y2):
        box(top, layer, x1, y1, x2, y2)
        wires.append((layer, net, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def hwire(layer, net, x1, x2, y, width=CORE_WIRE):
        wire(layer, net, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(layer, net, x, y1, y2, width=CORE_WIRE):
        wire(layer, net, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def jump(net, x, y, low, high, size=CORE_PAD):
        core_jump(top, x, y, low, high, size)
        half = size / 2
        for metal in CORE_METALS[CORE_METALS.index(low):CORE_METALS.index(high) + 1]:
            wires.append((metal, net, db.DBox(x - half, y - half, x + half, y + half)))

    g1_y = {net: g1_base + k * CORE_PITCH for net, k in CORE_G1.items()}
    g2_y = {net: g2_base + k * CORE_PITCH for net, k in CORE_G2.items()}
    g1_reach, g2_reach, bus_reach = {}, {}, {}

    def reach(spans, net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # channel verticals, each from its G1 track or bus track up to its highest pin or G2 track
    for column in placed:
        stage, amp_box = column["stage"], column["amp_box"]
        for side in ("left", "right"):
            for net, x in zip(stage[side], column[side + "_x"]):
                ys = []
                low = bus_y[net] if net in bus_y else g1_y[net]
                jump(net, x, low, "met2", "met3")
                reach(bus_reach if net in bus_y else g1_reach, net, x)
                upper = net in stage["caps_pins"].values()
                for name in [name for name, pin_net in stage["pins"].items() if pin_net == net]:
                    pin = column["amp"][name]
                    y = snap(pin.center().y)
                    if pin.top > amp_box.top - 0.01 and amp_box.left < pin.left and pin.right < amp_box.right:
                        # a pin on the top edge is reached from its G2 track
                        vwire("met2", net, pin.center().x, pin.bottom + 0.1, g2_y[net], 0.3)
                        jump(net, pin.center().x, g2_y[net], "met2", "met3")
                        reach(g2_reach, net, pin.center().x)
                        upper = True
                        continue
                    if side == "left":
                        edge, land = amp_box.left, snap(amp_box.left - 0.6)
                        wire("met2", net, edge - 0.85, y - CORE_PAD / 2, edge, y + CORE_PAD / 2)
                    else:
                        # the amplifiers' capacitors reach their right edge, and met3 keeps 1.34 from capm
                        edge, land = amp_box.right, snap(amp_box.right + 1.5)
                        wire("met2", net, edge, y - CORE_PAD / 2, land + CORE_PAD / 2, y + CORE_PAD / 2)
                    metal = "met1" if name in stage.get("low_pins", []) else "met3"
                    pair = ("met1", "met2") if metal == "met1" else ("met2", "met3")
                    jump(net, land, y, *pair)
                    hwire(metal, net, x, land, y)
                    jump(net, x, y, *pair)
                    ys.append(y)
                if upper:
                    ys.append(g2_y[net])
                    jump(net, x, g2_y[net], "met2", "met3")
                    reach(g2_reach, net, x)
                vwire("met2", net, x, low, max(ys))

    # strings pins up to G1, capacitor pins down to G2
    for column in placed:
        stage = column["stage"]
        for pin, net in stage["strings_pins"].items():
            item = column["strings"][pin]
            x = snap(item.center().x)
            vwire("met2", net, x, item.bottom + 0.1, g1_y[net], min(CORE_WIRE, item.width()))
            jump(net, x, g1_y[net], "met2", "met3")
            reach(g1_reach, net, x)
        for pin, net in stage["caps_pins"].items():
            item = column["caps"][pin]
            x = snap(item.center().x)
            vwire("met2", net, x, item.top - 0.1, g2_y[net], min(CORE_WIRE, item.width()))
            jump(net, x, g2_y[net], "met2", "met3")
            reach(g2_reach, net, x)

    # ports on the G1 tracks: in from the left edge, sk to the right edge
    reach(g1_reach, "in", CORE_WIRE / 2)
    reach(g1_reach, "sk", core_right - CORE_WIRE / 2)
    for spans, ys in ((g1_reach, g1_y), (g2_reach, g2_y)):
        for net, (low, high) in spans.items():
            hwire("met3", net, low, high, ys[net])
    label(top, "met3", "in", 0.25, g1_y["in"], 0, g1_y["in"] - 0.2, 0.5, g1_y["in"] + 0.2)
    label(top, "met3", "sk", core_right - 0.25, g1_y["sk"], core_right - 0.5, g1_y["sk"] - 0.2,
          core_right, g1_y["sk"] + 0.2)

    # shared lines: the strings' channel tracks joined across the gaps, ports at the left edge
    strings_boxes = [column["strings_box"] for column in placed]
    first = placed[0]["strings"]
    shared_y = {net: snap(first[net].center().y) for net in CORE_SHARED}
    for net, y in shared_y.items():
        edges = [0.0] + [edge for item in strings_boxes for edge in (item.left, item.right)][:-1]
        for x1, x2 in zip(edges[0::2], edges[1::2]):
            wire("met2", net, x1, y - 0.2, x2, y + 0.2)
        label(top, "met2", net, 0.25, y, 0, y - 0.2, 0.5, y + 0.2)

    # the bus from the left edge, hold and vbl joined to their channel tracks in the margin on met4
    margin_x = {"hold": 3.8, "vbl": 5.0}
    for net, (low, high) in bus_reach.items():
        start = margin_x.get(net, CORE_WIRE / 2)
        hwire("met3", net, start, high, bus_y[net])
        if net in margin_x:
            jump(net, start, shared_y[net], "met2", "met4")
            vwire("met4", net, start, shared_y[net], bus_y[net], CORE_PAD)
            jump(net, start, bus_y[net], "met3", "met4")
        else:
            label(top, "met3", net, 0.25, bus_y[net], 0, bus_y[net] - 0.2, 0.5, bus_y[net] + 0.2)

    # vss: bottom rail, met4 straps in the margins and the gaps, every cell's rail onto them
    wire("met1", "vss", 0, 0, core_right, 0.66)
    label(top, "met1", "vss", 0.3, 0.33, 0, 0, 0.6, 0.66)
    straps = [1.5] + [snap((a["x2"] + b["x1"]) / 2) for a, b in zip(placed, placed[1:])]
    straps.append(snap(core_right - 1.5))
    for x in straps:
        wire("met4", "vss", x - CORE_STRAP / 2, 0, x + CORE_STRAP / 2, core_top)
        jump("vss", x, 0.33, "met1", "met4")
    for k, column in enumerate(placed):
        for part in ("amp", "caps"):
            rail = column[part]["vss"]
            frame = column[part + "_box"]
            y = snap(rail.center().y)
            for x, edge in ((straps[k], frame.left), (straps[k + 1], frame.right)):
                wire("met1", "vss", x, rail.bottom, edge, rail.top)
                jump("vss", x, y, "met1", "met4")

    # vdd: the amplifiers' top rails joined on met1, port at the left edge
    rails = [column["amp"]["vdd"] for column in placed]
    y1, y2 = max(rail.bottom for rail in rails), min(rail.top for rail in rails)
    edges = [0.0] + [edge for column in placed for edge in (column["amp_box"].left, column["amp_box"].right)]
    edges.append(core_right)
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        wire("met1", "vdd", x1, y1, x2, y2)
    label(top, "met1", "vdd", 0.3, (y1 + y2) / 2, 0, y1, 0.6, y2)
    core_check(wires)
    return top


def core_check(wires):
    """shapes of different nets on one metal must keep the metal's spacing"""
    space = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
    for metal in CORE_METALS:
        regions = {}
        for layer, net, item in wires:
            if layer == metal:
                regions.setdefault(net, db.Region()).insert(db.CplxTrans(0.001).inverted() * item)
        nets = sorted(regions)
        grown = {net: regions[net].sized(int(space[metal] * 500)) for net in nets}
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                clash = grown[a] & grown[b]
                if not clash.is_empty():
                    where = clash.bbox()
                    raise ValueError("%s: %s and %s too close near (%.2f, %.2f)" % (
                        metal, a, b, where.left / 1000, where.bottom / 1000))


if __name__ == "__main__":
    import sys
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_shaper_core(layout)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/shaper_core.gds", options)
