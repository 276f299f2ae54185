"""Wake-up from en rising: baseline and test pulses against the settled channel."""

import os

import numpy as np

from channel import Stimulus, run_bench, simulate
from shaper_measure import check_ready, measure_pulse, release_excursion, rising_edge, wakeup_us

EN_RISE = 0.1e-6
EN_EDGE = 2e-9
SETTLED_PULSE = EN_RISE + 9e-6
TEST_AMPLITUDE = 0.3
RECORD_AFTER_PULSE = 1.2e-6
SAVED = ("in", "out", "ready", "en", "xdut.hold")


def pulse_run(name, start):
    stimulus = Stimulus(en_rise=EN_RISE, pulse_start=start, pulse_amp=TEST_AMPLITUDE, stop=start + RECORD_AFTER_PULSE,
                        save=SAVED)
    waves = simulate(stimulus, name)
    figures = measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], start, baseline_window=100e-9)
    return waves, figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    en_rise = EN_RISE + EN_EDGE / 2

    # settled reference, its baseline trace and the time ready rises
    reference, settled = pulse_run("settled", SETTLED_PULSE)
    time, out = reference["time"], reference["v(out)"]
    ready_rise = rising_edge(time, reference["v(ready)"], vdd / 2)
    quiet = (time >= SETTLED_PULSE - 0.5e-6) & (time < SETTLED_PULSE)
    settled_baseline = float(np.mean(out[quiet]))

    # out's excursion at hold release, for the datasheet
    release = release_excursion(time, out, reference["v(xdut.hold)"], vdd / 2, settled_baseline, SETTLED_PULSE)
    print(f"release_us = {(release.time - en_rise) * 1e6:.4g}")
    print(f"release_low_mv = {release.low_mv:.4g}")
    print(f"release_high_mv = {release.high_mv:.4g}")
    print(f"release_settle_us = {release.settle_us:.4g}")

    # a pulse at ready's rising edge, and one a microsecond earlier
    at_ready, ready_figures = pulse_run("at_ready", ready_rise)
    early_start = ready_rise - 1e-6
    _, early_figures = pulse_run("early", early_start)

    # the baseline is judged up to the settled pulse, whose own tail depends on the trim code
    pulses = [(early_start, early_figures.peak_height), (ready_rise, ready_figures.peak_height)]
    before = time < SETTLED_PULSE
    wakeup = wakeup_us(en_rise, time[before], out[before], settled_baseline, pulses, settled.peak_height)
    print(f"ready_us = {(ready_rise - en_rise) * 1e6:.4g}")
    print(f"ready_peak_error_pct = {100 * (ready_figures.peak_height / settled.peak_height - 1):.4g}")
    print(f"early_peak_error_pct = {100 * (early_figures.peak_height / settled.peak_height - 1):.4g}")
    print(f"wakeup_us = {wakeup:.4g}")

    # ready must not rise before the channel has settled
    check_ready(ready_rise, pulses, settled.peak_height, at_ready["time"], at_ready["v(out)"], settled_baseline)


if __name__ == "__main__":
    run_bench(main)
