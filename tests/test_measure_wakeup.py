import numpy as np
import pytest

from shaper_measure import MeasureError, check_ready, release_excursion, rising_edge, settle_time, wakeup_us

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


def release_record(low=-0.45, high=0.164, settle=0.1e-6, release=3e-6, stop=6e-6):
    """hold high from 1 ns, released at release; out dips by low, swings to high 0.2 us
    later, and settles back with time constant settle"""
    t = np.arange(0.0, stop, 1e-9)
    hold = np.where((t >= 1e-9) & (t < release), 1.8, 0.0)
    after = np.clip(t - release, 0.0, None)
    dip = low * np.exp(-((after - 0.05e-6) / 0.03e-6) ** 2)
    swing = high * np.exp(-((after - 0.25e-6) / 0.05e-6) ** 2)
    tail = 0.01 * np.exp(-after / settle) * (t >= release)
    return t, SETTLED_BASELINE + dip + swing + tail, hold


def test_release_excursion_known_answer():
    t, out, hold = release_record()
    found = release_excursion(t, out, hold, 0.9, SETTLED_BASELINE, 5.5e-6)
    assert found.time == pytest.approx(3e-6, abs=2e-9)
    # the dip sits 0.05 us after release, on 10 mV of settling tail
    assert found.low_mv == pytest.approx(-450 + 10 * np.exp(-0.5), rel=0.005)
    assert found.high_mv == pytest.approx(164, rel=0.02)
    # the swing falls inside 2 mV about 0.37 us after release
    assert 0.3 < found.settle_us < 0.45


def test_release_excursion_keeps_the_signs_apart():
    t, out, hold = release_record(low=-0.1, high=0.3)
    found = release_excursion(t, out, hold, 0.9, SETTLED_BASELINE, 5.5e-6)
    assert found.low_mv == pytest.approx(-100 + 10 * np.exp(-0.5), rel=0.005)
    assert found.high_mv == pytest.approx(300, rel=0.01)
    t, out, hold = release_record(low=0.0, high=0.0)
    found = release_excursion(t, out, hold, 0.9, SETTLED_BASELINE, 5.5e-6)
    assert found.low_mv == 0.0
    assert found.high_mv == pytest.approx(10, rel=0.01)


def test_release_settle_doubles_with_a_slower_tail():
    t, out, hold = release_record(low=0.0, high=0.0, settle=0.2e-6)
    fast = release_excursion(t, out, hold, 0.9, SETTLED_BASELINE, 5.5e-6).settle_us
    t, out, hold = release_record(low=0.0, high=0.0, settle=0.4e-6)
    slow = release_excursion(t, out, hold, 0.9, SETTLED_BASELINE, 5.5e-6).settle_us
    assert slow == pytest.approx(2 * fast, rel=0.02)


@pytest.mark.parametrize("change", ["never_released", "never_held", "unsettled", "stop_early", "short"])
def test_release_excursion_refuses_bad_records(change):
    t, out, hold = release_record()
    stop = 5.5e-6
    if change == "never_released":
        hold = np.where(t >= 1e-9, 1.8, 0.0)
    elif change == "never_held":
        hold = np.zeros_like(t)
    elif change == "unsettled":
        out = out + 0.01 * (t > 5e-6)
    elif change == "stop_early":
        stop = 2e-6
    elif change == "short":
        t, out, hold = t[:10], out[:10], hold[:10]
    with pytest.raises(MeasureError):
        release_excursion(t, out, hold, 0.9, SETTLED_BASELINE, stop)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.arange(0.0, 5e-6, 1e-9)
    wave = 0.9 + sign * 0.01 * np.exp(-np.clip(t - 1e-6, 0, None) / 0.3e-6) * (t >= 1e-6)
    found = settle_time(t, wave, 0.9, 1e-6, 4.5e-6)
    # 10 mV falls to 2 mV after tau ln 5
    assert found == pytest.approx(0.3e-6 * np.log(5), rel=0.01)
    slower = 0.9 + sign * 0.01 * np.exp(-np.clip(t - 1e-6, 0, None) / 0.6e-6) * (t >= 1e-6)
    assert settle_time(t, slower, 0.9, 1e-6, 4.5e-6) == pytest.approx(2 * found, rel=0.01)


def test_settle_time_of_a_wave_already_inside_is_zero():
    t = np.arange(0.0, 2e-6, 1e-9)
    assert settle_time(t, np.full_like(t, 0.901), 0.9, 0.5e-6, 1.5e-6) == 0.0


@pytest.mark.parametrize("start, stop", [(1.5e-6, 1e-6), (-1e-6, 1e-6), (0.5e-6, 3e-6), (1e-6, 1e-6 + 1e-9)])
def test_settle_time_refuses_a_bad_window(start, stop):
    t = np.arange(0.0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        settle_time(t, np.full_like(t, 0.9), 0.9, start, stop)


def test_settle_time_refuses_a_wave_off_at_stop():
    t = np.arange(0.0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        settle_time(t, 0.9 + 0.005 * (t > 1.5e-6), 0.9, 0.5e-6, 1.9e-6)
