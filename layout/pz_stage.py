from draw import (PROBE_L, PROBE_W, RES_SPACE, box, cap_array, channel, close_channel, drop, hwire,
                  join_implants, jump, label, res_high_po, res_m1, snap, string_band, string_series,
                  string_tap, top_pin, vwire)
from trim_switch import STRING_CHANNEL_Y, STRING_GATES, switch_row

# units from a tt operating point of the kit's model at 25 C
RPZ_W, RPZ_L = 0.36, 42.30    # r/12 of rpz, 40.69 k
RS_W, RS_L = 4.0, 2.46        # rs/12, 300 ohm
RF_L = (33.20, 6.01, 13.26)   # rf, then its t0 and t1 segments, 1 um wide
CPZ_SIDE = 15.655             # 0.5005 pF, a quarter of cpz and of cf


def draw_pz_strings(layout, band_x=10.6):
    cell = layout.create_cell("pz_strings")
    nets = ["vss", ("rpz_b", "rs_b"), ("rpz_a", "rs_a"), "rf_b", "rf_a", "vg", "pz"]
    chan = channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = switch_row(cell, chan, 1.5, [
        ("trim", 2, "rpz_b", "rpz_a", "t0_b", "t0"),
        ("trim", 2, "rpz_a", "vg", "t1_b", "t1"),
        ("trim", 20, "rf_b", "rf_a", "t0_b", "t0"),
        ("trim", 20, "rf_a", "vg", "t1_b", "t1"),
        ("trim", 20, "rs_b", "rs_a", "t0_b", "t0"),
        ("trim", 20, "rs_a", "vg", "t1_b", "t1"),
        ("hold", "vg"),
        ("hold", "pz")])
    drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(chan["top"] + 0.6 + 2.28)

    # rpz and rs as 15 units each between dummies, from in and rs_in at the top: base 1-9,
    # t0 segment 10-11, t1 segment 12-15 ending on vg; rf between them
    rpz = string_band(cell, band_x, yb, RPZ_W, RPZ_L, "D" + "A" * 15 + "D")
    rpz_nodes = string_series(cell, rpz, "A", "top", {"bottom": yb - 1.0, "top": yb + RPZ_L + 1.0})
    fx = snap(rpz[-1]["x"] + RPZ_W + RES_SPACE)
    seg1 = res_high_po(cell, fx, yb, 1, RF_L[0])
    seg2 = res_high_po(cell, fx + 1.48, yb, 1, RF_L[1])
    seg3 = res_high_po(cell, fx + 3.78, yb, 1, RF_L[2])
    join_implants(cell, rpz[-1], seg1)
    join_implants(cell, seg1, seg2)
    rs = string_band(cell, snap(fx + 8.0), yb, RS_W, RS_L, "D" + "A" * 15 + "D")
    rs_nodes = string_series(cell, rs, "A", "top", {"bottom": yb - 1.0, "top": yb + RS_L + 1.0})

    # resistor ends into the channel
    for nodes, names in ((rpz_nodes, ("rpz_b", "rpz_a", "vg")), (rs_nodes, ("rs_b", "rs_a", "vg"))):
        for k, net in zip((9, 11, 15), names):
            string_tap(cell, chan, nodes[k], net)
    for unit in rpz + rs:
        if unit["char"] == "D":
            width = min(0.33, unit["bottom"][2] - unit["bottom"][0])
            drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2, width)
    drop(cell, chan, "rf_b", fx + 0.5, seg1["bottom"][1] + 0.2)
    drop(cell, chan, "rf_b", fx + 1.98, seg2["bottom"][1] + 0.2)
    drop(cell, chan, "rf_a", fx + 4.28, seg3["bottom"][1] + 0.2)
    riser = snap(fx + 3.13)
    box(cell, "met1", seg2["top"][2], seg2["top"][1], riser + 0.165, seg2["top"][3])
    drop(cell, chan, "rf_a", riser, seg2["top"][3] - 0.2)

    # upper tracks: vg over to its riser, pz likewise, probe below the top edge
    upper = snap(yb + RPZ_L + 2.28 + 0.6)
    top = snap(upper + 3.6)
    xv, xp = snap(fx + 5.78), snap(fx + 6.58)
    vwire(cell, "met1", fx + 4.28, seg3["top"][1] + 0.2, upper, 0.33, ends=0)
    jump(cell, fx + 4.28, upper, "met1", "met2", 0.33)
    drop(cell, chan, "vg", xv, top - 0.5)
    jump(cell, xv, upper, "met1", "met2", 0.33)
    hwire(cell, "met2", fx + 4.115, xv + 0.165, upper, 0.4, ends=0)
    vwire(cell, "met1", fx + 0.5, seg1["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    jump(cell, fx + 0.5, upper + 0.8, "met1", "met2", 0.33)
    drop(cell, chan, "pz", xp, upper + 0.8)
    jump(cell, xp, upper + 0.8, "met1", "met2", 0.33)
    hwire(cell, "met2", fx + 0.335, xp + 0.165, upper + 0.8, 0.4, ends=0)
    res_m1(cell, fx + 1.1, upper + 1.4, PROBE_W, PROBE_L, end=0.6)
    vwire(cell, "met1", fx + 3.4, upper + 1.9, top - 0.5, 0.33, ends=0)

    # in and rs_in straight up from their first units, pins
    first_rpz, first_rs = rpz_nodes[0][0], rs_nodes[0][0]
    vwire(cell, "met1", first_rpz["cx"], first_rpz["top"][1] + 0.2, top - 0.5, 0.26, ends=0)
    vwire(cell, "met1", first_rs["cx"], first_rs["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    right = max(end, rs[-1]["box"][2] + 0.5)
    close_channel(cell, chan, 0, right, STRING_GATES)
    for name, x in (("in", first_rpz["cx"]), ("rs_in", first_rs["cx"]), ("vg", xv), ("pz", fx + 0.5),
                    ("drive", fx + 3.4)):
        top_pin(cell, name, x, top)

    # vss rail
    box(cell, "met1", 0, 0, right, 0.66)
    label(cell, "met1", "vss", 0.3, 0.33, 0, 0, right, 0.66)
    return cell


def draw_pz_caps(layout):
    # cpz (A) and cf (B) common-centroid in two rows, top plates on rs_in and vg
    return cap_array(layout, "pz_caps", CPZ_SIDE, ["BAAB", "ABBA"],
                     {"A": ("rs_in", "in", "left"), "B": ("vg", "pz", "right")})
