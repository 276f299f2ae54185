from pathlib import Path

import numpy as np
import pytest

from shaper_measure import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(in)", "v(out)"]


def test_both_layouts_give_the_same_waves():
    paired = read_wrdata(CASES / "crrc4_paired.txt", NAMES)
    single = read_wrdata(CASES / "crrc4_single.txt", NAMES)
    assert set(paired) == {"time", "v(in)", "v(out)"}
    for name in paired:
        np.testing.assert_array_equal(paired[name], single[name])


def test_known_values_of_the_crrc_record():
    waves = read_wrdata(CASES / "crrc4_paired.txt", NAMES)
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(1e-6)
    assert waves["v(in)"][0] == pytest.approx(0.9)
    assert waves["v(in)"][-1] == pytest.approx(1.2)
    assert waves["v(out)"][0] == pytest.approx(0.9)
    assert np.max(waves["v(out)"]) == pytest.approx(0.9586, abs=2e-4)


def test_names_map_to_their_own_columns():
    swapped = read_wrdata(CASES / "crrc4_paired.txt", ["v(out)", "v(in)"])
    straight = read_wrdata(CASES / "crrc4_paired.txt", NAMES)
    np.testing.assert_array_equal(swapped["v(out)"], straight["v(in)"])


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("bad_empty.txt", "empty"),
    ("bad_short_line.txt", "line 3"),
    ("bad_garbled.txt", "not a row of numbers"),
    ("bad_nan.txt", "not finite"),
    ("bad_time_order.txt", "does not increase"),
    ("bad_columns.txt", "5 columns"),
    ("bad_time_pair.txt", "time column"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, NAMES)


def test_header_with_other_names_fails():
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(CASES / "bad_header.txt", NAMES)


@pytest.mark.parametrize("names", [["v(in)"], ["v(in)", "v(out)", "v(sk)"], ["v(in)", "v(out)", "v(sk)", "v(lp)"]])
def test_wrong_vector_count_fails(names):
    with pytest.raises(MeasureError, match="columns|number of vectors"):
        read_wrdata(CASES / "crrc4_paired.txt", names)
