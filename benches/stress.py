"""Input offset that diffusion stress (BSIM4 sa and sb) gives each matched group as drawn."""

import argparse
import os
import sys
from pathlib import Path

from channel import SimulationError, run_deck
from shaper_measure import MeasureError, group_fingers, printed_figure, read_fingers, referred_offset_mv, worst_offset

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "gds" / "shaper_core.fingers.csv"
CIRCUITS = ["bias", "shaper_core", "pz_stage", "lpf1", "sallen_key", "opamp_fc", "ota_fc", "trim_switch"]

# each drawn amplifier at one of its places in the core, and the schematic devices of each group
AMPLIFIERS = {"opamp_fc": "xcore.xpz.xamp", "ota_fc": "xcore.xsk.xamp"}
GROUP_DEVICES = {"pair": ("xpair_n", "xpair_p"), "sources": ("xsource_mirror", "xsource_out"),
                 "sinks": ("xsink_mirror", "xsink_out")}
BIAS = ["vgs", "vds", "vbs"]


def model(device):
    return "sky130_fd_pr__" + device


def operating_deck(groups):
    """The core with its bias cell, hold released and trim code 2, as in the channel's testbenches."""
    includes = "\n".join(f".include {ROOT}/circuits/{name}.spice" for name in CIRCUITS)
    lines = []
    for (block, group), halves in groups.items():
        device = model(halves["A"][0].device)
        for name in GROUP_DEVICES[group]:
            for quantity in BIAS:
                lines.append(f"let value = @m.{AMPLIFIERS[block]}.{name}.m{device}[{quantity}]")
                lines.append(f'echo "{block}_{group}_{name}_{quantity} = $&value"')
    probes = "\n".join(lines)
    return f"""operating point of the core for the stress testbench
.include {os.environ["SIGNOFF_HEADER"]}
{includes}
vsup vdd 0 {{vdd}}
vbaseline vbl 0 0.9
vinput in 0 0.9
venable en 0 {{vdd}}
venable_b en_b 0 0
vbuffer ib_buf 0 0.7
vhold hold 0 0
vhold_b hold_b 0 {{vdd}}
vtrim0 t0 0 0
vtrim0_b t0_b 0 {{vdd}}
vtrim1 t1 0 {{vdd}}
vtrim1_b t1_b 0 0
xbias vdd 0 en en_b ib_pz ib_lp ib_sk ib_buf bias
xcore vdd 0 vbl in sk hold hold_b t0 t0_b t1 t1_b ib_pz ib_lp ib_sk shaper_core
.control
op
let iref_ua = i(v.xbias.vsense)*1e6
echo "iref_ua = $&iref_ua"
* an unbiased operating point voids the run
if abs(iref_ua) < 2.5
  echo "error: the bias is off"
  quit 1
end
{probes}
.endc
.end
"""


def group_bias(log, block, group, device):
    """vgs, vds and vbs of a group, the mean of its two schematic devices"""
    # BSIM4 gives a pfet's voltages with their signs turned as for an nfet
    sign = -1 if device.startswith("pfet") else 1
    return {quantity: sign * sum(printed_figure(log, f"{block}_{group}_{name}_{quantity}")
                                 for name in GROUP_DEVICES[group]) / 2 for quantity in BIAS}


def finger_deck(groups, biases):
    """every finger as its own instance, with its own sa and sb, at its group's bias"""
    lines, probes = [], []
    for number, ((block, group), halves) in enumerate(groups.items()):
        bias = biases[(block, group)]
        lines.append(f"* {block} {group}")
        lines.append(f"vg{number} g{number} 0 {bias['vgs']:.6g}")
        lines.append(f"vd{number} d{number} 0 {bias['vds']:.6g}")
        lines.append(f"vb{number} b{number} 0 {bias['vbs']:.6g}")
        for finger in halves["A"] + halves["B"]:
            name = f"xf{number}_{finger.finger}"
            lines.append(f"{name} d{number} g{number} 0 b{number} {model(finger.device)} "
                         f"w={finger.w:g} l={finger.l:g} sa={finger.sa:g} sb={finger.sb:g}")
            for quantity in ("id", "gm"):
                probes.append(f"let value = abs(@m.{name}.m{model(finger.device)}[{quantity}])")
                probes.append(f'echo "{quantity}_{number}_{finger.finger} = $&value"')
    netlist, control = "\n".join(lines), "\n".join(probes)
    return f"""matched fingers at the core's operating point
.include {os.environ["SIGNOFF_HEADER"]}
{netlist}
.control
set numdgt=12
op
{control}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default=str(TABLE), help="finger table written beside the GDS")
    table = parser.parse_args().table
    groups = group_fingers(read_fingers(table))
    for block, group in groups:
        if block not in AMPLIFIERS or group not in GROUP_DEVICES:
            raise MeasureError(f"{table}: no bias for {block} {group}")

    _, log = run_deck(operating_deck(groups), "operating_point")
    biases = {key: group_bias(log, *key, halves["A"][0].device) for key, halves in groups.items()}
    _, log = run_deck(finger_deck(groups, biases), "fingers")

    def total(number, fingers, quantity):
        return sum(printed_figure(log, f"{quantity}_{number}_{finger.finger}") for finger in fingers)

    currents, gm = {}, {}
    for number, (key, halves) in enumerate(groups.items()):
        currents[key] = (total(number, halves["A"], "id"), total(number, halves["B"], "id"))
        if key[1] == "pair":
            gm[key[0]] = (total(number, halves["A"], "gm") + total(number, halves["B"], "gm")) / 2

    offsets = {}
    for (block, group), (current_a, current_b) in currents.items():
        if block not in gm:
            raise MeasureError(f"{table}: {block} has no pair to refer its {group} to")
        offsets[f"offset_mv_{block}_{group}"] = referred_offset_mv(group, current_a, current_b, gm[block])
    for name, value in offsets.items():
        print(f"{name} = {value + 0.0:.4g}")
    print(f"offset_mv_worst = {abs(worst_offset(offsets)[1]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
