"""Linearity at out from the ten waveforms that inl.sp writes."""

import os
from pathlib import Path

import numpy as np

from shaper_measure import (count_capacitors, inl_amplitudes, inl_percent, measure_pulse, printed_figure, read_wrdata,
                            run_script)

PULSE_START = 100e-9


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    print(f"core_caps = {count_capacitors((run_dir / 'cells.spice').read_text(), 'shaper_core')}")
    amplitudes = inl_amplitudes()
    heights, peak_times, core_heights = [], [], []
    for index in range(len(amplitudes)):
        waves = read_wrdata(run_dir / f"inl_{index}", ["v(in)", "v(out)", "v(xdut.sk)"])
        figures = measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], PULSE_START)
        core = measure_pulse(waves["time"], waves["v(in)"], waves["v(xdut.sk)"], PULSE_START)
        heights.append(figures.peak_height)
        peak_times.append(figures.peaking_ns)
        core_heights.append(core.peak_height)
        print(f"height_mv_{index} = {figures.peak_height * 1e3:.5g}")
        print(f"peaking_ns_{index} = {figures.peaking_ns:.4g}")
    print(f"peaking_spread_ns = {np.ptp(peak_times):.4g}")
    print(f"inl_pct = {inl_percent(amplitudes, heights):.4g}")

    # the core alone, over its own full-scale height at sk
    print(f"inl_sk_pct = {inl_percent(amplitudes, core_heights, full_scale=max(core_heights)):.4g}")
    # the largest pulse's steepest rise against the buffer's slewing capacity, which the deck prints
    slope = np.max(np.diff(waves["v(out)"]) / np.diff(waves["time"])) * 1e-6
    print(f"out_slope_v_per_us = {slope:.4g}")
    print(f"buffer_slew_ratio = {printed_figure((run_dir / 'run.log').read_text(), 'buffer_slew_v_per_us') / slope:.4g}")


if __name__ == "__main__":
    run_script(main)
