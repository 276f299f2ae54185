import dataclasses
import shutil
from pathlib import Path

import pytest

from shaper_measure import MeasureError
from shaper_measure.datasheet import (EXTRACTED, SCHEMATIC, Datasheet, Value, bench_view, log_figure, plain_status,
                                      read_config, read_record, read_statuses, read_values, render, row_status,
                                      summarise)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/channel.toml"
PENDING = [("channel:spec:psrr_10meg", "no cascode yet"), ("model_spectra", "not built")]


def config():
    return read_config(CONFIG, root=ROOT)


def record(folder=CASES / "record"):
    return read_record(config(), [folder])


def copy_record(tmp_path):
    folder = tmp_path / "record"
    shutil.copytree(CASES / "record", folder)
    return folder


def rewrite(folder, name, change):
    path = folder / "spec" / name
    path.write_text(change(path.read_text()))


# values.csv

@pytest.mark.parametrize("order", [1, -1])
def test_known_least_typical_greatest(tmp_path, order):
    folder = copy_record(tmp_path)
    rewrite(folder, "values.csv", lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[1:][::order]))
    values = [value for (row, _), value in record(folder).values.items() if row == "psrr"]
    summary = summarise(values, "tt_25C_1v80")
    assert (summary.minimum.value, summary.minimum.where) == (48.9, "ss_0C_1v70")
    assert (summary.typical.value, summary.typical.where) == (50.8, "tt_25C_1v80")
    assert (summary.maximum.value, summary.maximum.where) == (51.9, "ff_70C_1v90")


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    values = [Value("gain", where, number, "", "schematic", "run") for where, number in
              [("tt_25C_1v80", 2.0), ("ss_0C_1v70", 1.5), ("ff_70C_1v90", 2.5)]][::order]
    summary = summarise(values, "tt_25C_1v80")
    assert summary.minimum.where == "ss_0C_1v70"
    assert summary.maximum.where == "ff_70C_1v90"
    assert summary.typical.value == 2.0


def test_line_spans_corners_and_samples():
    datasheet = Datasheet([record()], PENDING)
    line = datasheet.row_line(["psrr", "psrr_mismatch"], "rejection")
    assert line[1:5] == ["48.9 (ss_0C_1v70)", "50.8", "52.4 (sample 3)", "dB"]
    assert line[5] == "at least 40 dB"
    assert line[6] == EXTRACTED
    assert line[8] == "met"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",netlist", ""),
    lambda text: text.replace("row,where", "name,where"),
    lambda text: text.replace("50.8", "50.8x"),
    lambda text: text.replace("50.8", "nan"),
    lambda text: text.replace("psrr,ss_0C_1v70,48.9,dB,schematic", "psrr,ss_0C_1v70,48.9"),
    lambda text: text + "psrr,tt_25C_1v80,50.1,dB,schematic\n",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_values_fail(tmp_path, change):
    folder = copy_record(tmp_path)
    rewrite(folder, "values.csv", change)
    with pytest.raises(MeasureError):
        read_values(folder / "spec" / "values.csv")


def test_row_not_in_configuration_fails(tmp_path):
    folder = copy_record(tmp_path)
    rewrite(folder, "values.csv", lambda text: text + "gain,tt_25C_1v80,2.0,,schematic\n")
    with pytest.raises(MeasureError):
        record(folder)


# verdicts

def test_verdicts_follow_the_configuration():
    statuses = record().statuses
    assert statuses["psrr_10meg"] == "missed on the schematic (stretch)"
    assert statuses["logic_bench"] == "met"
    assert plain_status(statuses["psrr_10meg"]) == "missed (stretch)"
    assert plain_status("not met on the schematic") == "not met"
    assert plain_status("met on the layout") == "met"


def test_table_row_not_in_configuration_fails(tmp_path):
    folder = copy_record(tmp_path)
    rewrite(folder, "table.md", lambda text: text.replace("| switch spread |", "| switch width |"))
    with pytest.raises(MeasureError):
        read_statuses(folder / "spec" / "table.md", config().specs)


def test_table_without_header_fails(tmp_path):
    folder = copy_record(tmp_path)
    rewrite(folder, "table.md", lambda text: "\n".join(text.splitlines()[2:]))
    with pytest.raises(MeasureError):
        read_statuses(folder / "spec" / "table.md", config().specs)


def test_values_without_verdict_fail(tmp_path):
    folder = copy_record(tmp_path)
    rewrite(folder, "table.md", lambda text: "\n".join(line for line in text.splitlines() if "10 MHz" not in line))
    with pytest.raises(MeasureError):
        record(folder)


def test_missing_row_reads_missing():
    current = record()
    spec = next(spec for spec in current.config.specs if spec.name == "switch_ron_spread")
    assert row_status(current, spec, []) == "missing from the records"
    line = Datasheet([current], []).row_line(["switch_ron_spread"], "switch")
    assert line[2] == "missing"
    assert "met" not in line[8]


def test_stretch_miss_and_pending_are_plain():
    current = record()
    spec = next(spec for spec in current.config.specs if spec.name == "psrr_10meg")
    assert row_status(current, spec, PENDING) == "missed (stretch), pending"
    assert row_status(current, spec, []) == "missed (stretch)"


# views

def test_view_from_core_caps(tmp_path):
    assert bench_view(record(), "psrr") == EXTRACTED
    assert bench_view(record(), "switch") != EXTRACTED
    assert bench_view(record(), "logic") == "RTL in Icarus"

    folder = copy_record(tmp_path)
    rewrite(folder, "values.csv", lambda text: text.replace("1028.0", "0"))
    assert bench_view(record(folder), "psrr") == SCHEMATIC


@pytest.mark.parametrize("caps, view", [(1028, "model against the extracted channel"),
                                         (0, "model against the schematic channel")])
def test_model_view_from_its_logs(tmp_path, caps, view):
    folder = copy_record(tmp_path)
    run = folder / "spec" / "model" / "tt_25C_1v80"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"core_caps = {caps}\npeak_error_pct = 0.88\n")
    assert bench_view(record(folder), "model") == view
    (run / "command.log").write_text("peak_error_pct = 0.88\n")
    with pytest.raises(MeasureError):
        bench_view(record(folder), "model")


def test_view_with_mixed_caps_fails(tmp_path):
    folder = copy_record(tmp_path)
    rewrite(folder, "values.csv", lambda text: text.replace("extracted_psrr,ss_0C_1v70,1028.0",
                                                             "extracted_psrr,ss_0C_1v70,0"))
    with pytest.raises(MeasureError):
        bench_view(record(folder), "psrr")


def test_extracted_core_without_layout_fails():
    current = record()
    current.config = dataclasses.replace(current.config, layouts={})
    with pytest.raises(MeasureError):
        bench_view(current, "psrr")


# logs and the template

def test_logged_figure():
    assert log_figure(record(), "psrr", "tt_25C_1v80", "op_current_ma") == pytest.approx(1.42943)
    assert log_figure(record(), "psrr", "ss_0C_1v70", "op_current_ma") is None
    with pytest.raises(MeasureError):
        log_figure(record(), "psrr", "tt_25C_1v80", "op_offset_mv")


def test_logged_figure_of_a_run_beside_the_corner():
    assert log_figure(record(), "psrr", "tt_25C_1v80", "op_current_ma", "temp_70") == pytest.approx(1.51)
    assert log_figure(record(), "psrr", "ss_0C_1v70", "op_current_ma", "temp_70") is None


TEMPLATE = """# channel

{{views}}

{{rows
psrr psrr_mismatch | rejection
psrr_10meg | rejection at 10 MHz
logic_bench | failed checks
switch_ron_spread | switch spread
}}

{{open}}
"""


def test_template_places_every_row():
    text = render(TEMPLATE, Datasheet([record()], PENDING))
    assert "| rejection | 48.9 (ss_0C_1v70) | 50.8 | 52.4 (sample 3) | dB |" in text
    assert "| channel:switch_ron_spread | switch spread | missing from the records |  |" in text
    assert "| channel:psrr_10meg | rejection at 10 MHz | missed (stretch), pending | no cascode yet |" in text
    assert "| model_spectra |  | pending | not built |" in text
    assert "| channel:psrr |" not in text
    assert f"| psrr | `{CONFIG}` | {EXTRACTED} | 1028 | record |" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace("logic_bench | failed checks\n", ""),
    lambda text: text.replace("logic_bench | failed checks\n", "logic_bench | failed checks\nlogic_bench | again\n"),
    lambda text: text.replace("psrr_10meg | rejection at 10 MHz", "psrr psrr_10meg | rejection"),
    lambda text: text.replace("switch_ron_spread | switch spread", "switch_width | switch width"),
    lambda text: text.replace("{{open}}", "{{closed}}"),
])
def test_template_faults_fail(change):
    with pytest.raises(MeasureError):
        render(change(TEMPLATE), Datasheet([record()], PENDING))


BAND = "row,where,value,unit,netlist\n" \
       'offset,"tt_25C_1v80, 3sigma of 30 samples",{low},mV,schematic\n' \
       'offset,"tt_25C_1v80, 3sigma of 30 samples",{high},mV,schematic\n'


@pytest.mark.parametrize("low, high", [(-16.6, 19.7), (19.7, -16.6)])
def test_sigma_band_gives_its_two_ends_in_either_order(tmp_path, low, high):
    path = tmp_path / "values.csv"
    path.write_text(BAND.format(low=low, high=high))
    values = read_values(path)
    assert values["offset", "tt_25C_1v80, mean less 3 sigma of 30 samples"].value == -16.6
    assert values["offset", "tt_25C_1v80, mean plus 3 sigma of 30 samples"].value == 19.7
    assert len(values) == 2


@pytest.mark.parametrize("text", [
    BAND.format(low=-16.6, high=19.7).rsplit("\n", 2)[0] + "\n",
    BAND.format(low=-16.6, high=19.7) + 'offset,"tt_25C_1v80, 3sigma of 30 samples",3.0,mV,schematic\n',
])
def test_sigma_band_of_one_or_three_ends_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path)
