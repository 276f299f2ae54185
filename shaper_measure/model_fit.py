import numpy as np
from scipy.optimize import least_squares

from .errors import MeasureError

WORST_FIT = 0.05


def pole_zero_response(frequency, gain, tau_zero, tau_pole, tau_input):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return -gain * (1 + s * tau_zero) / ((1 + s * tau_pole) * (1 + s * tau_input))


def first_order_response(frequency, gain, tau, tau_amplifier):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return -gain / ((1 + s * tau) * (1 + s * tau_amplifier))


def sallen_key_response(frequency, gain, f0, q, tau_follower, tau_feedthrough):
    """Unity-gain Sallen-Key stage with equal resistors and a follower of finite speed.

    The pair sets f0 and q through tau21 = R C21 and tau22 = R C22. The follower
    is a transconductor into its load (tau_follower = C_L / gm), and C21 feeds
    the middle node's signal into its output (tau_feedthrough = C21 / gm).
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f0
    a = s / (2 * q * w0)
    b = s * 2 * q / w0
    c = s * tau_follower
    d = s * tau_feedthrough
    numerator = gain + d * (1 + a)
    denominator = 1 + 2 * a + b * (1 - gain) + a * b + c * (1 + 2 * a + b + a * b) + d * (1 + 2 * a)
    return numerator / denominator


def buffer_response(frequency, gain, f0, q, tau_lead):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f0
    return gain * (1 + s * tau_lead) / (1 + s / (q * w0) + (s / w0) ** 2)


STAGES = {
    "pz": (pole_zero_response, ("gain_pz", "tau_zero", "tau_pole", "tau_input")),
    "lp": (first_order_response, ("gain_lp", "tau_lp", "tau_amplifier_lp")),
    "sk": (sallen_key_response, ("gain_sk", "f0_sk", "q_sk", "tau_follower", "tau_feedthrough")),
    "buffer": (buffer_response, ("gain_buffer", "f0_buffer", "q_buffer", "tau_lead")),
}


def fit_stage(stage, frequency, measured, guess, weight=None):
    """Least-squares fit of one stage's transfer to its measured ac response.

    The residual is the complex error relative to the measured magnitude,
    times weight (the whole chain's magnitude over its largest, so that each
    frequency counts as much as it reaches the output; 1 by default).
    Parameters are fitted as logarithms, which keeps them positive; a stage
    whose sign or order differs from its model leaves a large residual and
    fails. Returns (parameters, weighted rms relative error).
    """
    if stage not in STAGES:
        raise MeasureError(f"no model for stage {stage!r}")
    response, names = STAGES[stage]
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != measured.shape:
        raise MeasureError(f"{frequency.shape} frequencies against {measured.shape} values")
    if len(frequency) < 2 * len(names):
        raise MeasureError(f"{len(frequency)} frequencies are too few to fit {len(names)} parameters")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))):
        raise MeasureError("a frequency or response value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(np.abs(measured) == 0):
        raise MeasureError("the measured response is zero at some frequency")
    if set(guess) != set(names) or any(not guess[name] > 0 for name in names):
        raise MeasureError(f"a positive first guess is needed for each of {names}")

    weight = np.ones(len(frequency)) if weight is None else np.asarray(weight, dtype=float)
    if weight.shape != frequency.shape or not np.all(np.isfinite(weight)) or np.any(weight < 0) or not np.any(weight):
        raise MeasureError("weights must be finite, not negative, one for each frequency, and not all zero")
    scale = np.abs(measured) / weight

    def residual(logs):
        error = (response(frequency, *np.exp(logs)) - measured) / scale
        return np.concatenate([error.real, error.imag])

    start = np.log([guess[name] for name in names])
    result = least_squares(residual, start, method="lm", max_nfev=2000)
    if not result.success:
        raise MeasureError(f"the {stage} fit did not converge: {result.message}")
    error = residual(result.x)
    rms = float(np.sqrt(2 * np.mean(error * error)))
    if rms > WORST_FIT:
        raise MeasureError(f"the {stage} response does not fit its model (rms error {rms * 100:.3g}%)")
    return dict(zip(names, (float(value) for value in np.exp(result.x)))), rms


def chain_response(frequency, parameters):
    """The product of the four stage models for a full parameter set."""
    total = np.ones(len(frequency), dtype=complex)
    for response, names in STAGES.values():
        total = total * response(frequency, *(parameters[name] for name in names))
    return total
