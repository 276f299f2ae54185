from draw import box, drop, hwire, jump, label, mos, pins, place, row_width, snap, supply_rail, via

# trim switch gates and hold lines, at the same height in every string cell; vbl takes the lowest
# track and hold lies between static trim lines, away from it
STRING_GATES = ["vbl", "t0", "t0_b", "t1", "hold", "t1_b"]
STRING_CHANNEL_Y = 15.6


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
    supply_rail(cell, "p", left, right, rail[1], rail[3], tap_span=(left + 0.125, right - 0.125))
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


def trim_switch(layout, w, wp=None):
    """one cell a size, drawn the first time it is asked for"""
    name = "trim_switch_w%g" % w + ("" if wp is None else "_p%g" % wp)
    if layout.has_cell(name):
        return layout.cell(name)
    cell = draw_trim_switch(layout, w, wp)
    cell.name = name
    return cell


def switch_row(cell, chan, x, items, gap=0.8):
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
            sub = trim_switch(layout, *sizes)
            trans = place(cell, sub, snap(x + 0.9), 0)
            ends = pins(sub, trans)
            right = sub.dbbox().transformed(trans).right
            edge = ends["outer"]
            xo = snap(edge.left - 0.6)
            yo = snap(edge.center().y)
            hwire(cell, "met2", xo, edge.left, yo, 0.33, ends=0)
            jump(cell, xo, yo, "met1", "met2", 0.33)
            drop(cell, chan, outer, xo, yo)
            for k, (name, net) in enumerate((("inner", inner), ("on", on), ("on_b", on_b))):
                edge = ends[name]
                xv = snap(right + 0.5 + 0.7 * k)
                yv = snap(edge.center().y)
                hwire(cell, "met2", edge.right, xv, yv, 0.33, ends=0)
                jump(cell, xv, yv, "met1", "met2", 0.33)
                drop(cell, chan, net, xv, yv)
            x = right + 0.5 + 1.4 + gap
        else:
            _, drain = item
            hx = snap(x + 0.8)
            device = mos(cell, "nfet_01v8", hx, 1.2, 1, 0.15, 1, body="bottom")
            source, bar, gate = device["s"], device["d"], device["g"]
            xs = snap(hx - 0.6)
            ys = snap((source[1] + source[3]) / 2)
            hwire(cell, "met2", xs, source[2], ys, source[3] - source[1], ends=0)
            jump(cell, xs, ys, "met1", "met2", 0.33)
            drop(cell, chan, "vbl", xs, ys)
            xd = snap(device["box"][2] + 0.5)
            yd = snap((bar[1] + bar[3]) / 2)
            hwire(cell, "met2", bar[0], xd, yd, bar[3] - bar[1], ends=0)
            jump(cell, xd, yd, "met1", "met2", 0.33)
            drop(cell, chan, drain, xd, yd)
            gx, gy = snap((gate[0] + gate[2]) / 2), snap((gate[1] + gate[3]) / 2)
            drop(cell, chan, "hold", gx, gy)
            x = xd + 0.165 + gap
    return x
