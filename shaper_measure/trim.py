import math
from dataclasses import dataclass

from .errors import MeasureError

CODES = ("00", "01", "10", "11")
TAIL_TIE_PCT = 0.1
PEAKING_TARGET_NS = 100.0


@dataclass(frozen=True)
class TrimChoice:
    code: str
    tail_pct: float
    peaking_ns: float
    tied: tuple


def _code_name(code):
    if isinstance(code, int) and not isinstance(code, bool) and 0 <= code <= 3:
        return format(code, "02b")
    if isinstance(code, str) and code in CODES:
        return code
    raise MeasureError(f"unknown trim code {code!r}")


def choose_trim(figures):
    """Best trim code from {code: figures with tail_pct and peaking_ns}.

    The best code has the smallest tail. Codes whose tails lie within 0.1
    percentage point of it count as tied, and of those the code whose peaking
    time is nearest 100 ns is taken (the smaller tail if that ties too).
    """
    table = {}
    for code, figure in figures.items():
        name = _code_name(code)
        if name in table:
            raise MeasureError(f"trim code {name} given twice")
        try:
            tail, peaking = float(figure.tail_pct), float(figure.peaking_ns)
        except AttributeError:
            raise MeasureError(f"figures for code {name} lack tail_pct or peaking_ns") from None
        if not (math.isfinite(tail) and math.isfinite(peaking)) or tail < 0:
            raise MeasureError(f"figures for code {name} are not valid: tail {tail}, peaking {peaking}")
        table[name] = (tail, peaking)
    missing = [code for code in CODES if code not in table]
    if missing:
        raise MeasureError(f"no figures for trim codes {', '.join(missing)}")

    smallest = min(tail for tail, _ in table.values())
    # a small allowance keeps a tie at exactly 0.1 point from rounding either way
    tied = sorted(code for code, (tail, _) in table.items() if tail - smallest <= TAIL_TIE_PCT + 1e-9)
    best = min(tied, key=lambda code: (abs(table[code][1] - PEAKING_TARGET_NS), table[code][0], code))
    return TrimChoice(code=best, tail_pct=table[best][0], peaking_ns=table[best][1], tied=tuple(tied))


def code_spread_pct(heights):
    """Full-scale spread over the trim codes, (max - min) over their mean in percent.

    heights maps every code to its full-scale peak height.
    """
    table = {}
    for code, height in heights.items():
        name = _code_name(code)
        if name in table:
            raise MeasureError(f"trim code {name} given twice")
        try:
            value = float(height)
        except (TypeError, ValueError):
            raise MeasureError(f"full scale of code {name} is not a number: {height!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"full scale of code {name} is not a positive height: {value}")
        table[name] = value
    missing = [code for code in CODES if code not in table]
    if missing:
        raise MeasureError(f"no full scale for trim codes {', '.join(missing)}")
    values = list(table.values())
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))
