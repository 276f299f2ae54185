import math
from types import SimpleNamespace

import pytest

from shaper_measure import MeasureError, choose_trim, code_spread_pct


def figures(*rows):
    return {code: SimpleNamespace(tail_pct=tail, peaking_ns=peaking) for code, tail, peaking in rows}


def reversed_order(table):
    return dict(reversed(list(table.items())))


@pytest.mark.parametrize("rows, best", [
    ([("00", 0.9, 80), ("01", 0.3, 92), ("10", 0.6, 101), ("11", 1.2, 115)], "01"),
    ([("00", 1.2, 80), ("01", 0.6, 92), ("10", 0.3, 108), ("11", 0.9, 115)], "10"),
    ([("00", 0.2, 70), ("01", 0.5, 92), ("10", 0.7, 100), ("11", 0.9, 120)], "00"),
    ([("00", 0.9, 80), ("01", 0.7, 92), ("10", 0.5, 100), ("11", 0.2, 130)], "11"),
])
def test_smallest_tail_wins_in_either_order(rows, best):
    table = figures(*rows)
    assert choose_trim(table).code == best
    assert choose_trim(reversed_order(table)).code == best


@pytest.mark.parametrize("rows, best", [
    ([("00", 0.9, 80), ("01", 0.55, 92), ("10", 0.60, 106), ("11", 1.2, 120)], "10"),
    ([("00", 0.9, 80), ("01", 0.60, 92), ("10", 0.55, 106), ("11", 1.2, 120)], "10"),
    ([("00", 0.9, 80), ("01", 0.55, 94), ("10", 0.60, 108), ("11", 1.2, 120)], "01"),
    ([("00", 0.9, 80), ("01", 0.60, 94), ("10", 0.55, 108), ("11", 1.2, 120)], "01"),
])
def test_tie_goes_to_peaking_nearest_100_ns_in_either_order(rows, best):
    table = figures(*rows)
    choice = choose_trim(table)
    assert choice.code == best
    assert choice.tied == ("01", "10")
    assert choose_trim(reversed_order(table)).code == best


def test_tie_bound_is_a_tenth_of_a_point():
    inside = figures(("00", 0.9, 80), ("01", 0.50, 90), ("10", 0.60, 100), ("11", 1.2, 120))
    outside = figures(("00", 0.9, 80), ("01", 0.50, 90), ("10", 0.62, 100), ("11", 1.2, 120))
    assert choose_trim(inside).code == "10"
    assert choose_trim(outside).code == "01"
    assert choose_trim(outside).tied == ("01",)


def test_equal_distance_from_100_ns_takes_the_smaller_tail():
    table = figures(("00", 0.9, 80), ("01", 0.58, 95), ("10", 0.52, 105), ("11", 1.2, 120))
    assert choose_trim(table).code == "10"
    assert choose_trim(reversed_order(table)).code == "10"


def test_integer_codes_and_reported_figures():
    table = {code: SimpleNamespace(tail_pct=tail, peaking_ns=peaking)
             for code, tail, peaking in [(0, 0.9, 80), (1, 0.3, 92), (2, 0.6, 101), (3, 1.2, 115)]}
    choice = choose_trim(table)
    assert (choice.code, choice.tail_pct, choice.peaking_ns) == ("01", 0.3, 92)


def test_missing_code_fails():
    table = figures(("00", 0.9, 80), ("01", 0.3, 92), ("10", 0.6, 101))
    with pytest.raises(MeasureError, match="11"):
        choose_trim(table)


@pytest.mark.parametrize("bad", [
    {"12": SimpleNamespace(tail_pct=0.3, peaking_ns=92)},
    {"01": SimpleNamespace(tail_pct=math.nan, peaking_ns=92)},
    {"01": SimpleNamespace(tail_pct=-0.1, peaking_ns=92)},
    {"01": SimpleNamespace(peaking_ns=92)},
])
def test_garbled_figures_fail(bad):
    table = figures(("00", 0.9, 80), ("10", 0.6, 101), ("11", 1.2, 115))
    table.update(bad)
    with pytest.raises(MeasureError):
        choose_trim(table)


def test_same_code_twice_fails():
    table = figures(("00", 0.9, 80), ("01", 0.3, 92), ("10", 0.6, 101), ("11", 1.2, 115))
    table[1] = SimpleNamespace(tail_pct=0.3, peaking_ns=92)
    with pytest.raises(MeasureError, match="twice"):
        choose_trim(table)


@pytest.mark.parametrize("heights, spread", [
    ({"00": 340.0, "01": 350.0, "10": 355.0, "11": 355.0}, 100 * 15 / 350.0),
    ({"00": 0.350, "01": 0.350, "10": 0.350, "11": 0.350}, 0.0),
    ({0: 300.0, 1: 400.0, 2: 350.0, 3: 350.0}, 100 * 100 / 350.0),
])
def test_code_spread_known_answers(heights, spread):
    assert code_spread_pct(heights) == pytest.approx(spread, rel=1e-9)
    assert code_spread_pct(reversed_order(heights)) == pytest.approx(spread, rel=1e-9)


def test_code_spread_scales_with_the_difference_not_the_level():
    narrow = {"00": 345.0, "01": 350.0, "10": 350.0, "11": 355.0}
    wide = {"00": 340.0, "01": 350.0, "10": 350.0, "11": 360.0}
    assert code_spread_pct(wide) == pytest.approx(2 * code_spread_pct(narrow), rel=1e-9)
    assert code_spread_pct({code: 2 * value for code, value in narrow.items()}) == pytest.approx(
        code_spread_pct(narrow), rel=1e-9)


def test_code_spread_is_positive_whichever_code_is_high():
    rising = {"00": 340.0, "01": 345.0, "10": 350.0, "11": 355.0}
    falling = {"00": 355.0, "01": 350.0, "10": 345.0, "11": 340.0}
    assert code_spread_pct(rising) > 0
    assert code_spread_pct(rising) == pytest.approx(code_spread_pct(falling), rel=1e-9)


@pytest.mark.parametrize("heights", [
    {"00": 340.0, "01": 350.0, "10": 355.0},
    {"00": 340.0, "01": 350.0, "10": 355.0, "11": float("nan")},
    {"00": 340.0, "01": 350.0, "10": 355.0, "11": -350.0},
    {"00": 340.0, "01": 350.0, "10": 355.0, "11": "garbled"},
    {"00": 340.0, "01": 350.0, "10": 355.0, "11": 350.0, "12": 350.0},
    {"00": 340.0, 0: 340.0, "01": 350.0, "10": 355.0, "11": 350.0},
])
def test_code_spread_refuses_missing_or_garbled_heights(heights):
    with pytest.raises(MeasureError):
        code_spread_pct(heights)
