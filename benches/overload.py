"""Overload recovery at one corner: a 1.0 V and a 2.0 V input, then a full-scale pulse against a clean one."""

import os

import numpy as np

from channel import ROOT, run_bench, run_deck
from shaper_measure import measure_pulse, read_wrdata, settle_time

OVERLOAD_START = 0.2e-6
NEXT_START = 5.2e-6
RECORD = 6.8e-6
NEXT_AMPLITUDE = 0.3
OVERLOADS = {"1v0": 1.0, "2v0": 2.0}
SAVE = ["in", "out", "xdut.xcore.xpz.rs_b", "xdut.xcore.xpz.rs_in"]


def deck(overload):
    """The channel at code 10 with hold released by a source, as in the linearity testbench, driven by
    two detector pulses in series: the overload, then a full-scale pulse."""
    saves = " ".join(f"v({node})" for node in SAVE)
    return f"""overload recovery, {overload} V then a full-scale pulse
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {ROOT}/circuits/shaper_analog.spice
vsup vdd 0 {{vdd}}
vbaseline vbl_src 0 0.9
rbaseline vbl_src vbl 10
voverload in_a 0 exp(0.9 {0.9 + overload:g} {OVERLOAD_START:g} 0.91n {OVERLOAD_START:g} 1u)
vnext in_src in_a exp(0 {NEXT_AMPLITUDE:g} {NEXT_START:g} 0.91n {NEXT_START:g} 1u)
rinput in_src in 50
venable en_src 0 {{vdd}}
renable en_src en 50
vhold hold_src 0 0
rhold hold_src hold 50
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {{vdd}}
rtrim1 trim1_src trim1 50
cline out 0 20p
xdut vdd 0 vbl in out en hold trim0 trim1 shaper_analog
.control
save {saves}
tran 0.5n {RECORD:g} 0 4n
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saves}
.endc
.end
"""


def run(name, overload):
    run_dir, _ = run_deck(deck(overload), name)
    return read_wrdata(run_dir / "waves.txt", [f"v({node})" for node in SAVE])


def main():
    clean = run("clean", 0.0)
    reference = measure_pulse(clean["time"], clean["v(in)"], clean["v(out)"], NEXT_START, baseline_window=0.5e-6)
    quiet = clean["time"] < OVERLOAD_START
    baseline = float(np.mean(clean["v(out)"][quiet]))
    print(f"next_clean_mv = {reference.peak_height * 1e3:.5g}")

    for name, overload in OVERLOADS.items():
        waves = run(name, overload)
        time, out = waves["time"], waves["v(out)"]
        recovery = settle_time(time, out, baseline, OVERLOAD_START, NEXT_START)
        following = measure_pulse(time, waves["v(in)"], out, NEXT_START, baseline_window=0.2e-6)
        print(f"recovery_us_{name} = {recovery * 1e6:.4g}")
        print(f"next_error_pct_{name} = {100 * (following.peak_height / reference.peak_height - 1):.4g}")
        print(f"out_high_v_{name} = {np.max(out):.4g}")
        print(f"out_low_v_{name} = {np.min(out):.4g}")
        print(f"in_high_v_{name} = {np.max(waves['v(in)']):.4g}")
        print(f"rs_in_high_v_{name} = {np.max(waves['v(xdut.xcore.xpz.rs_in)']):.4g}")
        print(f"rs_switch_high_v_{name} = {np.max(waves['v(xdut.xcore.xpz.rs_b)']):.4g}")


if __name__ == "__main__":
    run_bench(main)
