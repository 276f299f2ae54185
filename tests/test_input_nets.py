from pathlib import Path

import pytest

from shaper_measure import MeasureError, active_devices_on

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ["shaper_analog", "shaper_core", "pz_stage", "lpf1", "sallen_key", "opamp_fc", "ota_fc", "trim_switch",
           "bias", "buffer_ab"]
# the input and the far plate of cpz, which follows the input's edge through rs
INPUT_NETS = ["in", "xcore.xpz.rs_in"]


def channel_text():
    return "\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in CHANNEL)


def test_no_transistor_on_the_input_nets():
    found, checked = active_devices_on(channel_text(), "shaper_analog", INPUT_NETS)
    assert found == []
    assert checked > 150


def test_the_virtual_ground_has_its_switches():
    found, _ = active_devices_on(channel_text(), "shaper_analog", ["xcore.xpz.vg"])
    names = {device for device, _ in found}
    assert {"xcore.xpz.xspz_t1.xn", "xcore.xpz.xsrs_t1.xn", "xcore.xpz.xamp.xpair_n"} <= names


def test_a_switch_at_the_input_end_is_found():
    text = (ROOT / "tests" / "cases" / "switch_on_input.spice").read_text()
    found, checked = active_devices_on(text, "top", ["xstage.ins"])
    assert found == [("xstage.xspz.xn", "xstage.ins"), ("xstage.xspz.xp", "xstage.ins")]
    assert checked == 3


def test_an_undefined_cell_counts_as_transistors():
    text = (ROOT / "tests" / "cases" / "switch_on_input.spice").read_text()
    found, _ = active_devices_on(text, "top", ["t1_b"])
    assert ("xlogic", "t1_b") in found


@pytest.mark.parametrize("text, top", [
    (".subckt a x y\nr1 x y 1k\n.ends\n", "b"),
    (".subckt a x y\nxb x y c\n.ends\n.subckt c p\n.ends\n", "a"),
    (".subckt a x y\nxr x y vss sky130_fd_pr__res_high_po w=1 l=1\n", "a"),
    (".subckt a x y\n.ends\n.subckt a x y\n.ends\n", "a"),
    ("+ x y\n.subckt a x y\n.ends\n", "a"),
])
def test_garbled_netlists_fail(text, top):
    with pytest.raises(MeasureError):
        active_devices_on(text, top, ["x"])
