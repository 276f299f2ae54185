from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

TAIL_DELAY = 500e-9
MIN_TAIL_WINDOW = 200e-9
MIN_BASELINE_SAMPLES = 3


@dataclass(frozen=True)
class PulseFigures:
    baseline: float
    input_half_time: float
    peak_time: float
    peak_height: float
    peaking_ns: float
    tail_pct: float


def _as_waveforms(time, *waves):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("time must be a vector of at least two samples")
    for wave in arrays:
        if wave.shape != time.shape:
            raise MeasureError(f"waveform of {wave.shape} samples against a time axis of {time.shape}")
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, arrays


def _peak_of(time, excursion, index):
    """Vertex of the parabola through the largest sample and its neighbours."""
    if index == 0 or index == len(time) - 1:
        return time[index], excursion[index]
    t = time[index - 1:index + 2]
    y = excursion[index - 1:index + 2]
    a, b, c = np.polyfit(t - t[1], y, 2)
    if a >= 0:
        return time[index], excursion[index]
    offset = -b / (2 * a)
    offset = min(max(offset, t[0] - t[1]), t[2] - t[1])
    return t[1] + offset, c + b * offset + a * offset * offset


def measure_pulse(time, v_in, v_out, start, stop=None, baseline_window=None,
                  min_input=0.5e-3, min_height=0.5e-3):
    """Figures of one output pulse for an input pulse that starts at start.

    The output baseline is the mean of v(out) before start, over the last
    baseline_window seconds when one is given. The input's edge is taken where
    it first reaches half of its step above its own baseline. The tail is the
    largest |out - baseline| from 500 ns after the peak to stop (the end of
    the record by default), which must leave at least 200 ns.
    """
    time, (v_in, v_out) = _as_waveforms(time, v_in, v_out)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] < start < stop <= time[-1]:
        raise MeasureError(f"pulse start {start:.6g} s and stop {stop:.6g} s do not lie inside the record "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")

    before = time < start
    if baseline_window is not None:
        before &= time >= start - baseline_window
    if np.count_nonzero(before) < MIN_BASELINE_SAMPLES:
        raise MeasureError(f"fewer than {MIN_BASELINE_SAMPLES} samples before the pulse start for a baseline")
    baseline = float(np.mean(v_out[before]))
    input_baseline = float(np.mean(v_in[before]))

    during = (time >= start) & (time <= stop)
    input_rise = v_in[during] - input_baseline
    step = float(np.max(input_rise))
    if step < min_input:
        raise MeasureError(f"no input pulse after {start:.6g} s (largest rise {step * 1e3:.3g} mV)")
    first = max(int(np.flatnonzero(during)[0]) - 1, 0)
    input_half_time = rising_edge(time[first:], v_in[first:], input_baseline + step / 2)

    search = (time >= input_half_time) & (time <= stop)
    indices = np.flatnonzero(search)
    excursion = v_out - baseline
    local = int(np.argmax(excursion[indices]))
    index = int(indices[local])
    if excursion[index] < min_height:
        raise MeasureError(f"no output pulse after {start:.6g} s "
                           f"(largest rise {excursion[index] * 1e3:.3g} mV above baseline)")
    lowest = float(np.min(excursion[indices]))
    if -lowest > excursion[index]:
        raise MeasureError(f"output pulse goes negative ({lowest * 1e3:.3g} mV against "
                           f"{excursion[index] * 1e3:.3g} mV above baseline)")
    if local == len(indices) - 1:
        raise MeasureError("output is still rising at the end of the pulse's record")
    peak_time, peak_height = _peak_of(time, excursion, index)

    tail_start = peak_time + TAIL_DELAY
    if stop - tail_start < MIN_TAIL_WINDOW:
        raise MeasureError(f"record ends {(stop - peak_time) * 1e9:.0f} ns after the peak, short of the "
                           f"{(TAIL_DELAY + MIN_TAIL_WINDOW) * 1e9:.0f} ns that the tail needs")
    window = (time >= tail_start) & (time <= stop)
    at_start = np.interp(tail_start, time, excursion)
    tail = float(max(abs(at_start), np.max(np.abs(excursion[window]))))

    return PulseFigures(
        baseline=baseline,
        input_half_time=input_half_time,
        peak_time=float(peak_time),
        peak_height=float(peak_height),
        peaking_ns=float((peak_time - input_half_time) * 1e9),
        tail_pct=100.0 * tail / float(peak_height),
    )


def rising_edge(time, wave, level):
    """Time of the first rising crossing of level, interpolated between samples."""
    time, (wave,) = _as_waveforms(time, wave)
    above = wave >= level
    if above[0]:
        raise MeasureError(f"the wave starts at or above {level:.4g}")
    if not np.any(above):
        raise MeasureError(f"the wave never rises through {level:.4g}")
    index = int(np.argmax(above))
    t0, t1, y0, y1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))
