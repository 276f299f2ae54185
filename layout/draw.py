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


def centre(rect):
    return (snap((rect[0] + rect[2]) / 2), snap((rect[1] + rect[3]) / 2))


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


def supply_rail(cell, kind, x1, x2, y1, y2, tap_span=None):
    """supply rail on met1 with its tap strip inside (tap_span gives its ends), implant kept within the metal"""
    box(cell, "met1", x1, y1, x2, y2)
    start, end = tap_span or (x1 + 0.2, x2 - 0.2)
    middle = snap((y1 + y2) / 2)
    tap(cell, kind, start, middle - 0.205, end, middle + 0.205)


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
            dummy_tie=None, bars=None, group=None, halves=None):
    """
    One diffusion row of fingers at lower-left (x, y), finger width wf and length l.
    gates holds the gate net of each finger (None breaks the diffusion there) and strips the net
    of each of the len(gates) + 1 contacted diffusions. A gate net joins on a poly strap above
    (side "top", the first net by default) or below; strip nets join on met2 bars across the
    diffusion. Dummy islands at both ends have every terminal tied on li to a met1 pad above.
    body ("top" or "bottom") adds a tap strip there with the dummies tied to it, and a pfet row
    gets its n-well round both. tie {net: y} runs that net's strips on met1 to a rail at y
    instead of a bar, on a side without a strap; dummy_tie runs the dummy pads to y. bars lists
    the strip nets from the lowest bar up, in the order of the strips by default.
    halves {net: "A" or "B"} names the two halves of a matched group by a gate or drain net; the
    row is refused unless both halves have the same diffusion ends (BSIM4 sa and sb), and the
    fingers are recorded under group for the finger table.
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
    centers, gate_x, segment, diffs = [], [], [], []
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
            segment.append(len(diffs))
            position += pitch
    main_x2 = position + STRIP
    diffs.append((start, y, main_x2, top))
    if halves:
        match(cell, device, group, gates, strips, halves, [(gx, gx + l, diffs[k]) for gx, k in zip(gate_x, segment)])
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
    nets = [net for net in bars or dict.fromkeys(strips) if net not in tie]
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


def finger_half(nets, halves):
    """the half that a finger's gate or diffusion nets name, None for a finger outside the group"""
    named = set(halves[net] for net in nets if net in halves)
    if len(named) > 1:
        raise ValueError("a finger on %s belongs to both halves" % ", ".join(nets))
    return named.pop() if named else None


# fingers of the matched groups by cell name, for the finger table
MATCHED = {}


def match(cell, device, group, gates, strips, halves, fingers):
    """
    Records the fingers of a matched group, given as (x1, x2, diffusion box), and refuses the
    group unless both halves hold the same distances from gate to diffusion end.
    """
    assert group, "a matched row needs a group name"
    ends = {"A": [], "B": []}
    named = [(g, strips[i], strips[i + 1]) for i, g in enumerate(gates) if g is not None]
    for nets, (x1, x2, diff) in zip(named, fingers):
        half = finger_half(nets, halves)
        if half:
            ends[half].append(tuple(sorted((round(x1 - diff[0], 3), round(diff[2] - x2, 3)))))
            record = {"group": group, "half": half, "device": device, "gate": (x1, diff[1], x2, diff[3])}
            MATCHED.setdefault(cell.name, []).append(record)
    if not ends["A"] or sorted(ends["A"]) != sorted(ends["B"]):
        raise ValueError("%s halves see different diffusion ends: A %s, B %s" % (
            group, sorted(ends["A"]), sorted(ends["B"])))


def finger_table(layout):
    """
    Every finger of the matched groups, measured on the drawn diffusion and poly of its cell:
    block, group, half, device, finger (from the left), w, l, and sa and sb, the distances from
    the gate to the diffusion ends (um).
    """
    rows = []
    for name, records in MATCHED.items():
        cell = layout.cell(name)
        diff = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))).merged()
        gates = diff & poly
        count = {}
        for record in sorted(records, key=lambda item: (item["group"], item["gate"][0])):
            centre_x, centre_y = (int(round(v / layout.dbu)) for v in centre(record["gate"]))
            spot = db.Region(db.Box(centre_x, centre_y, centre_x + 1, centre_y + 1))
            found = [list(region.interacting(spot).each()) for region in (gates, diff)]
            if any(len(shapes) != 1 or not shapes[0].is_box() for shapes in found):
                raise ValueError("%s %s: no single rectangular gate at (%.3f, %.3f)" % (
                    name, record["group"], centre_x * layout.dbu, centre_y * layout.dbu))
            gate, channel = (shapes[0].bbox() for shapes in found)
            finger = count.get(record["group"], 0)
            count[record["group"]] = finger + 1
            rows.append({"block": name, "group": record["group"], "half": record["half"],
                         "device": record["device"], "finger": finger,
                         "w_um": round(gate.height() * layout.dbu, 3), "l_um": round(gate.width() * layout.dbu, 3),
                         "sa_um": round((gate.left - channel.left) * layout.dbu, 3),
                         "sb_um": round((channel.right - gate.right) * layout.dbu, 3)})
    return rows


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


def balanced_order(units):
    """
    Unit order of a matched pair with the given units a half, | breaking the diffusion. Each
    diffusion reads as its own mirror image with A and B exchanged, so both halves have the
    same diffusion ends, and the centroids coincide from two units a half up.
    """
    if units % 4 == 0:
        return "ABBABAAB" * (units // 4)
    if units % 4 == 2:
        return "ABBABAAB" * (units // 4) + ("|" if units > 2 else "") + "AB|BA"
    if units == 1:
        return "AB"
    raise ValueError("no balanced order for %d units a half" % units)


def mos_pair(cell, device, x, y, wf, l, units, order=None, shared_gate=False, dummies=1, body=None,
             group="pair", **options):
    """
    Two matched devices A and B in one row with a common source, units of each. Each unit is
    two fingers around its own drain, in the given order of A, B and | (a diffusion break),
    balanced_order by default. Terminals: s the common source and da, db (met2), ga, gb (met1;
    gate A above and gate B below, or one strap when shared_gate).
    """
    order = order or balanced_order(units)
    assert order.count("A") == order.count("B") == units
    gates, strips = [], ["s"]
    for unit in order:
        if unit == "|":
            gates.append(None)
            strips.append("s")
            continue
        gate = "g" if shared_gate else "g" + unit.lower()
        gates += [gate, gate]
        strips += ["d" + unit.lower(), "s"]
    row = mos_row(cell, device, x, y, wf, l, gates, strips, dummies=dummies, body=body,
                  bars=["s", "da", "db"], group=group, halves={"da": "A", "db": "B"}, **options)
    row["s"] = row["strip"].get("s")
    row["da"] = row["strip"]["da"]
    row["db"] = row["strip"]["db"]
    if shared_gate:
        row["ga"] = row["gb"] = row["gate"]["g"]
    else:
        row["ga"] = row["gate"]["ga"]
        row["gb"] = row["gate"]["gb"]
    return row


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

# loop probe, sky130_fd_pr__res_generic_m1 (um)
PROBE_W = 1.0
PROBE_L = 2.0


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


def stacked_resistors(cell, x, y, units, length, width, enter="left"):
    """
    res_high_po units lying along x, stacked upwards from the lower-left poly corner (x, y)
    and joined end to end on li and met1, the lowest unit entered from the given side;
    returns the met1 boxes of the two free ends, the lowest first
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
    flip = enter == "right"
    for i in range(units - 1):
        y1 = y + i * pitch
        near = (i % 2 == 1) != flip
        x1 = x if near else x + head + length - 0.08
        box(cell, "li", x1, y1, x1 + head + 0.08, y1 + pitch + width)
        box(cell, "met1", x1 + 0.025, y1 + 0.05, x1 + head + 0.055, y1 + pitch + width - 0.05)

    top = y + (units - 1) * pitch + width
    box(cell, "psdm", x - 0.11, y - 0.11, x + total + 0.11, top + 0.11)
    box(cell, "rpm", x - 0.2, y - 0.2, x + total + 0.2, top + 0.2)
    far = ((units - 1) % 2 == 0) != flip
    return ends[1 if flip else 0], ends[-1] if far else ends[-2]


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

METALS = ["li", "met1", "met2", "met3", "met4"]
VIA_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}


def hwire(cell, layer, x1, x2, y, width, ends=None):
    """horizontal wire from x1 to x2 at y, ends past them by half the width unless given; returns its box"""
    reach = width / 2 if ends is None else ends
    rect = (min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2)
    box(cell, layer, *rect)
    return rect


def vwire(cell, layer, x, y1, y2, width, ends=None):
    """vertical wire from y1 to y2 at x, ends past them by half the width unless given; returns its box"""
    reach = width / 2 if ends is None else ends
    rect = (x - width / 2, min(y1, y2) - reach, x + width / 2, max(y1, y2) + reach)
    box(cell, layer, *rect)
    return rect


def jump(cell, x, y, low, high, width=0.5, height=None):
    """stacked vias from metal low up to metal high centred at (x, y), every metal landed"""
    height = width if height is None else height
    for metal in METALS[METALS.index(low):METALS.index(high)]:
        via(cell, VIA_ABOVE[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def bar_to(cell, bar, x, width):
    """a met2 bar widened sideways to a via onto met1 at x; returns the via's y"""
    y = centre(bar)[1]
    box(cell, "met2", min(bar[0], x - width / 2), bar[1], max(bar[2], x + width / 2), bar[3])
    jump(cell, x, y, "met1", "met2", width)
    return y


def bus_to(cell, bus, x, width):
    """a met1 gate bus widened sideways to x; returns its y"""
    box(cell, "met1", min(bus[0], x - width / 2), bus[1], max(bus[2], x + width / 2), bus[3])
    return centre(bus)[1]


def bus_jumper(cell, bus, x, width, y=None):
    """a via on the gate bus end nearer x and met2 from there to a via at x; returns y"""
    y = centre(bus)[1] if y is None else y
    end = bus[0] + width / 2 if x < bus[0] else bus[2] - width / 2
    jump(cell, end, y, "met1", "met2", width)
    hwire(cell, "met2", end, x, y, width)
    jump(cell, x, y, "met1", "met2", width)
    return y


def pin(cell, metal, name, x1, y1, x2, y2):
    """a port drawn on its metal, pin shape and text at the centre"""
    box(cell, metal, x1, y1, x2, y2)
    label(cell, metal, name, snap((x1 + x2) / 2), snap((y1 + y2) / 2), x1, y1, x2, y2)


def top_pin(cell, name, x, top):
    """met1 riser at x ending in a met2 pin on the top edge"""
    jump(cell, x, top - 0.5, "met1", "met2", 0.33)
    pin(cell, "met2", name, x - 0.3, top - 0.665, x + 0.3, top)


def pins(cell, trans=None):
    """met1 and met2 pin boxes of a cell by name, moved by trans"""
    layout = cell.layout()
    found = {}
    for metal in ("met1", "met2"):
        shapes = cell.shapes(layout.layer(*LAYERS[metal + "_pin"]))
        boxes = [s.dbox for s in shapes.each() if s.is_box()]
        for text in cell.shapes(layout.layer(*LAYERS[metal + "_label"])).each():
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for item in boxes:
                if item.contains(point):
                    found.setdefault(text.dtext.string, item if trans is None else item.transformed(trans))
    return found


def place(top, sub, x, y, mirror=False):
    """an instance with its bounding box at lower-left (x, y), mirrored about a vertical axis if asked"""
    frame = sub.dbbox()
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + frame.right, y - frame.bottom))
    else:
        trans = db.DTrans(db.DVector(x - frame.left, y - frame.bottom))
    top.insert(db.DCellInstArray(sub.cell_index(), trans))
    return trans


# routing channel, one met2 track a net, met1 drops onto it

def channel(y0, nets, pitch=0.8):
    """one track a net, or a tuple of nets sharing a track side by side"""
    tracks = {}
    for i, item in enumerate(nets):
        for net in item if isinstance(item, tuple) else (item,):
            tracks[net] = y0 + i * pitch
    return {"y": tracks, "top": max(tracks.values()) + 0.2, "span": {}, "drops": []}


def drop(cell, chan, net, x, y, width=0.33):
    """met1 from (x, y) to the net's track, with a via onto it"""
    track = chan["y"][net]
    vwire(cell, "met1", x, y, track, width, ends=0)
    jump(cell, x, track, "met1", "met2", 0.33)
    low, high = chan["span"].get(net, (x, x))
    chan["span"][net] = (min(low, x), max(high, x))
    chan["drops"].append((x, min(y, track) - 0.165, max(y, track) + 0.165, net, width))


def close_channel(cell, chan, left=None, right=None, edge_nets=()):
    """draws the tracks; edge_nets run to both cell edges and are labelled at the left one"""
    for net in edge_nets:
        chan["span"][net] = (left, right)
    for net, (low, high) in chan["span"].items():
        y = chan["y"][net]
        if net in edge_nets:
            hwire(cell, "met2", low, high, y, 0.4, ends=0)
            label(cell, "met2", net, low + 0.2, y, low, y - 0.2, low + 0.4, y + 0.2)
        else:
            hwire(cell, "met2", low - 0.165, high + 0.165, y, 0.4, ends=0)
    spans = sorted((chan["y"][net], low, high, net) for net, (low, high) in chan["span"].items())
    for a, b in zip(spans, spans[1:]):
        if a[0] == b[0] and b[1] < a[2] + 0.47:
            raise ValueError("%s and %s overlap on their shared track" % (a[3], b[3]))
    drops = chan["drops"]
    for i, a in enumerate(drops):
        for b in drops[i + 1:]:
            if a[3] != b[3] and abs(a[0] - b[0]) < (a[4] + b[4]) / 2 + 0.14 and \
                    a[1] < b[2] + 0.14 and b[1] < a[2] + 0.14:
                raise ValueError("drops of %s and %s collide near x = %.3f" % (a[3], b[3], a[0]))
            gap, reach = abs(a[0] - b[0]), (a[4] + b[4]) / 2
            if a[3] == b[3] and gap > 0.001 and (gap < 0.32 or reach < gap < reach + 0.14):
                raise ValueError("two drops of %s too close near x = %.3f" % (a[3], a[0]))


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
            jump(cell, unit["cx"], y, "met1", "met2", 0.33)
            jump(cell, after["cx"], y, "met1", "met2", 0.33)
            hwire(cell, "met2", unit["cx"], after["cx"], y, 0.4, ends=0)
    return nodes


def string_segments(cell, units, char, entry, rails, lengths):
    """
    The units marked char as separate series segments of the given lengths from left to right,
    each entering on the side where the one before it ended. Returns each segment's nodes.
    """
    members = [u for u in units if u["char"] == char]
    assert sum(lengths) == len(members)
    segments, start, side = [], 0, entry
    for count in lengths:
        nodes = string_series(cell, members[start:start + count], char, side, rails)
        segments.append(nodes)
        side = nodes[-1][1]
        start += count
    return segments


def string_tap(cell, chan, node, net):
    unit, side = node
    assert side == "bottom"
    width = min(0.33, unit["bottom"][2] - unit["bottom"][0])
    drop(cell, chan, net, unit["cx"], unit["bottom"][1] + 0.2, width)


# capacitor arrays

def cap_array(layout, name, side, grid, plates, ring=5.0, gap=2.0):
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
            vwire(cell, "met2", dx, y - 0.3, line_y, 0.6, ends=0)
            jump(cell, dx, line_y, "met1", "met2", 0.33)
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
        hwire(cell, "met1", spines[net], end, y, 0.4, ends=0)
        jump(cell, spines[net], y, "met1", "met2", 0.33)
        reach[net] = max(reach.get(net, 0), y)
    for net, x in spines.items():
        vwire(cell, "met2", x, 0, reach[net] + 0.165, 0.5, ends=0)
        if net == "vss":
            jump(cell, x, 0.33, "met1", "met2", 0.33)
        else:
            pin(cell, "met2", net, x - 0.25, 0, x + 0.25, 0.6)

    # top-plate lines and buses, the second bus comes down on the right
    bus_low = (1.6, 2.2)
    bus_high = (top_edge + 0.8, top_edge + 1.4)
    for k, net in enumerate(tops):
        columns_x = sorted(x for x, n in stubs if n == net)
        for x in columns_x:
            ys_net = stubs[(x, net)]
            if k == 0:
                vwire(cell, "met4", x, bus_low[0], max(ys_net) + 0.5, 0.5, ends=0)
            else:
                vwire(cell, "met4", x, min(ys_net) - 0.5, bus_high[1], 0.5, ends=0)
        if k == 0:
            box(cell, "met4", columns_x[0] - 0.25, bus_low[0], columns_x[-1] + 0.25, bus_low[1])
            sx = snap((columns_x[0] + columns_x[-1]) / 2)
        else:
            sx = snap(right + 1.0)
            box(cell, "met4", columns_x[0] - 0.25, bus_high[0], sx + 0.3, bus_high[1])
            vwire(cell, "met4", sx, bus_low[0], bus_high[1], 0.6, ends=0)
            right = sx + 0.5
        jump(cell, sx, snap(sum(bus_low) / 2), "met2", "met4", 1.0, bus_low[1] - bus_low[0])
        vwire(cell, "met2", sx, 0, bus_low[1], 0.6, ends=0)
        pin(cell, "met2", net, sx - 0.3, 0, sx + 0.3, 0.6)

    # ring to vss from its corner
    dx = snap(xs[0] + 0.7 * ring)
    cuts(cell, "via2", dx - 0.5, ys[0] - 0.35, dx + 0.5, ys[0] - 0.15)
    box(cell, "met2", dx - 0.6, ys[0] - 0.435, dx + 0.6, ys[0] - 0.065)
    vwire(cell, "met2", dx, 0, ys[0] - 0.3, 0.6, ends=0)
    jump(cell, dx, 0.33, "met1", "met2", 0.33)
    supply_rail(cell, "p", 0, right, 0, 0.66, tap_span=(0.125, right - 0.125))
    label(cell, "met1", "vss", 0.3, 0.33, 0, 0, right, 0.66)
    return cell
