from draw import (PROBE_L, PROBE_W, RES_SPACE, box, cap_array, channel, close_channel, drop, hwire,
                  join_implants, jump, label, res_high_po, res_m1, snap, string_band, string_series,
                  string_tap, top_pin, vwire)
from trim_switch import STRING_CHANNEL_Y, STRING_GATES, switch_row

# units from a tt operating point of the kit's model at 25 C
RPZ_W, RPZ_L = 0.36, 42.30    # r/12 of rpz, 40.69 k
CPZ_SIDE = 15.655             # 0.5005 pF, a quarter of cpz and of cf


def draw_pz_strings(layout, band_x=24.5):
    cell = layout.create_cell("pz_strings")
    nets = ["vss", "ins", "rpz_a", "rpz_b", "rf_b", "rf_a", "vg", "pz"]
    chan = channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = switch_row(cell, chan, 1.5, [
        ("trim", 2, "ins", "rpz_a", "t1_b", "t1"),
        ("trim", 2, "rpz_a", "rpz_b", "t0_b", "t0"),
        ("trim", 20, "rf_b", "rf_a", "t0_b", "t0"),
        ("trim", 20, "rf_a", "vg", "t1_b", "t1"),
        ("hold", "vg"),
        ("hold", "pz")])
    drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(chan["top"] + 0.6 + 2.28)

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
    drop(cell, chan, "ins", band_x + 0.5, rs["bottom"][1] + 0.2)
    for k, net in ((0, "ins"), (4, "rpz_a"), (6, "rpz_b")):
        string_tap(cell, chan, nodes[k], net)
    for unit in units:
        if unit["char"] == "D":
            drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2, 0.26)
    drop(cell, chan, "rf_b", fx + 0.5, seg1["bottom"][1] + 0.2)
    drop(cell, chan, "rf_b", fx + 1.98, seg2["bottom"][1] + 0.2)
    drop(cell, chan, "rf_a", fx + 4.28, seg3["bottom"][1] + 0.2)
    riser = snap(fx + 3.13)
    box(cell, "met1", seg2["top"][2], seg2["top"][1], riser + 0.165, seg2["top"][3])
    drop(cell, chan, "rf_a", riser, seg2["top"][3] - 0.2)

    # upper tracks: vg across the tops, pz over to its riser, probe below the top edge
    upper = snap(yb + RPZ_L + 2.28 + 0.6)
    top = snap(upper + 3.6)
    xv, xp = snap(fx + 5.78), snap(fx + 6.58)
    last = nodes[15][0]
    vwire(cell, "met1", last["cx"], last["top"][1] + 0.2, top - 0.5, 0.26, ends=0)
    jump(cell, last["cx"], upper, "met1", "met2", 0.33)
    vwire(cell, "met1", fx + 4.28, seg3["top"][1] + 0.2, upper, 0.33, ends=0)
    jump(cell, fx + 4.28, upper, "met1", "met2", 0.33)
    drop(cell, chan, "vg", xv, upper)
    jump(cell, xv, upper, "met1", "met2", 0.33)
    hwire(cell, "met2", last["cx"] - 0.165, xv + 0.165, upper, 0.4, ends=0)
    vwire(cell, "met1", fx + 0.5, seg1["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    jump(cell, fx + 0.5, upper + 0.8, "met1", "met2", 0.33)
    drop(cell, chan, "pz", xp, upper + 0.8)
    jump(cell, xp, upper + 0.8, "met1", "met2", 0.33)
    hwire(cell, "met2", fx + 0.335, xp + 0.165, upper + 0.8, 0.4, ends=0)
    res_m1(cell, fx + 1.1, upper + 1.4, PROBE_W, PROBE_L, end=0.6)
    vwire(cell, "met1", fx + 3.4, upper + 1.9, top - 0.5, 0.33, ends=0)

    # side riser for ins, pins
    xi = snap(band_x - 1.0)
    drop(cell, chan, "ins", xi, top - 0.5)
    vwire(cell, "met1", band_x + 0.5, rs["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    right = max(end, xp + 1.0)
    close_channel(cell, chan, 0, right, STRING_GATES)
    for name, x in (("ins", xi), ("in", band_x + 0.5), ("vg", last["cx"]), ("pz", fx + 0.5),
                    ("drive", fx + 3.4)):
        top_pin(cell, name, x, top)

    # vss rail
    box(cell, "met1", 0, 0, right, 0.66)
    label(cell, "met1", "vss", 0.3, 0.33, 0, 0, right, 0.66)
    return cell


def draw_pz_caps(layout):
    # cpz (A) and cf (B) common-centroid in two rows, top plates on vg
    return cap_array(layout, "pz_caps", CPZ_SIDE, ["BAAB", "ABBA"],
                     {"A": ("vg", "ins", "left"), "B": ("vg", "pz", "left")})
