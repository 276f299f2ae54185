from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .pulse import _as_waveforms

BASELINE_TOLERANCE = 2e-3
PEAK_TOLERANCE_PCT = 1.0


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

