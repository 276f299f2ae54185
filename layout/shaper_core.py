import csv
import os
import sys

import klayout.db as db

from draw import box, finger_table, hwire, jump, label, pins, place, snap, vwire
from lpf1 import draw_lpf_caps, draw_lpf_strings
from opamp_fc import draw_opamp_fc
from ota_fc import draw_ota_fc
from pz_stage import draw_pz_caps, draw_pz_strings
from sallen_key import draw_sk_caps, draw_sk_strings

WIRE = 0.4         # met2 and met3 signal width
PAD = 0.5          # via landing, keeps a lone met3 pad over its minimum area
PITCH = 1.0        # track pitch on met3
STRAP_WIDTH = 2.0        # vss strap width on met4
GAP = 6.0          # space between the stage columns, vss strap in the middle
STEP_PITCH = 0.7   # met2 steps between the levels of two groups
MARGIN = 7.0       # left and right edges of the core
METALS = ["met1", "met2", "met3", "met4"]
FINGER_COLUMNS = ["block", "group", "half", "device", "finger", "w_um", "l_um", "sa_um", "sb_um"]

# column plans: amplifier pin nets, channel order left of the amplifier (left to right) and right
# of it, offsets of the passives from the amplifier's left edge, and orientation.
# Each vg, mid and skin vertical has a quiet neighbour and its stub crosses no digital riser.
# The ota_fc ib pin sits 0.69 from pd, too close for two met3 stubs, so ib takes met1 (low_pins).
STAGES = [
    {"amp": "opamp_fc", "strings": "pz_strings", "caps": "pz_caps",
     "pins": {"inp": "vbl", "inn": "pz_vg", "out": "pz_drive", "ib": "ib_pz", "pd": "hold", "pd_b": "hold_b"},
     "strings_pins": {"in": "in", "rs_in": "pz_rs_in", "vg": "pz_vg", "pz": "pz", "drive": "pz_drive"},
     "caps_pins": {"pz": "pz", "in": "in", "rs_in": "pz_rs_in", "vg": "pz_vg"},
     "left": ["in", "pz_rs_in", "pz", "pz_vg", "vbl", "ib_pz", "hold_b", "hold"], "right": ["pz_drive"],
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
G1 = {"in": 0, "pz_rs_in": 1, "pz_vg": 2, "pz_drive": 3, "pz": 4,
           "lp_vg": 0, "lp_drive": 1, "lp": 2,
           "sk_mid": 0, "sk_skin": 1, "sk": 3, "sk_drive": 0}
# vss tracks on both sides keep the hold lines' edges off the G1 signal tracks, the bias lines and
# vbl, the reference of every stage
BUS = ["vss", "hold_b", "hold", "vss", "ib_sk", "ib_lp", "ib_pz", "vbl"]
G2 = {"in": 0, "pz_rs_in": 1, "pz": 2, "pz_vg": 3, "lp": 0, "lp_vg": 1,
           "sk_skin": 0, "hold_b": 0, "sk_mid": 1, "sk": 2}
SHARED = ["vbl", "t0", "t0_b", "t1", "hold", "t1_b"]
# level group of each column, two groups: the pole-zero column stands alone over its tall strings
GROUPS = [0, 1, 1]


def draw_shaper_core(layout):
    top = layout.create_cell("shaper_core")
    amps = {"opamp_fc": draw_opamp_fc(layout), "ota_fc": draw_ota_fc(layout)}
    passives = [draw_pz_strings, draw_lpf_strings, draw_sk_strings, draw_pz_caps, draw_lpf_caps, draw_sk_caps]
    cells = {}
    for draw in passives:
        cell = draw(layout)
        cells[cell.name] = cell
    cells.update(amps)

    # levels of each group of columns: strings, G1 tracks and the bus
    levels = []
    for group in range(max(GROUPS) + 1):
        stages = [stage for stage, member in zip(STAGES, GROUPS) if member == group]
        strings_top = max(cells[stage["strings"]].dbbox().height() for stage in stages)
        g1_base = snap(strings_top + 2.0)
        nets = [net for stage in stages for net in list(stage["strings_pins"].values()) + stage["left"] + stage["right"]]
        g1_count = max(G1[net] for net in nets if net in G1) + 1
        bus_base = snap(g1_base + g1_count * PITCH + 1.0)
        levels.append({"g1": {net: g1_base + k * PITCH for net, k in G1.items()},
                       "bus": [bus_base + k * PITCH for k in range(len(BUS))],
                       "amp_y": snap(bus_base + len(BUS) * PITCH + 1.5)})

    # columns from left to right, each amplifier on its group's bus with its G2 tracks and capacitors above
    x = MARGIN
    placed = []
    for stage, group in zip(STAGES, GROUPS):
        level = levels[group]
        amp = cells[stage["amp"]]
        left = len(stage["left"]) * PITCH + 1.5
        right = len(stage["right"]) * PITCH + 2.5
        amp_x = snap(x + left)
        amp_trans = place(top, amp, amp_x, level["amp_y"])
        amp_box = amp.dbbox().transformed(amp_trans)
        g2_base = snap(amp_box.top + 2.0)
        g2_nets = [net for net in G2 if net in set(stage["caps_pins"].values()) | set(stage["pins"].values())]
        g2_count = max(G2[net] for net in g2_nets) + 1
        boxes = [db.DBox(x, 0, amp_box.right + right, 1)]
        column = {"stage": stage, "group": group, "amp": pins(amp, amp_trans), "amp_box": amp_box,
                  "g2": {net: g2_base + G2[net] * PITCH for net in g2_nets}}
        for part, y in (("strings", 0), ("caps", snap(g2_base + g2_count * PITCH + 1.5))):
            sub = cells[stage[part]]
            offset = stage[part + "_dx"]
            trans = place(top, sub, x if offset is None else snap(amp_x + offset), y,
                               stage[part + "_mirror"])
            column[part] = pins(sub, trans)
            column[part + "_box"] = sub.dbbox().transformed(trans)
            boxes.append(column[part + "_box"])
        assert min(item.left for item in boxes) >= x - 0.001
        column["x1"], column["x2"] = x, max(item.right for item in boxes)
        column["left_x"] = [snap(amp_x - left + 0.75 + k * PITCH) for k in range(len(stage["left"]))]
        column["right_x"] = [snap(amp_box.right + 2.5 + k * PITCH) for k in range(len(stage["right"]))]
        placed.append(column)
        x = snap(column["x2"] + GAP)
    core_right = snap(placed[-1]["x2"] + MARGIN)
    core_top = max(column["caps_box"].top for column in placed)
    wires = []

    def net_box(layer, net, x1, y1, x2, y2):
        box(top, layer, x1, y1, x2, y2)
        wires.append((layer, net, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def net_hwire(layer, net, x1, x2, y, width=WIRE):
        wires.append((layer, net, hwire(top, layer, x1, x2, y, width)))

    def net_vwire(layer, net, x, y1, y2, width=WIRE):
        wires.append((layer, net, vwire(top, layer, x, y1, y2, width)))

    def net_jump(net, x, y, low, high, size=PAD):
        jump(top, x, y, low, high, size)
        half = size / 2
        for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
            wires.append((metal, net, (x - half, y - half, x + half, y + half)))

    bus_y = [{net: level["bus"][k] for k, net in enumerate(BUS)} for level in levels]
    g1_reach = [{} for level in levels]
    bus_reach = [{} for level in levels]
    g2_reach = [{} for column in placed]

    def reach(spans, net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # channel verticals, each from its G1 track or bus track up to its highest pin or G2 track
    for index, column in enumerate(placed):
        stage, amp_box, group = column["stage"], column["amp_box"], column["group"]
        g1_y, g2_y = levels[group]["g1"], column["g2"]
        for side in ("left", "right"):
            for net, x in zip(stage[side], column[side + "_x"]):
                ys = []
                low = bus_y[group][net] if net in BUS else g1_y[net]
                net_jump(net, x, low, "met2", "met3")
                reach(bus_reach[group] if net in BUS else g1_reach[group], net, x)
                upper = net in stage["caps_pins"].values()
                for name in [name for name, pin_net in stage["pins"].items() if pin_net == net]:
                    pin = column["amp"][name]
                    y = snap(pin.center().y)
                    if pin.top > amp_box.top - 0.01 and amp_box.left < pin.left and pin.right < amp_box.right:
                        # a pin on the top edge is reached from its G2 track
                        net_vwire("met2", net, pin.center().x, pin.bottom + 0.1, g2_y[net], 0.3)
                        net_jump(net, pin.center().x, g2_y[net], "met2", "met3")
                        reach(g2_reach[index], net, pin.center().x)
                        upper = True
                        continue
                    if side == "left":
                        edge, land = amp_box.left, snap(amp_box.left - 0.6)
                        net_box("met2", net, edge - 0.85, y - PAD / 2, edge, y + PAD / 2)
                    else:
                        # the amplifiers' capacitors reach their right edge, and met3 keeps 1.34 from capm
                        edge, land = amp_box.right, snap(amp_box.right + 1.5)
                        net_box("met2", net, edge, y - PAD / 2, land + PAD / 2, y + PAD / 2)
                    metal = "met1" if name in stage.get("low_pins", []) else "met3"
                    pair = ("met1", "met2") if metal == "met1" else ("met2", "met3")
                    net_jump(net, land, y, *pair)
                    net_hwire(metal, net, x, land, y)
                    net_jump(net, x, y, *pair)
                    ys.append(y)
                if upper:
                    ys.append(g2_y[net])
                    net_jump(net, x, g2_y[net], "met2", "met3")
                    reach(g2_reach[index], net, x)
                net_vwire("met2", net, x, low, max(ys))

    # strings pins up to G1, capacitor pins down to G2
    for index, column in enumerate(placed):
        stage, g1_y, g2_y = column["stage"], levels[column["group"]]["g1"], column["g2"]
        for pin, net in stage["strings_pins"].items():
            item = column["strings"][pin]
            x = snap(item.center().x)
            net_vwire("met2", net, x, item.bottom + 0.1, g1_y[net], min(WIRE, item.width()))
            net_jump(net, x, g1_y[net], "met2", "met3")
            reach(g1_reach[column["group"]], net, x)
        for pin, net in stage["caps_pins"].items():
            item = column["caps"][pin]
            x = snap(item.center().x)
            net_vwire("met2", net, x, item.top - 0.1, g2_y[net], min(WIRE, item.width()))
            net_jump(net, x, g2_y[net], "met2", "met3")
            reach(g2_reach[index], net, x)

    # A net on both levels steps down on met2 under the first amplifier's right end, over the empty
    # part of the pole-zero strings, its lowest track first, so that the tracks keep their order and
    # the vss shields stay between hold and the rest.
    step_x = snap(placed[0]["amp_box"].right - (len(BUS) + 2) * STEP_PITCH)
    steps = {("g1", "pz"): step_x}
    for k, net in enumerate(BUS):
        steps[("bus", k)] = snap(step_x + (k + 1) * STEP_PITCH)

    def track(net, ys, low, high, x):
        """one net's met3 track, on two levels with its step at x"""
        net_hwire("met3", net, low, x if len(ys) > 1 else high, ys[0])
        if len(ys) > 1:
            net_jump(net, x, ys[0], "met2", "met3")
            net_vwire("met2", net, x, ys[0], ys[1])
            net_jump(net, x, ys[1], "met2", "met3")
            net_hwire("met3", net, x, high, ys[1])

    # ports on the G1 tracks: in from the left edge, sk to the right edge
    reach(g1_reach[0], "in", WIRE / 2)
    reach(g1_reach[-1], "sk", core_right - WIRE / 2)
    for net in sorted(set(g1_reach[0]) | set(g1_reach[1])):
        groups = [group for group, spans in enumerate(g1_reach) if net in spans]
        low = min(g1_reach[group][net][0] for group in groups)
        high = max(g1_reach[group][net][1] for group in groups)
        track(net, [levels[group]["g1"][net] for group in groups], low, high, steps.get(("g1", net)))
    for index, column in enumerate(placed):
        for net, (low, high) in g2_reach[index].items():
            net_hwire("met3", net, low, high, column["g2"][net])
    g1_in, g1_sk = levels[0]["g1"]["in"], levels[-1]["g1"]["sk"]
    label(top, "met3", "in", 0.25, g1_in, 0, g1_in - 0.2, 0.5, g1_in + 0.2)
    label(top, "met3", "sk", core_right - 0.25, g1_sk, core_right - 0.5, g1_sk - 0.2, core_right, g1_sk + 0.2)

    # shared lines: the strings' channel tracks joined across the gaps, ports at the left edge
    strings_boxes = [column["strings_box"] for column in placed]
    first = placed[0]["strings"]
    shared_y = {net: snap(first[net].center().y) for net in SHARED}
    for net, y in shared_y.items():
        edges = [0.0] + [edge for item in strings_boxes for edge in (item.left, item.right)][:-1]
        for x1, x2 in zip(edges[0::2], edges[1::2]):
            net_box("met2", net, x1, y - 0.2, x2, y + 0.2)
        label(top, "met2", net, 0.25, y, 0, y - 0.2, 0.5, y + 0.2)

    # the bus from the left edge, hold and vbl joined to their channel tracks in the margin on met4;
    # the vss tracks run the whole width as shields
    margin_x = {"hold": 3.3, "vbl": 6.0}
    for k, net in enumerate(BUS):
        if net == "vss":
            groups, high = [0, 1], core_right - WIRE / 2
        else:
            groups = [0, 1] if net in bus_reach[1] else [0]
            high = max(spans[net][1] for spans in bus_reach if net in spans)
        ys = [levels[group]["bus"][k] for group in groups]
        start = margin_x.get(net, WIRE / 2)
        track(net, ys, start, high, steps[("bus", k)])
        if net in margin_x:
            net_jump(net, start, shared_y[net], "met2", "met4")
            net_vwire("met4", net, start, shared_y[net], ys[0], PAD)
            net_jump(net, start, ys[0], "met3", "met4")
        elif BUS.index(net) == k:
            label(top, "met3", net, 0.25, ys[0], 0, ys[0] - 0.2, 0.5, ys[0] + 0.2)

    # vss: bottom rail, met4 straps in the margins and the gaps, every cell's rail onto them
    net_box("met1", "vss", 0, 0, core_right, 0.66)
    label(top, "met1", "vss", 0.3, 0.33, 0, 0, 0.6, 0.66)
    straps = [1.5] + [snap((a["x2"] + b["x1"]) / 2) for a, b in zip(placed, placed[1:])]
    straps.append(snap(core_right - 1.5))
    for k, x in enumerate(straps):
        net_box("met4", "vss", x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, core_top)
        net_jump("vss", x, 0.33, "met1", "met4")
        # the straps in the gaps meet the shields on the level of the column to their right
        level = levels[placed[min(k, len(placed) - 1)]["group"]] if k else levels[0]
        for j, net in enumerate(BUS):
            if net == "vss":
                net_jump("vss", x, level["bus"][j], "met3", "met4")
    for k, column in enumerate(placed):
        for part in ("amp", "caps"):
            rail = column[part]["vss"]
            frame = column[part + "_box"]
            y = snap(rail.center().y)
            for x, edge in ((straps[k], frame.left), (straps[k + 1], frame.right)):
                net_box("met1", "vss", x, rail.bottom, edge, rail.top)
                net_jump("vss", x, y, "met1", "met4")

    # vdd: the amplifiers' top rails, joined on met4 in each gap, port at the left edge
    rails = [column["amp"]["vdd"] for column in placed]
    y = snap(rails[0].center().y)
    net_box("met1", "vdd", 0, rails[0].bottom, placed[0]["amp_box"].left, rails[0].top)
    label(top, "met1", "vdd", 0.3, y, 0, rails[0].bottom, 0.6, rails[0].top)
    for k in range(len(placed) - 1):
        a, b = rails[k], rails[k + 1]
        x = snap(straps[k + 1] + STRAP_WIDTH / 2 + 0.75)
        ya, yb = snap(a.center().y), snap(b.center().y)
        net_box("met1", "vdd", placed[k]["amp_box"].right, a.bottom, x + PAD / 2, a.top)
        net_box("met1", "vdd", x - PAD / 2, b.bottom, placed[k + 1]["amp_box"].left, b.top)
        net_jump("vdd", x, ya, "met1", "met4")
        net_jump("vdd", x, yb, "met1", "met4")
        net_vwire("met4", "vdd", x, ya, yb, 0.8)
    check_spacing(wires)
    return top


def check_spacing(wires):
    """shapes of different nets on one metal must keep the metal's spacing"""
    space = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
    for metal in METALS:
        regions = {}
        for layer, net, item in wires:
            if layer == metal:
                regions.setdefault(net, db.Region()).insert(db.CplxTrans(0.001).inverted() * db.DBox(*item))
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
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_shaper_core(layout)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/shaper_core.gds"
    layout.write(path, options)

    # the matched fingers as drawn, for the stress testbench
    with open(os.path.splitext(path)[0] + ".fingers.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FINGER_COLUMNS)
        writer.writeheader()
        writer.writerows(finger_table(layout))
