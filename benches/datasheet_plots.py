"""Draws the datasheet's curves from the run folders of the last sign-off at tt_25C_1v80."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import inl_post
import plot_pulse
import wakeup
from shaper_measure import (MeasureError, inl_amplitudes, inl_residuals, measure_pulse, printed_figure, read_wrdata,
                            rising_edge, run_script)
from shaper_measure.datasheet import read_config

RUNS = "build/signoff/shaper/spec/{bench}/tt_25C_1v80"
BASELINE = 0.9


def save(figure, png, source):
    figure.tight_layout()
    figure.savefig(png, dpi=90, metadata={"Software": "benches/datasheet_plots.py", "Source": str(source)})
    plt.close(figure)
    print(f"wrote {png}")


def plot_inl(run_dir, png):
    amplitudes = inl_amplitudes()
    heights = []
    for index in range(len(amplitudes)):
        waves = read_wrdata(run_dir / f"inl_{index}", ["v(in)", "v(out)", "v(xdut.sk)"])
        heights.append(measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], inl_post.PULSE_START).peak_height)
    residuals = inl_residuals(amplitudes, heights)

    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(amplitudes * 1e3, residuals, "o-")
    axes.axhline(0, color="k", linewidth=0.6)
    axes.set_xlabel("input amplitude (mV)")
    axes.set_ylabel("deviation (% of 350 mV)")
    axes.grid(alpha=0.3)
    save(figure, png, run_dir)


def plot_psrr(run_dir, png, config):
    limits = {spec.name: spec.minimum for spec in config.specs}
    curve = read_wrdata(run_dir / "psrr_curve", ["rejection"])
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.semilogx(curve["time"], curve["rejection"], label="vdd to out")
    axes.hlines(limits["psrr"], 10e3, 1e6, colors="r", linestyles="--", label="limit, 10 kHz to 1 MHz")
    axes.plot([10e6], [limits["psrr_10meg"]], "rv", label="stretch row, 10 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, png, run_dir)


def plot_noise(run_dir, png):
    curve = read_wrdata(run_dir / "noise_curve", ["onoise_spectrum"])
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.loglog(curve["time"], curve["onoise_spectrum"] * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at out (nV/\u221aHz)")
    axes.grid(alpha=0.3, which="both")
    save(figure, png, run_dir)


def plot_wakeup(run_dir, png):
    waves = read_wrdata(run_dir / "at_ready" / "waves.txt", [f"v({node})" for node in wakeup.SAVED])
    wakeup_us = printed_figure((run_dir / "command.log").read_text(), "wakeup_us")
    vdd = float(np.max(waves["v(en)"]))
    ready = rising_edge(waves["time"], waves["v(ready)"], vdd / 2)
    time = waves["time"] * 1e6

    figure, (logic, out) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(time, waves["v(en)"], label="en")
    logic.plot(time, waves["v(ready)"], label="ready")
    logic.set_ylabel("V")
    logic.legend(fontsize=8, loc="center right")
    out.plot(time, (waves["v(out)"] - BASELINE) * 1e3, label="out")
    settled = (wakeup.EN_RISE + wakeup.EN_EDGE / 2) * 1e6 + wakeup_us
    out.axvline(settled, color="g", linestyle="--", linewidth=0.8, label="end of wake-up")
    out.axvline(ready * 1e6, color="r", linestyle=":", linewidth=0.8, label="ready rises, test pulse")
    out.set_ylabel("out above 0.9 V (mV)")
    out.set_xlabel("time (us)")
    out.legend(fontsize=8, loc="upper left")
    for axes in (logic, out):
        axes.grid(alpha=0.3)
    save(figure, png, run_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for bench in ("pulse", "inl", "psrr", "noise", "wakeup"):
        parser.add_argument(f"--{bench}", type=Path, default=Path(RUNS.format(bench=bench)),
                            help=f"run folder of the {bench} testbench")
    parser.add_argument("--config", default="signoff/shaper.toml", help="configuration that holds the limits")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    for bench in ("pulse", "inl", "psrr", "noise", "wakeup"):
        folder = getattr(arguments, bench)
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run folder")

    plot_pulse.main(arguments.pulse, arguments.out / "datasheet_pulse.png")
    print(f"wrote {arguments.out / 'datasheet_pulse.png'}")
    plot_inl(arguments.inl, arguments.out / "datasheet_inl.png")
    plot_psrr(arguments.psrr, arguments.out / "datasheet_psrr.png", read_config(arguments.config))
    plot_noise(arguments.noise, arguments.out / "datasheet_noise.png")
    plot_wakeup(arguments.wakeup, arguments.out / "datasheet_wakeup.png")


if __name__ == "__main__":
    run_script(main)
