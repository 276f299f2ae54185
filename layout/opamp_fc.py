from draw import (RES_HEAD_POLY, RES_SPACE, bar_to, box, bus_jumper, cap_mim, centre, grow, guard_ring, hwire, jump,
                  label, mos, mos_pair, mos_row, snap, stacked_resistors, supply_rail, tap, vwire)

TRACK = 0.32
PITCH = 0.6

# res_high_po strings as straight units in series, the pmos cascode gate's as in the schematic.
# Every unit of the tail gate delay brings its own heads, so its 23 units read 148 k against the
# schematic's single 140 k (tt, 25 C), and the delay runs 6% long.
PC_UNITS, PC_LENGTH = 12, 16.26
TAIL_UNITS, TAIL_LENGTH = 23, 18.695


def pin_left(cell, name, y, x2):
    """a port on the left edge, met2 from there to x2"""
    hwire(cell, "met2", TRACK / 2, x2, y, TRACK)
    label(cell, "met2", name, 0.25, y, 0, y - TRACK / 2, 0.5, y + TRACK / 2)


def riser(cell, x, ys):
    vwire(cell, "met1", x, min(ys), max(ys), TRACK)


def draw_opamp_fc(layout):
    cell = layout.create_cell("opamp_fc")
    n, p, nlvt = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
    low = 0.4
    y_low = 1.6

    # resistor column, the tail delay under the cascode gate string
    res_x, res_y = 0.6, 1.1
    tail_gate_end, ib_end = stacked_resistors(cell, res_x, res_y, TAIL_UNITS, TAIL_LENGTH, 1.0, enter="right")
    y_string = res_y + TAIL_UNITS * (1.0 + RES_SPACE)
    casc_p_end, vss_end = stacked_resistors(cell, res_x, y_string, PC_UNITS, PC_LENGTH, 1.0, enter="right")
    # implants joined across the gap between the two strings and down to the rail's tap
    x_string = res_x + PC_LENGTH + 2 * RES_HEAD_POLY
    box(cell, "psdm", res_x - 0.11, y_string - 0.6, x_string + 0.11, y_string)
    box(cell, "rpm", res_x - 0.2, y_string - 0.6, x_string + 0.2, y_string)
    x_res = res_x + TAIL_LENGTH + 2 * RES_HEAD_POLY
    box(cell, "psdm", res_x - 0.11, 0.6, x_res + 0.11, res_y)
    x_fm, x_fo, x_tl, x_tg = (snap(x_res + 0.8 + k * PITCH) for k in range(4))

    # input pair in its guard ring, tail under it
    x_ring = snap(x_tg + 0.55)
    y_pair = 12.5
    pair = mos_pair(cell, nlvt, x_ring + 0.99, y_pair, 20, 0.5, 8)
    ring_box = grow(pair["box"], 0.4)
    ring = guard_ring(cell, *ring_box)
    for pad in pair["dummy"]:
        box(cell, "met1", pad[0], pad[1], pad[2], ring[1][1] + 0.2)
    tail_strips = ["vss" if i % 2 == 0 else "tail" for i in range(9)]
    tail = mos_row(cell, n, x_ring, y_low, 7, 1, ["tail_gate"] * 8, tail_strips, dummies=0, tie={"vss": low})

    # ib mirror, casc_n and ib power-down switches
    x_cn_low = snap(tail["box"][2] + 0.6)
    off_n = mos_row(cell, n, x_cn_low + 0.6, y_low, 1, 0.15, ["pd", "pd"], ["casc_n", "vss", "ib"], dummies=0,
                    tie={"vss": low})
    x_ib = snap(off_n["box"][2] + 0.6)
    ib_diode = mos_row(cell, n, x_ib + 0.6, y_low, 4, 1, ["ib"], ["ib", "vss"], tie={"vss": low}, dummy_tie=low)
    sink_p = mos_row(cell, n, ib_diode["box"][2] + 0.6, y_low, 6, 1, ["ib", "ib"], ["vss", "bias_p", "vss"],
                     tie={"vss": low}, dummy_tie=low)
    x_bp_low = snap(sink_p["box"][2] + 0.6)
    for pad in sink_p["dummy"]:
        box(cell, "met1", pad[0], pad[1], pad[2], ring[0][1] + 0.2)

    # folding column right of the ring: channel, sinks, nfet cascodes, pfet cascodes in their own wells
    x_cn, x_bp, x_fm2, x_mr, x_sm = (snap(ring_box[2] + 0.41 + 0.6 + k * PITCH) for k in range(5))
    x_col = snap(x_sm + 0.6)
    y_sinks, y_cn, y_cp = 11.0, 18.1, 28.1
    sinks = mos_row(cell, n, x_col, y_sinks, 6, 2, ["mirror", "mirror", None, "mirror", "mirror"],
                    ["sink_mirror", "vss", "sink_out", "sink_out", "vss", "sink_mirror"], body="bottom",
                    tie={"vss": y_sinks - 0.8}, group="sinks", halves={"sink_mirror": "A", "sink_out": "B"})
    casc_n = mos_row(cell, n, x_col, y_cn, 8, 0.35, ["casc_n"] * 3 + [None] + ["casc_n"] * 3,
                     ["sink_mirror", "mirror", "sink_mirror", "mirror", "sink_out", "stage1", "sink_out", "stage1"],
                     dummies=0)
    casc_p_mirror = mos(cell, p, x_col, y_cp, 16, 0.5, 2, dummies=0, body="bottom")
    x_gap = snap(casc_p_mirror["well"][2] + 0.635)
    casc_p_out = mos(cell, p, snap(casc_p_mirror["well"][2] + 1.27 + 0.2), y_cp, 16, 0.5, 2, dummies=0,
                     body="bottom")

    # casc_n diode, stage1 power-down and the output driver under the sinks
    diode_nc = mos_row(cell, n, snap(x_cn - 0.45), y_low, 1, 6, ["casc_n"], ["casc_n", "vss"], dummies=0,
                       tie={"vss": low})
    x_pd = snap(diode_nc["box"][2] + 0.6)
    off_stage1 = mos_row(cell, n, x_pd + 0.6, y_low, 1, 0.15, ["pd"], ["stage1", "vss"], dummies=0, tie={"vss": low})
    driver = mos_row(cell, n, off_stage1["box"][2] + 0.6, y_low, 7.5, 0.5, ["stage1"] * 4,
                     ["vss", "out", "vss", "out", "vss"], tie={"vss": low}, dummy_tie=low)
    x_st = snap(max(driver["box"][2], sinks["box"][2], casc_p_out["box"][2]) + 0.6)
    x_so = x_st + PITCH
    box(cell, "met1", driver["dummy"][0][0], driver["dummy"][0][1], driver["dummy"][0][2], sinks["body"][1] + 0.1)

    # damping capacitor at the foot of the stage1 riser, compensation capacitor above it by the sinks;
    # unrelated met3 keeps 1.34 from a capm and 1.2 from a bottom plate
    x_cap = snap(x_so + 1.7)
    damp = cap_mim(cell, x_cap, 2.1, 10.5, 10.5)
    comp = cap_mim(cell, x_cap, damp["bottom"][3] + 1.4, 22.2, 22.2)

    # pfet rows under the vdd rail: folding sources over the pair, bias devices and load over the column
    y_src = 36.2
    source_strips = ["vdd", "fold_mirror", "vdd", "fold_out", "vdd", "vdd", "fold_out", "vdd", "fold_mirror", "vdd"]
    y_rail = 53.95
    rail_mid = y_rail + 0.6
    bottom = {"bias_p": "bottom"}
    sources = mos_row(cell, p, x_ring + 1.0, y_src, 17, 2, ["bias_p"] * 4 + [None] + ["bias_p"] * 4, source_strips,
                      side=bottom, body="bottom", tie={"vdd": rail_mid}, dummy_tie=rail_mid, group="sources",
                      halves={"fold_mirror": "A", "fold_out": "B"})
    source_nc = mos_row(cell, p, snap(sources["box"][2] + 0.6), y_src, 1.1, 1, ["bias_p"], ["vdd", "casc_n"],
                        side=bottom, dummies=0, tie={"vdd": rail_mid})
    y_pfet = 37.8
    source_pc = mos_row(cell, p, snap(x_gap - 2.435), y_pfet, 1.85, 2, ["bias_p"], ["vdd", "casc_p"], side=bottom,
                        dummies=0, tie={"vdd": rail_mid})
    diode_p = mos_row(cell, p, snap(source_pc["box"][2] + 0.8), y_pfet, 9.1, 1, ["bias_p"], ["vdd", "bias_p"],
                      side=bottom, dummies=0, tie={"vdd": rail_mid})
    off_p = mos_row(cell, p, snap(diode_p["box"][2] + 0.8), y_pfet, 2, 0.15, ["pd_b"], ["bias_p", "vdd"],
                    dummies=0, tie={"bias_p": y_pfet - 0.5})
    load = mos_row(cell, p, x_cap, y_pfet, 11.25, 1, ["bias_p"] * 4, ["vdd", "out", "vdd", "out", "vdd"],
                   side=bottom, tie={"vdd": rail_mid}, dummy_tie=rail_mid)
    width = snap(max(comp["bottom"][2], load["box"][2]) + 0.4)

    # rails and the vdd well, clear of the pfet cascode wells
    supply_rail(cell, "p", 0, width, 0, 0.8)
    supply_rail(cell, "n", 0, width, y_rail, y_rail + 1.2, tap_span=(x_ring + 1.2, width - 0.4))
    label(cell, "met1", "vss", 0.3, 0.4, 0, 0, 1.0, 0.8)
    label(cell, "met1", "vdd", 0.3, rail_mid, 0, y_rail, 1.0, y_rail + 1.2)
    well_step = snap(casc_p_mirror["well"][0] - 1.3)
    box(cell, "nwell", sources["well"][0], sources["well"][1], well_step, y_rail + 1.0)
    box(cell, "nwell", well_step, casc_p_mirror["well"][3] + 1.27, width, y_rail + 1.0)
    tap(cell, "n", well_step + 0.5, 49.9, width - 0.5, 50.31)

    # tail gate delay and ring to vss
    a = centre(tail_gate_end)[1]
    hwire(cell, "met1", tail_gate_end[2] - 0.2, x_tg, a, TRACK)
    riser(cell, x_tg, [a, bus_jumper(cell, tail["gate"]["tail_gate"], x_tg, TRACK)])
    b = centre(vss_end)[1]
    jump(cell, vss_end[2] - 0.3, b, "met1", "met2", TRACK)
    hwire(cell, "met2", vss_end[2] - 0.3, x_tg, b, TRACK)
    jump(cell, x_tg, b, "met1", "met2", TRACK)
    y_ring_top = centre(ring[1])[1]
    riser(cell, x_tg, [b, y_ring_top])
    hwire(cell, "met1", x_tg, ring[1][0] + 0.2, y_ring_top, TRACK)

    # tail to the common source
    riser(cell, x_tl, [bar_to(cell, tail["strip"]["tail"], x_tl, TRACK), bar_to(cell, pair["s"], x_tl, TRACK)])

    # fold nodes: pair drains up the left to the sources, across the column to the pfet cascodes
    riser(cell, x_fm, [bar_to(cell, pair["da"], x_fm, TRACK), bar_to(cell, sources["strip"]["fold_mirror"], x_fm, TRACK)])
    riser(cell, x_fo, [bar_to(cell, pair["db"], x_fo, TRACK), bar_to(cell, sources["strip"]["fold_out"], x_fo, TRACK)])
    riser(cell, x_fm2, [bar_to(cell, pair["da"], x_fm2, TRACK), bar_to(cell, casc_p_mirror["s"], x_fm2, TRACK)])
    riser(cell, x_gap, [bar_to(cell, pair["db"], x_gap, TRACK), bar_to(cell, casc_p_out["s"], x_gap, TRACK)])
    for device in (casc_p_mirror, casc_p_out):
        x = centre(device["body"])[0]
        y = centre(device["body"])[1]
        jump(cell, x, y, "met1", "met2", TRACK)
        vwire(cell, "met2", x, y, centre(device["s"])[1], TRACK)

    # mirror and sink_mirror
    riser(cell, x_mr, [bus_jumper(cell, sinks["gate"]["mirror"], x_mr, TRACK),
                       bar_to(cell, casc_n["strip"]["mirror"], x_mr, TRACK),
                       bar_to(cell, casc_p_mirror["d"], x_mr, TRACK)])
    riser(cell, x_sm, [bar_to(cell, sinks["strip"]["sink_mirror"], x_sm, TRACK),
                       bar_to(cell, casc_n["strip"]["sink_mirror"], x_sm, TRACK)])

    # stage1
    ys = [bar_to(cell, casc_p_out["d"], x_st, TRACK), bar_to(cell, casc_n["strip"]["stage1"], x_st, TRACK),
          bar_to(cell, off_stage1["strip"]["stage1"], x_st, TRACK),
          bus_jumper(cell, driver["gate"]["stage1"], x_st, TRACK)]
    riser(cell, x_st, ys)
    y_damp = snap(centre(damp["bottom"])[1] + 3.0)
    jump(cell, x_st, y_damp, "met1", "met3")
    hwire(cell, "met3", x_st, damp["bottom"][0] + 0.3, y_damp, 0.4)

    # sink_out to the compensation capacitor
    y_comp = snap(comp["bottom"][1] + 1.0)
    riser(cell, x_so, [bar_to(cell, sinks["strip"]["sink_out"], x_so, TRACK),
                       bar_to(cell, casc_n["strip"]["sink_out"], x_so, TRACK), y_comp])
    jump(cell, x_so, y_comp, "met1", "met3")
    hwire(cell, "met3", x_so, comp["bottom"][0] + 0.3, y_comp, 0.4)

    # out: driver up to the compensation capacitor's top plate, load down to it, port on the right edge
    y_out = centre(driver["strip"]["out"])[1]
    box(cell, "met2", driver["strip"]["out"][0], driver["strip"]["out"][1], x_so + TRACK / 2, driver["strip"]["out"][3])
    jump(cell, x_so, y_out, "met2", "met4")
    y_top = snap(comp["top"][1] + 3.0)
    vwire(cell, "met4", x_so, y_out, y_top, 0.5)
    hwire(cell, "met4", x_so, comp["top"][0] + 0.5, y_top, 0.5)
    load_out = load["strip"]["out"]
    x_load = snap(load_out[2] + 0.2)
    y_load = centre(load_out)[1]
    box(cell, "met2", load_out[0], load_out[1], width, load_out[3])
    jump(cell, x_load, y_load, "met2", "met4", 0.5)
    vwire(cell, "met4", x_load, y_load, comp["top"][3] - 1.0, 0.5)
    label(cell, "met2", "out", width - 0.25, y_load, width - 0.5, load_out[1], width, load_out[3])

    # damping capacitor's top plate to the vss rail
    x_tie = centre(damp["top"])[0]
    jump(cell, x_tie, 0.4, "met1", "met4")
    box(cell, "met4", x_tie - 0.5, 0.15, x_tie + 0.5, damp["top"][1] + 1.0)

    # casc_n: switch, diode, cascode gates and source
    a = bar_to(cell, off_n["strip"]["casc_n"], x_cn_low, TRACK)
    y_cn_track = 10.6
    riser(cell, x_cn_low, [a, y_cn_track])
    jump(cell, x_cn_low, y_cn_track, "met1", "met2", TRACK)
    hwire(cell, "met2", x_cn_low, x_cn, y_cn_track, TRACK)
    jump(cell, x_cn, y_cn_track, "met1", "met2", TRACK)
    bus = diode_nc["gate"]["casc_n"]
    x_strip = diode_nc["box"][0] + 0.145
    box(cell, "met1", x_strip - 0.13, bus[1], bus[2], bus[3])
    box(cell, "met1", x_strip - 0.13, y_low + 0.5, x_strip + 0.13, bus[3])
    riser(cell, x_cn, [centre(bus)[1], bus_jumper(cell, casc_n["gate"]["casc_n"], x_cn, TRACK),
                       bar_to(cell, source_nc["strip"]["casc_n"], x_cn, TRACK)])

    # bias_p: sink, sources' gates, bias pfets, load and power-down switch
    a = bar_to(cell, sink_p["strip"]["bias_p"], x_bp_low, TRACK)
    y_bp_track = 9.95
    riser(cell, x_bp_low, [a, y_bp_track])
    jump(cell, x_bp_low, y_bp_track, "met1", "met2", TRACK)
    hwire(cell, "met2", x_bp_low, x_bp, y_bp_track, TRACK)
    jump(cell, x_bp, y_bp_track, "met1", "met2", TRACK)
    y_jumper = bus_jumper(cell, sources["gate"]["bias_p"], x_bp, TRACK)
    jump(cell, centre(source_nc["gate"]["bias_p"])[0], y_jumper, "met1", "met2", TRACK)
    y_line = centre(diode_p["gate"]["bias_p"])[1]
    riser(cell, x_bp, [y_bp_track, y_jumper, y_line])
    box(cell, "met1", x_bp - TRACK / 2, diode_p["gate"]["bias_p"][1], load["gate"]["bias_p"][0] + 0.1,
        diode_p["gate"]["bias_p"][3])
    diode_strip = diode_p["strip"]["bias_p"]
    box(cell, "met1", diode_strip[0], diode_p["gate"]["bias_p"][1], diode_strip[2], y_pfet + 0.5)

    # off_p's vdd strip up to the rail
    x_vdd = snap(off_p["box"][2] + 0.45)
    a = bar_to(cell, off_p["strip"]["vdd"], x_vdd, TRACK)
    vwire(cell, "met1", x_vdd, a, rail_mid, TRACK)

    # casc_p: string end along the top of the ring, source, cascode gates
    y_cp_track = 34.5
    a = centre(casc_p_end)[1]
    x_end = casc_p_end[2] - 0.3
    jump(cell, x_end, a, "met1", "met2", TRACK)
    vwire(cell, "met2", x_end, a, y_cp_track, TRACK)
    hwire(cell, "met2", x_end, x_gap, y_cp_track, TRACK)
    gates = (casc_p_mirror["g"], casc_p_out["g"])
    box(cell, "met1", gates[0][2] - 0.1, gates[0][1], gates[1][0] + 0.1, gates[0][3])
    y_gates = centre(gates[0])[1]
    jump(cell, x_gap, y_gates, "met1", "met2", TRACK)
    pc_bar = source_pc["strip"]["casc_p"]
    vwire(cell, "met2", x_gap, y_cp_track, centre(pc_bar)[1], TRACK)

    # ports on the left edge
    y_ib = centre(sink_p["gate"]["ib"])[1]
    pin_left(cell, "ib", y_ib, x_ib)
    ys = [y_ib, bar_to(cell, off_n["strip"]["ib"], x_ib, TRACK), bar_to(cell, ib_diode["strip"]["ib"], x_ib, TRACK)]
    ys += [bus_jumper(cell, row["gate"]["ib"], x_ib, TRACK) for row in (ib_diode, sink_p)]
    jump(cell, x_ib, y_ib, "met1", "met2", TRACK)
    riser(cell, x_ib, ys)
    jump(cell, 0.3, y_ib, "met1", "met2", TRACK)
    riser(cell, 0.3, [y_ib, centre(ib_end)[1]])
    hwire(cell, "met1", 0.3, ib_end[0] + 0.2, centre(ib_end)[1], TRACK)

    bus = off_n["gate"]["pd"]
    y_pd = centre(bus)[1]
    pin_left(cell, "pd", y_pd, bus[0] + TRACK / 2)
    jump(cell, bus[0] + TRACK / 2, y_pd, "met1", "met2", TRACK)
    box(cell, "met2", 0.4 - TRACK / 2, low, 0.4 + TRACK / 2, y_pd)
    hwire(cell, "met2", 0.4, x_pd, low, TRACK)
    bus = off_stage1["gate"]["pd"]
    box(cell, "met1", x_pd - TRACK / 2, bus[1], bus[2], bus[3])
    jump(cell, x_pd, centre(bus)[1], "met1", "met2", TRACK)
    box(cell, "met2", x_pd - TRACK / 2, low, x_pd + TRACK / 2, centre(bus)[1])

    for name, bus in (("inn", pair["ga"]), ("inp", pair["gb"])):
        y = centre(bus)[1]
        jump(cell, bus[0] + TRACK / 2, y, "met1", "met2", TRACK)
        pin_left(cell, name, y, bus[0] + TRACK / 2)

    y_pd_b = snap(y_rail - 0.35)
    bus = off_p["gate"]["pd_b"]
    pin_left(cell, "pd_b", y_pd_b, bus[0] + TRACK / 2)
    vwire(cell, "met2", bus[0] + TRACK / 2, centre(bus)[1], y_pd_b, TRACK)
    jump(cell, bus[0] + TRACK / 2, centre(bus)[1], "met1", "met2", TRACK)

    return cell
