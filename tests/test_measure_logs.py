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


MEASURE_LOG = """vbl_pulse_max_ua    =  5.417000e+00 at=  1.832000e-07
vbl_pulse_min_ua    =  -2.128732e+01 at=  2.141947e-07
vbl_mean_ua         =  -3.500000e+00 from=  1.000000e-07 to=  1.100000e-06
"""


def test_measure_value_not_its_time():
    assert printed_figure(MEASURE_LOG, "vbl_pulse_max_ua") == pytest.approx(5.417)
    assert printed_figure(MEASURE_LOG, "vbl_pulse_min_ua") == pytest.approx(-21.28732)
    assert printed_figure(MEASURE_LOG, "vbl_mean_ua") == pytest.approx(-3.5)


@pytest.mark.parametrize("value", ["at= 2e-07", "-21.3 at=", "-21.3 at= x", "-21.3 to= 1e-6", "-21.3 from= 0",
                                   "-21.3 at= 1e-7 at= 2e-7", "-21.3 2e-07"])
def test_garbled_measure_fails(value):
    with pytest.raises(MeasureError):
        printed_figure(f"vbl_pulse_min_ua = {value}\n", "vbl_pulse_min_ua")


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
