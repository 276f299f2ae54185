import numpy as np
import pytest

from shaper_measure import FULL_SCALE, MeasureError, inl_amplitudes, inl_percent, inl_residuals

GAIN = 350.0 / 300.0


def bow(deviation, sign=1.0):
    """A bow with no straight-line part, scaled to a given largest deviation."""
    x = inl_amplitudes()
    basis = np.vstack([np.ones_like(x), x]).T
    curve = (x - x.mean()) ** 2
    curve = curve - basis @ np.linalg.lstsq(basis, curve, rcond=None)[0]
    return sign * deviation * curve / np.max(np.abs(curve))


def test_amplitudes():
    amplitudes = inl_amplitudes()
    assert len(amplitudes) == 10
    assert amplitudes[0] == pytest.approx(3e-3)
    assert amplitudes[-1] == pytest.approx(300e-3)
    assert np.allclose(np.diff(amplitudes), 33e-3)


def test_straight_line_is_zero():
    x = inl_amplitudes()
    assert inl_percent(x, 0.002 + GAIN * x) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_1p7_mv_is_0p49_percent_of_the_output_full_scale(sign):
    x = inl_amplitudes()
    heights = 0.002 + GAIN * x + bow(1.7e-3, sign)
    assert FULL_SCALE == 0.350
    assert inl_percent(x, heights) == pytest.approx(0.4857, abs=1e-4)
    assert round(inl_percent(x, heights, 0.350), 2) == 0.49
    assert inl_percent(x, heights, 0.185) == pytest.approx(0.9189, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_deviation_in_either_order(order):
    x = inl_amplitudes()
    heights = GAIN * x
    spike = np.zeros(10)
    spike[2], spike[7] = 1.0e-3, -2.0e-3
    result = inl_percent(x[::order], (heights + spike)[::order])
    mirrored = np.zeros(10)
    mirrored[2], mirrored[7] = -2.0e-3, 1.0e-3
    assert inl_percent(x[::order], (heights + mirrored)[::order]) == pytest.approx(result)
    basis = np.vstack([np.ones_like(x), x]).T
    residual = spike - basis @ np.linalg.lstsq(basis, spike, rcond=None)[0]
    assert result == pytest.approx(100 * np.max(np.abs(residual)) / 0.35, rel=1e-9)
    assert result > 100 * 1.5e-3 / 0.35


@pytest.mark.parametrize("amplitudes, heights", [
    (inl_amplitudes(), GAIN * inl_amplitudes()[:-1]),
    (inl_amplitudes()[:2], GAIN * inl_amplitudes()[:2]),
    (inl_amplitudes(), np.where(np.arange(10) == 4, np.nan, GAIN * inl_amplitudes())),
    (inl_amplitudes(), -GAIN * inl_amplitudes()),
    (np.full(10, 0.1), GAIN * inl_amplitudes()),
])
def test_bad_input_fails(amplitudes, heights):
    with pytest.raises(MeasureError):
        inl_percent(amplitudes, heights)


def test_bad_full_scale_fails():
    with pytest.raises(MeasureError):
        inl_percent(inl_amplitudes(), GAIN * inl_amplitudes(), 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_residuals_keep_their_sign_and_place(sign):
    x = inl_amplitudes()
    deviation = bow(1.7e-3, sign)
    residuals = inl_residuals(x, 0.002 + GAIN * x + deviation)
    assert residuals == pytest.approx(100 * deviation / 0.350, abs=1e-9)
    assert residuals[0] * sign > 0
    assert np.max(np.abs(residuals)) == pytest.approx(inl_percent(x, 0.002 + GAIN * x + deviation))


def test_residuals_of_garbled_heights_fail():
    with pytest.raises(MeasureError):
        inl_residuals(inl_amplitudes(), np.full(9, 0.1))
