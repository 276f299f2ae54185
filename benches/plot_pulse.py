"""Plot the full-scale pulse at out for each trim code, from a pulse testbench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from shaper_measure import read_wrdata

PULSE_START = 5.5e-6


def main(run_dir, png):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in ("00", "01", "10", "11"):
        waves = read_wrdata(Path(run_dir) / f"code{code}" / "waves.txt", ["v(in)", "v(out)", "v(ready)"])
        time = (waves["time"] - PULSE_START) * 1e9
        axes.plot(time, (waves["v(out)"] - 0.9) * 1e3, label=f"out, code {code}")
    axes.plot(time, (waves["v(in)"] - 0.9) * 1e3, "k--", linewidth=0.8, label="in")
    axes.set_xlim(-100, 1500)
    axes.set_xlabel("time from the input edge (ns)")
    axes.set_ylabel("above 0.9 V (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
