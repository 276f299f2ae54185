import pytest

from shaper_measure import MeasureError, printed_figure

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
