import pytest

from shaper_measure import MeasureError, power_figures

VDD = 1.8
STATES = {
    "active_ready_min": 1.8,
    "active_hold_max": 4.7e-9,
    "asleep_ready_max": 8.6e-9,
    "asleep_hold_min": 1.8,
}


def log(active=-1.4296e-3, asleep=-2.1756e-7, **states):
    levels = {**STATES, **states}
    lines = [f"active_supply = {active}", f"asleep_supply = {asleep}"]
    lines += [f"{name} = {value}" for name, value in levels.items()]
    return "\n".join(lines) + "\n"


def test_known_figures():
    figures = power_figures(log(), VDD)
    assert figures.power_mw == pytest.approx(2.57328, rel=1e-6)
    assert figures.powerdown_ua == pytest.approx(0.21756, rel=1e-6)


def test_power_follows_vdd():
    low = power_figures(log(), 0.9)
    assert low.power_mw == pytest.approx(1.28664, rel=1e-6)
    assert low.powerdown_ua == pytest.approx(0.21756, rel=1e-6)


@pytest.mark.parametrize("active, asleep", [(1.4296e-3, -2.1756e-7), (-1.4296e-3, 2.1756e-7), (0.0, -2.1756e-7)])
def test_current_into_the_supply_fails(active, asleep):
    with pytest.raises(MeasureError):
        power_figures(log(active, asleep), VDD)


@pytest.mark.parametrize("name, level", [
    ("active_ready_min", 0.4),
    ("active_hold_max", 1.2),
    ("asleep_ready_max", 1.7),
    ("asleep_hold_min", 0.1),
])
def test_wrong_state_fails(name, level):
    with pytest.raises(MeasureError):
        power_figures(log(**{name: level}), VDD)


def test_swapped_windows_fail():
    swapped = log(active_ready_min=8.6e-9, active_hold_max=1.8, asleep_ready_max=1.8, asleep_hold_min=4.7e-9)
    with pytest.raises(MeasureError):
        power_figures(swapped, VDD)


@pytest.mark.parametrize("name", ["active_supply", "asleep_supply", "active_ready_min", "asleep_hold_min"])
def test_missing_value_fails(name):
    text = "".join(line + "\n" for line in log().splitlines() if not line.startswith(name))
    with pytest.raises(MeasureError):
        power_figures(text, VDD)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        power_figures(log().replace("-0.0014296", "$&active_mean"), VDD)


def test_repeated_value_fails():
    with pytest.raises(MeasureError):
        power_figures(log() + "asleep_supply = -1e-7\n", VDD)


def test_zero_vdd_fails():
    with pytest.raises(MeasureError):
        power_figures(log(), 0.0)
