import pytest

from shaper_measure import MeasureError, count_capacitors

EXTRACTED = """* extracted core
.subckt buffer_ab vdd vss out
c4 out vss 50f
.ends
.subckt shaper_core vdd vss in sk
X0 vdd a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a sk sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 1.2f
C1 sk vss 3.4f
+ m=1
c2 in a 0.1f
* C3 in a 0.1f
.ends
"""

SCHEMATIC = """.subckt shaper_core vdd vss in sk
xpz vdd vss in pz pz_stage
xcpz in vg sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=4
.ends shaper_core
.subckt pz_stage vdd vss in pz
cw pz vss 30f
.ends pz_stage
"""


def test_counts_only_the_named_cell():
    assert count_capacitors(EXTRACTED, "shaper_core") == 3
    assert count_capacitors(EXTRACTED, "buffer_ab") == 1


def test_schematic_has_none():
    assert count_capacitors(SCHEMATIC, "shaper_core") == 0
    assert count_capacitors(SCHEMATIC, "pz_stage") == 1


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        count_capacitors(SCHEMATIC, "sallen_key")


def test_cell_defined_twice_fails():
    with pytest.raises(MeasureError):
        count_capacitors(EXTRACTED + EXTRACTED, "shaper_core")


def test_empty_netlist_fails():
    with pytest.raises(MeasureError):
        count_capacitors("", "shaper_core")
