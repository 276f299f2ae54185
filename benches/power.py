"""Active power and power-down current of the whole channel, from its settled active state.

The run starts where the wake-up ends instead of simulating it. The flip-flops are
loaded with the state that the RTL holds past ready, in a 100 ns run of the logic
alone, and the analog part starts at its operating point with hold released. The
whole channel, its logic as kit cells at transistor level, is then averaged over two
clock periods awake and from 1.5 to 2.5 us after en falls, with the clock stopped
between the two windows.
"""

import os
import subprocess
from pathlib import Path

from channel import ROOT, SimulationError, run_bench, run_deck
from shaper_measure import MeasureError, power_figures
from shaper_measure.state import HELD, check_levels, hold_flops, net_levels, node_voltages, read_vcd
from synth.spice import NetlistError, read_kit_pins

PERIOD = 50e-9
EDGE = 1e-9
CODE = 2

# windows in clock periods: the asleep one starts 1.5 us after en falls
SETTLE_PERIODS = 1
ACTIVE_PERIODS = 2
FALL_PERIOD = SETTLE_PERIODS + ACTIVE_PERIODS
ASLEEP_FIRST = FALL_PERIOD + 30
ASLEEP_PERIODS = 20
STOP_PERIOD = ASLEEP_FIRST + ASLEEP_PERIODS

# the logic alone: en rises, then one clock edge loads the flip-flops
LOAD_EDGE = 50e-9
LOAD_STOP = 100e-9

# KLU gives the same solutions as the default solver, about a quarter faster on the whole channel
HEADER = """.include {header}
.include {netlist}
.option klu
"""


def rtl_levels(folder):
    """Level of every net of the synthesised logic that the RTL names, awake and past ready."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_state.vvp"
    steps = [
        ("compile", ["iverilog", "-g2012", "-s", "sequencer_state_tb", "-o", str(image),
                     str(ROOT / "rtl/sequencer.sv"), str(ROOT / "benches/sequencer_state_tb.sv")]),
        ("run", ["vvp", "-n", str(image)]),
    ]
    for name, command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{command[0]} exited with {result.returncode} in {folder}")
    return net_levels(read_vcd((folder / "sequencer_state.vcd").read_text()))


def loaded_logic(levels, header, vdd):
    """Node voltages of the logic alone once its flip-flops hold the RTL's levels."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        kit_pins = read_kit_pins(netlist)
    except NetlistError as error:
        raise MeasureError(f"cell netlist: {error}") from None
    cells = (ROOT / "build/rtl/sequencer_cells.spice").read_text()
    held_cells, held, ports = hold_flops(cells, "sequencer_cells", kit_pins, levels)

    text = f"""logic alone, its flip-flops loaded from sources
{header}
{held_cells}
.include {ROOT}/circuits/sequencer_gates.spice
.subckt sequencer_alone vdd vss clk en hold ready
xsequencer vdd vss clk en hold ready sequencer_gates
.ends sequencer_alone
vsup vdd 0 {{vdd}}
venable en_src 0 pwl(0 0 10n 0 12n {{vdd}})
renable en_src en 50
vclock clk_src 0 pulse(0 {{vdd}} {LOAD_EDGE:.6g} 1n 1n 24n 50n)
rclock clk_src clk 50
xdut vdd 0 clk en hold ready sequencer_alone
.control
tran 1n {LOAD_STOP:.6g}
set wr_singlescale
set wr_vecnames
wrdata nodes.txt all
.endc
.end
"""
    run_dir, _ = run_deck(text, "logic")
    voltages = node_voltages(run_dir / "nodes.txt", -1)

    # ngspice names a flip-flop that drives a port of the logic by the sequencer's own net
    inner = {net: level for net, level in held.items() if net not in ports}
    check_levels(voltages, inner, "xdut.xsequencer.xlogic.", vdd)
    check_levels(voltages, {net: int(levels[net]) for net in ("hold", "ready")}, "", vdd)
    return {name: value for name, value in voltages.items()
            if name.startswith("xdut.xsequencer.") and f".{HELD}" not in name}


def released_analog(header):
    """Node voltages of the analog part at its operating point, enabled with hold released, named as in the channel."""
    text = f"""analog part released by a source, at its operating point
{header}
.param vdd_ac=0 in_ac=0 in_amp=0 in_delay=1
.include {ROOT}/benches/released.spice
.control
tran 0.1n 1n
set wr_singlescale
set wr_vecnames
wrdata nodes.txt all
.endc
.end
"""
    # a transient's first point is its operating point, and wrdata writes it with the node names
    run_dir, _ = run_deck(text, "analog")
    voltages = node_voltages(run_dir / "nodes.txt", 0)
    return {"xdut.xanalog." + name[5:]: value for name, value in voltages.items() if name.startswith("xdut.")}


def clock(paused):
    """The bench's 20 MHz clock up to the end of the run, held low through the periods in paused."""
    points = [] if 0 not in paused else ["0 0"]
    for index in range(STOP_PERIOD):
        if index in paused:
            continue
        start = index * PERIOD
        points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {{vdd}}", f"{start + PERIOD / 2:.6g} {{vdd}}",
                   f"{start + PERIOD / 2 + EDGE:.6g} 0"]
    points.append(f"{STOP_PERIOD * PERIOD:.6g} 0")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def channel_deck(header, start):
    nodesets = "\n".join(f".nodeset v({name})={value:.9g}" for name, value in sorted(start.items()))
    windows = {"active": (SETTLE_PERIODS, FALL_PERIOD), "asleep": (ASLEEP_FIRST, STOP_PERIOD)}
    measures = []
    for window, (begin, end) in windows.items():
        span = f"from={begin * PERIOD:.6g} to={end * PERIOD:.6g}"
        measures += [
            f"meas tran {window}_mean avg i(vsup) {span}",
            f"meas tran {window}_ready_low min v(ready) {span}",
            f"meas tran {window}_ready_high max v(ready) {span}",
            f"meas tran {window}_hold_low min v(xdut.hold) {span}",
            f"meas tran {window}_hold_high max v(xdut.hold) {span}",
        ]
    echoes = [
        'echo "active_supply = $&active_mean"',
        'echo "asleep_supply = $&asleep_mean"',
        'echo "active_ready_min = $&active_ready_low"',
        'echo "active_hold_max = $&active_hold_high"',
        'echo "asleep_ready_max = $&asleep_ready_high"',
        'echo "asleep_hold_min = $&asleep_hold_low"',
    ]
    newline = "\n"
    fall = FALL_PERIOD * PERIOD

    # the clock stops a period after en falls and restarts a period before the asleep window
    paused = range(FALL_PERIOD + 1, ASLEEP_FIRST - 1)
    return f"""whole channel from its settled active state, awake and then asleep
{header}
.include {ROOT}/circuits/shaper_analog.spice
.include {ROOT}/build/rtl/sequencer_cells.spice
.include {ROOT}/circuits/sequencer_gates.spice
.include {ROOT}/circuits/shaper_gates.spice

vsup vdd 0 {{vdd}}
vbaseline vbl_src 0 0.9
rbaseline vbl_src vbl 10
vinput in_src 0 0.9
rinput in_src in 50
venable en_src 0 pwl(0 {{vdd}} {fall:.6g} {{vdd}} {fall + 2e-9:.6g} 0)
renable en_src en 50
vclock clk_src 0 {clock(paused)}
rclock clk_src clk 50
vtrim0 trim0_src 0 {{vdd*{CODE % 2}}}
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {{vdd*{CODE // 2}}}
rtrim1 trim1_src trim1 50
cline out 0 20p
xdut vdd 0 vbl in out en clk trim0 trim1 ready shaper_gates

* start near the settled active state, which the operating point then solves exactly
{nodesets}

.control
save i(vsup) v(ready) v(xdut.hold)
tran 25n {STOP_PERIOD * PERIOD:.6g} 0 25n
{newline.join(measures)}
{newline.join(echoes)}
.endc
.end
"""


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = HEADER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])

    levels = rtl_levels(folder / "rtl")
    start = loaded_logic(levels, header, vdd)
    start.update(released_analog(header))
    _, log = run_deck(channel_deck(header, start), "channel")

    figures = power_figures(log, vdd)
    print(f"power_mw = {figures.power_mw:.5g}")
    print(f"powerdown_ua = {figures.powerdown_ua:.5g}")


if __name__ == "__main__":
    run_bench(main)
