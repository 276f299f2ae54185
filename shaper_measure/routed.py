"""Figures of the routed sequencer: python3 -m shaper_measure.routed FIGURES_LOG DRC_REPORT"""

import math
import re
import sys
from dataclasses import dataclass

from .errors import MeasureError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives an infinite slack as 1e30 when no path is timed
LARGEST_SLACK_NS = 1e6

NUMBER = r"-?\d+(?:\.\d*)?"
BBOX = re.compile(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")


@dataclass
class RoutedFigures:
    setup_slack_ns: float
    hold_slack_ns: float
    violations: int
    slacks: dict
    drc_violations: int
    antenna_nets: int


def count_drc_violations(text):
    """Violations in the detailed router's DRC report, which is empty when there are none."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise MeasureError(f"the DRC report has {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        kind, sources, bbox = lines[start:start + 3]
        if not kind.startswith("violation type:") or not sources.startswith("srcs:") or not BBOX.fullmatch(bbox):
            raise MeasureError(f"the DRC report's violation {start // 3 + 1} is not in the router's format")
    return len(lines) // 3


def read_figures(text):
    """Worst slacks for each corner and check, and the antenna count, from figures.tcl's lines."""
    slacks = {}
    antennas = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["slack_ns"]:
            if len(words) != 4 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise MeasureError(f"unreadable slack line {line!r}")
            key = (words[1], words[2])
            if key in slacks:
                raise MeasureError(f"the {words[1]} {words[2]} slack is printed twice")
            try:
                value = float(words[3])
            except ValueError:
                raise MeasureError(f"the {words[1]} {words[2]} slack is printed as {words[3]!r}") from None
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise MeasureError(f"the {words[1]} {words[2]} slack is {words[3]}, so no path was timed")
            slacks[key] = value
        elif words[:1] == ["antenna_nets"]:
            if len(words) != 2 or not words[1].isdigit():
                raise MeasureError(f"unreadable antenna line {line!r}")
            antennas.append(int(words[1]))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"no slack for {', '.join(missing)}")
    if len(antennas) != 1:
        raise MeasureError(f"the log gives {len(antennas)} antenna counts")
    return slacks, antennas[0]


def routed_figures(figures_text, drc_text):
    slacks, antenna_nets = read_figures(figures_text)
    drc_violations = count_drc_violations(drc_text)
    return RoutedFigures(
        setup_slack_ns=min(slacks[corner, "setup"] for corner in CORNERS),
        hold_slack_ns=min(slacks[corner, "hold"] for corner in CORNERS),
        violations=drc_violations + antenna_nets,
        slacks=slacks,
        drc_violations=drc_violations,
        antenna_nets=antenna_nets,
    )


def main(figures_log, drc_report):
    try:
        with open(figures_log) as log, open(drc_report) as report:
            figures = routed_figures(log.read(), report.read())
    except (OSError, MeasureError) as error:
        print(f"routed: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {figures.slacks[corner, 'setup']:.3f} ns, "
              f"hold slack {figures.slacks[corner, 'hold']:.3f} ns")
    print(f"routing DRC: {figures.drc_violations}, antenna nets: {figures.antenna_nets}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.3f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.3f}")
    print(f"violations = {figures.violations}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
