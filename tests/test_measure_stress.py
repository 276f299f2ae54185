from pathlib import Path

import pytest

from shaper_measure import MeasureError, group_fingers, read_fingers, referred_offset_mv, worst_offset

CASES = Path(__file__).resolve().parent / "cases" / "fingers"


def test_known_table():
    fingers = read_fingers(CASES / "pair.csv")
    assert len(fingers) == 4
    assert fingers[0].half == "A" and fingers[0].device == "nfet_01v8_lvt"
    assert (fingers[3].w, fingers[3].l, fingers[3].sa, fingers[3].sb) == (10.0, 1.0, 4.16, 0.29)
    groups = group_fingers(fingers)
    assert [finger.finger for finger in groups[("ota_fc", "pair")]["B"]] == [1, 3]


def test_known_offset():
    # 1 uA more in the A half over 1 mS is 1 mV
    assert referred_offset_mv("pair", 51e-6, 50e-6, 1e-3) == pytest.approx(1.0)


def test_offset_follows_gm():
    assert referred_offset_mv("pair", 51e-6, 50e-6, 2e-3) == pytest.approx(0.5)
    assert referred_offset_mv("sinks", 22e-6, 20e-6, 1e-3) == pytest.approx(2.0)


def test_offset_signs():
    assert referred_offset_mv("pair", 50e-6, 51e-6, 1e-3) == pytest.approx(-1.0)
    # more source current on the A side acts as less pair current there
    assert referred_offset_mv("sources", 96e-6, 95e-6, 1e-3) == pytest.approx(-1.0)
    assert referred_offset_mv("sinks", 25e-6, 24e-6, 1e-3) == pytest.approx(1.0)


@pytest.mark.parametrize("group, current_a, current_b, gm", [
    ("tail", 1e-6, 1e-6, 1e-3),
    ("pair", 1e-6, 1e-6, 0.0),
    ("pair", 1e-6, float("nan"), 1e-3),
    ("pair", -1e-6, 1e-6, 1e-3),
])
def test_bad_offset_inputs_fail(group, current_a, current_b, gm):
    with pytest.raises(MeasureError):
        referred_offset_mv(group, current_a, current_b, gm)


def test_worst_in_both_orders():
    assert worst_offset({"a": 0.2, "b": -0.7}) == ("b", -0.7)
    assert worst_offset({"b": -0.7, "a": 0.2}) == ("b", -0.7)
    assert worst_offset({"a": 0.7, "b": -0.2}) == ("a", 0.7)
    assert worst_offset({"b": -0.2, "a": 0.7}) == ("a", 0.7)


def test_no_offsets_fail():
    with pytest.raises(MeasureError):
        worst_offset({})


@pytest.mark.parametrize("case, message", [
    ("missing.csv", "no finger table"),
    ("bad_empty.csv", "no fingers"),
    ("bad_header.csv", "header"),
    ("bad_garbled.csv", "line 3"),
    ("bad_short_line.csv", "8 fields"),
    ("bad_half.csv", "half A or B"),
    ("bad_nan.csv", "positive"),
    ("bad_one_half.csv", "2 A and 0 B"),
])
def test_bad_tables_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_fingers(CASES / case)
