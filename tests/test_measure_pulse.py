import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from shaper_measure import MeasureError, measure_pulse, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
START = 1e-6
EDGE = 1e-9
STEP = 0.3
DECAY = 1e-6
BASELINE = 0.9


def sample_times(stop, seed=3):
    """An uneven grid like a transient's: fine on the edge, coarse elsewhere."""
    rng = np.random.default_rng(seed)
    coarse = np.arange(0.0, stop, 2e-9) + rng.uniform(0.0, 0.8e-9, int(np.ceil(stop / 2e-9)))
    fine = START + np.arange(-2e-9, 3e-9, 0.1e-9)
    return np.unique(np.concatenate([coarse[coarse < stop], fine, [stop]]))


def input_wave(t, step=STEP):
    ramp = np.clip((t - START) / EDGE, 0.0, 1.0)
    return BASELINE + step * ramp * np.exp(-np.clip(t - START, 0.0, None) / DECAY)


def input_half_time(step=STEP):
    top = np.max(input_wave(np.linspace(START, START + 2 * EDGE, 20001), step)) - BASELINE
    return brentq(lambda t: input_wave(np.array([t]), step)[0] - BASELINE - top / 2, START, START + EDGE)


def crrc(t, order, tau, height, tail=0.0, tail_tau=1e-6):
    """CR-RC^n pulse of a given height peaking n tau after the input's half time,
    plus an optional slow tail that grows in with the pulse."""
    x = np.clip((t - input_half_time()) / tau, 0.0, None)
    shape = x ** order * np.exp(order - x) / order ** order
    slow = tail * (1.0 - np.exp(-x)) ** order * np.exp(-x * tau / tail_tau)
    return height * shape + slow


def output_wave(t, order=4, tau=25e-9, height=0.35, tail=0.0):
    return BASELINE + 0.01 + crrc(t, order, tau, height, tail)


def reference(order, tau, height, tail, stop):
    """Peak and tail of the analytic pulse found on a dense grid."""
    half = input_half_time()
    found = minimize_scalar(lambda t: -crrc(np.array([t]), order, tau, height, tail)[0],
                            bounds=(half + 0.5 * order * tau, half + 1.5 * order * tau), method="bounded",
                            options={"xatol": 1e-13})
    peak_time = found.x
    peak = crrc(np.array([peak_time]), order, tau, height, tail)[0]
    window = np.linspace(peak_time + 500e-9, stop, 200001)
    return peak_time - half, peak, 100 * np.max(np.abs(crrc(window, order, tau, height, tail))) / peak


@pytest.mark.parametrize("order, tau", [(4, 25e-9), (4, 12.5e-9), (2, 50e-9), (3, 40e-9)])
def test_crrc_peaking_is_n_tau(order, tau):
    t = sample_times(3e-6)
    figures = measure_pulse(t, input_wave(t), output_wave(t, order, tau), START)
    assert figures.peaking_ns == pytest.approx(order * tau * 1e9, abs=0.05)
    assert figures.peak_height == pytest.approx(0.35, rel=1e-4)
    assert figures.baseline == pytest.approx(BASELINE + 0.01, abs=1e-12)
    assert figures.input_half_time == pytest.approx(START + EDGE / 2, abs=2e-12)
    window_start = order + 500e-9 / tau
    tail = 100 * (window_start / order) ** order * math.exp(order - window_start)
    assert figures.tail_pct == pytest.approx(tail, rel=0.01)


@pytest.mark.parametrize("tail", [0.004, -0.004, 0.01])
def test_known_tail_either_sign(tail):
    t = sample_times(3e-6)
    peaking, peak, tail_pct = reference(4, 25e-9, 0.35, tail, 3e-6)
    figures = measure_pulse(t, input_wave(t), output_wave(t, tail=tail), START)
    assert figures.peaking_ns == pytest.approx(peaking * 1e9, abs=0.05)
    assert figures.peak_height == pytest.approx(peak, rel=1e-4)
    assert figures.tail_pct == pytest.approx(tail_pct, rel=0.01)
    assert figures.tail_pct == pytest.approx(100 * abs(tail) * math.exp(-0.6) / 0.35, rel=0.03)


@pytest.mark.parametrize("first, second", [(0.005, -0.008), (-0.008, 0.005), (0.008, -0.005), (-0.005, 0.008)])
def test_tail_takes_the_larger_excursion_in_either_order(first, second):
    t = np.arange(0.0, 3e-6, 1e-9)
    out = output_wave(t)
    for centre, size in [(1.8e-6, first), (2.4e-6, second)]:
        out = out + 0.35 * size * np.exp(-0.5 * ((t - centre) / 20e-9) ** 2)
    figures = measure_pulse(t, input_wave(t), out, START)
    assert figures.tail_pct == pytest.approx(0.8, rel=2e-3)


def test_tail_window_starts_500_ns_after_the_peak():
    t = np.arange(0.0, 3e-6, 1e-9)
    early = output_wave(t) + 0.35 * 0.02 * np.exp(-0.5 * ((t - 1.55e-6) / 10e-9) ** 2)
    late = output_wave(t) + 0.35 * 0.02 * np.exp(-0.5 * ((t - 1.65e-6) / 10e-9) ** 2)
    assert measure_pulse(t, input_wave(t), early, START).tail_pct < 0.1
    assert measure_pulse(t, input_wave(t), late, START).tail_pct == pytest.approx(2.0, rel=0.01)


def test_second_input_crossing_is_not_taken():
    t = sample_times(3e-6)
    figures = measure_pulse(t, input_wave(t), output_wave(t), START)
    assert figures.input_half_time < START + EDGE


def test_baseline_window():
    t = sample_times(3e-6)
    out = output_wave(t) + np.where(t < 0.5e-6, 0.02, 0.0)
    assert measure_pulse(t, input_wave(t), out, START, baseline_window=0.4e-6).baseline == \
        pytest.approx(BASELINE + 0.01, abs=1e-12)
    assert measure_pulse(t, input_wave(t), out, START).baseline > BASELINE + 0.015


def test_spice_crrc4_record():
    waves = read_wrdata(CASES / "crrc4_single.txt", ["v(in)", "v(out)"])
    figures = measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], 50e-9)
    assert figures.peaking_ns == pytest.approx(100.0, abs=0.1)
    assert figures.peak_height == pytest.approx(0.3 * 4 ** 4 / 24 * math.exp(-4), rel=1e-3)
    assert figures.tail_pct < 1e-3


def test_short_record_fails():
    t = sample_times(START + 0.65e-6)
    with pytest.raises(MeasureError, match="short of the 700 ns"):
        measure_pulse(t, input_wave(t), output_wave(t), START)


def test_stop_before_tail_window_fails():
    t = sample_times(3e-6)
    with pytest.raises(MeasureError, match="short of"):
        measure_pulse(t, input_wave(t), output_wave(t), START, stop=START + 0.7e-6)


def test_negative_output_fails():
    t = sample_times(3e-6)
    out = 2 * BASELINE - output_wave(t)
    with pytest.raises(MeasureError, match="negative|no output pulse"):
        measure_pulse(t, input_wave(t), out, START)


def test_negative_going_pulse_with_overshoot_fails():
    t = sample_times(3e-6)
    out = 2 * BASELINE - output_wave(t, tail=-0.06)
    with pytest.raises(MeasureError, match="negative"):
        measure_pulse(t, input_wave(t), out, START)


def test_flat_output_fails():
    t = sample_times(3e-6)
    with pytest.raises(MeasureError, match="no output pulse"):
        measure_pulse(t, input_wave(t), np.full_like(t, BASELINE), START)


def test_falling_input_fails():
    t = sample_times(3e-6)
    with pytest.raises(MeasureError, match="no input pulse"):
        measure_pulse(t, input_wave(t, step=-STEP), output_wave(t), START)


def test_start_outside_record_fails():
    t = sample_times(3e-6)
    with pytest.raises(MeasureError, match="inside the record"):
        measure_pulse(t, input_wave(t), output_wave(t), 4e-6)


def test_no_baseline_samples_fails():
    t = sample_times(3e-6)
    with pytest.raises(MeasureError, match="baseline"):
        measure_pulse(t, input_wave(t), output_wave(t), START, baseline_window=0.05e-9)


def test_nan_fails():
    t = sample_times(3e-6)
    out = output_wave(t)
    out[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure_pulse(t, input_wave(t), out, START)


def test_unequal_lengths_fail():
    t = sample_times(3e-6)
    with pytest.raises(MeasureError, match="samples"):
        measure_pulse(t, input_wave(t), output_wave(t)[:-1], START)
