from draw import (PROBE_L, PROBE_W, box, cap_array, channel, close_channel, drop, hwire, jump, label, res_m1,
                  snap, string_band, string_segments, string_tap, top_pin, vwire)
from trim_switch import STRING_CHANNEL_Y, STRING_GATES, switch_row

# units from a tt operating point of the kit's model at 25 C
R2X_W, R2X_L = 2.0, 3.47      # r/12 of r21, 749.6 ohm
RC_W, RC_L = 4.0, 1.36        # a switch's on-resistance in each segment, 210 ohm
C2X_SIDE = 9.19               # 0.1750 pF, c21 / 20 and c22 / 9


def draw_sk_strings(layout, band_x=9.3):
    cell = layout.create_cell("sk_strings")
    nets = ["vss", "lp", "r21_4c", "r21_a", "r21_6c", "r21_b", "mid", "r22_4c", "r22_a", "r22_6c", "r22_b",
            "sk"]
    chan = channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = switch_row(cell, chan, 1.5, [
        ("trim", (10, 28), "lp", "r21_a", "t1_b", "t1"),
        ("trim", (10, 28), "r21_a", "r21_b", "t0_b", "t0"),
        ("trim", (10, 28), "mid", "r22_a", "t1_b", "t1"),
        ("trim", (10, 28), "r22_a", "r22_b", "t0_b", "t0"),
        ("hold", "mid"),
        ("hold", "sk")])
    drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(chan["top"] + 0.6 + 2.28)

    # r21 (A) and r22 (B) in ABBA order between dummies, centroids 1/15 of a pitch apart; each
    # string is counted from its top end and broken where its segments take their extra resistor
    units = string_band(cell, band_x, yb, R2X_W, R2X_L, "D" + "ABBA" * 7 + "BA" + "D")
    r21 = string_segments(cell, units, "A", "top", {"bottom": yb - 1.5, "top": yb + R2X_L + 1.5}, (9, 2, 4))
    r22 = string_segments(cell, units, "B", "top", {"bottom": yb - 0.7, "top": yb + R2X_L + 0.7}, (9, 2, 4))
    for segments, name, end_net in ((r21, "r21", "lp"), (r22, "r22", "mid")):
        base, t0, t1 = segments
        for node, net in ((base[9], "_b"), (t0[0], "_6c"), (t0[2], "_a"), (t1[0], "_4c"), (t1[4], None)):
            string_tap(cell, chan, node, name + net if net else end_net)
    for unit in units:
        if unit["char"] == "D":
            drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2)

    # segment resistors under the channel in ABBA order, t1's outside, between dummies;
    # each joins its inner node at the top and its switch node through a riser on the right
    extra = string_band(cell, snap(end + 1.3), 3.5, RC_W, RC_L, "DCCCCD", space=1.2)
    for unit, (inner, outer) in zip(extra[1:-1], (("r21_4c", "r21_a"), ("r22_4c", "r22_a"),
                                                  ("r22_6c", "r22_b"), ("r21_6c", "r21_b"))):
        drop(cell, chan, inner, unit["cx"], unit["top"][1] + 0.2)
        riser = snap(unit["x"] + RC_W + 0.6)
        box(cell, "met1", unit["bottom"][2], 2.0, riser + 0.165, 2.6)
        drop(cell, chan, outer, riser, 2.3)
    for unit in (extra[0], extra[-1]):
        box(cell, "met1", unit["bottom"][0], 0.33, unit["bottom"][2], unit["bottom"][3])

    # mid and skin on top of the first units, lp and mid up the left side, sk up the right
    upper = snap(yb + R2X_L + 2.28 + 0.6)
    top = snap(upper + 2.4)
    first_a, first_b = r21[0][0][0], r22[0][0][0]
    vwire(cell, "met1", first_a["cx"], first_a["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    vwire(cell, "met1", first_b["cx"], first_b["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    xl, xm = snap(band_x - 1.8), snap(band_x - 1.0)
    drop(cell, chan, "lp", xl, top - 0.5)
    drop(cell, chan, "mid", xm, upper)
    jump(cell, xm, upper, "met1", "met2", 0.33)
    jump(cell, first_a["cx"], upper, "met1", "met2", 0.33)
    hwire(cell, "met2", xm, first_a["cx"], upper, 0.4, ends=0)
    band_end = units[-1]["box"][2]
    xs = snap(band_end + 0.8)
    drop(cell, chan, "sk", xs, top - 0.5)
    res_m1(cell, xs + 0.6, upper, PROBE_W, PROBE_L, end=0.6)
    vwire(cell, "met1", xs + 2.9, upper + 0.5, top - 0.5, 0.33, ends=0)
    right = max(extra[-1]["box"][2] + 0.5, xs + 3.6)
    close_channel(cell, chan, 0, right, STRING_GATES)
    for name, x in (("lp", xl), ("mid", first_a["cx"]), ("skin", first_b["cx"]), ("sk", xs),
                    ("drive", xs + 2.9)):
        top_pin(cell, name, x, top)

    # vss rail
    box(cell, "met1", 0, 0, right, 0.66)
    label(cell, "met1", "vss", 0.3, 0.33, 0, 0, right, 0.66)
    return cell


def draw_sk_caps(layout):
    # c21 (A, 20 units) centred exactly, c22 (B, 9 units) on the middle unit and four mirrored
    # pairs, so its centroid sits 1/18 of a pitch left; the spare middle place is a dummy
    return cap_array(layout, "sk_caps", C2X_SIDE,
                     ["AAABAA", "ABAABA", "BABDAB", "ABAABA", "AABAAA"],
                     {"A": ("mid", "sk", "left"), "B": ("skin", "vss", "right")})
