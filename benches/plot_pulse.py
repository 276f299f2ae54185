"""Plot the full-scale pulse at out for each trim code, from a pulse testbench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from shaper_measure import printed_figure, read_wrdata, run_script

PULSE_START = 5.5e-6


def main(run_dir, png):
    # the run folder is spec/pulse/CORNER, and its command log says which view of the core ran
    corner = Path(run_dir).name
    caps = printed_figure((Path(run_dir) / "command.log").read_text(), "core_caps")
    view = f"core extracted ({caps:.0f} wiring capacitors)" if caps > 0 else "schematic"
    figure, (full, tail) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    full.set_title(f"full-scale pulse at each trim code, {corner}, {view}", fontsize=9)
    for code in ("00", "01", "10", "11"):
        waves = read_wrdata(Path(run_dir) / f"code{code}" / "waves.txt", ["v(in)", "v(out)", "v(ready)"])
        time = (waves["time"] - PULSE_START) * 1e9
        for axes in (full, tail):
            axes.plot(time, (waves["v(out)"] - 0.9) * 1e3, label=f"out, code {code}")
    full.plot(time, (waves["v(in)"] - 0.9) * 1e3, "k--", linewidth=0.8, label="in")
    full.set_ylim(-20, 420)
    full.set_ylabel("above 0.9 V (mV)")
    full.legend(fontsize=8)
    tail.set_ylim(-5, 5)
    tail.set_ylabel("tail (mV)")
    tail.set_xlim(-100, 1500)
    tail.set_xlabel("time from the input edge (ns)")
    for axes in (full, tail):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    run_script(lambda: main(sys.argv[1], sys.argv[2]))
