from pathlib import Path

import pytest

from shaper_measure import MeasureError
from shaper_measure.routed import count_drc_violations, main, read_figures, routed_figures

CASES = Path(__file__).parent / "cases"

FIGURES = """[INFO ORD-0030] Using 2 thread(s).
[INFO FLW-0009] Clock clk slack 22.117
slack_ns slow setup 22.2132185599541
slack_ns slow hold 0.8012080115027991
slack_ns fast setup 23.938975923591784
slack_ns fast hold 0.11420020807800516
[INFO ANT-0002] Found 0 net violations.
antenna_nets 0
"""


def test_drc_report_known_count():
    assert count_drc_violations((CASES / "route_drc.rpt").read_text()) == 4


def test_empty_drc_report_is_clean():
    assert count_drc_violations("") == 0


def test_truncated_drc_report_fails():
    lines = (CASES / "route_drc.rpt").read_text().splitlines()
    with pytest.raises(MeasureError):
        count_drc_violations("\n".join(lines[:-1]))


def test_garbled_drc_report_fails():
    with pytest.raises(MeasureError):
        count_drc_violations("Number of violations = 3\n")
    text = (CASES / "route_drc.rpt").read_text().replace("on Layer li1", "layer li1", 1)
    with pytest.raises(MeasureError):
        count_drc_violations(text)


def test_known_figures():
    slacks, antenna_nets = read_figures(FIGURES)
    assert slacks["slow", "setup"] == pytest.approx(22.2132, abs=1e-4)
    assert slacks["fast", "hold"] == pytest.approx(0.1142, abs=1e-4)
    assert antenna_nets == 0


def test_worst_corner_either_way():
    swapped = FIGURES.replace("slow hold 0.80", "slow hold 0.01")
    for text, hold in ((FIGURES, 0.1142), (swapped, 0.0112)):
        figures = routed_figures(text, "")
        assert figures.setup_slack_ns == pytest.approx(22.2132, abs=1e-4)
        assert figures.hold_slack_ns == pytest.approx(hold, abs=1e-4)
    late = FIGURES.replace("fast setup 23.9", "fast setup -1.9")
    assert routed_figures(late, "").setup_slack_ns == pytest.approx(-1.939, abs=1e-3)


def test_violations_add_drc_and_antennas():
    text = FIGURES.replace("antenna_nets 0", "antenna_nets 2")
    figures = routed_figures(text, (CASES / "route_drc.rpt").read_text())
    assert (figures.drc_violations, figures.antenna_nets, figures.violations) == (4, 2, 6)


@pytest.mark.parametrize("line", ["slack_ns fast hold", "antenna_nets 0"])
def test_missing_figure_fails(line):
    text = "\n".join(row for row in FIGURES.splitlines() if not row.startswith(line))
    with pytest.raises(MeasureError):
        read_figures(text)


@pytest.mark.parametrize("old, new", [
    ("hold 0.8012080115027991", "hold 1e+30"),
    ("hold 0.8012080115027991", "hold nan"),
    ("hold 0.8012080115027991", "hold INF"),
    ("fast setup", "typical setup"),
    ("antenna_nets 0", "antenna_nets -1"),
    ("antenna_nets 0", "antenna_nets 0\nantenna_nets 0"),
    ("slack_ns slow setup 22.2132185599541", "slack_ns slow setup 22.2\nslack_ns slow setup 22.2"),
])
def test_garbled_figures_fail(old, new):
    with pytest.raises(MeasureError):
        read_figures(FIGURES.replace(old, new))


def test_missing_report_fails(tmp_path, capsys):
    log = tmp_path / "figures.log"
    log.write_text(FIGURES)
    assert main(log, tmp_path / "5_route_drc.rpt") == 1
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert main(log, report) == 0
    assert "violations = 0" in capsys.readouterr().out
