import pytest

from shaper_measure import MeasureError, read_sim_output, row_cell

OUTPUT = """inl ss_0C_1v70: buffer_slew_v_per_us=13.795, core_caps=0, inl_pct=0.0642
psrr ss_0C_1v70: ngspice: Error: no such vector, see build/run.log
row inl, met on the schematic: 0.0642 % (at most 0.5) at ss_0C_1v70
row function_tt, not met on the schematic: 326 mV (at least 332.5) at ss_0C_1v70
Not a sign-off. Schematic of bias; runs in build/spec
"""


def test_figures_and_rows():
    figures, rows = read_sim_output(OUTPUT, "ss_0C_1v70")
    assert figures["inl"] == {"buffer_slew_v_per_us": 13.795, "core_caps": 0.0, "inl_pct": 0.0642}
    assert rows["inl"] == ("met on the schematic", "0.0642 % (at most 0.5) at ss_0C_1v70")
    assert rows["function_tt"][0] == "not met on the schematic"


def test_failed_run_keeps_its_reason():
    figures, _ = read_sim_output(OUTPUT, "ss_0C_1v70")
    assert "Error" in figures["psrr"]["error"]


def test_other_corner_has_nothing():
    with pytest.raises(MeasureError):
        read_sim_output(OUTPUT, "tt_25C_1v80")


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        read_sim_output("inl tt_25C_1v80: inl_pct=0.1x\n", "tt_25C_1v80")


def test_empty_output_fails():
    with pytest.raises(MeasureError):
        read_sim_output("", "tt_25C_1v80")


def test_row_cells():
    _, rows = read_sim_output(OUTPUT, "ss_0C_1v70")
    rows["psrr_10meg"] = ("missed on the schematic", "25.07 dB (at least 30) at ss_0C_1v70")
    rows["model"] = ("not measured", "1 of 1 runs gave no value")
    assert row_cell(rows, "inl", "ss_0C_1v70") == "0.0642 %, met on the schematic"
    assert row_cell(rows, "psrr_10meg", "ss_0C_1v70") == "25.07 dB, missed on the schematic"
    assert row_cell(rows, "model", "ss_0C_1v70") == "not measured"
    assert row_cell(rows, "function_tt", "ss_0C_1v70", only=["tt_25C_1v80"]) == "tt only"
    assert row_cell(rows, "psrr", "ss_0C_1v70") == "not run"
    assert row_cell(rows, "inl", "ss_0C_1v70", sampled=True) == "no samples in this run"
