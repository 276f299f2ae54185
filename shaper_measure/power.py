from dataclasses import dataclass

from .errors import MeasureError
from .logs import printed_figure


@dataclass
class PowerFigures:
    power_mw: float
    powerdown_ua: float


def power_figures(log, vdd):
    """Active power and power-down current from the means and levels that the power deck prints.

    The deck prints the mean of i(vsup) over each window, which is negative while
    the source supplies the channel, and the extremes of ready and hold there.
    """
    if not vdd > 0:
        raise MeasureError(f"vdd is {vdd} V")
    half = vdd / 2

    # each window must hold the state that it claims
    states = [
        ("active_ready_min", "ready", "awake", lambda level: level > half),
        ("active_hold_max", "hold", "awake", lambda level: level < half),
        ("asleep_ready_max", "ready", "asleep", lambda level: level < half),
        ("asleep_hold_min", "hold", "asleep", lambda level: level > half),
    ]
    for name, signal, window, good in states:
        level = printed_figure(log, name)
        if not good(level):
            raise MeasureError(f"{signal} reaches {level:.3g} V {window}")

    active = printed_figure(log, "active_supply")
    asleep = printed_figure(log, "asleep_supply")
    if active >= 0 or asleep >= 0:
        raise MeasureError(f"the supply does not feed the channel: {active:.4g} A awake, {asleep:.4g} A asleep")
    return PowerFigures(power_mw=-active * vdd * 1e3, powerdown_ua=-asleep * 1e6)
