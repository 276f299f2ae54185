import numpy as np
import pytest

from shaper_measure import MeasureError, check_ready, rising_edge, wakeup_us

EN_RISE = 1e-6
SETTLED_BASELINE = 0.9
SETTLED_PEAK = 0.35
STARTS = EN_RISE + np.arange(1, 7) * 1e-6
WINDOW = 0.6e-6


def record(offset=0.02, settle=0.5e-6, stop=8e-6):
    """Baseline that settles exponentially from en rising; the pulses themselves
    are left out, since only samples outside their windows count."""
    t = np.arange(0.0, stop, 2e-9)
    out = SETTLED_BASELINE + np.where(t >= EN_RISE, offset * np.exp(-(t - EN_RISE) / settle), 0.0)
    return t, out


def pulses(error=0.05, settle=1e-6):
    return [(start, SETTLED_PEAK * (1 - error * np.exp(-(start - EN_RISE) / settle))) for start in STARTS]


def test_peak_limited_wakeup():
    t, out = record(settle=0.5e-6)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses(), SETTLED_PEAK, WINDOW) == pytest.approx(2.0)


def test_baseline_limited_wakeup():
    t, out = record(settle=1.5e-6)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses(), SETTLED_PEAK, WINDOW) == pytest.approx(3.0)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_baseline_error_of_either_sign(offset):
    t, out = record(offset=offset, settle=1.5e-6)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses(), SETTLED_PEAK, WINDOW) == pytest.approx(3.0)


@pytest.mark.parametrize("error", [0.05, -0.05])
def test_peak_error_of_either_sign(error):
    t, out = record(settle=0.2e-6)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses(error), SETTLED_PEAK, WINDOW) == \
        pytest.approx(2.0)


def test_pulse_order_does_not_matter():
    t, out = record(settle=0.5e-6)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses()[::-1], SETTLED_PEAK, WINDOW) == \
        pytest.approx(2.0)


def test_a_later_pulse_off_moves_the_wakeup_past_it():
    t, out = record(settle=0.5e-6)
    train = pulses()
    train[3] = (train[3][0], SETTLED_PEAK * 1.015)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, train, SETTLED_PEAK, WINDOW) == pytest.approx(5.0)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, train[::-1], SETTLED_PEAK, WINDOW) == pytest.approx(5.0)


def test_a_later_baseline_excursion_moves_the_wakeup_past_it():
    t, out = record(settle=0.5e-6)
    out = out + np.where((t > 4.7e-6) & (t < 4.8e-6), 0.003, 0.0)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses(), SETTLED_PEAK, WINDOW) == pytest.approx(4.0)


def test_excursion_inside_a_pulse_window_is_ignored():
    t, out = record(settle=0.5e-6)
    out = out + np.where((t > 4.1e-6) & (t < 4.5e-6), 0.1, 0.0)
    assert wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, pulses(), SETTLED_PEAK, WINDOW) == pytest.approx(2.0)


def test_never_settled_fails():
    t, out = record(settle=0.5e-6)
    train = pulses()
    train[-1] = (train[-1][0], SETTLED_PEAK * 0.98)
    with pytest.raises(MeasureError, match="does not settle"):
        wakeup_us(EN_RISE, t, out, SETTLED_BASELINE, train, SETTLED_PEAK, WINDOW)


@pytest.mark.parametrize("change", ["no pulses", "en late", "pulse after record", "no peak", "nan", "duplicate"])
def test_bad_input_fails(change):
    t, out = record()
    train, en_rise, peak = pulses(), EN_RISE, SETTLED_PEAK
    if change == "no pulses":
        train = []
    elif change == "en late":
        en_rise = 2.5e-6
    elif change == "pulse after record":
        train.append((9e-6, SETTLED_PEAK))
    elif change == "no peak":
        peak = 0.0
    elif change == "nan":
        out[50] = np.nan
    elif change == "duplicate":
        train.append(train[0])
    with pytest.raises(MeasureError):
        wakeup_us(en_rise, t, out, SETTLED_BASELINE, train, peak, WINDOW)


def test_ready_pulse_that_has_settled_passes():
    t, out = record(settle=0.3e-6)
    train = [(4.6e-6, SETTLED_PEAK * 1.004), (6e-6, SETTLED_PEAK)]
    result = check_ready(4.6e-6 + 10e-9, train, SETTLED_PEAK, t, out, SETTLED_BASELINE)
    assert result.pulse_start == pytest.approx(4.6e-6)
    assert result.peak_error_pct == pytest.approx(0.4)
    assert abs(result.baseline_error_mv) < 0.01


@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_ready_pulse_off_by_more_than_1_percent_fails(factor):
    t, out = record(settle=0.3e-6)
    train = [(3e-6, SETTLED_PEAK), (4.6e-6, SETTLED_PEAK * factor)]
    with pytest.raises(MeasureError, match="pulse at ready"):
        check_ready(4.6e-6, train, SETTLED_PEAK, t, out, SETTLED_BASELINE)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_ready_baseline_off_by_more_than_2_mv_fails(offset):
    t, out = record(offset=offset, settle=2e-6)
    with pytest.raises(MeasureError, match="baseline at ready"):
        check_ready(4.6e-6, [(4.6e-6, SETTLED_PEAK)], SETTLED_PEAK, t, out, SETTLED_BASELINE)


def test_no_pulse_at_ready_fails():
    t, out = record(settle=0.3e-6)
    with pytest.raises(MeasureError, match="no test pulse"):
        check_ready(4.6e-6, [(4.0e-6, SETTLED_PEAK), (5.2e-6, SETTLED_PEAK)], SETTLED_PEAK, t, out,
                    SETTLED_BASELINE)


def test_rising_edge_on_a_ramp():
    time = np.linspace(0.0, 10e-6, 101)
    wave = np.clip((time - 4e-6) / 1e-6, 0.0, 1.0) * 1.8
    assert rising_edge(time, wave, 0.9) == pytest.approx(4.5e-6, abs=1e-12)


def test_rising_edge_of_a_pulse_not_its_fall():
    time = np.linspace(0.0, 10e-6, 1001)
    pulse = 1.8 * (np.clip((time - 2e-6) / 0.1e-6, 0.0, 1.0) - np.clip((time - 6e-6) / 0.1e-6, 0.0, 1.0))
    assert rising_edge(time, pulse, 0.9) == pytest.approx(2.05e-6, abs=1e-12)
    with pytest.raises(MeasureError):
        rising_edge(time, 1.8 - pulse, 0.9)


def test_rising_edge_that_never_comes():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(MeasureError):
        rising_edge(time, np.zeros_like(time), 0.9)
