import copy
import json

import pytest

from synth.spice import NetlistError, main, read_kit_pins, write_subcircuit

KIT = """* two cells, outputs last as in the kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B
+ VGND VNB VPB VPWR Q
.ends
"""

# a toggle flop beside a flop that loads a constant, as Yosys writes them
DIVIDER = {
    "modules": {
        "divider": {
            "attributes": {"top": "00000000000000000000000000000001"},
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "rst_n": {"direction": "input", "bits": [3]},
                "q": {"direction": "output", "bits": [4]},
            },
            "cells": {
                "$abc$9$auto$1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [5], "A": [4]}},
                "$auto$2": {"type": "sky130_fd_sc_hd__dfrtp_1",
                            "connections": {"CLK": [2], "D": [5], "Q": [4], "RESET_B": [3]}},
                "$auto$3": {"type": "sky130_fd_sc_hd__dfrtp_1",
                            "connections": {"CLK": [2], "D": ["1"], "Q": [6], "RESET_B": [3]}},
            },
            "netnames": {
                "$abc$9$n5": {"hide_name": 1, "bits": [5]},
                "clk": {"hide_name": 0, "bits": [2]},
                "q": {"hide_name": 0, "bits": [4]},
                "rst_n": {"hide_name": 0, "bits": [3]},
                "stage": {"hide_name": 0, "bits": [4, 6]},
            },
        },
        "sky130_fd_sc_hd__inv_1": {"attributes": {"blackbox": "1"}, "ports": {}, "cells": {}},
    }
}

EXPECTED = """* divider_cells: module divider as kit cells, written by synth/spice.py from the Yosys netlist; do not edit
* ports: vdd vss clk rst_n q
.subckt divider_cells vdd vss clk rst_n q
x1 q vss vss vdd vdd net5 sky130_fd_sc_hd__inv_1
x2 clk net5 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
x3 clk vdd rst_n vss vss vdd vdd stage_1 sky130_fd_sc_hd__dfrtp_1
.ends divider_cells
"""


def divider_with(change):
    design = copy.deepcopy(DIVIDER)
    change(design["modules"]["divider"])
    return design


def test_known_subcircuit():
    assert write_subcircuit(DIVIDER, read_kit_pins(KIT), "divider_cells") == EXPECTED


def test_pin_order_comes_from_the_kit():
    reordered = KIT.replace("A VGND VNB VPB VPWR Y", "Y VPWR VPB VNB VGND A")
    text = write_subcircuit(DIVIDER, read_kit_pins(reordered), "divider_cells")
    assert "x1 net5 vdd vdd vss vss q sky130_fd_sc_hd__inv_1\n" in text


def test_continuation_lines_are_read():
    pins = read_kit_pins(KIT)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def cell(module, name):
    return module["cells"][name]["connections"]


@pytest.mark.parametrize("change, message", [
    (lambda m: m["cells"]["$auto$2"].update(type="sky130_fd_sc_hd__dfstp_1"), "lacks"),
    (lambda m: cell(m, "$abc$9$auto$1").pop("A"), "open"),
    (lambda m: cell(m, "$abc$9$auto$1").update(B=[4]), "lacks"),
    (lambda m: cell(m, "$abc$9$auto$1").update(VPWR=[2]), "supply"),
    (lambda m: cell(m, "$auto$3").update(D=["x"]), "tied to 'x'"),
    (lambda m: cell(m, "$auto$3").update(D=[2, 3]), "not one bit"),
    (lambda m: cell(m, "$auto$3").update(D=[99]), "no net names"),
    (lambda m: m["netnames"].update(Q={"hide_name": 0, "bits": [7]}), "two nets"),
    (lambda m: m["netnames"].update(vdd={"hide_name": 0, "bits": [7]}), "supply"),
    (lambda m: m["attributes"].pop("top"), "0 top modules"),
    (lambda m: m.pop("ports"), "garbled"),
    (lambda m: m["cells"].clear(), "no cells"),
])
def test_bad_netlist_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        write_subcircuit(divider_with(change), read_kit_pins(KIT), "divider_cells")


@pytest.mark.parametrize("library, message", [
    ("", "no subcircuit"),
    (".subckt sky130_fd_sc_hd__inv_1\n.ends\n", "line 1"),
    (KIT + ".subckt sky130_fd_sc_hd__inv_1 A Y VGND VNB VPB VPWR\n.ends\n", "again"),
    (".subckt sky130_fd_sc_hd__inv_1 A A VGND VNB VPB VPWR\n.ends\n", "repeats"),
])
def test_bad_library_fails(library, message):
    with pytest.raises(NetlistError, match=message):
        read_kit_pins(library)


def test_command_writes_the_subcircuit(tmp_path):
    (tmp_path / "divider.json").write_text(json.dumps(DIVIDER))
    (tmp_path / "kit.spice").write_text(KIT)
    output = tmp_path / "divider.spice"
    assert main([str(tmp_path / "divider.json"), str(tmp_path / "kit.spice"),
                 "--name", "divider_cells", "-o", str(output)]) == 0
    assert output.read_text() == EXPECTED


@pytest.mark.parametrize("netlist", ['{"modules": {"divider": ', "", "[]"])
def test_command_fails_on_a_garbled_netlist(tmp_path, capsys, netlist):
    (tmp_path / "divider.json").write_text(netlist)
    (tmp_path / "kit.spice").write_text(KIT)
    output = tmp_path / "divider.spice"
    assert main([str(tmp_path / "divider.json"), str(tmp_path / "kit.spice"),
                 "--name", "divider_cells", "-o", str(output)]) == 1
    assert "error" in capsys.readouterr().err
    assert not output.exists()


def test_command_fails_on_a_missing_library(tmp_path):
    (tmp_path / "divider.json").write_text(json.dumps(DIVIDER))
    assert main([str(tmp_path / "divider.json"), str(tmp_path / "nothing.spice"),
                 "--name", "divider_cells", "-o", str(tmp_path / "divider.spice")]) == 1
