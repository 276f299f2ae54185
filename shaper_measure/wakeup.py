from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .pulse import _as_waveforms

BASELINE_TOLERANCE = 2e-3
PEAK_TOLERANCE_PCT = 1.0


@dataclass(frozen=True)
class Release:
    time: float
    low_mv: float
    high_mv: float
    settle_us: float


@dataclass(frozen=True)
class ReadyCheck:
    pulse_start: float
    peak_error_pct: float
    baseline_error_mv: float


def _sorted_pulses(pulses):
    table = np.array([(float(start), float(height)) for start, height in pulses], dtype=float)
    if table.size == 0:
        raise MeasureError("no test pulses given")
    if not np.all(np.isfinite(table)):
        raise MeasureError("a test pulse's start or height is not finite")
    table = table[np.argsort(table[:, 0], kind="stable")]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError("two test pulses start at the same time")
    return table


def _outside_pulses(time, starts, pulse_window):
    outside = np.ones(len(time), dtype=bool)
    for start in starts:
        outside &= ~((time >= start) & (time < start + pulse_window))
    return outside


def wakeup_us(en_rise, time, out, settled_baseline, pulses, settled_peak, pulse_window=1e-6,
              baseline_tolerance=BASELINE_TOLERANCE, peak_tolerance_pct=PEAK_TOLERANCE_PCT):
    """Wake-up time in us from en rising.

    pulses holds (start, peak height) of each test pulse. The wake-up time is
    the earliest pulse start from which that pulse and every later one lie
    within peak_tolerance_pct of settled_peak, and from which out, outside
    the window [start, start + pulse_window) of every pulse, stays within
    baseline_tolerance of settled_baseline.
    """
    time, (out,) = _as_waveforms(time, out)
    table = _sorted_pulses(pulses)
    if not settled_peak > 0:
        raise MeasureError(f"settled peak {settled_peak} is not positive")
    if not time[0] <= en_rise < table[0, 0]:
        raise MeasureError("en must rise inside the record and before the first test pulse")
    if table[-1, 0] >= time[-1]:
        raise MeasureError("the last test pulse starts after the end of the record")

    peak_good = 100.0 * np.abs(table[:, 1] - settled_peak) / settled_peak <= peak_tolerance_pct
    outside = _outside_pulses(time, table[:, 0], pulse_window)
    if not np.any(outside & (time >= table[-1, 0])):
        raise MeasureError("no baseline samples after the last test pulse's window")
    baseline_bad = outside & (np.abs(out - settled_baseline) > baseline_tolerance)
    last_bad_baseline = time[baseline_bad][-1] if np.any(baseline_bad) else -np.inf

    for index, (start, _) in enumerate(table):
        if np.all(peak_good[index:]) and last_bad_baseline < start:
            return float((start - en_rise) * 1e6)
    raise MeasureError("the channel does not settle within the record: "
                       f"last baseline error at {last_bad_baseline * 1e6:.3f} us, "
                       f"{np.count_nonzero(~peak_good)} test pulses off by more than {peak_tolerance_pct}%")


def check_ready(ready_rise, pulses, settled_peak, time, out, settled_baseline, match_window=100e-9,
                baseline_window=100e-9, baseline_tolerance=BASELINE_TOLERANCE,
                peak_tolerance_pct=PEAK_TOLERANCE_PCT):
    """Check the test pulse placed at ready's rising edge, and raise if the
    channel had not settled: that pulse's height off settled_peak by more
    than peak_tolerance_pct, or the mean of out over baseline_window before
    it off settled_baseline by more than baseline_tolerance.
    """
    time, (out,) = _as_waveforms(time, out)
    table = _sorted_pulses(pulses)
    if not settled_peak > 0:
        raise MeasureError(f"settled peak {settled_peak} is not positive")
    nearest = int(np.argmin(np.abs(table[:, 0] - ready_rise)))
    start, height = table[nearest]
    if abs(start - ready_rise) > match_window:
        raise MeasureError(f"no test pulse within {match_window * 1e9:.0f} ns of ready rising "
                           f"at {ready_rise * 1e6:.3f} us")
    window = (time >= start - baseline_window) & (time < start)
    if np.count_nonzero(window) < 3:
        raise MeasureError("fewer than 3 samples before the ready pulse for its baseline")
    baseline_error = float(np.mean(out[window]) - settled_baseline)
    peak_error = float(100.0 * (height - settled_peak) / settled_peak)
    if abs(peak_error) > peak_tolerance_pct:
        raise MeasureError(f"ready rose before the channel settled: pulse at ready off by {peak_error:+.2f}%")
    if abs(baseline_error) > baseline_tolerance:
        raise MeasureError(f"ready rose before the channel settled: baseline at ready off by "
                           f"{baseline_error * 1e3:+.2f} mV")
    return ReadyCheck(pulse_start=float(start), peak_error_pct=peak_error, baseline_error_mv=baseline_error * 1e3)



def release_excursion(time, out, hold, level, settled_baseline, stop, tolerance=BASELINE_TOLERANCE):
    """out's excursion from settled_baseline after hold is released, up to stop.

    Release is hold's first fall through level after it has been above it.
    Returns the release time, the most negative and most positive excursion
    in mV (each 0 where out never goes that way), and the time in us from
    release until out last lies outside settled_baseline +- tolerance.
    """
    time, (out, hold) = _as_waveforms(time, out, hold)
    held = np.flatnonzero(hold >= level)
    if held.size == 0:
        raise MeasureError(f"hold never rises to {level:.4g} V")
    low = np.flatnonzero((hold < level) & (np.arange(len(time)) > held[0]))
    if low.size == 0:
        raise MeasureError("hold is never released")
    index = int(low[0])
    t0, t1, y0, y1 = time[index - 1], time[index], hold[index - 1], hold[index]
    release = float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))
    if not release < stop <= time[-1]:
        raise MeasureError(f"stop {stop:.6g} s must lie after the release at {release:.6g} s and inside the record")

    excursion = out[(time >= release) & (time <= stop)] - settled_baseline
    settle = settle_time(time, out, settled_baseline, release, stop, tolerance)
    return Release(time=release, low_mv=float(min(np.min(excursion), 0.0)) * 1e3,
                   high_mv=float(max(np.max(excursion), 0.0)) * 1e3, settle_us=settle * 1e6)


def settle_time(time, wave, reference, start, stop, tolerance=BASELINE_TOLERANCE):
    """Time from start until wave last lies outside reference +- tolerance, up to stop.

    The wave must be inside the band at stop.
    """
    time, (wave,) = _as_waveforms(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"start {start:.6g} s and stop {stop:.6g} s must lie in order inside the record")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("fewer than 3 samples between start and stop")
    error = wave[window] - reference
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise MeasureError(f"the wave is {error[-1] * 1e3:+.2f} mV off its reference at stop")
    last = float(time[window][outside][-1]) if np.any(outside) else start
    return last - start
