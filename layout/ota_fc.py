from draw import (balanced_order, box, cap_mim, guard_ring, hwire, jump, label, mos, mos_pair, mos_row,
                  stacked_resistors, supply_rail, via, vwire)

WIRE = 0.3

# res_high_po string of the pmos cascode bias
RES_UNITS = 12
RES_LENGTH = 16.26
RES_WIDTH = 1.0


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
    sinks = mos_row(cell, n, 32.0, y_low, 3, 3, ["mirror", "mirror", None, "mirror", "mirror"],
                    ["sink_mirror", "vss", "sink_out", "sink_out", "vss", "sink_mirror"], tie={"vss": rail_low},
                    dummy_tie=rail_low, group="sinks",
                    halves={"sink_mirror": "A", "sink_out": "B"})

    # input pair in its guard ring, ending in A so that da leaves clear of the db bar
    pair = mos_pair(cell, nlvt, 4.0, 8.5, 10, 1, 4, "BAABABBA")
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

    # pmos current sources and their bias devices
    y_top = 23.2
    source_strips = ["vdd"]
    for unit in balanced_order(4):
        source_strips += ["fold_mirror" if unit == "A" else "fold_out", "vdd"]
    bottom = {"bias_p": "bottom"}
    sources = mos_row(cell, p, 6.0, y_top, 10, 2, ["bias_p"] * 16, source_strips, side=bottom,
                      tie={"vdd": rail_high}, dummy_tie=rail_high, group="sources",
                      halves={"fold_mirror": "A", "fold_out": "B"})
    bias_p_sources = mos_row(cell, p, 50.0, y_top, 3, 2, ["bias_p"] * 2, ["casc_n", "vdd", "casc_p"],
                             side=bottom, dummies=0, tie={"vdd": rail_high})
    diode_p = mos_row(cell, p, 56.5, y_top, 10.1, 2, ["bias_p"] * 2, ["vdd", "bias_p", "vdd"],
                      side=bottom, dummies=0, tie={"vdd": rail_high})
    off_p = mos_row(cell, p, 62.5, y_top, 2, 0.15, ["pd_b"], ["bias_p", "vdd"], side={"pd_b": "bottom"},
                    dummies=0, tie={"vdd": rail_high})
    box(cell, "nwell", 5.8, y_top - 0.2, 63.9, vdd_y2)

    # bias resistor string and load capacitor
    resistor_x = 56.2
    res_first, res_last = stacked_resistors(cell, resistor_x, 2.5, RES_UNITS, RES_LENGTH, RES_WIDTH)
    cap_x, cap_y = 79.0, 2.3
    load = cap_mim(cell, cap_x, cap_y, 20.0, 20.0)

    # ib, pd and casc_n at the power-down switches
    ib_bar = off_n["strip"]["ib"]
    box(cell, "met2", 0, ib_bar[1], bias_n["strip"]["ib"][2], ib_bar[3])
    label(cell, "met2", "ib", 0.2, (ib_bar[1] + ib_bar[3]) / 2, 0, ib_bar[1], 0.4, ib_bar[3])
    pd_pad = off_n["gate"]["pd"]
    pd_y = (pd_pad[1] + pd_pad[3]) / 2
    jump(cell, pd_pad[0] + 0.16, pd_y, "met1", "met2", 0.32, pd_pad[3] - pd_pad[1])
    box(cell, "met2", 0, pd_pad[1], pd_pad[0] + 0.32, pd_pad[3])
    label(cell, "met2", "pd", 0.2, pd_y, 0, pd_pad[1], 0.4, pd_pad[3])
    run_y = 1.05
    casc_n_bar = off_n["strip"]["casc_n"]
    box(cell, "met2", casc_n_bar[0], run_y - 0.15, casc_n_bar[2], casc_n_bar[3])
    hwire(cell, "met2", casc_n_bar[0] + 0.15, 53.8, run_y, WIRE)

    # ib diode, tail up to the pair, bias_p out past the ring
    ib_strip = bias_n["strip"]["ib"]
    ib_pad = bias_n["gate"]["ib"]
    box(cell, "met1", ib_strip[0], y_low + 4, ib_pad[0] + 0.3, ib_pad[3])
    tail_y1 = (bias_n["strip"]["tail"][1] + bias_n["strip"]["tail"][3]) / 2
    tail_y2 = (pair["s"][1] + pair["s"][3]) / 2
    for x in (10.5, 15.5, 20.5):
        vwire(cell, "met2", x, tail_y1, tail_y2, WIRE)
    bias_bar = bias_n["strip"]["bias_p"]
    bias_y = (bias_bar[1] + bias_bar[3]) / 2
    channel_x = 30.5
    box(cell, "met2", bias_bar[0], bias_bar[1], channel_x + 0.16, bias_bar[3])
    jump(cell, channel_x, bias_y, "met1", "met2", 0.32)
    vwire(cell, "met1", channel_x, bias_y, 21.2, WIRE)
    jump(cell, channel_x, 21.2, "met1", "met2", 0.32)
    line = sources["gate"]["bias_p"]
    line_y = (line[1] + line[3]) / 2
    vwire(cell, "met2", channel_x, 21.2, line_y, WIRE)
    jump(cell, channel_x, line_y, "met1", "met2", 0.32, line[3] - line[1])

    # pair gates to the left edge
    for name, pad in (("inp", pair["ga"]), ("inn", pair["gb"])):
        y = (pad[1] + pad[3]) / 2
        jump(cell, pad[0] + 0.16, y, "met1", "met2", 0.32, pad[3] - pad[1])
        box(cell, "met2", 0, pad[1], pad[0] + 0.32, pad[3])
        label(cell, "met2", name, 0.2, y, 0, pad[1], 0.4, pad[3])

    # fold nodes: pair drains, current sources, pmos cascode sources and wells
    fm_y = (sources["strip"]["fold_mirror"][1] + sources["strip"]["fold_mirror"][3]) / 2
    fo_y = (sources["strip"]["fold_out"][1] + sources["strip"]["fold_out"][3]) / 2
    da = pair["da"]
    vwire(cell, "met2", da[2] - 0.13, (da[1] + da[3]) / 2, fm_y, WIRE)
    db = pair["db"]
    jog_y = 21.75
    vwire(cell, "met2", 17.0, (db[1] + db[3]) / 2, jog_y, WIRE)
    jump(cell, 17.0, jog_y, "met1", "met2", 0.32)
    out_x = (casc_p_out["s"][0] + casc_p_out["s"][2]) / 2
    mirror_x = (casc_p_mirror["s"][0] + casc_p_mirror["s"][2]) / 2
    hwire(cell, "met1", 17.0, out_x, jog_y, WIRE)
    jump(cell, out_x, jog_y, "met1", "met2", 0.32)
    for device, x, y in ((casc_p_mirror, mirror_x, fm_y), (casc_p_out, out_x, fo_y)):
        source_y = (device["s"][1] + device["s"][3]) / 2
        vwire(cell, "met2", x, source_y, y, WIRE)
        jump(cell, x, (device["body"][1] + device["body"][3]) / 2, "met1", "met2", 0.32)

    # cascode drains: mirror and out
    for device, lower, x in ((casc_p_mirror, casc_n_mirror["strip"]["mirror"], mirror_x),
                             (casc_p_out, casc_n_out["strip"]["out"], out_x)):
        vwire(cell, "met2", x, (device["d"][1] + device["d"][3]) / 2, (lower[1] + lower[3]) / 2, WIRE)
    mirror_bar = casc_n_mirror["strip"]["mirror"]
    mirror_y = (mirror_bar[1] + mirror_bar[3]) / 2
    box(cell, "met2", mirror_bar[0], mirror_bar[1], 38.46, mirror_bar[3])
    jump(cell, 38.3, mirror_y, "met1", "met2", 0.32)
    sink_pad = sinks["gate"]["mirror"]
    vwire(cell, "met1", 38.3, mirror_y, (sink_pad[1] + sink_pad[3]) / 2, WIRE)

    # cascode sources down to the sinks
    for upper, lower in ((casc_n_mirror["strip"]["sink_mirror"], sinks["strip"]["sink_mirror"]),
                         (casc_n_out["strip"]["sink_out"], sinks["strip"]["sink_out"])):
        x = upper[0] + 0.13
        vwire(cell, "met2", x, (upper[1] + upper[3]) / 2, (lower[1] + lower[3]) / 2, WIRE)

    # casc_n: cascode gates, diode, source and switch
    diode_pad = diode_nc["gate"]["casc_n"]
    box(cell, "met1", casc_n_mirror["gate"]["casc_n"][0], diode_pad[1], diode_pad[2], diode_pad[3])
    diode_strip = diode_nc["strip"]["casc_n"]
    box(cell, "met1", diode_strip[0], y_diode + 0.9, diode_pad[0] + 0.3, diode_pad[3])
    diode_y = (diode_pad[1] + diode_pad[3]) / 2
    vwire(cell, "met2", 53.8, run_y, diode_y, WIRE)
    jump(cell, 53.8, diode_y, "met1", "met2", 0.32, diode_pad[3] - diode_pad[1])
    source_bar = bias_p_sources["strip"]["casc_n"]
    box(cell, "met2", 49.24, source_bar[1], source_bar[2], source_bar[3])
    vwire(cell, "met2", 49.4, (source_bar[1] + source_bar[3]) / 2, 19.9, WIRE)
    jump(cell, 49.4, 19.9, "met1", "met2", 0.32)
    vwire(cell, "met1", 49.4, 19.9, diode_y, WIRE)

    # casc_p: cascode gates, resistor head and its source
    gate = casc_p_mirror["g"]
    gate_y = (gate[1] + gate[3]) / 2
    box(cell, "met1", gate[0], gate[1], 57.0, gate[3])
    box(cell, "met1", res_last[0], res_last[1], 57.0, gate[3])
    source_bar = bias_p_sources["strip"]["casc_p"]
    box(cell, "met2", source_bar[0], source_bar[1], 55.66, source_bar[3])
    vwire(cell, "met2", 55.5, (source_bar[1] + source_bar[3]) / 2, gate_y, WIRE)
    jump(cell, 55.5, gate_y, "met1", "met2", 0.32, gate[3] - gate[1])
    box(cell, "met1", res_first[0], 0.4, res_first[0] + 0.8, res_first[3])

    # bias_p gate line, diode and power-down switch
    box(cell, "met1", line[0], line[1], diode_p["gate"]["bias_p"][2], line[3])
    diode_strip = diode_p["strip"]["bias_p"]
    diode_x = (diode_strip[0] + diode_strip[2]) / 2
    box(cell, "met1", diode_x - 0.13, line[1], diode_x + 0.13, y_top + 0.1)
    switch_bar = off_p["strip"]["bias_p"]
    box(cell, "met2", diode_x - 0.16, switch_bar[1], switch_bar[2], switch_bar[3])
    jump(cell, diode_x, (switch_bar[1] + switch_bar[3]) / 2, "met1", "met2", 0.32)
    pd_b_pad = off_p["gate"]["pd_b"]
    pd_b_y = (pd_b_pad[1] + pd_b_pad[3]) / 2
    box(cell, "met1", pd_b_pad[0], pd_b_pad[1], 64.26, pd_b_pad[3])
    jump(cell, 64.1, pd_b_y, "met1", "met2", 0.32, pd_b_pad[3] - pd_b_pad[1])
    vwire(cell, "met2", 64.1, pd_b_y, vdd_y2 - 0.15, WIRE)
    label(cell, "met2", "pd_b", 64.1, vdd_y2 - 0.2, 63.95, vdd_y2 - 0.4, 64.25, vdd_y2)

    # out: cascode drains to the capacitor's bottom plate and the right edge
    out_bar = casc_p_out["d"]
    out_y = (out_bar[1] + out_bar[3]) / 2
    hwire(cell, "met2", out_bar[2] - 0.3, 77.45, out_y, WIRE)
    box(cell, "met3", 77.2, out_y - 0.5, load["bottom"][0] + 0.1, out_y + 0.5)
    via(cell, "via2", 77.3, out_y - 0.45, 78.35, out_y + 0.45)
    pin_y = 23.4
    vwire(cell, "met2", 77.45, out_y, pin_y, WIRE)
    hwire(cell, "met2", 77.45, width - 0.15, pin_y, WIRE)
    label(cell, "met2", "out", width - 0.2, pin_y, width - 0.4, pin_y - 0.15, width, pin_y + 0.15)

    # capacitor top plate down to the vss rail
    box(cell, "met4", 87.5, 0.1, 90.5, load["top"][1] + 0.1)
    jump(cell, 89.0, 0.4, "met1", "met4", 3.0, 0.6)

    # supply rails
    supply_rail(cell, "p", 0, width, 0, 0.8)
    supply_rail(cell, "n", 0, width, vdd_y1, vdd_y2, tap_span=(6.0, 63.7))
    label(cell, "met1", "vss", 1.0, 0.4, 0, 0, width, 0.8)
    label(cell, "met1", "vdd", 1.0, rail_high, 0, vdd_y1, width, vdd_y2)

    return cell
