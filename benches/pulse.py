"""Trim search at one corner: the full-scale pulse through the whole channel at each code."""

from channel import Stimulus, run_bench, simulate
from shaper_measure import choose_trim, code_spread_pct, measure_pulse

PULSE_START = 5.5e-6
FULL_SCALE_INPUT = 0.3
DEFAULT_CODE = "10"


def run_code(code):
    stimulus = Stimulus(code=code, pulse_start=PULSE_START, pulse_amp=FULL_SCALE_INPUT, stop=PULSE_START + 1.6e-6)
    waves = simulate(stimulus, f"code{code:02b}")
    return measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], PULSE_START, baseline_window=0.5e-6)


def main():
    figures = {f"{code:02b}": run_code(code) for code in range(4)}
    for name, figure in figures.items():
        print(f"peaking_ns_{name} = {figure.peaking_ns:.4g}")
        print(f"tail_pct_{name} = {figure.tail_pct:.4g}")
        print(f"fullscale_mv_{name} = {figure.peak_height * 1e3:.4g}")

    best = choose_trim(figures)
    chosen = figures[best.code]
    print(f"code = {int(best.code, 2)}")
    print(f"peaking_ns = {chosen.peaking_ns:.4g}")
    print(f"tail_pct = {chosen.tail_pct:.4g}")
    print(f"fullscale_mv = {chosen.peak_height * 1e3:.4g}")
    print(f"tail_untrimmed_pct = {figures[DEFAULT_CODE].tail_pct:.4g}")
    spread = code_spread_pct({name: figure.peak_height for name, figure in figures.items()})
    print(f"fullscale_spread_pct = {spread:.4g}")


if __name__ == "__main__":
    run_bench(main)
