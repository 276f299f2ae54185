from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import ndtr

from .errors import MeasureError
from .pulse import MIN_BASELINE_SAMPLES, _as_waveforms, _peak_of

FWHM_PER_SIGMA = 2.0 * np.sqrt(2.0 * np.log(2.0))
MIN_PEAK_EVENTS = 50


@dataclass(frozen=True)
class TrainHeights:
    baseline: float
    heights: np.ndarray
    peak_times: np.ndarray

    @property
    def lost(self):
        return np.isnan(self.heights)


@dataclass(frozen=True)
class Photopeak:
    centre: float
    fwhm: float
    events: float
    centre_error: float
    fwhm_error: float


def _arrival_times(arrivals):
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or len(arrivals) == 0:
        raise MeasureError("arrivals must be a vector of at least one time")
    if not np.all(np.isfinite(arrivals)):
        raise MeasureError("an arrival time is not finite")
    if np.any(np.diff(arrivals) <= 0):
        raise MeasureError("arrival times do not increase")
    return arrivals


def measure_train(time, v_out, arrivals, window=300e-9, min_rise=0.5e-3, baseline_window=None):
    """Peak height above the baseline of every pulse of a train, from its arrival times.

    The baseline is the mean of v(out) before the first arrival, over the last
    baseline_window seconds when one is given. Each pulse's peak is the largest
    sample from its arrival to window later, or to the next arrival if that
    comes first. A pulse is lost (height nan) when that peak is the window's
    last sample because the next pulse arrived while it still rose, or when
    the peak stands less than min_rise above the lowest sample between the
    arrival and the peak, as on the falling edge of a larger pulse.
    """
    time, (v_out,) = _as_waveforms(time, v_out)
    arrivals = _arrival_times(arrivals)
    if not window > 0:
        raise MeasureError(f"window {window} is not positive")
    if not (time[0] < arrivals[0] and arrivals[-1] + window <= time[-1]):
        raise MeasureError(f"arrivals from {arrivals[0]:.6g} s to {arrivals[-1]:.6g} s plus the {window * 1e9:.0f} ns "
                           f"window do not lie inside the record ({time[0]:.6g} to {time[-1]:.6g} s)")

    before = time < arrivals[0]
    if baseline_window is not None:
        before &= time >= arrivals[0] - baseline_window
    if np.count_nonzero(before) < MIN_BASELINE_SAMPLES:
        raise MeasureError(f"fewer than {MIN_BASELINE_SAMPLES} samples before the first arrival for a baseline")
    baseline = float(np.mean(v_out[before]))
    excursion = v_out - baseline

    heights = np.full(len(arrivals), np.nan)
    peak_times = np.full(len(arrivals), np.nan)
    following = np.append(arrivals[1:], np.inf)
    for index, (arrival, upcoming) in enumerate(zip(arrivals, following)):
        end = min(arrival + window, upcoming)
        first = int(np.searchsorted(time, arrival, side="left"))
        last = int(np.searchsorted(time, end, side="right"))
        segment = excursion[first:last]
        capped = end == upcoming
        if len(segment) < 2:
            if capped:
                continue
            raise MeasureError(f"fewer than two samples in the window after the arrival at {arrival:.9g} s")
        top = int(np.argmax(segment))
        if top == len(segment) - 1:
            if capped:
                continue
            raise MeasureError(f"output still rises {window * 1e9:.0f} ns after the arrival at {arrival:.9g} s")
        if segment[top] - np.min(segment[:top + 1]) < min_rise:
            continue
        peak_times[index], heights[index] = _peak_of(time, excursion, first + top)

    if np.all(np.isnan(heights)):
        raise MeasureError(f"no output pulse found at any of the {len(arrivals)} arrivals")
    return TrainHeights(baseline=baseline, heights=heights, peak_times=peak_times)


def input_steps(time, v_in, arrivals, rise, decay, baseline):
    """Step of v(in) over each pulse's rise, with the decay of what was there before taken out.

    Both ends are interpolated, so the record must hold points at the arrival and at the end of its rise.
    """
    time, (v_in,) = _as_waveforms(time, v_in)
    arrivals = _arrival_times(arrivals)
    if not (rise > 0 and decay > 0):
        raise MeasureError(f"rise {rise} and decay {decay} must be positive")
    if not (time[0] <= arrivals[0] and arrivals[-1] + rise <= time[-1]):
        raise MeasureError("arrivals and their rise do not lie inside the record")
    start = np.interp(arrivals, time, v_in) - baseline
    end = np.interp(arrivals + rise, time, v_in) - baseline
    return end - start * np.exp(-rise / decay)


def pileup_classes(heights, isolated, tolerance):
    """Masks of the lost pulses (nan height) and of those found more than tolerance away from their isolated height."""
    heights = np.asarray(heights, dtype=float)
    isolated = np.asarray(isolated, dtype=float)
    if heights.ndim != 1 or heights.shape != isolated.shape or len(heights) == 0:
        raise MeasureError(f"{heights.shape} heights against {isolated.shape} isolated heights")
    if not np.all(np.isfinite(isolated)):
        raise MeasureError("an isolated height is not finite")
    if np.any(np.isinf(heights)):
        raise MeasureError("a height is infinite")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} is not positive")
    lost = np.isnan(heights)
    distorted = ~lost & (np.abs(np.where(lost, 0.0, heights) - isolated) > tolerance)
    return lost, distorted


def _binned_peak(edges, area, centre, sigma, level, slope):
    middle = 0.5 * (edges[0] + edges[-1])
    lower, upper = edges[:-1], edges[1:]
    width = upper - lower
    gaussian = area * (ndtr((upper - centre) / sigma) - ndtr((lower - centre) / sigma))
    return gaussian + width * (level + slope * (0.5 * (lower + upper) - middle))


def photopeak(heights, low, high, bins=40):
    """Centre and FWHM of the photopeak, from a Gaussian on a straight background fitted
    to the histogram of the heights between low and high (nan heights are left out).
    """
    heights = np.asarray(heights, dtype=float)
    if heights.ndim != 1:
        raise MeasureError("heights must be a vector")
    if np.any(np.isinf(heights)):
        raise MeasureError("a height is infinite")
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasureError(f"peak window {low} to {high} is empty")
    if bins < 8:
        raise MeasureError(f"{bins} bins are too few for a peak and its background")
    inside = heights[(heights >= low) & (heights <= high)]
    if len(inside) < MIN_PEAK_EVENTS:
        raise MeasureError(f"{len(inside)} heights between {low:.4g} and {high:.4g}, "
                           f"fewer than the {MIN_PEAK_EVENTS} that a peak fit needs")

    counts, edges = np.histogram(inside, bins=bins, range=(low, high))
    span = high - low
    width = span / bins
    centres = 0.5 * (edges[:-1] + edges[1:])
    floor = min(counts[0], counts[-1]) / width
    guess = [max(len(inside) - floor * span, 1.0), centres[np.argmax(counts)], span / 8, floor, 0.0]
    limits = ([0.0, low, width / 4, -np.inf, -np.inf], [np.inf, high, span, np.inf, np.inf])
    try:
        values, covariance = curve_fit(lambda _, *p: _binned_peak(edges, *p), centres, counts, p0=guess,
                                       sigma=np.sqrt(np.maximum(counts, 1.0)), absolute_sigma=True,
                                       bounds=limits, max_nfev=2000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"photopeak fit between {low:.4g} and {high:.4g} failed: {error}") from None
    area, centre, sigma = values[:3]
    errors = np.sqrt(np.diag(covariance))
    if not np.all(np.isfinite(errors)):
        raise MeasureError("photopeak fit left its parameters undetermined")
    if not (low + sigma < centre < high - sigma):
        raise MeasureError(f"photopeak centre {centre:.4g} lies within one sigma of the window's edge")
    if FWHM_PER_SIGMA * sigma > 0.8 * span:
        raise MeasureError(f"photopeak FWHM {FWHM_PER_SIGMA * sigma:.4g} fills the window of {span:.4g}")
    if area < MIN_PEAK_EVENTS:
        raise MeasureError(f"photopeak holds {area:.0f} events, fewer than {MIN_PEAK_EVENTS}")
    return Photopeak(centre=float(centre), fwhm=float(FWHM_PER_SIGMA * sigma), events=float(area),
                     centre_error=float(errors[1]), fwhm_error=float(FWHM_PER_SIGMA * errors[2]))
