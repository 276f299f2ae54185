from draw import (PROBE_L, PROBE_W, box, cap_array, channel, close_channel, drop, label, res_m1, snap,
                  string_band, string_series, string_tap, top_pin, vwire)
from trim_switch import STRING_CHANNEL_Y, STRING_GATES, switch_row

# units from a tt operating point of the kit's model at 25 C
R1X_W, R1X_L = 2.0, 5.89      # r/12 of r11, 1.133 k
C1_SIDE = 15.015              # 0.4608 pF, half of c1


def draw_lpf_strings(layout, band_x=2.0):
    cell = layout.create_cell("lpf_strings")
    nets = ["vss", "r11_b", "r11_a", "r12_b", "r12_a", "vg", "lp"]
    chan = channel(STRING_CHANNEL_Y, STRING_GATES + nets)
    end = switch_row(cell, chan, 1.5, [
        ("trim", 40, "r11_b", "r11_a", "t0_b", "t0"),
        ("trim", 40, "r11_a", "vg", "t1_b", "t1"),
        ("trim", 20, "r12_b", "r12_a", "t0_b", "t0"),
        ("trim", 20, "r12_a", "vg", "t1_b", "t1"),
        ("hold", "vg"),
        ("hold", "lp")])
    drop(cell, chan, "vss", 0.5, 0.33)
    yb = snap(chan["top"] + 0.6 + 2.28)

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
            drop(cell, chan, "vss", unit["cx"], unit["bottom"][1] + 0.2)

    # pz on top of the first r11 unit, vg and lp up the right side, probe from lp
    upper = snap(yb + R1X_L + 2.28 + 0.6)
    top = snap(upper + 2.4)
    first = r11[0][0]
    vwire(cell, "met1", first["cx"], first["top"][1] + 0.2, top - 0.5, 0.33, ends=0)
    band_end = units[-1]["box"][2]
    xv, xl = snap(band_end + 0.8), snap(band_end + 1.6)
    drop(cell, chan, "vg", xv, top - 0.5)
    drop(cell, chan, "lp", xl, top - 0.5)
    res_m1(cell, xl + 0.6, upper, PROBE_W, PROBE_L, end=0.6)
    vwire(cell, "met1", xl + 2.9, upper + 0.5, top - 0.5, 0.33, ends=0)
    right = max(end, xl + 3.6)
    close_channel(cell, chan, 0, right, STRING_GATES)
    for name, x in (("pz", first["cx"]), ("vg", xv), ("lp", xl), ("drive", xl + 2.9)):
        top_pin(cell, name, x, top)

    # vss rail
    box(cell, "met1", 0, 0, right, 0.66)
    label(cell, "met1", "vss", 0.3, 0.33, 0, 0, right, 0.66)
    return cell


def draw_lpf_caps(layout):
    # c1 as two units side by side in the dummy ring, top plates on vg
    return cap_array(layout, "lpf_caps", C1_SIDE, ["AA"], {"A": ("vg", "lp", "left")})
