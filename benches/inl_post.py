"""Linearity at out from the ten waveforms that inl.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from shaper_measure import MeasureError, inl_amplitudes, inl_percent, measure_pulse, read_wrdata

PULSE_START = 100e-9


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    amplitudes = inl_amplitudes()
    heights, peak_times = [], []
    for index in range(len(amplitudes)):
        waves = read_wrdata(run_dir / f"inl_{index}", ["v(in)", "v(out)"])
        figures = measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], PULSE_START)
        heights.append(figures.peak_height)
        peak_times.append(figures.peaking_ns)
        print(f"height_mv_{index} = {figures.peak_height * 1e3:.5g}")
        print(f"peaking_ns_{index} = {figures.peaking_ns:.4g}")
    print(f"peaking_spread_ns = {np.ptp(peak_times):.4g}")
    print(f"inl_pct = {inl_percent(amplitudes, heights):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}")
        sys.exit(1)
