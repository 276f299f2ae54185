import numpy as np

from .errors import MeasureError

FULL_SCALE = 0.350


def inl_amplitudes():
    """The ten input amplitudes of the linearity run, 3 to 300 mV."""
    return np.linspace(3e-3, 300e-3, 10)


def inl_residuals(amplitudes, heights, full_scale=FULL_SCALE):
    """Deviation of each output peak height from the least-squares line against
    the input amplitudes, over the output full scale, in percent.

    heights are measured at the channel output (out), so full_scale is the
    output's 350 mV, not the core's.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != heights.shape:
        raise MeasureError(f"{amplitudes.shape} amplitudes against {heights.shape} heights")
    if len(amplitudes) < 3:
        raise MeasureError("a linearity figure needs at least three amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(heights))):
        raise MeasureError("amplitude or height is not finite")
    if len(np.unique(amplitudes)) != len(amplitudes):
        raise MeasureError("amplitudes repeat")
    if np.any(heights <= 0):
        raise MeasureError("an output peak height is not positive")
    if not full_scale > 0:
        raise MeasureError(f"full scale {full_scale} is not positive")

    slope, offset = np.polyfit(amplitudes, heights, 1)
    if slope <= 0:
        raise MeasureError("output heights do not rise with amplitude")
    return 100.0 * (heights - (slope * amplitudes + offset)) / full_scale


def inl_percent(amplitudes, heights, full_scale=FULL_SCALE):
    """Largest deviation of the output peak heights from their least-squares line, over the output
    full scale, in percent."""
    return float(np.max(np.abs(inl_residuals(amplitudes, heights, full_scale))))
