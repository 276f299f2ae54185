import pytest

from shaper_measure import MeasureError, printed_count, printed_figure

LOG = """Circuit: channel
buffer_slew_v_per_us = 19.43
switch_ron_spread_ohm = 102.6
"""


def test_known_value():
    assert printed_figure(LOG, "buffer_slew_v_per_us") == pytest.approx(19.43)
    assert printed_figure(LOG, "switch_ron_spread_ohm") == pytest.approx(102.6)


def test_name_is_whole():
    with pytest.raises(MeasureError):
        printed_figure(LOG, "buffer_slew")


def test_missing_value_fails():
    with pytest.raises(MeasureError):
        printed_figure("Circuit: channel\n", "buffer_slew_v_per_us")


def test_repeated_value_fails():
    with pytest.raises(MeasureError):
        printed_figure(LOG + "buffer_slew_v_per_us = 12\n", "buffer_slew_v_per_us")


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        printed_figure("buffer_slew_v_per_us = nan(ind)x\n", "buffer_slew_v_per_us")


BENCH_LOG = """FAIL at 3600007 ps: cycle check, en rose at 550000 ps: hold=0 ready=0, expected 10 or 10
checks = 387056
failures = 3140
sequencer_tb.sv:253: $finish called at 19111300000 (1ps)
"""


def test_known_count():
    assert printed_count(BENCH_LOG, "failures") == 3140
    assert printed_count(BENCH_LOG, "checks") == 387056
    assert printed_count("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_count_fails():
    with pytest.raises(MeasureError):
        printed_count("checks = 12\n", "failures")


def test_repeated_count_fails():
    with pytest.raises(MeasureError):
        printed_count(BENCH_LOG + "failures = 0\n", "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "1e3", "nan", "3 of 9"])
def test_garbled_count_fails(value):
    with pytest.raises(MeasureError):
        printed_count(f"failures = {value}\n", "failures")
