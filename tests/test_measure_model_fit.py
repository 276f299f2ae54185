import numpy as np
import pytest

from shaper_measure import MeasureError
from shaper_measure.model_fit import STAGES, chain_response, fit_stage

FREQUENCY = np.logspace(4, 7.5, 71)

TRUE = {
    "pz": {"gain_pz": 0.0293, "tau_zero": 1.13e-6, "tau_pole": 30e-9, "tau_input": 10e-9},
    "lp": {"gain_lp": 2.0, "tau_lp": 31.5e-9, "tau_amplifier_lp": 1.7e-9},
    "sk": {"gain_sk": 0.997, "f0_sk": 6.2e6, "q_sk": 0.666, "tau_follower": 3e-9, "tau_feedthrough": 4e-9},
    "buffer": {"gain_buffer": 2.15, "f0_buffer": 11.5e6, "q_buffer": 0.72, "tau_lead": 6.4e-9},
}

# first guesses off by a factor of 1.5 either way
GUESS = {stage: {name: value * (1.5 if index % 2 else 1 / 1.5) for index, (name, value) in enumerate(values.items())}
         for stage, values in TRUE.items()}


def response(stage, parameters):
    function, names = STAGES[stage]
    return function(FREQUENCY, *(parameters[name] for name in names))


@pytest.mark.parametrize("stage", list(STAGES))
def test_fit_recovers_known_parameters(stage):
    fitted, rms = fit_stage(stage, FREQUENCY, response(stage, TRUE[stage]), GUESS[stage])
    assert rms < 1e-6
    for name, value in TRUE[stage].items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)


def test_known_values_of_the_stage_forms():
    at_dc = STAGES["pz"][0](np.array([1.0]), *TRUE["pz"].values())[0]
    assert at_dc == pytest.approx(-0.0293, rel=1e-4)
    assert STAGES["lp"][0](np.array([1.0]), *TRUE["lp"].values())[0] == pytest.approx(-2.0, rel=1e-6)
    pole = STAGES["lp"][0](np.array([1.0, 1 / (2 * np.pi * 31.5e-9)]), 2.0, 31.5e-9, 0.0)
    assert abs(pole[0] / pole[1]) == pytest.approx(np.sqrt(2), rel=1e-6)
    # the ideal pair: unit gain, and -90 degrees and a magnitude of q at f0
    ideal = STAGES["sk"][0](np.array([1.0, 6.2e6]), 1.0, 6.2e6, 0.666, 0.0, 0.0)
    assert ideal[0] == pytest.approx(1.0, abs=1e-6)
    assert np.angle(ideal[1], deg=True) == pytest.approx(-90.0, abs=1e-6)
    assert abs(ideal[1]) == pytest.approx(0.666, rel=1e-6)
    assert response("buffer", TRUE["buffer"])[0] == pytest.approx(2.15, rel=1e-3)


def test_chain_is_the_product_of_the_stages():
    parameters = {name: value for values in TRUE.values() for name, value in values.items()}
    product = np.prod([response(stage, TRUE[stage]) for stage in STAGES], axis=0)
    assert np.allclose(chain_response(FREQUENCY, parameters), product)


def test_wrong_sign_fails():
    with pytest.raises(MeasureError, match="does not fit"):
        fit_stage("lp", FREQUENCY, -response("lp", TRUE["lp"]), GUESS["lp"])


def test_wrong_order_fails():
    # a zero where the stage has its pole
    rising = -2.0 * (1 + 2j * np.pi * FREQUENCY * 31.5e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        fit_stage("lp", FREQUENCY, rising, GUESS["lp"])


def test_weight_moves_the_fit_to_the_band_that_counts():
    # a resonance at 30 MHz that the stage's form lacks: weighted to low frequencies, the fit stays near the truth
    ratio = 1j * FREQUENCY / 30e6
    measured = response("lp", TRUE["lp"]) / (1 + ratio / 2 + ratio * ratio)
    weight = 1 / (1 + (FREQUENCY / 3e6) ** 4)
    weighted, _ = fit_stage("lp", FREQUENCY, measured, GUESS["lp"], weight)
    assert weighted["gain_lp"] == pytest.approx(2.0, rel=5e-3)
    with pytest.raises(MeasureError, match="does not fit"):
        fit_stage("lp", FREQUENCY, measured, GUESS["lp"])


@pytest.mark.parametrize("case", ["short", "nan", "unsorted", "zero", "no_guess", "bad_weight", "stage"])
def test_bad_input_fails(case):
    frequency, measured, guess, weight, stage = FREQUENCY, response("lp", TRUE["lp"]), GUESS["lp"], None, "lp"
    if case == "short":
        frequency, measured = frequency[:3], measured[:3]
    elif case == "nan":
        measured = measured.copy()
        measured[5] = np.nan
    elif case == "unsorted":
        frequency = frequency[::-1]
    elif case == "zero":
        measured = measured.copy()
        measured[5] = 0
    elif case == "no_guess":
        guess = {"gain_lp": 2.0}
    elif case == "bad_weight":
        weight = np.zeros(len(frequency))
    elif case == "stage":
        stage = "notch"
    with pytest.raises(MeasureError):
        fit_stage(stage, frequency, measured, guess, weight)
