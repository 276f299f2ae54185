import numpy as np
import pytest

from shaper_measure import MeasureError, input_steps, measure_train, photopeak, pileup_classes

BASELINE = 0.9
TAU = 25e-9
PEAKING = 4 * TAU
FIRST = 1e-6


def crrc4(t, arrival, height):
    """CR-RC^4 pulse of a given height, peaking 100 ns after its arrival."""
    x = np.clip((t - arrival) / TAU, 0.0, None)
    return height * (x / 4) ** 4 * np.exp(4 - x)


def sample_times(stop, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 1.5e-9, int(stop / 0.5e-9))
    time = np.cumsum(steps)
    return time[time < stop]


def train(t, arrivals, heights):
    return BASELINE + 0.004 + sum(crrc4(t, arrival, height) for arrival, height in zip(arrivals, heights))


def dense_peak(arrivals, heights, start, stop):
    t = np.linspace(start, stop, 400001)
    return np.max(train(t, arrivals, heights)) - BASELINE - 0.004


@pytest.mark.parametrize("heights", [[0.05, 0.35, 0.12, 0.2], [0.2, 0.12, 0.35, 0.05]])
def test_known_heights_without_pileup(heights):
    arrivals = FIRST + 2e-6 * np.arange(4)
    t = sample_times(FIRST + 8e-6)
    found = measure_train(t, train(t, arrivals, heights), arrivals)
    assert found.baseline == pytest.approx(BASELINE + 0.004, abs=1e-12)
    np.testing.assert_allclose(found.heights, heights, rtol=1e-4)
    np.testing.assert_allclose(found.peak_times - arrivals, PEAKING, atol=0.2e-9)
    assert not np.any(found.lost)


def test_pulse_on_the_tail_of_another_carries_its_sum():
    arrivals = np.array([FIRST, FIRST + 250e-9])
    heights = [0.3, 0.1]
    t = sample_times(FIRST + 2e-6)
    found = measure_train(t, train(t, arrivals, heights), arrivals)
    assert found.heights[0] == pytest.approx(0.3, rel=1e-4)
    expected = dense_peak(arrivals, heights, arrivals[1], arrivals[1] + 300e-9)
    assert expected > 0.1 + 1e-3
    assert found.heights[1] == pytest.approx(expected, rel=1e-4)


def test_pulse_overtaken_while_rising_is_lost_and_the_next_holds_both():
    arrivals = np.array([FIRST, FIRST + 40e-9])
    heights = [0.2, 0.1]
    t = sample_times(FIRST + 2e-6)
    found = measure_train(t, train(t, arrivals, heights), arrivals)
    assert found.lost.tolist() == [True, False]
    expected = dense_peak(arrivals, heights, arrivals[1], arrivals[1] + 300e-9)
    assert expected > 0.25
    assert found.heights[1] == pytest.approx(expected, rel=1e-4)


def test_small_pulse_on_a_falling_edge_is_lost():
    arrivals = np.array([FIRST, FIRST + 160e-9])
    heights = [0.35, 0.004]
    t = sample_times(FIRST + 2e-6)
    samples = np.linspace(arrivals[1], arrivals[1] + 300e-9, 10001)
    assert np.all(np.diff(train(samples, arrivals, heights)) < 0)
    found = measure_train(t, train(t, arrivals, heights), arrivals)
    assert found.lost.tolist() == [False, True]


def test_baseline_window():
    arrivals = np.array([FIRST])
    t = sample_times(FIRST + 1e-6)
    out = train(t, arrivals, [0.1]) + np.where(t < 0.5e-6, 0.02, 0.0)
    assert measure_train(t, out, arrivals, baseline_window=0.4e-6).baseline == \
        pytest.approx(BASELINE + 0.004, abs=1e-12)
    assert measure_train(t, out, arrivals).baseline > BASELINE + 0.01


def test_inverted_output_fails():
    arrivals = FIRST + 2e-6 * np.arange(3)
    t = sample_times(FIRST + 6e-6)
    out = 2 * BASELINE - train(t, arrivals, [0.1, 0.2, 0.3])
    with pytest.raises(MeasureError, match="no output pulse"):
        measure_train(t, out, arrivals)


def test_flat_output_fails():
    arrivals = FIRST + 2e-6 * np.arange(3)
    t = sample_times(FIRST + 6e-6)
    with pytest.raises(MeasureError, match="no output pulse"):
        measure_train(t, np.full_like(t, BASELINE), arrivals)


def test_window_shorter_than_the_peaking_fails():
    arrivals = FIRST + 2e-6 * np.arange(2)
    t = sample_times(FIRST + 4e-6)
    with pytest.raises(MeasureError, match="still rises"):
        measure_train(t, train(t, arrivals, [0.1, 0.2]), arrivals, window=60e-9)


@pytest.mark.parametrize("arrivals, message", [
    ([FIRST + 1e-6, FIRST], "do not increase"),
    ([FIRST, FIRST + 4e-6], "inside the record"),
    ([0.0, FIRST], "inside the record"),
    ([], "at least one"),
    ([FIRST, np.nan], "not finite"),
])
def test_bad_arrivals_fail(arrivals, message):
    t = sample_times(FIRST + 3e-6)
    with pytest.raises(MeasureError, match=message):
        measure_train(t, train(t, [FIRST], [0.1]), arrivals)


def test_garbled_waveform_fails():
    t = sample_times(FIRST + 2e-6)
    out = train(t, [FIRST], [0.1])
    out[200] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure_train(t, out, [FIRST])
    with pytest.raises(MeasureError, match="samples"):
        measure_train(t, out[:-1], [FIRST])


def detector(t, arrivals, amplitudes, rise=2e-9, decay=1e-6):
    """Open-circuit voltage of an RC of tau = decay charged by a flat current for rise, per pulse."""
    total = np.full_like(t, BASELINE)
    for arrival, amplitude in zip(arrivals, amplitudes):
        age = t - arrival
        level = amplitude * decay / rise
        during = level * (1 - np.exp(-np.clip(age, 0.0, rise) / decay))
        total += np.where(age > rise, during * np.exp(-(age - rise) / decay), during)
    return total


def test_input_steps_take_out_what_was_there():
    arrivals = np.array([1e-6, 1.5e-6, 4e-6])
    amplitudes = [0.3, 0.1, 0.2]
    t = np.unique(np.concatenate([np.linspace(0, 6e-6, 6001), arrivals, arrivals + 2e-9]))
    steps = input_steps(t, detector(t, arrivals, amplitudes), arrivals, 2e-9, 1e-6, BASELINE)
    expected = np.array(amplitudes) * 1e-6 / 2e-9 * (1 - np.exp(-2e-9 / 1e-6))
    np.testing.assert_allclose(steps, expected, rtol=1e-9)


def test_input_steps_outside_the_record_fail():
    t = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError, match="inside the record"):
        input_steps(t, detector(t, [1e-6], [0.1]), [2e-6], 2e-9, 1e-6, BASELINE)


def test_pileup_classes():
    heights = np.array([np.nan, 0.1, 0.2034, 0.295, 0.2, 0.108])
    isolated = np.array([0.05, 0.1, 0.2, 0.3, 0.2, 0.1])
    lost, distorted = pileup_classes(heights, isolated, 0.0035)
    assert lost.tolist() == [True, False, False, False, False, False]
    assert distorted.tolist() == [False, False, False, True, False, True]


@pytest.mark.parametrize("heights, isolated, tolerance", [
    ([0.1, 0.2], [0.1], 0.0035),
    ([0.1, 0.2], [0.1, np.nan], 0.0035),
    ([0.1, np.inf], [0.1, 0.2], 0.0035),
    ([0.1, 0.2], [0.1, 0.2], 0.0),
])
def test_pileup_classes_bad_input_fails(heights, isolated, tolerance):
    with pytest.raises(MeasureError):
        pileup_classes(heights, isolated, tolerance)


def spectrum(seed=7, centre=0.3, sigma=0.015, peak=4000):
    rng = np.random.default_rng(seed)
    return np.concatenate([rng.normal(centre, sigma, peak), rng.uniform(0.0, 0.25, 3000),
                           rng.uniform(0.2, 0.4, 800), [np.nan] * 20])


@pytest.mark.parametrize("centre, sigma", [(0.3, 0.015), (0.29, 0.0075)])
def test_photopeak_of_a_known_spectrum(centre, sigma):
    found = photopeak(spectrum(centre=centre, sigma=sigma), 0.24, 0.36)
    assert found.centre == pytest.approx(centre, abs=1e-3)
    assert found.fwhm == pytest.approx(2.3548 * sigma, rel=0.05)
    assert found.events == pytest.approx(4000, rel=0.05)
    assert found.centre_error < 1e-3
    assert found.fwhm_error < 0.05 * found.fwhm


@pytest.mark.parametrize("heights, low, high, message", [
    (spectrum(peak=30)[:30], 0.24, 0.36, "fewer than"),
    (-spectrum(), 0.24, 0.36, "fewer than"),
    (np.random.default_rng(3).uniform(0.2, 0.4, 5000), 0.24, 0.36, "photopeak"),
    (spectrum(), 0.36, 0.24, "empty"),
    (np.append(spectrum(), np.inf), 0.24, 0.36, "infinite"),
])
def test_photopeak_bad_input_fails(heights, low, high, message):
    with pytest.raises(MeasureError, match=message):
        photopeak(heights, low, high)
