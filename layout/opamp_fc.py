from draw import (balanced_order, bar_to, box, bus_jumper, bus_to, cap_mim, centre, guard_ring, hwire, jump, label,
                  mos_pair, mos_row, snap, supply_rail, vwire)

TRACK = 0.32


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
    pair = mos_pair(cell, nlvt, x_tail, y_pair, 10, 1, 2)
    ring_box = (pair["box"][0] - 0.4, pair["box"][1] - 0.4, pair["box"][2] + 0.4, pair["box"][3] + 0.4)
    ring = guard_ring(cell, *ring_box)
    x_tl = snap(ring_box[2] + 0.41 + 0.6)
    x_sm = x_tl + pitch
    x_mr = x_sm + pitch

    # mirror sinks (one finger per unit, AB|BA) and the nfet cascodes over them
    x_sinks = x_mr + 0.6
    sinks = mos_row(cell, n, x_sinks, y_na, 6, 2, ["mirror", "mirror", None, "mirror", "mirror"],
                    ["sink_mirror", "vss", "sink_out", "sink_out", "vss", "sink_mirror"], tie={"vss": low},
                    dummy_tie=low, group="sinks", halves={"sink_mirror": "A", "sink_out": "B"})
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
    main_strips = ["vdd"]
    for unit in balanced_order(4):
        main_strips += ["fold_mirror" if unit == "A" else "fold_out", "vdd"]
    main_strips += ["vdd"] + ["out", "vdd"] * 6
    main = mos_row(cell, p, x_fo + 0.9, y_pa, 10, 1, ["bias_p"] * 16 + [None] + ["bias_p"] * 12, main_strips,
                   side={"bias_p": "bottom"}, tie={"vdd": y_rail + 0.2}, dummy_tie=y_rail + 0.2,
                   group="sources", halves={"fold_mirror": "A", "fold_out": "B"})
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
    damp = cap_mim(cell, x_cap, 2.4, 11, 11)
    comp = cap_mim(cell, x_cap, damp["bottom"][3] + 2.0, 17.5, 17.5)
    width = max(comp["bottom"][2], damp["bottom"][2])

    # rails
    supply_rail(cell, "p", 0, width, 0, 0.8)
    well_x2 = max(main["box"][2], casc_p["box"][2]) + 0.3
    supply_rail(cell, "n", 0, width, y_rail, y_rail + 1.2, tap_span=(0.2, well_x2 - 0.4))
    label(cell, "met1", "vss", 0.3, 0.4, 0, 0, 1.0, 0.8)
    label(cell, "met1", "vdd", 0.3, y_rail + 0.6, 0, y_rail, 1.0, y_rail + 1.2)
    box(cell, "nwell", 0, y_pb - 1.7, well_x2, y_rail + 0.99)

    # guard ring to vss, pair dummies to the ring
    y_ring = centre(ring[0])[1]
    vwire(cell, "met1", x_vss, low, y_ring, TRACK)
    hwire(cell, "met1", x_vss, ring[0][0] + 0.2, y_ring, TRACK)
    for pad in pair["dummy"]:
        box(cell, "met1", pad[0], pad[1], pad[2], ring[1][1] + 0.2)

    # tail
    a = bar_to(cell, tail["strip"]["tail"], x_tl, TRACK)
    b = bar_to(cell, pair["s"], x_tl, TRACK)
    vwire(cell, "met1", x_tl, a, b, TRACK)

    # fold nodes
    for net, x in (("fold_mirror", x_fm), ("fold_out", x_fo)):
        ys = [bar_to(cell, pair["da" if net == "fold_mirror" else "db"], x, TRACK),
              bar_to(cell, main["strip"][net], x, TRACK),
              bar_to(cell, casc_p["strip"][net], x, TRACK)]
        vwire(cell, "met1", x, min(ys), max(ys), TRACK)

    # mirror and sink nodes
    ys = [bar_to(cell, casc_p["strip"]["mirror"], x_mr, TRACK),
          bar_to(cell, casc_n["strip"]["mirror"], x_mr, TRACK),
          bus_jumper(cell, sinks["gate"]["mirror"], x_mr, TRACK)]
    vwire(cell, "met1", x_mr, min(ys), max(ys), TRACK)
    ys = [bar_to(cell, casc_n["strip"]["sink_mirror"], x_sm, TRACK),
          bar_to(cell, sinks["strip"]["sink_mirror"], x_sm, TRACK)]
    vwire(cell, "met1", x_sm, min(ys), max(ys), TRACK)

    # stage1
    ys = [bar_to(cell, casc_p["strip"]["stage1"], x_st, TRACK),
          bar_to(cell, casc_n["strip"]["stage1"], x_st, TRACK),
          bar_to(cell, off_stage1["strip"]["stage1"], x_st, TRACK),
          bus_jumper(cell, driver["gate"]["stage1"], x_st, TRACK)]
    y_damp = 10.0
    vwire(cell, "met1", x_st, min(ys), max(ys), TRACK)
    jump(cell, x_st, y_damp, "met1", "met2", TRACK)
    tab = (damp["bottom"][0] - 1.0, y_damp - 0.3, damp["bottom"][0] + 0.1, y_damp + 0.3)
    box(cell, "met3", *tab)
    hwire(cell, "met2", x_st, tab[0] + 0.3, y_damp, TRACK)
    jump(cell, tab[0] + 0.3, y_damp, "met2", "met3")

    # sink_out to the compensation capacitor
    y_comp = snap(comp["bottom"][1] + 0.5)
    ys = [bar_to(cell, casc_n["strip"]["sink_out"], x_so, TRACK),
          bar_to(cell, sinks["strip"]["sink_out"], x_so, TRACK), y_comp]
    vwire(cell, "met1", x_so, min(ys), max(ys), TRACK)
    jump(cell, x_so, y_comp, "met1", "met2", TRACK)
    tab = (comp["bottom"][0] - 1.0, y_comp - 0.3, comp["bottom"][0] + 0.1, y_comp + 0.3)
    box(cell, "met3", *tab)
    hwire(cell, "met2", x_so, tab[0] + 0.3, y_comp, TRACK)
    jump(cell, tab[0] + 0.3, y_comp, "met2", "met3")

    # out
    ys = [bar_to(cell, driver["strip"]["out"], x_out, TRACK), bar_to(cell, main["strip"]["out"], x_out, TRACK)]
    vwire(cell, "met1", x_out, min(ys), max(ys), TRACK)
    y_top = centre(comp["top"])[1]
    jump(cell, x_out, y_top, "met1", "met4")
    box(cell, "met4", x_out - 0.25, y_top - 0.5, comp["top"][0] + 1.0, y_top + 0.5)
    y_pin = comp["bottom"][3] + 0.8
    jump(cell, x_out, y_pin, "met1", "met2", TRACK)
    hwire(cell, "met2", x_out, width - TRACK / 2, y_pin, TRACK)
    label(cell, "met2", "out", width - 0.25, y_pin, width - 0.5, y_pin - TRACK / 2, width, y_pin + TRACK / 2)

    # damping capacitor top plate to vss
    x_tie = centre(damp["top"])[0]
    jump(cell, x_tie, 0.4, "met1", "met4")
    box(cell, "met4", x_tie - 0.5, 0.15, x_tie + 0.5, damp["top"][1] + 1.0)

    # casc_n
    ys = [bar_to(cell, off_n["strip"]["casc_n"], x_cn, TRACK),
          bar_to(cell, diode_nc["strip"]["casc_n"], x_cn, TRACK),
          bus_to(cell, diode_nc["gate"]["casc_n"], x_cn, TRACK)]
    y_cn = 23.5
    y_tcn, y_tcp = 28.4, 29.6
    bus = casc_n["gate"]["casc_n"]
    vwire(cell, "met1", bus[0] + 0.3, centre(bus)[1], y_cn, TRACK)
    jump(cell, bus[0] + 0.3, y_cn, "met1", "met2", TRACK)
    hwire(cell, "met2", x_cn, bus[0] + 0.3, y_cn, TRACK)
    jump(cell, x_cn, y_cn, "met1", "met2", TRACK)
    vwire(cell, "met1", x_cn, min(ys), y_tcn, TRACK)
    jump(cell, x_cn, y_tcn, "met1", "met2", TRACK)
    x_jog = snap(source_nc["box"][2] + 0.5)
    bar_to(cell, source_nc["strip"]["casc_n"], x_jog, TRACK)
    vwire(cell, "met1", x_jog, centre(source_nc["strip"]["casc_n"])[1], y_tcn, TRACK)
    jump(cell, x_jog, y_tcn, "met1", "met2", TRACK)
    hwire(cell, "met2", x_cn, x_jog, y_tcn, TRACK)

    # ib
    y_ib = centre(tail["gate"]["ib"])[1]
    a = bar_to(cell, off_n["strip"]["ib"], x_ib_left, TRACK)
    vwire(cell, "met1", x_ib_left, a, y_ib, TRACK)
    jump(cell, x_ib_left, y_ib, "met1", "met2", TRACK)
    ys = [bar_to(cell, ib_diode["strip"]["ib"], x_ib, TRACK)]
    ys += [bus_jumper(cell, row["gate"]["ib"], x_ib, TRACK) for row in (ib_diode, sink_p)]
    ys.append(bus_to(cell, sink_pc["gate"]["ib"], x_ib, TRACK))
    vwire(cell, "met1", x_ib, min(ys), y_ib, TRACK)
    bus_jumper(cell, tail["gate"]["ib"], x_ib, TRACK)
    hwire(cell, "met2", TRACK / 2, x_ib, y_ib, TRACK)
    label(cell, "met2", "ib", 0.25, y_ib, 0, y_ib - TRACK / 2, 0.5, y_ib + TRACK / 2)

    # pd, along the vss rail to the stage1 switch
    bus = off_n["gate"]["pd"]
    y_pd = centre(bus)[1]
    jump(cell, bus[0] + TRACK / 2, y_pd, "met1", "met2", TRACK)
    hwire(cell, "met2", TRACK / 2, bus[0] + TRACK / 2, y_pd, TRACK)
    box(cell, "met2", x_pd - TRACK / 2, low - TRACK / 2, x_pd + TRACK / 2, y_pd)
    hwire(cell, "met2", x_pd, x_pd2, low, TRACK)
    bus = off_stage1["gate"]["pd"]
    box(cell, "met1", bus[0], bus[1], x_pd2 + TRACK / 2, bus[3])
    jump(cell, x_pd2, centre(bus)[1], "met1", "met2", TRACK)
    box(cell, "met2", x_pd2 - TRACK / 2, low, x_pd2 + TRACK / 2, centre(bus)[1])
    label(cell, "met2", "pd", 0.25, y_pd, 0, y_pd - TRACK / 2, 0.5, y_pd + TRACK / 2)

    # bias_p along the pfet gate level
    y_bp = centre(main["gate"]["bias_p"])[1]
    x_bp_jog = snap(off_p["box"][2] + 1.1)
    x_cp_jog = snap(off_p["box"][2] + 0.5)
    x_dp_jog = snap(diode_p["box"][0] - 0.4)
    a = bar_to(cell, sink_p["strip"]["bias_p"], x_bp, TRACK)
    vwire(cell, "met1", x_bp, a, y_bp, TRACK)
    jump(cell, x_bp, y_bp, "met1", "met2", TRACK)
    bus = main["gate"]["bias_p"]
    jump(cell, bus[0] + TRACK / 2, y_bp, "met1", "met2", TRACK)
    hwire(cell, "met2", x_bp_jog, bus[0] + TRACK / 2, y_bp, TRACK)
    for bus in (source_nc["gate"]["bias_p"], diode_p["gate"]["bias_p"]):
        jump(cell, centre(bus)[0], y_bp, "met1", "met2", TRACK)
    for row, x in ((off_p, x_bp_jog), (diode_p, x_dp_jog)):
        a = bar_to(cell, row["strip"]["bias_p"], x, TRACK)
        vwire(cell, "met1", x, a, y_bp, TRACK)
        jump(cell, x, y_bp, "met1", "met2", TRACK)

    # casc_p
    a = bar_to(cell, sink_pc["strip"]["casc_p"], x_cp, TRACK)
    vwire(cell, "met1", x_cp, a, y_tcp, TRACK)
    bus_jumper(cell, casc_p["gate"]["casc_p"], x_cp, TRACK)
    jump(cell, x_cp, y_tcp, "met1", "met2", TRACK)
    hwire(cell, "met2", x_cp_jog, x_cp, y_tcp, TRACK)
    a = bar_to(cell, off_p["strip"]["casc_p"], x_cp_jog, TRACK)
    vwire(cell, "met1", x_cp_jog, y_tcp, a, TRACK)
    jump(cell, x_cp_jog, y_tcp, "met1", "met2", TRACK)
    bus = diode_pc["gate"]["casc_p"]
    x_strip = diode_pc["box"][0] + 0.2 + 0.145
    box(cell, "met1", x_strip - 0.13, bus[1], bus[2], bus[3])
    box(cell, "met1", x_strip - 0.13, bus[1], x_strip + 0.13, y_pa)
    vwire(cell, "met1", centre(bus)[0], y_tcp, centre(bus)[1], TRACK)
    jump(cell, centre(bus)[0], y_tcp, "met1", "met2", TRACK)

    # pd_b
    bus = off_p["gate"]["pd_b"]
    jump(cell, bus[0] + TRACK / 2, y_bp, "met1", "met2", TRACK)
    hwire(cell, "met2", TRACK / 2, bus[0] + TRACK / 2, y_bp, TRACK)
    label(cell, "met2", "pd_b", 0.25, y_bp, 0, y_bp - TRACK / 2, 0.5, y_bp + TRACK / 2)

    # inputs
    for name, bus in (("inn", pair["ga"]), ("inp", pair["gb"])):
        y = centre(bus)[1]
        jump(cell, bus[0] + TRACK / 2, y, "met1", "met2", TRACK)
        hwire(cell, "met2", TRACK / 2, bus[0] + TRACK / 2, y, TRACK)
        label(cell, "met2", name, 0.25, y, 0, y - TRACK / 2, 0.5, y + TRACK / 2)

    return cell
